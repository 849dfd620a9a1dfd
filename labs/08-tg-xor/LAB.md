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
the outer parts, PMOS zones next to VDD) draws, on a 0.48 um column grid:
    lower  VSS -A- AN =TG2= Y =TG1= A        (the A inverter shares its AN contact with TG2)
    upper  BN -B- VSS -Y- X  [-Y- VSS in _2]
A transmission-gate column has its NMOS and PMOS gates on different nets: the poly is split, the
NMOS gate contacted below the middle of the channel, the PMOS gate above it. Frame rules: PMOS
Activ runs to 0.18 from the left and right edges, every gate stays at least 0.745 from an edge, and NMOS Activ starts at
least 0.48 from a VSS rail line (the ABUT check stacks a flipped row and kit cells on the shared
VSS rails; their substrate-tie pSD reaches 0.18, pSD.j wants 0.30 to an NFET gate);
bodies are tied by the tap cells. Pins follow `pins.toml`: A and B Metal1 on the lower row's
tracks (y = 1.68, 2.10), X Metal2 at x = 2.40.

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
4. PINS: every pin of `pins.toml` on its layer and track, labelled on the pin purpose, inside the cell.
5. ABUT: your cell abutted to itself, mirrored, and to sg13g2_inv_1 in both rows: DRC clean.
