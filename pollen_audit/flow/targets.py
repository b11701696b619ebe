"""Every figure the library and the kit aim at, computed from the committed views and reports; the unmet ones
are the one list of shortfalls (TARGETS.md).

Figures against sky130_fd_sc_hs (the kit's library on our own 0.48 x 3.33 template, Liberty under
$FLOW_HOME/platforms/sky130hs/lib), read from the NLDM tables at two points, both tt_025C_1v80:
P1 = 0.05 ns input slew / 5 fF load and P2 = 0.2 ns / 20 fF (bilinear in the tables).

- domino (sleep-switch cells): delay = the worse of CLK->X evaluate (cell_rise) and every data pin -> X, over
  the hs static cell's worst input -> X (cell_rise and cell_fall): <= 0.7x; area <= 1.15x.
- flops: CLK->Q rise and fall <= 1.0x; setup + CLK->Q <= 1.0x; D capacitance <= 1.2x; area <= 1.0x.
- inv/buf and the other static logic cells (nand2_1): worst input->output delay <= 1.0x; area <= 1.0x
  (clock delay elements, cell.toml role = "delay", and the Vt variants of inv_1 on the adders' domino outputs,
  role = "domino-output", have no such goal: NO_SPEED_GOAL).
- characterizer against the kit's own Liberty (reports/char_vs_kit.json, `pollen-audit char-vs-kit`: kit cells
  simulated from the kit's SPICE): delay and transition median error <= 3 %, max <= 10 %; input capacitance
  <= 10 %; setup/hold within 30 ps (issue 15).
- views-check on our library (reports/views-check.json): 0 errors.
- run times (reports/timings.json): `make audit` <= 15 min on 8 cores, CI (`make test`) <= 20 min on 2 cores;
  each check on a whole kit library (reports/kit/summary.json): <= 60 s, abut <= 10 min.
- characterization (issue 14): the whole library at the three corners <= 15 min on 8 jobs (reports/timings.json
  characterize_library, written by a full uncached `pollen-audit characterize` run), and the flops <= 300
  ngspice CPU seconds per flop and corner (the newest run of reports/bench_history.json, `make bench`).

A figure whose source is missing counts as unmet ("not measured"). ``pollen-audit targets`` writes
reports/targets.md/.json and TARGETS.md, and exits 1 while a target is unmet (`make release` refuses then;
CI prints the table and goes on).
"""
from __future__ import annotations

import json
import os
import time
from dataclasses import dataclass
from pathlib import Path

from .. import env
from . import library
from ..formats import liberty
from ..report import Report, md_table

REPO = library.REPO
OUR_LIB = REPO / "views/lib/pollen_sc__tt_025C_1v80.lib"
TARGETS_MD = REPO / "TARGETS.md"
TIMINGS = REPO / "reports/timings.json"
CHAR_VS_KIT = REPO / "reports/char_vs_kit.json"
VIEWS_CHECK = REPO / "reports/views-check.json"
KIT_SUMMARY = REPO / "reports/kit/summary.json"
BENCH_HISTORY = REPO / "reports/bench_history.json"
POINTS = {"P1": (0.05, 0.005), "P2": (0.2, 0.020)}          # (input slew ns, load pF)
GOALS = {"domino_delay": 0.7, "domino_area": 1.15, "flop_clk_q": 1.0, "flop_setup_clk_q": 1.0,
         "flop_d_cap": 1.2, "flop_area": 1.0, "invbuf_delay": 1.0, "invbuf_area": 1.0,
         "char_vs_kit_median_pct": 3.0, "char_vs_kit_max_pct": 10.0, "char_vs_kit_cap_pct": 10.0,
         "char_vs_kit_setup_hold_ps": 30.0, "views_check_errors": 0, "kit_check_seconds": 60.0, "kit_abut_seconds": 600.0, "audit_minutes_8_cores": 15.0, "ci_minutes_2_cores": 20.0,
         "char_library_minutes_8_jobs": 15.0, "char_flop_cpu_s": 300.0}


