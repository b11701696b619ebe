# pollen-audit abut

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 332 | 6636 | 0 | 349.9 |

Inputs: `gds` = `$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds`, `lef` = `$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef`, `cells` = `all`, `tap_spacing_um` = `14.0 (default (sky130hd/hs platforms' tapcell -distance 14))`, `depth_um` = `1.0`, `drc` = `True`, `contract` = `True`, `report_only` = `True`, `site` = `0.46 x 2.72 um (SITE unithd from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef)`

## Tap reach (tap sky130_fd_sc_hdll__tap_1 every 14.0 um; worst 10)

| cell | max diff-to-tap distance (um) |
|---|---|
| sky130_fd_sc_hdll__muxb4to1_4 | 12.89 |
| sky130_fd_sc_hdll__muxb8to1_2 | 12.89 |
| sky130_fd_sc_hdll__isobufsrc_16 | 9.35 |
| sky130_fd_sc_hdll__mux2_16 | 9.35 |
| sky130_fd_sc_hdll__muxb8to1_1 | 8.65 |
| sky130_fd_sc_hdll__mux2_12 | 8.43 |
| sky130_fd_sc_hdll__sedfxbp_2 | 8.43 |
| sky130_fd_sc_hdll__nor4_8 | 8.20 |
| sky130_fd_sc_hdll__nand2_16 | 7.96 |
| sky130_fd_sc_hdll__sdfbbp_1 | 7.96 |

## Pairs and seams

| item | value |
|---|---|
| cells in the pair check (row height) | 328 |
| ordered pairs | 107584 |
| pair placements required (side by side in every row orientation pair a placer can make, stacked in every orientation combination of alternate rows; SYMMETRY Y allows MY/R180) | 1721344 |
| pair placements checked | 1721344 |
| required pair placements not checked | 0 |
| of them side by side / stacked | 860672 / 860672 |
| proved clean by the abutment contract for every rule (abut.Contract) | 665246 |
| proved for all but some rules, those checked on the seam drawn with their layers | 1032712 |
| of them checked for the rules on li1 | 4200 |
| of them checked for the rules on mcon | 805812 |
| of them checked for the rules on met3 | 2 |
| of them checked for the rules on met5 | 64 |
| of them checked for the rules on npc | 193708 |
| of them checked for the rules on nsdm | 20576 |
| of them checked for the rules on nsdm+psdm | 161920 |
| of them checked for the rules on nwell | 4050 |
| of them checked for the rules on poly | 12448 |
| of them checked for the rules on psdm | 161920 |
| of them checked for the rules on via4 | 2 |
| checked in full (a cell draws beyond the edge where the neighbour has no such shape, or --no-contract) | 23386 |
| classes of equal edge sections (one representative seam of each checked in full) | 5534 |
| distinct right/left/top/bottom edge profiles | 4954 |
| distinct seams checked (side by side) | 4392 |
| distinct seams checked (alternate rows) | 19579 |
| pair classification time (s) | 161.36 |
| seam geometry + DRC time (s) | 186.19 |
| total run time (s) | 349.07 |

## Notes

