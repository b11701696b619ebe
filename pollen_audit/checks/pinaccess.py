"""Pin access: access points per signal pin, counted as a router would.

Works on any library LEF with a tech LEF. For each signal pin (USE POWER/GROUND pins and pins on
non-routing layers are left out) and each routing layer L the pin has shapes on:

* candidate points lie on the tracks of the via's upper layer U in its preferred direction (the
  access tracks: a met1 track for li1 pins, a met2 track for met1 pins). On-track points are the
  intersections with the crossing tracks of the via's metal pair (li1 and met1 pins: met1 x met2
  tracks; a metN pin, N >= 2: metN x metN+1), in the cell's own coordinates. An access track with
  no on-track point is then tried, like OpenROAD does, at off-track positions along it: half-way
  between two crossing tracks, the centre of each pin shape and each via's lower shape flush with
  a pin shape's edge (on the 5 nm grid); the first clean one counts as one off-track point. Tracks
  come from the tech LEF's layer PITCH/OFFSET and DIRECTION (``--tracks techlef``, the default) or
  from an OpenROAD platform's ``make_tracks.tcl`` (a file path; the preferred direction of each
  layer is taken from the tech LEF);
* at a candidate point each of the tech LEF's fixed vias from L to the next layer up U
  (``VIA ... DEFAULT``: L1M1_PR, L1M1_PR_R, ... for li1; M1M2_PR, ... for met1) is placed with its
  origin on the point; the point is an access point when one of them is DRC-clean against the
  cell's other shapes under this rule set, all values read from the tech LEF:

  - ``pad_off_pin``: the via's lower shape (its L rectangles) must touch or overlap the pin's L shapes
    (it may extend the pin: the via's origin need not lie on the pin);
  - ``lower_spacing``: the lower shape keeps L's spacing to every other net's L shapes (the other pins,
    power pins included, and the OBS on L): Euclidean distance >= the SPACING / SPACINGTABLE value
    (a SPACINGTABLE row applies when the wider of the two shapes is at least its WIDTH, the width of
    the via shape being its narrower side; an other-net shape counts as wide in its parts at least that
    wide);
    of a row's PARALLELRUNLENGTH columns the largest value is used; touching is a short;
  - ``lower_width``: the pin merged with the lower shape has no part narrower than L's minimum width
    (MINWIDTH, else WIDTH) that the pin alone did not have (a pad touching the pin at a corner fails);
  - ``lower_notch``: the merged shape has no same-net gap (notch) narrower than L's first spacing value
    that the pin alone did not have;
  - ``lower_area``: the merged shape the pad belongs to has at least L's AREA;
  - ``upper_spacing``: the via's upper pad (its U rectangles) keeps U's spacing (same table rule) to
    every other pin's and every OBS shape on U (the pin's own U shapes are the same net).

  Not checked: the cut layer (cut-to-cut spacing; the cells' OBS hold no cuts to space to), minimum
  step, end-of-line rules, the upper pad's area (a router extends the pad with its wire), neighbouring
  cells, and planar (via-less) access on the pin's own layer.

A pin with fewer than ``--min-access`` (default 2) access points (on-track plus off-track) is a
finding (``pinaccess.too_few``, naming the pin and, per rule above, how many on-track points it
blocked). ``PinResult.points`` holds the on-track points alone (our own library's flow asks for
those).

``--openroad`` runs OpenROAD's detailed-router pin access (``pin_access -min_access_points 1``) on
one instance of every selected cell, all in one OpenROAD session (``--jobs`` threads), and reads every
access point it generated (odb ``dbBlock.getAccessPoints``). The two agree on a pin when both reach it
(>= 1 point) or neither does. Each disagreement is a ``pinaccess.openroad_disagrees`` warning with its
reason: for a pin OpenROAD reaches and we do not, where OpenROAD's points are (on-track points carry
the rule that blocked our via there, off-track ones say so); for a pin we reach and OpenROAD does not,
our points. The counts (pins, reached by each, agreement) are a table in the Markdown and the
``openroad`` object of the JSON.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import env
from ..formats import lef as leflib
from ..formats.gds import select_cells, show_path, split_cells
from ..report import BadInput, Report, ToolError, require_file

DBU = 1000                       # integer nm
METAL_ORDER = ["li1", "met1", "met2", "met3", "met4", "met5"]
SKIP_USE = {"POWER", "GROUND"}
RULES = ("pad_off_pin", "lower_spacing", "lower_width", "lower_notch", "lower_area", "upper_spacing")


def _default_tlef() -> Path:
    return env.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def default_jobs() -> int:
    return max(1, min(8, os.cpu_count() or 1))


def _i(v: float) -> int:
    return int(round(v * DBU))


# ------------------------------------------------------------------ tech LEF (layers, rules, fixed vias)
@dataclass
class TechLayer:
    name: str
    type: str
    direction: str | None = None
    pitch: tuple | None = None       # (x, y) or (p,)
    offset: tuple | None = None
    spacing: float | None = None     # the first (smallest-width) spacing value, um
    spacing_rows: list = field(default_factory=list)   # [(width_um, spacing_um)] ascending width
    min_width: float | None = None   # MINWIDTH, else WIDTH, um
    area: float | None = None        # AREA, um2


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


def _spacing_rows(body: str) -> list:
    """[(width, spacing)] from `SPACING s ;` (plain, no qualifiers) or a SPACINGTABLE PARALLELRUNLENGTH
    (each WIDTH row: the largest of its values)."""
    st = re.search(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+([\d.\s]+?)\s*WIDTH(.*?);", body, re.S)
    if st:
        n_prl = len(st.group(1).split())
        rows = []
        for row in re.split(r"\bWIDTH\b", "WIDTH" + st.group(2))[1:]:
            vals = [float(v) for v in row.split()]
            if len(vals) >= 2:
                rows.append((vals[0], max(vals[1:1 + n_prl])))
        return sorted(rows)
    s = re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M)
    return [(0.0, float(s.group(1)))] if s else []


def _layer(name: str, body: str) -> TechLayer | None:
    ty = re.search(r"\bTYPE\s+(\w+)\s*;", body)
    if not ty:
        return None
    tl = TechLayer(name, ty.group(1).upper())
    d = re.search(r"\bDIRECTION\s+(\w+)\s*;", body)
    tl.direction = d.group(1).upper() if d else None
    p = re.search(r"\bPITCH\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body)
    if p:
        tl.pitch = tuple(float(g) for g in p.groups() if g)
    o = re.search(r"\bOFFSET\s+([\d.]+)(?:\s+([\d.]+))?\s*;", body)
    if o:
        tl.offset = tuple(float(g) for g in o.groups() if g)
    tl.spacing_rows = _spacing_rows(body)
    tl.spacing = tl.spacing_rows[0][1] if tl.spacing_rows else None
    w = re.search(r"^\s*MINWIDTH\s+([\d.]+)\s*;", body, re.M) or re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", body, re.M)
    tl.min_width = float(w.group(1)) if w else None
    a = re.search(r"^\s*AREA\s+([\d.]+)\s*;", body, re.M)
    tl.area = float(a.group(1)) if a else None
    return tl


def parse_tech(path) -> Tech:
    path = require_file(path, "lef")
    text = path.read_text(errors="replace")
    text = "\n".join(l.split("#", 1)[0] for l in text.splitlines())
    layers = {}
    for m in re.finditer(r"^\s*LAYER\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.S | re.M):
        tl = _layer(m.group(1), m.group(2))
        if tl:
            layers[tl.name] = tl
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


def _via_region(rects, x: int, y: int) -> db.Region:
    r = db.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(db.Box(x + _i(x0), y + _i(y0), x + _i(x1), y + _i(y1)))
    r.merge()
    return r


def _narrow_side(r: db.Region) -> int:
    b = r.bbox()
    return min(b.width(), b.height())


def _wide_part(reg: db.Region, w_dbu: int) -> db.Region:
    """The parts of `reg` at least `w_dbu` wide (an opening by w/2, 1 nm short)."""
    if w_dbu <= 0:
        return reg
    h = max(0, w_dbu // 2 - 1)
    return reg.sized(-h).sized(h) & reg


@dataclass
class _SpacingTargets:
    """Other-net shapes on one layer, with the wide parts each SPACINGTABLE row applies to (dbu)."""
    rows: list                       # [(width, spacing, Region of the others at least that wide)]

    @classmethod
    def build(cls, others: db.Region, layer: TechLayer, window: db.Box) -> "_SpacingTargets":
        rows = []
        for w_um, s_um in (layer.spacing_rows or [(0.0, 0.0)]):
            wide = _wide_part(others, _i(w_um)) if w_um > 0 else others
            rows.append((_i(w_um), _i(s_um), wide & db.Region(window)))
        return cls(rows)

    def clear(self, pad: db.Region) -> bool:
        """True when `pad` neither touches nor comes closer than the applicable spacing to any target."""
        pad_w = _narrow_side(pad)
        for w, s, wide in self.rows:
            target = self.rows[0][2] if pad_w >= w else wide
            if target.is_empty():
                continue
            if not pad.interacting(target).is_empty():
                return False
            if s and pad.separation_check(target, s).count():
                return False
        return True


def _new_violation(checked: db.EdgePairs, pad: db.Region) -> bool:
    """Any violation (edge pair) of `checked` with an edge on or touching the via pad."""
    for ep in checked.each():
        if not db.Edges([ep.first, ep.second]).interacting(pad).is_empty():
            return True
    return False


@dataclass
class _PinGeom:
    pin: db.Region                   # the pin's shapes on the lower layer L (merged)
    lower: _SpacingTargets           # other nets on L
    upper: _SpacingTargets           # other nets on U
    min_width: int
    notch: int
    area: float                      # dbu2


def _check_via(v: Via, x: int, y: int, g: _PinGeom) -> str | None:
    """None when via `v` at (x, y) is clean under the module's rule set, else the first rule it breaks."""
    low = _via_region(v.shapes.get(v.lower, []), x, y)
    if g.pin.interacting(low).is_empty():
        return "pad_off_pin"
    if not g.lower.clear(low):
        return "lower_spacing"
    merged = (g.pin + low).merged()
    if g.min_width and _new_violation(merged.width_check(g.min_width), low):
        return "lower_width"
    if g.notch and _new_violation(merged.space_check(g.notch), low):
        return "lower_notch"
    if g.area and merged.interacting(low).area() < g.area:
        return "lower_area"
    if not g.upper.clear(_via_region(v.shapes.get(v.upper, []), x, y)):
        return "upper_spacing"
    return None


