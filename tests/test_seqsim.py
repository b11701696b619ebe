"""Flip-flop function test and setup/hold bisection on netlists (pollen_audit.flow.seqsim).

The netlists under test are the Hdl21 schematics exported at test time through .venv-hdl21 (they
simulate the same devices as the layouts; the R+C extractions of all six flops' layouts are simulated by
`pollen-audit signoff`, which is slower), and the kit's
dfrtp_1 / dfstp_1 / dfbbp_1 SPICE netlists (copied at test time from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/) against models with the kit's pin names written here.
Damaged copies (two pins' nets swapped, an inner node cut) must fail the function check.

Several simulations run side by side (threads, one ngspice process per corner and group each).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from pollen_audit.flow import seqsim
from pollen_audit.flow.library import CellSource

ROOT = Path(__file__).resolve().parent.parent
VENV_PY = ROOT / ".venv-hdl21" / "bin" / "python"
PDK = Path(os.environ.get("PDK_ROOT", ""))
KIT_SPICE = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT = "sky130_fd_sc_hd__"
FLOPS = ["dffr_1", "dffr_2", "dffs_1", "dffs_2", "dffsr_1", "dffsr_2"]

need_iverilog = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                   reason="iverilog/vvp not on PATH")
need_ngspice = pytest.mark.skipif(not shutil.which("ngspice") or not KIT_SPICE.exists(),
                                  reason="ngspice or the kit's SPICE netlists not installed")

# Kit-named models. The kit's dfbbp is set-dominant (its udp_dff$NSR: "Asserting set (dominates
# reset)"), unlike our dffsr (reset-dominant).
KIT_MODELS = {
    "dfrtp_1": """module sky130_fd_sc_hd__dfrtp_1 (input CLK, input D, input RESET_B, output reg Q);
  always @(posedge CLK or negedge RESET_B) if (!RESET_B) Q <= 0; else Q <= D;
endmodule""",
    "dfstp_1": """module sky130_fd_sc_hd__dfstp_1 (input CLK, input D, input SET_B, output reg Q);
  always @(posedge CLK or negedge SET_B) if (!SET_B) Q <= 1; else Q <= D;
endmodule""",
    "dfbbp_1": """module sky130_fd_sc_hd__dfbbp_1 (input CLK, input D, input RESET_B, input SET_B,
    output reg Q, output Q_N);
  assign Q_N = ~Q;
  always @(posedge CLK or negedge RESET_B or negedge SET_B)
    if (!SET_B) Q <= 1; else if (!RESET_B) Q <= 0; else Q <= D;
  always @(posedge SET_B) if (!RESET_B) Q <= 0;
endmodule""",
}


def _pins(vtext: str) -> dict:
    return {"inputs": re.findall(r"\binput\s+(\w+)", vtext),
            "outputs": re.findall(r"\boutput\s+(?:reg\s+)?(\w+)", vtext)}


def kit_cell(key: str, dest: Path):
    """(cell stand-in, netlist copy) for a kit flop."""
    text = KIT_SPICE.read_text()
    m = re.search(rf"^\.subckt {KIT}{key} .*?^\.ends\s*$", text, re.M | re.S | re.I)
    assert m, f"{key} not in the kit's SPICE netlist"
    net = dest / f"{KIT}{key}.spice"
    net.write_text(m.group(0) + "\n")
    v = dest / f"{KIT}{key}.v"
    v.write_text("`timescale 1ns/1ps\n" + KIT_MODELS[key] + "\n")
    return SimpleNamespace(name=KIT + key, key=key, verilog=v, pins=_pins(v.read_text())), net


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    if not VENV_PY.exists():
        pytest.skip("Hdl21 venv missing (.venv-hdl21)")
    out = tmp_path_factory.mktemp("flop_schematics")
    r = subprocess.run([str(VENV_PY), "-m", "pollen_audit.flow.schematic", "--out", str(out), *FLOPS],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out


def ours(key: str, schematics: Path, dest: Path, edit=None):
    """(CellSource, netlist) of one of our flops, the netlist optionally damaged by ``edit``."""
    c = CellSource(ROOT / "cells" / key)
    src = schematics / f"{c.name}.spice"
    if edit is None:
        return c, src
    text = src.read_text()
    new = edit(text)
    assert new != text, "damage edit changed nothing"
    net = dest / f"{c.name}.spice"
    net.write_text(new)
    return c, net


def run_all(jobs: dict, **kw) -> dict:
    """{label: (cell, netlist, rundir)} -> {label: pex_signoff result}, side by side."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futs = {k: ex.submit(seqsim.pex_signoff, c, n, d, **kw) for k, (c, n, d) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


