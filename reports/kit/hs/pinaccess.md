# pollen-audit pinaccess

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 390 | 658 | 0 | 38.76 |

Inputs: `lef` = `$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef`, `tlef` = `$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef`, `tracks` = `$FLOW_HOME/platforms/sky130hs/make_tracks.tcl`, `cells` = `all`, `min_access` = `2`, `openroad` = `True`, `report_only` = `True`

## Access points per pin

| cell | signal pins | min | pins < 2 | access points per pin |
|---|---|---|---|---|
| sky130_fd_sc_hs__a2111o_1 | 6 | 1 | 3 | A1:2, A2:3, B1:1, C1:1, D1:1, X:7 |
| sky130_fd_sc_hs__a2111o_2 | 6 | 1 | 2 | A1:1, A2:2, B1:1, C1:4, D1:2, X:7 (3 off-track) |
| sky130_fd_sc_hs__a2111o_4 | 6 | 1 | 1 | A1:2, A2:2, B1:2, C1:3, D1:1, X:7 (4 off-track) |
| sky130_fd_sc_hs__a2111oi_1 | 6 | 1 | 5 | A1:1, A2:1, B1:1, C1:1, D1:1, Y:13 (2 off-track) |
| sky130_fd_sc_hs__a2111oi_2 | 6 | 1 | 1 | A1:2, A2:1, B1:2, C1:3, D1:2, Y:10 (2 off-track) |
| sky130_fd_sc_hs__a2111oi_4 | 6 | 3 | 0 | A1:4, A2:3, B1:4, C1:3, D1:3, Y:11 |
| sky130_fd_sc_hs__a211o_1 | 5 | 1 | 3 | A1:2, A2:1, B1:1, C1:1, X:9 (2 off-track) |
| sky130_fd_sc_hs__a211o_2 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__a211o_4 | 5 | 1 | 2 | A1:3, A2:1, B1:4, C1:1, X:9 (1 off-track) |
| sky130_fd_sc_hs__a211oi_1 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, Y:11 |
| sky130_fd_sc_hs__a211oi_2 | 5 | 1 | 1 | A1:1, A2:3, B1:2, C1:2, Y:6 |
| sky130_fd_sc_hs__a211oi_4 | 5 | 3 | 0 | A1:3, A2:5, B1:4, C1:3, Y:19 |
| sky130_fd_sc_hs__a21bo_1 | 4 | 1 | 2 | A1:2, A2:1, B1_N:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__a21bo_2 | 4 | 1 | 2 | A1:2, A2:1, B1_N:1, X:4 (3 off-track) |
| sky130_fd_sc_hs__a21bo_4 | 4 | 1 | 2 | A1:2, A2:1, B1_N:1, X:4 (2 off-track) |
| sky130_fd_sc_hs__a21boi_1 | 4 | 1 | 1 | A1:1, A2:2, B1_N:3, Y:5 (2 off-track) |
| sky130_fd_sc_hs__a21boi_2 | 4 | 1 | 3 | A1:1, A2:1, B1_N:1, Y:6 (1 off-track) |
| sky130_fd_sc_hs__a21boi_4 | 4 | 3 | 0 | A1:4, A2:3, B1_N:3, Y:8 (3 off-track) |
| sky130_fd_sc_hs__a21o_1 | 4 | 1 | 3 | A1:1, A2:1, B1:1, X:6 (2 off-track) |
| sky130_fd_sc_hs__a21o_2 | 4 | 1 | 3 | A1:1, A2:1, B1:1, X:7 (3 off-track) |
| sky130_fd_sc_hs__a21o_4 | 4 | 1 | 2 | A1:2, A2:1, B1:1, X:5 |
| sky130_fd_sc_hs__a21oi_1 | 4 | 1 | 3 | A1:1, A2:1, B1:1, Y:5 |
| sky130_fd_sc_hs__a21oi_2 | 4 | 1 | 2 | A1:1, A2:4, B1:1, Y:9 |
| sky130_fd_sc_hs__a21oi_4 | 4 | 2 | 0 | A1:2, A2:3, B1:2, Y:17 |
| sky130_fd_sc_hs__a221o_1 | 6 | 1 | 5 | A1:1, A2:1, B1:1, B2:1, C1:1, X:12 |
| sky130_fd_sc_hs__a221o_2 | 6 | 1 | 5 | A1:1, A2:1, B1:1, B2:1, C1:1, X:7 |
| sky130_fd_sc_hs__a221o_4 | 6 | 1 | 2 | A1:2, A2:1, B1:3, B2:1, C1:2, X:7 |
| sky130_fd_sc_hs__a221oi_1 | 6 | 1 | 3 | A1:1, A2:2, B1:1, B2:2, C1:1, Y:13 |
| sky130_fd_sc_hs__a221oi_2 | 6 | 1 | 2 | A1:6, A2:2, B1:7, B2:1, C1:1, Y:7 |
| sky130_fd_sc_hs__a221oi_4 | 6 | 3 | 0 | A1:4, A2:5, B1:4, B2:4, C1:3, Y:14 |
| sky130_fd_sc_hs__a222o_1 | 7 | 1 | 2 | A1:1, A2:1, B1:2, B2:2, C1:2, C2:2, X:7 (2 off-track) |
| sky130_fd_sc_hs__a222o_2 | 7 | 1 | 5 | A1:2, A2:1, B1:1, B2:1, C1:1, C2:1, X:3 (2 off-track) |
| sky130_fd_sc_hs__a222oi_1 | 7 | 2 | 0 | A1:2, A2:2, B1:2, B2:2, C1:2, C2:2, Y:9 |
| sky130_fd_sc_hs__a222oi_2 | 7 | 1 | 3 | A1:6, A2:1, B1:4, B2:1, C1:1, C2:2, Y:14 (2 off-track) |
| sky130_fd_sc_hs__a22o_1 | 5 | 1 | 3 | A1:1, A2:1, B1:1, B2:2, X:7 |
| sky130_fd_sc_hs__a22o_2 | 5 | 1 | 4 | A1:1, A2:1, B1:1, B2:1, X:6 (2 off-track) |
| sky130_fd_sc_hs__a22o_4 | 5 | 1 | 2 | A1:2, A2:1, B1:1, B2:5, X:11 (2 off-track) |
| sky130_fd_sc_hs__a22oi_1 | 5 | 1 | 2 | A1:1, A2:2, B1:1, B2:2, Y:6 (1 off-track) |
| sky130_fd_sc_hs__a22oi_2 | 5 | 1 | 2 | A1:4, A2:1, B1:2, B2:1, Y:11 (2 off-track) |
| sky130_fd_sc_hs__a22oi_4 | 5 | 2 | 0 | A1:3, A2:4, B1:2, B2:3, Y:13 |
| sky130_fd_sc_hs__a2bb2o_1 | 5 | 1 | 3 | A1_N:1, A2_N:1, B1:2, B2:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__a2bb2o_2 | 5 | 1 | 2 | A1_N:3, A2_N:1, B1:1, B2:2, X:5 |
| sky130_fd_sc_hs__a2bb2o_4 | 5 | 1 | 2 | A1_N:1, A2_N:1, B1:2, B2:2, X:9 (1 off-track) |
| sky130_fd_sc_hs__a2bb2oi_1 | 5 | 1 | 3 | A1_N:1, A2_N:1, B1:1, B2:3, Y:5 |
| sky130_fd_sc_hs__a2bb2oi_2 | 5 | 1 | 3 | A1_N:1, A2_N:1, B1:2, B2:1, Y:9 |
| sky130_fd_sc_hs__a2bb2oi_4 | 5 | 2 | 0 | A1_N:2, A2_N:4, B1:4, B2:4, Y:8 (1 off-track) |
| sky130_fd_sc_hs__a311o_1 | 6 | 1 | 4 | A1:2, A2:1, A3:1, B1:1, C1:1, X:7 (4 off-track) |
| sky130_fd_sc_hs__a311o_2 | 6 | 1 | 4 | A1:1, A2:1, A3:1, B1:2, C1:1, X:4 (3 off-track) |
| sky130_fd_sc_hs__a311o_4 | 6 | 1 | 4 | A1:3, A2:1, A3:1, B1:1, C1:1, X:6 |
| sky130_fd_sc_hs__a311oi_1 | 6 | 1 | 3 | A1:1, A2:1, A3:2, B1:2, C1:1, Y:16 (2 off-track) |
| sky130_fd_sc_hs__a311oi_2 | 6 | 1 | 3 | A1:1, A2:2, A3:1, B1:3, C1:1, Y:11 |
| sky130_fd_sc_hs__a311oi_4 | 6 | 2 | 0 | A1:3, A2:4, A3:3, B1:2, C1:2, Y:17 |
| sky130_fd_sc_hs__a31o_1 | 5 | 1 | 3 | A1:1, A2:1, A3:1, B1:3, X:7 (2 off-track) |
| sky130_fd_sc_hs__a31o_2 | 5 | 1 | 4 | A1:1, A2:1, A3:1, B1:1, X:6 (1 off-track) |
| sky130_fd_sc_hs__a31o_4 | 5 | 2 | 0 | A1:2, A2:2, A3:2, B1:2, X:11 |
| sky130_fd_sc_hs__a31oi_1 | 5 | 1 | 2 | A1:1, A2:2, A3:1, B1:2, Y:9 (2 off-track) |
| sky130_fd_sc_hs__a31oi_2 | 5 | 1 | 2 | A1:2, A2:2, A3:1, B1:1, Y:4 |
| sky130_fd_sc_hs__a31oi_4 | 5 | 3 | 0 | A1:3, A2:4, A3:3, B1:5, Y:16 |
| sky130_fd_sc_hs__a32o_1 | 6 | 1 | 5 | A1:1, A2:1, A3:1, B1:1, B2:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__a32o_2 | 6 | 1 | 4 | A1:1, A2:1, A3:1, B1:2, B2:1, X:5 (2 off-track) |
| sky130_fd_sc_hs__a32o_4 | 6 | 1 | 2 | A1:1, A2:6, A3:2, B1:2, B2:1, X:12 |
| sky130_fd_sc_hs__a32oi_1 | 6 | 1 | 4 | A1:1, A2:3, A3:1, B1:1, B2:1, Y:12 (2 off-track) |
| sky130_fd_sc_hs__a32oi_2 | 6 | 1 | 3 | A1:1, A2:2, A3:1, B1:2, B2:1, Y:8 |
| sky130_fd_sc_hs__a32oi_4 | 6 | 3 | 0 | A1:3, A2:4, A3:4, B1:5, B2:4, Y:22 (2 off-track) |
| sky130_fd_sc_hs__a41o_1 | 6 | 1 | 4 | A1:1, A2:3, A3:1, A4:1, B1:1, X:8 |
| sky130_fd_sc_hs__a41o_2 | 6 | 1 | 3 | A1:1, A2:3, A3:3, A4:1, B1:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__a41o_4 | 6 | 1 | 1 | A1:2, A2:2, A3:3, A4:2, B1:1, X:7 |
| sky130_fd_sc_hs__a41oi_1 | 6 | 1 | 5 | A1:1, A2:1, A3:1, A4:1, B1:1, Y:12 |
| sky130_fd_sc_hs__a41oi_2 | 6 | 1 | 1 | A1:1, A2:3 (1 off-track), A3:2, A4:2, B1:2, Y:7 |
| sky130_fd_sc_hs__a41oi_4 | 6 | 2 | 0 | A1:2, A2:3, A3:5, A4:4, B1:3, Y:12 (1 off-track) |
| sky130_fd_sc_hs__and2_1 | 3 | 1 | 1 | A:2, B:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__and2_2 | 3 | 1 | 2 | A:1, B:1, X:7 (3 off-track) |
| sky130_fd_sc_hs__and2_4 | 3 | 1 | 2 | A:1, B:1, X:11 (1 off-track) |
| sky130_fd_sc_hs__and2b_1 | 3 | 1 | 1 | A_N:2, B:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__and2b_2 | 3 | 1 | 2 | A_N:1, B:1, X:5 |
| sky130_fd_sc_hs__and2b_4 | 3 | 1 | 1 | A_N:1, B:3, X:7 |
| sky130_fd_sc_hs__and3_1 | 4 | 1 | 1 | A:2, B:2, C:1, X:7 (4 off-track) |
| sky130_fd_sc_hs__and3_2 | 4 | 1 | 1 | A:3, B:2, C:1, X:7 (1 off-track) |
| sky130_fd_sc_hs__and3_4 | 4 | 1 | 1 | A:1, B:2, C:2, X:10 |
| sky130_fd_sc_hs__and3b_1 | 4 | 1 | 2 | A_N:2, B:1, C:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__and3b_2 | 4 | 1 | 2 | A_N:1, B:4, C:1, X:4 |
| sky130_fd_sc_hs__and3b_4 | 4 | 1 | 2 | A_N:1, B:2, C:1, X:6 (3 off-track) |
| sky130_fd_sc_hs__and4_1 | 5 | 2 | 0 | A:2, B:4, C:4, D:2, X:7 (2 off-track) |
| sky130_fd_sc_hs__and4_2 | 5 | 1 | 2 | A:1, B:3, C:3, D:1, X:4 |
| sky130_fd_sc_hs__and4_4 | 5 | 1 | 4 | A:1, B:1, C:1, D:1, X:10 |
| sky130_fd_sc_hs__and4b_1 | 5 | 1 | 1 | A_N:2, B:2, C:2, D:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__and4b_2 | 5 | 1 | 4 | A_N:1, B:1, C:1, D:1, X:5 (2 off-track) |
| sky130_fd_sc_hs__and4b_4 | 5 | 1 | 3 | A_N:1, B:1, C:1, D:3, X:7 |
| sky130_fd_sc_hs__and4bb_1 | 5 | 1 | 1 | A_N:1, B_N:2, C:2, D:2, X:4 (2 off-track) |
| sky130_fd_sc_hs__and4bb_2 | 5 | 1 | 4 | A_N:1, B_N:1, C:1, D:1, X:5 (2 off-track) |
| sky130_fd_sc_hs__and4bb_4 | 5 | 1 | 2 | A_N:1, B_N:2, C:2, D:1, X:9 |
| sky130_fd_sc_hs__buf_1 | 2 | 2 | 0 | A:2, X:7 (2 off-track) |
| sky130_fd_sc_hs__buf_16 | 2 | 6 | 0 | A:6, X:14 (13 off-track) |
| sky130_fd_sc_hs__buf_2 | 2 | 1 | 1 | A:1, X:5 (2 off-track) |
| sky130_fd_sc_hs__buf_4 | 2 | 1 | 1 | A:1, X:7 |
| sky130_fd_sc_hs__buf_8 | 2 | 3 | 0 | A:3, X:15 (1 off-track) |
| sky130_fd_sc_hs__bufbuf_16 | 2 | 1 | 1 | A:1, X:14 (13 off-track) |
| sky130_fd_sc_hs__bufbuf_8 | 2 | 1 | 1 | A:1, X:18 |
| sky130_fd_sc_hs__bufinv_16 | 2 | 3 | 0 | A:3, Y:15 (14 off-track) |
| sky130_fd_sc_hs__bufinv_8 | 2 | 1 | 1 | A:1, Y:10 |
| sky130_fd_sc_hs__clkbuf_1 | 2 | 2 | 0 | A:2, X:7 |
| sky130_fd_sc_hs__clkbuf_16 | 2 | 5 | 0 | A:5, X:14 |
| sky130_fd_sc_hs__clkbuf_2 | 2 | 3 | 0 | A:3, X:5 (3 off-track) |
| sky130_fd_sc_hs__clkbuf_4 | 2 | 1 | 1 | A:1, X:10 (2 off-track) |
| sky130_fd_sc_hs__clkbuf_8 | 2 | 3 | 0 | A:3, X:11 |
| sky130_fd_sc_hs__clkdlyinv3sd1_1 | 2 | 4 | 0 | A:4, Y:7 |
| sky130_fd_sc_hs__clkdlyinv3sd2_1 | 2 | 4 | 0 | A:4, Y:7 |
| sky130_fd_sc_hs__clkdlyinv3sd3_1 | 2 | 4 | 0 | A:4, Y:7 |
| sky130_fd_sc_hs__clkdlyinv5sd1_1 | 2 | 4 | 0 | A:4, Y:7 |
| sky130_fd_sc_hs__clkdlyinv5sd2_1 | 2 | 4 | 0 | A:4, Y:7 |
| sky130_fd_sc_hs__clkdlyinv5sd3_1 | 2 | 4 | 0 | A:4, Y:7 |
| sky130_fd_sc_hs__clkinv_1 | 2 | 4 | 0 | A:4, Y:8 |
| sky130_fd_sc_hs__clkinv_16 | 2 | 21 | 0 | A:21, Y:22 |
| sky130_fd_sc_hs__clkinv_2 | 2 | 4 | 0 | A:4, Y:14 |
| sky130_fd_sc_hs__clkinv_4 | 2 | 5 | 0 | A:5, Y:21 |
| sky130_fd_sc_hs__clkinv_8 | 2 | 11 | 0 | A:11, Y:39 |
| sky130_fd_sc_hs__conb_1 | 2 | 5 | 0 | HI:5, LO:5 |
| sky130_fd_sc_hs__decap_4 | 0 | - | 0 | - |
| sky130_fd_sc_hs__decap_8 | 0 | - | 0 | - |
| sky130_fd_sc_hs__dfbbn_1 | 6 | 1 | 2 | D:2, Q:7, Q_N:7 (2 off-track), RESET_B:1, SET_B:8, CLK_N:1 |
| sky130_fd_sc_hs__dfbbn_2 | 6 | 1 | 2 | D:2, Q:7 (2 off-track), Q_N:7 (2 off-track), RESET_B:1, SET_B:8, CLK_N:1 |
| sky130_fd_sc_hs__dfbbp_1 | 6 | 1 | 3 | D:1, Q:7, Q_N:7 (2 off-track), RESET_B:1, SET_B:2 (1 off-track), CLK:1 |
| sky130_fd_sc_hs__dfrbp_1 | 5 | 1 | 1 | D:3, Q:7 (2 off-track), Q_N:10, RESET_B:15, CLK:1 |
| sky130_fd_sc_hs__dfrbp_2 | 5 | 1 | 1 | D:2, Q:5, Q_N:9 (4 off-track), RESET_B:19, CLK:1 |
| sky130_fd_sc_hs__dfrtn_1 | 4 | 1 | 1 | D:3, Q:7 (2 off-track), RESET_B:16, CLK_N:1 |
| sky130_fd_sc_hs__dfrtp_1 | 4 | 1 | 1 | D:3, Q:10, RESET_B:15, CLK:1 |
| sky130_fd_sc_hs__dfrtp_2 | 4 | 1 | 1 | D:3, Q:7, RESET_B:15, CLK:1 |
| sky130_fd_sc_hs__dfrtp_4 | 4 | 1 | 1 | D:3, Q:10, RESET_B:17, CLK:1 |
| sky130_fd_sc_hs__dfsbp_1 | 5 | 1 | 1 | D:2, Q:7 (2 off-track), Q_N:7 (2 off-track), SET_B:7, CLK:1 |
| sky130_fd_sc_hs__dfsbp_2 | 5 | 1 | 1 | D:2, Q:7 (2 off-track), Q_N:7, SET_B:7, CLK:1 |
| sky130_fd_sc_hs__dfstp_1 | 4 | 1 | 1 | D:2, Q:7, SET_B:7, CLK:1 |
| sky130_fd_sc_hs__dfstp_2 | 4 | 1 | 1 | D:2, Q:8 (2 off-track), SET_B:6, CLK:1 |
| sky130_fd_sc_hs__dfstp_4 | 4 | 1 | 1 | D:2, Q:13, SET_B:7, CLK:1 |
| sky130_fd_sc_hs__dfxbp_1 | 4 | 1 | 1 | D:3 (1 off-track), Q:7 (3 off-track), Q_N:7 (2 off-track), CLK:1 |
| sky130_fd_sc_hs__dfxbp_2 | 4 | 1 | 1 | D:2, Q:4 (3 off-track), Q_N:7 (2 off-track), CLK:1 |
| sky130_fd_sc_hs__dfxtp_1 | 3 | 1 | 1 | D:3, Q:7 (3 off-track), CLK:1 |
| sky130_fd_sc_hs__dfxtp_2 | 3 | 1 | 1 | D:2 (1 off-track), Q:7 (3 off-track), CLK:1 |
| sky130_fd_sc_hs__dfxtp_4 | 3 | 1 | 1 | D:3 (1 off-track), Q:12 (2 off-track), CLK:1 |
| sky130_fd_sc_hs__diode_2 | 1 | 14 | 0 | DIODE:14 |
| sky130_fd_sc_hs__dlclkp_1 | 3 | 1 | 1 | GATE:1, GCLK:7, CLK:2 |
| sky130_fd_sc_hs__dlclkp_2 | 3 | 1 | 2 | GATE:1, GCLK:7, CLK:1 |
| sky130_fd_sc_hs__dlclkp_4 | 3 | 1 | 2 | GATE:1, GCLK:16, CLK:1 |
| sky130_fd_sc_hs__dlrbn_1 | 5 | 1 | 3 | D:1, Q:7 (2 off-track), Q_N:7 (2 off-track), RESET_B:1, GATE_N:1 |
| sky130_fd_sc_hs__dlrbn_2 | 5 | 1 | 4 | D:1, Q:1, Q_N:6 (2 off-track), RESET_B:1, GATE_N:1 |
| sky130_fd_sc_hs__dlrbp_1 | 5 | 1 | 3 | D:1, Q:7 (5 off-track), Q_N:7 (2 off-track), RESET_B:1, GATE:1 |
| sky130_fd_sc_hs__dlrbp_2 | 5 | 1 | 3 | D:1, Q:4 (2 off-track), Q_N:7 (2 off-track), RESET_B:1, GATE:1 |
| sky130_fd_sc_hs__dlrtn_1 | 4 | 1 | 3 | D:1, Q:7 (2 off-track), RESET_B:1, GATE_N:1 |
| sky130_fd_sc_hs__dlrtn_2 | 4 | 1 | 3 | D:1, Q:10 (1 off-track), RESET_B:1, GATE_N:1 |
| sky130_fd_sc_hs__dlrtn_4 | 4 | 1 | 2 | D:1, Q:8 (3 off-track), RESET_B:3, GATE_N:1 |
| sky130_fd_sc_hs__dlrtp_1 | 4 | 1 | 3 | D:1, Q:7 (3 off-track), RESET_B:1, GATE:1 |
| sky130_fd_sc_hs__dlrtp_2 | 4 | 1 | 3 | D:1, Q:7, RESET_B:1, GATE:1 |
| sky130_fd_sc_hs__dlrtp_4 | 4 | 1 | 2 | D:1, Q:7 (3 off-track), RESET_B:2, GATE:1 |
| sky130_fd_sc_hs__dlxbn_1 | 4 | 1 | 1 | D:2, Q:7 (2 off-track), Q_N:7, GATE_N:1 |
| sky130_fd_sc_hs__dlxbn_2 | 4 | 1 | 2 | D:1, Q:3 (1 off-track), Q_N:5, GATE_N:1 |
| sky130_fd_sc_hs__dlxbp_1 | 4 | 1 | 1 | D:2, Q:7 (2 off-track), Q_N:7, GATE:1 |
| sky130_fd_sc_hs__dlxtn_1 | 3 | 1 | 2 | D:1, Q:7, GATE_N:1 |
| sky130_fd_sc_hs__dlxtn_2 | 3 | 1 | 2 | D:1, Q:6 (1 off-track), GATE_N:1 |
| sky130_fd_sc_hs__dlxtn_4 | 3 | 1 | 2 | D:1, Q:13, GATE_N:1 |
| sky130_fd_sc_hs__dlxtp_1 | 3 | 1 | 1 | D:2, Q:7 (2 off-track), GATE:1 |
| sky130_fd_sc_hs__dlygate4sd1_1 | 2 | 4 | 0 | A:4, X:7 |
| sky130_fd_sc_hs__dlygate4sd2_1 | 2 | 4 | 0 | A:4, X:7 |
| sky130_fd_sc_hs__dlygate4sd3_1 | 2 | 4 | 0 | A:4, X:7 |
| sky130_fd_sc_hs__dlymetal6s2s_1 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hs__dlymetal6s4s_1 | 2 | 1 | 1 | A:1, X:5 |
| sky130_fd_sc_hs__dlymetal6s6s_1 | 2 | 1 | 1 | A:1, X:5 |
| sky130_fd_sc_hs__ebufn_1 | 3 | 2 | 0 | A:2, TE_B:3 (1 off-track), Z:7 (2 off-track) |
| sky130_fd_sc_hs__ebufn_2 | 3 | 1 | 1 | A:2, TE_B:1, Z:5 (2 off-track) |
| sky130_fd_sc_hs__ebufn_4 | 3 | 1 | 1 | A:2, TE_B:1, Z:7 (2 off-track) |
| sky130_fd_sc_hs__ebufn_8 | 3 | 1 | 1 | A:1, TE_B:3, Z:13 |
| sky130_fd_sc_hs__edfxbp_1 | 5 | 1 | 2 | D:3, DE:1, Q:6 (3 off-track), Q_N:7 (2 off-track), CLK:1 |
| sky130_fd_sc_hs__edfxtp_1 | 4 | 1 | 2 | D:2, DE:1, Q:7, CLK:1 |
| sky130_fd_sc_hs__einvn_1 | 3 | 1 | 1 | A:1, TE_B:2, Z:10 (2 off-track) |
| sky130_fd_sc_hs__einvn_2 | 3 | 2 | 0 | A:2, TE_B:3, Z:5 |
| sky130_fd_sc_hs__einvn_4 | 3 | 1 | 1 | A:2, TE_B:1, Z:7 |
| sky130_fd_sc_hs__einvn_8 | 3 | 1 | 1 | A:7, TE_B:1, Z:13 |
| sky130_fd_sc_hs__einvp_1 | 3 | 1 | 1 | A:1, TE:2, Z:8 |
| sky130_fd_sc_hs__einvp_2 | 3 | 1 | 2 | A:1, TE:1, Z:5 (1 off-track) |
| sky130_fd_sc_hs__einvp_4 | 3 | 1 | 1 | A:3, TE:1, Z:6 |
| sky130_fd_sc_hs__einvp_8 | 3 | 1 | 1 | A:6, TE:1, Z:12 |
| sky130_fd_sc_hs__fa_1 | 5 | 1 | 1 | A:1, B:2, CIN:8, COUT:7, SUM:7 (2 off-track) |
| sky130_fd_sc_hs__fa_2 | 5 | 1 | 1 | A:14, B:1, CIN:5, COUT:4 (2 off-track), SUM:7 (2 off-track) |
| sky130_fd_sc_hs__fa_4 | 5 | 3 | 0 | A:3, B:6, CIN:8, COUT:10, SUM:8 |
| sky130_fd_sc_hs__fah_1 | 5 | 1 | 3 | A:1, B:1, CI:1, COUT:5, SUM:7 |
| sky130_fd_sc_hs__fah_2 | 5 | 1 | 2 | A:1, B:3, CI:1, COUT:5, SUM:7 |
| sky130_fd_sc_hs__fah_4 | 5 | 1 | 2 | A:1, B:3 (1 off-track), CI:1, COUT:2, SUM:10 |
| sky130_fd_sc_hs__fahcin_1 | 5 | 1 | 3 | A:1, B:1, CIN:1, COUT:7, SUM:7 |
| sky130_fd_sc_hs__fahcon_1 | 5 | 1 | 3 | A:1, B:1, CI:1, COUT_N:4, SUM:7 (2 off-track) |
| sky130_fd_sc_hs__fill_1 | 0 | - | 0 | - |
| sky130_fd_sc_hs__fill_2 | 0 | - | 0 | - |
| sky130_fd_sc_hs__fill_4 | 0 | - | 0 | - |
| sky130_fd_sc_hs__fill_8 | 0 | - | 0 | - |
| sky130_fd_sc_hs__fill_diode_2 | 0 | - | 0 | - |
| sky130_fd_sc_hs__fill_diode_4 | 0 | - | 0 | - |
| sky130_fd_sc_hs__fill_diode_8 | 0 | - | 0 | - |
| sky130_fd_sc_hs__ha_1 | 4 | 1 | 1 | A:1, B:3, COUT:7 (2 off-track), SUM:7 |
| sky130_fd_sc_hs__ha_2 | 4 | 1 | 1 | A:1, B:6, COUT:4 (1 off-track), SUM:5 (2 off-track) |
| sky130_fd_sc_hs__ha_4 | 4 | 2 | 0 | A:3, B:2, COUT:8, SUM:3 |
| sky130_fd_sc_hs__inv_1 | 2 | 3 | 0 | A:3, Y:7 |
| sky130_fd_sc_hs__inv_16 | 2 | 13 | 0 | A:13 (13 off-track), Y:15 (13 off-track) |
| sky130_fd_sc_hs__inv_2 | 2 | 1 | 1 | A:1, Y:7 |
| sky130_fd_sc_hs__inv_4 | 2 | 4 | 0 | A:4, Y:14 |
| sky130_fd_sc_hs__inv_8 | 2 | 4 | 0 | A:4, Y:18 |
| sky130_fd_sc_hs__maj3_1 | 4 | 1 | 1 | A:2, B:1, C:3, X:7 (2 off-track) |
| sky130_fd_sc_hs__maj3_2 | 4 | 1 | 2 | A:1, B:1, C:2, X:7 (2 off-track) |
| sky130_fd_sc_hs__maj3_4 | 4 | 1 | 1 | A:1, B:2, C:2, X:11 |
| sky130_fd_sc_hs__mux2_1 | 4 | 1 | 2 | A0:1, A1:4, S:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__mux2_2 | 4 | 1 | 2 | A0:1, A1:1, S:2, X:8 |
| sky130_fd_sc_hs__mux2_4 | 4 | 1 | 1 | A0:1, A1:2, S:4, X:7 |
| sky130_fd_sc_hs__mux2i_1 | 4 | 1 | 1 | A0:2, A1:1, S:2, Y:6 |
| sky130_fd_sc_hs__mux2i_2 | 4 | 2 | 0 | A0:2, A1:4, S:3, Y:7 (2 off-track) |
| sky130_fd_sc_hs__mux2i_4 | 4 | 2 | 0 | A0:2, A1:3, S:5, Y:18 |
| sky130_fd_sc_hs__mux4_1 | 7 | 1 | 2 | A0:2, A1:2, A2:2, A3:1, S0:2, S1:1, X:7 |
| sky130_fd_sc_hs__mux4_2 | 7 | 1 | 4 | A0:1, A1:1, A2:2, A3:1, S0:6, S1:1, X:7 |
| sky130_fd_sc_hs__mux4_4 | 7 | 2 | 0 | A0:3, A1:2, A2:2, A3:2, S0:3, S1:4, X:7 |
| sky130_fd_sc_hs__nand2_1 | 3 | 1 | 2 | A:1, B:1, Y:8 |
| sky130_fd_sc_hs__nand2_2 | 3 | 1 | 1 | A:1, B:2, Y:9 |
| sky130_fd_sc_hs__nand2_4 | 3 | 3 | 0 | A:3, B:4, Y:21 |
| sky130_fd_sc_hs__nand2_8 | 3 | 3 | 0 | A:3, B:5, Y:25 |
| sky130_fd_sc_hs__nand2b_1 | 3 | 1 | 1 | A_N:2, B:1, Y:7 (2 off-track) |
| sky130_fd_sc_hs__nand2b_2 | 3 | 1 | 2 | A_N:1, B:1, Y:4 (1 off-track) |
| sky130_fd_sc_hs__nand2b_4 | 3 | 2 | 0 | A_N:2, B:3, Y:13 (2 off-track) |
| sky130_fd_sc_hs__nand3_1 | 4 | 1 | 1 | A:1, B:3, C:2, Y:11 (2 off-track) |
| sky130_fd_sc_hs__nand3_2 | 4 | 1 | 2 | A:1, B:5, C:1, Y:7 |
| sky130_fd_sc_hs__nand3_4 | 4 | 2 | 0 | A:2, B:3, C:4, Y:20 |
| sky130_fd_sc_hs__nand3b_1 | 4 | 1 | 3 | A_N:1, B:1, C:1, Y:9 (2 off-track) |
| sky130_fd_sc_hs__nand3b_2 | 4 | 1 | 1 | A_N:1, B:3, C:2, Y:10 |
| sky130_fd_sc_hs__nand3b_4 | 4 | 1 | 1 | A_N:1, B:3, C:3, Y:12 |
| sky130_fd_sc_hs__nand4_1 | 5 | 1 | 4 | A:1, B:1, C:1, D:1, Y:14 |
| sky130_fd_sc_hs__nand4_2 | 5 | 1 | 1 | A:1, B:2, C:2, D:2, Y:16 |
| sky130_fd_sc_hs__nand4_4 | 5 | 3 | 0 | A:3, B:4, C:4, D:5, Y:26 |
| sky130_fd_sc_hs__nand4b_1 | 5 | 1 | 4 | A_N:1, B:1, C:1, D:1, Y:8 (4 off-track) |
| sky130_fd_sc_hs__nand4b_2 | 5 | 1 | 1 | A_N:2, B:1, C:2, D:3, Y:15 |
| sky130_fd_sc_hs__nand4b_4 | 5 | 2 | 0 | A_N:2, B:2, C:6, D:3, Y:24 |
| sky130_fd_sc_hs__nand4bb_1 | 5 | 1 | 2 | A_N:1, B_N:2, C:2, D:1, Y:10 (2 off-track) |
| sky130_fd_sc_hs__nand4bb_2 | 5 | 1 | 2 | A_N:2, B_N:1, C:2, D:1, Y:10 |
| sky130_fd_sc_hs__nand4bb_4 | 5 | 1 | 3 | A_N:1, B_N:1, C:1, D:4, Y:20 (1 off-track) |
| sky130_fd_sc_hs__nor2_1 | 3 | 1 | 2 | A:1, B:1, Y:9 |
| sky130_fd_sc_hs__nor2_2 | 3 | 1 | 1 | A:3, B:1, Y:6 |
| sky130_fd_sc_hs__nor2_4 | 3 | 3 | 0 | A:4, B:3, Y:8 |
| sky130_fd_sc_hs__nor2_8 | 3 | 2 | 0 | A:5, B:2, Y:21 |
| sky130_fd_sc_hs__nor2b_1 | 3 | 1 | 2 | A:1, B_N:1, Y:7 (2 off-track) |
| sky130_fd_sc_hs__nor2b_2 | 3 | 1 | 1 | A:2, B_N:1, Y:4 |
| sky130_fd_sc_hs__nor2b_4 | 3 | 2 | 0 | A:2, B_N:2, Y:8 |
| sky130_fd_sc_hs__nor3_1 | 4 | 1 | 2 | A:2, B:1, C:1, Y:15 (2 off-track) |
| sky130_fd_sc_hs__nor3_2 | 4 | 1 | 2 | A:2, B:1, C:1, Y:9 |
| sky130_fd_sc_hs__nor3_4 | 4 | 4 | 0 | A:9, B:7 (1 off-track), C:4, Y:14 (2 off-track) |
| sky130_fd_sc_hs__nor3b_1 | 4 | 1 | 2 | A:2 (1 off-track), B:1, C_N:1, Y:7 (2 off-track) |
| sky130_fd_sc_hs__nor3b_2 | 4 | 1 | 1 | A:3, B:2, C_N:1, Y:5 |
| sky130_fd_sc_hs__nor3b_4 | 4 | 1 | 2 | A:1, B:4, C_N:1, Y:8 |
| sky130_fd_sc_hs__nor4_1 | 5 | 1 | 2 | A:1, B:4, C:2, D:1, Y:7 (4 off-track) |
| sky130_fd_sc_hs__nor4_2 | 5 | 1 | 2 | A:1, B:5, C:4, D:1, Y:10 (2 off-track) |
| sky130_fd_sc_hs__nor4_4 | 5 | 3 | 0 | A:4, B:6, C:3, D:3, Y:18 |
| sky130_fd_sc_hs__nor4b_1 | 5 | 1 | 4 | A:1, B:1, C:1, D_N:1, Y:7 (4 off-track) |
| sky130_fd_sc_hs__nor4b_2 | 5 | 1 | 1 | A:3, B:2, C:3, D_N:1, Y:10 |
| sky130_fd_sc_hs__nor4b_4 | 5 | 2 | 0 | A:4, B:4, C:3, D_N:2, Y:29 |
| sky130_fd_sc_hs__nor4bb_1 | 5 | 1 | 3 | A:2, B:1, C_N:1, D_N:1, Y:6 |
| sky130_fd_sc_hs__nor4bb_2 | 5 | 1 | 1 | A:2, B:2, C_N:2, D_N:1, Y:10 |
| sky130_fd_sc_hs__nor4bb_4 | 5 | 1 | 1 | A:2, B:3, C_N:2, D_N:1, Y:8 |
| sky130_fd_sc_hs__o2111a_1 | 6 | 1 | 4 | A1:1, A2:1, B1:1, C1:4, D1:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__o2111a_2 | 6 | 1 | 3 | A1:2, A2:1, B1:1, C1:2 (1 off-track), D1:1, X:5 |
| sky130_fd_sc_hs__o2111a_4 | 6 | 1 | 3 | A1:1, A2:4, B1:1, C1:2, D1:1, X:11 (2 off-track) |
| sky130_fd_sc_hs__o2111ai_1 | 6 | 1 | 4 | A1:1, A2:1, B1:1, C1:3, D1:1, Y:12 |
| sky130_fd_sc_hs__o2111ai_2 | 6 | 1 | 2 | A1:2, A2:2, B1:3, C1:1, D1:1, Y:16 |
| sky130_fd_sc_hs__o2111ai_4 | 6 | 1 | 1 | A1:3, A2:4, B1:4, C1:1, D1:3, Y:28 |
| sky130_fd_sc_hs__o211a_1 | 5 | 1 | 2 | A1:1, A2:3, B1:1, C1:2, X:7 (2 off-track) |
| sky130_fd_sc_hs__o211a_2 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:7 |
| sky130_fd_sc_hs__o211a_4 | 5 | 1 | 3 | A1:1, A2:2, B1:1, C1:1, X:9 |
| sky130_fd_sc_hs__o211ai_1 | 5 | 1 | 2 | A1:1, A2:4, B1:3, C1:1, Y:12 (1 off-track) |
| sky130_fd_sc_hs__o211ai_2 | 5 | 1 | 2 | A1:1, A2:2, B1:2, C1:1, Y:12 |
| sky130_fd_sc_hs__o211ai_4 | 5 | 3 | 0 | A1:4, A2:5, B1:3, C1:3, Y:21 |
| sky130_fd_sc_hs__o21a_1 | 4 | 1 | 3 | A1:1, A2:1, B1:1, X:7 |
| sky130_fd_sc_hs__o21a_2 | 4 | 1 | 2 | A1:2, A2:1, B1:1, X:7 |
| sky130_fd_sc_hs__o21a_4 | 4 | 1 | 2 | A1:1, A2:1, B1:2, X:7 |
| sky130_fd_sc_hs__o21ai_1 | 4 | 1 | 2 | A1:1, A2:1, B1:2, Y:7 (2 off-track) |
| sky130_fd_sc_hs__o21ai_2 | 4 | 1 | 2 | A1:7, A2:1, B1:1, Y:7 |
| sky130_fd_sc_hs__o21ai_4 | 4 | 2 | 0 | A1:3, A2:4, B1:2, Y:11 |
| sky130_fd_sc_hs__o21ba_1 | 4 | 1 | 1 | A1:2, A2:2, B1_N:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__o21ba_2 | 4 | 1 | 3 | A1:1, A2:1, B1_N:1, X:4 (2 off-track) |
| sky130_fd_sc_hs__o21ba_4 | 4 | 1 | 2 | A1:1, A2:3, B1_N:1, X:5 |
| sky130_fd_sc_hs__o21bai_1 | 4 | 1 | 2 | A1:1, A2:4, B1_N:1, Y:5 |
| sky130_fd_sc_hs__o21bai_2 | 4 | 1 | 2 | A1:4, A2:1, B1_N:1, Y:6 |
| sky130_fd_sc_hs__o21bai_4 | 4 | 2 | 0 | A1:4, A2:4, B1_N:2, Y:12 |
| sky130_fd_sc_hs__o221a_1 | 6 | 1 | 3 | A1:1, A2:1, B1:1, B2:2, C1:2, X:7 (2 off-track) |
| sky130_fd_sc_hs__o221a_2 | 6 | 1 | 4 | A1:1, A2:1, B1:1, B2:2, C1:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__o221a_4 | 6 | 1 | 2 | A1:1, A2:1, B1:3, B2:2, C1:2, X:11 |
| sky130_fd_sc_hs__o221ai_1 | 6 | 1 | 3 | A1:2, A2:4, B1:1, B2:1, C1:1, Y:11 |
| sky130_fd_sc_hs__o221ai_2 | 6 | 1 | 3 | A1:6, A2:1, B1:9, B2:1, C1:1, Y:8 |
| sky130_fd_sc_hs__o221ai_4 | 6 | 2 | 0 | A1:7, A2:3, B1:4, B2:2, C1:3, Y:16 |
| sky130_fd_sc_hs__o22a_1 | 5 | 1 | 4 | A1:1, A2:1, B1:1, B2:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__o22a_2 | 5 | 1 | 4 | A1:1, A2:1, B1:1, B2:1, X:7 (1 off-track) |
| sky130_fd_sc_hs__o22a_4 | 5 | 1 | 3 | A1:1, A2:1, B1:1, B2:2, X:7 |
| sky130_fd_sc_hs__o22ai_1 | 5 | 1 | 3 | A1:2, A2:1, B1:1, B2:1, Y:8 (1 off-track) |
| sky130_fd_sc_hs__o22ai_2 | 5 | 1 | 2 | A1:2, A2:1, B1:3, B2:1, Y:8 |
| sky130_fd_sc_hs__o22ai_4 | 5 | 2 | 0 | A1:3, A2:3, B1:2, B2:2, Y:16 (2 off-track) |
| sky130_fd_sc_hs__o2bb2a_1 | 5 | 1 | 3 | A1_N:1, A2_N:1, B1:1, B2:2, X:7 (2 off-track) |
| sky130_fd_sc_hs__o2bb2a_2 | 5 | 1 | 4 | A1_N:1, A2_N:1, B1:1, B2:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__o2bb2a_4 | 5 | 1 | 2 | A1_N:1, A2_N:1, B1:3, B2:2, X:9 |
| sky130_fd_sc_hs__o2bb2ai_1 | 5 | 1 | 4 | A1_N:1, A2_N:1, B1:1, B2:1, Y:7 (4 off-track) |
| sky130_fd_sc_hs__o2bb2ai_2 | 5 | 1 | 2 | A1_N:5, A2_N:1, B1:4, B2:1, Y:7 |
| sky130_fd_sc_hs__o2bb2ai_4 | 5 | 2 | 0 | A1_N:4, A2_N:2, B1:4, B2:4, Y:8 (3 off-track) |
| sky130_fd_sc_hs__o311a_1 | 6 | 1 | 3 | A1:1, A2:5, A3:3, B1:1, C1:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__o311a_2 | 6 | 1 | 4 | A1:1, A2:4, A3:1, B1:1, C1:1, X:8 (3 off-track) |
| sky130_fd_sc_hs__o311a_4 | 6 | 1 | 2 | A1:2, A2:2, A3:1, B1:4, C1:1, X:10 |
| sky130_fd_sc_hs__o311ai_1 | 6 | 1 | 4 | A1:1, A2:5, A3:1, B1:1, C1:1, Y:7 |
| sky130_fd_sc_hs__o311ai_2 | 6 | 2 | 0 | A1:2, A2:3, A3:2, B1:2, C1:2, Y:19 |
| sky130_fd_sc_hs__o311ai_4 | 6 | 2 | 0 | A1:3, A2:2, A3:2, B1:4, C1:3, Y:21 |
| sky130_fd_sc_hs__o31a_1 | 5 | 1 | 4 | A1:1, A2:1, A3:1, B1:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__o31a_2 | 5 | 1 | 2 | A1:2, A2:2, A3:1, B1:1, X:4 (1 off-track) |
| sky130_fd_sc_hs__o31a_4 | 5 | 1 | 2 | A1:1, A2:1, A3:4, B1:2, X:10 |
| sky130_fd_sc_hs__o31ai_1 | 5 | 1 | 3 | A1:1, A2:4, A3:1, B1:1, Y:7 (2 off-track) |
| sky130_fd_sc_hs__o31ai_2 | 5 | 1 | 2 | A1:3, A2:2, A3:1, B1:1, Y:10 |
| sky130_fd_sc_hs__o31ai_4 | 5 | 3 | 0 | A1:4, A2:3, A3:3, B1:3, Y:15 |
| sky130_fd_sc_hs__o32a_1 | 6 | 1 | 4 | A1:1, A2:1, A3:1, B1:2, B2:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__o32a_2 | 6 | 1 | 3 | A1:1, A2:1, A3:1, B1:5, B2:2, X:7 (4 off-track) |
| sky130_fd_sc_hs__o32a_4 | 6 | 1 | 3 | A1:1, A2:6, A3:1, B1:4 (2 off-track), B2:1, X:10 (2 off-track) |
| sky130_fd_sc_hs__o32ai_1 | 6 | 1 | 3 | A1:1, A2:4, A3:3, B1:1, B2:1, Y:9 |
| sky130_fd_sc_hs__o32ai_2 | 6 | 1 | 1 | A1:4, A2:2, A3:2, B1:1, B2:3, Y:10 |
| sky130_fd_sc_hs__o32ai_4 | 6 | 3 | 0 | A1:5, A2:5, A3:3, B1:5, B2:4, Y:19 |
| sky130_fd_sc_hs__o41a_1 | 6 | 1 | 1 | A1:3, A2:5, A3:5, A4:2, B1:1, X:7 (3 off-track) |
| sky130_fd_sc_hs__o41a_2 | 6 | 1 | 2 | A1:1, A2:4 (1 off-track), A3:4, A4:1, B1:2, X:7 |
| sky130_fd_sc_hs__o41a_4 | 6 | 1 | 2 | A1:2, A2:1, A3:1, A4:2, B1:2, X:6 (2 off-track) |
| sky130_fd_sc_hs__o41ai_1 | 6 | 1 | 3 | A1:1, A2:4 (1 off-track), A3:4, A4:1, B1:1, Y:5 |
| sky130_fd_sc_hs__o41ai_2 | 6 | 1 | 2 | A1:2, A2:2, A3:1, A4:1, B1:4, Y:9 |
| sky130_fd_sc_hs__o41ai_4 | 6 | 2 | 0 | A1:4, A2:4, A3:4, A4:2, B1:3, Y:10 |
| sky130_fd_sc_hs__or2_1 | 3 | 1 | 2 | A:1, B:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__or2_2 | 3 | 1 | 1 | A:2, B:1, X:5 |
| sky130_fd_sc_hs__or2_4 | 3 | 1 | 1 | A:5, B:1, X:10 |
| sky130_fd_sc_hs__or2b_1 | 3 | 1 | 2 | A:1, B_N:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__or2b_2 | 3 | 1 | 2 | A:1, B_N:1, X:4 (2 off-track) |
| sky130_fd_sc_hs__or2b_4 | 3 | 2 | 0 | A:2, B_N:2, X:11 |
| sky130_fd_sc_hs__or3_1 | 4 | 1 | 3 | A:1, B:1, C:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__or3_2 | 4 | 1 | 1 | A:1, B:5, C:2, X:7 (3 off-track) |
| sky130_fd_sc_hs__or3_4 | 4 | 1 | 1 | A:4, B:4, C:1, X:7 |
| sky130_fd_sc_hs__or3b_1 | 4 | 2 | 0 | A:2, B:5, C_N:2, X:7 (2 off-track) |
| sky130_fd_sc_hs__or3b_2 | 4 | 1 | 2 | A:2, B:1, C_N:1, X:6 (2 off-track) |
| sky130_fd_sc_hs__or3b_4 | 4 | 1 | 1 | A:5, B:3, C_N:1, X:7 |
| sky130_fd_sc_hs__or4_1 | 5 | 1 | 4 | A:1, B:1, C:1, D:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__or4_2 | 5 | 1 | 1 | A:1, B:4, C:5, D:2, X:7 (3 off-track) |
| sky130_fd_sc_hs__or4_4 | 5 | 1 | 2 | A:1, B:3, C:3, D:1, X:12 |
| sky130_fd_sc_hs__or4b_1 | 5 | 1 | 2 | A:1, B:2, C:2, D_N:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__or4b_2 | 5 | 1 | 1 | A:2, B:2, C:3, D_N:1, X:5 (2 off-track) |
| sky130_fd_sc_hs__or4b_4 | 5 | 1 | 2 | A:1, B:3, C:4, D_N:1, X:14 |
| sky130_fd_sc_hs__or4bb_1 | 5 | 1 | 3 | A:1, B:5 (1 off-track), C_N:1, D_N:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__or4bb_2 | 5 | 1 | 4 | A:1, B:1, C_N:1, D_N:1, X:4 (2 off-track) |
| sky130_fd_sc_hs__or4bb_4 | 5 | 1 | 2 | A:2, B:2, C_N:1, D_N:1, X:6 |
| sky130_fd_sc_hs__sdfbbn_1 | 8 | 1 | 3 | D:1, Q:7 (2 off-track), Q_N:7 (2 off-track), RESET_B:1, SCD:2, SCE:2, SET_B:8 (1 off-track), CLK_N:1 |
| sky130_fd_sc_hs__sdfbbn_2 | 8 | 1 | 3 | D:1, Q:7 (2 off-track), Q_N:7 (6 off-track), RESET_B:1, SCD:3, SCE:2, SET_B:7 (1 off-track), CLK_N:1 |
| sky130_fd_sc_hs__sdfbbp_1 | 8 | 1 | 3 | D:1, Q:7, Q_N:7 (2 off-track), RESET_B:1, SCD:3, SCE:2, SET_B:2, CLK:1 |
| sky130_fd_sc_hs__sdfrbp_1 | 7 | 1 | 1 | D:1, Q:7 (2 off-track), Q_N:7, RESET_B:15, SCD:2, SCE:3, CLK:2 |
| sky130_fd_sc_hs__sdfrbp_2 | 7 | 1 | 2 | D:1, Q:7, Q_N:7, RESET_B:15, SCD:2, SCE:3, CLK:1 |
| sky130_fd_sc_hs__sdfrtn_1 | 6 | 1 | 1 | D:2, Q:7, RESET_B:17, SCD:2, SCE:3, CLK_N:1 |
| sky130_fd_sc_hs__sdfrtp_1 | 6 | 1 | 2 | D:1, Q:7, RESET_B:15, SCD:2, SCE:3, CLK:1 |
| sky130_fd_sc_hs__sdfrtp_2 | 6 | 1 | 2 | D:1, Q:7, RESET_B:16, SCD:2, SCE:4 (1 off-track), CLK:1 |
| sky130_fd_sc_hs__sdfrtp_4 | 6 | 1 | 2 | D:1, Q:11, RESET_B:15, SCD:2, SCE:3, CLK:1 |
| sky130_fd_sc_hs__sdfsbp_1 | 7 | 1 | 3 | D:1, Q:7, Q_N:5, SCD:3, SCE:1, SET_B:6, CLK:1 |
| sky130_fd_sc_hs__sdfsbp_2 | 7 | 1 | 2 | D:2, Q:7 (2 off-track), Q_N:7 (4 off-track), SCD:1, SCE:2, SET_B:12, CLK:1 |
| sky130_fd_sc_hs__sdfstp_1 | 6 | 1 | 2 | D:1, Q:7, SCD:3, SCE:2, SET_B:8, CLK:1 |
| sky130_fd_sc_hs__sdfstp_2 | 6 | 1 | 2 | D:1, Q:7, SCD:3, SCE:2, SET_B:10, CLK:1 |
| sky130_fd_sc_hs__sdfstp_4 | 6 | 1 | 2 | D:1, Q:11, SCD:3, SCE:2, SET_B:10, CLK:1 |
| sky130_fd_sc_hs__sdfxbp_1 | 6 | 1 | 2 | D:1, Q:7 (2 off-track), Q_N:7, SCD:2, SCE:3 (1 off-track), CLK:1 |
| sky130_fd_sc_hs__sdfxbp_2 | 6 | 1 | 3 | D:1, Q:7 (5 off-track), Q_N:7, SCD:1, SCE:2 (1 off-track), CLK:1 |
| sky130_fd_sc_hs__sdfxtp_1 | 5 | 1 | 3 | D:1, Q:7, SCD:2, SCE:1, CLK:1 |
| sky130_fd_sc_hs__sdfxtp_2 | 5 | 1 | 1 | D:2, Q:5, SCD:2, SCE:3 (1 off-track), CLK:1 |
| sky130_fd_sc_hs__sdfxtp_4 | 5 | 1 | 3 | D:1, Q:12, SCD:2, SCE:1, CLK:1 |
| sky130_fd_sc_hs__sdlclkp_1 | 4 | 1 | 3 | GATE:1, GCLK:7 (2 off-track), SCE:1, CLK:1 |
| sky130_fd_sc_hs__sdlclkp_2 | 4 | 1 | 2 | GATE:2, GCLK:5, SCE:1, CLK:1 |
| sky130_fd_sc_hs__sdlclkp_4 | 4 | 1 | 3 | GATE:1, GCLK:12, SCE:1, CLK:1 |
| sky130_fd_sc_hs__sedfxbp_1 | 7 | 1 | 4 | D:2, DE:1, Q:6 (3 off-track), Q_N:7 (2 off-track), SCD:1, SCE:1, CLK:1 |
| sky130_fd_sc_hs__sedfxbp_2 | 7 | 1 | 4 | D:3, DE:1, Q:5, Q_N:7, SCD:1, SCE:1, CLK:1 |
| sky130_fd_sc_hs__sedfxtp_1 | 6 | 1 | 4 | D:2, DE:1, Q:7, SCD:1, SCE:1, CLK:1 |
| sky130_fd_sc_hs__sedfxtp_2 | 6 | 1 | 4 | D:3, DE:1, Q:9, SCD:1, SCE:1, CLK:1 |
| sky130_fd_sc_hs__sedfxtp_4 | 6 | 1 | 3 | D:3, DE:1, Q:13, SCD:1, SCE:1, CLK:2 |
| sky130_fd_sc_hs__tap_1 | 0 | - | 0 | - |
| sky130_fd_sc_hs__tap_2 | 0 | - | 0 | - |
| sky130_fd_sc_hs__tapmet1_2 | 0 | - | 0 | - |
| sky130_fd_sc_hs__tapvgnd_1 | 0 | - | 0 | - |
| sky130_fd_sc_hs__tapvgnd2_1 | 0 | - | 0 | - |
| sky130_fd_sc_hs__tapvpwrvgnd_1 | 0 | - | 0 | - |
| sky130_fd_sc_hs__xnor2_1 | 3 | 1 | 1 | A:1, B:2, Y:6 (2 off-track) |
| sky130_fd_sc_hs__xnor2_2 | 3 | 2 | 0 | A:2, B:3 (1 off-track), Y:11 (2 off-track) |
| sky130_fd_sc_hs__xnor2_4 | 3 | 2 | 0 | A:2, B:5, Y:6 (1 off-track) |
| sky130_fd_sc_hs__xnor3_1 | 4 | 1 | 3 | A:1, B:1, C:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__xnor3_2 | 4 | 1 | 3 | A:1, B:1, C:1, X:7 (2 off-track) |
| sky130_fd_sc_hs__xnor3_4 | 4 | 1 | 3 | A:1, B:1, C:1, X:10 |
| sky130_fd_sc_hs__xor2_1 | 3 | 2 | 0 | A:2, B:4 (1 off-track), X:7 (2 off-track) |
| sky130_fd_sc_hs__xor2_2 | 3 | 3 | 0 | A:3, B:3, X:6 |
| sky130_fd_sc_hs__xor2_4 | 3 | 6 | 0 | A:7, B:6, X:12 (3 off-track) |
| sky130_fd_sc_hs__xor3_1 | 4 | 1 | 2 | A:2, B:1, C:1, X:7 |
| sky130_fd_sc_hs__xor3_2 | 4 | 1 | 2 | A:2, B:1, C:1, X:7 |
| sky130_fd_sc_hs__xor3_4 | 4 | 1 | 3 | A:1, B:1, C:1, X:10 |

