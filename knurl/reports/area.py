"""reports/area.md, generated: every lab's reference cell, its measured area (its built
prBoundary, 189/4), width in sites, transistor count (from the lab's schematic), beside the
130 nm cells of 'Energy Consumption by Reversible Circuits in the 130 nm and 65 nm nodes' (its
Table 1) and, for scale, kit cells read from the kit's LEF.

    python -m knurl.reports.area            # (re)writes reports/area.md
    python -m knurl.reports.area --check    # exit 1 if reports/area.md is not what it would write

Labs are found with knurl.lab.all_labs(), so a lab added later appears without new code.
"""
import argparse
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import lab as labs
from .. import pdk
from ..assemble import read_gds
from ..build import build_source
from ..errors import KnurlError
from ..frame import SITE_WIDTH
from ..paths import ROOT

REPORT = ROOT / "reports" / "area.md"
KIT_CELLS = ("sg13g2_xor2_1", "sg13g2_mux2_1")
STUDY = "'Energy Consumption by Reversible Circuits in the 130 nm and 65 nm nodes'"
# The cells of the study's 130 nm chip, from its section 'Full-adder circuit', Table 1 (size X x Y in um,
# transistors).
# `match(lab, cell)` picks the reference cell each one is compared with.
TARGETS = [
    ("Feynman gate", 5.08, 5.31, 8, lambda lab, cell: cell == "knurl_feynman"),
    ("Fredkin gate", 8.20, 9.00, 16, lambda lab, cell: cell == "knurl_fredkin"),
    ("reversible full adder", 22.80, 11.98, 40,
     lambda lab, cell: lab.startswith("06-") and "slice" in cell),
]


@dataclass
class Row:
    lab: str
    cell: str
    kind: str
    width: float
    height: float
    transistors: int

    @property
    def area(self) -> float:
        return self.width * self.height

    @property
    def sites(self) -> int:
        return round(self.width / SITE_WIDTH)


def prboundary(gds: Path, name: str) -> tuple[float, float]:
    layout = read_gds(gds)
    cell = layout.cell(name)
    li = layout.find_layer(189, 4)
    box = cell.dbbox_per_layer(li) if li is not None else db.DBox()
    if box.empty():
        raise KnurlError(f"{name} has no prBoundary (189/4)")
    return round(box.width(), 3), round(box.height(), 3)


def _spice_lines(text: str) -> list:
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def subckts(text: str) -> dict:
    """name -> list of instance lines, from a SPICE / CDL file."""
    found, cur = {}, None
    for line in _spice_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            cur = found.setdefault(words[1], [])
        elif key == ".ends":
            cur = None
        elif cur is not None and key[0] in "xm":
            cur.append(words)
    return found


def transistor_count(text: str, name: str) -> int:
    """MOS devices in subcircuit `name`, through its instances of other subcircuits in the same
    file (m= multiplies)."""
    table = subckts(text)
    if name not in table:
        raise KnurlError(f"no .subckt {name} in the schematic")

    def count(cell: str, depth: int = 0) -> int:
        if depth > 20:
            raise KnurlError(f"subcircuit {cell} instantiates itself")
        total = 0
        for words in table[cell]:
            params = {w.split("=")[0].lower(): w.split("=")[1] for w in words if "=" in w}
            mult = int(float(params.get("m", "1")))
            model = [w for w in words[1:] if "=" not in w][-1]
            if words[0][0].lower() == "m" or model.startswith("sg13_"):
                total += mult
            elif model in table:
                total += mult * count(model, depth + 1)
        return total

    return count(name)


def kit_sizes(names=KIT_CELLS) -> dict:
    """name -> (width, height) from the kit's LEF (MACRO ... SIZE w BY h)."""
    lef = (pdk.stdcell_dir() / "lef" / "sg13g2_stdcell.lef").read_text()
    out = {}
    for name in names:
        m = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.M | re.S)
        if not m:
            raise KnurlError(f"the kit LEF has no MACRO {name} with a SIZE")
        out[name] = (float(m.group(1)), float(m.group(2)))
    return out


def measure(work: Path, progress=print) -> list:
    rows = []
    for lab in labs.all_labs():
        _, gds = build_source(lab.file("reference.py"), work / lab.name)
        schematic = lab.file("schematic.spice").read_text()
        for plan in lab.cells:
            if plan.name not in gds:
                raise KnurlError(f"{lab.name}: the reference draws no {plan.name}")
            w, h = prboundary(gds[plan.name], plan.name)
            rows.append(Row(lab.name, plan.name, plan.kind, w, h, transistor_count(schematic, plan.name)))
        progress(f"  measured {lab.name}: {', '.join(c.name for c in lab.cells)}")
    return rows


