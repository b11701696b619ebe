"""Pre-layout sizing sweep of the flops (issue 15): CLK->Q and setup of a cell's schematic at P1 and P2.

Runs under the Hdl21 venv, from the repository root:

    .venv-hdl21/bin/python cells/_flopsweep.py dffr_1 [--set b2n=0.64 qp=1.0 ...] [--grid KEY=V1,V2 ...]

For each size point it exports cells/<cell>/netlist.py's ``build(key, sizes)`` (the LVS schematic itself,
so the sweep and the layout share one topology), adds ``--wire`` fF on every internal net (a stand-in
for the routing the extraction adds later), and runs one ngspice transient per point P1 (0.05 ns slew,
5 fF on Q) and P2 (0.2 ns, 20 fF), tt, 1.80 V, 25 C. Each transient holds reference flops (D settled
1 ns before the edge) and setup flops with D arriving 0 ... 0.4 ns before the clock's 50 % point in
10 ps steps, for D rising and falling. CLK->Q is 50 %-50 %; setup is the earliest arrival whose CLK->Q
stays within 10 % of the reference (the characterizer's criterion), linearly interpolated between steps.
Slews are 20-80 % (a 0-100 % ramp of slew / 0.6), as the characterizer drives them. Prints one line per
point; the figures that chose each flop's sizes are quoted in its netlist.py.
"""
from __future__ import annotations

import argparse
import importlib.util
import itertools
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from pollen_audit.flow import schematic  # noqa: E402

POINTS = {"P1": (0.05, 5e-15), "P2": (0.2, 20e-15)}
VDD = 1.8
TC = 1.6e-9                     # the edge under test (50 %)
T_LOAD = 0.35e-9                # the edge that loads the old value
T_FALL = 0.9e-9
COARSE = [round(0.05 * k, 3) for k in range(-1, 9)]     # ns of setup tried first (-0.05 ... 0.40)
FINE_N = 6                                              # then this many steps inside the bracket
PUSHOUT = 0.10


