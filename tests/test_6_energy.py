"""Energy bench: de-embedding from V1/V2 against ngspice's own DUT power integral; the pass
mark's four terms each just past their mark on both references (and the shared case
c-gate-limits: the marks widened on a copy of the bench)."""

from __future__ import annotations


import numpy as np
import pytest
from scipy.integrate import solve_ivp

from knurl.errors import KnurlError
from knurl.energy import bench
from knurl.energy.bench import (
    DEFAULT_REFERENCE, DrivenCell, check_cell, feynman_schematic_cell,
    format_table, load_reference, reextract, run_energy, source_spec,
)
from knurl.energy.deembed import BenchValues, Deembedded, EnergySplit, deembed

from conftest import damaged_module, load_case, report_table, shared_case_file

needs_ngspice = pytest.mark.needs("ngspice", "kit")


@pytest.fixture(scope="module", params=[200.0, 500.0], ids=["200Hz", "500Hz"])
def feynman_run(request, tmp_path_factory):
    return run_energy(feynman_schematic_cell(), request.param,
                      workdir=tmp_path_factory.mktemp("energy"), progress=lambda s: None)


@needs_ngspice
@pytest.mark.parametrize("reference", ["ground", "mid"])
def test_extraction_matches_ngspice_integral(feynman_run, reference):
    assert feynman_run.failures(reference) == []
    # The DUT must have drawn energy at all, or the relative check means nothing.
    assert feynman_run.total(reference, "ngspice").net > 1e-16


@needs_ngspice
def test_dropping_probe_capacitance_breaks_the_pass_mark(feynman_run, tmp_path):
    planted = load_case("deembed_without_probe_cap").patched(tmp_path)
    broken = reextract(feynman_run, extract=planted.deembed)
    err = broken.errors("ground")
    assert broken.failures("ground"), "removing i_Cp went unnoticed"
    assert abs(err["injected_rel"]) > 0.02                # the injected mark: 2 %
    # Recorded finding, not a tolerance: C_p is lossless, so over whole cycles its
    # energy cancels and the NET energy stays right; only the split is wrecked.
    assert abs(err["net_rel"]) < 0.01                     # the net mark: 1 %


@needs_ngspice
def test_probe_noise_is_seeded_and_visible(feynman_run):
    a = reextract(feynman_run, noise_uv=100.0)
    b = reextract(feynman_run, noise_uv=100.0)
    assert a.total("ground", "extracted").injected == b.total("ground", "extracted").injected
    assert a.failures("ground"), "100 uV of probe noise should not be resolvable"


@needs_ngspice
def test_table_prints_ours_and_the_document(feynman_run):
    text = format_table([feynman_run], load_reference())
    assert f"{feynman_run.freq:6g} triangle" in text
    assert "The 130 nm study's chip" in text and "Table 4" in text


def _rc_dut_bench(freq, r_dut, c_dut, bench, steps=20000, cycles=3):
    """Bench + parallel-RC DUT (the 130 nm study's model) solved without ngspice."""
    period = 1 / freq

    def v1(t):
        ph = (t % period) / period
        return bench.v_mid + 0.5 * (2 * ph if ph < 0.5 else 2 - 2 * ph)

    def rhs(t, y):
        v2 = y[0]
        i = (v1(t) - v2) / bench.r_load - (v2 - bench.v_mid) * (1 / bench.r_probe + 1 / r_dut)
        return [i / (bench.c_probe + c_dut)]

    t = np.linspace(0, cycles * period, steps * cycles + 1)
    sol = solve_ivp(rhs, (0, t[-1]), [bench.v_mid], t_eval=t, rtol=1e-10, atol=1e-13,
                    max_step=period / 2000)
    return t, np.array([v1(x) for x in t]), sol.y[0]


def test_deembed_recovers_an_rc_dut_without_ngspice():
    bench = BenchValues()
    freq, r_dut, c_dut = 200.0, 5e9, 2e-12
    t, v1, v2 = _rc_dut_bench(freq, r_dut, c_dut, bench)
    d = deembed(t, v1, v2, 1 / freq, 3, bench)
    # Mid reference: the capacitor's energy returns, the resistor's is lost.
    k = t >= 1 / freq
    expect_net = np.trapezoid((v2[k] - bench.v_mid) ** 2 / r_dut, t[k]) / 2
    assert d.mid_ref.net == pytest.approx(expect_net, rel=0.01)          # the net mark: 1 %
    assert d.mid_ref.recovered > 0.05 * d.mid_ref.injected   # the capacitor gives some back


