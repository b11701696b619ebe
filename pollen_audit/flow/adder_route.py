"""The paper's three domino adders routed and signed off (issue 16): `pollen-audit adder` (make adder).

For each style of ``adder_domino`` (``lvt``, ``dvt``, ``sleep``) at the clock chosen (``--period``):

1. the generated netlist through ORFS on our platform (``block/adder/domino.mk``, ``block/adder/domino.sdc``)
   and the same sign-off as pollen_block (``block.route_and_sign_off``): Magic full DRC and the kit's KLayout
   deck (every group, density) of the merged GDS, netgen LVS of Magic's extraction against the flow's netlist
   with our Hdl21 cells, OpenSTA at every corner views/lib has Liberty for (setup, hold, the SLEEP and XOR data
   checks of the SDC, slew and capacitance limits) on the flow's SPEF;
2. the routed netlist (``6_final.v``) against the reference for all 2^16 input pairs in Icarus with our cells'
   Verilog and their specify delays (``adder.simulate``, ``-gspecify``, two warm-up cycles, ``idle`` held 0);
3. the sleep adder: a sleep/wake sequence (``idle`` high for ``SLEEP_CYCLES`` cycles, the SLEEP net seen high,
   no x on the outputs, every sum right after the wake-up);

and further periods routed and timed only (``--also STYLE:NS``, the clock sweep that shows where each style stops
closing). Work folders: ``build/adder/<style>/<period>ns``. The report, ``reports/adder.md`` and ``.json``,
starts with the summary table; the measurements of the extracted (R+C) adders in ngspice come from another step,
which writes ``build/adder/measure.json`` (``MEASURE_JSON``): when that file is there its sections are composed
into the report as they are, otherwise the report says they are not measured yet.
"""
from __future__ import annotations

import json
import random
import re
import time
from pathlib import Path

from ..progress import Progress
from ..report import BadInput, Report, ToolError
from . import adder, adder_domino as AD, block, library

REPO = library.REPO
ADDER = REPO / "block/adder"
MK = ADDER / "domino.mk"
SDC = ADDER / "domino.sdc"
WORK = library.BUILD / "adder"
MEASURE_JSON = WORK / "measure.json"
PERIOD_NS = 5.2             # the fastest clock (0.1 ns steps) that closed at every corner for the three styles
MODELS = [REPO / "views/verilog/pollen_sc.v"]
WARMUP = 2                  # cycles before the first vector (the control flops settle; no reset)
SLEEP_FROM, SLEEP_CYCLES, SLEEP_VECTORS = 100, 8, 300     # the sleep/wake sequence: idle high from vector 100


def design(style: str, period: float, work: Path = WORK) -> block.Design:
    """The adder in ``style`` at ``period`` ns: its netlist written into its work folder."""
    if style not in AD.STYLES:
        raise BadInput(f"{style}: not a style ({', '.join(AD.STYLES)})")
    wd = work / style / f"{period:g}ns"
    net = AD.write(style, wd / "src")
    return block.Design(AD.STYLES[style].module, net, SDC, MK, wd, rule="adder",
                        make_vars={"ADDER_STYLE": style, "ADDER_VERILOG": str(net),
                                   "DONT_USE_CELLS": " ".join(dont_use(style))},
                        env={"ADDER_CLK_PERIOD": f"{period:g}"})


def dont_use(style: str) -> list[str]:
    """The platform's dont_use cells and every domino and delay cell that ``style`` does not use (the resizer
    may not size one of the style's gates into another style's)."""
    text = (REPO / "platform/pollen_sc/config.mk").read_text()
    base = re.search(r"^export DONT_USE_CELLS\s*=\s*(.*)$", text, re.M).group(1).split()
    used = {AD.PREFIX + c for c in AD.cell_counts(style)}
    others = sorted(c.name for c in library.cells() if c.kind == "domino" or c.key.startswith("dly"))
    return base + [c for c in others if c not in used]


