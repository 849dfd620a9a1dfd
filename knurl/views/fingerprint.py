"""What a cell's Liberty numbers were made from, as one hash: the geometry of the layout it is
characterised in (the cell between two tap cells, flattened: the drawing, the taps and how they
are put together), its lab's pin plan, schematic and model, the code that extracts and
simulates it, the kit's models and extraction rules and the tool versions.

The views carry it per cell; a landing whose cells or method changed since the views were
characterised is told which cells are stale (a full characterisation is up to two hours of CPU, too
slow to repeat on every landing; see docs/views.md)."""
from __future__ import annotations

import ast
import functools
import hashlib
import json

import tomllib
from pathlib import Path

from .. import pdk, tools
from ..assemble import read_gds

KNURL = Path(__file__).resolve().parent.parent        # the package
# the modules whose code decides the numbers (the Liberty writer's format is checked by the
# structure comparison instead, so editing it does not stale the views)
METHOD_MODULES = ("views/characterize.py", "signoff/extract.py", "ngspice.py", "magic.py")
LAB_FILES = ("schematic.spice", "model.v")      # whole; of pins.toml only the cell's own plan


def geometry(gds: Path, cell: str) -> str:
    """Every shape of the cell, flattened, per layer/datatype, sorted: the same drawing gives the
    same text whatever the GDS header (Magic writes dates into it)."""
    layout = read_gds(gds)
    top = layout.cell(cell)
    lines = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        shapes = sorted(str(it.shape().polygon.transformed(it.trans())) if not it.shape().is_text()
                        else f"text {it.shape().text.transformed(it.trans())}"
                        for it in top.begin_shapes_rec(li))
        if shapes:
            lines.append(f"{info.layer}/{info.datatype}: " + "; ".join(shapes))
    return "\n".join(sorted(lines))


def _code(path: Path) -> str:
    """A module's code without its comments and docstrings: rewording them stales nothing."""
    tree = ast.parse(path.read_text())
    for node in ast.walk(tree):
        body = getattr(node, "body", None)
        if isinstance(body, list) and body and isinstance(body[0], ast.Expr) \
                and isinstance(getattr(body[0], "value", None), ast.Constant) and isinstance(body[0].value.value, str):
            node.body = body[1:] or [ast.Pass()]
    return ast.dump(tree)


def _version(cmd: list) -> str:
    try:
        out = tools.run(cmd, cmd[0], "version", capture_output=True, text=True)
    except OSError:
        return f"{cmd[0]}: not run"
    lines = [l for l in (out.stdout + out.stderr).splitlines() if any(c.isdigit() for c in l)]
    return f"{cmd[0]}: " + (lines[0].strip() if lines else "")


@functools.lru_cache(maxsize=None)
def method() -> str:
    """The code, the kit files and the tools that turn a drawing into numbers."""
    h = hashlib.sha256()
    for name in METHOD_MODULES:
        h.update(f"{name}\n{_code(KNURL / name)}\n".encode())
    kit = pdk.kit()
    ng = kit / "libs.tech/ngspice"
    kit_files = (sorted((ng / "models").glob("*")) + sorted((ng / "osdi").glob("*")) + [ng / ".spiceinit"]
                 + [pdk.magicrc(), kit / "libs.tech/magic/ihp-sg13g2.tech"])
    for f in kit_files:
        if f.is_file():
            h.update(f.name.encode() + b"\n" + f.read_bytes())
    for cmd in (["ngspice", "-v"], ["magic", "--version"]):
        h.update(_version(cmd).encode() + b"\n")
    return h.hexdigest()


def cell(context_gds: Path, top: str, lab_dir: Path, name: str) -> str:
    """The fingerprint of one cell's characterisation, 16 hex digits: context_gds is the flat
    tap | cell | tap layout the numbers are simulated on (gates.contexts()['flat']); of the lab's
    pins.toml only the [[cell]] entry `name` counts (its comments and the lab's other keys, such
    as the energy bench's, do not change a number)."""
    h = hashlib.sha256(method().encode())
    h.update(geometry(context_gds, top).encode())
    for f in LAB_FILES:
        h.update(f.encode() + b"\n" + (Path(lab_dir) / f).read_bytes())
    plans = tomllib.loads((Path(lab_dir) / "pins.toml").read_text()).get("cell", [])
    plan = next((c for c in plans if c.get("name") == name), None)
    h.update(b"pins.toml\n" + json.dumps(plan, sort_keys=True).encode())
    return h.hexdigest()[:16]
