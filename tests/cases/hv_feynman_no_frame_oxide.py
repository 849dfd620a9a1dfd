"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 14): the hv Feynman reference without the frame's ThickGateOx box, leaving
only the ThickGateOx Magic grows 0.27 around hv diffusion. Inside one cell that may pass, but two
abutted cells (and a cell beside the hv tap) leave ThickGateOx slivers narrower than 0.86 between
them: the ABUT item (and the DRC between taps) must fail on TGO.e. This is why the hv frame draws
ThickGateOx over the whole cell."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/14-hv-feynman/reference.py"


def build():
    spec = importlib.util.spec_from_file_location("hv_feynman_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    cell = ref.build()
    assert [m.layer for m in cell.markers] == ["ThickGateOx"]
    cell.markers.clear()
    return cell
