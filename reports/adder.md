# pollen-audit adder

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 3 | 0 | 0 | 48.47 |

Inputs: `generator` = `pollen_audit/flow/adder_domino.py`, `config` = `block/adder/domino.mk`, `sdc` = `block/adder/domino.sdc`, `styles` = `lvt dvt sleep`, `period_ns` = `5.2`, `sweep` = `sleep:5.1 sleep:5 lvt:4.7 lvt:4.6 dvt:4.5 dvt:4.4`, `platform` = `platform/pollen_sc`, `flow` = `$FLOW_HOME`, `cores_per_flow` = `4`, `routed` = `by an earlier run (--skip-flow)`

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

## Measured on the extracted adders (ngspice): Summary (measured in ngspice; the paper's 0.18 um adder beside)

| figure | low-Vt | dual-Vt | sleep-switch | paper |
|---|---|---|---|---|
| leakage, paper's adder, 25 C (nA, min - max over V1..V6) | 164 - 284 | 4.27 - 12.1 | 0.478 | - |
| leakage, paper's adder, 100 C (nA, min - max over V1..V6) | 5.09e+03 - 8.61e+03 | 165 - 503 | 1.11 | - |
| leakage, domino gates + delay, 25 C (nA, min - max over V1..V6) | 164 - 212 | 4.2 - 12.1 | 0.386 | - |
| leakage, domino gates + delay, 100 C (nA, min - max over V1..V6) | 5.09e+03 - 6.11e+03 | 164 - 502 | 0.849 | - |
| leakage, whole adder, 25 C (nA, min - max over V1..V6) | 186 - 310 | 31.7 - 33.8 | 25.1 - 32.4 | - |
| leakage, whole adder, 100 C (nA, min - max over V1..V6) | 5.96e+03 - 9.69e+03 | 1.31e+03 - 1.41e+03 | 1.03e+03 - 1.35e+03 | - |
| leakage low-Vt / sleep, paper's adder, 25 C |  |  | 343 - 593x | 461x - 830x |
| leakage low-Vt / sleep, paper's adder, 100 C |  |  | 4.59e+03 - 7.77e+03x | 461x - 830x |
| leakage dual-Vt / sleep, paper's adder, 25 C |  |  | 8.93 - 25.4x | 167x - 714x |
| leakage dual-Vt / sleep, paper's adder, 100 C |  |  | 148 - 454x | 167x - 714x |
| leakage low-Vt / dual-Vt, paper's adder, 25 C |  |  | 13.5 - 59.4x | 1.2x - 2.8x |
| leakage low-Vt / dual-Vt, paper's adder, 100 C |  |  | 10.1 - 45.5x | 1.2x - 2.8x |
| leakage low-Vt / sleep, domino gates + delay, 25 C |  |  | 425 - 549x | 461x - 830x |
| leakage low-Vt / sleep, domino gates + delay, 100 C |  |  | 5.99e+03 - 7.19e+03x | 461x - 830x |
| leakage dual-Vt / sleep, domino gates + delay, 25 C |  |  | 10.9 - 31.3x | 167x - 714x |
| leakage dual-Vt / sleep, domino gates + delay, 100 C |  |  | 193 - 591x | 167x - 714x |
| leakage low-Vt / dual-Vt, domino gates + delay, 25 C |  |  | 13.6 - 50.4x | 1.2x - 2.8x |
| leakage low-Vt / dual-Vt, domino gates + delay, 100 C |  |  | 10.1 - 37.3x | 1.2x - 2.8x |
| leakage low-Vt / sleep, whole adder, 25 C |  |  | 7.38 - 10.4x | 461x - 830x |
| leakage low-Vt / sleep, whole adder, 100 C |  |  | 5.81 - 7.89x | 461x - 830x |
| leakage dual-Vt / sleep, whole adder, 25 C |  |  | 1.05 - 1.34x | 167x - 714x |
| leakage dual-Vt / sleep, whole adder, 100 C |  |  | 1.05 - 1.34x | 167x - 714x |
| leakage low-Vt / dual-Vt, whole adder, 25 C |  |  | 5.51 - 9.52x | 1.2x - 2.8x |
| leakage low-Vt / dual-Vt, whole adder, 100 C |  |  | 4.33 - 7.26x | 1.2x - 2.8x |
| delay V5 (ps, clk_pg rise (50 %) to the last sum / cout 50 %) | 853 | 626 | 640 | - |
| delay V6 (ps, clk_pg rise (50 %) to the last sum / cout 50 %) | 858 | 630 | 637 | - |
| delay random_max (ps, clk_pg rise (50 %) to the last sum / cout 50 %) | 1413 | 1443 | 1459 | - |
| faster than low-Vt, V5 / V6 (%) |  | 26.6 / 26.6 | 25.0 / 25.8 | 12 % (V5), 21 % (V6) |
| energy per cycle V5, paper's adder (fJ) | 2125 | 1504 | 1541 | - |
| energy per cycle V6, paper's adder (fJ) | 2129 | 1506 | 1539 | - |
| energy per cycle random, paper's adder (fJ) | 1520 | 1124 | 1163 | - |
| less energy than low-Vt, V5 / V6, paper's adder (%) |  | 29.2 / 29.2 | 27.5 / 27.7 | 14.4 % (V5), 14.6 % (V6) |
| sleep entry, 25 C: gating edge to the paper's adder's leakage within 10 % of final (ps) |  |  | 172382 | 829 - 850 ps |
|   of which SLEEP rises after the gating edge (ps) / entry after SLEEP (ps) |  |  | 3164 - 3166 / 169216 - 169218 | - |
| sleep state, 25 C: gating edge to every sum / cout domino output > 90 % (dynamic nodes discharged) (ps); after SLEEP's rise (ps) |  |  | 3642 - 3701; 478 - 535 | 829 - 850 ps |
| wake-up, 25 C: precharge edge to every sum / cout node < 10 % (ps); from SLEEP's fall (ps) |  |  | 1325 - 1326; 3722 - 3723 | one precharge |
| break-even vs low-Vt, 25 C (cycles) |  |  | 507 - 2.5e+03 (curves: 506 - 2.5e+03) | 42 |
| break-even vs low-Vt, 100 C (cycles) |  |  | 17.8 - 85.1 (curves: 15.8 - 83.1) | 42 |
| break-even vs dual-Vt, 25 C (cycles) |  |  | 4.68e+04 - 1.06e+05 (curves: -); curves not crossed within the 200 us idle: V1, V2, V3, V4, V5, V6 | 57 |
| break-even vs dual-Vt, 100 C (cycles) |  |  | 1.08e+03 - 2.68e+03 (curves: 1.07e+03 - 2.68e+03) | 57 |
| noise immunity below low-Vt, per block G / P / C(AO21) / C(AND2) / S (%) |  | 4.0 / 3.7 / 3.7 / 4.0 / 3.7 | 11.8 / 8.2 / 3.7 / 4.0 / 8.2 | 11.3 % - 14.9 % |
| function low-Vt, tt: vectors checked / wrong | 24 / 0 |  |  | - |
| function dual-Vt, tt: vectors checked / wrong |  | 24 / 0 |  | - |
| function sleep-switch, tt: vectors checked / wrong |  |  | 40 / 0 | - |
| function sleep-switch, ss: vectors checked / wrong |  |  | 40 / 29 | - |

