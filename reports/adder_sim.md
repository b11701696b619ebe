# pollen-audit adder-sim

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 3 | 7 | 0 | 2.3 |

Inputs: `netlists` = `lvt: pre-route, dvt: pre-route, sleep: pre-route`, `styles` = `lvt dvt sleep`, `period_ns` = `4.5`, `corner` = `tt (function also ss)`, `temperatures_C` = `25 100`

## Summary (measured in ngspice; the paper's 0.18 um adder beside)

| figure | low-Vt | dual-Vt | sleep-switch | paper |
|---|---|---|---|---|
| leakage, paper's adder, 25 C (nA, min - max over V1..V6) | 158 - 210 | 8.16 - 14.2 | 8.28 | - |
| leakage, paper's adder, 100 C (nA, min - max over V1..V6) | 4.9e+03 - 6.08e+03 | 325 - 575 | 324 | - |
| leakage, domino gates + delay, 25 C (nA, min - max over V1..V6) | 158 - 206 | 4.2 - 12.1 | 0.385 - 0.386 | - |
| leakage, domino gates + delay, 100 C (nA, min - max over V1..V6) | 4.9e+03 - 5.92e+03 | 164 - 502 | 0.849 | - |
| leakage, whole adder, 25 C (nA, min - max over V1..V6) | 180 - 240 | 33.6 - 40.4 | 32.9 - 40.2 | - |
| leakage, whole adder, 100 C (nA, min - max over V1..V6) | 5.78e+03 - 7.33e+03 | 1.38e+03 - 1.66e+03 | 1.35e+03 - 1.67e+03 | - |
| leakage low-Vt / sleep, paper's adder, 25 C |  |  | 19.1 - 25.4x | 461x - 830x |
| leakage low-Vt / sleep, paper's adder, 100 C |  |  | 15.2 - 18.8x | 461x - 830x |
| leakage dual-Vt / sleep, paper's adder, 25 C |  |  | 0.985 - 1.71x | 167x - 714x |
| leakage dual-Vt / sleep, paper's adder, 100 C |  |  | 1.01 - 1.78x | 167x - 714x |
| leakage low-Vt / dual-Vt, paper's adder, 25 C |  |  | 13.1 - 25.8x | 1.2x - 2.8x |
| leakage low-Vt / dual-Vt, paper's adder, 100 C |  |  | 9.76 - 18.7x | 1.2x - 2.8x |
| leakage low-Vt / sleep, domino gates + delay, 25 C |  |  | 411 - 535x | 461x - 830x |
| leakage low-Vt / sleep, domino gates + delay, 100 C |  |  | 5.77e+03 - 6.97e+03x | 461x - 830x |
| leakage dual-Vt / sleep, domino gates + delay, 25 C |  |  | 10.9 - 31.3x | 167x - 714x |
| leakage dual-Vt / sleep, domino gates + delay, 100 C |  |  | 193 - 591x | 167x - 714x |
| leakage low-Vt / dual-Vt, domino gates + delay, 25 C |  |  | 13.1 - 49.1x | 1.2x - 2.8x |
| leakage low-Vt / dual-Vt, domino gates + delay, 100 C |  |  | 9.77 - 36.1x | 1.2x - 2.8x |
| leakage low-Vt / sleep, whole adder, 25 C |  |  | 5.46 - 6.17x | 461x - 830x |
| leakage low-Vt / sleep, whole adder, 100 C |  |  | 4.28 - 4.64x | 461x - 830x |
| leakage dual-Vt / sleep, whole adder, 25 C |  |  | 0.939 - 1.08x | 167x - 714x |
| leakage dual-Vt / sleep, whole adder, 100 C |  |  | 0.941 - 1.07x | 167x - 714x |
| leakage low-Vt / dual-Vt, whole adder, 25 C |  |  | 5.35 - 6.35x | 1.2x - 2.8x |
| leakage low-Vt / dual-Vt, whole adder, 100 C |  |  | 4.2 - 4.68x | 1.2x - 2.8x |
| delay V5 (ps, clk_pg rise (50 %) to the last sum / cout 50 %) | 753 | 628 | 642 | - |
| delay V6 (ps, clk_pg rise (50 %) to the last sum / cout 50 %) | 758 | 632 | 639 | - |
| delay random_max (ps, clk_pg rise (50 %) to the last sum / cout 50 %) | 1073 | 1443 | 1459 | - |
| faster than low-Vt, V5 / V6 (%) |  | 16.6 / 16.6 | 14.8 / 15.7 | 12 % (V5), 21 % (V6) |
| energy per cycle V5, paper's adder (fJ) | 1820 | 1520 | 1557 | - |
| energy per cycle V6, paper's adder (fJ) | 1823 | 1523 | 1555 | - |
| energy per cycle random, paper's adder (fJ) | 1359 | 1129 | 1169 | - |
| less energy than low-Vt, V5 / V6, paper's adder (%) |  | 16.5 / 16.5 | 14.4 / 14.7 | 14.4 % (V5), 14.6 % (V6) |
| sleep entry, 25 C: gating edge to the paper's adder's leakage within 10 % of final (ps) |  |  | 46202 | 829 - 850 ps |
|   of which SLEEP rises after the gating edge (ps) / entry after SLEEP (ps) |  |  | 2814 - 2816 / 43386 - 43389 | - |
| sleep state, 25 C: gating edge to every sum / cout domino output > 90 % (dynamic nodes discharged) (ps); after SLEEP's rise (ps) |  |  | 3297 - 3352; 482 - 536 | 829 - 850 ps |
| wake-up, 25 C: precharge edge to every sum / cout node < 10 % (ps); from SLEEP's fall (ps) |  |  | 1324 - 1325; 3372 - 3373 | one precharge |
| break-even vs low-Vt, 25 C (cycles) |  |  | 794 - 2.98e+03 (curves: 792 - 2.98e+03) | 42 |
| break-even vs low-Vt, 100 C (cycles) |  |  | 27.2 - 109 (curves: 25.2 - 106) | 42 |
| break-even vs dual-Vt, 25 C (cycles) |  |  | 9.5e+04 - 6.29e+05 (curves: -); never: V2, V3, V4; curves not crossed within the 200 us idle: V1, V2, V3, V4, V5, V6 | 57 |
| break-even vs dual-Vt, 100 C (cycles) |  |  | 2.68e+03 - 1.73e+04 (curves: 2.67e+03 - 1.73e+04); never: V2, V3, V4; curves not crossed within the 200 us idle: V2, V3, V4 | 57 |
| noise immunity below low-Vt, per block G / P / C(AO21) / C(AND2) / S (%) |  | 4.0 / 3.7 / 3.7 / 4.0 / 3.7 | 11.8 / 8.2 / 3.7 / 4.0 / 8.2 | 11.3 % - 14.9 % |
| function low-Vt, tt: vectors checked / wrong | 24 / 0 |  |  | - |
| function dual-Vt, tt: vectors checked / wrong |  | 24 / 0 |  | - |
| function sleep-switch, tt: vectors checked / wrong |  |  | 40 / 0 | - |
| function sleep-switch, ss: vectors checked / wrong |  |  | 40 / 0 | - |
| function sleep-switch, tt@3ns: vectors checked / wrong |  |  | 14 / 7 | - |

