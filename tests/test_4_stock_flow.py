"""The library in the stock flow (issue 32), outside the routed block: the ihp-sg13g2 platform of
OpenROAD-flow-scripts as it is.

- the platform's PDN landings measured again (pdngen on an empty floorplan) and held to the
  frame's figures, the spacing to the tech LEF's;
- the band check (knurl.signoff.pdnband): every lab's cell clear of the landings; one grid inside
  the keep-out or the landing fails, on each side of every rail line, and on one layer alone;
- a stripe of each net over every library cell (knurl.block.stock.stripe_block): the kit's LVS
  matches and its DRC is clean; a Metal2 strap across the rail is caught by LVS there;
- pin access (knurl.block.stock.pin_access): every pin of every library cell reached at the 7 x
  offsets of its site on the platform's Metal2 tracks, R0 and MY, alone and between kit cells; a
  pin hemmed in is caught;
- and each of them given a missing or garbled input fails in one line."""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from knurl import cores, frame, lab as labs
from knurl.block import stock
from knurl.build import build_cells, build_source
from knurl.errors import KnurlError
from knurl.signoff.pdnband import band_problems, side_problems
from conftest import CASES, load_case

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef" / "knurl.lef"
needs_flow = pytest.mark.needs("openroad", "klayout", "magic", "kit", "drc-python")


# -- the landings -----------------------------------------------------------------------------------
@pytest.mark.needs("openroad", "kit")
def test_landings_are_the_frames(tmp_path):
    assert stock.landings(LEF, tmp_path) == frame.PDN_LANDING
    assert frame.PDN_KEEPOUT["Metal2"] == 0.355


def test_spacing_to_a_landing_is_the_tech_lefs():
    """The largest spacing of the row a landing's width selects in each layer's SPACINGTABLE (the
    landing runs 1.46 um or more, past every parallel-run column that matters here)."""
    text = (stock.platform_dir() / "lef/sg13g2_tech.lef").read_text()
    for layer, half in frame.PDN_LANDING.items():
        body = re.search(rf"^LAYER {layer}\b(.*?)^END {layer}", text, re.M | re.S).group(1)
        rows = [[float(v) for v in m.split()] for m in re.findall(r"^\s*WIDTH\s+([\d.\s]+?)\s*;?\s*$", body, re.M)
                if len(m.split()) > 1]
        row = [r for r in rows if r[0] <= 2 * half][-1]
        assert frame.PDN_SPACING[layer] == max(row[1:]), layer


@pytest.mark.needs("openroad", "kit")
def test_landings_need_the_site(tmp_path):
    bad = tmp_path / "no_site.lef"
    bad.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(KnurlError, match="openroad failed"):
        stock.landings(bad, tmp_path / "work")


# -- the band check ---------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def every_cell(tmp_path_factory) -> dict:
    """Every lab's reference (lv and hv, lab 11's adder too), built: {cell: GDS}."""
    out = {}
    work = tmp_path_factory.mktemp("cells")
    for lab in labs.all_labs():
        _, gds = build_source(lab.file("reference.py"), work / lab.name)
        out.update(gds)
    return out


@pytest.mark.needs("magic", "kit")
def test_every_lab_cell_is_clear_of_the_landings(every_cell):
    names = {c.name for lab in labs.all_labs() for c in lab.cells}
    assert set(every_cell) == names
    bad = {name: problems for name, gds in every_cell.items() if (problems := band_problems(gds, name))}
    assert not bad, bad


@pytest.mark.needs("magic", "kit")
@pytest.mark.parametrize("case", load_case("band_limits").cases(), ids=lambda c: c["name"])
def test_band_limit_cases(case, every_cell, tmp_path):
    planted = tmp_path / "planted.gds"
    load_case("band_limits").plant(every_cell["knurl_feynman"], "knurl_feynman", case, planted)
    problems = band_problems(planted, "knurl_feynman")
    if case["fails"] is None:
        assert problems == []
        return
    assert len(problems) == 1, problems
    assert problems[0].startswith(case["layer"]), problems
    assert ("a short to the rail" in problems[0]) == (case["fails"] == "short"), problems


@pytest.mark.parametrize("check", [band_problems, side_problems], ids=["band", "side"])
def test_band_and_side_checks_without_the_cell_fail(tmp_path, every_cell, check):
    assert check(every_cell["knurl_feynman"], "knurl_nothing") == ["no cell knurl_nothing in the GDS"]
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS")
    with pytest.raises(KnurlError):
        check(garbled, "knurl_feynman")


