# The frame: tap cell and fill cell

Draw the two cells every knurl row needs: `knurl_tap` (2 sites) and `knurl_fill` (1 site), in
the double-height frame of `docs/frame.md` (`knurl.frame.new_cell` draws the rails, the NWell
and the kit's pSD pattern: along the VSS rails and over both PMOS zones).

## What to draw
- `knurl_tap`: substrate ties (Activ on `substrate_tie`, contacted, under both VSS rails) and
  an NWell tie (Activ on `nwell_tie`, contacted, under VDD), each a full-width strip 0.30 um high
  centred on its rail, so a neighbour's ties merge with yours. No devices.
- `knurl_fill`: what `new_cell` draws (rails, NWell, the kit's pSD pattern) and nothing more.
Logic cells are tapless: a row needs a tap cell at least every 38.4 um (latch-up rule LU.a, 20 um).

## How it is scored (`knurl check 01-frame`), 20 points per item and cell
1. DRC: the kit's `run_drc.py --no_density` on your cell between two reference tap cells.
2. LVS: your cell has no devices, so it is proved around a probe: lab 03's Feynman placed
   between two of your taps (or between two of your fills inside reference taps) must match its
   schematic with its bodies on VDD / VSS. A tap without ties leaves them floating and fails.
3. SIM (a DC test instead of a logic test): on the R+C extraction, 1.2 V (tt) and 1.08 V / 125 C
   (ss) on VDD: the supply current must stay below 1 nA.
4. PINS: VDD at y = 3.78 and VSS at y = 0 and 7.56, Metal1, labelled on the pin purpose.
5. ABUT: your cell abutted to itself each way round, and to the kit cells that come nearest their
   sides (sg13g2_buf_8, and2_1, a22oi_1, nand2b_2, xor2_1), each of their sides against each of
   yours, in both rows: kit DRC clean; and no signal Metal1 within 0.09 um, nor Metal2 within
   0.105 um, of your cell's left or right side.
