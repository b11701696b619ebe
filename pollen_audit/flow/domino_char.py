"""Liberty arcs for the domino cells (kind "domino"), registered with ``characterize.register_kind``.

A domino output only rises during evaluation and only falls at precharge, so the arcs are:

- CLK -> X, combinational, positive_unate: CLK rise -> X rise (evaluation, the longest branch's
  inputs high, SLEEP 0) and CLK fall -> X fall (precharge); internal power from the same runs.
- every data input -> X, ``combinational_rise``, positive_unate, rise tables only (no internal power group:
  the shared writer needs a fall table, and X has no fall event from a data pin): CLK high (after a
  precharge), every input of the pin's branch high except the pin, which rises (the late-arriving
  input of a domino chain). A data input falling cannot move X until the next precharge: no fall arc.
- SLEEP -> X, ``combinational_rise``, positive_unate, rise tables only: CLK held high, data inputs 0 (the
  dynamic node high), SLEEP rises and the sleep switch discharges it (sleep entry).
- leakage per state: CLK low (precharge) for every vector, CLK high with SLEEP high (slept) for every
  vector, CLK high with SLEEP low for the vectors that discharge the dynamic node (the only awake
  evaluate states that a DC operating point defines without history).

No setup/hold groups are written: the domino timing rules (inputs fall only while CLK is low; SLEEP
rises after CLK rises and falls before CLK falls) are stated in docs/domino-sta.md and checked with
OpenSTA by the clock-as-data paths through CLK -> X.
"""
from __future__ import annotations

import itertools

from . import characterize as CH
from ..formats import liberty
from .characterize import (SLEWS, SLEW_FRAC, T0, Arc, SimError, Unit, _cell_base, _rel, charge_meas, edge_meas,
                           half_period, leakage_states, load_grid, measure_nldm, meas, nldm_step, node_in, node_out)


DOM_EXTRA = 1.0   # ns added to characterize.half_period: a 4-high stack at ss evaluates in ~0.6 ns and its
                  # 80 % point comes later (the shared window, sized for static cells, misses it)


def window(sl: float, ld: float, corner) -> float:
    return half_period(sl, ld, corner) + DOM_EXTRA


