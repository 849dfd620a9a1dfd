"""The library views (lef/, lib/, verilog/): regenerated and compared with the committed ones,
read by OpenSTA beside the kit's Liberty, every Liberty group re-simulated with ngspice at drawn
grid points (and one arc per cell between them), and the damaged copies of
tests/cases/views_damage.py caught."""
import importlib.util
import itertools
import json
import math
import os
import random
import re
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from knurl import cores
from knurl import lab as labs
from knurl.errors import KnurlError
from knurl.views import characterize as ch
from knurl.views import lef, liberty, resim, library as views
from conftest import CASES, ROOT, report_table

needs_tools = pytest.mark.needs("ngspice", "magic", "kit")
TOLERANCE = 0.10       # a re-simulated arc against its interpolated table value
JOBS = int(os.environ.get("KNURL_VIEWS_JOBS", cores.available()))
# the re-simulations' draws: fixed, so two runs of one tree simulate the same points; printed at
# the end of the run, and KNURL_SEED=N draws others (the seed is in every failure)
ARC_SEED, GROUP_SEED = 1, 2


def _seed(request, test_seed: int) -> int:
    seed = int(os.environ.get("KNURL_SEED", test_seed))
    report_table(request, f"re-simulation seed of {request.node.name}",
                 f"seed {seed} (fixed: {test_seed}; KNURL_SEED=N draws others)")
    return seed


