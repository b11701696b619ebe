"""Views agree with each other: cell lists, pins, power pins, Liberty functions and tables, corners.

Works on any library with whatever views are given (``--gds``, ``--lef``, ``--liberty`` one file per
corner, ``--verilog``, ``--spice`` / ``--cdl``; at least two views). Rules (``views.<what>``):

* ``views.cell_missing`` (error): a cell of one view is not in another (the finding names the view).
  A physical-only cell (no signal pin in any view: fill, tap, decap) missing from a Liberty file is a
  warning: such cells are commonly left out of timing views. ``views.cell_extra_gds`` (warning): a GDS
  cell with a boundary that is in no other view (a library's GDS may hold wrappers or helpers).
* ``views.pin_missing``, ``views.direction`` (error): signal pins and their directions against the
  reference view (the LEF, else the first Liberty file, else the Verilog), every view and every
  Verilog `ifdef variant of a module. ``views.power_pins`` (error): the power/ground pins (LEF USE
  POWER/GROUND, Liberty ``pg_pin``, Verilog power ports and ``supply0/1`` nets, the SPICE/CDL subckt
  ports that are power pins of the cell) differ; a view that declares no power pin at all for a cell
  is ``views.power_undeclared`` (warning). ``views.related_pg`` (error): a Liberty pin's
  related_power_pin/related_ground_pin is not a pg_pin of its cell.
* ``views.function`` (error): the Liberty function (and ``three_state``, ``ff`` / ``latch``
  next-state, enable, clear, preset) disagrees with the Verilog model, by simulation with Icarus of
  every cell in one testbench per job: combinational cells get every input vector (at most 10 inputs),
  each applied after the all-zero vector (a domino cell precharges there); sequential cells (``ff``,
  ``latch``) a seeded walk that flips one input per step, compared with the Liberty state machine
  wherever its state is known. ``views.function_x`` (warning): the model leaves an output X where the
  Liberty gives a level. ``views.function_not_compared`` (info): ``statetable`` cells, inout pins, more
  than 10 inputs, or ports that differ. ``views.function_corner`` (error): a function or state group
  differs between Liberty files; ``views.function_syntax`` / ``views.function_pin`` (error).
* Liberty sanity per file: ``views.index_order`` (index values strictly ascending),
  ``views.table_size`` (index and values sizes match the template), ``views.template_missing``,
  ``views.transition_nonpositive`` (error), ``views.delay_nonpositive`` (warning: a 50 %-50 % delay can
  truly be negative at a slow input slew and a light load), ``views.load_monotonic`` (delays and
  transitions non-decreasing in load, error), ``views.capacitance`` (input pin capacitances present
  and positive), ``views.arc_missing`` (every output has a timing arc from every input its function
  reads; a state variable stands for its clock/enable, data of a latch, clear and preset).
* Corners (two or more Liberty files named ``<proc>_<temp>C_<v>v<mv>``): ``views.corner_order``
  (error): ss no faster than tt, tt no faster than ff, for the same arc (pin, related pin, timing type,
  sense, when) at the same (slew, load) point of its cell_rise/cell_fall tables (the faster corner's
  table read at the slower one's index points inside its range). Transitions are not ordered: at a slow
  input ramp the output edge follows the input, whatever the corner. ``views.leakage_temperature``
  (error): at the same process
  and voltage, leakage at the hotter corner above the cooler (cell_leakage_power and each
  ``leakage_power`` state; both zero is not compared). ``views.corner_unknown`` (warning).
"""
from __future__ import annotations

import concurrent.futures
import hashlib
import os
import random
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..formats import lef as leflib
from ..formats import liberty
from ..formats.gds import show_path, split_cells, select_cells
from ..formats.verilog import read_verilog
from ..report import BadInput, Report, ToolError

STANDARD_POWER = {"VPWR": 1, "VPB": 1, "VDD": 1, "VCC": 1, "KAPWR": 1, "VPWRIN": 1, "LOWLVPWR": 1,
                  "VGND": 0, "VNB": 0, "VSS": 0}
PG_LEVEL = {"primary_power": 1, "backup_power": 1, "internal_power": 1, "nwell": 1, "deepnwell": 1,
            "primary_ground": 0, "backup_ground": 0, "internal_ground": 0, "pwell": 0, "deeppwell": 0}
MAX_INPUTS = 10
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
STEP_NS = 10
DEFAULT_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]


# ------------------------------------------------------------------ the check
def add_arguments(p):
    p.add_argument("--gds", nargs="+", default=[], type=Path, metavar="FILE", help="library GDS (cell list)")
    p.add_argument("--lef", nargs="+", default=[], type=Path, metavar="FILE", help="cell LEF file(s)")
    p.add_argument("--liberty", nargs="+", default=[], type=Path, metavar="FILE",
                   help="Liberty files, one per corner (.lib or .lib.gz)")
    p.add_argument("--verilog", nargs="+", default=[], type=Path, metavar="FILE",
                   help="Verilog models (with the files of their UDPs, e.g. the kit's primitives.v)")
    p.add_argument("--spice", nargs="+", default=[], type=Path, metavar="FILE", help="SPICE netlists (.subckt ports)")
    p.add_argument("--cdl", nargs="+", default=[], type=Path, metavar="FILE",
                   help="CDL netlists (.subckt ports, *.PININFO directions)")
    p.add_argument("--cells", nargs="*", default=[], help="cell names or globs (default: every cell of any view)")
    p.add_argument("--define", nargs="*", default=DEFAULT_DEFINES, metavar="NAME[=VALUE]",
                   help="Verilog defines for the simulation (default: FUNCTIONAL UNIT_DELAY=#1, the kit's "
                        "functional models without power ports)")
    p.add_argument("--jobs", type=int, default=3, help="parallel Liberty readers and simulators (default 3)")
    p.add_argument("--report-only", action="store_true",
                   help="exit 0 whatever the findings (findings keep their severity; for a library we do not own)")
    p.add_argument("--stem", default=None, help="report file stem (default: views-check)")


def run(args) -> Report:
    t0 = time.monotonic()
    files = {k: list(getattr(args, k, []) or []) for k in ("gds", "lef", "liberty", "verilog", "spice", "cdl")}
    for k, fs in files.items():
        for f in fs:
            if not Path(f).is_file():
                raise BadInput(f"{f}: {k} file not found")
    nviews = sum(bool(files[k]) for k in ("gds", "lef", "verilog", "spice", "cdl")) + len(files["liberty"])
    if nviews < 2:
        raise BadInput("views-check needs at least two views (--gds, --lef, --liberty, --verilog, --spice, --cdl)")
    rep = Report("views-check", {k: " ".join(show_path(f) for f in fs) or "none" for k, fs in files.items()}
                 | {"cells": " ".join(split_cells(args.cells)) or "all",
                    "report_only": bool(getattr(args, "report_only", False))})
    jobs = max(1, int(getattr(args, "jobs", 3) or 1))
    times = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(jobs, max(1, len(files["liberty"])))) as pool:
        futs = [pool.submit(read_liberty_summary, f) for f in files["liberty"]]
        t = time.monotonic()
        views = other_views(files)
        times["LEF, GDS, Verilog, SPICE read"] = time.monotonic() - t
        t = time.monotonic()
        libs = [f.result() for f in futs]
        times["Liberty read and sanity (waited for)"] = time.monotonic() - t
    for lib in libs:
        views.append(View("liberty", lib["label"], {n: c["pinset"] for n, c in lib["cells"].items()}))
    cells = select_cells(sorted(set().union(*[v.cells for v in views])), split_cells(args.cells), "views")
    chosen = set(cells)
    check_cell_lists(rep, views, chosen)
    check_pins(rep, views, chosen)
    for lib in libs:
        for f in lib["findings"]:
            if f[0] in chosen:
                rep.add(*f)
    check_function_corners(rep, libs, chosen)
    check_corners(rep, libs, chosen)
    t = time.monotonic()
    if files["verilog"] and libs:
        simulate(rep, files["verilog"], libs[0], chosen, list(getattr(args, "define", DEFAULT_DEFINES) or []), jobs)
    times["function simulation"] = time.monotonic() - t
    rep.cells = len(cells)
    summarize(rep, views, libs, cells, times, t0)
    return rep


