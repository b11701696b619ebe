"""Extracted-netlist simulation of the domino cells (kind = "domino"), sign-off item 4.

``pex_signoff(cell, netlist, rundir)`` drives the R+C extraction of a domino cell through clocked
precharge / evaluate cycles and, for sleep-switch cells, sleep entry and exit, at tt (1.80 V, 25 C)
and ss (1.60 V, 100 C); the output X is sampled at the end of every phase and compared with the cell's
Verilog model (``cells/<key>/<key>.v``), which Icarus runs through the same phase sequence.

Stimulus (``phases``), per input vector v (all 2**n vectors, n data inputs):

1. precharge: CLK = 0, inputs move to v (inputs change only while CLK is low: domino rule);
2. evaluate: CLK = 1 (X = f(v), rising once);
then, after the full walk, per vector again:
3. precharge + evaluate with v, then
4. sleep cells: SLEEP rises with CLK held high (sleep entry: X = 1 for every v), held one period;
   SLEEP falls, then CLK falls (wake-up precharge: X = 0);
   cells without sleep: CLK held high one more period (idle: X holds the evaluated value).

Every output sample must be within 10 % of the model's rail. Reported: evaluation delay (CLK rise to
X rise, 50 %-50 %), precharge delay (CLK fall to X fall), sleep-entry time (SLEEP rise to X within
10 % of VDD), swing. The clock used here is a functional sign-off clock (``PERIOD``); the margins
check (``pollen-audit margins``) states and uses its own clock.
"""
from __future__ import annotations

import itertools
import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import pexsim
from .pexsim import CORNERS, LEVEL_FRACTION

PERIOD = 4e-9          # sign-off clock: 250 MHz, 50 % duty
SLEW = 50e-12
LOAD = 10e-15          # the paper's sum outputs drive 10 fF
TSTEP = 5e-12


@dataclass
class Phase:
    dur: float
    clk: int
    sleep: int
    vec: tuple
    label: str        # what is checked at the end of the phase


def cell_pins(cell) -> tuple[list, bool]:
    """(data inputs, has_sleep) from the Verilog model's ports."""
    from ..tools.vmodel import _strip_comments
    text = _strip_comments(Path(cell.verilog).read_text())
    allin = re.findall(r"\binput\s+(?:wire\s+)?(\w+)", text)
    ins = [p for p in allin if p not in ("CLK", "SLEEP")]
    return ins, "SLEEP" in allin


def phases(n: int, has_sleep: bool, period: float = PERIOD) -> list[Phase]:
    half = period / 2
    vecs = list(itertools.product((0, 1), repeat=n))
    out = []
    for v in vecs:
        out += [Phase(half, 0, 0, v, f"precharge {_vs(v)}"), Phase(half, 1, 0, v, f"evaluate {_vs(v)}")]
    for v in vecs:
        out += [Phase(half, 0, 0, v, f"precharge {_vs(v)}"), Phase(half, 1, 0, v, f"evaluate {_vs(v)}")]
        if has_sleep:
            out += [Phase(period, 1, 1, v, f"sleep {_vs(v)}"),
                    Phase(half / 2, 1, 0, v, f"sleep released {_vs(v)}"),
                    Phase(half, 0, 0, v, f"wake-up precharge {_vs(v)}")]
        else:
            out += [Phase(period, 1, 0, v, f"idle (CLK high) {_vs(v)}")]
    return out


def _vs(v) -> str:
    return "".join(str(b) for b in v) or "-"


