"""`python -m knurl.views` (or `make views`): regenerates the library views of every cell of
every lab that exists: lef/knurl.lef, lib/knurl_typ_1p20V_25C.lib, lib/knurl_slow_1p08V_125C.lib,
verilog/knurl.v. Cells are found with knurl.lab.library_labs() (the lv labs) and built from each lab's
reference.py, so a new lab is covered without new code.

`python -m knurl.views --check` (or `make views-check`) characterises the whole library again
under build/ and compares it with the committed files, number by number (up to two hours of CPU: not a
test of every landing, which checks each cell's fingerprint and re-simulates sampled groups).

Characterisation runs as one job per (cell, input pair, side condition, corner), plus one for
the leakage and one for the pin capacitance per (cell, corner), in separate processes and prints
progress; see docs/views.md for the method and the run time.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import cores, lab as labs, verilog
from ..assemble import outline, read_gds
from ..build import build_source
from ..errors import KnurlError
from ..frame import HEIGHT
from ..paths import ROOT
from ..signoff import extract
from . import characterize as ch
from . import fingerprint, lef, liberty

FRAME_LAB = "01-frame"
LEF_FILE = Path("lef/knurl.lef")
VERILOG_FILE = Path("verilog/knurl.v")


def lib_file(corner: str) -> Path:
    return Path("lib") / f"{liberty.library_name(corner)}.lib"


def outputs() -> list:
    return [LEF_FILE, lib_file("typ"), lib_file("slow"), VERILOG_FILE]


def _prepare_lab(lab_name: str, tap_gds: str, work: str) -> tuple:
    """Build a lab's reference, write its macros, extract each cell in its tap | cell | tap context."""
    from ..signoff.gates import contexts
    lab = labs.load(lab_name)
    out = Path(work) / lab.name
    _, gds = build_source(lab.file("reference.py"), out / "gds")
    macros, specs = [], []
    for plan in lab.cells:
        if plan.name not in gds:
            raise KnurlError(f"{lab.name}: reference.py drew no cell {plan.name}")
        macros.append(lef.macro(gds[plan.name], plan))
        layout = read_gds(gds[plan.name])
        width, _ = outline(layout.cell(plan.name))
        spec = ch.spec_for(lab, plan, round(width * HEIGHT, 4), out / plan.name / "model")
        ctx = contexts(plan.name, gds[plan.name], Path(tap_gds), out / plan.name)
        top = f"ctx_{plan.name}"
        spec.fingerprint = fingerprint.cell(ctx["flat"], top, lab.path, plan.name)
        pex = extract.rc_netlist(ctx["flat"], top, out / plan.name / "pex")
        spec.netlist, spec.top, spec.ports = str(pex), top, extract.subckt_ports(pex, top)
        specs.append(spec)
    return lab.name, macros, specs, {p.name: str(g) for p, g in ((p, gds[p.name]) for p in lab.cells)}


def lef_only(work: Path) -> str:
    """The library LEF alone (no extraction, no characterisation): seconds, not minutes, for a
    change that moves only pins or obstructions."""
    macros = []
    for lab in labs.library_labs():
        _, gds = build_source(lab.file("reference.py"), work / lab.name / "gds")
        for plan in lab.cells:
            if plan.name not in gds:
                raise KnurlError(f"{lab.name}: reference.py drew no cell {plan.name}")
            macros.append(lef.macro(gds[plan.name], plan))
    return lef.library(macros)


def _bench_job(spec, bench, ng_corner, index, work):
    return ch.run_bench(spec, bench, ng_corner, list(index[0]), list(index[1]), Path(work))


def _cap_job(spec, ng_corner, index, work):
    return ch.pin_caps(spec, ng_corner, index[0][ch.CAP_SLEW_INDEX], Path(work))


def _leak_job(spec, ng_corner, work):
    return ch.leakage(spec, ng_corner, Path(work))


def prepare(work: Path, jobs: int, log=print, only: list | None = None) -> tuple:
    """-> (lab names, macros, specs, gds paths); builds run in parallel, one lab per process.
    only: lab names to prepare (default: every lab)."""
    all_labs = [l for l in labs.library_labs() if only is None or l.name in only]
    _, tap = build_source(labs.load(FRAME_LAB).file("reference.py"), work / "tap")
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(_prepare_lab, l.name, str(tap["knurl_tap"]), str(work)): l.name for l in all_labs}
        for f in as_completed(futs):
            name, macros, specs, gds = f.result()
            results[name] = (macros, specs, gds)
            log(f"views: built and extracted {name} ({', '.join(s.name for s in specs)})")
    order = [l.name for l in all_labs]
    macros = [m for n in order for m in results[n][0]]
    specs = [s for n in order for s in results[n][1]]
    gds = {k: v for n in order for k, v in results[n][2].items()}
    return order, macros, specs, gds


