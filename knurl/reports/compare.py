"""The restoring cells of labs 08-10 measured beside the kit's cells, in one run:
`python -m knurl.reports.compare` (or `make compare`) writes reports/compare.md.

Each of our cells is paired with the kit cell it is judged against: sg13g2_xor2_1 for the XOR
and the full adder's sum path, sg13g2_mux2_1 for the majority and the full adder's carry path.
Every figure is simulated at tt (1.2 V, 25 C) under one bench for all netlists:
  - ours, extracted: Magic's R+C extraction of our reference layout between two tap cells
    (the netlist the SIM gate reads);
  - ours, schematic: our hand-written schematic.spice (no parasitics);
  - kit netlist: the kit's cell from sg13g2_stdcell.spice (device netlist, no wiring parasitics);
and the kit's Liberty (typ 1.20 V 25 C) value stands beside as a cross-check.

Bench: the arc's input is a ramp whose 20-80 % time is the Liberty slew point (so the full ramp
is slew / 0.6), the other inputs held so the output follows the input (positive unate), the
output loaded with the Liberty load point. Delay is input 50 % to output 50 %, transition the
output's 20-80 % time (the Liberty's thresholds). Energy per transition is the energy delivered
by VDD and the switching input source over one rise and one fall, divided by two (it includes
the 1/2 C V^2 per transition that goes into the load; the cell's own part is shown beside).
Leakage is the VDD power averaged over every input state.
"""
import argparse
import itertools
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import cores, lab as labs, ngspice, pdk
from ..build import build_source
from ..errors import KnurlError
from ..paths import ROOT
from ..signoff import extract, gates

REPORT = ROOT / "reports" / "compare.md"
CORNER = "tt"
# Liberty index points (ns, pF): the first is the one the goals are judged at; 46.8 fF (twice
# the first load, not a Liberty index) shows the _2 cells at twice the _1 cells' load
POINTS = [(0.0966, 0.0234), (0.0966, 0.0468), (0.0966, 0.0648)]
DRIVE_POINTS = (POINTS[0], POINTS[1])
SLEW_LO, SLEW_HI = 0.2, 0.8
T_RISE, T_FALL, T_END = 0.3e-9, 2.1e-9, 3.9e-9
STEP = 4e-12
# the measurement tables' columns, and the label of each timed quantity (report() writes them,
# read_report() reads them back for `knurl unmet`)
OURS, SCHEMATIC, KIT = "ours, extracted", "ours, schematic", "kit netlist"
TIMED = {"tpr": ("delay, output rising", "ps"), "tpf": ("delay, output falling", "ps"),
         "trr": ("transition, rising (20-80 %)", "ps"), "trf": ("transition, falling (20-80 %)", "ps"),
         "e": ("energy per transition, total", "fJ"), "e_cell": ("energy per transition, cell's own", "fJ")}


@dataclass
class Arc:
    inp: str
    out: str
    side: dict                       # the other inputs, held


@dataclass
class Pairing:
    lab: str
    cell: str
    path: str                        # which path of the cell is compared (XOR, sum, carry, ...)
    arc: Arc
    kit: str
    kit_arc: Arc
    kit_when: str | None             # the Liberty timing group's `when`, or None for the plain arc


KIT_XOR = ("sg13g2_xor2_1", Arc("A", "X", {"B": 0}), "!B")
KIT_MUX = ("sg13g2_mux2_1", Arc("A0", "X", {"A1": 0, "S": 0}), None)


def pairings() -> list:
    out = []
    for n in (1, 2):
        out.append(Pairing("08-tg-xor", f"knurl_xor2_{n}", "A to X (B = 0)", Arc("A", "X", {"B": 0}), *KIT_XOR))
        out.append(Pairing("09-mirror-fa", f"knurl_fa_{n}", "sum: A to S (B = 0, CI = 0)",
                           Arc("A", "S", {"B": 0, "CI": 0}), *KIT_XOR))
        out.append(Pairing("09-mirror-fa", f"knurl_fa_{n}", "carry: A to CO (B = 1, CI = 0)",
                           Arc("A", "CO", {"B": 1, "CI": 0}), *KIT_MUX))
        out.append(Pairing("10-carry-maj", f"knurl_maj3_{n}", "A to X (B = 1, C = 0)",
                           Arc("A", "X", {"B": 1, "C": 0}), *KIT_MUX))
    return out


