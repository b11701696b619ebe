# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 30 | 0 | 0 | 243.74 |

Inputs: `resim` = `['views/lib/pollen_sc__tt_025C_1v80.lib', 'views/lib/pollen_sc__ss_100C_1v60.lib', 'views/lib/pollen_sc__ff_n40C_1v95.lib']`, `jobs` = `6`, `arcs_per_cell` = `2`

## Re-simulation against the Liberty tables (delay arcs: slew index 0, mid-1, last x load index 0, mid+1, last; constraints: the fastest-slew corner)

| file | cell | arcs | n arcs | values | off > 10 % / not compared | worst |diff| |
|---|---|---|---|---|---|---|
| pollen_sc__tt_025C_1v80.lib | pollen_sc__buf_4 | A->X | 1 | 36 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand2_1 | A->X, CLK->X | 2 | 54 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand2_1_dvt | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand2_1_lvt | A->X, CLK->X | 2 | 54 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand4_1 | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand4_1_dvt | A->X, CLK->X | 2 | 54 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand4_1_lvt | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao21_1 | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao21_1_dvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao21_1_lvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao22_1 | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao22_1_dvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao22_1_lvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dffr_1 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.03% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dffr_2 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dffs_1 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dffs_2 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.03% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dffsr_1 | CLK->Q rising_edge, CLK->Q_N rising_edge, D setup_rising (vs CLK) | 3 | 74 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dffsr_2 | CLK->Q rising_edge, CLK->Q_N rising_edge, D setup_rising (vs CLK) | 3 | 74 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dly_1 | A->X | 1 | 36 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dly_1_lvt | A->X | 1 | 36 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dor4_1 | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__inv_1 | A->Y | 1 | 36 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__inv_4 | A->Y | 1 | 36 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__nand2_1 | A->Y | 1 | 36 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__buf_4 | A->X | 1 | 36 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand2_1 | A->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand2_1_dvt | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand2_1_lvt | A->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand4_1 | A->X, CLK->X | 2 | 54 | 0 | 0.05% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand4_1_dvt | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand4_1_lvt | A->X, CLK->X | 2 | 54 | 0 | 0.05% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao21_1 | A1->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao21_1_dvt | A1->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao21_1_lvt | A1->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao22_1 | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao22_1_dvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao22_1_lvt | A1->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dffr_1 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dffr_2 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dffs_1 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dffs_2 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dffsr_1 | CLK->Q rising_edge, CLK->Q_N rising_edge, D setup_rising (vs CLK) | 3 | 74 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dffsr_2 | CLK->Q rising_edge, CLK->Q_N rising_edge, D setup_rising (vs CLK) | 3 | 74 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dly_1 | A->X | 1 | 36 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dly_1_lvt | A->X | 1 | 36 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dor4_1 | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__inv_1 | A->Y | 1 | 36 | 0 | 0.03% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__inv_4 | A->Y | 1 | 36 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__nand2_1 | A->Y | 1 | 36 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__buf_4 | A->X | 1 | 36 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dand2_1 | A->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dand2_1_dvt | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dand2_1_lvt | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dand4_1 | A->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dand4_1_dvt | A->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dand4_1_lvt | A->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dao21_1 | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dao21_1_dvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dao21_1_lvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dao22_1 | A1->X, CLK->X | 2 | 54 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dao22_1_dvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dao22_1_lvt | A1->X, CLK->X | 2 | 54 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dffr_1 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dffr_2 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dffs_1 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.02% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dffs_2 | CLK->Q rising_edge, D setup_rising (vs CLK) | 2 | 38 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dffsr_1 | CLK->Q rising_edge, CLK->Q_N rising_edge, D setup_rising (vs CLK) | 3 | 74 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dffsr_2 | CLK->Q rising_edge, CLK->Q_N rising_edge, D setup_rising (vs CLK) | 3 | 74 | 0 | 0.04% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dly_1 | A->X | 1 | 36 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dly_1_lvt | A->X | 1 | 36 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__dor4_1 | A->X, CLK->X | 2 | 54 | 0 | 0.05% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__inv_1 | A->Y | 1 | 36 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__inv_4 | A->Y | 1 | 36 | 0 | 0.03% |
| pollen_sc__ff_n40C_1v95.lib | pollen_sc__nand2_1 | A->Y | 1 | 36 | 0 | 0.04% |

## Notes

- pollen_sc__tt_025C_1v80.lib: 25 cells re-simulated in 76.8 s wall with 6 jobs
- pollen_sc__ss_100C_1v60.lib: 25 cells re-simulated in 93.4 s wall with 6 jobs
- pollen_sc__ff_n40C_1v95.lib: 25 cells re-simulated in 73.4 s wall with 6 jobs

## Findings

None.
