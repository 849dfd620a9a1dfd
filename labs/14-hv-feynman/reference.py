"""Reference layout of knurl_hv_feynman: lab 03's four transmission gates in thick oxide.

The floor plan is lab 03's (its Activ strips already sit inside the hv zones of knurl.frame.HV):
lower row Q, upper row QN; contact columns x = 0.48, 1.44, 2.40, gate columns 0.96, 1.92.
What the hv rules change:
- gates are L = 0.45 (NMOS, Gat.a3) and 0.40 (PMOS, Gat.a4); at 0.48 from a contact column
  they still leave 0.175 to the contact (Cnt.f, 0.11);
- gate poly is drawn as boxes (not centre-line wires: a 0.45 wire would grow its ends by 0.225),
  the Z's horizontal run 0.20 wide, so it clears the 0.30 pads above and below it by 0.18 (Gat.b);
- ThickGateOx over the cell comes from the frame (new_cell with HV).
"""
from knurl.frame import EDGE_KEEPOUT, HEIGHT, HV, Row, new_cell

CELL = "knurl_hv_feynman"
SITES = 6
LN, LP = HV.l_nmos, HV.l_pmos
W = 0.50
C0, G1, C2, G3, C4 = 0.48, 0.96, 1.44, 1.92, 2.40
N_Y = (0.60, 0.60 + W)        # NMOS Activ, lower-row coordinates (HV zone 0.60 .. 1.13)
P_Y = (2.70, 2.70 + W)        # PMOS Activ (HV zone 2.37 .. 3.20)
N_PAD, P_PAD = 1.45, 2.35     # poly-contact rows in the gap between the strips
Z_Y = 1.915                   # the GatPoly Z's horizontal run
Z_HALF = 0.10                 # half its width
ENDCAP = 0.18                 # Gat.c
PAD_HALF = 0.15               # poly_contact's pad


def gate(row: Row, x: float, length: float, y0: float, y1: float):
    row.rect("GatPoly", x - length / 2, y0, x + length / 2, y1)


def draw_row(row: Row, out: str, jumper_on_nmos: bool):
    """One row of two TGs into `out` (lab 03's draw_row, hv geometry)."""
    width = row.cell.width
    for dev, (y0, y1), (x0, x1) in ((HV.nmos, N_Y, (C0 - 0.15, C4 + 0.15)),
                                    (HV.pmos, P_Y, (EDGE_KEEPOUT, width - EDGE_KEEPOUT))):
        row.rect("Activ", x0, y0, x1, y1, on=dev)
        for cx in (C0, C2, C4):
            row.contact(dev, cx, (y0 + y1) / 2 - 0.08)
            row.via1(cx, (y0 + y1) / 2)
    n_bot, p_top = N_Y[0] - ENDCAP, P_Y[1] + ENDCAP
    # Z: NMOS gate of column 1 -> PMOS gate of column 3
    gate(row, G1, LN, n_bot, Z_Y + Z_HALF)
    row.rect("GatPoly", G1 - LN / 2, Z_Y - Z_HALF, G3 + LP / 2, Z_Y + Z_HALF)
    gate(row, G3, LP, Z_Y - Z_HALF, p_top)
    # NMOS gate of column 3 and PMOS gate of column 1: separate islands with a pad each
    gate(row, G3, LN, n_bot, N_PAD + PAD_HALF)
    row.poly_contact(G3, N_PAD)
    gate(row, G1, LP, P_PAD - PAD_HALF, p_top)
    row.poly_contact(G1, P_PAD)
    if jumper_on_nmos:
        row.poly_contact(G3, P_PAD)          # the Z's contact, under the column-3 track
        row.via1(G3, P_PAD)
        row.via1(G1, P_PAD)                  # PMOS gate of column 1 to its own track
        row.wire("Metal1", [(G3, N_PAD), (G1, N_PAD)], 0.16)
        row.via1(G1, N_PAD)
    else:
        row.poly_contact(G1, N_PAD)          # the Z's contact, under the column-1 track
        row.via1(G1, N_PAD)
        row.via1(G3, N_PAD)                  # NMOS gate of column 3 to its own track
        row.wire("Metal1", [(G1, P_PAD), (G3, P_PAD)], 0.16)
        row.via1(G3, P_PAD)
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    row.pin(out, "Metal2", C2 - 0.10, ymid_n - 0.15, C2 + 0.10, ymid_p + 0.15)


def build():
    cell = new_cell(CELL, SITES, HV)
    # lower row: Q = B when A=0 (NMOS gate AN, PMOS gate A), BN when A=1: the Z is AN (column 3 track)
    draw_row(Row(cell, upper=False), "Q", jumper_on_nmos=True)
    # upper row: QN = BN when A=0, B when A=1: the Z is A (column 1 track)
    draw_row(Row(cell, upper=True), "QN", jumper_on_nmos=False)
    for name, x in (("B", C0), ("A", G1), ("AN", G3), ("BN", C4)):
        cell.pin(name, "Metal2", x - 0.10, N_Y[0] + 0.10, x + 0.10, HEIGHT - N_Y[0] - 0.10)
    return cell
