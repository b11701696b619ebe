# pollen-audit pinaccess

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 0.12 |

Inputs: `lef` = `build/lef/pollen_sc.lef`, `tlef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, `tracks` = `pollen_audit/flow/template.py TRACKS`, `cells` = `all`, `min_access` = `2`, `openroad` = `False`, `report_only` = `False`

## Access points per pin

| cell | signal pins | min | pins < 2 | access points per pin |
|---|---|---|---|---|
| pollen_sc__buf_4 | 2 | 2 | 0 | A:2, X:4 |
| pollen_sc__dand2_1 | 5 | 2 | 0 | CLK:2, B:2, A:2, SLEEP:2, X:7 |
| pollen_sc__dand4_1 | 7 | 2 | 0 | CLK:2, D:2, C:2, B:2, A:2, SLEEP:2, X:7 |
| pollen_sc__dand4_1_dvt | 6 | 2 | 0 | CLK:2, D:2, C:2, B:2, A:2, X:7 |
| pollen_sc__dand4_1_lvt | 6 | 2 | 0 | CLK:2, D:2, C:2, B:2, A:2, X:7 |
| pollen_sc__dao21_1 | 6 | 2 | 0 | CLK:2, B1:2, A1:2, A2:2, SLEEP:2, X:7 |
| pollen_sc__dao21_1_dvt | 5 | 2 | 0 | CLK:2, B1:2, A1:2, A2:2, X:7 |
| pollen_sc__dao21_1_lvt | 5 | 2 | 0 | CLK:2, B1:2, A1:2, A2:2, X:7 |
| pollen_sc__dao22_1 | 7 | 2 | 0 | CLK:2, A2:2, A1:2, B1:2, B2:2, SLEEP:2, X:7 |
| pollen_sc__decap_4 | 0 | - | 0 | - |
| pollen_sc__dffr_1 | 4 | 2 | 0 | CLK:2, RESET_B:2, D:2, Q:2 |
| pollen_sc__dffr_2 | 4 | 2 | 0 | CLK:2, RESET_B:2, D:2, Q:5 |
| pollen_sc__dffs_1 | 4 | 2 | 0 | D:2, CLK:4, SET_B:3, Q:3 |
| pollen_sc__dffs_2 | 4 | 2 | 0 | D:2, CLK:4, SET_B:3, Q:3 |
| pollen_sc__dffsr_1 | 6 | 2 | 0 | D:2, CLK:5, RESET_B:3, SET_B:2, Q:5, Q_N:5 |
| pollen_sc__dffsr_2 | 6 | 2 | 0 | D:2, CLK:5, RESET_B:2, SET_B:2, Q:4, Q_N:5 |
| pollen_sc__dor4_1 | 7 | 2 | 0 | CLK:2, A:2, B:2, C:2, D:2, SLEEP:2, X:7 |
| pollen_sc__fill_1 | 0 | - | 0 | - |
| pollen_sc__fill_2 | 0 | - | 0 | - |
| pollen_sc__inv_1 | 2 | 2 | 0 | A:2, Y:2 |
| pollen_sc__inv_4 | 2 | 2 | 0 | A:2, Y:4 |
| pollen_sc__tiehilo_1 | 2 | 2 | 0 | HI:2, LO:2 |
| pollen_sc__welltap | 0 | - | 0 | - |

## Notes

- 90 signal pins in 23 cells, 0 with fewer than 2 access points; tracks from pollen_audit/flow/template.py TRACKS; vias: L1M1_PR, L1M1_PR_R, L1M1_PR_M, L1M1_PR_MR, L1M1_PR_C, M1M2_PR, M1M2_PR_R, M1M2_PR_M, M1M2_PR_MR, M1M2_PR_C.
- An access point is an intersection of the horizontal and vertical tracks of the via's metal pair (li1/met1 pins: met1 x met2) inside the pin, where a fixed via's lower shape lies inside the pin and its upper pad keeps the upper layer's spacing to other pins and OBS. Not checked: neighbouring cells, cut-to-cut spacing, minimum area of the pad, off-track or via-in-pin points a router may also use.

## Findings

None.
