"""Liberty (.lib) writing and reading for pollen_sc, in sky130_fd_sc_hd's conventions.

Units as the kit's: time 1 ns, capacitance 1 pF, voltage 1 V, leakage 1 nW, internal energy in
pJ (V x pF; ``switching_power_split_model`` as the kit: internal energy = supply energy - C V^2 / 2
for each output edge). Delays 50 % -> 50 %, transitions 20 % -> 80 % (slew_derate 1.0).

Numbers are written with ``SIG`` significant digits so that a regeneration on another machine
gives the same text (the committed file is diffed against the regenerated one).

The writer takes plain dicts (the JSON the characterizer stores under build/char/), see
``characterize.py`` for the shape. The reader is strict (unbalanced braces, unterminated strings,
stray text -> ``LibertyError`` with file:line) and reads plain or gzip-compressed files:
``read(path) -> Group`` parses a whole file; ``LibertyFile.open(path)`` checks a large file's
structure in one scan and parses its cells on demand (``cell``, ``parse_all``). Repeated attributes
are all kept (``Group.all``), groups keep every name (``Group.names``, ``pins``), and
``table(lib, cell, pin, related, name)`` reads a timing table.
"""
from __future__ import annotations

import gzip
import re
import zlib
from dataclasses import dataclass, field
from pathlib import Path

from ..report import BadInput

SIG = 4          # significant digits of every table value


def fmt(x: float) -> str:
    """``x`` with SIG significant digits, plain decimal (no exponent), '-0' folded to '0'."""
    if x == 0 or abs(x) < 1e-12:
        return "0"
    s = f"{float(f'{x:.{SIG}g}'):.12f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _q(s: str) -> str:
    return f'"{s}"'


def _vals(v: list) -> str:
    return ", ".join(fmt(x) for x in v)


def _table(ind: str, kind: str, template: str, t: dict) -> list:
    """t: {"index_1": [...], "index_2": [...]?, "values": [[...]] or [...]}"""
    out = [f"{ind}{kind} ({_q(template)}) {{", f"{ind}    index_1({_q(_vals(t['index_1']))});"]
    if "index_2" in t:
        out.append(f"{ind}    index_2({_q(_vals(t['index_2']))});")
    rows = t["values"] if isinstance(t["values"][0], list) else [t["values"]]
    body = ", \\\n".join(f"{ind}        {_q(_vals(r))}" for r in rows)
    out.append(f"{ind}    values({body.lstrip()});")
    out.append(f"{ind}}}")
    return out


TEMPLATES = """\
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
"""


def header(libname: str, corner_name: str, vdd: float, temp: float, process: float = 1.0) -> list:
    v = fmt(vdd)
    return f"""\
library ({_q(libname)}) {{
    /* pollen_sc, characterized by pollen-audit (ngspice on the Magic R+C extraction). Generated: do not edit. */
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    default_operating_conditions : {_q(corner_name)};
    operating_conditions ({_q(corner_name)}) {{
        voltage : {v};
        process : {fmt(process)};
        temperature : {fmt(temp)};
        tree_type : "balanced_tree";
    }}
{TEMPLATES}    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", {v});
    voltage_map("VPWR", {v});
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : {fmt(process)};
    nom_temperature : {fmt(temp)};
    nom_voltage : {v};
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
""".splitlines()


