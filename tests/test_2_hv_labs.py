"""The 3.3 V (thick-oxide) labs 13-16: the hv frame, devices, supplies and drive levels; each
reference at full marks (every gate, tt and ss at 3.3 / 3.0 V); a planted fault
(tests/cases/hv_feynman_thin_gates.py: NMOS gates at the lv length) that DRC and LVS must fail,
and one without the frame's ThickGateOx (tests/cases/hv_feynman_no_frame_oxide.py) that ABUT must fail.
Lab 16's three cells take about 40 s on two cores."""
from pathlib import Path

import pytest

from knurl import devices, lab as labs
from knurl.build import build_source, load_source
from knurl.errors import KnurlError
from knurl.frame import HEIGHT, HV, LV, TIE_HALF, ROW, new_cell
from knurl.signoff import gates, lvs, sim
from knurl.signoff.taps import tap_gds
from conftest import needs_tools

CASES = Path(__file__).resolve().parent / "cases"
HV_LABS = {"13-hv-frame": ["knurl_hv_tap", "knurl_hv_fill"], "14-hv-feynman": ["knurl_hv_feynman"],
           "15-hv-fredkin": ["knurl_hv_fredkin"],
           "16-hv-cuccaro-slice": ["knurl_hv_maj", "knurl_hv_uma", "knurl_hv_cuccaro_slice"]}



def check(lab_name: str, source: Path, work: Path) -> dict:
    """Build a layout source and run every gate on each cell of the lab, as `knurl check` does."""
    lab = labs.load(lab_name)
    _, gds = build_source(source, work / "gds")
    out = {}
    for plan in lab.cells:
        probe = None
        if plan.kind in ("tap", "fill"):
            from knurl.signoff.taps import probe as probe_of
            probe = probe_of(lab.variant)
        items = gates.check_cell(lab, plan, gds[plan.name], tap_gds(lab.variant), work / plan.name, probe)
        for item in items:
            print(f"{plan.name} {item.name:5s} {item.points:3d}/{gates.POINTS[item.name]} {item.detail}")
        out[plan.name] = {item.name: item for item in items}
    return out


# -- no tools --------------------------------------------------------------------------------
def test_hv_labs_are_hv_with_their_cells_and_levels():
    for name, cells in HV_LABS.items():
        lab = labs.load(name)
        assert sorted(p.name for p in lab.path.iterdir() if p.name != "__pycache__") == sorted(labs.LAB_FILES)
        assert lab.variant == "hv" and [c.name for c in lab.cells] == cells
        for plan in lab.cells:
            drive = lab.drive(plan)
            assert (drive.family, drive.mid, drive.amplitude) == ("hv", 1.65, 1.3)
        text = lab.file("schematic.spice").read_text()
        assert "sg13_lv_" not in text and ("sg13_hv_nmos" in text or name == "13-hv-frame")
    # the lv labs keep their levels and family
    drive = labs.load("03-feynman").drive(labs.load("03-feynman").cells[0])
    assert (drive.family, drive.mid, drive.amplitude) == ("lv", sim.MID, sim.AMPLITUDE)


def test_hv_frame_keeps_the_hv_rules():
    nw0 = HV.nwell_y[0]
    assert round(nw0 - HV.nmos_low[1], 3) >= 0.62            # NW.d1
    assert round(HV.pmos_low[0] - nw0, 3) >= 0.62            # NW.c1
    assert round(ROW - TIE_HALF - (HV.pmos_low[1] + 0.40), 3) >= 0.03   # pSD.i1 growth vs the tie, pSD.d1
    assert round(HV.nmos_low[0] - (TIE_HALF + 0.03), 3) >= 0.40         # tie pSD vs NFET gate, pSD.j1
    assert round(ROW - TIE_HALF - nw0, 3) >= 0.62 and HV.nwell_overhang >= 0.62   # NW.e1
    assert (HV.l_nmos, HV.l_pmos) == (0.45, 0.40)            # Gat.a3, Gat.a4
    cell = new_cell("x", 3, HV)
    (tgo,) = cell.markers                                    # no kit pSD pattern: hv cells abut no kit cell
    assert tgo.layer == "ThickGateOx" and tgo.x0 < 0 and tgo.x1 > cell.width and tgo.y0 < -0.43 and tgo.y1 > HEIGHT + 0.43
    assert {m.layer for m in new_cell("x", 3, LV).markers} == {"pSD"}


def test_no_lv_reference_draws_hv():
    for lab in labs.all_labs():
        if lab.variant != "lv":
            continue
        for cell in load_source(lab.file("reference.py")):
            assert not any(m.layer == "ThickGateOx" for m in cell.markers), cell.name
            assert not any(b.on and "hv" in b.on for b in cell.boxes), cell.name


