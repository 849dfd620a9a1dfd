"""The library in the stock flow, outside any design: what the ihp-sg13g2 platform of
OpenROAD-flow-scripts does to our cells as it is, with none of our own flow scripts.

1. `landings`: the platform's make_tracks.tcl and pdn.tcl on an empty floorplan; where each via
   stack from a TopMetal1 stripe lands on Metal2 .. Metal5 around the Metal1 rail it joins
   (knurl.frame.PDN_LANDING holds the figures; tests/test_4_stock_flow.py measures them again).
2. `stripe_block`: every library cell placed (FIRM, between two knurl_tap cells) under the
   platform's TopMetal1 stripes of both nets, at as many x offsets as it takes for the stacks'
   Metal2 landings to cover the cell's whole width; the platform's pdn.tcl run as the flow runs
   it (before placement); the GDS merged by the flow's own def2stream.py; the kit's LVS (a stack
   on a signal joins it to a rail) and DRC (a stack too close to a signal) on it.
3. `pin_access`: every library cell at each of the 7 x offsets its 0.48 um site takes on the
   platform's 0.42 um Metal2 tracks, unmirrored and mirrored, alone and between kit cells in both
   rows, through OpenROAD's `pin_access` (the router's pin-access step, as the flow's global route
   runs it); every signal pin of every placement must have an access point.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import frame, lab as labs, pdk, tools
from ..errors import KnurlError

PLATFORM = "ihp-sg13g2"
KIT_NEIGHBOUR = "sg13g2_inv_1"
# a square die whose core holds the platform's PDN ring (it wants 100 um or more, 20 um inside
# the die) and, for the stripe block, enough rows under enough stripes for every placement
LANDING_DIE = (160.0, 25.0)               # die, core inset (um)


def platform_dir() -> Path:
    from .flow import flow_home
    path = flow_home() / "platforms" / PLATFORM
    for name in ("pdn.tcl", "make_tracks.tcl", "lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef"):
        if not (path / name).exists():
            raise KnurlError(f"the stock platform has no {name} ({path})")
    return path


def _lefs(lef: Path) -> list:
    p = platform_dir()
    return [p / "lef/sg13g2_tech.lef", p / "lef/sg13g2_stdcell.lef", Path(lef)]


def _openroad(script: Path, what: str, timeout: float | None = None) -> str:
    script = script.resolve()
    proc = tools.run([pdk.require("openroad"), "-no_splash", "-exit", str(script)], "openroad", what,
                     timeout=timeout, cwd=script.parent, capture_output=True, text=True, env=pdk.tool_env())
    out = proc.stdout + proc.stderr
    script.with_suffix(".log").write_text(out)
    if proc.returncode != 0:
        errors = [l.strip() for l in out.splitlines() if "ERROR" in l or l.startswith("Error")]
        raise KnurlError(f"openroad failed in {what}: {(errors or out.strip().splitlines() or ['no output'])[-1]} "
                         f"(log: {script.with_suffix('.log')})")
    return out


def _floorplan(lef: Path, verilog: Path, top: str, die: float, inset: float) -> str:
    reads = "\n".join(f"read_lef {Path(l).resolve()}" for l in _lefs(lef))
    return (f"{reads}\nread_verilog {Path(verilog).resolve()}\nlink_design {top}\n"
            f"initialize_floorplan -die_area {{0 0 {die} {die}}} -core_area {{{inset} {inset} {die - inset} {die - inset}}} "
            f"-site CoreSite -additional_sites {frame.SITE_NAME}\n"
            f"source {platform_dir() / 'make_tracks.tcl'}\n")


# Prints the rows, the TopMetal1 stripes and every via of the power nets with its layer boxes
# (absolute, dbu), one line each, for the Python below to read.
_DUMP_PDN = r"""
set block [ord::get_db_block]
puts "KNURL_DBU [$block getDbUnitsPerMicron]"
set core [$block getCoreArea]
puts "KNURL_CORE [$core xMin] [$core yMin] [$core xMax] [$core yMax]"
foreach row [$block getRows] {
  set o [$row getOrigin]
  puts "KNURL_ROW [[$row getSite] getName] [lindex $o 0] [lindex $o 1] [$row getOrient] [$row getSiteCount]"
}
foreach net [$block getNets] {
  if { ![$net isSpecial] } { continue }
  foreach sw [$net getSWires] {
    foreach w [$sw getWires] {
      if { [$w isVia] } {
        set v [$w getBlockVia]
        if { $v == "NULL" } { set v [$w getTechVia] }
        set cx [expr {([$w xMin] + [$w xMax]) / 2}]
        set cy [expr {([$w yMin] + [$w yMax]) / 2}]
        foreach b [$v getBoxes] {
          puts "KNURL_VIA [$net getName] $cx $cy [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
        }
      } elseif { [[$w getTechLayer] getName] == "TopMetal1" } {
        puts "KNURL_STRIPE [$net getName] [$w xMin] [$w yMin] [$w xMax] [$w yMax]"
      }
    }
  }
}
"""


@dataclass
class Pdn:
    """What the platform's PDN drew on a floorplan, in um."""
    core: tuple
    rows: list                  # (site, x, y, orient, sites)
    stripes: list               # (net, x0, x1): TopMetal1 stripes across the core
    landings: dict              # layer -> half-height of the landing around the rail line
    metal2: dict                # stripe index -> (x0, x1) of its Metal2 landings