# ----------------------------------------------------------------------------- no simulator needed
def test_sequence_moves_one_pin_per_phase_and_covers_the_events():
    p = seqsim.Pins("CLK", "D", "RESET_B", "SET_B", "Q", "Q_N")
    seq = seqsim.phases(p)
    for a, b in zip(seq, seq[1:]):
        moved = [x for x in p.inputs if a.levels[x] != b.levels[x]]
        assert moved == [b.pin]
    labels = " | ".join(ph.label for ph in seq)
    for want in ("capture D=0", "capture D=1", "reset with CLK high", "reset with CLK low",
                 "set with CLK high", "set with CLK low", "while reset held", "while set held",
                 "both low (reset after set), CLK high", "both low (set after reset), CLK low",
                 "set released, reset held", "reset released, set held"):
        assert want in labels, want
    r_only = seqsim.phases(seqsim.Pins("CLK", "D", "RESET_B", None, "Q", None))
    assert not any("set" in ph.label.replace("reset", "") for ph in r_only)


@need_iverilog
def test_model_both_low_is_reset():
    c = CellSource(ROOT / "cells" / "dffsr_1")
    p = seqsim.flop_pins(c)
    seq = seqsim.phases(p)
    exp = seqsim.model_outputs(c, p, seq)
    both = [k for k, ph in enumerate(seq) if ph.levels["RESET_B"] == 0 and ph.levels["SET_B"] == 0]
    assert both and all(exp[k] == {"Q": 0, "Q_N": 1} for k in both)
    k = next(k for k, ph in enumerate(seq) if ph.label.startswith("reset released, set held"))
    assert exp[k] == {"Q": 1, "Q_N": 0}
    assert all(v["Q"] in (0, 1) and v["Q_N"] == 1 - v["Q"] for v in exp)


@need_iverilog
def test_bad_pins_reported_not_raised(tmp_path):
    v = tmp_path / "x.v"
    v.write_text("module x (input A, output Y); assign Y = A; endmodule\n")
    cell = SimpleNamespace(name="x", key="x", verilog=v, pins=_pins(v.read_text()))
    r = seqsim.pex_signoff(cell, tmp_path / "none.spice", tmp_path / "run")
    assert set(r) == {"tt", "ss"} and not r["tt"]["pass"] and "flop pins" in r["tt"]["summary"]


# ----------------------------------------------------------------------------- ngspice
@need_ngspice
@need_iverilog
def test_clean_flops_pass(tmp_path, schematics):
    """The set-reset flop at tt and ss with setup/hold by bisection; the reset and set flops and the
    kit's dfrtp_1 / dfstp_1 / dfbbp_1 (function only) at tt. All side by side."""
    full = {"dffsr_1": (*ours("dffsr_1", schematics, tmp_path), tmp_path / "dffsr_1")}
    func = {k: (*ours(k, schematics, tmp_path), tmp_path / k) for k in ("dffr_1", "dffs_1")}
    for k in ("dfrtp_1", "dfstp_1", "dfbbp_1"):
        func[k] = (*kit_cell(k, tmp_path), tmp_path / k)
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_full = ex.submit(run_all, full)
        f_func = ex.submit(run_all, func, timing=False, corners=("tt",))
        res = {**f_full.result(), **f_func.result()}
    for k, r in res.items():
        for corner, v in r.items():
            assert v["pass"], (k, corner, v["summary"], v["failures"][:5])
            assert v["clk_q_ps"]["rise"] and v["clk_q_ps"]["fall"], (k, corner)
    assert set(res["dffsr_1"]) == {"tt", "ss"}
    for corner, v in res["dffsr_1"].items():
        assert v["clk_qn_ps"]["rise"] is not None
        for kind in ("setup_ps", "hold_ps"):
            for edge in ("rise", "fall"):
                x = v[kind][edge]
                assert x is not None and seqsim.LO_BOUND * 1e12 < x < seqsim.HI_BOUND * 1e12, (corner, kind, edge, x)
        assert v["setup_ps"]["rise"] > 0 and v["setup_ps"]["rise"] + v["hold_ps"]["rise"] > 0
    # the slow corner is slower
    assert res["dffsr_1"]["ss"]["clk_q_ps"]["rise"] > res["dffsr_1"]["tt"]["clk_q_ps"]["rise"]


