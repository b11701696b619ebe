"""Issue 6 acceptance for `pollen-audit margins`: disconnecting the sleep switch from the dynamic
node (in a copy of the extracted netlist) fails the sleep test; the clean cells pass."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from pollen_audit.flow import extraction, library, margins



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


def test_cut_sleep_switch_fails_sleep_test_clean_passes(tmp_path):
    net = _pex("dand2_1")
    c = library.CellSource(library.CELLS_DIR / "dand2_1")
    clean = margins.describe(c, net)
    cut_path = tmp_path / "cut.spice"
    cut_path.write_text(cut_sleep_switch(net.read_text(), c.name, c.name + "_cut"))
    cut = dataclasses.replace(clean, name=c.name + "_cut", netlist=cut_path)
    res, sim = margins.run_cells([clean, cut], tmp_path / "run")
    assert res[clean.name]["sleep_entry_pass"], res[clean.name]
    assert not res[cut.name]["sleep_entry_pass"], res[cut.name]
    # the clean cell's slept leakage is below its awake (CLK-gated) leakage for every vector that
    # leaves the dynamic node high; a vector that discharges it (A = B = 1) leaves the awake cell in
    # the very state sleep forces (dyn low, X high, every hvt device cut off), so the two are equal
    lk = res[clean.name]["leak"]
    assert "leak_state_errors" not in res[clean.name], res[clean.name]["leak_state_errors"]
    for v in lk["slept"]:
        if clean.f(tuple(int(b) for b in v)):
            assert lk["slept"][v] == pytest.approx(lk["awake"][v], rel=1e-3), v
        else:
            assert lk["slept"][v] < lk["awake"][v], v


@pytest.mark.slow
def test_margins_all_domino_cells_pass(tmp_path):
    import argparse
    rep = margins.run(argparse.Namespace(cells=None, pex_dir=None))
    assert rep.exit_code == 0, [f.message for f in rep.findings]
    js = rep.as_json()
    names = {c.name for c in library.cells() if c.kind == "domino"}
    assert set(js["results"]) == names
    for name, r in js["results"].items():
        assert r["noise_immunity_V"] is not None, name
        assert r["eval_delay_ps"] is not None and r["active_energy_fJ"] > 0, name
        if r["style"] == "sleep":
            assert r["sleep_entry_pass"], name
