"""Issue 6 and 14 acceptance for `pollen-audit margins`: disconnecting the sleep switch from the dynamic
node (in a copy of the extracted netlist) fails the sleep test at -40, 25 and 100 C; the clean cells pass;
every figure at the three temperatures, the sleep/wake overhead measured at each."""
from __future__ import annotations

import dataclasses
import io
import json
from pathlib import Path

import pytest

from pollen_audit.flow import extraction, library, margins
from pollen_audit.progress import Progress


def _pex(key: str) -> Path:
    return extraction.current(library.CellSource(library.CELLS_DIR / key))


def cut_sleep_switch(text: str, name: str, new: str) -> str:
    """Rename the subckt and move the sleep switch's drain off the dynamic node onto a new net."""
    out, hits = [], 0
    for line in text.replace(name, new).splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and len(f) > 5 and "nfet" in f[5] and f[2].split(".")[0] == "SLEEP":
            if f[1].split(".")[0] != "VGND":
                f[1] = "sleep_cut"
            else:
                f[3] = "sleep_cut"
            line, hits = " ".join(f), hits + 1
        out.append(line)
    assert hits == 1, "sleep switch not found"
    return "\n".join(out) + "\n"


def _check_three_temperatures(js: dict, names: set) -> None:
    """The JSON holds the cells ``names`` at -40, 25 and 100 C; leakage rises with temperature for each;
    every sleep cell's sleep/wake overhead is measured per temperature (per vector, a different number
    at each temperature, the dynamic-node-high vector far above the SLEEP driver's part)."""
    assert js["temperatures_C"] == [-40.0, 25.0, 100.0]
    assert list(js["results"]) == ["-40", "25", "100"]
    for t, r in js["results"].items():
        assert names <= set(r), t
    cold, room, hot = (js["results"][k] for k in ("-40", "25", "100"))
    for name in names:
        for key in ("leak_max_A", "leak_min_A"):
            assert hot[name][key] > room[name][key] > cold[name][key], (name, key)
        if cold[name]["style"] != "sleep":
            continue
        per_t = [r[name]["sleep_wake_J"] for r in (cold, room, hot)]
        assert all(set(p) == set(per_t[0]) and len(p) >= 4 for p in per_t), name
        for v in per_t[0]:
            vals = [p[v] for p in per_t]
            assert len(set(vals)) == 3, (name, v, vals)        # three measurements, not one copied
        zero = "0" * len(next(iter(per_t[0])))                  # every input 0: the dynamic node stays high
        for r, p in zip((cold, room, hot), per_t):
            drv = r[name]["sleep_driver_J"][zero]
            assert 0 < drv < p[zero] and p[zero] > 10e-15, (name, p[zero], drv)
        assert [r[name]["sleep_wake_fJ"][1] for r in (cold, room, hot)] == \
            [max(p.values()) * 1e15 for p in per_t]