@dataclass
class PinResult:
    pin: str
    layer: str
    candidates: int                 # on-track points where a via's lower shape touches the pin
    points: list                    # [(x_um, y_um, via)] on-track access points
    blocked: dict                   # rule -> on-track candidates it blocked (the rule of the via that got furthest)
    rejected: dict = field(default_factory=dict)   # (x_um, y_um) -> "via: rule" for each blocked point tried
    off_track: list = field(default_factory=list)  # [(x_um, y_um, via)] one per access track without on-track point

    @property
    def count(self) -> int:
        return len(self.points) + len(self.off_track)


def _try_point(vias: list, x: int, y: int, g) -> tuple[str | None, str, str]:
    """(via name, "", "") for the first clean via at (x, y), else (None, rule, via) of the via that got furthest."""
    why = []
    for v in vias:
        rule = _check_via(v, x, y, g)
        if rule is None:
            return v.name, "", ""
        why.append((RULES.index(rule), rule, v.name))
    _, rule, vname = max(why)
    return None, rule, vname


def _along_track(pin_r: db.Region, cross: Track, vias: list, L: str, horizontal: bool) -> list[int]:
    """Off-track positions along an access track, the kinds OpenROAD tries: half-way between two crossing
    tracks, the centre of each pin shape, and each via's lower shape flush with a pin shape's edge (dbu)."""
    out = set()
    for poly in pin_r.each():
        b = poly.bbox()
        lo, hi = (b.left, b.right) if horizontal else (b.bottom, b.top)
        out.add((lo + hi) // 2)
        for v in vias:
            for r in v.shapes.get(L, []):
                a0, a1 = (_i(r[0]), _i(r[2])) if horizontal else (_i(r[1]), _i(r[3]))
                out |= {lo - a0, hi - a1}
        half = Track(cross.direction, cross.pitch, cross.offset + cross.pitch / 2)
        out |= set(track_coords(half, lo / DBU, hi / DBU))
    on = set(track_coords(cross, min(out, default=0) / DBU, max(out, default=0) / DBU))
    grid = 5                                     # nm, the manufacturing grid
    return sorted({round(c / grid) * grid for c in out} - on)


def _pin_layer_access(pin: str, L: str, vias: list, tech: Tech, tracks: dict, reg: dict, obs: dict) -> PinResult:
    U = vias[0].upper
    h_tr, v_tr = _track_pair(tech, tracks, L, U)
    pin_r = reg[L][pin]
    bb = pin_r.bbox()
    lows = [r for v in vias for r in v.shapes.get(L, [])]
    ext_x = max(max(abs(r[0]), abs(r[2])) for r in lows)
    ext_y = max(max(abs(r[1]), abs(r[3])) for r in lows)
    xs = track_coords(v_tr, bb.left / DBU - ext_x, bb.right / DBU + ext_x)
    ys = track_coords(h_tr, bb.bottom / DBU - ext_y, bb.top / DBU + ext_y)
    lay_L, lay_U = tech.layers[L], tech.layers[U]
    reach = max([s for l in (lay_L, lay_U) for _, s in l.spacing_rows] + [0.0]) + max(ext_x, ext_y) + 1.0
    window = bb.enlarged(_i(reach), _i(reach))
    g = _PinGeom(pin_r, _SpacingTargets.build(_others(reg, obs, L, pin), lay_L, window),
                 _SpacingTargets.build(_others(reg, obs, U, pin), lay_U, window),
                 _i(lay_L.min_width or 0), _i(lay_L.spacing or 0), (lay_L.area or 0) * DBU * DBU)
    res = PinResult(pin, L, 0, [], {k: 0 for k in RULES if k != "pad_off_pin"})
    for x in xs:
        for y in ys:
            found, rule, vname = _try_point(vias, x, y, g)
            if found:
                res.candidates += 1
                res.points.append((x / DBU, y / DBU, found))
            elif rule != "pad_off_pin":       # pad_off_pin: no via touches the pin here, not a candidate
                res.candidates += 1
                res.blocked[rule] += 1
                res.rejected[(x / DBU, y / DBU)] = f"{vname}: {rule}"
    # off-track: along each track of the upper layer's preferred direction that has no on-track point
    u_horizontal = tech.layers[U].direction != "VERTICAL"
    access, cross = (ys, v_tr) if u_horizontal else (xs, h_tr)
    used = {(_i(p[1]) if u_horizontal else _i(p[0])) for p in res.points}
    free = _along_track(pin_r, cross, vias, L, u_horizontal)
    for t in access:
        if t in used:
            continue
        for c in free:
            x, y = (c, t) if u_horizontal else (t, c)
            found, rule, vname = _try_point(vias, x, y, g)
            if found:
                res.off_track.append((x / DBU, y / DBU, found))
                break
            if rule != "pad_off_pin":
                res.rejected[(x / DBU, y / DBU)] = f"{vname}: {rule}"
    return res


def _layer_shapes(macro) -> tuple[dict, dict]:
    """({layer: {pin: Region}}, {layer: OBS Region})."""
    by_layer, obs = {}, {}
    for pin in macro.pins.values():
        for s in pin.ports:
            by_layer.setdefault(s.layer, {}).setdefault(pin.name, []).append(s)
    for s in macro.obs:
        obs.setdefault(s.layer, []).append(s)
    reg = {l: {n: _region(ss) for n, ss in d.items()} for l, d in by_layer.items()}
    return reg, {l: _region(ss) for l, ss in obs.items()}


def _others(reg: dict, obs: dict, layer: str, pin: str) -> db.Region:
    out = db.Region()
    for n, r in reg.get(layer, {}).items():
        if n != pin:
            out += r
    out += obs.get(layer, db.Region())
    return out.merged()


def _track_pair(tech: Tech, tracks: dict, L: str, U: str) -> tuple[Track, Track]:
    pair = [U, METAL_ORDER[METAL_ORDER.index(U) + 1]] if L in ("li1", "met1") else [L, U]
    if L == "met1":
        pair = ["met1", "met2"]
    trs = [tracks.get(l) for l in pair]
    hs = [t for t in trs if t and t.direction == "HORIZONTAL"]
    vs = [t for t in trs if t and t.direction == "VERTICAL"]
    if not hs or not vs:
        raise BadInput(f"no horizontal and vertical tracks for layers {pair} (tracks known: {sorted(tracks)})")
    return hs[0], vs[0]


def pin_access(macro, tech: Tech, tracks: dict) -> list[PinResult]:
    """Access points of every signal pin of `macro` (one result per pin and pin layer)."""
    reg, obs = _layer_shapes(macro)
    results = []
    for pin in macro.pins.values():
        if (pin.use or "SIGNAL") in SKIP_USE:
            continue
        layers = sorted({s.layer for s in pin.ports if s.layer in METAL_ORDER}, key=METAL_ORDER.index)
        for L in layers:
            vias = [v for v in tech.vias if v.lower == L and v.shapes.get(L)]
            if vias:
                results.append(_pin_layer_access(pin.name, L, vias, tech, tracks, reg, obs))
    return results


# ------------------------------------------------------------------ OpenROAD cross-check
OR_PY = r"""
from openroad import Tech, Design
tech = Tech()
tech.readLef("tech.lef")
tech.readLef("cells.lef")
design = Design(tech)
design.readDef("pa.def")
design.evalTclString("set_thread_count {threads}")
design.evalTclString("set_routing_layers -signal {bottom}-met3")
try:
    design.evalTclString("pin_access -min_access_points 1")
    print("PAOK")
except Exception as e:                       # DRT-0073: a pin without access point stops pin_access
    print("PAERR", e)
block = design.getBlock()
frame = {{}}
for inst in block.getInsts():
    m = inst.getMaster()
    o = str(inst.getOrient())
    frame[m.getName()] = (o in ("MX", "R180"), o in ("MY", "R180"), m.getWidth(), m.getHeight())


def cell_xy(master, x, y):
    # access points are relative to the instance's origin, in the placed orientation
    flip, mirror, w, h = frame[master]
    return (w - x if mirror else x), (h - y if flip else y)


for ap in block.getAccessPoints():
    mp = ap.getMPin()
    if mp is None:
        continue
    mt = mp.getMTerm()
    name = mt.getMaster().getName()
    if name in frame:
        x, y = cell_xy(name, *ap.getPoint())
        print("AP", name, mt.getName(), x, y, ap.getLayer().getName())
for inst in block.getInsts():
    m = inst.getMaster()
    for it in inst.getITerms():
        mt = it.getMTerm()
        if mt.getSigType() in ("POWER", "GROUND"):
            continue
        pts = ["%d,%d" % cell_xy(m.getName(), *ap.getPoint()) for ap in it.getPrefAccessPoints()]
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



@dataclass
class OpenRoadAccess:
    points: dict                     # (cell, pin) -> [(x_um, y_um, layer)] every access point OpenROAD generated
    preferred: dict                  # (cell, pin) -> [(x_um, y_um)] the point its pattern chose
    seconds: float
    threads: int
    stats: dict


def _or_workdir(d: Path, lef_path, tlef_path, site, site_w, row_h, threads):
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
    (d / "pa.py").write_text(OR_PY.format(bottom="met1", threads=threads))


def _parse_or_log(log: str) -> tuple[dict, dict]:
    points, pref = {}, {}
    for line in log.splitlines():
        if line.startswith("AP "):
            _, cell, pin, x, y, layer = line.split()
            points.setdefault((cell, pin), []).append((int(x) / DBU, int(y) / DBU, layer))
        elif line.startswith("PA "):
            _, cell, pin, *pts = line.split()
            pref[(cell, pin)] = [] if pts == ["-"] else [tuple(int(v) / DBU for v in q.split(",")) for q in pts]
            points.setdefault((cell, pin), [])
    return points, pref


def openroad_access(lef_path, tlef_path, macros, tracks, site, site_w, row_h, keep: Path | None = None,
                    threads: int = 1, skip=frozenset()) -> OpenRoadAccess:
    """Run OpenROAD's pin_access on one instance of each cell (each signal pin on its own net), all cells in
    one session with `threads` threads. A pin OpenROAD stops on (DRT-0073, no access point) is taken off
    the nets and the session run again for the others; it is reported with no points. `skip`: (cell, pin)
    left off the nets from the start (pins we do not evaluate). The cells go in with the most signal pins
    first: OpenROAD's access-pattern step takes longest on those, and it then starts them first."""
    exe = shutil.which("openroad")
    if not exe:
        raise BadInput("--openroad: `openroad` is not on PATH")
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="pinaccess_") as td:
        d = Path(keep) if keep else Path(td)
        d.mkdir(parents=True, exist_ok=True)
        _or_workdir(d, lef_path, tlef_path, site, site_w, row_h, threads)
        zero, logs = set(skip), []
        macros = sorted(macros, key=lambda m: -sum((p.use or "SIGNAL") not in SKIP_USE for p in m.pins.values()))
        for attempt in range(3):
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
    points, pref = _parse_or_log(log)
    for k in zero - set(skip):
        points[k], pref[k] = [], []
    stats = dict(re.findall(r"#(stdCell\w+)\s*=\s*(\d+)", log))
    return OpenRoadAccess(points, pref, round(time.monotonic() - t0, 1), threads, stats)


