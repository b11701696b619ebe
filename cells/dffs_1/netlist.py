"""pollen_sc__dffs_1 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set.

Ports: CLK D SET_B Q VGND VPWR VNB VPB      (S = SET_B below)
Internal nets: ckb m mb s sb a b x1 z y v w1 w2

The core of dffr_1 (cells/dffr_1/netlist.py: clocked input inverter, static master gate driving the
slave transmission gate) with the set where dffr_1 has its reset, polarity swapped: dffr_1 resets in the
master's clocked feedback and the slave's forward NAND; here the set is in the master's forward NAND and
the slave's clocked feedback NAND, and the slave's forward gate is a plain inverter. Series stacks are
listed from the output node to the rail, in the device order the layout keeps (netgen compares series
stacks literally).

  INV_ck : ckb = ~CLK                           MCKn<i>, MCKp<i>
  TINV_d : m <- ~D, on while CLK = 0            n: m -[ckb]- a -[D]- VGND    (MT1N0, MT1N1)
                                                p: m -[CLK]- b -[D]- VPWR    (MT1P0, MT1P1)
  FB_m   : m <- ~mb, on while CLK = 1           n: m -[CLK]- x1 -[mb]- VGND  (MFMN0, MFMN1)
                                                p: m -[ckb]- z -[mb]- VPWR   (MFMP0, MFMP1)
  NAND_m : mb = ~(m & S)                        n: mb -[m]- y -[S]- VGND     (MNMN0, MNMN1)
           (drives TG2 and the slave)           p: mb -[m]- VPWR, mb -[S]- VPWR (MNMP0, MNMP1)
  TG2    : mb <-> s, passes while CLK = 1       MT2N g=CLK; MT2P g=ckb
  FB_s   : s <- ~(sb & S), on while CLK = 0     n: s -[ckb]- w1 -[S]- w2 -[sb]- VGND   (MFSN0..2)
                                                p: s -[CLK]- v, v -[sb]- VPWR, v -[S]- VPWR (MFSP0..2)
  INV_s  : sb = ~s                              MSn<i>, MSp<i>
  INV_Q  : Q = ~sb, OUT_FINGERS fingers         MQn<i>, MQp<i>

CLK = 0: the master follows D (m = ~D, mb = D); the slave holds (s, sb = ~s). CLK rises: TINV_d and FB_s
turn off, FB_m and TG2 on: the master holds and the slave takes s = mb = D, so sb = ~D and Q = D. The
clock-to-Q path is TG2 -> INV_s -> INV_Q (two inverters after the gate, where dffr_1 has a NAND and an
inverter), driven by the static NAND_m.
SET_B = 0: mb = 1 at once (NAND_m); with CLK high TG2 passes it to s, with CLK low FB_s forces s = 1; so
s = 1, sb = 0, Q = 1 whatever the clock. With CLK high FB_m holds m = ~mb = 0, so mb stays 1 when SET_B
rises before the next edge; with CLK low FB_s keeps s = ~sb = 1.

Sizing (W in um, L = 0.15), by simulation: `cells/_flopsweep.py` (pre-layout: this schematic with 0.5 fF on
every internal net, tt 1.80 V 25 C, CLK->Q 50-50 and setup at 10 % CLK->Q pushout, P1 = 0.05 ns / 5 fF,
P2 = 0.2 ns / 20 fF), starting from dffr_1's strip widths. The layout groups widths by diffusion strip
(SIZES keys):

  B1 (INV_ck, TINV_d, FB_m)   n 0.42 / p 0.84   (dffr_1's B1)
  B2 (NAND_m, TG2, FB_s)      n 0.64 / p 0.84
  B3 (INV_s, INV_Q)           n 0.84 / p 1.2    (one finger each; the most a strip holds under the
                                                 gate contacts at y 1.48)

Sweep (ns; "clkq r/f", setup r/f of D rising/falling, "s+cq" = worse setup + worse CLK->Q; hs dfstp_1 from
its Liberty: P1 0.217 / 0.223, s+cq 0.367; P2 0.313 / 0.298, s+cq 0.502):

  dffr_1's strips (B3 0.65/1.0)     P1 0.208 / 0.165, s+cq 0.429   P2 0.353 / 0.263, s+cq 0.644
  ... TINV_d p 0.42 (D cap)               P1 0.208 / 0.166, s+cq 0.569   P2 setup fall beyond 0.4
  ... TINV_d p 0.55                       P1 0.208 / 0.166, s+cq 0.504   P2 0.353 / 0.264, s+cq 0.712
  ... TINV_d p 0.64                       P1 0.208 / 0.166, s+cq 0.472   P2 0.353 / 0.264, s+cq 0.682
  ... B2 p 1.0                            P1 0.203 / 0.170, s+cq 0.431   P2 0.347 / 0.269, s+cq 0.644
  ... B2 p 1.2                            P1 0.198 / 0.175, s+cq 0.435   P2 0.342 / 0.275, s+cq 0.645
  ... B2 n 0.84                           P1 0.217 / 0.154, s+cq 0.432   P2 0.362 / 0.248, s+cq 0.655
  ... B3 n 0.84 / p 1.2                   P1 0.202 / 0.161, s+cq 0.425   P2 0.331 / 0.249, s+cq 0.624
  ... FB_s n 0.42 / p 0.42                P1 0.191 / 0.151, s+cq 0.413   P2 0.335 / 0.246, s+cq 0.627
  ... FB_s n 0.42                         P1 0.197 / 0.161, s+cq 0.419   P2 0.341 / 0.258, s+cq 0.633
  ... INV_ck 2 fingers                    P1 0.199 / 0.165, s+cq 0.418   P2 0.334 / 0.263, s+cq 0.622
  B3 0.84/1.2, B2 n 0.42                  P1 0.197 / 0.188, s+cq 0.434   P2 0.323 / 0.281, s+cq 0.614
  B3 0.84/1.2, B2 n 0.42 / p 1.0          P1 0.191 / 0.194, s+cq 0.440   P2 0.317 / 0.286, s+cq 0.614
  this cell (B3 0.84/1.2, B2 0.64/0.84)   P1 0.202 / 0.161, s+cq 0.425   P2 0.331 / 0.249, s+cq 0.624
  ... extracted, `pollen-audit characterize` P1 0.243 / 0.182, s+cq 0.510   P2 0.377 / 0.274, s+cq 0.717
    (pre-issue-15 dffs_1 extracted: P1 0.247 / 0.356, s+cq 0.875; P2 0.532 / 0.587, s+cq 1.177); D 2.94 fF
    (was 1.69: the old cell's D drove a 0.42/0.42 input inverter)

The setup for D falling (m rising through TINV_d's two series pfets, then NAND_m's series nfets) sets
TINV_d's p width, and with it the D capacitance: p 0.64 or less costs 40-140 ps of setup. TINV_d shares
its strip (and height) with INV_ck and FB_m, whose p devices stand next to it on one diffusion, so a
narrower TINV_d p would need its own diffusion box (and the poly-to-diffusion spacing that a box step costs
between contacted gates at 0.48 um), which 23 sites do not leave. The strips cannot grow either: B1's p
strip stops at y 2.19 for the crossed gates' p contacts at y 1.85, B3 at 1.14 / 1.83 for the gate
contacts at 1.48. CLK->Q rise (the slower edge) is held by s rising through TG2, whose pfet waits for
ckb, against FB_s's nfet stack that ckb also releases; a weaker FB_s (n 0.42) helps but sits in B2's
0.64 strip. The extraction adds about 1.15-1.2x to the pre-layout figures.
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

L = 0.15
# Widths (um) per layout strip: the devices of one diffusion strip share its height.
#   b1n/b1p: INV_ck, TINV_d, FB_m        b2n/b2p: NAND_m, TG2, FB_s
#   b3n/b3p: INV_s, INV_Q (q_fingers; qn/qp per INV_Q finger, default b3n/b3p)
#   ck_fingers: INV_ck fingers; per-device overrides (sweeps only): in_n/in_p (TINV_d), fbs_n/fbs_p (FB_s),
#   sn/sp (INV_s)
SIZES = {"b1n": 0.42, "b1p": 0.84, "b2n": 0.64, "b2p": 0.84, "b3n": 0.84, "b3p": 1.2,
         "q_fingers": 1, "ck_fingers": 1}
OUT_FINGERS = SIZES["q_fingers"]

PORTS = ("CLK", "D", "SET_B", "Q", *_hdl.SUPPLY_PORTS)
NETS = ("ckb", "m", "mb", "s", "sb", "a", "b", "x1", "z", "y", "v", "w1", "w2")


def build(key: str, sizes: dict | None = None, l: float = L):
    """The dffs topology above as pollen_sc__<key> with the widths of ``sizes`` (SIZES by default)."""
    sz = dict(SIZES, **(sizes or {}))
    mod = _hdl.new_cell(key, PORTS)
    for n in NETS:
        _hdl.internal(mod, n)
    n3, p3 = sz["b3n"], sz["b3p"]
    _hdl.flop_input(mod, sz, l)                       # INV_ck, TINV_d (m <- ~D while CLK = 0)
    _hdl.flop_fb_m(mod, sz, l, reset=False)           # FB_m: m <- ~mb (on while CLK = 1)
    _hdl.flop_set_core(mod, sz, l)                    # NAND_m, TG2, FB_s
    # INV_s: sb = ~s; INV_Q: Q = ~sb
    _hdl.inverter(mod, "MS", a="s", y="sb", wn=sz.get("sn", n3), wp=sz.get("sp", p3), l=l)
    _hdl.inverter(mod, "MQ", a="sb", y="Q", wn=sz.get("qn", n3), wp=sz.get("qp", p3), l=l, fingers=sz["q_fingers"])
    return mod


def module():
    return build("dffs_1")
