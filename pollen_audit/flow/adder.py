"""The paper's 8-bit adder (issue 16): the kit's static adder through ORFS, measured (`pollen-audit adder-kit`).

Also the adder's function test, shared with the domino adders to come:

- ``block/adder/adder8.v``: the reference (Verilog ``+`` between launch and capture flops, top ``adder8``);
- ``block/adder/adder_tb.v``: the bench; ``simulate`` compiles it in Icarus with a gate-level netlist, the
  reference (renamed ``adder8_ref``) and the cells' Verilog models, and reads its ``ADDER_CHECK`` line.
  ``exhaustive()`` gives all 2^16 input pairs; a damaged netlist fails (tests/test_adder.py).
- The kit's models: sky130_fd_sc_hd's own Verilog (``$PDK_ROOT``); sky130_fd_sc_hs has none on this machine
  (neither ``$PDK_ROOT`` nor the ORFS platform holds one), so each hs cell gets a wrapper around the hd
  model of the same function, accepted only when both Liberty files give the cell the same pins and
  functions (``hs_models``). Sequential models run with ``UNIT_DELAY`` = 1 ps: a zero-delay flop
  behind a clock buffer of another depth than its neighbours' could race them.

``pollen-audit adder-kit`` runs, for sky130hs and sky130hd at the clock chosen (``--period``) and at any
further periods (``--also``, the clock sweep): ORFS (``block/adder/kit.mk``, ``kit.sdc``) to the routed
netlist in ``build/adder-kit/<platform>/<period>``, OpenSTA at tt on the kit's Liberty and the flow's SPEF
(WNS, the critical path), area from the flow's metrics, the exhaustive function test of the routed netlist,
and power from OpenSTA with VCDs of that netlist: energy per cycle over random vectors and over the
carry-chain vector, leakage with each of the six vectors held and the clock stopped high.
"""
from __future__ import annotations

import json
import os
import random
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import env
from ..formats import liberty
from ..formats import verilog as vlog
from ..progress import Progress
from ..report import BadInput, Report, ToolError
from . import block, library

REPO = library.REPO
ADDER = REPO / "block/adder"
REF = ADDER / "adder8.v"
TB = ADDER / "adder_tb.v"
TOP = "adder8"
KIT_MK = ADDER / "kit.mk"
KIT_SDC = ADDER / "kit.sdc"
PLATFORMS = ("sky130hs", "sky130hd")
PERIOD_NS = 1.45           # the fastest clock that closed on both (reports/adder_kit.md, clock sweep)
WORK = library.BUILD / "adder-kit"
NICK = "adder8_kit"
UNIT_DELAY = "#0.001"      # 1 ps on the kit models' 1ns/1ps timescale

# The six vectors of the leakage comparison (block/adder/README.md): {name: (a, b, what)}
VECTORS = {
    "V1": (0x00, 0x00, "nothing evaluates: every dynamic node stays high"),
    "V2": (0xFF, 0x00, "P and S evaluate; G and C stay high (G stack: A on, B off)"),
    "V3": (0x00, 0xFF, "P and S evaluate; G and C stay high (G stack: A off, B on)"),
    "V4": (0xFF, 0xFF, "G, C and S[7:1] evaluate; P stays high"),
    "V5": (0x01, 0xFF, "carry chain: generate at bit 0, propagate at bits 7..1 (critical path)"),
    "V6": (0xFF, 0x01, "the same carry chain, operands swapped"),
}
RANDOM_CYCLES = 2000       # random vectors for the energy per cycle
DUMP_FROM = 10             # cycles before the VCD starts (flops and nets out of x)
HOLD_NS = 100.0            # the leakage window, clock stopped high
SEED = 16


def kit_lib(platform: str) -> Path:
    name = "sky130_fd_sc_hd__tt_025C_1v80.lib" if platform == "sky130hd" else "sky130_fd_sc_hs__tt_025C_1v80.lib"
    return env.flow_home() / "platforms" / platform / "lib" / name


def hd_verilog() -> list[Path]:
    d = env.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [d / "primitives.v", d / "sky130_fd_sc_hd.v"]


def hd_lib() -> Path:
    return env.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


# ---------------------------------------------------------------------------- vectors
def word(a: int, b: int) -> int:
    return (b & 0xFF) << 8 | (a & 0xFF)


def exhaustive() -> list[int]:
    """All 2^16 input pairs, {b, a} = 0 .. 65535."""
    return list(range(1 << 16))


def random_words(n: int, seed: int = SEED) -> list[int]:
    rng = random.Random(seed)
    return [rng.randrange(1 << 16) for _ in range(n)]