def _on_track(tech: Tech, tracks: dict, layer: str, x_um: float, y_um: float) -> bool:
    vias = [v for v in tech.vias if v.lower == layer]
    if not vias:
        return False
    h_tr, v_tr = _track_pair(tech, tracks, layer, vias[0].upper)
    return _i(x_um) in track_coords(v_tr, x_um, x_um) and _i(y_um) in track_coords(h_tr, y_um, y_um)


def _or_only_reason(theirs: list, results: list, tech: Tech, tracks: dict) -> str:
    """Why a pin OpenROAD reaches has none of our points: each OpenROAD point, on-track or not, and the
    rule that blocked our via there (or that we did not try that position)."""
    rejected = {(round(x, 3), round(y, 3)): why for r in results for (x, y), why in r.rejected.items()}
    parts = []
    for x, y, layer in theirs[:4]:
        kind = "on-track" if _on_track(tech, tracks, layer, x, y) else "off-track"
        why = rejected.get((round(x, 3), round(y, 3)))
        if why:
            parts.append(f"({x:.3f}, {y:.3f}) {layer} {kind}: blocked here by {why}")
        elif kind == "on-track":
            parts.append(f"({x:.3f}, {y:.3f}) {layer} on-track: no via's lower shape touches the pin there")
        else:
            parts.append(f"({x:.3f}, {y:.3f}) {layer} off-track: a position not tried here")
    more = f" (+{len(theirs) - 4} more)" if len(theirs) > 4 else ""
    return "OpenROAD reaches it, here 0 points: " + "; ".join(parts) + more


