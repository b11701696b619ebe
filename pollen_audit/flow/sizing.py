"""Sizing sweeps of the static support cells (issue 15): inv_1, inv_4, buf_4 against sky130_fd_sc_hs. inv_1's
generator also draws its Vt variants inv_1_dvt and inv_1_lvt (issue 16; inv_1's sizes, one point each:
``--write wn=0.75 wp=1``), measured beside hs's inv_1.

Each sweep point is the cell's stick drawn from its parameters (the generators below write the same text as
the committed ``cells/<key>/<key>.stick`` at the chosen point: ``--write`` puts it there), converted, extracted
with R and C as characterization reads it (``magic.extract_pex``) and measured with the characterizer's own
transient (``characterize.measure_nldm``) at exactly P1 and P2 (``targets.POINTS``). The figures are set
beside hs's Liberty at the same points (bilinear in its tables, as ``targets`` reads them):

    .venv/bin/python -m pollen_audit.flow.sizing inv_1            # the sweep table (Markdown)
    .venv/bin/python -m pollen_audit.flow.sizing inv_1 --write wn=0.75 wp=1.0   # the committed inv_1

``delay`` is the worse of cell_rise and cell_fall (what ``targets`` compares); ``cap`` the input charge over
the swing at that point (characterize's method: the Liberty capacitance is its median over the whole grid).

Layout style shared by the three generators (the numbers are the kit's rules, TEMPLATE.md):
- contacted pitch 0.43 um (contact 0.17 + 2 x licon.11 0.055 + gate 0.15): source/drain columns every 0.43,
  fingers share their diffusion (S G D G S ...), diffusion 0.145 um past the outer columns;
- every gate joined by a 0.27 um poly bar at y = 1.44 in the band between n and p diffusion, with its poly
  contact there: n diffusion stays <= 1.165 (licon.14, 0.19) and p diffusion >= 1.76 (0.235, TEMPLATE.md);
- the input pin A is a vertical li1 bar on the x = 0.24 track; outputs are a horizontal li1 bar on the met1
  track y = 1.295 joining the drain columns (or the drain column itself when there is one);
- source columns that pass under a pin bar keep their cuts 0.17 um (li.3) clear of it (``conts`` ranges).
"""
from __future__ import annotations

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from . import characterize as CH, library, stick, targets
from ..formats import liberty
from ..tools import magic

PITCH = 0.43
X0 = 0.29                     # first source column: diffusion from 0.145 (>= 0.135 from the cell edge)
N_Y0, P_Y1 = 0.30, 3.03       # template: n diffusion bottom, p diffusion top
YB = 1.44                     # gate bar and poly contacts; cut 1.355-1.525
BAR_W = 0.27                  # gate bar width: 0.075 (poly.4) from the diffusion on both sides
N_Y1_MAX = round(YB - 0.085 - 0.19, 3)      # 1.165: licon.14 from the poly contact's cut
P_Y0_MIN = round(YB + 0.085 + 0.235, 3)     # 1.76: licon.9 + psdm.5a (TEMPLATE.md); 4 cuts in a 1.27 strip
N_CUT_TOP = 0.96              # n source cuts under a pin bar at y >= 1.21: their li1 top (cut + 0.08) <= 1.04
P_CUT_BOT_A = 2.00            # p source cuts over the A bar (top 1.75): li1 from 1.92 = 1.75 + li.3
P_CUT_BOT_PAD = round(YB + 0.165 + 0.17 + 0.085, 2)  # 1.86: p source cuts over a poly contact's li1 pad (li1 from 1.78)


def _f(v: float) -> str:
    return f"{round(v, 3):g}"


def _check(wn: float, wp: float) -> tuple[float, float]:
    n1, p0 = round(N_Y0 + wn, 3), round(P_Y1 - wp, 3)
    if n1 > N_Y1_MAX + 1e-9 or p0 < P_Y0_MIN - 1e-9:
        raise ValueError(f"wn {wn} (<= {N_Y1_MAX - N_Y0:.3f}) / wp {wp} (<= {P_Y1 - P_Y0_MIN:.3f}) do not fit")
    return n1, p0


