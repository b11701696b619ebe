# pollen-audit abut

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 8 | 0 | 0 | 5.11 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `cells` = `all`, `tap_spacing_um` = `26.88`, `depth_um` = `1.0`, `drc` = `True`, `report_only` = `False`, `site` = `0.48 x 3.33 um (SITE pollen_site from pollen_sc.lef)`

## Tap reach (tap pollen_sc__welltap every 26.88 um; worst 10)

| cell | max diff-to-tap distance (um) |
|---|---|
| pollen_sc__buf_4 | 13.10 |
| pollen_sc__decap_4 | 13.10 |
| pollen_sc__inv_1 | 13.10 |
| pollen_sc__inv_4 | 13.10 |
| pollen_sc__tiehilo_1 | 13.10 |

## Pairs and seams

| item | value |
|---|---|
| cells in the pair check (row height) | 8 |
| ordered pairs | 64 |
| pair placements (5 side-by-side orientations + 2 alternate-row stackings per ordered pair) | 448 |
| distinct right/left/top/bottom edge profiles | 57 |
| distinct seams (side by side) | 91 |
| distinct seams (alternate rows) | 65 |
| seam geometry + DRC time (s) | 5.09 |
| total run time (s) | 5.1 |

## Notes

- Site and row: 0.48 x 3.33 um from SITE pollen_site from pollen_sc.lef.
- Pairs: 8^2 ordered pairs x 7 placements = 448 placements reduced to 156 distinct seams (edge profiles 1.0 um deep, hashed; seams equal under flip about X or swap of sides merged).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 156 seam windows and 56 half windows in 4.6 s; 811 markers, 0 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).

## Findings

None.
