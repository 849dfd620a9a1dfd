# Dual-line Fredkin gate, thick oxide (3.3 V)

Draw `knurl_hv_fredkin`: lab 04's reversible Fredkin (controlled-swap) gate, P = A; Q = A ? C : B,
R = A ? B : C, with complements, with the kit's thick-oxide devices in the hv frame
(`knurl.frame.HV`; lab 13 explains what changes).

## What to draw
Eight transmission gates (sixteen transistors), lab 04's network; A / AN is the command pair.
- Q  takes B  while A = 0 and C  while A = 1;   R  takes C  while A = 0 and B  while A = 1;
- QN takes BN while A = 0 and CN while A = 1;   RN takes CN while A = 0 and BN while A = 1.

| device | count | W (um) | L (um) |
|---|---|---|---|
| sg13_hv_nmos | 8 | 0.40 | 0.45 |
| sg13_hv_pmos | 8 | 0.50 | 0.40 |

Pins follow `pins.toml` (lab 04's: A, AN and the true lines in the lower row, the complement
lines in the upper). As in lab 04, no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56):
the command lines reach the upper row under the VDD rail, in poly or P+ diffusion through the
gap between the PMOS strips. The reference keeps lab 04's floor plan (10 sites,
4.80 x 7.56 = 36.29 um², as lab 04; the PMOS gate columns of A and AN run on under the VDD rail
into the upper row) and changes what the hv rules ask:
- gates are 0.45 / 0.40 long over their Activ and 0.20 past it, then narrow to a 0.13 neck, so a
  wide gate end stays 0.18 (Gat.b) from the 0.30 poly pad on the next contact column;
- the NMOS strip is 0.40 high (0.73 .. 1.13), so the Metal1 bus joining the two B contacts under
  it keeps 0.22 from the rail (M1.e) and 0.18 from the contacts' Via1 landings;
- the two routing levels between the strips move up to 1.64 and 2.22;
- the stubs' necks are as wide as their pads: a thin neck between a pad and the wide gate of the
  same net is a notch (Gat.b).

## The drive
As lab 04's, at the hv levels of lab 14: rest 1.65 V, 1.3 V pulses, A / AN first; 5 fF per
output line; tt (3.3 V, 25 C) and ss (3.0 V, 125 C) with the kit's hv models; rest within 0.13 V
of 1.65 V at the quarter, 90 % of the amplitude on the right side at the peak.

## How it is scored (`knurl check 15-hv-fredkin`), 20 points each
1. DRC: the kit's `run_drc.py --no_density` on your cell between two hv taps: zero errors.
2. LVS: your cell between hv taps against `schematic.spice`, with netgen and the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, between hv taps, rows above and below: DRC
   clean (no kit cell: they are lv, lab 13 says why); and no signal Metal1 within 0.09 um, nor
   Metal2 within 0.105 um, of your cell's left or right side.
