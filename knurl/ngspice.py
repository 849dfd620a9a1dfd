"""Runs ngspice in batch with the kit's models (.spiceinit copied beside the deck)."""
import os
import re
import threading
from pathlib import Path

from . import pdk, tools
from .errors import KnurlError

# The kit's corners: name -> (mos library section, supply V, temperature C), as its Liberty names them.
CORNERS = {"tt": ("mos_tt", 1.20, 25.0), "ss": ("mos_ss", 1.08, 125.0)}


def corner(name: str) -> tuple[str, float, float]:
    if name not in CORNERS:
        raise KnurlError(f"unknown corner {name!r} (choose {', '.join(CORNERS)})")
    return CORNERS[name]


# ngspice is built with OpenMP and evaluates devices on as many threads as the process may use;
# with one ngspice per core already (pytest workers, the library's process pool, two benches
# side by side) those threads spin-wait on each other: an energy bench of 28 s alone took 673 s
# beside two busy loops on its two cores, with no change for OMP_NUM_THREADS (ngspice sets its
# own count). Our decks are small; parallel runs, not threads, use the cores.
SPICEINIT_TAIL = "\n* knurl: one thread per ngspice (knurl/ngspice.py)\nset num_threads=1\n"


def write_spiceinit(workdir: Path) -> Path:
    """The kit's .spiceinit beside a deck (a run-time copy), told to run on one thread.

    Written whole under another name and renamed into place: an ngspice already started in the
    same folder never reads it half-written (a truncated .spiceinit loads no model path, and the
    deck fails with "Could not find library file cornerMOSlv.lib")."""
    src = pdk.kit() / "libs.tech/ngspice/.spiceinit"
    if not src.is_file():
        raise KnurlError(f"kit .spiceinit missing: {src} (is PDK_ROOT right?)")
    workdir.mkdir(parents=True, exist_ok=True)
    dst = workdir / ".spiceinit"
    part = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    part.write_text(src.read_text() + SPICEINIT_TAIL)
    os.replace(part, dst)
    return dst


def model_lines(corner_name: str) -> str:
    section, _, temp = corner(corner_name)
    return f".lib cornerMOSlv.lib {section}\n.temp {temp}\n.options savecurrents=0\n"


def run(deck_text: str, workdir: Path, name: str, timeout: float | None = None) -> str:
    """ngspice -b on the deck in workdir; its output. timeout: the watchdog when a deck's size
    sets it (knurl.signoff.sim.deck_timeout), else the tool's (knurl.tools.WATCHDOG)."""
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck = workdir / f"{name}.cir"
    deck.write_text(deck_text)
    proc = tools.run([pdk.require("ngspice"), "-b", deck.name], "ngspice", deck.name, timeout=timeout,
                     cwd=workdir, env=pdk.tool_env(), capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    if proc.returncode != 0 or re.search(r"^Error|fatal error|simulation\(s\) aborted", out, re.M):
        first = next((l for l in out.splitlines() if "rror" in l), "see log")
        raise KnurlError(f"ngspice failed on {deck.name}: {first.strip()[:160]} (log: {workdir / (name + '.log')})")
    return out


def measurements(output: str) -> dict:
    """`.meas` results as name -> float (ngspice prints `name = value` lines)."""
    found = {}
    for m in re.finditer(r"^\s*([a-z_][\w]*)\s*=\s*([-+0-9.eE]+)", output, re.M | re.I):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return found
