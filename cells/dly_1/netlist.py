"""pollen_sc__dly_1 -- LVS schematic (Hdl21): dual-Vt clock delay element (the sleep-switch and the standard dual-Vt adders' delay chain).

Ports: A X VGND VPWR VNB VPB     Internal nets: n1 n2 n3

Function: X = A, delayed. Four inverters A -> n1 -> n2 -> n3 -> X (cells/_hdl.py delay_element; dly_1_lvt is the
same generator in the other style, with the same sizes, and the same stick generator draws both).

Target (block/adder/README.md's clock plan): the S gates' clock CLK_S is CLK_PG through a chain of these; it
must rise after the latest carry and its inverter have settled, about 0.8 ns after CLK_PG at tt before wires
(t(CLK_PG->P/G) + 3 t(AO21) + t(inv)). The dual-Vt element (used by two of the three adders) delays the
rising (evaluate) edge by about 0.5 ns at tt (P1 = 0.05 ns / 5 fF), so a chain of two covers the 0.8 ns with
room for wires and fan-out. The falling (precharge) edge is faster than the rising one in both styles, which
shortens the S gates' window for a false evaluation after the capture edge (the README's hazard).

Device roles (the paper's rule, Section II: every transistor that can be turned on during evaluation is
low-Vt, those active during precharge high-Vt; its adders use dual-Vt delay elements, Section IV-A):
  stage  evaluate edge (A rises)                  precharge edge (A falls)
  1      mn1 nfet_01v8_lvt                         mp1 pfet_01v8_hvt (dly_1) / pfet_01v8_lvt (dly_1_lvt)
  2      mp2 pfet_01v8 (dly_1) / _lvt, long        mn2 nfet_01v8     (dly_1) / nfet_01v8_lvt (dly_1_lvt)
  3      mn3 nfet_01v8_lvt, long                   mp3 pfet_01v8_hvt (dly_1) / pfet_01v8_lvt (dly_1_lvt)
  4      mp4 pfet_01v8 (dly_1) / _lvt              mn4 nfet_01v8     (dly_1) / nfet_01v8_lvt (dly_1_lvt)
SKY130 has no high-Vt nfet: nfet_01v8 is the higher-Vt nfet, as in the domino cells' output inverter. The
dual-Vt element's evaluate-edge pfets are pfet_01v8, the library's dual-Vt "fast" pfet (the domino cells'
output pfet), not pfet_01v8_lvt: Magic's lvtn.9 keeps LVTN 0.74 um from HVTP, and the hvt and lvt pfets
alternate along the row (a first draft with lvt pfets failed it; room for the spacing would cost about two
sites). So dly_1's rising edge is slower than dly_1_lvt's at the same sizes. With the clock gated high (A = 1:
n1 = n3 = 0, n2 = X = 1) the off devices are exactly the precharge-edge ones, high-Vt in dly_1, so the dual-Vt
element needs no sleep switch. Every pfet is at least 0.35 long (pfet_01v8_lvt's shortest), so both styles
have the same sizes.

Sizes (W / L um), both styles (cells/_hdl.py DELAY_SIZES):
  stage 1  n 0.42 / 0.15          p 0.83 / 0.35
  stage 2  n 0.83 / 0.15          p 0.42 / 0.45 (long)
  stage 3  n 0.42 / 0.45 (long)   p 0.83 / 0.35
  stage 4  n 0.65 / 0.15          p 1.00 / 0.35
Sizing (issue 16): by simulation of the extracted stick (R+C), tt_025C_1v80, at P1 = 0.05 ns / 5 fF and
P2 = 0.2 ns / 20 fF, A->X rise / fall; ll the long gates, wpre the precharge-edge devices of stages 1-3:
  .venv/bin/python -m pollen_audit.flow.sweep_static dly_1        (and dly_1_lvt; the rows below)
  sky130_fd_sc_hd__dlygate4sd3_1: P1 554.5 / 566.0 ps, P2 697.9 / 710.6 ps, cap 1.64 fF, area 10.01 um2
  sky130_fd_sc_hd__clkdlybuf4s50_1: P1 485.0 / 434.9 ps, P2 634.7 / 592.4 ps, cap 2.17 fF, area 10.01 um2
  | cell | ll | wpre | sites | P1 rise / fall ps | P2 rise / fall ps | cap fF |
  |---|---|---|---|---|---|---|
  | dly_1 | 0.35 | 0.83 | 10 | 469.2 / 379.6 | 717.4 / 528.5 | 2.90 |
  | dly_1 | 0.45 | 0.83 | 10 | 552.8 / 394.5 | 802.4 / 541.8 | 2.90 |
  | dly_1 | 0.55 | 0.83 | 11 | 642.6 / 410.1 | 893.2 / 558.0 | 2.90 |
  | dly_1 | 0.65 | 0.83 | 11 | 741.7 / 424.2 | 994.7 / 575.8 | 2.89 |
  | dly_1 | 0.45 | 0.65 | 10 | 516.8 / 441.4 | 765.0 / 590.9 | 2.60 |
  | dly_1_lvt | 0.35 | 0.83 | 10 | 289.9 / 188.5 | 420.8 / 276.6 | 3.22 |
  | dly_1_lvt | 0.45 | 0.83 | 10 | 340.9 / 195.3 | 474.2 / 285.0 | 3.22 |
  | dly_1_lvt | 0.55 | 0.83 | 11 | 396.3 / 202.8 | 533.4 / 293.7 | 3.21 |
  | dly_1_lvt | 0.45 | 0.65 | 10 | 316.6 / 217.6 | 446.1 / 311.2 | 2.85 |
  Earlier drafts (same generator, before the two DRC fixes below): with pfet_01v8_lvt in dly_1's evaluate
  pfets, ll 0.85 / wpre 0.65: 518.5 / 548.2 ps, and wpre 0.42: 472.8 / 677.3 ps -- with narrow precharge-edge
  devices the high-Vt falling edge was the slower one; wpre 0.83 is the widest n strip the band leaves below
  the poly contacts (licon.14).
Chosen: ll 0.45, wpre 0.83: dly_1 rises in 553 ps and falls in 395 ps at P1 (the 0.5 ns target within 11 %,
fall faster than rise), 10 sites; ll 0.55 would cost an eleventh. DRC fixes in the generator: lvtn.9 (above)
and hvtp.4 (stage 2's pfet_01v8 gate 0.36 um from stage 3's HVTP: stage 3 sits 0.25 um further right).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


STYLE = "dvt"
PORTS = ("A", "X", *_hdl.SUPPLY_PORTS)


def module():
    return _hdl.delay_element("dly_1", STYLE)   # sizes: _hdl.DELAY_SIZES (common to both styles)
