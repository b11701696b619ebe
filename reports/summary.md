# pollen-audit signoff

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 8 | 0 | 0 | 21.21 |

Inputs: `cells` = `cells/*`, `pdk` = `$PDK_ROOT/sky130A`

## Summary

| cell | sites | area um^2 | DRC Magic | DRC KLayout | LVS (layout devices) | PEX sim tt | PEX sim ss | kit nearest | kit area um^2 | area ratio | width in tracks (ours / kit) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | 8 | 12.787 | 0 | 0 | match (5 nfet_01v8, 5 pfet_01v8) | pass: 2/2 vectors, rise 96 ps, fall 124 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 133 ps, fall 166 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__buf_4 | 7.507 | 1.70 | 8 / 6 |
| pollen_sc__decap_4 | 4 | 6.394 | 0 | 0 | match (1 nfet_01v8, 1 pfet_01v8) | pass: 9.6 fF, 0.00 nA | pass: 9.5 fF, 0.00 nA | sky130_fd_sc_hd__decap_4 | 5.005 | 1.28 | 4 / 4 |
| pollen_sc__fill_1 | 1 | 1.598 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__fill_1 | 1.251 | 1.28 | 1 / 1 |
| pollen_sc__fill_2 | 2 | 3.197 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__fill_2 | 2.502 | 1.28 | 2 / 2 |
| pollen_sc__inv_1 | 3 | 4.795 | 0 | 0 | match (1 nfet_01v8, 1 pfet_01v8) | pass: 2/2 vectors, rise 66 ps, fall 47 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 80 ps, fall 63 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_1 | 3.754 | 1.28 | 3 / 3 |
| pollen_sc__inv_4 | 6 | 9.590 | 0 | 0 | match (4 nfet_01v8, 4 pfet_01v8) | pass: 2/2 vectors, rise 42 ps, fall 32 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 49 ps, fall 42 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_4 | 6.256 | 1.53 | 6 / 5 |
| pollen_sc__tiehilo_1 | 4 | 6.394 | 0 | 0 | match (2 nfet_01v8, 2 pfet_01v8) | pass: HI 1.758 V, LO 0.017 V at 10 uA (10 kOhm stress: HI 1.13 V, LO 0.31 V) | pass: HI 1.547 V, LO 0.027 V at 10 uA (10 kOhm stress: HI 0.88 V, LO 0.44 V) | sky130_fd_sc_hd__conb_1 | 3.754 | 1.70 | 4 / 3 |
| pollen_sc__welltap | 2 | 3.197 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 2.56 | 2 / 1 |

## Abutment array

| rows (orientations) | cells placed | abutting pairs | ordered pairs covered | DRC Magic | DRC KLayout |
|---|---|---|---|---|---|
| 4 (R0, MX, MY, R180) | 304 | 300 | 64 | 0 | 0 |

## Run time per cell

| cell | seconds |
|---|---|
| pollen_sc__buf_4 | 19.1 |
| pollen_sc__decap_4 | 17.9 |
| pollen_sc__fill_1 | 7.5 |
| pollen_sc__fill_2 | 7.6 |
| pollen_sc__inv_1 | 17.4 |
| pollen_sc__inv_4 | 17.3 |
| pollen_sc__tiehilo_1 | 17.8 |
| pollen_sc__welltap | 7.5 |

## Notes

- whole sign-off: 21.2 s on 8 cores, 8 jobs
- KLayout deck: sky130A_mr.drc with feol, beol, offgrid (see README for the groups left off)

## Findings

None.
