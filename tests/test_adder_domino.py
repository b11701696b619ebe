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
    """Same instance names and nets; only domino, delay and P / C inverter (u_pn<i>, u_cn<i>: inv_1_lvt in the
    low-Vt adder, inv_1_dvt in the other two) cell names differ, the sleep adder adds its SLEEP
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
    cells = {st: {i: c for c, i, _ in re.findall(r"^\s+pollen_sc__(\w+) (\w+) \((.*)\);", AD.netlist(st), re.M)}
             for st in AD.STYLES}
    pc_inv = {f"u_{k}n{i}" for k in "pc" for i in range(1, AD.BITS)}
    domino = ("u_g", "u_p", "u_cg", "u_cp", "u_s")
    for st, want in (("lvt", "inv_1_lvt"), ("dvt", "inv_1_dvt"), ("sleep", "inv_1_dvt")):
        assert {cells[st][i] for i in pc_inv} == {want}, st
        assert {c for i, c in cells[st].items() if c.startswith("inv") and i not in pc_inv} == {"inv_1"}, st
    for a_st, b_st in (("lvt", "dvt"), ("dvt", "sleep"), ("lvt", "sleep")):
        for i in set(cells[a_st]) & set(cells[b_st]):
            if cells[a_st][i] != cells[b_st][i]:
                assert i in pc_inv or i.startswith("u_dly") or (i.startswith(domino) and i not in pc_inv), (a_st, b_st, i)
    counts = AD.cell_counts("sleep")
    assert counts["dao21_1_dvt"] == 12 and counts["dand2_1_dvt"] == 5          # the Sklansky network
