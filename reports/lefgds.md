# pollen-audit lefgds

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 0.34 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `cells` = `all`, `report_only` = `False`, `verilog` = `views/verilog/pollen_sc.v`, `liberty` = `views/lib/pollen_sc__ss_100C_1v60.lib views/lib/pollen_sc__tt_025C_1v80.lib`

## Cells with findings

| cell | findings | rules |
|---|---|---|
| (none) | 0 |  |

## Findings per rule

| rule | count |
|---|---|
| (none) | 0 |

## Notes

- 23 cells checked in 0.3 s
- Pins on pwell (no drawn GDS layer in SKY130) are checked only for a label of the same name on 64/59 or 122/5,16.
- verilog views/verilog/pollen_sc.v: pins and directions compared on 23 of the 23 cells (23 cells defined there)
- liberty views/lib/pollen_sc__ss_100C_1v60.lib: pins and directions compared on 23 of the 23 cells (23 cells defined there)
- liberty views/lib/pollen_sc__tt_025C_1v80.lib: pins and directions compared on 23 of the 23 cells (23 cells defined there)

## Findings

None.
