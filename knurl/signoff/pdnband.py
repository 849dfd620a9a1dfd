"""The band check: no shape of a cell where the stock platform's power grid lands.

The ihp-sg13g2 platform's PDN drops a via stack from each TopMetal1 stripe onto every Metal1 rail
it crosses, at any x over a cell, before the cell is placed (knurl.frame: PDN_LANDING, measured
from the generator's output). A cell is fit for that grid when no shape of it on Metal2 .. Metal5
comes within PDN_KEEPOUT of a rail line (y = 0, 3.78, 7.56) at any x: the landing plus the layer's
spacing. A shape inside the landing is a short of the rail to a signal that no DRC or router
reports; one inside the spacing is a DRC fault of every block that places the cell under a stripe.
Geometric, from the cell's GDS (every datatype of each layer: drawing and pin shapes alike)."""
import klayout.db as db

from ..assemble import outline, read_gds
from ..frame import PDN_KEEPOUT, PDN_LANDING, RAIL, RAIL_LINES, SIDE_KEEPOUT

GDS_LAYER = {"Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
SIDE_LAYERS = {"Metal1": 8, "Metal2": 10}


def _layer_region(layout, cell, number: int) -> db.Region:
    """Every datatype of a GDS layer (drawing and pin shapes alike) in the cell, merged."""
    region = db.Region()
    for li in layout.layer_indexes():
        if layout.get_info(li).layer == number:
            region.insert(db.Region(cell.begin_shapes_rec(li)))
    region.merge()
    return region


def band_problems(gds, cell_name: str, keepout: dict = PDN_KEEPOUT) -> list:
    """One line per layer and rail line whose band holds a shape of the cell (empty: fit)."""
    layout = read_gds(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"no cell {cell_name} in the GDS"]
    width, _ = outline(cell)
    dbu = layout.dbu
    problems = []
    for name, number in GDS_LAYER.items():
        region = _layer_region(layout, cell, number)
        if region.is_empty():
            continue
        k = keepout[name]
        x0, x1 = region.bbox().left - 1, region.bbox().right + 1
        for rail in RAIL_LINES:
            band = db.Region(db.Box(x0, round((rail - k) / dbu), x1, round((rail + k) / dbu)))
            inside = region & band
            if inside.is_empty():
                continue
            box = inside.bbox()
            short = not (region & db.Region(db.Box(x0, round((rail - PDN_LANDING[name]) / dbu),
                                                   x1, round((rail + PDN_LANDING[name]) / dbu)))).is_empty()
            problems.append(
                f"{name} at x {box.left * dbu:.3f}..{box.right * dbu:.3f}, y {box.bottom * dbu:.3f}..{box.top * dbu:.3f} "
                f"is within {k:g} um of the rail at y = {rail:g}: the stock PDN's via stack "
                + ("lands on it (a short to the rail)" if short else f"lands {PDN_LANDING[name]:g} um from the rail line "
                   "(a spacing fault)") + f" wherever a stripe crosses the cell ({width:g} um wide)")
    return problems


def side_problems(gds, cell_name: str, keepout: dict = SIDE_KEEPOUT) -> list:
    """One line per layer and side with signal metal within the layer's `keepout` of the cell's
    left or right side (the rails, full width by the frame, left out; empty: fit beside any
    neighbour)."""
    layout = read_gds(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        return [f"no cell {cell_name} in the GDS"]
    width, _ = outline(cell)
    dbu = layout.dbu
    w = round(width / dbu)
    problems = []
    for name, number in SIDE_LAYERS.items():
        k = round(keepout[name] / dbu)
        region = _layer_region(layout, cell, number)
        if name == "Metal1":
            for rail in RAIL_LINES:
                region -= db.Region(db.Box(-k, round((rail - RAIL / 2) / dbu), w + k, round((rail + RAIL / 2) / dbu)))
        for side, x0, x1 in (("left", -k, k), ("right", w - k, w + k)):
            inside = region & db.Region(db.Box(x0, -10 * w, x1, 10 * w))
            if not inside.is_empty():
                box = inside.bbox()
                problems.append(f"{name} at x {box.left * dbu:.3f}..{box.right * dbu:.3f}, y {box.bottom * dbu:.3f}.."
                                f"{box.top * dbu:.3f} is within {keepout[name]:g} um of the cell's {side} side: a "
                                f"neighbour's metal there may come closer than the spacing rule")
    return problems
