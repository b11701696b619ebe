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


def inverter(mod, prefix, *, a, y, wn, wp, l, fingers=1):
    """``fingers`` parallel nfet/pfet pairs a -> y (VGND/VPWR sources)."""
    for i in range(fingers):
        nfet(mod, f"{prefix}n{i}", w=wn, l=l, d=y, g=a, s="VGND")
        pfet(mod, f"{prefix}p{i}", w=wp, l=l, d=y, g=a, s="VPWR")


def internal(mod: h.Module, name: str) -> None:
    """Add an internal (non-port) net."""
    mod.add(h.Signal(name=name))
