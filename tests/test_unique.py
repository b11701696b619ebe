"""unique: kit cells copied at test time, exactly or disguised (a 5 nm li1 square added, mirrored MY or MX,
shifted inside a widened boundary, an hs cell), are reported as equal; independently drawn cells (ours) and
a kit cell with a part removed are not; bad input exits 2."""
import json
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402

from pollen_audit import cli  # noqa: E402

pytestmark = pytest.mark.skipif(not hdlib.have_pdk(), reason="needs $PDK_ROOT sky130_fd_sc_hd")
KIT = [hdlib.P + c for c in ("inv_1", "inv_2", "nand2_1", "buf_1", "a21oi_1", "a21oi_2", "o21ai_1", "nor2_1",
                             "and2_1", "or2_1", "fill_1")]
HS_GDS = Path(os.environ.get("FLOW_HOME", "")) / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """A test library: kit inv_1 renamed to copy__inv_1, and kit nand2_1 with one poly shape removed."""
    gds, _ = hdlib.make_lib(tmp_path_factory.mktemp("t"), [hdlib.P + "inv_1", hdlib.P + "nand2_1"])

    def edit(ly):
        ly.cell(hdlib.P + "inv_1").name = "copy__inv_1"
        c = ly.cell(hdlib.P + "nand2_1")
        c.name = "copy__nand2_1_edited"
        li = ly.find_layer(66, 20)
        s = next(iter(c.shapes(li).each()))
        c.shapes(li).erase(s)
    hdlib.edit_gds(gds, edit)
    return gds


def run(gds, out, *extra, kits=True):
    kit = ["--kit-gds", str(hdlib.HD_GDS), "--kit-cells", *KIT] if kits else []
    rc = cli.main(["unique", "--gds", str(gds), *kit, "--out", str(out), *extra])
    js = json.loads((out / "unique.json").read_text()) if (out / "unique.json").exists() else None
    return rc, js


def kit_copy(out: Path, src_gds: Path, cell: str, name: str, trans=db.Trans(), boundary_um=None, edit=None):
    """Write `out` with one cell `name`: kit `cell` flattened, its shapes moved by `trans` (in dbu), its
    boundary (235/4 and 81/4) replaced by `boundary_um` (x1, y1, x2, y2) when given; edit(layout, cell)."""
    src = db.Layout()
    src.read(str(src_gds))
    sc = src.cell(cell)
    sc.flatten(True)
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(name)
    c.copy_tree(sc)
    for li in ly.layer_indexes():
        c.shapes(li).transform(trans)
    if boundary_um is not None:
        for ld in ((235, 4), (81, 4)):
            li = ly.find_layer(*ld)
            if li is not None:
                c.shapes(li).clear()
        c.shapes(ly.layer(235, 4)).insert(db.DBox(*boundary_um))
    if edit:
        edit(ly, c)
    ly.write(str(out))
    return out


def _box_um(gds: Path, cell: str) -> db.DBox:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(235, 4)
    li = li if li is not None and not c.bbox_per_layer(li).empty() else ly.find_layer(81, 4)
    return c.dbbox_per_layer(li)


def _li1_square(ly, c):
    c.shapes(ly.layer(67, 20)).insert(db.DBox(0.600, 1.100, 0.605, 1.105))      # 5 nm x 5 nm


