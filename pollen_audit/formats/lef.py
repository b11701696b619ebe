"""A small LEF reader for standard-cell libraries (macro and site level only).

Reads SITE (SIZE, SYMMETRY, CLASS) and MACRO (CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE,
PIN DIRECTION/USE/SHAPE/PORT LAYER RECT/POLYGON, OBS LAYER RECT/POLYGON). Everything else
(technology layers, vias, properties, antenna data) is skipped. Lengths are in um as written.
Raises ``BadInput`` with the file name and line on anything it cannot parse.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..report import BadInput, require_file


@dataclass
class Shape:
    layer: str
    points: list                     # [(x, y), ...]; a RECT is stored as its 4 corners
    is_rect: bool = True

    @property
    def bbox(self):
        xs = [p[0] for p in self.points]
        ys = [p[1] for p in self.points]
        return (min(xs), min(ys), max(xs), max(ys))


@dataclass
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None
    shape: str | None = None
    ports: list = field(default_factory=list)   # [Shape]


@dataclass
class Macro:
    name: str
    line: int = 0
    cls: str | None = None
    foreign: str | None = None
    origin: tuple | None = None
    size: tuple | None = None
    symmetry: list | None = None
    site: str | None = None
    pins: dict = field(default_factory=dict)     # name -> Pin
    obs: list = field(default_factory=list)      # [Shape]


@dataclass
class Site:
    name: str
    size: tuple | None = None
    symmetry: list | None = None
    cls: str | None = None


@dataclass
class Lef:
    path: Path
    macros: dict = field(default_factory=dict)   # name -> Macro (file order)
    sites: dict = field(default_factory=dict)    # name -> Site


_TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


def _statements(text: str):
    """Yield (line_no, [tokens]) per statement: a `;`-terminated statement (may span lines),
    or a block line without `;` (MACRO x, PIN x, SITE x, PORT, OBS, END [x], LAYER x)."""
    cur, start = [], None
    for ln, raw in enumerate(text.splitlines(), 1):
        toks = _TOKEN.findall(raw.split("#", 1)[0])
        if not toks:
            continue
        if not cur and toks[0].upper() in ("MACRO", "PIN", "END", "PORT", "OBS", "SITE", "LAYER") \
                and ";" not in toks:
            yield ln, toks
            continue
        for t in toks:
            if t == ";":
                if cur:
                    yield start, cur
                cur, start = [], None
            else:
                if not cur:
                    start = ln
                cur.append(t)
    if cur:
        yield start, cur


def _f(tok, path, ln):
    try:
        return float(tok)
    except ValueError:
        raise BadInput(f"{path}:{ln}: expected a number, got {tok!r}") from None


def parse(path) -> Lef:
    path = require_file(path, "lef")
    raw = path.read_bytes()
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        text = raw.decode("latin-1")
    lef = Lef(path)
    macro = pin = site = None
    in_port = in_obs = False
    layer = None
    seen_keyword = False
    for ln, st in _statements(text):
        kw = st[0].upper()
        if kw in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "SITE", "LAYER", "UNITS",
                  "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN", "MANUFACTURINGGRID", "VIA",
                  "PROPERTYDEFINITIONS", "END", "CLEARANCEMEASURE", "USEMINSPACING"):
            seen_keyword = True
        if not seen_keyword:
            raise BadInput(f"{path}:{ln}: does not look like LEF (first statement {' '.join(st[:3])!r})")
        if macro is None and site is None:
            if kw == "MACRO" and len(st) >= 2:
                macro = Macro(st[1], ln)
                if st[1] in lef.macros:
                    raise BadInput(f"{path}:{ln}: MACRO {st[1]} defined twice")
                lef.macros[st[1]] = macro
            elif kw == "SITE" and len(st) == 2:
                site = Site(st[1])
            continue
        if site is not None:
            if kw == "END":
                lef.sites[site.name] = site
                site = None
            elif kw == "SIZE" and len(st) >= 4:
                site.size = (_f(st[1], path, ln), _f(st[3], path, ln))
            elif kw == "SYMMETRY":
                site.symmetry = st[1:]
            elif kw == "CLASS":
                site.cls = " ".join(st[1:])
            continue
        # inside a macro
        if in_port or in_obs:
            if kw == "END" and len(st) == 1:
                in_port = in_obs = False
                layer = None
            elif kw == "LAYER":
                layer = st[1]
            elif kw in ("RECT", "POLYGON"):
                nums = [t for t in st[1:] if t.upper() not in ("MASK", "ITERATE")]
                if kw == "RECT" and len(nums) >= 4:
                    x0, y0, x1, y1 = (_f(t, path, ln) for t in nums[-4:])
                    pts = [(min(x0, x1), min(y0, y1)), (max(x0, x1), min(y0, y1)),
                           (max(x0, x1), max(y0, y1)), (min(x0, x1), max(y0, y1))]
                    shp = Shape(layer, pts, True)
                elif kw == "POLYGON" and len(nums) >= 6 and len(nums) % 2 == 0:
                    vals = [_f(t, path, ln) for t in nums]
                    shp = Shape(layer, list(zip(vals[0::2], vals[1::2])), False)
                else:
                    raise BadInput(f"{path}:{ln}: malformed {kw} in MACRO {macro.name}")
                if layer is None:
                    raise BadInput(f"{path}:{ln}: {kw} before LAYER in MACRO {macro.name}")
                (pin.ports if in_port else macro.obs).append(shp)
            continue
        if pin is not None:
            if kw == "END":
                pin = None
            elif kw == "DIRECTION":
                pin.direction = st[1].upper()
            elif kw == "USE":
                pin.use = st[1].upper()
            elif kw == "SHAPE":
                pin.shape = st[1].upper()
            elif kw == "PORT":
                in_port = True
            continue
        if kw == "END":
            if len(st) >= 2 and st[1] == macro.name:
                macro = None
            elif len(st) == 1:
                pass
            else:
                raise BadInput(f"{path}:{ln}: END {st[1]} inside MACRO {macro.name}")
        elif kw == "CLASS":
            macro.cls = " ".join(st[1:]).upper()
        elif kw == "FOREIGN":
            macro.foreign = st[1]
        elif kw == "ORIGIN" and len(st) >= 3:
            macro.origin = (_f(st[1], path, ln), _f(st[2], path, ln))
        elif kw == "SIZE" and len(st) >= 4:
            macro.size = (_f(st[1], path, ln), _f(st[3], path, ln))
        elif kw == "SYMMETRY":
            macro.symmetry = [s.upper() for s in st[1:]]
        elif kw == "SITE":
            macro.site = st[1]
        elif kw == "PIN" and len(st) >= 2:
            pin = Pin(st[1])
            macro.pins[st[1]] = pin
        elif kw == "OBS":
            in_obs = True
    if macro is not None:
        raise BadInput(f"{path}: truncated: MACRO {macro.name} (line {macro.line}) has no END")
    if site is not None:
        raise BadInput(f"{path}: truncated: SITE {site.name} has no END")
    if not lef.macros and not lef.sites:
        raise BadInput(f"{path}: no MACRO or SITE found (not a cell LEF?)")
    if not re.search(r"END\s+LIBRARY", text) and lef.macros:
        # a complete LEF ends with END LIBRARY; the kit's hd LEF has it, a cut-off copy does not
        raise BadInput(f"{path}: truncated: no 'END LIBRARY' at the end of the file")
    return lef


def find_site(name: str, lef: Lef | None = None, extra=()) -> tuple[Site | None, str]:
    """Find a SITE definition: in `lef`, then in the given tech LEFs, then in any tech LEF
    under $PDK_ROOT/sky130A/libs.ref/*/techlef. Returns (Site or None, where-found)."""
    import glob
    import os
    if lef is not None and name in lef.sites:
        return lef.sites[name], str(lef.path.name)
    cands = list(extra)
    root = os.environ.get("PDK_ROOT")
    if root:
        cands += sorted(glob.glob(os.path.join(root, "sky130A/libs.ref/*/techlef/*.tlef")))
    for c in cands:
        try:
            t = Path(c).read_text(errors="replace")
        except OSError:
            continue
        m = re.search(r"^\s*SITE\s+" + re.escape(name) + r"\s*$(.*?)^\s*END\s+" + re.escape(name),
                      t, re.S | re.M)
        if m:
            s = Site(name)
            sm = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
            if sm:
                s.size = (float(sm.group(1)), float(sm.group(2)))
            y = re.search(r"SYMMETRY\s+([^;]*);", m.group(1))
            s.symmetry = y.group(1).split() if y else None
            where = Path(c).name if not root or not str(c).startswith(root) else \
                "$PDK_ROOT/" + os.path.relpath(c, root)
            return s, where
    return None, ""
