"""unique: a kit cell copied at test time under another name is reported as equal; bad input exits 2."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402

from pollen_audit import cli  # noqa: E402

pytestmark = pytest.mark.skipif(not hdlib.have_pdk(), reason="needs $PDK_ROOT sky130_fd_sc_hd")
KIT = [hdlib.P + c for c in ("inv_1", "inv_2", "nand2_1", "buf_1")]


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """A test library: kit inv_1 renamed to copy__inv_1, and kit nand2_1 with one poly shape removed."""
    gds, _ = hdlib.make_lib(tmp_path_factory.mktemp("t"), [hdlib.P + "inv_1", hdlib.P + "nand2_1"])

    def edit(ly):
        ly.cell(hdlib.P + "inv_1").name = "copy__inv_1"
        c = ly.cell(hdlib.P + "nand2_1")
        c.name = "copy__nand2_1_edited"
        li = ly.find_layer(66, 20)
        s = next(iter(c.shapes(li).each()))
        c.shapes(li).erase(s)
    hdlib.edit_gds(gds, edit)
    return gds


def run(gds, out, *extra):
    rc = cli.main(["unique", "--gds", str(gds), "--kit-gds", str(hdlib.HD_GDS), "--kit-cells", *KIT,
                   "--out", str(out), *extra])
    js = json.loads((out / "unique.json").read_text()) if (out / "unique.json").exists() else None
    return rc, js


def test_copied_kit_cell_is_equal(lib, tmp_path):
    rc, js = run(lib, tmp_path / "r")
    assert rc == 1
    eq = [f for f in js["findings"] if f["rule"] == "unique.equal_to_kit"]
    assert [f["cell"] for f in eq] == ["copy__inv_1"]
    assert hdlib.P + "inv_1" in eq[0]["message"]
    md = (tmp_path / "r" / "unique.md").read_text()
    row = next(l for l in md.splitlines() if l.startswith("| copy__nand2_1_edited"))
    assert hdlib.P + "nand2_1" in row and "| 0.0000 |" not in row


def test_report_only(lib, tmp_path):
    rc_gate, gate = run(lib, tmp_path / "g")
    rc, js = run(lib, tmp_path / "r", "--report-only")
    assert rc_gate == 1 and rc == 0
    assert js["summary"]["errors"] == gate["summary"]["errors"] >= 1


@pytest.mark.parametrize("damage", ["missing", "not_gds", "no_cell"])
def test_bad_input_exits_2(lib, tmp_path, damage, capsys):
    gds, extra = lib, []
    if damage == "missing":
        gds = tmp_path / "nope.gds"
    elif damage == "not_gds":
        gds = tmp_path / "x.gds"
        gds.write_text("not a gds\n")
    else:
        extra = ["--cells", "no_such_cell"]
    rc, js = run(gds, tmp_path / "r", *extra)
    assert rc == 2 and js is None
    err = capsys.readouterr().err
    assert "bad input" in err and (gds.name in err or "no_such_cell" in err)


@pytest.mark.slow
def test_our_library_against_whole_kit(tmp_path, library_views):
    our_gds, _ = library_views
    rc = cli.main(["unique", "--gds", str(our_gds), "--out", str(tmp_path)])
    js = json.loads((tmp_path / "unique.json").read_text())
    assert rc == 0, [f for f in js["findings"] if f["severity"] == "error"]
    assert js["summary"]["cells"] >= 17
