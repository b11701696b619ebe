"""The seam between the two products: the checks that take any library (and the tools and formats they
use) never import the proving library's flow (its template, stick converter, cells)."""
from __future__ import annotations

import ast
from pathlib import Path

from pollen_audit import buildkey

PKG = buildkey.PKG
KIT_SIDE = ["checks", "tools", "formats"]
CORE = ["cli.py", "report.py", "env.py", "buildkey.py", "sky130.py"]


def _imports_flow(f: Path) -> list[str]:
    bad = []
    for node in ast.walk(ast.parse(f.read_text(), str(f))):
        if isinstance(node, ast.ImportFrom):
            mod = node.module or ""
            names = [a.name for a in node.names]
            if (node.level == 0 and mod.startswith("pollen_audit.flow")) or \
                    (node.level >= 1 and (mod.split(".")[0] == "flow" or (not mod and "flow" in names))):
                bad.append(f"line {node.lineno}: from {'.' * node.level}{mod} import {', '.join(names)}")
        elif isinstance(node, ast.Import):
            bad += [f"line {node.lineno}: import {a.name}" for a in node.names if a.name.startswith("pollen_audit.flow")]
    return bad


def test_kit_side_never_imports_the_flow():
    files = [f for sub in KIT_SIDE for f in sorted((PKG / sub).glob("*.py"))] + [PKG / c for c in CORE]
    assert len(files) > 12
    bad = {str(f.relative_to(PKG)): b for f in files if (b := _imports_flow(f))}
    # cli.py loads every subcommand by name (importlib), flow ones included: that is the one entry point
    assert not bad, bad


def test_the_seam_test_sees_a_crossing(tmp_path):
    f = tmp_path / "x.py"
    f.write_text("from ..flow import template as T\nfrom .. import flow\n")
    assert len(_imports_flow(f)) == 2
