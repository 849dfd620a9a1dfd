"""NLDM characterisation with ngspice on the extracted (R+C) netlist of a cell in its
tap | cell | tap context.

What is measured (docs/views.md has the reasons):
- Inputs swing full rail (0 .. VDD), driven as a restoring CMOS driver's output would be: an ideal
  linear ramp whose 20-80 % time is the table's input transition. A dual-line input pair switches
  as a pair: the true line rises while the complement falls, crossing 50 % at the same instant.
- Side inputs (the other pairs) sit at full-rail levels chosen from the Verilog model so that the
  output toggles: every such condition is simulated and a timing group holds the worst of them.
- Delay: related input 50 % to output 50 %. Transition: output 20 % to 80 % (the kit's
  thresholds, slew_derate 1). Index points: the kit's TIMING_DELAY_7x7ds1 template.
- One ngspice deck per (input pair, side condition, corner) holds all 49 (slew, load) points as
  49 copies of the cell.
- Pin capacitance: a deck of its own per cell and corner (pin_caps), every input line under every
  full-rail state of the other pairs, outputs unloaded; the largest.
- Internal energy: energy drawn from the copy's own VDD source in the edge's window, less C*V^2
  of the load for a rising output of a restoring cell (that energy is the net's switching power).
  A pass-transistor cell charges its load through its input pin, from the driver, not from VDD.
- Leakage: DC operating point for every input state, power summed over all sources.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import ngspice, verilog
from ..errors import KnurlError

# The kit's NLDM index points (sg13g2_stdcell TIMING_DELAY_7x7ds1): read from the kit's Liberty
# by knurl.views.liberty.kit_index(); passed in here so this module does not parse Liberty.
SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # transition thresholds (fraction of VDD)
T_START = 0.2e-9                        # first input edge
# second edge this much later; the run ends 2 * HALF later. Long enough for the slowest output
# to finish its 20-80 % transition at the largest load and the slow corner: lab 06's MAJ drives Q
# through its restore gates and two pass gates, 10.3 ns delay and over 15 ns of transition at
# 0.3 pF (ss); the flat part of the window costs a few time steps only
HALF = 40e-9
CAP_SLEW_INDEX = 1                      # the input transition (index point) of the pin-capacitance decks
TMAX = "1n"          # largest time step: the 49 copies' fast edges set the steps (FEW_COPIES_PIECES)
TRTOL = 0.02         # ngspice's default 7 lets a fast output edge (slow input, 1 fF) pass in a step or
                     # two: transitions 2.5x too long. 0.3 still left the 1 fF column's transitions
                     # 13 % off a 5 ps run (knurl_maj); 0.02: within 2 % everywhere, 2x the time of 0.3
# A deck of few copies writes each input edge as this many straight pieces of one ramp (the same
# waveform): every corner is a breakpoint, so no step crosses more than 1/40 of an edge. In the
# library's 49-copy deck the other copies' edges keep the steps small (the 1 fF column within
# 0.6 % of a 5 ps run, knurl_gdimux A->Y at both corners); a deck of one copy without pieces came
# out up to 11.4 % from the 5 ps run (ss, 2.5 ns, 1 fF). 10 pieces: 2.6 %, 20: 1.0 %, 40: within
# 0.25 %, one copy in seconds. Not in the library's deck: with 82 breakpoints per source a 49-copy
# knurl_maj deck did not finish within the 1200 s limit (docs/views.md).
# The pin-capacitance deck (pin_caps) is such a deck too: every copy's edge at the same instant.
# Integrating a copy's charge over 1 ns steps gave 8.0 to 10.0 fF for knurl_feynman's B alone
# (5 ps run: 9.40 fF) and 5.5 % high in a 3-copy deck; at most 100 ps: within 0.5 %
FEW_COPIES_PIECES = 40
FEW_COPIES_TMAX = "100p"


@dataclass
class CellSpec:
    """All the characteriser needs of one cell (picklable: it crosses process boundaries)."""
    name: str
    kind: str                           # dual-line | restoring | tap | fill
    lab: str
    area: float
    inputs: list                        # [(true, complement or None)]
    outputs: list                       # output pin names (true and complement lines)
    table: list                         # model rows: true input -> 0/1, output -> 0/1/None (z)
    reach: dict                         # input pin -> set of outputs it physically touches
    netlist: str = ""                   # extracted R+C netlist (path)
    top: str = ""                       # its subcircuit
    ports: list = field(default_factory=list)
    # power-clock pairs (pins.toml role = "clock"): no logic inputs (the model's table holds them
    # at their 1 too, knurl.verilog.cell_table); every deck holds them at their 1 (true line at
    # VDD, complement at 0), the level they are pulsed to whenever data moves
    clocks: list = field(default_factory=list)
    fingerprint: str = ""               # what the numbers are made from (knurl.views.fingerprint)

    @property
    def true_inputs(self) -> list:
        return [t for t, _ in self.inputs]

    @property
    def has_arcs(self) -> bool:
        return self.kind not in ("tap", "fill")

    @property
    def restoring(self) -> bool:
        return self.kind == "restoring"


@dataclass(frozen=True)
class Bench:
    """One deck: input pair `group` toggles, the other true inputs held at `side`."""
    group: int
    side: tuple                         # ((name, 0/1), ...)


@dataclass
class Arc:
    pin: str                            # related pin (true or complement line)
    output: str
    sense: str                          # positive_unate | negative_unate
    bench: Bench


def row(spec: CellSpec, values: dict) -> dict:
    for r in spec.table:
        if all(r[k] == v for k, v in values.items()):
            return r
    raise KnurlError(f"{spec.name}: no model row for {values}")


def sop(names: list, combos: list) -> str:
    """A Liberty sum of products over `names` true for exactly `combos` (tuples of 0/1)."""
    if not names:
        return "1"
    from sympy import symbols
    from sympy.logic import SOPform
    syms = symbols(names)
    if len(combos) == 2 ** len(names):
        return "1"
    expr = SOPform(syms, [list(c) for c in combos])
    return liberty_expr(expr)


def liberty_expr(expr) -> str:
    from sympy.logic.boolalg import And, Not, Or
    from sympy.logic.boolalg import BooleanFalse, BooleanTrue
    if isinstance(expr, BooleanTrue):
        return "1"
    if isinstance(expr, BooleanFalse):
        return "0"
    if isinstance(expr, Not):
        return "!" + liberty_expr(expr.args[0])
    if isinstance(expr, And):
        return "(" + "*".join(sorted(liberty_expr(a) for a in expr.args)) + ")"
    if isinstance(expr, Or):
        return "(" + "+".join(sorted(liberty_expr(a) for a in expr.args)) + ")"
    return str(expr)


def arcs(spec: CellSpec) -> list:
    """Every timing arc with the bench that measures it: one per side condition under which the
    pair's true line toggles the output. A timing group without `when` is applied by STA under
    every side condition, so each is simulated and the group takes the worst, point by point
    (liberty.worst_tables): with one representative condition per sense, knurl_fa_1's A -> CO
    table held (B=0, CI=1) at 0.5085 ns where (B=1, CI=0) takes 0.5869 ns (typ, 2.5 ns, 1 fF).
    Deterministic (the tests re-derive it)."""
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    found = []
    for g, (true, comp) in enumerate(spec.inputs):
        others = [t for t in spec.true_inputs if t != true]
        for out in spec.outputs:
            for combo in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, combo))
                lo, hi = row(spec, {**side, true: 0})[out], row(spec, {**side, true: 1})[out]
                if lo is None or hi is None or lo == hi:
                    continue
                sense = "positive_unate" if hi == 1 else "negative_unate"
                bench = Bench(g, tuple(zip(others, combo)))
                for pin, s in ((true, sense), (comp, flip[sense])):
                    if pin and out in spec.reach.get(pin, set()):
                        found.append(Arc(pin, out, s, bench))
    return found


def benches(spec: CellSpec) -> list:
    seen = []
    for a in arcs(spec):
        if a.bench not in seen:
            seen.append(a.bench)
    return seen


# -- schematic reach ------------------------------------------------------------------------
def reach(schematic: Path, cell: str, inputs: list, outputs: list) -> dict:
    """Which outputs each input touches through channels and gates in the hand-written
    schematic (rails do not carry a signal). Arcs exist only where a path does."""
    edges: dict[str, set] = {}
    inside = False
    for line in schematic.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "XxMm" and len(words) >= 5:
            d, g, s = words[1:4]
            for a, b in ((g, d), (g, s), (d, s), (s, d)):
                edges.setdefault(a, set()).add(b)
    rails = {"VDD", "VSS"}
    out = {}
    for pin in inputs:
        seen, todo = {pin}, [pin]
        while todo:
            n = todo.pop()
            for m in edges.get(n, ()):
                if m not in seen and m not in rails:
                    seen.add(m)
                    if m not in outputs:
                        todo.append(m)
        out[pin] = {o for o in outputs if o in seen}
    return out


def spec_for(lab, plan, area: float, workdir: Path) -> CellSpec:
    pair_of = {p.name: p.pair for p in plan.pins}
    inputs = [(name, pair_of[name]) for name in plan.model_inputs()]
    clocks = [(t, c) for t, c in plan.pairs("input") if t in plan.clocks()]
    outputs = [p.name for p in plan.pins if p.dir == "output"]
    spec = CellSpec(plan.name, plan.kind, lab.name, area, inputs, outputs, [], {}, clocks=clocks)
    if not spec.has_arcs:
        spec.inputs, spec.outputs = [], []
        return spec
    spec.table = verilog.cell_table(lab.file("model.v"), plan, workdir, outputs)
    all_in = [p for pair in inputs for p in pair if p]
    spec.reach = reach(lab.file("schematic.spice"), plan.name, all_in, outputs)
    return spec


def _clock_lines(spec: CellSpec, vdd: float) -> tuple[list, dict]:
    """Sources holding the power clocks at their 1, and their nodes for the instances."""
    lines, nodes = [], {}
    for true, comp in spec.clocks:
        for pin, level in ((true, 1), (comp, 0)):
            if pin:
                lines.append(f"VK_{pin} k_{pin} 0 {vdd * level}")
                nodes[pin] = f"k_{pin}"
    return lines, nodes


# -- pin capacitance ------------------------------------------------------------------------
# A deck of its own per cell and corner, not a by-product of the timing benches: a copy in each
# bench measured only the pairs with arcs, and knurl_tgpair's command pair C / CN (the enable of
# its three-state outputs, no arc) was written 0 (issue 48). The benches' window (HALF): with 10 ns
# knurl_cuccaro_slice's PC fall came out 4.6 % under (7.91 against 8.30 fF, typ) and knurl_fa_1's
# B 0.6 % (a node that the pin's edge moves settles over tens of ns).


def cap_states(spec: CellSpec) -> list:
    """[(pair, levels)]: every input line pair (data pairs and power clocks), once under each
    full-rail state of the other data pairs; `levels` gives every other pair's true-line level
    (the clocks at their 1 unless measured: the level they hold whenever data moves)."""
    out = []
    for pair in spec.inputs + spec.clocks:
        others = [t for t, _ in spec.inputs if t != pair[0]]
        for combo in itertools.product((0, 1), repeat=len(others)):
            levels = dict(zip(others, combo))
            levels.update({t: 1 for t, _ in spec.clocks if t != pair[0]})
            out.append((pair, tuple(levels.items())))
    return out


def cap_deck(spec: CellSpec, corner: str, slew: float) -> str:
    """One unloaded copy per cap state: the pair switched as the benches switch it (the true line
    rises while the complement falls, `slew` ns 20-80 %), and back HALF later; the charge of
    each line's source over each edge. Edges in FEW_COPIES_PIECES pieces, steps of at most
    FEW_COPIES_TMAX: no neighbour's edge keeps the steps small (the note above FEW_COPIES_PIECES)."""
    _, vdd, _ = ngspice.corner(corner)
    partner = dict(spec.inputs + spec.clocks)
    t2, end = T_START + HALF, T_START + 2 * HALF
    lines = [f"* pin capacitance of {spec.name}, {corner}", f".include {Path(spec.netlist).resolve()}",
             ngspice.model_lines(corner)]
    for k, ((true, comp), levels) in enumerate(cap_states(spec)):
        nodes = {"VDD": f"vdd_{k}", "VSS": "0"}
        lines.append(f"VDD_{k} vdd_{k} 0 {vdd}")
        for name, level in levels:
            for pin, v in ((name, level), (partner[name], 1 - level)):
                if pin:
                    nodes[pin] = f"s_{pin}_{k}"
                    lines.append(f"VS_{pin}_{k} s_{pin}_{k} 0 {vdd * v}")
        for pin, rise_first in ((true, True), (comp, False)):
            if not pin:
                continue
            nodes[pin] = f"p_{pin}_{k}"
            lines.append(f"VP_{pin}_{k} p_{pin}_{k} 0 {_ramp(rise_first, slew, vdd, FEW_COPIES_PIECES)}")
            lines.append(f".meas tran qa_{pin}_{k} INTEG i(VP_{pin}_{k}) FROM={T_START:.4e} TO={t2:.4e}")
            lines.append(f".meas tran qb_{pin}_{k} INTEG i(VP_{pin}_{k}) FROM={t2:.4e} TO={end:.4e}")
        lines.append(_instance(spec, str(k), nodes))
    lines += [f".options klu trtol={TRTOL}", f".tran 1p {end:.4e} 0 {FEW_COPIES_TMAX}", ".end"]
    return "\n".join(lines) + "\n"