PG = [("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
      ("VPWR", "primary_power", "VPB")]


def cell_lines(c: dict) -> list:
    """Liberty text of one characterized cell (dict from characterize.py)."""
    i1, i2, i3, i4 = " " * 8, " " * 12, " " * 16, " " * 20
    out = [f"    cell ({_q(c['name'])}) {{"]
    for lk in c.get("leakage", []):
        out += [f"{i1}leakage_power () {{", f"{i2}value : {fmt(lk['value'])};"]
        if lk.get("when"):
            out.append(f"{i2}when : {_q(lk['when'])};")
        out.append(f"{i1}}}")
    out.append(f"{i1}area : {fmt(c['area'])};")
    if c.get("footprint"):
        out.append(f"{i1}cell_footprint : {_q(c['footprint'])};")
    out.append(f"{i1}cell_leakage_power : {fmt(c.get('cell_leakage', 0.0))};")
    for attr in c.get("cell_attrs", []):           # e.g. "dont_touch : true" for physical cells
        out.append(f"{i1}{attr};")
    for grp in c.get("groups", []):                # e.g. ff ("IQ","IQ_N") { ... } from a kind plugin
        out += [i1 + l for l in grp]
    body = {p for p, _, _ in PG} if not c.get("pg_pins") else set(c["pg_pins"])
    for name, typ, bias in PG:
        if name not in body:
            continue
        out += [f"{i1}pg_pin ({_q(name)}) {{", f"{i2}pg_type : {_q(typ)};"]
        if bias and bias in body:
            out.append(f"{i2}related_bias_pin : {_q(bias)};")
        if typ in ("pwell", "nwell"):
            out.append(f"{i2}physical_connection : \"device_layer\";")
        out += [f"{i2}voltage_name : {_q(name)};", f"{i1}}}"]
    for p in c.get("pins", []):
        out.append(f"{i1}pin ({_q(p['name'])}) {{")
        if p["direction"] == "input":
            out.append(f"{i2}capacitance : {fmt(p['capacitance'])};")
            out.append(f"{i2}clock : {_q('true' if p.get('clock') else 'false')};")
            out.append(f"{i2}direction : \"input\";")
            out.append(f"{i2}fall_capacitance : {fmt(p['fall_capacitance'])};")
            for ip in p.get("internal_power", []):
                out += [f"{i2}internal_power () {{"]
                out += _table(i3, "fall_power", "power_inputs_1", ip["fall_power"])
                if ip.get("when"):
                    out.append(f"{i3}when : {_q(ip['when'])};")
                out += _table(i3, "rise_power", "power_inputs_1", ip["rise_power"])
                out.append(f"{i2}}}")
            out.append(f"{i2}max_transition : 1.5;")
            out += [f"{i2}related_ground_pin : \"VGND\";", f"{i2}related_power_pin : \"VPWR\";"]
            out.append(f"{i2}rise_capacitance : {fmt(p['rise_capacitance'])};")
        else:
            out.append(f"{i2}direction : \"output\";")
            if p.get("function"):
                out.append(f"{i2}function : {_q(p['function'])};")
        for ip in c.get("power", []):
            if ip["pin"] != p["name"]:
                continue
            out.append(f"{i2}internal_power () {{")
            out += _table(i3, "fall_power", "power_outputs_1", ip["fall_power"])
            out.append(f"{i3}related_pin : {_q(ip['related'])};")
            out += _table(i3, "rise_power", "power_outputs_1", ip["rise_power"])
            out.append(f"{i2}}}")
        if p["direction"] == "output":
            if p.get("max_capacitance"):
                out.append(f"{i2}max_capacitance : {fmt(p['max_capacitance'])};")
            if p.get("max_transition"):
                out.append(f"{i2}max_transition : {fmt(p['max_transition'])};")
            out += [f"{i2}related_ground_pin : \"VGND\";", f"{i2}related_power_pin : \"VPWR\";"]
        for t in c.get("timing", []):
            if t["pin"] != p["name"]:
                continue
            out.append(f"{i2}timing () {{")
            for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition",
                         "fall_constraint", "rise_constraint"):
                if name in t:
                    tmpl = t.get("template") or ("del_1_7_7" if name.startswith(("cell", "fall_t", "rise_t"))
                                                 else "vio_3_3_1")
                    out += _table(i3, name, tmpl, t[name])
                if name == "fall_transition":
                    out.append(f"{i3}related_pin : {_q(t['related'])};")
            if not any(k in t for k in ("fall_transition", "rise_transition")):
                out.append(f"{i3}related_pin : {_q(t['related'])};")
            if t.get("sense"):
                out.append(f"{i3}timing_sense : {_q(t['sense'])};")
            out.append(f"{i3}timing_type : {_q(t['type'])};")
            if t.get("when"):
                out.append(f"{i3}when : {_q(t['when'])};")
            out.append(f"{i2}}}")
        out.append(f"{i1}}}")
    out.append("    }")
    return out