CHAR_VS_KIT_FIGURES = [        # (summary key, figure, goal key, unit)
    ("median_delay_error_pct", "median delay error", "char_vs_kit_median_pct", "%"),
    ("max_delay_error_pct", "max delay error", "char_vs_kit_max_pct", "%"),
    ("median_transition_error_pct", "median transition error", "char_vs_kit_median_pct", "%"),
    ("max_transition_error_pct", "max transition error", "char_vs_kit_max_pct", "%"),
    ("max_cap_error_pct", "max input capacitance error", "char_vs_kit_cap_pct", "%"),
    ("max_setup_hold_error_ps", "max setup/hold difference", "char_vs_kit_setup_hold_ps", "ps"),
]


def hs_lib() -> Path:
    return env.flow_home() / "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"


@dataclass
class Figure:
    tid: str              # target id, e.g. domino_delay.dand4_1.P1
    what: str
    goal: str             # e.g. "<= 0.70x"
    value: float | None   # today's value (None: not measured)
    limit: float
    source: str
    text: str = ""        # today's value as shown (with the raw numbers)

    @property
    def met(self) -> bool:
        return self.value is not None and self.value <= self.limit + 1e-9


def arcs(c: liberty.Group, out: str):
    for p in c.find("pin", out):
        yield from p.find("timing")


def delay(lib: liberty.LibertyFile, c: liberty.Group, out: str, related: set, kinds: tuple, pt: tuple,
          types: tuple | None = None) -> float | None:
    vals = [lib.value(t.find(k)[0], *pt) for t in arcs(c, out) if t.attrs.get("related_pin") in related
            and (types is None or t.attrs.get("timing_type", "combinational") in types)
            for k in kinds if t.find(k)]
    return max(vals) if vals else None


def inputs(c: liberty.Group) -> list[str]:
    return [p.name for p in c.find("pin") if p.attrs.get("direction") == "input"]


def outputs(c: liberty.Group) -> list[str]:
    return [p.name for p in c.find("pin") if p.attrs.get("direction") == "output"]


def pin_cap(c: liberty.Group, pin: str) -> float | None:
    p = c.find("pin", pin)
    return float(p[0].attrs["capacitance"]) if p and "capacitance" in p[0].attrs else None


def setup(lib: liberty.LibertyFile, c: liberty.Group, pin: str, slew_ns: float) -> float | None:
    """The worse of rise/fall setup of `pin` with clock and data both at `slew_ns`."""
    vals = []
    for p in c.find("pin", pin):
        for t in p.find("timing"):
            if not t.attrs.get("timing_type", "").startswith("setup"):
                continue
            for k in ("rise_constraint", "fall_constraint"):
                for g in t.find(k):
                    tab = {"index_1": liberty.numbers(g.attrs["index_1"]), "values": liberty.numbers(g.attrs["values"])}
                    if "index_2" in g.attrs:
                        tab["index_2"] = liberty.numbers(g.attrs["index_2"])
                    vals.append(liberty.lookup(tab, slew_ns, slew_ns if "index_2" in tab else None))
    return max(vals) if vals else None


# ----------------------------------------------------------------------------- figures
def hs_name(kit_hd: str | None) -> str | None:
    return kit_hd.replace("sky130_fd_sc_hd__", "sky130_fd_sc_hs__") if kit_hd else None


def _ratio(tid, what, goal_key, ours, theirs, source, unit="ns") -> Figure:
    lim = GOALS[goal_key]
    if ours is None or theirs is None or theirs <= 0:
        return Figure(tid, what, f"<= {lim:.2f}x", None, lim, source, "not measured")
    r = ours / theirs
    return Figure(tid, what, f"<= {lim:.2f}x", round(r, 3), lim, source,
                  f"{r:.2f}x ({ours:.4g} / {theirs:.4g} {unit})")


