"""`knurl unmet` (or `python -m knurl.reports.unmet`): the one list of what the project has not yet
reached, printed at the end of every CI run. Four parts:

1. rows of the brief (spec/brief.toml) not built: a row is built when every test that BRIEF maps
   to it ran and passed in the recorded test run (knurl.reports.outcomes), and its checks got
   none of our own cases wrong;
2. goals (spec/goals.toml): each measured as GOALS says, from the project's own runs or from a
   committed report that a test keeps current, and judged against its target;
3. cases of our own that a check got wrong in the recorded run (a damage no gate caught): they
   stay in, listed here, and do not fail the run;
4. tests skipped, xfailed or deselected in the recorded run, with the reason.

It exits 0; with --strict it exits 1 while the list holds anything (`make release` runs that).
"""
import argparse
import json
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path
from typing import Callable

from .. import lab as labs, pdk
from ..errors import KnurlError
from ..paths import ROOT
from ..views.lef import read_pins
from . import area, compare, outcomes

SPEC = ROOT / "spec"
# .ci/run's wall time, written through --ci-seconds ($KNURL_CI_RUN elsewhere, as a test's run does)
CI_RUN = Path(os.environ.get("KNURL_CI_RUN") or ROOT / "build" / "ci-run.json")
COMPARES = {"<=": lambda v, t: v <= t, ">=": lambda v, t: v >= t,
            "<": lambda v, t: v < t, ">": lambda v, t: v > t, "==": lambda v, t: v == t}


# -- 1. the brief: each row's id -> the tests that prove it ---------------------------------------
def _tests(module: str, *names: str) -> tuple:
    return tuple(f"tests/{module}.py::{n}" for n in names)


@dataclass(frozen=True)
class Proof:
    tests: tuple = ()
    missing: str = ""            # what the tests do not yet prove: the row stays listed with this
    check: Callable | None = None  # a row proven by a record, not a test: Sources -> why not, or ""


# every reference through every gate (DRC, LVS against the hand-written schematic, R+C SIM at tt
# and ss, PINS, ABUT), one test per lab or cell
FULL_MARKS = {
    "01-frame": _tests("test_1_frame", "test_reference_scores_full_marks[01-frame]"),
    "02-tg-pair": _tests("test_2_transmission_gate_labs", "test_reference_scores_full_marks[02-tg-pair]"),
    "03-feynman": _tests("test_2_transmission_gate_labs", "test_reference_scores_full_marks[03-feynman]"),
    "04-fredkin": _tests("test_2_transmission_gate_labs", "test_reference_full_marks_at_tt_and_ss[04-fredkin]"),
    "05-toffoli": _tests("test_2_transmission_gate_labs", "test_reference_full_marks_at_tt_and_ss[05-toffoli]"),
    "knurl_maj": _tests("test_2_lab06_cuccaro_slice", "test_full_marks_at_tt_and_ss[knurl_maj]"),
    "knurl_uma": _tests("test_2_lab06_cuccaro_slice", "test_full_marks_at_tt_and_ss[knurl_uma]"),
    "knurl_cuccaro_slice": _tests("test_2_lab06_cuccaro_slice", "test_full_marks_at_tt_and_ss[knurl_cuccaro_slice]"),
    "07-gdi-mux": _tests("test_2_lab07_gdi_mux", "test_reference_scores_full_marks_at_tt_and_ss"),
    "08-tg-xor": _tests("test_2_restoring_labs", "test_reference_scores_full_marks[08-tg-xor]"),
    "09-mirror-fa": _tests("test_2_restoring_labs", "test_reference_scores_full_marks[09-mirror-fa]"),
    "10-carry-maj": _tests("test_2_restoring_labs", "test_reference_scores_full_marks[10-carry-maj]"),
    "11-cuccaro-4bit": _tests("test_2_lab11_cuccaro_4bit", "test_reference_full_marks_with_sim"),
    "12-peres-half-adder": _tests("test_2_transmission_gate_labs", "test_reference_full_marks_at_tt_and_ss[12-peres-half-adder]"),
    "13-hv-frame": _tests("test_2_hv_labs", "test_hv_reference_full_marks[13-hv-frame]"),
    "14-hv-feynman": _tests("test_2_hv_labs", "test_hv_reference_full_marks[14-hv-feynman]"),
    "15-hv-fredkin": _tests("test_2_hv_labs", "test_hv_reference_full_marks[15-hv-fredkin]"),
    "16-hv-cuccaro-slice": _tests("test_2_hv_labs", "test_hv_cuccaro_slice_full_marks"),
}
EVERY_REFERENCE = tuple(t for tests in FULL_MARKS.values() for t in tests)
# the restoring cells are measured beside the kit's in reports/compare.md, which this test keeps current
COMPARE_CURRENT = _tests("test_7_reports", "test_compare_report_is_current")
AREA_CURRENT = _tests("test_7_reports", "test_area_report_is_current")


