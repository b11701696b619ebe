"""Sign-off of the proving library: build from sources, DRC (Magic full + kit KLayout deck), LVS, PEX simulation, LEF.

Per cell: stick -> Magic .mag -> GDS; Hdl21 -> schematic SPICE; Magic full DRC and KLayout DRC of the cell
placed between two tap cells; netgen LVS of the Magic extraction against the schematic; ngspice on the
R+C extraction against the Verilog model at tt and ss. Library-wide: an abutment array in which every cell
stands beside every other cell in four row orientations (R0, MX, MY, R180), checked by both decks.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kdrc, library, lvs, magic, stick
from . import template as T
from .report import Report, md_table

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
    p = subprocess.run([str(py), "-m", "pollen_audit.schematic", "--out", str(out)] + [c.key for c in cells],
                       cwd=library.REPO, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"schematic export failed: {p.stderr[-2000:]}")


# ---------------------------------------------------------------------------- placements
def sandwich(cell) -> list[magic.Placement]:
    """The cell between two tap cells, as Magic's full DRC needs taps in reach."""
    tap = library.tap_cell()
    return [magic.Placement(tap.name, 0, 0, tap.width_um),
            magic.Placement(cell.name, tap.width_um, 0, cell.width_um),
            magic.Placement(tap.name, tap.width_um + cell.width_um, 0, tap.width_um)]


def euler_order(n: int) -> list[int]:
    """A closed walk over the complete digraph with self-loops on n nodes: every ordered pair (i, j) is
    consecutive exactly once (Hierholzer)."""
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


ORIENTS = {"R0": (False, False), "MX": (True, False), "MY": (False, True), "R180": (True, True)}


def abutment_array(cells) -> tuple[list[magic.Placement], dict]:
    """Rows of cells in Euler order (every ordered pair abuts once per row), one row per orientation,
    rows stacked so that alternate rows share a rail. As a placer does, tap cells stand in aligned
    columns every template.TAP_SPACING; the gap before a tap column is closed with 1-site fill cells."""
    tap = library.tap_cell()
    fill = next(c for c in library.cells() if c.kind == "fill" and c.sites == 1)
    order = [cells[i] for i in euler_order(len(cells))]
    placements, pairs = [], 0
    for r, (orient, (mx, my)) in enumerate(ORIENTS.items()):
        row, x, next_tap = [tap], tap.width_um, T.TAP_SPACING
        for c in order:
            if x + c.width_um > next_tap:
                while x < next_tap - 1e-6:
                    row.append(fill)
                    x = round(x + fill.width_um, 4)
                row.append(tap)
                x, next_tap = round(x + tap.width_um, 4), round(next_tap + T.TAP_SPACING, 4)
            row.append(c)
            x = round(x + c.width_um, 4)
        row.append(tap)
        x = 0.0
        for c in row:
            placements.append(magic.Placement(c.name, x, r * T.ROW_H, c.width_um, mirror_x=mx, mirror_y=my))
            x = round(x + c.width_um, 4)
        pairs += len(row) - 1
    return placements, {"rows": len(ORIENTS), "cells_placed": len(placements), "abutting_pairs": pairs,
                        "ordered_pairs_covered": len(cells) ** 2}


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
    net = magic.extract_pex(build / "mag", c.name, build / "pex" / f"{c.name}.spice")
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
    build/mag, which must hold every cell; cells in `built` already had their LEF written by this run."""
    for c in every:
        if c.name not in built:
            magic.write_lef(MAG, c.name, BUILD / "lef" / "cells")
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
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futs = [pool.submit(check_cell, c, args.skip_pex) for c in cells]
        # the array holds the cells checked (all by default) plus the tap and 1-site fill it needs
        arr_cells = every if len(cells) == len(every) else _with_physical(cells, every)
        arr_fut = None if args.skip_array else pool.submit(lambda: _array(arr_cells))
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
        rep.tables.append(("Abutment array", ["rows (orientations)", "cells placed", "abutting pairs", "ordered pairs covered",
                                              "DRC Magic", "DRC KLayout"],
                           [[f"{pl_info['rows']} (R0, MX, MY, R180)", pl_info["cells_placed"], pl_info["abutting_pairs"],
                             pl_info["ordered_pairs_covered"], d["magic"], d["klayout"]]]))
    rep.tables.insert(0, ("Summary", SUMMARY_HEADER, summary_rows(recs, library.kit_sizes())))
    rep.tables.append(("Run time per cell", ["cell", "seconds"], [[r["cell"], r["seconds"]] for r in recs]))
    rep.notes.append(f"whole sign-off: {time.monotonic() - t0:.1f} s on {os.cpu_count()} cores, {args.jobs} jobs")
    rep.notes.append("KLayout deck: sky130A_mr.drc with feol, beol, offgrid (see README for the groups left off)")
    (BUILD / "signoff.json").write_text(json.dumps({"cells": recs, "array": arr and {**arr[0], **arr[1]}}, indent=1))
    return rep


def _with_physical(cells, every):
    names = {c.name for c in cells}
    extra = [c for c in every if c.name not in names and (c.kind == "tap" or (c.kind == "fill" and c.sites == 1))]
    return list(cells) + extra


def _array(every):
    pl, info = abutment_array(every)
    return info, drc_both("abut_array", pl)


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
