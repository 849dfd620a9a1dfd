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
from ..frame import PDN_KEEPOUT, PDN_LANDING, RAIL_LINES

GDS_LAYER = {"Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}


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
        region = db.Region()
        for li in layout.layer_indexes():
            if layout.get_info(li).layer == number:
                region.insert(db.Region(cell.begin_shapes_rec(li)))
        if region.is_empty():
            continue
        region.merge()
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