def _damage():
    spec = importlib.util.spec_from_file_location("views_damage", CASES / "views_damage.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def committed(rel: Path) -> str:
    path = ROOT / rel
    assert path.exists(), f"{rel} is not committed: run `make views`"
    return path.read_text()


def all_cells() -> list:
    return [c.name for l in labs.library_labs() for c in l.cells]


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    """Every lab's reference built and extracted in its tap context (no characterisation)."""
    work = tmp_path_factory.mktemp("views_prep")
    _, _, specs, gds = views.prepare(work, JOBS, log=lambda s: None)
    return work, {s.name: s for s in specs}, gds


# -- coverage and regeneration --------------------------------------------------------------
def test_views_cover_every_cell():
    cells = all_cells()
    lef_macros = set(lef.read_pins(committed(views.LEF_FILE)))
    assert lef_macros == set(cells), f"LEF macros {sorted(lef_macros)} vs cells {cells}: run `make views`"
    for corner in liberty.CORNERS:
        lib = liberty.parse(ROOT / views.lib_file(corner))
        names = {str(c.args[0]).strip('"') for c in lib.get_groups("cell")}
        assert names == set(cells), f"{views.lib_file(corner)}: {sorted(names)} vs {cells}: run `make views`"
    text = committed(views.VERILOG_FILE)
    for cell in cells:
        assert f"module {cell} " in text or f"module {cell}(" in text, f"{cell} missing from knurl.v"


@needs_tools
def test_lef_and_verilog_equal_regenerated(tmp_path):
    """LEF and Verilog need no simulator: regenerated whole on every landing, equal to the letter."""
    assert views.lef_only(tmp_path) == committed(views.LEF_FILE), "lef/knurl.lef is stale: run `python -m knurl.views --lef-only`"
    assert views.verilog_text(labs.library_labs()) == committed(views.VERILOG_FILE), "verilog/knurl.v is stale"


# -- the Verilog model's ports: the LEF's and the Liberty's pins (shared case c-verilog-ports) -
# Each committed file read by a tool of the field, not by knurl: the Verilog by Yosys (its JSON
# keeps a module's port order), the LEF and both Liberty files by OpenROAD (odb and OpenSTA).
VERILOG_PORTS_CASE = ROOT.parent / "shared" / "cases" / "c-verilog-ports"


def _tool(cmd: list, work: Path, name: str) -> str:
    run = subprocess.run(cmd, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL, cwd=work)
    text = run.stdout + run.stderr
    (work / f"{name}.log").write_text(text)
    assert run.returncode == 0, f"{cmd[0]} failed ({name}):\n{text[-2000:]}"
    return text


def _verilog_ports(verilog: Path, work: Path) -> dict:
    """{module: [(port, direction)]} in header order, as Yosys reads the file."""
    out = work / f"{verilog.stem}.json"
    _tool(["yosys", "-q", "-p", f"read_verilog {verilog}; write_json {out}"], work, f"yosys_{verilog.stem}")
    modules = json.loads(out.read_text())["modules"]
    return {m: [(p, d["direction"]) for p, d in v["ports"].items()] for m, v in modules.items()}


def _lef_lib_pins(lef_file: Path, lib_files: list, work: Path, name: str) -> tuple:
    """OpenROAD's reading: {macro: [(pin, direction)]} of each MACRO's SIGNAL pins in order, and
    {library: {cell: {(pin, direction)}}} of each Liberty file (a three-state output is an output)."""
    tech = liberty.kit_lib("typ").parent.parent / "lef" / "sg13g2_tech.lef"
    script = work / f"{name}.tcl"
    script.write_text("\n".join(
        [f"read_lef {tech}", f"read_lef {lef_file}", *(f"read_liberty {p}" for p in lib_files),
         "foreach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] { puts \"KNURL-MACRO [$m getName]\"",
         "  foreach t [$m getMTerms] { puts \"KNURL-LEF [$m getName] [$t getName] [$t getIoType] [$t getSigType]\" } } }",
         "foreach lib [get_libs *] { foreach cell [get_lib_cells [get_name $lib]/*] {",
         "  puts \"KNURL-CELL [get_name $lib] [get_name $cell]\"",
         "  foreach pin [get_lib_pins -of_objects $cell] {",
         "    puts \"KNURL-LIB [get_name $lib] [get_name $cell] [get_name $pin] [get_property $pin direction]\" } } }",
         "exit"]) + "\n")
    text = _tool(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work, name)
    lef_pins, lib_pins = {}, {}
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "KNURL-MACRO":
            lef_pins[w[1]] = []
        elif w[0] == "KNURL-LEF" and w[4] == "SIGNAL":
            lef_pins[w[1]].append((w[2], w[3].lower()))
        elif w[0] == "KNURL-CELL":
            lib_pins.setdefault(w[1], {})[w[2]] = set()
        elif w[0] == "KNURL-LIB":
            lib_pins[w[1]][w[2]].add((w[3], "output" if w[4] == "tristate" else w[4]))
    return lef_pins, lib_pins


def _port_problems(modules: dict, lef_pins: dict, lib_pins: dict) -> list:
    """Each cell's module has the LEF MACRO's signal pins in their order and direction, and the
    pins of its cell in every Liberty file; every module, MACRO and cell has the other two."""
    out = []
    cells = sorted(set(modules) | set(lef_pins) | {c for cells in lib_pins.values() for c in cells})
    for cell in cells:
        ports, pins = modules.get(cell), lef_pins.get(cell)
        if ports is None or pins is None:
            out.append(f"{cell}: {'no module in the Verilog' if ports is None else 'no MACRO in the LEF'}")
            continue
        if ports != pins:
            out.append(f"{cell}: module ports {' '.join(p + ':' + d for p, d in ports)}; "
                       f"LEF pins {' '.join(p + ':' + d for p, d in pins)}")
        for lib, lib_cells in sorted(lib_pins.items()):
            if cell not in lib_cells:
                out.append(f"{cell}: no cell in {lib}")
            elif set(ports) != lib_cells[cell]:
                out.append(f"{cell}: module ports differ from {lib}'s pins by "
                           f"{' '.join(sorted(p + ':' + d for p, d in set(ports) ^ lib_cells[cell]))}")
    return out


def _port_damages(verilog: str, lef_text: str, libs: dict) -> list:
    """(what, verilog, lef, {file name: text}): one thing changed in each, the rest committed."""
    def once(text, old, new):
        assert text.count(old) == 1, old
        return text.replace(old, new)
    start = verilog.index("module knurl_feynman ")
    end = verilog.index("endmodule", start) + len("endmodule")
    before = ("module knurl_feynman (input A, input B, output Q, output QN);\n  assign Q  = A ^ B;\n"
              "  assign QN = ~(A ^ B);\nendmodule")
    start2 = verilog.index("module knurl_maj3_2 ")
    end2 = verilog.index("endmodule", start2) + len("endmodule")
    um = lef_text.index("MACRO knurl_uma")
    uma = once(once(lef_text[um:lef_text.index("END knurl_uma")], "  PIN SN\n", "  PIN SX\n"), "  END SN\n", "  END SX\n")
    uma += lef_text[lef_text.index("END knurl_uma"):]

    def without(text, start):        # a pin group up to its closing brace (4 spaces in)
        return text[:start] + text[text.index("\n    }\n", start) + len("\n    }\n"):]
    typ, slow = (views.lib_file(c).name for c in liberty.CORNERS)
    tg = libs[typ].index("  cell (knurl_tgpair) {")
    cn = libs[typ].index("    pin (CN) {", tg)
    pe = libs[slow].index("  cell (knurl_peres) {")
    rn = libs[slow].index("    pin (RN) {", pe)
    return [
        ("knurl_feynman's module as before issue 49 (A, B, Q, QN)", verilog[:start] + before + verilog[end:], lef_text, libs),
        ("knurl_fredkin's B / BN and C / CN pairs in the other order",
         once(verilog, "input B, input BN, input C, input CN,\n                      output Q",
              "input C, input CN, input B, input BN,\n                      output Q"), lef_text, libs),
        ("knurl_toffoli's RN an inout", once(verilog, "input CN, output R, output RN);", "input CN, output R, inout RN);"), lef_text, libs),
        ("knurl_fa_1 with a port more (TE)", once(verilog, "module knurl_fa_1 (input A,", "module knurl_fa_1 (input TE, input A,"),
         lef_text, libs),
        ("knurl_maj3_2's module removed", verilog[:start2] + verilog[end2:], lef_text, libs),
        ("knurl_uma's LEF pin SN renamed SX", verilog, lef_text[:um] + uma, libs),
        (f"knurl_tgpair's pin CN removed from {typ}", verilog, lef_text, {**libs, typ: without(libs[typ], cn)}),
        (f"knurl_peres's pin RN removed from {slow}", verilog, lef_text, {**libs, slow: without(libs[slow], rn)}),
    ]


@pytest.mark.needs("yosys", "openroad", "kit")
def test_every_module_has_the_lef_and_liberty_pins(tmp_path, request):
    """c-verilog-ports, for every cell: the module's ports in verilog/knurl.v (Yosys) are the
    MACRO's SIGNAL pins in lef/knurl.lef, in order and direction, and the cell's pins in both
    Liberty files (OpenROAD); the same judgement fails on each damaged copy of _port_damages."""
    lib_files = [ROOT / views.lib_file(c) for c in liberty.CORNERS]
    modules = _verilog_ports(ROOT / views.VERILOG_FILE, tmp_path)
    lef_pins, lib_pins = _lef_lib_pins(ROOT / views.LEF_FILE, lib_files, tmp_path, "committed")
    assert set(lef_pins) == set(all_cells()) and len(lib_pins) == len(lib_files)
    problems = _port_problems(modules, lef_pins, lib_pins)
    assert not problems, "\n".join(problems)
    rows, missed = [], []
    for what, verilog, lef_text, libs in _port_damages(committed(views.VERILOG_FILE), committed(views.LEF_FILE),
                                                       {p.name: p.read_text() for p in lib_files}):
        work = tmp_path / f"damage{len(rows)}"
        work.mkdir()
        (work / "knurl.v").write_text(verilog)
        (work / "knurl.lef").write_text(lef_text)
        for name, text in libs.items():
            (work / name).write_text(text)
        try:
            found = _port_problems(_verilog_ports(work / "knurl.v", work),
                                   *_lef_lib_pins(work / "knurl.lef", [work / p.name for p in lib_files], work, "damaged"))
        except AssertionError as e:          # a copy a tool cannot read is no pass either
            found = [f"unread: {str(e).splitlines()[0]}"]
        rows.append(f"{what}: {'failed, as it must (' + found[0] + ')' if found else 'PASSED'}")
        if not found:
            missed.append(what)
    report_table(request, "c-verilog-ports: every module's ports against the LEF's and both Liberty files' pins",
                 "\n".join(rows) + f"\nPASS: {len(modules)} modules, {sum(len(p) for p in modules.values())} ports "
                 "equal to the LEF's and both Liberty files' pins\n")
    assert not missed, "damaged copies that passed: " + "; ".join(missed)


@pytest.mark.needs("iverilog")
def test_c_verilog_ports_netlist_elaborates_and_gives_the_feynman_function(tmp_path, request):
    """c-verilog-ports as its README runs it: `iverilog -o gl.vvp gl.v verilog/knurl.v` elaborates
    (it printed 2 errors, AN and BN no ports of u0); then tests/cases/gl_feynman_tb.v drives gl.v's
    top over the four states of its pairs: Q = A xor B and QN its complement, as the case expects."""
    gl = VERILOG_PORTS_CASE / "gl.v"
    if not gl.is_file():
        pytest.fail(f"{gl} is missing: CI runs with ../shared beside the clone", pytrace=False)
    knurl_v = ROOT / views.VERILOG_FILE
    printed = _tool(["iverilog", "-o", "gl.vvp", str(gl), str(knurl_v)], tmp_path, "case")
    assert printed == "", printed
    _tool(["iverilog", "-o", "tb.vvp", str(CASES / "gl_feynman_tb.v"), str(gl), str(knurl_v)], tmp_path, "bench")
    out = _tool(["vvp", "-n", "tb.vvp"], tmp_path, "vvp")
    rows = [tuple(line.split()[1:]) for line in out.splitlines() if line.startswith("KNURL ")]
    expected = [("0", "0", "0", "1"), ("0", "1", "1", "0"), ("1", "0", "1", "0"), ("1", "1", "0", "1")]
    report_table(request, "c-verilog-ports: gl.v with verilog/knurl.v in Icarus Verilog",
                 "iverilog -o gl.vvp gl.v verilog/knurl.v: elaborated, nothing printed\n"
                 + "\n".join(f"A={r[0]} B={r[1]}: Q={r[2]} QN={r[3]}" for r in rows)
                 + f"\n{'PASS' if rows == expected else 'FAIL'}: Q = A xor B, QN = not Q\n")
    assert rows == expected


def _liberty_value(expr: str, values: dict) -> int:
    """A Liberty function (!, *, +, parentheses, as the writer spells it) at the given inputs."""
    py = re.sub(r"[A-Za-z_]\w*", lambda m: str(values[m.group(0)]), expr)
    assert re.fullmatch(r"[01()!*+ ]*", py), f"a Liberty function this test does not read: {expr}"
    return int(bool(eval(py.replace("!", " not ").replace("*", " and ").replace("+", " or "), {"__builtins__": {}})))


def _gl_states(plan) -> list:
    """(kind, {input pin: level}) of a planned cell: every state of its logic pairs (each
    complement the inverse, the power clocks at their 1), then each logic pair with both lines
    at 1 and both at 0 under every state of the others, then each power clock at its 0."""
    inputs, clocks = plan.model_inputs(), plan.clocks()
    comp = dict(plan.pairs("input"))

    def lines(state, clock_level=1):
        levels = {}
        for t, v in state.items():
            levels[t] = v
            if comp.get(t):
                levels[comp[t]] = 1 - v
        for t in clocks:
            levels[t], levels[comp[t]] = clock_level, 1 - clock_level
        return levels
    combos = [dict(zip(inputs, c)) for c in itertools.product((0, 1), repeat=len(inputs))]
    out = [("valid", lines(s)) for s in combos]
    for t in inputs:
        if comp.get(t):
            out += [(f"{t} {comp[t]} at {v}{v}", {**lines(s), t: v, comp[t]: v}) for s in combos for v in (0, 1)]
    if clocks:
        out += [("clock at 0", lines(s, 0)) for s in combos]
    return out


@pytest.mark.needs("iverilog", "openroad", "kit")
def test_every_cell_simulates_in_a_netlist_of_its_lef_pins(tmp_path, request):
    """Every cell instantiated as place and route writes it (every SIGNAL pin of its LEF MACRO
    connected by name) elaborates with verilog/knurl.v without a warning; over every state of its
    pairs (complements inverse, power clocks at their 1) each output is what both Liberty files'
    `function` and `three_state` give (so each complement output the inverse of its true one);
    a pair with equal lines, or a power clock at its 0, gives x on some output."""
    lib_files = [ROOT / views.lib_file(c) for c in liberty.CORNERS]
    lef_pins, _ = _lef_lib_pins(ROOT / views.LEF_FILE, lib_files, tmp_path, "read")
    plans = {c.name: c for l in labs.library_labs() for c in l.cells}
    funcs = []
    for path in lib_files:
        lib = liberty.parse(path)
        funcs.append({str(c.args[0]).strip('"'): {str(p.args[0]).strip('"'): (str(p["function"]).strip('"'),
                                                                                str(p["three_state"] or "").strip('"'))
                                                    for p in c.get_groups("pin") if p["function"] is not None}
                      for c in lib.get_groups("cell")})
    decls, insts, steps, expect = [], [], [], []
    for cell, pins in lef_pins.items():
        if not pins:
            insts.append(f"  {cell} u_{cell} ();")
            continue
        outs = [p for p, d in pins if d == "output"]
        decls += [f"  {'reg' if d == 'input' else 'wire'} {cell}__{p};" for p, d in pins]
        insts.append(f"  {cell} u_{cell} ({', '.join(f'.{p}({cell}__{p})' for p, _ in pins)});")
        for kind, levels in _gl_states(plans[cell]):
            assigns = " ".join(f"{cell}__{p} = {v};" for p, v in levels.items())
            steps.append(f"    {assigns} #1 $display(\"KNURL {len(expect)} {' '.join(['%b'] * len(outs))}\", "
                         f"{', '.join(f'{cell}__{o}' for o in outs)});")
            expect.append((cell, kind, levels, outs))
    (tmp_path / "gl.v").write_text("module gl_all;\n" + "\n".join(decls + insts)
                                   + "\n  initial begin\n" + "\n".join(steps) + "\n    $finish;\n  end\nendmodule\n")
    printed = _tool(["iverilog", "-g2012", "-Wall", "-o", "gl.vvp", "gl.v", str(ROOT / views.VERILOG_FILE)], tmp_path, "gl")
    assert "warning" not in printed.lower() and "error" not in printed.lower(), printed[-2000:]
    out = _tool(["vvp", "-n", "gl.vvp"], tmp_path, "gl_vvp")
    got = {int(w[1]): w[2:] for w in (line.split() for line in out.splitlines()) if w and w[0] == "KNURL"}
    assert sorted(got) == list(range(len(expect))), "vvp did not print every state"
    wrong, no_x, valid = [], {}, 0
    for n, (cell, kind, levels, outs) in enumerate(expect):
        values = dict(zip(outs, got[n]))
        if kind != "valid":
            no_x.setdefault((cell, kind), True)
            no_x[(cell, kind)] &= "x" not in values.values()
            continue
        valid += 1
        for corner, f in zip(liberty.CORNERS, funcs):
            for o in outs:
                function, tri = f[cell][o]
                want = "z" if tri and _liberty_value(tri, levels) else str(_liberty_value(function, levels))
                if values[o] != want:
                    wrong.append(f"{cell} {o} at {levels}: {values[o]}, {corner} Liberty {want}")
    without_x = [f"{cell}: {kind} gives no x" for (cell, kind), none in no_x.items() if none]
    report_table(request, "every cell in a netlist of its LEF pins (Icarus Verilog), against both Liberty files",
                 f"{len(lef_pins)} cells elaborated without a warning; {valid} valid states, "
                 f"{len(wrong)} outputs off the Liberty function; {len(no_x)} cases of a pair's lines equal or a power "
                 f"clock at 0, {len(without_x)} without an x on some output\n")
    assert not wrong, "\n".join(wrong[:20])
    assert not without_x, "\n".join(without_x)


def test_a_module_off_its_pin_plan_is_refused_by_the_views_and_the_model_tables(tmp_path):
    """knurl.verilog.check_ports, before knurl.v is written (views.verilog_text) and before a cell's
    truth table is run (verilog.cell_table: the SIM gate, the characterisation): a module that
    lacks a pin of the plan, has one more, lists them in another order or turns a direction
    is one KnurlError naming it; a table that leaves an input port open is one too. Every cell of
    every lab (the hv labs and lab 11's adder too, which have no views) passes the check."""
    import dataclasses
    import shutil
    from knurl import verilog
    for each in labs.all_labs():
        for cell in each.cells:
            verilog.check_ports(each.file("model.v"), cell)
    lab = labs.load("03-feynman")
    plan = lab.cells[0]
    header = "module knurl_feynman (input A, input AN, input B, input BN, output Q, output QN);"
    assert lab.file("model.v").read_text().count(header) == 1
    for new, why in (("module knurl_feynman (input A, input B, output Q, output QN);", "lacks AN, BN"),
                     ("module knurl_feynman (input A, input AN, input B, input BN, input T, output Q, output QN);",
                      "has T, no pin of the plan"),
                     ("module knurl_feynman (input AN, input A, input B, input BN, output Q, output QN);",
                      "lists its ports as AN A B BN Q QN"),
                     ("module knurl_feynman (input A, input AN, input B, input BN, output Q, inout QN);",
                      "has QN in the other direction")):
        folder = tmp_path / f"damage{len(list(tmp_path.iterdir()))}"
        shutil.copytree(lab.path, folder, ignore=shutil.ignore_patterns("__pycache__"))
        (folder / "model.v").write_text(lab.file("model.v").read_text().replace(header, new))
        copy = dataclasses.replace(lab, path=folder)
        with pytest.raises(KnurlError, match=why):
            views.verilog_text([copy])
        with pytest.raises(KnurlError, match=why):
            verilog.cell_table(copy.file("model.v"), plan, folder / "table")
    with pytest.raises(KnurlError, match="leaves input AN, BN open"):
        verilog.truth_table(lab.file("model.v"), plan.name, ["A", "B"], ["Q", "QN"], tmp_path / "open")
    table = verilog.cell_table(lab.file("model.v"), plan, tmp_path / "whole")
    assert [(r["A"], r["B"], r["Q"], r["QN"]) for r in table] == [(0, 0, 0, 1), (0, 1, 1, 0), (1, 0, 1, 0), (1, 1, 0, 1)]


@needs_tools
def test_liberty_structure_equals_regenerated(prepared):
    """Every cell, pin, function, arc, timing group and table of both Liberty files, written
    again from the rebuilt cells with the numbers left out, is what is committed."""
    _, specs, _ = prepared
    problems = []
    for rel, text in views.structure_texts(list(specs.values())).items():
        problems += views.compare_structure(committed(rel), text, str(rel))
    assert not problems, "\n".join(problems[:20])


@needs_tools
def test_liberty_fingerprints_are_current(prepared):
    """Each cell's numbers were characterised from the drawing, lab files, code, kit and tools
    of this commit (knurl.views.fingerprint); otherwise the cell is named with the command to run."""
    _, specs, _ = prepared
    for corner in liberty.CORNERS:
        written = views.fingerprints(committed(views.lib_file(corner)))
        stale = sorted(f"{s.name} ({s.lab})" for s in specs.values() if written.get(s.name) != s.fingerprint)
        assert not stale, (f"{views.lib_file(corner)}: characterised from other inputs: {', '.join(stale)}; "
                           f"run `python -m knurl.views --labs LAB` (or `make views`)")


def test_structure_compare_catches_a_lost_group_and_a_renamed_pin():
    text = committed(views.lib_file("typ"))
    assert views.compare_structure(text, text) == []
    start = text.index("      timing () {")
    end = text.index("      }\n", start) + len("      }\n")
    assert views.compare_structure(text, text[:start] + text[end:], "lib"), "a timing group removed was not caught"
    renamed = text.replace('related_pin : "A AN"', 'related_pin : "AN A"', 1)
    assert renamed != text and views.compare_structure(text, renamed, "lib")


def test_compare_catches_a_halved_delay_and_a_moved_pin():
    dmg = _damage()
    lef_text = committed(views.LEF_FILE)
    moved, what = dmg.lef_pin_moved(lef_text)
    assert views.compare(lef_text, lef_text) == []
    assert views.compare(lef_text, moved, "lef"), f"moved pin {what} not caught by the compare"
    lib_text = committed(views.lib_file("typ"))
    halved, what = dmg.lib_delay_halved(lib_text)
    found = views.compare(lib_text, halved, "lib")
    assert found, f"halved delay {what} not caught by the compare"


# `make views-check`'s mark (docs/views.md): each number within 1 % of the larger of the two, or
# within 1e-6 in the file's units, written here, never read from knurl.views.library. Each case
# 1 % of the mark past it or short of it, either number the larger, either sign; one number off
# among several equal fails the line.
COMPARE_CASES = [
    ("1.000000", "0.989899", False), ("1.000000", "0.990101", True),      # 1.0101 % and 0.9899 % of 1.0
    ("0.989899", "1.000000", False), ("0.990101", "1.000000", True),
    ("-1.000000", "-0.989899", False), ("-1.000000", "-0.990101", True),
    ("0.000000", "0.00000101", False), ("0.000000", "0.00000099", True),  # 1.01e-6 and 0.99e-6
    ("0.00000101", "0.000000", False), ("0.00000099", "0.000000", True),
]


def test_compare_holds_each_number_just_past_one_percent():
    wrong = []
    for committed_number, regenerated_number, same in COMPARE_CASES:
        a = f'          values ("0.500000, {committed_number}, 2.000000");'
        b = f'          values ("0.500000, {regenerated_number}, 2.000000");'
        found = views.compare(a, b, "lib")
        if (found == []) != same:
            wrong.append(f"{committed_number} against {regenerated_number}: {found or 'equal'}, want "
                         f"{'equal' if same else 'a difference'}")
    assert not wrong, "\n".join(wrong)


# -- LEF against the layout -----------------------------------------------------------------
@needs_tools
def test_lef_pins_lie_on_their_pin_shapes(prepared):
    _, _, gds = prepared
    assert lef.pins_on_shapes(committed(views.LEF_FILE), gds) == []


@needs_tools
def test_moved_lef_pin_is_caught(prepared):
    _, _, gds = prepared
    moved, what = _damage().lef_pin_moved(committed(views.LEF_FILE))
    problems = lef.pins_on_shapes(moved, gds)
    assert any(f"{what['macro']}/{what['pin']}" in p for p in problems), problems


def test_lef_site_and_macros():
    text = committed(views.LEF_FILE)
    assert "SITE knurl_dh\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 7.56 ;" in text
    for block in text.split("\nMACRO ")[1:]:
        name = block.split()[0]
        assert "  SITE knurl_dh ;" in block and "  SYMMETRY X Y ;" in block and "ORIGIN 0 0 ;" in block, name
        assert "USE POWER" in block and "USE GROUND" in block, name
        vss = block.split("PIN VSS")[1].split("END VSS")[0]
        assert vss.count("RECT") >= 2, f"{name}: VSS must carry both rails"


# -- OpenSTA --------------------------------------------------------------------------------
def sta_design(lib) -> tuple[str, list]:
    """A netlist with a kit flop on every input and output pin of every cell with arcs."""
    lines = ["module views_sta (clk, rst_n, d, q);", "  input clk, rst_n;"]
    body, dins, qouts, throughs = [], [], [], []
    n = 0
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        pins = [(str(p.args[0]).strip('"'), str(p["direction"]).strip('"')) for p in cell.get_groups("pin")]
        if not any(d == "output" for _, d in pins):
            continue
        conns = []
        for pin, d in pins:
            n += 1
            net = f"n{n}"
            if d == "input":
                body.append(f"  sg13g2_dfrbpq_1 fi{n} (.CLK(clk), .RESET_B(rst_n), .D(d[{len(dins)}]), .Q({net}));")
                dins.append(net)
            else:
                body.append(f"  sg13g2_dfrbpq_1 fo{n} (.CLK(clk), .RESET_B(rst_n), .D({net}), .Q(q[{len(qouts)}]));")
                qouts.append(net)
                throughs.append(f"u_{name}/{pin}")
            body.append(f"  wire {net};")
            conns.append(f".{pin}({net})")
        body.append(f"  {name} u_{name} ({', '.join(conns)});")
    lines += [f"  input [{len(dins) - 1}:0] d;", f"  output [{len(qouts) - 1}:0] q;"] + body + ["endmodule"]
    return "\n".join(lines) + "\n", throughs


@pytest.mark.needs("sta")
@pytest.mark.parametrize("corner", list(liberty.CORNERS))
def test_opensta_reports_a_path_through_every_cell(tmp_path, corner):
    ours = ROOT / views.lib_file(corner)
    netlist, throughs = sta_design(liberty.parse(ours))
    (tmp_path / "design.v").write_text(netlist)
    script = [f"read_liberty {liberty.kit_lib(corner)}", f"read_liberty {ours}",
              f"read_verilog {tmp_path / 'design.v'}", "link_design views_sta",
              "create_clock -name clk -period 20 [get_ports clk]",
              "set_input_delay 0 -clock clk [get_ports {d rst_n}]",
              "set_output_delay 0 -clock clk [get_ports q]"]
    for t in throughs:
        script += [f'puts "KNURL-THROUGH {t}"', f"report_checks -through [get_pins {t}] -fields {{input_pin}} -digits 4"]
    (tmp_path / "run.tcl").write_text("\n".join(script) + "\nexit\n")
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                         capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    text = out.stdout + out.stderr
    (tmp_path / "sta.log").write_text(text)
    assert "Error" not in text, text[-3000:]
    sections = text.split("KNURL-THROUGH ")[1:]
    assert len(sections) == len(throughs)
    for sec in sections:
        pin = sec.split()[0]
        assert "slack" in sec and pin in sec.split("\n", 1)[1], f"no path reported through {pin}:\n{sec[:1500]}"


# -- re-simulation --------------------------------------------------------------------------
def _resim(spec, group, kind, corner, slew, load, work, tag) -> float:
    """The group's value as the library defines it: the worst of its benches at this point, in
    a deck of one copy built as the library's, its input edges in pieces (one copy is then within
    0.25 % of a 5 ps run, docs/views.md)."""
    return max(ch.run_points(spec, b, liberty.CORNERS[corner][1], [(slew, load)], work, f"{tag}_{n}",
                             ch.FEW_COPIES_PIECES, ch.FEW_COPIES_TMAX)
               .tables[group.output][kind][0] for n, b in enumerate(group.benches))


def _table_value(lib, spec, group, kind, slew, load) -> float:
    i1, i2, values = liberty.lookup(lib, spec.name, group.output, group.pins[0], kind)
    return liberty.interpolate(i1, i2, values, slew, load)


def _random_point(rng, index) -> tuple:
    """A slew anywhere between two index points; a load between two index points from the second
    interval on, or exactly on the first or second index point. Between the kit's first two loads
    (1 fF, 23.4 fF) a pass gate's delay bends: bilinear interpolation of even an exact table is
    off by up to 13 % (delay) and 20 % (transition) there, measured (docs/views.md); from 23.4 fF
    on it stays within 6 %."""
    slews, loads = index
    a = rng.randrange(len(slews) - 1)
    slew = slews[a] + rng.uniform(0.1, 0.9) * (slews[a + 1] - slews[a])
    b = rng.randrange(len(loads))          # 0 and 1: the grid loads; 2.. : inside interval b - 1
    if b < 2:
        return slew, loads[b]
    return slew, loads[b - 1] + rng.uniform(0.1, 0.9) * (loads[b] - loads[b - 1])


@needs_tools
def test_one_random_arc_per_cell_resimulates_within_10_percent(prepared, request):
    work, specs, _ = prepared
    seed = _seed(request, ARC_SEED)
    rng = random.Random(seed)
    index = liberty.kit_index()
    libs = {c: liberty.parse(ROOT / views.lib_file(c)) for c in liberty.CORNERS}
    report, bad = [], []
    for name, spec in specs.items():
        groups = resim.timing_groups(spec)
        if not groups:
            continue
        group = rng.choice(groups)
        kind = rng.choice(liberty.TABLES)
        corner = rng.choice(list(liberty.CORNERS))
        slew, load = _random_point(rng, index)
        sim = _resim(spec, group, kind, corner, slew, load, work / "resim", f"resim_{name}")
        table = _table_value(libs[corner], spec, group, kind, slew, load)
        err = abs(sim - table) / abs(sim)
        line = (f"{name} {corner} {' '.join(group.pins)}->{group.output} ({group.sense}) {kind} slew {slew:.4f} ns "
                f"load {load:.4f} pF: ngspice {sim:.5f} ns, table {table:.5f} ns ({err:.1%})")
        report.append(line)
        if err > TOLERANCE:
            bad.append(line)
    print("\n".join(report))
    assert report, "no cell with arcs"
    assert not bad, f"seed {seed}: off by more than {TOLERANCE:.0%}:\n" + "\n".join(bad)


@needs_tools
def test_halved_delay_fails_the_resimulation(prepared, tmp_path):
    work, specs, _ = prepared
    halved, what = _damage().lib_delay_halved(committed(views.lib_file("typ")))
    (tmp_path / "halved.lib").write_text(halved)
    lib = liberty.parse(tmp_path / "halved.lib")
    spec = specs[what["cell"]]
    group = next(g for g in resim.timing_groups(spec) if g.output == what["output"] and g.pins == what["related"].split())
    slew, load = _random_point(random.Random(1), liberty.kit_index())
    sim = _resim(spec, group, "cell_rise", "typ", slew, load, work / "resim", "resim_halved")
    table = _table_value(lib, spec, group, "cell_rise", slew, load)
    assert abs(sim - table) / abs(sim) > TOLERANCE, (sim, table)


LIBERTY_NUMBERS_CASE = ROOT.parent / "shared" / "cases" / "c-liberty-numbers"
# the case's damage, as its README states it: knurl_fa_1's S from B, cell_fall, typ, times 1.3
LIBERTY_NUMBERS_TABLE = ("typ", "knurl_fa_1", ("timing", "S", "B", "cell_fall"))


def _case_damaged(patch: Path, work: Path) -> tuple[str, str, list]:
    """(corner, the damaged text, [(cell, table key)] the patch changed) of a deliberate damage
    to a committed Liberty file, on a copy. Where its context still matches the committed file
    it is applied with `git apply`; where the file was characterised again after the case was
    written (its numbers moved within 1 %), the same damage is written on the committed file: the
    patch is applied to the file it was made on (its `index` line names it; git keeps it), the
    tables it changed are found by reading both with the Liberty parser, and each changed entry
    of the committed file is multiplied by what the patch multiplied it by."""
    text = patch.read_text()
    rel = re.search(r"^diff --git a/(\S+) b/", text, re.M).group(1)
    corner = next(c for c in liberty.CORNERS if views.lib_file(c) == Path(rel))
    copy = work / "as_committed"
    (copy / rel).parent.mkdir(parents=True, exist_ok=True)
    (copy / rel).write_text(committed(Path(rel)))
    if subprocess.run(["git", "apply", "--check", str(patch)], cwd=copy, capture_output=True).returncode == 0:
        subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, capture_output=True)
        base, damaged = liberty.parse(ROOT / rel), liberty.parse(copy / rel)
        return corner, (copy / rel).read_text(), _changed_tables(base, damaged)
    blob = re.search(r"^index ([0-9a-f]+)\.\.", text, re.M).group(1)
    got = subprocess.run(["git", "cat-file", "blob", blob], cwd=ROOT, capture_output=True, text=True)
    assert got.returncode == 0, f"{patch.name} does not apply to {rel}, and git has not the file it was made on ({blob})"
    made_on = work / "made_on"
    (made_on / rel).parent.mkdir(parents=True, exist_ok=True)
    (made_on / rel).write_text(got.stdout)
    before = liberty.parse(made_on / rel)
    subprocess.run(["git", "apply", str(patch)], cwd=made_on, check=True, capture_output=True)
    changed = _changed_tables(before, liberty.parse(made_on / rel))
    assert changed, f"{patch.name} changes no table of {rel}"
    out = committed(Path(rel))
    for cell, (group, output, related, kind), ratio in changed:
        out, _ = _damage().lib_table_scaled(out, cell, output, group, related, kind, ratio.tolist())
    return corner, out, [(cell, key) for cell, key, _ in changed]


