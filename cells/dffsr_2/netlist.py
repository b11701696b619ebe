"""pollen_sc__dffsr_2 -- LVS schematic (Hdl21): positive-edge D flip-flop, async active-low set and reset,
outputs Q and Q_N, drive x2.

The topology, port order, internal nets and core device sizes are those of dffsr_1 (see the docstring of
cells/dffsr_1/netlist.py, which builds both); INV_Q has two fingers of dffsr_1's, sharing B4 with INV_QN
(VGND [sb] Q [sb] VGND [Q] Q_N).

Sizing: two INV_Q fingers, so that Q drives twice dffsr_1's load with the same pull-up and pull-down per
unit load. INV_QN keeps dffsr_1's single finger: Q_N drives as dffsr_1's, and a second INV_QN finger needs
one more contact and gate column, which makes the cell 28 sites (hs dfbbp_1, the nearest kit cell, is 27;
there is no dfbbp_2), and at 28 sites with both doubled no routing was found in 92 seeds of cellroute.
Pre-layout (`.venv-hdl21/bin/python cells/_flopsweep.py dffsr_2 --load-scale 2`: P1 0.05 ns / 10 fF, P2
0.2 ns / 40 fF on Q and on Q_N; ns, CLK->Q rise / fall):

  B3, B4 0.65/1.0, twice the load        P1 0.269 / 0.196, s+cq 0.488   P2 0.417 / 0.296, s+cq 0.707
  this cell (0.84/1.2), twice the load   P1 0.258 / 0.192, s+cq 0.478   P2 0.390 / 0.281, s+cq 0.681
  dffsr_1 at the P1/P2 load              P1 0.244 / 0.175, s+cq 0.465   P2 0.374 / 0.261, s+cq 0.666

Extracted (`pollen-audit characterize`, tt, from the Liberty tables): at twice dffsr_1's load dffsr_2 is
4 % / 8 % slower than dffsr_1 at P1 (0.305 / 0.230 against 0.294 / 0.213 ns) and 3 % / 7 % at P2 (0.444 /
0.325 against 0.429 / 0.304 ns): the slave NAND, dffsr_1's, drives two INV_Q fingers.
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
