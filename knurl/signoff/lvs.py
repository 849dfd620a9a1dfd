"""LVS: netgen (kit setup) on Magic's extraction, and the kit's KLayout run_lvs.py as a second
opinion. Both compare the cell placed between tap cells (so the bodies are tied as in a row)
against the lab's hand-written schematic wrapped in the same context."""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import pdk, tools
from ..errors import KnurlError


@dataclass
class LvsResult:
    tool: str
    match: bool
    detail: str
    report: Path


def context_schematic(schematic: Path, cell: str, ports: list[str], top: str, out: Path) -> Path:
    """The hand-written schematic instantiated once inside a top cell with the layout's ports."""
    text = schematic.read_text()
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise KnurlError(f"{schematic} has no .subckt {cell}")
    cell_ports = _ports(text, cell)
    missing = [p for p in cell_ports if p not in ports]
    # a schematic port the layout lacks still becomes a top port, so netgen reports it
    top_ports = ports + [p for p in missing if p not in ports]
    out.write_text(
        f"* context of {cell}: the cell between tap cells (taps hold no devices)\n"
        f"* from {schematic.name}, inlined (the kit's CDL reader splits include paths at '-')\n"
        f"{_strip_end(text)}\n"
        f".subckt {top} {' '.join(top_ports)}\n"
        f"X0 {' '.join(cell_ports)} {cell}\n.ends {top}\n")
    return out


def _strip_end(text: str) -> str:
    return re.sub(r"^\s*\.end\s*$", "", text, flags=re.M | re.I)


def _ports(text: str, cell: str) -> list[str]:
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)", joined, re.M | re.I)
    return [w for w in m.group(1).split() if "=" not in w]


def netgen(layout_netlist: Path, schematic: Path, top: str, workdir: Path) -> LvsResult:
    report = workdir / "netgen.out"
    report.unlink(missing_ok=True)
    cmd = [pdk.require("netgen"), "-batch", "lvs", f"{layout_netlist.resolve()} {top}",
           f"{schematic.resolve()} {top}", str(pdk.netgen_setup()), str(report.resolve())]
    proc = tools.run(cmd, "netgen", top, cwd=workdir, env=pdk.tool_env(), capture_output=True, text=True)
    (workdir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if not report.exists():
        raise KnurlError(f"netgen wrote no report (log: {workdir / 'netgen.log'})")
    return parse_netgen(report)


def parse_netgen(report: Path) -> LvsResult:
    """netgen says "Circuits match uniquely" even when W differs, so property errors count too;
    and the final line names the top-level verdict."""
    text = report.read_text()
    final = text.rsplit("Subcircuit summary", 1)[-1] if "Subcircuit summary" in text else text
    top_match = ("Circuits match uniquely" in final or "Netlists match uniquely" in final)
    mismatched = "Netlists do not match" in text or "Top level cell failed pin matching" in text
    property_errors = "Property errors were found" in text
    match = top_match and not mismatched and not property_errors
    if match:
        detail = "netgen: circuits match uniquely"
    else:
        detail = "netgen: " + _first_difference(text)
    return LvsResult("netgen", match, detail, report)


def _first_difference(text: str) -> str:
    if "Property errors were found" in text:
        return "property errors (W/L differ)"
    m = re.search(r"Number of (devices|nets):\s*(\d+)\s*\**Mismatch[^\n]*?(\d+)", text)
    if m:
        return f"{m.group(1)} count differs ({m.group(2)} vs {m.group(3)})"
    for line in text.splitlines():
        if "Mismatch" in line or "do not match" in line or "failed" in line:
            return line.strip()[:120]
    return "netlists do not match"


# -- the kit's KLayout LVS ---------------------------------------------------------------
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def to_cdl(schematic: Path, out: Path) -> Path:
    """The kit's KLayout LVS reads MOS devices as CDL M cards; the schematic writes X instances."""
    lines = []
    for line in re.sub(r"\n\+", " ", schematic.read_text()).splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "X" and any(w in MOS_MODELS for w in words):
            words[0] = "M" + words[0][1:]
        lines.append(" ".join(words))
    out.write_text("\n".join(lines) + "\n")
    return out


def klayout_lvs(gds: Path, cdl: Path, top: str, workdir: Path) -> LvsResult:
    deck = pdk.kit() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    run_dir = workdir / "klayout_lvs"
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [pdk.eda_python(), str(deck), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={top}", f"--run_dir={run_dir.resolve()}"]
    proc = tools.run(cmd, "kit LVS", top, env=pdk.tool_env(), capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    # run_lvs.py exits 0 on a mismatch: the verdict is read from its log
    if re.search(r"Congratulations! Netlists match", log):
        return LvsResult("klayout", True, "kit KLayout LVS: netlists match", run_dir / "lvs.log")
    if re.search(r"ERROR : Netlists don't match|Netlists don't match", log):
        return LvsResult("klayout", False, "kit KLayout LVS: netlists don't match", run_dir / "lvs.log")
    raise KnurlError(f"the kit's KLayout LVS gave no verdict (log: {run_dir / 'lvs.log'})")
