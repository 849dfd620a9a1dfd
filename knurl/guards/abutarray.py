"""The library abutment array: every cell of every lab's reference abutted to every other (and
to itself), on both of its side edges, between tap cells, with sg13g2_stdcell cells beside it in
both rows it spans; checked with the kit's `run_drc.py --no_density`.

    python -m knurl.guards.abutarray     # builds build/abutarray/abutarray.gds and runs the DRC

The cells are found with knurl.lab.library_labs() (the lv labs) and built with build_source, so a lab added later
is covered without new code. Assembled with KLayout (not Magic, which bridges implant gaps).

One array row per unordered pair {a, b} (a may be b). The chain a(R0) b(R0) a(MY) b(R0) a(R0)
puts every pair of side edges face to face: a's right edge against b's left, b's right against
a's right, a's left against b's left, and b's right against a's left. A chain wider than the
tap spacing is cut: the cut repeats the last cell, so no abutment is lost. Around every chain:
knurl_tap, then a kit cell in both rows (lower row upright, upper row flipped), the chain, a kit
cell mirrored, and the next tap. Rows sit at y = 7.56 k, each row's top VSS rail the next row's
bottom VSS rail (every row is double-height with VSS at both edges, so none is mirrored).

Then one row per cell with the kit cells a flow places in any gap (the platform's FILL_CELLS:
sg13g2_fill_1, fill_2, decap_4) on both its sides, in both rows it spans, each filler once beside
a tap and once between two copies of the cell (where only the cells' rail pSD meets fill_1's):
    tap | fill_1 cell fill_1 cell fill_1 | tap | fill_2 cell(MY) fill_2 cell(MY) fill_2 | tap | ... | tap
and, apart from the array, those kit cells alone (`kit_alone`): a kit cell that fails the kit's
DRC on its own (sg13g2_fill_1: its pSD strip is below pSD.k's area unless a neighbour's merges
with it) is shown failing without our cells, and the filler rows show ours keep out of it.
"""
import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path


from .. import lab as labs
from .. import pdk
from ..assemble import Assembly, outline, read_gds
from ..build import build_cells, build_source, load_source
from ..draw import PMOS, Cell
from ..errors import KnurlError
from ..frame import EDGE_KEEPOUT, HEIGHT, MAX_TAP_SPACING
from ..signoff.drc import DrcResult, run_drc

TOP = "knurl_abutarray"
TAP = "knurl_tap"
# the kit cells whose pSD reaches furthest past the side that faces the chain (0.16 um; most reach
# 0.07): sg13g2_buf_8 on the left, sg13g2_decap_4 (a filler the platform places anywhere) mirrored
# on the right, its 0.16 um side facing the chain
KIT_LEFT, KIT_RIGHT = "sg13g2_buf_8", "sg13g2_decap_4"
# the platform's FILL_CELLS (its config.mk) but decap_8, whose neighbourhood decap_4's already is
KIT_FILLERS = (("sg13g2_fill_1", "R0"), ("sg13g2_fill_2", "MY"), ("sg13g2_decap_4", "R0"))
KIT_ALONE = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8")
KIT_ALONE_TOP = "knurl_kit_alone"
CHAIN = (0, "R0"), (1, "R0"), (0, "MY"), (1, "R0"), (0, "R0")   # (which of the pair, orientation)
SIDES = ("L", "R")


@dataclass
class LibCell:
    name: str
    lab: str
    gds: Path
    width: float


@dataclass
class ArrayResult:
    gds: Path
    cells: list
    rows: int
    instances: int
    abutments: set
    drc: DrcResult
    kit_alone: DrcResult | None = None      # the kit's filler cells each on its own

    @property
    def missing(self) -> set:
        return required_abutments([c.name for c in self.cells]) - self.abutments

    @property
    def clean(self) -> bool:
        return self.drc.clean and not self.missing

    def summary(self) -> str:
        return (f"{len(self.cells)} cells, {self.rows} rows, {self.instances} instances, "
                f"{len(self.abutments)} distinct abutments ({len(self.missing)} missing); "
                f"kit DRC: {self.drc.summary()}")


