"""Test helper: wrap a library GDS's cells the way hdll's GDS is built.

``wrap_cells(src, dst)`` writes a copy of ``src`` whose cells are all placed under two extra top cells:
``LIB_WRAP`` places every cell side by side and draws its own areaid.standardc (81/4) outline two rows
tall around them (as hdll's 2 mm ``sky130_fd_sc_hdll__tap`` does), and ``LIB_GROUP`` places the first
cell twice, one row above the other, and draws no outline (as hdll's ``__muxb`` collection). Neither
wrapper is a library cell.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

WRAPPERS = ("LIB_WRAP", "LIB_GROUP")


def wrap_cells(src: Path, dst: Path) -> Path:
    ly = db.Layout()
    ly.read(str(src))
    cells = [c for c in ly.top_cells()]
    height = max(c.bbox().height() for c in cells)
    wrap, group = ly.create_cell(WRAPPERS[0]), ly.create_cell(WRAPPERS[1])
    x = 0
    for c in cells:
        wrap.insert(db.CellInstArray(c.cell_index(), db.Trans(x - c.bbox().left, 0)))
        x += c.bbox().width() + 1000
    wrap.shapes(ly.layer(81, 4)).insert(db.Box(-500, -500, x, 2 * height + 500))
    first = cells[0]
    group.insert(db.CellInstArray(first.cell_index(), db.Trans(0, 0)))
    group.insert(db.CellInstArray(first.cell_index(), db.Trans(db.Trans.M0, db.Vector(0, 2 * height))))
    ly.write(str(dst))
    return dst
