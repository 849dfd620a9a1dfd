"""Labs 04-fredkin, 05-toffoli and 12-peres-half-adder, the single-cell transmission-gate labs:
the references at full marks (every gate; the SIM item runs tt and ss, lab 12 with its
three-phase drive). Their planted faults (tests/cases/fredkin_*.py, peres_*.py) run in the
damage suite, which needs LVS and SIM to fail on each. Each test is one check_cell (~30 s)."""
from pathlib import Path

import pytest

from knurl.signoff import gates
from knurl import lab as labs
from knurl.build import build_source
from knurl.signoff.taps import tap_gds
from conftest import needs_tools



def check(lab_name: str, source: Path, work: Path) -> dict:
    """Build a layout source and run every gate on the lab's cell, as `knurl check` does."""
    lab = labs.load(lab_name)
    plan = lab.cells[0]
    _, gds = build_source(source, work / "gds")
    items = gates.check_cell(lab, plan, gds[plan.name], tap_gds(), work / plan.name)
    for item in items:
        print(f"{plan.name} {item.name:5s} {item.points:3d}/{gates.POINTS[item.name]} {item.detail}")
    return {item.name: item for item in items}


def test_lab_folders_hold_exactly_the_lab_files():
    for name, cell, commands in (("04-fredkin", "knurl_fredkin", {"A"}), ("05-toffoli", "knurl_toffoli", {"A", "B"}),
                                 ("12-peres-half-adder", "knurl_peres", {"A"})):
        lab = labs.load(name)
        assert sorted(p.name for p in lab.path.iterdir() if p.name != "__pycache__") == sorted(labs.LAB_FILES)
        assert [c.name for c in lab.cells] == [cell] and lab.cells[0].commands() == commands


def test_peres_drive_nests_three_phases():
    plan = labs.load("12-peres-half-adder").cells[0]
    # A (gates only) first, B (Feynman data, Toffoli gate) next, C last
    assert [plan.drive().phase(p) for p in ("A", "B", "C", "Q", "R")] == [0, 1, 2, 1, 2]


@needs_tools
@pytest.mark.parametrize("name", ["04-fredkin", "05-toffoli", "12-peres-half-adder"])
def test_reference_full_marks_at_tt_and_ss(workdir, name):
    lab = labs.load(name)
    items = check(name, lab.file("reference.py"), workdir / "build" / "ref")
    bad = {n: i.detail for n, i in items.items() if not i.ok}
    assert not bad, bad
    assert "at tt and ss" in items["SIM"].detail