def _devices(spec) -> int:
    if not spec.netlist:
        return 0
    return sum(1 for line in Path(spec.netlist).read_text().splitlines() if line[:1] in "XxMm")


def characterise(specs: list, work: Path, jobs: int, corners=("typ", "slow"), log=print) -> dict:
    """-> {corner: {cell: (results by bench, leakage, pin capacitance)}}."""
    index = liberty.kit_index()
    tasks = []
    for corner in corners:
        ng = liberty.CORNERS[corner][1]
        for spec in specs:
            tasks.append((corner, spec.name, "leak", _leak_job, (spec, ng, str(work / "sim"))))
            if spec.inputs or spec.clocks:
                tasks.append((corner, spec.name, "caps", _cap_job, (spec, ng, index, str(work / "sim"))))
            for bench in ch.benches(spec):
                tasks.append((corner, spec.name, bench, _bench_job, (spec, bench, ng, index, str(work / "sim"))))
    # the costly jobs first (a bench costs about its cell's device count), so no big cell is
    # left running alone at the end
    size = {s.name: _devices(s) for s in specs}
    tasks.sort(key=lambda t: -(size[t[1]] if t[2] != "leak" else 0))
    out = {c: {s.name: ({}, {}, {}) for s in specs} for c in corners}
    start = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(fn, *a): (corner, cell, what) for corner, cell, what, fn, a in tasks}
        for done, f in enumerate(as_completed(futs), 1):
            corner, cell, what = futs[f]
            res = f.result()
            if what == "leak":
                out[corner][cell][1].update(res)
                label = "leakage"
            elif what == "caps":
                out[corner][cell][2].update(res)
                label = f"pin capacitance of {', '.join(res)}"
            else:
                out[corner][cell][0][what] = res
                label = f"pair {what.group} side {dict(what.side)} ({res.seconds:.1f} s)"
            log(f"views: [{done:3d}/{len(tasks)}] {corner:4s} {cell:18s} {label} ({time.time() - start:.0f} s)")
    return out


def verilog_text(lab_list: list) -> str:
    """Every lab's model.v, each cell's module first checked to have its pin plan's signal pins
    (the LEF's and the Liberty's: a netlist from place and route connects each by name)."""
    parts = ["// knurl behavioural models, collected from each lab's model.v by `python -m knurl.views`.",
             "// Do not edit: edit labs/*/model.v and regenerate.", ""]
    for lab in lab_list:
        for plan in lab.cells:
            verilog.check_ports(lab.file("model.v"), plan)
        parts += [f"// ---- labs/{lab.name}/model.v", lab.file("model.v").read_text().rstrip(), ""]
    return "\n".join(parts) + "\n"


def generate(out_dir: Path, work: Path, jobs: int, log=print) -> tuple:
    """Writes every view under out_dir; returns ({relative path: text}, specs, {cell: gds})."""
    start = time.time()
    order, macros, specs, gds = prepare(work, jobs, log)
    texts = {LEF_FILE: lef.library(macros)}
    lab_list = [labs.load(n) for n in order]
    texts[VERILOG_FILE] = verilog_text(lab_list)
    chars = characterise(specs, work, jobs, log=log)
    index = liberty.kit_index()
    for corner, per_cell in chars.items():
        cells = [liberty.cell_text(s, ch.arcs(s), *per_cell[s.name], index) for s in specs]
        texts[lib_file(corner)] = liberty.library(corner, cells, index)
    for rel, text in texts.items():
        path = out_dir / rel
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    log(f"views: {len(specs)} cells, {len(texts)} files written under {out_dir} in {time.time() - start:.0f} s "
        f"on {jobs} processes")
    return texts, specs, gds


def _cell_blocks(text: str, start: str, end) -> dict:
    """{cell name: (first line, last line + 1)} of the blocks that open with `start` + name."""
    lines = text.splitlines(keepends=True)
    out, name, first = {}, None, 0
    for n, line in enumerate(lines):
        if name is None and line.startswith(start):
            name, first = re.split(r"[\s()]+", line[len(start):].strip())[0], n
        elif name is not None and end(line, name):
            out[name], name = (first, n + 1), None
    return out


