"""`python -m knurl.block` (or `make block`): the knurl block through OpenROAD-flow-scripts and
sign-off.

1. build every lab's reference cells into GDS (knurl.build), generate the block's Verilog from
   the pin plans (blocks/knurl_block/design.py), check the views name every cell;
2. run ORFS on ihp-sg13g2 (blocks/knurl_block/config.mk) from synthesis to finish, with our LEF,
   Liberty (typ and slow) and GDS added, tap cells in our rows;
3. sign off on the merged final GDS and the routed design: the kit's DRC (run_drc.py
   --no_density), the kit's LVS (run_lvs.py, against the routed netlist written as CDL with our
   hand-written schematics and the kit's cell netlists), the rail-parity check
   (knurl.block.railparity), OpenSTA at typ and slow with our Liberty;
4. write reports/block.md and reports/block.png (only for the full profile, unless told).

Profiles: `full` (the report's) and `ci` (the same design on a smaller die, for the tests).
"""
from __future__ import annotations

import argparse
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import cores, lab as labs, pdk, tools
from ..build import build_source
from ..errors import KnurlError
from ..frame import MAX_TAP_SPACING
from ..paths import ROOT
from ..signoff import drc, lvs
from . import railparity

BLOCK_DIR = ROOT / "blocks" / "knurl_block"
TOP = "knurl_block"
PLATFORM = "ihp-sg13g2"
FLOW_STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
# the block's kit DRC, the largest DRC knurl runs (the full profile's took 276 s on 3 cores), has a
# watchdog of its own; its LVS and ORFS stages have the tools' (docs/watchdogs.md)
BLOCK_DRC_WATCHDOG = 7200


@dataclass(frozen=True)
class Profile:
    name: str
    die: float            # square die, um
    margin: float         # core inset from the die edge, um (the kit's PDN ring sits there)
    density: float        # global placement target density
    copies: int = 2       # instances of each logic cell
    clock_ns: float = 5.0
    seed: int = 1


PROFILES = {
    "full": Profile("full", die=180.0, margin=30.0, density=0.6),
    # the landing's profile: every cell once (fewer instances to place, give pin access, route
    # and check on two cores), on the smallest die the kit's PDN takes
    "ci": Profile("ci", die=165.0, margin=25.0, density=0.65, copies=1),
}


# What blocks/knurl_block/config.mk may set without changing what the stock platform draws
# (spec goal flow-hooks): a library's usual entries and one tap hook, the design's own description,
# and the test harness's settings that draw nothing, each with why. Any other setting is a flow hook.
LIBRARY_ENTRIES = ("ADDITIONAL_LEFS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_FAST_LIBS",
                   "ADDITIONAL_GDS", "ADDITIONAL_SITES", "TAPCELL_TCL")
DESIGN_ENTRIES = ("DESIGN_NAME", "DESIGN_NICKNAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "DIE_AREA", "CORE_AREA",
                  "PLACE_DENSITY", "OR_SEED")
HARNESS = {
    ("PRE_FLOORPLAN_TCL", "dont_touch.tcl"): "keeps every hand-instantiated knurl cell as instantiated (the "
                                             "resizer would swap or remove some), so the block holds the whole library",
    ("PRE_GLOBAL_PLACE_SKIP_IO_TCL", "one_thread.tcl"): "global placement on one thread",
    ("PRE_GLOBAL_PLACE_TCL", "one_thread.tcl"): "global placement on one thread",
}


def config_settings(text: str) -> list:
    """(name, value) of every `export NAME = value` (or ?=, +=, :=) of a config.mk."""
    return re.findall(r"^\s*export\s+(\w+)\s*[?:+]?=\s*(.*?)\s*$", text, re.M)


def flow_hooks(text: str) -> list:
    """The settings of a config.mk's text that count as flow hooks: (name, value)."""
    out = []
    for name, value in config_settings(text):
        if name in LIBRARY_ENTRIES or name in DESIGN_ENTRIES:
            continue
        if any(name == n and value.endswith("/" + f) for n, f in HARNESS):
            continue
        out.append((name, value))
    return out


