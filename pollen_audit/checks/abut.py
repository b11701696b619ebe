"""Abutment, grid and wells: every ordered pair of cells side by side and in alternate rows.

Works on any SKY130 library (GDS + LEF). Site and row height come from the LEF's SITE (the
macro's SITE, looked up in the LEF, the given tech LEF or the kit's tech LEFs), or from
``pollen_audit.flow.template`` when the library has no SITE.

Per cell: width a multiple of the site width and height equal to the row height (GDS
boundary 235/4, else 81/4, and LEF SIZE); nwell width/spacing/notches (nwell.1, nwell.2a);
met1 VPWR/VGND rails reach both side edges with the same extent and are centred on the row
edge; tap reach: in a row with tap cells every ``--tap-spacing`` um (cell placed at its worst
position between two taps), every n/p diffusion is within LU.2 (15 um) of a p/n tap.

Per pair (A then B), every placement a placer can make (``required_abutments``): rows alternate R0
and MX, and a cell with SYMMETRY Y may also stand flipped about Y in its row. Side by side: R0|R0,
R0|MY, MY|R0, MY|MY (an R0 row) and MX|MX, MX|R180, R180|MX, R180|R180 (an MX row). Stacked, A below
B with left edges aligned: A R0 or MY under B MX or R180 (sharing VPWR) and A MX or R180 under B R0
or MY (sharing VGND). At each seam: nwell merges with
no gap/notch below nwell.2a and no sliver below nwell.1, nsdm/psdm have no gap below 0.38 um
and do not overlap, rails meet with the same extent, and the kit's KLayout DRC deck finds
nothing on the seam window that it does not find on the two halves alone.

Four cells at a corner: every choice of cells and orientations around a point where four cells meet
(the VPWR and VGND seams): no layer covers the corners of two diagonal cells only (it would touch
itself at one point: zero width and spacing, e.g. psdm.1/.2). Cheap: one layer set per cell corner.

Scaling: each cell edge is reduced to a profile (all geometry within ``--depth`` um of the
edge, as a canonical hash). A seam is the pair (profile, profile); seams equal under the
mirror symmetries of the rules (flip about X, swap of sides) are one seam. The geometric
checks and the DRC run once per distinct seam, all seams in one KLayout run, not N^2 runs.
"""
from __future__ import annotations

import hashlib
import math
import re
import tempfile
import time
from pathlib import Path

import klayout.db as db

from ..tools import kdrc
from ..formats import lef as leflib
from ..formats import gds as LG
from .. import sky130
from ..report import BadInput, Report

SKIP_LAYERS = {(235, 4), (81, 4), (236, 0), (83, 44)}
NWELL, NSDM, PSDM, DIFF, TAP, MET1 = (64, 20), (93, 44), (94, 20), (65, 20), (65, 44), (68, 20)
RAIL_NETS = ("VPWR", "VGND")
NWELL_W, NWELL_S, IMPL = sky130.rule("nwell.1"), sky130.rule("nwell.2a"), sky130.rule("nsdm.1")
LU2 = sky130.rule("LU.2")
# Tap pitch when neither --tap-spacing nor --tapcell is given: the sky130hd/sky130hs platforms of
# OpenROAD-flow-scripts place taps with `tapcell -distance 14` (um).
DEFAULT_TAP_SPACING_UM = 14.0

# ------------------------------------------------------------------ what a placer can make
# Rows alternate R0 (DEF N) and MX (FS). In a row every cell stands in the row's orientation or, where the
# macro has SYMMETRY Y, flipped about Y: R0 or MY in an R0 row, MX or R180 in an MX row. An R0 row under an
# MX row shares VPWR (the two cells' top edges meet); an MX row under an R0 row shares VGND.
ROW_FAMILIES = {"R0": ("R0", "MY"), "MX": ("MX", "R180")}
STACKS = (("VPWR", "R0", "MX"), ("VGND", "MX", "R0"))        # (shared rail, lower row, upper row)
ALL_ORIENTS = ("R0", "MX", "MY", "R180")


def placer_orients(symmetry) -> tuple:
    """Orientations a placer may give a macro: the two row orientations R0 and MX, and MY and R180 when the
    macro has SYMMETRY Y (or when no LEF SYMMETRY is known: then every orientation is checked)."""
    if symmetry is None or "Y" in [s.upper() for s in symmetry]:
        return ALL_ORIENTS
    return ("R0", "MX")


def side_by_side_orients(allowed_a, allowed_b) -> list:
    """(left, right) orientation pairs of two cells side by side in one row."""
    return [(oa, ob) for fam in ROW_FAMILIES.values() for oa in fam if oa in allowed_a
            for ob in fam if ob in allowed_b]


def stacked_orients(allowed_below, allowed_above) -> list:
    """(rail, below, above) orientation combinations of two cells in alternate rows."""
    return [(net, ob, oa) for net, lo, up in STACKS for ob in ROW_FAMILIES[lo] if ob in allowed_below
            for oa in ROW_FAMILIES[up] if oa in allowed_above]


