"""Reference layouts of lab 13: the hv tap cell and the hv fill cell.

knurl_hv_tap: lab 01's tap on hv ties: substrate ties under both VSS rails and the NWell tie
under VDD, full-width strips, inside the frame's ThickGateOx (the hv frame's NWell overhangs the
sides by 0.62, so it encloses the NWell tie by 0.62 at a row's end: NW.e1); no devices.
knurl_hv_fill: rails, NWell and ThickGateOx only.
"""
from knurl.frame import HV, add_taps, new_cell

TAP_SITES = 2
FILL_SITES = 1


def build():
    tap = new_cell("knurl_hv_tap", TAP_SITES, HV)
    add_taps(tap, HV)
    fill = new_cell("knurl_hv_fill", FILL_SITES, HV)
    return [tap, fill]
