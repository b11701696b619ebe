"""`pollen-audit` command line: one subcommand per check.

Each check module provides ``add_arguments(parser)`` and ``run(args) -> Report``. The CLI writes
``<out>/<check>.md`` and ``.json`` and exits 0 (clean), 1 (findings), 2 (bad input) or 3 (a tool crashed or failed).
"""
from __future__ import annotations

import argparse
import importlib
import os
import subprocess
import sys
from pathlib import Path

from .report import BadInput, ToolError, EXIT_BAD_INPUT, EXIT_TOOL_FAILED

# subcommand -> module (relative to the package). The checks take any SKY130 library; the flow commands
# build and measure our own proving library (pollen_sc).
CHECKS = {
    # checks (pollen_audit/checks): any library's GDS, LEF, Liberty
    "yield": "checks.yieldcheck",        # contact/via redundancy and relaxed-rule deck
    "lefgds": "checks.lefgds",           # LEF against GDS (both ways), pins against Verilog and Liberty
    "abut": "checks.abut",               # abutment in every placer orientation, grid and wells
    "pinaccess": "checks.pinaccess",     # on-track access points per pin, OpenROAD cross-check
    "unique": "checks.unique",
    "kit-report": "checks.kitreport",    # counts of every check on whole libraries, and their reviewed defects           # XOR of each cell against the kits' cells (mirrors, offsets)
    "views-check": "checks.viewscheck",  # views agree: cell lists, pins, power, functions, Liberty tables, corners
    # the proving library's flow (pollen_audit/flow)
    "signoff": "flow.signoff",           # DRC (Magic + KLayout), LVS, PEX simulation of cells built from sticks
    "characterize": "flow.characterize", # Liberty from ngspice on the R+C extraction
    "char-vs-kit": "flow.charkit",       # the characterizer on kit cells from their SPICE, against the kit's Liberty
    "views": "flow.views",               # Verilog with specify blocks, LEF copy, datasheets, vs_kit
    "margins": "flow.margins",           # sleep-switch domino margins, one ngspice process
    "block": "flow.block",               # routed block through ORFS on platform/pollen_sc, DRC, LVS, STA
    "adder-kit": "flow.adder",           # the paper's 8-bit adder as the kit's static adder (ORFS on hs, hd), measured
    "adder": "flow.adder_route",         # the paper's three domino adders routed on our platform, signed off, timed, tested
    "adder-sim": "flow.addersim",        # the three domino adders measured in ngspice on an extracted netlist
    "targets": "flow.targets",           # the figures we aim at; unmet ones -> TARGETS.md
}


def build_parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="pollen-audit", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="check", required=True)
    for name, modname in CHECKS.items():
        mod = importlib.import_module(f".{modname}", __package__)
        p = sub.add_parser(name, help=(mod.__doc__ or name).strip().splitlines()[0])
        p.add_argument("--out", type=Path, default=Path("reports"), help="report folder (default reports/)")
        p.add_argument("-q", "--quiet", action="store_true", help="no progress lines on stderr")
        mod.add_arguments(p)
        p.set_defaults(_mod=mod)
    return ap


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    try:
        report = args._mod.run(args)
    except BadInput as e:
        print(f"pollen-audit {args.check}: bad input: {_one_line(e)}", file=sys.stderr)
        return EXIT_BAD_INPUT
    except (ToolError, subprocess.TimeoutExpired) as e:
        print(f"pollen-audit {args.check}: tool failed: {_one_line(e)}", file=sys.stderr)
        return EXIT_TOOL_FAILED
    except Exception as e:   # noqa: BLE001 - never a traceback: one line, and the way to get the traceback
        if os.environ.get("POLLEN_AUDIT_DEBUG"):
            raise
        print(f"pollen-audit {args.check}: internal error: {type(e).__name__}: {_one_line(e)} "
              f"(POLLEN_AUDIT_DEBUG=1 shows the traceback)", file=sys.stderr)
        return EXIT_TOOL_FAILED
    report.report_only = bool(getattr(args, "report_only", False))   # changes the exit code only
    md, js = report.write(args.out, getattr(args, "stem", None))
    s = report.summary()
    print(f"pollen-audit {args.check}: {s['cells']} cells, {s['errors']} errors, "
          f"{s['warnings']} warnings in {s['seconds']} s -> {md}"
          + (" (report only: exit 0)" if report.report_only else ""))
    return report.exit_code


def _one_line(e: Exception) -> str:
    """The message on one line (a tool's log tail is kept short: the log file is named in it)."""
    text = " ".join(str(e).split())
    return text if len(text) <= 600 else text[:300] + " ... " + text[-280:]


if __name__ == "__main__":
    raise SystemExit(main())
