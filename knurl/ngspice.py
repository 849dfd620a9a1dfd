"""Runs ngspice in batch with the kit's models (.spiceinit copied beside the deck)."""
import re
import shutil
import subprocess
from pathlib import Path

from . import pdk
from .errors import KnurlError

# The kit's corners: name -> (mos library section, supply V, temperature C), as its Liberty names them.
CORNERS = {"tt": ("mos_tt", 1.20, 25.0), "ss": ("mos_ss", 1.08, 125.0)}


def corner(name: str) -> tuple[str, float, float]:
    if name not in CORNERS:
        raise KnurlError(f"unknown corner {name!r} (choose {', '.join(CORNERS)})")
    return CORNERS[name]


def model_lines(corner_name: str) -> str:
    section, _, temp = corner(corner_name)
    return f".lib cornerMOSlv.lib {section}\n.temp {temp}\n.options savecurrents=0\n"


def run(deck_text: str, workdir: Path, name: str, timeout: int = 600) -> str:
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk.kit() / "libs.tech/ngspice/.spiceinit", workdir / ".spiceinit")
    deck = workdir / f"{name}.cir"
    deck.write_text(deck_text)
    try:
        proc = subprocess.run([pdk.require("ngspice"), "-b", deck.name], cwd=workdir, env=pdk.tool_env(),
                              capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise KnurlError(f"ngspice did not finish {deck.name} within {timeout} s") from None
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
