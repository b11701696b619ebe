"""Sizing sweeps of issue 16's static cells: nand2_1 (against sky130_fd_sc_hs__nand2_1) and the clock delay
elements dly_1 (dual-Vt) and dly_1_lvt (low-Vt).

Each sweep point is the cell's stick drawn from its parameters by the generators below (the committed
``cells/<key>/<key>.stick`` is the generator's text at the chosen point: ``--write`` puts it there), converted,
extracted with R and C as characterization reads it (``magic.extract_pex``) and measured with the
characterizer's own transient (``characterize.measure_nldm``) at P1 and P2 (``targets.POINTS``), tt_025C_1v80:

    .venv/bin/python -m pollen_audit.flow.sweep_static nand2_1                 # the sweep table (Markdown)
    .venv/bin/python -m pollen_audit.flow.sweep_static nand2_1 --write wn=0.75 wp=1.27
    .venv/bin/python -m pollen_audit.flow.sweep_static dly_1 --write ll=0.45 wpre=0.83

nand2_1's figures are the worse of its two inputs (A and B, the other input high), as ``targets`` reads a
cell's worst input; the delay elements' are A->X, rise (the delayed evaluate edge) and fall separately.
"""
from __future__ import annotations

import argparse
import math
import shutil
import sys
import tempfile
from pathlib import Path

from . import characterize as CH, library, sizing, targets
from ..formats import liberty

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PHVT, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"


def _f(v: float) -> str:
    return f"{round(v, 3):g}"


# ----------------------------------------------------------------------------- nand2_1
def nand2_1(wn: float = 0.75, wp: float = 1.27, yc: float = 1.44) -> str:
    """Three sites, contacted pitch 0.43 (contact 0.17 + 2 x licon.11 0.055 + gate 0.15).

    n: VGND 0.29 | A 0.505 | (no contact) | B 0.935 | Y 1.15 -- B next to the output, the faster input
    p: VPWR 0.29 | A 0.505 | Y 0.72 | B 0.935 | VPWR 1.15
    Poly contacts at y = yc (1.44; lower leaves room for a taller pfet) outside the gates (A at 0.38, B at 1.06); Y is the p drain column at x 0.72
    joined to the n drain by a li1 bar under B's pin."""
    n1, p0 = round(0.30 + wn, 3), round(3.03 - wp, 3)
    n_max = round(yc - 0.085 - 0.19, 3)                   # licon.14
    p_min = max(round(yc + 0.085 + 0.235, 3), 1.73)       # licon.9 + psdm.5a; nwell (from 1.55) encloses by 0.18
    if n1 > n_max + 1e-9 or p0 < p_min - 1e-9 or yc < 1.295:
        raise ValueError(f"wn {wn} (<= {n_max - 0.30:.3f}) / wp {wp} (<= {3.03 - p_min:.3f}) do not fit at yc {yc}")
    ncut = _f(math.floor(round(min(n1 - 0.04, 0.96, yc - 0.415) * 100, 6)) / 100)   # n cuts' li1 0.17 under the pins and the contacts' pads
    pcut = _f(max(p0 + 0.04, 2.0))
    return f"""# pollen_sc__nand2_1: static 2-input NAND, Wn {_f(wn)} (two in series) / Wp {_f(wp)} (two in parallel), L 0.15,
# three sites. Drawn by pollen_audit/flow/sweep_static.py (nand2_1 wn={_f(wn)} wp={_f(wp)}{'' if yc == 1.44 else f' yc={_f(yc)}'}); the sweep is in netlist.py.
# Columns (contacted pitch 0.43): n: VGND 0.29 | A 0.505 | B 0.935 | Y 1.15;  p: VPWR 0.29 | A 0.505 | Y 0.72 | B 0.935 | VPWR 1.15.
# A on the x = 0.24 track, B on x = 1.20, Y the drain column at x = 0.72 (met1 tracks 1.295, 1.665).
cell pollen_sc__nand2_1
sites 3
diff n 0.145 1.295 0.3 {_f(n1)}
diff p 0.145 1.295 {_f(p0)} 3.03
poly 0.505,0.17 0.505,3.16               # A
poly 0.935,0.17 0.935,3.16               # B
poly w=0.27 0.38,{_f(yc)} 0.58,{_f(yc)}          # A's stub to its poly contact
pcont 0.38 {_f(yc)}
poly w=0.27 0.86,{_f(yc)} 1.06,{_f(yc)}          # B's stub to its poly contact
pcont 1.06 {_f(yc)}
conts n 0.29 0.34 {ncut}                     # n source (VGND), clear of A's pin
li 0.29,0 0.29,0.5
conts n 1.15 0.34 {ncut}                     # n drain (Y), clear of B's pin
conts p 0.29 {pcut} 2.99                     # p sources (VPWR), clear of the pins
li 0.29,2.2 0.29,3.33
conts p 1.15 {pcut} 2.99
li 1.15,2.2 1.15,3.33
conts p 0.72                             # p drain (Y)
li 0.72,0.785 0.72,3.04                  # Y column
rect li 0.635 0.785 1.235 0.955          # Y bar to the n drain, under B's pin
li 1.15,0.29 1.15,0.87
li 0.24,1.21 0.24,1.75                   # A's pin column
li 0.24,{_f(yc)} 0.38,{_f(yc)}
li 1.2,1.21 1.2,1.75                     # B's pin column
li 1.06,{_f(yc)} 1.2,{_f(yc)}
pin A 0.155 1.21 0.325 1.75 dir=input
pin B 1.115 1.21 1.285 1.75 dir=input
pin Y 0.635 1.13 0.805 1.85 dir=output
"""


