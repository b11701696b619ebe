"""adder-sim: the paper's three domino adders measured in ngspice on an extracted netlist (issue 16).

The measurement takes ANY SPICE netlist of the adder top: a ``.subckt adder8_<style>`` with the ports
``clk idle a[7:0] b[7:0] s[7:0] cout`` (bus bits written ``a[0]``, ``a_0`` or ``a<0>``) and the supplies
``VPWR VGND`` (``VPB``/``VNB`` tied to them), and, where the netlist has them, these optional ports:

- ``VPWR_CORE`` and ``VPWR_INV``: supplies of their own for the paper's adder proper: every domino gate and
  the delay elements (CORE), the static inverters on P and C that feed the S gates (INV); ``VPWR`` then feeds
  only what the paper's adder does not have (launch and capture flops, input inverters, clock gate and
  buffers, sleep controller);
- probes on internal nets: ``sum[7:0]`` (the S gates' domino outputs, the "sum nodes" that carry the paper's
  10 fF), ``cout_d`` (the carry-out's domino output, G7:0), ``clk_pg`` (the PG block's domino clock),
  ``clk_s`` (the S block's delayed clock) and ``sleep``.

Two functions make such a netlist: ``preroute`` (now: the generated Verilog, each instance bound to its cell's
own R+C extraction, wires ideal; with every optional port) and ``from_gds`` (a routed GDS through Magic R+C
extraction of the whole block; the probes that the extraction's cell instances let us find are added by
``add_probes``).

What is measured (``run``), per style, tt models: see ``block/adder/README.md`` and ``reports/adder_sim.md``.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import adder_domino as AD
from . import library, pexsim
from ..report import BadInput

BITS = AD.BITS
PREFIX = AD.PREFIX
SUPPLY = {"vpwr": "VPWR", "vpb": "VPWR", "vgnd": "VGND", "vnb": "VGND", "vpwr_core": "VPWR_CORE",
          "vpwr_inv": "VPWR_INV"}
# supply parts: the columns (supply currents) each sums
PARTS = {"domino": ("i_vc",), "paper": ("i_vc", "i_vi"), "total": ("i_vp", "i_vc", "i_vi")}


# ============================================================================ the netlist: pre-route
@dataclass
class Inst:
    cell: str                 # without the library prefix
    name: str
    pins: dict                # pin -> Verilog net


@dataclass
class GateNetlist:
    module: str
    ports: list               # Verilog port names, buses expanded: clk idle a[0] ...
    insts: list
    alias: dict = field(default_factory=dict)    # net -> the net it is assigned from


def _expand(decl: str) -> list[str]:
    m = re.match(r"\[(\d+):(\d+)\]\s*(\w+)", decl.strip())
    if m:
        hi, lo, n = int(m.group(1)), int(m.group(2)), m.group(3)
        return [f"{n}[{i}]" for i in range(lo, hi + 1)]
    return [decl.strip()]


def parse_verilog(text: str) -> GateNetlist:
    """The structural Verilog that ``adder_domino.netlist`` writes: ports, cell instances with named pins,
    and ``assign`` aliases."""
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);", text, re.S)
    if not m:
        raise BadInput("no module header in the adder Verilog")
    ports = []
    for d in m.group(2).split(","):
        d = re.sub(r"\b(input|output|wire)\b", "", d)
        ports += _expand(d)
    insts = []
    for im in re.finditer(rf"^\s*{PREFIX}(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", im.group(3)))
        insts.append(Inst(im.group(1), im.group(2), {k: v.strip() for k, v in pins.items()}))
    alias = {a.strip(): b.strip() for a, b in re.findall(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", text, re.M)}
    return GateNetlist(m.group(1), ports, insts, alias)


def spice_node(net: str) -> str:
    """A Verilog net as a SPICE node: ``p[3]`` -> ``p_3``; constants -> the supply rails."""
    if net in ("1'b1", "1'h1"):
        return "VPWR"
    if net in ("1'b0", "1'h0"):
        return "VGND"
    return re.sub(r"\[(\d+)\]$", r"_\1", net)


def supply_of(inst: Inst, kinds: dict) -> str:
    """VPWR_CORE for a domino gate or a delay element, VPWR_INV for an inverter feeding an S gate (the paper's
    adder proper), VPWR for the rest."""
    if kinds.get(inst.cell) in ("domino", "delay"):
        return "VPWR_CORE"
    return "VPWR_INV" if inst.name.startswith(("u_pn", "u_cn")) else "VPWR"


def preroute(style: str, out_dir: Path, core_supply: bool = True, build: Path | None = None) -> Path:
    """The pre-route SPICE netlist of the adder in ``style``: ``adder_domino.netlist(style)`` with each cell
    instance bound to the cell's own R+C extraction (``extraction.current``: cells extracted, wires ideal),
    every cell subckt in the same file, and the top ``.subckt adder8_<style>`` with the required ports, the
    probes and (``core_supply``) ``VPWR_CORE`` and ``VPWR_INV``. Returns the file (``out_dir/adder8_<style>.spice``)."""
    from . import extraction
    gn = parse_verilog(AD.netlist(style))
    srcs = {c.key: c for c in library.cells()}
    missing = sorted({i.cell for i in gn.insts} - set(srcs))
    if missing:
        raise BadInput(f"adder {style}: cells not in cells/: {', '.join(missing)}")
    used = sorted({i.cell for i in gn.insts})
    kinds = {k: ("delay" if srcs[k].role == "delay" else srcs[k].kind) for k in used}
    pex = {k: extraction.current(srcs[k], build or library.BUILD) for k in used}
    cell_ports = {k: pexsim.subckt_ports(pex[k], srcs[k].name) for k in used}
    return write_spice(gn, pex, cell_ports, kinds, Path(out_dir) / f"{gn.module}.spice", core_supply)


def probe_nets(gn: GateNetlist) -> dict:
    """Probe port -> Verilog net, from the netlist's structure (the capture flops' D pins and the clocks of
    the gates that drive them): the same rule ``add_probes`` uses on an extracted netlist."""
    by_q = {i.pins.get("Q"): i for i in gn.insts if i.cell.startswith("dff")}
    drv = {i.pins.get("X"): i for i in gn.insts if "X" in i.pins}
    resolve = lambda n: gn.alias.get(n, n)
    out = {}
    for k in range(BITS):
        out[f"sum_{k}"] = by_q[f"s[{k}]"].pins["D"]
    out["cout_d"] = by_q["cout"].pins["D"]
    g_pg = drv.get(resolve(out["sum_0"]))
    g_s = drv.get(resolve(out[f"sum_{BITS - 1}"]))
    if g_pg:
        out["clk_pg"] = g_pg.pins["CLK"]
    if g_s:
        out["clk_s"] = g_s.pins["CLK"]
        if "SLEEP" in g_s.pins:
            out["sleep"] = g_s.pins["SLEEP"]
    return out


def write_spice(gn: GateNetlist, pex: dict, cell_ports: dict, kinds: dict, out: Path,
                core_supply: bool = True) -> Path:
    """``gn`` as one SPICE file: every used cell's extraction, then the top subckt."""
    probes = probe_nets(gn)
    rename = {spice_node(n): p for p, n in probes.items()}     # a probe port is the internal net itself
    for a, b in gn.alias.items():           # assign a = b: a is the same node as b
        sa, sb = spice_node(a), spice_node(b)
        rename[sa] = rename[sb] = rename.get(sa) or rename.get(sb) or sb
    node = lambda n: rename.get(spice_node(n), spice_node(n))
    nets = {gn.alias.get(n, n) for i in gn.insts for n in i.pins.values()}
    names = {}
    for n in sorted(nets):                  # two Verilog nets must not meet in one SPICE name
        if names.setdefault(node(n), n) != n:
            raise BadInput(f"nets {names[node(n)]} and {n} map to one SPICE node {node(n)}")
    ports = [spice_node(p) for p in gn.ports] + ["VPWR", "VGND"] + (["VPWR_CORE", "VPWR_INV"] if core_supply else [])
    lines = [f"* {gn.module}: pre-route netlist (cells R+C extracted, wires ideal), written by "
             "pollen_audit/flow/addersim.py", ""]
    for k, p in pex.items():
        lines += [l for l in Path(p).read_text().splitlines() if l.strip().lower() != ".end"] + [""]
    lines.append(f".subckt {gn.module} {' '.join(ports + [p for p in probes if p not in ports])}")
    for i in gn.insts:
        vp = supply_of(i, kinds) if core_supply else "VPWR"
        conn = []
        for cp in cell_ports[i.cell]:
            u = cp.upper()
            if u in ("VPWR", "VPB"):
                conn.append(vp)
            elif u in ("VGND", "VNB"):
                conn.append("VGND")
            elif cp in i.pins:
                conn.append(node(i.pins[cp]))
            else:
                raise BadInput(f"{gn.module} {i.name}: pin {cp} of {i.cell} is not connected")
        lines.append(f"X{i.name} {' '.join(conn)} {PREFIX}{i.cell}")
    lines += [f".ends {gn.module}", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


# ============================================================================ the device under test
REQUIRED = (["clk", "idle"] + [f"{x}_{i}" for x in "abs" for i in range(BITS)] + ["cout"])
PROBES = [f"sum_{i}" for i in range(BITS)] + ["cout_d", "clk_pg", "clk_s", "sleep"]


def port_role(port: str) -> str:
    """A port's role: ``a[3]``, ``a<3>``, ``a_3`` -> ``a_3``; supplies -> VPWR / VGND / VPWR_CORE."""
    p = re.sub(r"[\[<(](\d+)[\]>)]$", r"_\1", port).lower()
    return SUPPLY.get(p, p)


@dataclass
class Dut:
    """A netlist of the adder top and its ports' roles."""
    netlist: Path
    module: str
    ports: list
    roles: list

    @property
    def has(self) -> set:
        return set(self.roles)

    @property
    def probes(self) -> list:
        return [p for p in PROBES if p in self.has]


def dut(netlist: Path, module: str) -> Dut:
    ports = pexsim.subckt_ports(netlist, module)
    roles = [port_role(p) for p in ports]
    miss = [r for r in REQUIRED + ["VPWR", "VGND"] if r not in roles]
    if miss:
        raise BadInput(f"{netlist}: .subckt {module} lacks port(s) {', '.join(miss)} (ports {' '.join(ports)})")
    odd = [p for p, r in zip(ports, roles) if r not in REQUIRED + PROBES + ["VPWR", "VGND", "VPWR_CORE", "VPWR_INV"]]
    if odd:
        raise BadInput(f"{netlist}: .subckt {module}: port(s) {', '.join(odd)} are neither adder ports, "
                       "supplies nor probes")
    return Dut(Path(netlist), module, ports, roles)


def instance(d: Dut, tag: str, shared: dict) -> tuple[str, dict]:
    """The DUT's instance line; every signal node is ``<tag>_<role>`` unless ``shared`` names it (e.g. one
    clock for every instance); VPWR, VPWR_CORE, VPWR_INV get ``<tag>_vp``, ``<tag>_vc``, ``<tag>_vi``; VGND
    is 0."""
    nodes = {}
    for r in d.roles:
        if r == "VGND":
            nodes[r] = "0"
        elif r == "VPWR":
            nodes[r] = f"{tag}_vp"
        elif r == "VPWR_CORE":
            nodes[r] = f"{tag}_vc"
        elif r == "VPWR_INV":
            nodes[r] = f"{tag}_vi"
        else:
            nodes[r] = shared.get(r, f"{tag}_{r}")
    return f"X{tag} {' '.join(nodes[r] for r in d.roles)} {d.module}", nodes


# ============================================================================ stimulus
SLEW = 50e-12                 # input edges (margins.SLEW, whose stimulus writer ``pwl`` uses)
LOAD = 10e-15                 # the paper's load on each sum node
VECTORS = {"V1": (0x00, 0x00), "V2": (0xFF, 0x00), "V3": (0x00, 0xFF), "V4": (0xFF, 0xFF),
           "V5": (0x01, 0xFF), "V6": (0xFF, 0x01)}
N_RANDOM = 26                 # with V1..V6: 32 checked vectors
SEED = 16


def pwl(points, vdd: float) -> str:
    """points: [(t, 0/1)] steps; each change ramps over 50 ps from its t (margins.py's stimulus)."""
    from .margins import _pwl
    return _pwl(points, vdd)


class Clock:
    """The adder's ``clk``: low in the first half of each period, high in the second. Rising edge k at
    (k + 1/2) T launches the word applied at k T (a falling edge: the domino clock's evaluation edge) and
    captures the sums of the word before."""

    def __init__(self, period: float):
        self.T = period

    def rise(self, k: int) -> float:
        return (k + 0.5) * self.T

    def fall(self, k: int) -> float:
        return k * self.T

    def points(self, n: int) -> list:
        return [p for k in range(n) for p in ((self.fall(k), 0), (self.rise(k), 1))]


def random_words(n: int = N_RANDOM, seed: int = SEED) -> list[tuple[int, int]]:
    import random
    r = random.Random(seed)
    return [(r.randrange(256), r.randrange(256)) for _ in range(n)]


# ============================================================================ ngspice runs
CPU_S = 3600                  # per ngspice run: CPU-time guard (s) ...
WALL_S = 7200                 # ... and wall-clock guard (s)
TMAX_ACTIVE = 20e-12          # largest step while the clock runs (delays, wake-up and energies)
TMAX_ENTRY = 50e-12           # idle stage A (sleep entry): 0.5 % on the energy against 20 ps, 2.5x faster


@dataclass
class Run:
    """One ngspice deck: its folder, the columns it writes (after time) and, once run, the result."""
    name: str
    rundir: Path
    deck: str
    columns: list
    rc: int | None = None
    seconds: float = 0.0
    cpu_s: float | None = None
    error: str | None = None
    wave: dict | None = None          # column -> list, "t" -> time
    log: str = ""
    reused: bool = False

    def col(self, name: str) -> list:
        return self.wave[name]


def _guard(cpu_s: int):
    def f():
        import os
        import resource
        os.nice(10)
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_s, cpu_s + 5))
    return f


