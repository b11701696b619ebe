"""margins: sleep-switch domino margins on the extracted netlists, all cells in one ngspice process.

Issue 6, use case 5. Every domino cell (``kind = "domino"``) is instantiated, many times, in ONE
ngspice deck on its R+C extraction (``build/pex/<name>.spice``, written by ``pollen-audit signoff``;
extracted here when missing) and one ngspice process runs ``op`` then ``tran`` on it. Corner tt
(1.80 V, 25 C); clock ``PERIOD`` = 2 ns (500 MHz, 50 % duty: the paper used 1 GHz in 0.18 um; our
4-high lvt stacks evaluate in about 0.33 ns at tt and 0.6 ns at ss, so 500 MHz is what these SKY130
cells support with margin at both corners); X loaded with 10 fF (the paper's load).

1. Sleep entry (pass mark): a sleep-switch cell evaluates the vector that leaves its dynamic node
   high (all data inputs 0), CLK is then held high and SLEEP rises 0.1 ns after the clock edge; X must
   be within 10 % of VDD before one clock period has passed since SLEEP rose.
2. Sleep leakage spread: VPWR current (DC operating point, state set by the vector) for every data
   vector: the sleep cell slept (CLK 1, SLEEP 1), the sleep cell awake with CLK gated high, and for
   AND4 / AO21 the plain dual-Vt (_dvt) and low-Vt (_lvt) cells with CLK gated high. The state after
   evaluation is given by a nodeset on X (X = f(v)); min / max and the per-vector ratio (like Fig. 5).
3. Noise immunity (paper's definition): a DC noise voltage Vn on every data input (and SLEEP on
   sleep-switch cells) with the 50 % duty clock; the output noise is the peak of X during the second
   evaluation; the noise immunity is the Vn at which that peak equals Vn (swept in NOISE_STEP steps,
   interpolated, 0.05 V steps). Reported per cell and as degradation against the _lvt cell of the same function.
4. Break-even idle cycles: per vector, the energy drawn from VPWR and from the SLEEP driver from the
   start of an idle period to the end of the wake-up precharge, less leakage over that window, is the
   overhead; N = (E_ovh(sleep) - E_ovh(other)) / ((P_leak(other) - P_leak(sleep)) * PERIOD), against the
   _lvt and _dvt cells. Reported beside the paper's 42 / 57 cycles; not a pass mark.
5. Active mode: CLK-to-X evaluation delay (50 %-50 %) and VPWR energy per cycle while the longest
   branch evaluates every cycle, for the three styles of AND4 and AO21.
"""
from __future__ import annotations

import ast
import itertools
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import library, pexsim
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
                 pexsim.subckt_ports(netlist, cell.name))


# ----------------------------------------------------------------------------- deck building
class Deck:
    """One ngspice circuit holding every instance; each DUT has its own VPWR source."""

    SECTIONS = ("leak", "main")

    def __init__(self, vdd: float):
        self.vdd = vdd
        self.sec = {s: [] for s in self.SECTIONS}   # one circuit each, loaded into the same ngspice
        self.lines = self.sec["main"]
        self.n = 0
        self.sources: set[str] = set()

    def use(self, section: str) -> None:
        self.lines = self.sec[section]

    def inst(self, c: DCell, tag: str, srcs: dict, shared: dict | None = None,
             nodeset_x: float | None = None) -> str:
        """One DUT; srcs: pin -> 'DC v' or 'PWL(...)' text (a source per pin); shared: pin -> node
        driven by a source the caller adds (e.g. one noise source on every data input)."""
        self.n += 1
        p = f"u{self.n}"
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
        self.lines.append(f"* {p}: {c.name} {tag}")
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


