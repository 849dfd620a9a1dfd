"""Re-simulates the committed Liberty numbers of every cell at grid points, in decks of their
own (one copy of the cell each, not the library's deck of 49): per cell and corner, a few grid
points drawn by a seed (the same for every bench of the cell); every bench of the cell (each
input pair under each side condition) at each point; then every group of the cell is compared
at those points: each timing group's four tables (the worst of its benches, as written), each
internal_power group's two tables (the mean of its benches over the lines sharing them, as
written), and the leakage of every state. Pin capacitance is not re-simulated here:
tests/test_3_views.py compares every input pin of every cell with a deck of its own.

So every group and every table of every cell and corner is compared with a simulation that did
not write it, at POINTS of its 49 entries. An entry off at a point not drawn is not seen by this
check: only the full regeneration (`python -m knurl.views --check`, over two hours of CPU) compares
every number. The tolerance and the time step are measured: docs/views.md."""
from __future__ import annotations

import math
import random
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterize as ch
from . import liberty

POINTS = 3            # grid points per (cell, corner), the same for every bench of the cell
# each point is a deck of one copy: the library's deck (characterize.deck: the same trtol), its
# input edges in 40 pieces and steps of at most 100 ps (characterize.FEW_COPIES_*: a deck of
# one copy has no neighbours' edges keeping its steps small; it is then within 0.25 % of a 5 ps
# run, the library within 0.6 %, docs/views.md). A deck of three copies took longer than three
# decks of one (each copy's edges are breakpoints for all).
TOLERANCE = 0.05
LEAK_ABS = 1.0        # pW: leakage closer than this is equal
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class Finding:
    where: str
    committed: float
    simulated: float
    floor: float = 0.0                # a difference this small (file units) counts as equal
    key: tuple = ()                   # what was compared (committed()'s key)
    point: tuple = ()                 # (row, column) of a table entry

    @property
    def error(self) -> float:
        return abs(self.simulated - self.committed) / max(abs(self.simulated), abs(self.committed), 1e-30)

    @property
    def ok(self) -> bool:
        # written so that a value missing from the file (nan) is bad, not quietly equal
        return self.error <= TOLERANCE or abs(self.simulated - self.committed) <= self.floor

    def line(self) -> str:
        return f"{self.where}: committed {self.committed:.5g}, re-simulated {self.simulated:.5g} ({self.error:.1%})"


def grid_points(rng: random.Random, index: tuple, n: int = POINTS) -> list:
    """n distinct (row, column) grid points of the 7 x 7 table."""
    cells = [(i, j) for i in range(len(index[0])) for j in range(len(index[1]))]
    return sorted(rng.sample(cells, n))


def draw(specs: list, corners, seed: int) -> dict:
    """{(corner, cell): grid points}: the same seed draws the same points."""
    index = liberty.kit_index()
    rng = random.Random(seed)
    return {(corner, spec.name): grid_points(rng, index) for corner in corners for spec in specs if spec.has_arcs}


@dataclass
class Simulated:
    """What simulate() ran: the points drawn, one-copy results per (bench, point number) and the
    leakage per state, each per (corner, cell)."""
    seed: int
    points: dict
    benches: dict
    leakage: dict


def simulate(specs: list, corners, work: Path, jobs: int, seed: int, log=print) -> Simulated:
    """Every bench of every cell at its drawn points, one deck of one copy each, and the leakage
    of every cell and corner: decks in `jobs` processes, one ngspice thread each."""
    index = liberty.kit_index()
    points = draw(specs, corners, seed)
    tasks = []
    for corner in corners:
        ng = liberty.CORNERS[corner][1]
        for spec in specs:
            tasks.append((("leak", corner, spec.name), ch.leakage, (spec, ng, work)))
            for n, (i, j) in enumerate(points.get((corner, spec.name), [])):
                for bench in ch.benches(spec):
                    tag = (f"resim_{spec.name}_{ng}_g{bench.group}_" + "".join(str(v) for _, v in bench.side)
                           + f"_p{i}{j}")
                    tasks.append((("bench", corner, spec.name, bench, n), ch.run_points,
                                  (spec, bench, ng, [(index[0][i], index[1][j])], work, tag,
                                   ch.FEW_COPIES_PIECES, ch.FEW_COPIES_TMAX)))
    results: dict = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(fn, *args): key for key, fn, args in tasks}
        for k, f in enumerate(as_completed(futs), 1):
            results[futs[f]] = f.result()
            if k % 100 == 0 or k == len(futs):
                log(f"resim: {k}/{len(futs)} decks")
    benches = {(corner, spec.name): {(b, n): results[("bench", corner, spec.name, b, n)]
                                     for n in range(len(points.get((corner, spec.name), [])))
                                     for b in ch.benches(spec)}
               for corner in corners for spec in specs}
    leakage = {(corner, spec.name): results[("leak", corner, spec.name)] for corner in corners for spec in specs}
    return Simulated(seed, points, benches, leakage)


def run(specs: list, libs: dict, work: Path, jobs: int, seed: int, log=print) -> tuple[list, list]:
    """libs: {corner: parsed Liberty}. Returns (every comparison as a Finding, the ones off by
    more than the tolerance)."""
    sims = simulate(specs, list(libs), work, jobs, seed, log)
    found = [f for corner, lib in libs.items() for spec in specs for f in judge(committed(lib, spec), spec, corner, sims)]
    return found, [f for f in found if not f.ok]


