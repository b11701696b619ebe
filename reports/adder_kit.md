# pollen-audit adder-kit

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 2 | 0 | 0 | 391.89 |

Inputs: `design` = `block/adder/adder8.v`, `config` = `block/adder/kit.mk`, `sdc` = `block/adder/kit.sdc`, `platforms` = `sky130hs sky130hd`, `period_ns` = `1.45`, `sweep` = `sky130hs:1.4 sky130hd:1.4 sky130hs:1.1 sky130hs:1.05`, `flow` = `$FLOW_HOME`, `cores_per_flow` = `2`, `jobs` = `2`, `routed` = `by this run`

## Summary (OpenSTA at tt_025C_1v80, the flow's SPEF)

|  | sky130hs | sky130hd |
|---|---|---|
| clock period (ns) / frequency (MHz) | 1.45 / 690 | 1.45 / 690 |
| timing closes at tt (setup, hold, slew, cap) | yes | yes |
| setup WNS / hold WNS (ns) | 0.3060 / 0.2732 | 0.0365 / 0.4904 |
| critical path: CLK pin to D (ns; clk-to-Q + logic) | 1.038 (0.226 + 0.813) | 1.317 (0.349 + 0.968) |
| period it would close at (period - WNS, ns) | 1.144 | 1.413 |
| core area (um2) | 2589.4 | 1921.8 |
| cell area (um2, without fill and tap cells) | 1331.5 | 1166.1 |
| cells (without fill and tap cells) | 83 | 89 |
| function: all 2^16 input pairs | 65536/65536 vectors checked, 0 wrong, 0 x, reference wrong 0 | 65536/65536 vectors checked, 0 wrong, 0 x, reference wrong 0 |
| energy per cycle, 2000 random vectors (pJ) | 3.7182 | 2.8149 |
| energy per cycle, V5 held (carry chain, pJ) | 1.6303 | 1.4196 |
| leakage, six vectors held, clock stopped high: min .. max (nW) | 15.091 .. 17.446 | 0.374 .. 0.516 |

## Critical path (worst setup path, OpenSTA)

|  | sky130hs | sky130hd |
|---|---|---|
| from / to | ra[0]$_DFF_P_/Q / rs[8]$_DFF_P_/D | rb[5]$_DFF_P_/Q / rs[7]$_DFF_P_/D |
| launch clock latency (ns) | 0.2539 | 0.3088 |
| clock-to-Q (ns) | 0.2255 | 0.3489 |
| logic, Q to D (ns) | 0.8126 | 0.9683 |
| setup (ns) | 0.1049 | 0.0946 |
| capture clock latency (ns) | 0.253 | 0.3076 |
| cells on the data path (flop included) | 7 | 6 |
| TNS setup (ns) | 0.0000 | 0.0000 |

## Area by cell class (the flow's metrics: count / um2)

| class | sky130hs | sky130hd |
|---|---|---|
| clock_buffer | 3 / 28.771 | 4 / 26.275 |
| clock_inverter | 1 / 4.795 | 0 / 0 |
| fill_cell | 177 / 1217.98 | 161 / 721.942 |
| inverter | 1 / 9.59 | 1 / 3.754 |
| multi_input_combinational_cell | 37 / 404.395 | 37 / 421.654 |
| sequential_cell | 25 / 679.32 | 25 / 509.238 |
| tap_cell | 25 / 39.96 | 27 / 33.782 |
| timing_repair_buffer | 16 / 204.595 | 22 / 205.197 |
| die / core (um2) | 3167.4 / 2589.4 | 2389.2 / 1921.8 |
| utilization | 0.52963 | 0.624349 |

## Power by group (OpenSTA report_power on the VCD; W, and energy per cycle in pJ)

