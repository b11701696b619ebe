"""char-vs-kit: our characterizer on kit cells whose answer is known, compared with the kit's own Liberty.

``pollen-audit char-vs-kit`` (``make char-vs-kit``) copies what it needs from the kit at run time into
build/charkit/kit/ (sky130_fd_sc_hd's SPICE, the layouts of the compared cells and the Liberty files of the
compared corners; nothing of the kit is committed), writes for each kit cell a small source folder (a Verilog
model made from the kit Liberty's function, a cell.toml with our kind) and runs ``characterize.characterize``
on the cell with the kit cell's own table indices (slews and loads of its first delay table, and a flop's
constraint slews, per corner). Two netlists (``--netlist``):

- ``spice``: the cell's subcircuit from the kit's SPICE, as the issue asks. It has the devices only: no
  source/drain areas (no junction capacitance or leakage) and no wiring R or C.
- ``pex``: the cell's layout (the kit's .mag) extracted by Magic with R and C exactly as our own cells are
  (``magic.extract_pex``): the like-for-like test of the characterizer, whose input is always an extraction.

Our Liberty for these cells goes to build/charkit/<netlist>/lib/; then every table is compared with the
kit's, cell by cell:

- delay (cell_rise / cell_fall) and transition (rise / fall_transition): relative error per table entry,
  (ours - kit) / kit; an entry whose kit value is under ``REL_FLOOR`` (10 ps) is divided by the floor
  instead (1 ps on a 5 ps value is not a 20 % error of a model). Goals: median <= 3 %, max <= 10 %.
- input capacitance (capacitance, rise_ / fall_capacitance of every input): relative error <= 10 %.
- setup / hold (every entry of the 3 x 3 tables): |ours - kit| <= 30 ps. Recovery, removal and minimum
  pulse width are listed with the same measure (no goal).
- leakage: cell_leakage_power and every state (``when`` matched as a set of literals): ratio ours / kit.
- internal power (output arcs and input pins): listed (no goal).

The goals are ``targets.GOALS`` (the targets table reads the JSON summary's first-level figures, which are
the first netlist's). The kit cells are mapped onto our plans by ``KIT_CELLS`` (kind) and their pin names
(``flop_pins``: CLK, D, RESET_B / SET_B, Q; the logic cells' function from the kit Liberty).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import time
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from . import characterize as CH, library, pexsim
from ..formats import liberty
from ..progress import Progress
from ..report import BadInput, Report

KIT = "sky130_fd_sc_hd"
KIT_CELLS = {"inv_1": "logic", "nand2_1": "logic", "and4_1": "logic", "a21o_1": "logic",
             "dfrtp_1": "seq", "dfstp_1": "seq"}
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
BUILD = library.BUILD / "charkit"
STEM = "char_vs_kit"
REL_FLOOR = 0.010             # ns: relative errors of values under this are taken against it
SITE_W = 0.46                 # um, the kit's unithd site
NETLISTS = {"spice": f"$PDK_ROOT/sky130A/libs.ref/{KIT}/spice/{KIT}.spice subcircuits (devices only: no "
                     "parasitic R or C, no source/drain areas)",
            "pex": f"$PDK_ROOT/sky130A/libs.ref/{KIT}/mag layouts extracted by Magic with R and C (as our cells)"}


def kit_root() -> Path:
    return library.pdk_root() / "sky130A/libs.ref" / KIT


def kit_spice() -> Path:
    return kit_root() / "spice" / f"{KIT}.spice"


def kit_lib_file(corner: str) -> Path:
    return kit_root() / "lib" / f"{KIT}__{corner}.lib"


# ----------------------------------------------------------------------------- kit cells as our sources

@dataclass(frozen=True)
class KitCell:
    """A kit cell in the shape of ``library.CellSource`` (what the characterizer reads): a folder under
    build/ with the Verilog model and cell.toml made at run time; the netlist is the kit's subcircuit."""
    folder: Path
    kind: str
    area: float
    width: float

    @property
    def key(self) -> str:
        return self.folder.name

    @property
    def name(self) -> str:
        return f"{KIT}__{self.key}"

    @property
    def stick(self) -> Path:
        return self.folder / f"{self.key}.stick"          # none: the kit cell has no stick

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.key}.v"

    @property
    def meta(self) -> dict:
        return {"kind": self.kind, "kit": self.name}

    @property
    def kit(self) -> str:
        return self.name

    @property
    def sites(self) -> int:
        return round(self.width / SITE_W)

    @property
    def width_um(self) -> float:
        return self.width

    @property
    def area_um2(self) -> float:
        return self.area

    @cached_property
    def pins(self) -> dict:
        text = self.verilog.read_text()
        return {"inputs": re.findall(r"\binput\s+(\w+)", text),
                "outputs": re.findall(r"\boutput\s+(?:reg\s+)?(\w+)", text)}


def subckt_text(spice: str, name: str) -> str:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", spice, re.S | re.M | re.I)
    if not m:
        raise BadInput(f"{KIT}.spice: no .subckt {name}")
    return m.group(0) + "\n"


def verilog_expr(function: str) -> str:
    """A Liberty function ("(A1&A2) | (B1)", "(!A)") as a Verilog expression."""
    f = function.replace("!", "~").replace("+", "|").replace("*", "&")
    if not re.fullmatch(r"[\w\s&|^~()]+", f):
        raise BadInput(f"kit function {function!r}: not a plain Boolean expression")
    return f


