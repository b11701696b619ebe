"""Issue 5: Verilog with specify blocks, LEF, datasheets (pollen-audit views)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from pollen_audit.flow import characterize as CH, library, pexsim, signoff, stick, views
from pollen_audit.formats import liberty
from pollen_audit.tools import magic, vmodel

REPO = library.REPO


def _lib_cells():
    lib = liberty.read(CH.lib_path(views.TT))
    names = {g.name for g in lib.find("cell")}
    return [c for c in library.cells() if c.name in names]


def test_verilog_library_is_current_and_compiles(tmp_path):
    """The committed views/verilog/pollen_sc.v equals the one generated from the committed Liberty,
    has a specify block for every timed cell, and compiles in Icarus with -gspecify."""
    cells = _lib_cells()
    libs = views.load_libs(CH.LIB_DIR)
    out = views.write_verilog(cells, libs, tmp_path / "pollen_sc.v")
    assert out.read_text() == views.VERILOG.read_text()
    text = out.read_text()
    for c in cells:
        assert f"module {c.name}" in text
        body = text[text.index(f"module {c.name}"):]
        body = body[:body.index("endmodule")]
        if c.kind in ("logic", "domino", "seq"):
            assert "specify" in body and "=>" in body, c.name
        if c.kind == "domino":         # every data pin, CLK and SLEEP have a path to X
            for p in vmodel.parse_ports(c.verilog, c.name).inputs:
                assert re.search(rf"\({p} \+=> X\)", body), (c.name, p)
        if c.kind == "seq":
            assert "(posedge CLK =>" in body and "$setup(D, posedge CLK" in body and "$hold(posedge CLK, D" in body
            assert "$width(posedge CLK" in body and "$width(negedge CLK" in body
            for p in ("RESET_B", "SET_B"):
                if p in vmodel.parse_ports(c.verilog, c.name).inputs:
                    assert f"$recovery(posedge {p}, posedge CLK" in body and f"$removal(posedge {p}" in body
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "a.out"), str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_specify_edges():
    """Constraint groups map to the clock edge of their timing_type (a domino hold against CLK falling
    must not become posedge)."""
    summ = {"arcs": [{"pin": "X", "related": "A", "type": "combinational_rise", "sense": "positive_unate",
                      "cell_rise": 0.25}],
            "constraints": [{"pin": "D", "related": "CLK", "type": "setup_rising", "rise_constraint": 0.2,
                             "fall_constraint": 0.3},
                            {"pin": "A", "related": "CLK", "type": "hold_falling", "fall_constraint": 0.1},
                            {"pin": "RESET_B", "related": "CLK", "type": "removal_rising", "rise_constraint": -0.02}]}
    lines = views.specify_block(summ)
    assert "    (A +=> X) = (0.25, 0.25);" in lines
    assert "    $setup(D, posedge CLK, 0.3);" in lines
    assert "    $hold(negedge CLK, A, 0.1);" in lines
    assert "    $removal(posedge RESET_B, posedge CLK, 0);" in lines


def test_specify_delay_is_applied(tmp_path):
    """inv_1 in Icarus with -gspecify: Y falls cell_fall after A rises (the typical-point value)."""
    summ = views.cell_summary(liberty.cell(liberty.read(CH.lib_path(views.TT)), "pollen_sc__inv_1"))
    fall = summ["arcs"][0]["cell_fall"]
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg A; wire Y; pollen_sc__inv_1 u(.A(A), .Y(Y));\n"
                  "initial begin A = 0; #1 A = 1; #2 $finish; end\n"
                  "always @(Y) $display(\"T %0.4f Y %b\", $realtime, Y);\nendmodule\n")
    r = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "a.out"), str(tb), str(views.VERILOG)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = subprocess.run(["vvp", str(tmp_path / "a.out")], capture_output=True, text=True).stdout
    t = [float(m.group(1)) for m in re.finditer(r"T (\S+) Y 0", out)]
    assert t and t[-1] == pytest.approx(1 + fall, abs=0.0011), out


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    root = tmp_path_factory.mktemp("pex")
    out = {}
    for c in _lib_cells():
        if c.kind in ("logic", "tie"):
            stick.convert(c.stick, root / "mag")
            out[c.name] = (c, magic.extract_pex(root / "mag", c.name, root / "pex" / f"{c.name}.spice"))
    return out


def test_every_model_matches_the_extracted_netlist(netlists, tmp_path):
    """Each view model's vectors (Icarus) against ngspice on the R+C extraction (sign-off stimulus)."""
    bad = []
    for name, (c, net) in netlists.items():
        table = vmodel.truth_table(views.VERILOG, name, cache=False)
        ports = vmodel.parse_ports(views.VERILOG, name)
        assert table == vmodel.truth_table(c.verilog, name), name
        if c.kind == "tie":
            r = pexsim.tie_levels(net, name, dict(zip(ports.outputs, table[()])), cell=name,
                                  rundir=tmp_path / name)
            # the sign-off pass mark: levels within 10 % of the rail with 10 uA drawn (10 kOhm is a stress figure)
            ok = not r.errors and all(
                (v["i_load"] >= 0.9 * pexsim.CORNERS[k].vdd) if v["level"] else (v["i_load"] <= 0.1 * pexsim.CORNERS[k].vdd)
                for k, lv in r.corners.items() for v in lv.values())
        else:
            r = pexsim.simulate(net, name, ports.inputs, ports.outputs, table, cell=name, rundir=tmp_path / name)
            ok = r.passed
        if not ok:
            bad.append(name)
    assert not bad


