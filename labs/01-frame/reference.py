"""Reference layouts of lab 01: the tap cell and the fill cell.

knurl_tap: substrate ties under both VSS rails and the NWell tie under VDD, full width so they
merge with a neighbour's ties; no devices. knurl_fill: what new_cell draws (rails, NWell, the
kit's pSD pattern) and nothing more.
"""
from knurl.frame import add_taps, new_cell

TAP_SITES = 2
FILL_SITES = 1


def build():
    tap = new_cell("knurl_tap", TAP_SITES)
    add_taps(tap)
    fill = new_cell("knurl_fill", FILL_SITES)
    return [tap, fill]
