"""Run the kit's KLayout DRC deck (sky130A_mr.drc) on a GDS and read its report.

Every rule group the deck has is switched on: feol, beol, offgrid, seal and floating_met
(the deck runs none of them unless its variable is passed).
"""
from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from .. import env
from ..report import ToolError

GROUPS = ("feol", "beol", "offgrid", "seal", "floating_met")


def deck() -> Path:
    return env.pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"


@dataclass
class Violation:
    rule: str
    description: str
    where: tuple            # (x_um, y_um) of the first edge/polygon point
    text: str


def run(gds: Path, top: str, report: Path, groups=GROUPS, timeout=1800) -> list[Violation]:
    gds, report = Path(gds).resolve(), Path(report).resolve()
    report.parent.mkdir(parents=True, exist_ok=True)
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(deck()), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", "thr=1"] + [a for g in groups for a in ("-rd", f"{g}=1")]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    if p.returncode != 0 or not report.exists():
        raise ToolError(f"KLayout DRC failed on {gds.name}: {p.stderr[-2000:] or p.stdout[-2000:]}")
    return parse(report)


def parse(report: Path) -> list[Violation]:
    root = ET.parse(report).getroot()
    desc = {c.findtext("name"): (c.findtext("description") or "") for c in root.iter("category")}
    out = []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        val = item.find("values/value")
        text = val.text if val is not None and val.text else ""
        out.append(Violation(cat, desc.get(cat, desc.get(f"'{cat}'", "")), _first_point(text), text))
    return out


def _first_point(text: str):
    import re
    m = re.search(r"\(?(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)", text)
    return (float(m.group(1)), float(m.group(2))) if m else (0.0, 0.0)