def pin_caps(spec: CellSpec, corner: str, slew: float, workdir: Path) -> dict:
    """{pin: (rise pF, fall pF)} of every input line: the charge its source delivers over the edge
    / VDD, the largest over the pin's cap states (cap_states)."""
    _, vdd, _ = ngspice.corner(corner)
    tag = f"pincap_{spec.name}_{corner}"
    values = ngspice.measurements(ngspice.run(cap_deck(spec, corner, slew), workdir / tag, tag))
    measured = []
    for k, ((true, comp), _) in enumerate(cap_states(spec)):
        for pin, rise_first in ((true, True), (comp, False)):
            if not pin:
                continue
            qa, qb = values.get(f"qa_{pin}_{k}".lower()), values.get(f"qb_{pin}_{k}".lower())
            if qa is None or qb is None:
                raise KnurlError(f"{spec.name} {corner}: ngspice did not measure the charge of {pin} "
                                 f"(log in {workdir / tag})")
            # a source delivering charge into the pin shows a negative current
            rise, fall = (-qa, qb) if rise_first else (-qb, qa)
            measured.append((pin, rise / vdd * 1e12, fall / vdd * 1e12))
    return largest_caps(measured)


def largest_caps(measured: list) -> dict:
    """[(pin, rise, fall)], a pin under several states -> {pin: (largest rise, largest fall)}."""
    out: dict = {}
    for pin, rise, fall in measured:
        was = out.get(pin, (rise, fall))
        out[pin] = (max(was[0], rise), max(was[1], fall))
    return out


