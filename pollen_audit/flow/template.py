"""The pollen_sc cell template: the one definition every generator and check reads.

All lengths are in micrometres (um) unless a name says otherwise. Rule ids are the
kit's (SkyWater periodic table / ``$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc``);
TEMPLATE.md explains each choice. Nothing here is copied from a kit cell.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..sky130 import RULES, rule  # noqa: F401  (the generators read the kit's rule values through the template)

LIB = "pollen_sc"            # library prefix: cells are named pollen_sc__<func>_<drive>
GRID_UM = 0.005               # manufacturing grid (x.1b offgrid rules)

# ---------------------------------------------------------------- row and site
ROW_H = 3.33                  # 9 horizontal tracks of 0.37 um
SITE_W = 0.48
SITE_NAME = "pollen_site"

# ---------------------------------------------------------------- power rails (met1 over li1, mcon stitched)
RAIL_M1_W = 0.48              # met1 rail, centred on the row edge: 0.24 inside the cell
RAIL_LI_W = 0.17              # li1 rail under the met1 rail, centred on the row edge (li.1)
RAIL_MCON_PITCH = SITE_W      # one mcon per site on each rail ...
RAIL_MCON_X0 = SITE_W / 2     # ... at the site centre (ct.2: 0.48 - 0.17 = 0.31 >= 0.19)
RAILS = {"VGND": 0.0, "VPWR": ROW_H}   # rail centre y (um)

# ---------------------------------------------------------------- routing tracks (router's grid)
@dataclass(frozen=True)
class Tracks:
    layer: str
    direction: str            # HORIZONTAL | VERTICAL
    pitch: float
    offset: float


TRACKS = {
    "li1": Tracks("li1", "VERTICAL", SITE_W, SITE_W / 2),
    "met1": Tracks("met1", "HORIZONTAL", 0.37, 0.185),
    "met2": Tracks("met2", "VERTICAL", SITE_W, SITE_W / 2),
    "met3": Tracks("met3", "HORIZONTAL", 0.74, 0.37),
    "met4": Tracks("met4", "VERTICAL", 0.96, 0.48),
    "met5": Tracks("met5", "HORIZONTAL", 3.33, 1.665),
}
PIN_LAYER = "li1"             # signal pins are li1 shapes; VPWR/VGND pins are the met1 rails
# pins must lie inside the cell, clear of the li1 rails by li.3, and be reachable from
# at least two met1 tracks (y = 0.555 .. 2.775) on a vertical track x = 0.24 + 0.48 k.
PIN_Y_MIN = RAIL_LI_W / 2 + rule("li.3")
PIN_Y_MAX = ROW_H - PIN_Y_MIN

# ---------------------------------------------------------------- device rows inside a cell
EDGE_DIFF = rule("difftap.3") / 2   # every diff/tap keeps 0.135 from each cell edge, so any abutment meets difftap.3
NDIFF_Y0 = 0.30               # bottom of n-diffusion: li1 over its first licon clears the li1 rail by li.3
PDIFF_Y1 = ROW_H - NDIFF_Y0   # top of p-diffusion (mirror)
NWELL_Y0 = 1.55               # nwell lower edge inside every cell
NDIFF_Y1_MAX = NWELL_Y0 - rule("difftap.9")     # 1.21
PDIFF_Y0_MIN = NWELL_Y0 + rule("difftap.8")     # 1.73
NWELL_EXT = 0.19              # nwell drawn past left/right edges and above the row top: neighbours overlap;
                              # a lone 1-site cell still meets nwell.1 (0.48 + 2*0.19 = 0.86 >= 0.84)
# implant bands: n+ (or p+ under a p-tap) below NWELL_Y0, p+ (or n+ over an n-tap) above, each spanning
# the full cell width so that abutting cells' implants merge or meet edge to edge (nsdm.1/psdm.1).
IMPLANT_SPLIT_Y = NWELL_Y0

# ---------------------------------------------------------------- taps
TAP_SPACING_MAX = 2 * rule("LU.2") - 1.0   # tap cells every <= 29 um leave every diffusion within 15 um (LU.2/LU.3)
TAP_SPACING = 26.88                         # documented placement pitch (56 sites) used by the flow and abut check

# ---------------------------------------------------------------- transistor flavours (kit device name -> Magic type)
DEVICES = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__nfet_01v8_lvt": "nfetlvt",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__pfet_01v8_hvt": "pfethvt",
    "sky130_fd_pr__pfet_01v8_lvt": "pfetlvt",
}

def cell_name(func: str, drive: int | None = None) -> str:
    return f"{LIB}__{func}" + (f"_{drive}" if drive is not None else "")


def snap(v_um: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(v_um / GRID_UM) * GRID_UM, 4)
