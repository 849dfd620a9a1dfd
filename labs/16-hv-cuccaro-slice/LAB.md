# Cuccaro do-undo slice in thick oxide (3.3 V): MAJ, UMA and one adder slice

Draw lab 06's three cells again with the kit's thick-oxide devices in the hv frame
(`knurl.frame.HV`; lab 13 explains what changes): `knurl_hv_maj`, `knurl_hv_uma` and
`knurl_hv_cuccaro_slice`. Their logic, truth tables, pins, phases
and power clock (PC / PCN, from which A is restored) are lab 06's: read `labs/06-cuccaro-slice/LAB.md`;
`model.v` and `pins.toml` are lab 06's with the hv names.

## What to draw
| cell | sg13_hv_nmos | sg13_hv_pmos | W (um) | L (um) | sites | area |
|---|---|---|---|---|---|---|
| knurl_hv_maj | 16 | 16 | 0.40 | 0.45 / 0.40 | 21 | 10.08 x 7.56 = 76.20 um² |
| knurl_hv_uma | 12 | 12 | 0.40 | 0.45 / 0.40 | 15 | 7.20 x 7.56 = 54.43 um² |
| knurl_hv_cuccaro_slice | 22 | 22 | 0.40 | 0.45 / 0.40 | 28 | 13.44 x 7.56 = 101.61 um² |

(L 0.45 for the NMOS, 0.40 for the PMOS: the hv minimums.) The reference runs lab 06's generator
(its chains and router, `labs/06-cuccaro-slice/reference.py`) on the hv frame: lab 06's strips
(NMOS 0.79 .. 1.19, PMOS 2.59 .. 2.99) lie inside the hv zones, and its grid (gate and contact
columns 0.48 apart, poly pads on three Metal1 tracks between the strips) leaves an hv gate 0.175
from the next contact and each pad 0.18 from the other device's; so the cells keep lab 06's areas
and its crossings under the VDD rail (GatPoly and P+ Activ, no Metal2 near a rail line).
The latch-up rule LU.a still shapes the slice: three slices abutted between two hv taps put the
middle one's centre just over 20 um from the NWell ties, and lab 06's rows break there (the hv tap
runs its ties full width, as lab 01's, so that distance is lab 06's).

## The drive
Lab 06's nested multi-phase drive (B, then A, then C / CIN / CINTP and the power clock), at the
hv levels of lab 14: rest 1.65 V, 1.3 V pulses; 5 fF per output line; tt (3.3 V, 25 C) and
ss (3.0 V, 125 C) with the kit's hv models. The amplitude is set by this lab: the clocked inverters
restoring A onto the power clock have one device on, at Vgs = A. Measured on the drawing before
lab 06's redraw for the stock power grid (not run again on the present one): the slice passed
from 1.1 V (smallest margin 91 %; 95 % at 1.2 V, 100 % at 1.3 V); at 1.0 V CINTN rested 0.11 V off
1.65 V at the first pulse and the SIM item failed (MAJ passed at 1.0 V, UMA at 0.9 V). The present
cells pass at 1.3 V (tests/test_2_hv_labs.py).

## How it is scored (`knurl check 16-hv-cuccaro-slice`), 20 points per item per cell
1. DRC: the kit's `run_drc.py --no_density` on your cell between two hv taps: zero errors.
2. LVS: your cell between hv taps against `schematic.spice`, with netgen and the kit's KLayout LVS.
3. SIM: the drive above, every input combination, at tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the
   cell; nothing on Metal2 within 0.355 um of a rail line (lab 06).
5. ABUT: your cell abutted to itself each way round, between hv taps, rows above and below: DRC
   clean (no kit cell: they are lv, lab 13 says why); and no signal Metal1 within 0.09 um, nor
   Metal2 within 0.105 um, of your cell's left or right side.

## The energy lab
`knurl energy 16-hv-cuccaro-slice --shape triangle --freq 200` measures the slice (pins.toml's
`energy_cell`) at the hv levels.
Measured on the reference slice as drawn before lab 06's redraw for the stock power grid (tt,
triangle, 200 Hz, 133 s; not run again on the present drawing): injected 140.2 fJ, recovered
139.7 fJ, net 0.52 fJ per cycle (ground reference, 99.6 % recovered); the bench's net check fails
(+33 %, mark 1 %) for the reason lab 14's LAB.md gives: the net is below the bench's resolution.
