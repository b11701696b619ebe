# pollen-audit block

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 25 | 0 | 0 | 120.92 |

Inputs: `design` = `block/pollen_block.v`, `platform` = `platform/pollen_sc`, `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `liberty` = `views/lib/pollen_sc__tt_025C_1v80.lib`, `flow` = `$FLOW_HOME`, `cores` = `4`, `defines` = `-DPOLLEN_HAVE_DFFS_2 -DPOLLEN_HAVE_DFFSR_1 -DPOLLEN_HAVE_DFFSR_2`

## DRC of the merged GDS

| deck | errors | rules |
|---|---|---|
| Magic drc(full), flattened | 0 | - |
| KLayout sky130A_mr.drc (feol, beol, offgrid, seal, floating_met) and met_min_ca_density.lydrc | 0 | - |

## LVS

| layout | schematic | result | detail |
|---|---|---|---|
| Magic extraction of 6_final.gds | flow netlist (write_verilog -include_pwr_gnd) + Hdl21 cells | match | devices layout 290 / netlist 290 |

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
| pollen_sc__decap_4 | 221 | views/lib |
| pollen_sc__dffr_1 | 15 | views/lib |
| pollen_sc__dffr_2 | 5 | views/lib |
| pollen_sc__dffs_1 | 3 | views/lib |
| pollen_sc__dffs_2 | 1 | views/lib |
| pollen_sc__dffsr_1 | 1 | views/lib |
| pollen_sc__dffsr_2 | 1 | views/lib |
| pollen_sc__dly_1 | 1 | views/lib |
| pollen_sc__dly_1_lvt | 1 | views/lib |
| pollen_sc__dor4_1 | 1 | views/lib |
| pollen_sc__fill_1 | 60 | views/lib |
| pollen_sc__fill_2 | 46 | views/lib |
| pollen_sc__inv_1 | 1 | views/lib |
| pollen_sc__inv_4 | 15 | views/lib |
| pollen_sc__nand2_1 | 1 | views/lib |
| pollen_sc__tiehilo_1 | 4 | views/lib |
| pollen_sc__welltap | 51 | views/lib |

## Timing (OpenSTA, clk 6.0 ns)

| corner | WNS setup (ns) | TNS setup | WNS hold (ns) | u_d1 X rise, setup slack | u_d1 X fall (precharge), hold slack | max slew violations | max cap violations | parasitics |
|---|---|---|---|---|---|---|---|---|
| tt | 1.5692 | 0.0000 | 0.3779 | 2.078 | 0.720 | 0 | 0 | 6_final.spef (OpenRCX) |
| ss | 0.7888 | 0.0000 | 0.3055 | 1.569 | 1.102 | 0 | 0 | 6_final.spef (OpenRCX) |
| ff | 1.6726 | 0.0000 | 0.2678 | 2.334 | 0.531 | 0 | 0 | 6_final.spef (OpenRCX) |

## Run time (s)

| step | seconds |
|---|---|
| platform (tech LEF, tracks, snapshots) | 0.0 |
| ORFS flow (synth .. finish) | 101.9 |
| Magic full DRC | 4.9 |
| KLayout DRC (sky130A_mr.drc, all groups) | 8.4 |
| KLayout density (met_min_ca_density.lydrc) | 2.0 |
| LVS (Magic extraction, netgen) | 3.3 |
| OpenSTA (tt, ss, ff) | 0.4 |
| make block total (this command) | 121.5 |

## Flow steps (s, from the flow's logs)

| log | seconds |
|---|---|
| 1_1_yosys_canonicalize | 0.5 |
| 1_2_yosys | 0.8 |
| 1_synth | 0.8 |
| 2_1_floorplan | 1.1 |
| 2_2_floorplan_macro | 0.7 |
| 2_3_floorplan_tapcell | 0.7 |
| 2_4_floorplan_pdn | 0.7 |
| 3_1_place_gp_skip_io | 1.2 |
| 3_2_place_iop | 0.8 |
| 3_3_place_gp | 4.2 |
| 3_4_place_resized | 0.7 |
| 3_5_place_dp | 0.8 |
| 4_1_cts | 2.8 |
| 5_1_grt | 18.5 |
| 5_2_route | 23.1 |
| 5_3_fillcell | 0.6 |
| 6_1_fill | 0.4 |
| 6_1_merge | 3.4 |
| 6_report | 2.0 |

## Notes

- density (clear area per layer, >= 0.4 required): li1 0.820, m1 0.805, m2 0.963, m3 0.964, m4 0.905, m5 1.000
- 8 cores on the machine; cells used by the block Verilog: 25
- results in build/block/orfs/results/pollen_sc/pollen_block/base (git-ignored): 6_final.gds, 6_final.odb, 6_final.v

## Findings

None.