def _target(row: Row):
    return next((t for t in TARGETS if t[4](row.lab, row.cell)), None)


def render(rows: list, kit: dict) -> str:
    kit_spice = pdk.stdcell_spice().read_text()
    out = ["# Reference cell areas",
           "",
           "Generated by `python -m knurl.reports.area`; do not edit by hand (a test compares this file with "
           "a fresh generation).",
           ""]
    out += ["Each lab's reference cell as built: the area is its prBoundary (189/4), the width in "
            f"{SITE_WIDTH} um sites, the transistor count read from the lab's `schematic.spice`. The "
            f"130 nm figures are Table 1 of {STUDY} (section 'Full-adder circuit'; its 130 nm chip, X x Y); the ratio is "
            "ours over theirs (below 1: smaller than the bar).",
            "",
            "| lab | cell | kind | W x H (um) | sites | area (um²) | transistors | the 130 nm study | ratio |",
            "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        t = _target(r)
        ref, ratio = "", ""
        if t:
            name, x, y, n, _ = t
            ref = f"{name}: {x:.2f} x {y:.2f} = {x * y:.1f} um², {n} transistors"
            ratio = f"{r.area / (x * y):.2f}"
        out.append(f"| {r.lab} | `{r.cell}` | {r.kind} | {r.width:.2f} x {r.height:.2f} | {r.sites} | "
                   f"{r.area:.2f} | {r.transistors} | {ref} | {ratio} |")
    missing = [t[0] for t in TARGETS if not any(t[4](r.lab, r.cell) for r in rows)]
    out.append("")
    if missing:
        out += [f"No reference cell yet to compare with the 130 nm study's {', '.join(missing)}.", ""]
    out += ["The 130 nm study's full adder (3 Feynman + 1 Fredkin) is compared with the Cuccaro "
            "do-undo slice of lab 06: one bit of a ripple-carry adder.",
            "",
            "## Kit cells, for scale",
            "",
            "Single-height sg13g2_stdcell cells (restoring CMOS, one line a signal), size from the "
            "kit's LEF, transistors from the kit's SPICE netlist.",
            "",
            "| cell | W x H (um) | sites | area (um²) | transistors |",
            "|---|---|---|---|---|"]
    for name, (w, h) in kit.items():
        out.append(f"| `{name}` | {w:.2f} x {h:.2f} | {round(w / SITE_WIDTH)} | {w * h:.2f} | "
                   f"{transistor_count(kit_spice, name)} |")
    return "\n".join(out) + "\n"


def read_report(text: str) -> tuple[dict, dict]:
    """reports/area.md as numbers: {cell: (area um², the 130 nm study's area um² or None)} for our
    cells, {cell: area um²} for the kit's (the two tables render() writes)."""
    ours, kit = {}, {}
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 9 and cols[1].startswith("`"):
            theirs = re.search(r"= ([\d.]+) um²", cols[7])
            ours[cols[1].strip("`")] = (float(cols[5]), float(theirs[1]) if theirs else None)
        elif len(cols) == 5 and cols[0].startswith("`"):
            kit[cols[0].strip("`")] = float(cols[3])
    return ours, kit


def generate(work: Path | None = None, progress=print) -> str:
    with tempfile.TemporaryDirectory(prefix="knurl-area-") as tmp:
        rows = measure(Path(work or tmp), progress)
    return render(rows, kit_sizes())


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m knurl.reports.area", description=__doc__.splitlines()[0])
    p.add_argument("--out", type=Path, default=REPORT)
    p.add_argument("--check", action="store_true", help="compare with the file instead of writing it")
    args = p.parse_args(argv)
    try:
        print("area report: building every lab's reference")
        text = generate(Path.cwd() / "build" / "area")
    except KnurlError as exc:
        print(f"knurl.reports.area: {exc}", file=sys.stderr)
        return 2
    if args.check:
        same = args.out.exists() and args.out.read_text() == text
        print(f"area report: {args.out} is {'current' if same else 'STALE: run python -m knurl.reports.area'}")
        return 0 if same else 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"area report: wrote {args.out}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
