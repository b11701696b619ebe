"""Sign-off of the proving library: build from sources, DRC (Magic full + kit KLayout deck), LVS, PEX simulation, LEF.

Per cell: stick -> Magic .mag -> GDS; Hdl21 -> schematic SPICE; Magic full DRC and KLayout DRC of the cell
placed between two tap cells; netgen LVS of the Magic extraction against the schematic; ngspice on the
R+C extraction against the Verilog model at tt and ss. Library-wide: an abutment array in which every ordered
pair of cells stands side by side and stacked in every orientation combination a placer can make (rows
alternating R0/MX, cells flipped MY in their row; tap columns every TAP_SPACING), its coverage counted from
the placements, checked by both decks in tiles.
"""
from __future__ import annotations

import json
import math
import os
import random
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..checks import abut
from ..progress import Progress
from ..report import Report
from ..tools import kdrc, lvs, magic
from . import extraction, library, stick
from . import template as T

BUILD = library.BUILD
MAG = BUILD / "mag"


def add_arguments(p) -> None:
    p.add_argument("--cells", nargs="*", help="cell names or globs (default: all)")
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    p.add_argument("--skip-pex", action="store_true", help="leave out the extracted simulation (fast path)")
    p.add_argument("--skip-array", action="store_true", help="leave out the library abutment array")
    p.set_defaults(stem="summary")


# ---------------------------------------------------------------------------- build
def build_layout(cells) -> None:
    for c in cells:
        stick.convert(c.stick, MAG)


def build_schematics(cells, out: Path = BUILD / "schematic") -> None:
    py = library.REPO / ".venv-hdl21/bin/python"
    if not py.exists():
        raise RuntimeError(".venv-hdl21 is missing: run `make setup`")
    p = subprocess.run([str(py), "-m", "pollen_audit.flow.schematic", "--out", str(out)] + [c.key for c in cells],
                       cwd=library.REPO, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"schematic export failed: {p.stderr[-2000:]}")


# ---------------------------------------------------------------------------- placements
def sandwich(cell) -> list[magic.Placement]:
    """The cell between two tap cells, as Magic's full DRC needs taps in reach."""
    tap = library.tap_cell()
    return [magic.Placement(tap.name, 0, 0, tap.width_um, T.ROW_H),
            magic.Placement(cell.name, tap.width_um, 0, cell.width_um, T.ROW_H),
            magic.Placement(tap.name, tap.width_um + cell.width_um, 0, tap.width_um, T.ROW_H)]


def euler_order(n: int) -> list[int]:
    """A closed walk over the complete digraph with self-loops on n nodes: every ordered pair (i, j) is
    consecutive exactly once (Hierholzer)."""
    return euler_walk({i: list(range(n)) for i in range(n)}, 0)


def euler_walk(succ: dict, start) -> list:
    """Hierholzer: a closed walk using every edge of the digraph ``succ`` (node -> successors) once; the
    digraph must be connected with in-degree = out-degree at every node."""
    out_edges = {v: list(w) for v, w in succ.items()}
    stack, walk = [start], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


ORIENTS = {"R0": (False, False), "MX": (True, False), "MY": (False, True), "R180": (True, True)}  # (mirror_x, mirror_y)
ROW_FAMILIES = abut.ROW_FAMILIES  # row orientation -> orientations a cell may take in that row
ARRAY_TILE_ROWS = 24            # rows per DRC tile of the array (the tiles run in parallel)
ARRAY_JOBS = 3
ARRAY_STACK_ROWS = 9            # rows per band of stacked columns (odd: every column starts in an R0 row)


def _orient_of(p: magic.Placement) -> str:
    return next(o for o, f in ORIENTS.items() if f == (p.mirror_x, p.mirror_y))


