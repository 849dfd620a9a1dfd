"""Every external tool knurl starts goes through run(): the one place for three rules (the
energy bench's long ngspice runs, which print their progress, hold a slot() and have no watchdog).

- A hang guard, never a verdict: each tool has a watchdog (WATCHDOG, seconds), at least ten
  times its longest run measured on two cores (docs/watchdogs.md). A run that outlives it
  raises ToolHang, which names the tool; the gates let it through instead of scoring it, so no
  gate's verdict depends on wall time.
- The whole tree dies with it: the tool runs in a session of its own (the kit's run_drc.py and
  run_lvs.py start KLayout, ORFS's make starts OpenROAD; with subprocess.run's own timeout only
  the direct child died and a KLayout deck ran on for an hour, orphaned).
- No more tools at once than this process's cores (knurl.cores.available()): the gates run DRC,
  LVS and both corners' ngspice from threads, and a pytest worker given one core runs them one
  at a time.
With $KNURL_TOOL_TIMES set, each run appends one JSON line (tool, seconds, watchdog) to that
file; a test session prints summary_lines() of it at its end (tests/conftest.py)."""
import json
import os
import signal
import subprocess
import threading
import time
from pathlib import Path

from . import cores
from .errors import KnurlError

# seconds; the longest run of each tool in a 2-core CI run is in docs/watchdogs.md. A caller
# whose runs grow with their input passes a timeout of its own, by count (ngspice's dual-line
# decks: knurl.signoff.sim.deck_timeout, per pulse).
WATCHDOG = {
    "magic": 600,
    "netgen": 300,
    "kit DRC": 1800,
    "kit LVS": 900,
    "ngspice": 1200,
    "iverilog": 60,
    "vvp": 60,
    "openroad": 900,
    "sta": 600,
    "klayout": 600,
    "ORFS": 7200,
}


class ToolHang(KnurlError):
    """A tool outlived its watchdog: a hang (or a machine far slower than any measured), not a
    finding about the cell. Gates do not score it; the command reports it and exits 2."""


_slots_lock = threading.Lock()
_slots: dict = {}


def slot() -> threading.BoundedSemaphore:
    """Held (`with tools.slot():`) while a tool runs: one of this process's cores. One
    semaphore per core count (tests change KNURL_CORES; a process keeps one in practice)."""
    n = cores.available()
    with _slots_lock:
        return _slots.setdefault(n, threading.BoundedSemaphore(n))


def run(cmd, tool: str, what: str = "", timeout: float | None = None, **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, **kwargs) with the tool's watchdog (or `timeout`), the process group
    killed on expiry (ToolHang), and one slot of this process's cores held while it runs."""
    if timeout is None:
        timeout = WATCHDOG[tool]
    kwargs.setdefault("stdin", subprocess.DEVNULL)
    if kwargs.pop("capture_output", False):
        kwargs["stdout"], kwargs["stderr"] = subprocess.PIPE, subprocess.PIPE
    with slot():
        start = time.monotonic()
        with subprocess.Popen(cmd, start_new_session=True, **kwargs) as p:
            try:
                out, err = p.communicate(timeout=timeout)
            except subprocess.TimeoutExpired:
                os.killpg(p.pid, signal.SIGKILL)
                p.communicate()
                _record(tool, what, time.monotonic() - start, timeout)
                raise ToolHang(f"{tool} hung: {what or Path(str(cmd[0])).name} did not end within its "
                               f"{timeout:.0f} s watchdog (a hang guard, not a verdict)") from None
            except BaseException:           # interrupted (Ctrl-C, a test's teardown): leave nothing behind
                os.killpg(p.pid, signal.SIGKILL)
                raise
        _record(tool, what, time.monotonic() - start, timeout)
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)


def _record(tool: str, what: str, seconds: float, timeout: float) -> None:
    _append({"tool": tool, "what": what, "seconds": round(seconds, 2), "watchdog": timeout})


def count(kind: str, n: int) -> None:
    """Adds n to the session's count of `kind` (checks simulated, damages run) beside its tool
    runs, so a run prints how much it checked and a faster run can show it checked no less."""
    _append({"count": kind, "n": n})


def _append(entry: dict) -> None:
    path = os.environ.get("KNURL_TOOL_TIMES")
    if not path:
        return
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)   # one write: lines never interleave
    try:
        os.write(fd, (json.dumps(entry) + "\n").encode())
    finally:
        os.close(fd)


def summary(path: Path) -> list:
    """Per tool and watchdog, from a KNURL_TOOL_TIMES file: (tool, runs, longest s, the watchdog,
    watchdog / longest, what the longest run was). A watchdog set by count (ngspice's per pulse)
    is a line of its own for each size."""
    runs: dict = {}
    for line in Path(path).read_text().splitlines():
        r = json.loads(line)
        if "tool" in r:
            runs.setdefault((r["tool"], r["watchdog"]), []).append(r)
    rows = []
    for (tool, watchdog), rs in sorted(runs.items()):
        longest = max(rs, key=lambda r: r["seconds"])
        rows.append((tool, len(rs), longest["seconds"], watchdog, watchdog / max(longest["seconds"], 0.01),
                     longest["what"]))
    return rows


def counts(path: Path) -> dict:
    """kind -> the sum of its counts in a KNURL_TOOL_TIMES file."""
    out: dict = {}
    for line in Path(path).read_text().splitlines():
        r = json.loads(line)
        if "count" in r:
            out[r["count"]] = out.get(r["count"], 0) + r["n"]
    return out


def summary_lines(path: Path) -> list:
    lines = [f"{'tool':10s} {'runs':>5s} {'longest':>9s} {'watchdog':>9s} {'ratio':>9s}  (the longest run)"]
    for tool, n, longest, watchdog, ratio, what in summary(path):
        lines.append(f"{tool:10s} {n:5d} {longest:8.1f}s {watchdog:8.0f}s {ratio:8.1f}x  ({what})")
    done = counts(path)
    if done:
        lines.append("counted: " + ", ".join(f"{n:,} {kind}" for kind, n in sorted(done.items())))
    return lines