# ---------------------------------------------------------------------------- STA sections
# Each section: the worst path of one kind of check (report_checks, one path), after its marker.
STA_SECTIONS = {
    "eval": ("max", "the sums' evaluation: worst setup path to a capture flop",
             "report_checks -path_delay max -to [get_pins -quiet {u_rs*/D u_rcout/D}] -digits 3"),
    "precharge": ("min", "worst hold path to a capture flop (precharge, false evaluation after the capture edge)",
                  "report_checks -path_delay min -to [get_pins -quiet {u_rs*/D u_rcout/D}] -digits 3"),
    "xor": ("max", "XOR inverted inputs (A2, B1 of the P and S gates) fall before CLK rises",
            "report_checks -path_delay max -fall_to [get_pins -quiet {u_p*/A2 u_p*/B1 u_s*/A2 u_s*/B1}] -digits 3"),
    "sleep_rise": ("min", "SLEEP rises after its gate's CLK rose (P, G gates: same edge; S gates: the period before)",
                   "report_checks -path_delay min -rise_to [get_pins -quiet */SLEEP] -digits 3"),
    "sleep_rise_s": ("min", "... of the S gates alone",
                     "report_checks -path_delay min -rise_to [get_pins -quiet u_s*/SLEEP] -digits 3"),
    "sleep_fall": ("max", "SLEEP falls before its gate's CLK falls",
                   "report_checks -path_delay max -fall_to [get_pins -quiet */SLEEP] -digits 3"),
}


def sta_extra() -> str:
    out = []
    for k, (_, _, cmd) in STA_SECTIONS.items():
        guard = "[llength [get_pins -quiet */SLEEP]] > 0" if k.startswith("sleep") else "1"
        out.append(f'puts "ADDER_SECTION {k}"\nif {{{guard}}} {{ {cmd} }}')
    out.append('puts "ADDER_SECTION end"')
    return "\n".join(out)


def sta_sections(text: str) -> dict:
    """{section: {"slack": ns or None, "from": startpoint, "to": endpoint}} from an STA text with sta_extra()."""
    out = {}
    parts = re.split(r"^ADDER_SECTION (\w+)$", text, flags=re.M)
    for k, body in zip(parts[1::2], parts[2::2]):
        if k == "end":
            continue
        paths = []                 # one path per path group: the worst of them
        for p in re.split(r"^(?=Startpoint: )", body, flags=re.M):
            m = re.search(r"(-?[\d.]+)\s+slack", p)
            start = re.search(r"^Startpoint: (\S+)", p, re.M)
            end = re.search(r"^Endpoint: (\S+)", p, re.M)
            if m and start and end:
                paths.append({"slack": float(m.group(1)), "from": start.group(1), "to": end.group(1)})
        out[k] = min(paths, key=lambda x: x["slack"]) if paths else {"slack": None, "from": None, "to": None}
    return out


# ---------------------------------------------------------------------------- function
def all_pairs() -> list[int]:
    """All 2^16 input pairs in a random order (seed ``adder.SEED``): in counting order bit 0 of a toggles every
    cycle, which precharges a gate whose CLK was swapped with a data pin often enough to hide it."""
    words = adder.exhaustive()
    random.Random(adder.SEED).shuffle(words)
    return words


def function_test(style: str, netlist: Path, period: float, rundir: Path, words: list[int] | None = None,
                  ) -> adder.SimResult:
    """``netlist`` (a routed or generated adder in ``style``) against the reference for ``words`` (default
    ``all_pairs()``) in Icarus with our cells' Verilog and specify delays."""
    return adder.simulate(netlist, MODELS, rundir, words if words is not None else all_pairs(),
                          top=AD.STYLES[style].module, tie0="idle", period_ns=period, extra=("-gspecify",),
                          warmup=WARMUP)