# ------------------------------------------------------------------ views
@dataclass
class PinSet:
    """One cell as one view declares it: signal pins (name -> INPUT/OUTPUT/INOUT or None) and power pins
    (None: the view says nothing about power); ``variants``: a Verilog module's `ifdef definitions."""
    pins: dict = field(default_factory=dict)
    power: set | None = None
    where: str = ""
    variants: list = field(default_factory=list)
    problems: list = field(default_factory=list)      # [(rule, severity, message, pin)] found while reading


@dataclass
class View:
    kind: str                 # gds | lef | liberty | verilog | spice | cdl
    label: str                # shown file name(s)
    cells: dict               # cell -> PinSet (GDS: None)


def other_views(files: dict) -> list:
    """The non-Liberty views, in the order gds, lef, verilog, spice, cdl (pins split into signal and power
    after every view is read: a Verilog or SPICE port is a power pin when another view says so)."""
    views = []
    if files["gds"]:
        views.append(View("gds", " ".join(show_path(f) for f in files["gds"]), read_gds_cells(files["gds"])))
    if files["lef"]:
        views.append(View("lef", " ".join(show_path(f) for f in files["lef"]), read_lef_cells(files["lef"])))
    if files["verilog"]:
        views.append(View("verilog", " ".join(show_path(f) for f in files["verilog"]),
                          read_verilog_cells(files["verilog"])))
    for kind in ("spice", "cdl"):
        if files[kind]:
            views.append(View(kind, " ".join(show_path(f) for f in files[kind]), read_spice_cells(files[kind])))
    return views


def read_gds_cells(paths) -> dict:
    from ..formats import gds as gdsfmt
    out = {}
    for p in paths:
        ly = gdsfmt.load_gds(p)
        finder = getattr(gdsfmt, "library_cells", None)
        names = finder(ly) if finder else [c.name for c in ly.each_cell()]
        for n in names:
            out[n] = None
    return out


def read_lef_cells(paths) -> dict:
    out = {}
    for p in paths:
        lef = leflib.parse(p)
        for name, m in lef.macros.items():
            if name in out:
                raise BadInput(f"{p}: MACRO {name} is also in another --lef file")
            ps = PinSet(where=f"{show_path(p)}:{getattr(m, 'line', '')}".rstrip(":"), power=set())
            for pin in m.pins.values():
                if pin.use in ("POWER", "GROUND"):
                    ps.power.add(pin.name)
                elif pin.use is None and pin.name in STANDARD_POWER:
                    ps.power.add(pin.name)
                    ps.problems.append(("views.lef_pin_use", "error",
                                        f"LEF pin {pin.name} ({show_path(p)}) has no USE "
                                        f"{'POWER' if STANDARD_POWER[pin.name] else 'GROUND'} (DIRECTION "
                                        f"{pin.direction}): read as a power pin here", pin.name))
                else:
                    ps.pins[pin.name] = pin.direction
            out[name] = ps
    return out


def read_verilog_cells(paths) -> dict:
    """{module: PinSet with the raw definitions in ``variants``} (split into signal and power later)."""
    out = {}
    for p in paths:
        try:
            v = read_verilog(p)
        except BadInput:
            if re.search(r"^\s*primitive\b", Path(p).read_text(errors="replace"), re.M):
                continue                  # a file of UDPs only (the kit's primitives.v)
            raise
        for name, defs in v.cells.items():
            out.setdefault(name, PinSet(where=defs[0].where)).variants += defs
    return out


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)
_PININFO = re.compile(r"^\*\.pininfo\s+(.*)$", re.I)
CDL_DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def read_spice_cells(paths) -> dict:
    """{subckt: PinSet} with every port in ``variants[0]`` as {port: direction from *.PININFO or None}."""
    out = {}
    for p in paths:
        text = Path(p).read_text(errors="replace")
        cur = None
        lines = _spice_lines(text)
        for ln, line in lines:
            m = _SUBCKT.match(line)
            if m:
                ports = [t for t in m.group(2).split() if "=" not in t]
                cur = {t: None for t in ports}
                if m.group(1) in out:
                    raise BadInput(f"{p}:{ln}: .subckt {m.group(1)} defined twice")
                out[m.group(1)] = PinSet(where=f"{show_path(p)}:{ln}", variants=[cur])
                continue
            m = _PININFO.match(line)
            if m and cur is not None:
                for item in m.group(1).split():
                    name, _, d = item.rpartition(":")
                    if name in cur:
                        cur[name] = CDL_DIRECTION.get(d.upper())
            elif line[:5].lower() == ".ends":
                cur = None
        if not any(True for _ in out):
            raise BadInput(f"{p}: no .subckt found")
    return out


def _spice_lines(text: str) -> list:
    """[(line number, logical line)]: '+' continuations joined; *.PININFO kept, other comments dropped."""
    out = []
    for ln, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or (s.startswith("*") and not s.lower().startswith("*.pininfo")):
            continue
        if s.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
        else:
            out.append((ln, s))
    return out


def power_names(views, cell) -> dict:
    """{power pin name: level} known for `cell` from the LEF, the Liberty pg_pins and the usual names."""
    names = dict(STANDARD_POWER)
    for v in views:
        ps = v.cells.get(cell)
        if v.kind in ("lef", "liberty") and ps is not None and ps.power:
            for n in ps.power:
                names.setdefault(n, 1)
    return names


def split_ports(views):
    """Verilog and SPICE/CDL: signal pins and power pins from the raw ports (power: a name that the LEF or
    the Liberty declares power for this cell, a usual rail name, or a Verilog supply0/supply1 net)."""
    for v in views:
        if v.kind not in ("verilog", "spice", "cdl"):
            continue
        for cell, ps in v.cells.items():
            pw = power_names(views, cell)
            if v.kind == "verilog":
                sigs, power = [], set()
                for d in ps.variants:
                    power |= set(d.supplies) | {n for n in d.pins if n in pw}
                    sigs.append({n: d.pins[n] for n in d.pins if n not in pw and n not in d.supplies})
                ps.pins = sigs[0] if sigs else {}
                ps.power = power or None
                ps.signal_variants = sigs
            else:
                ports = ps.variants[0]
                ps.pins = {n: d for n, d in ports.items() if n not in pw}
                ps.power = {n for n in ports if n in pw}


# ------------------------------------------------------------------ cell lists and pins
def physical_only(views, cell) -> bool:
    return all(not ps.pins for v in views for ps in [v.cells.get(cell)] if ps is not None)


def check_cell_lists(rep: Report, views: list, chosen: set):
    others = [v for v in views if v.kind != "gds"]
    named = set().union(*[v.cells for v in others]) if others else set()
    for v in views:
        for cell in sorted(chosen - set(v.cells)):
            if v.kind == "gds" and cell not in named:
                continue
            phys = v.kind == "liberty" and physical_only(views, cell)
            rep.add(cell, "views.cell_missing", "warning" if phys else "error",
                    f"cell is missing from the {v.kind} view {v.label}"
                    + (" (a physical-only cell: no signal pin in any view)" if phys else "")
                    + f"; it is in: {', '.join(sorted({w.kind for w in views if cell in w.cells}))}")
    for v in views:
        if v.kind == "gds":
            for cell in sorted((set(v.cells) & chosen) - named):
                rep.add(cell, "views.cell_extra_gds", "warning",
                        f"GDS cell with a boundary in {v.label} is in no other view")