def _read_pdn(out: str) -> Pdn:
    dbu = int(re.search(r"^KNURL_DBU (\d+)", out, re.M).group(1))
    core = tuple(int(v) / dbu for v in re.search(r"^KNURL_CORE (.+)$", out, re.M).group(1).split())
    rows = [(s, int(x) / dbu, int(y) / dbu, o, int(n))
            for s, x, y, o, n in re.findall(r"^KNURL_ROW (\S+) (\S+) (\S+) (\S+) (\S+)$", out, re.M)]
    stripes = []
    for net, x0, y0, x1, y1 in re.findall(r"^KNURL_STRIPE (\S+) (\S+) (\S+) (\S+) (\S+)$", out, re.M):
        x0, y0, x1, y1 = (int(v) / dbu for v in (x0, y0, x1, y1))
        # a stripe, not the ring: inside the core's x span, running across every row
        if x0 >= core[0] and x1 <= core[2] and y0 <= core[1] and y1 >= core[3]:
            stripes.append((net, x0, x1))
    stripes.sort(key=lambda s: s[1])
    rail_ys = {round(y, 3) for _, _, y, _, _ in rows} | {round(core[3], 3)}
    landings: dict = {}
    metal2: dict = {}
    for net, cx, cy, layer, bx0, by0, bx1, by1 in re.findall(
            r"^KNURL_VIA (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", out, re.M):
        cx, cy = int(cx) / dbu, int(cy) / dbu
        under = [i for i, (snet, x0, x1) in enumerate(stripes) if snet == net and x0 <= cx <= x1]
        if not under or round(cy, 3) not in rail_ys or not layer.startswith("Metal") or layer == "Metal1":
            continue
        by0, by1 = int(by0) / dbu, int(by1) / dbu
        if abs(by0 + by1) > 1e-6:
            raise KnurlError(f"a {layer} via landing not centred on its rail ({by0}, {by1})")
        landings[layer] = max(landings.get(layer, 0.0), round(by1, 3))
        if layer == "Metal2":
            box = (round(cx + int(bx0) / dbu, 3), round(cx + int(bx1) / dbu, 3))
            seen = metal2.setdefault(under[0], box)
            if seen != box:
                raise KnurlError(f"the Metal2 landings under one stripe differ ({seen} against {box})")
    if not stripes or not landings:
        raise KnurlError("the platform's PDN drew no stripe over the core, or no via stack on a rail")
    return Pdn(core, rows, stripes, landings, metal2)


