"""Verilog cell models: module ports, their directions and supply nets (no elaboration).

``read_verilog(path) -> View``: one ``CellPins`` per module definition (the kit's files define each
cell once per `ifdef branch: FUNCTIONAL x USE_POWER_PINS), with the ports in declaration order, their
direction (INPUT/OUTPUT/INOUT) and the nets the body declares ``supply0`` / ``supply1`` (the kit's
models without power ports declare VPWR, VGND, VPB, VNB that way). ``CellPins`` and ``View`` are shared
with the Liberty pin reader of the lefgds check.
"""
from __future__ import annotations

import bisect
import gzip
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..report import BadInput
from .gds import show_path

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")


@dataclass
class CellPins:
    """The pins of one cell as one view (a Verilog module or a Liberty cell group) declares them."""
    cell: str
    where: str                                    # file:line for messages
    pins: dict = field(default_factory=dict)      # name -> INPUT/OUTPUT/INOUT (None if undeclared)
    power: set = field(default_factory=set)       # Liberty pg_pin names
    supplies: dict = field(default_factory=dict)  # Verilog: net declared supply0/supply1 in the body -> 0/1


@dataclass
class View:
    kind: str                                     # "verilog" | "liberty"
    path: Path
    cells: dict = field(default_factory=dict)     # cell -> [CellPins] (a module may be defined per `ifdef)


def blank_keep_lines(m) -> str:
    """Replacement keeping the line count of a removed comment or string."""
    return "\n" * m.group(0).count("\n") + " "


class LineIndex:
    """Line number of an offset in `text` (bisect over the newline offsets: the kit's files are 10 MB)."""

    def __init__(self, text: str):
        self.nl = [m.start() for m in re.finditer("\n", text)]

    def __call__(self, pos: int) -> int:
        return bisect.bisect_left(self.nl, pos) + 1


def read_text(path: Path, kind: str) -> str:
    if not path.is_file():
        raise BadInput(f"{path}: {kind} file not found")
    raw = path.read_bytes()
    if raw[:2] == b"\x1f\x8b":
        try:
            raw = gzip.decompress(raw)
        except (OSError, EOFError) as e:
            raise BadInput(f"{path}: unreadable gzip ({e})") from None
    if not raw.strip():
        raise BadInput(f"{path}: {kind} file is empty")
    try:
        return raw.decode("ascii")
    except UnicodeDecodeError:
        if b"\x00" in raw[:4096]:
            raise BadInput(f"{path}: not a text {kind} file") from None
        return raw.decode("latin-1")


_V_COMMENT = re.compile(r'//[^\n]*|/\*.*?\*/|"(?:[^"\\\n]|\\.)*"', re.S)
_V_MODULE = re.compile(r"\b(?:macro)?module\s+([A-Za-z_][\w$]*)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?"
                       r"(?:\(([^;]*)\))?\s*;(.*?)\bendmodule\b", re.S)
_V_SUPPLY = re.compile(r"\bsupply([01])\b([^;]*);")
_V_DECL = re.compile(r"\b(input|output|inout)\b([^;]*);")
_V_NOISE = re.compile(r"\[[^\]]*\]|\b(?:wire|reg|logic|signed|unsigned|tri|wand|wor|var|supply0|supply1)\b")


def _v_names(decl: str) -> list:
    """Identifiers of one declaration list ('wire [3:0] a, b = 1'): ranges and net types dropped."""
    out = []
    for part in _V_NOISE.sub(" ", decl).split(","):
        part = part.split("=")[0].strip()
        if re.fullmatch(r"\\?[A-Za-z_][\w$]*", part):
            out.append(part.lstrip("\\"))
    return out


_V_RANGE = re.compile(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]")


def _v_range(decl: str):
    """(msb, lsb) of a declaration's leading constant range ('[3:0] D'), or None."""
    m = _V_RANGE.search(decl)
    return (int(m.group(1)), int(m.group(2))) if m else None


def _v_bits(names: list, rng) -> list:
    """Vector names expanded to their bits in declaration order ('D' [3:0] -> D[3] .. D[0])."""
    if rng is None:
        return list(names)
    step = -1 if rng[0] >= rng[1] else 1
    return [f"{n}[{i}]" for n in names for i in range(rng[0], rng[1] + step, step)]


def read_verilog(path) -> View:
    """Module port lists and directions, ANSI (module m (input A, output X);) or not (ports in the
    header, input/output/inout in the body). Comments, strings and `directives are skipped;
    a module defined more than once (the kit's `ifdef variants) gives one entry per definition."""
    path = Path(path)
    text = _V_COMMENT.sub(blank_keep_lines, read_text(path, "Verilog"))
    text = re.sub(r"`[^\n]*", " ", text)
    _line = LineIndex(text)
    view = View("verilog", path)
    starts = [mm.start() for mm in re.finditer(r"\b(?:macro)?module\b", text)]
    ends = {mm.start() for mm in _V_MODULE.finditer(text)}
    for s in starts:
        if s not in ends:
            raise BadInput(f"{path}:{_line(s)}: module header or endmodule not found")
    for mm in _V_MODULE.finditer(text):
        name, header, body = mm.group(1), mm.group(2) or "", mm.group(3)
        cp = CellPins(name, f"{show_path(path)}:{_line(mm.start())}")
        if re.search(r"\b(input|output|inout)\b", header):
            cur, rng = None, None
            for part in header.split(","):
                d = re.match(r"\s*(input|output|inout)\b", part)
                if d:
                    cur, rng = d.group(1).upper(), _v_range(part)
                    part = part[d.end():]
                elif _V_NOISE.search(part):
                    rng = _v_range(part)
                for n in _v_bits(_v_names(part), rng):
                    cp.pins[n] = cur
        else:
            for part in header.split(","):
                part = part.strip()
                if part:
                    cp.pins[part.lstrip("\\").split("[")[0].strip()] = None
            for d in _V_DECL.finditer(body):
                rng = _v_range(d.group(2))
                for n in _v_names(d.group(2)):
                    if n not in cp.pins:
                        continue
                    if rng is None:
                        cp.pins[n] = d.group(1).upper()
                    else:                       # a vector port: its bits replace the name, in place
                        bits = _v_bits([n], rng)
                        cp.pins = {k2: v2 for k, v in cp.pins.items()
                                   for k2, v2 in ([(b, d.group(1).upper()) for b in bits] if k == n else [(k, v)])}
        for d in _V_SUPPLY.finditer(body):
            for n in _v_names(d.group(2)):
                cp.supplies[n] = int(d.group(1))
        view.cells.setdefault(name, []).append(cp)
    if not view.cells:
        raise BadInput(f"{path}: no Verilog module found")
    return view
