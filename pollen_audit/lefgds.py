"""LEF against GDS: pins on labelled shapes of their net, OBS covers other metal, SIZE/ORIGIN match.

Works on any SKY130 library (GDS + LEF). Per cell:

* every LEF pin RECT/POLYGON on a routing layer (li1, met1..met5, nwell) lies inside the GDS
  shapes of that layer (drawing xx/20 plus pin xx/16), and every shape it touches belongs to a
  net (connectivity extracted from the layout through licon/mcon/via cuts) that carries a label
  with the pin's name (label purposes xx/5 and xx/16);
* every GDS metal shape (li1, met1..met5) is covered by a pin port or an OBS rectangle;
* LEF SIZE/ORIGIN equal the GDS PR boundary (235/4) or, without one, the areaid.standardc box (81/4);
* CLASS, SITE and SYMMETRY are present, every pin has DIRECTION and USE, and power pins are
  USE POWER / GROUND.

The GDS helpers here (``load_gds``, ``select_cells``, ``boundary``, ``LAYERS``) are shared by
the yield and abut checks.
"""
from __future__ import annotations

import fnmatch
import time
from pathlib import Path

import klayout.db as db

from . import lef as leflib
from .report import BadInput, Report, require_file

# LEF layer name -> (drawing, pin, [label purposes])
LAYERS = {
    "li1": ((67, 20), (67, 16), [(67, 5), (67, 16)]),
    "met1": ((68, 20), (68, 16), [(68, 5), (68, 16)]),
    "met2": ((69, 20), (69, 16), [(69, 5), (69, 16)]),
    "met3": ((70, 20), (70, 16), [(70, 5), (70, 16)]),
    "met4": ((71, 20), (71, 16), [(71, 5), (71, 16)]),
    "met5": ((72, 20), (72, 16), [(72, 5), (72, 16)]),
    "nwell": ((64, 20), (64, 16), [(64, 5), (64, 16)]),
}
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = {  # cut layer -> (lower conductor(s), upper conductor)
    "licon1": ((66, 44), ("diff", "tap", "poly"), "li1"),
    "mcon": ((67, 44), ("li1",), "met1"),
    "via": ((68, 44), ("met1",), "met2"),
    "via2": ((69, 44), ("met2",), "met3"),
    "via3": ((70, 44), ("met3",), "met4"),
    "via4": ((71, 44), ("met4",), "met5"),
}
BASE = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nwell": (64, 20),
        "nsdm": (93, 44), "psdm": (94, 20)}
PWELL_LABELS = [(64, 59), (122, 5), (122, 16)]
PR_BOUNDARY, AREAID_SC = (235, 4), (81, 4)
POWER_NAMES = {"VPWR": "POWER", "VPB": "POWER", "VDD": "POWER", "VCC": "POWER", "KAPWR": "POWER",
               "VGND": "GROUND", "VNB": "GROUND", "VSS": "GROUND"}


# ------------------------------------------------------------------ shared GDS helpers
def load_gds(path) -> db.Layout:
    p = require_file(path, "gds")
    ly = db.Layout()
    try:
        ly.read(str(p))
    except Exception as e:  # noqa: BLE001 - KLayout raises RuntimeError with the reason
        msg = str(e).split(" in Layout.read")[0]
        raise BadInput(f"{p}: unreadable GDS ({msg})") from None
    if ly.cells() == 0:
        raise BadInput(f"{p}: GDS has no cells")
    return ly


def select_cells(names, patterns, what="library") -> list[str]:
    """Names matching any of `patterns` (names or globs), in `names` order. No patterns: all."""
    if not patterns:
        return list(names)
    out, seen = [], set()
    for pat in patterns:
        hits = [n for n in names if fnmatch.fnmatchcase(n, pat)]
        if not hits:
            raise BadInput(f"--cells {pat!r}: no such cell in the {what}")
        for h in hits:
            if h not in seen:
                seen.add(h)
                out.append(h)
    return out


