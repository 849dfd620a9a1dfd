"""Assembles DRC / LVS contexts with KLayout (not Magic: Magic silently bridges implant gaps
when it writes a parent, a router's placement does not; see docs/frame.md)."""
from pathlib import Path

import klayout.db as db

from .errors import KnurlError
from .frame import HEIGHT, ROW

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

    def cell(self, gds: Path, name: str) -> db.Cell:
        """The cell `name` from `gds`, copied in once (with its children)."""
        found = self.layout.cell(name)
        if found is not None:
            return found
        src = self._sources.setdefault(Path(gds), read_gds(gds))
        if not src.has_cell(name):
            raise KnurlError(f"{gds} has no cell {name}")
        target = self.layout.create_cell(name)
        target.copy_tree(src.cell(name))
        return target

    def place(self, gds: Path, name: str, x: float, y: float = 0.0, orient: str = "R0") -> float:
        """Place with the cell's outline's lower-left corner at (x, y); return its width."""
        child = self.cell(gds, name)
        w, h = outline(child)
        rot, mirror = ORIENT[orient]
        dx = x + (w if orient in ("MY", "R180") else 0)
        dy = y + (h if orient in ("MX", "R180") else 0)
        self.top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rot, mirror, dx, dy)))
        return w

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


def kit_pair(asm: "Assembly", kit_gds: Path, name: str, x: float, orient_low="R0") -> float:
    """A kit single-height cell in both rows our cell spans: the lower row upright, the upper
    row flipped (as a router places alternate rows), so VSS / VDD / VSS line up with ours."""
    w = asm.place(kit_gds, name, x, 0.0, orient_low)
    asm.place(kit_gds, name, x, ROW, "MX" if orient_low == "R0" else "R180")
    return w


__all__ = ["Assembly", "kit_pair", "outline", "read_gds", "HEIGHT"]
