"""No copy of a kit cell: Activ, GatPoly and Metal1 of each of our cells XORed against every
cell of sg13g2_stdcell.gds.

Our cells are two rows tall (7.56), the kit's one (3.78). Each kit cell is tried in each of the
8 orientations (4 rotations, each plain and mirrored), its outline's lower-left corner put at
x = 0 and at every further site (0.48 um) where it still fits inside our width, and at y = 0
(our lower row) and y = 3.78 (our upper row; the kit's own flipped-row placement is the MX
orientation there). Our shapes are clipped to the window the kit cell covers there (its outline
and its shapes, so the rails' halves outside the outline count), so a kit cell copied into one
row of ours is found whatever the other row holds. A placement whose XOR is empty on all three
layers is a copy. Per (our cell, kit cell) pair the smallest XOR area over all placements is
reported; a branch-and-bound on that minimum keeps the search to region ops that can still win.
"""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import cores, lab as labs, pdk
from ..assemble import read_gds
from ..build import build_source
from ..errors import KnurlError
from ..frame import ROW, SITE_WIDTH

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
OUTLINE = (189, 4)
DBU = 0.001
ROWS = {"lower": 0.0, "upper": ROW}
# the 8 orientations as (rotation in quarter turns, mirrored first at the x axis); KLayout
# names them r0 r90 r180 r270 m0 m45 m90 m135 (MX = m0: y -> -y; MY = m90: x -> -x)
ORIENTATIONS = {
    "R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
    "MX": (0, True), "M45": (1, True), "MY": (2, True), "M135": (3, True),
}


@dataclass
class Shapes:
    """One cell's three layers (merged, in dbu) and its outline."""
    name: str
    regions: dict
    outline: db.Box

    def areas(self) -> dict:
        return {k: r.area() for k, r in self.regions.items()}


@dataclass
class Match:
    kit: str
    area: float = float("inf")       # um^2, summed over the three layers
    per_layer: dict = field(default_factory=dict)
    placement: str = ""

    @property
    def copy(self) -> bool:
        return self.area == 0