def sleep_wake(netlist: Path, period: float, rundir: Path, style: str = "sleep") -> adder.SimResult:
    """The sleep/wake sequence: SLEEP_VECTORS random vectors, ``idle`` high for SLEEP_CYCLES cycles from vector
    SLEEP_FROM; the sleep net (the SLEEP buffer's output) counted while high."""
    net = _sleep_net(netlist) if AD.STYLES[style].sleep else None
    return adder.simulate(netlist, MODELS, rundir, adder.random_words(SLEEP_VECTORS), top=AD.STYLES[style].module,
                          period_ns=period, extra=("-gspecify",), warmup=WARMUP,
                          idle=("idle", SLEEP_FROM, SLEEP_CYCLES), sleep_net=f"dut.{net}" if net else None)


def domino_pins(netlist: Path) -> dict:
    """{instance: {pin: net}} of the domino gates and delay elements of a netlist (generated or the flow's)."""
    out = {}
    for cell, inst, body in re.findall(r"^\s*pollen_sc__(d(?:a|ly)\w*)\s+(\S+)\s*\((.*?)\);", netlist.read_text(),
                                       re.S | re.M):
        out[inst] = {p: n.strip().lstrip("\\").strip() for p, n in re.findall(r"\.(\w+)\(([^)]*)\)", body)}
        out[inst]["cell"] = cell
    return out


def kept_shape(generated: Path, routed: Path) -> list[str]:
    """What the flow changed on the domino gates and delay elements: a cell, or a CLK or SLEEP pin on another net
    than the generator's (the flow keeps these nets' names), or an instance gone."""
    gen, rt = domino_pins(generated), domino_pins(routed)
    out = []
    for inst, pins in sorted(gen.items()):
        r = rt.get(inst)
        if r is None:
            out.append(f"{inst}: not in the routed netlist")
            continue
        for p in ("cell", "CLK", "SLEEP"):
            if pins.get(p) != r.get(p):
                out.append(f"{inst}: {p} {pins.get(p)} -> {r.get(p)}")
    return out


def _sleep_net(netlist: Path) -> str:
    """The net on u_sleepbuf's X in ``netlist`` (the flow keeps the generator's name, ``sleep``, or renames it)."""
    m = re.search(r"pollen_sc__buf_4\s+u_sleepbuf\s*\((.*?)\);", netlist.read_text(), re.S)
    x = re.search(r"\.X\(\s*\\?([^\s)]+)\s*\)", m.group(1)) if m else None
    if not x:
        raise ToolError(f"{block.rel(netlist)}: no u_sleepbuf (the SLEEP buffer) with an X net")
    return x.group(1)


# ---------------------------------------------------------------------------- one style at one clock
def run_one(style: str, period: float, work: Path, libs: dict, gen: Path, cores: int, full: bool,
            skip_flow: bool, rep: Report) -> dict:
    """Route, sign off and time ``style`` at ``period``; with ``full`` the function tests too. Findings of a full
    run go to ``rep``; a sweep run (routed and timed only) is recorded, not judged."""
    d = design(style, period, work)
    r = {"style": style, "module": d.name, "period_ns": period, "work": block.rel(d.work), "full": full}
    times = []
    scratch = rep if full else Report("adder-sweep", {})
    res = block.route_and_sign_off(d, scratch, libs, gen, cores, lambda n, s: times.append([n, s]),
                                   skip_flow=skip_flow, physical=full, sta_extra=sta_extra())
    fp = res.pop("fp")
    r.update(res)
    r["times"] = times
    r["flow_steps"] = block.stage_times(fp["logs"]) if fp["logs"].exists() else []
    if res.get("flow_rc"):
        r["flow_tail"] = adder.scrub((d.work / "flow.log").read_text(errors="replace")[-600:])
        return r
    r["area"] = adder.flow_metrics(fp)
    for corner, s in r.get("sta", {}).items():
        s["sections"] = sta_sections((d.work / "sta" / f"sta_{corner}.txt").read_text())
    r["closes"] = bool(r.get("sta")) and all(block.sta_closes(s) for s in r["sta"].values())
    if not full:
        return r
    net = fp["results"] / "6_final.v"
    r["shape_changes"] = kept_shape(d.verilog, net)
    if r["shape_changes"]:
        rep.add(d.name, "adder.shape", "error", "the flow changed domino gates or delay elements: "
                + "; ".join(r["shape_changes"][:5]))
    t0 = time.monotonic()
    f = function_test(style, net, period, d.work / "sim" / "exhaustive")
    r["function"] = _sim_json(f)
    times.append(["exhaustive function test (Icarus, -gspecify)", round(time.monotonic() - t0, 1)])
    if not f.ok:
        rep.add(d.name, "adder.function", "error", f"{period:g} ns: the routed netlist fails the exhaustive test: "
                f"{f.summary()}; " + "; ".join(f.mismatches[:3]))
    if AD.STYLES[style].sleep:
        t0 = time.monotonic()
        s = sleep_wake(net, period, d.work / "sim" / "sleep_wake")
        r["sleep_wake"] = _sim_json(s)
        times.append(["sleep/wake sequence (Icarus, -gspecify)", round(time.monotonic() - t0, 1)])
        if not s.ok or not s.slept:
            rep.add(d.name, "adder.sleep_wake", "error", f"{period:g} ns: the sleep/wake sequence fails: {s.summary()}"
                    + ("; the sleep net never rose" if not s.slept else "") + "; " + "; ".join(s.mismatches[:3]))
    return r


