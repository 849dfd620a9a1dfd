"""The double-height cell frame, defined once and used by every cell.

    y = 7.56  VSS rail (Metal1 0.44, centred on the edge)      ---- upper row, flipped
              NMOS zone   Activ y 6.12 .. 7.20
              PMOS zone   Activ y 4.26 .. 5.50   } NWell y 1.75 .. 5.81, x -0.24 .. W+0.24
    y = 3.78  VDD rail (Metal1 0.44), the shared NWell tie   ---- row boundary
              PMOS zone   Activ y 2.06 .. 3.30   }
              NMOS zone   Activ y 0.36 .. 1.44
    y = 0     VSS rail                                       ---- lower row

Numbers and their rules are in docs/frame.md. The NWell edges are the kit's (1.75 / 4.17 in a
3.78 row, mirrored), so a neighbouring sg13g2_stdcell's well merges with ours.
"""
from .draw import NWELL_TIE, SUBSTRATE_TIE, Cell
from .errors import KnurlError

SITE_NAME = "knurl_dh"
SITE_WIDTH = 0.48
ROW = 3.78
HEIGHT = 2 * ROW            # 7.56
RAIL = 0.44                 # Metal1 rail width, centred on the rail line
NWELL_Y = (1.75, 2 * ROW - 1.75)
NWELL_OVERHANG = 0.24       # NWell past the cell's left and right edges, as the kit's
EDGE_KEEPOUT = 0.18         # Activ this far from the left/right edge, so pSD (grown 0.18) reaches it
# Activ zones (y ranges) in which devices may be placed.
NMOS_LOW = (0.36, 1.44)
PMOS_LOW = (2.06, 3.30)
PMOS_HIGH = (HEIGHT - PMOS_LOW[1], HEIGHT - PMOS_LOW[0])
NMOS_HIGH = (HEIGHT - NMOS_LOW[1], HEIGHT - NMOS_LOW[0])
# Pin tracks: Metal2 vertical at x = 0.48 k (the kit tech LEF's Metal2 pitch and offset);
# Metal1 horizontal at y = 0.42 k.
M2_PITCH = 0.48
M1_PITCH = 0.42
TIE_HALF = 0.15             # tie Activ strip half-height, as the kit's (-0.15 .. 0.15)
MAX_TAP_SPACING = 38.4      # um between tap cells; see docs/frame.md (latch-up rule LU.a, 20 um)


def new_cell(name: str, sites: int) -> Cell:
    """A cell `sites` sites wide with rails and the NWell drawn; logic goes in between."""
    if sites < 1:
        raise KnurlError(f"cell {name}: width must be at least one site")
    width = round(sites * SITE_WIDTH, 3)
    cell = Cell(name, width, HEIGHT)
    cell.rect("NWell", -NWELL_OVERHANG, NWELL_Y[0], width + NWELL_OVERHANG, NWELL_Y[1])
    h = RAIL / 2
    cell.pin("VSS", "Metal1", 0, -h, width, h, use="ground")
    cell.pin("VDD", "Metal1", 0, ROW - h, width, ROW + h, use="power")
    cell.pin("VSS", "Metal1", 0, HEIGHT - h, width, HEIGHT + h, use="ground")  # one pin, two rails
    return cell


def add_taps(cell: Cell):
    """Substrate ties under both VSS rails and an NWell tie under VDD, across the whole width
    (the kit's cells tie the same strips, so ours and theirs merge when they abut)."""
    w = cell.width
    for y in (0.0, HEIGHT):
        cell.rect("Activ", 0, y - TIE_HALF, w, y + TIE_HALF, on=SUBSTRATE_TIE)
    cell.rect("Activ", 0, ROW - TIE_HALF, w, ROW + TIE_HALF, on=NWELL_TIE)
    for x in _tie_contact_columns(w):
        for y, on in ((0.0, SUBSTRATE_TIE), (HEIGHT, SUBSTRATE_TIE), (ROW, NWELL_TIE)):
            cell.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, on=on)


def _tie_contact_columns(width: float) -> list[float]:
    # one contact per site, centred, like the kit's ties
    n = round(width / SITE_WIDTH)
    return [round(SITE_WIDTH * (k + 0.5), 3) for k in range(n)]


class Row:
    """Draw in lower-row coordinates; the upper row is the same drawing flipped about the
    middle rail (y -> 7.56 - y), as the kit's rows alternate."""

    def __init__(self, cell: Cell, upper: bool):
        self.cell, self.upper = cell, upper

    def y(self, y: float) -> float:
        return round(HEIGHT - y, 3) if self.upper else y

    def _span(self, y0: float, y1: float) -> tuple[float, float]:
        a, b = self.y(y0), self.y(y1)
        return min(a, b), max(a, b)

    def rect(self, layer, x0, y0, x1, y1, on=None):
        ya, yb = self._span(y0, y1)
        self.cell.rect(layer, x0, ya, x1, yb, on=on)

    def pin(self, name, layer, x0, y0, x1, y1):
        ya, yb = self._span(y0, y1)
        self.cell.pin(name, layer, x0, ya, x1, yb)

    def contact(self, on, cx, y0, y1=None):
        if y1 is None:
            ya = self.y(y0 + 0.16) if self.upper else y0
            self.cell.contact(on, cx, ya)
        else:
            self.cell.contact(on, cx, *self._span(y0, y1))

    def poly_contact(self, cx, cy):
        self.cell.poly_contact(cx, self.y(cy))

    def via1(self, cx, cy):
        self.cell.via1(cx, self.y(cy))

    def wire(self, layer, points, width):
        self.cell.wire(layer, [(x, self.y(y)) for x, y in points], width)
