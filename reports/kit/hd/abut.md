# pollen-audit abut

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 437 | 97 | 0 | 352.67 |

Inputs: `gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `lef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, `cells` = `all`, `tap_spacing_um` = `14.0 ($FLOW_HOME/platforms/sky130hd/tapcell.tcl (-distance))`, `depth_um` = `1.0`, `drc` = `True`, `contract` = `True`, `report_only` = `True`, `site` = `0.46 x 2.72 um (SITE unithd from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef)`

## Tap reach (tap sky130_fd_sc_hd__tap_1 every 14.0 um; worst 10)

| cell | max diff-to-tap distance (um) |
|---|---|
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 8.43 |
| sky130_fd_sc_hd__sdfbbn_2 | 7.74 |
| sky130_fd_sc_hd__sedfxbp_2 | 7.74 |
| sky130_fd_sc_hd__sedfxtp_4 | 7.50 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | 7.28 |
| sky130_fd_sc_hd__sdfbbn_1 | 7.28 |
| sky130_fd_sc_hd__sdfbbp_1 | 7.28 |
| sky130_fd_sc_hd__sdfsbp_2 | 7.28 |
| sky130_fd_sc_hd__sedfxbp_1 | 7.28 |
| sky130_fd_sc_hd__sdfstp_4 | 7.04 |

## Pairs and seams

| item | value |
|---|---|
| cells in the pair check (row height) | 430 |
| ordered pairs | 184900 |
| pair placements required (side by side in every row orientation pair a placer can make, stacked in every orientation combination of alternate rows; SYMMETRY Y allows MY/R180) | 2958400 |
| pair placements checked | 2958400 |
| required pair placements not checked | 0 |
| of them side by side / stacked | 1479200 / 1479200 |
| proved clean by the abutment contract for every rule (abut.Contract) | 1160942 |
| proved for all but some rules, those checked on the seam drawn with their layers | 1783700 |
| of them checked for the rules on mcon | 1395328 |
| of them checked for the rules on met5 | 72 |
| of them checked for the rules on npc | 316772 |
| of them checked for the rules on nsdm | 33880 |
| of them checked for the rules on nsdm+psdm | 353328 |
| of them checked for the rules on psdm | 353328 |
| checked in full (a cell draws beyond the edge where the neighbour has no such shape, or --no-contract) | 13758 |
| classes of equal edge sections (one representative seam of each checked in full) | 4004 |
| distinct right/left/top/bottom edge profiles | 6438 |
| distinct seams checked (side by side) | 5103 |
| distinct seams checked (alternate rows) | 23399 |
| pair classification time (s) | 172.72 |
| seam geometry + DRC time (s) | 177.47 |
| total run time (s) | 352.17 |

## Notes