# -- decks ----------------------------------------------------------------------------------
def _ramp(rise_first: bool, slew_ns: float, vdd: float, pieces: int = 1) -> str:
    """A full-swing edge at T_START and the way back HALF later, each of `pieces` pieces."""
    full = slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    lo, hi = (0.0, vdd) if rise_first else (vdd, 0.0)
    if pieces == 1:
        t1, t2 = T_START, T_START + HALF
        pts = [(0, lo), (t1, lo), (t1 + full, hi), (t2, hi), (t2 + full, lo)]
        return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")"
    pts = [(0.0, lo)]
    for start, a, b in ((T_START, lo, hi), (T_START + HALF, hi, lo)):
        pts += [(start + full * i / pieces, a + (b - a) * i / pieces) for i in range(pieces + 1)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in pts) + ")"


def _instance(spec: CellSpec, k: str, nodes: dict) -> str:
    return f"X{k} " + " ".join(nodes.get(p, f"float_{p}_{k}") for p in spec.ports) + f" {spec.top}"


def deck(spec: CellSpec, bench: Bench, corner: str, points: list, pieces: int = 1,
         tmax: str = TMAX) -> tuple[str, dict]:
    """points: [(slew ns, load pF)]; pieces per input edge and the largest step (FEW_COPIES_PIECES,
    FEW_COPIES_TMAX for a deck of few copies). Returns the deck text and, per copy, its (slew, load)."""
    _, vdd, _ = ngspice.corner(corner)
    true, comp = spec.inputs[bench.group]
    outs = toggling(spec, bench)
    lines = [f"* {spec.name}: {true} toggles, side {dict(bench.side)}, {corner}",
             f".include {Path(spec.netlist).resolve()}", ngspice.model_lines(corner),
             f"VDDG vddg 0 {vdd}"]
    clock_lines, clock_nodes = _clock_lines(spec, vdd)
    lines += clock_lines
    for name, level in bench.side:
        lines.append(f"VS_{name} s_{name} 0 {vdd * level}")
        partner = dict(spec.inputs)[name]
        if partner:
            lines.append(f"VS_{partner} s_{partner} 0 {vdd * (1 - level)}")
    side_nodes = dict(clock_nodes)
    for name, _ in bench.side:
        side_nodes[name] = f"s_{name}"
        partner = dict(spec.inputs)[name]
        if partner:
            side_nodes[partner] = f"s_{partner}"
    copies = {}
    for k, slew, load in [(f"c{i}", s, c) for i, (s, c) in enumerate(points)]:
        copies[k] = (slew, load)
        nodes = dict(side_nodes, VDD=f"vdd_{k}", VSS="0")
        nodes[true] = f"in_{k}"
        lines.append(f"VI_{k} in_{k} 0 {_ramp(True, slew, vdd, pieces)}")
        if comp:
            nodes[comp] = f"inn_{k}"
            lines.append(f"VIN_{k} inn_{k} 0 {_ramp(False, slew, vdd, pieces)}")
        lines.append(f"VDD_{k} vdd_{k} 0 {vdd}")
        for o in spec.outputs:
            nodes[o] = f"o_{o}_{k}".lower()
            if load > 0:
                lines.append(f"CL_{o}_{k} {nodes[o]} 0 {load}p")
        lines.append(_instance(spec, k, nodes))
        t2 = T_START + HALF
        end = T_START + 2 * HALF
        mid, lo, hi = vdd / 2, vdd * SLEW_LOW, vdd * SLEW_HIGH
        lines.append(f".meas tran e1_{k} INTEG i(VDD_{k}) FROM={T_START:.4e} TO={t2:.4e}")
        lines.append(f".meas tran e2_{k} INTEG i(VDD_{k}) FROM={t2:.4e} TO={end:.4e}")
        for o, pos in outs.items():
            node = f"o_{o}_{k}".lower()
            rise_in, fall_in = ("RISE", "FALL") if pos else ("FALL", "RISE")
            lines.append(f".meas tran dr_{o}_{k} TRIG v(in_{k}) VAL={mid} {rise_in}=1 TARG v({node}) VAL={mid} RISE=1")
            lines.append(f".meas tran df_{o}_{k} TRIG v(in_{k}) VAL={mid} {fall_in}=1 TARG v({node}) VAL={mid} FALL=1")
            lines.append(f".meas tran tr_{o}_{k} TRIG v({node}) VAL={lo} RISE=1 TARG v({node}) VAL={hi} RISE=1")
            lines.append(f".meas tran tf_{o}_{k} TRIG v({node}) VAL={hi} FALL=1 TARG v({node}) VAL={lo} FALL=1")
    # KLU: the same results as the default solver, factorisation about 5x faster on 50 copies
    lines += [f".options klu trtol={TRTOL}", f".tran 1p {T_START + 2 * HALF:.4e} 0 {tmax}", ".end"]
    return "\n".join(lines) + "\n", copies