def required_abutments(names, allowed: dict | None = None, fits=None) -> set:
    """Every placement of two cells that a placer can make: ("side", left, right, o_left, o_right) for each
    ordered pair side by side and ("stack", below, above, o_below, o_above) for each ordered pair in
    alternate rows (both shared rails). ``allowed``: cell -> orientations (default: all four). ``fits(a, b)``:
    whether a and b can stand side by side at all (e.g. between two tap columns); default: always."""
    allowed = allowed or {}
    req = set()
    for a in names:
        for b in names:
            oa, ob = allowed.get(a, ALL_ORIENTS), allowed.get(b, ALL_ORIENTS)
            if fits is None or fits(a, b):
                req |= {("side", a, b, x, y) for x, y in side_by_side_orients(oa, ob)}
            req |= {("stack", a, b, x, y) for _, x, y in stacked_orients(oa, ob)}
    return req


def site_from_cells(ly: db.Layout, names: list) -> tuple[float, float]:
    """(site width, row height) in um from the cells' boundaries, when no SITE is given: the most common
    height, and the greatest common divisor of the widths of the cells of that height."""
    from collections import Counter
    boxes = [LG.boundary(ly, ly.cell(n))[0] for n in names if ly.cell(n) is not None]
    boxes = [b for b in boxes if b is not None]
    if not boxes:
        raise BadInput("no SITE (give --lef with SITE or --tlef) and no cell with a PR boundary to learn it from")
    h = Counter(b.height() for b in boxes).most_common(1)[0][0]
    w = 0
    for b in boxes:
        if b.height() == h:
            w = math.gcd(w, b.width())
    return w * ly.dbu, h * ly.dbu


def tap_spacing_um(args) -> tuple[float, str]:
    """The tap pitch and where it came from: --tap-spacing, else the --tapcell script's `-distance`, else the
    stated default."""
    if args.tap_spacing is not None:
        return args.tap_spacing, "--tap-spacing"
    if args.tapcell is not None:
        text = LG.require_file(args.tapcell, "tcl").read_text()
        m = re.search(r"-distance\s+([0-9.]+)", text)
        if not m:
            raise BadInput(f"{args.tapcell}: no `tapcell -distance N` in this tapcell script")
        return float(m.group(1)), f"{LG.show_path(args.tapcell)} (-distance)"
    return DEFAULT_TAP_SPACING_UM, "default (sky130hd/hs platforms' tapcell -distance 14)"


def add_arguments(p):
    p.add_argument("--gds", required=True, type=Path, help="library GDS")
    p.add_argument("--lef", type=Path, default=None, help="library cell LEF (SITE, SIZE, CLASS)")
    p.add_argument("--tlef", type=Path, action="append", default=[], help="tech LEF with the SITE definitions")
    p.add_argument("--cells", nargs="*", default=[], help="cell names or globs (default: all)")
    p.add_argument("--site", default=None, help="site name (default: from the LEF macros)")
    p.add_argument("--tap-cell", default=None, help="tap cell (default: LEF CLASS CORE WELLTAP, else a cell with tap and no diff)")
    p.add_argument("--tap-spacing", type=float, default=None,
                   help=f"tap cell pitch in a row, um (default: from --tapcell, else {DEFAULT_TAP_SPACING_UM}, the "
                        "sky130hd/hs platforms' `tapcell -distance 14`)")
    p.add_argument("--tapcell", type=Path, default=None,
                   help="the library's ORFS tapcell script: the pitch is its `tapcell -distance N`")
    p.add_argument("--depth", type=float, default=1.0, help="edge profile depth, um (default 1.0)")
    p.add_argument("--no-drc", action="store_true", help="skip the kit DRC on seam windows")
    p.add_argument("--keep", type=Path, default=None, help="keep the seam GDS and DRC report in this folder")
    p.add_argument("--report-only", action="store_true",
                   help="write every finding as severity info (for a library we do not own)")
    p.add_argument("--stem", default=None, help="report file stem (default: abut)")


# ------------------------------------------------------------------ cell model
class CellGeo:
    def __init__(self, ly, cell, dbu):
        self.name = cell.name
        box, src = LG.boundary(ly, cell)
        if box is None:
            raise ValueError("no PR boundary (235/4) or areaid.standardc (81/4)")
        self.box, self.src = box, src
        self.W, self.H = box.width(), box.height()
        move = db.Trans(-box.left, -box.bottom)
        self.layers = {}
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            ld = (info.layer, info.datatype)
            if ld in SKIP_LAYERS:
                continue
            r = db.Region(cell.begin_shapes_rec(li))
            if r.is_empty():
                continue
            self.layers[ld] = r.transformed(move).merged()
        # rails: met1 (drawing + pin) shapes touched by a VPWR/VGND label
        m1 = (self.layers.get(MET1, db.Region()) + self.layers.get((68, 16), db.Region())).merged()
        self.rails = {}
        for ld in ((68, 5), (68, 16)):
            for s, x, y in LG.texts(ly, cell, ld):
                if s in RAIL_NETS:
                    pt = db.Box(x - box.left - 1, y - box.bottom - 1, x - box.left + 1, y - box.bottom + 1)
                    hit = m1.interacting(db.Region(pt))
                    self.rails[s] = (self.rails.get(s, db.Region()) + hit).merged()

    def oriented(self, o) -> dict:
        t = orient_trans(o, self.W, self.H)
        return {ld: r.transformed(t) for ld, r in self.layers.items()}

    def rail_oriented(self, o) -> dict:
        t = orient_trans(o, self.W, self.H)
        return {n: r.transformed(t) for n, r in self.rails.items()}


