"""knurl.tools.run, the one way knurl starts a tool:
- a tool that outlives its watchdog takes the tools it started with it (the kit's run_drc.py
  left a KLayout deck running for an hour after its own timeout) and raises ToolHang naming it;
- a hang is no gate's verdict: it goes up to the command, which prints one line and exits 2;
- no more tools at once than the process's cores, and a pytest worker is given its share."""
import os
import threading
import time

import pytest

from knurl import cores, tools
from knurl.errors import KnurlError
from conftest import needs_tools


@pytest.fixture(autouse=True)
def _own_times(tmp_path, monkeypatch):
    """This module's planted hangs stay out of the run's record of tool times."""
    monkeypatch.setenv("KNURL_TOOL_TIMES", str(tmp_path / "tool-times.jsonl"))


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    with open(f"/proc/{pid}/stat") as f:          # a zombie waiting for its reaper is dead too
        return f.read().split()[2] != "Z"


def test_watchdog_kills_the_grandchild_and_names_the_tool(tmp_path):
    pidfile = tmp_path / "pid"
    with pytest.raises(tools.ToolHang, match=r"^magic hung: sleeper did not end within its 1 s watchdog"):
        tools.run(["bash", "-c", f"sleep 60 & echo $! > {pidfile}; wait"], "magic", "sleeper", timeout=1)
    pid = int(pidfile.read_text())
    for _ in range(50):
        if not _alive(pid):
            break
        time.sleep(0.05)
    assert not _alive(pid), "the grandchild outlived the timeout"


def test_output_and_exit_code_as_subprocess_run():
    done = tools.run(["bash", "-c", "echo out; echo err >&2; exit 3"], "magic", capture_output=True, text=True)
    assert (done.returncode, done.stdout, done.stderr) == (3, "out\n", "err\n")


@pytest.mark.needs("ngspice")
def test_ngspice_runs_on_one_thread(tmp_path):
    """Every knurl ngspice run reads the .spiceinit knurl.ngspice writes: one OpenMP thread (its
    threads spin-wait on cores the other runs use; knurl/ngspice.py)."""
    from knurl import ngspice
    deck = "* threads\nR1 a 0 1k\nV1 a 0 1\n.op\n.control\nrun\necho knurl_threads=$num_threads\n.endc\n.end\n"
    out = ngspice.run(deck, tmp_path, "threads")
    assert "knurl_threads=1\n" in out, out[-500:]



def test_spiceinit_rewritten_beside_a_running_ngspice_is_never_read_half_written(tmp_path):
    """Two runs in one folder each write the .spiceinit; one that reads it while the other writes
    must see it whole (a CI run of 8 workers once read it truncated: "Could not find library file
    cornerMOSlv.lib"). Two writers rewrite it 200 times each while a reader reads it throughout."""
    from knurl import ngspice
    whole = ngspice.write_spiceinit(tmp_path).read_text()
    done, reads, partial = threading.Event(), [0], [0]

    def reader():
        while not done.is_set():
            reads[0] += 1
            partial[0] += (tmp_path / ".spiceinit").read_text() != whole

    def writer():
        for _ in range(200):
            ngspice.write_spiceinit(tmp_path)

    watcher = threading.Thread(target=reader)
    watcher.start()
    writers = [threading.Thread(target=writer) for _ in range(2)]
    for t in writers:
        t.start()
    for t in writers:
        t.join()
    done.set()
    watcher.join()
    assert reads[0] > 0 and partial[0] == 0, f"{partial[0]} of {reads[0]} reads saw a half-written .spiceinit"
    assert [f.name for f in tmp_path.iterdir()] == [".spiceinit"], "a partial file was left behind"

def test_every_watchdog_is_a_hang_guard_of_minutes():
    """By count, not seconds, decides a gate; a watchdog only ends a hang: none is under a
    minute, and each tool knurl runs has one (docs/watchdogs.md holds the measured times)."""
    assert set(tools.WATCHDOG) >= {"magic", "netgen", "kit DRC", "kit LVS", "ngspice", "iverilog", "vvp",
                                   "openroad", "sta", "klayout", "ORFS"}
    assert min(tools.WATCHDOG.values()) >= 60
    from knurl.signoff import sim
    assert sim.deck_timeout(512) == 60 * 512 and sim.deck_timeout(4) == tools.WATCHDOG["ngspice"]


