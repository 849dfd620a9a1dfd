"""The library abutment array: every lab's reference cell against every other (and itself) on
both side edges, between tap cells, beside kit cells, kit DRC clean; a damaged copy is caught."""
from __future__ import annotations

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from knurl import lab as labs
from knurl.frame import MAX_TAP_SPACING
from knurl.guards import abutarray
from knurl.guards.abutarray import TAP, LibCell, chains, required_abutments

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
    assert array.rows == n * (n + 1) // 2 + n             # one row per unordered pair, one of kit fillers per cell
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
    for a in names:                                       # the filler row: each kit filler beside a tap and
        want[a] += 2 * len(abutarray.KIT_FILLERS)         # between two of the cell, both rows
        want[TAP] += len(abutarray.KIT_FILLERS) + 1
        for filler, _ in abutarray.KIT_FILLERS:
            want[filler] += 6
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


@needs_tools
def test_every_cell_beside_every_kit_filler_and_the_fillers_own_faults(array):
    """The filler rows are in the (clean) array; on its own the kit's sg13g2_fill_1 fails pSD.k
    (its strip is 0.62 x 0.36 um), the other fillers pass: that failure is the kit cell's own."""
    assert array.kit_alone is not None
    assert set(array.kit_alone.by_rule()) == {"pSD.k"}, array.kit_alone.summary()
    xs = [float(w.split(",")[0]) for w in array.kit_alone.by_rule()["pSD.k"]]
    assert xs and all(-0.1 <= x <= 0.6 for x in xs)            # sg13g2_fill_1 stands at x 0 .. 0.48


@needs_tools
def test_a_cell_without_its_rail_psd_fails_beside_a_kit_fill_1(tmp_path):
    bad = abutarray.damaged_array(tmp_path, progress=lambda s: None, damage="rail_psd")
    assert "pSD.k" in bad.drc.by_rule(), bad.drc.summary()


# -- reports/area.md (library-wide like the array: every lab's reference, generated) ----------
