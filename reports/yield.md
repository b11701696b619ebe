# pollen-audit yield

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 1495 | 1.7 |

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

## Relaxed-rule deck (warnings, not sign-off): places below kit + margin per cell

| cell | licon.5a | licon.8 | licon.11a | licon.14 | m1.4 | via.4a | li.3 | m1.2 | poly.2 | difftap.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | 0 | 4 | 0 | 0 | 0 | 0 | 9 | 0 | 0 | 2 |
| pollen_sc__dand2_1 | 8 | 12 | 0 | 3 | 9 | 0 | 6 | 0 | 3 | 0 |
| pollen_sc__dand4_1 | 8 | 16 | 0 | 5 | 9 | 0 | 6 | 0 | 5 | 0 |
| pollen_sc__dand4_1_dvt | 8 | 14 | 0 | 5 | 8 | 0 | 5 | 0 | 4 | 0 |
| pollen_sc__dand4_1_lvt | 9 | 12 | 8 | 5 | 8 | 0 | 5 | 0 | 4 | 0 |
| pollen_sc__dao21_1 | 8 | 14 | 0 | 4 | 9 | 0 | 14 | 1 | 3 | 0 |
| pollen_sc__dao21_1_dvt | 8 | 12 | 0 | 4 | 8 | 0 | 13 | 0 | 2 | 0 |
| pollen_sc__dao21_1_lvt | 9 | 10 | 8 | 4 | 8 | 0 | 13 | 0 | 2 | 0 |
| pollen_sc__dao22_1 | 8 | 16 | 0 | 5 | 9 | 0 | 15 | 1 | 4 | 0 |
| pollen_sc__decap_4 | 0 | 3 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| pollen_sc__dffr_1 | 26 | 24 | 0 | 0 | 56 | 0 | 16 | 4 | 8 | 0 |
| pollen_sc__dffr_2 | 28 | 26 | 0 | 0 | 61 | 0 | 16 | 4 | 9 | 0 |
| pollen_sc__dffs_1 | 30 | 26 | 0 | 0 | 64 | 0 | 18 | 6 | 8 | 0 |
| pollen_sc__dffs_2 | 32 | 28 | 0 | 0 | 78 | 0 | 18 | 10 | 9 | 0 |
| pollen_sc__dffsr_1 | 34 | 34 | 0 | 0 | 72 | 0 | 22 | 3 | 12 | 0 |
| pollen_sc__dffsr_2 | 36 | 38 | 0 | 0 | 90 | 0 | 22 | 8 | 15 | 0 |
| pollen_sc__dor4_1 | 9 | 16 | 0 | 5 | 11 | 0 | 20 | 1 | 3 | 0 |
| pollen_sc__fill_1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pollen_sc__fill_2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pollen_sc__inv_1 | 0 | 1 | 0 | 0 | 0 | 0 | 7 | 0 | 0 | 0 |
| pollen_sc__inv_4 | 0 | 1 | 0 | 0 | 0 | 0 | 9 | 0 | 0 | 0 |
| pollen_sc__tiehilo_1 | 0 | 3 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| pollen_sc__welltap | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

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
| pollen_sc__dand2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (3.710, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (3.490, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (3.010, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.8 | warning |  | licon_poly | (3.230, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.200, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (2.880, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (1.920, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (1.920, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (2.880, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (3.500, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (3.700, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (0.860, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.li.3 | warning |  | li1 | (4.080, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.li.3 | warning |  | li1 | (2.880, 0.182) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.poly.2 | warning |  | poly | (0.960, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.poly.2 | warning |  | poly | (1.440, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand2_1 | relaxed.poly.2 | warning |  | poly | (3.360, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.5a | warning |  | licon_diff | (2.880, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (4.190, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (4.450, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (3.970, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (2.270, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (2.050, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.8 | warning |  | licon_poly | (4.670, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.14 | warning |  | licon_poly | (1.200, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.14 | warning |  | licon_poly | (2.160, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.licon.14 | warning |  | licon_poly | (2.640, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (3.840, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (3.840, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (2.880, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (2.880, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (4.460, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (0.860, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (4.660, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.li.3 | warning |  | li1 | (5.040, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.li.3 | warning |  | li1 | (2.760, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.li.3 | warning |  | li1 | (2.760, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.li.3 | warning |  | li1 | (3.840, 0.182) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.poly.2 | warning |  | poly | (0.960, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.poly.2 | warning |  | poly | (1.440, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.poly.2 | warning |  | poly | (1.920, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.poly.2 | warning |  | poly | (2.400, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1 | relaxed.poly.2 | warning |  | poly | (4.320, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (2.880, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (2.270, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (2.050, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (4.190, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (3.970, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (1.200, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (2.160, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (2.640, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_dvt | relaxed.m1.4 | warning |  | mcon | (3.980, 1.147) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.m1.4 | warning |  | mcon | (3.980, 1.302) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.m1.4 | warning |  | mcon | (2.880, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.m1.4 | warning |  | mcon | (4.180, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.m1.4 | warning |  | mcon | (2.880, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.m1.4 | warning |  | mcon | (0.860, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.m1.4 | warning |  | mcon | (1.060, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.m1.4 | warning |  | mcon | (1.060, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.li.3 | warning |  | li1 | (4.560, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.li.3 | warning |  | li1 | (2.760, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.li.3 | warning |  | li1 | (2.760, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.poly.2 | warning |  | poly | (0.960, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.poly.2 | warning |  | poly | (1.440, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.poly.2 | warning |  | poly | (1.920, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1_dvt | relaxed.poly.2 | warning |  | poly | (2.400, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.665, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (0.405, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.035, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.665, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (0.405, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.035, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (2.880, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (3.840, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (3.970, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (4.190, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (2.050, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (2.270, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (0.922, 2.486) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (0.922, 2.813) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (1.552, 2.486) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (1.147, 2.813) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (0.517, 2.486) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (1.552, 2.813) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (1.147, 2.486) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (0.517, 2.813) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (1.200, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (2.160, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (2.640, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dand4_1_lvt | relaxed.m1.4 | warning |  | mcon | (3.980, 1.147) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.m1.4 | warning |  | mcon | (3.980, 1.302) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.m1.4 | warning |  | mcon | (2.880, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.m1.4 | warning |  | mcon | (4.180, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.m1.4 | warning |  | mcon | (2.880, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.m1.4 | warning |  | mcon | (0.935, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.m1.4 | warning |  | mcon | (1.135, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.m1.4 | warning |  | mcon | (1.135, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.li.3 | warning |  | li1 | (4.560, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.li.3 | warning |  | li1 | (2.760, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.li.3 | warning |  | li1 | (2.760, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.poly.2 | warning |  | poly | (0.960, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.poly.2 | warning |  | poly | (1.440, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.poly.2 | warning |  | poly | (1.920, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dand4_1_lvt | relaxed.poly.2 | warning |  | poly | (2.400, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (4.450, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (3.970, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (4.190, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (2.270, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (2.050, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.8 | warning |  | licon_poly | (4.670, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.14 | warning |  | licon_poly | (2.160, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.licon.14 | warning |  | licon_poly | (2.640, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (3.840, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (3.840, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (1.920, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (1.920, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (4.460, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (0.860, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (4.660, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (2.087, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (3.840, 0.182) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (2.040, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (5.040, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (2.640, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (2.160, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (2.040, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (1.680, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (2.172, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.li.3 | warning |  | li1 | (3.120, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.m1.2 | warning |  | met1 | (3.622, 0.692) | met1 spacing 0.145 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.poly.2 | warning |  | poly | (1.920, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.poly.2 | warning |  | poly | (2.400, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao21_1 | relaxed.poly.2 | warning |  | poly | (4.320, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (3.970, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (4.190, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (2.050, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (2.270, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (2.160, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.licon.14 | warning |  | licon_poly | (2.640, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1_dvt | relaxed.m1.4 | warning |  | mcon | (4.180, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.m1.4 | warning |  | mcon | (3.980, 1.147) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.m1.4 | warning |  | mcon | (3.980, 1.302) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.m1.4 | warning |  | mcon | (1.920, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.m1.4 | warning |  | mcon | (1.920, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.m1.4 | warning |  | mcon | (0.860, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.m1.4 | warning |  | mcon | (1.060, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.m1.4 | warning |  | mcon | (1.060, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (2.087, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (3.120, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (2.172, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (1.680, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (2.160, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (4.560, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (2.640, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (2.040, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.li.3 | warning |  | li1 | (2.040, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.poly.2 | warning |  | poly | (1.920, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao21_1_dvt | relaxed.poly.2 | warning |  | poly | (2.400, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.665, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.035, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (0.405, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.035, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.665, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (0.405, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.5a | warning |  | licon_diff | (3.840, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (3.970, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (4.190, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (2.050, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (2.270, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (0.922, 2.486) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (0.922, 2.813) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (1.552, 2.813) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (1.147, 2.486) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (0.517, 2.813) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (1.552, 2.486) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (1.147, 2.813) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.11a | warning |  | licon_diff | (0.517, 2.486) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (2.160, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.licon.14 | warning |  | licon_poly | (2.640, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao21_1_lvt | relaxed.m1.4 | warning |  | mcon | (4.180, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.m1.4 | warning |  | mcon | (3.980, 1.147) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.m1.4 | warning |  | mcon | (3.980, 1.302) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.m1.4 | warning |  | mcon | (1.920, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.m1.4 | warning |  | mcon | (1.920, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.m1.4 | warning |  | mcon | (0.935, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.m1.4 | warning |  | mcon | (1.135, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.m1.4 | warning |  | mcon | (1.135, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (3.120, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (1.680, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (2.127, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (2.160, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (4.560, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (2.640, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (2.212, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (2.040, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.li.3 | warning |  | li1 | (2.040, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.poly.2 | warning |  | poly | (1.920, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao21_1_lvt | relaxed.poly.2 | warning |  | poly | (2.400, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.5a | warning |  | licon_diff | (2.400, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (4.450, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (3.230, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (3.010, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (2.270, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (5.150, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (2.050, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (4.670, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.8 | warning |  | licon_poly | (4.930, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.14 | warning |  | licon_poly | (2.160, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.14 | warning |  | licon_poly | (2.640, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.licon.14 | warning |  | licon_poly | (3.120, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (2.400, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (4.940, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (5.140, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (0.860, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (2.400, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (2.327, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (3.600, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (2.520, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (2.520, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (5.520, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (2.280, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (2.280, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (3.120, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (2.640, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (2.160, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (1.680, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (4.320, 0.182) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.li.3 | warning |  | li1 | (2.412, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.m1.2 | warning |  | met1 | (4.102, 0.692) | met1 spacing 0.145 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.poly.2 | warning |  | poly | (1.920, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.poly.2 | warning |  | poly | (2.880, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.poly.2 | warning |  | poly | (2.400, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dao22_1 | relaxed.poly.2 | warning |  | poly | (4.800, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__decap_4 | relaxed.licon.8 | warning |  | licon_poly | (1.100, 1.720) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__decap_4 | relaxed.licon.8 | warning |  | licon_poly | (0.415, 1.300) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__decap_4 | relaxed.licon.8 | warning |  | licon_poly | (0.635, 1.380) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__decap_4 | relaxed.li.3 | warning |  | li1 | (0.502, 1.047) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__decap_4 | relaxed.poly.2 | warning |  | poly | (0.660, 1.580) | poly spacing 0.230 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (6.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (6.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (2.640, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (9.360, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (9.840, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (8.400, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (6.000, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (6.960, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (3.600, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (9.840, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (5.520, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (6.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (4.080, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (5.520, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (2.640, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (3.120, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (4.080, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (8.880, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.5a | warning |  | licon_diff | (8.400, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (2.770, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (2.990, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.250, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.730, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (9.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (6.350, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.470, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (9.710, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (9.230, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (6.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (8.530, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (6.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (5.870, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (6.130, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (9.010, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (8.750, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (5.650, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.950, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (10.080, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (10.080, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (0.240, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (0.720, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (0.720, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (8.640, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (8.640, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (1.200, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (5.280, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (6.240, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (6.720, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (2.880, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (6.240, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (9.120, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (1.680, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (9.600, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (6.720, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (8.400, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (3.840, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (7.920, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (9.600, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (1.440, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (2.640, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (1.680, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (3.120, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (8.880, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (4.080, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (0.240, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (8.880, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (3.840, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (9.120, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (2.880, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (3.120, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (2.640, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (4.080, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (5.280, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (7.920, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (8.400, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (1.440, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (9.360, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (7.920, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (2.160, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (7.920, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (9.360, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.4 | warning |  | mcon | (2.160, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (2.640, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (6.960, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (1.920, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (8.400, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (9.360, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (6.000, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (3.120, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (8.880, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (3.600, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (0.480, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (0.480, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (1.440, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (6.960, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (5.520, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (4.080, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.li.3 | warning |  | li1 | (9.840, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.2 | warning |  | met1 | (6.120, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.2 | warning |  | met1 | (1.320, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.2 | warning |  | met1 | (9.240, 2.590) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.m1.2 | warning |  | met1 | (3.000, 1.110) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.poly.2 | warning |  | poly | (0.960, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.poly.2 | warning |  | poly | (3.600, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.poly.2 | warning |  | poly | (1.440, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.poly.2 | warning |  | poly | (6.000, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.poly.2 | warning |  | poly | (3.120, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.poly.2 | warning |  | poly | (6.480, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.poly.2 | warning |  | poly | (8.880, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_1 | relaxed.poly.2 | warning |  | poly | (9.360, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (7.440, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (6.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (6.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (10.320, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (2.640, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (9.360, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (8.880, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (8.880, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (6.000, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (3.600, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (9.840, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (10.320, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (7.440, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (5.520, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (6.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (6.000, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (4.080, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (5.520, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (2.640, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (3.120, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.5a | warning |  | licon_diff | (4.080, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (2.770, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.730, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.950, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.250, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (9.970, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (10.190, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (7.310, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (9.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (5.650, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (9.010, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (6.350, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.470, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (9.710, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (9.230, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (6.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (2.990, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (7.090, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (6.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (6.130, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.licon.8 | warning |  | licon_poly | (5.870, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (1.680, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (3.120, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (8.880, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (5.040, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (10.560, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (7.440, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (1.680, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (6.720, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (3.600, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (8.400, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (2.640, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (1.440, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (2.640, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (3.120, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (6.240, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (4.397, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (8.400, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (5.040, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (9.600, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (5.040, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (6.240, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (7.200, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (0.240, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (2.880, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (5.040, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (9.360, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (7.440, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (9.600, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (10.560, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (3.840, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (4.242, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (8.880, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (3.600, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (0.720, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (6.720, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (8.400, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (2.880, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (1.200, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (8.400, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (10.080, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (7.200, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (9.120, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (0.240, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (9.120, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (1.440, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (10.080, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (1.680, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (3.840, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (0.720, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (9.360, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (3.120, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (3.120, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.4 | warning |  | mcon | (1.680, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (2.640, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (10.320, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (9.840, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (6.000, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (3.600, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (0.480, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (9.360, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (7.440, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (3.120, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (8.880, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (4.080, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (6.000, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (1.920, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (0.480, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (1.440, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.li.3 | warning |  | li1 | (6.960, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.2 | warning |  | met1 | (1.560, 2.590) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.2 | warning |  | met1 | (9.240, 1.850) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.2 | warning |  | met1 | (6.120, 0.740) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.m1.2 | warning |  | met1 | (9.720, 0.740) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (0.960, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (3.600, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (1.440, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (6.000, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (3.120, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (6.480, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (6.960, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (9.360, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffr_2 | relaxed.poly.2 | warning |  | poly | (9.840, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (3.840, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (9.600, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (2.880, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (7.200, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (8.640, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (4.800, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (5.760, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (10.560, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (7.680, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (2.400, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (10.080, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (10.560, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (7.200, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (8.160, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (3.840, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (8.640, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (4.800, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (9.600, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (5.280, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (6.240, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (7.680, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (6.240, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (2.400, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.5a | warning |  | licon_diff | (3.360, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (3.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (3.710, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (5.150, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (5.410, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (10.430, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (3.230, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (9.950, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (10.210, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (5.630, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (9.730, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (4.930, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (8.030, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (8.510, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (7.810, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (7.550, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (7.330, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (5.890, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (3.010, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (8.290, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.licon.8 | warning |  | licon_poly | (6.110, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (5.520, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (9.360, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (5.520, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (1.680, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (3.600, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (7.920, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (5.760, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (7.440, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (10.320, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (9.360, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (7.920, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (8.880, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (6.480, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (5.040, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (6.480, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (9.840, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (2.880, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (3.600, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (8.160, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (8.880, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (6.240, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (6.480, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (10.080, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (3.120, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (10.320, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (2.880, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (0.480, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (2.400, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (6.240, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (9.840, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (8.160, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (2.400, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (1.680, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (0.480, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (3.840, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (5.760, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (3.360, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (7.440, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (3.360, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (8.160, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (3.120, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (9.360, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (8.160, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (10.080, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (2.160, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (3.840, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (2.160, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (9.360, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (5.280, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (5.040, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (6.480, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (2.640, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (2.640, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.4 | warning |  | mcon | (5.280, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (2.880, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (7.200, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (3.360, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (3.840, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (4.800, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (10.080, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (5.760, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (8.160, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (7.200, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (1.440, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (6.240, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (9.600, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (8.640, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (2.400, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (1.440, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (0.480, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (5.280, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.li.3 | warning |  | li1 | (0.480, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.2 | warning |  | met1 | (5.160, 1.850) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.2 | warning |  | met1 | (5.400, 1.850) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.2 | warning |  | met1 | (3.240, 2.590) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.2 | warning |  | met1 | (5.880, 1.110) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.2 | warning |  | met1 | (9.960, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.m1.2 | warning |  | met1 | (6.360, 0.740) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.poly.2 | warning |  | poly | (3.360, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.poly.2 | warning |  | poly | (2.880, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.poly.2 | warning |  | poly | (5.280, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.poly.2 | warning |  | poly | (5.760, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.poly.2 | warning |  | poly | (0.960, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.poly.2 | warning |  | poly | (7.680, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.poly.2 | warning |  | poly | (8.160, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_1 | relaxed.poly.2 | warning |  | poly | (10.080, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (2.880, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (4.800, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (3.840, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (5.760, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (8.160, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (7.200, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (11.040, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (11.040, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (7.680, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (10.080, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (10.560, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (2.400, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (10.080, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (7.200, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (9.120, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (8.160, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (3.840, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (8.640, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (9.120, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (4.800, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (5.280, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (6.240, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (7.680, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (6.240, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (2.400, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.5a | warning |  | licon_diff | (3.360, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (10.210, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (8.990, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (8.510, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (7.810, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (7.330, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (7.550, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (5.890, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (5.410, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (5.630, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (10.430, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (10.910, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (8.770, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (8.030, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (4.930, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (10.690, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (2.750, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (8.290, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (6.110, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (3.010, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (2.530, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (3.230, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (3.710, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (3.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.licon.8 | warning |  | licon_poly | (5.150, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (5.520, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (5.520, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (1.680, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (2.640, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (2.640, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (8.400, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (10.800, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (10.800, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (7.680, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (10.320, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (8.400, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.960, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.960, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (8.640, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (3.120, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (0.480, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (8.640, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (9.360, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (10.560, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (5.040, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (5.280, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (2.400, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (10.320, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (7.680, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (9.360, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.240, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (7.440, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (5.760, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.480, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (7.680, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (3.360, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (3.840, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (0.480, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (8.640, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.960, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (10.560, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (8.640, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (0.480, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (2.880, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (3.120, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (7.920, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (5.040, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.480, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (5.760, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (7.440, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.480, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (7.920, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (5.280, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (0.480, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (2.400, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (7.680, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (3.840, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.240, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.960, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (2.880, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (1.680, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (3.600, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (3.600, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (3.360, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (6.480, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (8.640, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.4 | warning |  | mcon | (8.640, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (3.360, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (4.800, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (10.560, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (7.680, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (6.240, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (2.400, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (8.640, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (5.760, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (3.840, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (7.680, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (0.480, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (5.280, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (10.080, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (1.440, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (2.880, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (9.120, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (1.440, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.li.3 | warning |  | li1 | (0.480, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (6.360, 0.740) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (5.160, 1.850) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (5.400, 1.850) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (3.240, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (7.800, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (8.640, 2.590) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (5.880, 1.110) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (10.440, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (7.560, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.m1.2 | warning |  | met1 | (4.320, 2.590) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (8.640, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (8.160, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (3.360, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (5.760, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (5.280, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (2.880, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (7.680, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (0.960, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffs_2 | relaxed.poly.2 | warning |  | poly | (10.560, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (4.800, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (3.840, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (7.200, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (8.640, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (4.320, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (4.320, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (11.040, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (11.040, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (6.720, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (7.680, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (10.080, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (10.560, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (5.280, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (9.600, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (2.880, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (12.000, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (9.600, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (10.080, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (6.240, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (12.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (12.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (7.200, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (8.160, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (4.800, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (6.720, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (12.000, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.5a | warning |  | licon_diff | (3.360, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (10.210, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (9.730, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (7.810, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (5.150, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (10.910, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (4.450, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (10.430, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (10.690, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (4.930, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (8.030, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (12.130, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (7.330, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.010, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (8.290, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.230, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (6.590, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (8.510, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.710, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (4.190, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (9.950, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (3.970, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (4.670, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (6.370, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (7.070, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (6.850, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (12.350, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.licon.8 | warning |  | licon_poly | (7.550, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (10.800, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (9.360, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (12.240, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (9.360, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (5.040, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (5.040, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.960, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (7.200, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (7.200, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (8.880, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (7.440, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.720, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (0.720, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (9.840, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (9.840, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (11.280, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.960, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (3.120, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (8.400, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (0.960, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (0.960, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (8.160, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (8.880, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (7.200, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (3.360, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (3.600, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (7.440, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.080, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (8.160, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (7.200, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.480, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (10.560, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (0.240, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (10.320, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.720, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (7.920, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (3.360, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.560, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (8.880, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (0.240, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (1.680, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (8.880, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (11.280, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (2.160, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.080, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (8.400, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (12.240, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (0.720, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (10.320, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (1.680, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (10.800, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (3.600, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.560, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.720, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (7.920, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.480, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (3.120, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (2.160, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (10.560, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.720, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.4 | warning |  | mcon | (6.000, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (9.600, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (11.040, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (9.600, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (10.560, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (7.200, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (6.720, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (8.160, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (1.920, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (3.360, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (7.200, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (12.000, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (6.720, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (12.000, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (4.800, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (4.320, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (6.240, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (5.280, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (0.960, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (4.800, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (4.320, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (1.920, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.li.3 | warning |  | li1 | (0.480, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.2 | warning |  | met1 | (7.080, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.2 | warning |  | met1 | (7.320, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.m1.2 | warning |  | met1 | (4.200, 2.590) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (7.200, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (6.720, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (4.800, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (4.320, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (10.080, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (1.440, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (7.680, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (0.960, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (10.560, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (3.360, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (3.840, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_1 | relaxed.poly.2 | warning |  | poly | (8.160, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (5.280, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (4.320, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (11.520, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (4.800, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (3.840, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (7.200, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (8.640, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (11.040, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (11.040, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (7.680, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (2.880, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (12.000, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (4.320, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (12.960, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (10.080, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (10.560, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (11.520, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (10.080, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (3.360, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (6.720, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (12.000, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (6.720, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (12.960, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (4.800, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (6.240, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (12.480, 0.320) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (12.480, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (7.200, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.5a | warning |  | licon_diff | (8.160, 3.010) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (10.690, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (10.210, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (7.810, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (8.030, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.490, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (6.590, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (7.330, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.010, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (12.130, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (10.430, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (11.650, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (8.290, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (7.550, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (12.350, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (6.850, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (12.830, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.230, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (10.910, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (11.870, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (5.150, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (8.510, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (12.610, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.710, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (11.390, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (4.190, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (11.170, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (3.970, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (4.670, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (4.450, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (4.930, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (6.370, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.licon.8 | warning |  | licon_poly | (7.070, 1.480) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (13.200, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (11.760, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (12.480, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (9.120, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (9.120, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (10.242, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (10.397, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (7.200, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (11.520, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (7.200, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (11.520, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.480, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.480, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (8.400, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.720, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.560, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (1.440, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.720, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.560, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.080, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (3.600, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (7.440, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (7.200, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (2.160, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (3.360, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (13.200, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (10.560, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (3.120, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (11.520, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (11.760, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (12.480, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (7.200, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (0.720, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (10.320, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.720, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (11.520, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (12.240, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (8.160, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (9.120, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (3.360, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (9.120, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.720, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.000, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.320, 2.675) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.800, 2.875) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (12.720, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (4.080, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (8.160, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (7.920, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (7.920, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (12.480, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (3.600, 2.135) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (2.160, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (13.122, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (11.760, 1.935) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (1.200, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (1.440, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (1.440, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (0.480, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (13.200, 2.305) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (12.720, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (1.440, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (12.240, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (13.277, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (11.760, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (7.440, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (10.560, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (8.400, 0.825) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.960, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (6.960, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (10.800, 1.395) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (5.040, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (12.480, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (5.040, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (9.840, 2.505) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (0.720, 1.765) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (3.120, 1.565) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (0.480, 1.025) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.4 | warning |  | mcon | (10.800, 1.195) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (10.080, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (11.520, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (12.480, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (1.920, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (4.320, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (1.440, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (0.480, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (12.480, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (10.560, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (7.200, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (6.720, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (8.160, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (3.360, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (7.200, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (6.720, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (4.320, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (4.800, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (11.520, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (4.800, 0.172) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (6.240, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (0.480, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.li.3 | warning |  | li1 | (5.280, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.2 | warning |  | met1 | (11.640, 0.740) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.2 | warning |  | met1 | (4.440, 0.740) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.2 | warning |  | met1 | (6.600, 0.740) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.2 | warning |  | met1 | (12.600, 1.850) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.2 | warning |  | met1 | (12.360, 1.850) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.2 | warning |  | met1 | (8.040, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.2 | warning |  | met1 | (11.640, 2.220) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.m1.2 | warning |  | met1 | (4.200, 2.590) | met1 spacing 0.140 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (10.560, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (8.160, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (3.840, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (12.480, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (3.360, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (12.000, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (11.520, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (6.720, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (7.200, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (11.040, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (7.680, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (0.960, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (1.440, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (4.320, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dffsr_2 | relaxed.poly.2 | warning |  | poly | (4.800, 1.480) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (1.440, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (3.360, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.960, 2.927) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 2.372) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (1.920, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.5a | warning |  | licon_diff | (0.480, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (0.610, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (0.830, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.090, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (3.710, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (2.270, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.310, 1.985) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (4.930, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (3.490, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.570, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (3.230, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (3.010, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (5.410, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (2.050, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (1.790, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (5.150, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.8 | warning |  | licon_poly | (5.630, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.14 | warning |  | licon_poly | (0.720, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.14 | warning |  | licon_poly | (1.680, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.14 | warning |  | licon_poly | (3.120, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.14 | warning |  | licon_poly | (2.160, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.licon.14 | warning |  | licon_poly | (3.600, 1.045) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (3.360, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (4.800, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (3.360, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (1.920, 0.455) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (1.920, 0.655) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (5.420, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (5.620, 1.225) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (0.860, 2.700) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.622) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.4 | warning |  | mcon | (1.060, 2.777) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (1.847, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (2.652, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (6.000, 3.157) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (4.800, 0.182) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (3.480, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (3.480, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (2.160, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (2.640, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (3.240, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (2.040, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (3.445, 1.815) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (1.800, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (3.240, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (3.600, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (3.120, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (0.600, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (2.040, 0.750) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.li.3 | warning |  | li1 | (1.680, 1.475) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.m1.2 | warning |  | met1 | (4.582, 0.692) | met1 spacing 0.145 um < kit 0.14 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.poly.2 | warning |  | poly | (1.920, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.poly.2 | warning |  | poly | (3.360, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| pollen_sc__dor4_1 | relaxed.poly.2 | warning |  | poly | (5.280, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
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