def splice(committed: str, fresh: dict, kind: str, order: list | None = None) -> str:
    """The committed LEF or Liberty text with the blocks of the cells in `fresh` ({cell: text})
    replaced. A cell without a block yet (a new lab) is put where a full regeneration would put
    it: before the next cell of `order` (every cell, in lab order) that has one, else last."""
    if kind == "lef":
        blocks = _cell_blocks(committed, "MACRO ", lambda line, name: line.strip() == f"END {name}")
        gap = "\n"                    # macros are separated by an empty line
    else:
        blocks = _cell_blocks(committed, "  cell (", lambda line, name: line.rstrip("\n") == "  }")
        gap = ""
    order = order or []
    missing = sorted(set(fresh) - set(blocks) - set(order))
    if missing:
        raise KnurlError(f"no {kind} block for {', '.join(missing)} and no lab draws it: run a full `python -m knurl.views`")
    lines = committed.splitlines(keepends=True)
    # from the last line backwards, so earlier line numbers stay valid
    edits = [(a, b, fresh[name]) for name, (a, b) in blocks.items() if name in fresh]
    for name in [n for n in fresh if n not in blocks]:
        later = [blocks[n][0] for n in order[order.index(name) + 1:] if n in blocks]
        at = min(later) if later else max(b for _, b in blocks.values())
        edits.append((at, at, fresh[name] + gap) if later else (at, at, gap + fresh[name]))
    for a, b, text in sorted(edits, key=lambda e: (-e[0], -e[1])):
        lines[a:b] = [text]
    return "".join(lines)


def generate_labs(lab_names: list, out_dir: Path, work: Path, jobs: int, log=print) -> None:
    """Regenerate only the given labs' cells inside the committed views (a change confined to one
    lab, or a new lab, re-characterises that lab alone); the Verilog is rewritten whole (it is
    cheap)."""
    known = {l.name for l in labs.library_labs()}
    unknown = [n for n in lab_names if n not in known]
    if unknown:
        raise KnurlError(f"unknown lab {', '.join(unknown)} (known: {', '.join(sorted(known))})")
    start = time.time()
    order, macros, specs, _ = prepare(work, jobs, log, only=lab_names)
    lef_path = out_dir / LEF_FILE
    fresh_lef = {m.split()[1]: m for m in macros}
    every_cell = [c.name for l in labs.library_labs() for c in l.cells]
    lef_path.write_text(splice(lef_path.read_text(), fresh_lef, "lef", every_cell))
    lib_path_ = {c: out_dir / lib_file(c) for c in liberty.CORNERS}
    chars = characterise(specs, work, jobs, log=log)
    index = liberty.kit_index()
    for corner, per_cell in chars.items():
        fresh = {s.name: liberty.cell_text(s, ch.arcs(s), *per_cell[s.name], index) for s in specs}
        lib_path_[corner].write_text(splice(lib_path_[corner].read_text(), fresh, "lib", every_cell))
    (out_dir / VERILOG_FILE).write_text(verilog_text(labs.library_labs()))
    log(f"views: {len(specs)} cells of {', '.join(order)} regenerated in place in {time.time() - start:.0f} s")


def structure_texts(specs: list) -> dict:
    """Both Liberty files as `generate` writes them, with every simulated number 0: the cells,
    pins, functions, arcs and groups, found without a simulator. {relative path: text}."""
    index = liberty.kit_index()
    zero = [[0.0] * len(index[1]) for _ in index[0]]
    texts = {}
    for corner, (_, ng, *_rest) in liberty.CORNERS.items():
        cells = []
        for s in specs:
            results = {b: ch.BenchResult(s.name, ng, b, {o: {k: zero for k in ch.TABLE_KEYS} for o in ch.toggling(s, b)})
                       for b in ch.benches(s)}
            leak = {c: 0.0 for c in ch.leakage_conditions(s)}
            caps = {pin: (0.0, 0.0) for pair in s.inputs + s.clocks for pin in pair if pin}
            cells.append(liberty.cell_text(s, ch.arcs(s), results, leak, caps, index))
        texts[lib_file(corner)] = liberty.library(corner, cells, index)
    return texts


FINGERPRINT = re.compile(r"/\* characterised from (\w*) \(knurl.views.fingerprint\) \*/")


def fingerprints(text: str) -> dict:
    """{cell: fingerprint} of a Liberty text."""
    return dict(re.findall(r"^  cell \((\w+)\) \{\n    " + FINGERPRINT.pattern, text, re.M))


