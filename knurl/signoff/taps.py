"""The cells every context puts a cell between: lab 01's tap (lab 13's in the hv frame), and the
probe cell that proves a tap or fill cell in LVS (lab 03's Feynman; lab 14's in hv). Built from
the labs' references into build/ of the folder the command runs in."""
import os
import tempfile
from pathlib import Path

from .. import lab as labs
from ..build import build_source
from ..paths import build_root
from .gates import TAP_CELL

FRAME_LAB = "01-frame"
PROBE_LAB = "03-feynman"   # a cell with devices, used to prove the tap and fill cells in LVS
# per frame variant: the lab holding its tap cell, and its probe
FRAME_LABS = {"lv": FRAME_LAB, "hv": "13-hv-frame"}
PROBE_LABS = {"lv": PROBE_LAB, "hv": "14-hv-feynman"}


def shared_build(source: Path, out: Path) -> dict:
    """Build a layout source whose GDS every lab run reads (the tap, the probe) into `out`.
    `knurl grade` runs labs in parallel processes and each builds these again: each builds in a
    folder of its own and moves the finished GDS into place in one step, so no reader finds the
    file missing or half written (building in place, one lab's rebuild deleted the tap another
    lab was reading: "no GDS at build/frame/knurl_tap.gds", 0 points)."""
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".build-") as tmp:
        _, gds = build_source(source, Path(tmp))
        placed = {}
        for name, path in gds.items():
            placed[name] = out / path.name
            os.replace(path, placed[name])
    return placed


def tap_gds(variant: str = "lv") -> Path:
    """The tap cell every context places the cell between: lab 01's reference (hv: lab 13's)."""
    out = build_root() / ("frame" if variant == "lv" else f"frame_{variant}")
    return shared_build(labs.load(FRAME_LABS[variant]).file("reference.py"), out)[TAP_CELL[variant]]


def probe(variant: str = "lv") -> tuple:
    lab = labs.load(PROBE_LABS[variant])
    gds = shared_build(lab.file("reference.py"), build_root() / ("probe" if variant == "lv" else f"probe_{variant}"))
    return lab, gds[lab.cells[0].name]
