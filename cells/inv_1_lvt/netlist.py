"""pollen_sc__inv_1_lvt -- LVS schematic (Hdl21): low-Vt static inverter on a domino output (the low-Vt adder's
P / C inverters u_pn<i>, u_cn<i>).

Ports: A Y VGND VPWR VNB VPB

Topology (inv_1's: one n finger, two p fingers sharing their drain; 4 sites):
  MN0:     nfet_01v8_lvt  d=Y g=A s=VGND b=VNB  W=0.75 L=0.15
  MP0..1:  pfet_01v8_lvt  d=Y g=A s=VPWR b=VPB  W=1.00 L=0.35 (each)

Role (issue 16): the low-Vt adder (the paper's Fig. 2(a) style) is all low-Vt, its inverters too; inv_1_dvt is
the dual-Vt version (low-Vt nfet for the evaluate edge, high-Vt pfet for the precharge edge).

Sizes: inv_1's widths (read from cells/inv_1/netlist.py), so that the three adders keep common sizes. One rule
forbids inv_1's pfet length: the kit's pfet_01v8_lvt models have no bin shorter than L 0.35 (as in the _lvt
domino cells and dly_1_lvt, cells/_hdl.py l_plvt), so the pfets are 0.35 long; the contacted pitch on that side
grows from 0.43 to 0.63 um (contact centre to gate centre 0.14 + L / 2) and the cell is four sites, not three.
The nfet keeps L 0.15. Layout (cells/inv_1_lvt/*.stick, pollen_audit/flow/sizing.py inv_1_lvt): the lvt strips
0.37 um from the row edges (cells/STICK.md), Y's drain column at x 0.92 with a li1 pad over the x = 0.72 track.

Figures (tt_025C_1v80, R+C; cells/inv_1_dvt/netlist.py has the table of the three inverters): P1 rise / fall
48.3 / 44.5 ps (inv_1 46.4 / 46.2), P2 139.0 / 126.0 ps (inv_1 145.3 / 142.2); A capacitance 6.32 fF (inv_1 4.07:
the 0.35 um pfet gates); leakage with A high 10.82 nW (10.7x inv_1's 1.009: the off pfet is low-Vt), A low
0.0036 nW. The longer pfets cost the low-Vt pfet's speed advantage at P1 (rise 1.04x inv_1's).
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)

INV_1 = _hdl.sibling("inv_1")
NFET_W, PFET_W, L, PFINGERS = INV_1.NFET_W, INV_1.PFET_W, INV_1.L, INV_1.PFINGERS
L_PLVT = _hdl.DOMINO_SIZES["l_plvt"]     # 0.35: pfet_01v8_lvt cannot be shorter

PORTS = ("A", "Y", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("inv_1_lvt", PORTS)
    _hdl.inverter(mod, "m", a="A", y="Y", wn=NFET_W, wp=PFET_W, l=L, pfingers=PFINGERS,
                  nkind=_hdl.NFET_LVT, pkind=_hdl.PFET_LVT, lp=L_PLVT)
    return mod
