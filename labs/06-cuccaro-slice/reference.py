"""Reference layouts of lab 06: knurl_maj (the majority "do" block), knurl_uma (the unmajority
"undo" block) and knurl_cuccaro_slice (one do-undo slice of a ripple-carry adder).

All three are dual-line transmission-gate (TG) networks on one drawing grid:

  * positions k = 0 .. K-1 at x = 0.48 (k + 1): the Metal2 tracks; the cell is K + 1 sites wide;
  * each row (the upper one mirrored) holds chains of TGs: contact columns and gate columns
    alternate; the NMOS strip and the PMOS strip carry the same diffusion nets, and every
    contact column joins its NMOS and PMOS contact with Metal2;
  * a gate column's NMOS and PMOS gates take opposite lines of one control pair (X, XN). Their
    poly pads land on three Metal1 channel tracks between the strips, L1 = X, L2 = XN, L3 = X,
    so that the NMOS pad always sits below the PMOS pad (a TG passing on X = 1 puts its NMOS pad
    on L1 and its PMOS pad on L2, a TG passing on X = 0 uses L2 and L3);
  * horizontal Metal1 tracks per row: B (by VSS), L1, L2, L3, T (by VDD); Metal2 runs vertically
    on any track inside its row, and horizontally beside the B and T lines. Nothing is routed
    over the VDD rail: the stock platform's power grid lands its via stacks there (Metal2 stays
    0.355 um from a rail line, knurl.frame.PDN_KEEPOUT);
  * a net both rows need crosses under the rail on one of the cell's crossings (`Crossing`): a
    PMOS gate's poly run on into the other row, GatPoly in a column free of Activ (a poly
    contact in each row), or P+ Activ from one row's PMOS diffusion to the other's; where the
    two columns differ it jogs along the rail on one of three tracks (JOG_TRACKS).

The wires in each row are found by a small negotiated-congestion maze router on that grid
(`Router`): every contact column, poly pad and edge line of a net is a terminal, a crossing's two
ends one terminal; nets may share a grid node at a price that grows until every node carries one
net. It is deterministic (no hash order is used), so the pins below are fixed.

Gate notation in the chains: (X, 1) passes while X = 1 (NMOS gate X, PMOS gate XN), (X, 0)
passes while X = 0 (NMOS gate XN, PMOS gate X), (X, INV) is a clocked inverter column (NMOS and
PMOS both gated by X). A contact "N/M" is a split column: the NMOS contact on net N, the PMOS
contact on net M, not joined.
"""
import heapq

from knurl.frame import EDGE_KEEPOUT, HEIGHT, LV, PMOS_PSD_Y, Row, new_cell

# -- the grid ---------------------------------------------------------------------------
PITCH = 0.48
W = 0.40                        # every transistor: W 0.40, L 0.13 (one contact cut per column)
L = 0.13
YC_N, YC_P = 0.99, 2.79         # strip centres, lower-row coordinates
N_ACT = (YC_N - W / 2, YC_N + W / 2)      # 0.79 .. 1.19, inside the frame's NMOS zone
P_ACT = (YC_P - W / 2, YC_P + W / 2)      # 2.59 .. 2.99, inside the frame's PMOS zone
ENDCAP = 0.18                   # gate poly past Activ
LOWER_Y = [0.55, 1.41, 1.89, 2.37, 3.23]  # B, L1, L2, L3, T (B and T 0.22 from the wide rails)
# t = 0 .. 10: the lower row's five lines, the VDD rail line (t = 5, H: no routing there, the
# rail's Metal1 and the platform's via landings over it), the upper row's five mirrored
TRACK_Y = LOWER_Y + [3.78] + [round(HEIGHT - y, 3) for y in reversed(LOWER_Y)]
H = 5
NT = len(TRACK_Y)
ROW_TRACKS = {False: {"B": 0, "L1": 1, "L2": 2, "L3": 3, "T": 4},
              True: {"B": 10, "L1": 9, "L2": 8, "L3": 7, "T": 6}}
# Metal2 may run horizontally beside the B and T lines, drawn at these y (clear of the contact
# columns' Metal2 by 0.23)
M2H_Y = {0: 0.50, 4: 3.27, 6: 4.29, 10: 7.06}
LINE_H = 0.22                   # Metal1 track width (encloses a Via1 cut by 0.015)
PAD_W = 0.30                    # Metal1 around a node (Via1 end cap 0.055)
TALL_PAD = 0.32                 # a lone node's Metal1 where its track has no room: 0.096 um2 (M1.d
                                # 0.09), 0.21 from the next track's line (M1.b 0.18)
