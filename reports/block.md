# pollen-audit block

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 18 | 0 | 0 | 67.14 |

Inputs: `design` = `block/pollen_block.v`, `platform` = `platform/pollen_sc`, `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `liberty` = `views/lib/pollen_sc__tt_025C_1v80.lib`, `flow` = `$FLOW_HOME`, `cores` = `3`, `defines` = `-DPOLLEN_HAVE_DFFS_2 -DPOLLEN_HAVE_DFFSR_1 -DPOLLEN_HAVE_DFFSR_2`

## DRC of the merged GDS

| deck | errors | rules |
|---|---|---|
| Magic drc(full), flattened | 0 | - |
| KLayout sky130A_mr.drc (feol, beol, offgrid, seal, floating_met) and met_min_ca_density.lydrc | 0 | - |

## LVS

| layout | schematic | result | detail |
|---|---|---|---|
| Magic extraction of 6_final.gds | flow netlist (write_verilog -include_pwr_gnd) + Hdl21 cells | match | devices layout 230 / netlist 230 |

## Cells placed

| cell | instances | Liberty |
|---|---|---|
| pollen_sc__buf_4 | 6 | views/lib |
| pollen_sc__dand2_1 | 1 | views/lib |
| pollen_sc__dand4_1 | 1 | views/lib |
| pollen_sc__dand4_1_dvt | 1 | views/lib |
| pollen_sc__dand4_1_lvt | 1 | views/lib |
| pollen_sc__dao21_1 | 1 | views/lib |
| pollen_sc__dao21_1_dvt | 1 | views/lib |
| pollen_sc__dao21_1_lvt | 1 | views/lib |
| pollen_sc__dao22_1 | 2 | views/lib |
| pollen_sc__decap_4 | 174 | views/lib |
| pollen_sc__dffr_1 | 10 | views/lib |
| pollen_sc__dffr_2 | 5 | views/lib |
| pollen_sc__dffs_1 | 3 | views/lib |
| pollen_sc__dffs_2 | 1 | views/lib |
| pollen_sc__dffsr_1 | 1 | views/lib |
| pollen_sc__dffsr_2 | 1 | views/lib |
| pollen_sc__dor4_1 | 1 | views/lib |
| pollen_sc__fill_1 | 25 | views/lib |
| pollen_sc__fill_2 | 21 | views/lib |
| pollen_sc__inv_1 | 1 | views/lib |
| pollen_sc__inv_4 | 14 | views/lib |
| pollen_sc__tiehilo_1 | 4 | views/lib |
| pollen_sc__welltap | 45 | views/lib |

## Timing (OpenSTA, clk 6.0 ns)

| corner | WNS setup (ns) | TNS setup | WNS hold (ns) | u_d1 X rise, setup slack | u_d1 X fall (precharge), hold slack | max slew violations | max cap violations | parasitics |
|---|---|---|---|---|---|---|---|---|
| tt | 1.6516 | 0.0000 | 0.1766 | 1.721 | 0.263 | 0 | 0 | 6_final.spef (OpenRCX) |
| ss | 0.1166 | 0.0000 | 0.2709 | 1.027 | 0.393 | 0 | 0 | 6_final.spef (OpenRCX) |

## Run time (s)

| step | seconds |
|---|---|
| platform (tech LEF, tracks, snapshots) | 0.0 |
| ORFS flow (synth .. finish) | 55.4 |
| Magic full DRC | 2.4 |
| KLayout DRC (sky130A_mr.drc, all groups) | 4.7 |
| KLayout density (met_min_ca_density.lydrc) | 2.1 |
| LVS (Magic extraction, netgen) | 2.3 |
| OpenSTA (tt, ss) | 0.1 |
| make block total (this command) | 67.2 |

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
| 3_1_place_gp_skip_io | 0.3 |
| 3_2_place_iop | 0.3 |
| 3_3_place_gp | 0.4 |
| 3_4_place_resized | 0.3 |
| 3_5_place_dp | 0.3 |
| 4_1_cts | 1.4 |
| 5_1_grt | 11.7 |
| 5_2_route | 15.7 |
| 5_3_fillcell | 0.3 |
| 6_1_fill | 0.2 |
| 6_1_merge | 2.0 |
| 6_report | 1.6 |

## Notes

- density (clear area per layer, >= 0.4 required): li1 0.818, m1 0.808, m2 0.967, m3 0.966, m4 0.902, m5 1.000
- 8 cores on the machine; cells used by the block Verilog: 18
- results in build/block/orfs/results/pollen_sc/pollen_block/base (git-ignored): 6_final.gds, 6_final.odb, 6_final.v

## Findings

None.