def run_ngspice(r: Run, netlist: Path, module: str, cpu_s: int = CPU_S, wall_s: int = WALL_S,
                reuse: bool = False) -> Run:
    """Run one deck (``nice``d, with a CPU and a wall-clock guard) and read its waveform. ``reuse``: a folder
    that holds this very deck and netlist, run to the end before (its log, waveform and ``times.json``), is
    read instead of run again."""
    import os
    import signal
    import subprocess
    import time
    if reuse and _reusable(r, netlist):
        t = json.loads((r.rundir / "times.json").read_text())
        r.rc, r.seconds, r.cpu_s, r.reused = t["rc"], t["seconds"], t["cpu_s"], True
        return _finish_run(r, (r.rundir / "ngspice.log").read_text(errors="replace"), cpu_s, wall_s)
    if netlist is not None:
        pexsim._prepare(netlist, module, r.rundir)
    else:
        r.rundir.mkdir(parents=True, exist_ok=True)
        (r.rundir / ".spiceinit").write_text(pexsim.spiceinit())
    (r.rundir / "deck.sp").write_text(r.deck)
    for stale in r.rundir.glob("wave.txt"):
        stale.unlink()
    t0 = time.monotonic()
    with open(r.rundir / "ngspice.log", "w") as log:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=r.rundir, stdout=log, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, preexec_fn=_guard(cpu_s))
        r.rc = None
        while True:                  # wait4: the child's own CPU time
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                r.rc = os.waitstatus_to_exitcode(status)
                r.cpu_s = round(ru.ru_utime + ru.ru_stime, 1)
                p.returncode = r.rc
                break
            if time.monotonic() - t0 > wall_s:
                p.kill()
                p.wait()
                break
            time.sleep(0.5)
    r.seconds = time.monotonic() - t0
    log = (r.rundir / "ngspice.log").read_text(errors="replace")
    (r.rundir / "times.json").write_text(json.dumps({"rc": r.rc, "seconds": round(r.seconds, 1), "cpu_s": r.cpu_s}))
    return _finish_run(r, log, cpu_s, wall_s)


def _reusable(r: Run, netlist) -> bool:
    d = r.rundir
    if not all((d / f).is_file() for f in ("deck.sp", "ngspice.log", "times.json")):
        return False
    same_net = netlist is None or ((d / "cell.spice").is_file() and (d / "cell.spice").read_text() ==
                                   "\n".join(l for l in Path(netlist).read_text().splitlines()
                                             if l.strip().lower() != ".end") + "\n")
    return same_net and (d / "deck.sp").read_text() == r.deck


def _finish_run(r: Run, log: str, cpu_s: int, wall_s: int) -> Run:
    import signal
    if r.rc is None:
        r.error = f"ngspice stopped by the wall-clock guard ({wall_s} s)"
    elif r.rc in (-signal.SIGXCPU, -signal.SIGKILL):
        r.error = f"ngspice stopped by the CPU guard ({cpu_s} s)"
    else:
        r.error = pexsim._ngspice_error(r.rc, log) or pexsim._floating(log)
    r.log = log
    wf = r.rundir / "wave.txt"
    if not r.columns:
        return r
    if r.error is None and not wf.exists():
        r.error = "ngspice wrote no waveform"
    if r.error is None:
        names, cols = pexsim._read_wrdata(wf)
        if len(cols) != len(r.columns) + 1:
            r.error = f"waveform has {len(cols) - 1} columns, {len(r.columns)} expected"
        else:
            r.wave = {"t": cols[0], **{c: cols[k + 1] for k, c in enumerate(r.columns)}}
    return r


def _control(save: list, tstop: float, tmax: float, tstep: float = 10e-12, uic: bool = False,
             state: str | None = None) -> list:
    """Save only ``save``, one transient, write the waveform (and, with ``state``, every node's voltage at
    the end as ``.ic`` lines for the next stage)."""
    return ([".control", "set noaskquit", "save " + " ".join(save),
             f"tran {tstep:.6g} {tstop:.9g} 0 {tmax:.6g}{' uic' if uic else ''}", "set wr_singlescale",
             "set wr_vecnames", "wrdata wave.txt " + " ".join(save)]
            + ([f"wrnodev {state}"] if state else []) + ["rusage totaltime", "quit", ".endc", ".end", ""])


WATCH = [f"s_{i}" for i in range(BITS)] + ["cout"]


def _supply_lines(d: Dut, tag: str, vdd: float) -> tuple[list, list]:
    """The DUT's supply sources and the current columns to save."""
    lines, cols = [], []
    for port, k in (("VPWR", "vp"), ("VPWR_CORE", "vc"), ("VPWR_INV", "vi")):
        if port in d.has:
            lines.append(f"V{tag}_{k} {tag}_{k} 0 {vdd}")
            cols.append((f"v{tag}_{k}#branch", f"i_{k}"))
    return lines, cols


def _loads(d: Dut, nodes: dict) -> list:
    """10 fF on each sum node (the probes), or on the s ports when the netlist has no sum probes."""
    which = [f"sum_{i}" for i in range(BITS)] if "sum_0" in d.has else [f"s_{i}" for i in range(BITS)]
    return [f"C{nodes[w]} {nodes[w]} 0 {LOAD:.6g}" for w in which]


def bench(d: Dut, corner, title: str, clk: str, idle: str, duts: dict) -> tuple[list, list, list]:
    """A test bench: one shared ``clk`` and ``idle`` source, and per DUT (tag -> {a_i/b_i: source text}) its
    inputs, its own supplies, the 10 fF loads and the instance. Returns (lines, saved vectors, column names
    "<tag>.<what>")."""
    vdd = corner.vdd
    # KLU: twice as fast as Sparse 1.3 on these decks; Gear: trapezoidal integration left the supply current
    # ringing by a few uA from step to step in quiet stretches (the energy integrals averaged it out, the
    # settling of the leakage did not)
    lines = pexsim._deck_head(title, corner) + [".option klu method=gear", f"Vclk clk 0 {clk}", f"Vidle idle 0 {idle}"]
    save, cols = [], []
    for tag, srcs in duts.items():
        inst, nodes = instance(d, tag, {"clk": "clk", "idle": "idle"})
        for r, src in srcs.items():
            lines.append(f"V{tag}_{r} {nodes[r]} 0 {src}")
        sup, icols = _supply_lines(d, tag, vdd)
        lines += sup + _loads(d, nodes) + [inst]
        names = WATCH + d.probes
        save += [f"v({nodes[n]})" for n in names] + [v for v, _ in icols]
        cols += [f"{tag}.{n}" for n in names] + [f"{tag}.{c}" for _, c in icols]
    return lines, save, cols


def _dc_inputs(a: int, b: int, vdd: float) -> dict:
    return {**{f"a_{i}": f"DC {((a >> i) & 1) * vdd:.6g}" for i in range(BITS)},
            **{f"b_{i}": f"DC {((b >> i) & 1) * vdd:.6g}" for i in range(BITS)}}


