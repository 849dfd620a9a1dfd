"""`knurl energy LAB`: the adiabatic bench on the lab's cell, extracted with R+C from its layout."""
from pathlib import Path

from .. import lab as labs
from ..build import build_source
from ..errors import KnurlError
from ..signoff import extract, gates
from .bench import DrivenCell, format_table, load_reference, plot_cycle, run_energy
from .supply_noise import format_rails, kit_peer, supply_noise

# square edges are steps of T/100: the de-embedding needs 10x the triangle's time steps there
STEPS = {"triangle": 20000, "sine-segment": 20000, "sine": 20000, "square": 200000}


def energy_cell(lab):
    """The cell the bench measures: pins.toml's `energy_cell`, else the lab's first dual-line cell."""
    dual = [c for c in lab.cells if c.kind == "dual-line"]
    if not dual:
        raise KnurlError(f"lab {lab.name} has no dual-line cell to measure (the energy bench is for adiabatic cells)")
    wanted = lab.energy_cell
    if wanted:
        for c in dual:
            if c.name == wanted:
                return c
        raise KnurlError(f"lab {lab.name}: energy_cell {wanted} is not a dual-line cell of the lab")
    return dual[0]


def extracted_cell(lab, plan, source: Path, build_dir: Path) -> DrivenCell:
    from ..signoff.taps import tap_gds
    _, gds = build_source(source, build_dir / "gds")
    if plan.name not in gds:
        raise KnurlError(f"{source} draws no cell {plan.name}")
    work = build_dir / f"energy_{plan.name}"
    work.mkdir(parents=True, exist_ok=True)
    ctx = gates.contexts(plan.name, gds[plan.name], tap_gds(lab.variant), work, variant=lab.variant)
    top = f"ctx_{plan.name}"
    pex = extract.rc_netlist(ctx["flat"], top, work / "pex")
    pairs = plan.pairs("input")
    data = [p for p in pairs if p[0] not in plan.commands()]
    # the lab's family and pulse height (lv: 0.5 V, the bench's AMPLITUDE, as always)
    return DrivenCell(pex, top, extract.subckt_ports(pex, top), pairs, (data or pairs)[0],
                      family=lab.variant, amplitude=lab.drive(plan).amplitude)


def run_energy_command(args) -> int:
    from ..paths import build_root, student_dir
    lab = labs.load(args.lab)
    plan = energy_cell(lab)
    if args.supply and lab.variant != "lv":
        raise KnurlError(f"--supply compares with the kit's 1.2 V cells; lab {lab.name} is {lab.variant}")
    if args.corner not in lab.family.corners:
        raise KnurlError(f"unknown corner {args.corner!r} for lab {lab.name}")
    if args.student:
        source, build_dir = student_dir(lab.name) / "layout.py", build_root() / lab.name
        if not source.exists():
            raise KnurlError(f"no ./{lab.name}/layout.py: run `knurl start {lab.name}` first")
    else:
        source, build_dir = lab.file("reference.py"), build_root() / "ref" / lab.name
    cell = extracted_cell(lab, plan, source, build_dir)
    result = run_energy(cell, args.freq, args.shape, args.corner, workdir=build_root() / "energy",
                        noise_uv=args.noise, steps_per_cycle=STEPS[args.shape])
    print(format_table([result], load_reference()))
    if args.plot:
        plot_cycle(result, args.plot)
        print(f"plot: {args.plot}")
    if args.supply:
        work = build_root() / "energy"
        peer = kit_peer(lab.restoring_peer or ["sg13g2_xor2_1"], work / f"peer_{plan.name}")
        print(format_rails(supply_noise(cell, peer, freq=args.freq, corner=args.corner, workdir=work)))
    failures = result.failures("ground") + result.failures("mid")
    for line in failures:
        print(f"FAIL: {line}")
    return 1 if failures else 0
