# pollen-audit yield

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 20 | 4 | 934 | 0.67 |

Inputs: `gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `lef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, `spice` = `None`, `cells` = `sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__o21ai_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__or2_1`, `rules` = `rules/relaxed.toml`, `report_only` = `True`

## Cuts per cell

| cell | cuts | connections | single-cut connections | single with room for a second | of which licon on poly |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 17 | 7 | 1 | 0 | 0 |
| sky130_fd_sc_hd__inv_2 | 22 | 9 | 1 | 0 | 0 |
| sky130_fd_sc_hd__inv_4 | 31 | 13 | 6 | 2 | 0 |
| sky130_fd_sc_hd__buf_1 | 17 | 10 | 5 | 0 | 0 |
| sky130_fd_sc_hd__buf_2 | 24 | 12 | 5 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | 21 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hd__nor2_1 | 20 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_1 | 22 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_1 | 22 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hd__dfxtp_1 | 88 | 48 | 38 | 0 | 0 |
| sky130_fd_sc_hd__mux2_1 | 41 | 19 | 13 | 0 | 0 |
| sky130_fd_sc_hd__xor2_1 | 37 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 5 | 4 | 3 | 0 | 0 |
| sky130_fd_sc_hd__fill_1 | 2 | 2 | 2 | 0 | 0 |
| sky130_fd_sc_hd__fill_2 | 4 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__decap_4 | 16 | 8 | 4 | 2 | 2 |
| sky130_fd_sc_hd__conb_1 | 14 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkbuf_1 | 17 | 10 | 5 | 0 | 0 |
| sky130_fd_sc_hd__and2_1 | 22 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hd__or2_1 | 23 | 12 | 7 | 0 | 0 |

## Cuts per layer pair (all cells)

| cut | lower | cuts | connections | single | single with room (kit) | single with room (relaxed) |
|---|---|---|---|---|---|---|
| licon1 | poly | 63 | 56 | 51 | 2 | 2 |
| licon1 | sd | 217 | 129 | 62 | 2 | 0 |
| licon1 | tap | 3 | 2 | 1 | 0 | 0 |
| mcon | li1 | 182 | 46 | 10 | 0 | 0 |

## Relaxed-rule deck (warnings, not sign-off): places below kit + margin per cell

