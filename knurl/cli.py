"""The `knurl` command: list, start, check, ref, energy, grade, unmet."""
import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import cores, lab as labs, pdk
from .build import build_cells, load_source
from .errors import KnurlError
from .paths import build_root, student_dir
from .reports import unmet
from .signoff import gates
from .signoff.taps import probe, tap_gds


def cmd_list(args) -> int:
    for lab in labs.all_labs():
        folder = student_dir(lab.name)
        status = "not started"
        if (folder / "layout.py").exists():
            status = f"started in ./{lab.name}"
        cells = ", ".join(c.name for c in lab.cells)
        print(f"{lab.name:20s} {lab.title:55s} {cells:40s} {status}")
    return 0


def cmd_start(args) -> int:
    lab = labs.load(args.lab)
    dest = student_dir(lab.name)
    if dest.exists():
        if not args.force:
            raise KnurlError(f"./{lab.name} exists: your work is kept (use --force to move it aside and start again)")
        aside = dest.with_name(f"{lab.name}.old-{time.strftime('%Y%m%d-%H%M%S')}")
        dest.rename(aside)
        print(f"moved your old ./{lab.name} to ./{aside.name}")
    dest.mkdir()
    for f in labs.STUDENT_COPY:
        shutil.copy(lab.file(f), dest / f)
    shutil.copy(lab.file("stub.py"), dest / "layout.py")
    print(f"started {lab.name} in ./{lab.name}: read LAB.md, draw in layout.py, then `knurl check {lab.name}`")
    return 0


def run_gates(lab, source: Path, outdir: Path, label: str) -> tuple[int, int]:
    start = time.time()
    pdk.kit()                               # the kit (and its name) before any folder is made
    print(f"{lab.name} ({label}): building {source}")
    cells = load_source(source)             # a source that cannot draw says so before any tool runs
    tap = tap_gds(lab.variant)
    gds = build_cells(cells, outdir / "gds")
    got = total = 0
    for plan in lab.cells:
        total += sum(gates.POINTS.values())
        if plan.name not in gds:
            print(f"  {plan.name}: the layout source drew no cell {plan.name}: 0/{sum(gates.POINTS.values())}")
            continue
        needs_probe = plan.kind in ("tap", "fill")
        items = gates.check_cell(lab, plan, gds[plan.name], tap, outdir / plan.name,
                                 probe(lab.variant) if needs_probe else None)
        for item in items:
            got += item.points
            print(f"  {plan.name:18s} {item.name:5s} {item.points:3d}/{gates.POINTS[item.name]:<3d} {item.detail}")
    print(f"{lab.name} ({label}): total {got}/{total} in {time.time() - start:.0f} s")
    return got, total


def cmd_check(args) -> int:
    lab = labs.load(args.lab)
    source = student_dir(lab.name) / "layout.py"
    if not source.exists():
        raise KnurlError(f"no ./{lab.name}/layout.py: run `knurl start {lab.name}` first")
    got, total = run_gates(lab, source, build_root() / lab.name, "student")
    return 1 if args.strict and got < total else 0


def cmd_ref(args) -> int:
    lab = labs.load(args.lab)
    got, total = run_gates(lab, lab.file("reference.py"), build_root() / "ref" / lab.name, "reference")
    return 1 if args.strict and got < total else 0


