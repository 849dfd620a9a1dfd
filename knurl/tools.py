"""Runs a tool that starts tools of its own (the kit's run_drc.py and run_lvs.py start KLayout,
ORFS's make starts OpenROAD): in a session of its own, so a timeout ends the whole tree. With
subprocess.run's own timeout only the direct child dies and a KLayout deck runs on, orphaned,
taking a core from everything after it."""
import os
import signal
import subprocess


def run(cmd, timeout: float | None = None, **kwargs) -> subprocess.CompletedProcess:
    """subprocess.run(cmd, timeout=timeout, **kwargs), but a timeout kills the process group.
    Raises subprocess.TimeoutExpired as subprocess.run does."""
    kwargs.setdefault("stdin", subprocess.DEVNULL)
    if kwargs.pop("capture_output", False):
        kwargs["stdout"], kwargs["stderr"] = subprocess.PIPE, subprocess.PIPE
    with subprocess.Popen(cmd, start_new_session=True, **kwargs) as p:
        try:
            out, err = p.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.communicate()
            raise
        except BaseException:           # interrupted (Ctrl-C, a test's teardown): leave nothing behind
            os.killpg(p.pid, signal.SIGKILL)
            raise
    return subprocess.CompletedProcess(p.args, p.returncode, out, err)
