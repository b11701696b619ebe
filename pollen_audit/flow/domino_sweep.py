"""Pre-layout sizing sweep of the domino cells (issue 15): schematic-level ngspice at tt, 1.80 V, 25 C.

``python -m pollen_audit.flow.domino_sweep CELL [--set key=v1,v2,... ...] [--base key=v ...]`` builds the
cell's pull-down network from its ``BRANCHES`` (cells/<key>/netlist.py) with the sizes of each point of
the cartesian product of the ``--set`` lists (over ``_hdl.domino_sizes(key)`` and ``--base``), and
measures, all points in one ngspice process:

- delay at P1 (0.05 ns, 5 fF) and P2 (0.2 ns, 20 fF) as ``targets`` reads it from the Liberty: the worse
  of CLK rise -> X rise (evaluation, the longest branch on) and every data pin's rise -> X rise (CLK high,
  the pin the last of its branch), 50 %-50 %, input ramps 0-100 % = slew / 0.6 (``characterize``);
- noise immunity as ``margins`` defines it (one DC noise voltage on every data input and on SLEEP, the
  500 MHz 50 % clock, the Vn at which X's peak in the evaluation equals Vn, 10 bisection steps);
- sleep entry (CLK held high, data 0, SLEEP rises: SLEEP 50 % to X 90 %).

Wiring is estimated by a fixed capacitance on dyn and X (``--base c_dyn=..., c_x=...`` in fF; the
extraction of the cells drawn so far puts 0.5-1 fF on each). The figures rank sizes; the cell's delay
is then measured on its R+C extraction with ``pollen-audit characterize``.
"""
from __future__ import annotations

import argparse
import itertools
import math
import re
import subprocess
import tempfile
from pathlib import Path

from . import library, pexsim
from .characterize import SLEW_FRAC

VDD = 1.8
POINTS = {"P1": (0.05e-9, 5e-15), "P2": (0.2e-9, 20e-15)}
NOISE_T = 2e-9
NOISE_ITER = 10
DIFF_EXT = 0.29          # as cells/_hdl.py: ad = as = w * 0.29, pd = ps = 2 (w + 0.29)

NFET, NFET_LVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PFET_HVT, PFET_LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"


def branches_of(key: str) -> tuple[list, str]:
    text = (library.CELLS_DIR / key / "netlist.py").read_text()
    import ast
    b = ast.literal_eval(re.search(r"^BRANCHES\s*=\s*(.+)$", text, re.M).group(1))
    m = re.search(r'^STYLE\s*=\s*"(\w+)"', text, re.M)
    return b, (m.group(1) if m else "sleep")


def _fet(lines, name, model, w, l, d, g, s, b, nf=1):
    for k in range(int(nf)):
        a, p = w * DIFF_EXT, 2 * (w + DIFF_EXT)
        lines.append(f"X{name}_{k} {d} {g} {s} {b} {model} w={w:.4g} l={l:.4g} ad={a:.4g} as={a:.4g} "
                     f"pd={p:.4g} ps={p:.4g}")


def subckt(name: str, branches: list, s: dict, style: str = "sleep") -> tuple[str, list]:
    """The circuit of ``_hdl.domino`` with per-role widths, fingers and lengths; returns (text, data pins)."""
    ins = sorted({p for b in branches for p in b})
    ports = ins + ["CLK"] + (["SLEEP"] if style == "sleep" else []) + ["X", "VGND", "VPWR"]
    L = [f".subckt {name} {' '.join(ports)}"]
    lvt = style == "lvt"
    pk, pl = (PFET_LVT, max(0.35, s["l"])) if lvt else (PFET_HVT, s["l"])
    _fet(L, "pre", pk, s["pre_w"], max(pl, s.get("pre_l", pl)), "dyn", "CLK", "VPWR", "VPWR", s.get("pre_nf", 1))
    _fet(L, "keep", pk, s["keep_w"], max(pl, s.get("keep_l", pl)), "dyn", "X", "VPWR", "VPWR")
    _fet(L, "foot", NFET_LVT, s.get("foot_w", s["eval_w"]), s["l"], "f", "CLK", "VGND", "VGND",
         s.get("foot_nf", s.get("eval_nf", 1)))
    for bi, b in enumerate(branches):
        top = "dyn"
        for j, p in enumerate(b):
            bot = "f" if j == len(b) - 1 else f"n{bi}_{j}"
            _fet(L, f"ev{bi}_{j}", NFET_LVT, s["eval_w"], s["l"], top, p, bot, "VGND", s.get("eval_nf", 1))
            top = bot
    if style == "sleep":
        _fet(L, "sleep", NFET, s["sleep_w"], s.get("sleep_l", s["l"]), "dyn", "SLEEP", "VGND", "VGND")
    _fet(L, "outn", NFET_LVT if lvt else NFET, s["outn_w"], s["l"], "X", "dyn", "VGND", "VGND", s.get("outn_nf", 1))
    _fet(L, "outp", PFET_LVT if lvt else PFET, s["outp_w"], pl if lvt else s["l"], "X", "dyn", "VPWR", "VPWR",
         s.get("outp_nf", 1))
    L.append(f"Cdyn dyn VGND {s.get('c_dyn', 0.7) * 1e-15:.4g}")
    L.append(f"Cx X VGND {s.get('c_x', 0.7) * 1e-15:.4g}")
    L.append(".ends")
    return "\n".join(L), ins


