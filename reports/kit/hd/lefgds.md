# pollen-audit lefgds

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 437 | 4 | 11 | 6.44 |

Inputs: `gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `lef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, `cells` = `all`, `report_only` = `True`, `verilog` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v`, `liberty` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`

## Cells with findings

| cell | findings | rules |
|---|---|---|
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__probe_p_8 | 1 | lefgds.obs_missing |
| sky130_fd_sc_hd__probec_p_8 | 3 | lefgds.obs_missing |
| sky130_fd_sc_hd__tap_1 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__tap_2 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__tapvgnd2_1 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__tapvgnd_1 | 1 | lefgds.pin_label |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 1 | lefgds.pin_label |

## Findings per rule

| rule | count |
|---|---|
| lefgds.obs_missing | 4 |
| lefgds.pin_label | 11 |

## Notes

- 437 cells checked in 6.4 s
- Pins on pwell (no drawn GDS layer in SKY130) are checked only for a label of the same name on 64/59 or 122/5,16.
- verilog $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v: pins and directions compared on 437 of the 437 cells (445 cells defined there)
- liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pins and directions compared on 428 of the 437 cells (428 cells defined there)

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | lefgds.pin_label | warning | VGND | pwell | (4.055, 5.293) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | lefgds.pin_label | warning | VGND | pwell | (4.055, 5.293) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | lefgds.pin_label | warning | VGND | pwell | (0.230, 4.857) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | lefgds.pin_label | warning | VGND | pwell | (4.055, 5.293) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | lefgds.pin_label | warning | VGND | pwell | (4.055, 5.293) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | lefgds.pin_label | warning | VGND | pwell | (0.230, 4.857) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__probe_p_8 | lefgds.obs_missing | error |  | met5 | (2.760, 1.947) | met5 metal 3.020 x 0.005 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hd__probec_p_8 | lefgds.obs_missing | error |  | met5 | (4.460, -0.305) | met5 metal 0.200 x 0.300 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hd__probec_p_8 | lefgds.obs_missing | error |  | met5 | (1.110, 1.360) | met5 metal 0.100 x 1.600 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hd__probec_p_8 | lefgds.obs_missing | error |  | met5 | (4.460, 3.025) | met5 metal 0.200 x 0.300 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hd__tap_1 | lefgds.pin_label | warning | VNB | pwell | (0.230, 0.583) | pin VNB on pwell: no GDS label 'VNB' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__tap_2 | lefgds.pin_label | warning | VNB | pwell | (0.460, 0.583) | pin VNB on pwell: no GDS label 'VNB' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__tapvgnd2_1 | lefgds.pin_label | warning | VGND | pwell | (0.230, 0.583) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__tapvgnd_1 | lefgds.pin_label | warning | VGND | pwell | (0.230, 0.583) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | lefgds.pin_label | warning | VGND | pwell | (0.230, 0.583) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
