# pollen-audit margins

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 13 | 0 | 0 | 360.47 |

Inputs: `cells` = `cells/* (kind domino)`, `netlists` = `build/pex/<name>.spice`, `corner` = `tt`, `vdd_V` = `1.8`, `temperatures_C` = `-40 25 100`, `clock_MHz` = `500`, `load_fF` = `10.0`

## 1. Sleep entry (CLK held high, SLEEP raised 0.1 ns after the edge; data inputs 0): SLEEP (50 %) to X at 90 % VDD, ps

| cell | -40 C | 25 C | 100 C | limit: one period (ps) | result |
|---|---|---|---|---|---|
| pollen_sc__dand2_1 | 303.9 | 315.2 | 339.0 | 2000 | pass |
| pollen_sc__dand4_1 | 305.6 | 318.4 | 342.3 | 2000 | pass |
| pollen_sc__dao21_1 | 330.8 | 351.3 | 380.4 | 2000 | pass |
| pollen_sc__dao22_1 | 331.8 | 352.3 | 382.0 | 2000 | pass |
| pollen_sc__dor4_1 | 366.4 | 402.3 | 452.9 | 2000 | pass |

## 2. Standby leakage (VPWR), min / max over every data vector (sleep cells slept, the others CLK-gated)

| cell | style | -40 C | 25 C | 100 C | max 100 C / 25 C | max 25 C / -40 C |
|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 4.5e-12 A / 4.5e-12 A | 4.54e-12 A / 4.54e-12 A | 1.23e-11 A / 1.23e-11 A | 2.7x | 1.0x |
| pollen_sc__dand2_1_dvt | dvt | 2.3e-12 A / 4.5e-12 A | 4.54e-12 A / 2.96e-10 A | 1.23e-11 A / 1.25e-08 A | 42.4x | 65.7x |
| pollen_sc__dand2_1_lvt | lvt | 1.91e-11 A / 4.02e-11 A | 3.67e-09 A / 6.22e-09 A | 1.13e-07 A / 1.45e-07 A | 23.3x | 154.7x |
| pollen_sc__dand4_1 | sleep | 4.5e-12 A / 4.5e-12 A | 4.54e-12 A / 4.54e-12 A | 1.23e-11 A / 1.23e-11 A | 2.7x | 1.0x |
| pollen_sc__dand4_1_dvt | dvt | 2.3e-12 A / 4.5e-12 A | 4.54e-12 A / 2.96e-10 A | 1.23e-11 A / 1.25e-08 A | 42.4x | 65.7x |
| pollen_sc__dand4_1_lvt | lvt | 1.91e-11 A / 4.02e-11 A | 3.67e-09 A / 6.22e-09 A | 1.13e-07 A / 1.45e-07 A | 23.3x | 154.7x |
| pollen_sc__dao21_1 | sleep | 5.17e-08 A / 5.26e-08 A | 3.51e-12 A / 3.51e-12 A | 1.5e-11 A / 1.5e-11 A | 4.3x | 0.0x |
| pollen_sc__dao21_1_dvt | dvt | 2.31e-12 A / 3.47e-12 A | 3.51e-12 A / 2.98e-10 A | 1.5e-11 A / 1.26e-08 A | 42.4x | 85.9x |
| pollen_sc__dao21_1_lvt | lvt | 1.91e-11 A / 2.48e-11 A | 3.68e-09 A / 5.12e-09 A | 1.13e-07 A / 1.54e-07 A | 30.0x | 206.1x |
| pollen_sc__dao22_1 | sleep | 3.5e-12 A / 3.52e-12 A | 3.51e-12 A / 3.51e-12 A | 1.5e-11 A / 1.5e-11 A | 4.3x | 1.0x |
| pollen_sc__dao22_1_dvt | dvt | 2.3e-12 A / 3.47e-12 A | 3.51e-12 A / 2.98e-10 A | 1.5e-11 A / 1.26e-08 A | 42.4x | 85.9x |
| pollen_sc__dao22_1_lvt | lvt | 1.91e-11 A / 2.48e-11 A | 3.67e-09 A / 5.12e-09 A | 1.13e-07 A / 1.54e-07 A | 30.0x | 206.1x |
| pollen_sc__dor4_1 | sleep | 2.86e-12 A / 2.86e-12 A | 2.9e-12 A / 2.9e-12 A | 1.78e-11 A / 1.78e-11 A | 6.1x | 1.0x |

