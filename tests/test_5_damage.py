"""The damage suite: damaged copies of every built cell, made by knurl.guards.damage's code, each
judged against the gate it names; a damage our gates let through is listed (`knurl unmet`, cases
our checks got wrong) and stays in, without failing the run.

The fast tests check that each generator does the damage it claims (measured on the drawing,
no tools) and that the verdict logic cannot pass a damage nobody caught; the suite test runs the
gates (representative subset, see docs/guards.md)."""

import klayout.db as db
import pytest

from knurl.guards import damage
from knurl.signoff import gates
from conftest import report_table

GENERIC = ("lone_contact", "complement_contact", "control_swapped", "net_cut")


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    work = tmp_path_factory.mktemp("damage_gen")
    tgts = damage.targets()
    return tgts, {t.plan.name: damage.generate(t.lab, t.plan, t.cell, work / t.plan.name) for t in tgts}


def test_every_kind_applies_and_generic_ones_reach_every_dual_line_cell(generated):
    tgts, by_cell = generated
    kinds = {d.kind for ds in by_cell.values() for d in ds}
    assert kinds == set(damage.KINDS), kinds
    for t in tgts:
        got = {d.kind for d in by_cell[t.plan.name]}
        assert "spacing" in got, t.plan.name
        if t.plan.kind == "dual-line":
            assert set(GENERIC) <= got, (t.plan.name, got)
        if t.plan.kind in ("dual-line", "restoring"):
            assert set(damage.SCHEMATIC_KINDS) <= got, (t.plan.name, got)
    chosen = damage.representative([d for ds in by_cell.values() for d in ds], tgts)
    assert {d.kind for d in chosen} == set(damage.KINDS)
    lv_library = {t.plan.name for t in tgts if t.plan.kind == "dual-line" and t.lab.variant == "lv" and t.lab.library}
    first_of_other_labs = {t.lab.name: t.plan.name for t in reversed(tgts)
                           if t.plan.kind == "dual-line" and t.lab.variant != "lv"}
    assert {d.cell for d in chosen if d.kind in GENERIC} >= lv_library | set(first_of_other_labs.values())
    # the W / L and port damages on every dual-line and restoring cell of every lab, each LVS alone
    with_devices = {t.plan.name for t in tgts if t.plan.kind in ("dual-line", "restoring")}
    assert len(with_devices) == 21, sorted(with_devices)
    for kind in damage.SCHEMATIC_KINDS:
        assert {d.cell for d in chosen if d.kind == kind} == with_devices, kind
    assert all(d.gates == ("LVS",) for d in chosen if d.kind in damage.SCHEMATIC_KINDS)
    # the tiled adder (lab 11) keeps its DRC damage and the schematic's, which run no SIM
    tiled = {t.plan.name for t in tgts if not t.lab.library}
    assert tiled and {d.kind for d in chosen if d.cell in tiled} == {"spacing", *damage.SCHEMATIC_KINDS}


def _metal1(cell) -> db.Region:
    return damage.metal(cell, "Metal1").merged()


def test_spacing_damage_leaves_0_10_um(generated):
    tgts, by_cell = generated
    for t in tgts:
        (d,) = [d for d in by_cell[t.plan.name] if d.kind == "spacing"]
        assert _metal1(t.cell).space_check(damage.um(0.18)).is_empty(), t.plan.name
        close = _metal1(d.damaged).space_check(damage.um(0.18))
        assert not close.is_empty(), d.what
        gaps = [e.distance() for e in close.each()]
        assert min(gaps) == damage.um(damage.SPACING), (d.what, gaps)


def test_contact_and_cut_damages_split_a_net(generated):
    tgts, by_cell = generated
    for t in tgts:
        before = damage.Nets(t.cell).terminal_nets()
        for d in by_cell[t.plan.name]:
            if d.kind == "net_cut":
                assert damage.Nets(d.damaged).terminal_nets() == before + 1, d.what
            if d.kind in ("lone_contact", "complement_contact"):
                (gone,) = [b for b in t.cell.boxes if b.layer == "Cont" and b not in d.damaged.boxes]
                assert len(d.damaged.boxes) == len(t.cell.boxes) - 1, d.what
                # the node under it was joined to something before, and is alone after
                for cell, alone in ((t.cell, False), (d.damaged, True)):
                    nets = damage.Nets(cell)
                    (node,) = nets.touching(damage.dbox(gone), ("diff", "GatPoly"))
                    mates = [i for i in range(len(nets.nodes)) if i != node and nets.root(i) == nets.root(node)]
                    assert (not mates) == alone, (d.what, cell is t.cell)
            if d.kind == "complement_contact":
                assert set(d.what.split(" of ")[-1].split(" at ")[0].split("/")) & damage.complements(t.plan)


