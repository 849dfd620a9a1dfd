"""Your layouts of knurl_maj3_1 and knurl_maj3_2. `knurl check 10-carry-maj` calls build() and runs every
gate on each cell it returns.

Restoring CMOS on the double-height frame (`knurl.frame`): VSS rails at y = 0 and 7.56, VDD at
3.78; NMOS in the outer zones, PMOS next to VDD (Row(cell, upper=True) draws the upper row in
lower-row coordinates, flipped). Draw with the kit's layer names (see LAB.md):

    cell.rect("Activ", x0, y0, x1, y1, on=NMOS)      # diffusion of an NMOS (or PMOS)
    cell.rect("GatPoly", ...)                        # a gate where it crosses Activ
    cell.contact(NMOS, cx, y0, y1)                   # contacts with their Metal1
    cell.poly_contact(cx, cy); cell.via1(cx, cy)
    cell.pin("A", "Metal2", x0, y0, x1, y1)          # a pin, on its track from pins.toml

No Metal2 within 0.355 um of a rail line (y = 0, 3.78, 7.56): a signal crosses the VDD rail as
poly or P+ diffusion between the two PMOS strips (LAB.md).
Your NMOS reach both VSS rails, which nothing of the cell may join in metal: tie them
(substrate_ties(cell), and nwell_tie(cell, x0, x1) where no poly or P+ crosses under VDD), or the
kit's LVS, which compares the cell on its own as a block holds it, fails it (LAB.md).
"""
from knurl.draw import NMOS, PMOS  # noqa: F401  (you will need them)
from knurl.frame import Row, new_cell, nwell_tie, substrate_ties  # noqa: F401


def build():
    cells = []
    for name, sites in (("knurl_maj3_1", 6), ("knurl_maj3_2", 7)):
        cell = new_cell(name, sites)
        # your transistors and wires go here
        cells.append(cell)
    return cells
