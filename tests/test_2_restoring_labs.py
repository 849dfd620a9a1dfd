"""Restoring comparison labs 08-10: every reference cell scores full marks, and the logic check
catches a damaged cell (generated here: the XOR's output inverter reads A instead of Y)."""

from __future__ import annotations

from pathlib import Path

import pytest

from knurl import lab as labs
from knurl.build import build_source
from knurl.cli import run_gates
from knurl.signoff import gates
from knurl.signoff.sim_restoring import Reading, input_pwl, load_of
from knurl.signoff.taps import tap_gds
from conftest import needs_tools

ROOT = Path(__file__).resolve().parent.parent

RESTORING_LABS = ["08-tg-xor", "09-mirror-fa", "10-carry-maj"]


def test_loads_follow_the_drive_strength():
    assert load_of("knurl_xor2_1") == pytest.approx(10e-15)
    assert load_of("knurl_fa_2") == pytest.approx(2 * load_of("knurl_fa_1"))


def test_reading_band_is_ten_percent_of_vdd():
    assert Reading({}, "X", 1, 1.09, 1.2).ok
    assert not Reading({}, "X", 1, 1.07, 1.2).ok
    assert Reading({}, "X", 0, 0.11, 1.2).ok
    assert not Reading({}, "X", 0, 0.13, 1.2).ok


def test_inputs_step_at_each_period():
    pts = input_pwl([0, 1, 1, 0], 1.2).split()
    volts = [float(v) for v in pts[1::2]]
    assert volts[0] == 0 and max(volts) == pytest.approx(1.2) and volts[-1] == 0


def test_plans_are_restoring_without_pairs():
    for name in RESTORING_LABS:
        lab = labs.load(name)
        assert [c.name[-2:] for c in lab.cells] == ["_1", "_2"]
        for cell in lab.cells:
            assert cell.kind == "restoring"
            assert all(p.pair is None for p in cell.pins)
            assert {p.dir for p in cell.pins} >= {"input", "output", "power", "ground"}


@pytest.mark.parametrize("name", RESTORING_LABS)
@pytest.mark.parametrize("source", ["reference.py", "stub.py"])
def test_sources_draw_the_planned_widths(name, source):
    from knurl.build import load_source
    lab = labs.load(name)
    cells = {c.name: c for c in load_source(lab.file(source))}
    for plan in lab.cells:
        assert cells[plan.name].width == pytest.approx(plan.sites * 0.48)


@needs_tools
@pytest.mark.parametrize("name", RESTORING_LABS)
def test_reference_scores_full_marks(name, workdir):
    lab = labs.load(name)
    got, total = run_gates(lab, lab.file("reference.py"), workdir / name, "reference")
    assert total == 2 * sum(gates.POINTS.values())
    assert got == total


DAMAGE = '''
import importlib.util
_spec = importlib.util.spec_from_file_location("xor_ref", {ref!r})
ref = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ref)
_columns = ref.columns


def columns(fingers):
    lower, upper = _columns(fingers)
    # the damage: the output inverter's input moved from Y to A (X = not A)
    upper = [("g", "A") if c == ("g", "Y") else c for c in upper]
    return [lower, upper]


ref.columns = columns


def build():
    return [ref.build_xor("knurl_xor2_1", 1).cell]
'''


@needs_tools
def test_damaged_xor_fails_the_logic_check(workdir):
    tmp_path = workdir                  # the tap cell is built under ./build: this test's own folder
    lab = labs.load("08-tg-xor")
    plan = lab.cells[0]
    source = tmp_path / "damaged.py"
    source.write_text(DAMAGE.format(ref=str(lab.file("reference.py"))))
    _, gds = build_source(source, tmp_path / "gds")
    work = tmp_path / plan.name
    ctx = gates.contexts(plan.name, gds[plan.name], tap_gds(), work)
    item = gates.sim_item(lab, plan, ctx["flat"], work / "pex")
    assert item.name == "SIM"
    assert not item.ok, item.detail
    assert "output checks wrong" in item.detail
