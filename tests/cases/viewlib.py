"""Test helper: every view of a few sky130_fd_sc_hd cells, cut out of the kit at test time.

``make_views(dirpath, cells)`` writes into `dirpath` the GDS and LEF (``hdlib.make_lib``), the Liberty
files of three corners (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95: the library header and the cells'
groups), the Verilog (the kit's primitives.v copied, and each cell's `ifndef block of sky130_fd_sc_hd.v),
the SPICE and the CDL (each cell's .subckt), and returns {view: [paths]}. Nothing from the kit is
stored in the repository; the tests damage these copies.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import hdlib

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def liberty_cells(text: str, cells) -> str:
    """The library header (up to its first cell group), the named cells' groups and the closing brace."""
    first = re.search(r'^\s*cell\s*\(', text, re.M).start()
    out = [text[:first]]
    for c in cells:
        m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(c) + r'"?\s*\)\s*\{', text, re.M)
        depth, i = 0, m.end() - 1
        for mm in re.finditer(r"[{}]", text[i:]):
            depth += 1 if mm.group(0) == "{" else -1
            if depth == 0:
                out.append(text[m.start():i + mm.end()] + "\n")
                break
    return "".join(out) + "}\n"


def verilog_cells(text: str, cells) -> str:
    out = []
    for c in cells:
        g = c.upper() + "_V"
        m = re.search(r"^`ifndef " + re.escape(g) + r"\n.*?^`endif\s*//\s*" + re.escape(g) + r"\n", text, re.S | re.M)
        out.append(m.group(0))
    return "\n".join(out)


def subckts(text: str, cells) -> str:
    out = []
    for c in cells:
        m = re.search(r"^\.subckt\s+" + re.escape(c) + r"\s.*?^\.ends.*?$", text, re.S | re.M | re.I)
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def make_views(d: Path, cells) -> dict:
    d = Path(d)
    gds, lef = hdlib.make_lib(d, cells)
    views = {"gds": [gds], "lef": [lef], "liberty": [], "verilog": [], "spice": [], "cdl": []}
    for corner in CORNERS:
        p = d / f"sky130_fd_sc_hd__{corner}.lib"
        p.write_text(liberty_cells((hdlib.HD / f"lib/sky130_fd_sc_hd__{corner}.lib").read_text(), cells))
        views["liberty"].append(p)
    prim = Path(shutil.copy(hdlib.HD / "verilog/primitives.v", d / "primitives.v"))
    v = d / "cells.v"
    v.write_text(verilog_cells((hdlib.HD / "verilog/sky130_fd_sc_hd.v").read_text(), cells))
    views["verilog"] = [prim, v]
    for kind, src in (("spice", "spice/sky130_fd_sc_hd.spice"), ("cdl", "cdl/sky130_fd_sc_hd.cdl")):
        p = d / f"cells.{kind}"
        p.write_text(subckts((hdlib.HD / src).read_text(), cells))
        views[kind] = [p]
    return views


def args(views: dict) -> list:
    out = []
    for kind, paths in views.items():
        if paths:
            out += [f"--{kind}", *[str(p) for p in paths]]
    return out


def edit_cell(path: Path, cell: str, old: str, new: str, group=r'cell\s*\(\s*"?{}"?\s*\)'):
    """Replace the first `old` after the start of `cell`'s group (Liberty) in `path`."""
    text = Path(path).read_text()
    m = re.search(group.format(re.escape(cell)), text)
    i = text.index(old, m.end())
    Path(path).write_text(text[:i] + new + text[i + len(old):])
