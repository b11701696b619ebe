"""The pollen_sc cell template: the one definition every generator and check reads.

All lengths are in micrometres (um) unless a name says otherwise. Rule ids are the
kit's (SkyWater periodic table / ``$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc``);
TEMPLATE.md explains each choice. Nothing here is copied from a kit cell.
"""
from __future__ import annotations

from dataclasses import dataclass, field

LIB = "pollen_sc"            # library prefix: cells are named pollen_sc__<func>_<drive>
GRID_UM = 0.005               # manufacturing grid (x.1b offgrid rules)
MAGIC_UNITS_PER_UM = 200      # Magic internal units at `magscale 1 2` (0.005 um each)

# ---------------------------------------------------------------- row and site
ROW_H = 3.33                  # 9 horizontal tracks of 0.37 um
SITE_W = 0.48
SITE_NAME = "pollen_site"

# ---------------------------------------------------------------- kit rules used by the generators (um)
@dataclass(frozen=True)
class Rule:
    rid: str                  # the kit's rule id
    value: float              # um (or um^2 for areas)
    what: str


RULES = {r.rid: r for r in [
    Rule("difftap.1", 0.15, "min diff/tap width"),
    Rule("difftap.3", 0.27, "min diff/tap spacing"),
    Rule("difftap.8", 0.18, "nwell enclosure of pdiff"),
    Rule("difftap.9", 0.34, "ndiff spacing to nwell"),
    Rule("difftap.10", 0.18, "nwell enclosure of n-tap"),
    Rule("difftap.11", 0.13, "p-tap spacing to nwell"),
    Rule("nwell.1", 0.84, "min nwell width"),
    Rule("nwell.2a", 1.27, "min nwell spacing"),
    Rule("poly.1a", 0.15, "min poly width (gate length)"),
    Rule("poly.2", 0.21, "min poly spacing"),
    Rule("poly.4", 0.075, "poly spacing to diff"),
    Rule("poly.7", 0.25, "diff extension beyond gate (source/drain)"),
    Rule("poly.8", 0.13, "poly endcap beyond diff"),
    Rule("licon.1", 0.17, "licon size"),
    Rule("licon.2", 0.17, "licon spacing"),
    Rule("licon.5a", 0.04, "diff enclosure of licon"),
    Rule("licon.5c", 0.06, "diff enclosure of licon on one of two adjacent sides"),
    Rule("licon.7", 0.12, "tap enclosure of licon in one direction"),
    Rule("licon.8", 0.05, "poly enclosure of licon"),
    Rule("licon.8a", 0.08, "poly enclosure of licon on one of two adjacent sides"),
    Rule("licon.11", 0.055, "diff licon spacing to gate"),
    Rule("licon.14", 0.19, "poly licon spacing to diff"),
    Rule("li.1", 0.17, "min li1 width"),
    Rule("li.3", 0.17, "min li1 spacing"),
    Rule("li.5", 0.08, "li1 enclosure of licon on two opposite sides"),
    Rule("li.6", 0.0561, "min li1 area"),
    Rule("ct.1", 0.17, "mcon size"),
    Rule("ct.2", 0.19, "mcon spacing"),
    Rule("m1.1", 0.14, "min met1 width"),
    Rule("m1.2", 0.14, "min met1 spacing"),
    Rule("m1.4", 0.03, "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "met1 enclosure of mcon on two adjacent sides"),
    Rule("m1.6", 0.083, "min met1 area"),
    Rule("nsdm.1", 0.38, "min n+/p+ implant spacing"),
    Rule("nsdm.2", 0.38, "min n+/p+ implant width"),
    Rule("psdm.5a", 0.125, "implant enclosure of diff/tap"),
    Rule("LU.2", 15.0, "max distance from an n/p diffusion to a tap of the same well (latch-up)"),
]}


def rule(rid: str) -> float:
    return RULES[rid].value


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

# ---------------------------------------------------------------- GDS layers (kit numbers, for checks that read GDS)
GDS = {
    "nwell": (64, 20), "pwell_label": (64, 59), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvtp": (78, 44), "lvtn": (125, 44),
    "li1": (67, 20), "li1_label": (67, 5), "li1_pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "nwell_label": (64, 5), "nwell_pin": (64, 16),
    "areaid.standardc": (81, 4), "prBoundary": (235, 4),
}


def cell_name(func: str, drive: int | None = None) -> str:
    return f"{LIB}__{func}" + (f"_{drive}" if drive is not None else "")


def snap(v_um: float) -> float:
    """Round to the manufacturing grid."""
    return round(round(v_um / GRID_UM) * GRID_UM, 4)


def to_magic(v_um: float) -> int:
    n = v_um * MAGIC_UNITS_PER_UM
    if abs(n - round(n)) > 1e-6:
        raise ValueError(f"{v_um} um is off the {GRID_UM} um grid")
    return int(round(n))
