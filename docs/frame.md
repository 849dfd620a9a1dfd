# The knurl double-height frame

Every knurl cell is drawn in one frame, defined once in `knurl/frame.py` and used by every
lab's reference and stub. The picture is lab 03's reference between two tap cells, as built
(`make docs` regenerates it):

![frame](frame.png)

## Site and rows
- SITE `knurl_dh`, 0.48 x 7.56 um, CLASS CORE, SYMMETRY Y; cell widths are whole sites.
- The cell spans two flipped 3.78 um rows of sg13g2_stdcell: VSS (ground) on the outer rails at
  y = 0 and y = 7.56, VDD (1.2 V, the shared NWell tie) on the middle rail at y = 3.78.
- Rails: Metal1, 0.44 um wide, centred on the rail line and running the full cell width (the
  kit's: VSS -0.22 .. 0.22). VSS is one pin with two shapes.

## Wells and implants (edges match the kit's, so a neighbour's merge with ours)
| layer | y (um) | x (um) | why |
|---|---|---|---|
| NWell | 1.75 .. 5.81 | -0.24 .. W + 0.24 | the kit's 1.75 .. 4.17 in a 3.78 row, mirrored in the upper row; the overhang merges with the neighbour's NWell |
| PMOS Activ | 2.06 .. 3.30 and 4.26 .. 5.50 | 0.18 .. W - 0.18 | NWell encloses P+ Activ by 0.31; running to 0.18 from the edge lets the grown pSD reach the edge |
| NMOS Activ | 0.36 .. 1.44 and 6.12 .. 7.20 | inside | 0.31 from NWell; 0.21 from a neighbour's tie strip at the rail |
| pSD | grown by Magic: P+ Activ + 0.18 (PFET gate 0.30, tie 0.03) | | not drawn around devices |
| pSD along the VSS rails | -0.18 .. 0.18 and 7.38 .. 7.74 | -0.07 .. W + 0.07 | the kit's strip over its substrate tie, drawn in every lv cell though our dual-line cells carry no tie there: the kit's sg13g2_fill_1, which a flow puts in any one-site gap, has only its own 0.62 x 0.36 um strip, below pSD.k's 0.25 um², and passes only where a neighbour's strip merges with it (measured: alone it fails pSD.k; between two of our cells without the strip, twice) |
| pSD over the PMOS zones | 1.76 .. 3.60 and 3.96 .. 5.80 | -0.07 .. W + 0.07 | the kit's, as every kit cell draws it: a kit cell's pSD reaches up to 0.16 past its side (sg13g2_buf_8, decap_4; most reach 0.07), and beside a pSD of ours that stops short of the edge (a PFET gate's 0.30, a P+ bridge's 0.18) it left gaps and notches below pSD.b's 0.31 (measured in a routed block: 14 pSD.b markers on four of our cells beside buf_8, decap_4 and decap_8); with the whole zone drawn they merge. The N+ ties of a neighbour at 3.63 .. 3.93 stay 0.03 away (pSD.d), as the kit's do |
| nSD | not drawn: N+ is Activ without pSD | | as the kit |

The pSD rule is the abutment trap of `../shared/KIT-NOTES.md`: with P+ Activ further in
than 0.18 from the edge, two neighbours' pSD leave a gap below pSD.b (0.31). Magic silently
bridges it when it writes a parent cell, a router's placement does not; so every context the
gates check (cell between taps, abutment) is assembled with KLayout (`knurl/assemble.py`).

## Pin tracks
- Metal2: vertical tracks at x = 0.48 k (the kit tech LEF's Metal2 pitch 0.48, offset 0),
  0.20 wide. Signal pins are Metal2 on these tracks, each in one row (the rail between the rows
  is kept clear: below); a dual-line pair's true and complement lines may share a track, one in
  each row (pins.toml `row = "lower" / "upper"`). The stock platform routes Metal2 at 0.42 um:
  the pins are reached all the same (below).
- Metal1: horizontal, pitch 0.42 (tech LEF); inside a cell Metal1 carries contacts, short
  jumpers and the rails. Besides the rails, Metal1 pins only where a lab's design needs them (a
  restoring cell's inputs, the slice's carry lines), with room for a Via1 and its Metal2 landing.
- Pins are drawn on the kit's pin purpose: shape on x/2, label on x/25 (Metal1 8/2 + 8/25,
  Metal2 10/2 + 10/25), which the kit's LVS reads.

