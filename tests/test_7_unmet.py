"""The one list of what is unmet (knurl.reports.unmet) and the test run's record it reads (knurl.reports.outcomes):
- spec/ is ../shared/spec/ byte for byte; every row of the brief and every goal is in the code's
  tables, and every test those name is collected;
- a row is built only when all its tests passed in the recorded run, and says why not otherwise;
- the goals measured from lib/, lef/ and .ci/run's record print as a fresh count makes them (the
  report-based ones are checked where their reports are regenerated: test_7_reports's compare.md
  and area.md); a planted target moves each goal between met and missed;
- a real pytest session records each kind of outcome with its reason, plainly and under CI with
  xdist, and a passing test's misses (cases of our own its check got wrong); the list's third part
  shows the misses, its fourth the tests left out;
- `knurl unmet --strict` and `make release` refuse while the list holds a row; .ci/run prints
  the list after a failed `make test` too, and keeps its exit status."""
import json
import os
import re
import subprocess
import sys
import tomllib
import warnings
from pathlib import Path

import pytest

from knurl import pdk
from knurl.reports import outcomes, unmet
from conftest import CASES, ROOT, knurl_cmd, printed_goals

SHARED = ROOT.parent / "shared" / "spec"
BRIEF_IDS = [r["id"] for r in tomllib.loads((ROOT / "spec/brief.toml").read_text())["row"]]
GOAL_IDS = [g["id"] for g in tomllib.loads((ROOT / "spec/goals.toml").read_text())["goal"]]


def test_spec_is_the_shared_spec_byte_for_byte():
    if not SHARED.is_dir():
        assert not os.environ.get("CI"), f"{SHARED} is missing: CI runs with ../shared beside the clone"
        warnings.warn(f"{SHARED} is not here: spec/ not compared")
        return
    theirs = sorted(p.name for p in SHARED.iterdir() if p.is_file())
    assert sorted(p.name for p in (ROOT / "spec").iterdir()) == theirs, "spec/ holds other files than ../shared/spec/"
    for name in theirs:
        assert (ROOT / "spec" / name).read_bytes() == (SHARED / name).read_bytes(), \
            f"spec/{name} differs from ../shared/spec/{name}: copy it again (cp ../shared/spec/* spec/)"


def test_tables_map_every_row_and_goal_to_collected_tests():
    assert sorted(unmet.BRIEF) == sorted(BRIEF_IDS)
    assert sorted([*unmet.GOALS, *unmet.NOT_YET]) == sorted(GOAL_IDS)
    for row, proof in unmet.BRIEF.items():
        assert proof.tests or proof.missing or proof.check, f"{row}: neither tests nor a reason"
    collect = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                              "-p", "no:xdist"], cwd=ROOT, capture_output=True, text=True)
    collected = set(collect.stdout.split())
    named = {t for p in unmet.BRIEF.values() for t in p.tests} | \
            {t for m in unmet.GOALS.values() for t in m.kept_current_by}
    assert len(collected) > 100 and not named - collected, sorted(named - collected)


def _all_passed() -> dict:
    tests = {t: {"outcome": "passed", "reason": ""} for p in unmet.BRIEF.values() for t in p.tests}
    tests.update({t: {"outcome": "passed", "reason": ""} for m in unmet.GOALS.values() for t in m.kept_current_by})
    return {"version": outcomes.VERSION, "started": 1.0, "finished": 2.0, "exitstatus": 0, "args": [],
            "ci": True, "tests": tests, "deselected": {}, "collection_errors": {}}


def _listed(record, tmp_path, ci_run=None) -> dict:
    src = unmet.Sources(record, ROOT, ci_run or tmp_path / "no-ci-run.json")
    return {r["id"]: why for r, why in unmet.collect(ROOT / "spec/brief.toml", ROOT / "spec/goals.toml", src).rows}


def test_without_a_record_every_row_is_listed_as_not_run_here(tmp_path):
    listed = _listed(None, tmp_path)
    assert sorted(listed) == sorted(BRIEF_IDS)
    tested = [r for r, p in unmet.BRIEF.items() if p.tests]
    assert all(listed[r].startswith("not run here") for r in tested)
    assert listed["adder4-reverse"].startswith("no test proves it yet")