# ---------------------------------------------------------------------------- active run
@dataclass
class ActivePlan:
    words: list                   # (a, b) per clock period
    labels: list                  # "warm", "V1".."V6", "rand", "V5s", "V6s", "flush"

    @property
    def n(self) -> int:
        return len(self.words)

    def checked(self) -> list:
        return [j for j, l in enumerate(self.labels) if l not in ("warm", "flush")]


def active_plan(n_random: int = N_RANDOM, steady: int = 4) -> ActivePlan:
    words, labels = [(0, 0)] * 2, ["warm"] * 2
    for k, v in VECTORS.items():
        words.append(v)
        labels.append(k)
    for w in random_words()[:n_random]:
        words.append(w)
        labels.append("rand")
    for k in ("V5", "V6"):
        words += [VECTORS[k]] * steady
        labels += [f"{k}s"] * steady
    words += [(0, 0)] * 2
    labels += ["flush"] * 2
    return ActivePlan(words, labels)


def words_plan(words: list) -> ActivePlan:
    """Two warm-up periods, ``words`` (label "word"), two flush periods."""
    return ActivePlan([(0, 0)] * 2 + list(words) + [(0, 0)] * 2, ["warm"] * 2 + ["word"] * len(words) + ["flush"] * 2)


def active_deck(d: Dut, corner, period: float, plan: ActivePlan, rundir: Path, name: str) -> Run:
    """The adder clocked at ``period`` through ``plan``'s words (word j applied at fall j, launched at rise j,
    evaluated from fall j+1, captured at rise j+1)."""
    ck = Clock(period)
    vdd = corner.vdd
    srcs = {f"{x}_{i}": pwl([(ck.fall(j), (w[sh] >> i) & 1) for j, w in enumerate(plan.words)], vdd)
            for x, sh in (("a", 0), ("b", 1)) for i in range(BITS)}
    lines, save, cols = bench(d, corner, f"adder-sim active {d.module}", pwl(ck.points(plan.n + 2), vdd),
                                 "DC 0", {"d": srcs})
    lines += _control(save, ck.rise(plan.n + 1) + 0.05 * period, TMAX_ACTIVE)
    return Run(name, Path(rundir), "\n".join(lines), cols)


# ---------------------------------------------------------------------------- idle runs (three stages)
IDLE_S = 200e-6               # stage B: how long the adder idles (leakage settles within about 20 us)
ENTRY_LEVEL = 0.10            # sleep entry: leakage within 10 % of its final value from then on


@dataclass
class IdlePlan:
    """Stage A (entry): clk runs from 0 (the first fall, at T, clears the control flops); ``idle`` rises at
    1.75 T and is seen at the fall at 2 T (``run`` falls: that evaluation is the last); ``t_gate`` = 2.5 T is
    the rising edge where the domino clock would have precharged (the clock gating edge); SLEEP rises at the
    fall at 3 T; clk then stays low. Stage B (idle): every source held, ``idle_s`` long. Stage C (wake-up):
    ``idle`` falls at 0.1 ns; clk rises at T/2 and falls at T (SLEEP falls, ``run`` rises), rises at 1.5 T
    (the wake-up precharge), falls at 2 T (the first evaluation: the end of the overhead window), captures at
    2.5 T; the outputs are checked at 2.75 T."""
    T: float
    idle_s: float = IDLE_S

    @property
    def t_idle(self):
        return 1.75 * self.T

    @property
    def t_gate(self):
        return 2.5 * self.T

    @property
    def t_a(self):
        return 3.0 * self.T + 2e-9

    @property
    def w1(self):
        return 2.0 * self.T

    @property
    def t_check(self):
        return 2.75 * self.T

    @property
    def t_c(self):
        return 2.8 * self.T


def idle_decks(d: Dut, corner, period: float, vectors: dict, rundir: Path, name: str,
               idle_s: float = IDLE_S) -> list:
    """The three stages (A entry, B idle, C wake-up) for every vector at once (one DUT each); B and C start
    from the node voltages the stage before ended with (``wrnodev`` -> ``.ic``, ``uic``)."""
    ck, vdd, pl = Clock(period), corner.vdd, IdlePlan(period, idle_s)
    duts = {f"d{k}": _dc_inputs(a, b, vdd) for k, (a, b) in enumerate(vectors.values(), 1)}
    rundir = Path(rundir)
    runs = []
    stages = {
        "A": (pwl(ck.points(3) + [(ck.fall(3), 0)], vdd), pwl([(0, 0), (pl.t_idle, 1)], vdd), pl.t_a,
              TMAX_ENTRY, []),
        "B": ("DC 0", f"DC {vdd}", pl.idle_s, pl.idle_s / 200, []),
        "C": (pwl([(0, 0), (0.5 * period, 1), (period, 0), (1.5 * period, 1), (2 * period, 0),
                   (2.5 * period, 1)], vdd), pwl([(0, 1), (0.1e-9, 0)], vdd), pl.t_c,
              TMAX_ACTIVE, []),
    }
    for st, (clk, idle, tstop, tmax, opts) in stages.items():
        lines, save, cols = bench(d, corner, f"adder-sim idle stage {st} {d.module}", clk, idle, duts)
        lines += opts
        if st != "A":
            lines.append(".include state_in.ic")
        lines += _control(save, tstop, tmax, uic=st != "A", state="state.ic" if st != "C" else None)
        runs.append(Run(f"{name} {st}", rundir / st, "\n".join(lines), cols))
    return runs


def pass_state(src: Run, dst: Run) -> None:
    """``src``'s final node voltages as ``dst``'s ``.ic`` lines (with ``uic``: every node starts where ``src``
    ended, so the supply current is continuous across the stages). The deck head's own ``vpwr`` node, which
    only its source touches, is left out: KLU cannot take an .ic on a node without a matrix element."""
    text = (src.rundir / "state.ic").read_text()
    keep = [l for l in text.splitlines() if not re.match(r"\.ic v\(vpwr\)", l.strip(), re.I)]
    dst.rundir.mkdir(parents=True, exist_ok=True)
    (dst.rundir / "state_in.ic").write_text("\n".join(keep) + "\n")


# ============================================================================ the netlist: routed
def from_gds(gds: Path, top: str, rundir: Path, probes: dict | None = None) -> Path:
    """A routed block's Magic R+C extraction (every R and C kept, cells as subcircuits) from its merged GDS,
    as ``rundir/<top>.spice``; then ``add_probes`` (``probes``: see there) writes ``<top>.probed.spice``
    and that file is returned."""
    from ..tools import magic
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    if not gds.is_file():
        raise BadInput(f"{gds}: no such GDS")
    out = rundir / f"{top}.spice"
    body = (f"gds readonly true\ngds rescale false\ngds read {gds}\nload {top}\nselect top cell\n"
            "extract do local\nextract all\next2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
            "ext2spice lvs\next2spice cthresh 0\next2spice rthresh 0\next2spice extresist on\n"
            f"ext2spice -o {out}\n")
    magic.run_tcl(body, rundir, f"pex_{top}", timeout=3600)
    if not out.is_file():
        raise BadInput(f"Magic wrote no {out.name} (see {rundir})")
    return add_probes(out, top, probes)


def _subckts(lines: list) -> dict:
    """.subckt name -> port list."""
    out = {}
    for l in lines:
        f = l.split()
        if f and f[0].lower() == ".subckt":
            out[f[1]] = [p for p in f[2:] if "=" not in p]
    return out


def top_instances(netlist: Path, module: str) -> list[tuple[str, str, dict]]:
    """(instance, cell, pin -> node) of every subcircuit instance in ``module``."""
    lines = pexsim._logical_lines(Path(netlist).read_text())
    subs = _subckts(lines)
    out, inside = [], False
    for l in lines:
        f = l.split()
        if f[0].lower() == ".subckt":
            inside = f[1] == module
            continue
        if f[0].lower() == ".ends":
            inside = False
            continue
        if inside and f[0][0] in "Xx":
            toks = [t for t in f[1:] if "=" not in t]
            cell = toks[-1]
            if cell in subs:
                out.append((f[0], cell, dict(zip(subs[cell], toks[:-1]))))
    return out


def find_probes(netlist: Path, module: str, capture: dict | None = None) -> dict:
    """Probe -> node of ``module``, by structure: ``capture`` maps a probe to the port whose flop captures it
    (default ``sum_i`` <- ``s_i``, ``cout_d`` <- ``cout``): the probe is that flop's D node; ``clk_pg`` is the
    CLK node of the gate that drives ``sum_0`` (a PG-block gate), ``clk_s`` and ``sleep`` the CLK and SLEEP
    nodes of the gate driving the last sum. A probe whose structure is not found is left out."""
    capture = capture or {**{f"sum_{i}": f"s_{i}" for i in range(BITS)}, "cout_d": "cout"}
    ports = pexsim.subckt_ports(netlist, module)
    role_of = {p: port_role(p) for p in ports}
    insts = top_instances(netlist, module)
    by_q = {}
    for _, cell, pins in insts:
        if "dff" in cell and "Q" in pins and "D" in pins:
            by_q[role_of.get(pins["Q"], pins["Q"])] = pins["D"]
    out = {p: by_q[port] for p, port in capture.items() if port in by_q}
    drv = {pins["X"]: pins for _, cell, pins in insts if "X" in pins and "CLK" in pins}
    first, last = out.get(next(iter(capture))), out.get(list(capture)[-2] if len(capture) > 1 else None)
    if first in drv:
        out["clk_pg"] = drv[first]["CLK"]
    if last in drv:
        out["clk_s"] = drv[last]["CLK"]
        if "SLEEP" in drv[last]:
            out["sleep"] = drv[last]["SLEEP"]
    return out


def add_probes(netlist: Path, module: str, capture: dict | None = None) -> Path:
    """``netlist`` with the probes ``find_probes`` finds as extra ports of ``module`` (each internal node
    renamed to its probe's name inside ``module``), written beside it as ``<stem>.probed.spice``."""
    netlist = Path(netlist)
    probes = {p: n for p, n in find_probes(netlist, module, capture).items() if n not in
              pexsim.subckt_ports(netlist, module)}
    ren = {n: p for p, n in probes.items()}
    out_lines, inside = [], False
    for raw in netlist.read_text().splitlines():
        f = raw.split()
        if f and f[0].lower() == ".subckt":
            inside = f[1] == module
            if inside:
                raw = raw + " " + " ".join(probes)
        elif f and f[0].lower() == ".ends":
            inside = False
        elif inside and f:
            raw = " ".join(ren.get(t, t) for t in f)
        out_lines.append(raw)
    out = netlist.with_name(netlist.stem + ".probed.spice")
    out.write_text("\n".join(out_lines) + "\n")
    return out


