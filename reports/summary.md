# pollen-audit signoff

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 32 | 0 | 0 | 513.12 |

Inputs: `cells` = `cells/*`, `pdk` = `$PDK_ROOT/sky130A`

## Summary

| cell | sites | area um^2 | DRC Magic | DRC KLayout | LVS (layout devices) | PEX sim tt | PEX sim ss | kit nearest | kit area um^2 | area ratio | width in tracks (ours / kit) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | 7 | 11.189 | 0 | 0 | match (5 nfet_01v8, 5 pfet_01v8) | pass: 2/2 vectors, rise 78 ps, fall 79 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 107 ps, fall 103 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__buf_4 | 7.507 | 1.49 | 7 / 6 |
| pollen_sc__dand2_1 | 7 | 11.189 | 0 | 0 | match (2 nfet_01v8, 3 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 28/28 phases, eval 146.5 ps, precharge 293.8 ps, sleep entry 310.6 ps, swing 0.00-1.80 V | pass: 28/28 phases, eval 208.3 ps, precharge 479.4 ps, sleep entry 445.7 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and2_1 | 6.256 | 1.79 | 7 / 5 |
| pollen_sc__dand2_1_dvt | 6 | 9.590 | 0 | 0 | match (1 nfet_01v8, 3 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 20/20 phases, eval 143.8 ps, precharge 228.3 ps, swing 0.00-1.80 V | pass: 20/20 phases, eval 203.5 ps, precharge 374.1 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and2_1 | 6.256 | 1.53 | 6 / 5 |
| pollen_sc__dand2_1_lvt | 6 | 9.590 | 0 | 0 | match (4 nfet_01v8_lvt, 3 pfet_01v8_lvt) | pass: 20/20 phases, eval 167.3 ps, precharge 234.2 ps, swing 0.00-1.80 V | pass: 20/20 phases, eval 250.4 ps, precharge 371.1 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and2_1 | 6.256 | 1.53 | 6 / 5 |
| pollen_sc__dand4_1 | 9 | 14.386 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 112/112 phases, eval 206.9 ps, precharge 359.6 ps, sleep entry 345.0 ps, swing 0.00-1.80 V | pass: 112/112 phases, eval 313.3 ps, precharge 581.8 ps, sleep entry 495.9 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and4_1 | 8.758 | 1.64 | 9 / 7 |
| pollen_sc__dand4_1_dvt | 8 | 12.787 | 0 | 0 | match (1 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 80/80 phases, eval 202.8 ps, precharge 248.4 ps, swing 0.00-1.80 V | pass: 80/80 phases, eval 305.5 ps, precharge 401.4 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and4_1 | 8.758 | 1.46 | 8 / 7 |
| pollen_sc__dand4_1_lvt | 8 | 12.787 | 0 | 0 | match (6 nfet_01v8_lvt, 3 pfet_01v8_lvt) | pass: 80/80 phases, eval 233.8 ps, precharge 250.6 ps, swing 0.00-1.80 V | pass: 80/80 phases, eval 368.6 ps, precharge 392.5 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__and4_1 | 8.758 | 1.46 | 8 / 7 |
| pollen_sc__dao21_1 | 9 | 14.386 | 0 | 0 | match (2 nfet_01v8, 4 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 56/56 phases, eval 173.7 ps, precharge 332.5 ps, sleep entry 343.4 ps, swing 0.00-1.80 V | pass: 56/56 phases, eval 252.7 ps, precharge 517.1 ps, sleep entry 519.4 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 1.92 | 9 / 6 |
| pollen_sc__dao21_1_dvt | 7 | 11.189 | 0 | 0 | match (1 nfet_01v8, 4 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 40/40 phases, eval 160.5 ps, precharge 277.1 ps, swing 0.00-1.80 V | pass: 40/40 phases, eval 229.7 ps, precharge 431.8 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 1.49 | 7 / 6 |
| pollen_sc__dao21_1_lvt | 7 | 11.189 | 0 | 0 | match (5 nfet_01v8_lvt, 3 pfet_01v8_lvt) | pass: 40/40 phases, eval 187.6 ps, precharge 265.2 ps, swing 0.00-1.80 V | pass: 40/40 phases, eval 282.2 ps, precharge 408.5 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a21o_1 | 7.507 | 1.49 | 7 / 6 |
| pollen_sc__dao22_1 | 10 | 15.984 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 112/112 phases, eval 189.4 ps, precharge 362.8 ps, sleep entry 365.2 ps, swing 0.00-1.80 V | pass: 112/112 phases, eval 275.3 ps, precharge 561.1 ps, sleep entry 555.0 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a22o_1 | 8.758 | 1.83 | 10 / 7 |
| pollen_sc__dao22_1_dvt | 8 | 12.787 | 0 | 0 | match (1 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 80/80 phases, eval 173.4 ps, precharge 310.1 ps, swing 0.00-1.80 V | pass: 80/80 phases, eval 249.7 ps, precharge 481.8 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a22o_1 | 8.758 | 1.46 | 8 / 7 |
| pollen_sc__dao22_1_lvt | 8 | 12.787 | 0 | 0 | match (6 nfet_01v8_lvt, 3 pfet_01v8_lvt) | pass: 80/80 phases, eval 198.8 ps, precharge 290.4 ps, swing 0.00-1.80 V | pass: 80/80 phases, eval 299.3 ps, precharge 446.7 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__a22o_1 | 8.758 | 1.46 | 8 / 7 |
| pollen_sc__decap_4 | 4 | 6.394 | 0 | 0 | match (1 nfet_01v8, 1 pfet_01v8) | pass: 9.6 fF, 0.00 nA | pass: 9.5 fF, 0.00 nA | sky130_fd_sc_hd__decap_4 | 5.005 | 1.28 | 4 / 4 |
| pollen_sc__dffr_1 | 23 | 36.763 | 0 | 0 | match (13 nfet_01v8, 13 pfet_01v8) | pass: 29/29 phases ok, clk-Q rise 285.3 / fall 189.2 ps, setup 220.4 ps, hold -25.7 ps | pass: 29/29 phases ok, clk-Q rise 424.4 / fall 274.5 ps, setup 311.8 ps, hold -40.6 ps | sky130_fd_sc_hd__dfrtp_1 | 25.024 | 1.47 | 23 / 20 |
| pollen_sc__dffr_2 | 24 | 38.362 | 0 | 0 | match (14 nfet_01v8, 14 pfet_01v8) | pass: 29/29 phases ok, clk-Q rise 281.1 / fall 197.2 ps, setup 220.4 ps, hold -24.8 ps | pass: 29/29 phases ok, clk-Q rise 416.4 / fall 284.1 ps, setup 310.9 ps, hold -39.7 ps | sky130_fd_sc_hd__dfrtp_2 | 26.275 | 1.46 | 24 / 21 |
| pollen_sc__dffs_1 | 23 | 36.763 | 0 | 0 | match (13 nfet_01v8, 13 pfet_01v8) | pass: 31/31 phases ok, clk-Q rise 235.6 / fall 176.2 ps, setup 248.5 ps, hold -25.7 ps | pass: 31/31 phases ok, clk-Q rise 348.5 / fall 260.4 ps, setup 368.9 ps, hold -42.4 ps | sky130_fd_sc_hd__dfstp_1 | 26.275 | 1.40 | 23 / 21 |
| pollen_sc__dffs_2 | 24 | 38.362 | 0 | 0 | match (14 nfet_01v8, 14 pfet_01v8) | pass: 31/31 phases ok, clk-Q rise 236.9 / fall 185.4 ps, setup 247.7 ps, hold -24.8 ps | pass: 31/31 phases ok, clk-Q rise 350.8 / fall 272.8 ps, setup 367.2 ps, hold -41.5 ps | sky130_fd_sc_hd__dfstp_2 | 26.275 | 1.46 | 24 / 21 |
| pollen_sc__dffsr_1 | 27 | 43.157 | 0 | 0 | match (16 nfet_01v8, 16 pfet_01v8) | pass: 73/73 phases ok, clk-Q rise 286.3 / fall 206.5 ps, setup 258.2 ps, hold -31.0 ps | pass: 73/73 phases ok, clk-Q rise 423.8 / fall 298.4 ps, setup 385.6 ps, hold -51.2 ps | sky130_fd_sc_hd__dfbbp_1 | 32.531 | 1.33 | 27 / 26 |
| pollen_sc__dffsr_2 | 27 | 43.157 | 0 | 0 | match (17 nfet_01v8, 17 pfet_01v8) | pass: 73/73 phases ok, clk-Q rise 281.2 / fall 211.3 ps, setup 256.4 ps, hold -30.1 ps | pass: 73/73 phases ok, clk-Q rise 419.3 / fall 303.9 ps, setup 383.0 ps, hold -50.3 ps | sky130_fd_sc_hd__dfbbp_1 | 32.531 | 1.33 | 27 / 26 |
| pollen_sc__dly_1 | 10 | 15.984 | 0 | 0 | match (2 nfet_01v8, 2 nfet_01v8_lvt, 2 pfet_01v8, 2 pfet_01v8_hvt) | pass: 2/2 vectors, rise 552 ps, fall 394 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 817 ps, fall 591 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__dlygate4sd3_1 | 10.010 | 1.60 | 10 / 8 |
| pollen_sc__dly_1_lvt | 10 | 15.984 | 0 | 0 | match (4 nfet_01v8_lvt, 4 pfet_01v8_lvt) | pass: 2/2 vectors, rise 340 ps, fall 194 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 541 ps, fall 281 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__clkdlybuf4s50_1 | 10.010 | 1.60 | 10 / 8 |
| pollen_sc__dor4_1 | 10 | 15.984 | 0 | 0 | match (2 nfet_01v8, 5 nfet_01v8_lvt, 1 pfet_01v8, 2 pfet_01v8_hvt) | pass: 112/112 phases, eval 169.4 ps, precharge 331.1 ps, sleep entry 374.8 ps, swing 0.00-1.80 V | pass: 112/112 phases, eval 236.9 ps, precharge 512.4 ps, sleep entry 595.1 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__or4_1 | 7.507 | 2.13 | 10 / 6 |
| pollen_sc__fill_1 | 1 | 1.598 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__fill_1 | 1.251 | 1.28 | 1 / 1 |
| pollen_sc__fill_2 | 2 | 3.197 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__fill_2 | 2.502 | 1.28 | 2 / 2 |
| pollen_sc__inv_1 | 3 | 4.795 | 0 | 0 | match (1 nfet_01v8, 2 pfet_01v8) | pass: 2/2 vectors, rise 46 ps, fall 46 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 54 ps, fall 62 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_1 | 3.754 | 1.28 | 3 / 3 |
| pollen_sc__inv_1_dvt | 3 | 4.795 | 0 | 0 | match (1 nfet_01v8_lvt, 2 pfet_01v8_hvt) | pass: 2/2 vectors, rise 57 ps, fall 39 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 72 ps, fall 53 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_1 | 3.754 | 1.28 | 3 / 3 |
| pollen_sc__inv_1_lvt | 4 | 6.394 | 0 | 0 | match (1 nfet_01v8_lvt, 2 pfet_01v8_lvt) | pass: 2/2 vectors, rise 48 ps, fall 44 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 61 ps, fall 60 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_1 | 3.754 | 1.70 | 4 / 3 |
| pollen_sc__inv_4 | 5 | 7.992 | 0 | 0 | match (4 nfet_01v8, 4 pfet_01v8) | pass: 2/2 vectors, rise 36 ps, fall 36 ps, swing 0.00-1.80 V | pass: 2/2 vectors, rise 43 ps, fall 49 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__inv_4 | 6.256 | 1.28 | 5 / 5 |
| pollen_sc__nand2_1 | 3 | 4.795 | 0 | 0 | match (2 nfet_01v8, 2 pfet_01v8) | pass: 4/4 vectors, rise 67 ps, fall 63 ps, swing 0.00-1.80 V | pass: 4/4 vectors, rise 82 ps, fall 95 ps, swing 0.00-1.60 V | sky130_fd_sc_hd__nand2_1 | 3.754 | 1.28 | 3 / 3 |
| pollen_sc__tiehilo_1 | 4 | 6.394 | 0 | 0 | match (2 nfet_01v8, 2 pfet_01v8) | pass: HI 1.758 V, LO 0.017 V at 10 uA (10 kOhm stress: HI 1.13 V, LO 0.31 V) | pass: HI 1.547 V, LO 0.027 V at 10 uA (10 kOhm stress: HI 0.88 V, LO 0.44 V) | sky130_fd_sc_hd__conb_1 | 3.754 | 1.70 | 4 / 3 |
| pollen_sc__welltap | 3 | 4.795 | 0 | 0 | match (no devices) | n/a: DRC, LVS and abutment only | n/a: DRC, LVS and abutment only | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.251 | 3.83 | 3 / 1 |

## Abutment array

| rows (R0/MX alternating) | DRC tiles | cells placed | ordered pairs | pair placements required | made (from the placements) | side by side | stacked | DRC Magic | DRC KLayout | seconds |
|---|---|---|---|---|---|---|---|---|---|---|
| 186 | 9 | 55292 | 1024 | 16352 | 16352 | 8160/8160 | 8192/8192 | 0 | 0 | 141.1 |

## Run time per cell

| cell | seconds |
|---|---|
| pollen_sc__buf_4 | 10.3 |
| pollen_sc__dand2_1 | 13.9 |
| pollen_sc__dand2_1_dvt | 12.7 |
| pollen_sc__dand2_1_lvt | 12.7 |
| pollen_sc__dand4_1 | 17.5 |
| pollen_sc__dand4_1_dvt | 16.5 |
| pollen_sc__dand4_1_lvt | 15.8 |
| pollen_sc__dao21_1 | 16.2 |
| pollen_sc__dao21_1_dvt | 15.6 |
| pollen_sc__dao21_1_lvt | 14.2 |
| pollen_sc__dao22_1 | 20.4 |
| pollen_sc__dao22_1_dvt | 20.0 |
| pollen_sc__dao22_1_lvt | 18.7 |
| pollen_sc__decap_4 | 14.5 |
| pollen_sc__dffr_1 | 70.6 |
| pollen_sc__dffr_2 | 73.5 |
| pollen_sc__dffs_1 | 76.1 |
| pollen_sc__dffs_2 | 116.6 |
| pollen_sc__dffsr_1 | 132.7 |
| pollen_sc__dffsr_2 | 180.9 |
| pollen_sc__dly_1 | 29.1 |
| pollen_sc__dly_1_lvt | 34.6 |
| pollen_sc__dor4_1 | 49.0 |
| pollen_sc__fill_1 | 19.4 |
| pollen_sc__fill_2 | 7.3 |
| pollen_sc__inv_1 | 12.3 |
| pollen_sc__inv_1_dvt | 16.3 |
| pollen_sc__inv_1_lvt | 14.2 |
| pollen_sc__inv_4 | 17.3 |
| pollen_sc__nand2_1 | 17.8 |
| pollen_sc__tiehilo_1 | 17.3 |
| pollen_sc__welltap | 7.6 |

## Notes

- Abutment array: every ordered pair side by side in the 8 orientation pairs a placer makes (R0|R0, R0|MY, MY|R0, MY|MY in R0 rows; MX|MX, MX|R180, R180|MX, R180|R180 in MX rows) and stacked in the 8 alternate-row combinations (R0/MY under MX/R180 on VPWR, MX/R180 under R0/MY on VGND); coverage counted from the placements. Not required (no placer makes them: wider than the space between two tap columns): pollen_sc__dffsr_1|pollen_sc__dffsr_1, pollen_sc__dffsr_1|pollen_sc__dffsr_2, pollen_sc__dffsr_2|pollen_sc__dffsr_1, pollen_sc__dffsr_2|pollen_sc__dffsr_2.
- whole sign-off: 513.1 s on 8 cores, 3 jobs
- KLayout deck: sky130A_mr.drc with every rule group it has (feol, beol, offgrid, seal, floating_met); its density rules are a chip-level check, run on the routed block (README)

## Findings

None.
