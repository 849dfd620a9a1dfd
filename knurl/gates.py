"""The gates `knurl check` runs on each cell of a lab, each a scored item:
DRC, LVS, extraction + simulation, pins, abutment."""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import extract, lvs, pdk, sim, verilog
from .assemble import Assembly, kit_pair
from .drc import run_drc
from .errors import KnurlError
from .pincheck import check_pins

POINTS = {"DRC": 20, "LVS": 20, "SIM": 20, "PINS": 20, "ABUT": 20}
CORNERS = ("tt", "ss")
DC_LIMIT = 1e-9          # A: a tap or fill cell may draw no more than leakage-free zero
KIT_NEIGHBOUR = "sg13g2_inv_1"


@dataclass
class Item:
    cell: str
    name: str
    ok: bool
    detail: str

    @property
    def points(self) -> int:
        return POINTS[self.name] if self.ok else 0


def _guard(cell: str, name: str, fn) -> Item:
    """A gate that cannot run (broken layout, tool error) scores zero with the reason."""
    try:
        return fn()
    except KnurlError as exc:
        return Item(cell, name, False, str(exc))


def contexts(cell: str, gds: Path, tap_gds: Path, work: Path) -> dict:
    """The layouts the gates read, assembled with KLayout."""
    ctx = Assembly(f"ctx_{cell}")
    x = ctx.place(tap_gds, "knurl_tap", 0)
    x += ctx.place(gds, cell, x)
    ctx.place(tap_gds, "knurl_tap", x)
    hier = ctx.write(work / f"ctx_{cell}.gds")
    flat = ctx.write(work / f"ctx_{cell}.flat.gds", flatten=True)

    abut = Assembly(f"abut_{cell}")
    kit_gds = pdk.stdcell_gds()
    x = abut.place(tap_gds, "knurl_tap", 0)
    x += kit_pair(abut, kit_gds, KIT_NEIGHBOUR, x)
    x += abut.place(gds, cell, x)
    x += abut.place(gds, cell, x, orient="MY")
    x += abut.place(gds, cell, x)
    x += kit_pair(abut, kit_gds, KIT_NEIGHBOUR, x, orient_low="MY")
    abut.place(tap_gds, "knurl_tap", x)
    return {"ctx": hier, "flat": flat, "abut": abut.write(work / f"abut_{cell}.gds")}


def drc_item(cell: str, gds: Path, top: str, work: Path, name: str) -> Item:
    result = run_drc(gds, top, work)
    what = "between tap cells" if name == "DRC" else f"abutted to itself, mirrored and {KIT_NEIGHBOUR}"
    return Item(cell, name, result.clean, f"kit DRC {what}: {result.summary()}")


def lvs_item(lab, plan, flat: Path, work: Path) -> tuple[Item, Path | None]:
    top = f"ctx_{plan.name}"
    layout_net = extract.lvs_netlist(flat, top, work)
    ports = extract.subckt_ports(layout_net, top)
    ctx_sch = lvs.context_schematic(lab.file("schematic.spice"), plan.name, ports, top, work / f"{top}.sch.spice")
    ng = lvs.netgen(layout_net, ctx_sch, top, work / "")
    kl = lvs.klayout_lvs(flat, lvs.to_cdl(ctx_sch, work / f"{top}.cdl"), top, work)
    ok = ng.match and kl.match
    return Item(plan.name, "LVS", ok, f"{ng.detail}; {kl.detail}"), layout_net


def sim_item(lab, plan, flat: Path, work: Path) -> Item:
    top = f"ctx_{plan.name}"
    pex = extract.rc_netlist(flat, top, work)
    ports = extract.subckt_ports(pex, top)
    if plan.kind in ("tap", "fill"):
        notes = []
        ok = True
        for corner in CORNERS:
            amps = sim.run_dc(pex, top, ports, corner, work / "sim")
            ok &= abs(amps) < DC_LIMIT
            notes.append(f"{corner} I(VDD) = {amps:.2e} A")
        return Item(plan.name, "SIM", ok, f"DC test at 1.2/1.08 V, limit {DC_LIMIT:.0e} A: " + ", ".join(notes))
    ins, outs = plan.pairs("input"), plan.pairs("output")
    table = verilog.truth_table(lab.file("model.v"), plan.name, [t for t, _ in ins],
                                [t for t, _ in outs], work / "model")
    bad, total, worst = [], 0, None
    for corner in CORNERS:
        checks = sim.run_dual_line(pex, top, ports, ins, outs, table, corner, work / "sim")
        total += len(checks)
        for c in checks:
            margin = (c.volts - sim.MID) * (1 if c.want_high else -1) / sim.AMPLITUDE
            if worst is None or margin < worst[0]:
                worst = (margin, corner, c)
            if not c.ok:
                bad.append((corner, c))
    if bad:
        corner, c = bad[0]
        inputs = " ".join(f"{k}={v}" for k, v in c.combo.items() if k in dict(ins))
        return Item(plan.name, "SIM", False,
                    f"{len(bad)} of {total} output peaks wrong; first: {corner} {inputs}: {c.line} = {c.volts:.3f} V, "
                    f"want {'>=' if c.want_high else '<='} {sim.MID + (1 if c.want_high else -1) * sim.SWING_FRACTION * sim.AMPLITUDE:.3f} V")
    margin, corner, c = worst
    return Item(plan.name, "SIM", True,
                f"{total} output peaks right at tt and ss (R+C extracted); smallest swing {margin:.0%} of the amplitude ({corner}, {c.line})")


def pins_item(plan, gds: Path) -> Item:
    problems = check_pins(gds, plan.name, plan)
    if problems:
        return Item(plan.name, "PINS", False, "; ".join(problems[:3]) + (f" (+{len(problems) - 3})" if len(problems) > 3 else ""))
    return Item(plan.name, "PINS", True, f"{len(plan.pins)} pins on their layers and tracks, labelled on the pin purpose")


def check_cell(lab, plan, gds: Path, tap_gds: Path, work: Path) -> list:
    work.mkdir(parents=True, exist_ok=True)
    try:
        ctx = contexts(plan.name, gds, tap_gds, work)
    except KnurlError as exc:
        return [Item(plan.name, n, False, str(exc)) for n in POINTS]
    with ThreadPoolExecutor(max_workers=3) as pool:
        drc = pool.submit(_guard, plan.name, "DRC", lambda: drc_item(plan.name, ctx["ctx"], f"ctx_{plan.name}", work / "drc", "DRC"))
        abut = pool.submit(_guard, plan.name, "ABUT", lambda: drc_item(plan.name, ctx["abut"], f"abut_{plan.name}", work / "abut", "ABUT"))
        lvs_res = pool.submit(_guard, plan.name, "LVS", lambda: lvs_item(lab, plan, ctx["flat"], work / "lvs")[0])
        simr = _guard(plan.name, "SIM", lambda: sim_item(lab, plan, ctx["flat"], work / "pex"))
        pins = _guard(plan.name, "PINS", lambda: pins_item(plan, gds))
        return [drc.result(), lvs_res.result(), simr, pins, abut.result()]