# ============================================================================ evaluation
def integ(t: list, y: list, t0: float, t1: float) -> float:
    """The integral of y over [t0, t1] (trapezoids, the ends interpolated)."""
    import bisect
    if t1 <= t0:
        return 0.0
    i0, i1 = bisect.bisect_right(t, t0), bisect.bisect_left(t, t1)
    xs = [t0] + t[i0:i1] + [t1]
    ys = [pexsim._interp(t, y, t0)] + y[i0:i1] + [pexsim._interp(t, y, t1)]
    return sum((xs[k] - xs[k - 1]) * (ys[k] + ys[k - 1]) / 2 for k in range(1, len(xs)))


def power(w: dict, tag: str, vdd: float, part: str = "total") -> list | None:
    """Supply power (W) of DUT ``tag`` for a part of ``PARTS``: "total" (every supply the netlist has),
    "paper" (VPWR_CORE + VPWR_INV: the paper's adder proper), "domino" (VPWR_CORE: domino gates and delay
    elements); None when the netlist lacks that part's supply."""
    cols = [w.get(f"{tag}.{c}") for c in PARTS[part]]
    if part != "total" and any(c is None for c in cols):
        return None
    cols = [c for c in cols if c is not None]
    return [-vdd * sum(c[k] for c in cols) for k in range(len(cols[0]))]


def _bit(v: float, vdd: float):
    return 1 if v >= (1 - pexsim.LEVEL_FRACTION) * vdd else 0 if v <= pexsim.LEVEL_FRACTION * vdd else None


def read_word(w: dict, tag: str, t: float, vdd: float):
    """The adder's output (s + 256 cout) at time t, or None where a bit is not within 10 % of a rail."""
    bits = [_bit(pexsim._interp(w["t"], w[f"{tag}.{n}"], t), vdd) for n in WATCH]
    return None if None in bits else sum(b << k for k, b in enumerate(bits))


def eval_active(r: Run, d: Dut, plan: ActivePlan, period: float, vdd: float) -> dict:
    """Function (every checked word), the carry-chain and random-vector delays (domino clock edge to the last
    sum / carry-out domino output at 50 %), and the supply energy per cycle."""
    w, t, ck = r.wave, r.wave["t"], Clock(period)
    mid = vdd / 2
    out = {"vectors": 0, "errors": [], "delays": {}, "energy_fJ": {}, "seconds": round(r.seconds, 1),
           "cpu_s": r.cpu_s}
    for j in plan.checked():
        a, b = plan.words[j]
        got = read_word(w, "d", ck.rise(j + 2) - 0.05 * period, vdd)
        out["vectors"] += 1
        if got != a + b:
            out["errors"].append(f"{plan.labels[j]} {a:02X}+{b:02X}: {'x' if got is None else f'{got:03X}'}, "
                                 f"expected {a + b:03X}")
    ref = "clk_pg" if "clk_pg" in d.has else None
    targets = [n for n in [f"sum_{i}" for i in range(BITS)] + ["cout_d"] if n in d.has]

    def delay(j: int):
        f = ck.fall(j + 1)
        t0 = (pexsim._crossing(t, w[f"d.{ref}"], mid, f - 0.2 * period, f + 0.5 * period, True) if ref
              else f + SLEW / 2)
        if t0 is None or not targets:
            return None, None
        xs = [(pexsim._crossing(t, w[f"d.{n}"], mid, t0, ck.rise(j + 1) + 0.1 * period, True), n) for n in targets]
        xs = [x for x in xs if x[0] is not None]
        if not xs:
            return None, None
        last = max(xs)
        arrival.append(last[0] - f)
        return last[0] - t0, last[1]
    rows, arrival = {}, []
    for j in plan.checked():
        rows[j] = delay(j)
    # the evaluation window: the capture edge is half a period after the clk fall that starts the evaluation
    out["latest_output_after_clk_fall_ps"] = round(max(arrival) * 1e12, 1) if arrival else None
    out["capture_after_clk_fall_ps"] = round(period / 2 * 1e12, 1)
    if "clk_s" in d.has:
        cs = [pexsim._crossing(t, w["d.clk_s"], mid, ck.fall(j + 1), ck.fall(j + 1) + period, True)
              for j in plan.checked()]
        cs = [x - ck.fall(j + 1) for x, j in zip(cs, plan.checked()) if x is not None]
        out["clk_s_after_clk_fall_ps"] = round(max(cs) * 1e12, 1) if cs else None
    for lab in ("V5s", "V6s"):
        js = [j for j in plan.checked() if plan.labels[j] == lab]
        if not js:
            continue
        dl, node = rows[js[-1]]
        out["delays"][lab[:2]] = {"ps": None if dl is None else round(dl * 1e12, 1), "last": node}
    rnd = [(rows[j][0], rows[j][1], j) for j in plan.checked() if plan.labels[j] == "rand" and rows[j][0]]
    if rnd:
        dl, node, j = max(rnd)
        a, b = plan.words[j]
        out["delays"]["random_max"] = {"ps": round(dl * 1e12, 1), "last": node, "word": f"{a:02X}+{b:02X}"}
    out["delay_reference"] = "clk_pg rise (50 %)" if ref else "clk fall (50 %)"
    for part in PARTS:
        pw = power(w, "d", vdd, part)
        if pw is None:
            continue
        e = lambda j: integ(t, pw, ck.fall(j + 1), ck.fall(j + 2))
        rj = [j for j in plan.checked() if plan.labels[j] == "rand"][:N_ENERGY_RANDOM]   # the same in every style
        res = {"random": sum(e(j) for j in rj) / len(rj) * 1e15 if rj else None, "random_words": len(rj)}
        for lab in ("V5s", "V6s"):
            js = [j for j in plan.checked() if plan.labels[j] == lab][1:-1]   # launches the same word again
            if js:
                res[lab[:2]] = sum(e(j) for j in js) / len(js) * 1e15
        out["energy_fJ"][part] = {k: (round(v, 2) if isinstance(v, float) else v) for k, v in res.items()}
    return out


def eval_idle(runs: list, d: Dut, vectors: dict, period: float, vdd: float, idle_s: float = IDLE_S) -> dict:
    """Per vector: settled leakage (each supply part), its drift over the second half of the idle, sleep entry, wake-up, function after wake-up, the idle-period energy overhead and the
    cumulative energy curve (for the break-even)."""
    ra, rb, rc = runs
    pl = IdlePlan(period, idle_s)
    out = {}
    for k, (vn, (a, b)) in enumerate(vectors.items(), 1):
        tag = f"d{k}"
        res = {"vector": f"{a:02X}+{b:02X}"}
        for part in PARTS:
            pa, pb, pc = (power(r.wave, tag, vdd, part) for r in runs)
            if pa is None:
                continue
            tb = rb.wave["t"]
            p_end = pb[-1]
            p_mid = pexsim._interp(tb, pb, pl.idle_s / 2)
            res[f"leak_{part}_A"] = p_end / vdd
            res[f"leak_{part}_W"] = p_end
            res[f"drift_{part}_pct"] = round(100 * abs(p_end - p_mid) / abs(p_end), 3) if p_end else None
            # the curve from the gating edge: stage A from t_gate, then B
            ta = ra.wave["t"]
            ts = [x - pl.t_gate for x in ta if x >= pl.t_gate]
            ps = [p for x, p in zip(ta, pa) if x >= pl.t_gate]
            off = pl.t_a - pl.t_gate
            ts += [off + x for x in tb[1:]]
            ps += pb[1:]
            # sleep entry: from then on within ENTRY_LEVEL of the final value
            last = max((i for i, p in enumerate(ps) if abs(p - p_end) > ENTRY_LEVEL * abs(p_end)), default=-1)
            res[f"entry_{part}_ps"] = round(ts[min(last + 1, len(ts) - 1)] * 1e12, 1)
            e_a = integ(ta, pa, pl.t_gate, pl.t_a)
            e_b = integ(tb, pb, 0.0, pl.idle_s)
            e_c = integ(rc.wave["t"], pc, 0.0, pl.w1)
            window = off + pl.idle_s + pl.w1
            res[f"overhead_{part}_fJ"] = (e_a + e_b + e_c - p_end * window) * 1e15
            res[f"wake_energy_{part}_fJ"] = e_c * 1e15
            if part == "total":
                cum, acc = [0.0], 0.0
                for i in range(1, len(ts)):
                    acc += (ts[i] - ts[i - 1]) * (ps[i] + ps[i - 1]) / 2
                    cum.append(acc)
                res["_curve"] = (ts, cum, e_c)
        wa, wc = ra.wave, rc.wave
        if "sleep" in d.has:
            t_sl = pexsim._crossing(wa["t"], wa[f"{tag}.sleep"], vdd / 2, pl.t_gate, pl.t_a, True)
            res["sleep_rise_after_gate_ps"] = None if t_sl is None else round((t_sl - pl.t_gate) * 1e12, 1)
            # the digital side of the entry: every sum and carry-out domino output high (its dynamic node
            # discharged by the sleep switches, or by the C gates' domino evaluation)
            if t_sl is not None:
                ups = []
                for n in [f"sum_{i}" for i in range(BITS)] + ["cout_d"]:
                    if n in d.has and pexsim._interp(wa["t"], wa[f"{tag}.{n}"], t_sl) < 0.9 * vdd:
                        x = pexsim._crossing(wa["t"], wa[f"{tag}.{n}"], 0.9 * vdd, t_sl, pl.t_a, True)
                        ups.append(math.inf if x is None else x)
                t_up = max(ups) if ups else t_sl
                res["outputs_high_after_gate_ps"] = None if math.isinf(t_up) else round((t_up - pl.t_gate) * 1e12, 1)
                res["outputs_high_after_sleep_ps"] = None if math.isinf(t_up) else round((t_up - t_sl) * 1e12, 1)
            for part in PARTS:
                if f"entry_{part}_ps" in res and t_sl is not None:
                    res[f"entry_{part}_after_sleep_ps"] = round(res[f"entry_{part}_ps"] - (t_sl - pl.t_gate) * 1e12, 1)
        # wake-up: SLEEP falls, the precharge edge (clk_pg falls), the last domino output precharged (< 10 %)
        tc = wc["t"]
        t_sf = (pexsim._crossing(tc, wc[f"{tag}.sleep"], vdd / 2, 0.0, pl.w1, False) if "sleep" in d.has else None)
        t_pre = (pexsim._crossing(tc, wc[f"{tag}.clk_pg"], vdd / 2, 0.0, pl.w1, False)
                 if "clk_pg" in d.has else None)
        if t_pre is not None:
            done = []
            for n in [f"sum_{i}" for i in range(BITS)] + ["cout_d"]:
                if n in d.has and pexsim._interp(tc, wc[f"{tag}.{n}"], t_pre) > pexsim.LEVEL_FRACTION * vdd:
                    x = pexsim._crossing(tc, wc[f"{tag}.{n}"], pexsim.LEVEL_FRACTION * vdd, t_pre, pl.t_check, False)
                    done.append(math.inf if x is None else x)
            t_done = max(done) if done else t_pre
            res["precharge_ps"] = None if math.isinf(t_done) else round((t_done - t_pre) * 1e12, 1)
            res["outputs_discharged_at_wake"] = len(done)
            if t_sf is not None and not math.isinf(t_done):
                res["wake_after_sleep_fall_ps"] = round((t_done - t_sf) * 1e12, 1)
        got = read_word(wc, tag, pl.t_check, vdd)
        res["after_wake"] = None if got is None else f"{got:03X}"
        res["after_wake_ok"] = got == a + b
        out[vn] = res
    return out


