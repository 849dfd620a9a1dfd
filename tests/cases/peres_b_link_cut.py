"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 12): the Peres reference with the Metal1 riser that brings B up from the
lower Feynman's B column (t7, its PMOS contact) to the Metal1 run above the lower PMOS strip
removed. That run is the only path from B to the X multiplexers' B gates: the lower one's
directly, the upper one's through the poly jumper on t12. Those gates float: LVS must fail (a
node less joined to B) and the simulation too (X and XN, so R and RN, switch on floating gates)."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/12-peres-half-adder/reference.py"


def _reference():
    spec = importlib.util.spec_from_file_location("peres_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    return ref


def build():
    ref = _reference()
    cell = ref.build()
    # lower row: Row coordinates are the cell's; between the PMOS contact's Metal1 and the run
    x, y = ref.t(7), (ref.P_Y[1] + ref.LINK_Y) / 2
    cuts = [b for b in cell.boxes if b.layer == "Metal1" and b.x0 < x < b.x1 and b.y0 < y < b.y1]
    assert len(cuts) == 1, "the B link must have exactly one riser"
    cell.boxes.remove(cuts[0])
    return cell
