# pollen-audit lefgds

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 332 | 12 | 4 | 5.48 |

Inputs: `gds` = `$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds`, `lef` = `$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef`, `cells` = `all`, `report_only` = `True`, `verilog` = `$PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v`, `liberty` = `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz`

## Cells with findings

| cell | findings | rules |
|---|---|---|
| sky130_fd_sc_hdll__clkbuf_1 | 7 | lefgds.gds_pin_missing_in_lef, lefgds.pin_set_mismatch, lefgds.pin_use |
| sky130_fd_sc_hdll__muxb8to1_4 | 1 | lefgds.size_origin |
| sky130_fd_sc_hdll__probe_p_8 | 1 | lefgds.obs_missing |
| sky130_fd_sc_hdll__probec_p_8 | 3 | lefgds.obs_missing |
| sky130_fd_sc_hdll__tap_1 | 1 | lefgds.pin_label |
| sky130_fd_sc_hdll__tapvgnd2_1 | 1 | lefgds.pin_label |
| sky130_fd_sc_hdll__tapvgnd_1 | 1 | lefgds.pin_label |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | 1 | lefgds.pin_label |

## Findings per rule

| rule | count |
|---|---|
| lefgds.gds_pin_missing_in_lef | 1 |
| lefgds.obs_missing | 4 |
| lefgds.pin_label | 4 |
| lefgds.pin_set_mismatch | 4 |
| lefgds.pin_use | 2 |
| lefgds.size_origin | 1 |

## Notes

- 332 cells checked in 5.5 s
- Pins on pwell (no drawn GDS layer in SKY130) are checked only for a label of the same name on 64/59 or 122/5,16.
- verilog $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v: pins and directions compared on 332 of the 332 cells (332 cells defined there)
- liberty $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pins and directions compared on 324 of the 332 cells (324 cells defined there)

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__clkbuf_1 | lefgds.gds_pin_missing_in_lef | error | VNB | pwell | (1.150, 0.000) | GDS label 'VNB' (pwell at (1.15, 0)) names a net that is not a pin of the LEF MACRO |
| sky130_fd_sc_hdll__clkbuf_1 | lefgds.pin_use | error | VPB |  |  | pin VPB has no USE |
| sky130_fd_sc_hdll__clkbuf_1 | lefgds.pin_use | error | VPB |  |  | power pin VPB is USE None, expected POWER |
| sky130_fd_sc_hdll__clkbuf_1 | lefgds.pin_set_mismatch | error | VNB |  |  | pin VNB of sky130_fd_sc_hdll__clkbuf_1 in $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v:28584,28650 is not a LEF pin |
| sky130_fd_sc_hdll__clkbuf_1 | lefgds.pin_set_mismatch | error | VPB |  |  | LEF pin VPB is not a pin of sky130_fd_sc_hdll__clkbuf_1 in $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v:28721,28775 |
| sky130_fd_sc_hdll__clkbuf_1 | lefgds.pin_set_mismatch | error | VPB |  |  | LEF signal pin VPB (USE None) is a pg_pin in $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz:62997 |
| sky130_fd_sc_hdll__clkbuf_1 | lefgds.pin_set_mismatch | error | VNB |  |  | pin VNB of sky130_fd_sc_hdll__clkbuf_1 in $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz:62997 is not a LEF pin |
| sky130_fd_sc_hdll__muxb8to1_4 | lefgds.size_origin | error |  |  | (-0.010, 0.000) | LEF SIZE 24.84 BY 5.44 ORIGIN 0 0 gives box (-0,-0)-(24.84,5.44); GDS areaid.standardc 81/4 is (-0.01,0)-(24.83,5.44) |
| sky130_fd_sc_hdll__probe_p_8 | lefgds.obs_missing | error |  | met5 | (2.760, 1.947) | met5 metal 3.020 x 0.005 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hdll__probec_p_8 | lefgds.obs_missing | error |  | met5 | (4.460, -0.305) | met5 metal 0.200 x 0.300 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hdll__probec_p_8 | lefgds.obs_missing | error |  | met5 | (1.110, 1.360) | met5 metal 0.100 x 1.600 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hdll__probec_p_8 | lefgds.obs_missing | error |  | met5 | (4.460, 3.025) | met5 metal 0.200 x 0.300 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hdll__tap_1 | lefgds.pin_label | warning | VNB | pwell | (0.230, 0.583) | pin VNB on pwell: no GDS label 'VNB' on 64/59 or 122/5,16 |
| sky130_fd_sc_hdll__tapvgnd2_1 | lefgds.pin_label | warning | VGND | pwell | (0.230, 0.583) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hdll__tapvgnd_1 | lefgds.pin_label | warning | VGND | pwell | (0.230, 0.583) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | lefgds.pin_label | warning | VGND | pwell | (0.230, 0.583) | pin VGND on pwell: no GDS label 'VGND' on 64/59 or 122/5,16 |