def _ci_within(minutes: float) -> Callable:
    def check(src) -> str:
        try:
            took = src.ci_minutes()
        except NotMeasured as why:
            return str(why)
        return "" if took <= minutes else f".ci/run took {took:.1f} min on 2 cores (the brief allows {minutes:g})"
    return check


# the DC test of tap and fill just past its limit, and the shared case c-gate-limits' DC patch
DC_LIMIT_CASES = _tests("test_1_frame", "test_dc_test_fails_just_over_1nA_and_passes_just_under",
                        "test_shared_case_dc_limit_raised_fails_the_limit_cases",
                        "test_a_garbled_or_missing_supply_current_is_an_error_not_a_current")

BRIEF = {
    "frame": Proof(FULL_MARKS["01-frame"] + _tests("test_5_abutment_array", "test_array_is_drc_clean")
                   + _tests("test_3_views", "test_lef_site_and_macros")
                   + _tests("test_4_block", "test_block_kit_drc_clean", "test_block_rail_parity")),
    "tap-fill": Proof(FULL_MARKS["01-frame"] + _tests("test_1_frame", "test_tap_without_ties_fails_lvs") + DC_LIMIT_CASES),
    "cell-tgpair": Proof(FULL_MARKS["02-tg-pair"]),
    "cell-feynman": Proof(FULL_MARKS["03-feynman"]),
    "cell-fredkin": Proof(FULL_MARKS["04-fredkin"]),
    "cell-toffoli": Proof(FULL_MARKS["05-toffoli"]),
    "cell-maj": Proof(FULL_MARKS["knurl_maj"]),
    "cell-uma": Proof(FULL_MARKS["knurl_uma"]),
    "cell-slice": Proof(FULL_MARKS["knurl_cuccaro_slice"]
                        + _tests("test_2_lab06_cuccaro_slice", "test_tiled_slices_carry_lines_meet_at_the_edges", "test_row_of_two_slices_is_drc_clean")),
    "cell-gdimux": Proof(FULL_MARKS["07-gdi-mux"]),
    "cell-xor2_1": Proof(FULL_MARKS["08-tg-xor"] + COMPARE_CURRENT),
    "cell-xor2_2": Proof(FULL_MARKS["08-tg-xor"] + COMPARE_CURRENT),
    "cell-fa_1": Proof(FULL_MARKS["09-mirror-fa"] + COMPARE_CURRENT),
    "cell-fa_2": Proof(FULL_MARKS["09-mirror-fa"] + COMPARE_CURRENT),
    "cell-maj3_1": Proof(FULL_MARKS["10-carry-maj"] + COMPARE_CURRENT),
    "cell-maj3_2": Proof(FULL_MARKS["10-carry-maj"] + COMPARE_CURRENT),
    "cli": Proof(_tests("test_1_command", "test_list_shows_every_lab_and_a_started_one",
                        "test_start_never_overwrites", "test_stub_scores_low_without_crashing",
                        "test_grade_all_scores_every_started_lab",
                        "test_unknown_lab_is_one_line", "test_missing_tool_is_one_line", "test_missing_kit_is_one_line")
                 + _tests("test_2_transmission_gate_labs", "test_reference_scores_full_marks[03-feynman]")
                 + _tests("test_6_energy", "test_energy_command_measures_the_reference")),
    "energy-bench": Proof(_tests("test_6_energy", "test_extraction_matches_ngspice_integral[200Hz-ground]",
                                 "test_energy_command_measures_the_reference")),
    "energy-deembed": Proof(_tests("test_6_energy", "test_deembed_recovers_an_rc_dut_without_ngspice",
                                   "test_dropping_probe_capacitance_breaks_the_pass_mark[200Hz]",
                                   "test_dropping_probe_capacitance_breaks_the_pass_mark[500Hz]")),
    "energy-200-500": Proof(_tests("test_6_energy", *(f"test_extraction_matches_ngspice_integral[{f}-{r}]"
                                                    for f in ("200Hz", "500Hz") for r in ("ground", "mid")),
                                   "test_each_energy_mark_fails_just_past_it_on_each_side_and_reference",
                                   "test_shared_case_energy_marks_widened_fail_the_mark_cases",
                                   "test_no_energy_verdict_without_numbers")),
    "energy-2hz": Proof(missing="`make energy-2hz` prints its result and records nothing"),
    "energy-paper": Proof(_tests("test_6_energy", "test_table_prints_ours_and_the_document[200Hz]",
                                 "test_table_prints_ours_and_the_document[500Hz]", "test_reference_figures_are_consistent")),
    "supply-noise": Proof(_tests("test_6_energy", "test_supply_noise_adiabatic_vs_restoring"),
                          missing="only the Feynman schematic's comparison is tested; no report holds every lab's"),
    "fault-feynman-swap": Proof(_tests("test_2_transmission_gate_labs", "test_planted_fault_feynman_swapped_loses_lvs_and_sim")),
    "fault-complement-contact": Proof(_tests("test_5_damage", "test_contact_and_cut_damages_split_a_net",
                                             "test_damage_suite_judges_every_damage")),
    "fault-fredkin-cut": Proof(_tests("test_5_damage", "test_damage_suite_judges_every_damage")),
    "adder4-forward": Proof(FULL_MARKS["11-cuccaro-4bit"] + _tests("test_2_lab11_cuccaro_4bit", "test_models_add_and_subtract")),
    "adder4-reverse": Proof(missing="the adder's slice is one-way (B lines reach gates only: reports/backward.md); "
                                    "no layout runs in reverse yet"),
    "skew-25-40": Proof(_tests("test_7_reports", "test_skew_moves_only_the_commands"),
                        missing="reports/skew.md (error counts and energy) has no test that keeps it current"),
    "drive-sine": Proof(_tests("test_6_energy", "test_sine_segment_is_a_triangle_with_sine_corners",
                               "test_drive_report_holds_every_shape_at_both_frequencies")),
    "hv-variant": Proof(FULL_MARKS["13-hv-frame"] + FULL_MARKS["14-hv-feynman"] + FULL_MARKS["15-hv-fredkin"]
                        + FULL_MARKS["16-hv-cuccaro-slice"]
                        + _tests("test_2_hv_labs", "test_thin_gate_hv_feynman_fails_drc_and_lvs",
                                 "test_hv_feynman_without_the_frame_oxide_fails_abut")),
    "ci-rebuild": Proof(EVERY_REFERENCE),
    "ci-drc": Proof(EVERY_REFERENCE + _tests("test_5_abutment_array", "test_array_is_drc_clean")
                    + _tests("test_2_restoring_labs", "test_restoring_cells_beside_every_library_cell[reference-True]",
                             "test_restoring_cells_beside_every_library_cell[maj3_ntap_040-False]")
                    + _tests("test_2_lab11_cuccaro_4bit", "test_c_lab11_abut_kit_cell_against_the_adders_left_side",
                             "test_carry_lines_to_the_left_side_fail_abut")
                    + _tests("test_1_frame", "test_abut_neighbours_are_the_kits_nearest_to_their_sides",
                             "test_side_keepout_holds_beside_the_kit_and_beside_ourselves")
                    + _tests("test_4_stock_flow", "test_abut_fails_when_either_term_fails_alone[side_rule_alone]",
                             "test_abut_fails_when_either_term_fails_alone[kit_drc_alone]",
                             "test_every_lab_cell_keeps_signal_metal_off_its_sides")),
    "ci-lvs": Proof(EVERY_REFERENCE + _tests("test_2_lab11_cuccaro_4bit", "test_closure_cut_fails_lvs")
                    + _tests("test_2_lvs_gate", "test_shared_case_fails_lvs_alone[schematic_portswap.spice]",
                             "test_shared_case_fails_lvs_alone[schematic_w1011.spice]",
                             "test_w_inside_netgens_tolerance_fails_on_klayout_alone[0.5045u]",
                             "test_w_inside_netgens_tolerance_fails_on_klayout_alone[0.4955u]",
                             "test_the_item_fails_when_any_one_term_fails", "test_netgen_report_is_read_strictly",
                             "test_every_schematic_lists_its_ports_in_the_pin_plans_order",
                             "test_a_cell_joined_only_by_its_row_fails_the_kit_lvs_alone[ties_removed]",
                             "test_a_cell_joined_only_by_its_row_fails_the_kit_lvs_alone[upper_tie_removed]",
                             "test_a_cell_joined_only_by_its_row_fails_the_kit_lvs_alone[nwell_tie_removed]",
                             "test_restoring_references_match_as_instances")
                    + _tests("test_5_damage", "test_schematic_damages_change_one_device_or_the_port_line")),
    "ci-sim": Proof(EVERY_REFERENCE + DC_LIMIT_CASES
                    + _tests("test_1_sim_step", "test_the_swing_mark_holds_just_past_90_percent_of_the_amplitude")
                    + _tests("test_2_restoring_labs", "test_reading_band_is_ten_percent_of_vdd")),
    "ci-sta": Proof(_tests("test_3_views", "test_opensta_reports_a_path_through_every_cell[typ]",
                           "test_opensta_reports_a_path_through_every_cell[slow]")),
    "ci-block": Proof(_tests("test_4_block", "test_block_holds_every_cell_of_the_library", "test_block_kit_drc_clean",
                             "test_block_kit_lvs_matches", "test_block_rail_parity",
                             "test_block_lvs_fails_a_cell_that_is_not_one_circuit_on_its_own[maj3_ties_removed]",
                             "test_block_lvs_fails_a_cell_that_is_not_one_circuit_on_its_own[maj3_upper_tie_removed]",
                             "test_block_lvs_of_a_garbled_or_missing_layout_is_no_verdict",
                             "test_block_sta_through_our_cells[typ]", "test_block_sta_through_our_cells[slow]",
                             "test_block_sta_fails_just_past_zero_slack")),
    "ci-views": Proof(_tests("test_3_views", "test_views_cover_every_cell", "test_lef_and_verilog_equal_regenerated",
                             "test_liberty_structure_equals_regenerated", "test_liberty_fingerprints_are_current",
                             "test_one_random_arc_per_cell_resimulates_within_10_percent",
                             "test_every_liberty_group_resimulates_and_a_damaged_table_fails",
                             "test_resimulation_judges_each_limit_and_the_worst_and_mean_of_the_benches",
                             "test_a_garbled_or_missing_simulation_or_liberty_is_a_failure_not_a_pass",
                             "test_every_timing_group_holds_every_side_condition",
                             "test_a_group_and_a_pin_take_the_worst_side_condition_in_either_order",
                             "test_c_fa1_sidecond_table_holds_the_slower_side_condition",
                             "test_an_input_pin_without_a_measured_capacitance_is_an_error_not_0",
                             "test_every_input_line_pair_has_a_capacitance_state_for_every_side_state",
                             "test_every_input_pin_capacitance_matches_the_tests_own_deck",
                             "test_every_module_has_the_lef_and_liberty_pins",
                             "test_c_verilog_ports_netlist_elaborates_and_gives_the_feynman_function",
                             "test_every_cell_simulates_in_a_netlist_of_its_lef_pins",
                             "test_a_module_off_its_pin_plan_is_refused_by_the_views_and_the_model_tables")
                 + _tests("test_4_block", "test_block_netlist_elaborates_with_the_library_verilog")),
    "ci-nocopy": Proof(_tests("test_5_nocopy", "test_no_reference_cell_copies_a_kit_cell",
                              "test_kit_inverter_copied_into_our_frame_is_caught",
                              "test_copy_flipped_into_upper_row_one_site_in_is_caught")),
    "ci-damage": Proof(_tests("test_5_damage", "test_damage_suite_judges_every_damage")
                       + _tests("test_5_abutment_array", "test_damaged_copy_is_caught")
                       + _tests("test_3_views", "test_compare_catches_a_halved_delay_and_a_moved_pin",
                                "test_compare_holds_each_number_just_past_one_percent",
                                "test_moved_lef_pin_is_caught", "test_halved_delay_fails_the_resimulation")),
    "ci-60min": Proof(check=_ci_within(60)),
}


