# pollen-audit adder

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 3 | 0 | 0 | 339.52 |

Inputs: `generator` = `pollen_audit/flow/adder_domino.py`, `config` = `block/adder/domino.mk`, `sdc` = `block/adder/domino.sdc`, `styles` = `lvt dvt sleep`, `period_ns` = `5.2`, `sweep` = `sleep:5.1 sleep:5 lvt:4.7 lvt:4.6 dvt:4.5 dvt:4.4`, `platform` = `platform/pollen_sc`, `flow` = `$FLOW_HOME`, `cores_per_flow` = `3`, `routed` = `by this run`

## Summary (the routed adders; OpenSTA on the flow's SPEF)

|  | lvt (adder8_lvt) | dvt (adder8_dvt) | sleep (adder8_sleep) |
|---|---|---|---|
| clock period (ns) / frequency (MHz) | 5.2 / 192 | 5.2 / 192 | 5.2 / 192 |
| closes at every corner (setup, hold, data checks, slew, cap) | yes | yes | yes |
| fastest period that closed, 0.1 ns steps (each routed; this run's sweep) | 4.7 ns (4.6 ns does not close) | 4.5 ns (4.4 ns does not close) | 5.1 ns (5 ns does not close) |
| core area (um2) | 4571.4 | 4507.5 | 4667.3 |
| cell area (um2, without fill and tap cells) | 1887.7 | 1871.7 | 1998.0 |
| cells (without fill and tap cells) | 138 | 137 | 143 |
| DRC: Magic full / KLayout (all groups, density) | 0 / 0 | 0 / 0 | 0 / 0 |
| LVS (netgen, Hdl21 cells) | match | match | match |
| tt: setup WNS / hold WNS (ns) | 0.1656 / 0.4383 | 0.3864 / 0.4281 | 0.3668 / 0.4415 |
| ss: setup WNS / hold WNS (ns) | 0.2573 / 0.4331 | 0.3517 / 0.4459 | 0.0606 / 0.4518 |
| ff: setup WNS / hold WNS (ns) | 0.0780 / 0.2862 | 0.2060 / 0.2842 | 0.1935 / 0.3131 |
| worst setup path (corner: slack, from -> to) | ff: 0.078 ns, u_clkgate/Y -> u_s6 | ff: 0.206 ns, u_clkgate/Y -> u_s5 | ss: 0.061 ns, u_sleep -> u_rs5 |
| function: all 2^16 input pairs, routed netlist | 65536/65536 vectors checked, 0 wrong, 0 x, reference wrong 0 | 65536/65536 vectors checked, 0 wrong, 0 x, reference wrong 0 | 65536/65536 vectors checked, 0 wrong, 0 x, reference wrong 0 |
| sleep/wake: idle 8 cycles in 300 random vectors | - (no sleep switch) | - (no sleep switch) | 292/292 vectors checked, 0 wrong, 0 x, reference wrong 0; idle window: 8 unchecked, 0 x, sleep net high 7 cycles |

## Worst path of each check at tt (slack in ns; the SDC's checks, block/adder/domino.sdc)

| check | lvt (adder8_lvt) | dvt (adder8_dvt) | sleep (adder8_sleep) |
|---|---|---|---|
| the sums' evaluation: worst setup path to a capture flop | 1.109 (u_clks/X -> u_rs2) | 1.088 (u_clks/X -> u_rs2) | 0.866 (u_sleep -> u_rs5) |
| worst hold path to a capture flop (precharge, false evaluation after the capture edge) | 0.438 (u_clkgate/Y -> u_rs7) | 0.428 (u_ra0 -> u_rs0) | 0.441 (u_ra0 -> u_rs0) |
| XOR inverted inputs (A2, B1 of the P and S gates) fall before CLK rises | 0.166 (u_clkgate/Y -> u_s6) | 0.386 (u_clkgate/Y -> u_s5) | 0.367 (u_clkgate/Y -> u_s6) |
| SLEEP rises after its gate's CLK rose (P, G gates: same edge; S gates: the period before) | - | - | 0.497 (u_sleep -> u_g5) |
| ... of the S gates alone | - | - | 4.436 (u_sleep -> u_s3) |
| SLEEP falls before its gate's CLK falls | - | - | 2.112 (u_sleep -> u_g1) |

## Worst path of each check at ss (slack in ns; the SDC's checks, block/adder/domino.sdc)

| check | lvt (adder8_lvt) | dvt (adder8_dvt) | sleep (adder8_sleep) |
|---|---|---|---|
| the sums' evaluation: worst setup path to a capture flop | 0.257 (u_clks/X -> u_rs2) | 0.352 (u_clks/X -> u_rs2) | 0.061 (u_sleep -> u_rs5) |
| worst hold path to a capture flop (precharge, false evaluation after the capture edge) | 0.644 (u_ra0 -> u_rs0) | 0.611 (u_ra0 -> u_rs0) | 0.633 (u_ra0 -> u_rs0) |
| XOR inverted inputs (A2, B1 of the P and S gates) fall before CLK rises | 0.355 (u_clkgate/Y -> u_s6) | 0.645 (u_clkgate/Y -> u_s5) | 0.607 (u_clkgate/Y -> u_s6) |
| SLEEP rises after its gate's CLK rose (P, G gates: same edge; S gates: the period before) | - | - | 0.766 (u_sleep -> u_g5) |
| ... of the S gates alone | - | - | 4.088 (u_sleep -> u_s3) |
| SLEEP falls before its gate's CLK falls | - | - | 1.937 (u_sleep -> u_g1) |

## Worst path of each check at ff (slack in ns; the SDC's checks, block/adder/domino.sdc)

| check | lvt (adder8_lvt) | dvt (adder8_dvt) | sleep (adder8_sleep) |
|---|---|---|---|
| the sums' evaluation: worst setup path to a capture flop | 1.549 (u_clks/X -> u_rs2) | 1.500 (u_clks/X -> u_rs2) | 1.266 (u_sleep -> u_rs5) |
| worst hold path to a capture flop (precharge, false evaluation after the capture edge) | 0.286 (u_clkgate/Y -> u_rs7) | 0.284 (u_clkgate/Y -> u_rs7) | 0.313 (u_clkgate/Y -> u_rcout) |
| XOR inverted inputs (A2, B1 of the P and S gates) fall before CLK rises | 0.078 (u_clkgate/Y -> u_s6) | 0.206 (u_clkgate/Y -> u_s5) | 0.193 (u_clkgate/Y -> u_s6) |
| SLEEP rises after its gate's CLK rose (P, G gates: same edge; S gates: the period before) | - | - | 0.353 (u_sleep -> u_g5) |
| ... of the S gates alone | - | - | 4.647 (u_sleep -> u_s3) |
| SLEEP falls before its gate's CLK falls | - | - | 2.209 (u_sleep -> u_g1) |

## Clock sweep (each period routed by the flow; timed at every corner)

| style | period (ns) | tt setup / hold WNS | ss setup / hold WNS | ff setup / hold WNS | slew / cap violations | closes | signed off (DRC, LVS, function) |
|---|---|---|---|---|---|---|---|
| dvt | 4.4 | 0.3864 / 0.4281 | -0.0483 / 0.2859 | 0.2060 / 0.2842 | 0 / 0 | no | routed and timed only |
| dvt | 4.5 | 0.3864 / 0.4281 | 0.0017 / 0.3059 | 0.2060 / 0.2842 | 0 / 0 | yes | routed and timed only |
| dvt | 5.2 | 0.3864 / 0.4281 | 0.3517 / 0.4459 | 0.2060 / 0.2842 | 0 / 0 | yes | yes |
| lvt | 4.6 | 0.1656 / 0.4383 | -0.0427 / 0.3131 | 0.0780 / 0.2862 | 0 / 0 | no | routed and timed only |
| lvt | 4.7 | 0.1656 / 0.4383 | 0.0073 / 0.3331 | 0.0780 / 0.2862 | 0 / 0 | yes | routed and timed only |
| lvt | 5.2 | 0.1656 / 0.4383 | 0.2573 / 0.4331 | 0.0780 / 0.2862 | 0 / 0 | yes | yes |
| sleep | 5 | 0.3668 / 0.4415 | -0.0394 / 0.4118 | 0.1935 / 0.3131 | 0 / 0 | no | routed and timed only |
| sleep | 5.1 | 0.3668 / 0.4415 | 0.0106 / 0.4318 | 0.1935 / 0.3131 | 0 / 0 | yes | routed and timed only |
| sleep | 5.2 | 0.3668 / 0.4415 | 0.0606 / 0.4518 | 0.1935 / 0.3131 | 0 / 0 | yes | yes |

## Area by cell class (the flow's metrics: count / um2)

| class | lvt (adder8_lvt) | dvt (adder8_dvt) | sleep (adder8_sleep) |
|---|---|---|---|
| buffer | 6 / 81.518 | 5 / 65.534 | 6 / 76.723 |
| clock_buffer | 6 / 67.133 | 6 / 67.133 | 6 / 67.133 |
| clock_inverter | 16 / 79.92 | 16 / 79.92 | 17 / 81.518 |
| fill_cell | 456 / 2396 | 447 / 2348.05 | 444 / 2285.71 |
| inverter | 17 / 81.518 | 17 / 81.518 | 18 / 86.314 |
| multi_input_combinational_cell | 67 / 621.778 | 67 / 621.778 | 69 / 693.706 |
| sequential_cell | 26 / 955.843 | 26 / 955.843 | 27 / 992.606 |
| tap_cell | 60 / 287.712 | 60 / 287.712 | 80 / 383.616 |
| die / core (um2) | 5355.3 / 4571.4 | 5239.6 / 4507.5 | 5596.5 / 4667.3 |

## Cells placed (the flow's netlist, physical cells too)

| cell | lvt (adder8_lvt) | dvt (adder8_dvt) | sleep (adder8_sleep) |
|---|---|---|---|
| pollen_sc__buf_4 | 9 | 9 | 10 |
| pollen_sc__dand2_1 | 0 | 0 | 8 |
| pollen_sc__dand2_1_dvt | 0 | 13 | 5 |
| pollen_sc__dand2_1_lvt | 13 | 0 | 0 |
| pollen_sc__dao21_1_dvt | 0 | 12 | 12 |
| pollen_sc__dao21_1_lvt | 12 | 0 | 0 |
| pollen_sc__dao22_1 | 0 | 0 | 15 |
| pollen_sc__dao22_1_dvt | 0 | 15 | 0 |
| pollen_sc__dao22_1_lvt | 15 | 0 | 0 |
| pollen_sc__decap_4 | 329 | 318 | 314 |
| pollen_sc__dffr_1 | 26 | 26 | 27 |
| pollen_sc__dly_1 | 0 | 2 | 2 |
| pollen_sc__dly_1_lvt | 3 | 0 | 0 |
| pollen_sc__fill_1 | 71 | 61 | 86 |
| pollen_sc__fill_2 | 56 | 68 | 44 |
| pollen_sc__inv_1 | 32 | 18 | 20 |
| pollen_sc__inv_1_dvt | 0 | 14 | 15 |
| pollen_sc__inv_4 | 1 | 1 | 0 |
| pollen_sc__nand2_1 | 1 | 1 | 2 |
| pollen_sc__tiehilo_1 | 26 | 26 | 27 |
| pollen_sc__welltap | 60 | 60 | 80 |

## Measured on the extracted adders (ngspice)

| status |
|---|
| not measured yet: build/adder/measure.json is not there (the extracted adders' ngspice measurements write it) |

## Run time (s)

| what | seconds |
|---|---|
| lvt 5.2 ns: ORFS flow (synth .. finish) | 40.1 |
| lvt 5.2 ns: Magic full DRC | 3.0 |
| lvt 5.2 ns: KLayout DRC (sky130A_mr.drc, all groups) | 4.5 |
| lvt 5.2 ns: KLayout density (met_min_ca_density.lydrc) | 1.6 |
| lvt 5.2 ns: LVS (Magic extraction, netgen) | 2.0 |
| lvt 5.2 ns: OpenSTA (tt, ss, ff) | 0.2 |
| lvt 5.2 ns: exhaustive function test (Icarus, -gspecify) | 5.2 |
| dvt 5.2 ns: ORFS flow (synth .. finish) | 28.0 |
| dvt 5.2 ns: Magic full DRC | 2.3 |
| dvt 5.2 ns: KLayout DRC (sky130A_mr.drc, all groups) | 4.3 |
| dvt 5.2 ns: KLayout density (met_min_ca_density.lydrc) | 1.7 |
| dvt 5.2 ns: LVS (Magic extraction, netgen) | 1.9 |
| dvt 5.2 ns: OpenSTA (tt, ss, ff) | 0.2 |
| dvt 5.2 ns: exhaustive function test (Icarus, -gspecify) | 5.1 |
| sleep 5.2 ns: ORFS flow (synth .. finish) | 34.2 |
| sleep 5.2 ns: Magic full DRC | 2.4 |
| sleep 5.2 ns: KLayout DRC (sky130A_mr.drc, all groups) | 4.4 |
| sleep 5.2 ns: KLayout density (met_min_ca_density.lydrc) | 1.6 |
| sleep 5.2 ns: LVS (Magic extraction, netgen) | 2.3 |
| sleep 5.2 ns: OpenSTA (tt, ss, ff) | 0.2 |
| sleep 5.2 ns: exhaustive function test (Icarus, -gspecify) | 6.1 |
| sleep 5.2 ns: sleep/wake sequence (Icarus, -gspecify) | 0.1 |
| sleep 5.1 ns: ORFS flow (synth .. finish) | 33.6 |
| sleep 5.1 ns: OpenSTA (tt, ss, ff) | 0.2 |
| sleep 5 ns: ORFS flow (synth .. finish) | 32.7 |
| sleep 5 ns: OpenSTA (tt, ss, ff) | 0.2 |
| lvt 4.7 ns: ORFS flow (synth .. finish) | 30.2 |
| lvt 4.7 ns: OpenSTA (tt, ss, ff) | 0.2 |
| lvt 4.6 ns: ORFS flow (synth .. finish) | 29.1 |
| lvt 4.6 ns: OpenSTA (tt, ss, ff) | 0.2 |
| dvt 4.5 ns: ORFS flow (synth .. finish) | 32.4 |
| dvt 4.5 ns: OpenSTA (tt, ss, ff) | 0.2 |
| dvt 4.4 ns: ORFS flow (synth .. finish) | 28.6 |
| dvt 4.4 ns: OpenSTA (tt, ss, ff) | 0.2 |
| make adder total (one flow at a time, 3 cores each) | 339.5 |

## Notes

- Each adder is the netlist of pollen_audit/flow/adder_domino.py (block/adder/README.md) through ORFS on our platform (block/adder/domino.mk, block/structural.mk) with block/adder/domino.sdc at the period given; the sign-off steps are pollen_block's (pollen_audit/flow/block.py, route_and_sign_off).
- Timing: OpenSTA with each corner's Liberty from views/lib and the flow's SPEF (OpenRCX), propagated clocks (clk, and the generated clk_pg and clk_s through the clock gate and the delay chain). The worst slack counts the SDC's data checks (SLEEP against its own gate's CLK, the XOR gates' inverted inputs against CLK); 'closes' = setup and hold slack >= 0 and no max-slew or max-capacitance violation at every corner.
- Function: the routed netlist (6_final.v) against block/adder/adder8.v in Icarus with views/verilog/pollen_sc.v and its specify delays (-gspecify; the tt values at the typical point, no SDF of the routed wires), 2 warm-up cycles, idle held 0. Sleep/wake: idle high for 8 cycles from vector 100 (block/adder/adder_tb.v, ADDER_IDLE_PORT): the sums of those vectors are not checked, every other one is, no x is allowed on the outputs, and the sleep net must be seen high.
- The clock sweep routes each faster period again (the flow sizes and places for the period it is given); a period is reported as the fastest when it closes and the next 0.1 ns step down does not.
- The sleep adder's worst setup path starts at u_sleep: SLEEP rising discharges the P and G gates, the C gates follow in domino fashion (the paper's sleep entry) and the S gates rise into the capture flops within the half period after the clk fall that raised SLEEP. It is timed like any path, although the sums captured while the adder sleeps are not used (the sleep/wake test leaves them unchecked); no exception is made for it here (block/adder/README.md).

## Findings

None.