def test_swaps_exchange_labels_only(generated):
    tgts, by_cell = generated
    for t in tgts:
        for d in by_cell[t.plan.name]:
            if d.kind in ("inputs_swapped", "control_swapped"):
                assert d.damaged.boxes == t.cell.boxes
                before = [(p.name, p.x0, p.y0) for p in t.cell.pins]
                after = [(p.name, p.x0, p.y0) for p in d.damaged.pins]
                assert sorted(n for n, *_ in before) == sorted(n for n, *_ in after)
                assert before != after, d.what


def _device_lines(text: str) -> list:
    return [l for l in damage._spice_lines(text) if damage._mos(l)]


def test_schematic_damages_change_one_device_or_the_port_line(generated):
    """W and L: the first device (with any in parallel) scaled past the kit's 1 % on each side, no
    other line changed; the port damage: two entries of the .subckt line exchanged, no device
    changed. The layout is the reference's (the same Cell)."""
    tgts, by_cell = generated
    for t in tgts:
        text = t.lab.file("schematic.spice").read_text()
        before = damage._spice_lines(text)
        for d in by_cell[t.plan.name]:
            if d.kind not in damage.SCHEMATIC_KINDS:
                assert d.schematic is None, d.what
                continue
            assert d.damaged is t.cell and d.gates == ("LVS",), d.what
            after = d.schematic.split("\n")
            changed = [(a, b) for a, b in zip(before, after) if a.split() != b.split()]
            assert len(after) == len(before) and changed, d.what
            if d.kind == "ports_swapped":
                ((a, b),) = changed
                assert a.split()[:2] == b.split()[:2] and a.split()[0].lower() == ".subckt", d.what
                moved = [(x, y) for x, y in zip(a.split(), b.split()) if x != y]
                assert len(moved) == 2 and moved[0] == moved[1][::-1], d.what
                continue
            param, side = d.kind.split("_")
            factor = 1.011 if side == "over" else 0.989
            for a, b in changed:
                wa, wb = a.split(), b.split()
                assert wa[:6] == wb[:6] and damage._mos(a), d.what
                va = next(float(w.split("=")[1].rstrip("u")) for w in wa if w.startswith(param + "="))
                vb = next(float(w.split("=")[1].rstrip("u")) for w in wb if w.startswith(param + "="))
                assert vb == pytest.approx(va * factor, rel=1e-6), d.what
                assert [w for w in wa if not w.startswith(param + "=")] == [w for w in wb if not w.startswith(param + "=")]
    # lab 03's first device, as the shared case c-lvs-portswap damaged it by hand
    (w_over,) = [d for d in by_cell["knurl_feynman"] if d.kind == "w_over"]
    assert "XN1 B AN Q VSS sg13_lv_nmos w=0.5055u l=0.13u ng=1" in w_over.schematic
    (l_under,) = [d for d in by_cell["knurl_feynman"] if d.kind == "l_under"]
    assert "XN1 B AN Q VSS sg13_lv_nmos w=0.5u l=0.12857u ng=1" in l_under.schematic
    (swap,) = [d for d in by_cell["knurl_feynman"] if d.kind == "ports_swapped"]
    assert ".subckt knurl_feynman B AN A BN Q QN VDD VSS" in swap.schematic
    # a cell of subcircuits only (lab 11's adder): one device of the subcircuit it instantiates once
    (w_adder,) = [d for d in by_cell["knurl_cuccaro4"] if d.kind == "w_over"]
    assert " of knurl_cuccaro_msb " in w_adder.what, w_adder.what


def test_parallel_devices_are_scaled_together():
    """netgen merges parallel devices (W added): a W damage on one finger of two would be half as
    large, inside the tolerance; the damage scales the whole group."""
    lines = ["* test", ".subckt knurl_x A X VDD VSS",
             "XN1 X A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1",
             "XN2 VSS A X VSS sg13_lv_nmos w=0.56u l=0.13u ng=1",
             "XN3 X A VDD VSS sg13_lv_nmos w=0.56u l=0.13u ng=1", ".ends knurl_x"]
    assert damage._target_devices(lines, "knurl_x") == [2, 3]


