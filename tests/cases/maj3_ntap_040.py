"""Deliberate test bug, used only by the tests (never part of the product).

Damaged lab 10 reference: knurl_maj3_1's NWell tie cut to 0.40 um from the right side (0.40 x 0.30
= 0.120 um2), just under the kit's Act.d (0.122 um2), its contact kept. Beside a cell of ours with
no tie at that side it is an Activ of its own and must fail the kit's DRC; the reference's 0.42
(0.126 um2) passes."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/10-carry-maj/reference.py"


def build():
    spec = importlib.util.spec_from_file_location("maj_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    cells = ref.build()
    cell = next(c for c in cells if c.name == "knurl_maj3_1")
    (tie,) = [b for b in cell.boxes if b.layer == "Activ" and b.on == "nwell_tie"]
    assert tie.x1 == cell.width and round(tie.x1 - tie.x0, 3) == 0.42, tie
    tie.x0 = round(cell.width - 0.40, 3)
    return cells
