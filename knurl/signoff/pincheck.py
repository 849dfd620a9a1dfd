"""The pins item: every pin of the plan on its layer and track, as a shape on the kit's pin
purpose (x/2) with its label on x/25, inside the cell's outline."""
import klayout.db as db

from ..assemble import outline, read_gds
from ..frame import HEIGHT, ROW

PIN_GDS = {"Metal1": (8, 2, 8, 25), "Metal2": (10, 2, 10, 25)}


def check_pins(gds, cell_name: str, plan) -> list:
    """Returns one problem string per pin that is not right (empty list: all right)."""
    layout = read_gds(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"no cell {cell_name} in the GDS"]
    width, height = outline(cell)
    problems = []
    for pin in plan.pins:
        shape_l, shape_d, text_l, text_d = PIN_GDS[pin.layer]
        shapes = _region(layout, cell, shape_l, shape_d)
        labels = [t for t in _texts(layout, cell, text_l, text_d) if t[0] == pin.name]
        if not labels:
            problems.append(f"{pin.name}: no label on {pin.layer} pin purpose ({text_l}/{text_d})")
            continue
        mine = [p for p in shapes.each() if any(p.inside(db.Point(x, y)) or p.bbox().contains(db.Point(x, y))
                                                for _, x, y in labels)]
        if not mine:
            problems.append(f"{pin.name}: label not on a {pin.layer} pin shape ({shape_l}/{shape_d})")
            continue
        boxes = [p.bbox() for p in mine]
        if not _on_track(pin, boxes, layout.dbu):
            problems.append(f"{pin.name}: not on its track ({_track_text(pin)})")
            continue
        inside = db.Box(0, 0, round(width / layout.dbu), round(height / layout.dbu))
        if pin.dir not in ("power", "ground") and not all(inside.contains(b.p1) and inside.contains(b.p2) for b in boxes):
            problems.append(f"{pin.name}: pin shape leaves the cell outline")
    return problems


def _on_track(pin, boxes, dbu) -> bool:
    if pin.x is not None:
        x = round(pin.x / dbu)
        hits = [b for b in boxes if b.left <= x <= b.right]
        if pin.row == "lower":
            hits = [b for b in hits if b.top <= round(ROW / dbu)]
        elif pin.row == "upper":
            hits = [b for b in hits if b.bottom >= round(ROW / dbu)]
        return bool(hits)
    y = round(pin.y / dbu)
    ys = {y, round((HEIGHT - pin.y) / dbu)} if pin.dir == "ground" else {y}
    return all(any(b.bottom <= yy <= b.top for b in boxes) for yy in ys)


def _track_text(pin) -> str:
    return f"x = {pin.x}" if pin.x is not None else f"y = {pin.y}"


def _region(layout, cell, l, d) -> db.Region:
    li = layout.find_layer(l, d)
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def _texts(layout, cell, l, d) -> list:
    li = layout.find_layer(l, d)
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            t = shape.text.transformed(it.trans())
            out.append((t.string, t.x, t.y))
        it.next()
    return out
