"""Magic extraction of a (flattened) GDS: a device netlist for LVS and an R+C netlist for simulation."""
from pathlib import Path

from .. import magic
from ..errors import KnurlError


def _read(gds: Path, top: str) -> str:
    # absolute paths: a `gds read` that found nothing still says "No errors found"
    return f"gds read {gds.resolve()}\nload {top}\nselect top cell\n"


def lvs_netlist(gds: Path, top: str, workdir: Path) -> Path:
    out = workdir / f"{top}.lvs.spice"
    out.unlink(missing_ok=True)
    tcl = _read(gds, top) + f"extract all\next2spice lvs\next2spice -o {out.resolve()}\n"
    magic.run_script(tcl, workdir, "extract_lvs")
    return _check(out, top)


def rc_netlist(gds: Path, top: str, workdir: Path) -> Path:
    """R+C extraction: extresist splits wires into resistor networks, coupling and area caps kept."""
    out = workdir / f"{top}.pex.spice"
    out.unlink(missing_ok=True)
    tcl = _read(gds, top) + (
        "extract do resistance\nextract all\n"
        "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
        "ext2spice lvs\next2spice cthresh 0\next2spice extresist on\n"
        f"ext2spice -o {out.resolve()}\n")
    magic.run_script(tcl, workdir, "extract_rc")
    return _check(out, top)


def _check(path: Path, top: str) -> Path:
    if not path.exists() or f".subckt {top}" not in path.read_text():
        raise KnurlError(f"magic extraction of {top} wrote no netlist (see {path.parent})")
    return path


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port names of `.subckt name ...` (continuation lines joined)."""
    lines = netlist.read_text().splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    raise KnurlError(f"{netlist} has no subcircuit {name}")
