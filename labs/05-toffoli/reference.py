"""Reference layout of knurl_toffoli: eight transmission gates, dual-line.

R = A ? X : C with X = B ? CN : C (so R = C xor AB: CN reaches R through two TGs in series,
B then A); RN = A ? XN : CN with XN = B ? C : CN. The lower row computes R, the upper row RN.
Each row is one NMOS strip and one PMOS strip on five contact columns and four gate columns
(t = Metal2 track, x = 0.48 t):

    contacts   t3 CN | t5 X  | t7 C  | t9 R  | t11 X      (upper row: C | XN | CN | RN | XN)
    NMOS gates   t4 B    t6 BN   t8 AN   t10 A
    PMOS gates   t4 BN   t6 B    t8 A    t10 AN

X has three devices, so it sits at both ends-of-pair (t5 and t11): the two X contacts are joined
by a Metal1 link between the PMOS strip and the VDD rail. C and CN are used by both rows at
different columns, so they have their own full-height tracks, t1 (C) and t2 (CN): the row's
t3 contact reaches its track by a Metal1 stub beside the NMOS strip, the row's t7 contact by a
Metal1 bus between the NMOS strip and the VSS rail.

Gates, per pair of gate columns (gl, gr) = (t4, t6) and (t8, t10): one poly Z joins the NMOS
gate of gl to the PMOS gate of gr (low run, step at the contact column between, high run); its
pad on the high level reaches the gr track by Metal1. The PMOS gate of gl and the NMOS gate of
gr are stubs: the first lands straight on the gl track, the second by a Metal1 run on the low
level. Tracks: BN t4, B t6, A t8, AN t10, all full height.
"""
from knurl.draw import NMOS, PMOS
from knurl.frame import EDGE_KEEPOUT, HEIGHT, SITE_WIDTH, Row, new_cell

CELL = "knurl_toffoli"
SITES = 12
L = 0.13
W = 0.50


def t(k: int) -> float:
    """x of Metal2 track k."""
    return round(k * SITE_WIDTH, 3)


CONTACTS = (3, 5, 7, 9, 11)
N_Y = (0.82, 0.82 + W)        # NMOS Activ, lower-row coordinates
P_Y = (2.56, 2.56 + W)        # PMOS Activ
BUS_Y = 0.52                  # Metal1 bus, t7 to the t1 / t2 track (0.44 .. 0.60, M1.e from the rail)
BUS_VIA_Y = 0.59              # its Via1, landing 0.44 .. 0.74
LINK_Y = 3.24                 # Metal1 link of the two X contacts (3.16 .. 3.32, M1.e from VDD)
Y_LO, Y_HI = 1.58, 2.10       # the two routing levels in the gap (poly runs, pads, Metal1)
ENDCAP = 0.18
C_TRACK, CN_TRACK = 1, 2
TRACK_Y0 = 0.44               # full-height tracks from here to HEIGHT - TRACK_Y0


def draw_pair(row: Row, gl: int, gr: int):
    n_bot, p_top = N_Y[0] - ENDCAP, P_Y[1] + ENDCAP
    # Z: NMOS gate of gl -> PMOS gate of gr; its pad reaches the gr track on the high level
    row.wire("GatPoly", [(t(gl), n_bot), (t(gl), Y_LO), (t(gl + 1), Y_LO), (t(gl + 1), Y_HI),
                         (t(gr), Y_HI), (t(gr), p_top)], L)
    row.poly_contact(t(gl + 1), Y_HI)
    row.wire("Metal1", [(t(gl + 1), Y_HI), (t(gr), Y_HI)], 0.16)
    row.via1(t(gr), Y_HI)
    # PMOS gate of gl: a stub straight onto the gl track
    row.wire("GatPoly", [(t(gl), Y_HI), (t(gl), p_top)], L)
    row.poly_contact(t(gl), Y_HI)
    row.via1(t(gl), Y_HI)
    # NMOS gate of gr: a stub, Metal1 on the low level to the gl track
    row.wire("GatPoly", [(t(gr), n_bot), (t(gr), Y_LO)], L)
    row.poly_contact(t(gr), Y_LO)
    row.wire("Metal1", [(t(gl), Y_LO), (t(gr), Y_LO)], 0.16)
    row.via1(t(gl), Y_LO)


def draw_row(row: Row, names: dict, stub_track: int, bus_track: int):
    """names: contact track -> pin name (the output); stub_track: the track the t3 contact
    reaches by the stub; bus_track: the track the t7 contact reaches by the bus."""
    width = row.cell.width
    ymid_n, ymid_p = sum(N_Y) / 2, sum(P_Y) / 2
    # diffusion: PMOS Activ to the edge keep-out so its grown pSD meets the neighbour's
    row.rect("Activ", t(3) - 0.15, N_Y[0], t(11) + 0.15, N_Y[1], on=NMOS)
    row.rect("Activ", EDGE_KEEPOUT, P_Y[0], width - EDGE_KEEPOUT, P_Y[1], on=PMOS)
    for k in CONTACTS:
        for dev, ymid in ((NMOS, ymid_n), (PMOS, ymid_p)):
            row.contact(dev, t(k), ymid - 0.08)
            row.via1(t(k), ymid)
        y0, y1 = ymid_n - 0.15, ymid_p + 0.15
        if k in names:
            row.pin(names[k], "Metal2", t(k) - 0.10, y0, t(k) + 0.10, y1)
        else:
            row.rect("Metal2", t(k) - 0.10, y0, t(k) + 0.10, y1)
    # t3 -> its track: a Metal1 stub at the NMOS contact's height
    row.wire("Metal1", [(t(stub_track), ymid_n), (t(3), ymid_n)], 0.16)
    row.via1(t(stub_track), ymid_n)
    # t7 -> its track: down to the bus, along it, up by a Via1
    row.rect("Metal1", t(7) - 0.08, BUS_Y, t(7) + 0.08, ymid_n)
    row.wire("Metal1", [(t(bus_track), BUS_Y), (t(7), BUS_Y)], 0.16)
    row.rect("Metal1", t(bus_track) - 0.08, BUS_Y, t(bus_track) + 0.08, BUS_VIA_Y)
    row.via1(t(bus_track), BUS_VIA_Y)
    # the two X contacts: up from the PMOS contacts to the link
    row.wire("Metal1", [(t(5), LINK_Y), (t(11), LINK_Y)], 0.16)
    for k in (5, 11):
        row.rect("Metal1", t(k) - 0.08, ymid_p, t(k) + 0.08, LINK_Y)
    draw_pair(row, 4, 6)
    draw_pair(row, 8, 10)


def build():
    cell = new_cell(CELL, SITES)
    draw_row(Row(cell, upper=False), {9: "R"}, stub_track=CN_TRACK, bus_track=C_TRACK)
    draw_row(Row(cell, upper=True), {9: "RN"}, stub_track=C_TRACK, bus_track=CN_TRACK)
    for name, k in (("C", C_TRACK), ("CN", CN_TRACK), ("BN", 4), ("B", 6), ("A", 8), ("AN", 10)):
        cell.pin(name, "Metal2", t(k) - 0.10, TRACK_Y0, t(k) + 0.10, HEIGHT - TRACK_Y0)
    return cell
