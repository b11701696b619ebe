"""Issue 16, the domino adders routed and signed off (pollen_audit/flow/adder_route.py, `pollen-audit adder`).

Fast: block/adder/domino.sdc in OpenSTA on each style's generated netlist (its SLEEP and XOR data checks exist and
meet at the committed period), the sleep/wake sequence on the generated sleep adder (and a SLEEP raised one cycle
early caught: x on the outputs), the shape check (a CLK swapped with a data pin caught), the function test in
random order (the same swap caught), the report's measurement section.

CI (not slow): the sleep adder through the flow at the committed period, Magic and KLayout DRC, netgen LVS, OpenSTA
at every corner with Liberty, the routed netlist's function test on all 2^16 pairs and its sleep/wake sequence;
then, on that run, LVS with one C-block cell swapped for its low-Vt twin, STA with the S gates' SLEEP rise checked
against the same-cycle CLK_S edge, and the function test with one inverter swapped for a buffer, each caught.
Measured with CI=true on 2 cores (taskset -c 0,1), this file alone: 95 s (the sleep adder's fixture 85 s, the
library's sign-off build of the session included; the flow about 45 s of it). The low-Vt and dual-Vt adders' runs
are `slow` (100 s and 83 s).
"""
from __future__ import annotations

import json
import re

import pytest

from pollen_audit.flow import adder, adder_domino as AD, adder_route as AR, block, library
from pollen_audit.report import Report

REPO = library.REPO
LIBS = {c: REPO / "views/lib" / n for c, n in block.STA_LIBS.items()}


def _sta_generated(tmp_path, style, corner="tt", sdc=AR.SDC, period=AR.PERIOD_NS):
    net = AD.write(style, tmp_path)
    return block.sta(LIBS[corner], net, sdc, None, tmp_path, corner, AD.STYLES[style].module, AR.sta_extra(),
                     {"ADDER_CLK_PERIOD": f"{period:g}"})


@pytest.mark.parametrize("style", sorted(AD.STYLES))
def test_sdc_reads_and_its_checks_meet_before_routing(tmp_path, style):
    r = _sta_generated(tmp_path, style, "tt")
    assert r["rc"] == 0 and not r["black_boxes"], r["errors"]
    assert not [e for e in r["errors"] if e.startswith("Error")], r["errors"]
    s = AR.sta_sections((tmp_path / "sta_tt.txt").read_text())
    keys = {"eval", "precharge", "xor"} | ({"sleep_rise", "sleep_rise_s", "sleep_fall"} if AD.STYLES[style].sleep
                                           else set())
    assert {k for k, v in s.items() if v["slack"] is not None} == keys, s
    assert all(s[k]["slack"] >= 0 for k in keys), s
    assert s["xor"]["to"].startswith(("u_s", "u_p")), s


def test_sleep_checks_pair_the_right_edges(tmp_path):
    """P and G gates: SLEEP's rise against the same clk fall's CLK_PG rise; S gates: against the CLK_S rise a period
    before (the SDC's multicycles), and without that relaxation the S gates' check fails."""
    _sta_generated(tmp_path, "sleep")
    text = (tmp_path / "sta_tt.txt").read_text()
    s = AR.sta_sections(text)
    assert s["sleep_rise"]["to"].startswith(("u_g", "u_p")) and s["sleep_rise_s"]["slack"] > 0, s
    strict = tmp_path / "strict.sdc"
    strict.write_text(AR.SDC.read_text().replace("set_multicycle_path 0 -hold -rise_to [get_pins u_s*/SLEEP]", ""))
    assert strict.read_text() != AR.SDC.read_text()
    (tmp_path / "strict").mkdir()
    r = _sta_generated(tmp_path / "strict", "sleep", sdc=strict)
    s2 = AR.sta_sections((tmp_path / "strict" / "sta_tt.txt").read_text())
    assert s2["sleep_rise_s"]["slack"] < 0 and float(r["wns_hold"]) < 0, s2
    rep = Report("adder", {})
    block.sta_findings(rep, r, "sta_tt.txt", "adder8_sleep", "adder")
    assert "adder.sta.wns_hold" in {f.rule for f in rep.findings}