## 2b. Sleep cells: awake (CLK gated high) / slept leakage, min - max over the data vectors

| cell | -40 C | 25 C | 100 C |
|---|---|---|---|
| pollen_sc__dand2_1 | 0.5x - 1.0x | 1.0x - 65.2x | 1.0x - 1019.3x |
| pollen_sc__dand4_1 | 0.5x - 1.0x | 1.0x - 65.2x | 1.0x - 1019.2x |
| pollen_sc__dao21_1 | 0.0x - 1.0x | 1.0x - 84.8x | 1.0x - 844.5x |
| pollen_sc__dao22_1 | -2.3x - 35655.3x | 1.0x - 84.9x | 1.0x - 844.6x |
| pollen_sc__dor4_1 | 0.8x - 1.0x | 1.0x - 104.2x | 1.0x - 721.8x |

## 2c. Comparison cell / sleep cell standby leakage, min - max over the data vectors

| sleep cell | vs | -40 C | 25 C | 100 C | paper (adder) |
|---|---|---|---|---|---|
| pollen_sc__dand2_1 | low-Vt | 4.23x - 8.93x | 810x - 1.37e+03x | 9.21e+03x - 1.17e+04x | 461x to 830x |
| pollen_sc__dand2_1 | dual-Vt | 0.511x - 1x | 1x - 65.2x | 1x - 1.02e+03x | 167x to 714x |
| pollen_sc__dand4_1 | low-Vt | 4.23x - 8.93x | 809x - 1.37e+03x | 9.2e+03x - 1.17e+04x | 461x to 830x |
| pollen_sc__dand4_1 | dual-Vt | 0.511x - 1x | 1x - 65.1x | 1x - 1.02e+03x | 167x to 714x |
| pollen_sc__dao21_1 | low-Vt | 0.000363x - 0.000481x | 1.05e+03x - 1.46e+03x | 7.57e+03x - 1.03e+04x | 461x to 830x |
| pollen_sc__dao21_1 | dual-Vt | 4.42e-05x - 6.71e-05x | 0.998x - 84.8x | 1x - 844x | 167x to 714x |
| pollen_sc__dao22_1 | low-Vt | 5.43x - 7.09x | 1.05e+03x - 1.46e+03x | 7.57e+03x - 1.03e+04x | 461x to 830x |
| pollen_sc__dao22_1 | dual-Vt | 0.655x - 0.99x | 1x - 84.9x | 1x - 844x | 167x to 714x |

## 3. Noise immunity (one DC noise voltage on every data input and on SLEEP, 50 % clock)

| cell | style | V at -40 C | V at 25 C | V at 100 C | degradation vs low-Vt % at -40 C | degradation vs low-Vt % at 25 C | degradation vs low-Vt % at 100 C |
|---|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 0.948 | 0.943 | 0.940 | 12.2 | 11.8 | 11.6 |
| pollen_sc__dand2_1_dvt | dvt | 1.022 | 1.027 | 1.036 | 5.4 | 4.0 | 2.5 |
| pollen_sc__dand2_1_lvt | lvt | 1.080 | 1.070 | 1.063 | - | - | - |
| pollen_sc__dand4_1 | sleep | 1.024 | 1.031 | 1.038 | 18.8 | 18.9 | 19.2 |
| pollen_sc__dand4_1_dvt | dvt | 1.182 | 1.214 | 1.247 | 6.3 | 4.6 | 2.9 |
| pollen_sc__dand4_1_lvt | lvt | 1.261 | 1.272 | 1.284 | - | - | - |
| pollen_sc__dao21_1 | sleep | 0.869 | 0.857 | 0.843 | 6.4 | 5.6 | 5.0 |
| pollen_sc__dao21_1_dvt | dvt | 0.883 | 0.875 | 0.868 | 4.9 | 3.7 | 2.2 |
| pollen_sc__dao21_1_lvt | lvt | 0.929 | 0.908 | 0.887 | - | - | - |
| pollen_sc__dao22_1 | sleep | 0.917 | 0.910 | 0.903 | 8.8 | 8.2 | 7.7 |
| pollen_sc__dao22_1_dvt | dvt | 0.952 | 0.954 | 0.955 | 5.2 | 3.7 | 2.3 |
| pollen_sc__dao22_1_lvt | lvt | 1.005 | 0.991 | 0.978 | - | - | - |
| pollen_sc__dor4_1 | sleep | 0.831 | 0.813 | 0.795 | - | - | - |

