"""Lab 06-cuccaro-slice: knurl_maj, knurl_uma and knurl_cuccaro_slice.

- All three cells score full marks on every gate, the SIM item at tt and ss under the nested
  three-phase drive (B, then A, then C / CIN / CINTP and the power clock PC; LAB.md).
- The drive really is phased and the rest check can fail: the same extracted MAJ and slice,
  driven with every data pair and the clock in one phase (the two-phase drive of the other
  labs), leave charge on the carry and fail rest checks only, and the phases in pins.toml are
  the ones LAB.md states.
- Two slices abutted in a row (between taps) are kit-DRC clean; lab 11's tiled slices (carry
  lines run out to the edges) meet the next slice's carries at the same heights.
"""

import importlib.util

import pytest

from knurl import lab as labs, verilog
from knurl.assemble import Assembly
from knurl.build import build_source, load_source
from knurl.devices import Drive
from knurl.errors import KnurlError
from knurl.signoff import extract, gates, sim
from knurl.signoff.drc import run_drc
from knurl.signoff.taps import tap_gds
from conftest import needs_tools

LAB = "06-cuccaro-slice"
CELLS = ("knurl_maj", "knurl_uma", "knurl_cuccaro_slice")
COMMANDS = ({"B"}, {"P"}, {"B"})
# true line -> phase of every pair (LAB.md, the drive); UMA keeps the two-phase default
PHASES = ({"C": 2, "B": 0, "A": 1, "PC": 2, "P": 1, "Q": 2, "M": 2},
          {"P": 0, "Q": 1, "CINTP": 1, "COUT": 1, "S": 1, "AOUT": 1},
          {"CIN": 2, "B": 0, "A": 1, "CINTP": 2, "PC": 2, "CINT": 2, "COUT": 2, "S": 2, "AOUT": 2})
CLOCKS = ({"PC"}, set(), {"PC"})
# (left-edge carry, right-edge carry) that meet when two of lab 11's tiled slices abut
CARRIES = (("CIN", "CINT"), ("CINN", "CINTN"), ("COUT", "CINTP"), ("COUTN", "CINTPN"))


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
    assert tuple(c.drive().phases for c in lab.cells) == PHASES
    assert tuple(c.clocks() for c in lab.cells) == CLOCKS
    built = {c.name: c for c in load_source(lab.file("stub.py"))}
    assert set(built) == set(CELLS)
    for plan in lab.cells:
        assert round(built[plan.name].width / 0.48) == plan.sites


