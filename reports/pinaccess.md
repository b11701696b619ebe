# pollen-audit pinaccess

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 0.44 |

Inputs: `lef` = `build/lef/pollen_sc.lef`, `tlef` = `build/lef/pollen_sc.tlef`, `tracks` = `build/lef/pollen_sc.tlef PITCH/OFFSET`, `cells` = `all`, `min_access` = `2`, `openroad` = `False`, `report_only` = `False`

## Access points per pin

| cell | signal pins | min | pins < 2 | access points per pin |
|---|---|---|---|---|
| pollen_sc__buf_4 | 2 | 2 | 0 | A:2, X:11 (5 off-track) |
| pollen_sc__dand2_1 | 5 | 2 | 0 | CLK:2, B:2, A:2, SLEEP:2, X:11 |
| pollen_sc__dand4_1 | 7 | 2 | 0 | CLK:2, D:2, C:2, B:2, A:2, SLEEP:2, X:13 |
| pollen_sc__dand4_1_dvt | 6 | 2 | 0 | CLK:2, D:2, C:2, B:2, A:2, X:12 |
| pollen_sc__dand4_1_lvt | 6 | 2 | 0 | CLK:2, D:2, C:2, B:2, A:2, X:11 |
| pollen_sc__dao21_1 | 6 | 2 | 0 | CLK:2, B1:2, A1:2, A2:2, SLEEP:2, X:14 |
| pollen_sc__dao21_1_dvt | 5 | 2 | 0 | CLK:2, B1:2, A1:2, A2:2, X:13 |
| pollen_sc__dao21_1_lvt | 5 | 2 | 0 | CLK:2, B1:2, A1:2, A2:2, X:12 |
| pollen_sc__dao22_1 | 7 | 2 | 0 | CLK:2, A2:2, A1:2, B1:2, B2:2, SLEEP:2, X:15 |
| pollen_sc__decap_4 | 0 | - | 0 | - |
| pollen_sc__dffr_1 | 4 | 2 | 0 | CLK:20 (5 off-track), RESET_B:14 (9 off-track), D:9 (2 off-track), Q:2 |
| pollen_sc__dffr_2 | 4 | 5 | 0 | CLK:22 (10 off-track), RESET_B:14 (4 off-track), D:5 (1 off-track), Q:10 |
| pollen_sc__dffs_1 | 4 | 2 | 0 | D:2, CLK:14 (4 off-track), SET_B:9 (1 off-track), Q:3 |
| pollen_sc__dffs_2 | 4 | 2 | 0 | D:2, CLK:14 (4 off-track), SET_B:9 (1 off-track), Q:7 |
| pollen_sc__dffsr_1 | 6 | 2 | 0 | D:2, CLK:17 (5 off-track), RESET_B:21 (8 off-track), SET_B:12 (6 off-track), Q:12 (4 off-track), Q_N:6 (1 off-track) |
| pollen_sc__dffsr_2 | 6 | 2 | 0 | D:2, CLK:19 (2 off-track), RESET_B:23 (9 off-track), SET_B:10 (3 off-track), Q:8 (2 off-track), Q_N:14 (5 off-track) |
| pollen_sc__dor4_1 | 7 | 2 | 0 | CLK:2, A:2, B:2, C:2, D:2, SLEEP:2, X:16 |
| pollen_sc__fill_1 | 0 | - | 0 | - |
| pollen_sc__fill_2 | 0 | - | 0 | - |
| pollen_sc__inv_1 | 2 | 2 | 0 | A:2, Y:7 (5 off-track) |
| pollen_sc__inv_4 | 2 | 2 | 0 | A:2, Y:9 (5 off-track) |
| pollen_sc__tiehilo_1 | 2 | 3 | 0 | HI:3 (1 off-track), LO:3 (1 off-track) |
| pollen_sc__welltap | 0 | - | 0 | - |

## Notes

- 90 signal pins in 23 cells: 0 with no access point, 0 with fewer than 2, 25 counting off-track points; tracks from build/lef/pollen_sc.tlef PITCH/OFFSET; vias: L1M1_PR, L1M1_PR_R, L1M1_PR_M, L1M1_PR_MR, L1M1_PR_C, M1M2_PR, M1M2_PR_R, M1M2_PR_M, M1M2_PR_MR, M1M2_PR_C.
- An access point is a place on a track of the via's upper layer (li1 pins: a met1 track, met1 pins: a met2 track) where one of the tech LEF's fixed vias is clean: its lower shape touches the pin (it may extend it) and keeps the lower layer's spacing (SPACING / SPACINGTABLE by width) to other pins and OBS, the pin with the pad keeps the minimum width, notch spacing and AREA, and the upper pad keeps the upper layer's spacing to other pins and OBS. On-track points sit on a crossing track; an access track without one counts one off-track point when a via fits at a half-track, pin-centre or pad-flush position along it (the positions OpenROAD tries). Not checked: cut spacing, minimum step, end-of-line rules, neighbouring cells, planar (via-less) access.

## Findings

None.