## Agreement with OpenROAD pin_access (32.3 s, 6 threads)

| pins | OpenROAD reaches | we reach | both | neither | OpenROAD only | ours only | OpenROAD points on-track | of them ours |
|---|---|---|---|---|---|---|---|---|
| 1674 | 1674 | 1674 | 1674 | 0 | 0 | 0 | 5771 of 5771 | 5696 |

## Disagreements with OpenROAD

| cell | pin | ours | OpenROAD points | reason |
|---|---|---|---|---|
| - | - | - | - | none |

## OpenROAD on-track points that are not ours (pins reached by both; all in the JSON)

| pin layer | our rule | points | e.g. |
|---|---|---|---|
| met1 | lower_notch | 2 | sky130_fd_sc_hs__dlymetal6s4s_1/X (2.160, 2.405), sky130_fd_sc_hs__dlymetal6s6s_1/X (3.600, 2.405) |
| met1 | lower_spacing | 73 | sky130_fd_sc_hs__buf_16/X (1.200, 2.035), sky130_fd_sc_hs__buf_16/X (1.680, 2.035), sky130_fd_sc_hs__buf_16/X (2.160, 2.035) |

## Notes

- 1674 signal pins in 390 cells: 0 with no access point, 658 with fewer than 2, 210 counting off-track points; tracks from $FLOW_HOME/platforms/sky130hs/make_tracks.tcl; vias: L1M1_PR, L1M1_PR_R, L1M1_PR_M, L1M1_PR_MR, L1M1_PR_C, M1M2_PR, M1M2_PR_R, M1M2_PR_M, M1M2_PR_MR, M1M2_PR_C.
- An access point is a place on a track of the via's upper layer (li1 pins: a met1 track, met1 pins: a met2 track) where one of the tech LEF's fixed vias is clean: its lower shape touches the pin (it may extend it) and keeps the lower layer's spacing (SPACING / SPACINGTABLE by width) to other pins and OBS, the pin with the pad keeps the minimum width, notch spacing and AREA, and the upper pad keeps the upper layer's spacing to other pins and OBS. On-track points sit on a crossing track; an access track without one counts one off-track point when a via fits at a half-track, pin-centre or pad-flush position along it (the positions OpenROAD tries). Not checked: cut spacing, minimum step, end-of-line rules, neighbouring cells, planar (via-less) access.
- OpenROAD pin_access -min_access_points 1 on one instance per cell, one session, 6 threads (32.3 s): the pins agree when both or neither reach them (1674 of 1674); signal pins with no fixed via up from their layer are not evaluated here and left off OpenROAD's nets (0: none). OpenROAD stops generating points for a pin once it has one of the cheapest kind, so its point counts are not compared. odb's Python API does not say whether a point is a via or a planar (via-less, same-layer) access; OpenROAD points on met1 pins that our via rules block may be planar ones. Its statistics: stdCellGenAp 6839, stdCellValidPlanarAp 502, stdCellValidViaAp 5696, stdCellPinNoAp 0, stdCellPinCnt 1673.

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| pinaccess.too_few | error | 658 | 25 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__a2111o_1 | pinaccess.too_few | error | B1 | li1 | (1.680, 0.555) | pin B1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.680, 0.555) L1M1_PR |
| sky130_fd_sc_hs__a2111o_1 | pinaccess.too_few | error | C1 | li1 | (2.160, 0.555) | pin C1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (2.160, 0.555) L1M1_PR |
| sky130_fd_sc_hs__a2111o_1 | pinaccess.too_few | error | D1 | li1 | (2.640, 1.665) | pin D1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.640, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a2111o_2 | pinaccess.too_few | error | A1 | li1 | (4.560, 1.665) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (4.560, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a2111o_2 | pinaccess.too_few | error | B1 | li1 | (3.120, 1.665) | pin B1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (3.120, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a2111o_4 | pinaccess.too_few | error | D1 | li1 | (3.600, 1.665) | pin D1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (3.600, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a2111oi_1 | pinaccess.too_few | error | A1 | li1 | (2.160, 1.665) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (2.160, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a2111oi_1 | pinaccess.too_few | error | A2 | li1 | (3.120, 1.295) | pin A2: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (3.120, 1.295) L1M1_PR |
| sky130_fd_sc_hs__a2111oi_1 | pinaccess.too_few | error | B1 | li1 | (1.680, 1.665) | pin B1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.680, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a2111oi_1 | pinaccess.too_few | error | C1 | li1 | (1.200, 1.665) | pin C1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.200, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a2111oi_1 | pinaccess.too_few | error | D1 | li1 | (0.720, 1.665) | pin D1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (0.720, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a2111oi_2 | pinaccess.too_few | error | A2 | li1 | (5.040, 1.665) | pin A2: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (5.040, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211o_1 | pinaccess.too_few | error | A2 | li1 | (1.680, 1.665) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.680, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211o_1 | pinaccess.too_few | error | B1 | li1 | (2.160, 0.555) | pin B1: 1 access point(s) < 2 (4 on-track points where a via touches the pin; on-track blocked by lower_spacing 3); points: (2.160, 0.555) L1M1_PR |
| sky130_fd_sc_hs__a211o_1 | pinaccess.too_few | error | C1 | li1 | (3.600, 0.555) | pin C1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (3.600, 0.555) L1M1_PR |
| sky130_fd_sc_hs__a211o_2 | pinaccess.too_few | error | A1 | li1 | (2.160, 1.665) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (2.160, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211o_2 | pinaccess.too_few | error | A2 | li1 | (1.680, 1.665) | pin A2: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.680, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211o_2 | pinaccess.too_few | error | B1 | li1 | (3.120, 1.665) | pin B1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (3.120, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211o_2 | pinaccess.too_few | error | C1 | li1 | (3.600, 1.665) | pin C1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (3.600, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211o_4 | pinaccess.too_few | error | A2 | li1 | (5.040, 0.555) | pin A2: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (5.040, 0.555) L1M1_PR |
| sky130_fd_sc_hs__a211o_4 | pinaccess.too_few | error | C1 | li1 | (3.600, 1.295) | pin C1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (3.600, 1.295) L1M1_PR |
| sky130_fd_sc_hs__a211oi_1 | pinaccess.too_few | error | A1 | li1 | (1.200, 1.665) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.200, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211oi_1 | pinaccess.too_few | error | A2 | li1 | (0.720, 1.665) | pin A2: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (0.720, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211oi_1 | pinaccess.too_few | error | B1 | li1 | (1.680, 1.665) | pin B1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.680, 1.665) L1M1_PR |
| sky130_fd_sc_hs__a211oi_1 | pinaccess.too_few | error | C1 | li1 | (2.640, 1.295) | pin C1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.640, 1.295) L1M1_PR |
