"""The logic check on the extracted (R+C) netlist: every input combination, at a corner,
compared to the Verilog model's outputs.

Dual-line cells are driven as the lab text states: every line rests at MID, each input pair
pulses as a triangle of AMPLITUDE, the true line up for a 1 and down for a 0 and the
complement line the other way; one pulse per combination. At each pulse peak every output
line must stand at least SWING_FRACTION of the amplitude on the right side of MID.
"""
from dataclasses import dataclass
from pathlib import Path

from . import ngspice

MID = 0.6
AMPLITUDE = 0.5
PERIOD = 1e-6             # 1 MHz: fast enough that the extracted R and C matter
STEP = PERIOD / 400
LOAD = 5e-15              # per output line: about two sg13g2 inputs
SWING_FRACTION = 0.9


@dataclass
class Check:
    combo: dict
    line: str
    want_high: bool
    volts: float

    @property
    def ok(self) -> bool:
        edge = MID + SWING_FRACTION * AMPLITUDE if self.want_high else MID - SWING_FRACTION * AMPLITUDE
        return self.volts >= edge if self.want_high else self.volts <= edge


def instance_line(netlist_ports: list[str], top: str, node_of) -> str:
    return f"Xdut {' '.join(node_of(p) for p in netlist_ports)} {top}"


def dual_line_deck(netlist: Path, top: str, ports: list[str], pairs_in: list, pairs_out: list,
                   table: list, corner: str) -> tuple[str, list]:
    """pairs_in / pairs_out: (true, complement) line names; table: the model's rows."""
    _, vdd, _ = ngspice.corner(corner)
    n = len(table)
    lines = [f"* dual-line logic check of {top}, {corner}", f".include {netlist.resolve()}",
             ngspice.model_lines(corner), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for true, comp in pairs_in:
        for line, sign in ((true, 1), (comp, -1)):
            pts = [(0.0, MID)]
            for k, row in enumerate(table):
                level = 1 if row[true] else -1
                pts += [(k * PERIOD + PERIOD / 2, MID + sign * level * AMPLITUDE), ((k + 1) * PERIOD, MID)]
            pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in pts)
            lines.append(f"V{line} {line} 0 PWL({pwl})")
    for true, comp in pairs_out:
        lines += [f"CL{true} {true} 0 {LOAD}", f"CL{comp} {comp} 0 {LOAD}"]
    known = {"VDD", "VSS"} | {l for p in pairs_in + pairs_out for l in p}
    lines.append(instance_line(ports, top, lambda p: p if p in known else f"float_{p}"))
    checks = []
    for k, row in enumerate(table):
        t = k * PERIOD + PERIOD / 2
        for true, comp in pairs_out:
            for line, high in ((true, row[true] == 1), (comp, row[true] == 0)):
                name = f"v_{line.lower()}_{k}"
                lines.append(f".meas tran {name} FIND v({line}) AT={t:.4e}")
                checks.append((name, Check(dict(row), line, high, float("nan"))))
    lines += [f".tran {STEP:.3e} {n * PERIOD:.4e}", ".end"]
    return "\n".join(lines) + "\n", checks


def run_dual_line(netlist: Path, top: str, ports: list[str], pairs_in, pairs_out, table, corner: str,
                  workdir: Path) -> list:
    deck, checks = dual_line_deck(netlist, top, ports, pairs_in, pairs_out, table, corner)
    values = ngspice.measurements(ngspice.run(deck, workdir, f"logic_{corner}"))
    out = []
    for name, check in checks:
        check.volts = values.get(name, float("nan"))
        out.append(check)
    return out


def run_dc(netlist: Path, top: str, ports: list[str], corner: str, workdir: Path) -> float:
    """Supply current (A) with VDD at the corner's voltage and every other port left open:
    the DC test of a cell with no logic (a tap or fill must draw none)."""
    _, vdd, _ = ngspice.corner(corner)
    lines = [f"* DC test of {top}, {corner}", f".include {netlist.resolve()}", ngspice.model_lines(corner),
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             instance_line(ports, top, lambda p: p if p in ("VDD", "VSS") else f"float_{p}"),
             ".op", ".control", "op", "print -i(VDD)", ".endc", ".end"]
    out = ngspice.run("\n".join(lines) + "\n", workdir, f"dc_{corner}")
    for line in out.splitlines():
        if "i(vdd)" in line.lower() and "=" in line:
            return float(line.split("=")[1])
    raise ngspice.KnurlError(f"ngspice printed no supply current for {top}")
