"""pollen_sc__dffsr_2 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set and reset,
outputs Q and Q_N, drive x2.

The topology, port order, internal nets and core device sizes are those of dffsr_1 (see the docstring of
cells/dffsr_1/netlist.py, which builds both); INV_Q has two fingers of dffsr_1's, sharing B4 with INV_QN
(VGND [sb] Q [sb] VGND [Q] Q_N).

Sizing: two INV_Q fingers, so that Q drives twice dffsr_1's load with the same pull-up and pull-down per
unit load. INV_QN keeps dffsr_1's single finger: Q_N drives as dffsr_1's, and a second INV_QN finger needs
one more contact and gate column, which makes the cell 28 sites (hs dfbbp_1, the nearest kit cell, is 27;
there is no dfbbp_2), and at 28 sites with both doubled no routing was found in 92 seeds of cellroute.
"""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "_pollen_dffsr_1_netlist", Path(__file__).resolve().parent.parent / "dffsr_1" / "netlist.py")
_x1 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_x1)

SIZES = dict(_x1.SIZES, q_fingers=2, qn_fingers=1)
OUT_FINGERS = SIZES["q_fingers"]
L = _x1.L
PORTS = _x1.PORTS
NETS = _x1.NETS


def build(key: str, sizes: dict | None = None, l: float = L):
    return _x1.build(key, dict(SIZES, **(sizes or {})), l=l)


def module():
    return build("dffsr_2")