def break_even(sl: dict, ot: dict, period: float) -> dict:
    """Break-even idle cycles of the sleep adder against another, per vector: the paper's model
    (overhead difference / leakage energy saved per cycle) and the crossing of the measured cumulative energy
    curves (idle energy from the gating edge plus the wake-up energy), in clock periods."""
    out = {}
    for vn in sl:
        s, o = sl[vn], ot[vn]
        dp = o["leak_total_W"] - s["leak_total_W"]
        de = s["overhead_total_fJ"] - o["overhead_total_fJ"]
        r = {"overhead_diff_fJ": round(de, 2), "saved_per_cycle_fJ": round(dp * period * 1e15, 4),
             "model": round(max(de, 0.0) * 1e-15 / (dp * period), 1) if dp > 0 else None}
        ts_s, cum_s, wk_s = s["_curve"]
        ts_o, cum_o, wk_o = o["_curve"]
        grid = sorted(set(ts_s) | set(ts_o))
        f = [pexsim._interp(ts_s, cum_s, x) + wk_s - pexsim._interp(ts_o, cum_o, x) - wk_o for x in grid]
        last_pos = max((i for i, v in enumerate(f) if v > 0), default=-1)
        if last_pos == len(f) - 1:
            r["cumulative"] = None
        elif last_pos < 0:
            r["cumulative"] = 0.0
        else:
            x0, x1, f0, f1 = grid[last_pos], grid[last_pos + 1], f[last_pos], f[last_pos + 1]
            r["cumulative"] = round((x0 + (x1 - x0) * f0 / (f0 - f1)) / period, 1)
        out[vn] = r
    return out


# ============================================================================ noise immunity of the gates
BLOCKS = (("G", "g"), ("P", "p"), ("C (AO21)", "cg"), ("C (AND2)", "cp"), ("S", "s"))


def noise_deck(styles, rundir: Path, temp_C: float = 25.0) -> tuple[Run, dict, list]:
    """margins.py's noise immunity (one DC noise voltage on every data input and on SLEEP, the margins clock,
    X loaded with 10 fF; the Vn at which X's peak equals Vn) for every domino cell the adders use, in one
    ngspice. Returns (run, jobs, cells)."""
    from . import extraction, margins
    keys = sorted({getattr(AD.STYLES[s], b) for s in styles for _, b in BLOCKS})
    srcs = {c.key: c for c in library.cells()}
    cells = [margins.describe(srcs[k], extraction.current(srcs[k])) for k in keys]
    c = margins.temp_corner(temp_C)
    d, jobs, tm = margins.Deck(c.vdd), {"noise": {}}, margins.Timing()
    margins.noise_insts(d, cells, tm, jobs)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for k, dc in enumerate(cells):
        text = "\n".join(l for l in dc.netlist.read_text().splitlines() if l.strip().lower() != ".end")
        (rundir / f"cell{k}.spice").write_text(text + "\n")
    head = [f"* adder-sim noise immunity ({c.name}, {c.vdd} V, {c.temp} C)", f".lib {pexsim._model_lib()} {c.lib}",
            *[f".include cell{k}.spice" for k in range(len(cells))], f".temp {c.temp:g}"]
    (rundir / "noise.cir").write_text("\n".join(head + d.sec["noise"] + [".end", ""]))
    deck = head + ["R_dummy 1 0 1k", "V_dummy 1 0 0", ".control", "set noaskquit"] + \
        margins.noise_control(jobs, c.vdd, tm) + ["rusage totaltime", "quit", ".endc", ".end", ""]
    return Run("noise", rundir, "\n".join(deck), []), jobs, cells


def eval_noise(r: Run, jobs: dict, cells: list, styles, vdd: float) -> dict:
    """Per style and block: the cell, its noise immunity (V) and its degradation against the low-Vt adder's
    cell of the same block (%)."""
    from . import margins
    vals = margins._values(r.log)
    ni = {c.key: margins.noise_result(vals, jobs["noise"][c.name][0], vdd)["noise_immunity_V"] for c in cells}
    out = {}
    for s in styles:
        out[s] = {}
        for blk, attr in BLOCKS:
            k, kl = getattr(AD.STYLES[s], attr), getattr(AD.STYLES["lvt"], attr)
            v, vl = ni.get(k), ni.get(kl)
            out[s][blk] = {"cell": k, "noise_immunity_V": v,
                           "degradation_vs_lvt_pct": round(100 * (1 - v / vl), 2) if v and vl and s != "lvt" else None}
    return out


# ============================================================================ the measurement
PERIOD_NS = 4.5               # the adders' clock in ngspice at tt (--period); see CHECK_PERIOD_NS
SS_PERIOD_NS = 7.0            # the sleep adder's function run at ss (--ss-period): its sums arrive about 2.5 ns
                              # after the clk fall there
CHECK_PERIOD_NS = 3.0         # the gate-level test's clock: with the extracted cells and 10 fF on each sum node
                              # the sums arrive after the capture edge at tt (the report shows by how much)
TEMPS_C = (25.0, 100.0)       # leakage and break-even (tt, 1.80 V)
N_ENERGY_RANDOM = 10          # random words every style evaluates (the energy per cycle compares these)


def measure(nets: dict, period: float, rundir: Path, styles=("lvt", "dvt", "sleep"), temps=TEMPS_C,
            idle_s: float = IDLE_S, jobs: int = 2, noise: bool = True, n_random: int = N_RANDOM,
            function_corners=("tt", "ss"), check_periods=(), prog=None, corner_periods=None,
            reuse: bool = False) -> dict:
    """Every ngspice run for ``nets`` (style -> Dut), at most ``jobs`` at once; returns the results.
    ``check_periods``: more clock periods (s) at which the sleep adder's function is checked at tt (six
    vectors and four random words), e.g. the period the router closed at; ``corner_periods``: corner -> period
    (s) of the sleep adder's function run at that corner (default ``period``)."""
    from concurrent.futures import ThreadPoolExecutor
    from . import margins
    rundir = Path(rundir)
    tasks = []                     # (label, [runs in order], dut or None)
    plans = {}
    for s in styles:
        for corner in (["tt"] + [c for c in function_corners if c != "tt"] if s == "sleep" else ["tt"]):
            full = s == "sleep"
            plan = active_plan(n_random if full else min(n_random, N_ENERGY_RANDOM))
            c = pexsim.CORNERS[corner]
            per = (corner_periods or {}).get(corner, period)
            plans[(s, corner)] = (plan, c, per)
            tasks.append((f"active {s} {corner}", [active_deck(nets[s], c, per, plan,
                                                                rundir / f"active_{s}_{corner}", f"active {s} {corner}")],
                          nets[s]))
    for cp in check_periods:
        if "sleep" in styles and abs(cp - period) > 1e-13:
            key = f"tt@{cp * 1e9:g}ns"
            plan, c = active_plan(4, steady=2), pexsim.CORNERS["tt"]
            plans[("sleep", key)] = (plan, c, cp)
            tasks.append((f"active sleep {key}", [active_deck(nets["sleep"], c, cp, plan, rundir / f"active_sleep_{key}",
                                                              f"active sleep {key}")], nets["sleep"]))
    for s in styles:
        for t in temps:
            c = margins.temp_corner(t)
            runs = idle_decks(nets[s], c, period, VECTORS, rundir / f"idle_{s}_{margins._tname(t)}C",
                              f"idle {s} {t:g} C", idle_s)
            tasks.append((f"idle {s} {t:g} C", runs, nets[s]))
    noise_job = None
    if noise:
        nr, njobs, ncells = noise_deck(styles, rundir / "noise")
        noise_job = (njobs, ncells)
        tasks.append(("noise", [nr], None))
    if prog:
        prog.total = len(tasks)

    def one(task):
        label, runs, d = task
        for k, r in enumerate(runs):
            if k:
                if runs[k - 1].error:
                    r.error = f"not run: stage {runs[k - 1].name} failed"
                    break
                pass_state(runs[k - 1], r)
            run_ngspice(r, d.netlist if d else None, d.module if d else None, reuse=reuse)
        if prog:
            errs = [r.error for r in runs if r.error]
            prog.done(f"{label}: {sum(r.seconds for r in runs):.0f} s" + (f" ({errs[0]})" if errs else ""))
        return task
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        list(ex.map(one, tasks))
    res = {"active": {}, "idle": {}, "runs": [], "errors": []}
    for label, runs, d in tasks:
        res["runs"] += [{"run": r.name, "seconds": round(r.seconds, 1), "cpu_s": r.cpu_s, "error": r.error,
                         "reused": r.reused} for r in runs]
        bad = [r for r in runs if r.error]
        if bad:
            res["errors"].append(f"{bad[0].name}: {bad[0].error}")
            continue
        kind, s, rest = label.split(" ", 2) if label != "noise" else ("noise", None, None)
        try:
            if kind == "active":
                plan, c, per = plans[(s, rest)]
                res["active"].setdefault(s, {})[rest] = eval_active(runs[0], d, plan, per, c.vdd)
            elif kind == "idle":
                t = float(rest.split()[0])
                res["idle"].setdefault(s, {})[f"{t:g}"] = eval_idle(runs, d, VECTORS, period,
                                                                      margins.temp_corner(t).vdd, idle_s)
            else:
                res["noise"] = eval_noise(runs[0], *noise_job, styles, pexsim.CORNERS["tt"].vdd)
        except (KeyError, ValueError, IndexError, ZeroDivisionError, TypeError) as e:   # a result we cannot read
            res["errors"].append(f"{label}: evaluation failed: {type(e).__name__}: {e}")
    res["break_even"] = {}
    if "sleep" in res["idle"]:
        for o in ("lvt", "dvt"):
            for t, sl in res["idle"]["sleep"].items():
                ot = res["idle"].get(o, {}).get(t)
                if ot:
                    res["break_even"].setdefault(o, {})[t] = break_even(sl, ot, period)
    for s in res["idle"].values():          # the curves stay out of the JSON
        for per_t in s.values():
            for r in per_t.values():
                r.pop("_curve", None)
    return res