## 4a. Sleep/wake energy overhead, fJ: the idle period slept less the same idle period awake (min - max over the data vectors), and the SLEEP driver's part

| cell | overhead at -40 C | overhead at 25 C | overhead at 100 C | SLEEP driver at -40 C | SLEEP driver at 25 C | SLEEP driver at 100 C |
|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | 5.6 - 74.4 | 5.6 - 76.9 | 5.7 - 79.5 | 5.52 - 5.57 | 5.58 - 5.69 | 5.70 - 5.70 |
| pollen_sc__dand4_1 | 5.5 - 82.4 | 5.6 - 85.0 | 5.7 - 88.7 | 5.50 - 5.63 | 5.58 - 5.69 | 5.65 - 5.70 |
| pollen_sc__dao21_1 | 5.6 - 80.2 | 5.6 - 84.0 | 5.7 - 88.4 | 5.50 - 5.59 | 5.63 - 5.63 | 5.65 - 5.70 |
| pollen_sc__dao22_1 | 5.5 - 86.6 | 5.6 - 89.0 | 5.7 - 94.3 | 5.51 - 5.61 | 5.60 - 5.63 | 5.65 - 5.69 |
| pollen_sc__dor4_1 | 5.5 - 85.4 | 5.6 - 89.8 | 5.7 - 96.2 | 5.55 - 5.55 | 5.59 - 5.62 | 5.68 - 5.69 |

## 4b. Break-even idle cycles (min - max over the data vectors where sleeping saves leakage; 'never': sleeping saves no leakage at that temperature)

| sleep cell | vs | -40 C | 25 C | 100 C | paper (adder, 42 / 57) |
|---|---|---|---|---|---|
| pollen_sc__dand2_1 | low-Vt | 0 - 1.42e+06 | 0 - 5.81e+03 | 0 - 195 | 42 |
| pollen_sc__dand2_1 | dual-Vt | never | 6.85e+04 - 7.35e+04; never for 11 | 1.64e+03 - 1.76e+03; never for 11 | 57 |
| pollen_sc__dand4_1 | low-Vt | 0 - 1.57e+06 | 0 - 6.43e+03 | 0 - 217 | 42 |
| pollen_sc__dand4_1 | dual-Vt | never | 6.91e+04 - 8.12e+04; never for 1111 | 1.66e+03 - 1.97e+03; never for 1111 | 57 |
| pollen_sc__dao21_1 | low-Vt | never | 0 - 6.34e+03 | 0 - 216 | 42 |
| pollen_sc__dao21_1 | dual-Vt | never | 7.45e+04 - 7.94e+04; never for 001, 011, 101, 110, 111 | 1.81e+03 - 1.95e+03; never for 001, 011, 101, 110, 111 | 57 |
| pollen_sc__dao22_1 | low-Vt | 0 - 1.52e+06 | 0 - 6.73e+03 | 0 - 231 | 42 |
| pollen_sc__dao22_1 | dual-Vt | never | 7.47e+04 - 8.43e+04; never for 0011, 0111, 1011, 1100, 1101, 1110, 1111 | 1.82e+03 - 2.08e+03; never for 0011, 0111, 1011, 1100, 1101, 1110, 1111 | 57 |

