"""Lab 11 backwards (issue 9): can the adder be driven from its outputs and compute the
difference, as 'A Review on Performances of Reversible Ripple-Carry Adders' (the review) and
the 4-bit adder chip-test paper (the chip test: untitled in its copy, its abstract presents "a
reversible 4 bits ripple-carry adder based on a do-spy-undo structure") drive their chip (S and A
in, b = S - A out)?

Two measurements, written to reports/backward.md:

1. The reference cell (lab 06's slices): which of the adder's input lines a signal could reach
   from the output side at all. A line whose net touches only transistor gates (no source or
   drain) cannot be driven by the circuit: counted on the Magic LVS extraction of the reference.
2. The documents' own network, every control passing through (Cuccaro's majority / unmajority
   from Feynman and Fredkin gates, 160 transistors as the documents' chip): a schematic-level
   deck of the kit's devices (W 0.4, L 0.13, 5 fF per output line, no wiring parasitics, which
   only make it worse), driven forwards (model knurl_cuccaro4) and backwards (model
   knurl_cuccaro4_sub) with the SIM item's checks (sim.py), in two drives: one phase (every input
   pair together: the documents' drive) and nested (controls first, lab 06's drive).

    python -m knurl.reports.backward [--sample N] [--jobs 3]
"""
import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import lab as labs
from .. import ngspice, verilog
from ..devices import Drive
from ..build import build_source
from ..errors import KnurlError
from ..signoff import extract, gates, sim
from ..signoff.taps import tap_gds
from . import skew

LAB = "11-cuccaro-4bit"
TOP = "cuccaro4_rev"


def tg(name: str, x: str, y: str, g: str, on: int) -> str:
    """A transmission gate: y takes x while g = on (NMOS gated by the line that is high then)."""
    high, low = (g, g + "N") if on else (g + "N", g)
    return (f"XN{name} {x} {high} {y} VSS sg13_lv_nmos w=0.4u l=0.13u ng=1\n"
            f"XP{name} {x} {low} {y} VDD sg13_lv_pmos w=0.4u l=0.13u ng=1\n")


def true_slice() -> str:
    """One do-undo slice of the review's and the chip test's adder, every gate self-inverse and every control
    passing through: G1 Feynman (control A, target B -> P), G2 Fredkin (control P, swaps A and
    CIN -> CINT, Q), G3 Fredkin (control P, swaps CINTP and Q -> AOUT, COUT), G4 Feynman (control
    COUT, target P -> S). Complement lines: every X has XN. 48 transistors."""
    body = []
    k = 0

    def add(x, y, g, on):
        nonlocal k
        k += 1
        body.append(tg(str(k), x, y, g, on))

    for t, c in (("", "N"), ("N", "")):
        add("B" + t, "P" + t, "A", 0)          # G1: P = A ? ~B : B
        add("B" + c, "P" + t, "A", 1)
        add("CIN" + t, "Q" + t, "P", 0)        # G2: Q = P ? A : CIN, CINT = P ? CIN : A
        add("A" + t, "Q" + t, "P", 1)
        add("A" + t, "CINT" + t, "P", 0)
        add("CIN" + t, "CINT" + t, "P", 1)
        add("Q" + t, "COUT" + t, "P", 0)       # G3: COUT = P ? CINTP : Q, AOUT = P ? Q : CINTP
        add("CINTP" + t, "COUT" + t, "P", 1)
        add("CINTP" + t, "AOUT" + t, "P", 0)
        add("Q" + t, "AOUT" + t, "P", 1)
        add("P" + t, "S" + t, "COUT", 0)       # G4: S = COUT ? ~P : P
        add("P" + c, "S" + t, "COUT", 1)
    ports = "A AN B BN CIN CINN CINTP CINTPN CINT CINTN COUT COUTN S SN AOUT AOUTN VDD VSS"
    return f".subckt true_slice {ports}\n" + "".join(body) + ".ends true_slice\n"


def true_msb() -> str:
    """The MSB, two Feynman gates with their controls passing through: G1 (control A, target
    B -> P), G2 (control C, target P -> S). 16 transistors."""
    body = [tg("1", "B", "P", "A", 0), tg("2", "BN", "P", "A", 1), tg("3", "BN", "PN", "A", 0),
            tg("4", "B", "PN", "A", 1), tg("5", "P", "S", "C", 0), tg("6", "PN", "S", "C", 1),
            tg("7", "PN", "SN", "C", 0), tg("8", "P", "SN", "C", 1)]
    return ".subckt true_msb C CN B BN A AN P PN S SN VDD VSS\n" + "".join(body) + ".ends true_msb\n"


PORTS = ("A0 AN0 A1 AN1 A2 AN2 A3 AN3 B0 BN0 B1 BN1 B2 BN2 B3 BN3 CIN CINN S0 SN0 S1 SN1 S2 SN2 S3 SN3 "
         "AOUT0 AOUTN0 AOUT1 AOUTN1 AOUT2 AOUTN2 COUT COUTN P3 PN3 VDD VSS").split()


