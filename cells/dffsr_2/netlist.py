"""pollen_sc__dffsr_2 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set and reset, Q and Q_N, drive x2.

The topology, port order, internal nets and core device sizes are those of dffsr_1 (see the
docstring of cells/dffsr_1/netlist.py, which builds both); only the output inverter(s) differ:
OUT_FINGERS = 2 parallel fingers of W = OUT_NFET_W (nfet) / OUT_PFET_W (pfet), L = L each.
"""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "_pollen_dffsr_1_netlist", Path(__file__).resolve().parent.parent / "dffsr_1" / "netlist.py")
_x1 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_x1)

# Device sizes, micrometres.
W = _x1.W                 # every core device, n and p (0.42)
OUT_NFET_W = 0.42         # output inverter(s), per finger (as dffsr_1: every device 0.42 in the routed layout)
OUT_PFET_W = 0.42
OUT_FINGERS = 2
L = 0.15

PORTS = _x1.PORTS


def module():
    return _x1.build("dffsr_2", OUT_FINGERS, w=W, out_wn=OUT_NFET_W, out_wp=OUT_PFET_W, l=L)
