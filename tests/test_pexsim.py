"""Extracted-netlist simulation harness (issue 2, sign-off item 4).

Until our own extracted netlists exist, the kit's SPICE netlists (copied at test time from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/) stand in for them; tests/cases/ holds the
Verilog models and a hand-written Magic-style netlist with parasitic R and C.
"""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from pollen_audit.flow import pexsim
from pollen_audit.tools import vmodel

CASES = Path(__file__).parent / "cases"
PDK = Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set"))
KIT_SPICE = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT = "sky130_fd_sc_hd__"

need_iverilog = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                   reason="iverilog/vvp not on PATH")
need_ngspice = pytest.mark.skipif(not shutil.which("ngspice") or not KIT_SPICE.exists(),
                                  reason="ngspice or the kit's SPICE netlists not installed")


def kit_netlist(cell: str, dest: Path, edit=None) -> Path:
    """Copy one kit cell's .subckt block to dest/<cell>.spice (optionally edited)."""
    text = KIT_SPICE.read_text()
    m = re.search(rf"^\.subckt {KIT}{cell} .*?^\.ends\s*$", text, re.M | re.S | re.I)
    assert m, f"{cell} not in the kit's SPICE netlist"
    block = m.group(0)
    if edit:
        new = edit(block)
        assert new != block, "damage edit changed nothing"
        block = new
    out = dest / f"{cell}.spice"
    out.write_text(block + "\n")
    return out


# ----------------------------------------------------------------------------- fast unit tests

def test_transition_sequence_covers_every_toggle():
    for n in range(0, 5):
        seq = pexsim.transition_sequence(n)
        assert seq[0] == (0,) * n
        assert len(seq) == n * 2 ** n + 1
        assert len(set(seq)) == 2 ** n
        steps = list(zip(seq, seq[1:]))
        assert all(sum(a != b for a, b in zip(u, v)) == 1 for u, v in steps)
        assert len(set(steps)) == len(steps) == n * 2 ** n


def test_subckt_ports_reads_header_with_continuation():
    ports = pexsim.subckt_ports(CASES / "pollen_inv_rc.spice", "pollen_sc__inv_1")
    assert ports == ["A", "Y", "VGND", "VPWR", "VNB", "VPB"]
    with pytest.raises(pexsim.PexSimError):
        pexsim.subckt_ports(CASES / "pollen_inv_rc.spice", "nope")


def test_model_ports_forms():
    p = vmodel.parse_ports(CASES / "nand2_1.v")           # non-ANSI header
    assert (p.module, p.inputs, p.outputs) == (f"{KIT}nand2_1", ["A", "B"], ["Y"])
    p = vmodel.parse_ports(CASES / "buf_4.v")             # power pins as ports
    assert (p.inputs, p.outputs, p.power) == (["A"], ["X"], {"VPWR": 1, "VGND": 0})