def check_pins(rep: Report, views: list, chosen: set):
    """Signal pins, directions and power pins of every view against the reference view. One finding per
    disagreement, naming every view (e.g. every Liberty corner) where it occurs."""
    split_ports(views)
    pinviews = [v for v in views if v.kind != "gds"]
    for v in pinviews:
        for cell, ps in v.cells.items():
            for rule, sev, msg, net in (getattr(ps, "problems", None) or []):
                if cell in chosen:
                    rep.add(cell, rule, sev, msg, net=net)
    ref = next((v for k in ("lef", "liberty", "verilog", "spice", "cdl") for v in pinviews if v.kind == k), None)
    if ref is None:
        return
    for cell in sorted(chosen & set(ref.cells)):
        r = ref.cells[cell]
        found = {}                    # (rule, severity, net, message with {view}) -> [view labels]
        for v in pinviews:
            if v is ref or cell not in v.cells:
                continue
            ps = v.cells[cell]
            variants = getattr(ps, "signal_variants", None) or [ps.pins]
            diffs = []
            for k, pins in enumerate(variants):
                tag = " (in one of its `ifdef definitions)" if k and len(variants) > 1 else ""
                diffs += [(rule, "error", net, msg + tag) for rule, net, msg in pin_diffs(r.pins, pins, ref, v)]
            diffs += power_diffs(r, ref, ps, v)
            for d in diffs:
                if v.label not in found.setdefault(d, []):
                    found[d].append(v.label)
        for (rule, sev, net, msg), labels in found.items():
            rep.add(cell, rule, sev, msg.format(view=" ".join(labels)), net=net)


def pin_diffs(ref_pins: dict, pins: dict, ref: View, v: View) -> list:
    """[(rule, pin, message with a {view} field)] of the signal pins of one view against the reference."""
    out = []
    for n in ref_pins:
        if n not in pins:
            out.append(("views.pin_missing", n, f"{ref.kind} pin {n} is not a pin in the {v.kind} view {{view}}"))
    for n in pins:
        if n not in ref_pins:
            out.append(("views.pin_missing", n, f"{v.kind} pin {n} ({{view}}) is not a pin in the {ref.kind} "
                                                f"view {ref.label}"))
    for n in ref_pins:
        a, b = ref_pins[n], pins.get(n)
        if n in pins and a and b and a != b:
            out.append(("views.direction", n, f"pin {n}: {ref.kind} says {a}, {v.kind} ({{view}}) says {b}"))
    return out


def power_diffs(r: PinSet, ref: View, ps: PinSet, v: View) -> list:
    """[(rule, severity, pin, message with a {view} field)] of the power pins of one view."""
    if ps.power is None or (v.kind == "liberty" and not ps.power):
        if r.power:
            return [("views.power_undeclared", "warning", None,
                     f"the {v.kind} view {{view}} declares no power pin ({ref.kind} has {', '.join(sorted(r.power))})")]
        return []
    if r.power is None or set(ps.power) == set(r.power):
        return []
    miss, extra = sorted(set(r.power) - set(ps.power)), sorted(set(ps.power) - set(r.power))
    return [("views.power_pins", "error", (miss + extra)[0],
             f"power pins differ: {v.kind} ({{view}}) "
             + "; ".join(x for x in (f"lacks {', '.join(miss)}" if miss else "",
                                     f"has {', '.join(extra)} that the {ref.kind} does not" if extra else "") if x))]


# ------------------------------------------------------------------ Liberty functions
class FunctionSyntax(ValueError):
    pass


_FTOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|([01])\b|(.))")


