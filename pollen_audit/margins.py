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
from .pexsim import CORNERS
from .report import BadInput, Report

PERIOD = 2e-9
SLEW = 50e-12
LOAD = 10e-15
NOISE_V = [round(0.30 + 0.05 * k, 3) for k in range(17)]       # 0.30 ... 1.10 V
IDLE_CYCLES = 4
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
    def __init__(self, vdd: float):
        self.vdd = vdd
        self.lines: list[str] = []
        self.n = 0
        self.supplies: list[str] = []

    def inst(self, c: DCell, tag: str, srcs: dict, nodeset_x: float | None = None) -> str:
        """One DUT with its own VPWR source; srcs: pin -> 'DC v' or 'PWL(...)' text."""
        self.n += 1
        p = f"u{self.n}"
        nodes = {"VPWR": f"{p}_vp", "VPB": f"{p}_vp", "X": f"{p}_x"}
        for pin, s in srcs.items():
            nodes[pin] = f"{p}_{pin.lower()}"
            self.lines.append(f"V{p}_{pin} {nodes[pin]} 0 {s}")
        self.lines.append(f"V{p}_VDD {p}_vp 0 {self.vdd}")
        self.lines.append(f"C{p}_L {p}_x 0 {LOAD:.6g}")
        self.lines.append(pexsim._instance(f"X{p}", c.name, c.ports, nodes))
        if nodeset_x is not None:
            self.lines.append(f".nodeset v({p}_x)={nodeset_x:.4g}")
        self.lines.append(f"* {p}: {c.name} {tag}")
        return p


def _pwl(points, vdd) -> str:
    """points: [(t, level 0/1 or volts-as-float)], steps with SLEW ramps."""
    out = []
    prev = None
    for t, v in points:
        if prev is None:
            out.append((0.0, v))
        elif v != prev:
            out += [(t, prev), (t + SLEW, v)]
        prev = v
    return "PWL(" + " ".join(f"{a:.6g} {b * vdd if isinstance(b, int) else b:.6g}" for a, b in out) + ")"


def clock_points(t_end: float, idle_from: float | None = None, idle_to: float | None = None):
    """CLK: low first half of each period; held high from idle_from (a rising edge) to idle_to."""
    pts, t, k = [], 0.0, 0
    while t < t_end:
        lo = 0
        if idle_from is not None and idle_from <= t < idle_to:
            lo = 1
        pts.append((t, lo))
        pts.append((t + PERIOD / 2, 1))
        t += PERIOD
    return pts


