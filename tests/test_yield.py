"""yield: clean kit cells pass; deleting one of two licons is reported while the extracted
netlist (LVS-like connectivity, with devices) is unchanged; bad input exits 2."""
import json
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402
import wrapgds  # noqa: E402

from pollen_audit import cli
from pollen_audit.formats import gds as gdsfmt  # noqa: E402

pytestmark = pytest.mark.skipif(not hdlib.have_pdk(), reason="needs $PDK_ROOT sky130_fd_sc_hd")
INV = hdlib.P + "inv_1"
CELLS = [INV, hdlib.P + "inv_2", hdlib.P + "nand2_1"]
LICON = db.Box(380, 315, 550, 485)      # the lower of the two licons on inv_1's n source (VGND)


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return hdlib.make_lib(tmp_path_factory.mktemp("hd"), CELLS)


@pytest.fixture
def copy(lib, tmp_path):
    gds, lef = (Path(shutil.copy(p, tmp_path / p.name)) for p in lib)
    return gds, lef, tmp_path


def run(gds, out, *extra):
    rc = cli.main(["yield", "--gds", str(gds), "--out", str(out), *extra])
    return rc, json.loads((out / "yield.json").read_text())


def netlist(gds, cell):
    ly = gdsfmt.load_gds(gds)
    conn = gdsfmt.Conn(ly, ly.cell(cell), devices=True)
    conn.layout = ly              # keep the layout and extractor alive with the netlist
    return conn


def delete_licon(ly):
    c = ly.cell(INV)
    li = ly.find_layer(66, 44)
    hits = [s for s in c.shapes(li).each() if s.box == LICON]
    assert len(hits) == 1
    c.shapes(li).erase(hits[0])


def test_clean(copy):
    gds, lef, d = copy
    rc, js = run(gds, d / "r", "--lef", str(lef))
    assert rc == 0, [f for f in js["findings"] if f["severity"] == "error"]
    assert js["summary"]["cells"] == 3
    # the relaxed deck still reports (warnings, not sign-off)
    assert any(f["rule"].startswith("relaxed.") and f["severity"] == "warning" for f in js["findings"])


def test_deleted_licon_reported_but_lvs_unchanged(copy):
    gds, lef, d = copy
    before = netlist(gds, INV)
    hdlib.edit_gds(gds, delete_licon)
    after = netlist(gds, INV)
    # LVS-like: the layout netlists (devices and nets) before and after still match
    assert db.NetlistComparer().compare(before.netlist, after.netlist)
    assert len(list(next(before.netlist.each_circuit()).each_device())) == 2
    rc, js = run(gds, d / "r", "--cells", INV)
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "yield.single_licon1"]
    assert len(f) == 1 and f[0]["net"] == "VGND" and f[0]["severity"] == "error"
    assert abs(f[0]["where"][0] - 0.465) < 1e-6 and abs(f[0]["where"][1] - 0.74) < 1e-6


def test_report_only_changes_the_exit_code_only(copy):
    """--report-only exits 0 but keeps every finding's real severity and the true counts."""
    gds, lef, d = copy
    hdlib.edit_gds(gds, delete_licon)
    rc, gate = run(gds, d / "gate", "--cells", INV)
    rc_ro, js = run(gds, d / "r", "--cells", INV, "--report-only")
    assert rc == 1 and rc_ro == 0
    assert [f["severity"] for f in js["findings"]] == [f["severity"] for f in gate["findings"]]
    assert js["summary"]["errors"] == gate["summary"]["errors"] >= 1
    assert js["summary"]["report_only"] is True
    assert f"| {js['summary']['errors']} |" in (d / "r" / "yield.md").read_text()


@pytest.mark.parametrize("damage", ["missing", "truncated", "not_gds", "bad_rules"])
def test_bad_input_exits_2(copy, damage, capsys):
    gds, lef, d = copy
    bad = d / "bad.gds"
    extra = []
    named = gds
    if damage == "missing":
        named = gds = d / "nope.gds"
    elif damage == "truncated":
        bad.write_bytes(gds.read_bytes()[:4000])
        named = gds = bad
    elif damage == "not_gds":
        bad.write_text("VERSION 5.7 ;\n")
        named = gds = bad
    else:
        named = d / "rules.toml"
        named.write_text("[[rule]\nid = \n")
        extra = ["--rules", str(named)]
    rc = cli.main(["yield", "--gds", str(gds), "--out", str(d / "r"), *extra])
    err = capsys.readouterr().err
    assert rc == 2 and str(named) in err and "Traceback" not in err


@pytest.mark.slow
def test_hd_handful_report_only(tmp_path):
    cells = [hdlib.P + c for c in ("inv_1", "nand2_1", "nor2_1", "a21oi_1", "dfxtp_1", "mux2_1", "buf_4", "xor2_1")]
    rc, js = run(hdlib.HD_GDS, tmp_path, "--cells", *cells, "--report-only")
    assert rc == 0 and js["summary"]["cells"] == len(cells)


