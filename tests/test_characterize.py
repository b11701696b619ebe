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

from pollen_audit.flow import characterize as CH, library, stick
from pollen_audit.formats import liberty
from pollen_audit.tools import magic

REPO = library.REPO
TT, SS, FF = "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"
ALL = (TT, SS, FF)             # the committed Liberty corners, named as the kit names them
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

def test_extraction_text_does_not_depend_on_magics_element_order(tmp_path):
    """Two extractions of one layout list the same coupling capacitors in another order (seen on dao22_1_lvt:
    the regenerated ff Liberty differed by 30 % at one slow-ramp point); canonical order makes them equal, keeps
    every element and changes nothing else."""
    from pollen_audit.tools import magic
    head = ".subckt x A B VGND\nX0 A B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    paras = ["C0 A VGND 0.1f", "C1 A B 0.02f", "R0 A A.t0 10.5", "C2 B VGND 0", "R1 B B.t0 3.2"]
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(head + "\n".join(paras) + "\n.ends\n")
    shuffled = [paras[i] for i in (3, 4, 1, 0, 2)]
    b.write_text(head + "\n".join(f"{l.split()[0][0]}{9 - i} {l.split(None, 1)[1]}" for i, l in enumerate(shuffled))
                 + "\n.ends\n")
    assert a.read_text() != b.read_text()
    magic.canonical_parasitics(a)
    magic.canonical_parasitics(b)
    assert a.read_text() == b.read_text()
    text = a.read_text()
    assert text.startswith(head) and text.rstrip().endswith(".ends")
    assert sorted(l.split(None, 1)[1] for l in text.splitlines() if l[:1] in "CR") == \
        sorted(l.split(None, 1)[1] for l in paras)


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


@pytest.mark.parametrize("guess", [None, 0.15, 1.5])
def test_bisection_result_is_stable_against_simulation_noise(guess):
    """Two runs whose margins differ in the last digits (a re-extracted netlist) return the same value,
    on the tolerance grid: before VERSION 6 the interpolated probes fell anywhere and dffs_1's regenerated
    setup differed from the committed one by 1 fs (0.009761 / 0.009762 ns)."""
    bound = 0.1234

    def run(noise):
        def smooth(t):
            m = 0.02 * (math.exp(3 * (t - bound)) - 1) + noise
            return m >= 0, m
        return CH.bisect(smooth, 2.0, -1.0, tol=0.002, guess=guess)
    a, b = run(0.0), run(3e-9)
    assert a == b
    assert abs(a / 0.002 - round(a / 0.002)) < 1e-9
    assert bound <= a <= bound + 0.002


def test_bisection_with_margins_keeps_the_tolerance_in_fewer_runs():
    """A test that returns (passes, margin) (the flops' clock-to-output pushout): the same guarantee
    (passing side of an interval <= tol around the boundary) in at most half the runs of the plain
    bisection; a margin that lies (not smooth, None on one side) still ends within the tolerance."""
    bound = 0.1234

    def smooth(t):
        calls.append(t)
        m = 0.02 * (math.exp(3 * (t - bound)) - 1)          # pushout-like: steep on one side
        return m >= 0, m
    plain = []
    CH.bisect(lambda t: plain.append(t) or t >= bound, 2.0, -1.0, tol=0.002, guess=0.15)
    for guess in (0.15, None, 1.5):
        calls = []
        v = CH.bisect(smooth, 2.0, -1.0, tol=0.002, guess=guess)
        assert bound <= v <= bound + 0.002, (guess, v)
        if guess == 0.15:
            assert len(calls) <= len(plain) / 2 + 1, (calls, plain)

    def liar(t):                        # margin says "far" everywhere, or nothing on the fail side
        return (t >= bound, 5.0 if t >= bound else None)
    v = CH.bisect(liar, 2.0, -1.0, tol=0.002, guess=0.5)
    assert bound <= v <= bound + 0.002

    def wrong_scale(t):                 # a margin with a kink: interpolation overshoots, halving rescues
        return t >= bound, (t - bound) * (100.0 if t >= bound else 0.01)
    v = CH.bisect(wrong_scale, 2.0, -1.0, tol=0.002, guess=None)
    assert bound <= v <= bound + 0.002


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
    for cn in ALL:
        assert CH.lib_path(cn).exists()
        assert f"read_liberty -corner {cn.split('_')[0]} {CH.lib_path(cn).relative_to(REPO)}" in \
            (REPO / "tests/cases/sta_all.tcl").read_text(), cn


