"""pollen_sc__inv_4 -- LVS schematic (Hdl21).

Ports: A Y VGND VPWR VNB VPB

Topology: FINGERS (4) parallel inverter fingers A -> Y sharing diffusion (S G D G S G D G S, 5 sites), i.e.
4 separate devices of each type (not one wide device):
  MN0..MN3: nfet_01v8  d=Y g=A s=VGND b=VNB  W=NFET_W L=L (each)
  MP0..MP3: pfet_01v8  d=Y g=A s=VPWR b=VPB  W=PFET_W L=L (each)

Sizing (issue 15): by simulation of the extracted stick (R+C) at P1 = 0.05 ns / 5 fF and P2 = 0.2 ns / 20 fF,
tt_025C_1v80, against sky130_fd_sc_hs__inv_4's Liberty ("delay" = the worse of rise and fall, "cap" = input
charge over the swing; both over hs's):
  .venv/bin/python -m pollen_audit.flow.sizing inv_4
  hs inv_4: P1 34.3 ps, P2 103.9 ps, cap 10.82 fF, area 7.99 um2
  | wn | wp | P1 rise/fall ps | P1 delay | P2 rise/fall ps | P2 delay | cap fF | cap |
  |---|---|---|---|---|---|---|---|
  | 0.5 | 1.12 | 38.6 / 36.0 | 1.12x | 107.1 / 96.8 | 1.03x | 10.07 | 0.93x |
  | 0.5 | 1.2 | 37.8 / 36.4 | 1.10x | 103.8 / 97.3 | 1.00x | 10.38 | 0.96x |
  | 0.5 | 1.27 | 36.9 / 36.9 | 1.08x | 100.7 / 97.9 | 0.97x | 10.66 | 0.99x |
  | 0.55 | 1.12 | 39.0 / 35.0 | 1.14x | 107.7 / 93.5 | 1.04x | 10.36 | 0.96x |
  | 0.55 | 1.2 | 38.2 / 35.3 | 1.11x | 104.4 / 94.0 | 1.00x | 10.66 | 0.99x |
  | 0.55 | 1.27 | 37.3 / 35.8 | 1.09x | 101.2 / 94.5 | 0.97x | 10.95 | 1.01x |
  | 0.6 | 1.12 | 39.6 / 32.8 | 1.15x | 108.6 / 86.9 | 1.05x | 10.67 | 0.99x |
  | 0.6 | 1.2 | 38.7 / 33.1 | 1.13x | 105.3 / 87.3 | 1.01x | 10.97 | 1.01x |
  | 0.6 | 1.27 | 37.8 / 33.5 | 1.10x | 102.1 / 87.8 | 0.98x | 11.25 | 1.04x |
  | 0.65 | 1.12 | 39.9 / 31.6 | 1.16x | 109.3 / 82.6 | 1.05x | 10.96 | 1.01x |
  | 0.65 | 1.2 | 39.0 / 31.9 | 1.14x | 105.9 / 83.1 | 1.02x | 11.27 | 1.04x |
  | 0.65 | 1.27 | 38.1 / 32.3 | 1.11x | 102.7 / 83.7 | 0.99x | 11.55 | 1.07x |
Chosen: Wn 0.50 / Wp 1.27 (the widest p the template allows: p diffusion 1.76-3.03 under the gate bar's
contact), where rise and fall are equal at P1. Liberty (tt): P1 1.07x, P2 0.93x, area 1.00x (5 sites, was 6),
input capacitance 10.70 fF = 0.99x hs. P1 stays above 1.0x at this area: hs's own sizes (4 x 0.74 / 1.12,
from its LEF gate area 1.116 um2) simulated without any wiring already give P1 rise 34.5 ps = 1.01x its
Liberty, and ours has 13 % more p width than that; what is left is the extraction's R and C (this cell at
0.55 / 1.27: every R shorted -4.6 ps, every C removed -3.8 ps at P1; the largest parts the one poly contact
and the gate bar, 152 + 3 x 77 Ohm, -2.0 ps, and the p contacts, 585 Ohm a cut, -1.9 ps). A fifth finger does
not fit 5 sites. Before (4 x 0.65 / 1.00, 6 sites): P1 1.23x, P2 1.08x, area 1.20x, cap 0.98x.
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres (per finger).
NFET_W = 0.50
PFET_W = 1.27
L = 0.15
FINGERS = 4

PORTS = ("A", "Y", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("inv_4", PORTS)
    _hdl.inverter(mod, "m", a="A", y="Y", wn=NFET_W, wp=PFET_W, l=L, fingers=FINGERS)
    return mod