# ---------------------------------------------------------------------------- the function test
@dataclass
class SimResult:
    vectors: int
    checked: int = 0
    netlist_errors: int = 0
    netlist_x: int = 0
    reference_errors: int = 0
    mismatches: list = field(default_factory=list)
    seconds: float = 0.0
    log: str = ""
    skipped: int = 0            # a sleep/wake sequence (``idle``): vectors not checked while the adder was idle
    idle_x: int = 0             # ... and the cycles of that window with an x on the outputs
    slept: int | None = None    # ... and the cycles the sleep net was 1 (when ``sleep_net`` was given)

    @property
    def ok(self) -> bool:
        """Every vector checked (but those of an idle window), the netlist and the reference right on each, no x
        in an idle window."""
        return (self.checked == self.vectors - self.skipped and not self.netlist_errors and not self.netlist_x
                and not self.reference_errors and not self.idle_x)

    def summary(self) -> str:
        idle = (f"; idle window: {self.skipped} unchecked, {self.idle_x} x"
                + (f", sleep net high {self.slept} cycles" if self.slept is not None else "")) if self.skipped else ""
        return (f"{self.checked}/{self.vectors - self.skipped} vectors checked, {self.netlist_errors} wrong, "
                f"{self.netlist_x} x, reference wrong {self.reference_errors}{idle}")


def reference_copy(rundir: Path, ref: Path = REF) -> Path:
    """The reference renamed adder8_ref, to sit beside a netlist whose top is adder8."""
    text = ref.read_text()
    out, n = re.subn(rf"\bmodule\s+{TOP}\b", f"module {TOP}_ref", text)
    if n != 1:
        raise BadInput(f"{block.rel(ref)}: expected one `module {TOP}`")
    p = rundir / f"{TOP}_ref.v"
    p.write_text(out)
    return p


