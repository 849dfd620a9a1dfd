"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 03): the Feynman reference with control and target swapped: the
tracks drawn for A / AN are named B / BN and the other way round, so the command pair
drives the data diffusions and the data pair the gates."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/03-feynman/reference.py"
SWAP = {"A": "B", "AN": "BN", "B": "A", "BN": "AN"}


def build():
    spec = importlib.util.spec_from_file_location("feynman_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    cell = ref.build()
    for pin in cell.pins:
        pin.name = SWAP.get(pin.name, pin.name)
    return cell
