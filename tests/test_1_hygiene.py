"""The field's rules of a clean run, each held by a test:
- .ci/run sets CI=true and an empty HOME itself, checks every tool the tests call before any
  test runs, stops in one line naming a missing one, and installs what Debian packages;
- the README names every tool .ci/run checks;
- the kit is SG13G2 only: a wrong kit name ($PDK) is one line and a non-zero exit;
- no process named that is not on this machine; references cited by relative path;
- fixed seeds; generated files hidden by .gitignore and every fixture committed;
- the package's map: no module imports one that imports it, the core imports no room."""
import ast
import os
import re
import shutil
import sys
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, knurl_cmd

CI_RUN = ROOT / ".ci" / "run"
# what .ci/run checks, and where the image keeps what is not a command
CI_TOOLS = ("make", "git", "python3.11", "magic", "netgen", "klayout", "ngspice", "iverilog", "vvp",
            "openroad", "sta", "yosys")
CI_PLACES = ("FLOW_HOME", "PYTHON_EXE", "PDK_ROOT")


def _tracked() -> list:
    out = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return [ROOT / p for p in out.splitlines()]


def _text_files() -> list:
    return [p for p in _tracked() if p.suffix not in (".png", ".gds") and p.is_file()]


# -- .ci/run ------------------------------------------------------------------------------------
def _ci_bin(tmp_path: Path, without: str = "", apt: str = "") -> Path:
    """A PATH holding only what .ci/run and its checks use: every tool but `without`, a `make`
    that notes it was called, and, if given, an `apt-get` stand-in."""
    fake = tmp_path / "bin"
    fake.mkdir()
    for name in (*CI_TOOLS, "dirname", "mktemp", "rm", "date", "env", "bash"):
        if name in (without, "make"):
            continue
        real = shutil.which(name)
        assert real, f"{name} is not on this machine's PATH"
        (fake / name).symlink_to(real)
    (fake / "make").write_text(f"#!/bin/sh\necho \"make $*\" >> {tmp_path / 'make-called'}\n"
                               "echo \"HOME=$HOME CI=$CI PDK=$PDK\"\nexit 3\n")
    (fake / "make").chmod(0o755)
    if apt:
        (fake / "apt-get").write_text(apt)
        (fake / "apt-get").chmod(0o755)
    return fake


def _ci_run(tmp_path, fake: Path, **env) -> subprocess.CompletedProcess:
    env = dict(os.environ, PATH=str(fake), KNURL_CI_RUN=str(tmp_path / "ci-run.json"), **env)
    env.pop("CI", None)
    return subprocess.run([str(fake / "bash"), str(CI_RUN)], env=env, capture_output=True, text=True)


@pytest.mark.parametrize("tool", ["openroad", "magic", "python3.11"])
def test_ci_run_stops_before_the_tests_naming_a_missing_tool(tmp_path, tool):
    proc = _ci_run(tmp_path, _ci_bin(tmp_path, without=tool))
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 2 and len(lines) == 1 and f"'{tool}'" in lines[0], proc.stderr
    assert not (tmp_path / "make-called").exists(), "the tests ran without the tool"


@pytest.mark.parametrize("var, value, said", [("FLOW_HOME", "/nowhere", "OpenROAD-flow-scripts"),
                                              ("PYTHON_EXE", "/nowhere/python", "DRC/LVS Python"),
                                              ("PDK_ROOT", "/nowhere", "SG13G2 kit")])
def test_ci_run_stops_on_a_missing_flow_python_or_kit(tmp_path, var, value, said):
    proc = _ci_run(tmp_path, _ci_bin(tmp_path), **{var: value})
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 2 and len(lines) == 1 and said in lines[0] and value in lines[0], proc.stderr
    assert not (tmp_path / "make-called").exists()


def test_ci_run_installs_what_debian_packages_with_apt_get(tmp_path):
    """klayout missing: apt-get update, then install klayout (a stand-in that puts it back)."""
    real = shutil.which("klayout")
    log = tmp_path / "apt.log"
    fake = _ci_bin(tmp_path, without="klayout", apt=(
        f"#!/bin/sh\necho \"$*\" >> {log}\n"
        f"case \"$*\" in *install*klayout*) {shutil.which('ln')} -s {real} {tmp_path / 'bin' / 'klayout'};; esac\n"))
    proc = _ci_run(tmp_path, fake)
    assert log.exists() and log.read_text().splitlines()[0].startswith("update"), proc.stderr
    assert "install -y -qq klayout" in log.read_text()
    assert (tmp_path / "make-called").read_text() == "make test\n", proc.stdout + proc.stderr
    assert proc.returncode == 3                      # the stand-in make's exit: the tests' status


