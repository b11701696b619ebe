"""pollen_sc__dand4_1 -- LVS schematic (Hdl21): AND4 as sleep-switch dual-Vt domino (the paper's Fig. 3).

Naming: pollen_sc__d<function>_<drive> is the sleep-switch dual-Vt domino cell (the library's domino
style); the suffix _lvt marks the low-Vt comparison version and _dvt the standard dual-Vt comparison
version (same function, same common transistor sizes; only the three-way comparison of the paper's
Section IV uses them).

Function: X = A & B & C & D during evaluation (CLK = 1, SLEEP = 0); X = 0 during precharge (CLK = 0);
X = 1 in sleep (CLK held 1, SLEEP = 1: the sleep switch discharges dyn).

Device roles (fixed by the library owner; SKY130 has no high-Vt nfet):
  precharge  mpre   pfet_01v8_hvt  CLK, VPWR -> dyn
  keeper     mkeep  pfet_01v8_hvt  X,   VPWR -> dyn
  foot       mfoot  nfet_01v8_lvt  CLK, f -> VGND (clocked foot, see below)
  evaluation meval* nfet_01v8_lvt  inputs, dyn -> f
  sleep      msleep nfet_01v8      SLEEP, dyn -> VGND
  out nfet   moutn  nfet_01v8      dyn, X -> VGND
  out pfet   moutp  pfet_01v8      dyn, X -> VPWR
Sizing (issue 15; um, L 0.15 unless given): cells/_hdl.py DOMINO_SIZING["and4"], shared by dand4_1,
  dand4_1_lvt and dand4_1_dvt.
  evaluation + foot nfet_01v8_lvt 0.82 (one finger each); precharge 0.42; keeper 0.42 (keeper/evaluation
  width ratio 0.51); sleep switch nfet_01v8 0.42, L 0.40; output nfet 0.42, output pfet 1.15 (the _lvt
  version: every pfet L 0.35, the kit's minimum for pfet_01v8_lvt).
Sweep: python -m pollen_audit.flow.domino_sweep dand4_1 --base k=v ... --set k=v1,v2 ... (the method,
  the sizes of issue 6 and the limits every domino cell shares: cells/_hdl.py, above DOMINO_SIZING).
  Figures P1 / P2 ps, NI V:
  issue-6 sizes                                  281.6 / 481.0   NI 1.091
  keeper 0.42 L 0.15, precharge 0.42, sleep L 0.40, output pfet 1.20, evaluation
    0.58 / 0.65 / 0.74 / 0.82 / 0.90:  P1 210.8 / 191.7 / 175.2 / 164.8 / 157.0, P2 348.0 / 319.4 / 294.9 /
    279.5 / 268.1, NI 1.084 / 1.068 / 1.052 / 1.038 / 1.026  (0.82 chosen: the template's limit)
  keeper 0.60 instead of 0.42 (evaluation 0.90): 174.0 / 299.4, NI 1.110; keeper L 0.25: 153.1 / 256.8, NI 0.996
  sleep L 0.15 / 0.30 / 0.40 (evaluation 0.90): NI 0.980 / 0.994 / 1.026, sleep entry 199 / 224 / 251 ps
  precharge 0.42 / 0.60: 157.0 / 158.4 P1; output pfet 1.00 / 1.20: 163.7 / 157.0 P1
  same sizes, dual-Vt / low-Vt styles: 160.5 / 274.5 NI 1.221; 184.0 / 312.2 NI 1.275
  The noise-immunity floor is 0.9x the issue-6 cell's (reports/margins.md, 25 C): 0.980 V (issue 6: 1.089 V).
Measured on the R+C extraction (pollen-audit characterize --cells dand4_1 --corners tt_025C_1v80
  --lib-dir build/scratch_lib, ratios as pollen_audit/flow/targets.py): P1 180 ps (1.39x hs and4_1 130 ps), P2
  307 ps (1.35x, 227 ps); 9 sites (1.29x hs and4_1's 7; issue 6: 2.50x / 2.38x, 12 sites)

Foot: yes. The stack has a clocked nfet_01v8_lvt foot (mfoot) between the evaluation network and
VGND, as the paper's gates have: the inputs of a first-stage gate come from static logic or flops and
may be high during precharge; without a foot they would fight the precharge pfet. The foot is on the
evaluation path, so it is low-Vt.

Ports: A B C D CLK SLEEP X VGND VPWR VNB VPB    Internal nets: dyn, f, n*_*
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

# Pull-down branches between dyn and the foot node, each from dyn down (matches the stick's stack order).
BRANCHES = [['A', 'B', 'C', 'D']]
STYLE = "sleep"


def module():
    return _hdl.domino("dand4_1", BRANCHES, STYLE)
