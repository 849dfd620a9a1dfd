"""Reference layouts of lab 06: knurl_maj (the majority "do" block), knurl_uma (the unmajority
"undo" block) and knurl_cuccaro_slice (one do-undo slice of a ripple-carry adder).

All three are dual-line transmission-gate (TG) networks on one drawing grid:

  * positions k = 0 .. K-1 at x = 0.48 (k + 1): the Metal2 tracks; the cell is K + 1 sites wide;
  * each row (lower: true lines, upper: mirrored, complement lines) holds chains of TGs: contact
    columns and gate columns alternate; the NMOS strip and the PMOS strip carry the same
    diffusion nets, and every contact column joins its NMOS and PMOS contact with Metal2;
  * a gate column's NMOS and PMOS gates take opposite lines of one control pair (X, XN). Their
    poly pads land on three Metal1 channel tracks between the strips, L1 = X, L2 = XN, L3 = X,
    so that the NMOS pad always sits below the PMOS pad (a TG passing on X = 1 puts its NMOS pad
    on L1 and its PMOS pad on L2, a TG passing on X = 0 uses L2 and L3);
  * horizontal Metal1 tracks per row: B (by VSS), L1, L2, L3, T (by VDD); Metal2 runs vertically
    on any track, and horizontally over the VDD rail (H) and beside the B and T lines.

The wires are found by a small negotiated-congestion maze router on that grid (`Router`): every
contact column, poly pad and edge pin of a net is a terminal; nets may share a grid node at a
price that grows until every node carries one net. It is deterministic (no hash order is used),
so the pins below are fixed.

Gate notation in the chains: (X, 1) passes while X = 1 (NMOS gate X, PMOS gate XN), (X, 0)
passes while X = 0 (NMOS gate XN, PMOS gate X), (X, INV) is a clocked inverter column (NMOS and
PMOS both gated by X). A contact "N/M" is a split column: the NMOS contact on net N, the PMOS
contact on net M, not joined.
"""
import heapq

from knurl.frame import EDGE_KEEPOUT, HEIGHT, LV, Row, new_cell

# -- the grid ---------------------------------------------------------------------------
PITCH = 0.48
W = 0.40                        # every transistor: W 0.40, L 0.13 (one contact cut per column)
L = 0.13
YC_N, YC_P = 0.99, 2.79         # strip centres, lower-row coordinates
N_ACT = (YC_N - W / 2, YC_N + W / 2)      # 0.79 .. 1.19, inside the frame's NMOS zone
P_ACT = (YC_P - W / 2, YC_P + W / 2)      # 2.59 .. 2.99, inside the frame's PMOS zone
ENDCAP = 0.18                   # gate poly past Activ
LOWER_Y = [0.55, 1.41, 1.89, 2.37, 3.23]  # B, L1, L2, L3, T (B and T 0.22 from the wide rails)
H_Y = 3.78                      # Metal2 over the VDD rail
TRACK_Y = LOWER_Y + [H_Y] + [round(HEIGHT - y, 3) for y in reversed(LOWER_Y)]   # t = 0 .. 10
H = 5
NT = len(TRACK_Y)
ROW_TRACKS = {False: {"B": 0, "L1": 1, "L2": 2, "L3": 3, "T": 4},
              True: {"B": 10, "L1": 9, "L2": 8, "L3": 7, "T": 6}}
# Metal2 may run horizontally beside the B and T lines, drawn at these y (clear of the contact
# columns' Metal2 by 0.23)
M2H_Y = {0: 0.50, 4: 3.27, 6: 4.29, 10: 7.06}
LINE_H = 0.22                   # Metal1 track width (encloses a Via1 cut by 0.015)
PAD_W = 0.30                    # Metal1 around a node (Via1 end cap 0.055)
M2_W = 0.20
VIA = 0.20                      # Magic's via1 box for one 0.19 cut
M2_NEAR = 0.51                  # two nets' Metal2 pads on one track closer than this: too close
INF = float("inf")
INV = "inv"                     # a gate column whose NMOS and PMOS take the same line (an inverter)
# a split contact column ("PCN/PC": NMOS contact on one net, PMOS contact on another): its two
# Metal2 pieces reach the L1 and the L3 track, 0.66 apart
SPLIT_M2 = (LOWER_Y[1] + 0.15, LOWER_Y[3] - 0.15)
COMP = {"P": "PN", "PN": "P", "B": "BN", "BN": "B", "A": "AN", "AN": "A"}


