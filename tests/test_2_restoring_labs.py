"""Restoring comparison labs 08-10: every reference cell scores full marks, and the logic check
catches a damaged cell (generated here: the XOR's output inverter reads A instead of Y). Each
restoring cell carries its own ties (docs/frame.md, "Ties in restoring cells"): beside every
library cell, on each side and in each orientation, the kit's DRC is clean, and an NWell tie piece
just under the kit's Act.d area fails there (the ABUT item's neighbours all carry full-width ties,
so it cannot see a piece that stands alone)."""

from __future__ import annotations

from pathlib import Path

import pytest

from knurl import lab as labs
from knurl.build import build_source
from knurl.cli import run_gates
from knurl.signoff import gates
from knurl.signoff.sim_restoring import Reading, input_pwl, load_of
from knurl.signoff.taps import tap_gds
from conftest import CASES, needs_tools

ROOT = Path(__file__).resolve().parent.parent

RESTORING_LABS = ["08-tg-xor", "09-mirror-fa", "10-carry-maj"]


def test_loads_follow_the_drive_strength():
    assert load_of("knurl_xor2_1") == pytest.approx(10e-15)
    assert load_of("knurl_fa_2") == pytest.approx(2 * load_of("knurl_fa_1"))


def test_reading_band_is_ten_percent_of_vdd():
    """Within 10 % of VDD of the rail (the mark written here, never read from the bench), each case
    1 % of the band inside or outside, at tt's 1.2 V and ss's 1.08 V."""
    for volts, want, ok in ((1.0812, 1, True), (1.0788, 1, False), (0.1188, 0, True), (0.1212, 0, False)):
        assert Reading({}, "X", want, volts, 1.2).ok == ok, (volts, want)
    for volts, want, ok in ((0.97308, 1, True), (0.97092, 1, False), (0.10692, 0, True), (0.10908, 0, False)):
        assert Reading({}, "X", want, volts, 1.08).ok == ok, (volts, want)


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


def _beside_every_library_cell(built: dict, names: list, tap: Path, out: Path) -> Path:
    """One flattened layout: each of `names` beside every library cell, that cell on the right of
    ours (R0) and on the left of ours mirrored (MY, so our right side faces it), the other cell R0
    and MY in turn; a tap cell after each pair (its full-width ties meet any side)."""
    from knurl.assemble import Assembly
    asm = Assembly("beside_every_cell")
    for row, name in enumerate(names):
        y = row * 20.0
        x = asm.place(tap, "knurl_tap", 0.0, y)
        for other in (n for n in built if n != "knurl_tap"):
            for orient in ("R0", "MY"):
                for first, second in (((name, "R0"), (other, orient)), ((other, orient), (name, "MY"))):
                    x += asm.place(built[first[0]], first[0], x, y, orient=first[1])
                    x += asm.place(built[second[0]], second[0], x, y, orient=second[1])
                    x += asm.place(tap, "knurl_tap", x, y)
    return asm.write(out, flatten=True)


@needs_tools
@pytest.mark.parametrize("source, clean", [("reference", True), ("maj3_ntap_040", False)])
def test_restoring_cells_beside_every_library_cell(source, clean, workdir):
    """Every restoring cell's sides (its NWell tie reaches one) against every library cell's: kit
    DRC clean. Lab 10 with knurl_maj3_1's tie piece at 0.40 (0.120 um2, Act.d 0.122) fails on
    Act.d and nothing else."""
    from knurl.signoff.drc import run_drc
    built = {}
    for lab in labs.library_labs():
        src = CASES / f"{source}.py" if source != "reference" and lab.name == "10-carry-maj" else lab.file("reference.py")
        _, gds = build_source(src, workdir / "gds" / lab.name)
        built.update(gds)
    names = [c.name for name in RESTORING_LABS for c in labs.load(name).cells]
    if not clean:
        names = ["knurl_maj3_1"]
    result = run_drc(_beside_every_library_cell(built, names, tap_gds(), workdir / "beside.gds"), "beside_every_cell",
                     workdir / "drc")
    if clean:
        assert result.clean, result.summary()
    else:
        assert not result.clean and {v.rule for v in result.violations} == {"Act.d"}, result.summary()
