"""Reference layout of knurl_hv_feynman: lab 03's four transmission gates in thick oxide.

The floor plan is lab 03's (read its reference.py first): lower row Q, upper row QN, each an
NMOS strip (contacts x = 0.48, 1.44, 2.40, gates 0.96, 1.92) and a PMOS strip whose left
diffusion is B (lower) / BN (upper); the PMOS gates A (left) and AN (right) run on as one poly
line each through the gap between the PMOS strips; B and BN cross that gap as P+ Activ bridges
from the left diffusions, each ending on a contact beside the rail in the other row, whence a
Metal1 run takes it to the right diffusion. What the hv rules change:
- gates are L = 0.45 (NMOS, Gat.a3) and 0.40 (PMOS, Gat.a4), drawn as boxes (not centre-line
  wires: a 0.45 wire would grow its ends by 0.225); the NMOS gates at 0.48 from a contact column
  still leave 0.175 to the contact (Cnt.f, 0.11);
- the PMOS strip (hv zone 2.43 .. 3.20) can only sit at 2.43 .. 2.93, which leaves a bridge end
  0.21 above it room for its contact at y 3.29 only with the contact's Metal1 end caps left and
  right (3.21 .. 3.37, 0.19 from the rail's Metal1); the Metal1 run from it lies lower (3.18 ..
  3.34), 0.22 from the rail over its length (M1.e, beside a line wider than 0.30);
- the wide PMOS gates leave no room for lab 03's bridges 0.57 from the edge (no lv kit cell
  sits beside an hv cell, so the hv frame draws no kit pSD over the PMOS zones, whose 0.36 gap
  under the rail sets lab 03's pSD.l minimum): the B bridge runs 0.345 from the
  edge, its grown pSD 0.165, so two mirrored neighbours' leave 0.33 between them (pSD.b) and an
  hv tap's NWell tie beside it keeps 0.165 (pSD.d1). Each bridge is 0.30 wide only at its end,
  where its contact sits, 0.155 elsewhere, so the two pass each other 0.21 apart;
- the gap between the strips (1.24) holds pad, Z run (0.13) and pad with the rules' minimum
  spacings (0.07 to Activ, 0.18 between), the NMOS strip at the top of its zone (0.69 .. 1.19);
- ThickGateOx over the cell comes from the frame (new_cell with HV).
"""
from knurl.frame import EDGE_KEEPOUT, HEIGHT, HV, ROW, Row, new_cell

CELL = "knurl_hv_feynman"
SITES = 6
LN, LP = HV.l_nmos, HV.l_pmos
W = 0.50
ENDCAP = 0.18                 # Gat.c
PAD_HALF = 0.15               # poly_contact's pad
Z_HALF = 0.065                # half the Z's horizontal run (0.13, Gat.a)
# NMOS strip: contacts and gates on the 0.48 grid
C0, G1, C2, G3, C4 = 0.48, 0.96, 1.44, 1.92, 2.40
A_TRACK, AN_TRACK = G1, G3
# PMOS strip: gates right of the bridges (0.07, Gat.d), contacts 0.11 from the gates (Cnt.f);
# the vias stay on the contact tracks
P_G1, P_G3 = 1.28, 2.06
P_LEFT, P_OUT, P_RIGHT = C0, 1.67, 2.45
N_Y = (0.69, 0.69 + W)        # NMOS Activ, row coordinates (hv zone 0.60 .. 1.19)
P_Y = (2.43, 2.43 + W)        # PMOS Activ (hv zone 2.43 .. 3.20)
N_PAD, Z_Y, P_PAD = 1.41, 1.805, 2.20   # poly pads and the Z's run between the strips
RAIL_SIDE = 3.29              # bridge-end contacts beside the rail
# the Metal1 run from a bridge-end contact to the right diffusion: 0.22 from the rail's Metal1
# (M1.e: beside a line wider than 0.30 over more than 1 um), only the contact's own Metal1 closer
RUN_Y = 3.26
END = 0.15                    # a bridge's end: contact half (0.08) + Activ enclosure (0.07)
# the bridges: (x0, x1) where they run, and the x range of their 0.30 end
B_BRIDGE, B_END = (0.345, 0.50), (0.345, 0.645)
BN_BRIDGE, BN_END = (0.855, 1.01), (0.71, 1.01)


def gate(row: Row, x: float, length: float, y0: float, y1: float):
    row.rect("GatPoly", x - length / 2, y0, x + length / 2, y1)