def test_ci_run_names_the_package_apt_get_could_not_install(tmp_path):
    fake = _ci_bin(tmp_path, without="git", apt="#!/bin/sh\nexit 100\n")
    proc = _ci_run(tmp_path, fake)
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 2 and len(lines) == 1 and "git" in lines[0] and "apt-get" in lines[0], proc.stderr
    assert not (tmp_path / "make-called").exists()


def test_ci_run_gives_the_tests_ci_an_empty_home_and_the_kit(tmp_path):
    proc = _ci_run(tmp_path, _ci_bin(tmp_path), HOME=str(tmp_path))
    seen = re.search(r"^HOME=(\S+) CI=(\S+) PDK=(\S+)$", proc.stdout, re.M)
    assert seen, proc.stdout + proc.stderr
    home, ci, pdk = seen.groups()
    assert ci == "true" and pdk == "ihp-sg13g2" and home != str(tmp_path)
    assert not Path(home).exists(), "the run's HOME outlived it"


def test_readme_lists_every_tool_ci_checks():
    text = CI_RUN.read_text()
    for tool in CI_TOOLS:
        assert re.search(rf"\b{re.escape(tool)}\b", text.split("TOOLS=(")[1].split(")")[0]), tool
    readme = (ROOT / "README.md").read_text()
    tools_part = readme.split("## Tools")[1].split("\n## ")[0]
    for name in (*CI_TOOLS, *CI_PLACES):
        assert re.search(rf"`{re.escape(name)}`", tools_part), f"README's Tools section does not name {name}"


def test_every_tool_knurl_requires_is_checked_by_ci_run():
    """A tool knurl's code asks for by name (pdk.require, a test's needs marker) is on .ci/run's list."""
    asked = set()
    for path in [*(ROOT / "knurl").rglob("*.py"), *(ROOT / "tests").glob("*.py")]:
        asked |= set(re.findall(r'require\("([\w.+-]+)"\)', path.read_text()))
        for args in re.findall(r"needs\(([^)]*)\)", path.read_text()):
            asked |= set(re.findall(r'"([\w.+-]+)"', args))
    from conftest import GATE_TOOLS
    asked |= set(GATE_TOOLS)
    asked -= {"kit", "drc-python"}                   # the kit and $PYTHON_EXE: checked by place
    assert asked and not asked - set(CI_TOOLS), sorted(asked - set(CI_TOOLS))


# -- the kit --------------------------------------------------------------------------------------
def test_a_wrong_kit_name_is_one_line_and_a_non_zero_exit(tmp_path):
    env = dict(os.environ, PDK="nokit")
    proc = subprocess.run(knurl_cmd() + ["ref", "03-feynman"], cwd=tmp_path, env=env, capture_output=True, text=True)
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert proc.returncode == 2 and len(lines) == 1, proc.stderr
    assert lines[0].startswith("knurl: PDK=nokit names another kit") and "ihp-sg13g2" in lines[0]
    assert not (tmp_path / "build").exists(), "a tool ran on the wrong kit"


