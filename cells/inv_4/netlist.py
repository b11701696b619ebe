"""pollen_sc__inv_4 -- LVS schematic (Hdl21).

Ports: A Y VGND VPWR VNB VPB

Topology: FINGERS (4) parallel inverter fingers A -> Y, i.e. 4 separate
devices of each type (not one wide device):
  MN0..MN3: nfet_01v8  d=Y g=A s=VGND b=VNB  W=NFET_W L=L (each)
  MP0..MP3: pfet_01v8  d=Y g=A s=VPWR b=VPB  W=PFET_W L=L (each)
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres (per finger).
NFET_W = 0.65
PFET_W = 1.00
L = 0.15
FINGERS = 4

PORTS = ("A", "Y", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("inv_4", PORTS)
    _hdl.inverter(mod, "m", a="A", y="Y", wn=NFET_W, wp=PFET_W, l=L, fingers=FINGERS)
    return mod
