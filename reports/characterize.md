# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 30 | 0 | 0 | 2506.89 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand2_1_dvt', 'pollen_sc__dand2_1_lvt', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__dao22_1_dvt', 'pollen_sc__dao22_1_lvt', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dffsr_1', 'pollen_sc__dffsr_2', 'pollen_sc__dly_1', 'pollen_sc__dly_1_lvt', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_4', 'pollen_sc__nand2_1', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95']`, `jobs` = `6`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | ngspice CPU s | this run |
|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 28.4 | 20.3 | simulated |
| pollen_sc__dand2_1 | ff_n40C_1v95 | 4 | 9 | 1 | 203 | 34.3 | 22.2 | simulated |
| pollen_sc__dand2_1_dvt | ff_n40C_1v95 | 3 | 5 | 1 | 154 | 23.7 | 15.2 | simulated |
| pollen_sc__dand2_1_lvt | ff_n40C_1v95 | 3 | 5 | 1 | 154 | 24.6 | 15.8 | simulated |
| pollen_sc__dand4_1 | ff_n40C_1v95 | 6 | 33 | 1 | 301 | 54.6 | 35.8 | simulated |
| pollen_sc__dand4_1_dvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 50.2 | 33.1 | simulated |
| pollen_sc__dand4_1_lvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 44.4 | 29.4 | simulated |
| pollen_sc__dao21_1 | ff_n40C_1v95 | 5 | 21 | 1 | 252 | 49.9 | 32.7 | simulated |
| pollen_sc__dao21_1_dvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 34.6 | 22.6 | simulated |
| pollen_sc__dao21_1_lvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 30.6 | 20.5 | simulated |
| pollen_sc__dao22_1 | ff_n40C_1v95 | 6 | 39 | 1 | 301 | 55.3 | 37.4 | simulated |
| pollen_sc__dao22_1_dvt | ff_n40C_1v95 | 5 | 23 | 1 | 252 | 46.2 | 29.4 | simulated |
| pollen_sc__dao22_1_lvt | ff_n40C_1v95 | 5 | 23 | 1 | 252 | 24.4 | 23.8 | cache |
| pollen_sc__decap_4 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 8.4 | 4.7 | simulated |
| pollen_sc__dffr_1 | ff_n40C_1v95 | 8 | 12 | 7 | 634 | 358.9 | 296.0 | simulated |
| pollen_sc__dffr_2 | ff_n40C_1v95 | 8 | 12 | 7 | 635 | 445.7 | 361.0 | simulated |
| pollen_sc__dffs_1 | ff_n40C_1v95 | 8 | 12 | 7 | 598 | 432.5 | 342.3 | simulated |
| pollen_sc__dffs_2 | ff_n40C_1v95 | 8 | 12 | 7 | 615 | 532.2 | 401.9 | simulated |
| pollen_sc__dffsr_1 | ff_n40C_1v95 | 15 | 16 | 9 | 842 | 744.0 | 550.5 | simulated |
| pollen_sc__dffsr_2 | ff_n40C_1v95 | 15 | 16 | 9 | 843 | 980.7 | 721.3 | simulated |
| pollen_sc__dly_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 17.1 | 10.2 | simulated |
| pollen_sc__dly_1_lvt | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 16.3 | 9.7 | simulated |
| pollen_sc__dor4_1 | ff_n40C_1v95 | 6 | 47 | 1 | 301 | 62.6 | 41.8 | simulated |
| pollen_sc__fill_1 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 5.4 | 5.3 | cache |
| pollen_sc__inv_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 20.3 | 15.2 | simulated |
| pollen_sc__nand2_1 | ff_n40C_1v95 | 2 | 4 | 1 | 98 | 14.8 | 8.7 | simulated |
| pollen_sc__tiehilo_1 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 4.6 | 4.3 | simulated |
| pollen_sc__welltap | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 46.0 | 32.6 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 1 | 203 | 39.8 | 27.7 | simulated |
| pollen_sc__dand2_1_dvt | ss_100C_1v60 | 3 | 5 | 1 | 154 | 28.8 | 19.2 | simulated |
| pollen_sc__dand2_1_lvt | ss_100C_1v60 | 3 | 5 | 1 | 154 | 25.7 | 18.2 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 1 | 301 | 61.3 | 42.4 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 56.6 | 36.6 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 56.6 | 37.5 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 1 | 252 | 67.3 | 44.8 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 40.8 | 27.4 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 43.2 | 28.0 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 1 | 301 | 73.3 | 46.1 | simulated |
| pollen_sc__dao22_1_dvt | ss_100C_1v60 | 5 | 23 | 1 | 252 | 60.3 | 40.6 | simulated |
| pollen_sc__dao22_1_lvt | ss_100C_1v60 | 5 | 23 | 1 | 252 | 61.5 | 39.3 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 7.4 | 4.4 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 7 | 631 | 605.5 | 386.4 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 7 | 634 | 629.2 | 449.0 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 7 | 638 | 539.1 | 399.6 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 7 | 648 | 580.3 | 438.1 | simulated |
| pollen_sc__dffsr_1 | ss_100C_1v60 | 15 | 16 | 9 | 880 | 763.3 | 570.5 | simulated |
| pollen_sc__dffsr_2 | ss_100C_1v60 | 15 | 16 | 9 | 879 | 963.8 | 735.0 | simulated |
| pollen_sc__dly_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 17.4 | 12.3 | simulated |
| pollen_sc__dly_1_lvt | ss_100C_1v60 | 1 | 2 | 1 | 49 | 21.3 | 12.4 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 1 | 301 | 79.2 | 49.9 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 13.8 | 7.4 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 32.8 | 23.9 | simulated |
| pollen_sc__nand2_1 | ss_100C_1v60 | 2 | 4 | 1 | 98 | 19.9 | 11.5 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 6.4 | 4.4 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 25.5 | 19.0 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 1 | 203 | 37.3 | 21.8 | simulated |
| pollen_sc__dand2_1_dvt | tt_025C_1v80 | 3 | 5 | 1 | 154 | 22.3 | 14.3 | simulated |
| pollen_sc__dand2_1_lvt | tt_025C_1v80 | 3 | 5 | 1 | 154 | 25.5 | 15.6 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 1 | 301 | 51.4 | 34.3 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 46.4 | 28.6 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 42.5 | 28.2 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 1 | 252 | 49.2 | 30.8 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 32.9 | 22.1 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 32.3 | 21.1 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 1 | 301 | 51.0 | 35.0 | simulated |
| pollen_sc__dao22_1_dvt | tt_025C_1v80 | 5 | 23 | 1 | 252 | 42.9 | 29.1 | simulated |
| pollen_sc__dao22_1_lvt | tt_025C_1v80 | 5 | 23 | 1 | 252 | 43.1 | 27.7 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 5.4 | 3.6 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 7 | 626 | 659.7 | 335.3 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 7 | 625 | 766.9 | 387.4 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 7 | 616 | 767.9 | 372.1 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 7 | 637 | 735.5 | 436.0 | simulated |
| pollen_sc__dffsr_1 | tt_025C_1v80 | 15 | 16 | 9 | 857 | 974.0 | 596.6 | simulated |
| pollen_sc__dffsr_2 | tt_025C_1v80 | 15 | 16 | 9 | 855 | 1246.0 | 792.7 | simulated |
| pollen_sc__dly_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 12.6 | 8.8 | simulated |
| pollen_sc__dly_1_lvt | tt_025C_1v80 | 1 | 2 | 1 | 49 | 14.3 | 8.9 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 1 | 301 | 58.5 | 39.0 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 8.5 | 5.9 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 22.2 | 15.1 | simulated |
| pollen_sc__nand2_1 | tt_025C_1v80 | 2 | 4 | 1 | 98 | 13.3 | 8.6 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 7.2 | 4.4 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 6 jobs, 3 corner(s), assuming full use of the jobs; CPU seconds are what a busy machine does not inflate)

| kind | cell-corners | ngspice s per cell-corner | ngspice CPU s per cell-corner | cells/hour |
|---|---|---|---|---|
| decap | 3 | 7 | 4 | 1017.1 |
| domino | 39 | 45 | 30 | 159.1 |
| logic | 18 | 19 | 13 | 370.4 |
| seq | 18 | 707 | 476 | 10.2 |
| tie | 3 | 6 | 4 | 1189.8 |

## Notes

- This run: 27 cells (79 cell-corners) simulated in 2506.8 s wall with 6 jobs: 37.8 cells/hour for 3 corner(s); 22661 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib
- wrote views/lib/pollen_sc__ff_n40C_1v95.lib

## Findings

None.