def cmd_grade(args) -> int:
    """Every lab through `knurl ref` / `knurl check`, labs in parallel processes; each lab's
    report is printed whole as it finishes (progress), then the table."""
    if args.ref:
        chosen = labs.all_labs()
    else:
        chosen = [l for l in labs.all_labs() if (student_dir(l.name) / "layout.py").exists()]
        if not chosen:
            raise KnurlError("no started lab in this folder (knurl start LAB), or use --ref")
    verb = "ref" if args.ref else "check"
    rows = []
    jobs = max(1, args.jobs)
    share = max(1, cores.available() // jobs)        # each lab's tools run on its share of the cores
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {pool.submit(_run_lab, verb, lab.name, share): lab.name for lab in chosen}
        for done, future in enumerate(as_completed(runs), start=1):
            name, text = runs[future], future.result()
            print(text, end="", flush=True)
            print(f"[{done}/{len(chosen)} labs done]", flush=True)
            rows.append((name, *_total(text)))
    print("\ngrade")
    for name, got, total in sorted(rows):
        print(f"  {name:20s} {got:4d}/{total}")
    short = [r for r in rows if r[1] < r[2]]
    return 1 if args.strict and short else 0


def _run_lab(verb: str, name: str, share: int) -> str:
    proc = subprocess.run([sys.executable, "-m", "knurl", verb, name], capture_output=True, text=True,
                          env=dict(os.environ, KNURL_CORES=str(share)))
    return proc.stdout + proc.stderr


def _total(text: str) -> tuple[int, int]:
    for line in reversed(text.splitlines()):
        if ": total " in line:
            got, total = line.split(": total ")[1].split()[0].split("/")
            return int(got), int(total)
    return 0, 1   # the lab did not get as far as a score: a failure, shown by its own output


def cmd_energy(args) -> int:
    from .energy.command import run_energy_command
    return run_energy_command(args)


def cmd_unmet(args) -> int:
    return unmet.run(args)


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="knurl", description="Graded layout labs for IHP SG13G2.")
    sub = p.add_subparsers(dest="command", required=True)
    sub.add_parser("list", help="every lab and the state of your copy").set_defaults(fn=cmd_list)
    s = sub.add_parser("start", help="copy a lab's stub, text and pin plan into ./LAB")
    s.add_argument("lab")
    s.add_argument("--force", action="store_true", help="move an existing ./LAB aside first")
    s.set_defaults(fn=cmd_start)
    for name, fn, helptext in (("check", cmd_check, "run every gate on ./LAB/layout.py"),
                               ("ref", cmd_ref, "run every gate on the lab's reference cell")):
        c = sub.add_parser(name, help=helptext)
        c.add_argument("lab")
        c.add_argument("--strict", action="store_true", help="exit 1 below full marks")
        c.set_defaults(fn=fn)
    g = sub.add_parser("grade", help="check every started lab (or every reference with --ref)")
    g.add_argument("--all", action="store_true", help="every lab (the default)")
    g.add_argument("--ref", action="store_true", help="grade the reference cells")
    g.add_argument("--strict", action="store_true", help="exit 1 if any lab is below full marks")
    g.add_argument("--jobs", type=int, default=max(1, cores.available() // 2), help="labs in parallel")
    g.set_defaults(fn=cmd_grade)
    e = sub.add_parser("energy", help="the adiabatic energy bench on a lab's cell")
    e.add_argument("lab")
    e.add_argument("--shape", default="triangle", choices=("triangle", "sine-segment", "square", "sine"))
    e.add_argument("--freq", type=float, default=200.0, help="Hz")
    e.add_argument("--corner", default="tt", choices=("tt", "ss"))
    e.add_argument("--student", action="store_true", help="measure ./LAB's cell instead of the reference")
    e.add_argument("--noise", type=float, default=0.0, metavar="UV", help="rms noise on V1 and V2, uV")
    e.add_argument("--plot", type=Path, default=None, metavar="FILE.png")
    e.add_argument("--supply", action="store_true", help="also the supply-noise report beside sg13g2_xor2_1")
    e.set_defaults(fn=cmd_energy)
    u = sub.add_parser("unmet", help="the one list of what the project has not yet reached (brief rows, goals, tests left out)")
    unmet.add_arguments(u)
    u.set_defaults(fn=cmd_unmet)
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.fn(args)
    except KnurlError as exc:
        print(f"knurl: {exc}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("knurl: interrupted", file=sys.stderr)
        return 130
    except BrokenPipeError:             # `knurl list | head`: the reader left; nothing to report
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())   # (Python's own advice)
        return 0


if __name__ == "__main__":
    sys.exit(main())