def _gates(xs: list, y0: float = 0.17) -> list:
    return [f"poly {_f(x)},{_f(y0)} {_f(x)},3.16" for x in xs]


# inv_1's Vt variants (issue 16): the adders' inverters on the domino outputs. Their lvt / hvt boxes stop 0.37 um
# from the row edges (cells/STICK.md: the implant Magic grows round their gates stays 0.19 um off the rails), so the
# strips are inv_1's widths moved in; the lvt pfets are L 0.35 (pfet_01v8_lvt's shortest), which widens the
# contacted pitch on that side (contact centre to gate centre 0.14 + L / 2) and the cell to four sites.
NLVT, PHVT, PLVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"
VT_Y0, VT_Y1 = 0.37, 2.96
INV_VT = {None: (None, None, 0.15), "dvt": (NLVT, PHVT, 0.15), "lvt": (NLVT, PLVT, 0.35)}


def inv_1(wn: float = 0.55, wp: float = 1.08, style: str | None = None) -> str:
    """One n finger, two p fingers sharing their drain (3 sites; inv_1_lvt 4). ``style``: None (inv_1),
    "dvt" (inv_1_dvt: nfet_01v8_lvt, pfet_01v8_hvt) or "lvt" (inv_1_lvt: nfet_01v8_lvt, pfet_01v8_lvt)."""
    nfet, pfet, lp = INV_VT[style]
    n1, p0 = _check(wn, wp)
    n0, p1 = N_Y0, P_Y1
    if style:
        n0, n1, p0, p1 = VT_Y0, round(VT_Y0 + wn, 3), round(VT_Y1 - wp, 3), VT_Y1
        if n1 > N_Y1_MAX + 1e-9 or p0 < P_Y0_MIN - 1e-9:
            raise ValueError(f"{style}: wn {wn} / wp {wp} do not fit between the Vt boxes' limits")
    c = round(0.14 + lp / 2, 3)                    # contact centre to gate centre (0.215 at L 0.15)
    s0, g1, d, g2, s1 = (round(X0 + i * c, 3) for i in range(5))
    key = "inv_1" + (f"_{style}" if style else "")
    sites = 3 if s1 + 0.145 + 0.135 <= 1.44 + 1e-9 else 4
    fet = (lambda f: f" fet={f}" if f else "")
    wide = f"w={_f(lp)} " if lp != 0.15 else ""
    vt = {None: "", "dvt": "; n nfet_01v8_lvt, p pfet_01v8_hvt",
          "lvt": "; n nfet_01v8_lvt, p pfet_01v8_lvt (L 0.35)"}[style]
    head = (f"# pollen_sc__{key}: static inverter, one n finger Wn {wn:.2f} and two p fingers of Wp {wp:.2f} "
            f"(L {_f(lp) if style == 'lvt' else '0.15'}){vt}, {['three', 'four'][sites - 3]} sites.\n"
            f"# Drawn by pollen_audit/flow/sizing.py ({key} wn={wn:g} wp={wp:g}); "
            + ("the sweep that chose the sizes is in netlist.py.\n" if not style else "inv_1's sizes (its netlist.py).\n")
            + f"# Columns (contacted pitch {_f(2 * c)}): S {_f(s0)} | G {_f(g1)} (p only) | D {_f(d)} | G {_f(g2)} | S {_f(s1)}.\n")
    if d == 0.72:
        head += "# A sits on the x = 0.24 track (tracks 0.925, 1.295, 1.665), Y on the drain column at x = 0.72.\n"
        ypad, ypin = "", f"pin Y {_f(d - 0.085)} 1.13 {_f(d + 0.085)} 1.85 dir=output"
    else:
        head += f"# A sits on the x = 0.24 track (tracks 0.925, 1.295, 1.665), Y on a pad from the drain column x = {_f(d)} over the x = 0.72 track.\n"
        ypad = f"rect li 0.635 1.13 {_f(d + 0.085)} 1.85                  # Y pad over the x = 0.72 track\n"
        ypin = f"pin Y 0.635 1.13 {_f(d + 0.085)} 1.85 dir=output"
    if lp == 0.15:
        gates = (f"poly {_f(g2)},0.17 {_f(g2)},3.16               # gate 2: the n finger and the second p finger\n"
                 f"poly {_f(g1)},{_f(YB)} {_f(g1)},3.16              # gate 1: first p finger, from the gate bar\n")
    else:
        gates = (f"poly {_f(g2)},0.17 {_f(g2)},{_f(YB)}               # gate 2: the n finger (L 0.15)\n"
                 f"poly {wide}{_f(g2)},{_f(YB)} {_f(g2)},3.16              # gate 2: the second p finger\n"
                 f"poly {wide}{_f(g1)},{_f(YB)} {_f(g1)},3.16              # gate 1: first p finger, from the gate bar\n")
    return f"""{head}cell pollen_sc__{key}
sites {sites}
diff p {_f(s0 - 0.145)} {_f(s1 + 0.145)} {_f(p0)} {_f(p1)}{fet(pfet)}
diff n {_f(d - 0.145)} {_f(s1 + 0.145)} {_f(n0)} {_f(n1)}{fet(nfet)}
{gates}poly w={_f(BAR_W)} 0.38,{_f(YB)} {_f(g2 + 0.075)},{_f(YB)}             # gate bar in the middle band
pcont 0.38 {_f(YB)}
conts p {_f(s0)} {_f(P_CUT_BOT_A)} {_f(p1 - 0.04)}                # p source 1 (clear of the A bar)
conts p {_f(d)}                                # p drain (shared)
conts p {_f(s1)}                               # p source 2
conts n {_f(d)}                                # n drain
conts n {_f(s1)}                               # n source
li {_f(s0)},2.2 {_f(s0)},3.33                       # sources to VPWR
li {_f(s1)},2.2 {_f(s1)},3.33
li {_f(s1)},0 {_f(s1)},0.5                          # source to VGND
li {_f(d)},0.29 {_f(d)},3.04                        # drain column: Y
{ypad}li 0.24,0.84 0.24,1.75                         # input bar on the x = 0.24 track, over the contact's pad
pin A 0.155 0.84 0.325 1.75 dir=input
{ypin}
"""


