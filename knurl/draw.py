"""The drawing API a lab's layout source uses: kit layer and device names in, Magic Tcl out.

Every shape is a box in microns in the cell's own coordinates. Magic needs to know what a
diffusion or a contact sits on (ndiff vs pdiff vs a tie), so Activ and Cont take the device
they belong to; the one table below maps the kit's names to Magic's types.
"""
import contextlib
import contextvars
from dataclasses import dataclass, field

from .errors import KnurlError

# A layout source that draws without end would fill memory and then Magic's script: while a
# source builds (counting()), the shapes it makes are counted, and the one past SHAPE_CAP stops
# it. The largest reference, lab 11's four-bit adder, draws 4,137 shapes.
SHAPE_CAP = 100_000
_count: contextvars.ContextVar = contextvars.ContextVar("knurl_shapes_drawn", default=None)


@contextlib.contextmanager
def counting(source_name: str):
    """Count the shapes drawn in this block (a layout source's build()); stop at SHAPE_CAP."""
    token = _count.set([0, source_name])
    try:
        yield
    finally:
        _count.reset(token)


def _one_more_shape(cell: str) -> None:
    counter = _count.get()
    if counter is None:
        return
    counter[0] += 1
    if counter[0] > SHAPE_CAP:
        raise KnurlError(f"layout source {counter[1]} drew more than {SHAPE_CAP:,} shapes (in cell {cell}): "
                         f"the drawing API stops there (a loop without end?)")

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SUBSTRATE_TIE, NWELL_TIE = "substrate_tie", "nwell_tie"
# the kit's thick-oxide (3.3 V) devices and ties inside ThickGateOx (Magic's hv types: it grows
# pSD by the hv rules, 0.40 around a PFET gate, and writes ThickGateOx 0.27 around them)
NMOS_HV, PMOS_HV = "sg13_hv_nmos", "sg13_hv_pmos"
HV_SUBSTRATE_TIE, HV_NWELL_TIE = "hv_substrate_tie", "hv_nwell_tie"

