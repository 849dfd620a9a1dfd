import importlib.util
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from knurl import cores, pdk, tools
from knurl.errors import KnurlError
from knurl.reports import outcomes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_case(name: str):
    """tests/cases/<name>.py loaded as a module of its own (the cases folder is no package)."""
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SHARED_CASES = ROOT.parent / "shared" / "cases"


def shared_case_file(case: str, name: str) -> Path:
    """A file of a shared case (../shared/cases/CASE/NAME); missing, the test fails saying so."""
    path = SHARED_CASES / case / name
    if not path.is_file():
        pytest.fail(f"{path} is missing: CI runs with ../shared beside the clone", pytrace=False)
    return path


def damaged_module(patch: Path, work: Path):
    """A deliberate damage to one module of knurl/ (a git patch, as a shared case holds one)
    applied to a copy of that module in `work`, the copy loaded as a module of its own beside the
    original (its relative imports resolve as the original's). The product is never changed.
    Applied with `git apply`; where the lines around the change have moved since the patch was
    made, with no context (`-C0`: the lines it removes must still be there). Either way the copy
    must differ from the module by exactly the lines the patch removes and adds."""
    text = patch.read_text()
    files = re.findall(r"^diff --git a/(\S+) b/", text, re.M)
    assert len(files) == 1 and files[0].startswith("knurl/") and files[0].endswith(".py"), \
        f"{patch.name} changes {files}, not one module of knurl/"
    rel = files[0]
    copy = work / rel
    copy.parent.mkdir(parents=True, exist_ok=True)
    original = (ROOT / rel).read_text()
    copy.write_text(original)
    for context in ([], ["-C0"]):
        done = subprocess.run(["git", "apply", *context, str(patch)], cwd=work, capture_output=True, text=True)
        if done.returncode == 0:
            break
    else:
        pytest.fail(f"{patch.name} does not apply to {rel}, even without context: {done.stderr.strip()}", pytrace=False)
    body = [l for l in text.splitlines() if l[:1] in ("+", "-") and l[:3] not in ("+++", "---")]
    before, after = original.splitlines(), copy.read_text().splitlines()
    removed = sorted(set(before) - set(after))
    added = sorted(set(after) - set(before))
    assert (removed, added) == (sorted(l[1:] for l in body if l[0] == "-"), sorted(l[1:] for l in body if l[0] == "+")), \
        f"{patch.name} applied to {rel} changed other lines than its own"
    return module_copy(rel[:-3].replace("/", ".") + "_damaged", copy)


