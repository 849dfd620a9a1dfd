"""The logic check on the extracted (R+C) netlist: every input combination, at a corner,
compared to the Verilog model's outputs.

Dual-line cells are driven as the lab text states. Every line rests at MID. One pulse of
PERIOD per input combination, the true line up for a 1 and down for a 0, the complement line
the other way, AMPLITUDE high.

The drive is multi-phase, as adiabatic pass-transistor logic is clocked: every pair has a phase
p = 0 .. N-1 (pins.toml; by default 0 for a command pair and 1 for data, so N = 2). The pulse is
cut into 2N slots of PERIOD / 2N. Phase p ramps up in slot p, holds, and ramps back in slot
2N-1-p: the pulses nest, an earlier phase is up before a later one moves and stays up until it
is back. A pass gate whose control has an earlier phase than the line it passes is set before
that line moves and still set when it is back at MID, so its output follows it both ways. With
N = 2 this is the drive every lab had: commands ramp in the first quarter, hold, and ramp back in
the last; data pulse as a triangle from a quarter to three quarters, peak at the half. The last
phase always peaks at the half, where every phase is up. Clock pairs (role = "clock") are
driven like data of their phase with the value 1 on every pulse: a power clock that a
restored node takes its levels from; they are no input of the model.

Every output pair has a phase q >= 1 too (default 1): the phase at which it becomes valid, the
latest phase of the lines that reach it through a gate's channel. Two checks per output line and
pulse:
- rest, at the start of slot q (phases < q up, the lines of phase q still at MID): the line is
  within (1 - SWING_FRACTION) of the amplitude of MID: outputs carry data, never a control level,
  and no charge is left on them from the pulse before;
- peak, at the half: at least SWING_FRACTION of the amplitude on the right side of MID, or,
  where the model says z (an isolated output), moved less than (1 - SWING_FRACTION) of the
  amplitude since the rest instant.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import devices, ngspice, tools
from ..devices import Drive
from ..errors import KnurlError

# the lv labs' levels; a lab sets its own in pins.toml ([drive] mid / amplitude) and the hv
# family has its own defaults (knurl.devices): they travel in Drive and Check
MID = 0.6
AMPLITUDE = 0.5
PERIOD = 1e-6             # 1 MHz: fast enough that the extracted R and C matter
STEP = PERIOD / 400        # ngspice's print step (.tran TSTEP)
# ngspice's largest time step, as a fraction of one slot (PERIOD / 2N). The lines ramp over one
# slot and hold over the others, and every PWL corner is a breakpoint ngspice lands on: the
# measured instants (a peak at the half, a rest at the start of a slot) are such corners.
# Bounded by STEP, as ngspice bounds it when no maximum is given, every pulse took 400 steps
# however little moved. A tenth of a slot keeps every measured peak and rest of every cell within
# 0.25 % of the amplitude of the STEP-bounded run (lab 11's adder within 0.04 %, in 560 s of one
# core instead of 1,900 s): docs/sim.md; tests/test_1_sim_step.py holds the bound on every landing.
STEPS_PER_SLOT = 10
LOAD = 5e-15              # per output line: about two sg13g2 inputs
SWING_FRACTION = 0.9


@dataclass
class Check:
    combo: dict
    line: str
    want: str            # high | low | hold (an isolated output, the model's z) | rest
    volts: float
    start: float = float("nan")   # the line at the start of the pulse (for hold)
    mid: float = MID
    amplitude: float = AMPLITUDE

    @property
    def margin(self) -> float:
        """Fraction of the amplitude on the right side (high/low); for hold, 1 minus how far the
        isolated line moved during the pulse (an off pass gate keeps its charge)."""
        if self.want == "hold":
            return 1 - abs(self.volts - self.start) / self.amplitude
        if self.want == "rest":
            return 1 - abs(self.volts - self.mid) / self.amplitude
        off = (self.volts - self.mid) / self.amplitude
        return off if self.want == "high" else -off

    @property
    def ok(self) -> bool:
        return self.margin >= SWING_FRACTION

    def wanted(self) -> str:
        edge = SWING_FRACTION * self.amplitude
        if self.want == "hold":
            return f"within {self.amplitude - edge:.3f} V of its {self.start:.3f} V before the data moved"
        if self.want == "rest":
            return f"within {self.amplitude - edge:.3f} V of {self.mid} V before its data moves"
        return f">= {self.mid + edge:.3f} V" if self.want == "high" else f"<= {self.mid - edge:.3f} V"


def instance_line(netlist_ports: list[str], top: str, node_of) -> str:
    return f"Xdut {' '.join(node_of(p) for p in netlist_ports)} {top}"


def slot(n: int, phases: int) -> float:
    """Start of slot n of a pulse (2 * phases slots of PERIOD / 2 * phases each)."""
    return PERIOD * n / (2 * phases)


def pulse_points(levels: list, command: bool = False, phase: int | None = None, phases: int = 2,
                 mid: float = MID, amplitude: float = AMPLITUDE) -> list:
    """PWL points of one line: `levels` is +1 / -1 per pulse (direction away from mid).
    The line moves in `phase` of `phases` (default: 0 for a command, 1 for data, of 2)."""
    p = (0 if command else 1) if phase is None else phase
    if not 0 <= p < phases:
        raise ValueError(f"phase {p} outside 0 .. {phases - 1}")
    up, down = slot(p, phases), slot(2 * phases - p, phases)
    pts = [(0.0, mid)]
    for k, level in enumerate(levels):
        t0, top = k * PERIOD, mid + level * amplitude
        if p > 0:
            pts.append((t0 + up, mid))
        pts.append((t0 + slot(p + 1, phases), top))
        if p < phases - 1:
            pts.append((t0 + slot(2 * phases - p - 1, phases), top))
        pts.append((t0 + down, mid))
        if p > 0:
            pts.append((t0 + PERIOD, mid))
    return pts


def max_step(drive: Drive) -> float:
    """ngspice's largest time step for a drive: STEPS_PER_SLOT steps to a slot at least."""
    return slot(1, drive.count) / STEPS_PER_SLOT