def _fingers(x0: float, n: int) -> tuple[list, list, list]:
    """Columns of ``n`` fingers sharing diffusion from the source at x0: (sources, gates, drains)."""
    cols = [round(x0 + i * PITCH / 2, 3) for i in range(2 * n + 1)]
    return cols[0::4], cols[1::2], cols[2::4]


def _columns(srcs: list, gates: list, drains: list) -> str:
    """'S 0.29 | G 0.505 | D 0.72 ...' in x order, for a stick's header comment."""
    cols = [("S", x) for x in srcs] + [("G", x) for x in gates] + [("D", x) for x in drains]
    return " | ".join(f"{k} {_f(x)}" for k, x in sorted(cols, key=lambda c: c[1]))


def _stage(lines: list, srcs: list, drains: list, wn: float, wp: float, low_n: list, high_p: dict) -> None:
    """Contact columns and rail straps of one stage; ``low_n``: n sources kept under 1.04 (li1 top),
    ``high_p``: p source -> lowest cut bottom."""
    n1, p0 = _check(wn, wp)
    for x in srcs:
        lines.append(f"conts n {_f(x)} {_f(N_Y0 + 0.04)} {_f(min(n1 - 0.04, N_CUT_TOP))}" if x in low_n
                     else f"conts n {_f(x)}")
        lines.append(f"conts p {_f(x)} {_f(high_p[x])} {_f(P_Y1 - 0.04)}" if x in high_p else f"conts p {_f(x)}")
        lines.append(f"li {_f(x)},0 {_f(x)},0.5")
        lines.append(f"li {_f(x)},2.2 {_f(x)},3.33")
    for x in drains:
        lines += [f"conts n {_f(x)}", f"conts p {_f(x)}", f"li {_f(x)},0.29 {_f(x)},3.04"]


