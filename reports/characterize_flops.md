> Run of 05:23-06:18 (support, domino, dffr_1/_2, dffs_1/_2 at both corners). Its flop results are NOT in views/lib: dffr_1, dffr_2 and dffs_2 were re-laid-out (06:01, 05:42) and every flop re-extracted while it ran, so their caches no longer match the netlists; kept for the flop run times (cells/hour). The two domino errors below were fixed (longer window) and re-run in reports/characterize.md.

# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 21 | 2 | 0 | 3334.0 |

Inputs: `cells` = `['pollen_sc__buf_4', 'pollen_sc__dand2_1', 'pollen_sc__dand4_1', 'pollen_sc__dand4_1_dvt', 'pollen_sc__dand4_1_lvt', 'pollen_sc__dao21_1', 'pollen_sc__dao21_1_dvt', 'pollen_sc__dao21_1_lvt', 'pollen_sc__dao22_1', 'pollen_sc__decap_4', 'pollen_sc__dffr_1', 'pollen_sc__dffr_2', 'pollen_sc__dffs_1', 'pollen_sc__dffs_2', 'pollen_sc__dor4_1', 'pollen_sc__fill_1', 'pollen_sc__fill_2', 'pollen_sc__inv_1', 'pollen_sc__inv_4', 'pollen_sc__tiehilo_1', 'pollen_sc__welltap']`, `corners` = `['tt_025C_1v80', 'ss_100C_1v60']`, `jobs` = `3`, `lib_dir` = `views/lib`

## Cells

| cell | corner | arcs | leakage states | ngspice runs | transients | ngspice seconds | this run |
|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 34.6 | simulated |
| pollen_sc__dand2_1 | ss_100C_1v60 | 4 | 9 | 4 | 196 | 43.9 | simulated |
| pollen_sc__dand4_1_dvt | ss_100C_1v60 | 5 | 17 | 5 | 245 | 45.7 | simulated |
| pollen_sc__dao21_1 | ss_100C_1v60 | 5 | 21 | 5 | 245 | 52.3 | simulated |
| pollen_sc__dao21_1_dvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 37.9 | simulated |
| pollen_sc__dao21_1_lvt | ss_100C_1v60 | 4 | 13 | 4 | 196 | 36.7 | simulated |
| pollen_sc__dao22_1 | ss_100C_1v60 | 6 | 39 | 6 | 294 | 57.2 | simulated |
| pollen_sc__decap_4 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 4.1 | simulated |
| pollen_sc__dffr_1 | ss_100C_1v60 | 8 | 12 | 6 | 769 | 772.7 | simulated |
| pollen_sc__dffr_2 | ss_100C_1v60 | 8 | 12 | 6 | 769 | 938.4 | simulated |
| pollen_sc__dffs_1 | ss_100C_1v60 | 8 | 12 | 6 | 748 | 806.6 | simulated |
| pollen_sc__dffs_2 | ss_100C_1v60 | 8 | 12 | 6 | 748 | 1166.6 | simulated |
| pollen_sc__dor4_1 | ss_100C_1v60 | 6 | 47 | 6 | 294 | 67.2 | simulated |
| pollen_sc__fill_1 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__fill_2 | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__inv_1 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 5.4 | simulated |
| pollen_sc__inv_4 | ss_100C_1v60 | 1 | 2 | 1 | 49 | 16.0 | simulated |
| pollen_sc__tiehilo_1 | ss_100C_1v60 | 0 | 1 | 1 | 0 | 3.6 | simulated |
| pollen_sc__welltap | ss_100C_1v60 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__buf_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 25.3 | simulated |
| pollen_sc__dand2_1 | tt_025C_1v80 | 4 | 9 | 4 | 196 | 31.4 | simulated |
| pollen_sc__dand4_1 | tt_025C_1v80 | 6 | 33 | 6 | 294 | 50.4 | simulated |
| pollen_sc__dand4_1_dvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 36.4 | simulated |
| pollen_sc__dand4_1_lvt | tt_025C_1v80 | 5 | 17 | 5 | 245 | 33.8 | simulated |
| pollen_sc__dao21_1 | tt_025C_1v80 | 5 | 21 | 5 | 245 | 39.0 | simulated |
| pollen_sc__dao21_1_dvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 28.4 | simulated |
| pollen_sc__dao21_1_lvt | tt_025C_1v80 | 4 | 13 | 4 | 196 | 30.0 | simulated |
| pollen_sc__dao22_1 | tt_025C_1v80 | 6 | 39 | 6 | 294 | 46.4 | simulated |
| pollen_sc__decap_4 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 4.3 | simulated |
| pollen_sc__dffr_1 | tt_025C_1v80 | 8 | 12 | 6 | 760 | 1224.5 | simulated |
| pollen_sc__dffr_2 | tt_025C_1v80 | 8 | 12 | 6 | 760 | 1597.9 | simulated |
| pollen_sc__dffs_1 | tt_025C_1v80 | 8 | 12 | 6 | 733 | 1274.4 | simulated |
| pollen_sc__dffs_2 | tt_025C_1v80 | 8 | 12 | 6 | 733 | 1310.3 | simulated |
| pollen_sc__dor4_1 | tt_025C_1v80 | 6 | 47 | 6 | 294 | 50.7 | simulated |
| pollen_sc__fill_1 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__fill_2 | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |
| pollen_sc__inv_1 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 6.2 | simulated |
| pollen_sc__inv_4 | tt_025C_1v80 | 1 | 2 | 1 | 49 | 15.9 | simulated |
| pollen_sc__tiehilo_1 | tt_025C_1v80 | 0 | 1 | 1 | 0 | 4.3 | simulated |
| pollen_sc__welltap | tt_025C_1v80 | 0 | 1 | 0 | 0 | 0.0 | simulated |

## ngspice time per kind (from the per-unit times; cells/hour on 3 jobs, 2 corner(s), assuming full use of the jobs)

| kind | cell-corners | ngspice s per cell-corner | cells/hour |
|---|---|---|---|
| decap | 2 | 4 | 1284.5 |
| domino | 16 | 43 | 125.7 |
| logic | 6 | 17 | 313.3 |
| seq | 8 | 1136 | 4.8 |
| tie | 2 | 4 | 1371.7 |

## Notes

- This run: 18 cells (34 cell-corners) simulated in 3333.9 s wall with 3 jobs: 18.4 cells/hour for 2 corner(s); 10185 transients.
- wrote views/lib/pollen_sc__tt_025C_1v80.lib
- wrote views/lib/pollen_sc__ss_100C_1v60.lib

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| pollen_sc__dand4_1 | characterize | error |  |  |  | ss_100C_1v60: D->X: no rise at slew 0.01 ns, load 0.0005 pF (build/char/ss_100C_1v60/dand4_1/u4) |
| pollen_sc__dand4_1_lvt | characterize | error |  |  |  | ss_100C_1v60: CLK->X: no ad at slew 0.01 ns, load 0.0005 pF (log build/char/ss_100C_1v60/dand4_1_lvt/u0/ngspice.log)  |
