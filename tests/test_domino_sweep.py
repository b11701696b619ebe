"""Issue 15: the pre-layout sizing sweep of the domino cells (pollen_audit.flow.domino_sweep)."""
from __future__ import annotations

import math
import re

from pollen_audit.flow import domino_sweep


def test_subckt_has_the_cells_devices():
    """The sweep's circuit of dao21_1 holds the devices of cells/_hdl.py's domino(): one per role and
    stack position, with the cell's sizes (DOMINO_SIZING over DOMINO_SIZES)."""
    branches, style = domino_sweep.branches_of("dao21_1")
    assert branches == [["A1", "A2"], ["B1"]] and style == "sleep"
    s = domino_sweep.current_sizes("dao21_1")
    text, ins = domino_sweep.subckt("t", branches, s, style)
    assert ins == ["A1", "A2", "B1"]
    devs = re.findall(r"^X(\w+)_0 .* (sky130_fd_pr__\w+) w=(\S+) l=(\S+)", text, re.M)
    names = {d[0]: d[1:] for d in devs}
    assert set(names) == {"pre", "keep", "foot", "ev0_0", "ev0_1", "ev1_0", "sleep", "outn", "outp"}
    assert names["sleep"] == ("sky130_fd_pr__nfet_01v8", f"{s['sleep_w']:.4g}", f"{s['sleep_l']:.4g}")
    assert names["keep"][0] == "sky130_fd_pr__pfet_01v8_hvt" and float(names["keep"][1]) == s["keep_w"]
    assert all(float(names[k][1]) == s["eval_w"] for k in ("foot", "ev0_0", "ev0_1", "ev1_0"))
    lvt, _ = domino_sweep.subckt("t", branches, s, "lvt")
    assert "sleep" not in lvt and re.search(r"^Xkeep_0 .* sky130_fd_pr__pfet_01v8_lvt w=\S+ l=0.35", lvt, re.M)


def test_sweep_measures_delay_and_noise_immunity():
    """One point of dand2_1: delays at P1 < P2, noise immunity and sleep entry in range."""
    row = domino_sweep.run("dand2_1", [domino_sweep.current_sizes("dand2_1")])[0]
    assert 20 < row["P1"] < row["P2"] < 1000, row
    assert 0.5 < row["ni_V"] < 1.5 and 50 < row["sleep_entry_ps"] < 2000, row
    assert not math.isnan(row["P1_clk"])
