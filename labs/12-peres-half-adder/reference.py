"""Reference layout of knurl_peres: twelve transmission gates, dual-line.

The Peres gate is a Feynman gate (Q = A xor B) beside a Toffoli gate (R = C xor AB, through
X = B ? CN : C), sharing the A and B lines. Both rows hold the same three multiplexers on the same
columns, each on its own diffusion island (t = Metal2 track, x = 0.48 t; N / P = the NMOS / PMOS
gate net of a gate column):

             R mux (A)                   Feynman (A)                 X mux (B)
    lower  t1 X  | t3 R  | t5 C    t7 B | t9 Q  | t11 BN    t13 C | t15 X  | t17 CN
             N: t2 A   t4 AN         N: t8 AN  t10 A           N: t14 BN  t16 B
    upper  t1 XN | t3 RN | t5 CN   t7 B | t9 QN | t11 BN    t13 C | t15 XN | t17 CN
             N: t2 A   t4 AN         N: t8 A   t10 AN          N: t14 B   t16 BN

Nothing but poly and P+ Activ crosses the middle (VDD) rail; all Metal2 stays in its row, clear
of the band where the stock power grid lands its via stacks (knurl.frame.PDN_KEEPOUT). Each of
the six input nets crosses once or more, and the rows are arranged so that no crossing costs
area:
- the R muxes are the same in both rows (same gates, data complemented), so their PMOS gates
  are the same net in both rows: t2 (AN) and t4 (A) run on through the gap as poly;
- the Feynman and X muxes keep their data columns in both rows (gates complemented), so those
  columns are the same node in both rows: B (t7), BN (t11), C (t13) and CN (t17) are P+ Activ
  bridges from the lower PMOS strip through the gap to the upper one (CN's beside its t16
  gate, for the pSD at the cell's edge: see bridge());
- the two columns between the islands (t6, t12) carry no Activ in either row: each holds a poly
  jumper with a pad in each row (on LINK below, on LO above), t6 for A and t12 for B, where
  the upper row needs the net at a gate level its own metal cannot reach (below).
The pins are labelled in one row each: A t4, AN t6, B t7, BN t11 and the outputs Q t9, R t3 in
the lower row; C t13, CN t17 and QN t9, RN t3 in the upper one. The other row reaches an input
net only through the gap.

Each multiplexer's gate pair (columns L, R around its output column M) is wired as in lab 05:
one GatPoly Z takes the NMOS of L to the PMOS of R (net z), two stubs with poly pads take the
PMOS of L (pad at L, HI) and the NMOS of R (pad at R, LO) (net s). The Z's own pad sits at
(M, HI) or (M, LO) ("hi" / "lo"), which decides where each net can leave the pair in Metal1:
    hi: s on LO and HI to the left, on LO to the right; z on HI to the right.
    lo: s on HI to the left, on HI and LO to the right; z on LO to the left.
Metal1 between the strips runs on those two levels (LO, HI); below the NMOS strip (BUS) and
above the PMOS strip (LINK) it joins columns across the cell, reached from a contact column by
Metal1 straight from its NMOS or PMOS contact, from a gate pad by Metal1 over the gate column.
The contact columns' NMOS and PMOS contacts are joined by a Metal2 strap on their track.

    lower  R "hi" gives A on HI, AN on LO to the right; the Feynman "lo" takes them from the left
           (A pin on the HI run at t4, AN pin on the LO run at t6). X mux "lo": BN from t11 on
           LO; B from t7 along LINK and down the t14 gate column to its HI pad. X joins t1 to
           t15 on BUS; C joins t5 to t13 by Metal2 above the straps.
    upper  The Feynman's gates are the other way round, so R's Metal1 cannot reach them without
           crossing: AN comes from R on LO and climbs to HI at t5, A comes from the lower row's
           HI run through the t6 jumper onto LO (R's Z, A, needs no pad: it has A through the
           gap). X mux "lo": BN from t11 on HI; B from the lower row's LINK through the t12
           jumper onto LO. XN joins t1 to t15 on BUS; CN t5 to t17 on LINK.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, PDN_KEEPOUT, ROW, SITE_WIDTH, Row, new_cell

CELL = "knurl_peres"
SITES = 18
L = 0.13
W = 0.50
N_Y = (0.82, 0.82 + W)        # NMOS Activ, lower-row coordinates (as lab 05)
P_Y = (2.56, 2.56 + W)        # PMOS Activ
YMID_N, YMID_P = round(sum(N_Y) / 2, 3), round(sum(P_Y) / 2, 3)
STRAP_Y = (round(YMID_N - 0.15, 3), round(YMID_P + 0.15, 3))   # a contact column's Metal2: 0.92 .. 2.96
Y_LO, Y_HI = 1.58, 2.10       # the two routing levels between the strips (poly runs, pads, Metal1)
BUS_Y = 0.52                  # Metal1 below the NMOS strip (0.44 .. 0.60, 0.22 from the rail)
LINK_Y = 3.24                 # Metal1 above the PMOS strip (3.16 .. 3.32); a jumper's pad here
                              # (Metal1 3.11 .. 3.37) stays 0.19 from the VDD rail's Metal1
# Metal2 run above the straps: 0.24 over their tops, and under the via-stack band (3.425)
OVER_Y = (3.20, 3.40)
assert OVER_Y[1] <= ROW - PDN_KEEPOUT["Metal2"]
PIN_Y0 = 0.44                 # lowest Metal2 of a gate-net pin (the band ends at 0.355)
ENDCAP = 0.18
M1 = 0.16
ISLANDS = [(1, 5), (7, 11), (13, 17)]   # R mux, Feynman, X mux: (first, last) contact track
LAST = ISLANDS[-1][1]
BRIDGES = (7, 11, 13, 17)     # B, BN, C, CN: the same node in both rows


def t(k: int) -> float:
    """x of Metal2 track k."""
    return round(k * SITE_WIDTH, 3)


def strips(row: Row, islands: list[tuple[int, int]]):
    """Diffusion, contacts and Via1s of every contact column. islands: (first, last) contact
    track of each diffusion island; the outer PMOS ends run to the edge keep-out so the grown pSD
    meets the neighbour's (frame rule)."""
    width = row.cell.width
    for i, (k0, k1) in enumerate(islands):
        row.rect("Activ", t(k0) - 0.15, N_Y[0], t(k1) + 0.15, N_Y[1], on=NMOS)
        p0 = EDGE_KEEPOUT if i == 0 else t(k0) - 0.15
        p1 = width - EDGE_KEEPOUT if i == len(islands) - 1 else t(k1) + 0.15
        row.rect("Activ", p0, P_Y[0], p1, P_Y[1], on=PMOS)
        for k in range(k0, k1 + 1, 2):
            for dev, ymid in ((NMOS, YMID_N), (PMOS, YMID_P)):
                row.contact(dev, t(k), ymid - 0.08)
                row.via1(t(k), ymid)


