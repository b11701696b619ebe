"""Extracted-netlist simulation of the flip-flops (kind = "seq"), sign-off item 4.

``pex_signoff(cell, netlist, rundir)`` runs, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C):

Function test (``phases``): a phase sequence in which exactly one pin moves at the start of each phase
(a clock edge, a D change or an async event), the phase lasting ``HALF`` (2 ns). It captures 0 and 1,
asserts RESET_B / SET_B with CLK high and with CLK low, releases them, holds them across a rising clock
edge (the edge must be ignored) and, on a set-reset flop, drives both low (entered from either side,
released in either order, with CLK high and low). Icarus runs the cell's Verilog model through the same
phases; Q (and Q_N) are sampled 20 ps before the end of every phase, i.e. after every clock edge and
every async event, and must be within 10 % of the model's rail. The same run gives clock-to-Q (CLK 50 %
to Q 50 %, worst rise and fall over all captures) and async-to-Q (RESET_B / SET_B fall to Q 50 %).

Timing (``timing_deck``): setup and hold for D rising and falling, each found by bisection (``BISECT_N``
halvings from [-0.8, +1.0] ns, final interval < 0.9 ps; the passing end is reported) inside one ngspice
process per corner: four flop instances (one per measurement) share the clock and each has its own D
source, re-written with ``alter`` before every transient. Each instance first loads the old value at a
0.1 ns clock edge; the edge under test starts at ``TC``. Setup: D moves to the new value ``ts`` before the
clock's 50 % point. Hold: D is at the new value from 0.8 ns and moves back ``th`` after the clock's 50 %
point. A trial passes when Q has crossed 50 % towards the new value by (1 + ``PUSHOUT``) times the
instance's reference clock-to-Q (measured with 1 ns setup/hold) and is within 10 % of the new rail at
the end. Times are between 50 % points; negative values mean D may move after the edge (setup) or
before it (hold).

Outputs are loaded with ``LOAD``; inputs ramp in ``SLEW`` (0-100 %). VPB is tied to VPWR and VNB to VGND.
One ngspice process per corner per group (function, timing); the four run side by side (``run_decks``,
which times each process on its own; ``seconds`` in the result).
"""
from __future__ import annotations

import re
import shutil
import os
import subprocess
import threading
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import pexsim
from .pexsim import CORNERS, LEVEL_FRACTION

HALF = 2e-9            # one phase of the function test (half a 250 MHz clock)
SLEW = 50e-12          # 0-100 % input ramps
LOAD = 5e-15           # on Q and Q_N
TSTEP = 5e-12          # function test max step
SAMPLE_BEFORE = 20e-12
# timing deck
T_FIRST = 0.1e-9       # the edge that loads the old value (rise), falling at T_FIRST + 0.6 ns
TC = 2.0e-9            # start of the clock edge under test
T_D_HOLD = 0.8e-9      # hold instances: D moves to the new value here
T_END = 3.6e-9
T_STEP_T = 5e-12
LO_BOUND, HI_BOUND = -0.8e-9, 1.0e-9   # failing / passing ends of the search (s)
BISECT_N = 11
PUSHOUT = 0.10


@dataclass(frozen=True)
class Pins:
    clk: str
    d: str
    reset: str | None
    set: str | None
    q: str
    qn: str | None

    @property
    def inputs(self) -> list:
        return [p for p in (self.clk, self.d, self.reset, self.set) if p]

    @property
    def outputs(self) -> list:
        return [p for p in (self.q, self.qn) if p]


def flop_pins(cell) -> Pins:
    ins, outs = cell.pins["inputs"], cell.pins["outputs"]
    pick = lambda name, pool: name if name in pool else None
    p = Pins(pick("CLK", ins), pick("D", ins), pick("RESET_B", ins), pick("SET_B", ins),
             pick("Q", outs), pick("Q_N", outs))
    if not (p.clk and p.d and p.q and (p.reset or p.set)):
        raise pexsim.PexSimError(f"{cell.verilog}: flop pins not recognised (inputs {ins}, outputs {outs}; "
                                 "CLK, D, RESET_B and/or SET_B, Q [, Q_N] expected)")
    extra = [x for x in ins + outs if x not in p.inputs + p.outputs]
    if extra:
        raise pexsim.PexSimError(f"{cell.verilog}: unexpected pin(s) {extra}")
    return p


