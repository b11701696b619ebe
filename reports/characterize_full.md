# pollen-audit characterize: the whole library at three corners, no cache (issue 14 timing run; `reports/characterize.md` is the newest run)

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 26 | 0 | 0 | 1789.29 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dffsr_1', 'pollen_sc__dffsr_2', 'pollen_sc__dly_1', 'pollen_sc__dly_1_lvt', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_4', 'pollen_sc__nand2_1', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95']`, `jobs` = `8`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | ngspice CPU s | this run |
|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 33.1 | 18.0 | simulated |
| pollen_sc__dand2_1 | ff_n40C_1v95 | 4 | 9 | 1 | 203 | 42.1 | 21.3 | simulated |
| pollen_sc__dand4_1 | ff_n40C_1v95 | 6 | 33 | 1 | 301 | 49.6 | 45.2 | simulated |
| pollen_sc__dand4_1_dvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 53.3 | 33.7 | simulated |
| pollen_sc__dand4_1_lvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 47.1 | 31.0 | simulated |
| pollen_sc__dao21_1 | ff_n40C_1v95 | 5 | 21 | 1 | 252 | 68.2 | 36.8 | simulated |
| pollen_sc__dao21_1_dvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 48.5 | 22.2 | simulated |
| pollen_sc__dao21_1_lvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 48.2 | 21.7 | simulated |
| pollen_sc__dao22_1 | ff_n40C_1v95 | 6 | 39 | 1 | 301 | 49.6 | 46.4 | simulated |
| pollen_sc__decap_4 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 12.1 | 6.2 | simulated |
| pollen_sc__dffr_1 | ff_n40C_1v95 | 8 | 12 | 7 | 661 | 556.4 | 406.5 | simulated |
| pollen_sc__dffr_2 | ff_n40C_1v95 | 8 | 12 | 7 | 670 | 607.1 | 469.7 | simulated |
| pollen_sc__dffs_1 | ff_n40C_1v95 | 8 | 12 | 7 | 641 | 526.0 | 427.5 | simulated |
| pollen_sc__dffs_2 | ff_n40C_1v95 | 8 | 12 | 7 | 657 | 579.5 | 483.9 | simulated |
| pollen_sc__dffsr_1 | ff_n40C_1v95 | 15 | 16 | 9 | 887 | 828.3 | 707.0 | simulated |
| pollen_sc__dffsr_2 | ff_n40C_1v95 | 15 | 16 | 9 | 881 | 1035.5 | 887.0 | simulated |
| pollen_sc__dly_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 21.9 | 11.2 | simulated |
| pollen_sc__dly_1_lvt | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 21.4 | 10.5 | simulated |
| pollen_sc__dor4_1 | ff_n40C_1v95 | 6 | 47 | 1 | 301 | 56.7 | 52.5 | simulated |
| pollen_sc__fill_1 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 16.0 | 7.8 | simulated |
| pollen_sc__inv_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 22.8 | 14.1 | simulated |
| pollen_sc__nand2_1 | ff_n40C_1v95 | 2 | 4 | 1 | 98 | 22.3 | 9.0 | simulated |
| pollen_sc__tiehilo_1 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 12.1 | 6.0 | simulated |
| pollen_sc__welltap | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 54.8 | 27.4 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 1 | 203 | 61.4 | 28.2 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 1 | 301 | 63.2 | 55.5 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 56.0 | 39.4 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 55.9 | 37.6 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 1 | 252 | 71.6 | 44.8 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 59.1 | 28.2 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 51.5 | 26.1 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 1 | 301 | 69.0 | 59.5 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 14.1 | 6.2 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 7 | 667 | 432.8 | 410.2 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 7 | 670 | 520.6 | 489.8 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 7 | 675 | 502.2 | 471.1 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 7 | 673 | 621.9 | 541.9 | simulated |
| pollen_sc__dffsr_1 | ss_100C_1v60 | 15 | 16 | 9 | 915 | 956.8 | 788.3 | simulated |
| pollen_sc__dffsr_2 | ss_100C_1v60 | 15 | 16 | 9 | 923 | 1223.2 | 988.2 | simulated |
| pollen_sc__dly_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 26.7 | 13.2 | simulated |
| pollen_sc__dly_1_lvt | ss_100C_1v60 | 1 | 2 | 1 | 49 | 27.6 | 13.4 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 1 | 301 | 71.6 | 65.2 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 17.6 | 8.7 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 41.7 | 21.4 | simulated |
| pollen_sc__nand2_1 | ss_100C_1v60 | 2 | 4 | 1 | 98 | 22.4 | 10.4 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 12.6 | 6.2 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 41.3 | 17.7 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 1 | 203 | 49.0 | 24.9 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 1 | 301 | 57.2 | 50.2 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 31.0 | 27.8 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 29.6 | 27.5 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 1 | 252 | 37.6 | 33.0 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 46.4 | 23.9 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 45.7 | 22.3 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 1 | 301 | 59.3 | 52.4 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 15.2 | 5.4 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 7 | 659 | 420.9 | 353.4 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 7 | 662 | 481.8 | 411.3 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 7 | 649 | 451.3 | 381.0 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 7 | 665 | 521.9 | 453.2 | simulated |
| pollen_sc__dffsr_1 | tt_025C_1v80 | 15 | 16 | 9 | 904 | 778.6 | 706.6 | simulated |
| pollen_sc__dffsr_2 | tt_025C_1v80 | 15 | 16 | 9 | 902 | 977.3 | 900.0 | simulated |
| pollen_sc__dly_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 22.0 | 9.2 | simulated |
| pollen_sc__dly_1_lvt | tt_025C_1v80 | 1 | 2 | 1 | 49 | 22.1 | 9.6 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 1 | 301 | 64.9 | 55.4 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 18.4 | 7.4 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 31.0 | 14.5 | simulated |
| pollen_sc__nand2_1 | tt_025C_1v80 | 2 | 4 | 1 | 98 | 18.4 | 9.5 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 11.8 | 5.8 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 8 jobs, 3 corner(s), assuming full use of the jobs; CPU seconds are what a busy machine does not inflate)

