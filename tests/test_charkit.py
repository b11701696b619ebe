"""Issue 15: Liberty a user can trust -- the characterizer on kit cells whose answer is known
(``pollen-audit char-vs-kit``), input-pin internal power of the flops, and flop leakage as a DC point.

Kit files are read from $PDK_ROOT at test time (copied into the test's build folder by the command itself);
nothing of the kit is kept in the repository."""
from __future__ import annotations

import copy
import json
import os
import re
from pathlib import Path

import pytest

from pollen_audit import cli
from pollen_audit.flow import characterize as CH, charkit
from pollen_audit.formats import liberty
from pollen_audit.tools import vmodel

TT = "tt_025C_1v80"
JOBS = min(3, int(os.environ.get("JOBS") or os.cpu_count() or 2))


def kit_cell(key: str, corner: str = TT):
    return liberty.LibertyFile.open(charkit.kit_lib_file(corner)).cell(f"{charkit.KIT}__{key}")


def _scale_entry(g, pin: str, related: str, ttype: str, table: str, i: int, j: int, f: float = 1.0,
                 add: float = 0.0):
    """A deep copy of cell group ``g`` with one table entry changed (x f + add)."""
    g = copy.deepcopy(g)
    for p in g.find("pin", pin):
        for t in p.find("timing"):
            if t.attrs.get("related_pin") == related and t.attrs.get("timing_type", "combinational") == ttype:
                x = t.find(table)[0]
                rows = [r.split(",") for r in x.attrs["values"]]
                rows[i][j] = f"{float(rows[i][j]) * f + add:.10f}"
                x.attrs["values"] = [",".join(r) for r in rows]
                return g
    raise AssertionError(f"no {related}->{pin} {ttype} {table}")


# ----------------------------------------------------------------------------- comparison (no simulation)

def test_kit_liberty_against_itself_is_exact():
    """The kit's own cell compared with itself: every table, cap and setup/hold error is 0 (clean case)."""
    for key in ("a21o_1", "dfrtp_1"):
        g = kit_cell(key)
        r = charkit.compare_cell(g, g)
        assert r["tables"] and not r["missing"], r["missing"]
        assert all(t["max"] == 0 for t in r["tables"]), [t for t in r["tables"] if t["max"]]
        assert r["caps"] and all(c["error_pct"] == 0 for c in r["caps"])
        if key == "dfrtp_1":
            assert {t["type"] for t in r["tables"]} >= {"rising_edge", "setup_rising", "hold_rising", "clear"}
        s = charkit.summarize({(TT, key): r})
        assert s["max_delay_error_pct"] == 0 and s["max_cap_error_pct"] == 0


def test_one_damaged_entry_is_found_where_it_is():
    """One delay entry 20 % off, one setup entry 40 ps off, one capacitance 15 % off: each is found with its
    size and place, the goals it breaks fail and the others hold."""
    g = kit_cell("dfrtp_1")
    bad = _scale_entry(g, "Q", "CLK", "rising_edge", "cell_rise", 3, 4, f=1.2)
    bad = _scale_entry(bad, "D", "CLK", "setup_rising", "rise_constraint", 1, 2, add=0.040)
    d = bad.find("pin", "D")[0]
    d.attrs["capacitance"] = f"{float(d.attrs['capacitance']) * 1.15:.10f}"
    r = charkit.compare_cell(bad, g)
    worst = {(t["arc"], t["type"], t["table"]): t for t in r["tables"] if t["max"] > 0}
    assert set(worst) == {("CLK->Q", "rising_edge", "cell_rise"), ("CLK->D", "setup_rising", "rise_constraint")}
    cr = worst[("CLK->Q", "rising_edge", "cell_rise")]
    assert cr["worst_at"] == [3, 4] and cr["max"] == pytest.approx(20.0, abs=0.01) and cr["unit"] == "%"
    su = worst[("CLK->D", "setup_rising", "rise_constraint")]
    assert su["worst_at"] == [1, 2] and su["max"] == pytest.approx(40.0, abs=0.01) and su["unit"] == "ps"
    assert [c["pin"] for c in r["caps"] if c["error_pct"]] == ["D"]
    s = charkit.summarize({(TT, "dfrtp_1"): r})
    met = {key: m for _, key, _, _, m in charkit.goal_rows(s)}
    assert met == {"median_delay_error_pct": True, "max_delay_error_pct": False,
                   "median_transition_error_pct": True, "max_transition_error_pct": True,
                   "max_cap_error_pct": False, "max_setup_hold_error_ps": False}, s