M2_W = 0.20
VIA = 0.20                      # Magic's via1 box for one 0.19 cut
M2_NEAR = 0.51                  # two nets' Metal2 pads on one track closer than this: too close
INF = float("inf")
INV = "inv"                     # a gate column whose NMOS and PMOS take the same line (an inverter)
# a split contact column ("PCN/PC": NMOS contact on one net, PMOS contact on another): its two
# Metal2 pieces reach the L1 and the L3 track, 0.66 apart
SPLIT_M2 = (LOWER_Y[1] + 0.15, LOWER_Y[3] - 0.15)
COMP = {"P": "PN", "PN": "P", "B": "BN", "BN": "B", "A": "AN", "AN": "A"}
# Under the VDD rail (cell coordinates): the lower gates' end caps stop at 3.17, the upper ones'
# start at 4.39. A crossing that jogs runs along one of three tracks between them, 0.36 apart:
# GatPoly 0.13 high (the outer tracks 0.18 from the end caps, Gat.b) or P+ Activ 0.15 high
# (Act.a; 0.21 from the next Activ run, Act.b; 0.07 from poly, Gat.d)
CAP_TOP = round(P_ACT[1] + ENDCAP, 3)
JOG_TRACKS = (3.415, 3.775, 4.135)
ACTIV_JOG_H = 0.15
BRIDGE_W = 0.30                 # an Activ crossing's width (a contact column's Activ)
# pSD over the gap between the frame's PMOS-zone pSD (which stops 0.36 apart under the rail)
# around each Activ crossing, 0.25 past its Activ: Magic grows its own pSD up to 0.23 past it
# there, and a piece of that sticking out of ours leaves a notch (pSD.b). Crossings whose pSD
# would come within 0.70 of each other share one piece (a hole between them: pSD.l wants
# 0.25 um2 over 0.36 of height); a piece stays 0.35 from a side, so that beside a mirrored copy
# the hole is 0.70 wide: an Activ crossing's centre at least BRIDGE_MIN from a side
GAP_PSD_MARGIN = 0.25
GAP_PSD_HOLE = 0.70
BRIDGE_MIN = round(GAP_PSD_HOLE / 2 + GAP_PSD_MARGIN + BRIDGE_W / 2, 3)      # 0.75


def x_of(k):
    return round(PITCH * (k + 1), 3)


class Crossing:
    """One net from the lower row to the upper row, under the VDD rail (frame: nothing on Metal2
    near a rail line). medium "poly": a gate column's PMOS gate run on through the gap (its PMOS
    net), or GatPoly in a free column with a poly contact in that row; "activ": P+ Activ from a
    contact column's PMOS diffusion to the other row's (the NWell is continuous and the junction
    reverse biased). a: the lower row's column, b: the upper row's; a != b jogs along the gap
    under the rail."""

    def __init__(self, net, a, b, medium):
        self.net, self.a, self.b, self.medium = net, a, b, medium
        self.track = None       # the jog's track under the rail (Spec assigns it)


def _assign_tracks(name, crossings):
    """Crossings may not cross each other (one layer each, and poly over Activ is a transistor).
    Two jogs the same way that overlap nest: the one starting later runs lower (it climbs into
    its track under the other's run), so each jog's track is one above the highest of those it
    must clear."""
    s = sorted(crossings, key=lambda c: c.a)
    for c1, c2 in zip(s, s[1:]):
        if c1.a == c2.a or c1.b >= c2.b:
            raise ValueError(f"{name}: crossings of {c1.net} and {c2.net} cross under the rail")
    for sign in (1, -1):
        jogs = sorted((c for c in crossings if (c.b - c.a) * sign > 0), key=lambda c: c.a * sign)
        for i in reversed(range(len(jogs))):
            ci = jogs[i]
            lo, hi = sorted((ci.a * sign, ci.b * sign))
            below = [cj.track for cj in jogs[i + 1:] if lo < cj.a * sign <= hi]
            ci.track = 1 + max(below) if below else 0
            if ci.track >= len(JOG_TRACKS):
                raise ValueError(f"{name}: the jogs under the rail need more than {len(JOG_TRACKS)} tracks")


class Spec:
    """rows: {upper: [(k0, [net, gate, net, gate, ..., net]), ...]}; crossings: (net, lower
    column, upper column, medium); edges: {net: (side, track)} for Metal1 carry lines to the left
    ('L') or right ('R') cell edge (lab 11's tiled slices only: a library cell keeps signal metal
    off its sides)."""

    def __init__(self, name, K, rows, crossings=(), edges=None):
        self.name, self.K, self.rows, self.edges = name, K, rows, edges or {}
        self.width = round(PITCH * (K + 1), 3)
        self.contacts, self.gates = [], []      # (upper, k, net), (upper, k, ctrl, pol)
        self.splits = []                        # (upper, k, NMOS net, PMOS net)
        self.items = {}                         # (upper, k) -> net, "N/M" or (ctrl, pol)
        for upper, chains in rows.items():
            for k0, items in chains:
                for i, it in enumerate(items):
                    if (upper, k0 + i) in self.items:
                        raise ValueError(f"{name}: two chains at column {k0 + i}")
                    self.items[(upper, k0 + i)] = it
                    if i % 2 == 1:
                        self.gates.append((upper, k0 + i, it[0], it[1]))
                    elif "/" in it:
                        self.splits.append((upper, k0 + i, *it.split("/")))
                    else:
                        self.contacts.append((upper, k0 + i, it))
        self.crossings = [Crossing(*c) for c in crossings]
        _assign_tracks(name, self.crossings)
        for c in self.crossings:
            for upper, k in ((False, c.a), (True, c.b)):
                it = self.items.get((upper, k))
                ok = (it is None or (isinstance(it, tuple) and pmos_net(it) == c.net)) if c.medium == "poly" \
                    else (it == c.net and BRIDGE_MIN <= x_of(k) <= self.width - BRIDGE_MIN)
                if not ok:
                    raise ValueError(f"{name}: {c.medium} crossing of {c.net} cannot use column {k} of the "
                                     f"{'upper' if upper else 'lower'} row ({it})")

    def free_pads(self):
        """(upper, k, track, net): the poly contact of a poly crossing in a free column."""
        out = []
        for c in self.crossings:
            if c.medium != "poly":
                continue
            for upper, k in ((False, c.a), (True, c.b)):
                if self.items.get((upper, k)) is None:
                    out.append((upper, k, ROW_TRACKS[upper]["L3"], c.net))
        return out

    def pads(self):
        """(upper, k, track, net) of every poly pad: the gates' and the free columns'."""
        out = []
        for upper, k, ctrl, pol in self.gates:
            tr = ROW_TRACKS[upper]
            if pol == INV:
                out += [(upper, k, tr["L1"], ctrl), (upper, k, tr["L3"], ctrl)]
            elif pol == 1:
                out += [(upper, k, tr["L1"], ctrl), (upper, k, tr["L2"], COMP[ctrl])]
            else:
                out += [(upper, k, tr["L2"], COMP[ctrl]), (upper, k, tr["L3"], ctrl)]
        return out + self.free_pads()

    def crossing_ends(self, c):
        """The router nodes a crossing joins: a contact column's Metal2, or a poly pad."""
        ends = []
        for upper, k in ((False, c.a), (True, c.b)):
            tr = ROW_TRACKS[upper]
            it = self.items.get((upper, k))
            if c.medium == "activ":
                ends.append((k, tr["L1"], "M2"))
            elif it is None:
                ends.append((k, tr["L3"], "M1"))
            else:
                ends.append((k, tr["L2" if it[1] == 1 else "L3"], "M1"))
        return ends


