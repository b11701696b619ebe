"""pollen_sc__nand2_1 -- LVS schematic (Hdl21).

Ports: A B Y VGND VPWR VNB VPB     Internal net: nm (between the two series nfets)

Topology (static 2-input NAND, Y = !(A & B)); the adder gates its clock with it, CLK_PG = NAND2(clk, run):
  MNB: nfet_01v8  d=Y  g=B s=nm   b=VNB  W=NFET_W L=L   (top of the stack, next to Y: B is the faster input)
  MNA: nfet_01v8  d=nm g=A s=VGND b=VNB  W=NFET_W L=L
  MPA: pfet_01v8  d=Y  g=A s=VPWR b=VPB  W=PFET_W L=L
  MPB: pfet_01v8  d=Y  g=B s=VPWR b=VPB  W=PFET_W L=L

Sizing (issue 16): by simulation of the extracted stick (R+C) at P1 = 0.05 ns / 5 fF and P2 = 0.2 ns / 20 fF,
tt_025C_1v80, against sky130_fd_sc_hs__nand2_1's Liberty at the same points (equal area: 3 sites, 4.80 um2).
Rise and fall are the worse of the two inputs (the other input high); cap the larger input's charge over the
swing:
  .venv/bin/python -m pollen_audit.flow.sweep_static nand2_1
  sky130_fd_sc_hs__nand2_1: P1 58.2 / 48.2 ps, P2 182.8 / 152.9 ps, cap 2.86 fF, area 4.80 um2
  | wn | wp | sites | P1 rise / fall ps | P2 rise / fall ps | cap fF |
  |---|---|---|---|---|---|
  | 0.65 | 1 | 3 | 76.4 / 69.3 | 225.9 / 203.7 | 2.95 |
  | 0.65 | 1.1 | 3 | 72.1 / 69.9 | 213.7 / 204.4 | 3.03 |
  | 0.65 | 1.27 | 3 | 66.4 / 71.2 | 197.7 / 205.5 | 3.18 |
  | 0.75 | 1 | 3 | 78.5 / 62.8 | 228.0 / 184.2 | 3.08 |
  | 0.75 | 1.1 | 3 | 74.0 / 63.4 | 215.6 / 184.8 | 3.17 |
  | 0.75 | 1.27 | 3 | 68.0 / 64.4 | 199.4 / 185.8 | 3.31 |
  | 0.865 | 1 | 3 | 80.8 / 57.4 | 230.4 / 168.2 | 3.23 |
  | 0.865 | 1.1 | 3 | 76.1 / 57.9 | 217.8 / 168.7 | 3.32 |
  | 0.865 | 1.27 | 3 | 69.8 / 58.8 | 201.3 / 169.6 | 3.46 |
With the poly contacts lower (yc, default 1.44) the pfet can grow to 1.30, where the nwell (from y 1.55,
0.18 around p diffusion, diff/tap.8) stops it (1.38 at yc 1.33 fails that rule):
  .venv/bin/python -m pollen_audit.flow.sweep_static nand2_1 --points wn=0.75,wp=1.3,yc=1.4 wn=0.8,wp=1.3,yc=1.4
  | wn | wp | yc | sites | P1 rise / fall ps | P2 rise / fall ps | cap fF |
  |---|---|---|---|---|---|---|
  | 0.75 | 1.3 | 1.4 | 3 | 67.1 / 64.6 | 197.0 / 185.9 | 3.33 |
  | 0.8 | 1.3 | 1.4 | 3 | 67.9 / 61.7 | 197.8 / 177.9 | 3.40 |
  | 0.75 | 1.38 | 1.33 | 3 | 65.9 / 64.8 | 193.2 / 185.8 | 3.41 |   (fails diff/tap.8)
Chosen: Wn 0.75 (two in series), Wp 1.27 (one per input) -- the smallest worst delay of the sweep: P1 68.0 ps
= 1.17x hs (58.2), P2 199.4 ps = 1.09x (182.8), input cap 3.31 fF = 1.16x. The 1.0x goal is not reached at
equal area: the rise is the worse edge at every point, and 1.27 um is the tallest pfet the template's band
leaves above the poly contacts at y 1.44 (p diffusion from y 1.76), and lowering the contacts buys 1 % (1.30
um, the nwell's limit: 67.1 ps); a second p finger per input needs a fourth site. n 0.865 (the tallest n
strip) buys fall only. Liberty (characterize, tt): P1 68.0 / 64.3 ps, P2 198.1 / 183.9 ps, A/B 3.21 / 3.31 fF.
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres.
NFET_W = 0.75
PFET_W = 1.27
L = 0.15

PORTS = ("A", "B", "Y", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("nand2_1", PORTS)
    _hdl.internal(mod, "nm")
    _hdl.nfet(mod, "mnb", w=NFET_W, l=L, d="Y", g="B", s="nm")
    _hdl.nfet(mod, "mna", w=NFET_W, l=L, d="nm", g="A", s="VGND")
    _hdl.pfet(mod, "mpa", w=PFET_W, l=L, d="Y", g="A", s="VPWR")
    _hdl.pfet(mod, "mpb", w=PFET_W, l=L, d="Y", g="B", s="VPWR")
    return mod
