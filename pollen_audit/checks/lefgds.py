"""LEF against GDS: pins on labelled shapes of their net, OBS covers other metal, SIZE/ORIGIN match.

Works on any SKY130 library (GDS + LEF). Per cell:

* every LEF pin RECT/POLYGON on a routing layer (li1, met1..met5, nwell) lies inside the GDS
  shapes of that layer (drawing xx/20 plus pin xx/16), and every shape it touches belongs to a
  net (connectivity extracted from the layout through licon/mcon/via cuts) that carries a label
  with the pin's name (label purposes xx/5 and xx/16);
* every GDS metal shape (li1, met1..met5) is covered by a pin port or an OBS rectangle;
* LEF SIZE/ORIGIN equal the GDS PR boundary (235/4) or, without one, the areaid.standardc box (81/4);
* CLASS, SITE and SYMMETRY are present, every pin has DIRECTION and USE, and power pins are
  USE POWER / GROUND;
* the pin sets agree both ways: every net labelled in the GDS cell itself (top-level texts on
  li1/met1..met5 xx/5, xx/16, on nwell 64/5, 64/16 and on the pwell label layers 64/59, 122/5,
  122/16, where SKY130 libraries put VPB and VNB) is a LEF pin (``lefgds.gds_pin_missing_in_lef``,
  which also names any LEF OBS lying over that net's metal), and every LEF pin has a GDS label of
  its name (``lefgds.lef_pin_missing_in_gds``);
* with ``--verilog`` / ``--liberty``: for every selected cell defined there, the signal pin set
  and each signal pin's DIRECTION agree with the module ports (input/output/inout) and the Liberty
  ``pin`` groups (``lefgds.pin_set_mismatch``, ``lefgds.direction_mismatch``). Power and ground
  pins (LEF USE POWER/GROUND, Liberty ``pg_pin``) may be absent there; when declared they must be
  LEF pins, and their direction is not compared (the kit's Verilog declares them ``input``, its
  LEF ``INOUT``).

The GDS helpers (``load_gds``, ``select_cells``, ``boundary``, ``Conn``, the layer tables) are in
``pollen_audit/formats/gds.py``.
"""
from __future__ import annotations

import time
from pathlib import Path

import klayout.db as db

from ..formats import lef as leflib
from ..formats import liberty
from ..formats.verilog import CellPins, View, read_verilog
from ..formats.gds import (LAYERS, METALS, PWELL_LABELS, Conn, boundary, layer_region, lef_region, load_gds,
                           select_cells, show_path, split_cells, texts)
from ..report import BadInput, Report

POWER_NAMES = {"VPWR": "POWER", "VPB": "POWER", "VDD": "POWER", "VCC": "POWER", "KAPWR": "POWER",
               "VGND": "GROUND", "VNB": "GROUND", "VSS": "GROUND"}


def _um(p: db.Point, dbu):
    return (p.x * dbu, p.y * dbu)


# ------------------------------------------------------------------ the check
def add_arguments(p):
    p.add_argument("--gds", required=True, type=Path, help="library GDS")
    p.add_argument("--lef", required=True, type=Path, help="library cell LEF")
    p.add_argument("--cells", nargs="*", default=[], help="cell names or globs (default: all LEF macros)")
    p.add_argument("--verilog", nargs="+", default=[], type=Path, metavar="FILE",
                   help="Verilog files: module ports must match the LEF pins and their DIRECTION")
    p.add_argument("--liberty", nargs="+", default=[], type=Path, metavar="FILE",
                   help="Liberty files (.lib or .lib.gz): pin groups must match the LEF pins and DIRECTION")
    p.add_argument("--report-only", action="store_true",
                   help="exit 0 whatever the findings (findings keep their severity; for a library we do not own)")
    p.add_argument("--stem", default=None, help="report file stem (default: lefgds)")


