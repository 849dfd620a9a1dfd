"""The knurl block (issue 7): the CI profile of `python -m knurl.block` (the same design, every
cell, on a smaller die) through ORFS and sign-off, one test per check; the rail-parity check on
a planted fault (a cell declared on the kit's CoreSite); the design generator and the parity
logic on their own."""
import fcntl
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from knurl import cores, lab as labs, pdk
from knurl.errors import KnurlError
from knurl.block import flow as block, railparity
from conftest import load_case, report_table

ROOT = Path(__file__).resolve().parent.parent
JOBS = cores.available()


@pytest.fixture(scope="session")
def shared_dir(tmp_path_factory, worker_id):
    """One folder for every pytest-xdist worker, so the block runs once per session."""
    base = tmp_path_factory.getbasetemp()
    return (base.parent if worker_id != "master" else base) / "block"


@pytest.fixture(scope="session")
def ci_block(shared_dir):
    """The CI profile, run once under a file lock; later workers read its result."""
    shared_dir.mkdir(parents=True, exist_ok=True)
    done = shared_dir / "result.json"
    with open(shared_dir / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.exists():
            result = block.run_block(block.PROFILES["ci"], block.Views.in_dir(ROOT), shared_dir / "work", JOBS)
            done.write_text(json.dumps(block.asdict(result)))
    return block.load_result(done)


# -- the stock platform, as a client has it ----------------------------------------------------
def test_block_config_is_the_stock_platform_with_the_library():
    """blocks/knurl_block/config.mk sets a library's entries, one TAPCELL_TCL, the design's own
    description and the harness's named settings, nothing else (spec goal flow-hooks); every file
    it names is in the folder, and the folder holds no flow script that nothing sources."""
    config = (block.BLOCK_DIR / "config.mk").read_text()
    assert block.flow_hooks(config) == []
    named = set(re.findall(r"\$\(KNURL_BLOCK_DIR\)/(\S+)", config))
    assert named and all((block.BLOCK_DIR / n).exists() for n in named)
    sourced = set(re.findall(r"KNURL_BLOCK_DIR\)/(\S+\.tcl)", " ".join(p.read_text() for p in block.BLOCK_DIR.glob("*.tcl"))))
    tcl = {p.name for p in block.BLOCK_DIR.glob("*.tcl")}
    assert tcl <= named | sourced, tcl - named - sourced
    names = {n for n, _ in block.config_settings(config)}
    assert not names & {"PDN_TCL", "MAKE_TRACKS", "FILL_CELLS", "POST_PDN_TCL", "POST_FILLCELL_TCL", "PRE_DETAIL_PLACE_TCL"}


@pytest.mark.parametrize("line, counted", [
    ("export MAKE_TRACKS = $(KNURL_BLOCK_DIR)/make_tracks.tcl", 1),
    ("export FILL_CELLS = sg13g2_fill_1", 1),
    ("export PRE_FLOORPLAN_TCL = $(KNURL_BLOCK_DIR)/keepout.tcl", 1),      # a harness hook by another file
    ("export PRE_FLOORPLAN_TCL = $(KNURL_BLOCK_DIR)/dont_touch.tcl", 0),
    ("export ADDITIONAL_FAST_LIBS ?= x.lib", 0),
])
def test_flow_hooks_count_every_setting_past_the_librarys(line, counted):
    config = (block.BLOCK_DIR / "config.mk").read_text().replace("export PRE_FLOORPLAN_TCL", "# export PRE_FLOORPLAN_TCL")
    assert len(block.flow_hooks(config + "\n" + line + "\n")) == counted


# -- the routed block -----------------------------------------------------------------------
def _check(result, name):
    assert not result.flow_error, f"the flow did not finish: {result.flow_error}"
    c = result.check(name)
    assert c is not None, f"no {name} check in the result"
    return c


@pytest.mark.long(12)          # the CI profile's flow and sign-off, in its fixture
def test_block_holds_every_cell_of_the_library(ci_block):
    names = [c.name for lab in labs.library_labs() for c in lab.cells]
    assert _check(ci_block, "cells").ok
    assert ci_block.cells == names
    missing = [n for n in names if ci_block.counts.get(n, 0) < 1]
    assert not missing, f"cells not in the routed block: {missing}"
    assert any(k.startswith("sg13g2_dfrbp") for k in ci_block.counts), "no kit flip-flops around our cells"


def test_block_kit_drc_clean(ci_block):
    c = _check(ci_block, "drc")
    assert c.ok and c.data["errors"] == 0, c.detail


def test_block_kit_lvs_matches(ci_block, request):
    """c-block-lvs: the kit's run_lvs.py in deep mode on the merged GDS exactly as ORFS wrote it
    (6_final.gds, no copy), against the routed CDL; every circuit matches on its own. The verdict
    is printed at the end of the run under its own heading, pass or fail."""
    c = _check(ci_block, "lvs")
    report_table(request, "c-block-lvs: the kit's LVS on the routed block's merged GDS as ORFS wrote it",
                 f"{'PASS' if c.ok else 'FAIL'}  {c.detail}\n"
                 f"  run_lvs.py --layout={c.data['layout']} --netlist={c.data['netlist']} "
                 f"--topcell=knurl_block --run_mode=deep\n")
    assert c.ok, c.detail
    assert Path(c.data["layout"]).name == "6_final.gds" and "/results/ihp-sg13g2/knurl_block/ci/" in c.data["layout"]
    assert c.detail == "kit KLayout LVS (deep) on 6_final.gds as written: netlists match", c.detail
    assert "deep  mode is enabled" in Path(c.data["log"]).read_text()


def _cell_swapped(gds: Path, name: str, source: Path, out: Path) -> Path:
    """The merged GDS with cell `name`'s contents replaced by the same cell built from `source`
    (its instances and their places kept)."""
    import klayout.db as kdb
    from knurl.build import build_source
    _, built = build_source(source, out.parent / "cells")
    merged, damaged = kdb.Layout(), kdb.Layout()
    merged.read(str(gds))
    damaged.read(str(built[name]))
    target = merged.cell(name)
    target.clear()
    target.copy_tree(damaged.cell(name))
    merged.write(str(out))
    return out


@pytest.mark.parametrize("case", ["maj3_ties_removed", "maj3_upper_tie_removed"])
def test_block_lvs_fails_a_cell_that_is_not_one_circuit_on_its_own(case, ci_block, tmp_path):
    """The routed block's merged GDS with knurl_maj3_1 alone drawn as it was before it carried ties
    (every other circuit as routed): the kit's deep LVS fails it and names it alone, with its
    layout's extra supply pins, as c-block-lvs saw six cells fail."""
    c = _check(ci_block, "lvs")
    bad = _cell_swapped(Path(c.data["layout"]), "knurl_maj3_1", ROOT / "tests" / "cases" / f"{case}.py",
                        tmp_path / "6_final.gds")
    got = block.kit_lvs(bad, Path(c.data["netlist"]), tmp_path / "lvs")
    assert not got.ok, got.detail
    assert [m.split()[0] for m in got.data["mismatches"]] == ["knurl_maj3_1"], got.detail
    assert "1 circuits: knurl_maj3_1 NoMatch (layout pins " in got.detail, got.detail


def test_block_lvs_of_a_garbled_or_missing_layout_is_no_verdict(ci_block, tmp_path):
    c = _check(ci_block, "lvs")
    garbled = tmp_path / "6_final.gds"
    garbled.write_bytes(Path(c.data["layout"]).read_bytes()[:4096])
    with pytest.raises(KnurlError):
        block.kit_lvs(garbled, Path(c.data["netlist"]), tmp_path / "garbled")
    with pytest.raises(KnurlError):
        block.kit_lvs(tmp_path / "none.gds", Path(c.data["netlist"]), tmp_path / "missing")


def test_block_rail_parity(ci_block):
    c = _check(ci_block, "railparity")
    assert c.ok, c.detail
    logic = sum(v for k, v in ci_block.counts.items() if k.startswith("knurl_"))
    assert c.data["checked"] == logic, "every knurl instance (taps and fill too) must be checked"


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_block_sta_through_our_cells(ci_block, corner):
    c = _check(ci_block, f"sta_{corner}")
    paths = c.data["paths"]
    timed = {p["cell"] for p in paths if p["slack"] != "none"}
    logic = {n for lab in labs.library_labs() for n in (x.name for x in lab.cells if x.kind not in ("tap", "fill"))}
    assert timed == logic, f"{corner}: no timed path through {sorted(logic - timed)}"
    assert c.ok, c.detail
    assert c.data["through_worst"] >= c.data["setup"]


def _sta_out(setup: str, hold: str, slacks=("2.5000", "3.1000")) -> str:
    """What the STA script prints, made up: the worst slacks and one path line per instance."""
    lines = [f"KNURL_WORST setup {setup} hold {hold}"]
    lines += [f"KNURL_PATH u{k} knurl_fa_1 {s} in{k} out{k}" for k, s in enumerate(slacks)]
    return "\n".join(lines) + "\n"


def test_block_sta_fails_just_past_zero_slack(tmp_path):
    """The STA item's limit (spec/block.toml: no limit violated): setup and hold slack 0 or more,
    written here. -0.0001 ns (the 4 decimals OpenSTA prints) fails, 0.0000 passes, on setup and on
    hold each alone while the other is met; an instance on no timed path fails; a line missing or
    a slack that is no number is no verdict (an error)."""
    log = tmp_path / "sta.log"
    cases = [(_sta_out("0.0000", "0.0000"), True), (_sta_out("-0.0001", "0.5000"), False),
             (_sta_out("0.5000", "-0.0001"), False), (_sta_out("0.0001", "0.0001"), True),
             (_sta_out("2.5000", "0.3000", ("2.5000", "none")), False),
             ("KNURL_WORST setup 2.5000 hold 0.3000\n", False)]
    got = [block.sta_judged(out, "typ", log).ok for out, _ in cases]
    assert got == [ok for _, ok in cases], got
    for garbled in ("", _sta_out("2.5000", "0.3000").replace("KNURL_WORST", "WORST"),
                    _sta_out("NaN", "0.3000"), _sta_out("2.5000", "0.3000", ("2.5000", "x"))):
        with pytest.raises(KnurlError, match="OpenSTA printed"):
            block.sta_judged(garbled, "typ", log)


@pytest.mark.needs("iverilog", "kit")
def test_block_netlist_elaborates_with_the_library_verilog(ci_block, shared_dir, tmp_path, request):
    """c-verilog-ports on a netlist place and route wrote: the routed block's 6_final.v as ORFS left
    it (every library cell, every pin connected by name) elaborates in Icarus Verilog with
    verilog/knurl.v and the kit's sg13g2_stdcell.v, and holds every knurl instance the DEF has."""
    netlist = block.Run(block.PROFILES["ci"], (shared_dir / "work").resolve(), "ci").final("v")
    assert netlist.is_file(), f"{netlist}: the flow wrote no final netlist"
    text = netlist.read_text()
    logic = [c.name for lab in labs.library_labs() for c in lab.cells if c.kind not in ("tap", "fill")]
    in_netlist = {k: len(re.findall(rf"^\s*{k}\s", text, re.M)) for k in logic}   # taps and fill: physical only
    kit_v = pdk.stdcell_dir() / "verilog"
    out = subprocess.run(["iverilog", "-o", str(tmp_path / "block.vvp"), "-s", block.TOP, str(netlist),
                          str(ROOT / "verilog" / "knurl.v"), str(kit_v / "sg13g2_stdcell.v"), str(kit_v / "sg13g2_udp.v")],
                         capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    # Icarus says "sorry" to the kit's flip-flops' `ifnone` edge paths (timing only) and goes on
    printed = [line for line in (out.stdout + out.stderr).splitlines() if "sorry: ifnone" not in line]
    report_table(request, "c-verilog-ports on the routed block (6_final.v, verilog/knurl.v, the kit's Verilog)",
                 f"{'PASS' if out.returncode == 0 and not printed else 'FAIL'}: iverilog exited {out.returncode}; "
                 f"{sum(in_netlist.values())} instances of the {len(logic)} logic cells in the netlist\n"
                 + "".join(f"  {line}\n" for line in printed[:10]))
    assert out.returncode == 0 and not printed, "\n".join(printed[-40:])
    assert all(in_netlist[k] == ci_block.counts.get(k) for k in logic), f"netlist {in_netlist}, DEF {ci_block.counts}"


# -- the planted fault ----------------------------------------------------------------------
def test_rail_parity_catches_a_cell_on_coresite(shared_dir, tmp_path):
    case = load_case("block_coresite")
    views = block.Views.in_dir(ROOT)
    lef = tmp_path / "knurl_coresite.lef"
    text, damaged = case.damage(views.lef.read_text())
    lef.write_text(text)
    bad = block.Views(lef, views.lib_typ, views.lib_slow)
    profile = block.PROFILES["ci"]
    placed = block.run_block(profile, bad, tmp_path / "work", JOBS, variant="coresite", until="place")
    assert not placed.flow_error, placed.flow_error
    run = block.Run(profile, (tmp_path / "work").resolve(), "coresite")
    result = railparity.run(run.results() / "3_place.odb", tmp_path / "parity")
    assert not result.ok
    assert {f.master for f in result.findings} <= damaged, result.summary()


# -- the parts on their own -----------------------------------------------------------------
def _inst(name, pins):
    return {"name": name, "master": "knurl_x", "pins": pins}


def _pin(pin, net, y0, y1):
    return {"pin": pin, "net": net, "layer": "Metal1", "box": [0, y0, 960, y1]}


RAILS = [{"net": "VSS", "layer": "Metal1", "box": [0, -220, 9600, 220]},
         {"net": "VDD", "layer": "Metal1", "box": [0, 3560, 9600, 4000]},
         {"net": "VSS", "layer": "Metal1", "box": [0, 7340, 9600, 7780]},
         {"net": "VDD", "layer": "Metal1", "box": [0, 11120, 9600, 11560]}]


def test_rail_parity_logic():
    good = _inst("u0", [_pin("VSS", "VSS", -220, 220), _pin("VDD", "VDD", 3560, 4000), _pin("VSS", "VSS", 7340, 7780)])
    odd = _inst("u1", [_pin("VSS", "VSS", 3560, 4000), _pin("VDD", "VDD", 7340, 7780), _pin("VSS", "VSS", 11120, 11560)])
    loose = _inst("u2", [_pin("VSS", None, -220, 220)])
    between = _inst("u3", [_pin("VDD", "VDD", 1600, 2000)])
    assert railparity.check({"instances": [good], "rails": RAILS}).ok
    r = railparity.check({"instances": [good, odd, loose, between], "rails": RAILS})
    assert not r.ok and r.checked == 4
    assert {f.instance for f in r.findings} == {"u1", "u2", "u3"}
    assert len([f for f in r.findings if f.instance == "u1"]) == 3
    assert not railparity.check({"instances": [], "rails": RAILS}).ok, "nothing checked must not pass"


def test_design_wires_every_pin():
    design = block.design_module()
    all_labs = labs.library_labs()
    d = design.verilog(all_labs, copies=2)
    for plan in design.logic_cells(all_labs):
        mine = [i for i in d.instances if i.cell == plan.name]
        assert mine, f"{plan.name} is not instantiated"
        signal = {p.name for p in plan.pins if p.dir in ("input", "output")}
        for inst in mine:
            assert set(inst.conns) == signal, f"{inst.name}: open pins {signal - set(inst.conns)}"
            for p in plan.pins:
                if p.pair and p.dir == "input":
                    assert inst.conns[p.pair] == "~" + inst.conns[p.name]
    assert all(c.name not in {i.cell for i in d.instances} for c in
               [c for lab in all_labs for c in lab.cells if c.kind == "tap"]), "taps come from the flow"


def test_missing_views_is_one_line(tmp_path):
    with pytest.raises(KnurlError, match="knurl.views"):
        block.Views.in_dir(tmp_path)


def test_cli_bad_profile_is_one_line(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "knurl.block", "--profile", "nope"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 2 and "Traceback" not in proc.stderr
