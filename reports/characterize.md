# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 1423.69 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dffsr_1', 'pollen_sc__dffsr_2', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_4', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60']`, `jobs` = `8`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | this run |
|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 41.4 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 4 | 196 | 61.2 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 6 | 294 | 102.1 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 79.0 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 76.4 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 5 | 245 | 78.8 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 60.3 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 63.4 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 6 | 294 | 102.6 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 9.5 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 6 | 769 | 690.4 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 6 | 769 | 833.9 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 6 | 748 | 873.8 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 6 | 749 | 1037.1 | simulated |
| pollen_sc__dffsr_1 | ss_100C_1v60 | 15 | 16 | 8 | 1045 | 1728.1 | cache |
| pollen_sc__dffsr_2 | ss_100C_1v60 | 15 | 16 | 8 | 1048 | 2033.0 | cache |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 6 | 294 | 119.8 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 13.6 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 31.3 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 9.1 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 23.1 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 4 | 196 | 52.9 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 6 | 294 | 93.9 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 78.9 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 70.9 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 5 | 245 | 72.5 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 59.6 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 55.6 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 6 | 294 | 91.4 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 8.8 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 6 | 760 | 689.8 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 6 | 760 | 790.9 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 6 | 733 | 826.1 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 6 | 733 | 916.5 | simulated |
| pollen_sc__dffsr_1 | tt_025C_1v80 | 15 | 16 | 8 | 1014 | 1336.9 | simulated |
| pollen_sc__dffsr_2 | tt_025C_1v80 | 15 | 16 | 8 | 1017 | 1682.0 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 6 | 294 | 92.4 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 10.5 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 22.7 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 8.8 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 8 jobs, 2 corner(s), assuming full use of the jobs)

| kind | cell-corners | ngspice s per cell-corner | cells/hour |
|---|---|---|---|
| decap | 2 | 9 | 1575.6 |
| domino | 18 | 78 | 183.6 |
| logic | 6 | 24 | 606.2 |
| seq | 12 | 1120 | 12.9 |
| tie | 2 | 9 | 1611.1 |

## Notes

- This run: 20 cells (38 cell-corners) simulated in 1423.6 s wall with 8 jobs: 48.0 cells/hour for 2 corner(s); 12756 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib

## Findings

None.
