"""Runs the kit's KLayout DRC (`run_drc.py --no_density`, main and extra rules) and parses its report."""
import re
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk, tools
from ..errors import KnurlError


@dataclass
class Violation:
    rule: str
    where: str          # "x,y" of the first marker point, um

    @property
    def y(self) -> float:
        try:
            return float(self.where.split(",")[1])
        except (IndexError, ValueError):
            return 0.0                  # no location: counted against the layout at the origin

    def moved(self, dy: float) -> "Violation":
        """The same marker dy higher (a layout placed dy lower in a combined run, put back)."""
        try:
            x, y = (float(c) for c in self.where.split(","))
        except ValueError:
            return self
        return Violation(self.rule, f"{x:g},{y + dy:g}")


@dataclass
class DrcResult:
    violations: list = field(default_factory=list)
    report: Path | None = None

    @property
    def clean(self) -> bool:
        return not self.violations

    def by_rule(self) -> dict:
        counts: dict = {}
        for v in self.violations:
            counts.setdefault(v.rule, []).append(v.where)
        return counts

    def summary(self, limit: int = 4) -> str:
        if self.clean:
            return "0 errors"
        parts = [f"{rule} x{len(w)} at {w[0]}" for rule, w in sorted(self.by_rule().items())]
        more = "" if len(parts) <= limit else f" (+{len(parts) - limit} rules)"
        return f"{len(self.violations)} errors: " + "; ".join(parts[:limit]) + more


def run_drc(gds: Path, topcell: str, run_dir: Path, timeout: float | None = None, jobs: int = 1) -> DrcResult:
    """The kit's deck on `topcell` of `gds`, in `jobs` KLayout processes of one thread each (the
    routed block passes its cores; a cell takes one). A KLayout crash runs the deck once more."""
    deck = pdk.kit() / "libs.tech/klayout/tech/drc/run_drc.py"
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    # KLayout processes of one thread: by default run_drc.py starts a process per rule table
    # (os.cpu_count() of them, whatever the affinity) each on as many threads; our cells are
    # small and run side by side (cells, pytest workers), so that only oversubscribes the cores
    # (lab 06's slice context: 44 s wall, 33 CPU-s this way; 135 s, 44 CPU-s by default, two
    # cores). KLayout 0.30.8 also sometimes died on signal 11 multi-threaded (~2 runs in 7 at 8
    # threads on the slice row, 0 in 5 on one thread; the routed block's DRC, given 2 processes
    # and the default 8 threads on a 2-core landing, died so in its maximal deck too).
    cmd = [pdk.eda_python(), str(deck), f"--path={gds.resolve()}", f"--topcell={topcell}",
           f"--run_dir={run_dir.resolve()}", "--no_density", f"--mp={jobs}", "--density_thr=1"]
    proc = _run(cmd, topcell, timeout)
    log = proc.stdout + proc.stderr
    if _crashed(proc, run_dir):
        # a crash is not a verdict: the same deck once more
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
        proc = _run(cmd, topcell, timeout)
        log += "\n# knurl: KLayout crashed; the same deck once more\n" + proc.stdout + proc.stderr
    (run_dir / "drc.log").write_text(log)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise KnurlError(f"kit DRC wrote no report for {topcell} (log: {run_dir / 'drc.log'})")
    result = DrcResult(report=reports[0])
    for report in reports:
        result.violations += parse_lyrdb(report)
    if proc.returncode not in (0, 1):
        raise KnurlError(f"kit DRC failed on {topcell} (exit {proc.returncode}; log: {run_dir / 'drc.log'})")
    if proc.returncode == 1 and result.clean:
        raise KnurlError(f"kit DRC exited 1 with no markers on {topcell} (log: {run_dir / 'drc.log'})")
    return result


def _run(cmd: list, topcell: str, timeout: float | None) -> subprocess.CompletedProcess:
    return tools.run(cmd, "kit DRC", topcell, timeout=timeout, env=pdk.tool_env(), capture_output=True, text=True)


def _crashed(proc: subprocess.CompletedProcess, run_dir: Path) -> bool:
    text = proc.stdout + proc.stderr
    # KLayout reports its own crash as "ERROR: Signal number: 11" and run_drc.py then exits 1
    return (proc.returncode not in (0, 1) or not any(run_dir.glob("*.lyrdb"))
            or "Segmentation fault" in text or re.search(r"signal (number: )?11\b", text, re.I) is not None)


def parse_lyrdb(path: Path) -> list:
    """Each <item> of a KLayout report database is one marker: its category is the rule name."""
    root = ET.parse(path).getroot()
    out = []
    for item in root.iter("item"):
        rule = (item.findtext("category") or "?").strip().strip("'")
        value = item.findtext("values/value") or ""
        out.append(Violation(rule, _first_point(value)))
    return out


def _first_point(value: str) -> str:
    # values look like "polygon: (0.1,0.2;0.3,0.4;...)" or "edge-pair: (..)/(..)"
    start = value.find("(")
    if start < 0:
        return "?"
    pt = value[start + 1:].split(";")[0].split(")")[0]
    return pt.replace(" ", "")