def run(args) -> Report:
    t0 = time.monotonic()
    rep = Report("lefgds", {"gds": show_path(args.gds), "lef": show_path(args.lef),
                            "cells": " ".join(split_cells(args.cells)) or "all",
                            "report_only": bool(getattr(args, "report_only", False))})
    lef = leflib.parse(args.lef)
    ly = load_gds(args.gds)
    cells = select_cells(list(lef.macros), split_cells(args.cells), "LEF")
    verilog, liberty = list(getattr(args, "verilog", []) or []), list(getattr(args, "liberty", []) or [])
    views = read_views(verilog, liberty, lef)
    rep.inputs["verilog"] = " ".join(show_path(f) for f in verilog) or "none"
    rep.inputs["liberty"] = " ".join(show_path(f) for f in liberty) or "none"
    _PWELL_SEEN.clear()
    sev_err = "error"
    sev_warn = "warning"
    rows = []
    for name in cells:
        n0 = len(rep.findings)
        conn = check_macro(rep, lef.macros[name], ly, sev_err, sev_warn)
        tied = body_ties(lef.macros[name], conn) if views and conn is not None else {}
        for v in views:
            if name in v.cells:
                check_view_pins(rep, lef.macros[name], v.cells[name], sev_err, tied)
        rep.cells += 1
        fs = rep.findings[n0:]
        if fs:
            rows.append([name, len(fs), ", ".join(sorted({f.rule for f in fs}))])
    rep.tables.append(("Cells with findings", ["cell", "findings", "rules"], rows or [["(none)", 0, ""]]))
    by_rule = {}
    for f in rep.findings:
        by_rule[f.rule] = by_rule.get(f.rule, 0) + 1
    rep.tables.append(("Findings per rule", ["rule", "count"], sorted(by_rule.items()) or [["(none)", 0]]))
    rep.notes.append(f"{len(cells)} cells checked in {time.monotonic() - t0:.1f} s")
    rep.notes.append("Pins on pwell (no drawn GDS layer in SKY130) are checked only for a label of the "
                     "same name on 64/59 or 122/5,16.")
    for v in views:
        n = len([c for c in cells if c in v.cells])
        rep.notes.append(f"{v.kind} {show_path(v.path)}: pins and directions compared on {n} of the {len(cells)} "
                         f"cells ({len(v.cells)} cells defined there)")
    return rep


def check_macro(rep: Report, m: leflib.Macro, ly: db.Layout, sev_err="error", sev_warn="warning"):
    """All LEF/GDS checks of one macro; returns the cell's extracted connectivity (None: no GDS cell)."""
    cell = ly.cell(m.name)
    if cell is None:
        rep.add(m.name, "lefgds.cell", sev_err, f"MACRO {m.name} has no GDS cell of that name")
        return None
    dbu = ly.dbu
    for what, val in (("CLASS", m.cls), ("SITE", m.site), ("SYMMETRY", m.symmetry),
                      ("SIZE", m.size), ("ORIGIN", m.origin)):
        if not val:
            rep.add(m.name, f"lefgds.{what.lower()}", sev_err, f"LEF MACRO has no {what}")
    # SIZE / ORIGIN against the GDS boundary
    box, src = boundary(ly, cell)
    if box is None:
        rep.add(m.name, "lefgds.boundary", sev_err, "GDS cell has neither a PR boundary (235/4) nor areaid.standardc (81/4)")
    elif m.size:
        ox, oy = m.origin or (0.0, 0.0)
        want = (-ox, -oy, -ox + m.size[0], -oy + m.size[1])
        got = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        if any(abs(a - b) > 1e-6 for a, b in zip(want, got)):
            rep.add(m.name, "lefgds.size_origin", sev_err,
                    f"LEF SIZE {m.size[0]:g} BY {m.size[1]:g} ORIGIN {ox:g} {oy:g} gives box "
                    f"({want[0]:g},{want[1]:g})-({want[2]:g},{want[3]:g}); GDS {src} is "
                    f"({got[0]:g},{got[1]:g})-({got[2]:g},{got[3]:g})", where=(got[0], got[1]))
    conn = Conn(ly, cell)
    check_pin_sets(rep, m, ly, cell, conn, sev_err)
    for name, ln, x, y in conn.floating_labels:
        rep.add(m.name, "lefgds.label_floating", sev_warn, f"label {name!r} is not on a {ln} shape",
                net=name, layer=ln, where=(x, y))
    pin_cover = {}
    for pin in m.pins.values():
        if not pin.direction:
            rep.add(m.name, "lefgds.pin_direction", sev_err, f"pin {pin.name} has no DIRECTION", net=pin.name)
        if not pin.use:
            rep.add(m.name, "lefgds.pin_use", sev_err, f"pin {pin.name} has no USE", net=pin.name)
        want = POWER_NAMES.get(pin.name.upper())
        if want and pin.use != want:
            rep.add(m.name, "lefgds.pin_use", sev_err, f"power pin {pin.name} is USE {pin.use}, expected {want}",
                    net=pin.name)
        if pin.use in ("POWER", "GROUND") and pin.direction not in ("INOUT", "INPUT", None):
            rep.add(m.name, "lefgds.pin_direction", sev_warn,
                    f"power pin {pin.name} is DIRECTION {pin.direction}", net=pin.name)
        if not pin.ports:
            rep.add(m.name, "lefgds.pin_port", sev_err, f"pin {pin.name} has no PORT shapes", net=pin.name)
        for shp in pin.ports:
            if shp.layer in METALS:
                pin_cover.setdefault(shp.layer, []).append(shp)
            check_pin_shape(rep, m, pin, shp, ly, cell, conn, dbu, sev_err, sev_warn)
    # OBS covers all metal that is not pin
    for lname in METALS:
        d, p, _ = LAYERS[lname]
        metal = (layer_region(ly, cell, d) + layer_region(ly, cell, p)).merged()
        if metal.is_empty():
            continue
        covered = lef_region(pin_cover.get(lname, []) + [s for s in m.obs if s.layer == lname], dbu)
        rest = metal - covered
        for poly in rest.each():
            bb = poly.bbox()
            rep.add(m.name, "lefgds.obs_missing", sev_err,
                    f"{lname} metal {bb.width() * dbu:.3f} x {bb.height() * dbu:.3f} um is covered by neither "
                    f"a pin port nor OBS", layer=lname, where=_um(bb.center(), dbu))
    return conn