# The pass mark (docs/energy.md, "Pass mark and why"), each term just past its mark on each side,
# on made-up energies: ngspice's summed over logic 1 and 0 and both lines (ground reference 100 fJ
# injected and 40 fJ recovered, mid reference 80 fJ and 32 fJ), and the extraction equal to it but
# on one line of one logic value, where it is off by (a, b): a % and b % of the reference's
# injected energy added to its injected and recovered energy. The terms beyond their marks are
# written here, never read from the bench: net 1 % (of the net energy), injected 2 %, recovered
# 1 % of the injected energy, ratio 1 point. The injected and ratio terms never fail alone (within
# the net and recovered marks they are within theirs): just past their marks, a net or recovered
# term beyond its own fails beside them, and the case just under differs by that term alone.
NET, INJ, REC, RATIO = "net_rel", "injected_rel", "recovered_of_injected", "ratio_points"
TRUTH = {"ground": (100e-15, 40e-15), "mid": (80e-15, 32e-15)}      # (injected, recovered) J per cycle
LINES = [("1", "B", 0.30), ("1", "BN", 0.20), ("0", "B", 0.35), ("0", "BN", 0.15)]   # each line's share
# (case: the errors it gives in %, or points for the ratio; a, b; the terms beyond their marks)
MARK_CASES = [
    ("net +1.01", 0.606, 0.0, {NET}),
    ("net +0.99", 0.594, 0.0, set()),
    ("net -1.01", -0.606, 0.0, {NET}),
    ("net -0.99", -0.594, 0.0, set()),
    ("recovered +1.01 (injected +1.01, net 0)", 1.01, 1.01, {REC}),
    ("recovered +0.99 (injected +0.99, net 0)", 0.99, 0.99, set()),
    ("recovered -1.01 (injected -1.01, net 0)", -1.01, -1.01, {REC}),
    ("recovered -0.99 (injected -0.99, net 0)", -0.99, -0.99, set()),
    ("injected +2.02 (net +1.72)", 2.02, 0.99, {NET, INJ}),
    ("injected +1.98 (net +1.65)", 1.98, 0.99, {NET}),
    ("injected -2.02 (net -1.72)", -2.02, -0.99, {NET, INJ}),
    ("injected -1.98 (net -1.65)", -1.98, -0.99, {NET}),
    ("injected +2.02 (recovered +1.5)", 2.02, 1.5, {INJ, REC}),
    ("injected +1.98 (recovered +1.5)", 1.98, 1.5, {REC}),
    ("injected -2.02 (recovered -1.5)", -2.02, -1.5, {INJ, REC}),
    ("injected -1.98 (recovered -1.5)", -1.98, -1.5, {REC}),
    ("ratio +1.01 (net -1.95)", -0.2682, 0.9, {NET, RATIO}),
    ("ratio +0.99 (net -1.87)", -0.2196, 0.9, {NET}),
    ("ratio -1.01 (net +1.97)", 0.2821, -0.9, {NET, RATIO}),
    ("ratio -0.99 (net +1.88)", 0.2307, -0.9, {NET}),
    ("ratio +1.01 (recovered +1.50)", 1.2036, 1.5036, {REC, RATIO}),
    ("ratio +0.99 (recovered +1.47)", 1.1693, 1.4693, {REC}),
    ("ratio -1.01 (recovered -1.46)", -1.1637, -1.4637, {REC, RATIO}),
    ("ratio -0.99 (recovered -1.43)", -1.1313, -1.4313, {REC}),
]


def made_up_result(module, off: dict) -> "bench.EnergyResult":
    """An EnergyResult of `module` (the bench, or a damaged copy of it) from TRUTH, its
    extraction off by off[(reference, logic, line)] = (a, b) where given."""
    zero = np.zeros(1)
    runs = {}
    for logic in ("1", "0"):
        lines = {}
        for run_logic, name, share in LINES:
            if run_logic != logic:
                continue
            truth = {ref: EnergySplit(i * share, r * share) for ref, (i, r) in TRUTH.items()}
            ext = dict(truth)
            for ref in TRUTH:
                a, b = off.get((ref, logic, name), (0.0, 0.0))
                ext[ref] = EnergySplit(truth[ref].injected + a / 100 * TRUTH[ref][0],
                                       truth[ref].recovered + b / 100 * TRUTH[ref][0])
            extracted = Deembedded(zero, zero, zero, zero, zero, zero, zero, ext["ground"], ext["mid"])
            lines[name] = module.LineEnergy(name, extracted, truth["ground"], truth["mid"], zero, zero, zero, zero)
        runs[logic] = module.LogicRun(logic, lines, {}, 0.0)
    return module.EnergyResult("made_up", 200.0, "triangle", "tt", 330e3, 0.0, 3, 20000, 0.6, runs, 0.0)


