"""Issue 2 acceptance: the support cells sign off, and damaged copies are caught."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import pytest

from pollen_audit.flow import library, signoff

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
    # the stacking digraph: R0-family nodes to MX-family nodes and back, every edge once
    lo, up = [(i, "R0") for i in range(3)], [(i, "MX") for i in range(3)]
    walk = signoff.euler_walk({**{v: up for v in lo}, **{v: lo for v in up}}, lo[0])
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == 18 and set(pairs) == {(u, v) for u in lo for v in up} | {(u, v) for u in up for v in lo}


@pytest.mark.parametrize("which", ["support", "library"])
def test_abutment_array_covers_every_placement(which):
    """Coverage computed from the placements made (signoff.abutting, per DRC tile) equals the required set:
    every ordered pair side by side in the 8 row orientation pairs and stacked in the 8 alternate-row
    combinations; only the pairs too wide to stand between two tap columns (no placer makes them) are left
    out. Rows hold only their family's orientations, nothing overlaps, and tap columns stay aligned."""
    from pollen_audit.checks import abut
    from pollen_audit.flow import template as T
    cells = library.cells(SUPPORT) if which == "support" else library.cells()
    pl, info = signoff.abutment_array(cells)
    got = signoff.abutting_in_tiles(pl, info["tiles"])
    tap = library.tap_cell()
    wide = {(a.name, b.name) for a in cells for b in cells if tap.width_um + a.width_um + b.width_um > T.TAP_SPACING}
    req = abut.required_abutments([c.name for c in cells], fits=lambda a, b: (a, b) not in wide)
    n = len(cells)
    assert len(req) == n * n * 16 - len(wide) * 8
    assert req <= got, sorted(req - got)[:10]
    assert info["required"] == info["covered"] == len(req)
    assert not {(g[1], g[2]) for g in got if g[0] == "side"} & wide
    if which == "library":
        assert sorted(wide) == sorted((f"pollen_sc__{a}", f"pollen_sc__{b}") for a in ("dffsr_1", "dffsr_2")
                                      for b in ("dffsr_1", "dffsr_2"))
    rows = {}
    for p in pl:
        rows.setdefault(round(p.y_um / T.ROW_H), []).append(p)
    for r, row in rows.items():
        fam = signoff.ROW_FAMILIES["R0" if r % 2 == 0 else "MX"]
        assert {signoff._orient_of(p) for p in row} <= set(fam), r
        row.sort(key=lambda p: p.x_um)
        assert all(a.x_um + a.width_um <= b.x_um + 1e-6 for a, b in zip(row, row[1:])), r
        taps = {round(p.x_um, 3) for p in row if p.cell == tap.name}      # columns, row ends and taps of the walk
        end = row[-1].x_um
        columns = {round(k * T.TAP_SPACING, 3) for k in range(int(end // T.TAP_SPACING) + 1)}
        assert columns <= taps, (r, sorted(columns - taps))


BUF4_GATE_TO_TOP = "\nrect poly 1.685 3.16 1.835 3.33   # the x = 1.76 gate drawn up to the VPWR edge\n"


def _stacked_at(pl, box):
    """(below cell, orientation, above cell, orientation) of stacked cells whose seam the box touches."""
    from pollen_audit.flow import template as T
    x0, y0, x1, y1 = box
    out = set()
    for k in range(int(y0 // T.ROW_H), int(y1 // T.ROW_H) + 2):
        if not y0 - 0.25 <= k * T.ROW_H <= y1 + 0.25:
            continue
        near = lambda p, r: round(p.y_um / T.ROW_H) == r and p.x_um < x1 + 0.1 and p.x_um + p.width_um > x0 - 0.1  # noqa: E731
        for a in [p for p in pl if near(p, k - 1)]:
            for b in [p for p in pl if near(p, k)]:
                out.add((a.cell, signoff._orient_of(a), b.cell, signoff._orient_of(b)))
    return out


def test_abutment_array_catches_gate_at_top_edge(tmp_path):
    """buf_4 with its x = 1.76 gate drawn up to the top (VPWR) edge, built at test time: in buf_4 R0 under
    buf_4 R180 that gate ends 0.17 um from the flipped copy's x = 1.60 gate and 0.17 um beside its x = 2.08
    gate (poly.2: 0.21 um). The array of buf_4, tap and fill (all 144 required placements) fails in both
    decks with poly.2, with a Magic marker on an R0-under-R180 buf_4 seam (today's array never stacked R0
    under R180); the untouched copy is clean."""
    from pollen_audit.flow import stick
    sys.path.insert(0, str(Path(__file__).parent / "cases"))
    import ourlib
    fill = next(c for c in library.cells() if c.kind == "fill" and c.sites == 1)
    for label, edit in (("clean", ourlib.untouched), ("bad", lambda t: t + BUF4_GATE_TO_TOP)):
        build, cell = ourlib.damaged_build(tmp_path / label, "buf_4", edit)
        stick.convert(fill.stick, build / "mag")
        pl, info = signoff.abutment_array([cell, library.tap_cell(), fill])
        assert info["required"] == info["covered"] == 9 * 16
        d = signoff.array_drc(pl, info, build=build)
        if label == "clean":
            assert d["magic"] == 0 and d["klayout"] == 0, d
            continue
        assert set(d["klayout_rules"]) == {"poly.2"}, d
        magic_poly = [r for r in d["magic_rules"] if "poly.2" in r]
        assert magic_poly and set(d["magic_rules"]) == set(magic_poly), d
        seams = set().union(*(_stacked_at(pl, b) for r in magic_poly for b in d["magic_boxes"][r]))
        assert (cell.name, "R0", cell.name, "R180") in seams, seams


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
    assert data["array"]["covered"] == data["array"]["required"] == len(SUPPORT) ** 2 * 16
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