# ----------------------------------------------------------------------------- delay elements
# Four inverters, non-inverting. Stages 1 and 3 take the rising (evaluate) input edge on their nfet, stages 2
# and 4 on their pfet; those devices are low-Vt (the paper's rule, Section II: every device active in evaluation
# is low-Vt) -- in the dual-Vt element the pfets are nfet_01v8's partner pfet_01v8, the library's dual-Vt
# "fast" pfet (as the domino cells' output pfet), because Magic's lvtn.9 keeps LVTN 0.74 um from HVTP. The devices that switch on the falling (precharge) edge -- stage 1 and 3
# pfets, stage 2 and 4 nfets -- are high-Vt in the dual-Vt element (pfet_01v8_hvt; nfet_01v8, the library's
# higher-Vt nfet as in the domino cells' output inverter) and low-Vt in the low-Vt one. With the clock gated
# high (stage 1 and 3 outputs low, 2 and 4 high) exactly those precharge-edge devices are the off ones.
# The delay is in the evaluate-edge devices of stages 2 and 3 (gate length LL); the precharge-edge devices
# are short, so the falling edge is faster than the rising one (the adder's S-block hazard window is shorter).
DLY_W = 0.42                  # stages 1-3, every device
DLY_WN4, DLY_WP4 = 0.65, 1.00  # output stage
DLY_LN, DLY_LP = 0.15, 0.35   # short devices (pfet_01v8_lvt is not made shorter than 0.35)


def dly_devices(style: str) -> dict:
    """(stage, 'n'|'p') -> device for style 'dvt' (dly_1) or 'lvt' (dly_1_lvt)."""
    out = {}
    for s in (1, 2, 3, 4):
        rise_n = s in (1, 3)              # the nfet switches on when A rises (evaluate)
        if style == "lvt":
            out[s, "n"], out[s, "p"] = NLVT, PLVT
        else:
            out[s, "n"] = NLVT if rise_n else NFET
            out[s, "p"] = PFET if not rise_n else PHVT   # not pfet_01v8_lvt: lvtn.9 keeps LVTN 0.74 from HVTP
    return out