def mark_verdicts(module) -> list:
    """[(case, reference, logic, line, {reference: the terms beyond their marks})] of every
    MARK_CASES row, off on each reference alone and on each line of each logic value in turn."""
    out = []
    for case, a, b, _ in MARK_CASES:
        for ref in TRUTH:
            for logic, line, _ in LINES:
                result = made_up_result(module, {(ref, logic, line): (a, b)})
                beyond = {r: {f.split()[1] for f in result.failures(r)} for r in TRUTH}
                out.append((case, ref, logic, line, beyond))
    return out


def test_each_energy_mark_fails_just_past_it_on_each_side_and_reference(request):
    got = mark_verdicts(bench)
    wrong = []
    for (case, a, b, terms), rows in zip(MARK_CASES, [got[k:k + 8] for k in range(0, len(got), 8)], strict=True):
        for _, ref, logic, line, beyond in rows:
            want = {r: (terms if r == ref else set()) for r in TRUTH}
            if beyond != want:
                wrong.append(f"{case} on {ref}, logic {logic} line {line}: beyond {beyond}, want {want}")
    # the errors as the case names them (a net error of 1.01 % is 1.01 % of the net energy)
    e = made_up_result(bench, {("mid", "0", "BN"): (0.606, 0.0)}).errors("mid")
    assert e[NET] == pytest.approx(0.0101) and e[INJ] == pytest.approx(0.00606) and e[REC] == 0.0, e
    e = made_up_result(bench, {("ground", "1", "B"): (-0.2682, 0.9)}).errors("ground")
    assert e[RATIO] == pytest.approx(1.01, abs=1e-4) and e[REC] == pytest.approx(0.009), e
    seen = {}                      # case -> the terms beyond their marks, as each of its 8 runs got them
    for case, ref, _, _, beyond in got:
        seen.setdefault(case, set()).add(", ".join(sorted(beyond[ref])) or "passes")
    report_table(request, "energy pass mark, each term just past it (as judged, on either reference and line)",
                 "\n".join(f"{case:42s} {' | '.join(sorted(seen[case]))}" for case, *_ in MARK_CASES))
    assert not wrong, "\n".join(wrong)


def test_shared_case_energy_marks_widened_fail_the_mark_cases(tmp_path):
    """c-gate-limits, energy_marks_x5.patch: the net mark 5 % and the injected 10 % on a copy of the
    bench. The copy's verdicts on MARK_CASES must differ from the marks as stated: every case with
    a net or injected term beyond its mark."""
    damaged = damaged_module(shared_case_file("c-gate-limits", "energy_marks_x5.patch"), tmp_path / "copy")
    got = mark_verdicts(damaged)
    differ = sorted({case for case, ref, _, _, beyond in got
                     if beyond[ref] != next(t for c, _, _, t in MARK_CASES if c == case)})
    assert differ == sorted(c for c, _, _, terms in MARK_CASES if terms & {NET, INJ}), differ


def test_no_energy_verdict_without_numbers():
    """An extraction that is no number is beyond every mark it enters; ngspice's energies that are
    no number, or zero, give no relative error at all: an error, never a pass."""
    nan = float("nan")
    broken = made_up_result(bench, {})
    le = broken.runs["0"].lines["BN"]
    le.extracted.ground_ref = EnergySplit(nan, le.extracted.ground_ref.recovered)
    assert {f.split()[1] for f in broken.failures("ground")} == {NET, INJ, RATIO} and broken.failures("mid") == []
    for truth in (EnergySplit(nan, 0.0), EnergySplit(0.0, 0.0), EnergySplit(1e-15, 1e-15)):
        result = made_up_result(bench, {})
        for run in result.runs.values():
            for le in run.lines.values():
                le.ngspice_mid = truth
        with pytest.raises(KnurlError, match="no verdict"):
            result.failures("mid")


