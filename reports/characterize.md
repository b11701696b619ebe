# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 9 | 0 | 0 | 381.11 |

Inputs: `cells` = `['pollen_sc__dand2_1', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__dor4_1']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60']`, `jobs` = `3`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | this run |
|---|---|---|---|---|---|---|---|
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 4 | 196 | 73.2 | simulated |
| pollen_sc__dand4_1 | ss_100C_1v60 | 6 | 33 | 6 | 294 | 127.6 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 85.0 | simulated |
| pollen_sc__dand4_1_lvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 66.5 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 5 | 245 | 55.3 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 41.2 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 38.7 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 6 | 294 | 70.8 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 6 | 294 | 75.6 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 4 | 196 | 46.8 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 6 | 294 | 69.9 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 59.8 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 53.5 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 5 | 245 | 55.4 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 40.1 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 38.1 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 6 | 294 | 68.1 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 6 | 294 | 72.5 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 3 jobs, 2 corner(s), assuming full use of the jobs)

| kind | cell-corners | ngspice s per cell-corner | cells/hour |
|---|---|---|---|
| domino | 18 | 63 | 85.4 |

## Notes

- This run: 9 cells (18 cell-corners) simulated in 381.1 s wall with 3 jobs: 85.0 cells/hour for 2 corner(s); 4410 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib

## Findings

None.
