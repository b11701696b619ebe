"""Pin access: on-track access points per signal pin (a via up fits and clears other pins and OBS).

Works on any SKY130 library LEF. For each signal pin (USE POWER/GROUND pins and pins on
non-routing layers are left out) and each routing layer the pin has shapes on:

* candidate points are the intersections of the horizontal and vertical routing tracks of the
  via's two metal layers (li1 and met1 pins: met1 x met2 tracks; a metN pin, N >= 2: metN x metN+1),
  in the cell's own coordinates. Tracks come from the tech LEF's layer PITCH/OFFSET and DIRECTION
  (``--tracks techlef``, the default) or from an OpenROAD platform's ``make_tracks.tcl`` (a file
  path; the preferred direction of each layer is taken from the tech LEF);
* a point is an access point when one of the tech LEF's fixed vias from the pin layer to the next
  layer up (``VIA ... DEFAULT``: L1M1_PR, L1M1_PR_R, ... for li1; M1M2_PR, ... for met1) placed
  there has its lower-layer shape inside the pin shape (union of the pin's rects/polygons on that
  layer) and its upper-layer pad at least the upper layer's minimum spacing (the tech LEF's
  SPACING / SPACINGTABLE first value, Euclidean) away from every other pin's and every OBS shape
  on the upper layer (the pin's own shapes there are the same net and do not count).

A pin with fewer than ``--min-access`` (default 2) access points is a finding
(``pinaccess.too_few``). ``--openroad`` also runs OpenROAD's detailed-router pin access
(``pin_access``) on one instance of each cell and reports where its count of access points per pin
disagrees with ours (``pinaccess.openroad_disagrees``, a warning: OpenROAD also uses off-track and
via-in-pin points and accepts a via whose lower enclosure runs a little past the pin (the li1
of the via then extends the pin), so it is a cross-check, not the rule). OpenROAD keeps only the
preferred access point per pin in its database, so the comparison is: no access point on one side
only, or OpenROAD's preferred point not among ours.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import env
from ..formats import lef as leflib
from ..formats.gds import select_cells, show_path, split_cells
from ..report import BadInput, Report, ToolError, require_file

DBU = 1000                       # integer nm
METAL_ORDER = ["li1", "met1", "met2", "met3", "met4", "met5"]
SKIP_USE = {"POWER", "GROUND"}


def _default_tlef() -> Path:
    return env.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def _i(v: float) -> int:
    return int(round(v * DBU))


# ------------------------------------------------------------------ tech LEF (layers and fixed vias)
@dataclass
class TechLayer:
    name: str
    type: str
    direction: str | None = None
    pitch: tuple | None = None       # (x, y) or (p,)
    offset: tuple | None = None
    spacing: float | None = None


@dataclass
class Via:
    name: str
    lower: str
    upper: str
    shapes: dict                     # layer -> [(x0, y0, x1, y1)] um, relative to the via origin


@dataclass
class Tech:
    path: Path
    layers: dict                     # name -> TechLayer
    vias: list                       # [Via] (DEFAULT fixed vias only)


def parse_tech(path) -> Tech:
    path = require_file(path, "lef")
    text = path.read_text(errors="replace")
    text = "\n".join(l.split("#", 1)[0] for l in text.splitlines())
    layers = {}
    for m in re.finditer(r"^\s*LAYER\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        ty = re.search(r"\bTYPE\s+(\w+)\s*;", body)
        if not ty:
            continue
        tl = TechLayer(name, ty.group(1).upper())
        d = re.search(r"\bDIRECTION\s+(\w+)\s*;", body)
        tl.direction = d.group(1).upper() if d else None
        p = re.search(r"\bPITCH\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body)
        if p:
            tl.pitch = tuple(float(g) for g in p.groups() if g)
        o = re.search(r"\bOFFSET\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body)
        if o:
            tl.offset = tuple(float(g) for g in o.groups() if g)
        s = re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M)
        st = re.search(r"SPACINGTABLE.*?WIDTH\s+[\d.]+\s+([\d.]+)", body, re.S)
        if s:
            tl.spacing = float(s.group(1))
        elif st:
            tl.spacing = float(st.group(1))
        layers[name] = tl
    vias = []
    for m in re.finditer(r"^\s*VIA\s+(\S+)\s+DEFAULT\s*\n(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        shapes, cur = {}, None
        for st in re.finditer(r"(LAYER|RECT)\s+([^;]*);", m.group(2)):
            if st.group(1) == "LAYER":
                cur = st.group(2).strip()
                shapes.setdefault(cur, [])
            elif cur is not None:
                x0, y0, x1, y1 = (float(v) for v in st.group(2).split()[-4:])
                shapes[cur].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        metals = [l for l in shapes if layers.get(l) and layers[l].type == "ROUTING"]
        if len(metals) != 2:
            continue
        metals.sort(key=lambda l: METAL_ORDER.index(l) if l in METAL_ORDER else 99)
        vias.append(Via(m.group(1), metals[0], metals[1], shapes))
    routing = [l for l in layers.values() if l.type == "ROUTING"]
    if not routing:
        raise BadInput(f"{path}: no routing LAYER in this tech LEF (not a tech LEF?)")
    return Tech(path, layers, vias)


# ------------------------------------------------------------------ tracks
@dataclass(frozen=True)
class Track:
    direction: str                   # HORIZONTAL (a y line) | VERTICAL (an x line)
    pitch: float
    offset: float


def tracks_techlef(tech: Tech) -> dict:
    out = {}
    for name, l in tech.layers.items():
        if l.type != "ROUTING" or not l.pitch or not l.direction:
            continue
        # PITCH x y / OFFSET x y: x for the vertical tracks, y for horizontal ones
        k = 0 if l.direction == "VERTICAL" or len(l.pitch) == 1 else 1
        off = l.offset[min(k, len(l.offset) - 1)] if l.offset else l.pitch[min(k, len(l.pitch) - 1)] / 2
        out[name] = Track(l.direction, l.pitch[min(k, len(l.pitch) - 1)], off)
    return out


def tracks_make_tracks(path, tech: Tech) -> dict:
    p = Path(path)
    if not p.is_file():
        raise BadInput(f"{p}: make_tracks file not found")
    out = {}
    for ln, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line.startswith("make_tracks"):
            continue
        toks = line.split()
        if len(toks) < 2:
            raise BadInput(f"{p}:{ln}: make_tracks without a layer")
        opts = dict(zip(toks[2::2], toks[3::2]))
        layer = toks[1]
        tl = tech.layers.get(layer)
        if tl is None or not tl.direction:
            continue
        ax = "x" if tl.direction == "VERTICAL" else "y"
        try:
            out[layer] = Track(tl.direction, float(opts[f"-{ax}_pitch"]), float(opts[f"-{ax}_offset"]))
        except (KeyError, ValueError):
            raise BadInput(f"{p}:{ln}: make_tracks {layer} needs -{ax}_pitch and -{ax}_offset") from None
    if not out:
        raise BadInput(f"{p}: no make_tracks line for a routing layer of {tech.path.name}")
    return out


def track_coords(tr: Track, lo: float, hi: float) -> list[int]:
    """Track positions (dbu) in [lo, hi] um."""
    p, o = _i(tr.pitch), _i(tr.offset)
    k0 = -(-(_i(lo) - o) // p)
    out, v = [], o + k0 * p
    while v <= _i(hi):
        out.append(v)
        v += p
    return out


# ------------------------------------------------------------------ per pin
def _region(shapes) -> db.Region:
    r = db.Region()
    for s in shapes:
        r.insert(db.Polygon([db.Point(_i(x), _i(y)) for x, y in s.points]))
    r.merge()
    return r


def _box(rect, x, y) -> db.Box:
    x0, y0, x1, y1 = rect
    return db.Box(x + _i(x0), y + _i(y0), x + _i(x1), y + _i(y1))


@dataclass
class PinResult:
    pin: str
    layer: str
    candidates: int                 # on-track points inside the pin's bounding box
    points: list                    # [(x_um, y_um, via)] access points
    blocked: dict                   # reason -> count


def pin_access(macro, tech: Tech, tracks: dict) -> list[PinResult]:
    """Access points of every signal pin of `macro` (one result per pin and pin layer)."""
    results = []
    by_layer = {}                    # layer -> [(pin name, Region)]
    for pin in macro.pins.values():
        for s in pin.ports:
            by_layer.setdefault(s.layer, {}).setdefault(pin.name, []).append(s)
    obs = {}
    for s in macro.obs:
        obs.setdefault(s.layer, []).append(s)
    reg = {l: {n: _region(ss) for n, ss in d.items()} for l, d in by_layer.items()}
    obs_reg = {l: _region(ss) for l, ss in obs.items()}
    for pin in macro.pins.values():
        if (pin.use or "SIGNAL") in SKIP_USE:
            continue
        layers = sorted({s.layer for s in pin.ports if s.layer in METAL_ORDER}, key=METAL_ORDER.index)
        for L in layers:
            vias = [v for v in tech.vias if v.lower == L]
            if not vias:
                continue
            U = vias[0].upper
            pair = [U, METAL_ORDER[METAL_ORDER.index(U) + 1]] if L in ("li1", "met1") else [L, U]
            if L == "met1":
                pair = ["met1", "met2"]
            trs = [tracks.get(l) for l in pair]
            hs = [t for t in trs if t and t.direction == "HORIZONTAL"]
            vs = [t for t in trs if t and t.direction == "VERTICAL"]
            if not hs or not vs:
                raise BadInput(f"no horizontal and vertical tracks for layers {pair} "
                               f"(tracks known: {sorted(tracks)})")
            pin_r = reg[L][pin.name]
            bb = pin_r.bbox()
            xs = track_coords(vs[0], bb.left / DBU, bb.right / DBU)
            ys = track_coords(hs[0], bb.bottom / DBU, bb.top / DBU)
            others = db.Region()
            for n, r in reg.get(U, {}).items():
                if n != pin.name:
                    others += r
            others += obs_reg.get(U, db.Region())
            others.merge()
            sp = tech.layers[U].spacing or 0.0
            res = PinResult(pin.name, L, 0, [], {"via_outside_pin": 0, "spacing": 0})
            for x in xs:
                for y in ys:
                    if not pin_r.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
                        continue
                    res.candidates += 1
                    ok_name, why = None, None
                    for v in vias:
                        low = db.Region()
                        for r in v.shapes.get(L, []):
                            low.insert(_box(r, x, y))
                        if not (low - pin_r).is_empty():
                            why = why or "via_outside_pin"
                            continue
                        pad = db.Region()
                        for r in v.shapes.get(U, []):
                            pad.insert(_box(r, x, y))
                        if others.count() and (not (pad & others).is_empty() or
                                               pad.separation_check(others, _i(sp)).count()):
                            why = "spacing"
                            continue
                        ok_name = v.name
                        break
                    if ok_name:
                        res.points.append((x / DBU, y / DBU, ok_name))
                    else:
                        res.blocked[why] += 1
            results.append(res)
    return results


# ------------------------------------------------------------------ OpenROAD cross-check
OR_PY = r"""
import re
from openroad import Tech, Design
tech = Tech()
tech.readLef("tech.lef")
tech.readLef("cells.lef")
design = Design(tech)
design.readDef("pa.def")
design.evalTclString("set_routing_layers -signal {bottom}-met3")
try:
    design.evalTclString("pin_access -verbose 1")
    print("PAOK")
