"""The LVS gate's three terms (netgen on Magic's extraction, the schematic's port order against the
pin plan's, the kit's KLayout LVS in deep mode on the cell as an instance), on lab 03's reference
layout against damaged copies of its schematic:
- the shared case c-lvs-portswap (two ports exchanged in the .subckt line; one device's W x1.011,
  just past the kit's netgen setup's 1 %) through every gate as `knurl ref` runs them: LVS alone
  fails, each term that can see the damage says so;
- W x1.009 and x0.991, inside netgen's 1 % on each side: netgen matches, the kit's KLayout LVS
  (which the kit sets no MOS tolerance) does not, and the item fails on that one term;
- the item fails when any one term fails and the rest match (each term in turn);
- netgen's report read strictly: a property error under a "Circuits match uniquely." verdict
  fails, a report cut before its final result is no verdict;
- every lab's schematic lists its ports in its pin plan's order;
- a restoring cell with its ties dropped (all, the upper substrate tie alone, the NWell tie alone:
  planted bugs in tests/cases/) matches netgen on the flattened row and fails the kit's deep run
  alone, naming the cell and its extra supply pins; every restoring reference matches there.
The damage suite (tests/test_5_damage.py) makes the W, L and port damages on every dual-line and
restoring cell."""
import dataclasses
import shutil
from pathlib import Path

import pytest

from knurl import lab as labs
from knurl.build import build_cells, load_source
from knurl.cli import run_gates
from knurl.errors import KnurlError
from knurl.signoff import gates, lvs
from knurl.signoff.taps import tap_gds
from conftest import CASES, needs_tools, shared_case_file

FEYNMAN_ORDER = ["A", "AN", "B", "BN", "Q", "QN", "VDD", "VSS"]


def lab_copy(name: str, schematic_text: str, folder: Path):
    """The lab's folder copied with another schematic.spice: the Lab the gates check."""
    lab = labs.load(name)
    shutil.copytree(lab.path, folder, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "schematic.spice").write_text(schematic_text)
    return dataclasses.replace(lab, path=folder)


def shared_case(name: str) -> str:
    return shared_case_file("c-lvs-portswap", name).read_text()


def with_w(text: str, new_w: str) -> str:
    """Lab 03's schematic with XN1's W (0.5u) set to new_w."""
    old = "XN1 B  AN Q  VSS sg13_lv_nmos w=0.5u "
    assert text.count(old) == 1
    return text.replace(old, f"XN1 B  AN Q  VSS sg13_lv_nmos w={new_w} ")


@pytest.fixture(scope="module")
def feynman_layout(tmp_path_factory):
    """Lab 03's reference built and placed between tap cells once for this module's LVS runs
    (in a folder of its own: the tap cell is built under the current folder's build/)."""
    work = tmp_path_factory.mktemp("lvs_feynman")
    lab = labs.load("03-feynman")
    cell = next(c for c in load_source(lab.file("reference.py")) if c.name == "knurl_feynman")
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(work)
        gds = build_cells([cell], work / "gds")["knurl_feynman"]
        return gates.contexts("knurl_feynman", gds, tap_gds(), work)


def lvs_on(lab, ctx: dict, work: Path):
    work.mkdir(parents=True)
    item, _ = gates.lvs_item(lab, lab.cells[0], ctx, work)
    return item


@needs_tools
@pytest.mark.parametrize("case", ["schematic_portswap.spice", "schematic_w1011.spice"])
def test_shared_case_fails_lvs_alone(case, workdir, tmp_path, capsys):
    """c-lvs-portswap: the file placed as lab 03's schematic.spice, then every gate as `knurl ref`
    runs them on the reference layout: LVS 0/20, every other gate 20/20."""
    lab = lab_copy("03-feynman", shared_case(case), tmp_path / "03-feynman")
    got, total = run_gates(lab, lab.file("reference.py"), tmp_path / "build", "reference")
    out = capsys.readouterr().out
    items = {l.split()[1]: l for l in out.splitlines() if l.startswith("  knurl_feynman")}
    assert " 0/20" in items["LVS"], out
    assert all("20/20" in items[g] for g in ("DRC", "SIM", "PINS", "ABUT")), out
    assert (got, total) == (80, 100), out
    # both engines see the damage; the port order only where the .subckt line changed
    assert "netgen: circuits match uniquely" not in items["LVS"], items["LVS"]
    assert "kit KLayout LVS (deep): netlists don't match" in items["LVS"], items["LVS"]
    if case == "schematic_portswap.spice":
        assert "ports out of the pin plan's order: B at A's place, A at B's place" in items["LVS"], items["LVS"]
    else:
        assert "netgen: property errors (w 5e-07 vs 5.055e-07" in items["LVS"], items["LVS"]
        assert "ports in the pin plan's order" in items["LVS"], items["LVS"]


