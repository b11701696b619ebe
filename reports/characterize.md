# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 32 | 0 | 0 | 1523.55 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand2_1_dvt', 'pollen_sc__dand2_1_lvt', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__dao22_1_dvt', 'pollen_sc__dao22_1_lvt', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dffsr_1', 'pollen_sc__dffsr_2', 'pollen_sc__dly_1', 'pollen_sc__dly_1_lvt', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_1_dvt', 'pollen_sc__inv_1_lvt', 'pollen_sc__inv_4', 'pollen_sc__nand2_1', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95']`, `jobs` = `6`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | ngspice CPU s | this run |
|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 14.8 | 14.8 | simulated |
| pollen_sc__dand2_1 | ff_n40C_1v95 | 4 | 9 | 1 | 203 | 21.2 | 20.7 | simulated |
| pollen_sc__dand2_1_dvt | ff_n40C_1v95 | 3 | 5 | 1 | 154 | 17.2 | 15.9 | simulated |
| pollen_sc__dand2_1_lvt | ff_n40C_1v95 | 3 | 5 | 1 | 154 | 16.8 | 15.4 | simulated |
| pollen_sc__dand4_1 | ff_n40C_1v95 | 6 | 33 | 1 | 301 | 32.4 | 32.2 | simulated |
| pollen_sc__dand4_1_dvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 25.0 | 24.9 | simulated |
| pollen_sc__dand4_1_lvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 25.5 | 25.5 | simulated |
| pollen_sc__dao21_1 | ff_n40C_1v95 | 5 | 21 | 1 | 252 | 31.1 | 30.2 | simulated |
| pollen_sc__dao21_1_dvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 21.9 | 21.4 | simulated |
| pollen_sc__dao21_1_lvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 21.7 | 21.0 | simulated |
| pollen_sc__dao22_1 | ff_n40C_1v95 | 6 | 39 | 1 | 301 | 33.7 | 33.6 | simulated |
| pollen_sc__dao22_1_dvt | ff_n40C_1v95 | 5 | 23 | 1 | 252 | 30.7 | 29.5 | simulated |
| pollen_sc__dao22_1_lvt | ff_n40C_1v95 | 5 | 23 | 1 | 252 | 30.3 | 29.0 | simulated |
| pollen_sc__decap_4 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 2.9 | 2.9 | simulated |
| pollen_sc__dffr_1 | ff_n40C_1v95 | 8 | 12 | 7 | 634 | 310.0 | 302.4 | simulated |
| pollen_sc__dffr_2 | ff_n40C_1v95 | 8 | 12 | 7 | 635 | 350.7 | 343.3 | simulated |
| pollen_sc__dffs_1 | ff_n40C_1v95 | 8 | 12 | 7 | 629 | 332.2 | 326.0 | simulated |
| pollen_sc__dffs_2 | ff_n40C_1v95 | 8 | 12 | 7 | 623 | 395.0 | 386.3 | simulated |
| pollen_sc__dffsr_1 | ff_n40C_1v95 | 15 | 16 | 9 | 817 | 537.1 | 518.5 | simulated |
| pollen_sc__dffsr_2 | ff_n40C_1v95 | 15 | 16 | 9 | 821 | 550.3 | 529.3 | simulated |
| pollen_sc__dly_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 8.0 | 7.9 | simulated |
| pollen_sc__dly_1_lvt | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 7.7 | 7.7 | simulated |
| pollen_sc__dor4_1 | ff_n40C_1v95 | 6 | 47 | 1 | 301 | 36.2 | 36.1 | simulated |
| pollen_sc__fill_1 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 4.7 | 4.7 | simulated |
| pollen_sc__inv_1_dvt | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 5.2 | 5.2 | simulated |
| pollen_sc__inv_1_lvt | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 4.7 | 4.7 | simulated |
| pollen_sc__inv_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 11.3 | 11.3 | simulated |
| pollen_sc__nand2_1 | ff_n40C_1v95 | 2 | 4 | 1 | 98 | 11.4 | 9.4 | simulated |
| pollen_sc__tiehilo_1 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 3.2 | 3.2 | simulated |
| pollen_sc__welltap | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 24.5 | 24.4 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 1 | 203 | 28.1 | 27.2 | simulated |
| pollen_sc__dand2_1_dvt | ss_100C_1v60 | 3 | 5 | 1 | 154 | 22.1 | 20.1 | simulated |
| pollen_sc__dand2_1_lvt | ss_100C_1v60 | 3 | 5 | 1 | 154 | 21.7 | 19.7 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 1 | 301 | 41.0 | 41.0 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 31.6 | 31.5 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 30.6 | 30.5 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 1 | 252 | 35.4 | 35.4 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 26.9 | 26.5 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 25.9 | 25.5 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 1 | 301 | 42.4 | 42.4 | simulated |
| pollen_sc__dao22_1_dvt | ss_100C_1v60 | 5 | 23 | 1 | 252 | 32.9 | 32.8 | simulated |
| pollen_sc__dao22_1_lvt | ss_100C_1v60 | 5 | 23 | 1 | 252 | 31.9 | 31.8 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 3.2 | 3.1 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 7 | 631 | 321.0 | 313.8 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 7 | 634 | 384.7 | 377.2 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 7 | 615 | 332.0 | 325.8 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 7 | 626 | 425.3 | 418.2 | simulated |
| pollen_sc__dffsr_1 | ss_100C_1v60 | 15 | 16 | 9 | 842 | 561.9 | 546.4 | simulated |
| pollen_sc__dffsr_2 | ss_100C_1v60 | 15 | 16 | 9 | 842 | 576.3 | 558.7 | simulated |
| pollen_sc__dly_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 9.5 | 9.4 | simulated |
| pollen_sc__dly_1_lvt | ss_100C_1v60 | 1 | 2 | 1 | 49 | 9.5 | 9.5 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 1 | 301 | 46.5 | 46.4 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 5.9 | 5.9 | simulated |
| pollen_sc__inv_1_dvt | ss_100C_1v60 | 1 | 2 | 1 | 49 | 5.8 | 5.8 | simulated |
| pollen_sc__inv_1_lvt | ss_100C_1v60 | 1 | 2 | 1 | 49 | 5.4 | 5.4 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 19.3 | 19.3 | simulated |
| pollen_sc__nand2_1 | ss_100C_1v60 | 2 | 4 | 1 | 98 | 13.5 | 11.6 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 3.2 | 3.1 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 18.9 | 17.4 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 1 | 203 | 23.5 | 22.1 | simulated |
| pollen_sc__dand2_1_dvt | tt_025C_1v80 | 3 | 5 | 1 | 154 | 16.1 | 14.9 | simulated |
| pollen_sc__dand2_1_lvt | tt_025C_1v80 | 3 | 5 | 1 | 154 | 17.0 | 15.6 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 1 | 301 | 34.4 | 34.4 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 24.0 | 23.9 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 23.4 | 23.3 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 1 | 252 | 27.7 | 27.6 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 24.5 | 23.1 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 24.1 | 22.8 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 1 | 301 | 34.8 | 34.8 | simulated |
| pollen_sc__dao22_1_dvt | tt_025C_1v80 | 5 | 23 | 1 | 252 | 25.2 | 25.2 | simulated |
| pollen_sc__dao22_1_lvt | tt_025C_1v80 | 5 | 23 | 1 | 252 | 25.2 | 25.1 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 5.9 | 4.6 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 7 | 626 | 311.5 | 303.2 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 7 | 625 | 359.4 | 350.4 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 7 | 610 | 321.2 | 314.0 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 7 | 603 | 396.6 | 387.8 | simulated |
| pollen_sc__dffsr_1 | tt_025C_1v80 | 15 | 16 | 9 | 822 | 564.9 | 548.7 | simulated |
| pollen_sc__dffsr_2 | tt_025C_1v80 | 15 | 16 | 9 | 822 | 573.9 | 555.0 | simulated |
| pollen_sc__dly_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 10.5 | 9.3 | simulated |
| pollen_sc__dly_1_lvt | tt_025C_1v80 | 1 | 2 | 1 | 49 | 10.2 | 9.1 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 1 | 301 | 37.8 | 37.8 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 5.4 | 5.3 | simulated |
| pollen_sc__inv_1_dvt | tt_025C_1v80 | 1 | 2 | 1 | 49 | 5.2 | 5.1 | simulated |
| pollen_sc__inv_1_lvt | tt_025C_1v80 | 1 | 2 | 1 | 49 | 5.2 | 5.2 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 11.9 | 11.8 | simulated |
| pollen_sc__nand2_1 | tt_025C_1v80 | 2 | 4 | 1 | 98 | 9.1 | 8.6 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 3.2 | 3.2 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 6 jobs, 3 corner(s), assuming full use of the jobs; CPU seconds are what a busy machine does not inflate)

| kind | cell-corners | ngspice s per cell-corner | ngspice CPU s per cell-corner | cells/hour |
|---|---|---|---|---|
| decap | 3 | 4 | 4 | 1811.2 |
| domino | 39 | 28 | 28 | 255.6 |
| logic | 24 | 10 | 10 | 727.0 |
| seq | 18 | 422 | 411 | 17.0 |
| tie | 3 | 3 | 3 | 2257.6 |

## Notes

- This run: 29 cells (87 cell-corners) simulated in 1523.5 s wall with 6 jobs: 68.5 cells/hour for 3 corner(s); 23020 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib
- wrote views/lib/pollen_sc__ff_n40C_1v95.lib
- recorded as characterize_library in reports/timings.json (25.4 min on 6 jobs; load average 5.5 at the end)

## Findings

None.
