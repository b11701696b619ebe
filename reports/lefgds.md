# pollen-audit lefgds

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 0.26 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `cells` = `all`, `report_only` = `False`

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

## Findings

None.
