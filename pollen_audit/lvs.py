"""netgen LVS with the kit's setup (sky130A_setup.tcl), and device counts of SPICE netlists."""
from __future__ import annotations

import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import env


def setup_tcl() -> Path:
    return env.pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


@dataclass
class LvsResult:
    cell: str
    status: str                       # match | mismatch | error
    layout_devices: dict = field(default_factory=dict)
    schematic_devices: dict = field(default_factory=dict)
    detail: str = ""

    @property
    def ok(self) -> bool:
        return self.status == "match"

    def devices_text(self) -> str:
        return ", ".join(f"{n} {m.replace('sky130_fd_pr__', '')}" for m, n in sorted(self.layout_devices.items())) or "no devices"


def device_counts(spice: Path, subckt: str) -> dict:
    """Count X/M device instances per model inside `subckt` (continuation lines joined)."""
    text = Path(spice).read_text()
    lines, cur = [], ""
    for raw in text.splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
        else:
            lines.append(cur)
            cur = raw
    lines.append(cur)
    inside, counts = False, Counter()
    for ln in lines:
        t = ln.split()
        if not t:
            continue
        head = t[0].lower()
        if head == ".subckt":
            inside = t[1] == subckt
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            model = next((w for w in t[1:] if w.startswith("sky130_fd_pr__")), None)
            if model:
                counts[model] += 1
    return dict(counts)


def run(layout: Path, schematic: Path, cell: str, out_dir: Path) -> LvsResult:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / f"{cell}.lvs.out"
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {cell}", f"{Path(schematic).resolve()} {cell}",
           str(setup_tcl()), str(report.resolve())]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=out_dir, timeout=600)
    text = report.read_text() if report.exists() else ""
    res = LvsResult(cell, "error", device_counts(layout, cell), device_counts(schematic, cell))
    if "Property errors were found" in text or "with property errors" in text:
        res.status = "mismatch"                  # devices pair up but their W/L differ
        res.detail = "property errors: " + "; ".join(re.findall(r"\n (\w+ circuit1: [^\n]+)", text)[:4])
    elif "Circuits match uniquely" in text:
        res.status = "match"
    elif "has no elements and/or nodes" in text and "Cell pin lists are equivalent" in text \
            and not res.layout_devices and not res.schematic_devices:
        res.status = "match"                     # physical-only cell: pins equal, no devices on either side
        res.detail = "no devices; pin lists equivalent"
    elif text:
        res.status = "mismatch"
        res.detail = _first_difference(text)
    else:
        res.detail = (p.stderr or p.stdout)[-500:]
    return res


def _first_difference(text: str) -> str:
    for pat in (r"Netlists do not match.*", r"Cell pin lists.*altered.*", r"Top level cell failed pin matching.*",
                r"Final result:.*"):
        m = re.search(pat, text)
        if m:
            return m.group(0).strip()
    return "mismatch"