def load(cell: str):
    path = REPO / "cells" / cell / "netlist.py"
    spec = importlib.util.spec_from_file_location(f"_sweep_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def subckt(cell: str, sizes: dict, wire_ff: float) -> tuple[str, list]:
    mod = load(cell)
    hm = mod.build(cell, sizes)
    text = schematic.export_text(hm)
    nets = list(getattr(mod, "NETS", ()))
    caps = [f"Cw_{n} {n} VGND {wire_ff}f" for n in nets]
    text = re.sub(r"(?m)^\.ENDS", "\n".join(caps) + "\n.ENDS", text, count=1)
    return text, list(mod.PORTS)


def pins_of(ports):
    return {"reset": "RESET_B" if "RESET_B" in ports else None, "set": "SET_B" if "SET_B" in ports else None}


def deck(cell: str, ports: list, slew: float, load_f: float, model_lib: Path, steps: dict) -> tuple[str, list]:
    ramp = slew / 0.6 * 1e-9
    name = f"pollen_sc__{cell}"
    lines = [f"* sweep {cell}", f".lib {model_lib} tt", ".include cell.spice", ".temp 25",
             f"VPWR vpwr 0 {VDD}"]
    h = ramp / 2
    # clock: rise at T_LOAD, fall at T_FALL, rise at TC (50 % points)
    clk = [(0, 0), (T_LOAD - h, 0), (T_LOAD + h, VDD), (T_FALL - h, VDD), (T_FALL + h, 0), (TC - h, 0), (TC + h, VDD)]
    lines.append("Vclk clk 0 PWL(" + " ".join(f"{t:.4e} {v}" for t, v in clk) + ")")
    # async pins high after a short low pulse on the first one (a defined start)
    asyncs = [p for p in ("RESET_B", "SET_B") if p in ports]
    for i, p in enumerate(asyncs):
        if i == 0:
            lines.append(f"V{p} {p.lower()} 0 PWL(0 0 0.15n 0 0.2n {VDD})")
        else:
            lines.append(f"V{p} {p.lower()} 0 {VDD}")
    meas, insts = [], []
    for edge in ("r", "f"):
        old, new = (0, VDD) if edge == "r" else (VDD, 0)
        for tag, ts in [("ref", None)] + [(f"s{k}", s) for k, s in enumerate(steps[edge])]:
            inst = f"{edge}{tag}"
            t_d = TC - (1e-9 if ts is None else ts * 1e-9)
            lines.append(f"Vd_{inst} d_{inst} 0 PWL(0 {old} {t_d - h:.4e} {old} {t_d + h:.4e} {new})")
            conn = []
            for p in ports:
                conn.append({"CLK": "clk", "D": f"d_{inst}", "Q": f"q_{inst}", "Q_N": f"qn_{inst}",
                             "VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}.get(p, p.lower()))
            lines.append(f"X{inst} {' '.join(conn)} {name}")
            lines.append(f"Cl_{inst} q_{inst} 0 {load_f}")
            if "Q_N" in ports:
                lines.append(f"Cln_{inst} qn_{inst} 0 {load_f}")
            dirn = "rise" if edge == "r" else "fall"
            meas.append(f"meas tran t_{inst} when v(q_{inst})={VDD / 2} {dirn}=1 td={TC - 0.5e-9:.4e}")
            insts.append((edge, tag, ts))
    lines += [".control", "set noaskquit", f"tran 5p {TC + 1.0e-9:.4e}"] + meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", insts


def _sim(d: str, cell, ports, slew, ld, model_lib, steps) -> dict:
    dk, _ = deck(cell, ports, slew, ld, model_lib, steps)
    Path(d, "deck.sp").write_text(dk)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, timeout=1800)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^t_(\w+)\s*=\s*([-+\d.eE]+)", r.stdout, re.M)}


def _setup(vals: dict, edge: str, steps: list, lim: float):
    """(earliest passing arrival, latest failing arrival) over steps (sorted ascending)."""
    fail, ok = None, None
    for k in range(len(steps) - 1, -1, -1):
        t = vals.get(f"{edge}s{k}")
        if t is not None and t <= lim:
            ok = (steps[k], t)
        else:
            fail = (steps[k], t)
            break
    return ok, fail


def run_point(cell: str, sizes: dict, wire_ff: float, model_lib: Path) -> dict:
    text, ports = subckt(cell, sizes, wire_ff)
    out = {}
    with tempfile.TemporaryDirectory(prefix="flopsweep.") as d:
        Path(d, "cell.spice").write_text(text)
        for pn, (slew, ld) in POINTS.items():
            vals = _sim(d, cell, ports, slew, ld, model_lib, {"r": COARSE, "f": COARSE})
            res, fine = {}, {}
            for edge in ("r", "f"):
                ref = vals.get(f"{edge}ref")
                if ref is None:
                    res[edge] = None
                    continue
                lim = ref + (ref - TC) * PUSHOUT
                ok, fail = _setup(vals, edge, COARSE, lim)
                res[edge] = (ref, lim, ok, fail)
                lo = fail[0] if fail else COARSE[0] - 0.05
                hi = ok[0] if ok else COARSE[-1]
                fine[edge] = [round(lo + (hi - lo) * (i + 1) / (FINE_N + 1), 4) for i in range(FINE_N)]
            if fine:
                steps = {e: fine.get(e, [0.0]) for e in ("r", "f")}
                vals2 = _sim(d, cell, ports, slew, ld, model_lib, steps)
            r2 = {}
            for edge in ("r", "f"):
                if res.get(edge) is None:
                    r2[edge] = (None, None)
                    continue
                ref, lim, ok, fail = res[edge]
                pts = [(s, vals2.get(f"{edge}s{k}")) for k, s in enumerate(steps[edge])]
                if ok:
                    pts.append(ok)
                if fail:
                    pts.append(fail)
                pts.sort()
                # earliest passing with every longer arrival passing; interpolate towards the failing one below
                setup = None
                for i in range(len(pts) - 1, -1, -1):
                    s, t = pts[i]
                    if t is not None and t <= lim:
                        setup = s
                        continue
                    if setup is not None and t is not None:
                        s1, t1 = pts[i + 1]
                        setup = s1 + (s - s1) * (lim - t1) / (t - t1) if t != t1 else s1
                    break
                r2[edge] = ((ref - TC) * 1e9, setup)
            out[pn] = r2
    return out


def fmt(res: dict) -> str:
    parts = []
    for pn, r in res.items():
        (cr, sr), (cf, sf) = r["r"], r["f"]
        f = lambda v: "  -  " if v is None else f"{v:.3f}"
        worst = None if None in (cr, cf, sr, sf) else max(cr, cf) + max(sr, sf)
        parts.append(f"{pn}: clkq r {f(cr)} f {f(cf)} setup r {f(sr)} f {f(sf)} s+cq {f(worst)}")
    return " | ".join(parts)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--set", nargs="*", default=[], help="KEY=VALUE size overrides")
    ap.add_argument("--grid", nargs="*", default=[], help="KEY=V1,V2,... swept (cartesian product)")
    ap.add_argument("--wire", type=float, default=0.5, help="fF added on every internal net")
    ap.add_argument("--load-scale", type=float, default=1.0, help="multiply the P1/P2 loads (2: an x2 cell)")
    a = ap.parse_args(argv)
    for k, (sl, ld) in list(POINTS.items()):
        POINTS[k] = (sl, ld * a.load_scale)
    model_lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    conv = lambda v: int(v) if re.fullmatch(r"\d+", v) else float(v)
    base = {k: conv(v) for k, v in (s.split("=", 1) for s in a.set)}
    keys = [g.split("=", 1)[0] for g in a.grid]
    vals = [[conv(v) for v in g.split("=", 1)[1].split(",")] for g in a.grid]
    for combo in itertools.product(*vals) if keys else [()]:
        sizes = dict(base, **dict(zip(keys, combo)))
        res = run_point(a.cell, sizes, a.wire, model_lib)
        print(" ".join(f"{k}={v}" for k, v in sizes.items()) or "(defaults)", "|", fmt(res), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