def row_state(proof: Proof | None, src: "Sources") -> str:
    """'' when the row is built, else why not."""
    record = src.record
    if proof is None:
        return "no test maps to it (knurl/reports/unmet.py, BRIEF)"
    if proof.check is not None:
        return proof.check(src)
    if not proof.tests:
        return f"no test proves it yet: {proof.missing}"
    if record is None:
        return "not run here (no test run recorded in this checkout)"
    bad, not_run = [], []
    for nodeid in dict.fromkeys(proof.tests):
        got = record["tests"].get(nodeid)
        if got is None:
            why = record["deselected"].get(nodeid)
            if why:
                bad.append(f"{nodeid} was deselected ({why})")
            else:
                not_run.append(nodeid)
        elif got["outcome"] != "passed":
            bad.append(f"{nodeid} {got['outcome']}" + (f": {got['reason']}" if got["reason"] else ""))
        elif got.get("misses"):
            bad.append(f"{nodeid} passed, and its checks got {len(got['misses'])} case(s) of our own wrong "
                       f"(section 3): {got['misses'][0]}")
    if not_run:
        shown = ", ".join(not_run[:2]) + (f" and {len(not_run) - 2} more" if len(not_run) > 2 else "")
        bad.append(f"did not run: {shown}")
    if bad:
        return "; ".join(bad)
    return f"its tests pass, but {proof.missing}" if proof.missing else ""


