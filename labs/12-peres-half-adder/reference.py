"""Reference layout of knurl_peres: twelve transmission gates, dual-line.

The Peres gate is a Feynman gate (Q = A xor B) beside a Toffoli gate (R = C xor AB), sharing
the A and B lines. Per row (t = Metal2 track, x = 0.48 t; N = the NMOS gate net of a column):

    lower  Feynman  t1 B  | t3 Q  | t5 BN            Toffoli  t7 CN | t9 X1  | t11 C | t13 R | t15 X2
                     N: t2 AN  t4 A                            N: t8 B   t10 BN  t12 AN  t14 A
    upper  Toffoli  t3 XN2 | t5 RN | t7 CN | t9 XN1 | t11 C       Feynman  t13 B | t15 QN | t17 BN
                     N: t4 A   t6 AN  t8 BN  t10 B                          N: t14 A  t16 AN

The upper Toffoli is the lower one mirrored and shifted by one multiplexer, so that the columns
that carry C and CN line up in both rows: t7 and t11 are the CN and C pins, full height, with
no routing at all. The price is the offset: each row leaves two tracks empty (t16, t17 below,
t1, t2 above) and the upper Feynman goes to the right end.

Gates: every multiplexer is a pair of gate columns (L, R) whose NMOS of L and PMOS of R take one
net z and whose PMOS of L and NMOS of R take the other net s. One GatPoly Z carries z (NMOS L up
to the low level, across to the contact column M between, up to the high level, across to R, up
to the PMOS); s is two stubs with poly pads, PMOS L at (L, HI) and NMOS R at (R, LO). The Z gets
its pad at (M, HI) or (M, LO) ("hi" / "lo" below), which decides on which side and level each
net can leave the pair in Metal1:
    hi: s on LO and HI to the left, s on LO to the right; z on HI to the right.
    lo: s on HI (and LO) to the right; z on LO to the left, s on HI to the left.
Tracks: A t6, AN t4, B t8, BN t10 (full height); internal Metal2 t12 (AN, lower), t14 (A) and
t16 (AN) carry A and AN to the right half, joined to the pins by the Metal1 buses between the
NMOS strips and the VSS rails (AN below, A above). The Feynman inputs take B and BN from the
B pair: the near one through the gap (lower t5 on HI, upper t13 on LO), the far one by a Metal1
run between the PMOS strip and VDD (lower t1 from t8, upper t17 from t10), where the X links run too.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, SITE_WIDTH, Row, new_cell

CELL = "knurl_peres"
SITES = 18
L = 0.13
W = 0.50
N_Y = (0.82, 0.82 + W)        # NMOS Activ, lower-row coordinates (as lab 05)
P_Y = (2.56, 2.56 + W)        # PMOS Activ
YMID_N, YMID_P = sum(N_Y) / 2, sum(P_Y) / 2
Y_LO, Y_HI = 1.58, 2.10       # the two routing levels in the gap (poly runs, pads, Metal1)
BUS_Y, BUS_VIA_Y = 0.52, 0.59  # Metal1 bus above the VSS rail and its Via1 (as lab 05)
LINK_Y = 3.24                 # Metal1 run between the PMOS strip and the VDD rail
LINK_VIA_Y = 3.20             # its Via1: landing 3.05 .. 3.35, 0.21 from the VDD rail
ENDCAP = 0.18
TRACK_Y0 = 0.44               # full-height tracks from here to HEIGHT - TRACK_Y0
M1 = 0.16


def t(k: int) -> float:
    """x of Metal2 track k."""
    return round(k * SITE_WIDTH, 3)


def strips(row: Row, segments: list[tuple[int, int]]):
    """Diffusion, contacts and the Metal2 strap of every contact column. segments: (first,
    last) contact track of each diffusion island; the outer PMOS ends run to the edge keep-out
    so the grown pSD meets the neighbour's (frame rule)."""
    width = row.cell.width
    for i, (k0, k1) in enumerate(segments):
        row.rect("Activ", t(k0) - 0.15, N_Y[0], t(k1) + 0.15, N_Y[1], on=NMOS)
        p0 = EDGE_KEEPOUT if i == 0 else t(k0) - 0.15
        p1 = width - EDGE_KEEPOUT if i == len(segments) - 1 else t(k1) + 0.15
        row.rect("Activ", p0, P_Y[0], p1, P_Y[1], on=PMOS)
        for k in range(k0, k1 + 1, 2):
            for dev, ymid in ((NMOS, YMID_N), (PMOS, YMID_P)):
                row.contact(dev, t(k), ymid - 0.08)
                row.via1(t(k), ymid)


