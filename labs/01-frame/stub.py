"""Your tap and fill cells. `knurl check 01-frame` calls build() and runs every gate.

new_cell() gives the rails, NWell and outline; add the ties to the tap:
    cell.rect("Activ", x0, y0, x1, y1, on=SUBSTRATE_TIE)   # P+ tie strip under a VSS rail
    cell.rect("Cont", x0, y0, x1, y1, on=SUBSTRATE_TIE)    # a 0.16 x 0.16 contact on it
    ... and the same with NWELL_TIE under VDD.
"""
from knurl.draw import NWELL_TIE, SUBSTRATE_TIE  # noqa: F401  (you will need them)
from knurl.frame import new_cell


def build():
    tap = new_cell("knurl_tap", 2)
    # your ties go here
    fill = new_cell("knurl_fill", 1)
    return [tap, fill]
