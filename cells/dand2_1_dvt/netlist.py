"""pollen_sc__dand2_1_dvt -- LVS schematic (Hdl21): AND2 as standard dual-Vt domino (the paper's Fig. 2(b)), no sleep switch.

Naming: pollen_sc__d<function>_<drive> is the sleep-switch dual-Vt domino cell (the library's domino
style); the suffix _lvt marks the low-Vt comparison version and _dvt the standard dual-Vt comparison
version (same function, same common transistor sizes; only the three-way comparison of the paper's
Section IV uses them).

Function: X = A & B during evaluation (CLK = 1, SLEEP = 0); X = 0 during precharge (CLK = 0);
no sleep input (idle: CLK gated high).

Device roles (fixed by the library owner; SKY130 has no high-Vt nfet):
  precharge  mpre   pfet_01v8_hvt  CLK, VPWR -> dyn
  keeper     mkeep  pfet_01v8_hvt  X,   VPWR -> dyn
  foot       mfoot  nfet_01v8_lvt  CLK, f -> VGND
  evaluation meval* nfet_01v8_lvt  inputs, dyn -> f
  out nfet   moutn  nfet_01v8      dyn, X -> VGND
  out pfet   moutp  pfet_01v8      dyn, X -> VPWR
Sizing (issue 15): cells/_hdl.py DOMINO_SIZING["and2"], the same as dand2_1 for every common device
  (the paper's rule: a fair three-way comparison); the sweep that chose them is in cells/dand2_1/netlist.py.

Foot: yes. The stack has a clocked nfet_01v8_lvt foot (mfoot) between the evaluation network and
VGND, as the paper's gates have: the inputs of a first-stage gate come from static logic or flops and
may be high during precharge; without a foot they would fight the precharge pfet. The foot is on the
evaluation path, so it is low-Vt.

Ports: A B CLK X VGND VPWR VNB VPB    Internal nets: dyn, f, n*_*
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

# Pull-down branches between dyn and the foot node, each from dyn down (matches the stick's stack order).
BRANCHES = [['A', 'B']]
STYLE = "dvt"


def module():
    return _hdl.domino("dand2_1_dvt", BRANCHES, STYLE)
