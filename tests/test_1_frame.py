"""Lab 01, the frame every cell sits in: its tap (and fill) cell through every gate, a tap
without its ties caught by LVS, and the tap rebuilt beside a reader never missing."""
import pytest

from knurl import lab as labs
from knurl.cli import run_gates
from conftest import CASES, ref_scores_full_marks


@pytest.mark.parametrize("name", ["01-frame"])
def test_reference_scores_full_marks(workdir, name, capsys):
    """`knurl ref LAB --strict`: every gate on the lab's tap and fill cells (proved in LVS by
    the probe cell), exit 0 only at full marks."""
    ref_scores_full_marks(name, capsys)


def test_tap_without_ties_fails_lvs(workdir, capsys):
    lab = labs.load("01-frame")
    run_gates(lab, CASES / "tap_without_ties.py", workdir / "build" / "fault", "damaged tap")
    out = capsys.readouterr().out
    tap_lvs = [l for l in out.splitlines() if l.startswith("  knurl_tap") and " LVS " in l][0]
    assert " 0/20" in tap_lvs, out


def test_tap_rebuilt_beside_a_reader_is_never_missing(workdir):
    """`knurl grade` runs labs in parallel processes and each builds the tap cell again: while one
    rebuilds it, another must never find build/frame/knurl_tap.gds missing or half written
    (it did: 0 points for every cell of labs 08 and 10 in a graded run)."""
    import threading

    import klayout.db as db
    from knurl.signoff.taps import tap_gds

    tap = tap_gds()
    done = threading.Event()
    errors = []

    def rebuild():
        try:
            for _ in range(3):
                tap_gds()
        except Exception as exc:          # reported below, not lost in the thread
            errors.append(exc)
        finally:
            done.set()

    thread = threading.Thread(target=rebuild)
    thread.start()
    looks = missing = 0
    while not done.is_set():
        looks += 1
        if not tap.is_file():
            missing += 1
    thread.join()
    assert not errors, errors
    assert looks > 100 and missing == 0, f"the tap was missing in {missing} of {looks} looks"
    layout = db.Layout()
    layout.read(str(tap))
    assert layout.cell("knurl_tap") is not None


def test_abut_neighbours_reach_furthest_with_their_psd():
    """ABUT's kit neighbour and the abutment array's are the kit cells whose pSD reaches furthest
    past the side facing our cell (a neighbour's pSD within 0.31 um of ours breaks pSD.b)."""
    import klayout.db as db
    from knurl import pdk
    from knurl.guards import abutarray
    from knurl.signoff import gates
    layout = db.Layout()
    layout.read(str(pdk.stdcell_gds()))
    psd, boundary = layout.find_layer(14, 0), layout.find_layer(189, 4)
    reach = {}
    for cell in layout.each_cell():
        box = cell.dbbox_per_layer(boundary)
        if not cell.name.startswith("sg13g2_") or box.empty() or abs(box.height() - 3.78) > 1e-6:
            continue
        polys = [p.bbox().to_dtype(layout.dbu) for p in db.Region(cell.begin_shapes_rec(psd)).merged().each()]
        polys = [b for b in polys if b.top > 1.0]          # not the substrate-tie strip at the rail
        if polys:
            reach[cell.name] = (round(-min(b.left for b in polys), 3), round(max(b.right for b in polys) - box.width(), 3))
    most_left, most_right = max(l for l, _ in reach.values()), max(r for _, r in reach.values())
    assert reach[gates.KIT_NEIGHBOUR] == (most_left, most_right) == (0.16, 0.16)
    assert reach[abutarray.KIT_LEFT][1] == most_right        # its right side faces the chain
    assert reach[abutarray.KIT_RIGHT][0] == most_left        # mirrored: its left side faces the chain


def test_nwell_tie_piece_holds_the_kits_minimum_activ_area():
    """A logic cell's NWell tie piece may stand alone beside a cell with no tie there: 0.41 um at
    the tie's 0.30 height holds the kit's Act.d (0.122 um2); 0.40 (0.120 um2) is refused in one line."""
    from knurl.errors import KnurlError
    from knurl.frame import new_cell, nwell_tie
    cell = new_cell("knurl_probe", 4)
    with pytest.raises(KnurlError, match="shorter than 0.41 um"):
        nwell_tie(cell, 1.0, 1.40)
    nwell_tie(cell, 1.0, 1.41)
    (tie,) = [b for b in cell.boxes if b.layer == "Activ" and b.on == "nwell_tie"]
    assert round((tie.x1 - tie.x0) * (tie.y1 - tie.y0), 4) >= 0.122
