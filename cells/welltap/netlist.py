"""pollen_sc__welltap -- LVS schematic (Hdl21).

Ports: VGND VPWR   (no signal pins, no separate body pins)

Topology: no devices. The cell only ties the wells/substrate to the
supplies (tap diffusion), which is not a device for LVS.
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


PORTS = ("VGND", "VPWR")


def module():
    return _hdl.new_cell("welltap", PORTS)