# ============================================================================ CLI and report
PAPER = {"ratio_sleep_lvt": "461x - 830x", "ratio_sleep_dvt": "167x - 714x", "ratio_dvt_lvt": "1.2x - 2.8x",
         "faster": "12 % (V5), 21 % (V6)", "less_power": "14.4 % (V5), 14.6 % (V6)", "entry": "829 - 850 ps",
         "wake": "one precharge", "break_even_lvt": "42", "break_even_dvt": "57", "noise": "11.3 % - 14.9 %"}
MEASURE_JSON = "adder/measure.json"      # under the build folder: the routing helper's report reads it


def add_arguments(p) -> None:
    p.add_argument("--styles", nargs="*", default=list(AD.STYLES), choices=list(AD.STYLES))
    p.add_argument("--period", type=float, default=PERIOD_NS, help=f"clock period, ns (default {PERIOD_NS})")
    p.add_argument("--check-period", type=float, nargs="*", default=[CHECK_PERIOD_NS],
                   help=f"more periods (ns) for the sleep adder's function at tt (default {CHECK_PERIOD_NS}: the "
                        "gate-level test's and the router's)")
    p.add_argument("--netlist-dir", type=Path, default=None,
                   help="folder with adder8_<style>.spice to measure as they are (e.g. the routed adders' Magic "
                        "R+C extraction, see from_gds); default: the pre-route netlists built here")
    p.add_argument("--gds", nargs="*", default=[], metavar="STYLE=GDS",
                   help="routed adders: the merged GDS of each style (top adder8_<style>), extracted here by Magic "
                        "(R+C, from_gds) and measured instead of the pre-route netlist")
    p.add_argument("--idle-us", type=float, default=IDLE_S * 1e6, help="idle (stage B) length, us")
    p.add_argument("--temps", nargs="*", type=float, default=list(TEMPS_C), help="leakage temperatures, C")
    p.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default 2)")
    p.add_argument("--random", type=int, default=N_RANDOM, help="random words in the sleep adder's function run")
    p.add_argument("--ss-period", type=float, default=SS_PERIOD_NS,
                   help=f"clock period (ns) of the sleep adder's function run at ss (default {SS_PERIOD_NS})")
    p.add_argument("--function-corners", nargs="*", default=["tt", "ss"], choices=list(pexsim.CORNERS),
                   help="corners of the sleep adder's function run (default tt ss)")
    p.add_argument("--no-noise", action="store_true", help="leave out the gates' noise immunity")
    p.add_argument("--stem", default="adder_sim", help="report name (default adder_sim)")
    p.add_argument("--run-dir", type=Path, default=None,
                   help="ngspice work folder (default build/adder/run<pid>); with --reuse, a folder of an earlier run")
    p.add_argument("--reuse", action="store_true",
                   help="read the runs whose deck, netlist and results are already in --run-dir instead of running "
                        "them again (the report says which)")


def _rng(xs, fmt="{:.3g}", unit=""):
    xs = [x for x in xs if x is not None]
    if not xs:
        return "-"
    lo, hi = min(xs), max(xs)
    return (fmt.format(lo) + unit) if fmt.format(lo) == fmt.format(hi) else f"{fmt.format(lo)} - {fmt.format(hi)}{unit}"


def run(args):
    import json
    import time
    from ..progress import Progress
    from ..report import Report
    styles = list(args.styles)
    period = args.period * 1e-9
    t0 = time.monotonic()
    build = library.BUILD / "adder"
    nets, source = {}, {}
    gds = {}
    for g in args.gds:
        k, _, v = g.partition("=")
        if k not in styles or not v:
            raise BadInput(f"--gds {g}: give STYLE=PATH with STYLE one of {' '.join(styles)}")
        gds[k] = Path(v)
    for s in styles:
        mod = AD.STYLES[s].module
        if s in gds:
            path = from_gds(gds[s], mod, build / "pex" / s)
            source[s] = (f"routed: Magic R+C extraction of {gds[s].name} (every R and C, cells as subcircuits; "
                         f"probes found by structure: {', '.join(dut(path, mod).probes) or 'none'})")
        elif args.netlist_dir is None:
            path = preroute(s, build / "net")
            source[s] = "pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal"
        else:
            path = Path(args.netlist_dir) / f"{mod}.spice"
            if not path.is_file():
                raise BadInput(f"{path}: no such netlist")
            source[s] = f"given: {path.name}"
        nets[s] = dut(path, mod)
    rep = Report("adder-sim", {"netlists": ", ".join(f"{s}: {source[s].split(':')[0]}" for s in styles),
                               "styles": " ".join(styles),
                               "period_ns": args.period, "corner": "tt (function also ss)",
                               "temperatures_C": " ".join(f"{t:g}" for t in args.temps)})
    rep.cells = len(styles)
    prog = Progress("adder-sim", 1, quiet=getattr(args, "quiet", False))
    rundir = args.run_dir or build / f"run{__import__('os').getpid()}"
    if args.reuse and args.run_dir is None:
        raise BadInput("--reuse needs --run-dir")
    res = measure(nets, period, rundir, styles, tuple(args.temps),
                  args.idle_us * 1e-6, args.jobs, not args.no_noise, args.random, tuple(args.function_corners),
                  tuple(x * 1e-9 for x in args.check_period), prog=prog,
                  corner_periods={"ss": args.ss_period * 1e-9}, reuse=args.reuse)
    wall = time.monotonic() - t0
    res.update({"period_ns": args.period, "netlists": source, "wall_s": round(wall, 1),
                "probes": {s: nets[s].probes for s in styles},
                "split_supply": {s: "VPWR_CORE" in nets[s].has for s in styles}})
    res["summary"] = summary(res, styles)
    _report(rep, res, styles, args)
    # the routed adders' report (`pollen-audit adder`) composes these tables as they are
    res["sections"] = [{"title": t, "header": list(h), "rows": [list(r) for r in rows], "notes": []}
                       for t, h, rows in rep.tables]
    out = library.BUILD / MEASURE_JSON
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1, default=str))
    return rep


def _mm(xs):
    xs = [x for x in xs if x is not None]
    return [min(xs), max(xs)] if xs else None


def summary(res: dict, styles) -> dict:
    """The figures of the summary table (min / max over the six vectors where a figure has one per vector)."""
    sm = {"leakage_nA": {}, "ratio": {}, "delay_ps": {}, "faster_vs_lvt_pct": {}, "energy_fJ": {},
          "less_energy_vs_lvt_pct": {}, "sleep_entry_ps": {}, "wake": {}, "break_even": {}, "function": {},
          "after_wake_ok": {}}
    idle = res["idle"]
    for part in PARTS:
        for s in styles:
            for t, per in idle.get(s, {}).items():
                v = [r.get(f"leak_{part}_A") for r in per.values()]
                if any(x is not None for x in v):
                    sm["leakage_nA"].setdefault(part, {}).setdefault(t, {})[s] = _mm([x * 1e9 for x in v if x is not None])
        for num, den, key in (("lvt", "sleep", "sleep_vs_lvt"), ("dvt", "sleep", "sleep_vs_dvt"), ("lvt", "dvt", "dvt_vs_lvt")):
            for t in idle.get(den, {}):
                a, b = idle.get(num, {}).get(t), idle[den][t]
                if not a:
                    continue
                rs = [a[v][f"leak_{part}_A"] / b[v][f"leak_{part}_A"] for v in b
                      if a[v].get(f"leak_{part}_A") and b[v].get(f"leak_{part}_A")]
                if rs:
                    sm["ratio"].setdefault(part, {}).setdefault(t, {})[key] = _mm(rs)
    for s in styles:
        for t, per in idle.get(s, {}).items():
            sm["after_wake_ok"].setdefault(s, {})[t] = all(r["after_wake_ok"] for r in per.values())
    act = res["active"]
    for s in styles:
        tt = act.get(s, {}).get("tt")
        if not tt:
            continue
        sm["delay_ps"][s] = {k: v["ps"] for k, v in tt["delays"].items()}
        sm["energy_fJ"][s] = {p: {k: v for k, v in e.items() if k != "random_words"} for p, e in tt["energy_fJ"].items()}
    lt = act.get("lvt", {}).get("tt")
    for s in styles:
        tt = act.get(s, {}).get("tt")
        if not (tt and lt) or s == "lvt":
            continue
        sm["faster_vs_lvt_pct"][s] = {k: (round(100 * (1 - tt["delays"][k]["ps"] / lt["delays"][k]["ps"]), 1)
                                          if tt["delays"].get(k, {}).get("ps") and lt["delays"].get(k, {}).get("ps")
                                          else None) for k in ("V5", "V6", "random_max")}
        sm["less_energy_vs_lvt_pct"][s] = {p: {k: round(100 * (1 - e[k] / lt["energy_fJ"][p][k]), 1)
                                               for k in ("V5", "V6", "random") if e.get(k) and lt["energy_fJ"].get(p, {}).get(k)}
                                           for p, e in tt["energy_fJ"].items()}
    for t, per in idle.get("sleep", {}).items():
        part = "paper" if any("entry_paper_ps" in r for r in per.values()) else "total"
        sm["sleep_entry_ps"][t] = {"part": part, "after_gate": _mm([r.get(f"entry_{part}_ps") for r in per.values()]),
                                   "after_sleep": _mm([r.get(f"entry_{part}_after_sleep_ps") for r in per.values()]),
                                   "sleep_rise_after_gate": _mm([r.get("sleep_rise_after_gate_ps") for r in per.values()]),
                                   "outputs_high_after_gate": _mm([r.get("outputs_high_after_gate_ps") for r in per.values()]),
                                   "outputs_high_after_sleep": _mm([r.get("outputs_high_after_sleep_ps") for r in per.values()])}
        sm["wake"][t] = {"precharge_ps": _mm([r.get("precharge_ps") for r in per.values()]),
                         "after_sleep_fall_ps": _mm([r.get("wake_after_sleep_fall_ps") for r in per.values()])}
    for o, per_t in res.get("break_even", {}).items():
        for t, per in per_t.items():
            sm["break_even"].setdefault(o, {})[t] = {
                "model": _mm([r["model"] for r in per.values()]),
                "cumulative": _mm([r["cumulative"] for r in per.values()]),
                "never": sorted(v for v, r in per.items() if r["model"] is None),
                "beyond_idle": sorted(v for v, r in per.items() if r["cumulative"] is None)}
    for s, per in act.items():
        for corner, r in per.items():
            sm["function"].setdefault(s, {})[corner] = {"vectors": r["vectors"], "errors": len(r["errors"])}
    if "noise" in res:
        sm["noise_degradation_pct"] = {s: {b: v["degradation_vs_lvt_pct"] for b, v in per.items()}
                                       for s, per in res["noise"].items()}
    return sm