def _sim_json(s: adder.SimResult) -> dict:
    return {"ok": s.ok, "summary": s.summary(), "mismatches": s.mismatches[:10], "seconds": s.seconds,
            "vectors": s.vectors, "checked": s.checked, "skipped": s.skipped, "idle_x": s.idle_x, "slept": s.slept}


# ---------------------------------------------------------------------------- the command
def add_arguments(p) -> None:
    p.add_argument("--styles", nargs="+", default=list(AD.STYLES), choices=list(AD.STYLES))
    p.add_argument("--period", type=float, default=PERIOD_NS, help=f"clock period in ns (default {PERIOD_NS})")
    p.add_argument("--also", nargs="*", default=[], metavar="[STYLE:]NS",
                   help="further periods routed and timed only (the clock sweep), e.g. 5.5 sleep:5.4")
    p.add_argument("--gds", type=Path, default=library.BUILD / "gds/pollen_sc.gds", help="library GDS (sign-off build)")
    p.add_argument("--lef", type=Path, default=library.BUILD / "lef/pollen_sc.lef", help="library LEF (sign-off build)")
    p.add_argument("--lib-dir", type=Path, default=block.VIEWS_LIB, help="Liberty folder (default views/lib)")
    p.add_argument("--work", type=Path, default=WORK, help="work folder (default build/adder)")
    p.add_argument("--cores", type=int, default=2, help="NUM_CORES of each flow (default 2)")
    p.add_argument("--skip-flow", action="store_true", help="reuse the routed results in the work folder")
    p.add_argument("--measure", type=Path, default=MEASURE_JSON,
                   help="measurements of the extracted adders to compose into the report, when present")
    p.add_argument("--stem", default="adder", help="report name (default adder)")


def prepare(rep: Report, gds: Path, lef: Path, lib_dir: Path, work: Path) -> tuple[dict, Path]:
    """Liberty per corner for the cells of the three adders and the runtime platform, once for every run."""
    for p in (gds, lef):
        if not p.is_file():
            raise BadInput(f"{block.rel(p)}: missing; build it with `pollen-audit signoff --skip-pex --skip-array`")
    if not (Path(lib_dir) / block.LIB_TT).is_file():
        raise BadInput(f"{block.rel(Path(lib_dir) / block.LIB_TT)}: Liberty not found")
    used = {AD.PREFIX + c for s in AD.STYLES for c in AD.cell_counts(s)}
    work.mkdir(parents=True, exist_ok=True)
    libs, _, _ = block.corner_libs(rep, used, Path(lib_dir), work, rule="adder")
    return libs, block.platform(rep, gds, lef, libs["tt"], work)