def pmos_net(gate):
    """The net on a gate column's PMOS gate: the complement of the passing line, or an
    inverter's input."""
    ctrl, pol = gate
    if pol == INV:
        return ctrl
    return COMP[ctrl] if pol == 1 else ctrl


# -- the router ----------------------------------------------------------------------------
def _wires():
    return dict(m1e=set(), m2e=set(), m2x=set(), vias=set(), stubs=set(), m1n=set(), m2n=set())


class Router:
    """Nodes (k, t, layer): layer M1 (horizontal along track t), M2 (vertical, inside a row) and
    M2H (horizontal Metal2 beside the B / T lines). Edge lines end at k = -1 and k = K. Nothing
    is routed over the VDD rail: a net reaches the other row only through the spec's crossings,
    whose two ends count as one terminal."""

    def __init__(self, spec):
        self.s, self.K = spec, spec.K
        self.m1, self.m2, self.res = {}, {}, {}
        for upper, k, net in spec.contacts:
            tr = ROW_TRACKS[upper]
            for name in ("L1", "L2", "L3"):
                self.m2[(k, tr[name])] = net
            # the contact column's Metal2 reaches 0.84 .. 2.94: a via of another net at B or T
            # of the same column would come too close
            self.res[(k, tr["B"])] = self.res[(k, tr["T"])] = net
        for upper, k, nnet, pnet in spec.splits:
            # a split column: its NMOS contact reaches L1 on Metal2, its PMOS contact L3
            tr = ROW_TRACKS[upper]
            self.m2[(k, tr["L1"])], self.m2[(k, tr["L3"])] = nnet, pnet
            self.res[(k, tr["B"])], self.res[(k, tr["T"])] = nnet, pnet
        for upper, k, t, net in spec.pads():
            self.m1[(k, t)] = net
        for net, (side, t) in spec.edges.items():
            self.m1[(-1 if side == "L" else self.K, t)] = net
        self.fixed_m1, self.fixed_m2 = dict(self.m1), dict(self.m2)
        self.hist, self.use, self.wires = {}, {}, {}

    # hard rules
    def hard_m1(self, k, t, net):
        if t == H or k < -1 or k > self.K:
            return False
        if k in (-1, self.K):
            return self.fixed_m1.get((k, t)) == net
        return self.fixed_m1.get((k, t)) in (None, net)

    def hard_m2(self, k, t, net, occ=None):
        occ = self.fixed_m2 if occ is None else occ
        if k < 0 or k >= self.K or t == H:
            return False
        if occ.get((k, t)) not in (None, net) or self.res.get((k, t)) not in (None, net):
            return False
        return all(occ.get((k, t2)) in (None, net) for t2 in range(NT)
                   if t2 != t and abs(TRACK_Y[t2] - TRACK_Y[t]) < M2_NEAR)

    def share(self, node, net):
        """How many other nets use this node (or, for Metal2, a node too close to it)."""
        k, t, layer = node
        users = set(self.use.get(node, ()))
        if layer == "M2H":
            users |= self.use.get((k, t, "M2"), set())
        if layer == "M2":
            if t in M2H_Y:
                users |= self.use.get((k, t, "M2H"), set())
            for t2 in range(NT):
                if t2 != t and abs(TRACK_Y[t2] - TRACK_Y[t]) < M2_NEAR:
                    users |= self.use.get((k, t2, "M2"), set())
        users.discard(net)
        return len(users)

    def terminals(self, net):
        groups = []
        for upper, k, n in self.s.contacts:
            if n == net:
                tr = ROW_TRACKS[upper]
                groups.append({(k, tr[x], "M2") for x in ("L1", "L2", "L3")})
        for upper, k, t, n in self.s.pads():
            if n == net:
                groups.append({(k, t, "M1")})
        for upper, k, nnet, pnet in self.s.splits:
            tr = ROW_TRACKS[upper]
            if net in (nnet, pnet):
                groups.append({(k, tr["L1" if net == nnet else "L3"], "M2")})
        if net in self.s.edges:
            side, t = self.s.edges[net]
            groups.append({(-1 if side == "L" else self.K, t, "M1")})
        # a crossing joins its two ends: their groups are one terminal
        for c in self.s.crossings:
            if c.net != net:
                continue
            lo, hi = self.s.crossing_ends(c)
            joined = [g for g in groups if lo in g or hi in g]
            if len(joined) != 2:
                raise RuntimeError(f"{self.s.name}: crossing of {net} at {c.a}/{c.b} meets no terminal of it")
            groups = [g for g in groups if g not in joined] + [joined[0] | joined[1]]
        return groups

    def stub_targets(self, net):
        """A contact column reaches the B line (NMOS contact down) or the T line (PMOS contact
        up) with a Metal1 stub."""
        out = {}
        for upper, k, n in self.s.contacts:
            if n == net:
                tr = ROW_TRACKS[upper]
                out[(k, tr["L1"])] = (k, tr["B"])
                out[(k, tr["L3"])] = (k, tr["T"])
        for upper, k, nnet, pnet in self.s.splits:
            tr = ROW_TRACKS[upper]
            if net == nnet:
                out[(k, tr["L1"])] = (k, tr["B"])
            if net == pnet:
                out[(k, tr["L3"])] = (k, tr["T"])
        return out

    def neighbours(self, node, net, stubs):
        k, t, layer = node
        out = []
        if layer == "M1":
            for dk in (-1, 1):
                if self.hard_m1(k + dk, t, net):
                    out.append(((k + dk, t, "M1"), 1.0, ("m1e", (min(k, k + dk), t))))
            if 0 <= k < self.K and self.hard_m2(k, t, net):
                out.append(((k, t, "M2"), 2.0, ("vias", (k, t))))
        elif layer == "M2H":
            for dk in (-1, 1):
                if 0 <= k + dk < self.K and self.fixed_m2.get((k + dk, t)) in (None, net):
                    out.append(((k + dk, t, "M2H"), 1.2, ("m2x", (min(k, k + dk), t))))
            if self.hard_m2(k, t, net):
                out.append(((k, t, "M2"), 0.3, None))
        else:
            if t in M2H_Y:
                out.append(((k, t, "M2H"), 0.3, None))
            for t2 in (t - 1, t + 1):
                if 0 <= t2 < NT and self.hard_m2(k, t2, net):
                    out.append(((k, t2, "M2"), 1.0 + abs(TRACK_Y[t2] - TRACK_Y[t]), ("m2e", (k, min(t, t2)))))
            if self.hard_m1(k, t, net):
                out.append(((k, t, "M1"), 2.0, ("vias", (k, t))))
            if (k, t) in stubs:
                sk, st = stubs[(k, t)]
                if self.hard_m1(sk, st, net):
                    out.append(((sk, st, "M1"), 1.5, ("stubs", (k, t, st))))
        return out

    def route_net(self, net, pres):
        """Join the net's terminals one by one to the growing tree (Dijkstra from the tree)."""
        groups = self.terminals(net)
        stubs = self.stub_targets(net)
        wr = _wires()
        tree = set(groups[0]) if groups else set()
        rest = [set(g) for g in groups[1:]]
        while rest:
            targets = set().union(*rest)
            dist = {n: 0.0 for n in tree}
            prev, pq = {}, sorted((0.0, n) for n in tree)
            found = None
            while pq:
                d, n = heapq.heappop(pq)
                if d > dist.get(n, INF):
                    continue
                if n in targets:
                    found = n
                    break
                for m, c, how in self.neighbours(n, net, stubs):
                    nd = d + c + pres * self.share(m, net) + self.hist.get(m, 0.0)
                    if nd < dist.get(m, INF):
                        dist[m] = nd
                        prev[m] = (n, how)
                        heapq.heappush(pq, (nd, m))
            if found is None:
                return None
            n, path = found, [found]
            while n not in tree:
                p, how = prev[n]
                if how is not None:
                    wr[how[0]].add(how[1])
                n = p
                path.append(n)
            tree |= set(path)
            for g in list(rest):
                if g & tree:
                    tree |= g
                    rest.remove(g)
        wr["nodes"] = tree
        return wr

    def run(self, nets, iters=40):
        routes, pres = {}, 0.5
        for _ in range(iters):
            for net in nets:
                for n in routes.get(net, {}).get("nodes", ()):
                    self.use[n].discard(net)
                wr = self.route_net(net, pres)
                if wr is None:
                    raise RuntimeError(f"{self.s.name}: {net} cannot be routed")
                routes[net] = wr
                for n in wr["nodes"]:
                    self.use.setdefault(n, set()).add(net)
            over = sorted(n for n, u in self.use.items() if u and (len(u) > 1 or self.share(n, min(u))))
            if not over:
                break
            for n in over:
                self.hist[n] = self.hist.get(n, 0.0) + 1.0
            pres *= 1.6
        else:
            raise RuntimeError(f"{self.s.name}: still congested after {iters} rounds")
        for net, wr in routes.items():
            w = self.wires.setdefault(net, _wires())
            for key in ("m1e", "m2e", "m2x", "vias", "stubs"):
                w[key] |= wr[key]
            for (k, t, layer) in wr["nodes"]:
                if layer == "M1":
                    w["m1n"].add((k, t))
                    self.m1[(k, t)] = net
                elif layer == "M2":
                    w["m2n"].add((k, t))
                    self.m2[(k, t)] = net
        self._min_area()

    def _min_area(self):
        """A Metal1 run of one node (a lone via landing or poly pad) grows to two nodes (M1.d, min
        area), or, hemmed in on its track, to a pad TALL_PAD high."""
        for net in sorted(self.wires):
            w = self.wires[net]
            w.setdefault("tall", set())
            for (k, t) in sorted(w["m1n"]):
                if (k - 1, t) in w["m1e"] or (k, t) in w["m1e"]:
                    continue
                for kk in (k + 1, k - 1):
                    if 0 <= kk < self.K and self.m1.get((kk, t)) in (None, net):
                        self.m1[(kk, t)] = net
                        w["m1n"].add((kk, t))
                        w["m1e"].add((min(k, kk), t))
                        break
                else:
                    w["tall"].add((k, t))

    def metal2_for_pin(self, net):
        """A net wired on Metal1 only gets a via and a short Metal2 run to carry its pin."""
        w = self.wires[net]
        if w["m2e"]:
            return
        for (k, t) in sorted(w["m1n"]):
            for t2 in (t + 1, t - 1):
                if 0 <= k < self.K and 0 <= t2 < NT and self.hard_m2(k, t, net, self.m2) \
                        and self.hard_m2(k, t2, net, self.m2):
                    w["vias"].add((k, t))
                    w["m2e"].add((k, min(t, t2)))
                    w["m2n"] |= {(k, t), (k, t2)}
                    self.m2[(k, t)] = self.m2[(k, t2)] = net
                    return
        raise RuntimeError(f"{self.s.name}: no room for a Metal2 pin on {net}")


