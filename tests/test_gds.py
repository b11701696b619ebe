"""formats.gds: the library's cells at any depth of the hierarchy (library_cells / find_cells) and the
Euclidean distance of DRC markers (edge_pair_distance)."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import hdlib  # noqa: E402
import wrapgds  # noqa: E402

from pollen_audit.formats import gds as G  # noqa: E402
from pollen_audit.report import BadInput  # noqa: E402

CELLS = [hdlib.P + c for c in ("inv_1", "nand2_1", "tapvpwrvgnd_1")]


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    d = tmp_path_factory.mktemp("hd")
    gds, lef = hdlib.make_lib(d, CELLS)
    return gds, lef, wrapgds.wrap_cells(gds, d / "wrapped.gds")


def test_wrappers_are_not_cells(lib):
    gds, _, wrapped = lib
    flat = G.load_gds(gds)
    ly = G.load_gds(wrapped)
    assert {c.name for c in ly.top_cells()} == set(wrapgds.WRAPPERS)     # every cell is below a wrapper
    assert sorted(G.library_cells(ly)) == sorted(G.library_cells(flat)) == sorted(CELLS)


def test_find_cells_by_name_and_lef_at_depth(lib):
    gds, lef, wrapped = lib
    ly = G.load_gds(wrapped)
    assert G.find_cells(ly, [hdlib.P + "inv_1"]) == [hdlib.P + "inv_1"]
    assert G.find_cells(ly, [hdlib.P + "nand*"]) == [hdlib.P + "nand2_1"]
    macros = [hdlib.P + "nand2_1", hdlib.P + "inv_1", hdlib.P + "not_in_gds"]
    assert G.find_cells(ly, [], macros) == macros                         # LEF order; a missing one is kept
    with pytest.raises(BadInput, match="LIB_WRAP"):
        G.find_cells(ly, ["LIB_WRAP"])                                    # a wrapper is not a cell


def test_one_row_composite_is_a_cell(tmp_path):
    """A cell that places others inside its own one-row outline (hd's macro_sparecell) is a cell; the cells it
    places stay cells too."""
    src = tmp_path / "lib"
    gds, _ = hdlib.make_lib(src, [hdlib.P + "inv_1"])
    ly = db.Layout()
    ly.read(str(gds))
    inv = ly.cell(hdlib.P + "inv_1")
    spare = ly.create_cell("spare")
    spare.insert(db.CellInstArray(inv.cell_index(), db.Trans(0, 0)))
    spare.insert(db.CellInstArray(inv.cell_index(), db.Trans(1380, 0)))
    spare.shapes(ly.layer(236, 0)).insert(db.Box(0, 0, 2760, 2720))
    out = tmp_path / "spare.gds"
    ly.write(str(out))
    assert sorted(G.library_cells(G.load_gds(out))) == sorted([hdlib.P + "inv_1", "spare"])


@pytest.mark.parametrize("dx, dy, um", [(120, 160, 0.2), (105, 170, 0.1998), (0, 170, 0.17)])
def test_edge_pair_distance_corner_to_corner(dx, dy, um):
    """Space markers between two squares placed (dx, dy) nm apart corner to corner (or side by side) give the
    Euclidean distance; KLayout's own EdgePair.distance() says 0 for some of these markers."""
    r = db.Region()
    r.insert(db.Box(0, 0, 500, 500))
    r.insert(db.Box(500 + dx, 500 + dy, 1000 + dx, 1000 + dy))
    eps = list(r.space_check(250, False, db.Metrics.Euclidian).each())
    assert eps
    for ep in eps:
        assert G.edge_pair_distance(ep) == pytest.approx(um * 1000, abs=0.5)


def test_show_path_names_kit_roots(tmp_path, monkeypatch):
    """Report paths under $PDK_ROOT or $FLOW_HOME are written with the variable, never absolute."""
    (tmp_path / "pdk" / "x").mkdir(parents=True)
    (tmp_path / "flow" / "platforms").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    assert G.show_path(tmp_path / "pdk" / "x" / "a.gds") == "$PDK_ROOT/x/a.gds"
    assert G.show_path(tmp_path / "flow" / "platforms" / "tapcell.tcl") == "$FLOW_HOME/platforms/tapcell.tcl"
