# knurl-labs

Graded layout labs and their reference cells for the IHP SG13G2 open kit: adiabatic
reversible dual-line pass-transistor cells (and the restoring cells they are judged against),
each checked as a library designer would: the kit's DRC and LVS, extraction and simulation,
pins, abutment, views, a routed block.

## Two commands
    make grade    # sets up .venv (Python 3.11), installs knurl, runs every reference through every gate
    make test     # same set-up, runs the test suite (what .ci/run calls)

Both read the kit from `$PDK_ROOT/ihp-sg13g2` and export `PDK=ihp-sg13g2` (the chip image sets
another kit; `knurl` run by hand needs `export PDK=ihp-sg13g2`, and a `PDK` naming any other kit is
one line and exit 2). Nothing in `make test` is skipped, xfailed or deselected: a test that needs a
missing tool or kit fails in its set-up with one line naming it (`@pytest.mark.needs`,
tests/conftest.py).

## Tools
Every tool the tests call, as `.ci/run` checks them before any test runs (one line naming the
first one missing, exit 2, in its first second):

| tool | used for | where it comes from |
|---|---|---|
| `python3.11` | knurl itself, in `.venv` | the image (pyenv); Debian 13 has 3.13 only |
| `make`, `git` | the two commands; the release check | Debian (`.ci/run` installs them with apt-get when missing) |
| `magic` | drawing, extraction (`-dnull -noconsole`) | the image (8.3.629); Debian 13 has no magic |
| `netgen` | LVS | the image (1.5.321); Debian's netgen-lvs is 1.5.133 |
| `klayout` | assembling contexts, the block's picture | the image or Debian (0.30.8 in both; apt-get installs it when missing) |
| `ngspice` | every simulation (`set num_threads=1`) | the image (45); Debian's is 44.2 |
| `iverilog`, `vvp` | the labs' `model.v` truth tables | the image (13); Debian's is 12 |
| `openroad`, `sta` | the routed block, its timing, the views read by OpenSTA | the image (OpenROAD 26Q2, OpenSTA 3.1.0); not in Debian |
| `yosys` | the block's synthesis (ORFS) | the image (0.69 with read_slang); Debian's 0.52 has none |
| `FLOW_HOME` | OpenROAD-flow-scripts (`/opt/orfs/flow`) | the image |
| `PYTHON_EXE` | the kit's `run_drc.py` and `run_lvs.py` (a Python with the `klayout` module) | the image (`/opt/eda/bin/python`) |
| `PDK_ROOT` | the kit, `ihp-sg13g2` under it | the image (`/opt/pdk`) |

Python packages come from PyPI into `.venv`: numpy, scipy, klayout (the `klayout` module for
assembling contexts), liberty-parser, pytest and pytest-xdist; matplotlib only for
`knurl energy --plot` (`pip install -e '.[plot]'`). `.ci/run` also sets `CI=true` and runs the
tests with `HOME` an empty folder of its own (removed after), so a dependence on `~` fails there
first.