# -- drawing --------------------------------------------------------------------------------
def _column_via(row, x, yc):
    """Via1 on a contact column: Metal1 0.36 x 0.26 (min area), Metal2 on the track."""
    row.rect("Via1", x - VIA / 2, yc - VIA / 2, x + VIA / 2, yc + VIA / 2)
    row.rect("Metal1", x - 0.18, yc - 0.13, x + 0.18, yc + 0.13)
    row.rect("Metal2", x - M2_W / 2, yc - 0.15, x + M2_W / 2, yc + 0.15)


def _draw_crossing(cell, spec, c, variant):
    """A crossing under the VDD rail (cell coordinates). GatPoly: from the lower gate's end cap
    (or the free column's poly contact) to the upper one's; P+ Activ: from the lower PMOS
    strip's top to the upper one's bottom. A jog runs along the rail line."""
    xa, xb = x_of(c.a), x_of(c.b)
    if c.medium == "poly":
        lp = variant.l_pmos
        y0 = CAP_TOP if spec.items.get((False, c.a)) is not None else LOWER_Y[3]
        y1 = round(HEIGHT - (CAP_TOP if spec.items.get((True, c.b)) is not None else LOWER_Y[3]), 3)
        if xa == xb:
            cell.rect("GatPoly", xa - lp / 2, y0, xa + lp / 2, y1)
        else:
            y = JOG_TRACKS[c.track]
            cell.rect("GatPoly", xa - lp / 2, y0, xa + lp / 2, y + L / 2)
            cell.rect("GatPoly", min(xa, xb) - lp / 2, y - L / 2, max(xa, xb) + lp / 2, y + L / 2)
            cell.rect("GatPoly", xb - lp / 2, y - L / 2, xb + lp / 2, y1)
        return
    y0, y1 = P_ACT[1], round(HEIGHT - P_ACT[1], 3)
    h = BRIDGE_W / 2
    if xa == xb:
        cell.rect("Activ", xa - h, y0, xa + h, y1, on=variant.pmos)
    else:
        y = JOG_TRACKS[c.track]
        j0, j1 = y - ACTIV_JOG_H / 2, y + ACTIV_JOG_H / 2
        cell.rect("Activ", xa - h, y0, xa + h, j1, on=variant.pmos)
        cell.rect("Activ", min(xa, xb) - h, j0, max(xa, xb) + h, j1, on=variant.pmos)
        cell.rect("Activ", xb - h, j0, xb + h, y1, on=variant.pmos)


