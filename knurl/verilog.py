"""Expected outputs come from running the lab's Verilog model in Icarus Verilog, never from a
Python copy of the truth table."""
import itertools
import re
from pathlib import Path

from . import pdk, tools
from .errors import KnurlError

PORT_KINDS = ("input", "output", "inout")


def module_ports(model: Path, module: str) -> list[tuple[str, str]]:
    """(name, direction) of every port of a module's ANSI header, in order."""
    text = re.sub(r"/\*.*?\*/", "", re.sub(r"//.*", "", model.read_text()), flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;", text, re.S)
    if not m:
        raise KnurlError(f"{model}: no module {module}")
    ports, direction = [], None
    for item in m.group(1).split(","):
        words = item.split()
        if not words:
            continue
        if words[0] in PORT_KINDS:
            direction = words[0]
        if direction is None or "[" in item or len(words) > 3:
            raise KnurlError(f"{model}: module {module}: port '{item.strip()}' is not a one-bit ANSI port")
        ports.append((words[-1], direction))
    return ports


def check_ports(model: Path, plan) -> None:
    """The cell's module has the pin plan's signal pins, in order and direction: the pins of its
    LEF MACRO and Liberty cell, which a netlist from place and route connects by name."""
    have, want = module_ports(model, plan.name), plan.signal_pins()
    if have == want:
        return
    named = dict(have)
    lacks = [p for p, _ in want if p not in named]
    extra = [p for p, _ in have if p not in dict(want)]
    turned = [p for p, d in want if p in named and named[p] != d]
    why = (f"lacks {', '.join(lacks)}" if lacks else f"has {', '.join(extra)}, no pin of the plan" if extra
           else f"has {', '.join(turned)} in the other direction" if turned else
           f"lists its ports as {' '.join(p for p, _ in have)}, the plan as {' '.join(p for p, _ in want)}")
    raise KnurlError(f"{model}: module {plan.name} {why} (pins.toml is what the LEF and Liberty have)")


def cell_table(model: Path, plan, workdir: Path, outputs: list[str] | None = None) -> list[dict]:
    """The truth table of a planned cell's module (ports checked against the plan): indexed by
    plan.model_inputs(), each complement line driven to the inverse of its true line, each power
    clock at its 1 (the true line 1, the complement 0); outputs: every output line unless named."""
    check_ports(model, plan)
    clocks = plan.clocks()
    pairs = plan.pairs("input")
    complements = {c: t for t, c in pairs if t not in clocks}
    held = {line: level for t, c in pairs if t in clocks for line, level in ((t, 1), (c, 0))}
    if outputs is None:
        outputs = [p for p, d in plan.signal_pins() if d == "output"]
    return truth_table(model, plan.name, plan.model_inputs(), outputs, workdir, complements, held)


def truth_table(model: Path, module: str, inputs: list[str], outputs: list[str], workdir: Path,
                complements: dict | None = None, held: dict | None = None) -> list[dict]:
    """Every input combination (first input is the most significant bit) with the model's outputs.
    complements: complement port -> its true input (driven to the inverse); held: port -> 0 or 1.
    Every input port of the module is driven: an open one would read z, and a model that decodes
    its pairs gives x for it."""
    complements, held = complements or {}, held or {}
    ports = dict(module_ports(model, module))
    driven = list(inputs) + list(complements) + list(held)
    wrong = [p for p in driven if ports.get(p) != "input"] + [p for p in outputs if ports.get(p) != "output"]
    if wrong:
        raise KnurlError(f"{model.name}: module {module} has no such port (or not in that direction): {', '.join(wrong)}")
    open_ = [p for p, d in ports.items() if d == "input" and p not in driven]
    if open_:
        raise KnurlError(f"{model.name}: the table of {module} leaves input {', '.join(open_)} open")
    workdir.mkdir(parents=True, exist_ok=True)
    bench = workdir / f"tb_{module}.v"
    regs = "\n".join(f"  reg {i};" for i in inputs)
    wires = "\n".join(f"  wire {o};" for o in outputs)
    conns = ", ".join([f".{p}({p})" for p in inputs] + [f".{c}(~{t})" for c, t in complements.items()]
                      + [f".{p}(1'b{v:d})" for p, v in held.items()] + [f".{p}({p})" for p in outputs])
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