def verilog_model(name: str, kind: str, ins: list, outs: list, functions: dict) -> str:
    """A functional model of a kit cell for our plans (logic: one assign per output; seq: a rising-edge
    flop with the asynchronous pins it has, as our flops' models)."""
    ports = ", ".join([f"input {p}" for p in ins] + [f"output {'reg ' if kind == 'seq' else ''}{o}" for o in outs])
    lines = [f"// {name}: functional model made by pollen-audit char-vs-kit from the kit's Liberty",
             f"module {name} ({ports});"]
    if kind == "logic":
        lines += [f"  assign {o} = {verilog_expr(functions[o])};" for o in outs]
    else:
        f = CH.flop_pins(ins, outs)
        ev = ["posedge " + f.clk] + [f"negedge {p}" for p in (f.reset, f.set) if p]
        q = f.q or f.qn
        body = []
        if f.reset:
            body.append(f"if (!{f.reset}) {q} <= 1'b{0 if f.q else 1};")
        if f.set:
            body.append(("else " if body else "") + f"if (!{f.set}) {q} <= 1'b{1 if f.q else 0};")
        body.append(("else " if body else "") + f"{q} <= {'' if f.q else '~'}{f.d};")
        lines += [f"  always @({' or '.join(ev)})"] + [f"    {b}" for b in body]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def copy_kit(root: Path, corners: list) -> dict:
    """The kit files this run reads, copied into ``root`` (build/charkit/kit): the SPICE and the Liberty of
    each corner. Returns {"spice": path, corner: path}."""
    root.mkdir(parents=True, exist_ok=True)
    out = {}
    for key, src in [("spice", kit_spice())] + [(cn, kit_lib_file(cn)) for cn in corners]:
        if not src.exists():
            raise BadInput(f"kit file not found: $PDK_ROOT/{src.relative_to(library.pdk_root())}")
        dst = root / src.name
        if not dst.exists() or dst.stat().st_size != src.stat().st_size or dst.stat().st_mtime < src.stat().st_mtime:
            shutil.copy2(src, dst)
        out[key] = dst
    return out


def kit_mag(name: str) -> Path:
    return kit_root() / "mag" / f"{name}.mag"


def extract_kit(name: str, root: Path) -> Path:
    """The kit cell's layout (its .mag copied into root/mag) extracted as our cells are (``magic.extract_pex``:
    R+C, every value kept): root/pex/<name>.spice, remade when the copied .mag changes."""
    from ..tools import magic
    src = kit_mag(name)
    if not src.exists():
        raise BadInput(f"kit layout not found: $PDK_ROOT/{src.relative_to(library.pdk_root())}")
    mag = root / "mag" / src.name
    mag.parent.mkdir(parents=True, exist_ok=True)
    out = root / "pex" / f"{name}.spice"
    if not mag.exists() or mag.read_bytes() != src.read_bytes() or not out.exists():
        shutil.copyfile(src, mag)
        magic.extract_pex(mag.parent, name, out)
    return out


def prepare(keys: list, root: Path, kit_files: dict, netlist: str = "spice") -> tuple:
    """(cells [KitCell], netlists {name: path}) for the kit cells ``keys`` under root/cells/<key>/; the
    netlist is the kit SPICE's subcircuit (``netlist`` "spice") or the kit layout's R+C extraction ("pex")."""
    spice = kit_files["spice"].read_text()
    klib = liberty.LibertyFile.open(kit_files[CORNERS[0]] if CORNERS[0] in kit_files else
                                    next(v for k, v in kit_files.items() if k != "spice"))
    sizes = library.kit_sizes()
    cells, nets = [], {}
    for key in keys:
        kind = KIT_CELLS.get(key)
        if kind is None:
            raise BadInput(f"--cells {key}: not one of the kit cells compared ({', '.join(KIT_CELLS)})")
        name = f"{KIT}__{key}"
        g = klib.cell(name)
        if g is None:
            raise BadInput(f"{klib.path.name}: no cell {name}")
        sub = subckt_text(spice, name)
        ports = sub.split("\n", 1)[0].split()[2:]
        dirs = {p.name: p.attrs.get("direction") for p in g.find("pin")}
        ins = [p for p in ports if dirs.get(p) == "input"]
        outs = [p for p in ports if dirs.get(p) == "output"]
        funcs = {p.name: p.attrs.get("function", "") for p in g.find("pin") if p.name in outs}
        folder = root / "cells" / key
        folder.mkdir(parents=True, exist_ok=True)
        _write_if_changed(folder / f"{key}.v", verilog_model(name, kind, ins, outs, funcs))
        _write_if_changed(folder / "cell.toml", f'kind = "{kind}"\nkit = "{name}"\n')
        _write_if_changed(folder / "netlist.spice", sub)
        w = sizes.get(name, (0.0, 0.0))[0]
        cells.append(KitCell(folder, kind, float(g.attrs.get("area", 0.0)), w))
        nets[name] = folder / "netlist.spice" if netlist == "spice" else extract_kit(name, root / "kit")
    return cells, nets


def _write_if_changed(p: Path, text: str):
    if not p.exists() or p.read_text() != text:
        p.write_text(text)


