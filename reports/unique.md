# pollen-audit unique

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 20 | 0 | 0 | 0.86 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `kit_gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `cells` = `all`, `kit_cells` = `all`, `width_tolerance_um` = `0.46`, `layers` = `diff 65/20, poly 66/20, li1 67/20, met1 68/20`, `report_only` = `False`

## Smallest XOR area per cell

| cell | width um | kit cells compared | closest kit cell | XOR area um^2 | per layer um^2 |
|---|---|---|---|---|---|
| pollen_sc__dand4_1 | 5.760 | 48 | sky130_ef_sc_hd__fill_12 | 23.6466 | diff 6.693, poly 2.330, li1 8.816, met1 5.808 |
| pollen_sc__dao21_1 | 5.760 | 48 | sky130_ef_sc_hd__fill_12 | 23.9071 | diff 6.617, poly 2.107, li1 9.275, met1 5.909 |
| pollen_sc__dao22_1 | 6.240 | 37 | sky130_fd_sc_hd__and4bb_4 | 26.5989 | diff 6.801, poly 5.437, li1 8.058, met1 6.302 |
| pollen_sc__dffr_1 | 10.560 | 16 | sky130_fd_sc_hd__sdfxtp_2 | 54.1553 | diff 11.087, poly 10.521, li1 15.457, met1 17.091 |
| pollen_sc__dffr_2 | 11.040 | 14 | sky130_fd_sc_hd__dfrbp_1 | 56.5292 | diff 10.956, poly 10.045, li1 16.930, met1 18.598 |
| pollen_sc__dffs_1 | 11.040 | 14 | sky130_fd_sc_hd__dfrbp_1 | 56.2425 | diff 11.052, poly 11.077, li1 16.130, met1 17.984 |
| pollen_sc__dor4_1 | 6.720 | 25 | sky130_fd_sc_hd__dlclkp_1 | 29.2973 | diff 6.522, poly 5.604, li1 9.773, met1 7.398 |
| pollen_sc__inv_4 | 2.880 | 72 | sky130_fd_sc_hd__lpflow_bleeder_1 | 11.3424 | diff 2.894, poly 2.295, li1 3.389, met1 2.765 |
| pollen_sc__dao21_1_lvt | 5.280 | 39 | sky130_fd_sc_hd__and4b_4 | 23.6149 | diff 6.566, poly 5.029, li1 6.715, met1 5.304 |
| pollen_sc__dao21_1_dvt | 5.280 | 39 | sky130_fd_sc_hd__and4b_4 | 23.1242 | diff 6.419, poly 4.716, li1 6.696, met1 5.294 |
| pollen_sc__dand4_1_lvt | 5.280 | 39 | sky130_ef_sc_hd__fill_12 | 23.8098 | diff 7.042, poly 2.760, li1 8.591, met1 5.417 |
| pollen_sc__dand4_1_dvt | 5.280 | 39 | sky130_ef_sc_hd__fill_12 | 23.0253 | diff 6.895, poly 2.107, li1 8.617, met1 5.406 |
| pollen_sc__dand2_1 | 4.800 | 32 | sky130_fd_sc_hd__and4bb_1 | 20.4242 | diff 4.515, poly 4.208, li1 6.681, met1 5.021 |
| pollen_sc__buf_4 | 3.840 | 78 | sky130_ef_sc_hd__fill_8 | 15.1846 | diff 4.305, poly 2.583, li1 4.610, met1 3.686 |
| pollen_sc__welltap | 0.960 | 16 | sky130_fd_sc_hd__fill_2 | 1.5472 | diff 0.000, poly 0.000, li1 0.626, met1 0.922 |
| pollen_sc__tiehilo_1 | 1.920 | 37 | sky130_ef_sc_hd__fill_4 | 6.7998 | diff 1.948, poly 0.996, li1 2.012, met1 1.843 |
| pollen_sc__inv_1 | 1.440 | 28 | sky130_fd_sc_hd__inv_1 | 4.3558 | diff 0.982, poly 0.431, li1 1.560, met1 1.382 |
| pollen_sc__fill_2 | 0.960 | 16 | sky130_fd_sc_hd__fill_2 | 1.2480 | diff 0.000, poly 0.000, li1 0.326, met1 0.922 |
| pollen_sc__fill_1 | 0.480 | 9 | sky130_fd_sc_hd__fill_1 | 0.6240 | diff 0.000, poly 0.000, li1 0.163, met1 0.461 |
| pollen_sc__decap_4 | 1.920 | 37 | sky130_fd_sc_hd__fill_4 | 6.9283 | diff 1.912, poly 1.560, li1 1.613, met1 1.843 |

## Notes

- 683 cell pairs compared in 0.8 s (after reading the GDS); 446 kit cells with a boundary.
- Origins are the lower-left corners of the PR boundaries (235/4, else 81/4); no mirroring or shifting is tried, so a copy moved or mirrored inside its boundary is not found equal.

## Findings

None.