def test_small_kit_values_are_taken_against_the_floor():
    assert charkit.rel_errors([[0.006]], [[0.005]]) == [pytest.approx(10.0)]      # 1 ps of a 5 ps value: 10 %
    assert charkit.rel_errors([[0.22]], [[0.2]]) == [pytest.approx(10.0)]


def test_models_from_the_kit_function_match_the_kit(tmp_path):
    """The Verilog written for a kit cell computes the kit Liberty's function (Icarus); the flop model has the
    kit's asynchronous pin."""
    v = tmp_path / "a21o_1.v"
    v.write_text(charkit.verilog_model("x__a21o_1", "logic", ["A1", "A2", "B1"], ["X"], {"X": "(A1&A2) | (B1)"}))
    tab = vmodel.truth_table(v, "x__a21o_1", cache=False)
    assert tab == {(a, b, c): (int(a and b or c),) for a in (0, 1) for b in (0, 1) for c in (0, 1)}
    f = charkit.verilog_model("x__dfstp_1", "seq", ["CLK", "D", "SET_B"], ["Q"], {})
    assert "negedge SET_B" in f and "Q <= 1'b1" in f and "posedge CLK" in f
    with pytest.raises(charkit.BadInput):
        charkit.verilog_expr("A ? B : C")


def test_char_vs_kit_needs_known_cells(tmp_path):
    rc = cli.main(["char-vs-kit", "--cells", "nor3_1", "--out", str(tmp_path / "r"), "--build", str(tmp_path / "b"),
                   "-q"])
    assert rc == 2


# ----------------------------------------------------------------------------- simulation (CI: one small cell)

def test_char_vs_kit_inv_1_tt(tmp_path, monkeypatch):
    """`pollen-audit char-vs-kit --cells inv_1 --corners tt` end to end: the kit's files are copied into the
    build folder, inv_1 is simulated from the kit SPICE on the kit's own 7 x 7 grid and every table is
    compared; the JSON summary has the keys targets.py reads. Then the same simulation against a copy of
    the kit Liberty with one entry moved by 30 % (a damaged reference): the comparison finds that entry."""
    out, build = tmp_path / "r", tmp_path / "b"
    rc = cli.main(["char-vs-kit", "--cells", "inv_1", "--corners", TT, "--jobs", "1", "--out", str(out),
                   "--build", str(build), "-q"])
    assert rc in (0, 1)
    js = json.loads((out / "char_vs_kit.json").read_text())
    s = js["summary"]
    for key in ("median_delay_error_pct", "max_delay_error_pct", "median_transition_error_pct",
                "max_transition_error_pct", "max_cap_error_pct"):
        assert isinstance(s[key], (int, float)), key
    assert s["n_delay"] == 2 * 49 and s["n_transition"] == 2 * 49
    assert (build / "kit" / "sky130_fd_sc_hd.spice").exists() and (build / "kit" / charkit.kit_lib_file(TT).name).exists()
    ours = liberty.LibertyFile.open(CH.lib_path(TT, build / "spice" / "lib")).cell("sky130_fd_sc_hd__inv_1")
    kit = kit_cell("inv_1")
    clean = charkit.compare_cell(ours, kit)
    base = {t["table"]: t for t in clean["tables"]}
    bad_kit = _scale_entry(kit, "Y", "A", "combinational", "cell_fall", 2, 3, f=1.3)
    damaged = {t["table"]: t for t in charkit.compare_cell(ours, bad_kit)["tables"]}
    assert damaged["cell_rise"]["errors"] == base["cell_rise"]["errors"]
    k = 2 * 7 + 3
    kv = liberty.numbers(kit.find("pin", "Y")[0].find("timing")[0].find("cell_fall")[0].attrs["values"])[2][3]
    ov = base["cell_fall"]["errors"][k] / 100 * kv + kv          # ours at that entry
    assert damaged["cell_fall"]["errors"][k] == pytest.approx(100 * (ov - 1.3 * kv) / (1.3 * kv), abs=0.01)
    assert md_has_summary_first(out / "char_vs_kit.md")


