# pollen-audit signoff

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 20 | 2 | 0 | 709.39 |

Inputs: `cells` = `cells/*`, `pdk` = `$PDK_ROOT/sky130A`

## Summary

| cell | sites | area um^2 | DRC Magic | DRC KLayout | LVS (layout devices) | PEX sim tt | PEX sim ss | kit nearest | kit area um^2 | area ratio | width in tracks (ours / kit) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | 8 | 12.787 | 0 | 0 | match (5 nfet_01v8, 5 pfet_01v8) | pass: 2/2 vectors, rise 96 ps, fall 124 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 133 ps, fall 166 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__buf_4 | 7.507 | 1.70 | 8 / 6 |
| pollen_sc__dand2_1 | 10 | 15.984 | 0 | 0 | match (2 nfet_01v8, 3 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 28/28 phases, eval 205.2 ps, precharge 230.0 ps, sleep entry 294.7 ps, swing 0.00-1.80 V | pass: 28/28 phases, eval 311.2 ps, precharge 355.5 ps, sleep entry 408.3 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and2_1 | 6.256 | 2.55 | 10 / 5 |
| pollen_sc__dand4_1 | 12 | 19.181 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 112/112 phases, eval 329.5 ps, precharge 266.2 ps, sleep entry 314.8 ps, swing 0.00-1.80 V | pass: 112/112 phases, eval 592.9 ps, precharge 406.9 ps, sleep entry 439.0 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and4_1 | 8.758 | 2.19 | 12 / 7 |
| pollen_sc__dand4_1_dvt | 11 | 17.582 | 0 | 0 | match (1 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 80/80 phases, eval 314.0 ps, precharge 199.8 ps, swing 0.00-1.80 V | pass: 80/80 phases, eval 559.0 ps, precharge 306.7 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and4_1 | 8.758 | 2.01 | 11 / 7 |
| pollen_sc__dand4_1_lvt | 11 | 17.582 | 0 | 0 | match (6 nfet_01v8_lvt, 3 pfet_01v8_lvt) | pass: 80/80 phases, eval 404.2 ps, precharge 198.0 ps, swing 0.00-1.80 V | pass: 80/80 phases, eval 788.7 ps, precharge 296.9 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and4_1 | 8.758 | 2.01 | 11 / 7 |
| pollen_sc__dao21_1 | 12 | 19.181 | 0 | 0 | match (2 nfet_01v8, 4 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 56/56 phases, eval 238.9 ps, precharge 276.0 ps, sleep entry 304.3 ps, swing 0.00-1.80 V | pass: 56/56 phases, eval 360.6 ps, precharge 425.6 ps, sleep entry 424.3 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 2.56 | 12 / 6 |
| pollen_sc__dao21_1_dvt | 11 | 17.582 | 0 | 0 | match (1 nfet_01v8, 4 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 40/40 phases, eval 226.8 ps, precharge 249.9 ps, swing 0.00-1.80 V | pass: 40/40 phases, eval 338.9 ps, precharge 384.6 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 2.34 | 11 / 6 |
| pollen_sc__dao21_1_lvt | 11 | 17.582 | 0 | 0 | match (5 nfet_01v8_lvt, 3 pfet_01v8_lvt) | pass: 40/40 phases, eval 270.9 ps, precharge 235.8 ps, swing 0.00-1.80 V | pass: 40/40 phases, eval 426.7 ps, precharge 357.1 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 2.34 | 11 / 6 |
| pollen_sc__dao22_1 | 13 | 20.779 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | error: ngspice timed out after 300 s | pass: 112/112 phases, eval 384.6 ps, precharge 454.1 ps, sleep entry 445.3 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a22o_1 | 8.758 | 2.37 | 13 / 7 |
| pollen_sc__decap_4 | 4 | 6.394 | 0 | 0 | match (1 nfet_01v8, 1 pfet_01v8) | pass: 9.6 fF, 0.00 nA | pass: 9.5 fF, 0.00 nA | sky130_fd_sc_hd__decap_4 | 5.005 | 1.28 | 4 / 4 |
| pollen_sc__dffr_1 | 22 | 35.165 | 0 | 0 | match (12 nfet_01v8, 12 pfet_01v8) | pass: 29/29 phases ok, clk-Q rise 456.7 / fall 263.2 ps, setup 186.1 ps, hold 20.9 ps | pass: 29/29 phases ok, clk-Q rise 739.7 / fall 425.3 ps, setup 262.6 ps, hold 23.5 ps | sky130_fd_sc_hd__dfrtp_1 | 25.024 | 1.41 | 22 / 20 |
| pollen_sc__dffr_2 | 23 | 36.763 | 0 | 0 | match (13 nfet_01v8, 13 pfet_01v8) | pass: 29/29 phases ok, clk-Q rise 426.0 / fall 257.7 ps, setup 194.9 ps, hold 21.8 ps | pass: 29/29 phases ok, clk-Q rise 694.1 / fall 412.7 ps, setup 276.7 ps, hold 24.4 ps | sky130_fd_sc_hd__dfrtp_2 | 26.275 | 1.40 | 23 / 21 |
| pollen_sc__dffs_1 | 23 | 36.763 | 0 | 0 | match (13 nfet_01v8, 13 pfet_01v8) | pass: 31/31 phases ok, clk-Q rise 241.0 / fall 349.6 ps, setup 487.6 ps, hold -30.1 ps | pass: 31/31 phases ok, clk-Q rise 382.5 / fall 588.5 ps, setup 629.1 ps, hold -58.2 ps | sky130_fd_sc_hd__dfstp_1 | 26.275 | 1.40 | 23 / 21 |
| pollen_sc__dor4_1 | 14 | 22.378 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | error: ngspice timed out after 300 s | pass: 112/112 phases, eval 298.1 ps, precharge 491.7 ps, sleep entry 432.2 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__or4_1 | 7.507 | 2.98 | 14 / 6 |
| pollen_sc__fill_1 | 1 | 1.598 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__fill_1 | 1.251 | 1.28 | 1 / 1 |
| pollen_sc__fill_2 | 2 | 3.197 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__fill_2 | 2.502 | 1.28 | 2 / 2 |
| pollen_sc__inv_1 | 3 | 4.795 | 0 | 0 | match (1 nfet_01v8, 1 pfet_01v8) | pass: 2/2 vectors, rise 66 ps, fall 47 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 80 ps, fall 63 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_1 | 3.754 | 1.28 | 3 / 3 |
| pollen_sc__inv_4 | 6 | 9.590 | 0 | 0 | match (4 nfet_01v8, 4 pfet_01v8) | pass: 2/2 vectors, rise 42 ps, fall 32 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 49 ps, fall 42 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_4 | 6.256 | 1.53 | 6 / 5 |
| pollen_sc__tiehilo_1 | 4 | 6.394 | 0 | 0 | match (2 nfet_01v8, 2 pfet_01v8) | pass: HI 1.758 V, LO 0.017 V at 10 uA (10 kOhm stress: HI 1.13 V, LO 0.31 V) | pass: HI 1.547 V, LO 0.027 V at 10 uA (10 kOhm stress: HI 0.88 V, LO 0.44 V) | sky130_fd_sc_hd__conb_1 | 3.754 | 1.70 | 4 / 3 |
| pollen_sc__welltap | 2 | 3.197 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 2.56 | 2 / 1 |

## Abutment array

| rows (orientations) | cells placed | abutting pairs | ordered pairs covered | DRC Magic | DRC KLayout |
|---|---|---|---|---|---|
| 4 (R0, MX, MY, R180) | 4984 | 4980 | 400 | 0 | 0 |

## Run time per cell

| cell | seconds |
|---|---|
| pollen_sc__buf_4 | 77.2 |
| pollen_sc__dand2_1 | 99.4 |
| pollen_sc__dand4_1 | 111.1 |
| pollen_sc__dand4_1_dvt | 100.0 |
| pollen_sc__dand4_1_lvt | 108.9 |
| pollen_sc__dao21_1 | 94.1 |
| pollen_sc__dao21_1_dvt | 47.8 |
| pollen_sc__dao21_1_lvt | 56.2 |
| pollen_sc__dao22_1 | 468.0 |
| pollen_sc__decap_4 | 33.4 |
| pollen_sc__dffr_1 | 466.4 |
| pollen_sc__dffr_2 | 473.9 |
| pollen_sc__dffs_1 | 465.6 |
| pollen_sc__dor4_1 | 409.4 |
| pollen_sc__fill_1 | 38.3 |
| pollen_sc__fill_2 | 45.8 |
| pollen_sc__inv_1 | 225.0 |
| pollen_sc__inv_4 | 81.2 |
| pollen_sc__tiehilo_1 | 41.0 |
| pollen_sc__welltap | 24.4 |

## Notes

- whole sign-off: 709.4 s on 8 cores, 6 jobs
- KLayout deck: sky130A_mr.drc with feol, beol, offgrid (see README for the groups left off)

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| pollen_sc__dao22_1 | pex_tt | error |  |  |  | extracted simulation at tt: error: ngspice timed out after 300 s |
| pollen_sc__dor4_1 | pex_tt | error |  |  |  | extracted simulation at tt: error: ngspice timed out after 300 s |
