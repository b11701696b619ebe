# pollen-audit abut

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 390 | 0 | 0 | 281.61 |

Inputs: `gds` = `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, `lef` = `$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef`, `cells` = `all`, `tap_spacing_um` = `14.0 ($FLOW_HOME/platforms/sky130hs/tapcell.tcl (-distance))`, `depth_um` = `1.0`, `drc` = `True`, `contract` = `True`, `report_only` = `True`, `site` = `0.48 x 3.33 um (SITE unit from sky130_fd_sc_hs.tlef)`

## Tap reach (tap sky130_fd_sc_hs__tap_1 every 14.0 um; worst 10)

| cell | max diff-to-tap distance (um) |
|---|---|
| sky130_fd_sc_hs__sdfbbn_2 | 9.27 |
| sky130_fd_sc_hs__sdfsbp_2 | 8.97 |
| sky130_fd_sc_hs__sedfxbp_2 | 8.79 |
| sky130_fd_sc_hs__mux4_4 | 8.55 |
| sky130_fd_sc_hs__sdfbbn_1 | 8.55 |
| sky130_fd_sc_hs__sedfxtp_4 | 8.55 |
| sky130_fd_sc_hs__sedfxbp_1 | 8.31 |
| sky130_fd_sc_hs__sedfxtp_2 | 8.31 |
| sky130_fd_sc_hs__sdfbbp_1 | 8.07 |
| sky130_fd_sc_hs__sdfstp_4 | 8.07 |

## Pairs and seams

| item | value |
|---|---|
| cells in the pair check (row height) | 390 |
| ordered pairs | 152100 |
| pair placements required (side by side in every row orientation pair a placer can make, stacked in every orientation combination of alternate rows; SYMMETRY Y allows MY/R180) | 2433600 |
| pair placements checked | 2433600 |
| required pair placements not checked | 0 |
| of them side by side / stacked | 1216800 / 1216800 |
| proved clean by the abutment contract for every rule (abut.Contract) | 346776 |
| proved for all but some rules, those checked on the seam drawn with their layers | 2086824 |
| of them checked for the rules on mcon | 1158320 |
| of them checked for the rules on npc | 859004 |
| of them checked for the rules on nsdm | 90864 |
| of them checked for the rules on nsdm+psdm | 402608 |
| of them checked for the rules on psdm | 402608 |
| checked in full (a cell draws beyond the edge where the neighbour has no such shape, or --no-contract) | 0 |
| classes of equal edge sections (one representative seam of each checked in full) | 24938 |
| distinct right/left/top/bottom edge profiles | 6052 |
| distinct seams checked (side by side) | 82378 |
| distinct seams checked (alternate rows) | 1752 |
| pair classification time (s) | 187.07 |
| seam geometry + DRC time (s) | 92.26 |
| total run time (s) | 280.97 |

## Notes

- Site and row: 0.48 x 3.33 um from SITE unit from sky130_fd_sc_hs.tlef.
- Pairs: 390^2 ordered pairs in up to 8 side-by-side orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY in an R0 row; MX|MX, MX|R180, R180|MX, R180|R180 in an MX row) and 8 stackings (R0 or MY under MX or R180, sharing VPWR; MX or R180 under R0 or MY, sharing VGND) = 2433600 placements. Each is first tested rule by rule against the abutment contract (abut.Contract): 346776 are proved for every rule, 2086824 for all but some rules, which are checked on the seam drawn with those rules' layers, and 0 are checked in full; with one representative of each of the 24938 classes of equal edge sections checked in full too, that is 84130 distinct seams (edge profiles of the mask layers, max(1.0 um, the layer's rule reach) deep, hashed; seams equal under flip about X or swap of sides merged).
- The contract is a proof that the seam adds no violation when each cell is clean alone (the cells' own DRC is the sign-off's business, not this check's): rule distances are the kit deck's (abut.SPACE_UM, SEPARATION_UM; a mask layer without a known rule interacts at any distance and sends its pairs to the full check).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 84130 seam windows and 2172 half windows in 65.4 s; 152772 markers, 0 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).
- 0 cells taller than one row (-) are checked for the per-cell rules only, not in pairs.

## Findings

None.