def parse_function(s: str):
    """A Liberty boolean expression -> tree: ('v', name) | ('c', 0/1) | ('!', e) | ('&'|'|'|'^', a, b).
    Precedence (as OpenSTA): ! and postfix ' first, then ^, then & * and juxtaposition, then | +."""
    toks = []
    pos = 0
    s = s.strip()
    while pos < len(s):
        m = _FTOK.match(s, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            toks.append(("v", m.group(1)))
        elif m.group(2):
            toks.append(("c", int(m.group(2))))
        elif m.group(3) and m.group(3).strip():
            op = m.group(3)
            if op not in "!'&*|+^()":
                raise FunctionSyntax(f"unexpected {op!r}")
            toks.append(("op", {"*": "&", "+": "|"}.get(op, op)))
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        if i >= len(toks):
            raise FunctionSyntax("expression ends early")
        i += 1
        return toks[i - 1]

    def primary():
        t = peek()
        if t is None:
            raise FunctionSyntax("expression ends early")
        if t == ("op", "!"):
            take()
            e = ("!", primary())
        elif t == ("op", "("):
            take()
            e = expr_or()
            if take() != ("op", ")"):
                raise FunctionSyntax("missing ')'")
        elif t[0] in ("v", "c"):
            e = take()
        else:
            raise FunctionSyntax(f"unexpected {t[1]!r}")
        while peek() == ("op", "'"):
            take()
            e = ("!", e)
        return e

    def expr_xor():
        e = primary()
        while peek() == ("op", "^"):
            take()
            e = ("^", e, primary())
        return e

    def expr_and():
        e = expr_xor()
        while True:
            t = peek()
            if t == ("op", "&"):
                take()
                e = ("&", e, expr_xor())
            elif t is not None and (t[0] in ("v", "c") or t in (("op", "("), ("op", "!"))):
                e = ("&", e, expr_xor())            # juxtaposition is AND
            else:
                return e

    def expr_or():
        e = expr_and()
        while peek() == ("op", "|"):
            take()
            e = ("|", e, expr_and())
        return e
    if not toks:
        raise FunctionSyntax("empty expression")
    tree = expr_or()
    if i != len(toks):
        raise FunctionSyntax(f"unexpected {toks[i][1]!r}")
    return tree


def variables(tree) -> set:
    if tree[0] == "v":
        return {tree[1]}
    if tree[0] == "c":
        return set()
    return set().union(*[variables(t) for t in tree[1:]])


def evaluate(tree, env: dict):
    """Three-valued: 0, 1 or None (unknown)."""
    k = tree[0]
    if k == "v":
        return env.get(tree[1])
    if k == "c":
        return tree[1]
    if k == "!":
        a = evaluate(tree[1], env)
        return None if a is None else 1 - a
    a, b = evaluate(tree[1], env), evaluate(tree[2], env)
    if k == "&":
        return 0 if (a == 0 or b == 0) else (None if a is None or b is None else 1)
    if k == "|":
        return 1 if (a == 1 or b == 1) else (None if a is None or b is None else 0)
    return None if a is None or b is None else a ^ b


# ------------------------------------------------------------------ one Liberty file (runs in a worker)
CORNER = re.compile(r"(?:^|_)(ss|tt|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)", re.I)
SEQ_ATTRS = ("clocked_on", "clocked_on_also", "next_state", "enable", "data_in", "clear", "preset",
             "clear_preset_var1", "clear_preset_var2")


def _rows(arg) -> list:
    if isinstance(arg, str):
        arg = [arg]
    return [[float(x) for x in s.replace("\\", " ").split(",") if x.strip()] for s in arg]


def _names(g) -> list:
    return list(getattr(g, "names", None) or [g.name])


def read_liberty_summary(path) -> dict:
    """Parse one Liberty file, run its sanity checks and return what the cross-view checks need (plain
    data: this runs in a worker process). Findings are tuples (cell, rule, severity, message, net)."""
    path = Path(path)
    if hasattr(liberty, "read_text"):
        lib = liberty.read(path)
    else:
        import gzip
        raw = path.read_bytes()
        raw = gzip.decompress(raw) if raw[:2] == b"\x1f\x8b" else raw
        lib = liberty.parse(raw.decode("utf-8", errors="replace"), str(path))
    label = show_path(path)
    out = {"label": label, "path": str(path), "name": lib.name, "corner": corner_of(path, lib),
           "cells": {}, "findings": []}
    templates, types = read_templates(lib), read_types(lib)
    style = lib.attrs.get("bus_naming_style", "%s[%d]")
    for c in lib.find("cell"):
        for name in _names(c):
            out["cells"][name] = cell_summary(c, name, templates, label, out["findings"], types, style)
    return out


def corner_of(path: Path, lib) -> dict | None:
    m = CORNER.search(path.name) or CORNER.search(lib.name or "")
    if not m:
        return None
    temp = float(m.group(3)) * (-1 if m.group(2) else 1)
    try:
        temp = float(lib.attrs.get("nom_temperature", temp))
    except ValueError:
        pass
    volt = float(f"{m.group(4)}.{m.group(5)}")
    try:
        volt = float(lib.attrs.get("nom_voltage", volt))
    except ValueError:
        pass
    return {"process": m.group(1).lower(), "temp_c": temp, "volt_v": volt, "name": m.group(0).lstrip("_")}


def read_templates(lib) -> dict:
    """{template name: {"vars": [variable_1..3], "sizes": [len(index_k) or None]}} of every *_template group."""
    out = {}
    for g in lib.groups:
        if not g.kind.endswith("_template"):
            continue
        vs = [g.attrs.get(f"variable_{k}") for k in (1, 2, 3)]
        sizes = []
        for k in (1, 2, 3):
            idx = g.attrs.get(f"index_{k}")
            sizes.append(len(_rows(idx)[0]) if idx else None)
        out[g.name] = {"vars": [v for v in vs if v], "sizes": sizes}
    return out


def read_types(lib) -> dict:
    """{bus type: [bit numbers in order]} of the library's ``type`` groups (bit_from .. bit_to)."""
    out = {}
    for g in lib.find("type"):
        try:
            a, b = int(float(g.attrs["bit_from"])), int(float(g.attrs["bit_to"]))
        except (KeyError, ValueError):
            continue
        out[g.name] = list(range(a, b - 1, -1)) if a >= b else list(range(a, b + 1))
    return out


def pin_groups(c, types: dict, style: str) -> list:
    """[(group, [pin names], inherited attrs)] of a cell: pin groups, the pins of bus/bundle groups, or a
    bus without pin groups expanded to its bits (``bus_type`` -> the library's type, named by
    ``bus_naming_style``), a bundle to its ``members``."""
    out = []
    for g in c.groups:
        if g.kind == "pin":
            out.append((g, _names(g), {}))
        elif g.kind in ("bus", "bundle"):
            subs = g.find("pin")
            if subs:
                out += [(p, _names(p), g.attrs) for p in subs]
            elif g.kind == "bus" and g.attrs.get("bus_type") in types:
                out.append((g, [style.replace("%s", g.name, 1).replace("%d", str(i), 1)
                                for i in types[g.attrs["bus_type"]]], {}))
            elif g.kind == "bundle" and g.attrs.get("members"):
                m = g.attrs["members"]
                out.append((g, list(m) if isinstance(m, list) else m.split(), {}))
            else:
                out.append((g, _names(g), {}))
    return out


def cell_summary(c, name, templates, label, findings, types=None, style="%s[%d]") -> dict:
    def add(rule, sev, msg, net=None):
        findings.append((name, rule, sev, f"{label}: {msg}", net))
    pins, pg, functions, tristate, related = {}, {}, {}, {}, {}
    for g in c.find("pg_pin"):
        for n in _names(g):
            pg[n] = g.attrs.get("pg_type")
    groups = pin_groups(c, types or {}, style)
    bits = {g.name: names for g, names, _ in groups if g.kind in ("bus", "bundle")}
    tables = {}
    for g, names, inherited in groups:
        d = (g.attrs.get("direction") or inherited.get("direction") or "").upper()
        if d == "INTERNAL":
            continue
        pname = names[0] if len(names) == 1 else g.name
        for n in names:
            pins[n] = d or None
            if "function" in g.attrs or "state_function" in g.attrs:
                functions[n] = g.attrs.get("function") or g.attrs["state_function"]
            if "three_state" in g.attrs:
                tristate[n] = g.attrs["three_state"]
        for a in ("related_power_pin", "related_ground_pin"):
            if a in g.attrs and pg and g.attrs[a] not in pg:
                add("views.related_pg", "error", f"pin {pname} {a} {g.attrs[a]} is not a pg_pin of the cell", pname)
        if d in ("INPUT", "INOUT"):
            check_capacitance(g, pname, add)
        rel = set()
        for t in g.find("timing"):
            rp = t.attrs.get("related_pin") or t.attrs.get("related_bus_pins") or ""
            for r in rp.split():
                rel.update(bits.get(r, [r]))
            key = "/".join([pname, rp, t.attrs.get("timing_type", "combinational"),
                            t.attrs.get("timing_sense", ""), t.attrs.get("when", "")])
            for tg in t.groups:
                if "values" in tg.attrs:
                    tab = check_table(tg, templates, f"pin {pname} related {rp or '(none)'} "
                                                     f"{t.attrs.get('timing_type', 'combinational')} {tg.kind}",
                                      tg.kind in DELAYS + TRANSITIONS, add, pname)
                    if tab and tg.kind in DELAYS + TRANSITIONS:
                        k = f"{key}/{tg.kind}"
                        while k in tables:
                            k += "+"
                        tables[k] = tab
        for n in names:
            related.setdefault(n, set()).update(rel)
        for ip in g.find("internal_power"):
            for tg in ip.groups:
                if "values" in tg.attrs:
                    check_table(tg, templates, f"pin {pname} internal_power {tg.kind}", False, add, pname)
    seq = [{"kind": g.kind, "names": _names(g), **{a: g.attrs[a] for a in SEQ_ATTRS + ("table",) if a in g.attrs}}
           for g in c.groups if g.kind in ("ff", "latch", "statetable", "ff_bank", "latch_bank")]
    leak = {"cell": _float(c.attrs.get("cell_leakage_power")), "states": {}}
    for g in c.find("leakage_power"):
        v = _float(g.attrs.get("value"))
        if v is not None:
            leak["states"][g.attrs.get("when", "")] = v
    summ = {"pins": pins, "pg": pg, "functions": functions, "tristate": tristate, "seq": seq,
            "related": related, "tables": tables, "leak": leak, "line": getattr(c, "line", 0),
            "pinset": PinSet(pins=dict(pins), power=set(pg), where=f"{label}:{getattr(c, 'line', '')}")}
    check_arcs(summ, add)
    return summ


def _float(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def check_capacitance(g, pname, add):
    if "capacitance" not in g.attrs:
        add("views.capacitance", "error", f"input pin {pname} has no capacitance", pname)
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if a in g.attrs:
            v = _float(g.attrs[a])
            if v is None or v <= 0:
                add("views.capacitance", "error", f"input pin {pname} {a} {g.attrs[a]} is not positive", pname)


def check_table(tg, templates, what, timing, add, net) -> dict | None:
    """Index order, sizes against the template, and for delay/transition tables sign and load order.
    Returns {"idx": [index_1, index_2...], "values": rows, "load_axis": k or None} of a sound table."""
    tname = tg.name
    tmpl = templates.get(tname)
    if tmpl is None and tname != "scalar":
        add("views.template_missing", "error", f"{what}: template {tname!r} is not defined in the library", net)
        return None
    try:
        rows = _rows(tg.attrs["values"])
        idx = []
        for k in (1, 2, 3):
            a = tg.attrs.get(f"index_{k}")
            if a is not None:
                idx.append(_rows(a)[0])
            elif tmpl and tmpl["sizes"][k - 1] is not None:
                idx.append(None)              # the template's values, sizes from the template
    except ValueError as e:
        add("views.table_size", "error", f"{what}: a value that is not a number ({e})", net)
        return None
    ok = True
    for k, ix in enumerate(idx):
        if ix is not None and any(b <= a for a, b in zip(ix, ix[1:])):
            add("views.index_order", "error", f"{what}: index_{k + 1} ({', '.join(f'{x:g}' for x in ix)}) "
                                              f"is not strictly ascending", net)
            ok = False
        if tmpl and ix is not None and tmpl["sizes"][k] is not None and len(ix) != tmpl["sizes"][k]:
            add("views.table_size", "error", f"{what}: index_{k + 1} has {len(ix)} values, template {tname} "
                                             f"{tmpl['sizes'][k]}", net)
            ok = False
    sizes = [len(ix) if ix is not None else tmpl["sizes"][k] for k, ix in enumerate(idx)]
    if tname == "scalar" or not sizes:
        want = (1, 1)
    elif len(sizes) == 1:
        want = (1, sizes[0])
    else:
        want = (sizes[0] * (sizes[2] if len(sizes) > 2 else 1), sizes[1])
    got = (len(rows), len(rows[0]) if rows else 0)
    if len(sizes) == 1 and len(rows) == sizes[0] and all(len(r) == 1 for r in rows):
        rows = [[r[0] for r in rows]]                    # one value per string: the same 1-D table
        got = want
    if got != want or any(len(r) != got[1] for r in rows):
        add("views.table_size", "error", f"{what}: values are {len(rows)} x "
                                         f"{'/'.join(str(n) for n in sorted({len(r) for r in rows}))}, "
                                         f"the index sizes give {want[0]} x {want[1]}", net)
        return None
    if not timing or not ok:
        return None
    return check_timing_values(tg, rows, idx, tmpl, what, add, net)


def check_timing_values(tg, rows, idx, tmpl, what, add, net) -> dict:
    flat = [x for r in rows for x in r]
    disable = "three_state_disable" in what      # the output goes high-impedance: 0 means no transition
    if tg.kind in TRANSITIONS and (min(flat) < 0 if disable else min(flat) <= 0):
        add("views.transition_nonpositive", "error",
            f"{what}: {sum(x < 0 if disable else x <= 0 for x in flat)} value(s) {'< 0' if disable else '<= 0'} "
            f"(lowest {min(flat):g})", net)
    if tg.kind in DELAYS and min(flat) <= 0:
        add("views.delay_nonpositive", "warning", f"{what}: {sum(x <= 0 for x in flat)} value(s) <= 0 "
                                                  f"(lowest {min(flat):g})", net)
    variables_ = tmpl["vars"] if tmpl else []
    axis = next((k for k, v in enumerate(variables_) if v == "total_output_net_capacitance"), None)
    if axis is not None and len(idx) == 2:
        lines = rows if axis == 1 else [list(c) for c in zip(*rows)]
        dips = [(b - a, i, j) for i, ln in enumerate(lines) for j, (a, b) in enumerate(zip(ln, ln[1:])) if b < a]
        if dips:
            d, i, j = min(dips)
            add("views.load_monotonic", "error",
                f"{what}: {len(dips)} step(s) decrease with load (worst {d:g} between load points {j + 1} and "
                f"{j + 2} at the other index's point {i + 1})", net)
    slew = next((k for k, v in enumerate(variables_) if v in ("input_net_transition", "input_transition_time")), None)
    return {"idx": idx, "values": rows, "load_axis": axis, "slew_axis": slew}


def seq_vars(seq: list) -> dict:
    """{state variable: the pins it stands for in timing}: clock/enable, latch data, clear, preset."""
    out = {}
    for s in seq:
        if s["kind"] == "statetable":
            names = s["names"]
            for n in (names[1].split() if len(names) > 1 else []):
                out[n] = set(names[0].split())
            continue
        reads = set()
        for a in ("clocked_on", "clocked_on_also", "clear", "preset", "enable") + \
                (("data_in",) if s["kind"] == "latch" else ()):
            if a in s:
                try:
                    reads |= variables(parse_function(s[a]))
                except FunctionSyntax:
                    pass
        for n in s["names"]:
            out[n] = reads
    return out


def check_arcs(summ: dict, add):
    pins, seq = summ["pins"], summ["seq"]
    if any(s["kind"] not in ("ff", "latch") for s in seq):
        return                                   # statetable: internal nodes, not compared
    state = seq_vars(seq)
    for s in seq:
        for a in SEQ_ATTRS[:7]:
            if a in s:
                _parsed(s[a], f"{s['kind']} {a}", pins, state, add, None)
    for out, fn in list(summ["functions"].items()) + [(o, e) for o, e in summ["tristate"].items()]:
        tree = _parsed(fn, f"pin {out} function", pins, state, add, out)
        if tree is None or pins.get(out) not in ("OUTPUT", "INOUT"):
            continue
        need = set()
        for v in variables(tree):
            need |= state.get(v, {v})
        need = {n for n in need if pins.get(n) in ("INPUT", "INOUT")}
        missing = sorted(need - summ["related"].get(out, set()))
        if missing:
            add("views.arc_missing", "error", f"output {out} ({fn}) has no timing arc from {', '.join(missing)}", out)


def _parsed(fn, what, pins, state, add, net):
    try:
        tree = parse_function(fn)
    except FunctionSyntax as e:
        add("views.function_syntax", "error", f"{what} {fn!r}: {e}", net)
        return None
    unknown = sorted(v for v in variables(tree) if v not in pins and v not in state)
    if unknown:
        add("views.function_pin", "error", f"{what} {fn!r} reads {', '.join(unknown)}, not a pin of the cell", net)
        return None
    return tree


# ------------------------------------------------------------------ functions across corners
def check_function_corners(rep, libs, chosen):
    if len(libs) < 2:
        return
    ref = libs[0]
    for lib in libs[1:]:
        for cell in sorted(chosen & set(ref["cells"]) & set(lib["cells"])):
            a, b = ref["cells"][cell], lib["cells"][cell]
            for what, x, y in (("function", a["functions"], b["functions"]),
                               ("three_state", a["tristate"], b["tristate"])):
                for pin in sorted(set(x) | set(y)):
                    if not same_function(x.get(pin), y.get(pin)):
                        rep.add(cell, "views.function_corner", "error",
                                f"pin {pin} {what}: {x.get(pin)!r} in {ref['label']}, {y.get(pin)!r} in "
                                f"{lib['label']}", net=pin)
            sa = [{k: v for k, v in s.items()} for s in a["seq"]]
            sb = [{k: v for k, v in s.items()} for s in b["seq"]]
            if len(sa) != len(sb) or any(s1.keys() != s2.keys() or any(
                    not same_function(s1[k], s2[k]) if k not in ("kind", "names") else s1[k] != s2[k]
                    for k in s1) for s1, s2 in zip(sa, sb)):
                rep.add(cell, "views.function_corner", "error",
                        f"state groups differ: {sa} in {ref['label']}, {sb} in {lib['label']}")


def same_function(f, g) -> bool:
    if f is None or g is None:
        return f is g
    if re.sub(r"\s", "", f) == re.sub(r"\s", "", g):
        return True
    if f in "LHNTX" or g in "LHNTX":
        return False
    try:
        a, b = parse_function(f), parse_function(g)
    except FunctionSyntax:
        return False
    vs = sorted(variables(a) | variables(b))
    if len(vs) > 16:
        return False
    for k in range(2 ** len(vs)):
        env = {v: (k >> i) & 1 for i, v in enumerate(vs)}
        if evaluate(a, env) != evaluate(b, env):
            return False
    return True


# ------------------------------------------------------------------ corners
PROCESS_RANK = {"ss": 0, "tt": 1, "ff": 2}


def check_corners(rep: Report, libs: list, chosen: set):
    COMPARED.update({k: 0 for k in COMPARED})
    if len(libs) < 2:
        return
    for lib in libs:
        if lib["corner"] is None:
            rep.add("(library)", "views.corner_unknown", "warning",
                    f"{lib['label']}: no corner name <proc>_<temp>C_<v>v<mv> in the file or library name: "
                    f"not ordered against the other corners")
    known = [lib for lib in libs if lib["corner"]]
    for i, a in enumerate(known):
        for b in known[i + 1:]:
            ra, rb = PROCESS_RANK.get(a["corner"]["process"]), PROCESS_RANK.get(b["corner"]["process"])
            if ra is not None and rb is not None and ra != rb:
                slow, fast = (a, b) if ra < rb else (b, a)
                compare_speed(rep, slow, fast, chosen)
            ca, cb = a["corner"], b["corner"]
            if ca["process"] == cb["process"] and ca["volt_v"] == cb["volt_v"] and ca["temp_c"] != cb["temp_c"]:
                hot, cold = (a, b) if ca["temp_c"] > cb["temp_c"] else (b, a)
                compare_leakage(rep, hot, cold, chosen)


COMPARED = {"delay tables": 0, "leakage values": 0}


TRANSITION_OF = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


def compare_speed(rep, slow, fast, chosen):
    """Every delay table of the slow corner no lower than the fast corner's at the same point
    (the fast table read at the slow table's index points inside its own range).

    Points where the input ramp is slower than the output edge (input slew above the slow corner's output
    transition there) are not ordered: a 50 %-50 % delay then measures where the ramp crosses the cell's
    switching threshold, whose ratio to VDD moves with the corner's voltage and thresholds, not the cell's
    speed (the kit's own hd/hdll tables invert there too). Those inversions are counted as
    ``views.corner_order_input_ramp`` (info); everywhere else an inversion is ``views.corner_order``."""
    for cell in sorted(chosen & set(slow["cells"]) & set(fast["cells"])):
        ts, tf = slow["cells"][cell]["tables"], fast["cells"][cell]["tables"]
        for key in sorted(k for k in set(ts) & set(tf) if k.split("/")[-1].rstrip("+") in DELAYS):
            COMPARED["delay tables"] += 1
            tkey = key.rsplit("/", 1)[0] + "/" + TRANSITION_OF[key.split("/")[-1].rstrip("+")]
            worst, ramp = faster_points(ts[key], tf[key], ts.get(tkey))
            pin, rel, ttype = key.split("/")[:3]
            arc = (f"{key.split('/')[-1]} {rel}->{pin} ({ttype}): {slow['corner']['name']} ({slow['label']}) is "
                   f"faster than {fast['corner']['name']} ({fast['label']})")
            if worst:
                n, (d, pt, vs, vf) = worst
                rep.add(cell, "views.corner_order", "error",
                        f"{arc} at {n} point(s); worst at (index {pt}): {vs:g} < {vf:g}", net=pin)
            if ramp:
                n, (d, pt, vs, vf) = ramp
                rep.add(cell, "views.corner_order_input_ramp", "info",
                        f"{arc} at {n} point(s) where the input slew exceeds the output transition (not ordered "
                        f"there); worst at (index {pt}): {vs:g} < {vf:g}", net=pin)


def _ramp_dominated(trans: dict | None, i: int, j: int, x: float, y: float) -> bool:
    """The input slew at point (i, j) exceeds the output transition there (``trans``: the slow corner's
    transition table of the same arc, same grid)."""
    if trans is None or trans.get("slew_axis") is None or len(trans["values"]) <= i or \
            len(trans["values"][i]) <= j:
        return False
    slew = (x, y)[trans["slew_axis"]]
    return slew > trans["values"][i][j]


def faster_points(s: dict, f: dict, trans: dict | None = None):
    """((count, worst) of the points where the slow table is below the fast one, (count, worst) of those
    among them where the input ramp dominates); each None when there is none."""
    if len(s["idx"]) != len(f["idx"]) or len(s["idx"]) > 2 or any(ix is None for ix in s["idx"] + f["idx"]):
        return None, None
    if trans is not None and trans["idx"] != s["idx"]:
        trans = None
    bad, ramp = [], []
    if len(s["idx"]) == 2:
        for i, x in enumerate(s["idx"][0]):
            for j, y in enumerate(s["idx"][1]):
                if not (f["idx"][0][0] <= x <= f["idx"][0][-1] and f["idx"][1][0] <= y <= f["idx"][1][-1]):
                    continue
                vf = liberty.lookup({"index_1": f["idx"][0], "index_2": f["idx"][1], "values": f["values"]}, x, y)
                vs = s["values"][i][j]
                if vs < vf:
                    (ramp if _ramp_dominated(trans, i, j, x, y) else bad).append((vs - vf, f"{x:g}, {y:g}", vs, vf))
    elif len(s["idx"]) == 1:
        for i, x in enumerate(s["idx"][0]):
            if f["idx"][0][0] <= x <= f["idx"][0][-1] and len(f["idx"][0]) > 1:
                vf = liberty.lookup({"index_1": f["idx"][0], "values": f["values"][0]}, x)
                vs = s["values"][0][i]
                if vs < vf:
                    bad.append((vs - vf, f"{x:g}", vs, vf))
    return ((len(bad), min(bad)) if bad else None), ((len(ramp), min(ramp)) if ramp else None)


def compare_leakage(rep, hot, cold, chosen):
    for cell in sorted(chosen & set(hot["cells"]) & set(cold["cells"])):
        lh, lc = hot["cells"][cell]["leak"], cold["cells"][cell]["leak"]
        pairs = [("cell_leakage_power", lh["cell"], lc["cell"])] + \
                [(f"leakage_power when {w or '(always)'}", lh["states"][w], lc["states"][w])
                 for w in sorted(set(lh["states"]) & set(lc["states"]))]
        pairs = [(what, h, c) for what, h, c in pairs if h is not None and c is not None and not (h == c == 0)]
        COMPARED["leakage values"] += len(pairs)
        bad = [(what, h, c) for what, h, c in pairs if not h > c]
        if bad:
            what, h, c = bad[0]
            rep.add(cell, "views.leakage_temperature", "error",
                    f"{len(bad)} leakage value(s) at {hot['corner']['name']} ({hot['label']}) not above "
                    f"{cold['corner']['name']} ({cold['label']}); first: {what} {h:g} <= {c:g}")


# ------------------------------------------------------------------ function by simulation
@dataclass
class SimCell:
    name: str
    module: str
    inputs: list
    outputs: list
    power: dict               # module power port -> 0/1
    steps: list               # [(input bits tuple, expected str per output: 0/1/x/z)]
    kind: str                 # combinational | sequential


def simulate(rep: Report, vfiles: list, lib: dict, chosen: set, defines: list, jobs: int):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ToolError(f"{tool} not found on PATH (needed to compare Liberty functions with the Verilog)")
    with tempfile.TemporaryDirectory(prefix="views-check-") as tmp:
        tmp = Path(tmp)
        modules = compiled_ports(vfiles, defines, tmp)
        sims = []
        for cell in sorted(chosen & set(lib["cells"])):
            c = lib["cells"][cell]
            if not c["functions"] and not c["tristate"]:
                outs = [p for p, d in c["pins"].items() if d in ("OUTPUT", "INOUT")]
                if outs:
                    rep.add(cell, "views.function_not_compared", "info",
                            f"function not compared: output(s) {', '.join(outs)} have no Liberty function")
                continue
            why, sc = plan_cell(cell, c, modules.get(cell))
            if sc is None:
                if why:
                    rep.add(cell, "views.function_not_compared", "info", f"function not compared: {why}")
                continue
            sims.append(sc)
        groups = [sims[k::jobs] for k in range(jobs) if sims[k::jobs]]
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(groups))) as pool:
            results = list(pool.map(lambda a: run_group(a[1], vfiles, defines, tmp / f"g{a[0]}"),
                                    enumerate(groups)))
    for group, res in zip(groups, results):
        for sc in group:
            report_sim(rep, sc, res.get(sc.name), lib["label"])
    rep.notes.append(f"Functions: {sum(getattr(s, 'compared', 0) for s in sims)} output samples compared; "
                     f"{len(sims)} cells simulated against the Verilog ("
                     f"{sum(s.kind == 'combinational' for s in sims)} combinational, every vector after the "
                     f"all-zero vector; {sum(s.kind == 'sequential' for s in sims)} sequential, a seeded one-flip "
                     f"walk against the Liberty ff/latch state machine), Liberty functions of {lib['label']}")


