"""Issue 16: the three domino adders from one generator (pollen_audit/flow/adder_domino.py), before routing.

Both ways: each style's gate-level netlist with our cells' Verilog models and their specify delays passes the
exhaustive function test (all pairs in random order) at a 3 ns clock; the same netlist without path delays fails
(the sum gates then evaluate on carries that have not yet arrived: the clock delay is what makes clock-delayed
domino work), and so does a netlist with one carry wired to the wrong group."""
import re

import pytest

from pollen_audit.flow import adder, adder_domino as AD, adder_route

MODELS = [adder.REPO / "views/verilog/pollen_sc.v"]
PERIOD_NS = 3.0


def run(tmp_path, style, text=None, extra=("-gspecify",), words=None):
    net = AD.write(style, tmp_path)
    if text is not None:
        net.write_text(text)
    return adder.simulate(net, MODELS, tmp_path / "sim", words or adder_route.all_pairs(), top=AD.STYLES[style].module,
                          tie0="idle", period_ns=PERIOD_NS, extra=extra, warmup=2)


@pytest.mark.parametrize("style", sorted(AD.STYLES))
def test_each_style_passes_the_exhaustive_test(tmp_path, style):
    r = run(tmp_path, style)
    assert r.ok, (r.summary(), r.mismatches)


def test_without_path_delays_the_sums_are_wrong(tmp_path):
    r = run(tmp_path, "sleep", extra=(), words=adder.exhaustive()[:2000])
    assert not r.ok and r.netlist_errors > 0, r.summary()


def test_a_carry_from_the_wrong_group_fails(tmp_path):
    text = AD.netlist("sleep")
    bad, n = re.subn(r"(u_cg5_0 \(\.A1\(pp_5_4\), \.A2\()gg_3_0", r"\1gg_1_0", text)
    assert n == 1
    r = run(tmp_path, "sleep", text=bad)
    assert not r.ok and r.netlist_errors > 0, r.summary()


def test_three_styles_have_one_shape():
    """Same instance names and nets; only domino and delay cell names differ, the sleep adder adds its SLEEP
    control (one flop, a NAND2, an inverter and a buffer) and the SLEEP pins of the P, G and S gates, and the
    low-Vt adder its third delay element (its low-Vt elements are faster than its carry network otherwise)."""
    def shape(style):
        insts = re.findall(r"^\s+pollen_sc__(\w+) (\w+) \((.*)\);", AD.netlist(style), re.M)
        return {i: re.sub(r",?\s*\.SLEEP\(sleep\)", "", conn) for _, i, conn in insts}
    lvt, dvt, slp = shape("lvt"), shape("dvt"), shape("sleep")
    more = {f"u_dly{k}" for k in range(AD.DELAY_STAGES + 1, AD.LVT_DELAY_STAGES + 1)}
    assert set(lvt) - set(dvt) == more and len(more) == 1
    for k in more:
        del lvt[k]
    lvt["u_clks"] = lvt["u_clks"].replace(f"clk_d{AD.LVT_DELAY_STAGES}", f"clk_d{AD.DELAY_STAGES}")
    assert lvt == dvt
    extra = set(slp) - set(lvt)
    assert extra == {"u_sleepand", "u_sleepinv", "u_sleep", "u_sleepbuf"}
    assert {k: slp[k] for k in lvt} == lvt
    n_sleep = len(re.findall(r"\.SLEEP\(sleep\)", AD.netlist("sleep")))
    assert n_sleep == 8 + 8 + 7                       # G, P and S gates; none in the C block
    counts = AD.cell_counts("sleep")
    assert counts["dao21_1_dvt"] == 12 and counts["dand2_1_dvt"] == 5          # the Sklansky network