def x_of(k):
    return round(PITCH * (k + 1), 3)


class Spec:
    """rows: {upper: [(k0, [net, gate, net, gate, ..., net]), ...]}; edges: {net: (side, track)}
    for the Metal1 pins at the left ('L') or right ('R') cell edge."""

    def __init__(self, name, K, rows, edges=None):
        self.name, self.K, self.rows, self.edges = name, K, rows, edges or {}
        self.width = round(PITCH * (K + 1), 3)
        self.contacts, self.gates = [], []      # (upper, k, net), (upper, k, ctrl, pol)
        self.splits = []                        # (upper, k, NMOS net, PMOS net)
        for upper, chains in rows.items():
            for k0, items in chains:
                for i, it in enumerate(items):
                    if i % 2 == 1:
                        self.gates.append((upper, k0 + i, it[0], it[1]))
                    elif "/" in it:
                        self.splits.append((upper, k0 + i, *it.split("/")))
                    else:
                        self.contacts.append((upper, k0 + i, it))

    def pads(self):
        """(upper, k, track, net) of every poly pad."""
        out = []
        for upper, k, ctrl, pol in self.gates:
            tr = ROW_TRACKS[upper]
            if pol == INV:
                out += [(upper, k, tr["L1"], ctrl), (upper, k, tr["L3"], ctrl)]
            elif pol == 1:
                out += [(upper, k, tr["L1"], ctrl), (upper, k, tr["L2"], COMP[ctrl])]
            else:
                out += [(upper, k, tr["L2"], COMP[ctrl]), (upper, k, tr["L3"], ctrl)]
        return out


# -- the router ----------------------------------------------------------------------------
def _wires():
    return dict(m1e=set(), m2e=set(), m2h=set(), m2x=set(), vias=set(), stubs=set(), m1n=set(), m2n=set())


