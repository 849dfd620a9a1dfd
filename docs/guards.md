# Guards: no copy of a kit cell, and the damage suite

Both run on every landing (`.ci/run`). Both find the cells themselves: every cell of every lab's
`reference.py` (`knurl.lab.all_labs()`), so a new lab is guarded without a new test.

## No copy of a kit cell: `python -m knurl.guards.nocopy`

Activ (1/0), GatPoly (5/0) and Metal1 (8/0) of each of our built cells are XORed (KLayout region
ops) against the same layers of every cell of `sg13g2_stdcell.gds` (84 cells in kit 0.3.0).

Placements tried, per (our cell, kit cell) pair:
- the 8 orientations of the kit cell (R0, R90, R180, R270 and each mirrored: MX, M45, MY, M135),
  each moved so its outline's (189/4) lower-left corner is the placement point;
- placement points at y = 0 (our lower row) and y = 3.78 (our upper row). Our cell is 7.56 tall,
  the kit's 3.78: a kit cell in our upper row as a router would put it is the MX orientation at
  y = 3.78 (flipped, VSS on 7.56); the unflipped one there is tried too;
- x = 0 and every further site (0.48 um) where the kit cell still fits inside our width. This
  goes beyond "aligned at the origin": a kit cell copied one site in is caught as well.

Our shapes are clipped to the window the kit cell covers at that placement (its outline plus
its own shapes, so the rail halves outside the outline count), so a kit cell copied into one row
is found whatever the other row or the rest of our width holds. The XOR area of a placement is
the sum over the three layers; **a placement with an empty XOR on all three layers is a copy and
fails**. Per pair the smallest XOR area over all placements is reported (branch and bound: a
placement is dropped once the area difference, a lower bound of the XOR, or its partial XOR
reaches the best so far; checked against an exhaustive search on four kit cells).

Output: the closest `--show N` kit cells per cell (default 3) with the per-layer XOR and the
placement, and every pair in `build/nocopy/pairs.tsv`. Exit 1 on a copy, 2 on bad input.
Runs our cells in parallel processes.

Measured (shared 8-core machine, load average about 13, `--jobs 2`): 13 cells in 25.5 s
(build included). The nearest kit cell of every reference is `sg13g2_fill_1`, 0.38 um² (the tap)
to 1.04 um² apart: a fill cell's poly and diffusion strips in a single site.

`tests/test_5_nocopy.py`: every reference passes, with a non-zero minimum against all 84 kit cells;
`tests/cases/nocopy_kit_inv.py` (sg13g2_inv_1's three layers read from the kit GDS and drawn
through `Cell.rect` into our frame) is caught as `sg13g2_inv_1, R0 lower x=0.00`; the same shapes
flipped into the upper row one site in are caught as `MX upper x=0.48`; one extra 0.2 x 0.2
Metal1 square turns the copy into a measured XOR of at most 0.04 um², not a copy.

## The damage suite: `python -m knurl.guards.damage`

`knurl/guards/damage.py` makes damaged copies of each reference `Cell` (the objects `build()` returns),
builds them with Magic, places them in the same contexts as `knurl check` and runs the gates
(`knurl.signoff.gates` item functions: `run_drc` on the context for DRC, `lvs_item`, `sim_item`).

