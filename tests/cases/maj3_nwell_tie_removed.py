"""Deliberate test bug, used only by the tests (never part of the product).

Damaged lab 10 reference: knurl_maj3_1 and _2 with the NWell tie under VDD dropped, both substrate
ties kept. The PMOS bodies (the NWell) are then a pin of their own inside the cell, joined to VDD
only by a row's tap: the kit's KLayout LVS in deep mode must fail the cell."""
import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent


def build():
    spec = importlib.util.spec_from_file_location("maj3_ties_removed", HERE / "maj3_ties_removed.py")
    case = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(case)
    return case.without(lambda box: box.on != "nwell_tie")
