"""The damage suite: damaged copies of every built cell, each of which a named gate must catch.

Damages are made by code from the Cell each lab's reference build() returns, so a new lab's
cells are damaged without a new test. Each kind applies where it makes sense (a cell with no
device has no contact to remove) and names the gates that must catch it:

    spacing             a Metal1 box widened to 0.10 um from its nearest neighbour  DRC (M1.b, at the damage)
    lone_contact        the only contact of a diffusion or gate node removed        LVS or SIM
    complement_contact  the same, on a node of a complement line (lab fault)        LVS or SIM
    inputs_swapped      two inputs the model is asymmetric in, labels exchanged     LVS and SIM
    control_swapped     the command pair exchanged with a data pair (lab fault)     LVS and SIM
    net_cut             a wire cut so a net falls apart into two parts with devices LVS and SIM
    w_over, w_under     one device's W in the schematic just past the kit's netgen LVS
    l_over, l_under       setup's tolerance (x1.011 / x0.989 at its 1 %); same for L
    ports_swapped       two inputs exchanged in the schematic's .subckt line        LVS

The last five damage the lab's schematic.spice (a copy), not the layout: the layout is the
reference's, so LVS alone can see them.

A damage only counts as caught if the undamaged reference passes the same gate (run alongside),
and a DRC catch only if a Metal1 spacing marker lies at the damage. Cases written with their
labs (tests/cases/fredkin_*.py, peres_*.py) and the LEF / Liberty damages (tests/cases/views_damage.py, run
through knurl/views/lef.py's and knurl/views/library.py's checks) join the table when they exist. By default
a representative subset runs (representative(); docs/guards.md), --every-cell the whole grid.
"""
import argparse
import copy
import dataclasses
import importlib
import importlib.util
import itertools
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import cores, lab as labs, tools, verilog
from ..assemble import Assembly, outline, read_gds
from ..build import build_cells, load_source
from ..draw import NMOS, NMOS_HV, PMOS, PMOS_HV
from ..errors import KnurlError
from ..paths import ROOT
from ..tools import ToolHang
from ..signoff import gates, lvs
from ..signoff.drc import DrcResult, run_drc
from ..signoff.taps import tap_gds

CASES = ROOT / "tests" / "cases"
SPACING = 0.10            # um: what the spacing damage leaves (Metal1 needs 0.18)
M1_SPACE_RULE = "M1.b"
CUT = 0.24                # um: gap a net cut leaves (wider than any spacing rule, so it stays DRC clean)
MIN_CUT_RUN = 0.60        # um: a wire box this long can be cut in its middle
DEVICES = (NMOS, PMOS, NMOS_HV, PMOS_HV)   # device diffusion of both frame variants


def um(v: float) -> int:
    return int(round(v * 1000))


def dbox(b) -> db.Box:
    return db.Box(um(b.x0), um(b.y0), um(b.x1), um(b.y1))


def region(boxes) -> db.Region:
    r = db.Region()
    for b in boxes:
        r.insert(dbox(b))
    return r


def metal(cell, layer: str) -> db.Region:
    """A metal as Magic writes it: its contact types carry their metals (ndc/pdc/pc hold
    Metal1, via1 holds Metal1 and Metal2), so a contact or via is metal even where no metal
    box was drawn over it."""
    carriers = {"Metal1": ("Metal1", "Cont", "Via1"), "Metal2": ("Metal2", "Via1")}[layer]
    return region([b for b in cell.boxes if b.layer in carriers])


# -- connectivity of a drawn Cell (no tools: its boxes, merged per layer) ------------------------
GRID = 2000               # dbu (2 um): the bucket size of Nets' node index