# -- 2. the goals: each id -> how the project measures it ----------------------------------------
class NotMeasured(Exception):
    """A goal the project has no measurement of (yet, or in this run): the reason."""


class Sources:
    """What the list is made from, each file read once: the test run's record, the committed
    reports and views under `root`, and .ci/run's record of its wall time."""

    def __init__(self, record: dict | None, root: Path = ROOT, ci_run: Path = CI_RUN):
        self.record, self.root, self.ci_run = record, Path(root), Path(ci_run)

    def ci_minutes(self) -> float:
        """.ci/run's wall minutes, as it recorded them, pinned to 2 cores, for this test run."""
        if not self.ci_run.exists():
            raise NotMeasured("no .ci/run here (it records its wall time in build/ci-run.json)")
        ran = json.loads(self.ci_run.read_text())
        if self.record is None or ran.get("tests_finished") != self.record.get("finished"):
            raise NotMeasured("build/ci-run.json belongs to another test run")
        if ran["cores"] != 2:
            raise NotMeasured(f".ci/run ran on {ran['cores']} cores; the figure is for 2")
        return ran["seconds"] / 60

    def text(self, rel: str) -> str:
        path = self.root / rel
        if not path.exists():
            raise NotMeasured(f"{rel} is not there")
        return path.read_text()

    @cached_property
    def _areas(self) -> tuple:
        return area.read_report(self.text("reports/area.md"))

    def area(self, cell: str) -> float:
        return self._areas[0][cell][0]

    def document_area(self, cell: str) -> float:
        return self._areas[0][cell][1]

    def kit_area(self, cell: str) -> float:
        return self._areas[1][cell]

    @cached_property
    def sections(self) -> list:
        return compare.read_report(self.text("reports/compare.md"))

    def section(self, cell: str, path: str = ""):
        """The compare.md table of `cell` whose path starts with `path` (sum, carry)."""
        for s in self.sections:
            if s.cell == cell and s.path.startswith(path):
                return s
        raise NotMeasured(f"reports/compare.md has no table for {cell} {path}".rstrip())


