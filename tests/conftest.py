import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# every tool run reads the kit from here; the image's default PDK is sky130A
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"

# the tests that run the gates need these; on a machine without them they are skipped (but not on
# CI: see pytest_runtest_makereport)
GATE_TOOLS = ("ngspice", "magic", "netgen", "iverilog", "klayout")
_MISSING = [t for t in GATE_TOOLS if shutil.which(t) is None] + \
    [str(p) for p in (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2",) if not p.is_dir()]
needs_tools = pytest.mark.skipif(bool(_MISSING), reason=f"not installed: {', '.join(_MISSING)}")


@pytest.fixture
def workdir(tmp_path, monkeypatch):
    """knurl writes build/ and student folders into the current folder: give each test its own."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


def knurl_cmd() -> list:
    return [sys.executable, "-m", "knurl"]


# -- stage times: CI prints how long each test module (stage) took, summed over its tests, in
# seconds of the test and in CPU seconds (this process and the tools it ran: the budget is two cores)
_STAGE_SECONDS: dict = {}
_STAGE_CPU: dict = {}


def _cpu() -> float:
    import resource
    return sum(getattr(resource.getrusage(who), f) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for f in ("ru_utime", "ru_stime"))


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_setup(item):
    item._knurl_cpu = _cpu()
    yield


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """Each phase's report carries the CPU seconds spent since the previous one (xdist sends the
    user properties back to the controller, which sums them). On CI (CI=true) a skipped test is a
    failed one: a tool or kit missing on the runner must not turn the landing green untested."""
    outcome = yield
    now = _cpu()
    report = outcome.get_result()
    report.user_properties.append(("cpu", now - getattr(item, "_knurl_cpu", now)))
    item._knurl_cpu = now
    if os.environ.get("CI") and report.skipped and not hasattr(report, "wasxfail"):
        reason = report.longrepr[2] if isinstance(report.longrepr, tuple) else report.longrepr
        report.outcome = "failed"
        report.longrepr = f"skipped on CI, which must run every test: {reason}"


# -- tables a test reports (the damage suite's damage x cell table, the no-copy XOR's nearest kit
# cells): attached with `report_table`, printed at the end of the run, on a pass too
_TABLES: list = []


def report_table(request, title: str, text: str) -> None:
    """Print `text` under `title` at the end of the run (xdist sends user properties back)."""
    request.node.user_properties.append(("table", (title, text)))


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _STAGE_SECONDS[stage] = _STAGE_SECONDS.get(stage, 0.0) + report.duration
    cpu = dict(report.user_properties).get("cpu", 0.0)
    _STAGE_CPU[stage] = _STAGE_CPU.get(stage, 0.0) + cpu
    if report.when == "call":
        _TABLES.extend(tuple(v) for k, v in report.user_properties if k == "table")


def pytest_terminal_summary(terminalreporter):
    for title, text in _TABLES:
        terminalreporter.section(title)
        terminalreporter.write_line(text.rstrip())
    if not _STAGE_SECONDS:
        return
    terminalreporter.section("stage times (summed over a module's tests: test seconds, CPU seconds)")
    for stage, seconds in sorted(_STAGE_SECONDS.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{seconds:8.1f} s  {_STAGE_CPU.get(stage, 0.0):8.1f} cpu-s  {stage}")
    terminalreporter.write_line(f"{sum(_STAGE_SECONDS.values()):8.1f} s  {sum(_STAGE_CPU.values()):8.1f} cpu-s  all stages")