_PWELL_SEEN: set = set()


def check_pin_shape(rep, m, pin, shp, ly, cell, conn, dbu, sev_err, sev_warn):
    x0, y0, x1, y1 = shp.bbox
    where = ((x0 + x1) / 2, (y0 + y1) / 2)
    if shp.layer in ("pwell",):
        key = (m.name, pin.name)
        if key in _PWELL_SEEN:
            return
        _PWELL_SEEN.add(key)
        found = any(s == pin.name for ld in PWELL_LABELS for s, _, _ in texts(ly, cell, ld))
        if not found:
            rep.add(m.name, "lefgds.pin_label", sev_warn,
                    f"pin {pin.name} on pwell: no GDS label {pin.name!r} on 64/59 or 122/5,16",
                    net=pin.name, layer="pwell", where=where)
        return
    if shp.layer not in LAYERS:
        rep.add(m.name, "lefgds.pin_layer", sev_warn, f"pin {pin.name} on LEF layer {shp.layer} not checked",
                net=pin.name, layer=shp.layer, where=where)
        return
    r = lef_region([shp], dbu)
    metal = conn.flat(shp.layer)
    outside = r - metal
    if not outside.is_empty():
        bb = outside.bbox()
        rep.add(m.name, "lefgds.pin_off_shape", sev_err,
                f"pin {pin.name} {shp.layer} rect ({x0:g},{y0:g})-({x1:g},{y1:g}) is not inside the GDS "
                f"{shp.layer} shapes ({bb.width() * dbu:.3f} x {bb.height() * dbu:.3f} um outside)",
                net=pin.name, layer=shp.layer, where=_um(bb.center(), dbu))
    nets = conn.nets_on(shp.layer, r)
    if not nets and outside.is_empty():
        rep.add(m.name, "lefgds.pin_net", sev_err, f"pin {pin.name} rect touches no extracted net",
                net=pin.name, layer=shp.layer, where=where)
    for net in nets.values():
        names = conn.names_of(net)
        if pin.name not in names:
            desc = ("an unlabelled net" if not names else "net labelled " + "/".join(sorted(names)))
            rep.add(m.name, "lefgds.pin_net", sev_err,
                    f"pin {pin.name} {shp.layer} rect ({x0:g},{y0:g})-({x1:g},{y1:g}) lies on {desc}, "
                    f"not on a shape connected to label {pin.name!r}",
                    net=pin.name, layer=shp.layer, where=where)