def test_a_row_is_built_only_when_every_test_of_it_passed(tmp_path):
    record = _all_passed()
    untested = {r for r, p in unmet.BRIEF.items() if not p.tests or p.missing or p.check}
    assert set(_listed(record, tmp_path)) == untested
    assert {"adder4-reverse", "energy-2hz", "ci-60min"} <= untested
    slice_test = "tests/test_2_lab06_cuccaro_slice.py::test_full_marks_at_tt_and_ss[knurl_cuccaro_slice]"
    for outcome, reason, said in (("failed", "AssertionError: SIM 0/20", "failed: AssertionError: SIM 0/20"),
                                  ("skipped", "no magic", "skipped: no magic"),
                                  ("xfailed", "a finding", "xfailed: a finding")):
        record["tests"][slice_test] = {"outcome": outcome, "reason": reason}
        listed = _listed(record, tmp_path)
        assert set(listed) == untested | {"cell-slice", "ci-rebuild", "ci-drc", "ci-lvs", "ci-sim"}
        assert listed["cell-slice"] == f"{slice_test} {said}"
    # passed, but its check got a case of our own wrong: the row stays listed, the case in part 3
    record["tests"][slice_test] = {"outcome": "passed", "reason": "", "misses": ["net_cut on knurl_x not caught"]}
    listed = _listed(record, tmp_path)
    assert listed["cell-slice"].startswith(f"{slice_test} passed, and its checks got 1 case(s) of our own wrong")
    u = unmet.collect(ROOT / "spec/brief.toml", ROOT / "spec/goals.toml", unmet.Sources(record, ROOT, tmp_path / "no-ci-run.json"))
    assert u.misses == [(slice_test, "net_cut on knurl_x not caught")]
    del record["tests"][slice_test]
    assert _listed(record, tmp_path)["cell-slice"] == f"did not run: {slice_test}"
    record["deselected"][slice_test] = "not selected by -m 'not slow'"
    assert _listed(record, tmp_path)["cell-slice"] == f"{slice_test} was deselected (not selected by -m 'not slow')"


def test_ci_minutes_come_from_the_run_they_belong_to(tmp_path):
    record, ci_run = _all_passed(), tmp_path / "ci-run.json"
    goal = next(g for g in tomllib.loads((ROOT / "spec/goals.toml").read_text())["goal"] if g["id"] == "ci-minutes")

    def judged(seconds, cores, finished):
        ci_run.write_text(json.dumps({"seconds": seconds, "cores": cores, "tests_finished": finished}))
        src = unmet.Sources(record, ROOT, ci_run)
        return unmet.judge(goal, src), unmet.row_state(unmet.BRIEF["ci-60min"], src)

    j, row = judged(1800, 2, 2.0)
    assert (j.value, j.status, row) == (30.0, "met", "")
    j, row = judged(3000, 2, 2.0)                       # 50 minutes: over the goal, within the brief
    assert (j.status, row) == ("missed", "")
    j, row = judged(3660, 2, 2.0)
    assert j.status == "missed" and row == ".ci/run took 61.0 min on 2 cores (the brief allows 60)"
    j, row = judged(1800, 8, 2.0)
    assert j.status == "not measured" and "8 cores" in row
    j, row = judged(1800, 2, 1.5)
    assert j.status == "not measured" and "another test run" in row