def library_cells(work: Path, progress=print) -> list:
    """Every cell of every lab's reference, built into work/<lab>/."""
    cells, seen = [], {}
    for lab in labs.library_labs():
        _, gds = build_source(lab.file("reference.py"), work / lab.name)
        for name, path in gds.items():
            if name in seen:
                raise KnurlError(f"cell {name} is drawn by both {seen[name]} and {lab.name}")
            seen[name] = lab.name
            layout = read_gds(path)
            width, height = outline(layout.cell(name))
            if abs(height - HEIGHT) > 1e-6:
                raise KnurlError(f"{lab.name}: {name} is {height} um high, not the frame's {HEIGHT}")
            cells.append(LibCell(name, lab.name, path, width))
        progress(f"  built {lab.name}: {', '.join(gds)}")
    return cells


def required_abutments(names: list) -> set:
    """Every unordered pair of (cell, side edge), a cell with itself included."""
    keys = [(n, s) for n in names for s in SIDES]
    return {tuple(sorted((p, q))) for i, p in enumerate(keys) for q in keys[i:]}


def chains(a: LibCell, b: LibCell) -> list:
    """The pair's chain, cut where it grows wider than the tap spacing (the cut repeats a cell)."""
    seq = [((a, b)[i], o) for i, o in CHAIN]
    out, cur = [], [seq[0]]
    for item in seq[1:]:
        if len(cur) >= 2 and sum(c.width for c, _ in cur) + item[0].width > MAX_TAP_SPACING:
            out.append(cur)
            cur = [cur[-1]]
        cur.append(item)
    out.append(cur)
    return out


def assemble(cells: list, tap: LibCell, path: Path, pairs: list | None = None,
             fillers: bool = True) -> tuple[Path, int]:
    """Write the array (the pair rows, then with `fillers` a kit-filler row per cell); returns
    the GDS path and the number of rows."""
    kit = pdk.stdcell_gds()
    asm = Assembly(TOP)
    if pairs is None:
        pairs = [(a, b) for i, a in enumerate(cells) for b in cells[i:]]
    for row, (a, b) in enumerate(pairs):
        y = round(row * HEIGHT, 3)
        x = 0.0
        for chain in chains(a, b):
            x += asm.place(tap.gds, TAP, x, y)
            x += _kit_pair(asm, kit, KIT_LEFT, x, y, "R0")
            for cell, orient in chain:
                x += asm.place(cell.gds, cell.name, x, y, orient)
            x += _kit_pair(asm, kit, KIT_RIGHT, x, y, "MY")
        asm.place(tap.gds, TAP, x, y)
    rows = len(pairs)
    for cell in (cells if fillers else []):
        # tap | filler | cell | filler | cell | filler, for each kit filler: beside a tap and
        # between two of the cell, where only the cells' rail pSD meets the filler's (a flow puts
        # sg13g2_fill_1 in any one-site gap between two of ours)
        y = round(rows * HEIGHT, 3)
        x = 0.0
        for filler, orient in KIT_FILLERS:
            x += asm.place(tap.gds, TAP, x, y)
            x += _kit_pair(asm, kit, filler, x, y, "R0")
            x += asm.place(cell.gds, cell.name, x, y, orient)
            x += _kit_pair(asm, kit, filler, x, y, "MY")
            x += asm.place(cell.gds, cell.name, x, y, orient)
            x += _kit_pair(asm, kit, filler, x, y, "R0")
        asm.place(tap.gds, TAP, x, y)
        rows += 1
    return asm.write(path), rows


def kit_alone(work: Path) -> DrcResult:
    """Each of the platform's filler cells on its own (20 um apart, both rows of a double row, as
    it stands in a flow), through the kit's DRC: what fails here is the kit cell's own."""
    kit = pdk.stdcell_gds()
    asm = Assembly(KIT_ALONE_TOP)
    for i, name in enumerate(KIT_ALONE):
        _kit_pair(asm, kit, name, 20.0 * i, 0.0, "R0")
    path = asm.write(work / "kit_alone.gds")
    return run_drc(path, KIT_ALONE_TOP, work / "drc_kit_alone")


def _kit_pair(asm, kit, name, x, y, orient) -> float:
    """knurl.assemble.kit_pair at the row's height: lower row as `orient`, upper row flipped."""
    w = asm.place(kit, name, x, y, orient)
    asm.place(kit, name, x, round(y + HEIGHT / 2, 3), "MX" if orient == "R0" else "R180")
    return w


