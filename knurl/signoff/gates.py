"""The gates `knurl check` runs on each cell of a lab, each a scored item:
DRC, LVS, extraction + simulation, pins, abutment."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import pdk, verilog
from ..assemble import Assembly, kit_pair, kit_row_below
from ..errors import KnurlError
from ..frame import HEIGHT
from ..tools import ToolHang
from . import extract, lvs, sim
from .drc import DrcResult, run_drc
from .pdnband import band_problems, side_problems
from .pincheck import check_pins
from .score import POINTS, Item
from .sim_restoring import restoring_item

CORNERS = ("tt", "ss")
DC_LIMIT = 1e-9          # A: a tap or fill cell may draw no more than leakage-free zero
# ABUT's kit neighbours: for each layer whose shapes a neighbour brings near ours and each of its
# sides, the kit cell that comes nearest that side (or reaches furthest past it); a placer may put
# any of them against either side of any cell, upright or mirrored (tests/test_1_frame.py finds
# each extreme in the kit and checks this list holds it)
KIT_NEIGHBOURS = (
    "sg13g2_buf_8",      # pSD 0.16 um past both sides (most kit cells' reach 0.07)
    "sg13g2_and2_1",     # Metal1 0.105 um from its left side and 0.125 from its right; GatPoly 0.105 from its left
    "sg13g2_a22oi_1",    # GatPoly 0.16 um from its right side
    "sg13g2_nand2b_2",   # Activ 0.11 um from its left side
    "sg13g2_xor2_1",     # Activ 0.11 um from its right side
)
# the tap cell each frame variant's contexts put a cell between (lab 01's, lab 13's)
TAP_CELL = {"lv": "knurl_tap", "hv": "knurl_hv_tap"}


def _guard(cell: str, name: str, fn) -> Item:
    """A gate that cannot run (broken layout, tool error) scores zero with the reason. A tool
    that outlives its watchdog (tools.ToolHang) is no score: it goes up to the command."""
    try:
        return fn()
    except ToolHang:
        raise
    except KnurlError as exc:
        return Item(cell, name, False, str(exc))


def contexts(cell: str, gds: Path, tap_gds: Path, work: Path, probe: tuple | None = None,
             variant: str = "lv") -> dict:
    """The layouts the gates read, assembled with KLayout. A cell with no devices (tap, fill)
    is proved in LVS by a probe cell with devices: between two of the taps under test, or
    between two fills inside the tap cells, its bodies must come out tied to VDD / VSS.
    variant "hv": the hv tap, and no kit cell in the abutment (the kit's cells are lv)."""
    tap = TAP_CELL[variant]
    row = [(tap_gds, tap), (gds, cell), (tap_gds, tap)]
    ctx = _row(f"ctx_{cell}", row)
    hier = ctx.write(work / f"ctx_{cell}.gds")
    flat = ctx.write(work / f"ctx_{cell}.flat.gds", flatten=True)
    lvs_flat, lvs_row, named = flat, row, (gds, cell)
    if probe is not None:
        probe_gds, probe_name = probe
        ends = [] if cell == tap else [(tap_gds, tap)]
        lvs_row = ends + [(gds, cell), (probe_gds, probe_name), (gds, cell)] + ends
        named = probe
        lvs_flat = _row(f"ctx_{cell}", lvs_row).write(work / f"probe_{cell}.flat.gds", flatten=True)
    # the kit's LVS in deep mode reads the same row as a block holds its cells: instances, not
    # flattened, the cell's (or the probe's) pins named at the top as a block's wires name them.
    # A cell that is not one circuit of its own (two VSS rails joined only by the row) fails there.
    lvs_ctx = _row(f"ctx_{cell}", lvs_row)
    lvs_ctx.lift_labels(lvs_ctx.cell(*named))
    lvs_hier = lvs_ctx.write(work / f"lvs_{cell}.gds")

    # ABUT: the cell against each of its own sides and each side of every kit neighbour, in both
    # rows it spans (kit cells upright below, flipped above), that row repeated flipped above (the
    # rows share the VSS rail at 7.56) and a row of kit cells below (sharing the VSS rail at 0),
    # as a placer stacks rows. abut_row() gives the order.
    # hv: the kit's cells are lv (no ThickGateOx; TGO.b keeps lv Activ 0.27 from ours), so an hv
    # cell abuts itself and the hv tap only, and the row below is the same row flipped
    abut = Assembly(f"abut_{cell}")
    kit_gds = pdk.stdcell_gds()
    kit = variant == "lv"
    row = abut.layout.create_cell(f"abut_row_{cell}")
    x = 0.0
    for name, orient in abut_row(KIT_NEIGHBOURS if kit else ()):
        if name == "cell":
            x += abut.place(gds, cell, x, orient=orient, into=row)
        elif name == "tap":
            x += abut.place(tap_gds, tap, x, into=row)
        else:
            x += kit_pair(abut, kit_gds, name, x, orient_low=orient, into=row)
    abut.instance(row, 0.0, 0.0, "R0")
    abut.instance(row, 0.0, HEIGHT, "MX")
    if kit:
        kit_row_below(abut, kit_gds, x)
    else:
        abut.instance(row, 0.0, -HEIGHT, "MX")
    abut_gds = abut.write(work / f"abut_{cell}.gds")

    # DRC and ABUT in one kit DRC run (two KLayout decks start once, not twice): the context,
    # and the abutment layout ABUT_DY below it, flattened so every marker is in top coordinates
    both = Assembly(f"drc_{cell}")
    for gds_path, name, dy in ((hier, f"ctx_{cell}", 0.0), (abut_gds, f"abut_{cell}", ABUT_DY)):
        part = both.cell(gds_path, name)
        both.instance(part, 0.0, dy, "R0", size=(0.0, 0.0))
    return {"cell": gds, "ctx": hier, "flat": flat, "lvs": lvs_flat, "lvs_hier": lvs_hier, "abut": abut_gds,
            "drc": both.write(work / f"drc_{cell}.gds", flatten=True)}


def abut_row(neighbours: tuple) -> list:
    """The ABUT row left to right, as (what, orientation): "tap", "cell" or a kit cell's name.
    Each kit neighbour K sits between two upright copies of the cell, once upright and once
    mirrored, so each of K's sides meets each of the cell's; then the cell meets itself right
    side to right and left to left in a run of three copies between cells with ties (c c(MY) c,
    the longest run of a tapless cell the gate asks LU.a of: lab 06's LAB.md), and right side to
    left (c c):

        tap | c K1 c K1(MY) c K2 c ... Kn(MY) c | K1 c c(MY) c K1 c c | tap

    With no neighbours (hv): tap | c c(MY) c | tap | c c | tap."""
    seq = [("tap", "R0")]
    if neighbours:
        seq.append(("cell", "R0"))
        for k in neighbours:
            seq += [(k, "R0"), ("cell", "R0"), (k, "MY"), ("cell", "R0")]
        first = neighbours[0]
        seq += [(first, "R0"), ("cell", "R0"), ("cell", "MY"), ("cell", "R0"), (first, "R0"),
                ("cell", "R0"), ("cell", "R0")]
    else:
        seq += [("cell", "R0"), ("cell", "MY"), ("cell", "R0"), ("tap", "R0"), ("cell", "R0"), ("cell", "R0")]
    return seq + [("tap", "R0")]


def _row(top: str, parts: list) -> Assembly:
    """The cells [(gds, name), ...] side by side from x = 0, as instances of one top cell."""
    asm = Assembly(top)
    x = 0.0
    for gds, name in parts:
        x += asm.place(gds, name, x)
    return asm


# the abutment layout's offset in the combined DRC layout: it spans -3.78 .. 15.12 um around its
# origin, so at -60 um it stays 45 um from the context, more than any rule reaches (LU.a, the
# widest, is 20 um)
ABUT_DY = -60.0
ABUT_SPLIT = ABUT_DY / 2


def drc_items(cell: str, ctx: dict, work: Path, variant: str = "lv") -> tuple[Item, Item]:
    """The DRC item (between tap cells) and the ABUT item from one kit DRC run on ctx["drc"].
    ABUT has two terms: the kit's DRC on the abutment row, and the frame's side rule on the cell
    itself (ctx["cell"]: no signal metal within SIDE_KEEPOUT of a side), which holds beside every
    kit cell, not only the neighbours the row places, at whatever height its metal lies."""
    result = run_drc(ctx["drc"], f"drc_{cell}", work)
    inside = DrcResult([v for v in result.violations if v.y > ABUT_SPLIT], result.report)
    abut = DrcResult([v.moved(-ABUT_DY) for v in result.violations if v.y <= ABUT_SPLIT], result.report)
    sides = side_problems(ctx["cell"], cell)
    side_text = ("signal metal clear of both sides" if not sides else
                 "; ".join(sides[:2]) + (f" (+{len(sides) - 2})" if len(sides) > 2 else ""))
    return (Item(cell, "DRC", inside.clean, f"kit DRC between tap cells: {inside.summary()}"),
            Item(cell, "ABUT", abut.clean and not sides,
                 f"kit DRC abutted to itself each way round and to {_neighbours(variant)}, rows above and below: "
                 f"{abut.summary()}; {side_text}"))


def _neighbours(variant: str) -> str:
    if variant != "lv":
        return f"{TAP_CELL[variant]} (hv: no lv kit cell)"
    return ", ".join(KIT_NEIGHBOURS) + " (each of their sides against each of the cell's)"


def lvs_item(lab, plan, ctx: dict, work: Path, probe_lab=None, first_failure: bool = False) -> tuple[Item, Path | None]:
    """Three terms, each must match: netgen on Magic's extraction of the flattened row
    (ctx["lvs"]), the schematic's port order against the pin plan's, the kit's KLayout LVS in deep
    mode on the row as a block holds it (ctx["lvs_hier"]: the cell an instance of its own, so it
    must match its schematic on its own, supplies included). first_failure: stop after the first
    term that fails (the damage suite needs the verdict; netgen and the order are under a second,
    the kit's LVS about 5 s)."""
    top = f"ctx_{plan.name}"
    layout_net = extract.lvs_netlist(ctx["lvs"], top, work)
    ports = extract.subckt_ports(layout_net, top)
    # with a probe, the expected circuit is the probe's own schematic, bodies on VDD / VSS
    ref_lab, ref_plan = (probe_lab, probe_lab.cells[0]) if probe_lab else (lab, plan)
    schematic = ref_lab.file("schematic.spice")
    order = [p.name for p in ref_plan.pins]
    ctx_sch = lvs.context_schematic(schematic, ref_plan.name, ports, order, top, work / f"{top}.sch.spice")
    terms = (lambda: lvs.netgen(layout_net, ctx_sch, top, work / ""),
             lambda: lvs.port_order(schematic, ref_plan.name, order),
             lambda: lvs.klayout_lvs(ctx["lvs_hier"], lvs.to_cdl(ctx_sch, work / f"{top}.cdl"), top, work, "deep"))
    results = []
    for term in terms:
        results.append(term())
        if first_failure and not results[-1].match:
            break
    ok, detail = lvs.verdict(results)
    return Item(plan.name, "LVS", ok, detail), layout_net


def sim_item(lab, plan, flat: Path, work: Path, first_failure: bool = False) -> Item:
    """first_failure: stop after the first corner with a wrong check (the damage suite needs the
    verdict, not the count)."""
    top = f"ctx_{plan.name}"
    pex = extract.rc_netlist(flat, top, work)
    ports = extract.subckt_ports(pex, top)
    if plan.kind in ("tap", "fill"):
        return dc_item(lab, plan, pex, top, ports, work)
    if plan.kind == "restoring":
        # full-swing CMOS cells (labs 08-10): their own bench, same Item contract
        return restoring_item(lab, plan, pex, top, ports, work)
    ins, outs = plan.pairs("input"), plan.pairs("output")
    table = verilog.cell_table(lab.file("model.v"), plan, work / "model", [t for t, _ in outs])
    bad, total, worst = [], 0, None

    def run(corner):
        # a run folder per corner: the two corners' decks run side by side
        return sim.run_dual_line(pex, top, ports, ins, outs, table, corner, work / "sim" / corner, lab.drive(plan))

    if first_failure:
        runs = (run(corner) for corner in CORNERS)      # lazily: stop after the first wrong corner
    else:
        # the corners are independent decks: run them side by side (a 512-combination deck of
        # lab 11 takes an hour and more per corner); results are taken in CORNERS order
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            runs = list(pool.map(run, CORNERS))
    for corner, checks in zip(CORNERS, runs):
        total += len(checks)
        for c in checks:
            if worst is None or c.margin < worst[0]:
                worst = (c.margin, corner, c)
            if not c.ok:
                bad.append((corner, c))
        if bad and first_failure:
            break
    if bad:
        corner, c = bad[0]
        inputs = " ".join(f"{k}={v}" for k, v in c.combo.items() if k in dict(ins))
        return Item(plan.name, "SIM", False,
                    f"{len(bad)} of {total} output checks wrong; first: {corner} {inputs}: {c.line} = {c.volts:.3f} V, "
                    f"want {c.wanted()}")
    margin, corner, c = worst
    return Item(plan.name, "SIM", True,
                f"{total} output checks right at tt and ss (R+C extracted); smallest margin {margin:.0%} of the amplitude ({corner}, {c.line})")


def dc_item(lab, plan, pex: Path, top: str, ports: list, work: Path) -> Item:
    """The DC test of a cell with no logic (tap, fill): at each corner, VDD at the corner's supply
    and every other port open, the current from VDD must be under DC_LIMIT either way. One corner
    over fails the item, and the detail names it (tests/test_1_frame.py: a leak just over and
    just under the limit, at each corner alone, either sign, on the lv and hv tap and fill)."""
    fam = lab.family
    notes, over = [], []
    for corner in CORNERS:
        amps = sim.run_dc(pex, top, ports, corner, work / "sim", fam.name)
        within = abs(amps) < DC_LIMIT          # NaN is not within: no verdict is no pass
        if not within:
            over.append(corner)
        notes.append(f"{corner} I(VDD) = {amps:.4g} A" + ("" if within else " (over)"))
    volts = "/".join(f"{fam.corner(c)[1]:g}" for c in CORNERS)
    return Item(plan.name, "SIM", not over, f"DC test at {volts} V, limit {DC_LIMIT:.0e} A: " + ", ".join(notes))


def pins_item(plan, gds: Path) -> Item:
    """The cell's interface to a flow: its pins on their layers and tracks, and no shape where the
    stock platform's power grid lands its via stacks (knurl.signoff.pdnband)."""
    problems = check_pins(gds, plan.name, plan) + band_problems(gds, plan.name)
    if problems:
        return Item(plan.name, "PINS", False, "; ".join(problems[:3]) + (f" (+{len(problems) - 3})" if len(problems) > 3 else ""))
    return Item(plan.name, "PINS", True, f"{len(plan.pins)} pins on their layers and tracks, labelled on the pin purpose; "
                f"Metal2 clear of the stock PDN's via landings")


def check_cell(lab, plan, gds: Path, tap_gds: Path, work: Path, probe=None) -> list:
    """probe: (lab, gds) of a cell with devices, for the LVS of a tap or fill cell."""
    work.mkdir(parents=True, exist_ok=True)
    probe_lab = probe[0] if probe else None
    try:
        ctx = contexts(plan.name, gds, tap_gds, work,
                       (probe[1], probe_lab.cells[0].name) if probe else None, lab.variant)
    except ToolHang:
        raise
    except KnurlError as exc:
        return [Item(plan.name, n, False, str(exc)) for n in POINTS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        drcs = pool.submit(_drc_guard, plan.name, ctx, work / "drc", lab.variant)
        lvs_res = pool.submit(_guard, plan.name, "LVS", lambda: lvs_item(lab, plan, ctx, work / "lvs", probe_lab)[0])
        simr = _guard(plan.name, "SIM", lambda: sim_item(lab, plan, ctx["flat"], work / "pex"))
        pins = _guard(plan.name, "PINS", lambda: pins_item(plan, gds))
        drc, abut = drcs.result()
        return [drc, lvs_res.result(), simr, pins, abut]


def _drc_guard(cell: str, ctx: dict, work: Path, variant: str = "lv") -> tuple[Item, Item]:
    try:
        return drc_items(cell, ctx, work, variant)
    except ToolHang:
        raise
    except KnurlError as exc:
        return Item(cell, "DRC", False, str(exc)), Item(cell, "ABUT", False, str(exc))