def pdn_on_floorplan(lef: Path, work: Path, die: float = LANDING_DIE[0], inset: float = LANDING_DIE[1]) -> Pdn:
    """The platform's pdn.tcl on an empty floorplan of our LEF's site and the kit's."""
    work.mkdir(parents=True, exist_ok=True)
    verilog = work / "empty.v"
    verilog.write_text("module knurl_pdn_probe ();\nendmodule\n")
    script = work / "pdn_probe.tcl"
    script.write_text(_floorplan(lef, verilog, "knurl_pdn_probe", die, inset)
                      + f"source {platform_dir() / 'pdn.tcl'}\npdngen\n" + _DUMP_PDN)
    return _read_pdn(_openroad(script, "the stock PDN on an empty floorplan"))


def landings(lef: Path, work: Path) -> dict:
    """{layer: half-height} of the platform's via-stack landings around a rail line."""
    return pdn_on_floorplan(lef, work).landings


# -- 2. a stripe over every cell ------------------------------------------------------------------
STRIPE_TOP = "knurl_stripes"


@dataclass
class Slot:
    cell: str
    x: float                    # lower-left corner, um
    y: float
    net: str                    # the net of the stripe over it
    covers: tuple               # the part of the cell (cell x, um) the stripe's Metal2 landing covers


def _site_rows(pdn: Pdn) -> list:
    rows = sorted((y, x, n) for s, x, y, _, n in pdn.rows if s == frame.SITE_NAME)
    if not rows:
        raise KnurlError(f"the floorplan has no {frame.SITE_NAME} rows")
    return rows


def stripe_slots(pdn: Pdn, widths: dict, tap_width: float) -> list:
    """Placements of every cell under the stripes of each net, between two taps, so that the
    stripe's Metal2 landings (pdn.metal2) together cover each cell's whole width: one placement
    per (row, stripe), rows taken bottom up under each stripe in turn. Raises if they do not fit."""
    site = frame.SITE_WIDTH
    rows = _site_rows(pdn)
    slots = []
    for net in ("VDD", "VSS"):
        free = [(i, r) for i, (snet, _, _) in enumerate(pdn.stripes) if snet == net for r in rows]
        if not free:
            raise KnurlError(f"no {net} stripe crosses the core")
        for cell, width in widths.items():
            covered = 0.0
            while covered < width - 1e-9:
                if not free:
                    raise KnurlError(f"the floorplan has too few rows under {net} stripes for every cell")
                i, (y, row_x, sites) = free.pop(0)
                lx0, lx1 = pdn.metal2[i]
                n = math.ceil(round((lx0 - covered - row_x) / site, 6))
                x = round(row_x + n * site, 3)
                if x - tap_width < row_x or x + width + tap_width > row_x + sites * site:
                    continue        # a stripe too near the core's edge for this cell: the next row or stripe
                part = (round(max(lx0 - x, 0.0), 3), round(min(lx1 - x, width), 3))
                slots.append(Slot(cell, x, y, net, part))
                covered = part[1]
    return slots


def _stripe_die(lef: Path, widths: dict, tap_width: float, work: Path) -> tuple:
    """The smallest die (in 20 um steps, from the landings' die) whose stripes and rows hold
    every placement: -> (die, pdn, slots)."""
    die, inset = LANDING_DIE
    while die <= 600:
        pdn = pdn_on_floorplan(lef, work / "probe", die, inset)
        try:
            return die, pdn, stripe_slots(pdn, widths, tap_width)
        except KnurlError as exc:
            if "too few rows" not in str(exc):
                raise
        die += 20.0
    raise KnurlError("no die up to 600 um holds a stripe over every cell")


def _stripe_verilog(slots: list, plans: dict, tap: str) -> str:
    lines = ["// every knurl library cell under a stripe of the stock PDN (knurl.block.stock)",
             f"module {STRIPE_TOP} ();"]
    body = []
    for k, s in enumerate(slots):
        pins = [p.name for p in plans[s.cell].pins if p.dir not in ("power", "ground")]
        wires = [f"s{k}_{p}" for p in pins]
        if wires:
            lines.append("  wire " + ", ".join(wires) + ";")
        conns = ", ".join(f".{p}(s{k}_{p})" for p in pins)
        body.append(f"  {s.cell} s{k} ({conns});")
        body.append(f"  {tap} s{k}_tl ();")
        body.append(f"  {tap} s{k}_tr ();")
    return "\n".join(lines + body + ["endmodule", ""])