def test_sleep_wake_sequence_and_a_sleep_raised_early(tmp_path):
    net = AD.write("sleep", tmp_path)
    ok = AR.sleep_wake(net, AR.PERIOD_NS, tmp_path / "ok")
    assert ok.ok and ok.slept and ok.skipped == AR.SLEEP_CYCLES, ok.summary()
    # SLEEP straight from the idle flop: it rises at the clk fall where the clock is gated, before CLK_S has risen
    bad = net.read_text().replace("u_sleepbuf (.A(sleep_q)", "u_sleepbuf (.A(q_idle)")
    assert bad != net.read_text()
    (tmp_path / "bad").mkdir()
    damaged = tmp_path / "bad" / net.name
    damaged.write_text(bad)
    r = AR.sleep_wake(damaged, AR.PERIOD_NS, tmp_path / "bad" / "sim")
    assert not r.ok and (r.idle_x or r.netlist_x or r.netlist_errors), r.summary()


def test_kit_bench_unchanged_without_idle(tmp_path):
    """The bench without ADDER_IDLE_PORT prints no ADDER_IDLE line and counts as before (make adder-kit)."""
    net = AD.write("dvt", tmp_path)
    r = AR.function_test("dvt", net, AR.PERIOD_NS, tmp_path / "sim", adder.random_words(50))
    assert r.ok and r.skipped == 0 and r.checked == 50, r.summary()
    assert "ADDER_IDLE" not in (tmp_path / "sim/vvp.log").read_text()


def _swap_clk(text: str, inst: str) -> str:
    """``inst``'s CLK net and A net exchanged (what the resizer's pin swap did)."""
    m = re.search(rf"(pollen_sc__\w+ {inst} \()(.*?)(\);)", text, re.S)
    body = m.group(2)
    clk = re.search(r"\.CLK\(([^)]*)\)", body).group(1)
    a = re.search(r"\.A\(([^)]*)\)", body).group(1)
    new = body.replace(f".CLK({clk})", "@C@").replace(f".A({a})", f".A({clk})").replace("@C@", f".CLK({a})")
    return text.replace(m.group(0), m.group(1) + new + m.group(3))


def test_a_swapped_clk_pin_is_caught(tmp_path):
    """u_g0 with CLK and A exchanged: the shape check names it, and the function test in random order fails (in
    counting order bit 0 of a toggles every cycle and precharges the gate often enough to pass)."""
    net = AD.write("sleep", tmp_path)
    bad = tmp_path / "bad.v"
    bad.write_text(_swap_clk(net.read_text(), "u_g0"))
    assert any(s.startswith("u_g0: CLK") for s in AR.kept_shape(net, bad)), AR.kept_shape(net, bad)
    assert not AR.kept_shape(net, net)
    r = AR.function_test("sleep", bad, AR.PERIOD_NS, tmp_path / "sim")
    assert not r.ok and r.netlist_errors > 0, r.summary()


def test_measurements_composed_as_written(tmp_path):
    rep = Report("adder", {})
    AR.measured(rep, tmp_path / "none.json")
    assert "not measured yet" in str(rep.tables[-1])
    p = tmp_path / "m.json"
    p.write_text(json.dumps({"sections": [{"title": "leakage", "header": ["v", "nA"], "rows": [["V1", 1.5]],
                                           "notes": ["tt"]}]}))
    rep = Report("adder", {})
    AR.measured(rep, p)
    assert rep.tables[-1][2] == [["V1", 1.5]] and "leakage: tt" in rep.notes
    p.write_text(json.dumps({"summary": {"delay_ps": {"sleep": {"V5": 812.0}}}}))
    rep = Report("adder", {})
    AR.measured(rep, p)
    assert rep.tables[-1][2] == [["delay_ps / sleep / V5", 812.0]]


# ---------------------------------------------------------------------------- the routed adders
def _route(style, library_views, full=True):
    gds, lef = library_views
    work = library.BUILD / "adder-test"
    rep = Report("adder", {})
    libs, gen = AR.prepare(rep, gds, lef, REPO / "views/lib", work)
    r = AR.run_one(style, AR.PERIOD_NS, work, libs, gen, 2, full, False, rep)
    return rep, r, work


@pytest.fixture(scope="module")
def sleep_run(library_views):
    return _route("sleep", library_views)


