"""Your layout of lab 11: knurl_cuccaro4, the 4-bit ripple-carry adder tiled from lab 06's slice.
`knurl check 11-cuccaro-4bit` calls build() and runs every gate on it.

Tile it: your lab 06 slice three times, abutted, the MSB end (two Feynman gates that also close
the carry chain) and tap cells inside the row (LU.a: see LAB.md), all in one flat cell. The
frame gives the rails, the NWell and the outline; draw with the kit's layer names:

    cell.rect("Activ", x0, y0, x1, y1, on=NMOS)      # diffusion of an NMOS (or PMOS)
    cell.pin("A0", "Metal2", x0, y0, x1, y1)         # a pin, on its track from pins.toml
    add_taps(tap)                                    # a tap cell's ties (knurl.frame)

A Cell's shapes are in cell.boxes (and its pSD in cell.markers): copying another cell's at an
x offset tiles it.
"""
from knurl.draw import NMOS, PMOS  # noqa: F401  (you will need them)
from knurl.frame import Row, add_taps, new_cell  # noqa: F401


def build():
    cell = new_cell("knurl_cuccaro4", 103)
    # your slices, MSB end and taps go here
    return [cell]
