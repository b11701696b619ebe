"""Issue 5: Liberty from our own ngspice runs (pollen-audit characterize)."""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pollen_audit import characterize as CH, library, liberty, magic, stick

REPO = library.REPO
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
JOBS = int(os.environ.get("JOBS") or os.cpu_count() or 2)    # make passes JOBS; at most that many ngspice at once


def extract(cells, root: Path) -> dict:
    """Stick -> Magic -> R+C extraction of ``cells`` under ``root``: {cell name: netlist}."""
    out = {}
    for c in cells:
        stick.convert(c.stick, root / "mag")
        out[c.name] = magic.extract_pex(root / "mag", c.name, root / "pex" / f"{c.name}.spice")
    return out


def committed_cells() -> list:
    lib = liberty.read(CH.lib_path(TT))
    names = {g.name for g in lib.find("cell")}
    return [c for c in library.cells() if c.name in names]


# ----------------------------------------------------------------------------- no simulation

def test_liberty_numbers_are_stable_text():
    assert liberty.fmt(0.0230506) == "0.02305"
    assert liberty.fmt(-0.0) == "0" and liberty.fmt(1e-15) == "0"
    assert liberty.fmt(1.23456789) == "1.235"
    assert liberty.fmt(1234567.0) == "1235000"


def test_liberty_round_trip_and_lookup(tmp_path):
    idx1, idx2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
    vals = [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]
    cell = {"name": "x__inv", "area": 1.0, "leakage": [{"when": "A", "value": 1.0}, {"when": "!A", "value": 3.0}],
            "cell_leakage": 2.0,
            "pins": [{"name": "A", "direction": "input", "capacitance": 0.002, "rise_capacitance": 0.002,
                      "fall_capacitance": 0.002},
                     {"name": "Y", "direction": "output", "function": "(!A)", "max_capacitance": 0.1}],
            "timing": [{"pin": "Y", "related": "A", "sense": "negative_unate", "type": "combinational",
                        **{k: {"index_1": idx1, "index_2": idx2, "values": vals}
                           for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}],
            "power": []}
    p = tmp_path / "x.lib"
    liberty.write(p, "x", TT, 1.8, 25, [cell])
    lib = liberty.read(p)
    t = liberty.table(lib, "x__inv", "Y", "A", "cell_rise")
    assert t["values"] == vals and t["index_2"] == idx2
    assert liberty.lookup(t, 0.055, 0.0055) == pytest.approx(3.0)
    assert lib.attrs["default_operating_conditions"] == TT


def test_bisection_finds_the_boundary():
    calls = []

    def passes(t):
        calls.append(t)
        return t >= 0.1234
    v = CH.bisect(passes, 2.0, -1.0, tol=0.001)
    assert 0.1234 <= v <= 0.1234 + 0.001
    assert len(calls) < 20
    with pytest.raises(CH.SimError):
        CH.bisect(lambda t: True, 2.0, -1.0)


@pytest.mark.parametrize("guess", [0.12, 0.2, -0.9, 1.9, 0.5])
def test_bisection_from_a_guess_keeps_the_tolerance(guess):
    """Warm start (the neighbouring grid point's value): same interval width, any guess, fewer runs
    when the guess is close; both orders of the bounds."""
    calls = []

    def passes(t):
        calls.append(t)
        return t >= 0.1234
    v = CH.bisect(passes, 2.0, -1.0, tol=0.002, guess=guess)
    assert 0.1234 <= v <= 0.1234 + 0.002
    if abs(guess - 0.1234) < CH.GUESS_SPAN:
        assert len(calls) <= 8
    v = CH.bisect(lambda t: t <= 0.3, 0.0, 3.0, tol=0.002, guess=guess)      # pass side below
    assert 0.3 - 0.002 <= v <= 0.3
    with pytest.raises(CH.SimError):
        CH.bisect(lambda t: False, 2.0, -1.0, guess=guess)
    with pytest.raises(CH.SimError):
        CH.bisect(lambda t: True, 2.0, -1.0, guess=guess)


def test_arcs_from_truth_tables():
    inv = {(0,): (1,), (1,): (0,)}
    a = CH.logic_arcs(["A"], ["Y"], inv)
    assert [(x.related, x.pin, x.sense, x.rel_rise_out) for x in a] == [("A", "Y", "negative_unate", "fall")]
    assert CH.logic_function(["A"], ["Y"], inv, 0) == "(!A)"
    nand = {(a, b): (1 - (a & b),) for a in (0, 1) for b in (0, 1)}
    arcs = CH.logic_arcs(["A", "B"], ["Y"], nand)
    assert [(x.related, x.side) for x in arcs] == [("A", {"B": 1}), ("B", {"A": 1})]
    xor = {(a, b): (a ^ b,) for a in (0, 1) for b in (0, 1)}
    assert {x.sense for x in CH.logic_arcs(["A", "B"], ["Y"], xor)} == {"non_unate"}


def test_opensta_reads_every_liberty_and_times_every_cell():
    """sta -no_init -no_splash -exit tests/cases/sta_all.tcl (from the repository root)."""
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "tests/cases/sta_all.tcl"], cwd=REPO,
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert out.count("slack (MET)") >= 4 and "VIOLATED" not in out, out
    kinds = {c.kind for c in committed_cells()}
    if "seq" in kinds:        # the flops' setup checks are timed (a capture flop ends a path)
        assert "library setup time" in out, out
    netlist = (REPO / "tests/cases/sta_all.v").read_text()
    for c in committed_cells():
        assert c.name in netlist, f"{c.name} is not in the STA netlist"
    for cn in (TT, SS):
        assert CH.lib_path(cn).exists()


