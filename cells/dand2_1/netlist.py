"""pollen_sc__dand2_1 -- LVS schematic (Hdl21): AND2 as sleep-switch dual-Vt domino (the paper's Fig. 3).

Naming: pollen_sc__d<function>_<drive> is the sleep-switch dual-Vt domino cell (the library's domino
style); the suffix _lvt marks the low-Vt comparison version and _dvt the standard dual-Vt comparison
version (same function, same common transistor sizes; only the three-way comparison of the paper's
Section IV uses them).

Function: X = A & B during evaluation (CLK = 1, SLEEP = 0); X = 0 during precharge (CLK = 0);
X = 1 in sleep (CLK held 1, SLEEP = 1: the sleep switch discharges dyn).

Device roles (fixed by the library owner; SKY130 has no high-Vt nfet):
  precharge  mpre   pfet_01v8_hvt  CLK, VPWR -> dyn
  keeper     mkeep  pfet_01v8_hvt  X,   VPWR -> dyn
  foot       mfoot  nfet_01v8_lvt  CLK, f -> VGND (clocked foot, see below)
  evaluation meval* nfet_01v8_lvt  inputs, dyn -> f
  sleep      msleep nfet_01v8      SLEEP, dyn -> VGND
  out nfet   moutn  nfet_01v8      dyn, X -> VGND
  out pfet   moutp  pfet_01v8      dyn, X -> VPWR
Sizing (issue 15; um, L 0.15 unless given): cells/_hdl.py DOMINO_SIZING["and2"], shared by dand2_1 only.
  evaluation + foot nfet_01v8_lvt 0.82 (one finger each); precharge 0.42; keeper 0.42 (keeper/evaluation
  width ratio 0.51); sleep switch nfet_01v8 0.42, L 0.40; output nfet 0.42, output pfet 1.15.
Sweep: python -m pollen_audit.flow.domino_sweep dand2_1 --base k=v ... --set k=v1,v2 ... (the method,
  the sizes of issue 6 and the limits every domino cell shares: cells/_hdl.py, above DOMINO_SIZING).
  Figures P1 / P2 ps, NI V:
  issue-6 sizes                                  156.9 / 323.7   NI 1.029
  keeper 0.42 L 0.15, sleep L 0.40, precharge 0.42:
    evaluation 0.58, output pfet 1.00 / 1.15     137.2 / 281.4, 132.5 / 265.0   NI 0.999
    evaluation 0.82, output pfet 1.00 / 1.15     115.1 / 238.4, 110.4 / 222.2   NI 0.950, 0.948  <- chosen
  keeper L 0.25 (weaker): evaluation 0.82, pfet 1.15   109.2 / 214.4   NI 0.903 (below the floor)
  sleep L 0.15 / 0.50 / 1.00 (issue-6 sizes): NI 1.029 / 1.114 / 1.161, sleep entry 236 / 369 / >900 ps
  The noise-immunity floor is 0.9x the issue-6 cell's (reports/margins.md, 25 C): 0.923 V (issue 6: 1.026 V).
Measured on the R+C extraction (pollen-audit characterize --cells dand2_1 --corners tt_025C_1v80
  --lib-dir build/scratch_lib, ratios as pollen_audit/flow/targets.py): P1 122 ps (1.29x hs and2_1 94 ps), P2
  243 ps (1.26x, 193 ps); 7 sites (1.40x hs and2_1's 5; issue 6: 1.94x / 1.88x, 10 sites)

Foot: yes. The stack has a clocked nfet_01v8_lvt foot (mfoot) between the evaluation network and
VGND, as the paper's gates have: the inputs of a first-stage gate come from static logic or flops and
may be high during precharge; without a foot they would fight the precharge pfet. The foot is on the
evaluation path, so it is low-Vt.

Ports: A B CLK SLEEP X VGND VPWR VNB VPB    Internal nets: dyn, f, n*_*
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

# Pull-down branches between dyn and the foot node, each from dyn down (matches the stick's stack order).
BRANCHES = [['A', 'B']]
STYLE = "sleep"


def module():
    return _hdl.domino("dand2_1", BRANCHES, STYLE)
