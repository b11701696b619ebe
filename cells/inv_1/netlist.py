"""pollen_sc__inv_1 -- LVS schematic (Hdl21).

Ports: A Y VGND VPWR VNB VPB

Topology (one inverter):
  MN0: nfet_01v8  d=Y g=A s=VGND b=VNB  W=NFET_W L=L
  MP0: pfet_01v8  d=Y g=A s=VPWR b=VPB  W=PFET_W L=L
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

PORTS = ("A", "Y", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("inv_1", PORTS)
    _hdl.inverter(mod, "m", a="A", y="Y", wn=NFET_W, wp=PFET_W, l=L)
    return mod