# ----------------------------------------------------------------------------- function test
@dataclass
class Phase:
    pin: str | None      # the pin that moves at the start of the phase (None: first phase)
    levels: dict         # every input's level during the phase
    label: str
    dur: float = HALF


def phases(p: Pins) -> list[Phase]:
    """The function-test sequence: one pin moves per phase (see the module docstring)."""
    lv = {x: 1 for x in p.inputs}
    lv[p.clk], lv[p.d] = 0, 0
    init = p.reset or p.set
    lv[init] = 0
    seq = [Phase(None, dict(lv), f"start: {init} low, CLK low")]

    def mv(pin, val, label=None):
        if lv[pin] == val:          # no event, no phase
            return
        lv[pin] = val
        what = {p.clk: "CLK rise" if val else "CLK fall"}.get(pin, f"{pin} {'rise' if val else 'fall'}")
        seq.append(Phase(pin, dict(lv), label or what))

    def clock(label="capture"):
        mv(p.clk, 1, f"{label} D={lv[p.d]} (CLK rise)")
        mv(p.clk, 0)

    mv(init, 1, f"{init} released, CLK low")
    mv(p.d, 1); clock("capture"); mv(p.d, 0); clock("capture"); mv(p.d, 1); clock("capture")
    for a, act in ((p.reset, "reset"), (p.set, "set")):
        if not a:
            continue
        # Q is 1 after a reset test, 0 before a set test: load the opposite of what the pin forces
        mv(p.d, 1 if act == "reset" else 0)
        mv(p.clk, 1, f"capture D={lv[p.d]} (CLK rise)")
        mv(a, 0, f"{act} with CLK high"); mv(a, 1, f"{act} released, CLK high")
        mv(p.clk, 0); mv(p.clk, 1, f"capture D={lv[p.d]} (CLK rise)"); mv(p.clk, 0)
        mv(a, 0, f"{act} with CLK low"); mv(a, 1, f"{act} released, CLK low")
        clock("capture")
        mv(a, 0, f"{act} with CLK low"); mv(p.clk, 1, f"CLK rise while {act} held (ignored)")
        mv(p.clk, 0); mv(a, 1, f"{act} released, CLK low"); clock("capture")
    if p.reset and p.set:
        r, s = p.reset, p.set
        mv(p.d, 1)
        mv(p.clk, 1, "capture D=1 (CLK rise)")
        mv(s, 0, "set, CLK high"); mv(r, 0, "both low (reset after set), CLK high")
        mv(r, 1, "reset released, set held, CLK high"); mv(s, 1, "set released, CLK high")
        mv(r, 0, "reset, CLK high"); mv(s, 0, "both low (set after reset), CLK high")
        mv(s, 1, "set released, reset held"); mv(r, 1, "reset released, CLK high")
        mv(p.clk, 0)
        mv(p.clk, 1, "capture D=1 (CLK rise)"); mv(p.clk, 0)
        mv(r, 0, "reset, CLK low"); mv(s, 0, "both low (set after reset), CLK low")
        mv(r, 1, "reset released, set held, CLK low"); mv(s, 1, "set released, CLK low")
        mv(p.d, 0); mv(s, 0, "set, CLK low"); mv(r, 0, "both low (reset after set), CLK low")
        mv(p.clk, 1, "CLK rise while both low (ignored)"); mv(p.clk, 0)
        mv(s, 1, "set released, reset held, CLK low"); mv(r, 1, "reset released, CLK low")
        clock("capture")
    mv(p.d, 1); clock("capture")
    return seq


def boundaries(seq) -> list:
    t, out = 0.0, []
    for ph in seq:
        out.append(t)
        t += ph.dur
    return out + [t]


