"""Reference layout of knurl_toffoli: eight transmission gates, dual-line.

R = A ? X : C with X = B ? CN : C (so R = C xor AB: CN reaches R through two TGs in series,
B then A); RN = A ? XN : CN with XN = B ? C : CN. One row per stage, so each command pair is
used in one row only and never crosses the middle (VDD) rail: the lower row is the B stage (the
four TGs into X and XN), the upper row the A stage (the four into R and RN). The data C / CN and
the inner nodes X / XN are what both rows need; they cross under the rail as P+ Activ (below).

Each row is an NMOS strip and a PMOS strip on the same contact columns, joined column by column
by a Metal2 strap (t = Metal2 track, x = 0.48 t):

    lower (B stage)  contacts  t3 C  | t5 X  | t7 CN | t9 XN | t11 C
                     PMOS gates   t4 B    t6 BN   t8 B    t10 BN     (NMOS: the opposite line)
    upper (A stage)  contacts  t1 C  | t3 R  | t5 X  ][ t7 CN | t9 RN | t11 XN
                     PMOS gates   t2 A    t4 AN   (break)  t8 A   t10 AN

The B stage is a ring C - X - CN - XN - C, drawn as one strip with C at both ends (the two C
contacts joined by a Metal1 bus below the NMOS strip); the A stage is two strips, C - R - X and
CN - RN - XN, with a diffusion break at t6.

Gates, per pair of gate columns (gl, gr) = (t4, t6), (t8, t10) below and (t2, t4), (t8, t10)
above: the PMOS gate of gl takes the row's true command line P (B or A), that of gr the
complement Q, the NMOS gates the opposite. One poly Z joins the NMOS gate of gl to the PMOS gate
of gr (Q: low run, step at the contact column between, high run); its pad reaches a Via1 on the
gr track by Metal1 on the high level. The PMOS gate of gl (P) is a stub with a pad and a Via1 on
the gl track; the NMOS gate of gr (P) a stub with a pad on the low level. The row's low-level
Metal1 runs from the first gl to the last gr and joins every P (the gl tracks' Metal2 climbs
from it to the PMOS stubs' Via1s); the gr tracks' Metal2 climbs from the high level to a Metal1
link above the PMOS strip that joins the two Q pads' nets. All Metal2 stays inside its row, clear
of the rails' via-stack band (knurl.frame.PDN_KEEPOUT).

Crossing the middle rail: no poly, no metal. The PMOS strips run to the edge keep-out in both
rows, and four P+ Activ bridges rise from the lower PMOS strip through the gap under the VDD rail
into the upper one (the NWell is continuous, the P+/NWell diode reverse biased), one per net both
rows need: C at the left (the lower strip's C end, below the upper C at t1), X at t5, CN at t7,
and XN from t9 below, over the lower t10 gate's end cap, to t11 above. Each bridge is the only
path of its net between the rows (without one, LVS and SIM fail), and every pin is labelled in
one row only (the B stage's commands and the data below, the A stage's commands and the
outputs: B t4, BN t6, CN t7, C t11 in the lower row; A t8, AN t10, R t3, RN t9 in the upper row,
each on its own track).
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, SITE_WIDTH, Row, new_cell

CELL = "knurl_toffoli"
SITES = 12
L = 0.13
W = 0.50


def t(k: int) -> float:
    """x of Metal2 track k."""
    return round(k * SITE_WIDTH, 3)


N_Y = (0.82, 0.82 + W)        # NMOS Activ, lower-row coordinates
P_Y = (2.56, 2.56 + W)        # PMOS Activ
YMID_N, YMID_P = round(sum(N_Y) / 2, 3), round(sum(P_Y) / 2, 3)
STRAP_Y = (round(YMID_N - 0.15, 3), round(YMID_P + 0.15, 3))   # a contact column's Metal2: 0.92 .. 2.96
BUS_Y = 0.52                  # Metal1 bus below the NMOS strip (0.44 .. 0.60, M1.e 0.22 from the rail)
Y_LO, Y_HI = 1.58, 2.10       # the two routing levels between the strips (poly runs, pads, Metal1)
LINK_Y = 3.22                 # Metal1 above the PMOS strip: its Via1 landing 3.07 .. 3.37 keeps M1.b
                              # 0.18 from the VDD rail (3.56) and its Metal2 inside the band (3.425)
ENDCAP = 0.18                 # GatPoly past Activ (Gat.c)
GAT_ACT = 0.07                # GatPoly to Activ (Gat.d)
# a bridge near a side stays this far in from it, as drawn; at least 0.53: beside a mirrored
# copy's bridge (ABUT), the two bridges' grown pSD (0.18) and the frame's kit pSD over the PMOS
# zones (docs/frame.md), which stop 0.36 apart under the rail (y 3.60 .. 3.96), enclose a hole
# that pSD.l wants 0.25 um2, so 0.70 wide (0.52 fails; below 0.335 pSD.b too), and at least
# 0.21 (Act.b, pSD.d1) from a kit or tap neighbour's NWell tie, which runs to its edge
EDGE_BRIDGE = 0.56

LOWER = {  # the B stage
    "contacts": {3: "C", 5: "X", 7: "CN", 9: "XN", 11: "C"},    # contact track -> net
    "pins": {7: "CN", 11: "C"},   # straps that carry a pin
    "bus": (3, 11),               # contacts joined by the Metal1 bus below the NMOS strip
    "nmos": [(3, 11)],            # NMOS strips (first, last contact track)
    "pmos": [(None, None)],       # PMOS strips: None runs to the edge keep-out
    "pairs": [(4, 6), (8, 10)],
    "gate_pins": {4: "B", 6: "BN"},     # gate track -> the pin its Metal2 carries
}
UPPER = {  # the A stage
    "contacts": {1: "C", 3: "R", 5: "X", 7: "CN", 9: "RN", 11: "XN"},
    "pins": {3: "R", 9: "RN"},
    "bus": None,
    "nmos": [(1, 5), (7, 11)],
    "pmos": [(None, 5), (7, None)],
    "pairs": [(2, 4), (8, 10)],
    "gate_pins": {8: "A", 10: "AN"},
}


def draw_pair(row: Row, gl: int, gr: int):
    """The gates of columns gl and gr: Z for Q, stubs and Via1s for P (see the docstring)."""
    n_bot, p_top = N_Y[0] - ENDCAP, P_Y[1] + ENDCAP
    # Z: NMOS gate of gl -> PMOS gate of gr; its pad reaches the gr track on the high level
    row.wire("GatPoly", [(t(gl), n_bot), (t(gl), Y_LO), (t(gl + 1), Y_LO), (t(gl + 1), Y_HI),
                         (t(gr), Y_HI), (t(gr), p_top)], L)
    row.poly_contact(t(gl + 1), Y_HI)
    row.wire("Metal1", [(t(gl + 1), Y_HI), (t(gr), Y_HI)], 0.16)
    row.via1(t(gr), Y_HI)
    # PMOS gate of gl: a stub onto the gl track on the high level
    row.wire("GatPoly", [(t(gl), Y_HI), (t(gl), p_top)], L)
    row.poly_contact(t(gl), Y_HI)
    row.via1(t(gl), Y_HI)
    # NMOS gate of gr: a stub with its pad on the low level (the row's low Metal1 run)
    row.wire("GatPoly", [(t(gr), n_bot), (t(gr), Y_LO)], L)
    row.poly_contact(t(gr), Y_LO)
    row.via1(t(gl), Y_LO)


def draw_row(row: Row, plan: dict):
    """One row (LOWER or UPPER): strips, contact columns and straps, gates, the row's Metal1."""
    width = row.cell.width
    for k0, k1 in plan["nmos"]:
        row.rect("Activ", t(k0) - 0.15, N_Y[0], t(k1) + 0.15, N_Y[1], on=NMOS)
    # PMOS Activ to the edge keep-out on both sides, so its grown pSD meets the neighbour's
    for k0, k1 in plan["pmos"]:
        x0 = EDGE_KEEPOUT if k0 is None else t(k0) - 0.15
        x1 = width - EDGE_KEEPOUT if k1 is None else t(k1) + 0.15
        row.rect("Activ", x0, P_Y[0], x1, P_Y[1], on=PMOS)
    for k in plan["contacts"]:
        for dev, ymid in ((NMOS, YMID_N), (PMOS, YMID_P)):
            row.contact(dev, t(k), ymid - 0.08)
            row.via1(t(k), ymid)
        # the strap: Metal2 from the NMOS contact to the PMOS contact (a pin where named)
        if k in plan["pins"]:
            row.pin(plan["pins"][k], "Metal2", t(k) - 0.10, STRAP_Y[0], t(k) + 0.10, STRAP_Y[1])
        else:
            row.rect("Metal2", t(k) - 0.10, STRAP_Y[0], t(k) + 0.10, STRAP_Y[1])
    for gl, gr in plan["pairs"]:
        draw_pair(row, gl, gr)
    (gl0, gr0), (gl1, gr1) = plan["pairs"]
    # P: the low Metal1 run joins both pairs' NMOS gr pads and gl Via1s; the gl tracks' Metal2
    # climbs to the PMOS stubs' Via1s on the high level
    row.wire("Metal1", [(t(gl0), Y_LO), (t(gr1), Y_LO)], 0.16)
    # Q: the gr tracks' Metal2 climbs from the high level to the link above the PMOS strip
    row.wire("Metal1", [(t(gr0), LINK_Y), (t(gr1), LINK_Y)], 0.16)
    for gl, gr in plan["pairs"]:
        row.via1(t(gr), LINK_Y)
        for k, y0, y1 in ((gl, Y_LO, Y_HI), (gr, Y_HI, LINK_Y)):
            # 0.82 (gl) and 1.42 (gr) long: either is a pin a Metal3 track crosses with a Via2
            box = (t(k) - 0.10, y0 - 0.15, t(k) + 0.10, y1 + 0.15)
            if k in plan["gate_pins"]:
                row.pin(plan["gate_pins"][k], "Metal2", *box)
            else:
                row.rect("Metal2", *box)
    if plan["bus"]:
        # the bus: down from the NMOS contacts, along below the NMOS strip
        k0, k1 = plan["bus"]
        row.wire("Metal1", [(t(k0), BUS_Y), (t(k1), BUS_Y)], 0.16)
        for k in plan["bus"]:
            row.rect("Metal1", t(k) - 0.08, BUS_Y, t(k) + 0.08, YMID_N)