def write(path, libname: str, corner_name: str, vdd: float, temp: float, cells: list) -> str:
    lines = header(libname, corner_name, vdd, temp)
    for c in sorted(cells, key=lambda c: c["name"]):
        lines.append("")
        lines += cell_lines(c)
    lines.append("}")
    text = "\n".join(lines) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


def cell_text(text: str, name: str) -> str | None:
    """The text of one cell group as ``write`` lays it out (from its ``cell`` line to its closing
    brace at the same indent), or None: for diffing a few regenerated cells against a whole file."""
    start = text.find(f"\n    cell ({_q(name)}) {{\n")
    if start < 0:
        return None
    end = text.find("\n    }\n", start + 1)
    return text[start + 1:end + 6]


# ----------------------------------------------------------------------------- reader

@dataclass
class Group:
    """One Liberty group ``kind (name, ...) { ... }``.

    ``names`` holds every name of the header (``pin (A, B)`` -> ["A", "B"]); ``name`` is the first, for
    the callers that expect one. ``attrs`` maps each simple/complex attribute to its LAST value (a
    Liberty reader's usual reading); ``all(attr)`` gives every value in file order (e.g. the library's
    ``voltage_map`` lines). ``groups`` keeps every sub-group in file order; ``line`` is the header's line."""
    kind: str
    name: str
    attrs: dict = field(default_factory=dict)       # simple and complex attributes (last wins)
    groups: list = field(default_factory=list)
    names: list = field(default_factory=list)
    line: int = 0
    repeated: dict = field(default_factory=dict)    # attr -> [every value] for attributes given more than once

    def __post_init__(self):
        if not self.names and self.name:
            self.names = [self.name]

    def find(self, kind: str, name: str | None = None) -> list:
        """Sub-groups of ``kind`` (and having ``name`` among their names)."""
        return [g for g in self.groups if g.kind == kind and (name is None or name in g.names)]

    def all(self, attr: str) -> list:
        """Every value of attribute ``attr`` in file order ([] if absent); ``attrs[attr]`` is the last."""
        if attr in self.repeated:
            return list(self.repeated[attr])
        return [self.attrs[attr]] if attr in self.attrs else []

    def set(self, attr: str, value) -> None:
        """Add one value of ``attr`` (the parser's way in: a repeated attribute keeps all its values)."""
        if attr in self.attrs:
            self.repeated.setdefault(attr, [self.attrs[attr]]).append(value)
        self.attrs[attr] = value


_TOK = re.compile(r'(\n)|[ \t\r\f\v]+|(/\*.*?\*/)|("[^"\\\n]*(?:\\.[^"\\\n]*)*")|([{}();:,])|(\\\n)'
                  r'|([^\s{}();:,"]+)', re.S)
_PUNCT = set("{}();:,")


class LibertyError(BadInput):
    """A Liberty file that cannot be read: ``file:line: what`` (exit 2 through the CLI)."""


def _tokens(text: str, source: str, line0: int = 1):
    """(token, line, indent of the token's line if the token is the first on it else None)."""
    line, bol, line_start, pos = line0, True, 0, 0
    for m in _TOK.finditer(text):
        if m.start() != pos:
            break                                    # a character no token begins with
        pos = m.end()
        k = m.lastindex
        if k is None:                                # blanks
            continue
        if k == 1:                                   # newline
            line += 1
            bol, line_start = True, pos
            continue
        tok = m.group(k)
        if k == 2 or k == 5:                         # comment, backslash-newline
            if "\n" in tok:
                line += tok.count("\n")
                bol, line_start = False, pos
            continue
        yield tok, line, (m.start() - line_start if bol else None)
        bol = False
        if k == 3 and "\n" in tok:
            line += tok.count("\n")
    if pos < len(text):
        rest = text[pos:].lstrip()
        what = "unterminated string" if rest[:1] == '"' else "unterminated comment" if rest[:2] == "/*" else \
               "cannot read"
        raise LibertyError(f"{source}:{line}: {what} at {text[pos:pos + 40].strip()!r}")