def _delay_ratio(cell: str, path: str = "") -> Callable:
    def measure(src: Sources) -> float:
        s, point = src.section(cell, path), compare.POINTS[0]
        return s.mean_delay(point) / s.mean_delay(point, compare.KIT)
    return measure


def _energy_ratio(cell: str) -> Callable:
    def measure(src: Sources) -> float:
        s, point = src.section(cell), compare.POINTS[0]
        return s.value("e", point) / s.value("e", point, compare.KIT)
    return measure


def _drive_2(src: Sources) -> float:
    """The worst _2 cell: its mean delay at twice the load over its _1 sibling's at the first load."""
    twice, once = compare.DRIVE_POINTS[1], compare.DRIVE_POINTS[0]
    ratios = [s.mean_delay(twice) / src.section(s.cell[:-2] + "_1", s.path).mean_delay(once)
              for s in src.sections if s.cell.endswith("_2")]
    if not ratios:
        raise NotMeasured("reports/compare.md has no _2 cell")
    return max(ratios)


def _corners(src: Sources) -> float:
    """The kit's Liberty corners (its sg13g2_stdcell lib folder) for which lib/ holds ours."""
    try:
        kit_libs = sorted((pdk.kit() / "libs.ref/sg13g2_stdcell/lib").glob("sg13g2_stdcell_*.lib"))
    except KnurlError as exc:
        raise NotMeasured(str(exc))
    corners = [p.stem.removeprefix("sg13g2_stdcell_") for p in kit_libs]
    return sum((src.root / "lib" / f"knurl_{c}.lib").exists() for c in corners)


def _hv_views(src: Sources) -> float:
    """hv logic cells (the dual-line cells of the hv labs) with a LEF macro and a Liberty cell."""
    hv_cells = [c.name for lab in labs.all_labs() if lab.variant == "hv" for c in lab.cells if c.kind == "dual-line"]
    macros = set(read_pins(src.text("lef/knurl.lef")))
    libs = [p.read_text() for p in sorted((src.root / "lib").glob("*.lib"))]
    return sum(c in macros and any(f'cell ("{c}")' in t or f"cell ({c})" in t for t in libs) for c in hv_cells)


class Figure(float):
    """A measured value with a word on what it counted (printed with the goal's note)."""
    def __new__(cls, value: float, detail: str = ""):
        out = super().__new__(cls, value)
        out.detail = detail
        return out


def _flow_hooks(src: Sources) -> float:
    """Settings of the block's config.mk that change what the stock platform draws
    (knurl.block.flow.flow_hooks: beyond a library's entries, one TAPCELL_TCL, the design's own
    description and the harness's named settings)."""
    from ..block.flow import flow_hooks
    hooks = flow_hooks(src.text("blocks/knurl_block/config.mk"))
    return Figure(len(hooks), "counted: " + ", ".join(f"{n} = {v}" for n, v in hooks) if hooks else
                  "none beyond the library's entries, one TAPCELL_TCL, the design's and the harness's")


# the kit's seven view kinds and where the library would ship each (committed, or for GDS the
# command that writes it); a kind counts when it holds every library cell
VIEW_KINDS = ("LEF", "Liberty", "Verilog", "CDL", "SPICE", "GDS", "datasheet")