class Router:
    """Nodes (k, t, layer): layer M1 (horizontal along track t), M2 (vertical, and horizontal on
    H) and M2H (horizontal Metal2 beside the B / T lines). Edge pins sit at k = -1 and k = K."""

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
        if k < 0 or k >= self.K:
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
            if t == H:
                for dk in (-1, 1):
                    if self.hard_m2(k + dk, t, net):
                        out.append(((k + dk, t, "M2"), 1.5, ("m2h", (min(k, k + dk), t))))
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
            for key in ("m1e", "m2e", "m2h", "m2x", "vias", "stubs"):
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
        """A Metal1 run of one node (a lone via landing) grows to two nodes (M1.d, min area)."""
        for net in sorted(self.wires):
            w = self.wires[net]
            for (k, t) in sorted(w["m1n"]):
                if (k - 1, t) in w["m1e"] or (k, t) in w["m1e"]:
                    continue
                for kk in (k + 1, k - 1):
                    if 0 <= kk < self.K and self.m1.get((kk, t)) in (None, net):
                        self.m1[(kk, t)] = net
                        w["m1n"].add((kk, t))
                        w["m1e"].add((min(k, kk), t))
                        break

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
    for net in sorted(r.wires):
        w = r.wires[net]
        for (k, t) in w["m1e"]:
            xa = max(0.0, x_of(k) - PAD_W / 2) if k >= 0 else 0.0
            xb = min(width, x_of(k + 1) + PAD_W / 2) if k + 1 < spec.K else width
            cell.rect("Metal1", xa, TRACK_Y[t] - LINE_H / 2, xb, TRACK_Y[t] + LINE_H / 2)
        for (k, t) in w["m1n"]:
            if 0 <= k < spec.K:
                cell.rect("Metal1", x_of(k) - PAD_W / 2, TRACK_Y[t] - LINE_H / 2,
                          x_of(k) + PAD_W / 2, TRACK_Y[t] + LINE_H / 2)
        for (k, t) in w["m2e"]:
            cell.rect("Metal2", x_of(k) - M2_W / 2, TRACK_Y[t] - 0.15, x_of(k) + M2_W / 2, TRACK_Y[t + 1] + 0.15)
        for (k, t) in w["m2h"]:
            cell.rect("Metal2", x_of(k) - M2_W / 2, TRACK_Y[t] - M2_W / 2, x_of(k + 1) + M2_W / 2, TRACK_Y[t] + M2_W / 2)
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
    contact column's Metal2 in its row; net_pins on the longest Metal2 run of a net; every edge
    net gets its Metal1 pin at its cell edge."""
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
        runs = {}
        for (k, t) in r.wires[name]["m2e"]:
            runs.setdefault(k, []).append(t)
        k = max(sorted(runs), key=lambda k: (len(runs[k]), -k))
        cell.pin(name, "Metal2", x_of(k) - M2_W / 2, TRACK_Y[min(runs[k])] - 0.15,
                 x_of(k) + M2_W / 2, TRACK_Y[max(runs[k]) + 1] + 0.15)
    for name, (side, t) in sorted(spec.edges.items()):
        x0, x1 = (0.0, PAD_W) if side == "L" else (spec.width - PAD_W, spec.width)
        cell.pin(name, "Metal1", x0, TRACK_Y[t] - LINE_H / 2, x1, TRACK_Y[t] + LINE_H / 2)
    return cell


# -- the cells ------------------------------------------------------------------------------
P0, P1, B0, B1, A0, A1 = ("P", 0), ("P", 1), ("B", 0), ("B", 1), ("A", 0), ("A", 1)
# A restored onto the power clock: AR takes PC while A = 1 and PCN while A = 0, ARN the other
# way. The cycle AR - PCN - ARN - PC - AR as one piece of chain, AR at both ends.
RESTORE_A = ["AR", A0, "PCN", A1, "ARN", A0, "PC", A1, "AR"]


def knurl_maj(variant=LV):
    """MAJ (document 001's do block): a Feynman gate on B computes P = A xor B, and a Fredkin
    gate controlled by P swaps A and C: Q = P ? A : C, M = P ? C : A = MAJ(A, B, C).
    P moves with A (phase 1), so the Fredkin gate passes AR / ARN, A restored onto the power
    clock PC (a copy of A that moves in phase 2, with C), in place of A (LAB.md, the drive).
    Lower row: the Fredkin gate on the true lines around the restoring cycle; upper row: the
    whole Feynman gate (P and PN) and the Fredkin gate on the complement lines."""
    spec = Spec("knurl_maj", 19, {
        False: [(0, ["C", P1, "M", P0] + RESTORE_A[::-1] + [P1, "Q", P0, "C"])],
        True: [(0, ["A", B0, "P", B1, "AN", B0, "PN", B1, "A"]),
               (10, ["ARN", P0, "MN", P1, "CN", P0, "QN", P1, "ARN"])]})
    return make(spec, ["BN", "B", "P", "PN", "AR", "ARN", "PC", "PCN", "AN", "A", "C"],
                col_pins=[("C", 0, False), ("CN", 14, True), ("M", 2, False), ("MN", 12, True),
                          ("Q", 14, False), ("QN", 16, True), ("P", 2, True), ("PN", 6, True),
                          ("A", 0, True), ("AN", 4, True), ("PC", 6, False), ("PCN", 10, False)],
                net_pins=["B", "BN"], variant=variant)


def knurl_uma(variant=LV):
    """UMA (document 001's undo block), controlled by P alone: COUT = P ? CINTP : Q,
    AOUT = P ? Q : CINTP, S = P ? ~CINTP : Q. Six TGs per row, one chain each."""
    spec = Spec("knurl_uma", 13, {
        False: [(0, ["Q", P0, "COUT", P1, "CINTP", P0, "AOUT", P1, "Q", P0, "S", P1, "CINTPN"])],
        True: [(0, ["CINTP", P1, "SN", P0, "QN", P1, "AOUTN", P0, "CINTPN", P1, "COUTN", P0, "QN"])]})
    return make(spec, ["P", "PN", "Q", "QN", "CINTP", "CINTPN"],
                col_pins=[("Q", 0, False), ("QN", 12, True), ("CINTP", 4, False), ("CINTPN", 12, False),
                          ("COUT", 2, False), ("COUTN", 10, True), ("S", 10, False), ("SN", 2, True),
                          ("AOUT", 6, False), ("AOUTN", 6, True)],
                net_pins=["P", "PN"], variant=variant)


def knurl_cuccaro_slice(variant=LV):
    """One do-undo slice: the Feynman of MAJ (P = A xor B), A restored onto the power clock and
    four TG selectors on P, the MAJ's carry and the UMA's three outputs with Q written out
    (Q = C when P = 0, where the UMA reads it): CINT = P ? CIN : AR, COUT = P ? CINTP : CIN,
    S = P ? ~CINTP : CIN, AOUT = P ? AR : CINTP.
    AR and ARN are two clocked inverters (on AN and on A) sharing one split contact column, PC
    on the PMOS side and PCN on the NMOS side: 22 gate columns, so that each row breaks at the
    cell's centre column (k = 13). Three slices abutted between two taps put the middle one's
    centre just over LU.a's 20 um from the ntaps; no P+ Activ may sit there.
    The chains and the net order are the result of a search the router settles; selectors of
    the complement lines sit in the lower row where the parity of the chains asks for it.
    Carry pins on the cell edges: CIN (left) and CINT (right) on the B line, COUT (left) and
    CINTP (right) on the T line; complements on the upper row's B and T."""
    spec = Spec("knurl_cuccaro_slice", 27, {
        False: [(0, ["AN", B1, "P", B0, "A"]),
                (6, ["CIN", P0, "COUT", P1, "CINTP", P1, "SN"]),
                (14, ["ARN", P1, "AOUTN", P0, "CINTPN", P1, "S", P0, "CIN", P1, "CINT", P0, "AR"])],
        True: [(0, ["AN", B0, "PN", B1, "A"]),
               (6, ["SN", P0, "CINN", P0, "COUTN", P1, "CINTPN"]),
               (14, ["CINN", P1, "CINTN", P0, "ARN", ("A", INV), "PCN/PC", ("AN", INV), "AR", P1, "AOUT", P0, "CINTP"])]},
        edges={"CIN": ("L", 0), "CINT": ("R", 0), "COUT": ("L", 4), "CINTP": ("R", 4),
               "CINN": ("L", 10), "CINTN": ("R", 10), "COUTN": ("L", 6), "CINTPN": ("R", 6)})
    return make(spec, ["CINTP", "AOUT", "CINN", "PC", "COUTN", "SN", "AR", "AOUTN", "A", "BN", "AN", "CINT",
                       "COUT", "B", "S", "P", "CINTPN", "PCN", "CIN", "CINTN", "PN", "ARN"],
                col_pins=[("A", 4, False), ("AN", 0, False), ("S", 20, False), ("SN", 6, True),
                          ("AOUT", 24, True), ("AOUTN", 16, False), ("PCN", 20, True), ("PC", 20, True)],
                net_pins=["B", "BN"], variant=variant)


def build():
    return [knurl_maj(), knurl_uma(), knurl_cuccaro_slice()]
