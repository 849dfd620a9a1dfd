"""Your layouts of lab 16: knurl_hv_maj, knurl_hv_uma and knurl_hv_cuccaro_slice, lab 06's three
cells on the hv frame. `knurl check 16-hv-cuccaro-slice` calls build() and runs every gate.

The hv frame gives you the rails, the NWell, ThickGateOx over the cell and the outline; draw the
thick-oxide transistors and wires with the kit's layer names (LAB.md, docs/frame.md):

    cell.rect("Activ", x0, y0, x1, y1, on=HV.nmos)   # diffusion of an hv NMOS (or HV.pmos)
    cell.rect("GatPoly", ...)                        # a gate: L >= 0.45 (NMOS), 0.40 (PMOS)
    cell.contact(HV.nmos, cx, y0)                    # a contact with its Metal1
    cell.poly_contact(cx, cy); cell.via1(cx, cy)
    cell.pin("A", "Metal2", x0, y0, x1, y1)          # a pin, on its track from pins.toml
"""
from knurl.frame import HV, Row, new_cell  # noqa: F401  (you will need them)

# name -> width in sites (pins.toml)
CELLS = {"knurl_hv_maj": 21, "knurl_hv_uma": 15, "knurl_hv_cuccaro_slice": 28}


def build():
    cells = []
    for name, sites in CELLS.items():
        cell = new_cell(name, sites, HV)
        # your transistors and wires go here
        cells.append(cell)
    return cells
