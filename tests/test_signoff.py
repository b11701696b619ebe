"""Issue 2 acceptance: the support cells sign off, and damaged copies are caught."""
from __future__ import annotations

import argparse
import json
import re
import shutil
from pathlib import Path

import pytest

from pollen_audit import library, signoff, stick

SCHEM = library.BUILD / "schematic"


@pytest.fixture(scope="module")
def schematics():
    signoff.build_schematics(library.cells())
    return SCHEM


def _damaged_build(tmp_path: Path, key: str, edit) -> tuple[Path, library.CellSource]:
    """Copy a cell's sources into tmp, apply `edit` to its stick text, and build it with the tap cell."""
    src = library.CELLS_DIR / key
    dst = tmp_path / "cells" / key
    shutil.copytree(src, dst)
    text = (dst / f"{key}.stick").read_text()
    damaged = edit(text)
    assert damaged != text, "the damage did not change the stick"
    (dst / f"{key}.stick").write_text(damaged)
    build = tmp_path / "build"
    for c in (library.tap_cell(), library.CellSource(dst)):
        stick.convert(c.stick, build / "mag")
    return build, library.CellSource(dst)


def test_spacing_cut_below_rule_fails_both_decks(tmp_path):
    # inv_4's output bar sits exactly li.3 (0.17) below the p-source li column: move it 0.01 closer.
    build, cell = _damaged_build(tmp_path, "inv_4",
                                 lambda t: t.replace("rect li 0.875 1.13 2.005 1.85", "rect li 0.875 1.13 2.005 1.86"))
    d = signoff.drc_both("sand_damaged", signoff.sandwich(cell), build=build)
    assert d["magic"] > 0 and any("li.3" in r for r in d["magic_rules"])
    assert d["klayout"] > 0 and "li.3" in d["klayout_rules"]


def test_clean_cell_passes_both_decks(tmp_path):
    build, cell = _damaged_build(tmp_path, "inv_4", lambda t: t + "\n# untouched\n")
    d = signoff.drc_both("sand_clean", signoff.sandwich(cell), build=build)
    assert d["magic"] == 0 and d["klayout"] == 0


def test_inner_node_cut_fails_lvs(tmp_path, schematics):
    # buf_4: remove the li1 bridge from the first stage's drain (xb) to the second stage's gate contact.
    build, cell = _damaged_build(tmp_path, "buf_4",
                                 lambda t: re.sub(r"^rect li 0.875 1.315 1.345 1.645.*$", "", t, flags=re.M))
    r = signoff.lvs_cell(cell, build=build)
    assert r.status == "mismatch", r
    clean_build, clean_cell = _damaged_build(tmp_path / "clean", "buf_4", lambda t: t + "\n# untouched\n")
    clean = signoff.lvs_cell(clean_cell, build=clean_build)
    assert clean.status == "match", clean


def test_euler_order_covers_every_ordered_pair():
    for n in (1, 2, 5, 8):
        walk = signoff.euler_order(n)
        pairs = list(zip(walk, walk[1:]))
        assert len(pairs) == n * n and set(pairs) == {(i, j) for i in range(n) for j in range(n)}


SUPPORT = ["inv_1", "inv_4", "buf_4", "tiehilo_1", "welltap", "fill_1", "fill_2", "decap_4"]


def test_support_cells_sign_off(tmp_path):
    """Issue 2 acceptance on the fast path: the 8 support cells rebuilt from source sign off (both DRC decks
    between taps and in their abutment array, LVS match, extracted simulation at tt and ss)."""
    import os
    args = argparse.Namespace(cells=SUPPORT, jobs=os.cpu_count() or 2, skip_pex=False, skip_array=False, out=tmp_path)
    rep = signoff.run(args)
    data = json.loads((library.BUILD / "signoff.json").read_text())
    assert sorted(c["cell"] for c in data["cells"]) == sorted(f"pollen_sc__{k}" for k in SUPPORT)
    bad = [c["cell"] for c in data["cells"] if not signoff.passed(c)]
    assert not bad, f"support cells failing sign-off: {bad}"
    assert data["array"]["magic"] == 0 and data["array"]["klayout"] == 0
    assert data["array"]["ordered_pairs_covered"] == len(SUPPORT) ** 2
    assert rep.exit_code == 0


@pytest.mark.slow
def test_library_signs_off(tmp_path):
    """`make audit`'s sign-off on the whole library: every cell clean in both decks, LVS match, PEX pass."""
    args = argparse.Namespace(cells=None, jobs=None, skip_pex=False, skip_array=False, out=tmp_path)
    import os
    args.jobs = os.cpu_count() or 2
    rep = signoff.run(args)
    md, js = rep.write(tmp_path, "summary")
    data = json.loads((library.BUILD / "signoff.json").read_text())
    bad = [c["cell"] for c in data["cells"] if not signoff.passed(c)]
    assert not bad, f"cells failing sign-off: {bad}\n{md.read_text()}"
    assert data["array"]["magic"] == 0 and data["array"]["klayout"] == 0
    assert rep.exit_code == 0
    text = md.read_text()
    for c in library.cells():
        assert f"| {c.name} |" in text
    assert text.index("## Summary") < text.index("## Findings")