@needs_tools
@pytest.mark.parametrize("new_w", ["0.5045u", "0.4955u"])
def test_w_inside_netgens_tolerance_fails_on_klayout_alone(new_w, feynman_layout, tmp_path):
    """x1.009 and x0.991: inside the kit's netgen 1 % on each side, so netgen matches; the kit's
    KLayout LVS compares W with no tolerance and fails, and the item fails on it alone."""
    base = labs.load("03-feynman").file("schematic.spice").read_text()
    lab = lab_copy("03-feynman", with_w(base, new_w), tmp_path / "lab")
    item = lvs_on(lab, feynman_layout, tmp_path / "lvs")
    assert not item.ok, item.detail
    assert item.detail.startswith("netgen: circuits match uniquely; ports in the pin plan's order; "), item.detail
    assert "; kit KLayout LVS (deep): netlists don't match (knurl_feynman NoMatch" in item.detail, item.detail


@needs_tools
def test_reference_matches_on_every_term(feynman_layout, tmp_path):
    item = lvs_on(labs.load("03-feynman"), feynman_layout, tmp_path / "lvs")
    assert item.ok, item.detail
    assert item.detail == ("netgen: circuits match uniquely; ports in the pin plan's order; "
                           "kit KLayout LVS (deep): netlists match"), item.detail


def test_the_item_fails_when_any_one_term_fails():
    names = ("netgen", "ports", "klayout")
    for bad in names:
        results = [lvs.LvsResult(n, n != bad, f"{n} {'fails' if n == bad else 'matches'}", Path(".")) for n in names]
        ok, detail = lvs.verdict(results)
        assert not ok and f"{bad} fails" in detail, (bad, detail)
    ok, _ = lvs.verdict([lvs.LvsResult(n, True, n, Path(".")) for n in names])
    assert ok
    with pytest.raises(KnurlError):
        lvs.verdict([])                      # a term that never ran is no pass


