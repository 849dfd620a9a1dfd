"""Lab 01, the frame every cell sits in: its tap (and fill) cell through every gate, a tap
without its ties caught by LVS, the DC test of the cells with no logic just past its limit (and
the shared case c-gate-limits: that limit raised on a copy of the gate), and the tap rebuilt
beside a reader never missing."""
import pytest

from knurl import lab as labs
from knurl.build import build_source
from knurl.cli import run_gates
from knurl.signoff import extract, gates
from knurl.signoff.taps import tap_gds
from conftest import CASES, damaged_module, needs_tools, ref_scores_full_marks, report_table, shared_case_file


@pytest.mark.parametrize("name", ["01-frame"])
def test_reference_scores_full_marks(workdir, name, capsys):
    """`knurl ref LAB --strict`: every gate on the lab's tap and fill cells (proved in LVS by
    the probe cell), exit 0 only at full marks."""
    ref_scores_full_marks(name, capsys)


def test_tap_without_ties_fails_lvs(workdir, capsys):
    lab = labs.load("01-frame")
    run_gates(lab, CASES / "tap_without_ties.py", workdir / "build" / "fault", "damaged tap")
    out = capsys.readouterr().out
    tap_lvs = [l for l in out.splitlines() if l.startswith("  knurl_tap") and " LVS " in l][0]
    assert " 0/20" in tap_lvs, out


# The DC test's limit (README, gate 3): under 1 nA from VDD, at tt and at ss. Each case is the
# cell's own R+C extraction between taps with a leak added between VDD and VSS, and the verdict
# the limit as stated gives it, written here (never read from the gate): the currents land 1 %
# past the limit on either side, at one corner while the other stays under, with either sign,
# on the tap and the fill of both families. Supplies: lv 1.2 V (tt, 25 C) and 1.08 V (ss,
# 125 C); hv 3.3 V and 3.0 V.
# (case, lab, cell, leak cards, the verdict, the corners over, {corner: the current in nA})
DC_CASES = [
    ("as drawn", "01-frame", "knurl_tap", [], True, [], {}),
    ("1.188 GOhm: 1.0101 nA at tt", "01-frame", "knurl_tap", ["RLEAK VDD VSS 1.188e9"], False, ["tt"],
     {"tt": 1.0101, "ss": 0.9091}),
    ("1.212 GOhm: 0.9901 nA at tt", "01-frame", "knurl_tap", ["RLEAK VDD VSS 1.212e9"], True, [],
     {"tt": 0.9901, "ss": 0.8911}),
    # a leak that grows with temperature, as a junction's does: over at ss alone, then under
    ("1.01 nA hot, 0.90 nA at 25 C", "01-frame", "knurl_tap", ["BLEAK VDD VSS I = temper > 100 ? 1.01e-9 : 0.90e-9"],
     False, ["ss"], {"tt": 0.90, "ss": 1.01}),
    ("0.99 nA hot, 0.90 nA at 25 C", "01-frame", "knurl_tap", ["BLEAK VDD VSS I = temper > 100 ? 0.99e-9 : 0.90e-9"],
     True, [], {"tt": 0.90, "ss": 0.99}),
    # a current into VDD: the limit holds either way
    ("1.01 nA into VDD", "01-frame", "knurl_tap", ["ILEAK VSS VDD DC 1.01n"], False, ["tt", "ss"],
     {"tt": -1.01, "ss": -1.01}),
    ("0.99 nA into VDD", "01-frame", "knurl_tap", ["ILEAK VSS VDD DC 0.99n"], True, [], {"tt": -0.99, "ss": -0.99}),
    ("as drawn", "01-frame", "knurl_fill", [], True, [], {}),
    ("1.188 GOhm: 1.0101 nA at tt", "01-frame", "knurl_fill", ["RLEAK VDD VSS 1.188e9"], False, ["tt"],
     {"tt": 1.0101, "ss": 0.9091}),
    ("1.212 GOhm: 0.9901 nA at tt", "01-frame", "knurl_fill", ["RLEAK VDD VSS 1.212e9"], True, [],
     {"tt": 0.9901, "ss": 0.8911}),
    # "under 1 nA": 1 nA itself is not under (the fill: ngspice prints its current to the digit)
    ("1.00 nA", "01-frame", "knurl_fill", ["ILEAK VDD VSS DC 1.00n"], False, ["tt", "ss"], {"tt": 1.0, "ss": 1.0}),
    ("as drawn", "13-hv-frame", "knurl_hv_tap", [], True, [], {}),
    ("3.267 GOhm: 1.0101 nA at tt", "13-hv-frame", "knurl_hv_tap", ["RLEAK VDD VSS 3.267e9"], False, ["tt"],
     {"tt": 1.0101, "ss": 0.9183}),
    ("3.333 GOhm: 0.9901 nA at tt", "13-hv-frame", "knurl_hv_tap", ["RLEAK VDD VSS 3.333e9"], True, [],
     {"tt": 0.9901, "ss": 0.9001}),
    ("as drawn", "13-hv-frame", "knurl_hv_fill", [], True, [], {}),
    ("1.01 nA", "13-hv-frame", "knurl_hv_fill", ["ILEAK VDD VSS DC 1.01n"], False, ["tt", "ss"],
     {"tt": 1.01, "ss": 1.01}),
    ("0.99 nA", "13-hv-frame", "knurl_hv_fill", ["ILEAK VDD VSS DC 0.99n"], True, [], {"tt": 0.99, "ss": 0.99}),
]


