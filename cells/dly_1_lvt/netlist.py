"""pollen_sc__dly_1_lvt -- LVS schematic (Hdl21): low-Vt clock delay element (the low-Vt adder's delay chain).

Ports: A X VGND VPWR VNB VPB     Internal nets: n1 n2 n3

dly_1 (the dual-Vt element) with every device low-Vt (nfet_01v8_lvt, pfet_01v8_lvt): the same four inverters,
the same sizes (cells/_hdl.py DELAY_SIZES) and the same stick generator (pollen_audit/flow/sweep_static.py).
cells/dly_1/netlist.py gives the target, the device roles and the sizing sweep of both styles. Here, extracted
(R+C), tt, P1 = 0.05 ns / 5 fF: rise 341 ps, fall 195 ps (dly_1: 553 / 395 ps); the low-Vt element's pfets are
low-Vt on the rising path too, dly_1's are pfet_01v8 (Magic's lvtn.9, see dly_1).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


STYLE = "lvt"
PORTS = ("A", "X", *_hdl.SUPPLY_PORTS)


def module():
    return _hdl.delay_element("dly_1_lvt", STYLE)