## Leakage per vector, 25 C (nA: domino gates + delay / paper's adder / whole adder; clock gated high, sleep adder slept)

| vector | a+b | low-Vt | dual-Vt | sleep-switch | low-Vt / sleep (paper) | dual-Vt / sleep (paper) |
|---|---|---|---|---|---|---|
| V1 | 00+00 | 158 / 158 / 180 | 12.1 / 12.1 / 33.6 | 0.385 / 8.28 / 32.9 | 19.1x | 1.46x |
| V2 | FF+00 | 193 / 197 / 222 | 6.28 / 10.2 / 35.6 | 0.386 / 8.28 / 36 | 23.8x | 1.24x |
| V3 | 00+FF | 193 / 197 / 222 | 6.26 / 10.2 / 35.6 | 0.385 / 8.28 / 36 | 23.8x | 1.23x |
| V4 | FF+FF | 206 / 210 / 240 | 4.2 / 8.16 / 37.7 | 0.386 / 8.28 / 40.2 | 25.4x | 0.985x |
| V5 | 01+FF | 194 / 202 / 228 | 6.27 / 14.2 / 40.4 | 0.385 / 8.28 / 37.5 | 24.4x | 1.71x |
| V6 | FF+01 | 194 / 202 / 228 | 6.29 / 14.2 / 40.4 | 0.386 / 8.28 / 37.5 | 24.4x | 1.71x |

