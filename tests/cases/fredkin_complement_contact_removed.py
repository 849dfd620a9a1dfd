"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 04): the Fredkin reference with the only contact of a complement-line
node removed: the NMOS diffusion node of QN (upper row, track t3) loses its Cont, the Metal1
over it and the Via1 that joined it to the QN strap. The two NMOS of QN (XN5, XN6) keep their
drains on a floating island, so QN is pulled only through its PMOS: LVS and the simulation
(QN never reaches the low level) must fail."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/04-fredkin/reference.py"


def _reference():
    spec = importlib.util.spec_from_file_location("fredkin_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    return ref


def _overlaps(b, x0, y0, x1, y1) -> bool:
    return b.x0 < x1 and x0 < b.x1 and b.y0 < y1 and y0 < b.y1


def build():
    ref = _reference()
    cell = ref.build()
    from knurl.frame import HEIGHT
    x = ref.t(3)
    ymid = HEIGHT - sum(ref.N_Y) / 2          # the QN NMOS contact (upper row, flipped)
    conts = [b for b in cell.boxes if b.layer == "Cont" and b.on == "sg13_lv_nmos"
             and _overlaps(b, x - 0.01, ymid - 0.01, x + 0.01, ymid + 0.01)]
    assert len(conts) == 1, "the QN NMOS node must have exactly one contact"
    c = conts[0]
    # the Cont, the Metal1 over it (contact cap and via landing) and the Via1 on it
    cell.boxes = [b for b in cell.boxes
                  if not (b.layer in ("Cont", "Metal1", "Via1") and _overlaps(b, c.x0, c.y0, c.x1, c.y1))]
    return cell
