"""The adiabatic energy bench of 'Energy Consumption by Reversible Circuits in the 130 nm and
65 nm nodes' (the 130 nm study below), rebuilt in ngspice.

Per line of the measured pair: source V1 -> load resistor R_L -> node V2, the probe
(R_p || C_p) from V2 to the mid level, then a 0 V sense source into the cell input so
ngspice can integrate the true DUT terminal power. Other driven pairs get ideal
sources with the same waveform and the same logic value. Outputs stay open (the
document measures open-output circuits). The energy is then de-embedded from the
sampled V1 and V2 alone (knurl.energy.deembed) and compared with ngspice's own integral.
"""

from __future__ import annotations

import csv
import math
import re
import shutil
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np

from .. import devices, pdk, tools
from ..errors import KnurlError
from ..ngspice import write_spiceinit
from ..paths import ROOT
from .deembed import BenchValues, Deembedded, EnergySplit, deembed

DEFAULT_WORKDIR = ROOT / "build" / "energy"
DEFAULT_REFERENCE = ROOT / "tests" / "fixtures" / "energy_130nm_65nm.csv"

AMPLITUDE = 0.5          # V excursion from the mid level (the 130 nm study: Vg = 500 mV)
SQUARE_EDGE_FRACTION = 0.01   # square drive: linear edges of T/100 each
# sine-segment drive: a triangle whose corners are sine segments, each a quarter of a half period
CORNER_FRACTION = 0.25
SEGMENT_POINTS = 400          # PWL points per period for the sine-segment drive
SHAPES = ("triangle", "sine-segment", "square", "sine")

# Corner -> (mos lib section, supply V, temperature C). Temperatures follow the kit's
# Liberty naming: typ_1p20V_25C, slow_1p08V_125C.
CORNERS = {"tt": ("mos_tt", 1.20, 25.0), "ss": ("mos_ss", 1.08, 125.0)}

# Pass mark, justified in docs/energy.md. Recovered energy can be ~1e-19 J, so it is
# judged in absolute terms (against the injected energy), never relatively.
NET_TOL = 0.01            # relative, net energy per cycle
INJECTED_TOL = 0.02       # relative, injected energy per cycle
RECOVERED_TOL = 0.01      # absolute, as a fraction of the injected energy
RATIO_TOL_POINTS = 1.0    # absolute, percentage points of the recovered ratio

LOGICS = ("1", "0")       # measured pair: "1" true line up / complement down; "0" reversed


@dataclass
class DrivenCell:
    netlist: Path                      # SPICE file holding the .subckt (may hold many)
    subckt: str                        # e.g. "knurl_feynman"
    ports: list[str]                   # subckt port order
    pairs: list[tuple[str, str]]       # driven (true, complement) line pairs
    measured: tuple[str, str]          # the pair measured through the bench
    vdd: str = "VDD"                   # supply port names (tied to the rails)
    vss: str = "VSS"
    # Extra tie ports (wells, substrate) -> "VDD" or "VSS"; each gets its own 0 V
    # sense source so its current is reported apart from the rail.
    ties: dict[str, str] = field(default_factory=dict)
    # device family (knurl.devices: models, corners) and pulse height; None: AMPLITUDE
    family: str = "lv"
    amplitude: float | None = None

    @property
    def corners(self) -> dict:
        return CORNERS if self.family == "lv" else devices.family(self.family).corners

    @property
    def model_lib(self) -> str:
        return devices.family(self.family).model_lib

    @property
    def pulse(self) -> float:
        return AMPLITUDE if self.amplitude is None else self.amplitude


@dataclass
class LineEnergy:
    line: str
    extracted: Deembedded
    ngspice_ground: EnergySplit        # integral of v(V2) * i(sense)
    ngspice_mid: EnergySplit           # integral of (v(V2) - Vmid) * i(sense)
    t_raw: np.ndarray                  # ngspice timepoints, as sampled
    v1_raw: np.ndarray
    v2_raw: np.ndarray
    i_raw: np.ndarray                  # true DUT current through the sense source (plot only)


