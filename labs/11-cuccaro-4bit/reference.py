"""Reference layout of lab 11: knurl_cuccaro4, a 4-bit ripple-carry adder tiled from lab 06's
slice, as 'A Review on Performances of Reversible Ripple-Carry Adders' (the review) and the 4-bit
adder chip-test paper build theirs: a do-undo slice for each bit but the most significant, and
for the MSB two Feynman gates (P3 = A3 xor B3, S3 = P3 xor C3) whose cell
also closes the carry chain (C3, the top slice's CINT, comes back as its CINTP).

Left to right (every piece abutted, nothing wired between them but what abutment joins):

    feed tap | slice 0 | slice 1 | feed tap | slice 2 | MSB end | tap

The slices and the MSB end are drawn by lab 06's reference code (imported from its file, not
copied): the slice is lab 06's `knurl_cuccaro_slice` with its carry lines run out to its edges
(`carry_edges`: the library's slice keeps its signal metal off its sides and has the carries as
Metal2 pins), the MSB end a new chain spec on the same router. A feed tap is lab 01's tap cell (the frame's `add_taps`) with the four carry lines
of the slice carried across it on Metal1; the first feed tap's lines stop short of the adder's
own left side by the frame's side keep-out (knurl.frame.SIDE_KEEPOUT), as every cell's signal
metal does, so that any cell, ours or the kit's, may stand against that side. Taps sit inside the cell because a row of slices is
longer than LU.a allows (every P+ Activ within 20 um of an NWell tie): with them no point is
more than 13.44 um from a tie, and the cell starts and ends on a tap, so copies abutted either
way round (the ABUT item mirrors one) keep the spacing.

The tiled cell is drawn flat (the drawing API has no instances): each piece is built on its
own and its shapes are copied in at its x offset; only the adder's own pins are labelled.
"""
import importlib.util
from pathlib import Path

from knurl.frame import HEIGHT, SIDE_KEEPOUT, SITE_WIDTH, add_taps, new_cell

LABS = Path(__file__).resolve().parent.parent
NAME = "knurl_cuccaro4"
BITS = 4
TAP_SITES = 2
MSB_SITES = 13
# the carry lines' end short of the adder's left side: the frame's keep-out, no signal Metal1
# nearer a side (the lines inside the adder run to its pieces' edges, where they meet)
LEFT_SIDE_GAP = SIDE_KEEPOUT["Metal1"]


