"""margins: sleep-switch domino margins on the extracted netlists, all cells in one transient ngspice
process per temperature (and one leakage op per cell).

Issue 6, use case 5; issue 14 (three temperatures). Every domino cell (``kind = "domino"``) is
instantiated, many times, in ONE transient ngspice deck on its R+C extraction (``extraction.current``),
and each cell's leakage instances in a small op deck of their own (a single op over every cell did not
converge at -40 C; an instance whose op still leaves its state is solved again alone), at each of
``TEMPS_C`` = -40, 25, 100 C (the three temperatures at once). Corner tt, 1.80 V, temperature by ``.temp``; clock ``PERIOD`` = 2 ns (500 MHz,
50 % duty: the paper used 1 GHz in 0.18 um; our 4-high lvt stacks evaluate in about 0.33 ns at tt and
0.6 ns at ss, so 500 MHz is what these SKY130 cells support with margin at both corners); X loaded with 10 fF (the paper's load).

1. Sleep entry (pass mark): a sleep-switch cell evaluates the vector that leaves its dynamic node
   high (all data inputs 0), CLK is then held high and SLEEP rises 0.1 ns after the clock edge; X must
   be within 10 % of VDD before one clock period has passed since SLEEP rose.
2. Sleep leakage spread: VPWR current (DC operating point, state set by the vector) for every data
   vector: the sleep cell slept (CLK 1, SLEEP 1), the sleep cell awake with CLK gated high, and the plain
   dual-Vt (_dvt) and low-Vt (_lvt) cells with CLK gated high (AND2, AND4, AO21, AO22: every function with a
   cell of each style; the comparisons pair cells by function, so a new style variant joins them by itself). The state after
   evaluation is given by a nodeset on X (X = f(v)); min / max and the per-vector ratio (like Fig. 5).
3. Noise immunity (paper's definition): a DC noise voltage Vn on every data input (and SLEEP on
   sleep-switch cells) with the 50 % duty clock; the output noise is the peak of X during the second
   evaluation; the noise immunity is the Vn at which that peak equals Vn (bisected, NOISE_ITER steps
   on [0, VDD]). Reported per cell and as degradation against the _lvt cell of the same function.
4. Sleep/wake overhead and break-even idle cycles: per vector and temperature, the energy drawn from
   VPWR and from the SLEEP driver from the start of an idle period to the end of the wake-up precharge,
   less leakage over that window, is the idle overhead E_ovh; the sleep cell's sleep/wake overhead is
   E_ovh(slept) - E_ovh(awake, SLEEP low) of the same cell. Break-even
   N = (E_ovh(sleep) - E_ovh(other)) / ((P_leak(other) - P_leak(sleep)) * PERIOD), against the _lvt and
   _dvt cells, from that temperature's overheads and leakages. Reported beside the paper's 42 / 57
   cycles; not a pass mark.
5. Active mode: CLK-to-X evaluation delay (50 %-50 %) and VPWR energy per cycle while the longest
   branch evaluates every cycle, for every domino cell (the three styles of AND2, AND4, AO21 and AO22).
"""
from __future__ import annotations

import ast
import dataclasses
import itertools
import json
import math
import re
from dataclasses import dataclass, field
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import library, pexsim
from ..progress import Progress
from .dominosim import cell_pins
from .pexsim import CORNERS, LEVEL_FRACTION
from ..report import BadInput, Report, ToolError

PERIOD = 2e-9
SLEW = 50e-12
LOAD = 10e-15
IDLE_CYCLES = 2
TSTEP = 10e-12
PAPER = {"leak_ratio_dvt": "167x to 714x", "leak_ratio_lvt": "461x to 830x", "noise_degradation": "11.3 % to 14.9 %",
         "break_even_lvt": 42, "break_even_dvt": 57, "speedup_vs_lvt": "12 % to 21 %", "power_vs_lvt": "14.4 % to 14.6 % less"}


@dataclass
class DCell:
    name: str
    key: str
    netlist: Path
    ins: list
    has_sleep: bool
    branches: list
    func: str = ""            # e.g. "and4"
    style: str = "sleep"      # sleep | dvt | lvt
    ports: list = field(default_factory=list)
    dyn: str | None = None    # the extraction's node at the output inverter's gate (the dynamic node), if found

    def f(self, v) -> int:
        val = dict(zip(self.ins, v))
        return int(any(all(val[p] for p in b) for b in self.branches))

    def crit(self) -> tuple:
        """The longest branch on, every other input 0."""
        b = max(self.branches, key=len)
        return tuple(int(p in b) for p in self.ins)


def describe(cell, netlist: Path) -> DCell:
    ins, has_sleep = cell_pins(cell)
    text = (cell.folder / "netlist.py").read_text()
    m = re.search(r"^BRANCHES\s*=\s*(.+)$", text, re.M)
    if not m:
        raise BadInput(f"{cell.folder / 'netlist.py'}: no BRANCHES = [...] line")
    branches = ast.literal_eval(m.group(1))
    sm = re.search(r'^STYLE\s*=\s*"(\w+)"', text, re.M)
    style = sm.group(1) if sm else ("sleep" if has_sleep else "dvt")
    func = re.sub(r"^d|_\d+(_lvt|_dvt)?$", "", cell.key)
    if not Path(netlist).exists():
        raise BadInput(f"{netlist}: extracted netlist missing (run pollen-audit signoff first)")
    return DCell(cell.name, cell.key, Path(netlist), ins, has_sleep, branches, func, style,
                 pexsim.subckt_ports(netlist, cell.name), dyn_node(netlist))


def dyn_node(netlist: Path) -> str | None:
    """The node at the gate of the output pfet (a pfet between X and VPWR) of an extracted domino cell:
    the dynamic node, for the leakage op's nodeset. None when no single such gate is found (e.g. a
    netlist in another form)."""
    gates = set()
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][:1] in "Xx" and "pfet" in tok[5]:
            d, g, s = (t.split(".")[0] for t in (tok[1], tok[2], tok[3]))
            if {d, s} == {"X", "VPWR"}:
                gates.add(tok[2])
    return gates.pop() if len(gates) == 1 else None