def compare(ours: dict, theirs: OpenRoadAccess, tech: Tech, tracks: dict) -> dict:
    """Agreement per pin between our access points and OpenROAD's. `ours`: (cell, pin) -> [PinResult]."""
    both = neither = pts_on = pts_ours = 0
    or_only, ours_only, pts_blocked = [], [], []
    for key, results in ours.items():
        if key not in theirs.points:
            continue
        o = theirs.points[key]
        mine = [p for r in results for p in r.points + r.off_track]
        mine_xy = {(round(x, 3), round(y, 3)) for x, y, _ in mine}
        rejected = {(round(x, 3), round(y, 3)): why for r in results for (x, y), why in r.rejected.items()}
        for x, y, layer in o:
            if not _on_track(tech, tracks, layer, x, y):
                continue
            pts_on += 1
            xy = (round(x, 3), round(y, 3))
            if xy in mine_xy:
                pts_ours += 1
            else:
                pts_blocked.append({"cell": key[0], "pin": key[1], "layer": layer, "where": list(xy),
                                    "reason": rejected.get(xy, "no via's lower shape touches the pin there")})
        if o and mine:
            both += 1
        elif not o and not mine:
            neither += 1
        elif o:
            or_only.append({"cell": key[0], "pin": key[1], "ours": 0, "openroad": len(o),
                            "where": list(o[0][:2]), "reason": _or_only_reason(o, results, tech, tracks)})
        else:
            pts = "; ".join(f"({x:.3f}, {y:.3f}) {v}" for x, y, v in mine[:4])
            ours_only.append({"cell": key[0], "pin": key[1], "ours": len(mine), "openroad": 0,
                              "where": list(mine[0][:2]),
                              "reason": f"OpenROAD generated no access point, here {len(mine)}: {pts}"})
    n = both + neither + len(or_only) + len(ours_only)
    return {"pins": n, "openroad_reaches": both + len(or_only), "we_reach": both + len(ours_only),
            "both_reach": both, "neither_reaches": neither, "agree": both + neither,
            "openroad_only": or_only, "ours_only": ours_only,
            "openroad_points": sum(len(v) for k, v in theirs.points.items() if k in ours),
            "openroad_points_on_track": pts_on, "openroad_points_among_ours": pts_ours,
            "openroad_points_blocked_here": pts_blocked,
            "seconds": theirs.seconds, "threads": theirs.threads, "openroad_stats": theirs.stats}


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
class PinAccessReport(Report):
    """The Report, with the OpenROAD agreement counts as the JSON's `openroad` object."""
    openroad: dict | None = None

    def as_json(self) -> dict:
        out = super().as_json()
        if self.openroad is not None:
            out["openroad"] = self.openroad
        return out