def test_committed_liberty_has_every_table():
    assert sorted(CH.CORNERS) == sorted(ALL)
    for cn in ALL:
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
                        if x.kind.endswith("transition"):
                            assert all(y > 0 for r in v for y in r), (g.name, p.name, ttype, x.kind)
                        elif x.kind.startswith("cell_"):
                            # a 50 %-50 % delay (index_1: input slew) may be negative only where the input ramp is slower than the
                            # output edge (the output crosses half VDD before the input does: the kit's ff and
                            # hd tables have such points too); elsewhere it is positive
                            tr = t.find(x.kind.replace("cell_", "") + "_transition")[0]
                            trv = liberty.numbers(tr.attrs["values"])
                            slews = liberty.numbers(x.attrs["index_1"])
                            bad = [(i, j, y) for i, r in enumerate(v) for j, y in enumerate(r)
                                   if y <= 0 and not slews[i] > trv[i][j]]
                            assert not bad, (g.name, p.name, ttype, x.kind, bad[:3])
            if g.find("pin") and any(p.find("timing") for p in g.find("pin")):
                assert len(g.find("leakage_power")) >= 2 and all("when" in l.attrs for l in g.find("leakage_power"))


# ----------------------------------------------------------------------------- simulation

@pytest.fixture(scope="module")
def inv_netlist(tmp_path_factory):
    c = library.cells(["inv_1"])[0]
    return c, extract([c], tmp_path_factory.mktemp("pex"))


def test_resim_catches_a_halved_delay(tmp_path, inv_netlist):
    """CI check: inv_1's arc re-simulated at the table corners, edges and an interior point lands
    within 10 % of the file's values; a copy with one delay halved is caught (and only that value)."""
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
    assert len(rows) == 4 * 9           # inv_1 has one arc: 4 tables at 3 x 3 points
    assert {(r[3], r[4]) for r in rows} == {(i, j) for i in (0, 2, 6) for j in (0, 4, 6)}
    good = [r for r in rows if (r[2], r[3], r[4]) != ("cell_rise", 0, 0)]
    assert all(r[7] for r in good)


# ----------------------------------------------------------------------------- leakage (issue 15)

def _leakage(c, net: Path, corner: str, pins: list, outs: list, states: list, rundir: Path) -> list:
    s = CH.Session(net, c.name, CH.CORNERS[corner], pins, outs, rundir)
    try:
        return [x["value"] for x in CH.leakage_states(s, pins, states)]
    finally:
        s.close()


def _nfet_width(text: str, subckt: str) -> float:
    """Total nfet_01v8 width (um) of ``subckt`` in a SPICE text (ours in um, the kit's 'w=650000u')."""
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.S | re.M).group(0)
    ws = [float(m) for m in re.findall(r"nfet_01v8 .*?\bw=([\d.e+-]+)", body)]
    return sum(w / 1e6 if w > 1000 else w for w in ws)


def floor_problems(tmp_path: Path, nets: dict) -> list:
    """tiehilo_1 and decap_4 (no leakage path in the models) must report a positive leakage no larger than the
    measurement's floor at every corner: what is wrong, or []."""
    out = []
    for c, outs in ((library.cells(["tiehilo_1"])[0], ["HI", "LO"]), (library.cells(["decap_4"])[0], [])):
        for cn in ALL:
            floor = CH.LEAK_FLOOR_A * CH.CORNERS[cn].vdd * 1e9
            for v in _leakage(c, nets[c.name], cn, [], outs, [()], tmp_path / c.key / cn):
                if not 0 < v <= 1.01 * floor:
                    out.append(f"{c.key} {cn}: {v:.3g} nW (floor {floor:.3g} nW)")
    return out