# ----------------------------------------------------------------------------- deck building
class Deck:
    """One ngspice circuit holding every instance; each DUT has its own VPWR source."""

    SECTIONS = ("main", "noise")

    def __init__(self, vdd: float):
        self.vdd = vdd
        self.sec = {s: [] for s in self.SECTIONS}   # one circuit each, loaded into the same ngspice; the
        self.lines = self.sec["main"]              # leakage circuits "leak0", "leak1", ... are added by use()
        self.n = 0
        self.sources: set[str] = set()
        self.inst_lines: dict[str, list] = {}       # instance -> its lines (a leakage op may be re-run alone)

    def use(self, section: str) -> None:
        self.lines = self.sec.setdefault(section, [])

    def leak_sections(self) -> list[str]:
        return sorted((k for k in self.sec if k.startswith("leak")), key=lambda k: int(k[4:]))

    def inst(self, c: DCell, tag: str, srcs: dict, shared: dict | None = None,
             nodeset_x: float | None = None) -> str:
        """One DUT; srcs: pin -> 'DC v' or 'PWL(...)' text (a source per pin); shared: pin -> node
        driven by a source the caller adds (e.g. one noise source on every data input)."""
        self.n += 1
        p = f"u{self.n}"
        start = len(self.lines)
        nodes = {"VPWR": f"{p}_vp", "VPB": f"{p}_vp", "X": f"{p}_x"}
        for pin, s in srcs.items():
            nodes[pin] = f"{p}_{pin.lower()}"
            self.lines.append(f"V{p}_{pin} {nodes[pin]} 0 {s}")
            self.sources.add(f"V{p}_{pin}".lower())
        nodes.update(shared or {})
        self.lines.append(f"V{p}_VDD {p}_vp 0 {self.vdd}")
        self.lines.append(f"C{p}_L {p}_x 0 {LOAD:.6g}")
        self.lines.append(pexsim._instance(f"X{p}", c.name, c.ports, nodes))
        if nodeset_x is not None:
            self.lines.append(f".nodeset v({p}_x)={nodeset_x:.4g}")
            if c.dyn:        # and the dynamic node opposite (X = 1: discharged), so that Newton starts in the state
                self.lines.append(f".nodeset v(x{p}.{c.dyn.lower()})={self.vdd - nodeset_x:.4g}")
        self.lines.append(f"* {p}: {c.name} {tag}")
        self.inst_lines[p] = self.lines[start:]
        return p


def _pwl(points, vdd) -> str:
    """points: [(t, level 0/1)], steps with SLEW ramps starting at t."""
    out = []
    prev = None
    for t, v in points:
        if prev is None:
            out.append((0.0, v))
        elif v != prev:
            out += [(t, prev), (t + SLEW, v)]
        prev = v
    return "PWL(" + " ".join(f"{a:.6g} {b * vdd:.6g}" for a, b in out) + ")"


def clock_points(t_end: float, hold_from: float | None = None, hold_to: float | None = None):
    """CLK, 50 % duty: low in the first half of each period, high in the second; held high from
    ``hold_from`` (a rising edge) until ``hold_to`` (then low for half a period, then high)."""
    T = PERIOD
    pts, t = [], 0.0
    while t < t_end - 1e-15:
        if hold_from is not None and t >= hold_from:
            break
        pts += [(t, 0), (t + T / 2, 1)]
        t += T
    if hold_from is not None:
        pts.append((hold_from, 1))
        if hold_to is not None:
            pts += [(hold_to, 0), (hold_to + T / 2, 1)]
    return pts


@dataclass
class Timing:
    """The stimulus times (s) of one run, all derived from PERIOD."""
    T: float = PERIOD

    @property
    def t_hold(self):          # the rising edge after which CLK is held high (sleep entry / idle)
        return 1.5 * self.T

    @property
    def t_sl(self):            # SLEEP rises 0.1 ns after that edge (the paper: after the clock edge)
        return self.t_hold + 0.1e-9

    @property
    def t_sl_idle(self):       # idle periods: SLEEP rises half a period after that edge, once the slowest
        return self.t_hold + self.T / 2   # evaluation (0.67 ns: low-Vt AND4 at 100 C) is over

    @property
    def t_wake(self):          # SLEEP falls; CLK falls T/4 later (wake-up precharge)
        return self.t_hold + IDLE_CYCLES * self.T

    @property
    def t_clk_back(self):
        return self.t_wake + self.T / 4

    @property
    def t_end(self):
        return max(self.t_clk_back + self.T, self.t_sl + 1.25 * self.T, 4.25 * self.T)

    @property
    def t_noise(self):         # noise runs: the op (CLK low: precharged) then one cycle; measured in
        return 1.25 * self.T   # the evaluation half and a quarter period after it (X's peak)


def noise_insts(d: Deck, cells: list[DCell], tm: Timing, jobs: dict) -> None:
    """Section "noise" of ``d``: per cell one instance with one DC source Vn on every data input (and SLEEP)
    and the 50 % clock; ``jobs["noise"][cell] = (instance, source)``."""
    d.use("noise")
    for c in cells:
        p = f"n{len(jobs['noise']) + 1}"
        shared = {pin: f"{p}_vn" for pin in c.ins + (["SLEEP"] if c.has_sleep else [])}
        d.lines.append(f"V{p}_N {p}_vn 0 DC 0")
        u = d.inst(c, "noise", {"CLK": _pwl(clock_points(tm.t_end), d.vdd)}, shared=shared)
        jobs["noise"][c.name] = (u, f"V{p}_N")


