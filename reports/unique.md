# pollen-audit unique

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 0.75 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `kit_gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `cells` = `all`, `kit_cells` = `all`, `width_tolerance_um` = `0.46`, `layers` = `diff 65/20, poly 66/20, li1 67/20, met1 68/20`, `report_only` = `False`

## Smallest XOR area per cell

| cell | width um | kit cells compared | closest kit cell | XOR area um^2 | per layer um^2 |
|---|---|---|---|---|---|
| pollen_sc__dffr_1 | 10.560 | 16 | sky130_fd_sc_hd__sdfxtp_2 | 54.1305 | diff 11.087, poly 10.521, li1 15.432, met1 17.091 |
| pollen_sc__dffr_2 | 11.040 | 14 | sky130_fd_sc_hd__dfrbp_1 | 56.5301 | diff 10.956, poly 10.045, li1 16.931, met1 18.598 |
| pollen_sc__dffs_1 | 11.040 | 14 | sky130_fd_sc_hd__dfrbp_1 | 56.2425 | diff 11.052, poly 11.077, li1 16.130, met1 17.984 |
| pollen_sc__dffs_2 | 11.520 | 8 | sky130_fd_sc_hd__edfxbp_1 | 60.8803 | diff 12.670, poly 10.492, li1 18.344, met1 19.375 |
| pollen_sc__dffsr_1 | 12.960 | 8 | sky130_fd_sc_hd__sdfstp_2 | 66.2460 | diff 13.459, poly 11.183, li1 20.682, met1 20.922 |
| pollen_sc__dffsr_2 | 13.440 | 6 | sky130_fd_sc_hd__sedfxtp_1 | 70.1899 | diff 13.858, poly 12.056, li1 21.015, met1 23.260 |
| pollen_sc__dor4_1 | 6.720 | 25 | sky130_fd_sc_hd__dlclkp_1 | 29.5047 | diff 6.482, poly 5.604, li1 9.758, met1 7.661 |
| pollen_sc__dao22_1 | 6.240 | 37 | sky130_fd_sc_hd__and4bb_4 | 26.7100 | diff 6.840, poly 5.437, li1 8.073, met1 6.360 |
| pollen_sc__dao21_1_lvt | 5.280 | 39 | sky130_fd_sc_hd__and4b_4 | 23.3875 | diff 6.323, poly 5.044, li1 6.716, met1 5.304 |
| pollen_sc__dao21_1_dvt | 5.280 | 39 | sky130_fd_sc_hd__and4b_4 | 23.1377 | diff 6.424, poly 4.716, li1 6.704, met1 5.294 |
| pollen_sc__dao21_1 | 5.760 | 48 | sky130_ef_sc_hd__fill_12 | 23.9236 | diff 6.622, poly 2.107, li1 9.229, met1 5.966 |
| pollen_sc__dand4_1_lvt | 5.280 | 39 | sky130_ef_sc_hd__fill_12 | 23.5412 | diff 6.792, poly 2.792, li1 8.540, met1 5.417 |
| pollen_sc__dand4_1_dvt | 5.280 | 39 | sky130_ef_sc_hd__fill_12 | 22.9746 | diff 6.883, poly 2.107, li1 8.578, met1 5.406 |
| pollen_sc__dand4_1 | 5.760 | 48 | sky130_ef_sc_hd__fill_12 | 23.6532 | diff 6.682, poly 2.330, li1 8.776, met1 5.865 |
| pollen_sc__dand2_1 | 4.800 | 32 | sky130_fd_sc_hd__and4bb_1 | 20.3524 | diff 4.373, poly 4.208, li1 6.693, met1 5.078 |
| pollen_sc__buf_4 | 3.840 | 78 | sky130_ef_sc_hd__fill_8 | 15.1846 | diff 4.305, poly 2.583, li1 4.610, met1 3.686 |
| pollen_sc__welltap | 1.440 | 28 | sky130_fd_sc_hd__fill_4 | 2.6734 | diff 0.000, poly 0.000, li1 0.907, met1 1.766 |
| pollen_sc__tiehilo_1 | 1.920 | 37 | sky130_ef_sc_hd__fill_4 | 6.7998 | diff 1.948, poly 0.996, li1 2.012, met1 1.843 |
| pollen_sc__inv_4 | 2.880 | 72 | sky130_fd_sc_hd__lpflow_bleeder_1 | 11.3424 | diff 2.894, poly 2.295, li1 3.389, met1 2.765 |
| pollen_sc__inv_1 | 1.440 | 28 | sky130_fd_sc_hd__inv_1 | 4.3558 | diff 0.982, poly 0.431, li1 1.560, met1 1.382 |
| pollen_sc__fill_2 | 0.960 | 16 | sky130_fd_sc_hd__fill_2 | 1.2480 | diff 0.000, poly 0.000, li1 0.326, met1 0.922 |
| pollen_sc__fill_1 | 0.480 | 9 | sky130_fd_sc_hd__fill_1 | 0.6240 | diff 0.000, poly 0.000, li1 0.163, met1 0.461 |
| pollen_sc__decap_4 | 1.920 | 37 | sky130_fd_sc_hd__fill_4 | 6.9283 | diff 1.912, poly 1.560, li1 1.613, met1 1.843 |

## Notes

- 717 cell pairs compared in 0.7 s (after reading the GDS); 446 kit cells with a boundary.
- Origins are the lower-left corners of the PR boundaries (235/4, else 81/4); no mirroring or shifting is tried, so a copy moved or mirrored inside its boundary is not found equal.

## Findings

None.