# ----------------------------------------------------------------------------- Verilog model
def model_outputs(verilog: Path, module: str, ins: list, has_sleep: bool, seq: list[Phase]) -> list:
    """X at the end of every phase from the Verilog model (Icarus), 0/1/None (x or z)."""
    if not shutil.which("iverilog"):
        raise pexsim.PexSimError("iverilog not on PATH (needed for the domino model)")
    conns = [f".{p}({p.lower()}_r)" for p in ins] + [".CLK(clk_r)"]
    if has_sleep:
        conns.append(".SLEEP(sleep_r)")
    conns.append(".X(x_w)")
    regs = ", ".join([f"{p.lower()}_r" for p in ins] + ["clk_r", "sleep_r"])
    body = []
    for k, ph in enumerate(seq):
        sets = [f"clk_r = {ph.clk};", f"sleep_r = {ph.sleep};"] + \
               [f"{p.lower()}_r = {b};" for p, b in zip(ins, ph.vec)]
        # order inside a step: a falling SLEEP before a falling CLK, a rising CLK before a rising SLEEP
        body.append("    " + " ".join(sets) + f" #10; $display(\"S {k} %b\", x_w);")
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n  reg {regs};\n  wire x_w;\n"
          f"  {module} dut({', '.join(conns)});\n  initial begin\n" + "\n".join(body) +
          "\n    $finish;\n  end\nendmodule\n")
    with tempfile.TemporaryDirectory() as td:
        tbp = Path(td) / "tb.v"
        tbp.write_text(tb)
        exe = Path(td) / "tb.vvp"
        r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tbp), str(verilog)],
                           capture_output=True, text=True)
        if r.returncode:
            raise pexsim.PexSimError(f"{verilog}: iverilog failed: {r.stderr.strip()[:300]}")
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    vals = {}
    for m in re.finditer(r"^S (\d+) (\S)", r.stdout, re.M):
        vals[int(m.group(1))] = {"0": 0, "1": 1}.get(m.group(2))
    return [vals.get(k) for k in range(len(seq))]


# ----------------------------------------------------------------------------- ngspice deck
def pwl(seq: list[Phase], get, vdd: float, slew: float = SLEW, t0: float = 0.0) -> str:
    """PWL points for one signal (``get(phase) -> 0/1``), ramps starting at phase boundaries."""
    pts = [(0.0, get(seq[0]) * vdd)]
    t = t0
    prev = get(seq[0])
    for k, ph in enumerate(seq):
        cur = get(ph)
        if k and cur != prev:
            pts += [(t, prev * vdd), (t + slew, cur * vdd)]
        prev = cur
        t += ph.dur
    return " ".join(f"{a:.6g} {b:.6g}" for a, b in pts)


def boundaries(seq: list[Phase]) -> list[float]:
    t, out = 0.0, []
    for ph in seq:
        out.append(t)
        t += ph.dur
    out.append(t)
    return out


def stimulus_lines(prefix: str, seq, ins, has_sleep, vdd, slew=SLEW) -> tuple[list, dict]:
    """Voltage sources for one DUT; returns (lines, pin -> node)."""
    nodes = {p: f"{prefix}_{p.lower()}" for p in ins}
    nodes["CLK"] = f"{prefix}_clk"
    if has_sleep:
        nodes["SLEEP"] = f"{prefix}_sleep"
    lines = []
    for i, p in enumerate(ins):
        lines.append(f"V{prefix}_{p} {nodes[p]} 0 PWL({pwl(seq, lambda ph, i=i: ph.vec[i], vdd, slew)})")
    lines.append(f"V{prefix}_CLK {nodes['CLK']} 0 PWL({pwl(seq, lambda ph: ph.clk, vdd, slew)})")
    if has_sleep:
        lines.append(f"V{prefix}_SLEEP {nodes['SLEEP']} 0 PWL({pwl(seq, lambda ph: ph.sleep, vdd, slew)})")
    return lines, nodes