def _parse_into(root: Group, text: str, source: str, line0: int) -> None:
    """Parse the statements of ``text`` into ``root`` (attributes and groups). Strict: balanced braces,
    ``name : value ;`` simple attributes, ``name (args) ;`` complex attributes and ``name (args) { ... }``
    groups only; anything else raises ``LibertyError`` naming ``source`` and the line."""
    toks = list(_tokens(text, source, line0))
    stack = [(root, 0, 0)]           # (group, line opened, indent of its opening line)
    hint = None                      # first '}' whose indent differs from its group's opening line
    i, n = 0, len(toks)
    last_line = toks[-1][1] if toks else line0

    def err(line, what):
        raise LibertyError(f"{source}:{line}: {what}")
    while i < n:
        t, line, indent = toks[i]
        if t == "}":
            if len(stack) == 1:
                err(line, "'}' without an open group (one '{' too few or one '}' too many)")
            g, gl, gi = stack.pop()
            if hint is None and indent is not None and gi is not None and indent != gi:
                hint = (line, g, gl)
            i += 1
            continue
        if t == ";":
            i += 1
            continue
        if t in _PUNCT:
            err(line, f"unexpected {t!r}")
        nxt = toks[i + 1][0] if i + 1 < n else None
        if nxt == ":":
            if i + 2 >= n or toks[i + 2][0] in _PUNCT:
                err(line, f"attribute {t!r} has no value")
            stack[-1][0].set(t, toks[i + 2][0].strip('"'))
            i += 3
            if i < n and toks[i][0] == ";":
                i += 1
            continue
        if nxt == "(":
            j = i + 2
            args = []
            while j < n and toks[j][0] != ")":
                if toks[j][0] in ("{", "}", ";", "(", ":"):
                    err(toks[j][1], f"{t} (...: {toks[j][0]!r} before the closing ')'")
                if toks[j][0] != ",":
                    args.append(toks[j][0].strip('"'))
                j += 1
            if j >= n:
                err(line, f"{t} (...: no closing ')' before the end of the file")
            j += 1
            if j < n and toks[j][0] == "{":
                g = Group(t, args[0] if args else "", names=args, line=line)
                stack[-1][0].groups.append(g)
                stack.append((g, line, indent))
                i = j + 1
            else:
                stack[-1][0].set(t, args)
                i = j
            continue
        err(line, f"expected ':' or '(' after {t!r}, found {nxt!r}" if nxt else f"{t!r} at the end of the file")
    if len(stack) > 1:
        opened = ", ".join(f"{x.kind} ({x.name}) line {xl}" for x, xl, _ in stack[1:])
        if hint:
            hl, hg, hgl = hint
            err(hl, f"unbalanced braces: this '}}' closes {hg.kind} ({hg.name}) opened at line {hgl} at another "
                    f"indent (a '}}' is probably missing above it); the file ends with {len(stack) - 1} group(s) "
                    f"unclosed: {opened}")
        err(last_line, f"unbalanced braces: the file ends inside {len(stack) - 1} group(s): {opened}")