@need_iverilog
def test_vmodel_tables():
    assert vmodel.truth_table(CASES / "inv_1.v", cache=False) == {(0,): (1,), (1,): (0,)}
    assert vmodel.truth_table(CASES / "nand2_1.v", cache=False) == {
        (0, 0): (1,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}
    assert vmodel.truth_table(CASES / "buf_4.v", cache=False) == {(0,): (0,), (1,): (1,)}
    assert vmodel.truth_table(CASES / "conb_1.v", cache=False) == {(): (1, 0)}


@need_iverilog
def test_vmodel_cache(tmp_path, monkeypatch):
    monkeypatch.setattr(vmodel, "CACHE_DIR", tmp_path / "cache")
    m = tmp_path / "m.v"
    m.write_text("module m(input A, input B, output Y); assign Y = A ^ B; endmodule\n")
    t1 = vmodel.truth_table(m)
    assert len(list((tmp_path / "cache").glob("*.json"))) == 1
    assert vmodel.truth_table(m) == t1 == {(0, 0): (0,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}
    m.write_text("module m(input A, input B, output Y); assign Y = A | B; endmodule\n")
    assert vmodel.truth_table(m)[(1, 1)] == (1,)          # new hash, new entry
    assert len(list((tmp_path / "cache").glob("*.json"))) == 2


# ----------------------------------------------------------------------------- ngspice runs

def check_pass(res: pexsim.PexSimResult, corners=("tt", "ss")):
    assert res.passed, res.failures()
    assert tuple(res.corners) == corners
    for c in res.corners.values():
        assert c.error is None
        assert c.max_rise and 0 < c.max_rise < 1e-9
        assert c.max_fall and 0 < c.max_fall < 1e-9
        for p in res.outputs:
            assert c.min_high[p] >= 0.9 * c.vdd and c.max_low[p] <= 0.1 * c.vdd
        row = pexsim.markdown_row(res)
        assert row.count("| pass |") == len(corners)


@need_iverilog
@need_ngspice
@pytest.mark.parametrize("cell", ["inv_1", "nand2_1", "buf_4"])
def test_kit_cell_matches_model(cell, tmp_path):
    net = kit_netlist(cell, tmp_path)
    res = pexsim.simulate_model(net, KIT + cell, CASES / f"{cell}.v", cell=cell,
                                rundir=tmp_path / "run")
    check_pass(res)
    ss, tt = res.corners["ss"], res.corners["tt"]
    assert ss.max_rise > tt.max_rise and ss.max_fall > tt.max_fall     # slow corner is slower
    if cell == "nand2_1":
        # every single-input toggle is applied; the output moves on the A/B = 1->0 from (1,1)
        assert {(t.input, t.rising) for t in tt.transitions} == {
            ("A", True), ("B", True), ("A", False), ("B", False)}


@need_iverilog
@need_ngspice
def test_magic_style_netlist_with_rc(tmp_path):
    res = pexsim.simulate_model(CASES / "pollen_inv_rc.spice", "pollen_sc__inv_1",
                                CASES / "pollen_inv_1.v", rundir=tmp_path)
    check_pass(res)


@need_iverilog
@need_ngspice
def test_wrong_model_fails(tmp_path):
    """An AND model against the kit's nand2: every vector disagrees."""
    net = kit_netlist("nand2_1", tmp_path)
    res = pexsim.simulate_model(net, KIT + "nand2_1", CASES / "and2_wrong.v", cell="nand2_wrong",
                                corners=("tt",), rundir=tmp_path / "run")
    assert not res.passed
    assert not any(v.passed for v in res.corners["tt"].vectors)
    assert "FAIL" in pexsim.markdown_row(res)


@need_iverilog
@need_ngspice
def test_buffer_inner_node_cut_fails(tmp_path):
    """buf_4 with its inner net opened at the first stage's pull-down: X never rises."""
    net = kit_netlist("buf_4", tmp_path,
                      lambda b: re.sub(r"^(X5 )a_27_47# ", r"\1a_27_47#_cut ", b, flags=re.M))
    res = pexsim.simulate_model(net, KIT + "buf_4", CASES / "buf_4.v", cell="buf_4_cut",
                                corners=("tt",), rundir=tmp_path / "run")
    assert not res.passed
    bad = [v.inputs for v in res.corners["tt"].vectors if not v.passed]
    assert bad == [(1,)]


@need_iverilog
@need_ngspice
def test_buffer_floating_inner_node_fails(tmp_path):
    """buf_4 with the output pull-downs' gates on a floating net: flagged at the slow corner."""
    net = kit_netlist("buf_4", tmp_path,
                      lambda b: re.sub(r"^(X[0-3] \S+ )a_27_47# ", r"\1a_27_47#_cut ", b,
                                       flags=re.M))
    res = pexsim.simulate_model(net, KIT + "buf_4", CASES / "buf_4.v", cell="buf_4_float",
                                corners=("ss",), rundir=tmp_path / "run")
    assert not res.passed
    assert "floating" in res.corners["ss"].error and "a_27_47#_cut" in res.corners["ss"].error


@need_ngspice
def test_tie_levels_conb(tmp_path):
    net = kit_netlist("conb_1", tmp_path)
    res = pexsim.tie_levels(net, KIT + "conb_1", {"HI": 1, "LO": 0}, rundir=tmp_path / "run")
    assert res.ok, res
    for cname, c in (("tt", 1.8), ("ss", 1.6)):
        lv = res.corners[cname]
        assert lv["HI"]["i_load"] >= 0.9 * c and lv["HI"]["r_load"] >= 0.9 * c
        assert lv["LO"]["i_load"] <= 0.1 * c and lv["LO"]["r_load"] <= 0.1 * c


@need_ngspice
def test_tie_levels_swapped_fails(tmp_path):
    """Claiming HI is low and LO is high must fail."""
    net = kit_netlist("conb_1", tmp_path)
    res = pexsim.tie_levels(net, KIT + "conb_1", {"HI": 0, "LO": 1}, corners=("tt",),
                            rundir=tmp_path / "run")
    assert not res.ok and res.errors == {}


@need_ngspice
def test_decap_capacitance(tmp_path):
    net = kit_netlist("decap_4", tmp_path)
    res = pexsim.decap_capacitance(net, KIT + "decap_4", rundir=tmp_path / "run")
    assert res.ok, res
    # gate area 0.87*1.05 + 0.55*1.05 um^2 at roughly 8 fF/um^2: about 12 fF
    for c in ("tt", "ss"):
        assert 5 < res.cap_ff[c] < 30, res.cap_ff
