"""Reference layouts of knurl_fa_1 and knurl_fa_2: the 28-transistor mirror full adder.

Lower row: the mirror carry stage (CON = not carry) and the output inverter CO = not CON.
Upper row: the mirror sum stage (SN = not sum, using CON) and the output inverter S = not SN.
Both outputs are inverted-and-restored: each stage computes the complement, an inverter drives
the pin. Each strip is one Euler path of its mirror network,
    lower  n2 -A- VSS -B- n2 -CI- CON -A- m -B- VSS -CON- CO          (PMOS: p2, VDD, mp)
    upper  VSS -A- n3 -B- VSS -CI- x -B- y -A- SN -CON- n3 -CI- VSS -SN- S     (p3, VDD, ...)
its columns at the rule pitch: contact to gate 0.26 (Cnt.f 0.11), gate to gate over a series
node 0.40 (room for a poly pad beside the next gate, Gat.b). Columns (x, um):
    upper  VSS .485  A .745  n3 1.005  B 1.265  VSS 1.525  CI 1.785  B 2.185  A 2.585
           SN 2.845  CON 3.105  n3 3.365  CI 3.625  VSS 3.885  SN 4.145  S 4.405
    lower  n2 .485  A .745  VSS 1.005  B 1.265  n2 1.525  CI 1.785  CON 2.185  A 2.585
           B 3.05  VSS 3.31  CON 3.58  CO 3.84
Every gate stays at least 0.745 from the cell's edges, as drawn (the pSD Magic grows 0.30 around
a PFET gate lies inside the frame's kit pSD over the PMOS zones, docs/frame.md, which a kit
neighbour's merges with): 11 sites; _2 adds
a second finger to each output inverter (CON at 4.10 and VSS 4.36 below, SN at 4.665 and VSS
4.925 above), 12 sites.

Nothing but poly crosses the VDD rail: the stock power grid lands a via stack with its Metal2
on every rail line at any x, so no Metal2 comes within 0.355 of one (knurl.frame.PDN_KEEPOUT).
The rows are ordered so that a lower and an upper gate of one net share a column, whose poly
simply runs on through the gap between the two PMOS strips: A at x .745 and 2.585, B at 1.265,
CI at 1.785. CON leaves the lower row on its inverter's gate (x 3.58) and reaches the upper CON
gate (3.105) by a poly jog under the VDD rail, 0.235 from the gate ends of both rows. So both
upper A gates hang on the lower A net, and the upper row joins only its second B gate (2.185)
and its second CI gate (3.625) to the crossing columns.

Wiring (Metal1 tracks T0 1.26, T1 1.68, T2 2.10 between the strips, in row coordinates; Metal2
inside a row only, as lanes over the contact rows and risers):
    lower  n2 / p2    Metal2 lanes over the NMOS / PMOS contacts
           A          T0 from gate to gate; the pin, Metal2 at x 1.44
           B          T1 from gate to gate; the pin, Metal2 at x 2.88
           CON        a Metal2 riser on its contacts (x 2.185), then T2 to the inverter's gate
           CO         the Metal2 riser on the inverter's contacts is the pin (x 3.84)
    upper  n3 / p3    Metal2 lanes over the NMOS / PMOS contacts
           B          T1 from gate to gate
           CI         pads on T0, a Metal2 lane over them; the pin, Metal2 at x 2.40
           SN         Metal1 from its NMOS to its PMOS contact (x 2.845), then T1 to the
                      inverter's gate (_2: its second gate by a poly bar on T1)
           S          the Metal2 riser on the inverter's contacts (x 4.405), widened over the
                      pin grid line at 4.32: the pin
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, ROW, Row, new_cell, nwell_tie, substrate_ties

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
POLY_LO, POLY_HI = N_Y[0] - GATE_END, P_Y[1] + GATE_END     # a gate that stays in its row
JOG = (ROW - L / 2, ROW + L / 2)             # the CON jog: 0.235 from both rows' gate ends
# the ties (knurl.frame.substrate_ties, nwell_tie): the NMOS of both rows reach both VSS rails, so
# the cell ties them to the substrate; its NWell tie runs from pSD.d (0.03) right of the last pSD
# under the rail to the right side, where a neighbour's tie merges with it. That pSD is Magic's,
# grown around the PFET gates beside the CON jog (measured in the GDS: it ends at 3.945 in _1, at
# 4.465 in _2, whose second CO finger stands at 4.10)
NTAP_X0 = {1: 3.975, 2: 4.495}

# pins, each a Metal2 line on the pin grid (x = 0.48 k): A, B, CO in the lower row, CI, S in
# the upper one (S on its riser, widened over the grid line)
PIN_A, PIN_B, PIN_CI, PIN_CO, PIN_S = 1.44, 2.88, 2.40, 3.84, 4.32
PIN_TOP = T2 + 0.31          # an input pin's top: 0.31 below the lane over the PMOS contacts

# -- the columns: (x, kind, net); "c" a contact column (n2 means n2 below / p2 above, and
# likewise n3; VSS means VSS below / VDD above), "g" a gate column. Every gate stays at least
# 0.745 from the cell's edges, as drawn (a PFET gate's pSD lies inside the frame's kit pSD over
# the PMOS zones: docs/frame.md) ----------------------------------------------------------
UPPER = [(0.485, "c", "VSS"), (0.745, "g", "A"), (1.005, "c", "n3"), (1.265, "g", "B"),
         (1.525, "c", "VSS"), (1.785, "g", "CI"), (2.185, "g", "B"), (2.585, "g", "A"),
         (2.845, "c", "SN"), (3.105, "g", "CON"), (3.365, "c", "n3"), (3.625, "g", "CI"),
         (3.885, "c", "VSS"), (4.145, "g", "SN"), (4.405, "c", "S")]
LOWER = [(0.485, "c", "n2"), (0.745, "g", "A"), (1.005, "c", "VSS"), (1.265, "g", "B"),
         (1.525, "c", "n2"), (1.785, "g", "CI"), (2.185, "c", "CON"), (2.585, "g", "A"),
         (3.05, "g", "B"), (3.31, "c", "VSS"), (3.58, "g", "CON"), (PIN_CO, "c", "CO")]
# (the lower B gate sits 0.465 from A, not 0.40: their pads, on T0 and T1, then clear each other
# corner to corner by 0.20, Gat.b; the CO contact sits on the pin grid)
# _2: a second finger on each output inverter
UPPER_2 = [(4.665, "g", "SN"), (4.925, "c", "VSS")]
LOWER_2 = [(4.10, "g", "CON"), (4.36, "c", "VSS")]
CON_LOWER, CON_UPPER = 3.58, 3.105           # the two ends of the CON jog
SITES = {1: 11, 2: 12}


def columns(fingers: int) -> tuple[list, list]:
    if fingers == 2:
        return LOWER + LOWER_2, UPPER + UPPER_2
    return list(LOWER), list(UPPER)


# -- drawing helpers --------------------------------------------------------------------------
def via(cell, x: float, y: float):
    """One Via1 (absolute y): Metal1 0.30 x 0.21 (end caps left and right), Metal2 0.20 x 0.30."""
    cell.rect("Via1", x - 0.10, y - 0.10, x + 0.10, y + 0.10)
    cell.rect("Metal1", x - 0.15, y - 0.105, x + 0.15, y + 0.105)
    cell.rect("Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)


def row_via(row: Row, x: float, y: float):
    via(row.cell, x, row.y(y))


def contact(row: Row, side: str, x: float, to: str | None):
    """A diffusion contact column; to = 'rail' (Metal1 to VSS / VDD), 'via' (a Via1 on it) or
    None (its Metal1 only: something else joins it)."""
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


def pad(row: Row, x: float, y: float):
    """A poly contact on a gate column at track y: poly 0.30 square, Metal1 0.26 x 0.16."""
    row.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    row.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, on="GatPoly")
    row.rect("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def track(row: Row, y: float, xa: float, xb: float):
    """Metal1 along a track, 0.15 past the centres it joins."""
    row.rect("Metal1", min(xa, xb) - 0.15, y - 0.08, max(xa, xb) + 0.15, y + 0.08)


def lane(row: Row, y: float, xa: float, xb: float):
    """Horizontal Metal2 joining two vias (row y)."""
    row.rect("Metal2", min(xa, xb) - 0.10, y - 0.10, max(xa, xb) + 0.10, y + 0.10)


def riser(row: Row, x: float, ya: float, yb: float, pin: str | None = None):
    """Vertical Metal2 over two vias at row y ya and yb (their end caps included)."""
    a, b = min(ya, yb) - 0.15, max(ya, yb) + 0.15
    if pin:
        row.pin(pin, "Metal2", x - 0.10, a, x + 0.10, b)
    else:
        row.rect("Metal2", x - 0.10, a, x + 0.10, b)


def pin_line(row: Row, name: str, x: float, y_via: float, ya: float, yb: float):
    """A Metal2 pin on the pin grid (x = 0.48 k) from row y ya to yb (at least 0.80: a stock
    Metal3 track then always crosses it with room for a Via2), on a Via1 at (x, y_via)."""
    if y_via is not None:
        row_via(row, x, y_via)
    row.pin(name, "Metal2", x - 0.10, ya, x + 0.10, yb)


# -- the cell -----------------------------------------------------------------------------------
def draw_strips(row: Row, cols: list, width: float):
    contacts = [x for x, kind, _ in cols if kind == "c"]
    row.rect("Activ", min(contacts) - 0.15, N_Y[0], max(contacts) + 0.15, N_Y[1], on=NMOS)
    # PMOS Activ from keep-out to keep-out: its grown pSD meets the neighbour's (frame rule)
    row.rect("Activ", EDGE_KEEPOUT, P_Y[0], width - EDGE_KEEPOUT, P_Y[1], on=PMOS)


def draw_contacts(row: Row, cols: list, routed: dict):
    """routed: net -> how its contacts are joined ('via' or None); VSS / VDD go to the rails."""
    for x, kind, net in cols:
        if kind != "c":
            continue
        if net == "VSS":
            contact(row, "n", x, "rail")
            contact(row, "p", x, "rail")
        else:
            contact(row, "n", x, routed[net])
            contact(row, "p", x, routed[net])


def draw_gates(cell, lower: list, upper: list):
    """Every gate column: one poly line from the lower NMOS to the upper NMOS where a lower and
    an upper gate of one net share the x (it crosses under VDD in the gap between the PMOS
    strips), else a line within its row; and the CON jog."""
    h = L / 2
    low, up = Row(cell, upper=False), Row(cell, upper=True)
    upper_gates = {x: net for x, kind, net in upper if kind == "g"}
    lower_gates = {x: net for x, kind, net in lower if kind == "g"}
    crossing = {x for x, net in lower_gates.items() if upper_gates.get(x) == net}
    for x in sorted(crossing):
        cell.rect("GatPoly", x - h, POLY_LO, x + h, HEIGHT - POLY_LO)
    for row, gates in ((low, lower_gates), (up, upper_gates)):
        for x in gates:
            if x not in crossing:
                row.rect("GatPoly", x - h, POLY_LO, x + h, POLY_HI)
    # CON: the lower inverter's gate runs up to the jog, the upper CON gate down to it
    cell.rect("GatPoly", CON_LOWER - h, POLY_HI, CON_LOWER + h, JOG[1])
    cell.rect("GatPoly", CON_UPPER - h, JOG[0], CON_UPPER + h, HEIGHT - POLY_HI)
    cell.rect("GatPoly", CON_UPPER - h, JOG[0], CON_LOWER + h, JOG[1])


def xs(cols: list, kind: str, net: str) -> list:
    """The x of every column of that kind and net, left to right."""
    return [x for x, k, n in cols if k == kind and n == net]


def build_fa(name: str, fingers: int):
    lower, upper = columns(fingers)
    cell = new_cell(name, SITES[fingers])
    low, up = Row(cell, upper=False), Row(cell, upper=True)
    draw_strips(low, lower, cell.width)
    draw_strips(up, upper, cell.width)
    draw_contacts(low, lower, {"n2": "via", "CON": "via", "CO": "via"})
    draw_contacts(up, upper, {"n3": "via", "SN": None, "S": "via"})
    draw_gates(cell, lower, upper)

    # lower row --------------------------------------------------------------------------------
    n2 = xs(lower, "c", "n2")
    lane(low, N_VIA, n2[0], n2[-1])                  # n2 and p2: lanes over the contacts
    lane(low, P_VIA, n2[0], n2[-1])
    a = xs(lower, "g", "A")                          # A: T0, the pin
    for x in a:
        pad(low, x, T0)
    track(low, T0, a[0], a[-1])
    pin_line(low, "A", PIN_A, T0, T0 - 0.15, PIN_TOP)
    b = xs(lower, "g", "B")                          # B: T1, the pin
    for x in b:
        pad(low, x, T1)
    track(low, T1, b[0], b[-1])
    pin_line(low, "B", PIN_B, T1, T0 - 0.31, PIN_TOP)
    con = xs(lower, "c", "CON")[0]                   # CON: a riser on its contacts, T2 to its gate
    riser(low, con, N_VIA, P_VIA)
    row_via(low, con, T2)
    pad(low, CON_LOWER, T2)
    track(low, T2, con, CON_LOWER)
    co = xs(lower, "c", "CO")[0]                     # CO: the riser on its contacts (on the pin
                                                     # grid) is the pin
    riser(low, co, N_VIA, P_VIA, pin="CO")
    con_gates = xs(lower, "g", "CON")
    if len(con_gates) > 1:                           # _2: the second CON gate, by a poly bar
        low.rect("GatPoly", con_gates[0], T2 - L / 2, con_gates[-1] + L / 2, T2 + L / 2)

    # upper row --------------------------------------------------------------------------------
    n3 = xs(upper, "c", "n3")
    lane(up, N_VIA, n3[0], n3[-1])                   # n3 and p3: lanes over the contacts
    lane(up, P_VIA, n3[0], n3[-1])
    b = xs(upper, "g", "B")                          # B: T1
    for x in b:
        pad(up, x, T1)
    track(up, T1, b[0], b[-1])
    # CI: pads on T0 and a Metal2 lane over them; the first pad sits 0.05 left of its gate, so
    # it clears the B pad on T1 beside it by 0.19 (Gat.b)
    ci = xs(upper, "g", "CI")
    ci_pads = [ci[0] - 0.05] + ci[1:]
    for x, at in zip(ci, ci_pads):
        pad(up, at, T0)
        if at != x:
            up.rect("GatPoly", min(x, at) - L / 2, T0 - L / 2, max(x, at) + L / 2, T0 + L / 2)
        track(up, T0, at - 0.15, at + 0.15)          # Metal1 enough for M1.d's area
        row_via(up, at, T0)
    lane(up, T0, ci_pads[0], ci_pads[-1])
    pin_line(up, "CI", PIN_CI, None, T0 - 0.15, PIN_TOP)
    sn = xs(upper, "c", "SN")[0]                     # SN: Metal1 from its NMOS to its PMOS contact,
    sn_gates = xs(upper, "g", "SN")                  # then T1 to the inverter's gate
    up.rect("Metal1", sn - 0.08, N_VIA, sn + 0.08, P_VIA)
    pad(up, sn_gates[0], T1)
    track(up, T1, sn, sn_gates[0])
    if len(sn_gates) > 1:                            # _2: the second SN gate, by a poly bar
        up.rect("GatPoly", sn_gates[0], T1 - L / 2, sn_gates[-1] + L / 2, T1 + L / 2)
    s = xs(upper, "c", "S")[0]                       # S: the riser on its contacts, widened over
    up.pin("S", "Metal2", min(s, PIN_S) - 0.10, N_VIA - 0.15,     # the pin grid line
           max(s, PIN_S) + 0.10, P_VIA + 0.15)
    substrate_ties(cell)
    nwell_tie(cell, NTAP_X0[fingers], cell.width)
    return cell


def build():
    return [build_fa("knurl_fa_1", 1), build_fa("knurl_fa_2", 2)]
