# pollen-audit abut

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 11.75 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `cells` = `all`, `tap_spacing_um` = `26.88 (--tap-spacing)`, `depth_um` = `1.0`, `drc` = `True`, `contract` = `True`, `report_only` = `False`, `site` = `0.48 x 3.33 um (SITE pollen_site from pollen_sc.lef)`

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
| proved clean by the abutment contract for every rule (abut.Contract) | 4576 |
| proved for all but some rules, those checked on the seam drawn with their layers | 3888 |
| of them checked for the rules on mcon | 3888 |
| checked in full (a cell draws beyond the edge where the neighbour has no such shape, or --no-contract) | 0 |
| classes of equal edge sections (one representative seam of each checked in full) | 514 |
| distinct right/left/top/bottom edge profiles | 282 |
| distinct seams checked (side by side) | 1 |
| distinct seams checked (alternate rows) | 725 |
| pair classification time (s) | 2.57 |
| seam geometry + DRC time (s) | 9.09 |
| total run time (s) | 11.72 |

## Notes

- Site and row: 0.48 x 3.33 um from SITE pollen_site from pollen_sc.lef.
- Pairs: 23^2 ordered pairs in up to 8 side-by-side orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY in an R0 row; MX|MX, MX|R180, R180|MX, R180|R180 in an MX row) and 8 stackings (R0 or MY under MX or R180, sharing VPWR; MX or R180 under R0 or MY, sharing VGND) = 8464 placements. Each is first tested rule by rule against the abutment contract (abut.Contract): 4576 are proved for every rule, 3888 for all but some rules, which are checked on the seam drawn with those rules' layers, and 0 are checked in full; with one representative of each of the 514 classes of equal edge sections checked in full too, that is 726 distinct seams (edge profiles of the mask layers, max(1.0 um, the layer's rule reach) deep, hashed; seams equal under flip about X or swap of sides merged).
- The contract is a proof that the seam adds no violation when each cell is clean alone (the cells' own DRC is the sign-off's business, not this check's): rule distances are the kit deck's (abut.SPACE_UM, SEPARATION_UM; a mask layer without a known rule interacts at any distance and sends its pairs to the full check).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 726 seam windows and 160 half windows in 7.7 s; 43333 markers, 0 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).
- 0 cells taller than one row (-) are checked for the per-cell rules only, not in pairs.

## Findings

None.
