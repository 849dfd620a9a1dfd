"""Reference layout of knurl_tgpair: a transmission gate on the true line (lower row) and one on
the complement line (upper row), both gated by the command pair C / CN.

Each row: NMOS and PMOS strips with contacts at x = 0.48 (input) and 1.44 (output) and one
gate column at x = 0.96. The NMOS gate lands on the C track (x = 0.96) with a via; the PMOS gate
reaches the CN track (x = 1.92) with a Metal1 jumper.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, ROW, Row, new_cell

CELL = "knurl_tgpair"
SITES = 5
L, W = 0.13, 0.50
C_IN, GATE, C_OUT, CN_TRACK = 0.48, 0.96, 1.44, 1.92
N_Y = (0.60, 0.60 + W)
P_Y = (2.70, 2.70 + W)
N_PAD, P_PAD = 1.45, 2.35


def draw_row(row: Row, line_in: str, line_out: str):
    width = row.cell.width
    for dev, (y0, y1), (x0, x1) in ((NMOS, N_Y, (C_IN - 0.15, C_OUT + 0.15)),
                                    (PMOS, P_Y, (EDGE_KEEPOUT, width - EDGE_KEEPOUT))):
        row.rect("Activ", x0, y0, x1, y1, on=dev)
        for cx in (C_IN, C_OUT):
            row.contact(dev, cx, (y0 + y1) / 2 - 0.08)
            row.via1(cx, (y0 + y1) / 2)
    # separate gates: NMOS on C, PMOS on CN
    row.wire("GatPoly", [(GATE, N_Y[0] - 0.18), (GATE, N_PAD)], L)
    row.poly_contact(GATE, N_PAD)
    row.via1(GATE, N_PAD)
    row.wire("GatPoly", [(GATE, P_Y[1] + 0.18), (GATE, P_PAD)], L)
    row.poly_contact(GATE, P_PAD)
    row.wire("Metal1", [(GATE, P_PAD), (CN_TRACK, P_PAD)], 0.16)
    row.via1(CN_TRACK, P_PAD)
    # input and output pins: Metal2 from the NMOS to the PMOS contact
    for name, x in ((line_in, C_IN), (line_out, C_OUT)):
        row.pin(name, "Metal2", x - 0.10, sum(N_Y) / 2 - 0.15, x + 0.10, sum(P_Y) / 2 + 0.15)


def build():
    cell = new_cell(CELL, SITES)
    draw_row(Row(cell, upper=False), "A", "Y")
    draw_row(Row(cell, upper=True), "AN", "YN")
    for name, x in (("C", GATE), ("CN", CN_TRACK)):
        cell.pin(name, "Metal2", x - 0.10, N_Y[0] + 0.10, x + 0.10, 2 * ROW - N_Y[0] - 0.10)
    return cell