def strap(row: Row, k: int, pin: str | None = None, over: bool = False):
    """Metal2 from the NMOS to the PMOS contact of column k (the column's node), a pin or not;
    over: on up to the Metal2 run above the straps."""
    y0, y1 = STRAP_Y
    if pin:
        row.pin(pin, "Metal2", t(k) - 0.10, y0, t(k) + 0.10, y1)
    else:
        row.rect("Metal2", t(k) - 0.10, y0, t(k) + 0.10, y1)
    if over:
        row.rect("Metal2", t(k) - 0.10, y1 - 0.10, t(k) + 0.10, OVER_Y[1])


def bridge(row: Row, k: int):
    """P+ Activ from the PMOS strip to the rail line on column k; the other row draws the other
    half, so the column's node is one diffusion from the lower PMOS strip to the upper one.
    The last column's bridge rises beside its gate (0.08 from the t16 poly), not on t17: there
    its grown pSD ended 0.15 from the edge, 0.30 from a mirrored copy's (pSD.b: 0.31), and the
    hole the two leave between the frame's kit pSD zones, 0.36 high under the rail
    (docs/frame.md), was under pSD.l's 0.25 um2 (ABUT failed both); here 0.395 from the edge,
    0.79 from the copy's, a hole of 0.28 um2. (A kit neighbour's pSD merges with the zones.)"""
    if k == LAST:
        x0 = t(k - 1) + L / 2 + 0.08
        row.rect("Activ", x0, P_Y[1] - 0.10, x0 + 0.24, ROW, on=PMOS)
    else:
        row.rect("Activ", t(k) - 0.15, P_Y[1] - 0.10, t(k) + 0.15, ROW, on=PMOS)


def mux_gates(row: Row, left: int, z_pad: str | None, through_gap: bool = False):
    """The gate pair of one multiplexer on columns left, left + 2 (see the module text).
    z_pad None: the Z has no pad (its net reaches it through the gap only). through_gap: both
    PMOS gates run on to the rail line, where the other row's same gates meet them."""
    lc, mc, rc = t(left), t(left + 1), t(left + 2)
    n_bot = N_Y[0] - ENDCAP
    p_top = ROW if through_gap else P_Y[1] + ENDCAP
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
    elif z_pad == "lo":
        row.poly_contact(mc, Y_LO)
        row.wire("Metal1", [(lc, Y_HI), (rc, Y_HI), (rc, Y_LO)], M1)   # s
        row.wire("Metal1", [(mc, Y_LO), (lc, Y_LO)], M1)               # z, leaves left on LO
    else:
        row.wire("Metal1", [(lc, Y_HI), (lc, Y_LO), (rc, Y_LO)], M1)   # s


def run(row: Row, y: float, k0: int, k1: int):
    """A Metal1 run on level y from track k0 to k1."""
    row.wire("Metal1", [(t(k0), y), (t(k1), y)], M1)