def simulate(netlist: Path, models: list[Path], rundir: Path, words: list[int], *, top: str = TOP,
             tie0: str | None = None, period_ns: float = 10.0, vcd: Path | None = None, dump_from: int = 0,
             hold_ns: float | None = None, flush: int = 1, extra: tuple = (), ref: Path = REF,
             timeout: int = 3600, warmup: int = 0, idle: tuple[str, int, int] | None = None,
             sleep_net: str | None = None) -> SimResult:
    """The bench on ``netlist`` with ``words`` ({b, a}, one per cycle) in Icarus against the reference ``ref``;
    ``extra`` are more iverilog arguments (e.g. ``-gspecify`` for the domino adders' path delays); ``warmup``
    unchecked cycles with zero inputs come first (a netlist without a reset settles its control flops).
    ``idle`` = (port, first vector, cycles): a sleep/wake sequence on that port (block/adder/adder_tb.v,
    ADDER_IDLE_PORT), ``sleep_net`` a hierarchical net under the bench (e.g. ``dut.sleep``) whose high cycles
    are counted."""
    rundir.mkdir(parents=True, exist_ok=True)
    vec = rundir / "vectors.hex"
    vec.write_text("".join(f"{w:04x}\n" for w in words))
    defs = {"ADDER_VECTORS": f'"{vec.resolve()}"', "ADDER_NVEC": str(len(words)), "ADDER_DUT": top,
            "ADDER_PERIOD": f"{period_ns:g}", "ADDER_FLUSH": str(flush), "FUNCTIONAL": "",
            "UNIT_DELAY": UNIT_DELAY, "ADDER_WARMUP": str(warmup)}
    if tie0:
        defs["ADDER_TIE0"] = tie0
    if idle:
        defs.update(ADDER_IDLE_PORT=idle[0], ADDER_IDLE_FROM=str(idle[1]), ADDER_IDLE_CYCLES=str(idle[2]))
    if sleep_net:
        defs["ADDER_SLEEP_NET"] = sleep_net
    if vcd is not None:
        defs["ADDER_VCD"] = f'"{Path(vcd).resolve()}"'
        defs["ADDER_DUMP_FROM"] = str(dump_from)
    if hold_ns is not None:
        defs["ADDER_HOLD_NS"] = f"{hold_ns:g}"
    exe = rundir / "sim.vvp"
    cmd = (["iverilog", "-g2012", "-o", str(exe), "-s", "adder_tb"] + [f"-D{k}={v}" for k, v in defs.items()]
           + list(extra) + [str(p.resolve()) for p in (TB, reference_copy(rundir, ref), Path(netlist), *models)])
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True, timeout=timeout)
    (rundir / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ToolError(f"iverilog failed on {block.rel(netlist)}: {(p.stderr or p.stdout)[-1200:]}")
    p = subprocess.run(["vvp", "-n", str(exe)], cwd=rundir, capture_output=True, text=True, timeout=timeout)
    (rundir / "vvp.log").write_text(p.stdout + p.stderr)
    res = SimResult(len(words), seconds=round(time.monotonic() - t0, 1), log=block.rel(rundir / "vvp.log"))
    m = re.search(r"ADDER_CHECK vectors=(\d+) checked=(\d+) netlist_errors=(\d+) netlist_x=(\d+) "
                  r"reference_errors=(\d+)", p.stdout)
    if p.returncode != 0 or not m:
        raise ToolError(f"vvp gave no ADDER_CHECK line for {block.rel(netlist)}: {(p.stdout + p.stderr)[-1200:]}")
    _, res.checked, res.netlist_errors, res.netlist_x, res.reference_errors = map(int, m.groups())
    m = re.search(r"ADDER_IDLE from=\d+ cycles=\d+ skipped=(\d+) idle_x=(\d+) slept=(\d+)", p.stdout)
    if m:
        res.skipped, res.idle_x = int(m.group(1)), int(m.group(2))
        res.slept = int(m.group(3)) if sleep_net else None
    res.mismatches = re.findall(r"^ADDER_(?:REF_|IDLE_)?(?:MISMATCH|X) .*$", p.stdout, re.M)
    return res


# ---------------------------------------------------------------------------- the kit's cell models
def netlist_cells(netlist: Path, prefix: str) -> set[str]:
    return set(re.findall(rf"^\s*({prefix}\w+)\s+\S+\s*\(", netlist.read_text(), re.M))


def _signature(lib: liberty.LibertyFile, name: str) -> dict | None:
    """What a cell does by its Liberty: each signal pin's direction and function, and its ff/latch groups."""
    c = lib.cell(name)
    if c is None:
        return None
    norm = lambda s: re.sub(r"\s+", "", str(s).strip('"')) if s is not None else None
    pins = {n: (g.attrs.get("direction", "").strip('"'), norm(g.attrs.get("function")))
            for n, g in liberty.pins(c) if g.kind == "pin"}
    seq = sorted((g.kind, tuple(norm(g.attrs.get(k)) for k in ("clocked_on", "next_state", "enable", "data_in",
                                                                "clear", "preset")))
                 for g in c.groups if g.kind in ("ff", "latch"))
    return {"pins": pins, "seq": seq}


def hs_models(cells: set[str], rundir: Path) -> tuple[list[Path], dict]:
    """Models for sky130_fd_sc_hs cells: a wrapper per cell around the hd model of the same function
    (sky130_fd_sc_hs__<f>_<n> -> sky130_fd_sc_hd__<f>_<n>, or another drive of <f> where hd lacks n, or else
    the first hd cell with the same Liberty signature: clkdlyinv3sd1_1 -> an hd inverter), accepted when the hs
    Liberty (ORFS platform) and the hd Liberty ($PDK_ROOT) give the two the same signal pins, directions,
    functions and ff groups.
    Returns the model files and {hs cell: hd cell it stands on}; a cell without a twin is bad input."""
    hs = liberty.LibertyFile.open(kit_lib("sky130hs"))
    hd = liberty.LibertyFile.open(hd_lib())
    hd_v = vlog.read_verilog(hd_verilog()[1])
    hd_libcells = set(hd.names())
    out, used, bad, by_sig = [], {}, [], None
    for cell in sorted(cells):
        m = re.fullmatch(r"sky130_fd_sc_hs__(\w+)_(\d+)", cell)
        f, drive = m.groups() if m else (cell, "")
        twins = sorted((n for n in hd_libcells if re.fullmatch(rf"sky130_fd_sc_hd__{re.escape(f)}_\d+", n)
                        and n in hd_v.cells), key=lambda n: (n != f"sky130_fd_sc_hd__{f}_{drive}", n))
        sig = _signature(hs, cell)
        if sig is not None and not twins:       # another name for the same function (clkdlyinv3sd1 -> inv)
            if by_sig is None:
                by_sig = {}
                for n in sorted(hd_libcells & set(hd_v.cells)):
                    by_sig.setdefault(json.dumps(_signature(hd, n), sort_keys=True), []).append(n)
            twins = by_sig.get(json.dumps(sig, sort_keys=True), [])
        if sig is None or not twins:
            bad.append(f"{cell}: no sky130_fd_sc_hd cell with a Verilog model and the same Liberty pins and functions")
            continue
        twin = twins[0]
        if _signature(hd, twin) != sig:
            bad.append(f"{cell}: its Liberty pins or functions differ from {twin}'s")
            continue
        ports = list(sig["pins"])
        vpins = set(hd_v.cells[twin][0].pins) - {"VPWR", "VGND", "VPB", "VNB"}
        if set(ports) != vpins:
            bad.append(f"{cell}: pins {sorted(ports)} but the model of {twin} has {sorted(vpins)}")
            continue
        decl = "\n".join(f"  {'output' if d == 'output' else 'input'} {p};" for p, (d, _) in sig["pins"].items())
        conn = ", ".join(f".{p}({p})" for p in ports)
        out.append(f"module {cell} ({', '.join(ports)});\n{decl}\n  {twin} twin ({conn});\nendmodule\n")
        used[cell] = twin
    if bad:
        raise BadInput("sky130_fd_sc_hs cells without a model: " + "; ".join(bad))
    p = rundir / "sky130_fd_sc_hs_models.v"
    p.write_text("// sky130_fd_sc_hs cells on the hd models of the same function (pollen_audit.flow.adder)\n"
                 "`timescale 1ns/1ps\n" + "\n".join(out))
    return hd_verilog() + [p], used


def kit_models(platform: str, netlist: Path, rundir: Path) -> tuple[list[Path], dict]:
    """The model files a kit netlist needs, and {hs cell: hd model} for sky130hs."""
    if platform == "sky130hd":
        return hd_verilog(), {}
    if platform == "sky130hs":
        rundir.mkdir(parents=True, exist_ok=True)
        return hs_models(netlist_cells(netlist, "sky130_fd_sc_hs__"), rundir)
    raise BadInput(f"{platform}: not a kit platform ({', '.join(PLATFORMS)})")


# ---------------------------------------------------------------------------- the flow
def work_dir(work: Path, platform: str, period: float) -> Path:
    return work / platform / f"{period:g}ns"


def flow_paths(wd: Path, platform: str) -> dict:
    orfs = wd / "orfs"
    return {"orfs": orfs, "results": orfs / "results" / platform / NICK / "base",
            "logs": orfs / "logs" / platform / NICK / "base", "reports": orfs / "reports" / platform / NICK / "base"}


def run_flow(wd: Path, platform: str, period: float, cores: int) -> tuple[int, float]:
    fp = flow_paths(wd, platform)
    if fp["orfs"].exists():
        shutil.rmtree(fp["orfs"])
    fp["orfs"].mkdir(parents=True)
    envv = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores), ADDER_CLK_PERIOD=f"{period:g}")
    cmd = ["make", "-f", str(env.flow_home() / "Makefile"), f"DESIGN_CONFIG={KIT_MK}", f"PLATFORM={platform}",
           f"POLLEN_REPO={REPO}", "WORK_HOME=.", f"NUM_CORES={cores}", "finish"]
    return block.run_cmd(cmd, fp["orfs"], wd / "flow.log", env=envv)