def _draw_gap_psd(cell, spec):
    """pSD across the gap under the rail over every Activ crossing (GAP_PSD_MARGIN)."""
    g = BRIDGE_W / 2 + GAP_PSD_MARGIN
    spans = sorted((min(x_of(c.a), x_of(c.b)) - g, max(x_of(c.a), x_of(c.b)) + g)
                   for c in spec.crossings if c.medium == "activ")
    merged = []
    for x0, x1 in spans:
        if merged and x0 - merged[-1][1] < GAP_PSD_HOLE:
            merged[-1][1] = max(merged[-1][1], x1)
        else:
            merged.append([x0, x1])
    for x0, x1 in merged:
        cell.rect("pSD", round(x0, 3), PMOS_PSD_Y[1], round(x1, 3), round(HEIGHT - PMOS_PSD_Y[1], 3))


def draw(spec, r, variant=LV):
    """variant: the frame and devices (knurl.frame.LV, or HV for lab 16's thick-oxide cells:
    the same grid, gates as long as each device's minimum length)."""
    cell = new_cell(spec.name, spec.K + 1, variant)
    nmos, pmos = variant.nmos, variant.pmos
    rows = {False: Row(cell, upper=False), True: Row(cell, upper=True)}
    width = spec.width
    for upper, chains in spec.rows.items():
        row = rows[upper]
        spans = sorted((k0, k0 + len(items) - 1) for k0, items in chains)
        for i, (a, b) in enumerate(spans):
            xa, xb = x_of(a) - 0.15, x_of(b) + 0.15
            row.rect("Activ", xa, N_ACT[0], xb, N_ACT[1], on=nmos)
            # PMOS Activ: to the edge keep-out at a cell edge (the grown pSD meets the
            # neighbour's); across a one-position gap to 0.36, where the grown pSD merges
            pa, pb = xa, xb
            if a == 0:
                pa = EDGE_KEEPOUT
            elif i > 0 and a - spans[i - 1][1] == 2:
                pa = x_of(a) - 0.18
            if b == spec.K - 1:
                pb = width - EDGE_KEEPOUT
            elif i + 1 < len(spans) and spans[i + 1][0] - b == 2:
                pb = x_of(b) + 0.18
            row.rect("Activ", pa, P_ACT[0], pb, P_ACT[1], on=pmos)
    for upper, k, net in spec.contacts:
        row, x = rows[upper], x_of(k)
        for dev, yc in ((nmos, YC_N), (pmos, YC_P)):
            row.contact(dev, x, yc - 0.08)
            _column_via(row, x, yc)
        row.rect("Metal2", x - M2_W / 2, YC_N - 0.15, x + M2_W / 2, YC_P + 0.15)
    for upper, k, nnet, pnet in spec.splits:
        row, x = rows[upper], x_of(k)
        for dev, yc in ((nmos, YC_N), (pmos, YC_P)):
            row.contact(dev, x, yc - 0.08)
            _column_via(row, x, yc)
        row.rect("Metal2", x - M2_W / 2, YC_N - 0.15, x + M2_W / 2, SPLIT_M2[0])
        row.rect("Metal2", x - M2_W / 2, SPLIT_M2[1], x + M2_W / 2, YC_P + 0.15)
    for upper, k, ctrl, pol in spec.gates:
        row, x = rows[upper], x_of(k)
        yn = LOWER_Y[1] if pol in (1, INV) else LOWER_Y[2]
        yp = LOWER_Y[2] if pol == 1 else LOWER_Y[3]
        ln, lp = variant.l_nmos, variant.l_pmos
        row.rect("GatPoly", x - ln / 2, N_ACT[0] - ENDCAP, x + ln / 2, yn)
        row.rect("GatPoly", x - lp / 2, yp, x + lp / 2, P_ACT[1] + ENDCAP)
        row.poly_contact(x, yn)
        row.poly_contact(x, yp)
    for upper, k, t, net in spec.free_pads():
        rows[upper].poly_contact(x_of(k), LOWER_Y[3])
    for c in spec.crossings:
        _draw_crossing(cell, spec, c, variant)
    if variant.kit_psd:
        _draw_gap_psd(cell, spec)
    for net in sorted(r.wires):
        w = r.wires[net]
        for (k, t) in w["m1e"]:
            xa = max(0.0, x_of(k) - PAD_W / 2) if k >= 0 else 0.0
            xb = min(width, x_of(k + 1) + PAD_W / 2) if k + 1 < spec.K else width
            cell.rect("Metal1", xa, TRACK_Y[t] - LINE_H / 2, xb, TRACK_Y[t] + LINE_H / 2)
        for (k, t) in w["m1n"]:
            if 0 <= k < spec.K:
                h = TALL_PAD if (k, t) in w.get("tall", ()) else LINE_H
                cell.rect("Metal1", x_of(k) - PAD_W / 2, TRACK_Y[t] - h / 2,
                          x_of(k) + PAD_W / 2, TRACK_Y[t] + h / 2)
        for (k, t) in w["m2e"]:
            cell.rect("Metal2", x_of(k) - M2_W / 2, TRACK_Y[t] - 0.15, x_of(k) + M2_W / 2, TRACK_Y[t + 1] + 0.15)
        for (k, t) in w["m2x"]:
            y = M2H_Y[t]
            cell.rect("Metal2", x_of(k) - M2_W / 2, y - M2_W / 2, x_of(k + 1) + M2_W / 2, y + M2_W / 2)
        for (k, t) in w["vias"]:
            x, y = x_of(k), TRACK_Y[t]
            cell.rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            cell.rect("Metal1", x - PAD_W / 2, y - LINE_H / 2, x + PAD_W / 2, y + LINE_H / 2)
            cell.rect("Metal2", x - M2_W / 2, y - 0.15, x + M2_W / 2, y + 0.15)
        for (k, t, st) in w["stubs"]:
            yc = YC_N if st in (0, 10) else YC_P
            yc = round(HEIGHT - yc, 3) if t > H else yc
            y = TRACK_Y[st]
            cell.rect("Metal1", x_of(k) - 0.08, min(y, yc), x_of(k) + 0.08, max(y, yc))
    return cell


