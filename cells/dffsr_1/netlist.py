"""pollen_sc__dffsr_1 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set and
reset, outputs Q and Q_N. RESET_B dominates: RESET_B = SET_B = 0 gives Q = 0, Q_N = 1.

Ports: CLK D RESET_B SET_B Q Q_N VGND VPWR VNB VPB      (R = RESET_B, S = SET_B below)
Internal nets: ckb m mb s sb a b x1 x2 z y v w1 w2 u

The core of dffr_1 and dffs_1 (issue 15; cells/dffr_1/netlist.py, cells/dffs_1/netlist.py) with both:
the reset where dffr_1 has it (the master's clocked feedback NAND and the slave's forward NAND), the set
where dffs_1 has it (the master's forward NAND and the slave's clocked feedback NAND). Series stacks are
listed from the output node to the rail, in the device order the layout keeps (netgen compares series
stacks literally).

  INV_ck : ckb = ~CLK                           MCKn<i>, MCKp<i>
  TINV_d : m <- ~D, on while CLK = 0            n: m -[ckb]- a -[D]- VGND    (MT1N0, MT1N1)
                                                p: m -[CLK]- b -[D]- VPWR    (MT1P0, MT1P1)
  FB_m   : m <- ~(mb & R), on while CLK = 1     n: m -[CLK]- x1 -[mb]- x2 -[R]- VGND   (MFMN0..2)
                                                p: m -[ckb]- z, z -[mb]- VPWR, z -[R]- VPWR (MFMP0..2)
  NAND_m : mb = ~(m & S)                        n: mb -[m]- y -[S]- VGND     (MNMN0, MNMN1)
           (drives TG2 and the slave)           p: mb -[m]- VPWR, mb -[S]- VPWR (MNMP0, MNMP1)
  TG2    : mb <-> s, passes while CLK = 1       MT2N g=CLK; MT2P g=ckb
  FB_s   : s <- ~(sb & S), on while CLK = 0     n: s -[ckb]- w1 -[S]- w2 -[sb]- VGND   (MFSN0..2)
                                                p: s -[CLK]- v, v -[sb]- VPWR, v -[S]- VPWR (MFSP0..2)
  NAND_s : sb = ~(s & R)                        n: sb -[s]- u -[R]- VGND     (MNSN0, MNSN1)
                                                p: sb -[s]- VPWR, sb -[R]- VPWR (MNSP0, MNSP1)
  INV_Q  : Q = ~sb, OUT_FINGERS fingers         MQn<i>, MQp<i>
  INV_QN : Q_N = ~Q                             MQBn<i>, MQBp<i>

CLK = 0: the master follows D (m = ~D, mb = D); the slave holds. CLK rises: the slave takes s = mb = D,
sb = ~D, Q = D, Q_N = ~D. Clock-to-Q path: TG2 -> NAND_s -> INV_Q (as dffr_1), driven by the static NAND_m.
RESET_B = 0: sb = 1 at once (Q = 0, Q_N = 1) whatever SET_B and the clock do; with CLK high FB_m also
forces m = 1 (mb = ~(m & S): 0 if SET_B is high, so s = 0). SET_B = 0 with RESET_B = 1: mb = 1 (NAND_m),
passed to s by TG2 with CLK high, forced on s by FB_s with CLK low, so sb = ~(1 & 1) = 0, Q = 1.
Both low: s = 1 and sb = 1 (Q = 0); releasing RESET_B first gives sb = ~s = 0 (Q = 1: the set takes over,
as the Verilog model says); releasing SET_B first leaves Q = 0 (FB_s: s <- ~(sb & S) = 0 with CLK low; with
CLK high FB_m holds m = 1, so mb = 0 and s = 0).

Sizing (W in um, L = 0.15), by simulation: `cells/_flopsweep.py` (pre-layout: this schematic with 0.5 fF on
every internal net, tt 1.80 V 25 C, CLK->Q 50-50 and setup at 10 % CLK->Q pushout, P1 = 0.05 ns / 5 fF on Q
and on Q_N, P2 = 0.2 ns / 20 fF), starting from dffr_1's and dffs_1's strips. SIZES by layout strip:

  B1 (INV_ck, TINV_d, FB_m)   n 0.42 / p 0.84   (dffr_1's B1)
  B2 (NAND_m, TG2, FB_s)      n 0.64 / p 0.84   (dffs_1's B2)
  B3 (NAND_s)                 n 0.84 / p 1.2
  B4 (INV_Q, INV_QN)          n 0.84 / p 1.2    (the most a strip holds under the gate contacts at y 1.48)

Sweep (ns; "clkq r/f" of Q, "s+cq" = worse setup + worse CLK->Q; hs dfbbp_1 from its Liberty: P1 0.354 /
0.283, s+cq 0.502; P2 0.451 / 0.358, s+cq 0.636):

  B3 0.65/1.0, INV_QN 0.42/0.64            P1 0.250 / 0.177, s+cq 0.470   P2 0.396 / 0.274, s+cq 0.687
  B3, B4 0.65/1.0                          P1 0.254 / 0.180, s+cq 0.474   P2 0.400 / 0.277, s+cq 0.691
  ... extracted, `pollen-audit characterize` P1 0.308 / 0.219, s+cq 0.582   P2 0.457 / 0.320, s+cq 0.806
  NAND_s, INV_Q 0.84/1.2, INV_QN 0.65/1.0  P1 0.241 / 0.174, s+cq 0.463   P2 0.372 / 0.260, s+cq 0.664
  this cell (B3, B4 0.84/1.2)              P1 0.244 / 0.175, s+cq 0.465   P2 0.374 / 0.261, s+cq 0.666
  ... extracted, `pollen-audit characterize` P1 0.294 / 0.213, s+cq 0.570   P2 0.429 / 0.304, s+cq 0.779
    (D 3.04 fF)
  (pre-issue-15 dffsr_1 extracted: P1 0.539 / 0.301, s+cq 0.724; P2 0.819 / 0.439, s+cq 1.106; D 3.29 fF)

The core's widths and their trades (setup against D capacitance, FB_s against CLK->Q rise) are dffs_1's
(cells/dffs_1/netlist.py); the strips here are bounded the same way. INV_QN shares B4 and its height with
INV_Q, so it loads Q with 2 um of gate; a narrower INV_QN would need a box step between contacted gates
at 0.48 um, which the 27 sites (hs dfbbp_1's width) do not leave. The layout needed cellroute seed 88:
at 27 sites seeds 1-87 leave congestion, as did 40-300 seeds of each other arrangement tried (the slave NAND
and INV_Q in one strip, B2 orders with crossed clock gates, other block spacings; 25 and 26 sites).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

L = 0.15
# Widths (um) per layout strip: the devices of one diffusion strip share its height.
#   b1n/b1p: INV_ck, TINV_d, FB_m (dffr_1's B1)    b2n/b2p: NAND_m, TG2, FB_s (dffs_1's B2)
#   b3n/b3p: NAND_s, INV_Q (q_fingers; qn/qp per INV_Q finger, default b3n/b3p)
#   qbn/qbp: INV_QN (qn_fingers fingers, default q_fingers; it shares B4 with INV_Q: Q [sb] VGND/VPWR [Q] Q_N)
#   per-device overrides (sweeps only): in_n/in_p (TINV_d), fbs_n/fbs_p (FB_s), tg_n/tg_p (TG2)
SIZES = {"b1n": 0.42, "b1p": 0.84, "b2n": 0.64, "b2p": 0.84, "b3n": 0.84, "b3p": 1.2,
         "qbn": 0.84, "qbp": 1.2, "q_fingers": 1, "ck_fingers": 1}
OUT_FINGERS = SIZES["q_fingers"]

PORTS = ("CLK", "D", "RESET_B", "SET_B", "Q", "Q_N", *_hdl.SUPPLY_PORTS)
NETS = ("ckb", "m", "mb", "s", "sb", "a", "b", "x1", "x2", "z", "y", "v", "w1", "w2", "u")


def build(key: str, sizes: dict | None = None, l: float = L):
    """The dffsr topology above as pollen_sc__<key> with the widths of ``sizes`` (SIZES by default)."""
    sz = dict(SIZES, **(sizes or {}))
    mod = _hdl.new_cell(key, PORTS)
    for n in NETS:
        _hdl.internal(mod, n)
    _hdl.flop_input(mod, sz, l)                       # INV_ck, TINV_d (m <- ~D while CLK = 0)
    _hdl.flop_fb_m(mod, sz, l, reset=True)            # FB_m: m <- ~(mb & R) (on while CLK = 1)
    _hdl.flop_set_core(mod, sz, l)                    # NAND_m, TG2, FB_s
    _hdl.flop_nand_s(mod, sz, l, y="u")               # NAND_s: sb = ~(s & R)
    nf = sz["q_fingers"]
    _hdl.inverter(mod, "MQ", a="sb", y="Q", wn=sz.get("qn", sz["b3n"]), wp=sz.get("qp", sz["b3p"]), l=l, fingers=nf)
    _hdl.inverter(mod, "MQB", a="Q", y="Q_N", wn=sz["qbn"], wp=sz["qbp"], l=l, fingers=sz.get("qn_fingers", nf))
    return mod


def module():
    return build("dffsr_1")