def _view_kinds_shipped(src: Sources) -> dict:
    """{kind: why not} for every kind the library does not ship for every cell ('' when it does)."""
    cells = [c.name for lab in labs.library_labs() for c in lab.cells]

    def holds(rel: str, pattern: str) -> str:
        path = src.root / rel
        if not path.exists():
            return f"no {rel}"
        text = path.read_text()
        lacking = [c for c in cells if not re.search(pattern.format(re.escape(c)), text, re.M)]
        return f"{rel} lacks {', '.join(lacking[:3])}" if lacking else ""

    libs = sorted((src.root / "lib").glob("knurl_*.lib"))
    out = {"LEF": holds("lef/knurl.lef", r"^MACRO {}\s*$"),
           "Liberty": ("no lib/knurl_*.lib" if not libs else
                       "; ".join(w for p in libs if (w := holds(f"lib/{p.name}", r'\bcell\s*\(\s*"?{}"?\s*\)')))),
           "Verilog": holds("verilog/knurl.v", r"^\s*module\s+{}\b"),
           "CDL": holds("cdl/knurl.cdl", r"^\.SUBCKT\s+{}\b"),
           "SPICE": holds("spice/knurl.spice", r"^\.subckt\s+{}\b"),
           "GDS": "no command writes the library's GDS",
           "datasheet": holds("doc/datasheet.md", r"\b{}\b")}
    return out


def _view_kinds(src: Sources) -> float:
    kinds = _view_kinds_shipped(src)
    shipped = [k for k in VIEW_KINDS if not kinds[k]]
    return Figure(len(shipped), f"shipped: {', '.join(shipped) or 'none'}; not: "
                  + "; ".join(f"{k} ({kinds[k]})" for k in VIEW_KINDS if kinds[k]))


BLOCK_HOLDS_EVERY_CELL = "tests/test_4_block.py::test_block_holds_every_cell_of_the_library"


def _cells(src: Sources) -> float:
    """Library cells with full marks in this run's tests (FULL_MARKS, by cell or by lab), in every
    view kind the library ships (in every Liberty corner it ships), and placed in the routed block."""
    if src.record is None:
        raise NotMeasured("no test run recorded in this checkout")
    ran = src.record["tests"]
    passed = lambda tests: all(ran.get(t, {}).get("outcome") == "passed" for t in tests)
    kinds = _view_kinds_shipped(src)
    shipped = [k for k in VIEW_KINDS if not kinds[k]]
    if not passed([BLOCK_HOLDS_EVERY_CELL]):
        return Figure(0, f"{BLOCK_HOLDS_EVERY_CELL} did not pass in this run")
    count = 0
    for lab in labs.library_labs():
        for cell in lab.cells:
            if passed(FULL_MARKS.get(cell.name, FULL_MARKS.get(lab.name, ("no test",)))):
                count += 1
    return Figure(count, f"in {', '.join(shipped)}; placed and routed in the block")


@dataclass(frozen=True)
class Measurement:
    how: Callable                # Sources -> float, or raises NotMeasured
    source: str                  # where the number comes from
    kept_current_by: tuple = ()  # the tests that prove that source current in a run