def inv_4(wn: float = 0.74, wp: float = 1.23) -> str:
    """Four fingers sharing diffusion (5 sites)."""
    n1, p0 = _check(wn, wp)
    srcs, gates, drains = _fingers(X0, 4)
    lines = [f"# pollen_sc__inv_4: static inverter, four fingers of Wn {wn:.2f} / Wp {wp:.2f} (L 0.15) sharing diffusion, "
             f"five sites.",
             f"# Drawn by pollen_audit/flow/sizing.py (inv_4 wn={wn:g} wp={wp:g}); the sweep that chose the sizes is in "
             f"netlist.py.",
             "# Columns (contacted pitch 0.43): " + _columns(srcs, gates, drains),
             "# A on the x = 0.24 track (met1 tracks 1.295, 1.665); Y a bar on track y = 1.295 over x = 0.72, 1.20, 1.68.",
             "cell pollen_sc__inv_4", "sites 5",
             f"diff n {_f(srcs[0] - 0.145)} {_f(srcs[-1] + 0.145)} {_f(N_Y0)} {_f(n1)}",
             f"diff p {_f(srcs[0] - 0.145)} {_f(srcs[-1] + 0.145)} {_f(p0)} {_f(P_Y1)}"]
    lines += _gates(gates)
    lines += [f"poly w={_f(BAR_W)} 0.38,{_f(YB)} {_f(gates[-1] + 0.075)},{_f(YB)}             # gate bar in the middle band",
              f"pcont 0.38 {_f(YB)}"]
    _stage(lines, srcs, drains, wn, wp, low_n=srcs, high_p={srcs[0]: P_CUT_BOT_A})
    lines += ["li 0.24,1.21 0.24,1.75                         # input bar on the x = 0.24 track, over the contact's pad",
              f"rect li 0.635 1.21 {_f(drains[-1] + 0.185)} 1.38           # output bar on the met1 track y = 1.295",
              "pin A 0.155 1.21 0.325 1.75 dir=input",
              f"pin Y 0.635 1.21 {_f(drains[-1] + 0.185)} 1.38 dir=output"]
    return "\n".join(lines) + "\n"


def buf_4(wn1: float = 0.65, wp1: float = 1.0, wn: float = 0.74, wp: float = 1.27, f1: int = 2, f2: int = 3) -> str:
    """Stage 1 (A -> xb) of ``f1`` fingers, a diffusion break holding the stage-2 poly contact, stage 2 of ``f2``
    fingers sharing diffusion (7 sites)."""
    f1, f2 = int(f1), int(f2)
    _check(wn1, wp1)
    _check(wn, wp)
    s1, g1, d1 = _fingers(X0, f1)
    end1 = round(max(s1 + d1) + 0.145, 3)
    pc = round(end1 + 0.135, 3)                        # stage-2 poly contact in the break (difftap.3, 0.27)
    srcs, gates, drains = _fingers(round(end1 + 0.27 + 0.145, 3), f2)
    last = max(srcs + drains)
    if last + 0.145 > 7 * 0.48 - 0.135 + 1e-9:
        raise ValueError(f"stage 1 of {f1} and stage 2 of {f2} fingers do not fit seven sites")
    x0, x1 = round(drains[0] - 0.115, 3), round(drains[-1] + 0.155, 3)
    lines = [f"# pollen_sc__buf_4: inverter of {f1} finger(s) Wn {wn1:.2f} / Wp {wp1:.2f} driving {f2} fingers of "
             f"Wn {wn:.2f} / Wp {wp:.2f}, seven sites.",
             f"# Drawn by pollen_audit/flow/sizing.py (buf_4 wn1={wn1:g} wp1={wp1:g} wn={wn:g} wp={wp:g} f1={f1} "
             f"f2={f2}); the sweep that chose the sizes is in netlist.py.",
             f"# Stage 1: {_columns(s1, g1, d1)} (D = xb). Break with the stage-2 poly contact at {_f(pc)}. "
             f"Stage 2: {_columns(srcs, gates, drains)} (D = X).",
             "# A on the x = 0.24 track (met1 tracks 1.295, 1.665); X a bar on the met1 track y = 1.295.",
             "cell pollen_sc__buf_4", "sites 7",
             f"diff n {_f(X0 - 0.145)} {_f(end1)} {_f(N_Y0)} {_f(N_Y0 + wn1)}",
             f"diff p {_f(X0 - 0.145)} {_f(end1)} {_f(P_Y1 - wp1)} {_f(P_Y1)}",
             f"diff n {_f(srcs[0] - 0.145)} {_f(last + 0.145)} {_f(N_Y0)} {_f(N_Y0 + wn)}",
             f"diff p {_f(srcs[0] - 0.145)} {_f(last + 0.145)} {_f(P_Y1 - wp)} {_f(P_Y1)}"]
    lines += _gates(g1 + gates)
    lines += [f"poly w={_f(BAR_W)} 0.38,{_f(YB)} {_f(g1[-1] + 0.075)},{_f(YB)}             # stage-1 gate bar",
              f"pcont 0.38 {_f(YB)}                                # A's poly contact",
              f"poly w={_f(BAR_W)} {_f(pc)},{_f(YB)} {_f(gates[-1] + 0.075)},{_f(YB)}             # stage-2 gate bar",
              f"pcont {_f(pc)} {_f(YB)} li=h                           # xb to the stage-2 gates"]
    _stage(lines, s1, d1, wn1, wp1, low_n=s1, high_p={X0: P_CUT_BOT_A})
    _stage(lines, srcs, drains, wn, wp, low_n=srcs, high_p={srcs[0]: P_CUT_BOT_PAD})
    lines += [f"li {_f(d1[0])},{_f(YB)} {_f(pc)},{_f(YB)}                     # xb to the stage-2 poly contact",
              "li 0.24,1.21 0.24,1.75                         # input bar on the x = 0.24 track, over the contact's pad",
              f"rect li {_f(x0)} 1.21 {_f(x1)} 1.38           # output bar on the met1 track y = 1.295",
              "pin A 0.155 1.21 0.325 1.75 dir=input",
              f"pin X {_f(x0)} 1.21 {_f(x1)} 1.38 dir=output"]
    return "\n".join(lines) + "\n"


