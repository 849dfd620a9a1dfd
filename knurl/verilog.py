"""Expected outputs come from running the lab's Verilog model in Icarus Verilog, never from a
Python copy of the truth table."""
import itertools
from pathlib import Path

from . import pdk, tools
from .errors import KnurlError


def truth_table(model: Path, module: str, inputs: list[str], outputs: list[str], workdir: Path) -> list[dict]:
    """Every input combination (first input is the most significant bit) with the model's outputs."""
    workdir.mkdir(parents=True, exist_ok=True)
    bench = workdir / f"tb_{module}.v"
    regs = "\n".join(f"  reg {i};" for i in inputs)
    wires = "\n".join(f"  wire {o};" for o in outputs)
    conns = ", ".join(f".{p}({p})" for p in inputs + outputs)
    steps = []
    for combo in itertools.product((0, 1), repeat=len(inputs)):
        assigns = " ".join(f"{i} = {v};" for i, v in zip(inputs, combo))
        fmt = " ".join(["%b"] * len(outputs))
        steps.append(f"    {assigns} #1 $display(\"KNURL {fmt}\", {', '.join(outputs)});")
    bench.write_text(
        f"`timescale 1ns/1ps\nmodule tb;\n{regs}\n{wires}\n  {module} dut({conns});\n"
        "  initial begin\n" + "\n".join(steps) + "\n    $finish;\n  end\nendmodule\n")
    exe = workdir / f"tb_{module}.vvp"
    compile_ = tools.run([pdk.require("iverilog"), "-g2012", "-o", str(exe), str(model), str(bench)],
                         "iverilog", model.name, capture_output=True, text=True)
    if compile_.returncode != 0:
        raise KnurlError(f"iverilog could not compile {model.name}: {compile_.stderr.strip().splitlines()[0]}")
    run = tools.run([pdk.require("vvp"), str(exe)], "vvp", exe.name, capture_output=True, text=True)
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("KNURL ")]
    combos = list(itertools.product((0, 1), repeat=len(inputs)))
    if len(rows) != len(combos):
        raise KnurlError(f"the model {module} printed {len(rows)} of {len(combos)} rows")
    table = []
    for combo, row in zip(combos, rows):
        if any(v not in ("0", "1", "z") for v in row):
            raise KnurlError(f"the model {module} gives x for inputs {combo}")
        entry = dict(zip(inputs, combo))
        # z: the output is isolated (a pass gate off); it must stay at the mid level
        entry.update({o: (None if v == "z" else int(v)) for o, v in zip(outputs, row)})
        table.append(entry)
    return table
