"""Reference layout of knurl_gdimux: the dual-line GDI 2:1 multiplexer, 16 transistors.

Lower row computes Y and G2 from A and B, the upper row YN and G2N from AN and BN (the same
drawing, flipped by Row). Each row is one NMOS strip and one PMOS strip over the same five
contact columns and four gate columns:
    contacts  A | Y | B | G2 | A        (x = 0.48, 1.44, 2.40, 3.36, 4.32)
    gates       1   2   3   4           (x = 0.96, 1.92, 2.88, 3.84)
    NMOS gate  SN   S  SN   S           PMOS gate  S  SN   S  SN
so gate 1 passes A to Y while S = 0, gate 2 B to Y while S = 1, gate 3 B to G2 while S = 0 and
gate 4 A to G2 while S = 1: each pass is an NMOS and a PMOS side by side (the S-gated GDI cell
of 'A Power Efficient GDI Technique for Reversible Logic Multiplexer of Emerging Nanotechnologies'
and its dual on SN). The two A columns join by a Metal1 run under the NMOS strip. SN reaches the gates by two GatPoly Zs (NMOS gate 1 -> PMOS gate 2, NMOS gate 3 -> PMOS
gate 4); S by poly pads and two Metal1 runs.

No signal metal crosses the middle (VDD) rail, where the stock power grid lands its via stacks: the
command pair crosses it in GatPoly, under the rail. The two rows' PMOS gate columns carry the
same nets (S, SN, S, SN), so each PMOS gate simply runs on through the gap between the PMOS
strips into the other row's: S crosses at x = 0.96 and 2.88, SN at 1.92 and 3.84.
Every Metal2 shape stays in its row, from the NMOS to the PMOS contact height. Metal2 tracks:
A/AN 0.48 (and 4.32), SN 0.96, Y/YN 1.44, B/BN 2.40, S 2.88, G2/G2N 3.36; both rows carry the
S and SN segments (the upper row's S segment joins its S runs; both rows alike, so each row's
outputs see the two command lines alike), S labelled in the lower row and SN in the upper.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, ROW, Row, new_cell

CELL = "knurl_gdimux"
SITES = 10
L = 0.13
W = 0.50
CONTACTS = (0.48, 1.44, 2.40, 3.36, 4.32)
G1, G2, G3, G4 = 0.96, 1.92, 2.88, 3.84
N_Y = (0.70, 0.70 + W)        # NMOS Activ, lower-row coordinates
P_Y = (2.70, 2.70 + W)        # PMOS Activ
N_PAD, P_PAD = 1.52, 2.43     # poly-contact rows in the gap between the strips
Z_Y = 1.975                   # the GatPoly Zs' horizontal runs, and the SN Metal1 run
A_RUN = 0.52                  # Metal1 joining the two A columns, under the NMOS strip
EXT = 0.18                    # GatPoly past Activ
SN_TRACK, S_TRACK = G1, G3    # the command pair's Metal2 tracks (pins.toml)


def draw_row(row: Row, nets: dict):
    """nets: contact or command column x -> net name (its Metal2 segment carries it; pins where
    named)."""
    width = row.cell.width
    # PMOS Activ runs to the edge keep-out so its grown pSD meets the neighbour's (frame rule)
    for dev, (y0, y1), (x0, x1) in ((NMOS, N_Y, (CONTACTS[0] - 0.15, CONTACTS[-1] + 0.15)),
                                    (PMOS, P_Y, (EDGE_KEEPOUT, width - EDGE_KEEPOUT))):
        row.rect("Activ", x0, y0, x1, y1, on=dev)
        for cx in CONTACTS:
            row.contact(dev, cx, (y0 + y1) / 2 - 0.08)
            row.via1(cx, (y0 + y1) / 2)
    # every PMOS gate runs on up to the rail line: the other row's PMOS gate in the same column
    # is the same net (S or SN) and the two are one poly line under the rail
    n_bot, p_top = N_Y[0] - EXT, ROW
    # SN: two Zs, NMOS gate 1 -> PMOS gate 2 and NMOS gate 3 -> PMOS gate 4
    for xa, xb in ((G1, G2), (G3, G4)):
        row.wire("GatPoly", [(xa, n_bot), (xa, Z_Y), (xb, Z_Y), (xb, p_top)], L)
    row.poly_contact(G1, N_PAD)               # Z 1's contact, under the SN track
    row.via1(G1, N_PAD)
    row.poly_contact(G4, P_PAD)               # Z 2's contact, joined to Z 1 by Metal1
    row.wire("Metal1", [(G1, N_PAD), (G1, Z_Y), (G4, Z_Y), (G4, P_PAD)], 0.16)
    # S: NMOS gates 2 and 4, PMOS gates 1 and 3, each with a pad (the PMOS ones also reach the
    # other row's through the gap)
    for x in (G2, G4):
        row.wire("GatPoly", [(x, n_bot), (x, N_PAD)], L)
        row.poly_contact(x, N_PAD)
    for x in (G1, G3):
        row.wire("GatPoly", [(x, p_top), (x, P_PAD)], L)
        row.poly_contact(x, P_PAD)
    row.wire("Metal1", [(G2, N_PAD), (G4, N_PAD)], 0.16)
    row.wire("Metal1", [(G1, P_PAD), (G3, P_PAD)], 0.16)
    row.via1(G3, N_PAD)                       # both S runs onto the S track
    row.via1(G3, P_PAD)
    # the two A columns
    a0, a1 = CONTACTS[0], CONTACTS[-1]
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    row.wire("Metal1", [(a0, ymid_n), (a0, A_RUN), (a1, A_RUN), (a1, ymid_n)], 0.16)
    # Metal2 from the NMOS to the PMOS contact height in every contact column and on the two
    # command tracks, the pin on it where the row names one; no Metal2 leaves the row (the
    # stock power grid lands on the rail lines)
    for cx in CONTACTS + (SN_TRACK, S_TRACK):
        box = (cx - 0.10, ymid_n - 0.15, cx + 0.10, ymid_p + 0.15)
        if cx in nets:
            row.pin(nets[cx], "Metal2", *box)
        else:
            row.rect("Metal2", *box)


def build():
    cell = new_cell(CELL, SITES)
    a, y, b, g2, _ = CONTACTS
    # the command pair is labelled once each, S (also the G1 output line) in the lower row and SN
    # in the upper; the other row's segment of each reaches it through the PMOS gates' poly
    draw_row(Row(cell, upper=False), {a: "A", y: "Y", b: "B", g2: "G2", S_TRACK: "S"})
    draw_row(Row(cell, upper=True), {a: "AN", y: "YN", b: "BN", g2: "G2N", SN_TRACK: "SN"})
    return cell
