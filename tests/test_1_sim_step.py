"""The SIM gate's time step. ngspice's largest step is a tenth of a slot of the pulse
(knurl.signoff.sim.max_step), no longer the print step, which bounded it before (a deck without a
maximum is bounded by the print step: the same numbers to the last digit). Held against that
finer run on a sample of the drives: two phases (lab 03), three with a power clock (lab 06's
slice), four with a settle phase (lab 11's adder, its first combinations from idle) and the hv
levels (lab 16's slice, the cell furthest off in docs/sim.md): every measured peak and rest
within 1 % of the amplitude, every verdict the same. The comparison itself fails just past 1 %,
on either side of the line. And the SIM gate's own mark, 90 % of the amplitude (README, gate 3),
just past on each side, for each kind of check, at the lv and hv levels."""
import pytest

from knurl import lab as labs, verilog
from knurl.build import build_source
from knurl.signoff import extract, gates, sim
from knurl.signoff.taps import tap_gds
from conftest import needs_tools

TOLERANCE = 0.01          # of the amplitude, for every measured peak and rest
# (lab, cell, corner, combinations): the adder's first 8 start from idle, the hardest rests
SAMPLE = [("03-feynman", "knurl_feynman", "tt", None), ("06-cuccaro-slice", "knurl_cuccaro_slice", "ss", None),
          ("11-cuccaro-4bit", "knurl_cuccaro4", "ss", 8), ("16-hv-cuccaro-slice", "knurl_hv_cuccaro_slice", "ss", None)]


def off_by(fine: list, bounded: list) -> list:
    """(line, want, combination, volts off as a fraction of the amplitude) of every check of the
    bounded run further than TOLERANCE from the finer run's, or with another verdict."""
    out = []
    for a, b in zip(fine, bounded, strict=True):
        assert (a.line, a.want, a.combo) == (b.line, b.want, b.combo)
        off = abs(a.volts - b.volts) / a.amplitude
        if not off <= TOLERANCE or a.ok != b.ok:
            out.append((a.line, a.want, a.combo, round(off, 5)))
    return out


@needs_tools
@pytest.mark.parametrize("lab_name, cell, corner, combinations", SAMPLE, ids=[s[1] for s in SAMPLE])
def test_bounded_step_keeps_every_peak_and_rest(workdir, lab_name, cell, corner, combinations):
    lab = labs.load(lab_name)
    plan = next(c for c in lab.cells if c.name == cell)
    _, gds = build_source(lab.file("reference.py"), workdir / "gds")
    ctx = gates.contexts(cell, gds[cell], tap_gds(lab.variant), workdir, variant=lab.variant)
    top = f"ctx_{cell}"
    pex = extract.rc_netlist(ctx["flat"], top, workdir / "pex")
    ports = extract.subckt_ports(pex, top)
    ins, outs = plan.pairs("input"), plan.pairs("output")
    table = verilog.cell_table(lab.file("model.v"), plan, workdir / "model", [t for t, _ in outs])[:combinations]
    drive = lab.drive(plan)
    assert sim.max_step(drive) >= 5 * sim.STEP          # the bound is what makes the run cheaper
    runs = {name: sim.run_dual_line(pex, top, ports, ins, outs, table, corner, workdir / name, drive, bound)
            for name, bound in (("fine", sim.STEP), ("bounded", None))}
    assert all(c.ok for c in runs["fine"])               # the reference passes: no verdict to flip
    assert not off_by(runs["fine"], runs["bounded"]), off_by(runs["fine"], runs["bounded"])
    fine_deck = (workdir / "fine" / f"logic_{corner}.cir").read_text()
    assert f" 0 {sim.STEP:.4e}\n" in fine_deck and f" 0 {sim.max_step(drive):.4e}\n" in \
        (workdir / "bounded" / f"logic_{corner}.cir").read_text()


def test_the_comparison_fails_just_past_one_percent():
    def check(volts, want="high"):
        return sim.Check({"A": 1}, "Y", want, volts, start=0.6)

    fine = [check(1.08), check(0.12, "low")]          # both well inside their verdict
    for sign in (+1, -1):
        step = sign * sim.AMPLITUDE * TOLERANCE
        assert not off_by(fine, [check(1.08 + 0.99 * step), check(0.12 - 0.99 * step, "low")])
        assert len(off_by(fine, [check(1.08 + 1.01 * step), check(0.12 - 1.01 * step, "low")])) == 2
    # a verdict that flips is caught however small the move (0.9 of the amplitude is the line)
    edge = sim.MID + sim.SWING_FRACTION * sim.AMPLITUDE
    assert off_by([check(edge + 1e-4)], [check(edge - 1e-4)]) == [("Y", "high", {"A": 1}, 0.0004)]


# (want, volts at the start of the pulse for hold, mid, amplitude, volts, the verdict): the
# mark as the README states it, written here (never read from sim.SWING_FRACTION): a peak 90 % of
# the amplitude on its side, a rest or an isolated line within 10 % of it; each case 0.1 % of the
# amplitude inside or outside. lv: 0.6 V +- 0.5 V; hv: 1.65 V +- 1.3 V.
SWING_CASES = [
    ("high", None, 0.6, 0.5, 1.0505, True), ("high", None, 0.6, 0.5, 1.0495, False),
    ("low", None, 0.6, 0.5, 0.1495, True), ("low", None, 0.6, 0.5, 0.1505, False),
    ("rest", None, 0.6, 0.5, 0.6495, True), ("rest", None, 0.6, 0.5, 0.6505, False),
    ("rest", None, 0.6, 0.5, 0.5505, True), ("rest", None, 0.6, 0.5, 0.5495, False),
    ("hold", 0.62, 0.6, 0.5, 0.6695, True), ("hold", 0.62, 0.6, 0.5, 0.6705, False),
    ("hold", 0.62, 0.6, 0.5, 0.5705, True), ("hold", 0.62, 0.6, 0.5, 0.5695, False),
    ("high", None, 1.65, 1.3, 2.8213, True), ("high", None, 1.65, 1.3, 2.8187, False),
    ("low", None, 1.65, 1.3, 0.4787, True), ("low", None, 1.65, 1.3, 0.4813, False),
    ("rest", None, 1.65, 1.3, 1.7787, True), ("rest", None, 1.65, 1.3, 1.7813, False),
]


def test_the_swing_mark_holds_just_past_90_percent_of_the_amplitude():
    wrong = []
    for want, start, mid, amplitude, volts, ok in SWING_CASES:
        c = sim.Check({"A": 1}, "Y", want, volts, start=float("nan") if start is None else start,
                      mid=mid, amplitude=amplitude)
        if c.ok != ok:
            wrong.append(f"{want} at {volts} V (mid {mid}, amplitude {amplitude}): "
                         f"{'passed' if c.ok else 'failed'}, want {'pass' if ok else 'fail'}")
    assert not wrong, "\n".join(wrong)
