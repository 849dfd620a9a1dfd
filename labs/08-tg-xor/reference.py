"""Reference layouts of knurl_xor2_1 and knurl_xor2_2: transmission-gate XOR, restoring output.

    AN = not A              (inverter, upper row)
    BN = not B              (inverter, lower row)
    Y  = B ? A : AN         (TG1 passes A while B = 1, TG2 passes AN while B = 0: Y = A xnor B)
    X  = not Y = A xor B    (the restoring output inverter, upper row; _2 adds a finger below)

Nothing but poly and P+ diffusion crosses the VDD rail (the stock power grid lands a via stack
with its Metal2 on every rail line at any x, so no Metal2 comes within 0.355 of one:
knurl.frame.PDN_KEEPOUT). The rows are split so that every net used in both is a PMOS gate or a
PMOS source / drain in both:
    upper  A inverter, TG1 (N3 gate B, P3 gate BN, A to Y), the output inverter
    lower  B inverter, TG2 (N4 gate BN, P4 gate B, AN to Y)    [_2: the output's second finger]
Columns (x, um; "|" a diffusion break, "x" a poly line crossing a PMOS strip through its break):
    x      0.48  0.86  1.115  1.37  1.625  1.91   2.195  2.48   2.765  2.88  3.02  3.275
    upper  X     Y     VDD    A     AN   | x B  | Y      B/BN          A
    lower  [X    Y     VDD]       | AN     BN/B   Y    | x BN | BN           B     VDD
           (_1: a VDD-tied PMOS piece only, so the lower PMOS strip reaches the left keep-out)
A split column (N/P) has its NMOS and PMOS gates on different nets. Through the gap between the
two PMOS strips (y 3.30 .. 4.26, under the VDD rail):
    AN, Y   P+ diffusion bridges (P4's AN and Y below, the A inverter's and P3's above)
    B       P4's gate continues up through the upper strip's break and jogs on T1 to N3's gate
    BN      P3's gate continues down through the lower strip's break to a pad on T1, and jogs
            on T1 to N4's gate
    [_2]    the output inverter's two gates share one poly line, X a third bridge at x 0.48
A bridge keeps 0.57 from the cell's edge (BRIDGE_EDGE), which puts the output inverter's gate
at 0.86 rather than 0.745 and everything right of it 0.115 further on.
Wiring, per row (Metal1 tracks T0 1.26, T1 1.68, T2 2.10 between the strips, in lower-row
coordinates; every contact column of a signal joins its NMOS and PMOS contacts by Metal2):
    upper  Y   T0 from the output inverter's pad to the Y column (its Metal2 via on T0)
           A   T2 from the A inverter's pad to the A column, whose Metal2 is the pin (x 2.88)
           X   the X column's Metal2 is the pin (x 0.48)
    lower  B   T2 from P4's pad to the B inverter's pad; the pin, Metal2 at x 3.36
           BN  T1 from the pad on the BN crossing to the BN column
A gate column ("g", net) takes its pad on its net's track in that row (TRACKS), so the damage
test's output inverter reading A instead of Y (tests/test_2_restoring_labs.py) lands on A's track.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, ROW, Row, new_cell, nwell_tie, substrate_ties

SITES = 8
# -- one row, in lower-row coordinates (Row(upper=True) draws the upper row flipped) ---------
L = 0.13                     # gate length
N_Y = (0.48, 1.04)           # NMOS Activ, W 0.56 (0.30 from the rail's pSD strip: pSD.j)
P_Y = (2.34, 3.30)           # PMOS Activ, W 0.96, at the top of the PMOS zone
N_CUT = (0.68, 0.84)         # the NMOS contact's one cut
N_M1 = (0.58, 0.94)          # and its Metal1 (0.26 wide: M1.d's area)
P_CUTS = (P_Y[0] + 0.07, P_Y[1] - 0.07)      # two cuts
N_VIA, P_VIA = 0.72, 2.82    # Via1 on an NMOS / PMOS contact
TRACKS_Y = (1.26, 1.68, 2.10)                # Metal1 tracks T0, T1, T2 (the pin grid, y = 0.42 k)
JOG = 1                      # the track whose level the B and BN poly jogs take
GATE_END = 0.18              # poly past Activ (Gat.c)
ACT_EXT = 0.15               # Activ past a contact column's centre (0.08 + 0.07)
POLY_TO_ACTIV = 0.07         # Gat.d
GAP = (P_Y[1], HEIGHT - P_Y[1])              # between the two PMOS strips, absolute y
# a bridge keeps 0.57 from the cell's edge, as drawn; at least 0.53: beside a mirrored copy's
# bridge (ABUT), the two bridges' grown pSD (0.18) and the frame's kit pSD over the PMOS zones
# (docs/frame.md), which stop 0.36 apart under the rail (y 3.60 .. 3.96), enclose a hole that
# pSD.l wants 0.25 um2, so 0.70 wide (below 0.335 pSD.b too)
BRIDGE_EDGE = 0.57
# the ties (knurl.frame.substrate_ties, nwell_tie): the NMOS of both rows reach both VSS rails, so
# the cell ties them to the substrate; its NWell tie runs from pSD.d (0.03) right of the pSD Magic
# grows (0.30) around the last gate crossing the gap (B/BN at 2.48) to the right side, where a
# neighbour's tie merges with it
NTAP_X0 = round(2.48 + L / 2 + 0.30 + 0.03, 3)

# -- the columns --------------------------------------------------------------------------------
# ("c", nmos_net, pmos_net) contacts (None: no diffusion on that side; VSS / VDD: the rail),
# ("g", net) a gate on both strips, ("s", nmos_net, pmos_net) a split gate,
# ("x", net) a poly line through a break of both strips, None nothing
X_UPPER = (0.48, 0.86, 1.115, 1.37, 1.625, 1.91, 2.195, 2.48, 2.88)
X_LOWER = (0.48, 0.86, 1.115, 1.625, 1.91, 2.195, 2.48, 2.765, 3.02, 3.275)
# net -> the track (index into TRACKS_Y) its pads and Metal1 take, per row (lower, upper)
TRACKS = ({"B": 2, "BN": 1}, {"Y": 0, "A": 2})
# pins: net -> (row, x); a contact column's Metal2 there is the pin, else a Metal2 line from a
# Via1 on the net's track
PINS = {"X": (1, 0.48), "A": (1, 2.88), "B": (0, 3.36)}


def columns(fingers: int) -> list:
    upper = [("c", "X", "X"), ("g", "Y"), ("c", "VSS", "VDD"), ("g", "A"), ("c", "AN", "AN"),
             ("x", "B"), ("c", "Y", "Y"), ("s", "B", "BN"), ("c", "A", "A")]
    if fingers == 2:         # the output's second finger, under the first
        left = [("c", "X", "X"), ("g", "Y"), ("c", "VSS", "VDD")]
    else:                    # a VDD-tied PMOS piece: the strip reaches the left keep-out
        left = [None, None, ("c", None, "VDD")]
    lower = left + [("c", "AN", "AN"), ("s", "BN", "B"), ("c", "Y", "Y"), ("x", "BN"),
                    ("c", "BN", "BN"), ("g", "B"), ("c", "VSS", "VDD")]
    return [lower, upper]


# -- drawing helpers --------------------------------------------------------------------------
def via(cell, x: float, y: float):
    """One Via1 (absolute y): Metal1 0.30 x 0.21 (end caps left and right), Metal2 0.20 x 0.30."""
    cell.rect("Via1", x - 0.10, y - 0.10, x + 0.10, y + 0.10)
    cell.rect("Metal1", x - 0.15, y - 0.105, x + 0.15, y + 0.105)
    cell.rect("Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)


def contact(row: Row, side: str, x: float, net: str):
    """A diffusion contact: a rail net gets its Metal1 to the rail, a signal a Via1."""
    if side == "n":
        row.rect("Cont", x - 0.08, N_CUT[0], x + 0.08, N_CUT[1], on=NMOS)
        row.rect("Metal1", x - 0.13, N_M1[0], x + 0.13, N_M1[1])
        if net == "VSS":
            row.rect("Metal1", x - 0.08, 0.0, x + 0.08, N_VIA)
        else:
            via(row.cell, x, row.y(N_VIA))
    else:
        row.contact(PMOS, x, *P_CUTS)
        if net == "VDD":
            row.rect("Metal1", x - 0.08, P_VIA, x + 0.08, ROW)
        else:
            via(row.cell, x, row.y(P_VIA))


def pad(row: Row, x: float, y: float):
    """A poly contact at track y: poly 0.30 square, Metal1 0.26 x 0.16."""
    row.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    row.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, on="GatPoly")
    row.rect("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def poly(cell, x: float, ya: float, yb: float):
    """A vertical gate-length poly line at x (absolute y)."""
    cell.rect("GatPoly", x - L / 2, min(ya, yb), x + L / 2, max(ya, yb))


def has_diffusion(col, side: str) -> bool:
    if col is None or col[0] == "x":
        return False
    if col[0] in "gs":
        return True
    return (col[1] if side == "n" else col[2]) is not None


class Xor:
    """The two rows of one cell: columns, positions, and what each net has drawn where."""

    def __init__(self, name: str, fingers: int):
        self.cell = new_cell(name, SITES)
        self.rows = [Row(self.cell, upper=False), Row(self.cell, upper=True)]
        self.cols = [list(zip(xs, cols)) for xs, cols in zip((X_LOWER, X_UPPER), columns(fingers))]
        self.points = [{}, {}]      # per row: net -> x of its pads and vias on its track
        self.pins_drawn = set()

    def track(self, r: int, net: str) -> float:
        return TRACKS_Y[TRACKS[r][net]]

    def on_track(self, r: int, net: str, x: float):
        self.points[r].setdefault(net, []).append(x)

    def column(self, r: int, x: float):
        """The column at x in row r (None if there is none)."""
        return next((col for cx, col in self.cols[r] if abs(cx - x) < 1e-6), None)

    def find(self, r: int, kind: str, net: str) -> float:
        """x of the column of this kind in row r whose (NMOS) net is net."""
        for x, col in self.cols[r]:
            if col and col[0] == kind and col[1] == net:
                return x
        raise AssertionError(f"no ({kind!r}, {net!r}) column in row {r}")

    # -- diffusion ------------------------------------------------------------------------------
    def strips(self, r: int):
        row, width = self.rows[r], self.cell.width
        for side, dev, (y0, y1) in (("n", NMOS, N_Y), ("p", PMOS, P_Y)):
            # a piece runs over consecutive columns with diffusion; two contact columns side
            # by side (no gate between) are two pieces
            pieces, run, last = [], [], None
            for x, col in self.cols[r] + [(None, None)]:
                if run and (not has_diffusion(col, side) or (col[0] == "c" and last[0] == "c")):
                    pieces.append(run)
                    run = []
                if has_diffusion(col, side):
                    run.append(x)
                    last = col
            for i, run in enumerate(pieces):
                x0, x1 = run[0] - ACT_EXT, run[-1] + ACT_EXT
                if side == "p":          # the PMOS strip from keep-out to keep-out (frame rule)
                    x0 = EDGE_KEEPOUT if i == 0 else x0
                    x1 = width - EDGE_KEEPOUT if i == len(pieces) - 1 else x1
                row.rect("Activ", x0, y0, x1, y1, on=dev)

    def contacts(self, r: int):
        row = self.rows[r]
        for x, col in self.cols[r]:
            if not col or col[0] != "c":
                continue
            for side, net in (("n", col[1]), ("p", col[2])):
                if net is not None:
                    contact(row, side, x, net)
            net = col[1]
            if net not in (None, "VSS") and net == col[2]:
                # a signal column: Metal2 from the NMOS via to the PMOS via (the pin if planned)
                a, b = sorted((row.y(N_VIA), row.y(P_VIA)))
                box = (x - 0.10, a - 0.15, x + 0.10, b + 0.15)
                if PINS.get(net) == (r, x):
                    self.cell.pin(net, "Metal2", *box)
                    self.pins_drawn.add(net)
                else:
                    self.cell.rect("Metal2", *box)
                if net in TRACKS[r]:
                    via(self.cell, x, row.y(self.track(r, net)))
                    self.on_track(r, net, x)

    def bridges(self):
        """P+ diffusion through the gap where both rows hold a PMOS contact of one signal net,
        kept Gat.d from every poly line or gate end in the gap."""
        lower = {x: col[2] for x, col in self.cols[0] if col and col[0] == "c"}
        upper = {x: col[2] for x, col in self.cols[1] if col and col[0] == "c"}
        polys = [x for r in (0, 1) for x, col in self.cols[r] if col and col[0] in "gsx"]
        for x, net in lower.items():
            if net in (None, "VDD") or upper.get(x) != net:
                continue
            left = max([BRIDGE_EDGE] + [p + L / 2 + POLY_TO_ACTIV for p in polys if p < x])
            right = min([self.cell.width - BRIDGE_EDGE] + [p - L / 2 - POLY_TO_ACTIV for p in polys if p > x])
            assert right - left >= 0.15, f"no room for the {net} bridge at x {x}"
            self.cell.rect("Activ", left, GAP[0], right, GAP[1], on=PMOS)

    # -- gates --------------------------------------------------------------------------------
    def gates(self, r: int):
        row, other = self.rows[r], 1 - r
        lo, hi = N_Y[0] - GATE_END, P_Y[1] + GATE_END
        for x, col in self.cols[r]:
            if not col or col[0] not in "gsx":
                continue
            if col[0] == "g":
                net = col[1]
                if self.column(other, x) == col:        # one line through both rows
                    if r == 0:
                        poly(self.cell, x, lo, HEIGHT - lo)
                else:
                    poly(self.cell, x, row.y(lo), row.y(hi))
                if net in TRACKS[r]:
                    pad(row, x, self.track(r, net))
                    self.on_track(r, net, x)
            elif col[0] == "s":
                nnet, pnet = col[1], col[2]
                # NMOS gate: from below its strip up to the jog from its net's crossing
                self.find(r, "x", nnet)
                poly(self.cell, x, row.y(lo), row.y(TRACKS_Y[JOG] + L / 2))
                # PMOS gate: on through the gap and the other row's strip break (its crossing
                # column) to that row's jog level; with a pad on T2 here if its net has a track
                assert self.column(other, x) == ("x", pnet), f"{pnet}: no crossing across x {x}"
                near = self.track(r, pnet) if pnet in TRACKS[r] else P_Y[0] - GATE_END
                poly(self.cell, x, row.y(near), self.rows[other].y(TRACKS_Y[JOG] - L / 2))
                if pnet in TRACKS[r]:
                    assert TRACKS[r][pnet] == 2, "a split column's PMOS pad sits on T2"
                    pad(row, x, self.track(r, pnet))
                    self.on_track(r, pnet, x)
            else:
                # a crossing: its vertical line is the other row's split gate (drawn there);
                # here the jog on T1 to the NMOS gate of its net, and a pad if the net has T1
                net = col[1]
                y = TRACKS_Y[JOG]
                a, b = sorted((x, self.find(r, "s", net)))
                row.rect("GatPoly", a - L / 2, y - L / 2, b + L / 2, y + L / 2)
                if net in TRACKS[r]:
                    assert TRACKS[r][net] == JOG, f"{net}: its pad on the crossing sits on T1"
                    pad(row, x, y)
                    self.on_track(r, net, x)

    # -- Metal1 and pins ----------------------------------------------------------------------
    def tracks_and_pins(self):
        for net, (r, x) in PINS.items():
            if net in self.pins_drawn:
                continue            # a contact column's Metal2 is the pin
            # a Metal2 pin on the pin grid, from a Via1 on the net's track
            row, y = self.rows[r], self.track(r, net)
            via(self.cell, x, row.y(y))
            a, b = sorted((row.y(TRACKS_Y[0] - 0.15), row.y(TRACKS_Y[2] + 0.15)))
            self.cell.pin(net, "Metal2", x - 0.10, a, x + 0.10, b)
            self.on_track(r, net, x)
        for r, points in enumerate(self.points):
            for net, xs in points.items():
                y = self.track(r, net)
                self.rows[r].rect("Metal1", min(xs) - 0.15, y - 0.08, max(xs) + 0.15, y + 0.08)

    def draw(self):
        for r in (0, 1):
            self.strips(r)
            self.contacts(r)
            self.gates(r)
        self.bridges()
        self.tracks_and_pins()
        substrate_ties(self.cell)
        nwell_tie(self.cell, NTAP_X0, self.cell.width)
        return self


def build_xor(name: str, fingers: int):
    return Xor(name, fingers).draw()


def build():
    return [build_xor("knurl_xor2_1", 1).cell, build_xor("knurl_xor2_2", 2).cell]