def run(args) -> Report:
    t_all = time.monotonic()
    work = Path(args.work).resolve()
    for f in (MK, SDC, adder.TB, adder.REF):
        if not f.is_file():
            raise BadInput(f"{block.rel(f)}: missing")
    runs = [(s, args.period, True) for s in args.styles] + \
        [(s, ns, False) for s, ns in adder._also(args.also, args.styles, list(AD.STYLES)) if ns != args.period]
    rep = adder.AdderKitReport("adder", {
        "generator": "pollen_audit/flow/adder_domino.py", "config": block.rel(MK), "sdc": block.rel(SDC),
        "styles": " ".join(args.styles), "period_ns": args.period,
        "sweep": " ".join(f"{s}:{ns:g}" for s, ns, full in runs if not full) or "none",
        "platform": "platform/pollen_sc", "flow": "$FLOW_HOME", "cores_per_flow": args.cores,
        "routed": "by an earlier run (--skip-flow)" if args.skip_flow else "by this run"})
    libs, gen = prepare(rep, Path(args.gds), Path(args.lef), Path(args.lib_dir), work)
    prog = Progress("adder", len(runs), quiet=getattr(args, "quiet", False))
    results = []
    for s, ns, full in runs:                    # one flow at a time: the flow itself takes --cores
        results.append(run_one(s, ns, work, libs, gen, args.cores, full, args.skip_flow, rep))
        prog.done(f"{s} {ns:g} ns")
    rep.cells = len(args.styles)
    compose(rep, results, args.period, list(libs), Path(args.measure))
    rep.tables.append(("Run time (s)", ["what", "seconds"],
                       [[f"{r['style']} {r['period_ns']:g} ns: {n}", sec] for r in results for n, sec in r["times"]]
                       + [[("pollen-audit adder --skip-flow total" if args.skip_flow else
                            f"make adder total (one flow at a time, {args.cores} cores each)"),
                           round(time.monotonic() - t_all, 1)]]))
    rep.results = json.loads(adder.scrub(json.dumps(results)))
    (work / "result.json").write_text(json.dumps(rep.results, indent=1) + "\n")
    return rep


