"""The library LEF, written from the built layouts (KLayout reads the GDS; no Magic `lef write`).

- SITE knurl_dh (frame.SITE_NAME), 0.48 x 7.56, CLASS CORE, SYMMETRY Y.
- A MACRO per cell: CLASS CORE (CORE WELLTAP for a tap cell, CORE SPACER for a fill cell, as
  the kit's fill), SITE knurl_dh, SYMMETRY X Y, ORIGIN 0 0, SIZE from the prBoundary (189/4).
- PINs: the polygons on the pin purpose (Metal1 8/2, Metal2 10/2) under a label of that pin
  (8/25, 10/25), grown to all the drawn Metal1 and Metal2 of that net (joined by touching or
  through Via1 19/0), as the kit's cells give the whole net's metal as the pin. A pin-purpose
  piece of a Metal1 track with the rest of the track in OBS leaves the router no room for a via
  pad (the same net's obstruction is still an obstruction); the whole net gives it every landing.
  Every labelled shape belongs to the pin, so VSS carries both its rails; VDD and VSS are not
  grown (a rail pin is the rail).
  DIRECTION from the pin plan; VDD USE POWER, VSS USE GROUND (SHAPE ABUTMENT on rails).
- OBS: the rest of Metal1 (8/0) and Metal2 (10/0): drawing minus the pin shapes; and every Via1
  cut (19/0), a pin's own too: a router may drop its own via onto a pin's metal, and one that
  overlapped a cut of ours left a Via1 of no legal size (V1.a) and its Metal2 unenclosed (M2.c1):
  measured: 21 such errors in the full-profile routed block before the cuts were listed.
Coordinates in um, three decimals (the 1 nm grid).
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from .. import frame
from ..assemble import outline, read_gds
from ..errors import KnurlError

LAYERS = {"Metal1": {"drawing": (8, 0), "pin": (8, 2), "label": (8, 25)},
          "Metal2": {"drawing": (10, 0), "pin": (10, 2), "label": (10, 25)}}
VIA1 = (19, 0)
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT", "power": "INOUT", "ground": "INOUT"}
CLASS = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _num(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _region(layout: db.Layout, cell: db.Cell, ld: tuple) -> db.Region:
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def _labels(layout: db.Layout, cell: db.Cell, ld: tuple) -> list:
    li = layout.find_layer(*ld)
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, t.x, t.y))
        it.next()
    return out


def _rects(region: db.Region, dbu: float) -> list:
    """Manhattan polygons cut into rectangles, sorted (so the output is stable)."""
    boxes = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids) if not poly.is_box() else [poly]:
            b = part.bbox()
            if part.area() != b.area():
                raise KnurlError("a non-Manhattan shape in a pin or obstruction layer")
            boxes.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(boxes, key=lambda r: (r[1], r[0], r[3], r[2]))


def _rect_lines(rects: list, indent: str) -> list:
    return [f"{indent}RECT {' '.join(_num(v) for v in r)} ;" for r in rects]


def labelled_shapes(layout: db.Layout, cell: db.Cell, pin: str) -> dict:
    """{layer: Region} of the pin-purpose polygons under a label `pin`."""
    out = {}
    for lname, lay in LAYERS.items():
        shapes = _region(layout, cell, lay["pin"]).merged()
        marks = [db.Point(x, y) for s, x, y in _labels(layout, cell, lay["label"]) if s == pin]
        out[lname] = db.Region([p for p in shapes.each() if any(p.inside(m) for m in marks)])
    return out


def pin_net(layout: db.Layout, cell: db.Cell, pin: str) -> dict:
    """{layer: Region}: the labelled shapes of `pin` grown over the drawn Metal1 / Metal2 they
    touch, and across Via1 cuts, until nothing more joins (the pin's whole net on the two layers)."""
    drawn = {l: _region(layout, cell, lay["drawing"]).merged() for l, lay in LAYERS.items()}
    cuts = _region(layout, cell, VIA1).merged()
    net = labelled_shapes(layout, cell, pin)
    for l in net:
        net[l] = (net[l] + drawn[l].interacting(net[l])).merged()
    while True:
        m1_cuts = cuts.interacting(net["Metal1"])
        m2_cuts = cuts.interacting(net["Metal2"])
        grown_m2 = (net["Metal2"] + drawn["Metal2"].interacting(m1_cuts)).merged()
        grown_m1 = (net["Metal1"] + drawn["Metal1"].interacting(m2_cuts)).merged()
        if grown_m1.area() == net["Metal1"].area() and grown_m2.area() == net["Metal2"].area():
            return net
        net = {"Metal1": grown_m1, "Metal2": grown_m2}


def macro(gds: Path, plan) -> str:
    """One MACRO block for the cell `plan.name` in `gds`."""
    layout = read_gds(gds)
    cell = layout.cell(plan.name)
    if cell is None:
        raise KnurlError(f"{gds} has no cell {plan.name}")
    width, height = outline(cell)
    if abs(height - frame.HEIGHT) > 1e-6:
        raise KnurlError(f"{plan.name}: height {height} is not the site's {frame.HEIGHT}")
    dbu = layout.dbu
    lines = [f"MACRO {plan.name}", f"  CLASS {CLASS.get(plan.kind, 'CORE')} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {plan.name} 0 0 ;", f"  SIZE {_num(width)} BY {_num(height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {frame.SITE_NAME} ;"]
    pin_area = {name: db.Region() for name in LAYERS}
    for pin in plan.pins:
        ports = []
        if all(r.is_empty() for r in labelled_shapes(layout, cell, pin.name).values()):
            raise KnurlError(f"{plan.name}: pin {pin.name} has no labelled shape on a pin purpose")
        # a rail pin stays the rails (SHAPE ABUTMENT: placement and the rail-parity check read
        # it as the rail; the contacts' stubs under it are the cell's own business)
        shapes = labelled_shapes if pin.dir in ("power", "ground") else pin_net
        for lname, mine in shapes(layout, cell, pin.name).items():
            if not mine.is_empty():
                if not (pin_area[lname] & mine).is_empty():
                    raise KnurlError(f"{plan.name}: pin {pin.name} shares its {lname} with another pin")
                pin_area[lname] += mine
                ports.append((lname, _rects(mine, dbu)))
        lines += [f"  PIN {pin.name}", f"    DIRECTION {DIRECTION[pin.dir]} ;"]
        use = {"power": "POWER", "ground": "GROUND"}.get(pin.dir, "SIGNAL")
        lines.append(f"    USE {use} ;")
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for lname, rects in ports:
            lines.append(f"      LAYER {lname} ;")
            lines += _rect_lines(rects, "        ")
        lines += ["    END", f"  END {pin.name}"]
    obs = []
    for lname, lay in LAYERS.items():
        rest = _region(layout, cell, lay["drawing"]) - pin_area[lname]
        rects = _rects(rest, dbu)
        if rects:
            obs.append(f"    LAYER {lname} ;")
            obs += _rect_lines(rects, "      ")
    cut_rects = _rects(_region(layout, cell, VIA1), dbu)
    if cut_rects:
        obs.append("    LAYER Via1 ;")
        obs += _rect_lines(cut_rects, "      ")
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {plan.name}")
    return "\n".join(lines) + "\n"


def library(macros: list) -> str:
    head = ["# knurl double-height cells for IHP SG13G2. Generated by `python -m knurl.views`",
            "# from the built reference layouts; do not edit.",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {frame.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {_num(frame.SITE_WIDTH)} BY {_num(frame.HEIGHT)} ;", f"END {frame.SITE_NAME}", ""]
    return "\n".join(head) + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"


# -- reading back (for the checks) --------------------------------------------------------
def read_pins(text: str) -> dict:
    """{macro: {pin: [(layer, (x0, y0, x1, y1)), ...]}} from a LEF written by library()."""
    out: dict = {}
    macro_name = pin = layer = None
    in_obs = False
    for raw in text.splitlines():
        w = raw.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro_name, pin, in_obs = w[1], None, False
            out[macro_name] = {}
        elif w[0] == "PIN" and macro_name:
            pin = w[1]
            out[macro_name][pin] = []
        elif w[0] == "OBS":
            in_obs, pin = True, None
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and pin and not in_obs:
            out[macro_name][pin].append((layer, tuple(float(v) for v in w[1:5])))
    return out


def pins_on_shapes(text: str, gds_of: dict) -> list:
    """Problems: every PIN rectangle must lie on the metal of that pin's net in the layout (pin_net).
    gds_of: macro name -> GDS path."""
    problems = []
    for name, pins in read_pins(text).items():
        if name not in gds_of:
            problems.append(f"{name}: no built layout to compare with")
            continue
        layout = read_gds(gds_of[name])
        cell = layout.cell(name)
        dbu = layout.dbu
        for pin, rects in pins.items():
            net = pin_net(layout, cell, pin)     # a rail pin's rails are part of its net too
            if all(r.is_empty() for r in labelled_shapes(layout, cell, pin).values()):
                problems.append(f"{name}/{pin}: no labelled pin shape in the layout")
            for lname, r in rects:
                if lname not in LAYERS:
                    problems.append(f"{name}/{pin}: pin on layer {lname}, not Metal1/Metal2")
                    continue
                mine = net[lname]
                box = db.Region(db.Box(*(round(v / dbu) for v in r)))
                if not (box - mine).is_empty():
                    problems.append(f"{name}/{pin}: {lname} RECT {' '.join(_num(v) for v in r)} is not on its pin's metal")
    return problems
