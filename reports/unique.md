# pollen-audit unique

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 42.95 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `kit_gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds, $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, `cells` = `all`, `kit_cells` = `all`, `width_tolerance_um` = `0.46`, `max_xor_fraction` = `0.01`, `xor_floor_um2` = `0.005`, `mirrors` = `R0, MX, MY, R180`, `layers` = `diff 65/20, poly 66/20, li1 67/20, met1 68/20`, `report_only` = `False`

## Closest kit cell per cell (smallest normalized XOR over mirrors and offsets)

| cell | width um | kit cells compared | closest kit cell | transform | XOR % of drawn | XOR area um^2 | per layer um^2 |
|---|---|---|---|---|---|---|---|
| pollen_sc__dffr_1 | 10.560 | 22 | sky130_fd_sc_hs__mux4_2 (sky130_fd_sc_hs) | MX, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 64.96 | 44.8248 | diff 14.087, poly 9.286, li1 14.843, met1 6.609 |
| pollen_sc__dffr_2 | 11.040 | 23 | sky130_fd_sc_hs__dfrtp_1 (sky130_fd_sc_hs) | MY, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 63.83 | 44.3327 | diff 11.184, poly 10.244, li1 15.588, met1 7.316 |
| pollen_sc__dffs_1 | 11.040 | 23 | sky130_fd_sc_hs__dfstp_1 (sky130_fd_sc_hs) | R180, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 64.30 | 44.0670 | diff 10.078, poly 12.223, li1 15.507, met1 6.259 |
| pollen_sc__dffs_2 | 11.520 | 12 | sky130_fd_sc_hs__clkinv_16 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 63.39 | 50.2118 | diff 13.196, poly 12.531, li1 16.783, met1 7.702 |
| pollen_sc__dffsr_1 | 12.960 | 14 | sky130_fd_sc_hs__edfxtp_1 (sky130_fd_sc_hs) | R0, kit boundary at (+0.025, +0.000) um (poly bbox centre) | 62.38 | 48.8813 | diff 11.511, poly 12.030, li1 17.587, met1 7.753 |
| pollen_sc__dffsr_2 | 13.440 | 10 | sky130_fd_sc_hs__sdfrtp_1 (sky130_fd_sc_hs) | MX, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 64.12 | 54.5006 | diff 12.054, poly 14.686, li1 18.735, met1 9.026 |
| pollen_sc__dor4_1 | 6.720 | 37 | sky130_fd_sc_hs__a222oi_2 (sky130_fd_sc_hs) | MY, kit boundary at (-0.165, +0.000) um (poly bbox centre) | 58.77 | 23.6070 | diff 5.925, poly 5.522, li1 10.109, met1 2.051 |
| pollen_sc__dao22_1 | 6.240 | 48 | sky130_fd_sc_hs__a21oi_4 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 58.81 | 21.9276 | diff 6.051, poly 6.363, li1 8.016, met1 1.497 |
| pollen_sc__dao21_1_lvt | 5.280 | 51 | sky130_fd_sc_hs__clkdlyinv5sd2_1 (sky130_fd_sc_hs) | MY, kit boundary at (+0.055, +0.000) um (diff bbox lower-left) | 53.92 | 15.1587 | diff 3.551, poly 3.196, li1 7.117, met1 1.294 |
| pollen_sc__dao21_1_dvt | 5.280 | 51 | sky130_fd_sc_hs__clkdlyinv5sd2_1 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 56.47 | 15.8227 | diff 3.785, poly 3.423, li1 7.416, met1 1.199 |
| pollen_sc__dao21_1 | 5.760 | 69 | sky130_fd_sc_hs__a221oi_2 (sky130_fd_sc_hs) | R0, kit boundary at (-0.215, +0.000) um (poly bbox centre) | 58.64 | 20.4261 | diff 5.562, poly 4.875, li1 8.156, met1 1.833 |
| pollen_sc__dand4_1_lvt | 5.280 | 51 | sky130_fd_sc_hs__clkdlyinv5sd2_1 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 53.53 | 14.7285 | diff 3.294, poly 3.464, li1 6.933, met1 1.037 |
| pollen_sc__dand4_1_dvt | 5.280 | 51 | sky130_fd_sc_hs__clkdlyinv5sd2_1 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 55.63 | 15.2009 | diff 3.646, poly 3.470, li1 7.038, met1 1.048 |
| pollen_sc__dand4_1 | 5.760 | 69 | sky130_fd_sc_hs__a221oi_2 (sky130_fd_sc_hs) | R0, kit boundary at (-0.215, +0.000) um (poly bbox centre) | 59.04 | 20.3125 | diff 5.701, poly 4.784, li1 8.129, met1 1.698 |
| pollen_sc__dand2_1 | 4.800 | 58 | sky130_fd_sc_hs__a2bb2o_2 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 55.96 | 14.9464 | diff 3.294, poly 3.767, li1 6.753, met1 1.132 |
| pollen_sc__buf_4 | 3.840 | 113 | sky130_fd_sc_hs__or4_2 (sky130_fd_sc_hs) | R0, kit boundary at (-0.052, +0.000) um (poly bbox centre) | 42.01 | 9.5428 | diff 1.787, poly 2.671, li1 4.908, met1 0.177 |
| pollen_sc__welltap | 1.440 | 34 | sky130_fd_sc_hs__inv_1 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 63.21 | 3.7995 | diff 1.469, poly 0.669, li1 1.632, met1 0.029 |
| pollen_sc__tiehilo_1 | 1.920 | 46 | sky130_fd_sc_hs__buf_1 (sky130_fd_sc_hs) | R0, kit boundary at (-0.140, +0.010) um (diff+poly centroid + grid step) | 41.18 | 4.0499 | diff 0.893, poly 0.784, li1 2.030, met1 0.343 |
| pollen_sc__inv_4 | 2.880 | 90 | sky130_fd_sc_hs__a22oi_1 (sky130_fd_sc_hs) | MY, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 35.68 | 5.5939 | diff 1.150, poly 1.176, li1 3.210, met1 0.058 |
| pollen_sc__inv_1 | 1.440 | 34 | sky130_fd_sc_hs__inv_1 (sky130_fd_sc_hs) | R0, kit boundary at (-0.180, +0.000) um (diff bbox centre) | 36.16 | 2.4055 | diff 0.414, poly 0.352, li1 1.265, met1 0.374 |
| pollen_sc__fill_2 | 0.960 | 21 | sky130_fd_sc_hs__fill_2 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 1.52 | 0.0192 | diff 0.000, poly 0.000, li1 0.000, met1 0.019 |
| pollen_sc__fill_1 | 0.480 | 14 | sky130_fd_sc_hs__fill_1 (sky130_fd_sc_hs) | R0, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 1.52 | 0.0096 | diff 0.000, poly 0.000, li1 0.000, met1 0.010 |
| pollen_sc__decap_4 | 1.920 | 46 | sky130_fd_sc_hs__decap_4 (sky130_fd_sc_hs) | MY, kit boundary at (+0.000, +0.000) um (boundary lower-left) | 43.69 | 4.7202 | diff 1.048, poly 1.270, li1 2.363, met1 0.038 |

## Notes

- Equal means XOR <= max(1 % of the union area, 0.005 um^2) on each of diff, poly, li1, met1 and in total, for the best of mirrors R0, MX, MY, R180 and offsets aligning the boundary, each layer's bounding box and the diff+poly centroid (+- one 5 nm grid step). An equal cell without diff and poly (rails only) is a warning (unique.equal_rails_only), not an error.
- Closest pair against sky130_fd_sc_hd, cells with devices: pollen_sc__inv_1 vs sky130_fd_sc_hd__inv_1, XOR 60.24 % of the drawn area (R0, kit boundary at (+0.060, +0.610) um (boundary upper-right)).
- Closest pair against sky130_fd_sc_hd, rails-only cells (no diff, no poly): pollen_sc__fill_2 vs sky130_fd_sc_hd__fill_2, XOR 67.61 % of the drawn area (R0, kit boundary at (+0.000, +0.000) um (boundary lower-left)).
- Closest pair against sky130_fd_sc_hs, cells with devices: pollen_sc__inv_4 vs sky130_fd_sc_hs__a22oi_1, XOR 35.68 % of the drawn area (MY, kit boundary at (+0.000, +0.000) um (boundary lower-left)).
- Closest pair against sky130_fd_sc_hs, rails-only cells (no diff, no poly): pollen_sc__fill_2 vs sky130_fd_sc_hs__fill_2, XOR 1.52 % of the drawn area (R0, kit boundary at (+0.000, +0.000) um (boundary lower-left)).
- 945 cell pairs searched in 42.9 s (after reading our GDS), 836 kit cells with a boundary; pairs whose area difference alone rules out both equal and closest are skipped.

## Findings

None.
