# pollen-audit abut

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 14.08 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `cells` = `all`, `tap_spacing_um` = `26.88`, `depth_um` = `1.0`, `drc` = `True`, `report_only` = `False`, `site` = `0.48 x 3.33 um (SITE pollen_site from pollen_sc.lef)`

## Tap reach (tap pollen_sc__welltap every 26.88 um; worst 10)

| cell | max diff-to-tap distance (um) |
|---|---|
| pollen_sc__buf_4 | 13.23 |
| pollen_sc__dand2_1 | 13.23 |
| pollen_sc__dand4_1 | 13.23 |
| pollen_sc__dand4_1_dvt | 13.23 |
| pollen_sc__dand4_1_lvt | 13.23 |
| pollen_sc__dao21_1 | 13.23 |
| pollen_sc__dao21_1_dvt | 13.23 |
| pollen_sc__dao21_1_lvt | 13.23 |
| pollen_sc__dao22_1 | 13.23 |
| pollen_sc__decap_4 | 13.23 |

## Pairs and seams

| item | value |
|---|---|
| cells in the pair check (row height) | 23 |
| ordered pairs | 529 |
| pair placements (5 side-by-side orientations + 2 alternate-row stackings per ordered pair) | 3703 |
| distinct right/left/top/bottom edge profiles | 138 |
| distinct seams (side by side) | 465 |
| distinct seams (alternate rows) | 552 |
| seam geometry + DRC time (s) | 13.95 |
| total run time (s) | 14.03 |

## Notes

- Site and row: 0.48 x 3.33 um from SITE pollen_site from pollen_sc.lef.
- Pairs: 23^2 ordered pairs x 7 placements = 3703 placements reduced to 1017 distinct seams (edge profiles 1.0 um deep, hashed; seams equal under flip about X or swap of sides merged).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 1017 seam windows and 152 half windows in 9.1 s; 14294 markers, 0 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).

## Findings

None.