def add_arguments(p):
    p.add_argument("--lef", required=True, type=Path, help="library cell LEF")
    p.add_argument("--tlef", type=Path, default=None,
                   help="tech LEF with layers, rules and fixed vias (default: $PDK_ROOT sky130_fd_sc_hd__nom.tlef)")
    p.add_argument("--tracks", default=None,
                   help="'techlef' (the tech LEF's layer PITCH/OFFSET, the default) or an OpenROAD platform's "
                        "make_tracks.tcl file")
    p.add_argument("--cells", nargs="*", default=[], help="cell names or globs (default: all LEF macros)")
    p.add_argument("--min-access", type=int, default=2, help="access points a pin needs (default 2)")
    p.add_argument("--openroad", action="store_true", help="cross-check with OpenROAD's pin_access")
    p.add_argument("--jobs", type=int, default=default_jobs(),
                   help="OpenROAD threads for --openroad (default: the CPU count, at most 8)")
    p.add_argument("--keep", type=Path, default=None, help="keep the OpenROAD DEF, script and log here")
    p.add_argument("--report-only", action="store_true",
                   help="write every finding as severity info (for a library we do not own)")
    p.add_argument("--stem", default=None, help="report file stem (default: pinaccess)")


def _too_few(rep, name: str, pin: str, rs: list, n: int, min_access: int):
    cand = sum(r.candidates for r in rs)
    blocked = {k: sum(r.blocked[k] for r in rs) for k in rs[0].blocked}
    why = ", ".join(f"{k} {v}" for k, v in blocked.items() if v) or "nothing"
    pts = "; ".join([f"({x:.3f}, {y:.3f}) {v}" for r in rs for x, y, v in r.points]
                    + [f"({x:.3f}, {y:.3f}) {v} off-track" for r in rs for x, y, v in r.off_track]) or "none"
    where = next((p[:2] for r in rs for p in r.points + r.off_track), None)
    if where is None:
        where = next((xy for r in rs for xy in r.rejected), None)
    rep.add(name, "pinaccess.too_few", "error",
            f"pin {pin}: {n} access point(s) < {min_access} ({cand} on-track points where a via touches the pin; "
            f"on-track blocked by {why}); points: {pts}", net=pin, layer="/".join(r.layer for r in rs), where=where)