def build(cells: list[DCell], vdd: float):
    d = Deck(vdd)
    tm = Timing()
    jobs = {"sleep_entry": {}, "leak": [], "noise": {}, "idle": [], "active": {}}
    d.use("main")
    # 1. sleep entry: one cycle with every data input 0 (the dynamic node stays high), CLK held high
    #    from t_hold, SLEEP rises at t_sl and stays high
    for c in cells:
        if c.has_sleep:
            srcs = {p: "DC 0" for p in c.ins}
            srcs["CLK"] = _pwl(clock_points(tm.t_end, tm.t_hold, None), vdd)
            srcs["SLEEP"] = _pwl([(0, 0), (tm.t_sl, 1)], vdd)
            jobs["sleep_entry"][c.name] = d.inst(c, "sleep entry", srcs)
    # 2. leakage (DC operating point, a circuit of its own): per vector, slept / awake (sleep cells)
    #    or CLK-gated; the state a precharge + evaluation leaves (X = f(v); slept: X = 1) is set by a
    #    nodeset on X and checked after the op (a nodeset only guides the solution).
    #    (A DC sweep of CLK from 0 to VDD, continuing each point from the last, would avoid the
    #    nodesets, but ngspice jumps from the dyn-high state to the discharged one at CLK = 1.655 V
    #    for a vector with the top input high: it does not follow the physical state.)
    #    One leakage circuit per cell ("leak<k>", each its own op): a single op over every instance of
    #    every cell did not converge at -40 C (ngspice fell back to gmin stepping past the CPU guard and
    #    left some awake states wrong), while each cell's circuit alone settles in its state.
    for k, c in enumerate(cells):
        d.use(f"leak{k}")
        d.lines += [f"VLK_CLK lk_clk 0 DC {vdd}", f"VLK_1 lk_1 0 DC {vdd}"]
        for v in itertools.product((0, 1), repeat=len(c.ins)):
            modes = [("slept", 1), ("awake", 0)] if c.has_sleep else [("clk-gated", None)]
            for mode, sl in modes:
                shared = {pin: ("lk_1" if b else "0") for pin, b in zip(c.ins, v)}
                shared["CLK"] = "lk_clk"
                if c.has_sleep:
                    shared["SLEEP"] = "lk_1" if sl else "0"
                x = 1 if (c.f(v) or sl) else 0          # the state X must be in
                jobs["leak"].append((c.name, v, mode, d.inst(c, f"leak {mode} {''.join(map(str, v))}",
                                                               {}, shared=shared, nodeset_x=x * vdd), x))
    # 3. noise: one DC source Vn on every data input (and SLEEP), 50 % clock; bisected in .control,
    #    a circuit of its own (its NOISE_ITER short transients do not carry the other instances)
    noise_insts(d, cells, tm, jobs)
    # 4. idle entry / exit energy per vector: every sleep cell slept and, the same idle period with
    #    SLEEP held low, awake (the difference is its sleep/wake overhead); the dual-Vt / low-Vt cells
    #    of a function that has a sleep cell, CLK-gated (for the break-even)
    d.use("main")
    sleep_funcs = {x.func for x in cells if x.has_sleep}
    for c in cells:
        if not (c.has_sleep or c.func in sleep_funcs):
            continue
        for v in itertools.product((0, 1), repeat=len(c.ins)):
            for mode in (("slept", "awake") if c.has_sleep else ("clk-gated",)):
                srcs = {p: f"DC {b * vdd}" for p, b in zip(c.ins, v)}
                srcs["CLK"] = _pwl(clock_points(tm.t_end, tm.t_hold, tm.t_clk_back), vdd)
                if mode == "slept":
                    srcs["SLEEP"] = _pwl([(0, 0), (tm.t_sl_idle, 1), (tm.t_wake, 0)], vdd)
                elif mode == "awake":
                    srcs["SLEEP"] = "DC 0"
                jobs["idle"].append((c.name, v, mode,
                                     d.inst(c, f"idle {mode} {''.join(map(str, v))}", srcs)))
    # 5. active: the longest branch evaluates every cycle
    for c in cells:
        v = c.crit()
        srcs = {p: f"DC {b * vdd}" for p, b in zip(c.ins, v)}
        srcs["CLK"] = _pwl(clock_points(tm.t_end), vdd)
        if c.has_sleep:
            srcs["SLEEP"] = "DC 0"
        jobs["active"][c.name] = (d.inst(c, "active", srcs), v)
    return d, jobs, tm


NOISE_ITER = 10          # bisection steps on [0, VDD]: VDD / 2**10 = 1.8 mV
TMAX = 50e-12            # largest transient step (ngspice's truncation-error control picks smaller ones)


def leak_control(d: Deck, jobs, section: str, members: set | None = None) -> list[str]:
    """The .control script of one cell's leakage circuit (its own ngspice process): op, then each instance's
    VPWR current and X (``members``: the instances in the circuit; default every one of ``section``)."""
    if members is None:
        members = {line.split(":")[0][2:] for line in d.sec[section] if line.startswith("* u")}
    lines = [".control", "set noaskquit", "op"]
    lines += [f"echo LEAK {p} $&i(V{p}_VDD) $&v({p}_x)" for _, _, _, p, _ in jobs["leak"] if p in members]
    return lines + ["rusage totaltime", "quit", ".endc"]


def control(d: Deck, jobs, tm: Timing) -> list[str]:
    """The .control script of the transient circuit (sleep entry, idle energy, active mode: the deck itself),
    then the noise circuit ``source``d into the same ngspice process (its bisection)."""
    T, vdd = tm.T, d.vdd
    lines = [".control", "set noaskquit"]
    # the transient circuit, loaded into the same ngspice (ngspice's default tolerances)
    tr = f"tran {TSTEP:.6g} {{}} 0 {TMAX:.6g}"
    lines += [tr.format(f"{tm.t_end:.6g}")]
    for name, p in jobs["sleep_entry"].items():
        lines.append(f"meas tran se_{p} when v({p}_x)={0.9 * vdd:.6g} rise=1 from={tm.t_sl:.6g}")
        lines.append(f"echo SE {p} $&se_{p}")
    w0, w1 = tm.t_hold - 0.05e-9, tm.t_clk_back + T / 2
    for name, v, mode, p in jobs["idle"]:
        lines.append(f"meas tran qd_{p} integ i(V{p}_VDD) from={w0:.6g} to={w1:.6g}")
        lines.append(f"echo QD {p} $&qd_{p}")
        if mode == "slept":
            lines.append(f"meas tran qs_{p} integ i(V{p}_SLEEP) from={w0:.6g} to={tm.t_wake - 0.05e-9:.6g}")
            lines.append(f"echo QS {p} $&qs_{p}")
    for name, (p, v) in jobs["active"].items():
        lines.append(f"meas tran qa_{p} integ i(V{p}_VDD) from={2 * T:.6g} to={4 * T:.6g}")
        lines.append(f"meas tran dl_{p} trig v({p}_clk) val={vdd / 2:.6g} rise=2 "
                     f"targ v({p}_x) val={vdd / 2:.6g} rise=2")
        lines.append(f"echo QA {p} $&qa_{p} $&dl_{p}")
    lines += noise_control(jobs, vdd, tm)
    lines += ["rusage totaltime", "quit", ".endc"]
    return lines