@dataclass
class Views:
    lef: Path
    lib_typ: Path
    lib_slow: Path

    @classmethod
    def in_dir(cls, root: Path) -> "Views":
        v = cls(root / "lef/knurl.lef", root / "lib/knurl_typ_1p20V_25C.lib", root / "lib/knurl_slow_1p08V_125C.lib")
        missing = [str(p) for p in (v.lef, v.lib_typ, v.lib_slow) if not p.exists()]
        if missing:
            raise KnurlError(f"the library views are missing ({', '.join(missing)}): run `python -m knurl.views`")
        return v


@dataclass
class Run:
    """One flow run: where its files are."""
    profile: Profile
    work: Path
    variant: str

    @property
    def flow_home(self) -> Path:
        return self.work / "flow"

    def results(self) -> Path:
        return self.flow_home / "results" / PLATFORM / TOP / self.variant

    def logs(self) -> Path:
        return self.flow_home / "logs" / PLATFORM / TOP / self.variant

    def reports(self) -> Path:
        return self.flow_home / "reports" / PLATFORM / TOP / self.variant

    def signoff(self) -> Path:
        return self.work / "signoff" / self.variant

    def final(self, ext: str) -> Path:
        return self.results() / f"6_final.{ext}"


# -- inputs ---------------------------------------------------------------------------------
def design_module():
    """blocks/knurl_block/design.py, the design's generator (a source of the block, not of knurl)."""
    path = BLOCK_DIR / "design.py"
    spec = importlib.util.spec_from_file_location("knurl_block_design", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def build_cells(work: Path) -> dict:
    """Every lab's reference cells into GDS: {cell: path}."""
    gds = {}
    for lab in labs.library_labs():
        _, built = build_source(lab.file("reference.py"), (work / "cells" / lab.name).resolve())
        missing = [c.name for c in lab.cells if c.name not in built]
        if missing:
            raise KnurlError(f"{lab.name}: reference.py drew no {', '.join(missing)}")
        gds.update({c.name: built[c.name] for c in lab.cells})
    return gds


def check_views(views: Views, cells: list) -> None:
    """Every cell of every lab must be in the LEF and in both Liberty files."""
    lef_text = views.lef.read_text()
    for path, pattern in ((views.lef, r"^MACRO\s+{}\s*$"), (views.lib_typ, r"\bcell\s*\(\s*\"?{}\"?\s*\)"),
                          (views.lib_slow, r"\bcell\s*\(\s*\"?{}\"?\s*\)")):
        text = lef_text if path == views.lef else path.read_text()
        missing = [c for c in cells if not re.search(pattern.format(re.escape(c)), text, re.M)]
        if missing:
            raise KnurlError(f"{path} lacks {', '.join(missing)}: regenerate the views (`python -m knurl.views`)")


# -- the flow -------------------------------------------------------------------------------
def flow_env(run: Run, views: Views, gds: dict, verilog: Path, jobs: int, tap_cell: str) -> dict:
    p = run.profile
    env = pdk.tool_env()
    lo, hi = p.margin, p.die - p.margin
    env.update({
        "KNURL_BUILD": str(verilog.parent.resolve()),
        "KNURL_BLOCK_DIR": str(BLOCK_DIR),
        "KNURL_LEF": str(views.lef.resolve()),
        "KNURL_LIB_TYP": str(views.lib_typ.resolve()),
        "KNURL_LIB_SLOW": str(views.lib_slow.resolve()),
        "KNURL_GDS": " ".join(str(Path(g).resolve()) for g in gds.values()),
        "KNURL_DIE_AREA": f"0 0 {p.die} {p.die}",
        "KNURL_CORE_AREA": f"{lo} {lo} {hi} {hi}",
        "KNURL_PLACE_DENSITY": str(p.density),
        "KNURL_CLOCK_NS": str(p.clock_ns),
        "KNURL_SEED": str(p.seed),
        "KNURL_TAP_CELL": tap_cell,
        "KNURL_TAP_GAP": str(MAX_TAP_SPACING),
        # global placement runs on one thread anyway (blocks/knurl_block/one_thread.tcl)
        "NUM_CORES": str(jobs),
        "FLOW_VARIANT": run.variant,
        "TMPDIR": "/tmp",          # yosys-abc hangs with a long TMPDIR
    })
    return env


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise KnurlError("OpenROAD-flow-scripts not found: set FLOW_HOME (the image's is /opt/orfs/flow)")
    return Path(home)


def run_flow(run: Run, env: dict, until: str = "finish", log=print, times: dict | None = None) -> dict:
    """Runs the ORFS stages in order up to `until`, fresh; -> {stage: seconds} (also filled into
    `times` as it goes, so a caller keeps the stages that ran when one fails)."""
    if until not in FLOW_STAGES:
        raise KnurlError(f"unknown flow stage {until!r} (stages: {', '.join(FLOW_STAGES)})")
    for d in ("results", "logs", "reports", "objects"):
        shutil.rmtree(run.flow_home / d / PLATFORM / TOP / run.variant, ignore_errors=True)
    make = [pdk.require("make"), "-f", str(flow_home() / "Makefile"),
            f"DESIGN_CONFIG={BLOCK_DIR / 'config.mk'}", f"WORK_HOME={run.flow_home.resolve()}"]
    times = {} if times is None else times
    run.flow_home.mkdir(parents=True, exist_ok=True)
    for stage in FLOW_STAGES[:FLOW_STAGES.index(until) + 1]:
        start = time.time()
        log_file = run.flow_home / f"{run.variant}_{stage}.log"
        with open(log_file, "w") as out:
            proc = tools.run(make + [stage], "ORFS", f"make {stage}", cwd=run.flow_home, env=env,
                             stdout=out, stderr=subprocess.STDOUT)
        times[stage] = round(time.time() - start, 1)
        if proc.returncode != 0:
            raise KnurlError(f"flow stage {stage} failed (exit {proc.returncode}): "
                             f"{_no_access(log_file) or _last_error(log_file)} (log: {log_file})")
        log(f"block: [{run.variant}] {stage:9s} {times[stage]:7.1f} s")
    return times


def _no_access(log_file: Path) -> str:
    """The router's DRT-0073 (a pin it cannot reach with a via from Metal2 without breaking a
    rule) named by cell and lab: a fault of the cell's pin shapes, not of the flow."""
    pins = sorted(set(re.findall(r"DRT-0073\] No access point for \S+/(\S+) \((\S+)\)",
                                 log_file.read_text(errors="replace"))))
    if not pins:
        return ""
    lab_of = {c.name: lab.name for lab in labs.library_labs() for c in lab.cells}
    where = ", ".join(f"{cell}/{pin} (lab {lab_of.get(cell, '?')})" for pin, cell in
                      sorted({(p, c) for p, c in pins}, key=lambda pc: (pc[1], pc[0])))
    return f"the router finds no access point on {where}"


def _last_error(log_file: Path) -> str:
    lines = log_file.read_text(errors="replace").splitlines()
    errors = [l.strip() for l in lines if "ERROR" in l or "Error" in l]
    return (errors[-1] if errors else (lines[-1].strip() if lines else "no output"))[:200]


# -- sign-off -------------------------------------------------------------------------------
@dataclass
class Check:
    name: str
    ok: bool
    detail: str
    seconds: float = 0.0
    data: dict = field(default_factory=dict)


def _timed(name: str, fn, log=print) -> Check:
    start = time.time()
    check = fn()
    check.seconds = round(time.time() - start, 1)
    log(f"block: {name:10s} {'PASS' if check.ok else 'FAIL'} {check.seconds:7.1f} s  {check.detail}")
    return check


def kit_drc(gds: Path, run_dir: Path, jobs: int, top: str = TOP) -> Check:
    """The kit's run_drc.py --no_density (main and extra rules) on the merged GDS, split over
    `jobs` one-thread processes, a crash run again (knurl.signoff.drc.run_drc)."""
    result = drc.run_drc(gds, top, run_dir, timeout=BLOCK_DRC_WATCHDOG, jobs=jobs)
    reports = sorted(run_dir.glob("*.lyrdb"))
    return Check("drc", result.clean, result.summary(),
                 data={"errors": len(result.violations), "by_rule": {k: len(v) for k, v in result.by_rule().items()},
                       "reports": [str(r) for r in reports]})


def cells_cdl(out: Path) -> Path:
    """Every lab's hand-written schematic, as CDL (M cards), in one file."""
    parts = []
    for lab in labs.library_labs():
        cdl = lvs.to_cdl(lab.file("schematic.spice"), out.parent / f"{lab.name}.cdl")
        parts.append(f"* ---- labs/{lab.name}/schematic.spice\n" + _strip_end(cdl.read_text()))
    out.write_text("\n".join(parts))
    return out


def _strip_end(text: str) -> str:
    return re.sub(r"^\s*\.end\s*$", "", text, flags=re.M | re.I)


def routed_cdl(run: Run, workdir: Path) -> Path:
    """The routed netlist (fill and tap cells included: they carry the rails and ties) as CDL,
    followed by the kit's cell netlists and our schematics, in one file for the kit's LVS."""
    return odb_cdl(run.final("odb"), workdir)


def odb_cdl(odb: Path, workdir: Path) -> Path:
    """A placed or routed database's netlist as CDL (knurl_block.cdl in workdir), with the kit's
    cell netlists and our schematics."""
    workdir.mkdir(parents=True, exist_ok=True)
    ours = cells_cdl(workdir / "knurl_cells.cdl")
    kit = pdk.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"
    top = workdir / "knurl_block_top.cdl"
    script = workdir / "write_cdl.tcl"
    script.write_text(f"read_db {Path(odb).resolve()}\n"
                      f"write_cdl -include_fillers -masters {{{kit} {ours}}} {top}\nexit\n")
    proc = tools.run([pdk.require("openroad"), "-no_splash", "-exit", str(script)], "openroad", "write_cdl",
                     capture_output=True, text=True)
    if proc.returncode != 0 or not top.exists():
        raise KnurlError(f"write_cdl failed: {(proc.stderr or proc.stdout).strip().splitlines()[-1:]}")
    out = workdir / "knurl_block.cdl"
    out.write_text(_strip_end(kit.read_text()) + "\n" + ours.read_text() + "\n" + _strip_end(top.read_text()) + "\n.END\n")
    return out


def kit_lvs(gds: Path, cdl: Path, run_dir: Path, top: str = TOP) -> Check:
    """The kit's run_lvs.py in deep mode on the merged GDS as the flow wrote it (no copy, nothing
    flattened or relabelled), against the routed CDL: each cell of ours and the kit's is compared
    with its own schematic, as a client's run compares them. It exits 0 on a mismatch: the verdict
    is read from its log, the circuits that failed from its cross-reference (the .lvsdb)."""
    deck = pdk.kit() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = Path(gds)
    cmd = [pdk.eda_python(), str(deck), f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}",
           f"--topcell={top}", f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    proc = tools.run(cmd, "kit LVS", top, env=pdk.tool_env(), capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    what = f"kit KLayout LVS (deep) on {gds.name} as written"
    data = {"log": str(run_dir / "lvs.log"), "layout": str(gds.resolve()), "netlist": str(Path(cdl).resolve())}
    if re.search(r"Congratulations! Netlists match", log):
        return Check("lvs", True, f"{what}: netlists match", data=data)
    if re.search(r"Netlists don't match", log):
        lvsdb = run_dir / f"{gds.stem}.lvsdb"
        data["mismatches"] = lvs.xref_mismatches(lvsdb) if lvsdb.exists() else []
        named = data["mismatches"]
        return Check("lvs", False, f"{what}: netlists don't match"
                     + (f"; {len(named)} circuits: " + "; ".join(named[:6]) if named else f" (log: {run_dir / 'lvs.log'})"),
                     data=data)
    raise KnurlError(f"the kit's LVS gave no verdict on {top} (log: {run_dir / 'lvs.log'})")


def rail_parity(odb_path: Path, workdir: Path) -> Check:
    result = railparity.run(odb_path, workdir)
    return Check("railparity", result.ok, result.summary(),
                 data={"checked": result.checked, "pins": result.pins, "findings": [str(f) for f in result.findings]})


# OpenSTA on the routed design: worst setup and hold slack, and the worst setup path through
# each knurl instance (any of its pins), one line each, for the caller to parse.
_STA = """
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {verilog}
link_design {top}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "KNURL_WORST setup [sta::format_time [sta::worst_slack_cmd max] 4] hold [sta::format_time [sta::worst_slack_cmd min] 4]"
foreach inst [get_cells -filter "ref_name =~ knurl_*"] {{
  set name [get_full_name $inst]
  set ref [get_property $inst ref_name]
  set paths [find_timing_paths -through [get_pins -of_objects $inst] -path_delay max]
  if {{ [llength $paths] == 0 }} {{
    puts "KNURL_PATH $name $ref none - -"
    continue
  }}
  set p [lindex $paths 0]
  puts "KNURL_PATH $name $ref [get_property $p slack] [get_full_name [get_property $p startpoint]] [get_full_name [get_property $p endpoint]]"
}}
report_checks -through [get_pins -of_objects [get_cells -filter "ref_name =~ knurl_*"]] -path_delay max -format full_clock_expanded -fields {{slew cap}} -digits 3
"""


def sta_corner(run: Run, corner: str, libs_: list, workdir: Path) -> Check:
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"sta_{corner}.tcl"
    script.write_text(_STA.format(libs=" ".join(str(l) for l in libs_), verilog=run.final("v"), top=TOP,
                                  sdc=run.final("sdc"), spef=run.final("spef")))
    proc = tools.run([pdk.require("sta"), "-no_splash", "-exit", str(script)], "sta", script.name,
                     capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (workdir / f"sta_{corner}.log").write_text(out)
    if proc.returncode != 0:
        raise KnurlError(f"OpenSTA failed at {corner} (log: {workdir / f'sta_{corner}.log'})")
    return sta_judged(out, corner, workdir / f"sta_{corner}.log")


def sta_judged(out: str, corner: str, log: Path) -> Check:
    """The STA item from what the script printed: the worst setup and hold slack must be 0 or more
    (a slack of -0.0001 ns fails: tests/test_4_block.py), and every knurl instance must lie on a
    timed path. A line missing or no number is no verdict: an error."""
    worst = re.search(r"^KNURL_WORST setup (\S+) hold (\S+)", out, re.M)
    if worst is None:
        raise KnurlError(f"OpenSTA printed no worst slack at {corner} (log: {log})")
    paths = [dict(zip(("instance", "cell", "slack", "start", "end"), m.split()))
             for m in re.findall(r"^KNURL_PATH (.+)$", out, re.M)]
    unconstrained = [p["instance"] for p in paths if p["slack"] == "none"]
    try:
        setup, hold = float(worst.group(1)), float(worst.group(2))
        # the same 4 decimals as the worst slack above, so "no path through our cells is worse than
        # the block's worst" compares like with like (2.703352 against a printed 2.7034)
        through = [round(float(p["slack"]), 4) for p in paths if p["slack"] != "none"]
    except (ValueError, KeyError) as exc:
        raise KnurlError(f"OpenSTA printed a slack that is no number at {corner}: {exc} (log: {log})")
    if any(math.isnan(x) for x in (setup, hold, *through)):
        raise KnurlError(f"OpenSTA printed a slack that is no number at {corner} (log: {log})")
    ok = bool(paths) and not unconstrained and setup >= 0 and hold >= 0
    detail = (f"{corner}: worst setup slack {setup:.4f} ns, hold {hold:.4f} ns; "
              f"through knurl cells {min(through):.3f} ns on {len(through)} instances" if through else
              f"{corner}: no timed path through a knurl cell")
    if unconstrained:
        detail += f"; no timed path through {', '.join(unconstrained[:4])}"
    return Check(f"sta_{corner}", ok, detail, data={"setup": setup, "hold": hold, "paths": paths,
                                                    "through_worst": min(through) if through else None})


def sta_libs(views: Views, corner: str) -> list:
    from ..views.liberty import kit_lib
    return [kit_lib(corner), views.lib_typ if corner == "typ" else views.lib_slow]


# -- what the block holds -------------------------------------------------------------------
def cell_counts(def_path: Path) -> dict:
    """{master: instances} from the final DEF's COMPONENTS."""
    text = def_path.read_text()
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if m is None:
        raise KnurlError(f"{def_path} has no COMPONENTS section")
    counts: dict = {}
    for master in re.findall(r"^\s*-\s+\S+\s+(\S+)", m.group(1), re.M):
        counts[master] = counts.get(master, 0) + 1
    return dict(sorted(counts.items()))


def missing_cells(counts: dict, names: list) -> list:
    return [n for n in names if counts.get(n, 0) == 0]


def flow_metrics(run: Run) -> dict:
    """Area and utilisation as the flow's final report states them."""
    path = run.logs() / "6_report.json"
    data = json.loads(path.read_text()) if path.exists() else {}
    pick = {"design_area_um2": "finish__design__instance__area",
            "stdcell_area_um2": "finish__design__instance__area__stdcell",
            "utilization": "finish__design__instance__utilization",
            "core_area_um2": "finish__design__core__area",
            "die_area_um2": "finish__design__die__area",
            "drt_violations": "detailedroute__route__drc_errors"}
    return {k: data[v] for k, v in pick.items() if v in data}


def render_png(gds: Path, png: Path, size: int = 900) -> Path:
    """The routed block drawn by KLayout with the kit's layer colours."""
    script = gds.parent / "render_png.klayout.py"     # beside the GDS (build files), not in reports/
    lyp = pdk.kit() / "libs.tech/klayout/tech/sg13g2.lyp"
    script.write_text(
        "import pya\n"
        "view = pya.LayoutView()\n"
        f"view.load_layout({str(gds.resolve())!r}, True)\n"
        f"view.load_layer_props({str(lyp)!r})\n"
        "view.set_config('background-color', '#ffffff')\n"
        "view.max_hier()\n"
        "view.zoom_fit()\n"
        f"view.save_image({str(png.resolve())!r}, {size}, {size})\n")
    png.parent.mkdir(parents=True, exist_ok=True)
    proc = tools.run([pdk.require("klayout"), "-zz", "-r", str(script)], "klayout", script.name,
                     capture_output=True, text=True)
    if proc.returncode != 0 or not png.exists():
        raise KnurlError(f"klayout could not render {gds.name}: {(proc.stderr or proc.stdout).strip()[-200:]}")
    return png


# -- one run, end to end --------------------------------------------------------------------
@dataclass
class BlockResult:
    profile: str
    variant: str
    cells: list                      # every cell of every lab
    counts: dict = field(default_factory=dict)
    flow_seconds: dict = field(default_factory=dict)
    metrics: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    jobs: int = 0
    views: dict = field(default_factory=dict)
    flow_error: str = ""             # why the flow stopped before `finish`, if it did

    def check(self, name: str) -> Check | None:
        return next((c for c in self.checks if c.name == name), None)

    @property
    def ok(self) -> bool:
        return bool(self.checks) and all(c.ok for c in self.checks)


def prepare(run: Run, views: Views, copies: int, log=print) -> tuple[dict, Path, list, str]:
    """Cells built, views checked, Verilog written: -> (gds, verilog, cell names, tap cell)."""
    all_labs = labs.library_labs()
    names = [c.name for lab in all_labs for c in lab.cells]
    check_views(views, names)
    gds = build_cells(run.work)
    design = design_module()
    taps = design.tap_cells(all_labs)
    if not taps:
        raise KnurlError("no lab defines a tap cell (kind = \"tap\"): the block needs one for its rows")
    text = design.verilog(all_labs, copies).text
    verilog = run.work / "src" / run.variant / f"{TOP}.v"
    verilog.parent.mkdir(parents=True, exist_ok=True)
    verilog.write_text(text)
    log(f"block: {len(names)} cells from {len(all_labs)} labs; Verilog {verilog}")
    return gds, verilog, names, taps[0]


def run_block(profile: Profile, views: Views, work: Path, jobs: int, variant: str | None = None,
              until: str = "finish", signoff: bool = True, log=print) -> BlockResult:
    run = Run(profile, work.resolve(), variant or profile.name)
    gds, verilog, names, tap = prepare(run, views, profile.copies, log)
    result = BlockResult(profile.name, run.variant, names, jobs=jobs,
                         views={"lef": str(views.lef), "lib_typ": str(views.lib_typ), "lib_slow": str(views.lib_slow)})
    try:
        run_flow(run, flow_env(run, views, gds, verilog, jobs, tap), until, log, times=result.flow_seconds)
    except tools.ToolHang:
        raise                                   # a hang is no finding of the block
    except KnurlError as exc:
        # a flow that stops is a finding of the block, reported like a failed check
        result.flow_error = str(exc)
        result.checks.append(Check("flow", False, result.flow_error))
        log(f"block: flow       FAIL  {result.flow_error}")
        _save(result, run)
        return result
    if until != "finish" or not signoff:
        return result
    result.checks.append(Check("flow", True, f"ORFS synth to finish in {sum(result.flow_seconds.values()):.0f} s",
                               seconds=sum(result.flow_seconds.values())))
    result.counts = cell_counts(run.final("def"))
    result.metrics = flow_metrics(run)
    out = run.signoff()
    gone = missing_cells(result.counts, names)
    result.checks.append(Check("cells", not gone, f"{len(names) - len(gone)} of {len(names)} library cells placed"
                               + (f"; missing {', '.join(gone)}" if gone else "")))
    result.checks.append(_timed("railparity", lambda: rail_parity(run.final("odb"), out / "railparity"), log))
    result.checks.append(_timed("drc", lambda: kit_drc(run.final("gds"), out / "drc", jobs), log))
    result.checks.append(_timed("lvs", lambda: kit_lvs(run.final("gds"), routed_cdl(run, out / "lvs"),
                                                       out / "lvs" / "klayout"), log))
    for corner in ("typ", "slow"):
        result.checks.append(_timed(f"sta_{corner}", lambda c=corner: sta_corner(run, c, sta_libs(views, c), out / "sta"),
                                    log))
    _save(result, run)
    return result


def _save(result: BlockResult, run: Run) -> Path:
    run.signoff().mkdir(parents=True, exist_ok=True)
    path = run.signoff() / "result.json"
    path.write_text(json.dumps(asdict(result), indent=1))
    return path


def load_result(path: Path) -> BlockResult:
    data = json.loads(path.read_text())
    data["checks"] = [Check(**c) for c in data["checks"]]
    return BlockResult(**data)


# -- the report -----------------------------------------------------------------------------
def report_text(result: BlockResult, profile: Profile, png_name: str = "block.png") -> str:
    lab_of = {c.name: lab.name for lab in labs.library_labs() for c in lab.cells}
    m = result.metrics
    flow_total = sum(result.flow_seconds.values())
    signoff_total = sum(c.seconds for c in result.checks if c.name != "flow")
    lines = ["# The knurl block", "",
             "Generated by `python -m knurl.block` (profile `%s`); do not edit. Every knurl cell of every lab "
             "between sg13g2_stdcell registers, placed and routed by OpenROAD-flow-scripts on ihp-sg13g2 with our "
             "LEF, Liberty and GDS; sign-off on the merged final GDS." % profile.name, "",
             f"Die {profile.die:g} x {profile.die:g} um, core inset {profile.margin:g} um, clock {profile.clock_ns:g} ns, "
             f"{profile.copies} instances of each logic cell, OR_SEED {profile.seed}.", "",
             "## Sign-off", "", "| check | result | detail | time |", "|---|---|---|---|"]
    for c in result.checks:
        lines.append(f"| {c.name} | {'PASS' if c.ok else '**FAIL**'} | {c.detail} | {c.seconds:.0f} s |")
    if result.flow_error:
        lines += ["", "The flow stopped before `finish`, so there is no routed block to sign off, measure or "
                  "draw. Stages that ran: " + (", ".join(f"{k} {v:.0f} s" for k, v in result.flow_seconds.items())
                                                or "none") + ".", ""]
        return "\n".join(lines)
    lines += ["", "## Area", "",
              f"Die {m.get('die_area_um2', 0):.0f} um², core {m.get('core_area_um2', 0):.0f} um², "
              f"cells {m.get('design_area_um2', 0):.0f} um² (ours, the kit's, taps and fill; no macros), "
              f"utilisation {100 * m.get('utilization', 0):.1f} %.", "",
              "## Cells by type", "", "| cell | lab | instances |", "|---|---|---|"]
    ours = {k: v for k, v in result.counts.items() if k in lab_of}
    for name in result.cells:
        lines.append(f"| {name} | {lab_of.get(name, '?')} | {ours.get(name, 0)} |")
    kit = {k: v for k, v in result.counts.items() if k not in lab_of}
    lines += ["", f"Kit cells ({sum(kit.values())} instances): "
              + ", ".join(f"{k.removeprefix('sg13g2_')} {v}" for k, v in kit.items()) + ".", "",
              "## Run time", "",
              f"On {result.jobs} cores: flow {flow_total:.0f} s ("
              + ", ".join(f"{k} {v:.0f}" for k, v in result.flow_seconds.items())
              + f"), sign-off {signoff_total:.0f} s, total {flow_total + signoff_total:.0f} s.", "",
              f"![the routed block]({png_name})", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m knurl.block", description=__doc__.split("\n\n")[0])
    p.add_argument("--profile", choices=sorted(PROFILES), default="full")
    p.add_argument("--work", type=Path, default=Path.cwd() / "build" / "block", help="flow and sign-off files")
    p.add_argument("--jobs", type=int, default=cores.available())
    p.add_argument("--report", choices=("auto", "yes", "no"), default="auto",
                   help="write reports/block.md and .png (auto: for the full profile)")
    args = p.parse_args(argv)
    profile = PROFILES[args.profile]
    start = time.time()
    try:
        views = Views.in_dir(ROOT)
        result = run_block(profile, views, args.work, args.jobs)
        if args.report == "yes" or (args.report == "auto" and profile.name == "full"):
            run = Run(profile, args.work.resolve(), result.variant)
            png = ROOT / "reports" / "block.png"
            png.unlink(missing_ok=True)          # never a picture of an older block
            if not result.flow_error:
                render_png(run.final("gds"), png)
            (ROOT / "reports" / "block.md").write_text(report_text(result, profile))
            print(f"block: wrote reports/block.md{'' if result.flow_error else ' and reports/block.png'}")
    except KnurlError as exc:
        print(f"block: {exc}", file=sys.stderr)
        if args.report == "yes" or (args.report == "auto" and profile.name == "full"):
            (ROOT / "reports" / "block.png").unlink(missing_ok=True)
            (ROOT / "reports" / "block.md").write_text(
                "# The knurl block\n\nGenerated by `python -m knurl.block` (profile `%s`); do not edit.\n\n"
                "**Not run**: %s\n" % (profile.name, exc))
        return 2
    print(f"block: {'PASS' if result.ok else 'FAIL'} in {time.time() - start:.0f} s "
          f"({', '.join(c.name for c in result.checks if not c.ok) or 'all checks pass'})")
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
