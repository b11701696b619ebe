"""Issue 7, the routed block: the platform generated from the template, the block Verilog, and one real run
of `pollen-audit block` (ORFS, Magic/KLayout DRC, netgen LVS, OpenSTA) with a damaged netlist caught by LVS.

The full run (in CI, `make test`) takes 1-6.5 minutes on 2-3 cores of a loaded machine: sign-off build about 1
(when build/ has no library GDS), flow 1-5 (on some placements the detailed router spends 2-4 minutes on the
SLEEP net at a domino cell whose SLEEP pin sits in a met1 pocket), checks 0.3. The
fast tests check the platform generator, the block Verilog and the stub Liberty.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess

import pytest

from pollen_audit.flow import block, library
from pollen_audit.flow import template as T

REPO = library.REPO


def _generate_mod():
    return library.platform_generator()


def test_tech_lef_and_tracks_come_from_the_template():
    gen = _generate_mod()
    tlef = gen.tech_lef(gen.kit_tlef().read_text())
    assert re.search(rf"SITE {T.SITE_NAME}\n.*SIZE {T.SITE_W:g} BY {T.ROW_H:g} ;", tlef, re.S)
    assert "SITE unithd" not in tlef
    for layer, tr in T.TRACKS.items():
        body = re.search(rf"(?ms)^LAYER {layer}\n.*?^END {layer}", tlef).group(0)
        assert f"DIRECTION {tr.direction} ;" in body
        assert re.search(rf"PITCH {tr.pitch:g} ;", body) and re.search(rf"OFFSET {tr.offset:g} ;", body), layer
    tracks = gen.make_tracks()
    for layer, tr in T.TRACKS.items():
        line = next(l for l in tracks.splitlines() if l.startswith(f"make_tracks {layer} "))
        axis = "x" if tr.direction == "VERTICAL" else "y"
        assert f"-{axis}_pitch {tr.pitch:g} " in line + " " and f"-{axis}_offset {tr.offset:g} " in line + " "


def test_cell_lef_copy_drops_site_and_fixes_power_direction():
    gen = _generate_mod()
    text = ("SITE pollen_site\n  CLASS CORE ;\nEND pollen_site\nMACRO x\n  PIN VPWR\n    DIRECTION INPUT ;\n"
            "    USE POWER ;\n  END VPWR\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END A\nEND x\n")
    out = gen.cell_lef(text)
    assert "SITE pollen_site" not in out and gen.power_pins_as_input(text) == 1
    assert "DIRECTION INOUT ;\n    USE POWER" in out and "DIRECTION INPUT ;\n    USE SIGNAL" in out


def test_block_uses_every_row_cell():
    """Every logic, domino and flop cell with a layout is instantiated (under the defines of the later
    flops); tie, tap, fill and decap cells come from the flow, so the Verilog must not instantiate them."""
    text = block.block_verilog().read_text()
    later = [f"-DPOLLEN_HAVE_{k.upper()}" for k in block.FLOPS_LATER]
    used = block.used_cells(text, later)
    for c in library.cells():
        if c.kind in ("tie", "tap", "fill", "decap"):
            assert c.name not in used, c.name
        else:
            assert c.name in used, f"{c.name} is not in block/{block.DESIGN}.v"
    base = block.used_cells(text, [])
    assert not any(k in n for n in base for k in block.FLOPS_LATER)


def test_stub_liberty_reads_in_opensta(tmp_path):
    """The bring-up stub (cells views/lib lacks) is valid Liberty: OpenSTA links the block on it."""
    base = REPO / "views/lib" / block.LIB_TT
    have = block.lib_cells(base)
    cells = [c for c in library.cells() if c.kind in ("domino", "seq") and c.name not in have]
    lib = block.merged_lib(base, cells, tmp_path / "m.lib")
    names = re.findall(r'^\s*cell\s*\(\s*"(\w+)"', lib.read_text(), re.M)
    assert len(names) == len(set(names))
    tcl = tmp_path / "t.tcl"
    tcl.write_text(f"read_liberty {lib}\nread_verilog {block.block_verilog()}\nlink_design {block.DESIGN}\n"
                   f"puts LINKED\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    assert "LINKED" in p.stdout, p.stdout + p.stderr


@pytest.fixture(scope="module")
def block_run(tmp_path_factory, library_views):
    gds, lef = library_views                 # built from the sticks in this session's build folder
    work = library.BUILD / "block-test"
    out = tmp_path_factory.mktemp("rep")
    args = argparse.Namespace(gds=gds, lef=lef,
                              lib_dir=REPO / "views/lib", work=work, cores=3, skip_flow=False, stop_after=None, out=out)
    rep = block.run(args)
    return rep, work


def test_block_routes_and_signs_off(block_run):
    rep, work = block_run
    res = json.loads((work / "result.json").read_text())
    assert res.get("flow_rc") == 0, [f.message for f in rep.findings if f.rule == "block.flow"]
    assert res["drc"]["magic"] == 0, res["drc"]["magic_rules"]
    assert res["lvs"]["status"] == "match", res["lvs"]
    assert set(res["sta"]) == {c for c, name in block.STA_LIBS.items() if (REPO / "views/lib" / name).exists()}
    assert {"tt", "ss"} <= set(res["sta"])
    for corner, r in res["sta"].items():       # the timing gate, at every corner with Liberty
        assert r["rc"] == 0 and r["wns_setup"] is not None, (corner, r["errors"])
        assert float(r["wns_setup"]) >= 0 and float(r["wns_hold"]) >= 0, (corner, r)
        assert not r["max_slew_violations"] and not r["max_capacitance_violations"], (corner, r)
    assert not [f for f in rep.findings if f.rule.startswith("block.sta")], rep.findings
    inst = res["instances"]
    for c in library.cells():
        if c.name not in res["left_out"]:
            assert inst.get(c.name, 0) >= 1, f"{c.name} not in the routed block"


def test_block_klayout_deck_clean(block_run):
    rep, work = block_run
    rules = json.loads((work / "result.json").read_text())["drc"]["klayout_rules"]
    assert not rules, rules


def test_lvs_catches_swapped_pins(block_run, tmp_path):
    """The same LVS on the flow's netlist with a flop's D and RESET_B swapped is a mismatch."""
    rep, work = block_run
    lvsdir = work / "lvs"
    pg = (lvsdir / f"{block.DESIGN}.pg.v").read_text()
    m = re.search(r"pollen_sc__dffr_1 u_c2 \((.*?)\);", pg, re.S)
    assert m, "u_c2 not found in the flow netlist"
    body = m.group(1)
    d = re.search(r"\.D\(([^)]*)\)", body).group(1)
    r = re.search(r"\.RESET_B\(([^)]*)\)", body).group(1)
    bad = body.replace(f".D({d})", "@D@").replace(f".RESET_B({r})", f".RESET_B({d})").replace("@D@", f".D({r})")
    damaged = tmp_path / "damaged.v"
    damaged.write_text(pg.replace(body, bad))
    shutil.copy(lvsdir / "cells.spice", tmp_path / "cells.spice")
    res = block.netgen_lvs(lvsdir / f"{block.DESIGN}.spice", tmp_path / "cells.spice", damaged, tmp_path)
    assert res.status == "mismatch", res.detail


def test_timing_gate_catches_a_tight_clock_and_slew_limit(block_run, tmp_path):
    """The same STA on the routed block with a 0.5 ns clock and a 1 ps max transition: the gate reports
    negative setup slack and max-slew violations (rules block.sta.wns_setup, block.sta.max_slew)."""
    rep, work = block_run
    fp = block.flow_paths(work)
    sdc = tmp_path / "tight.sdc"
    sdc.write_text((REPO / "block/constraint.sdc").read_text().replace("set clk_period 6.0", "set clk_period 0.5")
                   + "set_max_transition 0.001 [current_design]\n")
    lib = work / "lib" / block.LIB_TT
    r = block.sta(lib, fp["results"] / "6_final.v", sdc, None, tmp_path, "tt")
    assert r["max_slew_violations"], r
    damaged = block.Report("block", {})
    block.sta_findings(damaged, r, "sta_tt.txt")
    assert {"block.sta.wns_setup", "block.sta.max_slew"} <= {f.rule for f in damaged.findings}, damaged.findings
    assert damaged.exit_code == 1
