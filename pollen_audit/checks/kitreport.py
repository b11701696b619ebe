"""Kit audit summary: the counts of every check run on every library, then the real defects found in them.

``make audit-kit`` runs every applicable check on whole libraries (``--report-only``) into
``reports/kit/<library>/<check>.json``. This command reads those reports and writes ``<dir>/README.md``:

1. per library and check: cells, errors, warnings, seconds (a table; also ``<dir>/summary.json``, which
   ``pollen-audit targets`` reads for the run-time budgets);
2. per library and check: the findings per rule (a table), so a reader sees what kind of findings there are;
3. the real defects in the library's own files, from ``<dir>/defects.toml``: each entry names the library,
   the check, the rule and the cell (and optionally the net, and text the message contains) of a finding, and
   says why it is a defect of the
   library rather than of our check. An entry must match a finding in that library's report: an entry that
   no longer matches one is bad input (the list cannot go stale silently). Each defect gets a picture of the
   cell (KLayout) with the finding's place marked when the finding has one.
"""
from __future__ import annotations

import json
import os
import time
import tomllib
from collections import Counter
from pathlib import Path

from ..report import BadInput, Report, md_table
from ..tools import render

MARK_UM = 0.4          # half-size of the marker box drawn around a finding's place
ZOOM_UM = 2.5          # a marked picture shows this much around the marker box


def add_arguments(p):
    p.add_argument("--dir", type=Path, default=Path("reports/kit"), help="kit reports folder (default reports/kit)")
    p.add_argument("--defects", type=Path, default=None, help="reviewed defects (default <dir>/defects.toml)")
    p.add_argument("--no-png", action="store_true", help="leave out the pictures")
    p.add_argument("--gds", nargs="*", default=[], metavar="LIBRARY=GDS",
                   help="a library's GDS for the pictures (default: the gds input its reports name, where that is "
                        "under $PDK_ROOT or $FLOW_HOME)")
    p.add_argument("--stem", default="kit-report")


def load_reports(root: Path) -> dict:
    """{library: {check stem: report json}} from <root>/<library>/*.json."""
    out = {}
    for lib_dir in sorted(p for p in root.iterdir() if p.is_dir() and p.name != "img"):
        for js in sorted(lib_dir.glob("*.json")):
            try:
                data = json.loads(js.read_text())
            except ValueError as e:
                raise BadInput(f"{js}: not a report ({e})") from None
            if "summary" not in data or "findings" not in data:
                raise BadInput(f"{js}: not a pollen-audit report (no summary/findings)")
            out.setdefault(lib_dir.name, {})[js.stem] = data
    if not out:
        raise BadInput(f"{root}: no <library>/<check>.json reports (run `make audit-kit`)")
    return out


def load_defects(path: Path) -> list:
    if not path.exists():
        return []
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise BadInput(f"{path}: {e}") from None
    out = data.get("defect", [])
    for k, d in enumerate(out):
        missing = [f for f in ("library", "check", "rule", "cell", "why") if f not in d]
        if missing:
            raise BadInput(f"{path}: defect {k + 1} has no {', '.join(missing)}")
    return out


def match(defect: dict, reports: dict, path: Path) -> dict:
    """The finding a reviewed defect names (first match), or bad input."""
    rep = reports.get(defect["library"], {}).get(defect["check"])
    if rep is None:
        raise BadInput(f"{path}: defect {defect['library']}/{defect['cell']}: no {defect['check']} report for "
                       f"library {defect['library']}")
    for f in rep["findings"]:
        if f["rule"] == defect["rule"] and f["cell"] == defect["cell"] and \
                (not defect.get("net") or f.get("net") == defect["net"]) and \
                defect.get("contains", "") in f["message"]:
            return f
    raise BadInput(f"{path}: defect {defect['library']}/{defect['cell']} {defect['rule']}"
                   f"{' net ' + defect['net'] if defect.get('net') else ''}: no such finding in the "
                   f"{defect['check']} report any more (fixed upstream, or the check changed: review the entry)")


def _gds(reports: dict, library: str, given: dict) -> Path | None:
    if library in given:
        return Path(given[library])
    for rep in reports.get(library, {}).values():
        g = rep.get("inputs", {}).get("gds")
        if isinstance(g, list):
            g = g[0] if g else None
        if g:
            p = Path(os.path.expandvars(str(g).split()[0]))
            if p.exists():
                return p
    return None