def _buckets(box: db.Box):
    for gx in range(box.left // GRID, box.right // GRID + 1):
        for gy in range(box.bottom // GRID, box.top // GRID + 1):
            yield gx, gy


class Nets:
    """Conductors (diffusion pieces between gates, GatPoly, Metal1, Metal2) joined by Cont and Via1.
    Terminals are the diffusion pieces of devices and the gates; a net with none is a stub."""

    def __init__(self, cell):
        self.cell = cell
        by = lambda layer, ons=None: [b for b in cell.boxes if b.layer == layer and (ons is None or b.on in ons)]
        poly = region(by("GatPoly")).merged()
        dev = region(by("Activ", DEVICES)).merged()
        tie = region([b for b in by("Activ") if b.on not in DEVICES]).merged()
        self.gates = dev & poly
        self.nodes = []                     # (layer, polygon region, is_terminal)
        for p in (dev - poly).each():
            self.nodes.append(("diff", db.Region(p), True))
        for p in tie.each():
            self.nodes.append(("diff", db.Region(p), False))
        for p in poly.each():
            r = db.Region(p)
            self.nodes.append(("GatPoly", r, not (r & self.gates).is_empty()))
        for layer in ("Metal1", "Metal2"):
            for p in metal(cell, layer).merged().each():
                self.nodes.append((layer, db.Region(p), False))
        self.parent = list(range(len(self.nodes)))
        # each node's bounding box in a grid of GRID buckets: a contact is tested against the
        # nodes of its own buckets, not every node (net_cut builds a Nets per candidate cut, and
        # lab 11's 4000-box adder took 12 minutes of CPU with the test against every node)
        self._bbox = [r.bbox() for _, r, _ in self.nodes]
        self._grid = {}
        for i, bb in enumerate(self._bbox):
            for key in _buckets(bb):
                self._grid.setdefault(key, []).append(i)
        for b in by("Cont"):
            self._join(dbox(b), ("diff", "GatPoly"), ("Metal1",))
        for b in by("Via1"):
            self._join(dbox(b), ("Metal1",), ("Metal2",))

    def touching(self, box: db.Box, layers) -> list:
        """The nodes on `layers` that share area with `box`, in node order."""
        probe = db.Region(box)
        near = sorted({i for key in _buckets(box) for i in self._grid.get(key, ())})
        return [i for i in near if self.nodes[i][0] in layers and self._bbox[i].overlaps(box)
                and not (self.nodes[i][1] & probe).is_empty()]

    def _join(self, box, below, above):
        ids = self.touching(box, below) + self.touching(box, above)
        for i in ids[1:]:
            self.parent[self.root(i)] = self.root(ids[0])

    def root(self, i: int) -> int:
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def terminal_nets(self) -> int:
        return len({self.root(i) for i, (_, _, term) in enumerate(self.nodes) if term})

    def net_of_pin(self, name: str) -> set:
        roots = set()
        for p in self.cell.pins:
            if p.name == name:
                roots |= {self.root(i) for i in self.touching(dbox(p), (p.layer,))}
        return roots


# -- the damages ---------------------------------------------------------------------------------
@dataclass
class Damage:
    kind: str
    cell: str
    what: str
    damaged: object          # a knurl.draw.Cell
    gates: tuple             # gates run on it
    need: str                # "all": every gate must fail; "any": at least one
    marker: db.Box | None = None   # DRC: where the marker must be (cell coordinates, dbu)
    schematic: str | None = None   # a damaged copy of the lab's schematic.spice (the layout is the reference's)


KINDS = {
    "spacing": (("DRC",), "all"),
    "lone_contact": (("LVS", "SIM"), "any"),
    "complement_contact": (("LVS", "SIM"), "any"),
    "inputs_swapped": (("LVS", "SIM"), "all"),
    "control_swapped": (("LVS", "SIM"), "all"),
    "net_cut": (("LVS", "SIM"), "all"),
    "w_over": (("LVS",), "all"),
    "w_under": (("LVS",), "all"),
    "l_over": (("LVS",), "all"),
    "l_under": (("LVS",), "all"),
    "ports_swapped": (("LVS",), "all"),
}
SCHEMATIC_KINDS = ("w_over", "w_under", "l_over", "l_under", "ports_swapped")


def _damage(kind, cell, what, damaged, marker=None, schematic=None) -> Damage:
    run, need = KINDS[kind]
    if run == ("DRC",):
        # a context places the cell by name beside the tap cells: a damaged knurl_tap under its
        # own name would be swapped for the good one, so DRC-only damages carry a new name
        damaged.name = f"{cell.name}_damaged"
    return Damage(kind, cell.name, what, damaged, run, need, marker, schematic)


def spacing(lab, plan, cell) -> list:
    """Widen the Metal1 box nearest to another Metal1 shape (not its own) until SPACING is left."""
    boxes = [b for b in cell.boxes if b.layer == "Metal1"]
    merged = [db.Region(p) for p in metal(cell, "Metal1").merged().each()]
    owner = [next(i for i, p in enumerate(merged) if not (p & db.Region(dbox(b))).is_empty()) for b in boxes]
    dboxes = [dbox(b) for b in boxes]
    best = None
    for (ia, a), (ib, b) in itertools.permutations(enumerate(boxes), 2):
        if owner[ia] == owner[ib]:
            continue
        A, B = dboxes[ia], dboxes[ib]
        if B.left - A.right > um(SPACING) and min(A.top, B.top) - max(A.bottom, B.bottom) >= um(0.16):
            gap = B.left - A.right          # b right of a: widen a to the right
            lo, hi = max(A.bottom, B.bottom), min(A.top, B.top)
            strip = db.Box(A.right, lo, B.left - um(SPACING), hi)
            marker = db.Box(A.right, lo, B.left, hi)
        elif B.bottom - A.top > um(SPACING) and min(A.right, B.right) - max(A.left, B.left) >= um(0.16):
            gap = B.bottom - A.top          # b above a: widen a upwards
            lo, hi = max(A.left, B.left), min(A.right, B.right)
            strip = db.Box(lo, A.top, hi, B.bottom - um(SPACING))
            marker = db.Box(lo, A.top, hi, B.bottom)
        else:
            continue
        if best is not None and gap >= best[0]:
            continue
        others = db.Region()
        for k, p in enumerate(merged):
            if k != owner[ia]:
                others += p
        if not (others & db.Region(strip)).is_empty():
            continue                        # it would short a third shape, not just come close
        best = (gap, strip, marker, b)
    if best is None:
        return []
    gap, strip, marker, b = best
    damaged = copy.deepcopy(cell)
    damaged.rect("Metal1", strip.left / 1000, strip.bottom / 1000, strip.right / 1000, strip.top / 1000)
    what = (f"Metal1 widened by {(gap - um(SPACING)) / 1000:.2f} um to {SPACING:.2f} um from the Metal1 at "
            f"({b.x0}, {b.y0})")
    return [_damage("spacing", cell, what, damaged, marker)]


def _lone_contacts(cell) -> list:
    """(contact box, net root, Nets) of every contact that is the only one on its node, a node of
    a device: a gate, or a diffusion piece beside one (a tied dummy piece that carries a strip's
    pSD to the edge, as knurl_xor2_1's, is no device's: without its contact nothing changes)."""
    nets = Nets(cell)
    conts = [b for b in cell.boxes if b.layer == "Cont" and b.on in DEVICES + ("GatPoly",)]
    per_node = {}
    for b in conts:
        for i in nets.touching(dbox(b), ("diff", "GatPoly")):
            per_node.setdefault(i, []).append(b)
    out = []
    for i, found in per_node.items():
        layer, node, terminal = nets.nodes[i]
        if layer == "diff" and node.interacting(nets.gates).is_empty():
            continue
        if len(found) == 1 and terminal:
            out.append((found[0], nets.root(i), nets))
    return out


def _without(cell, box):
    damaged = copy.deepcopy(cell)
    damaged.boxes = [b for b in damaged.boxes if not (b.layer == box.layer and dbox(b) == dbox(box))]
    return damaged


def _net_name(nets, root, plan) -> str:
    names = [p.name for p in plan.pins if root in nets.net_of_pin(p.name)]
    return "/".join(names) or "an inner node"


def complements(plan) -> set:
    return {comp for d in ("input", "output") for _, comp in plan.pairs(d)}


def lone_contact(lab, plan, cell, on_complement=False) -> list:
    comp = complements(plan)
    for box, root, nets in _lone_contacts(cell):
        net = _net_name(nets, root, plan)
        if (set(net.split("/")) & comp) if on_complement else not (set(net.split("/")) & comp):
            kind = "complement_contact" if on_complement else "lone_contact"
            where = "GatPoly" if box.on == "GatPoly" else f"{box.on} diffusion"
            return [_damage(kind, cell, f"the only contact of a {where} node of {net} at ({box.x0}, {box.y0}) removed",
                            _without(cell, box))]
    return []


def complement_contact(lab, plan, cell) -> list:
    return lone_contact(lab, plan, cell, on_complement=True)


def _inputs(plan) -> list:
    """Logical inputs: (true line, complement line or None), command pairs first; a power clock
    is no logic input (it is driven to its 1 on every pulse), so it is never swapped."""
    if plan.kind == "dual-line":
        pairs = plan.logic_pairs("input")
        return sorted(pairs, key=lambda p: p[0] not in plan.commands())
    return [(p.name, None) for p in plan.pins if p.dir == "input"]


def _outputs(plan) -> list:
    if plan.kind == "dual-line":
        return [t for t, _ in plan.pairs("output")]
    return [p.name for p in plan.pins if p.dir == "output"]


def _swapped(cell, a, b):
    damaged = copy.deepcopy(cell)
    swap = {a[0]: b[0], b[0]: a[0]}
    if a[1] and b[1]:
        swap.update({a[1]: b[1], b[1]: a[1]})
    for pin in damaged.pins:
        pin.name = swap.get(pin.name, pin.name)
    return damaged


def swap_pins(cell, a: tuple, b: tuple):
    """The cell with input a's labels on input b's shapes and the other way round ((true, complement))."""
    return _swapped(cell, a, b)


def asymmetric(lab, plan, a: str, b: str, work: Path) -> bool:
    """Does exchanging inputs a and b change the model's outputs? (Icarus runs the model.)"""
    ins = [t for t, _ in _inputs(plan)]
    table = verilog.cell_table(lab.file("model.v"), plan, work, _outputs(plan))
    rows = {tuple(r[i] for i in ins): r for r in table}
    for key, row in rows.items():
        values = dict(zip(ins, key))
        values[a], values[b] = values[b], values[a]
        other = rows[tuple(values[i] for i in ins)]
        if any(row[o] != other[o] for o in _outputs(plan)):
            return True
    return False


def inputs_swapped(lab, plan, cell, work: Path) -> list:
    """Two inputs the model is asymmetric in. A command pair against a data pair is
    control_swapped's damage, so with a command pair only data pairs are tried here."""
    cmds = plan.commands()
    for a, b in itertools.combinations([p for p in _inputs(plan) if p[0] not in cmds], 2):
        if asymmetric(lab, plan, a[0], b[0], work / "model"):
            names = "/".join(x for x in a if x), "/".join(x for x in b if x)
            return [_damage("inputs_swapped", cell, f"inputs {names[0]} and {names[1]} exchanged (the model is asymmetric in them)",
                            _swapped(cell, a, b))]
    return []


def control_swapped(lab, plan, cell) -> list:
    """The command pair (a pass gate's control) exchanged with the first data pair."""
    if plan.kind != "dual-line":
        return []
    ins = _inputs(plan)
    cmds = [p for p in ins if p[0] in plan.commands()]
    data = [p for p in ins if p[0] not in plan.commands()]
    if not cmds or not data:
        return []
    a, b = cmds[0], data[0]
    return [_damage("control_swapped", cell, f"control {a[0]}/{a[1]} and target {b[0]}/{b[1]} exchanged",
                    _swapped(cell, a, b))]


def net_cut(lab, plan, cell) -> list:
    """Cut a GatPoly or Metal1 wire across its middle so its net splits into two parts that each
    hold a device terminal; a net no pin names (an inner node) is cut first if there is one."""
    nets = Nets(cell)
    before = nets.terminal_nets()
    pin_boxes = {(p.layer, dbox(p)) for p in cell.pins}
    active = region([b for b in cell.boxes if b.layer == "Activ"])
    cuts = region([b for b in cell.boxes if b.layer in ("Cont", "Via1")])
    found = []
    for k, b in enumerate(cell.boxes):
        if b.layer not in ("GatPoly", "Metal1") or (b.layer, dbox(b)) in pin_boxes:
            continue
        B = dbox(b)
        horizontal = B.width() >= B.height()
        run = B.width() if horizontal else B.height()
        if run < um(MIN_CUT_RUN):
            continue
        mid = (B.left + B.right) // 2 if horizontal else (B.bottom + B.top) // 2
        h = um(CUT) // 2
        slab = db.Box(mid - h, B.bottom, mid + h, B.top) if horizontal else db.Box(B.left, mid - h, B.right, mid + h)
        if b.layer == "GatPoly" and not (active & db.Region(slab)).is_empty():
            continue                          # that would change a gate, not cut a wire
        if not (cuts & db.Region(slab)).is_empty():
            continue                          # Magic keeps the metal of a contact or via
        # the slab is cleared of every box of that layer crossing it (a box drawn over it would bridge);
        # the trial shares the cell's other boxes (Nets only reads them), the damage gets its own copy
        keep = []
        for other in cell.boxes:
            if other.layer == b.layer and dbox(other).overlaps(slab):
                for piece in (db.Region(dbox(other)) - db.Region(slab)).each():
                    bb = piece.bbox()
                    keep.append(type(other)(other.layer, other.on, bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000))
            else:
                keep.append(other)
        trial = copy.copy(cell)
        trial.boxes = keep
        if Nets(trial).terminal_nets() <= before:
            continue                          # the net is still whole (another path), or a stub fell off
        root = nets.root(nets.touching(B, (b.layer,))[0])
        net = _net_name(nets, root, plan)
        found.append((net != "an inner node", k, keep, f"{b.layer} of {net} cut at ({mid / 1000 if horizontal else b.x0}, "
                                                          f"{b.y0 if horizontal else mid / 1000})"))
        if net == "an inner node":
            break                             # the first inner node's cut: no later box can come first
    if not found:
        return []
    _, _, keep, what = min(found, key=lambda f: f[:2])
    damaged = copy.deepcopy(cell)
    damaged.boxes = copy.deepcopy(keep)
    return [_damage("net_cut", cell, what, damaged)]


# -- schematic damages: a copy of the lab's schematic.spice, the layout the reference's ----------
# past the kit's tolerance by a tenth of a percent of the value: at its 1 % a W or L x1.011 and x0.989
SIZE_STEP = 0.001
SPICE_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _spice_lines(text: str) -> list:
    """The schematic's lines with continuation lines (+) joined to the line they continue."""
    return re.sub(r"\n\+", " ", text).split("\n")


def _blocks(lines: list) -> dict:
    """subcircuit name -> (index of its .subckt line, index of its .ends line)."""
    out, start = {}, None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            start = (words[1], i)
        elif words and words[0].lower() == ".ends" and start:
            out[start[0]] = (start[1], i)
            start = None
    return out


def _mos(line: str) -> list | None:
    """The words of a MOS device line (name d g s b model params), else None."""
    words = line.split()
    if len(words) >= 6 and words[0][:1].upper() in "XM" and words[5] in lvs.MOS_MODELS:
        return words
    return None


def _target_devices(lines: list, cell: str) -> list:
    """Line indices of one device of `cell` and the devices in parallel with it (netgen merges
    them, adding W, so the damage scales them together): the first device of the cell's own
    subcircuit; a cell of subcircuits only (lab 11's adder) takes the first device of the first
    subcircuit it instantiates once, so the damage is one device of the flattened cell."""
    blocks = _blocks(lines)
    if cell not in blocks:
        return []
    a, b = blocks[cell]
    devices = [i for i in range(a + 1, b) if _mos(lines[i])]
    if not devices:
        uses = [l.split()[-1] for l in lines[a + 1:b] if l.split() and l.split()[0][:1].upper() == "X"]
        once = [u for u in dict.fromkeys(uses) if uses.count(u) == 1 and u in blocks]
        for sub in once:
            a, b = blocks[sub]
            devices = [i for i in range(a + 1, b) if _mos(lines[i])]
            if devices:
                break
    if not devices:
        return []
    first = _mos(lines[devices[0]])
    key = lambda w: (w[5], w[2], w[4], frozenset((w[1], w[3])))
    return [i for i in devices if key(_mos(lines[i])) == key(first)]


def _owner(lines: list, i: int) -> str:
    """The subcircuit whose block holds line i."""
    return next(name for name, (a, b) in _blocks(lines).items() if a < i < b)


def _scaled(words: list, param: str, factor: float) -> tuple:
    """(words with `param`= multiplied by factor, old value text, new value text)."""
    out = list(words)
    for k, w in enumerate(words):
        if w.lower().startswith(param + "="):
            m = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)", w.split("=", 1)[1])
            if not m or m[2].lower() not in SPICE_SCALE:
                raise KnurlError(f"{words[0]}: cannot read {w}")
            metres = float(m[1]) * SPICE_SCALE[m[2].lower()] * factor
            new = f"{metres * 1e6:.6g}u"
            out[k] = f"{w.split('=', 1)[0]}={new}"
            return out, w.split("=", 1)[1], new
    raise KnurlError(f"{words[0]} has no {param}=")


def device_size(lab, plan, cell, param: str, sign: int) -> list:
    """One device's W or L (with the devices in parallel with it) just past the tolerance the
    kit's netgen setup gives its model, over (sign +1) or under (-1)."""
    text = lab.file("schematic.spice").read_text()
    lines = _spice_lines(text)
    group = _target_devices(lines, plan.name)
    if not group:
        return []
    first = _mos(lines[group[0]])
    tol = lvs.mos_tolerance(first[5])[param]
    factor = 1 + sign * (tol + SIZE_STEP)
    for i in group:
        lines[i] = " ".join(_scaled(_mos(lines[i]), param, factor)[0])
    _, old, new = _scaled(first, param, factor)
    names = "+".join(_mos(l)[0] for l in (lines[i] for i in group))
    kind = f"{param}_{'over' if sign > 0 else 'under'}"
    owner = _owner(lines, group[0])
    where = "" if owner == plan.name else f" of {owner}"
    what = (f"schematic: {names}{where} ({first[5]}) {param.upper()} {old} -> {new} (x{factor:.3f}; the kit's "
            f"netgen setup allows {tol:.0%})")
    return [_damage(kind, cell, what, cell, schematic="\n".join(lines))]


def ports_swapped(lab, plan, cell) -> list:
    """The first two inputs (true lines) exchanged in the cell's .subckt line; its devices and
    every netlist that instantiates it by position unchanged."""
    text = lab.file("schematic.spice").read_text()
    lines = _spice_lines(text)
    blocks = _blocks(lines)
    ins = [t for t, _ in _inputs(plan)]
    if plan.name not in blocks or len(ins) < 2:
        return []
    a, b = ins[:2]
    i = blocks[plan.name][0]
    words = lines[i].split()
    if a not in words[2:] or b not in words[2:]:
        return []
    ka, kb = words.index(a), words.index(b)
    words[ka], words[kb] = b, a
    lines[i] = " ".join(words)
    return [_damage("ports_swapped", cell, f"schematic: ports {a} and {b} exchanged in .subckt {plan.name}",
                    cell, schematic="\n".join(lines))]


def schematic_damages(lab, plan, cell) -> list:
    if plan.kind not in ("dual-line", "restoring"):
        return []
    out = []
    for param in ("w", "l"):
        for sign in (1, -1):
            out += device_size(lab, plan, cell, param, sign)
    return out + ports_swapped(lab, plan, cell)


def lab_with_schematic(lab, schematic: str, folder: Path):
    """A copy of the lab's folder with `schematic` as its schematic.spice, as the Lab to check."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(lab.path, folder, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "schematic.spice").write_text(schematic)
    return dataclasses.replace(lab, path=folder)


def generate(lab, plan, cell, work: Path) -> list:
    """Every damage that makes sense for this cell."""
    out = spacing(lab, plan, cell)
    if plan.kind in ("tap", "fill"):
        return out                            # no device: nothing to disconnect or swap
    out += lone_contact(lab, plan, cell) + complement_contact(lab, plan, cell)
    out += inputs_swapped(lab, plan, cell, work) + control_swapped(lab, plan, cell) + net_cut(lab, plan, cell)
    return out + schematic_damages(lab, plan, cell)


# -- running the gates ------------------------------------------------------------------------------
@dataclass
class Outcome:
    damage: Damage
    failed: dict = field(default_factory=dict)     # gate -> detail, for the gates that failed
    passed: dict = field(default_factory=dict)
    note: str = ""
    caught: bool = False
    seconds: float = 0.0
    # False where the undamaged reference already fails a gate the damage names: the damage
    # proves nothing there (that shortfall is a finding of the lab's own tests), so it is
    # shown but not counted; every kind must still be caught on a cell where it applies.
    applicable: bool = True

    def cell_text(self) -> str:
        if not self.applicable:
            return "n/a(ref)"
        if self.caught:
            return "+".join(self.failed) if self.damage.need == "all" else "+".join(g for g in self.damage.gates if g in self.failed)
        return "MISSED"


def contexts(lab, cell, work: Path, tap: Path) -> dict:
    """The cell built and placed as `knurl check` places it (gates.contexts)."""
    gds = build_cells([cell], work / "gds")[cell.name]
    return gates.contexts(cell.name, gds, tap, work, variant=lab.variant)


def drc_item(name: str, drc: DrcResult) -> gates.Item:
    return gates.Item(name, "DRC", drc.clean, f"kit DRC between tap cells: {drc.summary()}")


def run_gates(lab, plan, cell, gates_to_run, work: Path, tap: Path, need: str = "all", ctx: dict | None = None) -> tuple[dict, object]:
    """Build the cell and run the named gates as `knurl check` does; return gate -> Item.
    ctx: the cell's contexts, already built (a schematic damage checks the reference's layout).
    need "any": a damage that LVS already caught needs no simulation (its verdict cannot
    change). LVS stops at its first term that fails, a damaged cell's SIM at the first corner
    that fails (gates.lvs_item, gates.sim_item): the suite needs verdicts, not counts."""
    name = cell.name
    if ctx is None:
        ctx = contexts(lab, cell, work, tap)
    items, drc = {}, None
    if "DRC" in gates_to_run:
        drc = run_drc(ctx["ctx"], f"ctx_{name}", work / "drc")
        items["DRC"] = drc_item(name, drc)
    if "LVS" in gates_to_run:
        (work / "lvs").mkdir(parents=True, exist_ok=True)
        items["LVS"] = gates._guard(name, "LVS", lambda: gates.lvs_item(lab, plan, ctx, work / "lvs",
                                                                       first_failure=True)[0])
    if "SIM" in gates_to_run and not (need == "any" and "LVS" in items and not items["LVS"].ok):
        items["SIM"] = gates._guard(name, "SIM", lambda: gates.sim_item(lab, plan, ctx["flat"], work / "pex",
                                                                       first_failure=True))
    return items, drc


# The DRC-only damages' contexts go through one kit DRC run, each BATCH_DY below the one before
# (a context is 8 um tall: 52 um apart, further than any rule reaches; LU.a, the widest, is
# 20 um), and every marker goes back to its own context by where it lies: one start of the kit's
# decks for all of them, not one a damage (a start is most of a small context's 15 s).
BATCH_DY = 60.0


def drc_batch(entries: list, work: Path) -> list:
    """DrcResult per (context GDS, its top cell) entry, from one kit DRC run on all of them."""
    both = Assembly("drc_damages")
    for k, (gds, top) in enumerate(entries):
        both.instance(both.cell(gds, top), 0.0, -k * BATCH_DY, "R0", size=(0.0, 0.0))
    result = run_drc(both.write(work / "drc_damages.gds", flatten=True), "drc_damages", work / "drc")
    found = [[] for _ in entries]
    for v in result.violations:
        k = min(max(round(-v.y / BATCH_DY), 0), len(entries) - 1)
        found[k].append(v.moved(k * BATCH_DY))
    return [DrcResult(vs, result.report) for vs in found]


def judge(d: Damage, items: dict, drc, baseline: dict, tap_width: float) -> Outcome:
    out = Outcome(d)
    for g, item in items.items():
        (out.passed if item.ok else out.failed)[g] = item.detail
    broken = [g for g in d.gates if g in baseline and not baseline[g].ok]
    if broken:
        out.note = f"the undamaged reference already fails {'+'.join(broken)}: proves nothing, not counted"
        out.applicable = False
        return out
    if d.kind == "spacing" and "DRC" in out.failed:
        # KLayout reports a marker in the cell it lies in (ours) or, if it spans cells, in the
        # context (ours placed after one tap cell): the damage box in either frame
        box = d.marker.enlarged(um(0.05), um(0.05))
        frames = (box, box.moved(um(tap_width), 0))
        hits = [v for v in drc.violations if v.rule == M1_SPACE_RULE and any(_inside(v.where, b) for b in frames)]
        if not hits:
            out.note = f"DRC failed but no {M1_SPACE_RULE} marker at the damage"
            out.failed.pop("DRC")
    fails = [g for g in d.gates if g in out.failed]
    out.caught = bool(fails) and (d.need == "any" or len(fails) == len(d.gates))
    return out


def _inside(where: str, box: db.Box) -> bool:
    try:
        x, y = (float(v) for v in where.split(","))
    except ValueError:
        return False
    return box.contains(db.Point(um(x), um(y)))


@dataclass
class Target:
    lab: object
    plan: object
    cell: object             # the reference Cell


def targets() -> list:
    """Every cell of every lab's reference, whatever labs exist."""
    out = []
    for lab in labs.all_labs():
        plans = {p.name: p for p in lab.cells}
        for cell in load_source(lab.file("reference.py")):
            if cell.name in plans:
                out.append(Target(lab, plans[cell.name], cell))
    return out


