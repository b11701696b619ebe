"""The routed block (issue 7): pollen_block through OpenROAD-flow-scripts on our own platform, then sign-off.

Steps (each timed):

1. platform: ``platform/pollen_sc/generate.py`` writes the runtime platform (tech LEF with pollen_site and
   the template's tracks, make_tracks.tcl, snapshots of the sign-off GDS/LEF and of views/lib's Liberty,
   the KLayout .lyt/.lyp) into ``build/block/platform``;
2. flow: ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk`` (synthesis to the merged GDS), work
   folders under ``build/block/orfs``;
3. DRC: Magic full DRC of the flattened block and the kit's KLayout deck (every rule group, as the cells)
   on ``6_final.gds``;
4. LVS: netgen (the kit's setup) of Magic's extraction of ``6_final.gds`` against the flow's netlist
   (OpenROAD ``write_verilog -include_pwr_gnd``, physical cells kept) with the cells' Hdl21 schematics;
5. STA: OpenSTA on the flow's netlist with the Liberty (tt and ss from views/lib), setup and hold,
   and the domino paths as docs/domino-sta.md describes.

The same stages run for any design of our platform (``Design``: top module, Verilog, SDC, ORFS config, work
folder; ``route_and_sign_off``): pollen_block here, the paper's domino adders in ``adder_route``.

Cells the block uses that views/lib has no Liberty for get a stub (function and scalar timing only,
``build/block/stub.lib``) so that the flow can run; each is an error finding: the block is signed off only
on views/lib.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import env
from ..tools import kdrc, lvs, magic
from . import library
from . import template as T
from ..progress import Progress
from ..report import BadInput, Report, ToolError

REPO = library.REPO
BUILD = library.BUILD
OUT = BUILD / "block"
STAGES = 7          # platform, flow, Magic DRC, KLayout DRC, density, LVS, STA (progress lines)
DESIGN = "pollen_block"
VIEWS_LIB = REPO / "views/lib"
LIB_TT = "pollen_sc__tt_025C_1v80.lib"
LIB_SS = "pollen_sc__ss_100C_1v60.lib"
LIB_FF = "pollen_sc__ff_n40C_1v95.lib"
# STA corners: tt is required (the flow runs on it); ss and ff are timed when their Liberty is there. Setup is
# met at the slow corner and hold at the fast one, but the gate holds every corner to both.
STA_LIBS = {"tt": LIB_TT, "ss": LIB_SS, "ff": LIB_FF}
FLOPS_LATER = ("dffs_2", "dffsr_1", "dffsr_2")   # used by the block when their layout exists


@dataclass
class Design:
    """One design of our platform through ``route_and_sign_off``: its top module (DESIGN_NAME and
    DESIGN_NICKNAME of its ORFS config), the Verilog it is read from, its SDC and ORFS config, its work folder;
    ``make_vars`` and ``env`` go to the flow (``env`` to OpenSTA too: an SDC may read its period from there);
    ``rule`` prefixes the report's finding rules."""
    name: str
    verilog: Path
    sdc: Path
    config: Path
    work: Path
    make_vars: dict = field(default_factory=dict)
    env: dict = field(default_factory=dict)
    rule: str = "block"


def pollen_block(work: Path, defs: list[str]) -> Design:
    """pollen_block (block/pollen_block.v, block/config.mk, block/constraint.sdc) under ``defs``."""
    return Design(DESIGN, block_verilog(), REPO / "block/constraint.sdc", REPO / "block/config.mk", work,
                  make_vars={"VERILOG_DEFINES": " ".join(defs)})


def add_arguments(p) -> None:
    p.add_argument("--gds", type=Path, default=BUILD / "gds/pollen_sc.gds", help="library GDS (sign-off build)")
    p.add_argument("--lef", type=Path, default=BUILD / "lef/pollen_sc.lef", help="library LEF (sign-off build)")
    p.add_argument("--lib-dir", type=Path, default=VIEWS_LIB, help="Liberty folder (default views/lib)")
    p.add_argument("--work", type=Path, default=OUT, help="work folder (default build/block)")
    p.add_argument("--cores", type=int, default=3, help="NUM_CORES for the flow (default 3)")
    p.add_argument("--skip-flow", action="store_true", help="reuse the last flow run's results")
    p.add_argument("--stop-after", choices=("flow", "drc", "lvs"), default=None,
                   help="stop after this step (CI budget)")


def rel(p) -> str:
    """Repository-relative path (or $PDK_ROOT/$FLOW_HOME form) for reports."""
    s = str(Path(p).resolve())
    for root, name in ((REPO, ""), (library.pdk_root(), "$PDK_ROOT/"), (flow_home(), "$FLOW_HOME/")):
        r = str(Path(root).resolve())
        if s.startswith(r + "/"):
            return name + s[len(r) + 1:]
    return s