## Measured on the extracted adders (ngspice): Leakage per vector, 25 C (nA: domino gates + delay / paper's adder / whole adder; clock gated high, sleep adder slept)

| vector | a+b | low-Vt | dual-Vt | sleep-switch | low-Vt / sleep (paper) | dual-Vt / sleep (paper) |
|---|---|---|---|---|---|---|
| V1 | 00+00 | 164 / 164 / 186 | 12.1 / 12.1 / 33.7 | 0.386 / 0.478 / 25.1 | 343x | 25.4x |
| V2 | FF+00 | 198 / 241 / 266 | 6.28 / 6.36 / 31.8 | 0.386 / 0.478 / 28.2 | 503x | 13.3x |
| V3 | 00+FF | 198 / 240 / 266 | 6.26 / 6.34 / 31.7 | 0.386 / 0.478 / 28.2 | 503x | 13.2x |
| V4 | FF+FF | 212 / 254 / 283 | 4.2 / 4.27 / 33.8 | 0.386 / 0.478 / 32.4 | 531x | 8.93x |
| V5 | 01+FF | 199 / 284 / 310 | 6.27 / 6.36 / 32.6 | 0.386 / 0.478 / 29.7 | 593x | 13.3x |
| V6 | FF+01 | 199 / 284 / 310 | 6.29 / 6.38 / 32.6 | 0.386 / 0.478 / 29.7 | 593x | 13.3x |