LAB_FAULTS = ("fredkin_*.py", "peres_*.py")


def external_cases(tgts: list) -> list:
    """The lab faults written with their labs (tests/cases/fredkin_*.py, peres_*.py): built as
    they are, LVS and SIM run; both must fail (each is a broken net a student could draw)."""
    by_name = {t.plan.name: t for t in tgts}
    out = []
    for source in sorted(s for pattern in LAB_FAULTS for s in CASES.glob(pattern)):
        for cell in load_source(source):
            if cell.name in by_name:
                out.append(Damage(source.stem, cell.name, f"tests/cases/{source.name}", cell, ("LVS", "SIM"), "all"))
    return out


def views_rows(tgts: list, work: Path) -> list:
    """The LEF and Liberty damages of tests/cases/views_damage.py (written with the views), run
    through the views' own checks: a moved LEF pin through lef.pins_on_shapes (LEF: the pin off
    its shape in our layout) and views.compare (EQUAL: against the committed LEF, which every
    landing regenerates to the letter); a halved Liberty delay through knurl.views.resim (RESIM: the
    cell's benches re-simulated, as every landing does). Rows: (kind, cell, caught or None when
    skipped, gates, what)."""
    skipped = lambda why: [(k, None, None, None, f"skipped: {why}") for k in ("lef_pin_moved", "liberty_delay_halved")]
    source = CASES / "views_damage.py"
    try:
        views = importlib.import_module("knurl.views.library")
        lef = importlib.import_module("knurl.views.lef")
    except ModuleNotFoundError as exc:
        return skipped(f"{exc.name} does not exist yet")
    if not source.exists():
        return skipped(f"{source.relative_to(CASES.parent.parent)} does not exist yet")
    cases = _import(source)
    repo = CASES.parent.parent
    rows = []
    lef_file = repo / views.LEF_FILE
    if lef_file.exists():
        text = lef_file.read_text()
        moved, what = cases.lef_pin_moved(text)
        tag = f"{what['macro']}/{what['pin']}"
        gates_hit = []
        if views.compare(text, moved, "lef"):
            gates_hit.append("EQUAL")
        target = next((t for t in tgts if t.plan.name == what["macro"]), None)
        if target is not None:
            gds = {what["macro"]: build_cells([target.cell], work / "views")[what["macro"]]}
            mine = lambda lef_text: [p for p in lef.pins_on_shapes(lef_text, gds) if p.startswith(tag + ":")]
            if mine(text):
                rows.append(("lef_pin_moved", what["macro"], False, "LEF", f"the committed LEF already fails: {mine(text)[0]}"))
            elif mine(moved):
                gates_hit.insert(0, "LEF")
        caught = len(gates_hit) == (2 if target is not None else 1)
        rows.append(("lef_pin_moved", what["macro"], caught, "+".join(gates_hit) or "-",
                     f"pin {tag} moved {cases.SHIFT} um off its shape (needs LEF and EQUAL)"))
    else:
        rows.append(("lef_pin_moved", None, None, None, f"skipped: {views.LEF_FILE} is not committed"))
    lib_file = repo / views.lib_file("typ")
    if lib_file.exists():
        text = lib_file.read_text()
        halved, what = cases.lib_delay_halved(text)
        target = next((t for t in tgts if t.plan.name == what["cell"]), None)
        if target is None:          # --cell left the damaged cell out
            rows.append(("liberty_delay_halved", what["cell"], None, None, "skipped: the cell is not selected"))
        else:
            rows.append(("liberty_delay_halved", what["cell"], *_resim_catch(views, halved, what, target, work)))
    else:
        rows.append(("liberty_delay_halved", None, None, None, f"skipped: {views.lib_file('typ')} is not committed"))
    return rows


