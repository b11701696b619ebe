"""pollen_sc__dffsr_1 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set and
reset, outputs Q and Q_N. RESET_B dominates: RESET_B = SET_B = 0 gives Q = 0, Q_N = 1.

Ports: CLK D RESET_B SET_B Q Q_N VGND VPWR VNB VPB      (R = RESET_B, S = SET_B below)
Internal nets: ckb a b c dq xm xm2 ym zm xs xs2 ys zs

The slave NAND output is named dq, not d: SPICE and netgen fold case, so a net d would be the
input pin D.

Series stacks are listed from the output node to the rail, in the device order the layout keeps
(netgen compares series stacks literally).

  INV_ck  : ckb = ~CLK                       MCKN d=ckb g=CLK s=VGND; MCKP d=ckb g=CLK s=VPWR
  TG1     : D <-> a, passes while CLK = 0    MT1N g=ckb; MT1P g=CLK
  NAND_m  : b = ~(a & R)                     n: b -[a]- zm -[R]- VGND     (MNMN0, MNMN1)
                                             p: b -[a]- VPWR, b -[R]- VPWR (MNMP0, MNMP1)
  TNAND_m : a <- ~(b & S), on while CLK = 1  n: a -[b]- xm -[S]- xm2 -[CLK]- VGND (MTMN0..2)
                                             p: a -[ckb]- ym; ym -[b]- VPWR; ym -[S]- VPWR
                                                (MTMP0, MTMP1, MTMP2)
  TG2     : a <-> c, passes while CLK = 1    MT2N g=CLK; MT2P g=ckb
  NAND_s  : dq = ~(c & R)                     n: dq -[c]- zs -[R]- VGND     (MNSN0, MNSN1)
                                             p: dq -[c]- VPWR, dq -[R]- VPWR (MNSP0, MNSP1)
  TNAND_s : c <- ~(dq & S), on while CLK = 0  n: c -[dq]- xs -[S]- xs2 -[ckb]- VGND (MTSN0..2)
                                             p: c -[CLK]- ys; ys -[dq]- VPWR; ys -[S]- VPWR
                                                (MTSP0, MTSP1, MTSP2)
  INV_Q   : Q = ~dq     OUT_FINGERS fingers (MQn<i>/MQp<i>, W = OUT_NFET_W / OUT_PFET_W)
  INV_QN  : Q_N = ~Q   OUT_FINGERS fingers (MQBn<i>/MQBp<i>, same widths)

RESET_B = 0: b = 1, dq = 1, so Q = 0 whatever SET_B does (the reset NANDs drive the nodes the set
inputs only release). SET_B = 0 (RESET_B = 1): a = 1 (CLK high) / c = 1 (CLK low), dq = 0, Q = 1.
Every other device W = W (nfet_01v8 / pfet_01v8, L = L).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

# Device sizes, micrometres.
W = 0.42              # every core device, n and p
OUT_NFET_W = 0.42     # INV_Q and INV_QN, per finger (every device 0.42 in the routed layout)
OUT_PFET_W = 0.42
OUT_FINGERS = 1
L = 0.15

PORTS = ("CLK", "D", "RESET_B", "SET_B", "Q", "Q_N", *_hdl.SUPPLY_PORTS)


def build(key: str, out_fingers: int, w: float = W, out_wn: float = OUT_NFET_W,
          out_wp: float = OUT_PFET_W, l: float = L):
    """The dffsr topology above as pollen_sc__<key> with ``out_fingers`` fingers per output."""
    mod = _hdl.new_cell(key, PORTS)
    for n in ("ckb", "a", "b", "c", "dq", "xm", "xm2", "ym", "zm", "xs", "xs2", "ys", "zs"):
        _hdl.internal(mod, n)
    N = lambda i, d, g, s: _hdl.nfet(mod, i, w=w, l=l, d=d, g=g, s=s)
    P = lambda i, d, g, s: _hdl.pfet(mod, i, w=w, l=l, d=d, g=g, s=s)
    # INV_ck
    N("MCKN", "ckb", "CLK", "VGND"); P("MCKP", "ckb", "CLK", "VPWR")
    # TG1: D <-> a (on while CLK = 0)
    N("MT1N", "a", "ckb", "D"); P("MT1P", "a", "CLK", "D")
    # NAND_m: b = ~(a & RESET_B)
    N("MNMN0", "b", "a", "zm"); N("MNMN1", "zm", "RESET_B", "VGND")
    P("MNMP0", "b", "a", "VPWR"); P("MNMP1", "b", "RESET_B", "VPWR")
    # TNAND_m: a <- ~(b & SET_B) (on while CLK = 1)
    N("MTMN0", "a", "b", "xm"); N("MTMN1", "xm", "SET_B", "xm2"); N("MTMN2", "xm2", "CLK", "VGND")
    P("MTMP0", "a", "ckb", "ym"); P("MTMP1", "ym", "b", "VPWR"); P("MTMP2", "ym", "SET_B", "VPWR")
    # TG2: a <-> c (on while CLK = 1)
    N("MT2N", "c", "CLK", "a"); P("MT2P", "c", "ckb", "a")
    # NAND_s: d = ~(c & RESET_B)
    N("MNSN0", "dq", "c", "zs"); N("MNSN1", "zs", "RESET_B", "VGND")
    P("MNSP0", "dq", "c", "VPWR"); P("MNSP1", "dq", "RESET_B", "VPWR")
    # TNAND_s: c <- ~(d & SET_B) (on while CLK = 0)
    N("MTSN0", "c", "dq", "xs"); N("MTSN1", "xs", "SET_B", "xs2"); N("MTSN2", "xs2", "ckb", "VGND")
    P("MTSP0", "c", "CLK", "ys"); P("MTSP1", "ys", "dq", "VPWR"); P("MTSP2", "ys", "SET_B", "VPWR")
    # INV_Q: Q = ~d; INV_QN: Q_N = ~Q
    _hdl.inverter(mod, "MQ", a="dq", y="Q", wn=out_wn, wp=out_wp, l=l, fingers=out_fingers)
    _hdl.inverter(mod, "MQB", a="Q", y="Q_N", wn=out_wn, wp=out_wp, l=l, fingers=out_fingers)
    return mod


def module():
    return build("dffsr_1", OUT_FINGERS)
