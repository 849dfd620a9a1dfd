# Cuccaro do-undo slice: MAJ, UMA and one adder slice

Draw three cells of the majority-based reversible ripple-carry adder of 'A Review on Performances
of Reversible Ripple-Carry Adders' (the review) and the 4-bit adder chip-test paper (untitled in its
copy; its abstract presents "a reversible 4 bits ripple-carry adder based on a do-spy-undo
structure"): Cuccaro's adder built from Feynman and Fredkin gates, in a do-spy-undo structure, in
adiabatic dual-line pass-transistor logic, each in the double-height frame (`knurl.frame`),
tapless, with true and complement lines for every signal:

- `knurl_maj`, the majority "do" block;
- `knurl_uma`, the unmajority "undo" block;
- `knurl_cuccaro_slice`, one do-undo slice: MAJ beside UMA, the carries in and out as pins (lab
  11 runs them out to the slice's edges, so that abutted slices chain).

## The truth tables (the review's blocks, Feynman and Fredkin gates)

MAJ: inputs c, b, a (pins C, B, A). A Feynman gate computes P = a xor b; a Fredkin gate
controlled by P swaps a and c: Q = P ? a : c, M = P ? c : a. M is MAJ(a, b, c), the carry
C_int that goes to the next slice (the review, Fig. 1):

| c | b | a | P | Q | M |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 0 | 0 | 1 |
| 1 | 0 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 1 | 1 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 1 | 1 |

UMA: inputs P, Q and the carry coming back C_int' (pin CINTP); outputs C_out (COUT), the sum
S and the copy of a (AOUT) (the review, Fig. 2). The Fredkin gate on P is undone, then a
Feynman gate adds the sum: COUT = P ? CINTP : Q, AOUT = P ? Q : CINTP, S = P xor COUT:

| P | Q | CINTP | COUT | S | AOUT |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 1 | 0 |
| 0 | 1 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 | 0 |
| 1 | 1 | 0 | 0 | 1 | 1 |
| 1 | 1 | 1 | 1 | 0 | 1 |

Slice: inputs CIN (c), B, A and CINTP (the carry back from the next slice); outputs CINT (MAJ's
carry to the next slice), COUT (the carry back to the previous slice), S and AOUT. UMA reads Q
only while P = 0, where Q = c, so the slice passes CIN there:

    P = A xor B,  CINT = P ? CIN : A,  COUT = P ? CINTP : CIN,  S = P ? ~CINTP : CIN,  AOUT = P ? A : CINTP

With CINTP = CINT (a one-bit adder, or a row closed by the next slice) COUT = CIN,
S = A xor B xor CIN and AOUT = A, as in the review. The models are in `model.v`.

MAJ and the slice have one more input pair, the power clock PC / PCN (see the drive): it is no
logic input but the pair the restored copy of A takes its levels from: a port of the models, whose
tables hold it at its 1 (at any other level the restored A is x in `model.v`).

## What to draw

Every device is one transmission gate half; every gate below is an NMOS and a PMOS in parallel,
the NMOS gated by the control line, the PMOS by its complement. The one exception is the
restore of A in the slice (below).

P moves with A (phase 1 of the drive), so a gate controlled by P must not pass A: it would turn
off with A on the way back and keep its charge (see the drive). Where the Fredkin gate and the
selectors pass A, they pass AR instead, A restored onto the power clock: AR follows PC while
A = 1 and PCN while A = 0, so it carries the value of A but moves in phase 2, with C, and is back
at 0.6 V while P is still set. ARN is the complement (PCN while A = 1, PC while A = 0).

- `knurl_maj`: the Feynman gate (P takes A while B = 0 and AN while B = 1; PN the other two),
  the restore (AR takes PC while A = 1 and PCN while A = 0; ARN the other way: four gates) and
  the Fredkin gate on P (Q takes C while P = 0 and AR while P = 1; M takes AR while P = 0 and C
  while P = 1; QN, MN the same on the complement lines and ARN). 16 gates.
- `knurl_uma`: three selectors on P (COUT, AOUT, S and their complements). 12 gates.
- `knurl_cuccaro_slice`: MAJ's Feynman gate (P internal), four selectors on P (CINT, COUT, S,
  AOUT and their complements, AR / ARN in place of A) and the restore as two clocked
  inverters: AR is an inverter on AN, ARN one on A, whose PMOS source is PC and NMOS source
  PCN (a PMOS passes the rising PC well, an NMOS the falling PCN; on the way back each is still
  on, by 0.5 V of gate drive, when the clock reaches 0.6 V). 20 gates and 2 inverters.

