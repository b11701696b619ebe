# pollen-audit char-vs-kit

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 6 | 6 | 6 | 29.37 |

Inputs: `cells` = `['sky130_fd_sc_hd__inv_1', 'sky130_fd_sc_hd__nand2_1', 'sky130_fd_sc_hd__and4_1', 'sky130_fd_sc_hd__a21o_1', 'sky130_fd_sc_hd__dfrtp_1', 'sky130_fd_sc_hd__dfstp_1']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60']`, `jobs` = `1`, `kit` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd (spice, mag, lib)`, `netlists` = `{'spice': '$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice subcircuits (devices only: no parasitic R or C, no source/drain areas)', 'pex': '$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag layouts extracted by Magic with R and C (as our cells)'}`

## Summary: the goals over every compared cell and corner (the targets read the spice column)

| figure | goal | spice: today | pex: today |
|---|---|---|---|
| median delay error | <= 3 % | 21.477 (not met) | 11.897 (not met) |
| max delay error | <= 10 % | 301.21 (not met) | 194.093 (not met) |
| median transition error | <= 3 % | 14.244 (not met) | 16.68 (not met) |
| max transition error | <= 10 % | 160.093 (not met) | 166.276 (not met) |
| max input capacitance error | <= 10 % | 50.96 (not met) | 32.42 (not met) |
| max setup/hold difference | <= 30 ps | 677.314 (not met) | 624.958 (not met) |

## Independent decks (hand-written ngspice, none of the characterizer's code) on the kit's inv_1 SPICE: the same point measured by a plain deck and by our characterizer, a pull-up of another threshold, and leakage with two gmin values

| corner | what | plain deck | our characterizer (spice) | kit's Liberty |
|---|---|---|---|---|
| tt_025C_1v80 | cell_rise at 0.122474 ns / 181.284 fF, pfet_01v8_hvt (the kit's SPICE) | 1.403 | 1.403 | 1.086 |
| tt_025C_1v80 | rise_transition at 0.122474 ns / 181.284 fF, pfet_01v8_hvt (the kit's SPICE) | 1.907 | 1.908 | 1.468 |
| tt_025C_1v80 | leakage !A (nW), op with gmin 1e-12 S | 0.003462 | - | 0.0001958 |
| tt_025C_1v80 | leakage !A (nW), op with gmin 1e-15 S | 0.000225 | - | 0.0001958 |
| tt_025C_1v80 | leakage A (nW), op with gmin 1e-12 S | 0.005965 | - | 0.01046 |
| tt_025C_1v80 | leakage A (nW), op with gmin 1e-15 S | 0.002728 | - | 0.01046 |
| tt_025C_1v80 | cell_rise at 0.122474 ns / 181.284 fF, pfet_01v8 (pull-up swapped) | 1.055 | - | 1.086 |
| tt_025C_1v80 | rise_transition at 0.122474 ns / 181.284 fF, pfet_01v8 (pull-up swapped) | 1.485 | - | 1.468 |
| ss_100C_1v60 | cell_rise at 0.223607 ns / 409.708 fF, pfet_01v8_hvt (the kit's SPICE) | 4.301 | 4.3 | 3.586 |
| ss_100C_1v60 | rise_transition at 0.223607 ns / 409.708 fF, pfet_01v8_hvt (the kit's SPICE) | 5.878 | 5.877 | 4.929 |
| ss_100C_1v60 | leakage !A (nW), op with gmin 1e-12 S | 0.007083 | - | 0.4081 |
| ss_100C_1v60 | leakage !A (nW), op with gmin 1e-15 S | 0.004526 | - | 0.4081 |
| ss_100C_1v60 | leakage A (nW), op with gmin 1e-12 S | 0.003665 | - | 7.645 |
| ss_100C_1v60 | leakage A (nW), op with gmin 1e-15 S | 0.001107 | - | 7.645 |
| ss_100C_1v60 | cell_rise at 0.223607 ns / 409.708 fF, pfet_01v8 (pull-up swapped) | 2.987 | - | 3.586 |
| ss_100C_1v60 | rise_transition at 0.223607 ns / 409.708 fF, pfet_01v8 (pull-up swapped) | 4.268 | - | 4.929 |

## spice: per table class, corner and cell (|error|: median, max; signed median: ours above (+) or below (-) the kit)

| class | corner | cell | values | median | max | signed median |
|---|---|---|---|---|---|---|
| delay | ss_100C_1v60 | a21o_1 | 294 | 24.09 % | 73.52 % | -24.04 % |
| delay | ss_100C_1v60 | and4_1 | 392 | 26.46 % | 50.23 % | -26.46 % |
| delay | ss_100C_1v60 | dfrtp_1 | 147 | 40.86 % | 56.78 % | -40.86 % |
| delay | ss_100C_1v60 | dfstp_1 | 147 | 43.54 % | 55.79 % | -43.54 % |
| delay | ss_100C_1v60 | inv_1 | 98 | 20.65 % | 127.42 % | -17.30 % |
| delay | ss_100C_1v60 | nand2_1 | 196 | 21.70 % | 109.12 % | -19.98 % |
| delay | tt_025C_1v80 | a21o_1 | 294 | 15.39 % | 49.80 % | -11.72 % |
| delay | tt_025C_1v80 | and4_1 | 392 | 15.64 % | 34.07 % | -15.64 % |
| delay | tt_025C_1v80 | dfrtp_1 | 147 | 28.64 % | 48.95 % | -28.64 % |
| delay | tt_025C_1v80 | dfstp_1 | 147 | 32.85 % | 47.52 % | -32.85 % |
| delay | tt_025C_1v80 | inv_1 | 98 | 16.32 % | 301.21 % | -3.92 % |
| delay | tt_025C_1v80 | nand2_1 | 196 | 8.64 % | 186.62 % | +2.01 % |
| transition | ss_100C_1v60 | a21o_1 | 294 | 18.59 % | 160.09 % | -10.57 % |
| transition | ss_100C_1v60 | and4_1 | 392 | 19.94 % | 83.95 % | -18.58 % |
| transition | ss_100C_1v60 | dfrtp_1 | 147 | 28.03 % | 48.84 % | -28.03 % |
| transition | ss_100C_1v60 | dfstp_1 | 147 | 23.32 % | 52.15 % | -23.32 % |
| transition | ss_100C_1v60 | inv_1 | 98 | 16.19 % | 57.40 % | -11.35 % |
| transition | ss_100C_1v60 | nand2_1 | 196 | 11.52 % | 48.97 % | -11.38 % |
| transition | tt_025C_1v80 | a21o_1 | 294 | 16.58 % | 108.90 % | +3.88 % |
| transition | tt_025C_1v80 | and4_1 | 392 | 12.23 % | 64.66 % | -0.38 % |
| transition | tt_025C_1v80 | dfrtp_1 | 147 | 14.98 % | 32.32 % | -11.77 % |
| transition | tt_025C_1v80 | dfstp_1 | 147 | 12.77 % | 39.43 % | +0.11 % |
| transition | tt_025C_1v80 | inv_1 | 98 | 6.61 % | 32.04 % | -1.07 % |
| transition | tt_025C_1v80 | nand2_1 | 196 | 5.56 % | 27.63 % | +2.96 % |
| setup/hold | ss_100C_1v60 | dfrtp_1 | 36 | 254.08 ps | 544.18 ps | +3.88 ps |
| setup/hold | ss_100C_1v60 | dfstp_1 | 36 | 302.60 ps | 677.31 ps | -12.70 ps |
| setup/hold | tt_025C_1v80 | dfrtp_1 | 36 | 42.40 ps | 113.11 ps | -4.92 ps |
| setup/hold | tt_025C_1v80 | dfstp_1 | 36 | 42.71 ps | 139.32 ps | -2.87 ps |
| recovery/removal/mpw | ss_100C_1v60 | dfrtp_1 | 27 | 445.92 ps | 1073.81 ps | -0.33 ps |
| recovery/removal/mpw | ss_100C_1v60 | dfstp_1 | 27 | 233.56 ps | 834.12 ps | -0.33 ps |
| recovery/removal/mpw | tt_025C_1v80 | dfrtp_1 | 27 | 157.05 ps | 357.92 ps | -0.03 ps |
| recovery/removal/mpw | tt_025C_1v80 | dfstp_1 | 27 | 94.00 ps | 217.35 ps | -0.03 ps |

## spice: per cell and table

| corner | cell | arc | timing type | table | median |err| | max |err| | worst entry: ours vs kit (ns) |
|---|---|---|---|---|---|---|---|
| ss_100C_1v60 | a21o_1 | A1->X | combinational | cell_fall | 23.36 % | 40.60 % | [0][0] 0.136 vs 0.229 |
| ss_100C_1v60 | a21o_1 | A1->X | combinational | cell_rise | 21.96 % | 57.64 % | [6][0] 0.382 vs 0.9017 |
| ss_100C_1v60 | a21o_1 | A1->X | combinational | fall_transition | 20.42 % | 110.48 % | [6][1] 0.2519 vs 0.1197 |
| ss_100C_1v60 | a21o_1 | A1->X | combinational | rise_transition | 10.02 % | 70.97 % | [6][2] 0.2649 vs 0.1549 |
| ss_100C_1v60 | a21o_1 | A2->X | combinational | cell_fall | 21.09 % | 38.06 % | [0][0] 0.1599 vs 0.2582 |
| ss_100C_1v60 | a21o_1 | A2->X | combinational | cell_rise | 22.93 % | 62.05 % | [6][0] 0.3895 vs 1.026 |
| ss_100C_1v60 | a21o_1 | A2->X | combinational | fall_transition | 20.87 % | 160.09 % | [6][0] 0.244 vs 0.09381 |
| ss_100C_1v60 | a21o_1 | A2->X | combinational | rise_transition | 10.08 % | 79.13 % | [6][2] 0.2664 vs 0.1487 |
| ss_100C_1v60 | a21o_1 | B1->X | combinational | cell_fall | 28.73 % | 59.59 % | [0][0] 0.09207 vs 0.2278 |
| ss_100C_1v60 | a21o_1 | B1->X | combinational | cell_rise | 22.83 % | 73.52 % | [6][0] 0.1711 vs 0.6462 |
| ss_100C_1v60 | a21o_1 | B1->X | combinational | fall_transition | 21.98 % | 139.56 % | [6][0] 0.2516 vs 0.105 |
| ss_100C_1v60 | a21o_1 | B1->X | combinational | rise_transition | 9.57 % | 44.66 % | [0][0] 0.01768 vs 0.03195 |
| ss_100C_1v60 | and4_1 | A->X | combinational | cell_fall | 23.74 % | 46.33 % | [0][0] 0.1294 vs 0.2411 |
| ss_100C_1v60 | and4_1 | A->X | combinational | cell_rise | 29.90 % | 50.23 % | [6][0] 0.5873 vs 1.18 |
| ss_100C_1v60 | and4_1 | A->X | combinational | fall_transition | 20.58 % | 83.28 % | [6][0] 0.2522 vs 0.1376 |
| ss_100C_1v60 | and4_1 | A->X | combinational | rise_transition | 5.49 % | 43.44 % | [0][0] 0.03796 vs 0.06712 |
| ss_100C_1v60 | and4_1 | B->X | combinational | cell_fall | 25.11 % | 47.80 % | [0][0] 0.1504 vs 0.2882 |
| ss_100C_1v60 | and4_1 | B->X | combinational | cell_rise | 28.43 % | 43.71 % | [6][0] 0.6637 vs 1.179 |
| ss_100C_1v60 | and4_1 | B->X | combinational | fall_transition | 23.21 % | 50.99 % | [0][0] 0.02409 vs 0.04916 |
| ss_100C_1v60 | and4_1 | B->X | combinational | rise_transition | 5.38 % | 72.76 % | [6][0] 0.2504 vs 0.1449 |
| ss_100C_1v60 | and4_1 | C->X | combinational | cell_fall | 24.89 % | 46.80 % | [0][0] 0.168 vs 0.3158 |
| ss_100C_1v60 | and4_1 | C->X | combinational | cell_rise | 27.32 % | 42.70 % | [6][0] 0.6566 vs 1.146 |
| ss_100C_1v60 | and4_1 | C->X | combinational | fall_transition | 23.45 % | 80.82 % | [6][0] 0.2266 vs 0.1253 |
| ss_100C_1v60 | and4_1 | C->X | combinational | rise_transition | 8.05 % | 83.95 % | [6][0] 0.2463 vs 0.1339 |
| ss_100C_1v60 | and4_1 | D->X | combinational | cell_fall | 24.41 % | 46.07 % | [0][0] 0.1813 vs 0.3362 |
| ss_100C_1v60 | and4_1 | D->X | combinational | cell_rise | 28.73 % | 43.52 % | [6][0] 0.6298 vs 1.115 |
| ss_100C_1v60 | and4_1 | D->X | combinational | fall_transition | 23.39 % | 70.46 % | [6][1] 0.2273 vs 0.1333 |
| ss_100C_1v60 | and4_1 | D->X | combinational | rise_transition | 10.31 % | 83.40 % | [6][0] 0.2179 vs 0.1188 |
| ss_100C_1v60 | dfrtp_1 | CLK->CLK | min_pulse_width | fall_constraint | 0.33 ps | 312.83 ps | [0][0] 0.1514 vs 0.4642 |
| ss_100C_1v60 | dfrtp_1 | CLK->CLK | min_pulse_width | rise_constraint | 0.33 ps | 200.71 ps | [0][0] 0.1251 vs 0.3258 |
| ss_100C_1v60 | dfrtp_1 | CLK->D | setup_rising | fall_constraint | 250.13 ps | 492.84 ps | [2][0] -0.2449 vs -0.7377 |
| ss_100C_1v60 | dfrtp_1 | CLK->D | setup_rising | rise_constraint | 243.01 ps | 498.02 ps | [2][0] -0.02365 vs -0.5217 |
| ss_100C_1v60 | dfrtp_1 | CLK->D | hold_rising | fall_constraint | 282.71 ps | 544.18 ps | [2][0] 0.3001 vs 0.8443 |
| ss_100C_1v60 | dfrtp_1 | CLK->D | hold_rising | rise_constraint | 275.31 ps | 526.03 ps | [2][0] 0.01429 vs 0.5403 |
| ss_100C_1v60 | dfrtp_1 | CLK->Q | rising_edge | cell_fall | 47.85 % | 56.78 % | [6][0] 0.7814 vs 1.808 |
| ss_100C_1v60 | dfrtp_1 | CLK->Q | rising_edge | cell_rise | 41.21 % | 54.11 % | [6][0] 0.8101 vs 1.765 |
| ss_100C_1v60 | dfrtp_1 | CLK->Q | rising_edge | fall_transition | 33.57 % | 47.56 % | [0][0] 0.02852 vs 0.05439 |
| ss_100C_1v60 | dfrtp_1 | CLK->Q | rising_edge | rise_transition | 8.10 % | 42.24 % | [0][0] 0.02958 vs 0.05121 |
| ss_100C_1v60 | dfrtp_1 | RESET_B->Q | clear | cell_fall | 28.64 % | 49.99 % | [0][0] 0.1698 vs 0.3396 |
| ss_100C_1v60 | dfrtp_1 | RESET_B->Q | clear | fall_transition | 29.25 % | 48.84 % | [0][0] 0.03007 vs 0.05878 |
| ss_100C_1v60 | dfrtp_1 | CLK->RESET_B | recovery_rising | rise_constraint | 706.62 ps | 1073.81 ps | [2][2] 0.7389 vs -0.3349 |
| ss_100C_1v60 | dfrtp_1 | CLK->RESET_B | removal_rising | rise_constraint | 704.71 ps | 1058.16 ps | [2][2] 2.031 vs 3.089 |
| ss_100C_1v60 | dfrtp_1 | RESET_B->RESET_B | min_pulse_width | fall_constraint | 0.33 ps | 185.35 ps | [0][0] 0.1866 vs 0.3719 |
| ss_100C_1v60 | dfstp_1 | CLK->CLK | min_pulse_width | fall_constraint | 0.33 ps | 255.30 ps | [0][0] 0.1529 vs 0.4082 |
| ss_100C_1v60 | dfstp_1 | CLK->CLK | min_pulse_width | rise_constraint | 0.33 ps | 443.02 ps | [0][0] 0.3096 vs 0.7526 |
| ss_100C_1v60 | dfstp_1 | CLK->D | setup_rising | fall_constraint | 295.27 ps | 647.86 ps | [2][2] 0.7231 vs 0.07524 |
| ss_100C_1v60 | dfstp_1 | CLK->D | setup_rising | rise_constraint | 236.74 ps | 654.26 ps | [0][2] 0.3365 vs 0.9908 |
| ss_100C_1v60 | dfstp_1 | CLK->D | hold_rising | fall_constraint | 347.86 ps | 677.31 ps | [2][2] -0.6332 vs 0.04411 |
| ss_100C_1v60 | dfstp_1 | CLK->D | hold_rising | rise_constraint | 267.44 ps | 656.88 ps | [0][2] -0.1779 vs -0.8348 |
| ss_100C_1v60 | dfstp_1 | CLK->Q | rising_edge | cell_fall | 46.52 % | 55.79 % | [6][0] 0.7938 vs 1.795 |
| ss_100C_1v60 | dfstp_1 | CLK->Q | rising_edge | cell_rise | 45.04 % | 52.93 % | [6][0] 1.025 vs 2.178 |
| ss_100C_1v60 | dfstp_1 | CLK->Q | rising_edge | fall_transition | 29.49 % | 48.05 % | [0][0] 0.01776 vs 0.03418 |
| ss_100C_1v60 | dfstp_1 | CLK->Q | rising_edge | rise_transition | 4.48 % | 52.15 % | [0][0] 0.0269 vs 0.05622 |
| ss_100C_1v60 | dfstp_1 | SET_B->Q | preset | cell_rise | 27.76 % | 54.44 % | [0][0] 0.2886 vs 0.6335 |
| ss_100C_1v60 | dfstp_1 | SET_B->Q | preset | rise_transition | 3.10 % | 41.49 % | [0][0] 0.02246 vs 0.03839 |
| ss_100C_1v60 | dfstp_1 | CLK->SET_B | recovery_rising | rise_constraint | 360.68 ps | 829.80 ps | [2][0] -0.5836 vs -1.413 |
| ss_100C_1v60 | dfstp_1 | CLK->SET_B | removal_rising | rise_constraint | 378.64 ps | 834.12 ps | [2][0] 0.5961 vs 1.43 |
| ss_100C_1v60 | dfstp_1 | SET_B->SET_B | min_pulse_width | fall_constraint | 0.33 ps | 163.23 ps | [0][0] 0.1807 vs 0.3439 |
| ss_100C_1v60 | inv_1 | A->Y | combinational | cell_fall | 25.43 % | 123.88 % | [6][0] -0.1257 vs 0.5264 |
| ss_100C_1v60 | inv_1 | A->Y | combinational | cell_rise | 16.46 % | 127.42 % | [6][0] 0.6177 vs 0.2716 |
| ss_100C_1v60 | inv_1 | A->Y | combinational | fall_transition | 22.50 % | 57.40 % | [0][0] 0.007107 vs 0.01668 |
| ss_100C_1v60 | inv_1 | A->Y | combinational | rise_transition | 15.56 % | 34.85 % | [0][0] 0.01581 vs 0.02427 |
| ss_100C_1v60 | nand2_1 | A->Y | combinational | cell_fall | 26.77 % | 109.12 % | [6][0] -0.04477 vs 0.4906 |
| ss_100C_1v60 | nand2_1 | A->Y | combinational | cell_rise | 3.66 % | 43.48 % | [6][0] 0.6482 vs 0.4518 |
| ss_100C_1v60 | nand2_1 | A->Y | combinational | fall_transition | 23.11 % | 48.91 % | [0][0] 0.01756 vs 0.03437 |
| ss_100C_1v60 | nand2_1 | A->Y | combinational | rise_transition | 3.92 % | 34.40 % | [0][0] 0.01968 vs 0.03 |
| ss_100C_1v60 | nand2_1 | B->Y | combinational | cell_fall | 28.06 % | 97.39 % | [6][0] 0.0147 vs 0.5623 |
| ss_100C_1v60 | nand2_1 | B->Y | combinational | cell_rise | 3.48 % | 31.42 % | [6][0] 0.8018 vs 0.6101 |
| ss_100C_1v60 | nand2_1 | B->Y | combinational | fall_transition | 23.09 % | 48.97 % | [0][0] 0.01755 vs 0.03439 |
| ss_100C_1v60 | nand2_1 | B->Y | combinational | rise_transition | 3.58 % | 27.72 % | [0][0] 0.02799 vs 0.03873 |
| tt_025C_1v80 | a21o_1 | A1->X | combinational | cell_fall | 13.65 % | 24.82 % | [0][0] 0.09078 vs 0.1208 |
| tt_025C_1v80 | a21o_1 | A1->X | combinational | cell_rise | 13.36 % | 23.26 % | [0][6] 1.367 vs 1.109 |
| tt_025C_1v80 | a21o_1 | A1->X | combinational | fall_transition | 7.85 % | 94.71 % | [6][0] 0.07746 vs 0.03978 |
| tt_025C_1v80 | a21o_1 | A1->X | combinational | rise_transition | 22.29 % | 90.53 % | [6][0] 0.08001 vs 0.04199 |
| tt_025C_1v80 | a21o_1 | A2->X | combinational | cell_fall | 10.21 % | 23.39 % | [0][0] 0.1077 vs 0.1406 |
| tt_025C_1v80 | a21o_1 | A2->X | combinational | cell_rise | 14.93 % | 27.86 % | [6][0] 0.1563 vs 0.2166 |
| tt_025C_1v80 | a21o_1 | A2->X | combinational | fall_transition | 9.95 % | 108.90 % | [6][0] 0.08229 vs 0.03939 |
| tt_025C_1v80 | a21o_1 | A2->X | combinational | rise_transition | 22.36 % | 72.54 % | [6][1] 0.08181 vs 0.04742 |
| tt_025C_1v80 | a21o_1 | B1->X | combinational | cell_fall | 24.68 % | 49.80 % | [0][0] 0.06098 vs 0.1215 |
| tt_025C_1v80 | a21o_1 | B1->X | combinational | cell_rise | 19.08 % | 49.40 % | [6][0] 0.05479 vs 0.1083 |
| tt_025C_1v80 | a21o_1 | B1->X | combinational | fall_transition | 8.64 % | 47.97 % | [0][0] 0.0116 vs 0.02229 |
| tt_025C_1v80 | a21o_1 | B1->X | combinational | rise_transition | 21.85 % | 64.47 % | [6][0] 0.08553 vs 0.052 |
| tt_025C_1v80 | and4_1 | A->X | combinational | cell_fall | 13.09 % | 28.81 % | [0][0] 0.07991 vs 0.1122 |
| tt_025C_1v80 | and4_1 | A->X | combinational | cell_rise | 16.70 % | 34.07 % | [6][0] 0.2106 vs 0.3194 |
| tt_025C_1v80 | and4_1 | A->X | combinational | fall_transition | 6.72 % | 59.69 % | [6][0] 0.08477 vs 0.05308 |
| tt_025C_1v80 | and4_1 | A->X | combinational | rise_transition | 12.66 % | 40.01 % | [6][0] 0.08646 vs 0.06175 |
| tt_025C_1v80 | and4_1 | B->X | combinational | cell_fall | 16.46 % | 30.68 % | [0][0] 0.09378 vs 0.1353 |
| tt_025C_1v80 | and4_1 | B->X | combinational | cell_rise | 15.59 % | 28.95 % | [0][0] 0.09531 vs 0.1341 |
| tt_025C_1v80 | and4_1 | B->X | combinational | fall_transition | 8.26 % | 43.20 % | [6][0] 0.07478 vs 0.05222 |
| tt_025C_1v80 | and4_1 | B->X | combinational | rise_transition | 12.70 % | 31.75 % | [0][0] 0.02375 vs 0.0348 |
| tt_025C_1v80 | and4_1 | C->X | combinational | cell_fall | 15.87 % | 29.47 % | [0][0] 0.1053 vs 0.1493 |
| tt_025C_1v80 | and4_1 | C->X | combinational | cell_rise | 15.03 % | 27.69 % | [0][0] 0.1016 vs 0.1405 |
| tt_025C_1v80 | and4_1 | C->X | combinational | fall_transition | 8.86 % | 46.66 % | [6][1] 0.08448 vs 0.0576 |
| tt_025C_1v80 | and4_1 | C->X | combinational | rise_transition | 12.66 % | 44.72 % | [6][0] 0.082 vs 0.05666 |
| tt_025C_1v80 | and4_1 | D->X | combinational | cell_fall | 15.13 % | 28.25 % | [0][0] 0.1141 vs 0.159 |
| tt_025C_1v80 | and4_1 | D->X | combinational | cell_rise | 16.17 % | 30.02 % | [6][0] 0.1979 vs 0.2828 |
| tt_025C_1v80 | and4_1 | D->X | combinational | fall_transition | 11.28 % | 56.03 % | [6][0] 0.07966 vs 0.05105 |
| tt_025C_1v80 | and4_1 | D->X | combinational | rise_transition | 12.93 % | 64.66 % | [6][0] 0.08587 vs 0.05215 |
| tt_025C_1v80 | dfrtp_1 | CLK->CLK | min_pulse_width | fall_constraint | 0.03 ps | 120.52 ps | [0][0] 0.08991 vs 0.2104 |
| tt_025C_1v80 | dfrtp_1 | CLK->CLK | min_pulse_width | rise_constraint | 0.03 ps | 80.61 ps | [0][0] 0.0738 vs 0.1544 |
| tt_025C_1v80 | dfrtp_1 | CLK->D | setup_rising | fall_constraint | 31.61 ps | 98.36 ps | [2][0] 0.007796 vs -0.09056 |
| tt_025C_1v80 | dfrtp_1 | CLK->D | setup_rising | rise_constraint | 44.96 ps | 92.49 ps | [2][0] 0.04465 vs -0.04784 |
| tt_025C_1v80 | dfrtp_1 | CLK->D | hold_rising | fall_constraint | 45.14 ps | 113.11 ps | [2][0] 0.0376 vs 0.1507 |
| tt_025C_1v80 | dfrtp_1 | CLK->D | hold_rising | rise_constraint | 41.80 ps | 104.10 ps | [2][0] -0.04372 vs 0.06038 |
| tt_025C_1v80 | dfrtp_1 | CLK->Q | rising_edge | cell_fall | 37.83 % | 48.95 % | [6][0] 0.2862 vs 0.5607 |
| tt_025C_1v80 | dfrtp_1 | CLK->Q | rising_edge | cell_rise | 31.43 % | 47.11 % | [6][0] 0.2827 vs 0.5345 |
| tt_025C_1v80 | dfrtp_1 | CLK->Q | rising_edge | fall_transition | 14.25 % | 32.32 % | [0][0] 0.01869 vs 0.02762 |
| tt_025C_1v80 | dfrtp_1 | CLK->Q | rising_edge | rise_transition | 19.42 % | 29.69 % | [0][0] 0.01965 vs 0.02795 |
| tt_025C_1v80 | dfrtp_1 | RESET_B->Q | clear | cell_fall | 17.83 % | 34.10 % | [0][0] 0.1045 vs 0.1586 |
| tt_025C_1v80 | dfrtp_1 | RESET_B->Q | clear | fall_transition | 15.26 % | 31.79 % | [0][0] 0.02067 vs 0.0303 |
| tt_025C_1v80 | dfrtp_1 | CLK->RESET_B | recovery_rising | rise_constraint | 248.07 ps | 357.92 ps | [2][2] 0.1817 vs -0.1762 |
| tt_025C_1v80 | dfrtp_1 | CLK->RESET_B | removal_rising | rise_constraint | 177.13 ps | 262.67 ps | [2][0] 0.2921 vs 0.5548 |
| tt_025C_1v80 | dfrtp_1 | RESET_B->RESET_B | min_pulse_width | fall_constraint | 0.03 ps | 67.47 ps | [0][0] 0.1133 vs 0.1808 |
| tt_025C_1v80 | dfstp_1 | CLK->CLK | min_pulse_width | fall_constraint | 0.03 ps | 101.84 ps | [0][0] 0.08991 vs 0.1918 |
| tt_025C_1v80 | dfstp_1 | CLK->CLK | min_pulse_width | rise_constraint | 0.03 ps | 150.57 ps | [0][0] 0.1763 vs 0.3269 |
| tt_025C_1v80 | dfstp_1 | CLK->D | setup_rising | fall_constraint | 32.90 ps | 121.07 ps | [2][2] 0.355 vs 0.2339 |
| tt_025C_1v80 | dfstp_1 | CLK->D | setup_rising | rise_constraint | 38.02 ps | 135.18 ps | [0][2] 0.1022 vs 0.2374 |
| tt_025C_1v80 | dfstp_1 | CLK->D | hold_rising | fall_constraint | 47.91 ps | 126.53 ps | [2][2] -0.2881 vs -0.1616 |
| tt_025C_1v80 | dfstp_1 | CLK->D | hold_rising | rise_constraint | 48.54 ps | 139.32 ps | [0][2] -0.05622 vs -0.1955 |
| tt_025C_1v80 | dfstp_1 | CLK->Q | rising_edge | cell_fall | 36.85 % | 47.52 % | [6][0] 0.2954 vs 0.5629 |
| tt_025C_1v80 | dfstp_1 | CLK->Q | rising_edge | cell_rise | 33.37 % | 44.59 % | [6][0] 0.3913 vs 0.7062 |
| tt_025C_1v80 | dfstp_1 | CLK->Q | rising_edge | fall_transition | 9.64 % | 30.93 % | [0][0] 0.01239 vs 0.01794 |
| tt_025C_1v80 | dfstp_1 | CLK->Q | rising_edge | rise_transition | 14.49 % | 39.43 % | [0][0] 0.01874 vs 0.03094 |
| tt_025C_1v80 | dfstp_1 | SET_B->Q | preset | cell_rise | 22.39 % | 43.34 % | [0][0] 0.1768 vs 0.312 |
| tt_025C_1v80 | dfstp_1 | SET_B->Q | preset | rise_transition | 15.08 % | 28.61 % | [0][0] 0.01577 vs 0.02209 |
| tt_025C_1v80 | dfstp_1 | CLK->SET_B | recovery_rising | rise_constraint | 110.15 ps | 213.99 ps | [2][0] -0.161 vs -0.375 |
| tt_025C_1v80 | dfstp_1 | CLK->SET_B | removal_rising | rise_constraint | 113.70 ps | 217.35 ps | [2][0] 0.1714 vs 0.3888 |
| tt_025C_1v80 | dfstp_1 | SET_B->SET_B | min_pulse_width | fall_constraint | 0.03 ps | 100.02 ps | [0][0] 0.1148 vs 0.2148 |
| tt_025C_1v80 | inv_1 | A->Y | combinational | cell_fall | 11.10 % | 301.21 % | [6][0] -0.06388 vs 0.03175 |
| tt_025C_1v80 | inv_1 | A->Y | combinational | cell_rise | 18.75 % | 34.92 % | [6][1] 0.2922 vs 0.2166 |
| tt_025C_1v80 | inv_1 | A->Y | combinational | fall_transition | 4.89 % | 32.04 % | [0][0] 0.004602 vs 0.007806 |
| tt_025C_1v80 | inv_1 | A->Y | combinational | rise_transition | 11.96 % | 29.98 % | [3][6] 1.908 vs 1.468 |
| tt_025C_1v80 | nand2_1 | A->Y | combinational | cell_fall | 5.02 % | 186.62 % | [6][0] -0.02877 vs 0.03321 |
| tt_025C_1v80 | nand2_1 | A->Y | combinational | cell_rise | 10.12 % | 19.04 % | [3][6] 1.298 vs 1.09 |
| tt_025C_1v80 | nand2_1 | A->Y | combinational | fall_transition | 4.78 % | 27.58 % | [0][0] 0.01041 vs 0.01438 |
| tt_025C_1v80 | nand2_1 | A->Y | combinational | rise_transition | 10.03 % | 21.23 % | [0][0] 0.014 vs 0.01777 |
| tt_025C_1v80 | nand2_1 | B->Y | combinational | cell_fall | 5.38 % | 121.59 % | [6][0] -0.01115 vs 0.05164 |
| tt_025C_1v80 | nand2_1 | B->Y | combinational | cell_rise | 9.36 % | 19.49 % | [0][6] 1.253 vs 1.049 |
| tt_025C_1v80 | nand2_1 | B->Y | combinational | fall_transition | 4.07 % | 27.63 % | [0][0] 0.01041 vs 0.01438 |
| tt_025C_1v80 | nand2_1 | B->Y | combinational | rise_transition | 10.95 % | 20.19 % | [1][6] 1.764 vs 1.468 |

## spice: input capacitance (pF)

| corner | cell | pin | attribute | ours | kit | error |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | a21o_1 | A1 | capacitance | 0.00186 | 0.00240 | -22.7 % |
| ss_100C_1v60 | a21o_1 | A1 | rise_capacitance | 0.00192 | 0.00246 | -22.0 % |
| ss_100C_1v60 | a21o_1 | A1 | fall_capacitance | 0.00180 | 0.00234 | -23.4 % |
| ss_100C_1v60 | a21o_1 | A2 | capacitance | 0.00184 | 0.00234 | -21.7 % |
| ss_100C_1v60 | a21o_1 | A2 | rise_capacitance | 0.00191 | 0.00243 | -21.5 % |
| ss_100C_1v60 | a21o_1 | A2 | fall_capacitance | 0.00177 | 0.00226 | -21.8 % |
| ss_100C_1v60 | a21o_1 | B1 | capacitance | 0.00188 | 0.00243 | -22.8 % |
| ss_100C_1v60 | a21o_1 | B1 | rise_capacitance | 0.00198 | 0.00257 | -22.7 % |
| ss_100C_1v60 | a21o_1 | B1 | fall_capacitance | 0.00178 | 0.00230 | -22.9 % |
| ss_100C_1v60 | and4_1 | A | capacitance | 0.00090 | 0.00147 | -39.2 % |
| ss_100C_1v60 | and4_1 | A | rise_capacitance | 0.00088 | 0.00148 | -40.9 % |
| ss_100C_1v60 | and4_1 | A | fall_capacitance | 0.00092 | 0.00146 | -37.4 % |
| ss_100C_1v60 | and4_1 | B | capacitance | 0.00090 | 0.00149 | -39.8 % |
| ss_100C_1v60 | and4_1 | B | rise_capacitance | 0.00090 | 0.00151 | -40.7 % |
| ss_100C_1v60 | and4_1 | B | fall_capacitance | 0.00090 | 0.00147 | -38.9 % |
| ss_100C_1v60 | and4_1 | C | capacitance | 0.00091 | 0.00148 | -38.4 % |
| ss_100C_1v60 | and4_1 | C | rise_capacitance | 0.00094 | 0.00151 | -37.8 % |
| ss_100C_1v60 | and4_1 | C | fall_capacitance | 0.00089 | 0.00146 | -39.0 % |
| ss_100C_1v60 | and4_1 | D | capacitance | 0.00093 | 0.00150 | -38.2 % |
| ss_100C_1v60 | and4_1 | D | rise_capacitance | 0.00097 | 0.00154 | -37.0 % |
| ss_100C_1v60 | and4_1 | D | fall_capacitance | 0.00088 | 0.00146 | -39.5 % |
| ss_100C_1v60 | dfrtp_1 | CLK | capacitance | 0.00122 | 0.00169 | -27.8 % |
| ss_100C_1v60 | dfrtp_1 | CLK | rise_capacitance | 0.00128 | 0.00177 | -27.7 % |
| ss_100C_1v60 | dfrtp_1 | CLK | fall_capacitance | 0.00117 | 0.00162 | -28.0 % |
| ss_100C_1v60 | dfrtp_1 | D | capacitance | 0.00094 | 0.00185 | -49.1 % |
| ss_100C_1v60 | dfrtp_1 | D | rise_capacitance | 0.00098 | 0.00185 | -47.3 % |
| ss_100C_1v60 | dfrtp_1 | D | fall_capacitance | 0.00090 | 0.00184 | -51.0 % |
| ss_100C_1v60 | dfrtp_1 | RESET_B | capacitance | 0.00181 | 0.00325 | -44.2 % |
| ss_100C_1v60 | dfrtp_1 | RESET_B | rise_capacitance | 0.00181 | 0.00327 | -44.5 % |
| ss_100C_1v60 | dfrtp_1 | RESET_B | fall_capacitance | 0.00181 | 0.00323 | -43.9 % |
| ss_100C_1v60 | dfstp_1 | CLK | capacitance | 0.00122 | 0.00169 | -27.9 % |
| ss_100C_1v60 | dfstp_1 | CLK | rise_capacitance | 0.00128 | 0.00179 | -28.2 % |
| ss_100C_1v60 | dfstp_1 | CLK | fall_capacitance | 0.00116 | 0.00160 | -27.5 % |
| ss_100C_1v60 | dfstp_1 | D | capacitance | 0.00170 | 0.00232 | -26.6 % |
| ss_100C_1v60 | dfstp_1 | D | rise_capacitance | 0.00176 | 0.00239 | -26.4 % |
| ss_100C_1v60 | dfstp_1 | D | fall_capacitance | 0.00164 | 0.00225 | -26.8 % |
| ss_100C_1v60 | dfstp_1 | SET_B | capacitance | 0.00181 | 0.00315 | -42.5 % |
| ss_100C_1v60 | dfstp_1 | SET_B | rise_capacitance | 0.00181 | 0.00309 | -41.3 % |
| ss_100C_1v60 | dfstp_1 | SET_B | fall_capacitance | 0.00181 | 0.00322 | -43.7 % |
| ss_100C_1v60 | inv_1 | A | capacitance | 0.00175 | 0.00224 | -21.8 % |
| ss_100C_1v60 | inv_1 | A | rise_capacitance | 0.00182 | 0.00231 | -21.1 % |
| ss_100C_1v60 | inv_1 | A | fall_capacitance | 0.00168 | 0.00217 | -22.6 % |
| ss_100C_1v60 | nand2_1 | A | capacitance | 0.00167 | 0.00232 | -27.7 % |
| ss_100C_1v60 | nand2_1 | A | rise_capacitance | 0.00167 | 0.00237 | -29.3 % |
| ss_100C_1v60 | nand2_1 | A | fall_capacitance | 0.00168 | 0.00227 | -26.0 % |
| ss_100C_1v60 | nand2_1 | B | capacitance | 0.00176 | 0.00233 | -24.5 % |
| ss_100C_1v60 | nand2_1 | B | rise_capacitance | 0.00184 | 0.00242 | -24.1 % |
| ss_100C_1v60 | nand2_1 | B | fall_capacitance | 0.00168 | 0.00223 | -25.0 % |
| tt_025C_1v80 | a21o_1 | A1 | capacitance | 0.00188 | 0.00239 | -21.4 % |
| tt_025C_1v80 | a21o_1 | A1 | rise_capacitance | 0.00196 | 0.00247 | -20.9 % |
| tt_025C_1v80 | a21o_1 | A1 | fall_capacitance | 0.00180 | 0.00231 | -22.0 % |
| tt_025C_1v80 | a21o_1 | A2 | capacitance | 0.00186 | 0.00233 | -20.5 % |
| tt_025C_1v80 | a21o_1 | A2 | rise_capacitance | 0.00193 | 0.00243 | -20.7 % |
| tt_025C_1v80 | a21o_1 | A2 | fall_capacitance | 0.00178 | 0.00223 | -20.3 % |
| tt_025C_1v80 | a21o_1 | B1 | capacitance | 0.00190 | 0.00242 | -21.6 % |
| tt_025C_1v80 | a21o_1 | B1 | rise_capacitance | 0.00203 | 0.00259 | -21.9 % |
| tt_025C_1v80 | a21o_1 | B1 | fall_capacitance | 0.00177 | 0.00225 | -21.4 % |
| tt_025C_1v80 | and4_1 | A | capacitance | 0.00094 | 0.00153 | -38.9 % |
| tt_025C_1v80 | and4_1 | A | rise_capacitance | 0.00093 | 0.00155 | -40.3 % |
| tt_025C_1v80 | and4_1 | A | fall_capacitance | 0.00095 | 0.00152 | -37.6 % |
| tt_025C_1v80 | and4_1 | B | capacitance | 0.00093 | 0.00155 | -39.9 % |
| tt_025C_1v80 | and4_1 | B | rise_capacitance | 0.00093 | 0.00158 | -40.9 % |
| tt_025C_1v80 | and4_1 | B | fall_capacitance | 0.00093 | 0.00152 | -38.7 % |
| tt_025C_1v80 | and4_1 | C | capacitance | 0.00094 | 0.00154 | -38.9 % |
| tt_025C_1v80 | and4_1 | C | rise_capacitance | 0.00096 | 0.00157 | -38.8 % |
| tt_025C_1v80 | and4_1 | C | fall_capacitance | 0.00092 | 0.00151 | -38.9 % |
| tt_025C_1v80 | and4_1 | D | capacitance | 0.00096 | 0.00157 | -38.8 % |
| tt_025C_1v80 | and4_1 | D | rise_capacitance | 0.00100 | 0.00162 | -38.2 % |
| tt_025C_1v80 | and4_1 | D | fall_capacitance | 0.00092 | 0.00151 | -39.3 % |
| tt_025C_1v80 | dfrtp_1 | CLK | capacitance | 0.00124 | 0.00179 | -30.8 % |
| tt_025C_1v80 | dfrtp_1 | CLK | rise_capacitance | 0.00130 | 0.00187 | -30.6 % |
| tt_025C_1v80 | dfrtp_1 | CLK | fall_capacitance | 0.00117 | 0.00171 | -31.2 % |
| tt_025C_1v80 | dfrtp_1 | D | capacitance | 0.00101 | 0.00198 | -48.8 % |
| tt_025C_1v80 | dfrtp_1 | D | rise_capacitance | 0.00104 | 0.00201 | -48.4 % |
| tt_025C_1v80 | dfrtp_1 | D | fall_capacitance | 0.00099 | 0.00195 | -49.3 % |
| tt_025C_1v80 | dfrtp_1 | RESET_B | capacitance | 0.00190 | 0.00360 | -47.3 % |
| tt_025C_1v80 | dfrtp_1 | RESET_B | rise_capacitance | 0.00190 | 0.00363 | -47.8 % |
| tt_025C_1v80 | dfrtp_1 | RESET_B | fall_capacitance | 0.00190 | 0.00356 | -46.8 % |
| tt_025C_1v80 | dfstp_1 | CLK | capacitance | 0.00124 | 0.00178 | -30.2 % |
| tt_025C_1v80 | dfstp_1 | CLK | rise_capacitance | 0.00130 | 0.00186 | -30.0 % |
| tt_025C_1v80 | dfstp_1 | CLK | fall_capacitance | 0.00118 | 0.00169 | -30.4 % |
| tt_025C_1v80 | dfstp_1 | D | capacitance | 0.00179 | 0.00236 | -24.3 % |
| tt_025C_1v80 | dfstp_1 | D | rise_capacitance | 0.00182 | 0.00249 | -26.9 % |
| tt_025C_1v80 | dfstp_1 | D | fall_capacitance | 0.00176 | 0.00223 | -21.3 % |
| tt_025C_1v80 | dfstp_1 | SET_B | capacitance | 0.00188 | 0.00340 | -44.6 % |
| tt_025C_1v80 | dfstp_1 | SET_B | rise_capacitance | 0.00188 | 0.00344 | -45.2 % |
| tt_025C_1v80 | dfstp_1 | SET_B | fall_capacitance | 0.00188 | 0.00336 | -44.0 % |
| tt_025C_1v80 | inv_1 | A | capacitance | 0.00181 | 0.00230 | -21.3 % |
| tt_025C_1v80 | inv_1 | A | rise_capacitance | 0.00189 | 0.00239 | -20.8 % |
| tt_025C_1v80 | inv_1 | A | fall_capacitance | 0.00173 | 0.00221 | -21.9 % |
| tt_025C_1v80 | nand2_1 | A | capacitance | 0.00174 | 0.00231 | -24.8 % |
| tt_025C_1v80 | nand2_1 | A | rise_capacitance | 0.00175 | 0.00237 | -26.5 % |
| tt_025C_1v80 | nand2_1 | A | fall_capacitance | 0.00174 | 0.00225 | -22.8 % |
| tt_025C_1v80 | nand2_1 | B | capacitance | 0.00181 | 0.00232 | -22.0 % |
| tt_025C_1v80 | nand2_1 | B | rise_capacitance | 0.00189 | 0.00243 | -21.9 % |
| tt_025C_1v80 | nand2_1 | B | fall_capacitance | 0.00173 | 0.00222 | -22.2 % |

## spice: leakage (nW), cell_leakage_power and the states both files have

| corner | cell | ours | kit | ours / kit | per state ours / kit | states |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | a21o_1 | 0.01401 | 5.486 | 0.00255 | 0.00164 .. 0.0102 | 8 |
| ss_100C_1v60 | and4_1 | 0.009915 | 4.068 | 0.00244 | 0.00152 .. 0.00419 | 16 |
| ss_100C_1v60 | dfrtp_1 | 0.009767 | 18.85 | 0.000518 | 0.000283 .. 0.00102 | 12 |
| ss_100C_1v60 | dfstp_1 | 0.01286 | 20.88 | 0.000616 | 0.000404 .. 0.00079 | 12 |
| ss_100C_1v60 | inv_1 | 0.005374 | 4.026 | 0.00133 | 0.000479 .. 0.0174 | 2 |
| ss_100C_1v60 | nand2_1 | 0.006953 | 2.268 | 0.00307 | 0.000911 .. 0.0811 | 4 |
| tt_025C_1v80 | a21o_1 | 0.01191 | 0.005903 | 2.02 | 1.13 .. 15.1 | 8 |
| tt_025C_1v80 | and4_1 | 0.01407 | 0.0034 | 4.14 | 2.48 .. 16.6 | 16 |
| tt_025C_1v80 | dfrtp_1 | 0.01778 | 0.01165 | 1.53 | 0.867 .. 4.01 | 12 |
| tt_025C_1v80 | dfstp_1 | 0.01795 | 0.009956 | 1.8 | 1.01 .. 2.2 | 12 |
| tt_025C_1v80 | inv_1 | 0.004713 | 0.005327 | 0.885 | 0.57 .. 17.7 | 2 |
| tt_025C_1v80 | nand2_1 | 0.006814 | 0.002118 | 3.22 | 1.5 .. 112 | 4 |

## spice: internal power (fJ per edge; range over the table)

| corner | cell | pin | related | table | ours | kit |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | a21o_1 | A1 | - | fall_power | missing | 3.63 .. 3.73 |
| ss_100C_1v60 | a21o_1 | A1 | - | rise_power | missing | -3.12 .. -2.95 |
| ss_100C_1v60 | a21o_1 | A2 | - | fall_power | missing | 3.24 .. 3.33 |
| ss_100C_1v60 | a21o_1 | A2 | - | rise_power | missing | -3.47 .. -3.34 |
| ss_100C_1v60 | a21o_1 | B1 | - | fall_power | missing | 2.89 .. 3.33 |
| ss_100C_1v60 | a21o_1 | B1 | - | rise_power | missing | -1.57 .. -1.47 |
| ss_100C_1v60 | a21o_1 | X | A1 | fall_power | -480.8 .. 10.6 | -479.36 .. 9.48 |
| ss_100C_1v60 | a21o_1 | X | A1 | rise_power | 3.97 .. 510.7 | 10.23 .. 498.09 |
| ss_100C_1v60 | a21o_1 | X | A2 | fall_power | -479.2 .. 11.81 | -476.58 .. 12.15 |
| ss_100C_1v60 | a21o_1 | X | A2 | rise_power | 3.83 .. 510.3 | 10.62 .. 497.7 |
| ss_100C_1v60 | a21o_1 | X | B1 | fall_power | -481.8 .. 10.33 | -478.31 .. 11.71 |
| ss_100C_1v60 | a21o_1 | X | B1 | rise_power | 2.46 .. 508.4 | 6.61 .. 494.28 |
| ss_100C_1v60 | and4_1 | A | - | fall_power | missing | 2.11 .. 2.2 |
| ss_100C_1v60 | and4_1 | A | - | rise_power | missing | -1.79 .. -1.69 |
| ss_100C_1v60 | and4_1 | B | - | fall_power | missing | 1.65 .. 1.72 |
| ss_100C_1v60 | and4_1 | B | - | rise_power | missing | -1.77 .. -1.69 |
| ss_100C_1v60 | and4_1 | C | - | fall_power | missing | 1.39 .. 1.48 |
| ss_100C_1v60 | and4_1 | C | - | rise_power | missing | -1.57 .. -1.49 |
| ss_100C_1v60 | and4_1 | D | - | fall_power | missing | 1.58 .. 1.69 |
| ss_100C_1v60 | and4_1 | D | - | rise_power | missing | -1.76 .. -1.69 |
| ss_100C_1v60 | and4_1 | X | A | fall_power | -433.5 .. 5.8 | -431.23 .. 7.07 |
| ss_100C_1v60 | and4_1 | X | A | rise_power | 4.17 .. 457.2 | 8.09 .. 445.32 |
| ss_100C_1v60 | and4_1 | X | B | fall_power | -432.2 .. 6.85 | -429.58 .. 8.39 |
| ss_100C_1v60 | and4_1 | X | B | rise_power | 4.25 .. 454.5 | 8.39 .. 445.72 |
| ss_100C_1v60 | and4_1 | X | C | fall_power | -431.6 .. 7.96 | -428.01 .. 10.21 |
| ss_100C_1v60 | and4_1 | X | C | rise_power | 4.23 .. 455.2 | 8.2 .. 445.19 |
| ss_100C_1v60 | and4_1 | X | D | fall_power | -430.9 .. 9.32 | -427.12 .. 11.1 |
| ss_100C_1v60 | and4_1 | X | D | rise_power | 4.17 .. 457.3 | 8.34 .. 445.36 |
| ss_100C_1v60 | dfrtp_1 | CLK | - | fall_power | 7.85 .. 9.21 | 18.28 .. 19.58 |
| ss_100C_1v60 | dfrtp_1 | CLK | - | rise_power | 4.7 .. 6.22 | 12.41 .. 13.62 |
| ss_100C_1v60 | dfrtp_1 | D | - | fall_power | 2.05 .. 2.91 | 4.48 .. 4.88 |
| ss_100C_1v60 | dfrtp_1 | D | - | rise_power | -0.46 .. 0.53 | -1.01 .. -0.54 |
| ss_100C_1v60 | dfrtp_1 | Q | CLK | fall_power | -470.9 .. 8.3 | -464.47 .. 15.35 |
| ss_100C_1v60 | dfrtp_1 | Q | CLK | rise_power | 8.42 .. 489.4 | 14.12 .. 492.79 |
| ss_100C_1v60 | dfrtp_1 | Q | RESET_B | fall_power | missing | -462.78 .. 16.27 |
| ss_100C_1v60 | dfrtp_1 | Q | RESET_B | rise_power | missing | 0.0 .. 0.0 |
| ss_100C_1v60 | dfrtp_1 | RESET_B | - | fall_power | 2.1 .. 2.12 | 3.39 .. 3.76 |
| ss_100C_1v60 | dfrtp_1 | RESET_B | - | rise_power | -2.1 .. -2.08 | -4.95 .. -3.56 |
| ss_100C_1v60 | dfstp_1 | CLK | - | fall_power | 7.95 .. 9.25 | 17.21 .. 18.18 |
| ss_100C_1v60 | dfstp_1 | CLK | - | rise_power | 5.14 .. 6.65 | 13.12 .. 14.02 |
| ss_100C_1v60 | dfstp_1 | D | - | fall_power | 3.5 .. 7.01 | 5.63 .. 8.03 |
| ss_100C_1v60 | dfstp_1 | D | - | rise_power | -1.25 .. 2.43 | -0.58 .. 1.37 |
| ss_100C_1v60 | dfstp_1 | Q | CLK | fall_power | -444.7 .. 12.03 | -436.51 .. 21.13 |
| ss_100C_1v60 | dfstp_1 | Q | CLK | rise_power | 11.39 .. 470.1 | 18.74 .. 476.29 |
| ss_100C_1v60 | dfstp_1 | Q | SET_B | fall_power | missing | 0.0 .. 0.0 |
| ss_100C_1v60 | dfstp_1 | Q | SET_B | rise_power | missing | 42.77 .. 498.28 |
| ss_100C_1v60 | dfstp_1 | SET_B | - | fall_power | 2.09 .. 2.12 | 3.58 .. 3.92 |
| ss_100C_1v60 | dfstp_1 | SET_B | - | rise_power | -2.1 .. -2.08 | 0.0 .. 1.64 |
| ss_100C_1v60 | inv_1 | Y | A | fall_power | -525.4 .. 1.43 | -525.12 .. 0.86 |
| ss_100C_1v60 | inv_1 | Y | A | rise_power | 4.24 .. 528.7 | 6.34 .. 527.19 |
| ss_100C_1v60 | nand2_1 | A | - | fall_power | missing | 3.91 .. 3.95 |
| ss_100C_1v60 | nand2_1 | A | - | rise_power | missing | -3.27 .. -3.04 |
| ss_100C_1v60 | nand2_1 | B | - | fall_power | missing | 3.41 .. 3.43 |
| ss_100C_1v60 | nand2_1 | B | - | rise_power | missing | -3.42 .. -3.42 |
| ss_100C_1v60 | nand2_1 | Y | A | fall_power | -409.8 .. 1.67 | -406.75 .. 3.41 |
| ss_100C_1v60 | nand2_1 | Y | A | rise_power | 4.47 .. 413.9 | 2.7 .. 410.15 |
| ss_100C_1v60 | nand2_1 | Y | B | fall_power | -409.8 .. 0.69 | -406.37 .. 2.82 |
| ss_100C_1v60 | nand2_1 | Y | B | rise_power | 6.35 .. 415.6 | 5.18 .. 410.26 |
| tt_025C_1v80 | a21o_1 | A1 | - | fall_power | missing | 4.52 .. 4.55 |
| tt_025C_1v80 | a21o_1 | A1 | - | rise_power | missing | -3.63 .. -3.5 |
| tt_025C_1v80 | a21o_1 | A2 | - | fall_power | missing | 4.02 .. 4.03 |
| tt_025C_1v80 | a21o_1 | A2 | - | rise_power | missing | -4.04 .. -4.03 |
| tt_025C_1v80 | a21o_1 | B1 | - | fall_power | missing | 2.59 .. 2.89 |
| tt_025C_1v80 | a21o_1 | B1 | - | rise_power | missing | -1.73 .. -1.72 |
| tt_025C_1v80 | a21o_1 | X | A1 | fall_power | -275.1 .. 12.31 | -274.5 .. 11.89 |
| tt_025C_1v80 | a21o_1 | X | A1 | rise_power | 4.64 .. 293.5 | 12.41 .. 299.3 |
| tt_025C_1v80 | a21o_1 | X | A2 | fall_power | -272.8 .. 14.6 | -270.95 .. 15.47 |
| tt_025C_1v80 | a21o_1 | X | A2 | rise_power | 4.72 .. 293.5 | 12.82 .. 299.53 |
| tt_025C_1v80 | a21o_1 | X | B1 | fall_power | -277.0 .. 11.25 | -272.03 .. 16.3 |
| tt_025C_1v80 | a21o_1 | X | B1 | rise_power | 3.23 .. 293.9 | 7.95 .. 294.4 |
| tt_025C_1v80 | and4_1 | A | - | fall_power | missing | 2.83 .. 2.85 |
| tt_025C_1v80 | and4_1 | A | - | rise_power | missing | -2.23 .. -2.15 |
| tt_025C_1v80 | and4_1 | B | - | fall_power | missing | 2.4 .. 2.58 |
| tt_025C_1v80 | and4_1 | B | - | rise_power | missing | -2.19 .. -2.17 |
| tt_025C_1v80 | and4_1 | C | - | fall_power | missing | 1.91 .. 1.92 |
| tt_025C_1v80 | and4_1 | C | - | rise_power | missing | -1.92 .. -1.91 |
| tt_025C_1v80 | and4_1 | D | - | fall_power | missing | 2.17 .. 2.18 |
| tt_025C_1v80 | and4_1 | D | - | rise_power | missing | -2.17 .. -2.16 |
| tt_025C_1v80 | and4_1 | X | A | fall_power | -253.3 .. 7.32 | -250.74 .. 9.28 |
| tt_025C_1v80 | and4_1 | X | A | rise_power | 5.13 .. 266.6 | 9.91 .. 268.63 |
| tt_025C_1v80 | and4_1 | X | B | fall_power | -252.1 .. 8.7 | -248.89 .. 10.89 |
| tt_025C_1v80 | and4_1 | X | B | rise_power | 5.28 .. 266.6 | 10.21 .. 269.87 |
| tt_025C_1v80 | and4_1 | X | C | fall_power | -250.6 .. 9.94 | -246.65 .. 13.16 |
| tt_025C_1v80 | and4_1 | X | C | rise_power | 5.13 .. 266.6 | 9.97 .. 269.42 |
| tt_025C_1v80 | and4_1 | X | D | fall_power | -248.9 .. 11.57 | -245.6 .. 14.76 |
| tt_025C_1v80 | and4_1 | X | D | rise_power | 4.91 .. 266.6 | 10.08 .. 269.52 |
| tt_025C_1v80 | dfrtp_1 | CLK | - | fall_power | 10.29 .. 11.53 | 24.42 .. 25.96 |
| tt_025C_1v80 | dfrtp_1 | CLK | - | rise_power | 6.13 .. 7.46 | 16.0 .. 16.32 |
| tt_025C_1v80 | dfrtp_1 | D | - | fall_power | 2.62 .. 3.85 | 6.0 .. 7.28 |
| tt_025C_1v80 | dfrtp_1 | D | - | rise_power | -0.54 .. 0.67 | -1.06 .. -0.01 |
| tt_025C_1v80 | dfrtp_1 | Q | CLK | fall_power | -271.1 .. 10.85 | -262.92 .. 19.39 |
| tt_025C_1v80 | dfrtp_1 | Q | CLK | rise_power | 10.52 .. 294.6 | 17.14 .. 299.84 |
| tt_025C_1v80 | dfrtp_1 | Q | RESET_B | fall_power | missing | -260.73 .. 21.16 |
| tt_025C_1v80 | dfrtp_1 | Q | RESET_B | rise_power | missing | 0.0 .. 0.0 |
| tt_025C_1v80 | dfrtp_1 | RESET_B | - | fall_power | 2.77 .. 2.81 | 4.8 .. 5.02 |
| tt_025C_1v80 | dfrtp_1 | RESET_B | - | rise_power | -2.77 .. -2.7 | -5.71 .. -5.45 |
| tt_025C_1v80 | dfstp_1 | CLK | - | fall_power | 10.28 .. 11.53 | 23.01 .. 24.08 |
| tt_025C_1v80 | dfstp_1 | CLK | - | rise_power | 6.62 .. 7.93 | 17.03 .. 17.37 |
| tt_025C_1v80 | dfstp_1 | D | - | fall_power | 4.4 .. 7.14 | 7.12 .. 10.27 |
| tt_025C_1v80 | dfstp_1 | D | - | rise_power | -1.44 .. 1.1 | -0.73 .. 2.19 |
| tt_025C_1v80 | dfstp_1 | Q | SET_B | fall_power | missing | 0.0 .. 0.0 |
| tt_025C_1v80 | dfstp_1 | Q | SET_B | rise_power | missing | 53.31 .. 324.73 |
| tt_025C_1v80 | dfstp_1 | Q | CLK | fall_power | -254.6 .. 15.75 | -245.02 .. 25.64 |
| tt_025C_1v80 | dfstp_1 | Q | CLK | rise_power | 14.71 .. 287.1 | 23.29 .. 296.01 |
| tt_025C_1v80 | dfstp_1 | SET_B | - | fall_power | 2.76 .. 2.82 | 5.13 .. 5.34 |
| tt_025C_1v80 | dfstp_1 | SET_B | - | rise_power | -2.77 .. -2.7 | 0.94 .. 1.22 |
| tt_025C_1v80 | inv_1 | Y | A | fall_power | -295.1 .. -0.34 | -294.51 .. 1.87 |
| tt_025C_1v80 | inv_1 | Y | A | rise_power | 5.36 .. 299.2 | 7.46 .. 298.85 |
| tt_025C_1v80 | nand2_1 | A | - | fall_power | missing | 4.79 .. 4.84 |
| tt_025C_1v80 | nand2_1 | A | - | rise_power | missing | -3.9 .. -3.76 |
| tt_025C_1v80 | nand2_1 | B | - | fall_power | missing | 4.13 .. 4.16 |
| tt_025C_1v80 | nand2_1 | B | - | rise_power | missing | -4.13 .. -4.13 |
| tt_025C_1v80 | nand2_1 | Y | A | fall_power | -270.7 .. -0.03 | -266.69 .. 4.82 |
| tt_025C_1v80 | nand2_1 | Y | A | rise_power | 5.66 .. 275.9 | 3.23 .. 272.68 |
| tt_025C_1v80 | nand2_1 | Y | B | fall_power | -270.7 .. -0.96 | -266.48 .. 4.05 |
| tt_025C_1v80 | nand2_1 | Y | B | rise_power | 8.11 .. 277.9 | 6.46 .. 273.41 |

## pex: per table class, corner and cell (|error|: median, max; signed median: ours above (+) or below (-) the kit)

| class | corner | cell | values | median | max | signed median |
|---|---|---|---|---|---|---|
| delay | ss_100C_1v60 | a21o_1 | 294 | 10.28 % | 46.92 % | -6.93 % |
| delay | ss_100C_1v60 | and4_1 | 392 | 8.53 % | 21.38 % | -8.50 % |
| delay | ss_100C_1v60 | dfrtp_1 | 147 | 14.69 % | 24.88 % | -14.69 % |
| delay | ss_100C_1v60 | dfstp_1 | 147 | 15.58 % | 31.09 % | -15.58 % |
| delay | ss_100C_1v60 | inv_1 | 98 | 23.14 % | 194.09 % | +15.14 % |
| delay | ss_100C_1v60 | nand2_1 | 196 | 16.58 % | 88.97 % | +6.76 % |
| delay | tt_025C_1v80 | a21o_1 | 294 | 14.10 % | 36.25 % | +13.01 % |
| delay | tt_025C_1v80 | and4_1 | 392 | 10.02 % | 22.45 % | +10.03 % |
| delay | tt_025C_1v80 | dfrtp_1 | 147 | 3.64 % | 28.69 % | +3.51 % |
| delay | tt_025C_1v80 | dfstp_1 | 147 | 5.23 % | 18.87 % | +1.59 % |
| delay | tt_025C_1v80 | inv_1 | 98 | 22.52 % | 122.51 % | +20.19 % |
| delay | tt_025C_1v80 | nand2_1 | 196 | 19.24 % | 46.96 % | +19.26 % |
| transition | ss_100C_1v60 | a21o_1 | 294 | 18.43 % | 166.28 % | +17.91 % |
| transition | ss_100C_1v60 | and4_1 | 392 | 8.38 % | 116.14 % | +5.69 % |
| transition | ss_100C_1v60 | dfrtp_1 | 147 | 15.96 % | 20.16 % | -8.74 % |
| transition | ss_100C_1v60 | dfstp_1 | 147 | 11.69 % | 26.44 % | +11.21 % |
| transition | ss_100C_1v60 | inv_1 | 98 | 15.03 % | 46.05 % | +5.16 % |
| transition | ss_100C_1v60 | nand2_1 | 196 | 10.36 % | 46.97 % | +6.88 % |
| transition | tt_025C_1v80 | a21o_1 | 294 | 37.50 % | 95.48 % | +37.50 % |
| transition | tt_025C_1v80 | and4_1 | 392 | 25.05 % | 76.48 % | +25.08 % |
| transition | tt_025C_1v80 | dfrtp_1 | 147 | 19.56 % | 49.50 % | +19.56 % |
| transition | tt_025C_1v80 | dfstp_1 | 147 | 30.09 % | 59.61 % | +30.09 % |
| transition | tt_025C_1v80 | inv_1 | 98 | 18.85 % | 72.94 % | +19.13 % |
| transition | tt_025C_1v80 | nand2_1 | 196 | 23.52 % | 76.52 % | +23.52 % |
| setup/hold | ss_100C_1v60 | dfrtp_1 | 36 | 143.55 ps | 350.11 ps | +16.30 ps |
| setup/hold | ss_100C_1v60 | dfstp_1 | 36 | 196.13 ps | 624.96 ps | -1.98 ps |
| setup/hold | tt_025C_1v80 | dfrtp_1 | 36 | 29.53 ps | 87.51 ps | +21.42 ps |
| setup/hold | tt_025C_1v80 | dfstp_1 | 36 | 25.06 ps | 120.17 ps | +0.41 ps |
| recovery/removal/mpw | ss_100C_1v60 | dfrtp_1 | 27 | 201.11 ps | 636.04 ps | -0.33 ps |
| recovery/removal/mpw | ss_100C_1v60 | dfstp_1 | 27 | 102.06 ps | 385.21 ps | -0.33 ps |
| recovery/removal/mpw | tt_025C_1v80 | dfrtp_1 | 27 | 20.33 ps | 84.69 ps | +0.00 ps |
| recovery/removal/mpw | tt_025C_1v80 | dfstp_1 | 27 | 14.10 ps | 47.33 ps | -0.03 ps |

## pex: per cell and table

| corner | cell | arc | timing type | table | median |err| | max |err| | worst entry: ours vs kit (ns) |
|---|---|---|---|---|---|---|---|
| ss_100C_1v60 | a21o_1 | A1->X | combinational | cell_fall | 10.45 % | 12.00 % | [1][6] 2.224 vs 2.527 |
| ss_100C_1v60 | a21o_1 | A1->X | combinational | cell_rise | 9.87 % | 34.92 % | [6][0] 0.5868 vs 0.9017 |
| ss_100C_1v60 | a21o_1 | A1->X | combinational | fall_transition | 11.80 % | 112.24 % | [6][1] 0.254 vs 0.1197 |
| ss_100C_1v60 | a21o_1 | A1->X | combinational | rise_transition | 19.13 % | 76.00 % | [6][2] 0.2727 vs 0.1549 |
| ss_100C_1v60 | a21o_1 | A2->X | combinational | cell_fall | 6.85 % | 11.38 % | [0][6] 2.263 vs 2.554 |
| ss_100C_1v60 | a21o_1 | A2->X | combinational | cell_rise | 10.39 % | 40.84 % | [6][0] 0.6072 vs 1.026 |
| ss_100C_1v60 | a21o_1 | A2->X | combinational | fall_transition | 10.38 % | 166.28 % | [6][0] 0.2498 vs 0.09381 |
| ss_100C_1v60 | a21o_1 | A2->X | combinational | rise_transition | 18.97 % | 86.19 % | [6][2] 0.2769 vs 0.1487 |
| ss_100C_1v60 | a21o_1 | B1->X | combinational | cell_fall | 17.49 % | 39.03 % | [0][0] 0.1389 vs 0.2278 |
| ss_100C_1v60 | a21o_1 | B1->X | combinational | cell_rise | 11.64 % | 46.92 % | [6][0] 0.343 vs 0.6462 |
| ss_100C_1v60 | a21o_1 | B1->X | combinational | fall_transition | 14.32 % | 134.79 % | [6][0] 0.2466 vs 0.105 |
| ss_100C_1v60 | a21o_1 | B1->X | combinational | rise_transition | 19.00 % | 51.47 % | [6][1] 0.2525 vs 0.1667 |
| ss_100C_1v60 | and4_1 | A->X | combinational | cell_fall | 10.93 % | 14.23 % | [0][0] 0.2068 vs 0.2411 |
| ss_100C_1v60 | and4_1 | A->X | combinational | cell_rise | 6.66 % | 21.38 % | [6][2] 1.029 vs 1.309 |
| ss_100C_1v60 | and4_1 | A->X | combinational | fall_transition | 11.71 % | 73.13 % | [6][1] 0.2612 vs 0.1509 |
| ss_100C_1v60 | and4_1 | A->X | combinational | rise_transition | 6.42 % | 64.13 % | [6][0] 0.2637 vs 0.1607 |
| ss_100C_1v60 | and4_1 | B->X | combinational | cell_fall | 13.81 % | 19.04 % | [0][0] 0.2333 vs 0.2882 |
| ss_100C_1v60 | and4_1 | B->X | combinational | cell_rise | 4.65 % | 15.39 % | [6][0] 0.9977 vs 1.179 |
| ss_100C_1v60 | and4_1 | B->X | combinational | fall_transition | 13.26 % | 97.50 % | [6][0] 0.2542 vs 0.1287 |
| ss_100C_1v60 | and4_1 | B->X | combinational | rise_transition | 6.47 % | 44.77 % | [6][2] 0.3061 vs 0.2114 |
| ss_100C_1v60 | and4_1 | C->X | combinational | cell_fall | 13.79 % | 18.61 % | [0][0] 0.257 vs 0.3158 |
| ss_100C_1v60 | and4_1 | C->X | combinational | cell_rise | 4.47 % | 13.68 % | [6][0] 0.9891 vs 1.146 |
| ss_100C_1v60 | and4_1 | C->X | combinational | fall_transition | 13.10 % | 76.91 % | [6][1] 0.2467 vs 0.1394 |
| ss_100C_1v60 | and4_1 | C->X | combinational | rise_transition | 6.50 % | 56.34 % | [6][1] 0.2425 vs 0.1551 |
| ss_100C_1v60 | and4_1 | D->X | combinational | cell_fall | 14.01 % | 19.69 % | [0][0] 0.27 vs 0.3362 |
| ss_100C_1v60 | and4_1 | D->X | combinational | cell_rise | 4.90 % | 14.49 % | [6][2] 1.046 vs 1.223 |
| ss_100C_1v60 | and4_1 | D->X | combinational | fall_transition | 13.49 % | 116.14 % | [6][0] 0.2574 vs 0.1191 |
| ss_100C_1v60 | and4_1 | D->X | combinational | rise_transition | 6.39 % | 106.89 % | [6][0] 0.2458 vs 0.1188 |
| ss_100C_1v60 | dfrtp_1 | CLK->CLK | min_pulse_width | fall_constraint | 0.33 ps | 170.73 ps | [0][0] 0.2935 vs 0.4642 |
| ss_100C_1v60 | dfrtp_1 | CLK->CLK | min_pulse_width | rise_constraint | 0.33 ps | 71.81 ps | [0][0] 0.254 vs 0.3258 |
| ss_100C_1v60 | dfrtp_1 | CLK->D | setup_rising | fall_constraint | 154.61 ps | 350.11 ps | [2][2] 1.242 vs 0.8919 |
| ss_100C_1v60 | dfrtp_1 | CLK->D | setup_rising | rise_constraint | 144.23 ps | 336.97 ps | [2][0] -0.1847 vs -0.5217 |
| ss_100C_1v60 | dfrtp_1 | CLK->D | hold_rising | fall_constraint | 142.87 ps | 315.69 ps | [2][2] -1.004 vs -0.6883 |
| ss_100C_1v60 | dfrtp_1 | CLK->D | hold_rising | rise_constraint | 132.28 ps | 334.72 ps | [2][0] 0.2056 vs 0.5403 |
| ss_100C_1v60 | dfrtp_1 | CLK->Q | rising_edge | cell_fall | 15.70 % | 24.55 % | [6][0] 1.364 vs 1.808 |
| ss_100C_1v60 | dfrtp_1 | CLK->Q | rising_edge | cell_rise | 10.28 % | 24.88 % | [6][0] 1.326 vs 1.765 |
| ss_100C_1v60 | dfrtp_1 | CLK->Q | rising_edge | fall_transition | 15.27 % | 20.16 % | [3][6] 2.682 vs 3.359 |
| ss_100C_1v60 | dfrtp_1 | CLK->Q | rising_edge | rise_transition | 15.95 % | 17.31 % | [2][4] 0.669 vs 0.5703 |
| ss_100C_1v60 | dfrtp_1 | RESET_B->Q | clear | cell_fall | 18.21 % | 23.84 % | [0][0] 0.2586 vs 0.3396 |
| ss_100C_1v60 | dfrtp_1 | RESET_B->Q | clear | fall_transition | 16.81 % | 20.00 % | [1][6] 2.679 vs 3.349 |
| ss_100C_1v60 | dfrtp_1 | CLK->RESET_B | recovery_rising | rise_constraint | 282.32 ps | 531.97 ps | [2][0] -1.222 vs -1.754 |
| ss_100C_1v60 | dfrtp_1 | CLK->RESET_B | removal_rising | rise_constraint | 328.05 ps | 636.04 ps | [0][2] 1.349 vs 1.985 |
| ss_100C_1v60 | dfrtp_1 | RESET_B->RESET_B | min_pulse_width | fall_constraint | 0.33 ps | 85.75 ps | [0][0] 0.2862 vs 0.3719 |
| ss_100C_1v60 | dfstp_1 | CLK->CLK | min_pulse_width | fall_constraint | 0.33 ps | 110.30 ps | [0][0] 0.2979 vs 0.4082 |
| ss_100C_1v60 | dfstp_1 | CLK->CLK | min_pulse_width | rise_constraint | 0.33 ps | 245.22 ps | [0][0] 0.5074 vs 0.7526 |
| ss_100C_1v60 | dfstp_1 | CLK->D | setup_rising | fall_constraint | 304.06 ps | 624.96 ps | [2][2] 0.7002 vs 0.07524 |
| ss_100C_1v60 | dfstp_1 | CLK->D | setup_rising | rise_constraint | 154.45 ps | 384.96 ps | [0][2] 0.6058 vs 0.9908 |
| ss_100C_1v60 | dfstp_1 | CLK->D | hold_rising | fall_constraint | 280.36 ps | 575.51 ps | [2][2] -0.5314 vs 0.04411 |
| ss_100C_1v60 | dfstp_1 | CLK->D | hold_rising | rise_constraint | 162.79 ps | 384.78 ps | [0][2] -0.45 vs -0.8348 |
| ss_100C_1v60 | dfstp_1 | CLK->Q | rising_edge | cell_fall | 15.56 % | 24.75 % | [6][0] 1.351 vs 1.795 |
| ss_100C_1v60 | dfstp_1 | CLK->Q | rising_edge | cell_rise | 19.19 % | 27.03 % | [6][0] 1.589 vs 2.178 |
| ss_100C_1v60 | dfstp_1 | CLK->Q | rising_edge | fall_transition | 15.12 % | 18.68 % | [4][5] 0.8654 vs 1.064 |
| ss_100C_1v60 | dfstp_1 | CLK->Q | rising_edge | rise_transition | 11.30 % | 13.13 % | [0][0] 0.04884 vs 0.05622 |
| ss_100C_1v60 | dfstp_1 | SET_B->Q | preset | cell_rise | 13.55 % | 31.09 % | [0][0] 0.4365 vs 0.6335 |
| ss_100C_1v60 | dfstp_1 | SET_B->Q | preset | rise_transition | 12.76 % | 26.44 % | [6][0] 0.0532 vs 0.04208 |
| ss_100C_1v60 | dfstp_1 | CLK->SET_B | recovery_rising | rise_constraint | 151.38 ps | 384.40 ps | [2][0] -1.029 vs -1.413 |
| ss_100C_1v60 | dfstp_1 | CLK->SET_B | removal_rising | rise_constraint | 163.34 ps | 385.21 ps | [2][0] 1.045 vs 1.43 |
| ss_100C_1v60 | dfstp_1 | SET_B->SET_B | min_pulse_width | fall_constraint | 0.33 ps | 63.63 ps | [0][0] 0.2803 vs 0.3439 |
| ss_100C_1v60 | inv_1 | A->Y | combinational | cell_fall | 16.69 % | 95.60 % | [6][0] 0.02318 vs 0.5264 |
| ss_100C_1v60 | inv_1 | A->Y | combinational | cell_rise | 26.08 % | 194.09 % | [6][0] 0.7988 vs 0.2716 |
| ss_100C_1v60 | inv_1 | A->Y | combinational | fall_transition | 8.18 % | 18.20 % | [3][6] 2.849 vs 3.483 |
| ss_100C_1v60 | inv_1 | A->Y | combinational | rise_transition | 25.84 % | 46.05 % | [1][0] 0.03542 vs 0.02425 |
| ss_100C_1v60 | nand2_1 | A->Y | combinational | cell_fall | 18.40 % | 71.55 % | [6][0] 0.1396 vs 0.4906 |
| ss_100C_1v60 | nand2_1 | A->Y | combinational | cell_rise | 12.00 % | 88.97 % | [6][0] 0.8537 vs 0.4518 |
| ss_100C_1v60 | nand2_1 | A->Y | combinational | fall_transition | 10.79 % | 19.51 % | [1][6] 3.988 vs 4.955 |
| ss_100C_1v60 | nand2_1 | A->Y | combinational | rise_transition | 9.64 % | 46.97 % | [1][0] 0.0439 vs 0.02987 |
| ss_100C_1v60 | nand2_1 | B->Y | combinational | cell_fall | 19.18 % | 65.25 % | [6][0] 0.1954 vs 0.5623 |
| ss_100C_1v60 | nand2_1 | B->Y | combinational | cell_rise | 12.40 % | 63.42 % | [6][0] 0.997 vs 0.6101 |
| ss_100C_1v60 | nand2_1 | B->Y | combinational | fall_transition | 12.92 % | 19.44 % | [0][6] 3.988 vs 4.95 |
| ss_100C_1v60 | nand2_1 | B->Y | combinational | rise_transition | 10.37 % | 42.56 % | [1][0] 0.05511 vs 0.03866 |
| tt_025C_1v80 | a21o_1 | A1->X | combinational | cell_fall | 8.54 % | 11.39 % | [0][0] 0.1345 vs 0.1208 |
| tt_025C_1v80 | a21o_1 | A1->X | combinational | cell_rise | 27.57 % | 36.25 % | [0][6] 1.511 vs 1.109 |
| tt_025C_1v80 | a21o_1 | A1->X | combinational | fall_transition | 16.50 % | 71.88 % | [6][1] 0.07943 vs 0.04621 |
| tt_025C_1v80 | a21o_1 | A1->X | combinational | rise_transition | 40.56 % | 70.60 % | [5][0] 0.05237 vs 0.0307 |
| tt_025C_1v80 | a21o_1 | A2->X | combinational | cell_fall | 11.91 % | 14.95 % | [0][0] 0.1616 vs 0.1406 |
| tt_025C_1v80 | a21o_1 | A2->X | combinational | cell_rise | 23.41 % | 36.20 % | [0][6] 1.517 vs 1.114 |
| tt_025C_1v80 | a21o_1 | A2->X | combinational | fall_transition | 17.71 % | 95.48 % | [6][1] 0.08868 vs 0.04537 |
| tt_025C_1v80 | a21o_1 | A2->X | combinational | rise_transition | 40.77 % | 74.85 % | [5][0] 0.05203 vs 0.02976 |
| tt_025C_1v80 | a21o_1 | B1->X | combinational | cell_fall | 9.21 % | 24.53 % | [0][0] 0.09168 vs 0.1215 |
| tt_025C_1v80 | a21o_1 | B1->X | combinational | cell_rise | 19.53 % | 35.49 % | [2][6] 1.487 vs 1.097 |
| tt_025C_1v80 | a21o_1 | B1->X | combinational | fall_transition | 8.79 % | 85.94 % | [6][0] 0.08501 vs 0.04572 |
| tt_025C_1v80 | a21o_1 | B1->X | combinational | rise_transition | 38.68 % | 70.49 % | [6][0] 0.08866 vs 0.052 |
| tt_025C_1v80 | and4_1 | A->X | combinational | cell_fall | 9.39 % | 13.86 % | [0][0] 0.1278 vs 0.1122 |
| tt_025C_1v80 | and4_1 | A->X | combinational | cell_rise | 12.77 % | 22.05 % | [0][6] 1.447 vs 1.186 |
| tt_025C_1v80 | and4_1 | A->X | combinational | fall_transition | 17.53 % | 56.11 % | [6][0] 0.08287 vs 0.05308 |
| tt_025C_1v80 | and4_1 | A->X | combinational | rise_transition | 26.04 % | 60.52 % | [6][0] 0.09912 vs 0.06175 |
| tt_025C_1v80 | and4_1 | B->X | combinational | cell_fall | 6.09 % | 7.73 % | [0][6] 0.7314 vs 0.6789 |
| tt_025C_1v80 | and4_1 | B->X | combinational | cell_rise | 13.78 % | 22.31 % | [0][6] 1.461 vs 1.195 |
| tt_025C_1v80 | and4_1 | B->X | combinational | fall_transition | 15.01 % | 52.87 % | [6][1] 0.08984 vs 0.05877 |
| tt_025C_1v80 | and4_1 | B->X | combinational | rise_transition | 26.52 % | 58.75 % | [6][0] 0.09382 vs 0.0591 |
| tt_025C_1v80 | and4_1 | C->X | combinational | cell_fall | 6.16 % | 8.17 % | [0][0] 0.1615 vs 0.1493 |
| tt_025C_1v80 | and4_1 | C->X | combinational | cell_rise | 15.35 % | 22.45 % | [1][6] 1.475 vs 1.205 |
| tt_025C_1v80 | and4_1 | C->X | combinational | fall_transition | 15.21 % | 76.48 % | [6][0] 0.09059 vs 0.05133 |
| tt_025C_1v80 | and4_1 | C->X | combinational | rise_transition | 26.21 % | 70.84 % | [6][0] 0.0968 vs 0.05666 |
| tt_025C_1v80 | and4_1 | D->X | combinational | cell_fall | 5.71 % | 7.50 % | [0][6] 0.7606 vs 0.7075 |
| tt_025C_1v80 | and4_1 | D->X | combinational | cell_rise | 13.97 % | 22.07 % | [0][6] 1.474 vs 1.207 |
| tt_025C_1v80 | and4_1 | D->X | combinational | fall_transition | 14.39 % | 57.34 % | [6][1] 0.09005 vs 0.05723 |
| tt_025C_1v80 | and4_1 | D->X | combinational | rise_transition | 26.05 % | 54.42 % | [6][0] 0.08053 vs 0.05215 |
| tt_025C_1v80 | dfrtp_1 | CLK->CLK | min_pulse_width | fall_constraint | 0.03 ps | 38.53 ps | [0][0] 0.1719 vs 0.2104 |
| tt_025C_1v80 | dfrtp_1 | CLK->CLK | min_pulse_width | rise_constraint | 0.03 ps | 10.30 ps | [0][0] 0.1441 vs 0.1544 |
| tt_025C_1v80 | dfrtp_1 | CLK->D | setup_rising | fall_constraint | 48.59 ps | 87.51 ps | [2][2] 0.496 vs 0.4085 |
| tt_025C_1v80 | dfrtp_1 | CLK->D | setup_rising | rise_constraint | 31.33 ps | 55.26 ps | [2][2] 0.1598 vs 0.1045 |
| tt_025C_1v80 | dfrtp_1 | CLK->D | hold_rising | fall_constraint | 16.63 ps | 58.62 ps | [2][2] -0.3679 vs -0.3093 |
| tt_025C_1v80 | dfrtp_1 | CLK->D | hold_rising | rise_constraint | 17.75 ps | 41.96 ps | [2][0] 0.01842 vs 0.06038 |
| tt_025C_1v80 | dfrtp_1 | CLK->Q | rising_edge | cell_fall | 4.13 % | 5.10 % | [0][0] 0.3369 vs 0.3205 |
| tt_025C_1v80 | dfrtp_1 | CLK->Q | rising_edge | cell_rise | 8.01 % | 28.69 % | [1][6] 1.715 vs 1.333 |
| tt_025C_1v80 | dfrtp_1 | CLK->Q | rising_edge | fall_transition | 11.53 % | 38.07 % | [5][0] 0.0381 vs 0.02759 |
| tt_025C_1v80 | dfrtp_1 | CLK->Q | rising_edge | rise_transition | 35.93 % | 49.50 % | [3][0] 0.04184 vs 0.02799 |
| tt_025C_1v80 | dfrtp_1 | RESET_B->Q | clear | cell_fall | 0.64 % | 2.51 % | [3][6] 0.8716 vs 0.8503 |
| tt_025C_1v80 | dfrtp_1 | RESET_B->Q | clear | fall_transition | 7.11 % | 30.23 % | [3][0] 0.03939 vs 0.03025 |
| tt_025C_1v80 | dfrtp_1 | CLK->RESET_B | recovery_rising | rise_constraint | 56.04 ps | 84.69 ps | [2][2] -0.09153 vs -0.1762 |
| tt_025C_1v80 | dfrtp_1 | CLK->RESET_B | removal_rising | rise_constraint | 17.70 ps | 55.37 ps | [2][0] 0.4994 vs 0.5548 |
| tt_025C_1v80 | dfrtp_1 | RESET_B->RESET_B | min_pulse_width | fall_constraint | 0.03 ps | 8.87 ps | [0][0] 0.1719 vs 0.1808 |
| tt_025C_1v80 | dfstp_1 | CLK->CLK | min_pulse_width | fall_constraint | 0.03 ps | 18.36 ps | [0][0] 0.1734 vs 0.1918 |
| tt_025C_1v80 | dfstp_1 | CLK->CLK | min_pulse_width | rise_constraint | 0.03 ps | 43.57 ps | [0][0] 0.2833 vs 0.3269 |
| tt_025C_1v80 | dfstp_1 | CLK->D | setup_rising | fall_constraint | 44.45 ps | 120.17 ps | [2][2] 0.3541 vs 0.2339 |
| tt_025C_1v80 | dfstp_1 | CLK->D | setup_rising | rise_constraint | 11.44 ps | 33.98 ps | [0][2] 0.2034 vs 0.2374 |
| tt_025C_1v80 | dfstp_1 | CLK->D | hold_rising | fall_constraint | 26.80 ps | 91.13 ps | [2][2] -0.2527 vs -0.1616 |
| tt_025C_1v80 | dfstp_1 | CLK->D | hold_rising | rise_constraint | 12.12 ps | 38.54 ps | [0][2] -0.157 vs -0.1955 |
| tt_025C_1v80 | dfstp_1 | CLK->Q | rising_edge | cell_fall | 4.80 % | 5.80 % | [2][0] 0.3559 vs 0.3364 |
| tt_025C_1v80 | dfstp_1 | CLK->Q | rising_edge | cell_rise | 3.64 % | 18.84 % | [0][6] 1.787 vs 1.504 |
| tt_025C_1v80 | dfstp_1 | CLK->Q | rising_edge | fall_transition | 12.40 % | 58.30 % | [5][0] 0.02796 vs 0.01766 |
| tt_025C_1v80 | dfstp_1 | CLK->Q | rising_edge | rise_transition | 29.96 % | 30.77 % | [3][3] 0.1265 vs 0.09673 |
| tt_025C_1v80 | dfstp_1 | SET_B->Q | preset | cell_rise | 9.20 % | 18.87 % | [1][6] 1.611 vs 1.355 |
| tt_025C_1v80 | dfstp_1 | SET_B->Q | preset | rise_transition | 33.13 % | 59.61 % | [6][0] 0.03677 vs 0.02304 |
| tt_025C_1v80 | dfstp_1 | CLK->SET_B | recovery_rising | rise_constraint | 21.38 ps | 42.82 ps | [2][2] -0.2982 vs -0.341 |
| tt_025C_1v80 | dfstp_1 | CLK->SET_B | removal_rising | rise_constraint | 23.18 ps | 47.33 ps | [2][2] 0.316 vs 0.3633 |
| tt_025C_1v80 | dfstp_1 | SET_B->SET_B | min_pulse_width | fall_constraint | 0.03 ps | 39.92 ps | [0][0] 0.1749 vs 0.2148 |
| tt_025C_1v80 | inv_1 | A->Y | combinational | cell_fall | 3.72 % | 122.51 % | [6][0] -0.007146 vs 0.03175 |
| tt_025C_1v80 | inv_1 | A->Y | combinational | cell_rise | 35.95 % | 69.68 % | [6][0] 0.3111 vs 0.1833 |
| tt_025C_1v80 | inv_1 | A->Y | combinational | fall_transition | 7.90 % | 28.16 % | [2][0] 0.01922 vs 0.015 |
| tt_025C_1v80 | inv_1 | A->Y | combinational | rise_transition | 39.36 % | 72.94 % | [0][0] 0.02515 vs 0.01454 |
| tt_025C_1v80 | nand2_1 | A->Y | combinational | cell_fall | 13.54 % | 29.41 % | [5][0] 0.07125 vs 0.05506 |
| tt_025C_1v80 | nand2_1 | A->Y | combinational | cell_rise | 27.13 % | 46.96 % | [0][0] 0.03528 vs 0.02401 |
| tt_025C_1v80 | nand2_1 | A->Y | combinational | fall_transition | 16.85 % | 55.90 % | [0][0] 0.02241 vs 0.01438 |
| tt_025C_1v80 | nand2_1 | A->Y | combinational | rise_transition | 28.73 % | 76.52 % | [1][0] 0.03138 vs 0.01778 |
| tt_025C_1v80 | nand2_1 | B->Y | combinational | cell_fall | 12.17 % | 25.21 % | [0][0] 0.0312 vs 0.02492 |
| tt_025C_1v80 | nand2_1 | B->Y | combinational | cell_rise | 26.69 % | 42.01 % | [0][0] 0.04464 vs 0.03143 |
| tt_025C_1v80 | nand2_1 | B->Y | combinational | fall_transition | 16.50 % | 56.08 % | [0][0] 0.02245 vs 0.01438 |
| tt_025C_1v80 | nand2_1 | B->Y | combinational | rise_transition | 29.73 % | 66.14 % | [1][0] 0.0402 vs 0.0242 |

## pex: input capacitance (pF)

| corner | cell | pin | attribute | ours | kit | error |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | a21o_1 | A1 | capacitance | 0.00257 | 0.00240 | +6.9 % |
| ss_100C_1v60 | a21o_1 | A1 | rise_capacitance | 0.00261 | 0.00246 | +6.1 % |
| ss_100C_1v60 | a21o_1 | A1 | fall_capacitance | 0.00252 | 0.00234 | +7.7 % |
| ss_100C_1v60 | a21o_1 | A2 | capacitance | 0.00235 | 0.00234 | +0.3 % |
| ss_100C_1v60 | a21o_1 | A2 | rise_capacitance | 0.00242 | 0.00243 | -0.2 % |
| ss_100C_1v60 | a21o_1 | A2 | fall_capacitance | 0.00228 | 0.00226 | +1.1 % |
| ss_100C_1v60 | a21o_1 | B1 | capacitance | 0.00237 | 0.00243 | -2.6 % |
| ss_100C_1v60 | a21o_1 | B1 | rise_capacitance | 0.00251 | 0.00257 | -2.2 % |
| ss_100C_1v60 | a21o_1 | B1 | fall_capacitance | 0.00223 | 0.00230 | -3.1 % |
| ss_100C_1v60 | and4_1 | A | capacitance | 0.00166 | 0.00147 | +12.7 % |
| ss_100C_1v60 | and4_1 | A | rise_capacitance | 0.00163 | 0.00148 | +10.0 % |
| ss_100C_1v60 | and4_1 | A | fall_capacitance | 0.00169 | 0.00146 | +15.4 % |
| ss_100C_1v60 | and4_1 | B | capacitance | 0.00184 | 0.00149 | +23.6 % |
| ss_100C_1v60 | and4_1 | B | rise_capacitance | 0.00184 | 0.00151 | +22.0 % |
| ss_100C_1v60 | and4_1 | B | fall_capacitance | 0.00184 | 0.00147 | +25.3 % |
| ss_100C_1v60 | and4_1 | C | capacitance | 0.00196 | 0.00148 | +32.2 % |
| ss_100C_1v60 | and4_1 | C | rise_capacitance | 0.00199 | 0.00151 | +32.1 % |
| ss_100C_1v60 | and4_1 | C | fall_capacitance | 0.00193 | 0.00146 | +32.4 % |
| ss_100C_1v60 | and4_1 | D | capacitance | 0.00188 | 0.00150 | +25.0 % |
| ss_100C_1v60 | and4_1 | D | rise_capacitance | 0.00193 | 0.00154 | +24.8 % |
| ss_100C_1v60 | and4_1 | D | fall_capacitance | 0.00183 | 0.00146 | +25.1 % |
| ss_100C_1v60 | dfrtp_1 | CLK | capacitance | 0.00176 | 0.00169 | +3.8 % |
| ss_100C_1v60 | dfrtp_1 | CLK | rise_capacitance | 0.00181 | 0.00177 | +2.4 % |
| ss_100C_1v60 | dfrtp_1 | CLK | fall_capacitance | 0.00171 | 0.00162 | +5.4 % |
| ss_100C_1v60 | dfrtp_1 | D | capacitance | 0.00206 | 0.00185 | +11.7 % |
| ss_100C_1v60 | dfrtp_1 | D | rise_capacitance | 0.00209 | 0.00185 | +12.9 % |
| ss_100C_1v60 | dfrtp_1 | D | fall_capacitance | 0.00203 | 0.00184 | +10.5 % |
| ss_100C_1v60 | dfrtp_1 | RESET_B | capacitance | 0.00417 | 0.00325 | +28.5 % |
| ss_100C_1v60 | dfrtp_1 | RESET_B | rise_capacitance | 0.00417 | 0.00327 | +27.8 % |
| ss_100C_1v60 | dfrtp_1 | RESET_B | fall_capacitance | 0.00417 | 0.00323 | +29.2 % |
| ss_100C_1v60 | dfstp_1 | CLK | capacitance | 0.00175 | 0.00169 | +3.0 % |
| ss_100C_1v60 | dfstp_1 | CLK | rise_capacitance | 0.00180 | 0.00179 | +0.6 % |
| ss_100C_1v60 | dfstp_1 | CLK | fall_capacitance | 0.00169 | 0.00160 | +5.8 % |
| ss_100C_1v60 | dfstp_1 | D | capacitance | 0.00213 | 0.00232 | -8.1 % |
| ss_100C_1v60 | dfstp_1 | D | rise_capacitance | 0.00220 | 0.00239 | -7.7 % |
| ss_100C_1v60 | dfstp_1 | D | fall_capacitance | 0.00206 | 0.00225 | -8.5 % |
| ss_100C_1v60 | dfstp_1 | SET_B | capacitance | 0.00404 | 0.00315 | +28.1 % |
| ss_100C_1v60 | dfstp_1 | SET_B | rise_capacitance | 0.00404 | 0.00309 | +30.8 % |
| ss_100C_1v60 | dfstp_1 | SET_B | fall_capacitance | 0.00404 | 0.00322 | +25.5 % |
| ss_100C_1v60 | inv_1 | A | capacitance | 0.00223 | 0.00224 | -0.3 % |
| ss_100C_1v60 | inv_1 | A | rise_capacitance | 0.00230 | 0.00231 | -0.3 % |
| ss_100C_1v60 | inv_1 | A | fall_capacitance | 0.00217 | 0.00217 | -0.3 % |
| ss_100C_1v60 | nand2_1 | A | capacitance | 0.00224 | 0.00232 | -3.2 % |
| ss_100C_1v60 | nand2_1 | A | rise_capacitance | 0.00224 | 0.00237 | -5.5 % |
| ss_100C_1v60 | nand2_1 | A | fall_capacitance | 0.00225 | 0.00227 | -0.8 % |
| ss_100C_1v60 | nand2_1 | B | capacitance | 0.00234 | 0.00233 | +0.8 % |
| ss_100C_1v60 | nand2_1 | B | rise_capacitance | 0.00244 | 0.00242 | +0.6 % |
| ss_100C_1v60 | nand2_1 | B | fall_capacitance | 0.00226 | 0.00223 | +1.0 % |
| tt_025C_1v80 | a21o_1 | A1 | capacitance | 0.00259 | 0.00239 | +8.4 % |
| tt_025C_1v80 | a21o_1 | A1 | rise_capacitance | 0.00265 | 0.00247 | +7.2 % |
| tt_025C_1v80 | a21o_1 | A1 | fall_capacitance | 0.00254 | 0.00231 | +9.7 % |
| tt_025C_1v80 | a21o_1 | A2 | capacitance | 0.00238 | 0.00233 | +1.9 % |
| tt_025C_1v80 | a21o_1 | A2 | rise_capacitance | 0.00245 | 0.00243 | +0.8 % |
| tt_025C_1v80 | a21o_1 | A2 | fall_capacitance | 0.00230 | 0.00223 | +3.1 % |
| tt_025C_1v80 | a21o_1 | B1 | capacitance | 0.00239 | 0.00242 | -1.0 % |
| tt_025C_1v80 | a21o_1 | B1 | rise_capacitance | 0.00255 | 0.00259 | -1.6 % |
| tt_025C_1v80 | a21o_1 | B1 | fall_capacitance | 0.00224 | 0.00225 | -0.5 % |
| tt_025C_1v80 | and4_1 | A | capacitance | 0.00169 | 0.00153 | +10.4 % |
| tt_025C_1v80 | and4_1 | A | rise_capacitance | 0.00167 | 0.00155 | +7.6 % |
| tt_025C_1v80 | and4_1 | A | fall_capacitance | 0.00172 | 0.00152 | +13.1 % |
| tt_025C_1v80 | and4_1 | B | capacitance | 0.00187 | 0.00155 | +20.7 % |
| tt_025C_1v80 | and4_1 | B | rise_capacitance | 0.00187 | 0.00158 | +18.6 % |
| tt_025C_1v80 | and4_1 | B | fall_capacitance | 0.00187 | 0.00152 | +22.9 % |
| tt_025C_1v80 | and4_1 | C | capacitance | 0.00198 | 0.00154 | +28.8 % |
| tt_025C_1v80 | and4_1 | C | rise_capacitance | 0.00201 | 0.00157 | +27.9 % |
| tt_025C_1v80 | and4_1 | C | fall_capacitance | 0.00196 | 0.00151 | +29.8 % |
| tt_025C_1v80 | and4_1 | D | capacitance | 0.00190 | 0.00157 | +21.5 % |
| tt_025C_1v80 | and4_1 | D | rise_capacitance | 0.00195 | 0.00162 | +20.4 % |
| tt_025C_1v80 | and4_1 | D | fall_capacitance | 0.00185 | 0.00151 | +22.9 % |
| tt_025C_1v80 | dfrtp_1 | CLK | capacitance | 0.00178 | 0.00179 | -0.5 % |
| tt_025C_1v80 | dfrtp_1 | CLK | rise_capacitance | 0.00184 | 0.00187 | -1.5 % |
| tt_025C_1v80 | dfrtp_1 | CLK | fall_capacitance | 0.00172 | 0.00171 | +0.6 % |
| tt_025C_1v80 | dfrtp_1 | D | capacitance | 0.00213 | 0.00198 | +7.8 % |
| tt_025C_1v80 | dfrtp_1 | D | rise_capacitance | 0.00217 | 0.00201 | +8.0 % |
| tt_025C_1v80 | dfrtp_1 | D | fall_capacitance | 0.00210 | 0.00195 | +7.6 % |
| tt_025C_1v80 | dfrtp_1 | RESET_B | capacitance | 0.00423 | 0.00360 | +17.6 % |
| tt_025C_1v80 | dfrtp_1 | RESET_B | rise_capacitance | 0.00423 | 0.00363 | +16.4 % |
| tt_025C_1v80 | dfrtp_1 | RESET_B | fall_capacitance | 0.00423 | 0.00356 | +18.7 % |
| tt_025C_1v80 | dfstp_1 | CLK | capacitance | 0.00177 | 0.00178 | -0.1 % |
| tt_025C_1v80 | dfstp_1 | CLK | rise_capacitance | 0.00183 | 0.00186 | -1.3 % |
| tt_025C_1v80 | dfstp_1 | CLK | fall_capacitance | 0.00172 | 0.00169 | +1.3 % |
| tt_025C_1v80 | dfstp_1 | D | capacitance | 0.00222 | 0.00236 | -5.9 % |
| tt_025C_1v80 | dfstp_1 | D | rise_capacitance | 0.00230 | 0.00249 | -7.8 % |
| tt_025C_1v80 | dfstp_1 | D | fall_capacitance | 0.00215 | 0.00223 | -3.8 % |
| tt_025C_1v80 | dfstp_1 | SET_B | capacitance | 0.00409 | 0.00340 | +20.3 % |
| tt_025C_1v80 | dfstp_1 | SET_B | rise_capacitance | 0.00409 | 0.00344 | +19.0 % |
| tt_025C_1v80 | dfstp_1 | SET_B | fall_capacitance | 0.00409 | 0.00336 | +21.7 % |
| tt_025C_1v80 | inv_1 | A | capacitance | 0.00230 | 0.00230 | -0.0 % |
| tt_025C_1v80 | inv_1 | A | rise_capacitance | 0.00239 | 0.00239 | -0.1 % |
| tt_025C_1v80 | inv_1 | A | fall_capacitance | 0.00221 | 0.00221 | +0.1 % |
| tt_025C_1v80 | nand2_1 | A | capacitance | 0.00230 | 0.00231 | -0.9 % |
| tt_025C_1v80 | nand2_1 | A | rise_capacitance | 0.00231 | 0.00237 | -2.7 % |
| tt_025C_1v80 | nand2_1 | A | fall_capacitance | 0.00228 | 0.00225 | +1.1 % |
| tt_025C_1v80 | nand2_1 | B | capacitance | 0.00239 | 0.00232 | +2.8 % |
| tt_025C_1v80 | nand2_1 | B | rise_capacitance | 0.00248 | 0.00243 | +2.1 % |
| tt_025C_1v80 | nand2_1 | B | fall_capacitance | 0.00230 | 0.00222 | +3.6 % |

## pex: leakage (nW), cell_leakage_power and the states both files have

| corner | cell | ours | kit | ours / kit | per state ours / kit | states |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | a21o_1 | 0.01923 | 5.486 | 0.00351 | 0.0022 .. 0.0151 | 8 |
| ss_100C_1v60 | and4_1 | 0.01495 | 4.068 | 0.00368 | 0.00251 .. 0.00612 | 16 |
| ss_100C_1v60 | dfrtp_1 | 0.02504 | 18.85 | 0.00133 | 0.00101 .. 0.00197 | 12 |
| ss_100C_1v60 | dfstp_1 | 0.0308 | 20.88 | 0.00147 | 0.00115 .. 0.0018 | 12 |
| ss_100C_1v60 | inv_1 | 0.00773 | 4.026 | 0.00192 | 0.00083 .. 0.0223 | 2 |
| ss_100C_1v60 | nand2_1 | 0.009215 | 2.268 | 0.00406 | 0.00103 .. 0.146 | 4 |
| tt_025C_1v80 | a21o_1 | 0.01186 | 0.005903 | 2.01 | 1.12 .. 15.1 | 8 |
| tt_025C_1v80 | and4_1 | 0.01396 | 0.0034 | 4.11 | 2.46 .. 16.6 | 16 |
| tt_025C_1v80 | dfrtp_1 | 0.01755 | 0.01165 | 1.51 | 0.852 .. 3.96 | 12 |
| tt_025C_1v80 | dfstp_1 | 0.0177 | 0.009956 | 1.78 | 0.985 .. 2.17 | 12 |
| tt_025C_1v80 | inv_1 | 0.004696 | 0.005327 | 0.882 | 0.569 .. 17.6 | 2 |
| tt_025C_1v80 | nand2_1 | 0.006784 | 0.002118 | 3.2 | 1.5 .. 111 | 4 |

## pex: internal power (fJ per edge; range over the table)

| corner | cell | pin | related | table | ours | kit |
|---|---|---|---|---|---|---|
| ss_100C_1v60 | a21o_1 | A1 | - | fall_power | missing | 3.63 .. 3.73 |
| ss_100C_1v60 | a21o_1 | A1 | - | rise_power | missing | -3.12 .. -2.95 |
| ss_100C_1v60 | a21o_1 | A2 | - | fall_power | missing | 3.24 .. 3.33 |
| ss_100C_1v60 | a21o_1 | A2 | - | rise_power | missing | -3.47 .. -3.34 |
| ss_100C_1v60 | a21o_1 | B1 | - | fall_power | missing | 2.89 .. 3.33 |
| ss_100C_1v60 | a21o_1 | B1 | - | rise_power | missing | -1.57 .. -1.47 |
| ss_100C_1v60 | a21o_1 | X | A1 | fall_power | -476.7 .. 14.42 | -479.36 .. 9.48 |
| ss_100C_1v60 | a21o_1 | X | A1 | rise_power | 7.1 .. 512.9 | 10.23 .. 498.09 |
| ss_100C_1v60 | a21o_1 | X | A2 | fall_power | -473.6 .. 17.08 | -476.58 .. 12.15 |
| ss_100C_1v60 | a21o_1 | X | A2 | rise_power | 7.1 .. 512.2 | 10.62 .. 497.7 |
| ss_100C_1v60 | a21o_1 | X | B1 | fall_power | -478.5 .. 13.14 | -478.31 .. 11.71 |
| ss_100C_1v60 | a21o_1 | X | B1 | rise_power | 4.78 .. 510.2 | 6.61 .. 494.28 |
| ss_100C_1v60 | and4_1 | A | - | fall_power | missing | 2.11 .. 2.2 |
| ss_100C_1v60 | and4_1 | A | - | rise_power | missing | -1.79 .. -1.69 |
| ss_100C_1v60 | and4_1 | B | - | fall_power | missing | 1.65 .. 1.72 |
| ss_100C_1v60 | and4_1 | B | - | rise_power | missing | -1.77 .. -1.69 |
| ss_100C_1v60 | and4_1 | C | - | fall_power | missing | 1.39 .. 1.48 |
| ss_100C_1v60 | and4_1 | C | - | rise_power | missing | -1.57 .. -1.49 |
| ss_100C_1v60 | and4_1 | D | - | fall_power | missing | 1.58 .. 1.69 |
| ss_100C_1v60 | and4_1 | D | - | rise_power | missing | -1.76 .. -1.69 |
| ss_100C_1v60 | and4_1 | X | A | fall_power | -430.2 .. 10.18 | -431.23 .. 7.07 |
| ss_100C_1v60 | and4_1 | X | A | rise_power | 6.55 .. 448.4 | 8.09 .. 445.32 |
| ss_100C_1v60 | and4_1 | X | B | fall_power | -429.1 .. 11.12 | -429.58 .. 8.39 |
| ss_100C_1v60 | and4_1 | X | B | rise_power | 6.39 .. 448.8 | 8.39 .. 445.72 |
| ss_100C_1v60 | and4_1 | X | C | fall_power | -427.5 .. 12.46 | -428.01 .. 10.21 |
| ss_100C_1v60 | and4_1 | X | C | rise_power | 6.38 .. 448.7 | 8.2 .. 445.19 |
| ss_100C_1v60 | and4_1 | X | D | fall_power | -426.0 .. 14.33 | -427.12 .. 11.1 |
| ss_100C_1v60 | and4_1 | X | D | rise_power | 6.63 .. 449.0 | 8.34 .. 445.36 |
| ss_100C_1v60 | dfrtp_1 | CLK | - | fall_power | 16.03 .. 17.06 | 18.28 .. 19.58 |
| ss_100C_1v60 | dfrtp_1 | CLK | - | rise_power | 12.26 .. 13.42 | 12.41 .. 13.62 |
| ss_100C_1v60 | dfrtp_1 | D | - | fall_power | 4.48 .. 5.15 | 4.48 .. 4.88 |
| ss_100C_1v60 | dfrtp_1 | D | - | rise_power | -0.6 .. 0.2 | -1.01 .. -0.54 |
| ss_100C_1v60 | dfrtp_1 | Q | CLK | fall_power | -465.2 .. 14.05 | -464.47 .. 15.35 |
| ss_100C_1v60 | dfrtp_1 | Q | CLK | rise_power | 14.26 .. 495.3 | 14.12 .. 492.79 |
| ss_100C_1v60 | dfrtp_1 | Q | RESET_B | fall_power | missing | -462.78 .. 16.27 |
| ss_100C_1v60 | dfrtp_1 | Q | RESET_B | rise_power | missing | 0.0 .. 0.0 |
| ss_100C_1v60 | dfrtp_1 | RESET_B | - | fall_power | 2.61 .. 2.64 | 3.39 .. 3.76 |
| ss_100C_1v60 | dfrtp_1 | RESET_B | - | rise_power | -2.63 .. -2.62 | -4.95 .. -3.56 |
| ss_100C_1v60 | dfstp_1 | CLK | - | fall_power | 16.22 .. 17.24 | 17.21 .. 18.18 |
| ss_100C_1v60 | dfstp_1 | CLK | - | rise_power | 11.78 .. 12.95 | 13.12 .. 14.02 |
| ss_100C_1v60 | dfstp_1 | D | - | fall_power | 5.95 .. 8.93 | 5.63 .. 8.03 |
| ss_100C_1v60 | dfstp_1 | D | - | rise_power | -0.62 .. 2.5 | -0.58 .. 1.37 |
| ss_100C_1v60 | dfstp_1 | Q | CLK | fall_power | -437.5 .. 19.3 | -436.51 .. 21.13 |
| ss_100C_1v60 | dfstp_1 | Q | CLK | rise_power | 19.12 .. 477.5 | 18.74 .. 476.29 |
| ss_100C_1v60 | dfstp_1 | Q | SET_B | fall_power | missing | 0.0 .. 0.0 |
| ss_100C_1v60 | dfstp_1 | Q | SET_B | rise_power | missing | 42.77 .. 498.28 |
| ss_100C_1v60 | dfstp_1 | SET_B | - | fall_power | 2.66 .. 2.68 | 3.58 .. 3.92 |
| ss_100C_1v60 | dfstp_1 | SET_B | - | rise_power | -2.68 .. -2.67 | 0.0 .. 1.64 |
| ss_100C_1v60 | inv_1 | Y | A | fall_power | -524.6 .. 1.92 | -525.12 .. 0.86 |
| ss_100C_1v60 | inv_1 | Y | A | rise_power | 6.6 .. 531.1 | 6.34 .. 527.19 |
| ss_100C_1v60 | nand2_1 | A | - | fall_power | missing | 3.91 .. 3.95 |
| ss_100C_1v60 | nand2_1 | A | - | rise_power | missing | -3.27 .. -3.04 |
| ss_100C_1v60 | nand2_1 | B | - | fall_power | missing | 3.41 .. 3.43 |
| ss_100C_1v60 | nand2_1 | B | - | rise_power | missing | -3.42 .. -3.42 |
| ss_100C_1v60 | nand2_1 | Y | A | fall_power | -408.9 .. 2.02 | -406.75 .. 3.41 |
| ss_100C_1v60 | nand2_1 | Y | A | rise_power | 7.64 .. 417.1 | 2.7 .. 410.15 |
| ss_100C_1v60 | nand2_1 | Y | B | fall_power | -408.9 .. 0.9 | -406.37 .. 2.82 |
| ss_100C_1v60 | nand2_1 | Y | B | rise_power | 9.84 .. 419.1 | 5.18 .. 410.26 |
| tt_025C_1v80 | a21o_1 | A1 | - | fall_power | missing | 4.52 .. 4.55 |
| tt_025C_1v80 | a21o_1 | A1 | - | rise_power | missing | -3.63 .. -3.5 |
| tt_025C_1v80 | a21o_1 | A2 | - | fall_power | missing | 4.02 .. 4.03 |
| tt_025C_1v80 | a21o_1 | A2 | - | rise_power | missing | -4.04 .. -4.03 |
| tt_025C_1v80 | a21o_1 | B1 | - | fall_power | missing | 2.59 .. 2.89 |
| tt_025C_1v80 | a21o_1 | B1 | - | rise_power | missing | -1.73 .. -1.72 |
| tt_025C_1v80 | a21o_1 | X | A1 | fall_power | -270.7 .. 17.23 | -274.5 .. 11.89 |
| tt_025C_1v80 | a21o_1 | X | A1 | rise_power | 8.61 .. 297.2 | 12.41 .. 299.3 |
| tt_025C_1v80 | a21o_1 | X | A2 | fall_power | -267.9 .. 19.77 | -270.95 .. 15.47 |
| tt_025C_1v80 | a21o_1 | X | A2 | rise_power | 8.71 .. 297.2 | 12.82 .. 299.53 |
| tt_025C_1v80 | a21o_1 | X | B1 | fall_power | -272.4 .. 16.1 | -272.03 .. 16.3 |
| tt_025C_1v80 | a21o_1 | X | B1 | rise_power | 6.17 .. 294.2 | 7.95 .. 294.4 |
| tt_025C_1v80 | and4_1 | A | - | fall_power | missing | 2.83 .. 2.85 |
| tt_025C_1v80 | and4_1 | A | - | rise_power | missing | -2.23 .. -2.15 |
| tt_025C_1v80 | and4_1 | B | - | fall_power | missing | 2.4 .. 2.58 |
| tt_025C_1v80 | and4_1 | B | - | rise_power | missing | -2.19 .. -2.17 |
| tt_025C_1v80 | and4_1 | C | - | fall_power | missing | 1.91 .. 1.92 |
| tt_025C_1v80 | and4_1 | C | - | rise_power | missing | -1.92 .. -1.91 |
| tt_025C_1v80 | and4_1 | D | - | fall_power | missing | 2.17 .. 2.18 |
| tt_025C_1v80 | and4_1 | D | - | rise_power | missing | -2.17 .. -2.16 |
| tt_025C_1v80 | and4_1 | X | A | fall_power | -247.6 .. 12.51 | -250.74 .. 9.28 |
| tt_025C_1v80 | and4_1 | X | A | rise_power | 7.82 .. 270.2 | 9.91 .. 268.63 |
| tt_025C_1v80 | and4_1 | X | B | fall_power | -245.7 .. 14.71 | -248.89 .. 10.89 |
| tt_025C_1v80 | and4_1 | X | B | rise_power | 8.0 .. 270.3 | 10.21 .. 269.87 |
| tt_025C_1v80 | and4_1 | X | C | fall_power | -243.8 .. 16.44 | -246.65 .. 13.16 |
| tt_025C_1v80 | and4_1 | X | C | rise_power | 7.8 .. 270.1 | 9.97 .. 269.42 |
| tt_025C_1v80 | and4_1 | X | D | fall_power | -242.4 .. 17.8 | -245.6 .. 14.76 |
| tt_025C_1v80 | and4_1 | X | D | rise_power | 7.54 .. 269.8 | 10.08 .. 269.52 |
| tt_025C_1v80 | dfrtp_1 | CLK | - | fall_power | 20.41 .. 21.37 | 24.42 .. 25.96 |
| tt_025C_1v80 | dfrtp_1 | CLK | - | rise_power | 15.48 .. 16.34 | 16.0 .. 16.32 |
| tt_025C_1v80 | dfrtp_1 | D | - | fall_power | 5.54 .. 6.54 | 6.0 .. 7.28 |
| tt_025C_1v80 | dfrtp_1 | D | - | rise_power | -0.83 .. 0.14 | -1.06 .. -0.01 |
| tt_025C_1v80 | dfrtp_1 | Q | CLK | fall_power | -263.9 .. 18.03 | -262.92 .. 19.39 |
| tt_025C_1v80 | dfrtp_1 | Q | CLK | rise_power | 17.97 .. 301.7 | 17.14 .. 299.84 |
| tt_025C_1v80 | dfrtp_1 | Q | RESET_B | fall_power | missing | -260.73 .. 21.16 |
| tt_025C_1v80 | dfrtp_1 | Q | RESET_B | rise_power | missing | 0.0 .. 0.0 |
| tt_025C_1v80 | dfrtp_1 | RESET_B | - | fall_power | 3.45 .. 3.46 | 4.8 .. 5.02 |
| tt_025C_1v80 | dfrtp_1 | RESET_B | - | rise_power | -3.45 .. -3.41 | -5.71 .. -5.45 |
| tt_025C_1v80 | dfstp_1 | CLK | - | fall_power | 20.59 .. 21.54 | 23.01 .. 24.08 |
| tt_025C_1v80 | dfstp_1 | CLK | - | rise_power | 14.83 .. 15.69 | 17.03 .. 17.37 |
| tt_025C_1v80 | dfstp_1 | D | - | fall_power | 7.3 .. 9.55 | 7.12 .. 10.27 |
| tt_025C_1v80 | dfstp_1 | D | - | rise_power | -0.93 .. 1.14 | -0.73 .. 2.19 |
| tt_025C_1v80 | dfstp_1 | Q | SET_B | fall_power | missing | 0.0 .. 0.0 |
| tt_025C_1v80 | dfstp_1 | Q | SET_B | rise_power | missing | 53.31 .. 324.73 |
| tt_025C_1v80 | dfstp_1 | Q | CLK | fall_power | -245.9 .. 24.3 | -245.02 .. 25.64 |
| tt_025C_1v80 | dfstp_1 | Q | CLK | rise_power | 24.22 .. 295.9 | 23.29 .. 296.01 |
| tt_025C_1v80 | dfstp_1 | SET_B | - | fall_power | 3.5 .. 3.52 | 5.13 .. 5.34 |
| tt_025C_1v80 | dfstp_1 | SET_B | - | rise_power | -3.5 .. -3.47 | 0.94 .. 1.22 |
| tt_025C_1v80 | inv_1 | Y | A | fall_power | -294.1 .. 0.21 | -294.51 .. 1.87 |
| tt_025C_1v80 | inv_1 | Y | A | rise_power | 8.21 .. 302.1 | 7.46 .. 298.85 |
| tt_025C_1v80 | nand2_1 | A | - | fall_power | missing | 4.79 .. 4.84 |
| tt_025C_1v80 | nand2_1 | A | - | rise_power | missing | -3.9 .. -3.76 |
| tt_025C_1v80 | nand2_1 | B | - | fall_power | missing | 4.13 .. 4.16 |
| tt_025C_1v80 | nand2_1 | B | - | rise_power | missing | -4.13 .. -4.13 |
| tt_025C_1v80 | nand2_1 | Y | A | fall_power | -269.7 .. 0.31 | -266.69 .. 4.82 |
| tt_025C_1v80 | nand2_1 | Y | A | rise_power | 9.5 .. 279.8 | 3.23 .. 272.68 |
| tt_025C_1v80 | nand2_1 | Y | B | fall_power | -269.7 .. -0.4 | -266.48 .. 4.05 |
| tt_025C_1v80 | nand2_1 | Y | B | rise_power | 12.28 .. 282.2 | 6.46 .. 273.41 |

## Notes

- Constraint criterion: every setup, hold, recovery and removal group of the kit's flops carries `violation_delay_degrade_pct : 10.000000000`: a constraint is where clock-to-output grows by that much, which is our criterion (characterize.PUSHOUT = 10% clock-to-output pushout, bisection to 2 ps). Its minimum pulse widths at slow slews are the ramp itself (0.8333 ns at 0.5 ns, 2.5 ns at 1.5 ns): the narrowest pulse that reaches the rail, which we now take too.
- spice: signed median error (ours - kit; + is slower): delay ss_100C_1v60 -26.4 %, delay tt_025C_1v80 -14.5 %, transition ss_100C_1v60 -17.4 %, transition tt_025C_1v80 -0.0 %.
- pex: signed median error (ours - kit; + is slower): delay ss_100C_1v60 -9.9 %, delay tt_025C_1v80 +10.4 %, transition ss_100C_1v60 +6.1 %, transition tt_025C_1v80 +25.5 %.
- Why the timing differs, in the order of size: (1) the models. The kit does not say what its Liberty was made from (no header names a tool, a netlist or a model version). The probe table measures the drive-limited rise of inv_1 (its pull-up charging the largest load) with a plain deck, cell_rise / rise_transition against the kit's Liberty, with the kit's pfet_01v8_hvt and with pfet_01v8 in its place: ss_100C_1v60: pfet_01v8_hvt +20 % / +19 %, pfet_01v8 -17 % / -13 %; tt_025C_1v80: pfet_01v8_hvt +29 % / +30 %, pfet_01v8 -3 % / +1 %. The kit's pull-ups are stronger than the PDK's hvt model (at tt as strong as its standard-Vt pfet), while the falls (nfet_01v8) of the same cells are much closer (spice netlist, inv_1 at the largest load: within 5 % at tt). That one device type makes every rise slower than the kit and moves every switching point, the delays at slow input slews most (there a delay is the time between two threshold crossings, a small difference of two large times). (2) the netlist: the kit's SPICE has no parasitics (no source/drain areas, so no junction capacitance; no wiring R or C), so on the spice netlist everything is faster than the kit at light loads; the kit's layouts extracted by Magic (R and C, as our cells) add them, and the remaining difference is then mostly (1). The plain decks agree with our characterizer on the same netlist (probe table), so the measurement itself (thresholds, ramps, windows) is not the difference.
- Setup/hold (|ours - kit|): spice ss_100C_1v60: median 273 ps, max 677 ps, on the fastest clock's row median 153 ps; spice tt_025C_1v80: median 42 ps, max 139 ps, on the fastest clock's row median 22 ps; pex ss_100C_1v60: median 163 ps, max 625 ps, on the fastest clock's row median 85 ps; pex tt_025C_1v80: median 28 ps, max 120 ps, on the fastest clock's row median 14 ps. The rows of slow clocks differ most. Not measured apart (left open): a flop switches where the clock crosses its first inverter's threshold, not at 50 %, and that threshold moves with the pull-up strength (the models, above) by a time that grows with the clock ramp, which ss's 2.5 and 5 ns slews (4.2 and 8.3 ns ramps) would magnify. Hold tables are compared edge for edge (rise_constraint: D rising after the clock); they were swapped before issue 15.
- Leakage: the kit SPICE has no source/drain areas, so its cells have no junction leakage (the layout extraction has it); ngspice's default gmin (1e-12 S beside every junction) adds pA-level current that is a large part of a tt leakage (probe table: inv_1 !A with gmin 1e-12 S against 1e-15 S). The flops' leakage is now a DC operating point per state with gmin 1e-15 S (characterize.flop_leakage); the static cells' leakage still uses the default gmin (a change of every committed cell's leakage, left to the owner of the tie/decap leakage change). At ss_100C_1v60 the kit's Liberty leakage is two to four orders of magnitude above what the PDK's models give for the same devices (the probe's op values against the kit's): not reproducible with these models, so the ss ratio says nothing about the characterizer.
- Input capacitance: the charge the input driver delivers during its own ramp (0-100 %) over VDD, the kit's definition (inv_1's layout, tt: 2.390 / 2.215 fF against the kit's 2.390 / 2.214 fF at 0.0531 ns / 3.57 fF); our table value is the median over the arc's grid points.
- Internal power: the kit puts the clock's energy on the CLK pin (both edges, Q not switching) and only the energy beyond it on CLK -> Q, as we now do; D's pin energy is the kit's with CLK high. Kit tables we do not write (a flop's Q internal power related to RESET_B / SET_B, the logic cells' input-pin power) are listed as missing, not compared.
- This run: 0 cell-corners simulated, 24 from build/charkit/<netlist>/char (kept under a key of the code, netlist, grid, models and ngspice), 1 jobs, 29 s wall; our Liberty for these cells is in build/charkit/<netlist>/lib (not committed).

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| - | char_vs_kit.median_delay_error_pct | error |  |  |  | spice: median delay error 21.477 (goal <= 3 %) |
| - | char_vs_kit.max_delay_error_pct | error |  |  |  | spice: max delay error 301.21 (goal <= 10 %) |
| - | char_vs_kit.median_transition_error_pct | error |  |  |  | spice: median transition error 14.244 (goal <= 3 %) |
| - | char_vs_kit.max_transition_error_pct | error |  |  |  | spice: max transition error 160.093 (goal <= 10 %) |
| - | char_vs_kit.max_cap_error_pct | error |  |  |  | spice: max input capacitance error 50.96 (goal <= 10 %) |
| - | char_vs_kit.max_setup_hold_error_ps | error |  |  |  | spice: max setup/hold difference 677.314 (goal <= 30 ps) |
| - | char_vs_kit.median_delay_error_pct | warning |  |  |  | pex: median delay error 11.897 (goal <= 3 %) |
| - | char_vs_kit.max_delay_error_pct | warning |  |  |  | pex: max delay error 194.093 (goal <= 10 %) |
| - | char_vs_kit.median_transition_error_pct | warning |  |  |  | pex: median transition error 16.68 (goal <= 3 %) |
| - | char_vs_kit.max_transition_error_pct | warning |  |  |  | pex: max transition error 166.276 (goal <= 10 %) |
| - | char_vs_kit.max_cap_error_pct | warning |  |  |  | pex: max input capacitance error 32.42 (goal <= 10 %) |
| - | char_vs_kit.max_setup_hold_error_ps | warning |  |  |  | pex: max setup/hold difference 624.958 (goal <= 30 ps) |