def placements(gds: Path, top: str = TOP) -> list:
    """Every instance of the array as (row y, x0, x1, cell, mirrored), its outline's x span."""
    layout = read_gds(gds)
    out = []
    for inst in layout.cell(top).each_inst():
        child = inst.cell
        w, h = outline(child)
        t = inst.dcplx_trans
        if abs(h - HEIGHT) > 1e-6:          # a kit single-height cell: its double row's y
            y = round(t.disp.y - (h if t.is_mirror() else 0), 3)
            y = round(y - (y % HEIGHT), 3) if abs(y % HEIGHT) > 1e-6 else y
            out.append((y, round(t.disp.x - (w if round(t.angle) % 360 == 180 else 0), 3), None, child.name, None))
            continue
        mirrored, angle = t.is_mirror(), round(t.angle) % 360
        if (mirrored, angle) not in ((False, 0), (True, 180)):      # R0 or MY
            raise KnurlError(f"{child.name} placed in an orientation the array does not use")
        x0 = round(t.disp.x - (w if mirrored else 0), 3)
        out.append((round(t.disp.y, 3), x0, round(x0 + w, 3), child.name, mirrored))
    return out


def abutments(gds: Path, top: str = TOP) -> tuple[set, int]:
    """Read back the array: the distinct (cell, side) pairs that touch, and the instance count.
    A cell's side facing right is its R edge upright, its L edge mirrored (MY). Kit cells are
    single-height and stand between the chains: they part the cells either side of them."""
    placed = placements(gds, top)
    rows: dict = {}
    for y, x0, x1, name, mirrored in placed:
        if x1 is not None:
            rows.setdefault(y, []).append((x0, x1, name, mirrored))
    found = set()
    for row in rows.values():
        row.sort()
        for (_, xa1, na, ma), (xb0, _, nb, mb) in zip(row, row[1:]):
            if abs(xa1 - xb0) > 1e-6:
                continue                                    # a kit cell lies between them
            left = (na, "L" if ma else "R")           # the edge of the left cell that faces right
            right = (nb, "R" if mb else "L")
            found.add(tuple(sorted((left, right))))
    return found, len(placed)


