"""characterize: Liberty for pollen_sc from our own ngspice runs on the R+C extraction.

``pollen-audit characterize`` simulates every cell's Magic R+C extraction (build/pex/<cell>.spice,
VPB/VNB tied to VPWR/VGND) at each corner and writes ``views/lib/pollen_sc__<corner>.lib``
(tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) in sky130_fd_sc_hd's units and conventions (see ``liberty.py``).

How the simulations run
-----------------------
One ngspice process (``Session``, interactive pipe mode) per unit of work: it loads the kit's
models once (about 4-5 s) and then runs every point of the unit's tables with ``alter`` of the
stimulus sources and load capacitors, one ``tran`` and a few ``meas`` per point. A unit is one
timing arc of one cell at one corner (the first unit of a cell also measures leakage per state),
so a cell with N arcs costs N launches per corner, and units of all cells and corners run side
by side on ``--jobs`` cores. Results per cell and corner are kept in build/char/<corner>/<cell>.json
(keyed by ``cache_key_parts``: netlist, cell sources, grid, kit model files, ngspice version and the
pollen_audit modules used) so an unchanged cell is not re-simulated.

Grids (documented, as the kit's)
--------------------------------
- input slew (20-80 %, ns): the kit's 7 values 0.01 ... 1.5; a linear ramp 0-100 % of slew / 0.6.
- output load (pF): the 7 values of the kit's nearest cell (cell.toml ``kit``), or inv_1's.
- constraints (setup/hold/recovery/removal): 3 x 3 related x constrained pin slew 0.01, 0.5, 1.5 ns;
  min pulse width: 3 related pin slews; all by bisection to ``BISECT_TOL``.

Per cell kind (``KINDS``): "logic" (arcs from the Verilog truth table), "tie", "decap", "fill",
"tap" and "seq" (flip-flops: CLK, D, RESET_B/SET_B, Q/Q_N). A new kind ("domino": CLK, SLEEP,
inputs, X) is added by writing a ``plan_<kind>(cell, corner) -> [Unit]`` and registering it in
``KINDS``; the units can reuse ``measure_nldm`` (delay tables for an edge) and ``bisect`` (constraints).

Checks (report findings)
------------------------
- ``--resim LIB...``: parse each file strictly (a parse error: exit 2, ``file:line: what``); every
  selected library cell must have a cell group and the file no other cell (``characterize.resim.cell_missing``
  / ``cell_extra``); then up to ``RESIM_ARCS`` units per cell (a delay arc, then a second kind where the
  cell has one: the domino data arc, the flop setup) are re-simulated at the Liberty file's corner, delay
  arcs at 3 x 3 points of their grid (table corners, edges and an interior point), constraints at the
  fastest-slew corner, and any value more than ``CHECK_TOL`` (10 %) away from the file's is flagged
  (values under 10 ps: 1 ps absolute; constraints: at least the bisection step ``BISECT_TOL``).
- default run: writes the Liberty files; with ``--diff`` it also compares them with the committed
  ones (text equality; numbers have ``liberty.SIG`` significant digits).
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import hashlib
import json
import math
import os
import queue
import re
import resource
import shutil
import signal
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .. import buildkey
from ..progress import Progress
from . import library, pexsim
from ..formats import liberty
from ..buildkey import file_hash
from ..report import BadInput, Report

REPO = library.REPO
BUILD = library.BUILD / "char"
LIB_DIR = REPO / "views" / "lib"
LIBNAME = "pollen_sc"
VERSION = 7                   # bump when a measurement changes: invalidates build/char caches


@dataclass(frozen=True)
class LibCorner:
    name: str                 # tt_025C_1v80
    sim: str                  # pexsim corner: tt / ss (model section)
    vdd: float
    temp: float


CORNERS = {
    "tt_025C_1v80": LibCorner("tt_025C_1v80", "tt", 1.80, 25.0),
    "ss_100C_1v60": LibCorner("ss_100C_1v60", "ss", 1.60, 100.0),
    "ff_n40C_1v95": LibCorner("ff_n40C_1v95", "ff", 1.95, -40.0),
}
SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]             # ns, the kit's
DEFAULT_LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]  # pF, kit inv_1
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]                                                  # ns, the kit's
SLEW_FRAC = 0.6               # 20-80 % of a linear 0-100 % ramp
BISECT_TOL = 0.002            # ns
GUESS_SPAN = 0.04             # ns: first bracket around the neighbouring grid point's constraint
INTERP_WIDTH = 0.1            # ns: brackets this narrow are closed by interpolating the margins (``bisect``);
                              # wider ones are halved (a pushout margin is far from linear over 3 ns)
SETUP_RAMP = 0.1              # ns: ramps of the set-up events (reset, preset, data changes outside the
                              # measured window); the measured edges use the grid's slews
PUSHOUT = 0.10                # a constraint fails when clock-to-output grows by more than 10 %
CHECK_TOL = 0.10
ASYNC_WINDOW_GROWTH = (1, 2, 4)  # async pin -> Q: the window is half_period x these until both edges land
                                 # (dffsr SET_B->Q at ss, fast slew, light load: 0.66 ns > 0.58 ns)
CHECK_FLOOR = 0.001           # ns
PREFIX_SETTLE = 0.9           # ns: a capture's clock edge comes this long after the set-up's last event (the
                              # reset's release or the set-up clock's fall) at the earliest
NLDM_MAX_STEP = 0.01          # ns: the largest time step of an arc's transient (``nldm_step``). Until VERSION 7 it was
                              # a tenth of the input ramp or a fiftieth of the window, up to 90 ps at the 1.5 ns slew;
                              # an output that snaps while a slow input ramps was then placed by the step, not by the
                              # circuit: dao22_1_lvt ff A1->X at 1.5 ns / 0.5 fF read 0.290 ns with a 50 ps step, 0.225
                              # with 100 ps and 0.301 with 2-10 ps (two extractions in another element order gave
                              # 0.290 and 0.224), and the tables lost their monotonicity in the load
FLOP_MAX_STEP = 0.02          # ns: a flop transient's largest time step (a fifth of its shortest ramp or interval)
FLOP_MIN_STEP = 0.005         # ns: ... and no finer than this. The step holds for the WHOLE transient (ngspice has
                              # one maximum step), so the 0.01 ns slews' ramp / 5 = 3.3 ps made a 10 ns setup run
                              # 2.6x slower than 5 ps does; the clock-to-output delays move by < 0.5 ps
                              # (dffr_1, tt: 0.39476 -> 0.39467 ns; reports/bench.md)
T0 = 0.1                      # ns: first edge
FLOP_SETTLE = 1.0             # ns added to half_period for a flop's clock-to-output edges and its input-pin energy
                              # windows: the kit's dfrtp_1 layout at ss, 0.01 ns / 0.5 fF, has Q falling 20 % only
                              # after the 0.58 ns window (its 20-80 % transition was not measured), and an energy
                              # window that closes before the cell settles misses energy


def lib_path(corner: str, lib_dir: Path = LIB_DIR) -> Path:
    return Path(lib_dir) / f"{LIBNAME}__{corner}.lib"


def netlist_of(c) -> Path:
    """The cell's current R+C extraction (build/pex/<name>.spice, rebuilt from the stick when stale)."""
    from . import extraction
    return extraction.current(c)


# ----------------------------------------------------------------------------- kit reference

def kit_lib(corner: str) -> Path:
    return library.pdk_root() / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"


def kit_cell(name: str, corner: str = "tt_025C_1v80"):
    """The kit cell's Liberty group (parsed from its text only), or None (``liberty.LibertyFile``: read once
    per process, again when the file changes)."""
    path = kit_lib(corner)
    return liberty.LibertyFile.open(path).cell(name) if path.exists() else None


def load_grid(c) -> list:
    """Output loads (pF): the kit's nearest cell's index_2 (first output timing table)."""
    k = kit_cell(c.kit) if c.kit else None
    if k is not None:
        for p in k.find("pin"):
            for t in p.find("timing"):
                for g in t.groups:
                    if g.kind == "cell_rise" and "index_2" in g.attrs:
                        return liberty.numbers(g.attrs["index_2"])
    return list(DEFAULT_LOADS)


# ----------------------------------------------------------------------------- ngspice session

class SimError(RuntimeError):
    pass


class BoundPasses(SimError):
    """bisection: the failing bound passes (the boundary lies beyond it)."""


class NoCharacterizer(BadInput):
    """The cell's kind has no plan in KINDS yet (reported as a warning; the cell has no Liberty view)."""


SESSION_CPU_S = 3600          # CPU guard per ngspice session (RLIMIT_CPU, as pexsim's per run): the longest
                              # unit (a flop's setup table at ss) uses about 150 CPU s
RUN_TIMEOUT_S = 600           # wall-clock guard per command batch (one point: a tran and its meas, <= 10 s)


CLK_TCK = os.sysconf("SC_CLK_TCK")


def _session_cpu_limit():
    """preexec_fn of every session: the same RLIMIT_CPU guard as ``pexsim._cpu_limit``, per session."""
    resource.setrlimit(resource.RLIMIT_CPU, (int(SESSION_CPU_S), int(SESSION_CPU_S) + 5))


class Session:
    """One interactive ngspice (``ngspice -p``) on a deck with the cell, a PWL source per input
    (``V_<pin>``, node ``in_<pin>``) and a capacitor per output (``C_<pin>``, node ``out_<pin>``).
    ``run(lines)`` sends commands and returns the values printed by ``echo RES name value``."""

    def __init__(self, netlist: Path, subckt: str, corner: LibCorner, inputs: list, outputs: list,
                 rundir: Path, supplies: dict | None = None):
        self.corner, self.inputs, self.outputs = corner, list(inputs), list(outputs)
        self.rundir, self.subckt = Path(rundir), subckt
        ports = pexsim._prepare(Path(netlist), subckt, self.rundir)
        nodes = {p: f"in_{p.lower()}" for p in inputs}
        nodes.update({p: f"out_{p.lower()}" for p in outputs})
        missing = [p for p in list(inputs) + list(outputs) if p not in ports]
        if missing:
            raise BadInput(f"{netlist}: {subckt} has no port(s) {missing} (ports {ports})")
        c = pexsim.CORNERS[corner.sim]
        lines = pexsim._deck_head(f"characterize {subckt}", c)
        for p in inputs:
            lines.append(f"V_{p} {nodes[p]} 0 PWL(0 0 1 0)")
        for p in outputs:
            lines.append(f"C_{p} {nodes[p]} 0 1f")
        lines.append(pexsim._instance("XDUT", subckt, ports, nodes))
        lines += [".end", ""]
        (self.rundir / "deck.sp").write_text("\n".join(lines))
        self.log = open(self.rundir / "ngspice.log", "w")
        self.proc = subprocess.Popen([NGSPICE, "-p", "deck.sp"], cwd=self.rundir, text=True, bufsize=1,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, preexec_fn=_session_cpu_limit)
        self.lines: queue.Queue = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.n = 0
        self.trans = 0

    def _read(self):
        """Reader thread: every line of ngspice's output into ``self.lines``, then None at its end."""
        try:
            for line in self.proc.stdout:
                self.lines.put(line)
        except (OSError, ValueError):
            pass
        self.lines.put(None)

    def _next_line(self, deadline: float, what: str):
        """The next output line, or SimError when the wall-clock guard (``RUN_TIMEOUT_S`` per command
        batch) passes first: ngspice is killed (a hung simulation never holds a worker)."""
        try:
            return self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
        except queue.Empty:
            self.proc.kill()
            raise SimError(f"ngspice hung: no result within {RUN_TIMEOUT_S:g} s wall ({what}; "
                           f"log {_rel(self.rundir / 'ngspice.log')})") from None

    def run(self, lines: list) -> dict:
        self.n += 1
        mark = f"POLLEN_DONE_{self.n}"
        try:
            self.proc.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self.proc.stdin.flush()
        except (OSError, ValueError):
            pass                        # ngspice gone: reported below from its output's end
        vals = {}
        deadline = time.monotonic() + RUN_TIMEOUT_S
        while True:
            line = self._next_line(deadline, f"command batch {self.n}")
            if line is None:
                break
            self.log.write(line)
            s = line.strip()
            if s == mark:
                return vals
            if s.startswith("RES "):
                f = s.split()
                for name, v in zip(f[1::2], f[2::2]):
                    try:
                        x = float(v)
                        vals[name] = None if x <= -1e29 else x
                    except ValueError:
                        vals[name] = None
            elif re.search(r"\b(timestep too small|singular matrix|unknown subckt|could not find)\b", s, re.I):
                vals["_error"] = s
        self.log.flush()
        rc = self.proc.wait()
        cpu = rc in (-signal.SIGXCPU, -signal.SIGKILL)
        why = f"killed by the CPU guard ({SESSION_CPU_S:g} CPU s per session)" if cpu else f"exit {rc}"
        raise SimError(f"ngspice ended unexpectedly: {why} (log {_rel(self.rundir / 'ngspice.log')})")

    def cpu_seconds(self) -> float:
        """CPU seconds (user + system) this ngspice has used so far, from /proc (0 where unreadable): a
        figure a busy machine does not inflate as it does wall seconds."""
        try:
            f = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
            return (int(f[11]) + int(f[12])) / CLK_TCK
        except (OSError, IndexError, ValueError):
            return 0.0

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired, ValueError):
            self.proc.kill()
            self.proc.wait()
        for f in (self.proc.stdin, self.proc.stdout):
            try:
                f.close()
            except (OSError, ValueError):
                pass
        self.log.close()

    # ------------------------------------------------------------------ helpers building commands
    def pwl(self, pin: str, pts: list) -> str:
        """alter V_<pin> to a PWL given as [(t_ns, level as a fraction of VDD)...]."""
        v = self.corner.vdd
        flat = []
        for t, y in pts:
            flat += [f"{t * 1e-9:.6g}", f"{y * v:.6g}"]
        if len(pts) == 1:
            flat += [f"{1e-6:.6g}", flat[1]]
        return f"alter @v_{pin.lower()}[pwl] = [ {' '.join(flat)} ]"

    def const(self, pin: str, level: int) -> str:
        return self.pwl(pin, [(0.0, level)])

    def load(self, pin: str, pf: float) -> str:
        return f"alter c_{pin.lower()} = {pf * 1e-12:.6g}"

    def tran(self, tstop_ns: float, max_step_ns: float, tstart_ns: float = 0.0) -> str:
        """``tran`` to ``tstop_ns``; points before ``tstart_ns`` are computed but not kept."""
        self.trans += 1
        return f"tran {max_step_ns * 1e-9 / 4:.4g} {tstop_ns * 1e-9:.6g} {tstart_ns * 1e-9:.6g} {max_step_ns * 1e-9:.4g}"


