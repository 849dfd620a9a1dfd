"""Deliberate test bug, used only by the tests (never part of the product).

Planted faults for the side check (knurl.signoff.pdnband.side_problems): lab 03's reference
(knurl_feynman) with one more signal shape 0.20 wide near a side, at y 1.50 .. 1.72 (inside the
lower row, clear of the rails). For each side and each of Metal1 and Metal2: a box one grid
(5 nm) inside the layer's keep-out (knurl.frame.SIDE_KEEPOUT), which must fail, and one with its edge
exactly on it (fit, the limit itself). The tests also plant several at once: one past the limit
on one side while the others are at it (one item failing while the rest pass)."""
from knurl.frame import SIDE_KEEPOUT

GRID = 0.005
Y0, Y1 = 1.50, 1.72
GDS_LAYER = {"Metal1": 8, "Metal2": 10}


def cases() -> list:
    """Each case: name, layer, side, gap (its edge's distance from the side), whether it must fail."""
    out = []
    for layer in GDS_LAYER:
        for side in ("left", "right"):
            for fails, gap in ((True, SIDE_KEEPOUT[layer] - GRID), (False, SIDE_KEEPOUT[layer])):
                out.append({"name": f"{layer} {side} {'inside' if fails else 'at the limit'}", "layer": layer,
                            "side": side, "gap": round(gap, 3), "fails": fails})
    return out


def plant(gds_in, cell_name: str, boxes: list, gds_out) -> None:
    """The built reference with the cases' boxes added, placed from the cell's own width."""
    import klayout.db as db
    from knurl.assemble import outline
    layout = db.Layout()
    layout.read(str(gds_in))
    cell = layout.cell(cell_name)
    width, _ = outline(cell)
    for case in boxes:
        gap = case["gap"]
        x0, x1 = (gap, gap + 0.20) if case["side"] == "left" else (width - gap - 0.20, width - gap)
        cell.shapes(layout.layer(GDS_LAYER[case["layer"]], 0)).insert(db.DBox(x0, Y0, x1, Y1))
    layout.write(str(gds_out))
