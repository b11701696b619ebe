"""A LEF reader for standard-cell libraries and their tech LEFs (the LEF 5.8 grammar SKY130 uses).

Reads, block by block, with every block's `END <name>` checked:
- header statements (VERSION, BUSBITCHARS, DIVIDERCHAR, NAMESCASESENSITIVE, NOWIREEXTENSIONATPIN,
  MANUFACTURINGGRID, USEMINSPACING, CLEARANCEMEASURE, FIXEDMASK, MAXVIASTACK, the old library-level
  antenna statements), UNITS (DATABASE MICRONS kept), PROPERTYDEFINITIONS (kept);
- SITE (CLASS, SYMMETRY, SIZE, ROWPATTERN);
- LAYER (TYPE kept; the other rules are read as statements and not interpreted), VIARULE,
  NONDEFAULTRULE, SPACING, BEGINEXT ... ENDEXT (read for syntax, not kept);
- VIA (fixed vias: LAYER + RECT/POLYGON kept as shapes; a generated via (VIARULE/CUTSIZE ...) is kept
  by name without shapes);
- MACRO (CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE, PROPERTY, EEQ, LEQ, SOURCE, POWER, FIXEDMASK,
  DENSITY; PIN with DIRECTION, USE, SHAPE, PROPERTY, the ANTENNA* statements and the other pin
  statements; PORT and OBS with LAYER, WIDTH, RECT, POLYGON, PATH, VIA, each with MASK and ITERATE
  ... DO nx BY ny STEP dx dy expanded into one shape per copy).

A VIA inside a PORT or OBS is kept as a `ViaRef` (Pin.vias, Macro.obs_vias) and, where its definition is
known (a VIA block in this file or in the `tech` LEF given to `parse`), also as shapes of the via's layers
moved to the via's place (Shape.via names the via). Lengths are in um as written; macro shapes are not moved
by ORIGIN (the kit's are all at 0 0; Macro.origin says where).

Raises ``BadInput`` "file:line: what" on a syntax error: a statement without its ';', a block without
its `END <name>`, an END naming another block, an unknown statement where one is expected, a number that
is not one, a wrong count of numbers.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..report import BadInput, require_file


@dataclass
class Shape:
    layer: str
    points: list                     # [(x, y), ...] in um; a RECT is stored as its 4 corners
    is_rect: bool = True
    mask: int | None = None          # MASK n (multi-patterning colour), None when not given
    via: str | None = None           # the VIA this shape comes from (a shape of the via's definition)

    @property
    def bbox(self):
        xs = [p[0] for p in self.points]
        ys = [p[1] for p in self.points]
        return (min(xs), min(ys), max(xs), max(ys))


@dataclass
class ViaRef:
    """A `VIA [MASK m] x y name ;` in a PORT or OBS (one per ITERATE copy)."""
    name: str
    x_um: float
    y_um: float
    mask: str | None = None          # the via's MASK digits as written (e.g. "031"), None when not given
    line: int = 0
    resolved: bool = False           # True when the via's definition was found and its shapes added


@dataclass
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None
    shape: str | None = None
    ports: list = field(default_factory=list)   # [Shape] of every PORT of the pin
    vias: list = field(default_factory=list)    # [ViaRef] of every PORT of the pin
    port_count: int = 0
    properties: dict = field(default_factory=dict)
    antenna: list = field(default_factory=list)  # [(keyword, [values...])], e.g. ("ANTENNAGATEAREA", ["0.126"])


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
    obs_vias: list = field(default_factory=list)  # [ViaRef]
    properties: dict = field(default_factory=dict)


@dataclass
class Site:
    name: str
    size: tuple | None = None
    symmetry: list | None = None
    cls: str | None = None


@dataclass
class Via:
    name: str
    shapes: list = field(default_factory=list)   # [Shape] around the via's origin, um
    default: bool = False
    generated: bool = False                      # a VIARULE-generated via: kept by name, no shapes


@dataclass
class Lef:
    path: Path
    macros: dict = field(default_factory=dict)   # name -> Macro (file order)
    sites: dict = field(default_factory=dict)    # name -> Site
    vias: dict = field(default_factory=dict)     # name -> Via (VIA blocks of this file)
    layers: dict = field(default_factory=dict)   # name -> TYPE (ROUTING, CUT, MASTERSLICE, ...)
    version: str | None = None
    dbu_per_um: int | None = None                # UNITS DATABASE MICRONS
    property_definitions: list = field(default_factory=list)  # [(object type, name, data type)]
    ended: bool = False                          # END LIBRARY was read


# ------------------------------------------------------------------ tokens
_TOKEN = re.compile(r'"[^"]*"|;|[^\s;"]+')

# header statements (`...;`) allowed at the top level
_TOP_STATEMENTS = {
    "VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN",
    "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE", "FIXEDMASK", "MAXVIASTACK", "MINFEATURE",
    "ANTENNAINPUTGATEAREA", "ANTENNAINOUTDIFFAREA", "ANTENNAOUTPUTDIFFAREA", "INPUTPINANTENNASIZE",
    "OUTPUTPINANTENNASIZE", "INOUTPINANTENNASIZE",
}
# top-level blocks read for syntax only: keyword -> how the block is closed
_TOP_GENERIC_BLOCKS = {"VIARULE": "name", "NONDEFAULTRULE": "name", "SPACING": "SPACING",
                       "NOISETABLE": "NOISETABLE", "CORRECTIONTABLE": "CORRECTIONTABLE",
                       "IRDROP": "IRDROP", "ARRAY": "name", "DIELECTRIC": None}
_MACRO_STATEMENTS = {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "PROPERTY", "EEQ", "LEQ",
                     "SOURCE", "POWER", "FIXEDMASK"}
_PIN_STATEMENTS = {"DIRECTION", "USE", "SHAPE", "PROPERTY", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY",
                   "GROUNDSENSITIVITY", "MUSTJOIN", "LEQ", "CAPACITANCE", "RESISTANCE", "POWER", "LEAKAGE",
                   "RISETHRESH", "FALLTHRESH", "RISESATCUR", "FALLSATCUR", "RISEVOLTAGETHRESHOLD",
                   "FALLVOLTAGETHRESHOLD", "VLO", "VHI", "TIEOFFR", "CURRENTSOURCE"}
_PIN_ANTENNA = {"ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA",
                "ANTENNADIFFAREA", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXSIDEAREACAR",
                "ANTENNAMAXCUTCAR", "ANTENNASIZE", "ANTENNAMETALAREA", "ANTENNAMETALLENGTH"}
_GEOM_STATEMENTS = {"LAYER", "WIDTH", "RECT", "POLYGON", "PATH", "VIA", "CLASS"}


class _Reader:
    """Tokens of one LEF file with their line numbers and a cursor; statement helpers that report
    "file:line: what" on a syntax error."""

    def __init__(self, text: str, where: str):
        self.where = where
        toks, lines, bol = [], [], []
        for ln, raw in enumerate(text.splitlines(), 1):
            if '"' in raw:
                line = _strip_comment_quoted(raw, where, ln)
            else:
                line = raw.split("#", 1)[0]
            found = _TOKEN.findall(line)
            for k, t in enumerate(found):
                toks.append(t)
                lines.append(ln)
                bol.append(k == 0)
        self.toks, self.lines, self.bol = toks, lines, bol
        self.i = 0
        self.n = len(toks)
        self.version = None                              # VERSION as written, once read

    def error(self, ln, what):
        return BadInput(f"{self.where}:{ln}: {what}")

    def eof(self) -> bool:
        return self.i >= self.n

    def peek(self) -> str:
        return self.toks[self.i].upper() if self.i < self.n else ""

    def line(self) -> int:
        return self.lines[self.i] if self.i < self.n else (self.lines[-1] if self.lines else 1)

    def take(self) -> str:
        t = self.toks[self.i]
        self.i += 1
        return t

    def statement(self, stops=frozenset()) -> tuple[int, list]:
        """The tokens of one `...;` statement (without the ';'). A token that opens a line and is in
        `stops` (or is END) before the ';' means the ';' is missing."""
        start = self.i
        ln = self.lines[start]
        j = start
        toks, bol, n = self.toks, self.bol, self.n
        while j < n:
            t = toks[j]
            if t == ";":
                self.i = j + 1
                return ln, toks[start:j]
            if j > start and bol[j]:
                u = t.upper()
                if u == "END" or u in stops:
                    raise self.error(self.lines[j - 1],
                                     f"missing ';' at the end of the {toks[start].upper()} statement "
                                     f"(the next line starts {t!r})")
            j += 1
        raise self.error(self.lines[j - 1] if j > start else ln,
                         f"missing ';' at the end of the {toks[start].upper()} statement (file ends)")

    def header(self) -> tuple[int, list]:
        """A block header: the tokens on the current line (`MACRO name`, `PORT`, `VIA name DEFAULT`)."""
        ln = self.lines[self.i]
        start = self.i
        self.i += 1
        while self.i < self.n and not self.bol[self.i] and self.toks[self.i] != ";":
            self.i += 1
        if self.i < self.n and self.toks[self.i] == ";" and not self.bol[self.i]:
            raise self.error(ln, f"{self.toks[start].upper()} opens a block: no ';' expected")
        return ln, self.toks[start:self.i]

    def end(self, kind: str, name: str | None, opened: int):
        """Read `END [name]` closing the block `kind name` opened on line `opened`."""
        ln = self.line()
        self.take()                                     # END
        if name is None:
            return
        if self.i >= self.n or self.bol[self.i]:
            raise self.error(ln, f"END without a name: expected END {name} (closing {kind} {name} of line {opened})")
        got = self.take()
        if got != name and not (kind in ("UNITS", "PROPERTYDEFINITIONS", "SPACING") and got.upper() == name):
            raise self.error(ln, f"END {got} does not close {kind} {name} (line {opened}): "
                                 f"expected END {name}")

    def need_more(self, kind: str, name: str, opened: int):
        if self.eof():
            raise self.error(self.line(), f"truncated: {kind} {name} (line {opened}) has no END {name} "
                                          f"(the file ends)")


def _strip_comment_quoted(raw: str, where: str, ln: int) -> str:
    """Drop a '#' comment from a line that holds quoted strings ('#' inside quotes is text)."""
    out, inq = [], False
    for ch in raw:
        if ch == '"':
            inq = not inq
        elif ch == "#" and not inq:
            break
        out.append(ch)
    if inq:
        raise BadInput(f"{where}:{ln}: unterminated string")
    return "".join(out)


def _num(r: _Reader, tok: str, ln: int) -> float:
    try:
        return float(tok)
    except ValueError:
        raise r.error(ln, f"expected a number, got {tok!r}") from None


def _nums(r: _Reader, toks, ln: int, what: str) -> list:
    return [_num(r, t, ln) for t in toks if t not in ("(", ")")] if toks else []


# ------------------------------------------------------------------ entry points
def parse(path, tech=None) -> Lef:
    """Read a LEF file. `tech`: a tech LEF (a Lef or a path) whose VIA definitions resolve the vias that
    PORTs and OBS name (vias defined in this file are used first)."""
    path = require_file(path, "lef")
    raw = path.read_bytes()
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        text = raw.decode("latin-1")
    where = str(path)
    r = _Reader(text, where)
    lef = Lef(path)
    _top(r, lef)
    if not lef.macros and not lef.sites and not lef.layers and not lef.vias:
        raise BadInput(f"{where}: no MACRO, SITE, LAYER or VIA found (not a LEF?)")
    if lef.macros and not lef.ended:
        # a complete LEF ends with END LIBRARY; the kit's LEFs have it, a cut-off copy does not
        raise BadInput(f"{where}: truncated: no 'END LIBRARY' at the end of the file")
    if tech is not None and not isinstance(tech, Lef):
        tech = parse(tech)
    _resolve_vias(lef, tech)
    return lef


def _resolve_vias(lef: Lef, tech: Lef | None):
    defs = dict(tech.vias) if tech is not None else {}
    defs.update(lef.vias)
    for m in lef.macros.values():
        targets = [(p.vias, p.ports) for p in m.pins.values()] + [(m.obs_vias, m.obs)]
        for refs, shapes in targets:
            for v in refs:
                d = defs.get(v.name)
                if d is None or not d.shapes:
                    continue
                v.resolved = True
                for s in d.shapes:
                    pts = [(x + v.x_um, y + v.y_um) for x, y in s.points]
                    shapes.append(Shape(s.layer, pts, s.is_rect, s.mask, v.name))


# ------------------------------------------------------------------ top level
def _top(r: _Reader, lef: Lef):
    first = True
    while not r.eof():
        kw = r.peek()
        ln = r.line()
        if first and kw not in _TOP_STATEMENTS and kw not in ("UNITS", "PROPERTYDEFINITIONS", "SITE", "LAYER",
                                                              "VIA", "MACRO", "VIARULE", "END"):
            raise r.error(ln, f"does not look like LEF (first statement {' '.join(r.toks[r.i:r.i + 3])!r})")
        first = False
        if kw == "END":
            r.take()
            if r.eof() or r.peek() != "LIBRARY":
                got = r.toks[r.i] if not r.eof() else ""
                raise r.error(ln, f"END {got} outside any block (expected END LIBRARY)".replace("  ", " "))
            r.take()
            lef.ended = True
            return                                   # anything after END LIBRARY is ignored
        if kw in _TOP_STATEMENTS:
            _, st = r.statement({"MACRO", "SITE", "LAYER", "VIA", "UNITS"} | _TOP_STATEMENTS)
            if kw == "VERSION" and len(st) >= 2:
                lef.version = r.version = st[1]
        elif kw == "UNITS":
            _units(r, lef)
        elif kw == "PROPERTYDEFINITIONS":
            _propdefs(r, lef)
        elif kw == "SITE":
            _site(r, lef)
        elif kw == "LAYER":
            _layer(r, lef)
        elif kw == "VIA":
            _via(r, lef)
        elif kw == "MACRO":
            _macro(r, lef)
        elif kw == "BEGINEXT":
            _beginext(r)
        elif kw in _TOP_GENERIC_BLOCKS:
            _generic_block(r, _TOP_GENERIC_BLOCKS[kw])
        else:
            raise r.error(ln, f"unknown statement {r.toks[r.i]!r} at the top level")


def _block_name(r: _Reader, ln: int, hdr: list, kind: str) -> str:
    if len(hdr) < 2:
        raise r.error(ln, f"{kind} without a name")
    return hdr[1]


def _units(r: _Reader, lef: Lef):
    ln, _ = r.header()
    while True:
        r.need_more("UNITS", "", ln)
        if r.peek() == "END":
            r.end("UNITS", "UNITS", ln)
            return
        sl, st = r.statement()
        if st[0].upper() == "DATABASE" and len(st) >= 3 and st[1].upper() == "MICRONS":
            lef.dbu_per_um = int(_num(r, st[2], sl))


def _propdefs(r: _Reader, lef: Lef):
    ln, _ = r.header()
    while True:
        r.need_more("PROPERTYDEFINITIONS", "", ln)
        if r.peek() == "END":
            r.end("PROPERTYDEFINITIONS", "PROPERTYDEFINITIONS", ln)
            return
        sl, st = r.statement()
        if len(st) < 3:
            raise r.error(sl, f"property definition needs an object type, a name and a data type: {' '.join(st)!r}")
        lef.property_definitions.append((st[0].upper(), st[1], st[2].upper()))


def _site(r: _Reader, lef: Lef):
    ln, hdr = r.header()
    site = Site(_block_name(r, ln, hdr, "SITE"))
    stops = {"CLASS", "SYMMETRY", "SIZE", "ROWPATTERN"}
    while True:
        r.need_more("SITE", site.name, ln)
        kw = r.peek()
        if kw == "END":
            r.end("SITE", site.name, ln)
            lef.sites[site.name] = site
            return
        sl, st = r.statement(stops)
        if kw == "SIZE":
            site.size = _size(r, st, sl)
        elif kw == "SYMMETRY":
            site.symmetry = st[1:]
        elif kw == "CLASS":
            site.cls = " ".join(st[1:])
        elif kw != "ROWPATTERN":
            raise r.error(sl, f"unknown statement {st[0]!r} in SITE {site.name}")


def _size(r: _Reader, st: list, ln: int) -> tuple:
    if len(st) != 4 or st[2].upper() != "BY":
        raise r.error(ln, f"malformed SIZE (expected SIZE w BY h): {' '.join(st)!r}")
    return (_num(r, st[1], ln), _num(r, st[3], ln))


def _layer(r: _Reader, lef: Lef):
    ln, hdr = r.header()
    name = _block_name(r, ln, hdr, "LAYER")
    ltype = None
    while True:
        r.need_more("LAYER", name, ln)
        if r.peek() == "END":
            r.end("LAYER", name, ln)
            lef.layers[name] = ltype
            return
        sl, st = r.statement({"LAYER", "MACRO", "VIA", "SITE"})
        if st[0].upper() == "TYPE" and len(st) >= 2:
            ltype = st[1].upper()


def _via(r: _Reader, lef: Lef):
    ln, hdr = r.header()
    via = Via(_block_name(r, ln, hdr, "VIA"))
    via.default = any(t.upper() == "DEFAULT" for t in hdr[2:])
    layer = None
    while True:
        r.need_more("VIA", via.name, ln)
        kw = r.peek()
        if kw == "END":
            r.end("VIA", via.name, ln)
            if via.generated:
                via.shapes = []
            lef.vias[via.name] = via
            return
        sl, st = r.statement({"LAYER", "RECT", "POLYGON", "RESISTANCE", "PROPERTY", "VIARULE", "CUTSIZE",
                              "LAYERS", "CUTSPACING", "ENCLOSURE", "ROWCOL", "ORIGIN", "OFFSET", "PATTERN"})
        if kw == "LAYER":
            if len(st) != 2:
                raise r.error(sl, f"malformed LAYER in VIA {via.name}: {' '.join(st)!r}")
            layer = st[1]
        elif kw in ("RECT", "POLYGON"):
            if layer is None:
                raise r.error(sl, f"{kw} before LAYER in VIA {via.name}")
            via.shapes += _geometry(r, st, sl, layer, f"VIA {via.name}")
        elif kw == "VIARULE":
            via.generated = True
        elif kw not in ("RESISTANCE", "PROPERTY", "CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE", "ROWCOL",
                        "ORIGIN", "OFFSET", "PATTERN", "FOREIGN", "TOPOFSTACKONLY"):
            raise r.error(sl, f"unknown statement {st[0]!r} in VIA {via.name}")


def _generic_block(r: _Reader, closer: str | None):
    """A block read for its syntax only: statements until `END <closer>` ("name": the block's own name;
    None: the block is a single statement, e.g. DIELECTRIC). Nested LAYER/VIA/SPACING blocks (in a
    NONDEFAULTRULE) are recognised by a header line without ';'."""
    if closer is None:
        r.statement()
        return
    ln, hdr = r.header()
    kind = hdr[0].upper()
    name = _block_name(r, ln, hdr, kind) if closer == "name" else closer
    while True:
        r.need_more(kind, name, ln)
        if r.peek() == "END":
            r.end(kind, name, ln)
            return
        if r.peek() in ("LAYER", "VIA", "SPACING") and _header_line(r):
            _generic_block(r, "name" if r.peek() != "SPACING" else "SPACING")
            continue
        r.statement({"MACRO", "SITE"})


def _header_line(r: _Reader) -> bool:
    """True when the current line has no ';' (a block header)."""
    j = r.i + 1
    while j < r.n and not r.bol[j]:
        if r.toks[j] == ";":
            return False
        j += 1
    return True


def _beginext(r: _Reader):
    ln = r.line()
    while not r.eof():
        if r.take().upper() == "ENDEXT":
            return
    raise r.error(ln, "BEGINEXT without ENDEXT")


# ------------------------------------------------------------------ macros
def _macro(r: _Reader, lef: Lef):
    ln, hdr = r.header()
    name = _block_name(r, ln, hdr, "MACRO")
    if name in lef.macros:
        raise r.error(ln, f"MACRO {name} defined twice")
    m = Macro(name, ln)
    lef.macros[name] = m
    stops = _MACRO_STATEMENTS | {"PIN", "OBS", "DENSITY", "MACRO"}
    while True:
        r.need_more("MACRO", name, ln)
        kw = r.peek()
        if kw == "END":
            r.end("MACRO", name, ln)
            return
        if kw == "PIN":
            _pin(r, m)
        elif kw == "OBS":
            oln, _ = r.header()
            _geometry_block(r, m.obs, m.obs_vias, "OBS", m.name, oln, f"OBS of MACRO {name}")
        elif kw == "DENSITY":
            _generic_block(r, "DENSITY")
        elif kw == "MACRO":
            raise r.error(r.line(), f"MACRO {r.toks[r.i + 1] if r.i + 1 < r.n else ''} inside MACRO {name} "
                                    f"(line {ln}): missing END {name}")
        elif kw in _MACRO_STATEMENTS:
            sl, st = r.statement(stops)
            _macro_statement(r, m, kw, st, sl)
        else:
            raise r.error(r.line(), f"unknown statement {r.toks[r.i]!r} in MACRO {name}")


def _macro_statement(r: _Reader, m: Macro, kw: str, st: list, sl: int):
    if kw == "CLASS":
        m.cls = " ".join(st[1:]).upper()
    elif kw == "FOREIGN":
        if len(st) < 2:
            raise r.error(sl, "FOREIGN without a name")
        m.foreign = st[1]
    elif kw == "ORIGIN":
        xy = _nums(r, st[1:], sl, "ORIGIN")
        if len(xy) != 2:
            raise r.error(sl, f"malformed ORIGIN (expected ORIGIN x y): {' '.join(st)!r}")
        m.origin = tuple(xy)
    elif kw == "SIZE":
        m.size = _size(r, st, sl)
    elif kw == "SYMMETRY":
        m.symmetry = [s.upper() for s in st[1:]]
    elif kw == "SITE":
        if len(st) < 2:
            raise r.error(sl, "SITE without a name")
        m.site = st[1]
    elif kw == "PROPERTY":
        _properties(r, st, sl, m.properties)


def _properties(r: _Reader, st: list, sl: int, into: dict):
    vals = st[1:]
    if not vals or len(vals) % 2:
        raise r.error(sl, f"malformed PROPERTY (expected name value pairs): {' '.join(st)!r}")
    for k in range(0, len(vals), 2):
        v = vals[k + 1]
        into[vals[k]] = v[1:-1] if v.startswith('"') else v


def _pin(r: _Reader, m: Macro):
    ln, hdr = r.header()
    name = _block_name(r, ln, hdr, "PIN")
    if name in m.pins:
        raise r.error(ln, f"PIN {name} defined twice in MACRO {m.name}")
    pin = Pin(name)
    m.pins[name] = pin
    stops = _PIN_STATEMENTS | _PIN_ANTENNA | {"PORT", "PIN", "OBS"}
    while True:
        r.need_more("PIN", name, ln)
        kw = r.peek()
        if kw == "END":
            r.end("PIN", name, ln)
            return
        if kw == "PORT":
            pln, _ = r.header()
            pin.port_count += 1
            _geometry_block(r, pin.ports, pin.vias, "PORT", None, pln, f"PORT of PIN {name}")
        elif kw in ("PIN", "OBS"):
            raise r.error(r.line(), f"{kw} inside PIN {name} (line {ln}): missing END {name}")
        elif kw in _PIN_STATEMENTS or kw.startswith("ANTENNA"):
            sl, st = r.statement(stops)
            _pin_statement(r, pin, kw, st, sl)
        else:
            raise r.error(r.line(), f"unknown statement {r.toks[r.i]!r} in PIN {name} of MACRO {m.name}")


def _pin_statement(r: _Reader, pin: Pin, kw: str, st: list, sl: int):
    if kw == "DIRECTION":
        if len(st) not in (2, 3) or st[1].upper() not in ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU") \
                or (len(st) == 3 and st[2].upper() != "TRISTATE"):
            raise r.error(sl, f"malformed DIRECTION: {' '.join(st)!r}")
        pin.direction = st[1].upper()
    elif kw == "USE":
        if len(st) != 2:
            raise r.error(sl, f"malformed USE: {' '.join(st)!r}")
        pin.use = st[1].upper()
    elif kw == "SHAPE":
        if len(st) != 2:
            raise r.error(sl, f"malformed SHAPE: {' '.join(st)!r}")
        pin.shape = st[1].upper()
    elif kw == "PROPERTY":
        _properties(r, st, sl, pin.properties)
    elif kw.startswith("ANTENNA"):
        if len(st) < 2:
            raise r.error(sl, f"{kw} without a value")
        pin.antenna.append((kw, st[1:]))


# ------------------------------------------------------------------ PORT / OBS geometry
def _geometry_block(r: _Reader, shapes: list, vias: list, kind: str, end_name, opened: int, what: str):
    """LAYER/WIDTH/RECT/POLYGON/PATH/VIA statements up to END (a PORT or OBS ends with a bare END)."""
    layer, width = None, None
    stops = _GEOM_STATEMENTS | {"PIN", "PORT", "OBS"}
    while True:
        if r.eof():
            raise r.error(r.line(), f"truncated: {what} (line {opened}) has no END (the file ends)")
        kw = r.peek()
        if kw == "END":
            ln = r.line()
            r.take()
            if not r.eof() and not r.bol[r.i]:
                raise r.error(ln, f"END {r.toks[r.i]} where the {what} (line {opened}) needs a bare END")
            return
        if kw not in _GEOM_STATEMENTS:
            raise r.error(r.line(), f"unknown statement {r.toks[r.i]!r} in {what} (missing END of the {kind}?)")
        sl, st = r.statement(stops)
        if kw == "LAYER":
            if len(st) < 2:
                raise r.error(sl, f"LAYER without a name in {what}")
            layer, width = st[1], None
        elif kw == "WIDTH":
            if len(st) != 2:
                raise r.error(sl, f"malformed WIDTH in {what}: {' '.join(st)!r}")
            width = _num(r, st[1], sl)
        elif kw == "CLASS":
            if kind != "PORT":
                raise r.error(sl, f"CLASS in {what}")
        elif kw == "VIA":
            vias += _via_refs(r, st, sl, what)
        else:
            if layer is None:
                raise r.error(sl, f"{kw} before LAYER in {what}")
            if kw == "PATH":
                shapes += _path(r, st, sl, layer, width, what)
            else:
                shapes += _geometry(r, st, sl, layer, what)


def _options(r: _Reader, st: list, sl: int, what: str) -> tuple[list, str | None, bool]:
    """Strip `MASK n` and `ITERATE` (in either order) after the keyword; returns (rest, mask, iterate)."""
    rest, mask, iterate = st[1:], None, False
    while rest and rest[0].upper() in ("MASK", "ITERATE"):
        if rest[0].upper() == "ITERATE":
            iterate, rest = True, rest[1:]
        else:
            if len(rest) < 2:
                raise r.error(sl, f"MASK without a number in {what}")
            if r.version is not None and _version_below(r.version, (5, 8)):
                raise r.error(sl, f"MASK needs LEF 5.8; the file says VERSION {r.version}")
            mask, rest = rest[1], rest[2:]
    return rest, mask, iterate


def _step(r: _Reader, rest: list, sl: int, iterate: bool, what: str, kw: str) -> tuple[list, list]:
    """Split `... DO nx BY ny STEP dx dy` off the end; returns (coordinate tokens, [(dx, dy) offsets])."""
    up = [t.upper() for t in rest]
    if "DO" not in up:
        if iterate:
            raise r.error(sl, f"{kw} ITERATE without DO nx BY ny STEP dx dy in {what}")
        return rest, [(0.0, 0.0)]
    if not iterate:
        raise r.error(sl, f"{kw} with DO ... STEP but no ITERATE in {what}")
    k = up.index("DO")
    tail = rest[k:]
    if len(tail) != 7 or tail[2].upper() != "BY" or tail[4].upper() != "STEP":
        raise r.error(sl, f"malformed step pattern (expected DO nx BY ny STEP dx dy) in {what}: {' '.join(tail)!r}")
    nx, ny = _num(r, tail[1], sl), _num(r, tail[3], sl)
    dx, dy = _num(r, tail[5], sl), _num(r, tail[6], sl)
    if nx != int(nx) or ny != int(ny) or nx < 1 or ny < 1:
        raise r.error(sl, f"DO {tail[1]} BY {tail[3]}: counts must be whole numbers >= 1 in {what}")
    return rest[:k], [(i * dx, j * dy) for i in range(int(nx)) for j in range(int(ny))]


def _version_below(version: str, want: tuple) -> bool:
    try:
        got = tuple(int(v) for v in version.split(".")[:2])
    except ValueError:
        return False
    return got < want


def _mask_int(r: _Reader, mask, sl: int):
    if mask is None:
        return None
    try:
        return int(mask)
    except ValueError:
        raise r.error(sl, f"MASK {mask!r} is not a number") from None


def _geometry(r: _Reader, st: list, sl: int, layer: str, what: str) -> list:
    kw = st[0].upper()
    rest, mask, iterate = _options(r, st, sl, what)
    coords, offsets = _step(r, rest, sl, iterate, what, kw)
    vals = _nums(r, coords, sl, kw)
    m = _mask_int(r, mask, sl)
    out = []
    if kw == "RECT":
        if len(vals) != 4:
            raise r.error(sl, f"malformed RECT in {what}: expected 4 numbers, got {len(vals)}")
        x0, y0, x1, y1 = vals
        lo_x, hi_x, lo_y, hi_y = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        for dx, dy in offsets:
            pts = [(lo_x + dx, lo_y + dy), (hi_x + dx, lo_y + dy), (hi_x + dx, hi_y + dy), (lo_x + dx, hi_y + dy)]
            out.append(Shape(layer, pts, True, m))
    else:
        if len(vals) < 6 or len(vals) % 2:
            raise r.error(sl, f"malformed POLYGON in {what}: expected 3 or more x y points, got {len(vals)} numbers")
        base = list(zip(vals[0::2], vals[1::2]))
        for dx, dy in offsets:
            out.append(Shape(layer, [(x + dx, y + dy) for x, y in base], False, m))
    return out


def _path(r: _Reader, st: list, sl: int, layer: str, width, what: str) -> list:
    """A Manhattan PATH as one rectangle per segment, extended by half the WIDTH at both ends (LEF)."""
    if width is None:
        raise r.error(sl, f"PATH without a WIDTH before it in {what}")
    rest, mask, iterate = _options(r, st, sl, what)
    coords, offsets = _step(r, rest, sl, iterate, what, "PATH")
    vals = _nums(r, coords, sl, "PATH")
    if len(vals) < 2 or len(vals) % 2:
        raise r.error(sl, f"malformed PATH in {what}")
    pts = list(zip(vals[0::2], vals[1::2]))
    h = width / 2
    m = _mask_int(r, mask, sl)
    out = []
    for dx, dy in offsets:
        segs = list(zip(pts, pts[1:])) or [(pts[0], pts[0])]
        for (xa, ya), (xb, yb) in segs:
            if xa != xb and ya != yb:
                raise r.error(sl, f"PATH segment ({xa} {ya}) - ({xb} {yb}) is not horizontal or vertical in {what}")
            x0, x1, y0, y1 = min(xa, xb) - h, max(xa, xb) + h, min(ya, yb) - h, max(ya, yb) + h
            out.append(Shape(layer, [(x0 + dx, y0 + dy), (x1 + dx, y0 + dy), (x1 + dx, y1 + dy),
                                     (x0 + dx, y1 + dy)], True, m))
    return out


def _via_refs(r: _Reader, st: list, sl: int, what: str) -> list:
    rest, mask, iterate = _options(r, st, sl, what)
    coords, offsets = _step(r, rest, sl, iterate, what, "VIA")
    coords = [t for t in coords if t not in ("(", ")")]
    if len(coords) != 3:
        raise r.error(sl, f"malformed VIA in {what} (expected VIA x y viaName): {' '.join(st)!r}")
    x, y = _num(r, coords[0], sl), _num(r, coords[1], sl)
    return [ViaRef(coords[2], x + dx, y + dy, mask, sl) for dx, dy in offsets]


# ------------------------------------------------------------------ sites in tech LEFs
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