| damage | made how | applies to | must be caught by |
|---|---|---|---|
| spacing | the Metal1 box nearest to another Metal1 shape (of another polygon) widened until 0.10 um is left (rule 0.18), never touching a third shape | every cell | DRC, with an `M1.b` marker at the damage |
| lone_contact | a contact that is the only one on its diffusion piece (between gates, beside at least one: a tied dummy piece that carries a strip's pSD to the edge is no device's node) or GatPoly island, on a node of no complement line, removed | cells with devices | LVS or SIM |
| complement_contact | the same on a complement line's node (lab fault: the only contact on a complement line) | dual-line cells | LVS or SIM |
| inputs_swapped | two data inputs (with their complements) whose labels are exchanged, where the Verilog model, run in Icarus with the two exchanged, gives other outputs | cells with such a pair (Feynman and majority/XOR/adder are symmetric: none) | LVS and SIM |
| control_swapped | the command pair's labels exchanged with the first data pair's (lab fault: Feynman control/target swapped; `tests/cases/feynman_swapped.py` is the same fault drawn by hand, run through `knurl check` in tests/test_2_transmission_gate_labs.py) | dual-line cells with a command pair | LVS and SIM |
| net_cut | a GatPoly or Metal1 wire box (not over Activ, not under a contact or via, which Magic would keep as metal) cut 0.24 um across its middle, accepted only if the net falls apart into two parts that each hold a device terminal; a net no pin names (inner node) is cut first | cells with devices | LVS and SIM |
| w_over, w_under, l_over, l_under | a copy of the lab's `schematic.spice` with one device's W (or L) multiplied by 1.011 (over) or 0.989 (under): past the 1 % the kit's netgen setup gives the device's model (read from the setup, `lvs.mos_tolerance`) by a tenth of a percent. The device is the first of the cell's own subcircuit, with any device in parallel with it (netgen adds their W, so they are scaled together); a cell of subcircuits only (lab 11's adder) takes the first device of the subcircuit it instantiates once (its MSB end). The layout is the reference's | dual-line and restoring cells | LVS alone |
| ports_swapped | a copy of the lab's `schematic.spice` with the first two inputs (true lines; a command pair first) exchanged in the cell's `.subckt` line, devices unchanged | dual-line and restoring cells | LVS alone |
| fredkin_*, peres_* | `tests/cases/fredkin_*.py` and `peres_*.py`, the lab faults written with labs 04 and 12 | knurl_fredkin, knurl_peres | LVS and SIM |
| lef_pin_moved | `tests/cases/views_damage.py`: a LEF pin moved 1 um | the views | `lef.pins_on_shapes` (LEF) and `library.compare` (EQUAL) |
| liberty_delay_halved | `tests/cases/views_damage.py`: a cell_rise table halved | the views | `knurl.views.resim` (RESIM): every group of the cell re-simulated at the drawn grid points, as every landing checks the Liberty |

The LEF / Liberty rows run when `knurl/views/library.py`, `knurl/views/lef.py`, `tests/cases/views_damage.py`
and the committed views exist; otherwise they print as skipped with the reason.

A damage counts as caught only if the named gates fail on it **and** pass on the undamaged
reference (run in the same suite through LVS and SIM); a DRC catch needs an `M1.b` marker inside
the damage's box (in the cell's or the context's coordinates). A damaged cell that cannot be
built is reported as not caught. The table is damage x cell -> the gates that failed; `-` where
the damage does not apply, `MISSED` where it was not caught; then per damage what was done, the
gates' details and its run time. Exit 1 if any damage was not caught.

