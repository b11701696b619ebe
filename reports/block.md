# pollen-audit block

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 27 | 0 | 0 | 112.5 |

Inputs: `design` = `block/pollen_block.v`, `platform` = `platform/pollen_sc`, `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `liberty` = `views/lib/pollen_sc__tt_025C_1v80.lib`, `flow` = `$FLOW_HOME`, `cores` = `3`, `defines` = `-DPOLLEN_HAVE_DFFS_2 -DPOLLEN_HAVE_DFFSR_1 -DPOLLEN_HAVE_DFFSR_2`

## DRC of the merged GDS

| deck | errors | rules |
|---|---|---|
| Magic drc(full), flattened | 0 | - |
| KLayout sky130A_mr.drc (feol, beol, offgrid, seal, floating_met) and met_min_ca_density.lydrc | 0 | - |

## LVS

| layout | schematic | result | detail |
|---|---|---|---|
| Magic extraction of 6_final.gds | flow netlist (write_verilog -include_pwr_gnd) + Hdl21 cells | match | devices layout 309 / netlist 309 |

## Cells placed

| cell | instances | Liberty |
|---|---|---|
| pollen_sc__buf_4 | 6 | views/lib |
| pollen_sc__dand2_1 | 1 | views/lib |
| pollen_sc__dand2_1_dvt | 1 | views/lib |
| pollen_sc__dand2_1_lvt | 1 | views/lib |
| pollen_sc__dand4_1 | 1 | views/lib |
| pollen_sc__dand4_1_dvt | 1 | views/lib |
| pollen_sc__dand4_1_lvt | 1 | views/lib |
| pollen_sc__dao21_1 | 1 | views/lib |
| pollen_sc__dao21_1_dvt | 1 | views/lib |
| pollen_sc__dao21_1_lvt | 1 | views/lib |
| pollen_sc__dao22_1 | 2 | views/lib |
| pollen_sc__dao22_1_dvt | 1 | views/lib |
| pollen_sc__dao22_1_lvt | 1 | views/lib |
| pollen_sc__decap_4 | 238 | views/lib |
| pollen_sc__dffr_1 | 15 | views/lib |
| pollen_sc__dffr_2 | 5 | views/lib |
| pollen_sc__dffs_1 | 3 | views/lib |
| pollen_sc__dffs_2 | 1 | views/lib |
| pollen_sc__dffsr_1 | 1 | views/lib |
| pollen_sc__dffsr_2 | 1 | views/lib |
| pollen_sc__dly_1 | 1 | views/lib |
| pollen_sc__dly_1_lvt | 1 | views/lib |
| pollen_sc__dor4_1 | 1 | views/lib |
| pollen_sc__fill_1 | 39 | views/lib |
| pollen_sc__fill_2 | 28 | views/lib |
| pollen_sc__inv_1 | 1 | views/lib |
| pollen_sc__inv_1_dvt | 1 | views/lib |
| pollen_sc__inv_1_lvt | 1 | views/lib |
| pollen_sc__inv_4 | 15 | views/lib |
| pollen_sc__nand2_1 | 1 | views/lib |
| pollen_sc__tiehilo_1 | 4 | views/lib |
| pollen_sc__welltap | 51 | views/lib |

## Timing (OpenSTA, clk 6.0 ns)

| corner | WNS setup (ns) | TNS setup | WNS hold (ns) | u_d1 X rise, setup slack | u_d1 X fall (precharge), hold slack | max slew violations | max cap violations | parasitics |
|---|---|---|---|---|---|---|---|---|
| tt | 1.6107 | 0.0000 | 0.5313 | 2.037 | 0.720 | 0 | 0 | 6_final.spef (OpenRCX) |
| ss | 0.8518 | 0.0000 | 0.2939 | 1.552 | 1.099 | 0 | 0 | 6_final.spef (OpenRCX) |
| ff | 1.9274 | 0.0000 | 0.3832 | 2.290 | 0.533 | 0 | 0 | 6_final.spef (OpenRCX) |

## Run time (s)

| step | seconds |
|---|---|
| platform (tech LEF, tracks, snapshots) | 0.3 |
| ORFS flow (synth .. finish) | 88.2 |
| Magic full DRC | 4.3 |
| KLayout DRC (sky130A_mr.drc, all groups) | 7.9 |
| KLayout density (met_min_ca_density.lydrc) | 3.8 |
| LVS (Magic extraction, netgen) | 5.8 |
| OpenSTA (tt, ss, ff) | 2.2 |
| make block total (this command) | 112.8 |

## Flow steps (s, from the flow's logs)

| log | seconds |
|---|---|
| 1_1_yosys_canonicalize | 0.3 |
| 1_2_yosys | 0.8 |
| 1_synth | 0.7 |
| 2_1_floorplan | 0.7 |
| 2_2_floorplan_macro | 0.4 |
| 2_3_floorplan_tapcell | 0.3 |
| 2_4_floorplan_pdn | 0.3 |
| 3_1_place_gp_skip_io | 0.6 |
| 3_2_place_iop | 0.5 |
| 3_3_place_gp | 1.9 |
| 3_4_place_resized | 0.5 |
| 3_5_place_dp | 0.6 |
| 4_1_cts | 1.7 |
| 5_1_grt | 14.1 |
| 5_2_route | 31.4 |
| 5_3_fillcell | 0.3 |
| 6_1_fill | 0.8 |
| 6_1_merge | 2.5 |
| 6_report | 2.3 |

## Notes

- density (clear area per layer, >= 0.4 required): li1 0.816, m1 0.804, m2 0.964, m3 0.964, m4 0.905, m5 1.000
- 8 cores on the machine; cells used by the block Verilog: 27
- results in build/block/orfs/results/pollen_sc/pollen_block/base (git-ignored): 6_final.gds, 6_final.odb, 6_final.v

## Findings

None.