def parse(text: str, source: str = "<liberty>", line0: int = 1) -> Group:
    """The one top-level group of ``text`` (strict, see ``_parse_into``; ``line0`` is the line of
    text[0]): errors raise ``LibertyError`` naming ``source`` and the line."""
    root = Group("root", "")
    _parse_into(root, text, source, line0)
    if not root.groups:
        raise LibertyError(f"{source}:{line0}: no Liberty group")
    if len(root.groups) > 1:
        g = root.groups[1]
        raise LibertyError(f"{source}:{g.line or line0}: {len(root.groups)} top-level groups ({root.groups[0].kind}, "
                           f"{g.kind} ({g.name}) ...): one expected")
    if root.attrs:
        a = next(iter(root.attrs))
        raise LibertyError(f"{source}:{line0}: attribute {a!r} outside the {root.groups[0].kind} group")
    return root.groups[0]


def read_text(path) -> str:
    """The text of a Liberty file, plain or gzip-compressed (recognised by its magic bytes, whatever the
    name). A file that is neither UTF-8 text nor gzip raises ``LibertyError`` naming the file."""
    p = Path(path)
    try:
        data = p.read_bytes()
    except OSError as e:
        raise LibertyError(f"{p}: cannot read: {e.strerror or e}") from None
    if data[:2] == b"\x1f\x8b":
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError, zlib.error) as e:
            raise LibertyError(f"{p}: a damaged gzip file: {e}") from None
        what = "gzip-compressed data that is not text"
    else:
        what = "neither text nor gzip" + (" (named .gz, but without the gzip magic bytes)"
                                          if p.name.endswith(".gz") else "")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        raise LibertyError(f"{p}: {what}: byte 0x{data[e.start]:02x} at offset {e.start} is not UTF-8") from None
    nul = text.find("\0")
    if nul >= 0:
        raise LibertyError(f"{p}: {what}: a NUL byte at offset {nul}")
    return text


def read(path) -> Group:
    """Parse a whole Liberty file, plain or .gz (``LibertyError``, a ``BadInput``, names the file and
    line of a problem). For large kit files ``LibertyFile`` checks the structure and parses cells on
    demand."""
    return parse(read_text(path), str(Path(path)))


def numbers(arg) -> list:
    """values("1, 2", "3, 4") -> [[1, 2], [3, 4]]; index_1("1, 2") -> [1, 2]."""
    rows = [[float(x) for x in s.replace("\\", " ").split(",") if x.strip()] for s in arg]
    return rows if len(rows) > 1 else rows[0]


def cell(lib: Group, name: str) -> Group | None:
    g = lib.find("cell", name)
    return g[0] if g else None


def pins(c: Group, lib: Group | None = None) -> list:
    """(name, group) for every pin name of cell ``c``: ``pin (A, B)`` gives A and B; the pins inside
    ``bus`` and ``bundle`` groups are included (the bus/bundle group itself is not a pin). A bus with no pin
    groups of its own stands for its bits: with the library group ``lib``, its ``bus_type`` (a library
    ``type`` group: bit_from, bit_to) gives ``D[3]`` ... ``D[0]``, each carried by the bus group."""
    out = []
    for g in c.groups:
        if g.kind == "pin":
            out += [(n, g) for n in g.names]
        elif g.kind in ("bus", "bundle"):
            members = [(n, p) for p in g.find("pin") for n in p.names]
            if not members and g.kind == "bus" and lib is not None:
                members = [(f"{n}[{i}]", g) for n in g.names for i in bus_bits(lib, g.attrs.get("bus_type"))]
            out += members
    return out


def bus_bits(lib: Group, type_name: str | None) -> list:
    """The bit indices of a library ``type`` (bit_from first), or [] when the type is not defined."""
    t = lib.find("type", type_name) if type_name else []
    if not t or "bit_from" not in t[0].attrs or "bit_to" not in t[0].attrs:
        return []
    a, b = int(float(t[0].attrs["bit_from"])), int(float(t[0].attrs["bit_to"]))
    return list(range(a, b - 1, -1)) if a >= b else list(range(a, b + 1))


def pin(c: Group, name: str) -> Group | None:
    """The pin group of cell ``c`` that carries ``name`` (through multi-name pins, buses, bundles)."""
    return next((g for n, g in pins(c) if n == name), None)


