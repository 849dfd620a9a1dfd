"""Reference layout of knurl_feynman: four transmission gates, dual-line.

Lower row computes Q, upper row QN. Each row is one NMOS strip and one PMOS strip, each with three
contacts: a data line at either end, the output in the middle:
    lower row   B  | Q  | BN            upper row   BN | QN | B
so that, column by column, the rows carry the same gates: PMOS gate A on the left, AN on the
right, and on the NMOS the opposite lines (AN left, A right). Within a row the gate nets cross
once, as before: a GatPoly Z joins the left NMOS gate to the right PMOS gate (AN), a Metal1
jumper the right NMOS gate to the left PMOS gate (A), by way of a Metal2 segment on track 0.96.

No signal metal crosses the middle (VDD) rail, where the stock power grid lands its via stacks
at any x (no Metal2 within 0.355 um of a rail line). The four lines both rows need cross under
the rail, through the gap between the two PMOS strips:
- A and AN: each PMOS gate column runs on as one poly line from the lower strip into the upper
  one (x = 1.515, 2.025): no pad, no extra area.
- B and BN: the left diffusion of each PMOS strip sends a P+ Activ bridge across the gap, B from
  the lower strip up (x 0.57 .. 0.87), BN from the upper strip down (x 1.08 .. 1.38); each ends
  beside the rail in the other row on a contact, and a Metal1 run along the rail (y 3.20, 0.28
  from the rail's Metal1) takes it to that row's right diffusion, onto track 2.40. The PMOS
  strips sit lower in their zone (y 2.34 .. 2.84 of 2.06 .. 3.30) to leave room for those ends,
  and the PMOS gates and output contact move right to clear the bridges (vias stay on the
  tracks).
The bridges keep 0.57 from the left edge, as drawn. A kit neighbour's pSD merges with the
frame's kit pSD over the PMOS zones (docs/frame.md); what the edge still asks is at least 0.53:
beside a mirrored copy's B bridge (ABUT), the two bridges' grown pSD (0.18) and those zones,
which stop 0.36 apart under the rail (y 3.60 .. 3.96), enclose a hole that pSD.l wants 0.25 um2,
so 0.70 wide (at 0.52 ABUT fails pSD.l; below 0.335 pSD.b too). A bridge whose pSD reaches the
edge, to merge with the copy's, comes within Act.b (0.21) of a kit or tap cell's NWell tie,
which runs to its edge under the rail (and pSD.d1).

Pins: B 0.48, A 0.96, Q 1.44, AN 1.92, BN 2.40 in the lower row, QN 1.44 in the upper row; every
Metal2 shape stays inside its row's band (row y 0.70 .. 3.35). The upper row repeats the A and
AN pads and segments unlabelled (its AN pad is not needed), so the two output lines see the same
loads and couplings.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, ROW, Row, new_cell

CELL = "knurl_feynman"
SITES = 6
L = 0.13
W = 0.50
EXT = 0.18                    # GatPoly past Activ (Gat.c)
# NMOS strip: contacts and gates on the 0.48 grid
C0, G1, C2, G3, C4 = 0.48, 0.96, 1.44, 1.92, 2.40
A_TRACK, AN_TRACK = G1, G3
# the bridges (x ranges): 0.57 from the left edge, as drawn (at least 0.53: beside a mirrored
# copy's, the pSD hole between the two bridges under the rail wants pSD.l's 0.25 um2; see above)
B_BRIDGE = (0.57, 0.87)
BN_BRIDGE = (1.08, 1.38)
# PMOS strip: the gates move right to clear the bridges (GatPoly 0.07 from Activ), the output
# contact 0.11 from them (Cnt.f); vias stay on the contact tracks
P_G1, P_G3 = 1.515, 2.025
P_LEFT, P_OUT, P_RIGHT = C0, 1.77, 2.28
N_Y = (0.60, 0.60 + W)        # NMOS Activ, row coordinates
P_Y = (2.34, 2.34 + W)        # PMOS Activ: 0.21 below the bridge ends (Act.b)
N_PAD, Z_Y, P_PAD = 1.32, 1.72, 2.12   # poly pads and the Z's run between the strips
RAIL_SIDE = 3.20              # bridge-end contacts and the Metal1 run beside the rail
END = 0.15                    # a bridge's end: contact half (0.08) + Activ enclosure (0.07)


def draw_row(row: Row, end_x: float, pins: dict):
    """One row of two TGs; `end_x`: the contact on the other row's bridge end; `pins`: the
    names labelled in this row, by track."""
    width = row.cell.width

    def segment(x, y0, y1):
        # a Metal2 segment on track x, the pin of its line where this row labels it
        if x in pins:
            row.pin(pins[x], "Metal2", x - 0.10, y0, x + 0.10, y1)
        else:
            row.rect("Metal2", x - 0.10, y0, x + 0.10, y1)

    # PMOS Activ runs to the edge keep-out so its grown pSD meets the neighbour's (frame rule)
    for dev, (y0, y1), (x0, x1), contacts in (
            (NMOS, N_Y, (C0 - 0.15, C4 + 0.15), (C0, C2, C4)),
            (PMOS, P_Y, (EDGE_KEEPOUT, width - EDGE_KEEPOUT), (P_LEFT, P_OUT, P_RIGHT))):
        row.rect("Activ", x0, y0, x1, y1, on=dev)
        ymid = (y0 + y1) / 2
        for cx, track in zip(contacts, (C0, C2, C4)):
            row.contact(dev, cx, ymid - 0.08)
            row.via1(track, ymid)
            if cx != track:         # Metal1 from the contact to its track's via
                row.rect("Metal1", min(cx, track), ymid - 0.13, max(cx, track), ymid + 0.13)
    # Z: NMOS gate of the left column -> PMOS gate of the right column, then on through the gap
    row.wire("GatPoly", [(G1, N_Y[0] - EXT), (G1, Z_Y), (P_G3, Z_Y), (P_G3, ROW)], L)
    # PMOS gate of the left column: from its pad (under track 0.96) on through the gap
    row.wire("GatPoly", [(A_TRACK, P_PAD), (P_G1, P_PAD), (P_G1, ROW)], L)
    row.poly_contact(A_TRACK, P_PAD)
    # NMOS gate of the right column, with its pad
    row.wire("GatPoly", [(G3, N_Y[0] - EXT), (G3, N_PAD)], L)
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
    # the other row's bridge ends here: its contact, the Metal1 run to the right diffusion's track
    row.contact(PMOS, end_x, RAIL_SIDE - 0.08)
    row.wire("Metal1", [(end_x, RAIL_SIDE), (C4, RAIL_SIDE)], 0.16)
    row.via1(C4, RAIL_SIDE)
    # Metal2 from the NMOS to the PMOS contact on each contact track (the right one on to the run)
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    for cx, top in ((C0, ymid_p + 0.15), (C2, ymid_p + 0.15), (C4, RAIL_SIDE + 0.15)):
        segment(cx, ymid_n - 0.15, top)


def draw_bridges(cell):
    """The two P+ Activ bridges under the VDD rail (absolute coordinates)."""
    lower_top, upper_bottom = P_Y[1], round(HEIGHT - P_Y[1], 3)
    end_low, end_high = RAIL_SIDE - END, round(HEIGHT - (RAIL_SIDE - END), 3)
    # B: from the lower strip's left diffusion up to its end in the upper row
    cell.rect("Activ", B_BRIDGE[0], lower_top, B_BRIDGE[1], end_high, on=PMOS)
    # BN: from its end in the lower row up to the upper strip's left diffusion
    cell.rect("Activ", BN_BRIDGE[0], end_low, BN_BRIDGE[1], upper_bottom, on=PMOS)


def build():
    cell = new_cell(CELL, SITES)
    b_end_x = round(sum(B_BRIDGE) / 2, 3)
    bn_end_x = round(sum(BN_BRIDGE) / 2, 3)
    # lower row: Q = B when A=0 (NMOS gate AN, PMOS gate A), BN when A=1; BN's bridge ends here
    draw_row(Row(cell, upper=False), bn_end_x, {C0: "B", A_TRACK: "A", C2: "Q", AN_TRACK: "AN", C4: "BN"})
    # upper row: QN = BN when A=0, B when A=1; B's bridge ends here
    draw_row(Row(cell, upper=True), b_end_x, {C2: "QN"})
    draw_bridges(cell)
    return cell