def model_outputs(cell, p: Pins, seq) -> list:
    """{output: 0/1/None} at the end of every phase from the Verilog model (Icarus)."""
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        raise pexsim.PexSimError("iverilog/vvp not on PATH (needed for the flop model)")
    regs = {x: f"r_{x.lower()}" for x in p.inputs}
    wires = {x: f"w_{x.lower()}" for x in p.outputs}
    conns = [f".{x}({regs[x]})" for x in p.inputs] + [f".{x}({wires[x]})" for x in p.outputs]
    fmt = " ".join("%b" for _ in p.outputs)
    outs = ", ".join(wires[x] for x in p.outputs)
    body = []
    for k, ph in enumerate(seq):
        dur_ps = round(ph.dur * 1e12)
        sets = " ".join(f"{regs[x]} = {ph.levels[x]};" for x in p.inputs) if k == 0 else \
            f"{regs[ph.pin]} = {ph.levels[ph.pin]};"
        body.append(f"    {sets} #{dur_ps - 20}; $display(\"S {k} {fmt}\", {outs}); #20;")
    tb = ("`timescale 1ps/1ps\nmodule tb;\n"
          f"  reg {', '.join(regs.values())};\n  wire {', '.join(wires.values())};\n"
          f"  {cell.name} dut({', '.join(conns)});\n  initial begin\n" + "\n".join(body) +
          "\n    $finish;\n  end\nendmodule\n")
    with tempfile.TemporaryDirectory() as td:
        tbp, exe = Path(td) / "tb.v", Path(td) / "tb.vvp"
        tbp.write_text(tb)
        r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tbp), str(cell.verilog)],
                           capture_output=True, text=True)
        if r.returncode:
            raise pexsim.PexSimError(f"{cell.verilog}: iverilog failed: {r.stderr.strip()[:300]}")
        r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    vals = {}
    for m in re.finditer(r"^S (\d+) (.*)$", r.stdout, re.M):
        bits = m.group(2).split()
        vals[int(m.group(1))] = {x: {"0": 0, "1": 1}.get(b) for x, b in zip(p.outputs, bits)}
    return [vals.get(k, {x: None for x in p.outputs}) for k in range(len(seq))]


def _pwl(points, vdd) -> str:
    return " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in points)