def test_sequential_and_domino_view_models_equal_their_sources(tmp_path):
    """The flop and domino views (views/verilog) against the source models that the sign-off loop
    simulated against the extraction (seqsim, dominosim): the same random stimulus, in Icarus, gives
    the same outputs at every sample (plain iverilog: the specify delays are not applied)."""
    import random
    cells = [c for c in _lib_cells() if c.kind in ("seq", "domino")]
    if not cells:
        pytest.skip("no flop or domino cell in the Liberty files")
    for c in cells:
        ports = vmodel.parse_ports(c.verilog, c.name)
        ins, outs = ports.inputs, ports.outputs
        src = c.verilog.read_text().replace(f"module {c.name}", f"module src_{c.name}")
        (tmp_path / f"src_{c.key}.v").write_text(src)
        rnd = random.Random(c.name)
        steps = []
        for _ in range(400):
            v = {p: rnd.randint(0, 1) for p in ins}
            if c.kind == "domino" and "SLEEP" in v and v["CLK"] == 0:
                v["SLEEP"] = 0              # CLK low with SLEEP high is not allowed (x in the model)
            steps.append(v)
        conn = ", ".join(f".{p}({p})" for p in ins + outs)
        oconn = ", ".join(f".{p}({p}_s)" for p in outs)
        tb = ["`timescale 1ns/1ps", "module tb;", "  reg " + ", ".join(ins) + ";",
              "  wire " + ", ".join(outs + [f"{o}_s" for o in outs]) + ";",
              f"  {c.name} v ({conn});",
              f"  src_{c.name} s ({', '.join(f'.{p}({p})' for p in ins)}, {oconn});",
              "  integer bad = 0;", "  initial begin"]
        for v in steps:
            tb.append("    " + " ".join(f"{p} = {b};" for p, b in v.items()) + " #1;")
            for o in outs:
                tb.append(f"    if ({o} !== {o}_s) bad = bad + 1;")
        tb += ['    $display("BAD %0d", bad);', "    $finish;", "  end", "endmodule"]
        (tmp_path / f"tb_{c.key}.v").write_text("\n".join(tb) + "\n")
        exe = tmp_path / f"{c.key}.out"
        r = subprocess.run(["iverilog", "-o", str(exe), str(tmp_path / f"tb_{c.key}.v"), str(tmp_path / f"src_{c.key}.v"),
                            str(views.VERILOG)], capture_output=True, text=True)
        assert r.returncode == 0, (c.name, r.stderr)
        out = subprocess.run(["vvp", str(exe)], capture_output=True, text=True).stdout
        assert "BAD 0" in out, (c.name, out)


def test_datasheets_fit_a_page_and_show_the_layout():
    for c in _lib_cells():
        p = REPO / "reports" / "datasheets" / f"{c.key}.md"
        text = p.read_text()
        assert text.count("\n") <= views.PAGE_LINES, p
        assert f"](img/{c.name}.png)" in text
        assert "## Pins" in text and "## Leakage" in text and "area" in text and "sites" in text
        if c.kind in ("logic", "domino", "seq"):
            assert "tt_025C_1v80" in text and "ss_100C_1v60" in text and c.kit in text
            assert "## Timing and energy" in text
        if c.kind == "seq":
            assert "setup_rising" in text and "hold_rising" in text and "min_pulse_width" in text
    # the pictures are committed (small PNGs), so a datasheet shows its cell in every clone
    assert "reports/datasheets/img" not in (REPO / ".gitignore").read_text()
    tracked = set(subprocess.run(["git", "ls-files", "reports/datasheets/img"], cwd=REPO, capture_output=True,
                                 text=True, check=True).stdout.split())
    for c in _lib_cells():
        png = REPO / "reports/datasheets/img" / f"{c.name}.png"
        assert f"reports/datasheets/img/{c.name}.png" in tracked, f"{png.name} is not committed"
        data = png.read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and 2000 < len(data) < 150_000, (png.name, len(data))
    vk = (REPO / "reports" / "vs_kit.md").read_text()
    for c in _lib_cells():
        assert f"| {c.name} |" in vk