## 5. Active mode (the longest branch evaluates every cycle): CLK-to-X delay (ps) and VPWR energy per cycle (fJ)

| cell | style | vector | delay at -40 C | delay at 25 C | delay at 100 C | energy at -40 C | energy at 25 C | energy at 100 C |
|---|---|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 11 | 143.6 | 146.7 | 151.1 | 67.9 | 69.8 | 72.2 |
| pollen_sc__dand2_1_dvt | dvt | 11 | 141.3 | 144.1 | 148.4 | 67.0 | 68.8 | 71.2 |
| pollen_sc__dand2_1_lvt | lvt | 11 | 152.3 | 168.1 | 184.1 | 80.2 | 83.1 | 87.1 |
| pollen_sc__dand4_1 | sleep | 1111 | 193.2 | 206.1 | 220.8 | 76.3 | 78.7 | 81.4 |
| pollen_sc__dand4_1_dvt | dvt | 1111 | 189.6 | 202.0 | 216.6 | 75.2 | 77.7 | 80.3 |
| pollen_sc__dand4_1_lvt | lvt | 1111 | 206.2 | 232.9 | 263.6 | 89.4 | 92.7 | 97.8 |
| pollen_sc__dao21_1 | sleep | 110 | 165.7 | 171.4 | 178.2 | 76.9 | 79.4 | 82.3 |
| pollen_sc__dao21_1_dvt | dvt | 110 | 155.7 | 160.5 | 166.7 | 71.5 | 74.0 | 76.7 |
| pollen_sc__dao21_1_lvt | lvt | 110 | 170.3 | 187.7 | 207.9 | 86.4 | 90.2 | 94.6 |
| pollen_sc__dao22_1 | sleep | 1100 | 166.1 | 171.8 | 178.7 | 77.0 | 79.6 | 82.4 |
| pollen_sc__dao22_1_dvt | dvt | 1100 | 157.3 | 162.2 | 168.4 | 71.9 | 74.4 | 77.1 |
| pollen_sc__dao22_1_lvt | lvt | 1100 | 171.7 | 189.2 | 209.5 | 86.8 | 90.6 | 95.0 |
| pollen_sc__dor4_1 | sleep | 1000 | 166.6 | 169.4 | 173.0 | 82.8 | 85.6 | 88.6 |

## 5b. Against the low-Vt cell of the same function (paper: 12 % to 21 % faster, 14.4 % to 14.6 % less power)

| cell | style | faster % at -40 C | faster % at 25 C | faster % at 100 C | less energy % at -40 C | less energy % at 25 C | less energy % at 100 C |
|---|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 5.7 | 12.7 | 17.9 | 15.4 | 16.1 | 17.0 |
| pollen_sc__dand2_1_dvt | dvt | 7.2 | 14.3 | 19.4 | 16.5 | 17.3 | 18.2 |
| pollen_sc__dand4_1 | sleep | 6.3 | 11.5 | 16.2 | 14.6 | 15.1 | 16.7 |
| pollen_sc__dand4_1_dvt | dvt | 8.1 | 13.3 | 17.8 | 15.8 | 16.2 | 17.9 |
| pollen_sc__dao21_1 | sleep | 2.7 | 8.7 | 14.3 | 11.1 | 11.9 | 13.0 |
| pollen_sc__dao21_1_dvt | dvt | 8.6 | 14.5 | 19.8 | 17.3 | 17.9 | 18.9 |
| pollen_sc__dao22_1 | sleep | 3.3 | 9.2 | 14.7 | 11.3 | 12.2 | 13.2 |
| pollen_sc__dao22_1_dvt | dvt | 8.4 | 14.3 | 19.6 | 17.2 | 17.8 | 18.8 |

## Notes