def _changed_tables(before, after) -> list:
    """[(cell, (group, output, related pins, kind), after / before entry by entry)] of every
    timing and internal_power table whose values differ."""
    out = []
    for cell in before.get_groups("cell"):
        other = after.get_group("cell", cell.args[0])
        for pin in cell.get_groups("pin"):
            for group in ("timing", "internal_power"):
                for g, h in zip(pin.get_groups(group), other.get_group("pin", pin.args[0]).get_groups(group)):
                    for t in g.groups:
                        if t.get("values") is None:
                            continue
                        a = t.get_array("values").astype(float)
                        b = h.get_group(t.group_name).get_array("values").astype(float)
                        if not np.array_equal(a, b):
                            out.append((str(cell.args[0]), (group, str(pin.args[0]),
                                        str(g["related_pin"]).strip('"'), t.group_name), b / a))
    return out


def _judged(lib, specs: dict, corner: str, sims) -> list:
    return [f for spec in specs.values() for f in resim.judge(resim.committed(lib, spec), spec, corner, sims)]


def _scaled(numbers: dict, key: tuple, factor: float, entry=None) -> dict:
    out = dict(numbers)
    values = np.array(numbers[key], dtype=float)
    if entry is None:
        values = values * factor
    else:
        values[entry] *= factor
    out[key] = values
    return out