def abutting(placements) -> set:
    """The pairs that truly abut in ``placements``, from their coordinates: ("side", left, right, o_left,
    o_right) for cells in one row whose edges touch, ("stack", below, above, o_below, o_above) for cells in
    adjacent rows whose x extents overlap (a shared stretch of rail)."""
    rows = {}
    for p in placements:
        rows.setdefault(round(p.y_um / T.ROW_H), []).append(p)
    out = set()
    for r, row in rows.items():
        row.sort(key=lambda p: p.x_um)
        for a, b in zip(row, row[1:]):
            if abs(a.x_um + a.width_um - b.x_um) < 1e-6:
                out.add(("side", a.cell, b.cell, _orient_of(a), _orient_of(b)))
        above = sorted(rows.get(r + 1, []), key=lambda p: p.x_um)
        j = 0
        for a in row:                       # sweep: both rows sorted by x
            while j < len(above) and above[j].x_um + above[j].width_um <= a.x_um + 1e-6:
                j += 1
            k = j
            while k < len(above) and above[k].x_um < a.x_um + a.width_um - 1e-6:
                out.add(("stack", a.cell, above[k].cell, _orient_of(a), _orient_of(above[k])))
                k += 1
    return out


def _row_orient(r: int) -> str:
    return "R0" if r % 2 == 0 else "MX"


class _Row:
    """One row being filled left to right, with tap cells in aligned columns every template.TAP_SPACING
    (as platform/pollen_sc/tapcell.tcl places them) and 1-site fill closing the gap before a column."""

    def __init__(self, tap, fill, r: int):
        self.tap, self.fill, self.orient = tap, fill, _row_orient(r)
        self.items, self.x, self.next_tap = [], 0.0, 0.0
        self.put(tap, self.orient)
        self.next_tap = T.TAP_SPACING

    def put(self, c, orient):
        self.items.append((c, orient, self.x))
        self.x = round(self.x + c.width_um, 4)

    def pad_to(self, x_um: float):
        while self.x < x_um - 1e-6:
            self.put(self.fill, self.orient)

    def tap_column(self):
        self.pad_to(self.next_tap)
        self.put(self.tap, self.orient)
        self.next_tap = round(self.next_tap + T.TAP_SPACING, 4)

    def close(self):
        self.put(self.tap, self.orient)


def fits_between_taps(a, b, tap) -> bool:
    """Whether cells a and b can stand side by side between two tap columns TAP_SPACING apart."""
    return tap.width_um + a.width_um + b.width_um <= T.TAP_SPACING + 1e-6


def _side_rows(walk, r0: int, row_len_um: float, tap, fill) -> list:
    """Rows r0, r0 + 2, ... holding ``walk`` ((cell, orientation) items, every consecutive two side by side).
    Where the next cell would cross a tap column or the row's end, the column (or a new row) comes first and
    the previous cell is placed again after it, so that no consecutive pair is split; only a pair too wide
    to stand between two columns (``fits_between_taps``), which no placer can make, is left split."""
    rows, row, prev = [], _Row(tap, fill, r0), None
    for c, o in walk:
        if prev is not None and row.x + c.width_um > row_len_um:
            row.close()
            rows.append(row)
            row = _Row(tap, fill, r0 + 2 * len(rows))
            row.put(*prev)
        if row.x + c.width_um > row.next_tap + 1e-6:
            row.tap_column()
            if prev is not None and fits_between_taps(prev[0], c, tap):
                row.put(*prev)
        row.put(c, o)
        prev = (c, o)
    row.close()
    rows.append(row)
    return rows


def _staircase(x_um: list, w_um: list) -> list:
    """Left edges >= x_um (each row's next free x) such that cells k and k + 1 share at least one site
    of x extent; rows are only ever moved right (padded), so it ends."""
    s, eps = list(x_um), 1e-6
    changed = True
    while changed:
        changed = False
        for k in range(1, len(s)):
            if s[k] + w_um[k] - T.SITE_W < s[k - 1] - eps:
                s[k], changed = round(s[k - 1] - w_um[k] + T.SITE_W, 4), True
            if s[k - 1] + w_um[k - 1] - T.SITE_W < s[k] - eps:
                s[k - 1], changed = round(s[k] - w_um[k - 1] + T.SITE_W, 4), True
    return s


