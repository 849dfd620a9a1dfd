"""knurl.signoff.drc on a KLayout crash: the deck (one process, one thread) runs once more, and a second crash is
an error, never a clean result (no kit run here: knurl.tools.run is replaced)."""
import subprocess

import pytest

from knurl.errors import KnurlError
from knurl.signoff import drc

EMPTY_DB = '<?xml version="1.0"?><report-database><items></items></report-database>'


def _fake(run_dir, outcomes, calls):
    def run(cmd, tool, what="", **kwargs):
        assert tool == "kit DRC"                    # under that tool's watchdog
        calls.append(cmd)
        code = outcomes[len(calls) - 1]
        if code in (0, 1):
            (run_dir / "out.lyrdb").write_text(EMPTY_DB)
        return subprocess.CompletedProcess(cmd, code, "", "Segmentation fault" if code < 0 else "")
    return run


def test_crash_then_clean_reruns_the_same_single_thread_deck(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(drc.pdk, "kit", lambda: tmp_path)
    monkeypatch.setattr(drc.pdk, "eda_python", lambda: "python")
    monkeypatch.setattr(drc.tools, "run", _fake(tmp_path / "run", [-11, 0], calls))
    result = drc.run_drc(tmp_path / "x.gds", "x", tmp_path / "run")
    assert result.clean and len(calls) == 2
    assert calls[0] == calls[1] and "--mp=1" in calls[0] and "--density_thr=1" in calls[0]
    assert "crashed" in (tmp_path / "run" / "drc.log").read_text()


def test_two_crashes_are_an_error(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(drc.pdk, "kit", lambda: tmp_path)
    monkeypatch.setattr(drc.pdk, "eda_python", lambda: "python")
    monkeypatch.setattr(drc.tools, "run", _fake(tmp_path / "run", [-11, -11], calls))
    with pytest.raises(KnurlError):
        drc.run_drc(tmp_path / "x.gds", "x", tmp_path / "run")


def test_klayouts_own_crash_report_is_a_crash(tmp_path, monkeypatch):
    """The block's maximal deck died as KLayout reports it ("ERROR: Signal number: 11") and
    run_drc.py exited 1 beside the main deck's report: a crash, run again, not "exit 1 with no
    markers"."""
    calls = []
    monkeypatch.setattr(drc.pdk, "kit", lambda: tmp_path)
    monkeypatch.setattr(drc.pdk, "eda_python", lambda: "python")
    crashed_once = _fake(tmp_path / "run", [1, 0], calls)

    def run(cmd, tool, what="", **kwargs):
        done = crashed_once(cmd, tool, what, **kwargs)
        if len(calls) == 1:
            return subprocess.CompletedProcess(cmd, 1, "", "ERROR: Signal number: 11\nCalledProcessError")
        return done
    monkeypatch.setattr(drc.tools, "run", run)
    result = drc.run_drc(tmp_path / "x.gds", "x", tmp_path / "run", jobs=2)
    assert result.clean and len(calls) == 2 and "--mp=2" in calls[0] and "--density_thr=1" in calls[0]
