"""pollen_sc__buf_4 -- LVS schematic (Hdl21).

Ports: A X VGND VPWR VNB VPB     Internal net: xb

Topology: two inverter stages.
  Stage 1 (A -> xb), STAGE1_FINGERS (1) finger:
    MN1_0: nfet_01v8  d=xb g=A s=VGND b=VNB  W=STAGE1_NFET_W L=L
    MP1_0: pfet_01v8  d=xb g=A s=VPWR b=VPB  W=STAGE1_PFET_W L=L
  Stage 2 (xb -> X), STAGE2_FINGERS (4) parallel fingers:
    MN2_0..3: nfet_01v8  d=X g=xb s=VGND b=VNB  W=STAGE2_NFET_W L=L (each)
    MP2_0..3: pfet_01v8  d=X g=xb s=VPWR b=VPB  W=STAGE2_PFET_W L=L (each)
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres (per finger).
STAGE1_NFET_W = 0.65
STAGE1_PFET_W = 1.00
STAGE1_FINGERS = 1
STAGE2_NFET_W = 0.65
STAGE2_PFET_W = 1.00
STAGE2_FINGERS = 4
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