@needs_tools
@pytest.mark.long(6)
def test_every_liberty_group_resimulates_and_a_damaged_table_fails(prepared, tmp_path, request):
    """c-liberty-numbers, and every group of both Liberty files: every bench of every cell
    re-simulated at resim.POINTS grid points per cell and corner (a fixed seed, printed;
    KNURL_SEED=N draws others), every timing and internal_power table of every group there, and
    every leakage state, within the tolerance of the committed files. The same judgement must
    fail on the case's copy (naming knurl_fa_1, pin S, the group from B, cell_fall and nothing
    else), on every table of every group of every cell and corner multiplied by 1.3 and by 1/1.3
    alone (the rest passing), and on copies written through the parser: a power table of a
    restoring cell, a table removed, a leakage state removed, the cell leakage, a table of the slow
    file alone. Listed, not failed: what it cannot see (an entry off the drawn points; internal
    energies under the floor)."""
    work, specs, _ = prepared
    seed = _seed(request, GROUP_SEED)
    start = time.time()
    sims = resim.simulate(list(specs.values()), list(liberty.CORNERS), work / "resim_all", JOBS, seed,
                          log=lambda s: None)
    seconds = time.time() - start
    libs = {c: liberty.parse(ROOT / views.lib_file(c)) for c in liberty.CORNERS}
    table, missed, misses = [], [], []
    found = {c: _judged(libs[c], specs, c, sims) for c in libs}
    for corner, spec in ((c, s) for c in libs for s in specs.values() if s.has_arcs):
        numbers = resim.committed(libs[corner], spec)
        tables = [k for k in numbers if k[0] in ("timing", "internal_power")]
        points = sims.points[(corner, spec.name)]
        compared = {(f.key, f.point) for f in found[corner] if f.where.split()[1] == spec.name}
        assert tables and len(points) == resim.POINTS and compared >= {(k, p) for k in tables for p in points}, \
            f"{corner} {spec.name}: a table or point was not compared"
    every = [f for c in libs for f in found[c]]
    bad = [f for f in every if not f.ok]
    worst = sorted(every, key=lambda f: -f.error if f.ok and f.error == f.error and not f.floor else 0)[:3]
    table.append(f"committed files: {len(every)} values of {sum(s.has_arcs for s in specs.values())} cells x 2 "
                 f"corners compared ({seconds:.0f} s of simulation), {len(bad)} off; the farthest timing values: "
                 + "; ".join(f.line() for f in worst))
    title = "c-liberty-numbers, and every Liberty group re-simulated (knurl.views.resim)"
    if bad:         # the damaged copies below are made from these files: judged once they pass
        report_table(request, title, "\n".join(table) + "\n")
        pytest.fail(f"seed {seed}: {len(bad)} values of the committed Liberty files off the re-simulation "
                    f"(cell, pin, group, table, entry):\n" + "\n".join(f.line() for f in bad[:20]), pytrace=False)

    # the shared case, on a copy
    corner, text, changed = _case_damaged(LIBERTY_NUMBERS_CASE / "liberty_fa1_cellfall_x1.3.patch", tmp_path / "case")
    assert (corner, *changed[0]) == LIBERTY_NUMBERS_TABLE and len(changed) == 1, changed
    (tmp_path / "case.lib").write_text(text)
    caught = [f for f in _judged(liberty.parse(tmp_path / "case.lib"), specs, corner, sims) if not f.ok]
    table.append(f"c-liberty-numbers: {len(caught)} values off, " + (caught[0].line() if caught else "PASSED"))
    if not caught or {(f.where.split()[1], f.key) for f in caught} != {LIBERTY_NUMBERS_TABLE[1:]}:
        missed.append(f"c-liberty-numbers: {[f.line() for f in caught] or 'passed'}")

    # every table of every group alone, each way; the rest of its cell and corner passing
    swept = {"timing": [0, 0], "internal_power": [0, 0]}          # copies, copies that failed
    power_passed = []
    for corner, spec in ((c, s) for c in libs for s in specs.values() if s.has_arcs):
        numbers = resim.committed(libs[corner], spec)
        for key in (k for k in numbers if k[0] in swept):
            for factor in (1.3, 1 / 1.3):
                off = [f for f in resim.judge(_scaled(numbers, key, factor), spec, corner, sims) if not f.ok]
                swept[key[0]][0] += 1
                swept[key[0]][1] += bool(off)
                if any(f.key != key for f in off):
                    missed.append(f"{corner} {spec.name} {key} x {factor:.3g}: another value failed too: {off[0].line()}")
                if not off and key[0] == "timing":
                    missed.append(f"{corner} {spec.name} {key} x {factor:.3g} passed")
                elif not off:
                    power_passed.append(f"{corner} {spec.name} {key} x {factor:.3g}")
    table.append("every table alone x 1.3 and x 1/1.3: " + "; ".join(
        f"{n} {group} copies, {caught} failed" for group, (n, caught) in swept.items()))
    if power_passed:
        misses.append(f"{len(power_passed)} of {swept['internal_power'][0]} copies with an internal_power table times "
                      f"1.3 or 1/1.3 passed the re-simulation: every entry drawn lies within the floor "
                      f"({resim.power_floor('typ') * 1e6:.1f} aJ typ) of the one-copy deck; the first: {power_passed[0]}")

    # copies written as text and read by the parser
    fa = specs["knurl_fa_1"]
    typ_text, slow_text = committed(views.lib_file("typ")), committed(views.lib_file("slow"))
    dmg = _damage()
    points = sims.points[("typ", "knurl_fa_1")]
    off_grid = next((i, j) for i in range(7) for j in range(7) if (i, j) not in points)
    texts = [
        ("typ", "knurl_fa_1 S from B rise_power x 1.3",
         dmg.lib_table_scaled(typ_text, "knurl_fa_1", "S", "internal_power", "B", "rise_power", 1.3)[0]),
        ("typ", "knurl_fa_1 S from B cell_fall removed",
         dmg.lib_table_scaled(typ_text, "knurl_fa_1", "S", "timing", "B", "cell_fall", None)[0]),
        ("typ", "knurl_fa_1 leakage state A*B*CI removed", dmg.lib_leakage_state_removed(typ_text, "knurl_fa_1", "A*B*CI")),
        ("typ", "knurl_fa_1 cell_leakage_power x 1.3", dmg.lib_cell_leakage_scaled(typ_text, "knurl_fa_1", 1.3)),
        ("slow", "slow file alone: knurl_fa_1 S from B cell_fall x 1.3",
         dmg.lib_table_scaled(slow_text, "knurl_fa_1", "S", "timing", "B", "cell_fall", 1.3)[0]),
        ("typ", f"knurl_fa_1 S from B cell_fall x 1.3 at one entry off the drawn points, {off_grid}",
         dmg.lib_table_scaled(typ_text, "knurl_fa_1", "S", "timing", "B", "cell_fall", 1.3, [off_grid])[0]),
    ]
    for n, (corner, what, damaged) in enumerate(texts):
        path = tmp_path / f"copy_{n}.lib"
        path.write_text(damaged)
        off = [f for f in resim.judge(resim.committed(liberty.parse(path), fa), fa, corner, sims) if not f.ok]
        other = libs["slow" if corner == "typ" else "typ"]
        others_pass = all(f.ok for f in resim.judge(resim.committed(other, fa), fa, "slow" if corner == "typ" else "typ", sims))
        table.append(f"{corner} copy, {what}: " + (f"failed, as it must ({off[0].line()})" if off else "PASSED")
                     + ("" if others_pass else "; the other corner failed too"))
        if not off:                   # every copy must fail; the one off the drawn points cannot
            (misses if "off the drawn points" in what else missed).append(f"{corner} copy, {what}: passed")
        assert others_pass
    report_table(request, title, "\n".join(table) + "\n")
    request.node.user_properties.append(("misses", misses))
    assert not missed, "\n".join(missed[:20])


