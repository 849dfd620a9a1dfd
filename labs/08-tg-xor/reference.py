"""Reference layouts of knurl_xor2_1 and knurl_xor2_2: transmission-gate XOR, restoring output.

    AN = not A              (inverter, lower row, sharing its output contact with the TG pair)
    BN = not B              (inverter, upper row)
    Y  = B ? A : AN         (two transmission gates: Y = A xnor B)
    X  = not Y = A xor B    (the restoring output inverter, upper row; two fingers in _2)
Columns on the 0.48 grid (drawing helpers and router: labs/09-mirror-fa/rows.py):
    lower  VSS -A- AN =TG(N BN, P B)= Y =TG(N B, P BN)= A        (PMOS: VDD -A- AN, the same TGs)
    upper  BN -B- VSS -Y- X  [-Y- VSS for _2]
A transmission-gate column is split: its NMOS gate has a contact on T0, its PMOS gate on T2.
"""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "knurl_rows", Path(__file__).resolve().parent.parent / "09-mirror-fa" / "rows.py")
rows = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rows)

S = ("VSS", "VDD")


def columns(fingers: int):
    lower = [("c", *S), ("g", "A"), ("c", "AN", "AN"), ("s", "BN", "B"), ("c", "Y", "Y"),
             ("s", "B", "BN"), ("c", "A", "A")]
    upper = [("c", "BN", "BN"), ("g", "B"), ("c", *S), ("g", "Y"), ("c", "X", "X")]
    if fingers == 2:
        upper += [("g", "Y"), ("c", *S)]
    return [lower, upper]


ORDER = ["Y", "AN", "B", "BN", "A", "X"]
# Metal1 pins name a routing level (2: y 1.68, 3: y 2.10), Metal2 pins a column (4: x 2.40)
PINS = {f: {"A": ("Metal1", 2), "B": ("Metal1", 3), "X": ("Metal2", 4)} for f in (1, 2)}


def build_xor(name: str, fingers: int, pins=True):
    g = rows.GridCell(name, columns(fingers), sites=8)
    g.route(ORDER)
    g.draw(PINS[fingers] if pins else {})
    return g


def build():
    return [build_xor("knurl_xor2_1", 1).cell, build_xor("knurl_xor2_2", 2).cell]
