"""The record of a test run that `knurl unmet` reads: every test's outcome, with the reason of
each one skipped, xfailed or deselected. tests/conftest.py feeds it pytest's reports and writes
it when the session ends (build/test-outcomes.json in the checkout, or $KNURL_OUTCOMES).

One entry per test node id: "passed", "failed", "error" (setup or teardown failed), "skipped",
"xfailed" or "xpassed", and the reason where pytest gave one; "misses": the cases of our own a
passing test's check got wrong (the damage suite's damages no gate caught), which the list shows. A test that CI turned from
skipped into failed (conftest) keeps `skipped: true`, so the list still shows why it did not run.
"""
import json
import os
import time
from pathlib import Path

from ..paths import ROOT

DEFAULT = ROOT / "build" / "test-outcomes.json"
VERSION = 1


def path() -> Path:
    return Path(os.environ.get("KNURL_OUTCOMES") or DEFAULT)


def _reason(report) -> str:
    if getattr(report, "wasxfail", None) is not None:
        return str(report.wasxfail)
    longrepr = report.longrepr
    if isinstance(longrepr, tuple) and len(longrepr) == 3:      # a skip: (file, line, "Skipped: why")
        return str(longrepr[2]).removeprefix("Skipped: ")
    if longrepr is None:
        return ""
    crash = getattr(longrepr, "reprcrash", None)                # a failure: the error's first line
    text = (crash.message if crash is not None else str(longrepr)).strip()
    return text.splitlines()[0] if text else ""


class Recorder:
    """Collects the reports of one session (pytest_runtest_logreport on the controller, which
    receives the workers' reports under xdist) and the deselected tests."""

    def __init__(self):
        self.started = time.time()
        self.tests: dict = {}
        self.deselected: dict = {}
        self.errors: dict = {}

    def report(self, report, skipped_on_ci: bool = False) -> None:
        entry = self.tests.setdefault(report.nodeid, {"outcome": "passed", "reason": ""})
        if skipped_on_ci:
            entry["skipped"] = True
        # cases of our own a check got wrong (the damage suite's misses): listed, not failed
        misses = [m for k, v in getattr(report, "user_properties", ()) if k == "misses" for m in v]
        if misses:
            entry["misses"] = misses
        wasxfail = getattr(report, "wasxfail", None) is not None
        if report.when == "call" and wasxfail:
            entry.update(outcome="xfailed" if report.skipped else "xpassed", reason=_reason(report))
        elif report.skipped and entry["outcome"] == "passed":
            entry.update(outcome="skipped", reason=_reason(report))
        elif report.failed and entry["outcome"] not in ("failed", "error"):
            entry.update(outcome="failed" if report.when == "call" else "error", reason=_reason(report))

    def collect_error(self, report) -> None:
        self.errors[report.nodeid or "(collection)"] = _reason(report)

    def deselect(self, found: dict) -> None:
        self.deselected.update(found)

    def as_dict(self, exitstatus: int, args: list) -> dict:
        return {"version": VERSION, "started": self.started, "finished": time.time(),
                "exitstatus": int(exitstatus), "args": list(args), "ci": bool(os.environ.get("CI")),
                "tests": self.tests, "deselected": self.deselected, "collection_errors": self.errors}

    def write(self, exitstatus: int, args: list, to: Path | None = None) -> Path:
        to = Path(to or path())
        to.parent.mkdir(parents=True, exist_ok=True)
        tmp = to.with_name(to.name + ".part")
        tmp.write_text(json.dumps(self.as_dict(exitstatus, args), indent=1, sort_keys=True) + "\n")
        os.replace(tmp, to)
        return to


def deselect_reason(config, nodeid: str) -> str:
    """Why pytest left a test out: the option that did it, as it was given."""
    if any(nodeid == d or nodeid.startswith(d + "::") for d in (config.getoption("deselect") or [])):
        return "--deselect"
    said = []
    if config.getoption("markexpr", ""):
        said.append(f"-m {config.getoption('markexpr')!r}")
    if config.getoption("keyword", ""):
        said.append(f"-k {config.getoption('keyword')!r}")
    return "not selected by " + " ".join(said) if said else "deselected by a plugin"


def load(source: Path | None = None) -> dict | None:
    """The record, or None when no test run was recorded here."""
    source = Path(source or path())
    if not source.exists():
        return None
    record = json.loads(source.read_text())
    if record.get("version") != VERSION:
        return None
    return record
