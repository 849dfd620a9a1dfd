"""A lab is a folder under labs/: LAB.md, pins.toml (the pin plan), schematic.spice,
model.v, reference.py (the reference layout source) and stub.py (the student's start)."""
import dataclasses
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import devices
from .errors import KnurlError
from .paths import ROOT

LABS_DIR = ROOT / "labs"
LAB_FILES = ("LAB.md", "pins.toml", "schematic.spice", "model.v", "reference.py", "stub.py")
STUDENT_COPY = ("LAB.md", "pins.toml")   # plus stub.py -> layout.py


@dataclass
class PlanPin:
    name: str
    layer: str
    dir: str
    x: float | None = None
    y: float | None = None
    pair: str | None = None
    row: str | None = None
    role: str = "data"        # data | command | clock (see `phase_of`)
    phase: int | None = None  # when the line moves (signoff/sim.py's multi-phase drive); see `phase_of`


@dataclass
class PlanCell:
    name: str
    kind: str                 # dual-line | tap | fill | restoring
    sites: int
    pins: list = field(default_factory=list)

    def commands(self) -> set:
        return {p.name for p in self.pins if p.role == "command"}

    def clocks(self) -> set:
        """True lines of the power-clock pairs: driven to a 1 on every pulse; ports of the model,
        but no logic inputs (its tables hold them at their 1)."""
        return {p.name for p in self.pins if p.role == "clock"}

    def logic_pairs(self, direction: str) -> list:
        """The pairs the model knows: every pair but the power clocks."""
        return [pair for pair in self.pairs(direction) if pair[0] not in self.clocks()]

    def drive(self) -> devices.Drive:
        """The phase of every true line of a pair (inputs: when it moves, outputs: when it is
        valid), and the clocks."""
        return devices.Drive({p.name: phase_of(p) for p in self.pins if p.pair}, frozenset(self.clocks()))

    def pairs(self, direction: str) -> list:
        return [(p.name, p.pair) for p in self.pins if p.dir == direction and p.pair]

    def signal_pins(self) -> list:
        """(name, "input" | "output") of every pin but the rails, in the plan's order: the LEF's
        SIGNAL pins, the Liberty's pins and the ports of the cell's module in model.v (a netlist
        written by place and route connects every one)."""
        return [(p.name, p.dir) for p in self.pins if p.dir in ("input", "output")]

    def model_inputs(self) -> list:
        """The inputs a truth table of the model is indexed by, in the plan's order: the true line
        of every logic pair and every unpaired input (a restoring cell's); the complement lines
        follow their true lines and the power clocks sit at their 1 (knurl.verilog.cell_table)."""
        held = {p.pair for p in self.pins if p.pair} | self.clocks()
        return [p.name for p in self.pins if p.dir == "input" and p.name not in held]


@dataclass
class Lab:
    name: str                 # e.g. 03-feynman
    path: Path
    title: str
    cells: list
    energy_cell: str | None = None   # the cell `knurl energy` measures (pins.toml top-level key)
    # the kit cells that do the energy cell's logic for `knurl energy --supply` (pins.toml
    # top-level key; default: sg13g2_xor2_1)
    restoring_peer: list | None = None
    # the device family and frame variant (pins.toml top-level `variant`: "lv" or "hv")
    variant: str = "lv"
    # False for a lab whose cell is tiled from library cells (pins.toml top-level `library`):
    # it is checked like every lab but is no library cell (no views, not in the block)
    library: bool = True
    # the dual-line levels (pins.toml [drive] mid / amplitude); unset: the family's
    mid: float | None = None
    amplitude: float | None = None

    @property
    def family(self) -> devices.Family:
        return devices.family(self.variant)

    def drive(self, plan: "PlanCell") -> devices.Drive:
        """The cell's drive (phases, clocks) with this lab's levels and family."""
        fam = self.family
        return dataclasses.replace(plan.drive(), family=fam.name,
                                   mid=fam.mid if self.mid is None else self.mid,
                                   amplitude=fam.amplitude if self.amplitude is None else self.amplitude)

    @property
    def number(self) -> str:
        return self.name.split("-", 1)[0]

    def file(self, name: str) -> Path:
        return self.path / name


def phase_of(pin: PlanPin) -> int:
    """A pin's phase: its own `phase`, else 0 for a command (set first) and 1 for data and
    outputs, which is the two-phase drive every lab had before phases existed."""
    if pin.phase is not None:
        return pin.phase
    return 0 if pin.role == "command" else 1


def all_labs() -> list:
    return [load(p.name) for p in sorted(LABS_DIR.iterdir()) if (p / "pins.toml").exists()]


def library_labs() -> list:
    """The labs whose cells make the lv library: the views (LEF, 1.2 V Liberty, Verilog), the
    abutment array and the routed block. The hv cells (variant "hv") have no 1.2 V corner and
    cannot sit in a row of the kit's lv cells (ThickGateOx, TGO.b: labs/13-hv-frame/LAB.md);
    a tiled lab (`library = false`, lab 11's adder of lab 06's slices) is no library cell."""
    return [lab for lab in all_labs() if lab.variant == "lv" and lab.library]


