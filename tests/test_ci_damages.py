"""Issue 7: the library owner's CI damages, all in one module, each made on a copy at test time and
caught by the check named for it; the same copy without the damage passes that check.

| damage                                             | check                          |
|----------------------------------------------------|--------------------------------|
| li1 spacing cut 0.01 um below li.3 (inv_4)         | Magic drc(full) + KLayout deck |
| the only contact of a node removed (inv_1 gate)    | netgen LVS                     |
| two inputs of an asymmetric cell swapped (dao21_1) | netgen LVS                     |
| an inner node cut (buf_4 stage 1 -> stage 2)       | netgen LVS                     |
| a LEF pin moved off its shape (inv_1 A)            | pollen-audit lefgds            |
| a Liberty delay halved (inv_1 cell_rise)           | pollen-audit characterize --resim (the CI re-simulation) |
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import ourlib  # noqa: E402

from pollen_audit.flow import characterize as CH, library, signoff
from pollen_audit import cli
from pollen_audit.formats import liberty
from pollen_audit.tools import magic  # noqa: E402

TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def schematics():
    signoff.build_schematics(library.cells(["inv_1", "inv_4", "buf_4", "dao21_1"]))


# ----------------------------------------------------------------------------- DRC
def test_spacing_cut_below_rule(tmp_path):
    # inv_4's output bar starts exactly li.3 (0.17 um) right of the input contact's li1 pad: 0.01 um closer
    cut = lambda t: t.replace("rect li 0.635 1.21 1.765 1.38", "rect li 0.625 1.21 1.765 1.38")  # noqa: E731
    build, cell = ourlib.damaged_build(tmp_path / "bad", "inv_4", cut)
    d = signoff.drc_both("sand_bad", signoff.sandwich(cell), build=build)
    assert d["magic"] > 0 and any("li.3" in r for r in d["magic_rules"]), d
    assert d["klayout"] > 0 and set(d["klayout_rules"]) == {"li.3"}, d
    build, cell = ourlib.damaged_build(tmp_path / "clean", "inv_4", ourlib.untouched)
    d = signoff.drc_both("sand_clean", signoff.sandwich(cell), build=build)
    assert d["magic"] == 0 and d["klayout"] == 0, d


# ----------------------------------------------------------------------------- LVS
LVS_DAMAGES = {
    # the gate of inv_1 has one licon (its poly contact): without it, A's li1 pin no longer reaches the gates
    "only contact of a node removed": ("inv_1", ourlib.drop_line("pcont 0.38 1.44")),
    # AO21 X = A1&A2 | B1: A1 and B1 are not interchangeable
    "asymmetric inputs swapped": ("dao21_1", ourlib.swap_pins("A1", "B1")),
    # buf_4: the li1 bridge from the first stage's drain (xb) to the second stage's poly contact removed
    "inner node cut": ("buf_4", lambda t: re.sub(r"^li 0.72,1.44 1.43,1.44 .*$", "", t, flags=re.M)),
}


@pytest.mark.parametrize("label", list(LVS_DAMAGES))
def test_lvs_catches(label, tmp_path, schematics):
    key, edit = LVS_DAMAGES[label]
    build, cell = ourlib.damaged_build(tmp_path / "bad", key, edit)
    r = signoff.lvs_cell(cell, build=build)
    assert r.status == "mismatch", (label, r)
    build, cell = ourlib.damaged_build(tmp_path / "clean", key, ourlib.untouched)
    r = signoff.lvs_cell(cell, build=build)
    assert r.status == "match", (label, r)


# ----------------------------------------------------------------------------- LEF
def _lef_gds(tmp_path: Path, key: str) -> tuple[Path, Path, str]:
    build, cell = ourlib.damaged_build(tmp_path, key, ourlib.untouched)
    gds = magic.write_gds(build / "mag", [cell.name], build / "lib.gds")
    lef = magic.write_lef(build / "mag", cell.name, build / "lef")
    return gds, lef, cell.name


def _lefgds(gds: Path, lef: Path, out: Path) -> tuple[int, dict]:
    rc = cli.main(["lefgds", "--gds", str(gds), "--lef", str(lef), "--out", str(out)])
    return rc, json.loads((out / "lefgds.json").read_text())


def test_lef_pin_moved_off_its_shape(tmp_path):
    gds, lef, name = _lef_gds(tmp_path, "inv_1")
    rc, js = _lefgds(gds, lef, tmp_path / "clean")
    assert rc == 0, js["findings"]
    text = lef.read_text()
    pin = re.search(r"PIN A\b.*?RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", text, re.S)
    x0, y0, x1, y1 = map(float, pin.groups())
    # two sites to the right, onto empty li1 (one site lands on the output Y's drain column: lefgds.pin_net)
    moved = f"RECT {x0 + 0.96:.3f} {y0:.3f} {x1 + 0.96:.3f} {y1:.3f} ;"
    lef.write_text(text[:pin.start(1) - 5] + moved + text[pin.end():])
    rc, js = _lefgds(gds, lef, tmp_path / "bad")
    assert rc == 1
    assert "lefgds.pin_off_shape" in {f["rule"] for f in js["findings"] if f["cell"] == name and f["net"] == "A"}, \
        js["findings"]


# ----------------------------------------------------------------------------- Liberty
def test_liberty_delay_halved(tmp_path):
    """The CI re-simulation (inv_1's arc at 3 x 3 points of its grid: table corners, edges and an interior
    point; 10 %) finds the halved value at the (0, 0) corner, and only that one. The Liberty damaged is the
    clean copy's own, characterized here: the committed file follows a changed cell only once the lead
    regenerates it (test_characterize's regeneration diff holds it to the sources)."""
    c = library.cells(["inv_1"])[0]
    build, _ = ourlib.damaged_build(tmp_path, "inv_1", ourlib.untouched)
    nets = {c.name: magic.extract_pex(build / "mag", c.name, build / "pex" / f"{c.name}.spice")}
    res = CH.characterize([c], [TT], 2, force=True, build=tmp_path / "char", netlists=nets)
    CH.write_libs(res, [TT], tmp_path / "clean")
    src = CH.lib_path(TT, tmp_path / "clean")
    text = src.read_text()
    start = text.index(f'cell ("{c.name}")')
    row = text.index('"', text.index("values(", text.index("cell_rise (", start))) + 1
    first = text[row:text.index(",", row)]
    bad = tmp_path / src.name
    bad.write_text(text[:row] + liberty.fmt(float(first) / 2) + text[row + len(first):])
    rows = CH.check_lib(bad, [c], 2, build=tmp_path / "b", netlists=nets)
    failed = [(r[2], r[3], r[4]) for r in rows if not r[7]]
    assert failed == [("cell_rise", 0, 0)], failed
