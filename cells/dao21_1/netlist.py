"""pollen_sc__dao21_1 -- LVS schematic (Hdl21): AO21 as sleep-switch dual-Vt domino (the paper's Fig. 3).

Naming: pollen_sc__d<function>_<drive> is the sleep-switch dual-Vt domino cell (the library's domino
style); the suffix _lvt marks the low-Vt comparison version and _dvt the standard dual-Vt comparison
version (same function, same common transistor sizes; only the three-way comparison of the paper's
Section IV uses them).

Function: X = (A1 & A2) | B1 during evaluation (CLK = 1, SLEEP = 0); X = 0 during precharge (CLK = 0);
X = 1 in sleep (CLK held 1, SLEEP = 1: the sleep switch discharges dyn).

Device roles (fixed by the library owner; SKY130 has no high-Vt nfet):
  precharge  mpre   pfet_01v8_hvt  CLK, VPWR -> dyn
  keeper     mkeep  pfet_01v8_hvt  X,   VPWR -> dyn
  foot       mfoot  nfet_01v8_lvt  CLK, f -> VGND (clocked foot, see below)
  evaluation meval* nfet_01v8_lvt  inputs, dyn -> f
  sleep      msleep nfet_01v8      SLEEP, dyn -> VGND
  out nfet   moutn  nfet_01v8      dyn, X -> VGND
  out pfet   moutp  pfet_01v8      dyn, X -> VPWR
Sizes: cells/_hdl.py DOMINO_SIZES (common to every domino cell and style).

Foot: yes. The stack has a clocked nfet_01v8_lvt foot (mfoot) between the evaluation network and
VGND, as the paper's gates have: the inputs of a first-stage gate come from static logic or flops and
may be high during precharge; without a foot they would fight the precharge pfet. The foot is on the
evaluation path, so it is low-Vt.

Ports: A1 A2 B1 CLK SLEEP X VGND VPWR VNB VPB    Internal nets: dyn, f, n*_*
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

# Pull-down branches between dyn and the foot node, each from dyn down (matches the stick's stack order).
BRANCHES = [['A1', 'A2'], ['B1']]
STYLE = "sleep"


def module():
    return _hdl.domino("dao21_1", BRANCHES, STYLE)
