# pollen-audit views

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 32 | 0 | 0 | 3.5 |

Inputs: `lib_dir` = `views/lib`, `gds` = `build/gds/pollen_sc.gds`, `out_root` = `.`

## Datasheets

| cell | file | lines | picture |
|---|---|---|---|
| pollen_sc__buf_4 | reports/datasheets/buf_4.md | 34 | yes |
| pollen_sc__dand2_1 | reports/datasheets/dand2_1.md | 48 | yes |
| pollen_sc__dand2_1_dvt | reports/datasheets/dand2_1_dvt.md | 46 | yes |
| pollen_sc__dand2_1_lvt | reports/datasheets/dand2_1_lvt.md | 46 | yes |
| pollen_sc__dand4_1 | reports/datasheets/dand4_1.md | 52 | yes |
| pollen_sc__dand4_1_dvt | reports/datasheets/dand4_1_dvt.md | 50 | yes |
| pollen_sc__dand4_1_lvt | reports/datasheets/dand4_1_lvt.md | 50 | yes |
| pollen_sc__dao21_1 | reports/datasheets/dao21_1.md | 50 | yes |
| pollen_sc__dao21_1_dvt | reports/datasheets/dao21_1_dvt.md | 48 | yes |
| pollen_sc__dao21_1_lvt | reports/datasheets/dao21_1_lvt.md | 48 | yes |
| pollen_sc__dao22_1 | reports/datasheets/dao22_1.md | 52 | yes |
| pollen_sc__dao22_1_dvt | reports/datasheets/dao22_1_dvt.md | 50 | yes |
| pollen_sc__dao22_1_lvt | reports/datasheets/dao22_1_lvt.md | 50 | yes |
| pollen_sc__decap_4 | reports/datasheets/decap_4.md | 25 | yes |
| pollen_sc__dffr_1 | reports/datasheets/dffr_1.md | 49 | yes |
| pollen_sc__dffr_2 | reports/datasheets/dffr_2.md | 49 | yes |
| pollen_sc__dffs_1 | reports/datasheets/dffs_1.md | 49 | yes |
| pollen_sc__dffs_2 | reports/datasheets/dffs_2.md | 49 | yes |
| pollen_sc__dffsr_1 | reports/datasheets/dffsr_1.md | 60 | yes |
| pollen_sc__dffsr_2 | reports/datasheets/dffsr_2.md | 60 | yes |
| pollen_sc__dly_1 | reports/datasheets/dly_1.md | 34 | yes |
| pollen_sc__dly_1_lvt | reports/datasheets/dly_1_lvt.md | 34 | yes |
| pollen_sc__dor4_1 | reports/datasheets/dor4_1.md | 52 | yes |
| pollen_sc__fill_1 | reports/datasheets/fill_1.md | 25 | yes |
| pollen_sc__fill_2 | reports/datasheets/fill_2.md | 25 | yes |
| pollen_sc__inv_1 | reports/datasheets/inv_1.md | 34 | yes |
| pollen_sc__inv_1_dvt | reports/datasheets/inv_1_dvt.md | 34 | yes |
| pollen_sc__inv_1_lvt | reports/datasheets/inv_1_lvt.md | 34 | yes |
| pollen_sc__inv_4 | reports/datasheets/inv_4.md | 34 | yes |
| pollen_sc__nand2_1 | reports/datasheets/nand2_1.md | 36 | yes |
| pollen_sc__tiehilo_1 | reports/datasheets/tiehilo_1.md | 26 | yes |
| pollen_sc__welltap | reports/datasheets/welltap.md | 25 | yes |

## Notes

- wrote views/verilog/pollen_sc.v, views/lef/pollen_sc.lef, reports/vs_kit.md, reports/datasheets/

## Findings

None.
