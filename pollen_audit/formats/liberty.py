"""Liberty (.lib) writing and reading for pollen_sc, in sky130_fd_sc_hd's conventions.

Units as the kit's: time 1 ns, capacitance 1 pF, voltage 1 V, leakage 1 nW, internal energy in
pJ (V x pF; ``switching_power_split_model`` as the kit: internal energy = supply energy - C V^2 / 2
for each output edge). Delays 50 % -> 50 %, transitions 20 % -> 80 % (slew_derate 1.0).

Numbers are written with ``SIG`` significant digits so that a regeneration on another machine
gives the same text (the committed file is diffed against the regenerated one).

The writer takes plain dicts (the JSON the characterizer stores under build/char/), see
``characterize.py`` for the shape. The reader is a small group parser sufficient for the kit's
files and ours: ``read(path) -> Group`` and ``table(lib, cell, pin, related, name)``.
"""
from __future__ import annotations

import re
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
    kind: str
    name: str
    attrs: dict = field(default_factory=dict)       # simple and complex attributes (last wins)
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]


_TOK = re.compile(r'[ \t\r\f\v]*(?:(\n)|(/\*.*?\*/)|("(?:[^"\\\n]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)
_PUNCT = set("{}();:,")


class LibertyError(BadInput):
    """A Liberty file that cannot be read: ``file:line: what`` (exit 2 through the CLI)."""


def _tokens(text: str, source: str, line0: int = 1):
    """(token, line, indent of the token's line if the token is the first on it else None)."""
    pos, n, line = 0, len(text), line0
    bol = True                       # at the beginning of a line (only blanks so far)
    line_start = 0
    while pos < n:
        m = _TOK.match(text, pos)
        if not m:
            if text[pos:].strip() == "":
                return
            what = "unterminated string" if text[pos:].lstrip()[:1] == '"' else \
                   "unterminated comment" if text[pos:].lstrip()[:2] == "/*" else "cannot read"
            raise LibertyError(f"{source}:{line}: {what} at {text[pos:pos + 40].strip()!r}")
        pos = m.end()
        if m.group(1):
            line += 1
            bol, line_start = True, pos
            continue
        if m.group(2) or m.group(5):
            line += m.group(0).count("\n")
            if m.group(5) or "\n" in m.group(2):
                bol, line_start = False, pos
            continue
        tok = m.group(3) or m.group(4) or m.group(6)
        tok_start = m.start(3) if m.group(3) else m.start(4) if m.group(4) else m.start(6)
        indent = tok_start - line_start if bol else None
        bol = False
        yield tok, line, indent
        if m.group(3):
            line += tok.count("\n")


def parse(text: str, source: str = "<liberty>", line0: int = 1) -> Group:
    """The first top-level group of ``text``. Strict: balanced braces, ``name : value ;`` simple
    attributes, ``name (args) ;`` complex attributes and ``name (args) { ... }`` groups only; anything
    else raises ``LibertyError`` naming ``source`` and the line (``line0`` is the line of text[0])."""
    toks = list(_tokens(text, source, line0))
    root = Group("root", "")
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
            stack[-1][0].attrs[t] = toks[i + 2][0].strip('"')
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
                g = Group(t, args[0] if args else "")
                stack[-1][0].groups.append(g)
                stack.append((g, line, indent))
                i = j + 1
            else:
                stack[-1][0].attrs[t] = args
                i = j
            continue
        err(line, f"expected ':' or '(' after {t!r}, found {nxt!r}" if nxt else f"{t!r} at the end of the file")
    if len(stack) > 1:
        g, gl, _ = stack[-1]
        opened = ", ".join(f"{x.kind} ({x.name}) line {xl}" for x, xl, _ in stack[1:])
        if hint:
            hl, hg, hgl = hint
            err(hl, f"unbalanced braces: this '}}' closes {hg.kind} ({hg.name}) opened at line {hgl} at another "
                    f"indent (a '}}' is probably missing above it); the file ends with {len(stack) - 1} group(s) "
                    f"unclosed: {opened}")
        err(last_line, f"unbalanced braces: the file ends inside {len(stack) - 1} group(s): {opened}")
    if not root.groups:
        err(line0, "no Liberty group")
    if len(root.groups) > 1:
        g = root.groups[1]
        err(line0, f"{len(root.groups)} top-level groups ({root.groups[0].kind}, {g.kind} ({g.name}) ...): "
                   f"one expected")
    return root.groups[0]


def read(path) -> Group:
    """Parse a Liberty file (``LibertyError``, a ``BadInput``, names the file and line of a problem)."""
    p = Path(path)
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{p}: cannot read: {e}") from None
    return parse(text, str(p))


def numbers(arg) -> list:
    """values("1, 2", "3, 4") -> [[1, 2], [3, 4]]; index_1("1, 2") -> [1, 2]."""
    rows = [[float(x) for x in s.replace("\\", " ").split(",") if x.strip()] for s in arg]
    return rows if len(rows) > 1 else rows[0]


def cell(lib: Group, name: str) -> Group | None:
    g = lib.find("cell", name)
    return g[0] if g else None


def timing(lib: Group, cell_name: str, pin: str, related: str, ttype: str | None = None) -> Group | None:
    c = cell(lib, cell_name)
    if c is None:
        return None
    for p in c.find("pin", pin):
        for t in p.find("timing"):
            if t.attrs.get("related_pin") == related and (ttype is None or t.attrs.get("timing_type") == ttype):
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


# ----------------------------------------------------------------------------- one cell of a large file
class LibertyFile:
    """A Liberty file read once, its cell groups parsed on demand (a 72 MB kit file is not parsed whole):
    ``LibertyFile.open(path).cell(name)``. Files are kept per process, keyed on path, size and mtime."""
    _open: dict = {}

    def __init__(self, path: Path):
        self.path = Path(path)
        try:
            self.text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise LibertyError(f"{self.path}: cannot read: {e}") from None
        head = self.text[:max(0, self.text.find("\n    cell ("))]
        self.templates = {m.group(1): m.group(2) for m in re.finditer(
            r'lu_table_template\s*\(\s*"?([\w.]+)"?\s*\)\s*\{\s*variable_1\s*:\s*"?(\w+)"?', head)}
        self._cells: dict = {}

    @classmethod
    def open(cls, path) -> "LibertyFile":
        st = Path(path).stat()
        key = (str(path), st.st_size, st.st_mtime_ns)
        if key not in cls._open:
            cls._open[key] = cls(Path(path))
        return cls._open[key]

    def cell(self, name: str) -> Group | None:
        if name not in self._cells:
            m = re.search(r'\n\s*cell \(\s*"?' + re.escape(name) + r'"?\s*\) \{', self.text)
            if not m:
                self._cells[name] = None
            else:
                line = self.text.count("\n", 0, m.start()) + 2
                end = _group_end(self.text, m.end() - 1, str(self.path), line)
                self._cells[name] = parse(self.text[m.start() + 1:end], str(self.path), line)
        return self._cells[name]

    def value(self, grp: Group, slew_ns: float, load_pf: float) -> float:
        """A delay table read at (input slew, load), whatever the template's axis order."""
        tab = {"index_1": numbers(grp.attrs["index_1"]), "values": numbers(grp.attrs["values"])}
        if "index_2" in grp.attrs:
            tab["index_2"] = numbers(grp.attrs["index_2"])
        first = self.templates.get(grp.name, "input_net_transition")
        x, y = (load_pf, slew_ns) if "capacitance" in first else (slew_ns, load_pf)
        return lookup(tab, x, y if "index_2" in tab else None)


def _group_end(text: str, brace: int, source: str, line: int) -> int:
    """Index just past the '}' that closes the '{' at `brace` (Liberty strings hold no braces)."""
    depth = 0
    for m in re.compile(r"[{}]").finditer(text, brace):
        depth += 1 if m.group(0) == "{" else -1
        if depth == 0:
            return m.end()
    raise LibertyError(f"{source}:{line}: unbalanced braces: the group opened here is never closed")