def library_figures(ours: liberty.LibertyFile, hs: liberty.LibertyFile) -> list[Figure]:
    out = []
    src = f"{_shown(ours.path)} vs $FLOW_HOME/platforms/sky130hs/lib/{hs.path.name}"
    for c in library.cells():
        kit = hs_name(c.kit)
        mine, theirs = ours.cell(c.name), hs.cell(kit) if kit else None
        base = c.key
        if c.kind == "domino" and not c.key.endswith(("_lvt", "_dvt")):
            for pn, pt in POINTS.items():
                a = b = None
                if mine is not None and theirs is not None:
                    data = set(inputs(mine)) - {"SLEEP"}
                    a = delay(ours, mine, outputs(mine)[0], data, ("cell_rise",), pt)
                    b = delay(hs, theirs, outputs(theirs)[0], set(inputs(theirs)), ("cell_rise", "cell_fall"), pt)
                out.append(_ratio(f"domino_delay.{base}.{pn}", f"{c.name}: worse of CLK->X evaluate and data->X "
                                  f"vs {kit} worst input->X at {pn}", "domino_delay", a, b, src))
            out.append(_area(c, mine, theirs, kit, "domino_area", src))
        elif c.kind == "seq":
            for pn, pt in POINTS.items():
                for k in ("cell_rise", "cell_fall"):
                    a = b = None
                    if mine is not None and theirs is not None:
                        a = delay(ours, mine, "Q", {"CLK"}, (k,), pt, ("rising_edge", "falling_edge"))
                        b = delay(hs, theirs, "Q", {"CLK"}, (k,), pt, ("rising_edge", "falling_edge"))
                    edge = "rise" if k == "cell_rise" else "fall"
                    out.append(_ratio(f"flop_clk_q.{base}.{pn}.{edge}", f"{c.name}: CLK->Q {edge} vs {kit} at {pn}",
                                      "flop_clk_q", a, b, src))
                a = b = None
                if mine is not None and theirs is not None:
                    qa = delay(ours, mine, "Q", {"CLK"}, ("cell_rise", "cell_fall"), pt, ("rising_edge", "falling_edge"))
                    qb = delay(hs, theirs, "Q", {"CLK"}, ("cell_rise", "cell_fall"), pt, ("rising_edge", "falling_edge"))
                    sa, sb = setup(ours, mine, "D", pt[0]), setup(hs, theirs, "D", pt[0])
                    a = None if None in (qa, sa) else qa + sa
                    b = None if None in (qb, sb) else qb + sb
                out.append(_ratio(f"flop_setup_clk_q.{base}.{pn}", f"{c.name}: setup + CLK->Q vs {kit} at {pn}",
                                  "flop_setup_clk_q", a, b, src))
            out.append(_ratio(f"flop_d_cap.{base}", f"{c.name}: D capacitance vs {kit}", "flop_d_cap",
                              pin_cap(mine, "D") if mine else None, pin_cap(theirs, "D") if theirs else None, src, "pF"))
            out.append(_area(c, mine, theirs, kit, "flop_area", src))
        elif c.kind == "logic" and kit and c.role not in NO_SPEED_GOAL:
            for pn, pt in POINTS.items():
                a = b = None
                if mine is not None and theirs is not None:
                    a = delay(ours, mine, outputs(mine)[0], set(inputs(mine)), ("cell_rise", "cell_fall"), pt)
                    b = delay(hs, theirs, outputs(theirs)[0], set(inputs(theirs)), ("cell_rise", "cell_fall"), pt)
                out.append(_ratio(f"invbuf_delay.{base}.{pn}", f"{c.name}: worst delay vs {kit} at {pn}",
                                  "invbuf_delay", a, b, src))
            out.append(_area(c, mine, theirs, kit, "invbuf_area", src))
    return out


# A delay element is meant to be slow; inv_1_dvt's high-Vt pfet makes its precharge (rising) edge slow on
# purpose (the paper's rule), and inv_1_lvt is its low-Vt comparison cell: no "faster than hs" goal for either.
NO_SPEED_GOAL = ("delay", "domino-output")


