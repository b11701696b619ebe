# pollen-audit margins

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 9 | 0 | 0 | 86.79 |

Inputs: `cells` = `cells/* (kind domino)`, `netlists` = `build/pex/<name>.spice`, `corner` = `tt`, `clock_MHz` = `500`, `load_fF` = `10.0`

## Summary (tt, 1.80 V, 25 C; 500 MHz 50 % clock; X loaded with 10 fF)

| cell | style | 1. sleep entry (pass mark) | 2. max standby leakage | dual-Vt / sleep (paper 167x to 714x) | low-Vt / sleep (paper 461x to 830x) | 3. noise immunity (V) | degradation vs low-Vt % (paper 11.3 % to 14.9 %) | 4. break-even vs low-Vt, cycles (paper 42) | break-even vs dual-Vt, cycles (paper 57) | 5. CLK-to-X (ps) | energy/cycle (fJ) | faster than low-Vt % (paper 12 % to 21 %) | less energy than low-Vt % (paper 14.4 % to 14.6 % less) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | pass (314 ps) | 2.89e-12 A | - | - | 1.026 | - | - | - | 220 | 79.1 | - | - |
| pollen_sc__dand4_1 | sleep | pass (319 ps) | 2.89e-12 A | 1.0x - 97.5x | 1041x - 1662x | 1.089 | 35.2 | 0 - 7705 | 73752 - 83220 | 377 | 95.3 | 24.7 | 24.9 |
| pollen_sc__dand4_1_dvt | dvt | - | 2.82e-10 A | - | - | 1.565 | 6.9 | - | - | 356 | 91.6 | 28.7 | 27.8 |
| pollen_sc__dand4_1_lvt | lvt | - | 4.8e-09 A | - | - | 1.681 | - | - | - | 500 | 126.9 | - | - |
| pollen_sc__dao21_1 | sleep | pass (324 ps) | 2.89e-12 A | 1.0x - 98.0x | 1042x - 1662x | 0.927 | 13.0 | 0 - 7286 | 74919 - 78332 | 260 | 87.1 | 14.1 | 17.2 |
| pollen_sc__dao21_1_dvt | dvt | - | 2.83e-10 A | - | - | 1.015 | 4.8 | - | - | 248 | 84.0 | 17.9 | 20.1 |
| pollen_sc__dao21_1_lvt | lvt | - | 4.8e-09 A | - | - | 1.066 | - | - | - | 302 | 105.1 | - | - |
| pollen_sc__dao22_1 | sleep | pass (327 ps) | 2.88e-12 A | - | - | 0.975 | - | - | - | 242 | 86.4 | - | - |
| pollen_sc__dor4_1 | sleep | pass (338 ps) | 2.88e-12 A | - | - | 0.859 | - | - | - | 205 | 86.9 | - | - |

## 1. Sleep entry (CLK held high, SLEEP raised 0.1 ns after the edge; data inputs 0)

| cell | SLEEP (50 %) to X at 90 % VDD (ps) | limit: one period (ps) | result |
|---|---|---|---|
| pollen_sc__dand2_1 | 313.5 | 2000 | pass |
| pollen_sc__dand4_1 | 319.0 | 2000 | pass |
| pollen_sc__dao21_1 | 324.3 | 2000 | pass |
| pollen_sc__dao22_1 | 326.7 | 2000 | pass |
| pollen_sc__dor4_1 | 337.5 | 2000 | pass |

## 2. Standby leakage (VPWR), min / max over every data vector

| cell | style | min | max | awake (CLK high) / slept | dual-Vt / sleep (paper 167x to 714x) | low-Vt / sleep (paper 461x to 830x) |
|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 2.89e-12 A | 2.89e-12 A | 1.0x - 97.4x | - | - |
| pollen_sc__dand4_1 | sleep | 2.89e-12 A | 2.89e-12 A | 1.0x - 97.6x | 1.0x - 97.5x | 1041x - 1662x |
| pollen_sc__dand4_1_dvt | dvt | 2.88e-12 A | 2.82e-10 A | - | - | - |
| pollen_sc__dand4_1_lvt | lvt | 3.01e-09 A | 4.8e-09 A | - | - | - |
| pollen_sc__dao21_1 | sleep | 2.89e-12 A | 2.89e-12 A | 1.0x - 98.0x | 1.0x - 98.0x | 1042x - 1662x |
| pollen_sc__dao21_1_dvt | dvt | 2.88e-12 A | 2.83e-10 A | - | - | - |
| pollen_sc__dao21_1_lvt | lvt | 3.01e-09 A | 4.8e-09 A | - | - | - |
| pollen_sc__dao22_1 | sleep | 2.88e-12 A | 2.88e-12 A | 1.0x - 98.2x | - | - |
| pollen_sc__dor4_1 | sleep | 2.88e-12 A | 2.88e-12 A | 1.0x - 99.1x | - | - |