def test_klayout_renders_a_cell(tmp_path):
    c = library.cells(["inv_1"])[0]
    stick.convert(c.stick, tmp_path / "mag")
    gds = magic.write_gds(tmp_path / "mag", [c.name], tmp_path / "x.gds", top=c.name)
    got = views.render_pngs([c], gds, tmp_path / "img")
    png = got[c.name]
    assert png is not None and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size > 2000


def test_committed_lef_equals_regenerated(tmp_path):
    """views/lef/pollen_sc.lef: site plus every cell's Magic LEF, regenerated from the sticks."""
    cells = library.cells()
    body = [signoff.tech_lef()]
    for c in cells:
        stick.convert(c.stick, tmp_path / "mag")
    for c in cells:
        text = magic.write_lef(tmp_path / "mag", c.name, tmp_path / "lef").read_text()
        start = text.index(f"MACRO {c.name}")
        end = text.index(f"END {c.name}") + len(f"END {c.name}")
        body.append(text[start:end] + "\n")
    body.append("END LIBRARY\n")
    assert "\n".join(body) == views.LEF_OUT.read_text()


# ----------------------------------------------------------------------------- nothing written on failure

def _outputs_copy(root: Path) -> dict:
    """A copy of the committed outputs under ``root``; returns {relative path: bytes} of every file."""
    import shutil
    for rel in ("views/verilog", "views/lef", "reports/datasheets"):
        shutil.copytree(REPO / rel, root / rel, ignore=shutil.ignore_patterns("img"))
    shutil.copyfile(views.VS_KIT, root / "reports" / "vs_kit.md")
    return _snapshot(root)


def _snapshot(root: Path) -> dict:
    return {str(p.relative_to(root)): p.read_bytes() for p in sorted(root.rglob("*")) if p.is_file()}


def _lib_copy(dst: Path) -> Path:
    import shutil
    shutil.copytree(CH.LIB_DIR, dst)
    return dst


def test_bad_liberty_is_bad_input_and_writes_nothing(tmp_path, capsys):
    """views with a truncated Liberty in a copied lib dir: exit 2 naming file and line, no report, and the
    output folder byte-for-byte unchanged (no staging folder left)."""
    from pollen_audit import cli
    root = tmp_path / "root"
    before = _outputs_copy(root)
    libs = _lib_copy(tmp_path / "lib")
    tt = CH.lib_path(views.TT, libs)
    text = tt.read_text()
    tt.write_text(text[:len(text) * 2 // 3])
    rc = cli.main(["views", "--lib-dir", str(libs), "--out-root", str(root), "--no-png", "--out", str(tmp_path / "rep")])
    err = capsys.readouterr().err
    assert rc == 2
    assert re.search(re.escape(str(tt)) + r":\d+: ", err), err
    assert _snapshot(root) == before
    assert not (tmp_path / "rep").exists()


def test_views_with_errors_write_nothing(tmp_path):
    """A run with an error finding (the GDS for the pictures missing): exit 1, outputs unchanged."""
    from pollen_audit import cli
    root = tmp_path / "root"
    before = _outputs_copy(root)
    rc = cli.main(["views", "--out-root", str(root), "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "rep")])
    assert rc == 1
    assert "no-gds" in (tmp_path / "rep" / "views.md").read_text()
    assert _snapshot(root) == before


def test_views_clean_run_publishes(tmp_path, library_views):
    """The clean run (this session's LEF, no pictures) writes every output under --out-root; the Verilog
    and LEF equal the committed ones."""
    from pollen_audit import cli
    root = tmp_path / "root"
    rc = cli.main(["views", "--out-root", str(root), "--no-png", "--out", str(tmp_path / "rep")])
    assert rc == 0, (tmp_path / "rep" / "views.md").read_text()
    assert (root / "views/verilog/pollen_sc.v").read_text() == views.VERILOG.read_text()
    assert (root / "views/lef/pollen_sc.lef").read_text() == views.LEF_OUT.read_text()
    for c in _lib_cells():
        assert (root / "reports/datasheets" / f"{c.key}.md").exists()
    assert (root / "reports/vs_kit.md").exists()
    assert [p.name for p in root.iterdir()] and not [p for p in root.iterdir() if p.name.startswith(".views-stage")]
