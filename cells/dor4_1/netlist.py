"""pollen_sc__dor4_1 -- LVS schematic (Hdl21): OR4 as sleep-switch dual-Vt domino (the paper's Fig. 3).

Naming: pollen_sc__d<function>_<drive> is the sleep-switch dual-Vt domino cell (the library's domino
style); the suffix _lvt marks the low-Vt comparison version and _dvt the standard dual-Vt comparison
version (same function, same common transistor sizes; only the three-way comparison of the paper's
Section IV uses them).

Function: X = A | B | C | D during evaluation (CLK = 1, SLEEP = 0); X = 0 during precharge (CLK = 0);
X = 1 in sleep (CLK held 1, SLEEP = 1: the sleep switch discharges dyn).

Device roles (fixed by the library owner; SKY130 has no high-Vt nfet):
  precharge  mpre   pfet_01v8_hvt  CLK, VPWR -> dyn
  keeper     mkeep  pfet_01v8_hvt  X,   VPWR -> dyn
  foot       mfoot  nfet_01v8_lvt  CLK, f -> VGND (clocked foot, see below)
  evaluation meval* nfet_01v8_lvt  inputs, dyn -> f
  sleep      msleep nfet_01v8      SLEEP, dyn -> VGND
  out nfet   moutn  nfet_01v8      dyn, X -> VGND
  out pfet   moutp  pfet_01v8      dyn, X -> VPWR
Sizing (issue 15; um, L 0.15 unless given): cells/_hdl.py DOMINO_SIZING["or4"], shared by dor4_1 only.
  evaluation + foot nfet_01v8_lvt 0.82 (one finger each); precharge 0.6; keeper 0.6 (keeper/evaluation
  width ratio 0.73); sleep switch nfet_01v8 0.42, L 0.40; output nfet 0.42, output pfet 1.15.
Sweep: python -m pollen_audit.flow.domino_sweep dor4_1 --base k=v ... --set k=v1,v2 ... (the method,
  the sizes of issue 6 and the limits every domino cell shares: cells/_hdl.py, above DOMINO_SIZING).
  Figures P1 / P2 ps, NI V:
  issue-6 sizes                                  136.4 / 284.9   NI 0.838
  precharge 0.42, output pfet 1.15; keeper 0.42 / 0.50 / 0.60 x evaluation 0.65 / 0.82 (sleep L 0.40):
    keeper 0.42: 114.1 / 230.7 NI 0.773;  105.0 / 214.7 NI 0.743 (below the floor)
    keeper 0.50: 117.7 / 240.1 NI 0.794;  107.6 / 220.2 NI 0.762 (below the floor)
    keeper 0.60: 122.5 / 252.4 NI 0.820;  111.1 / 228.8 NI 0.785  <- chosen (evaluation 0.82; precharge 0.60 to
    share the keeper's diffusion height)
  sleep L 0.50 instead of 0.40: NI +0.001 to +0.005
  The noise-immunity floor is 0.9x the issue-6 cell's (reports/margins.md, 25 C): 0.773 V (issue 6: 0.859 V).
Measured on the R+C extraction (pollen-audit characterize --cells dor4_1 --corners tt_025C_1v80
  --lib-dir build/scratch_lib, ratios as pollen_audit/flow/targets.py): P1 144 ps (0.55x hs or4_1 259 ps), P2
  278 ps (0.75x, 371 ps); 10 sites (1.43x hs or4_1's 7; issue 6: 0.68x / 0.96x, 14 sites)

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
BRANCHES = [['A'], ['B'], ['C'], ['D']]
STYLE = "sleep"


def module():
    return _hdl.domino("dor4_1", BRANCHES, STYLE)