def off_state_problems(tmp_path: Path, nets: dict) -> list:
    """inv_1 with A low (one off nfet) must leak within 2x of the kit's hd inv_1 in that state, scaled by the nfet
    width (tt): what is wrong, or []."""
    inv = library.cells(["inv_1"])[0]
    (ours,) = _leakage(inv, nets[inv.name], TT, ["A"], ["Y"], [(0,)], tmp_path / "inv_1")
    kit = CH.kit_cell("sky130_fd_sc_hd__inv_1")
    theirs = next(float(g.attrs["value"]) for g in kit.find("leakage_power") if g.attrs.get("when") in ('"!A"', "!A"))
    kit_sp = (library.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    scale = _nfet_width(nets[inv.name].read_text(), inv.name) / _nfet_width(kit_sp, "sky130_fd_sc_hd__inv_1")
    r = ours / (theirs * scale)
    return [] if 0.5 <= r <= 2.0 else \
        [f"inv_1 !A tt: {ours:.3g} nW, {r:.2f}x the kit's hd inv_1 ({theirs:.3g} nW) x {scale:.2f}"]


def test_leakage_positive_and_free_of_gmin(tmp_path, monkeypatch):
    """The tie cell and the decap (every junction at zero bias, no gate current in the models: the op leaves only
    +-4e-16 A of residue, either sign) report the floor, never 0 or negative; inv_1's off nfet leaks what the kit's
    does. Damaged measurements fail: ngspice's default gmin left in the op (1e-12 S across the off nfet's drain
    junction: +1.8 pA, about 15x), and a supply current taken with the wrong sign (a SimError)."""
    cells = library.cells(["tiehilo_1", "decap_4", "inv_1"])
    nets = extract(cells, tmp_path / "x")
    assert floor_problems(tmp_path / "floor", nets) == []
    assert off_state_problems(tmp_path / "clean", nets) == []
    monkeypatch.setattr(CH, "LEAK_GMIN", CH.GMIN_DEFAULT)
    bad = off_state_problems(tmp_path / "gmin", nets)
    assert len(bad) == 1 and bad[0].startswith("inv_1 !A tt:"), bad
    monkeypatch.undo()
    i_delivered = -0.28e-9                   # inv_1 with A high draws about 0.28 nA: ngspice's i(VPWR) < 0
    assert CH.leak_nw(i_delivered, 1.8, "A") == pytest.approx(0.28e-9 * 1.8 * 1e9)
    with pytest.raises(CH.SimError, match="flows into the supply"):
        CH.leak_nw(-i_delivered, 1.8, "A")


# ----------------------------------------------------------------------------- hang guard

FAKE_NGSPICE = """#!/bin/sh
# a stand-in for ngspice: prints its version for the cache key, then {what}
if [ "$1" = "-v" ]; then echo '** ngspice-45 : fake for the hang-guard test'; exit 0; fi
{body}
"""


@pytest.mark.parametrize("what, body, guard", [
    ("sleeps (the wall-clock guard)", "exec sleep 300", "hung: no result within 1 s wall"),
    ("spins on the CPU (the RLIMIT_CPU guard)", "while :; do :; done", "killed by the CPU guard (1 CPU s"),
])
def test_hung_ngspice_is_stopped_and_names_the_unit(tmp_path, monkeypatch, inv_netlist, what, body, guard):
    """A fake ngspice (the NGSPICE name) that never answers: the session's guard fires within seconds,
    the cell-corner is an error naming cell, corner and arc, and the fake's process is gone."""
    import time
    c, nets = inv_netlist
    fake = tmp_path / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(what=what, body=body))
    fake.chmod(0o755)
    monkeypatch.setattr(CH, "NGSPICE", str(fake))
    monkeypatch.setattr(CH, "RUN_TIMEOUT_S", 1 if "sleep" in body else 60)
    monkeypatch.setattr(CH, "SESSION_CPU_S", 1)
    t0 = time.monotonic()
    res = CH.characterize([c], [TT], 1, force=True, build=tmp_path / "char", netlists=nets)
    dt = time.monotonic() - t0
    err = res[(TT, c.name)]
    assert isinstance(err, CH.SimError), err
    assert str(err).startswith(f"{c.name} {TT} A->Y: ngspice "), err
    assert guard in str(err), err
    assert dt < 30, dt
    r = subprocess.run(["pgrep", "-f", str(fake)], capture_output=True, text=True)
    assert r.stdout.strip() == "", r.stdout


# ----------------------------------------------------------------------------- --resim cannot be fooled

RESIM_CELLS = ["inv_1", "inv_4", "dand2_1"]


@pytest.fixture(scope="module")
def resim_nets(tmp_path_factory):
    cells = library.cells(RESIM_CELLS)
    return cells, extract(cells, tmp_path_factory.mktemp("pex_resim"))


