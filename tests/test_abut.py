"""abut: clean kit cells pass for all pairs; a widened cell, a gap cut in a cell's nwell and a
shifted rail are caught; a seam DRC finding is caught; bad input exits 2."""
import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402
import wrapgds  # noqa: E402

from pollen_audit.checks import abut
from pollen_audit import cli  # noqa: E402

pytestmark = pytest.mark.skipif(not hdlib.have_pdk(), reason="needs $PDK_ROOT sky130_fd_sc_hd")
INV, NAND, TAP = hdlib.P + "inv_1", hdlib.P + "nand2_1", hdlib.P + "tapvpwrvgnd_1"
CELLS = [INV, NAND, TAP]


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return hdlib.make_lib(tmp_path_factory.mktemp("hd"), CELLS)


@pytest.fixture
def copy(lib, tmp_path):
    gds, lef = (Path(shutil.copy(p, tmp_path / p.name)) for p in lib)
    return gds, lef, tmp_path


def run(gds, lef, out, *extra):
    rc = cli.main(["abut", "--gds", str(gds), "--lef", str(lef), "--tlef", str(hdlib.HD_TLEF),
                   "--out", str(out), *extra])
    return rc, json.loads((out / "abut.json").read_text())


def rules_of(js, cell=None):
    return {f["rule"] for f in js["findings"] if cell is None or f["cell"] == cell or f["cell"].startswith(cell + "|")
            or f["cell"].endswith("|" + cell)}


def test_clean_all_pairs_with_seam_drc(copy):
    gds, lef, d = copy
    rc, js = run(gds, lef, d / "r")
    assert rc == 0, js["findings"]
    md = (d / "r" / "abut.md").read_text()
    assert "ordered pairs | 9" in md and "distinct seams" in md
    assert "ran once on" in md                       # one KLayout run for all seams


def test_widened_cell_caught(copy):
    gds, lef, d = copy

    def widen(ly):
        c = ly.cell(INV)
        for ld in ((81, 4), (236, 0)):
            li = ly.find_layer(*ld)
            for s in list(c.shapes(li).each()):
                b = s.box
                s.box = db.Box(b.left, b.bottom, b.right + 5, b.top)      # one 0.005 um grid step
    hdlib.edit_gds(gds, widen)
    rc, js = run(gds, lef, d / "r", "--no-drc")
    assert rc == 1
    assert "abut.width_grid" in rules_of(js, INV)


def test_nwell_gap_caught(copy):
    gds, lef, d = copy

    def cut(ly):
        c = ly.cell(NAND)
        li = ly.find_layer(64, 20)
        r = db.Region(c.shapes(li))
        c.shapes(li).clear()
        c.shapes(li).insert(r - db.Region(db.Box(700, -1000, 1000, 4000)))   # a 0.3 um slot through the nwell
    hdlib.edit_gds(gds, cut)
    rc, js = run(gds, lef, d / "r", "--no-drc")
    assert rc == 1
    assert "abut.nwell.2a" in rules_of(js, NAND)


def test_nwell_pulled_back_at_edge_caught_at_seam(copy):
    """A gap cut at the cell edge: clean inside the cell, caught at the seam."""
    gds, lef, d = copy

    def cut(ly):
        c = ly.cell(NAND)
        li = ly.find_layer(64, 20)
        r = db.Region(c.shapes(li))
        c.shapes(li).clear()
        c.shapes(li).insert(r - db.Region(db.Box(1380 - 250, -1000, 5000, 4000)))
    hdlib.edit_gds(gds, cut)
    rc, js = run(gds, lef, d / "r", "--no-drc")
    assert rc == 1
    seam = [f for f in js["findings"] if f["rule"] == "abut.nwell.2a" and "|" in f["cell"]]
    assert seam, js["findings"]


def test_rail_shift_caught(copy):
    gds, lef, d = copy

    def shift(ly):
        c = ly.cell(INV)
        for ld in ((68, 20),):
            li = ly.find_layer(*ld)
            for s in list(c.shapes(li).each()):
                if s.bbox().center().y > 2000:                        # the VPWR rail
                    s.transform(db.Trans(0, 50))
    hdlib.edit_gds(gds, shift)
    rc, js = run(gds, lef, d / "r", "--no-drc")
    assert rc == 1
    rail = [f for f in js["findings"] if f["rule"] == "abut.rail"]
    assert any(f["cell"] == INV and "not centred" in f["message"] for f in rail)
    assert any("|" in f["cell"] and "rails at the seam differ" in f["message"] for f in rail)


