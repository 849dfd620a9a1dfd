"""Phase-skew sweep of lab 11's adder (issue 9): the command pulses (the pairs with role
"command", the B inputs) moved against the data pulses by a fraction of the period, every input
combination at tt, on the R+C extraction of the reference; the wrong checks and the energy per
cycle at each skew. Writes reports/skew.md.

    python -m knurl.reports.skew [--lab 11-cuccaro-4bit] [--skews 0,25,-25,40,-40] [--sample N] [--jobs 3]

--sample N runs N of the input combinations, the same N at every skew: the carry-chain
extremes first (every a with b = its complement and carry-in 1: the carry ripples through every
bit), then a seeded random draw. The whole table (512 combinations of lab 11) takes 12 s of
ngspice a combination per skew on the shared machine (100 minutes a skew), so the default
report is a sample; `--sample 0` runs everything.

Skew s (percent of the period) is the data late against the command by s * PERIOD, as documents
001 / 002 count it ("a positive phase indicates a delay of the input signal with respect to the
command"): every command line moves by -s * PERIOD; data, clocks and the check instants stay
where the nested drive puts them (lab 06's LAB.md), so s = 0 is the SIM item's own run.

Two kinds of wrong check, counted apart (sim.py): a peak check is a wrong logic value at the
half of the pulse (an error of the computation), a rest check a line not back at 0.6 V at the
start of its phase (charge left from the pulse before). The energy per cycle is everything the
sources deliver, every line source and VDD (sum of v * i, integrated over the run) divided by
the number of pulses: with periodic drive that is what the cell and its loads dissipate.
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import lab as labs
from .. import ngspice, verilog
from ..build import build_source
from ..errors import KnurlError
from ..signoff import extract, gates, sim
from ..signoff.taps import tap_gds

LAB = "11-cuccaro-4bit"
SKEWS = (0, 25, -25, 40, -40)
LEAD = sim.PERIOD / 2          # every source starts this late, so an early command still fits


@dataclass
class SkewResult:
    skew: int                  # percent of the period
    rows: int                  # input combinations run
    peak_wrong: int            # wrong logic values at the peak (computation errors)
    rest_wrong: int            # lines not at rest at the start of their phase
    cases_wrong: int           # input combinations with any wrong peak
    checks: int                # peak checks (as many rest checks)
    energy: float              # J per cycle, all sources
    seconds: float             # ngspice wall time


def shifted(points: list, dt: float) -> list:
    """A PWL line moved by dt (it rests at MID before its first point)."""
    return [(0.0, sim.MID)] + [(t + dt, v) for t, v in points if t + dt > 0]


def deck(pex: Path, top: str, ports: list, plan, table: list, corner: str, skew: int) -> tuple[str, list]:
    """The SIM item's deck (sim.dual_line_deck's drive and checks) with the commands moved by
    -skew % of the period (the data skew % late), and a behavioural source summing the power every source delivers."""
    drive = plan.drive()
    n_phases = drive.count
    _, vdd, _ = ngspice.corner(corner)
    commands = plan.commands()
    ins, outs = plan.pairs("input"), plan.pairs("output")
    lines = [f"* {top}: command skew {skew} % of the period, {corner}", f".include {pex.resolve()}",
             ngspice.model_lines(corner), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    power = [f"-{vdd}*i(VDD)"]
    for true, comp in ins:
        dt = LEAD - (skew / 100 * sim.PERIOD if true in commands else 0.0)
        for line, sign in ((true, 1), (comp, -1)):
            levels = [sign * (1 if true in drive.clocks or row[true] else -1) for row in table]
            points = shifted(sim.pulse_points(levels, phase=drive.phase(true), phases=n_phases), dt)
            lines.append(f"V{line} {line} 0 PWL({' '.join(f'{t:.5e} {v:.4f}' for t, v in points)})")
            power.append(f"-v({line})*i(V{line})")
    for true, comp in outs:
        lines += [f"CL{true} {true} 0 {sim.LOAD}", f"CL{comp} {comp} 0 {sim.LOAD}"]
    known = {"VDD", "VSS"} | {l for p in ins + outs for l in p}
    lines.append(sim.instance_line(ports, top, lambda p: p if p in known else f"float_{p}"))
    lines.append(f"Bpower ptot 0 V={' + '.join(power)}")
    checks = []
    for k, row in enumerate(table):
        t0 = LEAD + k * sim.PERIOD
        for true, comp in outs:
            t_rest = t0 + sim.slot(drive.phase(true), n_phases)
            for line, level in ((true, row[true]), (comp, 1 - row[true])):
                name = f"v_{line.lower()}_{k}"
                lines.append(f".meas tran {name} FIND v({line}) AT={t0 + sim.PERIOD / 2:.5e}")
                lines.append(f".meas tran r{name} FIND v({line}) AT={t_rest:.5e}")
                checks.append((name, k, sim.Check(dict(row), line, "high" if level else "low", float("nan"))))
                checks.append(("r" + name, k, sim.Check(dict(row), line, "rest", float("nan"))))
    t_end = LEAD + len(table) * sim.PERIOD
    lines.append(f".meas tran etot INTEG v(ptot) FROM={LEAD:.5e} TO={t_end:.5e}")
    lines += [f".tran {sim.STEP:.3e} {t_end + LEAD:.5e}", ".end"]
    return "\n".join(lines) + "\n", checks


def run_skew(pex: Path, top: str, ports: list, plan, table: list, skew: int, work: Path,
             corner: str = "tt") -> SkewResult:
    text, checks = deck(pex, top, ports, plan, table, corner, skew)
    start = time.time()
    name = f"skew_{corner}_{skew:+d}".replace("+", "p").replace("-", "m")
    work = work / name      # a run folder per skew: the skews' decks run side by side
    values = ngspice.measurements(ngspice.run(text, work, name, timeout=sim.deck_timeout(len(table))))
    seconds = time.time() - start
    if "etot" not in values:
        raise KnurlError(f"ngspice measured no energy at skew {skew} % (see {work})")
    peak = rest = 0
    cases = set()
    for name, k, check in checks:
        check.volts = values.get(name, float("nan"))
        if check.ok:
            continue
        if check.want == "rest":
            rest += 1
        else:
            peak += 1
            cases.add(k)
    return SkewResult(skew, len(table), peak, rest, len(cases), len(checks) // 2,
                      values["etot"] / len(table), seconds)


def extracted(lab, work: Path) -> tuple[Path, str, list, object]:
    """The reference's R+C netlist between tap cells, as the SIM item extracts it."""
    plan = lab.cells[0]
    _, gds = build_source(lab.file("reference.py"), work / "gds")
    ctx = gates.contexts(plan.name, gds[plan.name], tap_gds(), work)
    top = f"ctx_{plan.name}"
    pex = extract.rc_netlist(ctx["flat"], top, work / "pex")
    return pex, top, extract.subckt_ports(pex, top), plan


