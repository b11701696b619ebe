"""GDS helpers shared by the checks: reading a library GDS, choosing cells, boundaries, labels, and the
layout connectivity of a cell (KLayout LayoutToNetlist through the SKY130 cuts), with the SKY130 layer
tables they use. Paths in reports go through ``show_path`` ($PDK_ROOT/... or relative, never absolute)."""
from __future__ import annotations

import fnmatch
import math
from pathlib import Path

import klayout.db as db

from ..report import BadInput, require_file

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


BOUNDARY_LAYERS = (PR_BOUNDARY, AREAID_SC, (236, 0))   # a cell's own outline: prBoundary, areaid.standardc, boundary


def _own_outline(ly: db.Layout, cell: db.Cell):
    """Bounding box (dbu) of the cell's own (not its children's) boundary shapes, or None."""
    box = db.Box()
    for ld in BOUNDARY_LAYERS:
        li = ly.find_layer(*ld)
        if li is not None and not cell.shapes(li).is_empty():
            box += db.Region(cell.shapes(li)).bbox()
    return None if box.empty() else box


def library_cells(ly: db.Layout, macros=None) -> list[str]:
    """The library's cells at any depth of the GDS hierarchy.

    With ``macros`` (the LEF's MACRO names): those names, in LEF order (each is looked up by name, so a cell
    wrapped under other cells is found). Without: every cell with a boundary (235/4 or 81/4, its own or its
    children's) that is not a wrapper. A wrapper places other cells that have a boundary and is not itself one
    row tall: it has no outline of its own (235/4, 81/4, 236/0), or its outline is taller than the tallest cell it
    places (hdll's 2 mm ``sky130_fd_sc_hdll__tap`` and its ``__muxb`` collection). A one-row composite that draws
    its own outline (hd's ``macro_sparecell``, made of inv/nand/nor/conb instances) is a cell."""
    if macros is not None:
        return list(macros)
    has_bnd = {c.cell_index(): boundary(ly, c)[0] for c in ly.each_cell()}
    out = []
    for c in ly.each_cell():
        if has_bnd[c.cell_index()] is None:
            continue
        placed = [has_bnd[i] for i in c.called_cells() if has_bnd[i] is not None]
        if placed:
            own = _own_outline(ly, c)
            if own is None or own.height() > max(b.height() for b in placed):
                continue
        out.append(c.name)
    return out


def find_cells(ly: db.Layout, patterns, macros=None, what=None) -> list[str]:
    """``library_cells`` filtered by ``patterns`` (names or globs; none: all). A LEF macro missing from the
    GDS stays in the list (the check reports it); an unknown pattern is bad input."""
    names = library_cells(ly, macros)
    return select_cells(names, patterns, what or ("LEF" if macros is not None else "GDS"))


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
    """A path for reports: $PDK_ROOT/..., $FLOW_HOME/... or relative to the working directory, never absolute."""
    import os
    p = Path(p)
    try:
        ap = p.resolve()
    except OSError:
        return str(p)
    for var in ("PDK_ROOT", "FLOW_HOME"):
        root = os.environ.get(var)
        if root:
            try:
                return f"${var}/" + str(ap.relative_to(Path(root).resolve()))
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


def interior_point(poly: db.Polygon) -> db.Point:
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
            pt = interior_point(poly)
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


def _point_to_segment(p: db.Point, e: db.Edge) -> float:
    ax, ay, bx, by = e.p1.x, e.p1.y, e.p2.x, e.p2.y
    dx, dy = bx - ax, by - ay
    L2 = dx * dx + dy * dy
    t = 0.0 if L2 == 0 else max(0.0, min(1.0, ((p.x - ax) * dx + (p.y - ay) * dy) / L2))
    return math.hypot(p.x - ax - t * dx, p.y - ay - t * dy)


def edge_pair_distance(ep: db.EdgePair) -> float:
    """Euclidean distance (dbu) between the two edges of a DRC marker: the least distance between any two of
    their points. KLayout's EdgePair.distance() is 0 for a corner-to-corner marker (two zero-length edges at
    the facing corners), which read as a 0.000 um violation where the shapes are about 0.2 um apart."""
    a, b = ep.first, ep.second
    if a.intersects(b):
        return 0.0
    return min(_point_to_segment(a.p1, b), _point_to_segment(a.p2, b),
               _point_to_segment(b.p1, a), _point_to_segment(b.p2, a))