def test_counted_goals_print_as_a_fresh_count_makes_them():
    printed = printed_goals()
    kit = {p.stem.removeprefix("sg13g2_stdcell_") for p in (pdk.kit() / "libs.ref/sg13g2_stdcell/lib").glob("*.lib")}
    ours = {p.stem.removeprefix("knurl_") for p in (ROOT / "lib").glob("knurl_*.lib")}
    assert len(kit) == 6 and printed["corners"][0] == str(len(kit & ours))
    macros = set(re.findall(r"^MACRO (knurl_hv_\w+)", (ROOT / "lef/knurl.lef").read_text(), re.M))
    in_lib = {c for p in (ROOT / "lib").glob("*.lib") for c in re.findall(r"cell \(\"?(knurl_hv_\w+)", p.read_text())}
    hv_logic = {"knurl_hv_feynman", "knurl_hv_fredkin", "knurl_hv_maj", "knurl_hv_uma", "knurl_hv_cuccaro_slice"}
    assert printed["hv-views"][0] == str(len(hv_logic & macros & in_lib))
    for goal in unmet.NOT_YET:
        assert printed[goal] == ("-", "not measured")
    from knurl.block.flow import BLOCK_DIR, config_settings
    allowed = {"ADDITIONAL_LEFS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS", "ADDITIONAL_GDS", "ADDITIONAL_SITES",
               "TAPCELL_TCL", "DESIGN_NAME", "DESIGN_NICKNAME", "PLATFORM", "VERILOG_FILES", "SDC_FILE", "DIE_AREA",
               "CORE_AREA", "PLACE_DENSITY", "OR_SEED", "PRE_FLOORPLAN_TCL", "PRE_GLOBAL_PLACE_SKIP_IO_TCL",
               "PRE_GLOBAL_PLACE_TCL"}
    settings = [n for n, _ in config_settings((BLOCK_DIR / "config.mk").read_text())]
    assert printed["flow-hooks"][0] == str(len([n for n in settings if n not in allowed]))
    shipped = [(ROOT / "lef/knurl.lef").exists(), any((ROOT / "lib").glob("knurl_*.lib")), (ROOT / "verilog/knurl.v").exists(),
               (ROOT / "cdl/knurl.cdl").exists(), (ROOT / "spice/knurl.spice").exists(), False,
               (ROOT / "doc/datasheet.md").exists()]
    assert printed["view-kinds"][0] == str(sum(shipped))


def _goal_file(path: Path, targets: dict) -> Path:
    path.write_text("".join(f'[[goal]]\nid = "{g}"\nquantity = "planted"\ncompare = "{c}"\ntarget = {t!r}\n'
                            for g, (c, t) in targets.items()))
    return path


def test_planted_targets_move_every_measured_goal_between_met_and_missed(tmp_path):
    spec = {g["id"]: g for g in tomllib.loads((ROOT / "spec/goals.toml").read_text())["goal"]}
    src = unmet.Sources(None)
    values = {}
    for goal in unmet.GOALS:
        try:
            values[goal] = unmet.GOALS[goal].how(src)
        except unmet.NotMeasured:
            pass
    assert len(values) >= 15
    for kind in ("met", "missed"):
        targets = {}
        for goal, v in values.items():
            step = max(abs(v) * 0.01, 0.01)
            up = spec[goal]["compare"] in ("<=", "<")          # the target is a ceiling
            targets[goal] = (spec[goal]["compare"], v + step if up == (kind == "met") else v - step)
        printed = printed_goals("--goals", str(_goal_file(tmp_path / f"{kind}.toml", targets)))
        assert {g: s for g, (_, s) in printed.items()} == {g: kind for g in values}


def test_strict_refuses_while_a_row_remains_and_bad_input_is_one_line(tmp_path):
    record = tmp_path / "outcomes.json"
    record.write_text(json.dumps(_all_passed()))
    plain = subprocess.run(knurl_cmd() + ["unmet", "--outcomes", str(record)], capture_output=True, text=True)
    assert plain.returncode == 0 and "adder4-reverse" in plain.stdout
    strict = subprocess.run(knurl_cmd() + ["unmet", "--strict", "--outcomes", str(record)], capture_output=True, text=True)
    assert strict.returncode == 1 and strict.stdout == plain.stdout
    assert strict.stderr.startswith("unmet: ") and "nothing may be released" in strict.stderr
    broken = tmp_path / "broken.toml"
    broken.write_text('[[goal]]\nid = "x"\ncompare = "about"\ntarget = 1\n')
    for args in (["--outcomes", str(tmp_path / "none.json")], ["--goals", str(broken)],
                 ["--brief", str(tmp_path / "none.toml")]):
        proc = subprocess.run(knurl_cmd() + ["unmet", *args], capture_output=True, text=True)
        lines = proc.stderr.strip().splitlines()
        assert proc.returncode == 2 and len(lines) == 1 and lines[0].startswith("knurl: "), (args, proc.stderr)