@pytest.fixture(scope="module")
def dc_extractions(tmp_path_factory):
    """{cell: (lab, plan, R+C netlist, top, ports)}: each tap and fill cell of labs 01 and 13
    between its taps, extracted as the SIM gate extracts it."""
    work = tmp_path_factory.mktemp("dc")
    out = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(work)                  # the tap cell is built under the current folder's build/
        for name in ("01-frame", "13-hv-frame"):
            lab = labs.load(name)
            _, gds = build_source(lab.file("reference.py"), work / name / "gds")
            for plan in lab.cells:
                ctx = gates.contexts(plan.name, gds[plan.name], tap_gds(lab.variant), work / plan.name,
                                     variant=lab.variant)
                top = f"ctx_{plan.name}"
                pex = extract.rc_netlist(ctx["flat"], top, work / plan.name / "pex")
                out[plan.name] = (lab, plan, pex, top, extract.subckt_ports(pex, top))
    return out


def with_leak(pex, cards: list, path):
    """The extraction with `cards` added inside its one subcircuit."""
    text = pex.read_text()
    assert text.count(".ends") == 1, pex
    path.write_text(text.replace(".ends", "\n".join(cards + [".ends"])))
    return path


def dc_verdicts(gate_module, extractions: dict, work) -> list:
    """[(case, cell, ok, corners over, {corner: nA})] of every DC_CASES row, as `gate_module`'s
    DC test judges it (the gate, or a damaged copy of it)."""
    out = []
    work.mkdir(parents=True, exist_ok=True)
    for k, (case, _, cell, cards, *_expected) in enumerate(DC_CASES):
        lab, plan, pex, top, ports = extractions[cell]
        netlist = with_leak(pex, cards, work / f"case{k}.spice")
        item = gate_module.dc_item(lab, plan, netlist, top, ports, work / f"case{k}")
        notes = dict(n.split(" I(VDD) = ") for n in item.detail.split(": ", 1)[1].split(", "))
        amps = {c: float(v.split()[0]) * 1e9 for c, v in notes.items()}
        over = [c for c, v in notes.items() if v.endswith("(over)")]
        out.append((case, cell, item.ok, over, amps))
    return out


@needs_tools
def test_dc_test_fails_just_over_1nA_and_passes_just_under(dc_extractions, tmp_path, request):
    got = dc_verdicts(gates, dc_extractions, tmp_path)
    report_table(request, "DC test, just past 1 nA", "\n".join(
        f"{cell:14s} {case:30s} {'pass' if ok else 'FAIL'} over {','.join(over) or '-':5s} "
        + " ".join(f"{c} {v:+.4f} nA" for c, v in amps.items()) for case, cell, ok, over, amps in got))
    wrong = []
    for (case, lab, cell, cards, ok, over, currents), (_, _, got_ok, got_over, amps) in zip(DC_CASES, got, strict=True):
        if (got_ok, got_over) != (ok, over):
            wrong.append(f"{cell} {case}: {'passed' if got_ok else 'failed'}, over at {got_over}; want "
                         f"{'pass' if ok else 'fail'}, over at {over}")
        for corner, nanoamps in currents.items():
            # the case lies where it says: within 0.05 % (printed to 4 digits), or exactly
            if abs(amps[corner] - nanoamps) > 5e-4 * abs(nanoamps):
                wrong.append(f"{cell} {case}: {corner} {amps[corner]:.5f} nA, the case says {nanoamps} nA")
        if not cards:
            assert all(abs(a) < 1e-3 for a in amps.values()), (cell, amps)      # as drawn: under 1 pA
    assert not wrong, "\n".join(wrong)