- per temperature (the three at once): one leakage op per cell, each in an ngspice of its own (one op over every cell's instances did not converge at -40 C), then one ngspice for the transient circuit (one tran) with the noise circuit (10 bisection trans) sourced into it; 447 cell instances of 13 cells per temperature; ngspice seconds (summed over the runs) -40 C 1347 s, 25 C 754 s, 100 C 758 s; the three temperatures took 360 s wall clock together
- corner tt models and 1.80 V at -40 C, 25 C, 100 C (temperature by .temp); clock 500 MHz, 50 % duty (the paper's 1 GHz is beyond the 4-high lvt stack at ss); X loaded with 10 fF. Sleep entry at ss is in the sign-off report (250 MHz clock)
- the paper (Kursun and Friedman) does not state the temperature of its simulations in the text; it only assumes that the junction temperature does not change during the standby mode. Its figures are for a whole 8-bit adder in 0.18 um at 1 GHz, ours for single SKY130 gates: they are shown beside ours, not as pass marks
- leakage: DC operating point with CLK (and SLEEP) held; the state after evaluation set by a nodeset on X and checked after the op. A vector that discharges the dynamic node puts the dual-Vt and the awake sleep cell in the same state as sleep, hence the 1.0x minimum ratio against dual-Vt (the paper's 167x-714x is for a whole adder, where some gate always keeps its dynamic node high)
- slept leakage, max over the sleep cells: -40 C 5.26e+04 pA, 25 C 4.54 pA, 100 C 17.8 pA. Between -40 C and 25 C it hardly changes: it is gate-induced drain leakage (GIDL) of the high-Vt precharge / keeper pfets (gate at VDD, drain on the discharged dynamic node), which the models make almost independent of temperature; subthreshold leakage takes over at the high temperature. At -40 C the dual-Vt cell in its low-leakage state leaks less than the slept cell (ratio < 1x: pollen_sc__dand2_1, pollen_sc__dand4_1, pollen_sc__dao21_1, pollen_sc__dao22_1) for some vectors
- sleep/wake overhead (4a): VPWR energy plus the SLEEP driver's energy from the idle start (0.05 ns before the last evaluation edge) to the end of the wake-up precharge, less the state's leakage over that window, slept minus awake (CLK gated high, SLEEP low), measured per vector and per temperature. Large (tens of fJ) for vectors that leave the dynamic node high: sleep discharges it and the wake-up precharge recharges it, and X rises and falls; small (about the SLEEP gate's 3 fJ) where the vector had discharged it anyway. In the idle periods SLEEP rises half a period after the clock edge, once every evaluation is over (the sleep-entry test raises it 0.1 ns after the edge: there, on a slow branch still evaluating, the sleep switch speeds up the discharge and would mix a change in the evaluation's own energy into the overhead). CLK driver energy is left out (the clock is gated the same way in every style)
- break-even (4b): N = (E_ovh(sleep cell, slept) - E_ovh(other cell)) / ((P_leak(other) - P_leak(slept)) * PERIOD) per vector, with the overheads and leakages of that temperature; 'never' where the comparison cell already sits in the low-leakage state, so sleeping saves nothing; 0 where the sleep cell's overhead is below the comparison cell's. The overhead changes by a few per cent from -40 C to 100 C while the leakage saved changes by orders of magnitude, so the break-even counts do too
- noise immunity: the sleep switch is a regular-Vt nfet_01v8 (SKY130 has no high-Vt nfet) and takes the same noise on its gate; where that switch turns on before the low-Vt stack conducts enough, it sets the noise immunity (the paper's high-Vt sleep switch did not). The trade of issue 15: the sleep cells were sized for speed (evaluation devices 0.82 um instead of 0.58, keepers 0.42-0.60 um instead of 0.60, output pfet 1.15 um instead of 1.00), which lowers the noise immunity; a longer sleep switch (L 0.40 instead of 0.15, weaker at the noise voltage as a high-Vt switch would be) buys part of it back, and each sleep cell's keeper was chosen so that its noise immunity stays within 10 % of the issue-6 cell's at 25 C (the sweep and its figures are in each cell's netlist.py). The _lvt and _dvt cells share the new sizes (the paper's rule) but have no sleep switch to trade: their noise immunity falls with the keeper
- the _lvt cells' pfets are 0.35 um long (the kit's minimum for pfet_01v8_lvt); every other common transistor has the same size in the three styles

## Findings

None.