| run | group | sky130hs | sky130hd |
|---|---|---|---|
| random | sequential | 0.001367 W (1.982 pJ; leakage 1.03e-08 W) | 0.001033 W (1.497 pJ; leakage 2.11e-10 W) |
| random | combinational | 0.0008373 W (1.214 pJ; leakage 5.58e-09 W) | 0.0006159 W (0.8931 pJ; leakage 2.4e-10 W) |
| random | clock | 0.0003601 W (0.5221 pJ; leakage 5.09e-10 W) | 0.0002928 W (0.4245 pJ; leakage 1.5e-11 W) |
| random | total | 0.002564 W (3.718 pJ; leakage 1.64e-08 W) | 0.001941 W (2.815 pJ; leakage 4.66e-10 W) |
| V5_every_cycle | sequential | 0.0007643 W (1.108 pJ; leakage 1.02e-08 W) | 0.0006862 W (0.9951 pJ; leakage 2.01e-10 W) |
| V5_every_cycle | combinational | 6.275e-09 W (9.098e-06 pJ; leakage 6.27e-09 W) | 2.579e-10 W (3.74e-07 pJ; leakage 2.58e-10 W) |
| V5_every_cycle | clock | 0.0003601 W (0.5221 pJ; leakage 5.09e-10 W) | 0.0002928 W (0.4245 pJ; leakage 1.5e-11 W) |
| V5_every_cycle | total | 0.001124 W (1.63 pJ; leakage 1.7e-08 W) | 0.000979 W (1.42 pJ; leakage 4.74e-10 W) |

## Leakage per vector (clock stopped high, inputs held; nW)

| vector | a, b | its state in a domino adder (block/adder/README.md) | sky130hs | sky130hd |
|---|---|---|---|---|
| V1 | 00, 00 | nothing evaluates: every dynamic node stays high | 16.770 | 0.516 |
| V2 | FF, 00 | P and S evaluate; G and C stay high (G stack: A on, B off) | 17.316 | 0.475 |
| V3 | 00, FF | P and S evaluate; G and C stay high (G stack: A off, B on) | 17.446 | 0.476 |
| V4 | FF, FF | G, C and S[7:1] evaluate; P stays high | 15.091 | 0.374 |
| V5 | 01, FF | carry chain: generate at bit 0, propagate at bits 7..1 (critical path) | 16.960 | 0.474 |
| V6 | FF, 01 | the same carry chain, operands swapped | 16.837 | 0.473 |

## Clock sweep (each period routed by the flow, OpenSTA at tt)

| platform | period (ns) | setup WNS (ns) | hold WNS (ns) | closes | cells | cell area (um2) |
|---|---|---|---|---|---|---|
| sky130hd | 1.4 | -0.0330 | 0.4906 | no | 91 | 1186.137 |
| sky130hd | 1.45 | 0.0365 | 0.4904 | yes | 89 | 1166.118 |
| sky130hs | 1.05 | -0.0352 | 0.2100 | no | 94 | 1432.167 |
| sky130hs | 1.1 | 0.0012 | 0.2175 | yes | 90 | 1414.584 |
| sky130hs | 1.4 | 0.2563 | 0.2732 | yes | 83 | 1331.467 |
| sky130hs | 1.45 | 0.3060 | 0.2732 | yes | 83 | 1331.467 |

## Run time (s)

| what | seconds |
|---|---|
| sky130hs 1.45 ns: ORFS flow (synth .. finish) | 137.4 |
| sky130hd 1.45 ns: ORFS flow (synth .. finish) | 145.9 |
| sky130hs 1.4 ns: ORFS flow (synth .. finish) | 99.4 |
| sky130hd 1.4 ns: ORFS flow (synth .. finish) | 114.3 |
| sky130hs 1.1 ns: ORFS flow (synth .. finish) | 107.9 |
| sky130hs 1.05 ns: ORFS flow (synth .. finish) | 109.8 |
| sky130hs 1.45 ns: OpenSTA | 2.5 |
| sky130hd 1.45 ns: OpenSTA | 0.6 |
| sky130hs 1.4 ns: OpenSTA | 2.7 |
| sky130hd 1.4 ns: OpenSTA | 0.6 |
| sky130hs 1.1 ns: OpenSTA | 2.1 |
| sky130hs 1.05 ns: OpenSTA | 1.7 |
| sky130hs 1.45 ns: exhaustive function test (Icarus) | 1.4 |
| sky130hd 1.45 ns: exhaustive function test (Icarus) | 1.4 |
| sky130hs 1.45 ns: power (8 simulations with VCD, OpenSTA) | 22.0 |
| sky130hd 1.45 ns: power (8 simulations with VCD, OpenSTA) | 7.3 |
| make adder-kit total (2 flows at once, 2 cores each) | 391.9 |