How a run uses the machine: every tool starts through `knurl.tools.run`, which holds one of the
process's cores while it runs (a pytest worker is given cores / workers of them, `KNURL_CORES`),
and a watchdog per tool that only ends a hang: at least 10x the tool's longest run on 2 cores
(docs/watchdogs.md); its expiry is an error naming the tool, never a gate's score. Seeds are
fixed (the re-simulation's are printed at the end of the run; `KNURL_SEED=N` draws others).
No test writes in the checkout: a session that did fails, listing the files.

## What is not yet reached: one list
    knurl unmet            # (python -m knurl.reports.unmet, make unmet) the list; exits 0
    knurl unmet --strict   # exits 1 while it holds a row; `make release` runs it before tagging
`.ci/run` prints it at the very end of every run, after `make test`, whether the tests passed or
not. `spec/` is a byte copy of `../shared/spec/` (a test holds it so: copy again when that
changes, never edit it). The list has four parts:
1. rows of `spec/brief.toml` not built: `knurl/reports/unmet.py` (BRIEF) maps each row to the tests
   that prove it; a row is built only when all of them passed in the last recorded test run
   (`build/test-outcomes.json`, written at the end of every pytest session; `--outcomes FILE`
   reads another), else it is listed with the reason;
2. every goal of `spec/goals.toml`, measured by code (GOALS) from a committed report a test
   keeps current (reports/area.md, reports/compare.md), the views, or `.ci/run`'s own wall time
   on 2 cores, and judged met, missed or not measured;
3. every case of our own a check got wrong in that run (a damage of the damage suite that no gate
   caught): it stays in, listed, and does not fail the run; the rows its test proves stay listed;
4. every test skipped, xfailed or deselected in that run, with its reason.

## Using it
    knurl list                       # every lab: title, cells, the state of your copy
    knurl start 03-feynman           # ./03-feynman/: layout.py (stub), LAB.md, pins.toml
    knurl check 03-feynman           # rebuild ./03-feynman/layout.py, run every gate, score it
    knurl ref 03-feynman             # the same on the lab's reference cell
    knurl grade --all [--ref]        # every started lab (or every reference), labs in parallel
    knurl energy 03-feynman --shape triangle --freq 200     # the adiabatic energy bench
                                     # shapes: triangle, sine-segment, square, sine
`knurl start` never overwrites your folder (`--force` moves it aside first). `--strict` makes
`check`, `ref` and `grade` exit 1 below full marks. Bad input (unknown lab, a layout source
that raises or calls `sys.exit`, a missing tool or kit, `PDK` naming another kit, a file that is
not a GDS, a tool that hangs past its watchdog) is one line on stderr and exit 2. A layout source
may draw at most 100,000 shapes (`knurl.draw.SHAPE_CAP`; lab 11's adder draws 4,137): the one past
it stops the source with one line, so a loop without end does not fill the machine.

## The gates (20 points each, per cell)
1. **DRC**: the kit's `run_drc.py --no_density` (main and extra rules) on the cell between two
   tap cells, assembled with KLayout; errors reported by rule and location.
2. **LVS**: Magic extraction + netgen (kit setup) against the lab's hand-written
   `schematic.spice`, and the kit's KLayout `run_lvs.py` as a second opinion (its verdict read
   from its log: it exits 0 on a mismatch). Both must match. The cell is compared between tap
   cells, so its bodies are tied as in a row: netgen on the row flattened, the kit's deck in deep
   mode on the row as a routed block holds it, the cell an instance with its pins named at the
   top, so the cell must match its schematic on its own, as each cell of a block's merged GDS is
   compared (a cell whose two VSS rails, substrate or NWell only the row joins fails there:
   `tests/test_2_lvs_gate.py`). The schematic is instantiated in the row by
   position in the pin plan's order, as any netlist that uses the cell instantiates it: a port
   out of its place in the `.subckt` line ties the layout's pin to another line, and the
   `.subckt` line's order must also equal the pin plan's, port by port (a third term, which
   catches a swap of two ports the circuit is symmetric in). netgen's verdict is its report's
   final result, and a property error anywhere in it fails (W and L within 1 %, the kit's netgen
   setup); the kit's KLayout deck sets no MOS tolerance, so a W off by 0.9 % that netgen passes
   fails there (`tests/test_2_lvs_gate.py`). The damage suite makes a W and an L just past 1 %
   on each side and a port swap on every dual-line and restoring cell (docs/guards.md).
3. **SIM**: Magic R+C extraction; ngspice with the kit's models at tt (1.2 V, 25 C) and ss
   (1.08 V, 125 C); every input combination against `model.v` run in Icarus Verilog.
   Dual-line cells: lines rest at 0.6 V, 500 mV pulses at 1 MHz, 5 fF per output line; command
   pairs are set before the data triangle moves; outputs must rest at 0.6 V while only the
   commands are up and reach 90 % of the amplitude on the right side at the peak. A cell with
   more phases (`phase` in pins.toml; lab 06, with its power clock PC/PCN) nests its pulses: an
   earlier phase rises first and falls last, and each output must rest at 0.6 V until its own
   phase starts. A phase no pair takes is a settle slot (lab 11: its carry lines come back to
   0.6 V behind gates set in the phase before). ngspice's step is at most a tenth of a slot
   (docs/sim.md: every peak and rest within 0.25 % of the amplitude of a run bounded by the
   2.5 ns print step). Cells with no logic (tap, fill) get a DC test: under 1 nA from VDD, either
   way, at tt and ss (1.01 nA fails and 0.99 nA passes: `tests/test_1_frame.py`).
4. **PINS**: every pin of `pins.toml` on its layer and track, shape on x/2 with its label on
   x/25, inside the cell; and no Metal2 (nor any metal above it) within 0.355 um of a rail line,
   where the stock ihp-sg13g2 power grid lands its via stacks at any x (`knurl/signoff/pdnband.py`,
   docs/frame.md).
5. **ABUT**: two terms, both must hold.
   - The kit's DRC, clean on one row: the cell against itself each way round (right side to
     left, right to right, left to left), and against each of five kit cells, each of their
     sides against each of the cell's sides. The row is repeated flipped above, with a row of
     kit cells below. The five are the kit cells that come nearest their sides on some layer, or
     reach furthest past them: sg13g2_buf_8 (pSD, 0.16 um past), and2_1 (Metal1 0.105 / 0.125,
     GatPoly 0.105), a22oi_1 (GatPoly 0.16), nand2b_2 and xor2_1 (Activ 0.11). tests/test_1_frame.py
     finds each in the kit.
   - The frame's side rule on the cell itself: no signal Metal1 within 0.09 um of its left or
     right side, nor Metal2 within 0.105 um (half of M1.b and of M2.b). Then Metal1 and Metal2
     keep their spacing beside any kit cell and any cell of ours that keeps the rule, whatever
     the height of the metal.
   - DRC and ABUT are one kit DRC run on both layouts, 60 um apart (further than any rule
     reaches); the markers are split by where they lie. hv cells abut themselves and the hv tap
     only.