def orient_trans(o, W, H) -> db.Trans:
    return {"R0": db.Trans(), "MY": db.Trans(db.Trans.M90, db.Vector(W, 0)),
            "MX": db.Trans(db.Trans.M0, db.Vector(0, H)), "R180": db.Trans(db.Trans.R180, db.Vector(W, H))}[o]


def clip(geo: dict, box: db.Box, move: db.Trans) -> dict:
    out = {}
    rb = db.Region(box)
    for ld, r in geo.items():
        c = (r & rb)
        if not c.is_empty():
            out[ld] = c.transformed(move).merged()
    return out


def canon(geo: dict) -> str:
    parts = []
    for ld in sorted(geo):
        polys = sorted(str(p) for p in geo[ld].each())
        parts.append(f"{ld[0]}/{ld[1]}:" + ";".join(polys))
    return hashlib.sha1("|".join(parts).encode()).hexdigest()[:16]


def union(a: dict, b: dict) -> dict:
    out = {ld: r.dup() for ld, r in a.items()}
    for ld, r in b.items():
        out[ld] = (out[ld] + r).merged() if ld in out else r.dup()
    return out


def transform(geo: dict, t) -> dict:
    return {ld: r.transformed(t) for ld, r in geo.items()}


# ------------------------------------------------------------------ the check
def run(args) -> Report:
    t_start = time.monotonic()
    sev_err = "error"
    sev_warn = "warning"
    args.tap_spacing, tap_src = tap_spacing_um(args)
    rep = Report("abut", {"gds": LG.show_path(args.gds), "lef": LG.show_path(args.lef) if args.lef else None,
                          "cells": " ".join(LG.split_cells(args.cells)) or "all",
                          "tap_spacing_um": f"{args.tap_spacing} ({tap_src})", "depth_um": args.depth,
                          "drc": not args.no_drc, "report_only": bool(args.report_only)})
    for t in args.tlef:
        LG.require_file(t, "lef")
    lef = leflib.parse(args.lef) if args.lef else None
    ly = LG.load_gds(args.gds)
    dbu = ly.dbu
    U = lambda v: int(round(v / dbu))  # noqa: E731
    cells = LG.find_cells(ly, LG.split_cells(args.cells), list(lef.macros) if lef else None)

    # ---- site / row
    site_name = args.site or (next((lef.macros[n].site for n in cells if lef.macros[n].site), None) if lef else None)
    site, where = (leflib.find_site(site_name, lef, args.tlef) if site_name else (None, ""))
    if site is not None and site.size:
        site_w, row_h, site_src = site.size[0], site.size[1], f"SITE {site_name} from {where}"
    else:
        site_w, row_h = site_from_cells(ly, cells)
        site_src = "no SITE found: row height = the most common cell height, site width = the greatest " \
                   "common divisor of the cell widths"
        if site_name:
            rep.add("-", "abut.site", sev_warn, f"SITE {site_name} not defined in the LEF or a tech LEF; "
                    f"using {site_w} x {row_h} um from the cells' boundaries")
    rep.inputs["site"] = f"{site_w} x {row_h} um ({site_src})"
    SW, RH = U(site_w), U(row_h)

    # ---- per cell
    geos = {}
    for n in cells:
        c = ly.cell(n)
        if c is None:
            rep.add(n, "abut.cell", sev_err, f"cell {n} not in the GDS")
            continue
        try:
            g = CellGeo(ly, c, dbu)
        except ValueError as e:
            rep.add(n, "abut.boundary", sev_err, str(e))
            continue
        geos[n] = g
        rep.cells += 1
        cell_checks(rep, g, lef.macros.get(n) if lef else None, SW, RH, dbu, sev_err, sev_warn, lef, args.tlef)
    # rows with their own site (e.g. double height) are checked for per-cell rules only
    row_cells = [n for n in geos if geos[n].H == RH]
    tap_reach(rep, geos, lef, row_cells, args, U, dbu, sev_err, sev_warn)

    # ---- pairs via edge profiles
    D = U(args.depth)
    t0 = time.monotonic()
    allowed = {n: placer_orients(lef.macros[n].symmetry if lef and n in lef.macros else None) for n in row_cells}
    seams, made = build_seams(geos, row_cells, D, allowed)
    required = required_abutments(row_cells, allowed)
    pair_count = len(made)
    rail_checks(rep, geos, row_cells, sev_err)
    corner_checks(rep, geos, row_cells, sev_err)
    geo_findings = seam_geometry_checks(seams, D, dbu)
    drc_findings, drc_note = ([], "kit DRC on seams skipped (--no-drc)")
    if not args.no_drc and seams:
        drc_findings, drc_note = seam_drc(seams, D, dbu, args.keep)
    for key, rule, msg, where in geo_findings + drc_findings:
        s = seams[key]
        (a, oa, b, ob, kind) = s["example"]
        others = s["pairs"] - 1
        combos = [f"{k[1]}|{k[2]}" for k in s["examples"]]
        rep.add(f"{a}|{b}", rule, sev_err,
                f"{placement_text(s['example'])}: {msg}"
                + (f" (and {others} other pair placements with the same edge profiles; orientations "
                   f"{', '.join(combos)})" if others else ""),
                layer=rule.split(".")[1] if rule.startswith("abut.nwell") else None,
                where=where)
    dt = time.monotonic() - t0
    n_h = sum(1 for s in seams.values() if s["axis"] == "h")
    rep.tables.append(("Pairs and seams", ["item", "value"], [
        ["cells in the pair check (row height)", len(row_cells)],
        ["ordered pairs", len(row_cells) ** 2],
        ["pair placements required (side by side in every row orientation pair a placer can make, stacked in "
         "every orientation combination of alternate rows; SYMMETRY Y allows MY/R180)", len(required)],
        ["pair placements checked", pair_count],
        ["required pair placements not checked", len(required - made)],
        ["of them side by side / stacked", f"{sum(m[0] == 'side' for m in made)} / {sum(m[0] == 'stack' for m in made)}"],
        ["distinct right/left/top/bottom edge profiles", len(set(p for g in PROFILE_IDS.values() for p in g))],
        ["distinct seams (side by side)", n_h],
        ["distinct seams (alternate rows)", len(seams) - n_h],
        ["seam geometry + DRC time (s)", round(dt, 2)],
        ["total run time (s)", round(time.monotonic() - t_start, 2)],
    ]))
    rep.notes += [
        f"Site and row: {site_w} x {row_h} um from {site_src}.",
        f"Pairs: {len(row_cells)}^2 ordered pairs in up to 8 side-by-side orientation pairs (R0|R0, R0|MY, "
        "MY|R0, MY|MY in an R0 row; MX|MX, MX|R180, R180|MX, R180|R180 in an MX row) and 8 stackings (R0 or MY "
        f"under MX or R180, sharing VPWR; MX or R180 under R0 or MY, sharing VGND) = {pair_count} placements reduced to "
        f"{len(seams)} distinct seams (edge profiles {args.depth} um deep, hashed; seams equal under flip "
        "about X or swap of sides merged).",
        drc_note,
        "Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.",
        "Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).",
    ]
    return rep