def _cross_check(rep, args, lef, tlef, tech, tracks, cells, ours):
    macros = [lef.macros[c] for c in cells]
    site = lef.macros[cells[0]].site
    s, _ = leflib.find_site(site, lef, [tlef])
    if s is None or not s.size:
        raise BadInput(f"{show_path(args.lef)}: SITE {site} not defined in the LEF or the tech LEF")
    # signal pins we do not evaluate (no fixed via up from their layers, e.g. a met5 probe pin) stay off the
    # nets: OpenROAD would stop on them (DRT-0073) and they have nothing to compare
    skip = {(m.name, p.name) for m in macros for p in m.pins.values()
            if (p.use or "SIGNAL") not in SKIP_USE and (m.name, p.name) not in ours}
    theirs = openroad_access(args.lef, tlef, macros, tracks, site, s.size[0], s.size[1], args.keep, args.jobs, skip)
    agr = compare(ours, theirs, tech, tracks)
    agr["pins_not_evaluated"] = [f"{c}/{p}" for c, p in sorted(skip)]
    rows = []
    for d in agr["openroad_only"] + agr["ours_only"]:
        rows.append([d["cell"], d["pin"], d["ours"], d["openroad"], d["reason"]])
        rep.add(d["cell"], "pinaccess.openroad_disagrees", "warning", f"pin {d['pin']}: {d['reason']}",
                net=d["pin"], where=d["where"])
    rep.openroad = agr
    rep.tables.append((f"Agreement with OpenROAD pin_access ({agr['seconds']} s, {agr['threads']} threads)",
                       ["pins", "OpenROAD reaches", "we reach", "both", "neither", "OpenROAD only", "ours only",
                        "OpenROAD points on-track", "of them ours"],
                       [[agr["pins"], agr["openroad_reaches"], agr["we_reach"], agr["both_reach"],
                         agr["neither_reaches"], len(agr["openroad_only"]), len(agr["ours_only"]),
                         f"{agr['openroad_points_on_track']} of {agr['openroad_points']}",
                         agr["openroad_points_among_ours"]]]))
    rep.tables.append(("Disagreements with OpenROAD", ["cell", "pin", "ours", "OpenROAD points", "reason"],
                       rows or [["-", "-", "-", "-", "none"]]))
    by_rule = {}
    for d in agr["openroad_points_blocked_here"]:
        by_rule.setdefault((d["layer"], d["reason"].split(": ")[-1]), []).append(d)
    rep.tables.append(("OpenROAD on-track points that are not ours (pins reached by both; all in the JSON)",
                       ["pin layer", "our rule", "points", "e.g."],
                       [[l, r, len(ds), ", ".join(f"{d['cell']}/{d['pin']} ({d['where'][0]:.3f}, {d['where'][1]:.3f})"
                                                   for d in ds[:3])] for (l, r), ds in sorted(by_rule.items())]
                       or [["-", "-", 0, "-"]]))
    rep.notes.append(f"OpenROAD pin_access -min_access_points 1 on one instance per cell, one session, "
                     f"{agr['threads']} threads ({agr['seconds']} s): the pins agree when both or neither reach "
                     f"them ({agr['agree']} of {agr['pins']}); signal pins with no fixed via up from their layer are not "
                     f"evaluated here and left off OpenROAD's nets ({len(skip)}: "
                     f"{', '.join(agr['pins_not_evaluated'][:5]) or 'none'}). OpenROAD stops generating points for a pin once "
                     f"it has one of the cheapest kind, so its point counts are not compared. odb's Python API does not say "
                     f"whether a point is a via or a planar (via-less, same-layer) access; OpenROAD points on met1 "
                     f"pins that our via rules block may be planar ones. Its statistics: "
                     + ", ".join(f"{k} {v}" for k, v in agr["openroad_stats"].items()) + ".")