def flow_metrics(fp: dict) -> dict:
    """Area and counts from the flow's own metrics (logs/.../6_report.json)."""
    p = fp["logs"] / "6_report.json"
    if not p.is_file():
        raise ToolError(f"{block.rel(p)}: no final metrics from the flow")
    m = json.loads(p.read_text())
    cls = lambda what, k: m.get(f"finish__design__instance__{what}__class:{k}", 0)
    phys = ("fill_cell", "tap_cell", "endcap_cell", "tie_cell", "antenna_cell")
    classes = sorted({k.split("class:")[1] for k in m if "__class:" in k})
    return {
        "die_area_um2": m.get("finish__design__die__area"), "core_area_um2": m.get("finish__design__core__area"),
        "stdcell_area_um2": m.get("finish__design__instance__area__stdcell"),
        "stdcell_count": m.get("finish__design__instance__count__stdcell"),
        "utilization": m.get("finish__design__instance__utilization"),
        "logic_area_um2": round(sum(cls("area", c) for c in classes if c not in phys), 3),
        "logic_count": sum(cls("count", c) for c in classes if c not in phys),
        "by_class": {c: [cls("count", c), round(cls("area", c), 3)] for c in classes},
    }


STA_TCL = """read_liberty {lib}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "ADDER_WNS_SETUP [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "ADDER_WNS_HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "ADDER_TNS_SETUP [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "ADDER_JSON_BEGIN"
report_checks -path_delay max -format json
puts "ADDER_JSON_END"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "POLLEN_LIMITS"
report_check_types -max_slew -max_capacitance -violators
"""


def sta(platform: str, fp: dict, period: float, rundir: Path) -> dict:
    """OpenSTA at tt on the routed netlist and the flow's SPEF: WNS/TNS, limits and the worst setup path:
    its launch clock latency, clock-to-Q, logic (Q to D), setup and the period it would close at."""
    rundir.mkdir(parents=True, exist_ok=True)
    tcl = rundir / "sta.tcl"
    tcl.write_text(STA_TCL.format(lib=kit_lib(platform), netlist=fp["results"] / "6_final.v", top=TOP,
                                  sdc=KIT_SDC, spef=fp["results"] / "6_final.spef"))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=rundir, capture_output=True,
                       text=True, timeout=600, env=dict(os.environ, ADDER_CLK_PERIOD=f"{period:g}"))
    text = p.stdout + p.stderr
    (rundir / "sta.txt").write_text(text)
    get = lambda k: (re.search(rf"{k} (\S+)", text) or [None, None])[1]
    r = {"rc": p.returncode, "wns_setup": get("ADDER_WNS_SETUP"), "wns_hold": get("ADDER_WNS_HOLD"),
         "tns_setup": get("ADDER_TNS_SETUP"), **block.limit_violations(text)}
    m = re.search(r"ADDER_JSON_BEGIN\n(.*?)ADDER_JSON_END", text, re.S)
    if p.returncode != 0 or r["wns_setup"] is None or not m:
        raise ToolError(f"OpenSTA failed on {block.rel(fp['results'])}: {text[-1200:]}")
    path = json.loads(m.group(1))["checks"][0]
    ns = lambda s: round(s * 1e9, 4)
    launch = path["source_clock_path"][-1]["arrival"]
    q = path["source_path"][0]["arrival"]
    capture = path["target_clock_path"][-1]["arrival"] if path.get("target_clock_path") else 0.0
    r["path"] = {"from": path["startpoint"], "to": path["endpoint"],
                 "launch_clock_latency_ns": ns(launch), "clk_to_q_ns": ns(q - launch),
                 "logic_ns": ns(path["data_arrival_time"] - q),
                 "clk_pin_to_d_ns": ns(path["data_arrival_time"] - launch), "setup_ns": ns(path["margin"]),
                 "capture_clock_latency_ns": ns(capture), "slack_ns": ns(path["slack"]),
                 "cells": len({s.get("instance") for s in path["source_path"]}) - 1}
    r["min_period_ns"] = round(period - float(r["wns_setup"]), 4)
    return r


