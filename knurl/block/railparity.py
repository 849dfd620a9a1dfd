"""Rail parity: every double-height instance's VSS / VDD pin shapes must lie on Metal1 rails of
their own net, and touch no rail of another net.

Why: a double-height cell declared on the kit's 3.78 um CoreSite (instead of its own 7.56 um
site) can be placed on an odd row, where the row below has VDD at its bottom edge; the cell's
VSS rails then sit on VDD and its VDD rail on VSS. The flow reports no error for it
(../shared/KIT-NOTES.md), so sign-off checks it here, on the placed or routed database.

Two parts: `extract` reads an .odb with OpenROAD's Python (the instances' power pin shapes in
die coordinates, with the net each pin is connected to, and every special-net wire on the same
layers), and `check` compares them in plain Python.
"""
from __future__ import annotations

import json

from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk, tools
from ..errors import KnurlError

# Runs inside `openroad -python`: writes {"row_height", "instances": [...], "rails": [...]}.
_EXTRACT = r'''
import json, sys
import odb
db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
block = db.getChip().getBlock()
rows = list(block.getRows())
if not rows:
    raise SystemExit("no rows in the database")
row_height = min(r.getSite().getHeight() for r in rows)
insts = []
for inst in block.getInsts():
    master = inst.getMaster()
    if master.getHeight() < 2 * row_height or not inst.isPlaced():
        continue
    t = inst.getTransform()
    pins = []
    for mterm in master.getMTerms():
        if mterm.getSigType() not in ("POWER", "GROUND"):
            continue
        iterm = inst.findITerm(mterm.getName())
        net = iterm.getNet().getName() if iterm is not None and iterm.getNet() is not None else None
        for mpin in mterm.getMPins():
            for g in mpin.getGeometry():
                if g.getTechLayer() is None:
                    continue
                # (dbTransform.apply takes a Point from Python, not a Rect)
                a, b = odb.Point(g.xMin(), g.yMin()), odb.Point(g.xMax(), g.yMax())
                t.apply(a)
                t.apply(b)
                box = [min(a.x(), b.x()), min(a.y(), b.y()), max(a.x(), b.x()), max(a.y(), b.y())]
                pins.append({"pin": mterm.getName(), "net": net, "layer": g.getTechLayer().getName(), "box": box})
    insts.append({"name": inst.getName(), "master": master.getName(), "height": master.getHeight(),
                  "site": master.getSite().getName() if master.getSite() else None,
                  "origin": list(inst.getLocation()), "orient": inst.getOrient(), "pins": pins})
rails = []
for net in block.getNets():
    if not net.isSpecial():
        continue
    for sw in net.getSWires():
        for w in sw.getWires():
            if w.isVia():
                continue
            rails.append({"net": net.getName(), "layer": w.getTechLayer().getName(),
                          "box": [w.xMin(), w.yMin(), w.xMax(), w.yMax()]})
json.dump({"dbu": block.getDbUnitsPerMicron(), "row_height": row_height, "instances": insts, "rails": rails},
          open(sys.argv[2], "w"))
'''


@dataclass
class Finding:
    instance: str
    master: str
    pin: str
    problem: str

    def __str__(self) -> str:
        return f"{self.instance} ({self.master}) {self.pin}: {self.problem}"


@dataclass
class ParityResult:
    checked: int                         # double-height instances looked at
    pins: int                            # power pin shapes looked at
    findings: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.checked > 0 and not self.findings

    def summary(self, limit: int = 3) -> str:
        if self.checked == 0:
            return "no double-height instance found: nothing was checked"
        if not self.findings:
            return f"{self.checked} double-height instances, {self.pins} rail pins: all on rails of their own net"
        head = "; ".join(str(f) for f in self.findings[:limit])
        more = f" (+{len(self.findings) - limit} more)" if len(self.findings) > limit else ""
        bad = len({f.instance for f in self.findings})
        return f"{bad} of {self.checked} double-height instances off parity: {head}{more}"


def extract(odb_path: Path, out_json: Path) -> dict:
    if not Path(odb_path).exists():
        raise KnurlError(f"no database at {odb_path}")
    out_json.parent.mkdir(parents=True, exist_ok=True)
    script = out_json.with_suffix(".py")
    script.write_text(_EXTRACT)
    cmd = [pdk.require("openroad"), "-python", "-no_splash", "-exit", str(script), str(odb_path), str(out_json)]
    proc = tools.run(cmd, "openroad", "rail parity", capture_output=True, text=True)
    if proc.returncode != 0 or not out_json.exists():
        last = (proc.stderr or proc.stdout).strip().splitlines()
        raise KnurlError(f"rail-parity extraction failed on {odb_path}: {last[-1] if last else 'no output'}")
    return json.loads(out_json.read_text())


def _overlap(a: list, b: list) -> bool:
    """Positive-area overlap of two [x0, y0, x1, y1] boxes."""
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def check(data: dict) -> ParityResult:
    dbu = data.get("dbu", 1000)
    rails = data["rails"]
    result = ParityResult(checked=len(data["instances"]), pins=0)
    for inst in data["instances"]:
        power = [p for p in inst["pins"]]
        if not power:
            result.findings.append(Finding(inst["name"], inst["master"], "-", "has no power or ground pin"))
            continue
        for p in power:
            result.pins += 1
            where = f"y {p['box'][1] / dbu:.2f}..{p['box'][3] / dbu:.2f}"
            if p["net"] is None:
                result.findings.append(Finding(inst["name"], inst["master"], p["pin"], f"not connected ({where})"))
                continue
            touching = {r["net"] for r in rails if r["layer"] == p["layer"] and _overlap(r["box"], p["box"])}
            others = sorted(touching - {p["net"]})
            if others:
                result.findings.append(Finding(inst["name"], inst["master"], p["pin"],
                                               f"on net {p['net']} but over a {'/'.join(others)} rail ({where})"))
            elif p["net"] not in touching:
                result.findings.append(Finding(inst["name"], inst["master"], p["pin"],
                                               f"over no {p['layer']} rail of {p['net']} ({where})"))
    return result


def run(odb_path: Path, workdir: Path) -> ParityResult:
    return check(extract(odb_path, workdir / "railparity.json"))
