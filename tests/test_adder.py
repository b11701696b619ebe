"""Issue 16, the paper's 8-bit adder: the reference and the exhaustive function test both ways, the kit's hs cell
models, and (slow) the kit's static adder routed on sky130hs and sky130hd.

Fast (10-30 s): the bench passes the reference against itself, and a netlist Yosys maps onto
sky130_fd_sc_hd from it, on all 2^16 input pairs; it fails a netlist with one cell swapped, an RTL wrong on
one single input pair of the 65536, an output left floating (x) and a wrong reference; our own flop models
(views/verilog, with their specify delays) run in it too.
Slow: `pollen-audit adder-kit` at the committed clock on both platforms (ORFS, 2 flows x 2 cores, 2.5-8 minutes),
timing met at tt, the routed netlists pass the exhaustive test, and one with a cell swapped fails it.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess

import pytest

from pollen_audit.flow import adder
from pollen_audit.report import BadInput

# one cell of a netlist swapped for another with the same pins and another function
SWAPS = {"xnor2": "nor2", "xor2": "or2", "nand2": "nor2", "nor2": "nand2", "and2": "or2", "or2": "and2",
         "a21oi": "o21ai", "o21ai": "a21oi", "a21o": "o21a", "o21a": "a21o"}


def swap_one_cell(text: str, lib: str) -> tuple[str, str]:
    """The netlist with the first instance of a SWAPS cell turned into its partner (and which one)."""
    for m in re.finditer(rf"^(\s*)({lib}__(\w+?)_(\d+))(\s+\S+\s*\()", text, re.M):
        f = m.group(3)
        if f in SWAPS:
            new = f"{lib}__{SWAPS[f]}_{m.group(4)}"
            return text[:m.start(2)] + new + text[m.end(2):], f"{m.group(2)} -> {new}"
    raise AssertionError("no swappable cell in the netlist")


@pytest.fixture(scope="module")
def hd_netlist(tmp_path_factory):
    """block/adder/adder8.v mapped by Yosys onto sky130_fd_sc_hd (tt Liberty): a gate-level netlist in seconds."""
    d = tmp_path_factory.mktemp("hdsynth")
    out = d / "adder8_hd.v"
    lib = adder.hd_lib()
    script = (f"read_verilog {adder.REF}; synth -flatten -top {adder.TOP}; dfflibmap -liberty {lib}; "
              f"abc -liberty {lib}; opt_clean; write_verilog -noattr -noexpr {out}")
    p = subprocess.run(["yosys", "-q", "-p", script], cwd=d, capture_output=True, text=True, timeout=600,
                       env=dict(os.environ, TMPDIR="/tmp"))
    assert p.returncode == 0 and out.exists(), p.stdout[-2000:] + p.stderr[-2000:]
    return out


def test_reference_against_itself(tmp_path):
    r = adder.simulate(adder.REF, [], tmp_path, adder.exhaustive())
    assert r.ok and r.checked == 1 << 16, r


def test_one_wrong_input_pair_of_65536_fails(tmp_path):
    """An adder wrong on a single (a, b) is caught, and named: every pair is checked."""
    bad = tmp_path / "bad.v"
    bad.write_text(adder.REF.read_text().replace("rs <= ra + rb;", "rs <= ra + rb + (ra == 8'hA5 && rb == 8'h3C);"))
    assert bad.read_text() != adder.REF.read_text()
    r = adder.simulate(bad, [], tmp_path / "sim", adder.exhaustive())
    assert not r.ok and r.netlist_errors == 1 and r.reference_errors == 0, r
    assert r.mismatches == ["ADDER_MISMATCH a=a5 b=3c netlist=0e2 expected=0e1"], r.mismatches


def test_floating_output_is_an_error(tmp_path):
    bad = tmp_path / "x.v"
    bad.write_text(adder.REF.read_text().replace("assign {cout, s} = rs;", "assign {cout, s} = {rs[8:1], 1'bz};"))
    r = adder.simulate(bad, [], tmp_path / "sim", adder.exhaustive()[:300])
    assert not r.ok and r.netlist_x == 300, r


def test_wrong_reference_fails(tmp_path):
    ref = tmp_path / "ref.v"
    ref.write_text(adder.REF.read_text().replace("rs <= ra + rb;", "rs <= ra - rb;"))
    r = adder.simulate(adder.REF, [], tmp_path / "sim", adder.exhaustive()[:1000], ref=ref)
    assert not r.ok and r.netlist_errors == 0 and r.reference_errors > 0, r


def test_gate_level_netlist_passes_and_a_swapped_cell_fails(hd_netlist, tmp_path):
    models = adder.hd_verilog()
    good = adder.simulate(hd_netlist, models, tmp_path / "good", adder.exhaustive())
    assert good.ok, (good, good.mismatches)
    text, what = swap_one_cell(hd_netlist.read_text(), "sky130_fd_sc_hd")
    damaged = tmp_path / "damaged.v"
    damaged.write_text(text)
    bad = adder.simulate(damaged, models, tmp_path / "bad", adder.exhaustive())
    assert not bad.ok and bad.netlist_errors > 0 and bad.reference_errors == 0, (what, bad)


def test_our_flop_models_with_their_path_delays(tmp_path):
    """The bench with our library's models (views/verilog, specify delays applied): launch and capture flops
    from pollen_sc around a behavioural sum, as the domino adders will have them."""
    net = tmp_path / "ours.v"
    net.write_text("""module adder8 (input clk, input [7:0] a, input [7:0] b, output [7:0] s, output cout);
  wire [7:0] ra, rb;
  wire [8:0] sum = ra + rb;
  genvar i;
  for (i = 0; i < 8; i = i + 1) begin : bit_
    pollen_sc__dffr_1 ua (.CLK(clk), .D(a[i]), .RESET_B(1'b1), .Q(ra[i]));
    pollen_sc__dffr_1 ub (.CLK(clk), .D(b[i]), .RESET_B(1'b1), .Q(rb[i]));
    pollen_sc__dffr_2 us (.CLK(clk), .D(sum[i]), .RESET_B(1'b1), .Q(s[i]));
  end
  pollen_sc__dffr_2 uc (.CLK(clk), .D(sum[8]), .RESET_B(1'b1), .Q(cout));
endmodule
""")
    models = [adder.REPO / "views/verilog/pollen_sc.v"]
    r = adder.simulate(net, models, tmp_path / "sim", adder.exhaustive(), extra=("-gspecify",))
    assert r.ok, (r, r.mismatches)
    # at a period shorter than clock-to-Q (half the launch flop's faster CLK->Q edge in its specify block) the
    # capture flops see the old sums: the bench says so
    spec = re.search(r"module pollen_sc__dffr_1 .*?\(posedge CLK => \(Q \+: 1'b1\)\) = \(([\d.]+), ([\d.]+)\)",
                     models[0].read_text(), re.S)
    period = round(min(float(spec.group(1)), float(spec.group(2))) / 2, 3)
    fast = adder.simulate(net, models, tmp_path / "fast", adder.exhaustive()[:2000], period_ns=period,
                          extra=("-gspecify",))
    assert not fast.ok and fast.netlist_errors + fast.netlist_x > 0, fast


def test_hs_cells_run_on_hd_models_of_the_same_function(tmp_path):
    cells = {"sky130_fd_sc_hs__xor2_1", "sky130_fd_sc_hs__dfxtp_1", "sky130_fd_sc_hs__clkdlyinv3sd1_1",
             "sky130_fd_sc_hs__a21oi_2"}
    files, twins = adder.hs_models(cells, tmp_path)
    assert set(twins) == cells
    assert twins["sky130_fd_sc_hs__xor2_1"] == "sky130_fd_sc_hd__xor2_1"
    assert twins["sky130_fd_sc_hs__dfxtp_1"] == "sky130_fd_sc_hd__dfxtp_1"
    assert re.fullmatch(r"sky130_fd_sc_hd__\w+", twins["sky130_fd_sc_hs__clkdlyinv3sd1_1"])
    # the wrappers compile with the hd models
    top = tmp_path / "t.v"
    top.write_text("module t(input a, b, output y); sky130_fd_sc_hs__xor2_1 u (.A(a), .B(b), .X(y)); endmodule\n")
    p = subprocess.run(["iverilog", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-s", "t", "-o", str(tmp_path / "t.vvp"),
                        str(top)] + [str(f) for f in files], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    with pytest.raises(BadInput, match="nosuch"):
        adder.hs_models({"sky130_fd_sc_hs__nosuch_1"}, tmp_path)


def test_sweep_arguments():
    assert adder._also(["1.45", "sky130hs:1.1"], ["sky130hs", "sky130hd"]) == \
        [("sky130hs", 1.45), ("sky130hd", 1.45), ("sky130hs", 1.1)]
    with pytest.raises(BadInput):
        adder._also(["sky130xx:1.0"], ["sky130hs"])


# ---------------------------------------------------------------------------- slow: the routed kit adders
@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    work = adder.library.BUILD / "adder-kit-test"
    out = tmp_path_factory.mktemp("rep")
    args = argparse.Namespace(period=adder.PERIOD_NS, also=[], platforms=list(adder.PLATFORMS), work=work, cores=2,
                              jobs=2, skip_flow=False, stem="adder_kit", out=out, quiet=True)
    return adder.run(args), work


@pytest.mark.slow
def test_kit_adders_close_and_pass_the_exhaustive_test(kit_run):
    rep, _ = kit_run
    assert not [f for f in rep.findings if f.severity == "error"], rep.findings
    for r in rep.results:
        assert r["flow_rc"] == 0 and r["closes"], r["sta"]
        assert r["function"]["ok"], r["function"]
        assert r["power"]["random"]["groups"]["total"]["total"] > 0
        for v in adder.VECTORS:
            assert r["power"][f"leak_{v}"]["groups"]["total"]["leakage"] > 0


@pytest.mark.slow
@pytest.mark.parametrize("platform", adder.PLATFORMS)
def test_routed_kit_adder_with_a_swapped_cell_fails(kit_run, platform, tmp_path):
    _, work = kit_run
    fp = adder.flow_paths(adder.work_dir(work, platform, adder.PERIOD_NS), platform)
    netlist = fp["results"] / "6_final.v"
    lib = "sky130_fd_sc_hd" if platform == "sky130hd" else "sky130_fd_sc_hs"
    text, what = swap_one_cell(netlist.read_text(), lib)
    damaged = tmp_path / "damaged.v"
    damaged.write_text(text)
    models, _ = adder.kit_models(platform, damaged, tmp_path / "models")
    r = adder.simulate(damaged, models, tmp_path / "sim", adder.exhaustive())
    assert not r.ok and r.netlist_errors > 0, (what, r)