def _xor_spec() -> "ch.CellSpec":
    """A made-up two-input restoring cell X = A xor B: each pin's group holds two benches (B or A
    at 0 and at 1), so the worst and the mean of the benches are judged on unequal inputs."""
    rows = [{"A": a, "B": b, "X": a ^ b} for a in (0, 1) for b in (0, 1)]
    return ch.CellSpec("xor_made_up", "restoring", "none", 1.0, [("A", None), ("B", None)], ["X"], rows,
                       {"A": {"X"}, "B": {"X"}})


def _made_up_sims(spec, values: dict, point=(2, 3), leak=None) -> "resim.Simulated":
    """A Simulated of one point at both corners: values {bench: {table kind: value}}, every
    other kind 1.0."""
    benches = {}
    for corner in liberty.CORNERS:
        benches[(corner, spec.name)] = {
            (b, 0): ch.BenchResult(spec.name, corner, b, {"X": {k: [values.get(b, {}).get(k, 1.0)] for k in ch.TABLE_KEYS}})
            for b in ch.benches(spec)}
    leak = leak or {"!A*!B": 100.0, "!A*B": 100.0, "A*!B": 100.0, "A*B": 100.0}
    return resim.Simulated(0, {(c, spec.name): [point] for c in liberty.CORNERS}, benches,
                           {(c, spec.name): dict(leak) for c in liberty.CORNERS})


def _numbers_as(spec, sims, corner: str, point=(2, 3)) -> dict:
    """The committed numbers equal to what the simulation gives (every finding passes)."""
    numbers = {}
    for f in resim.judge({}, spec, corner, sims):
        if f.point:
            values = np.full((7, 7), np.nan)
            values[point] = f.simulated
            numbers[f.key] = values
        else:
            numbers[f.key] = f.simulated
    return numbers


def _off(spec, corner: str, sims, numbers: dict, key: tuple, value: float, point=(2, 3)) -> list:
    changed = dict(numbers)
    if isinstance(numbers[key], np.ndarray):
        changed[key] = numbers[key].copy()
        changed[key][point] = value
    else:
        changed[key] = value
    return [f for f in resim.judge(changed, spec, corner, sims) if not f.ok]


def test_resimulation_judges_each_limit_and_the_worst_and_mean_of_the_benches():
    """knurl.views.resim.judge on made-up numbers (no simulator): a timing table holds the worst
    of its benches and an internal_power table their mean, in either order of the benches; each
    limit just past on each side fails and just inside passes, the expected answers written
    here: 5 % relative (and the mission's 10 %), the internal-energy floor (1 % of 1 fF * VDD^2:
    14.4 aJ typ, 11.66 aJ slow), the leakage floor (1 pW); a missing number fails; one value off
    fails alone, the other corner and groups passing."""
    spec = _xor_spec()
    a_low, a_high = [b for b in ch.benches(spec) if b.group == 0]
    timing_a = ("timing", "X", "A", "cell_rise")
    power_a = ("internal_power", "X", "A", "rise_power")
    for first, second in ((1.0, 2.0), (2.0, 1.0)):               # the benches in either order
        sims = _made_up_sims(spec, {a_low: {"cell_rise": first, "rise_power": first * 1e-3},
                                    a_high: {"cell_rise": second, "rise_power": second * 1e-3}})
        numbers = _numbers_as(spec, sims, "typ")
        assert numbers[timing_a][2, 3] == 2.0 and numbers[power_a][2, 3] == pytest.approx(1.5e-3)
        assert not _off(spec, "typ", sims, numbers, timing_a, 2.0)
        assert [f.key for f in _off(spec, "typ", sims, numbers, timing_a, 1.0)] == [timing_a], "the least of the benches passed"
        assert not _off(spec, "typ", sims, numbers, power_a, 1.5e-3)
        assert _off(spec, "typ", sims, numbers, power_a, 2.0e-3), "the greater bench's energy passed"
        assert _off(spec, "typ", sims, numbers, power_a, 1.0e-3), "the lesser bench's energy passed"

    sims = _made_up_sims(spec, {a_low: {"cell_rise": 1.0, "rise_power": 0.0}, a_high: {"cell_rise": 1.0, "rise_power": 0.0}})
    cases = [   # (corner, what, value written, must fail)
        ("typ", timing_a, 1.054, True), ("typ", timing_a, 1.051, False), ("typ", timing_a, 0.948, True),
        ("typ", timing_a, 0.952, False), ("typ", timing_a, 1.10, True), ("typ", timing_a, math.nan, True),
        ("slow", timing_a, 1.054, True), ("slow", timing_a, 0.952, False),
        ("typ", power_a, 1.52e-5, True), ("typ", power_a, 1.36e-5, False), ("typ", power_a, -1.52e-5, True),
        ("typ", power_a, -1.36e-5, False), ("slow", power_a, 1.23e-5, True), ("slow", power_a, 1.10e-5, False),
        ("slow", power_a, -1.23e-5, True), ("slow", power_a, -1.10e-5, False),
    ]
    for corner, key, value, must_fail in cases:
        numbers = _numbers_as(spec, sims, corner)
        off = _off(spec, corner, sims, numbers, key, value)
        assert bool(off) == must_fail, f"{corner} {key} written {value}: {[f.line() for f in off] or 'passed'}"
        assert all(f.key == key for f in off), [f.line() for f in off]
        other = "slow" if corner == "typ" else "typ"
        assert not [f for f in resim.judge(_numbers_as(spec, sims, other), spec, other, sims) if not f.ok]
    for pw, cases in ((2.0, [(3.05, True), (2.95, False), (0.95, True), (1.05, False)]),
                      (100.0, [(105.4, True), (105.1, False), (94.8, True), (95.2, False)])):
        sims = _made_up_sims(spec, {}, leak={"!A*!B": pw, "!A*B": pw, "A*!B": pw, "A*B": pw})
        numbers = _numbers_as(spec, sims, "typ")
        for key in (("leakage", "A*B"), ("cell_leakage",)):
            for value, must_fail in cases + [(None, True)]:
                off = _off(spec, "typ", sims, numbers, key, value)
                assert bool(off) == must_fail and all(f.key == key for f in off), f"{key} written {value} against {pw} pW"


def test_a_garbled_or_missing_simulation_or_liberty_is_a_failure_not_a_pass(tmp_path, monkeypatch):
    """The re-simulation's inputs removed or garbled (no simulator: ngspice's output is made up):
    a measurement ngspice did not print or printed as text, or a leakage current missing, is an
    error naming it; a cell the Liberty lacks fails every value, never passes."""
    spec = _xor_spec()
    bench = ch.benches(spec)[0]
    text, _ = ch.deck(spec, bench, "tt", [(0.1, 0.01)])
    names = re.findall(r"^\.meas tran (\S+) ", text, re.M)
    delays = [n for n in names if not n.startswith("e")]
    for gone in (delays[0], delays[-1]):
        for printed in ("\n".join(f"{n} = 1.0e-10" for n in names if n != gone),
                        "\n".join(f"{n} = {'failed' if n == gone else '1.0e-10'}" for n in names)):
            monkeypatch.setattr(ch.ngspice, "run", lambda *a, out=printed, **k: out)
            with pytest.raises(KnurlError, match=f"did not measure {gone.lower()}"):
                ch.run_points(spec, bench, "tt", [(0.1, 0.01)], tmp_path)
    # an energy ngspice did not print: an error too (a KeyError, not a KnurlError naming it:
    # characterize.run_points reads e1 / e2 unchecked; docs/views.md, Checks)
    printed = "\n".join(f"{n} = 1.0e-10" for n in names if not n.startswith("e1"))
    monkeypatch.setattr(ch.ngspice, "run", lambda *a, **k: printed)
    with pytest.raises((KnurlError, KeyError)):
        ch.run_points(spec, bench, "tt", [(0.1, 0.01)], tmp_path)
    monkeypatch.setattr(ch.ngspice, "run", lambda *a, **k: "i(vdd_0) = -1e-10\n")
    with pytest.raises(KnurlError, match="printed no current"):
        ch.leakage(spec, "tt", tmp_path)
    sims = _made_up_sims(spec, {})
    for corner in liberty.CORNERS:
        found = resim.judge({}, spec, corner, sims)
        assert found and not [f for f in found if f.ok], "a value the Liberty lacks passed"


