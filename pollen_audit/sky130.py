"""Facts of the SkyWater 130 nm process kit (sky130A), shared by the checks and the proving library's flow:
GDS layer numbers (layer/purpose by the kit's names) and the design-rule values that the generators and
checks use. Rule ids and values are the kit's (SkyWater periodic table,
``$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc``); all lengths in um (areas in um^2).
Nothing here describes our own template (pollen_audit/flow/template.py)."""
from __future__ import annotations

from dataclasses import dataclass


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



# GDS layer/purpose pairs by the kit's names
LAYERS = {
    "nwell": (64, 20), "pwell_label": (64, 59), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvtp": (78, 44), "lvtn": (125, 44),
    "li1": (67, 20), "li1_label": (67, 5), "li1_pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "nwell_label": (64, 5), "nwell_pin": (64, 16),
    "areaid.standardc": (81, 4), "prBoundary": (235, 4),
    "dnwell": (64, 18), "pwbm": (19, 44), "hvi": (75, 20), "hvtr": (18, 20), "hvntm": (125, 20),
    "tunm": (80, 20), "rpm": (86, 20), "urpm": (79, 20), "ldntm": (11, 44), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "cap2m": (97, 44), "pad": (76, 20), "nsm": (61, 20),
}

# The drawing layers that make a mask (the rest of LAYERS are pins, labels, markers and outlines: 64/16 nwell
# pin, 122/16 pwell pin, 81/4 areaid ... are not on any mask).
MASK_LAYERS = ("dnwell", "nwell", "pwbm", "diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm", "hvi", "hvtp",
               "hvtr", "lvtn", "hvntm", "tunm", "rpm", "urpm", "ldntm", "li1", "mcon", "met1", "via", "met2", "via2",
               "met3", "via3", "met4", "via4", "met5", "capm", "cap2m", "pad", "nsm")


