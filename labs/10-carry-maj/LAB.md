# Carry-majority, restoring CMOS

Draw `knurl_maj3_1` and `knurl_maj3_2`: X = AB + AC + BC, the carry of a full adder, as an
ordinary restoring CMOS cell: a mirror carry stage computes CON = not(AB + C(A + B)) and an
output inverter restores X = not CON. `_2` drives twice the load of `_1` at about the same delay
(its output inverter has two fingers). This is a comparison cell: `python -m knurl.reports.compare`
measures it beside the kit's `sg13g2_mux2_1` (a mux forms the carry) in `reports/compare.md`.

## What to draw
| device | count (_1 / _2) | W (um) | L (um) | role |
|---|---|---|---|---|
| sg13_lv_nmos | 5 | 0.56 | 0.13 | mirror stage: A-B series to VSS; C from CON to n2; A, B parallel from n2 to VSS |
| sg13_lv_pmos | 5 | 0.96 | 0.13 | the same network to VDD (the mirror) |
| sg13_lv_nmos | 1 / 2 | 0.56 | 0.13 | output inverter, X = not CON |
| sg13_lv_pmos | 1 / 2 | 0.96 | 0.13 | output inverter |

The stage may be split over the two rows of the frame (`knurl.frame`: VSS rails at y = 0 and
7.56, VDD at 3.78; NMOS zones at the outer parts, PMOS zones next to VDD). The reference puts
the inverter and the series half in the lower row (X -CON- VSS -A- m -B- CON; `_2`: VSS -CON-
X -CON- VSS -A- m -B- CON) and the parallel half in the upper row (n2 -A- VSS -B- n2 -C- CON),
so that every net both rows use is a PMOS gate or a PMOS source / drain in both. Nothing but
poly and P+ diffusion crosses the VDD rail, in the gap between the two PMOS strips
(y 3.30 .. 4.26): the A and B gates run on from the lower row into the upper one, each with a
jog to the left under the rail (A's below B's), and CON is a P+ diffusion bridge from the lower
CON region to the upper one, 0.57 inside the right edge in `_2` and 0.63 in `_1` (whose NWell
tie takes the rest: a tie piece needs Act.d's 0.122 um² on its own), as drawn; at least 0.53: beside a
mirrored copy's bridge (ABUT), the two bridges' pSD (grown 0.18) and the frame's pSD over the
PMOS zones, which stop 0.36 apart under the rail (y 3.60 .. 3.96), enclose a hole that pSD.l
wants 0.25 um², so 0.70 wide.
Frame rules: PMOS Activ runs to 0.18 from the left and right edges (its grown pSD meets the
neighbour's; the frame draws the kit's pSD over both PMOS zones and along the VSS rails, so a kit
neighbour's merges with ours), and NMOS Activ starts at
least 0.48 from a VSS rail line (the ABUT check stacks a flipped row and kit cells on the shared
VSS rails; their substrate-tie pSD reaches 0.18, pSD.j wants 0.30 to an NFET gate); no Metal2 within 0.355 um of a rail line (y = 0,
3.78, 7.56), where the stock power grid lands its via stacks at any x (docs/frame.md). Bodies:
NMOS on the substrate (VSS), PMOS in the NWell (VDD), tied in the cell itself (`knurl.frame.substrate_ties`: a substrate tie under both VSS rails, full width; `knurl.frame.nwell_tie`: an NWell tie under VDD where no poly or P+ crosses under the rail): the NMOS reach both VSS rails, which no metal of the cell may join, and the kit's LVS compares the cell on its own, as a routed block holds it (the LVS gate's deep run; docs/frame.md, "Ties in restoring cells"). Pins follow
`pins.toml`: every pin a Metal2 line on the pin grid (x = 0.48 k), at least 0.80 long, in one
row, so a router reaches it from any Metal3 track it crosses: A, B and C in the upper row
(x = 0.48, 0.96, 1.44; `_2` 0.96, 1.44, 1.92), X in the lower row (x = 0.48; `_2` 0.96). (C was a
Metal1 pin, and a client's OpenROAD run on the stock platform's tracks found no access point on
it: "[ERROR DRT-0073] No access point for .../C (knurl_maj3_1)".)

Area: `_1` is 6 sites, 2.88 x 7.56 = 21.77 um² (sg13g2_mux2_1: 4.80 x 3.78 = 18.14 um², 1.20x);
`_2` is 7 sites, 3.36 x 7.56 = 25.40 um² (sg13g2_mux2_2: 19.96 um²).

## The logic check (SIM)
Full swing, on the R+C extraction of your layout between two tap cells, at tt (1.2 V, 25 C) and
ss (1.08 V, 125 C): every input combination in turn, each held 2 ns, inputs stepping rail to
rail with 50 ps edges, 10 fF on X for `_1` (20 fF for `_2`). At 1.8 ns into each combination X
must stand within 10 % of its rail (>= 0.9 VDD for a 1, <= 0.1 VDD for a 0). The expected X
comes from `model.v` run in Icarus Verilog.

## How it is scored (`knurl check 10-carry-maj`), 20 points each, per cell
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and the kit's KLayout LVS.
3. SIM: the logic check above, every combination, tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the
   cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock
   ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.