## Measured on the extracted adders (ngspice): Leakage per vector, 100 C (nA: domino gates + delay / paper's adder / whole adder; clock gated high, sleep adder slept)

| vector | a+b | low-Vt | dual-Vt | sleep-switch | low-Vt / sleep (paper) | dual-Vt / sleep (paper) |
|---|---|---|---|---|---|---|
| V1 | 00+00 | 5.09e+03 / 5.09e+03 / 5.96e+03 | 502 / 503 / 1.38e+03 | 0.849 / 1.11 / 1.03e+03 | 4.59e+03x | 454x |
| V2 | FF+00 | 5.85e+03 / 7.24e+03 / 8.3e+03 | 252 / 253 / 1.31e+03 | 0.849 / 1.11 / 1.16e+03 | 6.53e+03x | 228x |
| V3 | 00+FF | 5.85e+03 / 7.24e+03 / 8.3e+03 | 252 / 253 / 1.31e+03 | 0.849 / 1.11 / 1.16e+03 | 6.53e+03x | 228x |
| V4 | FF+FF | 6.11e+03 / 7.49e+03 / 8.74e+03 | 164 / 165 / 1.41e+03 | 0.849 / 1.11 / 1.35e+03 | 6.76e+03x | 148x |
| V5 | 01+FF | 5.84e+03 / 8.61e+03 / 9.69e+03 | 252 / 253 / 1.34e+03 | 0.849 / 1.11 / 1.23e+03 | 7.77e+03x | 228x |
| V6 | FF+01 | 5.84e+03 / 8.61e+03 / 9.69e+03 | 252 / 253 / 1.34e+03 | 0.849 / 1.11 / 1.23e+03 | 7.76e+03x | 228x |

## Measured on the extracted adders (ngspice): Sleep adder: sleep entry and wake-up per vector (ps from the gating edge; leakage within 10 % of its value at the end of the idle)

