"""lefgds: clean kit cells pass; each LEF damage made on a copy is caught; bad input exits 2."""
import json
import re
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
    """Report only: every hd cell against the kit LEF, pp Verilog and tt Liberty. The kit's pin sets
    and directions agree everywhere (its tap cells' VPB/VNB ports are tied to the rails in the layout)."""
    rc, js = run(hdlib.HD_GDS, hdlib.HD_LEF, tmp_path, "--report-only", "--verilog", str(KIT_V),
                 "--liberty", str(KIT_LIB))
    assert rc == 0 and js["summary"]["cells"] > 400
    new_rules = {"lefgds.gds_pin_missing_in_lef", "lefgds.lef_pin_missing_in_gds",
                 "lefgds.pin_set_mismatch", "lefgds.direction_mismatch"}
    assert not [f for f in js["findings"] if f["rule"] in new_rules]


# ------------------------------------------------------------------ pin sets both ways, Verilog, Liberty
KIT_V = hdlib.HD / "verilog/sky130_fd_sc_hd__blackbox_pp.v"
KIT_LIB = hdlib.HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TAP = hdlib.P + "tapvpwrvgnd_1"


def findings(js, rule, cell=INV):
    return [f for f in js["findings"] if f["rule"] == rule and f["cell"] == cell]


def flip_in_block(path: Path, start: str, end: str, old: str, new: str):
    """Replace the first `old` after `start` (and before the next `end`) in a copied text file."""
    text = path.read_text()
    i = text.index(start)
    j = text.index(end, i + len(start))
    k = text.index(old, i)
    assert k < j, f"{old!r} not in the {start!r} block"
    path.write_text(text[:k] + new + text[k + len(old):])


def test_clean_with_kit_verilog_and_liberty(copy):
    gds, lef, d = copy
    rc, js = run(gds, lef, d / "r", "--verilog", str(KIT_V), "--liberty", str(KIT_LIB))
    assert rc == 0, js["findings"]
    assert js["summary"]["errors"] == 0 and js["summary"]["cells"] == 3


def test_pin_hidden_in_obs(copy):
    """PIN A deleted from the LEF, its li1 RECT moved into OBS: the labelled net A is reported."""
    gds, lef, d = copy
    _, block = hdlib.macro_block(lef, INV)
    pin_a = block[block.index("  PIN A\n"):block.index("  END A\n") + len("  END A\n")]
    hdlib.edit_macro(lef, INV, pin_a, "")
    hdlib.edit_macro(lef, INV, "      LAYER li1 ;\n        RECT 0.000 2.635",
                     "      LAYER li1 ;\n        RECT 0.320 1.075 0.650 1.315 ;\n        RECT 0.000 2.635")
    rc, js = run(gds, lef, d / "r")
    assert rc == 1
    f = findings(js, "lefgds.gds_pin_missing_in_lef")
    assert [x["net"] for x in f] == ["A"] and f[0]["severity"] == "error"
    assert "OBS" in f[0]["message"] and "li1" in f[0]["message"]
    assert not findings(js, "lefgds.obs_missing")          # the metal is covered: only the new rule sees it


def test_lef_pin_renamed_reported_both_ways(copy):
    gds, lef, d = copy
    hdlib.edit_macro(lef, INV, "  PIN A\n", "  PIN AX\n")
    hdlib.edit_macro(lef, INV, "  END A\n", "  END AX\n")
    rc, js = run(gds, lef, d / "r")
    assert rc == 1
    assert [f["net"] for f in findings(js, "lefgds.gds_pin_missing_in_lef")] == ["A"]
    assert [f["net"] for f in findings(js, "lefgds.lef_pin_missing_in_gds")] == ["AX"]


def test_verilog_direction_flipped(copy):
    gds, lef, d = copy
    v = Path(shutil.copy(KIT_V, d / "cells.v"))
    flip_in_block(v, f"module {INV} (", "endmodule", "input  A   ;", "output A   ;")
    rc, js = run(gds, lef, d / "r", "--verilog", str(v))
    assert rc == 1
    f = findings(js, "lefgds.direction_mismatch")
    assert [x["net"] for x in f] == ["A"] and "INPUT" in f[0]["message"] and "output" in f[0]["message"]
    assert {x["rule"] for x in js["findings"]} == {"lefgds.direction_mismatch"}


def test_verilog_port_deleted(copy):
    gds, lef, d = copy
    v = Path(shutil.copy(KIT_V, d / "cells.v"))
    flip_in_block(v, f"module {INV} (", "endmodule", "    A   ,\n", "")
    flip_in_block(v, f"module {INV} (", "endmodule", "    input  A   ;\n", "")
    rc, js = run(gds, lef, d / "r", "--verilog", str(v))
    assert rc == 1
    assert [x["net"] for x in findings(js, "lefgds.pin_set_mismatch")] == ["A"]