def draw_bridges(cell):
    """P+ Activ from the lower PMOS strip's top to the upper one's bottom, through the gap under
    the VDD rail; each keeps Gat.d from the gates' end caps beside it (cell coordinates)."""
    y0, y1 = P_Y[1], round(HEIGHT - P_Y[1], 3)          # 3.06 .. 4.50
    cap_lo = round(y0 + ENDCAP + L / 2 + GAT_ACT, 3)    # above the lower end caps (a wire's end
                                                        # runs L / 2 past its point): 3.375

    def before(k):              # Gat.d left of gate column k
        return round(t(k) - L / 2 - GAT_ACT, 3)

    def after(k):               # Gat.d right of it
        return round(t(k) + L / 2 + GAT_ACT, 3)

    # C: the lower strip's C end (t3, running to the edge) up into the upper C (t1)
    cell.rect("Activ", EDGE_BRIDGE, y0, before(2), y1, on=PMOS)
    # X at t5: between the t4 gates and the upper strip's end at the t6 break
    cell.rect("Activ", after(4), y0, t(5) + 0.15, y1, on=PMOS)
    # CN at t7: from the upper strip's start after the break to the t8 gates
    cell.rect("Activ", t(7) - 0.15, y0, before(8), y1, on=PMOS)
    # XN: up between the lower t8 and t10 end caps, right over the t10 cap, up into the upper
    # XN (t11) beside the upper t10 gate
    xn_x0, xn_x1 = after(8), round(cell.width - EDGE_BRIDGE, 3)
    jog_top = round(cap_lo + 0.30, 3)
    cell.rect("Activ", xn_x0, y0, before(10), jog_top, on=PMOS)
    cell.rect("Activ", xn_x0, cap_lo, xn_x1, jog_top, on=PMOS)
    cell.rect("Activ", after(10), cap_lo, xn_x1, y1, on=PMOS)


def build():
    cell = new_cell(CELL, SITES)
    draw_row(Row(cell, upper=False), LOWER)
    draw_row(Row(cell, upper=True), UPPER)
    draw_bridges(cell)
    return cell