def kit_grid(g) -> dict:
    """The kit cell's own table indices: {"slews", "loads"} of its first output timing table (a flop's
    CLK -> Q) and, for a flop, "cslews" (its setup table's, which the other constraints share)."""
    best = None
    for p in g.find("pin"):
        if p.attrs.get("direction") != "output":
            continue
        for t in p.find("timing"):
            tt = t.attrs.get("timing_type", "combinational")
            for x in t.groups:
                if x.kind == "cell_rise" and "index_2" in x.attrs:
                    cand = (tt not in ("combinational", "rising_edge"), liberty.numbers(x.attrs["index_1"]),
                            liberty.numbers(x.attrs["index_2"]))
                    if best is None or cand[0] < best[0]:
                        best = cand
    if best is None:
        raise BadInput(f"{g.name}: no output delay table in the kit's Liberty")
    out = {"slews": best[1], "loads": best[2]}
    for p in g.find("pin"):
        for t in p.find("timing"):
            if t.attrs.get("timing_type") == "setup_rising":
                for x in t.groups:
                    if "index_1" in x.attrs and "cslews" not in out:
                        out["cslews"] = liberty.numbers(x.attrs["index_1"])
    return out


# ----------------------------------------------------------------------------- comparison

def _when_key(w: str | None) -> frozenset:
    return frozenset(x.strip() for x in (w or "").replace("(", "").replace(")", "").split("&") if x.strip())


def _tables(g) -> dict:
    """{(pin, related, timing_type): {table kind: {"index_1", "index_2"?, "values"}}} of a cell's timing
    groups (the first group of a key without ``when``), and {("power", pin, related): {...}} of its
    internal_power groups."""
    out = {}
    for p in g.find("pin"):
        groups = [((p.name, t.attrs.get("related_pin"), t.attrs.get("timing_type", "combinational")), t)
                  for t in p.find("timing")]
        groups += [(("power", p.name, ip.attrs.get("related_pin")), ip) for ip in p.find("internal_power")]
        for key, tg in groups:
            if key in out and tg.attrs.get("when"):
                continue
            tabs = {}
            for x in tg.groups:
                if "values" not in x.attrs:
                    continue
                vals = liberty.numbers(x.attrs["values"])
                tb = {"values": vals if isinstance(vals[0], list) else [vals]}
                for ix in ("index_1", "index_2"):
                    if ix in x.attrs:
                        tb[ix] = liberty.numbers(x.attrs[ix])
                tabs[x.kind] = tb
            out[key] = tabs
    return out


def same_index(a, b) -> bool:
    """Equal table indices, up to the significant digits our Liberty writes (``liberty.SIG``)."""
    if a is None or b is None:
        return a is b
    return len(a) == len(b) and all(abs(x - y) <= 1e-3 * max(abs(y), 1e-9) for x, y in zip(a, b))


def table_class(ttype: str, kind: str) -> str | None:
    if ttype in ("setup_rising", "hold_rising"):
        return "setup/hold"
    if ttype in ("recovery_rising", "removal_rising", "min_pulse_width"):
        return "recovery/removal/mpw"
    if kind.startswith("cell_"):
        return "delay"
    if kind.endswith("_transition"):
        return "transition"
    return None


def rel_errors(ours: list, kit: list) -> list:
    """Relative errors (%) entry by entry; |kit| under REL_FLOOR is taken as REL_FLOOR."""
    out = []
    for ro, rk in zip(ours, kit):
        for a, b in zip(ro, rk):
            out.append(100.0 * (a - b) / max(abs(b), REL_FLOOR))
    return out


def abs_errors_ps(ours: list, kit: list) -> list:
    return [1000.0 * (a - b) for ro, rk in zip(ours, kit) for a, b in zip(ro, rk)]