def noise_control(jobs: dict, vdd: float, tm: Timing) -> list[str]:
    """The noise-immunity bisection (control lines): ``source noise.cir``, then every cell at once, one short
    transient per step; prints ``NZ`` per step and ``NI <inst> lo hi`` at the end."""
    T = tm.T
    tr = f"tran {TSTEP:.6g} {{}} 0 {TMAX:.6g}"
    lines = ["source noise.cir"]
    nz = list(jobs["noise"].values())
    for p, src in nz:
        lines += [f"set lo_{p} = 0", f"set hi_{p} = {vdd}"]
    lines.append(f"repeat {NOISE_ITER}")
    for p, src in nz:
        lines += [f"let m_{p} = ($lo_{p} + $hi_{p}) / 2", f"set mv_{p} = \"$&m_{p}\"",
                  f"alter {src} dc = $mv_{p}"]
    lines.append(tr.format(f"{tm.t_noise:.6g}"))
    for p, src in nz:
        lines += [f"meas tran pk_{p} max v({p}_x) from={0.5 * T:.6g} to={1.25 * T:.6g}",
                  f"echo NZ {p} $mv_{p} $&pk_{p}",
                  f"if pk_{p} > $mv_{p}", f"set hi_{p} = $mv_{p}", "else", f"set lo_{p} = $mv_{p}", "end"]
    lines.append("end")
    for p, src in nz:
        lines.append(f"echo NI {p} $lo_{p} $hi_{p}")
    return lines


def _values(log: str) -> dict:
    # ngspice's stderr notes (e.g. "Note: Starting dynamic gmin stepping") share the log with the
    # buffered stdout and may land inside an echoed line: take them out first
    log = re.sub(r"(?:Note|Warning): [^\n]*\n", "", log)
    out = {}
    for m in re.finditer(r"^(LEAK|SE|QD|QS|QA|NZ|NI) ([un]?\w+) (.*)$", log, re.M):
        vals = []
        for tok in m.group(3).split():
            try:
                vals.append(float(tok))
            except ValueError:
                vals.append(math.nan)
        if m.group(1) == "NZ":
            out.setdefault(("NZ", m.group(2)), []).append(vals)
        else:
            out[(m.group(1), m.group(2))] = vals
    return out


# ----------------------------------------------------------------------------- run + evaluate
def temp_corner(temp_C: float, corner: str = "tt"):
    """The corner's models and supply at ``temp_C`` (``.temp``)."""
    base = CORNERS[corner]
    return dataclasses.replace(base, name=f"{base.name}_{_tname(temp_C)}C", temp=float(temp_C))


def _tname(temp_C: float) -> str:
    return f"n{-temp_C:g}" if temp_C < 0 else f"{temp_C:g}"


def _run_error(rc, log: str, name: str) -> str | None:
    """ngspice's error in one run (a measurement that finds no crossing, e.g. X never settles in a failed sleep
    entry, is a result, not an error)."""
    quiet = "\n".join(l for l in log.splitlines()
                      if not re.search(r"measure\s+\S+\s+when|out of interval|&\w+: no such variable|"
                                       r"meas\w*.*(failed|not found)", l, re.I))
    e = pexsim._ngspice_error(rc, quiet)
    return None if e is None else f"{name}: {e}"


def simulate(cells: list[DCell], rundir: Path, temp_C: float = 25.0, corner: str = "tt") -> dict:
    """The ngspice runs at ``temp_C``: one leakage op per cell (all at once), then one process for the
    transients (sleep entry, idle energy, active mode) with the noise circuit sourced into it."""
    c = temp_corner(temp_C, corner)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for k, dc in enumerate(cells):
        text = "\n".join(l for l in dc.netlist.read_text().splitlines() if l.strip().lower() != ".end")
        (rundir / f"cell{k}.spice").write_text(text + "\n")
    (rundir / ".spiceinit").write_text(pexsim.spiceinit())
    d, jobs, tm = build(cells, c.vdd)

    def head(what: str, up: str = "") -> list:
        return [f"* pollen-audit margins: {what} ({c.name}, {c.vdd} V, {c.temp} C)",
                f".lib {pexsim._model_lib()} {c.lib}", *[f".include {up}cell{k}.spice" for k in range(len(cells))],
                f".temp {c.temp:g}"]
    (rundir / "noise.cir").write_text("\n".join(head("noise immunity") + d.sec["noise"] + [".end", ""]))
    pexsim.NGSPICE_TIMEOUT = max(pexsim.NGSPICE_TIMEOUT, 1800)
    # leakage: one circuit and one ngspice per cell (all at once), a tight current tolerance and gmin (pA
    # currents: the default gmin of 1e-12 S alone would put 1.8 pA across every junction). One op over every
    # cell's instances did not converge at -40 C, and several circuits sourced into one process stalled.
    def leak_deck(name: str, body: list, members: set | None = None) -> tuple:
        """(folder, deck) of a leakage op in rundir/<name>: ``body`` (the sources and instances), an op and the
        LEAK lines of ``members``."""
        sub = rundir / name
        sub.mkdir(exist_ok=True)
        (sub / ".spiceinit").write_text(pexsim.spiceinit())
        return sub, "\n".join(head(f"leakage ({name})", "../") + [".option abstol=1e-15 gmin=1e-15"] + body
                              + leak_control(d, jobs, name if members is None else "", members) + [".end", ""])
    runs = pexsim._run_decks({sec: leak_deck(sec, d.sec[sec]) for sec in d.leak_sections()})
    # an instance whose op left the state (a bistable keeper loop: when Newton from the nodesets fails, ngspice's
    # gmin / source stepping ignores them and may settle in the other state) is solved again alone, where
    # Newton from its nodesets converges; the state is checked again in ``evaluate``
    vals = _values("\n".join(log for _, log, _ in runs.values()))
    again = {}
    for name, v, mode, p, x in jobs["leak"]:
        got = vals.get(("LEAK", p))
        if got is None or len(got) < 2 or not abs(got[1] - x * c.vdd) <= LEVEL_FRACTION * c.vdd:
            shared = [f"VLK_CLK lk_clk 0 DC {c.vdd}", f"VLK_1 lk_1 0 DC {c.vdd}"]
            again[f"alone_{p}"] = leak_deck(f"alone_{p}", shared + d.inst_lines[p], {p})
    if again:
        runs.update(pexsim._run_decks(again))
    deck = "\n".join(head("sleep entry, idle energy, active") + d.sec["main"] + control(d, jobs, tm) + [".end", ""])
    runs["main"] = pexsim._run_decks({"main": (rundir, deck)})["main"]
    err, logs, secs = None, [], 0.0
    for name, (rc, log, dt) in runs.items():
        logs.append(log)
        secs += dt
        err = err or _run_error(rc, log, name)
    log = "\n".join(logs)
    # a measurement that finds no crossing (e.g. X never settles: a failed sleep entry) is a result, not an error
    vals = _values(log)
    if err is None and not any(k[0] == "NI" for k in vals) and jobs["noise"]:
        err = "ngspice log has no noise-immunity result (the .control script did not finish)"
    return {"error": err, "vals": vals, "jobs": jobs, "tm": tm, "vdd": c.vdd, "seconds": secs,
            "instances": d.n, "corner": c, "temp_C": c.temp}


