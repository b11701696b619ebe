"""pinaccess: kit cells copied at test time; a pin shrunk to one access point is reported; a via pad may extend
a narrow pin; an OBS moved next to a pin blocks every via (we and OpenROAD agree); bad input exits 2; agreement
with OpenROAD's pin_access on samples of hd, hdll and hs (whole hd in a slow test)."""
import json
import os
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
HDLL_LEF = Path(os.environ.get("PDK_ROOT", "")) / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"
HS = Path(os.environ.get("FLOW_HOME", "")) / "platforms/sky130hs"
NARROW = hdlib.P + "a32o_1"        # pin A3: li1 1.070-1.320 x 0.995-1.325, met1 track y 1.19
EBUFN = hdlib.P + "ebufn_2"        # pin TE_B: li1 0.950-1.280 x 0.765-1.275 (met1 tracks y 0.85, 1.19)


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
    assert "upper_spacing 3" in f["message"] or "upper_spacing 2" in f["message"]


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
    # and two on-track points each, off-track points aside
    from pollen_audit.checks import pinaccess
    from pollen_audit.formats import lef as leflib
    tech = pinaccess.parse_tech(library_tlef)
    tracks = pinaccess.tracks_techlef(tech)
    macros = leflib.parse(lef).macros
    on_track = {}
    for m in macros.values():
        for r in pinaccess.pin_access(m, tech, tracks):
            on_track[(m.name, r.pin)] = on_track.get((m.name, r.pin), 0) + len(r.points)
    assert on_track and not {k: n for k, n in on_track.items() if n < 2}


@pytest.mark.slow
def test_whole_kit_report_only(tmp_path):
    rc = cli.main(["pinaccess", "--lef", str(hdlib.HD_LEF), "--tlef", str(hdlib.HD_TLEF), "--report-only",
                   "--out", str(tmp_path)])
    js = json.loads((tmp_path / "pinaccess.json").read_text())
    assert rc == 0 and js["summary"]["cells"] > 400


def run_lib(lef, out, tlef, *extra):
    rc = cli.main(["pinaccess", "--lef", str(lef), "--tlef", str(tlef), "--out", str(out), "--jobs", "3", *extra])
    return rc, json.loads((out / "pinaccess.json").read_text())


def test_tech_rules_come_from_the_tech_lef(tmp_path):
    from pollen_audit.checks import pinaccess
    tech = pinaccess.parse_tech(hdlib.HD_TLEF)
    met1, li1 = tech.layers["met1"], tech.layers["li1"]
    assert met1.spacing_rows == [(0.0, 0.14), (3.0, 0.28)] and met1.min_width == 0.14 and met1.area == 0.083
    assert li1.spacing_rows == [(0.0, 0.17)] and li1.min_width == 0.17 and li1.area == 0.0561
    # a copy of the tech LEF with li1 spacing 0.60: no via's li1 shape in a2bb2o_2 clears the other nets any more
    lef = hdlib.make_lib(tmp_path / "lib", [hdlib.P + "a2bb2o_2"])[1]
    args = ["--cells", hdlib.P + "a2bb2o_2", "--report-only"]
    _, js = run_lib(lef, tmp_path / "r0", hdlib.HD_TLEF, *args)
    wide = tmp_path / "wide.tlef"
    text = hdlib.HD_TLEF.read_text()
    old = "LAYER li1\n"
    i = text.index(old)
    j = text.index("WIDTH 0 0.17 ;", i)
    wide.write_text(text[:j] + "WIDTH 0 0.60 ;" + text[j + len("WIDTH 0 0.17 ;"):])
    assert pinaccess.parse_tech(wide).layers["li1"].spacing_rows == [(0.0, 0.6)]
    _, js2 = run_lib(lef, tmp_path / "r1", wide, *args)
    before = {f["net"] for f in js["findings"] if f["rule"] == "pinaccess.too_few"}
    after = [f for f in js2["findings"] if f["rule"] == "pinaccess.too_few"]
    assert before == {"A2_N"}
    assert {f["net"] for f in after} == {"A1_N", "A2_N", "B1", "B2", "X"}
    assert all(": 0 access point(s)" in f["message"] and "blocked by lower_spacing" in f["message"] for f in after)


def test_narrow_pin_reached_by_a_pad_that_extends_it(tmp_path):
    """A3 of a32o_1 is 0.25 um wide; on the crossing track x = 1.15 the via's li1 shape (1.065-1.235) runs
    5 nm past the pin's left edge. The old rule (the pad inside the pin) found no point; OpenROAD reaches
    the pin there, and so do we now."""
    from pollen_audit.checks import pinaccess
    from pollen_audit.formats import lef as leflib
    lef = hdlib.make_lib(tmp_path / "lib", [NARROW])[1]
    tech = pinaccess.parse_tech(hdlib.HD_TLEF)
    res = [r for r in pinaccess.pin_access(leflib.parse(lef).macros[NARROW], tech, pinaccess.tracks_techlef(tech))
           if r.pin == "A3"]
    assert [(x, y) for x, y, _ in res[0].points] == [(1.15, 1.19)]
    rc, js = run_lib(lef, tmp_path / "r", hdlib.HD_TLEF, "--openroad")
    a3 = next(f for f in js["findings"] if f["rule"] == "pinaccess.too_few" and f["net"] == "A3")
    assert a3["message"].startswith("pin A3: 1 access point(s) < 2") and a3["where"] == [1.15, 1.19]
    agr = js["openroad"]
    assert agr["openroad_only"] == [] and agr["ours_only"] == [] and agr["agree"] == agr["pins"] == 6


