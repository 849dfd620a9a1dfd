"""The library abutment array: every lab's reference cell against every other (and itself) on
both side edges, between tap cells, beside kit cells, kit DRC clean; a damaged copy is caught."""
from __future__ import annotations

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from knurl.guards import abutarray
from knurl.reports import area, unmet
from knurl import lab as labs
from knurl.guards.abutarray import TAP, LibCell, chains, required_abutments
from knurl.frame import MAX_TAP_SPACING
from conftest import printed_goals

needs_tools = pytest.mark.needs("magic", "kit", "drc-python")


def test_required_abutments_cover_every_edge_pair():
    # n cells have 2n side edges; every unordered pair of them, an edge with itself included
    for n in (1, 2, 5):
        names = [f"c{i}" for i in range(n)]
        assert len(required_abutments(names)) == (2 * n) * (2 * n + 1) // 2


def test_a_cut_chain_keeps_every_abutment():
    for wa, wb in ((2.0, 3.0), (20.0, 3.0), (30.0, 30.0)):
        a, b = LibCell("a", "x", Path("a"), wa), LibCell("b", "x", Path("b"), wb)
        faces = set()
        for ch in chains(a, b):
            assert len(ch) >= 2
            assert len(ch) == 2 or sum(c.width for c, _ in ch) <= MAX_TAP_SPACING
            for (l, lo), (r, ro) in zip(ch, ch[1:]):
                faces.add(tuple(sorted(((l.name, "L" if lo == "MY" else "R"), (r.name, "R" if ro == "MY" else "L")))))
        assert faces == {tuple(sorted((("a", sa), ("b", sb)))) for sa in "LR" for sb in "LR"}


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    return abutarray.build_array(tmp_path_factory.mktemp("abutarray"), progress=lambda s: None)


@needs_tools
def test_array_is_drc_clean(array):
    assert array.drc.clean, f"{array.drc.summary()}; by row pair: {abutarray.culprits(array)}"
    assert array.drc.summary() == "0 errors"


@needs_tools
def test_array_holds_every_library_cell_and_every_pair(array):
    expected = {c.name for lab in labs.library_labs() for c in lab.cells}
    names = [c.name for c in array.cells]
    assert set(names) == expected and len(names) == len(expected)
    n = len(names)
    assert array.rows == n * (n + 1) // 2                 # one row per unordered pair
    assert array.missing == set()
    assert array.abutments >= required_abutments(names)
    # count instances: each pair's chain(s) as planned, a tap before every chain and one closing
    # each row, two kit cells (both rows) on each side of every chain
    layout = db.Layout()
    layout.read(str(array.gds))
    counted = Counter(inst.cell.name for inst in layout.cell(abutarray.TOP).each_inst())
    want = Counter()
    by_name = {c.name: c for c in array.cells}
    for i, a in enumerate(names):
        for b in names[i:]:
            cs = chains(by_name[a], by_name[b])
            for ch in cs:
                want.update(c.name for c, _ in ch)
                want[abutarray.KIT_LEFT] += 2
                want[abutarray.KIT_RIGHT] += 2
            want[TAP] += len(cs) + 1
    assert counted == want
    assert sum(counted.values()) == array.instances
    # every row spans the double height at y = 7.56 k, rows sharing VSS rails
    ys = sorted({round(inst.dcplx_trans.disp.y, 3) for inst in layout.cell(abutarray.TOP).each_inst()
                 if inst.cell.name == TAP})
    assert ys == [round(7.56 * k, 3) for k in range(array.rows)]


@needs_tools
def test_damaged_copy_is_caught(tmp_path):
    bad = abutarray.damaged_array(tmp_path, progress=lambda s: None)
    assert not bad.drc.clean
    assert any(rule.startswith("pSD") for rule in bad.drc.by_rule())


# -- reports/area.md (library-wide like the array: every lab's reference, generated) ----------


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


@needs_tools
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