def measure_clk(s, arc, slews: list, loads: list) -> dict:
    """CLK->X tables as ``characterize.measure_nldm`` (CLK rise = evaluation, CLK fall = precharge,
    internal energy, CLK charge) with the domino window (``window``)."""
    vdd = s.corner.vdd
    tabs = {k: [[None] * len(loads) for _ in slews] for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    caps = {"rise": [], "fall": []}
    for i, sl in enumerate(slews):
        ramp = sl / SLEW_FRAC
        for j, ld in enumerate(loads):
            H = window(sl, ld, s.corner)
            t1, t2 = T0, T0 + H
            cmds = [s.load(o, ld) for o in s.outputs]
            cmds += [s.const(p, v) for p, v in arc.side.items()]
            cmds.append(s.pwl(arc.related, [(0, 0), (t1, 0), (t1 + ramp, 1), (t2, 1), (t2 + ramp, 0)]))
            cmds.append(s.tran(t2 + H, nldm_step(ramp, H)))
            m = edge_meas("a", vdd, node_in(arc.related), "rise", node_out(arc.pin), "rise", t1, t2)
            m += edge_meas("b", vdd, node_in(arc.related), "fall", node_out(arc.pin), "fall", t2, t2 + H)
            m += [("ea", f"tran NAME integ i(VPWR) from={t1 * 1e-9:.6g} to={t2 * 1e-9:.6g}"),
                  ("eb", f"tran NAME integ i(VPWR) from={t2 * 1e-9:.6g} to={(t2 + H) * 1e-9:.6g}"),
                  charge_meas("qa", arc.related, t1, ramp), charge_meas("qb", arc.related, t2, ramp)]
            r = s.run(cmds + meas(m))
            for nm in ("ad", "at", "bd", "bt", "ea", "eb", "qa", "qb"):
                if r.get(nm) is None:
                    raise SimError(f"{arc.related}->{arc.pin}: no {nm} at slew {sl} ns, load {ld} pF "
                                   f"(log {_rel(s.rundir / 'ngspice.log')}) {r.get('_error', '')}")
            tabs["cell_rise"][i][j] = r["ad"] * 1e9
            tabs["rise_transition"][i][j] = r["at"] * 1e9
            tabs["cell_fall"][i][j] = r["bd"] * 1e9
            tabs["fall_transition"][i][j] = r["bt"] * 1e9
            half_cv2 = 0.5 * ld * vdd * vdd
            tabs["rise_power"][i][j] = -r["ea"] * vdd * 1e12 - half_cv2
            tabs["fall_power"][i][j] = -r["eb"] * vdd * 1e12 - half_cv2
            caps["rise"].append(abs(r["qa"]) / vdd * 1e12)
            caps["fall"].append(abs(r["qb"]) / vdd * 1e12)
    return {"tables": tabs, "caps": caps}


def _cell(c, netlist=None):
    """The domino cell's description (branches, pins, style) with the ports of ``netlist`` (this run's
    extraction; default build/pex)."""
    from .margins import describe
    return describe(c, netlist or CH.netlist_of(c))


def measure_rise(s, pin: str, out: str, setup: list, slews: list, loads: list, t_ready: float) -> dict:
    """cell_rise / rise_transition (ns) and the pin's input charge for a rise of ``pin`` at t_ready
    (ns) after ``setup`` (alter commands that set the other pins' PWL sources)."""
    vdd = s.corner.vdd
    tabs = {k: [[None] * len(loads) for _ in slews] for k in ("cell_rise", "rise_transition", "rise_power")}
    caps = {"rise": [], "fall": []}
    for i, sl in enumerate(slews):
        ramp = sl / SLEW_FRAC
        for j, ld in enumerate(loads):
            H = window(sl, ld, s.corner)
            t1 = t_ready
            cmds = [s.load(o, ld) for o in s.outputs] + list(setup)
            cmds.append(s.pwl(pin, [(0, 0), (t1, 0), (t1 + ramp, 1)]))
            cmds.append(s.tran(t1 + H, nldm_step(ramp, H)))
            m = edge_meas("a", vdd, node_in(pin), "rise", node_out(out), "rise", t1, t1 + H)
            m += [("ea", f"tran NAME integ i(VPWR) from={t1 * 1e-9:.6g} to={(t1 + H) * 1e-9:.6g}"),
                  charge_meas("qa", pin, t1, ramp)]
            r = s.run(cmds + meas(m))
            if any(r.get(k) is None for k in ("ad", "at", "ea", "qa")):
                raise SimError(f"{pin}->{out}: no rise at slew {sl} ns, load {ld} pF ({_rel(s.rundir)})")
            tabs["cell_rise"][i][j] = r["ad"] * 1e9
            tabs["rise_transition"][i][j] = r["at"] * 1e9
            tabs["rise_power"][i][j] = -r["ea"] * vdd * 1e12 - 0.5 * ld * vdd * vdd
            caps["rise"].append(abs(r["qa"]) / vdd * 1e12)
    caps["fall"] = list(caps["rise"])
    return {"tables": tabs, "caps": caps}


def plan_domino(c, corner, slews=None, loads=None, netlist=None) -> tuple:
    d = _cell(c, netlist)
    loads = [float(liberty.fmt(x)) for x in (loads or load_grid(c))]
    slews = [float(liberty.fmt(x)) for x in (slews or SLEWS)]
    ins = list(d.ins) + ["CLK"] + (["SLEEP"] if d.has_sleep else [])
    outs = ["X"]
    base = _cell_base(c, corner)
    sop = " | ".join("(" + "&".join(b) + ")" for b in d.branches)
    base["pins"] = [{"name": p, "direction": "input", "clock": p == "CLK"} for p in ins] + \
        [{"name": "X", "direction": "output", "function": f"({sop}) & CLK" + (" | SLEEP" if d.has_sleep else ""),
          "max_capacitance": loads[-1]}]
    crit = d.crit()
    units = []

    def clk_unit(s, leak=True):
        side = {p: b for p, b in zip(d.ins, crit)}
        if d.has_sleep:
            side["SLEEP"] = 0
        r = measure_clk(s, Arc("X", "CLK", "positive_unate", side, "rise"), slews, loads)
        t = r["tables"]
        frag = {"timing": [{"pin": "X", "related": "CLK", "sense": "positive_unate", "type": "combinational",
                            **{k: {"index_1": slews, "index_2": loads, "values": t[k]} for k in
                               ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}],
                "power": [{"pin": "X", "related": "CLK",
                           **{k: {"index_1": slews, "index_2": loads, "values": t[k]} for k in
                              ("rise_power", "fall_power")},
                           "less_input": {"rise_power": ("CLK", "rise"), "fall_power": ("CLK", "fall")}}],
                "caps": {"CLK": r["caps"]}}
        pins = list(d.ins) + ["CLK"] + (["SLEEP"] if d.has_sleep else [])
        states = []
        for v in itertools.product((1, 0), repeat=len(d.ins)):
            states.append(v + (0,) + ((0,) if d.has_sleep else ()))
            if d.has_sleep:
                states.append(v + (1, 1))
            if d.f(v):
                states.append(v + (1,) + ((0,) if d.has_sleep else ()))
        if leak:
            frag["leakage"] = leakage_states(s, pins, states)
        return frag
    units.append(Unit("CLK->X", ins, outs, clk_unit))

    def rise_unit(pin):
        def run(s):
            # precharge from t = 0, CLK rises at T0 + 0.1 ns, the pin rises 0.5 ns later
            t_clk = T0 + 0.1
            setup = [s.pwl("CLK", [(0, 0), (t_clk, 0), (t_clk + 0.02, 1)])]
            if pin == "SLEEP":
                setup += [s.const(p, 0) for p in d.ins]
            else:
                br = next(b for b in sorted(d.branches, key=len, reverse=True) if pin in b)
                setup += [s.const(p, int(p in br and p != pin)) for p in d.ins if p != pin]
                if d.has_sleep:
                    setup.append(s.const("SLEEP", 0))
            r = measure_rise(s, pin, "X", setup, slews, loads, t_clk + 0.5)
            t = r["tables"]
            return {"timing": [{"pin": "X", "related": pin, "sense": "positive_unate", "type": "combinational_rise",
                                **{k: {"index_1": slews, "index_2": loads, "values": t[k]} for k in
                                   ("cell_rise", "rise_transition")}}],
                    "caps": {pin: r["caps"]}}     # no internal_power group: X has no fall event for this pin
        return run
    for p in list(d.ins) + (["SLEEP"] if d.has_sleep else []):
        units.append(Unit(f"{p}->X", ins, outs, rise_unit(p)))
    units.append(Unit("input power", ins, outs, lambda s: {"pin_attrs": input_power(s, d, slews, loads[0])}))
    return base, units


def input_power(s, d, slews: list, load: float) -> dict:
    """Internal energy (pJ) of the CLK and data pins when X does not switch, per input slew (the kit's
    input-pin ``internal_power``: energy drawn from VPWR from the pin's edge until the cell settles):

    - CLK: both edges with every data input 0 (and SLEEP 0): the evaluation finds no path, X stays low, and
      the clock still switches the precharge and foot devices (the clock energy of every cycle in which X
      does not rise, which the CLK -> X arc's energy does not cover);
    - each data input: both edges while CLK is low (precharge: X is held low).

    SLEEP always moves X (X = ... | SLEEP), so it has no such table. A run in which X rises above 10 % of VDD is
    an error."""
    vdd = s.corner.vdd
    pins = list(d.ins) + ["CLK"]
    acc = {(p, e): [] for p in pins for e in ("rise", "fall")}
    for sl in slews:
        ramp = sl / SLEW_FRAC
        H = window(sl, load, s.corner)
        ev = {p: [(0.0, 0)] for p in s.inputs}
        wins, t = [], T0
        for p in pins:
            ev[p] = ev[p] + [(t, 0), (t + ramp, 1), (t + H, 1), (t + H + ramp, 0)]
            wins += [(p, "rise", t, t + H), (p, "fall", t + H, t + 2 * H)]
            t += 2 * H
        cmds = [s.load(o, load) for o in s.outputs] + [s.pwl(p, ev[p]) for p in s.inputs]
        cmds.append(s.tran(t, nldm_step(ramp, H)))
        m = [(f"e{k}", f"tran NAME integ i(VPWR) from={a * 1e-9:.6g} to={b * 1e-9:.6g}")
             for k, (_, _, a, b) in enumerate(wins)]
        m.append(("xmax", f"tran NAME max {node_out('X')} from={T0 * 1e-9:.6g} to={t * 1e-9:.6g}"))
        r = s.run(cmds + meas(m))
        if r.get("xmax") is None or r["xmax"] > 0.1 * vdd:
            raise SimError(f"input power: X rose to {r.get('xmax')} V at slew {sl} ns "
                           f"(log {_rel(s.rundir / 'ngspice.log')})")
        for k, (p, e, _, _) in enumerate(wins):
            if r.get(f"e{k}") is None:
                raise SimError(f"input power: no energy for {p} {e} at slew {sl} ns ({_rel(s.rundir)})")
            acc[(p, e)].append(-r[f"e{k}"] * vdd * 1e12)
    return {p: {"internal_power": [{f"{e}_power": {"index_1": list(slews), "values": acc[(p, e)]}
                                    for e in ("rise", "fall")}]} for p in pins}


CH.register_kind("domino", plan_domino)
