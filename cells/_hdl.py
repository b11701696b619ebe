"""Shared helper for the cells' Hdl21 schematics (cells/<name>/netlist.py).

Runs under the Hdl21 venv only (hdl21 + sky130-hdl21).  Sizes are given in
micrometres as plain numbers; they are passed to Hdl21 as unprefixed Decimals
so the SPICE export writes e.g. ``w='0.65'`` (the sky130 models are in um).
Prefixed values such as ``1*µ`` must NOT be used: sky130_hdl21 writes them
through unscaled.
"""
from __future__ import annotations

from decimal import Decimal

import hdl21 as h
import sky130_hdl21
import sky130_hdl21.primitives as prim

LIB_PREFIX = "pollen_sc__"
SUPPLY_PORTS = ("VGND", "VPWR", "VNB", "VPB")

# sky130_fd_pr__nfet_01v8 / sky130_fd_pr__pfet_01v8
NFET = prim.NMOS_1p8V_STD
PFET = prim.PMOS_1p8V_STD


def um(value: float | str | Decimal) -> Decimal:
    """A size in micrometres as an exact Decimal (0.65 -> Decimal('0.65'))."""
    return _plain(Decimal(str(value)))


def _plain(d: Decimal) -> Decimal:
    """Drop trailing zeros without going to exponent form (1.00 -> 1, 0.290 -> 0.29)."""
    return Decimal(format(d.normalize(), "f"))


def new_cell(name: str, ports) -> h.Module:
    """An empty Module named LIB_PREFIX+name with the given ports, in order."""
    mod = h.Module(name=LIB_PREFIX + name)
    for p in ports:
        mod.add(h.Port(name=p))
    return mod


# Diffusion extension (um) used by sky130_hdl21's default ad/as/pd/ps/nrd/nrs.
DIFF_EXT = Decimal("0.29")


def mos_params(w, l) -> sky130_hdl21.Sky130MosParams:
    """Single-finger MOS params with the diffusion geometry as numbers.

    sky130_hdl21 would otherwise write ad/as/pd/ps/nrd/nrs as quoted
    expressions with spaces (e.g. ``ad='int((nf+1)/2) * w/nf * 0.29'``);
    ngspice evaluates them but netgen's SPICE reader splits them at the
    spaces and warns "Token ... is not a parameter!".  The numbers below are
    those same default formulas evaluated for nf=1.
    """
    w, l = um(w), um(l)
    area = w * DIFF_EXT
    perim = 2 * (w + DIFF_EXT)
    nr = (DIFF_EXT / w).quantize(Decimal("1e-6"))
    area, perim, nr = _plain(area), _plain(perim), _plain(nr)
    return sky130_hdl21.Sky130MosParams(
        w=w, l=l, nf=1, ad=area, As=area, pd=perim, ps=perim, nrd=nr, nrs=nr
    )


def _add(mod: h.Module, kind, inst: str, w, l, d: str, g: str, s: str, b: str):
    params = mos_params(w, l)
    sig = lambda n: getattr(mod, n)
    mod.add(kind(params)(d=sig(d), g=sig(g), s=sig(s), b=sig(b)), name=inst)


def nfet(mod, inst, *, w, l, d, g, s, b="VNB"):
    _add(mod, NFET, inst, w, l, d, g, s, b)


def pfet(mod, inst, *, w, l, d, g, s, b="VPB"):
    _add(mod, PFET, inst, w, l, d, g, s, b)


def inverter(mod, prefix, *, a, y, wn, wp, l, fingers=1, pfingers=None, nkind=None, pkind=None, lp=None):
    """``fingers`` parallel nfets and ``pfingers`` (default ``fingers``) parallel pfets a -> y (VGND/VPWR
    sources). ``nkind`` / ``pkind``: the devices (default NFET / PFET, the regular-Vt ones); ``lp``: the pfets'
    length (default ``l``)."""
    for i in range(fingers):
        _add(mod, nkind or NFET, f"{prefix}n{i}", wn, l, y, a, "VGND", "VNB")
    for i in range(fingers if pfingers is None else pfingers):
        _add(mod, pkind or PFET, f"{prefix}p{i}", wp, l if lp is None else lp, y, a, "VPWR", "VPB")