def test_committed_liberty_has_every_table():
    for cn in (TT, SS):
        lib = liberty.read(CH.lib_path(cn))
        for g in lib.find("cell"):
            for p in g.find("pin"):
                if p.attrs.get("direction") == "input":
                    assert float(p.attrs["capacitance"]) > 0, (g.name, p.name)
                for t in p.find("timing"):
                    ttype = t.attrs.get("timing_type")
                    kinds = {x.kind for x in t.groups}
                    if ttype in ("combinational", "rising_edge"):
                        need = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
                    elif ttype == "combinational_rise":          # domino data / SLEEP arcs
                        need = {"cell_rise", "rise_transition"}
                    elif ttype in ("clear", "preset"):
                        need = {"cell_fall", "fall_transition"} if ttype == "clear" else {"cell_rise", "rise_transition"}
                    elif ttype in ("setup_rising", "hold_rising"):
                        need = {"rise_constraint", "fall_constraint"}
                    elif ttype in ("recovery_rising", "removal_rising"):
                        need = {"rise_constraint"}
                    elif ttype == "min_pulse_width":
                        assert kinds and kinds <= {"rise_constraint", "fall_constraint"}, (g.name, p.name)
                        continue
                    else:
                        pytest.fail(f"{g.name} {p.name}: unexpected timing_type {ttype}")
                    assert kinds >= need, (g.name, p.name, ttype, kinds)
                    for x in t.groups:
                        v = liberty.numbers(x.attrs["values"])
                        n = 3 if x.kind.endswith("constraint") else 7
                        assert len(v) == n and all(len(r) == n for r in v), (g.name, p.name, ttype, x.kind)
                        assert all(math.isfinite(y) for r in v for y in r)
                        if x.kind.startswith("cell_") or x.kind.endswith("transition"):
                            assert all(y > 0 for r in v for y in r), (g.name, p.name, ttype, x.kind)
            if g.find("pin") and any(p.find("timing") for p in g.find("pin")):
                assert len(g.find("leakage_power")) >= 2 and all("when" in l.attrs for l in g.find("leakage_power"))


# ----------------------------------------------------------------------------- simulation

@pytest.fixture(scope="module")
def inv_netlist(tmp_path_factory):
    c = library.cells(["inv_1"])[0]
    return c, extract([c], tmp_path_factory.mktemp("pex"))


def test_resim_catches_a_halved_delay(tmp_path, inv_netlist):
    """CI check: the first arc of a cell re-simulated over its grid lands within 10 % of every table
    value; a copy with one delay halved is caught (and only that value)."""
    c, nets = inv_netlist
    src = CH.lib_path(TT)
    bad = tmp_path / src.name
    text = src.read_text()
    start = text.index(f'cell ("{c.name}")')
    k = text.index("cell_rise (", start)
    vals = text.index("values(", k)
    row = text.index('"', vals) + 1
    first = text[row:text.index(",", row)]
    halved = liberty.fmt(float(first) / 2)
    bad.write_text(text[:row] + halved + text[row + len(first):])
    rows = CH.check_lib(bad, [c], JOBS, build=tmp_path / "b", netlists=nets)
    failed = [(r[2], r[3], r[4]) for r in rows if not r[7]]
    assert failed == [("cell_rise", 0, 0)], rows
    assert len(rows) == 4 * 49
    good = [r for r in rows if (r[2], r[3], r[4]) != ("cell_rise", 0, 0)]
    assert all(r[7] for r in good)


CI_REGEN = ["inv_1", "inv_4", "buf_4", "tiehilo_1", "decap_4", "fill_1", "welltap"]


def regenerate_and_diff(cells: list, tmp_path: Path) -> Path:
    """Rebuild ``cells`` from source (stick -> Magic -> R+C extraction), simulate them at both corners
    without cache and compare each cell group's text with the committed Liberty files; returns the
    folder of the regenerated files."""
    import difflib
    nets = extract([c for c in cells if c.kind not in ("fill", "tap")], tmp_path)
    res = CH.characterize(cells, [TT, SS], JOBS, force=True, build=tmp_path / "char", netlists=nets)
    errs = {k: v for k, v in res.items() if isinstance(v, Exception)}
    assert not errs, errs
    out = tmp_path / "lib"
    CH.write_libs(res, [TT, SS], out)
    for cn in (TT, SS):
        a, b = CH.lib_path(cn).read_text(), CH.lib_path(cn, out).read_text()
        for c in cells:
            old, new = liberty.cell_text(a, c.name), liberty.cell_text(b, c.name)
            assert old is not None, f"{c.name} missing from the committed {cn} Liberty"
            if old != new:
                diff = "".join(list(difflib.unified_diff(old.splitlines(True), (new or "").splitlines(True)))[:40])
                pytest.fail(f"{cn} {c.name}: committed Liberty differs from the regenerated one:\n{diff}")
    return out


