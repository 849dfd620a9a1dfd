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
    want: str            # high | low | hold (an isolated output, the model's z)
    volts: float
    start: float = float("nan")   # the line at the start of the pulse (for hold)

    @property
    def margin(self) -> float:
        """Fraction of the amplitude on the right side (high/low); for hold, 1 minus how far the
        isolated line moved during the pulse (an off pass gate keeps its charge)."""
        if self.want == "hold":
            return 1 - abs(self.volts - self.start) / AMPLITUDE
        off = (self.volts - MID) / AMPLITUDE
        return off if self.want == "high" else -off

    @property
    def ok(self) -> bool:
        return self.margin >= SWING_FRACTION

    def wanted(self) -> str:
        edge = SWING_FRACTION * AMPLITUDE
        if self.want == "hold":
            return f"within {AMPLITUDE - edge:.3f} V of its {self.start:.3f} V at the pulse start"
        return f">= {MID + edge:.3f} V" if self.want == "high" else f"<= {MID - edge:.3f} V"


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
            value = row[true]
            for line, level in ((true, value), (comp, None if value is None else 1 - value)):
                want = "hold" if level is None else ("high" if level else "low")
                name = f"v_{line.lower()}_{k}"
                lines.append(f".meas tran {name} FIND v({line}) AT={t:.4e}")
                lines.append(f".meas tran s{name} FIND v({line}) AT={k * PERIOD + STEP:.4e}")
                checks.append((name, Check(dict(row), line, want, float("nan"))))
    lines += [f".tran {STEP:.3e} {n * PERIOD:.4e}", ".end"]
    return "\n".join(lines) + "\n", checks


def run_dual_line(netlist: Path, top: str, ports: list[str], pairs_in, pairs_out, table, corner: str,
                  workdir: Path) -> list:
    deck, checks = dual_line_deck(netlist, top, ports, pairs_in, pairs_out, table, corner)
    values = ngspice.measurements(ngspice.run(deck, workdir, f"logic_{corner}"))
    out = []
    for name, check in checks:
        check.volts = values.get(name, float("nan"))
        check.start = values.get("s" + name, float("nan"))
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