@needs_tools
def test_a_changed_drawing_changes_the_fingerprint(prepared, tmp_path, workdir):
    """The damage suite's spacing cut (one Metal1 box widened) is enough to stale a cell."""
    from knurl.guards import damage
    from knurl.views import fingerprint
    from knurl.signoff import gates
    from knurl.build import build_cells, load_source
    from knurl.signoff.taps import tap_gds
    _, specs, _ = prepared
    lab = labs.load("03-feynman")
    (cell,) = load_source(lab.file("reference.py"))
    (bad,) = damage.spacing(lab, lab.cells[0], cell)
    for drawn, want_same in ((cell, True), (bad.damaged, False)):
        gds = build_cells([drawn], tmp_path / drawn.name)[drawn.name]
        ctx = gates.contexts(drawn.name, gds, tap_gds(), tmp_path / drawn.name)
        same = fingerprint.cell(ctx["flat"], f"ctx_{drawn.name}", lab.path, "knurl_feynman") == specs["knurl_feynman"].fingerprint
        assert same == want_same, drawn.name


@pytest.mark.needs("openroad")
def test_openroad_reads_the_lef_and_liberty(tmp_path):
    kit = liberty.kit_lib("typ").parent.parent / "lef"
    script = tmp_path / "read.tcl"
    script.write_text("\n".join([f"read_lef {kit / 'sg13g2_tech.lef'}", f"read_lef {kit / 'sg13g2_stdcell.lef'}",
                                 f"read_lef {ROOT / views.LEF_FILE}",
                                 *(f"read_liberty {ROOT / views.lib_file(c)}" for c in liberty.CORNERS), "exit"]) + "\n")
    out = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=300, stdin=subprocess.DEVNULL)
    text = out.stdout + out.stderr
    assert out.returncode == 0 and "ERROR" not in text and "WARNING" not in text, text[-2000:]
    assert f"knurl.lef, created {len(all_cells())} library cells" in text, text[-2000:]


# -- regenerating one lab in place ----------------------------------------------------------
def test_splice_replaces_only_the_named_cells():
    lef_text = committed(views.LEF_FILE)
    lib_text = committed(views.lib_file("typ"))
    assert views.splice(lef_text, {}, "lef") == lef_text and views.splice(lib_text, {}, "lib") == lib_text
    macro = "MACRO knurl_feynman\n  CLASS CORE ;\nEND knurl_feynman\n"
    new_lef = views.splice(lef_text, {"knurl_feynman": macro}, "lef")
    assert macro in new_lef and new_lef.count("MACRO ") == lef_text.count("MACRO ")
    end = "END knurl_feynman\n"
    old = lef_text[lef_text.index("MACRO knurl_feynman"):lef_text.index(end) + len(end)]
    assert new_lef.replace(macro, "") == lef_text.replace(old, "")
    cell = "  cell (knurl_feynman) {\n    area : 1;\n  }\n"
    new_lib = views.splice(lib_text, {"knurl_feynman": cell}, "lib")
    assert cell in new_lib and "cell (knurl_fredkin)" in new_lib and new_lib.endswith(lib_text[-40:])
    with pytest.raises(views.KnurlError, match="full"):
        views.splice(lib_text, {"knurl_not_a_cell": cell}, "lib")


def test_splice_puts_a_new_cell_where_a_full_regeneration_would():
    """A new lab's cells go in lab order: the library spliced without a cell and then with it
    again is the library."""
    order = all_cells()
    for rel, kind, start, end in ((views.LEF_FILE, "lef", "MACRO knurl_feynman\n", "END knurl_feynman\n"),
                                  (views.lib_file("typ"), "lib", "  cell (knurl_feynman) {", "\n  }\n")):
        text = committed(rel)
        a = text.index(start)
        b = text.index(end, a) + len(end)
        block = text[a:b]
        gap = "\n" if kind == "lef" else ""
        without = text[:a] + text[b + len(gap):]
        assert views.splice(without, {"knurl_feynman": block}, kind, order) == text, kind
        last = order[-1]
        a = text.index(f"MACRO {last}\n" if kind == "lef" else f"  cell ({last}) {{")
        b = text.index(f"END {last}\n" if kind == "lef" else "\n  }\n", a) + len(f"END {last}\n" if kind == "lef" else "\n  }\n")
        without = text[:a - len(gap)] + text[b:]
        assert views.splice(without, {last: text[a:b]}, kind, order) == text, f"{kind}: last cell"


# -- side conditions: a timing group without `when` holds the worst of them -----------------------
def _toggling_conditions(spec, pin: str, output: str) -> set:
    """Every level of the other true inputs under which a toggle of `pin`'s pair toggles `output`,
    read here from the model's truth table (not from characterize.arcs); none where the pin does
    not reach the output through a channel or a gate."""
    if output not in spec.reach.get(pin, set()):
        return set()
    true = next(t for t, c in spec.inputs if pin in (t, c))
    others = [t for t in spec.true_inputs if t != true]
    found = set()
    for low in (r for r in spec.table if r[true] == 0):
        high = next(r for r in spec.table if r[true] == 1 and all(r[t] == low[t] for t in others))
        if None not in (low[output], high[output]) and low[output] != high[output]:
            found.add(tuple((t, low[t]) for t in others))
    return found


@needs_tools
def test_every_timing_group_holds_every_side_condition(prepared):
    """For every cell, output and related pin: the group's benches are every side condition under
    which the pin toggles the output, so the table (their worst, point by point) holds for STA,
    which applies a group without `when` to each of them."""
    _, specs, _ = prepared
    problems, checked = [], 0
    for spec in specs.values():
        groups = resim.timing_groups(spec)
        for out in spec.outputs:
            for true, comp in spec.inputs:
                for pin in (p for p in (true, comp) if p):
                    want = _toggling_conditions(spec, pin, out)
                    mine = [g for g in groups if g.output == out and pin in g.pins]
                    if not want:
                        if mine:
                            problems.append(f"{spec.name} {pin}->{out}: a group where the pin toggles nothing")
                        continue
                    checked += 1
                    got = {b.side for g in mine for b in g.benches}
                    if len(mine) != 1 or got != want:
                        problems.append(f"{spec.name} {pin}->{out}: benches {sorted(got)}, toggling {sorted(want)}")
    assert checked > 50 and not problems, "\n".join(problems)


def _bench_result(bench, tables: dict):
    return ch.BenchResult("t", "tt", bench, {"X": {k: tables[k] for k in ch.TABLE_KEYS}})


def test_a_group_and_a_pin_take_the_worst_side_condition_in_either_order():
    """Two side conditions, each the slower at one point and the larger load on one pin edge: the
    table holds the larger value at each point, and the pin the larger capacitance
    (characterize.largest_caps, as pin_caps takes it over the states), whichever condition comes
    first (a min for a max, or the first condition's table, is caught)."""
    table = [{"A": a, "B": b, "X": a ^ b} for a in (0, 1) for b in (0, 1)]
    spec = ch.CellSpec("t", "restoring", "lab", 1.0, [("A", None), ("B", None)], ["X"], table,
                       {"A": {"X"}, "B": {"X"}})
    index = liberty.kit_index()
    n, m = len(index[0]), len(index[1])
    ones = [[1.0] * m for _ in range(n)]
    slow_first = [[2.0] + [1.0] * (m - 1)] + ones[1:]          # slower at [0][0]
    slow_last = ones[:-1] + [[1.0] * (m - 1) + [3.0]]           # slower at [n-1][m-1]
    want = [[2.0] + [1.0] * (m - 1)] + ones[1:-1] + [[1.0] * (m - 1) + [3.0]]
    for order in ((0, 1), (1, 0)):
        arcs = ch.arcs(spec)
        groups = [g for g in liberty.timing_groups(spec, arcs, "X") if g.pins == ["A"]]
        assert len(groups) == 1 and len(groups[0].benches) == 2, groups
        benches = [groups[0].benches[k] for k in order]
        results = {benches[0]: _bench_result(benches[0], dict.fromkeys(ch.TABLE_KEYS, slow_first)),
                   benches[1]: _bench_result(benches[1], dict.fromkeys(ch.TABLE_KEYS, slow_last))}
        for b in ch.benches(spec):
            results.setdefault(b, _bench_result(b, dict.fromkeys(ch.TABLE_KEYS, ones)))
        worst = liberty.worst_tables(groups[0], results, "X")
        assert all(worst[k] == want for k in liberty.TABLES), (order, worst)
        states = [[("A", 0.002, 0.001), ("B", 0.001, 0.001)], [("A", 0.001, 0.003), ("B", 0.001, 0.001)]]
        caps = ch.largest_caps(states[order[0]] + states[order[1]])
        assert caps == {"A": (0.002, 0.003), "B": (0.001, 0.001)}, (order, caps)
        text = liberty.cell_text(spec, arcs, results, {"!A*!B": 1.0}, caps, index)
        pin_a = text[text.index("    pin (A) {"):]
        assert "rise_capacitance : 0.002;" in pin_a and "fall_capacitance : 0.003;" in pin_a, (order, pin_a[:300])


# The shared case c-fa1-sidecond: knurl_fa_1, A -> CO, cell_rise at input transition 2.5074 ns
# (index_1, last) and 0.001 pF (index_2, first), under its two side conditions. The deck is
# written here (one copy of the extracted context, a linear ramp whose 20-80 % time is the index
# value, 50 % -> 50 %), not by knurl.views.characterize; the corners as the case states them.
SIDECOND_CELL, SIDECOND_OUT, SIDECOND_PIN, SIDECOND_KIND = "knurl_fa_1", "CO", "A", "cell_rise"
SIDECOND_POINT = (6, 0)
SIDECOND_CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125)}
SIDECOND_CONDITIONS = ({"B": 1, "CI": 0}, {"B": 0, "CI": 1})
# the case's expected least table values (the slower condition as the case measured it, less
# the mission's 10 % re-simulation tolerance)
SIDECOND_AT_LEAST = {"typ": 0.528, "slow": 0.742}


def _context_ports(spec) -> list:
    """The ports of the extracted tap | cell | tap subcircuit, read from its netlist (a long
    .subckt line goes on in '+' lines)."""
    text = Path(spec.netlist).read_text().replace("\n+", " ")
    return next(l.split()[2:] for l in text.splitlines()
                if l.lower().startswith(".subckt") and l.split()[1] == spec.top)


def _sidecond_delay(spec, corner: str, side: dict, slew: float, load: float, work: Path) -> float:
    from knurl import ngspice
    section, vdd, temp = SIDECOND_CORNERS[corner]
    ports = _context_ports(spec)
    full = slew / 0.6 * 1e-9
    t0 = 0.2e-9
    nodes = {"VDD": "vdd", "VSS": "0", SIDECOND_PIN: "in", SIDECOND_OUT: "out"}
    lines = [f"* c-fa1-sidecond: {spec.name} {SIDECOND_PIN} -> {SIDECOND_OUT}, side {side}, {corner}",
             f".include {Path(spec.netlist).resolve()}", f".lib cornerMOSlv.lib {section}", f".temp {temp}",
             f"VDD vdd 0 {vdd}", f"VIN in 0 PWL(0 0 {t0:.4e} 0 {t0 + full:.5e} {vdd})", f"CL out 0 {load}p"]
    for name, level in side.items():
        nodes[name] = f"side_{name}"
        lines.append(f"VS_{name} side_{name} 0 {vdd * level}")
    lines.append("X1 " + " ".join(nodes.get(p, f"open_{p}") for p in ports) + f" {spec.top}")
    lines += [f".tran 1p {t0 + full + 4e-9:.4e} 0 2p",
              f".meas tran delay TRIG v(in) VAL={vdd / 2} RISE=1 TARG v(out) VAL={vdd / 2} RISE=1", ".end"]
    tag = f"sidecond_{corner}_" + "".join(str(v) for v in side.values())
    values = ngspice.measurements(ngspice.run("\n".join(lines) + "\n", work / tag, tag))
    assert "delay" in values, f"ngspice measured no delay in {work / tag}"
    return values["delay"] * 1e9