def test_bad_inputs_are_one_line_errors(tmp_path):
    cell = feynman_schematic_cell()
    with pytest.raises(KnurlError, match="unknown shape"):
        source_spec("sawtooth", 1, 0.6, 1e-3)
    with pytest.raises(KnurlError, match="no .subckt"):
        check_cell(DrivenCell(cell.netlist, "nope", cell.ports, cell.pairs, cell.measured))
    with pytest.raises(KnurlError, match="ports are"):
        check_cell(DrivenCell(cell.netlist, cell.subckt, cell.ports[::-1], cell.pairs, cell.measured))
    with pytest.raises(KnurlError, match="not found"):
        check_cell(DrivenCell(tmp_path / "x.spice", cell.subckt, cell.ports, cell.pairs, cell.measured))
    with pytest.raises(KnurlError, match="corner"):
        run_energy(cell, 200, corner="xx", workdir=tmp_path)


def test_reference_figures_are_consistent():
    rows = load_reference(DEFAULT_REFERENCE)
    get = {(r.node_nm, r.freq_hz, r.logic, r.quantity): r.value for r in rows}
    misses = set()
    for node in (130, 65):
        for f in (2.0, 200.0, 500.0):
            inj = get[(node, f, "sum", "injected_energy")]
            rec = get[(node, f, "sum", "recovered_energy")]
            for q, total in (("injected_energy", inj), ("recovered_energy", rec)):
                parts = get[(node, f, "0", q)] + get[(node, f, "1", q)]
                assert parts == pytest.approx(total, abs=1.0)   # Table 3 sigma rows
            # Table 4 is Table 3's sums combined (eq. 8/9); every printed figure is taken
            # as rounded to +-0.5 of its last digit (1100 pJ: two significant figures).
            printed = get[(node, f, "sum", "total_energy")]
            total_ok = abs((inj - rec) - printed) <= max(1.5, 0.05 * printed)
            ratio = get[(node, f, "sum", "recovered_ratio")]
            ratio_ok = (100 * (rec - 0.5) / (inj + 0.5) - 0.5 <= ratio
                        <= 100 * (rec + 0.5) / (inj - 0.5) + 0.5)
            if not (total_ok and ratio_ok):
                misses.add((node, f, "total" if not total_ok else "ratio"))
    # Transcribed as printed, two cells disagree with Table 3: 65 nm 2 Hz total 83 pJ
    # (Table 3: 2167 - 640 = 1527 pJ) and 65 nm 200 Hz ratio 70 % (Table 3: 32/48 = 67 %).
    assert misses == {(65, 2.0, "total"), (65, 200.0, "ratio")}


@needs_ngspice
def test_supply_noise_adiabatic_vs_restoring(tmp_path):
    from knurl.energy.supply_noise import supply_noise
    adiabatic, restoring = supply_noise(feynman_schematic_cell(), freq=200.0, workdir=tmp_path,
                                        progress=lambda s: None)
    assert set(adiabatic.rails) == {"VDD", "VSS", "inputs (sum)"}
    assert set(restoring.rails) == {"VDD", "VSS", "inputs (sum)"}
    for rep in (adiabatic, restoring):
        for s in rep.rails.values():
            assert s.peak > 0 and s.charge_gross >= abs(s.charge_net) * (1 - 1e-6)
    # The restoring gate draws its switching charge from the rails; the pass-transistor
    # cell's rails only carry well/junction currents.
    assert restoring.rails["VDD"].charge_net > 100 * abs(adiabatic.rails["VDD"].charge_net)
    assert restoring.rails["VDD"].peak > 100 * adiabatic.rails["VDD"].peak


def test_sine_segment_is_a_triangle_with_sine_corners():
    """Same period and peak as the triangle; the slope never jumps (the triangle's jumps by
    4 / T at each corner); between the corners it is a straight ramp."""
    from knurl.energy.bench import CORNER_FRACTION, SEGMENT_POINTS, sine_segment
    x = np.linspace(0.0, 1.0, 4001)
    y = sine_segment(x)
    assert y[0] == pytest.approx(0) and y[-1] == pytest.approx(0) and y.max() == pytest.approx(1.0)
    assert np.allclose(y, y[::-1])                                  # falls as it rises
    slope = np.diff(y) / np.diff(x)
    assert np.abs(np.diff(slope)).max() < 0.05                      # no step in the slope
    ramp = (x > CORNER_FRACTION / 2 + 0.01) & (x < 0.5 - CORNER_FRACTION / 2 - 0.01)
    assert np.ptp(slope[ramp[:-1]]) < 1e-6 and slope[ramp[:-1]].min() > 2.0   # steeper than the triangle's 2
    spec = source_spec("sine-segment", -1, 0.6, 1e-3)
    values = spec[spec.index("(") + 1:spec.index(")")].split()
    assert len(values) == 2 * (SEGMENT_POINTS + 1) and float(values[-1]) == pytest.approx(0.6)
    assert min(float(v) for v in values[1::2]) == pytest.approx(0.1)   # a falling line reaches 0.1 V


