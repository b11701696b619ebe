# pollen-audit margins

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 9 | 0 | 0 | 90.65 |

Inputs: `cells` = `cells/* (kind domino)`, `netlists` = `build/pex/<name>.spice`, `corner` = `tt`, `vdd_V` = `1.8`, `temperatures_C` = `-40 25 100`, `clock_MHz` = `500`, `load_fF` = `10.0`

## 1. Sleep entry (CLK held high, SLEEP raised 0.1 ns after the edge; data inputs 0): SLEEP (50 %) to X at 90 % VDD, ps

| cell | -40 C | 25 C | 100 C | limit: one period (ps) | result |
|---|---|---|---|---|---|
| pollen_sc__dand2_1 | 314.3 | 311.8 | 310.8 | 2000 | pass |
| pollen_sc__dand4_1 | 320.1 | 317.8 | 316.8 | 2000 | pass |
| pollen_sc__dao21_1 | 325.7 | 323.6 | 322.9 | 2000 | pass |
| pollen_sc__dao22_1 | 328.3 | 326.2 | 325.6 | 2000 | pass |
| pollen_sc__dor4_1 | 339.3 | 337.9 | 338.2 | 2000 | pass |

## 2. Standby leakage (VPWR), min / max over every data vector (sleep cells slept, the others CLK-gated)

| cell | style | -40 C | 25 C | 100 C | max 100 C / 25 C | max 25 C / -40 C |
|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 2.85e-12 A / 2.85e-12 A | 2.89e-12 A / 2.89e-12 A | 1.86e-11 A / 1.86e-11 A | 6.4x | 1.0x |
| pollen_sc__dand4_1 | sleep | 2.85e-12 A / 2.85e-12 A | 2.89e-12 A / 2.89e-12 A | 1.86e-11 A / 1.86e-11 A | 6.4x | 1.0x |
| pollen_sc__dand4_1_dvt | dvt | 2.32e-12 A / 2.85e-12 A | 2.88e-12 A / 2.82e-10 A | 1.86e-11 A / 1.16e-08 A | 41.1x | 98.9x |
| pollen_sc__dand4_1_lvt | lvt | 1.38e-11 A / 2.07e-11 A | 3.01e-09 A / 4.8e-09 A | 9.88e-08 A / 1.62e-07 A | 33.7x | 231.5x |
| pollen_sc__dao21_1 | sleep | 2.85e-12 A / 2.85e-12 A | 2.89e-12 A / 2.89e-12 A | 1.86e-11 A / 1.86e-11 A | 6.4x | 1.0x |
| pollen_sc__dao21_1_dvt | dvt | 2.33e-12 A / 2.85e-12 A | 2.88e-12 A / 2.83e-10 A | 1.86e-11 A / 1.17e-08 A | 41.2x | 99.4x |
| pollen_sc__dao21_1_lvt | lvt | 1.38e-11 A / 2.07e-11 A | 3.01e-09 A / 4.8e-09 A | 9.89e-08 A / 1.62e-07 A | 33.7x | 231.5x |
| pollen_sc__dao22_1 | sleep | 2.84e-12 A / 2.84e-12 A | 2.88e-12 A / 2.88e-12 A | 1.86e-11 A / 1.86e-11 A | 6.5x | 1.0x |
| pollen_sc__dor4_1 | sleep | 2.84e-12 A / 2.84e-12 A | 2.88e-12 A / 2.88e-12 A | 1.86e-11 A / 1.86e-11 A | 6.5x | 1.0x |

## 2b. Sleep cells: awake (CLK gated high) / slept leakage, min - max over the data vectors

| cell | -40 C | 25 C | 100 C |
|---|---|---|---|
| pollen_sc__dand2_1 | 0.8x - 1.0x | 1.0x - 97.4x | 1.0x - 622.5x |
| pollen_sc__dand4_1 | 0.8x - 1.0x | 1.0x - 97.6x | 1.0x - 622.6x |
| pollen_sc__dao21_1 | 0.8x - 1.0x | 1.0x - 98.0x | 1.0x - 626.0x |
| pollen_sc__dao22_1 | 0.8x - 1.0x | 1.0x - 98.2x | 1.0x - 626.1x |
| pollen_sc__dor4_1 | 0.8x - 1.0x | 1.0x - 99.1x | 1.0x - 632.9x |

## 2c. Comparison cell / sleep cell standby leakage, min - max over the data vectors

| sleep cell | vs | -40 C | 25 C | 100 C | paper (adder) |
|---|---|---|---|---|---|
| pollen_sc__dand4_1 | low-Vt | 4.84x - 7.28x | 1.04e+03x - 1.66e+03x | 5.31e+03x - 8.69e+03x | 461x to 830x |
| pollen_sc__dand4_1 | dual-Vt | 0.814x - 1x | 0.999x - 97.5x | 1x - 622x | 167x to 714x |
| pollen_sc__dao21_1 | low-Vt | 4.85x - 7.28x | 1.04e+03x - 1.66e+03x | 5.31e+03x - 8.69e+03x | 461x to 830x |
| pollen_sc__dao21_1 | dual-Vt | 0.817x - 1x | 0.999x - 98x | 1x - 626x | 167x to 714x |