def noise_result(vals: dict, p: str, vdd: float) -> dict:
    """The noise immunity (the bisection's final bracket's middle; None when the output noise stays below the
    input noise up to VDD) and the bisection's steps, of noise instance ``p``."""
    lo, hi = (vals.get(("NI", p)) or [math.nan, math.nan])[:2]
    found = not (math.isnan(hi) or hi >= vdd - 1e-9)
    return {"noise_immunity_V": round((lo + hi) / 2, 4) if found else None,
            "noise_steps": [[round(a, 4), round(b, 4)] for a, b in (vals.get(("NZ", p)) or [])]}


def evaluate(cells: list[DCell], sim: dict) -> dict:
    vals, jobs, vdd, tm = sim["vals"], sim["jobs"], sim["vdd"], sim["tm"]
    T = tm.T
    g = lambda kind, p, i=0: (vals.get((kind, p)) or [math.nan] * (i + 1))[i]
    res = {c.name: {"style": c.style, "func": c.func} for c in cells}
    # 1 sleep entry
    for name, p in jobs["sleep_entry"].items():
        t = g("SE", p)
        dt = t - tm.t_sl if not math.isnan(t) else math.nan
        res[name]["sleep_entry_ps"] = None if math.isnan(dt) else round(dt * 1e12, 1)
        res[name]["sleep_entry_pass"] = (not math.isnan(dt)) and dt <= T
    # 2 leakage, amperes (the VPWR source's current is negative when it sources)
    for name, v, mode, p, x in jobs["leak"]:
        vs = "".join(map(str, v))
        res[name].setdefault("leak", {}).setdefault(mode, {})[vs] = -g("LEAK", p)
        xv = g("LEAK", p, 1)
        if not (abs(xv - x * vdd) <= LEVEL_FRACTION * vdd):
            res[name].setdefault("leak_state_errors", []).append(f"{mode} {vs}: X = {xv:.3g} V, expected {x}")
    # 3 noise immunity: the bisection's final bracket [lo, hi]
    for name, (p, src) in jobs["noise"].items():
        res[name].update(noise_result(vals, p, vdd))
    # 4 idle window energy per vector (J) less leakage over the window
    w = tm.t_clk_back + T / 2 - (tm.t_hold - 0.05e-9)
    for name, v, mode, p in jobs["idle"]:
        vs = "".join(map(str, v))
        e = -g("QD", p) * vdd
        if mode == "slept":
            e_sl = max(0.0, -g("QS", p)) * vdd
            res[name].setdefault("sleep_driver_J", {})[vs] = e_sl
            e += e_sl
        key = "overhead_awake_J" if mode == "awake" else "overhead_J"
        res[name].setdefault(key, {})[vs] = e - res[name]["leak"][mode][vs] * vdd * w
    # the sleep/wake overhead: the idle period slept less the same idle period awake (CLK gated)
    for c in cells:
        r = res[c.name]
        if c.has_sleep and "overhead_J" in r and "overhead_awake_J" in r:
            r["sleep_wake_J"] = {k: r["overhead_J"][k] - r["overhead_awake_J"][k] for k in r["overhead_J"]}
            sw = list(r["sleep_wake_J"].values())
            r["sleep_wake_fJ"] = (min(sw) * 1e15, max(sw) * 1e15)
            sd = list(r["sleep_driver_J"].values())
            r["sleep_driver_fJ"] = (min(sd) * 1e15, max(sd) * 1e15)
    # 5 active
    for name, (p, v) in jobs["active"].items():
        q, dl = g("QA", p, 0), g("QA", p, 1)
        res[name]["active_energy_fJ"] = round(-q * vdd / 2 * 1e15, 3)
        res[name]["eval_delay_ps"] = None if math.isnan(dl) else round(dl * 1e12, 1)
        res[name]["active_vector"] = "".join(map(str, v))
    # comparisons
    for c in cells:
        r = res[c.name]
        lk = r["leak"]
        main = lk.get("slept") or lk.get("clk-gated")
        r["leak_min_A"], r["leak_max_A"] = min(main.values()), max(main.values())
        if c.has_sleep:
            ratio = {k: lk["awake"][k] / main[k] for k in main}
            r["ratio_awake_over_slept"] = (min(ratio.values()), max(ratio.values()))
        for other in ("dvt", "lvt"):
            o = next((x for x in cells if x.func == c.func and x.style == other), None)
            if not (c.style == "sleep" and o):
                continue
            ol = res[o.name]["leak"]["clk-gated"]
            ratio = {k: ol[k] / main[k] for k in main}
            r[f"ratio_{other}"] = (min(ratio.values()), max(ratio.values()))
            r[f"ratio_{other}_per_vector"] = {k: round(x, 2) for k, x in ratio.items()}
            if "overhead_J" in r and "overhead_J" in res[o.name]:
                ns = {}
                for k in main:
                    de = r["overhead_J"][k] - res[o.name]["overhead_J"][k]
                    dp = (ol[k] - main[k]) * vdd * T
                    # no saving (same state: the vector already discharges the dynamic node) -> never
                    ns[k] = max(0.0, de) / dp if dp > 1e-3 * ol[k] * vdd * T else math.inf
                r[f"break_even_{other}_per_vector"] = {k: (None if math.isinf(x) else round(x, 1)) for k, x in ns.items()}
                fin = [x for x in ns.values() if not math.isinf(x)]
                r[f"break_even_{other}"] = (min(fin), max(fin)) if fin else None
                r[f"break_even_{other}_never"] = sorted(k for k, x in ns.items() if math.isinf(x))
        lvt = next((x for x in cells if x.func == c.func and x.style == "lvt"), None)
        if lvt and c.style != "lvt":
            rl = res[lvt.name]
            if r.get("noise_immunity_V") and rl.get("noise_immunity_V"):
                r["noise_degradation_pct"] = round(100 * (1 - r["noise_immunity_V"] / rl["noise_immunity_V"]), 2)
            if r.get("eval_delay_ps") and rl.get("eval_delay_ps"):
                r["speedup_vs_lvt_pct"] = round(100 * (1 - r["eval_delay_ps"] / rl["eval_delay_ps"]), 2)
            if r.get("active_energy_fJ") and rl.get("active_energy_fJ"):
                r["energy_vs_lvt_pct"] = round(100 * (1 - r["active_energy_fJ"] / rl["active_energy_fJ"]), 2)
    return res