def build(cells: list[DCell], vdd: float):
    d = Deck(vdd)
    jobs = {"sleep_entry": {}, "leak": [], "noise": [], "idle": [], "active": {}}
    T = PERIOD
    # 1. sleep entry: 2 cycles active with inputs 0, then CLK high, SLEEP at 2T + T/2 + 0.1 ns
    t_sl = 2 * T + T / 2 + 0.1e-9
    for c in cells:
        if not c.has_sleep:
            continue
        srcs = {p: "DC 0" for p in c.ins}
        srcs["CLK"] = _pwl(clock_points(6 * T, 2 * T, 99), vdd)
        srcs["SLEEP"] = _pwl([(0, 0), (t_sl, 1)], vdd)
        jobs["sleep_entry"][c.name] = (d.inst(c, "sleep entry", srcs), t_sl)
    # 2. leakage (DC)
    for c in cells:
        for v in itertools.product((0, 1), repeat=len(c.ins)):
            fx = c.f(v)
            modes = [("slept", 1), ("awake", 0)] if c.has_sleep else [("clk-gated", None)]
            for mode, sl in modes:
                srcs = {p: f"DC {b * vdd}" for p, b in zip(c.ins, v)}
                srcs["CLK"] = f"DC {vdd}"
                if c.has_sleep:
                    srcs["SLEEP"] = f"DC {sl * vdd}"
                x0 = vdd if (fx or sl) else 0.0
                jobs["leak"].append((c.name, v, mode, d.inst(c, f"leak {mode}", srcs, nodeset_x=x0)))
    # 3. noise: inputs (and SLEEP) at Vn, clock running
    for c in cells:
        for vn in NOISE_V:
            srcs = {p: f"DC {vn}" for p in c.ins}
            srcs["CLK"] = _pwl(clock_points(6 * T), vdd)
            if c.has_sleep:
                srcs["SLEEP"] = f"DC {vn}"
            jobs["noise"].append((c.name, vn, d.inst(c, f"noise {vn}", srcs)))
    # 4. idle entry / exit energy per vector: 2 active cycles with v, idle (CLK high) IDLE_CYCLES periods
    t_idle = 2 * T + T / 2            # the last rising edge before idle
    t_wake = t_idle + IDLE_CYCLES * T  # SLEEP falls here; CLK falls T/4 later
    for c in cells:
        if c.func not in {x.func for x in cells if x.style != c.style}:
            continue                   # break-even needs a comparison cell of the same function
        for v in itertools.product((0, 1), repeat=len(c.ins)):
            srcs = {p: f"DC {b * vdd}" for p, b in zip(c.ins, v)}
            clk = [(t, l) for t, l in clock_points(t_idle, None, None)]
            clk += [(t_idle, 1), (t_wake + T / 4, 0), (t_wake + T / 4 + T / 2, 1)]
            srcs["CLK"] = _pwl(clk, vdd)
            if c.has_sleep:
                srcs["SLEEP"] = _pwl([(0, 0), (t_idle + 0.1e-9, 1), (t_wake, 0)], vdd)
            jobs["idle"].append((c.name, v, d.inst(c, "idle energy", srcs)))
    # 5. active: longest branch evaluates every cycle
    for c in cells:
        v = c.crit()
        srcs = {p: f"DC {b * vdd}" for p, b in zip(c.ins, v)}
        srcs["CLK"] = _pwl(clock_points(6 * T), vdd)
        if c.has_sleep:
            srcs["SLEEP"] = "DC 0"
        jobs["active"][c.name] = (d.inst(c, "active", srcs), v)
    t_end = t_wake + T / 4 + T
    return d, jobs, {"t_sl": t_sl, "t_idle": t_idle, "t_wake": t_wake, "t_end": max(t_end, 6 * T)}


def control(d: Deck, jobs, tm) -> list[str]:
    T = PERIOD
    lines = [".control", "set noaskquit", "op", "option abstol=1e-12 gmin=1e-12"]
    for name, v, mode, p in jobs["leak"]:
        lines.append(f"echo LEAK {p} $&i(V{p}_VDD)")
    lines.append(f"tran {TSTEP:.6g} {tm['t_end']:.6g}")
    for name, (p, t_sl) in jobs["sleep_entry"].items():
        lines.append(f"meas tran se_{p} when v({p}_x)={0.9 * d.vdd} rise=1 from={t_sl:.6g}")
        lines.append(f"echo SE {p} $&se_{p}")
    t0, t1 = 3 * T + T / 2, 4 * T           # second... third evaluation window
    for name, vn, p in jobs["noise"]:
        lines.append(f"meas tran nz_{p} max v({p}_x) from={t0:.6g} to={t1:.6g}")
        lines.append(f"echo NZ {p} $&nz_{p}")
    w0, w1 = tm["t_idle"] - 0.05e-9, tm["t_wake"] + T / 4 + T / 2
    for name, v, p in jobs["idle"]:
        if not any(x[2] == p for x in jobs["idle"]):
            continue
        lines.append(f"meas tran qd_{p} integ i(V{p}_VDD) from={w0:.6g} to={w1:.6g}")
        lines.append(f"echo QD {p} $&qd_{p}")
        if any(j[2] == p for j in jobs["idle"]) and f"V{p}_SLEEP" in "\n".join(d.lines):
            lines.append(f"meas tran qs_{p} integ i(V{p}_SLEEP) from={w0:.6g} to={tm['t_wake'] - 0.05e-9:.6g}")
            lines.append(f"echo QS {p} $&qs_{p}")
    for name, (p, v) in jobs["active"].items():
        a0, a1 = 2 * T, 4 * T
        lines.append(f"meas tran qa_{p} integ i(V{p}_VDD) from={a0:.6g} to={a1:.6g}")
        lines.append(f"meas tran dl_{p} trig v({p}_clk) val={d.vdd / 2} rise=3 targ v({p}_x) val={d.vdd / 2} rise=3")
        lines.append(f"echo QA {p} $&qa_{p} $&dl_{p}")
    lines += ["quit", ".endc"]
    return lines


