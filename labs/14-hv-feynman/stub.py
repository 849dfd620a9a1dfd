"""Your layout of knurl_hv_feynman. `knurl check 14-hv-feynman` calls build() and runs every gate.

The hv frame gives you the rails, the NWell, ThickGateOx over the cell and the outline; draw the
thick-oxide transistors, contacts and wires with the kit's layer names (LAB.md, docs/frame.md):

    cell.rect("Activ", x0, y0, x1, y1, on=HV.nmos)   # diffusion of an hv NMOS (or HV.pmos)
    cell.rect("GatPoly", ...)                        # a gate: L >= 0.45 (NMOS), 0.40 (PMOS)
    cell.contact(HV.nmos, cx, y0)                    # a contact with its Metal1
    cell.poly_contact(cx, cy); cell.via1(cx, cy)
    cell.pin("A", "Metal2", x0, y0, x1, y1)          # a pin, on its track from pins.toml

Keep the transistors' Activ inside the hv zones (HV.nmos_low, HV.pmos_low; the upper row
mirrored); only a P+ bridge from one PMOS strip to the other leaves them, under the VDD rail,
where no Metal2 may come (LAB.md).
"""
from knurl.frame import HV, Row, new_cell  # noqa: F401  (you will need them)

CELL = "knurl_hv_feynman"
SITES = 6


def build():
    cell = new_cell(CELL, SITES, HV)
    # your transistors and wires go here
    return cell
