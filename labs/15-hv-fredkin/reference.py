"""Reference layout of knurl_hv_fredkin: lab 04's eight transmission gates in thick oxide.

The floor plan is lab 04's (read its reference.py first): per row one NMOS and one PMOS strip
on five contact columns (t1 B | t3 Q | t5 C | t7 R | t9 B) and four gate columns (t2 .. t8),
three poly Zs joining the NMOS gate of a column to the PMOS gate of the next, a Metal1 bus
joining the two B contacts under the NMOS strip, two PMOS gate columns running on under the VDD
rail into the upper row. What the hv rules change:
- gates are L = 0.45 (NMOS, Gat.a3) and 0.40 (PMOS, Gat.a4) over their Activ and for GATE_CAP
  past it; beyond that the poly narrows to NECK (0.13, Gat.a), so a gate of one column clears a
  0.30 pad on the next contact column (0.18, Gat.b);
- the NMOS strip is 0.40 high (0.73 .. 1.13, in the hv zone, 0.68 under the NWell: NW.d1):
  the B bus under it keeps 0.22 from the rail (M1.e) and 0.18 from the contacts' Via1 landings
  (M1.b), and the wide gate ends (1.33) keep 0.18 from the pads on Y_LO;
- the two routing levels sit higher (Y_LO 1.64, Y_HI 2.22), each pad 0.18 from the wide gate
  ends diagonally;
- ThickGateOx over the cell comes from the frame (new_cell with HV).
The command pair crosses the middle (VDD) rail as in lab 04, under it in poly: the PMOS gate
columns t2 (A) and t4 (AN) take the same net in both rows and run on, at the wide gate's 0.40,
from the lower PMOS gate through the gap between the PMOS strips into the upper one; each row's
Metal1 hands the net on to its other gates (the A run reaches the NMOS t8 stub by a jumper down
the t8 column). No Metal2 crosses a rail: A (t8) and AN (t4) are lower-row pins, as long as the
row straps, each with a Via1 onto its Metal1 run.
"""
from knurl.frame import EDGE_KEEPOUT, HEIGHT, HV, SITE_WIDTH, Row, new_cell

CELL = "knurl_hv_fredkin"
SITES = 10
LN, LP = HV.l_nmos, HV.l_pmos
WN, WP = 0.40, 0.50
NECK = 0.13
GATE_CAP = 0.20               # wide gate past its Activ (Gat.c asks 0.18)
STUB_NECK = 0.30              # a stub's neck: the poly_contact pad's width


def t(k: int) -> float:
    """x of Metal2 track k."""
    return round(k * SITE_WIDTH, 3)


CONTACTS = (1, 3, 5, 7, 9)
N_Y = (0.73, 0.73 + WN)       # NMOS Activ 0.73 .. 1.13, inside the hv zone (0.60 .. 1.19)
P_Y = (2.70, 2.70 + WP)       # PMOS Activ (hv zone 2.37 .. 3.20)
BUS_Y = 0.52                  # Metal1 bus joining the two B contacts (0.44 .. 0.60)
Y_LO, Y_HI = 1.64, 2.22       # the two routing levels in the gap (poly runs, pads, Metal1)
ENDCAP = 0.18
A_TRACK, AN_TRACK = 8, 4      # the command pins' Metal2 (lower row)
A_BRIDGE, AN_BRIDGE = 2, 4    # the PMOS gate columns that run on through the gap into the upper row
STRAP_Y = (round(sum(N_Y) / 2 - 0.15, 3), round(sum(P_Y) / 2 + 0.15, 3))   # a row's Metal2: 0.78 .. 3.10 (band ends 3.425)


def nmos_gate(row: Row, k: int, top: float, neck: float = NECK):
    """The NMOS gate of column k: wide over the Activ, a neck up to `top`."""
    x = t(k)
    row.rect("GatPoly", x - LN / 2, N_Y[0] - ENDCAP, x + LN / 2, N_Y[1] + GATE_CAP)
    row.rect("GatPoly", x - neck / 2, N_Y[1] + GATE_CAP - 0.01, x + neck / 2, top + neck / 2)


