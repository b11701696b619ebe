"""Yield review: single contacts/vias where a second cut fits, and a relaxed-rule deck.

Works on any SKY130 library GDS. Per cell, the connectivity is extracted from the layout
(KLayout LayoutToNetlist, see ``pollen_audit.formats.gds.Conn``). Every cut (licon1, mcon, via, via2..via4) is
assigned to a *connection*: the pair (lower shape, upper shape) it joins, e.g. one source/drain
diffusion region and one li1 shape. A connection made by a single cut is reported when a
second cut fits on the overlap of the two shapes with the kit's cut size, cut spacing and
enclosures, clear of the kit's keep-away rules (licon.11a diff licon to gate in areaid:sc, licon.14 poly
licon to diff). The message says whether it also fits with the relaxed margins.

Approximations (stated in the report): enclosures that the kit asks on "one of two adjacent
sides" / "two opposite sides" are tried as the two anisotropic variants (x-wide or y-wide);
npc enclosure of poly licons (licon.15) is not required (npc can be widened with the cut);
a centre within one database unit of an exact fit counts as a fit.

The relaxed deck (``rules/relaxed.toml``) lists kit rules with a yield margin; every place
below kit + margin is a warning (a separate table, not sign-off).
"""
from __future__ import annotations

import os
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from ..formats import gds as LG
from ..report import BadInput, Report

DEFAULT_RULES = Path(__file__).resolve().parents[2] / "rules" / "relaxed.toml"

# cut -> size, spacing, lower enclosure variants (ex, ey), upper enclosure variants, keep-away
# Lower kinds for licon1: sd (diff minus gate), tap, poly.
CUT_RULES = {
    ("licon1", "sd"): dict(size=0.17, space=0.17, lower=[(0.04, 0.04)], upper=[(0.08, 0.0), (0.0, 0.08)],
                           keep=[("gate", 0.05, "licon.11a")], rules="licon.1/2/5a, li.5, licon.11a"),
    ("licon1", "tap"): dict(size=0.17, space=0.17, lower=[(0.12, 0.0), (0.0, 0.12)], upper=[(0.08, 0.0), (0.0, 0.08)],
                            keep=[("gate", 0.05, "licon.11a")], rules="licon.1/2/7, li.5"),
    ("licon1", "poly"): dict(size=0.17, space=0.17, lower=[(0.08, 0.05), (0.05, 0.08)], upper=[(0.08, 0.0), (0.0, 0.08)],
                             keep=[("diff", 0.19, "licon.14"), ("tap", 0.19, "licon.14")], rules="licon.1/2/8/8a/14, li.5"),
    ("mcon", "li1"): dict(size=0.17, space=0.19, lower=[(0.0, 0.0)], upper=[(0.06, 0.03), (0.03, 0.06)],
                          keep=[], rules="ct.1/2/4, m1.4/5"),
    ("via", "met1"): dict(size=0.15, space=0.17, lower=[(0.085, 0.055), (0.055, 0.085)],
                          upper=[(0.085, 0.055), (0.055, 0.085)], keep=[], rules="via.1a/2/4a/5a, m2.4/5"),
    ("via2", "met2"): dict(size=0.20, space=0.20, lower=[(0.085, 0.04), (0.04, 0.085)], upper=[(0.065, 0.065)],
                           keep=[], rules="via2.1a/2/4/4a, m3.4"),
    ("via3", "met3"): dict(size=0.20, space=0.20, lower=[(0.09, 0.06), (0.06, 0.09)], upper=[(0.065, 0.065)],
                           keep=[], rules="via3.1/2/4/5, m4.3"),
    ("via4", "met4"): dict(size=0.80, space=0.80, lower=[(0.19, 0.19)], upper=[(0.31, 0.31)],
                           keep=[], rules="via4.1/2/4, m5.3"),
}
# relaxed-rule id -> how it enlarges the room test for a cut kind
ROOM_MARGIN_TARGET = {
    "licon.5a": (("licon1", "sd"), "lower"),
    "licon.8": (("licon1", "poly"), "lower"),
    "licon.11a": (("licon1", "sd"), "keep"),
    "licon.14": (("licon1", "poly"), "keep"),
    "m1.4": (("mcon", "li1"), "upper"),
    "via.4a": (("via", "met1"), "lower"),
}