def _stat(v: list) -> dict:
    a = sorted(abs(x) for x in v)
    if not a:
        return {"n": 0, "median": None, "max": None}
    n = len(a)
    med = a[n // 2] if n % 2 else (a[n // 2 - 1] + a[n // 2]) / 2
    return {"n": n, "median": round(med, 3), "max": round(a[-1], 3),
            "signed_median": round(sorted(v)[n // 2], 3)}


def compare_cell(ours, kit) -> dict:
    """Table-by-table comparison of one cell's groups (ours, kit's): see the module docstring."""
    to, tk = _tables(ours), _tables(kit)
    rows, missing = [], []
    for key, ktabs in tk.items():
        if key[0] == "power":
            continue
        otabs = to.get(key)
        for kind, kt in ktabs.items():
            cls = table_class(key[2], kind)
            if cls is None:
                continue
            ot = (otabs or {}).get(kind)
            if ot is None:
                missing.append(f"{key[1]}->{key[0]} {key[2]} {kind}")
                continue
            if not (same_index(ot.get("index_1"), kt.get("index_1")) and
                    same_index(ot.get("index_2"), kt.get("index_2"))):
                missing.append(f"{key[1]}->{key[0]} {key[2]} {kind}: other indices")
                continue
            if cls in ("setup/hold", "recovery/removal/mpw"):
                err, unit = abs_errors_ps(ot["values"], kt["values"]), "ps"
            else:
                err, unit = rel_errors(ot["values"], kt["values"]), "%"
            worst = max(range(len(err)), key=lambda k: abs(err[k]))
            n2 = len(kt["values"][0])
            rows.append({"class": cls, "arc": f"{key[1]}->{key[0]}", "type": key[2], "table": kind, "unit": unit,
                         **_stat(err), "worst_at": [worst // n2, worst % n2],
                         "worst_ours": ot["values"][worst // n2][worst % n2],
                         "worst_kit": kt["values"][worst // n2][worst % n2], "errors": [round(e, 3) for e in err]})
    caps = []
    kp = {p.name: p for p in kit.find("pin") if p.attrs.get("direction") == "input"}
    op = {p.name: p for p in ours.find("pin") if p.attrs.get("direction") == "input"}
    for name, p in kp.items():
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if name in op and attr in op[name].attrs and attr in p.attrs:
                a, b = float(op[name].attrs[attr]), float(p.attrs[attr])
                caps.append({"pin": name, "attr": attr, "ours": a, "kit": b, "error_pct": round(100 * (a - b) / b, 2)})
            else:
                missing.append(f"{name} {attr}")
    leak = {"ours": float(ours.attrs.get("cell_leakage_power", "nan")),
            "kit": float(kit.attrs.get("cell_leakage_power", "nan")), "states": []}
    ol = {_when_key(x.attrs.get("when")): float(x.attrs["value"]) for x in ours.find("leakage_power")}
    for x in kit.find("leakage_power"):
        k = _when_key(x.attrs.get("when"))
        if k in ol:
            leak["states"].append({"when": x.attrs.get("when"), "ours": ol[k], "kit": float(x.attrs["value"])})
    power = []
    for key, ktabs in tk.items():
        if key[0] != "power":
            continue
        otabs = to.get(key, {})
        for kind, kt in ktabs.items():
            ot = otabs.get(kind)
            kv = [v for r in kt["values"] for v in r]
            if ot is None or len(kv) < 2:
                power.append({"pin": key[1], "related": key[2], "table": kind, "ours": None,
                              "kit_range_fj": [round(1000 * min(kv), 2), round(1000 * max(kv), 2)]})
                continue
            ov = [v for r in ot["values"] for v in r]
            power.append({"pin": key[1], "related": key[2], "table": kind,
                          "ours_range_fj": [round(1000 * min(ov), 2), round(1000 * max(ov), 2)],
                          "kit_range_fj": [round(1000 * min(kv), 2), round(1000 * max(kv), 2)],
                          "first_ours_fj": round(1000 * ov[0], 2), "first_kit_fj": round(1000 * kv[0], 2)})
    return {"tables": rows, "caps": caps, "leakage": leak, "power": power, "missing": missing}


def summarize(per: dict) -> dict:
    """The summary over every cell and corner: median / max per table class, and the goals' figures."""
    by: dict = {}
    for (cn, cell), r in per.items():
        for t in r["tables"]:
            by.setdefault(t["class"], []).extend(t["errors"])
    s = {}
    for cls, key in (("delay", "delay"), ("transition", "transition"), ("setup/hold", "setup_hold"),
                     ("recovery/removal/mpw", "recovery_removal_mpw")):
        st = _stat(by.get(cls, []))
        unit = "ps" if "/" in cls else "pct"
        s[f"median_{key}_error_{unit}"] = st["median"]
        s[f"max_{key}_error_{unit}"] = st["max"]
        s[f"n_{key}"] = st["n"]
    caps = [c["error_pct"] for r in per.values() for c in r["caps"]]
    s["max_cap_error_pct"] = round(max(abs(x) for x in caps), 2) if caps else None
    s["median_cap_error_pct"] = _stat(caps)["median"]
    ratios = [r["leakage"]["ours"] / r["leakage"]["kit"] for r in per.values() if r["leakage"]["kit"] > 0]
    s["leakage_ratio_min"] = round(min(ratios), 4) if ratios else None
    s["leakage_ratio_max"] = round(max(ratios), 4) if ratios else None
    s["missing_tables"] = sum(len(r["missing"]) for r in per.values())
    return s


def goal_rows(s: dict) -> list:
    """(figure, summary key, goal, value, met) for the issue's goals (``targets.CHAR_VS_KIT_FIGURES``)."""
    from .targets import CHAR_VS_KIT_FIGURES, GOALS
    out = []
    for key, what, gk, unit in CHAR_VS_KIT_FIGURES:
        v, lim = s.get(key), GOALS[gk]
        out.append((what, key, f"<= {lim:g} {unit}", v, v is not None and v <= lim + 1e-9))
    return out


# ----------------------------------------------------------------------------- CLI

def add_arguments(p: argparse.ArgumentParser):
    p.add_argument("--cells", nargs="*", default=None, help=f"kit cells (default: {' '.join(KIT_CELLS)})")
    p.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CH.CORNERS))
    p.add_argument("--jobs", type=int, default=min(3, os.cpu_count() or 1))
    p.add_argument("--force", action="store_true", help="re-simulate cells whose cache is current")
    p.add_argument("--build", type=Path, default=None, help="work folder (default build/charkit)")
    p.add_argument("--stem", default=STEM, help=f"report file name (default {STEM})")
    p.add_argument("--netlist", nargs="+", choices=("spice", "pex"), default=["spice", "pex"],
                   help="what to simulate: the kit's SPICE subcircuits (spice: no parasitics) and/or its layouts "
                        "extracted with Magic R+C as our own cells are (pex); the summary's first-level figures "
                        "(what targets.py reads) are the first one's (default: spice pex)")


def simulate(keys: list, corners: list, netlist: str, build: Path, files: dict, jobs: int, force: bool,
             progress) -> tuple:
    """Our characterizer on the kit cells ``keys`` from ``netlist`` ("spice" / "pex"), on the kit's grids:
    (cells, {(corner, cell name): result or exception}, {corner: our Liberty file})."""
    cells, nets = prepare(keys, build / netlist, files, netlist)
    klibs = {cn: liberty.LibertyFile.open(files[cn]) for cn in corners}
    grids = {(cn, c.name): kit_grid(klibs[cn].cell(c.name)) for cn in corners for c in cells}
    res = CH.characterize(cells, corners, jobs, force, build=build / netlist / "char", netlists=nets, grids=grids,
                          progress=progress)
    return cells, res, CH.write_libs(res, corners, build / netlist / "lib")


def run(args) -> Report:
    t0 = time.monotonic()
    keys = args.cells or list(KIT_CELLS)
    build = Path(args.build) if args.build else BUILD
    files = copy_kit(build / "kit", args.corners)
    klibs = {cn: liberty.LibertyFile.open(files[cn]) for cn in args.corners}
    rep = Report("char-vs-kit", {"cells": [f"{KIT}__{k}" for k in keys], "corners": args.corners, "jobs": args.jobs,
                                 "kit": f"$PDK_ROOT/sky130A/libs.ref/{KIT} (spice, mag, lib)",
                                 "netlists": {n: NETLISTS[n] for n in args.netlist}}, started=t0)
    per_nl, sums = {}, {}
    n_sim = n_cached = 0
    for nl in args.netlist:
        cells, res, paths = simulate(keys, args.corners, nl, build, files, args.jobs, args.force,
                                     Progress(f"char-vs-kit {nl}", 0, quiet=getattr(args, "quiet", False)))
        for (cn, name), v in sorted(res.items()):
            if isinstance(v, Exception):
                rep.add(name, "char_vs_kit.characterize", "error", f"{nl} {cn}: {v}")
        per = {}
        for cn in args.corners:
            ours = liberty.LibertyFile.open(paths[cn])
            for c in cells:
                if isinstance(res.get((cn, c.name)), dict):
                    per[(cn, c.key)] = compare_cell(ours.cell(c.name), klibs[cn].cell(c.name))
        per_nl[nl], sums[nl] = per, summarize(per)
        n_cached += sum(1 for v in res.values() if isinstance(v, dict) and v.get("_cached"))
        n_sim += sum(1 for v in res.values() if isinstance(v, dict) and not v.get("_cached"))
        rep.cells = len(cells)
    first = args.netlist[0]
    rep.figures = {**sums[first], "netlist": first, "by_netlist": sums}
    goals = {nl: goal_rows(s) for nl, s in sums.items()}
    for nl, rows in goals.items():
        for what, key, goal, v, met in rows:
            if not met:
                rep.add("-", f"char_vs_kit.{key}", "error" if nl == first else "warning",
                        f"{nl}: {what} {v} (goal {goal})")
    rep.tables.append((f"Summary: the goals over every compared cell and corner (the targets read the "
                       f"{first} column)", ["figure", "goal"] + [f"{nl}: today" for nl in args.netlist],
                       [(w, g, *[_goal_text(goals[nl][k]) for nl in args.netlist])
                        for k, (w, _, g, _, _) in enumerate(goals[first])]))
    prow = []
    for cn in args.corners:
        prow += probe(build, files, cn, CH.lib_path(cn, build / "spice" / "lib") if "spice" in args.netlist else None)
    rep.tables.append((f"Independent decks (hand-written ngspice, none of the characterizer's code) on the kit's "
                       f"{PROBE_CELL} SPICE: the same point measured by a plain deck and by our characterizer, a "
                       f"pull-up of another threshold, and leakage with two gmin values",
                       ["corner", "what", "plain deck", "our characterizer (spice)", "kit's Liberty"],
                       [(cn, w, _num(a), _num(b), _num(k)) for cn, w, a, b, k in prow]))
    rep.notes += notes(per_nl, sums, klibs, prow)
    for nl in args.netlist:
        write_details(rep, per_nl[nl], nl)
    rep.notes.append(f"This run: {n_sim} cell-corners simulated, {n_cached} from build/charkit/<netlist>/char (kept "
                     f"under a key of the code, netlist, grid, models and ngspice), {args.jobs} jobs, "
                     f"{time.monotonic() - t0:.0f} s wall; our Liberty for these cells is in build/charkit/<netlist>/lib "
                     f"(not committed).")
    rep.details = {nl: {f"{cn} {k}": _without_errors(v) for (cn, k), v in sorted(per.items())}
                   for nl, per in per_nl.items()}
    return rep


def _without_errors(r: dict) -> dict:
    """A cell's comparison for the JSON: the per-entry error lists left out (their statistics stay)."""
    return {**r, "tables": [{k: v for k, v in tb.items() if k != "errors"} for tb in r["tables"]]}


def _goal_text(row) -> str:
    _, _, _, v, met = row
    return "not measured" if v is None else f"{v:g} ({'met' if met else 'not met'})"


def _num(v) -> str:
    return "-" if v is None else f"{v:.4g}"


def write_details(rep: Report, per: dict, nl: str):
    cls_rows = []
    for cls in ("delay", "transition", "setup/hold", "recovery/removal/mpw"):
        for cn in sorted({k[0] for k in per}):
            for (c2, key), r in sorted(per.items()):
                if c2 != cn:
                    continue
                e = [x for t in r["tables"] if t["class"] == cls for x in t["errors"]]
                if not e:
                    continue
                st = _stat(e)
                unit = "ps" if "/" in cls else "%"
                cls_rows.append((cls, cn, key, st["n"], f"{st['median']:.2f} {unit}", f"{st['max']:.2f} {unit}",
                                 f"{st['signed_median']:+.2f} {unit}"))
    rep.tables.append((f"{nl}: per table class, corner and cell (|error|: median, max; signed median: ours above "
                       "(+) or below (-) the kit)", ["class", "corner", "cell", "values", "median", "max",
                                                      "signed median"], cls_rows))
    rows = []
    for (cn, key), r in sorted(per.items()):
        for t in r["tables"]:
            u = t["unit"]
            rows.append((cn, key, t["arc"], t["type"], t["table"], f"{t['median']:.2f} {u}", f"{t['max']:.2f} {u}",
                         f"[{t['worst_at'][0]}][{t['worst_at'][1]}] {t['worst_ours']:.4g} vs {t['worst_kit']:.4g}"))
    rep.tables.append((f"{nl}: per cell and table", ["corner", "cell", "arc", "timing type", "table", "median |err|",
                                              "max |err|", "worst entry: ours vs kit (ns)"], rows))
    crow = [(cn, key, c["pin"], c["attr"], f"{c['ours']:.5f}", f"{c['kit']:.5f}", f"{c['error_pct']:+.1f} %")
            for (cn, key), r in sorted(per.items()) for c in r["caps"]]
    rep.tables.append((f"{nl}: input capacitance (pF)", ["corner", "cell", "pin", "attribute", "ours", "kit", "error"], crow))
    lrow = []
    for (cn, key), r in sorted(per.items()):
        lk = r["leakage"]
        st = [x["ours"] / x["kit"] for x in lk["states"] if x["kit"] > 0]
        lrow.append((cn, key, f"{lk['ours']:.4g}", f"{lk['kit']:.4g}",
                     f"{lk['ours'] / lk['kit']:.3g}" if lk["kit"] > 0 else "-",
                     f"{min(st):.3g} .. {max(st):.3g}" if st else "-", len(lk["states"])))
    rep.tables.append((f"{nl}: leakage (nW), cell_leakage_power and the states both files have",
                       ["corner", "cell", "ours", "kit", "ours / kit", "per state ours / kit", "states"], lrow))
    prow = []
    for (cn, key), r in sorted(per.items()):
        for p in r["power"]:
            prow.append((cn, key, p["pin"], p["related"] or "-", p["table"],
                         "missing" if p.get("ours_range_fj") is None and p.get("ours", 0) is None else
                         f"{p['ours_range_fj'][0]} .. {p['ours_range_fj'][1]}",
                         f"{p['kit_range_fj'][0]} .. {p['kit_range_fj'][1]}"))
    rep.tables.append((f"{nl}: internal power (fJ per edge; range over the table)",
                       ["corner", "cell", "pin", "related", "table", "ours", "kit"], prow))
    miss = [(cn, key, m) for (cn, key), r in sorted(per.items()) for m in r["missing"]]
    if miss:
        rep.tables.append((f"{nl}: kit tables we do not write (not compared)", ["corner", "cell", "table"], miss))


# ----------------------------------------------------------------------------- independent probes

PROBE_CELL, PROBE_POINT = "inv_1", (3, 6)     # a drive-limited point of inv_1 (0.12 ns at tt, the largest load)


def _ngspice_batch(deck: Path) -> dict:
    """Run one ngspice deck in batch mode (beside the kit's spinit); {name: value} of its ``echo RES`` lines."""
    import subprocess
    (deck.parent / ".spiceinit").write_text(pexsim.spiceinit())
    r = subprocess.run([CH.NGSPICE, "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                       timeout=300)
    (deck.parent / "ngspice.log").write_text(r.stdout + r.stderr)
    vals = {}
    for line in r.stdout.splitlines():
        if line.startswith("RES "):
            f = line.split()
            for k, v in zip(f[1::2], f[2::2]):
                try:
                    vals[k] = float(v)
                except ValueError:
                    vals[k] = None
    return vals


def probe(build: Path, files: dict, corner: str, ours_lib: Path | None) -> list:
    """Hand-written ngspice decks (none of the characterizer's code) on the kit's inv_1 SPICE:

    - cell_rise and rise_transition at ``PROBE_POINT`` (input falling, the pull-up charging the largest load),
      with the kit's pull-up (pfet_01v8_hvt) and with the same device as pfet_01v8;
    - leakage of both input states by ``op``, with ngspice's default gmin (1e-12 S) and with 1e-15 S.

    Rows: (what, deck value, our characterizer's value (spice netlist), the kit's value)."""
    c = CORNERS_SIM[corner]
    name = f"{KIT}__{PROBE_CELL}"
    kit = liberty.LibertyFile.open(files[corner]).cell(name)
    tabs = _tables(kit)[("Y", "A", "combinational")]
    i, j = PROBE_POINT
    sl, ld = tabs["cell_rise"]["index_1"][i], tabs["cell_rise"]["index_2"][j]
    sub = subckt_text(files["spice"].read_text(), name)
    ports = sub.split("\n", 1)[0].split()[2:]
    conn = {"A": "a", "Y": "y", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    ramp = sl / CH.SLEW_FRAC
    rows = []
    ours = None
    if ours_lib is not None and Path(ours_lib).exists():
        ours = _tables(liberty.LibertyFile.open(ours_lib).cell(name)).get(("Y", "A", "combinational"))
    for variant, text in (("pfet_01v8_hvt (the kit's SPICE)", sub),
                          ("pfet_01v8 (pull-up swapped)", sub.replace("pfet_01v8_hvt", "pfet_01v8"))):
        folder = build / "probe" / corner / ("svt" if "swapped" in variant else "hvt")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.spice").write_text(text)
        t1 = 0.1
        deck = [f"* probe {name} {corner}", f".lib {pexsim._model_lib()} {c.lib}", ".include cell.spice",
                f".temp {c.temp:g}", f"VPWR vpwr 0 {c.vdd}",
                f"VA a 0 PWL(0 {c.vdd} {t1}n {c.vdd} {t1 + ramp:.6g}n 0)",
                f"X1 {' '.join(conn[p] for p in ports)} {name}", f"C1 y 0 {ld}p",
                ".control", f"tran {max(ramp / 50, 0.001):.4g}n {t1 + 2 * CH.half_period(sl, ld, CH.CORNERS[corner]):.6g}n",
                f"meas tran d trig v(a) val={c.vdd / 2} fall=1 targ v(y) val={c.vdd / 2} rise=1",
                f"meas tran tr trig v(y) val={0.2 * c.vdd} rise=1 targ v(y) val={0.8 * c.vdd} rise=1",
                "echo RES d $&d tr $&tr"]
        if "hvt" in folder.name:
            for g in ("1e-12", "1e-15"):
                deck += [f"option gmin={g}", "alter VA dc=0", "op", f"echo RES l0_{g} $&i(VPWR)",
                         f"alter VA dc={c.vdd}", "op", f"echo RES l1_{g} $&i(VPWR)"]
        deck += [".endc", ".end", ""]
        (folder / "probe.sp").write_text("\n".join(deck))
        r = _ngspice_batch(folder / "probe.sp")
        for key, table, what in (("d", "cell_rise", "cell_rise"), ("tr", "rise_transition", "rise_transition")):
            v = r.get(key)
            rows.append((corner, f"{what} at {sl:g} ns / {ld * 1000:g} fF, {variant}",
                         None if v is None else v * 1e9,
                         ours[table]["values"][i][j] if ours and "hvt" in folder.name else None,
                         tabs[table]["values"][i][j]))
        if "hvt" in folder.name:
            kl = {_when_key(x.attrs.get("when")): float(x.attrs["value"]) for x in kit.find("leakage_power")}
            for st, w in (("0", "!A"), ("1", "A")):
                for g in ("1e-12", "1e-15"):
                    v = r.get(f"l{st}_{g}")
                    rows.append((corner, f"leakage {w} (nW), op with gmin {g} S", None if v is None else -v * c.vdd * 1e9,
                                 None, kl.get(_when_key(w))))
    return rows


CORNERS_SIM = {cn: pexsim.CORNERS[v.sim] for cn, v in CH.CORNERS.items()}
for _cn, _lc in CH.CORNERS.items():            # the Liberty corner's voltage and temperature, the model section
    CORNERS_SIM[_cn] = pexsim.Corner(_cn, pexsim.CORNERS[_lc.sim].lib, _lc.vdd, _lc.temp)


def _signed(per: dict, cls: str, corner: str | None = None) -> float | None:
    e = [x for (cn, _), r in per.items() if corner in (None, cn) for tb in r["tables"] if tb["class"] == cls
         for x in tb["errors"]]
    return _stat(e).get("signed_median") if e else None


def _probe_text(prow: list) -> str:
    """The probe's pull-up rows as 'corner: hvt +x % / svt +y %' (plain deck against the kit, cell_rise and
    rise_transition)."""
    parts = []
    for cn in sorted({r[0] for r in prow}):
        bits = []
        for dev in ("pfet_01v8_hvt", "pfet_01v8 ("):
            rr = [r for r in prow if r[0] == cn and dev in r[1] and r[1].startswith(("cell_rise", "rise_tr"))]
            if rr and all(r[2] is not None and r[4] for r in rr):
                bits.append(f"{dev.split(' ')[0]} " + " / ".join(f"{100 * (r[2] - r[4]) / r[4]:+.0f} %" for r in rr))
        if bits:
            parts.append(f"{cn}: " + ", ".join(bits))
    return "; ".join(parts)


def notes(per_nl: dict, sums: dict, klibs: dict, prow: list) -> list:
    """What the figures mean and why we differ, with this run's numbers (see also the probe table)."""
    out = []
    degrade = sorted({t.attrs.get("violation_delay_degrade_pct") for lf in klibs.values()
                      for k in KIT_CELLS if KIT_CELLS[k] == "seq" for p in lf.cell(f"{KIT}__{k}").find("pin")
                      for t in p.find("timing") if t.attrs.get("timing_type", "").endswith("_rising")} - {None})
    out.append(f"Constraint criterion: every setup, hold, recovery and removal group of the kit's flops carries "
               f"`violation_delay_degrade_pct : {', '.join(degrade) or '?'}`: a constraint is where clock-to-output "
               f"grows by that much, which is our criterion (characterize.PUSHOUT = {CH.PUSHOUT:.0%} clock-to-output "
               f"pushout, bisection to {CH.BISECT_TOL * 1000:g} ps). Its minimum pulse widths at slow slews are the "
               f"ramp itself (0.8333 ns at 0.5 ns, 2.5 ns at 1.5 ns): the narrowest pulse that reaches the rail, "
               f"which we now take too.")
    for nl, per in per_nl.items():
        parts = []
        for cls in ("delay", "transition"):
            for cn in sorted({k[0] for k in per}):
                v = _signed(per, cls, cn)
                if v is not None:
                    parts.append(f"{cls} {cn} {v:+.1f} %")
        if parts:
            out.append(f"{nl}: signed median error (ours - kit; + is slower): " + ", ".join(parts) + ".")
    out.append("Why the timing differs, in the order of size: (1) the models. The kit does not say what its Liberty "
               "was made from (no header names a tool, a netlist or a model version). The probe table measures the "
               "drive-limited rise of inv_1 (its pull-up charging the largest load) with a plain deck, cell_rise / "
               "rise_transition against the kit's Liberty, with the kit's pfet_01v8_hvt and with pfet_01v8 in its "
               f"place: {_probe_text(prow)}. The kit's pull-ups are stronger than the PDK's hvt model (at tt as "
               "strong as its standard-Vt pfet), while the falls (nfet_01v8) of the same cells are much closer "
               "(spice netlist, inv_1 at the largest load: within 5 % at tt). That one device type makes every "
               "rise slower than the kit and moves every "
               "switching point, the delays at slow input slews most (there a delay is the time between two "
               "threshold crossings, a small difference of two large times). (2) the netlist: the kit's SPICE "
               "has no parasitics (no source/drain areas, so no junction capacitance; no wiring R or C), so on "
               "the spice netlist everything is faster than the kit at light loads; the kit's layouts extracted "
               "by Magic (R and C, as our cells) add them, and the remaining difference is then mostly (1). The "
               "plain decks agree with our characterizer on the same netlist (probe table), so the measurement "
               "itself (thresholds, ramps, windows) is not the difference.")
    sh = []
    for nl, per in per_nl.items():
        for cn in sorted({k[0] for k in per}):
            e = [x for (c2, _), r in per.items() if c2 == cn for tb in r["tables"] if tb["class"] == "setup/hold"
                 for x in tb["errors"]]
            first = [x for (c2, _), r in per.items() if c2 == cn for tb in r["tables"] if tb["class"] == "setup/hold"
                     for x in tb["errors"][:3]]             # the fastest clock slew's row
            if e:
                sh.append(f"{nl} {cn}: median {_stat(e)['median']:.0f} ps, max {_stat(e)['max']:.0f} ps, on the "
                          f"fastest clock's row median {_stat(first)['median']:.0f} ps")
    out.append("Setup/hold (|ours - kit|): " + "; ".join(sh) + ". The rows of slow clocks differ most. Not measured "
               "apart (left open): a flop switches where the clock crosses its first inverter's threshold, not at "
               "50 %, and that threshold moves with the pull-up strength (the models, above) by a time that grows "
               "with the clock ramp, which ss's 2.5 and 5 ns slews (4.2 and 8.3 ns ramps) would magnify. Hold tables are compared edge for edge "
               "(rise_constraint: D rising after the clock); they were swapped before issue 15.")
    out.append("Leakage: the kit SPICE has no source/drain areas, so its cells have no junction leakage (the layout "
               "extraction has it); ngspice's default gmin (1e-12 S beside every junction) adds pA-level current "
               "that is a large part of a tt leakage (probe table: inv_1 !A with gmin 1e-12 S against 1e-15 S). "
               "The flops' leakage is now a DC operating point per state with gmin 1e-15 S (characterize."
               "flop_leakage); the static cells' leakage still uses the default gmin (a change of every "
               "committed cell's leakage, left to the owner of the tie/decap leakage change). At ss_100C_1v60 the "
               "kit's Liberty leakage is two to four orders of magnitude above what the PDK's models give for the same devices "
               "(the probe's op values against the kit's): not reproducible with these models, so the ss ratio "
               "says nothing about the characterizer.")
    out.append("Input capacitance: the charge the input driver delivers during its own ramp (0-100 %) over VDD, the "
               "kit's definition (inv_1's layout, tt: 2.390 / 2.215 fF against the kit's 2.390 / 2.214 fF at "
               "0.0531 ns / 3.57 fF); our table value is the median over the arc's grid points.")
    out.append("Internal power: the kit puts the clock's energy on the CLK pin (both edges, Q not switching) and only "
               "the energy beyond it on CLK -> Q, as we now do; D's pin energy is the kit's with CLK high. Kit "
               "tables we do not write (a flop's Q internal power related to RESET_B / SET_B, the logic cells' "
               "input-pin power) are listed as missing, not compared.")
    return out