POWER_TCL = """read_liberty {lib}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope adder_tb/dut {vcd}
report_power -digits 6
"""


def power(platform: str, fp: dict, period: float, vcd: Path, rundir: Path) -> dict:
    """OpenSTA's report_power with the activity of a VCD of the routed netlist: W per group and in total."""
    tcl = rundir / f"{vcd.stem}.power.tcl"
    tcl.write_text(POWER_TCL.format(lib=kit_lib(platform), netlist=fp["results"] / "6_final.v", top=TOP,
                                    sdc=KIT_SDC, spef=fp["results"] / "6_final.spef", vcd=vcd))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], cwd=rundir, capture_output=True,
                       text=True, timeout=600, env=dict(os.environ, ADDER_CLK_PERIOD=f"{period:g}"))
    text = p.stdout + p.stderr
    (rundir / f"{vcd.stem}.power.txt").write_text(text)
    groups = {}
    for g in ("Sequential", "Combinational", "Clock", "Total"):
        m = re.search(rf"^{g}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
        if m:
            groups[g.lower()] = dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))
    annotated = re.search(r"Annotated (\d+) pin activities", text)   # read_vcd's count, where it prints one
    if p.returncode != 0 or "total" not in groups:
        raise ToolError(f"OpenSTA report_power failed on {block.rel(vcd)}: {text[-1200:]}")
    return {"groups": groups, "annotated": int(annotated.group(1)) if annotated else None}


# ---------------------------------------------------------------------------- one platform at one clock
def run_one(platform: str, period: float, work: Path, cores: int, full: bool, skip_flow: bool) -> dict:
    wd = work_dir(work, platform, period)
    fp = flow_paths(wd, platform)
    r = {"platform": platform, "period_ns": period, "work": block.rel(wd)}
    if not skip_flow:
        r["flow_rc"], r["flow_seconds"] = run_flow(wd, platform, period, cores)
        if r["flow_rc"] != 0:
            r["flow_tail"] = scrub((wd / "flow.log").read_text(errors="replace")[-600:])
            return r
    else:               # the routed results of an earlier run: its flow time, when its result.json has one
        r["flow_rc"], r["flow_seconds"] = 0, _earlier_flow_seconds(work, platform, period)
    if not (fp["results"] / "6_final.v").is_file():
        raise ToolError(f"{block.rel(fp['results'])}: no routed netlist (6_final.v)")
    r["flow_steps"] = block.stage_times(fp["logs"])
    r["area"] = flow_metrics(fp)
    t0 = time.monotonic()
    r["sta"] = sta(platform, fp, period, wd / "sta")
    r["sta_seconds"] = round(time.monotonic() - t0, 1)
    if not full:
        return r
    netlist = fp["results"] / "6_final.v"
    models, twins = kit_models(platform, netlist, wd / "sim")
    r["hs_models_on_hd"] = twins
    t0 = time.monotonic()
    res = simulate(netlist, models, wd / "sim" / "exhaustive", exhaustive(), period_ns=period)
    r["function"] = {"ok": res.ok, "summary": res.summary(), "mismatches": res.mismatches[:10],
                     "seconds": res.seconds}
    pw = {}
    runs = {"random": (random_words(RANDOM_CYCLES), None),
            "V5_every_cycle": ([word(*VECTORS["V5"][:2])] * 200, None)}
    runs.update({f"leak_{v}": ([word(a, b)] * 4, HOLD_NS) for v, (a, b, _) in VECTORS.items()})
    for name, (words, hold) in runs.items():
        rd = wd / "power" / name
        vcd = rd / f"{name}.vcd"
        s = simulate(netlist, models, rd, words, period_ns=period, vcd=vcd, dump_from=DUMP_FROM,
                     hold_ns=hold, flush=1 if hold else 0)
        if s.netlist_errors or s.netlist_x or s.reference_errors:
            raise ToolError(f"{name}: the power simulation failed its own check: {s.summary()}")
        pw[name] = power(platform, fp, period, vcd, rd)
        vcd.unlink()                          # waveforms are large and never kept
    r["power"] = pw
    r["power_seconds"] = round(time.monotonic() - t0, 1)
    return r


def _earlier_flow_seconds(work: Path, platform: str, period: float) -> float | None:
    p = work / "result.json"
    try:
        old = json.loads(p.read_text()) if p.is_file() else []
    except json.JSONDecodeError:
        return None
    return next((r.get("flow_seconds") for r in old if r.get("platform") == platform
                 and r.get("period_ns") == period), None)