# ------------------------------------------------------------------ pin sets, both directions
# label layers of pin names in the cell itself: metals (xx/5, xx/16), nwell (VPB), pwell (VNB)
PIN_LABEL_LAYERS = [(ln, ld) for ln in METALS for ld in LAYERS[ln][2]] \
    + [("nwell", ld) for ld in LAYERS["nwell"][2]] + [("pwell", ld) for ld in PWELL_LABELS]


def pin_labels(ly: db.Layout, cell: db.Cell) -> dict:
    """{name: [(layer name, x_dbu, y_dbu)]} of the texts drawn in `cell` itself (not its
    subcells: a subcell's labels name its own nets) on the pin label layers."""
    out = {}
    for lname, ld in PIN_LABEL_LAYERS:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text_string, []).append((lname, s.text.x, s.text.y))
    return out


def obs_over_net(m: leflib.Macro, conn: Conn, lname, x_dbu, y_dbu) -> list:
    """[(metal, area_um2, (x_um, y_um))] of LEF OBS overlapping the metal of the net at the label."""
    if lname not in METALS:
        return []
    net = conn.net_at(lname, x_dbu, y_dbu)
    if net is None:
        return []
    dbu, out = conn.dbu, []
    for metal in METALS:
        obs = lef_region(m.obs, dbu, metal)
        if obs.is_empty():
            continue
        shapes = conn.l2n.shapes_of_net(net, conn.reg[metal], True).merged()
        hidden = shapes & obs
        if not hidden.is_empty():
            out.append((metal, hidden.area() * dbu * dbu, _um(hidden.bbox().center(), dbu)))
    return out


def check_pin_sets(rep: Report, m: leflib.Macro, ly: db.Layout, cell: db.Cell, conn: Conn, sev_err="error"):
    """Every labelled GDS pin net is a LEF pin, and every LEF pin has a GDS label of its name."""
    labels = pin_labels(ly, cell)
    dbu = ly.dbu
    for name in sorted(set(labels) - set(m.pins)):
        lname, x, y = labels[name][0]
        hidden = [h for ln, lx, ly_ in labels[name] for h in obs_over_net(m, conn, ln, lx, ly_)]
        msg = (f"GDS label {name!r} ({lname} at ({x * dbu:g}, {y * dbu:g})) names a net that is not a "
               f"pin of the LEF MACRO")
        if hidden:
            seen = {}
            for metal, a, _ in hidden:
                seen[metal] = max(seen.get(metal, 0.0), a)
            msg += "; its metal lies under LEF OBS (" + ", ".join(
                f"{metal} {a:.4f} um2" for metal, a in seen.items()) + ")"
        rep.add(m.name, "lefgds.gds_pin_missing_in_lef", sev_err, msg, net=name, layer=lname,
                where=(x * dbu, y * dbu))
    for name in m.pins:
        if name not in labels:
            rep.add(m.name, "lefgds.lef_pin_missing_in_gds", sev_err,
                    f"LEF pin {name} has no GDS label {name!r} in the cell (metal xx/5, xx/16, nwell 64/5, "
                    f"64/16 or pwell 64/59, 122/5, 122/16)", net=name)


# ------------------------------------------------------------------ Verilog / Liberty pin views
# CellPins, View and read_verilog live in pollen_audit/formats/verilog.py.



def read_liberty(path) -> View:
    """Liberty cell groups (formats.liberty: a strict whole-file scan, cells parsed on demand; .lib.gz read
    too): their pins (multi-name pins and the pins of bus/bundle groups) with direction, and pg_pin names.
    Pins of direction internal are not ports."""
    path = Path(path)
    lf = liberty.LibertyFile.open(path)
    view = View("liberty", path)
    for name in dict.fromkeys(lf.names()):
        c = lf.cell(name)
        cp = CellPins(name, f"{show_path(path)}:{c.line}")
        for pname, g in liberty.pins(c, lf.library):
            d = str(g.attrs.get("direction", "")).upper() or None
            if d != "INTERNAL":
                cp.pins[pname] = d
        cp.power = {n for g in c.find("pg_pin") for n in g.names}
        view.cells.setdefault(name, []).append(cp)
    if not view.cells:
        raise BadInput(f"{path}: no Liberty cell group found")
    return view