def lab06():
    """Lab 06's reference module, loaded from its file (lab folders are no packages)."""
    spec = importlib.util.spec_from_file_location("knurl_lab06_reference", LABS / "06-cuccaro-slice/reference.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


REF = lab06()
# the heights of the tiled slice's carry lines (lab 06's CARRY_TRACKS), where each carry leaving one
# slice meets the next slice's: CIN / CINT, CINN / CINTN, COUT / CINTP, COUTN / CINTPN
CARRY_Y = {pair: REF.TRACK_Y[t] for pair, t in REF.CARRY_TRACKS.items()}


class ClosureSpec(REF.Spec):
    """A Spec whose nets may have more than one Metal1 line to the cell edge (`extra_edges`,
    (net, (side, track)) pairs): the MSB end takes C where the top slice's CINT leaves and hands
    it back where that slice's CINTP enters, one net with two edge lines."""

    def __init__(self, name, K, rows, crossings, edges, extra_edges):
        super().__init__(name, K, rows, crossings, edges)
        self.extra_edges = extra_edges


class ClosureRouter(REF.Router):
    """Lab 06's router with the extra edge lines of a ClosureSpec as terminals."""

    def __init__(self, spec):
        super().__init__(spec)
        for net, (side, t) in spec.extra_edges:
            self.m1[(-1 if side == "L" else self.K, t)] = net
        self.fixed_m1 = dict(self.m1)

    def terminals(self, net):
        groups = super().terminals(net)
        for n, (side, t) in self.s.extra_edges:
            if n == net:
                groups.append({(-1 if side == "L" else self.K, t, "M1")})
        return groups


def msb_end():
    """The MSB end: two dual-line Feynman gates and the carry closure.
    P = A xor B (P takes A while B = 0, AN while B = 1), S = P xor C (S takes C while P = 0, CN
    while P = 1). C enters on the left edge where the top slice's CINT leaves and leaves again
    where that slice's CINTP enters: C_int' = C_int, as the review closes the chain; CN the
    same at the complements' heights. A passes straight through (A_out = A).
    Lower row: the S and SN selectors (C and CN stay in it, beside their edge lines); upper row:
    the Feynman gate. Three nets cross under the rail, each as GatPoly in a column free in both
    rows: C at k = 0 (its CIN line is the upper row's), P at k = 1 and PN at k = 11. Those free
    columns are the site the end grew by (12 to 13 sites). The chains and crossings are the
    first of a small search over chain orders whose crossings fit under the rail and whose rows
    lab 06's router wires."""
    P0, P1, B0, B1 = ("P", 0), ("P", 1), ("B", 0), ("B", 1)
    (c_in, c_out), (cn_in, cn_out) = (REF.CARRY_TRACKS[("CIN", "CINT")], REF.CARRY_TRACKS[("COUT", "CINTP")]), \
        (REF.CARRY_TRACKS[("CINN", "CINTN")], REF.CARRY_TRACKS[("COUTN", "CINTPN")])
    spec = ClosureSpec("knurl_cuccaro_msb", MSB_SITES - 1, {
        False: [(2, ["C", P0, "S", P1, "CN", P0, "SN", P1, "C"])],
        True: [(2, ["A", B0, "P", B1, "AN", B0, "PN", B1, "A"])]},
        crossings=[("C", 0, 0, "poly"), ("P", 1, 1, "poly"), ("PN", 11, 11, "poly")],
        edges={"C": ("L", c_in), "CN": ("L", cn_in)},
        extra_edges=[("C", ("L", c_out)), ("CN", ("L", cn_out))])
    r = ClosureRouter(spec)
    r.run(["C", "CN", "P", "PN", "B", "BN", "A", "AN", "S", "SN"])
    for net in ("B", "BN"):
        r.metal2_for_pin(net)
    cell = REF.draw(spec, r)
    pins = {}
    for name, k, upper in (("A", 10, True), ("AN", 6, True), ("S", 4, False), ("SN", 8, False),
                           ("P", 4, True), ("PN", 8, True)):
        pins[name] = _column_pin(k, upper)
    for name in ("B", "BN"):
        pins[name] = _net_pin(r, name)
    return cell, pins


def _column_pin(k, upper):
    x = REF.x_of(k)
    y0, y1 = REF.YC_N - 0.15, REF.YC_P + 0.15
    if upper:
        y0, y1 = round(HEIGHT - y1, 3), round(HEIGHT - y0, 3)
    return ("Metal2", x - REF.M2_W / 2, y0, x + REF.M2_W / 2, y1)


def _net_pin(r, net):
    """The pin on a net's longest Metal2 run in one row (as lab 06's make() places it)."""
    k, t0, t1 = REF.net_pin_run(r, net)
    x = REF.x_of(k)
    return ("Metal2", x - REF.M2_W / 2, REF.TRACK_Y[t0] - 0.15, x + REF.M2_W / 2, REF.TRACK_Y[t1] + 0.15)


def feed_tap(x0=0.0):
    """Lab 01's tap (ties under the rails) with the slice's four carry lines across it, from x0
    to its right side (x0 > 0: the tap at the adder's left side, whose lines stop short of it)."""
    cell = new_cell("knurl_tap_feed", TAP_SITES)
    add_taps(cell)
    for y in CARRY_Y.values():
        cell.rect("Metal1", x0, y - REF.LINE_H / 2, cell.width, y + REF.LINE_H / 2)
    return cell


def plain_tap():
    cell = new_cell("knurl_tap", TAP_SITES)
    add_taps(cell)
    return cell


def _paste(top, piece, dx):
    """A piece's shapes at x offset dx: the boxes Magic draws and the markers (pSD) it does not."""
    for b in piece.boxes + piece.markers:
        top.rect(b.layer, b.x0 + dx, b.y0, b.x1 + dx, b.y1, on=b.on)


def _slice_pins(piece):
    """name -> (layer, x0, y0, x1, y1) of a piece's pins (one shape each; the rails left out)."""
    return {p.name: (p.layer, p.x0, p.y0, p.x1, p.y1) for p in piece.pins if p.name not in ("VDD", "VSS")}


def tiles():
    """The pieces left to right: (kind, bit, Cell, pins)."""
    out = [("tap", None, feed_tap(LEFT_SIDE_GAP), {})]
    for bit in range(BITS - 1):
        if bit == 2:
            out.append(("tap", None, feed_tap(), {}))
        piece = REF.knurl_cuccaro_slice(carry_edges=True)
        out.append(("slice", bit, piece, _slice_pins(piece)))
    msb, pins = msb_end()
    out.append(("msb", BITS - 1, msb, pins))
    out.append(("tap", None, plain_tap(), {}))
    return out


# pins of each slice that become the adder's pins, with the bit number appended; slice 0's carry
# lines at its left edge, carried across the first feed tap, are the adder's CIN / COUT
SLICE_PINS = ("A", "AN", "B", "BN", "S", "SN", "AOUT", "AOUTN", "PC", "PCN")
LEFT_CARRY = {"CIN": ("CIN", "CINT"), "CINN": ("CINN", "CINTN"), "COUT": ("COUT", "CINTP"), "COUTN": ("COUTN", "CINTPN")}


def knurl_cuccaro4():
    parts = tiles()
    sites = sum(round(p[2].width / SITE_WIDTH) for p in parts)
    cell = new_cell(NAME, sites)
    # slice 0's carry lines, from LEFT_SIDE_GAP across the feed tap to the slice's first column
    slice0 = parts[0][2].width
    for name, pair in LEFT_CARRY.items():
        y = CARRY_Y[pair]
        cell.pin(name, "Metal1", LEFT_SIDE_GAP, round(y - REF.LINE_H / 2, 3), round(slice0 + REF.PAD_W, 3), round(y + REF.LINE_H / 2, 3))
    x = 0.0
    for kind, bit, piece, pins in parts:
        _paste(cell, piece, x)
        for name, (layer, x0, y0, x1, y1) in sorted(pins.items()):
            if kind == "slice" and name in SLICE_PINS:
                cell.pin(f"{name}{bit}", layer, x0 + x, y0, x1 + x, y1)
            elif kind == "msb":
                cell.pin(f"{name}{bit}", layer, x0 + x, y0, x1 + x, y1)
        x = round(x + piece.width, 3)
    return cell


def build():
    return [knurl_cuccaro4()]
