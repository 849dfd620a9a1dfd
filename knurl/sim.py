"""The logic check on the extracted (R+C) netlist: every input combination, at a corner,
compared to the Verilog model's outputs.

Dual-line cells are driven as the lab text states. Every line rests at MID. One pulse of
PERIOD per input combination, the true line up for a 1 and down for a 0, the complement line
the other way, AMPLITUDE high:
- command lines (the pass gates' controls) ramp in the first quarter, hold, and ramp back in
  the last quarter, so the gates are set before the data moves and stay set until it is back;
- data lines pulse as a triangle inside the hold: from a quarter to three quarters, peak at half.
Two checks per output line and pulse:
- rest, at the quarter (commands set, data still at MID): the line is within (1 -
  SWING_FRACTION) of the amplitude of MID: outputs carry data, never a command level;
- peak, at the half: at least SWING_FRACTION of the amplitude on the right side of MID, or,
  where the model says z (an isolated output), moved less than (1 - SWING_FRACTION) of the
  amplitude since the rest instant.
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
    want: str            # high | low | hold (an isolated output, the model's z) | rest
    volts: float
    start: float = float("nan")   # the line at the start of the pulse (for hold)

    @property
    def margin(self) -> float:
        """Fraction of the amplitude on the right side (high/low); for hold, 1 minus how far the
        isolated line moved during the pulse (an off pass gate keeps its charge)."""
        if self.want == "hold":
            return 1 - abs(self.volts - self.start) / AMPLITUDE
        if self.want == "rest":
            return 1 - abs(self.volts - MID) / AMPLITUDE
        off = (self.volts - MID) / AMPLITUDE
        return off if self.want == "high" else -off

    @property
    def ok(self) -> bool:
        return self.margin >= SWING_FRACTION

    def wanted(self) -> str:
        edge = SWING_FRACTION * AMPLITUDE
        if self.want == "hold":
            return f"within {AMPLITUDE - edge:.3f} V of its {self.start:.3f} V before the data moved"
        if self.want == "rest":
            return f"within {AMPLITUDE - edge:.3f} V of {MID} V while only the commands are up"
        return f">= {MID + edge:.3f} V" if self.want == "high" else f"<= {MID - edge:.3f} V"


def instance_line(netlist_ports: list[str], top: str, node_of) -> str:
    return f"Xdut {' '.join(node_of(p) for p in netlist_ports)} {top}"


def pulse_points(levels: list, command: bool) -> list:
    """PWL points of one line: `levels` is +1 / -1 per pulse (direction away from MID)."""
    pts = [(0.0, MID)]
    for k, level in enumerate(levels):
        t0, top = k * PERIOD, MID + level * AMPLITUDE
        if command:
            pts += [(t0 + PERIOD / 4, top), (t0 + 3 * PERIOD / 4, top), (t0 + PERIOD, MID)]
        else:
            pts += [(t0 + PERIOD / 4, MID), (t0 + PERIOD / 2, top), (t0 + 3 * PERIOD / 4, MID), (t0 + PERIOD, MID)]
    return pts


def dual_line_deck(netlist: Path, top: str, ports: list[str], pairs_in: list, pairs_out: list,
                   table: list, corner: str, commands: set) -> tuple[str, list]:
    """pairs_in / pairs_out: (true, complement) line names; table: the model's rows;
    commands: the true-line names of the command pairs."""
    _, vdd, _ = ngspice.corner(corner)
    n = len(table)
    lines = [f"* dual-line logic check of {top}, {corner}", f".include {netlist.resolve()}",
             ngspice.model_lines(corner), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for true, comp in pairs_in:
        for line, sign in ((true, 1), (comp, -1)):
            levels = [sign * (1 if row[true] else -1) for row in table]
            pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in pulse_points(levels, true in commands))
            lines.append(f"V{line} {line} 0 PWL({pwl})")
    for true, comp in pairs_out:
        lines += [f"CL{true} {true} 0 {LOAD}", f"CL{comp} {comp} 0 {LOAD}"]
    known = {"VDD", "VSS"} | {l for p in pairs_in + pairs_out for l in p}
    lines.append(instance_line(ports, top, lambda p: p if p in known else f"float_{p}"))
    checks = []
    for k, row in enumerate(table):
        t_rest, t_peak = k * PERIOD + PERIOD / 4, k * PERIOD + PERIOD / 2
        for true, comp in pairs_out:
            value = row[true]
            for line, level in ((true, value), (comp, None if value is None else 1 - value)):
                want = "hold" if level is None else ("high" if level else "low")
                name = f"v_{line.lower()}_{k}"
                lines.append(f".meas tran {name} FIND v({line}) AT={t_peak:.4e}")
                lines.append(f".meas tran r{name} FIND v({line}) AT={t_rest:.4e}")
                checks.append((name, Check(dict(row), line, want, float("nan"))))
                checks.append(("r" + name, Check(dict(row), line, "rest", float("nan"))))
    lines += [f".tran {STEP:.3e} {n * PERIOD:.4e}", ".end"]
    return "\n".join(lines) + "\n", checks


def run_dual_line(netlist: Path, top: str, ports: list[str], pairs_in, pairs_out, table, corner: str,
                  workdir: Path, commands: set) -> list:
    deck, checks = dual_line_deck(netlist, top, ports, pairs_in, pairs_out, table, corner, commands)
    values = ngspice.measurements(ngspice.run(deck, workdir, f"logic_{corner}"))
    out = []
    for name, check in checks:
        check.volts = values.get(name, float("nan"))
        check.start = values.get("r" + name.lstrip("r"), float("nan"))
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