| T (C) | vector | SLEEP rises | domino outputs all high | entry (domino gates + delay) | entry (paper's adder) | entry (whole adder) | precharge | SLEEP fall to precharged | leakage drift, 2nd half of idle (%) | sum after wake-up |
|---|---|---|---|---|---|---|---|---|---|---|
| 25 | V1 | 3164 | 3666 | 172382 | 172382 | 340154 | 1325 | 3723 | 0.09 | ok |
| 25 | V2 | 3166 | 3701 | 340154 | 172382 | 172382 | 1325 | 3723 | 0.09 | ok |
| 25 | V3 | 3166 | 3680 | 340154 | 172382 | 172382 | 1325 | 3722 | 0.10 | ok |
| 25 | V4 | 3166 | 3644 | 340154 | 172382 | 172382 | 1326 | 3723 | 0.10 | ok |
| 25 | V5 | 3165 | 3643 | 172382 | 172382 | 340154 | 1325 | 3722 | 0.10 | ok |
| 25 | V6 | 3165 | 3642 | 172382 | 172382 | 340154 | 1325 | 3723 | 0.10 | ok |
| 100 | V1 | 3159 | 3682 | 172382 | 172382 | 15095 | 1329 | 3736 | 0.04 | ok |
| 100 | V2 | 3162 | 3719 | 172382 | 172382 | 9852 | 1328 | 3735 | 0.04 | ok |
| 100 | V3 | 3162 | 3698 | 172382 | 172382 | 9852 | 1328 | 3735 | 0.04 | ok |
| 100 | V4 | 3162 | 3677 | 172382 | 172382 | 9852 | 1329 | 3736 | 0.04 | ok |
| 100 | V5 | 3161 | 3677 | 172382 | 172382 | 15095 | 1328 | 3735 | 0.04 | ok |
| 100 | V6 | 3161 | 3676 | 172382 | 172382 | 15095 | 1328 | 3735 | 0.04 | ok |

## Measured on the extracted adders (ngspice): Break-even per vector: sleep/wake overhead (idle window energy less the settled leakage over it, sleep adder minus the other) / leakage energy saved per cycle

| against | T (C) | vector | overhead difference (fJ) | saved per cycle (fJ) | break-even (cycles) | from the energy curves (cycles) |
|---|---|---|---|---|---|---|
| low-Vt | 25 | V1 | 3754.0 | 1.5 | 2.5e+03 | 2.5e+03 |
| low-Vt | 25 | V2 | 1456.5 | 2.23 | 654 | 653 |
| low-Vt | 25 | V3 | 1421.0 | 2.22 | 639 | 637 |
| low-Vt | 25 | V4 | 1192.0 | 2.35 | 507 | 506 |
| low-Vt | 25 | V5 | 2084.1 | 2.62 | 795 | 793 |
| low-Vt | 25 | V6 | 2114.4 | 2.62 | 806 | 804 |
| low-Vt | 100 | V1 | 3930.7 | 46.2 | 85.1 | 83.1 |
| low-Vt | 100 | V2 | 1502.1 | 66.8 | 22.5 | 20.5 |
| low-Vt | 100 | V3 | 1458.8 | 66.8 | 21.8 | 19.9 |
| low-Vt | 100 | V4 | 1231.9 | 69.2 | 17.8 | 15.8 |
| low-Vt | 100 | V5 | 1966.9 | 79.2 | 24.8 | 22.8 |
| low-Vt | 100 | V6 | 2002.6 | 79.2 | 25.3 | 23.3 |
| dual-Vt | 25 | V1 | 3745.1 | 0.08 | 4.68e+04 | > 200 us |
| dual-Vt | 25 | V2 | 1709.8 | 0.0334 | 5.12e+04 | > 200 us |
| dual-Vt | 25 | V3 | 1674.1 | 0.0332 | 5.04e+04 | > 200 us |
| dual-Vt | 25 | V4 | 1471.5 | 0.0139 | 1.06e+05 | > 200 us |
| dual-Vt | 25 | V5 | 2241.0 | 0.0269 | 8.34e+04 | > 200 us |
| dual-Vt | 25 | V6 | 2271.6 | 0.027 | 8.4e+04 | > 200 us |
| dual-Vt | 100 | V1 | 3938.4 | 3.29 | 1.2e+03 | 1.19e+03 |
| dual-Vt | 100 | V2 | 1634.0 | 1.41 | 1.16e+03 | 1.16e+03 |
| dual-Vt | 100 | V3 | 1519.3 | 1.41 | 1.08e+03 | 1.07e+03 |
| dual-Vt | 100 | V4 | 1570.8 | 0.586 | 2.68e+03 | 2.68e+03 |
| dual-Vt | 100 | V5 | 2533.4 | 1 | 2.52e+03 | 2.52e+03 |
| dual-Vt | 100 | V6 | 2569.2 | 1 | 2.56e+03 | 2.56e+03 |

## Measured on the extracted adders (ngspice): Active mode at 5.2 ns: function, delay (ps), energy per cycle (fJ, paper's adder / whole adder)

| adder | corner | vectors / wrong | after the clk fall: clk_s / last output / capture (ps) | delay V5 | delay V6 | delay random max | energy V5 | energy V6 | energy random (10 words) |
|---|---|---|---|---|---|---|---|---|---|
| low-Vt | tt | 24 / 0 | 1470 / 1695 / 2600 | 853 | 858 | 1413 | 2125 / 3305 | 2129 / 3308 | 1520 / 3657 |
| dual-Vt | tt | 24 / 0 | 1512 / 1705 / 2600 | 626 | 630 | 1443 | 1504 / 2592 | 1506 / 2594 | 1124 / 3170 |
| sleep-switch | tt | 40 / 0 | 1512 / 1720 / 2600 | 640 | 637 | 1459 | 1541 / 2671 | 1539 / 2665 | 1163 / 3258 |
| sleep-switch | ss | 40 / 29 | 2213 / 2515 / 2600 | 940 | 935 | 2176 | 1219 / 2120 | 1217 / 2116 | 920 / 2372 |

## Measured on the extracted adders (ngspice): Noise immunity of the gates as used in the adder (margins.py's definition, 25 C)

| adder | block | cell | noise immunity (V) | below the low-Vt adder's gate (%) |
|---|---|---|---|---|
| low-Vt | G | dand2_1_lvt | 1.070 | - |
| low-Vt | P | dao22_1_lvt | 0.991 | - |
| low-Vt | C (AO21) | dao21_1_lvt | 0.908 | - |
| low-Vt | C (AND2) | dand2_1_lvt | 1.070 | - |
| low-Vt | S | dao22_1_lvt | 0.991 | - |
| dual-Vt | G | dand2_1_dvt | 1.027 | 4.0 |
| dual-Vt | P | dao22_1_dvt | 0.954 | 3.7 |
| dual-Vt | C (AO21) | dao21_1_dvt | 0.875 | 3.7 |
| dual-Vt | C (AND2) | dand2_1_dvt | 1.027 | 4.0 |
| dual-Vt | S | dao22_1_dvt | 0.954 | 3.7 |
| sleep-switch | G | dand2_1 | 0.943 | 11.8 |
| sleep-switch | P | dao22_1 | 0.910 | 8.2 |
| sleep-switch | C (AO21) | dao21_1_dvt | 0.875 | 3.7 |
| sleep-switch | C (AND2) | dand2_1_dvt | 1.027 | 4.0 |
| sleep-switch | S | dao22_1 | 0.910 | 8.2 |

## Measured on the extracted adders (ngspice): ngspice runs (wall and CPU seconds; each nice 10, CPU guard 3600 s, wall guard 7200 s, 3 at once)

| run | wall s | CPU s | reused | error |
|---|---|---|---|---|
| active lvt tt | 324 | 227 |  |  |
| active dvt tt | 327 | 230 |  |  |
| active sleep tt | 444 | 347 |  |  |
| active sleep ss | 262 | 261 |  |  |
| idle lvt 25 C A | 134 | 133 |  |  |
| idle lvt 25 C B | 52 | 51 |  |  |
| idle lvt 25 C C | 157 | 157 |  |  |
| idle lvt 100 C A | 187 | 187 |  |  |
| idle lvt 100 C B | 52 | 52 |  |  |
| idle lvt 100 C C | 169 | 168 |  |  |
| idle dvt 25 C A | 121 | 121 |  |  |
| idle dvt 25 C B | 63 | 63 |  |  |
| idle dvt 25 C C | 158 | 158 |  |  |
| idle dvt 100 C A | 119 | 119 |  |  |
| idle dvt 100 C B | 49 | 49 |  |  |
| idle dvt 100 C C | 153 | 153 |  |  |
| idle sleep 25 C A | 125 | 125 |  |  |
| idle sleep 25 C B | 50 | 49 |  |  |
| idle sleep 25 C C | 160 | 160 |  |  |
| idle sleep 100 C A | 118 | 118 |  |  |
| idle sleep 100 C B | 51 | 51 |  |  |
| idle sleep 100 C C | 155 | 154 |  |  |
| noise | 10 | 10 |  |  |

## Run time (s)

| what | seconds |
|---|---|
| lvt 5.2 ns: Magic full DRC | 2.4 |
| lvt 5.2 ns: KLayout DRC (sky130A_mr.drc, all groups) | 4.4 |
| lvt 5.2 ns: KLayout density (met_min_ca_density.lydrc) | 1.5 |
| lvt 5.2 ns: LVS (Magic extraction, netgen) | 2.0 |
| lvt 5.2 ns: OpenSTA (tt, ss, ff) | 0.2 |
| lvt 5.2 ns: exhaustive function test (Icarus, -gspecify) | 5.1 |
| dvt 5.2 ns: Magic full DRC | 2.3 |
| dvt 5.2 ns: KLayout DRC (sky130A_mr.drc, all groups) | 3.9 |
| dvt 5.2 ns: KLayout density (met_min_ca_density.lydrc) | 1.5 |
| dvt 5.2 ns: LVS (Magic extraction, netgen) | 2.0 |
| dvt 5.2 ns: OpenSTA (tt, ss, ff) | 0.2 |
| dvt 5.2 ns: exhaustive function test (Icarus, -gspecify) | 5.1 |
| sleep 5.2 ns: Magic full DRC | 2.4 |
| sleep 5.2 ns: KLayout DRC (sky130A_mr.drc, all groups) | 4.2 |
| sleep 5.2 ns: KLayout density (met_min_ca_density.lydrc) | 1.6 |
| sleep 5.2 ns: LVS (Magic extraction, netgen) | 2.1 |
| sleep 5.2 ns: OpenSTA (tt, ss, ff) | 0.2 |
| sleep 5.2 ns: exhaustive function test (Icarus, -gspecify) | 5.8 |
| sleep 5.2 ns: sleep/wake sequence (Icarus, -gspecify) | 0.1 |
| sleep 5.1 ns: OpenSTA (tt, ss, ff) | 0.2 |
| sleep 5 ns: OpenSTA (tt, ss, ff) | 0.2 |
| lvt 4.7 ns: OpenSTA (tt, ss, ff) | 0.2 |
| lvt 4.6 ns: OpenSTA (tt, ss, ff) | 0.2 |
| dvt 4.5 ns: OpenSTA (tt, ss, ff) | 0.2 |
| dvt 4.4 ns: OpenSTA (tt, ss, ff) | 0.2 |
| pollen-audit adder --skip-flow total | 48.5 |

## Notes

- measurements from build/adder/measure.json ({"lvt": "pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal", "dvt": "pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal", "sleep": "pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal"})
- Each adder is the netlist of pollen_audit/flow/adder_domino.py (block/adder/README.md) through ORFS on our platform (block/adder/domino.mk, block/structural.mk) with block/adder/domino.sdc at the period given; the sign-off steps are pollen_block's (pollen_audit/flow/block.py, route_and_sign_off).
- Timing: OpenSTA with each corner's Liberty from views/lib and the flow's SPEF (OpenRCX), propagated clocks (clk, and the generated clk_pg and clk_s through the clock gate and the delay chain). The worst slack counts the SDC's data checks (SLEEP against its own gate's CLK, the XOR gates' inverted inputs against CLK); 'closes' = setup and hold slack >= 0 and no max-slew or max-capacitance violation at every corner.
- Function: the routed netlist (6_final.v) against block/adder/adder8.v in Icarus with views/verilog/pollen_sc.v and its specify delays (-gspecify; the tt values at the typical point, no SDF of the routed wires), 2 warm-up cycles, idle held 0. Sleep/wake: idle high for 8 cycles from vector 100 (block/adder/adder_tb.v, ADDER_IDLE_PORT): the sums of those vectors are not checked, every other one is, no x is allowed on the outputs, and the sleep net must be seen high.
- The clock sweep routes each faster period again (the flow sizes and places for the period it is given); a period is reported as the fastest when it closes and the next 0.1 ns step down does not.
- The sleep adder's worst setup path starts at u_sleep: SLEEP rising discharges the P and G gates, the C gates follow in domino fashion (the paper's sleep entry) and the S gates rise into the capture flops within the half period after the clk fall that raised SLEEP. It is timed like any path, although the sums captured while the adder sleeps are not used (the sleep/wake test leaves them unchecked); no exception is made for it here (block/adder/README.md).

## Findings

None.