def module_copy(name: str, path: Path):
    """A damaged copy of a module of knurl/ loaded under `name` (knurl.PACKAGE.SOMETHING, so that
    its relative imports resolve as the original's); never put in sys.modules for good."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module          # its dataclasses look their module up while being made
    try:
        spec.loader.exec_module(module)
    finally:
        del sys.modules[name]
    return module


# every tool run reads the kit from here; the image's default PDK is sky130A
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"


def pytest_configure(config):
    """An xdist worker gets its share of the cores (knurl.cores reads KNURL_CORES): every tool
    run of knurl holds one of them (knurl.tools), so the workers together start no more tools
    than the run's cores. Each tool run's time goes to one file for the run (KNURL_TOOL_TIMES),
    which the summary compares with the watchdogs."""
    workers = getattr(config, "workerinput", {}).get("workercount")
    if workers:
        os.environ["KNURL_CORES"] = str(max(1, cores.available() // int(workers)))
    if not os.environ.get("KNURL_TOOL_TIMES") and not hasattr(config, "workerinput"):
        fd, path = tempfile.mkstemp(prefix="knurl-tool-times-", suffix=".jsonl")
        os.close(fd)
        os.environ["KNURL_TOOL_TIMES"] = path          # the workers, started after this, inherit it
        config._knurl_tool_times = path


def pytest_collection_modifyitems(config, items):
    """The long tests (`@pytest.mark.long(minutes)`) start first, each worker given its share.
    make test runs --dist worksteal: xdist hands worker i the i-th contiguous chunk of the
    collection and an idle worker takes tests from the end of a busy one's queue, so a long test
    in the middle of a queue was never taken and ran last, the other worker idle beside it (the
    2-core run of 4c09c80: 51 min, lab 11's SIM ran 41 of them on one worker; #18's first run
    of the bounded step: one worker idle about 7 min while the damage suite ended the other's
    queue). The order changes nothing a test sees."""
    workers = int(getattr(config, "workerinput", {}).get("workercount", 1))
    items[:] = spread_long(items, workers)


def spread_long(items: list, workers: int) -> list:
    """The modules holding long tests, greedily by minutes (longest first, each to the worker with
    the fewest minutes so far), each module whole (its session fixture, such as the block's, is
    then built by the worker that runs its tests, and no other worker waits on its lock), its
    long tests first; every other test after them in collection order, to fill the chunks."""
    def module(item):
        return item.nodeid.split("::")[0]

    minutes: dict = {}
    for item in items:
        mark = item.get_closest_marker("long")
        if mark:
            minutes[module(item)] = minutes.get(module(item), 0) + mark.args[0]
    bins, load = [[] for _ in range(workers)], [0.0] * workers
    for name, m in sorted(minutes.items(), key=lambda kv: (-kv[1], kv[0])):
        i = load.index(min(load))
        bins[i] += sorted((it for it in items if module(it) == name),
                          key=lambda it: it.get_closest_marker("long") is None)
        load[i] += m
    rest = [it for it in items if module(it) not in minutes]
    # xdist's chunks: worker i gets (what is left) // (workers left) of the queue
    order, left = [], len(items)
    for i, chunk in enumerate(bins):
        size = left // (workers - i)
        while len(chunk) < size and rest:
            chunk.append(rest.pop(0))
        order += chunk
        left -= len(chunk)
    return order + rest


def pytest_unconfigure(config):
    made = getattr(config, "_knurl_tool_times", None)
    if made:
        Path(made).unlink(missing_ok=True)
        os.environ.pop("KNURL_TOOL_TIMES", None)

# A test that runs a tool says so: `@pytest.mark.needs("ngspice", "kit")`. Where one is missing the
# test fails in its set-up with one line naming it; nothing is skipped (the list of what is unmet
# is the one place for what the project has not reached).
GATE_TOOLS = ("ngspice", "magic", "netgen", "iverilog", "klayout")
needs_tools = pytest.mark.needs(*GATE_TOOLS, "kit")


def _missing(needs) -> list:
    """One line for each need that is not met: a tool on PATH, "kit" or "drc-python" (knurl.pdk)."""
    checks = {"kit": pdk.pdk_root, "drc-python": pdk.eda_python}
    out = []
    for need in dict.fromkeys(needs):
        try:
            checks.get(need, lambda: pdk.require(need))()
        except KnurlError as exc:
            out.append(str(exc))
    return out


@pytest.fixture(autouse=True)
def _needs(request):
    missing = _missing(a for m in request.node.iter_markers("needs") for a in m.args)
    if missing:
        pytest.fail("; ".join(missing), pytrace=False)


@pytest.fixture
def workdir(tmp_path, monkeypatch):
    """knurl writes build/ and student folders into the current folder: give each test its own."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


def knurl_cmd() -> list:
    return [sys.executable, "-m", "knurl"]


def printed_goals(*args) -> dict:
    """Part 2 of `knurl unmet` as CI prints it: {goal id: (measured value as printed, status)}."""
    proc = subprocess.run(knurl_cmd() + ["unmet", *args], capture_output=True, text=True, cwd=ROOT)
    assert proc.returncode == 0 and "Traceback" not in proc.stderr, proc.stderr
    part = proc.stdout.split("\n2. Goals")[1].split("\n3. ")[0]
    found = [re.match(r"   (\S+) +(\S+) +(?:<=|>=|<|>|==) \S+ +(met|missed|not measured) ", l) for l in part.splitlines()]
    return {m[1]: (m[2], m[3]) for m in found if m}



def ref_scores_full_marks(name: str, capsys) -> None:
    """`knurl ref NAME --strict`: every gate on the lab's reference, exit 0 only at full marks."""
    from knurl import lab as labs
    from knurl.cli import main
    from knurl.signoff import gates

    assert main(["ref", name, "--strict"]) == 0
    out = capsys.readouterr().out
    line = [l for l in out.splitlines() if ": total " in l][-1]
    got, total = map(int, line.split(": total ")[1].split()[0].split("/"))
    full = sum(gates.POINTS.values()) * len(labs.load(name).cells)
    assert (got, total) == (full, full), out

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
        report.user_properties.append(("skipped_on_ci", True))


# -- tables a test reports (the damage suite's damage x cell table, the no-copy XOR's nearest kit
# cells): attached with `report_table`, printed at the end of the run, on a pass too
_TABLES: list = []


def report_table(request, title: str, text: str) -> None:
    """Print `text` under `title` at the end of the run (xdist sends user properties back)."""
    request.node.user_properties.append(("table", (title, text)))