## Leakage per vector, 100 C (nA: domino gates + delay / paper's adder / whole adder; clock gated high, sleep adder slept)

| vector | a+b | low-Vt | dual-Vt | sleep-switch | low-Vt / sleep (paper) | dual-Vt / sleep (paper) |
|---|---|---|---|---|---|---|
| V1 | 00+00 | 4.9e+03 / 4.9e+03 / 5.78e+03 | 502 / 502 / 1.38e+03 | 0.849 / 324 / 1.35e+03 | 15.2x | 1.55x |
| V2 | FF+00 | 5.67e+03 / 5.83e+03 / 6.89e+03 | 252 / 414 / 1.47e+03 | 0.849 / 324 / 1.48e+03 | 18x | 1.28x |
| V3 | 00+FF | 5.67e+03 / 5.83e+03 / 6.89e+03 | 252 / 414 / 1.47e+03 | 0.849 / 324 / 1.48e+03 | 18x | 1.28x |
| V4 | FF+FF | 5.92e+03 / 6.08e+03 / 7.33e+03 | 164 / 325 / 1.57e+03 | 0.849 / 324 / 1.67e+03 | 18.8x | 1.01x |
| V5 | 01+FF | 5.66e+03 / 5.98e+03 / 7.06e+03 | 252 / 575 / 1.66e+03 | 0.849 / 324 / 1.55e+03 | 18.5x | 1.78x |
| V6 | FF+01 | 5.66e+03 / 5.98e+03 / 7.06e+03 | 252 / 575 / 1.66e+03 | 0.849 / 324 / 1.55e+03 | 18.5x | 1.78x |

## Sleep adder: sleep entry and wake-up per vector (ps from the gating edge; leakage within 10 % of its value at the end of the idle)

