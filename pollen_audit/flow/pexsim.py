"""Simulate an extracted cell netlist with ngspice and compare it with the Verilog model.

Sign-off item 4 of issue 2: the Magic-extracted netlist (with parasitic R and C) must agree with
the cell's functional model (``vmodel.truth_table``) for every input vector, at a typical corner
(tt, 1.80 V, 25 C) and a slow corner (ss, 1.60 V, 100 C).

``simulate`` builds one transient deck per corner and runs one ngspice process per corner (the
corners run side by side), in ``build/pexsim/<cell>/<corner>/`` with the kit's ``spinit`` copied
to ``.spiceinit`` beside the deck. The stimulus starts at the all-zero vector and walks an
Euler circuit of the input hypercube: every vector is visited and every single-input transition
(each input toggled from each vector, both directions) happens once. Each step holds for
``period`` seconds; inputs move with linear ramps of ``slew`` seconds (0-100 %). Every output is
loaded with ``load`` farads to ground.

At the end of each step every output must be within 10 % of the rail that the model predicts
(>= 0.9 VDD for 1, <= 0.1 VDD for 0). For each step whose output changes, the 50 %-50 % delay from
the toggled input to the output is measured; per corner the worst rise and fall delays and the
output swing (lowest settled high level, highest settled low level) are reported.

Cells with no logic: ``tie_levels`` (DC output levels under a 10 uA load and under 10 kOhm to
the opposite rail) and ``decap_capacitance`` (VPWR-VGND small-signal capacitance at 1 MHz).
"""
from __future__ import annotations

import math
import os
import re
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import library
from ..report import BadInput

REPO = library.REPO
BUILD = library.BUILD / "pexsim"


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str        # section of sky130.lib.spice
    vdd: float
    temp: float


CORNERS = {"tt": Corner("tt", "tt", 1.80, 25.0), "ss": Corner("ss", "ss", 1.60, 100.0),
           "ff": Corner("ff", "ff", 1.95, -40.0)}     # ff: characterization's third corner (signoff runs tt, ss)
LEVEL_FRACTION = 0.10          # outputs must settle within 10 % of the rail
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
NGSPICE_THREADS = 1            # OpenMP threads per ngspice (see spiceinit)
NGSPICE_CPU_S = 300            # hang guard per ngspice run, in CPU seconds (the same on a loaded machine)
NGSPICE_TIMEOUT = 1800         # wall-clock guard (s), for a run that waits without using CPU


def _cpu_limit():
    import resource
    resource.setrlimit(resource.RLIMIT_CPU, (NGSPICE_CPU_S, NGSPICE_CPU_S + 5))


class PexSimError(BadInput):
    """Bad input (netlist, pins, table): the message names the file or pin."""


# ----------------------------------------------------------------------------- netlist helpers

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PexSimError("PDK_ROOT is not set (it must hold sky130A)")
    return Path(root)


def _logical_lines(text: str):
    """SPICE lines with '+' continuations joined (comments dropped)."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_ports(netlist, subckt: str) -> list:
    """Port order of ``subckt`` as written on its .subckt line."""
    netlist = Path(netlist)
    for line in _logical_lines(netlist.read_text()):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == subckt.lower():
            return [p for p in f[2:] if "=" not in p]
    raise PexSimError(f"{netlist}: no .subckt {subckt}")


def _prepare(netlist: Path, subckt: str, rundir: Path) -> list:
    """Copy the netlist beside the deck (without any '.end' line) and the kit's spinit."""
    ports = subckt_ports(netlist, subckt)
    rundir.mkdir(parents=True, exist_ok=True)
    text = "\n".join(l for l in netlist.read_text().splitlines()
                     if l.strip().lower() != ".end")
    (rundir / "cell.spice").write_text(text + "\n")
    (rundir / ".spiceinit").write_text(spiceinit())
    return ports


def spiceinit() -> str:
    """The kit's spinit plus ``num_threads``: one OpenMP thread per ngspice. Our runs go side by side
    on every core, and two threads per process on a full machine made a flop deck 4x slower in wall
    time (dffr_1 function deck: 26 s with one thread, 104 s with two, 8 other ngspice running; 10 s
    and 9.5 s on an idle machine)."""
    spinit = pdk_root() / "sky130A/libs.tech/ngspice/spinit"
    if not spinit.exists():
        raise PexSimError(f"kit spinit not found under $PDK_ROOT ({spinit})")
    return spinit.read_text() + f"\nset num_threads={NGSPICE_THREADS}\n"


