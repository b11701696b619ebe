"""pollen_sc__decap_4 -- LVS schematic (Hdl21).

Ports: VGND VPWR VNB VPB

Topology (MOS decoupling capacitors, gate oxide between the rails):
  MN0: nfet_01v8  g=VPWR d=VGND s=VGND b=VNB  W=NFET_W L=NFET_L
  MP0: pfet_01v8  g=VGND d=VPWR s=VPWR b=VPB  W=PFET_W L=PFET_L
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres. The layout may change L; keep these in sync.
NFET_W = 0.65
NFET_L = 0.60
PFET_W = 0.88
PFET_L = 0.60

PORTS = _hdl.SUPPLY_PORTS


def module():
    mod = _hdl.new_cell("decap_4", PORTS)
    _hdl.nfet(mod, "mn0", w=NFET_W, l=NFET_L, d="VGND", g="VPWR", s="VGND")
    _hdl.pfet(mod, "mp0", w=PFET_W, l=PFET_L, d="VPWR", g="VGND", s="VPWR")
    return mod