| kind | cell-corners | ngspice s per cell-corner | ngspice CPU s per cell-corner | cells/hour |
|---|---|---|---|---|
| decap | 3 | 14 | 6 | 695.6 |
| domino | 27 | 53 | 38 | 179.6 |
| logic | 18 | 27 | 13 | 358.9 |
| seq | 18 | 668 | 571 | 14.4 |
| tie | 3 | 12 | 6 | 787.9 |

## Differences from build/lib_before (values in both files; ns, pJ, nW)

| corner | table class | values | max |diff| | median |diff| | max rel | median rel | largest |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | constraint | 420 | 2.5 | 0.0145 | 8835.10% | 16.963% | pollen_sc__dffs_1 CLK CLK min_pulse_width fall_constraint 0 2: 0 -> 2.5 |
| tt_025C_1v80 | delay | 4312 | 1.822 | 0.0722 | 284.87% | 25.855% | pollen_sc__dand4_1_lvt X A combinational_rise cell_rise 6 6: 3.55 -> 1.728 |
| tt_025C_1v80 | internal energy | 1764 | 0.234 | 0.00293 | 826.87% | 9.085% | pollen_sc__dand4_1_lvt X CLK power rise_power 6 6: 0.6295 -> 0.3955 |
| tt_025C_1v80 | leakage | 300 | 2.893 | 0.00967 | 1567.88% | 45.211% | pollen_sc__dffsr_2 leakage CLK&!D&RESET_B&!SET_B&Q: 3.075 -> 0.1822 |
| tt_025C_1v80 | transition | 4312 | 2.177 | 0.0154 | 57.59% | 14.242% | pollen_sc__dffr_1 Q CLK rising_edge rise_transition 0 6: 3.78 -> 1.603 |
| ss_100C_1v60 | constraint | 420 | 2.5 | 0.0132 | 4050.49% | 7.884% | pollen_sc__dffs_1 CLK CLK min_pulse_width fall_constraint 0 2: 0 -> 2.5 |
| ss_100C_1v60 | delay | 4312 | 6.233 | 0.122 | 79.43% | 29.261% | pollen_sc__dand4_1_lvt X A combinational_rise cell_rise 6 6: 8.676 -> 2.443 |
| ss_100C_1v60 | internal energy | 1764 | 0.43 | 0.00212 | 703.31% | 9.126% | pollen_sc__dand4_1_lvt X CLK power rise_power 6 6: 0.7247 -> 0.2947 |
| ss_100C_1v60 | leakage | 300 | 11.53 | 0.0092 | 1598.51% | 44.370% | pollen_sc__dffr_2 leakage CLK&!D&RESET_B&Q: 1.33 -> 12.86 |
| ss_100C_1v60 | transition | 4312 | 3.081 | 0.0262 | 60.55% | 16.101% | pollen_sc__dffr_1 Q CLK rising_edge rise_transition 0 6: 5.088 -> 2.007 |
| ff_n40C_1v95 | - | 0 | - | - | - | - | build/lib_before/pollen_sc__ff_n40C_1v95.lib missing |

## Notes

- This run: 23 cells (69 cell-corners) simulated in 1788.7 s wall with 8 jobs: 46.3 cells/hour for 3 corner(s); 21194 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib
- wrote views/lib/pollen_sc__ff_n40C_1v95.lib

## Findings

None.