def test_seam_drc_caught(copy):
    """li1 drawn up to the right edge of one cell: each cell alone is DRC clean at that spot, the
    pair with li1 of the neighbour is not (li.3 across the seam)."""
    gds, lef, d = copy

    def add(ly):
        c = ly.cell(INV)
        c.shapes(ly.find_layer(67, 20)).insert(db.Box(1300, 1000, 1380, 1400))
        c.shapes(ly.find_layer(67, 20)).insert(db.Box(1130, 1000, 1300, 1400))
    hdlib.edit_gds(gds, add)
    rc, js = run(gds, lef, d / "r")
    drc = [f for f in js["findings"] if f["rule"].startswith("abut.drc.")]
    assert rc == 1 and drc, js["findings"]


def test_implant_missing_at_corners_caught(copy):
    """The tap cell without its p+ (as a filler without implant bands): beside any cell it only leaves a
    notch at the seam, but where four cells meet with two taps on a diagonal, the neighbours' p+ touches
    itself at one point (psdm.1/.2), which only the four-cell corner check sees."""
    gds, lef, d = copy

    def strip(ly):
        c = ly.cell(TAP)
        c.shapes(ly.find_layer(94, 20)).clear()
    hdlib.edit_gds(gds, strip)
    rc, js = run(gds, lef, d / "r", "--no-drc")
    corner = [f for f in js["findings"] if f["rule"] == "abut.corner.psdm"]
    assert rc == 1 and corner, js["findings"]
    assert TAP in corner[0]["cell"] and "VPWR corner" in corner[0]["message"]


def corner_boxes(ld):
    """Boxes 0.4 um square on layer ``ld`` at the four corners of inv_1 (1.38 x 2.72 um)."""
    def add(ly):
        li = ly.layer(*ld)
        for x, y in ((0, 0), (980, 0), (0, 2320), (980, 2320)):
            ly.cell(INV).shapes(li).insert(db.Box(x, y, x + 400, y + 400))
    return add


@pytest.mark.parametrize("ld, name", [((122, 16), "pwell pin"), ((64, 16), "nwell pin")])
def test_pin_layer_at_four_cell_corner_is_not_a_finding(copy, ld, name):
    """A pin layer on inv_1's corners only (inv_1 on one diagonal of four cells, nand2_1/tap on the other) is no
    mask: it cannot neck, so the four-cell corner check says nothing."""
    gds, lef, d = copy
    hdlib.edit_gds(gds, corner_boxes(ld))
    rc, js = run(gds, lef, d / "r", "--no-drc")
    assert rc == 0, js["findings"]
    assert not [f for f in js["findings"] if f["rule"].startswith("abut.corner")]


def test_mask_layer_at_four_cell_corner_is_a_finding(copy):
    """The same boxes on hvtp (78/44, a mask): it touches itself at one point where four cells meet."""
    gds, lef, d = copy
    hdlib.edit_gds(gds, corner_boxes((78, 44)))
    rc, js = run(gds, lef, d / "r", "--no-drc")
    corner = [f for f in js["findings"] if f["rule"].startswith("abut.corner")]
    assert rc == 1 and {f["rule"] for f in corner} == {"abut.corner.hvtp"}, js["findings"]
    assert all(INV in f["cell"] for f in corner)


