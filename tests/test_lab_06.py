"""Lab 06-cuccaro-slice: knurl_maj, knurl_uma and knurl_cuccaro_slice.

- knurl_uma scores full marks (every gate; the SIM item runs tt and ss).
- knurl_maj and knurl_cuccaro_slice score full marks on DRC, LVS, PINS and ABUT. Their SIM item
  is held to full marks as a strict xfail: no correct MAJ meets the one-phase drive (some gate of
  the carry is controlled by a data line and leaves the output off the rest level, LAB.md), so
  the test says so today and fails the day the drive lets them pass. A second test pins down
  that every peak is right and only the rest check fails, by a floating level, not a wrong one.
- Two slices abutted in a row (between taps) are kit-DRC clean, and the carry pins of one slice
  meet the next slice's at the same heights.
"""
import shutil
from pathlib import Path

import pytest

from knurl import extract, gates, lab as labs, sim, verilog
from knurl.assemble import Assembly
from knurl.build import build_source, load_source
from knurl.cli import tap_gds
from knurl.drc import run_drc

LAB = "06-cuccaro-slice"
CELLS = ("knurl_maj", "knurl_uma", "knurl_cuccaro_slice")
COMMANDS = ({"B"}, {"P"}, {"B"})
# (left-edge pin, right-edge pin) that meet when two slices abut
CARRIES = (("CIN", "CINT"), ("CINN", "CINTN"), ("COUT", "CINTP"), ("COUTN", "CINTPN"))
ONE_PHASE = ("no correct MAJ meets the one-phase drive: the carry's pass gates are controlled by a "
             "data line and leave the output floating ~0.15-0.19 V off 0.6 V at rest (LAB.md)")

needs_tools = pytest.mark.skipif(
    any(shutil.which(t) is None for t in ("ngspice", "magic", "netgen", "iverilog", "klayout"))
    or not Path("/opt/pdk/ihp-sg13g2").is_dir(),
    reason="the EDA tools or the SG13G2 kit are not installed")


@pytest.fixture(scope="module")
def scores(tmp_path_factory):
    """Every gate on one reference cell, run once per cell for the whole module."""
    root = tmp_path_factory.mktemp("lab06")
    cache = {}

    def get(cell):
        if cell not in cache:
            with pytest.MonkeyPatch.context() as mp:
                mp.chdir(root)              # knurl builds the tap cell under ./build
                lab = labs.load(LAB)
                plan = next(c for c in lab.cells if c.name == cell)
                _, gds = build_source(lab.file("reference.py"), root / "gds")
                items = gates.check_cell(lab, plan, gds[cell], tap_gds(), root / cell)
            for item in items:
                print(f"{cell} {item.name:5s} {item.points:3d}/{gates.POINTS[item.name]} {item.detail}")
            cache[cell] = ({item.name: item for item in items}, root / cell)
        return cache[cell]
    return get


def test_lab_folder_holds_exactly_the_lab_files():
    lab = labs.load(LAB)
    assert sorted(p.name for p in lab.path.iterdir() if p.name != "__pycache__") == sorted(labs.LAB_FILES)
    assert tuple(c.name for c in lab.cells) == CELLS
    assert tuple(c.commands() for c in lab.cells) == COMMANDS
    built = {c.name: c for c in load_source(lab.file("stub.py"))}
    assert set(built) == set(CELLS)
    for plan in lab.cells:
        assert round(built[plan.name].width / 0.48) == plan.sites


def test_carry_pins_meet_when_slices_abut():
    lab = labs.load(LAB)
    cell = next(c for c in load_source(lab.file("reference.py")) if c.name == "knurl_cuccaro_slice")
    plan = {p.name: p for p in next(c for c in lab.cells if c.name == cell.name).pins}
    pins = {p.name: p for p in cell.pins}
    for left, right in CARRIES:
        lp, rp = pins[left], pins[right]
        assert lp.layer == rp.layer == "Metal1"
        assert lp.x0 == 0.0 and rp.x1 == cell.width, (left, right)
        assert (lp.y0, lp.y1) == (rp.y0, rp.y1), (left, right)
        assert plan[left].y == plan[right].y and lp.y0 <= plan[left].y <= lp.y1


@needs_tools
def test_uma_full_marks_at_tt_and_ss(scores):
    items, _ = scores("knurl_uma")
    bad = {n: i.detail for n, i in items.items() if not i.ok}
    assert not bad, bad
    assert "at tt and ss" in items["SIM"].detail


@needs_tools
@pytest.mark.parametrize("cell", ["knurl_maj", "knurl_cuccaro_slice"])
def test_layout_items_full_marks(scores, cell):
    items, _ = scores(cell)
    bad = {n: i.detail for n, i in items.items() if n != "SIM" and not i.ok}
    assert not bad, bad


@needs_tools
@pytest.mark.parametrize("cell", [pytest.param("knurl_maj", marks=pytest.mark.xfail(strict=True, reason=ONE_PHASE)),
                                  "knurl_uma",
                                  pytest.param("knurl_cuccaro_slice", marks=pytest.mark.xfail(strict=True, reason=ONE_PHASE))])
def test_sim_full_marks(scores, cell):
    items, _ = scores(cell)
    assert items["SIM"].ok, items["SIM"].detail


@needs_tools
@pytest.mark.parametrize("cell", ["knurl_maj", "knurl_cuccaro_slice"])
def test_maj_fails_only_on_the_rest_level(scores, cell):
    """On the extraction the SIM item used: every peak right at tt and ss; the wrong checks are
    rest checks, the output floating between 0.05 and 0.25 V off 0.6 V."""
    _, work = scores(cell)
    lab = labs.load(LAB)
    plan = next(c for c in lab.cells if c.name == cell)
    top = f"ctx_{cell}"
    pex = work / "pex" / f"{top}.pex.spice"
    ports = extract.subckt_ports(pex, top)
    ins, outs = plan.pairs("input"), plan.pairs("output")
    table = verilog.truth_table(lab.file("model.v"), cell, [t for t, _ in ins], [t for t, _ in outs], work / "model6")
    for corner in gates.CORNERS:
        checks = sim.run_dual_line(pex, top, ports, ins, outs, table, corner, work / "sim6", plan.commands())
        peaks = [c for c in checks if c.want != "rest"]
        wrong = [c for c in checks if not c.ok]
        assert all(c.ok for c in peaks), [(c.line, c.combo, c.volts) for c in peaks if not c.ok][:3]
        assert wrong and all(c.want == "rest" for c in wrong)
        assert all(0.05 < abs(c.volts - sim.MID) < 0.25 for c in wrong), [(c.line, c.volts) for c in wrong][:3]


@needs_tools
def test_row_of_two_slices_is_drc_clean(workdir):
    lab = labs.load(LAB)
    _, gds = build_source(lab.file("reference.py"), workdir / "gds")
    tap = tap_gds()
    row = Assembly("row_cuccaro_2")
    x = row.place(tap, "knurl_tap", 0)
    for _ in range(2):
        x += row.place(gds["knurl_cuccaro_slice"], "knurl_cuccaro_slice", x)
    row.place(tap, "knurl_tap", x)
    result = run_drc(row.write(workdir / "row_cuccaro_2.gds"), "row_cuccaro_2", workdir / "drc")
    print(f"row of two knurl_cuccaro_slice between taps: {result.summary()}")
    assert result.clean, result.summary()