def sibling(cell: str):
    """Another cell's netlist.py as a module (cells/<cell>/netlist.py, loaded by path as the export does): the
    Vt variants of a static cell read their base cell's sizes from it, so the two cannot drift apart."""
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent / cell / "netlist.py"
    spec = importlib.util.spec_from_file_location(f"_pollen_cell_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def internal(mod: h.Module, name: str) -> None:
    """Add an internal (non-port) net."""
    mod.add(h.Signal(name=name))


def fet_makers(mod, l):
    """``N(inst, d, g, s, w)`` and ``P(...)``: nfet_01v8 / pfet_01v8 of length ``l`` in ``mod``."""
    def N(i, d, g, s, w):
        nfet(mod, i, w=w, l=l, d=d, g=g, s=s)

    def P(i, d, g, s, w):
        pfet(mod, i, w=w, l=l, d=d, g=g, s=s)
    return N, P


def flop_input(mod, sz: dict, l) -> None:
    """The flops' clock inverter and clocked input inverter (cells/dffr_1/netlist.py, issue 15).

    INV_ck ckb = ~CLK (MCKn<i>/MCKp<i>, b1n/b1p, ``ck_fingers``); TINV_d m <- ~D while CLK = 0:
    n m -[ckb]- a -[D]- VGND (MT1N0, MT1N1), p m -[CLK]- b -[D]- VPWR (MT1P0, MT1P1), in_n/in_p (default b1n/b1p).
    """
    N, P = fet_makers(mod, l)
    n1, p1 = sz["b1n"], sz["b1p"]
    inverter(mod, "MCK", a="CLK", y="ckb", wn=n1, wp=p1, l=l, fingers=sz["ck_fingers"])
    i_n, i_p = sz.get("in_n", n1), sz.get("in_p", p1)
    N("MT1N0", "m", "ckb", "a", i_n); N("MT1N1", "a", "D", "VGND", i_n)
    P("MT1P0", "m", "CLK", "b", i_p); P("MT1P1", "b", "D", "VPWR", i_p)


def flop_fb_m(mod, sz: dict, l, reset: bool) -> None:
    """The master's clocked feedback (on while CLK = 1), b1n/b1p: m <- ~mb, or m <- ~(mb & RESET_B) with ``reset``.

    n m -[CLK]- x1 -[mb]- (x2 -[RESET_B]-) VGND (MFMN0..); p m -[ckb]- z -[mb]- VPWR (and z -[RESET_B]- VPWR).
    """
    N, P = fet_makers(mod, l)
    n1, p1 = sz["b1n"], sz["b1p"]
    N("MFMN0", "m", "CLK", "x1", n1); P("MFMP0", "m", "ckb", "z", p1); P("MFMP1", "z", "mb", "VPWR", p1)
    if reset:
        N("MFMN1", "x1", "mb", "x2", n1); N("MFMN2", "x2", "RESET_B", "VGND", n1)
        P("MFMP2", "z", "RESET_B", "VPWR", p1)
    else:
        N("MFMN1", "x1", "mb", "VGND", n1)


def flop_set_core(mod, sz: dict, l) -> None:
    """The set flops' B2 strip (b2n/b2p; cells/dffs_1/netlist.py): NAND_m mb = ~(m & SET_B), TG2 mb <-> s
    (on while CLK = 1) and the slave's clocked feedback NAND s <- ~(sb & SET_B) (on while CLK = 0;
    fbs_n/fbs_p override its widths)."""
    N, P = fet_makers(mod, l)
    n2, p2 = sz["b2n"], sz["b2p"]
    N("MNMN0", "mb", "m", "y", n2); N("MNMN1", "y", "SET_B", "VGND", n2)
    P("MNMP0", "mb", "m", "VPWR", p2); P("MNMP1", "mb", "SET_B", "VPWR", p2)
    N("MT2N", "s", "CLK", "mb", sz.get("tg_n", n2)); P("MT2P", "s", "ckb", "mb", sz.get("tg_p", p2))
    fn, fp = sz.get("fbs_n", n2), sz.get("fbs_p", p2)
    N("MFSN0", "s", "ckb", "w1", fn); N("MFSN1", "w1", "SET_B", "w2", fn); N("MFSN2", "w2", "sb", "VGND", fn)
    P("MFSP0", "s", "CLK", "v", fp); P("MFSP1", "v", "sb", "VPWR", fp); P("MFSP2", "v", "SET_B", "VPWR", fp)


def flop_nand_s(mod, sz: dict, l, y: str = "y") -> None:
    """The reset flops' slave NAND sb = ~(s & RESET_B), b3n/b3p: n sb -[s]- ``y`` -[RESET_B]- VGND (MNSN0, MNSN1);
    p sb -[s]- VPWR, sb -[RESET_B]- VPWR (MNSP0, MNSP1)."""
    N, P = fet_makers(mod, l)
    n3, p3 = sz["b3n"], sz["b3p"]
    N("MNSN0", "sb", "s", y, n3); N("MNSN1", y, "RESET_B", "VGND", n3)
    P("MNSP0", "sb", "s", "VPWR", p3); P("MNSP1", "sb", "RESET_B", "VPWR", p3)


# ---------------------------------------------------------------------------- domino cells (issue 6)
# Device roles fixed by the library owner; the low-Vt versions use the kit's lvt devices wherever it has them.
NFET_LVT = prim.NMOS_1p8V_LOW     # sky130_fd_pr__nfet_01v8_lvt
PFET_HVT = prim.PMOS_1p8V_HIGH    # sky130_fd_pr__pfet_01v8_hvt
PFET_LVT = prim.PMOS_1p8V_LOW     # sky130_fd_pr__pfet_01v8_lvt (minimum L 0.35 in the kit's models)

# Common transistor sizes (um). DOMINO_SIZES is the library's first sizing (issue 6); DOMINO_SIZING holds
# the sizes chosen by simulation per function (issue 15), over DOMINO_SIZES. The three styles of a function
# (dand4_1, dand4_1_lvt, dand4_1_dvt) read the same entry, so they share the sizes of their common devices
# (the paper's rule). Lengths: *_l (default "l"; lvt pfets "l_plvt").
#
# How DOMINO_SIZING was chosen (each sleep cell's netlist.py has its sweep and figures):
# ``python -m pollen_audit.flow.domino_sweep CELL --base k=v ... --set k=v1,v2 ...`` runs the schematic in
# ngspice at tt, 1.80 V, 25 C (wiring estimated as 0.7 fF on dyn and on X) and gives the delay as the targets
# read it (the worse of CLK->X evaluation and every data pin->X, 50 %-50 %, at P1 0.05 ns / 5 fF and P2
# 0.2 ns / 20 fF), the margins check's noise immunity (NI) and the sleep entry. The rule: the fastest sizes
# whose NI stays within 10 % of the issue-6 cell's (reports/margins.md, 25 C). What bounds them:
# - evaluation + foot width: 0.82 is the most the template leaves (diffusion from y 0.37, so that lvtn stays
#   0.19 off VGND, to 1.19 under the poly-contact row at y 1.475 that feeds the input pin bars);
# - output pfet: 1.15 keeps the lvt version's p diffusion (top 2.96) 0.235 from that row;
# - fingers: a second finger per evaluation device needs a longer diffusion row (area) and lowers NI further
#   (AND2 / AND4 with three 0.9 um fingers per evaluation device and a 3.5 um output pfet: 65-101 ps at P1,
#   NI 0.74-0.89 V, below every floor);
# - keeper: the weakest whose NI keeps the floor (it fights every evaluation while X is low);
# - sleep switch: L 0.40 (a weaker switch at the noise voltage, as the paper's high-Vt one) buys NI back for
#   the stacks it limits (AND2, AND4), at 250 ps sleep entry instead of 200 ps (tt).
DOMINO_SIZES = {
    "eval_w": 0.58,    # evaluation stack and foot (nfet_01v8_lvt): lvtn stays 0.19 off VGND (lvtn.2)
    "pre_w": 0.60,     # precharge pfet
    "keep_w": 0.60,    # keeper pfet
    "sleep_w": 0.42,   # sleep switch (nfet_01v8)
    "outn_w": 0.42,    # output inverter nfet
    "outp_w": 1.00,    # output inverter pfet
    "l": 0.15,
    "l_plvt": 0.35,    # pfet_01v8_lvt cannot be shorter
}
DOMINO_SIZING = {
    "and2": {"eval_w": 0.82, "pre_w": 0.42, "keep_w": 0.42, "sleep_w": 0.42, "sleep_l": 0.40,
             "outn_w": 0.42, "outp_w": 1.15},
    "ao21": {"eval_w": 0.82, "pre_w": 0.50, "keep_w": 0.50, "sleep_w": 0.42, "sleep_l": 0.40,
             "outn_w": 0.42, "outp_w": 1.15},
    "ao22": {"eval_w": 0.82, "pre_w": 0.50, "keep_w": 0.50, "sleep_w": 0.42, "sleep_l": 0.40,
             "outn_w": 0.42, "outp_w": 1.15},
    "or4": {"eval_w": 0.82, "pre_w": 0.60, "keep_w": 0.60, "sleep_w": 0.42, "sleep_l": 0.40,
            "outn_w": 0.42, "outp_w": 1.15},
    "and4": {"eval_w": 0.82, "pre_w": 0.42, "keep_w": 0.42, "sleep_w": 0.42, "sleep_l": 0.40,
             "outn_w": 0.42, "outp_w": 1.15},
}


def domino_function(key: str) -> str:
    """The function a domino cell key implements: dand4_1, dand4_1_lvt -> and4."""
    import re
    return re.sub(r"^d|_\d+(_lvt|_dvt)?$", "", key)


def domino_sizes(key: str) -> dict:
    """The sizes (um) of the domino cell ``key``: DOMINO_SIZES with its function's DOMINO_SIZING entry."""
    return {**DOMINO_SIZES, **DOMINO_SIZING.get(domino_function(key), {})}


def domino(key: str, branches, style: str = "sleep") -> h.Module:
    """A footed domino gate: dyn precharged by CLK, pulled down through ``branches`` and the foot.

    ``branches``: parallel series stacks between dyn and the foot node ``f``, each listed from dyn
    down (e.g. AND4: [["A", "B", "C", "D"]], OR4: [["A"], ["B"], ["C"], ["D"]]).
    ``style``: "sleep" (sleep-switch dual-Vt, Fig. 3), "dvt" (standard dual-Vt, Fig. 2(b)),
    "lvt" (low-Vt, Fig. 2(a)). Ports: inputs in order of first appearance, CLK, [SLEEP], X, supplies.
    """
    s = domino_sizes(key)
    ins = []
    for b in branches:
        for p in b:
            if p not in ins:
                ins.append(p)
    ports = [*sorted(ins), "CLK"] + (["SLEEP"] if style == "sleep" else []) + ["X", *SUPPLY_PORTS]
    mod = new_cell(key, ports)
    internal(mod, "dyn")
    internal(mod, "f")
    lvt = style == "lvt"
    pk, pl = (PFET_LVT, s["l_plvt"]) if lvt else (PFET_HVT, s["l"])
    _add(mod, pk, "mpre", s["pre_w"], max(pl, s.get("pre_l", pl)), "dyn", "CLK", "VPWR", "VPB")
    _add(mod, pk, "mkeep", s["keep_w"], max(pl, s.get("keep_l", pl)), "dyn", "X", "VPWR", "VPB")
    _add(mod, NFET_LVT, "mfoot", s["eval_w"], s["l"], "f", "CLK", "VGND", "VNB")
    for bi, b in enumerate(branches):
        top = "dyn"
        for j, p in enumerate(b):
            bot = "f" if j == len(b) - 1 else f"n{bi}_{j}"
            if bot != "f":
                internal(mod, bot)
            _add(mod, NFET_LVT, f"meval{bi}_{j}", s["eval_w"], s["l"], top, p, bot, "VNB")
            top = bot
    if style == "sleep":
        _add(mod, NFET, "msleep", s["sleep_w"], s.get("sleep_l", s["l"]), "dyn", "SLEEP", "VGND", "VNB")
    _add(mod, NFET_LVT if lvt else NFET, "moutn", s["outn_w"], s["l"], "X", "dyn", "VGND", "VNB")
    _add(mod, PFET_LVT if lvt else PFET, "moutp", s["outp_w"], pl if lvt else s["l"], "X", "dyn", "VPWR", "VPB")
    return mod


# ---------------------------------------------------------------------------- clock delay elements (issue 16)
# Four inverters A -> n1 -> n2 -> n3 -> X. The devices that switch on when A rises (the evaluate edge: stage 1
# and 3 nfets, stage 2 and 4 pfets) are the fast ones (nfet_01v8_lvt; pfet_01v8 in the dual-Vt element, as the
# domino cells' output pfet, pfet_01v8_lvt in the low-Vt one); the ones that switch on when A falls (the
# precharge edge: stage 1 and 3 pfets, stage 2 and 4 nfets) are high-Vt in the dual-Vt element (pfet_01v8_hvt,
# and nfet_01v8 -- SKY130 has no high-Vt nfet; the domino cells' output nfet is the same device) and low-Vt in
# the low-Vt element. Sizes are common to both styles: (stage, "n"|"p") -> (W, L) in um.
DELAY_LL = 0.45      # the long evaluate-edge gates (stage 2 pfet, stage 3 nfet); cells/dly_1/netlist.py: the sweep
DELAY_WPRE = 0.83    # the precharge-edge devices of stages 1-3
DELAY_SIZES = {
    (1, "n"): (0.42, 0.15), (1, "p"): (DELAY_WPRE, 0.35),
    (2, "n"): (DELAY_WPRE, 0.15), (2, "p"): (0.42, DELAY_LL),
    (3, "n"): (0.42, DELAY_LL), (3, "p"): (DELAY_WPRE, 0.35),
    (4, "n"): (0.65, 0.15), (4, "p"): (1.00, 0.35),
}


def delay_element(key: str, style: str, sizes: dict = DELAY_SIZES) -> h.Module:
    mod = new_cell(key, ("A", "X", *SUPPLY_PORTS))
    nets = ["A", "n1", "n2", "n3", "X"]
    for n in nets[1:-1]:
        internal(mod, n)
    for s in (1, 2, 3, 4):
        a, y = nets[s - 1], nets[s]
        rise_n = s in (1, 3)
        if style == "lvt":
            nk, pk = NFET_LVT, PFET_LVT
        else:
            nk = NFET_LVT if rise_n else NFET
            pk = PFET_HVT if rise_n else PFET     # not pfet_01v8_lvt: Magic's lvtn.9 keeps LVTN 0.74 um from HVTP
        wn, ln = sizes[s, "n"]
        wp, lp = sizes[s, "p"]
        _add(mod, nk, f"mn{s}", wn, ln, y, a, "VGND", "VNB")
        _add(mod, pk, f"mp{s}", wp, lp, y, a, "VPWR", "VPB")
    return mod