NAMES = {"lvt": "low-Vt", "dvt": "dual-Vt", "sleep": "sleep-switch"}


def _f(x, fmt="{:.3g}"):
    return "-" if x is None else fmt.format(x)


def _r(mm, fmt="{:.3g}", unit=""):
    return "-" if not mm else _rng(mm, fmt, unit)


def _report(rep, res: dict, styles, args) -> None:
    sm = res["summary"]
    temps = [f"{t:g}" for t in args.temps]
    t25 = "25" if "25" in temps else temps[0]
    for e in res["errors"]:
        rep.add("adder", "adder_sim.run", "error", e)
    for s, per in res["active"].items():
        for corner, r in per.items():
            for e in r["errors"]:
                rep.add(f"adder8_{s}", "adder_sim.function", "error", f"{corner}: {e}")
    for s, per_t in res["idle"].items():
        for t, per in per_t.items():
            for v, r in per.items():
                if not r["after_wake_ok"]:
                    rep.add(f"adder8_{s}", "adder_sim.wake", "error",
                            f"{t} C {v} ({r['vector']}): after wake-up the adder gives {r['after_wake']}")
                for part in PARTS:
                    dr = r.get(f"drift_{part}_pct")
                    if dr is not None and dr > 1.0:
                        rep.add(f"adder8_{s}", "adder_sim.leak_settled", "warning",
                                f"{t} C {v}: {part} leakage still moves {dr:.2f} % over the second half of the idle")
    part = "paper" if "paper" in sm["ratio"] else "total"
    pname = {"paper": "paper's adder", "domino": "domino gates + delay", "total": "whole adder"}
    rows = []
    lk_all = sm["leakage_nA"]
    lk = lk_all.get(part, {})
    rat = sm["ratio"].get(part, {})
    for t in temps:
        rows.append([f"leakage, {pname[part]}, {t} C (nA, min - max over V1..V6)",
                     *[_r(lk.get(t, {}).get(s)) for s in styles], "-"])
    for other in [x for x in PARTS if x != part and x in lk_all]:
        for t in temps:
            rows.append([f"leakage, {pname[other]}, {t} C (nA, min - max over V1..V6)",
                         *[_r(lk_all[other].get(t, {}).get(s)) for s in styles], "-"])
    for key, lab, pap in (("sleep_vs_lvt", "leakage low-Vt / sleep", "ratio_sleep_lvt"),
                          ("sleep_vs_dvt", "leakage dual-Vt / sleep", "ratio_sleep_dvt"),
                          ("dvt_vs_lvt", "leakage low-Vt / dual-Vt", "ratio_dvt_lvt")):
        for t in temps:
            rows.append([f"{lab}, {pname[part]}, {t} C", *([""] * (len(styles) - 1)),
                         _r(rat.get(t, {}).get(key), "{:.3g}", "x"), PAPER[pap]])
    for other in [x for x in PARTS if x != part and x in sm["ratio"]]:
        for key, lab, pap in (("sleep_vs_lvt", "leakage low-Vt / sleep", "ratio_sleep_lvt"),
                              ("sleep_vs_dvt", "leakage dual-Vt / sleep", "ratio_sleep_dvt"),
                              ("dvt_vs_lvt", "leakage low-Vt / dual-Vt", "ratio_dvt_lvt")):
            for t in temps:
                rows.append([f"{lab}, {pname[other]}, {t} C", *([""] * (len(styles) - 1)),
                             _r(sm["ratio"][other].get(t, {}).get(key), "{:.3g}", "x"), PAPER[pap]])
    for k in ("V5", "V6", "random_max"):
        rows.append([f"delay {k} (ps, {res['active'].get(styles[-1], {}).get('tt', {}).get('delay_reference', '')} "
                     "to the last sum / cout 50 %)", *[_f(sm["delay_ps"].get(s, {}).get(k), "{:.0f}") for s in styles], "-"])
    rows.append(["faster than low-Vt, V5 / V6 (%)",
                 *[("" if s == "lvt" else "{} / {}".format(*[_f(sm["faster_vs_lvt_pct"].get(s, {}).get(k), "{:.1f}")
                                                             for k in ("V5", "V6")])) for s in styles], PAPER["faster"]])
    epart = "paper" if any("paper" in e for e in sm["energy_fJ"].values()) else "total"
    for k in ("V5", "V6", "random"):
        rows.append([f"energy per cycle {k}, {pname[epart]} (fJ)",
                     *[_f(sm["energy_fJ"].get(s, {}).get(epart, {}).get(k), "{:.0f}") for s in styles], "-"])
    rows.append([f"less energy than low-Vt, V5 / V6, {pname[epart]} (%)",
                 *[("" if s == "lvt" else "{} / {}".format(*[_f(sm["less_energy_vs_lvt_pct"].get(s, {}).get(epart, {}).get(k), "{:.1f}")
                                                             for k in ("V5", "V6")])) for s in styles], PAPER["less_power"]])
    se = sm["sleep_entry_ps"].get(t25)
    if se:
        rows.append([f"sleep entry, {t25} C: gating edge to the {pname[se['part']]}'s leakage within 10 % of final (ps)",
                     *([""] * (len(styles) - 1)), _r(se["after_gate"], "{:.0f}"), PAPER["entry"]])
        rows.append([f"  of which SLEEP rises after the gating edge (ps) / entry after SLEEP (ps)",
                     *([""] * (len(styles) - 1)),
                     f"{_r(se['sleep_rise_after_gate'], '{:.0f}')} / {_r(se['after_sleep'], '{:.0f}')}", "-"])
        rows.append([f"sleep state, {t25} C: gating edge to every sum / cout domino output > 90 % (dynamic nodes "
                     "discharged) (ps); after SLEEP's rise (ps)", *([""] * (len(styles) - 1)),
                     f"{_r(se['outputs_high_after_gate'], '{:.0f}')}; {_r(se['outputs_high_after_sleep'], '{:.0f}')}",
                     PAPER["entry"]])
        wk = sm["wake"][t25]
        rows.append([f"wake-up, {t25} C: precharge edge to every sum / cout node < 10 % (ps); from SLEEP's fall (ps)",
                     *([""] * (len(styles) - 1)),
                     f"{_r(wk['precharge_ps'], '{:.0f}')}; {_r(wk['after_sleep_fall_ps'], '{:.0f}')}", PAPER["wake"]])
    for o in ("lvt", "dvt"):
        for t in temps:
            be = sm["break_even"].get(o, {}).get(t)
            if be:
                txt = f"{_r(be['model'], '{:.3g}')} (curves: {_r(be['cumulative'], '{:.3g}')})"
                if be["never"]:
                    txt += f"; never: {', '.join(be['never'])}"
                if be["beyond_idle"]:
                    txt += f"; curves not crossed within the {args.idle_us:g} us idle: {', '.join(be['beyond_idle'])}"
                rows.append([f"break-even vs {NAMES[o]}, {t} C (cycles)", *([""] * (len(styles) - 1)), txt,
                             PAPER[f"break_even_{o}"]])
    if "noise_degradation_pct" in sm:
        nd = sm["noise_degradation_pct"]
        rows.append(["noise immunity below low-Vt, per block G / P / C(AO21) / C(AND2) / S (%)",
                     *[("" if s == "lvt" else " / ".join(_f(nd[s][b], "{:.1f}") for b, _ in BLOCKS)) for s in styles],
                     PAPER["noise"]])
    for s in styles:
        for corner, f in sm["function"].get(s, {}).items():
            rows.append([f"function {NAMES[s]}, {corner}: vectors checked / wrong",
                         *[(f"{f['vectors']} / {f['errors']}" if x == s else "") for x in styles], "-"])
    rep.tables.append(("Summary (measured in ngspice; the paper's 0.18 um adder beside)",
                       ["figure", *[NAMES[s] for s in styles], "paper"], rows))
    # per-vector leakage
    for t in temps:
        lrows = []
        for v, (a, b) in VECTORS.items():
            row = [v, f"{a:02X}+{b:02X}"]
            for s in styles:
                r = res["idle"].get(s, {}).get(t, {}).get(v, {})
                row.append(" / ".join(_f((r.get(f"leak_{x}_A") or 0) * 1e9 or None) for x in PARTS))
            sl = res["idle"].get("sleep", {}).get(t, {}).get(v, {})
            for o in ("lvt", "dvt"):
                ot = res["idle"].get(o, {}).get(t, {}).get(v, {})
                row.append(_f(ot.get(f"leak_{part}_A") / sl[f"leak_{part}_A"], "{:.3g}x")
                           if ot.get(f"leak_{part}_A") and sl.get(f"leak_{part}_A") else "-")
            lrows.append(row)
        rep.tables.append((f"Leakage per vector, {t} C (nA: domino gates + delay / paper's adder / whole adder; "
                           "clock gated high, sleep adder slept)",
                           ["vector", "a+b", *[NAMES[s] for s in styles], f"low-Vt / sleep ({part})",
                            f"dual-Vt / sleep ({part})"], lrows))
    # entry / wake per vector
    erows = []
    for t in temps:
        for v in VECTORS:
            r = res["idle"].get("sleep", {}).get(t, {}).get(v)
            if not r:
                continue
            erows.append([t, v, _f(r.get("sleep_rise_after_gate_ps"), "{:.0f}"), _f(r.get("outputs_high_after_gate_ps"), "{:.0f}"),
                          *[_f(r.get(f"entry_{x}_ps"), "{:.0f}") for x in PARTS],
                          _f(r.get("precharge_ps"), "{:.0f}"), _f(r.get("wake_after_sleep_fall_ps"), "{:.0f}"),
                          _f(r.get("drift_paper_pct", r.get("drift_total_pct")), "{:.2f}"),
                          "ok" if r["after_wake_ok"] else f"WRONG {r['after_wake']}"])
    rep.tables.append(("Sleep adder: sleep entry and wake-up per vector (ps from the gating edge; leakage within 10 % "
                       "of its value at the end of the idle)",
                       ["T (C)", "vector", "SLEEP rises", "domino outputs all high", "entry (domino gates + delay)",
                        "entry (paper's adder)",
                        "entry (whole adder)", "precharge",
                        "SLEEP fall to precharged", "leakage drift, 2nd half of idle (%)", "sum after wake-up"], erows))
    brows = []
    for o in ("lvt", "dvt"):
        for t, per in res["break_even"].get(o, {}).items():
            for v, r in per.items():
                brows.append([NAMES[o], t, v, _f(r["overhead_diff_fJ"], "{:.1f}"), _f(r["saved_per_cycle_fJ"], "{:.3g}"),
                              _f(r["model"], "{:.3g}") if r["model"] is not None else "never",
                              _f(r["cumulative"], "{:.3g}") if r["cumulative"] is not None else f"> {args.idle_us:g} us"])
    rep.tables.append(("Break-even per vector: sleep/wake overhead (idle window energy less the settled leakage over it, "
                       "sleep adder minus the other) / leakage energy saved per cycle",
                       ["against", "T (C)", "vector", "overhead difference (fJ)", "saved per cycle (fJ)",
                        "break-even (cycles)", "from the energy curves (cycles)"], brows))
    arows = []
    for s in styles:
        for corner, r in res["active"].get(s, {}).items():
            e = r["energy_fJ"]
            arows.append([NAMES[s], corner, f"{r['vectors']} / {len(r['errors'])}",
                          f"{_f(r.get('clk_s_after_clk_fall_ps'), '{:.0f}')} / {_f(r.get('latest_output_after_clk_fall_ps'), '{:.0f}')}"
                          f" / {_f(r.get('capture_after_clk_fall_ps'), '{:.0f}')}",
                          *[_f(r["delays"].get(k, {}).get("ps"), "{:.0f}") for k in ("V5", "V6", "random_max")],
                          *[f"{_f(e.get('paper', {}).get(k), '{:.0f}')} / {_f(e.get('total', {}).get(k), '{:.0f}')}"
                            for k in ("V5", "V6", "random")]])
    rep.tables.append((f"Active mode at {args.period:g} ns: function, delay (ps), energy per cycle (fJ, paper's adder / "
                       "whole adder)",
                       ["adder", "corner", "vectors / wrong", "after the clk fall: clk_s / last output / capture (ps)",
                        "delay V5", "delay V6", "delay random max",
                        "energy V5", "energy V6", f"energy random ({N_ENERGY_RANDOM} words)"], arows))
    if "noise" in res:
        nrows = [[NAMES[s], blk, v["cell"], _f(v["noise_immunity_V"], "{:.3f}"), _f(v["degradation_vs_lvt_pct"], "{:.1f}")]
                 for s, per in res["noise"].items() for blk, v in per.items()]
        rep.tables.append(("Noise immunity of the gates as used in the adder (margins.py's definition, 25 C)",
                           ["adder", "block", "cell", "noise immunity (V)", "below the low-Vt adder's gate (%)"], nrows))
    rrows = [[r["run"], _f(r["seconds"], "{:.0f}"), _f(r["cpu_s"], "{:.0f}"),
              "read from an earlier run of the same deck" if r.get("reused") else "", r["error"] or ""]
             for r in res["runs"]]
    rep.tables.append(("ngspice runs (wall and CPU seconds; each nice 10, CPU guard "
                       f"{CPU_S} s, wall guard {WALL_S} s, {args.jobs} at once)", ["run", "wall s", "CPU s", "reused", "error"],
                       rrows))
    rep.notes += notes(res, args)


