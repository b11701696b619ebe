"""pollen_sc__fill_1 -- LVS schematic (Hdl21).

Ports: VGND VPWR VNB VPB

Topology: no devices (filler cell; rails and wells only).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


PORTS = _hdl.SUPPLY_PORTS


def module():
    return _hdl.new_cell("fill_1", PORTS)
