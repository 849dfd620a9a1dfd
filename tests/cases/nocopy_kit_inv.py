"""Deliberate test bug, used only by the tests (never part of the product).

A copy the no-copy check must catch: sg13g2_inv_1's Activ, GatPoly and Metal1, read from the
kit GDS when built, drawn at the kit's own coordinates into the lower row of our frame.

Activ is split by the kit's pSD and NWell into the device or tie it is (Magic needs to know);
every polygon is cut into boxes and drawn with Cell.rect, so only our drawing API is used.
"""
import klayout.db as db

from knurl import pdk
from knurl.draw import NMOS, NWELL_TIE, PMOS, SUBSTRATE_TIE
from knurl.frame import new_cell

KIT_CELL = "sg13g2_inv_1"
SITES = 3                      # inv_1 is 1.44 wide


def _region(layout, cell, l, d):
    li = layout.find_layer(l, d)
    return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def kit_boxes(name: str = KIT_CELL) -> list:
    """(layer, on, x0, y0, x1, y1) in um, the kit cell's three layers cut into boxes."""
    layout = db.Layout()
    layout.read(str(pdk.stdcell_gds()))
    kit = layout.cell(name)
    activ, poly, metal1 = (_region(layout, kit, *ld) for ld in ((1, 0), (5, 0), (8, 0)))
    psd, nwell = _region(layout, kit, 14, 0), _region(layout, kit, 31, 0)
    pieces = [
        ("Activ", (activ & psd) & nwell, PMOS),
        ("Activ", (activ & psd) - nwell, SUBSTRATE_TIE),
        ("Activ", (activ - psd) & nwell, NWELL_TIE),
        ("Activ", (activ - psd) - nwell, NMOS),
        ("GatPoly", poly, None),
        ("Metal1", metal1, None),
    ]
    um = layout.dbu
    out = []
    for layer, region, on in pieces:
        for poly_ in region.each():
            for piece in poly_.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox()
                if piece.area() != box.area():
                    raise ValueError(f"{name} has a non-rectangular piece {piece}")
                out.append((layer, on, box.left * um, box.bottom * um, box.right * um, box.top * um))
    return out


def build():
    cell = new_cell("nocopy_kit_inv", SITES)
    for layer, on, x0, y0, x1, y1 in kit_boxes():
        cell.rect(layer, x0, y0, x1, y1, on=on)
    return cell