def md_has_summary_first(md: Path) -> bool:
    heads = [l for l in md.read_text().splitlines() if l.startswith("## ")]
    return bool(heads) and heads[0].startswith("## Summary")


# ----------------------------------------------------------------------------- flops: input power, leakage

@pytest.fixture(scope="module")
def dfrtp(tmp_path_factory):
    """The kit's dfrtp_1 as our plans see it (its SPICE subcircuit, the model made from the kit Liberty)."""
    root = tmp_path_factory.mktemp("dfrtp")
    files = charkit.copy_kit(root / "kit", [TT])
    cells, nets = charkit.prepare(["dfrtp_1"], root / "spice", files)
    c = cells[0]
    f = CH.flop_pins(c.pins["inputs"], c.pins["outputs"])
    return c, nets[c.name], f, root


def test_flop_clk_has_internal_power_of_the_kits_order(dfrtp):
    """dfrtp_1 from its SPICE: CLK, D and RESET_B get rise/fall internal energy vs their slew, CLK's both
    edges positive and within 0.3x-3x of the kit's (the SPICE has no parasitic C: about 0.45x; the kit
    layout's R+C extraction gives 15.8 / 20.8 fJ against the kit's 16.3 / 24.8 fJ, reports/char_vs_kit.md).
    A wrong output polarity (the stimulus then sees Q 'move') is an error, not a table."""
    c, net, f, root = dfrtp
    s = CH.Session(net, c.name, CH.CORNERS[TT], f.inputs, f.outputs, root / "ip")
    try:
        attrs = CH.flop_input_power(s, f, [0.01, 0.5], 0.0005)
        assert set(attrs) == {"CLK", "D", "RESET_B"}
        kit = {p.name: p for p in kit_cell("dfrtp_1").find("pin")}
        for e in ("rise", "fall"):
            ours = attrs["CLK"]["internal_power"][0][f"{e}_power"]
            assert ours["index_1"] == [0.01, 0.5]
            kt = kit["CLK"].find("internal_power")[0].find(f"{e}_power")[0]
            kv = liberty.lookup({"index_1": liberty.numbers(kt.attrs["index_1"]),
                                 "values": liberty.numbers(kt.attrs["values"])}, 0.01)
            assert ours["values"][0] > 0 and 0.3 < ours["values"][0] / kv < 3, (e, ours, kv)
        bad = CH.FlopPins(f.clk, f.d, None, f.q, f.reset, f.set)      # Q taken for Q_N
        with pytest.raises(CH.SimError, match="the output moved"):
            CH.flop_input_power(s, bad, [0.01], 0.0005)
    finally:
        s.close()
    # the Liberty writer puts it on the input pin, as the kit does (power_inputs_1, no related pin)
    cell = {"name": "x__dff", "area": 1.0, "leakage": [], "timing": [], "power": [],
            "pins": [{"name": p, "direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002,
                      "fall_capacitance": 0.002, **attrs[p]} for p in attrs]}
    text = "\n".join(liberty.cell_lines(cell))
    clk = text[text.index('pin ("CLK")'):text.index('pin ("D")')]
    assert re.search(r'internal_power \(\) \{\s+fall_power \("power_inputs_1"\)', clk) and "related_pin" not in clk


