# Dual-line Peres gate as a half adder

Draw `knurl_peres`, the reversible Peres gate in adiabatic dual-line pass-transistor logic:
P = A, Q = A xor B, R = (A and B) xor C. Every signal has a true and a complement line. P = A
is the A line passing through the cell (as in labs 03 and 05): it has no output pin; Q / QN and
R / RN are the outputs. With C = 0 the gate is a half adder: Q is the sum and R the carry
(the rows of the truth table with C = 0; the simulation checks all eight).

## What to draw
Twelve transmission gates (24 transistors), in the double-height frame (`knurl.frame`),
tapless, in the pass-transistor style of labs 03 and 05. The Peres gate is a Feynman gate
(lab 03) and a Toffoli gate (lab 05) side by side, sharing the A and B lines:
- Q  takes B  while A = 0 and BN while A = 1;   QN takes BN while A = 0 and B while A = 1;
- X  takes C  while B = 0 and CN while B = 1;   R  takes C  while A = 0 and X  while A = 1;
- XN takes CN while B = 0 and C  while B = 1;   RN takes CN while A = 0 and XN while A = 1.
CN reaches R through the B gate and then the A gate, in series. A TG that conducts while a line
is 0 has its NMOS gate on the complement line and its PMOS gate on the true line; one that
conducts while it is 1 the other way.

B has two jobs: it is the data the Feynman half passes to Q, and a gate line of the Toffoli
half. That is why the drive has three phases (below): B must be set before C moves.

| device | count | W (um) | L (um) |
|---|---|---|---|
| sg13_lv_nmos | 12 | 0.50 | 0.13 |
| sg13_lv_pmos | 12 | 0.50 | 0.13 |

NMOS bodies are the substrate (VSS), PMOS bodies the NWell (VDD); the cell is tapless, the tap
cells of lab 01 tie them. Pins follow `pins.toml` (Metal2 vertical tracks at x = 0.48 k): A, AN,
B, BN, Q, R in the lower row; C, CN, QN, RN in the upper row (QN on Q's track, RN on R's); each
pin's Metal2 at least 0.80 um long, labelled once, on one shape.

No Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), at any x: the stock ihp-sg13g2
power grid drops a via stack onto the rails wherever its stripes cross the cell (docs/frame.md).
So no Metal2 (and no signal Metal1) crosses the VDD rail: keep the lower row's Metal2 inside
y 0.355 .. 3.425 and the upper row's inside 4.135 .. 7.205, and no signal Metal1 within
0.09 um, nor Metal2 within 0.105 um, of the left or right edge. Each row holds a Feynman and a Toffoli half, so all six
input lines are needed in both rows; a net crosses under the rail through the gap between the
two PMOS strips: in GatPoly where no Activ is in the way (a PMOS gate column whose two PMOS
gates are the same net simply runs on), or in P+ Activ (a PMOS source/drain node running from
one PMOS strip to the other; the NWell is continuous). Label each pin once, in one row, and let
the other row reach the net through the cell.

Keep the NMOS and PMOS Activ inside the frame's zones (P+ bridges through the gap excepted),
and run the PMOS Activ to within `EDGE_KEEPOUT` (0.18 um) of the left and right edges so its
grown pSD meets the neighbour's. A bridge near a side keeps at least 0.53 um from it (the
reference's nearest, CN's beside its t16 gate, 0.575): beside a mirrored copy's bridge (ABUT),
the two bridges' pSD (grown 0.18) and the frame's pSD over the PMOS zones, which stop 0.36 apart
under the rail (y 3.60 .. 3.96), enclose a hole that pSD.l wants 0.25 um², so 0.70 wide.
The frame draws the kit's pSD over both PMOS zones and along the VSS rails, so a kit neighbour's pSD (up to 0.16 past its side) always merges with ours (docs/frame.md).

## The drive (how the simulation item drives your cell)
Every line rests at 0.6 V. Each input pair pulses 500 mV away from it, 1 us per input
combination (1 MHz, so the extracted R and C matter): the true line up to 1.1 V for a 1 and down
to 0.1 V for a 0, the complement line the other way. The pulse is cut into six slots of 1/6 us
and the three pairs nest: A / AN (phase 0, the command) ramps in the first slot and back in the
last; B / BN (phase 1) ramps in the second slot and back in the fifth; C / CN (phase 2) is a
triangle from the third slot to the fifth, peak at the half. So the A gates are set before B
moves, and the A and B gates are both set before C moves and until it is back at 0.6 V. Each
output line carries 5 fF. Two checks per output line and pulse, at tt (1.2 V, 25 C) and ss
(1.08 V, 125 C), on the R+C extraction of your layout:
- rest, at the start of the output's phase (Q / QN: phase 1, when B starts to move; R / RN:
  phase 2, when C starts to move): the line within 50 mV of 0.6 V: an output carries data,
  never a command level;
