"""Stick diagram (cells/<name>/<name>.stick) to Magic .mag converter.

The stick file gives the topology on the template grid: diffusion strips, poly centre
lines, contact positions, li1/met1 centre lines and pin boxes. Everything the kit's rules
fix is added here from ``template``: gate regions, cut sizes, enclosures and pads, cut
arrays on diffusion, rails with their mcons, nwell, implant bands, the cell boundary and
``areaid.standardc``. The format is documented in cells/STICK.md.
"""
from __future__ import annotations

import math
import shlex
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..tools import magic
from . import template as T

DBU = T.GRID_UM               # one database unit = one Magic internal unit at magscale 1 2


class StickError(ValueError):
    """A stick file that cannot be converted: names the file, line and what is wrong."""


def _u(v_um: float) -> int:
    return magic.to_magic(v_um)


def _box(x0, y0, x1, y1) -> kdb.Box:
    return kdb.Box(_u(min(x0, x1)), _u(min(y0, y1)), _u(max(x0, x1)), _u(max(y0, y1)))


@dataclass
class Pin:
    name: str
    box: kdb.Box
    direction: str = "input"
    layer: str = "li1"


@dataclass
class Cell:
    name: str
    sites: int = 0
    lef_class: str = "CORE"
    source: str = ""
    # drawn regions keyed by a Magic type (before plane resolution)
    regions: dict = field(default_factory=dict)
    strips: list = field(default_factory=list)     # (kind, fet_type, box)
    pins: list = field(default_factory=list)
    has_tap: bool = False
    implants: list = field(default_factory=list)   # explicit (NSDM|PSDM, box); empty: full-width bands

    @property
    def width(self) -> float:
        return round(self.sites * T.SITE_W, 4)

    def add(self, mtype: str, shape) -> None:
        reg = self.regions.setdefault(mtype, kdb.Region())
        reg.insert(shape)


# ---------------------------------------------------------------------------- parsing
def _pts(tokens, where):
    pts = []
    for t in tokens:
        try:
            x, y = (float(v) for v in t.split(","))
        except ValueError:
            raise StickError(f"{where}: expected x,y in um, got {t!r}") from None
        pts.append(kdb.Point(_u(x), _u(y)))
    if len(pts) < 2:
        raise StickError(f"{where}: a path needs two or more points")
    return pts


def _path(pts, width_um):
    return kdb.Path(pts, _u(width_um)).polygon()


def _opts(tokens):
    """Split key=value options from positional tokens."""
    pos, kw = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            kw[k] = v
        else:
            pos.append(t)
    return pos, kw


def parse(path: Path) -> Cell:
    text = Path(path).read_text()
    cell = Cell(name="", source=str(path))
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{path}:{n}"
        tok = shlex.split(line)
        try:
            _statement(cell, tok[0], tok[1:], where)
        except (ValueError, IndexError) as e:
            if isinstance(e, StickError):
                raise
            raise StickError(f"{where}: {e}") from None
    if not cell.name or not cell.sites:
        raise StickError(f"{path}: needs 'cell NAME' and 'sites N'")
    return cell