@dataclass
class LogicRun:
    logic: str
    lines: dict[str, LineEnergy]
    rail_charge: dict[str, float]      # coulomb per cycle, into the cell (VDD) / out (VSS)
    seconds: float


@dataclass
class EnergyResult:
    cell: str
    freq: float
    shape: str
    corner: str
    r_load: float
    noise_uv: float
    cycles: int
    steps_per_cycle: int
    v_mid: float
    runs: dict[str, LogicRun]
    seconds: float

    def total(self, reference: str, source: str) -> EnergySplit:
        """The 130 nm study, eq. 8/9: sum over both logic values and both lines of the pair.

        reference: "ground" or "mid"; source: "extracted" or "ngspice".
        """
        inj = rec = 0.0
        for run in self.runs.values():
            for le in run.lines.values():
                s = _pick(le, reference, source)
                inj += s.injected
                rec += s.recovered
        return EnergySplit(inj, rec)

    def errors(self, reference: str = "ground") -> dict[str, float]:
        """The extraction's error on each term of the pass mark. A term of the extraction that is
        no number is NaN here, and NaN is beyond every mark; ngspice's own energies must be
        numbers, its injected and net energy not zero, or no error is defined: an error."""
        ext, ref = self.total(reference, "extracted"), self.total(reference, "ngspice")
        if not (math.isfinite(ref.injected) and math.isfinite(ref.recovered) and ref.injected > 0 and ref.net != 0):
            raise KnurlError(f"{self.cell}: ngspice's {reference}-reference energy (injected {ref.injected:.4g} J, "
                             f"recovered {ref.recovered:.4g} J per cycle) gives no relative error: no verdict")
        return {
            "net_rel": (ext.net - ref.net) / abs(ref.net),
            "injected_rel": (ext.injected - ref.injected) / ref.injected,
            "recovered_of_injected": (ext.recovered - ref.recovered) / ref.injected,
            "ratio_points": 100.0 * (ext.ratio - ref.ratio),
        }

    def failures(self, reference: str = "ground") -> list[str]:
        """Empty when the extraction meets the pass mark; else one line per term beyond its mark.
        The injected and ratio terms never fail alone: within the net and recovered marks, the
        injected energy is within 2 % and the ratio within 1 point (docs/energy.md); they name
        which part of the split is off (tests/test_6_energy.py: each term just past its mark)."""
        e = self.errors(reference)
        limits = {
            "net_rel": NET_TOL, "injected_rel": INJECTED_TOL,
            "recovered_of_injected": RECOVERED_TOL, "ratio_points": RATIO_TOL_POINTS,
        }
        return [f"{reference} {k} {e[k]:+.3g} beyond {v:g}" for k, v in limits.items()
                if not abs(e[k]) <= v]


def _pick(le: LineEnergy, reference: str, source: str) -> EnergySplit:
    if reference not in ("ground", "mid") or source not in ("extracted", "ngspice"):
        raise KnurlError(f"unknown reference/source {reference}/{source}")
    if source == "extracted":
        return le.extracted.ground_ref if reference == "ground" else le.extracted.mid_ref
    return le.ngspice_ground if reference == "ground" else le.ngspice_mid


# ---------------------------------------------------------------- netlist checks