# -- the sides: no signal metal where a neighbour's may be ---------------------------------------
@pytest.mark.needs("magic", "kit")
def test_every_lab_cell_keeps_signal_metal_off_its_sides(every_cell):
    """Every lab's cell, lv and hv, lab 11's tiled adder too (its ABUT item holds the same rule)."""
    assert set(every_cell) == {c.name for lab in labs.all_labs() for c in lab.cells}
    bad = {name: p for name, gds in every_cell.items() if (p := side_problems(gds, name))}
    assert not bad, bad


@pytest.mark.needs("magic", "kit")
@pytest.mark.parametrize("case", load_case("side_limits").cases(), ids=lambda c: c["name"])
def test_side_limit_cases(case, every_cell, tmp_path):
    planted = tmp_path / "planted.gds"
    load_case("side_limits").plant(every_cell["knurl_feynman"], "knurl_feynman", [case], planted)
    problems = side_problems(planted, "knurl_feynman")
    if not case["fails"]:
        assert problems == []
        return
    assert len(problems) == 1, problems
    assert problems[0].startswith(case["layer"]) and f"{case['side']} side" in problems[0], problems


@pytest.mark.needs("magic", "kit")
def test_one_side_failing_while_the_rest_are_fit(every_cell, tmp_path):
    """Metal1 past the limit on the right; Metal1 on the left and Metal2 on both sides at it."""
    cases = load_case("side_limits").cases()
    chosen = [c for c in cases if (c["layer"], c["side"], c["fails"]) == ("Metal1", "right", True)
              or (not c["fails"] and (c["layer"], c["side"]) != ("Metal1", "right"))]
    planted = tmp_path / "planted.gds"
    load_case("side_limits").plant(every_cell["knurl_feynman"], "knurl_feynman", chosen, planted)
    problems = side_problems(planted, "knurl_feynman")
    assert len(problems) == 1 and problems[0].startswith("Metal1") and "right side" in problems[0], problems


@pytest.mark.needs("magic", "kit", "drc-python")
@pytest.mark.parametrize("case", ["side rule alone", "kit DRC alone"], ids=["side_rule_alone", "kit_drc_alone"])
def test_abut_fails_when_either_term_fails_alone(case, every_cell, workdir):
    """The ABUT item (gates.drc_items) on knurl_feynman with one planted shape
    (tests/cases/abut_terms.py): Metal2 at the left side that no kit cell and no copy of the cell
    meets (the side rule alone fails), and GatPoly 0.05 um from the left side that the side rule
    does not judge (the kit's DRC alone fails, Gat.b against the mirrored copy). Each fails ABUT
    with the other term clean, and DRC between taps passes. (workdir: the tap cell is built under
    the current folder's build/.)"""
    from knurl.signoff import gates
    from knurl.signoff.taps import tap_gds
    planted = workdir / "planted.gds"
    load_case("abut_terms").plant(every_cell["knurl_feynman"], "knurl_feynman", case, planted)
    ctx = gates.contexts("knurl_feynman", planted, tap_gds(), workdir / "ctx")
    drc, abut = gates.drc_items("knurl_feynman", ctx, workdir / "drc")
    assert drc.ok and not abut.ok, (drc.detail, abut.detail)
    if case == "side rule alone":
        assert "rows above and below: 0 errors; Metal2 at x 0.000..0.105" in abut.detail, abut.detail
        assert "of the cell's left side" in abut.detail, abut.detail
    else:
        assert re.search(r"rows above and below: \d+ errors: Gat\.b x\d+ at [^;]*; signal metal clear of both sides$",
                         abut.detail), abut.detail


# -- a stripe over every cell ---------------------------------------------------------------------
def _library(every_cell: dict) -> dict:
    return {c.name: every_cell[c.name] for lab in labs.library_labs() for c in lab.cells}


