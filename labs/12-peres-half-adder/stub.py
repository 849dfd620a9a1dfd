"""Your layout of knurl_peres. `knurl check 12-peres-half-adder` calls build() and runs every gate.

The frame gives you the rails, the NWell and the outline; draw the transistors, contacts and
wires with the kit's layer names (see LAB.md, and labs 03 and 05 for the Feynman and Toffoli
halves of this gate):

    cell.rect("Activ", x0, y0, x1, y1, on=NMOS)      # diffusion of an NMOS (or PMOS)
    cell.rect("GatPoly", ...)                        # a gate where it crosses Activ
    cell.contact(NMOS, cx, y0)                       # a contact with its Metal1
    cell.poly_contact(cx, cy); cell.via1(cx, cy)
    cell.pin("A", "Metal2", x0, y0, x1, y1)          # a pin, on its track from pins.toml

Row(cell, upper=True) draws in lower-row coordinates and flips into the upper row.
"""
from knurl.draw import NMOS, PMOS  # noqa: F401  (you will need them)
from knurl.frame import Row, new_cell  # noqa: F401

CELL = "knurl_peres"
SITES = 18


def build():
    cell = new_cell(CELL, SITES)
    # your transistors and wires go here
    return cell
