"""views-check: the views of a few kit cells agree; each damage made on a copy at test time is caught with
its rule (exit 1); bad input exits 2; our own library's views agree with each other."""
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402
import viewlib  # noqa: E402

from pollen_audit import cli  # noqa: E402
from pollen_audit.checks import viewscheck  # noqa: E402

pytestmark = pytest.mark.skipif(not hdlib.have_pdk(), reason="needs $PDK_ROOT sky130_fd_sc_hd")
P = hdlib.P
A21OI, MUX2, DFRTP, DLCLKP = P + "a21oi_1", P + "mux2_1", P + "dfrtp_1", P + "dlclkp_1"
CELLS = [A21OI, MUX2, DFRTP, DLCLKP]


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    d = tmp_path_factory.mktemp("views")
    return d, viewlib.make_views(d, CELLS)


@pytest.fixture
def views(made, tmp_path):
    """A fresh copy of every view for one test to damage."""
    src, v = made
    return {k: [Path(shutil.copy(p, tmp_path / p.name)) for p in ps] for k, ps in v.items()}


def run(views, out, *extra):
    rc = cli.main(["views-check", *viewlib.args(views), "--out", str(out), *extra])
    js = json.loads((out / "views-check.json").read_text()) if (out / "views-check.json").exists() else None
    return rc, js


def errors(js, cell=None):
    return {f["rule"] for f in js["findings"] if f["severity"] == "error" and (cell is None or f["cell"] == cell)}


def lib(views, corner):
    return next(p for p in views["liberty"] if corner in p.name)


def test_clean(views, tmp_path):
    rc, js = run(views, tmp_path / "r")
    assert rc == 0, [f for f in js["findings"] if f["severity"] == "error"]
    assert js["summary"]["cells"] == 4 and js["summary"]["errors"] == 0
    md = (tmp_path / "r/views-check.md").read_text()
    assert "4 cells simulated" in md and "2 sequential" in md


