"""pollen_sc__dffs_2 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set, drive x2.

The topology, port order, internal nets and core device sizes are those of dffs_1 (see the docstring of
cells/dffs_1/netlist.py, which builds both); the output inverter has two fingers of dffs_1's, sharing the
slave inverter's strip (sb [s] VGND/VPWR [sb] Q [sb] VGND/VPWR).

Sizing: two fingers, so that Q drives twice dffs_1's load with the same pull-up and pull-down per unit
load (the sweep is quoted in cells/dffs_1/netlist.py).
"""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "_pollen_dffs_1_netlist", Path(__file__).resolve().parent.parent / "dffs_1" / "netlist.py")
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
    return build("dffs_2")