def _model_lib() -> Path:
    lib = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.exists():
        raise PexSimError(f"kit model library not found under $PDK_ROOT ({lib})")
    return lib


def _instance(name: str, subckt: str, ports: list, nodes: dict) -> str:
    """Instance line; supplies: VPWR/VPB -> vpwr, VGND/VNB -> 0, others from ``nodes``."""
    conn = []
    for p in ports:
        u = p.upper()
        if p in nodes:
            conn.append(nodes[p])
        elif u in ("VPWR", "VPB"):
            conn.append("vpwr")
        elif u in ("VGND", "VNB"):
            conn.append("0")
        else:
            raise PexSimError(f"port {p} of {subckt} is not an input, output or supply pin")
    return f"{name} {' '.join(conn)} {subckt}"


def _deck_head(title: str, corner: Corner) -> list:
    return [f"* {title} ({corner.name}, {corner.vdd:.2f} V, {corner.temp:g} C)",
            f".lib {_model_lib()} {corner.lib}",
            ".include cell.spice",
            f".temp {corner.temp:g}",
            f".param supply={corner.vdd}",
            f"VPWR vpwr 0 {corner.vdd}"]


def _run_decks(jobs: dict) -> dict:
    """jobs: corner -> (rundir, deck_text). One ngspice per corner, all at once.

    Returns corner -> (returncode or None on timeout, log text, seconds)."""
    procs = {}
    for c, (rundir, deck) in jobs.items():
        (rundir / "deck.sp").write_text(deck)
        for stale in rundir.glob("*.txt"):
            stale.unlink()
        log = open(rundir / "ngspice.log", "w")
        procs[c] = (subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=rundir, stdout=log,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                     preexec_fn=_cpu_limit),
                    log, time.monotonic())
    out = {}
    for c, (p, log, t0) in procs.items():
        try:
            rc = p.wait(timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            p.kill()
            p.wait()
            rc = None
        dt = time.monotonic() - t0
        log.close()
        out[c] = (rc, (jobs[c][0] / "ngspice.log").read_text(errors="replace"), dt)
    return out


def _ngspice_error(rc, log: str) -> str | None:
    if rc is None:
        return f"ngspice timed out after {NGSPICE_TIMEOUT} s wall clock"
    if rc in (-signal.SIGXCPU, -signal.SIGKILL):
        return f"ngspice used more than {NGSPICE_CPU_S} s of CPU"
    bad = [l.strip() for l in log.splitlines()
           if re.search(r"\b(error|singular matrix|timestep too small|no such|not found|"
                        r"unknown subckt|could not find)\b", l, re.I)
           and "warning" not in l.lower()]
    if rc != 0:
        return f"ngspice exit {rc}: " + ("; ".join(bad[:3]) or log.strip()[-300:])
    if bad:
        return "ngspice: " + "; ".join(bad[:3])
    return None


def _floating(log: str) -> str | None:
    """ngspice's "singular matrix: check node X" names a node with no DC path (an opened net)."""
    nodes = sorted(set(re.findall(r"singular matrix:\s+check node\s+(\S+)", log, re.I)))
    return ("floating node(s) (singular matrix): " + ", ".join(nodes)) if nodes else None


def _read_wrdata(path: Path):
    """(names, columns) from a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    cols = [[] for _ in names]
    for l in lines[1:]:
        f = l.split()
        if len(f) != len(names):
            continue
        for i, v in enumerate(f):
            cols[i].append(float(v))
    return names, cols


def _interp(t: list, y: list, x: float) -> float:
    lo, hi = 0, len(t) - 1
    if x <= t[0]:
        return y[0]
    if x >= t[hi]:
        return y[hi]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def _crossing(t: list, y: list, level: float, t0: float, t1: float, rising: bool) -> float | None:
    """First time in [t0, t1] that y crosses ``level`` in the given direction."""
    import bisect
    i = max(bisect.bisect_left(t, t0), 1)
    while i < len(t) and t[i - 1] <= t1:
        a, b = y[i - 1], y[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if tc >= t0:
                return tc
        i += 1
    return None


# ----------------------------------------------------------------------------- stimulus

def transition_sequence(n: int) -> list:
    """Vectors from all-zero along an Euler circuit of the directed n-cube.

    Consecutive vectors differ in one input; every vector appears and every (vector, input)
    toggle occurs exactly once, so the list has n * 2**n + 1 entries (1 for n = 0)."""
    start = (0,) * n
    if n == 0:
        return [start]
    unused = {}
    for k in range(2 ** n):
        v = tuple((k >> (n - 1 - i)) & 1 for i in range(n))
        unused[v] = [tuple(b ^ (j == i) for j, b in enumerate(v)) for i in range(n)]
    stack, path = [start], []
    while stack:                              # Hierholzer
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    return path


# ----------------------------------------------------------------------------- results

@dataclass
class VectorResult:
    inputs: tuple
    expected: tuple
    volts: tuple            # worst settled level per output over all visits (V)
    passed: bool


@dataclass
class Transition:
    step: int
    time: float             # start of the input ramp (s)
    input: str
    output: str
    rising: bool            # output direction
    delay: float | None     # 50 %-50 % (s); None if the output never crossed


@dataclass
class CornerResult:
    corner: str
    vdd: float
    temp: float
    passed: bool
    vectors: list = field(default_factory=list)       # VectorResult, in table order
    transitions: list = field(default_factory=list)   # Transition
    rise_delay: dict = field(default_factory=dict)    # output -> worst rise delay (s)
    fall_delay: dict = field(default_factory=dict)    # output -> worst fall delay (s)
    min_high: dict = field(default_factory=dict)      # output -> lowest settled high (V)
    max_low: dict = field(default_factory=dict)       # output -> highest settled low (V)
    seconds: float = 0.0                              # ngspice wall time
    error: str | None = None
    rundir: str = ""

    @property
    def max_rise(self):
        v = [d for d in self.rise_delay.values() if d is not None]
        return max(v) if v else None

    @property
    def max_fall(self):
        v = [d for d in self.fall_delay.values() if d is not None]
        return max(v) if v else None

    def failures(self) -> list:
        msgs = [self.error] if self.error else []
        for v in self.vectors:
            if not v.passed:
                msgs.append(f"{self.corner} vector {v.inputs}: expected {v.expected}, "
                            f"got {tuple(round(x, 3) for x in v.volts)} V")
        return msgs


@dataclass
class PexSimResult:
    cell: str
    inputs: list
    outputs: list
    corners: dict                                     # corner name -> CornerResult

    @property
    def passed(self) -> bool:
        return bool(self.corners) and all(c.passed for c in self.corners.values())

    def failures(self) -> list:
        return [m for c in self.corners.values() for m in c.failures()]


def _ps(x):
    return "-" if x is None else f"{x * 1e12:.0f}"


def markdown_header() -> str:
    return ("| cell | corner | vectors | result | max rise (ps) | max fall (ps) "
            "| min high (V) | max low (V) | ngspice (s) |\n"
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- |")


def markdown_row(result: PexSimResult, corner: str | None = None) -> str:
    """One Markdown table row per corner (joined by newlines); see ``markdown_header``."""
    rows = []
    for name, c in result.corners.items():
        if corner is not None and name != corner:
            continue
        npass = sum(v.passed for v in c.vectors)
        hi = min(c.min_high.values()) if c.min_high else None
        lo = max(c.max_low.values()) if c.max_low else None
        res = "pass" if c.passed else ("error" if c.error else "FAIL")
        rows.append(f"| {result.cell} | {name} ({c.vdd:.2f} V, {c.temp:g} C) "
                    f"| {npass}/{len(c.vectors)} | {res} | {_ps(c.max_rise)} | {_ps(c.max_fall)} "
                    f"| {'-' if hi is None else f'{hi:.3f}'} | {'-' if lo is None else f'{lo:.3f}'} "
                    f"| {c.seconds:.1f} |")
    return "\n".join(rows)


def summary_cell(result: PexSimResult) -> str:
    """Short text for a summary table cell, e.g. 'pass/pass' (tt/ss)."""
    return "/".join("pass" if c.passed else "FAIL" for c in result.corners.values())


# ----------------------------------------------------------------------------- transient check

def _check_table(table: dict, n_in: int, n_out: int):
    want = 2 ** n_in
    if len(table) != want:
        raise PexSimError(f"truth table has {len(table)} rows, {want} expected for {n_in} inputs")
    for k, v in table.items():
        if len(k) != n_in or len(v) != n_out:
            raise PexSimError(f"truth table row {k} -> {v} does not fit {n_in} inputs, "
                              f"{n_out} outputs")


def simulate(netlist, subckt: str, inputs, outputs, table: dict, *, cell: str | None = None,
             corners=("tt", "ss"), period: float = 2e-9, slew: float = 80e-12,
             load: float = 5e-15, tstep: float = 2e-12, rundir=None) -> PexSimResult:
    """Transient check of ``subckt`` in ``netlist`` against ``table`` (from ``vmodel``).

    ``inputs``/``outputs``: pin names in the order of the table's tuples. Supply pins VPWR, VGND
    (and VPB -> VPWR, VNB -> VGND if they are ports) are driven; any other port is an error.
    """
    netlist = Path(netlist)
    inputs, outputs = list(inputs), list(outputs)
    cell = cell or subckt
    _check_table(table, len(inputs), len(outputs))
    if not outputs:
        raise PexSimError("no outputs to check")
    base = Path(rundir) if rundir else BUILD / cell
    seq = transition_sequence(len(inputs))
    t_end = period * len(seq)
    jobs, ports = {}, None
    for cname in corners:
        c = CORNERS[cname]
        d = base / cname
        ports = _prepare(netlist, subckt, d)
        missing = [p for p in inputs + outputs if p not in ports]
        if missing:
            raise PexSimError(f"{netlist}: {subckt} has no port(s) {missing} (ports {ports})")
        nodes = {p: f"in_{p.lower()}" for p in inputs}
        nodes.update({p: f"out_{p.lower()}" for p in outputs})
        lines = _deck_head(f"pexsim {cell}", c)
        for i, p in enumerate(inputs):
            pts = [(0.0, seq[0][i] * c.vdd)]
            for k in range(1, len(seq)):
                if seq[k][i] != seq[k - 1][i]:
                    t0 = k * period
                    pts += [(t0, seq[k - 1][i] * c.vdd), (t0 + slew, seq[k][i] * c.vdd)]
            pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
            lines.append(f"V_{p} {nodes[p]} 0 PWL({pwl})")
        for p in outputs:
            lines.append(f"CL_{p} {nodes[p]} 0 {load:.6g}")
        lines.append(_instance("XDUT", subckt, ports, nodes))
        vecs = " ".join(f"v({nodes[p]})" for p in inputs + outputs)
        lines += [".control", f"tran {tstep:.6g} {t_end:.6g} 0 {tstep:.6g}",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {vecs}",
                  "quit", ".endc", ".end", ""]
        jobs[cname] = (d, "\n".join(lines))
    runs = _run_decks(jobs)
    res = PexSimResult(cell, inputs, outputs, {})
    for cname in corners:
        c = CORNERS[cname]
        d = jobs[cname][0]
        rc, log, secs = runs[cname]
        cr = CornerResult(cname, c.vdd, c.temp, False, seconds=secs, rundir=str(d))
        res.corners[cname] = cr
        err = _ngspice_error(rc, log)
        if err is None and not (d / "wave.txt").exists():
            err = "ngspice wrote no waveform"
        if err:
            cr.error = err
            cr.vectors = [VectorResult(k, v, tuple(math.nan for _ in outputs), False)
                          for k, v in table.items()]
            continue
        names, cols = _read_wrdata(d / "wave.txt")
        t = cols[0]
        wave = {}
        for p in inputs + outputs:
            key = f"v({nodes_name(p, p in inputs)})"
            if key not in names:
                cr.error = f"waveform has no {key}"
                break
            wave[p] = cols[names.index(key)]
        if cr.error:
            continue
        if t[-1] < t_end * 0.999:
            cr.error = f"transient stopped at {t[-1]:.3g} s of {t_end:.3g} s"
            continue
        hi_lim, lo_lim, mid = (1 - LEVEL_FRACTION) * c.vdd, LEVEL_FRACTION * c.vdd, c.vdd / 2
        worst = {}          # vector -> [worst volts per output], passed
        for k, vec in enumerate(seq):
            ts = (k + 1) * period - min(20e-12, period / 10)
            exp = table[vec]
            volts = [_interp(t, wave[p], ts) for p in outputs]
            ok = []
            for j, p in enumerate(outputs):
                v, e = volts[j], exp[j]
                if e == 1:
                    ok.append(v >= hi_lim)
                    cr.min_high[p] = min(cr.min_high.get(p, v), v)
                elif e == 0:
                    ok.append(v <= lo_lim)
                    cr.max_low[p] = max(cr.max_low.get(p, v), v)
                else:
                    ok.append(False)
            w = worst.setdefault(vec, [list(volts), True])
            for j, e in enumerate(exp):    # keep the level farthest from the expected rail
                if e == 1:
                    w[0][j] = min(w[0][j], volts[j])
                elif e == 0:
                    w[0][j] = max(w[0][j], volts[j])
            w[1] = w[1] and all(ok)
            if k == 0:
                continue
            prev = seq[k - 1]
            toggled = [inputs[i] for i in range(len(inputs)) if vec[i] != prev[i]]
            t0 = k * period
            for j, p in enumerate(outputs):
                a, b = table[prev][j], exp[j]
                if a is None or b is None or a == b:
                    continue
                rising = b == 1
                tc = _crossing(t, wave[p], mid, t0, (k + 1) * period, rising)
                delay = None if tc is None else tc - (t0 + slew / 2)
                cr.transitions.append(Transition(k, t0, toggled[0], p, rising, delay))
                store = cr.rise_delay if rising else cr.fall_delay
                if delay is None:
                    store.setdefault(p, None)
                elif store.get(p) is None or delay > store[p]:
                    store[p] = delay
        cr.vectors = [VectorResult(k, v, tuple(worst[k][0]), worst[k][1])
                      for k, v in table.items()]
        cr.error = _floating(log)
        cr.passed = cr.error is None and all(v.passed for v in cr.vectors)
    return res


def nodes_name(pin: str, is_input: bool) -> str:
    return f"{'in' if is_input else 'out'}_{pin.lower()}"


def simulate_model(netlist, subckt: str, model, *, module: str | None = None, **kw) -> PexSimResult:
    """``simulate`` with pins and truth table read from a Verilog model file."""
    from ..tools import vmodel
    ports = vmodel.parse_ports(model, module)
    table = vmodel.truth_table(model, module)
    return simulate(netlist, subckt, ports.inputs, ports.outputs, table, **kw)


# ----------------------------------------------------------------------------- cells with no logic

@dataclass
class TieResult:
    cell: str
    corners: dict          # corner -> {output: {"level": 0/1, "i_load": V, "r_load": V}}
    passed: dict           # corner -> bool
    seconds: dict          # corner -> ngspice wall time
    errors: dict           # corner -> message

    @property
    def ok(self) -> bool:
        return bool(self.passed) and all(self.passed.values())


def _echo_values(log: str) -> dict:
    vals = {}
    for m in re.finditer(r"^RES\s+(\S+)\s+(\S+)", log, re.M):
        try:
            vals[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return vals


def tie_levels(netlist, subckt: str, outputs, *, cell: str | None = None,
               corners=("tt", "ss"), i_load: float = 10e-6, r_load: float = 10e3,
               rundir=None) -> TieResult:
    """DC output levels of a tie cell, each output loaded (a) by ``i_load`` drawn towards the
    opposite rail and (b) by ``r_load`` to the opposite rail. ``outputs``: {pin: level} (or pin
    names HI/LO). Pass: every level within 10 % of its rail in both load cases."""
    netlist = Path(netlist)
    cell = cell or subckt
    if not isinstance(outputs, dict):
        lv = {"HI": 1, "LO": 0}
        try:
            outputs = {p: lv[p.upper()] for p in outputs}
        except KeyError as e:
            raise PexSimError(f"give the level of tie output {e} as a dict") from None
    base = Path(rundir) if rundir else BUILD / cell
    jobs = {}
    for cname in corners:
        c = CORNERS[cname]
        d = base / cname
        ports = _prepare(netlist, subckt, d)
        missing = [p for p in outputs if p not in ports]
        if missing:
            raise PexSimError(f"{netlist}: {subckt} has no port(s) {missing} (ports {ports})")
        lines = _deck_head(f"tie levels {cell}", c)
        echo = []
        for case in ("i", "r"):
            nodes = {p: f"{case}_{p.lower()}" for p in outputs}
            lines.append(_instance(f"X{case}", subckt, ports, nodes))
            for p, lvl in outputs.items():
                n = nodes[p]
                if case == "i":   # current source: from n to 0 draws current out of a high pin
                    lines.append(f"I_{n} {n} 0 {i_load:.6g}" if lvl else f"I_{n} vpwr {n} {i_load:.6g}")
                else:
                    lines.append(f"R_{n} {n} {'0' if lvl else 'vpwr'} {r_load:.6g}")
                echo.append(f"echo RES {case}:{p} $&v({n})")
        lines += [".control", "op"] + echo + ["quit", ".endc", ".end", ""]
        jobs[cname] = (d, "\n".join(lines))
    runs = _run_decks(jobs)
    res = TieResult(cell, {}, {}, {}, {})
    for cname in corners:
        c = CORNERS[cname]
        rc, log, secs = runs[cname]
        res.seconds[cname] = secs
        err = _ngspice_error(rc, log) or _floating(log)
        vals = _echo_values(log)
        levels, ok = {}, err is None
        for p, lvl in outputs.items():
            vi, vr = vals.get(f"i:{p}"), vals.get(f"r:{p}")
            levels[p] = {"level": lvl, "i_load": vi, "r_load": vr}
            for v in (vi, vr):
                if v is None:
                    ok = False
                    err = err or f"no DC level for {p}"
                elif lvl and v < (1 - LEVEL_FRACTION) * c.vdd:
                    ok = False
                elif not lvl and v > LEVEL_FRACTION * c.vdd:
                    ok = False
        res.corners[cname], res.passed[cname] = levels, ok
        if err:
            res.errors[cname] = err
    return res


@dataclass
class DecapResult:
    cell: str
    cap_ff: dict           # corner -> VPWR-VGND capacitance (fF) at ``freq``
    leak_na: dict          # corner -> DC supply current (nA)
    seconds: dict
    errors: dict
    freq: float = 1e6

    @property
    def ok(self) -> bool:
        return not self.errors and bool(self.cap_ff) and all(v > 0 for v in self.cap_ff.values())


def decap_capacitance(netlist, subckt: str, *, cell: str | None = None, corners=("tt", "ss"),
                      freq: float = 1e6, rundir=None) -> DecapResult:
    """Small-signal VPWR-VGND capacitance (AC, 1 V at ``freq`` on VPWR biased at VDD), in fF,
    and the DC supply current (leakage) in nA."""
    netlist = Path(netlist)
    cell = cell or subckt
    base = Path(rundir) if rundir else BUILD / cell
    jobs = {}
    for cname in corners:
        c = CORNERS[cname]
        d = base / cname
        ports = _prepare(netlist, subckt, d)
        lines = _deck_head(f"decap {cell}", c)
        lines[-1] = f"VPWR vpwr 0 DC {c.vdd} AC 1"
        lines.append(_instance("XDUT", subckt, ports, {}))
        lines += [".control", "op", "echo RES leak $&i(VPWR)",
                  f"ac lin 1 {freq:.6g} {freq:.6g}",
                  f"let cap = -imag(i(VPWR)) / (2 * 3.14159265358979 * {freq:.6g})",
                  "echo RES cap $&cap", "quit", ".endc", ".end", ""]
        jobs[cname] = (d, "\n".join(lines))
    runs = _run_decks(jobs)
    res = DecapResult(cell, {}, {}, {}, {}, freq)
    for cname in corners:
        rc, log, secs = runs[cname]
        res.seconds[cname] = secs
        err = _ngspice_error(rc, log) or _floating(log)
        vals = _echo_values(log)
        if err is None and ("cap" not in vals or "leak" not in vals):
            err = "ngspice printed no capacitance"
        if err:
            res.errors[cname] = err
            continue
        res.cap_ff[cname] = vals["cap"] * 1e15
        res.leak_na[cname] = abs(vals["leak"]) * 1e9
    return res
