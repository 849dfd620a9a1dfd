"""Planted fault (lab 04): the Fredkin reference with its control net cut inside the cell: the
full-height A track (Metal2, t8) is cut over the VDD rail, between the rows. The pin and its
label stay on the lower part; the upper row's A gates (the PMOS of QN's and RN's A = 0 gates,
the NMOS of their A = 1 gates) float. LVS and the simulation must fail."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/04-fredkin/reference.py"
CUT = 0.40          # um of Metal2 taken out, centred on the VDD rail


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
    track = [b for b in cell.boxes if b.layer == "Metal2" and (b.x0, b.y0, b.x1, b.y1) == (pin.x0, pin.y0, pin.x1, pin.y1)]
    assert len(track) == 1 and pin.y0 < ROW < pin.y1, "the A pin must be the full-height track"
    box = track[0]
    lo, hi = round(ROW - CUT / 2, 3), round(ROW + CUT / 2, 3)
    cell.boxes.remove(box)
    cell.rect("Metal2", box.x0, box.y0, box.x1, lo)
    cell.rect("Metal2", box.x0, hi, box.x1, box.y1)
    pin.y1 = lo                       # the pin (and its label) on the lower part
    return cell
