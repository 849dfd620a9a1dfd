"""Deliberate test bug, used only by the tests (never part of the product).

Damaged lab 10 reference: knurl_maj3_1 and knurl_maj3_2 drawn without the ties the frame gives a
cell whose devices reach both VSS rails (knurl.frame.substrate_ties, nwell_tie): the layout these
cells had before they carried them. Each of the cell's two VSS rails, its substrate and its NWell
is then a pin of its own; only a row joins them. Flattened between tap cells the row does, so
netgen and the port order match; the kit's KLayout LVS in deep mode, on the cell as an instance,
must not."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/10-carry-maj/reference.py"
TIES = ("substrate_tie", "nwell_tie")


def without(keep):
    """The lab's cells with every tie shape dropped but those `keep(box)` keeps."""
    spec = importlib.util.spec_from_file_location("maj_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    cells = ref.build()
    for cell in cells:
        ties = [b for b in cell.boxes if b.on in TIES]
        assert {b.on for b in ties} == set(TIES), f"{cell.name} carries no ties to drop"
        cell.boxes = [b for b in cell.boxes if b.on not in TIES or keep(b)]
    return cells


def build():
    return without(lambda box: False)
