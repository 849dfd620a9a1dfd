# Dual-line Toffoli gate

Draw `knurl_toffoli`, the reversible Toffoli (controlled-controlled-NOT) gate in adiabatic
dual-line pass-transistor logic: P = A, Q = B, R = C xor (A and B). Every signal has a true and a
complement line. P = A and Q = B are just the A and B lines passing through the cell (as in the
Feynman gate of lab 03): they have no output pins of their own; R / RN are the outputs.

## What to draw
Eight transmission gates (sixteen transistors), in the double-height frame (`knurl.frame`),
tapless, in the pass-transistor style of labs 03 and 04. A / AN and B / BN are both command
pairs. R must take CN exactly when A = 1 and B = 1: the AND of two commands is two TGs in
series. The reference chains two multiplexers through an inner node X:
- X  takes C  while B = 0 and CN while B = 1;   R  takes C  while A = 0 and X  while A = 1;
- XN takes CN while B = 0 and C  while B = 1;   RN takes CN while A = 0 and XN while A = 1.
So CN reaches R through the B TG and then the A TG, in series, and C reaches R whenever A or B
is 0. A TG that conducts while a command is 0 has its NMOS gate on the complement line and its
PMOS gate on the true line; one that conducts while it is 1 the other way.

| device | count | W (um) | L (um) |
|---|---|---|---|
| sg13_lv_nmos | 8 | 0.50 | 0.13 |
| sg13_lv_pmos | 8 | 0.50 | 0.13 |

NMOS bodies are the substrate (VSS), PMOS bodies the NWell (VDD); the cell is tapless, the tap
cells of lab 01 tie them. Pins follow `pins.toml` (Metal2 vertical tracks at x = 0.48 k): B, BN,
C, CN in the lower row; A, AN, R, RN in the upper row; each pin's Metal2 at least 0.80 um long,
labelled once, on one shape.

No Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), at any x: the stock ihp-sg13g2
power grid drops a via stack onto the rails wherever its stripes cross the cell (docs/frame.md).
So no Metal2 (and no signal Metal1) crosses the VDD rail: keep the lower row's Metal2 inside
y 0.355 .. 3.425 and the upper row's inside 4.135 .. 7.205, and no signal Metal1 within
0.09 um, nor Metal2 within 0.105 um, of the left or right edge. A net both rows need crosses under the rail, through
the gap between the two PMOS strips: in GatPoly where no Activ is in the way, or in P+ Activ
(a PMOS source/drain node running from one PMOS strip to the other; the NWell is continuous).
Label each pin once, in one row, and let the other row reach the net through the cell.

Keep the NMOS and PMOS Activ inside the frame's zones (P+ bridges through the gap excepted),
and run the PMOS Activ to within `EDGE_KEEPOUT` (0.18 um) of the left and right edges so its
grown pSD meets the neighbour's. A bridge near a side keeps at least 0.53 um from it (the
reference's, 0.56): beside a mirrored copy's bridge (ABUT), the two bridges' pSD (grown 0.18) and
the frame's pSD over the PMOS zones, which stop 0.36 apart under the rail (y 3.60 .. 3.96),
enclose a hole that pSD.l wants 0.25 um², so 0.70 wide.
The frame draws the kit's pSD over both PMOS zones and along the VSS rails, so a kit neighbour's pSD (up to 0.16 past its side) always merges with ours (docs/frame.md).

Hint (how the reference does it): one row per stage, so a command pair serves one row only and
never crosses the rail. The lower row holds the four TGs into X and XN (gates B / BN): X and XN
close a ring C - X - CN - XN - C, one strip reading C | X | CN | XN | C (PMOS gates B, BN, B,
BN; NMOS the opposite), the two C contacts joined by a Metal1 bus under the NMOS strip. The
upper row holds the four into R and RN (gates A / AN): two strips, C | R | X and CN | RN | XN.
C, X, CN and XN are what both rows need: four P+ Activ bridges rise from the lower PMOS strip
to the upper one (C at the left edge, X, CN, and XN with a jog over a gate's end cap).

The reference is 12 sites wide: 5.76 x 7.56 = 43.55 um² ('Energy Consumption by Reversible Circuits in the 130 nm and 65 nm nodes'
gives no Toffoli; its 130 nm Fredkin, the same eight TGs, is 73.8 um²).

## The drive (how the simulation item drives your cell)
Every line rests at 0.6 V. Each input pair pulses 500 mV away from it, 1 us per input
combination (1 MHz, so the extracted R and C matter): the true line up to 1.1 V for a 1 and
down to 0.1 V for a 0, the complement line the other way. The command pairs A / AN and B / BN
ramp in the first quarter of the pulse, hold, and ramp back in the last quarter, so the pass
gates are set before the data moves; C / CN is a triangle inside the hold (from the quarter to
three quarters, peak at the half). Each output line carries 5 fF. Two checks per output line and
pulse, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), on the R+C extraction of your layout:
- rest, at the quarter (A and B set, C still at 0.6 V): the line within 10 % of the amplitude
  (50 mV) of 0.6 V: an output carries data, never a command level;
- peak, at the half: at least 90 % of the amplitude on the right side of 0.6 V (true line
  >= 1.05 V for a 1, <= 0.15 V for a 0; the complement line the opposite), through the two
  series TGs too.
The expected outputs come from `model.v` run in Icarus Verilog.

## How it is scored (`knurl check 05-toffoli`), 20 points each
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and with the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.