def dly(style: str = "dvt", ll: float = 0.45, wpre: float = 0.83) -> str:
    key = "dly_1" if style == "dvt" else "dly_1_lvt"
    dev = dly_devices(style)
    c_s = 0.14 + DLY_LP / 2          # contact centre to a short pfet's centre (0.315)
    c_l = 0.14 + ll / 2              # ... to a long gate's centre
    S1 = 0.29
    g1 = S1 + c_s
    D1 = g1 + c_s
    pc2 = D1 + 0.205                  # stage-2 poly contact: its pad 0.21 (poly.2) from g1's upper part
    D2 = D1 + 0.56                    # diffusion break: 0.145 + difftap.3 0.27 + 0.145
    g2 = D2 + c_l
    S23 = g2 + c_l
    g3 = S23 + c_l + 0.25             # hvtp.4: g2's pfet_01v8 gate 0.36 from g3's HVTP (dly_1; same in dly_1_lvt)
    D3 = g3 + c_l
    pc4 = D3 + 0.23                   # stage-4 poly contact: 0.235 from stage 3's long gate
    S4 = max(D3 + 0.56, pc4 + 0.36)   # li1 pad of pc4 0.17 from S4's column
    g4 = S4 + c_s
    D4 = g4 + c_s
    sites = math.ceil((D4 + 0.145 + 0.135) / 0.48 - 1e-9)
    trk = 0.24 + 0.48 * math.floor((D4 - 0.24) / 0.48 + 1e-9)   # X's track: the pad reaches it from D4
    if D4 - trk > 0.25:               # too far left: S4's p column (li from 1.91) would come within li.3
        trk += 0.48
        if trk + 0.085 > sites * 0.48 - 0.085:
            sites += 1
    n0, n1, p0, p1 = 0.37, 0.37 + DLY_W, 2.95 - DLY_W, 2.95
    n1w, p0w = round(0.37 + wpre, 3), round(2.95 - wpre, 3)   # precharge-edge devices: stage 2 n, stages 1, 3 p
    if n1w > 1.205 + 1e-9:
        raise ValueError(f"wpre {wpre}: the n strip would come within licon.14 of the poly contacts")
    n1c, p0c = 0.37 + DLY_WN4, 2.95 - DLY_WP4
    F = _f
    lv = {"dvt": "dual-Vt", "lvt": "low-Vt"}[style]
    head = (f"# pollen_sc__{key}: {lv} clock delay element, four inverters (A -> n1 -> n2 -> n3 -> X), {sites} sites.\n"
            f"# Drawn by pollen_audit/flow/sweep_static.py ({key} ll={F(ll)} wpre={F(wpre)}); the sweep is in netlist.py.\n"
            f"# Evaluate-edge (A rising) devices low-Vt, long in stages 2 (pfet) and 3 (nfet), L {F(ll)}; "
            f"precharge-edge devices {'high-Vt' if style == 'dvt' else 'low-Vt'}, short (W {F(wpre)} in stages 1-3).\n"
            f"# Columns: S1 {F(S1)} | g1 {F(g1)} | D1 {F(D1)} || D2 {F(D2)} | g2 {F(g2)} | S23 {F(S23)} | g3 {F(g3)} | "
            f"D3 {F(D3)} || S4 {F(S4)} | g4 {F(g4)} | D4 {F(D4)}\n")
    L = [head + f"cell pollen_sc__{key}", f"sites {sites}"]
    # stage 1
    L += [f"diff n {F(S1 - 0.145)} {F(D1 + 0.145)} {F(n0)} {F(n1)} fet={dev[1, 'n']}",
          f"diff p {F(S1 - 0.145)} {F(D1 + 0.145)} {F(p0w)} {F(p1)} fet={dev[1, 'p']}"]
    # stages 2 and 3 share the source column S23; one strip per device type
    L += [f"diff n {F(D2 - 0.145)} {F(S23)} {F(n0)} {F(n1w)} fet={dev[2, 'n']}",
          f"diff n {F(S23)} {F(D3 + 0.145)} {F(n0)} {F(n1)} fet={dev[3, 'n']}",
          f"diff p {F(D2 - 0.145)} {F(S23)} {F(p0)} {F(p1)} fet={dev[2, 'p']}",
          f"diff p {F(S23)} {F(D3 + 0.145)} {F(p0w)} {F(p1)} fet={dev[3, 'p']}"]
    # stage 4 (output)
    L += [f"diff n {F(S4 - 0.145)} {F(D4 + 0.145)} {F(n0)} {F(n1c)} fet={dev[4, 'n']}",
          f"diff p {F(S4 - 0.145)} {F(D4 + 0.145)} {F(p0c)} {F(p1)} fet={dev[4, 'p']}"]
    yb = 1.48                         # poly contacts and the li1 bars between stages
    # gates: lower (n) and upper (p) parts of each gate line, joined at the band
    L += [f"poly {F(g1)},0.17 {F(g1)},{F(yb)}                 # g1 n (A)",
          f"poly w={F(DLY_LP)} {F(g1)},{F(yb)} {F(g1)},3.16",
          f"poly w=0.27 {F(S1 + 0.13)},{F(yb)} {F(g1)},{F(yb)}",
          f"pcont {F(S1 + 0.13)} {F(yb)}",
          f"poly {F(g2)},0.17 {F(g2)},{F(yb)}                 # g2 n (n1)",
          f"poly w={F(ll)} {F(g2)},{F(yb)} {F(g2)},3.16        # g2 p, long",
          f"poly w=0.27 {F(pc2)},{F(yb)} {F(g2)},{F(yb)}   # n1: poly under D2's column",
          f"pcont {F(pc2)} {F(yb)}",
          f"poly w={F(ll)} {F(g3)},0.17 {F(g3)},1.70          # g3 n, long (n2)",
          f"poly w={F(DLY_LP)} {F(g3)},1.70 {F(g3)},3.16",
          f"pcont {F(g3)} {F(yb)}",
          f"poly {F(g4)},0.17 {F(g4)},{F(yb)}                 # g4 n (n3)",
          f"poly w={F(DLY_LP)} {F(g4)},{F(yb)} {F(g4)},3.16",
          f"poly w=0.27 {F(pc4)},{F(yb)} {F(g4)},{F(yb)}     # n3: poly under S4's column",
          f"pcont {F(pc4)} {F(yb)}"]
    # contacts and li1
    for x in (S1, D1, D2, S23, D3, S4, D4):
        L += [f"conts n {F(x)}" + (f" 0.41 {F(n1 - 0.04)}" if x == S23 else ""),   # S23: within the shorter strip
              f"conts p {F(x)}"]
    for x in (S1, S23, S4):
        L += [f"li {F(x)},0 {F(x)},0.5", f"li {F(x)},2.7 {F(x)},3.33"]
    for x in (D1, D2, D3):
        L += [f"li {F(x)},0.41 {F(x)},2.91"]
    L += [f"li {F(D4)},0.41 {F(D4)},2.91",
          f"li 0.24,1.21 0.24,1.75                   # A's pin column",
          f"rect li 0.155 {F(yb - 0.165)} {F(S1 + 0.215)} {F(yb + 0.165)}   # A's column to its contact's pad",
          f"rect li {F(D1 - 0.085)} {F(yb - 0.165)} {F(pc2 + 0.085)} {F(yb + 0.165)}   # n1 to g2's contact",
          f"li {F(D2)},{F(yb)} {F(g3)},{F(yb)}              # n2 to g3's contact",
          f"rect li {F(D3 - 0.085)} {F(yb - 0.165)} {F(pc4 + 0.085)} {F(yb + 0.165)}   # n3 to g4's contact",
          f"rect li {F(min(trk, D4) - 0.085)} 1.13 {F(max(trk, D4) + 0.085)} 1.85    # X pad over the x = {F(trk)} track",
          "pin A 0.155 1.21 0.325 1.75 dir=input",
          f"pin X {F(min(trk, D4) - 0.085)} 1.13 {F(max(trk, D4) + 0.085)} 1.85 dir=output"]
    return "\n".join(L) + "\n"