TEMPS_C = (-40.0, 25.0, 100.0)     # tt, 1.80 V at each (issue 14)


def run_cells(cells: list[DCell], rundir: Path, temps_C=TEMPS_C, prog: Progress | None = None) -> tuple[dict, dict]:
    """One ngspice process per temperature, all at once (at most len(temps_C) processes).

    Returns ({temp_C: {cell: result}}, {temp_C: sim})."""
    def one(t):
        sim = simulate(cells, Path(rundir) / f"t{_tname(t)}", t)
        if prog:
            prog.done(f"{t:g} C ({sim['seconds']:.0f} s ngspice)")
        return t, sim
    with ThreadPoolExecutor(max_workers=len(temps_C)) as ex:
        sims = dict(ex.map(one, temps_C))
    bad = [f"{t:g} C: {s['error']}" for t, s in sims.items() if s["error"]]
    if bad:
        raise ToolError("margins ngspice run failed: " + "; ".join(bad))
    return {t: evaluate(cells, sims[t]) for t in temps_C}, sims


# ----------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.add_argument("--cells", nargs="*", help="domino cell names or globs (default: every kind = domino cell)")
    p.add_argument("--pex-dir", type=Path, default=None,
                   help="folder with <name>.spice R+C extractions to use as they are (default: build/pex, each "
                        "extraction rebuilt from its stick unless it is current)")


def _sci(x, unit="A") -> str:
    return "-" if x is None else f"{x:.3g} {unit}"


def _rng(t, fmt="{:.0f}") -> str:
    return "-" if not t else (fmt.format(t[0]) + " - " + fmt.format(t[1]))


def run(args) -> Report:
    srcs = [c for c in library.cells(args.cells) if c.kind == "domino"]
    if not srcs:
        raise BadInput("no domino cells (cell.toml kind = \"domino\") selected")
    rep = MarginsReport("margins", {"cells": "cells/* (kind domino)" if not args.cells else " ".join(args.cells),
                                    "netlists": "build/pex/<name>.spice" if args.pex_dir is None
                                    else f"{args.pex_dir}/<name>.spice", "corner": "tt",
                                    "vdd_V": CORNERS["tt"].vdd, "temperatures_C": " ".join(f"{t:g}" for t in TEMPS_C),
                                    "clock_MHz": round(1e-6 / PERIOD), "load_fF": LOAD * 1e15})
    rep.cells = len(srcs)
    cells = []
    for c in srcs:
        if args.pex_dir is None:
            from . import extraction
            net = extraction.current(c)
        else:
            net = Path(args.pex_dir) / f"{c.name}.spice"
            if not net.exists():
                raise BadInput(f"{net}: no such extraction")
        cells.append(describe(c, net))
    import os
    import time
    prog = Progress("margins", len(TEMPS_C), quiet=getattr(args, "quiet", False))
    t0 = time.monotonic()
    # a run folder of its own: `make audit` and a hand run may overlap
    res, sims = run_cells(cells, library.BUILD / "margins" / f"run{os.getpid()}", TEMPS_C, prog)
    _report(rep, cells, res, sims, time.monotonic() - t0)
    return rep


class MarginsReport(Report):
    """The shared report shape plus three keys: ``tables`` (the Markdown tables as data), ``results``
    (temperature "-40" / "25" / "100" -> cell -> every per-vector number) and ``temperatures_C``."""
    results: dict | None = None

    def as_json(self) -> dict:
        d = super().as_json()
        d["tables"] = [{"title": ti, "header": h, "rows": r} for ti, h, r in self.tables]
        d["results"] = self.results or {}
        d["temperatures_C"] = [float(t) for t in (self.results or {})]
        return d


def _f(x, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x)


def _tkey(t: float) -> str:
    """The JSON key of a temperature: "-40", "25", "100"."""
    return f"{t:g}"


def _cols(temps) -> list:
    return [f"{t:g} C" for t in temps]


def _growth(hi, lo) -> str:
    return "-" if not (hi and lo) else f"{hi / lo:.1f}x"


