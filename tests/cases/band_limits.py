"""Deliberate test bug, used only by the tests (never part of the product).

Planted faults for the band check (knurl.signoff.pdnband): lab 03's reference with one more
shape at the edge of the stock PDN's keep-out around a rail line (knurl.frame.PDN_KEEPOUT, the
via stack's landing plus the layer's spacing). For every rail line and each side of it inside
the cell: a Metal2 box one grid (5 nm) inside the keep-out (a spacing fault), one grid inside the
landing (a short), and one with its edge exactly on the keep-out (fit, the limit itself); and a
Metal3 box one grid inside Metal3's keep-out on a cell whose Metal2 is fit (one layer of the four
failing while the others pass)."""
from knurl.frame import HEIGHT, PDN_KEEPOUT, PDN_LANDING, ROW

GRID = 0.005
X0, X1 = 1.34, 1.54              # any x: the band runs across the whole cell
SIDES = ((0.0, +1), (ROW, -1), (ROW, +1), (HEIGHT, -1))   # (rail line, into the cell below / above it)
GDS_LAYER = {"Metal2": 10, "Metal3": 30}


def _box(rail: float, side: int, gap: float, length: float = 0.40) -> tuple:
    near = rail + side * gap
    far = near + side * length
    return round(min(near, far), 3), round(max(near, far), 3)


def cases() -> list:
    """Each case: name, layer, (x0, y0, x1, y1), and what the check must say: "spacing", "short"
    or None (fit)."""
    out = []
    for rail, side in SIDES:
        where = f"{'above' if side > 0 else 'below'} y={rail:g}"
        for what, gap in (("spacing", PDN_KEEPOUT["Metal2"] - GRID), ("short", PDN_LANDING["Metal2"] - GRID),
                          (None, PDN_KEEPOUT["Metal2"])):
            y0, y1 = _box(rail, side, gap)
            out.append({"name": f"Metal2 {what or 'at the limit'} {where}", "layer": "Metal2",
                        "box": (X0, y0, X1, y1), "fails": what})
    y0, y1 = _box(ROW, +1, PDN_KEEPOUT["Metal3"] - GRID)
    out.append({"name": "Metal3 spacing above y=3.78, Metal2 fit", "layer": "Metal3", "box": (X0, y0, X1, y1),
                "fails": "spacing"})
    return out


def plant(gds_in, cell_name: str, case: dict, gds_out) -> None:
    """The built reference with the case's box added (KLayout: the drawing API draws no Metal3)."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds_in))
    cell = layout.cell(cell_name)
    cell.shapes(layout.layer(GDS_LAYER[case["layer"]], 0)).insert(db.DBox(*case["box"]))
    layout.write(str(gds_out))