def test_cut_sleep_switch_fails_sleep_test_clean_passes_three_temperatures(tmp_path):
    """One run of the clean dand2_1 and a copy with its sleep switch cut, at -40, 25 and 100 C: the cut
    copy fails sleep entry at every temperature (margins.sleep_entry, exit 1), the clean cell passes; the
    report's JSON holds the three temperatures, leakage rising with temperature and the sleep/wake
    overhead measured at each; one progress line per finished temperature."""
    net = _pex("dand2_1")
    c = library.CellSource(library.CELLS_DIR / "dand2_1")
    clean = margins.describe(c, net)
    cut_path = tmp_path / "cut.spice"
    cut_path.write_text(cut_sleep_switch(net.read_text(), c.name, c.name + "_cut"))
    cut = dataclasses.replace(clean, name=c.name + "_cut", netlist=cut_path)
    lines = io.StringIO()
    res, sims = margins.run_cells([clean, cut], tmp_path / "run", prog=Progress("margins", 3, stream=lines))
    assert set(res) == set(margins.TEMPS_C) == {-40.0, 25.0, 100.0}
    assert sorted(l.split()[2] for l in lines.getvalue().splitlines()) == ["-40", "100", "25"], lines.getvalue()
    for t, r in res.items():
        assert r[clean.name]["sleep_entry_pass"], (t, r[clean.name])
        assert not r[cut.name]["sleep_entry_pass"], (t, r[cut.name])
        assert "leak_state_errors" not in r[clean.name], (t, r[clean.name]["leak_state_errors"])
    # the clean cell's slept leakage is below its awake (CLK-gated) leakage for every vector that
    # leaves the dynamic node high, at 25 C and 100 C (at -40 C the slept cell's GIDL, nearly flat in
    # temperature, is above the awake cell's subthreshold leakage); a vector that discharges it
    # (A = B = 1) leaves the awake cell in the very state sleep forces (dyn low, X high, every hvt
    # device cut off), so the two are equal at every temperature
    for t, r in res.items():
        lk = r[clean.name]["leak"]
        for v in lk["slept"]:
            if clean.f(tuple(int(b) for b in v)):
                assert lk["slept"][v] == pytest.approx(lk["awake"][v], rel=1e-3), (t, v)
            elif t >= 25:
                assert lk["slept"][v] < lk["awake"][v], (t, v)
    # the report
    rep = margins.MarginsReport("margins", {})
    margins._report(rep, [clean, cut], res, sims, 1.0)
    assert rep.exit_code == 1
    assert sorted(f.message.split(":")[0] for f in rep.findings
                  if (f.cell, f.rule, f.severity) == (cut.name, "margins.sleep_entry", "error")) == \
        sorted(f"{t:g} C" for t in margins.TEMPS_C)
    # the cut copy's slept leakage op is also not in the sleep state (X low); the clean cell has no finding
    assert {f.rule for f in rep.findings} <= {"margins.sleep_entry", "margins.leak_state"}
    assert not [f for f in rep.findings if f.cell == clean.name]
    js = json.loads(json.dumps(rep.as_json(), default=str))
    _check_three_temperatures(js, {clean.name})
    md = rep.markdown()
    assert "| cell | -40 C | 25 C | 100 C |" in md and "does not state the temperature" in md


@pytest.mark.slow
def test_margins_all_domino_cells_pass(tmp_path):
    import argparse
    rep = margins.run(argparse.Namespace(cells=None, pex_dir=None, quiet=True))
    assert rep.exit_code == 0, [f.message for f in rep.findings]
    js = json.loads(json.dumps(rep.as_json(), default=str))
    names = {c.name for c in library.cells() if c.kind == "domino"}
    _check_three_temperatures(js, names)
    for t, res in js["results"].items():
        for name, r in res.items():
            assert r["noise_immunity_V"] is not None, (t, name)
            assert r["eval_delay_ps"] is not None and r["active_energy_fJ"] > 0, (t, name)
            if r["style"] == "sleep":
                assert r["sleep_entry_pass"], (t, name)
        # the low-Vt cells leak more than the dual-Vt cells of the same function at every temperature
        for name, r in res.items():
            if r["style"] == "lvt":
                dvt = name.replace("_lvt", "_dvt")
                assert r["leak_max_A"] > res[dvt]["leak_max_A"], (t, name)


def test_leakage_nodeset_sets_the_dynamic_node(tmp_path):
    """The leakage op's nodesets: X and, opposite, the dynamic node found at the output pfet's gate of the
    extraction (without it, Newton settled dand2_1's awake 00 state at -40 C on the unstable point between
    the keeper's two states: X 1.71 V, 3.2 uA)."""
    net = tmp_path / "c.spice"
    net.write_text(".subckt pollen_sc__c A CLK X VGND VPWR VNB VPB\n"
                   "X0 a_1_2.t1 CLK.t1 VPWR.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                   "X1 VPWR.t2 a_1_2.t5 X.t1 VPB.t0 sky130_fd_pr__pfet_01v8 w=1.15 l=0.15\n"
                   "X2 X.t0 a_1_2.t4 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert margins.dyn_node(net) == "a_1_2.t5"
    c = margins.DCell("pollen_sc__c", "c", net, ["A"], False, [["A"]], dyn="a_1_2.t5",
                      ports=["A", "CLK", "X", "VGND", "VPWR", "VNB", "VPB"])
    d = margins.Deck(1.8)
    p = d.inst(c, "leak", {}, shared={"A": "0", "CLK": "lk_clk"}, nodeset_x=0.0)
    assert f".nodeset v({p}_x)=0" in d.lines and f".nodeset v(x{p}.a_1_2.t5)=1.8" in d.lines
    net.write_text(net.read_text().replace("X.t1", "Y.t1"))
    assert margins.dyn_node(net) is None