def flow_home() -> Path:
    return env.flow_home()


# ---------------------------------------------------------------------------- cells of the block
def block_verilog() -> Path:
    return REPO / "block" / f"{DESIGN}.v"


def defines(lef_path: Path) -> tuple[list[str], dict]:
    """POLLEN_HAVE_<CELL> for each later flop whose layout exists (stick file), is in the library LEF and
    whose every signal pin has an on-track access point (pinaccess); {cell: reason} for those left out."""
    from ..formats import lef as leflib
    from ..checks import pinaccess
    lef = leflib.parse(lef_path)
    tech = pinaccess.parse_tech(library.write_tech_lef(OUT / "pollen_sc.tlef"))
    tracks = pinaccess.tracks_techlef(tech)
    defs, left_out = [], {}
    for k in FLOPS_LATER:
        name = T.cell_name(k)
        if not (REPO / "cells" / k / f"{k}.stick").exists():
            continue
        if name not in lef.macros:
            left_out[name] = f"not in {rel(lef_path)} (run the sign-off build)"
            continue
        per_pin = {}
        for r in pinaccess.pin_access(lef.macros[name], tech, tracks):
            per_pin[r.pin] = per_pin.get(r.pin, 0) + len(r.points)
        blocked = sorted(p for p, n in per_pin.items() if n == 0)
        if blocked:
            left_out[name] = (f"pin(s) {', '.join(blocked)} without an on-track access point (pinaccess; the router "
                              "stops with DRT-0073)")
            continue
        defs.append(f"-DPOLLEN_HAVE_{k.upper()}")
    return defs, left_out


def used_cells(text: str, defs: list[str]) -> set[str]:
    """Cell names instantiated by the block Verilog under the given defines (a small `ifdef reader)."""
    on = {d[2:] for d in defs}
    keep, stack, out = True, [], []
    for line in text.splitlines():
        m = re.match(r"\s*`(ifdef|ifndef|else|endif)\s*(\w*)", line)
        if m:
            k, name = m.groups()
            if k in ("ifdef", "ifndef"):
                stack.append(keep)
                keep = keep and ((name in on) == (k == "ifdef"))
            elif k == "else":
                keep = stack[-1] and not keep
            else:
                keep = stack.pop()
            continue
        if keep:
            out.append(line)
    return set(re.findall(r"^\s*(pollen_sc__\w+)\s+\w+\s*\(", "\n".join(out), re.M))


