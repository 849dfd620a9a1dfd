"""Renders docs/frame.png: the lab 03 reference between two tap cells, as built.
Usage: python docs/frame_png.py CTX.gds OUT.png   (`make docs` passes the built context)."""
import sys

import klayout.db as db
import klayout.lay as lay

# kit GDS layer -> colour: NWell, Activ, pSD, GatPoly, Cont, Metal1, Via1, Metal2, prBoundary
COLOURS = {(31, 0): 0x80C080, (1, 0): 0x40A040, (14, 0): 0xD0A040, (5, 0): 0xD03030, (6, 0): 0x202020,
           (8, 0): 0x3060FF, (19, 0): 0x800080, (10, 0): 0xC0A0FF, (189, 4): 0x000000}
SPARSE = {(31, 0), (14, 0)}   # wells and implants hatched lightly so the devices show through


def render(gds: str, png: str):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if props.visible:
            props.fill_color = props.frame_color = COLOURS[key]
            props.dither_pattern = 5 if key in SPARSE else 1
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.zoom_box(db.DBox(-0.5, -0.5, 5.3, 8.1))
    view.save_image(png, 700, 1000)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
