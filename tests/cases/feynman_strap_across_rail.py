"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 03, for the stripe block): the Feynman reference with its A pin's Metal2
carried on across the VDD rail to the upper row, as every dual-line cell drew its input tracks
before the stock PDN was measured. Under a VDD stripe the via stack's Metal2 landing sits on it:
A is shorted to VDD. The kit's LVS of the stripe block must fail (and the band check too)."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/03-feynman/reference.py"


def build():
    spec = importlib.util.spec_from_file_location("feynman_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    cell = ref.build()
    from knurl.frame import ROW
    pin = next(p for p in cell.pins if p.name == "A")
    assert pin.layer == "Metal2" and pin.y1 < ROW, "lab 03's A pin is a lower-row Metal2 track"
    cell.rect("Metal2", pin.x0, pin.y0, pin.x1, round(ROW + 0.80, 3))
    return cell