def _resim_cli(monkeypatch, nets: dict, lib: Path, out: Path, cells: list) -> tuple:
    """`pollen-audit characterize --resim lib --cells ...` on this test's extractions: (rc, findings)."""
    from pollen_audit import cli
    monkeypatch.setattr(CH, "netlist_of", lambda c: nets[c.name])
    rc = cli.main(["characterize", "--resim", str(lib), "--cells", *cells, "--jobs", str(min(JOBS, 3)),
                   "--out", str(out)])
    js = out / "characterize.json"
    return rc, (json.loads(js.read_text())["findings"] if js.exists() else None)


def _cell_span(text: str, name: str) -> tuple:
    body = liberty.cell_text(text, name)
    start = text.index(body)
    return start, start + len(body)


def test_liberty_parse_errors_name_file_and_line(tmp_path):
    text = CH.lib_path(TT).read_text()
    lines = text.split("\n")
    liberty.parse(text, "ok.lib")                                  # the clean file parses
    k = next(i for i, l in enumerate(lines) if l == "            }" and i > 400)   # a timing group's end
    with pytest.raises(liberty.LibertyError, match=r"^x\.lib:\d+: unbalanced braces"):
        liberty.parse("\n".join(lines[:k] + lines[k + 1:]), "x.lib")
    with pytest.raises(liberty.LibertyError, match=r"^x\.lib:300: unbalanced braces: the file ends inside"):
        liberty.parse("\n".join(lines[:300]), "x.lib")              # truncated after a whole line
    with pytest.raises(liberty.LibertyError, match=r"^x\.lib:\d+: unterminated string"):
        liberty.parse(text[:text.index("values(", 20000) + 12], "x.lib")     # truncated inside a string
    with pytest.raises(liberty.LibertyError, match=r"^x\.lib:4: '}' without an open group"):
        liberty.parse("library (x) {\n  a : 1;\n}\n}\n", "x.lib")
    with pytest.raises(liberty.LibertyError, match=r"^x\.lib:2: cell \(\.\.\.: '\{' before the closing '\)'"):
        liberty.parse('library (x) {\n  cell ("a" {\n  }\n}\n', "x.lib")
    with pytest.raises(liberty.LibertyError, match=r"^x\.lib:2: expected ':' or '\(' after 'area'"):
        liberty.parse("library (x) {\n  area 1.0;\n}\n", "x.lib")
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n")
    with pytest.raises(liberty.LibertyError, match=rf"^{re.escape(str(bad))}:1: "):
        liberty.read(bad)


def test_resim_cell_deleted_or_extra(tmp_path, monkeypatch, resim_nets):
    """A cell group deleted from a copy of the committed Liberty: exit 1, characterize.resim.cell_missing
    for it and nothing else; a cell group of no library cell: characterize.resim.cell_extra."""
    cells, nets = resim_nets
    text = CH.lib_path(TT).read_text()
    s, e = _cell_span(text, "pollen_sc__inv_4")
    bad = tmp_path / "deleted" / CH.lib_path(TT).name
    bad.parent.mkdir()
    bad.write_text(text[:s] + text[e:])
    rc, f = _resim_cli(monkeypatch, nets, bad, tmp_path / "r1", ["inv_1", "inv_4"])
    assert rc == 1
    assert [(x["cell"], x["rule"]) for x in f] == [("pollen_sc__inv_4", "characterize.resim.cell_missing")], f
    s, e = _cell_span(text, "pollen_sc__inv_1")
    extra = text[s:e].replace("pollen_sc__inv_1", "pollen_sc__inv_9")
    bad = tmp_path / "extra" / CH.lib_path(TT).name
    bad.parent.mkdir()
    bad.write_text(text[:e] + extra + text[e:])
    rc, f = _resim_cli(monkeypatch, nets, bad, tmp_path / "r2", ["inv_1"])
    assert rc == 1
    assert [(x["cell"], x["rule"]) for x in f] == [("pollen_sc__inv_9", "characterize.resim.cell_extra")], f


def test_resim_brace_removed_is_bad_input(tmp_path, monkeypatch, capsys, resim_nets):
    """A closing brace removed: exit 2, 'file:line:' on stderr, no report written."""
    cells, nets = resim_nets
    text = CH.lib_path(TT).read_text()
    s, e = _cell_span(text, "pollen_sc__inv_1")
    k = text.rindex("\n            }\n", s, e)            # the last timing group of inv_1 loses its '}'
    bad = tmp_path / CH.lib_path(TT).name
    bad.write_text(text[:k] + text[k + len("\n            }"):])
    out = tmp_path / "rep"
    rc, f = _resim_cli(monkeypatch, nets, bad, out, ["inv_1"])
    err = capsys.readouterr().err
    assert rc == 2 and f is None
    assert re.search(re.escape(str(bad)) + r":\d+: unbalanced braces", err), err
    assert not out.exists() or not any(out.iterdir())


