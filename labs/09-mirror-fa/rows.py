"""Drawing helpers shared by the restoring reference cells (labs 08, 09, 10).

Each row of the double-height frame holds one NMOS strip and one PMOS strip with vertical gate
columns crossing both. Between the strips lie three Metal1 routing tracks, all on the Metal1 pin
grid (y = 0.42 k), so a pin can be a piece of a track:

    lower row (the upper row is the same drawing flipped, frame.Row):
      VSS rail  y = 0
      NMOS Activ  y 0.36 .. 1.02 (W = 0.66)     contacts: 2 cuts centred at 0.69
      T0 = 1.26   T1 = 1.68   T2 = 2.10          Metal1 tracks (gate contacts land on them)
      PMOS Activ  y 2.34 .. 3.30 (W = 0.96)     contacts: 2 cuts centred at 2.82
      VDD rail  y = 3.78

A diffusion contact reaches a track with a Metal1 stub (NMOS to T0, PMOS to T2, the nearest) or
with a Metal2 riser (via on the contact, via on the track). A gate column carries its poly contact
on one track; a split column (a transmission gate: NMOS and PMOS gates on different nets) has the
NMOS poly end on T0 and the PMOS poly on T2. Inputs used in both rows run as vertical Metal2
lines on the pin grid (x = 0.48 k). Columns: contact to gate at least 0.255 um (Cnt.f), gate to
gate at least 0.40 (a poly pad 0.30 wide beside the next gate's poly, Gat.b).
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, ROW, Row

L = 0.13
N_Y = (0.36, 1.02)
P_Y = (2.34, 3.30)
N_CY = 0.68
P_CY = 2.82
TRACK = (1.26, 1.68, 2.10)
ACT_EXT = 0.15          # Activ past a contact column's centre (0.08 + Cnt.c 0.07)


def ay(row: Row, y: float) -> float:
    """Absolute y of a lower-row y in this row."""
    return row.y(y)


def strip(row: Row, side: str, x0: float, x1: float):
    dev, (y0, y1) = (NMOS, N_Y) if side == "n" else (PMOS, P_Y)
    row.rect("Activ", x0, y0, x1, y1, on=dev)


def pstrip_full(row: Row):
    """PMOS Activ from keep-out to keep-out (its grown pSD meets the neighbour's, frame rule)."""
    strip(row, "p", EDGE_KEEPOUT, row.cell.width - EDGE_KEEPOUT)


def _pc(row: Row, x: float, y: float):
    row.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    row.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, on="GatPoly")
    row.rect("Metal1", x - 0.13, y - 0.08, x + 0.13, y + 0.08)


def gate(row: Row, x: float, pc: int | None = None, npc: bool = False, ppc: bool = False):
    """A shared gate column with its poly contact on track `pc`; or a split column
    (npc / ppc: the NMOS gate with a contact on T0, the PMOS gate with one on T2)."""
    h = L / 2
    if pc is not None:
        row.rect("GatPoly", x - h, N_Y[0] - 0.18, x + h, P_Y[1] + 0.18)
        _pc(row, x, TRACK[pc])
        return
    if npc:
        row.rect("GatPoly", x - h, N_Y[0] - 0.18, x + h, TRACK[0])
        _pc(row, x, TRACK[0])
    if ppc:
        row.rect("GatPoly", x - h, TRACK[2], x + h, P_Y[1] + 0.18)
        _pc(row, x, TRACK[2])


def contact(row: Row, side: str, x: float, to=None):
    """A diffusion contact column; to = 'rail' (VSS or VDD by Metal1), 'stub' (Metal1 to the
    nearest track), 'via' (a Via1 on it, for a Metal2 riser or strip route) or None."""
    if side == "n":
        # two cuts 0.43 .. 0.93; Metal1 end caps left and right, so it keeps M1.b (0.18) from
        # the rail below and from a via pad on T0 above
        row.rect("Cont", x - 0.08, 0.43, x + 0.08, 0.59, on=NMOS)
        row.rect("Cont", x - 0.08, 0.77, x + 0.08, 0.93, on=NMOS)
        row.rect("Metal1", x - 0.13, 0.43, x + 0.13, 0.93)
        cy = N_CY
        if to == "rail":
            row.rect("Metal1", x - 0.08, 0.0, x + 0.08, cy)
        elif to == "stub":
            row.rect("Metal1", x - 0.08, cy, x + 0.08, TRACK[0] + 0.08)
    else:
        row.contact(PMOS, x, P_Y[0] + 0.07, P_Y[1] - 0.07)
        cy = P_CY
        if to == "rail":
            row.rect("Metal1", x - 0.08, cy, x + 0.08, ROW)
        elif to == "stub":
            row.rect("Metal1", x - 0.08, TRACK[2] - 0.08, x + 0.08, cy)
    if to == "via":
        via(row.cell, x, row.y(cy))


def via(cell, x: float, y: float):
    """One Via1 (absolute coordinates): Metal1 0.30 x 0.21 (end caps left and right),
    Metal2 0.20 x 0.30 (end caps up and down)."""
    cell.rect("Via1", x - 0.10, y - 0.10, x + 0.10, y + 0.10)
    cell.rect("Metal1", x - 0.15, y - 0.105, x + 0.15, y + 0.105)
    cell.rect("Metal2", x - 0.10, y - 0.15, x + 0.10, y + 0.15)


def track(row: Row, t: int, x0: float, x1: float, pin: str | None = None):
    """Metal1 on track t from x0 to x1 (centres of what it joins; it runs 0.15 past them)."""
    a, b = min(x0, x1) - 0.15, max(x0, x1) + 0.15
    y = TRACK[t]
    if pin:
        row.pin(pin, "Metal1", a, y - 0.08, b, y + 0.08)
    else:
        row.rect("Metal1", a, y - 0.08, b, y + 0.08)


def track_via(row: Row, t: int, x: float):
    via(row.cell, x, row.y(TRACK[t]))


def m2v(cell, x: float, ya: float, yb: float, pin: str | None = None):
    """Vertical Metal2 (absolute) joining vias centred at ya and yb."""
    a, b = min(ya, yb) - 0.15, max(ya, yb) + 0.15
    if pin:
        cell.pin(pin, "Metal2", x - 0.10, a, x + 0.10, b)
    else:
        cell.rect("Metal2", x - 0.10, a, x + 0.10, b)


def m2h(cell, y: float, xa: float, xb: float):
    cell.rect("Metal2", min(xa, xb) - 0.15, y - 0.10, max(xa, xb) + 0.15, y + 0.10)


def yabs(row: Row, what: str, t: int | None = None) -> float:
    """Absolute y of a row's NMOS / PMOS contact centre or of track t."""
    return row.y({"n": N_CY, "p": P_CY, "t": TRACK[t] if t is not None else 0}[what])


__all__ = ["HEIGHT"]
