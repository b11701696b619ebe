"""Issue 6: the domino cells sign off (DRC both decks, LVS, extracted simulation tt/ss) and their
Verilog models state precharge, evaluate and sleep behaviour."""
from __future__ import annotations

import argparse
import shutil

import pytest

from pollen_audit.flow import dominosim, library, signoff, stick

DOMINO = [c for c in library.cells() if c.kind == "domino"]
NAMES = {c.key for c in DOMINO}


def test_thirteen_domino_cells():
    assert NAMES == {"dand2_1", "dand4_1", "dor4_1", "dao21_1", "dao22_1",
                     "dand4_1_lvt", "dand4_1_dvt", "dao21_1_lvt", "dao21_1_dvt",
                     "dand2_1_lvt", "dand2_1_dvt", "dao22_1_lvt", "dao22_1_dvt"}
    for c in DOMINO:
        ins, has_sleep = dominosim.cell_pins(c)
        assert has_sleep == (not c.key.endswith(("_lvt", "_dvt"))), c.key


@pytest.mark.parametrize("key", ["dand2_1", "dao21_1_dvt"])
def test_model_phases(key):
    c = library.CellSource(library.CELLS_DIR / key)
    ins, has_sleep = dominosim.cell_pins(c)
    seq = dominosim.phases(len(ins), has_sleep)
    out = dominosim.model_outputs(c.verilog, c.name, ins, has_sleep, seq)
    assert None not in out
    f = (lambda v: v[0] & v[1]) if key == "dand2_1" else (lambda v: (v[0] & v[1]) | v[2])
    for ph, x in zip(seq, out):
        if ph.label.startswith(("precharge", "wake-up")):
            assert x == 0, ph.label
        elif ph.label.startswith("evaluate"):
            assert x == f(ph.vec), ph.label
        elif ph.label.startswith("sleep "):
            assert x == 1, ph.label          # sleep: X = 1 whatever the data inputs


def test_dand2_signs_off():
    """Between taps: zero DRC (Magic full, KLayout), LVS match, extracted sim pass at tt and ss."""
    signoff.build_layout(library.cells())
    c = library.CellSource(library.CELLS_DIR / "dand2_1")
    signoff.build_schematics([c])
    rec = signoff.check_cell(c, skip_pex=False)
    assert signoff.passed(rec), rec
    assert rec["pex"]["tt"]["sleep_entry_ps"] is not None


def test_sleep_switch_removed_fails_lvs(tmp_path):
    """A copy without the sleep switch's gate poly no longer matches the schematic."""
    src = library.CELLS_DIR / "dand2_1"
    dst = tmp_path / "cells" / "dand2_1"
    shutil.copytree(src, dst)
    p = dst / "dand2_1.stick"
    text = p.read_text()
    cut = "\n".join(l for l in text.splitlines() if "# SLEEP switch" not in l) + "\n"
    assert cut != text
    p.write_text(cut)
    build = tmp_path / "build"
    stick.convert(p, build / "mag")
    signoff.build_schematics([library.CellSource(src)])
    r = signoff.lvs_cell(library.CellSource(dst), build=build)
    assert r.status != "match"


@pytest.mark.slow
def test_all_domino_cells_sign_off():
    args = argparse.Namespace(cells=sorted(NAMES), jobs=2, skip_pex=False, skip_array=True)
    rep = signoff.run(args)
    assert rep.exit_code == 0, [f.message for f in rep.findings]
