"""Issue 16: the domino adders measured in ngspice (pollen_audit/flow/addersim.py).

Fast: the pre-route netlist binds every instance of the generated Verilog to its cell's extraction; the sleep
adder at tt adds a few words right, and the same netlist with one carry gate's pins swapped adds one of them
wrong; the structural probe finder on a small hierarchical netlist. Slow: the routed block's Magic R+C
extraction, and the whole measurement."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pollen_audit.flow import adder_domino as AD
from pollen_audit.flow import addersim as A
from pollen_audit.flow import library, pexsim

PERIOD = A.PERIOD_NS * 1e-9
WORDS = [(0x02, 0x00), (0x01, 0xFF), (0x5A, 0x3C)]     # 0x02 + 0: P1 = 1 with G0 = 0 (the damaged case below)


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    out = tmp_path_factory.mktemp("adder_net")
    return {s: A.preroute(s, out) for s in AD.STYLES}


@pytest.mark.parametrize("style", sorted(AD.STYLES))
def test_preroute_binds_every_instance(nets, style):
    gn = A.parse_verilog(AD.netlist(style))
    text = nets[style].read_text()
    subs = A._subckts(pexsim._logical_lines(text))
    insts = A.top_instances(nets[style], AD.STYLES[style].module)
    assert sorted(n[1:] for n, _, _ in insts) == sorted(i.name for i in gn.insts)
    for name, cell, pins in insts:                      # every pin of every cell is connected, none floating
        assert cell in subs and len(pins) == len(subs[cell]), name
    d = A.dut(nets[style], AD.STYLES[style].module)
    assert {"VPWR", "VGND", "VPWR_CORE", "VPWR_INV"} <= d.has
    assert set(A.PROBES) - ({"sleep"} if style != "sleep" else set()) <= set(d.probes)
    # the probes are the nets the generator names
    assert A.find_probes(nets[style], d.module)["cout_d"] == "cout_d"


def _run(tmp_path, net, module):
    d = A.dut(net, module)
    plan = A.words_plan(WORDS)
    r = A.active_deck(d, pexsim.CORNERS["tt"], PERIOD, plan, tmp_path / "run", "test")
    A.run_ngspice(r, d.netlist, d.module, cpu_s=900, wall_s=1800)
    assert r.error is None, r.error
    return A.eval_active(r, d, plan, PERIOD, pexsim.CORNERS["tt"].vdd)


def test_sleep_adder_adds_at_tt(nets, tmp_path):
    res = _run(tmp_path, nets["sleep"], "adder8_sleep")
    assert res["vectors"] == len(WORDS) and res["errors"] == [], res["errors"]


def test_a_miswired_carry_gives_a_wrong_sum(nets, tmp_path):
    """G1:0 = G1 | P1 & G0 with the A1 (P1) and B1 (G1) pins swapped: P1 = 1, G0 = 0 makes a false carry."""
    text = nets["sleep"].read_text()
    ports = A._subckts(pexsim._logical_lines(text))["pollen_sc__dao21_1_dvt"]
    line = next(l for l in text.splitlines() if l.startswith("Xu_cg1_0 "))
    f = line.split()
    ia, ib = 1 + ports.index("A1"), 1 + ports.index("B1")
    f[ia], f[ib] = f[ib], f[ia]
    bad = text.replace(line, " ".join(f))
    net = tmp_path / "adder8_sleep.spice"
    net.write_text(bad)
    res = _run(tmp_path, net, "adder8_sleep")
    assert any(e.startswith("word 02+00") for e in res["errors"]), res["errors"]


def test_probes_found_by_structure(tmp_path):
    """A hierarchical netlist as Magic writes one (cells as subcircuits, nets named by instance pins): the
    capture flops' D nodes, the clocks and SLEEP of the gates driving them become ports."""
    net = tmp_path / "top.spice"
    net.write_text("""* toy
.subckt pollen_sc__dffr_1 CLK D RESET_B Q VGND VPWR VNB VPB
.ends
.subckt pollen_sc__dao22_1 X SLEEP A1 A2 CLK B2 B1 VGND VPWR VNB VPB a_80_48#
.ends
.subckt adder8_sleep clk idle a[0] s[0] s[1] cout VPWR VGND
Xf0 clk x0/X VPWR s[0] VGND VPWR VGND VPWR pollen_sc__dffr_1
Xf1 clk x1/X VPWR s[1] VGND VPWR VGND VPWR pollen_sc__dffr_1
Xfc clk c/X VPWR cout VGND VPWR VGND VPWR pollen_sc__dffr_1
Xg0 x0/X sl a[0] n1 cpg n2 n3 VGND VPWR VGND VPWR x0/a_80_48# pollen_sc__dao22_1
Xg1 x1/X sl a[0] n1 cs n2 n3 VGND VPWR VGND VPWR x1/a_80_48# pollen_sc__dao22_1
.ends
""")
    cap = {"sum_0": "s_0", "sum_1": "s_1", "cout_d": "cout"}
    pr = A.find_probes(net, "adder8_sleep", cap)
    assert pr == {"sum_0": "x0/X", "sum_1": "x1/X", "cout_d": "c/X", "clk_pg": "cpg", "clk_s": "cs", "sleep": "sl"}
    out = A.add_probes(net, "adder8_sleep", cap)
    ports = pexsim.subckt_ports(out, "adder8_sleep")
    assert ports[-6:] == ["sum_0", "sum_1", "cout_d", "clk_pg", "clk_s", "sleep"]
    assert "Xg1 sum_1 sleep a[0] n1 clk_s" in out.read_text()


