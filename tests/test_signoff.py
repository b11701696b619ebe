"""Issue 2 acceptance: the support cells sign off, and damaged copies are caught."""
from __future__ import annotations

import argparse
import json

import pytest

from pollen_audit import library, signoff

SCHEM = library.BUILD / "schematic"


@pytest.fixture(scope="module")
def schematics():
    signoff.build_schematics(library.cells())
    return SCHEM


# The damaged-copy cases (spacing cut, inner node cut, ...) are in tests/test_ci_damages.py.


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