except Exception as e:                       # DRT-0073: a pin without access point stops pin_access
    print("PAERR", e)
for inst in design.getBlock().getInsts():
    m = inst.getMaster()
    flip = inst.getOrient() in ("MX", "R180")
    mirror = inst.getOrient() in ("MY", "R180")
    for it in inst.getITerms():
        mt = it.getMTerm()
        if mt.getSigType() in ("POWER", "GROUND"):
            continue
        pts = []
        for ap in it.getPrefAccessPoints():
            x, y = ap.getPoint()
            # the point is relative to the instance's origin, in the placed orientation
            if flip:
                y = m.getHeight() - y
            if mirror:
                x = m.getWidth() - x
            pts.append(f"{{x}},{{y}}")
        print("PA", m.getName(), mt.getName(), " ".join(pts) or "-")
"""


def _def_text(macros, tracks: dict, site: str, site_w: float, row_h: float, skip=frozenset()) -> str:
    """A DEF with one row per cell (each cell at x = one site in, its own row) and every signal
    pin on its own one-terminal net, plus TRACKS from `tracks`."""
    widths = [m.size[0] for m in macros]
    width = max(widths) + 4 * site_w
    nsites = int(round(width / site_w))
    die_w, die_h = nsites * site_w, (len(macros) + 2) * row_h
    L = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pa ;", "UNITS DISTANCE MICRONS 1000 ;",
         f"DIEAREA ( 0 0 ) ( {_i(die_w)} {_i(die_h)} ) ;"]
    for r in range(len(macros) + 2):
        orient = "N" if r % 2 == 0 else "FS"
        L.append(f"ROW row{r} {site} 0 {_i(r * row_h)} {orient} DO {nsites} BY 1 STEP {_i(site_w)} 0 ;")
    order = [l for l in METAL_ORDER if l in tracks]
    for name in order:
        # preferred direction from `tracks`; the other direction (OpenROAD wants both) from the
        # nearest layer whose preferred direction it is
        for d in ("VERTICAL", "HORIZONTAL"):
            near = sorted((abs(order.index(l) - order.index(name)), l) for l in order if tracks[l].direction == d)
            if not near:
                continue
            tr = tracks[near[0][1]]
            if d == "VERTICAL":
                n = int((die_w - tr.offset) // tr.pitch) + 1
                L.append(f"TRACKS X {_i(tr.offset)} DO {n} STEP {_i(tr.pitch)} LAYER {name} ;")
            else:
                n = int((die_h - tr.offset) // tr.pitch) + 1
                L.append(f"TRACKS Y {_i(tr.offset)} DO {n} STEP {_i(tr.pitch)} LAYER {name} ;")
    L.append(f"COMPONENTS {len(macros)} ;")
    for k, m in enumerate(macros):
        r = k + 1
        orient = "N" if r % 2 == 0 else "FS"
        L.append(f"- u{k} {m.name} + PLACED ( {_i(2 * site_w)} {_i(r * row_h)} ) {orient} ;")
    L.append("END COMPONENTS")
    nets = [(k, p.name) for k, m in enumerate(macros) for p in m.pins.values()
            if (p.use or "SIGNAL") not in SKIP_USE and any(s.layer in METAL_ORDER for s in p.ports)
            and (m.name, p.name) not in skip]
    L.append(f"NETS {len(nets)} ;")
    for k, pn in nets:
        L.append(f"- n{k}_{re.sub(r'[^A-Za-z0-9_]', '_', pn)} ( u{k} {pn} ) ;")
    L += ["END NETS", "END DESIGN"]
    return "\n".join(L) + "\n"


def openroad_counts(lef_path, tlef_path, macros, tracks, site, site_w, row_h, keep: Path | None = None):
    """Run OpenROAD's pin_access on one instance of each cell (each signal pin on its own net).

    Returns ({(cell, pin): [(x, y) um, ...]}, seconds): the preferred access point OpenROAD chose
    per pin in cell coordinates, [] for a pin OpenROAD found no access point for (DRT-0073; those
    pins are then left off the nets and pin_access is run again for the others)."""
    exe = shutil.which("openroad")
    if not exe:
        raise BadInput("--openroad: `openroad` is not on PATH")
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="pinaccess_") as td:
        d = Path(keep) if keep else Path(td)
        d.mkdir(parents=True, exist_ok=True)
        text = Path(tlef_path).read_text(errors="replace")
        if not re.search(r"^\s*SITE\s+" + re.escape(site) + r"\s*$", text, re.M):
            site_def = (f"SITE {site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {site_w:.3f} BY {row_h:.3f} ;\n"
                        f"END {site}\n\n")
            text = re.sub(r"^(LAYER\s+\S+\s*\n)", site_def + r"\1", text, count=1, flags=re.M)
        (d / "tech.lef").write_text(text)
        # cell LEF without SITE blocks (the tech LEF has the site)
        ltext = Path(lef_path).read_text(errors="replace")
        ltext = re.sub(r"^SITE\s+(\S+)\s*\n.*?^END\s+\1\s*\n", "", ltext, flags=re.S | re.M)
        (d / "cells.lef").write_text(ltext)
        (d / "pa.py").write_text(OR_PY.format(bottom="met1"))
        zero, out, logs = set(), {}, []
        for attempt in range(2):
            (d / "pa.def").write_text(_def_text(macros, tracks, site, site_w, row_h, zero))
            p = subprocess.run([exe, "-python", "-no_init", "-no_splash", "-exit", "pa.py"], capture_output=True,
                               text=True, timeout=3600, cwd=d)
            log = p.stdout + p.stderr
            logs.append(log)
            failed = {(c, pn) for _, pn, c in re.findall(r"DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)", log)}
            if not failed - zero:
                break
            zero |= failed
        (d / "openroad.log").write_text("\n".join(logs))
    if "PAOK" not in log or (failed - zero):
        tail = "\n".join(log.splitlines()[-15:])
        raise ToolError(f"openroad pin_access failed (exit {p.returncode}):\n{tail}")
    for line in log.splitlines():
        if line.startswith("PA "):
            _, cell, pin, *pts = line.split()
            out[(cell, pin)] = [] if pts == ["-"] else [tuple(int(v) / DBU for v in q.split(",")) for q in pts]
    for k in zero:
        out[k] = []
    stats = dict(re.findall(r"#(stdCell\w+)\s*=\s*(\d+)", log))
    return out, round(time.monotonic() - t0, 1), stats


def _flow_path(p) -> str:
    """show_path, or $FLOW_HOME/... for a file of the OpenROAD flow."""
    root = os.environ.get("FLOW_HOME")
    if root:
        try:
            return "$FLOW_HOME/" + str(Path(p).resolve().relative_to(Path(root).resolve()))
        except ValueError:
            pass
    return show_path(p)


# ------------------------------------------------------------------ CLI
def add_arguments(p):
    p.add_argument("--lef", required=True, type=Path, help="library cell LEF")
    p.add_argument("--tlef", type=Path, default=None,
                   help="tech LEF with layers and fixed vias (default: $PDK_ROOT sky130_fd_sc_hd__nom.tlef)")
    p.add_argument("--tracks", default=None,
                   help="'techlef' (the tech LEF's layer PITCH/OFFSET, the default) or an OpenROAD platform's "
                        "make_tracks.tcl file")
    p.add_argument("--cells", nargs="*", default=[], help="cell names or globs (default: all LEF macros)")
    p.add_argument("--min-access", type=int, default=2, help="access points a pin needs (default 2)")
    p.add_argument("--openroad", action="store_true", help="cross-check with OpenROAD's pin_access")
    p.add_argument("--keep", type=Path, default=None, help="keep the OpenROAD DEF, script and log here")
    p.add_argument("--report-only", action="store_true",
                   help="write every finding as severity info (for a library we do not own)")
    p.add_argument("--stem", default=None, help="report file stem (default: pinaccess)")


def run(args) -> Report:
    t0 = time.monotonic()
    tlef = args.tlef or _default_tlef()
    lef = leflib.parse(args.lef)
    tech = parse_tech(tlef)
    cells = select_cells(list(lef.macros), split_cells(args.cells), "LEF")
    mode = args.tracks or "techlef"
    if mode == "techlef":
        tracks, track_src = tracks_techlef(tech), f"{show_path(tlef)} PITCH/OFFSET"
    else:
        tracks, track_src = tracks_make_tracks(mode, tech), _flow_path(mode)
    rep = Report("pinaccess", {"lef": show_path(args.lef), "tlef": show_path(tlef), "tracks": track_src,
                               "cells": " ".join(split_cells(args.cells)) or "all",
                               "min_access": args.min_access, "openroad": bool(args.openroad),
                               "report_only": bool(args.report_only)})
    sev = "error"
    rows, ours, points = [], {}, {}
    n_pins = n_short = 0
    for name in cells:
        m = lef.macros[name]
        res = pin_access(m, tech, tracks)
        rep.cells += 1
        per_pin = {}
        for r in res:
            per_pin.setdefault(r.pin, []).append(r)
        short = []
        for pin, rs in per_pin.items():
            n = sum(len(r.points) for r in rs)
            ours[(name, pin)] = n
            points[(name, pin)] = [p for r in rs for p in r.points]
            n_pins += 1
            if n < args.min_access:
                short.append(pin)
                n_short += 1
                r0 = rs[0]
                cand = sum(r.candidates for r in rs)
                blocked = {k: sum(r.blocked[k] for r in rs) for k in r0.blocked}
                pts = "; ".join(f"({x:.3f}, {y:.3f}) {v}" for r in rs for x, y, v in r.points) or "none"
                where = rs[0].points[0][:2] if rs[0].points else None
                rep.add(name, "pinaccess.too_few", sev,
                        f"pin {pin}: {n} access point(s) < {args.min_access} ({cand} on-track points on the "
                        f"pin, blocked: via outside pin {blocked['via_outside_pin']}, spacing to other "
                        f"pins/OBS {blocked['spacing']}); points: {pts}",
                        net=pin, layer="/".join(r.layer for r in rs), where=where)
        counts = ", ".join(f"{p}:{ours[(name, p)]}" for p in per_pin)
        rows.append([name, len(per_pin), min((ours[(name, p)] for p in per_pin), default="-"),
                     len(short), counts or "-"])
    rep.tables.append(("Access points per pin", ["cell", "signal pins", "min", f"pins < {args.min_access}",
                                                 "access points per pin"], rows))
    rep.notes.append(f"{n_pins} signal pins in {rep.cells} cells, {n_short} with fewer than {args.min_access} "
                     f"access points; tracks from {track_src}; vias: "
                     + ", ".join(v.name for v in tech.vias if v.lower in ("li1", "met1")) + ".")
    rep.notes.append("An access point is an intersection of the horizontal and vertical tracks of the via's "
                     "metal pair (li1/met1 pins: met1 x met2) inside the pin, where a fixed via's lower shape "
                     "lies inside the pin and its upper pad keeps the upper layer's spacing to other pins and "
                     "OBS. Not checked: neighbouring cells, cut-to-cut spacing, minimum area of the pad, "
                     "off-track or via-in-pin points a router may also use.")
    if args.openroad:
        macros = [lef.macros[c] for c in cells]
        site = lef.macros[cells[0]].site
        s, _ = leflib.find_site(site, lef, [tlef])
        if s is None or not s.size:
            raise BadInput(f"{show_path(args.lef)}: SITE {site} not defined in the LEF or the tech LEF")
        theirs, secs, stats = openroad_counts(args.lef, tlef, macros, tracks, site, s.size[0], s.size[1],
                                              args.keep)
        dis = []
        sev_w = "warning"
        for key, n in ours.items():
            if key not in theirs:
                continue
            o = theirs[key]
            mine = {(round(x, 3), round(y, 3)) for x, y, _ in points[key]}
            why = None
            if not o and n:
                why = f"OpenROAD found no access point, here {n}"
            elif o and not n:
                why = f"OpenROAD accesses it at ({o[0][0]:.3f}, {o[0][1]:.3f}), here no on-track point"
            elif o and (round(o[0][0], 3), round(o[0][1], 3)) not in mine:
                why = (f"OpenROAD's preferred access point ({o[0][0]:.3f}, {o[0][1]:.3f}) is not one of the "
                       f"{n} on-track points here")
            if why:
                dis.append([key[0], key[1], n, "none" if not o else f"({o[0][0]:.3f}, {o[0][1]:.3f})", why])
                rep.add(key[0], "pinaccess.openroad_disagrees", sev_w, f"pin {key[1]}: {why}", net=key[1],
                        where=o[0] if o else None)
        agree0 = sum(1 for k, n in ours.items() if k in theirs and not n and not theirs[k])
        rep.tables.append((f"OpenROAD pin_access cross-check ({secs} s)",
                           ["cell", "pin", "ours", "OpenROAD preferred point", "disagreement"],
                           dis or [["-", "-", "-", "-", "none"]]))
        rep.notes.append(f"OpenROAD pin_access on one instance per cell ({secs} s): {len(theirs)} pins, "
                         f"{sum(1 for v in theirs.values() if not v)} without access point "
                         f"({agree0} of them also without one here), {len(dis)} disagreements; "
                         f"its statistics: " + ", ".join(f"{k} {v}" for k, v in stats.items())
                         + ". OpenROAD reports only the preferred point per pin, so the comparison is "
                         "zero/non-zero access and whether its point is one of ours. OpenROAD also takes off-track "
                         "points and vias whose lower shape overhangs the pin; those pins show up here.")
    return rep
