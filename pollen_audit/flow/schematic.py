"""Export the cells' LVS schematics (Hdl21) to SPICE.

Run with the Hdl21 venv (hdl21 + sky130-hdl21), from the repository root::

    .venv-hdl21/bin/python -m pollen_audit.flow.schematic [--out build/schematic] [cells...]

For each cell ``<name>`` it imports ``cells/<name>/netlist.py`` by file path,
calls its ``module()`` (an Hdl21 Module named ``pollen_sc__<name>``), compiles
it to the sky130 kit devices and writes ``<out>/pollen_sc__<name>.spice``
atomically. Without cell arguments every ``cells/*/netlist.py`` is exported.

Only the standard library and the Hdl21 venv's packages are used (no klayout).
Exit status: 0 ok, 2 bad input (unknown cell, wrong module name, bad export).
"""
from __future__ import annotations

import argparse
import importlib.util
import io
import os
import re
import sys
import tempfile
import time
from pathlib import Path

LIB_PREFIX = "pollen_sc__"
DEFAULT_CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"
# Device subcircuits the export may instantiate (full kit names).
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")


class ExportError(Exception):
    pass


def find_cells(cells_dir: Path) -> list[str]:
    return sorted(p.parent.name for p in cells_dir.glob("*/netlist.py"))


def load_netlist(cells_dir: Path, cell: str):
    path = cells_dir / cell / "netlist.py"
    if not path.is_file():
        raise ExportError(f"{cell}: no {path}")
    spec = importlib.util.spec_from_file_location(f"_pollen_cell_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not callable(getattr(mod, "module", None)):
        raise ExportError(f"{cell}: {path} has no module() function")
    return mod


def export_text(hmod) -> str:
    import hdl21 as h
    import sky130_hdl21

    sky130_hdl21.compile(hmod)
    buf = io.StringIO()
    h.netlist(hmod, dest=buf, fmt="spice")
    return buf.getvalue()


def check_export(text: str, name: str) -> None:
    """The export must define `name` and instantiate only kit devices."""
    lines = text.splitlines()
    subckts = [l.split()[1] for l in lines if l.upper().startswith(".SUBCKT")]
    if subckts != [name]:
        raise ExportError(f"{name}: export defines subckts {subckts}, expected [{name}]")
    # Instances are "xNAME" / "+ nets" / "+ model" / "+ params": the model is
    # the line after the nets line.
    for i, l in enumerate(lines):
        if re.match(r"^[xXmM]\w*\s*$", l):
            model = lines[i + 2].lstrip("+").strip().split()[0]
            if not KIT_DEVICE.match(model):
                raise ExportError(f"{name}: instance {l.strip()} uses {model!r}, not a sky130_fd_pr__ device")


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def export_cell(cells_dir: Path, cell: str, out: Path) -> Path:
    name = LIB_PREFIX + cell
    hmod = load_netlist(cells_dir, cell).module()
    if getattr(hmod, "name", None) != name:
        raise ExportError(f"{cell}: module() returned {getattr(hmod, 'name', hmod)!r}, expected {name!r}")
    text = export_text(hmod)
    check_export(text, name)
    dest = out / f"{name}.spice"
    write_atomic(dest, text)
    return dest


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pollen_audit.flow.schematic", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help="cell folder names (default: all cells with a netlist.py)")
    ap.add_argument("--out", type=Path, default=Path("build/schematic"), help="output directory")
    ap.add_argument("--cells-dir", type=Path, default=DEFAULT_CELLS_DIR, help="cells directory")
    args = ap.parse_args(argv)

    cells = [c.removeprefix(LIB_PREFIX) for c in args.cells] or find_cells(args.cells_dir)
    if not cells:
        print(f"no cells/*/netlist.py under {args.cells_dir}", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    status = 0
    for cell in cells:
        try:
            dest = export_cell(args.cells_dir, cell, args.out)
            print(dest)
        except ExportError as e:
            print(f"error: {e}", file=sys.stderr)
            status = 2
    print(f"{len(cells)} cell(s) in {time.monotonic() - t0:.2f}s", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