GENERATORS = {"inv_1": inv_1, "inv_1_dvt": lambda **k: inv_1(style="dvt", **k),
              "inv_1_lvt": lambda **k: inv_1(style="lvt", **k), "inv_4": inv_4, "buf_4": buf_4}
# The sweeps recorded in the cells' netlist.py (parameter -> values; the grid is their product, or the union
# of the products of a list of such).
SWEEPS = {
    "inv_1": {"wn": [0.65, 0.75, 0.85], "wp": [0.9, 1.0, 1.1, 1.27]},
    "inv_4": {"wn": [0.5, 0.55, 0.6, 0.65], "wp": [1.12, 1.2, 1.27]},
    "buf_4": [{"f1": [1], "f2": [4], "wn1": [0.65, 0.86], "wp1": [1.27], "wn": [0.5, 0.6], "wp": [1.27]},
              {"f1": [2], "f2": [3], "wn1": [0.42, 0.5, 0.65], "wp1": [0.8, 1.0, 1.27], "wn": [0.6, 0.75], "wp": [1.27]}],
}


HS_CELL = {"inv_1_dvt": "inv_1", "inv_1_lvt": "inv_1"}     # the hs cell a Vt variant is set beside


# ----------------------------------------------------------------------------- measurement
def measure(netlist: Path, subckt: str, inp: str, out: str, inverting: bool, rundir: Path) -> dict:
    """{P1: {rise, fall, delay, cap}, P2: ...} (ns, pF) with the characterizer's measurement."""
    s = CH.Session(netlist, subckt, CH.CORNERS["tt_025C_1v80"], [inp], [out], rundir)
    try:
        arc = CH.Arc(out, inp, "negative_unate" if inverting else "positive_unate", {},
                     "fall" if inverting else "rise")
        res = {}
        for pn, (sl, ld) in targets.POINTS.items():
            t = CH.measure_nldm(s, arc, [sl], [ld])
            rise, fall = t["tables"]["cell_rise"][0][0], t["tables"]["cell_fall"][0][0]
            res[pn] = {"rise": rise, "fall": fall, "delay": max(rise, fall),
                       "cap": (t["caps"]["rise"][0] + t["caps"]["fall"][0]) / 2}
        return res
    finally:
        s.close()