AREA, COMPARE = "reports/area.md", "reports/compare.md"
GOALS = {
    "xor2_1-area": Measurement(lambda s: s.area("knurl_xor2_1") / s.kit_area("sg13g2_xor2_1"), AREA, AREA_CURRENT),
    "xor2_1-delay": Measurement(_delay_ratio("knurl_xor2_1"), COMPARE, COMPARE_CURRENT),
    "xor2_1-energy": Measurement(_energy_ratio("knurl_xor2_1"), COMPARE, COMPARE_CURRENT),
    "maj3_1-area": Measurement(lambda s: s.area("knurl_maj3_1") / s.kit_area("sg13g2_mux2_1"), AREA, AREA_CURRENT),
    "maj3_1-delay": Measurement(_delay_ratio("knurl_maj3_1"), COMPARE, COMPARE_CURRENT),
    "maj3_1-energy": Measurement(_energy_ratio("knurl_maj3_1"), COMPARE, COMPARE_CURRENT),
    "fa_1-area": Measurement(lambda s: s.area("knurl_fa_1") / (2 * s.kit_area("sg13g2_xor2_1") + s.kit_area("sg13g2_mux2_1")),
                             AREA, AREA_CURRENT),
    "fa_1-sum-delay": Measurement(_delay_ratio("knurl_fa_1", "sum"), COMPARE, COMPARE_CURRENT),
    "fa_1-carry-delay": Measurement(_delay_ratio("knurl_fa_1", "carry"), COMPARE, COMPARE_CURRENT),
    "drive-2": Measurement(_drive_2, COMPARE, COMPARE_CURRENT),
    "feynman-area": Measurement(lambda s: s.area("knurl_feynman") / s.document_area("knurl_feynman"), AREA, AREA_CURRENT),
    "fredkin-area": Measurement(lambda s: s.area("knurl_fredkin") / s.document_area("knurl_fredkin"), AREA, AREA_CURRENT),
    "slice-area": Measurement(lambda s: s.area("knurl_cuccaro_slice") / s.document_area("knurl_cuccaro_slice"),
                              AREA, AREA_CURRENT),
    "corners": Measurement(_corners, "lib/", _tests("test_3_views", "test_views_cover_every_cell")),
    "hv-views": Measurement(_hv_views, "lef/ and lib/", _tests("test_3_views", "test_views_cover_every_cell")),
    "ci-minutes": Measurement(Sources.ci_minutes, "build/ci-run.json (.ci/run)"),
    "flow-hooks": Measurement(_flow_hooks, "blocks/knurl_block/config.mk",
                              _tests("test_4_block", "test_block_config_is_the_stock_platform_with_the_library")),
    "cells": Measurement(_cells, "this run's tests, lef/, lib/, verilog/"),
    "view-kinds": Measurement(_view_kinds, "lef/, lib/, verilog/, cdl/, spice/, doc/"),
}
# goals the project makes no measurement of yet, and why
NOT_YET = {
    "adder4-energy": "no energy-per-addition bench of the 4-bit adder against the kit's yet",
    "adder4-rate": "the 4-bit adder is simulated at 1 MHz only",
    "liberty-accuracy": "the Liberty is re-simulated by the deck code that characterised it, not independently",
    "block-timing": "the block is not timed with spec/block.toml's constraints, nor at a fast corner with min RC",
    "arith-area": "no synthesised arithmetic block yet (blocks/knurl_arith)",
    "arith-fmax": "no synthesised arithmetic block yet (blocks/knurl_arith)",
}


@dataclass
class Judged:
    goal: dict
    value: float | None
    status: str                  # met | missed | not measured
    note: str


def judge(goal: dict, src: Sources) -> Judged:
    m = GOALS.get(goal["id"])
    if m is None:
        return Judged(goal, None, "not measured", NOT_YET.get(goal["id"], "no measurement in the code (knurl/reports/unmet.py, GOALS)"))
    try:
        got = m.how(src)
        value = float(got)
    except NotMeasured as why:
        return Judged(goal, None, "not measured", str(why))
    except (KeyError, TypeError) as missing:          # a cell or figure the source does not hold
        return Judged(goal, None, "not measured", f"{m.source} holds no figure for {missing}")
    note = f"from {m.source}" + (f"; {got.detail}" if getattr(got, "detail", "") else "")
    if m.kept_current_by:
        ran = src.record["tests"] if src.record else {}
        unproven = [t for t in m.kept_current_by if ran.get(t, {}).get("outcome") != "passed"]
        if unproven:
            note += f"; not proven current in this run ({', '.join(unproven)} did not pass)"
    met = COMPARES[goal["compare"]](value, float(goal["target"]))
    return Judged(goal, value, "met" if met else "missed", note)


def number(value: float) -> str:
    """How the list prints a measured value (a test reads it back): a count whole, else three
    significant digits (2.00, 1.14, 0.806, 42.7)."""
    return str(int(value)) if value.is_integer() else f"{value:#.3g}"


# -- the list -------------------------------------------------------------------------------------
def _read_toml(path: Path, key: str) -> list:
    try:
        entries = tomllib.loads(path.read_text())[key]
    except FileNotFoundError:
        raise KnurlError(f"no {path} (the spec is copied from ../shared/spec/)")
    except (tomllib.TOMLDecodeError, KeyError) as exc:
        raise KnurlError(f"{path}: not a list of [[{key}]] ({exc})")
    for e in entries:
        if "id" not in e:
            raise KnurlError(f"{path}: a [[{key}]] without an id")
        if key == "goal" and (e.get("compare") not in COMPARES or not isinstance(e.get("target"), (int, float))):
            raise KnurlError(f"{path}: goal {e['id']} needs compare (one of {', '.join(COMPARES)}) and a numeric target")
    return entries


def _load_record(path: Path | None) -> dict | None:
    if path is not None and not path.exists():
        raise KnurlError(f"no test outcomes at {path}")
    try:
        return outcomes.load(path)
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise KnurlError(f"{path or outcomes.path()}: not a test-outcome record ({exc})")


@dataclass
class Unmet:
    rows: list                   # (row, why not built)
    n_rows: int                  # rows in the brief
    goals: list                  # Judged, every goal
    left_out: list               # (node id, kind, reason)
    record: dict | None
    misses: list = field(default_factory=list)     # (node id, a case of our own a check got wrong)

    @property
    def count(self) -> int:
        return len(self.rows) + sum(j.status != "met" for j in self.goals) + len(self.left_out) + len(self.misses)