def strap(row: Row, k: int, pin: str | None = None):
    """Metal2 from the NMOS to the PMOS contact of column k (the column's node), a pin or not."""
    y0, y1 = YMID_N - 0.15, YMID_P + 0.15
    if pin:
        row.pin(pin, "Metal2", t(k) - 0.10, y0, t(k) + 0.10, y1)
    else:
        row.rect("Metal2", t(k) - 0.10, y0, t(k) + 0.10, y1)


def mux_gates(row: Row, left: int, z_pad: str):
    """The gate pair of one multiplexer on columns left, left + 2 (see the module text)."""
    lc, mc, rc = t(left), t(left + 1), t(left + 2)
    n_bot, p_top = N_Y[0] - ENDCAP, P_Y[1] + ENDCAP
    # the Z: NMOS of L -> PMOS of R
    row.wire("GatPoly", [(lc, n_bot), (lc, Y_LO), (mc, Y_LO), (mc, Y_HI), (rc, Y_HI), (rc, p_top)], L)
    # the stubs: PMOS of L down to HI, NMOS of R up to LO
    row.wire("GatPoly", [(lc, Y_HI), (lc, p_top)], L)
    row.poly_contact(lc, Y_HI)
    row.wire("GatPoly", [(rc, n_bot), (rc, Y_LO)], L)
    row.poly_contact(rc, Y_LO)
    if z_pad == "hi":
        row.poly_contact(mc, Y_HI)
        row.wire("Metal1", [(lc, Y_HI), (lc, Y_LO), (rc, Y_LO)], M1)   # s
        row.wire("Metal1", [(mc, Y_HI), (rc, Y_HI)], M1)               # z, leaves right on HI
    else:
        row.poly_contact(mc, Y_LO)
        row.wire("Metal1", [(lc, Y_HI), (rc, Y_HI), (rc, Y_LO)], M1)   # s
        row.wire("Metal1", [(mc, Y_LO), (lc, Y_LO)], M1)               # z, leaves left on LO


def gap_run(row: Row, y: float, k0: int, k1: int, vias: tuple[int, ...]):
    """A Metal1 run in the gap from track k0 to k1 with Via1s on the given tracks."""
    row.wire("Metal1", [(t(k0), y), (t(k1), y)], M1)
    for k in vias:
        row.via1(t(k), y)


def link(row: Row, k0: int, k1: int, contacts: tuple[int, ...], via: int | None = None):
    """A Metal1 run between the PMOS strip and VDD: up from the PMOS contacts of `contacts`,
    down from a track by a Via1 at `via`."""
    row.wire("Metal1", [(t(k0), LINK_Y), (t(k1), LINK_Y)], M1)
    for k in contacts:
        row.rect("Metal1", t(k) - 0.08, YMID_P, t(k) + 0.08, LINK_Y)
    if via is not None:
        row.via1(t(via), LINK_VIA_Y)


def bus(row: Row, k0: int, k1: int, vias: tuple[int, ...]):
    """A Metal1 bus between the NMOS strip and the VSS rail, with Via1s to tracks."""
    row.wire("Metal1", [(t(k0), BUS_Y), (t(k1), BUS_Y)], M1)
    for k in vias:
        row.rect("Metal1", t(k) - 0.08, BUS_Y, t(k) + 0.08, BUS_VIA_Y)
        row.via1(t(k), BUS_VIA_Y)


