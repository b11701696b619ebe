"""formats.lef: the reader against OpenROAD's odb on hd, hdll, hs and ours (a sample of cells in CI, every cell
in the slow tests), and damaged copies of the kit's LEF (syntax errors exit 2 naming file:line; PROPERTYDEFINITIONS,
POLYGON MASK, RECT ITERATE and VIA in a PORT are read)."""
import os
import re
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402
import odb_lef  # noqa: E402

from pollen_audit import cli  # noqa: E402
from pollen_audit.formats import lef as leflib  # noqa: E402
from pollen_audit.report import BadInput  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", ""))
HD_TLEF = hdlib.HD_TLEF
KIT = {   # library -> (tech LEF, cell LEF)
    "hd": (HD_TLEF, hdlib.HD_LEF),
    "hdll": (HD_TLEF, PDK_ROOT / "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"),
    "hs": (FLOW_HOME / "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef",
           FLOW_HOME / "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"),
}
SAMPLE_CELLS = 12
INV = hdlib.P + "inv_1"
NAND = hdlib.P + "nand2_1"


def compare(tlef: Path, lef: Path, work: Path) -> tuple[list, int, float]:
    """(differences between ours and odb, number of macros, seconds our reader took)."""
    theirs = odb_lef.odb_view(tlef, lef, work)
    t0 = time.monotonic()
    ours = leflib.parse(lef, tech=tlef)
    ours_s = time.monotonic() - t0
    return odb_lef.differences(odb_lef.our_view(ours, theirs["dbu"]), theirs), len(theirs["macros"]), ours_s