def lib_cells(lib: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', lib.read_text(), re.M)) if lib.exists() else set()


# ---------------------------------------------------------------------------- stub Liberty (flow bring-up only)
DOMINO_F = {"dand2": "A&B", "dand4": "A&B&C&D", "dor4": "A|B|C|D", "dao21": "(A1&A2)|B1", "dao22": "(A1&A2)|(B1&B2)"}


def _pg() -> str:
    return "".join(f'    pg_pin ("{n}") {{ pg_type : "{t}"; voltage_name : "{n}"; }}\n'
                   for n, t in (("VGND", "primary_ground"), ("VNB", "pwell"),
                                ("VPB", "nwell"), ("VPWR", "primary_power")))


def _arc(related: str, kind: str = "combinational", sense: str = "positive_unate", d: float = 0.3) -> str:
    return (f'      timing () {{ related_pin : "{related}"; timing_type : "{kind}"; timing_sense : "{sense}";\n'
            f'        cell_rise (scalar) {{ values ("{d}"); }} cell_fall (scalar) {{ values ("{d}"); }}\n'
            f'        rise_transition (scalar) {{ values ("0.1"); }} fall_transition (scalar) {{ values ("0.1"); }} }}\n')


def _cons(related: str, kind: str, v: float = 0.1) -> str:
    return (f'      timing () {{ related_pin : "{related}"; timing_type : "{kind}";\n'
            f'        rise_constraint (scalar) {{ values ("{v}"); }} fall_constraint (scalar) {{ values ("{v}"); }} }}\n')


def stub_cell(c: library.CellSource) -> str:
    ins, outs = c.pins["inputs"], c.pins["outputs"]
    pin_in = lambda n, clk=False: (f'    pin ("{n}") {{ direction : "input"; capacitance : 0.003; '
                                   f'{"clock : true; " if clk else ""}}}\n')
    body = [f'  cell ("{c.name}") {{\n', f"    area : {c.area_um2};\n", _pg()]
    if c.kind == "domino":
        f = DOMINO_F[re.sub(r"_\d+(_lvt|_dvt)?$", "", c.key)]
        sleep = "SLEEP" in ins
        func = f"(({f})&CLK)" + ("|SLEEP" if sleep else "")
        for n in ins:
            body.append(pin_in(n, n == "CLK"))
        arcs = "".join(_arc(n) for n in ins)
        body.append(f'    pin ("X") {{ direction : "output"; function : "{func}";\n{arcs}    }}\n')
    elif c.kind == "seq":
        clear = '      clear : "!RESET_B";\n' if "RESET_B" in ins else ""
        preset = '      preset : "!SET_B";\n' if "SET_B" in ins else ""
        both = '      clear_preset_var1 : L; clear_preset_var2 : H;\n' if clear and preset else ""
        body.append(f'    ff ("IQ", "IQN") {{ next_state : "D"; clocked_on : "CLK";\n{clear}{preset}{both}    }}\n')
        for n in ins:
            if n == "D":
                body.append(f'    pin ("D") {{ direction : "input"; capacitance : 0.003;\n'
                            f'{_cons("CLK", "setup_rising")}{_cons("CLK", "hold_rising", 0.0)}    }}\n')
            elif n in ("RESET_B", "SET_B"):
                body.append(f'    pin ("{n}") {{ direction : "input"; capacitance : 0.003;\n'
                            f'{_cons("CLK", "recovery_rising")}{_cons("CLK", "removal_rising", 0.0)}    }}\n')
            else:
                body.append(pin_in(n, n == "CLK"))
        for n in outs:
            async_arcs = "".join(_arc(a, "clear" if a == "RESET_B" else "preset",
                                      "positive_unate" if (a == "RESET_B") == (n == "Q_N") else "negative_unate")
                                 for a in ("RESET_B", "SET_B") if a in ins)
            body.append(f'    pin ("{n}") {{ direction : "output"; function : "{"IQ" if n == "Q" else "IQN"}";\n'
                        f'{_arc("CLK", "rising_edge", "non_unate", 0.4)}{async_arcs}    }}\n')
    else:
        raise ValueError(f"{c.name}: no stub Liberty for kind {c.kind}")
    body.append("  }\n")
    return "".join(body)


def merged_lib(base: Path, stub_cells: list, out: Path) -> Path:
    """views/lib's Liberty with stub cells appended inside its library group."""
    text = base.read_text().rstrip()
    if not text.endswith("}"):
        raise BadInput(f"{rel(base)}: Liberty does not end with the library group's closing brace")
    text = text[:-1] + "".join(stub_cell(c) for c in stub_cells) + "}\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# ---------------------------------------------------------------------------- runs
def run_cmd(cmd, cwd, log: Path, env=None, timeout=3600) -> tuple[int, float]:
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    return p.returncode, round(time.monotonic() - t0, 1)


def flow_paths(work: Path, top: str = DESIGN) -> dict:
    orfs = work / "orfs"
    return {"orfs": orfs, "results": orfs / "results/pollen_sc" / top / "base",
            "logs": orfs / "logs/pollen_sc" / top / "base", "reports": orfs / "reports/pollen_sc" / top / "base"}


def run_flow(d: Design, gen: Path, cores: int) -> tuple[int, float, Path]:
    fp = flow_paths(d.work, d.name)
    fp["orfs"].mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores), **d.env)
    cmd = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={d.config}",
           f"POLLEN_REPO={REPO}", f"POLLEN_GEN={gen}", "WORK_HOME=.", f"NUM_CORES={cores}",
           *[f"{k}={v}" for k, v in d.make_vars.items()], "finish"]
    log = d.work / "flow.log"
    rc, secs = run_cmd(cmd, fp["orfs"], log, env=env)
    return rc, secs, log


def stage_times(logs: Path) -> list:
    """Per-step elapsed seconds from the flow's logs (`Elapsed time: ...`)."""
    rows = []
    for lg in sorted(logs.glob("*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", lg.read_text(errors="replace"))
        if m:
            h, mi, s = m[-1]
            rows.append([lg.stem, round(int(h or 0) * 3600 + int(mi) * 60 + float(s), 1)])
    return rows


# ---------------------------------------------------------------------------- DRC
_GDS_READ = """gds readonly true
gds rescale false
gds read {gds}
"""


def magic_drc(gds: Path, rundir: Path, top: str = DESIGN) -> magic.DrcResult:
    return magic.drc(rundir, top, prelude=_GDS_READ.format(gds=gds), timeout=3600)


def density(gds: Path, rundir: Path, top: str = DESIGN) -> tuple[list, list]:
    """The kit's chip-level density deck (met_min_ca_density.lydrc) on the block; its log has the figures."""
    deck = library.pdk_root() / "sky130A/libs.tech/klayout/drc/met_min_ca_density.lydrc"
    report = (rundir / f"{top}.density.lyrdb").resolve()
    if report.exists():
        report.unlink()
    p = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}",
                        "-rd", f"report={report}"], capture_output=True, text=True, timeout=1800)
    if p.returncode != 0 or not report.exists():
        raise ToolError(f"KLayout density deck failed: {(p.stderr or p.stdout)[-1500:]}")
    figures = re.findall(r"(\w+_ca_density) is ([\d.]+)", p.stdout + p.stderr)
    return kdrc.parse(report), [f"{k.replace('_ca_density', '')} {float(v):.3f}" for k, v in figures]