def swap_nets(a: str, b: str):
    """Swap two pins' nets inside the subckt: the header keeps its order, every other occurrence of
    ``a`` becomes ``b`` and vice versa (a layout whose two pin labels sit on each other's nets).
    Swapping the names in the header alone would change nothing: the header names the nets."""
    def edit(text):
        lines = text.splitlines(keepends=True)
        out, in_header = [], False
        for line in lines:
            s = line.lstrip()
            if s.lower().startswith(".subckt"):
                in_header = True
            elif in_header and not s.startswith("+"):
                in_header = False
            if in_header:
                out.append(line)
                continue
            out.append(re.sub(rf"\b({re.escape(a)}|{re.escape(b)})\b",
                              lambda m: b if m.group(1) == a else a, line))
        return "".join(out)
    return edit


def _cut(inst: str, node: str):
    """Rename ``inst``'s terminal on ``node`` to a new net (that device leaves the node)."""
    def edit(text):
        pat = re.compile(rf"^(x{inst}\s*\n\+\s*)(.*)$", re.M)
        m = pat.search(text)
        terms = m.group(2).split()
        k = terms.index(node)
        terms[k] = f"{node}_cut"
        return text[:m.start(2)] + " ".join(terms) + " " + text[m.end(2):]
    return edit


@need_ngspice
@need_iverilog
def test_damaged_flops_fail_function(tmp_path, schematics):
    damages = {
        "dffsr_1 SET_B/RESET_B swapped": ("dffsr_1", swap_nets("RESET_B", "SET_B")),
        "dffr_1 D/CLK swapped": ("dffr_1", swap_nets("CLK", "D")),
        "dffr_1 node mb cut (INV_m nfet)": ("dffr_1", _cut("MMn0", "mb")),
        "dffsr_1 node mb cut (NAND_m nfet)": ("dffsr_1", _cut("MNMN0", "mb")),
    }
    jobs = {}
    for i, (label, (key, edit)) in enumerate(damages.items()):
        d = tmp_path / f"dmg{i}"
        d.mkdir()
        c, n = ours(key, schematics, d, edit)
        jobs[label] = (c, n, d / "run")
    d = tmp_path / "kit"
    d.mkdir()
    c, n = kit_cell("dfbbp_1", d)
    n.write_text(swap_nets("RESET_B", "SET_B")(n.read_text()))
    jobs["kit dfbbp_1 SET_B/RESET_B swapped"] = (c, n, d / "run")
    res = run_all(jobs, timing=False, corners=("tt",))
    for label, r in res.items():
        v = r["tt"]
        assert not v["pass"], (label, v["summary"])
        assert any(f.startswith("phase") for f in v["failures"]), (label, v["failures"][:3])


@pytest.mark.slow
@need_ngspice
@need_iverilog
def test_all_six_flops_sign_off(tmp_path, schematics):
    """Function and setup/hold of all six schematics at tt and ss."""
    jobs = {k: (*ours(k, schematics, tmp_path), tmp_path / k) for k in FLOPS}
    res = run_all(jobs)
    for k, r in res.items():
        for corner, v in r.items():
            assert v["pass"], (k, corner, v["summary"], v["failures"][:5])