def make(spec, order, col_pins=(), net_pins=(), variant=LV):
    """Route the nets in `order`, draw, and place the pins: col_pins (name, k, upper) on a
    contact column's Metal2 in its row; net_pins on the longest Metal2 run of a net. Edge lines
    (spec.edges) are wires, not pins."""
    r = Router(spec)
    r.run(order)
    for name in net_pins:
        r.metal2_for_pin(name)
    cell = draw(spec, r, variant)
    split_of = {(upper, k): (nnet, pnet) for upper, k, nnet, pnet in spec.splits}
    for name, k, upper in col_pins:
        y0, y1 = YC_N - 0.15, YC_P + 0.15
        if (upper, k) in split_of:
            nnet, pnet = split_of[(upper, k)]
            y0, y1 = (y0, SPLIT_M2[0]) if name == nnet else (SPLIT_M2[1], y1)
        if upper:
            y0, y1 = round(HEIGHT - y1, 3), round(HEIGHT - y0, 3)
        cell.pin(name, "Metal2", x_of(k) - M2_W / 2, y0, x_of(k) + M2_W / 2, y1)
    for name in net_pins:
        k, t0, t1 = net_pin_run(r, name)
        cell.pin(name, "Metal2", x_of(k) - M2_W / 2, TRACK_Y[t0] - 0.15, x_of(k) + M2_W / 2, TRACK_Y[t1] + 0.15)
    return cell