def _values(log: str) -> dict:
    out = {}
    for m in re.finditer(r"^(LEAK|SE|NZ|QD|QS|QA) (u\d+) (.*)$", log, re.M):
        vals = []
        for tok in m.group(3).split():
            try:
                vals.append(float(tok))
            except ValueError:
                vals.append(math.nan)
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
    import shutil
    shutil.copyfile(pexsim.pdk_root() / "sky130A/libs.tech/ngspice/spinit", rundir / ".spiceinit")
    d, jobs, tm = build(cells, c.vdd)
    head = [f"* pollen-audit margins ({c.name}, {c.vdd} V, {c.temp} C)", f".lib {pexsim._model_lib()} {c.lib}",
            *incl, f".temp {c.temp:g}", ".option abstol=1e-15 gmin=1e-15"]
    deck = "\n".join(head + d.lines + control(d, jobs, tm) + [".end", ""])
    pexsim.NGSPICE_TIMEOUT = max(pexsim.NGSPICE_TIMEOUT, 1800)
    runs = pexsim._run_decks({corner: (rundir, deck)})
    rc, log, secs = runs[corner]
    # a measurement that finds no crossing (e.g. X never settles: a failed sleep entry) is a result, not an error
    quiet = "\n".join(l for l in log.splitlines()
                      if not re.search(r"measure\s+\S+\s+when|out of interval|&\w+: no such variable", l))
    err = pexsim._ngspice_error(rc, quiet)
    vals = _values(log)
    return {"error": err, "vals": vals, "jobs": jobs, "tm": tm, "vdd": c.vdd, "seconds": secs, "instances": d.n}