def drop(row: Row, k: int, y0: float, y1: float):
    """Metal1 straight up or down column k, from y0 to y1 (from a contact or a pad to a run)."""
    row.rect("Metal1", t(k) - M1 / 2, min(y0, y1), t(k) + M1 / 2, max(y0, y1))


def jumper(lower: Row, upper: Row, k: int, upper_level: float):
    """Poly on the Activ-free column k from a pad on the lower row's LINK level, through the gap
    under the VDD rail, to a pad on the upper row's level upper_level (passing under the upper
    row's LINK and HI Metal1 on the way)."""
    lower.poly_contact(t(k), LINK_Y)
    lower.wire("GatPoly", [(t(k), LINK_Y), (t(k), ROW)], L)
    upper.wire("GatPoly", [(t(k), ROW), (t(k), upper_level)], L)
    upper.poly_contact(t(k), upper_level)


def draw_lower(row: Row):
    strips(row, ISLANDS)
    for k in BRIDGES:
        bridge(row, k)
    for k, pin in ((1, None), (3, "R"), (7, "B"), (9, "Q"), (11, "BN"), (15, None), (17, None)):
        strap(row, k, pin)
    for k in (5, 13):                               # C: t5 to t13 by Metal2 above the straps
        strap(row, k, over=True)
    row.rect("Metal2", t(5) - 0.10, OVER_Y[0], t(13) + 0.10, OVER_Y[1])
    # R mux R = A ? X : C (z = A, s = AN); its PMOS gates run on into the upper row
    mux_gates(row, 2, "hi", through_gap=True)
    # Feynman Q = A ? BN : B (z = AN, s = A): A from R on HI, AN on LO
    mux_gates(row, 8, "lo")
    run(row, Y_HI, 4, 8)
    run(row, Y_LO, 4, 8)
    row.via1(t(4), Y_HI)                            # the A pin
    row.pin("A", "Metal2", t(4) - 0.10, PIN_Y0, t(4) + 0.10, Y_HI + 0.15)
    row.via1(t(6), Y_LO)                            # the AN pin
    row.pin("AN", "Metal2", t(6) - 0.10, PIN_Y0, t(6) + 0.10, Y_LO + 0.15)
    drop(row, 6, Y_HI, LINK_Y)                      # A up to the t6 jumper's pad
    # X mux X = B ? CN : C (z = BN, s = B): BN from t11 on LO, B from t7 along LINK
    mux_gates(row, 14, "lo")
    drop(row, 11, YMID_N, Y_LO)
    run(row, Y_LO, 11, 14)
    drop(row, 7, YMID_P, LINK_Y)
    run(row, LINK_Y, 7, 14)                         # passes the t12 jumper's pad
    drop(row, 14, Y_HI, LINK_Y)
    # X: t1 to t15 on BUS
    drop(row, 1, YMID_N, BUS_Y)
    drop(row, 15, YMID_N, BUS_Y)
    run(row, BUS_Y, 1, 15)


def draw_upper(row: Row):
    strips(row, ISLANDS)
    for k in BRIDGES:
        bridge(row, k)
    for k, pin in ((1, None), (3, "RN"), (5, None), (7, None), (9, "QN"), (11, None), (13, "C"),
                   (15, None), (17, "CN")):
        strap(row, k, pin)
    # R mux RN = A ? XN : CN: the lower one's gates, met through the gap, so its Z (A) needs no
    # pad; its s (AN) goes on to the Feynman
    mux_gates(row, 2, None, through_gap=True)
    # Feynman QN = A ? B : BN (z = A, s = AN): AN from R, climbing from LO to HI at t5;
    # A from the t6 jumper on LO
    mux_gates(row, 8, "lo")
    row.wire("Metal1", [(t(4), Y_LO), (t(5), Y_LO), (t(5), Y_HI), (t(8), Y_HI)], M1)
    run(row, Y_LO, 6, 8)
    # X mux XN = B ? C : CN (z = B, s = BN): BN from t11 on HI, B from the t12 jumper on LO
    mux_gates(row, 14, "lo")
    drop(row, 11, YMID_P, Y_HI)
    run(row, Y_HI, 11, 14)
    run(row, Y_LO, 12, 14)
    # XN: t1 to t15 on BUS; CN: t5 to t17 on LINK
    drop(row, 1, YMID_N, BUS_Y)
    drop(row, 15, YMID_N, BUS_Y)
    run(row, BUS_Y, 1, 15)
    drop(row, 5, YMID_P, LINK_Y)
    drop(row, 17, YMID_P, LINK_Y)
    run(row, LINK_Y, 5, 17)


def build():
    cell = new_cell(CELL, SITES)
    lower, upper = Row(cell, upper=False), Row(cell, upper=True)
    draw_lower(lower)
    draw_upper(upper)
    jumper(lower, upper, 6, Y_LO)                   # A: lower HI run -> upper Feynman's z on LO
    jumper(lower, upper, 12, Y_LO)                  # B: lower LINK -> upper X mux's z on LO
    return cell