def pmos_gate(row: Row, k: int, bottom: float, neck: float = NECK):
    """The PMOS gate of column k: a neck from `bottom`, wide over the Activ."""
    x = t(k)
    row.rect("GatPoly", x - LP / 2, P_Y[0] - GATE_CAP, x + LP / 2, P_Y[1] + ENDCAP)
    row.rect("GatPoly", x - neck / 2, bottom - neck / 2, x + neck / 2, P_Y[0] - GATE_CAP + 0.01)


def draw_row(row: Row, names: dict):
    width = row.cell.width
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    row.rect("Activ", t(1) - 0.15, N_Y[0], t(9) + 0.15, N_Y[1], on=HV.nmos)
    row.rect("Activ", EDGE_KEEPOUT, P_Y[0], width - EDGE_KEEPOUT, P_Y[1], on=HV.pmos)
    for k in CONTACTS:
        for dev, ymid in ((HV.nmos, ymid_n), (HV.pmos, ymid_p)):
            row.contact(dev, t(k), ymid - 0.08)
            row.via1(t(k), ymid)
        if k in names:
            row.pin(names[k], "Metal2", t(k) - 0.10, STRAP_Y[0], t(k) + 0.10, STRAP_Y[1])
        else:
            row.rect("Metal2", t(k) - 0.10, STRAP_Y[0], t(k) + 0.10, STRAP_Y[1])
    row.wire("Metal1", [(t(1), BUS_Y), (t(9), BUS_Y)], 0.16)
    for k in (1, 9):
        row.rect("Metal1", t(k) - 0.08, BUS_Y, t(k) + 0.08, ymid_n)

    # three Zs: NMOS gate of t(g) -> low run -> t(g+1) -> high run -> PMOS gate of t(g+2)
    for g in (2, 4, 6):
        nmos_gate(row, g, Y_LO)
        row.wire("GatPoly", [(t(g), Y_LO), (t(g + 1), Y_LO), (t(g + 1), Y_HI), (t(g + 2), Y_HI)], NECK)
        pmos_gate(row, g + 2, Y_HI)
    # the two stubs: PMOS gate of t2 and NMOS gate of t8, their necks as wide as the pad they
    # end in (a thin neck between the pad and the wide gate of one net is a notch: Gat.b)
    pmos_gate(row, 2, Y_HI, STUB_NECK)
    nmos_gate(row, 8, Y_LO, STUB_NECK)
    # AN: Z pads at t3 and t7 on the low level
    for k in (3, 7):
        row.poly_contact(t(k), Y_LO)
    row.wire("Metal1", [(t(3), Y_LO), (t(7), Y_LO)], 0.16)
    # A: PMOS stub t2 and Z pad t5 on the high level, down the t8 column to the NMOS t8 stub
    for k in (2, 5):
        row.poly_contact(t(k), Y_HI)
    row.poly_contact(t(8), Y_LO)
    row.wire("Metal1", [(t(2), Y_HI), (t(8), Y_HI), (t(8), Y_LO)], 0.16)


def build():
    cell = new_cell(CELL, SITES, HV)
    lower = Row(cell, upper=False)
    draw_row(lower, {1: "B", 3: "Q", 5: "C", 7: "R"})
    draw_row(Row(cell, upper=True), {1: "BN", 3: "QN", 5: "CN", 7: "RN"})
    # the command pins: lower-row tracks, each with a Via1 onto its own Metal1 run
    for name, k, y in (("A", A_TRACK, Y_HI), ("AN", AN_TRACK, Y_LO)):
        lower.pin(name, "Metal2", t(k) - 0.10, STRAP_Y[0], t(k) + 0.10, STRAP_Y[1])
        lower.via1(t(k), y)
    # the bridges: PMOS gate columns t2 (A) and t4 (AN) run on at the wide gate's width from the
    # lower PMOS gate's end cap through the gap, under the VDD rail, to the upper one's
    p_top = P_Y[1] + ENDCAP
    for k in (A_BRIDGE, AN_BRIDGE):
        cell.rect("GatPoly", t(k) - LP / 2, p_top, t(k) + LP / 2, round(HEIGHT - p_top, 3))
    return cell