def test_obs_moved_next_to_pin_blocks_every_via(lef, tmp_path):
    """The met1 OBS strip of ebufn_2 (y 1.12-1.26) moved down to y 0.95-1.09, between the two met1 tracks that
    reach TE_B: every via's met1 pad on either track now touches it. TE_B has no access point, exit 1, and
    OpenROAD finds none either."""
    lib = hdlib.make_lib(tmp_path / "lib", [EBUFN])[1]
    hdlib.edit_macro(lib, EBUFN, "RECT 0.085 1.120 3.610 1.260 ;", "RECT 0.085 0.950 3.610 1.090 ;")
    rc, js = run_lib(lib, tmp_path / "r", hdlib.HD_TLEF, "--openroad")
    assert rc == 1
    te = [f for f in js["findings"] if f["rule"] == "pinaccess.too_few" and f["net"] == "TE_B"]
    assert len(te) == 1 and te[0]["cell"] == EBUFN
    assert te[0]["message"].startswith("pin TE_B: 0 access point(s) < 2 (2 on-track points")
    assert "upper_spacing 2" in te[0]["message"]
    agr = js["openroad"]
    assert agr["openroad_only"] == [] and agr["ours_only"] == []
    assert agr["neither_reaches"] == 1 and agr["agree"] == agr["pins"]
    assert not [f for f in js["findings"] if f["rule"] == "pinaccess.openroad_disagrees"]


SAMPLES = {
    "hd": ["a2bb2o_2", "a21bo_2", "a22oi_1", "a32o_1", "and3_1", "inv_1", "nand2b_1", "dfrtp_1", "fa_1", "ebufn_2"],
    "hdll": ["a21o_4", "a2bb2o_1", "a32o_1", "inv_1", "nand2_1", "dfrtp_1", "mux2_1", "o21ai_1", "xor2_1", "ebufn_1"],
    "hs": ["a21o_4", "a2bb2o_1", "a32o_1", "inv_1", "nand2_1", "dfrtp_1", "mux2_1", "fa_1", "xor2_1", "ebufn_1"],
}


def library_args(lib: str) -> list:
    if lib == "hd":
        return ["--lef", str(hdlib.HD_LEF), "--tlef", str(hdlib.HD_TLEF)]
    if lib == "hdll":
        return ["--lef", str(HDLL_LEF), "--tlef", str(hdlib.HD_TLEF)]
    return ["--lef", str(HS / "lef/sky130_fd_sc_hs_merged.lef"), "--tlef", str(HS / "lef/sky130_fd_sc_hs.tlef"),
            "--tracks", str(HS / "make_tracks.tcl")]


def assert_agreement(js, cells: int):
    agr = js["openroad"]
    assert js["summary"]["cells"] == cells and agr["pins"] > 0
    # every pin OpenROAD reaches has at least one of our points; every disagreement has a reason
    assert agr["openroad_only"] == [], agr["openroad_only"]
    assert agr["openroad_reaches"] == agr["both_reach"]
    assert all(d["reason"] for d in agr["ours_only"])
    dis = [f for f in js["findings"] if f["rule"] == "pinaccess.openroad_disagrees"]
    assert len(dis) == len(agr["ours_only"])


@pytest.mark.parametrize("lib", sorted(SAMPLES))
def test_agreement_with_openroad_on_sample_cells(lib, tmp_path):
    prefix = {"hd": hdlib.P, "hdll": "sky130_fd_sc_hdll__", "hs": "sky130_fd_sc_hs__"}[lib]
    cells = [prefix + c for c in SAMPLES[lib]]
    rc = cli.main(["pinaccess", *library_args(lib), "--cells", *cells, "--openroad", "--jobs", "3",
                   "--report-only", "--out", str(tmp_path)])
    js = json.loads((tmp_path / "pinaccess.json").read_text())
    assert rc == 0
    assert_agreement(js, len(cells))


@pytest.mark.slow
def test_whole_hd_agrees_with_openroad(tmp_path):
    rc = cli.main(["pinaccess", *library_args("hd"), "--openroad", "--jobs", "3", "--report-only",
                   "--out", str(tmp_path)])
    js = json.loads((tmp_path / "pinaccess.json").read_text())
    assert rc == 0
    assert_agreement(js, 437)
    assert js["openroad"]["pins"] == 1765