# ---------------------------------------------------------------------------- LVS
def extract_block(gds: Path, rundir: Path, top: str = DESIGN) -> Path:
    out = (rundir / f"{top}.spice").resolve()
    body = (_GDS_READ.format(gds=gds) + f"load {top}\nselect top cell\nextract no all\nextract do local\n"
            f"extract all\next2spice lvs\next2spice -o {out}\n")
    magic.run_tcl(body, rundir, "extract_block", timeout=3600)
    return out


def write_pg_netlist(results: Path, rundir: Path, top: str = DESIGN) -> Path:
    """The flow's final netlist with power pins and every instance (tap, fill and decap cells too)."""
    out = (rundir / f"{top}.pg.v").resolve()
    tcl = rundir / "write_pg.tcl"
    tcl.write_text(f"read_db {(results / '6_final.odb').resolve()}\nwrite_verilog -include_pwr_gnd {out}\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=rundir,
                       capture_output=True, text=True, timeout=600)
    if p.returncode != 0 or not out.exists():
        raise ToolError(f"openroad write_verilog failed: {(p.stderr or p.stdout)[-1500:]}")
    return out


def schematic_spice(cells: set[str], rundir: Path) -> Path:
    """One SPICE file with the Hdl21 schematic of every cell the block holds."""
    keys = sorted(c.removeprefix(T.LIB + "__") for c in cells)
    sch = rundir / "schematic"
    py = REPO / ".venv-hdl21/bin/python"
    if not py.exists():
        raise RuntimeError(".venv-hdl21 is missing: run `make setup`")
    p = subprocess.run([str(py), "-m", "pollen_audit.flow.schematic", "--out", str(sch)] + keys,
                       cwd=REPO, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"schematic export failed: {p.stderr[-2000:]}")
    out = rundir / "cells.spice"
    out.write_text("".join((sch / f"{T.LIB}__{k}.spice").read_text() + "\n" for k in keys))
    return out


def netgen_lvs(layout: Path, cells_spice: Path, verilog: Path, rundir: Path, top: str = DESIGN) -> lvs.LvsResult:
    report = (rundir / "lvs.out").resolve()
    tcl = rundir / "lvs.tcl"
    tcl.write_text(
        f"set c1 [readnet spice {layout.resolve()}]\n"
        f"set c2 [readnet spice {cells_spice.resolve()}]\n"
        f"readnet verilog {verilog.resolve()} $c2\n"
        f"lvs \"$c1 {top}\" \"$c2 {top}\" {lvs.setup_tcl()} {report} -json\n")
    for stale in (report, report.with_suffix(".json")):
        stale.unlink(missing_ok=True)
    p = subprocess.run(["netgen", "-batch", "source", str(tcl.resolve())], cwd=rundir,
                       capture_output=True, text=True, timeout=3600)
    (rundir / "netgen.log").write_text(p.stdout + p.stderr)
    text = report.read_text() if report.exists() else ""
    res = lvs.LvsResult(top, "error")
    res.status, res.detail = lvs.verdict(report, top, tool_output=p.stdout + p.stderr)
    m = re.findall(r"Number of devices:\s*(\d+)\s*\|\s*Number of devices:\s*(\d+)", text)
    if m:
        res.detail = (res.detail + f"; devices layout {m[-1][0]} / netlist {m[-1][1]}").strip("; ")
    return res


# ---------------------------------------------------------------------------- STA
STA_TCL = """read_liberty {lib}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
{spef}
set_propagated_clock [all_clocks]
puts "POLLEN_WNS_SETUP [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "POLLEN_WNS_HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "POLLEN_TNS_SETUP [sta::format_time [sta::total_negative_slack_cmd max] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
{extra}
puts "POLLEN_LIMITS"
report_check_types -max_slew -max_capacitance -violators
"""
# pollen_block's domino stage u_d1: its evaluation (setup) and precharge (hold) paths
BLOCK_STA_EXTRA = """puts "POLLEN_DOMINO_RISE"
report_checks -path_delay max -rise_through [get_pins u_d1/X] -digits 3
puts "POLLEN_DOMINO_PRECHARGE"
report_checks -path_delay min -fall_through [get_pins u_d1/X] -digits 3"""