- peak, at the half: at least 90 % of the amplitude on the right side of 0.6 V (true line
  >= 1.05 V for a 1, <= 0.15 V for a 0; the complement line the opposite), through the two
  series TGs too.
The expected outputs come from `model.v` run in Icarus Verilog.

## How it is scored (`knurl check 12-peres-half-adder`), 20 points each
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and with the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.

## How the reference does it (a hint)
Both rows hold the same three multiplexers on the same columns, each on its own diffusion island:
the R multiplexer (gates A / AN, data C and X), the Feynman (gates A / AN, data B and BN) and the
X multiplexer (gates B / BN, data C and CN); the lower row computes X, R and Q, the upper XN, RN
and QN. The rows are arranged so that every crossing under the rail costs no area:
- the two R multiplexers differ only in their data (C | R | X below, CN | RN | XN above), so
  each of their PMOS gate columns is one net in both rows and runs on through the gap: A and AN
  cross there;
- the Feynman and X multiplexers keep their data columns in both rows and swap their gates
  instead (QN takes B while A = 1 where Q takes it while A = 0), so B, BN, C and CN cross as
  P+ Activ bridges from one PMOS strip to the other;
- the two columns between the islands hold no Activ: each carries a poly jumper (A, B) to the
  upper row, whose Feynman and X gates want those nets on a level its own Metal1 cannot reach
  without crossing another net.
Every multiplexer's two gate columns are wired as in lab 05: one GatPoly Z and two stubs, with a
poly pad on each level of the gap between the strips; where the Z gets its pad decides which net
can leave the pair on which side. Metal1 runs below the NMOS strip and above the PMOS strip join
columns across the cell (X and XN back to the R multiplexers, B to the X multiplexer, CN), and
one Metal2 run above the lower row's straps joins C. `reference.py` has the full plan.

The reference is 18 sites wide: 8.64 x 7.56 = 65.32 um², 24 transistors (measured from its
built prBoundary): three islands of three contact columns and an empty column between islands
fill it exactly, the area the cell had before the rail rule, and that of lab 05's Toffoli
(12 sites) and lab 03's Feynman (6 sites) side by side. For scale, the kit's restoring half
adder, `sg13g2_xor2_1` + `sg13g2_and2_1` (kit LEF), is 3.84 + 2.40 um wide in one 3.78 um row:
23.59 um², single-line and not reversible.

## The reference document
'Design and Analysis of Low Power Combinational Circuit using Reversible Gate' is a master's dissertation (Delhi Technological University, 2025) on reversible
combinational circuits built from two custom reversible gates, R-I and R-II, with a 2:1
multiplexer and a half adder as the examples, compared with CMOS versions of the same logic.
What it says, in short:
- The gates are drawn at transistor level in pass-transistor logic: NMOS pass transistors for
  the switching, some transmission gates, and CMOS inverters at the outputs to restore the
  levels. So its circuits are reversible in their logic but not adiabatic: they switch full
  swing from a 1.8 V supply and restore through inverters, unlike this lab's dual lines that
  are powered by their own inputs.
- It adds power gating (a high-threshold footer transistor switched by a sleep signal) to cut
  leakage and short-circuit power while a block is idle.
- Simulated in Cadence Virtuoso / Spectre, 180 nm, 1.8 V, 27 C, 100 ns transient with a 1 ns
  step, exhaustive input vectors. It reports the half adder at 43.7 uW reversible against
  51.2 uW CMOS without power gating (27.4 against 33.5 uW with it) and delays of 2.6 against
  2.8 ns (2.9 against 3.1 ns gated); power gating saves about 35-40 %.
- It draws no layout ("Layout considerations (optional)"), gives no area, no device sizes
  and no energy per operation; the Peres gate appears only by name
  in its literature review, among the Toffoli and Fredkin gates.
Read with care: the first rows of its power table label the R-I and R-II circuits "180nm
CMOS" without power gating and "Reversible Gate" with it, so technology and gating are
mixed in one column; and a 1 ns time step is coarse for delays quoted to 0.1 ns. Its figures
are average power of restoring circuits at 180 nm; they do not compare with this lab's energy
bench (`knurl energy 12-peres-half-adder`), which measures the energy a data pair puts into
and takes back from an adiabatic cell.

## Supply noise beside the kit's half adder
`knurl energy 12-peres-half-adder --supply` drives the reference (R+C extracted) and the kit's
`sg13g2_xor2_1` + `sg13g2_and2_1` on shared A and B (pins.toml `restoring_peer`) with the same
square edges (T/100, 200 Hz, tt), one combination of A and B per period, C held at 0 on the
Peres gate. Measured (per period, averaged over 00, 01, 10, 11):

| cell | VDD peak | VDD charge net | input drivers, charge \|i\| |
|---|---|---|---|
| knurl_peres (adiabatic) | 34.4 pA | 0.61 fC | 633 fC |
| xor2_1 + and2_1 (restoring) | 33.7 uA | 198 fC | 467 fC |

The Peres gate's rails carry only junction and well leakage: it is powered through its inputs.
