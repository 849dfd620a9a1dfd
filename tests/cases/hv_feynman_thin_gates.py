"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 14): the hv Feynman reference with its NMOS gates drawn at the lv length,
0.13 um, in thick oxide (the hv NMOS minimum is 0.45: Gat.a3). The kit DRC must flag Gat.a3 and
LVS must fail on the length (the schematic says l=0.45u)."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/14-hv-feynman/reference.py"


def build():
    spec = importlib.util.spec_from_file_location("hv_feynman_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    ref.LN = 0.13          # draw_row reads the module's NMOS length at call time
    return ref.build()