def cell_checks(rep, g: CellGeo, macro, SW, RH, dbu, sev_err, sev_warn, lef, tlefs):
    n = g.name
    if macro is not None and macro.site and lef is not None:
        s, _ = leflib.find_site(macro.site, lef, tlefs)
        rh = round(s.size[1] / dbu) if s and s.size else RH
        sw = round(s.size[0] / dbu) if s and s.size else SW
    else:
        rh, sw = RH, SW
    if g.W % sw:
        rep.add(n, "abut.width_grid", sev_err,
                f"cell width {g.W * dbu:.3f} um ({g.src}) is not a multiple of the site width {sw * dbu:g} um "
                f"({g.W / sw:.3f} sites)", where=(g.W * dbu, 0))
    if g.H != rh:
        rep.add(n, "abut.height", sev_err, f"cell height {g.H * dbu:.3f} um ({g.src}) is not the row height {rh * dbu:g} um",
                where=(0, g.H * dbu))
    if macro is not None and macro.size:
        if round(macro.size[0] / dbu) != g.W or round(macro.size[1] / dbu) != g.H:
            rep.add(n, "abut.lef_size", sev_err, f"LEF SIZE {macro.size[0]:g} x {macro.size[1]:g} differs from the GDS "
                    f"{g.src} {g.W * dbu:g} x {g.H * dbu:g}")
        if round(macro.size[0] / dbu) % sw:
            rep.add(n, "abut.width_grid", sev_err, f"LEF SIZE width {macro.size[0]:g} um is not a multiple of the "
                    f"site width {sw * dbu:g} um")
    nw = g.layers.get(NWELL)
    if nw is not None:
        for ep in nw.space_check(round(NWELL_S / dbu), False, db.Metrics.Euclidian).each():
            c = ep.bbox().center()
            rep.add(n, "abut.nwell.2a", sev_err, f"nwell gap/notch {LG.edge_pair_distance(ep) * dbu:.3f} um < {NWELL_S} um inside the cell",
                    layer="nwell", where=(c.x * dbu, c.y * dbu))
        for ep in nw.width_check(round(NWELL_W / dbu), False, db.Metrics.Euclidian).each():
            c = ep.bbox().center()
            rep.add(n, "abut.nwell.1", sev_err, f"nwell width {LG.edge_pair_distance(ep) * dbu:.3f} um < {NWELL_W} um inside the cell",
                    layer="nwell", where=(c.x * dbu, c.y * dbu))
    # rails reach both edges with one extent, centred on the row edge
    if g.H == rh:
        for net, yc in (("VGND", 0), ("VPWR", g.H)):
            r = g.rails.get(net)
            if r is None or r.is_empty():
                rep.add(n, "abut.rail", sev_err, f"no met1 shape labelled {net}", net=net, layer="met1")
                continue
            left, right = edge_interval(r, 0), edge_interval(r, g.W)
            if left != right:
                rep.add(n, "abut.rail", sev_err, f"{net} rail at the left edge {fmt_iv(left, dbu)} differs from the "
                        f"right edge {fmt_iv(right, dbu)}", net=net, layer="met1", where=(0, yc * dbu))
            for side, iv in (("left", left), ("right", right)):
                if not iv:
                    rep.add(n, "abut.rail", sev_err, f"{net} rail does not reach the {side} edge", net=net, layer="met1",
                            where=((0 if side == "left" else g.W) * dbu, yc * dbu))
                elif len(iv) == 1 and (iv[0][0] + iv[0][1]) != 2 * yc:
                    rep.add(n, "abut.rail", sev_err, f"{net} rail {fmt_iv(iv, dbu)} at the {side} edge is not centred "
                            f"on the row edge y = {yc * dbu:g} um", net=net, layer="met1",
                            where=((0 if side == "left" else g.W) * dbu, yc * dbu))