def read_views(verilog, liberty, lef: leflib.Lef) -> list:
    views = [read_verilog(f) for f in verilog] + [read_liberty(f) for f in liberty]
    for v in views:
        if not set(v.cells) & set(lef.macros):
            raise BadInput(f"{v.path}: none of its {len(v.cells)} {v.kind} cells is a MACRO of the LEF")
    return views


def check_view_pins(rep: Report, m: leflib.Macro, defs: list, sev_err="error", tied=None):
    """Pin set and signal DIRECTION of LEF MACRO `m` against one file's definitions of the cell (a
    Verilog module may be defined once per `ifdef branch): one finding per disagreement, naming
    every line where it occurs."""
    found = {}                      # (rule, net, message with {where}) -> [where]
    for cp in defs:
        for rule, net, msg in view_pin_diffs(m, cp, tied or {}):
            found.setdefault((rule, net, msg), []).append(cp.where)
    for (rule, net, msg), wheres in found.items():
        path = wheres[0].rsplit(":", 1)[0]
        lines = ",".join(w.rsplit(":", 1)[1] for w in wheres)
        rep.add(m.name, rule, sev_err, msg.format(where=f"{path}:{lines}"), net=net)


def view_pin_diffs(m: leflib.Macro, cp: CellPins, tied=None) -> list:
    """[(rule, pin, message with a {where} field)] between LEF MACRO `m` and one view of the cell.
    Signal pins: same set, same DIRECTION. Power/ground pins: may be missing from the view; a
    pin the view declares must be a LEF pin, except a body pin that `tied` (``body_ties``) shows
    wired to a LEF rail in the layout (the tap cells: the kit's pp Verilog and our Liberty keep
    VPB/VNB there, the LEF has only VPWR/VGND)."""
    tied = tied or {}
    power = {n for n, p in m.pins.items() if p.use in ("POWER", "GROUND")}
    signal = [n for n in m.pins if n not in power]
    declared = set(cp.pins) | cp.power
    out = []
    for n in signal:
        if n not in declared:
            out.append(("lefgds.pin_set_mismatch", n, f"LEF pin {n} is not a pin of {m.name} in {{where}}"))
        elif n in cp.power:
            out.append(("lefgds.pin_set_mismatch", n,
                        f"LEF signal pin {n} (USE {m.pins[n].use}) is a pg_pin in {{where}}"))
    for n in sorted(declared - set(m.pins) - set(tied)):
        out.append(("lefgds.pin_set_mismatch", n, f"pin {n} of {m.name} in {{where}} is not a LEF pin"))
    for n in signal:
        if n not in cp.pins or m.pins[n].direction is None:
            continue            # missing above; a LEF pin without DIRECTION is lefgds.pin_direction
        got = cp.pins[n]
        if got != m.pins[n].direction:
            out.append(("lefgds.direction_mismatch", n,
                        f"pin {n}: LEF DIRECTION {m.pins[n].direction}, {{where}} says "
                        f"{got.lower() if got else 'no direction'}"))
    return out


BODY_PINS = {"VPB": ("nwell", "POWER"), "VNB": ("pwell", "GROUND")}


def body_ties(m: leflib.Macro, conn: Conn) -> dict:
    """{body pin: LEF rail} for VPB / VNB that are not LEF pins but whose well the layout ties to
    a LEF pin of that kind: every nwell piece on a net labelled with a USE POWER pin (VPB), every
    p-tap (tap outside nwell) on a net labelled with a USE GROUND pin (VNB)."""
    out = {}
    for body, (well, use) in BODY_PINS.items():
        if body in m.pins:
            continue
        rails = {n for n, p in m.pins.items() if p.use == use}
        if well == "nwell":
            shapes = conn.flat("nwell")
            nets = conn.nets_on("nwell", shapes) if not shapes.is_empty() else {}
        else:
            shapes = conn.flat("tap") - conn.flat("nwell")
            nets = conn.nets_on("tap", shapes) if not shapes.is_empty() else {}
        if shapes.is_empty() or len(nets) < len(list(shapes.each())):
            continue            # no well / tap, or a piece with no net
        names = [conn.names_of(n) & rails for n in nets.values()]
        if names and all(names):
            out[body] = "/".join(sorted(set().union(*names)))
    return out
