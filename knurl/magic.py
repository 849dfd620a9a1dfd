"""Writes Magic Tcl and runs it with `magic -dnull -noconsole` on the kit's magicrc."""
from pathlib import Path

from . import pdk, tools
from .errors import KnurlError


def run_script(tcl: str, workdir: Path, name: str = "script") -> str:
    """Run one Tcl script in workdir; return Magic's output. A Magic crash or a Tcl error is a KnurlError."""
    workdir = workdir.resolve()   # Magic runs inside workdir: every path it gets is absolute
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    # `quit -noprompt` ends the batch run; a Tcl error before it would leave Magic waiting,
    # so the body runs inside catch and reports the error in one marker line.
    script.write_text(
        "if {[catch {\n" + tcl + "\n} err]} { puts \"KNURL-TCL-ERROR: $err\" }\nquit -noprompt\n"
    )
    cmd = [pdk.require("magic"), "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()), str(script)]
    proc = tools.run(cmd, "magic", script.name, cwd=workdir, env=pdk.tool_env(), capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    for line in out.splitlines():
        if line.startswith("KNURL-TCL-ERROR:"):
            raise KnurlError(f"magic: {line.split(':', 1)[1].strip()} (log: {workdir / (name + '.log')})")
    return out
