# The hv frame: hv tap cell and hv fill cell

The 3.3 V labs (14-16) draw lab 03, 04 and 06's cells again with the kit's thick-oxide devices,
`sg13_hv_nmos` / `sg13_hv_pmos`, inside ThickGateOx. They use the same double-height frame
(`knurl.frame`, `docs/frame.md`: 7.56 um, VSS / VDD / VSS rails, Metal2 pins on the 0.48 um
tracks) in its hv variant, `knurl.frame.HV`: `new_cell(name, sites, HV)`. This lab draws the two
cells every hv row needs: `knurl_hv_tap` (2 sites) and `knurl_hv_fill` (1 site).

## What the hv variant changes (kit rules inside ThickGateOx, from the kit's KLayout decks)
| what | lv frame | hv frame | rule |
|---|---|---|---|
| ThickGateOx (44/0) | none | over the whole cell, 0.27 past the sides, 0.48 past the rail lines | TGO.a (0.27 over Activ), TGO.e / TGO.f (0.86) between neighbours |
| NWell | y 1.75 .. 5.81, 0.24 past the sides | y 1.81 .. 5.75, 0.62 past the sides | NW.e1: 0.62 around an NWell tie at a row's end |
| NMOS zone (lower row) | 0.36 .. 1.44 | 0.60 .. 1.19 | NW.d1: 0.62 to the NWell; pSD.j1: 0.40 from a tie's pSD |
| PMOS zone (lower row) | 2.06 .. 3.30 | 2.43 .. 3.20 | NW.c1: 0.62 inside the NWell; pSD.i1 grows pSD 0.40 around an hv PFET gate, which must stop 0.03 short of the NWell tie (pSD.d1) |
| minimum L | 0.13 | 0.45 NMOS, 0.40 PMOS | Gat.a3, Gat.a4 |

Magic paints hv diffusion (`hvndiff`, `hvpdiff`, ties `hvpsd`, `hvnsd`) and grows pSD by the hv
rules; it writes ThickGateOx only 0.27 around hv diffusion, which would leave slivers between two
abutted cells (TGO.e), so the frame draws ThickGateOx itself (a marker layer written into the GDS
after Magic, `knurl.draw.write_markers`). Extraction (Magic) and the kit's KLayout LVS read
ThickGateOx from the GDS: a gate inside it is an hv device.

## What to draw
- `knurl_hv_tap`: substrate ties (Activ on `hv_substrate_tie`, contacted, under both VSS rails)
  and an NWell tie (Activ on `hv_nwell_tie`, contacted, under VDD), each a full-width strip 0.30
  high centred on its rail, one contact per site, as lab 01's tap. No devices.
- `knurl_hv_fill`: rails, NWell and ThickGateOx only (`new_cell` draws them).
hv logic cells are tapless; a row needs an hv tap at least every 38.4 um (LU.a, 20 um), as lv.

## Abutment: hv cells abut hv cells only
The kit's standard cells (sg13g2_stdcell) are all lv: a kit cell beside an hv cell puts lv Activ
within 0.27 of our ThickGateOx (TGO.b) and its N+ / P+ within 0.62 of our NWell edges. So the ABUT
item of the hv labs does not place sg13g2_inv_1 (measured: lab 14's hv Feynman in the lv
ABUT context, lv taps and sg13g2_inv_1 in both rows and below, gives 46 kit DRC errors: TGO.b x23,
TGO.d x7, pSD.b x16): it abuts the cell to itself (R0, MY, R0) between
two hv taps, the row repeated flipped above and below (the rows share the VSS rails). An hv block
meets lv cells only across a spacing a placer must keep (a boundary cell is future work).

## How it is scored (`knurl check 13-hv-frame`), 20 points per item and cell
1. DRC: the kit's `run_drc.py --no_density` (main and extra rules) between two reference hv taps.
2. LVS: no devices, so a probe: lab 14's hv Feynman between two of your taps (or between two of
   your fills inside reference hv taps) must match its schematic with its bodies on VDD / VSS.
3. SIM (a DC test): R+C extraction, 3.3 V (tt, 25 C) and 3.0 V (ss, 125 C) on VDD, the kit's
   hv models (`cornerMOShv.lib`): the supply current must stay below 1 nA.
4. PINS: VDD at y = 3.78 and VSS at y = 0 and 7.56, Metal1, labelled on the pin purpose.
5. ABUT: your cell abutted to itself each way round, between hv taps, rows above and below: DRC
   clean; and no signal Metal1 within 0.09 um, nor Metal2 within 0.105 um, of your cell's left or
   right side.
