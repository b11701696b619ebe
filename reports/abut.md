# pollen-audit abut

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 20 | 127 | 0 | 16.35 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `cells` = `all`, `tap_spacing_um` = `26.88`, `depth_um` = `1.0`, `drc` = `True`, `report_only` = `False`, `site` = `0.48 x 3.33 um (SITE pollen_site from pollen_sc.lef)`

## Tap reach (tap pollen_sc__welltap every 26.88 um; worst 10)

| cell | max diff-to-tap distance (um) |
|---|---|
| pollen_sc__buf_4 | 13.10 |
| pollen_sc__dand2_1 | 13.10 |
| pollen_sc__dand4_1 | 13.10 |
| pollen_sc__dand4_1_dvt | 13.10 |
| pollen_sc__dand4_1_lvt | 13.10 |
| pollen_sc__dao21_1 | 13.10 |
| pollen_sc__dao21_1_dvt | 13.10 |
| pollen_sc__dao21_1_lvt | 13.10 |
| pollen_sc__dao22_1 | 13.10 |
| pollen_sc__decap_4 | 13.10 |

## Pairs and seams

| item | value |
|---|---|
| cells in the pair check (row height) | 20 |
| ordered pairs | 400 |
| pair placements (5 side-by-side orientations + 2 alternate-row stackings per ordered pair) | 2800 |
| distinct right/left/top/bottom edge profiles | 117 |
| distinct seams (side by side) | 325 |
| distinct seams (alternate rows) | 401 |
| seam geometry + DRC time (s) | 16.2 |
| total run time (s) | 16.29 |

## Notes

- Site and row: 0.48 x 3.33 um from SITE pollen_site from pollen_sc.lef.
- Pairs: 20^2 ordered pairs x 7 placements = 2800 placements reduced to 726 distinct seams (edge profiles 1.0 um deep, hashed; seams equal under flip about X or swap of sides merged).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 726 seam windows and 128 half windows in 11.8 s; 7662 markers, 127 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| pollen_sc__dand2_1|pollen_sc__dand2_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam |
| pollen_sc__dand2_1|pollen_sc__dand2_1 | abut.drc.lvtn.2 | error |  |  | (1.200, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dand2_1|pollen_sc__dand4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dand4_1 | abut.drc.lvtn.2 | error |  |  | (1.347, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dand4_1_dvt | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dand4_1_dvt | abut.drc.lvtn.2 | error |  |  | (1.347, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dand4_1_lvt | abut.drc.lvtn.2 | error |  |  | (1.347, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao21_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao21_1_dvt | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao22_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dor4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand2_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dand4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam |
| pollen_sc__dand4_1|pollen_sc__dand4_1 | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dand4_1|pollen_sc__dand4_1_dvt | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dand4_1_dvt | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dand4_1_lvt | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao21_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao21_1_dvt | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao22_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dor4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (1.920, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.880, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dand4_1_dvt | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam |
| pollen_sc__dand4_1_dvt|pollen_sc__dand4_1_dvt | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dand4_1_dvt|pollen_sc__dand4_1_lvt | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao21_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao21_1_dvt | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao22_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dor4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (1.920, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_dvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.880, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dand4_1_lvt | abut.drc.lvtn.2 | error |  |  | (1.035, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dand4_1_lvt|pollen_sc__dand4_1_lvt | abut.drc.lvtn.2 | error |  |  | (4.080, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dand4_1_lvt|pollen_sc__dand4_1_lvt | abut.drc.lvtn.2 | error |  |  | (4.080, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dand4_1_lvt|pollen_sc__dand4_1_lvt | abut.drc.lvtn.2 | error |  |  | (1.680, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (4.080, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (1.035, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (4.080, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (2.012, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.880, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.867, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (1.920, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dand4_1_lvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (3.840, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dao21_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam |
| pollen_sc__dao21_1|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1|pollen_sc__dao21_1 | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1|pollen_sc__dao21_1_dvt | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dao22_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (2.307, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dor4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.067, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.880, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dao21_1_dvt | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam |
| pollen_sc__dao21_1_dvt|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1_dvt|pollen_sc__dao21_1_dvt | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1_dvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dao22_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (2.307, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dor4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.880, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.067, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_dvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (4.080, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (1.035, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (2.160, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1_lvt|pollen_sc__dao21_1_lvt | abut.drc.lvtn.2 | error |  |  | (4.080, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao21_1_lvt|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (2.307, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_lvt|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_lvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (3.840, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_lvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_lvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.880, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao21_1_lvt|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.067, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao22_1|pollen_sc__dao22_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam |
| pollen_sc__dao22_1|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (2.400, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao22_1|pollen_sc__dao22_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dao22_1|pollen_sc__dor4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao22_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (2.067, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao22_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dao22_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (3.120, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam (and 1 other pair placements with the same edge profiles) |
| pollen_sc__dor4_1|pollen_sc__dor4_1 | abut.drc.hvtp.2 | error |  |  | (0.960, 0.000) | alternate row (B above, sharing VPWR) R0|MX: kit DRC hvtp.2 : min. hvtp spacing : 0.38um at the seam |
| pollen_sc__dor4_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (3.360, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dor4_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (0.720, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
| pollen_sc__dor4_1|pollen_sc__dor4_1 | abut.drc.lvtn.2 | error |  |  | (1.920, 0.000) | alternate row (B below, sharing VGND) R0|MX: kit DRC lvtn.2 : min. lvtn spacing : 0.38um at the seam |