def true_adder(path: Path) -> Path:
    """Three true slices and the true MSB, joined as lab 11's schematic joins its slices."""
    lines = ["* the review's and the chip test's 4-bit Cuccaro adder, every control passing through "
             "(160 transistors)",
             true_slice(), true_msb(), f".subckt {TOP} {' '.join(PORTS)}"]
    carry_in, carry_back = ("CIN", "CINN"), ("COUT", "COUTN")
    for i in range(3):
        cint = (f"C{i + 1}", f"CN{i + 1}")
        cintp = (f"R{i + 1}", f"RN{i + 1}") if i < 2 else cint
        lines.append(f"XS{i} A{i} AN{i} B{i} BN{i} {carry_in[0]} {carry_in[1]} {cintp[0]} {cintp[1]} "
                     f"{cint[0]} {cint[1]} {carry_back[0]} {carry_back[1]} S{i} SN{i} AOUT{i} AOUTN{i} VDD VSS true_slice")
        carry_in, carry_back = cint, cintp
    lines.append("XM C3 CN3 B3 BN3 A3 AN3 P3 PN3 S3 SN3 VDD VSS true_msb")
    lines.append(f".ends {TOP}\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# (direction, model module, input true lines, output true lines, phases of the nested drive)
DIRECTIONS = {
    "forwards": ("knurl_cuccaro4",
                 ["A3", "A2", "A1", "A0", "B3", "B2", "B1", "B0", "CIN"],
                 ["S0", "S1", "S2", "S3", "AOUT0", "AOUT1", "AOUT2", "COUT", "P3"],
                 # A controls G1 (before B); CIN last; P3 is B3 passed under A3
                 {"A": 0, "B": 1, "CIN": 2, "P3": 1}),
    "backwards": ("knurl_cuccaro4_sub",
                  ["S3", "S2", "S1", "S0", "A3", "AOUT2", "AOUT1", "AOUT0", "COUT"],
                  ["B0", "B1", "B2", "B3", "A0", "A1", "A2", "CIN"],
                  # C_out controls G4 of slice 0 (before S); the ancillas last
                  {"COUT": 0, "S": 1, "A": 2}),
}


def comp(line: str) -> str:
    """The complement line's name in the network (A0 -> AN0, COUT -> COUTN, AOUT1 -> AOUTN1)."""
    head = line.rstrip("0123456789")
    return head + "N" + line[len(head):]


def drive_of(kind: str, ins: list, outs: list, phases: dict) -> Drive:
    if kind == "one phase":
        return Drive({line: 1 for line in ins + outs})
    def phase(line):
        head = line.rstrip("0123456789")
        return phases.get(head, phases.get(head[:1], max(phases.values())))
    p = {line: phase(line) for line in ins}
    last = max(p.values())
    # an output is valid in the last phase unless the table names it
    p.update({line: phases.get(line, max(1, last)) for line in outs})
    return Drive(p)


def run_case(netlist: Path, direction: str, kind: str, n: int, work: Path, reuse: bool = False) -> dict:
    """One direction in one drive; reuse: read the ngspice log of an earlier run of the same deck."""
    model, ins, outs, phases = DIRECTIONS[direction]
    lab = labs.load(LAB)
    cell = next((c for c in lab.cells if c.name == model), None)   # forwards: the lab's cell
    if cell and cell.model_inputs() != ins:
        raise KnurlError(f"{model}: the study's inputs {ins} are not the pin plan's {cell.model_inputs()}")
    table = (verilog.cell_table(lab.file("model.v"), cell, work / f"model_{direction}", outs) if cell else
             verilog.truth_table(lab.file("model.v"), model, ins, outs, work / f"model_{direction}"))
    table = skew.sample(table, n)
    start = time.time()
    pairs_in, pairs_out = [(l, comp(l)) for l in ins], [(l, comp(l)) for l in outs]
    simdir = work / f"sim_{direction}_{kind.replace(' ', '_')}"
    drive = drive_of(kind, ins, outs, phases)
    log = simdir / "logic_tt.log"
    if reuse and log.exists():
        deck, named = sim.dual_line_deck(netlist, TOP, PORTS, pairs_in, pairs_out, table, "tt", drive)
        if deck != (simdir / "logic_tt.cir").read_text():
            raise KnurlError(f"--reuse: {simdir} holds another deck")
        text = log.read_text()
        values = ngspice.measurements(text)
        checks = []
        for name, check in named:
            check.volts = values.get(name, float("nan"))
            checks.append(check)
        elapsed = re.search(r"Total elapsed time \(seconds\) = ([0-9.]+)", text)
        start -= float(elapsed.group(1)) if elapsed else float("nan")
    else:
        checks = sim.run_dual_line(netlist, TOP, PORTS, pairs_in, pairs_out, table, "tt", simdir, drive)
    peak = [c for c in checks if c.want != "rest" and not c.ok]
    rest = [c for c in checks if c.want == "rest" and not c.ok]
    worst_rest = max((abs(c.volts - sim.MID) for c in checks if c.want == "rest"), default=float("nan"))
    return {"direction": direction, "drive": kind, "rows": len(table), "checks": len(checks) // 2,
            "peak": len(peak), "rest": len(rest), "worst_rest": worst_rest, "seconds": time.time() - start,
            "rest_lines": sorted({c.line for c in rest if c.line in ins + outs}),
            "peak_lines": sorted({c.line for c in peak if c.line in ins + outs})}


def gate_only_lines(work: Path) -> list:
    """(line, gate terminals, source/drain terminals) of every input line of the reference."""
    lab = labs.load(LAB)
    plan = lab.cells[0]
    _, gds = build_source(lab.file("reference.py"), work / "gds")
    ctx = gates.contexts(plan.name, gds[plan.name], tap_gds(), work)
    net = extract.lvs_netlist(ctx["lvs"], f"ctx_{plan.name}", work / "lvs")
    gate, chan = {}, {}
    text = net.read_text().replace("\n+", " ")
    for line in text.splitlines():
        w = line.split()
        if w and w[0][:1] in "Xx" and any(m in w for m in ("sg13_lv_nmos", "sg13_lv_pmos")):
            gate[w[2]] = gate.get(w[2], 0) + 1
            for t in (w[1], w[3]):
                chan[t] = chan.get(t, 0) + 1
    lines = [p.name for p in plan.pins if p.dir == "input" and not p.name.startswith("PC")]   # not the clocks
    return [(name, gate.get(name, 0), chan.get(name, 0)) for name in lines]


def report(counts: list, runs: list, path: Path) -> Path:
    gate_only = [n for n, g, c in counts if c == 0]
    lines = ["# Lab 11 backwards: the adder driven from its outputs", "",
             "`python -m knurl.reports.backward`. 'A Review on Performances of Reversible Ripple-Carry Adders' (the "
             "review) and the 4-bit adder chip-test paper drive their chip from S, A and C_out and read "
             "b = S - A. Two measurements.", "",
             "## 1. The reference cell (lab 06's slices)", "",
             "Transistor terminals on each input line of knurl_cuccaro4 (Magic LVS extraction): a line with no "
             "source or drain is reached by no channel, so nothing driven on the outputs can set it.", "",
             "| line | gate terminals | source/drain terminals |", "|---|---|---|"]
    lines += [f"| {n} | {g} | {c} |" for n, g, c in counts]
    lines += ["", f"Gate-only lines: {', '.join(gate_only) or 'none'}. The difference b would have to appear on "
              "B0..B3: it cannot. (A reaches the outputs only through the restore's inverters, whose outputs AR "
              "are gate-driven, and through lab 06's fan-out of CIN into three selectors.)", "",
              "## 2. The documents' network, every control passing through (schematic level, tt)", "",
              "| direction | drive | combinations | line checks | wrong peaks | wrong rests | worst rest (V from 0.6) "
              "| true lines failing rest | ngspice (s) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        lines.append(f"| {r['direction']} | {r['drive']} | {r['rows']} | {r['checks']} | {r['peak']} | {r['rest']} | "
                     f"{r['worst_rest']:.3f} | {' '.join(r['rest_lines']) or '-'} | {r['seconds']:.0f} |")
    lines += ["", "Drives: one phase, every input pair pulses together (as the review and the chip-test "
              "paper drive theirs); nested, lab 06's "
              "drive with the first gate's control first: forwards A (phase 0), B (1), CIN (2); backwards C_out (0), "
              "S (1), the ancillas (2); outputs checked at rest at the start of the last phase (P3 of phase 1). "
              "Limits as the SIM item: peak at least 0.45 V from 0.6 V on the right side, rest within 0.05 V."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m knurl.reports.backward", description=__doc__.splitlines()[0])
    ap.add_argument("--sample", type=int, default=64, help="input combinations per run (0: all 512)")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default="reports/backward.md")
    ap.add_argument("--work", default="build/backward")
    ap.add_argument("--reuse", action="store_true", help="read the ngspice logs of an earlier run (same decks)")
    args = ap.parse_args(argv)
    work = Path(args.work)
    try:
        if args.sample < 0:
            raise KnurlError(f"--sample {args.sample}: 0 (all) or more")
        counts = gate_only_lines(work / "ref")
        netlist = true_adder(work / "true4.spice")
        cases = [(d, k) for d in DIRECTIONS for k in ("one phase", "nested")]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = list(pool.map(lambda c: run_case(netlist, c[0], c[1], args.sample, work, args.reuse), cases))
        for r in runs:
            print(f"  {r['direction']:9s} {r['drive']:9s}: {r['peak']} wrong peaks, {r['rest']} wrong rests "
                  f"of {r['checks']} ({r['seconds']:.0f} s)")
        print(f"wrote {report(counts, runs, Path(args.out))}")
    except KnurlError as exc:
        print(f"knurl.reports.backward: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
