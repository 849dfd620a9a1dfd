"""Deliberate test bug, used only by the tests (never part of the product).

Planted fault (lab 11): the adder's reference with the carry closure cut. The MSB end takes
C3 (the top slice's CINT) and hands it back on another line as that slice's CINTP; here the
Metal1 of that line between the MSB's left edge and its C column is removed, so slice 2's CINTP
floats: LVS must fail (C3 and the slice's CINTP are two nets) and the simulation
too (S2 and the carries coming back take a floating line where P2 = 1)."""
import importlib.util
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[2] / "labs/11-cuccaro-4bit/reference.py"
GAP = 0.18


def _reference():
    spec = importlib.util.spec_from_file_location("cuccaro4_reference", REFERENCE)
    ref = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ref)
    return ref


def msb_x(ref) -> float:
    """The MSB end's left edge in the tiled cell."""
    x = 0.0
    for kind, _, piece, _ in ref.tiles():
        if kind == "msb":
            return x
        x = round(x + piece.width, 3)
    raise AssertionError("the adder has no MSB end")


def build():
    ref = _reference()
    cell = ref.knurl_cuccaro4()
    x, y = msb_x(ref), ref.CARRY_Y[("COUT", "CINTP")]      # the CINTP line at the MSB's left edge
    # the line from the MSB's edge to its first column (the slice's line ends at the edge): cut
    # back to GAP from the edge, M1.b's spacing, so that what is left keeps M1.d's area
    cut = [b for b in cell.boxes if b.layer == "Metal1" and b.y0 < y < b.y1 and abs(b.x0 - x) < 1e-6]
    assert len(cut) == 1, f"the closure's Metal1 at the MSB edge: {cut}"
    line = cut[0]
    cell.boxes.remove(line)
    cell.rect("Metal1", round(x + GAP, 3), line.y0, line.x1, line.y1)
    return cell
