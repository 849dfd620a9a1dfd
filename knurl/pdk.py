"""Where the kit and the tools lie, found once; a missing one is a one-line KnurlError."""
import os
import shutil
from pathlib import Path

from .errors import KnurlError

PDK_NAME = "ihp-sg13g2"


def pdk_root() -> Path:
    """$PDK_ROOT, holding the SG13G2 kit; $PDK, where set, must name it (knurl uses no other
    kit, and the image's default names another: export PDK=ihp-sg13g2)."""
    name = os.environ.get("PDK", "")
    if name and name != PDK_NAME:
        raise KnurlError(f"PDK={name} names another kit: knurl works on {PDK_NAME} only (export PDK={PDK_NAME})")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK_NAME / "libs.tech").is_dir():
        raise KnurlError(f"the SG13G2 kit is not at {root / PDK_NAME} (set PDK_ROOT)")
    return root


def kit() -> Path:
    return pdk_root() / PDK_NAME


def tool_env() -> dict:
    """Environment for every tool run: the kit, not the image's default sky130A."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK_NAME
    return env


def require(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise KnurlError(f"required tool '{tool}' is not on PATH")
    return path


def eda_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (it has klayout, pandas, docopt)."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    if not Path(exe).exists():
        raise KnurlError(f"the kit's DRC/LVS Python is not at {exe} (set PYTHON_EXE)")
    return exe


def magicrc() -> Path:
    return kit() / "libs.tech/magic/ihp-sg13g2.magicrc"


def netgen_setup() -> Path:
    return kit() / "libs.tech/netgen/ihp-sg13g2_setup.tcl"


def stdcell_dir() -> Path:
    return kit() / "libs.ref/sg13g2_stdcell"


def stdcell_gds() -> Path:
    return stdcell_dir() / "gds/sg13g2_stdcell.gds"


def stdcell_spice() -> Path:
    return stdcell_dir() / "spice/sg13g2_stdcell.spice"
