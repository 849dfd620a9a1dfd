"""Supply-noise report: rail currents of an adiabatic cell beside a restoring cell.

Both cells do the same logic under square drive with the same edges (T/100, see
bench.SQUARE_EDGE_FRACTION) and the same input sequence, one input combination
per period: 00, 01, 10, 11 (bits in the order of the driven pairs / inputs).
 * adiabatic cell: every line rests at the mid level between pulses and swings
   +-0.5 V to its value during the first half period (dual-line, 0.1 .. 1.1 V at tt);
 * restoring cell (default: the kit's sg13g2_xor2_1; a lab names its own in pins.toml,
   `restoring_peer`, e.g. sg13g2_xor2_1 + sg13g2_and2_1 for the Peres half adder): full
   swing 0 .. VDD, returning to 0 between pulses, so both see the same number of edges.
   A dual-line pair beyond the pattern's two (the Peres gate's C) pulses as a 0.
Outputs are open for both. For each rail (VDD, VSS, separate tie ports) we report the
peak current and the charge per period (net, and gross = integral of |i|); the charge
delivered by the input drivers is reported too, since an adiabatic cell is powered
through its inputs rather than its rails.
"""

from __future__ import annotations

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .bench import (
    AMPLITUDE, CORNERS, DEFAULT_WORKDIR, SQUARE_EDGE_FRACTION, DrivenCell, check_cell,
    parse_meas, prepare_workdir, run_ngspice, spice_path, subckt_ports,
)
from .. import pdk
from ..errors import KnurlError

PATTERN = ("00", "01", "10", "11")


@dataclass
class RestoringCell:
    netlist: Path
    subckt: str
    ports: list[str]
    inputs: list[str]              # driven full-swing inputs, in pattern bit order
    vdd: str = "VDD"
    vss: str = "VSS"
    ties: dict[str, str] = field(default_factory=dict)


@dataclass
class RailStats:
    peak: float                    # A, largest |i|
    charge_net: float              # C per period, into the cell (sign: delivered)
    charge_gross: float            # C per period, integral of |i|


@dataclass
class RailReport:
    cell: str
    kind: str                      # "adiabatic" or "restoring"
    rails: dict[str, RailStats]
    seconds: float


def _kit_netlist() -> Path:
    return pdk.stdcell_spice()


def kit_xor2() -> RestoringCell:
    return RestoringCell(_kit_netlist(), "sg13g2_xor2_1", ["X", "A", "B", "VDD", "VSS"], ["A", "B"])


def kit_peer(names: list, workdir: Path) -> RestoringCell:
    """The kit cells `names` (each X A B VDD VSS) on shared inputs A and B, as one subcircuit
    written into workdir: e.g. sg13g2_xor2_1 + sg13g2_and2_1, the restoring half adder that a
    Peres gate with C = 0 is compared with. One name is that kit cell itself."""
    if not names:
        raise KnurlError("no kit cell named for the restoring comparison")
    if len(names) == 1:
        return RestoringCell(_kit_netlist(), names[0], ["X", "A", "B", "VDD", "VSS"], ["A", "B"])
    for name in names:
        got = subckt_ports(_kit_netlist(), name)
        if [p.upper() for p in got] != ["X", "A", "B", "VDD", "VSS"]:
            raise KnurlError(f"kit cell {name} has ports {' '.join(got)}, not X A B VDD VSS")
    outs = [f"X{k}" for k in range(len(names))]
    subckt = "knurl_kit_peer"
    lines = [f"* {' + '.join(names)} on shared inputs (knurl.energy.supply_noise.kit_peer)",
             f".include {spice_path(_kit_netlist())}", f".subckt {subckt} {' '.join(outs)} A B VDD VSS"]
    lines += [f"XK{k} {out} A B VDD VSS {name}" for k, (out, name) in enumerate(zip(outs, names))]
    lines += [f".ends {subckt}", ""]
    path = Path(workdir) / f"{subckt}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return RestoringCell(path, subckt, outs + ["A", "B", "VDD", "VSS"], ["A", "B"])


def _pwl(levels: list[float], rest: float, period: float, edge: float) -> str:
    """Square pulse per period to levels[k] during the first half, rest otherwise."""
    pts = [(0.0, rest)]
    for k, lv in enumerate(levels):
        t0 = k * period
        pts += [(t0 + edge, lv), (t0 + period / 2, lv), (t0 + period / 2 + edge, rest),
                ((k + 1) * period, rest)]
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"