def net_pin_run(r, net):
    """(k, first track, last track) of the net's longest run of Metal2 on one track column in one
    row (the pin a net with no contact column of its own carries)."""
    runs = []
    by_k = {}
    for (k, t) in r.wires[net]["m2e"]:
        by_k.setdefault(k, set()).add(t)
    for k in sorted(by_k):
        ts = sorted(by_k[k])
        start = prev = ts[0]
        for t in ts[1:] + [None]:
            if t is not None and t == prev + 1:
                prev = t
                continue
            runs.append((prev + 1 - start, -k, k, start, prev + 1))
            if t is not None:
                start = prev = t
    _, _, k, t0, t1 = max(runs)
    return k, t0, t1


# -- the cells ------------------------------------------------------------------------------
P0, P1, B0, B1, A0, A1 = ("P", 0), ("P", 1), ("B", 0), ("B", 1), ("A", 0), ("A", 1)


def knurl_maj(variant=LV):
    """MAJ (the review's do block, its Fig. 1): a Feynman gate on B computes P = A xor B, and a Fredkin
    gate controlled by P swaps A and C: Q = P ? A : C, M = P ? C : A = MAJ(A, B, C).
    P moves with A (phase 1), so the Fredkin gate passes AR / ARN, A restored onto the power
    clock PC (a copy of A that moves in phase 2, with C), in place of A (LAB.md, the drive).
    Lower row: the restoring cycle and the whole Feynman gate (A, AN, B, BN, PC and PCN stay in
    it); upper row: the Fredkin gate, complement lines on the left, true lines on the right.
    Four nets cross under the rail: ARN as P+ Activ at k = 4, AR as P+ Activ from the lower
    k = 8 along the rail to the upper k = 10, PN from the lower row's free column k = 9 along the
    rail to the upper k = 11 gate's PMOS poly, P as GatPoly in the free column k = 19 of both
    rows. Those two free columns are the site the cell grew by (20 to 21 sites): with both rows
    full (two chains of four TGs each) only one column is free in each, and P and PN, made in
    the lower row and used only by the upper row's gates, need one each. The chains and
    crossings are the first of a search over chain orders whose crossings fit under the rail
    and whose rows the router can wire."""
    spec = Spec("knurl_maj", 20, {
        False: [(0, ["AR", A1, "PC", A0, "ARN", A1, "PCN", A0, "AR"]),
                (10, ["A", B1, "PN", B0, "AN", B1, "P", B0, "A"])],
        True: [(0, ["CN", P0, "QN", P1, "ARN", P0, "MN", P1, "CN"]),
               (10, ["AR", P1, "Q", P0, "C", P1, "M", P0, "AR"])]},
        crossings=[("ARN", 4, 4, "activ"), ("AR", 8, 10, "activ"), ("PN", 9, 11, "poly"), ("P", 19, 19, "poly")])
    return make(spec, ["AR", "P", "PN", "ARN", "A", "AN", "CN", "B", "BN", "C", "M", "MN", "PC", "PCN", "Q", "QN"],
                col_pins=[("C", 14, True), ("CN", 8, True), ("A", 10, False), ("AN", 14, False),
                          ("PC", 2, False), ("PCN", 6, False), ("P", 16, False), ("PN", 12, False),
                          ("Q", 12, True), ("QN", 2, True), ("M", 16, True), ("MN", 6, True)],
                net_pins=["B", "BN"], variant=variant)


def knurl_uma(variant=LV):
    """UMA (the review's undo block, its Fig. 2), controlled by P alone: COUT = P ? CINTP : Q,
    AOUT = P ? Q : CINTP, S = P ? ~CINTP : Q. Six TGs per row, one chain each: the true
    outputs below, the complements above. Each row needs both CINTP and CINTPN (S takes CINTPN,
    SN takes CINTP), so two data lines cross under the rail: CINTPN as GatPoly in the free
    column at the right (k = 13), CINTP as P+ Activ from the lower chain's CINTP (k = 8) to the
    upper chain's end (k = 12); P and PN on the PMOS gates both rows share at k = 5 and 7.
    The free column is the one site the cell grew by (14 to 15 sites): a row's chain is 13
    positions, and the line each row takes from the other is at its chain's end, where no Activ
    crossing may sit (a side is 0.48 away, BRIDGE_MIN)."""
    spec = Spec("knurl_uma", 14, {
        False: [(0, ["CINTPN", P1, "S", P0, "Q", P0, "COUT", P1, "CINTP", P0, "AOUT", P1, "Q"])],
        True: [(0, ["QN", P0, "COUTN", P1, "CINTPN", P0, "AOUTN", P1, "QN", P0, "SN", P1, "CINTP"])]},
        crossings=[("CINTPN", 13, 13, "poly"), ("CINTP", 8, 12, "activ"), ("P", 5, 5, "poly"), ("PN", 7, 7, "poly")])
    return make(spec, ["P", "PN", "CINTP", "CINTPN", "Q", "QN"],
                col_pins=[("Q", 4, False), ("QN", 8, True), ("CINTP", 8, False), ("CINTPN", 4, True),
                          ("COUT", 6, False), ("COUTN", 2, True), ("S", 2, False), ("SN", 10, True),
                          ("AOUT", 10, False), ("AOUTN", 6, True)],
                net_pins=["P", "PN"], variant=variant)