def read_shapes(layout: db.Layout, cell: db.Cell) -> Shapes:
    if abs(layout.dbu - DBU) > 1e-12:
        raise KnurlError(f"{cell.name}: database unit {layout.dbu}, expected {DBU}")
    regions = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        regions[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    li = layout.find_layer(*OUTLINE)
    outline = cell.bbox_per_layer(li) if li is not None else db.Box()
    if outline.empty():
        raise KnurlError(f"cell {cell.name} has no prBoundary (189/4)")
    return Shapes(cell.name, regions, outline)


def kit_cells(gds: Path | None = None) -> list:
    layout = read_gds(gds or pdk.stdcell_gds())
    return [read_shapes(layout, c) for c in layout.top_cells()]


def build_ours(build_dir: Path, sources: list | None = None) -> list:
    """(GDS path, cell name) of every cell of every lab's reference (whatever labs exist), or of
    the given (tag, layout source) pairs."""
    build_dir = build_dir.resolve()     # Magic runs in the output folder: relative paths would break
    jobs = sources or [(lab.name, lab.file("reference.py")) for lab in labs.all_labs()]
    out = []
    for tag, source in jobs:
        cells, gds = build_source(Path(source), build_dir / tag)
        out += [(gds[cell.name], cell.name) for cell in cells]
    return out


def load_ours(path: Path, name: str) -> Shapes:
    layout = read_gds(path)
    return read_shapes(layout, layout.cell(name))


def our_cells(build_dir: Path, sources: list | None = None) -> list:
    return [load_ours(path, name) for path, name in build_ours(build_dir, sources)]


@dataclass
class Oriented:
    """A kit cell in one orientation, moved so its outline's lower-left corner is at 0, 0."""
    orient: str
    regions: dict
    areas: dict
    outline: db.Box
    extent: db.Box        # outline plus shapes (the rails reach 0.22 past the outline)


def orient_all(kit: Shapes) -> list:
    out = []
    for name, (rot, mirror) in ORIENTATIONS.items():
        t = db.Trans(rot, mirror, 0, 0)
        box = kit.outline.transformed(t)
        t = db.Trans(-box.left, -box.bottom) * t
        regions = {k: r.transformed(t) for k, r in kit.regions.items()}
        extent = kit.outline.transformed(t)
        for r in regions.values():
            if not r.is_empty():
                extent += r.bbox()
        out.append(Oriented(name, regions, {k: r.area() for k, r in regions.items()},
                            kit.outline.transformed(t), extent))
    return out


def offsets(ours: Shapes, kit: Oriented) -> list:
    """(x, y, label) of each placement: x = 0 and every site where the kit cell still fits."""
    site = round(SITE_WIDTH / DBU)
    room = ours.outline.right - kit.outline.width()
    xs = [0] + list(range(site, room + 1, site))
    return [(x, round(y / DBU), f"{row} x={x * DBU:.2f}") for row, y in ROWS.items() for x in xs]


def compare(ours: Shapes, kit_name: str, oriented: list) -> Match:
    best = Match(kit_name)
    bound = float("inf")           # dbu^2; a placement is abandoned once its partial sum reaches it
    for o in oriented:
        for x, y, label in offsets(ours, o):
            shift = db.Trans(x, y)
            box = o.extent.transformed(shift)
            # |area difference| per layer is a lower bound of the XOR area, and costs no new region
            if sum(abs(ours.regions[k].area(box) - o.areas[k]) for k in LAYERS) >= bound:
                continue
            window = db.Region(box)
            total, layers = 0, {}
            for name, kit_region in o.regions.items():
                xor = ((ours.regions[name] & window) ^ kit_region.transformed(shift)).area()
                layers[name] = xor
                total += xor
                if total >= bound:
                    break
            else:
                bound = total
                best = Match(kit_name, total * DBU * DBU,
                             {k: v * DBU * DBU for k, v in layers.items()}, f"{o.orient} {label}")
                if total == 0:
                    return best
    return best


def check(ours_list: list, kits: list) -> dict:
    """our cell name -> list of Match, one per kit cell, smallest XOR first."""
    prepared = [(k.name, orient_all(k)) for k in kits]
    return {ours.name: sorted((compare(ours, name, o) for name, o in prepared), key=lambda m: m.area)
            for ours in ours_list}


_KITS = None


def _check_file(ref: tuple) -> tuple:
    """One of our cells against the whole kit, in a worker process (regions do not pickle)."""
    global _KITS
    if _KITS is None:
        _KITS = kit_cells()
    ours = load_ours(*ref)
    return ours.name, check([ours], _KITS)[ours.name]


def check_files(refs: list, jobs: int | None = None) -> dict:
    """check() over (GDS path, cell name) pairs, one process per core (it is all region ops)."""
    jobs = jobs or cores.available()
    if jobs == 1 or len(refs) == 1:
        return dict(map(_check_file, refs))
    with ProcessPoolExecutor(max_workers=min(jobs, len(refs))) as pool:
        return dict(pool.map(_check_file, refs))


def report(results: dict, pairs_file: Path | None = None, show: int = 3) -> list:
    """Prints the table; returns the names of our cells that copy a kit cell."""
    copies = []
    print(f"{'our cell':20s} {'kit cell':22s} {'min XOR um2':>11s}  {'Activ':>7s} {'GatPoly':>7s} {'Metal1':>7s}  placement")
    for name, matches in results.items():
        for i, m in enumerate(matches[:show]):
            per = "  ".join(f"{m.per_layer.get(k, float('nan')):7.3f}" for k in LAYERS)
            verdict = "  COPY" if m.copy else ""
            print(f"{name if i == 0 else '':20s} {m.kit:22s} {m.area:11.3f}  {per}  {m.placement}{verdict}")
        if any(m.copy for m in matches):
            copies.append(name)
    if pairs_file:
        pairs_file.parent.mkdir(parents=True, exist_ok=True)
        with pairs_file.open("w") as f:
            f.write("our_cell\tkit_cell\tmin_xor_um2\tplacement\n")
            for name, matches in results.items():
                for m in matches:
                    f.write(f"{name}\t{m.kit}\t{m.area:.4f}\t{m.placement}\n")
    return copies


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m knurl.guards.nocopy", description=__doc__.splitlines()[0])
    p.add_argument("sources", nargs="*", type=Path,
                   help="layout sources to check instead of every lab's reference")
    p.add_argument("--show", type=int, default=3, help="closest kit cells printed per cell")
    p.add_argument("--jobs", type=int, default=None, help="processes (default: the core count)")
    args = p.parse_args(argv)
    try:
        start = time.time()
        build = Path.cwd() / "build" / "nocopy"
        sources = [(s.stem, s.resolve()) for s in args.sources] or None
        refs = build_ours(build, sources)
        kits = kit_cells()
        results = check_files(refs, args.jobs)
        copies = report(results, build / "pairs.tsv", args.show)
        print(f"{len(refs)} cells x {len(kits)} kit cells x {len(ORIENTATIONS)} orientations, "
              f"both rows, every site: {time.time() - start:.1f} s; all pairs in {build / 'pairs.tsv'}")
    except KnurlError as exc:
        print(f"knurl.guards.nocopy: {exc}", file=sys.stderr)
        return 2
    if copies:
        print(f"COPY of a kit cell: {', '.join(copies)}")
        return 1
    print("no cell copies a kit cell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