GENERATORS = {"nand2_1": nand2_1, "dly_1": lambda **k: dly("dvt", **k), "dly_1_lvt": lambda **k: dly("lvt", **k)}
SWEEPS = {"nand2_1": [dict(wn=wn, wp=wp) for wn in (0.65, 0.75, 0.865) for wp in (1.0, 1.1, 1.27)],
          "dly_1": [dict(ll=ll, wpre=0.83) for ll in (0.35, 0.45, 0.55, 0.65)] + [dict(ll=0.45, wpre=0.65)],
          "dly_1_lvt": [dict(ll=ll, wpre=0.83) for ll in (0.35, 0.45, 0.55)] + [dict(ll=0.45, wpre=0.65)]}


# ----------------------------------------------------------------------------- measurement
def measure(netlist: Path, subckt: str, key: str, rundir: Path) -> dict:
    """{P1: {rise, fall, delay, cap}, P2: ...} (ns, pF) with the characterizer's measurement; nand2_1: the worse
    of its two inputs."""
    ins = ["A", "B"] if key == "nand2_1" else ["A"]
    out = "Y" if key == "nand2_1" else "X"
    s = CH.Session(netlist, subckt, CH.CORNERS["tt_025C_1v80"], ins, [out], rundir)
    try:
        res = {pn: {"rise": 0.0, "fall": 0.0, "cap": 0.0} for pn in targets.POINTS}
        for p in ins:
            side = {q: 1 for q in ins if q != p}
            inv = key == "nand2_1"
            arc = CH.Arc(out, p, "negative_unate" if inv else "positive_unate", side, "fall" if inv else "rise")
            for pn, (sl, ld) in targets.POINTS.items():
                t = CH.measure_nldm(s, arc, [sl], [ld])
                r = res[pn]
                r["rise"] = max(r["rise"], t["tables"]["cell_rise"][0][0])
                r["fall"] = max(r["fall"], t["tables"]["cell_fall"][0][0])
                r["cap"] = max(r["cap"], (t["caps"]["rise"][0] + t["caps"]["fall"][0]) / 2)
        for r in res.values():
            r["delay"] = max(r["rise"], r["fall"])
        return res
    finally:
        s.close()


