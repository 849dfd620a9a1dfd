"""Deliberate test bug, used only by the tests (never part of the product).

Planted faults for the ABUT item's two terms, each failing alone (knurl.signoff.gates.drc_items):
lab 03's reference (knurl_feynman) with one shape added.
- "side rule alone": Metal2 from the left side (x 0 .. 0.32) at y 2.95 .. 3.42, above the
  cell's own Metal2 at x 0.38 (which ends at y 2.74). The kit's cells draw no Metal2 near a side and
  the copy of the cell beside it meets it edge to edge, so the kit's DRC finds nothing; another
  cell of ours with Metal2 near its side would come closer than M2.b (0.21).
- "kit DRC alone": GatPoly 0.05 from the left side (x 0.05 .. 0.60) at y 1.55 .. 1.85, between
  the NMOS and PMOS Activ: the side rule judges metal only, and the mirrored copy's GatPoly comes
  0.10 from it (Gat.b 0.18)."""

SHAPES = {
    "side rule alone": ((10, 0), (0.0, 2.95, 0.32, 3.42)),
    "kit DRC alone": ((5, 0), (0.05, 1.55, 0.60, 1.85)),
}


def plant(gds_in, cell_name: str, case: str, gds_out) -> None:
    import klayout.db as db
    (layer, datatype), box = SHAPES[case]
    layout = db.Layout()
    layout.read(str(gds_in))
    layout.cell(cell_name).shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(gds_out))