def draw_row(row: Row, end_x: float, pins: dict):
    """One row of two TGs (lab 03's draw_row, hv geometry); `end_x`: the contact on the other
    row's bridge end; `pins`: the names labelled in this row, by track."""
    width = row.cell.width

    def segment(x, y0, y1):
        # a Metal2 segment on track x, the pin of its line where this row labels it
        if x in pins:
            row.pin(pins[x], "Metal2", x - 0.10, y0, x + 0.10, y1)
        else:
            row.rect("Metal2", x - 0.10, y0, x + 0.10, y1)

    for dev, (y0, y1), (x0, x1), contacts in (
            (HV.nmos, N_Y, (C0 - 0.15, C4 + 0.15), (C0, C2, C4)),
            (HV.pmos, P_Y, (EDGE_KEEPOUT, width - EDGE_KEEPOUT), (P_LEFT, P_OUT, P_RIGHT))):
        row.rect("Activ", x0, y0, x1, y1, on=dev)
        ymid = (y0 + y1) / 2
        for cx, track in zip(contacts, (C0, C2, C4)):
            row.contact(dev, cx, ymid - 0.08)
            row.via1(track, ymid)
            if cx != track:         # Metal1 from the contact to its track's via
                row.rect("Metal1", min(cx, track), ymid - 0.13, max(cx, track), ymid + 0.13)
    n_bot = N_Y[0] - ENDCAP
    # Z: NMOS gate of the left column -> PMOS gate of the right column, on through the gap
    gate(row, G1, LN, n_bot, Z_Y + Z_HALF)
    row.rect("GatPoly", G1 - LN / 2, Z_Y - Z_HALF, P_G3 + LP / 2, Z_Y + Z_HALF)
    gate(row, P_G3, LP, Z_Y - Z_HALF, ROW)
    # PMOS gate of the left column: from its pad (under track 0.96) on through the gap
    gate(row, P_G1, LP, P_PAD - PAD_HALF, ROW)
    row.poly_contact(A_TRACK, P_PAD)
    # NMOS gate of the right column, with its pad
    gate(row, G3, LN, n_bot, N_PAD + PAD_HALF)
    row.poly_contact(G3, N_PAD)
    # A: the jumper from the NMOS gate's pad to track 0.96, up the Metal2 segment to the PMOS pad
    row.wire("Metal1", [(G3, N_PAD), (A_TRACK, N_PAD)], 0.16)
    row.via1(A_TRACK, N_PAD)
    row.via1(A_TRACK, P_PAD)
    segment(A_TRACK, N_PAD - 0.15, P_PAD + 0.15)
    # AN: a pad on the Z under track 1.92, with a segment of the same length
    row.poly_contact(AN_TRACK, P_PAD)
    row.via1(AN_TRACK, P_PAD)
    segment(AN_TRACK, N_PAD - 0.15, P_PAD + 0.15)
    # the other row's bridge ends here: its contact (Metal1 end caps left and right, to stay
    # 0.18 from the rail), the Metal1 run to the right diffusion and down to its contact
    row.rect("Cont", end_x - 0.08, RAIL_SIDE - 0.08, end_x + 0.08, RAIL_SIDE + 0.08, on=HV.pmos)
    row.rect("Metal1", end_x - 0.13, RAIL_SIDE - 0.08, end_x + 0.13, RAIL_SIDE + 0.08)
    row.rect("Metal1", end_x, RUN_Y - 0.08, P_RIGHT + 0.08, RUN_Y + 0.08)
    row.rect("Metal1", P_RIGHT - 0.08, sum(P_Y) / 2, P_RIGHT + 0.08, RUN_Y + 0.08)
    # Metal2 from the NMOS to the PMOS contact on each contact track
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    for cx in (C0, C2, C4):
        segment(cx, ymid_n - 0.15, ymid_p + 0.15)


def draw_bridges(cell):
    """The two P+ Activ bridges under the VDD rail (absolute coordinates)."""
    lower_top, upper_bottom = P_Y[1], round(HEIGHT - P_Y[1], 3)
    end_low = (round(RAIL_SIDE - END, 3), round(RAIL_SIDE + END, 3))
    end_high = (round(HEIGHT - end_low[1], 3), round(HEIGHT - end_low[0], 3))
    # B: from the lower strip's left diffusion up to its end in the upper row
    cell.rect("Activ", B_BRIDGE[0], lower_top, B_BRIDGE[1], end_high[1], on=HV.pmos)
    cell.rect("Activ", B_END[0], end_high[0], B_END[1], end_high[1], on=HV.pmos)
    # BN: from its end in the lower row up to the upper strip's left diffusion
    cell.rect("Activ", BN_END[0], end_low[0], BN_END[1], end_low[1], on=HV.pmos)
    cell.rect("Activ", BN_BRIDGE[0], end_low[0], BN_BRIDGE[1], upper_bottom, on=HV.pmos)


def build():
    cell = new_cell(CELL, SITES, HV)
    b_end_x = round(sum(B_END) / 2, 3)
    bn_end_x = round(sum(BN_END) / 2, 3)
    # lower row: Q = B when A=0 (NMOS gate AN, PMOS gate A), BN when A=1; BN's bridge ends here
    draw_row(Row(cell, upper=False), bn_end_x, {C0: "B", A_TRACK: "A", C2: "Q", AN_TRACK: "AN", C4: "BN"})
    # upper row: QN = BN when A=0, B when A=1; B's bridge ends here
    draw_row(Row(cell, upper=True), b_end_x, {C2: "QN"})
    draw_bridges(cell)
    return cell
