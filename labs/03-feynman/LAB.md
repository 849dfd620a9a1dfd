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
cells of lab 01 tie them. Pins follow `pins.toml` (Metal2 vertical tracks at x = 0.48 k).
The reference is 6 sites wide: 2.88 x 7.56 = 21.77 um² (document 000's 130 nm Feynman: 27.0 um²).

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
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell.
5. ABUT: your cell abutted to itself, mirrored, and to sg13g2_inv_1 in both rows: DRC clean.
