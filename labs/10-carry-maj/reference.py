"""Reference layouts of knurl_maj3_1 and knurl_maj3_2: carry-majority X = AB + AC + BC.

A mirror carry stage makes CON = not(maj) and an output inverter restores X = maj. The stage
is split over the two rows of the frame, the series half and the inverter below, the parallel
half above (x in um; the PMOS strips repeat each sequence with VDD and their own internal nodes):

    _1 x   0.48  0.745  1.00  1.255  1.51  1.655  1.91  1.965  2.22
    lower  X     CON    VSS   A            B      CON
    upper  n2    A      VSS   B      n2                 C      CON
    _2 x   0.48  0.745  1.00  1.255  1.51  1.765  2.02  2.165  2.42  2.475  2.73
    lower  VSS   CON    X     CON    VSS   A            B      CON
    upper  VDD*         n2    A      VSS   B      n2                  C      CON
           (* a VDD-tied PMOS piece, so the upper PMOS strip reaches the left keep-out)

Nothing but poly and P+ diffusion crosses the VDD rail (the stock power grid lands a via stack
with its Metal2 on every rail line at any x, so no Metal2 comes within 0.355 of one:
knurl.frame.PDN_KEEPOUT). Every net the two rows share is a PMOS gate or a PMOS source / drain in
both, and crosses in the gap between the PMOS strips (y 3.30 .. 4.26, under VDD):
    CON  a P+ diffusion bridge from the lower CON region (the series stack's drain, to the
         strip's right end) to the upper one (the C device's drain), 0.57 inside the right edge
         in _2 and 0.63 in _1 (where the NWell tie takes the rest, below); at least 0.53:
         beside a mirrored copy's bridge (ABUT), the two bridges' grown pSD (0.18) and the
         frame's kit pSD over the PMOS zones (docs/frame.md), which stop 0.36 apart under the
         rail (y 3.60 .. 3.96), enclose a hole that pSD.l wants 0.25 um2, so 0.70 wide (0.52
         fails; below 0.335 pSD.b too)
    A    the lower A gate runs up, jogs left at y 3.725 (0.18 above the inverter's gate end) and
         enters the upper A gate, 0.51 to the left
    B    the lower B gate runs up, jogs left at y 4.035 (Gat.b above A's jog, which it passes
         over) and enters the upper B gate, 0.40 to the left; the upper C gate stands Gat.b right
         of the lower B line
Wiring, per row (Metal1 tracks T0 1.26, T1 1.68, T2 2.10 between the strips, in lower-row
coordinates):
    lower  CON  Metal2 over its contacts, then T1 to the inverter's gate(s)
           X    Metal2 over its contacts: the pin (x 0.48; _2 0.96)
    upper  CON  Metal2 over its contacts
           n2   a Metal2 lane over the NMOS contacts; p2 Metal1 stubs and T2
           A    its gate's pad on T0, the pin Metal2 at x 0.48 (_2 0.96)
           B    its gate's pad on T1, the pin Metal2 at x 0.96 (_2 1.44)
           C    its gate's pad on T0, the pin Metal2 at x 1.44 (_2 1.92)
Every pin is a Metal2 line on the pin grid (x = 0.48 k), at least 0.80 long, in one row.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, ROW, Row, new_cell, nwell_tie, substrate_ties

# -- one row, in lower-row coordinates (Row(upper=True) draws the upper row flipped) ---------
L = 0.13                     # gate length
N_Y = (0.48, 1.04)           # NMOS Activ, W 0.56 (0.30 from the rail's pSD strip: pSD.j)
P_Y = (2.34, 3.30)           # PMOS Activ, W 0.96, at the top of the PMOS zone
N_CUT = (0.68, 0.84)         # the NMOS contact's one cut
N_M1 = (0.58, 0.94)          # and its Metal1 (0.26 wide: M1.d's area)
P_CUTS = (P_Y[0] + 0.07, P_Y[1] - 0.07)      # two cuts
N_VIA, P_VIA = 0.72, 2.82    # Via1 on an NMOS / PMOS contact
T0, T1, T2 = 1.26, 1.68, 2.10                # Metal1 tracks (the pin grid, y = 0.42 k)
GATE_END = 0.18              # poly past Activ (Gat.c)
ACT_EXT = 0.15               # Activ past a contact column's centre
POLY_LO, POLY_HI = N_Y[0] - GATE_END, P_Y[1] + GATE_END     # a gate that stays in its row

# -- drawing helpers --------------------------------------------------------------------------
def via(cell, x: float, y: float):
    """One Via1 (absolute y): Metal1 0.30 x 0.21 (end caps left and right), Metal2 0.20 x 0.30."""
    cell.rect("Via1", x - 0.10, y - 0.10, x + 0.10, y + 0.10)
    cell.rect("Metal1", x - 0.15, y - 0.105, x + 0.15, y + 0.105)
    cell.rect("Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)


def row_via(row: Row, x: float, y: float):
    via(row.cell, x, row.y(y))


def contact(row: Row, side: str, x: float, to: str | None):
    """A diffusion contact column; to = 'rail' (Metal1 to VSS / VDD), 'via' (a Via1 on it),
    'stub' (Metal1 from the PMOS contact to T2) or None."""
    if side == "n":
        row.rect("Cont", x - 0.08, N_CUT[0], x + 0.08, N_CUT[1], on=NMOS)
        row.rect("Metal1", x - 0.13, N_M1[0], x + 0.13, N_M1[1])
        if to == "rail":
            row.rect("Metal1", x - 0.08, 0.0, x + 0.08, N_VIA)
        elif to == "via":
            row_via(row, x, N_VIA)
    else:
        row.contact(PMOS, x, *P_CUTS)
        if to == "rail":
            row.rect("Metal1", x - 0.08, P_VIA, x + 0.08, ROW)
        elif to == "via":
            row_via(row, x, P_VIA)
        elif to == "stub":
            row.rect("Metal1", x - 0.08, T2 - 0.08, x + 0.08, P_VIA)


def pad(row: Row, x: float, y: float):
    """A poly contact at track y: poly 0.30 square, Metal1 0.26 x 0.16."""
    row.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    row.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, on="GatPoly")
    row.rect("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def track(row: Row, y: float, xa: float, xb: float):
    """Metal1 along a track, 0.15 past the centres it joins."""
    row.rect("Metal1", min(xa, xb) - 0.15, y - 0.08, max(xa, xb) + 0.15, y + 0.08)


def riser(row: Row, x: float, ya: float, yb: float, pin: str | None = None):
    """Vertical Metal2 over two vias at row y ya and yb (their end caps included)."""
    a, b = min(ya, yb) - 0.15, max(ya, yb) + 0.15
    if pin:
        row.pin(pin, "Metal2", x - 0.10, a, x + 0.10, b)
    else:
        row.rect("Metal2", x - 0.10, a, x + 0.10, b)


def gate(row: Row, x: float):
    """A gate column that stays in its row."""
    row.rect("GatPoly", x - L / 2, POLY_LO, x + L / 2, POLY_HI)


def strips(row: Row, n0: float, n1: float, width: float, p_break: float | None = None):
    """NMOS Activ from n0 to n1; PMOS Activ from keep-out to keep-out, so its grown pSD meets
    the neighbour's (frame rule); p_break: a VDD-tied piece ends there, the strip goes on 0.21
    (Act.b) further right."""
    row.rect("Activ", n0, N_Y[0], n1, N_Y[1], on=NMOS)
    x0 = EDGE_KEEPOUT
    if p_break is not None:
        row.rect("Activ", x0, P_Y[0], p_break, P_Y[1], on=PMOS)
        x0 = p_break + 0.21
    row.rect("Activ", x0, P_Y[0], width - EDGE_KEEPOUT, P_Y[1], on=PMOS)


# -- the columns, per drive strength ---------------------------------------------------------
# (the _2 cell is the _1 cell with a second inverter finger at the left, everything else 0.51
# to the right, and a VDD-tied piece where the upper row has nothing)
SITES = {1: 6, 2: 7}
LOWER = {1: {"X": 0.48, "INV": (0.745,), "VSS": (1.00,), "A": 1.255, "B": 1.655,
             "CON": 1.91},
         2: {"X": 1.00, "INV": (0.745, 1.255), "VSS": (0.48, 1.51), "A": 1.765, "B": 2.165,
             "CON": 2.42}}
UPPER = {1: {"VDD": None, "n2": (0.48, 1.51), "A": 0.745, "VSS": 1.00, "B": 1.255, "C": 1.965,
             "CON": 2.22},
         2: {"VDD": 0.48, "n2": (1.00, 2.02), "A": 1.255, "VSS": 1.51, "B": 1.765, "C": 2.475,
             "CON": 2.73}}
JOG_A, JOG_B = 3.725, 4.035                  # the jogs under VDD, absolute y of their centres
BRIDGE_EDGE = {1: 0.63, 2: 0.57}   # CON's bridge keeps this far from the right edge (see above)
POLY_TO_ACTIV = 0.07         # Gat.d
# the ties (knurl.frame.substrate_ties, nwell_tie): the NMOS of both rows reach both VSS rails, so
# the cell ties them to the substrate, and ties its NWell under VDD where nothing crosses, reaching
# a side so that a neighbour's full-width tie merges with it. A piece must hold Act.d's 0.122 um2
# on its own (beside a cell with no tie there: 0.42 x 0.30), which 0.36 did not:
#   _1  from pSD.d (0.03) right of the CON bridge's grown pSD (0.18) to the right side: 0.42 wide
#       with the bridge 0.63 in, which leaves the bridge Act.a's 0.15 (from the C gate's Gat.d);
#       the left side has 0.35 only, before the pSD grown around the upper A gate
#   _2  from the left side to pSD.d left of the pSD grown (0.30) around the upper A gate: 0.86
#       wide (its bridge, 0.57 in, leaves the right side 0.36)
def ntap_span(fingers: int, width: float, up: dict) -> tuple:
    if fingers == 1:
        return round(width - BRIDGE_EDGE[1] + 0.18 + 0.03, 3), width
    return 0.0, round(up["A"] - L / 2 - 0.30 - 0.03, 3)
# pins: x on the pin grid (X in the lower row, A, B, C in the upper); an input's Metal2 runs
# from T0 to T2 (1.14 long), its Via1 on its pad's track
PIN_SPAN = (T0 - 0.15, T2 + 0.15)
PINS = {1: {"X": 0.48, "A": 0.48, "B": 0.96, "C": 1.44},
        2: {"X": 0.96, "A": 0.96, "B": 1.44, "C": 1.92}}


# -- the cell -----------------------------------------------------------------------------------
def crossings(cell, lower: Row, upper: Row, lo: dict, up: dict, bridge_edge: float):
    """A and B: each a lower gate that runs up through the gap and jogs into its upper gate;
    CON: P+ diffusion from the lower strip's CON region to the upper one's."""
    h = L / 2
    for net, y in (("A", JOG_A), ("B", JOG_B)):
        x_low, x_up = lo[net], up[net]
        cell.rect("GatPoly", x_low - h, lower.y(POLY_LO), x_low + h, y + h)     # lower gate, up
        cell.rect("GatPoly", x_up - h, y - h, x_low + h, y + h)                 # the jog
        cell.rect("GatPoly", x_up - h, y - h, x_up + h, upper.y(POLY_LO))       # upper gate
    left = up["C"] + h + POLY_TO_ACTIV
    right = cell.width - bridge_edge
    cell.rect("Activ", left, P_Y[1], right, upper.y(P_Y[1]), on=PMOS)


def build_maj(name: str, fingers: int):
    cell = new_cell(name, SITES[fingers])
    lo, up = Row(cell, upper=False), Row(cell, upper=True)
    low, upp, pins = LOWER[fingers], UPPER[fingers], PINS[fingers]

    # ---- lower row: [VSS -CON-] X -CON- VSS -A- m -B- CON
    first = min(low["X"], *low["VSS"])
    strips(lo, first - ACT_EXT, low["CON"] + ACT_EXT, cell.width)
    for side in "np":
        contact(lo, side, low["CON"], "via")
        contact(lo, side, low["X"], "via")
        for x in low["VSS"]:
            contact(lo, side, x, "rail")
    for x in low["INV"]:                             # the inverter, its pad(s) on T1
        gate(lo, x)
        pad(lo, x, T1)
    riser(lo, low["CON"], N_VIA, P_VIA)              # CON: Metal2 over its contacts, T1 on
    row_via(lo, low["CON"], T1)
    track(lo, T1, low["CON"], min(low["INV"]))
    # X: Metal2 over its contacts is the pin (its vias on the pin grid, over the contacts' Metal1)
    for y in (N_VIA, P_VIA):
        row_via(lo, pins["X"], y)
    riser(lo, pins["X"], N_VIA, P_VIA, pin="X")

    # ---- upper row: [VDD] n2 -A- VSS -B- n2 -C- CON
    strips(up, upp["n2"][0] - ACT_EXT, upp["CON"] + ACT_EXT, cell.width,
           p_break=None if upp["VDD"] is None else upp["VDD"] + ACT_EXT)
    if upp["VDD"] is not None:
        contact(up, "p", upp["VDD"], "rail")
    for side in "np":
        contact(up, side, upp["CON"], "via")
        contact(up, side, upp["VSS"], "rail")
    riser(up, upp["CON"], N_VIA, P_VIA)
    for x in upp["n2"]:                              # n2 on a Metal2 lane over the NMOS contacts,
        contact(up, "n", x, "via")                   # p2 on T2
        contact(up, "p", x, "stub")
    up.rect("Metal2", upp["n2"][0] - 0.10, N_VIA - 0.10, upp["n2"][1] + 0.10, N_VIA + 0.10)
    track(up, T2, *upp["n2"])
    gate(up, upp["C"])
    for net, y in (("A", T0), ("B", T1), ("C", T0)):  # each input: a pad, Metal1 to its pin
        pad(up, upp[net], y)
        track(up, y, upp[net], pins[net])
        row_via(up, pins[net], y)
        up.pin(net, "Metal2", pins[net] - 0.10, PIN_SPAN[0], pins[net] + 0.10, PIN_SPAN[1])

    crossings(cell, lo, up, low, upp, BRIDGE_EDGE[fingers])
    substrate_ties(cell)
    nwell_tie(cell, *ntap_span(fingers, cell.width, upp))
    return cell


def build():
    return [build_maj("knurl_maj3_1", 1), build_maj("knurl_maj3_2", 2)]
