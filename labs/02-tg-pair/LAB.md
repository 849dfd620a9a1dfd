# Dual-line transmission-gate pair

Draw `knurl_tgpair`: the smallest adiabatic dual-line element. A transmission gate on the true
line (A to Y) and one on the complement line (AN to YN), both gated by the command pair C / CN:
while C = 1 the pair passes A / AN, while C = 0 it isolates Y / YN (they keep their charge).

## What to draw
| device | count | W (um) | L (um) | role |
|---|---|---|---|---|
| sg13_lv_nmos | 2 | 0.50 | 0.13 | gate C |
| sg13_lv_pmos | 2 | 0.50 | 0.13 | gate CN |

One TG per row: the lower row passes A to Y, the upper row AN to YN. Bodies: NMOS on the
substrate (VSS), PMOS in the NWell (VDD), tied by the tap cells. Pins follow `pins.toml`
(Metal2 tracks at x = 0.48 k; A / AN and Y / YN share a track, one in each row; C is labelled
in the lower row and CN in the upper row).

The middle (VDD) rail: a flow's power grid (the stock ihp-sg13g2 platform) lands via stacks on
every rail at any x, so no Metal2 may come within 0.355 um of a rail line (y = 0, 3.78, 7.56):
each row's Metal2 stays inside its row (lower y 0.355 .. 3.425, upper 4.135 .. 7.205), and no
signal metal crosses the middle rail. C and CN gate both rows, so they cross it under the
rail, in GatPoly through the gap between the two PMOS strips (lower PMOS zone ends at y 3.30,
upper starts at 4.26), in a column with no Activ. Label each command once, in one row; the
other row's gate reaches it through that poly (docs/frame.md).

The reference is 5 sites wide: 2.40 x 7.56 = 18.14 um². Each row has the gate column at
x = 0.96 between the input (0.48) and output (1.44) contacts. The PMOS gates of both rows are
CN and line up, so they are one poly line through the gap. The NMOS gates (C) turn right above
the NMOS strip and meet in a poly column at x = 1.92, where the PMOS strips stop short (at
1.59). Both rows carry a C and a CN Metal2 segment (tracks 0.96 and 1.92), so each output sees
both command lines alike: one falls as the other rises, and their couplings cancel (with C's
segment alone beside it, Y moved 56 mV while only the commands were up, past the 50 mV check).

## The drive
Every line rests at 0.6 V; one 1 us pulse per input combination (1 MHz, 5 fF on each output
line), 500 mV amplitude, the true line up for a 1 and down for a 0, the complement line the
other way. The command pair C / CN ramps in the first quarter, holds, and ramps back in the
last quarter; the data pair A / AN pulses as a triangle inside the hold (peak at the half),
so the gates are set before the data moves, the adiabatic rule.
Checks, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C), on the R+C extraction of your layout:
- at the quarter (command set, data at rest) every output line is within 50 mV of 0.6 V;
- at the peak, for C = 1, Y / YN stand at least 90 % of the amplitude on the side `model.v`
  gives; for C = 0 (the model's z) they move less than 50 mV since the quarter.

## How it is scored (`knurl check 02-tg-pair`), 20 points each
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and with the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.

Lab 03's LAB.md tells more of each.