def _trails(edges) -> list:
    """The edges of a digraph ((u, v) pairs) as few trails (node lists) as a greedy walk finds: each trail
    starts where a node has more out- than in-edges left (else anywhere) and runs until it is stuck."""
    out, deg = {}, {}
    for u, v in sorted(edges, key=_node_key):
        out.setdefault(u, []).append(v)
        deg[u] = deg.get(u, 0) + 1
        deg[v] = deg.get(v, 0) - 1
    trails = []
    while any(out.values()):
        u = next((n for n in sorted(out, key=_node_key) if out[n] and deg[n] > 0), None) or \
            next(n for n in sorted(out, key=_node_key) if out[n])
        trail = [u]
        while out.get(u):
            v = out[u].pop()
            deg[u] -= 1
            deg[v] += 1
            trail.append(v)
            u = v
        trails.append(trail)
    return trails


def _node_key(x):
    if isinstance(x, tuple) and len(x) == 2 and isinstance(x[0], tuple):
        return tuple(_node_key(y) for y in x)
    c, o = x
    return (c.name, o)


def _stack_bands(trails, r0: int, row_len_um: float, tap, fill, height: int = ARRAY_STACK_ROWS) -> list:
    """Rows from r0 up holding each trail (cells alternating R0-family / MX-family orientations, every
    consecutive two to be stacked) as staircase columns ``height`` rows tall: each cell of a column shares
    at least one site of rail with the cell below it (``_staircase``), a row that is behind padded with
    fill only as far as that needs. A column starts with the node the previous one ended on (or the one
    before it, or a tap cell, to match the family of the band's first row), so no consecutive pair is split."""
    rows, band_r, queue = [], r0, [list(t) for t in trails if len(t) > 1]
    t, i = 0, 0
    while t < len(queue):
        band = [_Row(tap, fill, band_r + k) for k in range(height)]
        while t < len(queue):
            trail = queue[t]
            if trail[i][1] in ROW_FAMILIES[band[0].orient]:
                s = i
            elif i > 0:
                s = i - 1
            else:
                trail.insert(0, (tap, band[0].orient))
                s = 0
            col = trail[s:s + height]
            starts = _staircase([row.x for row in band[:len(col)]], [c.width_um for c, _ in col])
            end = max(x + c.width_um for x, (c, _) in zip(starts, col))
            if end > row_len_um and band[0].x > T.TAP_SPACING:
                break
            if end > band[0].next_tap + 1e-6:
                for row in band:
                    row.tap_column()
                starts = _staircase([row.x for row in band[:len(col)]], [c.width_um for c, _ in col])
            for row, x, item in zip(band, starts, col):
                row.pad_to(x)
                row.put(*item)
            i = s + len(col) - 1
            if i >= len(trail) - 1:
                t, i = t + 1, 0
        for row in band:
            row.close()
        rows += band
        band_r += height
    return rows


def _placements(rows: dict) -> list:
    return [magic.Placement(c.name, x, r * T.ROW_H, c.width_um, T.ROW_H, *ORIENTS[o])
            for r, row in sorted(rows.items()) for c, o, x in row.items]


