"""Lab 11-cuccaro-4bit: knurl_cuccaro4, the 4-bit adder tiled from lab 06's slice (issue 9).

- the lab folder, the pin plan's phases and the slice subcircuit shared with lab 06;
- the reference through every gate, SIM with all 512 combinations at tt and ss: full marks
  (about 9 minutes of one core, the two corners one after the other: docs/sim.md);
- the first pulse from the idle state at ss: right with the settle phase, its rests wrong
  without it (LAB.md, "The drive");
- a damaged copy (tests/cases/cuccaro4_closure_cut.py, the carry closure cut) fails LVS;
- the models agree that the subtractor undoes the adder.
Run backwards and with skewed commands (reports/backward.md, reports/skew.md): test_7_reports.py.
The damaged copy is not simulated: LVS catches it (netgen and KLayout), and its 512-pulse SIM
deck would add minutes to every landing for a fault already caught.
"""
import dataclasses
import re
from pathlib import Path

import pytest

from knurl import lab as labs, verilog
from knurl.build import build_source, load_source
from knurl.signoff import extract, gates, sim
from knurl.signoff.taps import tap_gds
from conftest import needs_tools, report_table

ROOT = Path(__file__).resolve().parent.parent
LAB = "11-cuccaro-4bit"
CELL = "knurl_cuccaro4"
DAMAGED = ROOT / "tests/cases/cuccaro4_closure_cut.py"


def _items(source: Path, work: Path, sim_too: bool) -> dict:
    """The gates on one layout source: DRC/ABUT, LVS and PINS (and SIM if asked)."""
    lab = labs.load(LAB)
    plan = lab.cells[0]
    _, gds = build_source(source, work / "gds")
    ctx = gates.contexts(plan.name, gds[plan.name], tap_gds(), work)
    drc, abut = gates.drc_items(plan.name, ctx, work / "drc")
    items = {"DRC": drc, "ABUT": abut,
             "LVS": gates.lvs_item(lab, plan, ctx, work / "lvs")[0],
             "PINS": gates.pins_item(plan, gds[plan.name])}
    if sim_too:
        items["SIM"] = gates.sim_item(lab, plan, ctx["flat"], work / "pex")
    for item in items.values():
        print(f"{source.name} {item.name:5s} {item.ok} {item.detail}")
    return items


def test_lab_folder_and_plan():
    lab = labs.load(LAB)
    assert sorted(p.name for p in lab.path.iterdir() if p.name != "__pycache__") == sorted(labs.LAB_FILES)
    (plan,) = lab.cells
    assert plan.name == CELL
    assert plan.commands() == {"B0", "B1", "B2", "B3"}
    assert plan.clocks() == {"PC0", "PC1", "PC2"}
    phases = plan.drive().phases
    assert {phases[f"A{i}"] for i in range(4)} == {1} and phases["CIN"] == 3
    assert 2 not in phases.values()                     # the settle phase: every P set, nothing moves
    assert all(phases[p] == 3 for p in ("S0", "S1", "S2", "S3", "AOUT0", "COUT", "PC1")) and phases["P3"] == 1
    (stub,) = load_source(lab.file("stub.py"))
    assert stub.name == CELL and round(stub.width / 0.48) == plan.sites
    (ref,) = load_source(lab.file("reference.py"))
    assert round(ref.width / 0.48) == plan.sites


def _subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}", text, re.M | re.S)
    return m.group(0)


def test_slice_subcircuit_is_lab_06s():
    """The schematic repeats lab 06's slice (the kit's CDL reader includes no files): same text."""
    ours = (ROOT / "labs" / LAB / "schematic.spice").read_text()
    theirs = (ROOT / "labs/06-cuccaro-slice/schematic.spice").read_text()
    assert _subckt(ours, "knurl_cuccaro_slice") == _subckt(theirs, "knurl_cuccaro_slice")
    assert ours.count("sg13_lv_nmos") == ours.count("sg13_lv_pmos") == 22 + 8   # slice + MSB, per subcircuit


