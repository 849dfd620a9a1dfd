"""LVS: netgen (kit setup) on Magic's extraction, and the kit's KLayout run_lvs.py as a second
opinion. Both compare the cell placed between tap cells (so the bodies are tied as in a row)
against the lab's hand-written schematic wrapped in the same context, instantiated by position in
the pin plan's order: netgen the row flattened, the kit's deck the row as a block holds it (deep
mode: the cell an instance, compared on its own). The schematic's port order is compared with the
pin plan's."""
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


def schematic_ports(schematic: Path, cell: str) -> list[str]:
    """The ports of `.subckt cell` in the schematic, in the order its line lists them."""
    text = schematic.read_text()
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.M | re.I):
        raise KnurlError(f"{schematic} has no .subckt {cell}")
    return _ports(text, cell)


def context_schematic(schematic: Path, cell: str, ports: list[str], order: list[str], top: str, out: Path) -> Path:
    """The hand-written schematic instantiated once inside a top cell with the layout's ports.
    The instance connects by position, in the pin plan's order (`order`), as every netlist that
    instantiates the cell does (a CDL, the routed block's, a simulation deck): a port out of its
    place in the .subckt line ties the layout's pin to another line of the schematic, and both
    engines compare that wiring. A port list of another length cannot be instantiated so."""
    text = schematic.read_text()
    cell_ports = schematic_ports(schematic, cell)
    if len(cell_ports) != len(order):
        raise KnurlError(f"{schematic.name}: .subckt {cell} has {len(cell_ports)} ports ({' '.join(cell_ports)}), "
                         f"the pin plan {len(order)} ({' '.join(order)})")
    # a plan pin the layout lacks still becomes a top port, so netgen reports it
    top_ports = ports + [p for p in order if p not in ports]
    out.write_text(
        f"* context of {cell}: the cell between tap cells (taps hold no devices)\n"
        f"* from {schematic.name}, inlined (the kit's CDL reader splits include paths at '-');\n"
        f"* instantiated by position in the pin plan's order\n"
        f"{_strip_end(text)}\n"
        f".subckt {top} {' '.join(top_ports)}\n"
        f"X0 {' '.join(order)} {cell}\n.ends {top}\n")
    return out


def port_order(schematic: Path, cell: str, order: list[str]) -> LvsResult:
    """The schematic's .subckt line against the pin plan's order, port by port: the cell's
    interface for any netlist that instantiates it by position. The engines see a port out of
    place only where it changes the wiring; a swap of two ports the circuit is symmetric in is
    caught here."""
    got = schematic_ports(schematic, cell)
    if got == order:
        return LvsResult("ports", True, "ports in the pin plan's order", schematic)
    places = [f"{g} at {w}'s place" for g, w in zip(got, order) if g != w]
    if len(got) != len(order):
        places.append(f"{len(got)} ports against the plan's {len(order)}")
    return LvsResult("ports", False, f"ports out of the pin plan's order: {', '.join(places[:4])}"
                     + (f" (+{len(places) - 4})" if len(places) > 4 else "")
                     + f" (.subckt {cell} {' '.join(got)}; pin plan {' '.join(order)})", schematic)


def verdict(results: list) -> tuple[bool, str]:
    """The LVS item from its terms (netgen, the port order, the kit's KLayout LVS): it passes only
    when every term ran and matched."""
    if not results:
        raise KnurlError("LVS ran no term")
    return all(r.match for r in results), "; ".join(r.detail for r in results)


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
    """The verdict from the report's last "Final result:" (netgen's lvs writes it once, at the
    end): a match is "Circuits match uniquely." with no property error anywhere. netgen says
    "match uniquely" even when W or L differ past the setup's tolerance, and words that in three
    ways ("Property errors were found.", "... with property errors.", "The following cells had
    property errors"; the first is missing when the top cell's pins failed too), so any of them
    fails. A report without a final result is no verdict: an error, never a pass."""
    text = report.read_text(errors="replace")
    if "Final result:" not in text:
        raise KnurlError(f"netgen's report has no final result (an unfinished or garbled run): {report}")
    final = text.rsplit("Final result:", 1)[1].strip()
    verdict_line = final.splitlines()[0].strip() if final else ""
    property_errors = re.search(r"property errors", text, re.I) is not None
    match = verdict_line == "Circuits match uniquely." and not property_errors
    if match:
        return LvsResult("netgen", True, "netgen: circuits match uniquely", report)
    return LvsResult("netgen", False, "netgen: " + _first_difference(text, verdict_line), report)