## The power grid over a cell (the stock platform's PDN)
The ihp-sg13g2 platform of OpenROAD-flow-scripts draws its power grid before any cell is placed:
TopMetal1 stripes 2.2 um wide on a 75.6 um pitch (VSS and VDD alternating every 37.8 um), at an x
that bears no relation to the cells, each joined to every Metal1 rail of its net that it crosses by
a via stack (Via1 to TopVia1). So wherever a cell stands, a stripe may cross it at any x, and the
stack lands on the rail lines y = 0, 3.78 and 7.56 with, measured from the platform's own pdngen
output (`knurl.block.stock.landings`, run again by tests/test_4_stock_flow.py):

| layer | landing, above and below the rail line | spacing (tech LEF) | keep-out (`frame.PDN_KEEPOUT`) |
|---|---|---|---|
| Metal2 | 0.145 (1.84 um long) | 0.21 | 0.355 |
| Metal3 | 0.10 | 0.21 | 0.31 |
| Metal4 | 0.145 | 0.21 | 0.355 |
| Metal5 | 0.31 (under TopVia1) | 0.24 | 0.55 |

The rule: no shape of a cell on Metal2 .. Metal5 within the keep-out of a rail line, at any x.
The lower row's Metal2 stays inside y 0.355 .. 3.425, the upper row's inside 4.135 .. 7.205; cells
draw nothing above Metal2. A shape inside the landing is a short of the rail to a signal that no
router or DRC reports (the kit's LVS of a block does; until this rule every logic cell ran Metal2
across the middle rail, and a client's block with knurl_maj3_1 under a stripe was shorted); one
between the landing and the keep-out is a spacing fault of every block that places the cell so.
The PINS gate checks it on every cell (`knurl/signoff/pdnband.py`).

Signals cross the middle (VDD) rail under it, below Metal1:
- a PMOS gate column whose lower and upper gates take the same net runs straight through the gap
  between the two PMOS strips (y 3.30 .. 4.26): a command line reaches both rows for nothing;
- GatPoly in a column free of Activ, with its contacts' Metal1 0.18 from the rail;
- P+ Activ: one PMOS source/drain diffusion from the lower PMOS strip through the gap to the upper
  one (the NWell is continuous; the junction to it is reverse biased), its centre at least
  0.53 um from a side (0.75 where pSD is drawn over the gap beside it: lab 06), so that beside a
  mirrored copy the pSD leaves no hole below pSD.l's 0.25 um2.
Where a crossing's two columns differ it runs along the rail, in the gap, on one of three tracks
(lab 06's generator: GatPoly 0.13 or P+ Activ 0.15 high, 0.36 apart); crossings never cross each
other, as poly over Activ would be a transistor.
A pin is one labelled piece of metal in one row; the other row reaches its net inside the cell.

Beside any cell: no signal Metal1 within 0.09 um of a cell's left or right edge, nor Metal2
within 0.105 um (`knurl.frame.SIDE_KEEPOUT`). These are half of M1.b and of M2.b (0.18, 0.21), so
two cells of ours side by side, either way round, keep the spacing. The kit's cells keep their
Metal1 at least 0.105 um from their sides (sg13g2_and2_1) and their Metal2 1.645 um
(tests/test_1_frame.py measures both), so a placer may put any cell, ours or the kit's, against
ours with no padding.
- The ABUT item checks this on every cell (`knurl.signoff.pdnband.side_problems`, called from
  `knurl.signoff.gates.drc_items`).
- There is a case one grid inside the limit on each side and layer (tests/test_4_stock_flow.py),
  and one where this term alone fails ABUT.
- A lab that tiles cells by abutment (lab 11) runs lines to its pieces' edges inside its own
  cell, never to the cell's own sides. Lab 11's adder once ran its carry lines to its left side:
  its ABUT item passed, but sg13g2_decap_4 against that side failed M1.b, since the row then
  placed no kit cell against it (the shared case c-lab11-abut). The lines now stop 0.09 um short
  of that side, and the ABUT row puts each kit neighbour's two sides against both of the cell's.

Pins are reached on the platform's own tracks (Metal2 vertical at 0.42 um, Metal1 and Metal3
horizontal at 0.48 um): a 0.48 um site falls on 7 offsets against the Metal2 tracks in 3.36 um,
and every pin of every library cell has an access point at each of them, unmirrored and mirrored,
alone and between kit cells (`knurl.block.stock.pin_access`, OpenROAD's own pin-access step).

## Tap policy
- Dual-line cells are tapless. Lab 01's `knurl_tap` (2 sites) carries a substrate tie under each
  VSS rail and an NWell tie under VDD, each a full-width Activ strip 0.30 high (the kit's
  -0.15 .. 0.15), contacted once per site; the strips merge with a kit neighbour's ties
  (`knurl.frame.add_taps`). `knurl_fill` (1 site) is rails and NWell only.
- Ties in restoring cells. A cell has one VSS pin on two rails (y = 0 and 7.56), and no metal of
  the cell may join them: the VDD rail lies between, and nothing but poly and P+ crosses it
  (the stock grid's via stacks, above). A restoring cell's NMOS reach both rails, so without
  ties its rails, its substrate and its NWell are each a net of their own inside it, joined only
  by a row. The kit's LVS in deep mode compares each cell of a block's merged GDS with its
  schematic on its own, and it failed all six so (knurl_xor2_1/_2, knurl_fa_1/_2,
  knurl_maj3_1/_2: "two VSS pins in the layout against the schematic's one"). Each now carries
  the kit's substrate tie under both VSS rails, full width (`knurl.frame.substrate_ties`), and an
  NWell tie under VDD where no poly or P+ crosses under the rail, 0.03 (pSD.d) from the pSD there,
  reaching one of the cell's sides, where a neighbour's full-width tie merges with it
  (`knurl.frame.nwell_tie`): knurl_xor2 and knurl_fa and knurl_maj3_1 at the right side,
  knurl_maj3_2 at the left. Beside a cell of ours with no tie at that side the piece stands alone,
  so each holds the kit's Act.d (0.122 um²: 0.42 x 0.30) on its own; a 0.36 piece failed it in a
  routed block. Its two rails are then one net through the substrate, as the kit's LVS extracts
  the substrate (one conductor); the metal joint is still the row's. Each restoring cell beside
  every library cell, on each side and in each orientation, is kit DRC clean
  (`tests/test_2_restoring_labs.py`).
- Dual-line cells reach the rails with no device, so their rails float inside them and their
  bodies (substrate, NWell) are their supply pins. In a row or a block's hierarchy they match their
  schematics (the LVS gate's deep term, the routed block's LVS); on its own, the cell the top of
  the kit's LVS with nothing around it, a dual-line cell does not match: its bodies reach no rail
  there, so the layout has no VDD or VSS pin (measured on knurl_feynman, flat and deep mode). A
  client runs LVS on a block or on the cell between tap cells, as the gate does; a restoring cell
  matches on its own too (knurl_xor2_1, knurl_fa_1, knurl_maj3_1, flat and deep).
- Maximum tap spacing: the kit's latch-up rule LU.a asks every P+ Activ in NWell to lie within
  20 um of an NWell tie. Tap cells are placed at most 38.4 um (80 sites) apart, inner edge to
  inner edge, so every point of a row is within 19.2 um of a tie; the substrate ties, in the
  same tap, follow the same spacing.
- Tie resistance: each tie strip has two contacts; at 17 Ohm per diffusion contact (the kit's
  Magic extraction rules) that is 8.5 Ohm from rail to tie diffusion, per tap.
- DC test (the tap and fill cells have no logic): on the R+C extraction of the cell between
  taps, with 1.2 V (tt) and 1.08 V (ss) on VDD, the supply current must be below 1 nA: no
  path from VDD to VSS, at either corner, in either direction (hv: 3.3 V and 3.0 V). Measured
  (`pytest tests/test_1_frame.py -k dc_test`, 708b6b6): 1.137e-13 A for the tap at tt and ss,
  0 for the fill; the hv tap 0 at tt and 2.3e-13 A at ss, the hv fill 0. The extraction holds
  no device (the rails' resistance and 0.17 fF between them; Magic extracts no tie junction), so
  these are ngspice's residue, not a leakage. The limit is held just past on each side in the
  same test: the extraction with a leak added between VDD and VSS, 1.01 nA at tt alone (a
  1.188 GOhm resistor), at ss alone (a current that grows with temperature) and into VDD, fails
  and names the corner; 0.99 nA passes; on the lv and hv tap and fill. A damaged copy of the
  gate with the limit raised to 1 mA (the shared case c-gate-limits) must get those verdicts
  wrong. Their LVS places each around a probe cell with devices (lab 03's Feynman): the
  probe's bodies must come out on VDD / VSS, which proves the ties.

## The hv variant (labs 13-16, 3.3 V thick-oxide devices)
`knurl.frame.HV` (`new_cell(name, sites, HV)`, `add_taps(cell, HV)`): the same site, height,
rails, pin tracks and tap policy, with the kit's hv rules (inside ThickGateOx) instead of the lv
ones. Only what differs:

| | lv (`LV`) | hv (`HV`) | why (kit rule) |
|---|---|---|---|
| devices / ties | sg13_lv_*, `substrate_tie`, `nwell_tie` | sg13_hv_*, `hv_substrate_tie`, `hv_nwell_tie` | Magic's hv types grow pSD 0.40 around a PFET gate (pSD.i1) |
| ThickGateOx 44/0 | none | over the cell, x -0.27 .. W + 0.27, y -0.48 .. 8.04 | TGO.a 0.27 over Activ at an edge; covers Magic's own ThickGateOx around a tie (0.43 from the rail), so neighbours never leave a sliver (TGO.e 0.86) |
| NWell | 1.75 .. 5.81, 0.24 past the sides | 1.81 .. 5.75, 0.62 past the sides | NW.e1: 0.62 around the NWell tie at a row's end |
| NMOS zone | 0.36 .. 1.44 | 0.60 .. 1.19 | NW.d1 0.62 to NWell; pSD.j1 0.40 from a tie's pSD |
| PMOS zone | 2.06 .. 3.30 | 2.43 .. 3.20 | NW.c1 0.62 in NWell; gate pSD (0.40) 0.03 short of the NWell tie (pSD.d1) |
| minimum L | 0.13 | NMOS 0.45, PMOS 0.40 | Gat.a3, Gat.a4 |
| tap | `knurl_tap` (lab 01), 2 sites | `knurl_hv_tap` (lab 13), 2 sites, full-width hv ties | same LU.a distances |
| supply, models | 1.2 V tt / 1.08 V ss 125 C, cornerMOSlv | 3.3 V tt / 3.0 V ss 125 C, cornerMOShv | the kit's I/O Liberty corners (typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C) |
| dual-line drive | rest 0.6 V, 500 mV | rest 1.65 V, 1.3 V | `knurl.devices`, pins.toml `[drive]`; lab 14's LAB.md says why |

Magic cannot paint ThickGateOx directly, so `Cell.rect("ThickGateOx", ...)` keeps a marker box
that `knurl.draw.write_markers` adds to the GDS after Magic (a cell without markers is not
rewritten). hv cells abut hv cells and the hv tap only: the kit's cells are lv (TGO.b keeps lv
Activ 0.27 from ThickGateOx), so the hv ABUT item places no kit cell and stacks the hv row
flipped above and below.