# ---------------------------------------------------------------------------- the command
def add_arguments(p) -> None:
    p.add_argument("--period", type=float, default=PERIOD_NS, help=f"clock period in ns (default {PERIOD_NS})")
    p.add_argument("--also", nargs="*", default=[], metavar="[PLATFORM:]NS",
                   help="further periods routed and timed only (the clock sweep), e.g. 1.45 sky130hs:1.1")
    p.add_argument("--platforms", nargs="+", default=list(PLATFORMS), choices=PLATFORMS)
    p.add_argument("--work", type=Path, default=WORK, help="work folder (default build/adder-kit)")
    p.add_argument("--cores", type=int, default=2, help="NUM_CORES per flow (default 2)")
    p.add_argument("--jobs", type=int, default=2, help="flows at once (default 2)")
    p.add_argument("--skip-flow", action="store_true", help="reuse the routed results in the work folder")
    p.add_argument("--stem", default="adder_kit", help="report name (default adder_kit)")


def _also(items: list[str], platforms: list[str], valid=PLATFORMS) -> list[tuple[str, float]]:
    """``--also`` items ``[NAME:]NS`` as (name, period) pairs: a bare period for each of ``platforms``, a name
    from ``valid`` (the kit's platforms, or the domino adders' styles) for that one alone."""
    out = []
    for it in items:
        plat, _, ns = it.rpartition(":")
        if plat and plat not in valid:
            raise BadInput(f"--also {it}: {plat} is not one of {', '.join(valid)}")
        try:
            out += [(q, float(ns)) for q in ([plat] if plat else platforms)]
        except ValueError:
            raise BadInput(f"--also {it}: not a period in ns") from None
    return out


def run(args) -> Report:
    work = Path(args.work).resolve()
    for f in (REF, TB, KIT_MK, KIT_SDC):
        if not f.is_file():
            raise BadInput(f"{block.rel(f)}: missing")
    runs = [(p, args.period, True) for p in args.platforms] + \
        [(p, ns, False) for p, ns in _also(args.also, args.platforms) if ns != args.period]
    rep = AdderKitReport("adder-kit", {"design": block.rel(REF), "config": block.rel(KIT_MK), "sdc": block.rel(KIT_SDC),
                               "platforms": " ".join(args.platforms), "period_ns": args.period,
                               "sweep": " ".join(f"{p}:{ns:g}" for p, ns, full in runs if not full) or "none",
                               "flow": "$FLOW_HOME", "cores_per_flow": args.cores, "jobs": args.jobs,
                               "routed": "by an earlier run (--skip-flow; its flow times)" if args.skip_flow
                               else "by this run"})
    prog = Progress("adder-kit", len(runs), quiet=getattr(args, "quiet", False))
    t_all = time.monotonic()

    def one(job):
        p, ns, full = job
        r = run_one(p, ns, work, args.cores, full, args.skip_flow)
        prog.done(f"{p} {ns:g} ns")
        return r
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        results = list(ex.map(one, runs))
    rep.cells = len(args.platforms)
    _report(rep, results, args.period)
    rep.tables.append(("Run time (s)", ["what", "seconds"],
                       [[f"{r['platform']} {r['period_ns']:g} ns: ORFS flow (synth .. finish)", r.get("flow_seconds")]
                        for r in results]
                       + [[f"{r['platform']} {r['period_ns']:g} ns: OpenSTA", r.get("sta_seconds")]
                          for r in results if "sta" in r]
                       + [[f"{r['platform']} {r['period_ns']:g} ns: exhaustive function test (Icarus)",
                           r["function"]["seconds"]] for r in results if "function" in r]
                       + [[f"{r['platform']} {r['period_ns']:g} ns: power ({2 + len(VECTORS)} simulations with VCD, "
                           "OpenSTA)", r["power_seconds"]] for r in results if "power" in r]
                       + [[("pollen-audit adder-kit --skip-flow total" if args.skip_flow else
                            f"make adder-kit total ({args.jobs} flows at once, {args.cores} cores each)"),
                           round(time.monotonic() - t_all, 1)]]))
    steps = [r for r in results if r.get("flow_steps") and r["period_ns"] == args.period]
    if steps:
        names = [n for n, _ in steps[0]["flow_steps"]]
        rows = [[n] + [dict(r["flow_steps"]).get(n) for r in steps] for n in names]
        rep.tables.append(("Flow steps (s, from the flow's logs)", ["log"] + [r["platform"] for r in steps], rows))
    rep.results = json.loads(scrub(json.dumps(results)))
    work.mkdir(parents=True, exist_ok=True)
    (work / "result.json").write_text(json.dumps(rep.results, indent=1) + "\n")
    return rep


class AdderKitReport(Report):
    """The shared report shape plus ``tables`` (the Markdown tables as data) and ``results`` (per platform and
    period: flow, area, STA, function test, power), as margins.json."""
    results: list | None = None

    def as_json(self) -> dict:
        d = super().as_json()
        d["tables"] = [{"title": ti, "header": h, "rows": r} for ti, h, r in self.tables]
        d["results"] = self.results or []
        return d