def compiled_ports(vfiles, defines, tmp: Path) -> dict:
    """{module: (ports in order {name: direction}, supplies)} of the definitions the simulator compiles
    (the files preprocessed with the defines: one `ifdef branch per module)."""
    pre = tmp / "pre.v"
    cmd = ["iverilog", "-E", "-o", str(pre)] + [f"-D{d}" for d in defines] + [str(f) for f in vfiles]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    if r.returncode:
        raise BadInput(f"{show_path(vfiles[0])}: the Verilog preprocessor failed: {(r.stderr or r.stdout).strip()[:300]}")
    v = read_verilog(pre)
    return {n: defs[-1] for n, defs in v.cells.items()}


def plan_cell(cell: str, c: dict, mod) -> tuple:
    """(reason not compared, None) or (None, SimCell)."""
    if mod is None:
        return "", None                               # the cell list finding says it
    if any(s["kind"] not in ("ff", "latch", "statetable") for s in c["seq"]) or \
            any("clocked_on_also" in s for s in c["seq"]):
        return f"state described by {', '.join(s['kind'] for s in c['seq'])} (not modelled here)", None
    pins = c["pins"]
    inputs = [p for p, d in pins.items() if d == "INPUT"]
    inouts = [p for p, d in pins.items() if d == "INOUT"]
    if inouts:
        return f"inout pin(s) {', '.join(inouts)}", None
    if any("[" in p for p in pins):
        return "bus pins (not simulated here)", None
    outputs = [p for p in pins if pins[p] == "OUTPUT" and (p in c["functions"] or p in c["tristate"])]
    if not outputs:
        return "no output pin with a function", None
    if len(inputs) > MAX_INPUTS:
        return f"{len(inputs)} inputs (exhaustive simulation up to {MAX_INPUTS})", None
    pw = {n: PG_LEVEL.get(t or "", STANDARD_POWER.get(n, 1)) for n, t in c["pg"].items()}
    power = {}
    for port in mod.pins:
        if port in inputs or port in outputs or port in pins:
            continue
        if port in pw or port in STANDARD_POWER:
            power[port] = pw.get(port, STANDARD_POWER.get(port))
        else:
            return f"Verilog port {port} is not a Liberty pin", None
    missing = [p for p in inputs + outputs if p not in mod.pins]
    if missing:
        return f"Liberty pin(s) {', '.join(missing)} are not ports of the compiled Verilog module", None
    trees = {}
    try:
        for o in outputs:
            trees[o] = (parse_function(c["functions"][o]) if o in c["functions"] else None,
                        parse_function(c["tristate"][o]) if o in c["tristate"] else None)
        seq = [dict(s, **{a: parse_function(s[a]) for a in SEQ_ATTRS[:7] if a in s}) for s in c["seq"]]
        for s in seq:
            if s["kind"] == "statetable":
                s["ins"], s["nodes"], s["rows"] = parse_statetable(s)
    except FunctionSyntax:
        return "", None                               # views.function_syntax says it
    except ValueError as e:
        return f"statetable not read ({e})", None
    if c["seq"]:
        steps = walk(cell, inputs, outputs, trees, seq)
        kind = "sequential"
    else:
        steps = []
        zero = tuple(0 for _ in inputs)
        for k in range(2 ** len(inputs)):
            vec = tuple((k >> (len(inputs) - 1 - i)) & 1 for i in range(len(inputs)))
            for v in (zero, vec):
                steps.append((v, expect(outputs, trees, dict(zip(inputs, v)))))
        kind = "combinational"
    return None, SimCell(cell, cell, inputs, outputs, power, steps, kind)