def _statement(cell: Cell, kw: str, args: list, where: str) -> None:
    lic = T.rule("licon.1")
    pos, opt = _opts(args)
    if kw == "cell":
        cell.name = pos[0]
    elif kw == "sites":
        cell.sites = int(pos[0])
    elif kw == "class":
        cell.lef_class = " ".join(pos)
    elif kw in ("diff", "tap"):
        pol = pos[0]
        x0, x1, y0, y1 = (float(v) for v in pos[1:5])
        if kw == "diff":
            mtype = "ndiff" if pol == "n" else "pdiff"
            dev = opt.get("fet", "sky130_fd_pr__nfet_01v8" if pol == "n" else "sky130_fd_pr__pfet_01v8")
            if dev not in T.DEVICES:
                raise StickError(f"{where}: unknown device {dev}")
            fet = T.DEVICES[dev]
        else:
            mtype = "nsubdiff" if pol == "n" else "psubdiff"
            fet = None
            cell.has_tap = True
        box = _box(x0, y0, x1, y1)
        cell.strips.append((mtype, fet, box))
        cell.add(mtype, box)
    elif kw == "poly":
        w = float(opt.get("w", T.rule("poly.1a")))
        cell.add("poly", _path(_pts(pos, where), w))
    elif kw in ("li", "m1"):
        w = float(opt.get("w", T.rule("li.1") if kw == "li" else T.rule("m1.1")))
        cell.add("locali" if kw == "li" else "metal1", _path(_pts(pos, where), w))
    elif kw == "rect":
        layer = {"li": "locali", "m1": "metal1", "poly": "poly"}[pos[0]]
        cell.add(layer, _box(*(float(v) for v in pos[1:5])))
    elif kw == "conts":                      # a column of contacts at x on strip n|p|ntap|ptap
        kind = STRIP_KINDS.get(pos[0])
        if kind is None:
            raise StickError(f"{where}: conts needs a strip kind n|p|ntap|ptap, got {pos[0]!r}")
        x = float(pos[1])
        y_lo, y_hi = (float(pos[2]), float(pos[3])) if len(pos) >= 4 else (None, None)
        _contact_column(cell, kind, x, y_lo, y_hi, where)
    elif kw == "pcont":                      # poly contact with its poly and li1 pads
        x, y = float(pos[0]), float(pos[1])
        h = lic / 2
        cell.add("polycont", _box(x - h, y - h, x + h, y + h))
        ex, ey = T.rule("licon.8"), T.rule("licon.8a")
        if opt.get("dir", "v") == "h":
            ex, ey = ey, ex
        cell.add("poly", _box(x - h - ex, y - h - ey, x + h + ex, y + h + ey))
        li = T.rule("li.5")
        lx, ly = (0, li) if opt.get("li", "v") == "v" else (li, 0)
        cell.add("locali", _box(x - h - lx, y - h - ly, x + h + lx, y + h + ly))
    elif kw == "mcon":                       # li1 to met1 via with met1 pad (m1.4 / m1.5)
        x, y = float(pos[0]), float(pos[1])
        h = T.rule("ct.1") / 2
        cell.add("viali", _box(x - h, y - h, x + h, y + h))
        cell.add("locali", _box(x - h, y - h, x + h, y + h))
        a, b = T.rule("m1.4"), T.rule("m1.5")
        if opt.get("m1", "v") == "h":
            a, b = b, a
        cell.add("metal1", _box(x - h - a, y - h - b, x + h + a, y + h + b))
    elif kw == "implant":                    # explicit implant rectangle (n|p x0 y0 x1 y1) replaces the bands
        layer = {"n": "NSDM", "p": "PSDM"}[pos[0]]
        cell.implants.append((layer, _box(*(float(v) for v in pos[1:5]))))
    elif kw in ("col", "term", "route"):     # router hints (pollen_audit.flow.cellroute); no geometry
        pass
    elif kw == "pin":
        name = pos[0]
        box = _box(*(float(v) for v in pos[1:5]))
        cell.pins.append(Pin(name, box, opt.get("dir", "input"), opt.get("layer", "li1")))
    else:
        raise StickError(f"{where}: unknown statement {kw!r}")


STRIP_KINDS = {"n": "ndiff", "p": "pdiff", "ntap": "nsubdiff", "ptap": "psubdiff"}


def _strip_at(cell: Cell, kind: str, x_db: int, y_db: int | None, where: str):
    for mtype, fet, box in cell.strips:
        if mtype == kind and box.left <= x_db <= box.right and (y_db is None or box.bottom <= y_db <= box.top):
            return mtype, box
    raise StickError(f"{where}: contact at x={x_db * DBU:.3f} is not on a {kind} strip")


def cut_ys(y_lo: float, y_hi: float) -> list[float]:
    """Bottom y of each licon cut that fits between y_lo and y_hi (cut edges), centred (licon.1/licon.2)."""
    lic, sp = T.rule("licon.1"), T.rule("licon.2")
    span = y_hi - y_lo
    if span < lic - 1e-9:
        raise StickError(f"range {y_lo:.3f}-{y_hi:.3f} too short for a contact ({span:.3f} um)")
    n = max(1, int(math.floor((span - lic) / (lic + sp) + 1e-9)) + 1)
    used = n * lic + (n - 1) * sp
    y = T.snap(y_lo + (span - used) / 2)
    return [T.snap(y + i * (lic + sp)) for i in range(n)]


