"""Deliberate test bug, used only by the tests (never part of the product).

Damaged lab 01 reference: the tap cell with its tie Activ and contacts left out (rails and
NWell only), so the probe's bodies float: the LVS item must fail."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/01-frame/reference.py"


def build():
    spec = importlib.util.spec_from_file_location("frame_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    tap, fill = ref.build()
    tap.boxes = [b for b in tap.boxes if b.layer not in ("Activ", "Cont")]
    return [tap, fill]
