"""knurl.tools.run: a tool that times out takes the tools it started with it (the kit's
run_drc.py left a KLayout deck running for an hour after its own timeout)."""
import os
import subprocess
import time

import pytest

from knurl import tools


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    with open(f"/proc/{pid}/stat") as f:          # a zombie waiting for its reaper is dead too
        return f.read().split()[2] != "Z"


def test_timeout_kills_the_grandchild(tmp_path):
    pidfile = tmp_path / "pid"
    with pytest.raises(subprocess.TimeoutExpired):
        tools.run(["bash", "-c", f"sleep 60 & echo $! > {pidfile}; wait"], timeout=1)
    pid = int(pidfile.read_text())
    for _ in range(50):
        if not _alive(pid):
            break
        time.sleep(0.05)
    assert not _alive(pid), "the grandchild outlived the timeout"


def test_output_and_exit_code_as_subprocess_run():
    done = tools.run(["bash", "-c", "echo out; echo err >&2; exit 3"], capture_output=True, text=True)
    assert (done.returncode, done.stdout, done.stderr) == (3, "out\n", "err\n")


@pytest.mark.needs("ngspice")
def test_ngspice_runs_on_one_thread(tmp_path):
    """Every knurl ngspice run reads the .spiceinit knurl.ngspice writes: one OpenMP thread (its
    threads spin-wait on cores the other runs use; knurl/ngspice.py)."""
    from knurl import ngspice
    deck = "* threads\nR1 a 0 1k\nV1 a 0 1\n.op\n.control\nrun\necho knurl_threads=$num_threads\n.endc\n.end\n"
    out = ngspice.run(deck, tmp_path, "threads")
    assert "knurl_threads=1\n" in out, out[-500:]
