"""pollen_sc__dffsr_2 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set and reset,
outputs Q and Q_N, drive x2.

The topology, port order, internal nets and core device sizes are those of dffsr_1 (see the docstring of
cells/dffsr_1/netlist.py, which builds both); INV_Q and INV_QN have two fingers of dffsr_1's each.
"""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "_pollen_dffsr_1_netlist", Path(__file__).resolve().parent.parent / "dffsr_1" / "netlist.py")
_x1 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_x1)

SIZES = dict(_x1.SIZES, q_fingers=2)
OUT_FINGERS = SIZES["q_fingers"]
L = _x1.L
PORTS = _x1.PORTS
NETS = _x1.NETS


def build(key: str, sizes: dict | None = None, l: float = L):
    return _x1.build(key, dict(SIZES, **(sizes or {})), l=l)


def module():
    return build("dffsr_2")