def expect(outputs, trees, env) -> str:
    out = ""
    for o in outputs:
        fn, ts = trees[o]
        t = evaluate(ts, env) if ts is not None else 0
        if t == 1:
            out += "z"
        elif t is None or fn is None:
            out += "x"
        else:
            v = evaluate(fn, env)
            out += "x" if v is None else str(v)
    return out


CPV = {"L": 0, "H": 1}


def walk(cell, inputs, outputs, trees, seq) -> list:
    """Seeded walk flipping one input per step from all-zero; the expected outputs from the Liberty ff/latch
    semantics (rising edge of clocked_on loads next_state; latch transparent while enable; clear/preset
    asynchronous, both active -> clear_preset_var1/var2), unknown state -> 'x' (not compared)."""
    rnd = random.Random(int(hashlib.sha256(cell.encode()).hexdigest()[:12], 16))
    n_steps = min(4096, max(256, 64 * 2 ** len(inputs)))
    cur = {p: 0 for p in inputs}
    state = {}
    for s in seq:
        for nm in (s["nodes"] if s["kind"] == "statetable" else s["names"]):
            state[nm] = None
    steps = []
    for step in range(n_steps):
        prev = dict(cur)
        if step and inputs:
            p = rnd.choice(inputs)
            cur[p] = 1 - cur[p]
        for s in seq:
            if s["kind"] == "statetable":
                statetable_step(s, prev, cur, state, step)
                continue
            q, qn = (s["names"] + [None, None])[:2]
            envp, envc = {**prev, **state}, {**cur, **state}
            new = state.get(q)
            if s["kind"] == "ff" and "clocked_on" in s:
                a, b = evaluate(s["clocked_on"], envp), evaluate(s["clocked_on"], envc)
                if step and a == 0 and b == 1:
                    new = evaluate(s["next_state"], envp) if "next_state" in s else None
                elif step and (a is None or b is None) and a != b:
                    new = None
            elif s["kind"] == "latch" and "enable" in s:
                en = evaluate(s["enable"], envc)
                if en == 1:
                    new = evaluate(s["data_in"], envc) if "data_in" in s else None
                elif en is None:
                    new = None
            newn = None if new is None else 1 - new
            clr = evaluate(s["clear"], envc) if "clear" in s else 0
            pre = evaluate(s["preset"], envc) if "preset" in s else 0
            if clr == 1 and pre == 1:
                new = CPV.get(s.get("clear_preset_var1", "X"), new if s.get("clear_preset_var1") == "N" else None)
                newn = CPV.get(s.get("clear_preset_var2", "X"), newn if s.get("clear_preset_var2") == "N" else None)
            elif clr == 1:
                new, newn = 0, 1
            elif pre == 1:
                new, newn = 1, 0
            elif clr is None or pre is None:
                new = newn = None
            state[q] = new
            if qn:
                state[qn] = newn
        steps.append((tuple(cur[p] for p in inputs), expect(outputs, trees, {**cur, **state})))
    return steps


