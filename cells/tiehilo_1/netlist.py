"""pollen_sc__tiehilo_1 -- LVS schematic (Hdl21).

Ports: HI LO VGND VPWR VNB VPB

Topology (cross-coupled tie cell):
  MP0: pfet_01v8  d=HI g=LO s=VPWR b=VPB  W=PFET_W L=L   (pulls HI up while LO is low)
  MN0: nfet_01v8  d=LO g=HI s=VGND b=VNB  W=NFET_W L=L   (pulls LO down while HI is high)
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres.
NFET_W = 0.42
PFET_W = 0.42
L = 0.15

PORTS = ("HI", "LO", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("tiehilo_1", PORTS)
    _hdl.pfet(mod, "mp0", w=PFET_W, l=L, d="HI", g="LO", s="VPWR")
    _hdl.nfet(mod, "mn0", w=NFET_W, l=L, d="LO", g="HI", s="VGND")
    return mod