def sample_names(lef: Path, n: int) -> list:
    """n macros spread evenly through the library (file order), so flops, taps and fills are among them."""
    names = re.findall(r"^MACRO\s+(\S+)", lef.read_text(errors="replace"), re.M)
    step = max(1, len(names) // n)
    return names[::step][:n]


# ------------------------------------------------------------------ against OpenROAD's odb
@pytest.mark.parametrize("library", sorted(KIT))
def test_matches_odb_on_a_sample(library, tmp_path):
    tlef, lef = KIT[library]
    names = sample_names(lef, SAMPLE_CELLS)
    sample = odb_lef.sample_lef(lef, tmp_path / f"{library}_sample.lef", names)
    diffs, n, _ = compare(tlef, sample, tmp_path / "odb")
    assert n == len(names) == SAMPLE_CELLS
    assert diffs == []


def test_matches_odb_on_ours(library_views, library_tlef, tmp_path):
    diffs, n, _ = compare(library_tlef, library_views[1], tmp_path / "odb")
    assert n == len(leflib.parse(library_views[1]).macros) > 10
    assert diffs == []


@pytest.mark.slow
@pytest.mark.parametrize("library", sorted(KIT))
def test_matches_odb_on_the_whole_library(library, tmp_path):
    tlef, lef = KIT[library]
    t0 = time.monotonic()
    diffs, n, ours_s = compare(tlef, lef, tmp_path / "odb")
    print(f"\n{library}: {n} macros, comparison {time.monotonic() - t0:.1f} s, our reader {ours_s:.2f} s")
    assert n == len(re.findall(r"^MACRO\s", lef.read_text(errors="replace"), re.M))
    assert diffs == []
    assert ours_s < 5.0, f"our reader took {ours_s:.1f} s on {library} (budget: a few seconds)"


def test_comparison_sees_a_difference(tmp_path):
    """The comparison is not blind: a rectangle moved, a pin direction changed and a via dropped in our
    reading all show up."""
    lef = odb_lef.sample_lef(hdlib.HD_LEF, tmp_path / "s.lef", [INV])
    theirs = odb_lef.odb_view(HD_TLEF, lef, tmp_path / "odb")
    ours = odb_lef.our_view(leflib.parse(lef), theirs["dbu"])
    assert odb_lef.differences(ours, theirs) == []
    pa = ours["macros"][INV]["pins"]["A"]
    pa["rects"][0][1] += 5
    pa["direction"] = "OUTPUT"
    ours["macros"][INV]["obs"]["vias"].append(["L1M1_PR", 0, 0])
    d = odb_lef.differences(ours, theirs)
    assert any("our RECT" in x for x in d) and any("direction" in x for x in d) and any("vias differ" in x for x in d)


# ------------------------------------------------------------------ damaged copies of the kit's LEF
@pytest.fixture
def hd_copy(tmp_path):
    gds, lef = hdlib.make_lib(tmp_path / "hd", [INV, NAND])
    return gds, lef, tmp_path


def line_of(text: str, needle: str, after: str = "") -> int:
    """1-based line number of the first `needle` after the first `after`."""
    start = text.index(after) if after else 0
    return text.count("\n", 0, text.index(needle, start)) + 1


def run_cli(gds, lef, out, capsys):
    rc = cli.main(["lefgds", "--gds", str(gds), "--lef", str(lef), "--out", str(out)])
    return rc, capsys.readouterr().err


def test_missing_semicolon_exits_2_naming_the_line(hd_copy, capsys):
    gds, lef, d = hd_copy
    text = lef.read_text()
    ln = line_of(text, "USE SIGNAL ;", "MACRO " + INV)
    lef.write_text(text.replace("USE SIGNAL ;", "USE SIGNAL", 1))
    rc, err = run_cli(gds, lef, d / "r", capsys)
    assert rc == 2
    assert f"{lef}:{ln}: missing ';'" in err and "Traceback" not in err
    assert not (d / "r" / "lefgds.json").exists()


def test_missing_semicolon_on_the_last_rect_of_a_port(hd_copy):
    gds, lef, d = hd_copy
    text = lef.read_text()
    ln = line_of(text, "RECT 0.320 1.075 0.650 1.315 ;")
    lef.write_text(text.replace("RECT 0.320 1.075 0.650 1.315 ;", "RECT 0.320 1.075 0.650 1.315", 1))
    with pytest.raises(BadInput, match=re.escape(f"{lef}:{ln}: missing ';' at the end of the RECT")):
        leflib.parse(lef)


def test_missing_end_pin_exits_2(hd_copy, capsys):
    gds, lef, d = hd_copy
    text = lef.read_text()
    text = text.replace("  END A\n", "", 1)
    ln = line_of(text, "PIN VGND", "MACRO " + INV)
    lef.write_text(text)
    rc, err = run_cli(gds, lef, d / "r", capsys)
    assert rc == 2
    assert f"{lef}:{ln}: PIN inside PIN A" in err and "missing END A" in err


def test_mismatched_end_name_exits_2(hd_copy, capsys):
    gds, lef, d = hd_copy
    text = lef.read_text()
    ln = line_of(text, "  END A\n", "MACRO " + INV)
    lef.write_text(text.replace("  END A\n", "  END B\n", 1))
    rc, err = run_cli(gds, lef, d / "r", capsys)
    assert rc == 2
    assert f"{lef}:{ln}: END B does not close PIN A" in err


def test_unknown_statement_in_a_pin_exits_2(hd_copy, capsys):
    gds, lef, d = hd_copy
    text = lef.read_text()
    ln = line_of(text, "USE SIGNAL ;", "MACRO " + INV)
    lef.write_text(text.replace("USE SIGNAL ;", "USAGE SIGNAL ;", 1))
    rc, err = run_cli(gds, lef, d / "r", capsys)
    assert rc == 2
    assert f"{lef}:{ln}: unknown statement 'USAGE' in PIN A" in err


def test_missing_end_macro_is_bad_input(hd_copy):
    gds, lef, d = hd_copy
    text = lef.read_text()
    text = text.replace(f"END {INV}\n", "", 1)
    ln = line_of(text, "MACRO " + NAND)
    lef.write_text(text)
    with pytest.raises(BadInput, match=re.escape(f"{lef}:{ln}: MACRO {NAND} inside MACRO {INV}")):
        leflib.parse(lef)


def test_propertydefinitions_block_read_and_every_macro_there(hd_copy):
    """hd's LEF with hdll's kind of PROPERTYDEFINITIONS block and macro PROPERTY statements added."""
    gds, lef, d = hd_copy
    text = lef.read_text()
    props = ("PROPERTYDEFINITIONS\n  MACRO maskLayoutSubType STRING ;\n  MACRO prCellType STRING ;\n"
             "END PROPERTYDEFINITIONS\n")
    text = text.replace("MACRO " + INV, props + "MACRO " + INV, 1)
    text = text.replace(f"END {INV}\n", f'  PROPERTY maskLayoutSubType "abstract" ;\n'
                                        f'  PROPERTY prCellType "standard" ;\nEND {INV}\n', 1)
    lef.write_text(text)
    got = leflib.parse(lef)
    assert list(got.macros) == [INV, NAND]
    assert got.property_definitions == [("MACRO", "maskLayoutSubType", "STRING"), ("MACRO", "prCellType", "STRING")]
    assert got.macros[INV].properties == {"maskLayoutSubType": "abstract", "prCellType": "standard"}
    assert set(got.macros[INV].pins) == {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}
    rc = cli.main(["lefgds", "--gds", str(gds), "--lef", str(lef), "--out", str(d / "r")])
    assert rc == 0


def test_hdll_sample_with_its_propertydefinitions(tmp_path):
    _, lef = KIT["hdll"]
    names = sample_names(lef, SAMPLE_CELLS)
    sample = odb_lef.sample_lef(lef, tmp_path / "hdll.lef", names)
    assert "PROPERTYDEFINITIONS" in sample.read_text()
    got = leflib.parse(sample)
    assert list(got.macros) == names
    assert [p[1] for p in got.property_definitions] == ["maskLayoutSubType", "prCellType", "originalViewName"]
    assert all(m.properties.get("prCellType") == "standard" for m in got.macros.values())


def features_copy(lef: Path):
    """inv_1's pin A gains a POLYGON MASK 1, a RECT ITERATE DO 2 BY 1 and a VIA; its OBS a VIA ITERATE
    (VERSION 5.8: MASK is LEF 5.8)."""
    lef.write_text(lef.read_text().replace("VERSION 5.7 ;", "VERSION 5.8 ;", 1))
    hdlib.edit_macro(lef, INV, "        RECT 0.320 1.075 0.650 1.315 ;\n",
                     "        RECT 0.320 1.075 0.650 1.315 ;\n"
                     "        POLYGON MASK 1 0.15 0.40 0.45 0.40 0.45 0.60 0.30 0.60 0.30 0.90 0.15 0.90 ;\n"
                     "        RECT ITERATE 0.150 1.400 0.320 1.570 DO 2 BY 1 STEP 0.46 0 ;\n"
                     "      VIA 0.485 1.195 L1M1_PR ;\n")
    hdlib.edit_macro(lef, INV, "        RECT 0.000 -0.085 1.380 0.085 ;\n",
                     "        RECT 0.000 -0.085 1.380 0.085 ;\n"
                     "      VIA ITERATE 0.445 2.000 L1M1_PR DO 1 BY 2 STEP 0 0.34 ;\n")


def test_polygon_mask_iterate_and_via_in_port_read(hd_copy):
    gds, lef, d = hd_copy
    features_copy(lef)
    got = leflib.parse(lef)
    a = got.macros[INV].pins["A"]
    polys = [s for s in a.ports if not s.is_rect]
    assert len(polys) == 1 and polys[0].mask == 1 and polys[0].layer == "li1"
    assert polys[0].points[:3] == [(0.15, 0.40), (0.45, 0.40), (0.45, 0.60)] and len(polys[0].points) == 6
    iterated = sorted(s.bbox for s in a.ports if s.is_rect and s.bbox[1] == 1.4)
    assert len(iterated) == 2
    assert iterated[0] == pytest.approx((0.15, 1.4, 0.32, 1.57))
    assert iterated[1] == pytest.approx((0.61, 1.4, 0.78, 1.57))
    assert [(v.name, v.x_um, v.y_um, v.resolved) for v in a.vias] == [("L1M1_PR", 0.485, 1.195, False)]
    obs_vias = got.macros[INV].obs_vias
    assert [(v.x_um, round(v.y_um, 3)) for v in obs_vias] == [(0.445, 2.0), (0.445, 2.34)]


def test_via_in_port_becomes_shapes_of_the_tech_lef_via(hd_copy):
    gds, lef, d = hd_copy
    features_copy(lef)
    got = leflib.parse(lef, tech=HD_TLEF)
    a = got.macros[INV].pins["A"]
    assert a.vias[0].resolved
    via_shapes = {s.layer: s.bbox for s in a.ports if s.via == "L1M1_PR"}
    assert set(via_shapes) == {"li1", "mcon", "met1"}
    # L1M1_PR in the hd tech LEF: mcon +-0.085, met1 +-0.145 x +-0.115, placed at (0.485, 1.195)
    assert via_shapes["mcon"] == pytest.approx((0.4, 1.11, 0.57, 1.28))
    assert via_shapes["met1"] == pytest.approx((0.34, 1.08, 0.63, 1.31))
    assert sum(1 for s in got.macros[INV].obs if s.via) == 2 * 3


def test_features_copy_matches_odb(hd_copy):
    """The same damaged copy read by odb: the polygon, both iterated rectangles, the vias and the OBS agree."""
    gds, lef, d = hd_copy
    features_copy(lef)
    diffs, n, _ = compare(HD_TLEF, lef, d / "odb")
    assert n == 2 and diffs == []


def test_mask_in_a_lef_5_7_file_is_bad_input(hd_copy):
    gds, lef, d = hd_copy
    text = lef.read_text()
    ln = line_of(text, "RECT 0.320 1.075 0.650 1.315 ;")
    lef.write_text(text.replace("RECT 0.320 1.075 0.650 1.315 ;", "RECT MASK 1 0.320 1.075 0.650 1.315 ;", 1))
    with pytest.raises(BadInput, match=re.escape(f"{lef}:{ln}: MASK needs LEF 5.8; the file says VERSION 5.7")):
        leflib.parse(lef)


def test_iterate_without_step_is_bad_input(hd_copy):
    gds, lef, d = hd_copy
    text = lef.read_text()
    ln = line_of(text, "RECT 0.320 1.075 0.650 1.315 ;")
    lef.write_text(text.replace("RECT 0.320 1.075 0.650 1.315 ;", "RECT ITERATE 0.320 1.075 0.650 1.315 ;", 1))
    with pytest.raises(BadInput, match=re.escape(f"{lef}:{ln}: RECT ITERATE without DO")):
        leflib.parse(lef)


def test_truncated_copy_is_bad_input(hd_copy):
    gds, lef, d = hd_copy
    text = lef.read_text()
    lef.write_text(text[:text.index("  END VGND")])
    with pytest.raises(BadInput, match="truncated"):
        leflib.parse(lef)


def test_tech_lefs_read(library_tlef):
    for tlef in (HD_TLEF, KIT["hs"][0], library_tlef):
        t = leflib.parse(tlef)
        assert t.dbu_per_um == 1000 and "L1M1_PR" in t.vias and t.layers["met1"] == "ROUTING" and t.sites
        assert {s.layer for s in t.vias["M1M2_PR"].shapes} == {"met1", "via", "met2"}
