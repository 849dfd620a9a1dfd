"""Re-simulates committed Liberty numbers at grid points, in decks of their own (a few copies
instead of the library deck's 50): per cell and corner, one timing group drawn afresh each run
(or every group: `every=True`), all its benches at a few grid points drawn afresh; then every
timing group whose benches ran is compared table by table (delay and transition, the worst of
its benches as written) and the leakage of every state. Pin capacitance is not re-simulated
here: tests/test_3_views.py compares every input pin of every cell with a deck of its own.

With knurl.views.fingerprint (which cells changed since the characterisation) and the structure
comparison, this is how a landing checks the Liberty numbers without characterising the library
again (up to two hours of CPU). The tolerance and the time step are measured: docs/views.md."""
from __future__ import annotations

import random
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import characterize as ch
from . import liberty

POINTS = 3            # grid points per (cell, corner), the same for every bench of the cell
# the decks are the library's (characterize.deck: the same time step and trtol) with 3 copies
# instead of 49, their input edges in pieces and steps of at most 100 ps (characterize.FEW_COPIES_*:
# a deck of few copies has no neighbours' edges keeping its steps small; one copy is then within
# 0.25 % of a 5 ps run, the library within 0.6 %, docs/views.md).
# A halved or stale table is far outside
TOLERANCE = 0.05
LEAK_ABS = 1.0        # pW: leakage closer than this is equal


@dataclass
class Finding:
    where: str
    committed: float
    simulated: float

    @property
    def error(self) -> float:
        return abs(self.simulated - self.committed) / max(abs(self.simulated), abs(self.committed), 1e-30)

    def line(self) -> str:
        return f"{self.where}: committed {self.committed:.5g}, re-simulated {self.simulated:.5g} ({self.error:.1%})"


def grid_points(rng: random.Random, index: tuple, n: int = POINTS) -> list:
    """n distinct (row, column) grid points of the 7 x 7 table."""
    cells = [(i, j) for i in range(len(index[0])) for j in range(len(index[1]))]
    return sorted(rng.sample(cells, n))


def run(specs: list, libs: dict, work: Path, jobs: int, seed: int, every: bool = False, log=print) -> tuple[list, list]:
    """libs: {corner: parsed Liberty}. Returns (every comparison as a Finding, the ones off by
    more than the tolerance)."""
    index = liberty.kit_index()
    rng = random.Random(seed)
    plan = {}                                     # (corner, cell) -> (grid points, benches)
    tasks = []
    for corner in libs:
        ng = liberty.CORNERS[corner][1]
        for spec in specs:
            tasks.append(("leak", corner, spec, None, ch.leakage, (spec, ng, work)))
            if not spec.has_arcs:
                continue
            pts = grid_points(rng, index)
            groups = timing_groups(spec)
            chosen = groups if every else [rng.choice(groups)]
            benches = list(dict.fromkeys(b for g in chosen for b in g.benches))
            plan[(corner, spec.name)] = (pts, benches)
            points = [(index[0][i], index[1][j]) for i, j in pts]
            for bench in benches:
                tag = f"resim_{spec.name}_{ng}_g{bench.group}_" + "".join(str(v) for _, v in bench.side)
                tasks.append(("bench", corner, spec, bench, ch.run_points,
                              (spec, bench, ng, points, work, tag, ch.FEW_COPIES_PIECES, ch.FEW_COPIES_TMAX)))
    results: dict = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(fn, *args): (kind, corner, spec.name, bench) for kind, corner, spec, bench, fn, args in tasks}
        for n, f in enumerate(as_completed(futs), 1):
            kind, corner, cell, bench = futs[f]
            results[(kind, corner, cell, bench)] = f.result()
            if n % 20 == 0 or n == len(futs):
                log(f"resim: {n}/{len(futs)} decks")
    found, bad = [], []
    for corner, lib in libs.items():
        for spec in specs:
            found += _leakage(lib, spec, corner, results[("leak", corner, spec.name, None)])
            if (corner, spec.name) not in plan:
                continue
            pts, benches = plan[(corner, spec.name)]
            ran = {b: results[("bench", corner, spec.name, b)] for b in benches}
            found += _timing(lib, spec, corner, pts, ran)
    # written so that a value missing from the file (nan) is bad, not quietly equal
    bad += [f for f in found if not (f.error <= TOLERANCE or _within_floor(f))]
    return found, bad


def timing_groups(spec) -> list:
    """Every timing group of the cell, as the Liberty writer makes them."""
    arcs = ch.arcs(spec)
    return [g for out in spec.outputs for g in liberty.timing_groups(spec, arcs, out)]


def _within_floor(f: Finding) -> bool:
    floor = LEAK_ABS if "leakage" in f.where else 0.0
    return abs(f.simulated - f.committed) <= floor


def _timing(lib, spec, corner: str, points: list, ran: dict) -> list:
    """Every group whose benches all ran, every table, at the points."""
    out = []
    for g in timing_groups(spec):
        if not set(g.benches) <= set(ran):
            continue
        for kind in liberty.TABLES:
            _, _, values = liberty.lookup(lib, spec.name, g.output, g.pins[0], kind)
            for n, (i, j) in enumerate(points):
                sim = max(ran[b].tables[g.output][kind][n] for b in g.benches)
                out.append(Finding(f"{corner} {spec.name} {' '.join(g.pins)}->{g.output} {kind}[{i}][{j}]",
                                   float(values[i][j]), sim))
    return out


def _leakage(lib, spec, corner: str, leak: dict) -> list:
    cell = lib.get_group("cell", spec.name)
    committed = {str(g["when"]).strip('"'): float(g["value"]) for g in cell.get_groups("leakage_power")}
    out = []
    for cond, pw in leak.items():
        if cond:
            out.append(Finding(f"{corner} {spec.name} leakage when {cond}", committed.get(cond, float("nan")), pw))
    out.append(Finding(f"{corner} {spec.name} cell leakage", float(cell["cell_leakage_power"]),
                       sum(leak.values()) / max(1, len(leak))))
    return out
