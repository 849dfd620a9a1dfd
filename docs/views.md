# Library views: LEF, Liberty, Verilog

    make views                 # = python -m knurl.views [--jobs N] [--out DIR] [--work DIR]

regenerates, for every cell of every lab (found with `knurl.lab.all_labs()`, built from each
lab's `reference.py` with `knurl.build.build_source`):

| file | what |
|---|---|
| `lef/knurl.lef` | SITE `knurl_dh` and one MACRO per cell |
| `lib/knurl_typ_1p20V_25C.lib` | NLDM Liberty, mos_tt, 1.20 V, 25 C |
| `lib/knurl_slow_1p08V_125C.lib` | NLDM Liberty, mos_ss, 1.08 V, 125 C |
| `verilog/knurl.v` | every lab's `model.v`, concatenated (each module checked against the pin plan first: see Verilog) |

A new lab needs no new code: add it, run `make views`, commit the four files. `tests/test_3_views.py`
fails until you do (the views must cover every cell and equal a fresh regeneration).

Code: `knurl/views/library.py` (orchestration, compare), `knurl/views/lef.py`, `knurl/views/characterize.py`
(benches and ngspice decks), `knurl/views/liberty.py` (template writer; reading with the
`liberty-parser` package from PyPI, which brings `sympy`, also used for the Boolean functions).

## LEF

Written by our own writer from the built GDS (KLayout), not Magic's `lef write`:

- `SITE knurl_dh` (`frame.SITE_NAME`): `CLASS CORE ; SYMMETRY Y ; SIZE 0.48 BY 7.56`. The kit's
  rows are 3.78 high; ours span two with VSS at 0 and 7.56 and VDD in the middle. In OpenROAD
  add the site with `ADDITIONAL_SITES = knurl_dh` (see `../shared/KIT-NOTES.md`: declaring the
  cells on CoreSite places them on odd rows and shorts VDD to VSS with no error).
- MACRO: `CLASS CORE` (`CORE WELLTAP` for `knurl_tap`, `CORE SPACER` for `knurl_fill`, as the
  kit's fill cells), `ORIGIN 0 0`, `FOREIGN`, `SIZE` from the prBoundary (189/4),
  `SYMMETRY X Y`, `SITE knurl_dh`.
- PIN: the polygons on the pin purpose (Metal1 8/2, Metal2 10/2) under a label of that pin
  (8/25, 10/25), grown over all the drawn Metal1 and Metal2 of the signal's net (touching, or
  joined through Via1), as the kit's pins are the whole net's metal. With only the labelled piece
  as pin and the rest of its own track in OBS, the router found no legal Via1 landing on six
  Metal1 pins of labs 08-10 (the block's DRT-0073). VDD and VSS stay their rails (not grown).
  VSS has two labelled rails: both are shapes of the one pin. `DIRECTION` from
  `pins.toml`; VDD `USE POWER`, VSS `USE GROUND`, both `SHAPE ABUTMENT` and `INOUT`.
- OBS: all other Metal1 (8/0) and Metal2 (10/0), i.e. drawing minus pin shapes, cut into
  rectangles; and every Via1 cut (19/0), a pin's own too. A router may drop its own Via1 onto a
  pin's metal; in the full-profile routed block, before the cuts were listed, 21 kit DRC errors
  (V1.a, M2.c1) were its vias overlapping ours on knurl_maj, knurl_uma, knurl_cuccaro_slice and
  knurl_feynman; with the cuts listed, none (reports/block.md).

## Verilog

`verilog/knurl.v` is every library lab's `model.v`, concatenated. Each cell's module has every
signal pin of its LEF MACRO and Liberty cell, in the order of `pins.toml`: both lines of every
pair (A, AN ...), the power clocks (PC, PCN) and every output line, so a netlist written by
place and route, which connects each pin by name, elaborates (the shared case c-verilog-ports:
before issue 49 the dual-line modules had the true input lines only, and Icarus refused AN and
BN of knurl_feynman). The rails VDD and VSS are ports of no module, as in the kit's standard-cell
Verilog: `knurl_tap` and `knurl_fill` have no port (the kit's `sg13g2_fill_1` has none either).

- A pair's value is its true line while its two lines differ; two equal (or open) lines are no
  value, and the outputs they decide are x.
- The power clock of knurl_maj and knurl_cuccaro_slice: the restored A takes its levels from it.
  It has A's value while the clock is at its 1 (PC 1, PCN 0); at any other level it is x.
- `knurl.verilog.check_ports` refuses a module whose ports are not the pin plan's signal pins
  (a pin lacking or more, another order or direction) before `knurl.v` is written and before any
  truth table of a cell is run (`verilog.cell_table`: the SIM gate, the characterisation, the
  studies). Those tables drive each complement line to the inverse of its true line and hold the
  power clocks at their 1; a table that leaves an input port open is an error, never a z.
- The models' functions did not change: in every state of its pairs each module gives what the
  Liberty files, written from the models before issue 49, hold as `function` and `three_state`
  (Checks, Verilog ports).

## Liberty: what was simulated

Each cell is placed between two `knurl_tap` cells (`knurl.signoff.gates.contexts`), flattened, and
extracted by Magic with resistance and capacitance (`knurl.signoff.extract.rc_netlist`). ngspice runs
the kit's models (`.lib cornerMOSlv.lib mos_tt|mos_ss`).

- **Index points**: read from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib` template
  `TIMING_DELAY_7x7ds1` (input transition 0.0186 .. 2.5074 ns, load 0.001 .. 0.3 pF); our templates
  carry the same name and points. Thresholds as the kit's: delay 50 %/50 %, transition 20-80 %,
  `slew_derate_from_library : 1`.
- **Drive** (the assumption for every cell, and the one that matters for the pass-transistor
  cells): inputs swing full rail, 0 .. VDD, as the output of a restoring CMOS driver. The
  table's input transition is the 20-80 % time of a linear ramp applied at the pin. The driver's
  own delay belongs to the driving cell (STA computes it from our pin capacitance).
- **Dual-line cells** (the reversible pass-transistor cells, labs 02-07): a pair (A, AN) is
  switched together by two such drivers, the true line rising while the complement falls, both
  crossing 50 % at the same instant. Arcs run through the transmission gates: from a data line
  the output follows the input through a conducting gate; from a command line the output is
  switched from one data line to the other. Both lines of a pair get arcs (AN's sense is the
  opposite of A's), but only to the outputs they reach through a channel or a gate in the lab's
  `schematic.spice` (in `knurl_tgpair`, AN reaches YN, not Y).
  - Liberty `function`s are written for true **and** complement outputs, over the true inputs,
    from the Verilog model (run in Icarus): e.g. `Q : (A^B)` as a sum of products, `QN` its
    complement. Outputs the model leaves `z` get a `three_state` condition (`knurl_tgpair`:
    `Y : A`, `three_state : "!C"`); their enable/disable arcs are not characterised.
  - Caveat: a pass-transistor output is only as strong as the driver behind the input pin. The
    load is charged through the cell from that driver, which NLDM cannot show: the driver sees
    our pin capacitance only (measured with the outputs unloaded). Put a restoring cell after a
    chain of pass-transistor cells, and trust the STA numbers for short chains only.
  - This is full-swing static operation, not the adiabatic drive of the labs (0.6 V +- 0.5 V
    triangles): it is what a placed-and-routed digital block does with these cells.
- **Restoring cells** (labs 08-10, kind `restoring`): the same benches, ordinary CMOS arcs.
- **Side inputs** (the other pairs) sit at full-rail levels chosen from the model so that the
  output toggles. Every such side condition of every (input, output) is simulated, one bench
  each, and the timing group holds the worst of them, point by point: a group without `when` is
  applied by STA under every condition, so it must hold the slowest. Until this was so, one
  representative condition per sense was simulated, and the table followed whichever that was:
  knurl_fa_1's A -> CO `cell_rise` at 2.507 ns and 1 fF held (B=0, CI=1), 0.5085 ns typ, where
  (B=1, CI=0) takes 0.5869 ns, so the table was 13.4 % under it (the shared case c-fa1-sidecond;
  the test's own deck gives 0.5881 ns). knurl_maj3_1's B -> X at the same point was 0.4479 ns
  and is 0.5349 ns with every condition (lib/ at d251f98 against 0fcc347); knurl_maj's A -> Q
  `cell_fall` went from 0.2844 to 0.8463 ns. A unate arc has one timing group; a non-unate arc (xor, mux)
  has one `non_unate` group, holding the worst of the conditions of both senses. The kit writes a
  `when` group per condition beside that plain group; we do not: STA times with the plain group,
  and the per-condition groups would multiply files that are committed. The two lines of a pair
  reaching a non-unate output have the same benches and so the same tables: they share one group
  (`related_pin : "A AN"`, which OpenSTA and OpenROAD read as two arcs), and one
  `internal_power` group, whose tables are the mean of the conditions (energy is not a bound:
  the mean is the expected value over the conditions). Table rows are written unindented,
  without blanks.
  Not written: the fastest condition. One table per group is both the late and the early
  arrival STA uses, so a hold check through these cells sees the slowest condition's delay,
  which can be far above the fastest: knurl_maj's A -> Q `cell_fall` (typ, 2.507 ns, 1 fF) is
  0.8463 ns in the table and 0.2844 ns under the condition the table held before. A block that relies on a hold margin through a dual-line cell must
  not take it from these tables.
- **Decks**: one ngspice run per (cell, input pair, side condition, corner) holds all 49
  (transition, load) points as 49 copies of the cell, each with its own driver, load and VDD
  source. The input rises at 0.2 ns and falls
  15 ns later; both output edges are measured with `.meas`. Time step at most 1 ns (the fast
  copies set small steps for the slow ones) and `trtol=0.02` (ngspice's default 7 let a fast
  output edge behind a slow input pass in one or two steps: transitions 2.5x too long at 1 fF;
  0.3 still left the 1 fF column's transitions 13 % off a 5 ps run on knurl_maj; 0.02: every
  grid point within 2 % there, at twice the time of 0.3), KLU solver (same results,
  factorisation about 5x faster).
- **Decks of few copies** (the re-simulations below): in the 49-copy deck the other copies'
  edges keep the time steps small; a deck of one copy with the same 1 ns step has nothing to do
  so. Measured on knurl_gdimux A->Y at 1 fF, every transition of the index, both corners, against
  a one-copy 5 ps run: the library's tables within 0.6 %, a one-copy deck with the library's step
  up to 11.4 % off (ss, 2.5 ns, cell_fall; this is what failed a landing at 6.4 % and had the
  re-simulation's tolerance raised to 10 %, now back at 5 %). Writing each input edge as 40
  straight pieces of the same ramp (each corner a breakpoint, so no step crosses more than 1/40 of
  the edge) puts one copy within 0.25 % of the 5 ps run in seconds (10 pieces: 2.6 %, 20: 1.0 %).
  The library's deck keeps plain ramps: with the pieces a 49-copy knurl_maj deck did not finish
  within ngspice's 1200 s watchdog (a loaded machine; docs/watchdogs.md).
  The pin-capacitance deck (below) is such a deck too: a copy's charge integrated over 1 ns
  steps gave 8.0 to 10.0 fF for knurl_feynman's B alone (5 ps run: 9.40 fF), and 5.5 % high in a
  3-copy deck; with steps of at most 100 ps (`characterize.FEW_COPIES_TMAX`) within 0.5 %.
- **Pin capacitance** (`characterize.pin_caps`): one deck of its own per cell and corner, with
  one unloaded copy per input line pair and full-rail state of the other data pairs (the power
  clocks at their 1; `characterize.cap_states`). The pair is switched as the benches switch it
  (true line rising while the complement falls, the second index transition, 0.0966 ns, edges in
  40 pieces, steps of at most 100 ps, the benches' 40 ns window); the charge each line's driver
  delivers over the edge / VDD, the largest over the states: `rise_capacitance`,
  `fall_capacitance`, and their mean. Every input line gets one, with or without an arc; a pin
  the writer has no value for is an error, never 0.
  Until this was so, the value came from an unloaded copy in each timing bench, so only pairs
  with arcs had one: `knurl_tgpair`'s command pair C / CN (the enable of its three-state
  outputs, no arc) was written 0 in both files (the shared case c-tgpair-cap), and a driver of C
  showed no load in STA. lib/ of `python -m knurl.views --jobs 6` at b539315, rise / fall:

  | pin | typ now | typ before | slow now | slow before |
  |---|---|---|---|---|
  | knurl_tgpair C | 6.551 / 6.506 fF | 0 / 0 | 6.678 / 6.441 fF | 0 / 0 |
  | knurl_tgpair CN | 4.526 / 4.574 fF | 0 / 0 | 4.474 / 4.301 fF | 0 / 0 |
  | knurl_maj PC | 13.45 / 13.42 fF | 11.25 / 11.00 fF | 13.79 / 13.81 fF | 11.29 / 11.28 fF |
  | knurl_cuccaro_slice PC | 10.68 / 8.296 fF | 7.129 / 6.357 fF | 10.02 / 8.411 fF | 7.28 / 6.668 fF |
  | knurl_cuccaro_slice PCN | 8.422 / 11.2 fF | 8.411 / 9.785 fF | 8.483 / 11.55 fF | 8.617 / 10.1 fF |

  The case drove C alone with CN held and measured 3.2 to 4.0 fF, CN 2.0 to 2.5 fF; here the
  pair switches together, so the coupling between its two lines counts twice. Every data pin
  that had a value moved by -0.7 to +1.2 % (the states where the pair toggles no output load it
  no more). The timing tables moved by at most 1.1 % (the benches lost their capacitance copy,
  so ngspice's steps moved), the power tables of the pass-transistor cells by their aJ noise.
  The window matters for the power clocks: knurl_cuccaro_slice's PC takes charge for tens of ns
  after its fall (typ: 7.63 fF over 5 ns and 7.86 fF over 10 ns in the test's deck below,
  8.296 fF committed over 40 ns); the table holds the benches' 40 ns.
  Both files were characterised again at a5019bb (the models with every pin, issue 49; same
  decks): every number within 1.03 % of the b539315 run, the largest knurl_fredkin CN's typ
  rise capacitance (6.071 to 6.010 fF) and knurl_gdimux BN's slow one (7.473 to 7.396 fF),
  Magic's extraction not being repeatable to the last coupling capacitor (Checks, Regeneration).
- **Power clocks** (pins.toml `role = "clock"`, lab 06's PC/PCN): no logic inputs of the model
  (ports of it, held at their 1 in its tables), so no arcs; every deck holds them at their 1 (PC at VDD, PCN at 0), the level they are pulsed to
  whenever data moves in the lab's drive. Their pin capacitance comes from the same deck, under
  every state of the data pairs (before, from a deck of their own with every data input at 0
  only: the table above).
- **Internal power**: energy drawn from the cell's VDD source during the edge, less C*V^2 of the
  load on a rising output of a restoring cell (that energy is the net's switching power). It
  is split between the outputs that switch and between the two lines of a pair. A
  pass-transistor cell draws almost nothing from VDD (tens of aJ, either sign: its load is
  charged by the driver), which is what its tables say.
- **Leakage**: DC operating point for every input state, power from all sources (VDD and the
  input drivers: in a pass-transistor cell the drivers feed the junction leakage). One
  `leakage_power` per state (`when`), `cell_leakage_power` their mean.
- **Tap and fill**: `area`, `cell_leakage_power` (DC test, zero), `dont_touch`, `dont_use`, and
  `is_filler_cell` for the fill, as the kit's fill cells; no pins in Liberty (the kit's have
  none either: power pins are LEF only).

## Run time

- Models with every pin (commit a5019bb, `python -m knurl.views --jobs 6`): 17 cells, 354 jobs,
  1403 s wall on 6 processes pinned to 6 cores; tests ran on the other two.
- Pin capacitance from a deck of its own (commit b539315, `python -m knurl.views --jobs 6`): 17
  cells, 354 jobs (290 benches, 30 pin-capacitance decks, 34 leakage runs), 1773 s wall on 6
  processes while other simulations shared the machine for part of the run. The
  pin-capacitance decks run on their own (6 processes, typ): knurl_cuccaro_slice's (48 copies)
  56 s, the others 1-15 s.
- Every side condition simulated (commit b12dddb, `python -m knurl.views --jobs 7`): 17 cells,
  328 jobs (290 benches: 145 per corner, against 83 with one condition per sense), 1072 s wall
  on 7 processes, the machine otherwise nearly idle. A bench of knurl_cuccaro_slice (32 per
  corner) took 37-54 s, one of knurl_fa_2 30-35 s.

Earlier runs, with one side condition per sense:

- 16 cells (labs 01-10 as of this commit), 182 jobs (164 benches, 18 leakage runs): 27 min 45 s
  with `--jobs 8` on this machine while other work kept its load average at 30-55 (83 min of
  CPU, inflated by that load).
- 13 cells (before lab 06), 124 jobs: 11 min 10 s with `--jobs 2` at a load average of about
  10 (27.7 min of CPU, ngspice using a little more than one core per process).

That is over the goal of well under 10 minutes on 2 cores: lab 06's three cells (24-40
transistors, up to 4 input pairs, 12 benches per corner for the slice then, 32 now) add about
half. On an
idle 8-core machine expect a quarter of the 2-process time. Where the time goes, per bench (one
deck of 50 copies): about 5 s for an 8-transistor cell, 11-14 s for the 28-transistor full adder;
a third of it is ngspice expanding the kit's model subcircuits of the 50 copies, the rest is model
evaluation at about 200 time points. `trtol=0.3` (needed: see above) costs 1.5x. Tried and
dropped: one run per cell with `alter` between benches (ngspice's `alter` on 600 sources made
it 30x slower), one deck per transition (needs small steps: slower for the same accuracy),
looser `reltol` (delays move 4 %). Jobs are started largest cell first; progress is printed per job.

## Checks (`tests/test_3_views.py`)

A full characterisation takes up to two hours of CPU (1072 s on 7 processes, see Run time), so a landing on two cores cannot
repeat it. Every landing (`make test`) instead proves the committed views as below (every
Liberty group at drawn grid points, not every number), and `make views-check` does the full
regeneration:

- Every cell of every lab is in the LEF, both Liberty files and `knurl.v`.
- **Verilog ports** (and the shared case c-verilog-ports): each committed file read by a tool of
  the field, the Verilog by Yosys, the LEF and both Liberty files by OpenROAD. Each module's ports
  must be its MACRO's SIGNAL pins in order and direction and its cell's pins in both Liberty
  files; the same judgement must fail on copies with knurl_feynman's module as before issue 49,
  two pairs of knurl_fredkin in the other order, an output an inout, a port more, a module
  removed, a LEF pin renamed and a pin removed from each Liberty file. The case is run as its
  README says (`iverilog -o gl.vvp gl.v verilog/knurl.v`, nothing printed), and a bench of ours
  (`tests/cases/gl_feynman_tb.v`) must give Q = A xor B and QN its complement on all four
  states. Every cell is then instantiated as place and route writes it (every SIGNAL pin of its
  MACRO, by name) and simulated in Icarus (`-Wall`, no warning) over every state of its pairs.
  Each output must be what both Liberty files' `function` and `three_state` give. Each pair
  with equal lines, and each power clock at its 0, must give x on some output. And a netlist
  place and route wrote: the routed CI block's `6_final.v` as ORFS left it must elaborate in
  Icarus with `knurl.v` and the kit's Verilog (`tests/test_4_block.py`). The flow writes no tap
  or fill instance into it (physical only); every logic cell is there as often as in the DEF.
  With the modules as before issue 49 it printed 40 errors (the complement pins of every
  dual-line instance).
- **LEF and Verilog**: regenerated from the rebuilt cells (no simulator needed) and equal to the
  committed files to the letter.
- **Liberty structure**: both Liberty files written again from the rebuilt cells with every
  simulated number 0 (`library.structure_texts`): once every number is a placeholder, the lines
  must be the committed ones. A cell, pin, function, arc, timing group or table that appears,
  goes or is renamed is caught.
- **Fingerprints**: each cell of the Liberty files names what its numbers were made from
  (`/* characterised from 3f... (knurl.views.fingerprint) */`): a hash of the geometry of the flat
  tap | cell | tap layout the numbers are simulated on (the drawing, the taps and how they are
  put together), its lab's schematic.spice and model.v and the cell's own entry of pins.toml
  (parsed: comments and the lab's other keys change no number), the code of
  `views/characterize.py`, `signoff/extract.py`, `ngspice.py` and `magic.py` (without comments and
  docstrings), the kit's ngspice models and OSDI files, Magic's tech file and the ngspice and
  Magic versions. The rebuilt cells must give the same hash; a stale cell is named with the
  command that mends it (`python -m knurl.views --labs LAB`).
- **Every group re-simulated** (`knurl.views.resim`, and the shared case c-liberty-numbers):
  per cell and corner three grid points drawn by a fixed seed (printed at the end of the run;
  `KNURL_SEED=n` draws others); every bench of the cell (each input pair under each side
  condition) at each point, in a deck of one copy of its own: the library's deck
  (`characterize.run_points`) with its input edges written in 40 pieces and steps of at most
  100 ps (`characterize.FEW_COPIES_*`, below); and the leakage of every state. Then every group
  of both files is compared at those points: each timing group's four tables (the worst of its
  benches, as written), each internal_power group's two tables (the mean of its benches over
  the lines that share them, as written), every `leakage_power` state and `cell_leakage_power`.
  Each must be within 5 % of the simulation (the mission asks 10 %); a leakage within 1 pW and
  an internal energy within 1 % of the energy of a full-rail edge on the least load (1 fF x
  VDD^2: 14.4 aJ typ, 11.7 aJ slow) count as equal. A group, table or state the file lacks is a
  failure, never skipped. Pin capacitance is compared by its own test (next).
  - Before issue 50 this check drew one timing group per cell and corner and no power table: a
    copy with knurl_fa_1's S-from-B `cell_fall` (typ) times 1.3 landed (the case).
  - Measured (commit dd90e35, `KNURL_VIEWS_JOBS=2 taskset -c 2,3 pytest tests/test_3_views.py -k
    test_every_liberty_group`): 904 decks in 292 s on 2 cores; 5322 values compared, none off. The
    farthest timing value 1.6 % (slow knurl_xor2_1 X from B `rise_transition` at 2.507 ns, 1 fF);
    internal energies above the floor within 2.6 %. The internal energies of the dual-line cells
    are a few aJ of either sign (a pass-transistor cell's load is charged by its driver, not from
    VDD): the one-copy deck and the
    library's 49-copy deck differ there by up to 6.6 aJ (typ knurl_tgpair Y from A `rise_power`
    at 18.6 ps, 64.8 fF), 170 % of some entries. That is why there is a floor.
  - The same judgement must fail on: the case's copy (the patch was made on the Liberty before
    issue 49's characterisation and no longer applies: the test applies it to the file it was
    made on, which git keeps, finds the table it changed by reading both with the Liberty parser,
    and multiplies the same entries of the committed file by the same factors); every timing and
    internal_power table of every group of every cell and corner times 1.3 and times 1/1.3, one
    at a time, the rest passing; copies written through the parser with a restoring cell's power
    table times 1.3, a table removed, a leakage state removed, `cell_leakage_power` times 1.3,
    and a table of the slow file alone. Limits just past each side on made-up numbers (no
    simulator): 1.054 and 0.948 times the simulation fail, 1.051 and 0.952 pass; an energy
    15.2 aJ off fails at typ, 13.6 aJ passes (slow: 12.3 and 11.0 aJ); a leakage 1.05 pW off
    fails, 0.95 pW passes; a timing table holds the worst of its benches and a power table their
    mean, in either order of the benches. Its inputs removed or garbled (ngspice's output made
    up): a delay or transition ngspice did not print, or printed as text, is an error naming it, a
    missing leakage current too, and a cell the Liberty lacks fails every value. A missing energy
    (`e1_`, `e2_`) is an error as well, but a KeyError without the measurement's name:
    `characterize.run_points` reads it unchecked, and mending that changes the fingerprint of
    every cell (a whole characterisation), left for a change that characterises again.
  - What it cannot see, listed by `knurl unmet` (section 3) and not failed:
    - **One entry off the drawn points.** The case's table times 1.3 at one entry the seed did
      not draw passes. Only `make views-check` compares every number. The last whole
      characterisation took 1403 s on 6 processes (about 8,400 CPU-seconds, Run time): over an
      hour on CI's 2 cores, beyond its budget.
    - **The dual-line cells' internal energies.** With the floor, 512 of the 1040 copies with an
      internal_power table times 1.3 or 1/1.3 pass. All 16 of knurl_tgpair's pass, as do 32 of 32
      of knurl_feynman's, 96 of 96 of knurl_fredkin's and 96 of 96 of knurl_gdimux's. Parts
      pass of knurl_toffoli's (22 of 48), knurl_maj's (62 of 128), knurl_uma's (60 of 144),
      knurl_cuccaro_slice's (80 of 224) and knurl_peres's (48 of 80). None of the restoring
      cells' 176 copies pass.
- **Side conditions**: for every cell, output and related pin, the group's benches must be
  every side condition under which the pin toggles the output, read in the test from the
  model's truth table (not from `characterize.arcs`); the worst over the conditions (tables,
  pin capacitance) is tested on unequal inputs in both orders. The shared case c-fa1-sidecond
  (knurl_fa_1 A -> CO `cell_rise` at 2.507 ns, 1 fF) is simulated under both of its conditions
  at both corners in a deck written in the test, not by the characteriser; the table must be
  the slower one's within 5 % and at least the case's figure (0.528 ns typ, 0.742 ns slow), and
  the same judgement must fail on a copy with the faster condition's delay written there.
- **Pin capacitance, every input pin of every cell** (and the shared case c-tgpair-cap): a deck
  written in the test, not by the characteriser, per cell and corner: one unloaded copy per input
  line pair and state of the other data pairs, the pins and pairs read from the lab's pins.toml,
  the pair switched by a 0.1 ns ramp (the case's) in 10 pieces, a breakpoint every 50 ps for
  2 ns after each edge and steps of at most 1 ns elsewhere, the library's 40 ns window; the
  largest charge over the states / VDD. Every committed `rise_capacitance` and
  `fall_capacitance` must be within 5 % of it, `capacitance` their mean, and knurl_tgpair's C and
  CN inside the case's range (C 1.6 .. 8.0 fF, CN 1.0 .. 5.0 fF: a factor 2 of what it
  measured). Against the committed files the test's deck came out within 1.1 % on every pin at
  both corners (144 pin-corners); without the breakpoints after the edge up to 38 % off, with
  plain ramps and steps of at most 50 ps everywhere within 2.1 % at twice the time; with a 10 ns
  window knurl_cuccaro_slice's PC fall 5.3 % under. 100 s on 2 cores. The same
  judgement must fail on copies of each file with C and CN written 0, C's capacitance removed,
  one edge of CN at 1.0605 and at 0.9405 times the test's value (just past 5 % each side),
  knurl_tgpair's A doubled, the pin whose two edges differ most with them swapped
  (knurl_cuccaro_slice PCN), and the pin whose states differ most written with its least
  state's value (knurl_xor2_2 A: 6.26 fF with B at 0, 18.1 fF largest). `characterize.cap_states` must hold every
  pair under every state derived in the test from pins.toml; the largest over the states
  (`characterize.largest_caps`) is tested on unequal inputs in both orders; the writer must
  refuse an input pin it has no value for.
- **Regeneration** (`make views-check`: `python -m knurl.views --check`, a command and not a
  test of the landing): the whole library is characterised again under `build/views-check` and compared with
  the committed files by `knurl.views.library.compare`. The normalisation: lines must be identical once
  every number is replaced by a placeholder; then each number must equal its counterpart within
  1 % relative or 1e-6 absolute (in the file's units: ns, pF, pJ, pW, um). Why not byte-equal:
  Magic's R+C extraction of the same GDS is not repeatable to the last coupling capacitor (runs
  differ in a few caps of 0.004-0.07 fF; on `knurl_tgpair` that moves the tables by less than
  0.02 %). A halved delay or a moved pin cannot pass. The compare itself is held just past its
  marks (`tests/test_3_views.py`): a number 1.0101 % off the larger fails and 0.9899 % passes,
  either one the larger and either sign, and 1.01e-6 off zero fails where 0.99e-6 passes.
- **LEF against the layout**: every PIN rectangle must lie on the metal of its pin's net (grown
  from the labelled pin shape) in the built GDS; SITE, SYMMETRY, ORIGIN, POWER/GROUND and both VSS rails present.
- **OpenSTA** (`sta` on PATH): reads the kit's Liberty and ours (typ, then slow), links a
  generated netlist with a kit flop (`sg13g2_dfrbpq_1`) on every input and output of every cell
  with arcs, and `report_checks -through` each output pin must report a path with its slack.
- **Re-simulation**: one arc per cell, picked by a fixed seed (printed at the end of the run;
  `KNURL_SEED=n` draws others), at a random corner, table (delay or transition) and point, is
  simulated again in a deck of its own (one copy, as the group re-simulation's) and must be within
  10 % of the table value interpolated bilinearly as STA does. The random load is anywhere from
  the second index interval on, or exactly on the first two index points: between 1 fF and
  23.4 fF a pass gate's delay bends so much that bilinear interpolation of an exact table is
  off by up to 13 % (delay) and 20 % (transition) at the interval's middle (measured on
  `knurl_feynman`, 6 x 6 midpoints against a 10 ps run); from 23.4 fF on it stays within 6 %,
  and on the grid within 2 %.
- **Damage** (`tests/cases/views_damage.py`, generated from the committed files, never
  committed; run by the damage suite): a LEF pin rectangle moved 1 um off its shape is caught by
  the layout check and by the compare with the committed LEF; a Liberty `cell_rise` table halved
  is caught by the group re-simulation (`knurl.views.resim`) and by the random-arc one. A drawing
  changed by the damage suite's spacing cut changes the cell's fingerprint.
