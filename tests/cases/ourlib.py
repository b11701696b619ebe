"""Test helper: copies of our own cells built at test time, to be damaged and checked.

``damaged_build(tmp, key, edit)`` copies ``cells/<key>/`` into ``tmp``, applies ``edit`` (stick text ->
stick text) and converts it (and the tap cell) to Magic under ``tmp/build/mag``. Nothing is written
to the repository's own build/.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from pollen_audit.flow import library, stick


def damaged_build(tmp_path: Path, key: str, edit) -> tuple[Path, library.CellSource]:
    src = library.CELLS_DIR / key
    dst = Path(tmp_path) / "cells" / key
    shutil.copytree(src, dst)
    text = (dst / f"{key}.stick").read_text()
    damaged = edit(text)
    assert damaged != text, "the damage did not change the stick"
    (dst / f"{key}.stick").write_text(damaged)
    build = Path(tmp_path) / "build"
    for c in (library.tap_cell(), library.CellSource(dst)):
        stick.convert(c.stick, build / "mag")
    return build, library.CellSource(dst)


def untouched(text: str) -> str:
    """The identity damage: a comment appended (a clean copy built the same way as a damaged one)."""
    return text + "\n# untouched copy\n"


def drop_line(prefix: str):
    """Remove the one stick statement that starts with ``prefix``."""
    def edit(text):
        lines = text.splitlines(keepends=True)
        hits = [i for i, l in enumerate(lines) if l.startswith(prefix)]
        assert len(hits) == 1, (prefix, hits)
        del lines[hits[0]]
        return "".join(lines)
    return edit


def swap_pins(a: str, b: str):
    """Swap the labels of two pins (each label lands on the other pin's shape)."""
    def edit(text):
        out = []
        for l in text.splitlines(keepends=True):
            if l.startswith(f"pin {a} "):
                l = f"pin {b} " + l[len(f"pin {a} "):]
            elif l.startswith(f"pin {b} "):
                l = f"pin {a} " + l[len(f"pin {b} "):]
            out.append(l)
        return "".join(out)
    return edit