def sta(lib: Path, netlist: Path, sdc: Path, spef: Path | None, rundir: Path, corner: str, top: str = DESIGN,
        extra: str = BLOCK_STA_EXTRA, env: dict | None = None) -> dict:
    """OpenSTA at one corner: WNS/TNS, the worst paths, limits; ``extra`` Tcl before the limits (its text stays
    in ``sta_<corner>.txt``); ``env`` for the SDC (e.g. the period)."""
    tcl = rundir / f"sta_{corner}.tcl"
    tcl.write_text(STA_TCL.format(lib=lib.resolve(), netlist=netlist.resolve(), top=top, sdc=sdc.resolve(),
                                  spef=f"read_spef {spef.resolve()}" if spef else "", extra=extra))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl.resolve())], cwd=rundir,
                       capture_output=True, text=True, timeout=600, env=dict(os.environ, **(env or {})))
    text = p.stdout + p.stderr
    (rundir / f"sta_{corner}.txt").write_text(text)
    get = lambda k: (re.search(rf"{k} (\S+)", text) or [None, None])[1]
    after = lambda k: (re.search(rf"{k}.*?(-?[\d.]+)\s+slack", text, re.S) or [None, None])[1]
    return {"corner": corner, "rc": p.returncode, "wns_setup": get("POLLEN_WNS_SETUP"), "wns_hold": get("POLLEN_WNS_HOLD"),
            "tns_setup": get("POLLEN_TNS_SETUP"),
            "domino_eval_slack": after("POLLEN_DOMINO_RISE"), "domino_precharge_hold_slack": after("POLLEN_DOMINO_PRECHARGE"),
            "errors": re.findall(r"^(?:Error|Warning).*", text, re.M)[:10], "spef": bool(spef),
            "black_boxes": re.findall(r"module (\w+) not found", text), **limit_violations(text)}


def limit_violations(sta_text: str) -> dict:
    """{"max_slew_violations": [pin, ...], "max_capacitance_violations": [pin, ...]} from OpenSTA's
    `report_check_types -max_slew -max_capacitance -violators` (after the POLLEN_LIMITS marker)."""
    out = {"max_slew_violations": [], "max_capacitance_violations": []}
    if "POLLEN_LIMITS" not in sta_text:
        return out
    key = None
    for line in sta_text.split("POLLEN_LIMITS", 1)[1].splitlines():
        low = line.strip().lower()
        if low.startswith("max slew"):
            key = "max_slew_violations"
        elif low.startswith("max capacitance"):
            key = "max_capacitance_violations"
        elif low.startswith(("max fanout", "min ")):
            key = None
        elif key and "(VIOLATED)" in line:
            out[key].append(line.split()[0])
    return out


def sta_findings(rep: Report, r: dict, where: str, top: str = DESIGN, rule: str = "block") -> None:
    """The block's timing gate at one corner: STA ran and linked every cell, setup and hold slack >= 0 (data
    checks included: OpenSTA counts them in the worst slack), no max-slew and no max-capacitance violation."""
    corner = r["corner"]
    if r["black_boxes"]:
        rep.add(top, f"{rule}.sta.black_box", "error", f"OpenSTA {corner}: no Liberty cell for "
                + ", ".join(sorted(set(r["black_boxes"]))))
    if r["rc"] != 0 or r["wns_setup"] is None or r["wns_hold"] is None:
        rep.add(top, f"{rule}.sta", "error", f"OpenSTA {corner} failed: {r['errors'][:3]}")
        return
    for k in ("wns_setup", "wns_hold"):
        if float(r[k]) < 0:
            rep.add(top, f"{rule}.sta.{k}", "error", f"{corner}: {k} {r[k]} ns < 0 (see {where})")
    for k, what in (("max_slew_violations", "max_slew"), ("max_capacitance_violations", "max_capacitance")):
        if r[k]:
            rep.add(top, f"{rule}.sta.{what}", "error",
                    f"{corner}: {len(r[k])} {what} violation(s): {', '.join(r[k][:5])} (see {where})")


def sta_closes(r: dict) -> bool:
    """Timing met at one corner: STA ran, setup and hold slack >= 0, no slew or capacitance violation."""
    return (r["rc"] == 0 and r["wns_setup"] is not None and r["wns_hold"] is not None and not r["black_boxes"]
            and float(r["wns_setup"]) >= 0 and float(r["wns_hold"]) >= 0 and not r["max_slew_violations"]
            and not r["max_capacitance_violations"])


