# pollen-audit abut

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 20 | 0 | 0 | 15.28 |

Inputs: `gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `lef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, `cells` = `sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__o21ai_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__or2_1`, `tap_spacing_um` = `26.88`, `depth_um` = `1.0`, `drc` = `True`, `report_only` = `True`, `site` = `0.46 x 2.72 um (SITE unithd from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef)`

## Tap reach (tap sky130_fd_sc_hd__tapvpwrvgnd_1 every 26.88 um; worst 10)

| cell | max diff-to-tap distance (um) |
|---|---|
| sky130_fd_sc_hd__inv_1 | 13.36 |
| sky130_fd_sc_hd__inv_2 | 13.36 |
| sky130_fd_sc_hd__inv_4 | 13.36 |
| sky130_fd_sc_hd__buf_1 | 13.36 |
| sky130_fd_sc_hd__buf_2 | 13.36 |
| sky130_fd_sc_hd__nand2_1 | 13.36 |
| sky130_fd_sc_hd__nor2_1 | 13.36 |
| sky130_fd_sc_hd__a21oi_1 | 13.36 |
| sky130_fd_sc_hd__o21ai_1 | 13.36 |
| sky130_fd_sc_hd__dfxtp_1 | 13.36 |

## Pairs and seams

| item | value |
|---|---|
| cells in the pair check (row height) | 20 |
| ordered pairs | 400 |
| pair placements required (side by side in every row orientation pair a placer can make, stacked in every orientation combination of alternate rows; SYMMETRY Y allows MY/R180) | 6400 |
| pair placements checked | 6400 |
| required pair placements not checked | 0 |
| of them side by side / stacked | 3200 / 3200 |
| distinct right/left/top/bottom edge profiles | 320 |
| distinct seams (side by side) | 820 |
| distinct seams (alternate rows) | 1640 |
| seam geometry + DRC time (s) | 14.92 |
| total run time (s) | 15.21 |

## Notes

- Site and row: 0.46 x 2.72 um from SITE unithd from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef.
- Pairs: 20^2 ordered pairs in up to 8 side-by-side orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY in an R0 row; MX|MX, MX|R180, R180|MX, R180|R180 in an MX row) and 8 stackings (R0 or MY under MX or R180, sharing VPWR; MX or R180 under R0 or MY, sharing VGND) = 6400 placements reduced to 2460 distinct seams (edge profiles 1.0 um deep, hashed; seams equal under flip about X or swap of sides merged).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 2460 seam windows and 240 half windows in 7.8 s; 18619 markers, 0 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).

## Findings

None.