@needs_tools
def test_models_add_and_subtract(tmp_path):
    """model.v: the adder gives a + b + c_in modulo 16, and the subtractor (the same chip driven
    from S, A, C_out) gives back b for every one of the 512 cases."""
    model = ROOT / "labs" / LAB / "model.v"
    plan = labs.load(LAB).cells[0]
    assert plan.model_inputs() == ["A3", "A2", "A1", "A0", "B3", "B2", "B1", "B0", "CIN"]
    add = verilog.cell_table(model, plan, tmp_path / "a")
    sub_ins = ["S3", "S2", "S1", "S0", "A3", "AOUT2", "AOUT1", "AOUT0", "COUT"]
    sub = verilog.truth_table(model, "knurl_cuccaro4_sub", sub_ins, ["B0", "B1", "B2", "B3", "CIN"], tmp_path / "s")
    back = {tuple(r[k] for k in sub_ins): r for r in sub}
    for r in add:
        a = sum(r[f"A{i}"] << i for i in range(4))
        b = sum(r[f"B{i}"] << i for i in range(4))
        s = sum(r[f"S{i}"] << i for i in range(4))
        assert s == (a + b + r["CIN"]) % 16
        assert [r[f"AOUT{i}"] for i in range(3)] == [r[f"A{i}"] for i in range(3)] and r["COUT"] == r["CIN"]
        assert r["P3"] == r["A3"] ^ r["B3"]
        assert all(r[n] == 1 - r[t] for t, n in plan.pairs("output"))
        key = tuple([r["S3"], r["S2"], r["S1"], r["S0"], r["A3"], r["A2"], r["A1"], r["A0"], r["CIN"]])
        got = back[key]
        assert [got[f"B{i}"] for i in range(4)] == [r[f"B{i}"] for i in range(4)] and got["CIN"] == r["CIN"]


@needs_tools
def test_closure_cut_fails_lvs(workdir):
    items = _items(DAMAGED, workdir / "cut", sim_too=False)
    assert not items["LVS"].ok
    assert items["DRC"].ok and items["PINS"].ok         # the fault is a connection, nothing else


@needs_tools
@pytest.mark.long(9)
def test_reference_full_marks_with_sim(workdir):
    """Every gate, SIM with all 512 combinations at tt and ss (about 9 minutes of two ngspice
    runs on one core; docs/sim.md): the one test of the adder that takes long, and what #8 asks of every
    landing (extraction and ngspice at tt and ss against the model, every cell)."""
    items = _items(ROOT / "labs" / LAB / "reference.py", workdir / "ref", sim_too=True)
    assert all(item.ok for item in items.values()), {k: v.detail for k, v in items.items() if not v.ok}


@needs_tools
def test_first_pulse_from_idle_needs_the_settle_phase(workdir):
    """The fault the settle phase is for, on the reference's R+C extraction at ss: the first 8
    combinations from ngspice's operating point (the adder idle, its carry lines 0.15 V above
    0.6 V). With lab 11's drive every check is right; with the settle phase taken out (CIN and
    the clocks in phase 2, lab 06's drive) rest checks of the first pulse fail, and nothing else
    (LAB.md, "The drive")."""
    lab = labs.load(LAB)
    plan = lab.cells[0]
    _, gds = build_source(ROOT / "labs" / LAB / "reference.py", workdir / "gds")
    ctx = gates.contexts(plan.name, gds[plan.name], tap_gds(), workdir)
    top = f"ctx_{CELL}"
    pex = extract.rc_netlist(ctx["flat"], top, workdir / "pex")
    ports = extract.subckt_ports(pex, top)
    ins, outs = plan.pairs("input"), plan.pairs("output")
    table = verilog.cell_table(lab.file("model.v"), plan, workdir / "model", [t for t, _ in outs])[:8]
    drive = lab.drive(plan)
    no_settle = dataclasses.replace(drive, phases={k: min(v, 2) for k, v in drive.phases.items()})
    assert no_settle.count == 3 and drive.count == 4
    runs = {name: sim.run_dual_line(pex, top, ports, ins, outs, table, "ss", workdir / name, d)
            for name, d in (("settle", drive), ("no_settle", no_settle))}
    assert all(c.ok for c in runs["settle"]), [(c.line, c.want, round(c.volts, 3)) for c in runs["settle"] if not c.ok]
    wrong = [c for c in runs["no_settle"] if not c.ok]
    assert wrong and all(c.want == "rest" and c.combo == table[0] for c in wrong), \
        [(c.line, c.want, round(c.volts, 3)) for c in wrong]


