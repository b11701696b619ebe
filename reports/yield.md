# pollen-audit yield

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 1448 | 0.4 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `spice` = `None`, `cells` = `all`, `rules` = `rules/relaxed.toml`, `report_only` = `False`

## Cuts per cell

| cell | cuts | connections | single-cut connections | single with room for a second | of which licon on poly |
|---|---|---|---|---|---|
| pollen_sc__buf_4 | 53 | 18 | 2 | 0 | 0 |
| pollen_sc__dand2_1 | 46 | 22 | 15 | 0 | 0 |
| pollen_sc__dand4_1 | 52 | 24 | 17 | 0 | 0 |
| pollen_sc__dand4_1_dvt | 47 | 21 | 14 | 0 | 0 |
| pollen_sc__dand4_1_lvt | 47 | 21 | 14 | 0 | 0 |
| pollen_sc__dao21_1 | 53 | 25 | 18 | 0 | 0 |
| pollen_sc__dao21_1_dvt | 48 | 22 | 15 | 0 | 0 |
| pollen_sc__dao21_1_lvt | 48 | 22 | 15 | 0 | 0 |
| pollen_sc__dao22_1 | 56 | 26 | 19 | 0 | 0 |
| pollen_sc__decap_4 | 18 | 8 | 2 | 0 | 0 |
| pollen_sc__dffr_1 | 110 | 68 | 66 | 0 | 0 |
| pollen_sc__dffr_2 | 117 | 73 | 71 | 0 | 0 |
| pollen_sc__dffs_1 | 121 | 77 | 75 | 0 | 0 |
| pollen_sc__dffs_2 | 133 | 87 | 85 | 0 | 0 |
| pollen_sc__dffsr_1 | 141 | 89 | 87 | 0 | 0 |
| pollen_sc__dffsr_2 | 155 | 101 | 99 | 0 | 0 |
| pollen_sc__dor4_1 | 61 | 29 | 22 | 0 | 0 |
| pollen_sc__fill_1 | 2 | 2 | 2 | 0 | 0 |
| pollen_sc__fill_2 | 4 | 2 | 0 | 0 | 0 |
| pollen_sc__inv_1 | 17 | 7 | 1 | 0 | 0 |
| pollen_sc__inv_4 | 38 | 13 | 1 | 0 | 0 |
| pollen_sc__tiehilo_1 | 25 | 10 | 2 | 0 | 0 |
| pollen_sc__welltap | 9 | 4 | 1 | 0 | 0 |

## Cuts per layer pair (all cells)

| cut | lower | cuts | connections | single | single with room (kit) | single with room (relaxed) |
|---|---|---|---|---|---|---|
| licon1 | poly | 159 | 159 | 159 | 0 | 0 |
| licon1 | sd | 431 | 322 | 239 | 0 | 0 |
| licon1 | tap | 3 | 2 | 1 | 0 | 0 |
| mcon | li1 | 808 | 288 | 244 | 0 | 0 |

## Relaxed-rule deck (warnings, not sign-off): places below kit + margin per rule

| rule | kit + margin (um) | places | cells | of which below the kit value (errors) | least distance (um) |
|---|---|---|---|---|---|
| licon.5a | 0.06 | 261 | 15 | 0 | 0.040 |
| licon.8 | 0.07 | 310 | 20 | 0 | 0.050 |
| licon.11a | 0.08 | 16 | 2 | 0 | 0.055 |
| licon.14 | 0.21 | 40 | 9 | 0 | 0.190 |
| m1.4 | 0.06 | 500 | 15 | 0 | 0.030 |
| via.4a | 0.085 | 0 | 0 | 0 | - |
| li.3 | 0.2 | 193 | 19 | 0 | 0.170 |
| m1.2 | 0.17 | 33 | 9 | 0 | 0.140 |
| poly.2 | 0.24 | 93 | 17 | 0 | 0.210 |
| difftap.3 | 0.3 | 2 | 1 | 0 | 0.270 |

## Relaxed-rule deck: places below kit + margin per cell (cells with any; every place is in the JSON)