_PLACE = r"""
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc knurl_place { name x y } {
  global block dbu
  set inst [$block findInst $name]
  if { $inst == "NULL" } { error "knurl: no instance $name" }
  $inst setOrient R0
  $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
  $inst setPlacementStatus FIRM
}
"""


@dataclass
class StripeResult:
    slots: list
    die: float
    checks: dict = field(default_factory=dict)     # name -> flow.Check

    @property
    def ok(self) -> bool:
        return bool(self.checks) and all(c.ok for c in self.checks.values())


def stripe_block(lef: Path, cells_gds: dict, work: Path, jobs: int = 1, drc: bool = True) -> StripeResult:
    """Every library cell (cells_gds: {name: GDS}) under the stock PDN's stripes; its kit LVS and
    (drc) kit DRC. The placement follows the flow's order: floorplan, the platform's PDN, then
    our instances placed FIRM (as taps and placed cells are when the flow reaches them)."""
    from . import flow
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    plans = {c.name: c for lab in labs.library_labs() for c in lab.cells}
    taps = [c.name for c in plans.values() if c.kind == "tap"]
    if not taps:
        raise KnurlError("no library cell is a tap cell")
    tap = taps[0]
    widths = {name: round(p.sites * frame.SITE_WIDTH, 3) for name, p in plans.items() if name in cells_gds}
    die, pdn, slots = _stripe_die(lef, widths, widths[tap], work)
    verilog = work / f"{STRIPE_TOP}.v"
    verilog.write_text(_stripe_verilog(slots, plans, tap))
    places = []
    for k, s in enumerate(slots):
        places += [f"knurl_place s{k} {s.x} {s.y}", f"knurl_place s{k}_tl {s.x - widths[tap]} {s.y}",
                   f"knurl_place s{k}_tr {s.x + widths[s.cell]} {s.y}"]
    odb, def_ = work / f"{STRIPE_TOP}.odb", work / f"{STRIPE_TOP}.def"
    script = work / "stripes.tcl"
    script.write_text(_floorplan(lef, verilog, STRIPE_TOP, die, LANDING_DIE[1])
                      + f"source {platform_dir() / 'pdn.tcl'}\npdngen\n" + _PLACE + "\n".join(places)
                      + "\nglobal_connect\ncheck_placement -verbose\n"
                      + f"write_db {odb}\nwrite_def {def_}\n")
    _openroad(script, "the stripe block")
    gds = merge_gds(def_, STRIPE_TOP, lef, list(cells_gds.values()), work / f"{STRIPE_TOP}.gds")
    result = StripeResult(slots, die)
    cdl = flow.odb_cdl(odb, work / "lvs")
    result.checks["lvs"] = flow.kit_lvs(gds, cdl, work / "lvs" / "klayout", STRIPE_TOP)
    if drc:
        result.checks["drc"] = flow.kit_drc(gds, work / "drc", jobs, STRIPE_TOP)
    return result