def run(args) -> Report:
    tlef = args.tlef or _default_tlef()
    lef = leflib.parse(args.lef)
    tech = parse_tech(tlef)
    cells = select_cells(list(lef.macros), split_cells(args.cells), "LEF")
    mode = args.tracks or "techlef"
    if mode == "techlef":
        tracks, track_src = tracks_techlef(tech), f"{show_path(tlef)} PITCH/OFFSET"
    else:
        tracks, track_src = tracks_make_tracks(mode, tech), _flow_path(mode)
    rep = PinAccessReport("pinaccess", {"lef": show_path(args.lef), "tlef": show_path(tlef), "tracks": track_src,
                                        "cells": " ".join(split_cells(args.cells)) or "all",
                                        "min_access": args.min_access, "openroad": bool(args.openroad),
                                        "report_only": bool(args.report_only)})
    rows, ours = [], {}
    n_pins = n_short = n_zero = n_off = 0
    for name in cells:
        per_pin = {}
        for r in pin_access(lef.macros[name], tech, tracks):
            per_pin.setdefault(r.pin, []).append(r)
        rep.cells += 1
        counts, labels = {}, {}
        for pin, rs in per_pin.items():
            ours[(name, pin)] = rs
            n = counts[pin] = sum(r.count for r in rs)
            off = sum(len(r.off_track) for r in rs)
            labels[pin] = f"{pin}:{n}" + (f" ({off} off-track)" if off else "")
            n_off += off > 0
            n_pins += 1
            n_zero += n == 0
            if n < args.min_access:
                n_short += 1
                _too_few(rep, name, pin, rs, n, args.min_access)
        rows.append([name, len(per_pin), min(counts.values(), default="-"),
                     sum(1 for n in counts.values() if n < args.min_access),
                     ", ".join(labels.values()) or "-"])
    rep.tables.append(("Access points per pin", ["cell", "signal pins", "min", f"pins < {args.min_access}",
                                                 "access points per pin"], rows))
    rep.notes.append(f"{n_pins} signal pins in {rep.cells} cells: {n_zero} with no access point, {n_short} with fewer "
                     f"than {args.min_access}, {n_off} counting off-track points; tracks from {track_src}; vias: "
                     + ", ".join(v.name for v in tech.vias if v.lower in ("li1", "met1")) + ".")
    rep.notes.append("An access point is a place on a track of the via's upper layer (li1 pins: a met1 track, met1 "
                     "pins: a met2 track) where one of the tech LEF's fixed vias is clean: its lower shape touches "
                     "the pin (it may extend it) and keeps the lower layer's spacing (SPACING / SPACINGTABLE by "
                     "width) to other pins and OBS, the pin with the pad keeps the minimum width, notch spacing and "
                     "AREA, and the upper pad keeps the upper layer's spacing to other pins and OBS. On-track points "
                     "sit on a crossing track; an access track without one counts one off-track point when a via "
                     "fits at a half-track, pin-centre or pad-flush position along it (the positions OpenROAD "
                     "tries). Not checked: cut spacing, minimum step, end-of-line rules, neighbouring cells, planar "
                     "(via-less) access.")
    if args.openroad:
        _cross_check(rep, args, lef, tlef, tech, tracks, cells, ours)
    return rep