@pytest.mark.long(3)
@needs_flow
def test_a_stripe_of_each_net_over_every_library_cell(every_cell, tmp_path):
    lib = _library(every_cell)
    result = stock.stripe_block(LEF, lib, tmp_path, jobs=cores.available())
    # every cell covered across its whole width by a landing of each net
    widths = {c.name: round(c.sites * frame.SITE_WIDTH, 3) for lab in labs.library_labs() for c in lab.cells}
    for net in ("VDD", "VSS"):
        for name, width in widths.items():
            parts = sorted(s.covers for s in result.slots if s.cell == name and s.net == net)
            reach = 0.0
            for a, b in parts:
                assert a <= reach + 1e-9, (name, net, parts)
                reach = max(reach, b)
            assert reach >= width - 1e-9, (name, net, parts)
    assert result.checks["lvs"].ok, result.checks["lvs"].detail
    assert result.checks["drc"].ok, result.checks["drc"].detail


@pytest.mark.long(1)
@needs_flow
def test_a_metal2_strap_across_the_rail_fails_the_stripe_blocks_lvs(every_cell, tmp_path):
    (strap,) = build_cells([load_case("feynman_strap_across_rail").build()], tmp_path / "strap").values()
    assert band_problems(strap, "knurl_feynman")
    cells = {"knurl_tap": every_cell["knurl_tap"], "knurl_feynman": strap}
    result = stock.stripe_block(LEF, cells, tmp_path / "block", drc=False)
    assert not result.checks["lvs"].ok, result.checks["lvs"].detail


@needs_flow
def test_the_stripe_block_without_a_cells_gds_fails(every_cell, tmp_path):
    cells = {"knurl_tap": every_cell["knurl_tap"], "knurl_feynman": tmp_path / "missing.gds"}
    with pytest.raises(KnurlError):
        stock.stripe_block(LEF, cells, tmp_path / "block", drc=False)


# -- pin access -------------------------------------------------------------------------------------
def _signal_cells() -> list:
    plans = [c for lab in labs.library_labs() for c in lab.cells]
    pinless = [c.name for c in plans if not any(p.dir not in ("power", "ground") for p in c.pins)]
    assert set(pinless) == {c.name for c in plans if c.kind in ("tap", "fill")}, pinless
    return [c for c in plans if c.name not in pinless]


@pytest.mark.long(8)
@pytest.mark.needs("openroad", "kit")
def test_every_pin_reached_at_every_offset_and_orientation(tmp_path):
    plans = _signal_cells()
    with ThreadPoolExecutor(max_workers=cores.available()) as pool:
        results = list(pool.map(lambda p: stock.pin_access(LEF, p.name, p, tmp_path / p.name), plans))
    for r in results:
        assert len(r.placements) == 2 * 2 * stock.OFFSETS
        assert {(p.orient, p.offset, p.context) for p in r.placements} == {
            (o, k, c) for o in ("R0", "MY") for k in range(stock.OFFSETS) for c in ("alone", "between kit cells")}
    bad = [r.summary() for r in results if not r.ok]
    assert not bad, bad


@pytest.mark.needs("openroad", "kit")
def test_a_hemmed_in_pin_has_no_access_point(tmp_path):
    plan = SimpleNamespace(name="knurl_hemmed", sites=4, pins=[SimpleNamespace(name="A", dir="input")])
    result = stock.pin_access(CASES / "pin_hemmed_in.lef", plan.name, plan, tmp_path)
    assert not result.ok
    assert result.missing and all("/A " in m for m in result.missing), result.summary()


@pytest.mark.needs("openroad", "kit")
def test_pin_access_of_a_cell_the_lef_lacks_fails(tmp_path):
    plan = SimpleNamespace(name="knurl_nothing", sites=4, pins=[SimpleNamespace(name="A", dir="input")])
    with pytest.raises(KnurlError, match="openroad failed"):
        stock.pin_access(LEF, plan.name, plan, tmp_path)


def test_placements_take_every_offset_both_ways_in_both_contexts():
    rows = [(26.46 + 7.56 * i, 25.44, 300) for i in range(4)]
    places = stock.pin_placements("c", 2.88, rows, 0.96)
    site = frame.SITE_WIDTH
    for p in places:
        (row_x,) = {x for y, x, _ in rows if y == p.y}
        n = round((p.x - row_x) / site)
        assert n % stock.OFFSETS == p.offset
    xs = sorted((p.y, p.x, p.context) for p in places)
    for (ya, xa, ca), (yb, xb, _) in zip(xs, xs[1:]):
        if ya == yb:       # room for the gap, or for two kit cells (one each) between
            assert xb - xa >= 2.88 + (stock.GAP_SITES * site if ca == "alone" else 2 * 0.96) - 1e-9
