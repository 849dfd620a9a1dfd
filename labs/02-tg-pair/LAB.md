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
(Metal2 tracks at x = 0.48 k; A / AN and Y / YN share a track, one in each row).
The reference is 5 sites wide: 2.40 x 7.56 = 18.14 um².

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
DRC between tap cells, LVS against `schematic.spice` (netgen and the kit's KLayout LVS), SIM
(the drive above), PINS (layer, track, pin purpose), ABUT (abutted to itself, mirrored, and to
sg13g2_inv_1): see lab 03's LAB.md for the details of each.