@pytest.mark.slow
def test_routed_block_extraction(tmp_path):
    """from_gds on the routed pollen_block (`make block`): Magic's R+C extraction of the whole block loads in
    ngspice and the probe finder finds a capture flop's D node by structure."""
    from pollen_audit.flow import block
    gds = block.flow_paths(library.BUILD / "block")["results"] / "6_final.gds"
    if not gds.is_file():
        gds = block.flow_paths(library.REPO / "build/block")["results"] / "6_final.gds"
    assert gds.is_file(), "run `make block` first"
    net = A.from_gds(gds, "pollen_block", tmp_path / "pex", {"sum_0": "dout_0"})
    ports = pexsim.subckt_ports(net, "pollen_block")
    assert "sum_0" in ports and "clk" in ports and "VPWR" in ports
    insts = A.top_instances(net, "pollen_block")
    assert len([i for i in insts if "dffr" in i[1]]) >= 15
    # the extraction is a SPICE netlist ngspice reads: an op with every input low
    deck = tmp_path / "op"
    deck.mkdir()
    pexsim._prepare(net, "pollen_block", deck)
    (deck / "deck.sp").write_text("\n".join(pexsim._deck_head("block op", pexsim.CORNERS["tt"]) + [
        f"X1 {' '.join('vpwr' if p == 'VPWR' else '0' if p == 'VGND' or p.startswith(('din', 'clk', 'rst', 'sleep')) else 'n_' + re.sub(r'[^A-Za-z0-9_]', '_', p) for p in ports)} pollen_block",
        ".control", "op", "quit", ".endc", ".end", ""]))
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=deck, capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0 and pexsim._ngspice_error(0, p.stdout + p.stderr) is None, p.stdout[-2000:]


@pytest.mark.slow
def test_full_measurement(tmp_path):
    """`pollen-audit adder-sim` on the pre-route adders: every run completes, the sleep adder adds right at tt
    and ss (its 3 ns check is a finding, hence exit 1), the slept adder leaks less than the low-Vt one in every
    vector and its domino gates less than the dual-Vt adder's (with the inverters on P and C it need not: they
    leak most when slept), and every run's wake-up gives the right sum."""
    r = subprocess.run([sys.executable, "-m", "pollen_audit.cli", "adder-sim", "--out", str(tmp_path), "-q"],
                       capture_output=True, text=True, cwd=library.REPO, timeout=4 * 3600)
    assert r.returncode in (0, 1), r.stderr[-2000:]
    res = json.loads((library.BUILD / A.MEASURE_JSON).read_text())
    assert not res["errors"], res["errors"]
    for corner in ("tt", "ss"):
        assert res["summary"]["function"]["sleep"][corner]["errors"] == 0
    for t, rat in res["summary"]["ratio"]["paper"].items():
        assert rat["sleep_vs_lvt"][0] > 1, (t, rat)
    for t, rat in res["summary"]["ratio"]["domino"].items():
        assert rat["sleep_vs_dvt"][0] > 1, (t, rat)
    assert all(ok for per in res["summary"]["after_wake_ok"].values() for ok in per.values())