## 3. Noise immunity (one DC noise voltage on every data input and on SLEEP, 50 % clock)

| cell | style | V at -40 C | V at 25 C | V at 100 C | degradation vs low-Vt % at -40 C | degradation vs low-Vt % at 25 C | degradation vs low-Vt % at 100 C |
|---|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 1.026 | 1.026 | 1.022 | - | - | - |
| pollen_sc__dand4_1 | sleep | 1.082 | 1.089 | 1.087 | 33.5 | 35.2 | 38.2 |
| pollen_sc__dand4_1_dvt | dvt | 1.467 | 1.565 | 1.662 | 9.8 | 6.9 | 5.5 |
| pollen_sc__dand4_1_lvt | lvt | 1.627 | 1.681 | 1.759 | - | - | - |
| pollen_sc__dao21_1 | sleep | 0.936 | 0.927 | 0.917 | 13.1 | 13.0 | 13.4 |
| pollen_sc__dao21_1_dvt | dvt | 0.999 | 1.015 | 1.029 | 7.2 | 4.8 | 2.8 |
| pollen_sc__dao21_1_lvt | lvt | 1.077 | 1.066 | 1.059 | - | - | - |
| pollen_sc__dao22_1 | sleep | 0.978 | 0.975 | 0.968 | - | - | - |
| pollen_sc__dor4_1 | sleep | 0.873 | 0.859 | 0.845 | - | - | - |

## 4a. Sleep/wake energy overhead, fJ: the idle period slept less the same idle period awake (min - max over the data vectors), and the SLEEP driver's part

| cell | overhead at -40 C | overhead at 25 C | overhead at 100 C | SLEEP driver at -40 C | SLEEP driver at 25 C | SLEEP driver at 100 C |
|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | 3.0 - 73.7 | 3.0 - 76.2 | 3.0 - 78.7 | 2.98 - 3.06 | 2.96 - 3.04 | 2.99 - 3.01 |
| pollen_sc__dand4_1 | 3.0 - 80.7 | 3.0 - 83.4 | 3.0 - 86.0 | 2.97 - 3.06 | 2.96 - 3.03 | 2.99 - 3.03 |
| pollen_sc__dao21_1 | 3.0 - 76.5 | 3.0 - 79.0 | 3.0 - 81.6 | 2.94 - 3.02 | 2.94 - 2.99 | 2.97 - 3.00 |
| pollen_sc__dao22_1 | 3.0 - 80.4 | 3.0 - 83.2 | 3.0 - 86.1 | 2.91 - 3.02 | 2.94 - 2.98 | 2.97 - 3.01 |
| pollen_sc__dor4_1 | 3.0 - 77.5 | 3.0 - 79.8 | 3.0 - 82.3 | 2.96 - 2.97 | 2.94 - 2.98 | 2.96 - 3.00 |

## 4b. Break-even idle cycles (min - max over the data vectors where sleeping saves leakage; 'never': sleeping saves no leakage at that temperature)

| sleep cell | vs | -40 C | 25 C | 100 C | paper (adder, 42 / 57) |
|---|---|---|---|---|---|
| pollen_sc__dand4_1 | low-Vt | 0 - 2.04e+06 | 0 - 7.7e+03 | 0 - 242 | 42 |
| pollen_sc__dand4_1 | dual-Vt | never | 7.37e+04 - 8.32e+04; never for 1111 | 1.83e+03 - 2.07e+03; never for 1111 | 57 |
| pollen_sc__dao21_1 | low-Vt | 0 - 1.94e+06 | 0 - 7.29e+03 | 0 - 229 | 42 |
| pollen_sc__dao21_1 | dual-Vt | never | 7.49e+04 - 7.84e+04; never for 001, 011, 101, 110, 111 | 1.86e+03 - 1.95e+03; never for 001, 011, 101, 110, 111 | 57 |

## 5. Active mode (the longest branch evaluates every cycle): CLK-to-X delay (ps) and VPWR energy per cycle (fJ)

| cell | style | vector | delay at -40 C | delay at 25 C | delay at 100 C | energy at -40 C | energy at 25 C | energy at 100 C |
|---|---|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 11 | 206.5 | 220.3 | 238.7 | 75.8 | 79.1 | 82.8 |
| pollen_sc__dand4_1 | sleep | 1111 | 316.1 | 376.4 | 485.8 | 87.9 | 95.3 | 109.2 |
| pollen_sc__dand4_1_dvt | dvt | 1111 | 300.5 | 356.6 | 458.7 | 84.9 | 91.6 | 104.8 |
| pollen_sc__dand4_1_lvt | lvt | 1111 | 390.8 | 500.2 | 670.0 | 113.1 | 126.9 | 149.6 |
| pollen_sc__dao21_1 | sleep | 110 | 243.0 | 260.2 | 281.9 | 83.3 | 87.1 | 91.4 |
| pollen_sc__dao21_1_dvt | dvt | 110 | 231.7 | 248.4 | 268.5 | 80.4 | 84.0 | 88.1 |
| pollen_sc__dao21_1_lvt | lvt | 110 | 269.0 | 302.6 | 340.5 | 100.7 | 105.1 | 111.4 |
| pollen_sc__dao22_1 | sleep | 1100 | 225.4 | 242.2 | 262.3 | 82.7 | 86.4 | 90.5 |
| pollen_sc__dor4_1 | sleep | 1000 | 199.0 | 205.5 | 214.0 | 83.7 | 86.9 | 90.4 |

