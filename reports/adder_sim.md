# pollen-audit adder-sim

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 3 | 29 | 0 | 1252.03 |

Inputs: `netlists` = `lvt: pre-route, dvt: pre-route, sleep: pre-route`, `styles` = `lvt dvt sleep`, `period_ns` = `5.2`, `corner` = `tt (function also ss)`, `temperatures_C` = `25 100`

## Summary (measured in ngspice; the paper's 0.18 um adder beside)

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

## Leakage per vector, 25 C (nA: domino gates + delay / paper's adder / whole adder; clock gated high, sleep adder slept)

| vector | a+b | low-Vt | dual-Vt | sleep-switch | low-Vt / sleep (paper) | dual-Vt / sleep (paper) |
|---|---|---|---|---|---|---|
| V1 | 00+00 | 164 / 164 / 186 | 12.1 / 12.1 / 33.7 | 0.386 / 0.478 / 25.1 | 343x | 25.4x |
| V2 | FF+00 | 198 / 241 / 266 | 6.28 / 6.36 / 31.8 | 0.386 / 0.478 / 28.2 | 503x | 13.3x |
| V3 | 00+FF | 198 / 240 / 266 | 6.26 / 6.34 / 31.7 | 0.386 / 0.478 / 28.2 | 503x | 13.2x |
| V4 | FF+FF | 212 / 254 / 283 | 4.2 / 4.27 / 33.8 | 0.386 / 0.478 / 32.4 | 531x | 8.93x |
| V5 | 01+FF | 199 / 284 / 310 | 6.27 / 6.36 / 32.6 | 0.386 / 0.478 / 29.7 | 593x | 13.3x |
| V6 | FF+01 | 199 / 284 / 310 | 6.29 / 6.38 / 32.6 | 0.386 / 0.478 / 29.7 | 593x | 13.3x |

## Leakage per vector, 100 C (nA: domino gates + delay / paper's adder / whole adder; clock gated high, sleep adder slept)

| vector | a+b | low-Vt | dual-Vt | sleep-switch | low-Vt / sleep (paper) | dual-Vt / sleep (paper) |
|---|---|---|---|---|---|---|
| V1 | 00+00 | 5.09e+03 / 5.09e+03 / 5.96e+03 | 502 / 503 / 1.38e+03 | 0.849 / 1.11 / 1.03e+03 | 4.59e+03x | 454x |
| V2 | FF+00 | 5.85e+03 / 7.24e+03 / 8.3e+03 | 252 / 253 / 1.31e+03 | 0.849 / 1.11 / 1.16e+03 | 6.53e+03x | 228x |
| V3 | 00+FF | 5.85e+03 / 7.24e+03 / 8.3e+03 | 252 / 253 / 1.31e+03 | 0.849 / 1.11 / 1.16e+03 | 6.53e+03x | 228x |
| V4 | FF+FF | 6.11e+03 / 7.49e+03 / 8.74e+03 | 164 / 165 / 1.41e+03 | 0.849 / 1.11 / 1.35e+03 | 6.76e+03x | 148x |
| V5 | 01+FF | 5.84e+03 / 8.61e+03 / 9.69e+03 | 252 / 253 / 1.34e+03 | 0.849 / 1.11 / 1.23e+03 | 7.77e+03x | 228x |
| V6 | FF+01 | 5.84e+03 / 8.61e+03 / 9.69e+03 | 252 / 253 / 1.34e+03 | 0.849 / 1.11 / 1.23e+03 | 7.76e+03x | 228x |

## Sleep adder: sleep entry and wake-up per vector (ps from the gating edge; leakage within 10 % of its value at the end of the idle)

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

## Break-even per vector: sleep/wake overhead (idle window energy less the settled leakage over it, sleep adder minus the other) / leakage energy saved per cycle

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

## Active mode at 5.2 ns: function, delay (ps), energy per cycle (fJ, paper's adder / whole adder)

| adder | corner | vectors / wrong | after the clk fall: clk_s / last output / capture (ps) | delay V5 | delay V6 | delay random max | energy V5 | energy V6 | energy random (10 words) |
|---|---|---|---|---|---|---|---|---|---|
| low-Vt | tt | 24 / 0 | 1470 / 1695 / 2600 | 853 | 858 | 1413 | 2125 / 3305 | 2129 / 3308 | 1520 / 3657 |
| dual-Vt | tt | 24 / 0 | 1512 / 1705 / 2600 | 626 | 630 | 1443 | 1504 / 2592 | 1506 / 2594 | 1124 / 3170 |
| sleep-switch | tt | 40 / 0 | 1512 / 1720 / 2600 | 640 | 637 | 1459 | 1541 / 2671 | 1539 / 2665 | 1163 / 3258 |
| sleep-switch | ss | 40 / 29 | 2213 / 2515 / 2600 | 940 | 935 | 2176 | 1219 / 2120 | 1217 / 2116 | 920 / 2372 |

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

## ngspice runs (wall and CPU seconds; each nice 10, CPU guard 3600 s, wall guard 7200 s, 3 at once)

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

## Notes