def draw_lower(row: Row):
    strips(row, [(1, 5), (7, 15)])
    for k, pin in ((1, None), (3, "Q"), (5, None), (9, None), (13, "R"), (15, None)):
        strap(row, k, pin)
    # Feynman, Q = A ? BN : B: s = A (PMOS of t2), z = AN on the AN track t4
    mux_gates(row, 2, "hi")
    row.via1(t(4), Y_HI)
    gap_run(row, Y_LO, 4, 6, vias=(6,))                 # s = A from the A track t6
    # Toffoli X = B ? CN : C: z = B on the B track t8 (LO), s = BN on the BN track t10 (HI)
    mux_gates(row, 8, "lo")
    row.via1(t(8), Y_LO)
    row.via1(t(10), Y_HI)
    gap_run(row, Y_HI, 5, 8, vias=(5,))                 # s = BN on to the Feynman's BN input
    # Toffoli R = A ? X : C: z = AN (internal t12), s = A (internal t14)
    mux_gates(row, 12, "lo")
    row.via1(t(12), Y_LO)
    row.via1(t(14), Y_HI)
    # AN to t12 and t16 (the upper Feynman's AN), B to the Feynman's B input, X1 to X2
    bus(row, 4, 16, vias=(4, 12, 16))
    link(row, 1, 8, contacts=(1,), via=8)
    link(row, 9, 15, contacts=(9, 15))


def draw_upper(row: Row):
    strips(row, [(3, 11), (13, 17)])
    for k, pin in ((3, None), (5, "RN"), (9, None), (13, None), (15, "QN"), (17, None)):
        strap(row, k, pin)
    # Toffoli RN = A ? XN : CN: s = AN on the AN track t4, z = A on the A track t6
    mux_gates(row, 4, "hi")
    row.via1(t(4), Y_HI)
    row.via1(t(6), Y_HI)
    # Toffoli XN = B ? C : CN: s = B on the B track t8, z = BN on the BN track t10
    mux_gates(row, 8, "hi")
    row.via1(t(8), Y_HI)
    row.via1(t(10), Y_HI)
    gap_run(row, Y_LO, 10, 13, vias=(13,))              # s = B on to the Feynman's B input
    # Feynman QN = A ? B : BN: z = A (internal t14), s = AN (internal t16)
    mux_gates(row, 14, "lo")
    row.via1(t(14), Y_LO)
    row.via1(t(16), Y_HI)
    # A to t14, BN to the Feynman's BN input, XN1 to XN2
    bus(row, 6, 14, vias=(6, 14))
    link(row, 10, 17, contacts=(17,), via=10)
    link(row, 3, 9, contacts=(3, 9))


def build():
    cell = new_cell(CELL, SITES)
    draw_lower(Row(cell, upper=False))
    draw_upper(Row(cell, upper=True))
    # full-height pins; C and CN are contact columns of both rows
    for name, k in (("AN", 4), ("A", 6), ("CN", 7), ("B", 8), ("BN", 10), ("C", 11)):
        cell.pin(name, "Metal2", t(k) - 0.10, TRACK_Y0, t(k) + 0.10, HEIGHT - TRACK_Y0)
    # internal Metal2: AN down at t12 (lower row) and across to the upper row at t16, A at t14
    lo_bus, up_bus = BUS_VIA_Y - 0.15, HEIGHT - BUS_VIA_Y + 0.15
    cell.rect("Metal2", t(12) - 0.10, lo_bus, t(12) + 0.10, Y_LO + 0.15)
    cell.rect("Metal2", t(14) - 0.10, Y_HI - 0.15, t(14) + 0.10, up_bus)
    cell.rect("Metal2", t(16) - 0.10, lo_bus, t(16) + 0.10, HEIGHT - Y_HI + 0.15)
    return cell