def _sidecond_judge(lib, corner: str, sims: dict) -> list:
    """What is wrong with the table value at the case's point: under the case's least value, or
    not the slower condition's simulated delay within the re-simulation tolerance."""
    i, j = SIDECOND_POINT
    _, _, values = liberty.lookup(lib, SIDECOND_CELL, SIDECOND_OUT, SIDECOND_PIN, SIDECOND_KIND)
    table, slower = float(values[i][j]), max(sims.values())
    wrong = []
    if table < SIDECOND_AT_LEAST[corner]:
        wrong.append(f"{corner}: table {table:.4f} ns under the case's least {SIDECOND_AT_LEAST[corner]} ns")
    if abs(table - slower) > 0.05 * slower:          # the re-simulation's 5 %, written here
        wrong.append(f"{corner}: table {table:.4f} ns against the slower condition's {slower:.4f} ns")
    return wrong


@needs_tools
def test_c_fa1_sidecond_table_holds_the_slower_side_condition(prepared, tmp_path, request):
    """c-fa1-sidecond: both side conditions simulated at both corners; the committed value is the
    slower one's (within 5 %) and at least the case's figure. The same judgement on a copy of the
    Liberty with the faster condition's delay written at that point must fail, at each corner."""
    work, specs, _ = prepared
    spec = specs[SIDECOND_CELL]
    index = liberty.kit_index()
    slew, load = index[0][SIDECOND_POINT[0]], index[1][SIDECOND_POINT[1]]
    rows, wrong, missed = [], [], []
    for corner in SIDECOND_CORNERS:
        sims = {tuple(side.items()): _sidecond_delay(spec, corner, side, slew, load, work / "sidecond")
                for side in SIDECOND_CONDITIONS}
        rel = views.lib_file(corner)
        lib = liberty.parse(ROOT / rel)
        _, _, values = liberty.lookup(lib, SIDECOND_CELL, SIDECOND_OUT, SIDECOND_PIN, SIDECOND_KIND)
        table = float(values[SIDECOND_POINT[0]][SIDECOND_POINT[1]])
        found = _sidecond_judge(lib, corner, sims)
        wrong += found
        rows.append(f"{'PASS' if not found else 'FAIL'}  {corner}: " + ", ".join(
            f"({', '.join(f'{k}={v}' for k, v in side)}) {d:.4f} ns" for side, d in sims.items())
            + f"; committed {table:.4f} ns (least {SIDECOND_AT_LEAST[corner]} ns)")
        faster, _ = _damage().lib_value_set(committed(rel), SIDECOND_CELL, SIDECOND_OUT, SIDECOND_PIN,
                                            SIDECOND_KIND, *SIDECOND_POINT, min(sims.values()))
        (tmp_path / f"faster_{corner}.lib").write_text(faster)
        if not _sidecond_judge(liberty.parse(tmp_path / f"faster_{corner}.lib"), corner, sims):
            missed.append(f"{corner}: the faster condition's {min(sims.values()):.4f} ns written at the point passed")
    report_table(request, f"c-fa1-sidecond: {SIDECOND_CELL} {SIDECOND_PIN} -> {SIDECOND_OUT} {SIDECOND_KIND} at "
                 f"{slew} ns, {load} pF under each side condition", "\n".join(rows) + "\n")
    assert not wrong, "\n".join(wrong)
    assert not missed, "\n".join(missed)


def test_an_input_pin_without_a_measured_capacitance_is_an_error_not_0():
    """The fault of c-tgpair-cap: an input pin with no arc (knurl_tgpair's enable C / CN) had no
    capacitance measured and was written 0. The writer now refuses a pin it has no value for."""
    table = [{"A": a, "C": c, "Y": a if c else None} for a in (0, 1) for c in (0, 1)]
    spec = ch.CellSpec("t", "dual-line", "lab", 1.0, [("A", "AN"), ("C", "CN")], ["Y"], table,
                       {"A": {"Y"}, "AN": set(), "C": {"Y"}, "CN": {"Y"}})
    index = liberty.kit_index()
    zero = [[0.0] * len(index[1]) for _ in index[0]]
    results = {b: ch.BenchResult("t", "tt", b, {o: dict.fromkeys(ch.TABLE_KEYS, zero) for o in ch.toggling(spec, b)})
               for b in ch.benches(spec)}
    caps = {"A": (0.001, 0.001), "AN": (0.001, 0.001), "C": (0.002, 0.002), "CN": (0.003, 0.003)}
    text = liberty.cell_text(spec, ch.arcs(spec), results, {"!A*!C": 1.0}, caps, index)
    assert "rise_capacitance : 0.003;" in text[text.index("    pin (CN) {"):]
    for pin in ("C", "CN"):
        with pytest.raises(KnurlError, match=f"no capacitance measured for input pin {pin}"):
            liberty.cell_text(spec, ch.arcs(spec), results, {"!A*!C": 1.0},
                              {k: v for k, v in caps.items() if k != pin}, index)


# -- pin capacitance: every input line of every cell, and the shared case c-tgpair-cap ---------
# A deck written here, not by knurl.views.characterize: per cell and corner one unloaded copy per
# (input line pair, full-rail state of the other data pairs; power clocks at their 1), the pins
# and pairs read from the lab's pins.toml; the pair switched together by a 0.1 ns ramp (the
# case's), back CAP_WINDOW later; the charge of each line's own source over each edge / VDD, the
# largest over the states. Each ramp is written as CAP_RAMP_PIECES straight pieces and followed by
# a breakpoint every CAP_FINE for CAP_SETTLE (the source's level unchanged), steps of at most
# CAP_STEP elsewhere: ngspice then takes small steps through the edge and the output's answer to
# it, large ones through the slow settling after. Measured against the committed files (the
# library's deck: 40-piece edges, 100 ps steps everywhere, 40 ns): every pin of every cell at
# both corners within 1.1 %; without the breakpoints after the edge up to 38 % (knurl_maj3_1 A
# fall, slow); the ramp as one piece (steps of at most 400 ps) 3.2 %; plain ramps with steps of at
# most 50 ps everywhere within 2.1 % at twice the time, at most 100 ps 3.6 %. The window is the
# library's: knurl_cuccaro_slice's PC fall takes charge for tens of ns (typ 7.63 fF over 5 ns,
# 7.86 over 10 ns, 8.30 committed over 40 ns).
CAP_EDGE, CAP_WINDOW, CAP_T0 = 0.1e-9, 40e-9, 0.2e-9
CAP_RAMP_PIECES, CAP_FINE, CAP_SETTLE, CAP_STEP = 10, 50e-12, 2e-9, "1n"
CAP_TOLERANCE = 0.05        # relative, either edge: a factor 2, a swapped edge or a least state's value is far outside
# the case: C and CN within a factor 2 of what it measured (pF, as the file writes them)
TGPAIR_CELL, TGPAIR_RANGE = "knurl_tgpair", {"C": (0.0016, 0.008), "CN": (0.001, 0.005)}
EDGES = ("rise_capacitance", "fall_capacitance")


def _line_pairs(cell: str) -> list:
    """[(true line, complement or None, is a power clock)] of a cell's input pins, from pins.toml."""
    plan = next(c for l in labs.library_labs() for c in l.cells if c.name == cell)
    ins = [p for p in plan.pins if p.dir == "input"]
    comps = {p.pair for p in ins if p.pair}
    return [(p.name, p.pair, p.role == "clock") for p in ins if p.name not in comps]


def _cap_edges(a: float, b: float, t1: float) -> str:
    """PWL points after (0, a): the edge a -> b at CAP_T0 and back at t1, each in CAP_RAMP_PIECES
    pieces, then the level held with a breakpoint every CAP_FINE for CAP_SETTLE."""
    pts = []
    for start, x, y in ((CAP_T0, a, b), (t1, b, a)):
        pts += [(start + CAP_EDGE * i / CAP_RAMP_PIECES, x + (y - x) * i / CAP_RAMP_PIECES)
                for i in range(CAP_RAMP_PIECES + 1)]
        pts += [(start + CAP_EDGE + CAP_FINE * i, y) for i in range(1, round(CAP_SETTLE / CAP_FINE) + 1)]
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in pts)


def _pin_states(cell: str) -> list:
    """[(true line, complement or None, {other pair's true line: level})]: every input line pair
    under every full-rail state of the other data pairs, the power clocks at their 1."""
    pairs = _line_pairs(cell)
    out = []
    for true, comp, _ in pairs:
        data = [t for t, _, clock in pairs if not clock and t != true]
        clocks = {t: 1 for t, _, clock in pairs if clock and t != true}
        for levels in itertools.product((0, 1), repeat=len(data)):
            out.append((true, comp, {**dict(zip(data, levels)), **clocks}))
    return out


def _own_cap_rows(spec, corner: str, work: Path) -> list:
    """[(pin, state, rise pF, fall pF)]: every input line under every state, from the deck above."""
    from knurl import ngspice
    section, vdd, temp = SIDECOND_CORNERS[corner]
    ports = _context_ports(spec)
    partner = {t: c for t, c, _ in _line_pairs(spec.name)}
    lines = [f"* pin capacitance of {spec.name}, {corner}, the test's own deck", f".include {Path(spec.netlist).resolve()}",
             f".lib cornerMOSlv.lib {section}", f".temp {temp}"]
    copies, t1 = [], CAP_T0 + CAP_WINDOW
    for k, (true, comp, state) in enumerate(_pin_states(spec.name)):
        nodes = {"VDD": f"vdd{k}", "VSS": "0"}
        lines.append(f"Vvdd{k} vdd{k} 0 {vdd}")
        for t, level in state.items():
            for pin, v in ((t, level), (partner[t], 1 - level)):
                if pin:
                    nodes[pin] = f"h{k}_{pin}"
                    lines.append(f"Vh{k}_{pin} h{k}_{pin} 0 {v * vdd}")
        for pin, up in ((true, True), (comp, False)):
            if pin:
                a, b = (0, vdd) if up else (vdd, 0)
                nodes[pin] = f"d{k}_{pin}"
                lines += [f"Vd{k}_{pin} d{k}_{pin} 0 PWL(0 {a} " + _cap_edges(a, b, t1) + ")",
                          f".meas tran q1_{k}_{pin} INTEG i(Vd{k}_{pin}) FROM=0 TO={t1:.4e}",
                          f".meas tran q2_{k}_{pin} INTEG i(Vd{k}_{pin}) FROM={t1:.4e} TO={t1 + CAP_WINDOW:.4e}"]
                copies.append((k, pin, up, state))
        lines.append(f"X{k} " + " ".join(nodes.get(p, f"open{k}_{p}") for p in ports) + f" {spec.top}")
    lines += [f".tran 1p {t1 + CAP_WINDOW:.4e} 0 {CAP_STEP}", ".end"]
    tag = f"owncap_{spec.name}_{corner}"
    values = ngspice.measurements(ngspice.run("\n".join(lines) + "\n", work / tag, tag))
    rows = []
    for k, pin, up, state in copies:
        q1, q2 = values.get(f"q1_{k}_{pin}".lower()), values.get(f"q2_{k}_{pin}".lower())
        assert q1 is not None and q2 is not None, f"ngspice measured no charge of {pin} in {work / tag}"
        rise, fall = (-q1, q2) if up else (-q2, q1)      # a source feeding the pin shows a negative current
        rows.append((pin, state, rise / vdd * 1e12, fall / vdd * 1e12))
    return rows