def load(name: str) -> Lab:
    path = LABS_DIR / name
    if not (path / "pins.toml").exists():
        known = ", ".join(p.name for p in sorted(LABS_DIR.iterdir()) if (p / "pins.toml").exists())
        raise KnurlError(f"unknown lab {name!r} (labs: {known})")
    missing = [f for f in LAB_FILES if not (path / f).exists()]
    if missing:
        raise KnurlError(f"lab {name} is incomplete: missing {', '.join(missing)}")
    cells = read_plan(path / "pins.toml")
    plan = tomllib.loads((path / "pins.toml").read_text())
    variant, mid, amplitude = _electrical(path / "pins.toml", plan)
    library = plan.get("library", True)
    if not isinstance(library, bool):
        raise KnurlError(f"{path / 'pins.toml'}: library must be true or false, not {library!r}")
    return Lab(name, path, _title(path / "LAB.md"), cells, plan.get("energy_cell"),
               plan.get("restoring_peer"), variant=variant, mid=mid, amplitude=amplitude, library=library)


def _electrical(path: Path, plan: dict) -> tuple:
    """pins.toml's `variant` and [drive] levels, checked: mid +- amplitude must stay inside
    0 .. the family's nominal (tt) supply (the lv labs' 0.6 +- 0.5 V already reaches past the
    ss supply, 1.08 V, so the nominal one is the bound every lab meets)."""
    variant = plan.get("variant", "lv")
    if variant not in devices.FAMILIES:
        raise KnurlError(f"{path}: variant {variant!r} is not one of {', '.join(devices.FAMILIES)}")
    drive = plan.get("drive", {})
    if not isinstance(drive, dict) or set(drive) - {"mid", "amplitude"}:
        raise KnurlError(f"{path}: [drive] takes only mid and amplitude (volts)")
    fam = devices.family(variant)
    levels = []
    for key in ("mid", "amplitude"):
        v = drive.get(key)
        if v is not None and (type(v) not in (int, float) or v <= 0):
            raise KnurlError(f"{path}: [drive] {key} must be a positive number of volts, not {v!r}")
        levels.append(None if v is None else float(v))
    mid = fam.mid if levels[0] is None else levels[0]
    amp = fam.amplitude if levels[1] is None else levels[1]
    nominal = fam.corner("tt")[1]
    if mid - amp < 0 or mid + amp > nominal:
        raise KnurlError(f"{path}: [drive] {mid} +- {amp} V leaves 0 .. {nominal} V (the {variant} supply at tt)")
    return variant, levels[0], levels[1]


def _title(lab_md: Path) -> str:
    for line in lab_md.read_text().splitlines():
        if line.startswith("# "):
            return line[2:].strip()
    return lab_md.parent.name


def read_plan(path: Path) -> list:
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise KnurlError(f"{path}: not a valid pin plan ({exc})") from None
    cells = []
    for c in data.get("cell", []):
        pins = [_plan_pin(path, c.get("name"), p) for p in c.get("pin", [])]
        _check_phases(path, c.get("name"), pins)
        cells.append(PlanCell(c["name"], c["kind"], int(c["sites"]), pins))
    if not cells:
        raise KnurlError(f"{path}: the pin plan names no cell")
    return cells


PIN_KEYS = set(PlanPin.__dataclass_fields__)
ROLES = ("data", "command", "clock")


def _plan_pin(path: Path, cell: str, entry: dict) -> PlanPin:
    unknown = sorted(set(entry) - PIN_KEYS)
    if unknown:
        raise KnurlError(f"{path}: cell {cell}, pin {entry.get('name')}: unknown key(s) {', '.join(unknown)}")
    pin = PlanPin(**entry)
    if pin.role not in ROLES:
        raise KnurlError(f"{path}: cell {cell}, pin {pin.name}: role {pin.role!r} is not one of {', '.join(ROLES)}")
    if pin.phase is not None and (type(pin.phase) is not int or pin.phase < 0):
        raise KnurlError(f"{path}: cell {cell}, pin {pin.name}: phase must be a whole number >= 0, not {pin.phase!r}")
    if pin.role == "clock" and (pin.dir != "input" or not pin.pair):
        raise KnurlError(f"{path}: cell {cell}, pin {pin.name}: a clock is an input pair (dir = \"input\", pair = ...)")
    return pin


def _check_phases(path: Path, cell: str, pins: list) -> None:
    """A pair moves as one: its complement line may repeat its phase but not differ; an output
    is valid after something has moved, so its phase is at least 1."""
    by_name = {p.name: p for p in pins}
    for p in pins:
        if not p.pair:
            continue
        comp = by_name.get(p.pair)
        if comp is not None and comp.phase is not None and comp.phase != phase_of(p):
            raise KnurlError(f"{path}: cell {cell}: {p.name} has phase {phase_of(p)} but its complement "
                             f"{comp.name} has phase {comp.phase}")
        if p.dir == "output" and phase_of(p) < 1:
            raise KnurlError(f"{path}: cell {cell}, output {p.name}: phase {phase_of(p)}; an output's phase is >= 1")
