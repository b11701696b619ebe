# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 1382.91 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dffsr_1', 'pollen_sc__dffsr_2', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_4', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60']`, `jobs` = `8`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | this run |
|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 23.3 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 4 | 196 | 29.5 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 6 | 294 | 52.6 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 42.8 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 42.8 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 5 | 245 | 42.5 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 29.2 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 29.2 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 6 | 294 | 47.4 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 3.4 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 6 | 769 | 533.5 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 6 | 769 | 639.1 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 6 | 748 | 712.6 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 6 | 749 | 805.6 | simulated |
| pollen_sc__dffsr_1 | ss_100C_1v60 | 15 | 16 | 8 | 1045 | 1152.7 | simulated |
| pollen_sc__dffsr_2 | ss_100C_1v60 | 15 | 16 | 8 | 1048 | 1422.3 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 6 | 294 | 51.2 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 5.4 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 19.0 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 4.0 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 15.1 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 4 | 196 | 27.4 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 6 | 294 | 40.7 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 33.3 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 31.9 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 5 | 245 | 31.1 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 24.4 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 25.7 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 6 | 294 | 42.5 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 3.4 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 6 | 760 | 528.7 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 6 | 760 | 611.5 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 6 | 733 | 627.1 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 6 | 733 | 702.4 | simulated |
| pollen_sc__dffsr_1 | tt_025C_1v80 | 15 | 16 | 8 | 1014 | 1036.9 | simulated |
| pollen_sc__dffsr_2 | tt_025C_1v80 | 15 | 16 | 8 | 1017 | 1328.2 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 6 | 294 | 39.7 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 4.2 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 11.2 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 4.0 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 8 jobs, 2 corner(s), assuming full use of the jobs)

| kind | cell-corners | ngspice s per cell-corner | cells/hour |
|---|---|---|---|
| decap | 2 | 3 | 4252.8 |
| domino | 18 | 37 | 390.4 |
| logic | 6 | 13 | 1104.5 |
| seq | 12 | 842 | 17.1 |
| tie | 2 | 4 | 3598.0 |

## Notes

- This run: 20 cells (40 cell-corners) simulated in 1382.9 s wall with 8 jobs: 52.1 cells/hour for 2 corner(s); 14849 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib

## Findings

None.