def sample(table: list, n: int, seed: int = 11) -> list:
    """n rows of the table (all if n is 0 or larger): rows whose carry ripples through every bit
    first (the inputs of the true lines A* and B* complementary, CIN = 1), then a seeded draw."""
    import random
    if not n or n >= len(table):
        return table
    a_lines = sorted(k for k in table[0] if k.startswith("A") and k[1:].isdigit() and k in table[0])
    ripple = [i for i, row in enumerate(table)
              if row.get("CIN") == 1 and all(row[a] != row["B" + a[1:]] for a in a_lines if "B" + a[1:] in row)]
    rest = [i for i in range(len(table)) if i not in set(ripple)]
    chosen = ripple[: n // 4] + random.Random(seed).sample(rest, n - len(ripple[: n // 4]))
    return [table[i] for i in sorted(chosen)]


def sweep(lab_name: str, skews, rows: int | None, jobs: int, work: Path, progress=print) -> list:
    lab = labs.load(lab_name)
    pex, top, ports, plan = extracted(lab, work)
    table = verilog.cell_table(lab.file("model.v"), plan, work / "model", [t for t, _ in plan.pairs("output")])
    table = sample(table, rows or 0)
    progress(f"{lab_name}: {len(table)} input combinations per skew, skews {', '.join(f'{s:+d} %' for s in skews)}, "
             f"{jobs} at a time")
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(run_skew, pex, top, ports, plan, table, s, work / "sim"): s for s in skews}
        for f, s in futures.items():
            results[s] = f.result()
            r = results[s]
            progress(f"  skew {s:+d} %: {r.peak_wrong} wrong peaks, {r.rest_wrong} wrong rests, "
                     f"{r.energy * 1e15:.1f} fJ/cycle ({r.seconds:.0f} s)")
    return [results[s] for s in skews]


def report(results: list, lab_name: str, path: Path) -> Path:
    rows = results[0].rows if results else 0
    lines = [f"# Phase skew between command and data pulses: {lab_name}, tt", "",
             f"`python -m knurl.reports.skew` (`make skew`). The reference's R+C extraction between tap cells, "
             f"{rows} input combinations at 1 MHz (the SIM item's drive), the command pairs (B) moved by the skew "
             "(positive: the data late against the command, as 'A Review on Performances of Reversible "
             "Ripple-Carry Adders' counts its dephasing, Figs. 8 and 9). "
             "Peak: wrong logic value at the half of the pulse, of "
             f"{results[0].checks if results else 0} line checks; rest: a line not back within 10 % of the amplitude "
             "at the start of its phase (charge left over); cases: input combinations with any wrong peak. "
             "Energy: everything the sources deliver (lines, clocks, VDD) per pulse.", "",
             "| skew (% of period) | wrong peaks | cases wrong | wrong rests | energy per cycle (fJ) | ngspice (s) |",
             "|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r.skew:+d} | {r.peak_wrong} | {r.cases_wrong} | {r.rest_wrong} | {r.energy * 1e15:.2f} | {r.seconds:.0f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m knurl.reports.skew", description=__doc__.splitlines()[0])
    ap.add_argument("--lab", default=LAB)
    ap.add_argument("--skews", default=",".join(str(s) for s in SKEWS), help="percent of the period, comma-separated")
    ap.add_argument("--sample", type=int, default=32, help="N input combinations (0: all); see the module text")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default="reports/skew.md")
    ap.add_argument("--work", default="build/skew")
    args = ap.parse_args(argv)
    try:
        skews = [int(s) for s in args.skews.split(",") if s.strip()]
        if not skews or any(abs(s) >= 50 for s in skews):
            raise KnurlError(f"--skews {args.skews!r}: whole percents between -49 and 49")
        if args.sample < 0:
            raise KnurlError(f"--sample {args.sample}: 0 (all) or more")
        results = sweep(args.lab, skews, args.sample, args.jobs, Path(args.work))
        print(f"wrote {report(results, args.lab, Path(args.out))}")
    except KnurlError as exc:
        print(f"knurl.reports.skew: {exc}", file=sys.stderr)
        return 2
    except ValueError:
        print(f"knurl.reports.skew: --skews {args.skews!r}: whole percents, comma-separated", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