def _report(rep: Report, cells, res: dict, sims: dict, wall_s: float) -> None:
    """res, sims: {temp_C: ...}. One table per figure, the temperatures as columns."""
    T = PERIOD
    temps = list(res)
    tc = _cols(temps)
    at = lambda name, key: [res[t][name].get(key) for t in temps]
    sleepers = [c for c in cells if c.has_sleep]
    comps = [(c, o) for c in sleepers for o in ("lvt", "dvt")
             if any(x.func == c.func and x.style == o for x in cells)]
    # findings (every temperature)
    for t in temps:
        for c in cells:
            r = res[t][c.name]
            if c.has_sleep and not r["sleep_entry_pass"]:
                rep.add(c.name, "margins.sleep_entry", "error",
                        f"{t:g} C: X not within 10 % of VDD one clock period ({T * 1e9:.1f} ns) after SLEEP rose "
                        f"(measured {r['sleep_entry_ps']} ps)", net="X")
            for e in r.get("leak_state_errors", []):
                rep.add(c.name, "margins.leak_state", "error",
                        f"{t:g} C: leakage op not in the state precharge/evaluate (or sleep) leaves: {e}", net="X")
            if r["noise_immunity_V"] is None:
                rep.add(c.name, "margins.noise_immunity", "warning",
                        f"{t:g} C: output noise stays below the input noise up to VDD")
    # 1. sleep entry
    rows1 = []
    for c in sleepers:
        fails = [f"{t:g} C" for t in temps if not res[t][c.name]["sleep_entry_pass"]]
        rows1.append([c.name, *[_f(x) for x in at(c.name, "sleep_entry_ps")], f"{T * 1e12:.0f}",
                      "pass" if not fails else "FAIL at " + ", ".join(fails)])
    # 2. leakage
    rows2, rows2b, rows2c = [], [], []
    for c in cells:
        mx, mn = at(c.name, "leak_max_A"), at(c.name, "leak_min_A")
        t25 = temps.index(25.0) if 25.0 in temps else None
        grow = [_growth(mx[-1], mx[t25]), _growth(mx[t25], mx[0])] if t25 is not None else ["-", "-"]
        rows2.append([c.name, c.style, *[f"{_sci(a)} / {_sci(b)}" for a, b in zip(mn, mx)], *grow])
        if c.has_sleep:
            rows2b.append([c.name, *[_rng(x, "{:.1f}x") for x in at(c.name, "ratio_awake_over_slept")]])
    for c, o in comps:
        rows2c.append([c.name, {"lvt": "low-Vt", "dvt": "dual-Vt"}[o],
                       *[_rng(x, "{:.3g}x") for x in at(c.name, f"ratio_{o}")],
                       PAPER[f"leak_ratio_{o}"]])
    # 3. noise immunity
    rows3 = [[c.name, c.style, *[_f(x, "{:.3f}") for x in at(c.name, "noise_immunity_V")],
              *[_f(x) for x in at(c.name, "noise_degradation_pct")]] for c in cells]
    # 4. sleep/wake overhead and break-even
    rows4a = [[c.name, *[_rng(x, "{:.1f}") for x in at(c.name, "sleep_wake_fJ")],
               *[_rng(x, "{:.2f}") for x in at(c.name, "sleep_driver_fJ")]] for c in sleepers]
    rows4b = []
    for c, o in comps:
        cell_t = []
        for t in temps:
            r = res[t][c.name]
            txt = _rng(r.get(f"break_even_{o}"), "{:.3g}") if r.get(f"break_even_{o}") else "never"
            nv = r.get(f"break_even_{o}_never") or []
            if nv and r.get(f"break_even_{o}"):
                txt += f"; never for {', '.join(nv)}"
            cell_t.append(txt)
        rows4b.append([c.name, {"lvt": "low-Vt", "dvt": "dual-Vt"}[o], *cell_t, PAPER[f"break_even_{o}"]])
    # 5. active mode
    rows5 = [[c.name, c.style, res[temps[0]][c.name]["active_vector"],
              *[_f(x) for x in at(c.name, "eval_delay_ps")], *[_f(x) for x in at(c.name, "active_energy_fJ")]]
             for c in cells]
    rows5b = [[c.name, c.style, *[_f(x) for x in at(c.name, "speedup_vs_lvt_pct")],
               *[_f(x) for x in at(c.name, "energy_vs_lvt_pct")]]
              for c in cells if c.style != "lvt" and res[temps[0]][c.name].get("speedup_vs_lvt_pct") is not None]
    tt = lambda what: [f"{what} {x}" for x in tc]
    rep.tables += [
        ("1. Sleep entry (CLK held high, SLEEP raised 0.1 ns after the edge; data inputs 0): "
         "SLEEP (50 %) to X at 90 % VDD, ps",
         ["cell", *tc, "limit: one period (ps)", "result"], rows1),
        ("2. Standby leakage (VPWR), min / max over every data vector (sleep cells slept, the others CLK-gated)",
         ["cell", "style", *tc, f"max {temps[-1]:g} C / 25 C", f"max 25 C / {temps[0]:g} C"], rows2),
        ("2b. Sleep cells: awake (CLK gated high) / slept leakage, min - max over the data vectors",
         ["cell", *tc], rows2b),
        ("2c. Comparison cell / sleep cell standby leakage, min - max over the data vectors",
         ["sleep cell", "vs", *tc, "paper (adder)"], rows2c),
        ("3. Noise immunity (one DC noise voltage on every data input and on SLEEP, 50 % clock)",
         ["cell", "style", *tt("V at"), *tt("degradation vs low-Vt % at")], rows3),
        ("4a. Sleep/wake energy overhead, fJ: the idle period slept less the same idle period awake "
         "(min - max over the data vectors), and the SLEEP driver's part",
         ["cell", *tt("overhead at"), *tt("SLEEP driver at")], rows4a),
        ("4b. Break-even idle cycles (min - max over the data vectors where sleeping saves leakage; "
         "'never': sleeping saves no leakage at that temperature)",
         ["sleep cell", "vs", *tc, "paper (adder, 42 / 57)"], rows4b),
        ("5. Active mode (the longest branch evaluates every cycle): CLK-to-X delay (ps) and VPWR energy per cycle (fJ)",
         ["cell", "style", "vector", *tt("delay at"), *tt("energy at")], rows5),
        (f"5b. Against the low-Vt cell of the same function (paper: {PAPER['speedup_vs_lvt']} faster, "
         f"{PAPER['power_vs_lvt']} power)",
         ["cell", "style", *tt("faster % at"), *tt("less energy % at")], rows5b),
    ]
    secs = ", ".join(f"{t:g} C {sims[t]['seconds']:.0f} s" for t in temps)
    n_inst = sims[temps[0]]["instances"]
    rep.notes += [
        f"per temperature (the three at once): one leakage op per cell, each in an ngspice of its own (one op "
        f"over every cell's instances did not converge at -40 C), then one ngspice for the transient circuit (one "
        f"tran) with the noise circuit ({NOISE_ITER} bisection trans) sourced into it; {n_inst} cell "
        f"instances of {len(cells)} cells per temperature; ngspice seconds (summed over the runs) {secs}; the "
        f"three temperatures took {wall_s:.0f} s wall clock together",
        f"corner tt models and 1.80 V at {', '.join(tc)} (temperature by .temp); clock {1e-6 / T:.0f} MHz, 50 % "
        "duty (the paper's 1 GHz is beyond the 4-high lvt stack at ss); X loaded with 10 fF. Sleep entry at ss "
        "is in the sign-off report (250 MHz clock)",
        "the paper (Kursun and Friedman) does not state the temperature of its simulations in the text; it only "
        "assumes that the junction temperature does not change during the standby mode. Its figures are for a "
        "whole 8-bit adder in 0.18 um at 1 GHz, ours for single SKY130 gates: they are shown beside ours, not as "
        "pass marks",
        "leakage: DC operating point with CLK (and SLEEP) held; the state after evaluation set by a nodeset on X "
        "and checked after the op. A vector that discharges the dynamic node puts the dual-Vt and the awake "
        "sleep cell in the same state as sleep, hence the 1.0x minimum ratio against dual-Vt (the paper's "
        "167x-714x is for a whole adder, where some gate always keeps its dynamic node high)",
        _cold_note(cells, res, temps),
        "sleep/wake overhead (4a): VPWR energy plus the SLEEP driver's energy from the idle start (0.05 ns before "
        "the last evaluation edge) to the end of the wake-up precharge, less the state's leakage over that window, "
        "slept minus awake (CLK gated high, SLEEP low), measured per vector and per temperature. Large "
        "(tens of fJ) for vectors that leave the dynamic node high: sleep discharges it and the wake-up precharge "
        "recharges it, and X rises and falls; small (about the SLEEP gate's 3 fJ) where the vector had "
        "discharged it anyway. In the idle periods SLEEP rises half a period after the clock edge, once every "
        "evaluation is over (the sleep-entry test raises it 0.1 ns after the edge: there, on a slow branch "
        "still evaluating, the sleep switch speeds up the discharge and would mix a change in the evaluation's "
        "own energy into the overhead). CLK driver energy is left out (the clock is gated the same way in "
        "every style)",
        "break-even (4b): N = (E_ovh(sleep cell, slept) - E_ovh(other cell)) / ((P_leak(other) - P_leak(slept)) * "
        "PERIOD) per vector, with the overheads and leakages of that temperature; 'never' where the comparison "
        "cell already sits in the low-leakage state, so sleeping saves nothing; 0 where the sleep cell's overhead "
        "is below the comparison cell's. The overhead changes by a few per cent from -40 C to 100 C while the "
        "leakage saved changes by orders of magnitude, so the break-even counts do too",
        "noise immunity: the sleep switch is a regular-Vt nfet_01v8 (SKY130 has no high-Vt nfet) and takes the "
        "same noise on its gate; where that switch turns on before the low-Vt stack conducts enough, it sets "
        "the noise immunity (the paper's high-Vt sleep switch did not). The trade of issue 15: the sleep cells "
        "were sized for speed (evaluation devices 0.82 um instead of 0.58, keepers 0.42-0.60 um instead of 0.60, "
        "output pfet 1.15 um instead of 1.00), which lowers the noise immunity; a longer sleep switch (L 0.40 "
        "instead of 0.15, weaker at the noise voltage as a high-Vt switch would be) buys part of it back, and "
        "each sleep cell's keeper was chosen so that its noise immunity stays within 10 % of the issue-6 cell's "
        "at 25 C (the sweep and its figures are in each cell's netlist.py). The _lvt and _dvt cells share the "
        "new sizes (the paper's rule) but have no sleep switch to trade: their noise immunity falls with the "
        "keeper",
        "the _lvt cells' pfets are 0.35 um long (the kit's minimum for pfet_01v8_lvt); every other common "
        "transistor has the same size in the three styles",
    ]
    rep.results = {_tkey(t): res[t] for t in temps}
    (library.BUILD / "margins").mkdir(parents=True, exist_ok=True)
    (library.BUILD / "margins" / "results.json").write_text(json.dumps(rep.results, indent=1, default=str))


def _cold_note(cells, res, temps) -> str:
    """What sets the slept leakage at the low temperatures, with this run's numbers."""
    sl = lambda t: [res[t][c.name]["leak_max_A"] for c in cells if c.has_sleep]
    lo, mid = temps[0], (25.0 if 25.0 in temps else temps[len(temps) // 2])
    txt = (f"slept leakage, max over the sleep cells: {', '.join(f'{t:g} C {max(sl(t)) * 1e12:.3g} pA' for t in temps)}. "
           f"Between {lo:g} C and {mid:g} C it hardly changes: it is gate-induced drain leakage (GIDL) of the "
           "high-Vt precharge / keeper pfets (gate at VDD, drain on the discharged dynamic node), which the models "
           "make almost independent of temperature; subthreshold leakage takes over at the high temperature")
    worse = sorted({c.name for c in cells if c.has_sleep for o in ("dvt",)
                    if (res[lo][c.name].get(f"ratio_{o}") or (2, 2))[0] < 1})
    if worse:
        txt += (f". At {lo:g} C the dual-Vt cell in its low-leakage state leaks less than the slept cell "
                f"(ratio < 1x: {', '.join(worse)}) for some vectors")
    return txt
