"""The in-cell router (pollen_audit.flow.cellroute): poly contacts off the cell's middle (gate columns cut
between the rows, issue 15), contact columns that take their strip's range, the column check, and the
routing of an existing skeleton, which must not change."""
from __future__ import annotations

from pathlib import Path

import pytest

from pollen_audit.flow import cellroute as C
from pollen_audit.flow import stick

CASES = Path(__file__).parent / "cases" / "cellroute"


def test_poly_contact_levels():
    assert C.pcont_levels(1.48) == (2, 3)          # the middle, as every skeleton before issue 15
    assert C.pcont_levels(1.11) == (1, 2)          # n half of a cut gate column
    assert C.pcont_levels(1.85) == (3, 4)          # p half
    with pytest.raises(ValueError, match="midway between two met1 tracks"):
        C.pcont_levels(1.30)


SPLIT = """cell pollen_sc__t
sites 6
diff n 0.335 1.585 0.30 0.72
diff p 0.335 1.585 2.61 3.03
poly 0.720,0.17 0.720,1.11
pcont 0.720 1.11 net=A
poly 0.720,1.85 0.720,3.16
pcont 0.720 1.85 net=B
poly 1.200,0.17 1.200,3.16
pcont 1.200 1.48 net=B
conts n 0.480 net=VGND
conts p 0.480 net=VPWR
conts n 0.960 net=Y
conts p 0.960 net=Y
conts n 1.440 net=VGND
conts p 1.440 net=VPWR
col 0.240
col 1.680
col 1.920
col 2.160
col 2.400
pin A 0.635 0.945 0.805 1.275 dir=input
pin B 1.115 1.315 1.285 1.645 dir=input
pin Y 0.875 0.26 1.045 0.64 dir=output
"""


def test_split_gate_column_terminals():
    cols, terms, rails, width, novia, pins, covered = C.parse_terminals(SPLIT)
    c = cols.index(0.72)
    assert terms["A"] == [[(c, 1, C.LI), (c, 2, C.LI)]]
    assert [(c, 3, C.LI), (c, 4, C.LI)] in terms["B"]
    # a contact column without a range fills its strip less licon.5a, as the stick converter does
    assert C._cont_range(["n", "0.960"], [("n", 0.335, 1.585, 0.30, 0.72)]) == pytest.approx((0.34, 0.68))
    assert C._cont_range(["n", "0.960", "0.34", "0.51"], []) == pytest.approx((0.34, 0.51))


def test_split_gate_column_routes_and_converts(tmp_path):
    skel = tmp_path / "t.skel"
    skel.write_text(SPLIT)
    out = tmp_path / "t.stick"
    info = C.route_file(skel, out, seeds=2)
    assert all(n >= C.MIN_ACCESS for n in info["access"].values()), info
    cell = stick.parse(out)
    text = stick.to_mag(cell)
    for layer in ("polycont", "nfet", "pfet"):
        assert f"<< {layer} >>" in text


def test_two_nets_on_one_track_of_a_column_are_refused():
    bad = SPLIT.replace("pcont 0.720 1.85 net=B", "pcont 0.720 1.48 net=B")
    with pytest.raises(ValueError, match="shares a track"):
        C.parse_terminals(bad)


def test_a_missing_column_is_an_error():
    bad = SPLIT.replace("col 1.920\n", "")
    with pytest.raises(ValueError, match="no column between x=1.68 and x=2.16"):
        C.parse_terminals(bad)


def test_an_existing_skeleton_routes_as_before(tmp_path):
    """Backward compatibility: the dffr_1 skeleton of before issue 15 routes to the stick it was committed with."""
    out = tmp_path / "legacy.stick"
    C.route_file(CASES / "legacy_dffr_1.skel", out)
    assert out.read_text() == (CASES / "legacy_dffr_1.stick").read_text()