def timing(lib: Group, cell_name: str, pin_name: str, related: str, ttype: str | None = None) -> Group | None:
    c = cell(lib, cell_name)
    if c is None:
        return None
    for n, p in pins(c):
        if n != pin_name:
            continue
        for t in p.find("timing"):
            if related in t.attrs.get("related_pin", "").split() and \
                    (ttype is None or t.attrs.get("timing_type") == ttype):
                return t
    return None


def table(lib: Group, cell_name: str, pin: str, related: str, name: str, ttype: str | None = None) -> dict | None:
    """{"index_1", "index_2"?, "values"} of a timing table, or None."""
    t = timing(lib, cell_name, pin, related, ttype)
    if t is None or not t.find(name):
        return None
    g = t.find(name)[0]
    out = {"index_1": numbers(g.attrs["index_1"]), "values": numbers(g.attrs["values"])}
    if "index_2" in g.attrs:
        out["index_2"] = numbers(g.attrs["index_2"])
    return out


def lookup(tab: dict, x: float, y: float | None = None) -> float:
    """Bilinear interpolation (and extrapolation at the edges) in a table."""
    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k]) if len(idx) > 1 else 0.0
    vals = tab["values"]
    if "index_2" not in tab:
        vals = vals if not isinstance(vals[0], list) else vals[0]
        k, f = seg(tab["index_1"], x)
        return vals[k] + f * (vals[k + 1] - vals[k])
    i, fi = seg(tab["index_1"], x)
    j, fj = seg(tab["index_2"], y)
    a = vals[i][j] + fj * (vals[i][j + 1] - vals[i][j])
    b = vals[i + 1][j] + fj * (vals[i + 1][j + 1] - vals[i + 1][j])
    return a + fi * (b - a)


# ----------------------------------------------------------------------------- a whole large file
# One regex pass over the file that stops at every brace and comment (strings, one line each as the
# tokenizer reads them, are skipped as wholes inside the regex, so a brace in a string is not counted;
# an unterminated string or comment is an event, and an error): the structural scan of LibertyFile.
_EVENT = re.compile(r'(?:[^"{}/]++|"[^"\\\n]*+(?:\\.[^"\\\n]*+)*+"|/(?!\*))*+'
                    r'(?:([{}])|(/\*.*?\*/)|(")|(/\*))', re.S)
_HEADER = re.compile(r'\s*([A-Za-z_][\w.]*)\s*\(([^(){};]*)\)\s*')
_CELL_HEAD = re.compile(r'\s*cell\s*\(')
_DEEP = ("group", [], 0, 0)          # a group below the library's children (parsed with its cell)
_SEMI = re.compile(r'"[^"\\]*(?:\\.[^"\\]*)*"|;')


@dataclass
class _Span:
    """A group found by the scan: header kind and names, text span [start, end), line of its header."""
    kind: str
    names: list
    start: int
    end: int
    line: int


