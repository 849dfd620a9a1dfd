# Dual-line Feynman gate

Draw `knurl_feynman`, the reversible Feynman (controlled-NOT) gate in adiabatic dual-line
pass-transistor logic: P = A (the A line passes through the cell), Q = A xor B, with true and
complement lines for every signal.

## What to draw
Four transmission gates (eight transistors), in the double-height frame (`knurl.frame`):
- Q  takes B  while A = 0 (NMOS gate AN, PMOS gate A) and BN while A = 1 (NMOS gate A, PMOS gate AN);
- QN takes BN while A = 0 and B while A = 1.

| device | count | W (um) | L (um) |
|---|---|---|---|
| sg13_lv_nmos | 4 | 0.50 | 0.13 |
| sg13_lv_pmos | 4 | 0.50 | 0.13 |

NMOS bodies are the substrate (VSS), PMOS bodies the NWell (VDD); the cell is tapless, the tap
cells of lab 01 tie them. Pins follow `pins.toml` (Metal2 vertical tracks at x = 0.48 k; each pin
is labelled in one row: A, AN, B, BN and Q in the lower row, QN above Q in the upper row).

The middle (VDD) rail: a flow's power grid (the stock ihp-sg13g2 platform) lands via stacks on
every rail at any x, so no Metal2 may come within 0.355 um of a rail line (y = 0, 3.78, 7.56):
each row's Metal2 stays inside its row (lower y 0.355 .. 3.425, upper 4.135 .. 7.205), and no
signal metal crosses the middle rail. A, AN, B and BN are needed in both rows, so they cross it
under the rail, through the gap between the two PMOS strips (lower PMOS zone ends at y 3.30,
upper starts at 4.26): in GatPoly (a PMOS gate column whose two gates take the same line runs
straight through) or in P+ Activ (a PMOS diffusion carried from one strip to the other). Label
each line once, in one row; the other row reaches it through the poly or the diffusion
(docs/frame.md).

The reference is 6 sites wide: 2.88 x 7.56 = 21.77 um² (the 130 nm Feynman gate of
'Energy Consumption by Reversible Circuits in the 130 nm and 65 nm nodes', Table 1: 27.0 um²).
Its contacts read B | Q | BN in the lower row and BN | QN | B in the upper one, so the PMOS gates
line up, A on the left and AN on the right in both rows, and each runs on as one poly line
through the gap. The left diffusion of each PMOS strip (B below, BN above) crosses the gap as a
P+ Activ bridge, 0.57 um from the edge, to a contact beside the rail in the other row, whence a
Metal1 run takes it to that row's right diffusion. (A bridge needs at least 0.53 um from a side:
beside a mirrored copy's bridge, the two bridges' pSD and the frame's pSD over the PMOS zones,
which stop 0.36 apart under the rail, enclose a hole that pSD.l wants 0.25 um², so 0.70 wide.)

## The drive (how the simulation item drives your cell)
Every line rests at 0.6 V. One 1 us pulse per input combination (1 MHz, so the extracted R and
C matter), 500 mV amplitude: the true line up to 1.1 V for a 1 and down to 0.1 V for a 0, the
complement line the other way. A / AN is the command pair (it drives the gates): it ramps in
the first quarter, holds, and ramps back in the last quarter. B / BN is data: a triangle
inside the hold, peak at the half. Each output line carries 5 fF.
Checks, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), on the R+C extraction of your layout:
- at the quarter (command set, data still at 0.6 V) every output line is within 50 mV of
  0.6 V: an output carries data, never a command level;
- at the peak each output line stands at least 90 % of the amplitude on the right side of
  0.6 V (true line >= 1.05 V for a 1, <= 0.15 V for a 0; the complement line the opposite).
The expected outputs come from `model.v` run in Icarus Verilog.

## How it is scored (`knurl check 03-feynman`), 20 points each
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and with the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.