## Flow steps (s, from the flow's logs)

| log | sky130hs | sky130hd |
|---|---|---|
| 1_1_yosys_canonicalize | 1.3 | 0.8 |
| 1_2_yosys | 2.7 | 2.6 |
| 1_synth | 4.2 | 2.1 |
| 2_1_floorplan | 4.2 | 1.1 |
| 2_2_floorplan_macro | 3.6 | 1.0 |
| 2_3_floorplan_tapcell | 4.1 | 1.1 |
| 2_4_floorplan_pdn | 4.6 | 1.9 |
| 3_1_place_gp_skip_io | 3.6 | 1.5 |
| 3_2_place_iop | 3.3 | 1.3 |
| 3_3_place_gp | 5.4 | 2.2 |
| 3_4_place_resized | 5.4 | 1.5 |
| 3_5_place_dp | 3.6 | 1.8 |
| 4_1_cts | 8.4 | 7.1 |
| 5_1_grt | 14.4 | 42.3 |
| 5_2_route | 20.2 | 35.8 |
| 5_3_fillcell | 2.9 | 0.9 |
| 6_1_fill | 2.7 | 0.9 |
| 6_1_merge | 3.0 | 3.1 |
| 6_report | 4.7 | 2.9 |

## Notes

- The design is block/adder/adder8.v (Verilog `+` between launch and capture flops, no reset), synthesized by the flow with SYNTH_ARGS = -noabc (block/adder/kit.mk) on each platform's own Liberty (tt_025C_1v80); block/adder/kit.sdc: one clock, 20 % of the period as input and output delay, 10 fF on every output.
- Critical path delay: from the launch flop's CLK pin to the capture flop's D (clock-to-Q + logic), by OpenSTA with propagated clocks; 'period it would close at' is the period less the setup WNS.
- Energy per cycle = OpenSTA's total power (internal + switching + leakage, clock tree included) with the activity of a VCD of the routed netlist (Icarus, the kit's models), times the period. 'random': 2000 uniformly random (a, b) pairs, one per cycle (seed 16), the VCD from cycle 10. 'V5 held': the carry-chain vector on the inputs every cycle, so only the clock tree and flops' clock pins toggle (the static adder spends nothing on a repeated vector, unlike a domino adder, which precharges and evaluates every cycle).
- Leakage per vector: the vector on the inputs for 4 cycles, then the clock stopped high (as the paper gates an idle adder) and 100 ns dumped; report_power's leakage is the Liberty's state-dependent leakage at those states (the clock's own power in those runs is left out: OpenSTA takes a clock's activity from the SDC, not from the VCD). The hd figures are far below the hs ones because the two Liberty files' leakage values are; neither is an extraction.
- Function: the routed netlist (6_final.v) against block/adder/adder8.v for every (a, b) in Icarus (block/adder/adder_tb.v), -DFUNCTIONAL with UNIT_DELAY = 1 ps on the kit's sequential models. sky130_fd_sc_hs has no Verilog models on this machine: each hs cell runs on the sky130_fd_sc_hd model of the same function, after both Liberty files were found to give the two the same pins, functions and ff groups (the JSON's results: hs_models_on_hd).
- The paper's adder runs at 1 GHz (0.18 um); its delay, power and leakage numbers are for the domino adders (block/adder/README.md) and are compared with these in reports/adder.md when the domino adders exist.

## Findings

None.