In `make test` (tests/test_5_damage.py) a damage of our own that no gate caught is a case our
checks got wrong: it stays in, the run's record carries it and `knurl unmet` lists it (part 3),
with the brief rows the suite proves, and it does not fail the run. What fails the run: a kind
no cell has, a kind caught on no cell, a LEF / Liberty damage not caught (the views' checks). In
this commit's local runs, one such case: net_cut on knurl_xor2_1 (BN's poly cut off N4's gate)
fails LVS but passes SIM: the output inverter restores the level the remaining PMOS passes.

### What CI runs: the representative subset

On two cores the whole grid (every damage on every cell) is too slow, so by default:
- the DRC damage (the 15 s item) runs on the first cell of each lab: the M1.b check does not
  depend on the cell;
- every LVS / SIM damage runs on **every lv dual-line cell**;
- on the other cells (taps, fills, the restoring _1 / _2 pairs, which share their drawing code
  and differ in fingers, and the hv cells of labs 13-16, lv generators drawn in the hv frame,
  placed between the hv tap) the first cell of each lab;
- a tiled lab's cell (lab 11's adder of lab 06's slices, `library = false`) takes the DRC damage
  and the schematic damages only: its other LVS / SIM damages are the slice's, and each would be
  two 512-pulse SIM decks (`knurl ref 11-cuccaro-4bit` at f88316d: 5.9 CPU-minutes for the whole
  item list, most of it those two decks);
- the schematic damages (W, L, port order) run on **every dual-line and restoring cell** of every
  lab, lv and hv: they run LVS alone on the reference's layout, built once a cell and shared
  with its undamaged run, so each is a Magic extraction and a netgen run (about a second); an
  undamaged cell runs only the gates its damages name (lab 11's adder: LVS, no SIM);
- every kind runs on at least one cell (asserted by the test).

`python -m knurl.guards.damage --every-cell` runs the whole grid; `--kind`, `--cell` narrow it;
`--jobs` (or `KNURL_JOBS`) sets the parallel runs (default: the core count).

A damage run stops at its verdict: an "any" damage that LVS caught runs no SIM, a damaged
cell's LVS stops after its first term that fails (netgen, then the port order, then the kit's
KLayout LVS, about 5 s), and a damaged cell's SIM stops after the first corner with a wrong
check. The DRC-only damages (spacing, one
per lab) are built and placed between tap cells each on its own, then go through one kit DRC
run together, each context 60 um below the one before (further than any rule reaches) and every
marker put back into its own context by where it lies (`damage.drc_batch`): one start of the
kit's decks for all of them instead of one a damage (a start is most of a small context's 13 s;
three contexts took 13.0 s together against 12.9, 16.0 and 12.9 s alone, with the same markers).
The table's seconds for such a damage are its own build and its share of that run. Side by side
on 2 cores each, the suite took 1,035 CPU-s before, 938 with the bounded SIM step (docs/sim.md)
and 667 with the batch too; every damage caught in each.

Measured in `make test` on a 2-core clean clone (`taskset -c 0,1`): before those stops 59
minutes of one worker, 57 CPU-minutes; with them and with ngspice and the kit DRC on one thread
each (their threads had spin-waited on the two cores) 25 minutes, 29 CPU-minutes, every damage
caught (commit f0af587, before the hv cells' lone-contact and cut damages were generated).

Generating the damages is pure Python on the drawn boxes (no tools). With lab 11's 4137-box
adder it took 870 s for every cell, 756 s of it lab 11's net cut (a connectivity rebuild per
candidate cut, each testing every contact against every node), and a landing generated them
twice (the generator tests' fixture and the suite): 1035 s of setup and most of the suite's
1562 s on a 2-core run (commit 9ed054a). Nets now finds a contact's nodes through a 2 um
bucket index and net_cut stops at the first inner node's cut: 30 s for every cell, the same
damages to the box. The suite on a 2-core clean clone: 603 s of one worker, every damage caught
(commit 6df6492).

Measured (the representative subset, 39 damages plus 8 reference runs, `--jobs 2`, on the shared
8-core machine at load average 13 to 64): 672 s wall, 880 s user CPU; every damage caught. One
damage run under that load took 7 to 58 s (unloaded: DRC about 15 s, LVS about 4.5 s, SIM 1.5 to
5.5 s), so on an idle 2-core runner the estimate is about 4 minutes. `pytest tests/test_5_damage.py
tests/test_5_nocopy.py` with `KNURL_JOBS=2` at load average about 20: 450 s and 32 s. The whole grid at
load ~60: 37 damages (9 cells) in 1011 s.

The schematic damages, measured on commit 9bc8e10's code: `python -m knurl.guards.damage --jobs 3`
on the 8-core machine beside a 4-process characterisation, 186 damages (105 of them the W, L and
port damages of 21 cells) in 194 s wall; each schematic damage 0 to 1 s in its table row (a Magic
extraction and a netgen run: netgen caught all 105, so the kit's KLayout LVS ran on none of
them), every one caught.

`tests/test_5_damage.py`: fast checks that each generator does what it says (the spacing damage
leaves exactly 0.10 um; the contact and cut damages split exactly one net, measured on the
drawing; swaps move labels only; the schematic damages change one device's W or L by exactly
x1.011 or x0.989, with any device in parallel with it, or exchange two entries of the `.subckt`
line and nothing else; Feynman's A/B is symmetric, tgpair's A/C is not), that the
verdict logic cannot pass an uncaught damage, and then the suite itself: it fails if any damage
passes.