def abutment_array(cells) -> tuple[list[magic.Placement], dict]:
    """Every pair of ``cells`` placed as a placer can place it (abut.required_abutments), as a placer places
    cells: rows alternating R0 and MX, tap cells in aligned columns every template.TAP_SPACING.

    Side by side: every orientation pair of an R0 row (R0|R0, R0|MY, MY|R0, MY|MY) and of an MX row (MX|MX,
    MX|R180, R180|MX, R180|R180), each row family one Euler walk over (cell, orientation) folded into
    alternate rows; a pair that would straddle a tap column is placed again after it. Pairs too wide to
    stand between two tap columns cannot be made by a placer and are not required (listed in the info).
    Stacked: every orientation combination of alternate rows (R0 or MY under MX or R180, sharing VPWR; MX or
    R180 under R0 or MY, sharing VGND). Most of these the side-by-side rows already make (the two families'
    walks run in different orders); the rest are placed as staircase columns above them.
    Coverage is computed from the placements made (``abutting``), not assumed."""
    tap = library.tap_cell()
    fill = next(c for c in library.cells() if c.kind == "fill" and c.sites == 1)
    side = {fam: [(c, o) for c in cells for o in os_] for fam, os_ in ROW_FAMILIES.items()}
    # each family's walk in its own pseudo-random (fixed seed) successor order, so that the cells of an
    # R0 row and of the MX row on it are not the same sequence and stand on many different cells
    walks = {fam: euler_walk({v: random.Random(f"{fam}{k}").sample(nodes, len(nodes)) for k, v in enumerate(nodes)},
                             nodes[0]) for fam, nodes in side.items()}
    total_um = sum(c.width_um for w in walks.values() for c, _ in w) * 1.5
    row_len_um = T.TAP_SPACING * max(2, math.ceil(math.sqrt(total_um * T.ROW_H) / T.TAP_SPACING))
    side_rows = {fam: _side_rows(w, 0 if fam == "R0" else 1, row_len_um, tap, fill) for fam, w in walks.items()}
    rows = {}
    for fam, rs in side_rows.items():
        for k, row in enumerate(rs):
            rows[2 * k + (0 if fam == "R0" else 1)] = row
    n_side = 2 * max(len(r) for r in side_rows.values())
    # DRC runs per tile of whole rows (side rows) or whole bands (stacked columns); only pairs within a tile count
    tiles = [(r, min(r + ARRAY_TILE_ROWS, n_side)) for r in range(0, n_side, ARRAY_TILE_ROWS)]
    # the stackings the side-by-side rows did not make: stacked columns of their own
    names = {c.name: c for c in cells}
    made = abutting_in_tiles(_placements(rows), tiles)
    lo, up = side["R0"], side["MX"]
    edges = {(u, v) for u in lo for v in up} | {(u, v) for u in up for v in lo}
    todo = {(u, v) for u, v in edges if ("stack", u[0].name, v[0].name, u[1], v[1]) not in made}
    bands = _stack_bands(_trails(todo), n_side, row_len_um, tap, fill)
    for k, row in enumerate(bands):
        rows[n_side + k] = row
    step = ARRAY_STACK_ROWS * max(1, ARRAY_TILE_ROWS // ARRAY_STACK_ROWS)
    tiles += [(r, min(r + step, n_side + len(bands))) for r in range(n_side, n_side + len(bands), step)]
    placements = _placements(rows)
    got = abutting_in_tiles(placements, tiles)
    req = abut.required_abutments([c.name for c in cells],
                                  fits=lambda a, b: fits_between_taps(names[a], names[b], tap))
    too_wide = sorted({(a.name, b.name) for a in cells for b in cells if not fits_between_taps(a, b, tap)})
    return placements, {
        "rows": 1 + max(rows), "cells_placed": len(placements), "width_um": round(max(r.x for r in rows.values()), 2),
        "abutting_pairs": len(got), "ordered_pairs": len(cells) ** 2,
        "required": len(req), "covered": len(req & got), "missing": sorted(req - got)[:20],
        "side_by_side": f"{len({g for g in got & req if g[0] == 'side'})}/{len({q for q in req if q[0] == 'side'})}",
        "stacked": f"{len({g for g in got & req if g[0] == 'stack'})}/{len({q for q in req if q[0] == 'stack'})}",
        "pairs_wider_than_tap_pitch": [f"{a}|{b}" for a, b in too_wide], "tiles": tiles}


def tile_placements(placements, tiles) -> list:
    """``placements`` split by tiles (row ranges [lo, hi))."""
    out = [[] for _ in tiles]
    for p in placements:
        r = round(p.y_um / T.ROW_H)
        k = next(i for i, (lo, hi) in enumerate(tiles) if lo <= r < hi)
        out[k].append(p)
    return out


def abutting_in_tiles(placements, tiles) -> set:
    """``abutting`` within each tile (pairs that straddle two tiles are not checked together)."""
    got = set()
    for t in tile_placements(placements, tiles):
        got |= abutting(t)
    return got


# ---------------------------------------------------------------------------- checks
def drc_both(top: str, placements, build: Path = BUILD) -> dict:
    mag = build / "mag"
    magic.write_array(mag, top, placements)
    m = magic.drc(mag, top)
    gds = magic.write_gds(mag, [], build / "gds" / f"{top}.gds", top=top)
    k = kdrc.run(gds, top, build / "drc" / f"{top}.lyrdb")
    return {"magic": m.count, "magic_rules": m.why, "magic_boxes": m.boxes,
            "klayout": len(k), "klayout_rules": _count_rules(k)}


def _count_rules(violations) -> dict:
    out = {}
    for v in violations:
        out[v.rule] = out.get(v.rule, 0) + 1
    return out


def lvs_cell(c, build: Path = BUILD) -> lvs.LvsResult:
    layout = magic.extract_lvs(build / "mag", c.name, build / "lvs" / f"{c.name}.spice")
    return lvs.run(layout, BUILD / "schematic" / f"{c.name}.spice", c.name, build / "lvs")


PHYSICAL_ONLY = "n/a: DRC, LVS and abutment only"
# kind -> module with pex_signoff(cell: CellSource, netlist: Path, rundir: Path) -> {"tt": {...}, "ss": {...}},
# each corner {"pass": bool, "summary": str, ...numbers}
KIND_SIM = {"seq": "seqsim", "domino": "dominosim"}


def pex_cell(c, build: Path = BUILD) -> dict:
    """ngspice on the R+C extraction: the Verilog model's vectors for logic, output levels under load for
    ties, measured capacitance for decaps; taps and fills have no electrical test beyond LVS."""
    from . import pexsim
    if c.kind in ("tap", "fill"):
        return {k: {"pass": True, "summary": PHYSICAL_ONLY} for k in ("tt", "ss")}
    net = extraction.current(c, build)
    rundir = build / "pexsim" / c.key
    if c.kind in KIND_SIM:          # sequential and domino cells: their own stimulus and checks
        import importlib
        mod = importlib.import_module(f".{KIND_SIM[c.kind]}", __package__)
        return mod.pex_signoff(c, net, rundir)
    if c.kind == "tie":
        # Pass mark: each output within 10 % of its rail while 10 uA (far above the gate leakage of any
        # fan-out) is drawn towards the opposite rail. The 10 kOhm-to-opposite-rail level is a stress
        # figure, reported but not a pass mark: a tie output drives gates, not resistive loads.
        r = pexsim.tie_levels(net, c.name, {"HI": 1, "LO": 0}, cell=c.name, rundir=rundir)
        out = {}
        for k, lv in r.corners.items():
            vdd = pexsim.CORNERS[k].vdd
            ok = k not in r.errors and all(
                v["i_load"] is not None and (v["i_load"] >= 0.9 * vdd if v["level"] else v["i_load"] <= 0.1 * vdd)
                for v in lv.values())
            txt = ", ".join(f"{pin} {v['i_load']:.3f} V" for pin, v in lv.items())
            stress = ", ".join(f"{pin} {v['r_load']:.2f} V" for pin, v in lv.items())
            out[k] = {"pass": ok, "levels": lv,
                      "summary": ("pass" if ok else "FAIL") + f": {txt} at 10 uA (10 kOhm stress: {stress})"}
        for k, e in r.errors.items():
            out[k] = {"pass": False, "summary": f"error: {e}"}
        return out
    if c.kind == "decap":
        r = pexsim.decap_capacitance(net, c.name, cell=c.name, rundir=rundir)
        out = {k: {"pass": v > 0 and not r.errors, "cap_fF": round(v, 2), "leak_nA": round(r.leak_na.get(k, 0), 3),
                   "summary": f"{'pass' if v > 0 else 'FAIL'}: {v:.1f} fF, {r.leak_na.get(k, 0):.2f} nA"}
               for k, v in r.cap_ff.items()}
        for k, e in r.errors.items():
            out[k] = {"pass": False, "summary": f"error: {e}"}
        return out
    r = pexsim.simulate_model(net, c.name, c.verilog, module=c.name, cell=c.name, rundir=rundir)
    out = {}
    for k, cr in r.corners.items():
        npass = sum(v.passed for v in cr.vectors)
        hi = min(cr.min_high.values()) if cr.min_high else None
        lo = max(cr.max_low.values()) if cr.max_low else None
        txt = (f"{npass}/{len(cr.vectors)} vectors, rise {pexsim._ps(cr.max_rise)} ps, fall {pexsim._ps(cr.max_fall)} ps, "
               f"swing {'-' if lo is None else f'{lo:.2f}'}-{'-' if hi is None else f'{hi:.2f}'} V")
        out[k] = {"pass": cr.passed, "summary": ("pass: " if cr.passed else "FAIL: ") + txt,
                  "rise_ps": None if cr.max_rise is None else round(cr.max_rise * 1e12, 1),
                  "fall_ps": None if cr.max_fall is None else round(cr.max_fall * 1e12, 1),
                  "min_high_V": hi, "max_low_V": lo, "failures": cr.failures()}
    return out


def check_cell(c, skip_pex: bool) -> dict:
    t0 = time.monotonic()
    rec = {"cell": c.name, "kind": c.kind, "sites": c.sites, "width_um": c.width_um, "area_um2": c.area_um2}
    rec["drc"] = drc_both(f"sand_{c.key}", sandwich(c))
    r = lvs_cell(c)
    rec["lvs"] = {"status": r.status, "layout_devices": r.layout_devices,
                  "schematic_devices": r.schematic_devices, "detail": r.detail}
    if not skip_pex:
        rec["pex"] = pex_cell(c)
    magic.write_lef(MAG, c.name, BUILD / "lef" / "cells")
    rec["seconds"] = round(time.monotonic() - t0, 1)
    return rec


# ---------------------------------------------------------------------------- LEF
def tech_lef() -> str:
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"SITE {T.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {T.SITE_W:.3f} BY {T.ROW_H:.3f} ;",
             f"END {T.SITE_NAME}", ""]
    return "\n".join(lines) + "\n"


