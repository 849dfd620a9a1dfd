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

The hv variant (HV: thick-oxide sg13_hv_* devices, 3.3 V) is the same frame with ThickGateOx
over the whole cell and device zones moved to the hv rules; see Variant and docs/frame.md.
"""
from dataclasses import dataclass

from .draw import (HV_NWELL_TIE, HV_SUBSTRATE_TIE, NMOS, NMOS_HV, NWELL_TIE, PMOS, PMOS_HV,
                   SUBSTRATE_TIE, Cell)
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
# The kit's pSD pattern, drawn in every lv cell as every kit cell draws it, so that ours and a kit
# neighbour's always merge:
# - along both VSS rails ((-0.07, -0.18) .. (W + 0.07, 0.18) in the kit, over its substrate tie),
#   though our dual-line cells carry no tie there: the kit's sg13g2_fill_1, which a flow places in any
#   one-site gap, has only its own strip (0.62 x 0.36 um, below pSD.k's 0.25 um2) and passes only
#   where it merges with its neighbours';
# - over the whole PMOS zone of each row (y 1.76 .. 3.60 in the kit's row, mirrored above), the
#   kit's sides reaching 0.07 past the cell and up to 0.16 (sg13g2_buf_8, decap_4): a kit pSD
#   0.16 into our cell beside a pSD of ours that stops short of the edge (a PFET gate's, a P+
#   bridge's) leaves a gap or notch below pSD.b's 0.31; over the whole zone there is none.
RAIL_PSD_HALF = 0.18
RAIL_PSD_OVERHANG = 0.07
PMOS_PSD_Y = (1.76, 3.60)        # the kit's, in the lower row (the upper row: 3.96 .. 5.80)
MAX_TAP_SPACING = 38.4      # um between tap cells; see docs/frame.md (latch-up rule LU.a, 20 um)

# -- the stock platform's power grid over a cell ---------------------------------------------
# The ihp-sg13g2 platform of OpenROAD-flow-scripts (its pdn.tcl) runs TopMetal1 stripes 2.2 um wide
# on a 75.6 um pitch over the core, at an x that bears no relation to the cells, and joins each
# stripe to every Metal1 rail it crosses with a via stack (Via1 .. TopVia1) drawn before any cell
# is placed. A stack's landing on each layer below TopMetal1 reaches LANDING above and below the
# rail line, across the stripe's width; as a stripe may fall at any x over a cell, a cell keeps
# every shape of those layers a layer's spacing further away, at every x (PDN_KEEPOUT): else the
# stack joins the rail to a signal (a short no router or DRC check reports) or breaks spacing.
# Measured from the generator's own output on this platform (knurl.block.stock.measure_landings;
# tests/test_4_stock_flow.py measures it again on every run): via1 .. via4 arrays of 0.19 cuts with
# 0.05 / 0.005 enclosure, the Metal5 under TopVia1 0.62 high.
RAIL_LINES = (0.0, ROW, HEIGHT)
# no signal metal this close to a cell's left or right side: half the layer's spacing (M1.b 0.18,
# M2.b 0.21), so that two of our cells side by side, either way round, keep it; the kit's cells keep
# their Metal1 0.105 um and their Metal2 1.645 um from their sides (tests/test_1_frame.py measures
# it), so a kit cell beside ours keeps it too, with no padding
SIDE_KEEPOUT = {"Metal1": 0.09, "Metal2": 0.105}
PDN_LANDING = {"Metal2": 0.145, "Metal3": 0.10, "Metal4": 0.145, "Metal5": 0.31}
# spacing to the landing (the tech LEF's SPACINGTABLE: 0.21, 0.24 beside a line wider than 0.39
# over more than 1 um of run, as Metal5's 0.62 x 1.46 landing is)
PDN_SPACING = {"Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.24}
PDN_KEEPOUT = {layer: round(PDN_LANDING[layer] + PDN_SPACING[layer], 3) for layer in PDN_LANDING}

# -- the hv variant (kit rules of the extra deck, inside ThickGateOx) -----------------------
# The NWell starts 0.06 higher than the kit's (hv cells never abut the kit's lv cells), so the
# NMOS zone reaches 1.19 as the lv one nearly does (lab 06's strips fit both).
# NMOS Activ 0.62 below the NWell (NW.d1) and 0.42 above the substrate tie's pSD (0.18), so a
# tap's tie pSD stays 0.40 from any NFET gate (pSD.j1); PMOS Activ 0.62 inside the NWell
# (NW.c1) and low enough that the pSD Magic grows 0.40 around an hv PFET gate (pSD.i1) ends
# 0.03 short of the NWell tie strip at 3.63 (pSD.d1).
NWELL_HV_Y = (1.81, round(2 * ROW - 1.81, 3))            # 1.81 .. 5.75
NMOS_HV_LOW = (0.60, round(NWELL_HV_Y[0] - 0.62, 3))     # 0.60 .. 1.19
PMOS_HV_LOW = (round(NWELL_HV_Y[0] + 0.62, 3), round(ROW - TIE_HALF - 0.03 - 0.40, 3))   # 2.43 .. 3.20
TGO_OVERHANG = 0.27         # ThickGateOx past the sides: TGO.a over Activ at the edge
# ThickGateOx past the rail lines (y = 0, 7.56): over the ThickGateOx Magic grows itself around
# an hv tie strip (0.30 + 2 x 0.27, then widened to TGO.f's 0.86: 0.43 from the rail), so the
# two never leave a notch (TGO.e)
TGO_RAIL_OVERHANG = 0.48
# NWell past the sides: 0.62, so that it still encloses a tap's full-width NWell tie by 0.62 at
# a row's end (NW.e1 inside ThickGateOx; the lv frame's 0.24 is NW.e); the ties run full width
# as the lv tap's do, so a tie is no further from the cells beside it (LU.a)
NWELL_HV_OVERHANG = 0.62


@dataclass(frozen=True)
class Variant:
    """What differs between the lv and hv frames: devices, ties, zones, minimum lengths."""
    name: str
    nmos: str
    pmos: str
    substrate_tie: str
    nwell_tie: str
    nmos_low: tuple
    pmos_low: tuple
    l_nmos: float           # minimum channel length (Gat.a / Gat.a3, Gat.a4)
    l_pmos: float
    thick_oxide: bool
    nwell_y: tuple = NWELL_Y
    nwell_overhang: float = NWELL_OVERHANG
    kit_psd: bool = True    # the kit's pSD pattern, rail strips and PMOS zones (lv: beside kit cells)

    @property
    def nmos_high(self) -> tuple:
        return (round(HEIGHT - self.nmos_low[1], 3), round(HEIGHT - self.nmos_low[0], 3))

    @property
    def pmos_high(self) -> tuple:
        return (round(HEIGHT - self.pmos_low[1], 3), round(HEIGHT - self.pmos_low[0], 3))


LV = Variant("lv", NMOS, PMOS, SUBSTRATE_TIE, NWELL_TIE, NMOS_LOW, PMOS_LOW, 0.13, 0.13, False)
HV = Variant("hv", NMOS_HV, PMOS_HV, HV_SUBSTRATE_TIE, HV_NWELL_TIE, NMOS_HV_LOW, PMOS_HV_LOW,
             0.45, 0.40, True, NWELL_HV_Y, NWELL_HV_OVERHANG, kit_psd=False)


def new_cell(name: str, sites: int, variant: Variant = LV) -> Cell:
    """A cell `sites` sites wide with rails and the NWell drawn; logic goes in between.
    The hv variant adds ThickGateOx over the whole cell and TGO_OVERHANG past it, so hv cells
    side by side and in flipped rows share one ThickGateOx (no slivers: TGO.e)."""
    if sites < 1:
        raise KnurlError(f"cell {name}: width must be at least one site")
    width = round(sites * SITE_WIDTH, 3)
    cell = Cell(name, width, HEIGHT)
    o = variant.nwell_overhang
    cell.rect("NWell", -o, variant.nwell_y[0], width + o, variant.nwell_y[1])
    if variant.thick_oxide:
        t = TGO_RAIL_OVERHANG
        cell.rect("ThickGateOx", -TGO_OVERHANG, -t, width + TGO_OVERHANG, HEIGHT + t)
    if variant.kit_psd:
        o = RAIL_PSD_OVERHANG
        for y in (0.0, HEIGHT):
            cell.rect("pSD", -o, y - RAIL_PSD_HALF, width + o, y + RAIL_PSD_HALF)
        y0, y1 = PMOS_PSD_Y
        cell.rect("pSD", -o, y0, width + o, y1)
        cell.rect("pSD", -o, round(HEIGHT - y1, 3), width + o, round(HEIGHT - y0, 3))
    h = RAIL / 2
    cell.pin("VSS", "Metal1", 0, -h, width, h, use="ground")
    cell.pin("VDD", "Metal1", 0, ROW - h, width, ROW + h, use="power")
    cell.pin("VSS", "Metal1", 0, HEIGHT - h, width, HEIGHT + h, use="ground")  # one pin, two rails
    return cell


def add_taps(cell: Cell, variant: Variant = LV):
    """Substrate ties under both VSS rails and an NWell tie under VDD, across the whole width
    (the kit's cells tie the same strips, so ours and theirs merge when they abut).
    hv: the same strips on the hv ties (inside the frame's ThickGateOx)."""
    substrate_ties(cell, variant)
    nwell_tie(cell, 0.0, cell.width, variant)


def substrate_ties(cell: Cell, variant: Variant = LV):
    """A substrate tie under each VSS rail, across the whole width, one contact per site.

    A cell whose devices reach both VSS rails carries them (and an NWell tie, nwell_tie): its two
    rails are one pin (VSS) that no metal of the cell may join, since nothing but poly and P+
    crosses the VDD rail (PDN_KEEPOUT). Tied to the substrate, the two rails are one net of the
    cell itself, as the kit's LVS extracts it (the substrate is one conductor there; the metal
    joint is the rows', outside the cell), so the cell matches its schematic on its own, in a
    block's hierarchy, as a kit cell does (docs/frame.md, "Tap policy")."""
    w = cell.width
    for y in (0.0, HEIGHT):
        cell.rect("Activ", 0, y - TIE_HALF, w, y + TIE_HALF, on=variant.substrate_tie)
        for x in _tie_contact_columns(0.0, w):
            cell.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, on=variant.substrate_tie)


def nwell_tie(cell: Cell, x0: float, x1: float, variant: Variant = LV):
    """An NWell tie under the VDD rail from x0 to x1 (the kit's strip, -0.15 .. 0.15 about the
    rail line), contacted at each site centre it holds, or at its middle if it holds none. A
    logic cell's piece lies where no poly or P+ crosses under the rail, and reaches the cell's
    side or stays Act.b (0.21) from it, so that a neighbour's full-width tie merges with it or
    keeps its distance; beside a cell with no tie there it stands alone, so it holds the kit's
    minimum Activ area on its own (TIE_MIN_LENGTH)."""
    if x1 - x0 < TIE_MIN_LENGTH - 1e-9:
        raise KnurlError(f"cell {cell.name}: an NWell tie from {x0} to {x1} is shorter than {TIE_MIN_LENGTH} um "
                         f"(the kit's Act.d, 0.122 um2, at its 0.30 height)")
    cell.rect("Activ", x0, ROW - TIE_HALF, x1, ROW + TIE_HALF, on=variant.nwell_tie)
    for x in _tie_contact_columns(x0, x1):
        cell.rect("Cont", x - 0.08, ROW - 0.08, x + 0.08, ROW + 0.08, on=variant.nwell_tie)


TIE_CONTACT_REACH = 0.15    # a tie contact's half-width (0.08) and Activ's enclosure of it (0.07)
# the kit's Act.d (minimum Activ area, 0.122 um2) at a tie's 0.30 height, on the 0.005 grid
TIE_MIN_LENGTH = 0.41


def _tie_contact_columns(x0: float, x1: float) -> list[float]:
    # one contact per site centre that the strip holds, like the kit's ties; its middle if none
    r = TIE_CONTACT_REACH
    n = round(x1 / SITE_WIDTH) + 1
    columns = [round(SITE_WIDTH * (k + 0.5), 3) for k in range(n)]
    inside = [x for x in columns if x0 + r - 1e-9 <= x <= x1 - r + 1e-9]
    return inside or [round((x0 + x1) / 2, 3)]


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
