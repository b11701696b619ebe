"""Test helper: a small library copied at test time from the kit's sky130_fd_sc_hd.

``make_lib(dirpath, cells)`` writes ``lib.gds`` (the named cells only) and ``lib.lef`` (their
MACRO blocks) into `dirpath` and returns the two paths. Nothing from the kit is stored in the
repository; the damage helpers edit those copies.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
HD = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
HD_GDS = HD / "gds/sky130_fd_sc_hd.gds"
HD_LEF = HD / "lef/sky130_fd_sc_hd.lef"
HD_TLEF = HD / "techlef/sky130_fd_sc_hd__nom.tlef"
P = "sky130_fd_sc_hd__"


def have_pdk() -> bool:
    return HD_GDS.is_file() and HD_LEF.is_file()


def make_lib(d: Path, cells) -> tuple[Path, Path]:
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(HD_GDS))
    keep = {src.cell(c).cell_index() for c in cells}
    for ci in list(keep):
        keep |= set(src.cell(ci).called_cells())
    for c in [c for c in src.each_cell() if c.cell_index() not in keep]:
        c.delete()
    gds = d / "lib.gds"
    src.write(str(gds))
    text = HD_LEF.read_text()
    out = ["VERSION 5.7 ;", '  BUSBITCHARS "[]" ;', '  DIVIDERCHAR "/" ;']
    for c in cells:
        m = re.search(r"^MACRO " + re.escape(c) + r"\n.*?^END " + re.escape(c) + r"\n", text, re.S | re.M)
        out.append(m.group(0))
    out.append("END LIBRARY")
    lef = d / "lib.lef"
    lef.write_text("\n".join(out) + "\n")
    return gds, lef


def edit_gds(gds: Path, fn):
    """Load `gds`, call fn(layout), write it back."""
    ly = db.Layout()
    ly.read(str(gds))
    fn(ly)
    ly.write(str(gds))


def macro_block(lef: Path, cell: str) -> tuple[str, str]:
    text = lef.read_text()
    m = re.search(r"^MACRO " + re.escape(cell) + r"\n.*?^END " + re.escape(cell) + r"\n", text, re.S | re.M)
    return text, m.group(0)


def edit_macro(lef: Path, cell: str, old: str, new: str):
    text, block = macro_block(lef, cell)
    assert old in block, f"{old!r} not in MACRO {cell}"
    lef.write_text(text.replace(block, block.replace(old, new, 1)))