# lab 11's tiled slices: (left-edge carry, right-edge carry) -> the router track both run on at the
# edges, so that slice i's right edge meets slice i + 1's left edge: CIN / CINT on the upper B
# line (y 7.01), CINN / CINTN on the lower T line (3.23), COUT / CINTP on the lower L3 line
# (2.37), COUTN / CINTPN on the lower B line (0.55). The only assignment of the slice's lines
# to four of the tracks that reach the edges, of the 5040 a search on this design tried, that its
# router wires.
CARRY_TRACKS = {("CIN", "CINT"): 10, ("CINN", "CINTN"): 4, ("COUT", "CINTP"): 3, ("COUTN", "CINTPN"): 0}


def knurl_cuccaro_slice(variant=LV, carry_edges=False):
    """One do-undo slice: the Feynman of MAJ (P = A xor B), A restored onto the power clock and
    four TG selectors on P, the MAJ's carry and the UMA's three outputs with Q written out
    (Q = C when P = 0, where the UMA reads it): CINT = P ? CIN : AR, COUT = P ? CINTP : CIN,
    S = P ? ~CINTP : CIN, AOUT = P ? AR : CINTP.
    AR and ARN are two clocked inverters (on AN and on A) sharing one split contact column, PC
    on the PMOS side and PCN on the NMOS side. Three slices abutted between two taps put the
    middle one's centre column (k = 13) just over LU.a's 20 um from the ntaps: no P+ Activ sits
    there, in either row.
    The upper row holds the Feynman gate and the restore at its two ends (A, AN, B, BN, PC and
    PCN stay in it) and the CINT and AOUT selectors; the lower row the other six. Five nets cross
    under the rail: P on the PMOS gates both rows share at k = 15, PN on the lower k = 9 gate's,
    run on into the upper row's free column; CINTP as GatPoly in the free centre column; ARN as
    P+ Activ at k = 22 and CIN as P+ Activ from the lower k = 12 along the rail to the upper
    k = 10. The chains and crossings are the first of a search over chain orders whose crossings
    fit under the rail without crossing each other and whose rows the router can wire; the
    router settles the rest.
    carry_edges: lab 11's tiled slices, whose carry lines run on Metal1 to the cell edges, each
    pair at one height (CARRY_TRACKS), so that abutted slices chain; a library cell keeps signal
    metal off its sides."""
    edges = None
    if carry_edges:
        edges = {}
        for (left, right), t in CARRY_TRACKS.items():
            edges[left], edges[right] = ("L", t), ("R", t)
    spec = Spec("knurl_cuccaro_slice", 27, {
        False: [(0, ["CINTPN", P1, "COUTN", P0, "CINN", P0, "SN", P1, "CINTP", P1, "COUT", P0, "CIN"]),
                (14, ["CIN", P0, "S", P1, "CINTPN", P0, "AOUTN", P1, "ARN", P0, "CINTN", P1, "CINN"])],
        True: [(0, ["A", B1, "PN", B0, "AN", B1, "P", B0, "A"]),
               (10, ["CIN", P1, "CINT"]),
               (14, ["CINTP", P0, "AOUT", P1, "AR", P0, "CINT"]),
               (22, ["ARN", ("A", INV), "PCN/PC", ("AN", INV), "AR"])]},
        crossings=[("PN", 9, 9, "poly"), ("CIN", 12, 10, "activ"), ("CINTP", 13, 13, "poly"),
                   ("P", 15, 15, "poly"), ("ARN", 22, 22, "activ")],
        edges=edges)
    return make(spec, ["P", "PN", "CINTP", "CIN", "ARN", "A", "CINN", "AN", "CINTPN", "AR", "CINT", "B", "BN",
                       "AOUT", "AOUTN", "CINTN", "COUT", "COUTN", "PC", "PCN", "S", "SN"],
                col_pins=[("CIN", 14, False), ("CINN", 4, False), ("A", 8, True), ("AN", 4, True),
                          ("CINTP", 8, False), ("CINTPN", 18, False), ("PC", 24, True), ("PCN", 24, True),
                          ("CINT", 20, True), ("CINTN", 24, False), ("COUT", 10, False), ("COUTN", 2, False),
                          ("S", 16, False), ("SN", 6, False), ("AOUT", 16, True), ("AOUTN", 20, False)],
                net_pins=["B", "BN"], variant=variant)


def build():
    return [knurl_maj(), knurl_uma(), knurl_cuccaro_slice()]