@dataclass
class Netlist:
    label: str
    include: Path
    subckt: str
    ports: list
    inputs: list = field(default_factory=list)

    def instance(self, known: set) -> str:
        return f"Xdut {' '.join(p if p in known else 'float_' + p for p in self.ports)} {self.subckt}"


# ---------------------------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------------------------
def timing_deck(net: Netlist, arc: Arc, slew_ns: float, load_pf: float) -> str:
    _, vdd, _ = ngspice.corner(CORNER)
    ramp = slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)
    pwl = (f"0 0 {T_RISE:.4e} 0 {T_RISE + ramp:.4e} {vdd} {T_FALL:.4e} {vdd} "
           f"{T_FALL + ramp:.4e} 0 {T_END:.4e} 0")
    lines = [f"* timing and energy of {net.subckt}: {arc.inp} -> {arc.out}",
             f".include {net.include.resolve()}", ngspice.model_lines(CORNER),
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VIN {arc.inp} 0 PWL({pwl})"]
    for name, level in arc.side.items():
        lines.append(f"V{name} {name} 0 {vdd * level}")
    lines.append(f"CL {arc.out} 0 {load_pf * 1e-12:.4e}")
    lines.append(net.instance({"VDD", "VSS", arc.inp, arc.out, *arc.side}))
    lines.append(f"BPDD pdd 0 V='-{vdd}*i(VDD)'")
    lines.append(f"BPIN pin 0 V='-v({arc.inp})*i(VIN)'")
    half, lo, hi = vdd / 2, SLEW_LO * vdd, SLEW_HI * vdd
    o = f"v({arc.out})"
    lines += [
        f".meas tran tpr TRIG v({arc.inp}) VAL={half} RISE=1 TARG {o} VAL={half} RISE=1",
        f".meas tran tpf TRIG v({arc.inp}) VAL={half} FALL=1 TARG {o} VAL={half} FALL=1",
        f".meas tran trr TRIG {o} VAL={lo} RISE=1 TARG {o} VAL={hi} RISE=1",
        f".meas tran trf TRIG {o} VAL={hi} FALL=1 TARG {o} VAL={lo} FALL=1",
        f".meas tran edd INTEG v(pdd) FROM={T_RISE - 0.2e-9:.4e} TO={T_END - 0.1e-9:.4e}",
        f".meas tran ein INTEG v(pin) FROM={T_RISE - 0.2e-9:.4e} TO={T_END - 0.1e-9:.4e}",
        f".meas tran vlo FIND {o} AT={T_RISE - 0.05e-9:.4e}",
        f".meas tran vhi FIND {o} AT={T_FALL - 0.05e-9:.4e}",
        f".tran {STEP:.1e} {T_END:.4e}", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(net: Netlist) -> tuple[str, int]:
    """One operating point per input state (the steady state the Liberty's leakage describes)."""
    _, vdd, _ = ngspice.corner(CORNER)
    combos = list(itertools.product((0, 1), repeat=len(net.inputs)))
    lines = [f"* leakage of {net.subckt} over every input state", f".include {net.include.resolve()}",
             ngspice.model_lines(CORNER), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for name in net.inputs:
        lines.append(f"V{name} {name} 0 0")
    lines.append(net.instance({"VDD", "VSS", *net.inputs}))
    lines.append(".control")
    for combo in combos:
        for name, level in zip(net.inputs, combo):
            lines.append(f"alter V{name} dc = {level * vdd}")
        lines += ["op", "print i(VDD)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(combos)


def run_timing(net: Netlist, arc: Arc, point, workdir: Path) -> dict:
    slew, load = point
    name = f"tim_{net.subckt}_{arc.out}_{int(load * 1e4)}"
    vals = ngspice.measurements(ngspice.run(timing_deck(net, arc, slew, load), workdir, name))
    _, vdd, _ = ngspice.corner(CORNER)
    need = ("tpr", "tpf", "trr", "trf", "edd", "ein")
    if any(k not in vals for k in need):
        raise KnurlError(f"{net.label} {net.subckt}: the output did not switch on {arc.inp} -> {arc.out} "
                         f"(log: {workdir / (name + '.log')})")
    if not (vals.get("vlo", 1) < 0.1 * vdd and vals.get("vhi", 0) > 0.9 * vdd):
        raise KnurlError(f"{net.label} {net.subckt}: {arc.out} does not follow {arc.inp} with {arc.side}")
    e_total = (vals["edd"] + vals["ein"]) / 2
    e_load = 0.5 * load * 1e-12 * vdd ** 2
    return {"tpr": vals["tpr"], "tpf": vals["tpf"], "trr": vals["trr"], "trf": vals["trf"],
            "e": e_total, "e_cell": e_total - e_load}


def run_leakage(net: Netlist, workdir: Path) -> float:
    deck, n = leakage_deck(net)
    out = ngspice.run(deck, workdir, f"leak_{net.subckt}")
    _, vdd, _ = ngspice.corner(CORNER)
    amps = [abs(float(m)) for m in re.findall(r"^i\(vdd\)\s*=\s*([-+0-9.eE]+)", out, re.M | re.I)]
    if len(amps) != n:
        raise KnurlError(f"{net.label} {net.subckt}: {len(amps)} of {n} leakage points (log: {workdir})")
    return vdd * sum(amps) / len(amps)


# ---------------------------------------------------------------------------------------------
# the kit's Liberty
# ---------------------------------------------------------------------------------------------
def liberty_path() -> Path:
    return pdk.stdcell_dir() / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def _block(text: str, start: int) -> str:
    """The {...} block that opens at or after `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i:j + 1]
    raise KnurlError("unbalanced Liberty block")


def _table(group: str, kind: str, point) -> float | None:
    m = re.search(rf"\b{kind}\s*\(\w+\)\s*\{{", group)
    if not m:
        return None
    body = _block(group, m.start())
    idx1 = [float(v) for v in re.search(r'index_1\s*\("([^"]*)"\)', body).group(1).split(",")]
    idx2 = [float(v) for v in re.search(r'index_2\s*\("([^"]*)"\)', body).group(1).split(",")]
    rows = re.findall(r'"([^"]*)"', body.split("values", 1)[1])
    slew, load = point
    i = min(range(len(idx1)), key=lambda k: abs(idx1[k] - slew))
    j = min(range(len(idx2)), key=lambda k: abs(idx2[k] - load))
    if abs(idx1[i] - slew) > 1e-6 or abs(idx2[j] - load) > 1e-6:
        return None
    return float(rows[i].split(",")[j]) * 1e-9


def liberty_values(cell: str, arc: Arc, when: str | None, point) -> dict:
    text = liberty_path().read_text()
    m = re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", text)
    if not m:
        raise KnurlError(f"no cell {cell} in {liberty_path().name}")
    body = _block(text, m.start())
    out = {}
    leak = re.search(r"cell_leakage_power\s*:\s*([-0-9.eE]+)", body)
    out["leak"] = float(leak.group(1)) * 1e-12 if leak else None
    pm = re.search(rf"\bpin\s*\(\s*\"?{arc.out}\"?\s*\)", body)
    pin = _block(body, pm.start())
    for tm in re.finditer(r"\btiming\s*\(\s*\)", pin):
        group = _block(pin, tm.start())
        if not re.search(rf'related_pin\s*:\s*"{arc.inp}"', group):
            continue
        w = re.search(r'\bwhen\s*:\s*"([^"]*)"', group)
        if (w.group(1) if w else None) != when:
            continue
        for key, kind in (("tpr", "cell_rise"), ("tpf", "cell_fall"), ("trr", "rise_transition"),
                          ("trf", "fall_transition")):
            out[key] = _table(group, kind, point)
        break
    return out


def kit_area(cell: str) -> float:
    lef = (pdk.stdcell_dir() / "lef/sg13g2_stdcell.lef").read_text()
    m = re.search(rf"MACRO {cell}\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", lef, re.S)
    return float(m.group(1)) * float(m.group(2))


# ---------------------------------------------------------------------------------------------
# the run
# ---------------------------------------------------------------------------------------------
def log(msg: str):
    print(f"[compare {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def our_netlists(lab_name: str, cell: str, work: Path, tap: Path, gds: dict) -> tuple[Netlist, Netlist, float]:
    lab = labs.load(lab_name)
    plan = next(c for c in lab.cells if c.name == cell)
    inputs = [p.name for p in plan.pins if p.dir == "input"]
    cw = work / cell
    ctx = gates.contexts(cell, gds[cell], tap, cw)
    top = f"ctx_{cell}"
    pex = extract.rc_netlist(ctx["flat"], top, cw / "pex")
    ext = Netlist(OURS, pex, top, extract.subckt_ports(pex, top), inputs)
    sch_path = lab.file("schematic.spice")
    sch = Netlist(SCHEMATIC, sch_path, cell, extract.subckt_ports(sch_path, cell), inputs)
    area = plan.sites * 0.48 * 7.56
    return ext, sch, area


def kit_netlist(cell: str) -> Netlist:
    path = pdk.stdcell_spice()
    ports = extract.subckt_ports(path, cell)
    return Netlist(KIT, path, cell, ports, [p for p in ports if p not in ("VDD", "VSS", "X")])


def measure_all(work: Path, jobs: int) -> dict:
    from ..signoff.taps import tap_gds
    work.mkdir(parents=True, exist_ok=True)
    pairs = pairings()
    log(f"{len(pairs)} comparisons, {len({p.cell for p in pairs})} cells, {jobs} parallel jobs")
    tap = tap_gds()
    gds = {}
    for lab_name in sorted({p.lab for p in pairs}):
        log(f"building {lab_name} reference")
        _, built = build_source(labs.load(lab_name).file("reference.py"), work / lab_name / "gds")
        gds.update(built)
    nets, areas = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(our_netlists, p.lab, p.cell, work / p.lab, tap, gds): p.cell
                for p in {p.cell: p for p in pairs}.values()}
        for f in as_completed(futs):
            cell = futs[f]
            ext, sch, area = f.result()
            nets[cell], areas[cell] = (ext, sch), area
            log(f"extracted {cell}")
    kits = {p.kit: kit_netlist(p.kit) for p in pairs}
    # every simulation, in parallel
    tasks = {}
    for p in pairs:
        for net in (*nets[p.cell], ):
            for point in POINTS:
                tasks[("tim", p.cell, p.arc.out, net.label, point)] = (run_timing, net, p.arc, point)
        for point in POINTS:
            tasks[("tim", p.kit, p.kit_arc.out, KIT, point)] = (run_timing, kits[p.kit], p.kit_arc, point)
    for cell, (ext, sch) in nets.items():
        tasks[("leak", cell, ext.label)] = (run_leakage, ext)
        tasks[("leak", cell, sch.label)] = (run_leakage, sch)
    for kit, net in kits.items():
        tasks[("leak", kit, KIT)] = (run_leakage, net)
    results = {}
    log(f"{len(tasks)} simulations")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {}
        for key, (fn, *args) in tasks.items():
            wd = work / "sim" / re.sub(r"[^\w.]+", "_", "_".join(str(k) for k in key))
            futs[pool.submit(fn, *args, wd)] = key
        done = 0
        for f in as_completed(futs):
            key = futs[f]
            results[key] = f.result()
            done += 1
            log(f"{done}/{len(tasks)} {' '.join(str(k) for k in key)}")
    return {"pairs": pairs, "results": results, "areas": areas,
            "lib": {(p.kit, p.kit_arc.inp, pt): liberty_values(p.kit, p.kit_arc, p.kit_when, pt)
                    for p in pairs for pt in POINTS}}


# ---------------------------------------------------------------------------------------------
# the report
# ---------------------------------------------------------------------------------------------
def _ps(v):
    return "n/a" if v is None else f"{v * 1e12:.1f}"


def _fj(v):
    return "n/a" if v is None else f"{v * 1e15:.2f}"


def _pw(v):
    return "n/a" if v is None else f"{v * 1e12:.0f}"


def _ratio(a, b):
    return "n/a" if a is None or b in (None, 0) else f"{a / b:.2f}"


def quantity(key: str, point) -> str:
    """The measurement table's row label of a timed quantity at a (slew ns, load pF) point."""
    what, unit = TIMED[key]
    return f"{what} at {point[0] * 1e3:.1f} ps / {point[1] * 1e3:.1f} fF ({unit})"


@dataclass
class Section:
    """One measurement table of reports/compare.md: our cell's path beside a kit cell."""
    cell: str
    path: str
    kit: str
    rows: dict                       # row label -> {column: value in the row's unit, or None}

    def value(self, key: str, point, column: str = OURS) -> float:
        return self.rows[quantity(key, point)][column]

    def mean_delay(self, point, column: str = OURS) -> float:
        return (self.value("tpr", point, column) + self.value("tpf", point, column)) / 2


def read_report(text: str) -> list:
    """reports/compare.md's measurement tables as numbers, one Section each, in report order."""
    sections, header = [], None
    for line in text.splitlines():
        m = re.match(r"### (\S+), (.+), beside (\S+) \(", line)
        if m:
            sections.append(Section(m[1], m[2], m[3], {}))
            header = None
        elif sections and line.startswith("|"):
            cols = [c.strip() for c in line.strip().strip("|").split("|")]
            if header is None:
                header = cols
            elif set(cols[0]) - set("-"):
                sections[-1].rows[cols[0]] = {h: None if c == "n/a" else float(c) for h, c in zip(header[1:], cols[1:])}
    return sections


def report(data: dict, jobs: int, seconds: float) -> str:
    res, areas = data["results"], data["areas"]
    P0 = POINTS[0]
    lines = ["# Restoring cells beside the kit",
             "",
             "Generated by `python -m knurl.reports.compare` (`make compare`); every number below is a",
             "measurement of this run (ngspice, kit models, tt: 1.2 V, 25 C), except the Liberty",
             f"column, read from `{liberty_path().name}` as a cross-check. Do not edit by hand.",
             "",
             "How it is measured: " + " ".join(__doc__.split("Bench:", 1)[1].split()),
             "",
             "Netlists: *ours, extracted* is Magic's R+C extraction of the reference layout between two",
             "tap cells (what the SIM gate simulates); *ours, schematic* the lab's schematic.spice;",
             "*kit netlist* the cell from sg13g2_stdcell.spice, which carries device geometry but no",
             "wiring parasitics, so it flatters the kit beside our extracted figures (the schematic",
             "column is the like-for-like one).",
             "",
             "## Ratios",
             "",
             f"Ours (extracted) over the kit netlist at {P0[0] * 1e3:.1f} ps / {P0[1] * 1e3:.1f} fF: area, delay (mean of",
             "rise and fall), energy per transition (the total, which includes the same load energy for both,",
             "and the cell's own part). The targets are in spec/goals.toml; `knurl unmet` judges them.",
             "",
             "| cell | path | kit cell | area | delay | energy (total) | energy (cell's own) |",
             "|---|---|---|---|---|---|---|"]
    detail = []
    for p in data["pairs"]:
        ours = res[("tim", p.cell, p.arc.out, OURS, P0)]
        kit = res[("tim", p.kit, p.kit_arc.out, KIT, P0)]
        a_o, a_k = areas[p.cell], kit_area(p.kit)
        d_o, d_k = (ours["tpr"] + ours["tpf"]) / 2, (kit["tpr"] + kit["tpf"]) / 2

        lines.append(f"| {p.cell} | {p.path} | {p.kit} | {a_o / a_k:.2f}x | {d_o / d_k:.2f}x | "
                     f"{ours['e'] / kit['e']:.2f}x | {ours['e_cell'] / kit['e_cell']:.2f}x |")
    lines += ["", "## Notes", ""]
    fa = {c: a for c, a in areas.items() if c.startswith("knurl_fa_")}
    composite = 2 * kit_area("sg13g2_xor2_1") + kit_area("sg13g2_mux2_1")
    for cell, a in sorted(fa.items()):
        lines.append(f"- {cell} is a whole adder beside one kit gate; beside a full adder built from kit cells "
                     f"(2 x sg13g2_xor2_1 + sg13g2_mux2_1 = {composite:.2f} um²) its area is {a / composite:.2f}x.")
    lines += ["- The full adder's carry arc (A to CO with B = 1, CI = 0) also switches the sum stage and S "
              "(S = not A there), so its energy counts both stages; its sum arc (B = 0, CI = 0) leaves the carry at 0.",
              "- The kit netlist has no wiring parasitics; *ours, schematic* against *kit netlist* compares "
              "the circuits, *ours, extracted* against *kit netlist* adds our wiring to ours only.",
              ""]
    lines += ["## Drive strength", "",
              f"Each _2 cell at twice the load of its _1 cell (ours, extracted; {DRIVE_POINTS[0][0] * 1e3:.1f} ps input slew):",
              "",
              "| path | _1 at %.1f fF: rise / fall (ps) | _2 at %.1f fF: rise / fall (ps) | _2 / _1 (mean) |"
              % (DRIVE_POINTS[0][1] * 1e3, DRIVE_POINTS[1][1] * 1e3),
              "|---|---|---|---|"]
    for p in data["pairs"]:
        if not p.cell.endswith("_1"):
            continue
        c2 = p.cell[:-2] + "_2"
        a = res[("tim", p.cell, p.arc.out, OURS, DRIVE_POINTS[0])]
        b = res[("tim", c2, p.arc.out, OURS, DRIVE_POINTS[1])]
        lines.append(f"| {p.cell[:-2]}_N {p.path} | {_ps(a['tpr'])} / {_ps(a['tpf'])} | {_ps(b['tpr'])} / "
                     f"{_ps(b['tpf'])} | {(b['tpr'] + b['tpf']) / (a['tpr'] + a['tpf']):.2f} |")
    lines += ["", "## Measurements", ""]
    for p in data["pairs"]:
        lines += [f"### {p.cell}, {p.path}, beside {p.kit} ({p.kit_arc.inp} to {p.kit_arc.out}"
                  f"{', when ' + p.kit_when if p.kit_when else ''})", "",
                  f"| quantity | {OURS} | {SCHEMATIC} | {KIT} | kit Liberty | extracted / kit netlist |",
                  "|---|---|---|---|---|---|"]
        a_o, a_k = areas[p.cell], kit_area(p.kit)
        lines.append(f"| area (um²) | {a_o:.2f} | {a_o:.2f} | {a_k:.2f} | {a_k:.2f} | {a_o / a_k:.2f} |")
        for pt in POINTS:
            cols = [res[("tim", p.cell, p.arc.out, lab, pt)] for lab in (OURS, SCHEMATIC)]
            kit = res[("tim", p.kit, p.kit_arc.out, KIT, pt)]
            lib = data["lib"][(p.kit, p.kit_arc.inp, pt)]
            for key in ("tpr", "tpf", "trr", "trf"):
                lines.append(f"| {quantity(key, pt)} | {_ps(cols[0][key])} | {_ps(cols[1][key])} | "
                             f"{_ps(kit[key])} | {_ps(lib.get(key))} | {_ratio(cols[0][key], kit[key])} |")
            for key in ("e", "e_cell"):
                lines.append(f"| {quantity(key, pt)} | {_fj(cols[0][key])} | {_fj(cols[1][key])} | "
                             f"{_fj(kit[key])} | n/a | {_ratio(cols[0][key], kit[key])} |")
        leak = [res[("leak", p.cell, lab)] for lab in (OURS, SCHEMATIC)]
        kleak = res[("leak", p.kit, KIT)]
        lib = data["lib"][(p.kit, p.kit_arc.inp, POINTS[0])]
        lines.append(f"| leakage, mean over input states (pW) | {_pw(leak[0])} | {_pw(leak[1])} | {_pw(kleak)} | "
                     f"{_pw(lib.get('leak'))} | {_ratio(leak[0], kleak)} |")
        lines.append("")
    lines += [f"Run: {len(res)} simulations, {jobs} in parallel, {seconds:.0f} s.", ""]
    return "\n".join(lines + detail)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m knurl.reports.compare", description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, default=REPORT)
    ap.add_argument("--work", type=Path, default=Path.cwd() / "build" / "compare")
    ap.add_argument("--jobs", type=int, default=cores.available())
    args = ap.parse_args(argv)
    start = time.time()
    try:
        data = measure_all(args.work, args.jobs)
    except KnurlError as exc:
        print(f"knurl.reports.compare: {exc}", file=sys.stderr)
        return 1
    text = report(data, args.jobs, time.time() - start)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    log(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