| T (C) | vector | SLEEP rises | domino outputs all high | entry (domino gates + delay) | entry (paper's adder) | entry (whole adder) | precharge | SLEEP fall to precharged | leakage drift, 2nd half of idle (%) | sum after wake-up |
|---|---|---|---|---|---|---|---|---|---|---|
| 25 | V1 | 2814 | 3322 | 172032 | 46202 | 339804 | 1325 | 3373 | 0.00 | ok |
| 25 | V2 | 2816 | 3352 | 339804 | 46202 | 172032 | 1325 | 3372 | 0.00 | ok |
| 25 | V3 | 2816 | 3329 | 339804 | 46202 | 172032 | 1324 | 3372 | 0.00 | ok |
| 25 | V4 | 2816 | 3299 | 339804 | 46202 | 172032 | 1325 | 3373 | 0.00 | ok |
| 25 | V5 | 2815 | 3298 | 172032 | 46202 | 339804 | 1324 | 3372 | 0.00 | ok |
| 25 | V6 | 2815 | 3297 | 172032 | 46202 | 339804 | 1325 | 3372 | 0.00 | ok |
| 100 | V1 | 2809 | 3336 | 172032 | 4256 | 14745 | 1329 | 3386 | 0.00 | ok |
| 100 | V2 | 2812 | 3373 | 172032 | 4250 | 9502 | 1328 | 3384 | 0.00 | ok |
| 100 | V3 | 2812 | 3347 | 172032 | 4250 | 9502 | 1327 | 3384 | 0.00 | ok |
| 100 | V4 | 2812 | 3329 | 172032 | 4250 | 9502 | 1329 | 3385 | 0.00 | ok |
| 100 | V5 | 2811 | 3328 | 172032 | 4253 | 14745 | 1327 | 3384 | 0.00 | ok |
| 100 | V6 | 2811 | 3328 | 172032 | 4253 | 14745 | 1328 | 3384 | 0.00 | ok |

## Break-even per vector: sleep/wake overhead (idle window energy less the settled leakage over it, sleep adder minus the other) / leakage energy saved per cycle

| against | T (C) | vector | overhead difference (fJ) | saved per cycle (fJ) | break-even (cycles) | from the energy curves (cycles) |
|---|---|---|---|---|---|---|
| low-Vt | 25 | V1 | 3546.1 | 1.19 | 2.98e+03 | 2.98e+03 |
| low-Vt | 25 | V2 | 1542.0 | 1.51 | 1.02e+03 | 1.02e+03 |
| low-Vt | 25 | V3 | 1508.9 | 1.51 | 1e+03 | 999 |
| low-Vt | 25 | V4 | 1282.9 | 1.62 | 794 | 792 |
| low-Vt | 25 | V5 | 2038.0 | 1.54 | 1.32e+03 | 1.32e+03 |
| low-Vt | 25 | V6 | 2069.0 | 1.54 | 1.34e+03 | 1.34e+03 |
| low-Vt | 100 | V1 | 3897.4 | 35.9 | 109 | 106 |
| low-Vt | 100 | V2 | 1519.4 | 43.8 | 34.7 | 32.7 |
| low-Vt | 100 | V3 | 1544.8 | 43.8 | 35.3 | 33.3 |
| low-Vt | 100 | V4 | 1245.3 | 45.8 | 27.2 | 25.2 |
| low-Vt | 100 | V5 | 2182.4 | 44.7 | 48.9 | 46.9 |
| low-Vt | 100 | V6 | 2217.6 | 44.7 | 49.7 | 47.7 |
| dual-Vt | 25 | V1 | 3640.4 | 0.0058 | 6.29e+05 | > 200 us |
| dual-Vt | 25 | V2 | 1714.1 | -0.0028 | never | > 200 us |
| dual-Vt | 25 | V3 | 1680.5 | -0.003 | never | > 200 us |
| dual-Vt | 25 | V4 | 1483.4 | -0.0197 | never | > 200 us |
| dual-Vt | 25 | V5 | 2209.2 | 0.0233 | 9.5e+04 | > 200 us |
| dual-Vt | 25 | V6 | 2240.6 | 0.0234 | 9.57e+04 | > 200 us |
| dual-Vt | 100 | V1 | 3973.5 | 0.23 | 1.73e+04 | 1.73e+04 |
| dual-Vt | 100 | V2 | 1791.3 | -0.0882 | never | > 200 us |
| dual-Vt | 100 | V3 | 1745.2 | -0.0873 | never | > 200 us |
| dual-Vt | 100 | V4 | 1558.0 | -0.803 | never | > 200 us |
| dual-Vt | 100 | V5 | 2326.7 | 0.87 | 2.68e+03 | 2.67e+03 |
| dual-Vt | 100 | V6 | 2362.3 | 0.869 | 2.72e+03 | 2.72e+03 |

## Active mode at 4.5 ns: function, delay (ps), energy per cycle (fJ, paper's adder / whole adder)

| adder | corner | vectors / wrong | after the clk fall: clk_s / last output / capture (ps) | delay V5 | delay V6 | delay random max | energy V5 | energy V6 | energy random (10 words) |
|---|---|---|---|---|---|---|---|---|---|
| low-Vt | tt | 24 / 0 | 1131 / 1355 / 2250 | 753 | 758 | 1073 | 1820 / 2996 | 1823 / 2999 | 1359 / 3497 |
| dual-Vt | tt | 24 / 0 | 1512 / 1705 / 2250 | 628 | 632 | 1443 | 1520 / 2606 | 1523 / 2607 | 1129 / 3176 |
| sleep-switch | tt | 40 / 0 | 1512 / 1720 / 2250 | 642 | 639 | 1459 | 1557 / 2683 | 1555 / 2681 | 1169 / 3265 |
| sleep-switch | ss | 40 / 0 | 2213 / 2515 / 3500 | 946 | 942 | 2176 | 1234 / 2133 | 1233 / 2132 | 926 / 2599 |
| sleep-switch | tt@3ns | 14 / 7 | 1510 / 1719 / 1500 | 642 | 638 | 1458 | - / - | - / - | 1210 / 3045 |

## Noise immunity of the gates as used in the adder (margins.py's definition, 25 C)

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

## ngspice runs (wall and CPU seconds; each nice 10, CPU guard 3600 s, wall guard 7200 s, 2 at once)

| run | wall s | CPU s | reused | error |
|---|---|---|---|---|
| active lvt tt | 207 | 204 | read from an earlier run of the same deck |  |
| active dvt tt | 216 | 214 | read from an earlier run of the same deck |  |
| active sleep tt | 410 | 405 | read from an earlier run of the same deck |  |
| active sleep ss | 597 | 589 | read from an earlier run of the same deck |  |
| active sleep tt@3ns | 152 | 150 | read from an earlier run of the same deck |  |
| idle lvt 25 C A | 143 | 139 | read from an earlier run of the same deck |  |
| idle lvt 25 C B | 67 | 65 | read from an earlier run of the same deck |  |
| idle lvt 25 C C | 206 | 205 | read from an earlier run of the same deck |  |
| idle lvt 100 C A | 136 | 132 | read from an earlier run of the same deck |  |
| idle lvt 100 C B | 66 | 64 | read from an earlier run of the same deck |  |
| idle lvt 100 C C | 206 | 205 | read from an earlier run of the same deck |  |
| idle dvt 25 C A | 138 | 138 | read from an earlier run of the same deck |  |
| idle dvt 25 C B | 64 | 62 | read from an earlier run of the same deck |  |
| idle dvt 25 C C | 203 | 197 | read from an earlier run of the same deck |  |
| idle dvt 100 C A | 133 | 132 | read from an earlier run of the same deck |  |
| idle dvt 100 C B | 62 | 60 | read from an earlier run of the same deck |  |
| idle dvt 100 C C | 211 | 203 | read from an earlier run of the same deck |  |
| idle sleep 25 C A | 177 | 171 | read from an earlier run of the same deck |  |
| idle sleep 25 C B | 78 | 78 | read from an earlier run of the same deck |  |
| idle sleep 25 C C | 259 | 252 | read from an earlier run of the same deck |  |
| idle sleep 100 C A | 164 | 159 | read from an earlier run of the same deck |  |
| idle sleep 100 C B | 80 | 80 | read from an earlier run of the same deck |  |
| idle sleep 100 C C | 258 | 251 | read from an earlier run of the same deck |  |
| noise | 20 | 19 | read from an earlier run of the same deck |  |

## Notes

- where the slept sleep adder leaks (max over the vectors): 25 C: the 14 inverters on P and C 7.9 nA, the 40 domino gates and the delay elements 0.386 nA, the flops and the rest 31.9 nA; 100 C: the 14 inverters on P and C 323 nA, the 40 domino gates and the delay elements 0.849 nA, the flops and the rest 1.35e+03 nA. Slept, every P and C output is high, so each of these static inverters has its input high and its (regular-Vt) pfet off with VDD across it: they, not the domino gates, set the sleep adder's leakage, and the ratios for the paper's adder follow them (the domino gates alone are in the 'domino gates + delay' rows)
- netlists: low-Vt: pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal; dual-Vt: pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal; sleep-switch: pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal. `pollen-audit adder-sim --netlist-dir DIR` measures other netlists of the same top (e.g. the routed adders' Magic R+C extraction, `addersim.from_gds`); the pre-route netlist splits the supply: VPWR_CORE feeds the 40 domino gates and the two delay elements ('domino gates + delay'), VPWR_INV the 14 static inverters on P and C that feed the S gates (with CORE: 'the paper's adder', which has these inverters and no flops), VPWR the rest (25 flops, 16 input inverters, the clock gate and its buffers, the sleep controller); 'whole adder' is the three
- clock 4.5 ns, 50 % duty, tt models and 1.80 V at 25 C unless stated (the sleep adder's function also at ss, 1.60 V, 100 C, with a 7 ns clock, and at tt with 3 ns: the active-mode table gives, per run, when the S block's clock and the last domino output arrive after the clk fall that starts the evaluation, against the capture edge half a period later); 10 fF on each sum node (the S gates' outputs and S0 = P0); inputs from ideal sources, 50 ps edges
- leakage: the adder clocked with the vector, `idle` raised: the clock gate holds the domino clock high from the next evaluation on (the gating edge is the rising clk edge where it would have precharged), SLEEP rises one clk fall later (sleep adder), then clk stops low. Stage A (that sequence, steps up to 50 ps) hands its node voltages (ngspice wrnodev -> .ic, uic) to stage B, the idle itself (200 us, steps up to 0.5 % of it), which hands them to stage C, the wake-up (steps up to 20 ps). Every deck: KLU, Gear integration. The leakage is the supply current at the end of B; its drift over B's second half is in the per-vector table
- sleep entry: from the gating edge until the leakage (the paper's adder where the netlist splits the supply) stays within 10 % of its value at the end of the idle. Our controller raises SLEEP half a period after the gating edge (one clk fall later: README, 'SLEEP against each stage's clock'), so the entry time includes that half period; the paper raised SLEEP as soon as the gated edge had reached the last stage. The digital side ('sleep state'): from the gating edge until every sum and carry-out domino output is above 90 % of VDD, i.e. the dynamic nodes are discharged; the leakage then still settles for a while (stack and internal nodes), which the 10 % criterion counts
- wake-up: stage C lowers `idle`; at the next clk fall SLEEP falls and `run` rises, at the following rise the domino clock falls (the wake-up precharge). Reported: from that precharge edge (and from SLEEP's fall) until every sum and carry-out domino node is below 10 % of VDD; the sums of the held vector are then checked after the next capture
- break-even: overhead = energy drawn from the gating edge to the first evaluation after the wake-up precharge (stages A, B, C), less the settled leakage power times that window; N = (overhead of the sleep adder - overhead of the other) / ((leakage power of the other - of the sleep adder) x period), per vector, both adders at the same temperature (the paper's model). 'From the energy curves': the idle length from which the sleep adder's cumulative energy (idle from the gating edge plus its wake-up) stays below the other's, without assuming a constant leakage
- delay: the domino clock's evaluation edge (clk_pg rising, 50 %) to the last of sum[7:0] and the carry-out domino node rising through 50 % in that evaluation; V5 / V6 in steady state (the same word every cycle). In V5 (01+FF) and V6 (FF+01) every sum is 0: the last output is the carry-out, G7:0 through G0 -> G1:0 -> G3:0 -> G7:0. Energy per cycle: the supply energy over whole clock periods (V5 / V6 steady, and the mean over 10 random words, the same in every style); the clock and input sources' own energy is not counted
- function: the sleep adder at tt and ss runs V1..V6 and the random words (seed 16) and V5, V6 four times each; every output of each word is read before the second rising edge after its launch and must be within 10 % of the rail of a + b
- noise immunity: margins.py's definition (one DC noise voltage on every data input and on SLEEP, a 50 % clock at margins.PERIOD, X loaded with 10 fF; the noise immunity is the noise voltage at which the output's peak equals it) on each gate the adders use, in the block it is used in; in the adder every gate takes the noise at its own inputs, so a block's immunity is its gate's. The paper's Table II averages the degradation per block; here each block has one gate

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| adder8_sleep | adder_sim.function | error |  |  |  | tt@3ns: V2 FF+00: 001, expected 0FF |
| adder8_sleep | adder_sim.function | error |  |  |  | tt@3ns: V3 00+FF: 001, expected 0FF |
| adder8_sleep | adder_sim.function | error |  |  |  | tt@3ns: V4 FF+FF: 100, expected 1FE |
| adder8_sleep | adder_sim.function | error |  |  |  | tt@3ns: rand B9+F0: 101, expected 1A9 |
| adder8_sleep | adder_sim.function | error |  |  |  | tt@3ns: rand F6+91: 101, expected 187 |
| adder8_sleep | adder_sim.function | error |  |  |  | tt@3ns: rand D5+74: 101, expected 149 |
| adder8_sleep | adder_sim.function | error |  |  |  | tt@3ns: rand E4+02: 000, expected 0E6 |
