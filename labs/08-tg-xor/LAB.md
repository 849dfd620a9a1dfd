# Transmission-gate XOR, restoring CMOS

Draw `knurl_xor2_1` and `knurl_xor2_2`: X = A xor B with a transmission-gate core and a
restoring output. Two input inverters make AN and BN; two transmission gates select
Y = B ? A : AN (that is, Y = A xnor B); the output inverter restores X = not Y, so the pin is
driven from the rails, never through a pass gate. `_2` drives twice the load of `_1` at about
the same delay (its output inverter has two fingers). This is a comparison cell:
`python -m knurl.reports.compare` measures it beside the kit's `sg13g2_xor2_1` in `reports/compare.md`.

## What to draw
| device | count (_1 / _2) | W (um) | L (um) | role |
|---|---|---|---|---|
| sg13_lv_nmos | 2 | 0.56 | 0.13 | input inverters (AN, BN) |
| sg13_lv_pmos | 2 | 0.96 | 0.13 | input inverters |
| sg13_lv_nmos | 2 | 0.56 | 0.13 | TG1 (A to Y, gate B), TG2 (AN to Y, gate BN) |
| sg13_lv_pmos | 2 | 0.96 | 0.13 | TG1 (gate BN), TG2 (gate B) |
| sg13_lv_nmos | 1 / 2 | 0.56 | 0.13 | output inverter, X = not Y |
| sg13_lv_pmos | 1 / 2 | 0.96 | 0.13 | output inverter |

The reference (frame: `knurl.frame`; VSS rails at y = 0 and 7.56, VDD at 3.78, NMOS zones at
the outer parts, PMOS zones next to VDD) splits the gate so that every net used in both rows is
a PMOS gate or a PMOS source / drain in both ("|" a diffusion break, "x" a poly line through one):
    upper  X -Y- VDD -A- AN | x B | Y =TG1(N B, P BN)= A     A inverter, TG1, output inverter
    lower  [X -Y- VDD]   | AN =TG2(N BN, P B)= Y | x BN | BN -B- VDD    TG2, B inverter
(`_2`: the bracketed second output finger; `_1` has a VDD-tied PMOS piece there.)
Nothing but poly and P+ diffusion crosses the VDD rail, in the gap between the two PMOS strips
(y 3.30 .. 4.26): AN and Y on P+ diffusion bridges, B and BN on the TG columns' PMOS gates, each
running on through the other row's diffusion break and jogging to the NMOS gate of its net; in
`_2` the output's two gates share one poly line and X is a third bridge. A bridge keeps 0.57 from
the cell's edges, as drawn; at least 0.53: beside a mirrored copy's bridge (ABUT), the two
bridges' pSD (grown 0.18) and the frame's pSD over the PMOS zones, which stop 0.36 apart under
the rail (y 3.60 .. 3.96), enclose a hole that pSD.l wants 0.25 um², so 0.70 wide.
A transmission-gate column has its NMOS and PMOS gates on different nets: the poly is split.
Frame rules: PMOS Activ runs to 0.18 from the left and right edges (the frame draws the kit's pSD
over both PMOS zones and along the VSS rails, so a kit neighbour's merges with ours), and NMOS Activ starts at least 0.48 from a VSS rail line (the ABUT check
stacks a flipped row and kit cells on the shared VSS rails; their substrate-tie pSD reaches
0.18, pSD.j wants 0.30 to an NFET gate); no Metal2 within 0.355 um of a rail line (y = 0, 3.78,
7.56), where the stock power grid lands its via stacks at any x (docs/frame.md); bodies are
tied in the cell itself (`knurl.frame.substrate_ties`: a substrate tie under both VSS rails, full width; `knurl.frame.nwell_tie`: an NWell tie under VDD where no poly or P+ crosses under the rail): the NMOS reach both VSS rails, which no metal of the cell may join, and the kit's LVS compares the cell on its own, as a routed block holds it (the LVS gate's deep run; docs/frame.md, "Ties in restoring cells"). Pins follow `pins.toml`: every pin a Metal2 line on the pin grid
(x = 0.48 k), at least 0.80 long, in one row: A at x = 2.88 and X at x = 0.48 in the upper row,
B at x = 3.36 in the lower row.

Area: both drive strengths are 8 sites, 3.84 x 7.56 = 29.03 um² (sg13g2_xor2_1: 3.84 x 3.78 =
14.52 um², so 2.0x: the double-height frame holds 12 or 14 transistors where the kit's single
row holds 10).

## The logic check (SIM)
Full swing, on the R+C extraction of your layout between two tap cells, at tt (1.2 V, 25 C) and
ss (1.08 V, 125 C): all 4 input combinations in turn, each held 2 ns, inputs stepping rail to
rail with 50 ps edges, 10 fF on X for `_1` (20 fF for `_2`). At 1.8 ns into each combination X
must stand within 10 % of its rail (>= 0.9 VDD for a 1, <= 0.1 VDD for a 0). The expected X
comes from `model.v` run in Icarus Verilog.

## How it is scored (`knurl check 08-tg-xor`), 20 points each, per cell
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
