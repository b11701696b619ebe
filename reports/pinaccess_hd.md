# pollen-audit pinaccess

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 437 | 585 | 0 | 0.87 |

Inputs: `lef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, `tlef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, `tracks` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef PITCH/OFFSET`, `cells` = `all`, `min_access` = `2`, `openroad` = `False`, `report_only` = `True`

## Access points per pin

| cell | signal pins | min | pins < 2 | access points per pin |
|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | 5 | 1 | 1 | A1_N:2, A2_N:1, B1:3, B2:3, X:3 |
| sky130_fd_sc_hd__a2bb2o_2 | 5 | 0 | 4 | A1_N:0, A2_N:0, B1:0, B2:0, X:3 |
| sky130_fd_sc_hd__a2bb2o_4 | 5 | 1 | 2 | A1_N:2, A2_N:1, B1:4, B2:1, X:6 |
| sky130_fd_sc_hd__a2bb2oi_1 | 5 | 0 | 4 | A1_N:0, A2_N:1, B1:0, B2:0, Y:3 |
| sky130_fd_sc_hd__a2bb2oi_2 | 5 | 1 | 1 | A1_N:2, A2_N:2, B1:5, B2:1, Y:5 |
| sky130_fd_sc_hd__a2bb2oi_4 | 5 | 2 | 0 | A1_N:3, A2_N:2, B1:9, B2:3, Y:5 |
| sky130_fd_sc_hd__a21bo_1 | 4 | 2 | 0 | A1:2, A2:2, B1_N:4, X:6 |
| sky130_fd_sc_hd__a21bo_2 | 4 | 0 | 1 | A1:2, A2:2, B1_N:0, X:2 |
| sky130_fd_sc_hd__a21bo_4 | 4 | 0 | 2 | A1:1, A2:0, B1_N:2, X:3 |
| sky130_fd_sc_hd__a21boi_0 | 4 | 2 | 0 | A1:3, A2:2, B1_N:2, Y:3 |
| sky130_fd_sc_hd__a21boi_1 | 4 | 1 | 1 | A1:3, A2:1, B1_N:2, Y:5 |
| sky130_fd_sc_hd__a21boi_2 | 4 | 0 | 2 | A1:1, A2:0, B1_N:3, Y:5 |
| sky130_fd_sc_hd__a21boi_4 | 4 | 2 | 0 | A1:3, A2:6, B1_N:2, Y:2 |
| sky130_fd_sc_hd__a21o_1 | 4 | 1 | 2 | A1:3, A2:1, B1:1, X:6 |
| sky130_fd_sc_hd__a21o_2 | 4 | 1 | 1 | A1:3, A2:2, B1:1, X:5 |
| sky130_fd_sc_hd__a21o_4 | 4 | 1 | 2 | A1:1, A2:2, B1:1, X:4 |
| sky130_fd_sc_hd__a21oi_1 | 4 | 1 | 1 | A1:3, A2:1, B1:2, Y:2 |
| sky130_fd_sc_hd__a21oi_2 | 4 | 1 | 1 | A1:1, A2:2, B1:2, Y:6 |
| sky130_fd_sc_hd__a21oi_4 | 4 | 3 | 0 | A1:3, A2:6, B1:3, Y:4 |
| sky130_fd_sc_hd__a22o_1 | 5 | 1 | 2 | A1:2, A2:1, B1:2, B2:1, X:2 |
| sky130_fd_sc_hd__a22o_2 | 5 | 0 | 2 | A1:2, A2:0, B1:2, B2:1, X:2 |
| sky130_fd_sc_hd__a22o_4 | 5 | 1 | 2 | A1:1, A2:4, B1:1, B2:5, X:10 |
| sky130_fd_sc_hd__a22oi_1 | 5 | 0 | 1 | A1:2, A2:0, B1:2, B2:2, Y:6 |
| sky130_fd_sc_hd__a22oi_2 | 5 | 1 | 2 | A1:2, A2:2, B1:1, B2:1, Y:7 |
| sky130_fd_sc_hd__a22oi_4 | 5 | 3 | 0 | A1:3, A2:4, B1:3, B2:4, Y:7 |
| sky130_fd_sc_hd__a31o_1 | 5 | 2 | 0 | A1:2, A2:2, A3:2, B1:2, X:3 |
| sky130_fd_sc_hd__a31o_2 | 5 | 0 | 2 | A1:1, A2:0, A3:2, B1:2, X:4 |
| sky130_fd_sc_hd__a31o_4 | 5 | 1 | 1 | A1:1, A2:2, A3:5, B1:2, X:7 |
| sky130_fd_sc_hd__a31oi_1 | 5 | 0 | 4 | A1:0, A2:0, A3:1, B1:1, Y:3 |
| sky130_fd_sc_hd__a31oi_2 | 5 | 3 | 0 | A1:5, A2:4, A3:4, B1:3, Y:6 |
| sky130_fd_sc_hd__a31oi_4 | 5 | 4 | 0 | A1:4, A2:4, A3:4, B1:4, Y:4 |
| sky130_fd_sc_hd__a32o_1 | 6 | 0 | 5 | A1:0, A2:0, A3:0, B1:0, B2:0, X:6 |
| sky130_fd_sc_hd__a32o_2 | 6 | 0 | 3 | A1:1, A2:4, A3:2, B1:0, B2:0, X:6 |
| sky130_fd_sc_hd__a32o_4 | 6 | 2 | 0 | A1:2, A2:2, A3:2, B1:6, B2:3, X:3 |
| sky130_fd_sc_hd__a32oi_1 | 6 | 1 | 5 | A1:1, A2:3, A3:1, B1:1, B2:1, Y:1 |
| sky130_fd_sc_hd__a32oi_2 | 6 | 2 | 0 | A1:4, A2:4, A3:6, B1:2, B2:3, Y:3 |
| sky130_fd_sc_hd__a32oi_4 | 6 | 2 | 0 | A1:4, A2:4, A3:5, B1:2, B2:6, Y:4 |
| sky130_fd_sc_hd__a41o_1 | 6 | 0 | 1 | A1:0, A2:2, A3:4, A4:2, B1:2, X:6 |
| sky130_fd_sc_hd__a41o_2 | 6 | 0 | 3 | A1:3, A2:3, A3:1, A4:0, B1:1, X:5 |
| sky130_fd_sc_hd__a41o_4 | 6 | 0 | 2 | A1:1, A2:2, A3:2, A4:2, B1:2, X:0 |
| sky130_fd_sc_hd__a41oi_1 | 6 | 2 | 0 | A1:2, A2:3, A3:3, A4:2, B1:2, Y:6 |
| sky130_fd_sc_hd__a41oi_2 | 6 | 1 | 2 | A1:1, A2:1, A3:2, A4:2, B1:2, Y:3 |
| sky130_fd_sc_hd__a41oi_4 | 6 | 3 | 0 | A1:4, A2:4, A3:3, A4:4, B1:6, Y:4 |
| sky130_fd_sc_hd__a211o_1 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:6 |
| sky130_fd_sc_hd__a211o_2 | 5 | 0 | 4 | A1:1, A2:1, B1:0, C1:1, X:6 |
| sky130_fd_sc_hd__a211o_4 | 5 | 1 | 2 | A1:1, A2:2, B1:3, C1:1, X:5 |
| sky130_fd_sc_hd__a211oi_1 | 5 | 2 | 0 | A1:4, A2:2, B1:4, C1:2, Y:7 |
| sky130_fd_sc_hd__a211oi_2 | 5 | 2 | 0 | A1:2, A2:3, B1:3, C1:2, Y:6 |
| sky130_fd_sc_hd__a211oi_4 | 5 | 0 | 2 | A1:2, A2:12, B1:0, C1:3, Y:1 |
| sky130_fd_sc_hd__a221o_1 | 6 | 0 | 4 | A1:2, A2:0, B1:2, B2:0, C1:1, X:1 |
| sky130_fd_sc_hd__a221o_2 | 6 | 0 | 4 | A1:2, A2:0, B1:2, B2:0, C1:1, X:1 |
| sky130_fd_sc_hd__a221o_4 | 6 | 1 | 3 | A1:2, A2:1, B1:1, B2:2, C1:1, X:6 |
| sky130_fd_sc_hd__a221oi_1 | 6 | 0 | 4 | A1:2, A2:0, B1:2, B2:0, C1:1, Y:1 |
| sky130_fd_sc_hd__a221oi_2 | 6 | 1 | 2 | A1:1, A2:4, B1:1, B2:5, C1:2, Y:5 |
| sky130_fd_sc_hd__a221oi_4 | 6 | 2 | 0 | A1:3, A2:9, B1:2, B2:4, C1:3, Y:11 |
| sky130_fd_sc_hd__a222oi_1 | 7 | 0 | 6 | A1:0, A2:0, B1:0, B2:0, C1:1, C2:0, Y:4 |
| sky130_fd_sc_hd__a311o_1 | 6 | 1 | 3 | A1:2, A2:2, A3:1, B1:1, C1:1, X:3 |
| sky130_fd_sc_hd__a311o_2 | 6 | 1 | 3 | A1:2, A2:2, A3:1, B1:1, C1:1, X:6 |
| sky130_fd_sc_hd__a311o_4 | 6 | 0 | 3 | A1:2, A2:1, A3:1, B1:2, C1:3, X:0 |
| sky130_fd_sc_hd__a311oi_1 | 6 | 1 | 4 | A1:1, A2:3, A3:1, B1:1, C1:1, Y:3 |
| sky130_fd_sc_hd__a311oi_2 | 6 | 1 | 1 | A1:2, A2:2, A3:2, B1:1, C1:3, Y:4 |
| sky130_fd_sc_hd__a311oi_4 | 6 | 4 | 0 | A1:4, A2:4, A3:4, B1:4, C1:4, Y:5 |
| sky130_fd_sc_hd__a2111o_1 | 6 | 1 | 1 | A1:2, A2:1, B1:4, C1:4, D1:4, X:6 |
| sky130_fd_sc_hd__a2111o_2 | 6 | 2 | 0 | A1:3, A2:2, B1:2, C1:4, D1:4, X:6 |
| sky130_fd_sc_hd__a2111o_4 | 6 | 1 | 1 | A1:2, A2:2, B1:1, C1:3, D1:2, X:6 |
| sky130_fd_sc_hd__a2111oi_0 | 6 | 2 | 0 | A1:3, A2:3, B1:2, C1:4, D1:3, Y:5 |
| sky130_fd_sc_hd__a2111oi_1 | 6 | 1 | 1 | A1:1, A2:4, B1:4, C1:4, D1:4, Y:6 |
| sky130_fd_sc_hd__a2111oi_2 | 6 | 1 | 3 | A1:3, A2:1, B1:1, C1:5, D1:1, Y:6 |
| sky130_fd_sc_hd__a2111oi_4 | 6 | 3 | 0 | A1:4, A2:5, B1:3, C1:3, D1:3, Y:5 |
| sky130_fd_sc_hd__and2_0 | 3 | 2 | 0 | A:2, B:2, X:6 |
| sky130_fd_sc_hd__and2_1 | 3 | 1 | 1 | A:3, B:1, X:6 |
| sky130_fd_sc_hd__and2_2 | 3 | 1 | 1 | A:3, B:1, X:6 |
| sky130_fd_sc_hd__and2_4 | 3 | 1 | 1 | A:2, B:1, X:3 |
| sky130_fd_sc_hd__and2b_1 | 3 | 2 | 0 | A_N:3, B:2, X:3 |
| sky130_fd_sc_hd__and2b_2 | 3 | 0 | 1 | A_N:0, B:2, X:3 |
| sky130_fd_sc_hd__and2b_4 | 3 | 0 | 1 | A_N:3, B:0, X:3 |
| sky130_fd_sc_hd__and3_1 | 4 | 0 | 3 | A:1, B:1, C:0, X:3 |
| sky130_fd_sc_hd__and3_2 | 4 | 1 | 2 | A:1, B:1, C:2, X:3 |
| sky130_fd_sc_hd__and3_4 | 4 | 1 | 1 | A:5, B:2, C:1, X:3 |
| sky130_fd_sc_hd__and3b_1 | 4 | 1 | 1 | A_N:3, B:1, C:2, X:3 |
| sky130_fd_sc_hd__and3b_2 | 4 | 0 | 2 | A_N:2, B:1, C:0, X:2 |
| sky130_fd_sc_hd__and3b_4 | 4 | 1 | 1 | A_N:3, B:2, C:1, X:3 |
| sky130_fd_sc_hd__and4_1 | 5 | 3 | 0 | A:4, B:3, C:3, D:3, X:6 |
| sky130_fd_sc_hd__and4_2 | 5 | 0 | 1 | A:4, B:3, C:3, D:3, X:0 |
| sky130_fd_sc_hd__and4_4 | 5 | 1 | 1 | A:3, B:3, C:3, D:1, X:3 |
| sky130_fd_sc_hd__and4b_1 | 5 | 0 | 2 | A_N:2, B:4, C:0, D:0, X:3 |
| sky130_fd_sc_hd__and4b_2 | 5 | 3 | 0 | A_N:3, B:4, C:4, D:3, X:6 |
| sky130_fd_sc_hd__and4b_4 | 5 | 1 | 1 | A_N:3, B:2, C:2, D:1, X:3 |
| sky130_fd_sc_hd__and4bb_1 | 5 | 1 | 2 | A_N:1, B_N:1, C:4, D:4, X:6 |
| sky130_fd_sc_hd__and4bb_2 | 5 | 0 | 2 | A_N:0, B_N:2, C:0, D:3, X:4 |
| sky130_fd_sc_hd__and4bb_4 | 5 | 1 | 1 | A_N:2, B_N:3, C:2, D:1, X:3 |
| sky130_fd_sc_hd__buf_1 | 2 | 1 | 1 | A:1, X:3 |
| sky130_fd_sc_hd__buf_2 | 2 | 1 | 1 | A:1, X:3 |
| sky130_fd_sc_hd__buf_4 | 2 | 1 | 1 | A:1, X:2 |
| sky130_fd_sc_hd__buf_6 | 2 | 1 | 1 | A:1, X:10 |
| sky130_fd_sc_hd__buf_8 | 2 | 3 | 0 | A:3, X:6 |
| sky130_fd_sc_hd__buf_12 | 2 | 3 | 0 | A:3, X:17 |
| sky130_fd_sc_hd__buf_16 | 2 | 5 | 0 | A:5, X:26 |
| sky130_fd_sc_hd__bufbuf_8 | 2 | 1 | 1 | A:1, X:13 |
| sky130_fd_sc_hd__bufbuf_16 | 2 | 1 | 1 | A:1, X:25 |
| sky130_fd_sc_hd__bufinv_8 | 2 | 1 | 1 | A:1, Y:10 |
| sky130_fd_sc_hd__bufinv_16 | 2 | 3 | 0 | A:3, Y:28 |
| sky130_fd_sc_hd__clkbuf_1 | 2 | 1 | 1 | A:1, X:3 |
| sky130_fd_sc_hd__clkbuf_2 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__clkbuf_4 | 2 | 2 | 0 | A:2, X:8 |
| sky130_fd_sc_hd__clkbuf_8 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__clkbuf_16 | 2 | 2 | 0 | A:2, X:12 |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s15_2 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | 2 | 1 | 1 | A:1, X:4 |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s25_2 | 2 | 2 | 0 | A:2, X:8 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkinv_1 | 2 | 3 | 0 | A:3, Y:8 |
| sky130_fd_sc_hd__clkinv_2 | 2 | 3 | 0 | A:3, Y:6 |
| sky130_fd_sc_hd__clkinv_4 | 2 | 5 | 0 | A:5, Y:8 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 5 | 0 | A:9, Y:5 |
| sky130_fd_sc_hd__clkinv_16 | 2 | 0 | 1 | A:0, Y:18 |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 2 | 0 | A:2, Y:6 |
| sky130_fd_sc_hd__clkinvlp_4 | 2 | 2 | 0 | A:2, Y:8 |
| sky130_fd_sc_hd__conb_1 | 2 | 4 | 0 | HI:4, LO:4 |
| sky130_fd_sc_hd__decap_3 | 0 | - | 0 | - |
| sky130_fd_sc_hd__decap_4 | 0 | - | 0 | - |
| sky130_fd_sc_hd__decap_6 | 0 | - | 0 | - |
| sky130_fd_sc_hd__decap_8 | 0 | - | 0 | - |
| sky130_fd_sc_hd__decap_12 | 0 | - | 0 | - |
| sky130_fd_sc_hd__dfbbn_1 | 6 | 0 | 2 | CLK_N:2, D:2, RESET_B:1, SET_B:0, Q:3, Q_N:3 |
| sky130_fd_sc_hd__dfbbn_2 | 6 | 0 | 3 | CLK_N:2, D:2, RESET_B:1, SET_B:0, Q:0, Q_N:3 |
| sky130_fd_sc_hd__dfbbp_1 | 6 | 0 | 2 | CLK:2, D:2, RESET_B:1, SET_B:0, Q:4, Q_N:3 |
| sky130_fd_sc_hd__dfrbp_1 | 5 | 0 | 2 | CLK:2, D:2, RESET_B:0, Q:0, Q_N:6 |
| sky130_fd_sc_hd__dfrbp_2 | 5 | 0 | 3 | CLK:2, D:2, RESET_B:0, Q:0, Q_N:0 |
| sky130_fd_sc_hd__dfrtn_1 | 4 | 0 | 1 | CLK_N:2, D:2, RESET_B:0, Q:4 |
| sky130_fd_sc_hd__dfrtp_1 | 4 | 0 | 1 | CLK:2, D:2, RESET_B:0, Q:4 |
| sky130_fd_sc_hd__dfrtp_2 | 4 | 0 | 1 | CLK:2, D:2, RESET_B:0, Q:4 |
| sky130_fd_sc_hd__dfrtp_4 | 4 | 0 | 1 | CLK:2, D:2, RESET_B:0, Q:3 |
| sky130_fd_sc_hd__dfsbp_1 | 5 | 0 | 2 | CLK:2, D:2, SET_B:0, Q:0, Q_N:6 |
| sky130_fd_sc_hd__dfsbp_2 | 5 | 0 | 1 | CLK:2, D:2, SET_B:0, Q:6, Q_N:6 |
| sky130_fd_sc_hd__dfstp_1 | 4 | 0 | 2 | CLK:2, D:2, SET_B:0, Q:0 |
| sky130_fd_sc_hd__dfstp_2 | 4 | 0 | 1 | CLK:2, D:2, SET_B:0, Q:5 |
| sky130_fd_sc_hd__dfstp_4 | 4 | 0 | 1 | CLK:2, D:2, SET_B:0, Q:6 |
| sky130_fd_sc_hd__dfxbp_1 | 4 | 0 | 1 | CLK:2, D:0, Q:3, Q_N:6 |
| sky130_fd_sc_hd__dfxbp_2 | 4 | 0 | 1 | CLK:2, D:0, Q:3, Q_N:2 |
| sky130_fd_sc_hd__dfxtp_1 | 3 | 0 | 1 | CLK:2, D:0, Q:3 |
| sky130_fd_sc_hd__dfxtp_2 | 3 | 0 | 1 | CLK:2, D:0, Q:3 |
| sky130_fd_sc_hd__dfxtp_4 | 3 | 2 | 0 | CLK:2, D:2, Q:9 |
| sky130_fd_sc_hd__diode_2 | 1 | 12 | 0 | DIODE:12 |
| sky130_fd_sc_hd__dlclkp_1 | 3 | 0 | 1 | CLK:0, GATE:4, GCLK:3 |
| sky130_fd_sc_hd__dlclkp_2 | 3 | 0 | 1 | CLK:0, GATE:3, GCLK:3 |
| sky130_fd_sc_hd__dlclkp_4 | 3 | 0 | 2 | CLK:0, GATE:0, GCLK:8 |
| sky130_fd_sc_hd__dlrbn_1 | 5 | 1 | 1 | D:1, GATE_N:2, RESET_B:2, Q:6, Q_N:3 |
| sky130_fd_sc_hd__dlrbn_2 | 5 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:4, Q_N:5 |
| sky130_fd_sc_hd__dlrbp_1 | 5 | 1 | 1 | D:1, GATE:2, RESET_B:2, Q:6, Q_N:3 |
| sky130_fd_sc_hd__dlrbp_2 | 5 | 1 | 4 | D:1, GATE:2, RESET_B:1, Q:1, Q_N:1 |
| sky130_fd_sc_hd__dlrtn_1 | 4 | 1 | 1 | D:1, GATE_N:2, RESET_B:2, Q:6 |
| sky130_fd_sc_hd__dlrtn_2 | 4 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:3 |
| sky130_fd_sc_hd__dlrtn_4 | 4 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:10 |
| sky130_fd_sc_hd__dlrtp_1 | 4 | 1 | 1 | D:1, GATE:2, RESET_B:3, Q:3 |
| sky130_fd_sc_hd__dlrtp_2 | 4 | 1 | 2 | D:1, GATE:2, RESET_B:1, Q:3 |
| sky130_fd_sc_hd__dlrtp_4 | 4 | 1 | 2 | D:1, GATE:2, RESET_B:1, Q:10 |
| sky130_fd_sc_hd__dlxbn_1 | 4 | 1 | 1 | D:1, GATE_N:2, Q:3, Q_N:3 |
| sky130_fd_sc_hd__dlxbn_2 | 4 | 1 | 3 | D:1, GATE_N:2, Q:1, Q_N:1 |
| sky130_fd_sc_hd__dlxbp_1 | 4 | 0 | 1 | D:0, GATE:2, Q:3, Q_N:4 |
| sky130_fd_sc_hd__dlxtn_1 | 3 | 1 | 1 | D:1, GATE_N:2, Q:3 |
| sky130_fd_sc_hd__dlxtn_2 | 3 | 1 | 2 | D:1, GATE_N:2, Q:1 |
| sky130_fd_sc_hd__dlxtn_4 | 3 | 1 | 1 | D:1, GATE_N:2, Q:8 |
| sky130_fd_sc_hd__dlxtp_1 | 3 | 1 | 1 | D:1, GATE:2, Q:3 |
| sky130_fd_sc_hd__dlygate4sd1_1 | 2 | 2 | 0 | A:2, X:3 |
| sky130_fd_sc_hd__dlygate4sd2_1 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__dlygate4sd3_1 | 2 | 4 | 0 | A:4, X:6 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | 2 | 2 | 0 | A:2, X:2 |
| sky130_fd_sc_hd__dlymetal6s4s_1 | 2 | 2 | 0 | A:2, X:8 |
| sky130_fd_sc_hd__dlymetal6s6s_1 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__ebufn_1 | 3 | 2 | 0 | A:2, TE_B:2, Z:12 |
| sky130_fd_sc_hd__ebufn_2 | 3 | 1 | 1 | A:2, TE_B:1, Z:7 |
| sky130_fd_sc_hd__ebufn_4 | 3 | 1 | 1 | A:2, TE_B:1, Z:8 |
| sky130_fd_sc_hd__ebufn_8 | 3 | 2 | 0 | A:2, TE_B:2, Z:17 |
| sky130_fd_sc_hd__edfxbp_1 | 5 | 0 | 4 | CLK:2, D:0, DE:0, Q:0, Q_N:0 |
| sky130_fd_sc_hd__edfxtp_1 | 4 | 0 | 3 | CLK:2, D:0, DE:0, Q:0 |
| sky130_fd_sc_hd__einvn_0 | 3 | 2 | 0 | A:4, TE_B:2, Z:2 |
| sky130_fd_sc_hd__einvn_1 | 3 | 2 | 0 | A:3, TE_B:2, Z:7 |
| sky130_fd_sc_hd__einvn_2 | 3 | 1 | 2 | A:1, TE_B:1, Z:7 |
| sky130_fd_sc_hd__einvn_4 | 3 | 1 | 1 | A:2, TE_B:1, Z:4 |
| sky130_fd_sc_hd__einvn_8 | 3 | 1 | 1 | A:7, TE_B:1, Z:2 |
| sky130_fd_sc_hd__einvp_1 | 3 | 2 | 0 | A:3, TE:2, Z:2 |
| sky130_fd_sc_hd__einvp_2 | 3 | 2 | 0 | A:3, TE:2, Z:4 |
| sky130_fd_sc_hd__einvp_4 | 3 | 2 | 0 | A:3, TE:2, Z:4 |
| sky130_fd_sc_hd__einvp_8 | 3 | 2 | 0 | A:6, TE:2, Z:8 |
| sky130_fd_sc_hd__fa_1 | 5 | 0 | 3 | A:0, B:0, CIN:1, COUT:3, SUM:6 |
| sky130_fd_sc_hd__fa_2 | 5 | 0 | 4 | A:0, B:0, CIN:0, COUT:4, SUM:1 |
| sky130_fd_sc_hd__fa_4 | 5 | 0 | 3 | A:0, B:0, CIN:0, COUT:6, SUM:3 |
| sky130_fd_sc_hd__fah_1 | 5 | 0 | 3 | A:1, B:0, CI:1, COUT:2, SUM:3 |
| sky130_fd_sc_hd__fahcin_1 | 5 | 0 | 4 | A:1, B:0, CIN:1, COUT:0, SUM:3 |
| sky130_fd_sc_hd__fahcon_1 | 5 | 0 | 4 | A:1, B:0, CI:1, COUT_N:0, SUM:3 |
| sky130_fd_sc_hd__fill_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__fill_2 | 0 | - | 0 | - |
| sky130_fd_sc_hd__fill_4 | 0 | - | 0 | - |
| sky130_fd_sc_hd__fill_8 | 0 | - | 0 | - |
| sky130_fd_sc_hd__ha_1 | 4 | 2 | 0 | A:2, B:3, COUT:3, SUM:6 |
| sky130_fd_sc_hd__ha_2 | 4 | 2 | 0 | A:2, B:4, COUT:3, SUM:6 |
| sky130_fd_sc_hd__ha_4 | 4 | 2 | 0 | A:2, B:2, COUT:6, SUM:7 |
| sky130_fd_sc_hd__inv_1 | 2 | 0 | 2 | A:0, Y:0 |
| sky130_fd_sc_hd__inv_2 | 2 | 1 | 1 | A:1, Y:6 |
| sky130_fd_sc_hd__inv_4 | 2 | 4 | 0 | A:4, Y:9 |
| sky130_fd_sc_hd__inv_6 | 2 | 6 | 0 | A:6, Y:8 |
| sky130_fd_sc_hd__inv_8 | 2 | 6 | 0 | A:6, Y:12 |
| sky130_fd_sc_hd__inv_12 | 2 | 9 | 0 | A:9, Y:12 |
| sky130_fd_sc_hd__inv_16 | 2 | 12 | 0 | A:12, Y:15 |
| sky130_fd_sc_hd__lpflow_bleeder_1 | 1 | 6 | 0 | SHORT:6 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 1 | 1 | A:1, X:2 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 2 | 1 | 1 | A:1, X:5 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 2 | 2 | 0 | A:2, X:5 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | 2 | 2 | 0 | A:2, X:9 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 2 | 3 | 0 | A:3, Y:5 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 2 | 3 | 0 | A:3, Y:5 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 2 | 4 | 0 | A:5, Y:4 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 2 | 3 | 0 | A:9, Y:3 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 2 | 0 | 1 | A:0, Y:15 |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_4 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_6 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_8 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | 3 | 1 | 1 | A:3, SLEEP_B:1, X:6 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 3 | 2 | 0 | A:2, SLEEP:3, X:3 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | 3 | 1 | 1 | A:3, SLEEP_B:1, X:3 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 3 | 2 | 0 | A:2, SLEEP:2, X:6 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 3 | 0 | 1 | D:0, SLEEP_B:2, Q:3 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 3 | 1 | 2 | A:2, SLEEP:1, X:1 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 3 | 1 | 2 | A:1, SLEEP:1, X:2 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 3 | 1 | 1 | A:1, SLEEP:3, X:6 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 3 | 1 | 1 | A:1, SLEEP:5, X:14 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 3 | 3 | 0 | A:3, SLEEP:13, X:11 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | 3 | 1 | 1 | A:1, SLEEP:3, X:9 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 0 | 2 | A:0, X:0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 0 | 2 | A:0, X:0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 0 | 1 | A:0, X:2 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 2 | 0 | 1 | A:0, X:2 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 2 | 0 | 2 | A:0, X:0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 2 | 0 | 2 | A:0, X:0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 2 | 0 | 1 | A:0, X:2 |
| sky130_fd_sc_hd__macro_sparecell | 1 | 0 | 1 | LO:0 |
| sky130_fd_sc_hd__maj3_1 | 4 | 0 | 1 | A:0, B:2, C:2, X:3 |
| sky130_fd_sc_hd__maj3_2 | 4 | 1 | 1 | A:2, B:1, C:3, X:3 |
| sky130_fd_sc_hd__maj3_4 | 4 | 1 | 2 | A:2, B:1, C:1, X:6 |
| sky130_fd_sc_hd__mux2_1 | 4 | 0 | 1 | A0:0, A1:4, S:2, X:3 |
| sky130_fd_sc_hd__mux2_2 | 4 | 2 | 0 | A0:4, A1:2, S:3, X:2 |
| sky130_fd_sc_hd__mux2_4 | 4 | 1 | 2 | A0:2, A1:1, S:1, X:3 |
| sky130_fd_sc_hd__mux2_8 | 4 | 0 | 3 | A0:1, A1:0, S:0, X:3 |
| sky130_fd_sc_hd__mux2i_1 | 4 | 1 | 1 | A0:1, A1:2, S:3, Y:4 |
| sky130_fd_sc_hd__mux2i_2 | 4 | 0 | 2 | A0:2, A1:0, S:2, Y:0 |
| sky130_fd_sc_hd__mux2i_4 | 4 | 2 | 0 | A0:2, A1:4, S:4, Y:6 |
| sky130_fd_sc_hd__mux4_1 | 7 | 0 | 3 | A0:2, A1:0, A2:0, A3:0, S0:2, S1:2, X:6 |
| sky130_fd_sc_hd__mux4_2 | 7 | 0 | 1 | A0:2, A1:2, A2:2, A3:2, S0:0, S1:2, X:3 |
| sky130_fd_sc_hd__mux4_4 | 7 | 0 | 2 | A0:2, A1:0, A2:2, A3:2, S0:0, S1:2, X:10 |
| sky130_fd_sc_hd__nand2_1 | 3 | 1 | 2 | A:1, B:1, Y:4 |
| sky130_fd_sc_hd__nand2_2 | 3 | 2 | 0 | A:2, B:2, Y:5 |
| sky130_fd_sc_hd__nand2_4 | 3 | 3 | 0 | A:3, B:4, Y:4 |
| sky130_fd_sc_hd__nand2_8 | 3 | 4 | 0 | A:4, B:6, Y:8 |
| sky130_fd_sc_hd__nand2b_1 | 3 | 0 | 2 | A_N:1, B:0, Y:6 |
| sky130_fd_sc_hd__nand2b_2 | 3 | 1 | 1 | A_N:1, B:2, Y:3 |
| sky130_fd_sc_hd__nand2b_4 | 3 | 1 | 1 | A_N:1, B:4, Y:12 |
| sky130_fd_sc_hd__nand3_1 | 4 | 1 | 1 | A:1, B:2, C:2, Y:7 |
| sky130_fd_sc_hd__nand3_2 | 4 | 1 | 1 | A:1, B:2, C:2, Y:9 |
| sky130_fd_sc_hd__nand3_4 | 4 | 3 | 0 | A:3, B:3, C:4, Y:17 |
| sky130_fd_sc_hd__nand3b_1 | 4 | 1 | 3 | A_N:1, B:1, C:1, Y:6 |
| sky130_fd_sc_hd__nand3b_2 | 4 | 1 | 1 | A_N:1, B:3, C:2, Y:9 |
| sky130_fd_sc_hd__nand3b_4 | 4 | 1 | 1 | A_N:1, B:3, C:3, Y:17 |
| sky130_fd_sc_hd__nand4_1 | 5 | 1 | 2 | A:2, B:1, C:3, D:1, Y:6 |
| sky130_fd_sc_hd__nand4_2 | 5 | 1 | 2 | A:1, B:2, C:1, D:2, Y:11 |
| sky130_fd_sc_hd__nand4_4 | 5 | 3 | 0 | A:3, B:3, C:3, D:4, Y:19 |
| sky130_fd_sc_hd__nand4b_1 | 5 | 1 | 3 | A_N:1, B:2, C:2, D:1, Y:1 |
| sky130_fd_sc_hd__nand4b_2 | 5 | 2 | 0 | A_N:2, B:2, C:2, D:2, Y:11 |
| sky130_fd_sc_hd__nand4b_4 | 5 | 1 | 1 | A_N:1, B:3, C:3, D:4, Y:25 |
| sky130_fd_sc_hd__nand4bb_1 | 5 | 0 | 2 | A_N:0, B_N:2, C:2, D:1, Y:4 |
| sky130_fd_sc_hd__nand4bb_2 | 5 | 0 | 1 | A_N:0, B_N:2, C:2, D:2, Y:10 |
| sky130_fd_sc_hd__nand4bb_4 | 5 | 2 | 0 | A_N:2, B_N:2, C:4, D:4, Y:22 |
| sky130_fd_sc_hd__nor2_1 | 3 | 1 | 2 | A:1, B:1, Y:6 |
| sky130_fd_sc_hd__nor2_2 | 3 | 2 | 0 | A:2, B:2, Y:4 |
| sky130_fd_sc_hd__nor2_4 | 3 | 2 | 0 | A:4, B:2, Y:8 |
| sky130_fd_sc_hd__nor2_8 | 3 | 6 | 0 | A:6, B:6, Y:14 |
| sky130_fd_sc_hd__nor2b_1 | 3 | 1 | 2 | A:1, B_N:2, Y:1 |
| sky130_fd_sc_hd__nor2b_2 | 3 | 1 | 2 | A:1, B_N:1, Y:2 |
| sky130_fd_sc_hd__nor2b_4 | 3 | 1 | 1 | A:3, B_N:1, Y:6 |
| sky130_fd_sc_hd__nor3_1 | 4 | 1 | 1 | A:3, B:3, C:1, Y:3 |
| sky130_fd_sc_hd__nor3_2 | 4 | 2 | 0 | A:2, B:2, C:2, Y:6 |
| sky130_fd_sc_hd__nor3_4 | 4 | 1 | 1 | A:4, B:7, C:1, Y:12 |
| sky130_fd_sc_hd__nor3b_1 | 4 | 2 | 0 | A:2, B:2, C_N:2, Y:4 |
| sky130_fd_sc_hd__nor3b_2 | 4 | 1 | 1 | A:2, B:3, C_N:1, Y:3 |
| sky130_fd_sc_hd__nor3b_4 | 4 | 1 | 1 | A:4, B:2, C_N:1, Y:7 |
| sky130_fd_sc_hd__nor4_1 | 5 | 2 | 0 | A:3, B:4, C:3, D:2, Y:3 |
| sky130_fd_sc_hd__nor4_2 | 5 | 1 | 3 | A:1, B:1, C:2, D:1, Y:6 |
| sky130_fd_sc_hd__nor4_4 | 5 | 2 | 0 | A:3, B:4, C:2, D:3, Y:8 |
| sky130_fd_sc_hd__nor4b_1 | 5 | 2 | 0 | A:2, B:2, C:2, D_N:2, Y:5 |
| sky130_fd_sc_hd__nor4b_2 | 5 | 2 | 0 | A:3, B:3, C:2, D_N:3, Y:4 |
| sky130_fd_sc_hd__nor4b_4 | 5 | 2 | 0 | A:3, B:3, C:3, D_N:2, Y:7 |
| sky130_fd_sc_hd__nor4bb_1 | 5 | 1 | 2 | A:2, B:3, C_N:2, D_N:1, Y:1 |
| sky130_fd_sc_hd__nor4bb_2 | 5 | 1 | 1 | A:2, B:2, C_N:1, D_N:2, Y:8 |
| sky130_fd_sc_hd__nor4bb_4 | 5 | 1 | 2 | A:4, B:4, C_N:1, D_N:1, Y:7 |
| sky130_fd_sc_hd__o2bb2a_1 | 5 | 0 | 2 | A1_N:0, A2_N:0, B1:2, B2:4, X:2 |
| sky130_fd_sc_hd__o2bb2a_2 | 5 | 0 | 3 | A1_N:0, A2_N:1, B1:2, B2:0, X:2 |
| sky130_fd_sc_hd__o2bb2a_4 | 5 | 1 | 2 | A1_N:2, A2_N:1, B1:5, B2:1, X:6 |
| sky130_fd_sc_hd__o2bb2ai_1 | 5 | 1 | 2 | A1_N:1, A2_N:3, B1:1, B2:4, Y:2 |
| sky130_fd_sc_hd__o2bb2ai_2 | 5 | 1 | 2 | A1_N:5, A2_N:1, B1:6, B2:1, Y:6 |
| sky130_fd_sc_hd__o2bb2ai_4 | 5 | 1 | 1 | A1_N:2, A2_N:3, B1:4, B2:3, Y:1 |
| sky130_fd_sc_hd__o21a_1 | 4 | 1 | 1 | A1:2, A2:4, B1:1, X:6 |
| sky130_fd_sc_hd__o21a_2 | 4 | 0 | 2 | A1:1, A2:0, B1:2, X:6 |
| sky130_fd_sc_hd__o21a_4 | 4 | 1 | 1 | A1:2, A2:1, B1:2, X:3 |
| sky130_fd_sc_hd__o21ai_0 | 4 | 1 | 1 | A1:2, A2:2, B1:1, Y:4 |
| sky130_fd_sc_hd__o21ai_1 | 4 | 0 | 2 | A1:0, A2:4, B1:1, Y:2 |
| sky130_fd_sc_hd__o21ai_2 | 4 | 1 | 1 | A1:5, A2:1, B1:2, Y:8 |
| sky130_fd_sc_hd__o21ai_4 | 4 | 2 | 0 | A1:5, A2:3, B1:2, Y:8 |
| sky130_fd_sc_hd__o21ba_1 | 4 | 1 | 3 | A1:1, A2:1, B1_N:1, X:5 |
| sky130_fd_sc_hd__o21ba_2 | 4 | 1 | 2 | A1:2, A2:1, B1_N:2, X:1 |
| sky130_fd_sc_hd__o21ba_4 | 4 | 2 | 0 | A1:2, A2:2, B1_N:2, X:7 |
| sky130_fd_sc_hd__o21bai_1 | 4 | 1 | 2 | A1:1, A2:1, B1_N:4, Y:2 |
| sky130_fd_sc_hd__o21bai_2 | 4 | 1 | 1 | A1:2, A2:3, B1_N:1, Y:6 |
| sky130_fd_sc_hd__o21bai_4 | 4 | 1 | 1 | A1:8, A2:3, B1_N:1, Y:8 |
| sky130_fd_sc_hd__o22a_1 | 5 | 0 | 3 | A1:1, A2:3, B1:1, B2:0, X:6 |
| sky130_fd_sc_hd__o22a_2 | 5 | 1 | 2 | A1:2, A2:3, B1:1, B2:1, X:6 |
| sky130_fd_sc_hd__o22a_4 | 5 | 1 | 2 | A1:4, A2:1, B1:5, B2:1, X:10 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 1 | 3 | A1:1, A2:3, B1:4, B2:1, Y:1 |
| sky130_fd_sc_hd__o22ai_2 | 5 | 1 | 4 | A1:1, A2:1, B1:1, B2:1, Y:3 |
| sky130_fd_sc_hd__o22ai_4 | 5 | 3 | 0 | A1:9, A2:3, B1:6, B2:3, Y:9 |
| sky130_fd_sc_hd__o31a_1 | 5 | 1 | 2 | A1:1, A2:3, A3:3, B1:1, X:6 |
| sky130_fd_sc_hd__o31a_2 | 5 | 1 | 3 | A1:1, A2:1, A3:3, B1:1, X:7 |
| sky130_fd_sc_hd__o31a_4 | 5 | 1 | 2 | A1:1, A2:7, A3:1, B1:3, X:3 |
| sky130_fd_sc_hd__o31ai_1 | 5 | 0 | 3 | A1:1, A2:0, A3:4, B1:1, Y:7 |
| sky130_fd_sc_hd__o31ai_2 | 5 | 2 | 0 | A1:3, A2:2, A3:2, B1:2, Y:6 |
| sky130_fd_sc_hd__o31ai_4 | 5 | 3 | 0 | A1:4, A2:4, A3:5, B1:3, Y:13 |
| sky130_fd_sc_hd__o32a_1 | 6 | 1 | 2 | A1:1, A2:3, A3:2, B1:1, B2:2, X:3 |
| sky130_fd_sc_hd__o32a_2 | 6 | 0 | 2 | A1:2, A2:2, A3:2, B1:1, B2:0, X:6 |
| sky130_fd_sc_hd__o32a_4 | 6 | 0 | 5 | A1:1, A2:1, A3:1, B1:0, B2:0, X:3 |
| sky130_fd_sc_hd__o32ai_1 | 6 | 1 | 1 | A1:1, A2:4, A3:2, B1:2, B2:2, Y:4 |
| sky130_fd_sc_hd__o32ai_2 | 6 | 1 | 1 | A1:2, A2:2, A3:1, B1:2, B2:2, Y:4 |
| sky130_fd_sc_hd__o32ai_4 | 6 | 2 | 0 | A1:4, A2:3, A3:4, B1:3, B2:3, Y:2 |
| sky130_fd_sc_hd__o41a_1 | 6 | 1 | 2 | A1:1, A2:4, A3:4, A4:4, B1:1, X:6 |
| sky130_fd_sc_hd__o41a_2 | 6 | 1 | 1 | A1:2, A2:4, A3:4, A4:4, B1:1, X:6 |
| sky130_fd_sc_hd__o41a_4 | 6 | 1 | 3 | A1:2, A2:3, A3:1, A4:1, B1:1, X:6 |
| sky130_fd_sc_hd__o41ai_1 | 6 | 0 | 3 | A1:1, A2:0, A3:4, A4:4, B1:1, Y:3 |
| sky130_fd_sc_hd__o41ai_2 | 6 | 1 | 1 | A1:3, A2:2, A3:2, A4:2, B1:1, Y:6 |
| sky130_fd_sc_hd__o41ai_4 | 6 | 3 | 0 | A1:4, A2:3, A3:3, A4:4, B1:4, Y:11 |
| sky130_fd_sc_hd__o211a_1 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:3 |
| sky130_fd_sc_hd__o211a_2 | 5 | 0 | 4 | A1:0, A2:0, B1:1, C1:1, X:4 |
| sky130_fd_sc_hd__o211a_4 | 5 | 0 | 3 | A1:0, A2:1, B1:3, C1:1, X:6 |
| sky130_fd_sc_hd__o211ai_1 | 5 | 1 | 1 | A1:1, A2:3, B1:2, C1:2, Y:6 |
| sky130_fd_sc_hd__o211ai_2 | 5 | 2 | 0 | A1:3, A2:2, B1:2, C1:3, Y:6 |
| sky130_fd_sc_hd__o211ai_4 | 5 | 2 | 0 | A1:5, A2:3, B1:5, C1:2, Y:2 |
| sky130_fd_sc_hd__o221a_1 | 6 | 0 | 4 | A1:1, A2:0, B1:1, B2:2, C1:1, X:6 |
| sky130_fd_sc_hd__o221a_2 | 6 | 0 | 3 | A1:1, A2:2, B1:0, B2:2, C1:1, X:6 |
| sky130_fd_sc_hd__o221a_4 | 6 | 1 | 3 | A1:5, A2:1, B1:6, B2:1, C1:1, X:8 |
| sky130_fd_sc_hd__o221ai_1 | 6 | 1 | 5 | A1:1, A2:1, B1:1, B2:1, C1:1, Y:5 |
| sky130_fd_sc_hd__o221ai_2 | 6 | 1 | 3 | A1:4, A2:1, B1:7, B2:1, C1:1, Y:12 |
| sky130_fd_sc_hd__o221ai_4 | 6 | 1 | 1 | A1:9, A2:3, B1:5, B2:1, C1:4, Y:15 |
| sky130_fd_sc_hd__o311a_1 | 6 | 1 | 3 | A1:1, A2:3, A3:3, B1:1, C1:1, X:6 |
| sky130_fd_sc_hd__o311a_2 | 6 | 1 | 3 | A1:1, A2:3, A3:3, B1:1, C1:1, X:7 |
| sky130_fd_sc_hd__o311a_4 | 6 | 1 | 1 | A1:2, A2:2, A3:3, B1:3, C1:2, X:1 |
| sky130_fd_sc_hd__o311ai_0 | 6 | 1 | 1 | A1:5, A2:4, A3:1, B1:3, C1:2, Y:9 |
| sky130_fd_sc_hd__o311ai_1 | 6 | 1 | 2 | A1:2, A2:4, A3:1, B1:3, C1:1, Y:9 |
| sky130_fd_sc_hd__o311ai_2 | 6 | 2 | 0 | A1:2, A2:2, A3:2, B1:2, C1:2, Y:7 |
| sky130_fd_sc_hd__o311ai_4 | 6 | 3 | 0 | A1:4, A2:4, A3:5, B1:4, C1:3, Y:5 |
| sky130_fd_sc_hd__o2111a_1 | 6 | 1 | 1 | A1:2, A2:4, B1:3, C1:3, D1:1, X:6 |
| sky130_fd_sc_hd__o2111a_2 | 6 | 0 | 3 | A1:1, A2:1, B1:2, C1:0, D1:2, X:6 |
| sky130_fd_sc_hd__o2111a_4 | 6 | 1 | 2 | A1:1, A2:3, B1:1, C1:2, D1:2, X:6 |
| sky130_fd_sc_hd__o2111ai_1 | 6 | 2 | 0 | A1:2, A2:6, B1:2, C1:4, D1:2, Y:8 |
| sky130_fd_sc_hd__o2111ai_2 | 6 | 1 | 1 | A1:2, A2:3, B1:2, C1:2, D1:1, Y:6 |
| sky130_fd_sc_hd__o2111ai_4 | 6 | 3 | 0 | A1:4, A2:3, B1:4, C1:4, D1:3, Y:5 |
| sky130_fd_sc_hd__or2_0 | 3 | 2 | 0 | A:2, B:2, X:5 |
| sky130_fd_sc_hd__or2_1 | 3 | 2 | 0 | A:2, B:2, X:6 |
| sky130_fd_sc_hd__or2_2 | 3 | 0 | 1 | A:2, B:0, X:5 |
| sky130_fd_sc_hd__or2_4 | 3 | 1 | 1 | A:1, B:2, X:5 |
| sky130_fd_sc_hd__or2b_1 | 3 | 1 | 1 | A:3, B_N:1, X:3 |
| sky130_fd_sc_hd__or2b_2 | 3 | 1 | 1 | A:3, B_N:1, X:3 |
| sky130_fd_sc_hd__or2b_4 | 3 | 1 | 1 | A:1, B_N:3, X:9 |
| sky130_fd_sc_hd__or3_1 | 4 | 1 | 1 | A:3, B:3, C:1, X:3 |
| sky130_fd_sc_hd__or3_2 | 4 | 1 | 1 | A:3, B:3, C:1, X:3 |
| sky130_fd_sc_hd__or3_4 | 4 | 1 | 2 | A:1, B:3, C:1, X:4 |
| sky130_fd_sc_hd__or3b_1 | 4 | 1 | 1 | A:3, B:4, C_N:1, X:3 |
| sky130_fd_sc_hd__or3b_2 | 4 | 1 | 1 | A:2, B:3, C_N:2, X:1 |
| sky130_fd_sc_hd__or3b_4 | 4 | 1 | 1 | A:1, B:2, C_N:2, X:4 |
| sky130_fd_sc_hd__or4_1 | 5 | 1 | 1 | A:1, B:4, C:2, D:2, X:3 |
| sky130_fd_sc_hd__or4_2 | 5 | 1 | 1 | A:1, B:4, C:2, D:2, X:3 |
| sky130_fd_sc_hd__or4_4 | 5 | 0 | 2 | A:1, B:2, C:0, D:2, X:6 |
| sky130_fd_sc_hd__or4b_1 | 5 | 1 | 1 | A:1, B:4, C:4, D_N:2, X:3 |
| sky130_fd_sc_hd__or4b_2 | 5 | 1 | 3 | A:1, B:2, C:2, D_N:1, X:1 |
| sky130_fd_sc_hd__or4b_4 | 5 | 1 | 1 | A:1, B:2, C:2, D_N:3, X:6 |
| sky130_fd_sc_hd__or4bb_1 | 5 | 1 | 3 | A:1, B:1, C_N:2, D_N:1, X:3 |
| sky130_fd_sc_hd__or4bb_2 | 5 | 1 | 3 | A:1, B:1, C_N:2, D_N:1, X:3 |
| sky130_fd_sc_hd__or4bb_4 | 5 | 1 | 2 | A:1, B:2, C_N:2, D_N:1, X:6 |
| sky130_fd_sc_hd__probe_p_8 | 2 | 0 | 1 | A:3, X:0 |
| sky130_fd_sc_hd__probec_p_8 | 2 | 0 | 1 | A:3, X:0 |
| sky130_fd_sc_hd__sdfbbn_1 | 8 | 0 | 2 | CLK_N:2, D:2, RESET_B:1, SCD:2, SCE:3, SET_B:0, Q:3, Q_N:3 |
| sky130_fd_sc_hd__sdfbbn_2 | 8 | 0 | 4 | CLK_N:2, D:2, RESET_B:1, SCD:2, SCE:2, SET_B:0, Q:0, Q_N:0 |
| sky130_fd_sc_hd__sdfbbp_1 | 8 | 0 | 2 | CLK:2, D:2, RESET_B:1, SCD:2, SCE:3, SET_B:0, Q:3, Q_N:3 |
| sky130_fd_sc_hd__sdfrbp_1 | 7 | 0 | 2 | CLK:2, D:2, RESET_B:0, SCD:0, SCE:2, Q:4, Q_N:3 |
| sky130_fd_sc_hd__sdfrbp_2 | 7 | 0 | 2 | CLK:2, D:2, RESET_B:0, SCD:0, SCE:2, Q:4, Q_N:3 |
| sky130_fd_sc_hd__sdfrtn_1 | 6 | 0 | 2 | CLK_N:2, D:2, RESET_B:0, SCD:0, SCE:2, Q:4 |
| sky130_fd_sc_hd__sdfrtp_1 | 6 | 0 | 2 | CLK:2, D:2, RESET_B:0, SCD:0, SCE:2, Q:4 |
| sky130_fd_sc_hd__sdfrtp_2 | 6 | 0 | 2 | CLK:2, D:2, RESET_B:0, SCD:0, SCE:2, Q:4 |
| sky130_fd_sc_hd__sdfrtp_4 | 6 | 0 | 2 | CLK:2, D:2, RESET_B:0, SCD:0, SCE:2, Q:5 |
| sky130_fd_sc_hd__sdfsbp_1 | 7 | 0 | 2 | CLK:4, D:2, SCD:3, SCE:0, SET_B:0, Q:3, Q_N:6 |
| sky130_fd_sc_hd__sdfsbp_2 | 7 | 0 | 2 | CLK:4, D:2, SCD:3, SCE:0, SET_B:0, Q:3, Q_N:6 |
| sky130_fd_sc_hd__sdfstp_1 | 6 | 0 | 2 | CLK:4, D:2, SCD:3, SCE:0, SET_B:0, Q:3 |
| sky130_fd_sc_hd__sdfstp_2 | 6 | 0 | 2 | CLK:4, D:2, SCD:3, SCE:0, SET_B:0, Q:3 |
| sky130_fd_sc_hd__sdfstp_4 | 6 | 0 | 2 | CLK:4, D:2, SCD:3, SCE:0, SET_B:0, Q:10 |
| sky130_fd_sc_hd__sdfxbp_1 | 6 | 0 | 2 | CLK:2, D:1, SCD:2, SCE:0, Q:3, Q_N:4 |
| sky130_fd_sc_hd__sdfxbp_2 | 6 | 0 | 3 | CLK:2, D:0, SCD:2, SCE:0, Q:3, Q_N:0 |
| sky130_fd_sc_hd__sdfxtp_1 | 5 | 0 | 3 | CLK:2, D:0, SCD:0, SCE:0, Q:3 |
| sky130_fd_sc_hd__sdfxtp_2 | 5 | 0 | 2 | CLK:2, D:0, SCD:2, SCE:0, Q:3 |
| sky130_fd_sc_hd__sdfxtp_4 | 5 | 0 | 2 | CLK:2, D:0, SCD:2, SCE:0, Q:9 |
| sky130_fd_sc_hd__sdlclkp_1 | 4 | 1 | 1 | CLK:1, GATE:2, SCE:2, GCLK:3 |
| sky130_fd_sc_hd__sdlclkp_2 | 4 | 1 | 1 | CLK:1, GATE:2, SCE:2, GCLK:4 |
| sky130_fd_sc_hd__sdlclkp_4 | 4 | 0 | 1 | CLK:0, GATE:2, SCE:2, GCLK:10 |
| sky130_fd_sc_hd__sedfxbp_1 | 7 | 0 | 6 | CLK:2, D:0, DE:0, SCD:0, SCE:0, Q:0, Q_N:0 |
| sky130_fd_sc_hd__sedfxbp_2 | 7 | 0 | 5 | CLK:2, D:0, DE:0, SCD:0, SCE:0, Q:6, Q_N:0 |
| sky130_fd_sc_hd__sedfxtp_1 | 6 | 0 | 5 | CLK:2, D:0, DE:0, SCD:0, SCE:0, Q:0 |
| sky130_fd_sc_hd__sedfxtp_2 | 6 | 0 | 5 | CLK:2, D:0, DE:0, SCD:0, SCE:0, Q:0 |
| sky130_fd_sc_hd__sedfxtp_4 | 6 | 0 | 4 | CLK:2, D:0, DE:0, SCD:0, SCE:0, Q:2 |
| sky130_fd_sc_hd__tap_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__tap_2 | 0 | - | 0 | - |
| sky130_fd_sc_hd__tapvgnd2_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__tapvgnd_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__xnor2_1 | 3 | 1 | 1 | A:1, B:3, Y:3 |
| sky130_fd_sc_hd__xnor2_2 | 3 | 3 | 0 | A:3, B:7, Y:5 |
| sky130_fd_sc_hd__xnor2_4 | 3 | 5 | 0 | A:7, B:5, Y:14 |
| sky130_fd_sc_hd__xnor3_1 | 4 | 1 | 3 | A:1, B:1, C:1, X:6 |
| sky130_fd_sc_hd__xnor3_2 | 4 | 1 | 3 | A:1, B:1, C:1, X:6 |
| sky130_fd_sc_hd__xnor3_4 | 4 | 1 | 3 | A:1, B:1, C:1, X:7 |
| sky130_fd_sc_hd__xor2_1 | 3 | 1 | 1 | A:1, B:3, X:3 |
| sky130_fd_sc_hd__xor2_2 | 3 | 0 | 1 | A:2, B:0, X:4 |
| sky130_fd_sc_hd__xor2_4 | 3 | 0 | 1 | A:7, B:4, X:0 |
| sky130_fd_sc_hd__xor3_1 | 4 | 1 | 3 | A:1, B:1, C:1, X:6 |
| sky130_fd_sc_hd__xor3_2 | 4 | 1 | 3 | A:1, B:1, C:1, X:4 |
| sky130_fd_sc_hd__xor3_4 | 4 | 0 | 3 | A:0, B:1, C:1, X:3 |

## Notes

- 1765 signal pins in 437 cells, 585 with fewer than 2 access points; tracks from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef PITCH/OFFSET; vias: L1M1_PR, L1M1_PR_R, L1M1_PR_M, L1M1_PR_MR, L1M1_PR_C, M1M2_PR, M1M2_PR_R, M1M2_PR_M, M1M2_PR_MR, M1M2_PR_C.
- An access point is an intersection of the horizontal and vertical tracks of the via's metal pair (li1/met1 pins: met1 x met2) inside the pin, where a fixed via's lower shape lies inside the pin and its upper pad keeps the upper layer's spacing to other pins and OBS. Not checked: neighbouring cells, cut-to-cut spacing, minimum area of the pad, off-track or via-in-pin points a router may also use.

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | pinaccess.too_few | error | A2_N | li1 | (1.610, 1.190) | pin A2_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2o_2 | pinaccess.too_few | error | A1_N | li1 |  | pin A1_N: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a2bb2o_2 | pinaccess.too_few | error | A2_N | li1 |  | pin A2_N: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a2bb2o_2 | pinaccess.too_few | error | B1 | li1 |  | pin B1: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a2bb2o_2 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a2bb2o_4 | pinaccess.too_few | error | A2_N | li1 | (3.910, 1.190) | pin A2_N: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2o_4 | pinaccess.too_few | error | B2 | li1 | (1.150, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2oi_1 | pinaccess.too_few | error | A1_N | li1 |  | pin A1_N: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a2bb2oi_1 | pinaccess.too_few | error | A2_N | li1 | (1.150, 1.190) | pin A2_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2oi_1 | pinaccess.too_few | error | B1 | li1 |  | pin B1: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a2bb2oi_1 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a2bb2oi_2 | pinaccess.too_few | error | B2 | li1 | (1.150, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21bo_2 | pinaccess.too_few | error | B1_N | li1 |  | pin B1_N: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a21bo_4 | pinaccess.too_few | error | A1 | li1 | (4.830, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21bo_4 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a21boi_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21boi_2 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21boi_2 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a21o_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_1 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_2 | pinaccess.too_few | error | B1 | li1 | (1.610, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_4 | pinaccess.too_few | error | A1 | li1 | (4.370, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_4 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21oi_1 | pinaccess.too_few | error | A2 | li1 | (1.610, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21oi_2 | pinaccess.too_few | error | A1 | li1 | (1.150, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_1 | pinaccess.too_few | error | A2 | li1 | (2.070, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_1 | pinaccess.too_few | error | B2 | li1 | (0.230, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_2 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a22o_2 | pinaccess.too_few | error | B2 | li1 | (0.230, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_4 | pinaccess.too_few | error | A1 | li1 | (5.290, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (5.290, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_4 | pinaccess.too_few | error | B1 | li1 | (3.450, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22oi_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a22oi_2 | pinaccess.too_few | error | B1 | li1 | (1.610, 1.190) | pin B1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22oi_2 | pinaccess.too_few | error | B2 | li1 | (0.690, 1.190) | pin B2: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a31o_2 | pinaccess.too_few | error | A1 | li1 | (2.070, 0.510) | pin A1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.070, 0.510) L1M1_PR |
| sky130_fd_sc_hd__a31o_2 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a31o_4 | pinaccess.too_few | error | A1 | li1 | (1.610, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a31oi_1 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a31oi_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a31oi_1 | pinaccess.too_few | error | A3 | li1 | (0.230, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a31oi_1 | pinaccess.too_few | error | B1 | li1 | (2.070, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a32o_1 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a32o_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a32o_1 | pinaccess.too_few | error | A3 | li1 |  | pin A3: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a32o_1 | pinaccess.too_few | error | B1 | li1 |  | pin B1: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a32o_1 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a32o_2 | pinaccess.too_few | error | A1 | li1 | (2.990, 0.510) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 0.510) L1M1_PR |
| sky130_fd_sc_hd__a32o_2 | pinaccess.too_few | error | B1 | li1 |  | pin B1: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a32o_2 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a32oi_1 | pinaccess.too_few | error | A1 | li1 | (1.610, 0.510) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 0.510) L1M1_PR |
| sky130_fd_sc_hd__a32oi_1 | pinaccess.too_few | error | A3 | li1 | (2.530, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a32oi_1 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.530) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.530) L1M1_PR |
| sky130_fd_sc_hd__a32oi_1 | pinaccess.too_few | error | B2 | li1 | (0.230, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a32oi_1 | pinaccess.too_few | error | Y | li1 | (0.690, 1.870) | pin Y: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (0.690, 1.870) L1M1_PR |
| sky130_fd_sc_hd__a41o_1 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a41o_2 | pinaccess.too_few | error | A3 | li1 | (2.990, 1.530) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.530) L1M1_PR |
| sky130_fd_sc_hd__a41o_2 | pinaccess.too_few | error | A4 | li1 |  | pin A4: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a41o_2 | pinaccess.too_few | error | B1 | li1 | (1.610, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a41o_4 | pinaccess.too_few | error | A1 | li1 | (3.910, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a41o_4 | pinaccess.too_few | error | X | li1 |  | pin X: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a41oi_2 | pinaccess.too_few | error | A1 | li1 | (2.070, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a41oi_2 | pinaccess.too_few | error | A2 | li1 | (2.990, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_1 | pinaccess.too_few | error | A1 | li1 | (1.610, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_1 | pinaccess.too_few | error | A2 | li1 | (1.150, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_1 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_1 | pinaccess.too_few | error | C1 | li1 | (2.990, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_2 | pinaccess.too_few | error | A1 | li1 | (2.070, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_2 | pinaccess.too_few | error | A2 | li1 | (1.610, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_2 | pinaccess.too_few | error | B1 | li1 |  | pin B1: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a211o_2 | pinaccess.too_few | error | C1 | li1 | (3.450, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_4 | pinaccess.too_few | error | A1 | li1 | (5.290, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (5.290, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211o_4 | pinaccess.too_few | error | C1 | li1 | (3.450, 1.190) | pin C1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a211oi_4 | pinaccess.too_few | error | B1 | met1 |  | pin B1: 0 access point(s) < 2 (7 on-track points on the pin, blocked: via outside pin 7, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a211oi_4 | pinaccess.too_few | error | Y | li1 | (7.130, 1.870) | pin Y: 1 access point(s) < 2 (20 on-track points on the pin, blocked: via outside pin 19, spacing to other pins/OBS 0); points: (7.130, 1.870) L1M1_PR |
| sky130_fd_sc_hd__a221o_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a221o_1 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a221o_1 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a221o_1 | pinaccess.too_few | error | X | li1 | (3.450, 2.210) | pin X: 1 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: (3.450, 2.210) L1M1_PR |
| sky130_fd_sc_hd__a221o_2 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a221o_2 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a221o_2 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a221o_2 | pinaccess.too_few | error | X | li1 | (3.450, 2.210) | pin X: 1 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: (3.450, 2.210) L1M1_PR |
| sky130_fd_sc_hd__a221o_4 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a221o_4 | pinaccess.too_few | error | B1 | li1 | (5.750, 1.190) | pin B1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (5.750, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a221o_4 | pinaccess.too_few | error | C1 | li1 | (4.370, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a221oi_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a221oi_1 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a221oi_1 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a221oi_1 | pinaccess.too_few | error | Y | li1 | (1.150, 0.510) | pin Y: 1 access point(s) < 2 (17 on-track points on the pin, blocked: via outside pin 16, spacing to other pins/OBS 0); points: (1.150, 0.510) L1M1_PR |
| sky130_fd_sc_hd__a221oi_2 | pinaccess.too_few | error | A1 | li1 | (4.370, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a221oi_2 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a222oi_1 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a222oi_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a222oi_1 | pinaccess.too_few | error | B1 | li1 |  | pin B1: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a222oi_1 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a222oi_1 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a222oi_1 | pinaccess.too_few | error | C2 | li1 |  | pin C2: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a311o_1 | pinaccess.too_few | error | A3 | li1 | (1.150, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311o_1 | pinaccess.too_few | error | B1 | li1 | (2.990, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311o_1 | pinaccess.too_few | error | C1 | li1 | (3.450, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311o_2 | pinaccess.too_few | error | A3 | li1 | (1.610, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311o_2 | pinaccess.too_few | error | B1 | li1 | (2.990, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311o_2 | pinaccess.too_few | error | C1 | li1 | (3.910, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311o_4 | pinaccess.too_few | error | A2 | li1 | (5.750, 1.190) | pin A2: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (5.750, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311o_4 | pinaccess.too_few | error | A3 | li1 | (4.830, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311o_4 | pinaccess.too_few | error | X | li1 |  | pin X: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__a311oi_1 | pinaccess.too_few | error | A1 | li1 | (1.150, 0.510) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 0.510) L1M1_PR |
| sky130_fd_sc_hd__a311oi_1 | pinaccess.too_few | error | A3 | li1 | (0.230, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311oi_1 | pinaccess.too_few | error | B1 | li1 | (2.070, 2.210) | pin B1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.070, 2.210) L1M1_PR |
| sky130_fd_sc_hd__a311oi_1 | pinaccess.too_few | error | C1 | li1 | (2.530, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a311oi_2 | pinaccess.too_few | error | B1 | li1 | (3.910, 1.190) | pin B1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2111o_1 | pinaccess.too_few | error | A2 | li1 | (3.910, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2111o_4 | pinaccess.too_few | error | B1 | li1 | (2.990, 1.190) | pin B1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2111oi_1 | pinaccess.too_few | error | A1 | li1 | (2.530, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2111oi_2 | pinaccess.too_few | error | A2 | li1 | (4.370, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2111oi_2 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2111oi_2 | pinaccess.too_few | error | D1 | li1 | (1.150, 1.190) | pin D1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__and2_1 | pinaccess.too_few | error | B | li1 | (1.150, 1.190) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__and2_2 | pinaccess.too_few | error | B | li1 | (1.150, 1.190) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__and2_4 | pinaccess.too_few | error | B | li1 | (0.690, 1.190) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__and2b_2 | pinaccess.too_few | error | A_N | li1 |  | pin A_N: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and2b_4 | pinaccess.too_few | error | B | li1 |  | pin B: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and3_1 | pinaccess.too_few | error | A | li1 | (0.230, 0.850) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 0.850) L1M1_PR |
| sky130_fd_sc_hd__and3_1 | pinaccess.too_few | error | B | li1 | (1.150, 2.210) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 2.210) L1M1_PR |
| sky130_fd_sc_hd__and3_1 | pinaccess.too_few | error | C | li1 |  | pin C: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and3_2 | pinaccess.too_few | error | A | li1 | (0.230, 0.850) | pin A: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (0.230, 0.850) L1M1_PR |
| sky130_fd_sc_hd__and3_2 | pinaccess.too_few | error | B | li1 | (1.150, 2.210) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 2.210) L1M1_PR |
| sky130_fd_sc_hd__and3_4 | pinaccess.too_few | error | C | li1 | (1.610, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__and3b_1 | pinaccess.too_few | error | B | li1 | (2.070, 2.210) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 2.210) L1M1_PR |
| sky130_fd_sc_hd__and3b_2 | pinaccess.too_few | error | B | li1 | (2.070, 2.210) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 2.210) L1M1_PR |
| sky130_fd_sc_hd__and3b_2 | pinaccess.too_few | error | C | li1 |  | pin C: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and3b_4 | pinaccess.too_few | error | C | li1 | (1.610, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__and4_2 | pinaccess.too_few | error | X | li1 |  | pin X: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and4_4 | pinaccess.too_few | error | D | li1 | (2.070, 0.850) | pin D: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.070, 0.850) L1M1_PR |
| sky130_fd_sc_hd__and4b_1 | pinaccess.too_few | error | C | li1 |  | pin C: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and4b_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and4b_4 | pinaccess.too_few | error | D | li1 | (2.990, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__and4bb_1 | pinaccess.too_few | error | A_N | li1 | (0.690, 1.870) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.870) L1M1_PR |
| sky130_fd_sc_hd__and4bb_1 | pinaccess.too_few | error | B_N | li1 | (0.690, 0.850) | pin B_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 0.850) L1M1_PR |
| sky130_fd_sc_hd__and4bb_2 | pinaccess.too_few | error | A_N | li1 |  | pin A_N: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and4bb_2 | pinaccess.too_few | error | C | li1 |  | pin C: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__and4bb_4 | pinaccess.too_few | error | D | li1 | (2.990, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__buf_1 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__buf_2 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__buf_4 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__buf_6 | pinaccess.too_few | error | A | li1 | (0.690, 1.190) | pin A: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__bufbuf_8 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__bufbuf_16 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__bufinv_8 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__clkbuf_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__clkinv_16 | pinaccess.too_few | error | A | met1 |  | pin A: 0 access point(s) < 2 (19 on-track points on the pin, blocked: via outside pin 19, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfbbn_1 | pinaccess.too_few | error | RESET_B | li1 | (9.430, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (9.430, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dfbbn_1 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfbbn_2 | pinaccess.too_few | error | RESET_B | li1 | (9.430, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (9.430, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dfbbn_2 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfbbn_2 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfbbp_1 | pinaccess.too_few | error | RESET_B | li1 | (9.430, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (9.430, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dfbbp_1 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrbp_1 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (10 on-track points on the pin, blocked: via outside pin 10, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrbp_1 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrbp_2 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (10 on-track points on the pin, blocked: via outside pin 10, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrbp_2 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrbp_2 | pinaccess.too_few | error | Q_N | li1 |  | pin Q_N: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrtn_1 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (10 on-track points on the pin, blocked: via outside pin 10, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrtp_1 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (10 on-track points on the pin, blocked: via outside pin 10, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrtp_2 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (10 on-track points on the pin, blocked: via outside pin 10, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfrtp_4 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (10 on-track points on the pin, blocked: via outside pin 10, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfsbp_1 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (8 on-track points on the pin, blocked: via outside pin 8, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfsbp_1 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfsbp_2 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (8 on-track points on the pin, blocked: via outside pin 8, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfstp_1 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (8 on-track points on the pin, blocked: via outside pin 8, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfstp_1 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfstp_2 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (8 on-track points on the pin, blocked: via outside pin 8, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfstp_4 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (8 on-track points on the pin, blocked: via outside pin 8, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfxbp_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfxbp_2 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfxtp_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dfxtp_2 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dlclkp_1 | pinaccess.too_few | error | CLK | met1 |  | pin CLK: 0 access point(s) < 2 (12 on-track points on the pin, blocked: via outside pin 12, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dlclkp_2 | pinaccess.too_few | error | CLK | met1 |  | pin CLK: 0 access point(s) < 2 (12 on-track points on the pin, blocked: via outside pin 12, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dlclkp_4 | pinaccess.too_few | error | CLK | met1 |  | pin CLK: 0 access point(s) < 2 (12 on-track points on the pin, blocked: via outside pin 12, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dlclkp_4 | pinaccess.too_few | error | GATE | li1 |  | pin GATE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dlrbn_1 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrbn_2 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrbn_2 | pinaccess.too_few | error | RESET_B | li1 | (4.830, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrbp_1 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrbp_2 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrbp_2 | pinaccess.too_few | error | RESET_B | li1 | (4.830, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrbp_2 | pinaccess.too_few | error | Q | li1 | (6.210, 1.190) | pin Q: 1 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: (6.210, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrbp_2 | pinaccess.too_few | error | Q_N | li1 | (8.050, 1.190) | pin Q_N: 1 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: (8.050, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtn_1 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtn_2 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtn_2 | pinaccess.too_few | error | RESET_B | li1 | (4.830, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtn_4 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtn_4 | pinaccess.too_few | error | RESET_B | li1 | (4.830, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtp_1 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtp_2 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtp_2 | pinaccess.too_few | error | RESET_B | li1 | (4.830, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtp_4 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlrtp_4 | pinaccess.too_few | error | RESET_B | li1 | (4.830, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxbn_1 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxbn_2 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxbn_2 | pinaccess.too_few | error | Q | li1 | (5.750, 1.190) | pin Q: 1 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: (5.750, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxbn_2 | pinaccess.too_few | error | Q_N | li1 | (7.590, 1.190) | pin Q_N: 1 access point(s) < 2 (7 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: (7.590, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxbp_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__dlxtn_1 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxtn_2 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxtn_2 | pinaccess.too_few | error | Q | li1 | (5.750, 1.190) | pin Q: 1 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: (5.750, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxtn_4 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__dlxtp_1 | pinaccess.too_few | error | D | li1 | (1.610, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__ebufn_2 | pinaccess.too_few | error | TE_B | li1 | (1.150, 0.850) | pin TE_B: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 1); points: (1.150, 0.850) L1M1_PR |
| sky130_fd_sc_hd__ebufn_4 | pinaccess.too_few | error | TE_B | li1 | (1.150, 0.850) | pin TE_B: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 1); points: (1.150, 0.850) L1M1_PR |
| sky130_fd_sc_hd__edfxbp_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__edfxbp_1 | pinaccess.too_few | error | DE | li1 |  | pin DE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__edfxbp_1 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__edfxbp_1 | pinaccess.too_few | error | Q_N | li1 |  | pin Q_N: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__edfxtp_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__edfxtp_1 | pinaccess.too_few | error | DE | li1 |  | pin DE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__edfxtp_1 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__einvn_2 | pinaccess.too_few | error | A | li1 | (2.990, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__einvn_2 | pinaccess.too_few | error | TE_B | li1 | (0.230, 1.190) | pin TE_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__einvn_4 | pinaccess.too_few | error | TE_B | li1 | (0.230, 1.190) | pin TE_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__einvn_8 | pinaccess.too_few | error | TE_B | li1 | (0.230, 1.190) | pin TE_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__fa_1 | pinaccess.too_few | error | A | met1 |  | pin A: 0 access point(s) < 2 (12 on-track points on the pin, blocked: via outside pin 12, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fa_1 | pinaccess.too_few | error | B | met1 |  | pin B: 0 access point(s) < 2 (10 on-track points on the pin, blocked: via outside pin 10, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fa_1 | pinaccess.too_few | error | CIN | li1 | (5.290, 1.870) | pin CIN: 1 access point(s) < 2 (8 on-track points on the pin, blocked: via outside pin 7, spacing to other pins/OBS 0); points: (5.290, 1.870) L1M1_PR |
| sky130_fd_sc_hd__fa_2 | pinaccess.too_few | error | A | met1 |  | pin A: 0 access point(s) < 2 (11 on-track points on the pin, blocked: via outside pin 11, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fa_2 | pinaccess.too_few | error | B | met1 |  | pin B: 0 access point(s) < 2 (11 on-track points on the pin, blocked: via outside pin 11, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fa_2 | pinaccess.too_few | error | CIN | li1 |  | pin CIN: 0 access point(s) < 2 (8 on-track points on the pin, blocked: via outside pin 8, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fa_2 | pinaccess.too_few | error | SUM | li1 | (7.590, 0.510) | pin SUM: 1 access point(s) < 2 (7 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: (7.590, 0.510) L1M1_PR |
| sky130_fd_sc_hd__fa_4 | pinaccess.too_few | error | A | met1 |  | pin A: 0 access point(s) < 2 (11 on-track points on the pin, blocked: via outside pin 11, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fa_4 | pinaccess.too_few | error | B | met1 |  | pin B: 0 access point(s) < 2 (11 on-track points on the pin, blocked: via outside pin 11, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fa_4 | pinaccess.too_few | error | CIN | li1 |  | pin CIN: 0 access point(s) < 2 (8 on-track points on the pin, blocked: via outside pin 8, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fah_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__fah_1 | pinaccess.too_few | error | B | met1 |  | pin B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fah_1 | pinaccess.too_few | error | CI | li1 | (9.890, 0.850) | pin CI: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (9.890, 0.850) L1M1_PR |
| sky130_fd_sc_hd__fahcin_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__fahcin_1 | pinaccess.too_few | error | B | met1 |  | pin B: 0 access point(s) < 2 (7 on-track points on the pin, blocked: via outside pin 7, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fahcin_1 | pinaccess.too_few | error | CIN | li1 | (10.810, 1.190) | pin CIN: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (10.810, 1.190) L1M1_PR |
| sky130_fd_sc_hd__fahcin_1 | pinaccess.too_few | error | COUT | li1 |  | pin COUT: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fahcon_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__fahcon_1 | pinaccess.too_few | error | B | met1 |  | pin B: 0 access point(s) < 2 (7 on-track points on the pin, blocked: via outside pin 7, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__fahcon_1 | pinaccess.too_few | error | CI | li1 | (10.810, 1.190) | pin CI: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (10.810, 1.190) L1M1_PR |
| sky130_fd_sc_hd__fahcon_1 | pinaccess.too_few | error | COUT_N | li1 |  | pin COUT_N: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__inv_1 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__inv_1 | pinaccess.too_few | error | Y | li1 |  | pin Y: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__inv_2 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | pinaccess.too_few | error | A | li1 | (0.690, 0.850) | pin A: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (0.690, 0.850) L1M1_PR |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | pinaccess.too_few | error | A | met1 |  | pin A: 0 access point(s) < 2 (19 on-track points on the pin, blocked: via outside pin 19, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | pinaccess.too_few | error | SLEEP_B | li1 | (1.150, 1.190) | pin SLEEP_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | pinaccess.too_few | error | SLEEP_B | li1 | (0.230, 1.190) | pin SLEEP_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | pinaccess.too_few | error | SLEEP | li1 | (1.150, 1.190) | pin SLEEP: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | pinaccess.too_few | error | X | li1 | (2.070, 2.210) | pin X: 1 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: (2.070, 2.210) L1M1_PR |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | pinaccess.too_few | error | A | li1 | (2.990, 1.190) | pin A: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | pinaccess.too_few | error | SLEEP | li1 | (0.690, 1.190) | pin SLEEP: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | pinaccess.too_few | error | A | li1 | (4.830, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | pinaccess.too_few | error | X | li1 |  | pin X: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | pinaccess.too_few | error | X | li1 |  | pin X: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | pinaccess.too_few | error | X | li1 |  | pin X: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | pinaccess.too_few | error | X | li1 |  | pin X: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__macro_sparecell | pinaccess.too_few | error | LO | met1 |  | pin LO: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__maj3_1 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__maj3_2 | pinaccess.too_few | error | B | li1 | (2.070, 1.190) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__maj3_4 | pinaccess.too_few | error | B | li1 | (2.070, 1.190) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__maj3_4 | pinaccess.too_few | error | C | li1 | (0.690, 1.190) | pin C: 1 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__mux2_1 | pinaccess.too_few | error | A0 | li1 |  | pin A0: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux2_4 | pinaccess.too_few | error | A1 | li1 | (2.070, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__mux2_4 | pinaccess.too_few | error | S | li1 | (2.990, 1.190) | pin S: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__mux2_8 | pinaccess.too_few | error | A0 | li1 | (5.750, 0.510) | pin A0: 1 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: (5.750, 0.510) L1M1_PR |
| sky130_fd_sc_hd__mux2_8 | pinaccess.too_few | error | A1 | met1 |  | pin A1: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux2_8 | pinaccess.too_few | error | S | met1 |  | pin S: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux2i_1 | pinaccess.too_few | error | A0 | li1 | (0.230, 1.190) | pin A0: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__mux2i_2 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux2i_2 | pinaccess.too_few | error | Y | li1 |  | pin Y: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux4_1 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux4_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux4_1 | pinaccess.too_few | error | A3 | li1 |  | pin A3: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux4_2 | pinaccess.too_few | error | S0 | met1 |  | pin S0: 0 access point(s) < 2 (14 on-track points on the pin, blocked: via outside pin 14, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux4_4 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__mux4_4 | pinaccess.too_few | error | S0 | met1 |  | pin S0: 0 access point(s) < 2 (14 on-track points on the pin, blocked: via outside pin 14, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__nand2_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand2_1 | pinaccess.too_few | error | B | li1 | (0.230, 1.190) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand2b_1 | pinaccess.too_few | error | A_N | li1 | (0.230, 1.190) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand2b_1 | pinaccess.too_few | error | B | li1 |  | pin B: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__nand2b_2 | pinaccess.too_few | error | A_N | li1 | (0.690, 1.190) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand2b_4 | pinaccess.too_few | error | A_N | li1 | (0.230, 1.190) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand3_1 | pinaccess.too_few | error | A | li1 | (1.610, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand3_2 | pinaccess.too_few | error | A | li1 | (0.230, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand3b_1 | pinaccess.too_few | error | A_N | li1 | (0.690, 1.190) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand3b_1 | pinaccess.too_few | error | B | li1 | (1.610, 1.190) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand3b_1 | pinaccess.too_few | error | C | li1 | (1.150, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand3b_2 | pinaccess.too_few | error | A_N | li1 | (0.690, 1.190) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand3b_4 | pinaccess.too_few | error | A_N | li1 | (0.690, 1.190) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand4_1 | pinaccess.too_few | error | B | li1 | (1.150, 0.510) | pin B: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (1.150, 0.510) L1M1_PR |
| sky130_fd_sc_hd__nand4_1 | pinaccess.too_few | error | D | li1 | (0.230, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand4_2 | pinaccess.too_few | error | A | li1 | (4.370, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand4_2 | pinaccess.too_few | error | C | li1 | (1.610, 1.190) | pin C: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand4b_1 | pinaccess.too_few | error | A_N | li1 | (0.690, 1.190) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand4b_1 | pinaccess.too_few | error | D | li1 | (1.150, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand4b_1 | pinaccess.too_few | error | Y | li1 | (2.990, 0.510) | pin Y: 1 access point(s) < 2 (10 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: (2.990, 0.510) L1M1_PR |
| sky130_fd_sc_hd__nand4b_4 | pinaccess.too_few | error | A_N | li1 | (0.230, 1.190) | pin A_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand4bb_1 | pinaccess.too_few | error | A_N | li1 |  | pin A_N: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__nand4bb_1 | pinaccess.too_few | error | D | li1 | (1.150, 1.190) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nand4bb_2 | pinaccess.too_few | error | A_N | li1 |  | pin A_N: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__nor2_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor2_1 | pinaccess.too_few | error | B | li1 | (0.230, 1.190) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor2b_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor2b_1 | pinaccess.too_few | error | Y | li1 | (2.070, 2.210) | pin Y: 1 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: (2.070, 2.210) L1M1_PR |
| sky130_fd_sc_hd__nor2b_2 | pinaccess.too_few | error | A | li1 | (0.690, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor2b_2 | pinaccess.too_few | error | B_N | li1 | (2.990, 1.190) | pin B_N: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor2b_4 | pinaccess.too_few | error | B_N | li1 | (4.830, 1.190) | pin B_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor3_1 | pinaccess.too_few | error | C | li1 | (0.230, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor3_4 | pinaccess.too_few | error | C | li1 | (4.370, 1.190) | pin C: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor3b_2 | pinaccess.too_few | error | C_N | li1 | (4.370, 1.190) | pin C_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor3b_4 | pinaccess.too_few | error | C_N | li1 | (0.230, 1.190) | pin C_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor4_2 | pinaccess.too_few | error | A | li1 | (0.690, 1.190) | pin A: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor4_2 | pinaccess.too_few | error | B | li1 | (1.610, 1.190) | pin B: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor4_2 | pinaccess.too_few | error | D | li1 | (3.450, 1.190) | pin D: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor4bb_1 | pinaccess.too_few | error | D_N | li1 | (1.150, 1.190) | pin D_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor4bb_1 | pinaccess.too_few | error | Y | li1 | (2.990, 0.510) | pin Y: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.990, 0.510) L1M1_PR |
| sky130_fd_sc_hd__nor4bb_2 | pinaccess.too_few | error | C_N | li1 | (1.150, 1.190) | pin C_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor4bb_4 | pinaccess.too_few | error | C_N | li1 | (0.230, 1.190) | pin C_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__nor4bb_4 | pinaccess.too_few | error | D_N | li1 | (1.150, 1.190) | pin D_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2bb2a_1 | pinaccess.too_few | error | A1_N | li1 |  | pin A1_N: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o2bb2a_1 | pinaccess.too_few | error | A2_N | li1 |  | pin A2_N: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o2bb2a_2 | pinaccess.too_few | error | A1_N | li1 |  | pin A1_N: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o2bb2a_2 | pinaccess.too_few | error | A2_N | li1 | (1.610, 0.510) | pin A2_N: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.610, 0.510) L1M1_PR |
| sky130_fd_sc_hd__o2bb2a_2 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o2bb2a_4 | pinaccess.too_few | error | A2_N | li1 | (3.910, 1.190) | pin A2_N: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2bb2a_4 | pinaccess.too_few | error | B2 | li1 | (1.150, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2bb2ai_1 | pinaccess.too_few | error | A1_N | li1 | (0.230, 1.190) | pin A1_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2bb2ai_1 | pinaccess.too_few | error | B1 | li1 | (2.990, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2bb2ai_2 | pinaccess.too_few | error | A2_N | li1 | (1.150, 1.190) | pin A2_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2bb2ai_2 | pinaccess.too_few | error | B2 | li1 | (4.370, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2bb2ai_4 | pinaccess.too_few | error | Y | li1 | (7.590, 1.870) | pin Y: 1 access point(s) < 2 (14 on-track points on the pin, blocked: via outside pin 13, spacing to other pins/OBS 0); points: (7.590, 1.870) L1M1_PR |
| sky130_fd_sc_hd__o21a_1 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21a_2 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21a_2 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o21a_4 | pinaccess.too_few | error | A2 | li1 | (4.370, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21ai_0 | pinaccess.too_few | error | B1 | li1 | (1.610, 1.530) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.530) L1M1_PR |
| sky130_fd_sc_hd__o21ai_1 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o21ai_1 | pinaccess.too_few | error | B1 | li1 | (1.610, 1.530) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.530) L1M1_PR |
| sky130_fd_sc_hd__o21ai_2 | pinaccess.too_few | error | A2 | li1 | (1.150, 1.190) | pin A2: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21ba_1 | pinaccess.too_few | error | A1 | li1 | (3.450, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21ba_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21ba_1 | pinaccess.too_few | error | B1_N | li1 | (1.150, 1.190) | pin B1_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21ba_2 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21ba_2 | pinaccess.too_few | error | X | li1 | (1.150, 0.510) | pin X: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.150, 0.510) L1M1_PR |
| sky130_fd_sc_hd__o21bai_1 | pinaccess.too_few | error | A1 | li1 | (2.530, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21bai_1 | pinaccess.too_few | error | A2 | li1 | (1.610, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21bai_2 | pinaccess.too_few | error | B1_N | li1 | (0.230, 1.190) | pin B1_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o21bai_4 | pinaccess.too_few | error | B1_N | li1 | (0.230, 1.190) | pin B1_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22a_1 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22a_1 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22a_1 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o22a_2 | pinaccess.too_few | error | B1 | li1 | (1.610, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22a_2 | pinaccess.too_few | error | B2 | li1 | (2.070, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22a_4 | pinaccess.too_few | error | A2 | li1 | (5.290, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (5.290, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22a_4 | pinaccess.too_few | error | B2 | li1 | (3.450, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22ai_1 | pinaccess.too_few | error | A1 | li1 | (2.070, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22ai_1 | pinaccess.too_few | error | B2 | li1 | (1.150, 1.530) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.530) L1M1_PR |
| sky130_fd_sc_hd__o22ai_1 | pinaccess.too_few | error | Y | li1 | (1.150, 2.210) | pin Y: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (1.150, 2.210) L1M1_PR |
| sky130_fd_sc_hd__o22ai_2 | pinaccess.too_few | error | A1 | li1 | (3.910, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22ai_2 | pinaccess.too_few | error | A2 | li1 | (2.990, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22ai_2 | pinaccess.too_few | error | B1 | li1 | (0.690, 1.190) | pin B1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o22ai_2 | pinaccess.too_few | error | B2 | li1 | (1.610, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31a_1 | pinaccess.too_few | error | A1 | li1 | (1.150, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31a_1 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31a_2 | pinaccess.too_few | error | A1 | li1 | (1.610, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31a_2 | pinaccess.too_few | error | A2 | li1 | (2.070, 1.190) | pin A2: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31a_2 | pinaccess.too_few | error | B1 | li1 | (2.990, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31a_4 | pinaccess.too_few | error | A1 | li1 | (5.290, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (5.290, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31a_4 | pinaccess.too_few | error | A3 | li1 | (3.910, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31ai_1 | pinaccess.too_few | error | A1 | li1 | (0.230, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o31ai_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o31ai_1 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o32a_1 | pinaccess.too_few | error | A1 | li1 | (1.150, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o32a_1 | pinaccess.too_few | error | B1 | li1 | (3.450, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o32a_2 | pinaccess.too_few | error | B1 | li1 | (3.910, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o32a_2 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o32a_4 | pinaccess.too_few | error | A1 | li1 | (0.690, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (0.690, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o32a_4 | pinaccess.too_few | error | A2 | li1 | (1.610, 1.190) | pin A2: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o32a_4 | pinaccess.too_few | error | A3 | li1 | (2.530, 1.190) | pin A3: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o32a_4 | pinaccess.too_few | error | B1 | li1 |  | pin B1: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o32a_4 | pinaccess.too_few | error | B2 | li1 |  | pin B2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o32ai_1 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o32ai_2 | pinaccess.too_few | error | A3 | li1 | (2.530, 1.190) | pin A3: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41a_1 | pinaccess.too_few | error | A1 | li1 | (3.910, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41a_1 | pinaccess.too_few | error | B1 | li1 | (1.610, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41a_2 | pinaccess.too_few | error | B1 | li1 | (2.070, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41a_4 | pinaccess.too_few | error | A3 | li1 | (4.830, 1.190) | pin A3: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41a_4 | pinaccess.too_few | error | A4 | li1 | (3.910, 1.190) | pin A4: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41a_4 | pinaccess.too_few | error | B1 | li1 | (2.990, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41ai_1 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41ai_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o41ai_1 | pinaccess.too_few | error | B1 | li1 | (0.230, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o41ai_2 | pinaccess.too_few | error | B1 | li1 | (0.230, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211a_1 | pinaccess.too_few | error | A1 | li1 | (1.610, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211a_1 | pinaccess.too_few | error | A2 | li1 | (2.070, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211a_1 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211a_1 | pinaccess.too_few | error | C1 | li1 | (3.450, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211a_2 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o211a_2 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o211a_2 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211a_2 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211a_4 | pinaccess.too_few | error | A1 | li1 |  | pin A1: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o211a_4 | pinaccess.too_few | error | A2 | li1 | (5.290, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (5.290, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211a_4 | pinaccess.too_few | error | C1 | li1 | (3.450, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o211ai_1 | pinaccess.too_few | error | A1 | li1 | (0.230, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221a_1 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221a_1 | pinaccess.too_few | error | A2 | li1 |  | pin A2: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o221a_1 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221a_1 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221a_2 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221a_2 | pinaccess.too_few | error | B1 | li1 |  | pin B1: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o221a_2 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221a_4 | pinaccess.too_few | error | A2 | li1 | (3.910, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221a_4 | pinaccess.too_few | error | B2 | li1 | (2.070, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221a_4 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221ai_1 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221ai_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.530) | pin A2: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (2.530, 1.530) L1M1_PR |
| sky130_fd_sc_hd__o221ai_1 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221ai_1 | pinaccess.too_few | error | B2 | li1 | (1.610, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221ai_1 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221ai_2 | pinaccess.too_few | error | A2 | li1 | (4.370, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221ai_2 | pinaccess.too_few | error | B2 | li1 | (2.530, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221ai_2 | pinaccess.too_few | error | C1 | li1 | (0.230, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o221ai_4 | pinaccess.too_few | error | B2 | li1 | (4.830, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311a_1 | pinaccess.too_few | error | A1 | li1 | (1.150, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311a_1 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311a_1 | pinaccess.too_few | error | C1 | li1 | (3.450, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311a_2 | pinaccess.too_few | error | A1 | li1 | (1.610, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311a_2 | pinaccess.too_few | error | B1 | li1 | (2.990, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311a_2 | pinaccess.too_few | error | C1 | li1 | (3.910, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311a_4 | pinaccess.too_few | error | X | li1 | (0.230, 1.190) | pin X: 1 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 8, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311ai_0 | pinaccess.too_few | error | A3 | li1 | (1.610, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311ai_1 | pinaccess.too_few | error | A3 | li1 | (1.610, 1.190) | pin A3: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o311ai_1 | pinaccess.too_few | error | C1 | li1 | (2.990, 1.190) | pin C1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2111a_1 | pinaccess.too_few | error | D1 | li1 | (1.610, 1.190) | pin D1: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2111a_2 | pinaccess.too_few | error | A1 | li1 | (4.370, 1.190) | pin A1: 1 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2111a_2 | pinaccess.too_few | error | A2 | li1 | (3.450, 1.190) | pin A2: 1 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2111a_2 | pinaccess.too_few | error | C1 | li1 |  | pin C1: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__o2111a_4 | pinaccess.too_few | error | A1 | li1 | (4.370, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2111a_4 | pinaccess.too_few | error | B1 | li1 | (2.070, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__o2111ai_2 | pinaccess.too_few | error | D1 | li1 | (0.230, 1.190) | pin D1: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or2_2 | pinaccess.too_few | error | B | li1 |  | pin B: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__or2_4 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or2b_1 | pinaccess.too_few | error | B_N | li1 | (0.230, 1.190) | pin B_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or2b_2 | pinaccess.too_few | error | B_N | li1 | (0.230, 1.190) | pin B_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or2b_4 | pinaccess.too_few | error | A | li1 | (2.070, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or3_1 | pinaccess.too_few | error | C | li1 | (0.230, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or3_2 | pinaccess.too_few | error | C | li1 | (0.230, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or3_4 | pinaccess.too_few | error | A | li1 | (1.610, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or3_4 | pinaccess.too_few | error | C | li1 | (0.230, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or3b_1 | pinaccess.too_few | error | C_N | li1 | (0.230, 1.190) | pin C_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or3b_2 | pinaccess.too_few | error | X | li1 | (1.150, 0.510) | pin X: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.150, 0.510) L1M1_PR |
| sky130_fd_sc_hd__or3b_4 | pinaccess.too_few | error | A | li1 | (2.530, 1.530) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.530) L1M1_PR |
| sky130_fd_sc_hd__or4_1 | pinaccess.too_few | error | A | li1 | (1.610, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4_2 | pinaccess.too_few | error | A | li1 | (1.610, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4_4 | pinaccess.too_few | error | A | li1 | (2.070, 1.530) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.530) L1M1_PR |
| sky130_fd_sc_hd__or4_4 | pinaccess.too_few | error | C | li1 |  | pin C: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__or4b_1 | pinaccess.too_few | error | A | li1 | (2.530, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4b_2 | pinaccess.too_few | error | A | li1 | (2.070, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4b_2 | pinaccess.too_few | error | D_N | li1 | (0.230, 1.190) | pin D_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4b_2 | pinaccess.too_few | error | X | li1 | (1.150, 0.510) | pin X: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.150, 0.510) L1M1_PR |
| sky130_fd_sc_hd__or4b_4 | pinaccess.too_few | error | A | li1 | (2.990, 1.530) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.530) L1M1_PR |
| sky130_fd_sc_hd__or4bb_1 | pinaccess.too_few | error | A | li1 | (2.990, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4bb_1 | pinaccess.too_few | error | B | li1 | (2.990, 2.210) | pin B: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.990, 2.210) L1M1_PR |
| sky130_fd_sc_hd__or4bb_1 | pinaccess.too_few | error | D_N | li1 | (1.150, 1.190) | pin D_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4bb_2 | pinaccess.too_few | error | A | li1 | (2.990, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4bb_2 | pinaccess.too_few | error | B | li1 | (2.990, 2.210) | pin B: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.990, 2.210) L1M1_PR |
| sky130_fd_sc_hd__or4bb_2 | pinaccess.too_few | error | D_N | li1 | (1.150, 1.190) | pin D_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__or4bb_4 | pinaccess.too_few | error | A | li1 | (3.450, 1.530) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.530) L1M1_PR |
| sky130_fd_sc_hd__or4bb_4 | pinaccess.too_few | error | D_N | li1 | (1.150, 1.190) | pin D_N: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__probe_p_8 | pinaccess.too_few | error | X | met3/met4 |  | pin X: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__probec_p_8 | pinaccess.too_few | error | X | met2/met3/met4 |  | pin X: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfbbn_1 | pinaccess.too_few | error | RESET_B | li1 | (11.730, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (11.730, 1.190) L1M1_PR |
| sky130_fd_sc_hd__sdfbbn_1 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfbbn_2 | pinaccess.too_few | error | RESET_B | li1 | (11.730, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (11.730, 1.190) L1M1_PR |
| sky130_fd_sc_hd__sdfbbn_2 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfbbn_2 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfbbn_2 | pinaccess.too_few | error | Q_N | li1 |  | pin Q_N: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfbbp_1 | pinaccess.too_few | error | RESET_B | li1 | (11.730, 1.190) | pin RESET_B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (11.730, 1.190) L1M1_PR |
| sky130_fd_sc_hd__sdfbbp_1 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrbp_1 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrbp_1 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrbp_2 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrbp_2 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrtn_1 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrtn_1 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrtp_1 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrtp_1 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrtp_2 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrtp_2 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrtp_4 | pinaccess.too_few | error | RESET_B | met1 |  | pin RESET_B: 0 access point(s) < 2 (9 on-track points on the pin, blocked: via outside pin 9, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfrtp_4 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfsbp_1 | pinaccess.too_few | error | SCE | met1 |  | pin SCE: 0 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfsbp_1 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfsbp_2 | pinaccess.too_few | error | SCE | met1 |  | pin SCE: 0 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfsbp_2 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfstp_1 | pinaccess.too_few | error | SCE | met1 |  | pin SCE: 0 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfstp_1 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfstp_2 | pinaccess.too_few | error | SCE | met1 |  | pin SCE: 0 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfstp_2 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfstp_4 | pinaccess.too_few | error | SCE | met1 |  | pin SCE: 0 access point(s) < 2 (5 on-track points on the pin, blocked: via outside pin 5, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfstp_4 | pinaccess.too_few | error | SET_B | met1 |  | pin SET_B: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxbp_1 | pinaccess.too_few | error | D | li1 | (2.530, 1.530) | pin D: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.530) L1M1_PR |
| sky130_fd_sc_hd__sdfxbp_1 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxbp_2 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxbp_2 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxbp_2 | pinaccess.too_few | error | Q_N | li1 |  | pin Q_N: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxtp_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxtp_1 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxtp_1 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxtp_2 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxtp_2 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxtp_4 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdfxtp_4 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sdlclkp_1 | pinaccess.too_few | error | CLK | li1 | (4.830, 1.190) | pin CLK: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__sdlclkp_2 | pinaccess.too_few | error | CLK | li1 | (4.830, 1.190) | pin CLK: 1 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__sdlclkp_4 | pinaccess.too_few | error | CLK | met1 |  | pin CLK: 0 access point(s) < 2 (3 on-track points on the pin, blocked: via outside pin 3, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_1 | pinaccess.too_few | error | DE | li1 |  | pin DE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_1 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_1 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_1 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (6 on-track points on the pin, blocked: via outside pin 6, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_1 | pinaccess.too_few | error | Q_N | li1 |  | pin Q_N: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_2 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_2 | pinaccess.too_few | error | DE | li1 |  | pin DE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_2 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_2 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxbp_2 | pinaccess.too_few | error | Q_N | li1 |  | pin Q_N: 0 access point(s) < 2 (4 on-track points on the pin, blocked: via outside pin 4, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_1 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_1 | pinaccess.too_few | error | DE | li1 |  | pin DE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_1 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_1 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_1 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_2 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_2 | pinaccess.too_few | error | DE | li1 |  | pin DE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_2 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_2 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_2 | pinaccess.too_few | error | Q | li1 |  | pin Q: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_4 | pinaccess.too_few | error | D | li1 |  | pin D: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_4 | pinaccess.too_few | error | DE | li1 |  | pin DE: 0 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_4 | pinaccess.too_few | error | SCD | li1 |  | pin SCD: 0 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 2, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__sedfxtp_4 | pinaccess.too_few | error | SCE | li1 |  | pin SCE: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__xnor2_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xnor3_1 | pinaccess.too_few | error | A | li1 | (7.130, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (7.130, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xnor3_1 | pinaccess.too_few | error | B | li1 | (6.670, 1.530) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (6.670, 1.530) L1M1_PR |
| sky130_fd_sc_hd__xnor3_1 | pinaccess.too_few | error | C | li1 | (2.070, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xnor3_2 | pinaccess.too_few | error | A | li1 | (7.590, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (7.590, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xnor3_2 | pinaccess.too_few | error | B | li1 | (7.130, 1.530) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (7.130, 1.530) L1M1_PR |
| sky130_fd_sc_hd__xnor3_2 | pinaccess.too_few | error | C | li1 | (2.530, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xnor3_4 | pinaccess.too_few | error | A | li1 | (8.510, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (8.510, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xnor3_4 | pinaccess.too_few | error | B | li1 | (8.050, 1.530) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (8.050, 1.530) L1M1_PR |
| sky130_fd_sc_hd__xnor3_4 | pinaccess.too_few | error | C | li1 | (3.450, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xor2_1 | pinaccess.too_few | error | A | li1 | (1.150, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xor2_2 | pinaccess.too_few | error | B | met1 |  | pin B: 0 access point(s) < 2 (7 on-track points on the pin, blocked: via outside pin 7, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__xor2_4 | pinaccess.too_few | error | X | met1 |  | pin X: 0 access point(s) < 2 (7 on-track points on the pin, blocked: via outside pin 7, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__xor3_1 | pinaccess.too_few | error | A | li1 | (7.590, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (7.590, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xor3_1 | pinaccess.too_few | error | B | li1 | (7.130, 1.530) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (7.130, 1.530) L1M1_PR |
| sky130_fd_sc_hd__xor3_1 | pinaccess.too_few | error | C | li1 | (2.070, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xor3_2 | pinaccess.too_few | error | A | li1 | (8.050, 1.190) | pin A: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (8.050, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xor3_2 | pinaccess.too_few | error | B | li1 | (7.590, 1.530) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (7.590, 1.530) L1M1_PR |
| sky130_fd_sc_hd__xor3_2 | pinaccess.too_few | error | C | li1 | (2.530, 1.190) | pin C: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__xor3_4 | pinaccess.too_few | error | A | li1 |  | pin A: 0 access point(s) < 2 (0 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: none |
| sky130_fd_sc_hd__xor3_4 | pinaccess.too_few | error | B | li1 | (8.050, 1.530) | pin B: 1 access point(s) < 2 (1 on-track points on the pin, blocked: via outside pin 0, spacing to other pins/OBS 0); points: (8.050, 1.530) L1M1_PR |
| sky130_fd_sc_hd__xor3_4 | pinaccess.too_few | error | C | li1 | (2.990, 1.190) | pin C: 1 access point(s) < 2 (2 on-track points on the pin, blocked: via outside pin 1, spacing to other pins/OBS 0); points: (2.990, 1.190) L1M1_PR |