# ---------------------------------------------------------------------------- the report
def compose(rep: Report, results: list, period: float, corners: list[str], measure: Path) -> None:
    """Findings of the full runs' timing and the report's tables: the summary first, then per-corner details,
    the clock sweep, area, and the measurements of the extracted adders (``measure``, when present)."""
    main = [r for r in results if r["full"]]
    for r in main:
        if r.get("flow_rc"):
            continue                      # route_and_sign_off made the finding
        if not r["closes"]:
            rep.add(r["module"], "adder.timing", "error", f"{r['period_ns']:g} ns does not close at every corner: "
                    + "; ".join(f"{c}: setup {s['wns_setup']}, hold {s['wns_hold']}, {len(s['max_slew_violations'])} "
                                f"slew, {len(s['max_capacitance_violations'])} cap" for c, s in r["sta"].items()))
    ok = [r for r in main if not r.get("flow_rc")]
    col = lambda f: [f(r) for r in ok]
    hdr = ["", *[f"{r['style']} ({r['module']})" for r in ok]]
    sweep = [r for r in results if not r.get("flow_rc") and "sta" in r]
    fastest = {s: fastest_closing([r for r in sweep if r["style"] == s]) for s in AD.STYLES}
    rows = [
        ["clock period (ns) / frequency (MHz)", *col(lambda r: f"{r['period_ns']:g} / {1e3 / r['period_ns']:.0f}")],
        ["closes at every corner (setup, hold, data checks, slew, cap)", *col(lambda r: "yes" if r["closes"] else "no")],
        ["fastest period that closed, 0.1 ns steps (each routed; this run's sweep)",
         *col(lambda r: fastest[r["style"]])],
        ["core area (um2)", *col(lambda r: f"{r['area']['core_area_um2']:.1f}")],
        ["cell area (um2, without fill and tap cells)", *col(lambda r: f"{r['area']['logic_area_um2']:.1f}")],
        ["cells (without fill and tap cells)", *col(lambda r: r["area"]["logic_count"])],
        ["DRC: Magic full / KLayout (all groups, density)",
         *col(lambda r: f"{r['drc']['magic']} / {r['drc']['klayout']}" if "drc" in r else "-")],
        ["LVS (netgen, Hdl21 cells)", *col(lambda r: r["lvs"]["status"] if "lvs" in r else "-")],
    ]
    for c in corners:
        rows.append([f"{c}: setup WNS / hold WNS (ns)",
                     *col(lambda r: f"{r['sta'][c]['wns_setup']} / {r['sta'][c]['wns_hold']}" if c in r.get("sta", {})
                          else "-")])
    rows.append(["worst setup path (corner: slack, from -> to)", *col(_limit)])
    rows += [
        ["function: all 2^16 input pairs, routed netlist", *col(lambda r: r["function"]["summary"] if "function" in r
                                                                  else "-")],
        [f"sleep/wake: idle {SLEEP_CYCLES} cycles in {SLEEP_VECTORS} random vectors",
         *col(lambda r: r["sleep_wake"]["summary"] if "sleep_wake" in r else "- (no sleep switch)")],
    ]
    rep.tables.insert(0, ("Summary (the routed adders; OpenSTA on the flow's SPEF)", hdr, rows))
    for c in corners:
        rep.tables.append((f"Worst path of each check at {c} (slack in ns; the SDC's checks, block/adder/domino.sdc)",
                           ["check", *hdr[1:]],
                           [[what] + [_section(r, c, k) for r in ok] for k, (_, what, _) in STA_SECTIONS.items()]))
    rep.tables.append(("Clock sweep (each period routed by the flow; timed at every corner)",
                       ["style", "period (ns)", *[f"{c} setup / hold WNS" for c in corners], "slew / cap violations",
                        "closes", "signed off (DRC, LVS, function)"],
                       [[r["style"], f"{r['period_ns']:g}"]
                        + [f"{r['sta'][c]['wns_setup']} / {r['sta'][c]['wns_hold']}" if c in r["sta"] else "-"
                           for c in corners]
                        + [f"{sum(len(s['max_slew_violations']) for s in r['sta'].values())} / "
                           f"{sum(len(s['max_capacitance_violations']) for s in r['sta'].values())}",
                           "yes" if r["closes"] else "no", "yes" if r["full"] else "routed and timed only"]
                        for r in sorted(sweep, key=lambda r: (r["style"], r["period_ns"]))]))
    classes = sorted({k for r in ok for k in r["area"]["by_class"]})
    rep.tables.append(("Area by cell class (the flow's metrics: count / um2)", ["class", *hdr[1:]],
                       [[k] + ["{} / {}".format(*r["area"]["by_class"].get(k, [0, 0])) for r in ok] for k in classes]
                       + [["die / core (um2)"] + [f"{r['area']['die_area_um2']:.1f} / {r['area']['core_area_um2']:.1f}"
                                                  for r in ok]]))
    rep.tables.append(("Cells placed (the flow's netlist, physical cells too)", ["cell", *hdr[1:]],
                       [[n] + [r.get("instances", {}).get(n, 0) for r in ok]
                        for n in sorted({n for r in ok for n in r.get("instances", {})})]))
    measured(rep, measure)
    rep.notes += [
        "Each adder is the netlist of pollen_audit/flow/adder_domino.py (block/adder/README.md) through ORFS on our "
        "platform (block/adder/domino.mk, block/structural.mk) with block/adder/domino.sdc at the period given; "
        "the sign-off steps are pollen_block's (pollen_audit/flow/block.py, route_and_sign_off).",
        "Timing: OpenSTA with each corner's Liberty from views/lib and the flow's SPEF (OpenRCX), propagated clocks "
        "(clk, and the generated clk_pg and clk_s through the clock gate and the delay chain). The worst slack counts "
        "the SDC's data checks (SLEEP against its own gate's CLK, the XOR gates' inverted inputs against CLK); "
        "'closes' = setup and hold slack >= 0 and no max-slew or max-capacitance violation at every corner.",
        "Function: the routed netlist (6_final.v) against block/adder/adder8.v in Icarus with views/verilog/pollen_sc.v "
        "and its specify delays (-gspecify; the tt values at the typical point, no SDF of the routed wires), "
        f"{WARMUP} warm-up cycles, idle held 0. Sleep/wake: idle high for {SLEEP_CYCLES} cycles from vector "
        f"{SLEEP_FROM} (block/adder/adder_tb.v, ADDER_IDLE_PORT): the sums of those vectors are not checked, every "
        "other one is, no x is allowed on the outputs, and the sleep net must be seen high.",
        "The clock sweep routes each faster period again (the flow sizes and places for the period it is given); a "
        "period is reported as the fastest when it closes and the next 0.1 ns step down does not.",
        "The sleep adder's worst setup path starts at u_sleep: SLEEP rising discharges the P and G gates, the C "
        "gates follow in domino fashion (the paper's sleep entry) and the S gates rise into the capture flops "
        "within the half period after the clk fall that raised SLEEP. It is timed like any path, although the sums "
        "captured while the adder sleeps are not used (the sleep/wake test leaves them unchecked); no exception is "
        "made for it here (block/adder/README.md).",
    ]


