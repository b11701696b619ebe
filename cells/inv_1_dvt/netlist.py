"""pollen_sc__inv_1_dvt -- LVS schematic (Hdl21): dual-Vt static inverter on a domino output (the dual-Vt and
sleep-switch adders' P / C inverters u_pn<i>, u_cn<i>).

Ports: A Y VGND VPWR VNB VPB

Topology (inv_1's: one n finger, two p fingers sharing their drain, 3 sites):
  MN0:     nfet_01v8_lvt  d=Y g=A s=VGND b=VNB  W=0.75 L=0.15
  MP0..1:  pfet_01v8_hvt  d=Y g=A s=VPWR b=VPB  W=1.00 L=0.15 (each)

Role (issue 16): the input is a domino output. Its rising edge (evaluation) is the critical one and switches the
nfet on (Y falls): low-Vt. Its falling edge (precharge) switches the pfet on: off the critical path, high-Vt
(the paper's rule, Section II: high-Vt on the non-critical transition). In sleep every domino output is high,
so the off device is the pfet with the full supply across it: high-Vt, the inverter's standby leakage is that
of a pfet_01v8_hvt instead of inv_1's pfet_01v8 (the adders' standby leakage was set by these 14 inverters,
reports/adder_sim.md).

Sizes: inv_1's own (read from cells/inv_1/netlist.py, where its sweep against hs's inv_1 is), so that the three
adders keep common sizes; pfet_01v8_hvt and nfet_01v8_lvt both allow L 0.15. Layout (cells/inv_1_dvt/*.stick,
pollen_audit/flow/sizing.py inv_1_dvt): inv_1's columns, the lvt and hvt strips kept 0.37 um from the row edges
(cells/STICK.md); the nfet's LVTN and the pfets' HVTP gates are 0.84 um apart (Magic's lvtn.9: 0.74).

Figures (`pollen-audit characterize --cells inv_1_dvt inv_1_lvt inv_1`, R+C extraction, tt_025C_1v80; delay at
P1 = 0.05 ns / 5 fF and P2 = 0.2 ns / 20 fF from the NLDM tables, as targets reads them):
  | cell | P1 rise / fall ps | P2 rise / fall ps | A cap fF | leakage A high (sleep) / A low nW | sites |
  |---|---|---|---|---|---|
  | inv_1     | 46.4 / 46.2 | 145.3 / 142.2 | 4.07 | 1.009 / 0.00027  | 3 |
  | inv_1_dvt | 57.7 / 39.2 | 185.5 / 116.6 | 3.82 | 0.0054 / 0.0036  | 3 |
  | inv_1_lvt | 48.3 / 44.5 | 139.0 / 126.0 | 6.32 | 10.82 / 0.0036   | 4 |
The evaluate edge (A rises, Y falls) is 0.85x inv_1's at P1 and 0.82x at P2; the precharge edge (Y rises, on the
high-Vt pfets) 1.24x / 1.28x, off the critical path. With A high (the sleep state) the cell leaks 186x less than
inv_1 (5.4 pW against 1.0 nW); with A low its low-Vt nfet leaks 13x more than inv_1's (3.6 against 0.27 pW), a
state the sleeping adder does not hold. At ss_100C_1v60: A high 0.0032 nW against inv_1's 5.64 nW.
In the pre-route sleep adder, slept, 25 C (`pollen-audit adder-sim --styles dvt sleep --temps 25
--function-corners tt --no-noise --check-period`): the 14 P / C inverters leak 0.0925 nA (7.9 nA with inv_1,
reports/adder_sim.md), the paper's adder (domino gates, delay elements and these inverters) 0.478 nA (8.28), and
the dual-Vt / sleep ratio of the paper's adder is 8.9-25x (0.99-1.7x with inv_1); the domino gates and delay
elements (0.386 nA) now set it. Both adders still add right (tt, 24 and 40 vectors), delay V5 640 ps (sleep).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

INV_1 = _hdl.sibling("inv_1")
NFET_W, PFET_W, L, PFINGERS = INV_1.NFET_W, INV_1.PFET_W, INV_1.L, INV_1.PFINGERS

PORTS = ("A", "Y", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("inv_1_dvt", PORTS)
    _hdl.inverter(mod, "m", a="A", y="Y", wn=NFET_W, wp=PFET_W, l=L, pfingers=PFINGERS,
                  nkind=_hdl.NFET_LVT, pkind=_hdl.PFET_HVT)
    return mod