def test_hv_deck_uses_hv_models_supplies_and_levels():
    lab = labs.load("14-hv-feynman")
    plan = lab.cells[0]
    table = [{"A": 0, "B": 1, "Q": 1, "QN": 0}]
    for corner, vdd, temp in (("tt", "3.3", "25.0"), ("ss", "3.0", "125.0")):
        deck, checks = sim.dual_line_deck(Path("x.spice"), "T", ["A"], plan.pairs("input"), plan.pairs("output"),
                                          table, corner, lab.drive(plan))
        assert f".lib cornerMOShv.lib mos_{corner}" in deck and f"VDD VDD 0 {vdd}" in deck and f".temp {temp}" in deck
        assert "2.9500" in deck and "0.3500" in deck and "1.6500" in deck   # 1.65 +- 1.3
        assert all(c.mid == 1.65 and c.amplitude == 1.3 for _, c in checks)


def test_bad_variant_and_levels_are_one_line_errors(tmp_path):
    path = tmp_path / "pins.toml"
    for plan, words in (({"variant": "mv"}, "variant"), ({"drive": {"mid": "x"}}, "positive number"),
                        ({"variant": "hv", "drive": {"amplitude": 2.0}}, "leaves 0 .. 3.3"),
                        ({"drive": {"swing": 1}}, "only mid and amplitude")):
        with pytest.raises(KnurlError) as exc:
            labs._electrical(path, plan)
        assert words in str(exc.value) and "\n" not in str(exc.value)
    with pytest.raises(KnurlError):
        devices.family("mv")


def test_cdl_turns_hv_instances_into_m_cards(tmp_path):
    cdl = lvs.to_cdl(labs.load("14-hv-feynman").file("schematic.spice"), tmp_path / "x.cdl").read_text()
    cards = [l.split()[0] for l in cdl.splitlines() if "sg13_hv_" in l]
    assert len(cards) == 8 and all(c.startswith("M") for c in cards)


# -- tools -----------------------------------------------------------------------------------
@needs_tools
def test_hv_feynman_extracts_hv_devices_and_lvs_fails_on_thin_gates(workdir):
    """The fast check that can fail: extraction + netgen/KLayout LVS only (~10 s)."""
    lab = labs.load("14-hv-feynman")
    plan = lab.cells[0]
    tap = tap_gds("hv")
    results = {}
    for label, source in (("ref", lab.file("reference.py")), ("thin", CASES / "hv_feynman_thin_gates.py")):
        work = workdir / label
        _, gds = build_source(source, work / "gds")
        ctx = gates.contexts(plan.name, gds[plan.name], tap, work, variant="hv")
        item, net = gates.lvs_item(lab, plan, ctx, work / "lvs")
        print(label, item.detail)
        results[label] = (item, net.read_text())
    item, text = results["ref"]
    assert item.ok and text.count("sg13_hv_nmos") == 4 and text.count("sg13_hv_pmos") == 4 and "sg13_lv_" not in text
    assert not results["thin"][0].ok


@needs_tools
@pytest.mark.parametrize("name", ["13-hv-frame", "14-hv-feynman", "15-hv-fredkin"])
def test_hv_reference_full_marks(workdir, name):
    lab = labs.load(name)
    for cell, items in check(name, lab.file("reference.py"), workdir / "build" / "ref").items():
        bad = {n: i.detail for n, i in items.items() if not i.ok}
        assert not bad, (cell, bad)
        assert "3.3/3 V" in items["SIM"].detail or "at tt and ss" in items["SIM"].detail
        assert "hv" in items["ABUT"].detail


@needs_tools
def test_hv_cuccaro_slice_full_marks(workdir):
    lab = labs.load("16-hv-cuccaro-slice")
    for cell, items in check(lab.name, lab.file("reference.py"), workdir / "build" / "ref").items():
        bad = {n: i.detail for n, i in items.items() if not i.ok}
        assert not bad, (cell, bad)


@needs_tools
def test_thin_gate_hv_feynman_fails_drc_and_lvs(workdir):
    items = check("14-hv-feynman", CASES / "hv_feynman_thin_gates.py", workdir / "build" / "thin")["knurl_hv_feynman"]
    assert not items["DRC"].ok and "Gat.a3" in items["DRC"].detail
    assert not items["LVS"].ok


@needs_tools
def test_hv_feynman_without_the_frame_oxide_fails_abut(workdir):
    """Magic's own ThickGateOx (0.27 around hv diffusion) leaves slivers between abutted cells:
    the reason the hv frame draws it over the whole cell."""
    items = check("14-hv-feynman", CASES / "hv_feynman_no_frame_oxide.py", workdir / "build" / "noox")["knurl_hv_feynman"]
    assert not items["ABUT"].ok and "TGO.e" in items["ABUT"].detail
