"""Your layout of knurl_feynman. `knurl check 03-feynman` calls build() and runs every gate.

The frame gives you the rails, the NWell and the outline; draw the transistors, contacts and
wires with the kit's layer names (see LAB.md and the frame in docs/frame.md):

    cell.rect("Activ", x0, y0, x1, y1, on=NMOS)      # diffusion of an NMOS (or PMOS)
    cell.rect("GatPoly", ...)                        # a gate where it crosses Activ
    cell.contact(NMOS, cx, y0)                       # a contact with its Metal1
    cell.poly_contact(cx, cy); cell.via1(cx, cy)
    cell.pin("A", "Metal2", x0, y0, x1, y1)          # a pin, on its track from pins.toml
"""
from knurl.draw import NMOS, PMOS  # noqa: F401  (you will need them)
from knurl.frame import Row, new_cell  # noqa: F401

CELL = "knurl_feynman"
SITES = 6


def build():
    cell = new_cell(CELL, SITES)
    # your transistors and wires go here
    return cell
