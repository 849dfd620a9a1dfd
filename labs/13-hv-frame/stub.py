"""Your hv tap and fill cells. `knurl check 13-hv-frame` calls build() and runs every gate.

new_cell(..., HV) gives the rails, NWell, ThickGateOx and outline; add the ties to the tap:
    cell.rect("Activ", x0, y0, x1, y1, on=HV_SUBSTRATE_TIE)   # P+ tie strip under a VSS rail
    cell.rect("Cont", x0, y0, x1, y1, on=HV_SUBSTRATE_TIE)    # a 0.16 x 0.16 contact on it
    ... and the same with HV_NWELL_TIE under VDD. Full-width strips, as lab 01.
"""
from knurl.draw import HV_NWELL_TIE, HV_SUBSTRATE_TIE  # noqa: F401  (you will need them)
from knurl.frame import HV, new_cell


def build():
    tap = new_cell("knurl_hv_tap", 2, HV)
    # your ties go here
    fill = new_cell("knurl_hv_fill", 1, HV)
    return [tap, fill]
