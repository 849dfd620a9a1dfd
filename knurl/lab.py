"""A lab is a folder under labs/: LAB.md, pins.toml (the pin plan), schematic.spice,
model.v, reference.py (the reference layout source) and stub.py (the student's start)."""
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import KnurlError

LABS_DIR = Path(__file__).resolve().parent.parent / "labs"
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
    role: str = "data"        # data | command (a pass-gate control, set before the data moves)


@dataclass
class PlanCell:
    name: str
    kind: str                 # dual-line | tap | fill | restoring
    sites: int
    pins: list = field(default_factory=list)

    def commands(self) -> set:
        return {p.name for p in self.pins if p.role == "command"}

    def pairs(self, direction: str) -> list:
        return [(p.name, p.pair) for p in self.pins if p.dir == direction and p.pair]


@dataclass
class Lab:
    name: str                 # e.g. 03-feynman
    path: Path
    title: str
    cells: list
    energy_cell: str | None = None   # the cell `knurl energy` measures (pins.toml top-level key)

    @property
    def number(self) -> str:
        return self.name.split("-", 1)[0]

    def file(self, name: str) -> Path:
        return self.path / name


def all_labs() -> list:
    return [load(p.name) for p in sorted(LABS_DIR.iterdir()) if (p / "pins.toml").exists()]


def load(name: str) -> Lab:
    path = LABS_DIR / name
    if not (path / "pins.toml").exists():
        known = ", ".join(p.name for p in sorted(LABS_DIR.iterdir()) if (p / "pins.toml").exists())
        raise KnurlError(f"unknown lab {name!r} (labs: {known})")
    missing = [f for f in LAB_FILES if not (path / f).exists()]
    if missing:
        raise KnurlError(f"lab {name} is incomplete: missing {', '.join(missing)}")
    plan = tomllib.loads((path / "pins.toml").read_text()) if (path / "pins.toml").exists() else {}
    return Lab(name, path, _title(path / "LAB.md"), read_plan(path / "pins.toml"), plan.get("energy_cell"))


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
        pins = [PlanPin(**p) for p in c.get("pin", [])]
        cells.append(PlanCell(c["name"], c["kind"], int(c["sites"]), pins))
    if not cells:
        raise KnurlError(f"{path}: the pin plan names no cell")
    return cells