def _pwl(pts) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def deck(name: str, branches: list, style: str, points: list[dict]) -> tuple[str, list]:
    """One deck with every point's instances; returns (text, [(point, {measure: name})])."""
    lines, meas, jobs, noise, subs = [], [], [], [], []
    crit = max(branches, key=len)
    for k, s in enumerate(points):
        sub = f"{name}_{k}"
        text, ins = subckt(sub, branches, s, style)
        lines.append(text)
        subs.append(text)
        has_sleep = style == "sleep"
        names = {}

        def inst(tag, srcs, load):
            u = f"u{k}{tag}"
            nodes = []
            for p in ins + ["CLK"] + (["SLEEP"] if has_sleep else []):
                lines.append(f"V{u}_{p} {u}_{p.lower()} 0 {srcs[p]}")
                nodes.append(f"{u}_{p.lower()}")
            lines.append(f"X{u} {' '.join(nodes)} {u}_x 0 vpwr {sub}")
            lines.append(f"C{u} {u}_x 0 {load:.4g}")
            return u
        for pn, (slew, load) in POINTS.items():
            ramp = slew / SLEW_FRAC
            # evaluation: longest branch on, CLK rises at 0.3 ns
            srcs = {p: f"DC {VDD * (p in crit):.4g}" for p in ins}
            srcs["CLK"] = _pwl([(0, 0), (0.3e-9, 0), (0.3e-9 + ramp, VDD)])
            srcs["SLEEP"] = "DC 0"
            u = inst(f"e{pn}", srcs, load)
            m = f"d_{u}"
            meas.append(f"meas tran {m} trig v({u}_clk) val={VDD / 2} rise=1 targ v({u}_x) val={VDD / 2} rise=1")
            names[f"clk.{pn}"] = m
            for b in branches:
                for pin in b:
                    srcs = {p: f"DC {VDD * (p in b and p != pin):.4g}" for p in ins}
                    srcs["CLK"] = _pwl([(0, 0), (0.2e-9, 0), (0.22e-9, VDD)])
                    srcs[pin] = _pwl([(0, 0), (0.7e-9, 0), (0.7e-9 + ramp, VDD)])
                    srcs["SLEEP"] = "DC 0"
                    u = inst(f"p{pin}{pn}", srcs, load)
                    m = f"d_{u}"
                    meas.append(f"meas tran {m} trig v({u}_{pin.lower()}) val={VDD / 2} rise=1 "
                                f"targ v({u}_x) val={VDD / 2} rise=1")
                    names[f"{pin}.{pn}"] = m
        if has_sleep:
            srcs = {p: "DC 0" for p in ins}
            srcs["CLK"] = _pwl([(0, 0), (0.2e-9, 0), (0.25e-9, VDD)])
            srcs["SLEEP"] = _pwl([(0, 0), (0.7e-9, 0), (0.75e-9, VDD)])
            u = inst("se", srcs, 10e-15)
            m = f"d_{u}"
            meas.append(f"meas tran {m} trig v({u}_sleep) val={VDD / 2} rise=1 targ v({u}_x) val={0.9 * VDD} rise=1")
            names["sleep_entry"] = m
        jobs.append((s, names))
        noise.append((k, sub, ins, has_sleep))
    T = NOISE_T
    clk = _pwl([(0, 0), (T / 2, 0), (T / 2 + 50e-12, VDD), (T, VDD), (T + 50e-12, 0), (1.5 * T, 0),
                (1.5 * T + 50e-12, VDD)])
    nl = []
    for k, sub, ins, has_sleep in noise:
        nl.append(f"Vn{k} n{k}_vn 0 DC 0")
        nl.append(f"Vn{k}_clk n{k}_clk 0 {clk}")
        pins = " ".join([f"n{k}_vn"] * len(ins) + [f"n{k}_clk"] + ([f"n{k}_vn"] if has_sleep else []))
        nl.append(f"Xn{k} {pins} n{k}_x 0 vpwr {sub}")
        nl.append(f"Cn{k} n{k}_x 0 10f")
    head = [f"* domino_sweep {name}", f".lib {pexsim._model_lib()} tt", ".temp 25", f"VPWR vpwr 0 {VDD}"]
    main = head + lines + [".end"]
    ctl = [".control", "set noaskquit", "tran 1p 1.6n 0 2p"]
    ctl += [f"{m}" for m in meas]
    for s, names in jobs:
        for key, m in names.items():
            ctl.append(f"echo MEAS {m} $&{m}")
    ctl += ["source noise.cir"]
    for k, *_ in noise:
        ctl += [f"set lo{k} = 0", f"set hi{k} = {VDD}"]
    ctl.append(f"repeat {NOISE_ITER}")
    for k, *_ in noise:
        ctl += [f"let m{k} = ($lo{k} + $hi{k}) / 2", f"set mv{k} = \"$&m{k}\"", f"alter Vn{k} dc = $mv{k}"]
    ctl.append(f"tran 5p {1.25 * T:.6g} 0 20p")
    for k, *_ in noise:
        ctl += [f"meas tran pk{k} max v(n{k}_x) from={0.5 * T:.6g} to={1.25 * T:.6g}",
                f"if pk{k} > $mv{k}", f"set hi{k} = $mv{k}", "else", f"set lo{k} = $mv{k}", "end"]
    ctl.append("end")
    for k, *_ in noise:
        ctl.append(f"echo NI {k} $lo{k} $hi{k}")
    ctl += ["quit", ".endc"]
    noise_cir = head + subs + nl + [".end"]
    return "\n".join(main[:-1] + ctl + [".end"]), "\n".join(noise_cir), jobs