def edge_interval(r: db.Region, x) -> tuple:
    """y intervals (dbu) where region r touches the vertical line at x (probe 1 dbu inside)."""
    probe = db.Region(db.Box(x - 1, -10 ** 7, x + 1, 10 ** 7))
    ivs = sorted((p.bbox().bottom, p.bbox().top) for p in (r & probe).merged().each())
    return tuple(ivs)


def fmt_iv(iv, dbu):
    return "[" + ", ".join(f"{a * dbu:.3f}..{b * dbu:.3f}" for a, b in iv) + "]" if iv else "[none]"


# ------------------------------------------------------------------ tap reach
def tap_reach(rep, geos, lef, row_cells, args, U, dbu, sev_err, sev_warn):
    taps = [args.tap_cell] if args.tap_cell else []
    if not taps and lef is not None:
        taps = [n for n in row_cells if lef.macros[n].cls and "WELLTAP" in lef.macros[n].cls]
    if not taps:
        taps = [n for n in row_cells if TAP in geos[n].layers and DIFF not in geos[n].layers]
    taps = [t for t in taps if t in geos]
    if not taps:
        rep.add("-", "abut.tap_reach", sev_warn, "no tap cell found (give --tap-cell): tap reach not checked")
        return
    tap = min(taps, key=lambda t: geos[t].W)          # the documented tap: the narrowest
    tg = geos[tap]
    nw_t = tg.layers.get(NWELL, db.Region())
    ttap = tg.layers.get(TAP, db.Region())
    ntap, ptap = ttap & nw_t, ttap - nw_t
    S = U(args.tap_spacing)
    rows = []
    for n in row_cells:
        if n in taps:
            continue
        g = geos[n]
        diff = g.layers.get(DIFF)
        if diff is None:
            continue
        nw = g.layers.get(NWELL, db.Region())
        worst = 0.0
        for kind, d, t in (("pdiff", diff & nw, ntap), ("ndiff", diff - nw, ptap)):
            if d.is_empty():
                continue
            if t.is_empty():
                rep.add(n, "abut.tap_reach", sev_err, f"tap cell {tap} has no {'n' if kind == 'pdiff' else 'p'}-tap for {kind}")
                continue
            tb = t.bbox()
            span = max(S, tg.W + g.W)            # the cell must fit between two taps
            dist = 0.0
            # cell at the site positions between the taps; distance from each diff box to the nearest tap
            for p in range(tg.W, span - g.W + 1, max(1, span // 100)):
                for poly in d.each():
                    b = poly.bbox()
                    x0, x1 = p + b.left, p + b.right
                    tl, tr = tb.right, span + tb.left        # facing edges of the left and right taps
                    mid = min(max((tl + tr) / 2, x0), x1)
                    dx = min(max(mid - tl, 0), max(tr - mid, 0))
                    dy = max(tb.bottom - b.top, b.bottom - tb.top, 0)
                    dist = max(dist, math.hypot(dx, dy))
            worst = max(worst, dist * dbu)
            if dist * dbu > LU2:
                rep.add(n, "abut.tap_reach", sev_err,
                        f"{kind} up to {dist * dbu:.2f} um from a {tap} tap with taps every {span * dbu:g} um "
                        f"(LU.2: {LU2} um)")
        rows.append([n, f"{worst:.2f}"])
    rows.sort(key=lambda r: -float(r[1]))
    rep.tables.append((f"Tap reach (tap {tap} every {args.tap_spacing} um; worst 10)",
                       ["cell", "max diff-to-tap distance (um)"], rows[:10]))


# ------------------------------------------------------------------ seams
PROFILE_IDS: dict = {}


def build_seams(geos, row_cells, D, allowed=None):
    """Distinct seams: {key: {axis, geo, halves, pairs, examples}} and the set of placements made
    (required_abutments' tuples). ``allowed``: cell -> orientations a placer may give it (placer_orients)."""
    allowed = {n: ALL_ORIENTS for n in row_cells} | (allowed or {})
    PROFILE_IDS.clear()
    prof = {}          # (cell, orient, side) -> (id, geo in seam-local coords)
    ids = {}

    def profile(n, o, side):
        k = (n, o, side)
        if k in prof:
            return prof[k]
        g = geos[n]
        geo = g.oriented(o)
        big = 10 ** 7
        if side == "right":
            win, move = db.Box(g.W - D, -big, g.W + D, big), db.Trans(-g.W, 0)
        elif side == "left":
            win, move = db.Box(-D, -big, D, big), db.Trans()
        elif side == "top":
            win, move = db.Box(-big, g.H - D, big, g.H + D), db.Trans(0, -g.H)
        else:
            win, move = db.Box(-big, -D, big, D), db.Trans()
        pg = clip(geo, win, move)
        h = canon(pg)
        ids.setdefault(h, pg)
        PROFILE_IDS.setdefault(n, set()).add(h)
        prof[k] = (h, pg)
        return prof[k]

    seams = {}
    made = set()
    mirror_x = db.Trans(db.Trans.M0, db.Vector(0, 0))        # y -> -y
    mirror_y = db.Trans(db.Trans.M90, db.Vector(0, 0))       # x -> -x
    cache = {}
    for a in row_cells:
        for b in row_cells:
            for oa, ob in side_by_side_orients(allowed[a], allowed[b]):
                made.add(("side", a, b, oa, ob))
                ha, ga = profile(a, oa, "right")
                hb, gb = profile(b, ob, "left")
                _add(seams, cache, ("h", ha, hb), ga, gb, "h", (a, oa, b, ob, "side by side"),
                     mirror_x, mirror_y, geos[a].H)
            # a below, b above (left edges aligned): a's top edge on b's bottom edge
            for net, ob_, oa_ in stacked_orients(allowed[a], allowed[b]):
                made.add(("stack", a, b, ob_, oa_))
                ha, ga = profile(a, ob_, "top")
                hb, gb = profile(b, oa_, "bottom")
                _add(seams, cache, ("v", ha, hb), ga, gb, "v",
                     (a, ob_, b, oa_, f"stacked, sharing {net}:"), mirror_x, mirror_y, geos[a].H)
    return seams, made

def _add(seams, cache, pkey, ga, gb, axis, example, mirror_x, mirror_y, H):
    if pkey in cache:
        _record(seams[cache[pkey]], example)
        return
    geo = union(ga, gb)
    # canonical under the rules' symmetries: flip about the row axis and swap of the two sides
    if axis == "h":
        # centre the row on y=0 for the X flip
        c = transform(geo, db.Trans(0, -H // 2)) if H % 2 == 0 else geo
        variants = [c, transform(c, mirror_x), transform(c, mirror_y), transform(c, db.Trans(db.Trans.R180, db.Vector(0, 0)))]
    else:
        variants = [geo, transform(geo, mirror_x)]
    key = min(canon(v) for v in variants)
    cache[pkey] = key
    if key not in seams:
        seams[key] = dict(axis=axis, geo=geo, halves=(ga, gb), pairs=0, example=example, examples={})
    _record(seams[key], example)


def _record(seam, example):
    """Count one pair placement on ``seam`` and keep the first example of each orientation combination."""
    seam["pairs"] += 1
    a, oa, b, ob, kind = example
    seam["examples"].setdefault((kind, oa, ob), example)


def placement_text(example) -> str:
    a, oa, b, ob, kind = example
    if kind == "side by side":
        return f"side by side {oa}|{ob} ({a} {oa} left of {b} {ob})"
    return f"{kind} {a} {oa} under {b} {ob}"


def _near_seam(box: db.Box, axis, D) -> bool:
    lim = D // 2
    if axis == "h":
        return box.left <= lim and box.right >= -lim
    return box.bottom <= lim and box.top >= -lim


def _geo_markers(geo: dict):
    out = []
    nw = geo.get(NWELL)
    if nw is not None:
        for ep in nw.space_check(round(NWELL_S / DBU[0]), False, db.Metrics.Euclidian).each():
            out.append(("abut.nwell.2a", f"nwell gap/notch {LG.edge_pair_distance(ep) * DBU[0]:.3f} um < {NWELL_S} um across the seam",
                        ep.bbox()))
        for ep in nw.width_check(round(NWELL_W / DBU[0]), False, db.Metrics.Euclidian).each():
            out.append(("abut.nwell.1", f"nwell sliver {LG.edge_pair_distance(ep) * DBU[0]:.3f} um < {NWELL_W} um at the seam", ep.bbox()))
    for ld, nm in ((NSDM, "nsdm"), (PSDM, "psdm")):
        r = geo.get(ld)
        if r is None:
            continue
        for ep in r.space_check(round(IMPL / DBU[0]), False, db.Metrics.Euclidian).each():
            out.append((f"abut.implant", f"{nm} gap {LG.edge_pair_distance(ep) * DBU[0]:.3f} um < {IMPL} um across the seam", ep.bbox()))
        for ep in r.width_check(round(IMPL / DBU[0]), False, db.Metrics.Euclidian).each():
            out.append((f"abut.implant", f"{nm} sliver {LG.edge_pair_distance(ep) * DBU[0]:.3f} um < {IMPL} um at the seam", ep.bbox()))
    if NSDM in geo and PSDM in geo:
        for p in (geo[NSDM] & geo[PSDM]).each():
            out.append(("abut.implant", "nsdm overlaps psdm at the seam", p.bbox()))
    return out


DBU = [0.001]


def seam_geometry_checks(seams, D, dbu):
    DBU[0] = dbu
    out = []
    for key, s in seams.items():
        base = {(r, _bk(b)) for h in s["halves"] for r, _, b in _geo_markers(h)}
        for rule, msg, b in _geo_markers(s["geo"]):
            if (rule, _bk(b)) in base or not _near_seam(b, s["axis"], D):
                continue
            c = b.center()
            out.append((key, rule, msg, (c.x * dbu, c.y * dbu)))
    return out


def rail_checks(rep, geos, row_cells, sev_err):
    """Rails meet with the same extent at every side-by-side seam (all pairs, from per-edge intervals)."""
    edges = {}
    for n in row_cells:
        g = geos[n]
        for o in ("R0", "MY"):
            rails = g.rail_oriented(o)
            edges[(n, o)] = tuple((net, edge_interval(rails[net], 0), edge_interval(rails[net], g.W))
                                  for net in RAIL_NETS if net in rails)
    groups = {}
    for (n, o), e in edges.items():
        groups.setdefault(tuple((net, r) for net, _, r in e), []).append((n, o, "right"))
        groups.setdefault(tuple((net, l) for net, l, _ in e), []).append((n, o, "left"))
    rights = {k: [x for x in v if x[2] == "right"] for k, v in groups.items()}
    lefts = {k: [x for x in v if x[2] == "left"] for k, v in groups.items()}
    rk, lk = [k for k in rights if rights[k]], [k for k in lefts if lefts[k]]
    for kr in rk:
        for kl in lk:
            if kr == kl:
                continue
            a, oa, _ = rights[kr][0]
            b, ob, _ = lefts[kl][0]
            npairs = len(rights[kr]) * len(lefts[kl])
            rep.add(f"{a}|{b}", "abut.rail", sev_err,
                    f"side by side {oa}|{ob}: rails at the seam differ: {a} right edge "
                    f"{dict((n, fmt_iv(iv, DBU[0])) for n, iv in kr)} vs {b} left edge "
                    f"{dict((n, fmt_iv(iv, DBU[0])) for n, iv in kl)} ({npairs} cell/orientation pairs)",
                    layer="met1")


# ------------------------------------------------------------------ four cells at one corner
# Rows alternate: an R0-family row (R0, MY) under an MX-family row (MX, R180) shares VPWR; an MX-family row
# under an R0-family row shares VGND. At a point where four cells meet, a layer that covers the corner of
# two diagonal cells and not of the other two touches itself only at that point: a zero-width neck
# (width and spacing rules of that layer, e.g. psdm.1/psdm.2).
CORNER_SEAMS = {"VPWR": (("R0", "MY"), ("MX", "R180")), "VGND": (("MX", "R180"), ("R0", "MY"))}
LAYER_NAMES = {NWELL: "nwell", NSDM: "nsdm", PSDM: "psdm", DIFF: "diff", TAP: "tap", MET1: "met1",
               (78, 44): "hvtp", (125, 44): "lvtn", (67, 20): "li1", (66, 20): "poly", (95, 20): "npc"}


def corner_layers(g: CellGeo, o: str, corner: str, eps: int = 2) -> frozenset:
    """Layers that cover the inside of ``corner`` (ll, lr, ul, ur) of cell ``g`` placed with orientation ``o``."""
    x = 0 if corner[1] == "l" else g.W
    y = 0 if corner[0] == "l" else g.H
    dx = eps if corner[1] == "l" else -eps
    dy = eps if corner[0] == "l" else -eps
    probe = db.Region(db.Box(min(x, x + dx), min(y, y + dy), max(x, x + dx), max(y, y + dy)))
    return frozenset(ld for ld, r in g.oriented(o).items() if not (r & probe).is_empty()
                     and (r & probe).area() == probe.area())


def corner_checks(rep, geos, row_cells, sev_err):
    """Every choice of four cells around a shared corner: no layer in a checkerboard (diagonal cells only)."""
    found = 0
    for net, (lower, upper) in CORNER_SEAMS.items():
        quad = {}      # position -> {(cell, orientation): layers}
        for pos, fam, corner in (("LL", lower, "ur"), ("LR", lower, "ul"), ("UL", upper, "lr"), ("UR", upper, "ll")):
            quad[pos] = {(n, o): corner_layers(geos[n], o, corner) for n in row_cells for o in fam}
        layers = set().union(*(s for q in quad.values() for s in q.values()))
        for ld in sorted(layers):
            has = {p: [k for k, s in q.items() if ld in s] for p, q in quad.items()}
            lacks = {p: [k for k, s in q.items() if ld not in s] for p, q in quad.items()}
            for diag, other in ((("LL", "UR"), ("LR", "UL")), (("LR", "UL"), ("LL", "UR"))):
                if all(has[p] for p in diag) and all(lacks[p] for p in other):
                    ex = {p: has[p][0] for p in diag} | {p: lacks[p][0] for p in other}
                    name = LAYER_NAMES.get(ld, f"{ld[0]}/{ld[1]}")
                    cells = " ".join(f"{p}={ex[p][0]}({ex[p][1]})" for p in ("UL", "UR", "LL", "LR"))
                    n_bad = 1
                    for p in diag:
                        n_bad *= len(has[p])
                    for p in other:
                        n_bad *= len(lacks[p])
                    rep.add(f"{ex['LL'][0]}|{ex['LR'][0]}|{ex['UL'][0]}|{ex['UR'][0]}", f"abut.corner.{name}", sev_err,
                            f"four cells at a {net} corner: {name} covers the corner of {diag[0]} and {diag[1]} "
                            f"but not of {other[0]} and {other[1]} (it touches itself at one point: zero width "
                            f"and spacing); e.g. {cells}; {n_bad} such placements", layer=name)
                    found += 1
    return found


def _bk(b: db.Box):
    return (b.left, b.bottom, b.right, b.top)


# ------------------------------------------------------------------ seam DRC (one KLayout run)
def seam_drc(seams, D, dbu, keep=None):
    ly = db.Layout()
    ly.dbu = dbu
    top = ly.create_cell("SEAMS")
    layer_idx = {}
    tiles = []                      # (kind, key or half index, offset, bbox in local coords)
    x = y = row_h = 0
    MAXW = round(2000 / dbu)
    GAP = round(5 / dbu)

    def place(geo):
        nonlocal x, y, row_h
        bb = db.Box()
        for r in geo.values():
            bb += r.bbox()
        if bb.empty():
            return None
        if x + bb.width() > MAXW:
            x, y, row_h = 0, y + row_h + GAP, 0
        off = db.Trans(x - bb.left, y - bb.bottom)
        for ld, r in geo.items():
            li = layer_idx.setdefault(ld, ly.layer(*ld))
            top.shapes(li).insert(r.transformed(off))
        x += bb.width() + GAP
        row_h = max(row_h, bb.height())
        return off, bb

    halves_pos = {}
    for key, s in seams.items():
        p = place(s["geo"])
        if p is None:
            continue
        hp = []
        for h in s["halves"]:
            hk = canon(h)
            if hk not in halves_pos:
                halves_pos[hk] = place(h)
            hp.append(hk)
        tiles.append((key, p, hp))
    tmp = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="pollen-abut-"))
    tmp.mkdir(parents=True, exist_ok=True)
    gds = tmp / "seams.gds"
    ly.write(str(gds))
    t0 = time.monotonic()
    viols = kdrc.run(gds, "SEAMS", tmp / "seams_drc.xml")
    dt = time.monotonic() - t0
    markers = []
    for v in viols:
        bb = _marker_box(v.text, dbu)
        if bb is not None:
            markers.append((v.rule, v.description, bb))
    # spatial hash of the placed windows (layout coordinates) -> owner
    G = round(5 / dbu)
    grid = {}
    owners = [("half", hk, p) for hk, p in halves_pos.items() if p is not None] + \
             [("seam", key, p) for key, p, _ in tiles]
    for i, (_, _, (off, bb)) in enumerate(owners):
        tb = bb.transformed(off)
        for gx in range(tb.left // G, tb.right // G + 1):
            for gy in range(tb.bottom // G, tb.top // G + 1):
                grid.setdefault((gx, gy), []).append(i)
    found = {}                      # owner index -> [(rule, desc, local box)]
    for r, desc, mb in markers:
        c = mb.center()
        for i in grid.get((c.x // G, c.y // G), []):
            off, bb = owners[i][2]
            if bb.transformed(off).enlarged(1, 1).contains(c):
                found.setdefault(i, []).append((r, desc, mb.transformed(off.inverted())))
                break
    half_sets = {}
    for i, (kind, hk, _) in enumerate(owners):
        if kind == "half":
            half_sets[hk] = {(r, _bk(lb)) for r, _, lb in found.get(i, [])}
    out = []
    hp_of = {key: hp for key, _, hp in tiles}
    for i, (kind, key, _) in enumerate(owners):
        if kind != "seam":
            continue
        base = set().union(*(half_sets.get(h, set()) for h in hp_of[key]))
        s = seams[key]
        for r, desc, lb in found.get(i, []):
            if (r, _bk(lb)) in base or not _near_seam(lb, s["axis"], D):
                continue
            c = lb.center()
            out.append((key, f"abut.drc.{r}", f"kit DRC {desc or r} at the seam", (c.x * dbu, c.y * dbu)))
    if not keep:
        for f in tmp.iterdir():
            f.unlink()
        tmp.rmdir()
    note = (f"kit KLayout DRC (sky130A_mr.drc, groups {', '.join(kdrc.GROUPS)}) ran once on {len(tiles)} seam "
            f"windows and {len(halves_pos)} half windows in {dt:.1f} s; {len(markers)} markers, {len(out)} at seams "
            "and not on the halves alone")
    return out, note


def _marker_box(text, dbu):
    import re
    nums = [float(v) for v in re.findall(r"-?\d+(?:\.\d+)?", text)]
    if len(nums) < 2:
        return None
    xs, ys = nums[0::2], nums[1::2]
    n = min(len(xs), len(ys))
    return db.Box(round(min(xs[:n]) / dbu), round(min(ys[:n]) / dbu), round(max(xs[:n]) / dbu), round(max(ys[:n]) / dbu))
