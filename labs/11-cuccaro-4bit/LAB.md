# Cuccaro 4-bit adder: lab 06's slice tiled, with the MSB end

Tile the 4-bit majority-based reversible ripple-carry adder of 'A Review on Performances of
Reversible Ripple-Carry Adders' (the review) and the 4-bit adder chip-test paper (untitled in its
copy; its abstract presents "a reversible 4 bits ripple-carry adder based on a do-spy-undo
structure") from your lab 06 slice, in the double-height frame (`knurl.frame`), as one flat cell
`knurl_cuccaro4`. The documents' chip (350 nm, 160 transistors) is three do-undo slices and, for
the most significant bit, two Feynman gates: "the most significant bits addition is performed by
using only two Feynman gates; one is used to compute the bit sum XOR and the other to sum-up
the carry to the final result" (the review, II.B "Block Structure"). The sum is taken modulo 16:
the chip has no carry out.

## What to draw

    feed tap | slice 0 | slice 1 | feed tap | slice 2 | MSB end | tap        103 sites, 49.44 um

- Three copies of lab 06's `knurl_cuccaro_slice` with its carry lines run out to its edges
  (lab 06, "The carries of the slice"), abutted: slice i's CINT (right edge) is slice i + 1's
  CIN, slice i + 1's COUT is slice i's CINTP, by abutment alone.
- The MSB end (13 sites): two dual-line Feynman gates, P3 = A3 xor B3 (on B3, as in the slice)
  and S3 = P3 xor C3 (on P3), and the closure: C3 enters on the left edge where slice 2's CINT
  leaves, and leaves again where slice 2's CINTP enters (C_int' = C_int: the carry turns back at
  the top); CN3 the same at the complements' heights. A3 passes straight through (the MSB's
  ancilla is A3 itself, "a direct connection", so it has no output pin). 8 transmission gates.
  It grew by one site (from 12) when its nets stopped crossing the VDD rail on Metal2 (lab 06):
  C3, P3 and PN3 each cross as GatPoly in a column left free in both rows.
- Taps inside the cell (lab 01's tap, `add_taps`). A slice is 13.44 um; three in a row are more
  than LU.a allows between taps (every P+ Activ within 20 um of an NWell tie; docs/frame.md: taps
  at most 38.4 um apart). The cell starts and ends on a tap, so copies abutted either way round
  (the ABUT item mirrors one) keep the spacing; the inner and left taps are *feed taps*, lab 01's
  tap with the four carry lines of the slice (Metal1 at y 0.55, 2.37, 3.23, 7.01) drawn across.
  No point of the cell is more than 13.44 um from a tie.
- The cell's own sides keep the frame's side rule, as every cell does: no signal Metal1 within
  0.09 um of them (docs/frame.md). So the left feed tap's lines start 0.09 um in from the cell's
  left side, and any cell, ours or the kit's, may stand against it. Run to x = 0, they failed M1.b
  with sg13g2_decap_4 against that side (the shared case c-lab11-abut); the ABUT item now fails
  that drawing (tests/cases/cuccaro4_carry_to_side.py).

The reference (`reference.py`) imports lab 06's reference and calls its slice and its router
(the MSB end is a new chain spec on that router, with a second edge pin on the carry net); it
copies every piece's shapes in at its offset and labels only the adder's pins.

| | sg13_lv_nmos | sg13_lv_pmos | W / L (um) | size |
|---|---|---|---|---|
| knurl_cuccaro4 | 74 | 74 | 0.40 / 0.13 | 49.44 x 7.56 = 373.8 um² |

148 transistors: 3 x 44 (lab 06's slice, its restore of A included) + 16. The documents' chip:
160 transistors (80 + 80, W 0.5 / 1.5, L 0.35) on 90 x 90 um.

## Pins (`pins.toml`)

Bit i's pins carry the suffix i: Ai/ANi, Bi/BNi (the commands), Si/SNi, AOUTi/AOUTNi (i < 3), and
each slice's power clock PCi/PCNi (joined outside the cell, as a router joins a row's supply: the
tiled cell is wired by abutment only). CIN/CINN and COUT/COUTN are slice 0's carry lines across
the left feed tap, from 0.09 um inside the cell's left side (Metal1, at the heights lab 06 gives
its tiled slice). P3/PN3 (A3 xor B3 and its complement) are outputs
too, for LVS: the MSB end has an automorphism (swap A3 with AN3, P3 with PN3 and C3 with CN3)
that leaves it unchanged but for names, and with P3 unnamed the kit's KLayout LVS paired the
layout's PN3 with the schematic's P3 and reported a mismatch, while netgen matched uniquely
(measured on the MSB end alone and in the adder; with P3/PN3 named both match).