| cell | sg13_lv_nmos | sg13_lv_pmos | W (um) | L (um) | sites | area |
|---|---|---|---|---|---|---|
| knurl_maj | 16 | 16 | 0.40 | 0.13 | 21 | 10.08 x 7.56 = 76.20 um² |
| knurl_uma | 12 | 12 | 0.40 | 0.13 | 15 | 7.20 x 7.56 = 54.43 um² |
| knurl_cuccaro_slice | 22 | 22 | 0.40 | 0.13 | 28 | 13.44 x 7.56 = 101.61 um² |

'Energy Consumption by Reversible Circuits in the 130 nm and 65 nm nodes', Table 1 (130 nm): Feynman gate 27.0 um², Fredkin gate 73.8 um², reversible full
adder (3 Feynman + 1 Fredkin, 40 transistors) 22.80 x 11.98 = 273 um². The reference slice is
44 transistors in 101.61 um² (37 % of it); MAJ (a Feynman gate, the restore and a Fredkin gate)
is 76.20 um² against the document's 27.0 + 73.8 = 100.8 um².

MAJ and UMA each grew by one site (from 20 and 14) when nothing of theirs could cross the VDD
rail on Metal2 any more (the platform's power grid lands there: docs/frame.md). In MAJ, P and
PN are made in the lower row (the Feynman gate) and used only by the upper row's gates; with
both rows full, one column was free in each row and two nets needed one. In UMA each row's
chain needs the line the other row carries (S takes CINTPN, SN takes CINTP), and in a chain
of six TGs that line sits at the chain's end, where no P+ crossing may go (0.48 from a side);
the free column carries one of them. The slice kept its 28 sites.

NMOS bodies are the substrate (VSS), PMOS bodies the NWell (VDD); the cells are tapless, the tap
cells of lab 01 tie them. Pins follow `pins.toml`: Metal2 vertical tracks at x = 0.48 k, each in
one row, and no signal Metal1 within 0.09 um, nor Metal2 within 0.105 um, of a side.

Nothing of yours on Metal2 within 0.355 um of a rail line (the stock platform's power grid drops
a via stack onto the rails wherever a stripe crosses the cell; docs/frame.md, the power grid).
So a net that both rows need crosses the VDD rail under it, below Metal1: on a PMOS gate's poly
where both rows' gates in a column take the same line, on GatPoly in a column with no Activ, or
on P+ Activ from one row's PMOS diffusion to the other's.

The reference (`reference.py`) draws each row as chains of gates sharing diffusion; a gate
column's NMOS and PMOS poly pads land on three Metal1 lines between the strips (X, XN, X) so the
NMOS pad is always below the PMOS pad, and a small maze router on the 0.48 um grid draws the
wires inside each row. Each cell names its crossings under the rail (net, lower column, upper
column, GatPoly or P+ Activ); where the two columns differ, the crossing runs along the rail on
one of three tracks, and crossings never cross each other. The chains and crossings are the
first of a search over chain orders that fit under the rail and whose rows the router wires.
The slice's two inverters share one split contact column (PCN on the NMOS contact, PC on the
PMOS contact).

Tapless cells have a width limit: the ABUT item puts three copies in a row between cells with
ties (kit cells; hv: tap cells), and the kit's LU.a wants every P+ Activ within 20 um of an NWell
tie. A 28-site slice passes only if no P+ Activ sits at its centre column (the middle copy's
centre is just over 20 um from the ties at both ends):
the reference breaks both rows there (and keeps every P+ crossing off it). That is why the
slice restores A with two inverters (22 gate columns, which fit around the break) and not with
four transmission gates as MAJ does: 24 columns fill 27 positions of a row (the Feynman half is
a chain of its own) and leave no room for the break in a 28-site cell.

## The carries of the slice