def meas(names_cmds: list) -> list:
    """[(name, 'tran ... spec')] -> commands that set name (or -1e30 when the meas fails) and echo it."""
    out = []
    for name, spec in names_cmds:
        out += [f"let {name} = -1e30", f"meas {spec.replace('NAME', name)}"]
    out.append("echo RES " + " ".join(f"{n} $&{n}" for n, _ in names_cmds))
    return out


def node_in(p):
    return f"v(in_{p.lower()})"


def node_out(p):
    return f"v(out_{p.lower()})"


# ----------------------------------------------------------------------------- NLDM measurement

def half_period(slew: float, load: float, corner: LibCorner) -> float:
    """ns an output edge is given to settle: ramp + 0.5 ns + 60 ns/pF (tt, ff) or 120 ns/pF (ss)."""
    k = 120.0 if corner.sim == "ss" else 60.0
    return slew / SLEW_FRAC * 1.2 + 0.5 + k * load


def nldm_step(ramp: float, window: float) -> float:
    """Largest time step (ns) of an NLDM transient: a tenth of the input ramp, a fiftieth of the window, at
    most ``NLDM_MAX_STEP``, at least 1 ps."""
    return max(min(ramp / 10, window / 50, NLDM_MAX_STEP), 0.001)


def edge_meas(prefix: str, vdd: float, trig: str, trig_dir: str, out: str, out_dir: str,
              t_from: float, t_to: float) -> list:
    """delay (50-50) and transition (20-80) of ``out`` after the ``trig`` edge in [t_from, t_to] ns."""
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    a, b = (lo, hi) if out_dir == "rise" else (hi, lo)
    win = f"td={t_from * 1e-9:.6g}"
    return [(f"{prefix}d", f"tran NAME trig {trig} val={h:.4g} {trig_dir}=1 {win} targ {out} val={h:.4g} {out_dir}=1 {win}"),
            (f"{prefix}t", f"tran NAME trig {out} val={a:.4g} {out_dir}=1 {win} targ {out} val={b:.4g} {out_dir}=1 {win}")]


def charge_meas(name: str, pin: str, t0: float, ramp: float) -> tuple:
    """The charge into ``pin`` during its input ramp (from its start ``t0`` to its end, ns): the input
    capacitance is that charge over VDD (the pin's capacitance as the driver sees it while it switches, as
    the kit's: on sky130_fd_sc_hd__inv_1's layout extracted by Magic, tt, 0.0531 ns / 3.57 fF, this gives
    2.390 / 2.215 fF rise / fall against the kit's 2.390 / 2.214 fF; the charge until the output has settled,
    which we took before, is 2.62 / 2.61 fF: it adds the Miller charge that arrives after the input ramp)."""
    return (name, f"tran NAME integ i(v_{pin.lower()}) from={t0 * 1e-9:.6g} to={(t0 + ramp) * 1e-9:.6g}")


@dataclass
class Arc:
    pin: str                  # output
    related: str              # input
    sense: str                # positive_unate / negative_unate / non_unate
    side: dict                # other inputs held at these levels
    rel_rise_out: str         # output edge when the related pin rises: "rise" / "fall"
    when: str | None = None


