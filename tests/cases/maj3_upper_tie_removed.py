"""Deliberate test bug, used only by the tests (never part of the product).

Damaged lab 10 reference: knurl_maj3_1 and _2 with the substrate tie under the upper VSS rail
(y = 7.56) dropped, the lower one and the NWell tie kept. The upper rail, which the upper row's
NMOS reach, is then a VSS of its own inside the cell: one of its three supply joints missing, the
kit's KLayout LVS in deep mode must fail the cell."""
import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent


def build():
    spec = importlib.util.spec_from_file_location("maj3_ties_removed", HERE / "maj3_ties_removed.py")
    case = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(case)
    return case.without(lambda box: not (box.on == "substrate_tie" and box.y0 > 7.0))