def leak_note(res: dict) -> list[str]:
    """Where the slept adder's leakage goes, per temperature, from this run's numbers."""
    out, inv_over = [], []
    for t, per in res["idle"].get("sleep", {}).items():
        if not all(f"leak_{x}_A" in r for r in per.values() for x in PARTS):
            return []
        dom = max(r["leak_domino_A"] for r in per.values())
        pap = max(r["leak_paper_A"] for r in per.values())
        tot = max(r["leak_total_A"] for r in per.values())
        inv_over.append(pap - dom > dom)
        out.append(f"{t} C: the 14 inverters on P and C {(pap - dom) * 1e9:.3g} nA, the 40 domino gates and the "
                   f"delay elements {dom * 1e9:.3g} nA, the flops and the rest {(tot - pap) * 1e9:.3g} nA")
    if not out:
        return []
    inv = AD.STYLES["sleep"].inv
    head = ("where the slept sleep adder leaks (max over the vectors): " + "; ".join(out) + ". Slept, every P and C "
            f"output is high, so each of these static inverters ({inv}) has its input high and its pfet off with VDD "
            "across it")
    if all(inv_over):
        return [head + ": they, not the domino gates, set the sleep adder's leakage, and the ratios for the paper's "
                "adder follow them (the domino gates alone are in the 'domino gates + delay' rows)"]
    return [head + ("; where they leak less than the domino gates (the " + ", ".join(
        f"{t} C" for t, o in zip(res["idle"]["sleep"], inv_over) if not o) + " rows) the domino gates set the paper's "
        "adder's leakage, the flops and the rest the whole adder's")]


def notes(res: dict, args) -> list[str]:
    src = "; ".join(f"{NAMES[s]}: {v}" for s, v in res["netlists"].items())
    return leak_note(res) + [
        f"netlists: {src}. `pollen-audit adder-sim --netlist-dir DIR` measures other netlists of the same top "
        "(e.g. the routed adders' Magic R+C extraction, `addersim.from_gds`); the pre-route netlist splits the "
        "supply: VPWR_CORE feeds the 40 domino gates and the two delay elements ('domino gates + delay'), "
        "VPWR_INV the 14 static inverters on P and C that feed the S gates (with CORE: 'the paper's adder', "
        "which has these inverters and no flops), VPWR the rest (25 flops, 16 input inverters, the clock gate "
        "and its buffers, the sleep controller); 'whole adder' is the three",
        f"clock {args.period:g} ns, 50 % duty, tt models and 1.80 V at 25 C unless stated (the sleep adder's "
        f"function also at ss, 1.60 V, 100 C, with a {args.ss_period:g} ns clock, and at tt with "
        f"{', '.join(f'{x:g}' for x in args.check_period)} ns: the active-mode table gives, per run, when the S "
        "block's clock and the last domino output arrive after the clk fall that starts the evaluation, against "
        "the capture edge half a period later); "
        "10 fF on each sum node (the S gates' outputs and S0 = P0); inputs from ideal sources, 50 ps edges",
        "leakage: the adder clocked with the vector, `idle` raised: the clock gate holds the domino clock high from "
        "the next evaluation on (the gating edge is the rising clk edge where it would have precharged), SLEEP "
        "rises one clk fall later (sleep adder), then clk stops low. Stage A (that sequence, steps up to 50 ps) hands "
        f"its node voltages (ngspice wrnodev -> .ic, uic) to stage B, the idle itself ({args.idle_us:g} us, "
        "steps up to 0.5 % of it), which hands them to stage C, the wake-up (steps up to 20 ps). Every deck: KLU, "
        "Gear integration. The leakage is the supply "
        "current at the end of B; its drift over B's second half is in the per-vector table",
        "sleep entry: from the gating edge until the leakage (the paper's adder where the netlist splits the supply) stays within "
        "10 % of its value at the end of the idle. Our controller raises SLEEP half a period after the gating "
        "edge (one clk fall later: README, 'SLEEP against each stage's clock'), so the entry time includes that "
        "half period; the paper raised SLEEP as soon as the gated edge had reached the last stage. The digital "
        "side ('sleep state'): from the gating edge until every sum and carry-out domino output is above 90 % of "
        "VDD, i.e. the dynamic nodes are discharged; the leakage then still settles for a while (stack and "
        "internal nodes), which the 10 % criterion counts",
        "wake-up: stage C lowers `idle`; at the next clk fall SLEEP falls and `run` rises, at the following rise "
        "the domino clock falls (the wake-up precharge). Reported: from that precharge edge (and from SLEEP's "
        "fall) until every sum and carry-out domino node is below 10 % of VDD; the sums of the held vector are "
        "then checked after the next capture",
        "break-even: overhead = energy drawn from the gating edge to the first evaluation after the wake-up "
        "precharge (stages A, B, C), less the settled leakage power times that window; N = (overhead of the sleep "
        "adder - overhead of the other) / ((leakage power of the other - of the sleep adder) x period), per vector, "
        "both adders at the same temperature (the paper's model). 'From the energy curves': the idle length "
        "from which the sleep adder's cumulative energy (idle from the gating edge plus its wake-up) stays "
        "below the other's, without assuming a constant leakage",
        "delay: the domino clock's evaluation edge (clk_pg rising, 50 %) to the last of sum[7:0] and the carry-out "
        "domino node rising through 50 % in that evaluation; V5 / V6 in steady state (the same word every cycle). "
        "In V5 (01+FF) and V6 (FF+01) every sum is 0: the last output is the carry-out, G7:0 through "
        "G0 -> G1:0 -> G3:0 -> G7:0. Energy per cycle: the supply energy over whole clock periods "
        f"(V5 / V6 steady, and the mean over {N_ENERGY_RANDOM} random words, the same in every style); the clock "
        "and input sources' own energy is not counted",
        "function: the sleep adder at tt and ss runs V1..V6 and the random words (seed 16) and V5, V6 four times "
        "each; every output of each word is read before the second rising edge after its launch and must be "
        "within 10 % of the rail of a + b",
        "noise immunity: margins.py's definition (one DC noise voltage on every data input and on SLEEP, a 50 % "
        "clock at margins.PERIOD, X loaded with 10 fF; the noise immunity is the noise voltage at which the "
        "output's peak equals it) on each gate the adders use, in the block it is used in; in the adder every "
        "gate takes the noise at its own inputs, so a block's immunity is its gate's. The paper's Table II "
        "averages the degradation per block; here each block has one gate",
    ]