def pex_signoff(cell, netlist: Path, rundir: Path) -> dict:
    ins, has_sleep = cell_pins(cell)
    seq = phases(len(ins), has_sleep)
    try:
        expect = model_outputs(cell.verilog, cell.name, ins, has_sleep, seq)
    except pexsim.PexSimError as e:
        return {k: {"pass": False, "summary": f"error: {e}"} for k in ("tt", "ss")}
    bnd = boundaries(seq)
    t_end = bnd[-1]
    jobs, nodes = {}, None
    for cname in ("tt", "ss"):
        c = CORNERS[cname]
        d = Path(rundir) / cname
        ports = pexsim._prepare(Path(netlist), cell.name, d)
        lines = pexsim._deck_head(f"dominosim {cell.name}", c)
        st, nodes = stimulus_lines("d", seq, ins, has_sleep, c.vdd)
        lines += st
        nodes["X"] = "d_x"
        lines.append(f"CL_X d_x 0 {LOAD:.6g}")
        lines.append(pexsim._instance("XDUT", cell.name, ports, nodes))
        vecs = " ".join(f"v({nodes[p]})" for p in ["CLK"] + (["SLEEP"] if has_sleep else []) + ["X"])
        lines += [".control", f"tran {TSTEP:.6g} {t_end:.6g} 0 {TSTEP:.6g}", "set wr_singlescale",
                  "set wr_vecnames", f"wrdata wave.txt {vecs}", "quit", ".endc", ".end", ""]
        jobs[cname] = (d, "\n".join(lines))
    runs = pexsim._run_decks(jobs)
    out = {}
    for cname in ("tt", "ss"):
        c = CORNERS[cname]
        d = jobs[cname][0]
        rc, log, secs = runs[cname]
        err = pexsim._ngspice_error(rc, log) or pexsim._floating(log)
        if err is None and not (d / "wave.txt").exists():
            err = "ngspice wrote no waveform"
        if err:
            out[cname] = {"pass": False, "summary": f"error: {err}"}
            continue
        names, cols = pexsim._read_wrdata(d / "wave.txt")
        t = cols[0]
        w = {k: cols[names.index(f"v({nodes[k]})")] for k in ["CLK", "X"] + (["SLEEP"] if has_sleep else [])}
        out[cname] = check(seq, bnd, expect, t, w, c.vdd)
        out[cname]["seconds"] = round(secs, 1)
    return out


def check(seq, bnd, expect, t, w, vdd) -> dict:
    hi, lo, mid = (1 - LEVEL_FRACTION) * vdd, LEVEL_FRACTION * vdd, vdd / 2
    fails, min_high, max_low = [], None, None
    ev, pre, sl = [], [], []
    for k, ph in enumerate(seq):
        ts = bnd[k + 1] - 20e-12
        v = pexsim._interp(t, w["X"], ts)
        e = expect[k]
        ok = (e == 1 and v >= hi) or (e == 0 and v <= lo)
        if e == 1:
            min_high = v if min_high is None else min(min_high, v)
        elif e == 0:
            max_low = v if max_low is None else max(max_low, v)
        if not ok:
            fails.append(f"{ph.label}: X = {v:.2f} V, model {e if e is not None else 'x'}")
        prev = seq[k - 1] if k else None
        t0 = bnd[k]
        if prev is None:
            continue
        if ph.clk == 1 and prev.clk == 0 and e == 1:           # evaluation delay
            tc = pexsim._crossing(t, w["CLK"], mid, t0 - 1e-12, bnd[k + 1], True)
            tx = pexsim._crossing(t, w["X"], mid, t0, bnd[k + 1], True)
            if tc is not None and tx is not None:
                ev.append(tx - tc)
        if ph.clk == 0 and prev.clk == 1 and expect[k - 1] == 1:   # precharge delay
            tc = pexsim._crossing(t, w["CLK"], mid, t0 - 1e-12, bnd[k + 1], False)
            tx = pexsim._crossing(t, w["X"], mid, t0, bnd[k + 1], False)
            if tc is not None and tx is not None:
                pre.append(tx - tc)
        if ph.sleep == 1 and prev.sleep == 0 and "SLEEP" in w:      # sleep entry to within 10 %
            ts0 = pexsim._crossing(t, w["SLEEP"], mid, t0 - 1e-12, bnd[k + 1], True)
            if expect[k - 1] == 0:
                tx = pexsim._crossing(t, w["X"], hi, t0, bnd[k + 1], True)
                if ts0 is not None and tx is not None:
                    sl.append(tx - ts0)
                elif ts0 is not None:
                    sl.append(math.inf)
    ok = not fails
    ps = lambda xs: None if not xs else round(max(xs) * 1e12, 1)
    txt = (f"{len(seq) - len(fails)}/{len(seq)} phases, eval {ps(ev)} ps, precharge {ps(pre)} ps"
           + (f", sleep entry {ps(sl)} ps" if sl else "")
           + f", swing {'-' if max_low is None else f'{max_low:.2f}'}-{'-' if min_high is None else f'{min_high:.2f}'} V")
    return {"pass": ok, "summary": ("pass: " if ok else "FAIL: ") + txt, "phases": len(seq),
            "eval_ps": ps(ev), "precharge_ps": ps(pre), "sleep_entry_ps": ps(sl),
            "min_high_V": None if min_high is None else round(min_high, 3),
            "max_low_V": None if max_low is None else round(max_low, 3), "failures": fails[:20]}