def parse_statetable(s: dict) -> tuple:
    """(input names, internal node names, rows [(input values, current values, next values)]) of a
    Liberty statetable ``statetable ("A B", "Q") { table : "L H : - : H, ..."; }``."""
    ins, nodes = s["names"][0].split(), (s["names"][1].split() if len(s["names"]) > 1 else [])
    rows = []
    for row in s.get("table", "").split(","):
        parts = [p.split() for p in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(ins) or len(parts[1]) != len(nodes) or len(parts[2]) != len(nodes):
            raise ValueError(f"row {row.strip()!r} does not match ({' '.join(ins)}) ({' '.join(nodes)})")
        rows.append(tuple(parts))
    if not ins or not nodes or not rows:
        raise ValueError("no inputs, nodes or rows")
    return ins, nodes, rows


def _st_match(sym: str, prev, cur) -> bool:
    return any({"L": cur == 0, "H": cur == 1, "-": True, "R": prev == 0 and cur == 1,
                "F": prev == 1 and cur == 0}.get(alt, False) for alt in sym.split("/"))


def statetable_step(s: dict, prev: dict, cur: dict, state: dict, step: int):
    """Next internal node values: the first row matching the inputs (edges R/F against the previous step)
    and the current node values; repeated until the nodes settle (a transparent latch). No match or an
    unknown node value -> unknown."""
    for _ in range(4):
        old = {n: state[n] for n in s["nodes"]}
        hit = None
        for ins_v, cur_v, nxt_v in s["rows"]:
            if not all(_st_match(v, prev[i] if step else cur[i], cur[i]) for v, i in zip(ins_v, s["ins"])):
                continue
            if all(v == "-" or (state[n] is not None and _st_match(v, state[n], state[n]))
                   for v, n in zip(cur_v, s["nodes"])):
                hit = nxt_v
                break
            if any(state[n] is None and v != "-" for v, n in zip(cur_v, s["nodes"])):
                break                                   # the row depends on an unknown node
        for n, v in zip(s["nodes"], hit or ["X"] * len(s["nodes"])):
            state[n] = {"L": 0, "H": 1, "N": state[n], "-": state[n]}.get(v)
        if {n: state[n] for n in s["nodes"]} == old:
            return


def testbench(sims: list, d: Path) -> str:
    lines = ["`timescale 1ns/1ps", "`default_nettype wire", "module views_tb;"]
    for k, sc in enumerate(sims):
        ni, no = len(sc.inputs) + 1, len(sc.outputs)
        mem = d / f"c{k}.mem"
        mem.write_text("\n".join("0" + "".join(map(str, v)) + e for v, e in sc.steps) + "\n")
        conns = [f".{p}(i{k}[{ni - 2 - j}])" for j, p in enumerate(sc.inputs)]
        conns += [f".{p}(o{k}[{no - 1 - j}])" for j, p in enumerate(sc.outputs)]
        conns += [f".{p}(1'b{lv})" for p, lv in sc.power.items()]
        lines += [f"  reg [{ni - 1}:0] i{k}; wire [{no - 1}:0] o{k};",
                  f"  reg [{ni + no - 1}:0] m{k} [0:{len(sc.steps) - 1}];",
                  f"  integer s{k}, j{k}, bad{k}, xs{k}, n{k};",
                  f"  \\{sc.module} dut{k} ({', '.join(conns)});",
                  "  initial begin",
                  f'    $readmemb("{mem}", m{k}); bad{k} = 0; xs{k} = 0; n{k} = 0;',
                  f"    for (s{k} = 0; s{k} < {len(sc.steps)}; s{k} = s{k} + 1) begin",
                  f"      i{k} = m{k}[s{k}][{ni + no - 1}:{no}];",
                  f"      #{STEP_NS};",
                  f"      for (j{k} = 0; j{k} < {no}; j{k} = j{k} + 1) begin",
                  f"        if (m{k}[s{k}][j{k}] !== 1'bx) n{k} = n{k} + 1;",
                  f"        if (m{k}[s{k}][j{k}] !== 1'bx && o{k}[j{k}] !== m{k}[s{k}][j{k}]) begin",
                  f"          if (o{k}[j{k}] === 1'bx) xs{k} = xs{k} + 1; else bad{k} = bad{k} + 1;",
                  f'          if (bad{k} + xs{k} <= 3) $display("MIS {k} %0d %0d %b", s{k}, {no - 1} - j{k}, '
                  f"o{k}[j{k}]);",
                  "        end",
                  "      end",
                  "    end",
                  f'    $display("END {k} %0d %0d %0d", bad{k}, xs{k}, n{k});',
                  "  end"]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def run_group(sims: list, vfiles, defines, d: Path) -> dict:
    """{cell: {"bad": n, "x": n, "first": [(step, output index, got)]}} of one testbench."""
    d.mkdir(parents=True, exist_ok=True)
    tb = d / "tb.v"
    tb.write_text(testbench(sims, d))
    exe = d / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(exe), "-s", "views_tb"] + [f"-D{x}" for x in defines] + \
        [str(f) for f in vfiles] + [str(tb)]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    if r.returncode:
        msg = (r.stderr or r.stdout).strip().splitlines()
        user = [ln for ln in msg if str(tb) not in ln]
        if user and any(str(f) in user[0] for f in vfiles):
            raise BadInput(f"Verilog does not compile: {user[0][:300]}")
        raise ToolError(f"iverilog failed on the views-check testbench: {' | '.join(msg[:3])[:400]}")
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=1200, cwd=d)
    if r.returncode:
        raise ToolError(f"vvp failed: {(r.stderr or r.stdout).strip()[:400]}")
    out = {}
    for line in r.stdout.splitlines():
        f = line.split()
        if f and f[0] == "MIS":
            out.setdefault(sims[int(f[1])].name, {"first": []})["first"].append((int(f[2]), int(f[3]), f[4]))
        elif f and f[0] == "END":
            out.setdefault(sims[int(f[1])].name, {"first": []}).update(bad=int(f[2]), x=int(f[3]), n=int(f[4]))
    return out


