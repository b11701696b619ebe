# The paper's 8-bit adder (issue 16)

Kursun and Friedman's Section IV (`../shared/refs/000_61627d3dc429618c.txt`) evaluates "eight input
clock-delayed domino carry lookahead adders" in three styles (low-Vt, standard dual-Vt, sleep-switch
dual-Vt) in 0.18 um. Their Fig. 4 (the block diagram), Table I (the input vectors) and the supply and
threshold values are missing from the text; the captions and the prose remain. This note writes down what the
text fixes, what it leaves open and what we chose, for the three domino adders and for the kit's static adder
that they are compared with.

| file | what |
|---|---|
| `adder8.v` | the reference: Verilog `+` between launch and capture flops, ports `clk, a[7:0], b[7:0] -> s[7:0], cout`; the kit's static adder is this file synthesized |
| `adder_tb.v` | the function test bench: any netlist of `adder8` against the reference for a list of input pairs (all 2^16 in the exhaustive test), optional VCD |
| `kit.mk`, `kit.sdc` | the kit's static adder through ORFS on sky130hs and sky130hd (`make adder-kit`, `reports/adder_kit.md`) |
| `domino.mk`, `domino.sdc`, `../domino_keep.tcl` | the three domino adders (`pollen_audit/flow/adder_domino.py`) through ORFS on our platform, their constraints, and the flow hook that keeps the resizer off the domino gates (`make adder`, `pollen-audit adder`, `reports/adder.md`) |

## What the paper fixes

- Blocks: a first-stage propagate/generate block (PG), a lookahead-carry block (C) and a sum block (S).
- Sleep switches in every P, G and S gate, none in the C gates: in sleep the P and G dynamic nodes are
  discharged by their switches, their outputs rise, and the C gates evaluate and discharge "in a domino
  fashion". The S gates take inverted P and C signals, so they would not all discharge that way: they get
  switches too.
- The sum is a domino XOR fed with true and inverted signals (the issue: a domino AO22 of true and inverted
  inputs).