def _signed_off(rep, r):
    assert r.get("flow_rc") == 0, [f.message for f in rep.findings]
    assert r["drc"]["magic"] == 0 and r["drc"]["klayout"] == 0, r["drc"]
    assert r["lvs"]["status"] == "match", r["lvs"]
    assert set(r["sta"]) == {c for c, p in LIBS.items() if p.exists()} and {"tt", "ss"} <= set(r["sta"])
    for corner, s in r["sta"].items():
        assert block.sta_closes(s), (corner, s)
    assert r["closes"] and not r["shape_changes"], r
    assert r["function"]["ok"] and r["function"]["checked"] == 1 << 16, r["function"]
    assert not rep.findings, [(f.rule, f.message) for f in rep.findings]


def test_sleep_adder_routes_signs_off_and_works(sleep_run):
    rep, r, _ = sleep_run
    _signed_off(rep, r)
    for corner, s in r["sta"].items():        # the SLEEP checks were made, and met
        for k in ("sleep_rise", "sleep_rise_s", "sleep_fall"):
            assert s["sections"][k]["slack"] is not None and s["sections"][k]["slack"] >= 0, (corner, k, s["sections"])
    sw = r["sleep_wake"]
    assert sw["ok"] and sw["slept"] and sw["skipped"] == AR.SLEEP_CYCLES and not sw["idle_x"], sw


def _results(work, style):
    d = AR.design(style, AR.PERIOD_NS, work)
    return d, block.flow_paths(d.work, d.name)


def test_routed_lvs_catches_a_cell_of_another_style(sleep_run, tmp_path):
    """The routed sleep adder's netlist with one C-block AND (dand2_1_dvt) named as its low-Vt twin: the same pins,
    other devices; netgen reports a mismatch."""
    _, r, work = sleep_run
    d, _ = _results(work, "sleep")
    lvsdir = d.work / "lvs"
    pg = (lvsdir / f"{d.name}.pg.v").read_text()
    bad, n = re.subn(r"pollen_sc__dand2_1_dvt(\s+u_cp3_2\b)", r"pollen_sc__dand2_1_lvt\1", pg)
    assert n == 1
    damaged = tmp_path / "damaged.v"
    damaged.write_text(bad)
    placed = set(re.findall(r"^\s*(pollen_sc__\w+)\s", bad, re.M))
    cells = block.schematic_spice(placed, tmp_path)
    res = block.netgen_lvs(lvsdir / f"{d.name}.spice", cells, damaged, tmp_path, d.name)
    assert res.status == "mismatch", res.detail


def test_routed_function_test_catches_a_swapped_cell(sleep_run, tmp_path):
    """The routed netlist with one of the inverters before an S gate swapped for a buffer: the test fails."""
    _, r, work = sleep_run
    _, fp = _results(work, "sleep")
    text = (fp["results"] / "6_final.v").read_text()
    inv = AD.STYLES["sleep"].inv
    bad, n = re.subn(rf"pollen_sc__{inv} (u_pn3\w*) \(\.A\(([^)]*)\),\s*\.Y\(", r"pollen_sc__buf_4 \1 (.A(\2), .X(", text)
    assert n == 1
    damaged = tmp_path / "damaged.v"
    damaged.write_text(bad)
    f = AR.function_test("sleep", damaged, AR.PERIOD_NS, tmp_path / "sim", adder.random_words(500))
    assert not f.ok and f.netlist_errors > 0, f.summary()


def test_routed_timing_gate_catches_a_fast_clock(sleep_run, tmp_path):
    _, r, work = sleep_run
    d, fp = _results(work, "sleep")
    s = block.sta(work / "lib" / block.LIB_SS, fp["results"] / "6_final.v", AR.SDC, fp["results"] / "6_final.spef",
                  tmp_path, "ss", d.name, AR.sta_extra(), {"ADDER_CLK_PERIOD": f"{AR.PERIOD_NS - 1.0:g}"})
    assert not block.sta_closes(s) and float(s["wns_setup"]) < 0, s


@pytest.mark.slow
@pytest.mark.parametrize("style", ["lvt", "dvt"])
def test_other_styles_route_sign_off_and_work(style, library_views):
    rep, r, _ = _route(style, library_views)
    _signed_off(rep, r)
    assert "sleep_wake" not in r