## 5b. Against the low-Vt cell of the same function (paper: 12 % to 21 % faster, 14.4 % to 14.6 % less power)

| cell | style | faster % at -40 C | faster % at 25 C | faster % at 100 C | less energy % at -40 C | less energy % at 25 C | less energy % at 100 C |
|---|---|---|---|---|---|---|---|
| pollen_sc__dand4_1 | sleep | 19.1 | 24.8 | 27.5 | 22.3 | 24.9 | 27.0 |
| pollen_sc__dand4_1_dvt | dvt | 23.1 | 28.7 | 31.5 | 24.9 | 27.8 | 29.9 |
| pollen_sc__dao21_1 | sleep | 9.7 | 14.0 | 17.2 | 17.3 | 17.2 | 17.9 |
| pollen_sc__dao21_1_dvt | dvt | 13.9 | 17.9 | 21.1 | 20.2 | 20.1 | 20.9 |

## Notes

- one ngspice process per temperature, the three at once: the leakage circuit (op) and, sourced into the same process, the transient circuit (one tran) and the noise circuit (10 bisection trans); 359 cell instances of 9 cells per temperature; ngspice wall time -40 C 90 s, 25 C 85 s, 100 C 82 s; the three temperatures took 91 s wall clock together
- corner tt models and 1.80 V at -40 C, 25 C, 100 C (temperature by .temp); clock 500 MHz, 50 % duty (the paper's 1 GHz is beyond the 4-high lvt stack at ss); X loaded with 10 fF. Sleep entry at ss is in the sign-off report (250 MHz clock)
- the paper (Kursun and Friedman) does not state the temperature of its simulations in the text; it only assumes that the junction temperature does not change during the standby mode. Its figures are for a whole 8-bit adder in 0.18 um at 1 GHz, ours for single SKY130 gates: they are shown beside ours, not as pass marks
- leakage: DC operating point with CLK (and SLEEP) held; the state after evaluation set by a nodeset on X and checked after the op. A vector that discharges the dynamic node puts the dual-Vt and the awake sleep cell in the same state as sleep, hence the 1.0x minimum ratio against dual-Vt (the paper's 167x-714x is for a whole adder, where some gate always keeps its dynamic node high)
- slept leakage, max over the sleep cells: -40 C 2.85 pA, 25 C 2.89 pA, 100 C 18.6 pA. Between -40 C and 25 C it hardly changes: it is gate-induced drain leakage (GIDL) of the high-Vt precharge / keeper pfets (gate at VDD, drain on the discharged dynamic node), which the models make almost independent of temperature; subthreshold leakage takes over at the high temperature. At -40 C the dual-Vt cell in its low-leakage state leaks less than the slept cell (ratio < 1x: pollen_sc__dand4_1, pollen_sc__dao21_1) for some vectors
- sleep/wake overhead (4a): VPWR energy plus the SLEEP driver's energy from the idle start (0.05 ns before the last evaluation edge) to the end of the wake-up precharge, less the state's leakage over that window, slept minus awake (CLK gated high, SLEEP low), measured per vector and per temperature. Large (tens of fJ) for vectors that leave the dynamic node high: sleep discharges it and the wake-up precharge recharges it, and X rises and falls; small (about the SLEEP gate's 3 fJ) where the vector had discharged it anyway. In the idle periods SLEEP rises half a period after the clock edge, once every evaluation is over (the sleep-entry test raises it 0.1 ns after the edge: there, on a slow branch still evaluating, the sleep switch speeds up the discharge and would mix a change in the evaluation's own energy into the overhead). CLK driver energy is left out (the clock is gated the same way in every style)
- break-even (4b): N = (E_ovh(sleep cell, slept) - E_ovh(other cell)) / ((P_leak(other) - P_leak(slept)) * PERIOD) per vector, with the overheads and leakages of that temperature; 'never' where the comparison cell already sits in the low-leakage state, so sleeping saves nothing; 0 where the sleep cell's overhead is below the comparison cell's. The overhead changes by a few per cent from -40 C to 100 C while the leakage saved changes by orders of magnitude, so the break-even counts do too
- noise immunity: the sleep switch is a regular-Vt nfet_01v8 (SKY130 has no high-Vt nfet) and takes the same noise on its gate; where that switch turns on before the low-Vt stack conducts enough, it sets the noise immunity (the paper's high-Vt sleep switch did not)
- the _lvt cells' pfets are 0.35 um long (the kit's minimum for pfet_01v8_lvt); every other common transistor has the same size in the three styles

## Findings

None.
