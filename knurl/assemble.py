"""Assembles DRC / LVS contexts with KLayout (not Magic: Magic silently bridges implant gaps
when it writes a parent, a router's placement does not; see docs/frame.md)."""
from pathlib import Path

import klayout.db as db

from .errors import KnurlError
from .frame import HEIGHT, ROW

# the pin labels a cell carries (Metal1 and Metal2, the pin purpose: docs/frame.md)
PIN_LABELS = ((8, 25), (10, 25))
# orientation -> (rotation, mirror); each is then shifted so the cell's box stays at (x, y)
ORIENT = {"R0": (0, False), "MY": (180, True), "MX": (0, True), "R180": (180, False)}


def read_gds(path: Path) -> db.Layout:
    if not Path(path).exists():
        raise KnurlError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise KnurlError(f"{path} is not a readable GDS ({str(exc).splitlines()[0]})") from None
    return layout


class Assembly:
    def __init__(self, top: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self._sources: dict[Path, db.Layout] = {}
        self._copied: dict[tuple, str] = {}   # (source file, cell name) -> name in this layout

    def cell(self, gds: Path, name: str) -> db.Cell:
        """The cell `name` from `gds`, copied in once (with its children). Two files may hold
        cells of one name (a student's knurl_tap beside the reference taps): the second gets a
        suffixed name, so neither silently stands in for the other."""
        key = (Path(gds).resolve(), name)
        if key in self._copied:
            return self.layout.cell(self._copied[key])
        src = self._sources.setdefault(key[0], read_gds(gds))
        if not src.has_cell(name):
            raise KnurlError(f"{gds} has no cell {name}")
        unique, n = name, 1
        while self.layout.has_cell(unique):
            unique, n = f"{name}__{n}", n + 1
        target = self.layout.create_cell(unique)
        target.copy_tree(src.cell(name))
        self._copied[key] = unique
        return target

    def place(self, gds: Path, name: str, x: float, y: float = 0.0, orient: str = "R0", into=None) -> float:
        """Place with the cell's outline's lower-left corner at (x, y) (in `into`, default the
        top cell); return its width."""
        child = self.cell(gds, name)
        w, _ = outline(child)
        self.instance(child, x, y, orient, into)
        return w

    def instance(self, child: db.Cell, x: float, y: float, orient: str = "R0", into=None, size=None):
        """Place a cell already in this layout; `size` (w, h) defaults to its outline, or
        for a cell without one (an assembled row) to its bounding box from the origin."""
        w, h = size or _extent(child)
        rot, mirror = ORIENT[orient]
        dx = x + (w if orient in ("MY", "R180") else 0)
        dy = y + (h if orient in ("MX", "R180") else 0)
        (into or self.top).insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rot, mirror, dx, dy)))

    def lift_labels(self, child: db.Cell) -> int:
        """Copy the child's pin labels (PIN_LABELS) into the top cell at every instance of it, as
        the wires of a block name the nets that reach its pins: a hierarchical LVS then extracts
        them as the top's ports. Returns how many were copied."""
        copied = 0
        for inst in self.top.each_inst():
            if inst.cell_index != child.cell_index():
                continue
            for layer, purpose in PIN_LABELS:
                li = self.layout.find_layer(layer, purpose)
                if li is None:
                    continue
                for shape in child.shapes(li).each():
                    if shape.is_text():
                        self.top.shapes(self.layout.layer(layer, purpose)).insert(shape.text.transformed(inst.cplx_trans))
                        copied += 1
        return copied

    def write(self, path: Path, flatten: bool = False) -> Path:
        if flatten:
            self.top.flatten(True)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def outline(cell: db.Cell) -> tuple[float, float]:
    """Width and height of the cell's prBoundary (189/4), the abutment box."""
    li = cell.layout().find_layer(189, 4)
    box = cell.dbbox_per_layer(li) if li is not None else db.DBox()
    if box.empty():
        raise KnurlError(f"cell {cell.name} has no prBoundary (189/4): cannot abut it")
    return round(box.right, 3), round(box.top, 3)


def _extent(cell: db.Cell) -> tuple[float, float]:
    li = cell.layout().find_layer(189, 4)
    if li is not None and not cell.dbbox_per_layer(li).empty():
        return outline(cell)
    # an assembled row: its rails run from y = 0 to the height of the frame
    return round(cell.dbbox().right, 3), HEIGHT


def kit_pair(asm: "Assembly", kit_gds: Path, name: str, x: float, orient_low="R0", into=None) -> float:
    """A kit single-height cell in both rows our cell spans: the lower row upright, the upper
    row flipped (as a router places alternate rows), so VSS / VDD / VSS line up with ours."""
    w = asm.place(kit_gds, name, x, 0.0, orient_low, into=into)
    asm.place(kit_gds, name, x, ROW, "MX" if orient_low == "R0" else "R180", into=into)
    return w


def kit_row_below(asm: "Assembly", kit_gds: Path, width: float, names=("sg13g2_inv_1", "sg13g2_fill_1")):
    """A flipped row of kit cells under y = 0 (their VSS on our bottom rail), filling `width`:
    inverters, then one-site fillers for the rest."""
    x = 0.0
    inv, fill = names
    inv_w = outline(asm.cell(kit_gds, inv))[0]
    while x + inv_w <= width + 1e-6:
        asm.place(kit_gds, inv, x, -ROW, "MX")
        x = round(x + inv_w, 3)
    while x < width - 1e-6:
        x = round(x + asm.place(kit_gds, fill, x, -ROW, "MX"), 3)


__all__ = ["Assembly", "kit_pair", "outline", "read_gds", "HEIGHT"]