def test_resim_interior_point_scaled(tmp_path, resim_nets):
    """One interior value (inv_1 cell_fall at slew index 2, load index 4) scaled by 1.3: exactly that point
    fails; the domino cell's two arcs (CLK->X, a data arc) are both compared and pass."""
    cells, nets = resim_nets
    src = CH.lib_path(TT)
    lib = liberty.read(src)
    tab = liberty.table(lib, "pollen_sc__inv_1", "Y", "A", "cell_fall")
    v = tab["values"][2][4]
    text = src.read_text()
    s, e = _cell_span(text, "pollen_sc__inv_1")
    k = text.index("cell_fall (", s)
    rows_at = text.index("values(", k)
    row2 = text.index('"', text.index("\n", text.index("\n", rows_at) + 1)) + 1   # the third row's string
    vals = text[row2:text.index('"', row2)].split(", ")
    assert float(vals[4]) == v
    vals[4] = liberty.fmt(v * 1.3)
    bad = tmp_path / src.name
    bad.write_text(text[:row2] + ", ".join(vals) + text[text.index('"', row2):])
    use = [c for c in cells if c.name in ("pollen_sc__inv_1", "pollen_sc__dand2_1")]
    rows = CH.check_lib(bad, use, min(JOBS, 3), build=tmp_path / "b", netlists=nets)
    failed = [(r[0], r[2], r[3], r[4]) for r in rows if not r[7]]
    assert failed == [("pollen_sc__inv_1", "cell_fall", 2, 4)], failed
    dom = {r[1] for r in rows if r[0] == "pollen_sc__dand2_1"}
    assert "CLK->X" in dom and any(a.endswith("->X") and a != "CLK->X" for a in dom), dom


def test_resim_clean_file_passes(tmp_path, monkeypatch, resim_nets):
    """The committed Liberty, re-simulated on this session's extractions: exit 0, no finding."""
    cells, nets = resim_nets
    rc, f = _resim_cli(monkeypatch, nets, CH.lib_path(TT), tmp_path / "r", RESIM_CELLS)
    assert rc == 0 and f == [], f


# ----------------------------------------------------------------------------- cache keys

def _fake_pdk(tmp_path: Path) -> Path:
    """A copy of $PDK_ROOT whose combined model folder is a real copy (the rest linked)."""
    real = library.pdk_root() / "sky130A"
    root = tmp_path / "pdk"
    (root / "sky130A" / "libs.tech").mkdir(parents=True)
    for d in real.iterdir():
        if d.name != "libs.tech":
            (root / "sky130A" / d.name).symlink_to(d)
    for d in (real / "libs.tech").iterdir():
        if d.name != "combined":
            (root / "sky130A" / "libs.tech" / d.name).symlink_to(d)
    shutil.copytree(real / "libs.tech" / "combined", root / "sky130A" / "libs.tech" / "combined", symlinks=True)
    return root


