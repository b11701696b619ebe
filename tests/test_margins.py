"""Issue 6 acceptance for `pollen-audit margins`: disconnecting the sleep switch from the dynamic
node (in a copy of the extracted netlist) fails the sleep test; the clean cells pass."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from pollen_audit import library, magic, margins, signoff, stick

PEX = library.BUILD / "pex"


def _pex(key: str) -> Path:
    c = library.CellSource(library.CELLS_DIR / key)
    net = PEX / f"{c.name}.spice"
    if not net.exists():
        stick.convert(c.stick, library.BUILD / "mag")
        magic.extract_pex(library.BUILD / "mag", c.name, net)
    return net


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
    # slept leakage never above the awake (CLK-gated) leakage; far below it where dyn stays high
    lk = res[clean.name]["leak"]
    assert all(lk["slept"][v] <= 1.001 * lk["awake"][v] for v in lk["slept"])
    assert max(lk["awake"].values()) > 10 * max(lk["slept"].values())


@pytest.mark.slow
def test_margins_all_domino_cells_pass(tmp_path):
    import argparse
    for c in library.cells():
        if c.kind == "domino":
            _pex(c.key)
    rep = margins.run(argparse.Namespace(cells=None, pex_dir=PEX))
    assert rep.exit_code == 0, [f.message for f in rep.findings]