def scrub(text: str) -> str:
    """No machine path in a report: the repository's own become relative, the kit's and the flow's
    $PDK_ROOT/... and $FLOW_HOME/..."""
    for root, name in ((REPO, ""), (env.pdk_root(), "$PDK_ROOT/"), (env.flow_home(), "$FLOW_HOME/")):
        for r in {str(Path(root)), str(Path(root).resolve())}:
            text = text.replace(r + "/", name)
    return text


def energy_pj(pw: dict, period: float) -> float:
    return round(pw["groups"]["total"]["total"] * period * 1e3, 4)      # W x ns = nJ; x 1e3 = pJ


def _report(rep: Report, results: list, period: float) -> None:
    main = {r["platform"]: r for r in results if r["period_ns"] == period}
    cols = [p for p in PLATFORMS if p in main]
    for r in results:
        where = f"{r['platform']} {r['period_ns']:g} ns"
        if r.get("flow_rc"):
            rep.add(r["platform"], "adder_kit.flow", "error",
                    f"{where}: the flow failed (exit {r['flow_rc']}); see {r['work']}/flow.log: "
                    f"...{r['flow_tail'][-300:]}")
            continue
        s = r["sta"]
        closes = float(s["wns_setup"]) >= 0 and float(s["wns_hold"]) >= 0 and not s["max_slew_violations"] \
            and not s["max_capacitance_violations"]
        r["closes"] = closes
        if r["period_ns"] == period and not closes:
            rep.add(r["platform"], "adder_kit.timing", "error",
                    f"{where}: setup WNS {s['wns_setup']} ns, hold WNS {s['wns_hold']} ns, "
                    f"{len(s['max_slew_violations'])} slew and {len(s['max_capacitance_violations'])} cap violations")
        if "function" in r and not r["function"]["ok"]:
            rep.add(r["platform"], "adder_kit.function", "error",
                    f"{where}: the routed netlist fails the exhaustive test: {r['function']['summary']}; "
                    + "; ".join(r["function"]["mismatches"][:3]))
    ok = [main[p] for p in cols if "sta" in main[p]]
    if not ok:
        return
    row = lambda label, f: [label] + [f(r) for r in ok]
    hdr = ["", *[r["platform"] for r in ok]]
    summary = [
        row("clock period (ns) / frequency (MHz)", lambda r: f"{r['period_ns']:g} / {1e3 / r['period_ns']:.0f}"),
        row("timing closes at tt (setup, hold, slew, cap)", lambda r: "yes" if r.get("closes") else "no"),
        row("setup WNS / hold WNS (ns)", lambda r: f"{r['sta']['wns_setup']} / {r['sta']['wns_hold']}"),
        row("critical path: CLK pin to D (ns; clk-to-Q + logic)",
            lambda r: f"{r['sta']['path']['clk_pin_to_d_ns']:.3f} ({r['sta']['path']['clk_to_q_ns']:.3f} + "
                      f"{r['sta']['path']['logic_ns']:.3f})"),
        row("period it would close at (period - WNS, ns)", lambda r: f"{r['sta']['min_period_ns']:.3f}"),
        row("core area (um2)", lambda r: f"{r['area']['core_area_um2']:.1f}"),
        row("cell area (um2, without fill and tap cells)", lambda r: f"{r['area']['logic_area_um2']:.1f}"),
        row("cells (without fill and tap cells)", lambda r: r["area"]["logic_count"]),
        row("function: all 2^16 input pairs", lambda r: r["function"]["summary"] if "function" in r else "-"),
    ]
    if all("power" in r for r in ok):
        summary += [
            row(f"energy per cycle, {RANDOM_CYCLES} random vectors (pJ)", lambda r: energy_pj(r["power"]["random"],
                                                                                             r["period_ns"])),
            row("energy per cycle, V5 held (carry chain, pJ)",
                lambda r: energy_pj(r["power"]["V5_every_cycle"], r["period_ns"])),
            row("leakage, six vectors held, clock stopped high: min .. max (nW)",
                lambda r: "{:.3f} .. {:.3f}".format(*_leak_range(r))),
        ]
    rep.tables.insert(0, ("Summary (OpenSTA at tt_025C_1v80, the flow's SPEF)", hdr, summary))
    p = lambda r: r["sta"]["path"]
    rep.tables.append(("Critical path (worst setup path, OpenSTA)", hdr, [
        row("from / to", lambda r: f"{p(r)['from']} / {p(r)['to']}"),
        row("launch clock latency (ns)", lambda r: p(r)["launch_clock_latency_ns"]),
        row("clock-to-Q (ns)", lambda r: p(r)["clk_to_q_ns"]),
        row("logic, Q to D (ns)", lambda r: p(r)["logic_ns"]),
        row("setup (ns)", lambda r: p(r)["setup_ns"]),
        row("capture clock latency (ns)", lambda r: p(r)["capture_clock_latency_ns"]),
        row("cells on the data path (flop included)", lambda r: p(r)["cells"]),
        row("TNS setup (ns)", lambda r: r["sta"]["tns_setup"]),
    ]))
    classes = sorted({c for r in ok for c in r["area"]["by_class"]})
    rep.tables.append(("Area by cell class (the flow's metrics: count / um2)", ["class", *hdr[1:]],
                       [[c] + ["{} / {}".format(*r["area"]["by_class"].get(c, [0, 0])) for r in ok]
                        for c in classes]
                       + [["die / core (um2)"] + [f"{r['area']['die_area_um2']:.1f} / {r['area']['core_area_um2']:.1f}"
                                                  for r in ok],
                          ["utilization"] + [r["area"]["utilization"] for r in ok]]))
    if all("power" in r for r in ok):
        rows = []
        for name in (n for n in ok[0]["power"] if not n.startswith("leak_")):
            for g in ("sequential", "combinational", "clock", "total"):
                rows.append([name, g] + [_pw_cell(r["power"][name]["groups"].get(g), r["period_ns"]) for r in ok])
        rep.tables.append(("Power by group (OpenSTA report_power on the VCD; W, and energy per cycle in pJ)",
                           ["run", "group", *hdr[1:]], rows))
        rep.tables.append(("Leakage per vector (clock stopped high, inputs held; nW)",
                           ["vector", "a, b", "its state in a domino adder (block/adder/README.md)", *hdr[1:]],
                           [[v, f"{a:02X}, {b:02X}", what] + [
                               f"{r['power'][f'leak_{v}']['groups']['total']['leakage'] * 1e9:.3f}" for r in ok]
                            for v, (a, b, what) in VECTORS.items()]))
    sweep = sorted((r for r in results if "sta" in r), key=lambda r: (r["platform"], r["period_ns"]))
    rep.tables.append(("Clock sweep (each period routed by the flow, OpenSTA at tt)",
                       ["platform", "period (ns)", "setup WNS (ns)", "hold WNS (ns)", "closes", "cells",
                        "cell area (um2)"],
                       [[r["platform"], f"{r['period_ns']:g}", r["sta"]["wns_setup"], r["sta"]["wns_hold"],
                         "yes" if r.get("closes") else "no", r["area"]["logic_count"], r["area"]["logic_area_um2"]]
                        for r in sweep]))
    rep.notes += [
        f"The design is {block.rel(REF)} (Verilog `+` between launch and capture flops, no reset), synthesized by the "
        f"flow with SYNTH_ARGS = -noabc ({block.rel(KIT_MK)}) on each platform's own Liberty (tt_025C_1v80); "
        f"{block.rel(KIT_SDC)}: one clock, 20 % of the period as input and output delay, 10 fF on every output.",
        "Critical path delay: from the launch flop's CLK pin to the capture flop's D (clock-to-Q + logic), by "
        "OpenSTA with propagated clocks; 'period it would close at' is the period less the setup WNS.",
        "Energy per cycle = OpenSTA's total power (internal + switching + leakage, clock tree included) with the "
        "activity of a VCD of the routed netlist (Icarus, the kit's models), times the period. 'random': "
        f"{RANDOM_CYCLES} uniformly random (a, b) pairs, one per cycle (seed {SEED}), the VCD from cycle {DUMP_FROM}. "
        "'V5 held': the carry-chain vector on the inputs every cycle, so only the clock tree and flops' clock pins "
        "toggle (the static adder spends nothing on a repeated vector, unlike a domino adder, which precharges and "
        "evaluates every cycle).",
        f"Leakage per vector: the vector on the inputs for 4 cycles, then the clock stopped high (as the paper gates "
        f"an idle adder) and {HOLD_NS:g} ns dumped; report_power's leakage is the Liberty's state-dependent "
        "leakage at those states (the clock's own power in those runs is left out: OpenSTA takes a clock's "
        "activity from the SDC, not from the VCD). The hd figures are far below the hs ones because the two "
        "Liberty files' leakage values are; neither is an extraction.",
        "Function: the routed netlist (6_final.v) against block/adder/adder8.v for every (a, b) in Icarus "
        "(block/adder/adder_tb.v), -DFUNCTIONAL with UNIT_DELAY = 1 ps on the kit's sequential models. "
        "sky130_fd_sc_hs has no Verilog models on this machine: each hs cell runs on the sky130_fd_sc_hd model of "
        "the same function, after both Liberty files were found to give the two the same pins, functions and ff "
        "groups (the JSON's results: hs_models_on_hd).",
        "The paper's adder runs at 1 GHz (0.18 um); its delay, power and leakage numbers are for the domino adders "
        "(block/adder/README.md) and are compared with these in reports/adder.md when the domino adders exist.",
    ]


def _leak_range(r: dict) -> tuple[float, float]:
    v = [r["power"][f"leak_{k}"]["groups"]["total"]["leakage"] * 1e9 for k in VECTORS]
    return min(v), max(v)


def _pw_cell(g: dict | None, period: float) -> str:
    if not g:
        return "-"
    return f"{g['total']:.4g} W ({g['total'] * period * 1e3:.4g} pJ; leakage {g['leakage']:.3g} W)"