def run(args) -> Report:
    t0 = time.monotonic()
    root = Path(args.dir)
    if not root.is_dir():
        raise BadInput(f"{root}: no such folder (run `make audit-kit`)")
    reports = load_reports(root)
    dpath = Path(args.defects or root / "defects.toml")
    defects = load_defects(dpath)
    found = [(d, match(d, reports, dpath)) for d in defects]
    rep = Report("kit-report", {"dir": str(root), "defects": str(dpath)}, started=t0)
    rep.cells = sum(max((r["summary"].get("cells", 0) for r in checks.values()), default=0)
                    for checks in reports.values())
    rows, rules = [], []
    for lib, checks in reports.items():
        for name, r in checks.items():
            s = r["summary"]
            rows.append([lib, name, s.get("cells"), s.get("errors"), s.get("warnings"), s.get("seconds")])
            for (rule, sev), n in sorted(Counter((f["rule"], f["severity"]) for f in r["findings"]).items()):
                rules.append([lib, name, rule, sev, n])
    rep.tables.append(("Checks per library (whole libraries, --report-only)",
                       ["library", "check", "cells", "errors", "warnings", "seconds"], rows))
    given = dict(g.split("=", 1) for g in args.gds if "=" in g)
    pics = {}
    if found and not args.no_png:
        jobs = {}
        for d, f in found:
            gds = _gds(reports, d["library"], given)
            if gds is None:
                continue
            cell = d["cell"].split("|")[0]          # a pair finding (abut): the first cell, no mark (seam coords)
            png = root / "img" / f"{d['library']}__{cell}__{d['rule'].replace('.', '_')}.png"
            w = f.get("where") if "|" not in d["cell"] else None
            box = (w[0] - MARK_UM, w[1] - MARK_UM, w[0] + MARK_UM, w[1] + MARK_UM) if w else None
            jobs.setdefault(gds, []).append((cell, png, box))
            pics[(d["library"], d["cell"], d["rule"])] = png
        for gds, js in jobs.items():
            done = render.render(gds, js, 560, 420, zoom_um=ZOOM_UM)
            for (lib_cell_rule, png) in list(pics.items()):
                if png in done and not done[png]:
                    pics.pop(lib_cell_rule)
    drows = []
    for d, f in found:
        w = f.get("where")
        png = pics.get((d["library"], d["cell"], d["rule"]))
        drows.append([d["library"], d["cell"], f"{d['check']}: `{d['rule']}`", f.get("net") or "",
                      "" if not w else f"({w[0]:.3f}, {w[1]:.3f})", d["why"],
                      f"![{d['cell']}](img/{png.name})" if png else ""])
    rep.tables.append((f"Defects in the libraries' own files (reviewed by hand: {len(found)})",
                       ["library", "cell", "finding", "net", "where (um)", "why it is a defect", "picture"], drows))
    rep.tables.append(("Findings per rule", ["library", "check", "rule", "severity", "count"], rules))
    for d, f in found:        # the reviewed defects, as facts of this summary (their severity is in the check's report)
        rep.add(d["cell"], d["rule"], "info", f"{d['library']} {d['check']}: {f['message']} -- {d['why']}",
                net=f.get("net"), layer=f.get("layer"), where=f.get("where"))
    (root / "README.md").write_text(readme(rep, reports))
    summary = {lib: {name: {k: r["summary"].get(k) for k in ("cells", "errors", "warnings", "seconds")}
                     for name, r in checks.items()} for lib, checks in reports.items()}
    (root / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    return rep


def readme(rep: Report, reports: dict) -> str:
    out = ["# SkyWater's standard-cell libraries, audited whole", "",
           "Written by `pollen-audit kit-report` from the reports `make audit-kit` writes into this folder "
           "(`<library>/<check>.md` and `.json`, every check on every cell, `--report-only`). Counts first, "
           "then the findings that are real defects of the libraries' own files (reviewed by hand, listed in "
           "`defects.toml`; each must still match a finding), then every rule's count.", ""]
    for title, header, rows in rep.tables:
        out += [f"## {title}", "", md_table(header, rows) if rows else "None.", ""]
    return "\n".join(out) + "\n"