def toggling(spec: CellSpec, bench: Bench) -> dict:
    """Outputs that toggle in this bench -> True if they follow the true input (positive)."""
    true, _ = spec.inputs[bench.group]
    side = dict(bench.side)
    lo, hi = row(spec, {**side, true: 0}), row(spec, {**side, true: 1})
    return {o: hi[o] == 1 for o in spec.outputs
            if lo[o] is not None and hi[o] is not None and lo[o] != hi[o]}


TABLE_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


@dataclass
class BenchResult:
    cell: str
    corner: str
    bench: Bench
    # per output: {"cell_rise": 7x7, "cell_fall", "rise_transition", "fall_transition",
    #              "rise_power", "fall_power"} (ns, ns, pJ)
    tables: dict
    seconds: float = 0.0


def run_bench(spec: CellSpec, bench: Bench, corner: str, slews: list, loads: list, workdir: Path,
              tag: str = "") -> BenchResult:
    """All slews x loads in one deck."""
    points = [(s, c) for s in slews for c in loads]
    r = run_points(spec, bench, corner, points, workdir, tag)
    n = len(loads)
    r.tables = {o: {k: [v[i * n:(i + 1) * n] for i in range(len(slews))] for k, v in t.items()}
                for o, t in r.tables.items()}
    return r