@pytest.mark.parametrize("gz", [False, True], ids=["lib", "lib.gz"])
def test_liberty_direction_flipped(copy, gz):
    import gzip
    gds, lef, d = copy
    lib = Path(shutil.copy(KIT_LIB, d / "cells.lib"))
    flip_in_block(lib, f'cell ("{INV}")', 'cell ("', 'direction : "input";', 'direction : "output";')
    if gz:
        lib = d / "cells.lib.gz"
        lib.write_bytes(gzip.compress((d / "cells.lib").read_bytes()))
    rc, js = run(gds, lef, d / "r", "--liberty", str(lib))
    assert rc == 1
    f = findings(js, "lefgds.direction_mismatch")
    assert [x["net"] for x in f] == ["A"] and "cells.lib" in f[0]["message"]


def test_liberty_pin_renamed(copy):
    gds, lef, d = copy
    lib = Path(shutil.copy(KIT_LIB, d / "cells.lib"))
    flip_in_block(lib, f'cell ("{INV}")', 'cell ("', 'pin ("A") {', 'pin ("AX") {')
    rc, js = run(gds, lef, d / "r", "--liberty", str(lib))
    assert rc == 1
    assert sorted(x["net"] for x in findings(js, "lefgds.pin_set_mismatch")) == ["A", "AX"]


@pytest.mark.parametrize("damage", ["lib_brace", "lib_no_cell", "v_no_endmodule", "v_missing", "v_foreign"])
def test_view_bad_input_exits_2(copy, damage, capsys):
    gds, lef, d = copy
    bad = d / ("bad.lib" if damage.startswith("lib") else "bad.v")
    if damage == "lib_brace":
        text = KIT_LIB.read_text()
        i = text.index(f'cell ("{INV}")')
        k = text.index("\n        }\n", i)            # the first pg_pin group's closing brace
        bad.write_text(text[:k] + text[k + len("\n        }"):])
        opt = "--liberty"
    elif damage == "lib_no_cell":
        bad.write_text('library ("x") {\n  time_unit : "1ns" ;\n}\n')
        opt = "--liberty"
    elif damage == "v_no_endmodule":
        bad.write_text(f"module {INV} (input A, output Y);\n  assign Y = !A;\n")
        opt = "--verilog"
    elif damage == "v_missing":
        opt = "--verilog"
    else:
        bad.write_text("module other_cell (input A, output Y);\nendmodule\n")
        opt = "--verilog"
    rc = cli.main(["lefgds", "--gds", str(gds), "--lef", str(lef), "--out", str(d / "r"), opt, str(bad)])
    err = capsys.readouterr().err
    assert rc == 2 and str(bad) in err and "Traceback" not in err
    assert not (d / "r" / "lefgds.json").exists()
    if damage in ("lib_brace", "v_no_endmodule"):
        assert re.search(re.escape(str(bad)) + r":\d+: ", err), err         # file:line


@pytest.fixture
def tap_copy(tmp_path):
    return hdlib.make_lib(tmp_path / "tap", [TAP])


def test_tap_body_pins_tied_in_layout(tap_copy, tmp_path):
    """The kit's pp Verilog gives the tap VPB/VNB ports its LEF does not have; accepted only because
    the layout ties nwell to VPWR and the p-tap to VGND. Without the tap contacts both are reported."""
    gds, lef = tap_copy
    rc, js = run(gds, lef, tmp_path / "r0", "--verilog", str(KIT_V))
    assert rc == 0, js["findings"]

    def drop_licon(ly):
        ly.cell(TAP).shapes(ly.find_layer(66, 44)).clear()
    hdlib.edit_gds(gds, drop_licon)
    rc, js = run(gds, lef, tmp_path / "r1", "--verilog", str(KIT_V))
    assert rc == 1
    assert sorted(f["net"] for f in findings(js, "lefgds.pin_set_mismatch", TAP)) == ["VNB", "VPB"]


def test_our_library_with_our_views(library_views, tmp_path):
    """Our GDS and LEF built from source, against views/verilog and views/lib: clean both ways."""
    from pollen_audit.flow import library
    gds, lef = library_views
    views = library.REPO / "views"
    libs = sorted(str(p) for p in (views / "lib").glob("*.lib"))
    assert libs
    rc, js = run(gds, lef, tmp_path / "r", "--verilog", str(views / "verilog/pollen_sc.v"), "--liberty", *libs)
    assert rc == 0, js["findings"]
    assert js["summary"]["errors"] == 0 and js["summary"]["cells"] >= 20


def test_our_library_pin_renamed(library_views, tmp_path):
    from pollen_audit.flow import library
    gds, lef = library_views
    lef = Path(shutil.copy(lef, tmp_path / "lib.lef"))
    cell = "pollen_sc__inv_1"
    hdlib.edit_macro(lef, cell, "PIN A\n", "PIN AX\n")
    hdlib.edit_macro(lef, cell, "END A\n", "END AX\n")
    rc, js = run(gds, lef, tmp_path / "r", "--verilog", str(library.REPO / "views/verilog/pollen_sc.v"))
    assert rc == 1
    assert [f["net"] for f in findings(js, "lefgds.gds_pin_missing_in_lef", cell)] == ["A"]
    assert [f["net"] for f in findings(js, "lefgds.lef_pin_missing_in_gds", cell)] == ["AX"]
    assert sorted(f["net"] for f in findings(js, "lefgds.pin_set_mismatch", cell)) == ["A", "AX"]