def kit_figures(key: str) -> dict:
    """The kit's figures at P1/P2 (targets' reading): hs nand2_1; for the delay elements hd's
    clkdlybuf4s50_1 and dlygate4sd3_1 (hs has no clkdlybuf4s50)."""
    if key == "nand2_1":
        lib, name = liberty.LibertyFile.open(targets.hs_lib()), "sky130_fd_sc_hs__nand2_1"
    else:
        lib = liberty.LibertyFile.open(CH.kit_lib("tt_025C_1v80"))
        name = "sky130_fd_sc_hd__dlygate4sd3_1" if key == "dly_1" else "sky130_fd_sc_hd__clkdlybuf4s50_1"
    c = lib.cell(name)
    o, ins = targets.outputs(c)[0], targets.inputs(c)
    out = {"name": name, "area": float(c.attrs["area"]), "cap": max(targets.pin_cap(c, p) for p in ins)}
    for pn, pt in targets.POINTS.items():
        out[pn] = {k: targets.delay(lib, c, o, set(ins), ("cell_" + k,), pt) for k in ("rise", "fall")}
    return out


def point(key: str, params: dict, work: Path) -> dict:
    text = GENERATORS[key](**params)
    net, name, folder = sizing.draw_and_extract(key, text, params, work)
    res = measure(net, name, key, folder / "sim")
    res["sites"] = int(text.split("\nsites ", 1)[1].split()[0])
    return res


def table(key: str, rows: list, kit: dict) -> str:
    ps = list(targets.POINTS)
    head = "| " + " | ".join(list(rows[0][0]) + ["sites"] + [f"{p} rise / fall ps" for p in ps] + ["cap fF"]) + " |"
    lines = [f"{kit['name']}: " + ", ".join(f"{p} {kit[p]['rise'] * 1e3:.1f} / {kit[p]['fall'] * 1e3:.1f} ps" for p in ps)
             + f", cap {kit['cap'] * 1e3:.2f} fF, area {kit['area']:.2f} um2", head,
             "|" + "---|" * (len(rows[0][0]) + 2 + len(ps))]
    for params, r in rows:
        cells = [f"{v:g}" for v in params.values()] + [str(r["sites"])]
        cells += [f"{r[p]['rise'] * 1e3:.1f} / {r[p]['fall'] * 1e3:.1f}" for p in ps]
        cells.append(f"{r['P1']['cap'] * 1e3:.2f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pollen_audit.flow.sweep_static")
    ap.add_argument("cell", choices=sorted(GENERATORS))
    ap.add_argument("--write", nargs="*", metavar="K=V", help="write the committed stick at this point")
    ap.add_argument("--points", nargs="*", metavar="K=V,K=V", help="sweep these points instead of the default")
    a = ap.parse_args(argv)
    if a.write is not None:
        params = {k: float(v) for k, v in (kv.split("=") for kv in a.write)}
        dst = library.CELLS_DIR / a.cell / f"{a.cell}.stick"
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(GENERATORS[a.cell](**params))
        print(dst)
        return 0
    pts = SWEEPS[a.cell]
    if a.points:
        pts = [{k: float(v) for k, v in (kv.split("=") for kv in p.split(","))} for p in a.points]
    work = Path(tempfile.mkdtemp(prefix=f"sweep_{a.cell}_", dir=library.BUILD if library.BUILD.exists() else None))
    try:
        rows = [(p, point(a.cell, p, work)) for p in pts]
        print(table(a.cell, rows, kit_figures(a.cell)))
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
