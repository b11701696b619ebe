"""pollen_sc__dffs_1 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set.

Ports: CLK D SET_B Q VGND VPWR VNB VPB      (S = SET_B below)
Internal nets: ckb dn a b c dq xm ym zm xs ys zs

The slave NAND output is named dq, not d: SPICE and netgen fold case, so a net d would be the
input pin D.

The dffr core with SET_B in place of RESET_B, an input inverter (the latch stores ~D) and the output
taken from c. Series stacks are listed from the output node to the rail, in the device order the
layout keeps (netgen compares series stacks literally).

  INV_ck : ckb = ~CLK                        MCKN d=ckb g=CLK s=VGND; MCKP d=ckb g=CLK s=VPWR
  INV_d  : dn = ~D                           MDN, MDP (W)
  TG1    : dn <-> a, passes while CLK = 0    MT1N g=ckb; MT1P g=CLK
  TINV_m : a <- ~b, on while CLK = 1         n: a -[b]- xm -[CLK]- VGND   (MTMN0, MTMN1)
                                             p: a -[b]- ym -[ckb]- VPWR   (MTMP0, MTMP1)
  NAND_m : b = ~(a & S)                      n: b -[a]- zm -[S]- VGND     (MNMN0, MNMN1)
                                             p: b -[a]- VPWR, b -[S]- VPWR (MNMP0, MNMP1)
  TG2    : a <-> c, passes while CLK = 1     MT2N g=CLK; MT2P g=ckb
  TINV_s : c <- ~dq, on while CLK = 0         n: c -[dq]- xs -[ckb]- VGND   (MTSN0, MTSN1)
                                             p: c -[dq]- ys -[CLK]- VPWR   (MTSP0, MTSP1)
  NAND_s : dq = ~(c & S)                      n: dq -[c]- zs -[S]- VGND     (MNSN0, MNSN1)
                                             p: dq -[c]- VPWR, dq -[S]- VPWR (MNSP0, MNSP1)
  INV_Q  : Q = ~c, OUT_FINGERS parallel fingers (MQn<i> W=OUT_NFET_W, MQp<i> W=OUT_PFET_W)

Normal operation: a = ~D, c = ~D, Q = D. SET_B = 0 forces b = 1 and dq = 1, so a = 0 (CLK high) /
c = 0 (CLK low) and Q = 1.
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

# Device sizes, micrometres.
W = 0.42              # every core device, n and p (input inverter too)
OUT_NFET_W = 0.42     # output inverter, per finger (every device 0.42 in the routed layout)
OUT_PFET_W = 0.42
OUT_FINGERS = 1
L = 0.15

PORTS = ("CLK", "D", "SET_B", "Q", *_hdl.SUPPLY_PORTS)


def build(key: str, out_fingers: int, w: float = W, out_wn: float = OUT_NFET_W,
          out_wp: float = OUT_PFET_W, l: float = L):
    """The dffs topology above as pollen_sc__<key> with ``out_fingers`` output fingers."""
    mod = _hdl.new_cell(key, PORTS)
    for n in ("ckb", "dn", "a", "b", "c", "dq", "xm", "ym", "zm", "xs", "ys", "zs"):
        _hdl.internal(mod, n)
    N = lambda i, d, g, s: _hdl.nfet(mod, i, w=w, l=l, d=d, g=g, s=s)
    P = lambda i, d, g, s: _hdl.pfet(mod, i, w=w, l=l, d=d, g=g, s=s)
    # INV_ck
    N("MCKN", "ckb", "CLK", "VGND"); P("MCKP", "ckb", "CLK", "VPWR")
    # INV_d
    N("MDN", "dn", "D", "VGND"); P("MDP", "dn", "D", "VPWR")
    # TG1: dn <-> a (on while CLK = 0)
    N("MT1N", "a", "ckb", "dn"); P("MT1P", "a", "CLK", "dn")
    # TINV_m: a <- ~b (on while CLK = 1)
    N("MTMN0", "a", "b", "xm"); N("MTMN1", "xm", "CLK", "VGND")
    P("MTMP0", "a", "b", "ym"); P("MTMP1", "ym", "ckb", "VPWR")
    # NAND_m: b = ~(a & SET_B)
    N("MNMN0", "b", "a", "zm"); N("MNMN1", "zm", "SET_B", "VGND")
    P("MNMP0", "b", "a", "VPWR"); P("MNMP1", "b", "SET_B", "VPWR")
    # TG2: a <-> c (on while CLK = 1)
    N("MT2N", "c", "CLK", "a"); P("MT2P", "c", "ckb", "a")
    # TINV_s: c <- ~d (on while CLK = 0)
    N("MTSN0", "c", "dq", "xs"); N("MTSN1", "xs", "ckb", "VGND")
    P("MTSP0", "c", "dq", "ys"); P("MTSP1", "ys", "CLK", "VPWR")
    # NAND_s: d = ~(c & SET_B)
    N("MNSN0", "dq", "c", "zs"); N("MNSN1", "zs", "SET_B", "VGND")
    P("MNSP0", "dq", "c", "VPWR"); P("MNSP1", "dq", "SET_B", "VPWR")
    # INV_Q: Q = ~c
    _hdl.inverter(mod, "MQ", a="c", y="Q", wn=out_wn, wp=out_wp, l=l, fingers=out_fingers)
    return mod


def module():
    return build("dffs_1", OUT_FINGERS)
