import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# every tool run reads the kit from here; the image's default PDK is sky130A
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture
def workdir(tmp_path, monkeypatch):
    """knurl writes build/ and student folders into the current folder: give each test its own."""
    monkeypatch.chdir(tmp_path)
    return tmp_path


def knurl_cmd() -> list:
    return [sys.executable, "-m", "knurl"]


# -- stage times: CI prints how long each test module (stage) took, summed over its tests --
_STAGE_SECONDS: dict = {}


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _STAGE_SECONDS[stage] = _STAGE_SECONDS.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if not _STAGE_SECONDS:
        return
    terminalreporter.section("stage times (test seconds, summed over a module's tests)")
    for stage, seconds in sorted(_STAGE_SECONDS.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{seconds:8.1f} s  {stage}")
