"""pollen_sc__tiehilo_1 -- LVS schematic (Hdl21).

Ports: HI LO VGND VPWR VNB VPB

Topology (tie cell, no gate on a rail, no second stable state):
  MN1: nfet_01v8  d=LO   g=A s=VGND b=VNB  W=NFET_W  (pulls LO down)
  MP1: pfet_01v8  d=A    g=A s=VPWR b=VPB  W=PFET_W  (diode: holds A high)
  MN2: nfet_01v8  d=B    g=B s=VGND b=VNB  W=NFET_W  (diode: holds B low)
  MP2: pfet_01v8  d=HI   g=B s=VPWR b=VPB  W=PFET_W  (pulls HI up)
A cross-coupled pair (HI driving the n gate, LO the p gate) was tried first and rejected: with loads to the
opposite rails it holds HI = 0 V, LO = 1.8 V (ngspice on the extracted cell).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres.
NFET_W = 0.65
PFET_W = 1.00
L = 0.15

PORTS = ("HI", "LO", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("tiehilo_1", PORTS)
    _hdl.internal(mod, "A")
    _hdl.internal(mod, "B")
    _hdl.nfet(mod, "mn1", w=NFET_W, l=L, d="LO", g="A", s="VGND")
    _hdl.pfet(mod, "mp1", w=PFET_W, l=L, d="A", g="A", s="VPWR")
    _hdl.nfet(mod, "mn2", w=NFET_W, l=L, d="B", g="B", s="VGND")
    _hdl.pfet(mod, "mp2", w=PFET_W, l=L, d="HI", g="B", s="VPWR")
    return mod