def test_every_placer_placement_checked(copy):
    """Side by side in the 8 row orientation pairs and stacked in the 8 alternate-row combinations, for each
    of the 3 x 3 ordered pairs (hd cells have SYMMETRY X Y: every orientation); the made set is the
    required set."""
    gds, lef, d = copy
    rc, js = run(gds, lef, d / "r", "--no-drc")
    assert rc == 0, js["findings"]
    md = (d / "r" / "abut.md").read_text()
    assert "pair placements checked | 144 |" in md and "required pair placements not checked | 0 |" in md
    assert "side by side / stacked | 72 / 72 |" in md
    req = abut.required_abutments(["a", "b"])
    assert {q[3:] for q in req if q[0] == "side"} == {
        ("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY"),
        ("MX", "MX"), ("MX", "R180"), ("R180", "MX"), ("R180", "R180")}
    assert {q[3:] for q in req if q[0] == "stack"} == {
        ("R0", "MX"), ("R0", "R180"), ("MY", "MX"), ("MY", "R180"),          # sharing VPWR
        ("MX", "R0"), ("MX", "MY"), ("R180", "R0"), ("R180", "MY")}          # sharing VGND
    # without SYMMETRY Y a placer only uses the row orientations
    assert abut.placer_orients(["X"]) == ("R0", "MX")
    assert {q[3:] for q in abut.required_abutments(["a"], {"a": ("R0", "MX")})} == {
        ("R0", "R0"), ("MX", "MX"), ("R0", "MX"), ("MX", "R0")}


@pytest.fixture(scope="module")
def nand_lib(tmp_path_factory):
    return hdlib.make_lib(tmp_path_factory.mktemp("hd_nand"), [NAND, TAP])


def test_gate_to_top_edge_clashes_only_r0_under_r180(nand_lib, tmp_path):
    """nand2_1's right gate drawn up to the top (VPWR) edge. Stacked R0 under MX the gate meets its own
    mirror image (one poly, clean); stacked R0 under R180 it ends 0.105 um below the other gate of the
    flipped copy (poly.2: 0.21 um), and MY under MX is its mirror image. Today's check stacked R0 under MX
    only and passed it. The clean copy passes."""
    gds, lef = (Path(shutil.copy(p, tmp_path / p.name)) for p in nand_lib)
    rc, js = run(gds, lef, tmp_path / "clean")
    assert rc == 0, js["findings"]

    def extend(ly):
        li = ly.find_layer(66, 20)
        gate = [p for p in db.Region(ly.cell(NAND).shapes(li)).merged().each() if p.bbox().left == 835]
        assert len(gate) == 1 and gate[0].bbox().top == 2615, "nand2_1's right gate is not where this test expects"
        ly.cell(NAND).shapes(li).insert(db.Box(835, 2615, 985, 2720))
    hdlib.edit_gds(gds, extend)
    rc, js = run(gds, lef, tmp_path / "bad")
    assert rc == 1
    found = [f for f in js["findings"] if f["severity"] == "error"]
    assert found and {f["rule"] for f in found} == {"abut.drc.poly.2"}, found
    for f in found:
        assert f["cell"] == f"{NAND}|{NAND}", f
        assert f"sharing VPWR: {NAND} R0 under {NAND} R180" in f["message"] or \
            f"sharing VPWR: {NAND} MY under {NAND} MX" in f["message"], f
        assert "orientations R0|R180, MY|MX)" in f["message"], f
        assert "R0|MX" not in f["message"]


@pytest.mark.parametrize("damage", ["missing", "truncated", "not_gds", "lef_truncated"])
def test_bad_input_exits_2(copy, damage, capsys):
    gds, lef, d = copy
    bad = d / "bad"
    named = gds
    if damage == "missing":
        named = gds = d / "nope.gds"
    elif damage == "truncated":
        bad.write_bytes(gds.read_bytes()[:3000])
        named = gds = bad
    elif damage == "not_gds":
        bad.write_bytes(b"\x89PNG\r\n\x1a\n" + b"\x00" * 100)
        named = gds = bad
    else:
        bad.write_text(lef.read_text()[:2000])
        named = lef = bad
    rc = cli.main(["abut", "--gds", str(gds), "--lef", str(lef), "--out", str(d / "r")])
    err = capsys.readouterr().err
    assert rc == 2 and str(named) in err and "Traceback" not in err


@pytest.mark.slow
def test_hd_subset_report_only(tmp_path):
    cells = [hdlib.P + c for c in ("inv_1", "inv_2", "buf_1", "nand2_1", "nor2_1", "a21oi_1", "dfxtp_1",
                                   "mux2_1", "xor2_1", "tapvpwrvgnd_1", "fill_1", "decap_4")]
    rc = cli.main(["abut", "--gds", str(hdlib.HD_GDS), "--lef", str(hdlib.HD_LEF), "--cells", *cells,
                   "--report-only", "--out", str(tmp_path)])
    assert rc == 0