@needs_tools
def test_shared_case_dc_limit_raised_fails_the_limit_cases(dc_extractions, tmp_path):
    """c-gate-limits, dc_limit_1mA.patch: the DC limit raised to 1 mA on a copy of the gate. The
    copy's verdicts on DC_CASES must differ from the limit as stated: every leak over 1 nA passes
    it."""
    damaged = damaged_module(shared_case_file("c-gate-limits", "dc_limit_1mA.patch"), tmp_path / "copy")
    got = dc_verdicts(damaged, dc_extractions, tmp_path / "run")
    differ = [(case, cell) for (case, _, cell, _, ok, *_), (_, _, got_ok, *_) in zip(DC_CASES, got, strict=True)
              if got_ok != ok]
    assert differ == [(c[0], c[2]) for c in DC_CASES if not c[4]], differ


def test_a_garbled_or_missing_supply_current_is_an_error_not_a_current():
    from knurl.errors import KnurlError
    from knurl.signoff.sim import supply_current
    assert supply_current("Doing analysis at TEMP = 25\n-i(vdd) = 1.136868e-13\n", "t") == pytest.approx(1.136868e-13)
    for out in ("no analysis\n", "-i(vdd) = nan\n", "-i(vdd) = \n", "-i(vdd) = 1e-9\n-i(vdd) = 1e-9\n",
                "-i(vdd) = 1.0e-09x\n"):
        with pytest.raises(KnurlError, match="supply current"):
            supply_current(out, "t")


def test_tap_rebuilt_beside_a_reader_is_never_missing(workdir):
    """`knurl grade` runs labs in parallel processes and each builds the tap cell again: while one
    rebuilds it, another must never find build/frame/knurl_tap.gds missing or half written
    (it did: 0 points for every cell of labs 08 and 10 in a graded run)."""
    import threading

    import klayout.db as db
    from knurl.signoff.taps import tap_gds

    tap = tap_gds()
    done = threading.Event()
    errors = []

    def rebuild():
        try:
            for _ in range(3):
                tap_gds()
        except Exception as exc:          # reported below, not lost in the thread
            errors.append(exc)
        finally:
            done.set()

    thread = threading.Thread(target=rebuild)
    thread.start()
    looks = missing = 0
    while not done.is_set():
        looks += 1
        if not tap.is_file():
            missing += 1
    thread.join()
    assert not errors, errors
    assert looks > 100 and missing == 0, f"the tap was missing in {missing} of {looks} looks"
    layout = db.Layout()
    layout.read(str(tap))
    assert layout.cell("knurl_tap") is not None