def measure_nldm(s: Session, arc: Arc, slews: list, loads: list, *, energy: bool = True) -> dict:
    """cell_rise/cell_fall/rise_transition/fall_transition (ns) over slews x loads for a
    combinational arc, plus internal energy (pJ, kit's split model) and input charge (pF)."""
    vdd = s.corner.vdd
    tabs = {k: [[None] * len(loads) for _ in slews] for k in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    caps = {"rise": [], "fall": []}
    out_up = arc.rel_rise_out
    out_dn = "fall" if out_up == "rise" else "rise"
    for i, sl in enumerate(slews):
        ramp = sl / SLEW_FRAC
        for j, ld in enumerate(loads):
            H = half_period(sl, ld, s.corner)
            t1, t2 = T0, T0 + H
            cmds = [s.load(o, ld if o == arc.pin else loads[0]) for o in s.outputs]
            cmds += [s.const(p, v) for p, v in arc.side.items()]
            cmds.append(s.pwl(arc.related, [(0, 0), (t1, 0), (t1 + ramp, 1), (t2, 1), (t2 + ramp, 0)]))
            cmds.append(s.tran(t2 + H, nldm_step(ramp, H)))
            m = edge_meas("a", vdd, node_in(arc.related), "rise", node_out(arc.pin), out_up, t1, t2)
            m += edge_meas("b", vdd, node_in(arc.related), "fall", node_out(arc.pin), out_dn, t2, t2 + H)
            if energy:
                m += [("ea", f"tran NAME integ i(VPWR) from={t1 * 1e-9:.6g} to={t2 * 1e-9:.6g}"),
                      ("eb", f"tran NAME integ i(VPWR) from={t2 * 1e-9:.6g} to={(t2 + H) * 1e-9:.6g}"),
                      charge_meas("qa", arc.related, t1, ramp), charge_meas("qb", arc.related, t2, ramp)]
            r = s.run(cmds + meas(m))
            for nm in ("ad", "at", "bd", "bt"):
                if r.get(nm) is None:
                    raise SimError(f"{arc.related}->{arc.pin}: no {nm} at slew {sl} ns, load {ld} pF "
                                   f"(log {_rel(s.rundir / 'ngspice.log')}) {r.get('_error', '')}")
            ta, tb = ("cell_" + out_up, "cell_" + out_dn)
            tabs[ta][i][j] = r["ad"] * 1e9
            tabs[f"{out_up}_transition"][i][j] = r["at"] * 1e9
            tabs[tb][i][j] = r["bd"] * 1e9
            tabs[f"{out_dn}_transition"][i][j] = r["bt"] * 1e9
            if energy:
                half_cv2 = 0.5 * ld * vdd * vdd        # pJ
                tabs[f"{out_up}_power"][i][j] = -r["ea"] * vdd * 1e12 - half_cv2
                tabs[f"{out_dn}_power"][i][j] = -r["eb"] * vdd * 1e12 - half_cv2
                caps["rise"].append(abs(r["qa"]) / vdd * 1e12)
                caps["fall"].append(abs(r["qb"]) / vdd * 1e12)
    return {"tables": tabs, "caps": caps}


# Leakage (issue 15). ngspice puts gmin (default 1e-12 S) across every junction: an off nfet whose drain sits at
# VDD then draws gmin x VDD = 1.8 pA more than the device leaks (inv_1 with Wn 0.65, A low, tt: 1.9 pA instead of
# 0.12 pA; the kit's hd inv_1, the same nfet, 0.11 pA; at ff_n40C 270x), and no temperature or corner moves it.
# The op runs with LEAK_GMIN.
# A cell with no leakage path in the models (the tie cell: every junction at zero bias; decap_4: on devices at
# Vds = 0; the models have no gate current, igcmod = igbmod = 0) leaves only the solver's residue, +-4e-16 A
# whichever sign, with any gmin or tolerance: the measurement cannot resolve less than LEAK_FLOOR_A, and such a
# state reports that floor. A current into the supply beyond the floor is a broken measurement (SimError).
LEAK_GMIN = 1e-15             # S, during the leakage op
GMIN_DEFAULT = 1e-12          # S, ngspice's default, put back after the op (the transients keep it)
LEAK_FLOOR_A = 1e-15          # A: the op's resolution of the supply current (2.5x the largest residue seen)


def leak_nw(i_vpwr: float, vdd: float, what: str) -> float:
    """Leakage power (nW) from ngspice's current through the VPWR source (negative while it delivers)."""
    i = -i_vpwr
    if i < -LEAK_FLOOR_A:
        raise SimError(f"{what}: {i:.3g} A flows into the supply (more than the {LEAK_FLOOR_A:g} A resolution)")
    return max(i, LEAK_FLOOR_A) * vdd * 1e9


def leakage_states(s: Session, pins: list, states: list, when: Callable | None = None) -> list:
    """[{"when", "value" (nW)}] with DC inputs at each state (tuples of 0/1 over ``pins``)."""
    out = []
    for st in states:
        cmds = [s.const(p, v) for p, v in zip(pins, st)] + [f"option gmin={LEAK_GMIN:g}", "op",
                                                             "echo RES i $&i(VPWR)", f"option gmin={GMIN_DEFAULT:g}"]
        r = s.run(cmds)
        if r.get("i") is None:
            raise SimError(f"no leakage at state {st} (log {_rel(s.rundir / 'ngspice.log')})")
        w = when(st) if when else "&".join(p if v else f"!{p}" for p, v in zip(pins, st))
        out.append({"when": w, "value": leak_nw(r["i"], s.corner.vdd, f"leakage at state {st}")})
    return out


# ----------------------------------------------------------------------------- bisection (constraints)

def _outcome(r) -> tuple:
    """A test's result as (passes, margin): a bool has no margin; a (bool, margin) pair keeps it."""
    if isinstance(r, tuple):
        ok, m = r
        return bool(ok), (None if m is None else float(m))
    return bool(r), None


def _on_grid(t: float, tol: float) -> float:
    """t rounded to the nearest multiple of ``tol`` (the bisection grid)."""
    return round(t / tol) * tol


def _grid_inside(a: float, b: float, tol: float, near: float) -> float | None:
    """The multiple of ``tol`` strictly between a and b nearest to ``near``; None when there is none."""
    lo, hi = min(a, b), max(a, b)
    k_lo = math.floor(lo / tol + 1e-9) + 1
    k_hi = math.ceil(hi / tol - 1e-9) - 1
    if k_lo > k_hi:
        return None
    return min(max(round(near / tol), k_lo), k_hi) * tol


def bisect(passes: Callable, t_pass: float, t_fail: float, tol: float = BISECT_TOL,
           guess: float | None = None, span: float = GUESS_SPAN) -> float:
    """The boundary between a passing and a failing value of a monotonic parameter (ns).

    ``passes(t)`` runs one simulation and returns a bool, or (bool, margin) where the margin is a
    continuous measure of how far the result is from the pass/fail threshold (positive passing,
    negative failing; e.g. the allowed clock-to-output delay minus the measured one, or None when
    the run fails outright). ``t_pass`` must pass and ``t_fail`` fail (either order); the passing
    side of the final interval (width <= ``tol``, both ends simulated or the outer bound) is
    returned (the safe value) -- the same guarantee with or without margins and guess.

    Every value tried between the bounds is a multiple of ``tol`` (the grid), so the result is a
    grid point (or an outer bound): a simulation that differs in its last digits (a re-extracted
    netlist, another machine) gives the same Liberty text unless the boundary lies within that noise
    of a grid point. Until VERSION 6 the interpolated probes were anywhere, and the regenerated
    Liberty of dffs_1 differed from the committed one in the last written digit (0.009761 / 0.009762).

    With ``guess`` (e.g. the neighbouring grid point's result) the first bracket is
    ``guess +- span``, widened (x4 each time, up to the outer bounds) until one side passes and
    the other fails; the outer bounds are then only simulated when the bracket reaches them.

    Inside the bracket: once it is at most ``INTERP_WIDTH`` wide and both ends have margins, the
    boundary is estimated by linear interpolation of the margins (regula falsi) and the two grid
    points either side of the estimate are simulated, so a good estimate closes the interval to
    ``tol`` in two runs; a round that does not halve the interval is followed by a plain halving
    (never slower than bisection by more than a factor of two, on a margin that is not smooth)."""
    sgn = 1.0 if t_pass > t_fail else -1.0           # direction from the fail side to the pass side
    mp = mf = None                                   # margins at the current pass / fail ends
    if guess is not None:
        lo, hi = min(t_pass, t_fail), max(t_pass, t_fail)
        guess = _on_grid(guess, tol)

        def clip(t):
            return min(max(_on_grid(t, tol), lo), hi)
        known_pass = known_fail = None
        w = span
        while True:                                   # a passing value on the pass side of the guess
            p = clip(guess + sgn * w)
            ok, m = _outcome(passes(p))
            if ok:
                known_pass, mp = p, m
                break
            known_fail, mf = p, m
            if p == t_pass:
                raise SimError(f"bisection: the passing bound {t_pass} ns fails")
            w *= 4
        if known_fail is None:
            w = span
            while True:                               # a failing value on the fail side
                f = clip(guess - sgn * w)
                ok, m = _outcome(passes(f))
                if not ok:
                    known_fail, mf = f, m
                    break
                known_pass, mp = f, m
                if f == t_fail:
                    raise BoundPasses(f"bisection: the failing bound {t_fail} ns passes")
                w *= 4
        t_pass, t_fail = known_pass, known_fail
    else:
        ok, mp = _outcome(passes(t_pass))
        if not ok:
            raise SimError(f"bisection: the passing bound {t_pass} ns fails")
        ok, mf = _outcome(passes(t_fail))
        if ok:
            raise BoundPasses(f"bisection: the failing bound {t_fail} ns passes")

    def probe(t):
        nonlocal t_pass, t_fail, mp, mf
        ok, m = _outcome(passes(t))
        if ok:
            t_pass, mp = t, m
        else:
            t_fail, mf = t, m

    def wide():
        return abs(t_pass - t_fail) > tol * (1 + 1e-9)
    halve = False
    while wide():
        width = abs(t_pass - t_fail)
        if not halve and width <= INTERP_WIDTH and mp is not None and mf is not None and mp >= 0 > mf:
            est = t_pass + (t_fail - t_pass) * mp / (mp - mf)
            below = math.floor(est / tol + 1e-9) * tol    # the grid points either side of the estimate,
            pair = (below, below + tol)                   # the pass side's first
            for x in (pair if sgn < 0 else pair[::-1]):
                if wide() and (x - t_pass) * (t_fail - x) > 0:
                    probe(x)
            halve = abs(t_pass - t_fail) > width / 2
            continue
        mid = (t_pass + t_fail) / 2
        x = _grid_inside(t_pass, t_fail, tol, mid)
        probe(mid if x is None else x)
        halve = False
    return t_pass


# ----------------------------------------------------------------------------- units and kinds

@dataclass
class Unit:
    label: str
    inputs: list              # pins driven by PWL sources
    outputs: list             # pins loaded by capacitors
    run: Callable             # run(session) -> fragment dict
    cost: float = 1.0         # relative run time: the longest units start first (shorter tail)


def _sop(pins: list, rows: list) -> str:
    if not rows:
        return "0"
    if len(rows) == 2 ** len(pins):
        return "1"
    terms = ["&".join(p if v else f"!{p}" for p, v in zip(pins, r)) for r in rows]
    return "(" + ") | (".join(terms) + ")" if len(terms) > 1 else f"({terms[0]})"


def logic_function(ins: list, outs: list, table: dict, j: int) -> str:
    """Liberty function of output j: a single input's copy/inverse, else a sum of minterms."""
    for i, p in enumerate(ins):
        if all(v[j] == k[i] for k, v in table.items()):
            return p
        if all(v[j] == 1 - k[i] for k, v in table.items()):
            return f"(!{p})"
    return _sop(ins, [k for k, v in table.items() if v[j] == 1])


def logic_arcs(ins: list, outs: list, table: dict) -> list:
    arcs = []
    for j, o in enumerate(outs):
        for i, p in enumerate(ins):
            sens = [k for k in table if k[i] == 0 and table[k][j] != table[k[:i] + (1,) + k[i + 1:]][j]]
            if not sens:
                continue
            ups = {table[k[:i] + (1,) + k[i + 1:]][j] for k in sens}
            sense = "positive_unate" if ups == {1} else "negative_unate" if ups == {0} else "non_unate"
            k = sens[0]
            side = {q: k[n] for n, q in enumerate(ins) if n != i}
            rel = "rise" if table[k[:i] + (1,) + k[i + 1:]][j] == 1 else "fall"
            arcs.append(Arc(o, p, sense, side, rel))
    return arcs


def _cell_base(c, corner: LibCorner, pg_pins=None) -> dict:
    d = {"name": c.name, "kind": c.kind, "area": round(c.area_um2, 4), "kit": c.kit, "sites": c.sites,
         "width_um": c.width_um, "corner": corner.name, "pins": [], "leakage": [], "timing": [], "power": []}
    if pg_pins is not None:
        d["pg_pins"] = pg_pins
    return d


def plan_logic(c, corner: LibCorner, slews=None, loads=None) -> tuple:
    from ..tools import vmodel
    ports = vmodel.parse_ports(c.verilog, c.name)
    table = vmodel.truth_table(c.verilog, c.name)
    ins, outs = ports.inputs, ports.outputs
    loads = [float(liberty.fmt(x)) for x in (loads or load_grid(c))]
    slews = [float(liberty.fmt(x)) for x in (slews or SLEWS)]
    arcs = logic_arcs(ins, outs, table)
    base = _cell_base(c, corner)
    base["pins"] = [{"name": p, "direction": "input"} for p in ins] + \
                   [{"name": o, "direction": "output", "function": logic_function(ins, outs, table, j),
                     "max_capacitance": loads[-1]} for j, o in enumerate(outs)]
    units = []
    for n, a in enumerate(arcs):
        def run(s, a=a, first=(n == 0), leak=True):
            r = measure_nldm(s, a, slews, loads)
            t = r["tables"]
            frag = {"timing": [{"pin": a.pin, "related": a.related, "sense": a.sense, "type": "combinational",
                                **{k: {"index_1": slews, "index_2": loads, "values": t[k]} for k in
                                   ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}],
                    "power": [{"pin": a.pin, "related": a.related,
                               **{k: {"index_1": slews, "index_2": loads, "values": t[k]} for k in
                                  ("rise_power", "fall_power")}}],
                    "caps": {a.related: r["caps"]}}
            if first and leak:
                frag["leakage"] = leakage_states(s, ins, sorted(table, reverse=True))
            return frag
        units.append(Unit(f"{a.related}->{a.pin}", ins, outs, run))
    return base, units


def plan_tie(c, corner: LibCorner, **_) -> tuple:
    from ..tools import vmodel
    ports = vmodel.parse_ports(c.verilog, c.name)
    table = vmodel.truth_table(c.verilog, c.name)
    levels = table[()]
    base = _cell_base(c, corner)
    base["pins"] = [{"name": o, "direction": "output", "function": "1" if lv else "0"}
                    for o, lv in zip(ports.outputs, levels)]

    def run(s):
        return {"leakage": leakage_states(s, [], [()], when=lambda st: None)}
    return base, [Unit("leakage", [], ports.outputs, run)]


def plan_decap(c, corner: LibCorner, **_) -> tuple:
    base = _cell_base(c, corner)

    def run(s):
        return {"leakage": leakage_states(s, [], [()], when=lambda st: None)}
    return base, [Unit("leakage", [], [], run)]


def plan_physical(c, corner: LibCorner, netlist=None, **_) -> tuple:
    """Tap and fill cells: area and power pins only (no simulation); the power pins from ``netlist``
    (this run's extraction, default build/pex) when there is one."""
    net = Path(netlist) if netlist else netlist_of(c)
    pg = None
    if net.exists():
        ports = pexsim.subckt_ports(net, c.name)
        pg = [p for p in ("VGND", "VNB", "VPB", "VPWR") if p in ports]
    base = _cell_base(c, corner, pg)
    base["leakage"] = [{"when": None, "value": 0.0}]
    return base, []



# ----------------------------------------------------------------------------- flip-flops ("seq")

@dataclass
class FlopPins:
    clk: str
    d: str
    q: str | None
    qn: str | None
    reset: str | None          # active-low clear (RESET_B)
    set: str | None            # active-low preset (SET_B)

    @property
    def inputs(self):
        return [p for p in (self.clk, self.d, self.reset, self.set) if p]

    @property
    def outputs(self):
        return [p for p in (self.q, self.qn) if p]


def flop_pins(ins: list, outs: list) -> FlopPins:
    def pick(cands, pool):
        return next((p for p in pool if p in cands), None)
    f = FlopPins(pick(("CLK",), ins), pick(("D",), ins), pick(("Q",), outs), pick(("Q_N",), outs),
                 pick(("RESET_B",), ins), pick(("SET_B",), ins))
    if not (f.clk and f.d and (f.q or f.qn)):
        raise BadInput(f"flop pins not recognised in inputs {ins}, outputs {outs} (CLK, D, Q/Q_N expected)")
    return f


class FlopBench:
    """Stimulus and pass/fail for one rising-edge flop in a ``Session``.

    Every simulation: [0, 1] ns reset (or preset, or a clocked load) to a known state, an optional
    clock edge loading ``q0`` at 2 ns, then the event under test at ``TC`` ns. Times are of ramp
    starts; reported constraint values are between 50 % points (as the kit's)."""
    TC = 6.0

    def __init__(self, s: Session, f: FlopPins, load: float):
        self.s, self.f, self.load = s, f, load
        self._ref = {}

    def _reset_to(self, q0: int, clk_ramp: float) -> dict:
        """pin -> [(t, level)] events bringing Q to q0 by 4 ns with CLK low, async pins inactive."""
        f, ev = self.f, {}
        for p in f.inputs:
            ev[p] = [(0.0, 0 if p == f.clk else 1)]
        if f.reset:
            ev[f.reset] = [(0.0, 0), (1.0, 0), (1.0 + SETUP_RAMP, 1)]
        elif f.set:
            ev[f.set] = [(0.0, 0), (1.0, 0), (1.0 + SETUP_RAMP, 1)]
        init = 0 if f.reset else 1 if f.set else None
        if init != q0:                   # clock q0 in at 2 ns
            ev[f.d] = [(0.0, q0)]
            ev[f.clk] = [(0.0, 0), (2.0, 0), (2.0 + clk_ramp, 1), (3.0, 1), (3.0 + clk_ramp, 0)]
        return ev

    def simulate(self, ev: dict, t_end: float, probes: list, keep_from: float = 0.0, after: list = ()) -> dict:
        """One transient of the events ``ev`` to ``t_end`` ns, the ``probes`` measured; points from
        ``keep_from`` ns on are kept, and the commands ``after`` run once the transient is done."""
        s = self.s
        cmds = [s.load(o, self.load) for o in s.outputs]
        for p in s.inputs:
            pts = sorted(ev.get(p, [(0.0, 0)]), key=lambda x: x[0])
            cmds.append(s.pwl(p, pts))
        smallest = min((b[0] - a[0] for pts in ev.values() for a, b in zip(pts, pts[1:]) if b[0] > a[0]),
                       default=0.05)
        cmds.append(s.tran(t_end, max(min(smallest / 5, FLOP_MAX_STEP), FLOP_MIN_STEP), keep_from))
        return s.run(cmds + meas(probes) + list(after))

    def q_probe(self, name: str, t: float):
        return (name, f"tran NAME find {node_out(self.f.q or self.f.qn)} at={t * 1e-9:.6g}")

    def q_level(self, v, q: int) -> bool:
        """Is the measured Q (or Q_N) level that of Q = q (within 10 % of the rail)?"""
        vdd = self.s.corner.vdd
        want = q if self.f.q else 1 - q
        return v is not None and (v >= 0.9 * vdd if want else v <= 0.1 * vdd)

    def clk_q(self, t_clk: float, q_new: int) -> tuple:
        out = self.f.q or self.f.qn
        rising = (q_new == 1) == bool(self.f.q)
        return ("dq", f"tran NAME trig {node_in(self.f.clk)} val={self.s.corner.vdd / 2:.4g} rise=1 "
                      f"td={t_clk * 1e-9:.6g} targ {node_out(out)} val={self.s.corner.vdd / 2:.4g} "
                      f"{'rise' if rising else 'fall'}=1 td={t_clk * 1e-9:.6g}")

    # ---------------------------------------------------------------- captures
    def capture(self, clk_slew: float, d_slew: float, q_old: int, q_new: int, d_at: float, d_back: float | None,
                async_release: float | None = None, apin: str | None = None) -> tuple:
        """A clock edge (its 50 % point: c50); D moves to q_new at c50 + d_at (50 % points) and back at
        c50 + d_back. ``async_release``: RESET_B (q_new = 1) / SET_B (q_new = 0) held active and released
        at c50 + that. Returns (final Q level is q_new, clock-to-output delay in ns or None).

        The edge comes as early as the set-up allows (``capture_edge``), not at a fixed TC: a run costs
        its length over the time step, and most of a 9.5 ns run at TC = 6 ns was waiting."""
        f, cr, dr = self.f, clk_slew / SLEW_FRAC, d_slew / SLEW_FRAC
        ev = self._reset_to(q_old, SETUP_RAMP)
        if async_release is None:
            earliest = d_at - dr / 2                  # the first D event, from c50
        else:
            earliest = async_release - dr / 2
        tc = self.capture_edge(ev, cr, earliest)
        c50 = tc + cr / 2
        # the clock stays high 3 ns after its ramp (a ramp over 3 ns, the kit's ss slews of 2.5 and 5 ns, made the
        # points go back in time, and the bisection then measured a broken clock: setup and hold off by 2.5 ns)
        ev[f.clk] = ev[f.clk] + [(tc, 0), (tc + cr, 1), (tc + cr + 3.0, 1), (tc + 2 * cr + 3.0, 0)]
        if async_release is None:
            d0 = c50 + d_at - dr / 2
            ev[f.d] = [(0.0, q_old), (d0, q_old), (d0 + dr, q_new)]
            if d_back is not None:
                d1 = c50 + d_back - dr / 2
                ev[f.d] += [(d1, q_new), (d1 + dr, q_old)]
        else:
            pin = apin or (f.reset if q_new == 1 else f.set)
            ev[f.d] = [(0.0, q_new)]
            r0 = c50 + async_release - dr / 2
            ev[pin] = [(0.0, 0), (r0, 0), (r0 + dr, 1)]
        t_end = tc + cr + 2.5          # Q settles after the clock's ramp (slow clock, ss corner)
        r = self.simulate(ev, t_end, [self.q_probe("qf", t_end - 0.05), self.clk_q(tc - 0.01, q_new)])
        return self.q_level(r.get("qf"), q_new), (None if r.get("dq") is None else r["dq"] * 1e9)

    def capture_edge(self, ev: dict, cr: float, earliest: float) -> float:
        """Start of the measured clock ramp (ns) after the set-up ``ev``: at least ``PREFIX_SETTLE`` after
        its last event (the reset's release, or the set-up clock's fall), and late enough that the first
        D or asynchronous-pin event, ``earliest`` ns from the clock's 50 % point, comes after the set-up's
        clock pulse when there is one (without one, D and the held pin are free from t = 0: the reset
        holds Q)."""
        f = self.f
        last = max(t for pts in ev.values() for t, _ in pts)
        lock = max(t for t, _ in ev[f.clk]) if len(ev[f.clk]) > 1 else 0.0
        return max(last + PREFIX_SETTLE, lock - earliest - cr / 2)

    def constraint(self, kind: str, clk_slew: float, pin_slew: float, rise: bool, guess: float | None = None,
                   apin: str | None = None) -> float:
        """setup / hold (``rise``: the constrained edge of D rises, as Liberty's rise_constraint: for setup
        the edge before the clock that brings the value to load, for hold the edge after the clock that takes
        the loaded value away, so a hold rise_constraint loads 0), recovery / removal (async pin releasing),
        by bisection (``guess``: a neighbouring grid point's value, see ``bisect``).

        (Until issue 15 the hold tables had the edges the wrong way round: the "rise" table was measured with
        D falling after the clock. On the kit's dfrtp_1 from its SPICE, tt, the first row of our "rise" table,
        -0.038 / -0.226 / -0.442 ns, was the kit's fall_constraint row, -0.040 / -0.239 / -0.496 ns.)"""
        q_new = 1 if rise else 0
        if kind == "hold":
            q_new = 1 - q_new                           # the late edge leaves the loaded value
        if kind in ("recovery", "removal"):
            apin = apin or self.f.reset or self.f.set
            q_new = 1 if apin == self.f.reset else 0    # the edge must load the opposite of the async value
        # the search spans and the reference's setup grow with the two ramps (0-100 %): the kit's ss tables go
        # to 5 ns slews (8.3 ns ramps), where a 2 ns bound passed nothing and a 3 ns reference setup put D's
        # ramp across the clock edge
        span = (clk_slew + pin_slew) / SLEW_FRAC
        hi, lo = 2.0 + span, -1.0 - span
        early = -3.0 - span - pin_slew / SLEW_FRAC     # D's first edge for the reference and the hold runs: its
                                                       # ramp ends 2 ns before the earliest return (lo) starts
        key = (clk_slew, pin_slew, q_new, self.load)
        if key not in self._ref:
            self._ref[key] = self.capture(clk_slew, pin_slew, 1 - q_new, q_new, early, None)[1]
        ref = self._ref[key]
        if ref is None:
            raise SimError(f"{kind}: the flop does not capture with a 3 ns setup")

        def ok_capture(res):
            """(passes, margin): the margin is ln(allowed pushout / measured pushout) of the clock-to-output
            delay, positive passing -- near linear in the constraint time, as the pushout grows about
            exponentially towards the failure -- so that ``bisect`` can interpolate the boundary; None
            when the edge loads the wrong value or the pushout is under 5 % of the allowed one (noise)."""
            good, dly = res
            if not good or dly is None:
                return False, None
            ok = dly <= ref * (1 + PUSHOUT)
            allowed, pushout = ref * PUSHOUT, dly - ref
            margin = math.log(allowed / pushout) if pushout > 0.05 * allowed else None
            if margin is not None and (margin >= 0) != ok:     # rounding at the threshold: the verdict rules
                margin = None
            return ok, margin
        if kind == "setup":
            return bisect(lambda t: ok_capture(self.capture(clk_slew, pin_slew, 1 - q_new, q_new, -t, None)),
                          hi, lo, guess=guess)
        if kind == "hold":     # D at q_new from -3 ns, back to the old value at +t (the constrained edge): Q must
                               # still load q_new
            return bisect(lambda t: ok_capture(self.capture(clk_slew, pin_slew, 1 - q_new, q_new, early, t)),
                          hi, lo, guess=guess)
        if kind == "recovery":  # async pin released t before the clock edge: the edge must load D
            return bisect(lambda t: ok_capture(self.capture(clk_slew, pin_slew, 1 - q_new, q_new, 0, None,
                                                            async_release=-t, apin=apin)), hi, lo, guess=guess)
        if kind == "removal":   # released t after the edge: the edge must not load D (Q stays)
            def held(t):
                good, _ = self.capture(clk_slew, pin_slew, 1 - q_new, q_new, 0, None, async_release=t, apin=apin)
                return not good
            return bisect(held, hi, lo, guess=guess)
        raise ValueError(kind)

    @staticmethod
    def pulse(t0: float, a: int, ramp: float, w: float) -> list:
        """PWL points of a pulse from level a to 1 - a and back, ``w`` ns wide between its 50 % points
        (ramps of ``ramp``; narrower than a ramp: a triangle with the same slopes, peak above 50 %)."""
        b = 1 - a
        if w >= ramp:
            return [(t0, a), (t0 + ramp, b), (t0 + w, b), (t0 + w + ramp, a)]
        x = (w + ramp) / 2                       # rise time of the triangle
        peak = a + (b - a) * x / ramp
        return [(t0, a), (t0 + x, peak), (t0 + 2 * x, a)]

    def min_pulse(self, pin: str, high: bool, slew: float, guess: float | None = None) -> float:
        """Narrowest pulse (50 %-50 %, ns) on ``pin`` that still does its job: a CLK high (low) pulse
        loads D, a RESET_B / SET_B low pulse clears / presets. The pulses reach the rail: a pulse of this slew
        is at least as wide as its ramp (0-100 %), so the search runs from the ramp to the ramp + 3 ns and the
        value is the ramp when a pulse that just reaches the rail already works, as the kit's tables are
        (dfrtp_1: 0.8333 and 2.5 ns at 0.5 and 1.5 ns slews). Until issue 15 narrower pulses were tried as
        triangles that do not reach the rail, down to one peaking at 50 %, and a slow-slew table could read
        0 (dfstp_1 from its layout, CLK low pulse at 1.5 ns: 0 against the kit's 2.5 ns)."""
        f, ramp = self.f, slew / SLEW_FRAC

        def works(w):
            tc = self.TC + 2 * ramp       # the set-up and the low pulse's preceding rise end before it
            if pin == f.clk:
                q_new = 1
                ev = self._reset_to(0, SETUP_RAMP)
                if high:     # D = 0 through the set-up (clocked in at 2 ns on a set flop), then 1
                    ev[f.d] = [(0.0, 0), (3.5, 0), (3.5 + SETUP_RAMP, 1)]
                    ev[f.clk] = ev[f.clk] + self.pulse(tc, 0, ramp, w)
                else:          # clock high with D = 0 (Q = 0), D -> 1, then a low pulse of width w
                    ev[f.clk] = ev[f.clk] + [(tc - 2.0 - ramp, 0), (tc - 2.0, 1)] + self.pulse(tc, 1, ramp, w)
                    ev[f.d] = [(0.0, 0), (tc - 1.0, 0), (tc - 1.0 + SETUP_RAMP, 1)]
            else:
                q_new = 0 if pin == f.reset else 1
                ev = self._reset_to(1 - q_new, SETUP_RAMP)
                ev[f.d] = [(0.0, 1 - q_new)]
                ev[pin] = [(0.0, 1)] + self.pulse(tc, 1, ramp, w)
            t_end = tc + 2 * ramp + w + 3.0
            r = self.simulate(ev, t_end, [self.q_probe("qf", t_end - 0.05)])
            return self.q_level(r.get("qf"), q_new)
        try:
            return bisect(works, ramp + 3.0, ramp, guess=guess)
        except BoundPasses:   # the narrowest pulse that reaches the rail works: the ramp is the constraint
            return ramp


def plan_seq(c, corner: LibCorner, slews=None, loads=None, cslews=None, netlist=None) -> tuple:
    """Rising-edge flop (dfrtp / dfstp / dfbbp-like): CLK->Q/Q_N NLDM tables, async clear/preset
    arcs, setup/hold, recovery/removal (3 x 3), min pulse widths, leakage per state."""
    from ..tools import vmodel
    ports = vmodel.parse_ports(c.verilog, c.name) if c.verilog.exists() else None
    ins = ports.inputs if ports else c.pins["inputs"]
    outs = ports.outputs if ports else c.pins["outputs"]
    f = flop_pins(ins, outs)
    loads = [float(liberty.fmt(x)) for x in (loads or load_grid(c))]
    slews = [float(liberty.fmt(x)) for x in (slews or SLEWS)]
    cslews = cslews or CONSTRAINT_SLEWS
    cload = loads[min(2, len(loads) - 1)]
    base = _cell_base(c, corner)
    nxt = "D"
    ff = ['ff ("IQ","IQ_N") {']
    if f.reset:
        ff.append(f'    clear : "!{f.reset}";')
    if f.set and f.reset:
        ff += ['    clear_preset_var1 : "L";', '    clear_preset_var2 : "H";']   # RESET_B dominates (the model)
    ff.append('    clocked_on : "%s";' % f.clk)
    ff.append(f'    next_state : "{nxt}";')
    if f.set:
        ff.append(f'    preset : "!{f.set}";')
    ff.append("}")
    base["groups"] = [ff]
    base["pins"] = [{"name": p, "direction": "input", "clock": p == f.clk} for p in f.inputs] + \
        ([{"name": f.q, "direction": "output", "function": "IQ", "max_capacitance": loads[-1]}] if f.q else []) + \
        ([{"name": f.qn, "direction": "output", "function": "IQ_N", "max_capacitance": loads[-1]}] if f.qn else [])
    units = []

    def clk_q_unit(s, leak=True):
        b = FlopBench(s, f, loads[0])
        tabs = {}
        for out in f.outputs:
            tabs[out] = {k: [[None] * len(loads) for _ in slews] for k in
                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        pout = f.q or f.qn           # internal power goes on one output (the same supply current)
        ptabs = {k: [[None] * len(loads) for _ in slews] for k in ("rise_power", "fall_power")}
        caps = {f.clk: {"rise": [], "fall": []}, f.d: {"rise": [], "fall": []}}
        vdd = s.corner.vdd
        for i, sl in enumerate(slews):
            ramp = sl / SLEW_FRAC
            for j, ld in enumerate(loads):
                b.load = ld
                H = half_period(sl, ld, s.corner) + FLOP_SETTLE
                ev = b._reset_to(0, SETUP_RAMP)
                t1 = b.TC + H                  # the set-up's own output edge settles into the load first
                t2 = t1 + H + max(H, 3.0)      # D changes at t1 + H: at least 3 ns of setup for the second edge
                # D keeps 0 through the set-up (a set flop is clocked to 0 at 2 ns), 1 for the first edge
                ev[f.d] = [(0.0, 0), (3.5, 0), (3.5 + SETUP_RAMP, 1), (t1 + H, 1), (t1 + H + SETUP_RAMP, 0)]
                ev[f.clk] = ev[f.clk] + [(t1, 0), (t1 + ramp, 1), (t1 + H, 1), (t1 + H + ramp, 0),
                                         (t2, 0), (t2 + ramp, 1)]
                m = []
                for out in f.outputs:
                    up = "rise" if out == f.q else "fall"
                    dn = "fall" if up == "rise" else "rise"
                    m += edge_meas(f"a{out.lower()}", vdd, node_in(f.clk), "rise", node_out(out), up, t1, t1 + H)
                    m += edge_meas(f"b{out.lower()}", vdd, node_in(f.clk), "rise", node_out(out), dn, t2, t2 + H)
                # supply energy of each output edge (clock edge to settled), input charge of CLK and D
                m += [("ea", f"tran NAME integ i(VPWR) from={t1 * 1e-9:.6g} to={(t1 + H) * 1e-9:.6g}"),
                      ("eb", f"tran NAME integ i(VPWR) from={t2 * 1e-9:.6g} to={(t2 + H) * 1e-9:.6g}"),
                      charge_meas("qcr", f.clk, t1, ramp), charge_meas("qcf", f.clk, t1 + H, ramp),
                      charge_meas("qdr", f.d, 3.5, SETUP_RAMP), charge_meas("qdf", f.d, t1 + H, SETUP_RAMP)]
                r = b.simulate(ev, t2 + H, m)
                for out in f.outputs:
                    up = "rise" if out == f.q else "fall"
                    dn = "fall" if up == "rise" else "rise"
                    o = out.lower()
                    for nm in (f"a{o}d", f"a{o}t", f"b{o}d", f"b{o}t"):
                        if r.get(nm) is None:
                            raise SimError(f"CLK->{out}: no {nm} at slew {sl}, load {ld} ({_rel(s.rundir)})")
                    tabs[out][f"cell_{up}"][i][j] = r[f"a{o}d"] * 1e9
                    tabs[out][f"{up}_transition"][i][j] = r[f"a{o}t"] * 1e9
                    tabs[out][f"cell_{dn}"][i][j] = r[f"b{o}d"] * 1e9
                    tabs[out][f"{dn}_transition"][i][j] = r[f"b{o}t"] * 1e9
                for nm in ("ea", "eb", "qcr", "qcf", "qdr", "qdf"):
                    if r.get(nm) is None:
                        raise SimError(f"CLK->{pout}: no {nm} at slew {sl}, load {ld} ({_rel(s.rundir)})")
                half_cv2 = 0.5 * ld * vdd * vdd                    # pJ, as measure_nldm (kit's split model)
                up = "rise" if pout == f.q else "fall"
                dn = "fall" if up == "rise" else "rise"
                ptabs[f"{up}_power"][i][j] = -r["ea"] * vdd * 1e12 - half_cv2
                ptabs[f"{dn}_power"][i][j] = -r["eb"] * vdd * 1e12 - half_cv2
                caps[f.clk]["rise"].append(abs(r["qcr"]) / vdd * 1e12)
                caps[f.clk]["fall"].append(abs(r["qcf"]) / vdd * 1e12)
                caps[f.d]["rise"].append(abs(r["qdr"]) / vdd * 1e12)
                caps[f.d]["fall"].append(abs(r["qdf"]) / vdd * 1e12)
        frag = {"timing": [{"pin": out, "related": f.clk, "sense": "non_unate", "type": "rising_edge",
                            **{k: {"index_1": slews, "index_2": loads, "values": v} for k, v in tabs[out].items()}}
                           for out in f.outputs],
                "power": [{"pin": pout, "related": f.clk,
                           **{k: {"index_1": slews, "index_2": loads, "values": v} for k, v in ptabs.items()},
                           "less_input": {"rise_power": (f.clk, "rise"), "fall_power": (f.clk, "rise")}}],
                "caps": caps}
        if leak:
            frag["leakage"] = flop_leakage(s, f)
        return frag
    units.append(Unit(f"{f.clk}->Q", f.inputs, f.outputs, clk_q_unit, cost=30))

    for apin in (f.reset, f.set):
        if not apin:
            continue

        def async_unit(s, apin=apin):
            b = FlopBench(s, f, loads[0])
            q_new = 0 if apin == f.reset else 1
            tabs = {out: {} for out in f.outputs}
            acaps = []
            for out in f.outputs:
                edge = "rise" if (out == f.q) == (q_new == 1) else "fall"
                tabs[out] = {f"cell_{edge}": [[None] * len(loads) for _ in slews],
                             f"{edge}_transition": [[None] * len(loads) for _ in slews]}
            for i, sl in enumerate(slews):
                ramp = sl / SLEW_FRAC
                for j, ld in enumerate(loads):
                    b.load = ld
                    H = half_period(sl, ld, s.corner)
                    t1 = b.TC + H              # the set-up's own output edge settles into the load first
                    for grow in ASYNC_WINDOW_GROWTH:    # a slow asynchronous path gets a longer window
                        W = H * grow
                        ev = b._reset_to(1 - q_new, SETUP_RAMP)
                        ev[apin] = [(0.0, 1), (t1, 1), (t1 + ramp, 0)]
                        m = []
                        for out in f.outputs:
                            edge = "rise" if (out == f.q) == (q_new == 1) else "fall"
                            m += edge_meas(f"x{out.lower()}", s.corner.vdd, node_in(apin), "fall", node_out(out),
                                           edge, t1, t1 + W)
                        m.append(charge_meas("qa", apin, t1, ramp))
                        r = b.simulate(ev, t1 + W, m)
                        if all(r.get(f"x{o.lower()}{k}") is not None for o in f.outputs for k in "dt"):
                            break
                    if r.get("qa") is not None:
                        acaps.append(abs(r["qa"]) / s.corner.vdd * 1e12)
                    for out in f.outputs:
                        edge = "rise" if (out == f.q) == (q_new == 1) else "fall"
                        o = out.lower()
                        if r.get(f"x{o}d") is None or r.get(f"x{o}t") is None:
                            raise SimError(f"{apin}->{out}: no edge within {W:.3g} ns at slew {sl}, load {ld} "
                                           f"({_rel(s.rundir)})")
                        tabs[out][f"cell_{edge}"][i][j] = r[f"x{o}d"] * 1e9
                        tabs[out][f"{edge}_transition"][i][j] = r[f"x{o}t"] * 1e9
            tl = []
            for out in f.outputs:
                to_q = (out == f.q)
                ttype = ("clear" if apin == f.reset else "preset") if to_q else \
                        ("preset" if apin == f.reset else "clear")
                tl.append({"pin": out, "related": apin, "sense": "positive_unate" if to_q == (apin == f.reset)
                           else "negative_unate", "type": ttype,
                           **{k: {"index_1": slews, "index_2": loads, "values": v} for k, v in tabs[out].items()}})
            # the pin's charge on its falling ramp (the rise happens in the set-up only)
            return {"timing": tl, "caps": {apin: {"rise": list(acaps), "fall": list(acaps)}}}
        units.append(Unit(f"{apin}->Q", f.inputs, f.outputs, async_unit, cost=10))

    def constraint_unit(kinds, pin):
        def run(s):
            b = FlopBench(s, f, cload)
            tl = []
            for kind in kinds:
                t = {"pin": pin, "related": f.clk, "type": f"{kind}_rising"}
                edges = ("rise", "fall") if kind in ("setup", "hold") else ("rise",)
                for e in edges:
                    vals = [[None] * len(cslews) for _ in cslews]
                    for i, cs in enumerate(cslews):
                        for j, ps in enumerate(cslews):   # warm start from the neighbouring point
                            if i and j:           # planar extrapolation from the three earlier neighbours
                                g = vals[i - 1][j] + vals[i][j - 1] - vals[i - 1][j - 1]
                            else:
                                g = vals[i][j - 1] if j else (vals[i - 1][j] if i else None)
                            vals[i][j] = b.constraint(kind, cs, ps, e == "rise", guess=g, apin=pin)
                    t[f"{e}_constraint"] = {"index_1": cslews, "index_2": cslews, "values": vals}
                tl.append(t)
            return {"timing": tl}
        return run
    units.append(Unit("setup", f.inputs, f.outputs, constraint_unit(("setup",), f.d), cost=40))
    units.append(Unit("hold", f.inputs, f.outputs, constraint_unit(("hold",), f.d), cost=40))
    for apin in (f.reset, f.set):
        if apin:
            units.append(Unit(f"recovery/removal {apin}", f.inputs, f.outputs,
                              constraint_unit(("recovery", "removal"), apin), cost=20))

    def mpw_unit(s):
        b = FlopBench(s, f, cload)
        tl = []
        for pin, kinds in ((f.clk, ("rise", "fall")), (f.reset, ("fall",)), (f.set, ("fall",))):
            if not pin:
                continue
            t = {"pin": pin, "related": pin, "type": "min_pulse_width", "template": "constraint_3_0_1"}
            for e in kinds:      # rise_constraint: high pulse; fall_constraint: low pulse
                vals = []
                for sl in cslews:
                    vals.append(b.min_pulse(pin, e == "rise", sl, guess=vals[-1] if vals else None))
                t[f"{e}_constraint"] = {"index_1": cslews, "values": vals}
            tl.append(t)
        return {"timing": tl}
    units.append(Unit("min_pulse_width", f.inputs, f.outputs, mpw_unit, cost=15))
    units.append(Unit("input power", f.inputs, f.outputs,
                      lambda s: {"pin_attrs": flop_input_power(s, f, slews, loads[0])}, cost=10))
    return base, units


def flop_input_power(s: Session, f: FlopPins, slews: list, load: float) -> dict:
    """Internal energy (pJ) of the flop's input pins when the output does not switch, per input slew, as the
    kit's ``internal_power`` of an input pin (``rise_power`` / ``fall_power`` vs the pin's own slew, no
    related pin): the energy drawn from VPWR from the pin's edge until the cell settles.

    - CLK: both edges with D = Q (the clock edge loads the value Q already has), mean of Q = 0 and Q = 1.
      A tool adds them at every clock edge; the CLK -> Q arcs carry only the extra energy of switching Q
      (``_less_input_energy``), so both clock edges are counted once whether Q switches or not.
    - D: both edges while CLK is high (the master latch closed: the usual time for D to move, just after the
      launching edge), Q unchanged. This is the kit's condition: on sky130_fd_sc_hd__dfrtp_1's layout (Magic
      R+C, tt, 0.01 ns) it gives -0.54 / 5.86 fJ against the kit's -0.82 / 6.13 fJ, where D moving while CLK is low
      (the master transparent) takes 12.4 / 18.6 fJ; that case is not in the table, as in the kit's.
    - RESET_B / SET_B: a low pulse while Q already holds the pin's value (CLK low, D = Q).

    One transient per (Q, slew) holds every event in turn; a run whose Q moves by more than 10 % of the rail
    at any time is an error (an event switched the output)."""
    vdd = s.corner.vdd
    b = FlopBench(s, f, load)
    acc: dict = {}                   # (pin, edge) -> [[energies] per slew]
    pins = [f.clk, f.d] + [p for p in (f.reset, f.set) if p]
    for p in pins:
        for e in ("rise", "fall"):
            acc[(p, e)] = [[] for _ in slews]
    out = f.q or f.qn
    for q in (0, 1):
        apins = [p for p in (f.reset, f.set) if p and (q == 0) == (p == f.reset)]
        for i, sl in enumerate(slews):
            ramp = sl / SLEW_FRAC
            H = half_period(sl, load, s.corner) + FLOP_SETTLE
            ev = b._reset_to(q, SETUP_RAMP)
            t = max(tt for pts in ev.values() for tt, _ in pts) + PREFIX_SETTLE
            ev[f.d] = [(0.0, q)]
            wins = []                # (pin, edge of the pin, start, end)

            def edge(pin, lvl_from, t0):
                ev[pin] = ev[pin] + [(t0, lvl_from), (t0 + ramp, 1 - lvl_from)]
                wins.append((pin, "rise" if lvl_from == 0 else "fall", t0, t0 + H))
                return t0 + H
            t = edge(f.clk, 0, t)                     # CLK rises with D = Q
            t = edge(f.d, q, t)                       # CLK high: D away and back
            t = edge(f.d, 1 - q, t)
            t = edge(f.clk, 1, t)                     # CLK falls
            for a in apins:                           # the asynchronous pin's low pulse, Q already its value
                t = edge(a, 1, t)
                t = edge(a, 0, t)
            m = [(f"e{k}", f"tran NAME integ i(VPWR) from={a0 * 1e-9:.6g} to={a1 * 1e-9:.6g}")
                 for k, (_, _, a0, a1) in enumerate(wins)]
            t_first = wins[0][2]
            m += [("qmax", f"tran NAME max {node_out(out)} from={t_first * 1e-9:.6g} to={t * 1e-9:.6g}"),
                  ("qmin", f"tran NAME min {node_out(out)} from={t_first * 1e-9:.6g} to={t * 1e-9:.6g}")]
            r = b.simulate(ev, t, m)
            want = q if f.q else 1 - q
            lo, hi = r.get("qmin"), r.get("qmax")
            if lo is None or hi is None or (want and lo < 0.9 * vdd) or (not want and hi > 0.1 * vdd):
                raise SimError(f"input power: the output moved (Q = {q}, slew {sl} ns: {out} between {lo} and "
                               f"{hi} V; log {_rel(s.rundir / 'ngspice.log')})")
            for k, (pin, e, _, _) in enumerate(wins):
                if r.get(f"e{k}") is None:
                    raise SimError(f"input power: no energy for {pin} {e} at slew {sl} ns ({_rel(s.rundir)})")
                acc[(pin, e)][i].append(-r[f"e{k}"] * vdd * 1e12)
    attrs = {}
    for p in pins:
        tabs = {}
        for e in ("rise", "fall"):
            vals = [sum(v) / len(v) for v in acc[(p, e)]]
            tabs[f"{e}_power"] = {"index_1": list(slews), "values": vals}
        attrs[p] = {"internal_power": [tabs]}
    return attrs


LEAK_SETTLE = 3.0             # ns: a leakage state's transient goes on this long after its last event (it only
                              # has to land in the state; the DC operating point below does the rest)
LEAK_OP_TIMEOUT_S = 600       # wall-clock guard of the flop leakage deck (one operating point)
# LEAK_GMIN (above) is the flop leakage deck's gmin too. The default 1e-12 S beside every junction draws pA from
# the supply, 25-35 % of a flop's leakage at tt (dffr_1: 0.112 nW with 1e-12, 0.081 nW with 1e-15, the mean of
# its 12 states); a numerical aid, not a current of the cell.


def flop_states(f: FlopPins) -> list:
    """The (input levels, Q) states of a flop that can hold: every input vector, Q = 1 and 0, less the ones
    the asynchronous pins forbid."""
    import itertools
    out = []
    for combo in itertools.product((1, 0), repeat=len(f.inputs)):
        st = dict(zip(f.inputs, combo))
        for q in (1, 0):
            if f.reset and st[f.reset] == 0 and q == 1 and not (f.set and st[f.set] == 0):
                continue
            if f.set and st[f.set] == 0 and q == 0:
                continue
            if f.reset and f.set and st[f.reset] == 0 and st[f.set] == 0:
                continue
            out.append((st, q))
    return out


def _last_point(raw: Path) -> dict:
    """{vector name: value} at the last point of an ngspice ASCII raw file (``write`` with filetype=ascii)."""
    lines = raw.read_text().splitlines()
    names, k = [], 0
    while k < len(lines) and not lines[k].startswith("Variables:"):
        k += 1
    k += 1
    while k < len(lines) and not lines[k].startswith("Values:"):
        f = lines[k].split()
        if len(f) >= 2:
            names.append(f[1])
        k += 1
    vals = [float(x.split()[-1]) for x in lines[k + 1:] if x.strip()]
    n = len(names)
    if n == 0 or len(vals) < n:
        raise SimError(f"{_rel(raw)}: no values")
    last = vals[len(vals) - n:]
    return dict(zip(names, last))


def flop_leakage(s: Session, f: FlopPins) -> list:
    """Leakage per (inputs, Q) state, as the DC operating point of that state.

    A flop has two DC solutions for most input vectors (its latches hold either value), so a plain ``op``
    cannot choose Q. Until now the supply current was read at the end of a 25 ns transient, but there the
    internal nodes are still relaxing and the reading was mostly their capacitive current: dffr_1 at tt,
    state !CLK&D&!RESET_B&!Q read 2.2 nW at 25 ns, 0.62 nW at 100 ns, 0.25 nW at 300 ns and 0.12 nW at 1 us;
    its DC operating point is 0.072 nW (0.048 nW with gmin 1e-15 S).
    That current depends little on temperature (the tt -> ss_100C rise of the flops was 1.6x, the static
    cells' 5.5x). Now each state is reached by the same stimulus (a short transient), the voltage of every
    node of the cell at its end is read, and one DC operating point of a deck with one copy of the cell per
    state gives every state's supply current at once: each copy has its own inputs and supply source and
    the transient's node voltages as ``.nodeset`` (Newton starts there and lands in the state the transient
    reached; the Q level of each copy is checked). States that do not hold are skipped. dffr_1's mean over its
    12 states (default gmin) is now 0.112 nW at tt and 0.708 nW at ss_100C_1v60 (6.3x; the transient reading
    gave 0.881 and 1.388 nW, 1.6x)."""
    b = FlopBench(s, f, 0.0005)
    vdd = s.corner.vdd
    states = []
    for n, (st, q) in enumerate(flop_states(f)):
        ev = b._reset_to(q, 0.05)
        t = 5.0
        ev[f.d] = [(0.0, ev[f.d][0][1]), (t, ev[f.d][0][1]), (t + 0.05, q)]
        if st[f.clk]:
            ev[f.clk] = ev[f.clk] + [(t + 1, 0), (t + 1.05, 1)]
        ev[f.d] += [(t + 2, q), (t + 2.05, st[f.d])]
        for a in (f.reset, f.set):
            if a:
                ev[a] = ev[a] + [(t + 3, 1), (t + 3.05, st[a])]
        t_end = t + 3.05 + LEAK_SETTLE
        raw = s.rundir / f"leak{n}.raw"
        if raw.exists():
            raw.unlink()
        r = b.simulate(ev, t_end, [b.q_probe("qf", t_end - 0.05)], keep_from=t_end - 0.1,
                       after=["set filetype=ascii", f"write {raw.name}"])
        if not b.q_level(r.get("qf"), q) or not raw.exists():
            continue
        volts = {k[2:-1]: v for k, v in _last_point(raw).items() if k.startswith("v(xdut.") or k.startswith("v(out_")}
        raw.unlink()
        states.append((st, q, volts))
    if not states:
        return []
    res = _leak_op(s, f, states)
    out = []
    for k, (st, q, _) in enumerate(states):
        i, vq = res.get(f"i{k}"), res.get(f"q{k}")
        if i is None or not b.q_level(vq, q):
            continue
        pins = f.inputs
        w = "&".join(p if st[p] else f"!{p}" for p in pins) + ("&Q" if q else "&!Q") if f.q else \
            "&".join(p if st[p] else f"!{p}" for p in pins)
        out.append({"when": w, "value": -i * vdd * 1e9})
    return out


def _leak_op(s: Session, f: FlopPins, states: list) -> dict:
    """One ``ngspice -b`` operating point of a deck with a copy of the cell per state (see ``flop_leakage``):
    {"i<k>": supply current (A), "q<k>": output level (V)}."""
    vdd = s.corner.vdd
    ports = pexsim.subckt_ports(s.rundir / "cell.spice", s.subckt)
    lines = pexsim._deck_head(f"flop leakage {s.subckt}", pexsim.CORNERS[s.corner.sim])
    out = f.q or f.qn
    for k, (st, q, volts) in enumerate(states):
        nodes = {p: f"in_{p.lower()}_{k}" for p in f.inputs}
        nodes.update({o: f"out_{o.lower()}_{k}" for o in f.outputs})
        nodes.update({p: f"vpwr{k}" for p in ports if p.upper() in ("VPWR", "VPB")})
        lines += [f"V_{p}_{k} in_{p.lower()}_{k} 0 {st[p] * vdd:.6g}" for p in f.inputs]
        lines.append(f"VPWR{k} vpwr{k} 0 {vdd:.6g}")
        lines.append(pexsim._instance(f"X{k}", s.subckt, ports, nodes))
        for name, v in volts.items():
            node = f"x{k}.{name[5:]}" if name.startswith("xdut.") else f"{name}_{k}"
            lines.append(f".nodeset v({node})={v:.6g}")
    lines += [f".option gmin={LEAK_GMIN:g}", ".control", "op"]
    lines += [f"echo RES i{k} $&i(VPWR{k}) q{k} $&v(out_{out.lower()}_{k})" for k in range(len(states))]
    lines += ["quit", ".endc", ".end", ""]
    deck = s.rundir / "leak_op.sp"
    deck.write_text("\n".join(lines))
    try:
        r = subprocess.run([NGSPICE, "-b", deck.name], cwd=s.rundir, capture_output=True, text=True,
                           timeout=LEAK_OP_TIMEOUT_S, preexec_fn=_session_cpu_limit)
    except subprocess.TimeoutExpired:
        raise SimError(f"flop leakage: no operating point within {LEAK_OP_TIMEOUT_S} s ({_rel(deck)})") from None
    (s.rundir / "leak_op.log").write_text(r.stdout + r.stderr)
    vals = {}
    for line in r.stdout.splitlines():
        if line.startswith("RES "):
            fl = line.split()
            for name, v in zip(fl[1::2], fl[2::2]):
                try:
                    vals[name] = float(v)
                except ValueError:
                    pass
    if not vals:
        raise SimError(f"flop leakage: the operating point failed (log {_rel(s.rundir / 'leak_op.log')})")
    return vals


KINDS = {"logic": plan_logic, "tie": plan_tie, "decap": plan_decap, "fill": plan_physical, "tap": plan_physical,
         "seq": plan_seq}


def call_plan(plan: Callable, c, corner: LibCorner, netlist: Path | None = None, **kw) -> tuple:
    """``plan(c, corner, **kw)``, with ``netlist=`` (the extraction this run simulates) and ``cslews=``
    passed only to the plans that take them."""
    import inspect
    params = inspect.signature(plan).parameters
    if netlist is not None and "netlist" in params:
        kw["netlist"] = netlist
    if "cslews" in kw and "cslews" not in params:
        kw.pop("cslews")
    return plan(c, corner, **kw)


def register_kind(kind: str, plan: Callable):
    """Add a cell kind: ``plan(cell, corner, slews=None, loads=None) -> (base dict, [Unit])``."""
    KINDS[kind] = plan


def _median(v: list) -> float:
    v = sorted(v)
    n = len(v)
    return (v[n // 2] if n % 2 else (v[n // 2 - 1] + v[n // 2]) / 2) if v else 0.0


def _less_input_energy(d: dict):
    """Output internal-power tables marked ``less_input`` ({"rise_power": (input pin, "rise"), ...}) lose the
    input pin's own internal energy of that edge at the same slew (row by row), as the kit splits them: a
    clock edge costs the CLK pin's energy whether the output switches or not, and the output arc carries
    only the extra energy of the switching (dfrtp_1's layout, tt, 0.01 ns / 0.5 fF: CLK -> Q rise 34.0 fJ in
    all, CLK rise without Q switching 15.8 fJ, the kit's Q rise_power 18.1 fJ). Without the split, a tool
    that adds both would count the clock edge twice."""
    pins = {q["name"]: q for q in d["pins"]}
    for g in d.get("power", []):
        for table, (pin, edge) in g.pop("less_input", {}).items():
            ips = pins.get(pin, {}).get("internal_power") or []
            if not ips or f"{edge}_power" not in ips[0]:
                raise SimError(f"{d['name']}: {g['pin']} {table} needs {pin}'s {edge}_power, which was not measured")
            e = ips[0][f"{edge}_power"]["values"]
            g[table]["values"] = [[v - e[i] for v in row] for i, row in enumerate(g[table]["values"])]


def merge(base: dict, frags: list) -> dict:
    d = json.loads(json.dumps(base))
    frags = json.loads(json.dumps(frags))         # the cell's own copy: the fragments stay as they were
    caps = {}
    for f in frags:
        for k in ("timing", "power", "leakage", "groups"):
            d.setdefault(k, [])
            d[k] += f.get(k, [])
        for p, cc in f.get("caps", {}).items():
            caps.setdefault(p, {"rise": [], "fall": []})
            for e in ("rise", "fall"):
                caps[p][e] += cc[e]
        for p, attrs in f.get("pin_attrs", {}).items():
            for q in d["pins"]:
                if q["name"] == p:
                    q.update(attrs)
    _less_input_energy(d)
    for q in d["pins"]:
        if q["direction"] != "input":
            continue
        cc = caps.get(q["name"], {"rise": [], "fall": []})
        q.setdefault("rise_capacitance", _median(cc["rise"]))
        q.setdefault("fall_capacitance", _median(cc["fall"]))
        q.setdefault("capacitance", (q["rise_capacitance"] + q["fall_capacitance"]) / 2)
    lk = [x["value"] for x in d["leakage"]]
    d["cell_leakage"] = sum(lk) / len(lk) if lk else 0.0
    for q in d["pins"]:
        if q["direction"] == "output":
            tr = [v for t in d["timing"] if t["pin"] == q["name"]
                  for k in ("rise_transition", "fall_transition") if k in t for row in t[k]["values"] for v in row]
            if tr:
                q["max_transition"] = max(tr)
    return d


# ----------------------------------------------------------------------------- running

# ----------------------------------------------------------------------------- cache keys
# A cached cell (build/char/<corner>/<cell>.json) is reused only when its key covers everything that made it:
# the cell's sources (every file in cells/<key>/ and its Verilog), this run's netlist snapshot, the grids, the
# kit's model files that the decks include (the corner's section of the combined sky130.lib.spice and every
# file it pulls in, and the spinit), the ngspice version string and the code (every pollen_audit module that
# characterize.py and the kind's plan import, transitively).

NGSPICE = "ngspice"           # the simulator every deck runs in
_SPICE_INC = re.compile(r'^[ \t]*\.(include|inc|lib)[ \t]+"?([^"\s]+)"?(?:[ \t]+([^\s*]+))?', re.I | re.M)


def spice_section(text: str, section: str) -> str | None:
    m = re.search(r"^\s*\.lib\s+" + re.escape(section) + r"\s*$(.*?)^\s*\.endl\b", text, re.S | re.M | re.I)
    return m.group(1) if m else None


def model_files(lib: Path, section: str | None, seen: set | None = None) -> list:
    """The files a deck's ``.lib <lib> <section>`` reads: ``lib`` and every ``.include`` / ``.lib file
    section`` reached from the section (paths relative to the including file), in reading order."""
    seen = set() if seen is None else seen
    key = (str(lib), section)
    if key in seen:
        return []
    seen.add(key)
    out = [Path(lib)]
    try:
        text = Path(lib).read_text(errors="replace")
    except OSError:
        return out
    body = spice_section(text, section) if section else text
    if body is None:
        return out
    for kind, name, sec in _SPICE_INC.findall(body):
        f = (Path(lib).parent / name)
        if kind.lower() == "lib" and sec:
            out += model_files(f, sec, seen)
        elif kind.lower() != "lib":
            out += model_files(f, None, seen)
    return out


def models_key(corner: LibCorner) -> str:
    """Hash of the kit model files (relative path and bytes) of the corner's section, and of the spinit."""
    root = library.pdk_root()
    section = pexsim.CORNERS[corner.sim].lib
    files = model_files(pexsim._model_lib(), section) + [root / "sky130A/libs.tech/ngspice/spinit"]
    return f"{section}:{buildkey.files_key(files, root)}"


def tool_key() -> str:
    """ngspice's version string (``ngspice -v``), read once per binary."""
    return buildkey.tool_version(NGSPICE, ["-v"], "ngspice")


PKG = buildkey.PKG                 # the package root: code keys name files relative to it


def code_files(start: list, pkg: Path | None = None) -> list:
    return buildkey.code_files(start, pkg or PKG)


def code_key(start: list, pkg: Path | None = None) -> str:
    return buildkey.code_key(start, pkg or PKG)


def plan_module_file(c) -> Path:
    """The file (under ``PKG``) of the module that defines the cell kind's plan."""
    import sys
    plan = KINDS.get(c.kind)
    f = Path(sys.modules[plan.__module__].__file__ if plan is not None else __file__).resolve()
    return PKG / f.relative_to(buildkey.PKG)


def cache_key_parts(c, netlist: Path, corner: LibCorner, extra: str = "") -> dict:
    """The named parts of a cell's cache key (see the comment above ``NGSPICE``)."""
    src = hashlib.sha256()
    files = sorted(p for p in Path(c.folder).iterdir() if p.is_file() and not p.name.startswith("."))
    for p in dict.fromkeys(files + [Path(c.verilog)]):
        src.update(f"{p.name}|{file_hash(p)}\n".encode())
    return {"version": str(VERSION), "grid": extra, "corner": corner.name,
            "netlist": file_hash(netlist), "sources": src.hexdigest()[:16],
            "models": models_key(corner), "ngspice": tool_key(),
            "code": code_key([PKG / "flow" / "characterize.py", plan_module_file(c)])}


def _digest(c, netlist: Path, extra: str = "", corner: LibCorner | None = None) -> str:
    parts = cache_key_parts(c, netlist, corner or CORNERS["tt_025C_1v80"], extra)
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()[:16]


def snapshot(net: Path, folder: Path) -> Path:
    """This run's own copy of the extraction (the digest and every simulation read the copy), so that a
    sign-off rewriting build/pex while the simulations run cannot mix two layouts in one cell."""
    if not net.exists():
        return net
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "netlist.spice"
    shutil.copyfile(net, copy)
    return copy


def run_units(jobs: list, workers: int, progress=None) -> dict:
    """jobs: [(key, netlist, subckt, corner, Unit or [Unit], rundir)] -> {key: [fragment or exception]}.

    A job with a list of units runs them one after the other in ONE ngspice session (the models are
    loaded once: about 3 s, most of a small cell's time); the units of a list must drive and load the
    same pins. Fragments are returned in job order (then unit order), never in completion order, so
    the Liberty text is stable. An error names the unit (cell, corner, arc) and fails only that job;
    ``progress.done(unit)`` is called once per finished unit."""
    def one(job):
        key, net, sub, corner, units, rundir = job

        def label(u):
            return f"{sub} {corner.name} {u.label}"
        units = units if isinstance(units, list) else [units]
        frags = []
        t0 = time.monotonic()
        s = None
        try:
            s = Session(net, sub, corner, units[0].inputs, units[0].outputs, rundir)
            for u in units:
                n0, c0 = s.trans, s.cpu_seconds()
                try:
                    frag = u.run(s)
                except SimError as e:
                    raise SimError(f"{label(u)}: {e}") from None
                t1 = time.monotonic()
                frag["_stats"] = {"unit": u.label, "seconds": t1 - t0, "cpu": s.cpu_seconds() - c0,
                                  "trans": s.trans - n0, "session": len(units) > 1 and u is not units[0]}
                t0 = t1
                frags.append(frag)
                if progress is not None:
                    progress.done(label(u))
        finally:
            if s is not None:
                s.close()
        return frags
    out = {}
    with cf.ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        futs = [ex.submit(one, j) for j in jobs]
        cf.wait(futs)
        for j, f in zip(jobs, futs):       # in job order (not completion order): a stable Liberty text
            try:
                frags = f.result()
            except (SimError, BadInput, OSError, pexsim.PexSimError) as e:
                frags = [e]
            out.setdefault(j[0], []).extend(frags)
    return out


GROUP_COST = 5                 # units cheaper than this (logic, domino, tie, decap arcs: ~0.1-2 s of simulation
                               # each, 3 s of model loading) share one session per cell and corner; the flop
                               # units (cost 10-40, 20-100 s each) keep a session each and run side by side


def group_units(units: list) -> list:
    """[Unit or [Unit]]: the cheap units of one cell (same pins) in one list, in plan order; the others alone."""
    cheap = [u for u in units if u.cost < GROUP_COST]
    if len(cheap) < 2 or len({(tuple(u.inputs), tuple(u.outputs)) for u in cheap}) != 1:
        return list(units)
    out, placed = [], False
    for u in units:
        if u.cost >= GROUP_COST:
            out.append(u)
        elif not placed:
            out.append(cheap)
            placed = True
    return out


def _job_cost(u) -> float:
    return sum(x.cost for x in u) if isinstance(u, list) else u.cost


def characterize(cells: list, corners: list, workers: int = os.cpu_count() or 1, force: bool = False,
                 build: Path = BUILD, netlists: dict | None = None, slews=None, loads=None,
                 progress: Progress | None = None, grids: dict | None = None) -> dict:
    """{(corner, cell name): cell dict or exception}. Cached per cell and corner under build/char.
    ``progress``: one line per finished unit (its total is set here, to the units this run simulates).
    ``grids``: {(corner, cell name): {"slews": [...], "loads": [...], "cslews": [...]?}}, a cell's own table
    indices at a corner (e.g. a kit cell's, pollen-audit char-vs-kit), instead of ``slews`` / ``loads`` (and
    of ``CONSTRAINT_SLEWS`` for the plans that take ``cslews``)."""
    results, pending, bases = {}, [], {}
    # the grid as it is written (SIG digits), so that a re-simulation from the file uses the same points
    slews = [float(liberty.fmt(x)) for x in slews] if slews else None
    loads = [float(liberty.fmt(x)) for x in loads] if loads else None
    for cn in corners:
        corner = CORNERS[cn]
        for c in cells:
            net = Path((netlists or {}).get(c.name) or netlist_of(c))
            plan = KINDS.get(c.kind)
            if plan is None:
                results[(cn, c.name)] = NoCharacterizer(f"cells/{c.key}/cell.toml: no characterizer for kind "
                                                         f"{c.kind!r} (register_kind)")
                continue
            net = snapshot(net, build / cn / c.key)
            g = (grids or {}).get((cn, c.name), {})
            c_slews = [float(liberty.fmt(x)) for x in g["slews"]] if g.get("slews") else slews
            c_loads = [float(liberty.fmt(x)) for x in g["loads"]] if g.get("loads") else loads
            c_cslews = [float(liberty.fmt(x)) for x in g["cslews"]] if g.get("cslews") else None
            dig = _digest(c, net, f"{c_slews}{c_loads}" + (f"{c_cslews}" if c_cslews else ""), corner)
            cache = build / cn / f"{c.name}.json"
            if not force and cache.exists():
                try:
                    data = json.loads(cache.read_text())
                    if data.get("_digest") == dig:
                        data["_cached"] = True          # in memory only: not simulated by this run
                        results[(cn, c.name)] = data
                        continue
                except ValueError:
                    pass
            if c.kind not in ("fill", "tap") and not net.exists():
                results[(cn, c.name)] = BadInput(f"{net}: no extracted netlist (run `pollen-audit signoff` first)")
                continue
            kw = {}
            if c_slews:
                kw["slews"] = c_slews
            if c_loads:
                kw["loads"] = c_loads
            if c_cslews:
                kw["cslews"] = c_cslews
            base, units = call_plan(plan, c, corner, net, **kw)
            base["_digest"] = dig
            bases[(cn, c.name)] = (base, cache)
            for n, u in enumerate(group_units(units)):
                pending.append(((cn, c.name), net, c.name, corner, u, build / cn / c.key / f"u{n}"))
    pending.sort(key=lambda j: -_job_cost(j[4]))      # stable: plan order within a cost
    if progress is None:
        progress = Progress("characterize", sum(len(j[4]) if isinstance(j[4], list) else 1 for j in pending),
                            quiet=True)
    else:
        progress.total = sum(len(j[4]) if isinstance(j[4], list) else 1 for j in pending)
    frags = run_units(pending, workers, progress) if pending else {}
    for key, (base, cache) in bases.items():
        fl = frags.get(key, [])
        errs = [f for f in fl if isinstance(f, Exception)]
        if errs:
            results[key] = errs[0]
            continue
        d = merge(base, fl)
        d["_stats"] = [f["_stats"] for f in fl]
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps(d, indent=1))
        results[key] = d
    return results


def write_libs(results: dict, corners: list, lib_dir: Path = LIB_DIR) -> dict:
    paths = {}
    for cn in corners:
        corner = CORNERS[cn]
        cells = [v for (k, _), v in results.items() if k == cn and isinstance(v, dict)]
        p = lib_path(cn, lib_dir)
        liberty.write(p, f"{LIBNAME}__{cn}", cn, corner.vdd, corner.temp, cells)
        paths[cn] = p
    return paths


# ----------------------------------------------------------------------------- re-simulation check

# timing types re-simulated, in the order they are picked (one unit each, up to ``RESIM_ARCS`` per cell)
RESIM_TYPES = ("combinational", "rising_edge", "combinational_rise", "setup_rising", "hold_rising")
RESIM_DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RESIM_CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
RESIM_ARCS = 2                # units per cell: a delay arc and, where the cell has one, a second kind
TIMED_KINDS = ("logic", "domino", "seq")   # kinds that must have at least one re-simulated arc


def resim_indices(n: int, interior: int) -> list:
    """Grid indices re-simulated along one axis of n: both ends and one interior point (``interior``
    steps from the middle, so the slew and load axes pick different interior indices)."""
    if n <= 3:
        return list(range(n))
    mid = min(max(n // 2 + interior, 1), n - 2)
    return [0, mid, n - 1]


def lib_coverage(lib, cells: list, every: list | None = None) -> tuple:
    """(missing, extra): cells of ``cells`` with a characterizer that the Liberty group ``lib`` lacks,
    and cells of ``lib`` that are not library cells (``every``, default the whole library)."""
    every = library.cells() if every is None else every
    names = [g.name for g in lib.find("cell")]
    known = {c.name for c in every} | {c.name for c in cells}
    missing = [c.name for c in cells if c.kind in KINDS and c.name not in names]
    extra = sorted({n for n in names if n not in known})
    dup = sorted({n for n in names if names.count(n) > 1})
    return missing, extra + [f"{n} (twice)" for n in dup]


def _file_arcs(g) -> list:
    """[(pin, related, timing_type, {table: {index_1, index_2?, values}})] of a Liberty cell group."""
    out = []
    for p in g.find("pin"):
        for tg in p.find("timing"):
            tt = tg.attrs.get("timing_type", "combinational")
            tabs = {}
            for x in tg.groups:
                if "values" in x.attrs and "index_1" in x.attrs:
                    tb = {"index_1": liberty.numbers(x.attrs["index_1"]), "values": liberty.numbers(x.attrs["values"])}
                    if "index_2" in x.attrs:
                        tb["index_2"] = liberty.numbers(x.attrs["index_2"])
                        if not isinstance(tb["values"][0], list):
                            tb["values"] = [tb["values"]]
                    tabs[x.kind] = tb
            out.append((p.name, tg.attrs.get("related_pin"), tt, tabs))
    return out


def _unit_label(pin: str, rel: str, ttype: str) -> set:
    if ttype == "rising_edge":
        return {f"{rel}->{pin}", f"{rel}->Q"}
    if ttype in ("setup_rising", "hold_rising"):
        return {ttype.split("_")[0]}
    return {f"{rel}->{pin}"}


def resim_plan(c, lib_cell, corner: LibCorner, netlist: Path, arcs_per_cell: int = RESIM_ARCS) -> tuple:
    """The units to re-simulate for one cell and what to compare: ([Unit], [(unit label, pin, related,
    timing_type, {table: (file table, slew indices, load indices)})], problems). Delay units run the
    product of ``resim_indices`` on both axes (4 table corners, 4 edge points, 1 interior point);
    constraint units run the first point of their grid (the fastest slews)."""
    plan = KINDS[c.kind]
    arcs = [a for a in _file_arcs(lib_cell) if a[2] in RESIM_TYPES]
    units, compare, problems, chosen = [], [], [], {}
    by_label: dict = {}
    for ttype in RESIM_TYPES:
        for pin, rel, tt, tabs in arcs:
            if tt != ttype or len(chosen) >= arcs_per_cell and not (_unit_label(pin, rel, tt) & set(chosen)):
                continue
            first = tabs.get("cell_rise") or tabs.get("cell_fall") or tabs.get("rise_constraint") or \
                tabs.get("fall_constraint")
            if first is None or "index_2" not in first:
                problems.append(f"{rel}->{pin} {tt}: no two-dimensional table")
                continue
            delay = tt not in ("setup_rising", "hold_rising")
            n1, n2 = len(first["index_1"]), len(first["index_2"])
            ii = resim_indices(n1, -1) if delay else [0]
            jj = resim_indices(n2, +1) if delay else [0]
            key = ("delay" if delay else "constraint", tuple(first["index_1"]), tuple(first["index_2"]))
            if key not in by_label:
                if delay:
                    kw = {"slews": [first["index_1"][i] for i in ii], "loads": [first["index_2"][j] for j in jj]}
                else:   # the delay grid of the cell (the constraint load is a point of it), the constraint corner
                    d = next((a[3].get("cell_rise") or a[3].get("cell_fall") for a in arcs
                              if a[3].get("cell_rise") or a[3].get("cell_fall")), None)
                    kw = {"slews": d["index_1"] if d else None, "loads": d["index_2"] if d else None,
                          "cslews": [first["index_1"][0]]}
                    if first["index_1"][0] != first["index_2"][0]:
                        problems.append(f"{rel}->{pin} {tt}: index_1[0] != index_2[0]")
                        continue
                by_label[key] = {u.label: u for u in call_plan(plan, c, corner, netlist, **kw)[1]}
            u = next((by_label[key][l] for l in sorted(_unit_label(pin, rel, tt)) if l in by_label[key]), None)
            if u is None:
                problems.append(f"{rel}->{pin} {tt}: no such arc in the characterizer's plan")
                continue
            if u.label not in chosen:
                chosen[u.label] = u
                units.append(u)
            names = RESIM_DELAY_TABLES if delay else RESIM_CONSTRAINT_TABLES
            compare.append((u.label, pin, rel, tt, {k: (tabs[k], ii, jj) for k in names if k in tabs}))
            break                      # one arc of this type (more arcs of a chosen unit come along below)
    for pin, rel, tt, tabs in arcs:    # the other arcs a chosen unit measures anyway (CLK->Q_N with CLK->Q)
        lab = _unit_label(pin, rel, tt) & set(chosen)
        if lab and not any(x[1:4] == (pin, rel, tt) for x in compare) and tt not in ("setup_rising", "hold_rising"):
            first = tabs.get("cell_rise") or tabs.get("cell_fall")
            ii = resim_indices(len(first["index_1"]), -1)
            jj = resim_indices(len(first["index_2"]), +1)
            compare.append((sorted(lab)[0], pin, rel, tt, {k: (tabs[k], ii, jj) for k in RESIM_DELAY_TABLES
                                                           if k in tabs}))
    if c.kind in TIMED_KINDS and not compare:
        problems.append("no timing arc to re-simulate")
    return units, compare, problems


def check_lib(lib_file: Path, cells: list, workers: int, build: Path = BUILD, netlists: dict | None = None,
              arcs_per_cell: int = RESIM_ARCS, progress: Progress | None = None) -> list:
    """Re-simulate up to ``arcs_per_cell`` arcs of each cell in ``lib_file`` (a delay arc first; then a
    second timing type where the cell has one: domino data -> X, flop setup) at the points of
    ``resim_plan`` and compare every delay / transition / constraint table there with the file.
    Returns [(cell, arc, table, i, j, lib value, simulated, ok)] with the file's table indices; a row
    with table "error" / "missing ..." and i = j = -1 is a cell or table that could not be compared."""
    lib = liberty.read(lib_file)
    cn = lib.attrs.get("default_operating_conditions")
    if cn not in CORNERS:
        raise BadInput(f"{lib_file}: operating conditions {cn!r} are not a known corner")
    corner = CORNERS[cn]
    jobs, expect, rows = [], [], []
    for c in cells:
        g = liberty.cell(lib, c.name)
        if g is None or c.kind not in KINDS:
            continue
        net = Path((netlists or {}).get(c.name) or netlist_of(c))
        units, compare, problems = resim_plan(c, g, corner, net, arcs_per_cell)
        for msg in problems:
            rows.append((c.name, "-", f"error: {msg}", -1, -1, math.nan, math.nan, False))
        for n, u in enumerate(units):
            inner = u.run
            u2 = Unit(u.label, u.inputs, u.outputs, lambda s, inner=inner: _no_leak(inner, s), u.cost)
            jobs.append(((c.name, u.label), net, c.name, corner, u2, build / "check" / cn / c.key / f"a{n}"))
        expect += [(c.name, *x) for x in compare]
    jobs.sort(key=lambda j: -j[4].cost)
    if progress is not None:
        progress.total = len(jobs)
    got = run_units(jobs, workers, progress)
    for cell, label, pin, rel, tt, tabs in expect:
        arc = (f"{pin} {tt} (vs {rel})" if tt.endswith(("setup_rising", "hold_rising")) else
               f"{rel}->{pin}" + ("" if tt in ("combinational", "combinational_rise") else f" {tt}"))
        fr = got.get((cell, label), [])
        if not fr or isinstance(fr[0], Exception):
            rows.append((cell, arc, f"error: {fr[0] if fr else 'not simulated'}", -1, -1, math.nan, math.nan, False))
            continue
        t = next((x for x in fr[0]["timing"] if x["pin"] == pin and x["related"] == rel and x["type"] == tt), None)
        for name, (tab, ii, jj) in tabs.items():
            floor = max(CHECK_FLOOR, BISECT_TOL) if name.endswith("constraint") else CHECK_FLOOR
            for a, i in enumerate(ii):
                for b, j in enumerate(jj):
                    v = tab["values"][i][j]
                    try:
                        sim = t[name]["values"][a][b]
                    except (TypeError, KeyError, IndexError):
                        sim = math.nan
                    ok = abs(sim - v) <= max(CHECK_TOL * abs(v), floor)
                    rows.append((cell, arc, name, i, j, v, sim, ok))
        if t is not None:
            for name in t:
                if name in RESIM_DELAY_TABLES + RESIM_CONSTRAINT_TABLES and name not in tabs:
                    rows.append((cell, arc, f"missing {name}", -1, -1, math.nan, math.nan, False))
    return rows


def run_resim(args, cells: list, t0: float) -> Report:
    """``--resim``: every file is parsed first (a parse error is bad input, nothing written), then
    checked for coverage (rules ``characterize.resim.cell_missing`` / ``cell_extra``) and re-simulated
    (``characterize.resim.value_off``, ``characterize.resim.not_compared``)."""
    files = [Path(lf) for lf in args.resim]
    if not files:
        raise BadInput("--resim: no Liberty file given")
    libs = {}
    for lf in files:
        if not lf.exists():
            raise BadInput(f"{lf}: no such Liberty file")
        libs[lf] = liberty.read(lf)
    rep = Report("characterize", {"resim": [_rel(p) for p in files], "jobs": args.jobs,
                                  "arcs_per_cell": RESIM_ARCS}, started=t0)
    rows_md = []
    every = library.cells()
    for lf in files:
        missing, extra = lib_coverage(libs[lf], cells, every)
        for name in missing:
            rep.add(name, "characterize.resim.cell_missing", "error", f"{lf.name}: no cell group for this library cell")
        for name in extra:
            rep.add(name, "characterize.resim.cell_extra", "error", f"{lf.name}: cell group of no library cell")
        t1 = time.monotonic()
        rows = check_lib(lf, cells, args.jobs,
                         progress=Progress(f"characterize --resim {lf.name}", 0, quiet=getattr(args, "quiet", False)))
        dt = time.monotonic() - t1
        for cell, arc, name, i, j, v, sim, ok in rows:
            if ok:
                continue
            if i < 0:
                rep.add(cell, "characterize.resim.not_compared", "error", f"{lf.name} {arc}: {name}")
            else:
                rep.add(cell, "characterize.resim.value_off", "error",
                        f"{lf.name} {arc} {name}[{i}][{j}] = {v:.4g} ns, re-simulated {sim:.4g} ns (> {CHECK_TOL:.0%})")
        for cell in sorted({r[0] for r in rows}):
            rr = [r for r in rows if r[0] == cell]
            arcs = sorted({r[1] for r in rr if r[3] >= 0})
            worst = max((abs(r[6] - r[5]) / abs(r[5]) for r in rr if r[5] and r[3] >= 0), default=math.nan)
            rows_md.append((lf.name, cell, ", ".join(arcs), len(arcs), sum(r[3] >= 0 for r in rr),
                            sum(not r[7] for r in rr), f"{worst:.2%}"))
        rep.notes.append(f"{lf.name}: {len({r[0] for r in rows})} cells re-simulated in {dt:.1f} s wall "
                         f"with {args.jobs} jobs")
    rep.cells = len(cells)
    rep.tables.append(("Re-simulation against the Liberty tables (delay arcs: slew index 0, mid-1, last x load "
                       "index 0, mid+1, last; constraints: the fastest-slew corner)",
                       ["file", "cell", "arcs", "n arcs", "values", "off > 10 % / not compared", "worst |diff|"],
                       rows_md))
    return rep


def _no_leak(run, s):
    """Run a unit without its leakage part (when it has one)."""
    import inspect
    if "leak" in inspect.signature(run).parameters:
        return run(s, leak=False)
    return run(s)


# ----------------------------------------------------------------------------- CLI

def add_arguments(p: argparse.ArgumentParser):
    p.add_argument("--cells", nargs="*", help="cell keys or names (glob); default all")
    p.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.add_argument("--force", action="store_true", help="re-simulate cells whose cache is current")
    p.add_argument("--lib-dir", type=Path, default=LIB_DIR, help="where to write the Liberty files")
    p.add_argument("--diff", type=Path, default=None,
                   help="folder of committed Liberty files to compare with the written ones")
    p.add_argument("--stem", default=None, help="report file name (default characterize)")
    p.add_argument("--compare-with", type=Path, default=None,
                   help="folder of earlier Liberty files: the report gets the max / median differences of every "
                        "table class (delays, transitions, constraints, power, leakage) from them")
    p.add_argument("--bench", action="store_true",
                   help="throughput benchmark (make bench): BENCH_CELLS at every corner without cache; writes "
                        "reports/bench.md with ngspice seconds and cell-corners per hour per core, per kind")
    p.add_argument("--resim", type=Path, nargs="*", default=None,
                   help="Liberty file(s): every library cell present, up to two arcs per cell re-simulated at "
                        "table corners and an interior point and compared (10 %%)")


def run(args) -> Report:
    cells = library.cells(args.cells)
    if not cells:
        raise BadInput(f"no cells match {args.cells}")
    t0 = time.monotonic()
    if args.resim is not None:
        return run_resim(args, cells, t0)
    if getattr(args, "bench", False):
        return run_bench(args, t0)
    res = characterize(cells, args.corners, args.jobs, args.force,
                       progress=Progress("characterize", 0, quiet=getattr(args, "quiet", False)))
    dt = time.monotonic() - t0
    rep = Report("characterize", {"cells": [c.name for c in cells], "corners": args.corners,
                                  "jobs": args.jobs, "lib_dir": _rel(args.lib_dir)}, started=t0)
    for (cn, name), v in sorted(res.items()):
        if isinstance(v, Exception):
            rep.add(name, "characterize", "warning" if isinstance(v, NoCharacterizer) else "error", f"{cn}: {v}")
    paths = write_libs(res, args.corners, args.lib_dir)
    rows = []
    nsim = 0
    kinds = {c.name: c.kind for c in cells}
    per_kind = {}                    # kind -> [cell-corners, ngspice seconds, ngspice CPU seconds] (this run and cached)
    for (cn, name), v in sorted(res.items()):
        if not isinstance(v, dict):
            continue
        st = v.get("_stats", [])
        secs = sum(s["seconds"] for s in st)
        cpu = sum(s.get("cpu", 0.0) for s in st)
        if not v.get("_cached"):
            nsim += sum(s["trans"] for s in st)
        if st:
            pk = per_kind.setdefault(kinds.get(name, "?"), [0, 0.0, 0.0])
            pk[0] += 1
            pk[1] += secs
            pk[2] += cpu
        rows.append((name, cn, len(v.get("timing", [])), len(v.get("leakage", [])),
                     sum(not s.get("session") for s in st),
                     sum(s["trans"] for s in st), f"{secs:.1f}", f"{cpu:.1f}",
                     "cache" if v.get("_cached") else "simulated"))
    rep.tables.append(("Cells", ["cell", "corner", "arcs", "leakage states", "ngspice runs", "transients",
                                 "ngspice seconds", "ngspice CPU s", "this run"], rows))
    simulated = {k for k, v in res.items() if isinstance(v, dict) and v.get("_stats") and not v.get("_cached")}
    if simulated:
        ncells = len({n for _, n in simulated})
        rate = len(simulated) / len(args.corners) / (dt / 3600) if dt > 0 else 0
        rep.notes.append(f"This run: {ncells} cells ({len(simulated)} cell-corners) simulated in {dt:.1f} s wall "
                         f"with {args.jobs} jobs: {rate:.1f} cells/hour for {len(args.corners)} corner(s); "
                         f"{nsim} transients.")
    else:
        rep.notes.append(f"This run simulated nothing (every cell from build/char, {dt:.1f} s).")
    if per_kind:
        krows = []
        for k, (n, secs, cpu) in sorted(per_kind.items()):
            per, per_cpu = secs / n, cpu / n
            krows.append((k, n, f"{per:.0f}", f"{per_cpu:.0f}",
                          f"{3600 / (per * len(args.corners) / max(args.jobs, 1)):.1f}" if per > 0 else "-"))
        rep.tables.append((f"ngspice time per kind (from the per-unit times; cells/hour on {args.jobs} jobs, "
                           f"{len(args.corners)} corner(s), assuming full use of the jobs; CPU seconds are what a "
                           f"busy machine does not inflate)",
                           ["kind", "cell-corners", "ngspice s per cell-corner", "ngspice CPU s per cell-corner",
                            "cells/hour"], krows))
    for cn, p in paths.items():
        rep.notes.append(f"wrote {_rel(p)}")
        if args.diff:
            ref = Path(args.diff) / p.name
            if not ref.exists():
                rep.add(LIBNAME, "lib-diff", "error", f"{_rel(ref)} missing")
            elif ref.read_text() != p.read_text():
                rep.add(LIBNAME, "lib-diff", "error", f"{_rel(ref)} differs from the regenerated {_rel(p)}")
    if getattr(args, "compare_with", None):
        rep.tables.append(difference_table(args.compare_with, paths))
    every = {(cn, c.name) for cn in CORNERS for c in cells}          # the library as this run read it
    if not args.cells and set(args.corners) == set(CORNERS) and simulated >= every - {
            k for k, v in res.items() if isinstance(v, dict) and not v.get("_stats")}:
        from . import targets           # the whole library, every corner, nothing from the cache: a timed run
        targets.record_time("characterize_library", dt, os.cpu_count() or 1, Path(args.out) / "timings.json",
                            jobs=args.jobs, cell_corners=len(simulated),
                            load_average=round(os.getloadavg()[0], 1))
        rep.notes.append(f"recorded as characterize_library in {_rel(Path(args.out) / 'timings.json')} "
                         f"({dt / 60:.1f} min on {args.jobs} jobs; load average {os.getloadavg()[0]:.1f} at the end)")
    rep.cells = len(cells)
    return rep


# ----------------------------------------------------------------------------- accuracy against earlier files

def table_class(kind: str) -> str | None:
    if kind.startswith("cell_"):
        return "delay"
    if kind.endswith("_transition"):
        return "transition"
    if kind.endswith("_constraint"):
        return "constraint"
    if kind.endswith("_power"):
        return "internal energy"
    return None


def lib_values(path: Path) -> dict:
    """{(cell, pin, related, timing type or 'power', table, i, j): value} and {(cell, 'leakage', when): nW}."""
    lib = liberty.read(path)
    out = {}
    for g in lib.find("cell"):
        for lp in g.find("leakage_power"):
            out[(g.name, "leakage", lp.attrs.get("when"))] = float(lp.attrs["value"])
        for pin in g.find("pin"):
            groups = [(t, t.attrs.get("timing_type", "combinational"), t.attrs.get("related_pin"))
                      for t in pin.find("timing")]
            groups += [(t, "power", t.attrs.get("related_pin")) for t in pin.find("internal_power")]
            for tg, tt, rel in groups:
                for x in tg.groups:
                    if "values" not in x.attrs:
                        continue
                    vals = liberty.numbers(x.attrs["values"])
                    rows = vals if vals and isinstance(vals[0], list) else [vals]
                    for i, row in enumerate(rows):
                        for j, v in enumerate(row):
                            out[(g.name, pin.name, rel, tt, x.kind, i, j)] = v
    return out


def lib_differences(old: Path, new: Path) -> dict:
    """{table class: {"n", "max_abs" (ns, pJ or nW), "median_abs", "max_rel", "median_rel", "worst"}} over the
    values present in both files (relative differences of values whose size is above 1 ps / 1 fJ / 0.001 nW)."""
    a, b = lib_values(old), lib_values(new)
    by: dict = {}
    for k in sorted(set(a) & set(b), key=str):
        cls = "leakage" if k[1] == "leakage" else table_class(k[4])
        if cls is None:
            continue
        d = abs(b[k] - a[k])
        rel = d / abs(a[k]) if abs(a[k]) > 1e-3 else 0.0
        by.setdefault(cls, []).append((d, rel, k))
    out = {}
    for cls, v in sorted(by.items()):
        ds, rs = [x[0] for x in v], [x[1] for x in v]
        w = max(v, key=lambda x: x[0])
        out[cls] = {"n": len(v), "max_abs": max(ds), "median_abs": _median(ds), "max_rel": max(rs),
                    "median_rel": _median(rs), "worst": " ".join(str(x) for x in w[2] if x is not None),
                    "worst_old": a[w[2]], "worst_new": b[w[2]]}
    return out


def difference_table(folder: Path, paths: dict) -> tuple:
    rows = []
    for cn, p in paths.items():
        ref = Path(folder) / p.name
        if not ref.exists():
            rows.append((cn, "-", 0, "-", "-", "-", "-", f"{_rel(ref)} missing"))
            continue
        for cls, d in lib_differences(ref, p).items():
            rows.append((cn, cls, d["n"], f"{d['max_abs']:.4g}", f"{d['median_abs']:.3g}", f"{d['max_rel']:.2%}",
                         f"{d['median_rel']:.3%}", f"{d['worst']}: {d['worst_old']:.4g} -> {d['worst_new']:.4g}"))
    return (f"Differences from {_rel(folder)} (values in both files; ns, pJ, nW)",
            ["corner", "table class", "values", "max |diff|", "median |diff|", "max rel", "median rel", "largest"],
            rows)


# ----------------------------------------------------------------------------- benchmark (make bench)

BENCH_CELLS = ["inv_1", "buf_4", "dand4_1", "dffr_1", "dffsr_1", "tiehilo_1", "decap_4"]
BENCH_HISTORY = "bench_history.json"      # beside the report: every run's figures (the first is the "before")


def _git_commit() -> str:
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True, text=True,
                           timeout=30)
        return r.stdout.strip() or "?"
    except (OSError, subprocess.TimeoutExpired):
        return "?"


def per_kind_seconds(res: dict, kinds: dict) -> dict:
    """{kind: [cell-corners, ngspice wall seconds, ngspice CPU seconds]} over the simulated cell-corners."""
    out: dict = {}
    for (cn, name), v in res.items():
        if isinstance(v, dict) and v.get("_stats"):
            pk = out.setdefault(kinds.get(name, "?"), [0, 0.0, 0.0])
            pk[0] += 1
            pk[1] += sum(x["seconds"] for x in v["_stats"])
            pk[2] += sum(x.get("cpu", 0.0) for x in v["_stats"])
    return out


def library_estimate_s(per_kind: dict, corners: int, cores: int, which: int = 2) -> float:
    """Whole-library wall time (s) on ``cores`` idle cores from the per-kind ngspice seconds (``which``: 1 wall,
    2 CPU seconds per cell-corner), assuming full use of the cores (the benchmark's cells stand for their kind)."""
    total = 0.0
    for c in library.cells():
        v = per_kind.get(c.kind)
        if v and v[0] and len(v) > which:
            total += v[which] / v[0] * corners
    return total / max(cores, 1)


def run_bench(args, t0: float) -> Report:
    """``--bench``: BENCH_CELLS (or --cells) at --corners, no cache, --jobs at once; ngspice seconds per
    cell-corner per kind and the throughput per core, the ``make audit`` time of reports/timings.json, and
    every earlier run of the benchmark (``BENCH_HISTORY``)."""
    cells = library.cells(args.cells or BENCH_CELLS)
    cores = os.cpu_count() or 1
    res = characterize(cells, args.corners, args.jobs, force=True, build=BUILD / "bench",
                       progress=Progress("bench", 0, quiet=getattr(args, "quiet", False)))
    wall = time.monotonic() - t0
    rep = Report("characterize", {"bench": [c.name for c in cells], "corners": args.corners, "jobs": args.jobs,
                                  "cores": cores}, started=t0)
    for (cn, name), v in sorted(res.items()):
        if isinstance(v, Exception):
            rep.add(name, "characterize.bench", "error", f"{cn}: {v}")
    pk = per_kind_seconds(res, {c.name: c.kind for c in cells})
    run_rec = {"date": time.strftime("%Y-%m-%d %H:%M"), "commit": _git_commit(), "cores": cores, "jobs": args.jobs,
               "corners": list(args.corners), "cells": [c.name for c in cells], "wall_s": round(wall, 1),
               "per_kind": {k: [n, round(secs, 1), round(cpu, 1)] for k, (n, secs, cpu) in sorted(pk.items())}}
    hist_path = Path(args.out) / BENCH_HISTORY
    try:
        history = json.loads(hist_path.read_text()) if hist_path.exists() else []
    except ValueError:
        history = []
    history.append(run_rec)
    hist_path.parent.mkdir(parents=True, exist_ok=True)
    hist_path.write_text(json.dumps(history, indent=1) + "\n")
    kinds = sorted({k for h in history for k in h["per_kind"]})
    rows = []
    for h in history:
        pk = {k: v for k, v in h["per_kind"].items() if v[0]}

        def cell(k):
            if k not in pk:
                return "-"
            n, wall, *cpu = pk[k]
            txt = f"{wall / n:.0f} s wall"
            if cpu:
                txt += f", {cpu[0] / n:.0f} s CPU ({3600 * n / cpu[0]:.0f}/h per core)"
            return txt
        has_cpu = all(len(v) > 2 for v in pk.values())
        est = library_estimate_s(pk, 3, 8, 2 if has_cpu else 1)
        rows.append((h.get("label", h["date"]), h["commit"], f"{h['jobs']} / {h['cores']}",
                     ", ".join(h["corners"]), *[cell(k) for k in kinds],
                     f"{est / 60:.1f} min ({'CPU' if has_cpu else 'wall'} s)"))
    rep.tables.append(("Characterization throughput per kind (ngspice seconds per cell-corner, wall and CPU; "
                       "cell-corners per hour per core from the CPU seconds; each run on its jobs / the machine's cores)",
                       ["run", "commit", "jobs / cores", "corners", *kinds,
                        "library at 3 corners on 8 idle cores (estimate)"], rows))
    tim = Path(args.out) / "timings.json"
    try:
        t = json.loads(tim.read_text())
        rep.tables.append(("Whole-flow times (reports/timings.json)", ["what", "seconds", "cores", "date"],
                           [(k, v.get("seconds"), v.get("cores"), v.get("date")) for k, v in sorted(t.items())]))
    except (OSError, ValueError):
        rep.notes.append(f"{_rel(tim)}: not readable (no `make audit` time yet)")
    rep.notes.append(f"This run: {len(cells)} cells x {len(args.corners)} corners in {wall:.0f} s wall on "
                     f"{args.jobs} jobs; the machine has {cores} cores (load average "
                     f"{os.getloadavg()[0]:.1f} at the end). ngspice seconds are wall seconds of each session: "
                     f"a busy machine inflates them.")
    rep.notes.append("The library estimate sums each library cell's kind figure (CPU seconds where the run has them, "
                     "else wall seconds) over 3 corners and divides by 8 cores (full use of 8 idle cores); the flop "
                     "figure is the mean of dffr_1 and dffsr_1. CPU seconds are counted from /proc per ngspice "
                     "session: unlike wall seconds they do not grow when other work shares the machine (they grow a "
                     "little with cache and hyper-thread contention).")
    rep.cells = len(cells)
    return rep


def _rel(p) -> str:
    try:
        return str(Path(p).resolve().relative_to(REPO))
    except ValueError:
        return str(p)


from . import domino_char  # noqa: E402,F401  (registers kind "domino": pollen_audit/flow/domino_char.py)
