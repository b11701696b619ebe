# SkyWater's standard-cell libraries, audited whole

Written by `pollen-audit kit-report` from the reports `make audit-kit` writes into this folder (`<library>/<check>.md` and `.json`, every check on every cell, `--report-only`). Counts first, then the findings that are real defects of the libraries' own files (reviewed by hand, listed in `defects.toml`; each must still match a finding), then every rule's count.

## Checks per library (whole libraries, --report-only)

| library | check | cells | errors | warnings | seconds |
|---|---|---|---|---|---|
| hd | abut | 437 | 97 | 0 | 352.67 |
| hd | lefgds | 437 | 4 | 11 | 6.44 |
| hd | pinaccess | 437 | 352 | 0 | 32.46 |
| hd | views-check | 446 | 46 | 773 | 3.48 |
| hd | yield | 437 | 69 | 43922 | 4.5 |
| hdll | abut | 332 | 6636 | 0 | 349.82 |
| hdll | lefgds | 332 | 12 | 4 | 5.47 |
| hdll | pinaccess | 332 | 324 | 0 | 116.42 |
| hdll | views-check | 332 | 113 | 810 | 4.27 |
| hdll | yield | 332 | 55 | 36304 | 3.85 |
| hs | abut | 390 | 0 | 0 | 281.61 |
| hs | lefgds | 390 | 1760 | 0 | 6.79 |
| hs | pinaccess | 390 | 658 | 0 | 38.75 |
| hs | views-check | 390 | 6 | 928 | 6.97 |
| hs | yield | 390 | 14 | 31236 | 4.27 |

## Defects in the libraries' own files (reviewed by hand: 16)

