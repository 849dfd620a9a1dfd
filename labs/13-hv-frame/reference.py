"""Reference layouts of lab 13: the hv tap cell and the hv fill cell.

knurl_hv_tap: hv substrate ties under both VSS rails and the hv NWell tie under VDD, each a
strip stopping HV_TIE_INSET from the sides (so the NWell still encloses the NWell tie by 0.62 at
a row's end, NW.e1), ThickGateOx over the whole cell; no devices. knurl_hv_fill: rails, NWell
and ThickGateOx only.
"""
from knurl.frame import HV, add_taps, new_cell

TAP_SITES = 3       # 1.44 um: 0.38 inset on each side leaves 0.68 for two contacts per tie
FILL_SITES = 1


def build():
    tap = new_cell("knurl_hv_tap", TAP_SITES, HV)
    add_taps(tap, HV)
    fill = new_cell("knurl_hv_fill", FILL_SITES, HV)
    return [tap, fill]
