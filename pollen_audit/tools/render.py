"""Pictures of layouts: one KLayout batch run (``klayout -zz``) renders cells of a GDS to PNG with the kit's
layer properties, optionally with a marker box around a place (a finding's location, in um)."""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from .. import env

SCRIPT = r'''
import pya
names, outs, marks = names.split(","), outs.split(","), marks.split(",")
for name, out, mark in zip(names, outs, marks):
    v = pya.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.set_config("text-visible", "true")
    v.set_config("ruler-color", "#ff0000")
    v.set_config("ruler-halo", "true")
    cv = v.load_layout(gds, 0)
    if lyp:
        v.load_layer_props(lyp)
    ly = v.cellview(cv).layout()
    if not ly.has_cell(name):
        print("MISSING " + name)
        continue
    v.select_cell(ly.cell(name).cell_index(), cv)
    v.max_hier()
    v.zoom_fit()
    if mark:
        x0, y0, x1, y1 = (float(t) for t in mark.split(":"))
        a = pya.Annotation()
        a.style = pya.Annotation.StyleRuler
        a.outline = pya.Annotation.OutlineBox
        a.p1, a.p2 = pya.DPoint(x0, y0), pya.DPoint(x1, y1)
        a.fmt = ""
        a.fmt_x = ""
        a.fmt_y = ""
        v.insert_annotation(a)
        if float(zoom) > 0:
            v.zoom_box(pya.DBox(x0 - float(zoom), y0 - float(zoom), x1 + float(zoom), y1 + float(zoom)))
    v.save_image(out, int(width), int(height))
    print("WROTE " + name)
'''


def lyp() -> Path | None:
    p = env.pdk_root() / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    return p if p.exists() else None


def render(gds: Path, jobs: list, width_px: int = 480, height_px: int = 520, timeout_s: int = 600,
           zoom_um: float = 0.0) -> dict:
    """``jobs``: [(cell, png path, marker box (x0, y0, x1, y1) um or None)]. With ``zoom_um`` > 0 a marked
    picture shows the marker box and that much around it instead of the whole cell. Returns {png: written?}."""
    if not jobs:
        return {}
    for _, out, _ in jobs:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="pollen-render-") as tmp:
        script = Path(tmp) / "render.py"
        script.write_text(SCRIPT)
        marks = [":".join(f"{v:.4f}" for v in m) if m else "" for _, _, m in jobs]
        args = {"gds": str(gds), "lyp": str(lyp() or ""), "names": ",".join(c for c, _, _ in jobs),
                "outs": ",".join(str(o) for _, o, _ in jobs), "marks": ",".join(marks),
                "width": str(width_px), "height": str(height_px), "zoom": str(zoom_um)}
        cmd = ["klayout", "-zz", "-nc", "-rx", "-r", str(script)]
        for k, v in args.items():
            cmd += ["-rd", f"{k}={v}"]
        try:
            out = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout_s).stdout
        except (OSError, subprocess.TimeoutExpired) as e:
            out = str(e)
    wrote = set(re.findall(r"^WROTE (\S+)", out, re.M))
    return {Path(o): c in wrote for c, o, _ in jobs}