def _contact_column(cell: Cell, kind: str, x: float, y_lo, y_hi, where: str) -> None:
    """Fill a diffusion strip at x with as many licon cuts as licon.2/licon.5a allow."""
    lic, enc = T.rule("licon.1"), T.rule("licon.5a")
    ymid = None if y_lo is None else _u((y_lo + y_hi) / 2)
    mtype, strip = _strip_at(cell, kind, _u(x), ymid, where)
    if y_lo is None:
        y_lo, y_hi = strip.bottom * DBU + enc, strip.top * DBU - enc
    try:
        ys = cut_ys(y_lo, y_hi)
    except StickError as e:
        raise StickError(f"{where}: {e}") from None
    ctype = {"ndiff": "ndiffc", "pdiff": "pdiffc", "nsubdiff": "nsubdiffcont", "psubdiff": "psubdiffcont"}[mtype]
    h = lic / 2
    for y0 in ys:
        cell.add(ctype, _box(x - h, y0, x + h, y0 + lic))
    li = T.rule("li.5")
    cell.add("locali", _box(x - h, ys[0] - li, x + h, ys[-1] + lic + li))


# ---------------------------------------------------------------------------- template layers
def add_template(cell: Cell) -> None:
    """Rails, nwell, implant bands, boundary: what every cell of the library carries."""
    w, h = cell.width, T.ROW_H
    for net, yc in T.RAILS.items():
        cell.add("metal1", _box(0, yc - T.RAIL_M1_W / 2, w, yc + T.RAIL_M1_W / 2))
        cell.add("locali", _box(0, yc - T.RAIL_LI_W / 2, w, yc + T.RAIL_LI_W / 2))
        hc = T.rule("ct.1") / 2
        for k in range(cell.sites):
            xc = T.RAIL_MCON_X0 + k * T.RAIL_MCON_PITCH
            cell.add("viali", _box(xc - hc, yc - hc, xc + hc, yc + hc))
    cell.add("nwell", _box(-T.NWELL_EXT, T.NWELL_Y0, w + T.NWELL_EXT, h + T.NWELL_EXT))


def implant_hints(cell: Cell) -> dict:
    """Full-width implant bands: the lower band takes n+ unless it holds a p-tap, the upper p+ unless an n-tap."""
    w, h, ys = cell.width, T.ROW_H, T.IMPLANT_SPLIT_Y
    if cell.implants:
        hints = {"NSDM": [], "PSDM": [], "STDCELL": [_box(0, 0, w, h)]}
        for layer, box in cell.implants:
            hints[layer].append(box)
        return hints
    kinds = {"lower": set(), "upper": set()}
    for mtype, _fet, box in cell.strips:
        band = "lower" if box.center().y < _u(ys) else "upper"
        kinds[band].add(mtype)
    hints = {"NSDM": [], "PSDM": []}
    lower = "PSDM" if "psubdiff" in kinds["lower"] else "NSDM"
    upper = "NSDM" if "nsubdiff" in kinds["upper"] else "PSDM"
    for band, kind in (("lower", lower), ("upper", upper)):
        if len(kinds[band] & {"ndiff", "psubdiff"}) > 1 or len(kinds[band] & {"pdiff", "nsubdiff"}) > 1:
            raise StickError(f"{cell.source}: {band} band mixes diffusion and tap of opposite implant")
    # every cell carries both bands, fill cells too: four cells meeting at a corner then never leave an
    # implant touching itself corner to corner (psdm.1/.2, nsdm.1/.2; abut.corner)
    hints[lower].append(_box(0, 0, w, ys))
    hints[upper].append(_box(0, ys, w, h))
    hints["STDCELL"] = [_box(0, 0, w, h)]
    return hints


# ---------------------------------------------------------------------------- plane resolution
ACTIVE_PRIORITY = ["ndiffc", "pdiffc", "nsubdiffcont", "psubdiffcont", "polycont"]


