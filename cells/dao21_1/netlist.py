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
Sizing (issue 15; um, L 0.15 unless given): cells/_hdl.py DOMINO_SIZING["ao21"], shared by dao21_1,
  dao21_1_lvt and dao21_1_dvt.
  evaluation + foot nfet_01v8_lvt 0.82 (one finger each); precharge 0.5; keeper 0.5 (keeper/evaluation
  width ratio 0.61); sleep switch nfet_01v8 0.42, L 0.40; output nfet 0.42, output pfet 1.15 (the _lvt
  version: every pfet L 0.35, the kit's minimum for pfet_01v8_lvt).
Sweep: python -m pollen_audit.flow.domino_sweep dao21_1 --base k=v ... --set k=v1,v2 ... (the method,
  the sizes of issue 6 and the limits every domino cell shares: cells/_hdl.py, above DOMINO_SIZING).
  Figures P1 / P2 ps, NI V:
  issue-6 sizes                                  164.6 / 329.8   NI 0.920
  precharge 0.42, output pfet 1.15; keeper 0.42 / 0.50 / 0.60 x evaluation 0.65 / 0.82 (sleep L 0.40):
    keeper 0.42: 130.7 / 255.1 NI 0.855;  117.1 / 228.9 NI 0.824 (below the floor)
    keeper 0.50: 136.5 / 269.1 NI 0.882;  121.0 / 239.4 NI 0.846  <- chosen (evaluation 0.82)
    keeper 0.60: 144.7 / 287.9 NI 0.915;  126.3 / 253.2 NI 0.876
  sleep L 0.50 instead of 0.40: NI +0.003 to +0.010 (the AO21 noise immunity is set by the stacks, not the
  sleep switch); keeper 0.42, dual-Vt / low-Vt styles: NI 0.845 / 0.869
  The noise-immunity floor is 0.9x the issue-6 cell's (reports/margins.md, 25 C): 0.834 V (issue 6: 0.927 V).
Measured on the R+C extraction (pollen-audit characterize --cells dao21_1 --corners tt_025C_1v80
  --lib-dir build/scratch_lib, ratios as pollen_audit/flow/targets.py): P1 146 ps (1.03x hs a21o_1 142 ps), P2
  273 ps (1.15x, 238 ps); 9 sites (1.29x hs a21o_1's 7; issue 6: 1.57x / 1.70x, 12 sites)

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