def _resim_catch(views, halved: str, what: dict, target, work: Path) -> tuple:
    """The halved table through the landing's Liberty check (knurl.views.resim: every group of the
    cell at the points the seed draws): (caught, gate, what)."""
    from ..views import liberty, resim
    _, _, specs, _ = views.prepare(work / "resim_prep", 2, log=lambda s: None, only=[target.lab.name])
    spec = next(s for s in specs if s.name == what["cell"])
    path = work / "halved.lib"
    path.write_text(halved)
    _, bad = resim.run([spec], {"typ": liberty.parse(path)}, work / "resim", 2, seed=1, log=lambda s: None)
    hit = [f for f in bad if f.key == ("timing", what["output"], what["related"], "cell_rise")]
    return (bool(hit), "RESIM" if hit else "-",
            f"cell_rise {what['related']}->{what['output']} halved: " + (hit[0].line() if hit else "not caught"))


def _import(source: Path):
    spec = importlib.util.spec_from_file_location(f"knurl_case_{source.stem}", source)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def representative(damages: list, tgts: list) -> list:
    """The subset CI runs on two cores (docs/guards.md): the DRC damage on the first cell of each
    lab (DRC is the 15 s item, and the M1.b check is the same in every cell); every LVS/SIM
    damage on every lv dual-line cell; on the other cells (restoring _1/_2 pairs share their
    drawing code; the hv cells are lv generators drawn in the hv frame) the first cell of each
    lab. The schematic damages (LVS alone, a second or two each: no shape changes, the reference's
    layout is built once) run on every dual-line and restoring cell of every lab. Every kind
    still runs on at least one cell."""
    lab_of = {t.plan.name: t.lab.name for t in tgts}
    # a tiled lab's cell (lab 11: lab 06's slices) runs the LVS / SIM damages its tiles already
    # run, in a 512-pulse SIM deck of about 5 minutes a corner each: the whole grid (--every-cell) only
    tiled = {t.plan.name for t in tgts if not t.lab.library}
    every = [d for d in damages if d.schematic is not None]
    damages = [d for d in damages if d.schematic is None and (d.cell not in tiled or d.gates == ("DRC",))]
    kind_of = {t.plan.name: t.plan.kind if t.lab.variant == "lv" else f"{t.lab.variant} {t.plan.kind}" for t in tgts}
    first = {}
    for d in damages:
        first.setdefault((lab_of[d.cell], d.kind), d.cell)
    keep = []
    for d in damages:
        is_first = first[(lab_of[d.cell], d.kind)] == d.cell
        if d.gates == ("DRC",) or kind_of[d.cell] != "dual-line":
            if not is_first:
                continue
        keep.append(d)
    return keep + every