def pytest_runtest_logreport(report):
    _RECORD.report(report, skipped_on_ci=dict(report.user_properties).get("skipped_on_ci", False))
    stage = report.nodeid.split("::")[0]
    _STAGE_SECONDS[stage] = _STAGE_SECONDS.get(stage, 0.0) + report.duration
    cpu = dict(report.user_properties).get("cpu", 0.0)
    _STAGE_CPU[stage] = _STAGE_CPU.get(stage, 0.0) + cpu
    if report.when == "call":
        _TABLES.extend(tuple(v) for k, v in report.user_properties if k == "table")


# -- the run's record (knurl.reports.outcomes): every test's outcome and every deselected test, written
# when the session ends, for `knurl unmet` (which .ci/run prints after the tests, pass or fail)
_RECORD = outcomes.Recorder()


def pytest_collectreport(report):
    if report.failed:
        _RECORD.collect_error(report)


def pytest_deselected(items):
    if not items:
        return
    config = items[0].config
    found = {i.nodeid: outcomes.deselect_reason(config, i.nodeid) for i in items}
    _RECORD.deselect(found)
    if hasattr(config, "workeroutput"):          # an xdist worker: the controller writes the record
        config.workeroutput.setdefault("knurl_deselected", {}).update(found)


@pytest.hookimpl(optionalhook=True)
def pytest_testnodedown(node, error):
    _RECORD.deselect(getattr(node, "workeroutput", {}).get("knurl_deselected", {}))


# -- every test builds under its own tmp folder: the checkout's files (path, size, mtime) are
# listed when the session starts and again when it ends; a file a test wrote, changed or removed
# there fails the run (the record below is the session's one file in the checkout)
WRITE_GUARD = "tests/conftest.py::no test writes outside its tmp folder"
_SKIP_DIRS = {".git", ".venv", "__pycache__", ".pytest_cache"}
_BEFORE: dict = {}
_WROTE: list = []


def checkout_files(root: Path = ROOT) -> dict:
    found = {}
    for folder, dirs, files in os.walk(root):
        dirs[:] = [d for d in dirs if d not in _SKIP_DIRS and not d.endswith(".egg-info")]
        for name in files:
            path = os.path.join(folder, name)
            try:
                st = os.lstat(path)
            except FileNotFoundError:
                continue
            found[os.path.relpath(path, root)] = (st.st_size, st.st_mtime_ns)
    return found


def written(before: dict, after: dict, allowed=()) -> list:
    """What changed between two listings: '+ new', '~ changed', '- removed', sorted."""
    out = [f"+ {p}" for p in after if p not in before] + \
          [f"~ {p}" for p in after if p in before and after[p] != before[p]] + \
          [f"- {p}" for p in before if p not in after]
    return sorted(line for line in out if line[2:] not in allowed)


def _controller(session) -> bool:
    return not hasattr(session.config, "workerinput") and not session.config.option.collectonly


def pytest_sessionstart(session):
    if _controller(session):
        _BEFORE.update(checkout_files())


def pytest_sessionfinish(session, exitstatus):
    if not _controller(session):
        return
    record = outcomes.path()
    allowed = {os.path.relpath(p, ROOT) for p in (record, record.with_name(record.name + ".part"))}
    _WROTE.extend(written(_BEFORE, checkout_files(), allowed))
    if _WROTE:
        _RECORD.tests[WRITE_GUARD] = {"outcome": "failed",
                                      "reason": f"{len(_WROTE)} files written in the checkout: {', '.join(_WROTE[:5])}"}
        session.exitstatus = exitstatus = pytest.ExitCode.TESTS_FAILED
    _RECORD.write(exitstatus, session.config.invocation_params.args)


def pytest_terminal_summary(terminalreporter):
    for title, text in _TABLES:
        terminalreporter.section(title)
        terminalreporter.write_line(text.rstrip())
    if _WROTE:
        terminalreporter.section(f"FAILED {WRITE_GUARD}", red=True)
        for line in _WROTE:
            terminalreporter.write_line(f"  {line}")
    times = Path(os.environ.get("KNURL_TOOL_TIMES", ""))
    if times.is_file() and times.stat().st_size:
        workers = terminalreporter.config.getoption("numprocesses", None) or 1
        terminalreporter.section(f"tool runs against their watchdogs ({cores.available()} cores, "
                                 f"{workers} workers; knurl.tools)")
        for line in tools.summary_lines(times):
            terminalreporter.write_line(line)
    if not _STAGE_SECONDS:
        return
    terminalreporter.section("stage times (summed over a module's tests: test seconds, CPU seconds)")
    for stage, seconds in sorted(_STAGE_SECONDS.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{seconds:8.1f} s  {_STAGE_CPU.get(stage, 0.0):8.1f} cpu-s  {stage}")
    terminalreporter.write_line(f"{sum(_STAGE_SECONDS.values()):8.1f} s  {sum(_STAGE_CPU.values()):8.1f} cpu-s  all stages")
