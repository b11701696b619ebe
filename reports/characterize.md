# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 30 | 0 | 0 | 2062.11 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand2_1_dvt', 'pollen_sc__dand2_1_lvt', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__dao22_1_dvt', 'pollen_sc__dao22_1_lvt', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dffsr_1', 'pollen_sc__dffsr_2', 'pollen_sc__dly_1', 'pollen_sc__dly_1_lvt', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_4', 'pollen_sc__nand2_1', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60', 'ff_n40C_1v95']`, `jobs` = `8`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | ngspice CPU s | this run |
|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 18.1 | 17.9 | simulated |
| pollen_sc__dand2_1 | ff_n40C_1v95 | 4 | 9 | 1 | 203 | 23.6 | 22.8 | simulated |
| pollen_sc__dand2_1_dvt | ff_n40C_1v95 | 3 | 5 | 1 | 154 | 15.0 | 14.3 | simulated |
| pollen_sc__dand2_1_lvt | ff_n40C_1v95 | 3 | 5 | 1 | 154 | 14.5 | 13.8 | simulated |
| pollen_sc__dand4_1 | ff_n40C_1v95 | 6 | 33 | 1 | 301 | 54.2 | 52.4 | simulated |
| pollen_sc__dand4_1_dvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 35.0 | 33.8 | simulated |
| pollen_sc__dand4_1_lvt | ff_n40C_1v95 | 5 | 17 | 1 | 252 | 33.2 | 31.8 | simulated |
| pollen_sc__dao21_1 | ff_n40C_1v95 | 5 | 21 | 1 | 252 | 35.5 | 34.3 | simulated |
| pollen_sc__dao21_1_dvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 23.9 | 23.2 | simulated |
| pollen_sc__dao21_1_lvt | ff_n40C_1v95 | 4 | 13 | 1 | 203 | 22.9 | 22.1 | simulated |
| pollen_sc__dao22_1 | ff_n40C_1v95 | 6 | 39 | 1 | 301 | 57.3 | 55.4 | simulated |
| pollen_sc__dao22_1_dvt | ff_n40C_1v95 | 5 | 23 | 1 | 252 | 32.1 | 31.0 | simulated |
| pollen_sc__dao22_1_lvt | ff_n40C_1v95 | 5 | 23 | 1 | 252 | 30.1 | 28.9 | simulated |
| pollen_sc__decap_4 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 5.7 | 5.7 | simulated |
| pollen_sc__dffr_1 | ff_n40C_1v95 | 8 | 12 | 7 | 661 | 552.0 | 478.2 | simulated |
| pollen_sc__dffr_2 | ff_n40C_1v95 | 8 | 12 | 7 | 670 | 624.0 | 551.7 | simulated |
| pollen_sc__dffs_1 | ff_n40C_1v95 | 8 | 12 | 7 | 641 | 551.4 | 494.9 | simulated |
| pollen_sc__dffs_2 | ff_n40C_1v95 | 8 | 12 | 7 | 657 | 601.0 | 548.7 | simulated |
| pollen_sc__dffsr_1 | ff_n40C_1v95 | 15 | 16 | 9 | 887 | 928.2 | 822.4 | simulated |
| pollen_sc__dffsr_2 | ff_n40C_1v95 | 15 | 16 | 9 | 881 | 1178.5 | 1024.8 | simulated |
| pollen_sc__dly_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 10.4 | 10.3 | simulated |
| pollen_sc__dly_1_lvt | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 10.3 | 10.1 | simulated |
| pollen_sc__dor4_1 | ff_n40C_1v95 | 6 | 47 | 1 | 301 | 65.0 | 61.4 | simulated |
| pollen_sc__fill_1 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 7.4 | 7.3 | simulated |
| pollen_sc__inv_4 | ff_n40C_1v95 | 1 | 2 | 1 | 49 | 14.1 | 14.0 | simulated |
| pollen_sc__nand2_1 | ff_n40C_1v95 | 2 | 4 | 1 | 98 | 8.6 | 8.3 | simulated |
| pollen_sc__tiehilo_1 | ff_n40C_1v95 | 0 | 1 | 1 | 0 | 5.5 | 5.5 | simulated |
| pollen_sc__welltap | ff_n40C_1v95 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 28.3 | 28.1 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 1 | 203 | 25.4 | 24.8 | simulated |
| pollen_sc__dand2_1_dvt | ss_100C_1v60 | 3 | 5 | 1 | 154 | 18.8 | 18.4 | simulated |
| pollen_sc__dand2_1_lvt | ss_100C_1v60 | 3 | 5 | 1 | 154 | 19.3 | 18.5 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 1 | 301 | 65.5 | 63.7 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 48.5 | 45.5 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 1 | 252 | 45.9 | 42.8 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 1 | 252 | 53.7 | 50.7 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 27.5 | 26.7 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 1 | 203 | 27.6 | 26.7 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 1 | 301 | 68.4 | 66.6 | simulated |
| pollen_sc__dao22_1_dvt | ss_100C_1v60 | 5 | 23 | 1 | 252 | 49.3 | 46.4 | simulated |
| pollen_sc__dao22_1_lvt | ss_100C_1v60 | 5 | 23 | 1 | 252 | 43.7 | 42.0 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 5.9 | 5.9 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 7 | 667 | 563.3 | 498.5 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 7 | 670 | 688.9 | 603.7 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 7 | 675 | 670.0 | 573.4 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 7 | 673 | 772.7 | 665.0 | simulated |
| pollen_sc__dffsr_1 | ss_100C_1v60 | 15 | 16 | 9 | 915 | 1104.1 | 939.3 | simulated |
| pollen_sc__dffsr_2 | ss_100C_1v60 | 15 | 16 | 9 | 923 | 1357.4 | 1170.6 | simulated |
| pollen_sc__dly_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 12.9 | 12.7 | simulated |
| pollen_sc__dly_1_lvt | ss_100C_1v60 | 1 | 2 | 1 | 49 | 12.9 | 12.7 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 1 | 301 | 76.0 | 73.7 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 8.5 | 8.3 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 21.9 | 21.8 | simulated |
| pollen_sc__nand2_1 | ss_100C_1v60 | 2 | 4 | 1 | 98 | 10.9 | 10.4 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 5.8 | 5.7 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 17.7 | 17.2 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 1 | 203 | 20.4 | 19.8 | simulated |
| pollen_sc__dand2_1_dvt | tt_025C_1v80 | 3 | 5 | 1 | 154 | 17.0 | 16.4 | simulated |
| pollen_sc__dand2_1_lvt | tt_025C_1v80 | 3 | 5 | 1 | 154 | 16.3 | 15.8 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 1 | 301 | 53.7 | 51.5 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 36.8 | 35.4 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 1 | 252 | 35.2 | 33.6 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 1 | 252 | 43.6 | 40.9 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 20.8 | 20.2 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 1 | 203 | 20.1 | 19.3 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 1 | 301 | 57.9 | 55.7 | simulated |
| pollen_sc__dao22_1_dvt | tt_025C_1v80 | 5 | 23 | 1 | 252 | 41.3 | 38.5 | simulated |
| pollen_sc__dao22_1_lvt | tt_025C_1v80 | 5 | 23 | 1 | 252 | 38.8 | 36.0 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 6.7 | 6.5 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 7 | 659 | 597.5 | 470.4 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 7 | 662 | 665.2 | 528.4 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 7 | 649 | 629.3 | 493.4 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 7 | 665 | 721.6 | 580.8 | simulated |
| pollen_sc__dffsr_1 | tt_025C_1v80 | 15 | 16 | 9 | 904 | 961.7 | 842.9 | simulated |
| pollen_sc__dffsr_2 | tt_025C_1v80 | 15 | 16 | 9 | 902 | 1255.0 | 1076.2 | simulated |
| pollen_sc__dly_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 11.2 | 10.8 | simulated |
| pollen_sc__dly_1_lvt | tt_025C_1v80 | 1 | 2 | 1 | 49 | 11.0 | 10.5 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 1 | 301 | 62.9 | 60.9 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 7.8 | 7.6 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 15.7 | 15.5 | simulated |
| pollen_sc__nand2_1 | tt_025C_1v80 | 2 | 4 | 1 | 98 | 8.0 | 7.7 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 6.0 | 6.0 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 8 jobs, 3 corner(s), assuming full use of the jobs; CPU seconds are what a busy machine does not inflate)

| kind | cell-corners | ngspice s per cell-corner | ngspice CPU s per cell-corner | cells/hour |
|---|---|---|---|---|
| decap | 3 | 6 | 6 | 1571.8 |
| domino | 39 | 38 | 36 | 253.6 |
| logic | 18 | 13 | 13 | 733.5 |
| seq | 18 | 801 | 687 | 12.0 |
| tie | 3 | 6 | 6 | 1664.0 |

## Notes

- This run: 27 cells (81 cell-corners) simulated in 2062.0 s wall with 8 jobs: 47.1 cells/hour for 3 corner(s); 23630 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib
- wrote views/lib/pollen_sc__ff_n40C_1v95.lib
- recorded as characterize_library in reports/timings.json (34.4 min on 8 jobs; load average 7.4 at the end)

## Findings

None.