def culprits(result: "ArrayResult") -> dict:
    """Each DRC marker's first point mapped to the library cells of the row it falls in
    (the row's pair): rule -> Counter of pairs."""
    from collections import Counter
    rows: dict = {}
    for y, x0, x1, name, _ in placements(result.gds):
        if x1 is not None and name != TAP:
            rows.setdefault(y, set()).add(name)
    out: dict = {}
    for v in result.drc.violations:
        try:
            x, y = (float(t) for t in v.where.split(",")[:2])
        except ValueError:
            continue
        row_y = round(max(0, min(y, HEIGHT * (len(rows) or 1) - 1e-3)) // HEIGHT * HEIGHT, 3)
        out.setdefault(v.rule, Counter())[" + ".join(sorted(rows.get(row_y, {"?"})))] += 1
    return out


def build_array(work: Path, progress=print, cells: list | None = None) -> ArrayResult:
    """Build the library (or use `cells`), assemble the array, run the kit DRC."""
    start = time.time()
    work.mkdir(parents=True, exist_ok=True)
    progress("abutment array: building every lab's reference")
    library = library_cells(work / "cells", progress)
    tap = next((c for c in library if c.name == TAP), None)
    if tap is None:
        raise KnurlError(f"no lab draws {TAP}: the array has no tap cell")
    cells = library if cells is None else cells
    path, rows = assemble(cells, tap, work / "abutarray.gds")
    found, count = abutments(path)
    progress(f"abutment array: {len(cells)} cells, {rows} rows, {count} instances -> {path}")
    progress("abutment array: kit run_drc.py --no_density ...")
    drc = run_drc(path, TOP, work / "drc")
    result = ArrayResult(path, cells, rows, count, found, drc, kit_alone(work))
    progress(f"abutment array: {result.summary()} ({time.time() - start:.0f} s)")
    progress(f"the kit's filler cells alone ({', '.join(KIT_ALONE)}): kit DRC: {result.kit_alone.summary()}")
    return result


def _rail_strip(m) -> bool:
    """A pSD marker of the frame's along a VSS rail (across y = 0 or the cell's top)."""
    return m.layer == "pSD" and any(m.y0 < y < m.y1 for y in (0.0, HEIGHT))


def damaged(cell: Cell, pull: float = 0.31) -> Cell:
    """A copy of `cell` drawn as if without the frame's pSD over its PMOS zones, and its PMOS Activ
    pulled in to `pull` from the side edges (the kit's usual 0.31, not the frame's 0.18): its
    grown pSD then stops short of the edge, and two such cells (or one and a kit cell) leave a pSD
    gap that the kit DRC must catch."""
    markers = [m for m in cell.markers if m.layer != "pSD" or _rail_strip(m)]
    out = Cell(cell.name, cell.width, cell.height, list(cell.boxes), list(cell.pins), markers)
    moved = 0
    for i, b in enumerate(out.boxes):
        if b.layer == "Activ" and b.on == PMOS and (b.x0 < pull or b.x1 > cell.width - pull):
            out.boxes[i] = type(b)(b.layer, b.on, max(b.x0, pull), b.y0, min(b.x1, round(cell.width - pull, 3)), b.y1)
            moved += 1
    if not moved:
        raise KnurlError(f"{cell.name} has no PMOS Activ within {pull} of its edges to pull in")
    return out


def without_rail_psd(cell: Cell) -> Cell:
    """A copy of `cell` without the frame's pSD strips along its VSS rails: a kit sg13g2_fill_1
    beside it is then left with its own strip, below pSD.k's area, which the kit DRC must catch."""
    kept = [m for m in cell.markers if not _rail_strip(m)]
    if len(kept) == len(cell.markers):
        raise KnurlError(f"{cell.name} has no rail pSD strip to take away")
    return Cell(cell.name, cell.width, cell.height, list(cell.boxes), list(cell.pins), kept)


def damaged_array(work: Path, progress=print, damage: str = "pulled") -> ArrayResult:
    """The first library cell whose PMOS Activ reaches the edge keep-out, damaged (`pulled`: its
    PMOS Activ pulled in; `rail_psd`: its rail pSD strips taken away), in an array of its own (it
    against itself and the kit cells, between taps; with the kit's filler cells for `rail_psd`)."""
    for lab in labs.library_labs():
        for cell in load_source(lab.file("reference.py")):
            if any(b.layer == "Activ" and b.on == PMOS and b.x0 <= EDGE_KEEPOUT + 1e-6 for b in cell.boxes):
                bad = damaged(cell) if damage == "pulled" else without_rail_psd(cell)
                gds = build_cells([bad], work / "damaged")[bad.name]
                frame = labs.load("01-frame")
                _, taps = build_source(frame.file("reference.py"), work / "tap")
                tap_layout = read_gds(taps[TAP])
                tap = LibCell(TAP, frame.name, taps[TAP], outline(tap_layout.cell(TAP))[0])
                lib = LibCell(bad.name, lab.name, gds, bad.width)
                path, rows = assemble([lib], tap, work / "abutarray_damaged.gds", fillers=damage != "pulled")
                found, count = abutments(path)
                progress(f"damaged array: {bad.name} ({damage}), kit DRC ...")
                drc = run_drc(path, TOP, work / "drc_damaged")
                result = ArrayResult(path, [lib], rows, count, found, drc)
                progress(f"damaged array: {result.summary()}")
                return result
    raise KnurlError("no library cell has PMOS Activ at the edge keep-out to damage")


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m knurl.guards.abutarray", description=__doc__.splitlines()[0])
    p.add_argument("--work", type=Path, default=Path.cwd() / "build" / "abutarray",
                   help="where the cells, the array GDS and the DRC reports go")
    args = p.parse_args(argv)
    try:
        result = build_array(args.work)
    except KnurlError as exc:
        print(f"knurl.guards.abutarray: {exc}", file=sys.stderr)
        return 2
    if result.missing:
        print(f"missing abutments: {sorted(result.missing)[:5]}")
    for rule, pairs in sorted(culprits(result).items()):
        print(f"  {rule}: " + ", ".join(f"{p} x{n}" for p, n in pairs.most_common(6)))
    print(f"abutment array {'CLEAN' if result.clean else 'NOT CLEAN'}: {result.summary()}")
    return 0 if result.clean else 1


if __name__ == "__main__":
    sys.exit(main())