def _spice_lines(text: str) -> list[str]:
    """Join '+' continuation lines, drop comments."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    """Port list of `subckt` as written in `netlist`; KnurlError when absent."""
    if not netlist.is_file():
        raise KnurlError(f"netlist not found: {netlist}")
    for line in _spice_lines(netlist.read_text(errors="replace")):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == subckt.lower():
            return [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    raise KnurlError(f"no .subckt {subckt} in {netlist}")


def check_cell(cell: DrivenCell) -> None:
    ports = subckt_ports(Path(cell.netlist), cell.subckt)
    if [p.lower() for p in ports] != [p.lower() for p in cell.ports]:
        raise KnurlError(f"{cell.subckt} ports are {' '.join(ports)}, not {' '.join(cell.ports)}")
    known = {p.lower() for p in cell.ports}
    used = [l for pair in cell.pairs for l in pair] + [cell.vdd, cell.vss, *cell.ties]
    missing = [p for p in used if p.lower() not in known]
    if missing:
        raise KnurlError(f"{cell.subckt} has no port {', '.join(missing)}")
    if tuple(cell.measured) not in [tuple(p) for p in cell.pairs]:
        raise KnurlError(f"measured pair {cell.measured} is not among the driven pairs")
    bad = [k for k, v in cell.ties.items() if v.upper() not in ("VDD", "VSS")]
    if bad:
        raise KnurlError(f"tie ports must go to VDD or VSS: {', '.join(bad)}")
    if len({p.lower() for p in used}) != len(used):
        raise KnurlError("a port is used twice among pairs, supplies and ties")


# ---------------------------------------------------------------- waveforms

def source_spec(shape: str, sign: int, v_mid: float, period: float, amplitude: float = AMPLITUDE) -> str:
    """ngspice independent-source value for one line; sign +1 goes up, -1 goes down.

    triangle: up for T/2, down for T/2 (the 130 nm study's adiabatic pulse).
    square:   linear edges of T/100, flat top of T/2 - T/100 (edges start at 0 and T/2).
    sine:     raised cosine, v_mid + sign*A*(1 - cos(2 pi f t))/2, same peak as the others.
    sine-segment: the triangle with its three corners (start, peak, end) replaced by sine
              segments (sine_segment), so the slope never jumps; same peak and period.
    """
    top = v_mid + sign * amplitude
    if shape == "triangle":
        return f"PWL(0 {v_mid} {period / 2:.9g} {top} {period:.9g} {v_mid}) r=0"
    if shape == "square":
        edge = SQUARE_EDGE_FRACTION * period
        return (f"PULSE({v_mid} {top} 0 {edge:.9g} {edge:.9g} "
                f"{period / 2 - edge:.9g} {period:.9g})")
    if shape == "sine":
        half = sign * amplitude / 2
        return f"SIN({v_mid + half} {half} {1 / period:.9g} 0 0 270)"
    if shape == "sine-segment":
        t = np.linspace(0.0, period, SEGMENT_POINTS + 1)
        v = v_mid + sign * amplitude * sine_segment(t / period)
        return "PWL(" + " ".join(f"{a:.9g} {b:.6f}" for a, b in zip(t, v)) + ") r=0"
    raise KnurlError(f"unknown shape {shape!r}; choose one of {', '.join(SHAPES)}")


def sine_segment(x):
    """The sine-segment pulse, 0 .. 1 .. 0 over one period (x = t / T in [0, 1]). Its slope is
    that of a triangle, except over CORNER_FRACTION of each half period at a corner, where it
    follows a quarter sine from 0 to full slope (or back), so the line's current has no step.
    The slope is raised to keep the peak at 1."""
    x = np.asarray(x, dtype=float)
    c = CORNER_FRACTION
    u = np.where(x <= 0.5, x, 1.0 - x) * 2.0          # 0 .. 1 over a half period, mirrored
    # the rise over a half period: integral of a slope profile 0 -> s (sine), s, s -> 0 (cosine)
    s = 1.0 / (1.0 - 2.0 * c + 4.0 * c / np.pi)
    k = np.pi / (2.0 * c)
    head = s * (1.0 - np.cos(k * np.minimum(u, c))) / k
    body = s * np.clip(u - c, 0.0, 1.0 - 2.0 * c)
    tail = s * np.sin(k * np.clip(u - (1.0 - c), 0.0, c)) / k
    return head + body + tail


# ---------------------------------------------------------------- ngspice plumbing

def prepare_workdir(workdir: Path) -> Path:
    """Make the folder and put the kit's .spiceinit beside the deck (run-time copy)."""
    if shutil.which("ngspice") is None:
        raise KnurlError("ngspice not found on PATH")
    write_spiceinit(workdir)
    return workdir


def run_ngspice(deck: Path, progress: Callable[[str], None] | None = None,
                label: str = "", t_stop: float = 0.0, every: float = 10.0) -> str:
    """Run a batch deck in its folder; return stdout. Prints progress on long runs."""
    log = deck.with_suffix(".log")
    # a run of minutes to half an hour (a square drive): it reports progress instead of having
    # a watchdog, and holds one of the process's cores as every tool run does (knurl.tools)
    with open(log, "w") as err, tools.slot():
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=subprocess.PIPE, stderr=err, text=True,
                                env=pdk.tool_env())
        out_chunks: list[str] = []
        start = time.monotonic()
        # Read stdout in a thread so a long run can report how far it got.
        with ThreadPoolExecutor(1) as ex:
            fut = ex.submit(proc.stdout.read)
            while True:
                try:
                    out_chunks.append(fut.result(timeout=every))
                    break
                except TimeoutError:
                    if progress:
                        done = _last_reference_time(log)
                        pct = f"{100 * done / t_stop:.0f}% of " if t_stop and done else ""
                        progress(f"  {label}: {pct}simulated time, {time.monotonic() - start:.0f} s")
        proc.wait()
    out = "".join(out_chunks)
    if proc.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise KnurlError(f"ngspice failed on {deck} (exit {proc.returncode}): {' | '.join(tail)}")
    return out