def _area(c, mine, theirs, kit, key, src) -> Figure:
    a = float(mine.attrs["area"]) if mine is not None and "area" in mine.attrs else None
    b = float(theirs.attrs["area"]) if theirs is not None and "area" in theirs.attrs else None
    return _ratio(f"{key}.{c.key}", f"{c.name}: area vs {kit}", key, a, b, src, "um^2")


def _json(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return {}


def process_figures() -> list[Figure]:
    out = []
    cvk = _json(CHAR_VS_KIT).get("summary", {})
    for key, what, gk, unit in CHAR_VS_KIT_FIGURES:
        v, lim = cvk.get(key), GOALS[gk]
        out.append(Figure(f"char_vs_kit.{key}", f"characterizer vs the kit's own Liberty (hd cells from their "
                          f"SPICE): {what}", f"<= {lim:g} {unit}", v, lim, f"reports/char_vs_kit.json summary.{key}",
                          "not measured" if v is None else f"{v:.1f} {unit}"))
    vc = _json(VIEWS_CHECK).get("summary", {})
    n = vc.get("errors")
    out.append(Figure("views_check.errors", "views-check on our library (cell lists, pins, functions, Liberty "
                      "tables, corner order): errors", "0", n, GOALS["views_check_errors"],
                      "reports/views-check.json summary.errors", "not measured" if n is None else f"{n} errors"))
    for lib, checks in sorted(_json(KIT_SUMMARY).items()):
        for name, s in sorted(checks.items()):
            key = "kit_abut_seconds" if name == "abut" else "kit_check_seconds"
            lim, v = GOALS[key], s.get("seconds")
            out.append(Figure(f"kit_time.{lib}.{name}", f"`{name}` on the whole {lib} library (make audit-kit)",
                              f"<= {lim:.0f} s", v, lim, "reports/kit/summary.json",
                              "not measured" if v is None else f"{v:.0f} s"))
    tm = _json(TIMINGS)
    for key, gk, cores in (("make_audit", "audit_minutes_8_cores", 8), ("ci_make_test", "ci_minutes_2_cores", 2)):
        rec = tm.get(key) or {}
        lim = GOALS[gk]
        v = rec.get("seconds") / 60 if rec.get("seconds") and rec.get("cores") == cores else None
        txt = "not measured" if v is None else f"{v:.1f} min on {rec['cores']} cores ({rec.get('date', '?')})"
        if rec.get("seconds") and rec.get("cores") != cores:
            txt = f"not measured on {cores} cores (last: {rec['seconds'] / 60:.1f} min on {rec.get('cores')} cores)"
        out.append(Figure(f"time.{key}", f"`{'make audit' if key == 'make_audit' else '.ci/run (make test)'}` "
                          f"wall time on {cores} cores", f"<= {lim:.0f} min", None if v is None else round(v, 1),
                          lim, f"reports/timings.json {key}", txt))
    return out


def characterization_figures() -> list[Figure]:
    out = []
    rec = _json(TIMINGS).get("characterize_library") or {}
    lim = GOALS["char_library_minutes_8_jobs"]
    v = rec.get("seconds") / 60 if rec.get("seconds") and rec.get("jobs") == 8 else None
    txt = "not measured on 8 jobs" if v is None else f"{v:.1f} min on {rec['jobs']} jobs ({rec.get('date', '?')})"
    out.append(Figure("char_time.library_3_corners", "`pollen-audit characterize`: the whole library at the three "
                      "corners, no cache", f"<= {lim:.0f} min", None if v is None else round(v, 1), lim,
                      "reports/timings.json characterize_library", txt))
    try:
        runs = json.loads(BENCH_HISTORY.read_text())
    except (OSError, ValueError):
        runs = []
    seq = (runs[-1].get("per_kind", {}).get("seq") if runs else None) or []
    lim = GOALS["char_flop_cpu_s"]
    v = seq[2] / seq[0] if len(seq) > 2 and seq[0] else None
    out.append(Figure("char_time.flop_per_corner", "ngspice CPU seconds per flop and corner (make bench)",
                      f"<= {lim:.0f} s", None if v is None else round(v, 1), lim,
                      "reports/bench_history.json (newest run) per_kind.seq",
                      "not measured" if v is None else f"{v:.0f} s ({runs[-1].get('commit', '?')})"))
    return out


def record_time(key: str, seconds: float, cores: int, path: Path = TIMINGS, **extra) -> None:
    data = _json(path)
    data[key] = {"seconds": round(seconds, 1), "cores": cores, "date": time.strftime("%Y-%m-%d"), **extra}
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(tmp, path)


# ----------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.add_argument("--targets-md", type=Path, default=TARGETS_MD, help="where to write the table (TARGETS.md)")
    p.add_argument("--record", nargs=2, metavar=("KEY", "SECONDS"), default=None,
                   help="record a run time (make_audit | ci_make_test) in reports/timings.json, with the core count")
    p.add_argument("--cores", type=int, default=os.cpu_count() or 1, help="cores the recorded run had")
    p.add_argument("--ours", type=Path, default=None,
                   help="our tt Liberty to read (default views/lib/pollen_sc__tt_025C_1v80.lib), e.g. a "
                        "characterize --lib-dir scratch file; its missing cells are 'not measured'")


def run(args) -> Report:
    if args.record:
        key, secs = args.record
        if key not in ("make_audit", "ci_make_test"):
            from ..report import BadInput
            raise BadInput(f"--record {key}: one of make_audit, ci_make_test")
        record_time(key, float(secs), args.cores)
    ours = Path(getattr(args, "ours", None) or OUR_LIB)
    rep = Report("targets", {"ours": _shown(ours), "hs": "$FLOW_HOME/platforms/sky130hs/lib/"
                             + hs_lib().name, "points": "P1 0.05 ns / 5 fF, P2 0.2 ns / 20 fF (tt)"})
    figs = library_figures(liberty.LibertyFile.open(liberty_file(ours)), liberty.LibertyFile.open(liberty_file(hs_lib()))) + process_figures() + characterization_figures()
    rep.cells = len(library.cells())
    unmet = [f for f in figs if not f.met]
    for f in unmet:
        rep.add(f.tid.split(".")[1] if f.tid.count(".") else "-", f"target.{f.tid.split('.')[0]}", "error",
                f"{f.what}: {f.text}, goal {f.goal}")
    rows = lambda fs: [[f.tid, f.what, f.goal, f.text, f.source] for f in fs]  # noqa: E731
    header = ["target", "figure", "goal", "today", "measured from"]
    rep.tables.append((f"Unmet targets ({len(unmet)} of {len(figs)})", header, rows(unmet)))
    rep.tables.append((f"Met targets ({len(figs) - len(unmet)})", header, rows([f for f in figs if f.met])))
    write_targets_md(args.targets_md, figs)
    return rep


def _shown(p: Path) -> str:
    """A path as the report shows it: relative to the repository when inside it."""
    try:
        return str(Path(p).resolve().relative_to(REPO.resolve()))
    except ValueError:
        return str(p)


def liberty_file(p: Path) -> Path:
    from ..report import require_file
    return require_file(p, "lib")


def write_targets_md(path: Path, figs: list) -> None:
    unmet = [f for f in figs if not f.met]
    text = ["# Targets not yet met", "",
            "Generated by `pollen-audit targets` from the committed views and reports (see "
            "`pollen_audit/flow/targets.py` for how each figure is measured). This table is the one place a shortfall "
            "may live: CI prints it, and `make release` refuses while it has a row.", "",
            f"{len(unmet)} of {len(figs)} targets unmet.", "",
            md_table(["target", "figure", "goal", "today", "measured from"],
                     [[f.tid, f.what, f.goal, f.text, f.source] for f in unmet]) if unmet else "None.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(str(path) + ".tmp")
    tmp.write_text("\n".join(text))
    os.replace(tmp, path)
