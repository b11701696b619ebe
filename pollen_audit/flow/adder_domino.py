"""The paper's three domino adders (issue 16): one generator, one netlist shape, three styles.

``netlist(style)`` writes the gate-level Verilog of an 8-bit clock-delayed domino adder with carry-out from
our library's cells, for ``style`` in ``STYLES``:

- ``lvt``: every domino gate and delay element low-Vt (the paper's low-Vt adder);
- ``dvt``: standard dual-Vt domino gates (no sleep switch), dual-Vt delay elements;
- ``sleep``: sleep-switch dual-Vt gates in the P, G and S blocks, standard dual-Vt in the C block (the paper
  puts no switch there), dual-Vt delay elements, and the SLEEP net.

The three share every instance name, every net and every static cell; only the domino and delay cells' and the
P / C inverters' (``Style.inv``: inv_1_lvt, inv_1_dvt) names change (and the sleep adder has its SLEEP flop, its AND and its buffer, and SLEEP pins; the low-Vt adder
a third delay element, ``LVT_DELAY_STAGES``): the shapes are the same by construction, as in the paper. The
design (logic, Sklansky carry network, clock phases, sleep order) is written down in ``block/adder/README.md``;
in brief:

- ports ``clk, idle, a[7:0], b[7:0] -> s[7:0], cout``: the reference's (``block/adder/adder8.v``) plus
  ``idle``, the request to stop (held 0 by the function test, ``ADDER_TIE0``); two rising edges of latency;
- launch flops on ``clk``; the domino clock ``clk_pg = NAND2(clk, run)`` evaluates while ``clk`` is low;
  ``run`` falls (the clock gated high) one ``clk`` fall after ``idle`` is seen; ``clk_s`` is ``clk_pg``
  through the style's delay elements (``Style.delay_stages``) and clocks the sum gates; capture flops on the next ``clk`` rise;
- the sleep adder's SLEEP rises at the ``clk`` fall after ``run`` fell (one period after the clock was gated,
  so the gated edge has reached the last stage) and falls at the ``clk`` fall where ``run`` rises again,
  half a period before the domino clock's next precharge edge.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

PREFIX = "pollen_sc__"
BITS = 8
DELAY_STAGES = 2          # delay elements between clk_pg and clk_s (README: two cover the carry network at tt)
# ... but three in the low-Vt adder: its two low-Vt elements (0.34 ns each at tt against 0.55 for dly_1) fall short
# of its carry network: OpenSTA's check that the S gates' inverted inputs fall before CLK_S rises, a zero-cycle
# check that no clock period changes, fails by 0.04 ns at tt and 0.06 ns at ff before routing (block/adder/README.md)
LVT_DELAY_STAGES = 3
TOP = "adder8"


@dataclass(frozen=True)
class Style:
    """The cells of one adder style (names without the library prefix)."""
    name: str
    g: str          # G_i = A_i & B_i            (PG block, AND2)
    p: str          # P_i = A_i ^ B_i            (PG block, AO22 of true and inverted inputs)
    cg: str         # group generate             (C block, AO21)
    cp: str         # group propagate            (C block, AND2)
    s: str          # S_i = P_i ^ C_i            (S block, AO22)
    dly: str        # clock delay element
    inv: str        # the static inverters on the P and C domino outputs (u_pn<i>, u_cn<i>) that feed the S gates
    sleep: bool     # SLEEP pins on the P, G and S gates
    delay_stages: int = DELAY_STAGES    # delay elements between clk_pg and clk_s

    @property
    def module(self) -> str:
        return f"{TOP}_{self.name}"


STYLES = {
    "lvt": Style("lvt", "dand2_1_lvt", "dao22_1_lvt", "dao21_1_lvt", "dand2_1_lvt", "dao22_1_lvt", "dly_1_lvt",
                 "inv_1_lvt", False, LVT_DELAY_STAGES),
    "dvt": Style("dvt", "dand2_1_dvt", "dao22_1_dvt", "dao21_1_dvt", "dand2_1_dvt", "dao22_1_dvt", "dly_1",
                 "inv_1_dvt", False),
    "sleep": Style("sleep", "dand2_1", "dao22_1", "dao21_1_dvt", "dand2_1_dvt", "dao22_1", "dly_1", "inv_1_dvt", True),
}
# The P / C inverters take a domino output: its rising edge (evaluation) switches their nfet on, its falling edge
# (precharge) their pfet. inv_1_dvt has a low-Vt nfet and a high-Vt pfet (the paper's rule: high-Vt on the
# non-critical transition), so in sleep (every domino output high) its off device is a high-Vt pfet; with inv_1
# (regular-Vt) these 14 inverters set the sleep adder's standby leakage (reports/adder_sim.md). inv_1_lvt is the
# all-low-Vt inverter of the low-Vt adder.

# Static cells, the same in every style (but the P / C inverters, Style.inv).
FLOP = "dffr_1"           # launch, capture and control flops (RESET_B tied high)
INV = "inv_1"
NAND2 = "nand2_1"
CLKBUF = "buf_4"          # clock and SLEEP fan-out


def sklansky(bits: int = BITS) -> list[tuple[str, str, str, str]]:
    """The Sklansky prefix network as (kind, out, hi, lo) in level order: kind "g" is a group generate
    AO21 ``G[out] = G[hi] | P[hi] & G[lo]``, "p" a group propagate AND2 ``P[out] = P[hi] & P[lo]``; groups
    are named "i_j" (bits i down to j), single bits "i". Groups that reach bit 0 need no propagate."""
    nodes, span = [], 1
    grp = {i: (i, i) for i in range(bits)}          # bit -> the group (top, bottom) it belongs to so far
    while span < bits:
        new = dict(grp)
        for i in range(bits):
            if (i // span) % 2 == 1:                # upper half of a 2*span block: combine with the lower half
                lo_top = (i // span) * span - 1
                hi, lo = grp[i], grp[lo_top]
                out = (hi[0], lo[1])
                name = lambda g: f"{g[0]}" if g[0] == g[1] else f"{g[0]}_{g[1]}"
                nodes.append(("g", name(out), name(hi), name(lo)))
                if out[1] != 0:
                    nodes.append(("p", name(out), name(hi), name(lo)))
                new[i] = out
        grp, span = new, span * 2
    return nodes


def netlist(style: str) -> str:
    """The gate-level Verilog of the adder in ``style`` (a key of ``STYLES``)."""
    st = STYLES[style]
    lines: list[str] = []
    wires: list[str] = []

    def cell(kind: str, inst: str, **pins: str) -> None:
        conn = ", ".join(f".{p}({n})" for p, n in pins.items())
        lines.append(f"  {PREFIX}{kind} {inst} ({conn});")

    def domino(kind: str, inst: str, clock: str, switched: bool, **pins: str) -> None:
        if switched and st.sleep:
            pins["SLEEP"] = "sleep"
        cell(kind, inst, **pins, CLK=clock)

    n = BITS
    wires += [f"wire [{n - 1}:0] ra, rb, ra_n, rb_n;", "wire clk_n, q_idle, run, clk_pg_raw, clk_pg, clk_c;",
              "wire " + ", ".join(f"clk_d{k}" for k in range(1, st.delay_stages + 1)) + ", clk_s;"]
    lines.append("  // ---------------------------------------------------------------- clock gate and control")
    cell(INV, "u_clkn", A="clk", Y="clk_n")
    cell(FLOP, "u_idle", CLK="clk_n", D="idle", RESET_B="1'b1", Q="q_idle")
    cell(INV, "u_run", A="q_idle", Y="run")
    cell(NAND2, "u_clkgate", A="clk", B="run", Y="clk_pg_raw")
    cell(CLKBUF, "u_clkpg", A="clk_pg_raw", X="clk_pg")      # the PG block's clock pins
    cell(CLKBUF, "u_clkc", A="clk_pg_raw", X="clk_c")        # the C block's clock pins and the delay chain
    prev = "clk_c"
    for k in range(1, st.delay_stages + 1):
        cell(st.dly, f"u_dly{k}", A=prev, X=f"clk_d{k}")
        prev = f"clk_d{k}"
    cell(CLKBUF, "u_clks", A=prev, X="clk_s")                # the S block's clock pins
    if st.sleep:
        wires.append("wire sleep_d_n, sleep_d, sleep_q, sleep;")
        cell(NAND2, "u_sleepand", A="q_idle", B="idle", Y="sleep_d_n")
        cell(INV, "u_sleepinv", A="sleep_d_n", Y="sleep_d")
        cell(FLOP, "u_sleep", CLK="clk_n", D="sleep_d", RESET_B="1'b1", Q="sleep_q")
        cell(CLKBUF, "u_sleepbuf", A="sleep_q", X="sleep")

    lines.append("  // ---------------------------------------------------------------- launch flops, PG block")
    wires.append(f"wire [{n - 1}:0] p, g, p_n, c_n;")
    for i in range(n):
        cell(FLOP, f"u_ra{i}", CLK="clk", D=f"a[{i}]", RESET_B="1'b1", Q=f"ra[{i}]")
        cell(FLOP, f"u_rb{i}", CLK="clk", D=f"b[{i}]", RESET_B="1'b1", Q=f"rb[{i}]")
        cell(INV, f"u_ran{i}", A=f"ra[{i}]", Y=f"ra_n[{i}]")
        cell(INV, f"u_rbn{i}", A=f"rb[{i}]", Y=f"rb_n[{i}]")
        domino(st.g, f"u_g{i}", "clk_pg", True, A=f"ra[{i}]", B=f"rb[{i}]", X=f"g[{i}]")
        domino(st.p, f"u_p{i}", "clk_pg", True, A1=f"ra[{i}]", A2=f"rb_n[{i}]", B1=f"ra_n[{i}]", B2=f"rb[{i}]",
               X=f"p[{i}]")

    lines.append("  // ---------------------------------------------------------------- C block (Sklansky), no sleep switch")

    def gname(grp: str) -> str:
        return f"g[{grp}]" if "_" not in grp else f"gg_{grp}"

    def pname(grp: str) -> str:
        return f"p[{grp}]" if "_" not in grp else f"pp_{grp}"
    groups = sklansky(n)
    for kind, out, hi, lo in groups:
        if kind == "g":
            wires.append(f"wire gg_{out};")
            domino(st.cg, f"u_cg{out}", "clk_c", False, A1=pname(hi), A2=gname(lo), B1=gname(hi), X=f"gg_{out}")
        else:
            wires.append(f"wire pp_{out};")
            domino(st.cp, f"u_cp{out}", "clk_c", False, A=pname(hi), B=pname(lo), X=f"pp_{out}")
    carry = {0: "g[0]"}                                   # carry[i] = C_{i+1} = G_{i:0}
    for i in range(1, n):
        carry[i] = f"gg_{i}_0"

    lines.append("  // ---------------------------------------------------------------- S block, capture flops")
    wires.append(f"wire [{n - 1}:0] sum;")
    lines.append("  assign sum[0] = p[0];")
    for i in range(1, n):
        cell(st.inv, f"u_pn{i}", A=f"p[{i}]", Y=f"p_n[{i}]")
        cell(st.inv, f"u_cn{i}", A=carry[i - 1], Y=f"c_n[{i}]")
        domino(st.s, f"u_s{i}", "clk_s", True, A1=f"p[{i}]", A2=f"c_n[{i}]", B1=f"p_n[{i}]", B2=carry[i - 1],
               X=f"sum[{i}]")
    for i in range(n):
        cell(FLOP, f"u_rs{i}", CLK="clk", D=f"sum[{i}]", RESET_B="1'b1", Q=f"s[{i}]")
    cell(FLOP, "u_rcout", CLK="clk", D=carry[n - 1], RESET_B="1'b1", Q="cout")

    head = [f"// {st.module}: the paper's 8-bit clock-delayed domino adder, {style} style (issue 16).",
            "// Generated by pollen_audit/flow/adder_domino.py; the design is block/adder/README.md.",
            f"module {st.module} (",
            "  input  wire       clk,",
            "  input  wire       idle,",
            f"  input  wire [{n - 1}:0] a,",
            f"  input  wire [{n - 1}:0] b,",
            f"  output wire [{n - 1}:0] s,",
            "  output wire       cout",
            ");"]
    return "\n".join(head + ["  " + w for w in wires] + lines + ["endmodule", ""])


def write(style: str, out_dir: Path) -> Path:
    """``netlist(style)`` into ``out_dir``/<module>.v; returns the path."""
    out_dir.mkdir(parents=True, exist_ok=True)
    p = out_dir / f"{STYLES[style].module}.v"
    p.write_text(netlist(style))
    return p


def cell_counts(style: str) -> dict[str, int]:
    """Instances per cell (without the prefix) of the adder in ``style``."""
    out: dict[str, int] = {}
    for line in netlist(style).splitlines():
        w = line.split()
        if w and w[0].startswith(PREFIX):
            k = w[0][len(PREFIX):]
            out[k] = out.get(k, 0) + 1
    return out