| cell | licon.5a | licon.8 | licon.11a | licon.14 | m1.4 | via.4a | li.3 | m1.2 | poly.2 | difftap.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 10 | 0 | 10 | 1 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_2 | 10 | 0 | 20 | 1 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_4 | 6 | 0 | 28 | 4 | 0 | 0 | 19 | 0 | 0 | 0 |
| sky130_fd_sc_hd__buf_1 | 6 | 3 | 12 | 0 | 0 | 0 | 17 | 0 | 5 | 0 |
| sky130_fd_sc_hd__buf_2 | 8 | 2 | 17 | 1 | 0 | 0 | 17 | 0 | 1 | 0 |
| sky130_fd_sc_hd__nand2_1 | 10 | 0 | 16 | 2 | 0 | 0 | 14 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_1 | 10 | 0 | 14 | 2 | 0 | 0 | 13 | 0 | 1 | 0 |
| sky130_fd_sc_hd__a21oi_1 | 8 | 4 | 15 | 3 | 0 | 0 | 21 | 0 | 1 | 0 |
| sky130_fd_sc_hd__o21ai_1 | 8 | 4 | 10 | 2 | 0 | 0 | 18 | 0 | 1 | 0 |
| sky130_fd_sc_hd__dfxtp_1 | 20 | 28 | 43 | 10 | 12 | 0 | 79 | 6 | 28 | 3 |
| sky130_fd_sc_hd__mux2_1 | 7 | 15 | 13 | 1 | 0 | 0 | 39 | 0 | 9 | 0 |
| sky130_fd_sc_hd__xor2_1 | 8 | 5 | 23 | 4 | 0 | 0 | 29 | 0 | 3 | 1 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__fill_1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__fill_2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hd__decap_4 | 6 | 0 | 6 | 0 | 0 | 0 | 3 | 0 | 3 | 0 |
| sky130_fd_sc_hd__conb_1 | 0 | 8 | 0 | 0 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hd__clkbuf_1 | 6 | 3 | 12 | 0 | 0 | 0 | 17 | 0 | 5 | 0 |
| sky130_fd_sc_hd__and2_1 | 2 | 0 | 8 | 3 | 0 | 0 | 16 | 0 | 1 | 0 |
| sky130_fd_sc_hd__or2_1 | 8 | 2 | 9 | 3 | 0 | 0 | 22 | 0 | 2 | 0 |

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
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.360, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.360, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.990, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.360, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.990, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.990, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.360, 0.740) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.360, 0.400) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.990, 0.400) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.5a | warning |  | licon_diff | (0.990, 0.740) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.775, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.775, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.775, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.775, 0.739) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.775, 0.400) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 0.739) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 0.400) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.licon.14 | warning |  | licon_poly | (0.499, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.685, 1.400) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.735, 1.195) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.685, 1.400) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.478, 1.405) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.635, 2.027) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.885, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.885, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.485, 0.990) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_1 | relaxed.li.3 | warning |  | li1 | (0.635, 0.527) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (0.165, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (0.165, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (0.165, 0.740) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (0.165, 0.380) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (0.165, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (1.215, 0.380) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (1.215, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (1.215, 0.740) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (1.215, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.5a | warning |  | licon_diff | (1.215, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (1.000, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.380, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.380, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (1.000, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.380, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.800, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (1.000, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.580, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.580, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.380, 0.739) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.800, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.380, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.800, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.580, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.580, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (1.000, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.800, 0.739) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.580, 0.739) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (1.000, 0.739) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.11a | warning |  | licon_diff | (0.800, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.licon.14 | warning |  | licon_poly | (0.294, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.520, 1.200) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.480, 1.405) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.270, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.940, 1.980) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.690, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.690, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.480, 1.405) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.940, 0.580) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.270, 0.990) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.440, 2.027) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_2 | relaxed.li.3 | warning |  | li1 | (0.440, 0.527) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | yield.single_licon1 | error | Y | licon1 | (0.730, 0.420) | single licon1 joins sd to li1 on net Y; a second cut fits (with kit rules only (not with the relaxed margins)) at (0.730, 0.760) |
| sky130_fd_sc_hd__inv_4 | yield.single_licon1 | error | Y | licon1 | (1.570, 0.420) | single licon1 joins sd to li1 on net Y; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.570, 0.760) |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.5a | warning |  | licon_diff | (0.205, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.5a | warning |  | licon_diff | (0.205, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.5a | warning |  | licon_diff | (2.095, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.5a | warning |  | licon_diff | (0.205, 0.380) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.5a | warning |  | licon_diff | (0.205, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.5a | warning |  | licon_diff | (2.095, 0.385) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.460, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.680, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.620, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.040, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.620, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.840, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.460, 0.420) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.620, 0.420) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.840, 0.420) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.040, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.260, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.880, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.420, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.420, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.260, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.460, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.040, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.680, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.260, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.680, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.420, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.840, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.420, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.680, 0.420) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.460, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.620, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (0.840, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.11a | warning |  | licon_diff | (1.880, 0.385) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.14 | warning |  | licon_poly | (0.314, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.14 | warning |  | licon_poly | (1.150, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.14 | warning |  | licon_poly | (0.730, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.licon.14 | warning |  | licon_poly | (1.570, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (0.480, 2.032) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.570, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (0.980, 2.150) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.320, 0.400) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.320, 2.150) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (0.480, 0.400) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.820, 0.402) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.989, 0.637) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (0.980, 0.400) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.150, 1.750) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.570, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.150, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (0.730, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.150, 0.635) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.820, 1.200) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (0.730, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (0.302, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.820, 2.320) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__inv_4 | relaxed.li.3 | warning |  | li1 | (1.150, 0.990) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.300) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.445) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 1.960) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 0.530) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 2.300) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 1.895) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.8 | warning |  | licon_poly | (0.750, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.8 | warning |  | licon_poly | (0.970, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.8 | warning |  | licon_poly | (0.160, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 1.895) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 0.530) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 2.300) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 1.960) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.445) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 1.960) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.805, 2.300) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.805, 1.960) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 0.380) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.805, 0.380) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.945, 0.360) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.940, 2.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (1.155, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.435, 2.170) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.255, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.985, 1.475) | li1 spacing 0.188 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.637, 1.790) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.932, 1.632) | li1 spacing 0.185 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (1.030, 1.225) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.985, 1.475) | li1 spacing 0.188 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (1.150, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.318, 1.445) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.318, 0.895) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.637, 0.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.937, 0.697) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.435, 0.360) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.li.3 | warning |  | li1 | (0.260, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.poly.2 | warning |  | poly | (0.636, 1.005) | poly spacing 0.211 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.poly.2 | warning |  | poly | (0.635, 1.005) | poly spacing 0.211 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.poly.2 | warning |  | poly | (0.620, 1.225) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.poly.2 | warning |  | poly | (0.636, 1.445) | poly spacing 0.211 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__buf_1 | relaxed.poly.2 | warning |  | poly | (0.635, 1.445) | poly spacing 0.211 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.300) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.5a | warning |  | licon_diff | (1.682, 1.660) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.5a | warning |  | licon_diff | (1.682, 2.000) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 1.960) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.5a | warning |  | licon_diff | (1.682, 2.340) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.445) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.5a | warning |  | licon_diff | (1.682, 0.740) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.5a | warning |  | licon_diff | (1.682, 0.400) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.8 | warning |  | licon_poly | (0.780, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.8 | warning |  | licon_poly | (0.160, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (0.840, 1.960) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.265, 1.815) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (0.840, 2.300) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.465, 0.400) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.465, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.445) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.045, 1.815) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 1.960) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (0.840, 0.380) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.265, 0.530) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.299) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.265, 2.220) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.045, 0.530) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.045, 2.220) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.465, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.465, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.11a | warning |  | licon_diff | (1.465, 0.739) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.licon.14 | warning |  | licon_poly | (0.890, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.975, 1.632) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (1.017, 0.912) | li1 spacing 0.186 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.307, 1.445) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.672, 0.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (1.187, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (1.402, 0.590) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.672, 1.790) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (1.402, 1.975) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (1.187, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.975, 0.360) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.975, 2.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (1.017, 0.912) | li1 spacing 0.186 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.307, 0.895) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.260, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.975, 0.732) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (0.260, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.li.3 | warning |  | li1 | (1.060, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__buf_2 | relaxed.poly.2 | warning |  | poly | (0.650, 1.160) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.175, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.175, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.175, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.175, 0.720) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.175, 0.380) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 0.720) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 0.380) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.590, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.390, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.390, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.810, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.810, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.390, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 0.720) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.590, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.590, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.390, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.390, 0.720) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.810, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.088, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.licon.14 | warning |  | licon_poly | (0.297, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.700, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.257, 0.970) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (1.086, 0.980) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.902, 1.405) | li1 spacing 0.177 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.855, 1.200) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (1.117, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.482, 1.405) | li1 spacing 0.191 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.515, 1.190) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.950, 2.027) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.482, 1.405) | li1 spacing 0.191 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.257, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.937, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.450, 2.027) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nand2_1 | relaxed.li.3 | warning |  | li1 | (0.902, 1.405) | li1 spacing 0.177 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.145, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.145, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.145, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.730) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.205, 0.730) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.205, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.930, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.390) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.790, 0.390) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.570, 0.390) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.570, 0.730) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.930, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.730) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.790, 0.730) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.990, 0.730) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.990, 0.390) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.930, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.080, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.licon.14 | warning |  | licon_poly | (0.289, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.312, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.475, 0.985) | li1 spacing 0.197 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.520, 1.200) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.860, 1.200) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.475, 0.985) | li1 spacing 0.197 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.930, 0.522) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.258, 0.985) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.430, 0.522) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.865, 1.580) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.680, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (1.120, 0.985) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (1.120, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.li.3 | warning |  | li1 | (0.260, 2.542) | li1 spacing 0.185 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__nor2_1 | relaxed.poly.2 | warning |  | poly | (0.650, 1.837) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.5a | warning |  | licon_diff | (0.170, 2.180) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 2.330) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.5a | warning |  | licon_diff | (0.170, 1.810) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.5a | warning |  | licon_diff | (1.135, 2.465) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 1.990) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 1.650) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.5a | warning |  | licon_diff | (0.170, 0.380) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 0.530) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.8 | warning |  | licon_poly | (0.130, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.8 | warning |  | licon_poly | (1.055, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.8 | warning |  | licon_poly | (0.835, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.8 | warning |  | licon_poly | (1.685, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (1.022, 2.351) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.387, 0.380) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.592, 0.550) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (1.467, 1.650) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.817, 2.290) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (1.255, 2.360) | licon_diff to gate 0.070 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.592, 1.950) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.592, 2.290) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (1.467, 0.530) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.817, 0.550) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.817, 1.950) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (1.467, 2.330) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (1.467, 1.990) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.387, 1.810) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.11a | warning |  | licon_diff | (0.387, 2.180) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.14 | warning |  | licon_poly | (0.282, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.14 | warning |  | licon_poly | (1.553, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.licon.14 | warning |  | licon_poly | (0.945, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.842, 0.910) | li1 spacing 0.171 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.842, 0.910) | li1 spacing 0.171 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (1.355, 1.116) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.267, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.420, 1.037) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.765, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.232, 2.545) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.722, 0.175) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (1.580, 2.545) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.705, 2.545) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (1.325, 2.325) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (1.137, 2.110) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.455, 2.102) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.955, 2.325) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.610, 1.770) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.765, 1.605) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.525, 0.370) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.472, 0.560) | li1 spacing 0.182 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (0.472, 0.560) | li1 spacing 0.182 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (1.595, 0.905) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.li.3 | warning |  | li1 | (1.355, 0.595) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__a21oi_1 | relaxed.poly.2 | warning |  | poly | (1.185, 1.160) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.430) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 0.555) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.5a | warning |  | licon_diff | (0.740, 0.255) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.8 | warning |  | licon_poly | (0.780, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.8 | warning |  | licon_poly | (1.005, 1.160) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.8 | warning |  | licon_poly | (0.215, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.8 | warning |  | licon_poly | (1.710, 1.460) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (1.470, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (1.470, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (1.470, 0.555) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (1.050, 0.475) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.430) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (1.270, 0.475) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.11a | warning |  | licon_diff | (0.850, 0.371) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.14 | warning |  | licon_poly | (0.325, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.licon.14 | warning |  | licon_poly | (0.890, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.970, 1.415) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.875, 1.940) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.575, 1.210) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.400, 0.587) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.740, 0.530) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.477, 0.355) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.990, 0.377) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.225, 0.870) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.235, 0.175) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.405, 1.810) | li1 spacing 0.187 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.410, 1.475) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.130, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.500, 1.935) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.405, 1.810) | li1 spacing 0.187 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.622, 1.745) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.250, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (1.060, 1.192) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.li.3 | warning |  | li1 | (0.500, 1.203) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__o21ai_1 | relaxed.poly.2 | warning |  | poly | (0.650, 1.747) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (1.515, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (5.690, 2.300) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (1.515, 0.380) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (6.095, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (6.095, 1.630) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (7.165, 0.735) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (6.095, 1.985) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (6.115, 0.385) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (6.115, 0.725) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (1.205, 1.960) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 1.960) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (7.165, 0.395) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (7.155, 1.630) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (7.155, 1.970) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (1.205, 0.510) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (5.800, 0.450) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.510) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (1.205, 2.300) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.300) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.5a | warning |  | licon_diff | (7.155, 2.310) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (4.885, 1.630) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (1.455, 1.500) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (2.305, 0.760) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (2.935, 1.740) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (2.380, 0.980) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (2.465, 0.760) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (3.297, 0.820) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (3.457, 0.820) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (4.922, 1.850) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (5.820, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (4.265, 1.445) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (3.695, 1.520) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (0.730, 1.345) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (3.695, 1.300) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (0.355, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (3.399, 1.040) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (6.960, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (6.740, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (4.700, 0.870) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (0.135, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (4.265, 1.360) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (0.730, 1.125) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (2.347, 1.460) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (5.675, 1.740) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (4.485, 1.445) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (2.280, 1.240) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (2.187, 1.460) | poly enclosure of licon_poly 0.052 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.8 | warning |  | licon_poly | (2.187, 1.460) | poly enclosure of licon_poly 0.052 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.740, 1.790) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.330, 0.725) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 1.961) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.950, 0.735) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.315, 1.985) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.990, 1.961) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (5.472, 2.300) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.315, 1.630) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.790, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.940, 1.631) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.940, 1.970) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.990, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.520, 2.190) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (3.482, 0.420) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (3.805, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.530, 0.530) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (2.152, 2.300) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (4.587, 0.450) | licon_diff to gate 0.065 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (2.490, 0.449) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.950, 0.395) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (1.730, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.570, 2.220) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.790, 2.220) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (5.585, 0.450) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (4.077, 0.450) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.520, 1.790) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.330, 0.385) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (2.620, 2.275) | licon_diff to gate 0.070 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.509) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.740, 2.190) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.750, 0.530) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (4.480, 2.250) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.990, 0.509) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (1.930, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (4.700, 2.250) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (3.805, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (0.570, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (1.932, 0.450) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.940, 2.310) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (4.005, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (6.315, 2.340) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.11a | warning |  | licon_diff | (1.730, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (3.555, 0.860) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (3.375, 0.750) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (4.402, 0.830) | licon_poly to diff 0.205 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (6.055, 0.980) | licon_poly to diff 0.206 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (6.055, 0.980) | licon_poly to diff 0.206 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (2.225, 0.720) | licon_poly to diff 0.191 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (6.850, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (2.225, 0.720) | licon_poly to diff 0.191 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (4.590, 0.690) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.licon.14 | warning |  | licon_poly | (2.380, 0.690) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (4.385, 1.770) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (2.815, 1.970) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (4.385, 1.970) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (0.715, 1.770) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (0.715, 1.970) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (4.820, 1.430) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (2.815, 1.770) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (4.820, 1.630) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (1.110, 1.430) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (1.110, 1.630) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (2.300, 1.430) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.4 | warning |  | mcon | (2.300, 1.630) | met1 enclosure of mcon 0.030 um < kit 0.03 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.332, 1.040) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.485, 1.422) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.825, 1.110) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.075, 1.422) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (5.055, 1.350) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.317, 1.710) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.185, 1.837) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.525, 1.300) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.285, 1.190) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.735, 1.222) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.825, 1.400) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.992, 0.930) | li1 spacing 0.174 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (4.790, 0.620) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (7.020, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.100, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.910, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.142, 1.815) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.800, 2.022) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.997, 1.385) | li1 spacing 0.173 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.550, 1.170) | li1 spacing 0.192 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (5.400, 2.235) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (5.055, 1.015) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.915, 0.910) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.865, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.835, 2.105) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.627, 2.050) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.005, 1.570) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (5.395, 1.717) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.317, 0.890) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.550, 1.170) | li1 spacing 0.192 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.930, 2.300) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.992, 0.930) | li1 spacing 0.174 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.810, 0.500) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.142, 1.815) | li1 spacing 0.193 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (4.075, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (4.565, 1.567) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.460, 2.045) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (4.245, 2.050) | li1 spacing 0.192 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.260, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.927, 1.300) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (5.400, 2.278) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (4.205, 1.605) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.107, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.470, 0.497) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.860, 0.475) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.430, 2.300) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.790, 2.320) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.930, 0.405) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.762, 2.107) | li1 spacing 0.177 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.000, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.762, 2.107) | li1 spacing 0.177 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.627, 0.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.130, 0.770) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.865, 1.280) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.100, 1.325) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.865, 1.445) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.100, 1.107) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.035, 0.910) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.525, 2.097) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (4.245, 2.050) | li1 spacing 0.192 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (4.440, 0.450) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.185, 1.615) | li1 spacing 0.188 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.185, 1.850) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (0.430, 0.405) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.695, 1.155) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (5.400, 2.150) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (5.055, 1.660) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.585, 0.675) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.997, 1.385) | li1 spacing 0.173 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (4.810, 2.080) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.762, 0.610) | li1 spacing 0.174 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.205, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (3.865, 2.150) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (6.035, 0.910) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.537, 0.630) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.790, 0.455) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (1.762, 0.610) | li1 spacing 0.174 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.825, 1.025) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.li.3 | warning |  | li1 | (2.307, 0.450) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.2 | warning |  | met1 | (2.815, 1.677) | met1 spacing 0.155 um < kit 0.14 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.2 | warning |  | met1 | (0.912, 1.700) | met1 spacing 0.152 um < kit 0.14 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.2 | warning |  | met1 | (0.912, 1.700) | met1 spacing 0.152 um < kit 0.14 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.2 | warning |  | met1 | (1.110, 1.722) | met1 spacing 0.155 um < kit 0.14 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.2 | warning |  | met1 | (4.385, 1.677) | met1 spacing 0.155 um < kit 0.14 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.m1.2 | warning |  | met1 | (2.300, 1.722) | met1 spacing 0.155 um < kit 0.14 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (3.065, 1.080) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (5.677, 1.160) | poly spacing 0.235 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (2.550, 1.530) | poly spacing 0.228 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (2.550, 1.530) | poly spacing 0.228 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (2.010, 1.290) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (2.388, 1.110) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (2.010, 1.425) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (3.065, 1.290) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (2.010, 1.350) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (4.615, 1.590) | poly spacing 0.212 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (4.844, 1.500) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (4.615, 1.590) | poly spacing 0.212 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (0.567, 1.480) | poly spacing 0.225 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (3.535, 1.170) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (0.567, 0.990) | poly spacing 0.225 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (4.145, 1.172) | poly spacing 0.239 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (3.065, 1.005) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (4.145, 1.172) | poly spacing 0.239 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (2.749, 1.470) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (4.830, 0.870) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (0.567, 0.990) | poly spacing 0.225 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (4.565, 1.140) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (6.605, 1.325) | poly spacing 0.220 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (3.065, 1.740) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (6.610, 1.102) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (3.425, 1.410) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (0.567, 1.480) | poly spacing 0.225 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.poly.2 | warning |  | poly | (0.485, 1.235) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.difftap.3 | warning |  | diff | (1.360, 2.209) | diff spacing 0.270 um < kit 0.27 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.difftap.3 | warning |  | diff | (1.360, 0.445) | diff spacing 0.270 um < kit 0.27 + margin 0.03 um |
| sky130_fd_sc_hd__dfxtp_1 | relaxed.difftap.3 | warning |  | diff | (5.957, 0.505) | diff spacing 0.275 um < kit 0.27 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.5a | warning |  | licon_diff | (3.755, 0.455) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.475) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.785, 2.362) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.785, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (2.990, 0.870) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (2.895, 1.090) | poly enclosure of licon_poly 0.054 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (0.885, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.810, 0.980) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.105, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (2.430, 1.545) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (3.490, 1.545) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (3.270, 1.545) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (0.625, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (2.650, 1.545) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (0.405, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (2.290, 0.980) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (3.055, 1.090) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (2.070, 0.980) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.8 | warning |  | licon_poly | (2.895, 1.090) | poly enclosure of licon_poly 0.054 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.570, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.570, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (3.335, 2.040) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (3.340, 0.455) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.475) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.570, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.600, 0.455) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (3.540, 0.455) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (3.540, 2.040) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.570, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.licon.14 | warning |  | licon_poly | (0.515, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.850, 2.380) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.865, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.190, 1.725) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.190, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (2.880, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.190, 2.040) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (2.007, 1.870) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.895, 0.468) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.427, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.530, 1.300) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (2.710, 1.612) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.007, 0.910) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (2.127, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (2.350, 0.887) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.950, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (2.530, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.732, 0.570) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.430, 0.740) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.265, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.430, 0.370) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.627, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.387, 0.910) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.345, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.850, 1.895) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.530, 1.070) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.225, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (3.050, 2.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.535, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (2.715, 0.437) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (3.630, 1.535) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.510, 2.032) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.837, 2.210) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.685, 0.717) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.850, 1.980) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.427, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.190, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.530, 1.555) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (0.387, 0.910) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.li.3 | warning |  | li1 | (1.190, 1.640) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (1.940, 0.922) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (2.420, 0.905) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (1.940, 1.145) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (0.755, 1.160) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (3.260, 0.980) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (3.140, 1.545) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (2.300, 1.529) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (2.780, 1.842) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__mux2_1 | relaxed.poly.2 | warning |  | poly | (1.940, 0.980) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.195, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.195, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.5a | warning |  | licon_diff | (2.395, 2.290) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.5a | warning |  | licon_diff | (2.395, 1.950) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.5a | warning |  | licon_diff | (2.920, 1.510) | diff enclosure of licon_diff 0.050 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.195, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.5a | warning |  | licon_diff | (2.085, 2.290) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.5a | warning |  | licon_diff | (2.930, 0.862) | diff enclosure of licon_diff 0.045 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.8 | warning |  | licon_poly | (2.140, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.8 | warning |  | licon_poly | (0.400, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.8 | warning |  | licon_poly | (0.620, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.660, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.880, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.610, 0.500) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (2.810, 1.960) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.030, 1.950) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.410, 0.390) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.250, 1.950) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.030, 0.390) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.410, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.670, 2.290) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (2.590, 0.400) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.250, 2.290) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.450, 2.290) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (2.610, 1.950) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.250, 0.390) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.450, 1.950) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (2.610, 2.290) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.830, 0.500) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.670, 1.950) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (2.810, 1.626) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.870, 0.400) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.410, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.030, 2.290) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (2.810, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.870, 2.290) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.770, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.095, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.14 | warning |  | licon_poly | (0.510, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.licon.14 | warning |  | licon_poly | (2.250, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.760, 0.617) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.965, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.760, 0.702) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.760, 0.400) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (0.318, 0.565) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (0.550, 0.405) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (0.890, 0.405) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.140, 0.565) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.027, 0.570) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.420, 0.990) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (0.340, 1.305) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.020, 1.147) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (0.285, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (0.547, 0.910) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.420, 0.957) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.150, 2.295) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.725, 2.081) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.810, 2.295) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.980, 2.040) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.435, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.562, 1.700) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (0.755, 1.187) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.310, 2.177) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.140, 1.700) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.560, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.115, 1.360) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (1.475, 1.227) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (2.420, 1.345) | li1 spacing 0.175 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.li.3 | warning |  | li1 | (0.445, 1.700) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.poly.2 | warning |  | poly | (0.750, 1.160) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.poly.2 | warning |  | poly | (1.530, 1.160) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.poly.2 | warning |  | poly | (2.010, 1.160) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__xor2_1 | relaxed.difftap.3 | warning |  | diff | (2.240, 1.985) | diff spacing 0.270 um < kit 0.27 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | yield.single_licon1 | error | VGND | licon1 | (0.270, 1.290) | single licon1 joins poly to li1 on net VGND; a second cut fits (also with the relaxed margins) at (0.630, 1.275) |
| sky130_fd_sc_hd__decap_4 | yield.single_licon1 | error | VPWR | licon1 | (1.570, 1.110) | single licon1 joins poly to li1 on net VPWR; a second cut fits (also with the relaxed margins) at (1.210, 1.125) |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 1.830) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 1.830) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.510) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.5a | warning |  | licon_diff | (1.685, 0.510) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.11a | warning |  | licon_diff | (1.470, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 1.830) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.11a | warning |  | licon_diff | (1.470, 1.830) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.11a | warning |  | licon_diff | (1.470, 0.510) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.510) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.li.3 | warning |  | li1 | (1.327, 0.940) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.li.3 | warning |  | li1 | (0.512, 1.460) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.li.3 | warning |  | li1 | (0.920, 1.200) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.poly.2 | warning |  | poly | (0.605, 1.020) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.poly.2 | warning |  | poly | (0.920, 1.200) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__decap_4 | relaxed.poly.2 | warning |  | poly | (1.235, 1.380) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__conb_1 | relaxed.licon.8 | warning |  | licon_poly | (0.555, 2.335) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__conb_1 | relaxed.licon.8 | warning |  | licon_poly | (0.555, 0.680) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__conb_1 | relaxed.licon.8 | warning |  | licon_poly | (0.555, 0.340) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__conb_1 | relaxed.licon.8 | warning |  | licon_poly | (0.825, 1.995) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__conb_1 | relaxed.licon.8 | warning |  | licon_poly | (0.555, 1.995) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__conb_1 | relaxed.licon.8 | warning |  | licon_poly | (0.825, 0.660) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__conb_1 | relaxed.licon.8 | warning |  | licon_poly | (0.825, 0.320) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__conb_1 | relaxed.licon.8 | warning |  | licon_poly | (0.825, 2.335) | poly enclosure of licon_poly 0.060 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__conb_1 | relaxed.li.3 | warning |  | li1 | (0.690, 1.327) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__conb_1 | relaxed.li.3 | warning |  | li1 | (0.355, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__conb_1 | relaxed.li.3 | warning |  | li1 | (0.690, 0.500) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__conb_1 | relaxed.li.3 | warning |  | li1 | (0.387, 1.825) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__conb_1 | relaxed.li.3 | warning |  | li1 | (1.025, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__conb_1 | relaxed.li.3 | warning |  | li1 | (0.997, 0.830) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__conb_1 | relaxed.li.3 | warning |  | li1 | (0.690, 2.187) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__conb_1 | relaxed.poly.2 | warning |  | poly | (0.690, 1.360) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 0.530) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 0.445) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 2.300) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.5a | warning |  | licon_diff | (0.155, 1.895) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 2.300) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.5a | warning |  | licon_diff | (1.225, 1.960) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.8 | warning |  | licon_poly | (0.400, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.8 | warning |  | licon_poly | (0.620, 1.225) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.8 | warning |  | licon_poly | (1.220, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 2.300) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 1.895) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 2.300) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.370, 0.530) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 1.960) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 1.960) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.805, 2.300) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.805, 1.960) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (1.010, 0.445) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 0.380) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.licon.11a | warning |  | licon_diff | (0.805, 0.380) | licon_diff to gate 0.060 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.225, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.945, 0.360) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (1.120, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (1.120, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.340, 1.225) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.435, 0.360) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (1.066, 1.445) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.742, 1.790) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.442, 0.697) | li1 spacing 0.195 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.440, 2.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.390, 1.475) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.230, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (1.066, 0.895) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.447, 1.632) | li1 spacing 0.185 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.390, 1.475) | li1 spacing 0.184 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.945, 2.170) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.li.3 | warning |  | li1 | (0.742, 0.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.poly.2 | warning |  | poly | (0.740, 1.005) | poly spacing 0.220 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.poly.2 | warning |  | poly | (0.740, 1.445) | poly spacing 0.220 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.poly.2 | warning |  | poly | (0.740, 1.005) | poly spacing 0.220 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.poly.2 | warning |  | poly | (0.755, 1.225) | poly spacing 0.220 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__clkbuf_1 | relaxed.poly.2 | warning |  | poly | (0.740, 1.445) | poly spacing 0.220 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.295, 0.335) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.295, 2.362) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.510, 2.339) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.750, 2.129) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.550, 2.129) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.510, 2.000) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.710, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.970, 2.129) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.550, 0.521) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.510, 0.381) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.260, 0.980) | licon_poly to diff 0.192 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.260, 0.980) | licon_poly to diff 0.192 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__and2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.700, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.665, 0.630) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.570, 0.347) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.420, 1.200) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.360, 0.630) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.925, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.715, 1.830) | li1 spacing 0.188 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.660, 2.221) | li1 spacing 0.190 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (0.530, 0.990) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.420, 1.147) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.880, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.975, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (0.650, 2.130) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.400, 1.830) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.165, 0.990) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.715, 1.830) | li1 spacing 0.188 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.li.3 | warning |  | li1 | (1.420, 1.325) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__and2_1 | relaxed.poly.2 | warning |  | poly | (1.430, 1.160) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.835, 0.730) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.835, 0.390) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.360, 1.660) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.915, 2.340) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.205, 2.260) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.205, 1.955) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.5a | warning |  | licon_diff | (0.300, 0.430) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.5a | warning |  | licon_diff | (1.915, 2.000) | diff enclosure of licon_diff 0.040 um < kit 0.04 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.8 | warning |  | licon_poly | (0.985, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.8 | warning |  | licon_poly | (1.205, 1.160) | poly enclosure of licon_poly 0.050 um < kit 0.05 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.420, 1.920) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.575, 1.660) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.420, 2.260) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.620, 0.730) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.715, 0.430) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.417, 0.430) | licon_diff to gate 0.055 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.935, 0.430) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (0.515, 0.430) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.11a | warning |  | licon_diff | (1.620, 0.390) | licon_diff to gate 0.050 um < kit 0.05 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.182, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.182, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.licon.14 | warning |  | licon_poly | (1.610, 0.980) | licon_poly to diff 0.190 um < kit 0.19 + margin 0.02 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.585, 0.880) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.925, 0.880) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.585, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.780, 1.330) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.310, 1.750) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.925, 1.160) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.480, 0.425) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.670, 1.755) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.142, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.227, 0.680) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.662, 0.910) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.580, 0.430) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.385, 1.410) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.925, 1.045) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.872, 0.170) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.322, 0.680) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.810, 0.175) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.560, 2.202) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.980, 0.680) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.585, 1.045) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (0.980, 0.680) | li1 spacing 0.180 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.li.3 | warning |  | li1 | (1.912, 2.550) | li1 spacing 0.170 um < kit 0.17 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.poly.2 | warning |  | poly | (0.855, 1.457) | poly spacing 0.210 um < kit 0.21 + margin 0.03 um |
| sky130_fd_sc_hd__or2_1 | relaxed.poly.2 | warning |  | poly | (1.337, 1.160) | poly spacing 0.215 um < kit 0.21 + margin 0.03 um |