def test_make_release_refuses_while_a_row_remains():
    tags = subprocess.run(["git", "tag", "-l"], cwd=ROOT, capture_output=True, text=True).stdout
    proc = subprocess.run(["make", "-s", "release", f"BIN={Path(sys.executable).parent}", "-o", ".venv/.installed"],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode != 0 and "nothing may be released" in proc.stderr, proc.stderr
    assert subprocess.run(["git", "tag", "-l"], cwd=ROOT, capture_output=True, text=True).stdout == tags


def _session(tmp_path, name, *args, ci=False) -> dict:
    """tests/cases/outcome_kinds.py in a pytest session of its own (tests/conftest.py records it)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_") and k != "CI"}
    env["KNURL_OUTCOMES"] = str(tmp_path / f"{name}.json")
    if ci:
        env["CI"] = "true"
    case = (CASES / "outcome_kinds.py").relative_to(ROOT)
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(case),
                           "-k", "not left_out_by_k", "--deselect", f"{case}::test_left_out_by_deselect", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode == 1, proc.stdout[-2000:]               # test_fails fails
    return outcomes.load(tmp_path / f"{name}.json")


def test_a_session_records_every_kind_of_outcome_with_its_reason(tmp_path):
    case = "tests/cases/outcome_kinds.py::"
    plain = _session(tmp_path, "plain")
    got = {n.removeprefix(case): (t["outcome"], t["reason"]) for n, t in plain["tests"].items()}
    assert got == {"test_passes": ("passed", ""), "test_fails": ("failed", got["test_fails"][1]),
                   "test_skips": ("skipped", "planted skip"), "test_xfails": ("xfailed", "planted xfail"),
                   "test_passes_with_a_miss": ("passed", "")}
    assert "planted failure" in got["test_fails"][1]
    assert plain["tests"][f"{case}test_passes_with_a_miss"]["misses"] == ["planted miss: a damage no gate caught"]
    assert all("misses" not in t for n, t in plain["tests"].items() if not n.endswith("with_a_miss"))
    assert plain["deselected"] == {f"{case}test_left_out_by_k": "not selected by -k 'not left_out_by_k'",
                                   f"{case}test_left_out_by_deselect": "--deselect"}
    printed = subprocess.run(knurl_cmd() + ["unmet", "--outcomes", str(tmp_path / "plain.json")],
                             capture_output=True, text=True).stdout
    misses = printed.split("\n3. ")[1].split("\n4. ")[0]
    assert misses.startswith("Cases our checks got wrong in this run: 1")
    assert f"planted miss: a damage no gate caught ({case}test_passes_with_a_miss)" in misses, misses
    listed = printed.split("\n4. ")[1]
    assert listed.startswith("Skipped, xfailed or deselected in this run: 4")
    for said in ("test_skips: skipped: planted skip", "test_xfails: xfailed: planted xfail",
                 "test_left_out_by_k: deselected: not selected by -k", "test_left_out_by_deselect: deselected: --deselect"):
        assert said in listed, listed
    # as CI runs it: two xdist workers (the controller gathers their deselections), a skip fails
    ci = _session(tmp_path, "ci", "-n", "2", ci=True)
    assert ci["tests"][f"{case}test_skips"]["outcome"] == "failed" and ci["tests"][f"{case}test_skips"]["skipped"]
    assert ci["tests"][f"{case}test_xfails"]["outcome"] == "xfailed"
    assert ci["tests"][f"{case}test_passes_with_a_miss"]["misses"] == ["planted miss: a damage no gate caught"]
    assert ci["deselected"] == plain["deselected"]


def test_ci_run_prints_the_list_after_a_failed_make_test(tmp_path):
    """.ci/run with a `make` that fails at once: the list still ends the output, the exit is make's."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "make").write_text("#!/bin/sh\necho \"fake make $*\"\nexit 3\n")
    (fake / "make").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", KNURL_CI_RUN=str(tmp_path / "ci-run.json"))
    proc = subprocess.run(["bash", str(ROOT / ".ci/run")], env=env, capture_output=True, text=True)
    assert proc.returncode == 3, proc.stderr
    assert json.loads((tmp_path / "ci-run.json").read_text())["cores"] == len(os.sched_getaffinity(0))
    listed = proc.stdout.split("fake make test")[1].split("== unmet:")
    assert len(listed) == 2 and "\n3. Cases our checks got wrong" in listed[1] and "\n4. Skipped" in listed[1], proc.stdout