def _damage(kind, d: Path) -> tuple[Path, str, str]:
    """(gds, our cell, kit cell) for one disguise of a kit cell."""
    if kind == "exact":
        k = hdlib.P + "a21oi_1"
        return kit_copy(d / "x.gds", hdlib.HD_GDS, k, "ours__exact"), "ours__exact", k
    if kind == "li1_square":
        k = hdlib.P + "nand2_1"
        return kit_copy(d / "x.gds", hdlib.HD_GDS, k, "ours__dot", edit=_li1_square), "ours__dot", k
    b = _box_um(hdlib.HD_GDS, hdlib.P + "a21oi_1")
    w, h = round(b.width() * 1000), round(b.height() * 1000)
    if kind == "mirror_MY":                       # mirrored about the boundary's vertical axis
        k = hdlib.P + "a21oi_1"
        t = db.Trans(db.Vector(w, 0)) * db.Trans.M90
        return kit_copy(d / "x.gds", hdlib.HD_GDS, k, "ours__my", t), "ours__my", k
    if kind == "mirror_MX":                       # mirrored about the boundary's horizontal axis
        k = hdlib.P + "o21ai_1"
        t = db.Trans(db.Vector(0, h)) * db.Trans.M0
        return kit_copy(d / "x.gds", hdlib.HD_GDS, k, "ours__mx", t), "ours__mx", k
    if kind == "shifted_widened":                 # 0.965 um right, 0.305 um up in a 3-site wider, 3.33 um tall boundary
        k = hdlib.P + "nor2_1"
        bw = _box_um(hdlib.HD_GDS, k).width()
        t = db.Trans(db.Vector(965, 305))
        return (kit_copy(d / "x.gds", hdlib.HD_GDS, k, "ours__wide", t, (0, 0, bw + 3 * 0.46, 3.33)),
                "ours__wide", k)
    raise ValueError(kind)


@pytest.mark.parametrize("kind,orient", [("exact", "R0"), ("li1_square", "R0"), ("mirror_MY", "MY"),
                                         ("mirror_MX", "MX"), ("shifted_widened", "R0")])
def test_disguised_copy_is_equal(tmp_path, kind, orient):
    gds, ours, kit = _damage(kind, tmp_path)
    rc, js = run(gds, tmp_path / "r")
    assert rc == 1
    eq = [f for f in js["findings"] if f["rule"] == "unique.equal_to_kit"]
    assert [f["cell"] for f in eq] == [ours] and f"kit cell {kit} " in eq[0]["message"]
    assert f"after {orient}, " in eq[0]["message"]
    if kind == "shifted_widened":
        assert "kit boundary at (+0.965, +0.305) um" in eq[0]["message"]


def test_hs_copy_is_equal_with_default_kits(tmp_path):
    """No --kit-gds: hd and hs are both searched, whole; an hs cell renamed and shifted by one track is found."""
    k = "sky130_fd_sc_hs__and2_1"
    gds = kit_copy(tmp_path / "x.gds", HS_GDS, k, "ours__and2", db.Trans(db.Vector(480, 0)),
                   (0, 0, _box_um(HS_GDS, k).width() + 0.48, 3.33))
    rc, js = run(gds, tmp_path / "r", kits=False)
    assert rc == 1
    assert "sky130_fd_sc_hs.gds" in js["inputs"]["kit_gds"] and "sky130_fd_sc_hd.gds" in js["inputs"]["kit_gds"]
    eq = [f for f in js["findings"] if f["rule"] == "unique.equal_to_kit"]
    assert [f["cell"] for f in eq] == ["ours__and2"] and f"kit cell {k} (sky130_fd_sc_hs)" in eq[0]["message"]


def test_rails_only_copy_is_a_warning(tmp_path):
    """A kit fill cell renamed (no diff, no poly): equal, but rails on the same template are no copy: warning."""
    k = hdlib.P + "fill_1"
    rc, js = run(kit_copy(tmp_path / "x.gds", hdlib.HD_GDS, k, "ours__fill"), tmp_path / "r")
    assert rc == 0
    assert [(f["cell"], f["rule"], f["severity"]) for f in js["findings"]] == [
        ("ours__fill", "unique.equal_rails_only", "warning")]
    assert f"kit cell {k} " in js["findings"][0]["message"]


