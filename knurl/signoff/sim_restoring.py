"""The logic check of a restoring (full-swing CMOS) cell, labs 08-10.

Every input combination in turn, each held for PERIOD: the inputs step rail to rail with EDGE
rise/fall times at the start of the period, every output carries LOAD_PER_DRIVE times the cell's
drive strength (the _N suffix of its name: _1 10 fF, _2 20 fF), and at SETTLE of the period each
output must stand within 10 % of its rail (>= 0.9 VDD for a 1, <= 0.1 VDD for a 0), at tt
(1.2 V, 25 C) and ss (1.08 V, 125 C), on the R+C extraction of the layout. The expected outputs
come from the lab's model.v run in Icarus Verilog (knurl.verilog.truth_table).
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice, tools, verilog
from ..errors import KnurlError
from .score import Item

PERIOD = 2e-9
EDGE = 50e-12
SETTLE = 0.9              # fraction of the period at which the outputs are read
STEP = 5e-12
LOAD_PER_DRIVE = 10e-15
FRACTION = 0.1            # outputs within this fraction of VDD of their rail
CORNERS = ("tt", "ss")


@dataclass
class Reading:
    combo: dict
    output: str
    want: int
    volts: float
    vdd: float

    @property
    def margin(self) -> float:
        """How far inside the 10 % / 90 % band the output sits, as a fraction of VDD (>= 0 passes)."""
        frac = self.volts / self.vdd
        return (frac - (1 - FRACTION)) if self.want else (FRACTION - frac)

    @property
    def ok(self) -> bool:
        return self.margin >= 0


def drive(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def load_of(cell: str) -> float:
    return LOAD_PER_DRIVE * drive(cell)


def input_pwl(levels: list, vdd: float) -> str:
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        t0 = k * PERIOD
        pts += [(t0, levels[k - 1] * vdd), (t0 + EDGE, levels[k] * vdd)]
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in pts)


def logic_deck(netlist: Path, top: str, ports: list[str], inputs: list, outputs: list, table: list,
               corner: str, load: float) -> tuple[str, list]:
    _, vdd, _ = ngspice.corner(corner)
    lines = [f"* full-swing logic check of {top}, {corner}", f".include {Path(netlist).resolve()}",
             ngspice.model_lines(corner), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for name in inputs:
        lines.append(f"V{name} {name} 0 PWL({input_pwl([row[name] for row in table], vdd)})")
    for name in outputs:
        lines.append(f"CL{name} {name} 0 {load:.4e}")
    known = {"VDD", "VSS", *inputs, *outputs}
    missing = [p for p in list(inputs) + list(outputs) if p not in ports]
    if missing:
        raise KnurlError(f"the extracted {top} has no port {', '.join(missing)} (a pin without a label?)")
    lines.append(f"Xdut {' '.join(p if p in known else 'float_' + p for p in ports)} {top}")
    readings = []
    for k, row in enumerate(table):
        t = (k + SETTLE) * PERIOD
        for name in outputs:
            meas = f"v_{name.lower()}_{k}"
            lines.append(f".meas tran {meas} FIND v({name}) AT={t:.4e}")
            readings.append((meas, Reading({i: row[i] for i in inputs}, name, row[name], float("nan"), vdd)))
    lines += [f".tran {STEP:.3e} {len(table) * PERIOD:.4e}", ".end"]
    return "\n".join(lines) + "\n", readings


def run_logic(netlist: Path, top: str, ports: list[str], inputs, outputs, table, corner: str,
              workdir: Path, load: float) -> list:
    deck, readings = logic_deck(netlist, top, ports, inputs, outputs, table, corner, load)
    values = ngspice.measurements(ngspice.run(deck, workdir, f"restoring_{corner}"))
    tools.count("restoring SIM checks", len(readings))
    out = []
    for meas, r in readings:
        r.volts = values.get(meas, float("nan"))
        out.append(r)
    return out


def restoring_item(lab, plan, pex: Path, top: str, ports: list[str], work: Path):
    inputs = [p.name for p in plan.pins if p.dir == "input"]
    outputs = [p.name for p in plan.pins if p.dir == "output"]
    if not inputs or not outputs:
        return Item(plan.name, "SIM", False, "the pin plan names no input or no output")
    table = verilog.cell_table(lab.file("model.v"), plan, work / "model", outputs)
    for row in table:
        if any(row[o] is None for o in outputs):
            return Item(plan.name, "SIM", False, f"model.v gives z for {plan.name}: a restoring cell drives every output")
    load = load_of(plan.name)
    bad, total, worst = [], 0, None
    for corner in CORNERS:
        for r in run_logic(pex, top, ports, inputs, outputs, table, corner, work / "sim", load):
            total += 1
            if r.margin != r.margin or not r.ok:      # nan (no measurement) fails too
                bad.append((corner, r))
            elif worst is None or r.margin < worst[0]:
                worst = (r.margin, corner, r)
    how = (f"every input combination held {PERIOD * 1e9:g} ns, {EDGE * 1e12:g} ps edges, "
           f"{load * 1e15:g} fF on each output, read at {SETTLE:.0%} of the period")
    if bad:
        corner, r = bad[0]
        ins = " ".join(f"{k}={v}" for k, v in r.combo.items())
        want = f">= {0.9 * r.vdd:.3f} V" if r.want else f"<= {0.1 * r.vdd:.3f} V"
        return Item(plan.name, "SIM", False,
                    f"{len(bad)} of {total} output checks wrong ({how}); first: {corner} {ins}: "
                    f"{r.output} = {r.volts:.3f} V, want {want}")
    margin, corner, r = worst
    return Item(plan.name, "SIM", True,
                f"{total} full-swing output checks right at tt and ss (R+C extracted; {how}); "
                f"closest {margin * r.vdd * 1e3:.0f} mV inside the 10/90 % band ({corner}, {r.output})")