def _own_caps(rows: list) -> dict:
    """{pin: (rise, fall)}, the largest over the states."""
    out = {}
    for pin, _, rise, fall in rows:
        out[pin] = tuple(max(v) for v in zip(out.get(pin, (rise, fall)), (rise, fall)))
    return out


def test_every_input_line_pair_has_a_capacitance_state_for_every_side_state(prepared):
    """characterize.cap_states, against the states derived here from pins.toml: every input line
    pair (data and power clock) once under each full-rail state of the other data pairs, the
    clocks at their 1 (a pin left out, as knurl_tgpair's C was, or a state missed is caught)."""
    _, specs, _ = prepared
    problems = []
    for name, spec in specs.items():
        want = {((true, comp), tuple(sorted(state.items()))) for true, comp, state in _pin_states(name)}
        got = [(pair, tuple(sorted(levels))) for pair, levels in ch.cap_states(spec)]
        if set(got) != want or len(got) != len(want):
            problems.append(f"{name}: {len(got)} states, {len(want)} wanted; missing {sorted(want - set(got))[:3]}, "
                            f"extra {sorted(set(got) - want)[:3]}")
    assert not problems, "\n".join(problems)


def _cap_judge(lib, cell: str, own: dict) -> list:
    """What is wrong with a cell's input pins in a parsed Liberty against the test's deck: a pin
    missing or without a value, an edge off by more than CAP_TOLERANCE, `capacitance` not the
    mean of the edges (to the 4 digits written), and knurl_tgpair's C / CN outside the case's range."""
    wrong = []
    cells = [g for g in lib.get_groups("cell") if str(g.args[0]).strip('"') == cell]
    for pin, sims in own.items():
        found = [g for c in cells for g in c.get_groups("pin") if str(g.args[0]).strip('"') == pin]
        p = found[0] if len(found) == 1 else None
        got = {a: (float(p[a]) if p is not None and p[a] is not None else None) for a in ("capacitance",) + EDGES}
        for attr, sim in zip(EDGES, sims):
            if got[attr] is None or abs(got[attr] - sim) > CAP_TOLERANCE * sim:
                wrong.append(f"{cell} {pin} {attr}: committed {got[attr]}, simulated {sim:.5f} pF")
        mean = None if None in got.values() else (got[EDGES[0]] + got[EDGES[1]]) / 2
        if mean is None or abs(got["capacitance"] - mean) > 1e-3 * mean:     # each written to 4 digits
            wrong.append(f"{cell} {pin} capacitance {got['capacitance']} is not the mean of {got[EDGES[0]]} and {got[EDGES[1]]}")
        if cell == TGPAIR_CELL and pin in TGPAIR_RANGE:
            lo, hi = TGPAIR_RANGE[pin]
            if not all(v is not None and lo <= v <= hi for v in got.values()):
                wrong.append(f"{cell} {pin}: {got} outside the case's {lo} .. {hi} pF")
    return wrong


def _cap_damages(text: str, own: dict, rows: dict) -> list:
    """[(what, damaged text)] on a copy of one corner's Liberty, each of which the judgement must
    fail: the case's fault (C and CN 0), a pin removed, one edge of CN just over and just under
    the tolerance (its other edge and the mean as they should be), a pin doubled, the pin whose two edges
    differ most with its edges swapped, the pin whose states differ most with its least state's
    value. own: {cell: {pin: (rise, fall)}}; rows: {cell: _own_cap_rows}."""
    dmg = _damage()
    out = []
    zeroed = text
    for pin in TGPAIR_RANGE:
        zeroed, _ = dmg.lib_pin_caps_set(zeroed, TGPAIR_CELL, pin, dict.fromkeys(dmg.CAP_ATTRS, 0.0))
    out.append((f"{TGPAIR_CELL} C and CN written 0", zeroed))
    out.append((f"{TGPAIR_CELL} C's capacitance removed",
                dmg.lib_pin_caps_set(text, TGPAIR_CELL, "C", dict.fromkeys(dmg.CAP_ATTRS))[0]))
    rise, fall = own[TGPAIR_CELL]["CN"]
    for edge, sim, other in (("rise_capacitance", rise, fall), ("fall_capacitance", fall, rise)):
        for side, factor in (("over", (1 + CAP_TOLERANCE) * 1.01), ("under", (1 - CAP_TOLERANCE) * 0.99)):
            values = {edge: sim * factor, [e for e in EDGES if e != edge][0]: other, "capacitance": (sim * factor + other) / 2}
            out.append((f"{TGPAIR_CELL} CN {edge} just {side} the tolerance ({factor:.4f} x the test's deck)",
                        dmg.lib_pin_caps_set(text, TGPAIR_CELL, "CN", values)[0]))
    rise, fall = own[TGPAIR_CELL]["A"]
    out.append((f"{TGPAIR_CELL} A doubled", dmg.lib_pin_caps_set(
        text, TGPAIR_CELL, "A", {"capacitance": rise + fall, "rise_capacitance": 2 * rise, "fall_capacitance": 2 * fall})[0]))
    cell, pin = max(((c, p) for c in own for p in own[c]), key=lambda cp: abs(own[cp[0]][cp[1]][0] - own[cp[0]][cp[1]][1])
                    / max(own[cp[0]][cp[1]]))
    rise, fall = own[cell][pin]
    assert abs(rise - fall) > 2 * CAP_TOLERANCE * max(rise, fall), f"no pin's edges differ enough to test a swap ({cell} {pin})"
    out.append((f"{cell} {pin} rise and fall swapped", dmg.lib_pin_caps_set(
        text, cell, pin, {"rise_capacitance": fall, "fall_capacitance": rise})[0]))
    def spread(cp):
        vals = [r[2] for r in rows[cp[0]] if r[0] == cp[1]]
        return (max(vals) - min(vals)) / max(vals)
    cell, pin = max(((c, p) for c in own for p in own[c]), key=spread)
    assert spread((cell, pin)) > 2 * CAP_TOLERANCE, f"no pin's states differ enough to test a least for a largest ({cell} {pin})"
    least = min((r for r in rows[cell] if r[0] == pin), key=lambda r: r[2])
    out.append((f"{cell} {pin} the least state's {least[1]}", dmg.lib_pin_caps_set(
        text, cell, pin, {"capacitance": (least[2] + least[3]) / 2, "rise_capacitance": least[2], "fall_capacitance": least[3]})[0]))
    return out


@needs_tools
@pytest.mark.long(2)
def test_every_input_pin_capacitance_matches_the_tests_own_deck(prepared, tmp_path, request):
    """c-tgpair-cap, and every input line of every cell at both corners: the committed rise and
    fall capacitance within CAP_TOLERANCE of the test's own deck (the largest over the states),
    knurl_tgpair's C and CN inside the case's range. The same judgement must fail on copies of each
    corner's Liberty with the case's fault (C, CN 0), a pin removed, one edge just past the
    tolerance on either side, a pin doubled, its edges swapped, or written with its least state's
    value (each copy changes one thing; every other pin still passes)."""
    from concurrent.futures import ThreadPoolExecutor
    work, specs, _ = prepared
    with_pins = [name for name, spec in specs.items() if _line_pairs(name)]
    assert TGPAIR_CELL in with_pins and len(with_pins) == len([s for s in specs.values() if s.has_arcs])
    jobs = [(name, corner) for corner in SIDECOND_CORNERS for name in with_pins]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        rows = dict(zip(jobs, pool.map(lambda j: _own_cap_rows(specs[j[0]], j[1], work / "owncap"), jobs)))
    table, wrong, missed = [], [], []
    for corner in SIDECOND_CORNERS:
        rel = views.lib_file(corner)
        lib = liberty.parse(ROOT / rel)
        own = {name: _own_caps(rows[(name, corner)]) for name in with_pins}
        for name in with_pins:
            assert set(own[name]) == {p for pair in _line_pairs(name) for p in pair[:2] if p}
            wrong += [f"{corner}: {w}" for w in _cap_judge(lib, name, own[name])]
        case = lib.get_group("cell", TGPAIR_CELL)
        for pin in TGPAIR_RANGE:
            got = case.get_group("pin", pin)
            table.append(f"{corner} {pin}: committed rise {float(got['rise_capacitance']) * 1e3:.3f} fF, fall "
                         f"{float(got['fall_capacitance']) * 1e3:.3f} fF; the test's deck rise {own[TGPAIR_CELL][pin][0] * 1e3:.3f}, "
                         f"fall {own[TGPAIR_CELL][pin][1] * 1e3:.3f} fF; the case's range {TGPAIR_RANGE[pin][0] * 1e3:g} .. "
                         f"{TGPAIR_RANGE[pin][1] * 1e3:g} fF")
        for what, damaged in _cap_damages(committed(rel), own, {n: rows[(n, corner)] for n in with_pins}):
            path = tmp_path / f"damaged_{corner}.lib"
            path.write_text(damaged)
            lib_d = liberty.parse(path)
            caught = [w for name in with_pins for w in _cap_judge(lib_d, name, own[name])]
            table.append(f"{corner} damaged copy, {what}: {'failed, as it must (' + caught[0] + ')' if caught else 'PASSED'}")
            if not caught:
                missed.append(f"{corner}: {what} passed")
    checked = sum(len(_own_caps(r)) for r in rows.values())
    verdict = "PASS" if not wrong else "FAIL"
    report_table(request, "c-tgpair-cap: knurl_tgpair C / CN, and every input pin of every cell against the test's own deck",
                 "\n".join(table) + f"\n{verdict}: {checked} pin-corners compared within {CAP_TOLERANCE:.0%}"
                 f"{'' if not wrong else '; ' + str(len(wrong)) + ' off'}\n")
    assert not wrong, "\n".join(wrong)
    assert not missed, "\n".join(missed)