def hs_figures(key: str) -> dict:
    """hs's figures for the cell (targets' reading): delay per point, input capacitance, area."""
    hs = liberty.LibertyFile(targets.hs_lib())
    c = hs.cell(f"sky130_fd_sc_hs__{HS_CELL.get(key, key)}")
    o, ins = targets.outputs(c)[0], targets.inputs(c)
    out = {pn: targets.delay(hs, c, o, set(ins), ("cell_rise", "cell_fall"), pt) for pn, pt in targets.POINTS.items()}
    out["cap"] = targets.pin_cap(c, ins[0])
    out["area"] = float(c.attrs["area"])
    return out


def draw_and_extract(key: str, text: str, params: dict, work: Path) -> tuple:
    """One sweep point's stick ``text`` written into its own folder under ``work``, converted and extracted
    (R+C): (netlist, cell name, folder). Shared by every sizing sweep (this module, ``sweep_static``)."""
    folder = work / "_".join(f"{k}{v:g}" for k, v in params.items())
    folder.mkdir(parents=True, exist_ok=True)
    st = folder / f"{key}.stick"
    st.write_text(text)
    mag = stick.convert(st, folder / "mag")
    name = f"pollen_sc__{key}"
    return magic.extract_pex(mag.parent, name, folder / f"{name}.spice"), name, folder


def point(key: str, params: dict, work: Path) -> dict:
    """Draw, convert, extract and measure one sweep point."""
    net, name, folder = draw_and_extract(key, GENERATORS[key](**params), params, work)
    out = "X" if key.startswith("buf") else "Y"
    return measure(net, name, "A", out, not key.startswith("buf"), folder / "sim")


def grid(sweep) -> list:
    if isinstance(sweep, list):
        return [p for s in sweep for p in grid(s)]
    pts = [{}]
    for k, vals in sweep.items():
        pts = [{**p, k: v} for p in pts for v in vals]
    return pts


def table(key: str, rows: list, hs: dict) -> str:
    head = list(rows[0][0]) + ["P1 rise/fall ps", "P1 delay", "P2 rise/fall ps", "P2 delay", "cap fF", "cap"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for params, r in rows:
        cells = [f"{v:g}" for v in params.values()]
        for pn in ("P1", "P2"):
            cells += [f"{r[pn]['rise'] * 1e3:.1f} / {r[pn]['fall'] * 1e3:.1f}", f"{r[pn]['delay'] / hs[pn]:.2f}x"]
        cap = (r["P1"]["cap"] + r["P2"]["cap"]) / 2
        cells += [f"{cap * 1e3:.2f}", f"{cap / hs['cap']:.2f}x"]
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="sizing sweep of inv_1 / inv_4 / buf_4 against sky130_fd_sc_hs")
    ap.add_argument("cell", choices=sorted(GENERATORS))
    ap.add_argument("params", nargs="*", help="name=value: one point (default: the recorded sweep)")
    ap.add_argument("--write", action="store_true", help="write the point's stick to cells/<cell>/<cell>.stick")
    a = ap.parse_intermixed_args(argv)
    params = {k: float(v) for k, v in (p.split("=", 1) for p in a.params)}
    if a.write:
        if not params:
            ap.error("--write needs the point's parameters")
        (library.CELLS_DIR / a.cell / f"{a.cell}.stick").write_text(GENERATORS[a.cell](**params))
        return 0
    if not params and a.cell not in SWEEPS:
        ap.error(f"{a.cell} has no recorded sweep (it takes inv_1's sizes): give the point, e.g. wn=0.75 wp=1")
    hs = hs_figures(a.cell)
    work = Path(tempfile.mkdtemp(prefix=f"sizing-{a.cell}-", dir=library.BUILD if library.BUILD.exists() else None))
    rows = []
    for p in ([params] if params else grid(SWEEPS[a.cell])):
        rows.append((p, point(a.cell, p, work)))
        print(table(a.cell, rows[-1:], hs).splitlines()[-1], file=sys.stderr, flush=True)
    print(f"hs {HS_CELL.get(a.cell, a.cell)}: P1 {hs['P1'] * 1e3:.1f} ps, P2 {hs['P2'] * 1e3:.1f} ps, cap {hs['cap'] * 1e3:.2f} fF, "
          f"area {hs['area']:.2f} um2")
    print(table(a.cell, rows, hs))
    shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