def _last_reference_time(log: Path) -> float:
    try:
        text = log.read_text(errors="replace")[-400:]
    except OSError:
        return 0.0
    hits = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", text)
    return float(hits[-1]) if hits else 0.0


def parse_meas(stdout: str) -> dict[str, float]:
    """`name = value` lines that ngspice's meas prints."""
    vals = {}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", stdout, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def read_wrdata(path: Path, n_vectors: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """wrdata writes (time, value) column pairs per vector; same time axis for all."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * n_vectors:
        raise KnurlError(f"unexpected wrdata layout in {path}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(n_vectors)]


def spice_path(p: Path) -> str:
    s = str(Path(p).resolve())
    if '"' in s:
        raise KnurlError(f"netlist path cannot hold a double quote: {s}")
    return f'"{s}"'


# ---------------------------------------------------------------- the deck

def build_deck(cell: DrivenCell, logic: str, shape: str, corner: str, freq: float,
               r_load: float, cycles: int, steps_per_cycle: int) -> tuple[str, list[str]]:
    """Deck text and the names of the benched lines (true, complement)."""
    lib, vdd, temp = cell.corners[corner]
    v_mid = vdd / 2
    period = 1.0 / freq
    bench = BenchValues(r_load=r_load, v_mid=v_mid)
    true_up = 1 if logic == "1" else -1
    # Node names are generated, never taken from port names, so odd characters in an
    # extracted netlist's ports cannot break the deck.
    node_of: dict[str, str] = {}
    lines = [f"* knurl energy bench: {cell.subckt} logic {logic} {shape} {freq:g} Hz {corner}",
             f".lib {cell.model_lib} {lib}",
             f".include {spice_path(cell.netlist)}",
             f".temp {temp:g}",
             f"VDDSRC vdd 0 {vdd:g}",
             "VSSSRC vss 0 0",
             f"VMIDSRC mid 0 {v_mid:g}"]
    node_of[cell.vdd.lower()] = "vdd"
    node_of[cell.vss.lower()] = "vss"
    for k, (port, rail) in enumerate(cell.ties.items()):
        node_of[port.lower()] = f"tie{k}"
        lines.append(f"VTIE{k} {rail.lower()} tie{k} 0")
    benched = []
    for j, pair in enumerate(cell.pairs):
        measured = tuple(pair) == tuple(cell.measured)
        for side, port in enumerate(pair):
            sign = true_up if side == 0 else -true_up
            spec = source_spec(shape, sign, v_mid, period, cell.pulse)
            n = f"l{j}_{side}"
            if measured:
                benched.append(n)
                lines += [f"V1_{n} {n}_v1 0 {spec}",
                          f"RL_{n} {n}_v1 {n}_v2 {r_load:g}",
                          f"RP_{n} {n}_v2 mid {bench.r_probe:g}",
                          f"CP_{n} {n}_v2 mid {bench.c_probe:g}",
                          f"VS_{n} {n}_v2 {n}_in 0"]
                node_of[port.lower()] = f"{n}_in"
            else:
                lines.append(f"VI_{n} {n}_in 0 {spec}")
                node_of[port.lower()] = f"{n}_in"
    nodes = [node_of.get(p.lower(), f"open{i}") for i, p in enumerate(cell.ports)]
    lines.append(f"XDUT {' '.join(nodes)} {cell.subckt}")

    step = period / steps_per_cycle
    t0, t1 = period, cycles * period   # whole cycles after one start-up cycle
    ctl = [".control", f"tran {step:.9g} {t1:.9g} 0 {step:.9g}"]
    vecs = []
    for n in benched:
        ctl += [f"let pg_{n} = v({n}_v2) * i(vs_{n})",
                f"let pm_{n} = (v({n}_v2) - {v_mid:g}) * i(vs_{n})",
                f"let pgp_{n} = pg_{n} * (pg_{n} gt 0)",
                f"let pmp_{n} = pm_{n} * (pm_{n} gt 0)"]
        for q in ("pg", "pm", "pgp", "pmp"):
            ctl.append(f"meas tran e{q}_{n} integ {q}_{n} from={t0:.9g} to={t1:.9g}")
        vecs += [f"v({n}_v1)", f"v({n}_v2)", f"i(vs_{n})"]
    ctl += [f"meas tran q_vdd integ i(vddsrc) from={t0:.9g} to={t1:.9g}",
            f"meas tran q_vss integ i(vsssrc) from={t0:.9g} to={t1:.9g}"]
    for k in range(len(cell.ties)):
        ctl.append(f"meas tran q_tie{k} integ i(vtie{k}) from={t0:.9g} to={t1:.9g}")
    ctl += [f"wrdata waves.dat {' '.join(vecs)}", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", benched


# ---------------------------------------------------------------- one run

def _run_logic(cell, logic, shape, corner, freq, r_load, noise_uv, cycles, steps,
               workdir: Path, progress) -> LogicRun:
    start = time.monotonic()
    folder = prepare_workdir(workdir / f"logic{logic}")
    deck_text, benched = build_deck(cell, logic, shape, corner, freq, r_load, cycles, steps)
    deck = folder / "bench.cir"
    deck.write_text(deck_text)
    out = run_ngspice(deck, progress, f"logic {logic}", cycles / freq)
    meas = parse_meas(out)
    t, vecs = read_wrdata(folder / "waves.dat", 3 * len(benched))
    v_mid = cell.corners[corner][1] / 2
    bench = BenchValues(r_load=r_load, v_mid=v_mid)
    n_cyc = cycles - 1
    names = [p for p in cell.measured]
    lines = {}
    for k, n in enumerate(benched):
        try:
            eg, em = meas[f"epg_{n}"], meas[f"epm_{n}"]
            egp, emp = meas[f"epgp_{n}"], meas[f"epmp_{n}"]
        except KeyError as exc:
            raise KnurlError(f"ngspice printed no measurement {exc} (see {deck.with_suffix('.log')})")
        v1, v2, i_s = vecs[3 * k: 3 * k + 3]
        ext = deembed(t, v1, v2, 1 / freq, cycles, bench, samples_per_cycle=steps,
                      noise_uv=noise_uv, seed=1 + k + 2 * LOGICS.index(logic))
        lines[names[k]] = LineEnergy(
            line=names[k], extracted=ext,
            ngspice_ground=EnergySplit(egp / n_cyc, (egp - eg) / n_cyc),
            ngspice_mid=EnergySplit(emp / n_cyc, (emp - em) / n_cyc),
            t_raw=t, v1_raw=v1, v2_raw=v2, i_raw=i_s)
    rails = {cell.vdd: -meas.get("q_vdd", math.nan) / n_cyc,
             cell.vss: meas.get("q_vss", math.nan) / n_cyc}
    for k, port in enumerate(cell.ties):
        rails[port] = meas.get(f"q_tie{k}", math.nan) / n_cyc
    return LogicRun(logic, lines, rails, time.monotonic() - start)


def run_energy(cell: DrivenCell, freq: float, shape: str = "triangle", corner: str = "tt",
               workdir: Path = DEFAULT_WORKDIR, r_load: float = 330e3, noise_uv: float = 0.0,
               cycles: int = 3, steps_per_cycle: int = 20000,
               progress: Callable[[str], None] = print) -> EnergyResult:
    """Run logic "1" and "0" benches (in parallel) and de-embed the measured pair."""
    if shape not in SHAPES:
        raise KnurlError(f"unknown shape {shape!r}; choose one of {', '.join(SHAPES)}")
    if corner not in cell.corners:
        raise KnurlError(f"unknown corner {corner!r}; choose one of {', '.join(cell.corners)}")
    if not (freq > 0 and math.isfinite(freq)):
        raise KnurlError(f"frequency must be a positive number, not {freq}")
    if r_load <= 0 or noise_uv < 0:
        raise KnurlError("r_load must be > 0 and noise_uv >= 0")
    if cycles < 2 or steps_per_cycle < 100:
        raise KnurlError("need cycles >= 2 (one is start-up) and steps_per_cycle >= 100")
    check_cell(cell)
    start = time.monotonic()
    workdir = Path(workdir) / f"{cell.subckt}_{shape}_{freq:g}Hz_{corner}"
    progress(f"energy bench {cell.subckt} {shape} {freq:g} Hz {corner}: "
             f"{cycles} cycles x {steps_per_cycle} steps, logic 1 and 0 in {workdir}")
    with ThreadPoolExecutor(2) as ex:
        futs = {lg: ex.submit(_run_logic, cell, lg, shape, corner, freq, r_load, noise_uv,
                              cycles, steps_per_cycle, workdir, progress) for lg in LOGICS}
        runs = {lg: f.result() for lg, f in futs.items()}
    return EnergyResult(cell.subckt, freq, shape, corner, r_load, noise_uv, cycles,
                        steps_per_cycle, cell.corners[corner][1] / 2, runs,
                        time.monotonic() - start)


def reextract(result: EnergyResult, noise_uv: float | None = None,
              smooth_window: int = 11, extract=deembed) -> EnergyResult:
    """The same waveforms de-embedded again with other settings (no new simulation); `extract`
    is the de-embedding function (a test passes a copy of it with a planted bug)."""
    bench = BenchValues(r_load=result.r_load, v_mid=result.v_mid)
    noise = result.noise_uv if noise_uv is None else noise_uv
    runs = {}
    for lg, run in result.runs.items():
        lines = {}
        for k, (name, le) in enumerate(run.lines.items()):
            ext = extract(le.t_raw, le.v1_raw, le.v2_raw, 1 / result.freq, result.cycles, bench,
                          samples_per_cycle=result.steps_per_cycle, smooth_window=smooth_window,
                          noise_uv=noise, seed=1 + k + 2 * LOGICS.index(lg))
            lines[name] = replace(le, extracted=ext)
        runs[lg] = replace(run, lines=lines)
    return replace(result, runs=runs, noise_uv=noise)


# ---------------------------------------------------------------- reference data, table

@dataclass
class ReferenceRow:
    node_nm: int
    circuit: str
    freq_hz: float | None
    logic: str
    quantity: str
    value: float
    unit: str
    source: str


def load_reference(path: Path = DEFAULT_REFERENCE) -> list[ReferenceRow]:
    """The 130 nm study's figures ('#' lines are the header comment naming the source)."""
    if not Path(path).is_file():
        raise KnurlError(f"reference data not found: {path}")
    with open(path, newline="") as f:
        rows = [r for r in csv.DictReader(line for line in f if not line.startswith("#"))]
    try:
        return [ReferenceRow(int(r["node_nm"]), r["circuit"],
                             float(r["freq_hz"]) if r["freq_hz"] else None, r["logic"],
                             r["quantity"], float(r["value"]), r["unit"], r["source"])
                for r in rows]
    except (KeyError, ValueError) as exc:
        raise KnurlError(f"bad reference row in {path}: {exc}")


def _fj(x: float) -> str:
    return f"{x * 1e15:10.4g}"


def format_table(results: list[EnergyResult], reference_rows: list[ReferenceRow]) -> str:
    """Our figures per run and reference, then the 130 nm study's figures (comparison only)."""
    head = (f"{'f/Hz':>6} {'shape':12} {'corner':6} {'ref':6} {'inj/fJ':>10} {'rec/fJ':>10} "
            f"{'net/fJ':>10} {'ratio%':>7} {'d_net%':>8} {'d_inj%':>8} {'d_rec/inj%':>10} pass")
    out = [head, "-" * len(head)]
    for r in results:
        for ref in ("ground", "mid"):
            e, err = r.total(ref, "extracted"), r.errors(ref)
            ok = "yes" if not r.failures(ref) else "NO"
            out.append(f"{r.freq:6g} {r.shape:12} {r.corner:6} {ref:6} {_fj(e.injected)} "
                       f"{_fj(e.recovered)} {_fj(e.net)} {100 * e.ratio:7.2f} "
                       f"{100 * err['net_rel']:+8.3f} {100 * err['injected_rel']:+8.3f} "
                       f"{100 * err['recovered_of_injected']:+10.3f} {ok}")
    out.append("(sum of logic 1 and 0, both lines of the measured pair, per cycle; d_* = extraction "
               "vs ngspice integral; ground ref = V2*i, mid ref = (V2-Vmid)*i)")
    freqs = sorted({r.freq for r in results})
    # The summed rows only (document eq. 8/9, what our table shows); per-logic rows stay in the CSV.
    doc = [row for row in reference_rows
           if row.node_nm == 130 and row.freq_hz in freqs and row.logic == "sum"]
    if doc:
        out.append("")
        out.append("The 130 nm study's chip, for comparison only:")
        for row in doc:
            out.append(f"{row.freq_hz:6g} {row.circuit:24} {row.logic:3} {row.quantity:24} "
                       f"{row.value:8g} {row.unit:6} [{row.source}]")
    return "\n".join(out)


def plot_cycle(result: EnergyResult, png_path: Path, logic: str = "1") -> None:
    """V1, V2 and the four currents over the last cycle of the true measured line."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise KnurlError("--plot needs matplotlib: pip install matplotlib")
    run = result.runs[logic]
    le = next(iter(run.lines.values()))
    d = le.extracted
    period = 1 / result.freq
    keep = d.t >= d.t[-1] - period
    t_ms = (d.t[keep] - d.t[keep][0]) * 1e3
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(8, 6))
    a.plot(t_ms, d.v1[keep], label="V1")
    a.plot(t_ms, d.v2[keep], label="V2")
    a.set_ylabel("V")
    a.legend()
    for name, arr in (("i_RL", d.i_rl), ("i_Rp", d.i_rp), ("i_Cp", d.i_cp), ("i_DUT", d.i_dut)):
        b.plot(t_ms, arr[keep] * 1e9, label=name)
    b.set_ylabel("nA")
    b.set_xlabel("ms in the last cycle")
    b.legend()
    fig.suptitle(f"{result.cell} line {le.line}, logic {logic}, {result.shape} {result.freq:g} Hz")
    fig.tight_layout()
    fig.savefig(png_path, dpi=120)
    plt.close(fig)


def feynman_schematic_cell() -> DrivenCell:
    """The hand schematic of lab 03 (used by the tests until extracted netlists exist)."""
    return DrivenCell(ROOT / "labs/03-feynman/schematic.spice", "knurl_feynman",
                      ["A", "AN", "B", "BN", "Q", "QN", "VDD", "VSS"],
                      [("A", "AN"), ("B", "BN")], ("B", "BN"))


def scratch_dir() -> Path:
    return Path(tempfile.mkdtemp(prefix="knurl_energy_"))