def run_points(spec: CellSpec, bench: Bench, corner: str, points: list, workdir: Path,
               tag: str = "", pieces: int = 1, tmax: str = TMAX) -> BenchResult:
    """[(slew ns, load pF)] in one deck. The result's tables are lists in the order of `points`."""
    import time
    start = time.time()
    text, _ = deck(spec, bench, corner, points, pieces, tmax)
    tag = tag or f"{spec.name}_{corner}_g{bench.group}_" + "".join(str(v) for _, v in bench.side)
    values = ngspice.measurements(ngspice.run(text, workdir / tag, tag))
    _, vdd, _ = ngspice.corner(corner)
    outs = toggling(spec, bench)
    tables = {}
    for o, pos in outs.items():
        t = {key: [0.0] * len(points) for key in TABLE_KEYS}
        for idx, (s, c) in enumerate(points):
            k = f"c{idx}"
            ol = o.lower()
            for key, name in (("cell_rise", f"dr_{ol}_{k}"), ("cell_fall", f"df_{ol}_{k}"),
                              ("rise_transition", f"tr_{ol}_{k}"), ("fall_transition", f"tf_{ol}_{k}")):
                if name not in values:
                    raise KnurlError(f"{spec.name} {corner}: ngspice did not measure {name} "
                                     f"(slew {s} ns, load {c} pF; log in {workdir / tag})")
                t[key][idx] = values[name] * 1e9
            e_up = -vdd * values[f"e1_{k}"] * 1e12      # pJ from VDD, first window (input rises)
            e_dn = -vdd * values[f"e2_{k}"] * 1e12
            e_rise, e_fall = (e_up, e_dn) if pos else (e_dn, e_up)
            if spec.restoring:
                e_rise -= c * vdd * vdd                 # pF * V^2 = pJ: the load's share
            share = len(outs)
            t["rise_power"][idx] = e_rise / share
            t["fall_power"][idx] = e_fall / share
        tables[o] = t
    return BenchResult(spec.name, corner, bench, tables, time.time() - start)