def show_path(p) -> str:
    """A path for reports: $PDK_ROOT/... or relative to the working directory, never absolute."""
    import os
    p = Path(p)
    try:
        ap = p.resolve()
    except OSError:
        return str(p)
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + str(ap.relative_to(Path(root).resolve()))
        except ValueError:
            pass
    try:
        return str(ap.relative_to(Path.cwd().resolve()))
    except ValueError:
        return p.name if p.is_absolute() else str(p)


def split_cells(values) -> list[str]:
    out = []
    for v in values or []:
        out += [s for s in v.replace(",", " ").split() if s]
    return out


def layer_region(ly: db.Layout, cell: db.Cell, ld, flat=True) -> db.Region:
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li)) if flat else db.Region(cell.shapes(li))
    return r


def texts(ly: db.Layout, cell: db.Cell, ld):
    """[(string, x_dbu, y_dbu)] of the texts on layer/datatype ld (flattened)."""
    li = ly.find_layer(*ld)
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, t.x, t.y))
        it.next()
    return out


def boundary(ly: db.Layout, cell: db.Cell):
    """(box in dbu, source) of the cell's PR boundary (235/4), else areaid.standardc (81/4)."""
    for ld, name in ((PR_BOUNDARY, "prBoundary 235/4"), (AREAID_SC, "areaid.standardc 81/4")):
        r = layer_region(ly, cell, ld)
        if not r.is_empty():
            return r.bbox(), name
    return None, None


def _interior(poly: db.Polygon) -> db.Point:
    """A point inside a (Manhattan) polygon: the centre of one of its trapezoids."""
    if poly.is_box():
        return poly.bbox().center()
    for tz in poly.decompose_trapezoids():
        return tz.bbox().center()
    return poly.bbox().center()


class Conn:
    """Layout connectivity of one cell (KLayout LayoutToNetlist) with label names per net."""

    def __init__(self, ly: db.Layout, cell: db.Cell, devices=False):
        self.ly, self.cell = ly, cell
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        self.l2n = l2n
        reg = {}

        def mk(name, ld):
            li = ly.find_layer(*ld)
            r = l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
            return r

        for name, ld in BASE.items():
            reg[name] = mk(name, ld)
        for name in METALS:
            d, p, _ = LAYERS[name]
            r = mk(name + "_d", d) + mk(name + "_p", p)
            l2n.register(r, name)
            reg[name] = r
        nwd, nwp, _ = LAYERS["nwell"]
        nw = reg["nwell"] + mk("nwell_p", nwp)
        l2n.register(nw, "nwell_all")
        reg["nwell"] = nw
        for name, (ld, _, _) in CUTS.items():
            reg[name] = mk(name, ld)
        gate = reg["diff"] & reg["poly"]
        sd = reg["diff"] - gate
        l2n.register(gate, "gate")
        l2n.register(sd, "sd")
        ntap = reg["tap"] & reg["nwell"]
        l2n.register(ntap, "ntap")
        reg["gate"], reg["sd"], reg["ntap"] = gate, sd, ntap
        if devices:
            pdiff = reg["diff"] & reg["nwell"]
            ndiff = reg["diff"] - reg["nwell"]
            pgate, ngate = pdiff & reg["poly"], ndiff & reg["poly"]
            psd, nsd = pdiff - pgate, ndiff - ngate
            sub = db.Region()
            for n, r in (("pgate", pgate), ("ngate", ngate), ("psd", psd), ("nsd", nsd)):
                l2n.register(r, n)
            l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                                {"SD": psd, "G": pgate, "W": reg["nwell"], "P": reg["poly"]})
            l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                                {"SD": nsd, "G": ngate, "P": reg["poly"]})
            reg["psd"], reg["nsd"] = psd, nsd
            sdr = psd + nsd
            l2n.register(sdr, "sd_dev")
            reg["sd_conn"] = sdr
        sdc = reg.get("sd_conn", sd)
        for m in METALS:
            l2n.connect(reg[m])
        for x in ("poly", "tap", "nwell"):
            l2n.connect(reg[x])
        l2n.connect(sdc)
        l2n.connect(reg["licon1"])
        for lower in (sdc, reg["tap"], reg["poly"]):
            l2n.connect(reg["licon1"], lower)
        l2n.connect(reg["licon1"], reg["li1"])
        l2n.connect(reg["nwell"], reg["ntap"])
        l2n.connect(reg["ntap"], reg["tap"])
        for cut, (_, lowers, upper) in CUTS.items():
            if cut == "licon1":
                continue
            l2n.connect(reg[cut])
            l2n.connect(reg[cut], reg[lowers[0]])
            l2n.connect(reg[cut], reg[upper])
        l2n.extract_netlist()
        self.reg = reg
        self._flat = {}
        self.netlist = l2n.netlist()
        self.dbu = ly.dbu
        # label names per net
        self.names = {}              # cluster id -> set(names)
        self.floating_labels = []    # (name, layer, x, y)
        for lname in list(METALS) + ["nwell"]:
            for ld in LAYERS[lname][2]:
                for s, x, y in texts(ly, cell, ld):
                    net = self.net_at(lname, x, y)
                    if net is None:
                        self.floating_labels.append((s, lname, x * self.dbu, y * self.dbu))
                    else:
                        self.names.setdefault(net.cluster_id, set()).add(s)

    def net_at(self, lname, x_dbu, y_dbu):
        r = self.reg[lname]
        return self.l2n.probe_net(r, db.DPoint(x_dbu * self.dbu, y_dbu * self.dbu))

    def nets_on(self, lname, region: db.Region):
        """{cluster_id: net} of the shapes of layer `lname` that overlap `region`."""
        flat = self.flat(lname)
        out = {}
        for poly in (flat & region).each():
            pt = _interior(poly)
            net = self.net_at(lname, pt.x, pt.y)
            if net is not None:
                out[net.cluster_id] = net
        return out

    def flat(self, lname) -> db.Region:
        """Flat, merged copy of a layer region registered with the extractor."""
        if lname not in self._flat:
            self._flat[lname] = self.reg[lname].dup().flatten().merged()
        return self._flat[lname]

    def names_of(self, net) -> set:
        return self.names.get(net.cluster_id, set())


