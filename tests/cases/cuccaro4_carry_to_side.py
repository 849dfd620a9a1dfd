"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 11): the adder's reference with its four carry lines (CIN, CINN, COUT, COUTN)
run on Metal1 to the adder's own left side (x = 0), as the reference drew them before issue 46:
the first feed tap's lines and the pins start at the side, not at the frame's side keep-out.
A kit cell whose Metal1 comes within 0.18 um of its right side (sg13g2_decap_4, 0.13) placed
against that side breaks M1.b (shared case c-lab11-abut); the ABUT item must fail it."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/11-cuccaro-4bit/reference.py"


def _reference():
    spec = importlib.util.spec_from_file_location("cuccaro4_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    return ref


def build():
    ref = _reference()
    assert ref.LEFT_SIDE_GAP > 0, "the reference's carry lines already reach its left side"
    ref.LEFT_SIDE_GAP = 0.0
    return [ref.knurl_cuccaro4()]
