"""Reference layout of knurl_tgpair: a transmission gate on the true line (lower row) and one on
the complement line (upper row), both gated by the command pair C / CN.

Each row (the upper one the same drawing, flipped by Row): NMOS and PMOS strips with contacts at
x = 0.48 (input) and 1.44 (output) and one gate column at x = 0.96, NMOS gate C, PMOS gate CN.
No signal metal crosses the middle (VDD) rail, where the stock power grid lands its via stacks;
the command lines cross it in GatPoly, under the rail:
- CN: the PMOS gates of both rows sit in one column (x = 0.96) and are one poly line through the
  gap between the two PMOS strips;
- C: each NMOS gate turns right above its strip and climbs a poly column at x = 1.92 to meet the
  other row's. The PMOS strips stop short of it, at 1.59 (the output contact's enclosure), not
  0.18 from the right edge; the frame's kit pSD over the PMOS zones (docs/frame.md) runs to the
  edge all the same, so a neighbour's pSD merges with ours there.
Each row has a C pad (above the NMOS gate, via onto track 0.96) and a CN pad (below the PMOS
gate, a Metal1 jumper to track 1.92), each with a Metal2 segment; C is labelled in the lower row,
CN in the upper. A / AN and Y / YN on tracks 0.48 and 1.44, one in each row. Every Metal2 shape
runs from the NMOS to the PMOS contact height of its row, inside the band the power grid leaves
free.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, ROW, Row, new_cell

CELL = "knurl_tgpair"
SITES = 5
L, W = 0.13, 0.50
C_IN, GATE, C_OUT, C_BRIDGE = 0.48, 0.96, 1.44, 1.92
C_TRACK, CN_TRACK = GATE, C_BRIDGE      # pin tracks of the command pair (pins.toml)
N_Y = (0.60, 0.60 + W)
P_Y = (2.70, 2.70 + W)
N_PAD, P_PAD = 1.45, 2.35       # poly-contact rows in the gap between the strips
EXT = 0.18                      # GatPoly past Activ
# the PMOS strip ends this far right: the output contact's Activ enclosure (0.15 past its
# centre), so the C poly column at C_BRIDGE keeps 0.07 + more from it
P_RIGHT = C_OUT + 0.15


def draw_row(row: Row, line_in: str, line_out: str, command_pin: str | None):
    """One TG of the pair; `command_pin` is the command labelled in this row (C or CN)."""
    for dev, (y0, y1), (x0, x1) in ((NMOS, N_Y, (C_IN - 0.15, C_OUT + 0.15)),
                                    (PMOS, P_Y, (EDGE_KEEPOUT, P_RIGHT))):
        row.rect("Activ", x0, y0, x1, y1, on=dev)
        for cx in (C_IN, C_OUT):
            row.contact(dev, cx, (y0 + y1) / 2 - 0.08)
            row.via1(cx, (y0 + y1) / 2)
    # C: the NMOS gate, turning right above the strip and up the bridge column to the rail line,
    # where it meets the same path of the other row
    row.wire("GatPoly", [(GATE, N_Y[0] - EXT), (GATE, N_PAD), (C_BRIDGE, N_PAD), (C_BRIDGE, ROW)], L)
    # CN: the PMOS gate, from its pad below the strip up to the rail line, one line with the
    # other row's
    row.wire("GatPoly", [(GATE, P_PAD), (GATE, ROW)], L)
    # Both rows carry both command pads and Metal2 segments, so each row's output sees the two
    # command lines alike: one falls as the other rises and their couplings to Y cancel (with the
    # C segment alone in a row, Y moved 56 mV while only the commands were up, past the 50 mV
    # rest check). Each command is labelled in one row only; the other row's segment reaches it
    # through the poly.
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    span = (ymid_n - 0.15, ymid_p + 0.15)       # every Metal2 shape of the row
    row.poly_contact(GATE, N_PAD)
    row.via1(C_TRACK, N_PAD)
    row.poly_contact(GATE, P_PAD)
    row.wire("Metal1", [(GATE, P_PAD), (CN_TRACK, P_PAD)], 0.16)
    row.via1(CN_TRACK, P_PAD)
    for name, x in (("C", C_TRACK), ("CN", CN_TRACK)):
        if name == command_pin:
            row.pin(name, "Metal2", x - 0.10, span[0], x + 0.10, span[1])
        else:
            row.rect("Metal2", x - 0.10, span[0], x + 0.10, span[1])
    # input and output pins: Metal2 from the NMOS to the PMOS contact
    for name, x in ((line_in, C_IN), (line_out, C_OUT)):
        row.pin(name, "Metal2", x - 0.10, span[0], x + 0.10, span[1])


def build():
    cell = new_cell(CELL, SITES)
    draw_row(Row(cell, upper=False), "A", "Y", "C")
    draw_row(Row(cell, upper=True), "AN", "YN", "CN")
    return cell