| cell | licon.5a | licon.8 | licon.11a | licon.14 | m1.4 | via.4a | li.3 | m1.2 | poly.2 | difftap.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | 0 | 4 | 0 | 0 | 0 | 0 | 7 | 0 | 0 | 2 |
| pollen_sc__dand2_1 | 8 | 12 | 0 | 3 | 9 | 0 | 4 | 0 | 3 | 0 |
| pollen_sc__dand4_1 | 8 | 16 | 0 | 5 | 9 | 0 | 4 | 0 | 5 | 0 |
| pollen_sc__dand4_1_dvt | 8 | 14 | 0 | 5 | 8 | 0 | 3 | 0 | 4 | 0 |
| pollen_sc__dand4_1_lvt | 9 | 12 | 8 | 5 | 8 | 0 | 3 | 0 | 4 | 0 |
| pollen_sc__dao21_1 | 8 | 14 | 0 | 4 | 9 | 0 | 9 | 1 | 3 | 0 |
| pollen_sc__dao21_1_dvt | 8 | 12 | 0 | 4 | 8 | 0 | 8 | 0 | 2 | 0 |
| pollen_sc__dao21_1_lvt | 9 | 10 | 8 | 4 | 8 | 0 | 8 | 0 | 2 | 0 |
| pollen_sc__dao22_1 | 8 | 16 | 0 | 5 | 9 | 0 | 10 | 1 | 4 | 0 |
| pollen_sc__decap_4 | 0 | 3 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| pollen_sc__dffr_1 | 26 | 24 | 0 | 0 | 56 | 0 | 16 | 4 | 8 | 0 |
| pollen_sc__dffr_2 | 28 | 26 | 0 | 0 | 61 | 0 | 16 | 4 | 9 | 0 |
| pollen_sc__dffs_1 | 30 | 26 | 0 | 0 | 64 | 0 | 18 | 5 | 8 | 0 |
| pollen_sc__dffs_2 | 32 | 28 | 0 | 0 | 78 | 0 | 18 | 8 | 9 | 0 |
| pollen_sc__dffsr_1 | 34 | 34 | 0 | 0 | 72 | 0 | 22 | 2 | 12 | 0 |
| pollen_sc__dffsr_2 | 36 | 38 | 0 | 0 | 90 | 0 | 22 | 7 | 15 | 0 |
| pollen_sc__dor4_1 | 9 | 16 | 0 | 5 | 11 | 0 | 12 | 1 | 3 | 0 |
| pollen_sc__inv_1 | 0 | 1 | 0 | 0 | 0 | 0 | 5 | 0 | 0 | 0 |
| pollen_sc__inv_4 | 0 | 1 | 0 | 0 | 0 | 0 | 7 | 0 | 0 | 0 |
| pollen_sc__tiehilo_1 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |

## Relaxed-rule deck

| rule | kind | kit (um) | margin (um) | reason |
|---|---|---|---|---|
| licon.5a | enclosure | 0.04 | 0.02 | diff enclosure of licon: mask misalignment of licon to diff raises contact resistance at the diff edge |
| licon.8 | enclosure | 0.05 | 0.02 | poly enclosure of licon: a licon landing on the poly edge is a known open/high-R failure mode |
| licon.11a | separation | 0.05 | 0.03 | diff licon to gate inside areaid:sc (licon.11a; 0.055 outside): more margin against gate-to-contact shorts |
| licon.14 | separation | 0.19 | 0.02 | poly licon to diff: keeps the poly contact clear of the active edge under misalignment |
| m1.4 | enclosure | 0.03 | 0.03 | met1 enclosure of mcon: the minimum is a one-sided value; doubling it tolerates met1 line-end pull-back |
| via.4a | enclosure | 0.055 | 0.03 | met1 enclosure of via: via misalignment and line-end shortening |
| li.3 | space | 0.17 | 0.03 | li1 spacing: li1 is unsilicided local interconnect; extra space lowers short defect density |
| m1.2 | space | 0.14 | 0.03 | met1 spacing: minimum spacing is the dominant metal short defect mechanism |
| poly.2 | space | 0.21 | 0.03 | poly spacing: extra space against poly bridging |
| difftap.3 | space | 0.27 | 0.03 | diff spacing: extra margin against STI defects between diffusions |

## Notes

- A connection is one (lower shape, upper shape) pair joined by cuts; nets come from the layout connectivity and its labels.
- Room test: kit cut size/spacing/enclosures (one-of-two-sides enclosures tried as x-wide and y-wide variants), keep-away licon.11a (0.05 um, the kit's value for FETs inside areaid:sc)/licon.14; npc enclosure (licon.15) not required; exact fits count.
- Distances are Euclidean (corner to corner as well as edge to edge), as the kit's DRC deck measures them; a place below the kit value itself is an error (drc.<rule>), the rest of the relaxed deck are warnings (relaxed.<rule>), listed one by one in the JSON only.
- 23 cells analysed in 0.3 s on 8 processes.
- SKY130 hd cells contact poly with a single licon on a minimum pad (licon.8/8a); where the pad has no room this is not flagged; where the layout has room it is flagged like any other single cut.

## Findings

1448 findings are summarised in the tables above and listed one by one in the JSON only.

None.