- Site and row: 0.46 x 2.72 um from SITE unithd from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef.
- Pairs: 430^2 ordered pairs in up to 8 side-by-side orientation pairs (R0|R0, R0|MY, MY|R0, MY|MY in an R0 row; MX|MX, MX|R180, R180|MX, R180|R180 in an MX row) and 8 stackings (R0 or MY under MX or R180, sharing VPWR; MX or R180 under R0 or MY, sharing VGND) = 2958400 placements. Each is first tested rule by rule against the abutment contract (abut.Contract): 1160942 are proved for every rule, 1783700 for all but some rules, which are checked on the seam drawn with those rules' layers, and 13758 are checked in full; with one representative of each of the 4004 classes of equal edge sections checked in full too, that is 28502 distinct seams (edge profiles of the mask layers, max(1.0 um, the layer's rule reach) deep, hashed; seams equal under flip about X or swap of sides merged).
- The contract is a proof that the seam adds no violation when each cell is clean alone (the cells' own DRC is the sign-off's business, not this check's): rule distances are the kit deck's (abut.SPACE_UM, SEPARATION_UM; a mask layer without a known rule interacts at any distance and sends its pairs to the full check).
- kit KLayout DRC (sky130A_mr.drc, groups feol, beol, offgrid, seal, floating_met) ran once on 28502 seam windows and 3410 half windows in 141.4 s; 1345736 markers, 77 at seams and not on the halves alone
- Alternate-row seams are checked with the left edges aligned; other horizontal offsets are not enumerated.
- Tap reach uses taps in the same row only (no credit for the neighbouring row's taps).
- 7 cells taller than one row (sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1, sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2, sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4) are checked for the per-cell rules only, not in pairs.

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| abut.corner.met2 | error | 4 | 4 |
| abut.corner.met3 | error | 4 | 4 |
| abut.corner.met4 | error | 4 | 4 |
| abut.corner.via4 | error | 4 | 4 |
| abut.corner.met5 | error | 4 | 4 |
| abut.drc.npc.2 | error | 54 | 25 |
| abut.drc.m5.2 | error | 13 | 13 |
| abut.drc.via3.2 | error | 1 | 1 |
| abut.drc.via4.2 | error | 1 | 1 |
| abut.drc.via4.1_b | error | 8 | 8 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.met2 | error |  | met2 |  | four cells at a VPWR corner: met2 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(MX) UR=sky130_fd_sc_hd__probec_p_8(R180) LL=sky130_fd_sc_hd__probec_p_8(R0) LR=sky130_fd_sc_hd__a2bb2o_1(R0); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.met2 | error |  | met2 |  | four cells at a VPWR corner: met2 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(MX) UR=sky130_fd_sc_hd__a2bb2o_1(MX) LL=sky130_fd_sc_hd__a2bb2o_1(R0) LR=sky130_fd_sc_hd__probec_p_8(MY); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.met3 | error |  | met3 |  | four cells at a VPWR corner: met3 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(MX) UR=sky130_fd_sc_hd__probec_p_8(R180) LL=sky130_fd_sc_hd__probec_p_8(R0) LR=sky130_fd_sc_hd__a2bb2o_1(R0); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.met3 | error |  | met3 |  | four cells at a VPWR corner: met3 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(MX) UR=sky130_fd_sc_hd__a2bb2o_1(MX) LL=sky130_fd_sc_hd__a2bb2o_1(R0) LR=sky130_fd_sc_hd__probec_p_8(MY); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.met4 | error |  | met4 |  | four cells at a VPWR corner: met4 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(MX) UR=sky130_fd_sc_hd__probec_p_8(R180) LL=sky130_fd_sc_hd__probec_p_8(R0) LR=sky130_fd_sc_hd__a2bb2o_1(R0); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.met4 | error |  | met4 |  | four cells at a VPWR corner: met4 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(MX) UR=sky130_fd_sc_hd__a2bb2o_1(MX) LL=sky130_fd_sc_hd__a2bb2o_1(R0) LR=sky130_fd_sc_hd__probec_p_8(MY); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.via4 | error |  | via4 |  | four cells at a VPWR corner: via4 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(MX) UR=sky130_fd_sc_hd__probec_p_8(R180) LL=sky130_fd_sc_hd__probec_p_8(R0) LR=sky130_fd_sc_hd__a2bb2o_1(R0); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.via4 | error |  | via4 |  | four cells at a VPWR corner: via4 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(MX) UR=sky130_fd_sc_hd__a2bb2o_1(MX) LL=sky130_fd_sc_hd__a2bb2o_1(R0) LR=sky130_fd_sc_hd__probec_p_8(MY); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.met5 | error |  | met5 |  | four cells at a VPWR corner: met5 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(MX) UR=sky130_fd_sc_hd__probec_p_8(R180) LL=sky130_fd_sc_hd__probec_p_8(R0) LR=sky130_fd_sc_hd__a2bb2o_1(R0); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.met5 | error |  | met5 |  | four cells at a VPWR corner: met5 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(MX) UR=sky130_fd_sc_hd__a2bb2o_1(MX) LL=sky130_fd_sc_hd__a2bb2o_1(R0) LR=sky130_fd_sc_hd__probec_p_8(MY); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.met2 | error |  | met2 |  | four cells at a VGND corner: met2 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(R0) UR=sky130_fd_sc_hd__probec_p_8(MY) LL=sky130_fd_sc_hd__probec_p_8(MX) LR=sky130_fd_sc_hd__a2bb2o_1(MX); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.met2 | error |  | met2 |  | four cells at a VGND corner: met2 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(R0) UR=sky130_fd_sc_hd__a2bb2o_1(R0) LL=sky130_fd_sc_hd__a2bb2o_1(MX) LR=sky130_fd_sc_hd__probec_p_8(R180); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.met3 | error |  | met3 |  | four cells at a VGND corner: met3 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(R0) UR=sky130_fd_sc_hd__probec_p_8(MY) LL=sky130_fd_sc_hd__probec_p_8(MX) LR=sky130_fd_sc_hd__a2bb2o_1(MX); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.met3 | error |  | met3 |  | four cells at a VGND corner: met3 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(R0) UR=sky130_fd_sc_hd__a2bb2o_1(R0) LL=sky130_fd_sc_hd__a2bb2o_1(MX) LR=sky130_fd_sc_hd__probec_p_8(R180); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.met4 | error |  | met4 |  | four cells at a VGND corner: met4 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(R0) UR=sky130_fd_sc_hd__probec_p_8(MY) LL=sky130_fd_sc_hd__probec_p_8(MX) LR=sky130_fd_sc_hd__a2bb2o_1(MX); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.met4 | error |  | met4 |  | four cells at a VGND corner: met4 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(R0) UR=sky130_fd_sc_hd__a2bb2o_1(R0) LL=sky130_fd_sc_hd__a2bb2o_1(MX) LR=sky130_fd_sc_hd__probec_p_8(R180); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.via4 | error |  | via4 |  | four cells at a VGND corner: via4 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(R0) UR=sky130_fd_sc_hd__probec_p_8(MY) LL=sky130_fd_sc_hd__probec_p_8(MX) LR=sky130_fd_sc_hd__a2bb2o_1(MX); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.via4 | error |  | via4 |  | four cells at a VGND corner: via4 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(R0) UR=sky130_fd_sc_hd__a2bb2o_1(R0) LL=sky130_fd_sc_hd__a2bb2o_1(MX) LR=sky130_fd_sc_hd__probec_p_8(R180); 737881 such placements |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8 | abut.corner.met5 | error |  | met5 |  | four cells at a VGND corner: met5 covers the corner of LL and UR but not of LR and UL (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__a2bb2o_1(R0) UR=sky130_fd_sc_hd__probec_p_8(MY) LL=sky130_fd_sc_hd__probec_p_8(MX) LR=sky130_fd_sc_hd__a2bb2o_1(MX); 737881 such placements |
| sky130_fd_sc_hd__a2bb2o_1\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__a2bb2o_1 | abut.corner.met5 | error |  | met5 |  | four cells at a VGND corner: met5 covers the corner of LR and UL but not of LL and UR (it touches itself at one point: zero width and spacing); e.g. UL=sky130_fd_sc_hd__probec_p_8(R0) UR=sky130_fd_sc_hd__a2bb2o_1(R0) LL=sky130_fd_sc_hd__a2bb2o_1(MX) LR=sky130_fd_sc_hd__probec_p_8(R180); 737881 such placements |
| sky130_fd_sc_hd__a21bo_1\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.622) | side by side MY\|R0 (sky130_fd_sc_hd__a21bo_1 MY left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 7 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__a21bo_1\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.622) | side by side MY\|R0 (sky130_fd_sc_hd__a21bo_1 MY left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__a21boi_0\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.508) | side by side R0\|R0 (sky130_fd_sc_hd__a21boi_0 R0 left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX, MY\|MY, R180\|R180) |
| sky130_fd_sc_hd__a21boi_0\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.508) | side by side R0\|R0 (sky130_fd_sc_hd__a21boi_0 R0 left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX, MY\|MY, R180\|R180) |
| sky130_fd_sc_hd__a21boi_0\|sky130_fd_sc_hd__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side R0\|R0 (sky130_fd_sc_hd__a21boi_0 R0 left of sky130_fd_sc_hd__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 7 other pair placements with the same edge profiles; orientations R0\|R0, R0\|MY, MX\|MX, MX\|R180, MY\|MY, R180\|R180) |
| sky130_fd_sc_hd__a21boi_0\|sky130_fd_sc_hd__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side R0\|R0 (sky130_fd_sc_hd__a21boi_0 R0 left of sky130_fd_sc_hd__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX) |
| sky130_fd_sc_hd__a21boi_2\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.508) | side by side MY\|R0 (sky130_fd_sc_hd__a21boi_2 MY left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__a21boi_2\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.508) | side by side MY\|R0 (sky130_fd_sc_hd__a21boi_2 MY left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__a21boi_2\|sky130_fd_sc_hd__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side MY\|R0 (sky130_fd_sc_hd__a21boi_2 MY left of sky130_fd_sc_hd__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 7 other pair placements with the same edge profiles; orientations MY\|R0, MY\|MY, R180\|MX, R180\|R180, R0\|R0, MX\|MX) |
| sky130_fd_sc_hd__a21boi_2\|sky130_fd_sc_hd__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side MY\|R0 (sky130_fd_sc_hd__a21boi_2 MY left of sky130_fd_sc_hd__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__a32oi_1\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.456) | side by side R0\|R0 (sky130_fd_sc_hd__a32oi_1 R0 left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 23 other pair placements with the same edge profiles; orientations R0\|R0, MY\|R0, MX\|MX, R180\|MX, MY\|MY, R180\|R180) |
| sky130_fd_sc_hd__a32oi_1\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.456) | side by side R0\|R0 (sky130_fd_sc_hd__a32oi_1 R0 left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX) |
| sky130_fd_sc_hd__a2111oi_0\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.621) | side by side R0\|R0 (sky130_fd_sc_hd__a2111oi_0 R0 left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX, MY\|MY, R180\|R180) |
| sky130_fd_sc_hd__a2111oi_0\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.621) | side by side R0\|R0 (sky130_fd_sc_hd__a2111oi_0 R0 left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations R0\|R0, MX\|MX, MY\|MY, R180\|R180) |
| sky130_fd_sc_hd__a2111oi_0\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.531) | side by side MY\|R0 (sky130_fd_sc_hd__a2111oi_0 MY left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__a2111oi_0\|sky130_fd_sc_hd__and2_0 | abut.drc.npc.2 | error |  |  | (0.080, 1.531) | side by side MY\|R0 (sky130_fd_sc_hd__a2111oi_0 MY left of sky130_fd_sc_hd__and2_0 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__a2111oi_0\|sky130_fd_sc_hd__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side MY\|R0 (sky130_fd_sc_hd__a2111oi_0 MY left of sky130_fd_sc_hd__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 7 other pair placements with the same edge profiles; orientations MY\|R0, MY\|MY, R180\|MX, R180\|R180, R0\|R0, MX\|MX) |
| sky130_fd_sc_hd__a2111oi_0\|sky130_fd_sc_hd__conb_1 | abut.drc.npc.2 | error |  |  | (0.127, 0.780) | side by side MY\|R0 (sky130_fd_sc_hd__a2111oi_0 MY left of sky130_fd_sc_hd__conb_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__and2_0\|sky130_fd_sc_hd__a32oi_1 | abut.drc.npc.2 | error |  |  | (-0.080, 1.456) | side by side MY\|R0 (sky130_fd_sc_hd__and2_0 MY left of sky130_fd_sc_hd__a32oi_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__and2_0\|sky130_fd_sc_hd__and3b_1 | abut.drc.npc.2 | error |  |  | (-0.080, 1.622) | side by side MY\|R0 (sky130_fd_sc_hd__and2_0 MY left of sky130_fd_sc_hd__and3b_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__and2_0\|sky130_fd_sc_hd__and3b_1 | abut.drc.npc.2 | error |  |  | (-0.080, 1.622) | side by side MY\|R0 (sky130_fd_sc_hd__and2_0 MY left of sky130_fd_sc_hd__and3b_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__and2_0\|sky130_fd_sc_hd__buf_1 | abut.drc.npc.2 | error |  |  | (-0.080, 1.486) | side by side MY\|R0 (sky130_fd_sc_hd__and2_0 MY left of sky130_fd_sc_hd__buf_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 27 other pair placements with the same edge profiles; orientations MY\|R0, MY\|MY, R180\|MX, R180\|R180, R0\|R0, MX\|MX) |
| sky130_fd_sc_hd__and2_0\|sky130_fd_sc_hd__buf_1 | abut.drc.npc.2 | error |  |  | (-0.080, 1.486) | side by side MY\|R0 (sky130_fd_sc_hd__and2_0 MY left of sky130_fd_sc_hd__buf_1 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__and2_0\|sky130_fd_sc_hd__decap_3 | abut.drc.npc.2 | error |  |  | (-0.080, 1.518) | side by side MY\|R0 (sky130_fd_sc_hd__and2_0 MY left of sky130_fd_sc_hd__decap_3 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__and2_0\|sky130_fd_sc_hd__decap_3 | abut.drc.npc.2 | error |  |  | (-0.080, 1.518) | side by side MY\|R0 (sky130_fd_sc_hd__and2_0 MY left of sky130_fd_sc_hd__decap_3 R0): kit DRC npc.2 : min. npc spacing, should be manually merged if less than : 0.27um at the seam (and 3 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probe_p_8 | abut.drc.m5.2 | error |  |  | (2.760, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hd__probe_p_8 R0 under sky130_fd_sc_hd__probe_p_8 MX: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 7 other pair placements with the same edge profiles; orientations R0\|MX, R0\|R180, MY\|MX, MY\|R180, MX\|R0, MX\|MY, R180\|R0, R180\|MY) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (4.315, -0.520) | stacked, sharing VPWR: sky130_fd_sc_hd__probe_p_8 R0 under sky130_fd_sc_hd__probec_p_8 MX: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|MX) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (1.205, -0.520) | stacked, sharing VPWR: sky130_fd_sc_hd__probe_p_8 R0 under sky130_fd_sc_hd__probec_p_8 R180: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R0\|R180, MY\|MX) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (4.315, -0.520) | stacked, sharing VPWR: sky130_fd_sc_hd__probe_p_8 MY under sky130_fd_sc_hd__probec_p_8 MX: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|MX, R0\|R180) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (1.205, -0.520) | stacked, sharing VPWR: sky130_fd_sc_hd__probe_p_8 MY under sky130_fd_sc_hd__probec_p_8 R180: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R180) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (4.315, -0.520) | stacked, sharing VGND: sky130_fd_sc_hd__probe_p_8 MX under sky130_fd_sc_hd__probec_p_8 R0: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|R0) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (1.205, -0.520) | stacked, sharing VGND: sky130_fd_sc_hd__probe_p_8 MX under sky130_fd_sc_hd__probec_p_8 MY: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations MX\|MY, R180\|R0) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (4.315, -0.520) | stacked, sharing VGND: sky130_fd_sc_hd__probe_p_8 R180 under sky130_fd_sc_hd__probec_p_8 R0: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R180\|R0, MX\|MY) |
| sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (1.205, -0.520) | stacked, sharing VGND: sky130_fd_sc_hd__probe_p_8 R180 under sky130_fd_sc_hd__probec_p_8 MY: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam (and 1 other pair placements with the same edge profiles; orientations R180\|MY) |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via3.2 | error |  |  | (0.000, 1.190) | side by side MY\|R0 (sky130_fd_sc_hd__probec_p_8 MY left of sky130_fd_sc_hd__probec_p_8 R0): kit DRC via3.2 : min. via3 spacing : 0.2um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.2 | error |  |  | (0.000, 1.360) | side by side MY\|R0 (sky130_fd_sc_hd__probec_p_8 MY left of sky130_fd_sc_hd__probec_p_8 R0): kit DRC via4.2 : min. via4 spacing : 0.8um at the seam (and 1 other pair placements with the same edge profiles; orientations MY\|R0, R180\|MX) |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.1_b | error |  |  | (5.920, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hd__probec_p_8 R0 under sky130_fd_sc_hd__probec_p_8 MX: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.1_b | error |  |  | (5.120, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hd__probec_p_8 R0 under sky130_fd_sc_hd__probec_p_8 MX: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (-0.050, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hd__probec_p_8 R0 under sky130_fd_sc_hd__probec_p_8 MX: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.1_b | error |  |  | (-0.400, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hd__probec_p_8 MY under sky130_fd_sc_hd__probec_p_8 R180: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.1_b | error |  |  | (0.400, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hd__probec_p_8 MY under sky130_fd_sc_hd__probec_p_8 R180: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (5.570, 0.000) | stacked, sharing VPWR: sky130_fd_sc_hd__probec_p_8 MY under sky130_fd_sc_hd__probec_p_8 R180: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.1_b | error |  |  | (5.920, 0.000) | stacked, sharing VGND: sky130_fd_sc_hd__probec_p_8 MX under sky130_fd_sc_hd__probec_p_8 R0: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.1_b | error |  |  | (5.120, 0.000) | stacked, sharing VGND: sky130_fd_sc_hd__probec_p_8 MX under sky130_fd_sc_hd__probec_p_8 R0: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (-0.050, 0.000) | stacked, sharing VGND: sky130_fd_sc_hd__probec_p_8 MX under sky130_fd_sc_hd__probec_p_8 R0: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.1_b | error |  |  | (-0.400, 0.000) | stacked, sharing VGND: sky130_fd_sc_hd__probec_p_8 R180 under sky130_fd_sc_hd__probec_p_8 MY: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.via4.1_b | error |  |  | (0.400, 0.000) | stacked, sharing VGND: sky130_fd_sc_hd__probec_p_8 R180 under sky130_fd_sc_hd__probec_p_8 MY: kit DRC via4.1_b : maximum length of via4 : 0.8um at the seam |
| sky130_fd_sc_hd__probec_p_8\|sky130_fd_sc_hd__probec_p_8 | abut.drc.m5.2 | error |  |  | (5.570, 0.000) | stacked, sharing VGND: sky130_fd_sc_hd__probec_p_8 R180 under sky130_fd_sc_hd__probec_p_8 MY: kit DRC m5.2 : min. m5 spacing : 1.6um at the seam |
