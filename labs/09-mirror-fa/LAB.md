# Mirror full adder, restoring CMOS

Draw `knurl_fa_1` and `knurl_fa_2`, the 28-transistor mirror full adder: S = A xor B xor CI,
CO = AB + CI(A + B). Both outputs are **inverted-and-restored**: the mirror carry stage computes
CON = not CO and the mirror sum stage SN = not S = not(ABC + CON(A + B + CI)); an output
inverter on each drives the pin (CO = not CON, S = not SN). `_2` drives twice the load of `_1`
at about the same delay (both output inverters have two fingers). This is a comparison cell:
`python -m knurl.reports.compare` measures its sum path beside the kit's `sg13g2_xor2_1` and its carry
path beside `sg13g2_mux2_1` in `reports/compare.md`.

## What to draw
| device | count (_1 / _2) | W (um) | L (um) | role |
|---|---|---|---|---|
| sg13_lv_nmos | 5 | 0.56 | 0.13 | carry stage: A-B series; CI from CON to n2; A, B parallel n2 to VSS |
| sg13_lv_pmos | 5 | 0.96 | 0.13 | carry stage, the mirror to VDD |
| sg13_lv_nmos | 7 | 0.56 | 0.13 | sum stage: A-B-CI series; CON from SN to n3; A, B, CI parallel n3 to VSS |
| sg13_lv_pmos | 7 | 0.96 | 0.13 | sum stage, the mirror to VDD |
| sg13_lv_nmos | 2 / 4 | 0.56 | 0.13 | output inverters (CO, S) |
| sg13_lv_pmos | 2 / 4 | 0.96 | 0.13 | output inverters |

The reference puts the carry stage and the CO inverter in the lower row and the sum stage and
the S inverter in the upper row (frame: `knurl.frame`; VSS rails at y = 0 and 7.56, VDD at 3.78,
NMOS zones at the outer parts, PMOS zones next to VDD), each strip one Euler path:
    lower  n2 -A- VSS -B- n2 -CI- CON -A- m -B- VSS -CON- CO
    upper  VSS -A- n3 -B- VSS -CI- x -B- y -A- SN -CON- n3 -CI- VSS -SN- S
with contacts 0.26 from gates and gates 0.40 apart over a series node (labs/09-mirror-fa/reference.py
gives every x). The two paths are ordered so that a lower and an upper gate of one net share a
column: A at x 0.745 and 2.585, B at 1.265, CI at 1.785. Such a column's poly runs on through the
gap between the two PMOS strips, under the VDD rail, so one pin reaches the gates of both rows;
CON leaves the lower row on its inverter's gate and joins the upper CON gate by a poly jog in
that gap. Each row then joins its own gates and contacts on the Metal1 tracks between its strips
and on Metal2 kept inside the row.

Frame rules: no Metal2 within 0.355 um of a rail line (the stock ihp-sg13g2 power grid lands a
via stack, its Metal2 0.145 either side of the line, on every rail at any x; a net both rows
need crosses the VDD rail below Metal1, as poly or P+ diffusion); PMOS Activ runs to 0.18 from
the left and right edges (the frame draws the kit's pSD over both PMOS zones and along the VSS rails,
so a kit neighbour's merges with ours), and NMOS Activ starts at
least 0.48 from a VSS rail line (the ABUT check stacks a flipped row and kit cells on the shared
VSS rails; their substrate-tie pSD reaches 0.18, pSD.j wants 0.30 to an NFET gate); bodies are
tied in the cell itself (`knurl.frame.substrate_ties`: a substrate tie under both VSS rails, full width; `knurl.frame.nwell_tie`: an NWell tie under VDD where no poly or P+ crosses under the rail): the NMOS reach both VSS rails, which no metal of the cell may join, and the kit's LVS compares the cell on its own, as a routed block holds it (the LVS gate's deep run; docs/frame.md, "Ties in restoring cells"). Pins follow `pins.toml`, every one a Metal2 line on the pin grid
(x = 0.48 k), at least 0.80 um long, labelled in one row: A, B and CO in the lower row
(x = 1.44, 2.88, 3.84), CI and S in the upper row (x = 2.40, 4.32).

Area: `_1` is 11 sites, 5.28 x 7.56 = 39.92 um²; `_2` 12 sites, 43.55 um² (16 and 18 sites
before the redraw for the stock power grid). For scale, the kit has no full adder:
sg13g2_xor2_1 is 14.52 um², sg13g2_mux2_1 18.14 um², and two XORs and a mux (a full adder from
kit cells) 47.18 um².

## The logic check (SIM)
Full swing, on the R+C extraction of your layout between two tap cells, at tt (1.2 V, 25 C) and
ss (1.08 V, 125 C): all 8 input combinations in turn, each held 2 ns, inputs stepping rail to
rail with 50 ps edges, 10 fF on each of S and CO for `_1` (20 fF for `_2`). At 1.8 ns into each
combination each output must stand within 10 % of its rail (>= 0.9 VDD for a 1, <= 0.1 VDD for
a 0). The expected outputs come from `model.v` run in Icarus Verilog.

## How it is scored (`knurl check 09-mirror-fa`), 20 points each, per cell
1. DRC: the kit's `run_drc.py --no_density` on your cell between two tap cells: zero errors.
2. LVS: your cell between tap cells against `schematic.spice`, with netgen and the kit's KLayout LVS.
3. SIM: the logic check above, every combination, tt and ss.
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell; and no Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56), where the stock ihp-sg13g2 power grid lands its via stacks at any x (docs/frame.md).
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.
