# pollen-audit signoff

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 0 | 0 | 258.84 |

Inputs: `cells` = `cells/*`, `pdk` = `$PDK_ROOT/sky130A`

## Summary

| cell | sites | area um^2 | DRC Magic | DRC KLayout | LVS (layout devices) | PEX sim tt | PEX sim ss | kit nearest | kit area um^2 | area ratio | width in tracks (ours / kit) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | 8 | 12.787 | 0 | 0 | match (5 nfet_01v8, 5 pfet_01v8) | pass: 2/2 vectors, rise 96 ps, fall 124 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 133 ps, fall 166 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__buf_4 | 7.507 | 1.70 | 8 / 6 |
| pollen_sc__dand2_1 | 10 | 15.984 | 0 | 0 | match (2 nfet_01v8, 3 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 28/28 phases, eval 219.9 ps, precharge 224.5 ps, sleep entry 293.4 ps, swing 0.00-1.80 V | pass: 28/28 phases, eval 346.2 ps, precharge 346.9 ps, sleep entry 405.8 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and2_1 | 6.256 | 2.55 | 10 / 5 |
| pollen_sc__dand4_1 | 12 | 19.181 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 112/112 phases, eval 379.5 ps, precharge 256.8 ps, sleep entry 311.8 ps, swing 0.00-1.80 V | pass: 112/112 phases, eval 791.0 ps, precharge 392.8 ps, sleep entry 433.8 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and4_1 | 8.758 | 2.19 | 12 / 7 |
| pollen_sc__dand4_1_dvt | 11 | 17.582 | 0 | 0 | match (1 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 80/80 phases, eval 359.2 ps, precharge 196.7 ps, swing 0.00-1.80 V | pass: 80/80 phases, eval 740.9 ps, precharge 301.6 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and4_1 | 8.758 | 2.01 | 11 / 7 |
| pollen_sc__dand4_1_lvt | 11 | 17.582 | 0 | 0 | match (6 nfet_01v8_lvt, 3 pfet_01v8_lvt) | pass: 80/80 phases, eval 505.3 ps, precharge 195.5 ps, swing 0.00-1.80 V | pass: 80/80 phases, eval 1370.4 ps, precharge 292.2 ps, swing 0.00-1.59 V | sky130_fd_sc_hd__and4_1 | 8.758 | 2.01 | 11 / 7 |
| pollen_sc__dao21_1 | 12 | 19.181 | 0 | 0 | match (2 nfet_01v8, 4 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 56/56 phases, eval 262.9 ps, precharge 267.1 ps, sleep entry 302.7 ps, swing 0.00-1.80 V | pass: 56/56 phases, eval 409.9 ps, precharge 411.7 ps, sleep entry 421.1 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 2.56 | 12 / 6 |
| pollen_sc__dao21_1_dvt | 11 | 17.582 | 0 | 0 | match (1 nfet_01v8, 4 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 40/40 phases, eval 248.4 ps, precharge 242.1 ps, swing 0.00-1.80 V | pass: 40/40 phases, eval 383.2 ps, precharge 372.2 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 2.34 | 11 / 6 |
| pollen_sc__dao21_1_lvt | 11 | 17.582 | 0 | 0 | match (5 nfet_01v8_lvt, 3 pfet_01v8_lvt) | pass: 40/40 phases, eval 302.8 ps, precharge 229.8 ps, swing 0.00-1.80 V | pass: 40/40 phases, eval 492.7 ps, precharge 347.6 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 2.34 | 11 / 6 |
| pollen_sc__dao22_1 | 13 | 20.779 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 112/112 phases, eval 279.5 ps, precharge 285.0 ps, sleep entry 314.3 ps, swing 0.00-1.80 V | pass: 112/112 phases, eval 436.5 ps, precharge 437.1 ps, sleep entry 440.2 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a22o_1 | 8.758 | 2.37 | 13 / 7 |
| pollen_sc__decap_4 | 4 | 6.394 | 0 | 0 | match (1 nfet_01v8, 1 pfet_01v8) | pass: 9.6 fF, 0.00 nA | pass: 9.5 fF, 0.00 nA | sky130_fd_sc_hd__decap_4 | 5.005 | 1.28 | 4 / 4 |
| pollen_sc__dffr_1 | 22 | 35.165 | 0 | 0 | match (12 nfet_01v8, 12 pfet_01v8) | pass: 29/29 phases ok, clk-Q rise 457.7 / fall 263.7 ps, setup 187.0 ps, hold 20.9 ps | pass: 29/29 phases ok, clk-Q rise 741.2 / fall 426.1 ps, setup 263.5 ps, hold 23.5 ps | sky130_fd_sc_hd__dfrtp_1 | 25.024 | 1.41 | 22 / 20 |
| pollen_sc__dffr_2 | 23 | 36.763 | 0 | 0 | match (13 nfet_01v8, 13 pfet_01v8) | pass: 29/29 phases ok, clk-Q rise 426.0 / fall 257.7 ps, setup 194.9 ps, hold 21.8 ps | pass: 29/29 phases ok, clk-Q rise 694.2 / fall 412.6 ps, setup 276.7 ps, hold 24.4 ps | sky130_fd_sc_hd__dfrtp_2 | 26.275 | 1.40 | 23 / 21 |
| pollen_sc__dffs_1 | 23 | 36.763 | 0 | 0 | match (13 nfet_01v8, 13 pfet_01v8) | pass: 31/31 phases ok, clk-Q rise 241.0 / fall 349.6 ps, setup 487.6 ps, hold -30.1 ps | pass: 31/31 phases ok, clk-Q rise 382.5 / fall 588.5 ps, setup 629.1 ps, hold -58.2 ps | sky130_fd_sc_hd__dfstp_1 | 26.275 | 1.40 | 23 / 21 |
| pollen_sc__dffs_2 | 24 | 38.362 | 0 | 0 | match (14 nfet_01v8, 14 pfet_01v8) | pass: 31/31 phases ok, clk-Q rise 215.4 / fall 344.8 ps, setup 502.5 ps, hold -29.2 ps | pass: 31/31 phases ok, clk-Q rise 350.9 / fall 592.5 ps, setup 642.3 ps, hold -56.4 ps | sky130_fd_sc_hd__dfstp_2 | 26.275 | 1.46 | 24 / 21 |
| pollen_sc__dffsr_1 | 27 | 43.157 | 0 | 0 | match (15 nfet_01v8, 15 pfet_01v8) | pass: 73/73 phases ok, clk-Q rise 528.2 / fall 295.7 ps, setup 160.6 ps, hold 28.8 ps | pass: 73/73 phases ok, clk-Q rise 846.7 / fall 482.0 ps, setup 237.1 ps, hold 33.2 ps | sky130_fd_sc_hd__dfbbp_1 | 32.531 | 1.33 | 27 / 26 |
| pollen_sc__dffsr_2 | 28 | 44.755 | 0 | 0 | match (17 nfet_01v8, 17 pfet_01v8) | pass: 73/73 phases ok, clk-Q rise 504.5 / fall 295.1 ps, setup 162.4 ps, hold 28.8 ps | pass: 73/73 phases ok, clk-Q rise 816.3 / fall 479.8 ps, setup 238.9 ps, hold 34.1 ps | sky130_fd_sc_hd__dfbbp_1 | 32.531 | 1.38 | 28 / 26 |
| pollen_sc__dor4_1 | 14 | 22.378 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 112/112 phases, eval 223.5 ps, precharge 304.8 ps, sleep entry 307.0 ps, swing 0.00-1.80 V | pass: 112/112 phases, eval 325.1 ps, precharge 472.2 ps, sleep entry 429.3 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__or4_1 | 7.507 | 2.98 | 14 / 6 |
| pollen_sc__fill_1 | 1 | 1.598 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__fill_1 | 1.251 | 1.28 | 1 / 1 |
| pollen_sc__fill_2 | 2 | 3.197 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__fill_2 | 2.502 | 1.28 | 2 / 2 |
| pollen_sc__inv_1 | 3 | 4.795 | 0 | 0 | match (1 nfet_01v8, 1 pfet_01v8) | pass: 2/2 vectors, rise 66 ps, fall 47 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 80 ps, fall 63 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_1 | 3.754 | 1.28 | 3 / 3 |
| pollen_sc__inv_4 | 6 | 9.590 | 0 | 0 | match (4 nfet_01v8, 4 pfet_01v8) | pass: 2/2 vectors, rise 42 ps, fall 32 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 49 ps, fall 42 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_4 | 6.256 | 1.53 | 6 / 5 |
| pollen_sc__tiehilo_1 | 4 | 6.394 | 0 | 0 | match (2 nfet_01v8, 2 pfet_01v8) | pass: HI 1.758 V, LO 0.017 V at 10 uA (10 kOhm stress: HI 1.13 V, LO 0.31 V) | pass: HI 1.547 V, LO 0.027 V at 10 uA (10 kOhm stress: HI 0.88 V, LO 0.44 V) | sky130_fd_sc_hd__conb_1 | 3.754 | 1.70 | 4 / 3 |
| pollen_sc__welltap | 3 | 4.795 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 3.83 | 3 / 1 |

## Abutment array

| rows (R0/MX alternating) | DRC tiles | cells placed | ordered pairs | pair placements required | made (from the placements) | side by side | stacked | DRC Magic | DRC KLayout | seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| 159 | 8 | 38060 | 529 | 8432 | 8432 | 4200/4200 | 4232/4232 | 0 | 0 | 154.8 |

## Run time per cell

| cell | seconds |
|---|---|
| pollen_sc__buf_4 | 22.1 |
| pollen_sc__dand2_1 | 22.7 |
| pollen_sc__dand4_1 | 27.3 |
| pollen_sc__dand4_1_dvt | 26.2 |
| pollen_sc__dand4_1_lvt | 26.4 |
| pollen_sc__dao21_1 | 25.4 |
| pollen_sc__dao21_1_dvt | 23.9 |
| pollen_sc__dao21_1_lvt | 24.2 |
| pollen_sc__dao22_1 | 26.2 |
| pollen_sc__decap_4 | 18.0 |
| pollen_sc__dffr_1 | 59.4 |
| pollen_sc__dffr_2 | 80.4 |
| pollen_sc__dffs_1 | 178.8 |
| pollen_sc__dffs_2 | 155.0 |
| pollen_sc__dffsr_1 | 153.7 |
| pollen_sc__dffsr_2 | 184.6 |
| pollen_sc__dor4_1 | 27.8 |
| pollen_sc__fill_1 | 10.8 |
| pollen_sc__fill_2 | 11.4 |
| pollen_sc__inv_1 | 27.2 |
| pollen_sc__inv_4 | 30.5 |
| pollen_sc__tiehilo_1 | 34.8 |
| pollen_sc__welltap | 18.3 |

## Notes

- Abutment array: every ordered pair side by side in the 8 orientation pairs a placer makes (R0|R0, R0|MY, MY|R0, MY|MY in R0 rows; MX|MX, MX|R180, R180|MX, R180|R180 in MX rows) and stacked in the 8 alternate-row combinations (R0/MY under MX/R180 on VPWR, MX/R180 under R0/MY on VGND); coverage counted from the placements. Not required (no placer makes them: wider than the space between two tap columns): pollen_sc__dffsr_1|pollen_sc__dffsr_1, pollen_sc__dffsr_1|pollen_sc__dffsr_2, pollen_sc__dffsr_2|pollen_sc__dffsr_1, pollen_sc__dffsr_2|pollen_sc__dffsr_2.
- whole sign-off: 258.8 s on 8 cores, 8 jobs
- KLayout deck: sky130A_mr.drc with feol, beol, offgrid (see README for the groups left off)

## Findings

None.