def test_clock_to_output_energy_is_the_extra_over_the_clock_pin():
    """merge: an output arc marked less_input loses the input pin's energy of that edge, row by row (slew)."""
    base = {"name": "x", "pins": [{"name": "CLK", "direction": "input"}, {"name": "Q", "direction": "output"}],
            "leakage": [], "timing": [], "power": []}
    frag_q = {"power": [{"pin": "Q", "related": "CLK",
                         "rise_power": {"index_1": [1, 2], "index_2": [1, 2], "values": [[0.03, 0.05], [0.04, 0.06]]},
                         "fall_power": {"index_1": [1, 2], "index_2": [1, 2], "values": [[0.02, 0.0], [0.03, 0.01]]},
                         "less_input": {"rise_power": ("CLK", "rise"), "fall_power": ("CLK", "rise")}}]}
    frag_in = {"pin_attrs": {"CLK": {"internal_power": [{"rise_power": {"index_1": [1, 2], "values": [0.01, 0.02]},
                                                         "fall_power": {"index_1": [1, 2], "values": [0.5, 0.5]}}]}}}
    d = CH.merge(base, [frag_q, frag_in])
    p = d["power"][0]
    assert p["rise_power"]["values"] == [[pytest.approx(0.02), pytest.approx(0.04)], [pytest.approx(0.02), pytest.approx(0.04)]]
    assert p["fall_power"]["values"][1] == [pytest.approx(0.01), pytest.approx(-0.01)]
    assert "less_input" not in p
    with pytest.raises(CH.SimError, match="needs CLK's rise_power"):
        CH.merge(base, [copy.deepcopy(frag_q)])


def test_flop_leakage_is_the_dc_point_of_each_state(dfrtp, monkeypatch):
    """dfrtp_1 from its SPICE, tt. Where a state has one DC solution (RESET_B low: Q = 0 whatever the latches
    held), the flop leakage equals a plain operating point of those inputs with the same gmin (within 1 %):
    the measurement is a DC one, not a transient's tail (the old reading, i(VPWR) 25 ns after the last event,
    was dominated by the internal nodes' relaxation: our dffr_1 read 2.2 nW where the DC point is 0.072 nW).
    Every state is positive, Q = 1 states included. Without the node voltages (no .nodeset) the operating
    point does not keep the Q = 1 states, and the Q check drops them: a state the DC point did not keep is
    never reported as that state."""
    c, net, f, root = dfrtp
    s = CH.Session(net, c.name, CH.CORNERS[TT], f.inputs, f.outputs, root / "leak")
    try:
        lk = CH.flop_leakage(s, f)
        assert len(lk) == len(CH.flop_states(f)) == 12, lk
        assert all(x["value"] > 0 for x in lk), lk
        by = {x["when"]: x["value"] for x in lk}
        for st in ({"CLK": 1, "D": 1, "RESET_B": 0}, {"CLK": 0, "D": 0, "RESET_B": 0}):
            r = s.run([s.const(p, st[p]) for p in f.inputs] +
                      [f"option gmin={CH.LEAK_GMIN:g}", "op", "echo RES i $&i(VPWR)", "option gmin=1e-12"])
            w = "&".join(p if st[p] else f"!{p}" for p in f.inputs) + "&!Q"
            assert by[w] == pytest.approx(-r["i"] * CH.CORNERS[TT].vdd * 1e9, rel=0.01), (w, by[w], r)
        monkeypatch.setattr(CH, "_last_point", lambda raw: {})
        blind = CH.flop_leakage(s, f)
        assert len(blind) < len(lk), blind
    finally:
        s.close()


# ----------------------------------------------------------------------------- the whole comparison

@pytest.mark.slow
def test_char_vs_kit_whole(tmp_path):
    """Every kit cell at tt and ss from the kit SPICE (about 15 min on 3 jobs): nothing fails to simulate,
    every kit table of these cells is compared except the ones we do not write."""
    out = tmp_path / "r"
    rc = cli.main(["char-vs-kit", "--jobs", str(JOBS), "--out", str(out), "--build", str(tmp_path / "b"), "-q"])
    js = json.loads((out / "char_vs_kit.json").read_text())
    assert rc in (0, 1)
    assert not [f for f in js["findings"] if f["rule"] == "char_vs_kit.characterize"], js["findings"]
    assert js["summary"]["n_setup_hold"] == 2 * 2 * 2 * 2 * 9      # 2 flops, 2 corners, setup+hold, rise+fall
