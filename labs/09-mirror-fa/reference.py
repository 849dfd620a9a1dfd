"""Reference layouts of knurl_fa_1 and knurl_fa_2: the 28-transistor mirror full adder.

Lower row: the mirror carry stage (CON = not carry) and the output inverter CO = not CON.
Upper row: the mirror sum stage (SN = not sum, using CON) and the output inverter S = not SN.
Both outputs are inverted-and-restored: each stage computes the complement, an inverter drives
the pin. Columns sit on the 0.48 grid; the nets are routed by the maze router of rows.py
(Metal1 tracks between the strips, Metal2 verticals), so the drawing below is only the
transistor order of each strip (an Euler path of the mirror networks):
    lower  n2 -B- VSS -A- n2 -CI- CON -A- m -B- VSS -CON- CO       (PMOS: the same with VDD)
    upper  VSS -CI- . -B- . -A- SN -CON- n3 -A- VSS -B- n3 -CI- VSS -SN- S
_2 doubles both output inverters (a second finger each).
"""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("knurl_rows", Path(__file__).resolve().parent / "rows.py")
rows = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rows)

S = ("VSS", "VDD")


def columns(fingers: int):
    lower = [("c", "n2", "p2"), ("g", "B"), ("c", *S), ("g", "A"), ("c", "n2", "p2"), ("g", "CI"),
             ("c", "CON", "CON"), ("g", "A"), ("g", "B"), ("c", *S), ("g", "CON"), ("c", "CO", "CO")]
    upper = [("c", *S), ("g", "CI"), ("g", "B"), ("g", "A"), ("c", "SN", "SN"), ("g", "CON"),
             ("c", "n3", "p3"), ("g", "A"), ("c", *S), ("g", "B"), ("c", "n3", "p3"), ("g", "CI"),
             ("c", *S), ("g", "SN"), ("c", "S", "S")]
    if fingers == 2:
        lower += [("g", "CON"), ("c", *S)]
        upper += [("g", "SN"), ("c", *S)]
    return [lower, upper]


ORDER = ["CON", "SN", "CO", "S", "n2", "p2", "n3", "p3", "A", "B", "CI"]
PINS = {
    # Metal1 pins name a routing level (1: y 1.26, 2: 1.68, 3: 2.10), Metal2 pins a column
    1: {"A": ("Metal1", 1), "B": ("Metal1", 3), "CI": ("Metal1", 2), "CO": ("Metal2", 11), "S": ("Metal2", 14)},
    2: {"A": ("Metal1", 1), "B": ("Metal1", 3), "CI": ("Metal1", 2), "CO": ("Metal2", 11), "S": ("Metal2", 14)},
}


def build_fa(name: str, fingers: int, pins=True):
    g = rows.GridCell(name, columns(fingers))
    g.route(ORDER)
    g.draw(PINS[fingers] if pins else {})
    return g


def build():
    return [build_fa("knurl_fa_1", 1).cell, build_fa("knurl_fa_2", 2).cell]
