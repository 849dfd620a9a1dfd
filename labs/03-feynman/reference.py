"""Reference layout of knurl_feynman: four transmission gates, dual-line.

Lower row computes Q, upper row QN. Each row is one NMOS strip and one PMOS strip with three
contact columns (x = 0.48, 1.44, 2.40) and two gate columns (x = 0.96, 1.92):
    contacts   B | Q or QN | BN          (the same on NMOS and PMOS, so B and BN run straight)
    gates      the NMOS and PMOS gates of one column take opposite command lines, so the
               gate nets cross once per row: a GatPoly Z joins one pair, a Metal1 jumper the other.
Metal2 tracks: B 0.48, A 0.96, Q/QN 1.44, AN 1.92, BN 2.40, each a vertical pin.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, Row, new_cell

CELL = "knurl_feynman"
SITES = 6
L = 0.13
W = 0.50
C0, G1, C2, G3, C4 = 0.48, 0.96, 1.44, 1.92, 2.40
N_Y = (0.60, 0.60 + W)        # NMOS Activ, lower-row coordinates
P_Y = (2.70, 2.70 + W)        # PMOS Activ
N_PAD, P_PAD = 1.45, 2.35     # poly-contact rows in the gap between the strips
Z_Y = 1.915                   # the GatPoly Z's horizontal run


def draw_row(row: Row, out: str, jumper_on_nmos: bool):
    """One row of two TGs into `out`. With jumper_on_nmos the NMOS gate of column 3 reaches the
    column-1 track by Metal1 and the Z carries the column-3 track; otherwise the PMOS gate of
    column 1 reaches the column-3 track by Metal1 and the Z carries the column-1 track."""
    width = row.cell.width
    # PMOS Activ runs to the edge keep-out so its grown pSD meets the neighbour's (frame rule)
    for dev, (y0, y1), (x0, x1) in ((NMOS, N_Y, (C0 - 0.15, C4 + 0.15)),
                                    (PMOS, P_Y, (EDGE_KEEPOUT, width - EDGE_KEEPOUT))):
        row.rect("Activ", x0, y0, x1, y1, on=dev)
        for cx in (C0, C2, C4):
            row.contact(dev, cx, (y0 + y1) / 2 - 0.08)
            row.via1(cx, (y0 + y1) / 2)
    # Z: NMOS gate of column 1 -> PMOS gate of column 3
    row.wire("GatPoly", [(G1, N_Y[0] - 0.18), (G1, Z_Y), (G3, Z_Y), (G3, P_Y[1] + 0.18)], L)
    # NMOS gate of column 3 and PMOS gate of column 1: separate poly islands with a pad each
    row.wire("GatPoly", [(G3, N_Y[0] - 0.18), (G3, N_PAD)], L)
    row.poly_contact(G3, N_PAD)
    row.wire("GatPoly", [(G1, P_Y[1] + 0.18), (G1, P_PAD)], L)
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
    # the output: Metal2 from the NMOS to the PMOS contact, the pin on it
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    row.pin(out, "Metal2", C2 - 0.10, ymid_n - 0.15, C2 + 0.10, ymid_p + 0.15)


def build():
    cell = new_cell(CELL, SITES)
    # lower row: Q = B when A=0 (NMOS gate AN, PMOS gate A), BN when A=1: the Z is AN (column 3 track)
    draw_row(Row(cell, upper=False), "Q", jumper_on_nmos=True)
    # upper row: QN = BN when A=0, B when A=1: the Z is A (column 1 track)
    draw_row(Row(cell, upper=True), "QN", jumper_on_nmos=False)
    # full-height Metal2 tracks, each the pin of its input line
    for name, x in (("B", C0), ("A", G1), ("AN", G3), ("BN", C4)):
        cell.pin(name, "Metal2", x - 0.10, N_Y[0] + 0.10, x + 0.10, HEIGHT - N_Y[0] - 0.10)
    return cell