# ---------------------------------------------------------------------------- any design of the platform
def corner_libs(rep: Report, used: set[str], lib_dir: Path, work: Path, rule: str = "block") -> tuple[dict, list, set]:
    """The Liberty per corner for the cells ``used`` ({corner: file}; tt required, ss and ff where views/lib
    has them), with a stub for each cell a corner lacks (an error finding each); also the cells tt lacks and
    the cells tt has."""
    lib_tt = Path(lib_dir) / LIB_TT
    cells_by_name = {c.name: c for c in library.cells()}
    have = lib_cells(lib_tt)
    missing = sorted(n for n in used if n not in have)
    for n in missing:
        rep.add(n, f"{rule}.liberty_stub", "error",
                f"no Liberty for {n} in {rel(lib_tt)}: the flow ran on a stub (function, scalar timing)")
    libs = {"tt": merged_lib(lib_tt, [cells_by_name[n] for n in missing], work / "lib" / LIB_TT)}
    for corner, name in STA_LIBS.items():
        lib_c = Path(lib_dir) / name
        if corner == "tt" or not lib_c.is_file():
            continue
        miss_c = sorted(n for n in used if n not in lib_cells(lib_c))
        for n in sorted(set(miss_c) - set(missing)):
            rep.add(n, f"{rule}.liberty_stub", "error", f"no Liberty for {n} in {rel(lib_c)}: {corner} timing on a stub")
        libs[corner] = merged_lib(lib_c, [cells_by_name[n] for n in miss_c], work / "lib" / name)
    return libs, missing, have


def platform(rep: Report, gds_in: Path, lef_in: Path, lib_tt: Path, work: Path) -> Path:
    """The runtime platform (tech LEF, tracks, snapshots of GDS, LEF and the tt Liberty) in ``work``/platform."""
    gen = work / "platform"
    platgen = library.platform_generator()
    platgen.generate(gen, gds_in, lef_in, [lib_tt])
    n_in = platgen.power_pins_as_input(lef_in.read_text())
    if n_in:
        rep.add("-", "block.lef_power_direction", "warning",
                f"{rel(lef_in)}: {n_in} power/ground pins are DIRECTION INPUT (the .mag ports say `inout`, which "
                "Magic does not know: its class is `bidirectional`); OpenROAD then refuses buf_4 as a buffer "
                "(ODB-1207, RSZ-3003). The flow's runtime LEF copy has them INOUT")
    return gen