def dual_line_deck(netlist: Path, top: str, ports: list[str], pairs_in: list, pairs_out: list,
                   table: list, corner: str, drive, step_bound: float | None = None) -> tuple[str, list]:
    """pairs_in / pairs_out: (true, complement) line names (pairs_in with the clocks); table:
    the model's rows; drive: a Drive (or, as before phases, the set of command lines);
    step_bound: ngspice's largest time step (default max_step(drive))."""
    if not isinstance(drive, Drive):
        drive = Drive.from_commands(drive)
    n_phases = drive.count
    fam = devices.family(drive.family)
    _, vdd, _ = fam.corner(corner)
    n = len(table)
    lines = [f"* dual-line logic check of {top}, {corner}", f".include {netlist.resolve()}",
             fam.model_lines(corner), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for true, comp in pairs_in:
        for line, sign in ((true, 1), (comp, -1)):
            levels = [sign * (1 if true in drive.clocks or row[true] else -1) for row in table]
            points = pulse_points(levels, phase=drive.phase(true), phases=n_phases,
                                  mid=drive.mid, amplitude=drive.amplitude)
            pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
            lines.append(f"V{line} {line} 0 PWL({pwl})")
    for true, comp in pairs_out:
        lines += [f"CL{true} {true} 0 {LOAD}", f"CL{comp} {comp} 0 {LOAD}"]
    known = {"VDD", "VSS"} | {l for p in pairs_in + pairs_out for l in p}
    lines.append(instance_line(ports, top, lambda p: p if p in known else f"float_{p}"))
    checks = []
    for k, row in enumerate(table):
        t_peak = k * PERIOD + PERIOD / 2
        for true, comp in pairs_out:
            t_rest = k * PERIOD + slot(drive.phase(true), n_phases)
            value = row[true]
            for line, level in ((true, value), (comp, None if value is None else 1 - value)):
                want = "hold" if level is None else ("high" if level else "low")
                name = f"v_{line.lower()}_{k}"
                lines.append(f".meas tran {name} FIND v({line}) AT={t_peak:.4e}")
                lines.append(f".meas tran r{name} FIND v({line}) AT={t_rest:.4e}")
                levels = dict(mid=drive.mid, amplitude=drive.amplitude)
                checks.append((name, Check(dict(row), line, want, float("nan"), **levels)))
                checks.append(("r" + name, Check(dict(row), line, "rest", float("nan"), **levels)))
    # only the output lines are measured: ngspice keeps no other vector (lab 11's 512-pulse deck
    # held 4.4 GB of every node's waveform per corner without this; the solution is the same)
    lines.append(".save " + " ".join(f"v({line})" for pair in pairs_out for line in pair))
    bound = max_step(drive) if step_bound is None else step_bound
    lines += [f".tran {STEP:.3e} {n * PERIOD:.4e} 0 {bound:.4e}", ".end"]
    return "\n".join(lines) + "\n", checks


def deck_timeout(pulses: int) -> int:
    """The hang guard of a deck of `pulses` pulses, by count: ngspice's own watchdog, or a
    minute per pulse for long decks (lab 11's 512 pulses on its extracted 148-transistor adder
    took 12 s a pulse on a loaded machine; docs/watchdogs.md)."""
    return max(tools.WATCHDOG["ngspice"], 60 * pulses)


def run_dual_line(netlist: Path, top: str, ports: list[str], pairs_in, pairs_out, table, corner: str,
                  workdir: Path, drive, step_bound: float | None = None) -> list:
    deck, checks = dual_line_deck(netlist, top, ports, pairs_in, pairs_out, table, corner, drive, step_bound)
    values = ngspice.measurements(ngspice.run(deck, workdir, f"logic_{corner}", timeout=deck_timeout(len(table))))
    out = []
    for name, check in checks:
        check.volts = values.get(name, float("nan"))
        check.start = values.get("r" + name.lstrip("r"), float("nan"))
        out.append(check)
    tools.count("dual-line SIM checks", len(out))
    return out


def run_dc(netlist: Path, top: str, ports: list[str], corner: str, workdir: Path, family: str = "lv") -> float:
    """Supply current (A) with VDD at the corner's voltage and every other port left open:
    the DC test of a cell with no logic (a tap or fill must draw none)."""
    fam = devices.family(family)
    _, vdd, _ = fam.corner(corner)
    lines = [f"* DC test of {top}, {corner}", f".include {netlist.resolve()}", fam.model_lines(corner),
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             instance_line(ports, top, lambda p: p if p in ("VDD", "VSS") else f"float_{p}"),
             ".op", ".control", "op", "print -i(VDD)", ".endc", ".end"]
    out = ngspice.run("\n".join(lines) + "\n", workdir, f"dc_{corner}")
    tools.count("DC SIM checks", 1)
    return supply_current(out, top)


def supply_current(output: str, top: str) -> float:
    """The `-i(VDD) = value` line ngspice's print wrote, read strictly: no such line, two of them
    or a value that is no number is an error naming it, never a current (a zero would pass)."""
    found = [l for l in output.splitlines() if re.match(r"\s*-i\(vdd\)\s*=", l, re.I)]
    if len(found) != 1:
        raise KnurlError(f"ngspice printed {len(found) or 'no'} supply current line{'s' * (len(found) > 1)} for {top}")
    value = found[0].split("=", 1)[1].strip()
    if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value):
        raise KnurlError(f"ngspice printed no number as the supply current of {top}: {found[0].strip()!r}")
    return float(value)