- Clock-delayed domino with delay elements; the dual-Vt adders have dual-Vt delay elements (their lower
  leakage and power are named as part of the dual-Vt adders' advantage).
- 1 GHz clock, 50 % duty cycle, 10 fF on each sum output; common transistors of the sleep-switch and the
  standard dual-Vt adders sized alike.
- Idle: the clock is gated high (every precharge pMOS off). Sleep entry: SLEEP rises after the rising clock
  edge has reached the gates of the last (most delayed) stage; the adder is in its low-leakage state 829-850
  ps after the clock is gated. Wake-up: SLEEP falls before the clock restarts; waking takes one precharge.

## Our choices

### Logic

For bit i (0..7), with no carry-in (the reference has none):

- PG block: `G_i = A_i & B_i` (domino AND2) and `P_i = A_i ^ B_i` as a domino AO22 of the true and inverted
  inputs, `(A_i & ~B_i) | (~A_i & B_i)`. P is the half-sum, so the same P serves the carries and the sums.
  `~A_i`, `~B_i` come from static inverters on the launch flops' Q: they settle during the precharge half,
  before evaluation starts, so a domino gate may take them.
- C block: a **Sklansky prefix** network of domino AO21 (`G = G_hi | P_hi & G_lo`) and AND2
  (`P = P_hi & P_lo`) cells, three levels, the carries `C_{i+1} = G_{i:0}`:

  | level | AO21 (group generate) | AND2 (group propagate) |
  |---|---|---|
  | 1 | G1:0, G3:2, G5:4, G7:6 | P3:2, P5:4, P7:6 |
  | 2 | G2:0, G3:0, G6:4, G7:4 | P6:4, P7:4 |
  | 3 | G4:0, G5:0, G6:0, G7:0 | - |

  12 AO21 and 5 AND2. Why Sklansky: three levels for 8 bits (a ripple of AO21 would take seven; Kogge-Stone
  also three, but with 27 cells against 17 and more wiring), and every cell is a 2-input AO21/AND2 that the library has or
  gets in all three styles. Its cost is fan-out: G3:0 drives the four level-3 cells, the S4 gate and an
  inverter (6 loads on a `_1` domino cell); the routed STA says whether it needs a `_2`.
- S block: `S_i = P_i ^ C_i` for i = 1..7 as a domino AO22, `(P_i & ~C_i) | (~P_i & C_i)`, with `~P_i`,
  `~C_i` from static inverters on the domino outputs. `S_0 = P_0` (no carry-in) and `cout = C_8 = G7:0` go
  to their capture flops directly.
- Totals per adder: 40 domino gates (8 G, 8 P, 17 C, 7 S), 30 static inverters (16 on the inputs, 14 on
  P1..7 and C1..7), 25 flops (16 launch, 9 capture), the delay chain, the clock gate and the sleep controller.

### Clock phases (domino clock high = evaluate, as our cells and the paper)

- `clk` (port, free running) clocks the flops: launch on its rise; the domino clock is its inverse, so the
  launch flops' Q and the input inverters change in the precharge half.
- `CLK_PG = NAND2(clk, run)`: `~clk` while running, held high ("gated high") when `run = 0`. It clocks the
  PG and the C blocks: the C gates' inputs only rise during evaluation (true P and G), so they evaluate as
  a plain footed domino cascade on the same clock.
- `CLK_S = CLK_PG` through a chain of delay elements (as many as STA needs, each a clock buffer of the adder's
  own style): the S gates start evaluating only after the latest carry and its inverter have settled,
  because their inverted inputs fall during the evaluation (that is what clock delay is for here).
- Capture: the sums and `cout` are sampled at the next `clk` rise (the PG block's precharge). Evaluation
  window: `T/2 >= t(CLK_PG->P/G) + 3 t(AO21) + t(inv) [= delay chain, with margin] + t(S) + t(setup)` (this
  estimate leaves out the clock gate and its buffers before `CLK_S`; the routed numbers: "Routed" below). From
  the committed tt Liberty at the typical point (`views/verilog/pollen_sc.v`'s specify values: dao22_1
  CLK->X 0.19-0.22 ns, dao21_1_dvt A->X 0.18, inv_1 0.06, dffr_1 setup 0.19) that is about 1.2 ns before wires and
  fan-out: a clock near 2.5 ns (400 MHz) at tt, not the paper's 1 GHz in 0.18 um. The routed STA decides.
- Hazard, timed by STA: when `CLK_PG` falls at the capture edge, P and C precharge, `~P`/`~C` rise while
  `CLK_S` is still high, and an S gate may evaluate falsely until `CLK_S` falls. The capture flops must have
  sampled before: a hold check that OpenSTA makes by itself (`CLK_PG` fall -> P fall -> inverter rise -> S
  `A->X` rise -> capture D). If it fails, the option is an asymmetric delay element (rise delayed, fall
  fast); its energy is part of the measured energy either way, as in the paper's adder.
- The sleep-switch adder uses the dual-Vt delay element: with the clock gated high, each inverter's off
  device is the one on the precharge (falling) edge, which is high-Vt, so the delay element needs no sleep
  switch.
- The delay elements (`cells/dly_1`, `cells/dly_1_lvt`, issue 16; sizing in their `netlist.py`): four inverters,
  the same sizes in both styles, the delay in two long (0.45 um) evaluate-edge devices, the precharge-edge
  devices short, so both are asymmetric already (rise delayed, fall faster, which shortens the hazard window
  above). Target: the dual-Vt element delays the rising (evaluate) edge by about 0.5 ns at tt, so a chain of
  two covers the 0.8 ns of `t(CLK_PG->P/G) + 3 t(AO21) + t(inv)` with room for wires and fan-out. Extracted
  (R+C), tt, 0.05 ns input slew / 5 fF, rise / fall: `dly_1` 0.55 / 0.39 ns, `dly_1_lvt` 0.34 / 0.19 ns (its
  pfets are low-Vt, `dly_1`'s evaluate-edge pfets are `pfet_01v8`: Magic's lvtn.9 keeps LVTN 0.74 um from
  HVTP). Two elements are then 1.1 ns in the dual-Vt adders and 0.68 ns in the low-Vt one, whose gates are
  faster too; the same chain length keeps the three netlists alike, STA says whether the low-Vt adder
  needs a third. It does ("Routed" below): the low-Vt adder has three.

### Cells

| role | low-Vt adder | dual-Vt adder | sleep-switch adder | in `cells/` |
|---|---|---|---|---|
| G (AND2) | `dand2_1_lvt` | `dand2_1_dvt` | `dand2_1` | yes |
| P (AO22, XOR) | `dao22_1_lvt` | `dao22_1_dvt` | `dao22_1` | yes |
| C group generate (AO21) | `dao21_1_lvt` | `dao21_1_dvt` | `dao21_1_dvt` (no switch) | yes |
| C group propagate (AND2) | `dand2_1_lvt` | `dand2_1_dvt` | `dand2_1_dvt` (no switch) | yes |
| S (AO22, XOR) | `dao22_1_lvt` | `dao22_1_dvt` | `dao22_1` | yes |
| delay element | `dly_1_lvt` (kit analogue `clkdlybuf4s50_1`) | `dly_1` (`dlygate4sd3_1`) | `dly_1` | yes, both |
| clock gate `CLK_PG` | static `nand2_1` (or an integrated clock gate) | same | same | yes |
| inverters on P and C (`u_pn<i>`, `u_cn<i>`, before the S gates) | `inv_1_lvt` (all low-Vt, pfets L 0.35) | `inv_1_dvt` (nfet low-Vt, pfet high-Vt) | `inv_1_dvt` | yes |
| other inverters (launch-flop outputs, control), SLEEP buffer | `inv_1`, `buf_4` | same | same | yes |
| flops, sleep controller | `dffr_1` (RESET_B tied high), `dffs_1` | same | same | yes |

Every cell of the table is in `cells/`: `dand2_1_lvt`, `dand2_1_dvt`, `dao22_1_lvt`, `dao22_1_dvt` (issue 16) are
their sleep-switch cell without the switch (`_dvt`) or with every device low-Vt (`_lvt`, pfets L 0.35), drawn
from `cells/_hdl.py`'s domino generator with the sleep cell's DOMINO_SIZING entry: common devices keep the sizes
of the sleep-switch cells (6 sites for the AND2s, 8 for the AO22s, against 7 and 10 with the switch); their
Liberty and datasheets come with the lead's next views run. The three adders use one netlist written by one
generator (only the cell names change), so their shapes are the same by construction. The inverters on the P
and C domino outputs follow the domino rule (issue 16, after `reports/adder_sim.md` found that with `inv_1` these
14 inverters set the sleep adder's standby leakage: in sleep every domino output is high and each inverter's
regular-Vt pfet is off with the full supply across it): the evaluate edge (input rises) is on the nfet, low-Vt,
the precharge edge on the pfet, high-Vt in `inv_1_dvt`; `inv_1_lvt` is the low-Vt adder's. Both keep `inv_1`'s
widths (`cells/inv_1_dvt/netlist.py`, `cells/inv_1_lvt/netlist.py`: figures).

### SLEEP against each stage's clock

Our domino models make X = x for SLEEP = 1 with CLK = 0 (the precharge pMOS would fight the sleep switch),
so every SLEEP pin must rise after its own cell's CLK has risen and fall before that CLK falls. The sleep
controller (on the free-running `clk`) orders it as the paper does: `run` falls (the clock gate holds
`CLK_PG`, and so `CLK_S`, high from that evaluation on); one cycle later SLEEP rises; on wake-up SLEEP falls
at the `clk` fall where `run` rises, half a period before the first precharge (the next `clk` rise). `run`'s
flop is clocked by `~clk` so that `run` changes while `clk` is low and the NAND2 output is high anyway (no
glitch).

### The SDC (`domino.sdc`, tested in OpenSTA 3.1)

The period is `ADDER_CLK_PERIOD` from the environment (`pollen-audit adder --period`), else the file's default.

- Clocks: `clk` on the port; `clk_pg` a generated clock on `u_clkgate/Y` (`-source [get_ports clk] -combinational
  -invert`), `clk_s` one on `u_clks/X` (`-source [get_pins u_clkgate/Y] -combinational`), all propagated, so each
  CLK pin has its own latency (the `CLK_S` pins the delay chain's). `-combinational` matters: without it OpenSTA
  traced `clk_pg`'s source latency through the `run` flop (`u_idle` CLK->Q, `u_run`, the NAND's B pin).
- The clock stops at the domino outputs (`set_sense -type clock -stop_propagation`, as `block/constraint.sdc`): a
  domino output is data launched by its gate's clock. 20 % of the period as input and output delay, and the
  paper's 10 fF on each output port (`set_load 0.010`), as `kit.sdc`.
- SLEEP of every sleep gate against its own gate's CLK: `set_data_check -rise_from CLK -rise_to SLEEP -hold` (rises
  after CLK rose) and `-fall_from CLK -fall_to SLEEP -setup` (falls before CLK falls), 0.05 ns margin.
- The XOR gates' inverted inputs (A2, B1 of the P and S AO22 gates) against their CLK: `set_data_check -rise_from
  CLK -fall_to A2|B1 -setup` (fall before CLK rises), 0.05 ns margin.

What OpenSTA cannot take as the sketch had it, and the form used: `foreach_in_collection` and
`sizeof_collection` do not exist (a collection is a Tcl list: `foreach`, `llength`), `-hierarchical` is not
needed (the netlist is flat), and `set_data_check -to` takes one pin (a loop over A2 and B1).

Which edges a data check pairs (OpenSTA's `CycleAccting`, checked on the reports): data checks are **zero-cycle**.
The setup check is against the reference edge at or before the launch edge, the hold check against the one a
period before that. So:

- XOR inputs of the S gates: `~P`, `~C` come from gates that `clk_pg` launches at the same `clk` fall as the S
  gate's own `CLK_S` rise: the zero-cycle default is the check wanted. Paths from the flops (launched on a `clk`
  rise, e.g. into the P gates) are checked against the `CLK` rise of the `clk` fall after them:
  `set_multicycle_path 1 -setup -from [get_clocks clk]` on those pins.
- SLEEP fall (wake-up): SLEEP falls at a `clk` fall, the gate's CLK falls (precharge) at the next `clk` rise:
  `set_multicycle_path 1 -setup -fall_to` the SLEEP pins (the default would compare with the CLK fall before).
- SLEEP rise (sleep entry): the default hold pairing is already the CLK rise a period before SLEEP's. The SDC
  makes it the same `clk` fall's CLK rise for every gate (`set_multicycle_path -1 -hold -rise_to` the SLEEP
  pins: SLEEP may never rise before the CLK rise of its own cycle), except the S gates (`set_multicycle_path 0
  -hold -rise_to u_s*/SLEEP`, back to the period before): under a running clock their `CLK_S` rises a delay
  chain after the `clk` fall, later than SLEEP (u_sleep's clock-to-Q and the SLEEP buffer), so the same-cycle
  check fails (by about 0.8 ns at tt; `tests/test_adder_route.py` checks that it does). It is not a real
  hazard: SLEEP moves only while the clock is gated. It rises at the `clk` fall one period after `run` fell,
  i.e. one period after the last `CLK_S` rise, which is what the S gates' check states; that order is the
  generator's logic (u_sleep's D is `q_idle & idle`), which STA cannot see, and the gate-level sleep/wake
  simulation of the routed netlist proves it (`pollen-audit adder`, and a SLEEP raised one cycle early, straight
  from `q_idle`, puts x on the outputs: caught).
- OpenSTA warns `'u_s1/SLEEP' is not a valid endpoint` for these multicycles (the pins carry no Liberty timing
  check), and applies them all the same: the reports show the edges move.

### Routed (`pollen-audit adder`, `make adder`; results in `reports/adder.md`)

At 5.2 ns (192 MHz) the three adders close at tt, ss and ff (setup, hold, the SDC's data checks, no slew or
capacitance violation), with Magic full DRC 0, the kit's KLayout deck 0 (all groups and density), netgen LVS
match, and every one of the 2^16 pairs right on each routed netlist; the sleep adder's sleep/wake sequence is
right too. Each style's fastest period, each routed (0.1 ns steps, the step below fails at ss): low-Vt 4.8 ns,
dual-Vt 4.6 ns, sleep 5.2 ns (its limit: the sleep-entry path below). `make adder` took 569 s on 2 cores (three
full runs, eight sweep runs of about 50 s each); a full run is about 45-55 s of flow and 20 s of checks.

`block/adder/domino.mk` runs each style through ORFS on our platform with the shared settings of
`block/structural.mk` (as pollen_block), then the same sign-off as pollen_block (`block.route_and_sign_off`),
the routed netlist's function test on all 2^16 pairs in random order, and the sleep adder's sleep/wake sequence.
What routing taught:

- The resizer's pin swap took a domino gate's CLK for a data input (the Liberty function `(A & B) & CLK` is
  symmetric in them): the first routed sleep adder had `u_g0` with CLK on `ra[0]` and A on `clk_pg`. DRC, LVS
  (against the flow's own netlist) and STA passed it, and so did the function test with the pairs in counting
  order (bit 0 of `a` toggles every cycle and precharges the gate); in random order 5,449 of 65,536 sums were
  wrong. So: `SKIP_PIN_SWAP`, `SKIP_GATE_CLONING`, `SKIP_VT_SWAP`, `SKIP_CRIT_VT_SWAP`, `SKIP_BUFFER_REMOVAL`;
  floorplan.tcl's own move sequence loses `swap`, `vt_swap` and `unbuffer` (`domino_keep.tcl`); every domino and
  delay cell of the other styles is dont_use, so no sizing move can turn a `_dvt` gate into its `_lvt` twin; the
  function test takes the pairs in random order; and `pollen-audit adder` checks that every domino gate and delay
  element keeps its cell and its CLK and SLEEP nets (`adder.shape`). (`set_dont_touch` on the gates was tried
  first: it stops `global_connect` from connecting their power pins, LVS then fails, and the resizer's buffer
  moves on a clock net stop the flow with ODB-0370.)
- The low-Vt adder needs a third delay element: with two, the S gates' XOR check fails by 0.04 ns (tt) and 0.06
  ns (ff) before routing, a zero-cycle check that no clock period changes. `adder_domino.LVT_DELAY_STAGES = 3`;
  the dual-Vt and sleep adders keep two (with a third they would be slower by about two element delays at ss).
  This is the one difference of shape between the three netlists besides the sleep adder's SLEEP control.
- The sleep adder's limit at ss is not its evaluation but its sleep entry: the path from `u_sleep` through a P
  gate's SLEEP->X arc, the C gates (which evaluate in domino fashion behind the slept P and G gates, as the
  paper says) and an S gate into a capture flop, within the half period after the `clk` fall that raised SLEEP.
  The sums captured while the adder sleeps are not used (the sleep/wake test leaves them unchecked), so a
  `set_false_path -from [get_pins u_sleep/CLK]` to the capture flops' D would be justified; it is not in
  `domino.sdc` (no check is taken out to reach a figure). With it, OpenSTA on the 5.2 ns routing gives the ss
  setup slack 0.276 ns (0.046 without), and the sleep adder would close at about 4.7 ns (an estimate, not
  routed at that period).
- The evaluation window is `T/2 >= t(clk -> CLK_S) + t(S CLK->X) + t(setup)`, with the delay chain in
  `t(clk -> CLK_S)` no shorter than `t(CLK_PG -> P/G) + 3 t(AO21) + t(inv)` (the XOR check): the S gates evaluate
  only after the chain, so the period is about twice the clock gate, chain, S gate and setup at the slow corner.

### The six leakage vectors (the paper's Table I is missing)

Chosen from what the text says of its vectors: one keeps every dynamic node high (the worst dual-Vt state,
leakage through low-Vt devices in both the low-Vt and dual-Vt adders); two keep G and C high while P and S
discharge, one for each stack state of the G gate (Fig. 6); the carry chain "through the critical path of the
carry block" for delay and active power, here in both operand orders.

| vector | a | b | state (clock gated high) |
|---|---|---|---|
| V1 | 00 | 00 | nothing evaluates: every dynamic node high |
| V2 | FF | 00 | P and S evaluate; G and C high (G stack: A on, B off) |
| V3 | 00 | FF | P and S evaluate; G and C high (G stack: A off, B on) |
| V4 | FF | FF | G, C and S7..S1 evaluate; P high |
| V5 | 01 | FF | generate at bit 0, propagate at bits 7..1: the longest carry chain (delay, active energy) |
| V6 | FF | 01 | the same chain, operands swapped |

Leakage per vector: the vector applied, the clock gated high, and for the sleep adder SLEEP raised; measured
after the nodes settle. The static kit adder gets the same six (clock stopped high) in `reports/adder_kit.md`.

## The paper's numbers to compare with (`reports/adder.md`)

| figure | paper (0.18 um, 1 GHz) | where the text gives it |
|---|---|---|
| leakage, sleep vs low-Vt | 461x to 830x lower (six vectors) | IV-A |
| leakage, sleep vs dual-Vt | 167x to 714x lower | IV-A |
| leakage, dual-Vt vs low-Vt | 1.2x to 2.8x lower | IV-A |
| stack effect, dual-Vt | P and S gates 2415x and 1149x less leakage for the two "P and S discharge" vectors than for all-high; G gates 2.3x and 2.1x, C gates 1.7x more than in the both-inputs-low state | IV-B |
| stack effect, low-Vt | P and S gates 3.3x and 1.7x less | IV-B |
| carry-chain delay, sleep vs low-Vt | 12 % and 21 % faster (two vectors); dual-Vt about the same as sleep | IV-C |
| active power, sleep vs low-Vt | 14.4 % and 14.6 % lower | IV-C |
| sleep entry after clock gating | 829 to 850 ps (less than one period) | IV-D |
| wake-up | one precharge | IV-D |
| break-even idle cycles | 42 against low-Vt, 57 against dual-Vt (same sizes); 47 and 69 with keepers sized for equal noise immunity | IV-D, V |
| noise immunity | sleep-switch gates 11.3 % to 14.9 % below low-Vt; sleep G gates within 1.7 % of standard dual-Vt | V, Table II |
| leakage with equal noise immunity | sleep 366x to 660x below low-Vt, 132x to 565x below dual-Vt | V |

Not comparable as such: the paper's 0.18 um process, supply and thresholds (missing from the text) are not
SKY130's; the ratios and orders are the comparison, not the absolute values. The paper has no flops; our
adders have launch and capture flops (and the kit's static adder the same ones), and the 10 fF sits on the
ports after the capture flops in STA (`kit.sdc`), and on each sum node itself in the extracted (ngspice)
measurement of the domino adders.

## The kit's static adder

`make adder-kit` (`pollen-audit adder-kit`, `pollen_audit/flow/adder.py`): `adder8.v` through ORFS on
sky130hs and sky130hd at one clock for both (`ADDER_PERIOD` in the Makefile, the default in `kit.sdc`: the
fastest that closed on both, with a sweep of faster periods that shows where each stops closing), OpenSTA at tt with the flow's SPEF, the exhaustive function test of each routed netlist, and
energy and leakage from VCDs of that netlist. Results: `reports/adder_kit.md`.