def add_arguments(p):
    p.add_argument("--gds", required=True, type=Path, help="library GDS")
    p.add_argument("--lef", type=Path, default=None, help="library LEF (optional: cell list from its MACROs)")
    p.add_argument("--spice", type=Path, default=None, help="optional SPICE netlist (only checked to be readable)")
    p.add_argument("--cells", nargs="*", default=[], help="cell names or globs (default: all cells)")
    p.add_argument("--rules", type=Path, default=DEFAULT_RULES, help="relaxed-rule deck (TOML)")
    p.add_argument("--report-only", action="store_true",
                   help="write every finding as severity info (for a library we do not own)")
    p.add_argument("--jobs", type=int, default=default_jobs(),
                   help="cells analysed in parallel processes (default: the CPU count, at most 8)")
    p.add_argument("--stem", default=None, help="report file stem (default: yield)")


def default_jobs() -> int:
    return max(1, min(8, os.cpu_count() or 1))


def load_rules(path) -> list[dict]:
    p = Path(path)
    if not p.is_file():
        raise BadInput(f"{p}: relaxed-rule deck not found")
    try:
        data = tomllib.loads(p.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise BadInput(f"{p}: not a valid TOML rule deck ({e})") from None
    rows = data.get("rule", [])
    for i, r in enumerate(rows):
        for k in ("id", "kind", "kit", "margin", "reason"):
            if k not in r:
                raise BadInput(f"{p}: rule #{i + 1} has no {k!r}")
        if r["kind"] not in ("enclosure", "space", "separation"):
            raise BadInput(f"{p}: rule {r['id']}: unknown kind {r['kind']!r}")
    return rows


def run(args) -> Report:
    rep = Report("yield", {"gds": LG.show_path(args.gds),
                           "lef": LG.show_path(args.lef) if args.lef else None,
                           "spice": LG.show_path(args.spice) if getattr(args, "spice", None) else None,
                           "cells": " ".join(LG.split_cells(args.cells)) or "all",
                           "rules": LG.show_path(args.rules),
                           "report_only": bool(args.report_only)})
    rules = load_rules(args.rules)
    if getattr(args, "spice", None):
        LG.require_file(args.spice, "spice")
    names = None
    if args.lef:
        from ..formats import lef as leflib
        names = list(leflib.parse(args.lef).macros)
    ly = LG.load_gds(args.gds)
    cells = LG.find_cells(ly, LG.split_cells(args.cells), names)
    err = "error"
    warn = "warning"
    count_rows, relaxed_rows = [], []
    totals, per_rule = {}, {r["id"]: dict(places=0, cells=set(), below_kit=0, least=None) for r in rules}
    present = [n for n in cells if ly.cell(n) is not None]
    t0 = time.monotonic()
    results = analyse_cells(args.gds, ly, present, rules, max(1, args.jobs))
    t_cells = time.monotonic() - t0
    for name in cells:
        if name not in results:
            rep.add(name, "yield.cell", err, f"cell {name} not in the GDS")
            continue
        rep.cells += 1
        res = results[name]
        for key, st in res["stats"].items():
            t = totals.setdefault(key, [0, 0, 0, 0, 0])
            for i, v in enumerate(st):
                t[i] += v
        singles = res["singles"]
        for s in singles:
            if s["room"]:
                also = "also with the relaxed margins" if s["room_relaxed"] else "with kit rules only (not with the relaxed margins)"
                rep.add(name, f"yield.single_{s['cut']}", err,
                        f"single {s['cut']} joins {s['lower']} to {s['upper']} on net {s['net'] or '?'}; "
                        f"a second cut fits ({also}) at ({s['fit'][0]:.3f}, {s['fit'][1]:.3f})",
                        net=s["net"], layer=s["cut"], where=s["where"])
        n_single = len(singles)
        n_room = sum(1 for s in singles if s["room"])
        count_rows.append([name, res["cuts"], res["connections"], n_single, n_room,
                           sum(1 for s in singles if s["room"] and s["lower"] == "poly")])
        for r in res["relaxed"]:
            if below_kit(r):
                rep.add(name, f"drc.{r['id']}", err,
                        f"{r['what']} {r['measured']:.3f} um < kit {r['kit']:g} um: a sign-off DRC error "
                        f"(Euclidean distance, as the kit deck measures it)", layer=r["layer"], where=r["where"])
            else:
                rep.add(name, f"relaxed.{r['id']}", warn,
                        f"{r['what']} {r['measured']:.3f} um < kit {r['kit']:g} + margin {r['margin']:g} um",
                        layer=r["layer"], where=r["where"])
        per = {}
        for r in res["relaxed"]:
            per[r["id"]] = per.get(r["id"], 0) + 1
        if per:
            relaxed_rows.append([name] + [per.get(r["id"], 0) for r in rules])
        per_rule_rows(per_rule, name, res["relaxed"])
    rep.tables.append(("Cuts per cell", ["cell", "cuts", "connections", "single-cut connections",
                                         "single with room for a second", "of which licon on poly"], count_rows))
    rep.tables.append(("Cuts per layer pair (all cells)",
                       ["cut", "lower", "cuts", "connections", "single", "single with room (kit)",
                        "single with room (relaxed)"],
                       [[k[0], k[1]] + v for k, v in sorted(totals.items())]))
    rep.tables.append(("Relaxed-rule deck (warnings, not sign-off): places below kit + margin per rule",
                       ["rule", "kit + margin (um)", "places", "cells", "of which below the kit value (errors)",
                        "least distance (um)"],
                       [[r["id"], f"{r['kit'] + r['margin']:g}", per_rule[r["id"]]["places"],
                         len(per_rule[r["id"]]["cells"]), per_rule[r["id"]]["below_kit"],
                         "-" if per_rule[r["id"]]["least"] is None else f"{per_rule[r['id']]['least']:.3f}"]
                        for r in rules]))
    rep.tables.append(("Relaxed-rule deck: places below kit + margin per cell (cells with any; every place is "
                       "in the JSON)", ["cell"] + [r["id"] for r in rules], relaxed_rows))
    rep.md_omit = lambda f: f.rule.startswith("relaxed.")
    rep.tables.append(("Relaxed-rule deck", ["rule", "kind", "kit (um)", "margin (um)", "reason"],
                       [[r["id"], r["kind"], r["kit"], r["margin"], r["reason"]] for r in rules]))
    rep.notes += [
        "A connection is one (lower shape, upper shape) pair joined by cuts; nets come from the layout "
        "connectivity and its labels.",
        "Room test: kit cut size/spacing/enclosures (one-of-two-sides enclosures tried as x-wide and y-wide "
        "variants), keep-away licon.11a (0.05 um, the kit's value for FETs inside areaid:sc)/licon.14; npc enclosure (licon.15) not required; exact fits count.",
        "Distances are Euclidean (corner to corner as well as edge to edge), as the kit's DRC deck measures "
        "them; a place below the kit value itself is an error (drc.<rule>), the rest of the relaxed deck are "
        "warnings (relaxed.<rule>), listed one by one in the JSON only.",
        f"{len(results)} cells analysed in {t_cells:.1f} s on {max(1, args.jobs)} processes.",
        "SKY130 hd cells contact poly with a single licon on a minimum pad (licon.8/8a); where the pad "
        "has no room this is not flagged; where the layout has room it is flagged like any other single cut.",
    ]
    return rep


def below_kit(r) -> bool:
    """The measured distance is below the kit's own value (a sign-off DRC error), beyond rounding."""
    return r["measured"] < r["kit"] - 1e-9


def per_rule_rows(per_rule, name, relaxed):
    for r in relaxed:
        t = per_rule[r["id"]]
        t["places"] += 1
        t["cells"].add(name)
        t["below_kit"] += below_kit(r)
        t["least"] = r["measured"] if t["least"] is None else min(t["least"], r["measured"])


# ------------------------------------------------------------------ per cell, in parallel processes
_WORKER: dict = {}


def _init_worker(gds, rules):
    _WORKER["ly"], _WORKER["rules"] = LG.load_gds(gds), rules


def _analyse_named(name):
    ly = _WORKER["ly"]
    return name, analyse_cell(ly, ly.cell(name), _WORKER["rules"])


def analyse_cells(gds, ly, names, rules, jobs) -> dict:
    """{cell: analyse_cell result}; with jobs > 1 the cells are shared out to that many processes (each reads
    the GDS once), largest cells first."""
    if jobs <= 1 or len(names) < 2:
        return {n: analyse_cell(ly, ly.cell(n), rules) for n in names}
    order = sorted(names, key=lambda n: -ly.cell(n).bbox().area())
    with ProcessPoolExecutor(min(jobs, len(names)), initializer=_init_worker, initargs=(str(gds), rules)) as ex:
        got = dict(ex.map(_analyse_named, order, chunksize=4))
    return {n: got[n] for n in names}


def _plain(region: db.Region) -> db.Region:
    out = db.Region()
    for poly in region.each():
        out.insert(poly)
    return out


def _merged_polys(region: db.Region):
    return list(region.merged().each())


def analyse_cell(ly: db.Layout, cell: db.Cell, rules) -> dict:
    _POLY_CACHE.clear()
    _FORBID_CACHE.clear()
    conn = LG.Conn(ly, cell)
    dbu = ly.dbu
    U = lambda v: int(round(v / dbu))  # noqa: E731
    F = conn.flat
    # plain (flat, in-memory) copies: DRC functions on the extractor's deep regions cost ten times more
    lay = {n: _plain(F(n)) for n in ("sd", "tap", "poly", "diff", "gate", "nwell") + LG.METALS}
    cut_regions = {c: _plain(conn.reg[c].dup().flatten()) for c in LG.CUTS}
    margins = {}
    for r in rules:
        if r.get("room") and r["id"] in ROOM_MARGIN_TARGET:
            margins.setdefault(ROOM_MARGIN_TARGET[r["id"]], []).append((r["id"], r["margin"]))
    stats, singles = {}, []
    n_cuts = n_conn = 0
    for cut, (_, lowers, upper) in LG.CUTS.items():
        cuts = cut_regions[cut]
        if cuts.is_empty():
            continue
        up_polys = _merged_polys(lay[upper])
        groups = {}
        for ci, cp in enumerate(cuts.each()):
            n_cuts += 1
            lkind, lidx = None, None
            for lk in (("sd", "tap", "poly") if cut == "licon1" else lowers):
                polys = [i for i, p in enumerate(_poly_cache(lay, lk)) if _overlap(p, cp)]
                if polys:
                    lkind, lidx = lk, polys[0]
                    break
            uidx = next((i for i, p in enumerate(up_polys) if _overlap(p, cp)), None)
            if lkind is None or uidx is None:
                continue          # a cut that does not join two shapes: DRC's business
            groups.setdefault((lkind, lidx, uidx), []).append(cp)
        for (lkind, lidx, uidx), cps in groups.items():
            n_conn += 1
            key = (cut, lkind)
            st = stats.setdefault(key, [0, 0, 0, 0, 0])
            st[0] += len(cps)
            st[1] += 1
            if len(cps) != 1:
                continue
            st[2] += 1
            cp = cps[0]
            lower_poly = _poly_cache(lay, lkind)[lidx]
            upper_poly = up_polys[uidx]
            rk = (cut, lkind if cut == "licon1" else lowers[0])
            rr = CUT_RULES[rk]
            fit = room(lower_poly, upper_poly, cp, cuts, lay, rr, U, {})
            extra = {}
            for (tk, where), lst in margins.items():
                if tk == rk:
                    extra[where] = sum(m for _, m in lst)
            fit_relaxed = room(lower_poly, upper_poly, cp, cuts, lay, rr, U, extra) if extra else fit
            if fit is not None:
                st[3] += 1
            if fit_relaxed is not None:
                st[4] += 1
            c = cp.bbox().center()
            net = conn.net_at(upper, c.x, c.y)
            names = conn.names_of(net) if net is not None else set()
            singles.append(dict(cut=cut, lower=lkind, upper=upper,
                                net="/".join(sorted(names)) or None,
                                where=(c.x * dbu, c.y * dbu), room=fit is not None,
                                room_relaxed=fit_relaxed is not None,
                                fit=(fit.x * dbu, fit.y * dbu) if fit is not None else None))
    _POLY_CACHE.clear()
    _FORBID_CACHE.clear()
    relaxed = relaxed_deck(lay, cut_regions, rules, U, dbu)
    return dict(stats=stats, singles=singles, cuts=n_cuts, connections=n_conn, relaxed=relaxed)


_POLY_CACHE: dict = {}
_FORBID_CACHE: dict = {}     # per cell: (cuts region, cut rule, keep margin) -> where no second cut centre may go


def _poly_cache(lay, kind):
    if kind not in _POLY_CACHE:
        _POLY_CACHE[kind] = _merged_polys(lay[kind])
    return _POLY_CACHE[kind]


def _overlap(p: db.Polygon, q: db.Polygon) -> bool:
    if not p.bbox().overlaps(q.bbox()):
        return False
    return not (db.Region(p) & db.Region(q)).is_empty()


def room(lower_poly, upper_poly, cut_poly, all_cuts: db.Region, lay, rr, U, extra):
    """A centre point (dbu) where a second cut of the same kind fits, or None."""
    half = U(rr["size"]) / 2.0
    h = int(half) - 1                         # exact fits count (one dbu slack)
    lm, um_, km = extra.get("lower", 0.0), extra.get("upper", 0.0), extra.get("keep", 0.0)
    fkey = (id(all_cuts), rr["rules"], km)
    forbid = _FORBID_CACHE.get(fkey)
    if forbid is None:
        forbid = all_cuts.sized(U(rr["space"]) + int(half) - 1)
        for nm, d, _rid in rr["keep"]:
            reg = lay.get(nm)
            if reg is not None and not reg.is_empty():
                forbid += reg.sized(U(d + km) + int(half) - 1)
        _FORBID_CACHE[fkey] = forbid = forbid.merged()
    for lex, ley in rr["lower"]:
        lo = db.Region(lower_poly).sized(-U(lex + lm), -U(ley + lm), 2)
        if lo.is_empty():
            continue
        for uex, uey in rr["upper"]:
            up = db.Region(upper_poly).sized(-U(uex + um_), -U(uey + um_), 2)
            avail = (lo & up)
            if avail.is_empty():
                continue
            centres = avail.sized(-h) - forbid
            for poly in centres.each():
                return LG.interior_point(poly)
    return None


# ------------------------------------------------------------------ relaxed deck
def _derived(lay, cut_regions):
    d = dict(lay)
    lic = cut_regions["licon1"]
    d["licon1"] = lic
    d["licon_diff"] = lic & lay["diff"]
    d["licon_poly"] = lic.interacting(lay["poly"]) - lay["diff"]
    for c in ("mcon", "via", "via2", "via3", "via4"):
        d[c] = cut_regions[c]
    return d


def relaxed_deck(lay, cut_regions, rules, U, dbu) -> list[dict]:
    d = _derived(lay, cut_regions)
    out = []
    for r in rules:
        lim = U(r["kit"] + r["margin"])
        try:
            if r["kind"] == "space":
                a = d[r["layer"]]
                eps = a.merged().space_check(lim, False, db.Metrics.Euclidian)
                what, layer = f"{r['layer']} spacing", r["layer"]
            elif r["kind"] == "enclosure":
                outer, inner = d[r["outer"]], d[r["inner"]]
                inner = inner & outer          # only cuts that sit on that layer
                eps = outer.merged().enclosing_check(inner, lim, False, db.Metrics.Euclidian)
                what, layer = f"{r['outer']} enclosure of {r['inner']}", r["inner"]
            else:
                a, b = d[r["a"]], d[r["b"]]
                eps = a.separation_check(b, lim, False, db.Metrics.Euclidian)
                what, layer = f"{r['a']} to {r['b']}", r["a"]
        except KeyError as e:
            raise BadInput(f"relaxed deck rule {r['id']}: unknown layer {e}") from None
        for group in marker_places(list(eps.each())):
            dist, ep = min((LG.edge_pair_distance(e), i, e) for i, e in enumerate(group))[::2]
            c = ep.bbox().center()
            out.append(dict(id=r["id"], kit=r["kit"], margin=r["margin"], measured=dist * dbu,
                            what=what, layer=layer, where=(c.x * dbu, c.y * dbu)))
    return out


def marker_places(eps) -> list[list]:
    """DRC markers grouped into places: markers whose boxes overlap (share area) are one place. A corner-to-corner
    near miss gives two markers (the two vertical and the two horizontal edges) that overlap each other."""
    boxes = [e.bbox() for e in eps]
    parent = list(range(len(eps)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(eps)), key=lambda i: boxes[i].left)
    for k, i in enumerate(order):
        for j in order[k + 1:]:
            if boxes[j].left >= boxes[i].right:
                break
            if boxes[i].overlaps(boxes[j]) and (boxes[i] & boxes[j]).area() > 0:
                parent[root(j)] = root(i)
    groups = {}
    for i in range(len(eps)):
        groups.setdefault(root(i), []).append(eps[i])
    return list(groups.values())

