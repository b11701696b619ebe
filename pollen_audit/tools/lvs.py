"""netgen LVS with the kit's setup (sky130A_setup.tcl), and device counts of SPICE netlists."""
from __future__ import annotations

import json
import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import env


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


def subckt_ports(spice: Path, subckt: str) -> list[str] | None:
    """The port list of `.subckt subckt` in a SPICE file (continuation lines joined), or None."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(r"^\.subckt\s+" + re.escape(subckt) + r"\b([^\n]*)", text, re.I | re.M)
    return None if m is None else [w for w in m.group(1).split() if "=" not in w]


def run(layout: Path, schematic: Path, cell: str, out_dir: Path) -> LvsResult:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / f"{cell}.lvs.out"
    for stale in (report, report.with_suffix(".json")):
        stale.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {cell}", f"{Path(schematic).resolve()} {cell}",
           str(setup_tcl()), str(report.resolve()), "-json"]
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=out_dir, timeout=600)
    res = LvsResult(cell, "error", device_counts(layout, cell), device_counts(schematic, cell))
    ports = (subckt_ports(layout, cell), subckt_ports(schematic, cell))
    res.status, res.detail = verdict(report, cell, ports, tool_output=p.stdout + p.stderr)
    return res


def verdict(report: Path, top: str, ports: tuple | None = None, tool_output: str = "") -> tuple[str, str]:
    """The one pass rule of every LVS here (cells and blocks): ("match" | "mismatch" | "error", detail).

    netgen's text report (`report`) and its JSON (`report` with .json, from `lvs ... -json`) must both say
    the same thing: for every circuit pair compared, equal device counts per class, equal net counts, no bad
    nets or elements, equal pin lists (no "(no matching pin)"); no property errors; and the top cell either
    "Circuits match uniquely" or, for a cell with no devices on either side (tap, fill), which netgen does not
    compare ("has no elements ... Not checked"), equal port lists read from both netlists (`ports`, a pair
    of lists). netgen's "Cell pin lists are equivalent" alone is never a match: a fill cell whose VPWR is
    shorted to VGND extracts with one port and netgen still prints it."""
    report = Path(report)
    text = report.read_text() if report.exists() else ""
    js_path = report.with_suffix(".json")
    if not text or not js_path.exists():
        return "error", "netgen wrote no report: " + (tool_output.strip()[-400:] or "no output")
    try:
        entries = json.loads(js_path.read_text())
    except ValueError as e:
        return "error", f"netgen JSON unreadable ({e})"
    problems = []
    if "Property errors were found" in text or "with property errors" in text:
        problems.append("property errors: " + "; ".join(re.findall(r"\n (\w+ circuit1: [^\n]+)", text)[:4]))
    unmatched = [ln.replace("(no matching pin)", "").replace("|", " ").split()
                 for ln in text.splitlines() if "(no matching pin)" in ln]
    if unmatched:
        problems.append("no matching pin for " + ", ".join(sorted({w[0] for w in unmatched if w})))
    for e in entries:
        problems += _entry_problems(e)
    devices = [e for e in entries if "devices" in e]
    compared = re.search(r"Final result:\s*Circuits match uniquely", text) or \
        text.rstrip().endswith("Circuits match uniquely.")
    unchecked = "has no elements and/or nodes" in text and "Not checked" in text
    if not compared:
        if not unchecked:
            problems.append(_first_difference(text))
        elif any(sum(n for _, n in side) for e in devices for side in e["devices"]):
            problems.append("netgen did not compare a cell that has devices")
        elif ports is None or None in ports:
            problems.append("no devices and no port lists to compare")
        elif sorted(ports[0]) != sorted(ports[1]):
            problems.append(f"port lists differ: layout {' '.join(ports[0])} / schematic {' '.join(ports[1])}")
    if ports is not None and None not in ports and sorted(ports[0]) != sorted(ports[1]) and \
            not any(p.startswith("port lists differ") for p in problems):
        problems.append(f"port lists differ: layout {' '.join(ports[0])} / schematic {' '.join(ports[1])}")
    if problems:
        return "mismatch", "; ".join(dict.fromkeys(problems))
    return "match", "" if compared else "no devices; port lists equal"


def _entry_problems(e: dict) -> list[str]:
    """What one circuit pair of netgen's JSON says is wrong (empty when it matched)."""
    name = "/".join(dict.fromkeys(e.get("name", ["(pins)"])))
    out = []
    if "devices" in e:
        a, b = (sorted((m, n) for m, n in side) for side in e["devices"])
        if a != b:
            out.append(f"{name}: devices differ: layout {a} / schematic {b}")
    if "nets" in e and e["nets"][0] != e["nets"][1]:
        out.append(f"{name}: nets layout {e['nets'][0]} / schematic {e['nets'][1]}")
    if e.get("badnets"):
        out.append(f"{name}: {len(e['badnets'])} unmatched net group(s)")
    if e.get("badelements"):
        out.append(f"{name}: {len(e['badelements'])} unmatched device group(s)")
    if "pins" in e and sorted(e["pins"][0]) != sorted(e["pins"][1]):
        out.append(f"{name}: pins layout {' '.join(e['pins'][0])} / schematic {' '.join(e['pins'][1])}")
    return out


def _first_difference(text: str) -> str:
    for pat in (r"Netlists do not match.*", r"Cell pin lists.*altered.*", r"Top level cell failed pin matching.*",
                r"Final result:.*"):
        m = re.search(pat, text)
        if m:
            return m.group(0).strip()
    return "mismatch"
