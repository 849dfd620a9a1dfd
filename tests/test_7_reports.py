"""The reports under reports/, each from its own generator (knurl/reports/):
- area.md (area.py): every library cell beside the kit's and the 130 nm study's figures, kept current
  by a fresh generation; the transistor count it reads from a netlist;
- compare.md (compare.py): the restoring cells (labs 08-10) beside the kit's, kept current;
- skew.md (skew.py): lab 11's adder with its commands moved against the data: the deck moves the
  commands and nothing else; bad input is one line, exit 2;
- backward.md (backward.py): lab 11's adder run backwards: its B lines touch only gates, the
  documents' true network is 160 transistors; bad input is one line, exit 2.
`knurl unmet` prints each goal measured from area.md and compare.md as a fresh run measures it."""
from __future__ import annotations

import re
import subprocess
import sys

import pytest

from knurl import lab as labs
from knurl.reports import area, backward, compare, skew, unmet
from knurl.signoff import sim
from conftest import needs_tools, printed_goals

needs_layout = pytest.mark.needs("magic", "kit", "drc-python")     # area.md: drawing and the kit's cells

LAB = "11-cuccaro-4bit"           # skew and backward: lab 11's adder
CELL = "knurl_cuccaro4"


def _subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}", text, re.M | re.S)
    return m.group(0)


def test_transistor_count_reads_hierarchy_and_multipliers():
    text = """* two levels
.subckt inner a b VDD VSS
XN1 a b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 a b VDD VDD sg13_lv_pmos w=0.5u
+ l=0.13u ng=1
.ends
.subckt outer a b VDD VSS
X1 a b VDD VSS inner
X2 b a VDD VSS inner m=2
MN3 a a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends outer
"""
    assert area.transistor_count(text, "inner") == 2
    assert area.transistor_count(text, "outer") == 7


def test_targets_are_document_000():
    got = {name: round(x * y, 1) for name, x, y, _, _ in area.TARGETS}
    assert got == {"Feynman gate": 27.0, "Fredkin gate": 73.8, "reversible full adder": 273.1}


@needs_layout
def test_area_report_is_current(tmp_path):
    fresh = area.generate(tmp_path, progress=lambda s: None)
    committed = area.REPORT.read_text() if area.REPORT.exists() else ""
    assert committed == fresh, "reports/area.md is stale: run `python -m knurl.reports.area`"
    for lab in labs.library_labs():
        for cell in lab.cells:
            assert f"`{cell.name}`" in fresh
    assert "`sg13g2_xor2_1` | 3.84 x 3.78 | 8 | 14.52" in fresh
    assert "`sg13g2_mux2_1` | 4.80 x 3.78 | 10 | 18.14" in fresh
    # the list of what is unmet prints each area goal as this fresh generation measures it
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "area.md").write_text(fresh)
    printed, src = printed_goals(), unmet.Sources(None, root=tmp_path)
    from_area = [g for g, m in unmet.GOALS.items() if m.source == unmet.AREA]
    assert len(from_area) == 6
    for goal in from_area:
        assert printed[goal][0] == unmet.number(unmet.GOALS[goal].how(src)), goal


@needs_tools
def test_compare_report_is_current(workdir):
    """reports/compare.md is what `python -m knurl.reports.compare` writes now (all but its run-time
    line), and `knurl unmet` prints each goal measured from it as this fresh run measures it."""
    fresh = workdir / "reports" / "compare.md"
    assert compare.main(["--out", str(fresh), "--work", str(workdir / "compare"), "--jobs", "1"]) == 0
    timeless = lambda text: [l for l in text.splitlines() if not l.startswith("Run: ")]
    assert timeless(fresh.read_text()) == timeless(compare.REPORT.read_text()), \
        "reports/compare.md is stale: run `make compare`"
    printed, src = printed_goals(), unmet.Sources(None, root=workdir)
    from_compare = [g for g, m in unmet.GOALS.items() if m.source == unmet.COMPARE]
    assert len(from_compare) == 7
    for goal in from_compare:
        assert printed[goal][0] == unmet.number(unmet.GOALS[goal].how(src)), goal


def test_skew_moves_only_the_commands(tmp_path):
    lab = labs.load(LAB)
    plan = lab.cells[0]
    row = {k: 1 for k in ("A3", "A2", "A1", "A0", "B3", "B2", "B1", "B0", "CIN")}
    row.update({o: 1 for o, _ in plan.pairs("output")})
    net = tmp_path / "x.spice"
    net.write_text(f".subckt ctx_{CELL} VDD VSS\n.ends\n")
    decks = {s: skew.deck(net, f"ctx_{CELL}", ["VDD", "VSS"], plan, [row], "tt", s)[0] for s in (0, 25)}

    def pwl(deck, line):
        return re.search(rf"^V{line} {line} 0 PWL\((.*)\)$", deck, re.M).group(1).split()

    for line in ("A0", "CIN", "PC1", "AN3"):
        assert pwl(decks[0], line) == pwl(decks[25], line)
    t0 = [float(t) for t in pwl(decks[0], "B2")[2::2]]
    t25 = [float(t) for t in pwl(decks[25], "B2")[2::2]]
    assert all(abs(a - b - 0.25 * sim.PERIOD) < 1e-12 for a, b in zip(t0, t25))   # the command early
    assert "Bpower ptot 0 V=" in decks[0] and ".meas tran etot INTEG v(ptot)" in decks[0]


@pytest.mark.parametrize("args", [["--skews", "60"], ["--skews", "x"], ["--sample", "-1"], ["--lab", "99-none"]])
def test_skew_bad_input_is_one_line(args, workdir):
    proc = subprocess.run([sys.executable, "-m", "knurl.reports.skew", *args, "--work", str(workdir / "w")],
                          capture_output=True, text=True)
    assert proc.returncode == 2
    assert len(proc.stderr.strip().splitlines()) == 1 and "Traceback" not in proc.stderr


def test_backward_bad_input_is_one_line(workdir):
    proc = subprocess.run([sys.executable, "-m", "knurl.reports.backward", "--sample", "-1", "--work", str(workdir / "w")],
                          capture_output=True, text=True)
    assert proc.returncode == 2 and len(proc.stderr.strip().splitlines()) == 1 and "Traceback" not in proc.stderr


@needs_tools
def test_backwards_b_lines_touch_only_gates(workdir):
    """The finding of LAB.md: on the reference, B0..B3 (where the difference would appear) have
    no source or drain: nothing driven on the outputs can reach them. Every A line has channels."""
    counts = {name: (g, c) for name, g, c in backward.gate_only_lines(workdir / "bw")}
    for i in range(4):
        assert counts[f"B{i}"][1] == 0 and counts[f"BN{i}"][1] == 0 and counts[f"B{i}"][0] > 0
        assert counts[f"A{i}"][1] > 0


def test_true_network_is_the_documents_160_transistors(tmp_path):
    text = backward.true_adder(tmp_path / "t.spice").read_text()
    per = {name: _subckt(text, name).count("sg13_lv_") for name in ("true_slice", "true_msb")}
    assert per == {"true_slice": 48, "true_msb": 16}
    assert 3 * per["true_slice"] + per["true_msb"] == 160          # the review and the chip test: 160