def test_cache_key_covers_models_tool_code_sources(tmp_path, monkeypatch):
    """build/char is reused only with the same kit models, ngspice version, code and cell sources: each
    change below alters its key part and the next run re-makes the cell instead of reusing it."""
    c = library.cells(["fill_1"])[0]                 # no simulation: the cache machinery only
    build = tmp_path / "char"

    def run():
        d = CH.characterize([c], [TT], 1, build=build)[(TT, c.name)]
        assert isinstance(d, dict), d
        return bool(d.get("_cached"))

    def parts():
        return CH.cache_key_parts(c, CH.netlist_of(c), CH.CORNERS[TT])
    assert run() is False and run() is True
    p0 = parts()
    # the kit's models: one file that the tt section pulls in (two includes deep) edited
    pdk = _fake_pdk(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert parts() == p0                             # the same bytes: the same key
    fet = pdk / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    fet.write_text(fet.read_text() + "* edited\n")
    p1 = parts()
    assert p1["models"] != p0["models"] and {k for k in p0 if p0[k] != p1[k]} == {"models"}
    assert run() is False and run() is True
    # a model file of another corner's section only: the tt key stays
    ss = pdk / "sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"
    ss.write_text(ss.read_text() + "* edited\n")
    assert parts() == p1
    # the ngspice version
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho '** ngspice-99 : a different build'\n")
    fake.chmod(0o755)
    monkeypatch.setattr(CH, "NGSPICE", str(fake))
    p2 = parts()
    assert p2["ngspice"] == "ngspice-99 : a different build" and {k for k in p1 if p1[k] != p2[k]} == {"ngspice"}
    assert run() is False and run() is True
    # the code: a copy of the package with one module that characterize imports edited
    pkg = tmp_path / "code" / "pollen_audit"
    shutil.copytree(CH.PKG, pkg, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(CH, "PKG", pkg)
    assert parts() == p2
    (pkg / "checks/unique.py").write_text((pkg / "checks/unique.py").read_text() + "\n# edited\n")   # not used by characterize
    assert parts() == p2
    (pkg / "flow/pexsim.py").write_text((pkg / "flow/pexsim.py").read_text() + "\n# edited\n")
    p3 = parts()
    assert {k for k in p2 if p2[k] != p3[k]} == {"code"}
    assert run() is False and run() is True
    # the cell's sources: a copy of its folder with cell.toml edited
    cdir = tmp_path / "cells" / c.key
    shutil.copytree(c.folder, cdir)
    c2 = library.CellSource(cdir)
    assert CH.cache_key_parts(c2, CH.netlist_of(c2), CH.CORNERS[TT]) == p3
    (cdir / "cell.toml").write_text((cdir / "cell.toml").read_text() + "# edited\n")
    assert CH.cache_key_parts(c2, CH.netlist_of(c2), CH.CORNERS[TT])["sources"] != p3["sources"]


def test_code_files_follow_imports():
    files = {f.name for f in CH.code_files([CH.PKG / "flow" / "characterize.py"])}
    assert {"characterize.py", "liberty.py", "pexsim.py", "domino_char.py", "margins.py", "vmodel.py"} <= files
    assert "unique.py" not in files and "views.py" not in files


CI_REGEN = ["inv_1", "inv_4", "buf_4", "tiehilo_1", "decap_4", "fill_1", "welltap"]


def regenerate_and_diff(cells: list, tmp_path: Path) -> Path:
    """Rebuild ``cells`` from source (stick -> Magic -> R+C extraction), simulate them at the three corners
    without cache and compare each cell group's text with the committed Liberty files; returns the
    folder of the regenerated files."""
    import difflib
    nets = extract([c for c in cells if c.kind not in ("fill", "tap")], tmp_path)
    res = CH.characterize(cells, list(ALL), JOBS, force=True, build=tmp_path / "char", netlists=nets)
    errs = {k: v for k, v in res.items() if isinstance(v, Exception)}
    assert not errs, errs
    out = tmp_path / "lib"
    CH.write_libs(res, list(ALL), out)
    for cn in ALL:
        a, b = CH.lib_path(cn).read_text(), CH.lib_path(cn, out).read_text()
        for c in cells:
            old, new = liberty.cell_text(a, c.name), liberty.cell_text(b, c.name)
            assert old is not None, f"{c.name} missing from the committed {cn} Liberty"
            if old != new:
                diff = "".join(list(difflib.unified_diff(old.splitlines(True), (new or "").splitlines(True)))[:40])
                pytest.fail(f"{cn} {c.name}: committed Liberty differs from the regenerated one:\n{diff}")
    return out


def test_committed_liberty_equals_regenerated_support_cells(tmp_path):
    """The CI slice of the regeneration diff: the support cells at the three corners (the whole library is
    the slow test)."""
    regenerate_and_diff(library.cells(CI_REGEN), tmp_path)


@pytest.mark.slow
def test_committed_liberty_equals_regenerated(tmp_path):
    """Every cell of the library at the three corners (clean build, no cache); the whole files equal."""
    cells = library.cells()
    out = regenerate_and_diff(cells, tmp_path)
    for cn in ALL:             # the whole text, header included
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
    ho = by[("D", "CLK", "hold_rising")]["fall_constraint"]["values"][0][0]    # D falls after loading a 1
    assert 0 < su < 0.5 and -0.5 < ho < 0.2
    # the sampling window of a 1 (setup of D rising + hold of D falling) is not negative beyond the two
    # bisection tolerances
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