def route_and_sign_off(d: Design, rep: Report, libs: dict, gen: Path, cores: int, stage, *, skip_flow: bool = False,
                       stop_after: str | None = None, sta_extra: str = BLOCK_STA_EXTRA, physical: bool = True) -> dict:
    """The flow, Magic and KLayout DRC (with density), netgen LVS and OpenSTA at every corner of ``libs`` for
    design ``d``: findings go to ``rep`` (rules ``<d.rule>.flow``, ``.drc.*``, ``.lvs``, ``.sta.*``);
    ``stage(name, seconds)`` records each step. Returns what was found: flow_rc, drc, lvs, density, instances,
    sta {corner: ...}, and the flow's paths (fp); a step that did not run leaves its key out
    (``drc_lvs_tables`` gives the DRC and LVS tables of the report). ``physical=False``: no DRC and LVS (a
    clock sweep's runs, routed and timed only)."""
    top, rule = d.name, d.rule
    fp = flow_paths(d.work, top)
    res = {"fp": fp}
    if not skip_flow:
        if fp["orfs"].exists():
            shutil.rmtree(fp["orfs"])
        rc, secs, log = run_flow(d, gen, cores)
        res["flow_rc"] = rc
        stage("ORFS flow (synth .. finish)", secs)
        if rc != 0:
            tail = log.read_text(errors="replace")[-1500:]
            rep.add(top, f"{rule}.flow", "error", f"the flow failed (exit {rc}); see {rel(log)}: ...{tail[-600:]}")
            return res
    final_gds = fp["results"] / "6_final.gds"
    if not final_gds.is_file():
        raise ToolError(f"{rel(final_gds)}: no merged GDS from the flow")
    if stop_after == "flow":
        return res

    if physical:
        # DRC
        drcdir = d.work / "drc"
        t0 = time.monotonic()
        m = magic_drc(final_gds, drcdir, top)
        stage("Magic full DRC", round(time.monotonic() - t0, 1))
        t0 = time.monotonic()
        kv = kdrc.run(final_gds, top, drcdir / f"{top}.lyrdb")
        stage("KLayout DRC (sky130A_mr.drc, all groups)", round(time.monotonic() - t0, 1))
        t0 = time.monotonic()
        dens, dens_log = density(final_gds, drcdir, top)
        kv += dens
        stage("KLayout density (met_min_ca_density.lydrc)", round(time.monotonic() - t0, 1))
        res["drc"] = {"magic": m.count, "magic_rules": m.why, "klayout": len(kv),
                      "klayout_rules": {r: len([v for v in kv if v.rule == r]) for r in {v.rule for v in kv}}}
        res["density"] = dens_log
        for why, n in sorted(m.why.items()):
            where = m.boxes.get(why, [None])[0]
            rep.add(top, f"{rule}.drc.magic", "error", f"Magic: {n} x {why}; first boxes {m.boxes.get(why, [])[:3]}",
                    where=where[:2] if where else None)
        krules = {}
        for v in kv:
            krules.setdefault(v.rule, []).append(v)
        for kr, vs in sorted(krules.items()):
            rep.add(top, f"{rule}.drc.klayout.{kr}", "error", f"KLayout: {len(vs)} x {kr} ({vs[0].description})",
                    where=vs[0].where)
        if stop_after == "drc":
            return res

        # LVS
        lvsdir = d.work / "lvs"
        lvsdir.mkdir(parents=True, exist_ok=True)
        t0 = time.monotonic()
        layout = extract_block(final_gds, lvsdir, top)
        pg = write_pg_netlist(fp["results"], lvsdir, top)
        placed = set(re.findall(r"^\s*(pollen_sc__\w+)\s", pg.read_text(), re.M))
        cells_sp = schematic_spice(placed, lvsdir)
        lv = netgen_lvs(layout, cells_sp, pg, lvsdir, top)
        stage("LVS (Magic extraction, netgen)", round(time.monotonic() - t0, 1))
        res["lvs"] = {"status": lv.status, "detail": lv.detail}
        if not lv.ok:
            rep.add(top, f"{rule}.lvs", "error", f"netgen: {lv.status}: {lv.detail} (see {rel(lvsdir / 'lvs.out')})")
        res["instances"] = _instance_counts(pg)
        if stop_after == "lvs":
            return res

    # STA
    stadir = d.work / "sta"
    stadir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    spef = fp["results"] / "6_final.spef"
    for corner, lib in libs.items():
        r = sta(lib, fp["results"] / "6_final.v", d.sdc, spef if spef.exists() else None, stadir, corner, top,
                sta_extra, d.env)
        res.setdefault("sta", {})[corner] = r
        sta_findings(rep, r, f"{rel(stadir)}/sta_{corner}.txt", top, rule)
    stage(f"OpenSTA ({', '.join(libs)})", round(time.monotonic() - t0, 1))
    return res


def drc_lvs_tables(res: dict, title: str = "") -> tuple[list, list]:
    """The report's DRC and LVS tables (and the density note) from ``route_and_sign_off``'s result."""
    out, notes = [], []
    if "drc" in res:
        drc = res["drc"]
        out.append((f"DRC of the merged GDS{title}", ["deck", "errors", "rules"],
                    [["Magic drc(full), flattened", drc["magic"],
                      ", ".join(f"{k}: {v}" for k, v in drc["magic_rules"].items()) or "-"],
                     ["KLayout sky130A_mr.drc (" + ", ".join(kdrc.GROUPS) + ") and met_min_ca_density.lydrc",
                      drc["klayout"], ", ".join(f"{k}: {v}" for k, v in drc["klayout_rules"].items()) or "-"]]))
        notes.append(f"density{title} (clear area per layer, >= 0.4 required): "
                     + (", ".join(res.get("density", [])) or "not reported"))
    if "lvs" in res:
        out.append((f"LVS{title}", ["layout", "schematic", "result", "detail"],
                    [["Magic extraction of 6_final.gds", "flow netlist (write_verilog -include_pwr_gnd) + Hdl21 cells",
                      res["lvs"]["status"], res["lvs"]["detail"] or "-"]]))
    return out, notes