def corner_pair_gds(path: Path, dx_um: float, dy_um: float) -> Path:
    """One cell with a PR boundary and two 0.5 um li1 squares placed corner to corner: the second square's
    lower-left corner is (dx_um, dy_um) from the first one's upper-right corner."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("corner_pair")
    c.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, 2000, 2720))
    li = ly.layer(67, 20)
    c.shapes(li).insert(db.Box(300, 300, 800, 800))
    x, y = 800 + round(dx_um * 1000), 800 + round(dy_um * 1000)
    c.shapes(li).insert(db.Box(x, y, x + 500, y + 500))
    ly.write(str(path))
    return path


def li3_deck(path: Path, margin_um: float) -> Path:
    path.write_text(f'[[rule]]\nid = "li.3"\nkind = "space"\nlayer = "li1"\nkit = 0.17\nmargin = {margin_um}\n'
                    'room = false\nreason = "test"\n')
    return path


def test_corner_to_corner_distance_is_euclidean(tmp_path):
    """Two li1 squares 0.12 um x 0.16 um apart corner to corner are 0.200 um apart (KLayout's edge pair says 0):
    with li.3 = 0.17 + 0.05 um that is one relaxed warning at 0.200 um, not a sign-off error (exit 0)."""
    gds = corner_pair_gds(tmp_path / "c.gds", 0.12, 0.16)
    rc, js = run(gds, tmp_path / "r", "--rules", str(li3_deck(tmp_path / "d.toml", 0.05)))
    assert rc == 0, js["findings"]
    f = [f for f in js["findings"] if f["rule"].endswith("li.3")]
    assert len(f) == 1 and f[0]["rule"] == "relaxed.li.3" and f[0]["severity"] == "warning", f
    assert f[0]["message"].startswith("li1 spacing 0.200 um < kit 0.17 + margin 0.05 um"), f
    md = (tmp_path / "r" / "yield.md").read_text()
    assert "| li.3 | 0.22 | 1 | 1 | 0 | 0.200 |" in md          # the per-rule summary
    assert "1 findings are summarised in the tables above" in md and "li1 spacing 0.200" not in md


def test_corner_to_corner_below_kit_is_an_error(tmp_path):
    """The same squares 0.09 um x 0.12 um apart: 0.150 um < li.3 0.17 um, a sign-off error (exit 1)."""
    gds = corner_pair_gds(tmp_path / "c.gds", 0.09, 0.12)
    rc, js = run(gds, tmp_path / "r", "--rules", str(li3_deck(tmp_path / "d.toml", 0.05)))
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"].endswith("li.3")]
    assert len(f) == 1 and f[0]["rule"] == "drc.li.3" and f[0]["severity"] == "error", f
    assert f[0]["message"].startswith("li1 spacing 0.150 um < kit 0.17 um: a sign-off DRC error"), f
    assert "li1 spacing 0.150" in (tmp_path / "r" / "yield.md").read_text()     # errors stay listed


@pytest.fixture(scope="module")
def wrapped(lib, tmp_path_factory):
    """The same cells wrapped the way hdll's GDS is: under two extra top cells (one with a 2-row
    areaid.standardc outline of its own, one without an outline), none of them a library cell."""
    d = tmp_path_factory.mktemp("wrapped")
    gds = wrapgds.wrap_cells(lib[0], d / "wrapped.gds")
    return gds, lib[1]


def test_wrapped_gds_only_finds_cells_at_depth(wrapped, lib, tmp_path):
    gds, _ = wrapped
    rc_flat, flat = run(lib[0], tmp_path / "flat")
    rc, js = run(gds, tmp_path / "r")
    assert rc == rc_flat == 0, js["findings"]
    assert js["summary"]["cells"] == 3 == flat["summary"]["cells"]
    assert {f["cell"] for f in js["findings"]} <= set(CELLS)          # no wrapper analysed as a cell
    assert len(js["findings"]) == len(flat["findings"])
    rc, js = run(gds, tmp_path / "one", "--cells", INV)               # by name, below two wrappers
    assert rc == 0 and js["summary"]["cells"] == 1
    rc, js = run(gds, tmp_path / "lef", "--lef", str(wrapped[1]))
    assert rc == 0 and js["summary"]["cells"] == 3


def test_wrapped_deleted_licon_found_by_name(wrapped, tmp_path):
    gds = Path(shutil.copy(wrapped[0], tmp_path / "w.gds"))
    hdlib.edit_gds(gds, delete_licon)
    rc, js = run(gds, tmp_path / "r", "--cells", INV)
    assert rc == 1
    assert [f["cell"] for f in js["findings"] if f["rule"] == "yield.single_licon1"] == [INV]


@pytest.mark.slow
def test_hdll_whole_gds_only(tmp_path):
    """hdll's GDS wraps its 332 cells under two top cells (__tap, 2 mm wide, and __muxb): a GDS-only run finds the
    LEF's 332 macros and no wrapper, and the kit cells (DRC clean) have no place below a kit rule value."""
    hdll = Path(hdlib.PDK_ROOT) / "sky130_fd_sc_hdll"
    macros = re.findall(r"^MACRO (\S+)", (hdll / "lef/sky130_fd_sc_hdll_merged.lef").read_text(), re.M)
    rc, js = run(hdll / "gds/sky130_fd_sc_hdll.gds", tmp_path, "--report-only", "--jobs", "3")
    assert rc == 0 and js["summary"]["cells"] == len(macros) == 332
    cells = {f["cell"] for f in js["findings"]}
    assert cells <= set(macros) and not {"sky130_fd_sc_hdll__tap", "sky130_fd_sc_hdll__muxb"} & cells
    assert not [f for f in js["findings"] if f["rule"].startswith("drc.")]
    assert js["summary"]["warnings"] > 30000                     # the relaxed deck, every place in the JSON