def _first_difference(text: str, verdict_line: str) -> str:
    found = []
    prop = re.search(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,]+), cutoff=([^)]+)\)", text, re.M)
    if prop:
        found.append(f"property errors ({prop[1]} {prop[2]} vs {prop[3]}: delta {prop[4]}, cutoff {prop[5]})")
    elif re.search(r"property errors", text, re.I):
        found.append("property errors (W/L differ)")
    m = re.search(r"Number of (devices|nets):\s*(\d+)\s*\**Mismatch[^\n]*?(\d+)", text)
    if m:
        found.append(f"{m.group(1)} count differs ({m.group(2)} vs {m.group(3)})")
    pins = [l.replace("**Mismatch**", "").split("|", 1) for l in _top_pin_rows(text) if "**Mismatch**" in l]
    if pins:
        found.append("pins " + ", ".join(f"{a.strip() or '(none)'} against {b.strip() or '(none)'}" for a, b in pins[:3]))
    if verdict_line and verdict_line != "Circuits match uniquely.":
        found.append(verdict_line.rstrip("."))
    return "; ".join(found) or "netlists do not match"


def _top_pin_rows(text: str) -> list:
    """The rows of the report's last "Subcircuit pins:" table (the top cell's; the tables before it
    are the device classes'), between its header's dashes and its closing dashes."""
    if "Subcircuit pins:" not in text:
        return []
    lines = text.rsplit("Subcircuit pins:", 1)[1].splitlines()
    dashes = [i for i, l in enumerate(lines) if l.startswith("---")]
    return [l for l in lines[dashes[0] + 1:dashes[1]] if "|" in l] if len(dashes) >= 2 else []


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


def klayout_lvs(gds: Path, cdl: Path, top: str, workdir: Path, run_mode: str) -> LvsResult:
    """The kit's run_lvs.py on `gds` against `cdl`. run_mode "deep" keeps the layout's hierarchy:
    each cell of it is compared with its schematic subcircuit on its own, as a block's cells are."""
    deck = pdk.kit() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    run_dir = workdir / "klayout_lvs"
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [pdk.eda_python(), str(deck), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={top}", f"--run_dir={run_dir.resolve()}", f"--run_mode={run_mode}"]
    proc = tools.run(cmd, "kit LVS", top, env=pdk.tool_env(), capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    what = f"kit KLayout LVS ({run_mode})"
    # run_lvs.py exits 0 on a mismatch: the verdict is read from its log
    if re.search(r"Congratulations! Netlists match", log):
        return LvsResult("klayout", True, f"{what}: netlists match", run_dir / "lvs.log")
    if re.search(r"Netlists don't match", log):
        lvsdb = run_dir / f"{gds.stem}.lvsdb"
        cells = xref_mismatches(lvsdb) if lvsdb.exists() else []
        return LvsResult("klayout", False, f"{what}: netlists don't match"
                         + (f" ({'; '.join(cells[:4])})" if cells else ""), run_dir / "lvs.log")
    raise KnurlError(f"the kit's KLayout LVS gave no verdict (log: {run_dir / 'lvs.log'})")


def xref_mismatches(lvsdb: Path) -> list[str]:
    """The circuits the kit's LVS did not match, from its cross-reference (the .lvsdb it writes),
    one per circuit with both pin lists: "knurl_maj3_1 NoMatch (layout pins $1 VSS X VDD B A C $12
    VSS$1; schematic X A B C VDD VSS)". A circuit skipped because one below it failed is left out."""
    import klayout.db as kdb
    db = kdb.LayoutVsSchematic()
    try:
        db.read(str(lvsdb))
    except RuntimeError as exc:
        raise KnurlError(f"the kit's LVS cross-reference {lvsdb} is not readable ({str(exc).splitlines()[0]})") from None
    out = []
    for pair in db.xref().each_circuit_pair():
        if pair.status() in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.Skipped):
            continue
        layout, schematic = pair.first(), pair.second()
        pins = [" ".join(p.expanded_name() for p in c.each_pin()) if c is not None else "none"
                for c in (layout, schematic)]
        out.append(f"{(layout or schematic).name} {pair.status()} (layout pins {pins[0]}; schematic {pins[1]})")
    return out


# -- the kit's netgen setup ----------------------------------------------------------------
def mos_tolerance(model: str) -> dict:
    """{'w': .., 'l': ..}: the relative tolerance the kit's netgen setup gives a device model's W
    and L (its `property ... tolerance {w 0.01} {l 0.01}` in the section that lists the model)."""
    setup = pdk.netgen_setup()
    for section in re.split(r"^\s*set devices \{\}", setup.read_text(), flags=re.M)[1:]:
        if re.search(rf"^\s*lappend devices {re.escape(model)}\s*$", section, re.M):
            line = re.search(r"tolerance((?:\s*\{\w+ [0-9.eE+-]+\})+)", section)
            if line:
                return {k: float(v) for k, v in re.findall(r"\{(\w+) ([0-9.eE+-]+)\}", line[1])}
    raise KnurlError(f"the kit's netgen setup gives {model} no W/L tolerance ({setup})")