def _limit(r: dict) -> str:
    """The worst setup-type check of a run over its corners: corner, slack, start and end."""
    worst = min(((c, s) for c, st in r["sta"].items() for k, s in st["sections"].items()
                 if STA_SECTIONS[k][0] == "max" and s["slack"] is not None), key=lambda cs: cs[1]["slack"], default=None)
    return "-" if worst is None else f"{worst[0]}: {worst[1]['slack']:.3f} ns, {worst[1]['from']} -> {worst[1]['to']}"


def fastest_closing(runs: list) -> str:
    """The fastest period of ``runs`` (one style, each routed) that closed, and the one below it that did not."""
    ok = sorted(r["period_ns"] for r in runs if r["closes"])
    if not ok:
        return "none closed"
    below = [r["period_ns"] for r in runs if not r["closes"] and r["period_ns"] < ok[0]]
    return f"{ok[0]:g} ns" + (f" ({max(below):g} ns does not close)" if below else " (nothing faster routed)")


def _section(r: dict, corner: str, key: str) -> str:
    s = r.get("sta", {}).get(corner, {}).get("sections", {}).get(key)
    if not s or s["slack"] is None:
        return "-"
    return f"{s['slack']:.3f} ({s['from']} -> {s['to']})"


def measured(rep: Report, path: Path) -> None:
    """The measurements of the extracted adders, as their own step wrote them (``path``, JSON), composed into the
    report unchanged: {"sections": [{"title", "header", "rows", "notes"}]} as tables, or else the file's "summary"
    object as one table of figures (its nested keys joined); without the file, a note that they are not measured
    yet. Nothing here computes or fills in a measurement."""
    title = "Measured on the extracted adders (ngspice)"
    if not path.is_file():
        rep.tables.append((title, ["status"], [[f"not measured yet: {block.rel(path)} is not there (the extracted "
                                                "adders' ngspice measurements write it)"]]))
        return
    try:
        m = json.loads(path.read_text())
        if "sections" in m:
            for s in m["sections"]:
                rep.tables.append((f"{title}: {s['title']}", list(s["header"]), [list(r) for r in s["rows"]]))
                rep.notes += [f"{s['title']}: {n}" for n in s.get("notes", [])]
        else:
            rep.tables.append((f"{title}: summary", ["figure", "value"], _flatten(m["summary"])))
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as e:
        raise BadInput(f"{block.rel(path)}: not a measurement file ({e})") from None
    src = m.get("source") or m.get("netlists")
    rep.notes.append(f"measurements from {block.rel(path)}" + (f" ({json.dumps(src)})" if src else ""))


def _flatten(d, key: str = "") -> list:
    if isinstance(d, dict):
        return [row for k, v in d.items() for row in _flatten(v, f"{key} / {k}" if key else str(k))]
    return [[key, json.dumps(d) if isinstance(d, (list, bool)) or d is None else d]]