class LibertyFile:
    """A whole Liberty file (plain or .gz), its structure checked by one scan, its cells parsed on demand:
    ``LibertyFile.open(path).cell(name)``.

    The scan (``_scan``) walks every string, comment and brace of the file: braces must balance, strings
    and comments must end, there is one top-level group, every ``cell`` group sits directly in it (a
    ``cell`` found deeper means a '}' is missing in the cell before; one found outside means a '}' too
    many). The library's own statements (everything but the cells: units, templates, voltage_map ...)
    are parsed strictly at once into ``library``; each cell is parsed strictly when first asked for
    (``cell``), or all of them by ``parse_all``. Files are kept per process, keyed on path, size, mtime."""
    _open: dict = {}

    def __init__(self, path: Path):
        self.path = Path(path)
        self.source = str(self.path)
        self.text = read_text(self.path)
        self.spans: list = []            # the cell groups, in file order
        self._by_name: dict = {}
        self.library = self._scan()
        self.templates = {g.name: g.attrs.get("variable_1", "") for g in self.library.find("lu_table_template")}
        self._cells: dict = {}

    @classmethod
    def open(cls, path) -> "LibertyFile":
        try:
            st = Path(path).stat()
        except OSError as e:
            raise LibertyError(f"{path}: cannot read: {e.strerror or e}") from None
        key = (str(path), st.st_size, st.st_mtime_ns)
        if key not in cls._open:
            cls._open[key] = cls(Path(path))
        return cls._open[key]

    # --- the scan
    def _line(self, pos: int) -> int:
        return self.text.count("\n", 0, pos) + 1

    def _err(self, pos: int, what: str):
        raise LibertyError(f"{self.source}:{self._line(pos)}: {what}")

    def _header(self, last: int, brace: int) -> tuple:
        """(kind, names, start) of the group whose '{' is at ``brace``: the header is what follows the
        last ';' (outside strings) after ``last``, the end of the previous brace or comment."""
        start = self.text.rfind(";", last, brace) + 1 or last
        if self.text.count('"', start, brace) % 2:         # that ';' sits in a string: find the real one
            semis = [m.end() for m in _SEMI.finditer(self.text, last, brace) if m.group(0) == ";"]
            start = semis[-1] if semis else last
        m = _HEADER.fullmatch(self.text, start, brace)
        if m is None:
            self._err(brace, "'{' without a group header 'name (...)' before it")
        names = [a.strip().strip('"') for a in m.group(2).split(",") if a.strip()]
        return m.group(1), names, m.start(1)

    def _scan(self) -> Group:
        text, src = self.text, self.source
        stack: list = []                 # (kind, names, header start, brace) of the open groups
        last = 0                         # end of the last brace or comment
        lib = None
        pieces: list = []                # [start, end) of the library's own statements (between cells)
        piece_start = None
        for m in _EVENT.finditer(text):
            b, _, uq, uc = m.groups()
            if uq or uc:
                self._err(m.end() - len(uq or uc), "unterminated " + ("string" if uq else "comment"))
            if b == "{":
                if len(stack) >= 2:          # inside a cell: only a misplaced 'cell' header matters here
                    brace = m.end() - 1
                    if not _CELL_HEAD.match(text, text.rfind(";", last, brace) + 1 or last):
                        stack.append(_DEEP)
                        last = m.end()
                        continue
                kind, names, hstart = self._header(last, m.end() - 1)
                if not stack and lib is not None:
                    self._err(hstart, f"a second top-level group {kind} ({', '.join(names)}) after "
                                      f"{lib[0]} ({', '.join(lib[1])}) closed at line {self._line(lib[3])}"
                                      + (" (one '}' too many above?)" if kind == "cell" else ""))
                if kind == "cell" and len(stack) != 1:
                    self._nested_cell(stack, kind, names, hstart)
                if len(stack) == 1 and kind == "cell":
                    pieces.append((piece_start, hstart))
                if not stack:
                    lib = (kind, names, hstart, None)
                    piece_start = m.end()
                stack.append((kind, names, hstart, m.end() - 1))
            elif b == "}":
                if not stack:
                    self._err(m.end() - 1, "'}' without an open group (one '{' too few or one '}' too many)")
                kind, names, hstart, _ = stack.pop()
                if len(stack) == 1 and kind == "cell":
                    self.spans.append(_Span(kind, names, hstart, m.end(), 0))
                    piece_start = m.end()
                elif not stack:
                    lib = (*lib[:3], m.end() - 1)
                    pieces.append((piece_start, m.end() - 1))
            last = m.end()
        if stack:
            self._unclosed(stack)
        if lib is None:
            raise LibertyError(f"{src}:1: no Liberty group")
        lib_start = lib[2]
        for what, a, b in (("before", 0, lib_start), ("after", lib[3] + 1, len(text))):
            junk = re.sub(r"/\*.*?\*/", "", text[a:b], flags=re.S).strip()
            if junk:
                self._err(a + text[a:b].find(junk[:20]) if junk[:20] in text[a:b] else a,
                          f"text {what} the {lib[0]} group: {junk[:40]!r}")
        return self._library(lib, lib_start, pieces)

    def _library(self, lib: tuple, lib_start: int, pieces: list) -> Group:
        """The library group with its own statements parsed (strictly) and the cells' lines set."""
        text = self.text
        g = Group(lib[0], lib[1][0] if lib[1] else "", names=list(lib[1]), line=self._line(lib_start))
        spans = iter(self.spans)
        pos, line = 0, 1
        for a, b in pieces:
            line += text.count("\n", pos, a)
            pos = a
            _parse_into(g, text[a:b], self.source, line)
            sp = next(spans, None)
            if sp is not None:
                line += text.count("\n", pos, sp.start)
                pos = sp.start
                sp.line = line
                for n in sp.names:
                    self._by_name.setdefault(n, sp)
        return g

    def _nested_cell(self, stack: list, kind: str, names: list, hstart: int):
        """A cell header at the wrong depth: name the cell it sits in and where its '}' goes missing."""
        where = f"cell ({', '.join(names)})"
        if not stack:
            self._err(hstart, f"{where} outside the library group (one '}}' too many above it)")
        outer = next((x for x in stack[1:] if x[0] == "cell"), stack[-1])
        ol = self._line(outer[2])
        hint = ""
        try:
            parse(self.text[outer[2]:hstart], self.source, ol)
        except LibertyError as e:
            m = re.search(r":(\d+): unbalanced braces: (this '}' closes .*? at another indent)", str(e))
            hint = f" (the '}}' at line {m.group(1)} {m.group(2)[9:]}: the missing '}}' is above it)" if m else ""
        self._err(hstart, f"unbalanced braces: {where} is inside {outer[0]} ({', '.join(outer[1])}) opened "
                          f"at line {ol}: a '}}' is missing in it{hint}")

    def _unclosed(self, stack: list):
        opened = ", ".join(f"{k} ({', '.join(n)}) line {self._line(h)}" for k, n, h, _ in stack if k != _DEEP[0])
        deep = sum(1 for x in stack if x is _DEEP)
        opened += f" and {deep} group(s) inside" if deep else ""
        self._err(len(self.text.rstrip()), f"unbalanced braces: the file ends inside {len(stack)} group(s): {opened}")

    # --- cells
    def names(self) -> list:
        """Every cell name, in file order (a ``cell (a, b)`` group gives both)."""
        return [n for sp in self.spans for n in sp.names]

    def cell(self, name: str) -> Group | None:
        sp = self._by_name.get(name)
        if sp is None:
            return None
        key = sp.start
        if key not in self._cells:
            self._cells[key] = parse(self.text[sp.start:sp.end], self.source, sp.line)
        return self._cells[key]

    def parse_all(self) -> Group:
        """The whole library: its own statements and every cell (each parsed strictly), in file order
        of the cells after the library's statements."""
        lib = Group(self.library.kind, self.library.name, dict(self.library.attrs), list(self.library.groups),
                    list(self.library.names), self.library.line,
                    {k: list(v) for k, v in self.library.repeated.items()})
        lib.groups += [self.cell(sp.names[0]) for sp in self.spans]
        return lib

    def value(self, grp: Group, slew_ns: float, load_pf: float) -> float:
        """A delay table read at (input slew, load), whatever the template's axis order."""
        tab = {"index_1": numbers(grp.attrs["index_1"]), "values": numbers(grp.attrs["values"])}
        if "index_2" in grp.attrs:
            tab["index_2"] = numbers(grp.attrs["index_2"])
        first = self.templates.get(grp.name, "input_net_transition")
        x, y = (load_pf, slew_ns) if "capacitance" in first else (slew_ns, load_pf)
        return lookup(tab, x, y if "index_2" in tab else None)