def test_drive_report_holds_every_shape_at_both_frequencies():
    from knurl.energy import drives
    assert drives.REPORT.exists(), "reports/drives.md is not generated: run `make drives`"
    text = drives.REPORT.read_text()
    for lab in drives.LABS:
        assert f"## {lab}" in text
    for shape in drives.SHAPES:
        for freq in drives.FREQS:
            assert text.count(f"{freq:6g} {shape:12} tt") == 2 * len(drives.LABS), (shape, freq)


def test_kit_peer_wraps_the_half_adder_and_holds_c_at_zero(tmp_path):
    """The Peres half adder's comparison: sg13g2_xor2_1 + sg13g2_and2_1 on shared inputs, and
    the third dual-line pair (C) pulsing as a 0 every period while A and B take the pattern."""
    from knurl.energy.bench import subckt_ports
    from knurl.energy.supply_noise import PATTERN, adiabatic_drives, kit_peer
    peer = kit_peer(["sg13g2_xor2_1", "sg13g2_and2_1"], tmp_path)
    assert subckt_ports(peer.netlist, peer.subckt) == ["X0", "X1", "A", "B", "VDD", "VSS"]
    text = peer.netlist.read_text()
    assert "XK0 X0 A B VDD VSS sg13g2_xor2_1" in text and "XK1 X1 A B VDD VSS sg13g2_and2_1" in text
    with pytest.raises(KnurlError, match="ports"):
        kit_peer(["sg13g2_xor2_1", "sg13g2_inv_1"], tmp_path)
    seq = [PATTERN[-1], *PATTERN]
    drives = adiabatic_drives([("A", "AN"), ("B", "BN"), ("C", "CN")], seq, 0.6, 1e-3, 1e-5)

    def levels(spec):          # the level held through each period's first half
        values = [float(v) for v in spec[4:-1].split()[1::2]]
        return values[1::4]
    assert levels(drives["C"]) == [pytest.approx(0.1)] * len(seq)
    assert levels(drives["CN"]) == [pytest.approx(1.1)] * len(seq)
    assert levels(drives["A"]) == [pytest.approx(0.6 + (0.5 if s[0] == "1" else -0.5)) for s in seq]
    assert levels(drives["B"]) == [pytest.approx(0.6 + (0.5 if s[1] == "1" else -0.5)) for s in seq]


@needs_ngspice
@pytest.mark.needs("magic")
def test_energy_command_measures_the_reference(workdir, capsys):
    """`knurl energy 03-feynman --shape triangle --freq 500`: the reference's R+C extraction on the
    bench (V1, 330 kOhm, the 10 MOhm || 15 pF probe), both references within tolerance, exit 0."""
    from knurl.cli import main
    assert main(["energy", "03-feynman", "--shape", "triangle", "--freq", "500"]) == 0
    out = capsys.readouterr().out
    rows = [l.split() for l in out.splitlines() if l.split()[:3] == ["500", "triangle", "tt"]]
    assert [r[3] for r in rows] == ["ground", "mid"] and all(r[-1] == "yes" for r in rows), out
    assert all(float(r[6]) > 0 for r in rows), out                    # the cell drew energy at all
    assert "The 130 nm study's chip" in out
    decks = sorted((workdir / "build" / "energy").rglob("bench.cir"))
    assert len(decks) == 2, decks                                         # logic 1 and logic 0
    lines = decks[0].read_text().splitlines()
    cards = {l[:3]: l.split()[-1] for l in lines if l[:3] in ("RL_", "RP_", "CP_")}
    assert cards == {"RL_": "330000", "RP_": "1e+07", "CP_": "1.5e-11"}, cards
    pulse = [float(v) for l in lines if l.startswith("V1_") for v in l.split("PWL(")[1].split(")")[0].split()[1::2]]
    assert max(pulse) - 0.6 == pytest.approx(0.5) and 0.6 - min(pulse) == pytest.approx(0.5)   # 500 mV triangles
