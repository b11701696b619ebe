"""pollen_sc__inv_1 -- LVS schematic (Hdl21).

Ports: A Y VGND VPWR VNB VPB

Topology (one inverter, the p side folded in two fingers sharing their drain, 3 sites):
  MN0:     nfet_01v8  d=Y g=A s=VGND b=VNB  W=NFET_W L=L
  MP0..1:  pfet_01v8  d=Y g=A s=VPWR b=VPB  W=PFET_W L=L (each, PFINGERS)

Sizing (issue 15): by simulation of the extracted stick (R+C) at P1 = 0.05 ns / 5 fF and P2 = 0.2 ns / 20 fF,
tt_025C_1v80, against sky130_fd_sc_hs__inv_1's Liberty ("delay" = the worse of rise and fall, "cap" = input
charge over the swing; both over hs's):
  .venv/bin/python -m pollen_audit.flow.sizing inv_1
  hs inv_1: P1 48.1 ps, P2 169.6 ps, cap 2.95 fF, area 4.80 um2
  | wn | wp | P1 rise/fall ps | P1 delay | P2 rise/fall ps | P2 delay | cap fF | cap |
  |---|---|---|---|---|---|---|---|
  | 0.65 | 0.9 | 48.6 / 49.5 | 1.03x | 158.1 / 158.2 | 0.93x | 4.14 | 1.40x |
  | 0.65 | 1 | 46.2 / 50.1 | 1.04x | 149.7 / 158.8 | 0.94x | 4.34 | 1.47x |
  | 0.65 | 1.1 | 44.5 / 50.6 | 1.05x | 142.9 / 159.3 | 0.94x | 4.53 | 1.53x |
  | 0.65 | 1.27 | 42.2 / 51.5 | 1.07x | 133.6 / 160.3 | 0.95x | 4.86 | 1.65x |
  | 0.75 | 0.9 | 49.0 / 45.8 | 1.02x | 158.7 / 145.9 | 0.94x | 4.27 | 1.45x |
  | 0.75 | 1 | 46.6 / 46.3 | 0.97x | 150.3 / 146.5 | 0.89x | 4.47 | 1.52x |
  | 0.75 | 1.1 | 44.8 / 46.7 | 0.97x | 143.4 / 147.1 | 0.87x | 4.66 | 1.58x |
  | 0.75 | 1.27 | 42.5 / 47.6 | 0.99x | 134.0 / 148.1 | 0.87x | 4.99 | 1.69x |
  | 0.85 | 0.9 | 49.4 / 43.2 | 1.03x | 159.2 / 136.3 | 0.94x | 4.41 | 1.49x |
  | 0.85 | 1 | 46.9 / 43.7 | 0.98x | 150.8 / 136.8 | 0.89x | 4.61 | 1.56x |
  | 0.85 | 1.1 | 45.1 / 44.1 | 0.94x | 143.9 / 137.3 | 0.85x | 4.80 | 1.63x |
  | 0.85 | 1.27 | 42.8 / 44.8 | 0.93x | 134.5 / 138.2 | 0.81x | 5.13 | 1.74x |
Chosen: Wn 0.75, two p fingers of 1.00 -- the smallest input capacitance that meets 1.0x at P1 with some margin
(P1 is the binding point: at 5 fF the cell's own drain and wiring load dominate). One finger cannot: the
tallest p device that fits the template is 1.27 (schematic, no wiring: Wn 0.65 / Wp 1.30 gives P1 rise 49.9 ps,
1.04x, before any parasitic). Liberty (`pollen-audit characterize`, tt): P1 0.96x, P2 0.86x, area 1.00x, input
capacitance 4.48 fF = 1.52x hs (2.95 fF). The capacitance is the price: hs's own sizes (Wn 0.74 / Wp 1.12,
from its LEF gate area 0.279 um2 at L 0.15), simulated here without any wiring, give P1 54.4 ps and P2
188.3 ps, 1.13x and 1.11x its Liberty, so equal delay needs about 1.5x its gate width with today's models.
Before (Wn 0.65 / Wp 1.00, one finger): P1 1.38x, P2 1.27x, cap 0.97x.
"""
import sys
from pathlib import Path

_CELLS_DIR = str(Path(__file__).resolve().parent.parent)
if _CELLS_DIR not in sys.path:
    sys.path.insert(0, _CELLS_DIR)
import _hdl  # noqa: E402  (cells/_hdl.py)


# Device sizes, micrometres.
NFET_W = 0.75
PFET_W = 1.00
L = 0.15
PFINGERS = 2

PORTS = ("A", "Y", *_hdl.SUPPLY_PORTS)


def module():
    mod = _hdl.new_cell("inv_1", PORTS)
    _hdl.inverter(mod, "m", a="A", y="Y", wn=NFET_W, wp=PFET_W, l=L, pfingers=PFINGERS)
    return mod