# -- c-lab11-abut: the adder with a kit cell against its left side -------------------------------
# The shared case's three contexts (../shared/cases/c-lab11-abut), each flat in one top cell,
# cells abutted at their prBoundary, kit cells upright in the lower row and flipped (MX, VSS at
# 7.56) in the upper: (cell, x, y, orientation), x and y the origin of the placement's transform
# as the case gives them (MY mirrors about x = origin, MX about y = origin).
ABUT_CASE_TOP = "chk_l11"
ABUT_CASE = {
    "A": [("sg13g2_decap_4", 0, 0, "R0"), ("sg13g2_decap_4", 0, 7.56, "MX"), (CELL, 1.92, 0, "R0"),
          ("knurl_tap", 51.36, 0, "R0")],
    "B": [("knurl_tap", 0, 0, "R0"), (CELL, 50.40, 0, "MY"), ("sg13g2_buf_8", 50.40, 0, "R0"),
          ("sg13g2_buf_8", 50.40, 7.56, "MX")],
    "A with one site between": [("sg13g2_decap_4", 0, 0, "R0"), ("sg13g2_decap_4", 0, 7.56, "MX"),
                                ("sg13g2_fill_1", 1.92, 0, "R0"), ("sg13g2_fill_1", 1.92, 7.56, "MX"),
                                (CELL, 2.40, 0, "R0"), ("knurl_tap", 2.40 + 49.44, 0, "R0")],
}


def _abut_case(name: str, adder_gds: Path, out: Path) -> Path:
    """One context of c-lab11-abut, flat in chk_l11."""
    from knurl import pdk
    from knurl.assemble import Assembly, outline
    asm = Assembly(ABUT_CASE_TOP)
    source = {CELL: adder_gds, "knurl_tap": tap_gds()}
    for cell, x, y, orient in ABUT_CASE[name]:
        gds = source.get(cell, pdk.stdcell_gds())
        w, h = outline(asm.cell(gds, cell))
        asm.place(gds, cell, round(x - w, 3) if orient == "MY" else x, round(y - h, 3) if orient == "MX" else y, orient)
    return asm.write(out, flatten=True)


def _abut_case_runs(source: Path, work: Path) -> dict:
    """{context: DrcResult} of the kit's DRC on each context, with the adder built from `source`."""
    from knurl.signoff.drc import run_drc
    _, gds = build_source(source, work / "gds")
    return {name: run_drc(_abut_case(name, gds[CELL], work / f"{i}.gds"), ABUT_CASE_TOP, work / f"drc{i}")
            for i, name in enumerate(ABUT_CASE)}


@needs_tools
def test_c_lab11_abut_kit_cell_against_the_adders_left_side(workdir, request):
    """c-lab11-abut: the reference adder with sg13g2_decap_4 against its left side (A), mirrored
    with sg13g2_buf_8 against its (then right) left side (B), and with one fill_1 site between (A
    with one site between): the kit's run_drc.py on each, three runs, every one 0 errors. Printed
    at the end of every run under its own heading, pass or fail."""
    runs = _abut_case_runs(ROOT / "labs" / LAB / "reference.py", workdir)
    report_table(request, "c-lab11-abut: the kit's DRC on knurl_cuccaro4 with a kit cell against its left side",
                 "".join(f"{'PASS' if r.clean else 'FAIL'}  {name}: {r.summary()}\n" for name, r in runs.items()))
    assert all(r.clean for r in runs.values()), {name: r.summary() for name, r in runs.items()}


@needs_tools
def test_carry_lines_to_the_left_side_fail_abut(workdir):
    """The adder as drawn before c-lab11-abut (tests/cases/cuccaro4_carry_to_side.py: its carry
    lines on Metal1 to x = 0): the case's contexts A and B break M1.b and the one with a site
    between does not, as the case found. The kit's deck here gives one marker for each of the four
    carry lines in A and in B (the case's text counts 8 in each). The ABUT item fails it on both
    of its terms (the kit's DRC beside its neighbours, and the side rule), and DRC between taps and
    PINS still pass (LVS is left out: the fault is no connection)."""
    planted = ROOT / "tests/cases/cuccaro4_carry_to_side.py"
    runs = _abut_case_runs(planted, workdir / "case")
    assert {name: {rule: len(at) for rule, at in r.by_rule().items()} for name, r in runs.items()} == \
        {"A": {"M1.b": 4}, "B": {"M1.b": 4}, "A with one site between": {}}, {n: r.summary() for n, r in runs.items()}
    plan = labs.load(LAB).cells[0]
    _, gds = build_source(planted, workdir / "gate" / "gds")
    ctx = gates.contexts(CELL, gds[CELL], tap_gds(), workdir / "gate")
    drc, abut = gates.drc_items(CELL, ctx, workdir / "gate" / "drc")
    assert not abut.ok and "M1.b" in abut.detail, abut.detail
    assert "Metal1 at x 0.000..0.090" in abut.detail and "of the cell's left side" in abut.detail, abut.detail
    assert drc.ok and gates.pins_item(plan, gds[CELL]).ok, drc.detail
