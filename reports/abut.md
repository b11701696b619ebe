# pollen-audit abut

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 36.56 |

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
| pair placements required (side by side in every row orientation pair a placer can make, stacked in every orientation combination of alternate rows; SYMMETRY Y allows MY/R180) | 8464 |
| pair placements checked | 8464 |
| required pair placements not checked | 0 |
| of them side by side / stacked | 4232 / 4232 |
| distinct right/left/top/bottom edge profiles | 296 |
| distinct seams (side by side) | 465 |
| distinct seams (alternate rows) | 1980 |
| seam geometry + DRC time (s) | 36.36 |
| total run time (s) | 36.46 |

## Notes

- Site and row: 0.48 x 3.33 um from SITE pollen_site from pollen_sc.lef.
- Pairs: 23^2 ordered pairs in up to 8 side-by-side orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY in an R0 row; MX|MX, MX|R180, R180|MX, R180|R180 in an MX row) and 8 stackings (R0 or MY under MX or R180, sharing VPWR; MX or R180 under R0 or MY, sharing VGND) = 8464 placements reduced to 2445 distinct seams (edge profiles 1.0 um deep, hashed; seams equal under flip about X or swap of sides merged).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 2445 seam windows and 236 half windows in 21.8 s; 39156 markers, 0 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).

## Findings

None.
