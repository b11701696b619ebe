"""views: Verilog library with specify blocks, LEF copy, one-page datasheets and the kit comparison.

``pollen-audit views`` reads the Liberty files written by ``pollen-audit characterize`` and writes

- ``views/verilog/pollen_sc.v``: every cell's functional model (cells/<key>/<key>.v) with a
  ``specify`` block: a path delay per timing arc (rise, fall at the typical point, tt corner);
  for flops ``$setup``/``$hold``/``$recovery``/``$removal``/``$width`` checks. Compile with
  ``iverilog -gspecify`` to apply the delays.
- ``views/lef/pollen_sc.lef``: the library LEF of the sign-off run (site + every cell's MACRO).
- ``reports/datasheets/<cell>.md`` (at most ``PAGE_LINES`` lines) and the layout picture
  ``reports/datasheets/img/<cell>.png`` (KLayout batch render of build/gds/pollen_sc.gds; the
  small PNGs, committed so that a datasheet shows its cell in every clone; ``make views`` regenerates them).
- ``reports/vs_kit.md``: ratios ours / kit's nearest cell (delay, transition, input capacitance,
  leakage, energy, area) at the typical point, both corners.

All of these are built in a staging folder under ``--out-root`` (default the repository) and moved into
place only when the whole run succeeds: a bad Liberty (exit 2) or an error finding (exit 1) leaves the
committed files untouched.

Typical point: input slew and load at index 3 of 7 of the cell's own grids (the kit's slew
0.05313 ns; the load grid is the kit's nearest cell's, so the kit is read at the same point).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import tempfile
from pathlib import Path

from . import characterize as CH, library
from ..formats import liberty
from ..tools import render
from ..report import BadInput, Report

REPO = library.REPO
VERILOG = REPO / "views" / "verilog" / "pollen_sc.v"
LEF_OUT = REPO / "views" / "lef" / "pollen_sc.lef"
SHEETS = REPO / "reports" / "datasheets"
IMG = SHEETS / "img"
VS_KIT = REPO / "reports" / "vs_kit.md"
TYP = 2                       # index into the 7-point grids
PAGE_LINES = 60
TT, SS, FF = "tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"
REQUIRED, OPTIONAL = (TT, SS), (FF,)       # a corner in OPTIONAL is shown when its Liberty is committed


# ----------------------------------------------------------------------------- Liberty access

def _tab(g) -> dict:
    out = {"index_1": liberty.numbers(g.attrs["index_1"]), "values": liberty.numbers(g.attrs["values"])}
    if "index_2" in g.attrs:
        out["index_2"] = liberty.numbers(g.attrs["index_2"])
        if not isinstance(out["values"][0], list):
            out["values"] = [out["values"]]
    return out


def cell_summary(cg, at: tuple | None = None) -> dict:
    """Numbers of one Liberty cell group: pins (cap), arcs (typical delay/transition/energy),
    leakage. ``at`` = (slew, load) to read the tables at (default: the table's own TYP point)."""
    if cg is None:
        return {}
    d = {"area": float(cg.attrs.get("area", 0)), "pins": {}, "arcs": [], "constraints": [],
         "leak": [float(l.attrs["value"]) for l in cg.find("leakage_power")],
         "cell_leakage": float(cg.attrs.get("cell_leakage_power", 0))}
    for p in cg.find("pin"):
        if p.attrs.get("direction") == "input":
            d["pins"][p.name] = {"dir": "input", "cap": float(p.attrs.get("capacitance", 0)),
                                 "rise_cap": float(p.attrs.get("rise_capacitance", 0)),
                                 "fall_cap": float(p.attrs.get("fall_capacitance", 0))}
        else:
            d["pins"][p.name] = {"dir": p.attrs.get("direction"), "function": p.attrs.get("function")}
        power = {}
        for ip in p.find("internal_power"):
            power[ip.attrs.get("related_pin")] = {g.kind: _tab(g) for g in ip.groups if "index_1" in g.attrs}
        for t in p.find("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            tabs = {g.kind: _tab(g) for g in t.groups if "index_1" in g.attrs}   # (the kit has scalar ones)
            rel = t.attrs.get("related_pin")
            if "cell_rise" in tabs or "cell_fall" in tabs:
                first = tabs.get("cell_rise") or tabs.get("cell_fall")
                i1, i2 = first["index_1"], first["index_2"]
                x, y = at or (i1[min(TYP, len(i1) - 1)], i2[min(TYP, len(i2) - 1)])
                arc = {"pin": p.name, "related": rel, "type": tt, "sense": t.attrs.get("timing_sense"),
                       "slew": x, "load": y}
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    if k in tabs:
                        arc[k] = liberty.lookup(tabs[k], x, y)
                for k in ("rise_power", "fall_power"):
                    if rel in power and k in power[rel]:
                        arc[k] = liberty.lookup(power[rel][k], x, y)
                arc["tables"] = tabs
                d["arcs"].append(arc)
            else:
                c = {"pin": p.name, "related": rel, "type": tt}
                for k in ("rise_constraint", "fall_constraint"):
                    if k in tabs:
                        tb = tabs[k]
                        c[k] = tb["values"][0] if isinstance(tb["values"][0], float) else tb["values"][0][0]
                d["constraints"].append(c)
    return d


def load_libs(lib_dir: Path) -> dict:
    """{corner: library group} for tt and ss (required) and ff (when its file is there), in that order."""
    libs = {}
    for cn in REQUIRED + OPTIONAL:
        p = CH.lib_path(cn, lib_dir)
        if not p.exists():
            if cn in OPTIONAL:
                continue
            raise BadInput(f"{p}: no Liberty file (run `pollen-audit characterize` first)")
        libs[cn] = liberty.read(p)
    return libs


def _short(cn: str) -> str:
    return cn.split("_")[0]


# ----------------------------------------------------------------------------- Verilog

def _ns(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".") if x else "0"


def specify_block(summ: dict) -> list:
    """specify lines for a cell summary (tt corner): one path delay per arc (rise, fall at the
    typical point; a rise-only arc such as a domino ``combinational_rise`` gives its rise to both),
    edge-sensitive paths for flops, and $setup/$hold/$recovery/$removal/$width checks (worst of rise
    and fall at the fastest slews, negative values as 0)."""
    out = []
    for a in summ.get("arcs", []):
        r, f = a.get("cell_rise"), a.get("cell_fall")
        r = f if r is None else r
        f = r if f is None else f
        if a["type"] == "rising_edge":
            out.append(f"    (posedge {a['related']} => ({a['pin']} +: 1'b1)) = ({_ns(r)}, {_ns(f)});")
        elif a["type"] == "falling_edge":
            out.append(f"    (negedge {a['related']} => ({a['pin']} +: 1'b1)) = ({_ns(r)}, {_ns(f)});")
        else:
            pol = {"positive_unate": "+", "negative_unate": "-"}.get(a.get("sense") or "", "")
            out.append(f"    ({a['related']} {pol}=> {a['pin']}) = ({_ns(r)}, {_ns(f)});")
    for c in summ.get("constraints", []):
        v = [x for x in (c.get("rise_constraint"), c.get("fall_constraint")) if x is not None]
        if not v:
            continue
        t = max(max(v), 0.0)
        typ = c["type"]
        # the reference edge of the clock pin: *_rising -> posedge, *_falling -> negedge
        clk = ("negedge " if typ.endswith("_falling") else "posedge ") + c["related"]
        if typ.startswith("setup"):
            out.append(f"    $setup({c['pin']}, {clk}, {_ns(t)});")
        elif typ.startswith("hold"):
            out.append(f"    $hold({clk}, {c['pin']}, {_ns(t)});")
        elif typ.startswith("recovery"):     # the async pin's release (its rising edge) against the clock
            out.append(f"    $recovery(posedge {c['pin']}, {clk}, {_ns(t)});")
        elif typ.startswith("removal"):
            out.append(f"    $removal(posedge {c['pin']}, {clk}, {_ns(t)});")
        elif typ == "min_pulse_width":
            if c.get("rise_constraint") is not None:
                out.append(f"    $width(posedge {c['pin']}, {_ns(c['rise_constraint'])});")
            if c.get("fall_constraint") is not None:
                out.append(f"    $width(negedge {c['pin']}, {_ns(c['fall_constraint'])});")
    if not out:
        return []
    return ["  specify"] + out + ["  endspecify"]


def model_with_specify(c, summ: dict) -> str:
    text = c.verilog.read_text()
    text = re.sub(r"^\s*`timescale[^\n]*\n", "", text, flags=re.M)
    spec = specify_block(summ)
    if spec:
        i = text.rindex("endmodule")
        text = text[:i] + "\n".join(spec) + "\n" + text[i:]
    return text.strip() + "\n"


def write_verilog(cells: list, libs: dict, out: Path = VERILOG) -> Path:
    parts = ["// pollen_sc: functional models with specify blocks (tt_025C_1v80 delays at the typical point).",
             "// Generated by `pollen-audit views` from cells/<key>/<key>.v and views/lib: do not edit.",
             "// Icarus: iverilog -gspecify applies the path delays.",
             "`timescale 1ns/1ps", ""]
    for c in cells:
        summ = cell_summary(liberty.cell(libs[TT], c.name))
        parts.append(model_with_specify(c, summ))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    return out


# ----------------------------------------------------------------------------- LEF

def _sources_mtime(c) -> float:
    """The newest modification time of a cell's source files (cells/<key>/*)."""
    return max((f.stat().st_mtime for f in Path(c.folder).iterdir() if f.is_file()), default=0.0)


def write_lef(cells: list, out: Path = LEF_OUT) -> tuple:
    """Copy build/lef/pollen_sc.lef when it holds every cell and is newer than every cell's sources;
    otherwise merge the per-cell LEFs of the sign-off run (as signoff does for a whole-library run).
    Returns (path, missing cells, stale cells): a cell whose per-cell LEF is missing, or older than its
    sources (cells/<key>/), is left out of the merge and named."""
    from . import signoff
    src = library.BUILD / "lef" / "pollen_sc.lef"
    names = [c.name for c in cells]
    text = src.read_text() if src.exists() else ""
    have = set(re.findall(r"^MACRO\s+(\S+)", text, re.M))
    out.parent.mkdir(parents=True, exist_ok=True)
    if text and set(names) <= have and all(_sources_mtime(c) <= src.stat().st_mtime for c in cells):
        shutil.copyfile(src, out)
        return out, [], []
    per = {c.name: library.BUILD / "lef" / "cells" / f"{c.name}.lef" for c in cells}
    missing = [c.name for c in cells if not per[c.name].exists()]
    stale = [c.name for c in cells if c.name not in missing and _sources_mtime(c) > per[c.name].stat().st_mtime]
    ok = [c for c in cells if c.name not in missing and c.name not in stale]
    signoff.merge_lef(ok, out)
    return out, missing, stale


# ----------------------------------------------------------------------------- pictures

def render_pngs(cells: list, gds: Path, outdir: Path) -> dict:
    """KLayout batch render of every cell's layout (one KLayout run). {cell: png path or None}."""
    done = render.render(gds, [(c.name, outdir / f"{c.name}.png", None) for c in cells])
    return {c.name: (outdir / f"{c.name}.png" if done.get(outdir / f"{c.name}.png") else None) for c in cells}


# ----------------------------------------------------------------------------- datasheets

def _f(x, scale=1.0, d=1) -> str:
    return "-" if x is None else f"{x * scale:.{d}f}"


def _kit_at(kit_name: str, corner: str, arc: dict):
    g = CH.kit_cell(kit_name, corner) if kit_name else None
    return cell_summary(g, (arc["slew"], arc["load"])) if (g is not None and arc) else cell_summary(g)


def _kit_arc(ks: dict, arc: dict):
    """The kit cell's arc to compare ``arc`` with: same related pin and output, else same related pin,
    else (domino CLK / SLEEP arcs) the kit's first arc."""
    if not ks or not ks.get("arcs"):
        return None
    for ok in (lambda a: a["related"] == arc["related"] and a["pin"] == arc["pin"],
               lambda a: a["related"] == arc["related"],
               lambda a: a["pin"] == arc["pin"], lambda a: True):
        same = [a for a in ks["arcs"] if ok(a)]
        if same:
            return same[0]
    return None


def _kit_constraint(ks: dict, c: dict):
    for k in (ks or {}).get("constraints", []):
        if k["type"] == c["type"] and k["pin"] == c["pin"]:
            return k
    return None


def _function(c) -> list:
    text = c.verilog.read_text()
    body = re.search(r"\bmodule\b.*?;(.*)\bendmodule", re.sub(r"//[^\n]*", "", text), re.S)
    lines = [l.rstrip() for l in (body.group(1) if body else "").splitlines() if l.strip()]
    return lines[:12] if lines else ["(no logic function: physical-only cell)"]


def _rf(a: dict | None, k: str, scale=1e3, d=1) -> str:
    """'rise / fall' of an arc's values (k = 'cell' / 'transition' / 'power'), '-' where missing."""
    if not a:
        return "-"
    names = {"cell": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
             "power": ("rise_power", "fall_power")}[k]
    return " / ".join(_f(a.get(n), scale, d) for n in names)


def datasheet(c, summ: dict, kits: dict, png: str | None) -> str:
    """One page: function, pins, timing and energy at the typical point, constraints and leakage at every
    corner in ``summ`` (tt first), beside the kit's nearest cell at the same corners."""
    cns = [cn for cn in REQUIRED + OPTIONAL if cn in summ]
    tt = summ.get(TT, {})
    short = [_short(cn) for cn in cns]
    outs = [f"{p} = {i.get('function') or '-'}" for p, i in tt.get("pins", {}).items() if i["dir"] != "input"]
    out = [f"# {c.name}", "",
           f"Kind: {c.kind}. Kit's nearest cell: `{c.kit or '-'}`. Width {c.sites} sites ({c.width_um} um), "
           f"area {c.area_um2} um^2 (kit: {_f(kits.get(TT, {}).get('area'), d=3)} um^2). Corners: {', '.join(cns)}.",
           f"Layout: ![{c.name} layout]({png})" if png else "Layout: (no picture: run `make views`)", "",
           "## Function", "", "```verilog"] + _function(c) + ["```", "",
                                                           "## Pins" + (f" (outputs, Liberty function: {'; '.join(outs)})"
                                                                        if outs else ""), "",
                                                           "| input | " + " | ".join(f"cap {s} (fF)" for s in short)
                                                           + " | kit tt (fF) |",
                                                           "|---|" + "---:|" * (len(cns) + 1)]
    for p, info in tt.get("pins", {}).items():
        kp = kits.get(TT, {}).get("pins", {}).get(p, {})
        if info["dir"] == "input":
            caps = [_f(summ[cn].get("pins", {}).get(p, {}).get("cap"), 1e3, 2) for cn in cns]
            out.append(f"| {p} | " + " | ".join(caps) + f" | {_f(kp.get('cap'), 1e3, 2)} |")
    out.append("")
    arcs = tt.get("arcs", [])
    if arcs:
        a0 = arcs[0]
        head = ["arc", "type", "tt delay", "tt transition", "tt energy"] + \
            [f"{s} {q}" for s in short[1:] for q in ("delay", "transition")] + [f"kit {s} delay" for s in short]
        out += ["## Timing and energy at the typical point", "",
                f"Input slew {a0['slew']:.3g} ns, load {a0['load'] * 1e3:.3g} fF (every corner and the kit). "
                "Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge "
                "(a domino output rises only on evaluation or sleep entry and falls only at precharge).", "",
                "| " + " | ".join(head) + " |", "|---|---|" + "---:|" * (len(head) - 2)]
        for a in arcs:
            same = {cn: next((x for x in summ[cn].get("arcs", [])
                              if (x["pin"], x["related"], x["type"]) == (a["pin"], a["related"], a["type"])), None)
                    for cn in cns[1:]}
            kit = [_kit_arc(_kit_at(c.kit, cn, a if cn == TT else same.get(cn)), a) if (cn == TT or same.get(cn))
                   else None for cn in cns]
            row = [f"{a['related']}->{a['pin']}", a["type"], _rf(a, "cell"), _rf(a, "transition"),
                   _rf(a, "power", 1e3, 2)]
            row += [v for cn in cns[1:] for v in (_rf(same[cn], "cell"), _rf(same[cn], "transition"))]
            row += [_rf(k, "cell") for k in kit]
            out.append("| " + " | ".join(row) + " |")
        out.append("")
    cons = tt.get("constraints", [])
    if cons:
        out += ["## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)", "",
                "| check | pin vs related | " + " | ".join(short) + " | " + " | ".join(f"kit {s}" for s in short)
                + " |", "|---|---|" + "---:|" * (2 * len(cns))]

        def rf(x):
            if not x:
                return "-"
            return " / ".join(_f(x.get(n), d=3) for n in ("rise_constraint", "fall_constraint"))

        def cells_of(k):
            ours = [k] + [next((x for x in summ[cn].get("constraints", []) if (x["pin"], x["type"]) ==
                               (k["pin"], k["type"])), None) for cn in cns[1:]]
            return [rf(x) for x in ours] + [rf(_kit_constraint(kits.get(cn), k)) for cn in cns]
        mpw = [k for k in cons if k["type"] == "min_pulse_width"]
        for k in [k for k in cons if k["type"] != "min_pulse_width"]:
            out.append(f"| {k['type']} | {k['pin']} vs {k['related']} | " + " | ".join(cells_of(k)) + " |")
        if mpw:          # one row: high / low pulse per pin
            cols = list(zip(*[cells_of(k) for k in mpw]))
            out.append(f"| min_pulse_width (high / low) | {', '.join(k['pin'] for k in mpw)} | "
                       + " | ".join(", ".join(col) for col in cols) + " |")
        out.append("")
    out += ["## Leakage (nW, over input states)", "", "| corner | min | max | kit min | kit max |", "|---|---:|---:|---:|---:|"]
    for cn in cns:
        lk, kl = summ.get(cn, {}).get("leak", []), kits.get(cn, {}).get("leak", [])
        out.append(f"| {cn} | {_f(min(lk) if lk else None, d=4)} | {_f(max(lk) if lk else None, d=4)} "
                   f"| {_f(min(kl) if kl else None, d=4)} | {_f(max(kl) if kl else None, d=4)} |")
    out += ["", "Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same "
            "slew and load."]
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------- vs kit

def _ratio(a, b) -> str:
    if a is None or b is None or b == 0:
        return "-"
    return f"{a / b:.2f}"


def _mean(*v):
    v = [x for x in v if x is not None]
    return sum(v) / len(v) if v else None


def _common(a: dict, k: dict, names: tuple, absval=False) -> tuple:
    """Means of ``names`` over the edges both arcs have (so a rise-only arc is compared on its rise)."""
    both = [n for n in names if a.get(n) is not None and k.get(n) is not None]
    f = abs if absval else (lambda x: x)
    return (_mean(*[f(a[n]) for n in both]), _mean(*[f(k[n]) for n in both])) if both else (None, None)


def compare_arc(c, s: dict) -> dict | None:
    """The arc of ours that vs_kit compares: logic: the first arc; domino: the first data pin's arc
    (the late input, X rising) against the kit's same pin; flop: CLK->Q."""
    arcs = s.get("arcs", [])
    if not arcs:
        return None
    if c.kind == "domino":
        return next((a for a in arcs if a["related"] not in ("CLK", "SLEEP")), arcs[0])
    if c.kind == "seq":
        return next((a for a in arcs if a["type"] == "rising_edge"), arcs[0])
    return arcs[0]


def vs_kit(cells: list, summs: dict) -> str:
    out = ["# pollen_sc against sky130_fd_sc_hd (nearest cells)", "",
           "Ratios ours / kit at the typical point of each arc (input slew 0.0531 ns, load index 3 of the kit "
           "cell's grid, so both are read at the same slew and load). Arc: logic cells their first arc; domino "
           "cells the first data input rising into an evaluating gate (A->X, X rising; compared with the kit's "
           "A->X rise only); flops CLK->Q. Delay and transition: mean over the edges both arcs have; energy: "
           "mean |internal energy| of the arc (domino: of CLK->X, the arc that switches every cycle, against the "
           "kit's A->X); input capacitance: mean over input pins; leakage: cell_leakage_power (mean over states); "
           "area: cell area. Generated by `pollen-audit views` from views/lib.", ""]
    flops = []
    for cn in [cn for cn in REQUIRED + OPTIONAL if any(cn in s for s in summs.values())]:
        out += [f"## {cn}", "", "| cell | kit cell | arc | delay | transition | input cap | leakage | energy | area |",
                "|---|---|---|---:|---:|---:|---:|---:|---:|"]
        for c in cells:
            s = summs.get(c.name, {}).get(cn, {})
            if not s:
                continue
            kg = CH.kit_cell(c.kit, cn) if c.kit else None
            a = compare_arc(c, s)
            k = cell_summary(kg, (a["slew"], a["load"]) if a else None) if kg is not None else {}
            ka = _kit_arc(k, a) if a else None
            dl = tr = en = "-"
            if a and ka:
                dl = _ratio(*_common(a, ka, ("cell_rise", "cell_fall")))
                tr = _ratio(*_common(a, ka, ("rise_transition", "fall_transition")))
                ea = a
                if c.kind == "domino":
                    ea = next((x for x in s["arcs"] if x["related"] == "CLK"), a)
                en = _ratio(_mean(*[abs(ea[n]) for n in ("rise_power", "fall_power") if ea.get(n) is not None]),
                            _mean(*[abs(ka[n]) for n in ("rise_power", "fall_power") if ka.get(n) is not None]))
            ic = [v["cap"] for v in s["pins"].values() if v["dir"] == "input"]
            kc = [v["cap"] for v in k.get("pins", {}).values() if v["dir"] == "input"]
            cap = _ratio(sum(ic) / len(ic), sum(kc) / len(kc)) if ic and kc else "-"
            lk = _ratio(s.get("cell_leakage"), k.get("cell_leakage")) if k else "-"
            ar = _ratio(s.get("area"), k.get("area")) if k else "-"
            arc = f"{a['related']}->{a['pin']}" if a else "-"
            out.append(f"| {c.name} | {c.kit or '-'} | {arc} | {dl} | {tr} | {cap} | {lk} | {en} | {ar} |")
            if c.kind == "seq" and k:
                flops.append((cn, c, s, k))
        out.append("")
    if flops:
        out += ["## Flop constraints (ours / kit, ns at the fastest slews; rise / fall of the constrained pin)", "",
                "| corner | cell | kit cell | check | ours | kit | ratio (worst edge) |", "|---|---|---|---|---:|---:|---:|"]
        for cn, c, s, k in flops:
            for x in s.get("constraints", []):
                kx = _kit_constraint(k, x)

                def rf(y):
                    return " / ".join(_f(y.get(n), d=3) for n in ("rise_constraint", "fall_constraint")) if y else "-"
                worst = kworst = None
                if kx:
                    vals = [(x.get(n), kx.get(n)) for n in ("rise_constraint", "fall_constraint")
                            if x.get(n) is not None and kx.get(n) is not None]
                    if vals:
                        worst, kworst = max(v for v, _ in vals), max(w for _, w in vals)
                out.append(f"| {cn} | {c.name} | {c.kit} | {x['type']} {x['pin']} | {rf(x)} | {rf(kx)} "
                           f"| {_ratio(worst, kworst) if kworst and kworst > 0 else '-'} |")
        out.append("")
    return "\n".join(out)


# ----------------------------------------------------------------------------- CLI

def add_arguments(p: argparse.ArgumentParser):
    p.add_argument("--cells", nargs="*", help="cell keys or names (glob); default all")
    p.add_argument("--lib-dir", type=Path, default=CH.LIB_DIR)
    p.add_argument("--gds", type=Path, default=library.BUILD / "gds" / "pollen_sc.gds")
    p.add_argument("--no-png", action="store_true", help="skip the KLayout pictures")
    p.add_argument("--out-root", type=Path, default=REPO,
                   help="folder that receives views/verilog, views/lef, reports/datasheets and reports/vs_kit.md "
                        "(default: the repository)")


def outputs(root: Path) -> dict:
    """The output paths of a run under ``root`` (the repository by default)."""
    root = Path(root)
    rel = {"verilog": VERILOG, "lef": LEF_OUT, "sheets": SHEETS, "img": IMG, "vs_kit": VS_KIT}
    return {k: root / v.relative_to(REPO) for k, v in rel.items()}


def publish(stage: Path, root: Path) -> list:
    """Move every file of ``stage`` to the same relative path under ``root`` (each by an atomic rename
    when both are on one file system); returns the destination paths."""
    moved = []
    for f in sorted(x for x in stage.rglob("*") if x.is_file()):
        dest = root / f.relative_to(stage)
        dest.parent.mkdir(parents=True, exist_ok=True)
        try:
            os.replace(f, dest)
        except OSError:
            shutil.move(str(f), str(dest))
        moved.append(dest)
    return moved


def run(args) -> Report:
    """Everything is built in a staging folder under ``--out-root`` and moved into place only when the
    whole run succeeded (no exception, no error finding): bad input (exit 2) or findings (exit 1) leave
    the outputs as they were."""
    cells = library.cells(args.cells)
    if not cells:
        raise BadInput(f"no cells match {args.cells}")
    libs = load_libs(args.lib_dir)
    root = Path(args.out_root).resolve()
    root.mkdir(parents=True, exist_ok=True)
    final = outputs(root)
    stage = Path(tempfile.mkdtemp(prefix=".views-stage-", dir=root))
    try:
        rep = build(args, cells, libs, stage, root)
        if rep.count("error"):
            rep.notes.append(f"nothing written under {CH._rel(root)}: {rep.count('error')} error(s) "
                             "(the outputs are published only by a run without errors)")
        else:
            publish(stage, root)
            rep.notes.append(f"wrote {CH._rel(final['verilog'])}, {CH._rel(final['lef'])}, "
                             f"{CH._rel(final['vs_kit'])}, {CH._rel(final['sheets'])}/")
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    return rep


def build(args, cells: list, libs: dict, stage: Path, root: Path) -> Report:
    """The run's outputs under ``stage`` (laid out as under ``root``) and its report."""
    out = outputs(stage)
    rep = Report("views", {"lib_dir": CH._rel(args.lib_dir), "gds": CH._rel(args.gds),
                           "out_root": CH._rel(root)})
    in_lib = [c for c in cells if liberty.cell(libs[TT], c.name) is not None]
    for c in cells:
        if c not in in_lib:
            rep.add(c.name, "no-liberty", "warning", "not in the Liberty files (not characterized): no view")
    write_verilog(in_lib, libs, out["verilog"])
    lef, missing, stale = write_lef(cells, out["lef"])
    for m in missing:
        rep.add(m, "no-lef", "error", "no per-cell LEF under build/lef/cells (run `pollen-audit signoff`)")
    for m in stale:
        rep.add(m, "views.stale_lef", "error", "build/lef/cells LEF older than the cell's sources "
                "(run `pollen-audit signoff`)")
    pngs = {}
    if not args.no_png:
        if not args.gds.exists():
            rep.add("pollen_sc", "no-gds", "error", f"{CH._rel(args.gds)} missing: no pictures")
        elif any(_sources_mtime(c) > args.gds.stat().st_mtime for c in in_lib):
            rep.add("pollen_sc", "views.stale_gds", "error", f"{CH._rel(args.gds)} is older than the sources of "
                    f"{', '.join(c.key for c in in_lib if _sources_mtime(c) > args.gds.stat().st_mtime)}")
        else:
            pngs = render_pngs(in_lib, args.gds, out["img"])
    summs, rows = {}, []
    out["sheets"].mkdir(parents=True, exist_ok=True)
    for c in in_lib:
        summs[c.name] = {cn: cell_summary(liberty.cell(libs[cn], c.name)) for cn in libs}
        kits = {cn: cell_summary(CH.kit_cell(c.kit, cn)) if c.kit else {} for cn in libs}
        png = pngs.get(c.name)
        if not args.no_png and png is None:
            rep.add(c.name, "no-png", "error", "KLayout did not render the layout")
        text = datasheet(c, summs[c.name], kits, f"img/{c.name}.png")
        n = text.count("\n")
        if n > PAGE_LINES:
            rep.add(c.name, "datasheet-length", "error", f"{n} lines > {PAGE_LINES}")
        (out["sheets"] / f"{c.key}.md").write_text(text)
        rows.append((c.name, f"reports/datasheets/{c.key}.md", n, "yes" if png else "no"))
    out["vs_kit"].parent.mkdir(parents=True, exist_ok=True)
    out["vs_kit"].write_text(vs_kit(in_lib, summs))
    rep.cells = len(cells)
    rep.tables.append(("Datasheets", ["cell", "file", "lines", "picture"], rows))
    return rep