def test_wrapped_gds_only_finds_cells_at_depth(lib, tmp_path):
    """The cells wrapped under two extra top cells (as hdll's GDS is): a GDS-only run finds them by name at any
    depth and exits as the unwrapped copy does; the wrappers are not taken for cells."""
    wrapped = wrapgds.wrap_cells(lib[0], tmp_path / "wrapped.gds")

    def gds_only(gds, out, *extra):
        rc = cli.main(["abut", "--gds", str(gds), "--out", str(out), "--no-drc", *extra])
        return rc, json.loads((out / "abut.json").read_text())

    rc_flat, flat = gds_only(lib[0], tmp_path / "flat")
    rc, js = gds_only(wrapped, tmp_path / "w")
    assert rc == rc_flat == 0, js["findings"]
    assert js["summary"]["cells"] == flat["summary"]["cells"] == 3
    assert not [f for f in js["findings"] if any(w in f["cell"] for w in wrapgds.WRAPPERS)]
    rc, js = gds_only(wrapped, tmp_path / "one", "--cells", INV, TAP)
    assert rc == 0 and js["summary"]["cells"] == 2, js["findings"]


def test_wrapped_damage_found_by_name(lib, tmp_path):
    """A widened inv_1 below the wrappers is found, as in the unwrapped copy."""
    wrapped = wrapgds.wrap_cells(lib[0], tmp_path / "wrapped.gds")

    def widen(ly):
        li = ly.find_layer(81, 4)
        for s in list(ly.cell(INV).shapes(li).each()):
            b = s.box
            s.box = db.Box(b.left, b.bottom, b.right + 5, b.top)
    hdlib.edit_gds(wrapped, widen)
    rc = cli.main(["abut", "--gds", str(wrapped), "--lef", str(lib[1]), "--tlef", str(hdlib.HD_TLEF),
                   "--cells", INV, "--no-drc", "--out", str(tmp_path / "r")])
    js = json.loads((tmp_path / "r" / "abut.json").read_text())
    assert rc == 1 and "abut.width_grid" in rules_of(js, INV), js["findings"]


def _pull_nwell_back(ly):
    c = ly.cell(NAND)
    li = ly.find_layer(64, 20)
    r = db.Region(c.shapes(li))
    c.shapes(li).clear()
    c.shapes(li).insert(r - db.Region(db.Box(1380 - 250, -1000, 5000, 4000)))


def _li1_to_edge(ly):
    c = ly.cell(INV)
    c.shapes(ly.find_layer(67, 20)).insert(db.Box(1130, 1000, 1380, 1400))


def _psdm_step(ly):
    """psdm of inv_1 cut back 0.2 um over its lower right edge: the sections differ, a notch at the seam."""
    c = ly.cell(INV)
    li = ly.find_layer(94, 20)
    r = db.Region(c.shapes(li))
    c.shapes(li).clear()
    c.shapes(li).insert(r - db.Region(db.Box(1180, 1400, 1500, 1700)))


def _poly_to_top(ly):
    li = ly.find_layer(66, 20)
    ly.cell(NAND).shapes(li).insert(db.Box(835, 2615, 985, 2720))


@pytest.mark.parametrize("damage", [None, _pull_nwell_back, _li1_to_edge, _psdm_step, _poly_to_top])
def test_contract_agrees_with_the_full_check(copy, damage):
    """Every placement's seam checked in full (--no-contract) finds the same rules as the contract run, which
    checks only the rules it cannot prove on the seam; on the clean copy both find nothing."""
    gds, lef, d = copy
    if damage is not None:
        hdlib.edit_gds(gds, damage)
    rc, js = run(gds, lef, d / "c")
    rc_full, full = run(gds, lef, d / "f", "--no-contract")
    rules = {f["rule"] for f in js["findings"] if "|" in f["cell"]}
    assert rc == rc_full and rules == {f["rule"] for f in full["findings"] if "|" in f["cell"]}, (js, full)
    assert (rc == 0) == (damage is None), js["findings"]
    md = (d / "c" / "abut.md").read_text()
    assert "required pair placements not checked | 0 |" in md
    if damage is None:     # 80 of 144 proved for every rule, the rest for all but the implant/npc/mcon rules
        assert "proved clean by the abutment contract for every rule (abut.Contract) | 80 |" in md
        assert "proved for all but some rules, those checked on the seam drawn with their layers | 64 |" in md


