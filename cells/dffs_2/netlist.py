"""pollen_sc__dffs_2 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set, drive x2.

The topology, port order, internal nets and core device sizes are those of dffs_1 (see the docstring of
cells/dffs_1/netlist.py, which builds both); the output inverter has two fingers of dffs_1's, sharing the
slave inverter's strip (sb [s] VGND/VPWR [sb] Q [sb] VGND/VPWR).

Sizing: two fingers, so that Q drives twice dffs_1's load with the same pull-up and pull-down per unit
load (the core's sweep is quoted in cells/dffs_1/netlist.py). The slave inverter INV_s now drives both
fingers; pre-layout (`.venv-hdl21/bin/python cells/_flopsweep.py dffs_2 --load-scale 2`: P1 0.05 ns /
10 fF, P2 0.2 ns / 40 fF; ns, CLK->Q rise / fall):

  INV_s as dffs_1 (0.84/1.2), twice the load   P1 0.218 / 0.182, s+cq 0.438   P2 0.347 / 0.272, s+cq 0.638
  INV_s n 1.68                                 P1 0.200 / 0.205, s+cq 0.425   P2 0.330 / 0.300, s+cq 0.619
  INV_s p 2.4                                  P1 0.242 / 0.161, s+cq 0.468   P2 0.373 / 0.250, s+cq 0.665
  INV_s n 1.68 / p 2.4 (two fingers)           P1 0.221 / 0.181, s+cq 0.446   P2 0.352 / 0.272, s+cq 0.642
  dffs_1 at the P1/P2 load                     P1 0.202 / 0.161, s+cq 0.425   P2 0.331 / 0.249, s+cq 0.624

A second INV_s finger only moves the delay from one edge to the other (it loads s, which TG2 drives), so
INV_s keeps one finger. Extracted (`pollen-audit characterize`, tt, from the Liberty tables): at twice
dffs_1's load dffs_2 is 7 % / 12 % slower than dffs_1 at P1 (0.260 / 0.204 against 0.243 / 0.182 ns)
and 5 % / 9 % at P2 (0.396 / 0.300 against 0.377 / 0.274 ns); at the same load it is as fast or faster.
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
