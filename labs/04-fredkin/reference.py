"""Reference layout of knurl_fredkin: eight transmission gates, dual-line.

Lower row computes Q and R from B and C, upper row QN and RN from BN and CN. Each row is one
NMOS strip and one PMOS strip on the same five contact columns and four gate columns
(t = Metal2 track, x = 0.48 t):

    contacts   t1 B | t3 Q | t5 C | t7 R | t9 B        (upper row: BN | QN | CN | RN | BN)
    NMOS gates t2 AN  t4 A   t6 AN  t8 A               Q takes B while A = 0, C while A = 1;
    PMOS gates t2 A   t4 AN  t6 A   t8 AN              R takes C while A = 0, B while A = 1.

C is shared by the two multiplexers, so B (BN) sits at both ends of the strip: the two B
contacts are joined by a Metal1 bus between the NMOS strip and the VSS rail.

The NMOS and PMOS gates of one column take opposite command lines. Three poly Zs join the
NMOS gate of a column to the PMOS gate of the next (t2 -> t4 AN, t4 -> t6 A, t6 -> t8 AN);
each Z climbs to a low run, steps up at the contact column between, and reaches its PMOS gate
on a high run, so all three share the same two levels. The two leftover gates (NMOS t8 and
PMOS t2, both A) are stubs with a poly contact. Metal1 in the gap: the AN run on the low
level (Z pads at t3 and t7), the A run on the high level (pads at t2 and t5) with a jumper
down the t8 column to the NMOS t8 stub's pad on the low level.

The command pair crosses the middle (VDD) rail under it, in poly: the upper row is the lower
one flipped, so each PMOS gate column takes the same net in both rows, and two of them simply
run on through the gap between the PMOS strips (no Activ there) into the upper row's gate:
t2 carries A (the PMOS stubs of both rows), t4 carries AN (the ends of both rows' t2 -> t4 Zs).
Each row's Metal1 hands the net on to its other gates. One bridge per net, so a broken bridge
leaves the upper row's command gates floating (LVS sees it; tests/cases/fredkin_control_cut.py).

Metal2, all inside one row and clear of the rails' via-stack band (knurl.frame.PDN_KEEPOUT):
the row straps (NMOS contact to PMOS contact) carry the row pins, Q/QN t3, C/CN t5, R/RN t7
and B/BN t1, with t9 the second B/BN strap; the command pins AN t4 and A t8 are lower-row
tracks of the same length with a Via1 onto their Metal1 run. The upper row's t4 and t8 are
free.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, SITE_WIDTH, Row, new_cell

CELL = "knurl_fredkin"
SITES = 10
L = 0.13
W = 0.50


def t(k: int) -> float:
    """x of Metal2 track k."""
    return round(k * SITE_WIDTH, 3)


CONTACTS = (1, 3, 5, 7, 9)
N_Y = (0.72, 0.72 + W)        # NMOS Activ, lower-row coordinates
P_Y = (2.70, 2.70 + W)        # PMOS Activ
BUS_Y = 0.52                  # Metal1 bus joining the two B contacts (0.44 .. 0.60: 0.22 from the wide rail, M1.e)
Y_LO, Y_HI = 1.50, 2.10       # the two routing levels in the gap (poly runs, pads, Metal1)
ENDCAP = 0.18
A_TRACK, AN_TRACK = 8, 4      # the command pins' Metal2 (lower row)
A_BRIDGE, AN_BRIDGE = 2, 4    # the PMOS gate columns that run on through the gap into the upper row
STRAP_Y = (round(sum(N_Y) / 2 - 0.15, 3), round(sum(P_Y) / 2 + 0.15, 3))   # a row's Metal2: 0.82 .. 3.10 (band ends 3.425)


def draw_row(row: Row, names: dict):
    width = row.cell.width
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    # diffusion: PMOS Activ to the edge keep-out so its grown pSD meets the neighbour's
    row.rect("Activ", t(1) - 0.15, N_Y[0], t(9) + 0.15, N_Y[1], on=NMOS)
    row.rect("Activ", EDGE_KEEPOUT, P_Y[0], width - EDGE_KEEPOUT, P_Y[1], on=PMOS)
    for k in CONTACTS:
        for dev, ymid in ((NMOS, ymid_n), (PMOS, ymid_p)):
            row.contact(dev, t(k), ymid - 0.08)
            row.via1(t(k), ymid)
        # the strap: Metal2 from the NMOS contact to the PMOS contact (a pin where named)
        if k in names:
            row.pin(names[k], "Metal2", t(k) - 0.10, STRAP_Y[0], t(k) + 0.10, STRAP_Y[1])
        else:
            row.rect("Metal2", t(k) - 0.10, STRAP_Y[0], t(k) + 0.10, STRAP_Y[1])
    # the B bus: the NMOS contacts at t1 and t9 reach down to it
    row.wire("Metal1", [(t(1), BUS_Y), (t(9), BUS_Y)], 0.16)
    for k in (1, 9):
        row.rect("Metal1", t(k) - 0.08, BUS_Y, t(k) + 0.08, ymid_n)

    n_bot, p_top = N_Y[0] - ENDCAP, P_Y[1] + ENDCAP
    # three Zs: NMOS gate of t(g) -> low run -> t(g+1) -> high run -> PMOS gate of t(g+2)
    for g in (2, 4, 6):
        row.wire("GatPoly", [(t(g), n_bot), (t(g), Y_LO), (t(g + 1), Y_LO), (t(g + 1), Y_HI),
                             (t(g + 2), Y_HI), (t(g + 2), p_top)], L)
    # the two stubs: PMOS gate of t2 and NMOS gate of t8
    row.wire("GatPoly", [(t(2), Y_HI), (t(2), p_top)], L)
    row.wire("GatPoly", [(t(8), n_bot), (t(8), Y_LO)], L)
    # AN: Z pads at t3 and t7 on the low level
    for k in (3, 7):
        row.poly_contact(t(k), Y_LO)
    row.wire("Metal1", [(t(3), Y_LO), (t(7), Y_LO)], 0.16)
    # A: PMOS stub t2 and Z pad t5 on the high level, down the t8 column to the NMOS t8 stub
    for k in (2, 5):
        row.poly_contact(t(k), Y_HI)
    row.poly_contact(t(8), Y_LO)
    row.wire("Metal1", [(t(2), Y_HI), (t(8), Y_HI), (t(8), Y_LO)], 0.16)


def build():
    cell = new_cell(CELL, SITES)
    lower = Row(cell, upper=False)
    draw_row(lower, {1: "B", 3: "Q", 5: "C", 7: "R"})
    draw_row(Row(cell, upper=True), {1: "BN", 3: "QN", 5: "CN", 7: "RN"})
    # the command pins: lower-row tracks, each with a Via1 onto its own Metal1 run
    for name, k, y in (("A", A_TRACK, Y_HI), ("AN", AN_TRACK, Y_LO)):
        lower.pin(name, "Metal2", t(k) - 0.10, STRAP_Y[0], t(k) + 0.10, STRAP_Y[1])
        lower.via1(t(k), y)
    # the bridges: PMOS gate columns t2 (A) and t4 (AN) run on from the lower PMOS gate's end
    # cap through the gap, under the VDD rail, to the upper one's (a poly line, no Activ there)
    p_top = P_Y[1] + ENDCAP
    for k in (A_BRIDGE, AN_BRIDGE):
        cell.rect("GatPoly", t(k) - L / 2, p_top, t(k) + L / 2, round(HEIGHT - p_top, 3))
    return cell
