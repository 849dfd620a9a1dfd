"""The single-cell transmission-gate labs: 02-tg-pair, 03-feynman, 04-fredkin, 05-toffoli and
12-peres-half-adder. The references at full marks (every gate; the SIM item runs tt and ss, lab 12
with its three-phase drive): labs 02 and 03 through `knurl ref --strict`, the others through one
check_cell each (~30 s). Lab 03's planted fault (tests/cases/feynman_swapped.py) loses LVS and SIM
through `knurl check`'s run_gates; the other labs' planted faults (tests/cases/fredkin_*.py,
peres_*.py) run in the damage suite, which needs LVS and SIM to fail on each."""
from pathlib import Path

import pytest

from knurl import lab as labs
from knurl.build import build_source
from knurl.cli import run_gates
from knurl.signoff import gates
from knurl.signoff.taps import tap_gds
from conftest import CASES, needs_tools, ref_scores_full_marks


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


@pytest.mark.parametrize("name", ["02-tg-pair", "03-feynman"])
def test_reference_scores_full_marks(workdir, name, capsys):
    """`knurl ref LAB --strict`: every gate on the lab's reference, exit 0 only at full marks."""
    ref_scores_full_marks(name, capsys)


def test_planted_fault_feynman_swapped_loses_lvs_and_sim(workdir, capsys):
    lab = labs.load("03-feynman")
    got, _ = run_gates(lab, CASES / "feynman_swapped.py", workdir / "build" / "fault", "planted fault")
    out = capsys.readouterr().out
    items = {l.split()[1]: l for l in out.splitlines() if l.startswith("  knurl_feynman")}
    assert " 0/20" in items["LVS"], out
    assert " 0/20" in items["SIM"], out
    assert "20/20" in items["DRC"], out   # the fault is electrical, not geometric