def merge_lef(cells, out: Path, lef_dir: Path = BUILD / "lef" / "cells") -> Path:
    """Library LEF: site definition plus every cell's Magic-written MACRO (from ``lef_dir``)."""
    body = [tech_lef()]
    for c in cells:
        text = (Path(lef_dir) / f"{c.name}.lef").read_text()
        start = text.index(f"MACRO {c.name}")
        end = text.index(f"END {c.name}") + len(f"END {c.name}")
        body.append(text[start:end] + "\n")
    body.append("END LIBRARY\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(body))
    return out


def library_views(every, built: set = frozenset()) -> tuple[Path, Path]:
    """The library LEF and GDS (build/lef/pollen_sc.lef, build/gds/pollen_sc.gds) from the Magic views in
    build/mag, which must hold every cell (cells in `built` already had their LEF written by this run), and
    our tech LEF (build/lef/pollen_sc.tlef: the kit's layers, our site and tracks) for the checks."""
    for c in every:
        if c.name not in built:
            magic.write_lef(MAG, c.name, BUILD / "lef" / "cells")
    library.write_tech_lef(BUILD / "lef" / "pollen_sc.tlef")
    lef = merge_lef(every, BUILD / "lef" / "pollen_sc.lef")
    gds = magic.write_gds(MAG, [c.name for c in every], BUILD / "gds" / "pollen_sc.gds")
    return gds, lef


# ---------------------------------------------------------------------------- report
def _pex_text(rec, corner) -> str:
    p = rec.get("pex")
    if not p:
        return "not run"
    c = p.get(corner) or {}
    return c.get("summary", "?")


def summary_rows(recs, kit_sizes) -> list:
    rows = []
    for r in recs:
        kit = library.CellSource(library.CELLS_DIR / r["cell"].split("__", 1)[1]).kit
        ks = kit_sizes.get(kit)
        kit_area = round(ks[0] * ks[1], 3) if ks else None
        d = r["drc"]
        rows.append([r["cell"], r["sites"], f"{r['area_um2']:.3f}", d["magic"], d["klayout"],
                     f"{r['lvs']['status']} ({lvs.LvsResult(r['cell'], '', r['lvs']['layout_devices']).devices_text()})",
                     _pex_text(r, "tt"), _pex_text(r, "ss"),
                     kit or "", "" if kit_area is None else f"{kit_area:.3f}",
                     "" if kit_area is None else f"{r['area_um2'] / kit_area:.2f}",
                     "" if ks is None else f"{r['width_um'] / T.TRACKS['met2'].pitch:.0f} / {ks[0] / 0.46:.0f}"])
    return rows


SUMMARY_HEADER = ["cell", "sites", "area um^2", "DRC Magic", "DRC KLayout", "LVS (layout devices)", "PEX sim tt",
                  "PEX sim ss", "kit nearest", "kit area um^2", "area ratio", "width in tracks (ours / kit)"]


def passed(rec) -> bool:
    ok = rec["drc"]["magic"] == 0 and rec["drc"]["klayout"] == 0 and rec["lvs"]["status"] == "match"
    if "pex" in rec:
        ok = ok and all(rec["pex"].get(k, {}).get("pass", False) for k in ("tt", "ss"))
    return ok


def run(args) -> Report:
    t0 = time.monotonic()
    cells = library.cells(args.cells)
    every = library.cells()
    rep = Report("signoff", {"cells": "cells/*", "pdk": "$PDK_ROOT/sky130A"})
    rep.cells = len(cells)
    build_layout(every)
    build_schematics(cells)
    prog = Progress("signoff", len(cells) + (0 if args.skip_array else 1), quiet=getattr(args, "quiet", False))
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futs = [pool.submit(check_cell, c, args.skip_pex) for c in cells]
        for c, f in zip(cells, futs):
            f.add_done_callback(lambda _f, n=c.key: prog.done(n))
        # the array holds the cells checked (all by default) plus the tap and 1-site fill it needs
        arr_cells = every if len(cells) == len(every) else _with_physical(cells, every)
        arr_fut = None if args.skip_array else pool.submit(lambda: _array(arr_cells))
        if arr_fut:
            arr_fut.add_done_callback(lambda _f: prog.done("abutment array"))
        recs = [f.result() for f in futs]
        arr = arr_fut.result() if arr_fut else None
    library_views(every, built={r["cell"] for r in recs})
    for r in recs:
        _findings(rep, r)
    if arr:
        pl_info, d = arr
        if d["magic"] or d["klayout"]:
            rep.add("abutment_array", "drc", "error",
                    f"abutment array: Magic {d['magic']} ({d['magic_rules']}), KLayout {d['klayout']} ({d['klayout_rules']})")
        if pl_info["covered"] < pl_info["required"]:
            rep.add("abutment_array", "abutment_array.coverage", "error",
                    f"abutment array: {pl_info['covered']} of {pl_info['required']} required pair placements made; "
                    f"e.g. {pl_info['missing'][:3]}")
        rep.tables.append(("Abutment array", ["rows (R0/MX alternating)", "DRC tiles", "cells placed",
                                              "ordered pairs", "pair placements required", "made (from the placements)",
                                              "side by side", "stacked", "DRC Magic", "DRC KLayout", "seconds"],
                           [[pl_info["rows"], d["tiles"], pl_info["cells_placed"], pl_info["ordered_pairs"],
                             pl_info["required"], pl_info["covered"], pl_info["side_by_side"], pl_info["stacked"],
                             d["magic"], d["klayout"], d.get("seconds", "")]]))
        rep.notes.append("Abutment array: every ordered pair side by side in the 8 orientation pairs a placer makes "
                         "(R0|R0, R0|MY, MY|R0, MY|MY in R0 rows; MX|MX, MX|R180, R180|MX, R180|R180 in MX rows) and "
                         "stacked in the 8 alternate-row combinations (R0/MY under MX/R180 on VPWR, MX/R180 under R0/MY on "
                         "VGND); coverage counted from the placements. Not required (no placer makes them: wider than "
                         f"the space between two tap columns): {', '.join(pl_info['pairs_wider_than_tap_pitch']) or 'none'}.")
    rep.tables.insert(0, ("Summary", SUMMARY_HEADER, summary_rows(recs, library.kit_sizes())))
    rep.tables.append(("Run time per cell", ["cell", "seconds"], [[r["cell"], r["seconds"]] for r in recs]))
    rep.notes.append(f"whole sign-off: {time.monotonic() - t0:.1f} s on {os.cpu_count()} cores, {args.jobs} jobs")
    rep.notes.append(f"KLayout deck: sky130A_mr.drc with every rule group it has ({', '.join(kdrc.GROUPS)}); its density "
                     "rules are a chip-level check, run on the routed block (README)")
    (BUILD / "signoff.json").write_text(json.dumps({"cells": recs, "array": arr and {**arr[0], **arr[1]}}, indent=1))
    return rep


def _with_physical(cells, every):
    names = {c.name for c in cells}
    extra = [c for c in every if c.name not in names and (c.kind == "tap" or (c.kind == "fill" and c.sites == 1))]
    return list(cells) + extra


def _array(every):
    t0 = time.monotonic()
    pl, info = abutment_array(every)
    d = array_drc(pl, info)
    d["seconds"] = round(time.monotonic() - t0, 1)
    return info, d


def array_drc(placements, info, build: Path = BUILD, jobs: int = ARRAY_JOBS) -> dict:
    """Both decks on each tile of the abutment array (info["tiles"]), ``jobs`` tiles at a time; the counts,
    rules and Magic boxes of all tiles together (boxes in array coordinates)."""
    parts = tile_placements(placements, info["tiles"])
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        res = list(pool.map(lambda kp: drc_both(f"abut_array_{kp[0]}", kp[1], build=build), enumerate(parts)))
    out = {"magic": 0, "magic_rules": {}, "magic_boxes": {}, "klayout": 0, "klayout_rules": {}, "tiles": len(parts)}
    for d in res:
        out["magic"] += d["magic"]
        out["klayout"] += d["klayout"]
        for k in ("magic_rules", "klayout_rules"):
            for rule, n in d[k].items():
                out[k][rule] = out[k].get(rule, 0) + n
        for rule, boxes in d["magic_boxes"].items():
            out["magic_boxes"].setdefault(rule, []).extend(boxes)
    return out


def _findings(rep: Report, r: dict) -> None:
    d = r["drc"]
    for rule_text, n in d["magic_rules"].items():
        box = (d["magic_boxes"].get(rule_text) or [(0, 0, 0, 0)])[0]
        rep.add(r["cell"], "magic:" + rule_text, "error", f"{n} Magic full DRC error(s) between taps",
                where=(box[0], box[1]))
    for rule_id, n in d["klayout_rules"].items():
        rep.add(r["cell"], "klayout:" + rule_id, "error", f"{n} KLayout DRC error(s) between taps")
    if r["lvs"]["status"] != "match":
        rep.add(r["cell"], "lvs", "error", f"LVS {r['lvs']['status']}: {r['lvs']['detail']}")
    for corner, res in (r.get("pex") or {}).items():
        if isinstance(res, dict) and not res.get("pass", False):
            rep.add(r["cell"], f"pex_{corner}", "error", f"extracted simulation at {corner}: {res.get('summary')}")


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", type=Path, default=Path("reports"))
    add_arguments(ap)
    a = ap.parse_args()
    rep = run(a)
    rep.write(a.out, "signoff")
    sys.exit(rep.exit_code)