def test_kits_named_in_the_tree_are_the_ones_on_this_machine():
    """A kit is named as the value of PDK or a folder under $PDK_ROOT; each must be one on this
    machine (the tests' made-up one is `nokit`), and no foundry process with its node is named."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    on_machine = {p.name for p in root.iterdir() if p.is_dir()} | {"nokit"}
    named, processes = set(), []
    for path in _text_files():
        text = path.read_text(errors="replace")
        named |= set(re.findall(r"\bPDK\s*=\s*\"?([A-Za-z][\w.-]*)", text))
        named |= set(re.findall(r"\$PDK_ROOT/([A-Za-z][\w.-]*)", text))
        processes += [f"{path.relative_to(ROOT)}: {m.group(0)}"
                      for m in re.finditer(r"\b[A-Z]{2,6}[ -]?\d{2,3} ?(?:nm|HS|LP)\b", text)]
    named -= {"PDK_NAME"}                            # pdk.py's own constant
    assert named and not named - on_machine, sorted(named - on_machine)
    assert not processes, processes


def test_references_are_cited_by_relative_path():
    absolute = [f"{p.relative_to(ROOT)}" for p in _text_files()
                if p.name != "test_1_hygiene.py" and "/work/shared" in p.read_text(errors="replace")]
    assert not absolute, absolute
    assert "../shared/refs/" in (ROOT / "tests/fixtures/README.md").read_text()


# -- seeds and generated files --------------------------------------------------------------------
def test_every_random_draw_is_seeded():
    """No SystemRandom, no generator without a seed, no draw from the module-level generator."""
    unseeded = []
    for path in [*(ROOT / "knurl").rglob("*.py"), *(ROOT / "tests").glob("*.py")]:
        for n, line in enumerate(path.read_text().splitlines(), 1):
            if path.name == "test_1_hygiene.py":
                continue
            if re.search(r"SystemRandom|random\.Random\(\s*\)|default_rng\(\s*\)|"
                         r"\brandom\.(random|choice|choices|randrange|randint|sample|shuffle|uniform|seed)\(", line):
                unseeded.append(f"{path.name}:{n}: {line.strip()}")
    assert not unseeded, unseeded


def test_generated_files_are_ignored_and_every_fixture_is_committed():
    ignored = (ROOT / ".gitignore").read_text().split()
    assert {"*.spef", "*.def", "*.log", "*.gds", "build/"} <= set(ignored)
    tracked = {p.relative_to(ROOT) for p in _tracked()}
    ours = [p.relative_to(ROOT) for folder in ("tests/fixtures", "tests/cases")
            for p in (ROOT / folder).rglob("*") if p.is_file() and "__pycache__" not in p.parts]
    assert ours and not [p for p in ours if p not in tracked], "fixtures not committed (git add -f)"


class _Item:
    def __init__(self, nodeid, minutes=None):
        self.nodeid, self.minutes = nodeid, minutes

    def get_closest_marker(self, name):
        return pytest.mark.long(self.minutes).mark if name == "long" and self.minutes else None


def test_long_tests_start_each_workers_share():
    """make test's worksteal gives worker i the i-th contiguous chunk of the collection: each long
    module (its long tests first, the rest of it after) starts a chunk, the minutes shared out
    longest first, every other test in collection order after them."""
    items = ([_Item(f"a.py::t{i}") for i in range(6)] + [_Item("b.py::slow", 12), _Item("b.py::quick")]
             + [_Item(f"c.py::t{i}") for i in range(6)] + [_Item("d.py::quick"), _Item("d.py::slow", 9)]
             + [_Item("e.py::slow", 4)])
    from conftest import spread_long
    order = [i.nodeid for i in spread_long(items, 2)]
    assert sorted(order) == sorted(i.nodeid for i in items)
    assert order[:2] == ["b.py::slow", "b.py::quick"]               # worker 0: 12 minutes
    assert order[8:11] == ["d.py::slow", "d.py::quick", "e.py::slow"]  # worker 1 (from 17 // 2 = 8): 13
    rest = [n for n in order if n[0] in "ac"]
    assert rest == [i.nodeid for i in items if i.nodeid[0] in "ac"]
    assert [i.nodeid for i in spread_long(items, 1)][:3] == ["b.py::slow", "b.py::quick", "d.py::slow"]
    out = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                          "-p", "no:xdist"], cwd=ROOT, capture_output=True, text=True).stdout.split()
    ids = [w for w in out if "::" in w]
    assert ids[0] == "tests/test_4_block.py::test_block_holds_every_cell_of_the_library", ids[:3]
    assert len(ids) > 200 and "--dist worksteal" in (ROOT / "Makefile").read_text()


# -- the package's map ----------------------------------------------------------------------------
ROOMS = ("signoff", "views", "energy", "block", "guards", "reports")


def _imports(root: Path = ROOT) -> dict:
    """knurl module -> the knurl modules it imports, at the top or inside a function."""
    def name_of(path: Path) -> str:
        parts = path.relative_to(root).with_suffix("").parts
        return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)

    modules = {name_of(p): p for p in (root / "knurl").rglob("*.py")}
    graph = {}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                found |= {a.name for a in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = (".".join(package.split(".")[:len(package.split(".")) - node.level + 1] + [node.module or ""])
                        .rstrip(".") if node.level else node.module or "")
                found |= {f"{base}.{a.name}" if f"{base}.{a.name}" in modules else base for a in node.names}
        graph[name] = {m for m in found if m in modules and m != name}
    return graph


def _circles(graph: dict) -> list:
    circles, done = [], set()

    def walk(module, path):
        for dep in sorted(graph[module]):
            if dep in path:
                circles.append(" -> ".join(path[path.index(dep):] + [dep]))
            elif dep not in done:
                walk(dep, path + [dep])
        done.add(module)

    for module in sorted(graph):
        if module not in done:
            walk(module, [module])
    return circles


def _core_reaching_rooms(graph: dict) -> dict:
    core = [m for m in graph if m.count(".") == 1 and m.split(".")[1] not in ROOMS + ("cli", "__main__")]
    return {m: sorted(d for d in graph[m] if d.split(".")[1] in ROOMS) for m in core if any(
        d.split(".")[1] in ROOMS for d in graph[m])}


def _planted(tmp_path: Path) -> Path:
    """A package with both faults, the circle inside a function: knurl/core.py imports a room's
    module in a function, and that module imports core."""
    (tmp_path / "knurl" / "signoff").mkdir(parents=True)
    (tmp_path / "knurl" / "__init__.py").write_text("")
    (tmp_path / "knurl" / "signoff" / "__init__.py").write_text("")
    (tmp_path / "knurl" / "core.py").write_text("def late():\n    from .signoff import gate\n")
    (tmp_path / "knurl" / "signoff" / "gate.py").write_text("from .. import core\n")
    return tmp_path


def test_no_module_imports_one_that_imports_it(tmp_path):
    """No import circle in knurl/, through any number of modules, counting the imports made
    inside functions (a circle hidden in a function still ties the two modules together)."""
    graph = _imports()
    assert len(graph) > 40 and "knurl.signoff.gates" in graph["knurl.cli"]
    assert not _circles(graph), _circles(graph)
    assert _circles(_imports(_planted(tmp_path))) == ["knurl.core -> knurl.signoff.gate -> knurl.core"]


def test_the_core_needs_no_room_and_each_room_says_what_it_owns(tmp_path):
    """The core modules at the top of knurl/ (the drawing, the frame, the tools, the kit, the labs)
    import nothing from the rooms, so every room can use them; only the command (cli) reaches
    into the rooms. Each room's __init__ says in three lines what it owns."""
    graph = _imports()
    assert {"knurl.draw", "knurl.frame", "knurl.tools", "knurl.lab"} <= set(graph)
    assert not _core_reaching_rooms(graph), _core_reaching_rooms(graph)
    assert _core_reaching_rooms(_imports(_planted(tmp_path))) == {"knurl.core": ["knurl.signoff.gate"]}
    for room in ROOMS:
        doc = ast.get_docstring(ast.parse((ROOT / "knurl" / room / "__init__.py").read_text()), clean=False)
        assert doc and len(doc.strip().splitlines()) == 3, f"knurl/{room}/__init__.py: {doc!r}"


def test_every_python_m_command_the_tree_spells_runs():
    """Every `python -m knurl.X` the README, Makefile, docs, labs, reports and code spell is a
    module that runs as a command (a package's __main__, or a module with a main guard); the old
    spellings that moved with their module are gone from the tree."""
    spelled = {}
    for path in _text_files():
        for name in re.findall(r"-m (knurl(?:\.[a-z_]+)*)\b", path.read_text(errors="replace")):
            spelled.setdefault(name, path.relative_to(ROOT))
    assert {"knurl.views", "knurl.block", "knurl.reports.compare", "knurl.energy.drives"} <= set(spelled)
    for name, where in sorted(spelled.items()):
        parts = name.split(".")
        package, module = ROOT.joinpath(*parts), ROOT.joinpath(*parts[:-1], parts[-1] + ".py")
        runs = ((package / "__main__.py").is_file() or
                module.is_file() and 'if __name__ == "__main__":' in module.read_text())
        assert runs, f"{where} spells `python -m {name}`, which is no command"