# ---------------------------------------------------------------------------- main
def run(args) -> Report:
    t_all = time.monotonic()
    work = Path(args.work).resolve()
    gds_in, lef_in = Path(args.gds), Path(args.lef)
    for p in (gds_in, lef_in):
        if not p.is_file():
            raise BadInput(f"{p}: missing; build it with `pollen-audit signoff --skip-pex --skip-array`")
    lib_tt = Path(args.lib_dir) / LIB_TT
    if not lib_tt.is_file():
        raise BadInput(f"{lib_tt}: Liberty not found")
    defs, left_out = defines(lef_in)
    used = used_cells(block_verilog().read_text(), defs)
    rep = Report("block", {"design": f"block/{DESIGN}.v", "platform": "platform/pollen_sc", "gds": rel(gds_in),
                           "lef": rel(lef_in), "liberty": rel(lib_tt), "flow": "$FLOW_HOME",
                           "cores": args.cores, "defines": " ".join(defs) or "none"})
    times = []
    prog = Progress("block", STAGES, quiet=getattr(args, "quiet", False))

    def stage(name: str, secs: float) -> None:
        times.append([name, secs])
        prog.done(name)
    work.mkdir(parents=True, exist_ok=True)
    rep.result = {"work": rel(work), "defines": defs, "left_out": left_out, "stub_liberty": []}
    for n, why in left_out.items():
        rep.add(n, "block.cell_left_out", "error", f"{n} has a layout but is left out of the block: {why}")

    # 1. platform and Liberty
    t0 = time.monotonic()
    libs, missing, have = corner_libs(rep, used, Path(args.lib_dir), work)
    rep.result["stub_liberty"] = missing
    gen = platform(rep, gds_in, lef_in, libs["tt"], work)
    stage("platform (tech LEF, tracks, snapshots)", round(time.monotonic() - t0, 1))

    # 2.-5. flow, DRC, LVS, STA
    d = pollen_block(work, defs)
    res = route_and_sign_off(d, rep, libs, gen, args.cores, stage, skip_flow=args.skip_flow,
                             stop_after=args.stop_after)
    fp = res.pop("fp")
    dens = res.pop("density", None)
    rep.result.update(res)
    if res.get("flow_rc"):
        return _finish(rep, times, t_all, fp, used)
    rep.cells = len(used)
    tables, notes = drc_lvs_tables(dict(res, density=dens or []))
    rep.tables += tables
    rep.notes += notes
    if "instances" in res:
        inst = res["instances"]
        rep.tables.append(("Cells placed", ["cell", "instances", "Liberty"],
                           [[n, k, "stub" if n in missing else ("views/lib" if n in have else "none (physical)")]
                            for n, k in sorted(inst.items())]))
        absent = sorted(c.name for c in library.cells() if c.name not in inst and c.name not in left_out)
        if absent:
            rep.add("-", "block.cells_unused", "error", "row cells not in the routed block: " + ", ".join(absent))
    if "sta" in res:
        rows = [[corner, r["wns_setup"], r["tns_setup"], r["wns_hold"], r["domino_eval_slack"],
                 r["domino_precharge_hold_slack"], len(r["max_slew_violations"]), len(r["max_capacitance_violations"]),
                 "6_final.spef (OpenRCX)" if r["spef"] else "none (ideal wires)"] for corner, r in res["sta"].items()]
        period = clock_period_ns(REPO / "block/constraint.sdc")
        rep.tables.append((f"Timing (OpenSTA, clk {period} ns)", ["corner", "WNS setup (ns)", "TNS setup", "WNS hold (ns)",
                                                          "u_d1 X rise, setup slack", "u_d1 X fall (precharge), hold slack",
                                                          "max slew violations", "max cap violations",
                                                          "parasitics"], rows))
    return _finish(rep, times, t_all, fp, used)


def clock_period_ns(sdc: Path) -> str:
    """The block's clock period as its SDC sets it (``set clk_period <ns>``)."""
    m = re.search(r"^set clk_period\s+([0-9.]+)", sdc.read_text(), re.M)
    return m.group(1) if m else "?"


def _instance_counts(v: Path) -> dict:
    out = {}
    for n in re.findall(r"^\s*(pollen_sc__\w+)\s", v.read_text(), re.M):
        out[n] = out.get(n, 0) + 1
    return out


def _finish(rep: Report, times, t_all, fp, used) -> Report:
    flow_rows = stage_times(fp["logs"]) if fp["logs"].exists() else []
    times.append(["make block total (this command)", round(time.monotonic() - t_all, 1)])
    rep.tables.append(("Run time (s)", ["step", "seconds"], times))
    if flow_rows:
        rep.tables.append(("Flow steps (s, from the flow's logs)", ["log", "seconds"], flow_rows))
    rep.notes.append(f"{os.cpu_count()} cores on the machine; cells used by the block Verilog: {len(used)}")
    rep.notes.append(f"results in {rel(fp['results'])} (git-ignored): 6_final.gds, 6_final.odb, 6_final.v")
    rep.result["times"] = times
    (fp["orfs"].parent / "result.json").write_text(json.dumps(rep.result, indent=1) + "\n")
    return rep
