# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 30 | 0 | 0 | 1852.15 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand2_1_dvt', 'pollen_sc__dand2_1_lvt', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__dao22_1_dvt', 'pollen_sc__dao22_1_lvt', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dffsr_1', 'pollen_sc__dffsr_2', 'pollen_sc__dly_1', 'pollen_sc__dly_1_lvt', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_4', 'pollen_sc__nand2_1', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95']`, `jobs` = `5`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | ngspice CPU s | this run |
|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 10.1 | 10.1 | simulated |
| pollen_sc__dand2_1 | ff_n40C_1v95 | 4 | 9 | 1 | 203 | 12.3 | 11.8 | simulated |
| pollen_sc__dand2_1_dvt | ff_n40C_1v95 | 3 | 5 | 1 | 154 | 8.4 | 8.3 | simulated |
| pollen_sc__dand2_1_lvt | ff_n40C_1v95 | 3 | 5 | 1 | 154 | 8.3 | 8.2 | simulated |
| pollen_sc__dand4_1 | ff_n40C_1v95 | 6 | 33 | 1 | 301 | 32.9 | 25.3 | simulated |
| pollen_sc__dand4_1_dvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 18.3 | 17.2 | simulated |
| pollen_sc__dand4_1_lvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 16.3 | 15.8 | simulated |
| pollen_sc__dao21_1 | ff_n40C_1v95 | 5 | 21 | 1 | 252 | 18.5 | 18.0 | simulated |
| pollen_sc__dao21_1_dvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 12.8 | 12.4 | simulated |
| pollen_sc__dao21_1_lvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 12.5 | 12.0 | simulated |
| pollen_sc__dao22_1 | ff_n40C_1v95 | 6 | 39 | 1 | 301 | 37.2 | 28.4 | simulated |
| pollen_sc__dao22_1_dvt | ff_n40C_1v95 | 5 | 23 | 1 | 252 | 18.2 | 17.7 | simulated |
| pollen_sc__dao22_1_lvt | ff_n40C_1v95 | 5 | 23 | 1 | 252 | 16.6 | 16.1 | simulated |
| pollen_sc__decap_4 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 2.6 | 2.6 | simulated |
| pollen_sc__dffr_1 | ff_n40C_1v95 | 8 | 12 | 7 | 634 | 259.6 | 246.2 | simulated |
| pollen_sc__dffr_2 | ff_n40C_1v95 | 8 | 12 | 7 | 635 | 314.1 | 287.1 | simulated |
| pollen_sc__dffs_1 | ff_n40C_1v95 | 8 | 12 | 7 | 598 | 303.8 | 271.3 | simulated |
| pollen_sc__dffs_2 | ff_n40C_1v95 | 8 | 12 | 7 | 615 | 374.8 | 332.0 | simulated |
| pollen_sc__dffsr_1 | ff_n40C_1v95 | 15 | 16 | 9 | 842 | 544.0 | 479.2 | simulated |
| pollen_sc__dffsr_2 | ff_n40C_1v95 | 15 | 16 | 9 | 843 | 755.4 | 628.0 | simulated |
| pollen_sc__dly_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 5.9 | 5.9 | simulated |
| pollen_sc__dly_1_lvt | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 5.5 | 5.5 | simulated |
| pollen_sc__dor4_1 | ff_n40C_1v95 | 6 | 47 | 1 | 301 | 38.8 | 33.1 | simulated |
| pollen_sc__fill_1 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 4.1 | 4.0 | simulated |
| pollen_sc__inv_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 8.3 | 8.3 | simulated |
| pollen_sc__nand2_1 | ff_n40C_1v95 | 2 | 4 | 1 | 98 | 4.9 | 4.8 | simulated |
| pollen_sc__tiehilo_1 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 2.7 | 2.7 | simulated |
| pollen_sc__welltap | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 16.6 | 16.5 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 1 | 203 | 16.3 | 15.9 | simulated |
| pollen_sc__dand2_1_dvt | ss_100C_1v60 | 3 | 5 | 1 | 154 | 11.1 | 10.8 | simulated |
| pollen_sc__dand2_1_lvt | ss_100C_1v60 | 3 | 5 | 1 | 154 | 10.5 | 10.3 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 1 | 301 | 34.9 | 27.8 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 41.6 | 28.6 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 39.3 | 26.0 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 1 | 252 | 35.7 | 27.3 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 16.6 | 16.2 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 16.5 | 16.0 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 1 | 301 | 39.0 | 30.9 | simulated |
| pollen_sc__dao22_1_dvt | ss_100C_1v60 | 5 | 23 | 1 | 252 | 34.0 | 25.9 | simulated |
| pollen_sc__dao22_1_lvt | ss_100C_1v60 | 5 | 23 | 1 | 252 | 26.9 | 23.4 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 2.5 | 2.5 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 7 | 631 | 365.1 | 301.0 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 7 | 634 | 354.2 | 330.5 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 7 | 638 | 322.4 | 304.3 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 7 | 648 | 387.6 | 373.8 | simulated |
| pollen_sc__dffsr_1 | ss_100C_1v60 | 15 | 16 | 9 | 880 | 548.2 | 526.6 | simulated |
| pollen_sc__dffsr_2 | ss_100C_1v60 | 15 | 16 | 9 | 879 | 645.1 | 603.0 | simulated |
| pollen_sc__dly_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 6.8 | 6.8 | simulated |
| pollen_sc__dly_1_lvt | ss_100C_1v60 | 1 | 2 | 1 | 49 | 7.1 | 7.0 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 1 | 301 | 45.1 | 36.6 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 4.2 | 4.1 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 12.8 | 12.8 | simulated |
| pollen_sc__nand2_1 | ss_100C_1v60 | 2 | 4 | 1 | 98 | 6.2 | 6.2 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 3.1 | 3.1 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 9.4 | 9.4 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 1 | 203 | 13.1 | 12.8 | simulated |
| pollen_sc__dand2_1_dvt | tt_025C_1v80 | 3 | 5 | 1 | 154 | 9.2 | 9.0 | simulated |
| pollen_sc__dand2_1_lvt | tt_025C_1v80 | 3 | 5 | 1 | 154 | 8.7 | 8.4 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 1 | 301 | 21.0 | 19.9 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 23.2 | 21.4 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 21.1 | 19.4 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 1 | 252 | 30.6 | 24.4 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 13.2 | 12.7 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 13.6 | 13.2 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 1 | 301 | 22.2 | 21.0 | simulated |
| pollen_sc__dao22_1_dvt | tt_025C_1v80 | 5 | 23 | 1 | 252 | 30.2 | 22.9 | simulated |
| pollen_sc__dao22_1_lvt | tt_025C_1v80 | 5 | 23 | 1 | 252 | 33.5 | 22.1 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 2.6 | 2.6 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 7 | 626 | 287.1 | 267.2 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 7 | 625 | 349.4 | 322.3 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 7 | 616 | 357.2 | 310.5 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 7 | 637 | 477.4 | 384.5 | simulated |
| pollen_sc__dffsr_1 | tt_025C_1v80 | 15 | 16 | 9 | 857 | 642.7 | 511.5 | simulated |
| pollen_sc__dffsr_2 | tt_025C_1v80 | 15 | 16 | 9 | 855 | 758.7 | 639.5 | simulated |
| pollen_sc__dly_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 4.9 | 4.9 | simulated |
| pollen_sc__dly_1_lvt | tt_025C_1v80 | 1 | 2 | 1 | 49 | 4.8 | 4.7 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 1 | 301 | 24.5 | 23.0 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 3.5 | 3.5 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 7.6 | 7.6 | simulated |
| pollen_sc__nand2_1 | tt_025C_1v80 | 2 | 4 | 1 | 98 | 4.9 | 4.8 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 2.4 | 2.4 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 5 jobs, 3 corner(s), assuming full use of the jobs; CPU seconds are what a busy machine does not inflate)

| kind | cell-corners | ngspice s per cell-corner | ngspice CPU s per cell-corner | cells/hour |
|---|---|---|---|---|
| decap | 3 | 3 | 3 | 2354.9 |
| domino | 39 | 23 | 19 | 265.1 |
| logic | 18 | 7 | 7 | 847.3 |
| seq | 18 | 447 | 395 | 13.4 |
| tie | 3 | 3 | 3 | 2179.8 |

## Notes

- This run: 27 cells (81 cell-corners) simulated in 1852.1 s wall with 5 jobs: 52.5 cells/hour for 3 corner(s); 22962 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib
- wrote views/lib/pollen_sc__ff_n40C_1v95.lib
- recorded as characterize_library in reports/timings.json (30.9 min on 5 jobs; load average 7.7 at the end)

## Findings

None.