## The schematic

`schematic.spice` is hierarchical: the slice subcircuit (lab 06's text, the same; the kit's CDL
reader cannot include a second file, and a test keeps the two equal), the MSB end subcircuit and
`knurl_cuccaro4` instantiating three slices and the MSB end, joined only where abutment joins
them.

## The drive and the checks

Lab 06's nested drive with one settle phase: every B in phase 0, every A in phase 1, nothing in
phase 2, CIN and the power clocks in phase 3; every output is valid in phase 3 (P3 in phase 1).
Four phases cut the pulse into eight slots of 125 ns: B rises in slot 0, A (and with it every
P) in slot 1, slot 2 holds, CIN and the clocks rise in slot 3 and peak at the half. The rest
check of every output is at the start of slot 3, where the carries would start to move.

Why the settle phase: an output of the adder lies behind up to three transmission gates on P
(S1 takes CIN1, which is slice 0's CINT, which takes slice 0's AR) and touches no driven line
while the adder is idle. At ss (1.08 V, 125 C) leakage lifts those isolated lines 0.13 - 0.16 V
above 0.6 V in an idle spell (S3 0.761 V, AOUT0 0.739 V with `.op` on the extraction; 0.601 -
0.603 V at tt), and the gates on P that bring them back to 0.6 V turn on only in the last part
of P's ramp. With lab 06's three phases (CIN in phase 2, right after A) the first pulse after
idle found S1, S2, S3, AOUT0, AOUT1 and AOUT2 at 0.660 - 0.679 V when CIN moved (limit 0.650 V):
6 of 36864 checks wrong, SIM 0/20, every later pulse right. With a slot in which every P is set
and no data moves, the same lines are at 0.600 - 0.601 V when CIN moves. Lab 06's slice alone
needs no such slot: its CIN and CINTP are driven pins. The price is a steeper pulse (125 ns
ramps in place of 167 ns): 28 % more energy a cycle at zero skew, and much more when the
commands are skewed against the data (see "Phase skew").

All 2^9 = 512 combinations of A, B and CIN (256 pairs, carry-in 0 and 1) in one ngspice deck
per corner, 1 us a combination, on the R+C extraction, at tt and ss; `model.v` gives the
expected outputs. The SIM item runs its two corners side by side (gates.py) and gives ngspice a
minute per pulse before it gives up (sim.py). CI runs the whole item, and the first 8
combinations at ss from the idle state with and without the settle phase (right with it, the
first pulse's rest checks wrong without it): `tests/test_2_lab11_cuccaro_4bit.py`.

## Simulation results (the reference, measured)

`knurl ref 11-cuccaro-4bit` at f88316d (`taskset -c 4-7`): 100/100. DRC 0 errors, LVS netgen
"circuits match uniquely" and the kit's KLayout LVS "netlists match", SIM 36864 output checks
right at tt and ss (512 combinations x 18 output lines x peak and rest x 2 corners; smallest
margin 97 % of the amplitude, ss, AOUT0), PINS 44 pins, ABUT 0 errors with its signal metal
clear of both sides. 160 s wall for the whole item list on four cores, 5.9 CPU-minutes, most of
it the two 512-pulse decks side by side.

## Backwards

The review and the chip-test paper run their chip backwards: S, A and C_out driven, b = S - A read, "the
same chip". Lab 06's slice cannot be: B is a command, it reaches only transistor gates (no
source or drain on B0..B3, counted on the extraction by `python -m knurl.reports.backward`, written to
`reports/backward.md`), so nothing driven on the outputs can reach the lines the difference
would appear on. The slice is one-way in two more ways: it fans CIN out into three selectors,
and it restores A through two inverters whose outputs are driven from the power clock.