# (kit layer, what it sits on) -> Magic type. pSD is not drawn: Magic grows it from pdiff/psd.
MAGIC_TYPE = {
    ("NWell", None): "nwell",
    ("Activ", NMOS): "ndiff",
    ("Activ", PMOS): "pdiff",
    ("Activ", SUBSTRATE_TIE): "psd",
    ("Activ", NWELL_TIE): "nsd",
    ("GatPoly", None): "poly",
    ("Cont", NMOS): "ndc",
    ("Cont", PMOS): "pdc",
    ("Cont", "GatPoly"): "pc",
    ("Cont", SUBSTRATE_TIE): "psc",
    ("Cont", NWELL_TIE): "nsc",
    ("Metal1", None): "metal1",
    ("Via1", None): "via1",
    ("Metal2", None): "metal2",
    ("Activ", NMOS_HV): "hvndiff",
    ("Activ", PMOS_HV): "hvpdiff",
    ("Activ", HV_SUBSTRATE_TIE): "hvpsd",
    ("Activ", HV_NWELL_TIE): "hvnsd",
    ("Cont", NMOS_HV): "hvndc",
    ("Cont", PMOS_HV): "hvpdc",
    ("Cont", HV_SUBSTRATE_TIE): "hvpsc",
    ("Cont", HV_NWELL_TIE): "hvnsc",
}
# Drawn layers Magic has no type for: written into the GDS after Magic (write_markers).
# ThickGateOx: Magic only grows it around hv diffusion, 0.27 out, so two abutted hv cells would
# leave slivers between theirs (TGO.e, 0.86); the hv frame draws it over the whole cell instead.
# pSD: Magic grows it only around P+ diffusion; the lv frame also draws the kit's strip along the
# VSS rails (knurl.frame.RAIL_PSD_HALF), where our tapless cells have none.
MARKER_LAYERS = {"ThickGateOx": (44, 0), "pSD": (14, 0)}
# Paint order: NWell first (painting it over ndiff would turn that into pdiff), contacts
# after the layers they join, metals last.
PAINT_ORDER = ["NWell", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"]
PIN_LAYERS = {"Metal1": "metal1", "Metal2": "metal2"}

# Rule values used by the helpers below (um, from the kit's rules; see docs/frame.md).
CONT = 0.16          # contact edge, exact
CONT_PITCH = 0.34    # 0.16 cut + 0.18 space
CONT_ENC = 0.07      # Activ / GatPoly around a contact
M1_ENDCAP = 0.05     # Metal1 past a contact on the ends
VIA1 = 0.20          # Magic's via1 box for one 0.19 cut
VIA_PAD = 0.30       # Metal1 landing around a via1 (and Metal2 end caps)
M2_WIDTH = 0.20      # Metal2 track width


@dataclass
class Box:
    layer: str
    on: str | None
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass
class Pin:
    name: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    use: str = "signal"   # signal | power | ground


@dataclass
class Cell:
    name: str
    width: float
    height: float
    boxes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    markers: list = field(default_factory=list)   # boxes on MARKER_LAYERS, not drawn by Magic

    # -- primitive shapes -------------------------------------------------------------
    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float, on: str | None = None):
        _one_more_shape(self.name)
        if layer in MARKER_LAYERS and on is None:
            if not (x1 > x0 and y1 > y0):
                raise KnurlError(f"cell {self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
            self.markers.append(Box(layer, None, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
            return
        key = (layer, on)
        if key not in MAGIC_TYPE:
            raise KnurlError(f"cell {self.name}: no layer {layer!r} on {on!r} in the drawing API")
        if not (x1 > x0 and y1 > y0):
            raise KnurlError(f"cell {self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.boxes.append(Box(layer, on, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))

    def pin(self, name: str, layer: str, x0: float, y0: float, x1: float, y1: float, use="signal"):
        if layer not in PIN_LAYERS:
            raise KnurlError(f"cell {self.name}: pin {name} on {layer}: pins go on Metal1 or Metal2")
        self.rect(layer, x0, y0, x1, y1)
        self.pins.append(Pin(name, layer, round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3), use))

    # -- helpers built from the primitives ---------------------------------------------
    def contact(self, on: str, cx: float, y0: float, y1: float | None = None):
        """A column of contacts centred at cx from y0 (one cut) or filling y0..y1, with the
        Metal1 over it carrying the end-cap enclosure. `on` is a device, a tie or GatPoly."""
        h = CONT if y1 is None else y1 - y0
        n = max(1, int((h - CONT) / CONT_PITCH + 1e-6) + 1)
        span = CONT + (n - 1) * CONT_PITCH
        ya = y0 + (h - span) / 2
        self.rect("Cont", cx - CONT / 2, ya, cx + CONT / 2, ya + span, on=on)
        self.rect("Metal1", cx - CONT / 2, ya - M1_ENDCAP, cx + CONT / 2, ya + span + M1_ENDCAP)

    def poly_contact(self, cx: float, cy: float):
        """A GatPoly landing pad with one contact and its Metal1."""
        pad = CONT + 2 * CONT_ENC
        self.rect("GatPoly", cx - pad / 2, cy - pad / 2, cx + pad / 2, cy + pad / 2)
        self.rect("Cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2, on="GatPoly")
        self.rect("Metal1", cx - pad / 2 + 0.02, cy - pad / 2 + 0.02, cx + pad / 2 - 0.02, cy + pad / 2 - 0.02)

    def via1(self, cx: float, cy: float):
        """One Via1 cut with Metal1 and Metal2 landings on every side."""
        self.rect("Via1", cx - VIA1 / 2, cy - VIA1 / 2, cx + VIA1 / 2, cy + VIA1 / 2)
        self.rect("Metal1", cx - VIA_PAD / 2, cy - VIA_PAD / 2, cx + VIA_PAD / 2, cy + VIA_PAD / 2)
        # Metal2 runs vertically: a track-wide landing with the end caps above and below
        self.rect("Metal2", cx - M2_WIDTH / 2, cy - VIA_PAD / 2, cx + M2_WIDTH / 2, cy + VIA_PAD / 2)

    def wire(self, layer: str, points: list[tuple[float, float]], width: float):
        """A Manhattan path of boxes of the given width through the points."""
        hw = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise KnurlError(f"cell {self.name}: {layer} wire segment is not Manhattan")
            self.rect(layer, min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)

    # -- output ---------------------------------------------------------------------------
    def to_tcl(self, gds_path: str) -> str:
        """Tcl that draws the cell in a fresh Magic cell, makes its pins ports and writes GDS."""
        lines = [f"cellname rename (UNNAMED) {self.name}", "edit", "snap internal"]
        for layer in PAINT_ORDER:
            for b in self.boxes:
                if b.layer == layer:
                    lines.append(f"box {b.x0}um {b.y0}um {b.x1}um {b.y1}um")
                    lines.append(f"paint {MAGIC_TYPE[(b.layer, b.on)]}")
        index = {}
        for p in self.pins:
            # shapes of one pin share one port index (VSS has a rail at the bottom and the top)
            index.setdefault(p.name, len(index) + 1)
            lines.append(f"box {p.x0}um {p.y0}um {p.x1}um {p.y1}um")
            lines.append(f"label {p.name} c {PIN_LAYERS[p.layer]}")
            lines.append(f"port make {index[p.name]}")
            lines.append(f"port use {p.use}")
            lines.append("port class inout")
        lines.append(f"property FIXED_BBOX {{0 0 {self.width} {self.height}}}")
        lines.append(f"save {self.name}")
        lines.append(f"gds write {gds_path}")
        return "\n".join(lines)


def write_markers(cell: Cell, gds_path) -> None:
    """Add the cell's marker boxes (MARKER_LAYERS) to the GDS Magic wrote. A cell without
    markers is left untouched, byte for byte."""
    if not cell.markers:
        return
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell.name)
    if top is None:
        raise KnurlError(f"{gds_path} has no cell {cell.name} to add markers to")
    for b in cell.markers:
        li = layout.layer(*MARKER_LAYERS[b.layer])
        top.shapes(li).insert(db.DBox(b.x0, b.y0, b.x1, b.y1))
    layout.write(str(gds_path))