def _kit_side_reach() -> dict:
    """Every single-height sg13g2_* cell of the kit: {cell: {(layer, side): um}}. For pSD, how far
    its shapes reach past the side (the substrate-tie strip at the rail left out); for the other
    layers, how near its shapes come to the side, the full-width bands (rails, tie strips) left
    out: a neighbour's nearest shapes to ours across the side."""
    import klayout.db as db
    from knurl import pdk
    layout = db.Layout()
    layout.read(str(pdk.stdcell_gds()))
    boundary = layout.find_layer(189, 4)
    reach = {}
    for cell in layout.each_cell():
        box = cell.dbbox_per_layer(boundary)
        if not cell.name.startswith("sg13g2_") or box.empty() or abs(box.height() - 3.78) > 1e-6:
            continue
        ibox = cell.bbox_per_layer(boundary)
        width = ibox.width()
        found = {}
        for layer, number in KIT_SIDE_LAYERS.items():
            region = db.Region()
            for li in layout.layer_indexes():
                if layout.get_info(li).layer == number:
                    region.insert(db.Region(cell.begin_shapes_rec(li)))
            region = region.merged().moved(-ibox.left, -ibox.bottom)
            if layer == "pSD":
                polys = [p.bbox() for p in region.each() if p.bbox().top * layout.dbu > 1.0]
                if polys:
                    found[(layer, "left")] = round(-min(b.left for b in polys) * layout.dbu, 3)
                    found[(layer, "right")] = round((max(b.right for b in polys) - width) * layout.dbu, 3)
                continue
            bands = region.sized(-(width // 2 - 1), 0, 2).sized(4 * width, 0, 2)
            rest = region - bands
            if not rest.is_empty():
                found[(layer, "left")] = round(rest.bbox().left * layout.dbu, 3)
                found[(layer, "right")] = round((width - rest.bbox().right) * layout.dbu, 3)
        reach[cell.name] = found
    return reach


KIT_SIDE_LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14}


def test_abut_neighbours_are_the_kits_nearest_to_their_sides():
    """ABUT's kit neighbours hold, for each layer and side, the kit's extreme: the pSD reaching
    furthest past the side (a neighbour's pSD within 0.31 um of ours breaks pSD.b), the Activ,
    GatPoly, Cont, Metal1 and Metal2 coming nearest it. The abutment array's two neighbours hold
    the pSD reach on the side that faces its chain."""
    from knurl.guards import abutarray
    from knurl.signoff import gates
    reach = _kit_side_reach()
    for layer in KIT_SIDE_LAYERS:
        for side in ("left", "right"):
            key = (layer, side)
            values = {name: r[key] for name, r in reach.items() if key in r}
            extreme = max(values.values()) if layer == "pSD" else min(values.values())
            if layer == "Metal2":
                # one kit cell draws Metal2 (sg13g2_sdfbbp_1), 1.645 um from a side: further than
                # M2.b (0.21) from any shape of a neighbour, so no neighbour is needed for it
                assert extreme >= 0.21, (key, values)
                continue
            ours = [values[n] for n in gates.KIT_NEIGHBOURS if n in values]
            best = max(ours) if layer == "pSD" else min(ours)
            assert best == extreme, (key, extreme, sorted(values.items(), key=lambda kv: kv[1])[:4])
    assert reach["sg13g2_buf_8"][("pSD", "left")] == reach["sg13g2_buf_8"][("pSD", "right")] == 0.16
    assert reach[abutarray.KIT_LEFT][("pSD", "right")] == max(r[("pSD", "right")] for r in reach.values() if ("pSD", "right") in r)
    assert reach[abutarray.KIT_RIGHT][("pSD", "left")] == max(r[("pSD", "left")] for r in reach.values() if ("pSD", "left") in r)


@pytest.mark.parametrize("neighbours", [("sg13g2_buf_8",), ("sg13g2_buf_8", "sg13g2_and2_1", "sg13g2_xor2_1"), ()])
def test_abut_row_puts_every_side_against_every_side(neighbours):
    """gates.abut_row: each kit neighbour's left and right sides each meet the cell's left and
    right sides; the cell meets itself right to left, right to right and left to left; its
    longest run between cells with ties is three copies (lab 06's LAB.md: LU.a's width limit)."""
    from knurl.signoff import gates
    row = gates.abut_row(neighbours)
    facing = {"R0": ("L", "R"), "MY": ("R", "L")}       # (side facing left, side facing right)
    met = {(a, facing[oa][1], b, facing[ob][0]) for (a, oa), (b, ob) in zip(row, row[1:])}
    met |= {(b, sb, a, sa) for a, sa, b, sb in met}
    for k in neighbours:
        assert {(k, ks, "cell", cs) for ks in "LR" for cs in "LR"} <= met, k
    assert {("cell", "R", "cell", "L"), ("cell", "R", "cell", "R"), ("cell", "L", "cell", "L")} <= met
    runs, run = [], 0
    for what, _ in row:
        run = run + 1 if what == "cell" else 0
        runs.append(run)
    assert max(runs) == 3 and row[0][0] == row[-1][0] == "tap"


def test_side_keepout_holds_beside_the_kit_and_beside_ourselves():
    """The frame's side keep-out (knurl.frame.SIDE_KEEPOUT) is half the layer's spacing (M1.b 0.18,
    M2.b 0.21: two of our cells side by side keep it), and with the kit's nearest metal to a side
    it keeps the spacing too, so any kit cell may stand against a cell that holds it."""
    from knurl.frame import SIDE_KEEPOUT
    spacing = {"Metal1": 0.18, "Metal2": 0.21}
    reach = _kit_side_reach()
    for layer, keep in SIDE_KEEPOUT.items():
        assert round(2 * keep, 3) == spacing[layer], layer
        nearest = min(r[(layer, side)] for r in reach.values() for side in ("left", "right") if (layer, side) in r)
        assert nearest + keep >= spacing[layer], (layer, nearest)
    assert min(r[("Metal1", s)] for r in reach.values() for s in ("left", "right") if ("Metal1", s) in r) == 0.105


def test_nwell_tie_piece_holds_the_kits_minimum_activ_area():
    """A logic cell's NWell tie piece may stand alone beside a cell with no tie there: 0.41 um at
    the tie's 0.30 height holds the kit's Act.d (0.122 um2); 0.40 (0.120 um2) is refused in one line."""
    from knurl.errors import KnurlError
    from knurl.frame import new_cell, nwell_tie
    cell = new_cell("knurl_probe", 4)
    with pytest.raises(KnurlError, match="shorter than 0.41 um"):
        nwell_tie(cell, 1.0, 1.40)
    nwell_tie(cell, 1.0, 1.41)
    (tie,) = [b for b in cell.boxes if b.layer == "Activ" and b.on == "nwell_tie"]
    assert round((tie.x1 - tie.x0) * (tie.y1 - tie.y0), 4) >= 0.122