def _deck(subckt: str, netlist: Path, ports: list[str], vdd_port: str, vss_port: str,
          ties: dict[str, str], drives: dict[str, str], corner: str, period: float,
          periods: int, steps: int) -> tuple[str, list[str]]:
    lib, vdd, temp = CORNERS[corner]
    lines = [f"* knurl supply noise: {subckt}", f".lib cornerMOSlv.lib {lib}",
             f".include {spice_path(netlist)}", f".temp {temp:g}",
             # gear: trapezoidal rings on 100 ps edges and the integral of |i| picks it up
             ".option method=gear",
             f"VDDSRC vdd 0 {vdd:g}", "VSSSRC vss 0 0"]
    node_of = {vdd_port.lower(): "vdd", vss_port.lower(): "vss"}
    rails = [("vddsrc", vdd_port, -1), ("vsssrc", vss_port, +1)]
    for k, (port, rail) in enumerate(ties.items()):
        node_of[port.lower()] = f"tie{k}"
        lines.append(f"VTIE{k} {rail.lower()} tie{k} 0")
        rails.append((f"vtie{k}", port, +1 if rail.upper() == "VSS" else -1))
    src = []
    for k, (port, spec) in enumerate(drives.items()):
        node_of[port.lower()] = f"in{k}"
        lines.append(f"VIN{k} in{k} 0 {spec}")
        src.append(f"vin{k}")
    nodes = [node_of.get(p.lower(), f"open{i}") for i, p in enumerate(ports)]
    lines.append(f"XDUT {' '.join(nodes)} {subckt}")
    step = period / steps
    t0, t1 = period, periods * period
    ctl = [".control", f"tran {step:.9g} {t1:.9g} 0 {step:.9g}"]
    names = []
    for vsrc, port, sign in rails:
        n = f"r{len(names)}"
        names.append(port)
        ctl += [f"let {n} = {sign} * i({vsrc})", f"let a{n} = abs({n})"]
        ctl += [f"meas tran pk_{n} max a{n} from={t0:.9g} to={t1:.9g}",
                f"meas tran qn_{n} integ {n} from={t0:.9g} to={t1:.9g}",
                f"meas tran qg_{n} integ a{n} from={t0:.9g} to={t1:.9g}"]
    # Input drivers: current delivered by the sources, summed (|i| for gross and peak).
    n = f"r{len(names)}"
    names.append("inputs (sum)")
    ctl.append(f"let {n} = " + " + ".join(f"(-i({s}))" for s in src))
    ctl.append(f"let a{n} = " + " + ".join(f"abs(i({s}))" for s in src))
    ctl += [f"meas tran pk_{n} max a{n} from={t0:.9g} to={t1:.9g}",
            f"meas tran qn_{n} integ {n} from={t0:.9g} to={t1:.9g}",
            f"meas tran qg_{n} integ a{n} from={t0:.9g} to={t1:.9g}", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", names


def _simulate(name, kind, deck_text, names, workdir, periods, t_stop, progress) -> RailReport:
    start = time.monotonic()
    folder = prepare_workdir(workdir / name)
    deck = folder / "rails.cir"
    deck.write_text(deck_text)
    meas = parse_meas(run_ngspice(deck, progress, name, t_stop))
    n_per = periods - 1
    rails = {}
    for k, port in enumerate(names):
        try:
            rails[port] = RailStats(meas[f"pk_r{k}"], meas[f"qn_r{k}"] / n_per,
                                    meas[f"qg_r{k}"] / n_per)
        except KeyError:
            raise KnurlError(f"ngspice printed no rail measurement for {port} (see {deck.with_suffix('.log')})")
    return RailReport(name, kind, rails, time.monotonic() - start)


def supply_noise(cell: DrivenCell, restoring: RestoringCell | None = None, freq: float = 200.0,
                 corner: str = "tt", workdir: Path = DEFAULT_WORKDIR, steps_per_cycle: int = 20000,
                 progress: Callable[[str], None] = print,
                 restoring_edge: float | None = None) -> tuple[RailReport, RailReport]:
    """Adiabatic `cell` and restoring comparison cell, same logic, side by side.

    restoring_edge: the restoring cell's input edge in seconds; None gives it the same
    T/100 edges as the adiabatic cell, whose slow ramps make a CMOS gate crowbar (the
    short-circuit charge then dominates its rails); pass e.g. 100e-12 for logic-like edges.
    """
    if corner not in CORNERS:
        raise KnurlError(f"unknown corner {corner!r}; choose one of {', '.join(CORNERS)}")
    if not (freq > 0 and math.isfinite(freq)):
        raise KnurlError(f"frequency must be a positive number, not {freq}")
    restoring = restoring or kit_xor2()
    check_cell(cell)
    got = subckt_ports(Path(restoring.netlist), restoring.subckt)
    if [p.lower() for p in got] != [p.lower() for p in restoring.ports]:
        raise KnurlError(f"{restoring.subckt} ports are {' '.join(got)}, not {' '.join(restoring.ports)}")
    if len(restoring.inputs) != len(PATTERN[0]) or len(cell.pairs) < len(PATTERN[0]):
        raise KnurlError(f"supply noise compares {len(PATTERN[0])}-input logic; "
                         f"got {len(cell.pairs)} pairs and {len(restoring.inputs)} inputs")
    _, vdd, _ = CORNERS[corner]
    v_mid, period = vdd / 2, 1 / freq
    edge = SQUARE_EDGE_FRACTION * period
    edge_r = edge if restoring_edge is None else restoring_edge
    if not 0 < edge_r < period / 4:
        raise KnurlError(f"restoring edge must be between 0 and T/4, not {edge_r}")
    seq = [PATTERN[-1], *PATTERN]             # one start-up period, then the four combinations
    periods = len(seq)
    drives_a = adiabatic_drives(cell.pairs, seq, v_mid, period, edge)
    drives_r = {}
    for j, name in enumerate(restoring.inputs):
        drives_r[name] = _pwl([vdd * int(s[j]) for s in seq], 0.0, period, edge_r)
    deck_a, names_a = _deck(cell.subckt, cell.netlist, cell.ports, cell.vdd, cell.vss, cell.ties,
                            drives_a, corner, period, periods, steps_per_cycle)
    deck_r, names_r = _deck(restoring.subckt, restoring.netlist, restoring.ports, restoring.vdd,
                            restoring.vss, restoring.ties, drives_r, corner, period, periods,
                            steps_per_cycle)
    workdir = Path(workdir) / f"supply_{freq:g}Hz_{corner}"
    progress(f"supply noise {cell.subckt} vs {restoring.subckt}, square {freq:g} Hz {corner}, "
             f"{periods} periods x {steps_per_cycle} steps")
    with ThreadPoolExecutor(2) as ex:
        fa = ex.submit(_simulate, cell.subckt, "adiabatic", deck_a, names_a, workdir, periods,
                       periods * period, progress)
        fr = ex.submit(_simulate, restoring.subckt, "restoring", deck_r, names_r, workdir, periods,
                       periods * period, progress)
        return fa.result(), fr.result()


def adiabatic_drives(pairs: list, seq: list, v_mid: float, period: float, edge: float) -> dict:
    """Sources of the dual-line pairs: the first pairs take the pattern's bits; a pair beyond
    them (a Peres gate's C, held at 0 to make it a half adder) pulses as a 0 every period."""
    out = {}
    for j, (true, comp) in enumerate(pairs):
        bits = [int(s[j]) if j < len(s) else 0 for s in seq]
        out[true] = _pwl([v_mid + AMPLITUDE * (1 if b else -1) for b in bits], v_mid, period, edge)
        out[comp] = _pwl([v_mid - AMPLITUDE * (1 if b else -1) for b in bits], v_mid, period, edge)
    return out


def format_rails(reports: tuple[RailReport, RailReport]) -> str:
    head = f"{'cell':16} {'kind':10} {'rail':14} {'peak/A':>11} {'Q net/C':>11} {'Q |i|/C':>11}"
    out = [head, "-" * len(head)]
    for rep in reports:
        for rail, s in rep.rails.items():
            out.append(f"{rep.cell:16} {rep.kind:10} {rail:14} {s.peak:11.3e} "
                       f"{s.charge_net:11.3e} {s.charge_gross:11.3e}")
    out.append("(per period of one input combination, averaged over 00, 01, 10, 11; "
               "VDD and inputs: delivered into the cell; VSS: out of the cell)")
    return "\n".join(out)