def test_copied_kit_cell_is_equal(lib, tmp_path):
    rc, js = run(lib, tmp_path / "r")
    assert rc == 1
    eq = [f for f in js["findings"] if f["rule"] == "unique.equal_to_kit"]
    assert [f["cell"] for f in eq] == ["copy__inv_1"]
    assert hdlib.P + "inv_1" in eq[0]["message"]
    md = (tmp_path / "r" / "unique.md").read_text()
    row = next(l for l in md.splitlines() if l.startswith("| copy__nand2_1_edited"))
    assert hdlib.P + "nand2_1" in row and "| 0.0000 |" not in row


def test_kit_cell_with_half_removed_is_not_equal(tmp_path):
    """A kit cell with its li1 and met1 right of the middle removed is a different cell: exit 0."""
    k = hdlib.P + "a21oi_2"

    def cut(ly, c):
        mid = c.bbox().center().x
        for ld in ((67, 20), (68, 20)):
            sh = c.shapes(ly.find_layer(*ld))
            for s in [s for s in sh.each() if s.bbox().left > mid]:
                sh.erase(s)
    gds = kit_copy(tmp_path / "x.gds", hdlib.HD_GDS, k, "ours__half", edit=cut)
    rc, js = run(gds, tmp_path / "r")
    assert rc == 0 and not js["findings"]
    md = (tmp_path / "r" / "unique.md").read_text()
    row = next(l for l in md.splitlines() if l.startswith("| ours__half"))
    assert k in row and float(row.split("|")[6]) > 1.0


def test_our_cells_are_not_equal_fast(tmp_path, library_views):
    """A handful of our cells (an inverter, a domino AND, a fill) against the whole hd and hs: none equal, and
    the closest kit cell of each cell with devices is over 20 % away (the margin to the 1 % tolerance)."""
    our_gds, _ = library_views
    rc, js = run(our_gds, tmp_path / "r", "--cells", "pollen_sc__inv_1", "pollen_sc__dand2_1",
                 "pollen_sc__fill_1", kits=False)
    assert rc == 0, js["findings"]
    assert js["summary"]["errors"] == 0 and js["summary"]["cells"] == 3
    md = (tmp_path / "r" / "unique.md").read_text()
    for c in ("pollen_sc__inv_1", "pollen_sc__dand2_1"):
        row = next(l for l in md.splitlines() if l.startswith(f"| {c} "))
        assert float(row.split("|")[6]) > 20.0, row


def test_report_only(lib, tmp_path):
    rc_gate, gate = run(lib, tmp_path / "g")
    rc, js = run(lib, tmp_path / "r", "--report-only")
    assert rc_gate == 1 and rc == 0
    assert js["summary"]["errors"] == gate["summary"]["errors"] >= 1


@pytest.mark.parametrize("damage", ["missing", "not_gds", "no_cell", "bad_fraction"])
def test_bad_input_exits_2(lib, tmp_path, damage, capsys):
    gds, extra = lib, []
    if damage == "missing":
        gds = tmp_path / "nope.gds"
    elif damage == "not_gds":
        gds = tmp_path / "x.gds"
        gds.write_text("not a gds\n")
    elif damage == "no_cell":
        extra = ["--cells", "no_such_cell"]
    else:
        extra = ["--max-xor-fraction", "1.5"]
    rc, js = run(gds, tmp_path / "r", *extra)
    assert rc == 2 and js is None
    err = capsys.readouterr().err
    assert "bad input" in err and (gds.name in err or "no_such_cell" in err or "--max-xor-fraction" in err)


@pytest.mark.slow
def test_our_library_against_whole_kit(tmp_path, library_views):
    our_gds, _ = library_views
    rc = cli.main(["unique", "--gds", str(our_gds), "--out", str(tmp_path)])
    js = json.loads((tmp_path / "unique.json").read_text())
    assert rc == 0, [f for f in js["findings"] if f["severity"] == "error"]
    assert js["summary"]["cells"] >= 17
    assert "sky130_fd_sc_hs.gds" in js["inputs"]["kit_gds"]
