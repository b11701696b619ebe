# pollen-audit block

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 15 | 16 | 1 | 309.25 |

Inputs: `design` = `block/pollen_block.v`, `platform` = `platform/pollen_sc`, `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `liberty` = `views/lib/pollen_sc__tt_025C_1v80.lib`, `flow` = `$FLOW_HOME`, `cores` = `2`, `defines` = `none`

## DRC of the merged GDS

| deck | errors | rules |
|---|---|---|
| Magic drc(full), flattened | 0 | - |
| KLayout sky130A_mr.drc (feol, beol, offgrid, seal, floating_met) and met_min_ca_density.lydrc | 4 | psdm.1: 2, psdm.2: 2 |

## LVS

| layout | schematic | result | detail |
|---|---|---|---|
| Magic extraction of 6_final.gds | flow netlist (write_verilog -include_pwr_gnd) + Hdl21 cells | match | devices layout 230 / netlist 230 |

## Cells placed

| cell | instances | Liberty |
|---|---|---|
| pollen_sc__buf_4 | 7 | views/lib |
| pollen_sc__dand2_1 | 1 | stub |
| pollen_sc__dand4_1 | 1 | stub |
| pollen_sc__dand4_1_dvt | 1 | stub |
| pollen_sc__dand4_1_lvt | 1 | stub |
| pollen_sc__dao21_1 | 1 | stub |
| pollen_sc__dao21_1_dvt | 1 | stub |
| pollen_sc__dao21_1_lvt | 1 | stub |
| pollen_sc__dao22_1 | 2 | stub |
| pollen_sc__decap_4 | 176 | views/lib |
| pollen_sc__dffr_1 | 11 | stub |
| pollen_sc__dffr_2 | 5 | stub |
| pollen_sc__dffs_1 | 4 | stub |
| pollen_sc__dor4_1 | 1 | stub |
| pollen_sc__fill_1 | 36 | views/lib |
| pollen_sc__fill_2 | 30 | views/lib |
| pollen_sc__inv_1 | 2 | views/lib |
| pollen_sc__inv_4 | 13 | views/lib |
| pollen_sc__tiehilo_1 | 2 | views/lib |
| pollen_sc__welltap | 45 | views/lib |

## Timing (OpenSTA, clk 5 ns)

| corner | WNS setup (ns) | TNS setup | WNS hold (ns) | u_d1 X rise, setup slack | u_d1 X fall (precharge), hold slack | parasitics |
|---|---|---|---|---|---|---|
| tt | 1.1428 | 0.0000 | 0.3352 | 1.166 | 0.342 | 6_final.spef (OpenRCX) |
| ss | 1.0548 | 0.0000 | 0.3613 | 1.082 | 0.370 | 6_final.spef (OpenRCX) |

## Run time (s)

| step | seconds |
|---|---|
| platform (tech LEF, tracks, snapshots) | 0.1 |
| ORFS flow (synth .. finish) | 294.3 |
| Magic full DRC | 2.6 |
| KLayout DRC (sky130A_mr.drc, all groups) | 5.8 |
| KLayout density (met_min_ca_density.lydrc) | 2.6 |
| LVS (Magic extraction, netgen) | 3.2 |
| OpenSTA (tt, ss) | 0.2 |
| make block total (this command) | 309.3 |

## Flow steps (s, from the flow's logs)

| log | seconds |
|---|---|
| 1_1_yosys_canonicalize | 0.2 |
| 1_2_yosys | 0.3 |
| 1_synth | 0.3 |
| 2_1_floorplan | 0.3 |
| 2_2_floorplan_macro | 0.3 |
| 2_3_floorplan_tapcell | 0.2 |
| 2_4_floorplan_pdn | 0.3 |
| 3_1_place_gp_skip_io | 0.4 |
| 3_2_place_iop | 0.2 |
| 3_3_place_gp | 0.4 |
| 3_4_place_resized | 0.3 |
| 3_5_place_dp | 0.3 |
| 4_1_cts | 1.7 |
| 5_1_grt | 8.5 |
| 5_2_route | 252.1 |
| 5_3_fillcell | 0.4 |
| 6_1_fill | 0.3 |
| 6_1_merge | 2.5 |
| 6_report | 2.1 |

## Notes

- density (clear area per layer, >= 0.4 required): li1 0.814, m1 0.805, m2 0.964, m3 0.971, m4 0.898, m5 1.000
- 8 cores on the machine; cells used by the block Verilog: 15
- results in build/block/orfs/results/pollen_sc/pollen_block/base (git-ignored): 6_final.gds, 6_final.odb, 6_final.v

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| pollen_sc__dffs_2 | block.cell_left_out | error |  |  |  | pollen_sc__dffs_2 has a layout but is left out of the block: pin(s) D, Q without an on-track access point (pinaccess; the router stops with DRT-0073) |
| pollen_sc__dand2_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dand2_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dand4_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dand4_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dand4_1_dvt | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dand4_1_dvt in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dand4_1_lvt | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dand4_1_lvt in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dao21_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dao21_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dao21_1_dvt | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dao21_1_dvt in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dao21_1_lvt | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dao21_1_lvt in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dao22_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dao22_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dffr_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dffr_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dffr_2 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dffr_2 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dffs_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dffs_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dor4_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dor4_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| - | block.lef_power_direction | warning |  |  |  | build/lef/pollen_sc.lef: 82 power/ground pins are DIRECTION INPUT (the .mag ports say `inout`, which Magic does not know: its class is `bidirectional`); OpenROAD then refuses buf_4 as a buffer (ODB-1207, RSZ-3003). The flow's runtime LEF copy has them INOUT |
| pollen_block | block.drc.klayout.psdm.1 | error |  |  | (37.440, 26.640) | KLayout: 2 x psdm.1 (psdm.1 : min. psdm spacing in periphery : 0.38um) |
| pollen_block | block.drc.klayout.psdm.2 | error |  |  | (37.060, 26.640) | KLayout: 2 x psdm.2 (psdm.2 : min. psdm width in periphery : 0.38um) |
| - | block.cells_unused | error |  |  |  | row cells not in the routed block: pollen_sc__dffsr_1 |