def collect(brief: Path, goals: Path, src: Sources) -> Unmet:
    record = src.record
    every_row = _read_toml(brief, "row")
    rows = [(r, why) for r in every_row if (why := row_state(BRIEF.get(r["id"]), src))]
    judged = [judge(g, src) for g in _read_toml(goals, "goal")]
    left_out = []
    if record is not None:
        for nodeid, t in sorted(record["tests"].items()):
            if t["outcome"] in ("skipped", "xfailed", "xpassed") or t.get("skipped"):
                kind = t["outcome"] if not t.get("skipped") else "skipped (a failure on CI)"
                left_out.append((nodeid, kind, t["reason"]))
        left_out += [(n, "deselected", why) for n, why in sorted(record["deselected"].items())]
        left_out += [(n, "not collected", why) for n, why in sorted(record["collection_errors"].items())]
    misses = [(n, m) for n, t in sorted((record or {}).get("tests", {}).items()) for m in t.get("misses", ())]
    return Unmet(rows, len(every_row), judged, left_out, record, misses)


def _shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(u: Unmet, brief: Path, goals: Path) -> str:
    if u.record is None:
        run = "no test run recorded in this checkout"
    else:
        when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(u.record["finished"]))
        run = f"the test run that ended {when} (pytest exit {u.record['exitstatus']}, {len(u.record['tests'])} tests)"
    out = ["", f"== unmet: what the project has not yet reached ({u.count} items) ==",
           f"   spec: {_shown(brief)}, {_shown(goals)}; outcomes: {run}", "",
           f"1. Brief rows not built: {len(u.rows)} of {u.n_rows}"]
    for row, why in u.rows:
        out += [f"   {row['id']:24s} {why}", f"   {'':24s} ({row.get('text', '')})"]
    missed = sum(j.status != "met" for j in u.goals)
    out += ["", f"2. Goals: {missed} of {len(u.goals)} not met",
            f"   {'id':20s} {'measured':>9s}  {'target':10s} {'status':13s} quantity"]
    for j in u.goals:
        g = j.goal
        value = number(j.value) if j.value is not None else "-"
        target = f"{g['compare']} {g['target']:g}"
        out += [f"   {g['id']:20s} {value:>9s}  {target:10s} {j.status:13s} {g.get('quantity', '')}",
                f"   {'':20s} {'':9s}  {'':10s} {'':13s} ({j.note})"]
    out += ["", f"3. Cases our checks got wrong in this run: {len(u.misses) if u.record else 'no run recorded'}"]
    for nodeid, miss in u.misses:
        out.append(f"   {miss} ({nodeid})")
    out += ["", f"4. Skipped, xfailed or deselected in this run: {len(u.left_out) if u.record else 'no run recorded'}"]
    for nodeid, kind, why in u.left_out:
        out.append(f"   {nodeid}: {kind}" + (f": {why}" if why else ""))
    return "\n".join(out) + "\n"


def record_ci(seconds: float, record: dict | None, to: Path = CI_RUN) -> None:
    """What .ci/run measured of itself, tied to the test run it ran (the record's end time)."""
    to.parent.mkdir(parents=True, exist_ok=True)
    to.write_text(json.dumps({"seconds": seconds, "cores": len(os.sched_getaffinity(0)),
                              "tests_finished": record.get("finished") if record else None}) + "\n")


def add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--strict", action="store_true", help="exit 1 while the list holds anything")
    p.add_argument("--outcomes", type=Path, default=None,
                   help=f"the test run's record (default: {outcomes.DEFAULT.relative_to(ROOT)} or $KNURL_OUTCOMES)")
    p.add_argument("--brief", type=Path, default=SPEC / "brief.toml")
    p.add_argument("--goals", type=Path, default=SPEC / "goals.toml")
    p.add_argument("--root", type=Path, default=ROOT, help="where the reports and views are read")
    p.add_argument("--ci-seconds", type=float, default=None, metavar="S",
                   help="(.ci/run) record its wall time first, in build/ci-run.json")


def run(args) -> int:
    record = _load_record(args.outcomes)
    if args.ci_seconds is not None:
        record_ci(args.ci_seconds, record)
    u = collect(args.brief, args.goals, Sources(record, args.root))
    print(render(u, args.brief, args.goals), end="")
    if args.strict and u.count:
        print(f"unmet: {u.count} items remain: nothing may be released while the list holds one", file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m knurl.reports.unmet", description=__doc__.split("\n\n")[0])
    add_arguments(p)
    args = p.parse_args(argv)
    try:
        return run(args)
    except KnurlError as exc:
        print(f"unmet: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