## The frame
Every cell is double-height: 7.56 um on the own site `knurl_dh` (0.48 um), VSS on both outer
Metal1 rails, VDD (the shared NWell tie) on the middle rail at 3.78 um, so a cell sits across
two flipped sg13g2_stdcell rows. Rails are 0.44 um, centred on the edge; NWell spans
1.75 .. 5.81 um and overhangs the sides by 0.24 um as the kit's does; PMOS Activ stays 0.18 um
from the sides so the pSD Magic grows meets the neighbour's; the kit's pSD pattern is drawn in
every lv cell (strips along both VSS rails, over both PMOS zones), so a kit filler beside a cell
passes pSD.k and a kit cell whose pSD reaches past its side leaves no notch. Signal pins are Metal2 on the 0.48 um tracks,
each in one row: no Metal2 comes within 0.355 um of a rail line, where the stock platform's power
grid lands its via stacks, and signals cross the middle rail under it on GatPoly or P+ Activ; no
signal Metal1 comes within 0.09 um of a side, nor Metal2 within 0.105 um (the ABUT item checks
every cell), so any cell, ours or the kit's, may be placed against it with no padding. Dual-line cells are tapless;
a restoring cell (labs 08-10, devices on both VSS rails) carries the kit's substrate ties under
both VSS rails and an NWell tie under VDD, so that it is one circuit on its own (the kit's LVS of
a block compares each cell so). A dual-line cell alone, with no tap cell or block around it, does
not match its schematic in the kit's LVS (its bodies reach no rail there): run LVS on it between
tap cells or in a block, as the gate does. Lab 01's tap cell goes at least every 38.4 um (latch-up rule LU.a). Details and
a picture: `docs/frame.md`.
Labs 13-16 draw the frame's hv variant (`knurl.frame.HV`: the kit's 3.3 V thick-oxide devices,
ThickGateOx over the cell, hv zones and tap, 3.3 V / 3.0 V corners, lines resting at 1.65 V with
1.3 V pulses; pins.toml `variant = "hv"` and `[drive]`): lab 03, 04 and 06's cells again. They
abut hv cells only (`docs/frame.md`, lab 13's LAB.md), so the views, the abutment array and the
routed block hold the lv labs (`knurl.lab.library_labs()`); the damage suite and the no-copy XOR
take every lab.

## Layout
The core sits at the top of `knurl/` and imports nothing from the rooms below it; each room
does one job and says what it owns in its `__init__.py`; only `cli.py` reaches into them all.

| where | what it holds | how it runs |
|---|---|---|
| `knurl/` | the core: `draw.py` (drawing in the kit's layer names), `frame.py` (the frame, defined once), `build.py`, `magic.py` (writes and runs Tcl), `assemble.py` (KLayout contexts), `lab.py`, `devices.py` (lv / hv, the dual-line drive), `ngspice.py`, `verilog.py`, `tools.py` (every tool starts here), `cores.py`, `pdk.py`, `paths.py`, `cli.py` | `knurl ...` |
| `knurl/signoff/` | the five gates (`gates.py`), the kit's DRC (`drc.py`) and LVS (`lvs.py`), extraction, the dual-line and restoring benches, the pin check, the tap and probe cells | `knurl check`, `knurl ref` |
| `knurl/views/` | LEF, Liberty, Verilog, fingerprints, the re-simulation of every group at drawn points | `python -m knurl.views` |
| `knurl/energy/` | the energy bench, de-embedding, supply noise, the drive shapes | `knurl energy`, `python -m knurl.energy.drives` |
| `knurl/block/` | the routed block (ORFS) and its sign-off, the rails' parity | `python -m knurl.block` |
| `knurl/guards/` | the damage suite, the no-copy XOR, the abutment array | `python -m knurl.guards.damage` (`.nocopy`, `.abutarray`) |
| `knurl/reports/` | area, compare, skew, backward; the unmet list and the test run's record | `python -m knurl.reports.compare` (`.area`, `.skew`, `.backward`), `knurl unmet` |
| `labs/NN-name/` | LAB.md, pins.toml, schematic.spice, model.v, reference.py, stub.py | `knurl start NN-name` |
| `tests/test_N_*.py` | by order of trust: 1 the frame and tools, 2 each lab's gates (a file per lab or family), 3 views, 4 block, 5 guards, 6 energy, 7 reports; `tests/cases/` inputs we write, `tests/fixtures/` data from elsewhere | `make test` |

`python -m knurl.views` and `python -m knurl.block` are spelled as before; the other commands
moved with their module: `knurl.compare`, `.area`, `.skew`, `.backward` and `.unmet` are now
`knurl.reports.*`; `knurl.damage`, `.nocopy` and `.abutarray` are `knurl.guards.*`; `knurl.drives` is
`knurl.energy.drives`. Generated files go to `build/` (ignored); nothing generated is committed
but small views and reports.

## Slow work (make targets, cells in parallel, progress printed)
    make views        # lef/knurl.lef, lib/*.lib, verilog/knurl.v from the reference layouts
                      # (1072 s on 7 processes; python -m knurl.views --labs 12-peres-half-adder:
                      #  one lab in place, or a new lab added; --lef-only: pins or obstructions moved)
    make views-check  # the library characterised again and compared number by number
                      # (python -m knurl.views --check: a command, up to two hours of CPU, not a test)
    make block        # the routed block (ORFS) and its sign-off: reports/block.md, block.png
                      # (LVS: the kit's run_lvs.py --run_mode=deep on 6_final.gds as ORFS wrote it,
                      #  against the routed CDL; each cell, ours and the kit's, compared on its own.
                      #  --run_mode=flat fails on the top's ports for any labelled cell, the kit's
                      #  too: their labels name top nets ("A,RESET_B,X"); its nets all match)
    make compare      # reports/compare.md: the restoring cells beside the kit's
    make energy-2hz   # the energy lab's 2 Hz runs
    make drives       # reports/drives.md: triangle, sine-segment, square at 200 and 500 Hz
    make skew         # reports/skew.md: lab 11's adder with its commands moved 0, +-25, +-40 %
                      # of the period against the data (python -m knurl.reports.backward: reports/backward.md)
`make test` runs the smaller `ci` profile of the block (one instance of every cell, 165 um die).
It does not characterise the library again (that is `make views-check`): it regenerates the LEF
and Verilog to the letter and the Liberty's structure without numbers, checks each cell's
fingerprint (what its numbers were made from: drawing, lab files, code, kit, tools) and
re-simulates every timing and internal_power group of every cell and corner, under each of
its side conditions, at three grid points per cell and corner (and every leakage state), and
compares every input pin's capacitance, every cell at both corners, with a deck written in the
test, and each Verilog module's ports with the pins of its LEF MACRO
and Liberty cells, read by Yosys and OpenROAD (docs/views.md, Verilog). What `make test` does
not check, said plainly: a Liberty number is compared with a simulation only at the grid points
drawn (3 of each table's 49 entries per cell and corner), so one entry off elsewhere lands
unseen; only `make views-check` (the whole library characterised again, over two hours of CPU:
not part of CI) compares every number. And the internal energy of the dual-line cells, a few aJ
of either sign per edge, lies under the re-simulation's floor (14.4 aJ typ): a factor on those
tables is not seen. `knurl unmet` lists both (docs/views.md, Checks). A
change to a cell, its lab files or the characterisation code fails the fingerprint check until
`python -m knurl.views --labs LAB` (or `make views`) is run and its output committed.

## Measured on this machine (8 cores)
- `knurl ref 03-feynman`: 12-15 s idle (one kit DRC run for DRC and ABUT, LVS 3 s, R+C
  extraction and ngspice at two corners 2 s).
- Energy bench tolerance: see `docs/energy.md`. Of its four terms only the net and recovered
  energy decide the verdict: within those two marks the injected energy and the ratio are within
  theirs, so those two never fail alone and only name which part of the split is off. A square-drive run on the extracted Feynman is
  about 27 minutes (200000 steps a cycle); `make drives` about 28 minutes on 6 cores.
- `make views`: 1072 s with `python -m knurl.views --jobs 7` at b12dddb (every side condition
  simulated: 290 benches); before, with one condition per sense (166 benches), 84 CPU-minutes
  (11.9 min on 8 cores, idle). `--labs 12-peres-half-adder` 2.3 min (one condition per sense).
- `knurl ref 11-cuccaro-4bit`: its SIM item's two 512-pulse decks 287 s at tt and 273 s at ss on one
  core each (955 s and 960 s before ngspice's step was bounded by the slot: docs/sim.md).
- `.ci/run` (`make test`) on a clean clone, printed by the run (stage table: test seconds and
  CPU seconds per module; `counted:` under the tool table: the SIM checks simulated and the damages run):
  - 2 cores (`taskset -c 0,1`, idle, commit d885573): 202 tests, make test 2112 s, `.ci/run` 35.2 min,
    67.7 CPU-minutes; lab 11 12.9 min, the damage suite 12.9 min, the block 12.7 min, each starting one
    worker's share; counted 46,560 dual-line, 232 restoring and 12 DC SIM checks and 83 damages. The
    same tree without the long tests spread (829a2fe): 38.9 min, 61.6 CPU-minutes; the tree before the
    bounded SIM step and the batched damage DRC (4c09c80): 51.0 min, 99.2 CPU-minutes, lab 11 41.8 min.
    This machine's single-core speed moved by up to 1.4x within the day (a fixed Python loop: 3.5 to
    5.1 s), so figures of different hours compare loosely; the side-by-side figures in docs/sim.md and
    docs/guards.md were measured at one time.
  - 2 cores (`taskset -c 0,1`, commit 5e6738f: two pytest workers of one core each, each
    starting one tool at a time, `KNURL_CORES=1`): 173 tests, make test 2267 s, `.ci/run` 37.8 min,
    64 CPU-minutes (the CPU is the test time now: no worker's tools share its core); lab 11 25.4
    min (its two 512-pulse decks one after the other, 738 s at tt), the damage suite 12.3 min, the
    block 8.0 min (ORFS on one core). `make views` ran beside it on six other cores.
  - 2 cores (`taskset -c 2,3`, commit f6006c9, nothing skipped or deselected: the hv slice's
    SIM and the compare.md check added): 166 tests, make test 2268 s, `.ci/run` 37.8 min as the
    list's `ci-minutes` prints it, 69.8 CPU-minutes; lab 11 24.3 min, the block 11.6 min, the
    damage suite 10.2 min, the no-copy XOR 5.8 min, the hv labs 4.5 min (the hv slice 97 s of it;
    40 s alone on 2 cores); another 2-core landing ran beside it. Commit 995412e: 35.3 min.
  - 2 cores (`taskset -c 0,1`, commit 2962756, every lab): 150 tests in 42.7 min (make test
    2561 s), 79.7 CPU-minutes; the largest stages (test seconds of one worker): lab 11 27.2 min
    (its full SIM item, two 512-pulse decks sharing the cores), the damage suite 13.2 min, the
    block 12.8 min, the no-copy XOR 6.8 min. Four other cores ran a second landing meanwhile.
  - Commit 002a4ac (the same tests, ngspice keeping every waveform): 46.8 min, 88.8 CPU-minutes.
    Commit 6df6492, with 32 of lab 11's combinations instead of 512: 23.2 min, 46 CPU-minutes.
  - Commit 9ed054a, before the faster damage generator: 43.8 min for less (lab 11 without SIM),
    about 30 CPU-minutes of it generating the damages twice (docs/guards.md); that run also failed
    its fingerprint test (views characterised before a change to characterize.py).
  - 2 cores, commit f0af587 (before lab 11): 45.4 min; before one-thread ngspice and DRC 80 min
    (110 min two sessions ago): ngspice's OpenMP threads spin-waited on the two cores.
