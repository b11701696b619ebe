"""pollen_sc__dffr_1 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low reset.

Ports: CLK D RESET_B Q VGND VPWR VNB VPB      (R = RESET_B below)
Internal nets: ckb m mb s sb a b x1 x2 z w v y

Static master-slave flop with a clocked input inverter (D drives two gates only), a static master
inverter driving the slave transmission gate, the reset in the master's clocked feedback and in the slave's forward NAND. Series
stacks are listed from the output node to the rail, in the device order the layout keeps (netgen
compares series stacks literally).

  INV_ck : ckb = ~CLK                           MCKn<i>, MCKp<i>
  TINV_d : m <- ~D, on while CLK = 0            n: m -[ckb]- a -[D]- VGND    (MT1N0, MT1N1)
                                                p: m -[CLK]- b -[D]- VPWR    (MT1P0, MT1P1)
  INV_m  : mb = ~m                              MMn<i>, MMp<i>    (drives TG2 and the slave)
  FB_m   : m <- ~(mb & R), on while CLK = 1     n: m -[CLK]- x1 -[mb]- x2 -[R]- VGND   (MFMN0..2)
                                                p: m -[ckb]- z, z -[mb]- VPWR, z -[R]- VPWR (MFMP0..2)
  TG2    : mb <-> s, passes while CLK = 1       MT2N g=CLK; MT2P g=ckb
  FB_s   : s <- ~sb, on while CLK = 0           n: s -[sb]- w -[ckb]- VGND   (MFSN0, MFSN1)
                                                p: s -[sb]- v -[CLK]- VPWR   (MFSP0, MFSP1)
  NAND_s : sb = ~(s & R)                        n: sb -[s]- y -[R]- VGND     (MNSN0, MNSN1)
                                                p: sb -[s]- VPWR, sb -[R]- VPWR (MNSP0, MNSP1)
  INV_Q  : Q = ~sb, OUT_FINGERS fingers         MQn<i>, MQp<i>

CLK = 0: the master follows D (m = ~D, mb = D); the slave holds (s, sb = ~s). CLK rises: TINV_d and FB_s
turn off, FB_m and TG2 on: the master holds and the slave takes s = mb = D, so sb = ~D and Q = D. The
clock-to-Q path is TG2 -> NAND_s -> INV_Q, driven by the static INV_m (not by a clocked keeper).
RESET_B = 0: sb = 1 (Q = 0) at once whatever the clock; with CLK high FB_m also forces m = 1, mb = 0,
so s = 0 and Q stays 0 when RESET_B rises before the next edge; with CLK low FB_s keeps s = ~sb = 0.

Sizing (W in um, L = 0.15), by simulation: `cells/_flopsweep.py` (pre-layout: this schematic with 0.5 fF
on every internal net, tt 1.80 V 25 C, CLK->Q 50-50 and setup at 10 % CLK->Q pushout, P1 = 0.05 ns / 5 fF,
P2 = 0.2 ns / 20 fF; all-0.42 sizes first). The layout groups widths by diffusion strip (SIZES keys):

  B1 (INV_ck, TINV_d, FB_m)  n 0.42 / p 0.84   the cut gate columns of this strip cap n at 0.53 / p at 0.86
  B2 (INV_m, TG2, FB_s)      n 0.64 / p 0.84
  B3 (NAND_s), B4 (INV_Q)    n 0.65 / p 1.0    (one finger)

Sweep (ns; "clkq r/f", setup r/f of D rising/falling, "s+cq" = worse setup + worse CLK->Q; hs dfrtp_1 from
its Liberty: P1 0.198 / 0.200, s+cq 0.337; P2 0.293 / 0.276, s+cq 0.474):

  all 0.42 (first topology, input inverter + TG)  P1 0.296 / 0.193, s+cq 0.517   P2 0.563 / 0.316, s+cq 0.871
  B2 0.64/0.84, B3 0.65/1.0                        P1 0.237 / 0.157, s+cq 0.495   P2 0.381 / 0.252, s+cq 0.723
  ... B3 0.84/1.2                                  P1 0.227 / 0.152, s+cq 0.489   P2 0.356 / 0.236, s+cq 0.700
  ... FB_s 0.42 (own strip), INV_ck 2 fingers      P1 0.210 / 0.145, s+cq 0.463   P2 0.342 / 0.237, s+cq 0.679
  ... FB_s 0.64 (as B2)                            P1 0.251 / 0.172, s+cq 0.514   P2 0.390 / 0.272, s+cq 0.727
  clocked input inverter (this topology), B1 0.42  P1 0.226 / 0.153, setup fall 0.338 (P2 fall beyond 0.4)
  ... B1 p 0.64                                    P1 0.229 / 0.153, s+cq 0.470   P2 0.366 / 0.250, s+cq 0.682
  ... B1 n 0.52 / p 0.64                           P1 0.226 / 0.153, s+cq 0.481   P2 0.361 / 0.250, s+cq 0.688
  ... B1 0.42/0.58, B2 0.84/1.2, B3 0.84/1.2       P1 0.230 / 0.161, s+cq 0.520   P2 0.355 / 0.249, s+cq 0.712
  the pre-issue-15 dffr_1 (same bench)             P1 0.381 / 0.218, s+cq 0.516   P2 0.659 / 0.351, s+cq 0.883
  this cell (SIZES: B1 0.42/0.84, B2 0.64/0.84,    P1 0.264 / 0.171, s+cq 0.469   P2 0.413 / 0.273, s+cq 0.698
    FB_s in B2, one INV_ck finger)
  ... extracted, `pollen-audit characterize`        P1 0.293 / 0.195, s+cq 0.530   P2 0.443 / 0.300, s+cq 0.763
    (pre-issue-15 extracted: P1 0.468 / 0.269, s+cq 0.687; P2 0.752 / 0.413, s+cq 1.075); D 3.04 fF (was 9.72)

B1 at n 0.52 / p 0.64 (the sweep's choice for setup) signed off, but on the extraction the master latched
early on a slow clock: FB_m's clocked nfet (gate CLK) conducts from CLK ~ 0.45 V while TINV_d's pfet (gate
CLK) is still on, and with CLK and D slews of 1.5 ns, D rising, D could leave 1 ns before the clock's 50 %
point and still be captured (hold below -1 ns, outside the characterizer's bracket). n 0.42 / p 0.84 (a
weaker feedback nfet, a stronger input pfet) moves that hold to between -0.8 and -0.6 ns (extraction, tt, all
nine slew pairs, probe on the characterizer's own sequence), and improves the setup (extracted sign-off
figure 272 -> 220 ps). A late clock for the master (ck = ~ckb from a second inverter) removes the early
latch altogether (schematic: hold > -0.6 ns, CLK->Q +4 ps), but no 23- or 24-site placement of the extra
inverter routed (cellroute, 8-20 seeds each).

The clocked input inverter replaced the input inverter + TG1 because it needs no n-to-p connection in the
master (the router could not close B1 otherwise) and D still drives two gates; its setup for D falling (m
rising through two series pfets, then INV_m) sets the p width of B1. Wider B2/B3 buy little: CLK->Q rise is
held by s rising through TG2, whose pfet waits for ckb, and by the slave keeper (FB_s, in the B2 strip) that
ckb also releases. The extraction (`pollen-audit characterize`) adds about 1.2-1.3x to these figures (the
pre-issue-15 cell: 0.468 / 0.269 extracted against 0.381 / 0.218 here at P1).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

L = 0.15
# Widths (um) per layout strip: the devices of one diffusion strip share its height.
#   b1n/b1p: INV_ck, TINV_d, FB_m         b2n/b2p: TG2, FB_s, INV_m (m_fingers)
#   b3n/b3p: NAND_s, INV_Q (q_fingers)
#   ck_fingers: INV_ck fingers; per-device overrides (sweeps only): in_n/in_p (TINV_d), fbs_n/fbs_p (FB_s)
SIZES = {"b1n": 0.42, "b1p": 0.84, "b2n": 0.64, "b2p": 0.84, "b3n": 0.65, "b3p": 1.0,
         "q_fingers": 1, "m_fingers": 1, "ck_fingers": 1}
OUT_FINGERS = SIZES["q_fingers"]

PORTS = ("CLK", "D", "RESET_B", "Q", *_hdl.SUPPLY_PORTS)
NETS = ("ckb", "m", "mb", "s", "sb", "a", "b", "x1", "x2", "z", "w", "v", "y")


def build(key: str, sizes: dict | None = None, l: float = L):
    """The dffr topology above as pollen_sc__<key> with the widths of ``sizes`` (SIZES by default)."""
    sz = dict(SIZES, **(sizes or {}))
    mod = _hdl.new_cell(key, PORTS)
    for n in NETS:
        _hdl.internal(mod, n)
    N, P = _hdl.fet_makers(mod, l)
    n2, p2, n3, p3 = (sz[k] for k in ("b2n", "b2p", "b3n", "b3p"))
    _hdl.flop_input(mod, sz, l)                       # INV_ck, TINV_d (m <- ~D while CLK = 0)
    _hdl.flop_fb_m(mod, sz, l, reset=True)            # FB_m: m <- ~(mb & R) (on while CLK = 1)
    # INV_m: mb = ~m
    _hdl.inverter(mod, "MM", a="m", y="mb", wn=n2, wp=p2, l=l, fingers=sz["m_fingers"])
    # TG2: mb <-> s (on while CLK = 1)
    N("MT2N", "s", "CLK", "mb", n2); P("MT2P", "s", "ckb", "mb", p2)
    # FB_s: s <- ~sb (on while CLK = 0)
    fn, fp = sz.get("fbs_n", n2), sz.get("fbs_p", p2)
    N("MFSN0", "s", "sb", "w", fn); N("MFSN1", "w", "ckb", "VGND", fn)
    P("MFSP0", "s", "sb", "v", fp); P("MFSP1", "v", "CLK", "VPWR", fp)
    _hdl.flop_nand_s(mod, sz, l)                      # NAND_s: sb = ~(s & R)
    # INV_Q: Q = ~sb
    _hdl.inverter(mod, "MQ", a="sb", y="Q", wn=sz.get("qn", n3), wp=sz.get("qp", p3), l=l, fingers=sz["q_fingers"])
    return mod


def module():
    return build("dffr_1")