| library | cell | finding | net | where (um) | why it is a defect | picture |
|---|---|---|---|---|---|---|
| hs | sky130_fd_sc_hs__dfrtp_1 | lefgds: `lefgds.pin_off_shape` | CLK | (1.920, 1.707) | The LEF's CLK pin rectangle (1.795,1.31)-(2.275,1.775) runs 0.25 x 0.135 um past the li1 drawn in the GDS: a router may land a via where there is no metal (the same on 13 flop CLK pins and on SCE/SCD pins of the scan flops). | ![sky130_fd_sc_hs__dfrtp_1](img/hs__sky130_fd_sc_hs__dfrtp_1__lefgds_pin_off_shape.png) |
| hs | sky130_fd_sc_hs__sdfrbp_1 | lefgds: `lefgds.pin_off_shape` | CLK | (4.215, 1.405) | The worst of the flop clock pins: a CLK rectangle of 0.86 x 0.45 um in the LEF over no li1 in the GDS. | ![sky130_fd_sc_hs__sdfrbp_1](img/hs__sky130_fd_sc_hs__sdfrbp_1__lefgds_pin_off_shape.png) |
| hs | sky130_fd_sc_hs__sdfrtp_1 | lefgds: `lefgds.pin_off_shape` | SCE | (2.370, 1.375) | A scan-enable pin rectangle partly over no li1 (0.05 x 0.23 um outside the GDS shapes). | ![sky130_fd_sc_hs__sdfrtp_1](img/hs__sky130_fd_sc_hs__sdfrtp_1__lefgds_pin_off_shape.png) |
| hs | sky130_fd_sc_hs__a2111o_1 | lefgds: `lefgds.pin_net` | VNB | (0.125, 0.125) | Every hs cell's LEF draws its body pins VNB and VPB as 0.25 x 0.25 um met1 squares on the VGND and VPWR rails (770 findings): to a router or an LVS of the LEF, the substrate and nwell pins are the supply rails' metal, and the squares reach 5 nm past the rails. | ![sky130_fd_sc_hs__a2111o_1](img/hs__sky130_fd_sc_hs__a2111o_1__lefgds_pin_net.png) |
| hs | sky130_fd_sc_hs__decap_4 | lefgds: `lefgds.obs_missing` |  | (0.387, 0.835) | li1 of the decap cells and of many flops (199 places, sdfrtp_2 35 alone) is in neither a pin nor an OBS of the LEF: a router that uses li1 sees free space over drawn metal. | ![sky130_fd_sc_hs__decap_4](img/hs__sky130_fd_sc_hs__decap_4__lefgds_obs_missing.png) |
| hs | sky130_fd_sc_hs__diode_2 | lefgds: `lefgds.pin_use` | DIODE |  | The antenna diode's only pin has no USE (SIGNAL expected): tools fall back on their own defaults. | ![sky130_fd_sc_hs__diode_2](img/hs__sky130_fd_sc_hs__diode_2__lefgds_pin_use.png) |
| hs | sky130_fd_sc_hs__diode_2 | views-check: `views.cell_missing` |  |  | diode_2 is in the tt_025C Liberty but not in the tt_100C one: a design with antenna diodes cannot be timed or its leakage summed at 100 C. | ![sky130_fd_sc_hs__diode_2](img/hs__sky130_fd_sc_hs__diode_2__views_cell_missing.png) |
| hdll | sky130_fd_sc_hdll__clkbuf_1 | lefgds: `lefgds.gds_pin_missing_in_lef` | VNB | (1.150, 0.000) | clkbuf_1's LEF has no VNB pin although the GDS labels VNB and the Verilog, CDL and Liberty declare it; its VPB is DIRECTION INPUT with no USE (next entry). Every other hdll cell has both body pins as USE GROUND/POWER. | ![sky130_fd_sc_hdll__clkbuf_1](img/hdll__sky130_fd_sc_hdll__clkbuf_1__lefgds_gds_pin_missing_in_lef.png) |
| hdll | sky130_fd_sc_hdll__clkbuf_1 | lefgds: `lefgds.pin_use` | VPB |  | VPB has no USE and DIRECTION INPUT: a tool reads it as a signal input to be driven. | ![sky130_fd_sc_hdll__clkbuf_1](img/hdll__sky130_fd_sc_hdll__clkbuf_1__lefgds_pin_use.png) |
| hdll | sky130_fd_sc_hdll__muxb8to1_4 | lefgds: `lefgds.size_origin` |  | (-0.010, 0.000) | The GDS outline (areaid.standardc) sits 10 nm left of the box the LEF gives (SIZE 24.84 BY 5.44 at ORIGIN 0 0): placed by its LEF, the layout overhangs its left neighbour by 10 nm. | ![sky130_fd_sc_hdll__muxb8to1_4](img/hdll__sky130_fd_sc_hdll__muxb8to1_4__lefgds_size_origin.png) |
| hdll | sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_1 | abut: `abut.drc.poly.2` |  | (3.532, -0.003) | The muxb4to1/muxb8to1 cells draw poly 0.100 um from the row edge; stacked in the next row over a cell whose poly comes 0.105 um from its edge (a2bb2o_1 and most others), the gap is 0.205 um, below poly.2 (0.21 um): 6,573 placements a placer makes. | ![sky130_fd_sc_hdll__a2bb2o_1\|sky130_fd_sc_hdll__muxb4to1_1](img/hdll__sky130_fd_sc_hdll__a2bb2o_1__abut_drc_poly_2.png) |
| hd | sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probe_p_8 | abut: `abut.drc.m5.2` |  | (2.760, 0.000) | probe_p_8 (and probec_p_8, in hd and hdll) draw met2 to met5 and their vias up to the cell boundary: two of them in adjacent rows (or side by side, or at a four-cell corner) break m5.2 (1.6 um), via4.2, via4.1_b and m3.2. | ![sky130_fd_sc_hd__probe_p_8\|sky130_fd_sc_hd__probe_p_8](img/hd__sky130_fd_sc_hd__probe_p_8__abut_drc_m5_2.png) |
| hd | sky130_fd_sc_hd__probe_p_8 | lefgds: `lefgds.obs_missing` |  | (2.760, 1.947) | A 3.020 x 0.005 um strip of met5 is in neither the pin nor an OBS of the LEF (the LEF's met5 is 5 nm short of the GDS). | ![sky130_fd_sc_hd__probe_p_8](img/hd__sky130_fd_sc_hd__probe_p_8__lefgds_obs_missing.png) |
| hd | sky130_fd_sc_hd__tapvpwrvgnd_1 | views-check: `views.power_pins` | VNB |  | The tap cells' Verilog (tapvpwrvgnd_1, tapvgnd_1, tapvgnd2_1; the same in hdll) has VPB/VNB ports that their LEF does not: a netlist written from the Verilog names pins the placed cell does not have. | ![sky130_fd_sc_hd__tapvpwrvgnd_1](img/hd__sky130_fd_sc_hd__tapvpwrvgnd_1__views_power_pins.png) |
| hd | sky130_ef_sc_hd__fill_2 | views-check: `views.cell_missing` |  |  | sky130_ef_sc_hd__fill_2 is in the GDS only: no LEF macro, no Verilog module, no CDL subckt (its siblings fill_4/8/12 are in the LEF and Verilog). | ![sky130_ef_sc_hd__fill_2](img/hd__sky130_ef_sc_hd__fill_2__views_cell_missing.png) |
| hd | sky130_ef_sc_hd__decap_12 | views-check: `views.cell_missing` |  |  | The ef fill and decap cells (9) are missing from the CDL: an LVS of a block that uses them (OpenLane does) has no netlist for them. | ![sky130_ef_sc_hd__decap_12](img/hd__sky130_ef_sc_hd__decap_12__views_cell_missing.png) |

## Findings per rule

| library | check | rule | severity | count |
|---|---|---|---|---|
| hd | abut | abut.corner.met2 | error | 4 |
| hd | abut | abut.corner.met3 | error | 4 |
| hd | abut | abut.corner.met4 | error | 4 |
| hd | abut | abut.corner.met5 | error | 4 |
| hd | abut | abut.corner.via4 | error | 4 |
| hd | abut | abut.drc.m5.2 | error | 13 |
| hd | abut | abut.drc.npc.2 | error | 54 |
| hd | abut | abut.drc.via3.2 | error | 1 |
| hd | abut | abut.drc.via4.1_b | error | 8 |
| hd | abut | abut.drc.via4.2 | error | 1 |
| hd | lefgds | lefgds.obs_missing | error | 4 |
| hd | lefgds | lefgds.pin_label | warning | 11 |
| hd | pinaccess | pinaccess.too_few | error | 352 |
| hd | views-check | views.cell_extra_gds | warning | 1 |
| hd | views-check | views.cell_missing | error | 11 |
| hd | views-check | views.cell_missing | warning | 54 |
| hd | views-check | views.corner_order | error | 21 |
| hd | views-check | views.corner_order_input_ramp | info | 56 |
| hd | views-check | views.delay_nonpositive | warning | 718 |
| hd | views-check | views.load_monotonic | error | 11 |
| hd | views-check | views.power_pins | error | 3 |
| hd | yield | relaxed.difftap.3 | warning | 767 |
| hd | yield | relaxed.li.3 | warning | 6850 |
| hd | yield | relaxed.licon.11a | warning | 19516 |
| hd | yield | relaxed.licon.14 | warning | 1888 |
| hd | yield | relaxed.licon.5a | warning | 6261 |
| hd | yield | relaxed.licon.8 | warning | 4749 |
| hd | yield | relaxed.m1.2 | warning | 387 |
| hd | yield | relaxed.m1.4 | warning | 1716 |
| hd | yield | relaxed.poly.2 | warning | 1776 |
| hd | yield | relaxed.via.4a | warning | 12 |
| hd | yield | yield.single_licon1 | error | 69 |
| hdll | abut | abut.corner.met4 | error | 4 |
| hdll | abut | abut.corner.met5 | error | 4 |
| hdll | abut | abut.drc.m3.2 | error | 4 |
| hdll | abut | abut.drc.m5.1 | error | 8 |
| hdll | abut | abut.drc.m5.2 | error | 13 |
| hdll | abut | abut.drc.npc.2 | error | 9 |
| hdll | abut | abut.drc.poly.2 | error | 6573 |
| hdll | abut | abut.drc.via3.2 | error | 1 |
| hdll | abut | abut.drc.via4.1_b | error | 8 |
| hdll | abut | abut.drc.via4.2 | error | 11 |
| hdll | abut | abut.outline | error | 1 |
| hdll | lefgds | lefgds.gds_pin_missing_in_lef | error | 1 |
| hdll | lefgds | lefgds.obs_missing | error | 4 |
| hdll | lefgds | lefgds.pin_label | warning | 4 |
| hdll | lefgds | lefgds.pin_set_mismatch | error | 4 |
| hdll | lefgds | lefgds.pin_use | error | 2 |
| hdll | lefgds | lefgds.size_origin | error | 1 |
| hdll | pinaccess | pinaccess.too_few | error | 324 |
| hdll | views-check | views.cell_missing | warning | 24 |
| hdll | views-check | views.corner_order | error | 64 |
| hdll | views-check | views.delay_nonpositive | warning | 786 |
| hdll | views-check | views.function_not_compared | info | 9 |
| hdll | views-check | views.lef_pin_use | error | 1 |
| hdll | views-check | views.load_monotonic | error | 42 |
| hdll | views-check | views.power_pins | error | 6 |
| hdll | yield | relaxed.difftap.3 | warning | 558 |
| hdll | yield | relaxed.li.3 | warning | 6929 |
| hdll | yield | relaxed.licon.11a | warning | 15331 |
| hdll | yield | relaxed.licon.14 | warning | 1887 |
| hdll | yield | relaxed.licon.5a | warning | 5316 |
| hdll | yield | relaxed.licon.8 | warning | 3338 |
| hdll | yield | relaxed.m1.2 | warning | 344 |
| hdll | yield | relaxed.m1.4 | warning | 1355 |
| hdll | yield | relaxed.poly.2 | warning | 1238 |
| hdll | yield | relaxed.via.4a | warning | 8 |
| hdll | yield | yield.single_licon1 | error | 55 |
| hs | lefgds | lefgds.obs_missing | error | 199 |
| hs | lefgds | lefgds.pin_net | error | 770 |
| hs | lefgds | lefgds.pin_off_shape | error | 790 |
| hs | lefgds | lefgds.pin_use | error | 1 |
| hs | pinaccess | pinaccess.too_few | error | 658 |
| hs | views-check | views.cell_missing | error | 1 |
| hs | views-check | views.cell_missing | warning | 26 |
| hs | views-check | views.delay_nonpositive | warning | 902 |
| hs | views-check | views.load_monotonic | error | 5 |
| hs | yield | relaxed.difftap.3 | warning | 658 |
| hs | yield | relaxed.li.3 | warning | 7793 |
| hs | yield | relaxed.licon.11a | warning | 17565 |
| hs | yield | relaxed.licon.14 | warning | 723 |
| hs | yield | relaxed.licon.5a | warning | 2524 |
| hs | yield | relaxed.m1.2 | warning | 4 |
| hs | yield | relaxed.m1.4 | warning | 581 |
| hs | yield | relaxed.poly.2 | warning | 1388 |
| hs | yield | yield.single_licon1 | error | 14 |