def test_symmetric_inputs_are_not_swapped(tmp_path):
    from knurl import lab as labs
    lab = labs.load("03-feynman")          # Q = A ^ B: symmetric in A and B
    assert not damage.asymmetric(lab, lab.cells[0], "A", "B", tmp_path)
    lab = labs.load("02-tg-pair")          # Y = C ? A : z
    assert damage.asymmetric(lab, lab.cells[0], "A", "C", tmp_path)


def _damage(kind="net_cut", gates_=("LVS", "SIM"), need="all"):
    return damage.Damage(kind, "knurl_x", "test", None, gates_, need, db.Box(0, 0, 100, 100))


def _item(name, ok):
    return gates.Item("knurl_x", name, ok, "detail")


def test_verdict_cannot_pass_an_uncaught_damage():
    ok = {"LVS": _item("LVS", True), "SIM": _item("SIM", True)}
    assert not damage.judge(_damage(), ok, None, ok, 0.96).caught
    half = {"LVS": _item("LVS", False), "SIM": _item("SIM", True)}
    assert not damage.judge(_damage(), half, None, ok, 0.96).caught            # needs both
    assert damage.judge(_damage(need="any"), half, None, ok, 0.96).caught
    bad_ref = {"LVS": _item("LVS", False), "SIM": _item("SIM", True)}
    both = {"LVS": _item("LVS", False), "SIM": _item("SIM", False)}
    judged = damage.judge(_damage(), both, None, bad_ref, 0.96)                # reference fails too
    assert not judged.caught and not judged.applicable
    assert damage.judge(_damage(), both, None, ok, 0.96).caught


def test_drc_catch_needs_the_spacing_marker_at_the_damage():
    from knurl.signoff.drc import DrcResult, Violation
    d = _damage("spacing", ("DRC",))
    fail = {"DRC": _item("DRC", False)}
    elsewhere = DrcResult([Violation("M1.b", "5.0,5.0"), Violation("Act.b", "0.05,0.05")])
    assert not damage.judge(d, fail, elsewhere, {}, 0.96).caught
    here = DrcResult([Violation("M1.b", "0.05,0.05")])
    assert damage.judge(d, fail, here, {}, 0.96).caught
    in_context = DrcResult([Violation("M1.b", "1.01,0.05")])        # after the 0.96 tap cell
    assert damage.judge(d, fail, in_context, {}, 0.96).caught


def test_table_reports_a_missed_damage(capsys):
    ok = {"LVS": _item("LVS", True), "SIM": _item("SIM", True)}
    missed = damage.judge(_damage(), ok, None, ok, 0.96)
    assert damage.print_table([missed], []) is False
    assert "MISSED" in capsys.readouterr().out


@pytest.mark.long(12)
def test_damage_suite_judges_every_damage(workdir, capsys, request):
    """Every damage is run and judged; one our gates let through is a case they got wrong: it stays
    in, listed by `knurl unmet` (the run's record carries it, and the brief rows this test proves
    stay unmet while it holds one), and does not fail the run. What fails: a kind that no cell
    has, an undecided verdict, a kind caught on no cell at all."""
    outcomes, rows = damage.run()
    damage.print_table(outcomes, rows)
    out = capsys.readouterr().out
    report_table(request, "damage suite: damage x cell -> the gates that caught it", out)
    assert {o.damage.kind for o in outcomes} >= set(damage.KINDS), out
    missed = [f"{o.damage.kind} on {o.damage.cell} not caught: {o.damage.what} "
              f"(needs {' and '.join(o.damage.gates) if o.damage.need == 'all' else ' or '.join(o.damage.gates)}; "
              + "; ".join(f"{g} passed" for g in sorted(o.passed)) + ")"
              for o in outcomes if o.applicable and not o.caught]
    request.node.user_properties.append(("misses", missed))
    # a damage not counted on one cell (its reference fails that gate) is caught on another
    assert {o.damage.kind for o in outcomes if o.applicable and o.caught} >= set(damage.KINDS), out
    # every LEF / Liberty damage decided and caught (the views' checks are machinery, not our cases)
    assert all(caught is True for _, _, caught, _, _ in rows), out