def lef_region(shapes, dbu, layer=None) -> db.Region:
    r = db.Region()
    for s in shapes:
        if layer is not None and s.layer != layer:
            continue
        pts = [db.Point(round(x / dbu), round(y / dbu)) for x, y in s.points]
        r.insert(db.Polygon(pts))
    return r.merged()


def _um(p: db.Point, dbu):
    return (p.x * dbu, p.y * dbu)


# ------------------------------------------------------------------ the check
def add_arguments(p):
    p.add_argument("--gds", required=True, type=Path, help="library GDS")
    p.add_argument("--lef", required=True, type=Path, help="library cell LEF")
    p.add_argument("--cells", nargs="*", default=[], help="cell names or globs (default: all LEF macros)")
    p.add_argument("--report-only", action="store_true",
                   help="write every finding as severity info (for a library we do not own)")
    p.add_argument("--stem", default=None, help="report file stem (default: lefgds)")


def run(args) -> Report:
    t0 = time.monotonic()
    rep = Report("lefgds", {"gds": show_path(args.gds), "lef": show_path(args.lef),
                            "cells": " ".join(split_cells(args.cells)) or "all",
                            "report_only": bool(getattr(args, "report_only", False))})
    lef = leflib.parse(args.lef)
    ly = load_gds(args.gds)
    cells = select_cells(list(lef.macros), split_cells(args.cells), "LEF")
    _PWELL_SEEN.clear()
    sev_err = "error"
    sev_warn = "warning"
    rows = []
    for name in cells:
        n0 = len(rep.findings)
        check_macro(rep, lef.macros[name], ly, sev_err, sev_warn)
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
    return rep


def check_macro(rep: Report, m: leflib.Macro, ly: db.Layout, sev_err="error", sev_warn="warning"):
    cell = ly.cell(m.name)
    if cell is None:
        rep.add(m.name, "lefgds.cell", sev_err, f"MACRO {m.name} has no GDS cell of that name")
        return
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
