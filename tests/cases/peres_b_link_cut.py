"""Planted fault (lab 12): the Peres reference with the Via1 that brings B down from its track
(t8) to the Metal1 run above the lower PMOS strip removed. That run is the only path from B to
the lower Feynman multiplexer's B input (t1), so the B node of Q floats: LVS must fail (a node
less joined to B) and the simulation too (Q takes a floating node while A = 0)."""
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
    x, y = ref.t(8), ref.LINK_VIA_Y            # lower row: Row coordinates are the cell's
    cuts = [b for b in cell.boxes if b.layer == "Via1" and b.x0 < x < b.x1 and b.y0 < y < b.y1]
    assert len(cuts) == 1, "the B link must have exactly one Via1"
    cell.boxes.remove(cuts[0])
    return cell
