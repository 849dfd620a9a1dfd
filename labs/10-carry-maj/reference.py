"""Reference layouts of knurl_maj3_1 and knurl_maj3_2: carry-majority X = AB + AC + BC.

A mirror carry stage makes CON = not(maj) and an output inverter restores X = maj. The stage
is split over the two rows of the frame (drawing helpers and track plan: labs/09-mirror-fa/rows.py):
    lower row   CON -B- m -A- VSS -CON- X  [-CON- VSS for _2]   the series half and the inverter
    upper row   CON -C- n2 -B- VSS -A- n2                         the parallel half
(the PMOS strips repeat the sequence with VDD and their own internal nodes).
CON runs between the rows on Metal2 at x = 0.49; A and B are full Metal2 lines at x = 2.40 and
1.44 (their pins); C is a Metal1 pin on the upper row's T0, X a Metal2 pin at x = 1.92.
C's piece of T0 ends under x = 0.96, a Metal2 column kept free (CON's line at 0.49 and B's at
1.44 are 0.27 um from a Via1 pad there): the router's only way onto a Metal1 pin is a via from
Metal2, and with B's line at 0.96 (as first drawn) there was no legal landing on C at all.
"""
import importlib.util
from pathlib import Path

from knurl.frame import Row, new_cell

_spec = importlib.util.spec_from_file_location(
    "knurl_rows", Path(__file__).resolve().parent.parent / "09-mirror-fa" / "rows.py")
rows = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rows)

X_CON, X_B, X_A, X_X = 0.49, 1.44, 2.40, 1.92


def build_maj(name: str, sites: int, fingers: int):
    cell = new_cell(name, sites)
    lo, up = Row(cell, False), Row(cell, True)
    # ---- lower row: CON -B- m -A- VSS -CON- X (-CON- VSS)
    c0, g1, g2, c3, g4, c5 = X_CON, 0.745, 1.145, 1.40, 1.665, X_X
    rows.pstrip_full(lo)
    last = c5 if fingers == 1 else c5 + 0.51
    rows.strip(lo, "n", c0 - rows.ACT_EXT, last + rows.ACT_EXT)
    for side in "np":
        rows.contact(lo, side, c0, "via")           # CON
        rows.contact(lo, side, c3, "rail")
        rows.contact(lo, side, c5, "via")           # X
    rows.gate(lo, g1, pc=0)                          # B
    rows.track(lo, 0, g1, X_B)
    rows.track_via(lo, 0, X_B)
    rows.gate(lo, g2, pc=2)                          # A
    rows.track(lo, 2, g2, X_A)
    rows.track_via(lo, 2, X_A)
    rows.gate(lo, g4, pc=1)                          # CON into the inverter
    con_end = g4
    if fingers == 2:
        g6, c7 = c5 + 0.255, c5 + 0.51
        rows.gate(lo, g6, pc=1)
        for side in "np":
            rows.contact(lo, side, c7, "rail")
        con_end = g6
    rows.track(lo, 1, c0, con_end)
    rows.track_via(lo, 1, c0)
    rows.m2v(cell, X_X, rows.yabs(lo, "n"), rows.yabs(lo, "p"), pin="X")
    # ---- upper row: CON -C- n2 -B- VSS -A- n2
    d0, h1, d2, h3, d4, h5, d6 = X_CON, 0.745, 1.00, 1.255, 1.51, 1.765, 2.02
    rows.pstrip_full(up)
    rows.strip(up, "n", d0 - rows.ACT_EXT, d6 + rows.ACT_EXT)
    for side in "np":
        rows.contact(up, side, d0, "via")           # CON
        rows.contact(up, side, d4, "rail")
    for x in (d2, d6):                               # n2 on Metal2 over the NMOS strip, p2 on T2
        rows.contact(up, "n", x, "via")
        rows.contact(up, "p", x, "stub")
    rows.m2h(cell, rows.yabs(up, "n"), d2, d6)
    rows.track(up, 2, d2, d6)
    rows.gate(up, h1, pc=0)                          # C: its pin is this piece of T0
    rows.track(up, 0, 0.49, 0.96, pin="C")
    rows.gate(up, h3, pc=1)                          # B
    rows.track(up, 1, X_B, h3)
    rows.track_via(up, 1, X_B)
    rows.gate(up, h5, pc=0)                          # A
    rows.track(up, 0, X_A, h5)
    rows.track_via(up, 0, X_A)
    # ---- between the rows
    rows.m2v(cell, X_CON, rows.yabs(lo, "n"), rows.yabs(up, "n"))
    rows.m2v(cell, X_B, rows.yabs(lo, "t", 0), rows.yabs(up, "t", 1), pin="B")
    rows.m2v(cell, X_A, rows.yabs(lo, "t", 2), rows.yabs(up, "t", 0), pin="A")
    return cell


def build():
    return [build_maj("knurl_maj3_1", 6, 1), build_maj("knurl_maj3_2", 7, 2)]
