"""Uniqueness against the kits: KLayout XOR of diff, poly, li1 and met1 of each cell against kit cells.

Each of our cells (``--gds``) is compared with the cells of every kit GDS (``--kit-gds``, may be
given several times; default both the kit's sky130_fd_sc_hd and OpenROAD-flow-scripts'
sky130_fd_sc_hs, ``$FLOW_HOME/platforms/sky130hs/gds``, hs being drawn on our 0.48 x 3.33 template).

Candidates (width filter). A kit cell is compared when its PR-boundary width or the width of its
shapes' extent (the bounding box of diff, poly, li1 and met1) is within ``--width-tolerance`` (one
kit site, 0.46 um) of our boundary width or of our shapes' extent, so a kit cell placed in a wider
boundary is still a candidate. Candidates whose per-layer area difference alone already rules out
"equal" (the XOR area of a layer is never smaller than the difference of the two areas) are not
searched further; the closest cell reported is still the exact minimum over all candidates.

Transforms tried (the copy may hide behind them). The kit cell is mirrored in its own frame (R0,
MX, MY, R180; a mirror relative to the boundary is the same shape set moved, so it is covered by
the offsets) and moved by each of these offsets, in integer nm: boundary lower-left on ours, boundary
upper-right on ours, boundary centre on ours; the lower-left corner, the upper-right corner and the
centre of the bounding box of each layer (and of all four layers together) on ours; the area
centroid of diff + poly on ours, rounded to the 5 nm grid, and the eight 5 nm grid neighbours of
that offset. A copy shifted anywhere inside its boundary, or placed in a widened boundary, is found
by the bounding-box and centroid anchors even when a few shapes were added to one layer.

Equal (``unique.equal_to_kit``, error). For the best transform of a pair, with
``union(L) = (area(ours L) + area(kit L) + XOR(L)) / 2`` the drawn area of layer L over both cells:
every layer has ``XOR(L) <= max(f * union(L), floor)`` and the total has ``sum XOR <= max(f * sum
union, floor)``, with f = ``--max-xor-fraction`` (default 0.01, i.e. 1 %) and floor =
``--xor-floor-um2`` (default 0.005 um^2, under a tenth of li1's minimum area 0.0561 um^2). A cell
with neither diff nor poly (fill: rails only) that meets this is a warning
(``unique.equal_rails_only``), not an error: two rails on the same template are the same shapes
whoever drew them. The normalized XOR (sum XOR / sum union) of the closest kit cell is reported
per cell, with the transform that gave it, so the margin is visible. Measured on our library
(23 cells, both kits, about 45 s): the closest cell with devices is 35.7 % away from hs
(inv_4 vs a22oi_1) and 60.2 % from hd (inv_1 vs inv_1); our fill_1/fill_2 are 1.5 % from hs's
fill (met1 rail ends), not equal. Cells without a candidate kit cell are reported as info
(``unique.no_kit_cell_of_width``).
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as db

from .. import env
from ..formats.gds import boundary, library_cells, load_gds, select_cells, show_path, split_cells
from ..report import BadInput, Report

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
KIT_SITE_UM = 0.46
MAX_XOR_FRACTION = 0.01
XOR_FLOOR_UM2 = 0.005
GRID_NM = 5
NM2_TO_UM2 = 1e-6
ORIENTS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def default_kit_gds() -> list[Path]:
    return [env.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
            env.flow_home() / "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"]


def top_cells(ly: db.Layout, prefix: str | None = None) -> list[str]:
    """Cells that look like standard cells, at any depth: those with a PR boundary or areaid.standardc that
    are not wrappers of other such cells (``formats.gds.library_cells``)."""
    return [n for n in library_cells(ly) if not prefix or n.startswith(prefix)]


def _ring_moments(pts) -> tuple[float, float, float]:
    """|area| and the first moments (x, y) of one closed ring (shoelace), area-sign corrected."""
    a = mx = my = 0.0
    n = len(pts)
    for i in range(n):
        p, q = pts[i], pts[(i + 1) % n]
        cr = p.x * q.y - q.x * p.y
        a += cr
        mx += (p.x + q.x) * cr
        my += (p.y + q.y) * cr
    s = 1.0 if a >= 0 else -1.0
    return abs(a) / 2, s * mx / 6, s * my / 6


def centroid_nm(r: db.Region) -> tuple[float, float] | None:
    """Area centroid of a merged region (nm), holes subtracted; None when empty."""
    a = mx = my = 0.0
    for poly in r.each_merged():
        ha, hx, hy = _ring_moments(list(poly.each_point_hull()))
        a, mx, my = a + ha, mx + hx, my + hy
        for h in range(poly.holes()):
            qa, qx, qy = _ring_moments(list(poly.each_point_hole(h)))
            a, mx, my = a - qa, mx - qx, my - qy
    return (mx / a, my / a) if a > 0 else None


class Frame:
    """One orientation of a cell: its layers (nm) and the anchor points used to align it."""

    def __init__(self, layers: dict, bnd: db.Box):
        self.layers = layers
        self.bnd = bnd
        allr = db.Region()
        for r in layers.values():
            allr += r
        self.boxes = {k: r.bbox() for k, r in layers.items() if not r.is_empty()}
        if not allr.is_empty():
            self.boxes["all"] = allr.bbox()
        self.centroid = centroid_nm((layers["diff"] + layers["poly"]).merged())

    def anchors(self) -> dict:
        """name -> point (nm): the points a copy is aligned by."""
        out = {"boundary lower-left": self.bnd.p1, "boundary upper-right": self.bnd.p2,
               "boundary centre": self.bnd.center()}
        for k, b in self.boxes.items():
            out[f"{k} bbox lower-left"] = b.p1
            out[f"{k} bbox upper-right"] = b.p2
            out[f"{k} bbox centre"] = b.center()
        return out


class Shapes:
    """Per cell: boundary and extent widths (um) and the four layers as merged regions in integer nm."""

    def __init__(self, ly: db.Layout, name: str, kit: str = ""):
        c = ly.cell(name)
        box, _ = boundary(ly, c)
        if box is None:
            box = c.bbox()
        self.name, self.kit = name, kit
        scale = round(ly.dbu / 0.001, 9)               # to integer nm
        t = db.ICplxTrans(scale, 0, False, db.Vector(0, 0))
        layers = {}
        for k, ld in LAYERS.items():
            li = ly.find_layer(*ld)
            r = db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()
            layers[k] = r.transformed(t).merged()
        bnd = box.transformed(t)
        self.area_nm2 = {k: r.area() for k, r in layers.items()}
        self.frame = Frame(layers, bnd)
        self.width = bnd.width() * 0.001
        ext = self.frame.boxes.get("all", bnd)
        self.extent_width = ext.width() * 0.001
        self._frames = {"R0": self.frame}

    def oriented(self, orient: str) -> Frame:
        if orient not in self._frames:
            tr = ORIENTS[orient]
            self._frames[orient] = Frame({k: r.transformed(tr) for k, r in self.frame.layers.items()},
                                         self.frame.bnd.transformed(tr))
        return self._frames[orient]


class Match:
    """The XOR of ours against one transform of a kit cell."""

    def __init__(self, kit: Shapes, orient: str, offset: db.Vector, how: str, xor_nm2: dict, ours: Shapes):
        self.kit, self.orient, self.offset, self.how = kit, orient, offset, how
        self.xor = {k: v * NM2_TO_UM2 for k, v in xor_nm2.items()}
        self.union = {k: (ours.area_nm2[k] + kit.area_nm2[k] + xor_nm2[k]) / 2 * NM2_TO_UM2 for k in LAYERS}
        self.total = sum(self.xor.values())
        self.total_union = sum(self.union.values())
        self.fraction = self.total / self.total_union if self.total_union > 0 else 0.0
        # where the kit's boundary lower-left lands, relative to ours (um)
        kb = kit.oriented(orient).bnd.moved(offset)
        ob = ours.frame.bnd
        self.boundary_shift_um = ((kb.left - ob.left) * 0.001, (kb.bottom - ob.bottom) * 0.001)

    def equal(self, frac: float, floor_um2: float) -> bool:
        per = all(self.xor[k] <= max(frac * self.union[k], floor_um2) for k in LAYERS)
        return per and self.total <= max(frac * self.total_union, floor_um2)

    def transform(self) -> str:
        dx, dy = self.boundary_shift_um
        return f"{self.orient}, kit boundary at ({dx:+.3f}, {dy:+.3f}) um ({self.how})"


def lower_bound(ours: Shapes, kit: Shapes) -> tuple[float, float]:
    """Lower bounds over all transforms of (normalized XOR, XOR um^2): XOR(L) >= |area(ours L) - area(kit L)|."""
    lb = sum(abs(ours.area_nm2[k] - kit.area_nm2[k]) for k in LAYERS)
    tot = sum(ours.area_nm2[k] + kit.area_nm2[k] for k in LAYERS)
    return (lb / ((tot + lb) / 2) if tot > 0 else 0.0), lb * NM2_TO_UM2


def _offsets(ours: Frame, kit: Frame) -> dict:
    """offset (nm vector added to the kit frame) -> how it was found."""
    out = {}
    oa, ka = ours.anchors(), kit.anchors()
    for name, p in ka.items():
        if name in oa:
            out.setdefault(oa[name] - p, name)
    if ours.centroid and kit.centroid:
        cx = round((ours.centroid[0] - kit.centroid[0]) / GRID_NM) * GRID_NM
        cy = round((ours.centroid[1] - kit.centroid[1]) / GRID_NM) * GRID_NM
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                out.setdefault(db.Vector(cx + i * GRID_NM, cy + j * GRID_NM),
                               f"diff+poly centroid{'' if i == j == 0 else ' + grid step'}")
    return out


def best_match(ours: Shapes, kit: Shapes, limit_nm2: float = float("inf")) -> Match | None:
    """The transform (mirror x offset) of the kit cell with the smallest total XOR against ours.

    Offsets whose XOR grows past `limit_nm2` (or past the best so far) are dropped layer by layer;
    None when no transform stays within the limit.
    """
    best = None
    for orient in ORIENTS:
        kf = kit.oriented(orient)
        for off, how in _offsets(ours.frame, kf).items():
            bound = limit_nm2 if best is None else min(limit_nm2, best[0])
            xor, tot = {}, 0
            for k in LAYERS:
                xor[k] = (ours.frame.layers[k] ^ kf.layers[k].moved(off)).area()
                tot += xor[k]
                if tot > bound:
                    break
            else:
                if best is None or tot < best[0]:
                    best = (tot, orient, off, how, xor)
    if best is None:
        return None
    _, orient, off, how, xor = best
    return Match(kit, orient, off, how, xor, ours)


def xor_limit_nm2(ours: Shapes, kit: Shapes, fractions, floor_um2: float) -> float:
    """The largest total XOR (nm^2) whose normalized XOR X / ((S + X) / 2) is within any of `fractions`
    (S: both cells' drawn area), or within the floor."""
    s = sum(ours.area_nm2[k] + kit.area_nm2[k] for k in LAYERS)
    return max([f * s / (2 - f) for f in fractions] + [floor_um2 / NM2_TO_UM2]) * (1 + 1e-9)


def add_arguments(p):
    p.add_argument("--gds", required=True, type=Path, help="our library GDS")
    p.add_argument("--kit-gds", type=Path, action="append", default=None,
                   help="kit GDS, may be given several times (default: $PDK_ROOT sky130_fd_sc_hd and "
                        "$FLOW_HOME platforms/sky130hs sky130_fd_sc_hs)")
    p.add_argument("--cells", nargs="*", default=[], help="our cells (names or globs; default: all)")
    p.add_argument("--kit-cells", nargs="*", default=[], help="kit cells (names or globs; default: all)")
    p.add_argument("--kit-site", "--width-tolerance", dest="kit_site", type=float, default=KIT_SITE_UM,
                   help="width filter tolerance in um (default one kit site, 0.46 um)")
    p.add_argument("--max-xor-fraction", type=float, default=MAX_XOR_FRACTION,
                   help="equal when XOR <= this fraction of the union area, per layer and in total (default 0.01)")
    p.add_argument("--xor-floor-um2", type=float, default=XOR_FLOOR_UM2,
                   help="equal also when XOR <= this area in um^2, per layer and in total (default 0.01)")
    p.add_argument("--report-only", action="store_true", help="exit 0 whatever is found (severities stay)")
    p.add_argument("--stem", default=None, help="report file stem (default: unique)")


def _load_kits(paths, patterns) -> list[Shapes]:
    kits = [(p, load_gds(p)) for p in paths]
    names = {}
    for p, ly in kits:
        found = top_cells(ly)
        if not found:
            raise BadInput(f"{show_path(p)}: no kit cell with a PR boundary (235/4) or areaid.standardc (81/4)")
        for n in found:
            names.setdefault(n, (p, ly))
    keep = select_cells(list(names), patterns, "kit GDS")
    return [Shapes(names[n][1], n, names[n][0].stem) for n in keep]


def _is_candidate(me: Shapes, k: Shapes, tol: float) -> bool:
    return any(abs(a - b) <= tol for a in (me.width, me.extent_width) for b in (k.width, k.extent_width))


def run(args) -> Report:
    kit_paths = args.kit_gds or default_kit_gds()
    frac, floor = args.max_xor_fraction, args.xor_floor_um2
    if not (0 <= frac < 1) or floor < 0 or args.kit_site < 0:
        raise BadInput(f"--max-xor-fraction {frac} must be in [0, 1); --xor-floor-um2 {floor} and "
                       f"--kit-site {args.kit_site} must be >= 0")
    rep = Report("unique", {"gds": show_path(args.gds), "kit_gds": ", ".join(show_path(p) for p in kit_paths),
                            "cells": " ".join(split_cells(args.cells)) or "all",
                            "kit_cells": " ".join(split_cells(args.kit_cells)) or "all",
                            "width_tolerance_um": args.kit_site, "max_xor_fraction": frac,
                            "xor_floor_um2": floor, "mirrors": ", ".join(ORIENTS),
                            "layers": ", ".join(f"{k} {a}/{b}" for k, (a, b) in LAYERS.items()),
                            "report_only": bool(args.report_only)})
    ours_ly = load_gds(args.gds)
    ours = select_cells(top_cells(ours_ly), split_cells(args.cells), "GDS")
    if not ours:
        raise BadInput(f"{show_path(args.gds)}: no cell with a PR boundary (235/4) or areaid.standardc (81/4)")
    t0 = time.monotonic()
    kit_shapes = _load_kits(kit_paths, split_cells(args.kit_cells))
    rows, searched, closest = [], 0, {}
    tol = args.kit_site + 1e-6
    for name in ours:
        me = Shapes(ours_ly, name)
        rep.cells += 1
        cands = [k for k in kit_shapes if _is_candidate(me, k, tol)]
        if not cands:
            rows.append([name, f"{me.width:.3f}", 0, "-", "-", "-", "-", "-"])
            rep.add(name, "unique.no_kit_cell_of_width", "info",
                    f"no kit cell within {args.kit_site} um of width {me.width:.3f} um "
                    f"(shapes' extent {me.extent_width:.3f} um)")
            continue
        per_kit, equal = {}, []
        for (lb, lb_um2), k in sorted(((lower_bound(me, k), k) for k in cands), key=lambda t: t[0]):
            best = per_kit.get(k.kit)
            if best is not None and lb > best.fraction and lb > frac and lb_um2 > floor:
                continue                    # can be neither closer nor equal
            limit = xor_limit_nm2(me, k, [frac] + ([best.fraction] if best else [1.0]), floor)
            m = best_match(me, k, limit)
            searched += 1
            if m is None:
                continue
            if m.equal(frac, floor):
                equal.append(m)
            if best is None or m.fraction < best.fraction:
                per_kit[k.kit] = m
        rails_only = not any(me.area_nm2[k] for k in ("diff", "poly"))
        for kit, m in per_kit.items():
            key = (kit, "rails-only cells (no diff, no poly)" if rails_only else "cells with devices")
            if key not in closest or m.fraction < closest[key][1].fraction:
                closest[key] = (name, m)
        best = min(per_kit.values(), key=lambda m: m.fraction)
        rows.append([name, f"{me.width:.3f}", len(cands), f"{best.kit.name} ({best.kit.kit})",
                     best.transform(), f"{100 * best.fraction:.2f}", f"{best.total:.4f}",
                     ", ".join(f"{l} {v:.3f}" for l, v in best.xor.items())])
        for m in equal:
            text = (f"equal to kit cell {m.kit.name} ({m.kit.kit}) after {m.transform()}: XOR "
                    f"{m.total:.4f} um^2 = {100 * m.fraction:.2f} % of {m.total_union:.3f} um^2 drawn "
                    f"(per layer " + ", ".join(f"{l} {v:.4f}" for l, v in m.xor.items()) + " um^2)")
            if rails_only:
                rep.add(name, "unique.equal_rails_only", "warning",
                        text + "; no diff or poly: a rails-only cell (fill) is the same on any 3.33 um "
                        "template, so this is not taken as a copy", where=m.boundary_shift_um)
            else:
                rep.add(name, "unique.equal_to_kit", "error", text, where=m.boundary_shift_um)
    rep.tables.append(("Closest kit cell per cell (smallest normalized XOR over mirrors and offsets)",
                       ["cell", "width um", "kit cells compared", "closest kit cell", "transform",
                        "XOR % of drawn", "XOR area um^2", "per layer um^2"], rows))
    rep.notes.append(f"Equal means XOR <= max({100 * frac:g} % of the union area, {floor:g} um^2) on each of "
                     f"{', '.join(LAYERS)} and in total, for the best of mirrors {', '.join(ORIENTS)} and "
                     "offsets aligning the boundary, each layer's bounding box and the diff+poly centroid "
                     f"(+- one {GRID_NM} nm grid step). An equal cell without diff and poly (rails only) is a warning "
                     "(unique.equal_rails_only), not an error.")
    for (kit, what), (n, m) in sorted(closest.items()):
        rep.notes.append(f"Closest pair against {kit}, {what}: {n} vs {m.kit.name}, XOR {100 * m.fraction:.2f} % of the "
                         f"drawn area ({m.transform()}).")
    rep.notes.append(f"{searched} cell pairs searched in {time.monotonic() - t0:.1f} s (after reading our GDS), "
                     f"{len(kit_shapes)} kit cells with a boundary; pairs whose area difference alone rules "
                     "out both equal and closest are skipped.")
    return rep