def run(key: str, points: list[dict], style: str | None = None) -> list[dict]:
    branches, st = branches_of(key)
    style = style or st
    text, noise, jobs = deck(key, branches, style, points)
    with tempfile.TemporaryDirectory(prefix="dsweep") as td:
        (Path(td) / "deck.cir").write_text(text)
        (Path(td) / "noise.cir").write_text(noise)
        (Path(td) / ".spiceinit").write_text(pexsim.spiceinit())
        r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=td, capture_output=True, text=True, timeout=3600)
    log = r.stdout + r.stderr
    vals = {m.group(1): _num(m.group(2)) for m in re.finditer(r"^MEAS (\S+) (\S+)", log, re.M)}
    ni = {int(m.group(1)): (_num(m.group(2)) + _num(m.group(3))) / 2 for m in re.finditer(r"^NI (\d+) (\S+) (\S+)", log, re.M)}
    out = []
    for k, (s, names) in enumerate(jobs):
        res = {key_: vals.get(m, math.nan) * 1e12 for key_, m in names.items()}
        row = {"point": s, "ni_V": ni.get(k, math.nan), "sleep_entry_ps": res.pop("sleep_entry", math.nan)}
        for pn in POINTS:
            ds = {k2.split(".")[0]: v for k2, v in res.items() if k2.endswith("." + pn)}
            row[pn] = max(ds.values())
            row[f"{pn}_worst"] = max(ds, key=ds.get)
            row[f"{pn}_clk"] = ds["clk"]
        out.append(row)
    if not out or all(math.isnan(o["P1"]) for o in out):
        raise RuntimeError(f"ngspice failed:\n{log[-3000:]}")
    return out


def _num(t: str) -> float:
    try:
        return float(t)
    except ValueError:
        return math.nan


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pollen_audit.flow.domino_sweep", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--set", nargs="*", default=[], help="key=v1,v2,... swept (cartesian product)")
    ap.add_argument("--base", nargs="*", default=[], help="key=v fixed sizes over the cell's own")
    ap.add_argument("--style", default=None)
    a = ap.parse_args(argv)
    base = dict(current_sizes(a.cell))
    for kv in a.base:
        k, v = kv.split("=")
        base[k] = float(v)
    axes = [(kv.split("=")[0], [float(x) for x in kv.split("=")[1].split(",")]) for kv in a.set]
    points = []
    for combo in itertools.product(*[v for _, v in axes]):
        p = dict(base)
        p.update({k: v for (k, _), v in zip(axes, combo)})
        points.append(p)
    rows = run(a.cell, points, a.style)
    keys = [k for k, _ in axes]
    print(" ".join(f"{k:>8}" for k in keys) + "   P1 ps (worst)      P2 ps (worst)   CLK P1/P2   NI V  sleep ps")
    for r in rows:
        print(" ".join(f"{r['point'][k]:8.3g}" for k in keys)
              + f"  {r['P1']:6.1f} ({r['P1_worst']:>5})  {r['P2']:6.1f} ({r['P2_worst']:>5})"
              + f"  {r['P1_clk']:5.1f}/{r['P2_clk']:5.1f}  {r['ni_V']:.3f}  {r['sleep_entry_ps']:.0f}")
    return 0


def current_sizes(key: str) -> dict:
    """The cell's sizes as ``cells/_hdl.py`` gives them (``domino_sizes``: DOMINO_SIZES with the function's
    DOMINO_SIZING entry); the file is read as text, so the Hdl21 venv is not needed."""
    import ast
    text = (library.CELLS_DIR / "_hdl.py").read_text()
    tables = {}
    for name in ("DOMINO_SIZES", "DOMINO_SIZING"):
        m = re.search(rf"^{name} = (\{{.*?^\}})", text, re.M | re.S)
        tables[name] = ast.literal_eval(m.group(1))
    func = re.sub(r"^d|_\d+(_lvt|_dvt)?$", "", key)
    return {**tables["DOMINO_SIZES"], **tables["DOMINO_SIZING"].get(func, {})}


if __name__ == "__main__":
    raise SystemExit(main())