def _overlap(cores_given: str, runs: int, tmp_path, monkeypatch) -> int:
    """The most runs of tools.run alive at once, `runs` threads started together; read from the
    order of the runs' start and end lines (a count, not a time)."""
    monkeypatch.setenv("KNURL_CORES", cores_given)
    log = tmp_path / f"order-{cores_given}"
    go = threading.Barrier(runs)

    def one(i):
        go.wait()
        tools.run(["bash", "-c", f"echo start >> {log}; sleep 0.3; echo end >> {log}"], "magic", f"run {i}")

    threads = [threading.Thread(target=one, args=(i,)) for i in range(runs)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    alive = most = 0
    for line in log.read_text().split():
        alive += 1 if line == "start" else -1
        most = max(most, alive)
    return most


def test_no_more_tools_at_once_than_the_cores_given(tmp_path, monkeypatch):
    if cores.available() < 2:
        monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert _overlap("1", 3, tmp_path, monkeypatch) == 1
    assert _overlap("2", 4, tmp_path, monkeypatch) == 2


def test_a_pytest_worker_is_given_its_share_of_the_cores():
    workers = os.environ.get("PYTEST_XDIST_WORKER_COUNT")
    if workers is None:                     # a plain session (no xdist): nothing is shared out
        return
    assert int(os.environ["KNURL_CORES"]) == max(1, len(os.sched_getaffinity(0)) // int(workers))
    assert cores.available() * int(workers) <= max(int(workers), len(os.sched_getaffinity(0)))


def test_knurl_cores_only_lowers_the_count(monkeypatch):
    n = len(os.sched_getaffinity(0))
    for given, want in (("1", 1), (str(n + 5), n), ("0", n), ("two", n)):
        monkeypatch.setenv("KNURL_CORES", given)
        assert cores.available() == want, given


def test_hang_record_and_summary(tmp_path, monkeypatch):
    times = tmp_path / "tool-times.jsonl"
    tools.run(["true"], "vvp", "quick")
    with pytest.raises(tools.ToolHang):
        tools.run(["sleep", "5"], "sta", "stuck", timeout=0.5)
    tools.run(["true"], "vvp", "given", timeout=7)
    rows = {(r[0], r[3]): r for r in tools.summary(times)}
    assert sorted(rows) == [("sta", 0.5), ("vvp", 7), ("vvp", tools.WATCHDOG["vvp"])]
    assert rows["vvp", 7][1] == 1 and rows["vvp", 7][5] == "given"
    assert rows["sta", 0.5][4] == pytest.approx(1.0, abs=0.3)
    assert isinstance(tools.ToolHang("x"), KnurlError)


def test_counts_are_summed_beside_the_tool_runs(tmp_path):
    """What a run checked (SIM checks, damages) is counted in the same record, from every worker
    and subprocess, and printed under the tool table: a faster run shows it checked no less."""
    times = tmp_path / "tool-times.jsonl"
    tools.run(["true"], "vvp", "quick")
    tools.count("dual-line SIM checks", 36)
    tools.count("damages run", 2)
    tools.count("dual-line SIM checks", 6)
    assert tools.counts(times) == {"dual-line SIM checks": 42, "damages run": 2}
    assert [r[0] for r in tools.summary(times)] == ["vvp"]
    assert tools.summary_lines(times)[-1] == "counted: 2 damages run, 42 dual-line SIM checks"


@needs_tools
def test_a_hung_tool_is_no_gate_score_but_one_line_and_exit_2(workdir, monkeypatch, capsys):
    """netgen that never ends (a stand-in on PATH), its watchdog at 3 s: `knurl ref` scores no
    LVS 0/20 from it; it stops with one line naming netgen and exits 2."""
    from knurl.cli import main
    fake = workdir / "fake-bin"
    fake.mkdir()
    (fake / "netgen").write_text("#!/bin/sh\nexec sleep 600\n")
    (fake / "netgen").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    monkeypatch.setitem(tools.WATCHDOG, "netgen", 3)
    assert main(["ref", "03-feynman"]) == 2
    out, err = capsys.readouterr()
    assert err.splitlines() == [err.strip()] and err.startswith("knurl: netgen hung: "), err
    assert "/20" not in out, out


def test_the_write_guard_sees_new_changed_and_removed_files(tmp_path):
    """tests/conftest.py lists the checkout before and after a session; this is its comparison."""
    from conftest import checkout_files, written
    (tmp_path / "kept").write_text("a")
    (tmp_path / "changed").write_text("a")
    (tmp_path / "gone").write_text("a")
    (tmp_path / ".venv").mkdir()
    before = checkout_files(tmp_path)
    (tmp_path / "changed").write_text("abc")
    (tmp_path / "gone").unlink()
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "new.gds").write_text("x")
    (tmp_path / "build" / "test-outcomes.json").write_text("{}")
    (tmp_path / ".venv" / "ignored").write_text("x")
    assert written(before, checkout_files(tmp_path), {"build/test-outcomes.json"}) == \
        ["+ build/new.gds", "- gone", "~ changed"]