def resolve(cell: Cell) -> dict:
    """Turn drawn regions into non-overlapping Magic paint, one type per point per plane."""
    R = {k: v.dup().merged() for k, v in cell.regions.items()}
    get = lambda k: R.get(k, kdb.Region())
    out: dict[str, kdb.Region] = {}
    # active plane: contacts, then gates (poly over diff), then diff/tap, then poly
    taken = kdb.Region()
    for c in ACTIVE_PRIORITY:
        out[c] = get(c) - taken
        taken += out[c]
    poly = get("poly")
    for mtype, fet, box in cell.strips:
        strip = kdb.Region(box)
        if fet:
            gate = (strip & poly) - taken
            out.setdefault(fet, kdb.Region())
            out[fet] += gate
            taken += gate
    for d in ("ndiff", "pdiff", "nsubdiff", "psubdiff"):
        out[d] = get(d) - taken
        taken += out[d]
    out["poly"] = poly - taken
    # locali plane: contact types carry their own li1; plain li1 fills the rest
    out["viali"] = get("viali")
    cuts = kdb.Region()
    for c in ACTIVE_PRIORITY + ["viali"]:
        cuts += get(c)
    out["locali"] = get("locali") - cuts
    # metal1 plane
    out["metal1"] = get("metal1") - get("viali")
    out["nwell"] = get("nwell")
    return {k: v.merged() for k, v in out.items() if not v.is_empty()}


def _rects(region: kdb.Region):
    for poly in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if poly.area() != b.area():
            raise StickError(f"non-Manhattan shape at {b}")
        yield b


# ---------------------------------------------------------------------------- Magic writer
PORT_USE = {"VPWR": ("power", "bidirectional"), "VGND": ("ground", "bidirectional"),   # Magic says bidirectional for LEF INOUT
            "VPB": ("power", "bidirectional"), "VNB": ("ground", "bidirectional")}


def to_mag(cell: Cell) -> str:
    add_template(cell)
    paint = resolve(cell)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for mtype in sorted(paint):
        lines.append(f"<< {mtype} >>")
        for b in sorted(_rects(paint[mtype]), key=lambda b: (b.bottom, b.left)):
            lines.append(f"rect {b.left} {b.bottom} {b.right} {b.top}")
    w_db, h_db = _u(cell.width), _u(T.ROW_H)
    # substrate label: a small pwell marker at the VGND rail, as Magic expects for a body port
    lines += ["<< pwell >>", f"rect {_u(0.155)} {_u(-0.085)} {_u(0.325)} {_u(0.085)}"]
    lines.append("<< labels >>")
    port = 0
    # signal pins first, in stick order, then supplies
    for p in cell.pins:
        port += 1
        b = p.box
        mlayer = {"li1": "locali", "met1": "metal1"}[p.layer]
        lines.append(f"flabel {mlayer} s {b.left} {b.bottom} {b.right} {b.top} 0 FreeSans 200 0 0 0 {p.name}")
        lines.append(f"port {port} nsew signal {p.direction}")
    supplies = [("VGND", "metal1", _box(0, -0.24, cell.width, 0.24)),
                ("VPWR", "metal1", _box(0, T.ROW_H - 0.24, cell.width, T.ROW_H + 0.24))]
    if not cell.has_tap:   # a cell with taps ties its wells to the rails: no separate body ports
        supplies += [("VNB", "pwell", _box(0.155, -0.085, 0.325, 0.085)),
                     ("VPB", "nwell", _box(0.155, T.ROW_H - 0.085, 0.325, T.ROW_H + 0.085))]
    for name, mlayer, b in supplies:
        port += 1
        use, d = PORT_USE[name]
        lines.append(f"flabel {mlayer} s {b.left} {b.bottom} {b.right} {b.top} 0 FreeSans 200 0 0 0 {name}")
        lines.append(f"port {port} nsew {use} {d}" + (" abutment" if mlayer == "metal1" else ""))
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {w_db} {h_db}")
    for mask, boxes in implant_hints(cell).items():
        if boxes:
            coords = " ".join(f"{b.left} {b.bottom} {b.right} {b.top}" for b in boxes)
            lines.append(f"string MASKHINTS_{mask} {coords}")
    lines.append(f"string LEFclass {cell.lef_class}")
    lines.append(f"string LEFsite {T.SITE_NAME}")
    lines.append("string LEFsymmetry X Y")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def convert(stick_path: Path, out_dir: Path) -> Path:
    cell = parse(stick_path)
    out = Path(out_dir) / f"{cell.name}.mag"
    out.parent.mkdir(parents=True, exist_ok=True)
    text = to_mag(cell)
    tmp = out.with_suffix(".mag.tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="stick diagram to Magic .mag")
    ap.add_argument("stick", nargs="+", type=Path)
    ap.add_argument("-o", "--out", type=Path, default=Path("build/mag"))
    a = ap.parse_args(argv)
    for s in a.stick:
        print(convert(s, a.out))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
