"""The `knurl` command, end to end with the real tools: list, start (never overwriting), check of
the student's stub (scored low, without a crash), grade; and bad input as one line and exit 2:
an unknown lab, a layout source that raises, exits or draws without end, a file that is not a
GDS, a missing tool or kit. (The references through `knurl ref`: test_1_frame.py and
test_2_transmission_gate_labs.py.)"""
import subprocess

import pytest

from knurl import lab as labs
from knurl.cli import main
from knurl.errors import KnurlError
from knurl.signoff import gates
from conftest import knurl_cmd

FULL = sum(gates.POINTS.values())


def test_list_shows_every_lab_and_a_started_one(workdir, capsys):
    assert main(["start", "02-tg-pair"]) == 0
    capsys.readouterr()
    assert main(["list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [l.split()[0] for l in lines] == [l.name for l in labs.all_labs()]
    started = [l for l in lines if l.endswith("started in ./02-tg-pair")]
    assert len(started) == 1 and "knurl_tgpair" in started[0]
    assert sum(l.endswith("not started") for l in lines) == len(lines) - 1


def test_grade_all_scores_every_started_lab(workdir, capsys):
    """`knurl grade --all`: the started labs (here one, its stub) through every gate, the table;
    --strict exits 1 below full marks."""
    assert main(["start", "02-tg-pair"]) == 0
    assert main(["grade", "--all", "--strict", "--jobs", "1"]) == 1
    out = capsys.readouterr().out
    table = out[out.index("\ngrade\n"):].split("\n")[2:]
    rows = [l.split() for l in table if l.strip()]
    assert len(rows) == 1 and rows[0][0] == "02-tg-pair", out
    got, total = map(int, rows[0][1].split("/"))
    assert total == FULL and got < FULL, out          # the stub does not pass every gate


def test_stub_scores_low_without_crashing(workdir, capsys):
    assert main(["start", "03-feynman"]) == 0
    assert (workdir / "03-feynman" / "layout.py").exists()
    assert main(["check", "03-feynman"]) == 0
    out = capsys.readouterr().out
    total_line = [l for l in out.splitlines() if "total" in l][-1]
    got = int(total_line.split("total")[1].split("/")[0])
    assert got <= FULL // 2, out
    assert "LVS     0/20" in out and "SIM     0/20" in out and "PINS    0/20" in out, out


def test_start_never_overwrites(workdir, capsys):
    assert main(["start", "03-feynman"]) == 0
    mine = workdir / "03-feynman" / "layout.py"
    mine.write_text("# my work\n")
    assert main(["start", "03-feynman"]) == 2
    assert "exists" in capsys.readouterr().err
    assert mine.read_text() == "# my work\n"
    assert main(["start", "03-feynman", "--force"]) == 0
    moved = [p for p in workdir.iterdir() if p.name.startswith("03-feynman.old-")]
    assert len(moved) == 1 and (moved[0] / "layout.py").read_text() == "# my work\n"


def _run_cli(args, cwd, env=None):
    return subprocess.run(knurl_cmd() + args, cwd=cwd, capture_output=True, text=True, env=env)


def _one_line_error(proc):
    assert proc.returncode != 0
    assert "Traceback" not in proc.stderr
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and lines[0].startswith("knurl: "), proc.stderr
    return lines[0]


def test_unknown_lab_is_one_line(workdir):
    assert "unknown lab" in _one_line_error(_run_cli(["check", "99-nope"], workdir))
    assert "unknown lab" in _one_line_error(_run_cli(["ref", "99-nope"], workdir))


def test_layout_source_that_raises_is_one_line(workdir):
    assert main(["start", "03-feynman"]) == 0
    (workdir / "03-feynman" / "layout.py").write_text("def build():\n    return 1 / 0\n")
    msg = _one_line_error(_run_cli(["check", "03-feynman"], workdir))
    assert "ZeroDivisionError" in msg and "line 2" in msg


def test_layout_source_that_exits_is_one_line_and_exit_2(workdir):
    """sys.exit(3) in a layout source made `knurl check` exit 3 with nothing printed."""
    assert main(["start", "03-feynman"]) == 0
    (workdir / "03-feynman" / "layout.py").write_text("import sys\n\ndef build():\n    sys.exit(3)\n")
    proc = _run_cli(["check", "03-feynman"], workdir)
    msg = _one_line_error(proc)
    assert proc.returncode == 2 and "layout.py" in msg and "sys.exit(3)" in msg and "line 4" in msg, msg
    (workdir / "03-feynman" / "layout.py").write_text("import sys\nsys.exit('no')\n")
    assert "sys.exit('no')" in _one_line_error(_run_cli(["check", "03-feynman"], workdir))


def test_layout_source_that_draws_without_end_stops_at_the_cap(workdir):
    from knurl import draw
    assert main(["start", "03-feynman"]) == 0
    (workdir / "03-feynman" / "layout.py").write_text(
        "from knurl.draw import Cell\n\ndef build():\n    c = Cell('knurl_feynman', 4.8, 7.56)\n"
        "    while True:\n        c.rect('Metal1', 0, 0, 1, 1)\n")
    proc = _run_cli(["check", "03-feynman"], workdir)
    msg = _one_line_error(proc)
    assert proc.returncode == 2 and f"drew more than {draw.SHAPE_CAP:,} shapes" in msg and "layout.py" in msg, msg
    # the cap is by count: the largest reference draws well under it, and exactly the cap is allowed
    from knurl.build import load_source
    biggest = max(sum(len(c.boxes) + len(c.markers) for c in load_source(lab.file("reference.py")))
                  for lab in labs.all_labs())
    assert biggest * 10 < draw.SHAPE_CAP
    src = workdir / "at_cap.py"
    src.write_text(f"from knurl.draw import Cell\n\ndef build():\n    c = Cell('x', 1, 1)\n"
                   f"    for _ in range({draw.SHAPE_CAP}):\n        c.rect('Metal1', 0, 0, 1, 1)\n    return c\n")
    assert len(load_source(src)[0].boxes) == draw.SHAPE_CAP
    src.write_text(src.read_text().replace(f"range({draw.SHAPE_CAP})", f"range({draw.SHAPE_CAP + 1})"))
    with pytest.raises(KnurlError, match="drew more than"):
        load_source(src)


def test_gds_that_is_not_one_is_one_line(workdir):
    from knurl.assemble import read_gds
    from knurl.errors import KnurlError
    bad = workdir / "bad.gds"
    bad.write_text("this is not a GDS stream\n")
    with pytest.raises(KnurlError, match="not a readable GDS"):
        read_gds(bad)


def test_missing_tool_is_one_line(workdir):
    import os
    # a PATH of one empty folder: no magic (nor any other tool); python is reached by its full path
    (workdir / "empty-bin").mkdir()
    env = dict(os.environ, PATH=str(workdir / "empty-bin"))
    msg = _one_line_error(_run_cli(["ref", "03-feynman"], workdir, env))
    assert "magic" in msg and "not on PATH" in msg


def test_missing_kit_is_one_line(workdir):
    import os
    env = dict(os.environ, PDK_ROOT=str(workdir / "no-kit"))
    assert "kit" in _one_line_error(_run_cli(["ref", "03-feynman"], workdir, env))