- Site and row: 0.46 x 2.72 um from SITE unithd from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef.
- Pairs: 328^2 ordered pairs in up to 8 side-by-side orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY in an R0 row; MX|MX, MX|R180, R180|MX, R180|R180 in an MX row) and 8 stackings (R0 or MY under MX or R180, sharing VPWR; MX or R180 under R0 or MY, sharing VGND) = 1721344 placements. Each is first tested rule by rule against the abutment contract (abut.Contract): 665246 are proved for every rule, 1032712 for all but some rules, which are checked on the seam drawn with those rules' layers, and 23386 are checked in full; with one representative of each of the 5534 classes of equal edge sections checked in full too, that is 23971 distinct seams (edge profiles of the mask layers, max(1.0 um, the layer's rule reach) deep, hashed; seams equal under flip about X or swap of sides merged).
- The contract is a proof that the seam adds no violation when each cell is clean alone (the cells' own DRC is the sign-off's business, not this check's): rule distances are the kit deck's (abut.SPACE_UM, SEPARATION_UM; a mask layer without a known rule interacts at any distance and sends its pairs to the full check).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 23971 seam windows and 6240 half windows in 152.9 s; 710854 markers, 6627 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).
- 4 cells taller than one row (sky130_fd_sc_hdll__muxb16to1_1, sky130_fd_sc_hdll__muxb16to1_2, sky130_fd_sc_hdll__muxb16to1_4, sky130_fd_sc_hdll__muxb8to1_4) are checked for the per-cell rules only, not in pairs.

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| abut.outline | error | 1 | 1 |
| abut.corner.met4 | error | 4 | 4 |
| abut.corner.met5 | error | 4 | 4 |
| abut.drc.poly.2 | error | 6573 | 25 |
| abut.drc.npc.2 | error | 9 | 9 |
| abut.drc.m5.2 | error | 13 | 13 |
| abut.drc.m5.1 | error | 8 | 8 |
| abut.drc.via4.2 | error | 11 | 11 |
| abut.drc.m3.2 | error | 4 | 4 |
| abut.drc.via3.2 | error | 1 | 1 |
| abut.drc.via4.1_b | error | 8 | 8 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__muxb8to1_4 | abut.outline | error |  |  | (-0.010, 0.000) | GDS areaid.standardc 81/4 outline (-0.01, 0; 24.83, 5.44) is moved by (-0.01, +0) um from where the LEF places the macro (0, 0; 24.84, 5.44: SIZE at -ORIGIN); the checks use the LEF box |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__probec_p_8 | abut.corner.met4 | error |  | met4 |  | four cells at a VPWR corner: met4 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hdll__a2bb2o_1(MX) UR=sky130_fd_sc_hdll__probec_p_8(R180) LL=sky130_fd_sc_hdll__probec_p_8(R0) LR=sky130_fd_sc_hdll__a2bb2o_1(R0); 429025 such placements |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__a2bb2o_1 | abut.corner.met4 | error |  | met4 |  | four cells at a VPWR corner: met4 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hdll__probec_p_8(MX) UR=sky130_fd_sc_hdll__a2bb2o_1(MX) LL=sky130_fd_sc_hdll__a2bb2o_1(R0) LR=sky130_fd_sc_hdll__probec_p_8(MY); 429025 such placements |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__probec_p_8 | abut.corner.met5 | error |  | met5 |  | four cells at a VPWR corner: met5 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hdll__a2bb2o_1(MX) UR=sky130_fd_sc_hdll__probec_p_8(R180) LL=sky130_fd_sc_hdll__probec_p_8(R0) LR=sky130_fd_sc_hdll__a2bb2o_1(R0); 429025 such placements |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__a2bb2o_1 | abut.corner.met5 | error |  | met5 |  | four cells at a VPWR corner: met5 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hdll__probec_p_8(MX) UR=sky130_fd_sc_hdll__a2bb2o_1(MX) LL=sky130_fd_sc_hdll__a2bb2o_1(R0) LR=sky130_fd_sc_hdll__probec_p_8(MY); 429025 such placements |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__probec_p_8 | abut.corner.met4 | error |  | met4 |  | four cells at a VGND corner: met4 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hdll__a2bb2o_1(R0) UR=sky130_fd_sc_hdll__probec_p_8(MY) LL=sky130_fd_sc_hdll__probec_p_8(MX) LR=sky130_fd_sc_hdll__a2bb2o_1(MX); 429025 such placements |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__a2bb2o_1 | abut.corner.met4 | error |  | met4 |  | four cells at a VGND corner: met4 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hdll__probec_p_8(R0) UR=sky130_fd_sc_hdll__a2bb2o_1(R0) LL=sky130_fd_sc_hdll__a2bb2o_1(MX) LR=sky130_fd_sc_hdll__probec_p_8(R180); 429025 such placements |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__probec_p_8 | abut.corner.met5 | error |  | met5 |  | four cells at a VGND corner: met5 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hdll__a2bb2o_1(R0) UR=sky130_fd_sc_hdll__probec_p_8(MY) LL=sky130_fd_sc_hdll__probec_p_8(MX) LR=sky130_fd_sc_hdll__a2bb2o_1(MX); 429025 such placements |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__a2bb2o_1 | abut.corner.met5 | error |  | met5 |  | four cells at a VGND corner: met5 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hdll__probec_p_8(R0) UR=sky130_fd_sc_hdll__a2bb2o_1(R0) LL=sky130_fd_sc_hdll__a2bb2o_1(MX) LR=sky130_fd_sc_hdll__probec_p_8(R180); 429025 such placements |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_1 | abut.drc.poly.2 | error |  |  | (3.532, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_1 R0 under sky130_fd_sc_hdll__muxb4to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|MX, R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_1 | abut.drc.poly.2 | error |  |  | (3.612, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_1 MY under sky130_fd_sc_hdll__muxb4to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|MX, MY\|R180, R0\|R180) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_1 | abut.drc.poly.2 | error |  |  | (1.077, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_1 MY under sky130_fd_sc_hdll__muxb4to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|MX, MY\|R180, R0\|R180) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_2 | abut.drc.poly.2 | error |  |  | (0.495, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 MX under sky130_fd_sc_hdll__muxb4to1_2 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MX\|R0, MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_2 | abut.drc.poly.2 | error |  |  | (0.495, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 MX under sky130_fd_sc_hdll__muxb4to1_2 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|R0) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_2 | abut.drc.poly.2 | error |  |  | (0.600, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 R180 under sky130_fd_sc_hdll__muxb4to1_2 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R180\|R0, R180\|MY, MX\|MY) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_2 | abut.drc.poly.2 | error |  |  | (0.600, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 R180 under sky130_fd_sc_hdll__muxb4to1_2 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R180\|R0, R180\|MY, MX\|MY) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_4 | abut.drc.poly.2 | error |  |  | (0.495, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 MX under sky130_fd_sc_hdll__muxb4to1_4 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MX\|R0, MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_4 | abut.drc.poly.2 | error |  |  | (1.510, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 MX under sky130_fd_sc_hdll__muxb4to1_4 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MX\|R0, MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_4 | abut.drc.poly.2 | error |  |  | (1.510, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 MX under sky130_fd_sc_hdll__muxb4to1_4 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|R0) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_4 | abut.drc.poly.2 | error |  |  | (0.495, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 MX under sky130_fd_sc_hdll__muxb4to1_4 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|R0) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_4 | abut.drc.poly.2 | error |  |  | (0.600, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 R180 under sky130_fd_sc_hdll__muxb4to1_4 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R180\|R0, R180\|MY, MX\|MY) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_4 | abut.drc.poly.2 | error |  |  | (0.600, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 R180 under sky130_fd_sc_hdll__muxb4to1_4 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R180\|R0, R180\|MY, MX\|MY) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_4 | abut.drc.poly.2 | error |  |  | (1.520, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 R180 under sky130_fd_sc_hdll__muxb4to1_4 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R180\|R0, R180\|MY, MX\|MY) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb8to1_1 | abut.drc.poly.2 | error |  |  | (3.532, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_1 R0 under sky130_fd_sc_hdll__muxb8to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|MX, R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb8to1_1 | abut.drc.poly.2 | error |  |  | (3.532, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_1 R0 under sky130_fd_sc_hdll__muxb8to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MX) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb8to1_1 | abut.drc.poly.2 | error |  |  | (1.077, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_1 MY under sky130_fd_sc_hdll__muxb8to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|MX, MY\|R180, R0\|R180) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb8to1_1 | abut.drc.poly.2 | error |  |  | (3.612, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_1 MY under sky130_fd_sc_hdll__muxb8to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|MX, MY\|R180, R0\|R180) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb8to1_2 | abut.drc.poly.2 | error |  |  | (0.495, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 MX under sky130_fd_sc_hdll__muxb8to1_2 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MX\|R0, MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb8to1_2 | abut.drc.poly.2 | error |  |  | (0.600, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 R180 under sky130_fd_sc_hdll__muxb8to1_2 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R180\|R0, R180\|MY, MX\|MY) |
| sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb8to1_2 | abut.drc.poly.2 | error |  |  | (0.600, -0.005) | stacked, sharing VGND: sky130_fd_sc_hdll__a2bb2o_1 R180 under sky130_fd_sc_hdll__muxb8to1_2 R0: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R180\|R0, R180\|MY, MX\|MY) |
| sky130_fd_sc_hdll__a2bb2o_2\|sky130_fd_sc_hdll__muxb4to1_1 | abut.drc.poly.2 | error |  |  | (3.552, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_2 R0 under sky130_fd_sc_hdll__muxb4to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|MX, R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__a2bb2o_2\|sky130_fd_sc_hdll__muxb4to1_1 | abut.drc.poly.2 | error |  |  | (1.000, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_2 R0 under sky130_fd_sc_hdll__muxb4to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|MX, R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__a2bb2o_2\|sky130_fd_sc_hdll__muxb4to1_1 | abut.drc.poly.2 | error |  |  | (1.047, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_2 MY under sky130_fd_sc_hdll__muxb4to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|MX, MY\|R180, R0\|R180) |
| sky130_fd_sc_hdll__a2bb2o_2\|sky130_fd_sc_hdll__muxb4to1_1 | abut.drc.poly.2 | error |  |  | (3.600, -0.003) | stacked, sharing VPWR: sky130_fd_sc_hdll__a2bb2o_2 MY under sky130_fd_sc_hdll__muxb4to1_1 MX: kit DRC poly.2 : min. poly spacing : 0.21um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|MX, MY\|R180, R0\|R180) |
| sky130_fd_sc_hdll__a21boi_2\|sky130_fd_sc_hdll__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side MY\|R0 (sky130_fd_sc_hdll__a21boi_2 MY left of sky130_fd_sc_hdll__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 7 other pair placements with the same edge profiles; orientations MY\|R0, MY\|MY, R180\|MX, R180\|R180, R0\|R0, MX\|MX) |
| sky130_fd_sc_hdll__a21boi_2\|sky130_fd_sc_hdll__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side MY\|R0 (sky130_fd_sc_hdll__a21boi_2 MY left of sky130_fd_sc_hdll__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hdll__and3_1\|sky130_fd_sc_hdll__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side MY\|R0 (sky130_fd_sc_hdll__and3_1 MY left of sky130_fd_sc_hdll__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 7 other pair placements with the same edge profiles; orientations MY\|R0, MY\|MY, R180\|MX, R180\|R180, R0\|R0, MX\|MX) |
| sky130_fd_sc_hdll__and3_1\|sky130_fd_sc_hdll__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side MY\|R0 (sky130_fd_sc_hdll__and3_1 MY left of sky130_fd_sc_hdll__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hdll__conb_1\|sky130_fd_sc_hdll__a21boi_2 | abut.drc.npc.2 | error |  |  | (-0.128, 0.780) | side by side R0\|R0 (sky130_fd_sc_hdll__conb_1 R0 left of sky130_fd_sc_hdll__a21boi_2 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX) |
| sky130_fd_sc_hdll__conb_1\|sky130_fd_sc_hdll__and3_1 | abut.drc.npc.2 | error |  |  | (-0.128, 0.780) | side by side R0\|R0 (sky130_fd_sc_hdll__conb_1 R0 left of sky130_fd_sc_hdll__and3_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX) |
| sky130_fd_sc_hdll__conb_1\|sky130_fd_sc_hdll__mux2_1 | abut.drc.npc.2 | error |  |  | (-0.128, 0.805) | side by side R0\|MY (sky130_fd_sc_hdll__conb_1 R0 left of sky130_fd_sc_hdll__mux2_1 MY): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 7 other pair placements with the same edge profiles; orientations R0\|MY, MY\|MY, MX\|R180, R180\|R180, R0\|R0, MX\|MX) |
| sky130_fd_sc_hdll__conb_1\|sky130_fd_sc_hdll__mux2_1 | abut.drc.npc.2 | error |  |  | (-0.128, 0.805) | side by side R0\|MY (sky130_fd_sc_hdll__conb_1 R0 left of sky130_fd_sc_hdll__mux2_1 MY): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__mux2_1\|sky130_fd_sc_hdll__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.805) | side by side R0\|R0 (sky130_fd_sc_hdll__mux2_1 R0 left of sky130_fd_sc_hdll__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probe_p_8 | abut.drc.m5.2 | error |  |  | (2.760, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 R0 under sky130_fd_sc_hdll__probe_p_8 MX: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MX, MX\|R0) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probe_p_8 | abut.drc.m5.2 | error |  |  | (2.990, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 R0 under sky130_fd_sc_hdll__probe_p_8 R180: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|R180, MY\|MX, MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probe_p_8 | abut.drc.m5.2 | error |  |  | (3.220, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 MY under sky130_fd_sc_hdll__probe_p_8 R180: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R180, R180\|MY) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (4.315, -0.520) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 MX: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MX) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.1 | error |  |  | (1.435, -0.607) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC m5.1 : min. m5 width : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.1 | error |  |  | (3.745, -0.749) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC m5.1 : min. m5 width : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.1 | error |  |  | (2.235, -0.749) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 MY under sky130_fd_sc_hdll__probec_p_8 MX: kit DRC m5.1 : min. m5 width : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|MX, R0\|R180) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.1 | error |  |  | (4.545, -0.607) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 MY under sky130_fd_sc_hdll__probec_p_8 MX: kit DRC m5.1 : min. m5 width : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|MX, R0\|R180) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (1.665, -0.520) | stacked, sharing VPWR: sky130_fd_sc_hdll__probe_p_8 MY under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R180) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (4.315, -0.520) | stacked, sharing VGND: sky130_fd_sc_hdll__probe_p_8 MX under sky130_fd_sc_hdll__probec_p_8 R0: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|R0) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (1.210, -0.742) | stacked, sharing VGND: sky130_fd_sc_hdll__probe_p_8 MX under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.1 | error |  |  | (1.435, -0.607) | stacked, sharing VGND: sky130_fd_sc_hdll__probe_p_8 MX under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC m5.1 : min. m5 width : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.1 | error |  |  | (3.745, -0.749) | stacked, sharing VGND: sky130_fd_sc_hdll__probe_p_8 MX under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC m5.1 : min. m5 width : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (4.770, -0.742) | stacked, sharing VGND: sky130_fd_sc_hdll__probe_p_8 R180 under sky130_fd_sc_hdll__probec_p_8 R0: kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations R180\|R0, MX\|MY) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.1 | error |  |  | (2.235, -0.749) | stacked, sharing VGND: sky130_fd_sc_hdll__probe_p_8 R180 under sky130_fd_sc_hdll__probec_p_8 R0: kit DRC m5.1 : min. m5 width : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R180\|R0, MX\|MY) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.1 | error |  |  | (4.545, -0.607) | stacked, sharing VGND: sky130_fd_sc_hdll__probe_p_8 R180 under sky130_fd_sc_hdll__probec_p_8 R0: kit DRC m5.1 : min. m5 width : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R180\|R0, MX\|MY) |
| sky130_fd_sc_hdll__probe_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (1.665, -0.520) | stacked, sharing VGND: sky130_fd_sc_hdll__probe_p_8 R180 under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R180\|MY) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m3.2 | error |  |  | (0.000, 2.720) | side by side R0\|MY (sky130_fd_sc_hdll__probec_p_8 R0 left of sky130_fd_sc_hdll__probec_p_8 MY): kit DRC m3.2 : min. m3 spacing : 0.3um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m3.2 | error |  |  | (0.000, 0.000) | side by side R0\|MY (sky130_fd_sc_hdll__probec_p_8 R0 left of sky130_fd_sc_hdll__probec_p_8 MY): kit DRC m3.2 : min. m3 spacing : 0.3um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (0.000, 3.025) | side by side R0\|MY (sky130_fd_sc_hdll__probec_p_8 R0 left of sky130_fd_sc_hdll__probec_p_8 MY): kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (0.000, -0.305) | side by side R0\|MY (sky130_fd_sc_hdll__probec_p_8 R0 left of sky130_fd_sc_hdll__probec_p_8 MY): kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m3.2 | error |  |  | (0.000, 2.720) | side by side R0\|MY (sky130_fd_sc_hdll__probec_p_8 R0 left of sky130_fd_sc_hdll__probec_p_8 MY): kit DRC m3.2 : min. m3 spacing : 0.3um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m3.2 | error |  |  | (0.000, 0.000) | side by side R0\|MY (sky130_fd_sc_hdll__probec_p_8 R0 left of sky130_fd_sc_hdll__probec_p_8 MY): kit DRC m3.2 : min. m3 spacing : 0.3um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (0.000, -0.305) | side by side R0\|MY (sky130_fd_sc_hdll__probec_p_8 R0 left of sky130_fd_sc_hdll__probec_p_8 MY): kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (0.000, 3.025) | side by side R0\|MY (sky130_fd_sc_hdll__probec_p_8 R0 left of sky130_fd_sc_hdll__probec_p_8 MY): kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MY, MX\|R180) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via3.2 | error |  |  | (0.000, 1.190) | side by side MY\|R0 (sky130_fd_sc_hdll__probec_p_8 MY left of sky130_fd_sc_hdll__probec_p_8 R0): kit DRC via3.2 : min. via3 spacing : 0.2um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (0.000, 1.360) | side by side MY\|R0 (sky130_fd_sc_hdll__probec_p_8 MY left of sky130_fd_sc_hdll__probec_p_8 R0): kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.1_b | error |  |  | (5.120, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 MX: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.1_b | error |  |  | (5.920, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 MX: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (-0.050, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 MX: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (6.025, 0.594) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (-0.045, -0.594) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (2.990, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 R0 under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R180, MY\|MX) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.1_b | error |  |  | (0.060, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 MY under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.1_b | error |  |  | (0.860, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 MY under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (6.030, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hdll__probec_p_8 MY under sky130_fd_sc_hdll__probec_p_8 R180: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.1_b | error |  |  | (5.120, 0.000) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 MX under sky130_fd_sc_hdll__probec_p_8 R0: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.1_b | error |  |  | (5.920, 0.000) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 MX under sky130_fd_sc_hdll__probec_p_8 R0: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (-0.050, 0.000) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 MX under sky130_fd_sc_hdll__probec_p_8 R0: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (6.025, 0.594) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 MX under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.2 | error |  |  | (-0.045, -0.594) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 MX under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (2.990, 0.000) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 MX under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|MY, R180\|R0) |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.1_b | error |  |  | (0.060, 0.000) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 R180 under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.via4.1_b | error |  |  | (0.860, 0.000) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 R180 under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hdll__probec_p_8\|sky130_fd_sc_hdll__probec_p_8 | abut.drc.m5.2 | error |  |  | (6.030, 0.000) | stacked, sharing VGND: sky130_fd_sc_hdll__probec_p_8 R180 under sky130_fd_sc_hdll__probec_p_8 MY: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam |
