"""Lab 12-peres-half-adder: the folder holds the lab files, the reference at full marks (every
gate; the SIM item runs tt and ss, with the three-phase drive). The planted fault
(tests/cases/peres_b_link_cut.py) runs in the damage suite, which needs LVS and SIM to fail."""
import shutil
from pathlib import Path

import pytest

from knurl import gates, lab as labs
from knurl.build import build_source
from knurl.cli import tap_gds

LAB = "12-peres-half-adder"
needs_tools = pytest.mark.skipif(
    any(shutil.which(t) is None for t in ("ngspice", "magic", "netgen", "iverilog", "klayout"))
    or not Path("/opt/pdk/ihp-sg13g2").is_dir(),
    reason="the EDA tools or the SG13G2 kit are not installed")


def check(source: Path, work: Path) -> dict:
    """Build a layout source and run every gate on the lab's cell, as `knurl check` does."""
    lab = labs.load(LAB)
    plan = lab.cells[0]
    _, gds = build_source(source, work / "gds")
    items = gates.check_cell(lab, plan, gds[plan.name], tap_gds(), work / plan.name)
    for item in items:
        print(f"{plan.name} {item.name:5s} {item.points:3d}/{gates.POINTS[item.name]} {item.detail}")
    return {item.name: item for item in items}


def test_lab_folder_holds_exactly_the_lab_files():
    lab = labs.load(LAB)
    assert sorted(p.name for p in lab.path.iterdir() if p.name != "__pycache__") == sorted(labs.LAB_FILES)
    assert [c.name for c in lab.cells] == ["knurl_peres"]
    plan = lab.cells[0]
    assert plan.commands() == {"A"}
    # the nested drive: A (gates only) first, B (Feynman data, Toffoli gate) next, C last
    assert [plan.drive().phase(p) for p in ("A", "B", "C", "Q", "R")] == [0, 1, 2, 1, 2]


@needs_tools
def test_reference_full_marks_at_tt_and_ss(workdir):
    items = check(labs.load(LAB).file("reference.py"), workdir / "build" / "ref")
    bad = {n: i.detail for n, i in items.items() if not i.ok}
    assert not bad, bad
    assert "at tt and ss" in items["SIM"].detail