def report_sim(rep: Report, sc: SimCell, res: dict | None, label: str):
    if res is None or "bad" not in res:
        raise ToolError(f"vvp printed no result for {sc.name}")
    sc.compared = res["n"]
    if not res["n"]:
        rep.add(sc.name, "views.function_not_compared", "info",
                f"function not compared: the Liberty state never became known in the {len(sc.steps)}-step walk")
    if not res["bad"] and not res["x"]:
        return
    descr = []
    for step, j, got in res["first"]:
        vec, exp = sc.steps[step]
        ins = " ".join(f"{p}={b}" for p, b in zip(sc.inputs, vec)) or "(no inputs)"
        where = "" if sc.kind == "combinational" else f" at step {step} of the walk"
        descr.append(f"{ins}{where}: {sc.outputs[j]} is {got}, Liberty gives {exp[j]}")
    net = sc.outputs[res["first"][0][1]] if res["first"] else None
    if res["bad"]:
        rep.add(sc.name, "views.function", "error",
                f"Verilog model and {label} function disagree at {res['bad']} output sample(s)"
                + (f" (and X at {res['x']})" if res["x"] else "") + "; e.g. " + "; ".join(descr), net=net)
    else:
        rep.add(sc.name, "views.function_x", "warning",
                f"the Verilog model leaves an output X at {res['x']} sample(s) where {label} gives a level; "
                f"e.g. " + "; ".join(descr), net=net)


# ------------------------------------------------------------------ report
def summarize(rep: Report, views, libs, cells, times, t0):
    rep.tables.append(("Views", ["kind", "files", "cells"], [[v.kind, v.label, len(v.cells)] for v in views]))
    by_rule = {}
    for f in rep.findings:
        k = (f.rule, f.severity)
        by_rule[k] = by_rule.get(k, 0) + 1
    rep.tables.append(("Findings per rule", ["rule", "severity", "count"],
                       [[r, s, n] for (r, s), n in sorted(by_rule.items())] or [["(none)", "", 0]]))
    cells_with = {}
    for f in rep.findings:
        if f.severity == "error":
            cells_with.setdefault(f.cell, set()).add(f.rule)
    rep.tables.append(("Cells with errors", ["cell", "rules"],
                       [[c, ", ".join(sorted(r))] for c, r in sorted(cells_with.items())] or [["(none)", ""]]))
    corners = [f"{lib['label']}: {lib['corner']['name'] if lib['corner'] else 'corner unknown'}" for lib in libs]
    if corners:
        rep.notes.append("Liberty corners: " + "; ".join(corners) + ". Delay order compared between different "
                         "processes (ss > tt > ff) on cell_rise/cell_fall tables; leakage between temperatures at "
                         "the same process and voltage; transition, setup/hold and power tables are not ordered. "
                         f"Compared: {COMPARED['delay tables']} delay table pairs, {COMPARED['leakage values']} "
                         f"leakage value pairs.")
    rep.notes.append("Pins are compared against the first of LEF, Liberty, Verilog, SPICE, CDL given; power pins of "
                     "Verilog and SPICE are the ports that are power pins in the LEF or Liberty, the usual rail "
                     "names, and Verilog supply0/supply1 nets.")
    rep.notes.append("Times: " + ", ".join(f"{k} {v:.1f} s" for k, v in times.items())
                     + f"; total {time.monotonic() - t0:.1f} s on up to {os.cpu_count()} cores")