def function_deck(cell, p: Pins, seq, ports, corner) -> tuple[str, dict]:
    bnd = boundaries(seq)
    nodes = {x: f"in_{x.lower()}" for x in p.inputs}
    nodes.update({x: f"out_{x.lower()}" for x in p.outputs})
    lines = pexsim._deck_head(f"seqsim function {cell.name}", corner)
    for x in p.inputs:
        pts, prev = [(0.0, seq[0].levels[x])], seq[0].levels[x]
        for k, ph in enumerate(seq[1:], 1):
            if ph.levels[x] != prev:
                pts += [(bnd[k], prev), (bnd[k] + SLEW, ph.levels[x])]
                prev = ph.levels[x]
        lines.append(f"V_{x} {nodes[x]} 0 PWL({_pwl(pts, corner.vdd)})")
    for x in p.outputs:
        lines.append(f"CL_{x} {nodes[x]} 0 {LOAD:.6g}")
    lines.append(pexsim._instance("XDUT", cell.name, ports, nodes))
    vecs = " ".join(f"v({nodes[x]})" for x in p.inputs + p.outputs)
    lines += [".control", f"tran {TSTEP:.6g} {bnd[-1]:.6g} 0 {TSTEP:.6g}", "set wr_singlescale",
              "set wr_vecnames", f"wrdata wave.txt {vecs}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), nodes


def check_function(p: Pins, seq, expect, t, w, vdd) -> dict:
    bnd = boundaries(seq)
    hi, lo, mid = (1 - LEVEL_FRACTION) * vdd, LEVEL_FRACTION * vdd, vdd / 2
    fails, min_high, max_low = [], None, None
    ckq = {"rise": [], "fall": []}
    ckqn = {"rise": [], "fall": []}
    asy = {}
    for k, ph in enumerate(seq):
        ts = bnd[k + 1] - SAMPLE_BEFORE
        for x in p.outputs:
            v = pexsim._interp(t, w[x], ts)
            e = expect[k][x]
            ok = (e == 1 and v >= hi) or (e == 0 and v <= lo)
            if e == 1:
                min_high = v if min_high is None else min(min_high, v)
            elif e == 0:
                max_low = v if max_low is None else max(max_low, v)
            if not ok:
                fails.append(f"phase {k} ({ph.label}): {x} = {v:.2f} V, model {'x' if e is None else e}")
            if k == 0 or ph.pin is None:
                continue
            before = expect[k - 1][x]
            if before is None or e is None or before == e:
                continue
            rising_in = ph.levels[ph.pin] == 1
            tin = pexsim._crossing(t, w[ph.pin], mid, bnd[k] - 1e-12, bnd[k + 1], rising_in)
            tout = pexsim._crossing(t, w[x], mid, bnd[k], bnd[k + 1], e == 1)
            if tin is None or tout is None:
                continue
            dly = tout - tin
            if ph.pin == p.clk:
                (ckq if x == p.q else ckqn)["rise" if e == 1 else "fall"].append(dly)
            else:
                key = f"{ph.pin}->{x} {'rise' if e == 1 else 'fall'}"
                asy[key] = max(asy.get(key, 0.0), dly)
    ps = lambda xs: None if not xs else round(max(xs) * 1e12, 1)
    bad = len({f.split(" (")[0] for f in fails})
    out = {"pass": not fails, "phases": len(seq), "phases_failed": bad, "failures": fails[:30],
           "clk_q_ps": {"rise": ps(ckq["rise"]), "fall": ps(ckq["fall"])},
           "async_q_ps": {k: round(v * 1e12, 1) for k, v in sorted(asy.items())},
           "min_high_V": None if min_high is None else round(min_high, 3),
           "max_low_V": None if max_low is None else round(max_low, 3)}
    if p.qn:
        out["clk_qn_ps"] = {"rise": ps(ckqn["rise"]), "fall": ps(ckqn["fall"])}
    return out


# ----------------------------------------------------------------------------- timing (bisection)
MEASUREMENTS = (("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0))   # (kind, new D value)


def _d_points(kind: str, new: int, x: float, vdd: float) -> str:
    """D waveform of one timing instance for setup/hold value ``x`` (s), as PWL pairs."""
    old = 1 - new
    c50 = TC + SLEW / 2
    if kind == "setup":
        t0 = c50 - x - SLEW / 2
        pts = [(0.0, old), (t0, old), (t0 + SLEW, new)]
    else:
        t0 = c50 + x - SLEW / 2
        pts = [(0.0, old), (T_D_HOLD, old), (T_D_HOLD + SLEW, new), (t0, new), (t0 + SLEW, old)]
    return _pwl(pts, vdd)


def timing_deck(cell, p: Pins, ports, corner) -> str:
    vdd, mid = corner.vdd, corner.vdd / 2
    lines = pexsim._deck_head(f"seqsim timing {cell.name}", corner)
    clk = [(0.0, 0), (T_FIRST, 0), (T_FIRST + SLEW, 1), (T_FIRST + 0.6e-9, 1), (T_FIRST + 0.6e-9 + SLEW, 0),
           (TC, 0), (TC + SLEW, 1)]
    lines.append(f"V_clk t_clk 0 PWL({_pwl(clk, vdd)})")
    for x in (p.reset, p.set):
        if x:
            lines.append(f"V_{x} t_{x.lower()} 0 {vdd}")
    for i, (kind, new) in enumerate(MEASUREMENTS):
        nodes = {p.clk: "t_clk", p.d: f"t_d{i}", p.q: f"t_q{i}"}
        if p.qn:
            nodes[p.qn] = f"t_qn{i}"
        for x in (p.reset, p.set):
            if x:
                nodes[x] = f"t_{x.lower()}"
        lines.append(f"V_d{i} t_d{i} 0 PWL({_d_points(kind, new, HI_BOUND, vdd)})")
        for x in p.outputs:
            lines.append(f"CL_{x}{i} {nodes[x]} 0 {LOAD:.6g}")
        lines.append(pexsim._instance(f"XT{i}", cell.name, ports, nodes))
    c50 = TC + SLEW / 2
    tran = f"tran {T_STEP_T:.6g} {T_END:.6g} 0 {T_STEP_T:.6g}"
    t_fin = T_END - 0.05e-9
    ctl = [".control", tran]
    n = len(MEASUREMENTS)
    # reference clock-to-Q with 1 ns setup/hold, and levels at both ends of the search
    for i, (kind, new) in enumerate(MEASUREMENTS):
        ctl += [f"let ref{i} = 0",
                f"meas tran ref{i} trig v(t_clk) val={mid:.4g} rise=2 targ v(t_q{i}) val={mid:.4g} "
                f"{'rise' if new else 'fall'}=1 td={TC:.6g}",
                f"meas tran qp{i} find v(t_q{i}) at={t_fin:.6g}",
                f"set ref{i} = \"$&ref{i}\"", f"set qp{i} = \"$&qp{i}\""]
    ctl += ["destroy all"]
    for i, (kind, new) in enumerate(MEASUREMENTS):
        ctl.append(f"alter V_d{i} pwl = [ {_d_points(kind, new, LO_BOUND, vdd)} ]")
    ctl += [tran]
    for i in range(n):
        ctl += [f"meas tran qf{i} find v(t_q{i}) at={t_fin:.6g}", f"set qf{i} = \"$&qf{i}\""]
    ctl += ["destroy all"]
    for i in range(n):
        ctl += [f"echo RES ref{i} $ref{i}", f"echo RES qpass{i} $qp{i}", f"echo RES qfail{i} $qf{i}"]
    for i in range(n):
        ctl += [f"set lo{i} = {LO_BOUND:.6g}", f"set hi{i} = {HI_BOUND:.6g}"]
    ctl += ["let it = 0", f"while it < {BISECT_N}"]
    c50s = f"{c50:.6g}"
    for i, (kind, new) in enumerate(MEASUREMENTS):
        # mid value and the D corner times (see _d_points)
        ctl += [f"  let m{i} = ($lo{i} + $hi{i}) / 2", f"  set m{i} = \"$&m{i}\""]
        if kind == "setup":
            ctl += [f"  let ta{i} = {c50s} - m{i} - {SLEW / 2:.6g}", f"  let tb{i} = ta{i} + {SLEW:.6g}",
                    f"  set ta{i} = \"$&ta{i}\"", f"  set tb{i} = \"$&tb{i}\"",
                    f"  alter V_d{i} pwl = [ 0 {(1 - new) * vdd:.6g} $ta{i} {(1 - new) * vdd:.6g} "
                    f"$tb{i} {new * vdd:.6g} ]"]
        else:
            ctl += [f"  let ta{i} = {c50s} + m{i} - {SLEW / 2:.6g}", f"  let tb{i} = ta{i} + {SLEW:.6g}",
                    f"  set ta{i} = \"$&ta{i}\"", f"  set tb{i} = \"$&tb{i}\"",
                    f"  alter V_d{i} pwl = [ 0 {(1 - new) * vdd:.6g} {T_D_HOLD:.6g} {(1 - new) * vdd:.6g} "
                    f"{T_D_HOLD + SLEW:.6g} {new * vdd:.6g} $ta{i} {new * vdd:.6g} $tb{i} {(1 - new) * vdd:.6g} ]"]
    ctl += [f"  {tran}", "  let tlast = time[length(time) - 1]", "  set tlast = \"$&tlast\"",
            f"  if $tlast < {t_fin:.6g}", "    echo RES short $&it $tlast", "  end"]
    for i, (kind, new) in enumerate(MEASUREMENTS):
        # the pushout check time: c50 + (1 + PUSHOUT) * ref (ref missing: 1 ns after the edge)
        ctl += [f"  if $ref{i} > 0", f"    let tp{i} = {c50s} + {1 + PUSHOUT:.6g} * $ref{i}", "  else",
                f"    let tp{i} = {c50 + 1e-9:.6g}", "  end",
                f"  set tp{i} = \"$&tp{i}\"",
                f"  meas tran qe{i} find v(t_q{i}) at=$tp{i}",
                f"  meas tran qz{i} find v(t_q{i}) at={t_fin:.6g}",
                f"  set qe{i} = \"$&qe{i}\"", f"  set qz{i} = \"$&qz{i}\""]
    ctl += ["  destroy all"]
    for i, (kind, new) in enumerate(MEASUREMENTS):
        if new:
            cond = f"$qe{i} > {mid:.6g} and $qz{i} > {(1 - LEVEL_FRACTION) * vdd:.6g}"
        else:
            cond = f"$qe{i} < {mid:.6g} and $qz{i} < {LEVEL_FRACTION * vdd:.6g}"
        ctl += [f"  if {cond}", f"    set hi{i} = $m{i}", "  else", f"    set lo{i} = $m{i}", "  end"]
    ctl += ["  let it = it + 1", "end"]
    for i in range(n):
        ctl += [f"echo RES hi{i} $hi{i}", f"echo RES lo{i} $lo{i}"]
    ctl += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + ctl)


def parse_timing(log: str, vdd: float) -> dict:
    vals = {}
    for m in re.finditer(r"^RES\s+(\S+)\s+(\S+)", log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            vals[m.group(1)] = None
    out = {"setup_ps": {}, "hold_ps": {}, "ref_clk_q_ps": {}, "failures": []}
    short = re.findall(r"^RES short (\S+) (\S+)", log, re.M)
    if short:       # a transient that stopped before the sampling time leaves the bisection unsound
        out["failures"].append(f"{len(short)} bisection transient(s) stopped early (first at {short[0][1]} s)")
    hi_l, lo_l = (1 - LEVEL_FRACTION) * vdd, LEVEL_FRACTION * vdd
    for i, (kind, new) in enumerate(MEASUREMENTS):
        edge = "rise" if new else "fall"
        ref, qp, qf, hi = (vals.get(f"{k}{i}") for k in ("ref", "qpass", "qfail", "hi"))
        name = f"{kind} (D {edge})"
        good = lambda v: v is not None and (v >= hi_l if new else v <= lo_l)
        if ref is None or ref <= 0 or not good(qp):
            out["failures"].append(f"{name}: no capture with {HI_BOUND * 1e9:g} ns {kind}")
            out[f"{kind}_ps"][edge] = None
            continue
        out["ref_clk_q_ps"][edge] = round(ref * 1e12, 1)
        if qf is None or good(qf):
            out["failures"].append(f"{name}: still captures at {LO_BOUND * 1e9:g} ns {kind}")
            out[f"{kind}_ps"][edge] = None
            continue
        out[f"{kind}_ps"][edge] = None if hi is None else round(hi * 1e12, 1)
    return out


# ----------------------------------------------------------------------------- ngspice runs
NGSPICE_TIMEOUT = 900          # per process (s); a loaded machine runs the four side by side


# At most one ngspice per core at a time, across every caller in this process: on a 2-core machine the
# timeout then measures one process's own run, not its share of an overloaded machine.
_SLOTS = threading.BoundedSemaphore(max(1, len(os.sched_getaffinity(0))))


def run_decks(jobs: dict, timeout: float = NGSPICE_TIMEOUT) -> dict:
    """jobs: key -> (rundir, deck text). ngspice processes run side by side, one per free core; returns
    key -> (returncode or None on timeout, log text, seconds of that process alone)."""
    pending = list(jobs.items())
    for k, (d, deck) in pending:
        (d / "deck.sp").write_text(deck)
        for stale in d.glob("*.txt"):
            stale.unlink()
    procs = {}
    while pending or any(v[3] is None for v in procs.values()):
        while pending and _SLOTS.acquire(blocking=False):
            k, (d, deck) = pending.pop(0)
            log = open(d / "ngspice.log", "w")
            procs[k] = [subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT,
                                         stdin=subprocess.DEVNULL), log, time.monotonic(), None]
        now = time.monotonic()
        for v in procs.values():
            if v[3] is not None:
                continue
            rc = v[0].poll()
            if rc is None and now - v[2] > timeout:
                v[0].kill()
                v[0].wait()
                v[3] = (None, now - v[2])
                _SLOTS.release()
            elif rc is not None:
                v[3] = (rc, now - v[2])
                _SLOTS.release()
        time.sleep(0.2)
    out = {}
    for k, (p, log, t0, (rc, secs)) in procs.items():
        log.close()
        out[k] = (rc, (jobs[k][0] / "ngspice.log").read_text(errors="replace"), secs)
    return out


def _error(rc, log: str) -> str | None:
    if rc is None:
        return f"ngspice timed out after {NGSPICE_TIMEOUT} s"
    return pexsim._ngspice_error(rc, log) or pexsim._floating(log)


# ----------------------------------------------------------------------------- entry point
def pex_signoff(cell, netlist: Path, rundir: Path, *, corners=("tt", "ss"), timing: bool = True) -> dict:
    """Function test and (``timing``) setup/hold bisection of a flop's netlist at each corner.

    ``cell``: a CellSource (``.name`` = subckt and Verilog module, ``.verilog``, ``.pins``)."""
    netlist, rundir = Path(netlist), Path(rundir)
    try:
        p = flop_pins(cell)
        seq = phases(p)
        expect = model_outputs(cell, p, seq)
    except pexsim.PexSimError as e:
        return {k: {"pass": False, "summary": f"error: {e}", "failures": [str(e)]} for k in corners}
    jobs, nodes = {}, {}
    try:
        for cname in corners:
            c = CORNERS[cname]
            d = rundir / cname / "function"
            ports = pexsim._prepare(netlist, cell.name, d)
            missing = [x for x in p.inputs + p.outputs if x not in ports]
            if missing:
                raise pexsim.PexSimError(f"{netlist}: {cell.name} has no port(s) {missing} (ports {ports})")
            deck, nodes[cname] = function_deck(cell, p, seq, ports, c)
            jobs[(cname, "function")] = (d, deck)
            if timing:
                d = rundir / cname / "timing"
                pexsim._prepare(netlist, cell.name, d)
                jobs[(cname, "timing")] = (d, timing_deck(cell, p, ports, c))
    except pexsim.PexSimError as e:
        return {k: {"pass": False, "summary": f"error: {e}", "failures": [str(e)]} for k in corners}
    t0 = time.monotonic()
    runs = run_decks(jobs)
    wall = time.monotonic() - t0
    out = {}
    for cname in corners:
        c = CORNERS[cname]
        d = jobs[(cname, "function")][0]
        rc, log, secs = runs[(cname, "function")]
        err = _error(rc, log)
        if err is None and not (d / "wave.txt").exists():
            err = "ngspice wrote no waveform"
        if err:
            out[cname] = {"pass": False, "summary": f"error: {err}", "failures": [err],
                          "clk_q_ps": None, "setup_ps": None, "hold_ps": None}
            continue
        names, cols = pexsim._read_wrdata(d / "wave.txt")
        t = cols[0]
        w = {x: cols[names.index(f"v({nodes[cname][x]})")] for x in p.inputs + p.outputs}
        r = check_function(p, seq, expect, t, w, c.vdd)
        if t[-1] < boundaries(seq)[-1] * 0.999:
            r["pass"] = False
            r["failures"].insert(0, f"transient stopped at {t[-1]:.3g} s")
        r["seconds"] = {"function": round(secs, 1)}
        r["setup_ps"] = r["hold_ps"] = None
        timing_fail = []
        if timing:
            rc, tlog, tsecs = runs[(cname, "timing")]
            r["seconds"]["timing"] = round(tsecs, 1)
            terr = _error(rc, tlog)
            if terr:
                timing_fail = [f"timing: {terr}"]
            else:
                tm = parse_timing(tlog, c.vdd)
                r["setup_ps"], r["hold_ps"] = tm["setup_ps"], tm["hold_ps"]
                r["ref_clk_q_ps"] = tm["ref_clk_q_ps"]
                timing_fail = [f"timing: {f}" for f in tm["failures"]]
        r["failures"] = r["failures"] + timing_fail
        ok = r["pass"] and not timing_fail
        r["function_pass"] = r["pass"]
        r["pass"] = ok
        worst = lambda dct: None if not dct or any(v is None for v in dct.values()) else max(dct.values())
        txt = f"{len(seq) - r['phases_failed']}/{len(seq)} phases ok"
        txt += (f", clk-Q rise {r['clk_q_ps']['rise']} / fall {r['clk_q_ps']['fall']} ps")
        if timing:
            txt += f", setup {worst(r['setup_ps'])} ps, hold {worst(r['hold_ps'])} ps"
        r["summary"] = ("pass: " if ok else "FAIL: ") + txt
        out[cname] = r
    for v in out.values():
        v.setdefault("seconds", {})["wall"] = round(wall, 1)
    return out
