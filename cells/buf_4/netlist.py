"""pollen_sc__buf_4 -- LVS schematic (Hdl21).

Ports: A X VGND VPWR VNB VPB     Internal net: xb

Topology: two inverter stages (7 sites): stage 1 folded in two fingers around the xb drain, a diffusion break
holding the stage-2 poly contact, stage 2 three fingers sharing diffusion (S G X G S G X).
  Stage 1 (A -> xb), STAGE1_FINGERS (2) parallel fingers:
    MN1_0..1: nfet_01v8  d=xb g=A s=VGND b=VNB  W=STAGE1_NFET_W L=L (each)
    MP1_0..1: pfet_01v8  d=xb g=A s=VPWR b=VPB  W=STAGE1_PFET_W L=L (each)
  Stage 2 (xb -> X), STAGE2_FINGERS (3) parallel fingers:
    MN2_0..2: nfet_01v8  d=X g=xb s=VGND b=VNB  W=STAGE2_NFET_W L=L (each)
    MP2_0..2: pfet_01v8  d=X g=xb s=VPWR b=VPB  W=STAGE2_PFET_W L=L (each)

Sizing (issue 15): by simulation of the extracted stick (R+C) at P1 = 0.05 ns / 5 fF and P2 = 0.2 ns / 20 fF,
tt_025C_1v80, against sky130_fd_sc_hs__buf_4's Liberty ("delay" = the worse of rise and fall, "cap" = input
charge over the swing; both over hs's); f1/f2 = fingers of stage 1/2, wn1/wp1 and wn/wp their widths:
  .venv/bin/python -m pollen_audit.flow.sizing buf_4
  hs buf_4: P1 85.3 ps, P2 154.7 ps, cap 3.74 fF, area 11.19 um2
  | f1 | f2 | wn1 | wp1 | wn | wp | P1 rise/fall ps | P1 delay | P2 rise/fall ps | P2 delay | cap fF | cap |
  |---|---|---|---|---|---|---|---|---|---|---|---|
  | 1 | 4 | 0.65 | 1.27 | 0.5 | 1.27 | 92.7 / 120.0 | 1.41x | 168.0 / 204.2 | 1.32x | 2.92 | 0.78x |
  | 1 | 4 | 0.65 | 1.27 | 0.6 | 1.27 | 96.5 / 118.7 | 1.39x | 172.7 / 200.0 | 1.29x | 2.92 | 0.78x |
  | 1 | 4 | 0.86 | 1.27 | 0.5 | 1.27 | 80.6 / 121.5 | 1.42x | 150.1 / 206.2 | 1.33x | 3.22 | 0.86x |
  | 1 | 4 | 0.86 | 1.27 | 0.6 | 1.27 | 83.5 / 120.1 | 1.41x | 154.1 / 201.8 | 1.30x | 3.22 | 0.86x |
  | 2 | 3 | 0.42 | 0.8 | 0.6 | 1.27 | 81.9 / 95.3 | 1.12x | 155.2 / 173.8 | 1.12x | 4.07 | 1.09x |
  | 2 | 3 | 0.42 | 0.8 | 0.75 | 1.27 | 85.4 / 93.6 | 1.10x | 159.9 / 169.3 | 1.09x | 4.07 | 1.09x |
  | 2 | 3 | 0.42 | 1 | 0.6 | 1.27 | 82.9 / 86.7 | 1.02x | 156.6 / 160.5 | 1.04x | 4.47 | 1.19x |
  | 2 | 3 | 0.42 | 1 | 0.75 | 1.27 | 86.4 / 84.8 | 1.01x | 161.2 / 155.8 | 1.04x | 4.46 | 1.19x |
  | 2 | 3 | 0.42 | 1.27 | 0.6 | 1.27 | 84.4 / 79.3 | 0.99x | 158.4 / 148.7 | 1.02x | 4.99 | 1.33x |
  | 2 | 3 | 0.42 | 1.27 | 0.75 | 1.27 | 87.9 / 77.3 | 1.03x | 162.9 / 143.2 | 1.05x | 4.98 | 1.33x |
  | 2 | 3 | 0.5 | 0.8 | 0.6 | 1.27 | 77.1 / 96.1 | 1.13x | 147.2 / 175.1 | 1.13x | 4.30 | 1.15x |
  | 2 | 3 | 0.5 | 0.8 | 0.75 | 1.27 | 80.3 / 94.4 | 1.11x | 152.2 / 170.5 | 1.10x | 4.30 | 1.15x |
  | 2 | 3 | 0.5 | 1 | 0.6 | 1.27 | 78.0 / 87.3 | 1.02x | 148.6 / 161.7 | 1.04x | 4.70 | 1.26x |
  | 2 | 3 | 0.5 | 1 | 0.75 | 1.27 | 81.2 / 85.5 | 1.00x | 153.5 / 156.9 | 1.01x | 4.70 | 1.26x |
  | 2 | 3 | 0.5 | 1.27 | 0.6 | 1.27 | 79.2 / 79.9 | 0.94x | 150.7 / 150.0 | 0.97x | 5.22 | 1.40x |
  | 2 | 3 | 0.5 | 1.27 | 0.75 | 1.27 | 82.5 / 77.9 | 0.97x | 155.3 / 144.3 | 1.00x | 5.21 | 1.39x |
  | 2 | 3 | 0.65 | 0.8 | 0.6 | 1.27 | 68.9 / 97.5 | 1.14x | 132.3 / 177.7 | 1.15x | 4.75 | 1.27x |
  | 2 | 3 | 0.65 | 0.8 | 0.75 | 1.27 | 71.6 / 95.9 | 1.12x | 136.6 / 172.9 | 1.12x | 4.75 | 1.27x |
  | 2 | 3 | 0.65 | 1 | 0.6 | 1.27 | 69.6 / 88.6 | 1.04x | 133.6 / 164.0 | 1.06x | 5.14 | 1.38x |
  | 2 | 3 | 0.65 | 1 | 0.75 | 1.27 | 72.3 / 86.7 | 1.02x | 137.9 / 159.1 | 1.03x | 5.14 | 1.38x |
  | 2 | 3 | 0.65 | 1.27 | 0.6 | 1.27 | 70.6 / 80.9 | 0.95x | 135.4 / 152.1 | 0.98x | 5.66 | 1.51x |
  | 2 | 3 | 0.65 | 1.27 | 0.75 | 1.27 | 73.4 / 78.9 | 0.92x | 139.6 / 146.6 | 0.95x | 5.66 | 1.51x |
One stage-1 finger (as before) starves stage 2: X falls late (xb rises through one p finger) whatever the
widths. Two stage-1 fingers leave room for three stage-2 fingers in 7 sites. Chosen: stage 1 2 x 0.50 / 1.27,
stage 2 3 x 0.60 / 1.27: both points under 1.0x with margin. Liberty (tt): P1 0.94x, P2 0.95x, area 1.00x
(7 sites, was 8), input capacitance 5.23 fF = 1.40x hs (3.74 fF); the 1.19x-1.26x rows (wp1 1.00) are at
1.00x-1.04x. Before (1 x 0.65 / 1.00 driving 4 x 0.65 / 1.00, 8 sites): P1 1.46x, P2 1.32x, area 1.14x,
cap 0.73x.
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres (per finger).
STAGE1_NFET_W = 0.50
STAGE1_PFET_W = 1.27
STAGE1_FINGERS = 2
STAGE2_NFET_W = 0.60
STAGE2_PFET_W = 1.27
STAGE2_FINGERS = 3
L = 0.15

PORTS = ("A", "X", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("buf_4", PORTS)
    _hdl.internal(mod, "xb")
    _hdl.inverter(mod, "m1_", a="A", y="xb", wn=STAGE1_NFET_W, wp=STAGE1_PFET_W,
                  l=L, fingers=STAGE1_FINGERS)
    _hdl.inverter(mod, "m2_", a="xb", y="X", wn=STAGE2_NFET_W, wp=STAGE2_PFET_W,
                  l=L, fingers=STAGE2_FINGERS)
    return mod