def test_pin_direction_flipped_in_lef(views, tmp_path):
    lef = views["lef"][0]
    hdlib.edit_macro(lef, A21OI, "PIN Y\n    DIRECTION OUTPUT ;", "PIN Y\n    DIRECTION INPUT ;")
    rc, js = run(views, tmp_path / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.direction"]
    assert f and {x["cell"] for x in f} == {A21OI} and f[0]["net"] == "Y"
    assert errors(js) == {"views.direction"}


def test_pin_direction_flipped_in_cdl(views, tmp_path):
    cdl = views["cdl"][0]
    cdl.write_text(cdl.read_text().replace("B1:I VGND:I VNB:I VPB:I VPWR:I Y:O", "B1:O VGND:I VNB:I VPB:I VPWR:I Y:O", 1))
    rc, js = run(views, tmp_path / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.direction"]
    assert [(x["cell"], x["net"]) for x in f] == [(A21OI, "B1")] and "cdl" in f[0]["message"]


def test_liberty_function_changed(views, tmp_path):
    tt = lib(views, "tt_025C")
    viewlib.edit_cell(tt, A21OI, 'function : "(!A1&!B1) | (!A2&!B1)"', 'function : "(!A1&!B1) | (!A2&B1)"')
    rc, js = run(views, tmp_path / "r", "--liberty", str(tt))
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.function"]
    assert [(x["cell"], x["net"]) for x in f] == [(A21OI, "Y")]
    assert errors(js) == {"views.function"}


def test_liberty_function_differs_between_corners(views, tmp_path):
    ff = lib(views, "ff_n40C")
    viewlib.edit_cell(ff, MUX2, 'function : "(A0&!S) | (A1&S)"', 'function : "(A0&S) | (A1&!S)"')
    rc, js = run(views, tmp_path / "r")
    assert rc == 1
    assert errors(js) == {"views.function_corner"}      # the simulation reads the first file (tt), which is right


def test_flop_next_state_changed(views, tmp_path):
    tt = lib(views, "tt_025C")
    viewlib.edit_cell(tt, DFRTP, 'next_state : "D"', 'next_state : "!D"')
    rc, js = run(views, tmp_path / "r", "--liberty", str(tt))
    assert rc == 1
    assert errors(js) == {"views.function"} and errors(js, DFRTP) == {"views.function"}


def test_clock_gate_statetable_changed(views, tmp_path):
    tt = lib(views, "tt_025C")
    viewlib.edit_cell(tt, DLCLKP, 'table : "L L : - : L,L H : - : H,H - : - : N"',
                      'table : "L L : - : H,L H : - : L,H - : - : N"')
    rc, js = run(views, tmp_path / "r", "--liberty", str(tt))
    assert rc == 1
    assert errors(js) == {"views.function"} and errors(js, DLCLKP) == {"views.function"}


def test_verilog_model_changed(views, tmp_path):
    v = views["verilog"][1]
    text = v.read_text()
    # a21oi's functional models (without power pins) NOR B1 with the AND: make it an OR
    assert text.count("    nor nor0 (") == 2
    v.write_text(text.replace("    nor nor0 (", "    or  nor0 ("))
    rc, js = run(views, tmp_path / "r")
    assert rc == 1
    assert errors(js) == {"views.function"} and errors(js, A21OI) == {"views.function"}


def test_table_row_not_monotonic_in_load(views, tmp_path):
    tt = lib(views, "tt_025C")
    text = tt.read_text()
    i = text.index('cell ("%s")' % A21OI)
    j = text.index("cell_rise (", i)
    k = text.index('values("', j) + len('values("')
    first = text[k:text.index(",", k)]
    second_start = text.index(",", k) + 2
    second = text[second_start:text.index(",", second_start)]
    # the second load point's delay made smaller than the first's
    tt.write_text(text[:second_start] + f"{float(first) / 2:.10f}" + text[second_start + len(second):])
    rc, js = run(views, tmp_path / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.load_monotonic"]
    assert len(f) == 1 and f[0]["cell"] == A21OI and "cell_rise" in f[0]["message"]
    assert "views.load_monotonic" in errors(js, A21OI)


def test_index_not_ascending_and_table_size(views, tmp_path):
    tt = lib(views, "tt_025C")
    text = tt.read_text()
    i = text.index('cell ("%s")' % MUX2)
    j = text.index("index_1(\"", text.index("cell_fall (", i))
    k = text.index('"', j) + 1
    vals = text[k:text.index('"', k)].split(", ")
    swapped = ", ".join([vals[1], vals[0]] + vals[2:])
    tt.write_text(text[:k] + swapped + text[k + len(", ".join(vals)):])
    rc, js = run(views, tmp_path / "r", "--liberty", str(tt))
    assert rc == 1 and "views.index_order" in errors(js, MUX2)
    tt.write_text(text[:k] + ", ".join(vals[1:]) + text[k + len(", ".join(vals)):])   # 6 of 7 values
    rc, js = run(views, tmp_path / "r2", "--liberty", str(tt))
    assert rc == 1 and "views.table_size" in errors(js, MUX2)


def test_timing_arc_deleted(views, tmp_path):
    """An output whose function reads B1 with the B1 arc renamed away."""
    tt = lib(views, "tt_025C")
    text = tt.read_text()
    i = text.index('cell ("%s")' % A21OI)
    j = text.index('cell ("', i + 1)
    assert 'related_pin : "B1";' in text[i:j]
    tt.write_text(text[:i] + text[i:j].replace('related_pin : "B1";', 'related_pin : "A1";') + text[j:])
    rc, js = run(views, tmp_path / "r", "--liberty", str(tt))
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.arc_missing"]
    assert [(x["cell"], x["net"]) for x in f] == [(A21OI, "Y")] and "B1" in f[0]["message"]


def test_input_capacitance_zero(views, tmp_path):
    tt = lib(views, "tt_025C")
    text = tt.read_text()
    i = text.index('pin ("A1")', text.index('cell ("%s")' % A21OI))
    j = text.index("capacitance : ", i) + len("capacitance : ")
    tt.write_text(text[:j] + "0.0000000000" + text[text.index(";", j):])
    rc, js = run(views, tmp_path / "r", "--liberty", str(tt))
    assert rc == 1 and errors(js) == {"views.capacitance"}


def test_cell_missing_from_one_view(views, tmp_path):
    cdl = views["cdl"][0]
    cdl.write_text(viewlib.subckts(cdl.read_text(), [A21OI, DFRTP, DLCLKP]))        # mux2_1 left out
    rc, js = run(views, tmp_path / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.cell_missing"]
    assert [(x["cell"], x["severity"]) for x in f] == [(MUX2, "error")] and "cdl view" in f[0]["message"]
    assert errors(js) == {"views.cell_missing"}


def test_power_pin_missing_from_spice(views, tmp_path):
    sp = views["spice"][0]
    text = sp.read_text()
    head = next(ln for ln in text.splitlines() if ln.lower().startswith(".subckt " + MUX2.lower()))
    sp.write_text(text.replace(head, head.replace(" VNB", ""), 1))
    rc, js = run(views, tmp_path / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.power_pins"]
    assert [(x["cell"], x["net"]) for x in f] == [(MUX2, "VNB")]


def test_corners_swapped(views, tmp_path):
    """tt's numbers under the ss name and ss's under the tt name: tt is now slower than ss."""
    tt, ss = lib(views, "tt_025C"), lib(views, "ss_100C")
    t_text, s_text = tt.read_text(), ss.read_text()
    tt.write_text(s_text)
    ss.write_text(t_text)
    rc, js = run(views, tmp_path / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.corner_order"]
    assert {x["cell"] for x in f} == set(CELLS)
    assert all("ss_100C_1v60" in x["message"] for x in f)
    assert errors(js) == {"views.corner_order"}


def test_corner_inversion_where_the_input_ramp_dominates():
    """An ss value below tt's at a point whose input slew (1.5 ns) exceeds the output transition (0.2 ns) is
    info (views.corner_order_input_ramp); the same inversion at a fast input (0.01 ns, output edge 0.1 ns) is
    an error (views.corner_order)."""
    idx = [[0.01, 1.5], [0.001, 0.01]]
    slow = {"idx": idx, "values": [[0.20, 0.30], [0.40, 0.50]]}
    trans = {"idx": idx, "values": [[0.10, 0.15], [0.20, 0.25]], "slew_axis": 0}
    fast_ramp = {"idx": idx, "values": [[0.10, 0.20], [0.45, 0.40]]}      # ss < tt at (1.5, 0.001) only
    bad, ramp = viewscheck.faster_points(slow, fast_ramp, trans)
    assert bad is None and ramp[0] == 1
    fast_quick = {"idx": idx, "values": [[0.25, 0.20], [0.30, 0.40]]}     # ss < tt at (0.01, 0.001) only
    bad, ramp = viewscheck.faster_points(slow, fast_quick, trans)
    assert bad[0] == 1 and ramp is None
    bad, ramp = viewscheck.faster_points(slow, fast_ramp, None)             # no transition table: all ordered
    assert bad[0] == 1 and ramp is None


def test_leakage_not_higher_when_hot(views, tmp_path):
    """Two tt corners at 25 C and 100 C (the 100 C file is tt's text renamed, its leakage divided by 10)."""
    tt = lib(views, "tt_025C")
    hot = tmp_path / "sky130_fd_sc_hd__tt_100C_1v80.lib"
    import re
    hot.write_text(re.sub(r"(cell_leakage_power : )([\d.]+)", lambda m: m.group(1) + f"{float(m.group(2)) / 10:.10f}",
                          tt.read_text().replace("nom_temperature : 25.000000000", "nom_temperature : 100.00000000")))
    rc, js = run({"lef": views["lef"], "liberty": [tt, hot]}, tmp_path / "r")
    assert rc == 1
    f = [f for f in js["findings"] if f["rule"] == "views.leakage_temperature"]
    assert {x["cell"] for x in f} == set(CELLS)
    # the same text at both temperatures: leakage not above either (equal)
    hot.write_text(tt.read_text().replace("nom_temperature : 25.000000000", "nom_temperature : 100.00000000"))
    rc, js = run({"lef": views["lef"], "liberty": [tt, hot]}, tmp_path / "r2")
    assert rc == 1 and "views.leakage_temperature" in errors(js)


def test_lib_gz_reads(views, tmp_path):
    import gzip
    gz = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib.gz"
    gz.write_bytes(gzip.compress(lib(views, "tt_025C").read_bytes()))
    rc, js = run({"lef": views["lef"], "liberty": [gz]}, tmp_path / "r")
    assert rc == 0 and js["summary"]["cells"] == 4


def test_bad_input(views, tmp_path, capsys):
    rc, js = run({"verilog": views["verilog"]}, tmp_path / "r")
    assert rc == 2 and js is None
    bad = tmp_path / "bad.lib"
    bad.write_text(lib(views, "tt_025C").read_text().rsplit("}", 1)[0])      # last brace removed
    rc, js = run({"lef": views["lef"], "liberty": [bad]}, tmp_path / "r")
    assert rc == 2 and js is None
    assert "bad.lib" in capsys.readouterr().err


def test_function_parser():
    t = viewscheck.parse_function("!(A1&A2) | B1' ^ C")
    env = {"A1": 1, "A2": 1, "B1": 1, "C": 1}
    # ^ binds tighter than |: !(1) | ((!1) ^ 1) = 0 | 1 = 1
    assert viewscheck.evaluate(t, env) == 1
    assert viewscheck.evaluate(viewscheck.parse_function("A B"), {"A": 1, "B": 0}) == 0
    assert viewscheck.evaluate(viewscheck.parse_function("A + B"), {"A": None, "B": 1}) == 1
    assert viewscheck.evaluate(viewscheck.parse_function("A * B"), {"A": None, "B": 1}) is None
    with pytest.raises(viewscheck.FunctionSyntax):
        viewscheck.parse_function("(A & B")


def test_our_library(library_views, tmp_path):
    """Our GDS and LEF built from source, views/lib (tt, ss) and views/verilog: cell lists, pins, power pins
    and functions agree and corners are ordered. views.load_monotonic finds characterization defects of ours
    that are open (TARGETS.md row views_check.errors; the check still exits 1 on them); every other rule is
    asserted clean here."""
    from pollen_audit.flow import library
    gds, lef = library_views[0], library_views[1]
    views = {"gds": [gds], "lef": [lef], "liberty": sorted((library.REPO / "views/lib").glob("*.lib")),
             "verilog": [library.REPO / "views/verilog/pollen_sc.v"]}
    rc, js = run(views, tmp_path / "r")
    assert js["summary"]["cells"] == len(library.cells())
    assert errors(js) <= {"views.load_monotonic"}
    assert rc == (1 if errors(js) else 0)
    md = (tmp_path / "r/views-check.md").read_text()
    assert "sequential" in md and "cells simulated" in md


def _kit_views(name):
    import os
    hd, pdk = hdlib.HD, Path(os.environ.get("PDK_ROOT", ""))
    if name == "hd":
        return {"gds": [hd / "gds/sky130_fd_sc_hd.gds"],
                "lef": [hd / "lef/sky130_fd_sc_hd.lef", hd / "lef/sky130_ef_sc_hd.lef"],
                "liberty": [hd / f"lib/sky130_fd_sc_hd__{c}.lib" for c in viewlib.CORNERS],
                "verilog": [hd / "verilog/primitives.v", hd / "verilog/sky130_fd_sc_hd.v"],
                "spice": sorted((hd / "spice").glob("*.spice")), "cdl": [hd / "cdl/sky130_fd_sc_hd.cdl"]}
    if name == "hdll":
        ll = pdk / "sky130_fd_sc_hdll"
        return {"gds": [ll / "gds/sky130_fd_sc_hdll.gds"], "lef": [ll / "lef/sky130_fd_sc_hdll_merged.lef"],
                "liberty": [ll / f"nldm/sky130_fd_sc_hdll__{c}.lib.gz"
                            for c in ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")],
                "verilog": [ll / "verilog/primitives.v", ll / "verilog/sky130_fd_sc_hdll.v"],
                "cdl": [ll / "cdl/sky130_fd_sc_hdll.cdl"]}
    hs = Path(os.environ.get("FLOW_HOME", "")) / "platforms/sky130hs"
    return {"gds": [hs / "gds/sky130_fd_sc_hs.gds"], "lef": [hs / "lef/sky130_fd_sc_hs_merged.lef"],
            "liberty": [hs / f"lib/sky130_fd_sc_hs__{c}.lib" for c in ("tt_025C_1v80", "tt_100C_1v80")]}


@pytest.mark.slow
@pytest.mark.parametrize("name", ["hd", "hdll", "hs"])
def test_whole_kit_library(name, tmp_path):
    """A whole SkyWater library, every view on the machine: runs within the 60 s budget, no bad input, and
    every Liberty function agrees with SkyWater's Verilog (hd, hdll; hs has no Verilog here)."""
    import time
    views = _kit_views(name)
    t0 = time.monotonic()
    rc, js = run(views, tmp_path / "r", "--report-only")
    assert rc == 0 and time.monotonic() - t0 < 60
    assert js["summary"]["cells"] > 300
    assert not {"views.function", "views.function_x", "views.function_syntax", "views.function_pin",
                "views.function_corner"} & {f["rule"] for f in js["findings"]}
    if "verilog" in views:
        assert "cells simulated" in (tmp_path / "r/views-check.md").read_text()