def level_at(points, t):
    """The PWL line's voltage at t."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def test_phases_nest_and_two_phases_are_the_old_drive():
    """Phase p is fully up before phase p + 1 moves and comes back only after it is back; with two
    phases a command holds from a quarter to three quarters and data peak at the half."""
    per, mid, amp = sim.PERIOD, sim.MID, sim.AMPLITUDE
    lines = [sim.pulse_points([1], phase=p, phases=3) for p in range(3)]
    for p in range(2):
        early, late = lines[p], lines[p + 1]
        for t in (sim.slot(p + 1, 3), sim.slot(5 - p - 1, 3)):     # the later phase's moves
            assert level_at(early, t) == pytest.approx(mid + amp)
        assert level_at(late, sim.slot(p + 1, 3)) == pytest.approx(mid)
        assert level_at(late, sim.slot(6 - p - 1, 3)) == pytest.approx(mid)
    assert all(level_at(line, per / 2) == pytest.approx(mid + amp) for line in lines)
    assert sim.pulse_points([1, -1], True) == sim.pulse_points([1, -1], phase=0, phases=2)
    command, data = sim.pulse_points([1], True), sim.pulse_points([1], False)
    assert level_at(command, per / 4) == level_at(command, 3 * per / 4) == pytest.approx(mid + amp)
    assert level_at(data, per / 4) == level_at(data, 3 * per / 4) == pytest.approx(mid)
    assert level_at(data, per / 2) == pytest.approx(mid + amp)


@pytest.mark.parametrize("entry, message", [
    ('phase = -1', "phase must be a whole number"),
    ('phase = 1.5', "phase must be a whole number"),
    ('role = "clok"', "role 'clok'"),
    ('colour = "red"', "unknown key"),
])
def test_bad_pin_plan_is_a_one_line_error(tmp_path, entry, message):
    plan = tmp_path / "pins.toml"
    plan.write_text('[[cell]]\nname = "x"\nkind = "dual-line"\nsites = 4\npin = [\n'
                    f'  {{ name = "A", layer = "Metal2", x = 0.48, dir = "input", pair = "AN", {entry} }},\n'
                    '  { name = "AN", layer = "Metal2", x = 0.96, dir = "input" },\n]\n')
    with pytest.raises(KnurlError, match=message):
        labs.read_plan(plan)


def test_output_phase_zero_and_split_pair_are_refused(tmp_path):
    plan = tmp_path / "pins.toml"
    head = '[[cell]]\nname = "x"\nkind = "dual-line"\nsites = 4\npin = [\n'
    plan.write_text(head + '  { name = "Y", layer = "Metal2", x = 0.48, dir = "output", pair = "YN", phase = 0 },\n'
                    '  { name = "YN", layer = "Metal2", x = 0.96, dir = "output" },\n]\n')
    with pytest.raises(KnurlError, match="an output's phase is >= 1"):
        labs.read_plan(plan)
    plan.write_text(head + '  { name = "A", layer = "Metal2", x = 0.48, dir = "input", pair = "AN", phase = 1 },\n'
                    '  { name = "AN", layer = "Metal2", x = 0.96, dir = "input", phase = 2 },\n]\n')
    with pytest.raises(KnurlError, match="complement AN has phase 2"):
        labs.read_plan(plan)


def _reference():
    """Lab 06's reference module (lab folders are no packages)."""
    spec = importlib.util.spec_from_file_location("lab06_reference", labs.load(LAB).file("reference.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _edge_lines(cell, x: float) -> dict:
    """y centre -> Metal1 box of every signal Metal1 line touching the vertical line at x."""
    return {round((b.y0 + b.y1) / 2, 3): b for b in cell.boxes
            if b.layer == "Metal1" and b.x0 <= x <= b.x1 and b.y1 - b.y0 < 0.3}


def test_tiled_slices_carry_lines_meet_at_the_edges():
    """Lab 11 tiles the slice with its carry lines run out to the edges (carry_edges): each pair
    (a carry leaving on the right, the next slice's carry entering on the left) on one height, the
    four heights distinct. The library slice has its carries as Metal2 pins and no line at a side."""
    ref = _reference()
    tiled = ref.knurl_cuccaro_slice(carry_edges=True)
    left, right = _edge_lines(tiled, 0.0), _edge_lines(tiled, tiled.width)
    heights = {pair: ref.TRACK_Y[t] for pair, t in ref.CARRY_TRACKS.items()}
    assert set(heights) == set(CARRIES) and len(set(heights.values())) == 4
    assert set(left) == set(right) == set(heights.values()), (sorted(left), sorted(right))
    library = ref.knurl_cuccaro_slice()
    assert not _edge_lines(library, 0.0) and not _edge_lines(library, library.width)
    plan = {p.name: p for p in next(c for c in labs.load(LAB).cells if c.name == library.name).pins}
    assert all(plan[name].layer == "Metal2" for pair in CARRIES for name in pair)


@needs_tools
@pytest.mark.parametrize("cell", CELLS)
def test_full_marks_at_tt_and_ss(scores, cell):
    items, _ = scores(cell)
    bad = {n: i.detail for n, i in items.items() if not i.ok}
    assert not bad, bad
    assert set(items) == set(gates.POINTS)
    assert "at tt and ss" in items["SIM"].detail


def one_phase(plan) -> Drive:
    """The drive of the other labs: the command in phase 0, everything else in phase 1."""
    return Drive({name: 0 for name in plan.commands()}, frozenset(plan.clocks()))


@needs_tools
@pytest.mark.parametrize("cell", ["knurl_maj", "knurl_cuccaro_slice"])
def test_one_phase_drive_fails_the_rest_check(scores, cell):
    """On the extraction the SIM item used (where the phased drive passed every check, at tt and
    ss), the one-phase drive does not: the data and the restored A move together with P, whose gates turn off on
    the way back and leave charge. Every peak stays right; the wrong checks are rest checks."""
    _, work = scores(cell)
    lab = labs.load(LAB)
    plan = next(c for c in lab.cells if c.name == cell)
    top = f"ctx_{cell}"
    pex = work / "pex" / f"{top}.pex.spice"
    ports = extract.subckt_ports(pex, top)
    ins, outs = plan.pairs("input"), plan.pairs("output")
    table = verilog.cell_table(lab.file("model.v"), plan, work / "model6", [t for t, _ in outs])
    assert one_phase(plan).count == 2 and plan.drive().count == 3
    # the phased drive on this same extraction: the SIM item of test_full_marks_at_tt_and_ss
    assert scores(cell)[0]["SIM"].ok
    checks = sim.run_dual_line(pex, top, ports, ins, outs, table, "tt", work / "sim6", one_phase(plan))
    wrong = [c for c in checks if not c.ok]
    assert wrong and all(c.want == "rest" for c in wrong), [(c.line, c.want, c.volts) for c in wrong][:3]
    assert all(abs(c.volts - sim.MID) > 0.05 for c in wrong)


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
