"""Lab 07-gdi-mux: the lab folder, the model, the reference at full marks (tt and ss), and the
body-tie swing figures that LAB.md states, measured again."""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import pytest

from knurl import lab as labs, ngspice, verilog
from knurl.signoff.sim import AMPLITUDE, LOAD, MID, PERIOD, STEP, pulse_points
from conftest import needs_tools

LAB = "07-gdi-mux"


def test_folder_holds_exactly_the_lab_files():
    lab = labs.load(LAB)
    assert sorted(p.name for p in lab.path.iterdir() if p.name != "__pycache__") == sorted(labs.LAB_FILES)
    plan = lab.cells[0]
    assert plan.name == "knurl_gdimux" and plan.kind == "dual-line"
    assert plan.commands() == {"S"}
    assert [t for t, _ in plan.pairs("input")] == ["S", "A", "B"]
    assert [t for t, _ in plan.pairs("output")] == ["Y", "G2"]


@pytest.mark.needs("iverilog")
def test_model_is_the_reversible_mux(tmp_path):
    lab = labs.load(LAB)
    table = verilog.cell_table(lab.file("model.v"), lab.cells[0], tmp_path)
    assert [k for k in table[0]] == ["S", "A", "B", "Y", "YN", "G2", "G2N"]
    images = set()
    for row in table:
        s, a, b = row["S"], row["A"], row["B"]
        assert row["Y"] == (b if s else a) and row["G2"] == (a if s else b)
        assert row["YN"] == 1 - row["Y"] and row["G2N"] == 1 - row["G2"]
        images.add((s, row["Y"], row["G2"]))       # G1 = S
    assert len(images) == 8                       # one-to-one: reversible


def test_schematic_counts_match_lab_md():
    lab = labs.load(LAB)
    devices = [l.split() for l in lab.file("schematic.spice").read_text().splitlines() if l.startswith("X")]
    assert sum(d[5] == "sg13_lv_nmos" for d in devices) == 8
    assert sum(d[5] == "sg13_lv_pmos" for d in devices) == 8
    assert all("w=0.5u" in d and "l=0.13u" in d for d in devices)
    # bodies at the kit's ties, not at the inputs
    assert all(d[4] == ("VSS" if d[5].endswith("nmos") else "VDD") for d in devices)
    text = lab.file("LAB.md").read_text()
    assert "| sg13_lv_nmos | 8 | 0.50 | 0.13 |" in text and "| sg13_lv_pmos | 8 | 0.50 | 0.13 |" in text


def gdi_swing(corner: str, bodies: str, workdir: Path) -> tuple[float, float]:
    """One GDI cell (gate S, P input A, N input B, 5 fF out) under the lab's drive. Returns the
    worst peak of the low passed by the PMOS and of the high passed by the NMOS (V)."""
    _, vdd, _ = ngspice.corner(corner)
    combos = list(itertools.product((0, 1), repeat=3))
    lines = [f"* one GDI cell, bodies {bodies}", ngspice.model_lines(corner), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for name, idx, command in (("S", 0, True), ("A", 1, False), ("B", 2, False)):
        pts = pulse_points([1 if c[idx] else -1 for c in combos], command)
        lines.append(f"V{name} {name} 0 PWL({' '.join(f'{t:.4e} {v:.4f}' for t, v in pts)})")
    pbody, nbody = ("VDD", "VSS") if bodies == "rails" else ("A", "B")
    lines += [f"XP A S Y {pbody} sg13_lv_pmos w=0.5u l=0.13u ng=1",
              f"XN B S Y {nbody} sg13_lv_nmos w=0.5u l=0.13u ng=1", f"CL Y 0 {LOAD}"]
    lines += [f".meas tran y{k} FIND v(Y) AT={k * PERIOD + PERIOD / 2:.4e}" for k in range(len(combos))]
    lines += [f".tran {STEP:.3e} {len(combos) * PERIOD:.4e}", ".end"]
    m = ngspice.measurements(ngspice.run("\n".join(lines) + "\n", workdir, f"gdi_{corner}_{bodies}"))
    lows = [m[f"y{k}"] for k, (s, a, _) in enumerate(combos) if s == 0 and a == 0]
    highs = [m[f"y{k}"] for k, (s, _, b) in enumerate(combos) if s == 1 and b == 1]
    return max(lows), min(highs)


def lab_md_swing_rows() -> dict:
    text = labs.load(LAB).file("LAB.md").read_text()
    rows = {}
    for m in re.finditer(r"^\| (tt|ss) \| (VSS / VDD|P / N inputs)[^|]*\| ([0-9.]+) V \((\d+) %\) \| ([0-9.]+) V \((\d+) %\) \|$",
                         text, re.M):
        bodies = "rails" if m.group(2) == "VSS / VDD" else "inputs"
        rows[(m.group(1), bodies)] = (float(m.group(3)), int(m.group(4)), float(m.group(5)), int(m.group(6)))
    return rows


@pytest.mark.needs("ngspice", "kit")
def test_swing_figures_in_lab_md_are_measured(tmp_path):
    rows = lab_md_swing_rows()
    assert set(rows) == {(c, b) for c in ("tt", "ss") for b in ("rails", "inputs")}
    for (corner, bodies), (low, low_pct, high, high_pct) in rows.items():
        got_low, got_high = gdi_swing(corner, bodies, tmp_path / f"{corner}_{bodies}")
        assert got_low == pytest.approx(low, abs=0.005), (corner, bodies)
        assert got_high == pytest.approx(high, abs=0.005), (corner, bodies)
        assert low_pct == round(100 * (MID - low) / AMPLITUDE)
        assert high_pct == round(100 * (high - MID) / AMPLITUDE)
        assert low_pct < 90 and high_pct < 90       # one GDI cell alone fails the lab's bar


@needs_tools
def test_reference_scores_full_marks_at_tt_and_ss(tmp_path, monkeypatch):
    from knurl.cli import run_gates
    monkeypatch.chdir(tmp_path)
    lab = labs.load(LAB)
    got, total = run_gates(lab, lab.file("reference.py"), tmp_path / "build" / "ref" / LAB, "reference")
    assert got == total == 100