A differently drawn slice would not score either. The documents' own network (every control
passing through: Feynman gate on A, Fredkin gates on P, Feynman gate on C_out; 160 transistors
for 4 bits, the documents' count) was simulated at schematic level (W 0.4 / L 0.13, 5 fF per
output, no wiring parasitics), 64 sampled combinations each way at tt, with this lab's checks:

| direction | drive | wrong peaks | wrong rests | worst rest |
|---|---|---|---|---|
| forwards | one phase (the documents') | 0 of 1152 | 1134 of 1152 | 0.195 V from 0.6 V |
| forwards | nested (controls first) | 0 of 1152 | 892 of 1152 | 0.500 V |
| backwards | one phase | 0 of 1024 | 1008 of 1024 | 0.195 V |
| backwards | nested | 0 of 1024 | 773 of 1024 | 0.500 V |

It computes the sum forwards and the difference backwards, every value right at the peak, but it
leaves charge on its lines in every drive (the rest limit is 0.05 V). The reason is structural: a
line that is a control in one gate is passed as data in another (forwards A controls the first
Feynman gate and is then swapped by the Fredkin gates under P = A xor B, which moves after it;
C_out controls the last Feynman gate and has itself come through the undo Fredkin gate; backwards
the roles turn round). A transmission gate whose control returns to 0.6 V before the line it
passes isolates its output with the line's charge on it; in one phase every control returns with
its data (0.195 V left, as lab 06 measured on its one-phase MAJ), nested some control always
returns before its data (0.5 V: the whole pulse left). No order of phases puts every control
before every line it passes, and the restore lab 06 uses to break the cycle (A copied onto the
power clock) drives its output from a gate, one way only. Backwards therefore scores nothing here,
and the reference stays the forward adder.

## Phase skew (`make skew`, `reports/skew.md`)

The commands (B0..B3) moved against the data by a fraction of the period, the reference's R+C
extraction at tt, 32 sampled combinations (8 with the carry rippling through every bit): no wrong
value and no wrong rest at 0, +-25 % or +-40 %, where the documents saw errors at 40 %. Here the
command is up for seven eighths of the period and the data of the last phase for one quarter of
it, so even 40 % leaves the command set over the data's peak. The price is energy: 3.53 fJ a
cycle at 0, 284 - 294 fJ at +-25 %, 456 - 457 fJ at +-40 %. With a skew the command crosses
0.6 V while A is still up: both lines of a pair pass through half-on gates (P takes A and AN
at once), the short circuit of the review's Fig. 10.

The settle phase made this worse. With lab 06's three phases the same run measured 2.75 fJ at
0, 15 - 16 fJ at +-25 % and 565 fJ at +-40 %: the settle slot costs 28 % at zero skew (steeper
ramps), and at +-25 % the command now falls while A is still fully up (the skew is two of eight
slots, where it was one and a half of six), not half-way down. A clock generator for this adder
must hold the command within a few percent of the period of its data. The energies are the
sources' total over the run; at a 10 ns time step in place of 2.5 ns they moved by about 18 %
(the check voltages by under 1 mV), so read them to two figures.

## How it is scored (`knurl check 11-cuccaro-4bit`), 20 points per item

DRC, LVS, SIM (tt and ss, 512 combinations), PINS, ABUT as every lab: 100 points.
