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
