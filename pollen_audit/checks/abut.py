"""Abutment, grid and wells: every ordered pair of cells side by side and in alternate rows.

Works on any SKY130 library (GDS, with or without a LEF; cells are found at any depth of the GDS,
``formats.gds.library_cells``). Site and row height come from the LEF's SITE (the macro's SITE, looked up
in the LEF or the given tech LEF), else from the cells' boundaries (``site_from_cells``).

Per cell: width a multiple of the site width and height a multiple of the row height (GDS
boundary 235/4, else 81/4, and LEF SIZE); nwell width/spacing/notches (nwell.1, nwell.2a);
met1 VPWR/VGND rails reach both side edges with the same extent and are centred on each row
edge the cell spans (VGND at the bottom, alternating up); cells taller than one row are not paired; tap reach: in a row with tap cells every ``--tap-spacing`` um (cell placed at its worst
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
(the VPWR and VGND seams): no mask layer (``sky130.MASK_LAYERS``; pins and markers are not masks) covers the corners of two diagonal cells only (it would touch
itself at one point: zero width and spacing, e.g. psdm.1/.2). Cheap: one layer set per cell corner.

Scaling (a whole library: millions of pair placements): each cell edge is reduced to a profile (the mask
layers within max(``--depth``, the layer's rule reach) of the edge) with its edge sections, the least
distance of its other shapes from the edge, and what it draws beyond the edge. Every placement is first tested
rule by rule against the abutment contract (``Contract``: what it proves and why is in its docstring); the
rules it does not prove for a pair are checked on the seam drawn with those rules' layers, a pair whose cell
draws beyond the edge off the neighbour's own shapes is checked in full, and one representative of each class
of equal edge sections is checked in full as well. Seams equal under the rules' symmetries (flip about X, swap
of sides) are one seam; the geometric checks and the kit DRC run once per distinct seam, all seams in one
KLayout run. ``--no-contract`` checks every placement's seam in full (to validate the contract).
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
    return set(iter_required_abutments(names, allowed, fits))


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
    p.add_argument("--no-contract", action="store_true",
                   help="check every placement's seam in full instead of first testing the abutment contract "
                        "(slow on a whole library; to validate the contract)")
    p.add_argument("--keep", type=Path, default=None, help="keep the seam GDS and DRC report in this folder")
    p.add_argument("--report-only", action="store_true",
                   help="write every finding as severity info (for a library we do not own)")
    p.add_argument("--stem", default=None, help="report file stem (default: abut)")


# ------------------------------------------------------------------ cell model
class CellGeo:
    """A cell's mask and label geometry in its placement frame (lower-left corner at 0, 0). The frame is the LEF
    macro's box (``frame``: SIZE at -ORIGIN) when one is given, as a placer places it, else the GDS outline;
    ``gds_box`` keeps the GDS outline (235/4, else 81/4)."""

    def __init__(self, ly, cell, dbu, frame: db.Box | None = None):
        self.name = cell.name
        gbox, src = LG.boundary(ly, cell)
        if gbox is None:
            raise ValueError("no PR boundary (235/4) or areaid.standardc (81/4)")
        self.gds_box, self.src = gbox, src
        box = frame if frame is not None else gbox
        self.box = box
        self._oriented, self._huge = {}, {}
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
        if o not in self._oriented:
            t = orient_trans(o, self.W, self.H)
            self._oriented[o] = {ld: r.transformed(t) for ld, r in self.layers.items()}
        return self._oriented[o]

    def huge(self, ld) -> bool:
        """The layer has a shape wider than HUGE_WIDTH_UM in both directions (the kit's "huge metal" rules)."""
        if ld not in self._huge:
            r = self.layers.get(ld)
            self._huge[ld] = r is not None and not r.sized(-round(HUGE_WIDTH_UM / DBU[0] / 2)).is_empty()
        return self._huge[ld]

    def rail_oriented(self, o) -> dict:
        t = orient_trans(o, self.W, self.H)
        return {n: r.transformed(t) for n, r in self.rails.items()}


def lef_frame(macro, dbu) -> db.Box | None:
    """The box (dbu, GDS coordinates of the cell) where a placer puts the macro: SIZE, lower-left at -ORIGIN."""
    if macro is None or not macro.size:
        return None
    ox, oy = macro.origin or (0.0, 0.0)
    x0, y0 = -round(ox / dbu), -round(oy / dbu)
    return db.Box(x0, y0, x0 + round(macro.size[0] / dbu), y0 + round(macro.size[1] / dbu))


def orient_trans(o, W, H) -> db.Trans:
    return {"R0": db.Trans(), "MY": db.Trans(db.Trans.M90, db.Vector(W, 0)),
            "MX": db.Trans(db.Trans.M0, db.Vector(0, H)), "R180": db.Trans(db.Trans.R180, db.Vector(W, H))}[o]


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
                          "drc": not args.no_drc, "contract": not args.no_contract,
                          "report_only": bool(args.report_only)})
    for t in args.tlef:
        LG.require_file(t, "lef")
    lef = leflib.parse(args.lef) if args.lef else None
    ly = LG.load_gds(args.gds)
    dbu = ly.dbu
    DBU[0] = dbu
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
            g = CellGeo(ly, c, dbu, lef_frame(lef.macros.get(n) if lef else None, dbu))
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
    st = {}
    seams, pair_count = build_seams(geos, row_cells, D, allowed, st, not args.no_contract)
    t_seams = time.monotonic() - t0
    n_required = sum(1 for _ in iter_required_abutments(row_cells, allowed))
    n_side = sum(1 for _ in iter_required_abutments(row_cells, allowed) if _[0] == "side")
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
         "every orientation combination of alternate rows; SYMMETRY Y allows MY/R180)", n_required],
        ["pair placements checked", pair_count],
        ["required pair placements not checked", n_required - pair_count],
        ["of them side by side / stacked", f"{n_side} / {pair_count - n_side}"],
        ["proved clean by the abutment contract for every rule (abut.Contract)", st["cleared"]],
        ["proved for all but some rules, those checked on the seam drawn with their layers", st["by_rule"]],
        *[[f"of them checked for the rules on {name}", n] for name, n in sorted(st["rules"].items())],
        ["checked in full (a cell draws beyond the edge where the neighbour has no such shape, or "
         "--no-contract)", st["full"]],
        ["classes of equal edge sections (one representative seam of each checked in full)", st["classes"]],
        ["distinct right/left/top/bottom edge profiles", st["profiles"]],
        ["distinct seams checked (side by side)", n_h],
        ["distinct seams checked (alternate rows)", len(seams) - n_h],
        ["pair classification time (s)", round(t_seams, 2)],
        ["seam geometry + DRC time (s)", round(dt - t_seams, 2)],
        ["total run time (s)", round(time.monotonic() - t_start, 2)],
    ]))
    rep.notes += [
        f"Site and row: {site_w} x {row_h} um from {site_src}.",
        f"Pairs: {len(row_cells)}^2 ordered pairs in up to 8 side-by-side orientation pairs (R0|R0, R0|MY, "
        "MY|R0, MY|MY in an R0 row; MX|MX, MX|R180, R180|MX, R180|R180 in an MX row) and 8 stackings (R0 or MY "
        f"under MX or R180, sharing VPWR; MX or R180 under R0 or MY, sharing VGND) = {pair_count} placements. "
        f"Each is first tested rule by rule against the abutment contract (abut.Contract): {st['cleared']} are "
        f"proved for every rule, {st['by_rule']} for all but some rules, which are checked on the seam drawn "
        f"with those rules' layers, and {st['full']} are checked in full; with one representative of each of the "
        f"{st['classes']} classes of equal edge sections checked in full too, that is {len(seams)} distinct "
        f"seams (edge profiles of the mask layers, max({args.depth} um, the layer's rule reach) deep, hashed; "
        "seams equal under flip about X or swap of sides merged).",
        "The contract is a proof that the seam adds no violation when each cell is clean alone (the cells' own "
        "DRC is the sign-off's business, not this check's): rule distances are the kit deck's (abut.SPACE_UM, "
        "SEPARATION_UM; a mask layer without a known rule interacts at any distance and sends its pairs to the "
        "full check).",
        drc_note,
        "Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.",
        "Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).",
        f"{len(geos) - len(row_cells)} cells taller than one row ({', '.join(sorted(set(geos) - set(row_cells))) or '-'})"
        " are checked for the per-cell rules only, not in pairs.",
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
    gw, gh = g.gds_box.width(), g.gds_box.height()
    if gw % sw:
        rep.add(n, "abut.width_grid", sev_err,
                f"cell width {gw * dbu:.3f} um ({g.src}) is not a multiple of the site width {sw * dbu:g} um "
                f"({gw / sw:.3f} sites)", where=(gw * dbu, 0))
    if gh % RH or gh % rh:
        rep.add(n, "abut.height", sev_err, f"cell height {gh * dbu:.3f} um ({g.src}) is not a multiple of the row "
                f"height {RH * dbu:g} um" + (f" and of its SITE height {rh * dbu:g} um" if rh != RH else ""),
                where=(0, gh * dbu))
    if macro is not None and macro.size:
        if round(macro.size[0] / dbu) != gw or round(macro.size[1] / dbu) != gh:
            rep.add(n, "abut.lef_size", sev_err, f"LEF SIZE {macro.size[0]:g} x {macro.size[1]:g} differs from the GDS "
                    f"{g.src} {gw * dbu:g} x {gh * dbu:g}")
        elif g.gds_box != g.box:
            b, f = g.gds_box, g.box
            rep.add(n, "abut.outline", sev_err,
                    f"GDS {g.src} outline ({b.left * dbu:g}, {b.bottom * dbu:g}; {b.right * dbu:g}, {b.top * dbu:g}) "
                    f"is moved by ({(b.left - f.left) * dbu:+g}, {(b.bottom - f.bottom) * dbu:+g}) um from where the "
                    f"LEF places the macro ({f.left * dbu:g}, {f.bottom * dbu:g}; {f.right * dbu:g}, {f.top * dbu:g}: "
                    "SIZE at -ORIGIN); the checks use the LEF box", where=(b.left * dbu, b.bottom * dbu))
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
    # rails reach both edges with one extent, centred on the row edges: a cell k rows tall has a rail on each of
    # its k + 1 row edges, VGND on the bottom one and alternating up (rows alternate R0 and MX)
    if g.H % RH == 0:
        for j in range(g.H // RH + 1):
            net, yc = ("VGND" if j % 2 == 0 else "VPWR"), j * RH
            r = g.rails.get(net)
            if r is None or r.is_empty():
                rep.add(n, "abut.rail", sev_err, f"no met1 shape labelled {net}", net=net, layer="met1")
                continue
            near = db.Region(db.Box(-1, yc - RH // 2, g.W + 1, yc + RH // 2))
            r = r & near
            left, right = edge_interval(r, 0), edge_interval(r, g.W)
            if left != right:
                rep.add(n, "abut.rail", sev_err, f"{net} rail at the row edge y = {yc * dbu:g} um: at the left edge "
                        f"{fmt_iv(left, dbu)} differs from the right edge {fmt_iv(right, dbu)}", net=net,
                        layer="met1", where=(0, yc * dbu))
            for side, iv in (("left", left), ("right", right)):
                if not iv:
                    rep.add(n, "abut.rail", sev_err, f"{net} rail does not reach the {side} edge at the row edge "
                            f"y = {yc * dbu:g} um", net=net, layer="met1",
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
# What can interact across a seam: the kit deck's (sky130A_mr.drc) and this check's seam rules by mask layer.
# Same-layer spacing (um); a mask layer not listed may interact at any distance (its pairs get the full check).
SPACE_UM = {"dnwell": 6.3, "nwell": 1.27, "diff": 0.27, "tap": 0.27, "poly": 0.21, "npc": 0.27, "licon1": 0.17,
            "li1": 0.17, "mcon": 0.19, "met1": 0.14, "via": 0.17, "met2": 0.14, "via2": 0.2, "met3": 0.3, "via3": 0.2,
            "met4": 0.3, "via4": 0.8, "met5": 1.6, "nsdm": 0.38, "psdm": 0.38, "hvtp": 0.38, "hvtr": 0.38,
            "lvtn": 0.38, "hvi": 0.7, "hvntm": 0.7, "tunm": 0.5, "rpm": 0.84, "urpm": 0.84, "ldntm": 0.7,
            "capm": 0.84, "cap2m": 0.84, "pad": 1.27, "nsm": 4.0}
HUGE_SPACE_UM = {"met1": 0.28, "met2": 0.28, "met3": 0.4, "met4": 0.4}     # m1.3ab .. m4.5ab: metal wider than 3 um
HUGE_WIDTH_UM = 3.0
# Rules between two layers (um): difftap.3 (diff and tap are one layer to it), hvtr.2, licon.4, capm.2b/.5/.11,
# cap2m.2b/.5/.11.
SEPARATION_UM = (("diff", "tap", 0.27), ("hvtr", "hvtp", 0.38), ("licon1", "npc", 0.09), ("capm", "via3", 0.14),
                 ("capm", "met3", 1.2), ("cap2m", "via4", 0.2), ("cap2m", "met4", 1.2))


def reach_um(name) -> float:
    """The largest distance at which a shape of this mask layer takes part in a rule (inf when unknown)."""
    r = [SPACE_UM.get(name, math.inf), HUGE_SPACE_UM.get(name, 0.0)]
    r += [d for a, b, d in SEPARATION_UM if name in (a, b)]
    return max(r)


BIG = 10 ** 8


class Edge:
    """One cell edge in one orientation, in seam-local coordinates (the edge on x = 0 or y = 0, the cell on the
    ``inside`` sign): its geometry within reach (``geo``, hashed as ``key``) and the facts the abutment contract
    is tested on:

    - ``sec``: per mask layer, the intervals along the edge where shapes touch or cross it (its edge section);
    - ``m``: per mask layer, the least distance from the edge of its other shapes (not touching the edge) and of
      the parts of touching shapes outside their own section (overhang), within the layer's reach;
    - ``cross``: the parts of shapes beyond the edge (in the neighbour's area)."""
    __slots__ = ("key", "geo", "sec", "sections", "m", "near", "cross", "cross_key", "axis", "inside", "span", "_only",
                 "layers")

    def __init__(self, g: "CellGeo", o: str, side: str, D: int):
        self.axis = "h" if side in ("left", "right") else "v"
        self.inside = -1 if side in ("right", "top") else 1
        self.span = g.W if self.axis == "v" else g.H          # length along the edge
        move = {"right": db.Trans(-g.W, 0), "left": db.Trans(), "top": db.Trans(0, -g.H), "bottom": db.Trans()}[side]
        geo = {}
        for ld, r in g.oriented(o).items():
            if ld not in MASK_LAYERS:
                continue
            d = _depth(ld, D)
            c = r.transformed(move) & db.Region(self._band(-d, d))
            if not c.is_empty():
                geo[ld] = c.merged()
        self.geo = geo
        self.key = canon(geo)
        sec, m, cross = [], {}, {}
        self.near = {}                 # per layer: least distance of any of its shapes from the edge (0: touching)
        beyond = db.Region(self._band(0, BIG) if self.inside < 0 else self._band(-BIG, 0))
        strip = db.Region(self._band(-1, 1))
        for ld, r in sorted(geo.items()):
            touching = r.interacting(beyond)
            ivs = tuple(sorted(self._along(p.bbox()) for p in (touching & strip).merged().each()))
            if ivs:
                sec.append((ld, ivs))
            c = touching & beyond
            if not c.is_empty():
                cross[ld] = c
            cols = db.Region()
            for lo, hi in ivs:
                cols.insert(self._column(lo, hi))
            rest = (r - touching) + (touching - beyond - cols)
            dists = [self._dist(p.bbox()) for p in rest.each()]
            if dists:
                m[ld] = min(dists)
            near = dists + ([0] if ivs else [])
            if near:
                self.near[ld] = min(near)
        self.sec, self.m, self.cross = tuple(sec), m, cross
        self.sections = dict(sec)
        self.layers = frozenset(geo)
        self.cross_key = canon(cross)
        self._only = {}

    def only(self, layers) -> tuple:
        """(key, geometry) of this profile drawn with ``layers`` only."""
        if layers not in self._only:
            g = {ld: self.geo[ld] for ld in layers if ld in self.geo}
            self._only[layers] = (canon(g), g)
        return self._only[layers]

    def _band(self, lo, hi) -> db.Box:
        return db.Box(lo, -BIG, hi, BIG) if self.axis == "h" else db.Box(-BIG, lo, BIG, hi)

    def _column(self, lo, hi) -> db.Box:
        return db.Box(-BIG, lo, BIG, hi) if self.axis == "h" else db.Box(lo, -BIG, hi, BIG)

    def _along(self, b: db.Box) -> tuple:
        return (b.bottom, b.top) if self.axis == "h" else (b.left, b.right)

    def _dist(self, b: db.Box) -> int:
        """Distance (dbu) of a box on the inside from the edge."""
        if self.axis == "h":
            return b.left if self.inside > 0 else -b.right
        return b.bottom if self.inside > 0 else -b.top


def _depth(ld, D) -> int:
    """Profile depth (dbu) for a layer: --depth, or the layer's reach when that is larger."""
    r = reach_um(MASK_LAYERS[ld])
    return D if math.isinf(r) else max(D, round(r / DBU[0]))


class Contract:
    """The abutment contract of a pair of facing edges A | B, tested per kit rule without building the seam.

    For a distance rule (layer L1, layer L2, distance r; L1 = L2 for a spacing), a shape of one cell that does not
    touch the edge is at least its distance m from the edge, so two such shapes are at least m_A + m_B apart
    (clause N). A shape of B near the edge is no closer to A's shapes that touch the edge than to B's own when both
    cells' edge sections of that layer are equal (same intervals on the edge, and no part of a touching shape
    beside its own interval within reach: ``Edge.m`` counts such overhang as a non-touching shape); and what
    each cell draws beyond the edge lies on the other cell's own shapes of that layer (clause X). Then, each cell
    being clean alone (the cells' own DRC), the seam adds no violation of that rule.

    ``groups`` returns, for a pair, the layer sets whose seam must still be checked geometrically: a rule whose
    layers' sections differ (and whose other layer comes within r of the edge) or that fails clause N is
    checked on the seam drawn with that rule's layers only; a pair failing clause X is checked in full (None)."""

    def __init__(self):
        rules = {}
        for ld, n in MASK_LAYERS.items():
            rules[(ld, ld)] = SPACE_UM.get(n, math.inf)
        for a, b, d in SEPARATION_UM:
            la, lb = sky130.LAYERS[a], sky130.LAYERS[b]
            rules[(la, lb)] = max(rules.get((la, lb), 0), d)
        self.rules = rules
        self.dbu_rules = [(l1, l2, self._dbu(r), frozenset((l1, l2))) for (l1, l2), r in rules.items()]
        self._reach = {ld: self._dbu(reach_um(n)) for ld, n in MASK_LAYERS.items()}
        self._in, self._form = {}, {}

    @staticmethod
    def _dbu(r) -> float:
        return math.inf if math.isinf(r) else round(r / DBU[0])

    def reach(self, ld) -> int:
        r = self._reach.get(ld, math.inf)
        return BIG if math.isinf(r) else r

    def groups(self, a: Edge, b: Edge, huge: frozenset):
        lim = min(a.span, b.span)
        for x, y in ((a, b), (b, a)):
            if not x.cross:
                continue
            k = (x.cross_key, y.key, lim if x.axis == "v" else 0)
            if k not in self._in:
                self._in[k] = self._covered(x, y, lim)
            if not self._in[k]:
                return None
        return self._rule_groups(a, b, huge)

    def _differ(self, a: Edge, b: Edge, layers) -> set:
        """Layers whose edge sections differ where the two cells face each other. Side by side both span the
        row. Stacked (left edges aligned): up to the layer's reach beyond the narrower cell's end but not beyond
        the wider one's (there a third cell stands); a section that reaches its cell's end goes on (as in a row
        of abutted cells)."""
        if a.axis == "h" or a.span == b.span:
            sa, sb = a.sections, b.sections
            return {ld for ld in layers if sa.get(ld) != sb.get(ld)}
        n, w = (a, b) if a.span < b.span else (b, a)
        out = set()
        for ld in layers:
            lim = min(n.span + self.reach(ld), w.span)
            if self._upto(n, ld, lim) != self._upto(w, ld, lim):
                out.add(ld)
        return out

    def _upto(self, e: Edge, ld, lim):
        k = (id(e), ld, lim)
        f = self._form.get(k)
        if f is None:
            f = self._form[k] = tuple((lo, lim if hi >= e.span else min(hi, lim))
                                      for lo, hi in e.sections.get(ld, ()) if lo < lim)
        return f

    def _rule_groups(self, a: Edge, b: Edge, huge) -> tuple:
        out = set()
        layers = a.layers | b.layers
        differ = self._differ(a, b, layers)
        am, bm, an, bn, inf = a.m, b.m, a.near, b.near, math.inf
        for l1, l2, r, grp in self.dbu_rules:
            if l1 not in layers or l2 not in layers:
                continue
            if huge and l1 == l2 and l1 in huge:
                r = max(r, self._dbu(HUGE_SPACE_UM.get(MASK_LAYERS[l1], 0)))
            if differ and (l1 in differ and (l1 == l2 or min(an.get(l2, inf), bn.get(l2, inf)) < r)
                           or l2 in differ and min(an.get(l1, inf), bn.get(l1, inf)) < r):
                out.add(grp)                  # sections differ: touching shapes may meet other shapes
            elif am.get(l1, inf) + bm.get(l2, inf) < r or am.get(l2, inf) + bm.get(l1, inf) < r:
                out.add(grp)                  # clause N fails
        # the check's own seam rules on the implants (abut.implant: nsdm and psdm together)
        if differ and {NSDM, PSDM} & differ and NSDM in layers and PSDM in layers:
            out.add(frozenset((NSDM, PSDM)))
        return tuple(sorted(tuple(sorted(g)) for g in out))

    @staticmethod
    def _covered(x: Edge, y: Edge, lim) -> bool:
        window = db.Region(db.Box(0, -BIG, lim, BIG))
        for ld, c in x.cross.items():
            if x.axis == "v":
                c = c & window                # stacked: beyond the narrower cell stands a third cell
            if not (c - y.geo.get(ld, db.Region())).is_empty():
                return False
        return True


PROFILE_IDS: dict = {}


def build_seams(geos, row_cells, D, allowed=None, stats=None, contract_on=True):
    """Distinct seams to check: {key: {axis, geo, halves, pairs, examples, layers}}, and the number of
    placements classified. Every placement of ``required_abutments`` (iterated, none skipped) is tested against
    the abutment contract (``Contract``): the rules it does not prove are checked on the seam drawn with those
    rules' layers only (a pair failing clause X: with every layer); one representative seam of each class of
    equal edge sections is checked in full as well. Seams are de-duplicated by the two edge profiles (of the
    layers drawn) and the rules' symmetries. ``stats`` (a dict) receives the counts."""
    allowed = {n: ALL_ORIENTS for n in row_cells} | (allowed or {})
    PROFILE_IDS.clear()
    edges, by_key = {}, {}
    contract = Contract()

    def edge(n, o, side):
        k = (n, o, side)
        if k not in edges:
            e = Edge(geos[n], o, side, D)
            e = by_key.setdefault((side, e.key), e)        # equal profiles share one object (and its caches)
            edges[k] = e
            PROFILE_IDS.setdefault(n, set()).add(e.key)
        return edges[k]

    seams, cache = {}, {}
    st = stats if stats is not None else {}
    st.update(cleared=0, by_rule=0, full=0, classes=0, rules={})
    classes = set()
    mirror_x = db.Trans(db.Trans.M0, db.Vector(0, 0))        # y -> -y
    mirror_y = db.Trans(db.Trans.M90, db.Vector(0, 0))       # x -> -x
    huge_of = {n: frozenset(ld for ld in geos[n].layers if ld in MASK_LAYERS and geos[n].huge(ld)) for n in row_cells}
    placed = 0
    for kind, a, b, oa, ob in iter_required_abutments(row_cells, allowed):
        placed += 1
        if kind == "side":
            ea, eb = edge(a, oa, "right"), edge(b, ob, "left")
            example, axis = (a, oa, b, ob, "side by side"), "h"
        else:
            net = "VPWR" if oa in ROW_FAMILIES["R0"] else "VGND"
            ea, eb = edge(a, oa, "top"), edge(b, ob, "bottom")
            example, axis = (a, oa, b, ob, f"stacked, sharing {net}:"), "v"
        groups = contract.groups(ea, eb, huge_of[a] | huge_of[b]) if contract_on else None
        if groups is None:
            st["full"] += 1
            _add(seams, cache, (axis, None, ea.key, eb.key), ea.geo, eb.geo, axis, example, mirror_x, mirror_y,
                 geos[a].H, None)
            continue
        if groups:
            st["by_rule"] += 1
        else:
            st["cleared"] += 1
        for grp in groups:
            name = "+".join(MASK_LAYERS[ld] for ld in grp)
            st["rules"][name] = st["rules"].get(name, 0) + 1
            ga, gb = ea.only(grp), eb.only(grp)
            _add(seams, cache, (axis, grp, ga[0], gb[0]), ga[1], gb[1], axis, example, mirror_x, mirror_y,
                 geos[a].H, grp)
        ck = (axis, ea.sec, eb.sec, min(ea.span, eb.span) if axis == "v" else 0)
        if ck not in classes:
            classes.add(ck)                                  # one representative of the class: checked in full
            _add(seams, cache, (axis, None, ea.key, eb.key), ea.geo, eb.geo, axis, example, mirror_x, mirror_y,
                 geos[a].H, None)
    st["classes"] = len(classes)
    st["profiles"] = len(by_key)
    return seams, placed


def iter_required_abutments(names, allowed: dict | None = None, fits=None):
    """The placements of ``required_abutments``, one at a time (a whole library has millions)."""
    allowed = allowed or {}
    for a in names:
        for b in names:
            oa, ob = allowed.get(a, ALL_ORIENTS), allowed.get(b, ALL_ORIENTS)
            if fits is None or fits(a, b):
                for x, y in side_by_side_orients(oa, ob):
                    yield ("side", a, b, x, y)
            for _, x, y in stacked_orients(oa, ob):
                yield ("stack", a, b, x, y)

def _add(seams, cache, pkey, ga, gb, axis, example, mirror_x, mirror_y, H, layers=None):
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
        seams[key] = dict(axis=axis, geo=geo, halves=(ga, gb), pairs=0, example=example, examples={},
                          layers=layers)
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
            out.append(("abut.implant", f"{nm} gap {LG.edge_pair_distance(ep) * DBU[0]:.3f} um < {IMPL} um across the seam", ep.bbox()))
        for ep in r.width_check(round(IMPL / DBU[0]), False, db.Metrics.Euclidian).each():
            out.append(("abut.implant", f"{nm} sliver {LG.edge_pair_distance(ep) * DBU[0]:.3f} um < {IMPL} um at the seam", ep.bbox()))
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
# Only mask layers can neck at a corner: pins (nwell 64/16, pwell 122/16), labels and markers are not drawn on any
# mask (the list is the kit's, sky130.MASK_LAYERS).
MASK_LAYERS = {sky130.LAYERS[n]: n for n in sky130.MASK_LAYERS}
LAYER_NAMES = dict(MASK_LAYERS)


def corner_layers(g: CellGeo, o: str, corner: str, eps: int = 2) -> frozenset:
    """Layers that cover the inside of ``corner`` (ll, lr, ul, ur) of cell ``g`` placed with orientation ``o``."""
    x = 0 if corner[1] == "l" else g.W
    y = 0 if corner[0] == "l" else g.H
    dx = eps if corner[1] == "l" else -eps
    dy = eps if corner[0] == "l" else -eps
    probe = db.Region(db.Box(min(x, x + dx), min(y, y + dy), max(x, x + dx), max(y, y + dy)))
    return frozenset(ld for ld, r in g.oriented(o).items() if ld in MASK_LAYERS and not (r & probe).is_empty()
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
