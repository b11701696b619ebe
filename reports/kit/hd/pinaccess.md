# pollen-audit pinaccess

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 437 | 352 | 0 | 32.47 |

Inputs: `lef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, `tlef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, `tracks` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef PITCH/OFFSET`, `cells` = `all`, `min_access` = `2`, `openroad` = `True`, `report_only` = `True`

## Access points per pin

| cell | signal pins | min | pins < 2 | access points per pin |
|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | 5 | 1 | 1 | A1_N:2, A2_N:1, B1:3, B2:3, X:6 (3 off-track) |
| sky130_fd_sc_hd__a2bb2o_2 | 5 | 1 | 1 | A1_N:2 (2 off-track), A2_N:1, B1:3, B2:3, X:6 (3 off-track) |
| sky130_fd_sc_hd__a2bb2o_4 | 5 | 1 | 2 | A1_N:2, A2_N:1, B1:5, B2:1, X:8 (1 off-track) |
| sky130_fd_sc_hd__a2bb2oi_1 | 5 | 1 | 1 | A1_N:2, A2_N:1, B1:2, B2:4 (2 off-track), Y:6 (3 off-track) |
| sky130_fd_sc_hd__a2bb2oi_2 | 5 | 1 | 1 | A1_N:2, A2_N:2, B1:7, B2:1, Y:5 |
| sky130_fd_sc_hd__a2bb2oi_4 | 5 | 3 | 0 | A1_N:3, A2_N:3, B1:9, B2:3, Y:5 |
| sky130_fd_sc_hd__a21bo_1 | 4 | 2 | 0 | A1:2, A2:2, B1_N:4, X:6 |
| sky130_fd_sc_hd__a21bo_2 | 4 | 1 | 1 | A1:2, A2:2, B1_N:1 (1 off-track), X:6 |
| sky130_fd_sc_hd__a21bo_4 | 4 | 1 | 1 | A1:1, A2:3, B1_N:2, X:3 |
| sky130_fd_sc_hd__a21boi_0 | 4 | 2 | 0 | A1:3, A2:2, B1_N:2, Y:6 (2 off-track) |
| sky130_fd_sc_hd__a21boi_1 | 4 | 1 | 1 | A1:3, A2:1, B1_N:2, Y:5 |
| sky130_fd_sc_hd__a21boi_2 | 4 | 1 | 1 | A1:1, A2:3, B1_N:3, Y:6 |
| sky130_fd_sc_hd__a21boi_4 | 4 | 2 | 0 | A1:3, A2:6, B1_N:2, Y:7 (4 off-track) |
| sky130_fd_sc_hd__a21o_1 | 4 | 1 | 2 | A1:3, A2:1, B1:1, X:6 |
| sky130_fd_sc_hd__a21o_2 | 4 | 1 | 1 | A1:3, A2:2, B1:1, X:6 (1 off-track) |
| sky130_fd_sc_hd__a21o_4 | 4 | 1 | 2 | A1:1, A2:4, B1:1, X:5 |
| sky130_fd_sc_hd__a21oi_1 | 4 | 1 | 1 | A1:3, A2:1, B1:2, Y:3 (1 off-track) |
| sky130_fd_sc_hd__a21oi_2 | 4 | 1 | 1 | A1:1, A2:2, B1:2, Y:6 |
| sky130_fd_sc_hd__a21oi_4 | 4 | 3 | 0 | A1:3, A2:6, B1:3, Y:5 (1 off-track) |
| sky130_fd_sc_hd__a22o_1 | 5 | 1 | 2 | A1:2, A2:1, B1:2, B2:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__a22o_2 | 5 | 1 | 2 | A1:2, A2:1 (1 off-track), B1:2, B2:1, X:6 (4 off-track) |
| sky130_fd_sc_hd__a22o_4 | 5 | 1 | 2 | A1:1, A2:4, B1:1, B2:5, X:10 |
| sky130_fd_sc_hd__a22oi_1 | 5 | 1 | 1 | A1:2, A2:1 (1 off-track), B1:2, B2:2, Y:8 (2 off-track) |
| sky130_fd_sc_hd__a22oi_2 | 5 | 2 | 0 | A1:2, A2:3, B1:2, B2:2, Y:11 |
| sky130_fd_sc_hd__a22oi_4 | 5 | 3 | 0 | A1:3, A2:4, B1:3, B2:4, Y:9 (2 off-track) |
| sky130_fd_sc_hd__a31o_1 | 5 | 2 | 0 | A1:2, A2:2, A3:2, B1:2, X:6 (2 off-track) |
| sky130_fd_sc_hd__a31o_2 | 5 | 2 | 0 | A1:3 (2 off-track), A2:2 (1 off-track), A3:2, B1:2, X:6 (1 off-track) |
| sky130_fd_sc_hd__a31o_4 | 5 | 1 | 1 | A1:1, A2:2, A3:7, B1:2, X:8 (1 off-track) |
| sky130_fd_sc_hd__a31oi_1 | 5 | 1 | 2 | A1:2 (1 off-track), A2:3, A3:1, B1:1, Y:3 |
| sky130_fd_sc_hd__a31oi_2 | 5 | 3 | 0 | A1:5, A2:4, A3:4, B1:3, Y:6 |
| sky130_fd_sc_hd__a31oi_4 | 5 | 4 | 0 | A1:4, A2:4, A3:4, B1:6, Y:5 |
| sky130_fd_sc_hd__a32o_1 | 6 | 1 | 1 | A1:2, A2:2, A3:1, B1:2 (2 off-track), B2:2, X:6 |
| sky130_fd_sc_hd__a32o_2 | 6 | 2 | 0 | A1:3 (2 off-track), A2:4, A3:2, B1:2 (2 off-track), B2:2, X:8 |
| sky130_fd_sc_hd__a32o_4 | 6 | 2 | 0 | A1:2, A2:2, A3:2, B1:6, B2:3, X:6 (3 off-track) |
| sky130_fd_sc_hd__a32oi_1 | 6 | 1 | 2 | A1:2 (1 off-track), A2:3, A3:1, B1:2 (1 off-track), B2:1, Y:5 (3 off-track) |
| sky130_fd_sc_hd__a32oi_2 | 6 | 2 | 0 | A1:4, A2:4, A3:6, B1:2, B2:3, Y:4 (1 off-track) |
| sky130_fd_sc_hd__a32oi_4 | 6 | 2 | 0 | A1:4, A2:4, A3:5, B1:2, B2:6, Y:5 (1 off-track) |
| sky130_fd_sc_hd__a41o_1 | 6 | 2 | 0 | A1:2, A2:3 (1 off-track), A3:4, A4:2, B1:2, X:6 |
| sky130_fd_sc_hd__a41o_2 | 6 | 1 | 1 | A1:3, A2:3, A3:2 (1 off-track), A4:2, B1:1, X:6 (1 off-track) |
| sky130_fd_sc_hd__a41o_4 | 6 | 2 | 0 | A1:2, A2:2, A3:3, A4:3, B1:2, X:8 (3 off-track) |
| sky130_fd_sc_hd__a41oi_1 | 6 | 2 | 0 | A1:2, A2:3, A3:3, A4:2, B1:2, Y:7 |
| sky130_fd_sc_hd__a41oi_2 | 6 | 1 | 2 | A1:1, A2:1, A3:2, A4:3, B1:2, Y:4 (1 off-track) |
| sky130_fd_sc_hd__a41oi_4 | 6 | 3 | 0 | A1:4, A2:4, A3:3, A4:4, B1:6, Y:4 |
| sky130_fd_sc_hd__a211o_1 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:6 |
| sky130_fd_sc_hd__a211o_2 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:6 |
| sky130_fd_sc_hd__a211o_4 | 5 | 1 | 2 | A1:1, A2:3, B1:4, C1:1, X:6 (1 off-track) |
| sky130_fd_sc_hd__a211oi_1 | 5 | 2 | 0 | A1:4, A2:2, B1:4, C1:2, Y:8 |
| sky130_fd_sc_hd__a211oi_2 | 5 | 2 | 0 | A1:2, A2:3, B1:3, C1:2, Y:7 |
| sky130_fd_sc_hd__a211oi_4 | 5 | 3 | 0 | A1:3, A2:12, B1:7, C1:3, Y:4 (3 off-track) |
| sky130_fd_sc_hd__a221o_1 | 6 | 1 | 3 | A1:2, A2:1 (1 off-track), B1:2, B2:1 (1 off-track), C1:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__a221o_2 | 6 | 1 | 3 | A1:2, A2:1 (1 off-track), B1:2, B2:1 (1 off-track), C1:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__a221o_4 | 6 | 1 | 3 | A1:2, A2:1, B1:1, B2:2, C1:1, X:6 |
| sky130_fd_sc_hd__a221oi_1 | 6 | 1 | 3 | A1:2, A2:1, B1:2, B2:1, C1:1, Y:7 (2 off-track) |
| sky130_fd_sc_hd__a221oi_2 | 6 | 1 | 2 | A1:1, A2:4, B1:1, B2:5, C1:2, Y:6 |
| sky130_fd_sc_hd__a221oi_4 | 6 | 2 | 0 | A1:3, A2:9, B1:2, B2:5 (1 off-track), C1:3, Y:12 |
| sky130_fd_sc_hd__a222oi_1 | 7 | 1 | 6 | A1:1 (1 off-track), A2:1, B1:1 (1 off-track), B2:1 (1 off-track), C1:1, C2:1 (1 off-track), Y:6 (2 off-track) |
| sky130_fd_sc_hd__a311o_1 | 6 | 1 | 3 | A1:2, A2:2, A3:1, B1:1, C1:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__a311o_2 | 6 | 1 | 3 | A1:2, A2:2, A3:1, B1:1, C1:1, X:6 |
| sky130_fd_sc_hd__a311o_4 | 6 | 1 | 1 | A1:2, A2:2, A3:1, B1:2, C1:3, X:5 (1 off-track) |
| sky130_fd_sc_hd__a311oi_1 | 6 | 1 | 2 | A1:2 (1 off-track), A2:3, A3:1, B1:4 (3 off-track), C1:1, Y:3 |
| sky130_fd_sc_hd__a311oi_2 | 6 | 2 | 0 | A1:3, A2:2, A3:2, B1:2, C1:3, Y:5 |
| sky130_fd_sc_hd__a311oi_4 | 6 | 4 | 0 | A1:4, A2:4, A3:4, B1:6, C1:4, Y:7 |
| sky130_fd_sc_hd__a2111o_1 | 6 | 1 | 1 | A1:3 (1 off-track), A2:1, B1:4, C1:4, D1:4, X:6 |
| sky130_fd_sc_hd__a2111o_2 | 6 | 2 | 0 | A1:4 (1 off-track), A2:2, B1:2, C1:4, D1:4, X:6 |
| sky130_fd_sc_hd__a2111o_4 | 6 | 1 | 1 | A1:2, A2:2, B1:1, C1:3, D1:2, X:8 |
| sky130_fd_sc_hd__a2111oi_0 | 6 | 2 | 0 | A1:3, A2:3, B1:2, C1:4, D1:3, Y:6 |
| sky130_fd_sc_hd__a2111oi_1 | 6 | 1 | 1 | A1:1, A2:4, B1:4, C1:4, D1:4, Y:6 |
| sky130_fd_sc_hd__a2111oi_2 | 6 | 1 | 3 | A1:5, A2:1, B1:1, C1:5, D1:1, Y:7 |
| sky130_fd_sc_hd__a2111oi_4 | 6 | 3 | 0 | A1:4, A2:5, B1:3, C1:3, D1:3, Y:8 |
| sky130_fd_sc_hd__and2_0 | 3 | 2 | 0 | A:2, B:2, X:6 |
| sky130_fd_sc_hd__and2_1 | 3 | 1 | 1 | A:3, B:1, X:6 |
| sky130_fd_sc_hd__and2_2 | 3 | 1 | 1 | A:3, B:1, X:6 |
| sky130_fd_sc_hd__and2_4 | 3 | 1 | 1 | A:2, B:1, X:6 (2 off-track) |
| sky130_fd_sc_hd__and2b_1 | 3 | 2 | 0 | A_N:3, B:2, X:6 (2 off-track) |
| sky130_fd_sc_hd__and2b_2 | 3 | 2 | 0 | A_N:3, B:2, X:6 (3 off-track) |
| sky130_fd_sc_hd__and2b_4 | 3 | 1 | 1 | A_N:3, B:1, X:4 |
| sky130_fd_sc_hd__and3_1 | 4 | 1 | 2 | A:1, B:1, C:2 (2 off-track), X:6 (3 off-track) |
| sky130_fd_sc_hd__and3_2 | 4 | 1 | 2 | A:1, B:1, C:2, X:4 |
| sky130_fd_sc_hd__and3_4 | 4 | 1 | 1 | A:5, B:2, C:1, X:6 (2 off-track) |
| sky130_fd_sc_hd__and3b_1 | 4 | 1 | 1 | A_N:3, B:1, C:2, X:6 (3 off-track) |
| sky130_fd_sc_hd__and3b_2 | 4 | 1 | 1 | A_N:2, B:1, C:2 (2 off-track), X:3 |
| sky130_fd_sc_hd__and3b_4 | 4 | 1 | 1 | A_N:3, B:2, C:1, X:3 |
| sky130_fd_sc_hd__and4_1 | 5 | 3 | 0 | A:4, B:3, C:3, D:3, X:6 |
| sky130_fd_sc_hd__and4_2 | 5 | 3 | 0 | A:4, B:3, C:3, D:3, X:6 |
| sky130_fd_sc_hd__and4_4 | 5 | 2 | 0 | A:3, B:3, C:3, D:2 (1 off-track), X:5 (2 off-track) |
| sky130_fd_sc_hd__and4b_1 | 5 | 2 | 0 | A_N:2, B:4, C:4, D:3 (3 off-track), X:6 (3 off-track) |
| sky130_fd_sc_hd__and4b_2 | 5 | 3 | 0 | A_N:3, B:4, C:4, D:3, X:6 |
| sky130_fd_sc_hd__and4b_4 | 5 | 1 | 1 | A_N:3, B:2, C:2, D:1, X:5 |
| sky130_fd_sc_hd__and4bb_1 | 5 | 1 | 2 | A_N:1, B_N:1, C:4, D:4, X:6 |
| sky130_fd_sc_hd__and4bb_2 | 5 | 2 | 0 | A_N:2, B_N:2, C:3, D:3, X:4 |
| sky130_fd_sc_hd__and4bb_4 | 5 | 1 | 1 | A_N:2, B_N:3, C:2, D:1, X:5 |
| sky130_fd_sc_hd__buf_1 | 2 | 1 | 1 | A:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__buf_2 | 2 | 1 | 1 | A:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__buf_4 | 2 | 1 | 1 | A:1, X:8 (3 off-track) |
| sky130_fd_sc_hd__buf_6 | 2 | 2 | 0 | A:2, X:13 (3 off-track) |
| sky130_fd_sc_hd__buf_8 | 2 | 3 | 0 | A:3, X:11 (3 off-track) |
| sky130_fd_sc_hd__buf_12 | 2 | 3 | 0 | A:3, X:21 (3 off-track) |
| sky130_fd_sc_hd__buf_16 | 2 | 5 | 0 | A:5, X:26 |
| sky130_fd_sc_hd__bufbuf_8 | 2 | 1 | 1 | A:1, X:14 |
| sky130_fd_sc_hd__bufbuf_16 | 2 | 1 | 1 | A:1, X:25 |
| sky130_fd_sc_hd__bufinv_8 | 2 | 1 | 1 | A:1, Y:13 (3 off-track) |
| sky130_fd_sc_hd__bufinv_16 | 2 | 3 | 0 | A:3, Y:28 |
| sky130_fd_sc_hd__clkbuf_1 | 2 | 1 | 1 | A:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__clkbuf_2 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__clkbuf_4 | 2 | 2 | 0 | A:2, X:9 |
| sky130_fd_sc_hd__clkbuf_8 | 2 | 2 | 0 | A:2, X:9 (3 off-track) |
| sky130_fd_sc_hd__clkbuf_16 | 2 | 2 | 0 | A:2, X:15 |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s15_2 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | 2 | 1 | 1 | A:1, X:6 (2 off-track) |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s25_2 | 2 | 2 | 0 | A:2, X:8 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hd__clkinv_1 | 2 | 3 | 0 | A:3, Y:8 |
| sky130_fd_sc_hd__clkinv_2 | 2 | 3 | 0 | A:3, Y:8 |
| sky130_fd_sc_hd__clkinv_4 | 2 | 5 | 0 | A:5, Y:10 |
| sky130_fd_sc_hd__clkinv_8 | 2 | 7 | 0 | A:10, Y:7 |
| sky130_fd_sc_hd__clkinv_16 | 2 | 19 | 0 | A:19, Y:26 (1 off-track) |
| sky130_fd_sc_hd__clkinvlp_2 | 2 | 2 | 0 | A:2, Y:6 |
| sky130_fd_sc_hd__clkinvlp_4 | 2 | 2 | 0 | A:2, Y:10 |
| sky130_fd_sc_hd__conb_1 | 2 | 4 | 0 | HI:4, LO:4 |
| sky130_fd_sc_hd__decap_3 | 0 | - | 0 | - |
| sky130_fd_sc_hd__decap_4 | 0 | - | 0 | - |
| sky130_fd_sc_hd__decap_6 | 0 | - | 0 | - |
| sky130_fd_sc_hd__decap_8 | 0 | - | 0 | - |
| sky130_fd_sc_hd__decap_12 | 0 | - | 0 | - |
| sky130_fd_sc_hd__dfbbn_1 | 6 | 1 | 1 | CLK_N:2, D:2, RESET_B:1, SET_B:9 (1 off-track), Q:6 (2 off-track), Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__dfbbn_2 | 6 | 1 | 1 | CLK_N:2, D:2, RESET_B:1, SET_B:9 (1 off-track), Q:6 (6 off-track), Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__dfbbp_1 | 6 | 1 | 1 | CLK:2, D:2, RESET_B:1, SET_B:9 (1 off-track), Q:6 (2 off-track), Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__dfrbp_1 | 5 | 2 | 0 | CLK:2, D:2, RESET_B:6, Q:6 (6 off-track), Q_N:6 |
| sky130_fd_sc_hd__dfrbp_2 | 5 | 2 | 0 | CLK:2, D:2, RESET_B:6, Q:4 (3 off-track), Q_N:6 (5 off-track) |
| sky130_fd_sc_hd__dfrtn_1 | 4 | 2 | 0 | CLK_N:2, D:3 (1 off-track), RESET_B:6, Q:6 (2 off-track) |
| sky130_fd_sc_hd__dfrtp_1 | 4 | 2 | 0 | CLK:2, D:2, RESET_B:6, Q:6 (2 off-track) |
| sky130_fd_sc_hd__dfrtp_2 | 4 | 2 | 0 | CLK:2, D:2, RESET_B:6, Q:6 (2 off-track) |
| sky130_fd_sc_hd__dfrtp_4 | 4 | 2 | 0 | CLK:2, D:2, RESET_B:6, Q:6 (3 off-track) |
| sky130_fd_sc_hd__dfsbp_1 | 5 | 2 | 0 | CLK:2, D:2, SET_B:8 (1 off-track), Q:6 (3 off-track), Q_N:6 |
| sky130_fd_sc_hd__dfsbp_2 | 5 | 2 | 0 | CLK:2, D:2, SET_B:8 (1 off-track), Q:6, Q_N:6 |
| sky130_fd_sc_hd__dfstp_1 | 4 | 2 | 0 | CLK:2, D:2, SET_B:8 (2 off-track), Q:6 (6 off-track) |
| sky130_fd_sc_hd__dfstp_2 | 4 | 2 | 0 | CLK:2, D:2, SET_B:8 (1 off-track), Q:5 |
| sky130_fd_sc_hd__dfstp_4 | 4 | 2 | 0 | CLK:2, D:2, SET_B:8 (1 off-track), Q:10 |
| sky130_fd_sc_hd__dfxbp_1 | 4 | 2 | 0 | CLK:2, D:2 (2 off-track), Q:5 (2 off-track), Q_N:6 |
| sky130_fd_sc_hd__dfxbp_2 | 4 | 2 | 0 | CLK:2, D:2 (2 off-track), Q:5 (2 off-track), Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__dfxtp_1 | 3 | 2 | 0 | CLK:2, D:2 (2 off-track), Q:6 (3 off-track) |
| sky130_fd_sc_hd__dfxtp_2 | 3 | 2 | 0 | CLK:2, D:2 (2 off-track), Q:5 (2 off-track) |
| sky130_fd_sc_hd__dfxtp_4 | 3 | 2 | 0 | CLK:2, D:2, Q:12 |
| sky130_fd_sc_hd__diode_2 | 1 | 12 | 0 | DIODE:12 |
| sky130_fd_sc_hd__dlclkp_1 | 3 | 4 | 0 | CLK:12, GATE:4, GCLK:6 (2 off-track) |
| sky130_fd_sc_hd__dlclkp_2 | 3 | 4 | 0 | CLK:12, GATE:4, GCLK:6 (2 off-track) |
| sky130_fd_sc_hd__dlclkp_4 | 3 | 1 | 1 | CLK:12, GATE:1, GCLK:8 |
| sky130_fd_sc_hd__dlrbn_1 | 5 | 1 | 1 | D:1, GATE_N:2, RESET_B:2, Q:6, Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__dlrbn_2 | 5 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:5 (1 off-track), Q_N:5 |
| sky130_fd_sc_hd__dlrbp_1 | 5 | 1 | 1 | D:1, GATE:2, RESET_B:2, Q:6, Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__dlrbp_2 | 5 | 1 | 2 | D:1, GATE:2, RESET_B:1, Q:6 (2 off-track), Q_N:4 (3 off-track) |
| sky130_fd_sc_hd__dlrtn_1 | 4 | 1 | 1 | D:1, GATE_N:2, RESET_B:2, Q:6 |
| sky130_fd_sc_hd__dlrtn_2 | 4 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:3 |
| sky130_fd_sc_hd__dlrtn_4 | 4 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:11 |
| sky130_fd_sc_hd__dlrtp_1 | 4 | 1 | 1 | D:1, GATE:2, RESET_B:3, Q:6 (3 off-track) |
| sky130_fd_sc_hd__dlrtp_2 | 4 | 1 | 2 | D:1, GATE:2, RESET_B:1, Q:3 |
| sky130_fd_sc_hd__dlrtp_4 | 4 | 1 | 2 | D:1, GATE:2, RESET_B:1, Q:11 |
| sky130_fd_sc_hd__dlxbn_1 | 4 | 1 | 1 | D:1, GATE_N:2, Q:6 (3 off-track), Q_N:6 (2 off-track) |
| sky130_fd_sc_hd__dlxbn_2 | 4 | 1 | 1 | D:1, GATE_N:2, Q:4 (3 off-track), Q_N:5 (4 off-track) |
| sky130_fd_sc_hd__dlxbp_1 | 4 | 1 | 1 | D:1 (1 off-track), GATE:2, Q:6 (3 off-track), Q_N:6 (2 off-track) |
| sky130_fd_sc_hd__dlxtn_1 | 3 | 1 | 1 | D:1, GATE_N:2, Q:6 (3 off-track) |
| sky130_fd_sc_hd__dlxtn_2 | 3 | 1 | 1 | D:1, GATE_N:2, Q:4 (3 off-track) |
| sky130_fd_sc_hd__dlxtn_4 | 3 | 1 | 1 | D:1, GATE_N:2, Q:8 |
| sky130_fd_sc_hd__dlxtp_1 | 3 | 1 | 1 | D:1, GATE:2, Q:6 (3 off-track) |
| sky130_fd_sc_hd__dlygate4sd1_1 | 2 | 2 | 0 | A:2, X:6 (3 off-track) |
| sky130_fd_sc_hd__dlygate4sd2_1 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__dlygate4sd3_1 | 2 | 4 | 0 | A:4, X:6 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | 2 | 2 | 0 | A:2, X:5 (3 off-track) |
| sky130_fd_sc_hd__dlymetal6s4s_1 | 2 | 2 | 0 | A:2, X:8 |
| sky130_fd_sc_hd__dlymetal6s6s_1 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hd__ebufn_1 | 3 | 2 | 0 | A:2, TE_B:2, Z:12 |
| sky130_fd_sc_hd__ebufn_2 | 3 | 1 | 1 | A:2, TE_B:1, Z:7 |
| sky130_fd_sc_hd__ebufn_4 | 3 | 1 | 1 | A:2, TE_B:1, Z:10 (1 off-track) |
| sky130_fd_sc_hd__ebufn_8 | 3 | 2 | 0 | A:2, TE_B:2, Z:17 |
| sky130_fd_sc_hd__edfxbp_1 | 5 | 2 | 0 | CLK:2, D:2 (2 off-track), DE:2 (2 off-track), Q:6 (5 off-track), Q_N:4 (2 off-track) |
| sky130_fd_sc_hd__edfxtp_1 | 4 | 2 | 0 | CLK:2, D:2 (2 off-track), DE:2 (2 off-track), Q:6 |
| sky130_fd_sc_hd__einvn_0 | 3 | 2 | 0 | A:4, TE_B:2, Z:6 (4 off-track) |
| sky130_fd_sc_hd__einvn_1 | 3 | 2 | 0 | A:3, TE_B:2, Z:7 |
| sky130_fd_sc_hd__einvn_2 | 3 | 1 | 2 | A:1, TE_B:1, Z:7 |
| sky130_fd_sc_hd__einvn_4 | 3 | 1 | 1 | A:2, TE_B:1, Z:6 (2 off-track) |
| sky130_fd_sc_hd__einvn_8 | 3 | 1 | 1 | A:7, TE_B:1, Z:5 (1 off-track) |
| sky130_fd_sc_hd__einvp_1 | 3 | 2 | 0 | A:3, TE:2, Z:6 (4 off-track) |
| sky130_fd_sc_hd__einvp_2 | 3 | 2 | 0 | A:3, TE:2, Z:4 |
| sky130_fd_sc_hd__einvp_4 | 3 | 2 | 0 | A:3, TE:2, Z:5 (1 off-track) |
| sky130_fd_sc_hd__einvp_8 | 3 | 2 | 0 | A:6, TE:2, Z:10 (2 off-track) |
| sky130_fd_sc_hd__fa_1 | 5 | 1 | 1 | A:7, B:10 (3 off-track), CIN:1, COUT:6 (3 off-track), SUM:6 |
| sky130_fd_sc_hd__fa_2 | 5 | 1 | 1 | A:7, B:11 (4 off-track), CIN:1 (1 off-track), COUT:5, SUM:7 (3 off-track) |
| sky130_fd_sc_hd__fa_4 | 5 | 1 | 1 | A:7, B:11 (4 off-track), CIN:1 (1 off-track), COUT:7, SUM:8 (2 off-track) |
| sky130_fd_sc_hd__fah_1 | 5 | 1 | 2 | A:1, B:6 (1 off-track), CI:1, COUT:3 (1 off-track), SUM:6 (2 off-track) |
| sky130_fd_sc_hd__fahcin_1 | 5 | 1 | 2 | A:1, B:7 (1 off-track), CIN:1, COUT:2 (1 off-track), SUM:6 (3 off-track) |
| sky130_fd_sc_hd__fahcon_1 | 5 | 1 | 2 | A:1, B:7 (1 off-track), CI:1, COUT_N:2 (1 off-track), SUM:6 (3 off-track) |
| sky130_fd_sc_hd__fill_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__fill_2 | 0 | - | 0 | - |
| sky130_fd_sc_hd__fill_4 | 0 | - | 0 | - |
| sky130_fd_sc_hd__fill_8 | 0 | - | 0 | - |
| sky130_fd_sc_hd__ha_1 | 4 | 2 | 0 | A:2, B:5, COUT:6 (2 off-track), SUM:6 |
| sky130_fd_sc_hd__ha_2 | 4 | 2 | 0 | A:2, B:4, COUT:6 (2 off-track), SUM:6 |
| sky130_fd_sc_hd__ha_4 | 4 | 3 | 0 | A:5, B:3, COUT:6, SUM:7 |
| sky130_fd_sc_hd__inv_1 | 2 | 1 | 1 | A:1 (1 off-track), Y:6 (6 off-track) |
| sky130_fd_sc_hd__inv_2 | 2 | 1 | 1 | A:1, Y:6 |
| sky130_fd_sc_hd__inv_4 | 2 | 4 | 0 | A:4, Y:9 |
| sky130_fd_sc_hd__inv_6 | 2 | 6 | 0 | A:6, Y:11 |
| sky130_fd_sc_hd__inv_8 | 2 | 7 | 0 | A:7, Y:12 |
| sky130_fd_sc_hd__inv_12 | 2 | 10 | 0 | A:10, Y:13 |
| sky130_fd_sc_hd__inv_16 | 2 | 12 | 0 | A:12, Y:17 |
| sky130_fd_sc_hd__lpflow_bleeder_1 | 1 | 8 | 0 | SHORT:8 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 2 | 1 | 1 | A:1, X:5 (3 off-track) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 2 | 1 | 1 | A:1, X:5 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 2 | 2 | 0 | A:2, X:5 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 2 | 2 | 0 | A:2, X:8 (2 off-track) |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | 2 | 2 | 0 | A:2, X:12 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 2 | 3 | 0 | A:3, Y:6 (1 off-track) |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 2 | 3 | 0 | A:3, Y:6 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 2 | 5 | 0 | A:5, Y:6 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 2 | 5 | 0 | A:10, Y:5 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 2 | 19 | 0 | A:19, Y:21 (1 off-track) |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_4 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_6 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_8 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | 0 | - | 0 | - |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | 3 | 1 | 1 | A:3, SLEEP_B:1, X:6 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 3 | 2 | 0 | A:2, SLEEP:3, X:6 (2 off-track) |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | 3 | 1 | 1 | A:3, SLEEP_B:1, X:6 (2 off-track) |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 3 | 2 | 0 | A:2, SLEEP:2, X:6 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 3 | 1 | 1 | D:1 (1 off-track), SLEEP_B:2, Q:6 (2 off-track) |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 3 | 1 | 1 | A:2, SLEEP:1, X:7 (2 off-track) |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 3 | 1 | 1 | A:3, SLEEP:1, X:5 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 3 | 1 | 1 | A:1, SLEEP:3, X:7 (1 off-track) |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 3 | 3 | 0 | A:3 (2 off-track), SLEEP:6, X:14 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 3 | 3 | 0 | A:3, SLEEP:13, X:13 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | 3 | 1 | 1 | A:1, SLEEP:3, X:12 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 2 | 2 | 0 | A:2 (2 off-track), X:5 (5 off-track) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 2 | 2 | 0 | A:2 (2 off-track), X:5 (5 off-track) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 2 | 2 | 0 | A:2 (2 off-track), X:6 (4 off-track) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 2 | 2 | 0 | A:2 (2 off-track), X:6 (4 off-track) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 2 | 2 | 0 | A:2 (2 off-track), X:5 (5 off-track) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 2 | 2 | 0 | A:2 (2 off-track), X:5 (5 off-track) |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 2 | 2 | 0 | A:2 (2 off-track), X:6 (4 off-track) |
| sky130_fd_sc_hd__macro_sparecell | 1 | 8 | 0 | LO:8 |
| sky130_fd_sc_hd__maj3_1 | 4 | 2 | 0 | A:5, B:2, C:2, X:6 (1 off-track) |
| sky130_fd_sc_hd__maj3_2 | 4 | 1 | 1 | A:2, B:1, C:4, X:6 (2 off-track) |
| sky130_fd_sc_hd__maj3_4 | 4 | 1 | 1 | A:2, B:1, C:2, X:8 |
| sky130_fd_sc_hd__mux2_1 | 4 | 3 | 0 | A0:3, A1:4, S:4 (2 off-track), X:6 (3 off-track) |
| sky130_fd_sc_hd__mux2_2 | 4 | 2 | 0 | A0:4, A1:2, S:3, X:6 (4 off-track) |
| sky130_fd_sc_hd__mux2_4 | 4 | 1 | 1 | A0:2, A1:1, S:2 (1 off-track), X:8 (3 off-track) |
| sky130_fd_sc_hd__mux2_8 | 4 | 1 | 1 | A0:1, A1:7 (1 off-track), S:9 (1 off-track), X:11 (3 off-track) |
| sky130_fd_sc_hd__mux2i_1 | 4 | 1 | 1 | A0:1, A1:3 (1 off-track), S:3, Y:4 |
| sky130_fd_sc_hd__mux2i_2 | 4 | 2 | 0 | A0:3, A1:2, S:2, Y:6 (3 off-track) |
| sky130_fd_sc_hd__mux2i_4 | 4 | 2 | 0 | A0:2, A1:4, S:9, Y:9 |
| sky130_fd_sc_hd__mux4_1 | 7 | 2 | 0 | A0:2, A1:2, A2:2 (2 off-track), A3:2, S0:2, S1:2, X:6 |
| sky130_fd_sc_hd__mux4_2 | 7 | 2 | 0 | A0:3 (1 off-track), A1:2, A2:2, A3:2, S0:14 (2 off-track), S1:2, X:6 (3 off-track) |
| sky130_fd_sc_hd__mux4_4 | 7 | 2 | 0 | A0:3 (1 off-track), A1:2, A2:2, A3:2, S0:14 (2 off-track), S1:2, X:10 |
| sky130_fd_sc_hd__nand2_1 | 3 | 1 | 2 | A:1, B:1, Y:6 |
| sky130_fd_sc_hd__nand2_2 | 3 | 2 | 0 | A:2, B:2, Y:5 |
| sky130_fd_sc_hd__nand2_4 | 3 | 3 | 0 | A:3, B:4, Y:5 (1 off-track) |
| sky130_fd_sc_hd__nand2_8 | 3 | 4 | 0 | A:4, B:6, Y:14 (1 off-track) |
| sky130_fd_sc_hd__nand2b_1 | 3 | 1 | 2 | A_N:1, B:1 (1 off-track), Y:6 |
| sky130_fd_sc_hd__nand2b_2 | 3 | 1 | 1 | A_N:1, B:4, Y:6 |
| sky130_fd_sc_hd__nand2b_4 | 3 | 1 | 1 | A_N:1, B:4, Y:12 |
| sky130_fd_sc_hd__nand3_1 | 4 | 1 | 1 | A:1, B:2, C:2, Y:10 (3 off-track) |
| sky130_fd_sc_hd__nand3_2 | 4 | 1 | 1 | A:1, B:3, C:3, Y:9 |
| sky130_fd_sc_hd__nand3_4 | 4 | 4 | 0 | A:4, B:4, C:4, Y:18 |
| sky130_fd_sc_hd__nand3b_1 | 4 | 1 | 3 | A_N:1, B:1, C:1, Y:6 |
| sky130_fd_sc_hd__nand3b_2 | 4 | 1 | 1 | A_N:1, B:3, C:2, Y:12 |
| sky130_fd_sc_hd__nand3b_4 | 4 | 1 | 1 | A_N:1, B:3, C:4, Y:17 |
| sky130_fd_sc_hd__nand4_1 | 5 | 1 | 1 | A:2, B:3 (2 off-track), C:3, D:1, Y:6 |
| sky130_fd_sc_hd__nand4_2 | 5 | 1 | 1 | A:1, B:2, C:2, D:2, Y:14 (1 off-track) |
| sky130_fd_sc_hd__nand4_4 | 5 | 3 | 0 | A:3, B:4, C:4, D:4, Y:22 |
| sky130_fd_sc_hd__nand4b_1 | 5 | 1 | 2 | A_N:1, B:2, C:2, D:1, Y:6 (4 off-track) |
| sky130_fd_sc_hd__nand4b_2 | 5 | 2 | 0 | A_N:2, B:3, C:2, D:2, Y:12 |
| sky130_fd_sc_hd__nand4b_4 | 5 | 1 | 1 | A_N:1, B:4, C:3, D:4, Y:25 |
| sky130_fd_sc_hd__nand4bb_1 | 5 | 1 | 1 | A_N:3, B_N:2, C:2, D:1, Y:6 (2 off-track) |
| sky130_fd_sc_hd__nand4bb_2 | 5 | 2 | 0 | A_N:2 (1 off-track), B_N:2, C:2, D:2, Y:10 |
| sky130_fd_sc_hd__nand4bb_4 | 5 | 2 | 0 | A_N:2, B_N:2, C:4, D:4, Y:23 |
| sky130_fd_sc_hd__nor2_1 | 3 | 1 | 2 | A:1, B:1, Y:6 |
| sky130_fd_sc_hd__nor2_2 | 3 | 2 | 0 | A:2, B:2, Y:7 |
| sky130_fd_sc_hd__nor2_4 | 3 | 3 | 0 | A:4, B:3, Y:9 (1 off-track) |
| sky130_fd_sc_hd__nor2_8 | 3 | 6 | 0 | A:7, B:6, Y:14 |
| sky130_fd_sc_hd__nor2b_1 | 3 | 1 | 1 | A:1, B_N:2, Y:7 (2 off-track) |
| sky130_fd_sc_hd__nor2b_2 | 3 | 1 | 1 | A:1, B_N:3, Y:5 |
| sky130_fd_sc_hd__nor2b_4 | 3 | 1 | 1 | A:3, B_N:1, Y:7 (1 off-track) |
| sky130_fd_sc_hd__nor3_1 | 4 | 1 | 1 | A:3, B:3, C:1, Y:7 (3 off-track) |
| sky130_fd_sc_hd__nor3_2 | 4 | 2 | 0 | A:2, B:2, C:2, Y:6 |
| sky130_fd_sc_hd__nor3_4 | 4 | 1 | 1 | A:4, B:7, C:1, Y:12 |
| sky130_fd_sc_hd__nor3b_1 | 4 | 2 | 0 | A:2, B:2, C_N:2, Y:6 (1 off-track) |
| sky130_fd_sc_hd__nor3b_2 | 4 | 1 | 1 | A:2, B:3, C_N:1, Y:4 |
| sky130_fd_sc_hd__nor3b_4 | 4 | 1 | 1 | A:4, B:3, C_N:1, Y:7 |
| sky130_fd_sc_hd__nor4_1 | 5 | 2 | 0 | A:3, B:4, C:4 (1 off-track), D:2, Y:3 |
| sky130_fd_sc_hd__nor4_2 | 5 | 1 | 1 | A:2, B:1, C:2, D:2, Y:6 |
| sky130_fd_sc_hd__nor4_4 | 5 | 3 | 0 | A:4, B:4, C:3, D:3, Y:8 |
| sky130_fd_sc_hd__nor4b_1 | 5 | 2 | 0 | A:2, B:2, C:2, D_N:2, Y:6 (1 off-track) |
| sky130_fd_sc_hd__nor4b_2 | 5 | 2 | 0 | A:3, B:3, C:2, D_N:3, Y:4 |
| sky130_fd_sc_hd__nor4b_4 | 5 | 2 | 0 | A:3, B:4, C:4, D_N:2, Y:7 |
| sky130_fd_sc_hd__nor4bb_1 | 5 | 1 | 1 | A:2, B:4 (1 off-track), C_N:2, D_N:1, Y:2 (1 off-track) |
| sky130_fd_sc_hd__nor4bb_2 | 5 | 1 | 1 | A:2, B:2, C_N:1, D_N:2, Y:8 |
| sky130_fd_sc_hd__nor4bb_4 | 5 | 1 | 2 | A:4, B:4, C_N:1, D_N:1, Y:7 |
| sky130_fd_sc_hd__o2bb2a_1 | 5 | 1 | 1 | A1_N:1 (1 off-track), A2_N:2 (1 off-track), B1:2, B2:4, X:6 (3 off-track) |
| sky130_fd_sc_hd__o2bb2a_2 | 5 | 1 | 1 | A1_N:1 (1 off-track), A2_N:2 (1 off-track), B1:2, B2:4 (2 off-track), X:6 (3 off-track) |
| sky130_fd_sc_hd__o2bb2a_4 | 5 | 1 | 2 | A1_N:2, A2_N:1, B1:6, B2:1, X:8 (1 off-track) |
| sky130_fd_sc_hd__o2bb2ai_1 | 5 | 1 | 2 | A1_N:1, A2_N:3, B1:1, B2:5, Y:3 |
| sky130_fd_sc_hd__o2bb2ai_2 | 5 | 1 | 2 | A1_N:5, A2_N:1, B1:6, B2:1, Y:7 (1 off-track) |
| sky130_fd_sc_hd__o2bb2ai_4 | 5 | 3 | 0 | A1_N:3, A2_N:3, B1:4, B2:3, Y:4 (1 off-track) |
| sky130_fd_sc_hd__o21a_1 | 4 | 1 | 1 | A1:2, A2:4, B1:1, X:6 |
| sky130_fd_sc_hd__o21a_2 | 4 | 1 | 1 | A1:1, A2:3, B1:2, X:6 |
| sky130_fd_sc_hd__o21a_4 | 4 | 1 | 1 | A1:4, A2:1, B1:2, X:5 (2 off-track) |
| sky130_fd_sc_hd__o21ai_0 | 4 | 1 | 1 | A1:2, A2:2, B1:1, Y:4 |
| sky130_fd_sc_hd__o21ai_1 | 4 | 1 | 2 | A1:1, A2:4, B1:1, Y:4 |
| sky130_fd_sc_hd__o21ai_2 | 4 | 1 | 1 | A1:7, A2:1, B1:2, Y:8 |
| sky130_fd_sc_hd__o21ai_4 | 4 | 2 | 0 | A1:5, A2:3, B1:2, Y:9 (1 off-track) |
| sky130_fd_sc_hd__o21ba_1 | 4 | 1 | 3 | A1:1, A2:1, B1_N:1, X:6 |
| sky130_fd_sc_hd__o21ba_2 | 4 | 1 | 1 | A1:2, A2:1, B1_N:2, X:4 (3 off-track) |
| sky130_fd_sc_hd__o21ba_4 | 4 | 2 | 0 | A1:2, A2:2, B1_N:2, X:7 |
| sky130_fd_sc_hd__o21bai_1 | 4 | 1 | 2 | A1:1, A2:1, B1_N:4, Y:4 (1 off-track) |
| sky130_fd_sc_hd__o21bai_2 | 4 | 1 | 1 | A1:2, A2:3, B1_N:1, Y:8 (1 off-track) |
| sky130_fd_sc_hd__o21bai_4 | 4 | 1 | 1 | A1:8, A2:3, B1_N:1, Y:8 |
| sky130_fd_sc_hd__o22a_1 | 5 | 1 | 3 | A1:1, A2:4 (1 off-track), B1:1, B2:1, X:6 |
| sky130_fd_sc_hd__o22a_2 | 5 | 1 | 2 | A1:2, A2:4 (1 off-track), B1:1, B2:1, X:6 |
| sky130_fd_sc_hd__o22a_4 | 5 | 1 | 2 | A1:4, A2:1, B1:5, B2:1, X:10 |
| sky130_fd_sc_hd__o22ai_1 | 5 | 1 | 1 | A1:1, A2:4 (1 off-track), B1:4, B2:2 (1 off-track), Y:5 (4 off-track) |
| sky130_fd_sc_hd__o22ai_2 | 5 | 1 | 3 | A1:1, A2:1, B1:2, B2:1, Y:5 (2 off-track) |
| sky130_fd_sc_hd__o22ai_4 | 5 | 3 | 0 | A1:10, A2:3, B1:6, B2:3, Y:11 (1 off-track) |
| sky130_fd_sc_hd__o31a_1 | 5 | 1 | 2 | A1:1, A2:3, A3:3, B1:1, X:6 |
| sky130_fd_sc_hd__o31a_2 | 5 | 1 | 2 | A1:1, A2:3 (2 off-track), A3:3, B1:1, X:7 |
| sky130_fd_sc_hd__o31a_4 | 5 | 1 | 2 | A1:1, A2:7, A3:1, B1:3, X:6 (1 off-track) |
| sky130_fd_sc_hd__o31ai_1 | 5 | 1 | 2 | A1:1, A2:4 (4 off-track), A3:4, B1:1, Y:7 |
| sky130_fd_sc_hd__o31ai_2 | 5 | 2 | 0 | A1:3, A2:2, A3:2, B1:2, Y:6 |
| sky130_fd_sc_hd__o31ai_4 | 5 | 3 | 0 | A1:4, A2:4, A3:5, B1:3, Y:13 |
| sky130_fd_sc_hd__o32a_1 | 6 | 1 | 2 | A1:1, A2:3, A3:2, B1:1, B2:2, X:6 (2 off-track) |
| sky130_fd_sc_hd__o32a_2 | 6 | 1 | 1 | A1:2, A2:2, A3:2, B1:1, B2:2, X:6 |
| sky130_fd_sc_hd__o32a_4 | 6 | 1 | 2 | A1:2, A2:2, A3:2, B1:1, B2:1 (1 off-track), X:9 (3 off-track) |
| sky130_fd_sc_hd__o32ai_1 | 6 | 2 | 0 | A1:2, A2:4, A3:2, B1:2, B2:2, Y:6 |
| sky130_fd_sc_hd__o32ai_2 | 6 | 2 | 0 | A1:3, A2:3, A3:2, B1:2, B2:2, Y:4 |
| sky130_fd_sc_hd__o32ai_4 | 6 | 3 | 0 | A1:4, A2:3, A3:4, B1:3, B2:3, Y:12 |
| sky130_fd_sc_hd__o41a_1 | 6 | 1 | 2 | A1:1, A2:4, A3:4, A4:4, B1:1, X:6 |
| sky130_fd_sc_hd__o41a_2 | 6 | 1 | 1 | A1:2, A2:4, A3:4, A4:4, B1:1, X:6 |
| sky130_fd_sc_hd__o41a_4 | 6 | 1 | 1 | A1:3, A2:3, A3:2, A4:2, B1:1, X:6 |
| sky130_fd_sc_hd__o41ai_1 | 6 | 1 | 2 | A1:1, A2:4 (4 off-track), A3:4, A4:4, B1:1, Y:5 |
| sky130_fd_sc_hd__o41ai_2 | 6 | 1 | 1 | A1:3, A2:2, A3:2, A4:2, B1:1, Y:9 (1 off-track) |
| sky130_fd_sc_hd__o41ai_4 | 6 | 3 | 0 | A1:4, A2:3, A3:4, A4:4, B1:4, Y:11 |
| sky130_fd_sc_hd__o211a_1 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:6 (1 off-track) |
| sky130_fd_sc_hd__o211a_2 | 5 | 1 | 4 | A1:1 (1 off-track), A2:1, B1:1, C1:1, X:6 (1 off-track) |
| sky130_fd_sc_hd__o211a_4 | 5 | 1 | 2 | A1:2, A2:1, B1:4 (1 off-track), C1:1, X:8 (2 off-track) |
| sky130_fd_sc_hd__o211ai_1 | 5 | 1 | 1 | A1:1, A2:4, B1:2, C1:2, Y:12 (2 off-track) |
| sky130_fd_sc_hd__o211ai_2 | 5 | 2 | 0 | A1:3, A2:2, B1:2, C1:3, Y:6 |
| sky130_fd_sc_hd__o211ai_4 | 5 | 3 | 0 | A1:5, A2:3, B1:5, C1:3, Y:3 |
| sky130_fd_sc_hd__o221a_1 | 6 | 1 | 3 | A1:1, A2:2, B1:1, B2:2, C1:1, X:6 |
| sky130_fd_sc_hd__o221a_2 | 6 | 1 | 3 | A1:1, A2:2, B1:1 (1 off-track), B2:2, C1:1, X:6 |
| sky130_fd_sc_hd__o221a_4 | 6 | 1 | 3 | A1:5, A2:1, B1:6, B2:1, C1:1, X:9 |
| sky130_fd_sc_hd__o221ai_1 | 6 | 1 | 4 | A1:1, A2:4 (1 off-track), B1:1, B2:1, C1:1, Y:6 |
| sky130_fd_sc_hd__o221ai_2 | 6 | 1 | 3 | A1:4, A2:1, B1:7, B2:1, C1:1, Y:12 |
| sky130_fd_sc_hd__o221ai_4 | 6 | 1 | 1 | A1:9, A2:3, B1:6 (1 off-track), B2:1, C1:4, Y:17 |
| sky130_fd_sc_hd__o311a_1 | 6 | 1 | 3 | A1:1, A2:3, A3:3, B1:1, C1:1, X:6 |
| sky130_fd_sc_hd__o311a_2 | 6 | 1 | 3 | A1:1, A2:3, A3:3, B1:1, C1:1, X:7 |
| sky130_fd_sc_hd__o311a_4 | 6 | 2 | 0 | A1:2, A2:2, A3:3, B1:3, C1:2, X:6 (3 off-track) |
| sky130_fd_sc_hd__o311ai_0 | 6 | 1 | 1 | A1:5, A2:4, A3:1, B1:3, C1:2, Y:9 |
| sky130_fd_sc_hd__o311ai_1 | 6 | 1 | 2 | A1:2, A2:4, A3:1, B1:3, C1:1, Y:9 |
| sky130_fd_sc_hd__o311ai_2 | 6 | 2 | 0 | A1:2, A2:2, A3:2, B1:2, C1:2, Y:7 |
| sky130_fd_sc_hd__o311ai_4 | 6 | 3 | 0 | A1:4, A2:4, A3:5, B1:4, C1:3, Y:5 |
| sky130_fd_sc_hd__o2111a_1 | 6 | 2 | 0 | A1:2, A2:5, B1:3, C1:3, D1:3 (2 off-track), X:6 |
| sky130_fd_sc_hd__o2111a_2 | 6 | 2 | 0 | A1:4 (3 off-track), A2:4 (1 off-track), B1:2, C1:4 (2 off-track), D1:2, X:6 |
| sky130_fd_sc_hd__o2111a_4 | 6 | 1 | 2 | A1:1, A2:4, B1:1, C1:4, D1:2, X:6 |
| sky130_fd_sc_hd__o2111ai_1 | 6 | 2 | 0 | A1:2, A2:6, B1:2, C1:4, D1:2, Y:10 (1 off-track) |
| sky130_fd_sc_hd__o2111ai_2 | 6 | 1 | 1 | A1:2, A2:3, B1:2, C1:2, D1:1, Y:6 |
| sky130_fd_sc_hd__o2111ai_4 | 6 | 3 | 0 | A1:4, A2:3, B1:4, C1:4, D1:3, Y:6 |
| sky130_fd_sc_hd__or2_0 | 3 | 2 | 0 | A:2, B:2, X:6 |
| sky130_fd_sc_hd__or2_1 | 3 | 2 | 0 | A:2, B:2, X:6 |
| sky130_fd_sc_hd__or2_2 | 3 | 2 | 0 | A:2, B:2, X:5 |
| sky130_fd_sc_hd__or2_4 | 3 | 1 | 1 | A:1, B:2, X:7 (1 off-track) |
| sky130_fd_sc_hd__or2b_1 | 3 | 1 | 1 | A:3, B_N:1, X:6 (2 off-track) |
| sky130_fd_sc_hd__or2b_2 | 3 | 1 | 1 | A:3, B_N:1, X:6 (2 off-track) |
| sky130_fd_sc_hd__or2b_4 | 3 | 1 | 1 | A:1, B_N:3, X:9 |
| sky130_fd_sc_hd__or3_1 | 4 | 1 | 1 | A:3, B:3, C:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__or3_2 | 4 | 1 | 1 | A:3, B:3, C:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__or3_4 | 4 | 1 | 2 | A:1, B:3, C:1, X:9 (2 off-track) |
| sky130_fd_sc_hd__or3b_1 | 4 | 1 | 1 | A:3, B:4, C_N:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__or3b_2 | 4 | 2 | 0 | A:2, B:3, C_N:2, X:4 (3 off-track) |
| sky130_fd_sc_hd__or3b_4 | 4 | 2 | 0 | A:2 (1 off-track), B:2, C_N:2, X:6 (2 off-track) |
| sky130_fd_sc_hd__or4_1 | 5 | 1 | 1 | A:1, B:4, C:3, D:2, X:6 (3 off-track) |
| sky130_fd_sc_hd__or4_2 | 5 | 1 | 1 | A:1, B:4, C:3, D:2, X:6 (3 off-track) |
| sky130_fd_sc_hd__or4_4 | 5 | 2 | 0 | A:2 (1 off-track), B:4 (2 off-track), C:4 (4 off-track), D:2, X:11 |
| sky130_fd_sc_hd__or4b_1 | 5 | 1 | 1 | A:1, B:5, C:4, D_N:2, X:6 (3 off-track) |
| sky130_fd_sc_hd__or4b_2 | 5 | 1 | 2 | A:1, B:2, C:2, D_N:1, X:4 (3 off-track) |
| sky130_fd_sc_hd__or4b_4 | 5 | 2 | 0 | A:2 (1 off-track), B:4 (2 off-track), C:4 (2 off-track), D_N:3, X:11 |
| sky130_fd_sc_hd__or4bb_1 | 5 | 1 | 2 | A:1, B:2, C_N:2, D_N:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__or4bb_2 | 5 | 1 | 3 | A:1, B:1, C_N:2, D_N:1, X:6 (3 off-track) |
| sky130_fd_sc_hd__or4bb_4 | 5 | 1 | 1 | A:2 (1 off-track), B:4 (2 off-track), C_N:2, D_N:1, X:10 |
| sky130_fd_sc_hd__probe_p_8 | 2 | 3 | 0 | A:3, X:6 (2 off-track) |
| sky130_fd_sc_hd__probec_p_8 | 2 | 3 | 0 | A:3, X:4 |
| sky130_fd_sc_hd__sdfbbn_1 | 8 | 1 | 1 | CLK_N:2, D:2, RESET_B:1, SCD:2, SCE:3, SET_B:9 (1 off-track), Q:6 (2 off-track), Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__sdfbbn_2 | 8 | 1 | 1 | CLK_N:2, D:2, RESET_B:1, SCD:2, SCE:3 (1 off-track), SET_B:9 (1 off-track), Q:6 (6 off-track), Q_N:6 (6 off-track) |
| sky130_fd_sc_hd__sdfbbp_1 | 8 | 1 | 1 | CLK:2, D:2, RESET_B:1, SCD:2, SCE:3, SET_B:9 (1 off-track), Q:6 (2 off-track), Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__sdfrbp_1 | 7 | 2 | 0 | CLK:2, D:2, RESET_B:6, SCD:3 (3 off-track), SCE:2, Q:6 (1 off-track), Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__sdfrbp_2 | 7 | 2 | 0 | CLK:2, D:2, RESET_B:6, SCD:3 (3 off-track), SCE:2, Q:4, Q_N:6 (3 off-track) |
| sky130_fd_sc_hd__sdfrtn_1 | 6 | 2 | 0 | CLK_N:2, D:2, RESET_B:6, SCD:3 (3 off-track), SCE:2, Q:6 (1 off-track) |
| sky130_fd_sc_hd__sdfrtp_1 | 6 | 2 | 0 | CLK:2, D:2, RESET_B:6, SCD:3 (3 off-track), SCE:2, Q:6 (1 off-track) |
| sky130_fd_sc_hd__sdfrtp_2 | 6 | 2 | 0 | CLK:2, D:2, RESET_B:6, SCD:3 (3 off-track), SCE:2, Q:6 (1 off-track) |
| sky130_fd_sc_hd__sdfrtp_4 | 6 | 2 | 0 | CLK:2, D:2, RESET_B:6, SCD:3 (3 off-track), SCE:2, Q:8 |
| sky130_fd_sc_hd__sdfsbp_1 | 7 | 2 | 0 | CLK:4, D:2, SCD:3, SCE:5 (1 off-track), SET_B:4 (1 off-track), Q:6 (2 off-track), Q_N:6 |
| sky130_fd_sc_hd__sdfsbp_2 | 7 | 2 | 0 | CLK:4, D:2, SCD:3, SCE:5 (1 off-track), SET_B:3 (1 off-track), Q:6 (2 off-track), Q_N:6 |
| sky130_fd_sc_hd__sdfstp_1 | 6 | 2 | 0 | CLK:4, D:2, SCD:3, SCE:5 (1 off-track), SET_B:3 (1 off-track), Q:6 (2 off-track) |
| sky130_fd_sc_hd__sdfstp_2 | 6 | 2 | 0 | CLK:4, D:2, SCD:3, SCE:5 (1 off-track), SET_B:3 (1 off-track), Q:6 (2 off-track) |
| sky130_fd_sc_hd__sdfstp_4 | 6 | 2 | 0 | CLK:4, D:2, SCD:3, SCE:5 (1 off-track), SET_B:3 (1 off-track), Q:11 |
| sky130_fd_sc_hd__sdfxbp_1 | 6 | 1 | 1 | CLK:2, D:1, SCD:2, SCE:2 (2 off-track), Q:6 (2 off-track), Q_N:6 (1 off-track) |
| sky130_fd_sc_hd__sdfxbp_2 | 6 | 1 | 1 | CLK:2, D:1 (1 off-track), SCD:2, SCE:2 (2 off-track), Q:4 (1 off-track), Q_N:6 (6 off-track) |
| sky130_fd_sc_hd__sdfxtp_1 | 5 | 1 | 1 | CLK:2, D:1 (1 off-track), SCD:2, SCE:2 (2 off-track), Q:6 (3 off-track) |
| sky130_fd_sc_hd__sdfxtp_2 | 5 | 1 | 1 | CLK:2, D:1 (1 off-track), SCD:2, SCE:2 (2 off-track), Q:6 (3 off-track) |
| sky130_fd_sc_hd__sdfxtp_4 | 5 | 1 | 1 | CLK:2, D:1 (1 off-track), SCD:2, SCE:2 (2 off-track), Q:9 |
| sky130_fd_sc_hd__sdlclkp_1 | 4 | 1 | 1 | CLK:1, GATE:3 (1 off-track), SCE:2, GCLK:6 (2 off-track) |
| sky130_fd_sc_hd__sdlclkp_2 | 4 | 1 | 1 | CLK:1, GATE:3 (1 off-track), SCE:2, GCLK:4 |
| sky130_fd_sc_hd__sdlclkp_4 | 4 | 2 | 0 | CLK:3, GATE:3 (1 off-track), SCE:2, GCLK:12 |
| sky130_fd_sc_hd__sedfxbp_1 | 7 | 1 | 2 | CLK:2, D:2 (2 off-track), DE:2 (2 off-track), SCD:1 (1 off-track), SCE:1 (1 off-track), Q:6 (5 off-track), Q_N:4 (2 off-track) |
| sky130_fd_sc_hd__sedfxbp_2 | 7 | 1 | 2 | CLK:2, D:2 (2 off-track), DE:2 (2 off-track), SCD:1 (1 off-track), SCE:1 (1 off-track), Q:6, Q_N:5 (3 off-track) |
| sky130_fd_sc_hd__sedfxtp_1 | 6 | 1 | 2 | CLK:2, D:2 (2 off-track), DE:2 (2 off-track), SCD:1 (1 off-track), SCE:1 (1 off-track), Q:6 |
| sky130_fd_sc_hd__sedfxtp_2 | 6 | 1 | 2 | CLK:2, D:2 (2 off-track), DE:2 (2 off-track), SCD:1 (1 off-track), SCE:1 (1 off-track), Q:6 (5 off-track) |
| sky130_fd_sc_hd__sedfxtp_4 | 6 | 1 | 2 | CLK:2, D:2 (2 off-track), DE:2 (2 off-track), SCD:1 (1 off-track), SCE:1 (1 off-track), Q:7 (5 off-track) |
| sky130_fd_sc_hd__tap_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__tap_2 | 0 | - | 0 | - |
| sky130_fd_sc_hd__tapvgnd2_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__tapvgnd_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 0 | - | 0 | - |
| sky130_fd_sc_hd__xnor2_1 | 3 | 1 | 1 | A:1, B:4 (1 off-track), Y:6 (3 off-track) |
| sky130_fd_sc_hd__xnor2_2 | 3 | 3 | 0 | A:3, B:9, Y:6 (1 off-track) |
| sky130_fd_sc_hd__xnor2_4 | 3 | 5 | 0 | A:7, B:5, Y:16 (1 off-track) |
| sky130_fd_sc_hd__xnor3_1 | 4 | 1 | 3 | A:1, B:1, C:1, X:6 |
| sky130_fd_sc_hd__xnor3_2 | 4 | 1 | 3 | A:1, B:1, C:1, X:6 |
| sky130_fd_sc_hd__xnor3_4 | 4 | 1 | 3 | A:1, B:1, C:1, X:8 |
| sky130_fd_sc_hd__xor2_1 | 3 | 1 | 1 | A:1, B:4 (1 off-track), X:3 |
| sky130_fd_sc_hd__xor2_2 | 3 | 3 | 0 | A:3, B:7, X:5 |
| sky130_fd_sc_hd__xor2_4 | 3 | 4 | 0 | A:7, B:4, X:7 |
| sky130_fd_sc_hd__xor3_1 | 4 | 1 | 3 | A:1, B:1, C:1, X:6 |
| sky130_fd_sc_hd__xor3_2 | 4 | 1 | 3 | A:1, B:1, C:1, X:6 (2 off-track) |
| sky130_fd_sc_hd__xor3_4 | 4 | 1 | 3 | A:1 (1 off-track), B:1, C:1, X:10 (3 off-track) |

## Agreement with OpenROAD pin_access (26.3 s, 6 threads)

| pins | OpenROAD reaches | we reach | both | neither | OpenROAD only | ours only | OpenROAD points on-track | of them ours |
|---|---|---|---|---|---|---|---|---|
| 1765 | 1765 | 1765 | 1765 | 0 | 0 | 0 | 5802 of 6044 | 5757 |

## Disagreements with OpenROAD

| cell | pin | ours | OpenROAD points | reason |
|---|---|---|---|---|
| - | - | - | - | none |

## OpenROAD on-track points that are not ours (pins reached by both; all in the JSON)

| pin layer | our rule | points | e.g. |
|---|---|---|---|
| met1 | lower_notch | 15 | sky130_fd_sc_hd__dfrbp_1/RESET_B (7.590, 0.850), sky130_fd_sc_hd__dfrbp_2/RESET_B (7.590, 0.850), sky130_fd_sc_hd__dfrtn_1/RESET_B (7.590, 0.850) |
| met1 | lower_spacing | 30 | sky130_fd_sc_hd__fa_1/A (5.750, 1.190), sky130_fd_sc_hd__fa_1/B (2.530, 1.530), sky130_fd_sc_hd__fa_1/B (4.370, 1.530) |

## Notes

- 1765 signal pins in 437 cells: 0 with no access point, 352 with fewer than 2, 388 counting off-track points; tracks from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef PITCH/OFFSET; vias: L1M1_PR, L1M1_PR_R, L1M1_PR_M, L1M1_PR_MR, L1M1_PR_C, M1M2_PR, M1M2_PR_R, M1M2_PR_M, M1M2_PR_MR, M1M2_PR_C.
- An access point is a place on a track of the via's upper layer (li1 pins: a met1 track, met1 pins: a met2 track) where one of the tech LEF's fixed vias is clean: its lower shape touches the pin (it may extend it) and keeps the lower layer's spacing (SPACING / SPACINGTABLE by width) to other pins and OBS, the pin with the pad keeps the minimum width, notch spacing and AREA, and the upper pad keeps the upper layer's spacing to other pins and OBS. On-track points sit on a crossing track; an access track without one counts one off-track point when a via fits at a half-track, pin-centre or pad-flush position along it (the positions OpenROAD tries). Not checked: cut spacing, minimum step, end-of-line rules, neighbouring cells, planar (via-less) access.
- OpenROAD pin_access -min_access_points 1 on one instance per cell, one session, 6 threads (26.3 s): the pins agree when both or neither reach them (1765 of 1765); signal pins with no fixed via up from their layer are not evaluated here and left off OpenROAD's nets (0: none). OpenROAD stops generating points for a pin once it has one of the cheapest kind, so its point counts are not compared. odb's Python API does not say whether a point is a via or a planar (via-less, same-layer) access; OpenROAD points on met1 pins that our via rules block may be planar ones. Its statistics: stdCellGenAp 8544, stdCellValidPlanarAp 331, stdCellValidViaAp 5988, stdCellPinNoAp 2, stdCellPinCnt 1752.

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| pinaccess.too_few | error | 352 | 25 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | pinaccess.too_few | error | A2_N | li1 | (1.610, 1.190) | pin A2_N: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2o_2 | pinaccess.too_few | error | A2_N | li1 | (2.070, 1.190) | pin A2_N: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2o_4 | pinaccess.too_few | error | A2_N | li1 | (3.910, 1.190) | pin A2_N: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2o_4 | pinaccess.too_few | error | B2 | li1 | (1.150, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2oi_1 | pinaccess.too_few | error | A2_N | li1 | (1.150, 1.190) | pin A2_N: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a2bb2oi_2 | pinaccess.too_few | error | B2 | li1 | (1.150, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21bo_2 | pinaccess.too_few | error | B1_N | li1 | (1.155, 1.190) | pin B1_N: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 2); points: (1.155, 1.190) L1M1_PR off-track |
| sky130_fd_sc_hd__a21bo_4 | pinaccess.too_few | error | A1 | li1 | (4.830, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21boi_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21boi_2 | pinaccess.too_few | error | A1 | li1 | (2.990, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_1 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_2 | pinaccess.too_few | error | B1 | li1 | (1.610, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_4 | pinaccess.too_few | error | A1 | li1 | (4.370, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (4.370, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21o_4 | pinaccess.too_few | error | B1 | li1 | (2.530, 1.190) | pin B1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21oi_1 | pinaccess.too_few | error | A2 | li1 | (1.610, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a21oi_2 | pinaccess.too_few | error | A1 | li1 | (1.150, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_1 | pinaccess.too_few | error | A2 | li1 | (2.070, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_1 | pinaccess.too_few | error | B2 | li1 | (0.230, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_2 | pinaccess.too_few | error | A2 | li1 | (2.095, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (2.095, 1.190) L1M1_PR off-track |
| sky130_fd_sc_hd__a22o_2 | pinaccess.too_few | error | B2 | li1 | (0.230, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_4 | pinaccess.too_few | error | A1 | li1 | (5.290, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (5.290, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22o_4 | pinaccess.too_few | error | B1 | li1 | (3.450, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (3.450, 1.190) L1M1_PR |
| sky130_fd_sc_hd__a22oi_1 | pinaccess.too_few | error | A2 | li1 | (2.095, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (2.095, 1.190) L1M1_PR off-track |
| sky130_fd_sc_hd__a31o_4 | pinaccess.too_few | error | A1 | li1 | (1.610, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.610, 1.190) L1M1_PR |