def test_port_order_is_compared_by_position(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(".subckt knurl_feynman B AN A BN Q QN VDD VSS\n.ends knurl_feynman\n")
    got = lvs.port_order(swapped, "knurl_feynman", FEYNMAN_ORDER)
    assert not got.match and "B at A's place, A at B's place" in got.detail, got.detail
    same = tmp_path / "same.spice"
    same.write_text(".subckt knurl_feynman A AN B BN Q QN\n+ VDD VSS\n.ends knurl_feynman\n")
    assert lvs.port_order(same, "knurl_feynman", FEYNMAN_ORDER).match
    short = tmp_path / "short.spice"
    short.write_text(".subckt knurl_feynman A AN B BN Q QN VDD\n.ends knurl_feynman\n")
    got = lvs.port_order(short, "knurl_feynman", FEYNMAN_ORDER)
    assert not got.match and "7 ports against the plan's 8" in got.detail, got.detail
    # the context cannot instantiate a port list of another length by position: one line, no netlist
    with pytest.raises(KnurlError, match="has 7 ports"):
        lvs.context_schematic(short, "knurl_feynman", FEYNMAN_ORDER, FEYNMAN_ORDER, "ctx", tmp_path / "ctx.spice")


def test_context_instantiates_the_schematic_by_the_pin_plans_order(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(".subckt knurl_feynman B AN A BN Q QN VDD VSS\n.ends knurl_feynman\n")
    ctx = lvs.context_schematic(swapped, "knurl_feynman", ["VSS", "VDD", "A", "AN", "B", "Q", "BN", "QN"],
                                FEYNMAN_ORDER, "ctx_knurl_feynman", tmp_path / "ctx.spice").read_text()
    # the layout's A goes where the plan puts A: the schematic's first port, which it calls B
    assert "\nX0 A AN B BN Q QN VDD VSS knurl_feynman\n" in ctx, ctx


def test_every_schematic_lists_its_ports_in_the_pin_plans_order():
    for lab in labs.all_labs():
        for plan in lab.cells:
            got = lvs.port_order(lab.file("schematic.spice"), plan.name, [p.name for p in plan.pins])
            assert got.match, f"{lab.name}: {got.detail}"


@needs_tools
def test_netgen_report_is_read_strictly(workdir, tmp_path):
    """A W just past 1 % on a device netgen can place uniquely (knurl_xor2_1's output NMOS): the
    verdict line says "Circuits match uniquely." and the property error follows it; that fails.
    The same report cut before its final result is no verdict, and a missing one neither."""
    lab = labs.load("08-tg-xor")
    old = "XN5 X Y VSS VSS sg13_lv_nmos w=0.56u "
    text = lab.file("schematic.spice").read_text()
    assert text.count(old) == 2
    damaged = lab_copy("08-tg-xor", text.replace(old, "XN5 X Y VSS VSS sg13_lv_nmos w=0.56616u ", 1), tmp_path / "lab")
    cell = next(c for c in load_source(lab.file("reference.py")) if c.name == "knurl_xor2_1")
    gds = build_cells([cell], tmp_path / "gds")["knurl_xor2_1"]
    ctx = gates.contexts("knurl_xor2_1", gds, tap_gds(), tmp_path)
    (tmp_path / "lvs").mkdir()
    item, _ = gates.lvs_item(damaged, damaged.cells[0], ctx, tmp_path / "lvs", first_failure=True)
    report = (tmp_path / "lvs" / "netgen.out").read_text()
    assert "Final result: Circuits match uniquely." in report
    # netgen's delta is taken against the mean of the two: 0.00616 / 0.56308 = 1.094 %
    assert not item.ok and item.detail == ("netgen: property errors (w 5.6e-07 vs 5.6616e-07: delta 1.09%, "
                                           "cutoff 1%)"), item.detail
    # the older wording only: still a failure
    older = tmp_path / "older.out"
    older.write_text(report.replace("The following cells had property errors", "The following cells:")
                     .replace("with property errors", ""))
    assert "Property errors were found." in older.read_text()
    assert not lvs.parse_netgen(older).match
    cut = tmp_path / "cut.out"
    cut.write_text(report.split("Final result:")[0])
    with pytest.raises(KnurlError, match="no final result"):
        lvs.parse_netgen(cut)
    empty = tmp_path / "empty.out"
    empty.write_text("")
    with pytest.raises(KnurlError, match="no final result"):
        lvs.parse_netgen(empty)


def test_kit_netgen_setup_gives_mos_devices_one_percent():
    """The tolerance the W / L damages step past, read from the kit's setup as it stands:
    `property ... tolerance {w 0.01} {l 0.01}` in its section of MOS devices."""
    for model in lvs.MOS_MODELS:
        assert lvs.mos_tolerance(model) == {"w": 0.01, "l": 0.01}, model
    with pytest.raises(KnurlError, match="no W/L tolerance"):
        lvs.mos_tolerance("nokit_nmos")


@needs_tools
@pytest.mark.parametrize("case, layout_pins", [
    ("maj3_ties_removed", "$0 VSS X VDD B A C $7 VSS"),          # as the cell was before it carried ties
    ("maj3_upper_tie_removed", "VSS X VDD B A C VSS"),           # the upper VSS rail on its own
    ("maj3_nwell_tie_removed", "VSS X VDD B A C $6"),            # the NWell on its own
], ids=["ties_removed", "upper_tie_removed", "nwell_tie_removed"])
def test_a_cell_joined_only_by_its_row_fails_the_kit_lvs_alone(case, layout_pins, workdir):
    """A restoring cell (devices on both VSS rails) with one of its ties dropped: flattened between
    tap cells the row joins what the cell does not, so netgen and the port order match; the kit's
    KLayout LVS in deep mode reads the cell as an instance, as a routed block holds it, and fails it
    with the layout's pins (c-block-lvs: the same cells failed the kit's LVS on a block's merged GDS)."""
    lab = labs.load("10-carry-maj")
    plan = lab.cells[0]
    cells = [c for c in load_source(CASES / f"{case}.py") if c.name == plan.name]
    gds = build_cells(cells, workdir / "gds")[plan.name]
    ctx = gates.contexts(plan.name, gds, tap_gds(), workdir)
    (workdir / "lvs").mkdir()
    item, _ = gates.lvs_item(lab, plan, ctx, workdir / "lvs")
    assert not item.ok, item.detail
    assert item.detail.startswith("netgen: circuits match uniquely; ports in the pin plan's order; "
                                  "kit KLayout LVS (deep): netlists don't match (knurl_maj3_1 NoMatch "
                                  f"(layout pins {layout_pins}; schematic A B C X VDD VSS)"), item.detail


@needs_tools
def test_restoring_references_match_as_instances(workdir):
    """Every restoring reference (each drawn with its ties) through the LVS item: the kit's deep
    run matches each cell on its own."""
    for name in ("08-tg-xor", "09-mirror-fa", "10-carry-maj"):
        lab = labs.load(name)
        built = build_cells(load_source(lab.file("reference.py")), workdir / name / "gds")
        for plan in lab.cells:
            ctx = gates.contexts(plan.name, built[plan.name], tap_gds(), workdir / name / plan.name)
            (workdir / name / plan.name / "lvs").mkdir()
            item, _ = gates.lvs_item(lab, plan, ctx, workdir / name / plan.name / "lvs")
            assert item.ok and item.detail.endswith("kit KLayout LVS (deep): netlists match"), item.detail
