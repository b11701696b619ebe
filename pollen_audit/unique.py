"""Uniqueness against the kit: KLayout XOR of diff, poly, li1 and met1 of each cell against kit cells.

Each of our cells (``--gds``) is compared with every kit cell (``--kit-gds``, default the kit's
sky130_fd_sc_hd GDS) whose width is within one kit site (``--kit-site``, 0.46 um) of ours (so the
same width and the same number of sites, our site being 0.48 um, are both covered). Both cells are
flattened and moved so that the lower-left corner of the PR boundary (235/4; else
areaid.standardc 81/4; else the bounding box) is at the origin. The XOR area is the sum over
diff 65/20, poly 66/20, li1 67/20 and met1 68/20 of the area of (ours XOR kit). The smallest XOR
area per cell is reported with the kit cell it came from; an XOR area of zero (an equal cell) is
an error (``unique.equal_to_kit``). Cells without a kit cell of that width are reported as info.
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as db

from . import env
from .lefgds import boundary, load_gds, select_cells, show_path, split_cells
from .report import BadInput, Report

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
KIT_SITE = 0.46


def _default_kit_gds() -> Path:
    return env.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def top_cells(ly: db.Layout, prefix: str | None = None) -> list[str]:
    """Cells that look like standard cells: those with a PR boundary or areaid.standardc."""
    out = []
    for c in ly.each_cell():
        if prefix and not c.name.startswith(prefix):
            continue
        box, _ = boundary(ly, c)
        if box is not None:
            out.append(c.name)
    return out


class Shapes:
    """Per cell: width (um) and the four layers as merged regions, origin at the boundary's lower left."""

    def __init__(self, ly: db.Layout, name: str):
        c = ly.cell(name)
        box, _ = boundary(ly, c)
        if box is None:
            box = c.bbox()
        self.name = name
        self.dbu = ly.dbu
        scale = ly.dbu / 0.001                      # to integer nm
        t = db.ICplxTrans(scale, 0, False, db.Vector(-box.left * scale, -box.bottom * scale))
        self.width = box.width() * ly.dbu
        self.layers = {}
        for k, ld in LAYERS.items():
            li = ly.find_layer(*ld)
            r = db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()
            self.layers[k] = r.transformed(t).merged()

    def xor_area(self, other: "Shapes") -> tuple[float, dict]:
        per = {}
        for k in LAYERS:
            per[k] = (self.layers[k] ^ other.layers[k]).area() * 1e-6   # nm^2 -> um^2
        return sum(per.values()), per


def add_arguments(p):
    p.add_argument("--gds", required=True, type=Path, help="our library GDS")
    p.add_argument("--kit-gds", type=Path, default=None, help="kit GDS (default: $PDK_ROOT sky130_fd_sc_hd)")
    p.add_argument("--cells", nargs="*", default=[], help="our cells (names or globs; default: all)")
    p.add_argument("--kit-cells", nargs="*", default=[], help="kit cells (names or globs; default: all)")
    p.add_argument("--kit-site", type=float, default=KIT_SITE, help="width tolerance: one kit site (0.46 um)")
    p.add_argument("--report-only", action="store_true", help="write every finding as severity info")
    p.add_argument("--stem", default=None, help="report file stem (default: unique)")


def run(args) -> Report:
    kit_path = args.kit_gds or _default_kit_gds()
    rep = Report("unique", {"gds": show_path(args.gds), "kit_gds": show_path(kit_path),
                            "cells": " ".join(split_cells(args.cells)) or "all",
                            "kit_cells": " ".join(split_cells(args.kit_cells)) or "all",
                            "width_tolerance_um": args.kit_site, "layers": ", ".join(
                                f"{k} {a}/{b}" for k, (a, b) in LAYERS.items()),
                            "report_only": bool(args.report_only)})
    ours_ly = load_gds(args.gds)
    kit_ly = load_gds(kit_path)
    ours = select_cells(top_cells(ours_ly), split_cells(args.cells), "GDS")
    if not ours:
        raise BadInput(f"{show_path(args.gds)}: no cell with a PR boundary (235/4) or areaid.standardc (81/4)")
    kit = select_cells(top_cells(kit_ly), split_cells(args.kit_cells), "kit GDS")
    if not kit:
        raise BadInput(f"{show_path(kit_path)}: no kit cell with a PR boundary or areaid.standardc")
    t0 = time.monotonic()
    kit_shapes = [Shapes(kit_ly, n) for n in kit]
    sev = "error"
    rows, compared = [], 0
    tol = args.kit_site + 1e-6
    for name in ours:
        me = Shapes(ours_ly, name)
        cands = [k for k in kit_shapes if abs(k.width - me.width) <= tol]
        rep.cells += 1
        if not cands:
            rows.append([name, f"{me.width:.3f}", 0, "-", "-", "-"])
            rep.add(name, "unique.no_kit_cell_of_width", "info",
                    f"no kit cell within {args.kit_site} um of width {me.width:.3f} um")
            continue
        best = None
        for k in cands:
            a, per = me.xor_area(k)
            compared += 1
            if best is None or a < best[0]:
                best = (a, k, per)
        a, k, per = best
        rows.append([name, f"{me.width:.3f}", len(cands), k.name, f"{a:.4f}",
                     ", ".join(f"{l} {v:.3f}" for l, v in per.items())])
        if a == 0.0:
            rep.add(name, "unique.equal_to_kit", sev,
                    f"diff, poly, li1 and met1 equal to kit cell {k.name} (XOR area 0 um^2)", where=(0.0, 0.0))
    rep.tables.append(("Smallest XOR area per cell", ["cell", "width um", "kit cells compared",
                                                      "closest kit cell", "XOR area um^2", "per layer um^2"], rows))
    rep.notes.append(f"{compared} cell pairs compared in {time.monotonic() - t0:.1f} s (after reading the GDS); "
                     f"{len(kit)} kit cells with a boundary.")
    rep.notes.append("Origins are the lower-left corners of the PR boundaries (235/4, else 81/4); no mirroring "
                     "or shifting is tried, so a copy moved or mirrored inside its boundary is not found equal.")
    return rep
