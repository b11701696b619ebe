"""pinaccess: kit cells copied at test time; a pin shrunk to one access point is reported; bad input exits 2."""
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402

from pollen_audit import cli  # noqa: E402

pytestmark = pytest.mark.skipif(not hdlib.have_pdk(), reason="needs $PDK_ROOT sky130_fd_sc_hd")
CLKINV = hdlib.P + "clkinv_1"
CELLS = [CLKINV, hdlib.P + "clkinv_2"]
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return hdlib.make_lib(tmp_path_factory.mktemp("hd"), CELLS)


@pytest.fixture
def lef(lib, tmp_path):
    return Path(shutil.copy(lib[1], tmp_path / "lib.lef"))


def run(lef, out, *extra):
    rc = cli.main(["pinaccess", "--lef", str(lef), "--tlef", str(hdlib.HD_TLEF), "--tracks", "techlef",
                   "--out", str(out), *extra])
    js = json.loads((out / "pinaccess.json").read_text()) if (out / "pinaccess.json").exists() else None
    return rc, js


def short_pins(js, cell=CLKINV):
    return {f["net"] for f in js["findings"] if f["cell"] == cell and f["rule"] == "pinaccess.too_few"}


def test_clean(lef, tmp_path):
    rc, js = run(lef, tmp_path / "r")
    assert rc == 0, js["findings"]
    assert js["summary"]["cells"] == 2 and js["summary"]["errors"] == 0
    assert "$PDK_ROOT/" in js["inputs"]["tlef"]


def test_pin_shrunk_to_one_access_point(lef, tmp_path):
    # A of clkinv_1 spans met1 tracks y = 0.51, 0.85, 1.19 on x = 0.23; cut it to y 0.375-0.700
    hdlib.edit_macro(lef, CLKINV, "RECT 0.085 0.375 0.325 1.325 ;", "RECT 0.085 0.375 0.325 0.700 ;")
    rc, js = run(lef, tmp_path / "r")
    assert rc == 1
    assert short_pins(js) == {"A"}
    f = next(f for f in js["findings"] if f["net"] == "A")
    assert f["message"].startswith("pin A: 1 access point") and f["where"] == [0.23, 0.51]


def test_met1_obs_over_pin_blocks_access(lef, tmp_path):
    hdlib.edit_macro(lef, CLKINV, "  OBS\n", "  OBS\n      LAYER met1 ;\n        RECT 0.000 0.600 0.500 1.400 ;\n")
    rc, js = run(lef, tmp_path / "r")
    assert rc == 1 and "A" in short_pins(js)
    f = next(f for f in js["findings"] if f["net"] == "A")
    assert "spacing to other pins/OBS 3" in f["message"] or "spacing to other pins/OBS 2" in f["message"]


def test_report_only(lef, tmp_path):
    hdlib.edit_macro(lef, CLKINV, "RECT 0.085 0.375 0.325 1.325 ;", "RECT 0.085 0.375 0.325 0.700 ;")
    rc, js = run(lef, tmp_path / "r", "--report-only")
    assert rc == 0 and js["summary"]["errors"] >= 1
    assert "A" in {f["net"] for f in js["findings"] if f["severity"] == "error"}


@pytest.mark.parametrize("damage", ["missing", "truncated", "tracks"])
def test_bad_input_exits_2(lef, tmp_path, damage, capsys):
    extra = []
    if damage == "missing":
        lef = tmp_path / "nope.lef"
    elif damage == "truncated":
        lef.write_text(lef.read_text()[:2000])
    else:
        extra = ["--tracks", str(tmp_path / "no_tracks.tcl")]
    rc = cli.main(["pinaccess", "--lef", str(lef), "--tlef", str(hdlib.HD_TLEF), "--out", str(tmp_path / "r"),
                   *extra])
    assert rc == 2
    assert not (tmp_path / "r" / "pinaccess.json").exists()
    err = capsys.readouterr().err
    assert "bad input" in err and (lef.name in err or "no_tracks.tcl" in err)


@pytest.mark.skipif(not shutil.which("openroad"), reason="needs openroad")
def test_openroad_agrees_on_kit_cells(lef, tmp_path):
    hdlib.edit_macro(lef, CLKINV, "RECT 0.085 0.375 0.325 1.325 ;", "RECT 0.085 0.370 0.325 0.420 ;")
    rc, js = run(lef, tmp_path / "r", "--openroad")
    # A is now too small for any via: both we and OpenROAD find no access point
    assert "A" in short_pins(js)
    assert not [f for f in js["findings"] if f["rule"] == "pinaccess.openroad_disagrees"], js["findings"]


@pytest.mark.slow
@pytest.mark.skipif(not shutil.which("openroad"), reason="needs openroad")
def test_our_library_with_openroad(tmp_path, library_views, library_tlef):
    _, our_lef = library_views
    rc = cli.main(["pinaccess", "--lef", str(our_lef), "--tlef", str(library_tlef), "--openroad",
                   "--out", str(tmp_path)])
    js = json.loads((tmp_path / "pinaccess.json").read_text())
    assert rc == 0, [f["message"] for f in js["findings"] if f["severity"] == "error"]
    assert js["inputs"]["tracks"].endswith("pollen_sc.tlef PITCH/OFFSET")
    assert not [f for f in js["findings"] if f["rule"] == "pinaccess.openroad_disagrees"], js["findings"]


def test_every_pin_of_ours_has_two_access_points(tmp_path, library_views, library_tlef):
    """Issue 7 target on our library, built from source at test time: no pin below two on-track points, on
    the tracks of our tech LEF (the check learns them from its input, not from our template)."""
    from pollen_audit.flow import library
    _, lef = library_views
    rc = cli.main(["pinaccess", "--lef", str(lef), "--tlef", str(library_tlef), "--out", str(tmp_path / "r")])
    js = json.loads((tmp_path / "r" / "pinaccess.json").read_text())
    assert js["summary"]["cells"] == len(library.cells())
    assert rc == 0, [f["message"] for f in js["findings"] if f["severity"] == "error"]


@pytest.mark.slow
def test_whole_kit_report_only(tmp_path):
    rc = cli.main(["pinaccess", "--lef", str(hdlib.HD_LEF), "--tlef", str(hdlib.HD_TLEF), "--report-only",
                   "--out", str(tmp_path)])
    js = json.loads((tmp_path / "pinaccess.json").read_text())
    assert rc == 0 and js["summary"]["cells"] > 400
