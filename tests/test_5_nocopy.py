"""No copy of a kit cell: our references pass the XOR against every sg13g2_stdcell cell, and a
kit cell drawn into our frame is caught in either row, at any site, in any orientation."""
import subprocess
import sys

import pytest

from knurl.build import build_cells
from knurl.frame import HEIGHT, SITE_WIDTH, new_cell
from knurl.guards import nocopy
from conftest import CASES, load_case, report_table


@pytest.fixture(scope="module")
def kits():
    return nocopy.kit_cells()


def _check_cells(cells, outdir, kits):
    gds = build_cells(cells, outdir)
    shapes = []
    for cell in cells:
        layout = nocopy.read_gds(gds[cell.name])
        shapes.append(nocopy.read_shapes(layout, layout.cell(cell.name)))
    return nocopy.check(shapes, kits)


@pytest.mark.long(4)
def test_no_reference_cell_copies_a_kit_cell(workdir, kits, capsys, request):
    refs = nocopy.build_ours(workdir / "build" / "nocopy")
    assert refs, "no lab reference was built"
    results = nocopy.check_files(refs)
    assert len(results) == len(refs)
    copies = nocopy.report(results)
    out = capsys.readouterr().out
    report_table(request, "no copy of a kit cell: the nearest kit cells (XOR of Activ, GatPoly, Metal1)", out)
    assert copies == [], out
    for name, matches in results.items():
        assert len(matches) == len(kits) > 80
        assert all(m.area > 0 and m.placement for m in matches), (name, out)


def test_kit_inverter_copied_into_our_frame_is_caught(workdir, kits):
    cells = [load_case("nocopy_kit_inv").build()]
    (matches,) = _check_cells(cells, workdir / "case", kits).values()
    best = matches[0]
    assert best.copy and best.kit == "sg13g2_inv_1", best
    assert best.placement == "R0 lower x=0.00"


def test_copy_flipped_into_upper_row_one_site_in_is_caught(workdir, kits):
    case = load_case("nocopy_kit_inv")
    cell = new_cell("nocopy_kit_inv_upper", case.SITES + 1)
    for layer, on, x0, y0, x1, y1 in case.kit_boxes():
        # the kit's flipped row: y -> 7.56 - y, moved one site to the right
        cell.rect(layer, x0 + SITE_WIDTH, HEIGHT - y1, x1 + SITE_WIDTH, HEIGHT - y0, on=on)
    (matches,) = _check_cells([cell], workdir / "upper", kits).values()
    assert matches[0].copy and matches[0].kit == "sg13g2_inv_1", matches[0]
    assert matches[0].placement == "MX upper x=0.48"


def test_a_near_copy_is_measured_not_flagged(workdir, kits):
    case = load_case("nocopy_kit_inv")
    cell = new_cell("nocopy_kit_inv_near", case.SITES)
    boxes = case.kit_boxes()
    for layer, on, x0, y0, x1, y1 in boxes:
        cell.rect(layer, x0, y0, x1, y1, on=on)
    cell.rect("Metal1", 0.60, 1.60, 0.80, 1.80)     # one small extra Metal1 square
    (matches,) = _check_cells([cell], workdir / "near", kits).values()
    inv = next(m for m in matches if m.kit == "sg13g2_inv_1")
    assert not any(m.copy for m in matches)
    # what the square adds (less any kit Metal1 it lands on) and no more
    assert 0 < inv.area <= 0.04 + 1e-9, inv
    assert inv.per_layer["Activ"] == 0 and inv.per_layer["GatPoly"] == 0


def test_command_line_table_and_bad_input(workdir):
    run = subprocess.run([sys.executable, "-m", "knurl.guards.nocopy", str(CASES / "nocopy_kit_inv.py")],
                         capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "COPY of a kit cell: nocopy_kit_inv" in run.stdout
    assert "sg13g2_inv_1" in run.stdout.splitlines()[1]
    bad = subprocess.run([sys.executable, "-m", "knurl.guards.nocopy", str(workdir / "missing.py")],
                         capture_output=True, text=True)
    assert bad.returncode == 2
    assert bad.stderr.count("\n") == 1 and "no layout source" in bad.stderr, bad.stderr
