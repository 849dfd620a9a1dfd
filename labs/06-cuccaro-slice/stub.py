"""Your layouts of lab 06: knurl_maj, knurl_uma and knurl_cuccaro_slice.
`knurl check 06-cuccaro-slice` calls build() and runs every gate on each of the three cells.

The frame gives you the rails, the NWell and the outline; draw the transistors, contacts and
wires with the kit's layer names (see LAB.md and the frame in docs/frame.md):

    cell.rect("Activ", x0, y0, x1, y1, on=NMOS)      # diffusion of an NMOS (or PMOS)
    cell.rect("GatPoly", ...)                        # a gate where it crosses Activ
    cell.contact(NMOS, cx, y0)                       # a contact with its Metal1
    cell.poly_contact(cx, cy); cell.via1(cx, cy)
    cell.pin("A", "Metal2", x0, y0, x1, y1)          # a pin, on its track from pins.toml

Row(cell, upper=True) draws in lower-row coordinates, mirrored into the upper row. Nothing of
yours on Metal2 within 0.355 um of a rail line (the platform's power grid lands there): a net
reaches the other row under the VDD rail, on GatPoly or P+ Activ (docs/frame.md).
"""
from knurl.draw import NMOS, PMOS  # noqa: F401  (you will need them)
from knurl.frame import Row, new_cell  # noqa: F401

# name -> width in sites (pins.toml)
CELLS = {"knurl_maj": 21, "knurl_uma": 15, "knurl_cuccaro_slice": 28}


def build():
    cells = []
    for name, sites in CELLS.items():
        cell = new_cell(name, sites)
        # your transistors and wires go here
        cells.append(cell)
    return cells