def test_committed_liberty_equals_regenerated_support_cells(tmp_path):
    """The CI slice of the regeneration diff: the support cells (the whole library is the slow test)."""
    regenerate_and_diff(library.cells(CI_REGEN), tmp_path)


@pytest.mark.slow
def test_committed_liberty_equals_regenerated(tmp_path):
    """Every cell of the library at both corners (clean build, no cache); the whole files equal."""
    cells = library.cells()
    out = regenerate_and_diff(cells, tmp_path)
    for cn in (TT, SS):             # the whole text, header included
        assert CH.lib_path(cn).read_text() == CH.lib_path(cn, out).read_text(), cn


@pytest.mark.slow
def test_flop_machinery_on_kit_dfrtp(tmp_path):
    """Stand-in for our flops: the kit's dfrtp_1 netlist (copied at test time), one grid point.
    Every flop table is produced and lands in a sane range next to the kit's own Liberty."""
    kit_sp = library.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = kit_sp.read_text()
    m = re.search(r"^\.subckt sky130_fd_sc_hd__dfrtp_1 .*?^\.ends", text, re.S | re.M)
    net = tmp_path / "dfrtp_1.spice"
    net.write_text(m.group(0).replace("sky130_fd_sc_hd__dfrtp_1", "pollen_sc__dfrtp_1") + "\n")
    cdir = tmp_path / "cells" / "dfrtp_1"
    cdir.mkdir(parents=True)
    (cdir / "dfrtp_1.v").write_text(
        "module pollen_sc__dfrtp_1 (input CLK, input D, input RESET_B, output reg Q);\n"
        "  always @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 1'b0; else Q <= D;\nendmodule\n")
    (cdir / "cell.toml").write_text('kind = "seq"\nkit = "sky130_fd_sc_hd__dfrtp_1"\n')
    (cdir / "dfrtp_1.stick").write_text("sites 20\n")
    c = library.CellSource(cdir)
    old = CH.CONSTRAINT_SLEWS
    CH.CONSTRAINT_SLEWS = [0.05]
    try:
        res = CH.characterize([c], [TT], JOBS, force=True, build=tmp_path / "char",
                              netlists={c.name: net}, slews=[0.05], loads=[0.005])
    finally:
        CH.CONSTRAINT_SLEWS = old
    d = res[(TT, c.name)]
    if isinstance(d, Exception):
        raise d
    by = {(t["pin"], t["related"], t["type"]): t for t in d["timing"]}
    kit = CH.kit_cell("sky130_fd_sc_hd__dfrtp_1")
    ktab = liberty.Group("lib", "", groups=[kit])

    def kitval(pin, rel, ttype, name):
        t = liberty.table(ktab, "sky130_fd_sc_hd__dfrtp_1", pin, rel, name, ttype)
        return liberty.lookup(t, 0.05, 0.005 if "index_2" in t and ttype == "rising_edge" else 0.05) \
            if "index_2" in t else liberty.lookup(t, 0.05)
    ck = by[("Q", "CLK", "rising_edge")]
    for name in ("cell_rise", "cell_fall"):
        ours, theirs = ck[name]["values"][0][0], kitval("Q", "CLK", "rising_edge", name)
        assert 0.3 < ours / theirs < 3, (name, ours, theirs)
    su = by[("D", "CLK", "setup_rising")]["rise_constraint"]["values"][0][0]
    ho = by[("D", "CLK", "hold_rising")]["rise_constraint"]["values"][0][0]
    assert 0 < su < 0.5 and -0.5 < ho < 0.2
    # the sampling window (setup + hold) is not negative beyond the two bisection tolerances
    assert su + ho > -2 * CH.BISECT_TOL
    rec = by[("RESET_B", "CLK", "recovery_rising")]["rise_constraint"]["values"][0][0]
    rem = by[("RESET_B", "CLK", "removal_rising")]["rise_constraint"]["values"][0][0]
    assert rec + rem > 0
    mpw = by[("CLK", "CLK", "min_pulse_width")]
    assert 0 < mpw["rise_constraint"]["values"][0] < 1 and 0 < mpw["fall_constraint"]["values"][0] < 1
    assert by[("Q", "RESET_B", "clear")]["cell_fall"]["values"][0][0] > 0
    assert len(d["leakage"]) >= 8 and all("&" in l["when"] for l in d["leakage"])
    # and it writes a Liberty that OpenSTA reads without warnings
    out = tmp_path / "lib"
    CH.write_libs(res, [TT], out)
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {CH.lib_path(TT, out)}\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    assert not re.search(r"warning|error", r.stdout + r.stderr, re.I), r.stdout + r.stderr
