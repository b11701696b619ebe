"""lefgds: clean kit cells pass; each LEF damage made on a copy is caught; bad input exits 2."""
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402

from pollen_audit import cli  # noqa: E402

pytestmark = pytest.mark.skipif(not hdlib.have_pdk(), reason="needs $PDK_ROOT sky130_fd_sc_hd")
INV = hdlib.P + "inv_1"
CELLS = [INV, hdlib.P + "nand2_1", hdlib.P + "dfxtp_1"]


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return hdlib.make_lib(tmp_path_factory.mktemp("hd"), CELLS)


@pytest.fixture
def copy(lib, tmp_path):
    gds, lef = (Path(shutil.copy(p, tmp_path / p.name)) for p in lib)
    return gds, lef, tmp_path


def run(gds, lef, out, *extra):
    rc = cli.main(["lefgds", "--gds", str(gds), "--lef", str(lef), "--out", str(out), *extra])
    return rc, json.loads((out / "lefgds.json").read_text())


def rules(js, cell=INV):
    return {f["rule"] for f in js["findings"] if f["cell"] == cell}


def test_clean(copy):
    gds, lef, d = copy
    rc, js = run(gds, lef, d / "r")
    assert rc == 0, js["findings"]
    assert js["summary"]["cells"] == 3 and js["summary"]["errors"] == 0
    assert set(js) == {"check", "inputs", "findings", "summary"}


def test_pin_moved_off_its_shape(copy):
    gds, lef, d = copy
    hdlib.edit_macro(lef, INV, "RECT 0.320 1.075 0.650 1.315 ;", "RECT 0.320 1.675 0.650 1.915 ;")
    rc, js = run(gds, lef, d / "r")
    assert rc == 1
    assert "lefgds.pin_off_shape" in rules(js)


def test_obs_rect_over_metal_deleted(copy):
    gds, lef, d = copy
    hdlib.edit_macro(lef, INV, "        RECT 0.340 1.495 0.550 2.635 ;\n", "")
    rc, js = run(gds, lef, d / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "lefgds.obs_missing"]
    assert f and f[0]["layer"] == "li1" and f[0]["cell"] == INV


def test_pin_rect_on_another_net(copy):
    gds, lef, d = copy
    # a rect of output Y's li1 shape listed as a port of input A
    hdlib.edit_macro(lef, INV, "RECT 0.320 1.075 0.650 1.315 ;",
                     "RECT 0.320 1.075 0.650 1.315 ;\n        RECT 0.820 0.885 1.050 1.485 ;")
    rc, js = run(gds, lef, d / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "lefgds.pin_net"]
    assert f and f[0]["net"] == "A" and "Y" in f[0]["message"]


def test_gds_label_renamed(copy):
    """The same damage from the GDS side: the label on A's shape says another net."""
    gds, lef, d = copy
    import klayout.db as db

    def fn(ly):
        c = ly.cell(INV)
        li = ly.find_layer(67, 5)
        for s in c.shapes(li).each():
            if s.text_string == "A":
                s.text = db.Text("B", s.text_trans)
    hdlib.edit_gds(gds, fn)
    rc, js = run(gds, lef, d / "r")
    assert rc == 1 and "lefgds.pin_net" in rules(js)


def test_size_mismatch(copy):
    gds, lef, d = copy
    hdlib.edit_macro(lef, INV, "SIZE 1.380 BY 2.720", "SIZE 1.840 BY 2.720")
    rc, js = run(gds, lef, d / "r")
    assert rc == 1 and "lefgds.size_origin" in rules(js)


@pytest.mark.parametrize("damage", ["missing", "truncated", "not_gds", "lef_truncated", "lef_binary", "lef_missing"])
def test_bad_input_exits_2(copy, damage, capsys):
    gds, lef, d = copy
    bad = d / "bad"
    if damage == "missing":
        gds = d / "nope.gds"
    elif damage == "truncated":
        bad.write_bytes(gds.read_bytes()[:5000])
        gds = bad
    elif damage == "not_gds":
        bad.write_text("this is not a GDS file\n")
        gds = bad
    elif damage == "lef_truncated":
        bad.write_text(lef.read_text()[:3000])
        lef = bad
    elif damage == "lef_binary":
        bad.write_bytes(gds.read_bytes())
        lef = bad
    else:
        lef = d / "nope.lef"
    rc = cli.main(["lefgds", "--gds", str(gds), "--lef", str(lef), "--out", str(d / "r")])
    err = capsys.readouterr().err
    assert rc == 2
    named = gds if damage in ("missing", "truncated", "not_gds") else lef
    assert str(named) in err and "Traceback" not in err


@pytest.mark.slow
def test_whole_hd_library(tmp_path):
    """Report only: every hd cell against the kit LEF (findings are info)."""
    rc, js = run(hdlib.HD_GDS, hdlib.HD_LEF, tmp_path, "--report-only")
    assert rc == 0 and js["summary"]["cells"] > 400