A row of slices is the ripple-carry chain: slice i's CINT is slice i + 1's CIN, and slice i + 1's
COUT is slice i's CINTP. In the library the carries are Metal2 pins like the others: a router
joins them, and no signal metal comes near a side, so that any cell, ours or the kit's, may be
placed against the slice. Lab 11 tiles the slice with its carry lines run out to the edges on
Metal1 (`knurl_cuccaro_slice(carry_edges=True)` in the reference), each pair at one height, so
that abutted slices chain:

| height | left edge | right edge |
|---|---|---|
| y = 7.01 (upper row, B line) | CIN | CINT |
| y = 3.23 (lower row, T line) | CINN | CINTN |
| y = 2.37 (lower row, L3 line) | COUT | CINTP |
| y = 0.55 (lower row, B line) | COUTN | CINTPN |

## The drive (how the simulation item drives your cell)

Every line rests at 0.6 V. Each input pair pulses once per input combination, 1 us per pulse
(1 MHz, so the extracted R and C matter), 500 mV from the rest level: the true line up to 1.1 V
for a 1 and down to 0.1 V for a 0, the complement line the other way.

The drive has phases, as adiabatic pass-transistor logic is clocked. Each pair has a phase in
`pins.toml`; with N phases the pulse is cut into 2N slots, and phase p ramps up in slot p, holds,
and ramps back in slot 2N - 1 - p. The pulses nest: an earlier phase is up before a later one
moves and stays up until it is back at 0.6 V. So a pass gate whose control has an earlier phase
than the line it passes is set before that line moves and still set when it has returned, and
the output follows the line both ways. The last phase peaks at the half, where every phase is
up.

| cell | phase 0 (slot 0, back in slot 5) | phase 1 (slot 1, back in slot 4) | phase 2 (slot 2, peak at the half) |
|---|---|---|---|
| knurl_maj | B | A | C, PC (always a 1) |
| knurl_cuccaro_slice | B | A | CIN, CINTP, PC (always a 1) |

UMA (and every other lab) keeps two phases: its command P in phase 0 (up in the first quarter,
back in the last), its data in phase 1 (a triangle from a quarter to three quarters).

Each output line carries 5 fF and has a phase too, the phase at which it becomes valid: P in
phase 1 (it passes A, controlled by B), everything else of MAJ and the slice in phase 2 (it
passes C, CIN, CINTP or AR under gates on P). Two checks per output line and pulse, at tt
(1.2 V, 25 C) and ss (1.08 V, 125 C), on the R+C extraction of your layout:

- rest, at the start of the output's phase (the earlier phases set, the lines it passes still at
  0.6 V): within 10 % of the amplitude of 0.6 V: the output carries data, never a control level,
  and no charge is left on it from the pulse before;
- peak, at the half: at least 90 % of the amplitude on the right side of 0.6 V (true line
  >= 1.05 V for a 1, <= 0.15 V for a 0; the complement line the opposite).

The expected outputs come from `model.v` run in Icarus Verilog.

### Why phases, and why A is restored

In one phase (commands, then all the data together) MAJ cannot pass: with the commands fixed,
each output must be one data line or its complement, and MAJ(a, b, c) is not; so some gate of
the carry is controlled by a data line (P = A xor B, following A). On the way back to rest that
gate turns off while its control is still about Vth/2 from 0.6 V, and the output floats there:
measured on the one-phase reference, the rest level of Q, M and of the slice's outputs was left
0.15 - 0.19 V from 0.6 V (limit 0.05 V), though every peak was right.

With A one phase after B, P is set in phase 1; but P cannot pass A itself (same phase), and A is
what Q, M and CINT must carry where P = 0 (there a = b) or P = 1 (AOUT, Q: there a = ~b). No
selection of the inputs alone does it (C is the only later line, and MAJ is constant in c when
a = b), so a line of phase 2 that carries a is needed: AR, A restored onto the clock. The test
`test_one_phase_drive_fails_the_rest_check` runs the reference under the one-phase drive: it
still fails the rest check, and only that.

## How it is scored (`knurl check 06-cuccaro-slice`), 20 points per item per cell
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and with the kit's
   KLayout LVS.
3. SIM: the phased drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside
   the cell; nothing on Metal2 where the platform's power grid lands (within 0.355 um of a rail
   line).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows, the row repeated flipped above and kit cells below: kit DRC clean; and no
   signal Metal1 within 0.09 um, nor Metal2 within 0.105 um, of your cell's left or right side.

Three cells, 300 points.
