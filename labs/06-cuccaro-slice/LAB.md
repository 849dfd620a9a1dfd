# Cuccaro do-undo slice: MAJ, UMA and one adder slice

Draw three cells of the majority-based reversible ripple-carry adder of reference documents 001
and 002 (Cuccaro's adder built from Feynman and Fredkin gates, in a do-spy-undo structure), in
adiabatic dual-line pass-transistor logic, each in the double-height frame (`knurl.frame`),
tapless, with true and complement lines for every signal:

- `knurl_maj`, the majority "do" block;
- `knurl_uma`, the unmajority "undo" block;
- `knurl_cuccaro_slice`, one do-undo slice: MAJ beside UMA, with the carry pins on the cell
  edges, so that a row of slices abutted side by side is the adder's ripple-carry chain.

## The truth tables (document 001's blocks, Feynman and Fredkin gates)

MAJ: inputs c, b, a (pins C, B, A). A Feynman gate computes P = a xor b; a Fredkin gate
controlled by P swaps a and c: Q = P ? a : c, M = P ? c : a. M is MAJ(a, b, c), the carry
C_int that goes to the next slice (document 001, Fig. 1):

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
S and the copy of a (AOUT) (document 001, Fig. 2). The Fredkin gate on P is undone, then a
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
S = A xor B xor CIN and AOUT = A, as in document 001. The models are in `model.v`.

## What to draw

Every device is one transmission gate half; every gate below is an NMOS and a PMOS in parallel,
the NMOS gated by the control line, the PMOS by its complement.

- `knurl_maj`: the Feynman gate (P takes A while B = 0 and AN while B = 1; PN the other two)
  and the Fredkin gate on P (Q takes C while P = 0 and A while P = 1; M takes A while P = 0 and
  C while P = 1; QN, MN the same on the complement lines). 12 gates.
- `knurl_uma`: three selectors on P (COUT, AOUT, S and their complements). 12 gates.
- `knurl_cuccaro_slice`: MAJ's Feynman gate (P internal) and four selectors on P (CINT, COUT,
  S, AOUT and their complements). 20 gates.

| cell | sg13_lv_nmos | sg13_lv_pmos | W (um) | L (um) | sites | area |
|---|---|---|---|---|---|---|
| knurl_maj | 12 | 12 | 0.40 | 0.13 | 14 | 6.72 x 7.56 = 50.80 um² |
| knurl_uma | 12 | 12 | 0.40 | 0.13 | 14 | 6.72 x 7.56 = 50.80 um² |
| knurl_cuccaro_slice | 20 | 20 | 0.40 | 0.13 | 25 | 12.00 x 7.56 = 90.72 um² |

Document 000's 130 nm chips: Feynman gate 27.0 um², Fredkin gate 73.8 um², reversible full
adder (3 Feynman + 1 Fredkin, 40 transistors) 22.80 x 11.98 = 273 um². The reference slice is
the same 40 transistors in 90.72 um² (33 % of it); MAJ (a Feynman and a Fredkin gate) is
50.80 um² against the document's 27.0 + 73.8 = 100.8 um².

NMOS bodies are the substrate (VSS), PMOS bodies the NWell (VDD); the cells are tapless, the tap
cells of lab 01 tie them. Pins follow `pins.toml`: Metal2 vertical tracks at x = 0.48 k, and
the slice's carry pins on Metal1 at the cell edges.

The reference (`reference.py`) puts the true lines in the lower row and the complement lines in
the upper row, each a chain of gates sharing diffusion; a gate column's NMOS and PMOS poly pads
land on three Metal1 lines between the strips (X, XN, X) so the NMOS pad is always below the
PMOS pad, and a small maze router on the 0.48 um grid draws the wires.

## The carry pins of the slice (abutment)

A row of slices is the ripple-carry chain: slice i's CINT (right edge) is slice i + 1's CIN
(left edge), and slice i + 1's COUT (left edge) is slice i's CINTP (right edge). The pins sit on
the cell edges at the same heights, so they meet when the slices abut:

| height | left edge | right edge |
|---|---|---|
| y = 0.55 (lower row, B line) | CIN | CINT |
| y = 7.01 (upper row, B line) | CINN | CINTN |
| y = 3.23 (lower row, T line) | COUT | CINTP |
| y = 4.33 (upper row, T line) | COUTN | CINTPN |

Each is a Metal1 line 0.22 high running to the edge. Mirrored (MY) the slice meets itself edge
to edge at the same heights, so the ABUT item stays DRC clean. The heights are the cell's own
lines, not the 0.42 um Metal1 routing grid: these pins are made by abutment, not by a router.

## The drive (how the simulation item drives your cell)

Every line rests at 0.6 V. Each input pair pulses once per input combination, 1 us per pulse
(1 MHz, so the extracted R and C matter), 500 mV from the rest level: the true line up to 1.1 V
for a 1 and down to 0.1 V for a 0, the complement line the other way.

- Command pairs (`role = "command"` in `pins.toml`: B of MAJ, P of UMA, B of the slice) are
  set first: they ramp in the first quarter of the pulse, hold, and ramp back in the last.
- Data pairs (all the others) pulse as a triangle inside the hold, peak at the half.

Each output line carries 5 fF. Two checks per output line and pulse, at tt (1.2 V, 25 C) and ss
(1.08 V, 125 C), on the R+C extraction of your layout:

- rest, at the quarter (commands set, data still at 0.6 V): within 10 % of the amplitude of
  0.6 V (the output carries data, never a command level);
- peak, at the half: at least 90 % of the amplitude on the right side of 0.6 V (true line
  >= 1.05 V for a 1, <= 0.15 V for a 0; the complement line the opposite).

The expected outputs come from `model.v` run in Icarus Verilog.

### What passes in one phase, and what cannot

A pass-gate output meets both checks when it is a selection of data lines by gates whose
controls are command lines: the command path is set before the data moves and is still set when
the data is back at 0.6 V, so the output follows the data to rest. UMA is such a network (every
gate on P, P a command) and scores full marks.

MAJ cannot be such a network, whatever pairs are commands: with the commands fixed, each output
must be one data line or its complement, and MAJ(a, b, c) is not: with one data input, MAJ is
constant when the two commands agree; with two, it is their AND or their OR; with three, it is
MAJ itself. So some gate of MAJ's carry is controlled by a data line (the reference: the
Fredkin gate on P = A xor B, P following the data A). Such a gate opens and closes with the data:
on the way back to rest it turns off while its control is still about Vth/2 away from 0.6 V,
and the output is left floating there. Measured on the reference (R+C): every peak right at tt
and ss, but the rest level of Q and M (MAJ) and of all eight slice outputs is left 0.15 - 0.19 V
from 0.6 V (limit 0.05 V). The slice's carry CINT is MAJ, so the same holds for it and, through
P, for all its outputs. This is a property of the drive (one phase, rest checked at the
quarter), not of the layout. Until the drive changes, the SIM item of `knurl_maj` and `knurl_cuccaro_slice` fails
on the rest check for any correct cell; DRC, LVS, PINS and ABUT do not depend on it.

## How it is scored (`knurl check 06-cuccaro-slice`), 20 points per item per cell
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and with the kit's
   KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside
   the cell.
5. ABUT: your cell abutted to itself, mirrored, and to sg13g2_inv_1 in both rows, the row
   repeated flipped above and kit cells below: DRC clean.

Three cells, 300 points.