def build(cells: list[DCell], vdd: float):
    d = Deck(vdd)
    tm = Timing()
    T = tm.T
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
    d.use("leak")
    d.lines += [f"VLK_CLK lk_clk 0 DC {vdd}", f"VLK_1 lk_1 0 DC {vdd}"]
    for c in cells:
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
    # 3. noise: one DC source Vn on every data input (and SLEEP), 50 % clock; bisected in .control
    d.use("main")
    for c in cells:
        p = f"n{len(jobs['noise']) + 1}"
        shared = {pin: f"{p}_vn" for pin in c.ins + (["SLEEP"] if c.has_sleep else [])}
        d.lines.append(f"V{p}_N {p}_vn 0 DC 0")
        u = d.inst(c, "noise", {"CLK": _pwl(clock_points(tm.t_end), vdd)}, shared=shared)
        jobs["noise"][c.name] = (u, f"V{p}_N")
    # 4. idle entry / exit energy per vector (cells with a comparison cell of the same function)
    d.use("main")
    for c in cells:
        if c.func not in {x.func for x in cells if x.style != c.style}:
            continue
        for v in itertools.product((0, 1), repeat=len(c.ins)):
            srcs = {p: f"DC {b * vdd}" for p, b in zip(c.ins, v)}
            srcs["CLK"] = _pwl(clock_points(tm.t_end, tm.t_hold, tm.t_clk_back), vdd)
            if c.has_sleep:
                srcs["SLEEP"] = _pwl([(0, 0), (tm.t_sl, 1), (tm.t_wake, 0)], vdd)
            jobs["idle"].append((c.name, v, d.inst(c, f"idle {''.join(map(str, v))}", srcs)))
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


def control(d: Deck, jobs, tm: Timing) -> list[str]:
    """The one .control script: op on the leakage circuit (the deck itself), then ``source`` the
    circuit of the transients (sleep entry, idle energy, active mode, noise bisection) into the same
    ngspice process."""
    T, vdd = tm.T, d.vdd
    lines = [".control", "set noaskquit", "op"]
    for name, v, mode, p, x in jobs["leak"]:
        lines.append(f"echo LEAK {p} $&i(V{p}_VDD) $&v({p}_x)")
    # the transient circuit, loaded into the same ngspice (ngspice's default tolerances)
    tr = f"tran {TSTEP:.6g} {{}} 0 {TMAX:.6g}"
    lines += ["source main.cir", tr.format(f"{tm.t_end:.6g}")]
    for name, p in jobs["sleep_entry"].items():
        lines.append(f"meas tran se_{p} when v({p}_x)={0.9 * vdd:.6g} rise=1 from={tm.t_sl:.6g}")
        lines.append(f"echo SE {p} $&se_{p}")
    w0, w1 = tm.t_hold - 0.05e-9, tm.t_clk_back + T / 2
    for name, v, p in jobs["idle"]:
        lines.append(f"meas tran qd_{p} integ i(V{p}_VDD) from={w0:.6g} to={w1:.6g}")
        lines.append(f"echo QD {p} $&qd_{p}")
        if f"v{p}_sleep" in d.sources:
            lines.append(f"meas tran qs_{p} integ i(V{p}_SLEEP) from={w0:.6g} to={tm.t_wake - 0.05e-9:.6g}")
            lines.append(f"echo QS {p} $&qs_{p}")
    for name, (p, v) in jobs["active"].items():
        lines.append(f"meas tran qa_{p} integ i(V{p}_VDD) from={2 * T:.6g} to={4 * T:.6g}")
        lines.append(f"meas tran dl_{p} trig v({p}_clk) val={vdd / 2:.6g} rise=2 "
                     f"targ v({p}_x) val={vdd / 2:.6g} rise=2")
        lines.append(f"echo QA {p} $&qa_{p} $&dl_{p}")
    # noise immunity: bisection, every cell at once, one short transient per step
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
    lines += ["rusage totaltime", "quit", ".endc"]
    return lines