def compare_structure(committed: str, regenerated: str, name: str = "") -> list:
    """Differences between two Liberty texts once every number (and each cell's fingerprint,
    checked exactly on its own) is a placeholder: a cell, pin, function, arc, group or table
    that one has and the other has not."""
    def shape(text):
        return [NUMBER.sub("#", FINGERPRINT.sub("/* characterised from ... */", line)) for line in text.splitlines()]
    a, b = shape(committed), shape(regenerated)
    problems = [] if len(a) == len(b) else [f"{name}: {len(a)} lines committed, {len(b)} regenerated"]
    for n, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            problems.append(f"{name}:{n}: committed {x.strip()[:90]!r}, regenerated {y.strip()[:90]!r}")
            if len(problems) > 20:
                break
    return problems


NUMBER = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")
# Magic's R+C extraction is not repeatable to the last coupling capacitor (runs of the same GDS
# differ in a few caps of 0.004-0.07 fF); measured on knurl_tgpair the tables move by <0.02 %.
REL_TOL, ABS_TOL = 1e-2, 1e-6


def compare(committed: str, regenerated: str, name: str = "") -> list:
    """Differences between a committed view and a regenerated one. The text must be identical
    once every number is replaced by a placeholder; each number must then equal its
    counterpart within REL_TOL (relative) or ABS_TOL (absolute, in the file's units): ngspice's
    last digits and the extraction's noise may move. Returns one line per difference."""
    problems = []
    a_lines, b_lines = committed.splitlines(), regenerated.splitlines()
    if len(a_lines) != len(b_lines):
        problems.append(f"{name}: {len(a_lines)} lines committed, {len(b_lines)} regenerated")
    for n, (a, b) in enumerate(zip(a_lines, b_lines), 1):
        if a == b:
            continue
        if NUMBER.sub("#", a) != NUMBER.sub("#", b):
            problems.append(f"{name}:{n}: committed {a.strip()[:90]!r}, regenerated {b.strip()[:90]!r}")
            continue
        for x, y in zip(NUMBER.findall(a), NUMBER.findall(b)):
            fx, fy = float(x), float(y)
            if abs(fx - fy) > max(ABS_TOL, REL_TOL * max(abs(fx), abs(fy))):
                problems.append(f"{name}:{n}: committed {x}, regenerated {y} in {a.strip()[:70]!r}")
                break
        if len(problems) > 50:
            break
    return problems


def check(work: Path, jobs: int, log=print) -> list:
    """The whole library characterised again under `work` and compared with the committed files:
    the same text, every number within REL_TOL / ABS_TOL. Returns one line per difference."""
    start = time.time()
    texts, _, _ = generate(work / "out", work / "work", jobs, log=log)
    log(f"views: regenerated {len(texts)} views in {time.time() - start:.0f} s on {jobs} processes")
    problems = []
    for rel, text in texts.items():
        committed = ROOT / rel
        if not committed.exists():
            problems.append(f"{rel}: not committed (run `make views`)")
            continue
        problems += compare(committed.read_text(), text, str(rel))
    return problems


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m knurl.views", description=__doc__.split("\n\n")[0])
    p.add_argument("--out", type=Path, default=ROOT, help="where lef/, lib/, verilog/ go (default: the repository)")
    p.add_argument("--work", type=Path, default=Path.cwd() / "build" / "views", help="build and simulation files")
    p.add_argument("--jobs", type=int, default=cores.available(), help="parallel processes")
    p.add_argument("--lef-only", action="store_true", help="rewrite lef/knurl.lef only (pins or obstructions moved)")
    p.add_argument("--labs", nargs="+", metavar="LAB", help="regenerate only these labs' cells in the committed views")
    p.add_argument("--check", action="store_true",
                   help="characterise again under --work and compare with the committed views; exit 1 on a difference")
    args = p.parse_args(argv)
    try:
        if args.check:
            problems = check(args.work.resolve(), args.jobs)
            for line in problems[:50]:
                print(line)
            print(f"views: {'the committed views equal the regenerated ones' if not problems else f'{len(problems)} differences'}")
            return 1 if problems else 0
        if args.lef_only:
            path = args.out.resolve() / LEF_FILE
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(lef_only(args.work.resolve()))
            print(f"views: wrote {path}")
            return 0
        if args.labs:
            generate_labs(args.labs, args.out.resolve(), args.work.resolve(), args.jobs)
            return 0
        generate(args.out.resolve(), args.work.resolve(), args.jobs)
    except KnurlError as exc:
        print(f"views: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
