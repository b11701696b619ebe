# pollen-audit characterize

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 14 | 0 | 0 | 100.13 |

Inputs: `resim` = `['views/lib/pollen_sc__tt_025C_1v80.lib', 'views/lib/pollen_sc__ss_100C_1v60.lib']`

## Re-simulation against the Liberty tables

| file | cell | arc | values | off > 10 % | worst |diff| |
|---|---|---|---|---|---|
| pollen_sc__tt_025C_1v80.lib | pollen_sc__buf_4 | A->X | 196 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand2_1 | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand4_1 | CLK->X | 196 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand4_1_dvt | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dand4_1_lvt | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao21_1 | CLK->X | 196 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao21_1_dvt | CLK->X | 196 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao21_1_lvt | CLK->X | 196 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dao22_1 | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__dor4_1 | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__inv_1 | A->Y | 196 | 0 | 0.05% |
| pollen_sc__tt_025C_1v80.lib | pollen_sc__inv_4 | A->Y | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__buf_4 | A->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand2_1 | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand4_1 | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand4_1_dvt | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dand4_1_lvt | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao21_1 | CLK->X | 196 | 0 | 0.05% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao21_1_dvt | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao21_1_lvt | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dao22_1 | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__dor4_1 | CLK->X | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__inv_1 | A->Y | 196 | 0 | 0.04% |
| pollen_sc__ss_100C_1v60.lib | pollen_sc__inv_4 | A->Y | 196 | 0 | 0.05% |

## Findings

None.
