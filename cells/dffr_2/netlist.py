"""pollen_sc__dffr_2 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low reset, drive x2.

The topology, port order, internal nets and core device sizes are those of dffr_1 (see the docstring of
cells/dffr_1/netlist.py, which builds both); the output inverter has two fingers of dffr_1's (n 0.65 /
p 1.0 each), sharing one VGND/VPWR contact column between them (Q [sb] VGND/VPWR [sb] Q), and the slave
NAND that drives them is wider (n 0.84 / p 1.2, its own strip B3).

Sizing: two fingers, so that Q drives twice dffr_1's load with the same pull-up and pull-down per unit
load. Pre-layout (`.venv-hdl21/bin/python cells/_flopsweep.py dffr_2 --load-scale 2`: P1 0.05 ns / 10 fF,
P2 0.2 ns / 40 fF; ns, CLK->Q rise / fall):

  NAND_s as dffr_1 (0.65/1.0), twice the load   P1 0.286 / 0.190, s+cq 0.489   P2 0.436 / 0.295, s+cq 0.720
  NAND_s 0.84/1.2 (this cell), twice the load   P1 0.272 / 0.184, s+cq 0.477   P2 0.421 / 0.289, s+cq 0.705
  dffr_1 at the P1/P2 load                      P1 0.264 / 0.171, s+cq 0.469   P2 0.413 / 0.273, s+cq 0.698

NAND_s drives two INV_Q fingers here; widening it takes the x2 penalty from 6-11 % to 2-8 %.
"""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "_pollen_dffr_1_netlist", Path(__file__).resolve().parent.parent / "dffr_1" / "netlist.py")
_x1 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_x1)

SIZES = dict(_x1.SIZES, q_fingers=2, b3n=0.84, b3p=1.2, qn=_x1.SIZES["b3n"], qp=_x1.SIZES["b3p"])
OUT_FINGERS = SIZES["q_fingers"]
L = _x1.L
PORTS = _x1.PORTS
NETS = _x1.NETS


def build(key: str, sizes: dict | None = None, l: float = L):
    return _x1.build(key, dict(SIZES, **(sizes or {})), l=l)


def module():
    return build("dffr_2")
