"""yield: clean kit cells pass; deleting one of two licons is reported while the extracted
netlist (LVS-like connectivity, with devices) is unchanged; bad input exits 2."""
import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402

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
