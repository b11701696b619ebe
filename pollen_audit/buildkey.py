"""Keys for cached build results: a result is reused only when its key covers everything that made it.

A key is a dict of named parts (each a short hash or a version string), so a test or a person can see which
part changed. The parts come from here:

- ``file_hash(path)``: the bytes of one file (memoized per path, size and mtime);
- ``files_key(paths, root)``: several files, each by its path relative to ``root`` and its bytes;
- ``tool_version(exe, args, word)``: the version line a tool prints (once per binary);
- ``code_key(start, pkg)``: the package's modules that ``start`` imports, transitively.

``stamp(out, parts)`` writes ``<out>.key`` beside a result and ``current(out, parts)`` says whether the
result is there and was made under the same key.
"""
from __future__ import annotations

import ast
import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

from .report import BadInput, ToolError

PKG = Path(__file__).resolve().parent
_file_hash_memo: dict = {}    # (path, size, mtime_ns) -> sha256
_tool_memo: dict = {}         # (exe, size, mtime_ns, args) -> version line


def file_hash(p: Path) -> str:
    """sha256 of a file's bytes (memoized on path, size and mtime), or 'missing'."""
    try:
        st = Path(p).stat()
    except OSError:
        return "missing"
    k = (str(p), st.st_size, st.st_mtime_ns)
    if k not in _file_hash_memo:
        _file_hash_memo[k] = hashlib.sha256(Path(p).read_bytes()).hexdigest()
    return _file_hash_memo[k]


def files_key(paths, root: Path | None = None) -> str:
    """Hash of several files: each by its path (relative to ``root`` where it lies under it) and bytes."""
    h = hashlib.sha256()
    for f in dict.fromkeys(Path(os.path.normpath(p)) for p in paths):
        rel = f
        if root is not None:
            try:
                rel = f.relative_to(root)
            except ValueError:
                pass
        h.update(f"{rel}|{file_hash(f)}\n".encode())
    return h.hexdigest()[:16]


def tool_version(exe_name: str, args: list, word: str) -> str:
    """The first line of ``exe_name args`` output that contains ``word`` (case-insensitive), read once per
    binary (path, size, mtime). A missing tool is bad input; one that prints no version a tool failure."""
    exe = shutil.which(exe_name)
    if exe is None:
        raise BadInput(f"{exe_name}: not on PATH")
    st = os.stat(exe)
    k = (exe, st.st_size, st.st_mtime_ns, tuple(args))
    if k not in _tool_memo:
        r = subprocess.run([exe, *args], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
        lines = [ln.strip("* ").strip() for ln in (r.stdout + r.stderr).splitlines() if word.lower() in ln.lower()]
        if not lines:
            raise ToolError(f"{exe_name} {' '.join(args)} printed no version")
        _tool_memo[k] = lines[0]
    return _tool_memo[k]


def code_files(start: list, pkg: Path = PKG) -> list:
    """``start`` and every module of the package in ``pkg`` that they import (``from . import x``,
    ``from ..tools import magic``, ``from .x import y``, ``from pollen_audit(.x) import y``, at any depth in
    the file), transitively."""
    pkg = Path(pkg)
    todo, done = [Path(s) for s in start], {}
    while todo:
        f = todo.pop()
        if f in done or not f.exists():
            continue
        done[f] = True
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            if isinstance(node, ast.ImportFrom):
                todo += _imported(node, f, pkg)
    return sorted(done)


def _imported(node: ast.ImportFrom, f: Path, pkg: Path) -> list:
    """The package files an ``from ... import ...`` in file ``f`` can read (modules or packages)."""
    mod = node.module or ""
    if node.level == 0:
        if not (mod == pkg.name or mod.startswith(pkg.name + ".")):
            return []
        base, mod = pkg, mod[len(pkg.name):].lstrip(".")
    else:
        base = f.parent
        for _ in range(node.level - 1):
            base = base.parent
    if mod:
        base = base.joinpath(*mod.split("."))
    out = [base.with_suffix(".py"), base / "__init__.py"] if mod else [base / "__init__.py"]
    out += [base / f"{a.name}.py" for a in node.names]
    return [p for p in out if p.exists()]


def code_key(start: list, pkg: Path = PKG) -> str:
    """Hash of ``code_files`` (path in the package and bytes)."""
    return files_key(code_files(start, pkg), Path(pkg))


def digest(parts: dict) -> str:
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()[:16]


def _key_file(out: Path) -> Path:
    return Path(str(out) + ".key")


def current(out: Path, parts: dict) -> bool:
    """``out`` exists and was stamped with the same parts."""
    kf = _key_file(out)
    if not Path(out).exists() or not kf.exists():
        return False
    try:
        return json.loads(kf.read_text()) == parts
    except ValueError:
        return False


def stamp(out: Path, parts: dict) -> None:
    kf = _key_file(out)
    tmp = Path(str(kf) + ".tmp")
    tmp.write_text(json.dumps(parts, sort_keys=True, indent=1) + "\n")
    os.replace(tmp, kf)
