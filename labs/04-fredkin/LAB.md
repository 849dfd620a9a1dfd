# Dual-line Fredkin gate

Draw `knurl_fredkin`, the reversible Fredkin (controlled-swap) gate in adiabatic dual-line
pass-transistor logic: P = A; if A = 1 then Q = C and R = B, else Q = B and R = C. Every signal
has a true and a complement line. P = A is just the A line passing through the cell (as in the
Feynman gate of lab 03): it has no output pin of its own, the A / AN track is P / PN.

## What to draw
Eight transmission gates (sixteen transistors), in the double-height frame (`knurl.frame`),
tapless. A / AN is the command pair: every pass gate's control. A TG that conducts while A = 0
has its NMOS gate on AN and its PMOS gate on A; one that conducts while A = 1 the other way.
- Q  takes B  while A = 0 and C  while A = 1;   R  takes C  while A = 0 and B  while A = 1;
- QN takes BN while A = 0 and CN while A = 1;   RN takes CN while A = 0 and BN while A = 1.

| device | count | W (um) | L (um) |
|---|---|---|---|
| sg13_lv_nmos | 8 | 0.50 | 0.13 |
| sg13_lv_pmos | 8 | 0.50 | 0.13 |

NMOS bodies are the substrate (VSS), PMOS bodies the NWell (VDD); the cell is tapless, the tap
cells of lab 01 tie them. Pins follow `pins.toml` (Metal2 vertical tracks at x = 0.48 k): A, AN,
B, C, Q, R in the lower row and BN, CN, QN, RN on the same tracks as B, C, Q, R in the upper
row, each pin's Metal2 at least 0.80 um long, labelled once on one shape.

No Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), at any x: the stock ihp-sg13g2
power grid drops a via stack onto the rails wherever its stripes cross the cell (docs/frame.md).
So no Metal2 crosses the VDD rail, and the upper row's command gates take A and AN under it:
in GatPoly, through the gap between the two PMOS strips (there is no Activ there), or in P+
diffusion. Keep the lower row's Metal2 inside y 0.355 .. 3.425 and the upper row's inside
4.135 .. 7.205, and no signal Metal1 within 0.09 um, nor Metal2 within 0.105 um, of the left or right edge.

Keep the NMOS and PMOS Activ inside the frame's zones, and run the PMOS Activ to within
`EDGE_KEEPOUT` (0.18 um) of the left and right edges so its grown pSD meets the neighbour's.

Hint (how the reference does it): one row per polarity. In the lower row the two multiplexers
share the C contact, so the strip reads B | Q | C | R | B, the gates alternating AN, A, AN, A on
the NMOS and A, AN, A, AN on the PMOS; the two B contacts are joined by a Metal1 bus under the
NMOS strip. Poly Zs join the NMOS gate of one column to the PMOS gate of the next. The upper row
is the lower one flipped, so each PMOS gate column takes the same command line in both rows: two
of them (A and AN) simply run on through the gap under the VDD rail into the upper row's PMOS
gate, and each row's Metal1 hands the line on to its other gates.

The reference is 10 sites wide: 4.80 x 7.56 = 36.29 um² (the 130 nm Fredkin gate of
'Energy Consumption by Reversible Circuits in the 130 nm and 65 nm nodes', Table 1: 73.8 um², so
about half).

## The drive (how the simulation item drives your cell)
Every line rests at 0.6 V. Each input pair pulses 500 mV away from it, 1 us per input
combination (1 MHz, so the extracted R and C matter): the true line up to 1.1 V for a 1 and
down to 0.1 V for a 0, the complement line the other way. The command pair A / AN ramps in the
first quarter of the pulse, holds, and ramps back in the last quarter, so the pass gates are set
before the data moves; B / BN and C / CN are triangles inside the hold (from the quarter to three
quarters, peak at the half). Each output line carries 5 fF. Two checks per output line and
pulse, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), on the R+C extraction of your layout:
- rest, at the quarter (A set, the data still at 0.6 V): the line within 10 % of the amplitude
  (50 mV) of 0.6 V: an output carries data, never a command level;
- peak, at the half: at least 90 % of the amplitude on the right side of 0.6 V (true line
  >= 1.05 V for a 1, <= 0.15 V for a 0; the complement line the opposite).
The expected outputs come from `model.v` run in Icarus Verilog.

## How it is scored (`knurl check 04-fredkin`), 20 points each
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and with the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.
