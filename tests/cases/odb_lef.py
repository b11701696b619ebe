"""Test helper: read a LEF with OpenROAD's odb (`openroad -python`) and with ours, in one comparable form.

``odb_view(tlef, lef, workdir)`` runs OpenROAD: read_lef of the tech LEF then the cell LEF, then walks the
dbLib's masters. ``our_view(lef, dbu)`` puts pollen_audit.formats.lef's reading in the same form, and
``differences(ours, theirs)`` lists where the two disagree (empty: the same macros, SIZE, pins with their
direction and use, port shapes per layer and OBS). Coordinates are database units (the tech LEF's UNITS
DATABASE MICRONS). ``sample_lef`` writes a copy of a library LEF with only some macros (the header and
PROPERTYDEFINITIONS kept) for the fast tests.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb

ODB_SCRIPT = r'''
import json, os
from openroad import Tech
tech = Tech()
tech.readLef(os.environ["POLLEN_TLEF"])
tech.readLef(os.environ["POLLEN_LEF"])
db = tech.getDB()

def geometry(boxes, polygons):
    g = {"rects": [], "polys": [], "vias": []}
    for b in boxes:
        if b.isVia():
            v = b.getTechVia()
            x, y = b.getViaXY()
            g["vias"].append([v.getName() if v else "?", x, y])
        else:
            g["rects"].append([b.getTechLayer().getName(), b.xMin(), b.yMin(), b.xMax(), b.yMax()])
    for pg in polygons:
        pts = [[q.x(), q.y()] for q in pg.getPolygon().getPoints()]
        g["polys"].append([pg.getTechLayer().getName(), pts])
    return g

out = {"dbu": db.getTech().getDbUnitsPerMicron(), "macros": {}}
lib = db.findLib(os.environ["POLLEN_LIBNAME"]) or db.getLibs()[-1]
for m in lib.getMasters():
    pins = {}
    for t in m.getMTerms():
        boxes, polys = [], []
        for p in t.getMPins():
            boxes += list(p.getGeometry())
            polys += list(p.getPolygonGeometry())
        pins[t.getName()] = {"direction": t.getIoType(), "use": t.getSigType(), **geometry(boxes, polys)}
    out["macros"][m.getName()] = {"size": [m.getWidth(), m.getHeight()], "pins": pins,
                                  "obs": geometry(m.getObstructions(), m.getPolygonObstructions())}
with open(os.environ["POLLEN_OUT"], "w") as f:
    json.dump(out, f)
'''


def odb_view(tlef: Path, lef: Path, workdir: Path) -> dict:
    """OpenROAD's reading of `lef` (after `tlef`). A SITE the tech LEF already defines is dropped from a copy
    of the cell LEF first (odb rejects a site defined twice)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tsites = set(re.findall(r"^\s*SITE\s+(\S+)\s*$", Path(tlef).read_text(errors="replace"), re.M))
    text = Path(lef).read_text(errors="replace")
    for s in tsites:
        text = re.sub(r"^\s*SITE\s+" + re.escape(s) + r"\s*\n.*?^\s*END\s+" + re.escape(s) + r"\s*\n", "",
                      text, flags=re.S | re.M)
    cells = workdir / (Path(lef).stem + "_cells.lef")
    cells.write_text(text)
    script = workdir / "odb_dump.py"
    script.write_text(ODB_SCRIPT)
    out = workdir / (Path(lef).stem + "_odb.json")
    env = dict(os.environ, POLLEN_TLEF=str(tlef), POLLEN_LEF=str(cells), POLLEN_OUT=str(out),
               POLLEN_LIBNAME=cells.stem)
    p = subprocess.run(["openroad", "-python", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, env=env, cwd=workdir, timeout=600)
    if p.returncode != 0 or not out.is_file():
        raise RuntimeError(f"openroad failed on {lef} (exit {p.returncode}):\n{(p.stdout + p.stderr)[-2000:]}")
    return json.loads(out.read_text())


def _dbu(v: float, dbu: int) -> int:
    return int(round(v * dbu))


def _geometry(shapes, vias, dbu: int) -> dict:
    g = {"rects": [], "polys": [], "vias": []}
    for s in shapes:
        if s.via is not None:                  # a shape of a via's definition: compared as the via
            continue
        if s.is_rect:
            x0, y0, x1, y1 = s.bbox
            g["rects"].append([s.layer, _dbu(x0, dbu), _dbu(y0, dbu), _dbu(x1, dbu), _dbu(y1, dbu)])
        else:
            g["polys"].append([s.layer, [[_dbu(x, dbu), _dbu(y, dbu)] for x, y in s.points]])
    g["vias"] = [[v.name, _dbu(v.x_um, dbu), _dbu(v.y_um, dbu)] for v in vias]
    return g


def our_view(lef, dbu: int) -> dict:
    """Our Lef (pollen_audit.formats.lef) in odb_view's form. A pin without DIRECTION or USE gets odb's
    defaults (INPUT, SIGNAL) so that the two compare; OUTPUT TRISTATE is OUTPUT in both."""
    out = {"dbu": dbu, "macros": {}}
    for m in lef.macros.values():
        pins = {p.name: {"direction": p.direction or "INPUT", "use": p.use or "SIGNAL",
                         **_geometry(p.ports, p.vias, dbu)} for p in m.pins.values()}
        out["macros"][m.name] = {"size": [_dbu(m.size[0], dbu), _dbu(m.size[1], dbu)], "pins": pins,
                                 "obs": _geometry(m.obs, m.obs_vias, dbu)}
    return out


def _poly_key(layer, pts) -> tuple:
    pts = [kdb.Point(x, y) for x, y in pts]
    if len(pts) > 1 and pts[0] == pts[-1]:
        pts = pts[:-1]
    return (layer, str(kdb.SimplePolygon(pts)))


def _region(items) -> kdb.Region:
    r = kdb.Region()
    for it in items:
        if len(it) == 5:
            r.insert(kdb.Box(*it[1:]))
        else:
            r.insert(kdb.Polygon([kdb.Point(x, y) for x, y in it[1]]))
    return r


def _geometry_diff(where: str, a: dict, b: dict) -> list:
    """odb stores a POLYGON twice: as the polygon and as the boxes it decomposes into. So: the same
    polygons; every rectangle of ours among odb's boxes; odb's other boxes cover exactly our polygons."""
    d = []
    pa = sorted(_poly_key(*p) for p in a["polys"])
    pb = sorted(_poly_key(*p) for p in b["polys"])
    if pa != pb:
        d.append(f"{where}: polygons differ: ours {pa} odb {pb}")
    left = [tuple(r) for r in b["rects"]]
    for r in a["rects"]:
        if tuple(r) in left:
            left.remove(tuple(r))
        else:
            d.append(f"{where}: our RECT {r} not in odb")
    for layer in sorted({r[0] for r in left} | {p[0] for p in a["polys"]}):
        ours = _region([p for p in a["polys"] if p[0] == layer])
        theirs = _region([r for r in left if r[0] == layer])
        if not (ours ^ theirs).is_empty():
            d.append(f"{where}: odb boxes on {layer} that are neither our RECTs nor our POLYGONs: "
                     f"{sorted(r for r in left if r[0] == layer)[:5]}")
    if sorted(map(tuple, a["vias"])) != sorted(map(tuple, b["vias"])):
        d.append(f"{where}: vias differ: ours {sorted(a['vias'])} odb {sorted(b['vias'])}")
    return d


def differences(ours: dict, theirs: dict) -> list:
    d = []
    if set(ours["macros"]) != set(theirs["macros"]):
        d.append(f"macro sets differ: only ours {sorted(set(ours['macros']) - set(theirs['macros']))[:10]}, "
                 f"only odb {sorted(set(theirs['macros']) - set(ours['macros']))[:10]}")
    for name in sorted(set(ours["macros"]) & set(theirs["macros"])):
        a, b = ours["macros"][name], theirs["macros"][name]
        if a["size"] != b["size"]:
            d.append(f"{name}: SIZE ours {a['size']} odb {b['size']}")
        if list(a["pins"]) != list(b["pins"]):
            d.append(f"{name}: pins ours {list(a['pins'])} odb {list(b['pins'])}")
        for pn in set(a["pins"]) & set(b["pins"]):
            pa, pb = a["pins"][pn], b["pins"][pn]
            for k in ("direction", "use"):
                if pa[k] != pb[k]:
                    d.append(f"{name}/{pn}: {k} ours {pa[k]} odb {pb[k]}")
            d += _geometry_diff(f"{name}/{pn}", pa, pb)
        d += _geometry_diff(f"{name}/OBS", a["obs"], b["obs"])
    return d


def sample_lef(src: Path, dst: Path, names) -> Path:
    """A copy of library LEF `src` with only the MACRO blocks `names` (everything before the first MACRO,
    i.e. the header and PROPERTYDEFINITIONS, kept)."""
    text = Path(src).read_text(errors="replace")
    head = text[:re.search(r"^MACRO\s", text, re.M).start()]
    blocks = []
    for n in names:
        m = re.search(r"^MACRO " + re.escape(n) + r"\s*\n.*?^END " + re.escape(n) + r"\s*\n", text, re.S | re.M)
        blocks.append(m.group(0))
    Path(dst).write_text(head + "\n".join(blocks) + "\nEND LIBRARY\n")
    return Path(dst)