TALL = [hdlib.P + "lpflow_lsbuf_lh_isowell_4", hdlib.P + "lpflow_lsbuf_lh_isowell_tap_1"]


@pytest.fixture(scope="module")
def tall_lib(tmp_path_factory):
    return hdlib.make_lib(tmp_path_factory.mktemp("hd_tall"), [INV] + TALL)


def test_double_height_cells(tall_lib, tmp_path):
    """Two rows tall: isowell_4 (SITE unithd, 5.44 um) and isowell_tap_1 (SITE unithddbl) have VGND at 0 and
    5.44 um and VPWR at 2.72 um; neither is a height or rail finding. VPWR moved 0.05 um up is."""
    gds, lef = (Path(shutil.copy(p, tmp_path / p.name)) for p in tall_lib)
    rc, js = run(gds, lef, tmp_path / "clean", "--no-drc")
    assert not [f for f in js["findings"] if f["rule"] in ("abut.height", "abut.rail")], js["findings"]

    def shift(ly):
        c = ly.cell(TALL[1])
        li = ly.find_layer(68, 20)
        moved = 0
        for s in list(c.shapes(li).each()):
            b = s.bbox()
            if b.bottom < 2720 < b.top and b.left <= 0:                  # the VPWR rail in the middle
                s.transform(db.Trans(0, 50))
                moved += 1
        assert moved == 1
    hdlib.edit_gds(gds, shift)
    rc, js = run(gds, lef, tmp_path / "bad", "--no-drc")
    rail = [f for f in js["findings"] if f["rule"] == "abut.rail" and f["cell"] == TALL[1]]
    assert rc == 1 and rail and all("y = 2.72 um" in f["message"] for f in rail), js["findings"]


@pytest.mark.slow
def test_hdll_whole_library(tmp_path):
    """Every pair placement of all of hdll (1.7 million) classified: what is left are SkyWater's own (muxb cells'
    poly 0.100 um from the row edge against a neighbour's at 0.105: poly.2 across the VPWR seam; muxb8to1_4's
    areaid.standardc 10 nm left of the LEF's box), no other per-cell finding."""
    hdll = Path(hdlib.PDK_ROOT) / "sky130_fd_sc_hdll"
    rc = cli.main(["abut", "--gds", str(hdll / "gds/sky130_fd_sc_hdll.gds"), "--lef",
                   str(hdll / "lef/sky130_fd_sc_hdll_merged.lef"), "--tlef", str(hdlib.HD_TLEF), "--report-only",
                   "--out", str(tmp_path)])
    js = json.loads((tmp_path / "abut.json").read_text())
    md = (tmp_path / "abut.md").read_text()
    assert rc == 0 and "required pair placements not checked | 0 |" in md
    poly = [f for f in js["findings"] if f["rule"] == "abut.drc.poly.2"]
    assert poly and all("muxb" in f["cell"] for f in poly)
    cell_rules = {(f["cell"], f["rule"]) for f in js["findings"] if "|" not in f["cell"]}
    assert cell_rules == {("sky130_fd_sc_hdll__muxb8to1_4", "abut.outline")}, cell_rules


def test_outline_moved_from_the_lef_box(copy):
    """inv_1's areaid.standardc moved 10 nm left (as hdll's muxb8to1_4 has it): one abut.outline finding; the
    cell is checked in the LEF's box, where its rails still meet both edges (no rail finding)."""
    gds, lef, d = copy

    def move(ly):
        li = ly.find_layer(81, 4)
        for s in list(ly.cell(INV).shapes(li).each()):
            s.transform(db.Trans(-10, 0))
    hdlib.edit_gds(gds, move)
    rc, js = run(gds, lef, d / "r", "--no-drc")
    assert rc == 1
    assert [f["rule"] for f in js["findings"] if f["cell"] == INV] == ["abut.outline"], js["findings"]
    assert "moved by (-0.01, +0) um" in js["findings"][0]["message"]