- where the slept sleep adder leaks (max over the vectors): 25 C: the 14 inverters on P and C 0.0925 nA, the 40 domino gates and the delay elements 0.386 nA, the flops and the rest 31.9 nA; 100 C: the 14 inverters on P and C 0.26 nA, the 40 domino gates and the delay elements 0.849 nA, the flops and the rest 1.35e+03 nA. Slept, every P and C output is high, so each of these static inverters (inv_1_dvt) has its input high and its pfet off with VDD across it; where they leak less than the domino gates (the 25 C, 100 C rows) the domino gates set the paper's adder's leakage, the flops and the rest the whole adder's
- netlists: low-Vt: pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal; dual-Vt: pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal; sleep-switch: pre-route: generated Verilog, each cell instance its own R+C extraction, wires ideal. `pollen-audit adder-sim --netlist-dir DIR` measures other netlists of the same top (e.g. the routed adders' Magic R+C extraction, `addersim.from_gds`); the pre-route netlist splits the supply: VPWR_CORE feeds the 40 domino gates and the two delay elements ('domino gates + delay'), VPWR_INV the 14 static inverters on P and C that feed the S gates (with CORE: 'the paper's adder', which has these inverters and no flops), VPWR the rest (25 flops, 16 input inverters, the clock gate and its buffers, the sleep controller); 'whole adder' is the three
- clock 5.2 ns, 50 % duty, tt models and 1.80 V at 25 C unless stated (the sleep adder's function also at ss, 1.60 V, 100 C, with a 5.2 ns clock, and at tt with  ns: the active-mode table gives, per run, when the S block's clock and the last domino output arrive after the clk fall that starts the evaluation, against the capture edge half a period later); 10 fF on each sum node (the S gates' outputs and S0 = P0); inputs from ideal sources, 50 ps edges
- leakage: the adder clocked with the vector, `idle` raised: the clock gate holds the domino clock high from the next evaluation on (the gating edge is the rising clk edge where it would have precharged), SLEEP rises one clk fall later (sleep adder), then clk stops low. Stage A (that sequence, steps up to 50 ps) hands its node voltages (ngspice wrnodev -> .ic, uic) to stage B, the idle itself (200 us, steps up to 0.5 % of it), which hands them to stage C, the wake-up (steps up to 20 ps). Every deck: KLU, Gear integration. The leakage is the supply current at the end of B; its drift over B's second half is in the per-vector table
- sleep entry: from the gating edge until the leakage (the paper's adder where the netlist splits the supply) stays within 10 % of its value at the end of the idle. Our controller raises SLEEP half a period after the gating edge (one clk fall later: README, 'SLEEP against each stage's clock'), so the entry time includes that half period; the paper raised SLEEP as soon as the gated edge had reached the last stage. The digital side ('sleep state'): from the gating edge until every sum and carry-out domino output is above 90 % of VDD, i.e. the dynamic nodes are discharged; the leakage then still settles for a while (stack and internal nodes), which the 10 % criterion counts
- wake-up: stage C lowers `idle`; at the next clk fall SLEEP falls and `run` rises, at the following rise the domino clock falls (the wake-up precharge). Reported: from that precharge edge (and from SLEEP's fall) until every sum and carry-out domino node is below 10 % of VDD; the sums of the held vector are then checked after the next capture
- break-even: overhead = energy drawn from the gating edge to the first evaluation after the wake-up precharge (stages A, B, C), less the settled leakage power times that window; N = (overhead of the sleep adder - overhead of the other) / ((leakage power of the other - of the sleep adder) x period), per vector, both adders at the same temperature (the paper's model). 'From the energy curves': the idle length from which the sleep adder's cumulative energy (idle from the gating edge plus its wake-up) stays below the other's, without assuming a constant leakage
- delay: the domino clock's evaluation edge (clk_pg rising, 50 %) to the last of sum[7:0] and the carry-out domino node rising through 50 % in that evaluation; V5 / V6 in steady state (the same word every cycle). In V5 (01+FF) and V6 (FF+01) every sum is 0: the last output is the carry-out, G7:0 through G0 -> G1:0 -> G3:0 -> G7:0. Energy per cycle: the supply energy over whole clock periods (V5 / V6 steady, and the mean over 10 random words, the same in every style); the clock and input sources' own energy is not counted
- function: the sleep adder at tt and ss runs V1..V6 and the random words (seed 16) and V5, V6 four times each; every output of each word is read before the second rising edge after its launch and must be within 10 % of the rail of a + b
- noise immunity: margins.py's definition (one DC noise voltage on every data input and on SLEEP, a 50 % clock at margins.PERIOD, X loaded with 10 fF; the noise immunity is the noise voltage at which the output's peak equals it) on each gate the adders use, in the block it is used in; in the adder every gate takes the noise at its own inputs, so a block's immunity is its gate's. The paper's Table II averages the degradation per block; here each block has one gate

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| adder_sim.function | error | 29 | 25 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| adder8_sleep | adder_sim.function | error |  |  |  | ss: V2 FF+00: 001, expected 0FF |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: V3 00+FF: 001, expected 0FF |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: V4 FF+FF: 100, expected 1FE |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand B9+F0: 101, expected 1A9 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand F6+91: 101, expected 187 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand D5+74: 101, expected 149 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand E4+02: 000, expected 0E6 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand D1+84: 101, expected 155 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 79+71: 000, expected 0EA |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 05+97: 000, expected 09C |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 9A+AB: 101, expected 145 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 48+9E: 000, expected 0E6 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 0B+70: 001, expected 07B |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 81+0A: 001, expected 08B |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 4E+0E: 000, expected 05C |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand ED+E9: 100, expected 1D6 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 97+72: 101, expected 109 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 9E+B9: 101, expected 157 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 84+D7: 101, expected 15B |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 2C+B2: 000, expected 0DE |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand FD+D8: 101, expected 1D5 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 58+96: 000, expected 0EE |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 16+90: 000, expected 0A6 |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand 2A+03: 001, expected 02D |
| adder8_sleep | adder_sim.function | error |  |  |  | ss: rand BF+78: 101, expected 137 |