def merge_gds(def_path: Path, top: str, lef: Path, cell_gds: list, out: Path) -> Path:
    """DEF to GDS as the flow's final stage does it: the platform's KLayout technology with the
    LEFs listed (its generate_klayout_tech.py), then its def2stream.py merging the kit's GDS and
    ours in place of the LEF abstracts."""
    from .flow import flow_home
    util = flow_home() / "util"
    work = out.parent
    lyt = work / "klayout.lyt"
    proc = tools.run([pdk.eda_python(), str(util / "generate_klayout_tech.py"),
                      "--template", str(platform_dir() / "sg13g2.lyt"), "--output", str(lyt),
                      "--lef-files", *[str(Path(l).resolve()) for l in _lefs(lef)],
                      "--reference-dir", str(work), "--map-files", str(platform_dir() / "sg13g2.map")],
                     "klayout", "klayout technology", capture_output=True, text=True)
    if proc.returncode != 0 or not lyt.exists():
        raise KnurlError(f"the flow's generate_klayout_tech.py failed: {(proc.stderr or proc.stdout).strip()[-300:]}")
    files = [str(pdk.stdcell_gds())] + [str(Path(g).resolve()) for g in cell_gds]
    cmd = [pdk.require("klayout"), "-zz", "-rd", f"design_name={top}", "-rd", f"in_def={Path(def_path).resolve()}",
           "-rd", f"in_files={' '.join(files)}", "-rd", "seal_file=", "-rd", f"out_file={out.resolve()}",
           "-rd", f"tech_file={lyt}", "-rd", "layer_map=", "-r", str(util / "def2stream.py")]
    proc = tools.run(cmd, "klayout", "def2stream", cwd=work, capture_output=True, text=True)
    (work / "def2stream.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not out.exists():
        errors = [l for l in (proc.stdout + proc.stderr).splitlines() if "ERROR" in l]
        raise KnurlError(f"the flow's def2stream.py failed: {(errors or ['exit %d' % proc.returncode])[0]} "
                         f"(log: {work / 'def2stream.log'})")
    return out


# -- 3. pin access on the platform's tracks -------------------------------------------------------
PIN_DIE = (200.0, 25.0)
OFFSETS = 7                     # 0.48 um sites on 0.42 um Metal2 tracks: 7 offsets in 3.36 um
# the pin-access run's watchdog grows with what it analyses (docs/watchdogs.md): seconds per pin of
# each placement. Measured on a clean clone's 2-core .ci/run: 726.6 s for the slice's 18 pins x 28
# placements (1.44 s each, the longest), 169.8 s for knurl_uma's 12 x 28 (0.51 s each)
PA_WATCHDOG_PER_PIN = 20
GAP_SITES = 3                   # "alone": this many empty sites on each side


@dataclass
class Placement:
    name: str                   # instance
    cell: str
    orient: str                 # R0 or MY
    offset: int                 # sites, mod OFFSETS: the cell's x against the Metal2 tracks
    context: str                # "alone" or "between kit cells"
    x: float = 0.0
    y: float = 0.0


def pin_placements(cell: str, width: float, rows: list, kit_width: float) -> list:
    """Every offset, R0 and MY, alone and between kit cells: one context and orientation per row,
    the offsets side by side (apart by GAP_SITES, or with a kit cell pair on each side)."""
    site = frame.SITE_WIDTH
    out = []
    kinds = [(o, c) for c in ("alone", "between kit cells") for o in ("R0", "MY")]
    if len(rows) < len(kinds):
        raise KnurlError("the pin-access floorplan has too few rows")
    kit_sites = round(kit_width / site)
    for (orient, context), (y, row_x, sites) in zip(kinds, rows):
        pad = GAP_SITES if context == "alone" else kit_sites
        n = pad
        for k in range(OFFSETS):
            # the first site index >= n whose offset (from the row's start) is k mod OFFSETS
            n += (k - n) % OFFSETS
            x = round(row_x + n * site, 3)
            if n + round(width / site) + pad > sites:
                raise KnurlError(f"{cell}: the pin-access row is too short for {OFFSETS} placements")
            out.append(Placement(f"p{len(out)}", cell, orient, k, context, x, y))
            # the next cell's left kit pair stands after this one's right pair
            n += round(width / site) + (pad if context == "alone" else 2 * pad)
    return out


@dataclass
class AccessResult:
    cell: str
    placements: list
    missing: list = field(default_factory=list)    # "instance/pin (orient, offset, context)"
    points: dict = field(default_factory=dict)     # pin -> fewest preferred access points over the placements (0 or 1)
    error: str = ""

    @property
    def ok(self) -> bool:
        return bool(self.placements) and not self.missing and not self.error

    def summary(self) -> str:
        if self.ok:
            return f"{self.cell}: each of its {len(self.points)} pins has an access point at all {len(self.placements)} placements"
        return f"{self.cell}: " + (self.error or "no access point for " + ", ".join(self.missing[:4])
                                   + (f" (+{len(self.missing) - 4})" if len(self.missing) > 4 else ""))


_PA_DUMP = r"""
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { ![string match "p*" [$inst getName]] } { continue }
  foreach it [$inst getITerms] {
    set mt [$it getMTerm]
    if { [$mt getSigType] in {POWER GROUND} } { continue }
    puts "KNURL_AP [$inst getName] [$mt getName] [llength [$it getPrefAccessPoints]]"
  }
}
"""


def pin_access(lef: Path, cell: str, plan, work: Path) -> AccessResult:
    """OpenROAD's pin access for every placement of `cell` (pin_placements) on the platform's
    tracks, routing layers as the flow sets them (Metal2 .. Metal5)."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    die, inset = PIN_DIE
    pdn = pdn_on_floorplan(lef, work / "probe", die, inset)
    rows = [(y, x, n) for y, x, n in _site_rows(pdn)]
    width = round(plan.sites * frame.SITE_WIDTH, 3)
    kit_w = _kit_width(KIT_NEIGHBOUR)
    places = pin_placements(cell, width, rows, kit_w)
    pins = [p.name for p in plan.pins if p.dir not in ("power", "ground")]
    lines, cmds = [f"module knurl_pins ();"], []
    for p in places:
        lines.append(f"  {cell} {p.name} (" + ", ".join(f".{q}({p.name}_{q})" for q in pins) + ");")
        cmds.append(f"knurl_place_o {p.name} {p.x} {p.y} {p.orient} {width}")
        if p.context != "alone":
            for side, kx in (("l", p.x - kit_w), ("r", p.x + width)):
                for level, ky, ko in (("lo", p.y, "R0"), ("hi", p.y + frame.ROW, "MX")):
                    k = f"k_{p.name}_{side}{level}"
                    lines.append(f"  {KIT_NEIGHBOUR} {k} (.A({k}_a), .Y({k}_y));")
                    cmds.append(f"knurl_place_o {k} {kx} {ky} {ko} {kit_w}")
    lines += ["endmodule", ""]
    verilog = work / "pins.v"
    verilog.write_text("\n".join(lines))
    script = work / "pins.tcl"
    script.write_text(_floorplan(lef, verilog, "knurl_pins", die, inset) + _PLACE_ORIENTED + "\n".join(cmds)
                      + "\ncheck_placement -verbose\nset_routing_layers -signal Metal2-Metal5\n"
                      + "if { [catch {pin_access} err] } { puts \"KNURL_PA_ERROR $err\" }\n" + _PA_DUMP)
    result = AccessResult(cell, places)
    out = _openroad(script, f"pin access of {cell}", timeout=PA_WATCHDOG_PER_PIN * len(places) * len(pins))
    failed = re.findall(r"No access point for (\S+)/(\S+) \((\S+)\)", out)
    by_name = {p.name: p for p in places}
    for inst, pin, _ in failed:
        p = by_name.get(inst)
        where = f" ({p.orient}, offset {p.offset}, {p.context})" if p else ""
        result.missing.append(f"{inst}/{pin}{where}")
    error = re.search(r"^KNURL_PA_ERROR (.*)$", out, re.M)
    counts = re.findall(r"^KNURL_AP (\S+) (\S+) (\d+)$", out, re.M)
    if error and not failed:
        result.error = f"pin_access stopped: {error.group(1).strip()}"
    elif not error:
        for inst, pin, n in counts:
            result.points[pin] = min(result.points.get(pin, 10 ** 9), int(n))
            if int(n) == 0:
                p = by_name[inst]
                result.missing.append(f"{inst}/{pin} ({p.orient}, offset {p.offset}, {p.context})")
        if set(result.points) != set(pins):
            result.error = f"pin_access reported no access points for {sorted(set(pins) - set(result.points))}"
    return result


_PLACE_ORIENTED = r"""
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc knurl_place_o { name x y orient width } {
  global block dbu
  set inst [$block findInst $name]
  if { $inst == "NULL" } { error "knurl: no instance $name" }
  $inst setOrient $orient
  # setLocation places the origin of the orientated master: its lower-left corner stays at (x, y)
  $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
  $inst setPlacementStatus FIRM
}
"""


def _kit_width(cell: str) -> float:
    text = (platform_dir() / "lef/sg13g2_stdcell.lef").read_text()
    m = re.search(rf"^MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY", text, re.M | re.S)
    if m is None:
        raise KnurlError(f"the platform's LEF has no {cell}")
    return float(m.group(1))
