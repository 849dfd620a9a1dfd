"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 04): the Fredkin reference with its control net cut inside the cell: the
poly bridge that carries A to the upper row (the PMOS gate column t2, running on from the lower
PMOS gate through the gap under the VDD rail to the upper one) is cut under the rail, between
the rows. The pin and its label stay on the lower part (the A pin is a lower-row track); the
upper row's A gates (the PMOS of QN's and RN's A = 0 gates, the NMOS of their A = 1 gates)
float. LVS and the simulation must fail."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/04-fredkin/reference.py"
CUT = 0.40          # um of GatPoly taken out, centred on the VDD rail


def _reference():
    spec = importlib.util.spec_from_file_location("fredkin_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    return ref


def build():
    ref = _reference()
    cell = ref.build()
    from knurl.frame import ROW
    pin = next(p for p in cell.pins if p.name == "A")
    assert pin.y1 < ROW, "the A pin must be on the lower row"
    x = ref.t(ref.A_BRIDGE)
    across = [b for b in cell.boxes if b.layer in ("GatPoly", "Metal2") and b.y0 < ROW < b.y1]
    bridge = [b for b in across if b.layer == "GatPoly" and b.x0 < x < b.x1]
    assert len(bridge) == 1 and len(across) == 2, "A must cross the rail by one GatPoly bridge (AN by the other)"
    box = bridge[0]
    lo, hi = round(ROW - CUT / 2, 3), round(ROW + CUT / 2, 3)
    assert box.y0 < lo and hi < box.y1, "the cut must leave both ends of the bridge"
    cell.boxes.remove(box)
    cell.rect("GatPoly", box.x0, box.y0, box.x1, lo)
    cell.rect("GatPoly", box.x0, hi, box.x1, box.y1)
    return cell
