"""Drawing helpers shared by the restoring reference cells (labs 08, 09, 10).

Each row of the double-height frame holds one NMOS strip and one PMOS strip with vertical gate
columns crossing both. Between the strips lie three Metal1 routing tracks, all on the Metal1 pin
grid (y = 0.42 k), so a pin can be a piece of a track:

    lower row (the upper row is the same drawing flipped, frame.Row):
      VSS rail  y = 0
      NMOS Activ  y 0.48 .. 1.04 (W = 0.56)     contacts: 1 cut centred at 0.76
                  (0.48: 0.30 from the pSD of a kit cell's substrate tie in the row below, pSD.j)
      T0 = 1.26   T1 = 1.68   T2 = 2.10          Metal1 tracks (gate contacts land on them)
      PMOS Activ  y 2.34 .. 3.30 (W = 0.96)     contacts: 2 cuts centred at 2.82
      VDD rail  y = 3.78

A diffusion contact reaches a track with a Metal1 stub (NMOS to T0, PMOS to T2, the nearest) or
with a Metal2 riser (via on the contact, via on the track). A gate column carries its poly contact
on one track; a split column (a transmission gate: NMOS and PMOS gates on different nets) has the
NMOS poly end on T0 and the PMOS poly on T2. Inputs used in both rows run as vertical Metal2
lines on the pin grid (x = 0.48 k). Columns: contact to gate at least 0.255 um (Cnt.f), gate to
gate at least 0.40 (a poly pad 0.30 wide beside the next gate's poly, Gat.b).
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, ROW, Row

L = 0.13
N_Y = (0.48, 1.04)
P_Y = (2.34, 3.30)
N_CY = 0.72          # the Via1 landing on an NMOS contact (the cut is centred at 0.76)
P_CY = 2.82
TRACK = (1.26, 1.68, 2.10)
ACT_EXT = 0.15          # Activ past a contact column's centre (0.08 + Cnt.c 0.07)


def ay(row: Row, y: float) -> float:
    """Absolute y of a lower-row y in this row."""
    return row.y(y)


def strip(row: Row, side: str, x0: float, x1: float):
    dev, (y0, y1) = (NMOS, N_Y) if side == "n" else (PMOS, P_Y)
    row.rect("Activ", x0, y0, x1, y1, on=dev)


def pstrip_full(row: Row):
    """PMOS Activ from keep-out to keep-out (its grown pSD meets the neighbour's, frame rule)."""
    strip(row, "p", EDGE_KEEPOUT, row.cell.width - EDGE_KEEPOUT)


def _pc(row: Row, x: float, y: float):
    row.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    row.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, on="GatPoly")
    row.rect("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def gate(row: Row, x: float, pc: int | None = None, npc: bool = False, ppc: bool = False):
    """A shared gate column with its poly contact on track `pc`; or a split column
    (npc / ppc: the NMOS gate with a contact on T0, the PMOS gate with one on T2)."""
    h = L / 2
    if pc is not None:
        row.rect("GatPoly", x - h, N_Y[0] - 0.18, x + h, P_Y[1] + 0.18)
        _pc(row, x, TRACK[pc])
        return
    if npc:
        row.rect("GatPoly", x - h, N_Y[0] - 0.18, x + h, TRACK[0])
        _pc(row, x, TRACK[0])
    if ppc:
        row.rect("GatPoly", x - h, TRACK[2], x + h, P_Y[1] + 0.18)
        _pc(row, x, TRACK[2])


def contact(row: Row, side: str, x: float, to=None):
    """A diffusion contact column; to = 'rail' (VSS or VDD by Metal1), 'stub' (Metal1 to the
    nearest track), 'via' (a Via1 on it, for a Metal2 riser or strip route) or None."""
    if side == "n":
        # one cut 0.68 .. 0.84; Metal1 0.26 x 0.36 (end caps left and right, area over M1.d),
        # keeping M1.b (0.18) from the rail below and from a via pad on T0 above
        row.rect("Cont", x - 0.08, 0.68, x + 0.08, 0.84, on=NMOS)
        row.rect("Metal1", x - 0.13, 0.58, x + 0.13, 0.94)
        cy = N_CY
        if to == "rail":
            row.rect("Metal1", x - 0.08, 0.0, x + 0.08, cy)
        elif to == "stub":
            row.rect("Metal1", x - 0.08, cy, x + 0.08, TRACK[0] + 0.08)
    else:
        row.contact(PMOS, x, P_Y[0] + 0.07, P_Y[1] - 0.07)
        cy = P_CY
        if to == "rail":
            row.rect("Metal1", x - 0.08, cy, x + 0.08, ROW)
        elif to == "stub":
            row.rect("Metal1", x - 0.08, TRACK[2] - 0.08, x + 0.08, cy)
    if to == "via":
        via(row.cell, x, row.y(cy))


def via(cell, x: float, y: float):
    """One Via1 (absolute coordinates): Metal1 0.30 x 0.21 (end caps left and right),
    Metal2 0.20 x 0.30 (end caps up and down)."""
    cell.rect("Via1", x - 0.10, y - 0.10, x + 0.10, y + 0.10)
    cell.rect("Metal1", x - 0.15, y - 0.105, x + 0.15, y + 0.105)
    cell.rect("Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)


def track(row: Row, t: int, x0: float, x1: float, pin: str | None = None):
    """Metal1 on track t from x0 to x1 (centres of what it joins; it runs 0.15 past them)."""
    a, b = min(x0, x1) - 0.15, max(x0, x1) + 0.15
    y = TRACK[t]
    if pin:
        row.pin(pin, "Metal1", a, y - 0.08, b, y + 0.08)
    else:
        row.rect("Metal1", a, y - 0.08, b, y + 0.08)


def track_via(row: Row, t: int, x: float):
    via(row.cell, x, row.y(TRACK[t]))


def m2v(cell, x: float, ya: float, yb: float, pin: str | None = None):
    """Vertical Metal2 (absolute) joining vias centred at ya and yb."""
    a, b = min(ya, yb) - 0.15, max(ya, yb) + 0.15
    if pin:
        cell.pin(pin, "Metal2", x - 0.10, a, x + 0.10, b)
    else:
        cell.rect("Metal2", x - 0.10, a, x + 0.10, b)


def m2h(cell, y: float, xa: float, xb: float):
    cell.rect("Metal2", min(xa, xb) - 0.15, y - 0.10, max(xa, xb) + 0.15, y + 0.10)


def yabs(row: Row, what: str, t: int | None = None) -> float:
    """Absolute y of a row's NMOS / PMOS contact centre or of track t."""
    return row.y({"n": N_CY, "p": P_CY, "t": TRACK[t] if t is not None else 0}[what])


__all__ = ["HEIGHT"]


# ---------------------------------------------------------------------------------------------
# A grid cell: columns on the 0.48 pitch (a contact or a gate in each), nets routed by a small
# maze router on Metal1 tracks (horizontal) and Metal2 (vertical at every column, horizontal
# only at the contact levels of the strips).
# ---------------------------------------------------------------------------------------------
import heapq
import math

PITCH = 0.48
# routing levels, absolute y: lower NMOS contact, T0, T1, T2, lower PMOS contact,
# upper PMOS contact, upper T2, T1, T0, upper NMOS contact
# (and between the two PMOS contact levels, over the VDD rail, three Metal2-only bus levels)
LEVELS = [N_CY, TRACK[0], TRACK[1], TRACK[2], P_CY, 3.37, 3.78, 4.19,
          HEIGHT - P_CY, HEIGHT - TRACK[2], HEIGHT - TRACK[1], HEIGHT - TRACK[0], HEIGHT - N_CY]
T_LEVELS = {1, 2, 3, 9, 10, 11}
STRIP_LEVELS = {0, 4, 8, 12}
BUS_LEVELS = {5, 6, 7}
CLOSE = {(1, 2), (2, 3), (9, 10), (10, 11)}   # Metal2 pads of different nets too close
RAILS = ("VSS", "VDD")


def _track_level(row: int, t: int) -> int:
    return 1 + t if row == 0 else 11 - t


def _strip_level(row: int, side: str) -> int:
    return {(0, "n"): 0, (0, "p"): 4, (1, "p"): 8, (1, "n"): 12}[(row, side)]


class RouteError(Exception):
    pass


class GridCell:
    """rows: two lists (lower, upper) of columns, column k at x = 0.48 (k + 1):
        ("c", nmos_net, pmos_net)   contacts (None: no diffusion on that side; VSS / VDD: rail)
        ("g", net)                  a shared gate;  ("s", nmos_net, pmos_net)  a split gate
        None                        nothing (a diffusion break)
    """

    def __init__(self, name: str, rows: list, sites: int | None = None):
        from knurl.frame import new_cell
        self.rows = rows
        ncol = max(len(r) for r in rows)
        last_gate = max((k for r in rows for k, c in enumerate(r) if c and c[0] in "gs"), default=0)
        need = max(self.x(last_gate) + 0.745, self.x(ncol - 1) + ACT_EXT + EDGE_KEEPOUT)
        self.sites = sites or math.ceil(need / PITCH - 1e-6)
        self.cell = new_cell(name, self.sites)
        self.owner = {}        # (k, level, layer) -> net
        self.edges = []        # (net, layer, (k, l), (k2, l2))
        self.vias = set()      # (k, level) with a Via1 at a track level
        self.terms = {}        # net -> list of terminals (each a list of (k, level, layer, how))
        self.reserved = {}     # (k, level, layer) -> net
        self.pc_track = {}     # (row, k, side) -> chosen level
        self.contact_how = {}  # (row, k, side) -> "via" | "stub"
        self.ncol = ncol
        self.stub_nodes = set()
        self.cost_m1, self.cost_m2h = 1.0, 1.5
        self._collect()

    @staticmethod
    def x(k: int) -> float:
        return round(PITCH * (k + 1), 3)

    def _collect(self):
        for r, row in enumerate(self.rows):
            for k, col in enumerate(row):
                if col is None:
                    continue
                if col[0] == "c":
                    for side, net in (("n", col[1]), ("p", col[2])):
                        if net is None or net in RAILS:
                            continue
                        sl = _strip_level(r, side)
                        tl = _track_level(r, 0 if side == "n" else 2)
                        self.reserved[(k, sl, 2)] = net
                        self.terms.setdefault(net, []).append(
                            [(k, sl, 2, ("via", r, k, side)), (k, tl, 1, ("stub", r, k, side))])
                elif col[0] == "g":
                    self.terms.setdefault(col[1], []).append(
                        [(k, _track_level(r, t), 1, ("pc", r, k, "g")) for t in (0, 1, 2)])
                else:
                    self.terms.setdefault(col[1], []).append([(k, _track_level(r, 0), 1, ("pc", r, k, "n"))])
                    self.terms.setdefault(col[2], []).append([(k, _track_level(r, 2), 1, ("pc", r, k, "p"))])

    # -- routing (negotiated congestion: nets may share a node at a price that rises until
    #    none does) ----------------------------------------------------------------------------
    def _allowed(self, net, k, l, layer) -> bool:
        if not (0 <= k < self.ncol and 0 <= l < len(LEVELS)):
            return False
        if layer == 1 and l not in T_LEVELS:
            return False
        return self.reserved.get((k, l, layer), net) == net

    def _free(self, net, k, l, layer) -> bool:
        """After routing: the node is allowed and unused by any other net."""
        if not self._allowed(net, k, l, layer) or self.owner.get((k, l, layer), net) != net:
            return False
        if layer == 2:
            for a, b in CLOSE:
                other = b if l == a else a if l == b else None
                if other is not None and self.owner.get((k, other, 2), net) != net:
                    return False
        return True

    def _others(self, net, state, usage) -> int:
        n = len(usage.get(state, set()) - {net})
        k, l, layer = state
        if layer == 2:
            for a, b in CLOSE:
                other = b if l == a else a if l == b else None
                if other is not None:
                    n += len(usage.get((k, other, 2), set()) - {net})
        return n

    def _moves(self, net, state):
        k, l, layer = state
        out = []
        if layer == 1:
            for dk in (-1, 1):
                out.append(((k + dk, l, 1), self.cost_m1))
            out.append(((k, l, 2), 2.0))
        else:
            for dl in (-1, 1):
                out.append(((k, l + dl, 2), 1.0))
            if l in STRIP_LEVELS or l in BUS_LEVELS:
                for dk in (-1, 1):
                    out.append(((k + dk, l, 2), self.cost_m2h))
            if l in T_LEVELS:
                out.append(((k, l, 1), 2.0))
        return [(st, c) for st, c in out if self._allowed(net, *st)]

    def _cost(self, net, state, base, usage, hist, pres) -> float:
        return (base + hist.get(state, 0.0)) * (1.0 + pres * self._others(net, state, usage))

    def _search(self, net, sources, goals, usage, hist, pres):
        dist, prev, heap = {}, {}, []
        for st, c in sources.items():
            dist[st] = c
            heapq.heappush(heap, (c, st))
        while heap:
            d, st = heapq.heappop(heap)
            if d > dist.get(st, 1e18):
                continue
            if st in goals:
                states = [st]
                while states[-1] in prev:
                    states.append(prev[states[-1]])
                return list(reversed(states))
            for n2, base in self._moves(net, st):
                nd = d + self._cost(net, n2, base, usage, hist, pres)
                if nd < dist.get(n2, 1e18):
                    dist[n2], prev[n2] = nd, st
                    heapq.heappush(heap, (nd, n2))
        return None

    def _route_net(self, net, usage, hist, pres):
        terms = self.terms[net]
        states, edges, attach = set(), [], []

        def options(term):
            return {o[:3]: o for o in term if self._allowed(net, *o[:3])}

        first = options(terms[0])
        sources = {st: self._cost(net, st, 1.0, usage, hist, pres) for st in first}
        for i, term in enumerate(terms[1:]):
            goals = options(term)
            path = self._search(net, sources, goals, usage, hist, pres)
            if path is None:
                raise RouteError(f"{net}: no route to {term[0][3]}")
            if i == 0:
                attach.append(first[path[0]])
            attach.append(goals[path[-1]])
            for x, y in zip(path, path[1:]):
                edges.append((x, y))
            states.update(path)
            sources = {st: 0.0 for st in states}
        return states, edges, attach

    def route(self, order: list, iterations: int = 80):
        usage, hist, result = {}, {}, {}
        nets = [n for n in order if len(self.terms.get(n, [])) >= 2]
        pres = 0.5
        for _ in range(iterations):
            for net in nets:
                if net in result:
                    for st in result[net][0]:
                        usage[st].discard(net)
                result[net] = self._route_net(net, usage, hist, pres)
                for st in result[net][0]:
                    usage.setdefault(st, set()).add(net)
            bad = [st for st, ns in usage.items() if ns and self._others(next(iter(ns)), st, usage) > 0]
            if not bad:
                break
            for st in bad:
                hist[st] = hist.get(st, 0.0) + 1.0
            pres *= 1.4
        else:
            raise RouteError(f"routing did not converge: {len(bad)} shared nodes, e.g. {sorted(bad)[:3]}")
        for net, (states, edges, attach) in result.items():
            for st in states:
                self.owner[st] = net
            for opt in attach:
                self._attach(net, opt)
            for x, y in edges:
                self._add_edge(net, x, y)
        for net, terms in self.terms.items():
            if len(terms) == 1:
                self._attach(net, terms[0][0])
                self.owner[terms[0][0][:3]] = net

    def _attach(self, net, opt):
        k, l, layer, (how, r, kk, side) = opt
        self.owner[(k, l, layer)] = net
        if how == "pc":
            self.pc_track[(r, kk, side)] = l
        else:
            self.contact_how[(r, kk, side)] = how
            if how == "stub":
                self.stub_nodes.add((k, l))

    def _add_edge(self, net, a, b):
        if a[2] != b[2]:
            self.vias.add((a[0], a[1]))
        else:
            self.edges.append((net, a[2], a[:2], b[:2]))

    # -- drawing ------------------------------------------------------------------------------
    def draw(self, pins: dict):
        from knurl.frame import Row
        cell = self.cell
        for r, cols in enumerate(self.rows):
            row = Row(cell, upper=bool(r))
            self._draw_row(row, r, cols)
        # Metal1: pads at every node, rects along the edges
        for (k, l, layer), net in list(self.owner.items()):
            x, y = self.x(k), LEVELS[l]
            if layer == 1:
                cell.rect("Metal1", x - 0.15, y - 0.08, x + 0.15, y + 0.08)
            elif l in T_LEVELS or l in STRIP_LEVELS:
                cell.rect("Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)
        for net, layer, (k1, l1), (k2, l2) in self.edges:
            xa, xb = sorted((self.x(k1), self.x(k2)))
            ya, yb = sorted((LEVELS[l1], LEVELS[l2]))
            if layer == 1:
                cell.rect("Metal1", xa, ya - 0.08, xb, yb + 0.08)
            else:
                w = 0.10
                cell.rect("Metal2", xa - w, ya - w if xa != xb else ya, xb + w, yb + w if xa != xb else yb)
        for k, l in self.vias:
            via(cell, self.x(k), LEVELS[l])
        self._fix_small_m1()
        for name, (layer, where) in pins.items():
            self._pin(name, layer, where)

    def _fix_small_m1(self):
        """A net whose Metal1 on a track is a single node (a gate contact going straight to
        Metal2) is below M1.d (0.09 um2): widen it into a free neighbouring column."""
        for (k, l, layer), net in list(self.owner.items()):
            if layer != 1 or (k, l) in self.stub_nodes:
                continue
            joined = any(e[1] == 1 and (k, l) in (e[2], e[3]) for e in self.edges)
            if joined:
                continue
            for dk in (1, -1):
                if self._free(net, k + dk, l, 1):
                    self.owner[(k + dk, l, 1)] = net
                    xa, xb = sorted((self.x(k), self.x(k) + dk * 0.40))
                    self.cell.rect("Metal1", xa, LEVELS[l] - 0.08, xb, LEVELS[l] + 0.08)
                    break
            else:
                raise RouteError(f"{net}: a lone Metal1 node at column {k} with no room to widen it")

    def _pin(self, name, layer, where):
        cell = self.cell
        if layer == "Metal1":
            l = where
            nodes = sorted(k for (k, ll, la), n in self.owner.items() if n == name and la == 1 and ll == l)
            if not nodes:
                raise RouteError(f"pin {name}: the net has no Metal1 on level {l}")
            y = LEVELS[l]
            cell.pin(name, "Metal1", self.x(nodes[0]) - 0.15, y - 0.08, self.x(nodes[0]) + 0.15, y + 0.08)
        else:
            k = where
            ls = sorted(ll for (kk, ll, la), n in self.owner.items() if n == name and la == 2 and kk == k)
            if not ls:
                raise RouteError(f"pin {name}: the net has no Metal2 in column {k}")
            cell.pin(name, "Metal2", self.x(k) - 0.10, LEVELS[ls[0]] - 0.15, self.x(k) + 0.10, LEVELS[ls[-1]] + 0.15)

    def pin_options(self, name):
        m1 = sorted({ll for (k, ll, la), n in self.owner.items() if n == name and la == 1})
        m2 = sorted({k for (k, ll, la), n in self.owner.items() if n == name and la == 2})
        return {"Metal1 y": [LEVELS[l] for l in m1], "Metal1 levels": m1,
                "Metal2 x": [self.x(k) for k in m2], "Metal2 cols": m2}

    def _draw_row(self, row, r, cols):
        width = self.cell.width
        # strips: runs of columns with diffusion on that side
        for side in "np":
            runs, cur = [], []
            for k, col in enumerate(cols + [None]):
                has = col is not None and (col[0] in "gs" or (col[1] if side == "n" else col[2]) is not None)
                if has:
                    cur.append(k)
                elif cur:
                    runs.append(cur)
                    cur = []
            for i, run in enumerate(runs):
                x0, x1 = self.x(run[0]) - ACT_EXT, self.x(run[-1]) + ACT_EXT
                if side == "p":
                    if i == 0:
                        x0 = EDGE_KEEPOUT
                    if i == len(runs) - 1:
                        x1 = width - EDGE_KEEPOUT
                strip(row, side, x0, x1)
        for k, col in enumerate(cols):
            if col is None:
                continue
            x = self.x(k)
            if col[0] == "c":
                for side, net in (("n", col[1]), ("p", col[2])):
                    if net is None:
                        continue
                    if net in RAILS:
                        contact(row, side, x, "rail")
                    else:
                        how = self.contact_how.get((r, k, side))
                        if how is None:
                            raise RouteError(f"contact {net} in row {r} column {k} was not routed")
                        contact(row, side, x, how)
            elif col[0] == "g":
                l = self.pc_track[(r, k, "g")]
                t = l - 1 if r == 0 else 11 - l
                gate(row, x, pc=t)
            else:
                gate(row, x, npc=True, ppc=True)


def show(g: GridCell) -> str:
    """A text map of the routing (debugging aid): per level, per column, M1/M2 owners."""
    lines = []
    for l in reversed(range(len(LEVELS))):
        cells = []
        for k in range(g.ncol):
            a = g.owner.get((k, l, 1), "")
            b = g.owner.get((k, l, 2), "")
            cells.append(f"{a[:3]:>3}/{b[:3]:<3}")
        lines.append(f"{LEVELS[l]:5.2f} " + " ".join(cells))
    return "\n".join(lines)
