# pollen-audit yield

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 8 | 0 | 44 | 0.12 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `spice` = `None`, `cells` = `all`, `rules` = `rules/relaxed.toml`, `report_only` = `False`

## Cuts per cell

| cell | cuts | connections | single-cut connections | single with room for a second | of which licon on poly |
|---|---|---|---|---|---|
| pollen_sc__buf_4 | 53 | 18 | 2 | 0 | 0 |
| pollen_sc__decap_4 | 18 | 8 | 2 | 0 | 0 |
| pollen_sc__fill_1 | 2 | 2 | 2 | 0 | 0 |
| pollen_sc__fill_2 | 4 | 2 | 0 | 0 | 0 |
| pollen_sc__inv_1 | 17 | 7 | 1 | 0 | 0 |
| pollen_sc__inv_4 | 38 | 13 | 1 | 0 | 0 |
| pollen_sc__tiehilo_1 | 25 | 10 | 2 | 0 | 0 |
| pollen_sc__welltap | 8 | 4 | 0 | 0 | 0 |

## Cuts per layer pair (all cells)

| cut | lower | cuts | connections | single | single with room (kit) | single with room (relaxed) |
|---|---|---|---|---|---|---|
| licon1 | poly | 8 | 8 | 8 | 0 | 0 |
| licon1 | sd | 93 | 38 | 0 | 0 | 0 |
| licon1 | tap | 4 | 2 | 0 | 0 | 0 |
| mcon | li1 | 60 | 16 | 2 | 0 | 0 |

## Relaxed-rule deck (warnings, not sign-off): places below kit + margin per cell

| cell | licon.5a | licon.8 | licon.11a | licon.14 | m1.4 | via.4a | li.3 | m1.2 | poly.2 | difftap.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | 0 | 4 | 0 | 0 | 0 | 0 | 9 | 0 | 0 | 2 |
| pollen_sc__decap_4 | 0 | 3 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| pollen_sc__fill_1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pollen_sc__fill_2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pollen_sc__inv_1 | 0 | 1 | 0 | 0 | 0 | 0 | 7 | 0 | 0 | 0 |
| pollen_sc__inv_4 | 0 | 1 | 0 | 0 | 0 | 0 | 9 | 0 | 0 | 0 |
| pollen_sc__tiehilo_1 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| pollen_sc__welltap | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |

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
- SKY130 hd cells contact poly with a single licon on a minimum pad (licon.8/8a); where the pad has no room this is not flagged; where the layout has room it is flagged like any other single cut.

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | relaxed.licon.8 | warning |  | licon_poly | (0.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__buf_4 | relaxed.licon.8 | warning |  | licon_poly | (1.150, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__buf_4 | relaxed.licon.8 | warning |  | licon_poly | (1.370, 1.400) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__buf_4 | relaxed.licon.8 | warning |  | licon_poly | (1.370, 1.560) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (0.360, 1.935) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (0.420, 1.324) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (0.780, 1.480) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (0.360, 1.935) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (2.480, 1.935) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (2.480, 1.045) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (0.420, 1.636) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (0.360, 1.045) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.li.3 | warning |  | li1 | (0.360, 1.045) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.difftap.3 | warning |  | diff | (1.240, 2.530) | diff spacing 0.270 um < kit 0.27 + margin 0.03 um |
| pollen_sc__buf_4 | relaxed.difftap.3 | warning |  | diff | (1.240, 0.625) | diff spacing 0.270 um < kit 0.27 + margin 0.03 um |
| pollen_sc__decap_4 | relaxed.licon.8 | warning |  | licon_poly | (1.100, 1.720) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__decap_4 | relaxed.licon.8 | warning |  | licon_poly | (0.415, 1.300) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__decap_4 | relaxed.licon.8 | warning |  | licon_poly | (0.635, 1.380) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__decap_4 | relaxed.li.3 | warning |  | li1 | (0.502, 1.047) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__decap_4 | relaxed.poly.2 | warning |  | poly | (0.660, 1.580) | poly spacing 0.230 um < kit 0.21 + margin 0.03 um |
| pollen_sc__inv_1 | relaxed.licon.8 | warning |  | licon_poly | (0.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__inv_1 | relaxed.li.3 | warning |  | li1 | (0.780, 1.480) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_1 | relaxed.li.3 | warning |  | li1 | (0.360, 1.935) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_1 | relaxed.li.3 | warning |  | li1 | (0.420, 1.324) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_1 | relaxed.li.3 | warning |  | li1 | (0.360, 1.935) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_1 | relaxed.li.3 | warning |  | li1 | (0.420, 1.636) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_1 | relaxed.li.3 | warning |  | li1 | (0.360, 1.045) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_1 | relaxed.li.3 | warning |  | li1 | (0.360, 1.045) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.licon.8 | warning |  | licon_poly | (0.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (1.440, 1.935) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (0.780, 1.480) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (0.360, 1.935) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (0.420, 1.324) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (0.360, 1.935) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (0.420, 1.636) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (0.360, 1.045) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (1.440, 1.045) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__inv_4 | relaxed.li.3 | warning |  | li1 | (0.360, 1.045) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| pollen_sc__tiehilo_1 | relaxed.licon.8 | warning |  | licon_poly | (0.670, 1.710) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__tiehilo_1 | relaxed.licon.8 | warning |  | licon_poly | (0.890, 1.710) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__tiehilo_1 | relaxed.licon.8 | warning |  | licon_poly | (1.430, 1.310) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__tiehilo_1 | relaxed.poly.2 | warning |  | poly | (1.020, 1.710) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__welltap | relaxed.li.3 | warning |  | li1 | (0.480, 2.997) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| pollen_sc__welltap | relaxed.li.3 | warning |  | li1 | (0.480, 0.332) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
