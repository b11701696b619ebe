# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 2 | 0 | 1716.08 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dffsr_1', 'pollen_sc__dffsr_2', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_4', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60']`, `jobs` = `8`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | this run |
|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 40.5 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 4 | 196 | 61.9 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 6 | 294 | 98.3 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 75.3 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 74.1 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 5 | 245 | 73.4 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 58.9 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 60.8 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 6 | 294 | 96.2 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 7.5 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 6 | 769 | 660.0 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 6 | 769 | 783.5 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 6 | 748 | 770.9 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 6 | 749 | 911.7 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 6 | 294 | 97.5 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 10.4 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 26.8 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 7.8 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 20.8 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 4 | 196 | 49.1 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 6 | 294 | 79.2 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 63.7 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 66.5 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 5 | 245 | 67.5 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 53.3 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 55.7 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 6 | 294 | 86.6 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 8.6 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 6 | 760 | 653.2 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 6 | 760 | 796.3 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 6 | 733 | 813.1 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 6 | 733 | 888.3 | simulated |
| pollen_sc__dffsr_1 | tt_025C_1v80 | 15 | 16 | 8 | 1014 | 1268.8 | simulated |
| pollen_sc__dffsr_2 | tt_025C_1v80 | 15 | 16 | 8 | 1017 | 1604.0 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 6 | 294 | 86.9 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 9.6 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 20.7 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 8.5 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 8 jobs, 2 corner(s), assuming full use of the jobs)

| kind | cell-corners | ngspice s per cell-corner | cells/hour |
|---|---|---|---|
| decap | 2 | 8 | 1789.5 |
| domino | 18 | 72 | 198.7 |
| logic | 6 | 21 | 671.1 |
| seq | 10 | 915 | 15.7 |
| tie | 2 | 8 | 1760.3 |

## Notes

- This run: 20 cells (38 cell-corners) simulated in 1716.0 s wall with 8 jobs: 39.9 cells/hour for 2 corner(s); 12756 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| pollen_sc__dffsr_1 | characterize | error |  |  |  | ss_100C_1v60: SET_B->Q: no edge at slew 0.01, load 0.0005 (/work/main/build/char/ss_100C_1v60/dffsr_1/u2) |
| pollen_sc__dffsr_2 | characterize | error |  |  |  | ss_100C_1v60: SET_B->Q: no edge at slew 0.01, load 0.0005 (/work/main/build/char/ss_100C_1v60/dffsr_2/u2) |