def _values(log: str) -> dict:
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
def simulate(cells: list[DCell], rundir: Path, corner: str = "tt") -> dict:
    c = CORNERS[corner]
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    incl = []
    for k, dc in enumerate(cells):
        text = "\n".join(l for l in dc.netlist.read_text().splitlines() if l.strip().lower() != ".end")
        (rundir / f"cell{k}.spice").write_text(text + "\n")
        incl.append(f".include cell{k}.spice")
    (rundir / ".spiceinit").write_text(pexsim.spiceinit())
    d, jobs, tm = build(cells, c.vdd)
    head = lambda what: [f"* pollen-audit margins: {what} ({c.name}, {c.vdd} V, {c.temp} C)",
                         f".lib {pexsim._model_lib()} {c.lib}", *incl, f".temp {c.temp:g}"]
    (rundir / "main.cir").write_text("\n".join(head("sleep entry, noise, idle energy, active") + d.sec["main"]
                                               + [".end", ""]))
    # leakage: a tight current tolerance and gmin (pA currents: the default gmin of 1e-12 S alone
    # would put 1.8 pA across every junction)
    deck = "\n".join(head("leakage") + [".option abstol=1e-15 gmin=1e-15"]
                     + d.sec["leak"] + control(d, jobs, tm) + [".end", ""])
    pexsim.NGSPICE_TIMEOUT = max(pexsim.NGSPICE_TIMEOUT, 1800)
    runs = pexsim._run_decks({corner: (rundir, deck)})
    rc, log, secs = runs[corner]
    # a measurement that finds no crossing (e.g. X never settles: a failed sleep entry) is a result, not an error
    quiet = "\n".join(l for l in log.splitlines()
                      if not re.search(r"measure\s+\S+\s+when|out of interval|&\w+: no such variable|"
                                       r"meas\w*.*(failed|not found)", l, re.I))
    err = pexsim._ngspice_error(rc, quiet)
    vals = _values(log)
    if err is None and not any(k[0] == "NI" for k in vals) and jobs["noise"]:
        err = "ngspice log has no noise-immunity result (the .control script did not finish)"
    return {"error": err, "vals": vals, "jobs": jobs, "tm": tm, "vdd": c.vdd, "seconds": secs,
            "instances": d.n, "corner": c}


def evaluate(cells: list[DCell], sim: dict) -> dict:
    vals, jobs, vdd, tm = sim["vals"], sim["jobs"], sim["vdd"], sim["tm"]
    T = tm.T
    g = lambda kind, p, i=0: (vals.get((kind, p)) or [math.nan] * (i + 1))[i]
    res = {c.name: {"style": c.style, "func": c.func} for c in cells}
    by = {c.name: c for c in cells}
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
        lo, hi = g("NI", p, 0), g("NI", p, 1)
        found = not (math.isnan(hi) or hi >= vdd - 1e-9)
        res[name]["noise_immunity_V"] = round((lo + hi) / 2, 4) if found else None
        res[name]["noise_steps"] = [[round(a, 4), round(b, 4)] for a, b in (vals.get(("NZ", p)) or [])]
    # 4 idle window energy per vector (J) less leakage over the window
    w = tm.t_clk_back + T / 2 - (tm.t_hold - 0.05e-9)
    for name, v, p in jobs["idle"]:
        c = by[name]
        vs = "".join(map(str, v))
        e = -g("QD", p) * vdd
        if c.has_sleep:
            e += max(0.0, -g("QS", p)) * vdd
        mode = "slept" if c.has_sleep else "clk-gated"
        res[name].setdefault("overhead_J", {})[vs] = e - res[name]["leak"][mode][vs] * vdd * w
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


def run_cells(cells: list[DCell], rundir: Path) -> tuple[dict, dict]:
    sim = simulate(cells, rundir)
    if sim["error"]:
        raise ToolError(f"margins ngspice run failed: {sim['error']}")
    return evaluate(cells, sim), sim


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
    # a run folder of its own: `make audit` and a hand run may overlap
    res, sim = run_cells(cells, library.BUILD / "margins" / f"run{os.getpid()}")
    _report(rep, cells, res, sim)
    return rep


class MarginsReport(Report):
    """The shared report shape plus two keys: ``tables`` (the Markdown tables as data) and
    ``results`` (every per-cell, per-vector number)."""
    results: dict | None = None

    def as_json(self) -> dict:
        d = super().as_json()
        d["tables"] = [{"title": ti, "header": h, "rows": r} for ti, h, r in self.tables]
        d["results"] = self.results or {}
        return d