def run(selected_kinds=None, cells=None, jobs=None, every_cell=False) -> tuple[list, list]:
    """Generate, run and judge the damages; returns (outcomes, view rows)."""
    root = Path.cwd() / "build" / "damage"
    tgts = [t for t in targets() if cells is None or t.plan.name in cells]
    # each frame variant's tap cell (lab 01's, lab 13's for hv) and its width
    taps, tap_width = {}, {}
    for variant in sorted({t.lab.variant for t in tgts}):
        taps[variant] = tap_gds(variant)
        layout = read_gds(taps[variant])          # held: a Cell outlives no Layout
        tap_width[variant] = outline(layout.cell(gates.TAP_CELL[variant]))[0]
    damages = []
    for t in tgts:
        for d in generate(t.lab, t.plan, t.cell, root / t.plan.name):
            if selected_kinds is None or d.kind in selected_kinds:
                damages.append(d)
    if not every_cell:
        damages = representative(damages, tgts)
    if selected_kinds is None:
        damages += external_cases(tgts)
    by_cell = {t.plan.name: t for t in tgts}
    # the undamaged reference through the LVS / SIM gates its damages name (DRC is judged by the
    # marker): a cell with schematic damages only (lab 11's adder) runs no SIM
    base_gates = {}
    for d in damages:
        base_gates.setdefault(d.cell, set()).update(set(d.gates) & {"LVS", "SIM"})
    base_jobs = sorted(name for name, named in base_gates.items() if named)
    jobs = jobs or int(os.environ.get("KNURL_JOBS", 0)) or cores.available()
    # the reference's contexts, built once a cell: its undamaged run and its schematic damages
    # (which change no shape) check the same layout
    built, locks = {}, {name: threading.Lock() for name in by_cell}

    def reference_contexts(name):
        with locks[name]:
            if name not in built:
                t = by_cell[name]
                built[name] = contexts(t.lab, t.cell, root / name / "reference", taps[t.lab.variant])
            return built[name]

    def base(name):
        t = by_cell[name]
        named = tuple(g for g in ("LVS", "SIM") if g in base_gates[name])
        return name, run_gates(t.lab, t.plan, t.cell, named, root / name / "reference", taps[t.lab.variant],
                               ctx=reference_contexts(name))[0]

    def work(k, d):
        return root / d.cell / f"{k:02d}-{d.kind}"

    def one(k_d):
        k, d = k_d
        t = by_cell[d.cell]
        start = time.time()
        try:
            if d.schematic is not None:
                lab = lab_with_schematic(t.lab, d.schematic, work(k, d) / "lab")
                items, drc = run_gates(lab, t.plan, d.damaged, d.gates, work(k, d), taps[t.lab.variant], d.need,
                                       ctx=reference_contexts(d.cell))
            else:
                items, drc = run_gates(t.lab, t.plan, d.damaged, d.gates, work(k, d), taps[t.lab.variant], d.need)
        except ToolHang:
            raise                   # a hang is no verdict on the damage
        except KnurlError as exc:
            # a damaged cell that cannot even be built or assembled is not a gate's catch
            return d, {}, None, str(exc), time.time() - start
        return d, items, drc, "", time.time() - start

    def drc_only(pairs):
        """The DRC-only damages, each built and placed on its own, then one kit DRC run on them
        all (drc_batch); a damage's seconds are its own build and its share of that run."""
        out, batch = {}, []
        for k, d in pairs:
            start = time.time()
            try:
                ctx = contexts(by_cell[d.cell].lab, d.damaged, work(k, d), taps[by_cell[d.cell].lab.variant])
            except KnurlError as exc:
                out[k] = (d, {}, None, str(exc), time.time() - start)
                continue
            batch.append((k, d, ctx["ctx"], time.time() - start))
        if not batch:
            return out
        start = time.time()
        try:
            results = drc_batch([(gds, f"ctx_{d.damaged.name}") for _, d, gds, _ in batch], root / "drc_batch")
        except ToolHang:
            raise
        except KnurlError as exc:
            return out | {k: (d, {}, None, str(exc), seconds) for k, d, _, seconds in batch}
        share = (time.time() - start) / len(batch)
        for (k, d, _, seconds), drc in zip(batch, results):
            out[k] = (d, {"DRC": drc_item(d.damaged.name, drc)}, drc, "", seconds + share)
        return out

    drc_pairs = [(k, d) for k, d in enumerate(damages) if d.gates == ("DRC",)]
    others = [(k, d) for k, d in enumerate(damages) if d.gates != ("DRC",)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        base_f = [pool.submit(base, n) for n in base_jobs]
        drc_f = pool.submit(drc_only, drc_pairs)
        runs = dict(zip((k for k, _ in others), pool.map(one, others)))
        baselines = dict(f.result() for f in base_f)
        runs.update(drc_f.result())
    runs = [runs[k] for k in range(len(damages))]
    outcomes = []
    for d, items, drc, error, seconds in runs:
        if error:
            o = Outcome(d, note=f"could not run: {error}")
        else:
            o = judge(d, items, drc, baselines.get(d.cell, {}), tap_width[by_cell[d.cell].lab.variant])
        o.seconds = seconds
        outcomes.append(o)
    rows = views_rows(tgts, root) if selected_kinds is None else []
    tools.count("damages run", len(outcomes) + sum(caught is not None for _, _, caught, _, _ in rows))
    return outcomes, rows


def print_table(outcomes: list, rows: list) -> bool:
    """damage x cell -> the gate that caught it; returns True if every damage was caught."""
    cells = list(dict.fromkeys(o.damage.cell for o in outcomes))
    kinds = list(dict.fromkeys(o.damage.kind for o in outcomes))
    grid = {(o.damage.kind, o.damage.cell): o.cell_text() for o in outcomes}
    width = max([9] + [len(c) for c in cells]) + 1
    first = max([7] + [len(k) for k in kinds]) + 1
    print("damage".ljust(first) + "".join(c.ljust(width) for c in cells))
    for k in kinds:
        print(k.ljust(first) + "".join(grid.get((k, c), "-").ljust(width) for c in cells))
    print("(-: does not apply to that cell)")
    applicable = [o for o in outcomes if o.applicable]
    kinds_caught = {o.damage.kind for o in applicable if o.caught}
    all_caught = all(o.caught for o in applicable) and kinds_caught >= {o.damage.kind for o in outcomes}
    print("\nwhat each damage was, and what caught it:")
    for o in outcomes:
        d = o.damage
        verdict = ("not counted" if not o.applicable else
                   "caught by " + o.cell_text() if o.caught else "NOT CAUGHT")
        need = (" and " if d.need == "all" else " or ").join(d.gates)
        print(f"  {d.kind:20s} {d.cell:18s} {verdict:22s} {o.seconds:4.0f} s  (needs {need}) {d.what}")
        for g, detail in o.failed.items():
            print(f"      {g}: {detail}")
        for g, detail in o.passed.items():
            print(f"      {g} passed: {detail}")
        if o.note:
            print(f"      {o.note}")
    if rows:
        print("\nLEF / Liberty damages (tests/cases/views_damage.py through the views' checks):")
    for kind, cell, caught, gate, what in rows:
        if caught is None:
            print(f"  {kind:20s} {what}")
        else:
            print(f"  {kind:20s} {cell or '':18s} {'caught by ' + gate if caught else 'NOT CAUGHT':22s} {what}")
            all_caught &= bool(caught)
    return all_caught


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m knurl.guards.damage", description="The damage suite: every damage must be caught.")
    p.add_argument("--kind", action="append", choices=list(KINDS), help="only these damage kinds")
    p.add_argument("--cell", action="append", help="only these cells")
    p.add_argument("--jobs", type=int, default=None, help="parallel runs (default: KNURL_JOBS or the core count)")
    p.add_argument("--every-cell", action="store_true",
                   help="every damage on every cell (default: the representative subset, docs/guards.md)")
    args = p.parse_args(argv)
    start = time.time()
    try:
        outcomes, rows = run(args.kind, args.cell, args.jobs, args.every_cell)
    except KnurlError as exc:
        print(f"knurl.guards.damage: {exc}", file=sys.stderr)
        return 2
    if not outcomes:
        print("knurl.guards.damage: no damage was generated (no cell?)", file=sys.stderr)
        return 2
    ok = print_table(outcomes, rows)
    print(f"\n{len(outcomes)} damages in {time.time() - start:.0f} s: {'every one caught' if ok else 'SOME NOT CAUGHT'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