def leakage(spec: CellSpec, corner: str, workdir: Path) -> dict:
    """Static power (pW) per input state: {condition: pW}; condition '' for a cell without inputs."""
    _, vdd, _ = ngspice.corner(corner)
    states = leakage_states(spec)
    lines = [f"* leakage of {spec.name}, {corner}", f".include {Path(spec.netlist).resolve()}",
             ngspice.model_lines(corner)]
    sources = []
    for k, state in enumerate(states):
        nodes = {"VDD": f"vdd_{k}", "VSS": "0"}
        lines.append(f"VDD_{k} vdd_{k} 0 {vdd}")
        srcs = [(f"VDD_{k}", vdd)]
        for true, comp in spec.clocks:         # the clocks at their 1, their power counted too
            for pin, level in ((true, 1), (comp, 0)):
                if pin:
                    nodes[pin] = f"k_{pin}_{k}"
                    lines.append(f"V_{pin}_{k} k_{pin}_{k} 0 {vdd * level}")
                    srcs.append((f"V_{pin}_{k}", vdd * level))
        for (true, comp), v in zip(spec.inputs, state):
            for pin, level in ((true, v), (comp, 1 - v)):
                if pin:
                    nodes[pin] = f"n_{pin}_{k}"
                    lines.append(f"V_{pin}_{k} n_{pin}_{k} 0 {vdd * level}")
                    srcs.append((f"V_{pin}_{k}", vdd * level))
        lines.append(_instance(spec, str(k), nodes))
        sources.append(srcs)
    lines += [".control", "op"] + [f"print i({name})" for srcs in sources for name, _ in srcs] + [".endc", ".end"]
    out = ngspice.run("\n".join(lines) + "\n", workdir / f"leak_{spec.name}_{corner}", f"leak_{spec.name}_{corner}")
    amps = {}
    for m in re.finditer(r"^\s*i\(([\w.]+)\)\s*=\s*([-+0-9.eE]+)", out, re.M | re.I):
        amps[m.group(1).lower()] = float(m.group(2))
    result = {}
    for state, srcs in zip(states, sources):
        try:
            pw = sum(-v * amps[name.lower()] for name, v in srcs) * 1e12
        except KeyError as exc:
            raise KnurlError(f"{spec.name} {corner}: ngspice printed no current for {exc}") from None
        result[_condition(spec, state)] = pw
    return result


def leakage_states(spec: CellSpec) -> list:
    return list(itertools.product((0, 1), repeat=len(spec.inputs)))


def _condition(spec: CellSpec, state: tuple) -> str:
    return "*".join(t if v else f"!{t}" for (t, _), v in zip(spec.inputs, state))


def leakage_conditions(spec: CellSpec) -> list:
    """The `when` of each leakage state, in the order leakage() returns them."""
    return [_condition(spec, s) for s in leakage_states(spec)]