def _f(x, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x)


def _report(rep: Report, cells, res, sim) -> None:
    T = PERIOD
    summ, rows1, rows2, rows3, rows4, rows5 = [], [], [], [], [], []
    for c in cells:
        r = res[c.name]
        if c.has_sleep:
            ok = r["sleep_entry_pass"]
            rows1.append([c.name, _f(r["sleep_entry_ps"]), f"{T * 1e12:.0f}", "pass" if ok else "FAIL"])
            if not ok:
                rep.add(c.name, "margins.sleep_entry", "error",
                        f"X not within 10 % of VDD one clock period ({T * 1e9:.1f} ns) after SLEEP rose "
                        f"(measured {r['sleep_entry_ps']} ps)", net="X")
        for e in r.get("leak_state_errors", []):
            rep.add(c.name, "margins.leak_state", "error",
                    f"leakage op not in the state precharge/evaluate (or sleep) leaves: {e}", net="X")
        rows2.append([c.name, c.style, _sci(r["leak_min_A"]), _sci(r["leak_max_A"]),
                      _rng(r.get("ratio_awake_over_slept"), "{:.1f}x"), _rng(r.get("ratio_dvt"), "{:.1f}x"),
                      _rng(r.get("ratio_lvt"), "{:.0f}x")])
        rows3.append([c.name, c.style, _f(r["noise_immunity_V"], "{:.3f}"), _f(r.get("noise_degradation_pct"))])
        if r["noise_immunity_V"] is None:
            rep.add(c.name, "margins.noise_immunity", "warning", "output noise stays below the input noise up to VDD")
        if c.style == "sleep" and ("break_even_lvt" in r or "break_even_dvt" in r):
            be = lambda k: (_rng(r.get(k), "{:.0f}") if r.get(k) else "-") + \
                (f"; never for {', '.join(r[k + '_never'])}" if r.get(k + "_never") else "")
            rows4.append([c.name, be("break_even_lvt"), PAPER["break_even_lvt"], be("break_even_dvt"),
                          PAPER["break_even_dvt"]])
        rows5.append([c.name, c.style, r["active_vector"], _f(r["eval_delay_ps"]), _f(r["active_energy_fJ"]),
                      _f(r.get("speedup_vs_lvt_pct")), _f(r.get("energy_vs_lvt_pct"))])
        summ.append([c.name, c.style,
                     ("-" if not c.has_sleep else ("pass" if r["sleep_entry_pass"] else "FAIL") +
                      f" ({_f(r['sleep_entry_ps'], '{:.0f}')} ps)"),
                     _sci(r["leak_max_A"]), _rng(r.get("ratio_dvt"), "{:.1f}x"), _rng(r.get("ratio_lvt"), "{:.0f}x"),
                     _f(r["noise_immunity_V"], "{:.3f}"), _f(r.get("noise_degradation_pct")),
                     _rng(r.get("break_even_lvt"), "{:.0f}") if r.get("break_even_lvt") else "-",
                     _rng(r.get("break_even_dvt"), "{:.0f}") if r.get("break_even_dvt") else "-",
                     _f(r["eval_delay_ps"], "{:.0f}"), _f(r["active_energy_fJ"]),
                     _f(r.get("speedup_vs_lvt_pct")), _f(r.get("energy_vs_lvt_pct"))])
    rep.tables += [
        ("Summary (tt, 1.80 V, 25 C; 500 MHz 50 % clock; X loaded with 10 fF)",
         ["cell", "style", "1. sleep entry (pass mark)", "2. max standby leakage",
          f"dual-Vt / sleep (paper {PAPER['leak_ratio_dvt']})", f"low-Vt / sleep (paper {PAPER['leak_ratio_lvt']})",
          "3. noise immunity (V)", f"degradation vs low-Vt % (paper {PAPER['noise_degradation']})",
          f"4. break-even vs low-Vt, cycles (paper {PAPER['break_even_lvt']})",
          f"break-even vs dual-Vt, cycles (paper {PAPER['break_even_dvt']})",
          "5. CLK-to-X (ps)", "energy/cycle (fJ)", f"faster than low-Vt % (paper {PAPER['speedup_vs_lvt']})",
          f"less energy than low-Vt % (paper {PAPER['power_vs_lvt']})"], summ),
        ("1. Sleep entry (CLK held high, SLEEP raised 0.1 ns after the edge; data inputs 0)",
         ["cell", "SLEEP (50 %) to X at 90 % VDD (ps)", "limit: one period (ps)", "result"], rows1),
        ("2. Standby leakage (VPWR), min / max over every data vector",
         ["cell", "style", "min", "max", "awake (CLK high) / slept", f"dual-Vt / sleep (paper {PAPER['leak_ratio_dvt']})",
          f"low-Vt / sleep (paper {PAPER['leak_ratio_lvt']})"], rows2),
        ("3. Noise immunity (one DC noise voltage on every data input and on SLEEP, 50 % clock)",
         ["cell", "style", "noise immunity (V)", f"degradation vs low-Vt % (paper {PAPER['noise_degradation']})"], rows3),
        ("4. Break-even idle cycles (min - max over the data vectors where sleeping saves leakage)",
         ["cell", "vs low-Vt (cycles)", "paper", "vs dual-Vt (cycles)", "paper"], rows4),
        ("5. Active mode (the longest branch evaluates every cycle)",
         ["cell", "style", "vector", "CLK-to-X delay (ps)", "VPWR energy per cycle (fJ)",
          f"faster than low-Vt % (paper {PAPER['speedup_vs_lvt']})",
          f"less energy than low-Vt % (paper {PAPER['power_vs_lvt']})"], rows5),
    ]
    rep.notes += [
        f"one ngspice process: the leakage circuit (op) and, sourced into the same process, the transient "
        f"circuit (one tran, then {NOISE_ITER} bisection trans); {sim['instances']} cell instances of "
        f"{len(cells)} cells; ngspice wall time {sim['seconds']:.0f} s",
        f"corner tt (1.80 V, 25 C); clock {1e-6 / T:.0f} MHz, 50 % duty (the paper's 1 GHz is beyond the 4-high "
        "lvt stack at ss); X loaded with 10 fF. Sleep entry at ss is in the sign-off report (250 MHz clock)",
        "leakage: DC operating point with CLK (and SLEEP) held; the state after evaluation set by a nodeset on X "
        "and checked after the op. A vector that discharges the dynamic node puts the dual-Vt and the awake "
        "sleep cell in the same state as sleep, hence the 1.0x minimum ratio against dual-Vt (the paper's "
        "167x-714x is for a whole adder, where some gate always keeps its dynamic node high)",
        "break-even energy: VPWR energy plus the SLEEP driver's energy from the idle start to the end of the "
        "wake-up precharge, less leakage over that window; CLK driver energy is left out (the clock is gated "
        "the same way in every style). 'never': vectors where the comparison cell already sits in the low-leakage "
        "state, so sleeping saves nothing. At 25 C the SKY130 leakage saved per 2 ns cycle (about 1e-18 J) is "
        "tiny beside the wake-up energy (tens of fJ), hence break-even counts of thousands (vs low-Vt) and tens "
        "of thousands (vs dual-Vt) of cycles, far above the paper's 42 / 57 (0.18 um, 1 GHz, much higher "
        "leakage); a vector where the sleep cell's overhead is below the comparison cell's breaks even at once (0)",
        "noise immunity: the sleep switch is a regular-Vt nfet_01v8 (SKY130 has no high-Vt nfet) and takes the "
        "same noise on its gate; where that switch turns on before the low-Vt stack conducts enough, it sets "
        "the noise immunity (the paper's high-Vt sleep switch did not)",
        "the _lvt cells' pfets are 0.35 um long (the kit's minimum for pfet_01v8_lvt); every other common "
        "transistor has the same size in the three styles",
    ]
    rep.results = res
    (library.BUILD / "margins").mkdir(parents=True, exist_ok=True)
    (library.BUILD / "margins" / "results.json").write_text(json.dumps(res, indent=1, default=str))
