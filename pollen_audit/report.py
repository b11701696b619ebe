"""One report shape for every check (docs/report-format.md).

A check builds a ``Report``, adds findings, and calls ``write``: the Markdown and JSON files
are written to temporary names and renamed only when both are complete, so a failing run
never leaves a half-written report.
"""
from __future__ import annotations

import json
import os
import time
from dataclasses import dataclass, field, asdict
from pathlib import Path

SEVERITIES = ("error", "warning", "info")
EXIT_CLEAN, EXIT_FINDINGS, EXIT_BAD_INPUT, EXIT_TOOL_FAILED = 0, 1, 2, 3
MD_PER_RULE = 25          # the Markdown lists at most this many findings per rule (the JSON lists all)


class BadInput(Exception):
    """Input the check cannot read: the message names the file and what is wrong (exit 2)."""


class ToolError(RuntimeError):
    """An external tool (Magic, netgen, KLayout, ngspice, OpenROAD, ...) crashed or failed on input that was
    valid: not the user's input's fault (exit 3, reported as a tool failure)."""


@dataclass
class Finding:
    cell: str
    rule: str
    severity: str
    message: str
    net: str | None = None
    layer: str | None = None
    where: tuple | None = None          # (x_um, y_um)

    def __post_init__(self):
        if self.severity not in SEVERITIES:
            raise ValueError(f"severity {self.severity!r} not in {SEVERITIES}")
        if self.where is not None:
            self.where = [round(float(self.where[0]), 4), round(float(self.where[1]), 4)]

    def as_json(self) -> dict:
        d = asdict(self)
        return {k: d[k] for k in ("cell", "rule", "severity", "net", "layer", "where", "message")}


@dataclass
class Report:
    check: str
    inputs: dict
    findings: list = field(default_factory=list)
    cells: int = 0
    tables: list = field(default_factory=list)   # (title, header, rows) for the Markdown summary
    notes: list = field(default_factory=list)
    started: float = field(default_factory=time.monotonic)
    report_only: bool = False      # --report-only: the exit code is 0 whatever is found; counts stay true
    md_omit: object = None         # predicate: findings summarised in a table, listed one by one in the JSON only
    figures: dict = field(default_factory=dict)   # a check's own figures, added to the JSON's summary
    details: dict = field(default_factory=dict)   # a check's own data, written to the JSON only (key "details")

    def add(self, *a, **kw) -> Finding:
        f = Finding(*a, **kw)
        self.findings.append(f)
        return f

    def count(self, severity: str) -> int:
        return sum(1 for f in self.findings if f.severity == severity)

    @property
    def exit_code(self) -> int:
        return EXIT_FINDINGS if self.count("error") and not self.report_only else EXIT_CLEAN

    def summary(self) -> dict:
        return {"cells": self.cells, "errors": self.count("error"), "warnings": self.count("warning"),
                "report_only": self.report_only, "seconds": round(time.monotonic() - self.started, 2),
                **self.figures}

    def as_json(self) -> dict:
        out = {"check": self.check, "inputs": self.inputs,
               "findings": [f.as_json() for f in self.findings], "summary": self.summary()}
        if self.details:
            out["details"] = self.details
        return out

    def markdown(self) -> str:
        s = self.summary()
        out = [f"# pollen-audit {self.check}", ""]
        if self.report_only:
            out += ["Report only (`--report-only`): the exit code is 0; the counts below are the findings' "
                    "real severities.", ""]
        out += [
               "| cells | errors | warnings | seconds |", "|---:|---:|---:|---:|",
               f"| {s['cells']} | {s['errors']} | {s['warnings']} | {s['seconds']} |", ""]
        out += ["Inputs: " + ", ".join(f"`{k}` = `{v}`" for k, v in self.inputs.items()), ""]
        for title, header, rows in self.tables:
            out += [f"## {title}", "", md_table(header, rows), ""]
        if self.notes:
            out += ["## Notes", ""] + [f"- {n}" for n in self.notes] + [""]
        out += ["## Findings", ""]
        listed = [f for f in self.findings if not (self.md_omit and self.md_omit(f))]
        if len(listed) < len(self.findings):
            out += [f"{len(self.findings) - len(listed)} findings are summarised in the tables above and listed "
                    "one by one in the JSON only.", ""]
        per_rule = {}
        for f in listed:
            per_rule.setdefault(f.rule, []).append(f)
        if any(len(fs) > MD_PER_RULE for fs in per_rule.values()):
            out += [md_table(["rule", "severity", "findings", "listed here"],
                             [[r, fs[0].severity, len(fs), min(len(fs), MD_PER_RULE)] for r, fs in per_rule.items()]),
                    "", f"At most {MD_PER_RULE} findings per rule are listed here; the JSON lists every one.", ""]
            keep = {id(f) for fs in per_rule.values() for f in fs[:MD_PER_RULE]}
            listed = [f for f in listed if id(f) in keep]
        if not listed:
            out.append("None.")
        else:
            rows = [[f.cell, f.rule, f.severity, f.net or "", f.layer or "",
                     "" if f.where is None else f"({f.where[0]:.3f}, {f.where[1]:.3f})", f.message]
                    for f in listed]
            out.append(md_table(["cell", "rule", "severity", "net", "layer", "where (um)", "message"], rows))
        return "\n".join(out) + "\n"

    def write(self, out_dir: Path, stem: str | None = None) -> tuple[Path, Path]:
        out_dir = Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        stem = stem or self.check
        md, js = out_dir / f"{stem}.md", out_dir / f"{stem}.json"
        tmp_md, tmp_js = md.with_suffix(".md.tmp"), js.with_suffix(".json.tmp")
        tmp_js.write_text(json.dumps(self.as_json(), indent=1) + "\n")
        tmp_md.write_text(self.markdown())
        os.replace(tmp_js, js)
        os.replace(tmp_md, md)
        return md, js


def md_table(header, rows) -> str:
    lines = ["| " + " | ".join(str(h) for h in header) + " |",
             "|" + "|".join("---" for _ in header) + "|"]
    for r in rows:        # a '|' inside a value (abut's cell pairs "A|B") is escaped, not a column break
        lines.append("| " + " | ".join(str(c).replace("|", "\\|") for c in r) + " |")
    return "\n".join(lines)


def require_file(path, kind: str) -> Path:
    """Exit-2 style validation: the file exists, is non-empty and looks like `kind` (gds|lef|spice|lib)."""
    p = Path(path)
    if not p.is_file():
        raise BadInput(f"{p}: {kind.upper()} file not found")
    data = p.read_bytes()[:4096]
    if not data:
        raise BadInput(f"{p}: {kind.upper()} file is empty")
    if kind == "gds" and not (len(data) >= 4 and data[2:4] == b"\x00\x02"):
        raise BadInput(f"{p}: not a GDSII stream (no HEADER record at the start)")
    if kind in ("lef", "lib", "spice"):
        try:
            data.decode("ascii")
        except UnicodeDecodeError:
            raise BadInput(f"{p}: not a text {kind.upper()} file") from None
    return p
