# pollen-audit block

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 17 | 15 | 1 | 73.75 |

Inputs: `design` = `block/pollen_block.v`, `platform` = `platform/pollen_sc`, `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `liberty` = `views/lib/pollen_sc__tt_025C_1v80.lib`, `flow` = `$FLOW_HOME`, `cores` = `3`, `defines` = `-DPOLLEN_HAVE_DFFSR_1 -DPOLLEN_HAVE_DFFSR_2`

## DRC of the merged GDS

| deck | errors | rules |
|---|---|---|
| Magic drc(full), flattened | 0 | - |
| KLayout sky130A_mr.drc (feol, beol, offgrid, seal, floating_met) and met_min_ca_density.lydrc | 0 | - |

## LVS

| layout | schematic | result | detail |
|---|---|---|---|
| Magic extraction of 6_final.gds | flow netlist (write_verilog -include_pwr_gnd) + Hdl21 cells | match | devices layout 229 / netlist 229 |

## Cells placed

| cell | instances | Liberty |
|---|---|---|
| pollen_sc__buf_4 | 6 | views/lib |
| pollen_sc__dand2_1 | 1 | stub |
| pollen_sc__dand4_1 | 1 | stub |
| pollen_sc__dand4_1_dvt | 1 | stub |
| pollen_sc__dand4_1_lvt | 1 | stub |
| pollen_sc__dao21_1 | 1 | stub |
| pollen_sc__dao21_1_dvt | 1 | stub |
| pollen_sc__dao21_1_lvt | 1 | stub |
| pollen_sc__dao22_1 | 2 | stub |
| pollen_sc__decap_4 | 173 | views/lib |
| pollen_sc__dffr_1 | 10 | stub |
| pollen_sc__dffr_2 | 5 | stub |
| pollen_sc__dffs_1 | 4 | stub |
| pollen_sc__dffsr_1 | 1 | stub |
| pollen_sc__dffsr_2 | 1 | stub |
| pollen_sc__dor4_1 | 1 | stub |
| pollen_sc__fill_1 | 22 | views/lib |
| pollen_sc__fill_2 | 25 | views/lib |
| pollen_sc__inv_1 | 1 | views/lib |
| pollen_sc__inv_4 | 14 | views/lib |
| pollen_sc__tiehilo_1 | 4 | views/lib |
| pollen_sc__welltap | 45 | views/lib |

## Timing (OpenSTA, clk 5 ns)

| corner | WNS setup (ns) | TNS setup | WNS hold (ns) | u_d1 X rise, setup slack | u_d1 X fall (precharge), hold slack | parasitics |
|---|---|---|---|---|---|---|
| tt | 1.1253 | 0.0000 | 0.3383 | 1.150 | 0.379 | 6_final.spef (OpenRCX) |
| ss | 1.0317 | 0.0000 | 0.3626 | 1.060 | 0.419 | 6_final.spef (OpenRCX) |

## Run time (s)

| step | seconds |
|---|---|
| platform (tech LEF, tracks, snapshots) | 0.1 |
| ORFS flow (synth .. finish) | 59.8 |
| Magic full DRC | 2.1 |
| KLayout DRC (sky130A_mr.drc, all groups) | 5.5 |
| KLayout density (met_min_ca_density.lydrc) | 2.3 |
| LVS (Magic extraction, netgen) | 3.3 |
| OpenSTA (tt, ss) | 0.1 |
| make block total (this command) | 73.8 |

## Flow steps (s, from the flow's logs)

| log | seconds |
|---|---|
| 1_1_yosys_canonicalize | 0.2 |
| 1_2_yosys | 0.3 |
| 1_synth | 0.3 |
| 2_1_floorplan | 0.3 |
| 2_2_floorplan_macro | 0.3 |
| 2_3_floorplan_tapcell | 0.3 |
| 2_4_floorplan_pdn | 0.3 |
| 3_1_place_gp_skip_io | 0.7 |
| 3_2_place_iop | 0.4 |
| 3_3_place_gp | 0.5 |
| 3_4_place_resized | 0.4 |
| 3_5_place_dp | 0.3 |
| 4_1_cts | 1.5 |
| 5_1_grt | 11.3 |
| 5_2_route | 14.8 |
| 5_3_fillcell | 0.3 |
| 6_1_fill | 0.2 |
| 6_1_merge | 2.5 |
| 6_report | 1.9 |

## Notes

- density (clear area per layer, >= 0.4 required): li1 0.819, m1 0.807, m2 0.966, m3 0.965, m4 0.902, m5 1.000
- 8 cores on the machine; cells used by the block Verilog: 17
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
| pollen_sc__dffsr_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dffsr_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dffsr_2 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dffsr_2 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| pollen_sc__dor4_1 | block.liberty_stub | error |  |  |  | no Liberty for pollen_sc__dor4_1 in views/lib/pollen_sc__tt_025C_1v80.lib: the flow ran on a stub (function, scalar timing) |
| - | block.lef_power_direction | warning |  |  |  | build/lef/pollen_sc.lef: 90 power/ground pins are DIRECTION INPUT (the .mag ports say `inout`, which Magic does not know: its class is `bidirectional`); OpenROAD then refuses buf_4 as a buffer (ODB-1207, RSZ-3003). The flow's runtime LEF copy has them INOUT |