def timing_groups(spec, arcs=None) -> list:
    """Every timing group of the cell, as the Liberty writer makes them."""
    arcs = ch.arcs(spec) if arcs is None else arcs
    return [g for out in spec.outputs for g in liberty.timing_groups(spec, arcs, out)]


def power_groups(spec, arcs=None) -> list:
    """[(output, related pins, benches, lines sharing)]: every internal_power group of the cell."""
    arcs = ch.arcs(spec) if arcs is None else arcs
    return [(out, pins, benches, share) for out in spec.outputs
            for pins, benches, share in liberty.power_groups(spec, arcs, out)]


def committed(lib, spec) -> dict:
    """The committed numbers judge() compares, read from a parsed Liberty: {("timing" |
    "internal_power", output, related pins, table kind): 7 x 7 values} for every group the writer
    makes, {("leakage", when): pW} for every state and {("cell_leakage",): pW}. A group, table,
    state or cell the file lacks is None (judged as a difference, never skipped)."""
    out: dict = {}
    try:
        cell = lib.get_group("cell", spec.name)
    except Exception:                 # the parser asserts exactly one group
        cell = None
    for g in timing_groups(spec):
        for kind in liberty.TABLES:
            out[("timing", g.output, " ".join(g.pins), kind)] = _table(cell, g.output, "timing", g.pins, kind)
    for output, pins, _, _ in power_groups(spec):
        for kind in POWER_TABLES:
            out[("internal_power", output, " ".join(pins), kind)] = _table(cell, output, "internal_power", pins, kind)
    written = {} if cell is None else {str(g["when"]).strip('"'): g["value"] for g in cell.get_groups("leakage_power")}
    for cond in ch.leakage_conditions(spec):
        if cond:
            out[("leakage", cond)] = _number(written.get(cond))
    out[("cell_leakage",)] = None if cell is None else _number(cell.get("cell_leakage_power"))
    return out


def _table(cell, output: str, group: str, pins: list, kind: str):
    """The values of table `kind` of the `group` (timing | internal_power) of `output` whose
    related_pin is exactly `pins`; None if the cell has no such single table."""
    if cell is None:
        return None
    found = [g for p in cell.get_groups("pin") if p.args and str(p.args[0]) == output
             for g in p.get_groups(group) if str(g["related_pin"]).strip('"') == " ".join(pins)]
    tables = [t for g in found for t in g.get_groups(kind)]
    return tables[0].get_array("values").astype(float) if len(found) == 1 and len(tables) == 1 else None


def _number(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def power_floor(corner: str) -> float:
    """pJ: an internal energy closer than this to the re-simulated one counts as equal: 1 % of the
    energy of a full-rail edge on the table's least load (1 fF * VDD^2: 14.4 aJ typ, 11.7 aJ slow).
    A pass-transistor cell draws a few aJ of either sign from VDD per edge (its load is charged
    by the driver), and the one-copy deck and the library's deck differ there by up to 6.6 aJ
    (docs/views.md): noise beside any relative tolerance. A restoring cell's entries are 3.4 fJ and
    more, judged by the tolerance."""
    vdd = liberty.CORNERS[corner][3]
    return 0.01 * liberty.kit_index()[1][0] * vdd * vdd


def judge(numbers: dict, spec, corner: str, sims: Simulated) -> list:
    """Every timing and internal_power group of the cell, every table, at the drawn points, and
    every leakage state: `numbers` (committed()) against the simulation."""
    index = liberty.kit_index()
    ran = sims.benches[(corner, spec.name)]
    arcs = ch.arcs(spec)
    timing, power = timing_groups(spec, arcs), power_groups(spec, arcs)
    out = []
    for n, (i, j) in enumerate(sims.points.get((corner, spec.name), [])):
        at = f"[{i}][{j}] (slew {index[0][i]:g} ns, load {index[1][j]:g} pF)"
        for g in timing:
            for kind in liberty.TABLES:
                key = ("timing", g.output, " ".join(g.pins), kind)
                sim = max(ran[(b, n)].tables[g.output][kind][0] for b in g.benches)
                out.append(Finding(f"{corner} {spec.name} pin {g.output} timing related_pin \"{key[2]}\" {kind}{at}",
                                   _at(numbers.get(key), i, j), sim, key=key, point=(i, j)))
        for output, pins, benches, share in power:
            for kind in POWER_TABLES:
                key = ("internal_power", output, " ".join(pins), kind)
                sim = float(np.mean([ran[(b, n)].tables[output][kind][0] for b in benches])) / share
                out.append(Finding(f"{corner} {spec.name} pin {output} internal_power related_pin \"{key[2]}\" {kind}{at}",
                                   _at(numbers.get(key), i, j), sim, power_floor(corner), key=key, point=(i, j)))
    leak = sims.leakage[(corner, spec.name)]
    for cond, pw in leak.items():
        if cond:
            out.append(Finding(f"{corner} {spec.name} leakage when {cond}", _nan(numbers.get(("leakage", cond))), pw,
                               LEAK_ABS, key=("leakage", cond)))
    out.append(Finding(f"{corner} {spec.name} cell_leakage_power", _nan(numbers.get(("cell_leakage",))),
                       sum(leak.values()) / max(1, len(leak)), LEAK_ABS, key=("cell_leakage",)))
    return out


def _at(values, i: int, j: int) -> float:
    try:
        return float(values[i][j])
    except (TypeError, IndexError):
        return math.nan


def _nan(value) -> float:
    return math.nan if value is None else float(value)