def evaluate(cells: list[DCell], sim: dict) -> dict:
    vals, jobs, vdd, T = sim["vals"], sim["jobs"], sim["vdd"], PERIOD
    g = lambda kind, p, i=0: (vals.get((kind, p)) or [math.nan])[i]
    res = {c.name: {"style": c.style, "func": c.func} for c in cells}
    by = {c.name: c for c in cells}
    # 1
    for name, (p, t_sl) in jobs["sleep_entry"].items():
        t = g("SE", p)
        dt = t - t_sl if not math.isnan(t) else math.nan
        res[name]["sleep_entry_ps"] = None if math.isnan(dt) else round(dt * 1e12, 1)
        res[name]["sleep_entry_pass"] = (not math.isnan(dt)) and dt <= T
    # 2 leakage, amperes (VPWR source current is negative when sourcing)
    for name, v, mode, p in jobs["leak"]:
        i = -g("LEAK", p)
        res[name].setdefault("leak", {}).setdefault(mode, {})["".join(map(str, v))] = i
    # 3 noise
    for c in cells:
        pts = [(vn, g("NZ", p)) for n, vn, p in jobs["noise"] if n == c.name]
        ni = None
        for (v0, y0), (v1, y1) in zip(pts, pts[1:]):
            if y0 < v0 and y1 >= v1:
                a, b = y0 - v0, y1 - v1
                ni = v0 + (v1 - v0) * (-a) / (b - a)
                break
        res[c.name]["noise_immunity_V"] = None if ni is None else round(ni, 4)
    # 4 idle energy per vector (J), overhead = E_window - P_leak * window
    w = sim["tm"]["t_wake"] + T / 4 + T / 2 - (sim["tm"]["t_idle"] - 0.05e-9)
    for name, v, p in jobs["idle"]:
        c = by[name]
        vs = "".join(map(str, v))
        e = -g("QD", p) * vdd
        if c.has_sleep:
            e += max(0.0, -g("QS", p)) * vdd
        mode = "slept" if c.has_sleep else "clk-gated"
        pl = res[name]["leak"][mode][vs] * vdd
        res[name].setdefault("overhead_J", {})[vs] = e - pl * w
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
            ns = []
            for k in main:
                de = r["overhead_J"][k] - res[o.name]["overhead_J"][k]
                dp = (ol[k] - main[k]) * vdd * T
                ns.append(de / dp if dp > 0 else math.inf)
            r[f"break_even_{other}"] = (min(ns), max(ns))
            if res[o.name].get("noise_immunity_V") and r.get("noise_immunity_V") and other == "lvt":
                pass
        lvt = next((x for x in cells if x.func == c.func and x.style == "lvt"), None)
        if lvt and c.style != "lvt" and r.get("noise_immunity_V") and res[lvt.name].get("noise_immunity_V"):
            r["noise_degradation_pct"] = round(100 * (1 - r["noise_immunity_V"] / res[lvt.name]["noise_immunity_V"]), 2)
            if r.get("eval_delay_ps") and res[lvt.name].get("eval_delay_ps"):
                r["speedup_vs_lvt_pct"] = round(100 * (1 - r["eval_delay_ps"] / res[lvt.name]["eval_delay_ps"]), 2)
                r["energy_vs_lvt_pct"] = round(100 * (1 - r["active_energy_fJ"] / res[lvt.name]["active_energy_fJ"]), 2)
    return res


def run_cells(cells: list[DCell], rundir: Path) -> tuple[dict, dict]:
    sim = simulate(cells, rundir)
    if sim["error"]:
        raise RuntimeError(f"margins ngspice run failed: {sim['error']}")
    return evaluate(cells, sim), sim


# ----------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.add_argument("--cells", nargs="*", help="domino cell names or globs (default: every kind = domino cell)")
    p.add_argument("--pex-dir", type=Path, default=library.BUILD / "pex",
                   help="folder with <name>.spice R+C extractions (default build/pex; missing ones are extracted)")


def _sci(x, unit="A") -> str:
    return "-" if x is None else f"{x:.3g} {unit}"


def _rng(t, fmt="{:.0f}") -> str:
    return "-" if not t else (fmt.format(t[0]) + " - " + fmt.format(t[1]))


def run(args) -> Report:
    srcs = [c for c in library.cells(args.cells) if c.kind == "domino"]
    if not srcs:
        raise BadInput("no domino cells (cell.toml kind = \"domino\") selected")
    rep = Report("margins", {"cells": "cells/* (kind domino)", "netlists": "build/pex/<name>.spice", "corner": "tt"})
    rep.cells = len(srcs)
    cells = []
    for c in srcs:
        net = Path(args.pex_dir) / f"{c.name}.spice"
        if not net.exists():
            from . import magic
            mag = library.BUILD / "mag" / f"{c.name}.mag"
            if not mag.exists():
                raise BadInput(f"{net}: no extraction and no {mag} (run pollen-audit signoff first)")
            magic.extract_pex(mag.parent, c.name, net)
        cells.append(describe(c, net))
    res, sim = run_cells(cells, library.BUILD / "margins")
    _report(rep, cells, res, sim)
    return rep