## 3. Noise immunity (one DC noise voltage on every data input and on SLEEP, 50 % clock)

| cell | style | noise immunity (V) | degradation vs low-Vt % (paper 11.3 % to 14.9 %) |
|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 1.026 | - |
| pollen_sc__dand4_1 | sleep | 1.089 | 35.2 |
| pollen_sc__dand4_1_dvt | dvt | 1.565 | 6.9 |
| pollen_sc__dand4_1_lvt | lvt | 1.681 | - |
| pollen_sc__dao21_1 | sleep | 0.927 | 13.0 |
| pollen_sc__dao21_1_dvt | dvt | 1.015 | 4.8 |
| pollen_sc__dao21_1_lvt | lvt | 1.066 | - |
| pollen_sc__dao22_1 | sleep | 0.975 | - |
| pollen_sc__dor4_1 | sleep | 0.859 | - |

## 4. Break-even idle cycles (min - max over the data vectors where sleeping saves leakage)

| cell | vs low-Vt (cycles) | paper | vs dual-Vt (cycles) | paper |
|---|---|---|---|---|
| pollen_sc__dand4_1 | 0 - 7705 | 42 | 73752 - 83220; never for 1111 | 57 |
| pollen_sc__dao21_1 | 0 - 7286 | 42 | 74919 - 78332; never for 001, 011, 101, 110, 111 | 57 |

## 5. Active mode (the longest branch evaluates every cycle)

| cell | style | vector | CLK-to-X delay (ps) | VPWR energy per cycle (fJ) | faster than low-Vt % (paper 12 % to 21 %) | less energy than low-Vt % (paper 14.4 % to 14.6 % less) |
|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | sleep | 11 | 220.0 | 79.1 | - | - |
| pollen_sc__dand4_1 | sleep | 1111 | 376.8 | 95.3 | 24.7 | 24.9 |
| pollen_sc__dand4_1_dvt | dvt | 1111 | 356.5 | 91.6 | 28.7 | 27.8 |
| pollen_sc__dand4_1_lvt | lvt | 1111 | 500.2 | 126.9 | - | - |
| pollen_sc__dao21_1 | sleep | 110 | 260.0 | 87.1 | 14.1 | 17.2 |
| pollen_sc__dao21_1_dvt | dvt | 110 | 248.2 | 84.0 | 17.9 | 20.1 |
| pollen_sc__dao21_1_lvt | lvt | 110 | 302.5 | 105.1 | - | - |
| pollen_sc__dao22_1 | sleep | 1100 | 242.1 | 86.4 | - | - |
| pollen_sc__dor4_1 | sleep | 1000 | 205.2 | 86.9 | - | - |

## Notes

- one ngspice process: the leakage circuit (op) and, sourced into the same process, the transient circuit (one tran, then 10 bisection trans); 263 cell instances of 9 cells; ngspice wall time 86 s
- corner tt (1.80 V, 25 C); clock 500 MHz, 50 % duty (the paper's 1 GHz is beyond the 4-high lvt stack at ss); X loaded with 10 fF. Sleep entry at ss is in the sign-off report (250 MHz clock)
- leakage: DC operating point with CLK (and SLEEP) held; the state after evaluation set by a nodeset on X and checked after the op. A vector that discharges the dynamic node puts the dual-Vt and the awake sleep cell in the same state as sleep, hence the 1.0x minimum ratio against dual-Vt (the paper's 167x-714x is for a whole adder, where some gate always keeps its dynamic node high)
- break-even energy: VPWR energy plus the SLEEP driver's energy from the idle start to the end of the wake-up precharge, less leakage over that window; CLK driver energy is left out (the clock is gated the same way in every style). 'never': vectors where the comparison cell already sits in the low-leakage state, so sleeping saves nothing. At 25 C the SKY130 leakage saved per 2 ns cycle (about 1e-18 J) is tiny beside the wake-up energy (tens of fJ), hence break-even counts of thousands (vs low-Vt) and tens of thousands (vs dual-Vt) of cycles, far above the paper's 42 / 57 (0.18 um, 1 GHz, much higher leakage); a vector where the sleep cell's overhead is below the comparison cell's breaks even at once (0)
- noise immunity: the sleep switch is a regular-Vt nfet_01v8 (SKY130 has no high-Vt nfet) and takes the same noise on its gate; where that switch turns on before the low-Vt stack conducts enough, it sets the noise immunity (the paper's high-Vt sleep switch did not)
- the _lvt cells' pfets are 0.35 um long (the kit's minimum for pfet_01v8_lvt); every other common transistor has the same size in the three styles

## Findings

None.