def _report(rep: Report, cells, res, sim) -> None:
    rows1, rows2, rows3, rows4, rows5 = [], [], [], [], []
    for c in cells:
        r = res[c.name]
        if c.has_sleep:
            ok = r["sleep_entry_pass"]
            rows1.append([c.name, r["sleep_entry_ps"], f"{PERIOD * 1e12:.0f}", "pass" if ok else "FAIL"])
            if not ok:
                rep.add(c.name, "sleep_entry", "error",
                        f"X not within 10 % of VDD one clock period ({PERIOD * 1e9:.1f} ns) after SLEEP rose "
                        f"(measured {r['sleep_entry_ps']} ps)")
        rows2.append([c.name, c.style, _sci(r["leak_min_A"]), _sci(r["leak_max_A"]),
                      _rng(r.get("ratio_awake_over_slept"), "{:.1f}x"), _rng(r.get("ratio_dvt"), "{:.1f}x"),
                      _rng(r.get("ratio_lvt"), "{:.1f}x")])
        rows3.append([c.name, c.style, r["noise_immunity_V"], r.get("noise_degradation_pct", "-")])
        if r["noise_immunity_V"] is None:
            rep.add(c.name, "noise_immunity", "warning", f"no crossing in the {NOISE_V[0]}-{NOISE_V[-1]} V sweep")
        if c.style == "sleep" and ("break_even_lvt" in r or "break_even_dvt" in r):
            rows4.append([c.name, _rng(r.get("break_even_lvt"), "{:.1f}"), PAPER["break_even_lvt"],
                          _rng(r.get("break_even_dvt"), "{:.1f}"), PAPER["break_even_dvt"]])
        rows5.append([c.name, c.style, r["active_vector"], r["eval_delay_ps"], r["active_energy_fJ"],
                      r.get("speedup_vs_lvt_pct", "-"), r.get("energy_vs_lvt_pct", "-")])
    rep.tables += [
        ("1. Sleep entry (CLK held high, SLEEP raised; data inputs 0)", ["cell", "SLEEP to X at 90 % (ps)", "limit: one period (ps)", "result"], rows1),
        ("2. Standby leakage (VPWR, tt 25 C), min/max over every data vector",
         ["cell", "style", "min", "max", "awake (CLK high) / slept", f"dual-Vt / sleep (paper {PAPER['leak_ratio_dvt']})",
          f"low-Vt / sleep (paper {PAPER['leak_ratio_lvt']})"], rows2),
        (f"3. Noise immunity (DC noise on all data inputs{' and SLEEP'}, {1e-9 / PERIOD:.1f} GHz 50 % clock)",
         ["cell", "style", "noise immunity (V)", f"degradation vs low-Vt % (paper {PAPER['noise_degradation']})"], rows3),
        ("4. Break-even idle cycles (min - max over data vectors)",
         ["cell", "vs low-Vt (cycles)", "paper", "vs dual-Vt (cycles)", "paper"], rows4),
        ("5. Active mode (longest branch evaluates every cycle)",
         ["cell", "style", "vector", "CLK-to-X delay (ps)", "energy per cycle (fJ)",
          f"faster than low-Vt % (paper {PAPER['speedup_vs_lvt']})", f"less energy than low-Vt % (paper {PAPER['power_vs_lvt']})"], rows5),
    ]
    rep.notes += [
        f"one ngspice process, one deck: {sim['instances']} cell instances ({len(cells)} cells), op + tran, {sim['seconds']:.0f} s",
        f"corner tt (1.80 V, 25 C); clock {1e-9 / PERIOD:.1f} GHz, 50 % duty (the paper's 1 GHz is beyond the 4-high "
        "lvt stack at ss); X loaded with 10 fF",
        "leakage: DC operating point with CLK (and SLEEP) held; the dynamic node state set by a nodeset on X = f(vector)",
        "break-even energy: VPWR energy plus the SLEEP driver's energy from the idle start to the end of the wake-up "
        "precharge, less leakage over that window; CLK driver energy is left out (the clock is gated the same way in "
        "every style)",
        "the _lvt cells' pfets are 0.35 um long (the kit's minimum for pfet_01v8_lvt); every other common transistor "
        "has the same size in the three styles",
    ]
    (library.BUILD / "margins").mkdir(parents=True, exist_ok=True)
    (library.BUILD / "margins" / "results.json").write_text(json.dumps(res, indent=1, default=str))
