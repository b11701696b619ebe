# pollen-audit pinaccess

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 332 | 324 | 0 | 116.42 |

Inputs: `lef` = `$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef`, `tlef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`, `tracks` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef PITCH/OFFSET`, `cells` = `all`, `min_access` = `2`, `openroad` = `True`, `report_only` = `True`

## Access points per pin

| cell | signal pins | min | pins < 2 | access points per pin |
|---|---|---|---|---|
| sky130_fd_sc_hdll__a2bb2o_1 | 5 | 1 | 1 | A1_N:2, A2_N:1, B1:3, B2:2, X:6 |
| sky130_fd_sc_hdll__a2bb2o_2 | 5 | 1 | 1 | A1_N:2, A2_N:1, B1:3, B2:2, X:6 (2 off-track) |
| sky130_fd_sc_hdll__a2bb2o_4 | 5 | 1 | 1 | A1_N:2, A2_N:2, B1:5, B2:1, X:8 (2 off-track) |
| sky130_fd_sc_hdll__a2bb2oi_1 | 5 | 1 | 1 | A1_N:2, A2_N:1, B1:2, B2:4, Y:7 |
| sky130_fd_sc_hdll__a2bb2oi_2 | 5 | 1 | 1 | A1_N:2, A2_N:2, B1:7, B2:1, Y:5 |
| sky130_fd_sc_hdll__a2bb2oi_4 | 5 | 3 | 0 | A1_N:4, A2_N:3, B1:8, B2:3, Y:4 |
| sky130_fd_sc_hdll__a21bo_1 | 4 | 2 | 0 | A1:2, A2:2, B1_N:4, X:6 |
| sky130_fd_sc_hdll__a21bo_2 | 4 | 1 | 1 | A1:2, A2:2, B1_N:1, X:6 (1 off-track) |
| sky130_fd_sc_hdll__a21bo_4 | 4 | 1 | 1 | A1:1, A2:4, B1_N:2, X:3 |
| sky130_fd_sc_hdll__a21boi_1 | 4 | 1 | 1 | A1:3, A2:1, B1_N:2, Y:7 |
| sky130_fd_sc_hdll__a21boi_2 | 4 | 2 | 0 | A1:2, A2:4, B1_N:3, Y:5 |
| sky130_fd_sc_hdll__a21boi_4 | 4 | 2 | 0 | A1:3, A2:10, B1_N:2, Y:6 (1 off-track) |
| sky130_fd_sc_hdll__a21o_1 | 4 | 1 | 2 | A1:3, A2:1, B1:1, X:6 |
| sky130_fd_sc_hdll__a21o_2 | 4 | 1 | 1 | A1:3, A2:2, B1:1, X:6 |
| sky130_fd_sc_hdll__a21o_4 | 4 | 1 | 2 | A1:1, A2:4, B1:1 (1 off-track), X:5 (2 off-track) |
| sky130_fd_sc_hdll__a21o_6 | 4 | 1 | 1 | A1:1, A2:3, B1:2, X:9 (3 off-track) |
| sky130_fd_sc_hdll__a21o_8 | 4 | 1 | 1 | A1:1, A2:3, B1:2, X:11 (3 off-track) |
| sky130_fd_sc_hdll__a21oi_1 | 4 | 1 | 1 | A1:3, A2:1, B1:2, Y:3 (1 off-track) |
| sky130_fd_sc_hdll__a21oi_2 | 4 | 1 | 1 | A1:1, A2:4, B1:2, Y:5 (2 off-track) |
| sky130_fd_sc_hdll__a21oi_4 | 4 | 3 | 0 | A1:4, A2:8, B1:3, Y:7 (3 off-track) |
| sky130_fd_sc_hdll__a22o_1 | 5 | 1 | 2 | A1:2, A2:1, B1:2, B2:1, X:6 |
| sky130_fd_sc_hdll__a22o_2 | 5 | 1 | 2 | A1:2, A2:1, B1:2, B2:1, X:6 |
| sky130_fd_sc_hdll__a22o_4 | 5 | 1 | 2 | A1:1, A2:5, B1:1, B2:6, X:9 (2 off-track) |
| sky130_fd_sc_hdll__a22oi_1 | 5 | 1 | 1 | A1:2, A2:1, B1:2, B2:2, Y:12 |
| sky130_fd_sc_hdll__a22oi_2 | 5 | 2 | 0 | A1:2, A2:2, B1:2, B2:2, Y:11 |
| sky130_fd_sc_hdll__a22oi_4 | 5 | 4 | 0 | A1:4, A2:5, B1:4, B2:5, Y:10 |
| sky130_fd_sc_hdll__a31o_1 | 5 | 2 | 0 | A1:2, A2:2, A3:2 (1 off-track), B1:2, X:6 (2 off-track) |
| sky130_fd_sc_hdll__a31o_2 | 5 | 2 | 0 | A1:3, A2:3, A3:3, B1:2, X:6 (2 off-track) |
| sky130_fd_sc_hdll__a31o_4 | 5 | 1 | 1 | A1:1, A2:2, A3:9, B1:2, X:7 |
| sky130_fd_sc_hdll__a31oi_1 | 5 | 1 | 2 | A1:3, A2:4, A3:1, B1:1, Y:7 |
| sky130_fd_sc_hdll__a31oi_2 | 5 | 3 | 0 | A1:4, A2:4, A3:4, B1:3, Y:8 |
| sky130_fd_sc_hdll__a31oi_4 | 5 | 4 | 0 | A1:4, A2:4, A3:4, B1:6, Y:4 (1 off-track) |
| sky130_fd_sc_hdll__a32o_1 | 6 | 1 | 1 | A1:2, A2:2, A3:1, B1:2, B2:3, X:6 |
| sky130_fd_sc_hdll__a32o_2 | 6 | 2 | 0 | A1:3, A2:4, A3:2, B1:2, B2:2, X:8 |
| sky130_fd_sc_hdll__a32o_4 | 6 | 2 | 0 | A1:2, A2:2, A3:2, B1:6, B2:3 (1 off-track), X:6 (2 off-track) |
| sky130_fd_sc_hdll__a32oi_1 | 6 | 1 | 2 | A1:3, A2:3, A3:1, B1:2, B2:1, Y:5 |
| sky130_fd_sc_hdll__a32oi_2 | 6 | 2 | 0 | A1:4, A2:4, A3:6, B1:2, B2:3, Y:4 |
| sky130_fd_sc_hdll__a32oi_4 | 6 | 3 | 0 | A1:4, A2:5, A3:5 (1 off-track), B1:3, B2:6, Y:7 |
| sky130_fd_sc_hdll__a211o_1 | 5 | 1 | 3 | A1:1, A2:2, B1:1, C1:1, X:6 |
| sky130_fd_sc_hdll__a211o_2 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:6 |
| sky130_fd_sc_hdll__a211o_4 | 5 | 1 | 1 | A1:1, A2:4, B1:6, C1:2, X:5 (1 off-track) |
| sky130_fd_sc_hdll__a211oi_1 | 5 | 2 | 0 | A1:4, A2:2, B1:4, C1:2, Y:8 (1 off-track) |
| sky130_fd_sc_hdll__a211oi_2 | 5 | 2 | 0 | A1:2, A2:4, B1:3, C1:2, Y:6 |
| sky130_fd_sc_hdll__a211oi_4 | 5 | 3 | 0 | A1:3, A2:11, B1:8, C1:3, Y:5 |
| sky130_fd_sc_hdll__a221oi_1 | 6 | 1 | 3 | A1:2, A2:1, B1:2, B2:1, C1:1, Y:6 |
| sky130_fd_sc_hdll__a221oi_2 | 6 | 1 | 1 | A1:2, A2:6, B1:1, B2:6, C1:2, Y:5 |
| sky130_fd_sc_hdll__a221oi_4 | 6 | 3 | 0 | A1:3, A2:10, B1:3, B2:7, C1:3, Y:11 |
| sky130_fd_sc_hdll__a222oi_1 | 7 | 1 | 6 | A1:1, A2:1, B1:1, B2:1, C1:1, C2:1, Y:9 (1 off-track) |
| sky130_fd_sc_hdll__and2_1 | 3 | 1 | 1 | A:2, B:1, X:6 |
| sky130_fd_sc_hdll__and2_2 | 3 | 1 | 1 | A:2, B:1, X:6 |
| sky130_fd_sc_hdll__and2_4 | 3 | 1 | 1 | A:2, B:1, X:6 (3 off-track) |
| sky130_fd_sc_hdll__and2_6 | 3 | 1 | 1 | A:1, B:2, X:10 (3 off-track) |
| sky130_fd_sc_hdll__and2_8 | 3 | 1 | 1 | A:1, B:2, X:12 (3 off-track) |
| sky130_fd_sc_hdll__and2b_1 | 3 | 1 | 1 | A_N:3, B:1, X:8 |
| sky130_fd_sc_hdll__and2b_2 | 3 | 1 | 1 | A_N:3, B:1, X:6 |
| sky130_fd_sc_hdll__and2b_4 | 3 | 1 | 1 | A_N:3, B:1, X:3 |
| sky130_fd_sc_hdll__and3_1 | 4 | 1 | 2 | A:1, B:1, C:2, X:6 (2 off-track) |
| sky130_fd_sc_hdll__and3_2 | 4 | 1 | 2 | A:1, B:1, C:2, X:6 |
| sky130_fd_sc_hdll__and3_4 | 4 | 1 | 1 | A:5, B:2, C:1, X:6 (3 off-track) |
| sky130_fd_sc_hdll__and3b_1 | 4 | 2 | 0 | A_N:3, B:2, C:2, X:6 |
| sky130_fd_sc_hdll__and3b_2 | 4 | 1 | 1 | A_N:2, B:1, C:3, X:7 |
| sky130_fd_sc_hdll__and3b_4 | 4 | 1 | 1 | A_N:3, B:2, C:1, X:4 |
| sky130_fd_sc_hdll__and4_1 | 5 | 2 | 0 | A:4, B:3, C:3, D:2, X:6 |
| sky130_fd_sc_hdll__and4_2 | 5 | 2 | 0 | A:4, B:3, C:3, D:2, X:6 |
| sky130_fd_sc_hdll__and4_4 | 5 | 2 | 0 | A:3, B:3, C:3, D:2, X:6 (2 off-track) |
| sky130_fd_sc_hdll__and4b_1 | 5 | 2 | 0 | A_N:2, B:4, C:4, D:3, X:6 |
| sky130_fd_sc_hdll__and4b_2 | 5 | 3 | 0 | A_N:3, B:4, C:4, D:3, X:9 (1 off-track) |
| sky130_fd_sc_hdll__and4b_4 | 5 | 1 | 1 | A_N:3, B:2, C:2, D:1, X:4 |
| sky130_fd_sc_hdll__and4bb_1 | 5 | 1 | 2 | A_N:1, B_N:1, C:4, D:4, X:6 |
| sky130_fd_sc_hdll__and4bb_2 | 5 | 2 | 0 | A_N:2, B_N:2, C:3, D:3, X:4 |
| sky130_fd_sc_hdll__and4bb_4 | 5 | 1 | 1 | A_N:2, B_N:3, C:2, D:1, X:5 |
| sky130_fd_sc_hdll__buf_1 | 2 | 1 | 1 | A:1, X:6 (3 off-track) |
| sky130_fd_sc_hdll__buf_2 | 2 | 1 | 1 | A:1, X:6 |
| sky130_fd_sc_hdll__buf_4 | 2 | 1 | 1 | A:1, X:9 |
| sky130_fd_sc_hdll__buf_6 | 2 | 3 | 0 | A:3, X:14 (3 off-track) |
| sky130_fd_sc_hdll__buf_8 | 2 | 3 | 0 | A:3, X:12 (1 off-track) |
| sky130_fd_sc_hdll__buf_12 | 2 | 4 | 0 | A:4, X:24 (1 off-track) |
| sky130_fd_sc_hdll__buf_16 | 2 | 6 | 0 | A:6, X:25 |
| sky130_fd_sc_hdll__bufbuf_8 | 2 | 1 | 1 | A:1, X:14 (3 off-track) |
| sky130_fd_sc_hdll__bufbuf_16 | 2 | 1 | 1 | A:1, X:21 (1 off-track) |
| sky130_fd_sc_hdll__bufinv_8 | 2 | 1 | 1 | A:1, Y:13 (3 off-track) |
| sky130_fd_sc_hdll__bufinv_16 | 2 | 3 | 0 | A:3, Y:22 |
| sky130_fd_sc_hdll__clkbuf_1 | 2 | 1 | 1 | A:1, X:6 (3 off-track) |
| sky130_fd_sc_hdll__clkbuf_2 | 2 | 2 | 0 | A:2, X:6 (1 off-track) |
| sky130_fd_sc_hdll__clkbuf_4 | 2 | 2 | 0 | A:2, X:10 |
| sky130_fd_sc_hdll__clkbuf_6 | 2 | 2 | 0 | A:2, X:9 |
| sky130_fd_sc_hdll__clkbuf_8 | 2 | 2 | 0 | A:2, X:12 |
| sky130_fd_sc_hdll__clkbuf_12 | 2 | 2 | 0 | A:2, X:6 (1 off-track) |
| sky130_fd_sc_hdll__clkbuf_16 | 2 | 2 | 0 | A:2, X:13 (1 off-track) |
| sky130_fd_sc_hdll__clkinv_1 | 2 | 3 | 0 | A:3, Y:8 |
| sky130_fd_sc_hdll__clkinv_2 | 2 | 3 | 0 | A:3, Y:9 |
| sky130_fd_sc_hdll__clkinv_4 | 2 | 6 | 0 | A:6, Y:6 |
| sky130_fd_sc_hdll__clkinv_8 | 2 | 10 | 0 | A:11, Y:10 (1 off-track) |
| sky130_fd_sc_hdll__clkinv_12 | 2 | 7 | 0 | A:16, Y:7 |
| sky130_fd_sc_hdll__clkinv_16 | 2 | 22 | 0 | A:22, Y:32 |
| sky130_fd_sc_hdll__clkinvlp_2 | 2 | 2 | 0 | A:2, Y:7 |
| sky130_fd_sc_hdll__clkinvlp_4 | 2 | 2 | 0 | A:2, Y:10 |
| sky130_fd_sc_hdll__clkmux2_1 | 4 | 3 | 0 | A0:3, A1:4, S:6, X:6 |
| sky130_fd_sc_hdll__clkmux2_2 | 4 | 3 | 0 | A0:3, A1:4, S:6, X:6 |
| sky130_fd_sc_hdll__clkmux2_4 | 4 | 3 | 0 | A0:3, A1:4, S:5 (1 off-track), X:13 |
| sky130_fd_sc_hdll__conb_1 | 2 | 4 | 0 | HI:4, LO:4 |
| sky130_fd_sc_hdll__decap_3 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__decap_4 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__decap_6 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__decap_8 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__decap_12 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__dfrtp_1 | 4 | 2 | 0 | CLK:2, D:2, RESET_B:9 (2 off-track), Q:6 |
| sky130_fd_sc_hdll__dfrtp_2 | 4 | 2 | 0 | CLK:2, D:2, RESET_B:9 (2 off-track), Q:6 |
| sky130_fd_sc_hdll__dfrtp_4 | 4 | 2 | 0 | CLK:2, D:3, RESET_B:9, Q:6 (3 off-track) |
| sky130_fd_sc_hdll__dfstp_1 | 4 | 2 | 0 | CLK:2, D:2, SET_B:8 (1 off-track), Q:6 |
| sky130_fd_sc_hdll__dfstp_2 | 4 | 2 | 0 | CLK:2, D:2, SET_B:8 (1 off-track), Q:9 |
| sky130_fd_sc_hdll__dfstp_4 | 4 | 2 | 0 | CLK:2, D:2, SET_B:8 (1 off-track), Q:13 |
| sky130_fd_sc_hdll__diode_2 | 1 | 12 | 0 | DIODE:12 |
| sky130_fd_sc_hdll__diode_4 | 1 | 24 | 0 | DIODE:24 |
| sky130_fd_sc_hdll__diode_6 | 1 | 36 | 0 | DIODE:36 |
| sky130_fd_sc_hdll__diode_8 | 1 | 48 | 0 | DIODE:48 |
| sky130_fd_sc_hdll__dlrtn_1 | 4 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:6 |
| sky130_fd_sc_hdll__dlrtn_2 | 4 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:4 (3 off-track) |
| sky130_fd_sc_hdll__dlrtn_4 | 4 | 1 | 2 | D:1, GATE_N:2, RESET_B:1, Q:7 (3 off-track) |
| sky130_fd_sc_hdll__dlrtp_1 | 4 | 1 | 2 | D:1, GATE:2, RESET_B:1, Q:6 |
| sky130_fd_sc_hdll__dlrtp_2 | 4 | 1 | 2 | D:1, GATE:2, RESET_B:1, Q:4 (3 off-track) |
| sky130_fd_sc_hdll__dlrtp_4 | 4 | 1 | 2 | D:1, GATE:2, RESET_B:1, Q:7 (3 off-track) |
| sky130_fd_sc_hdll__dlxtn_1 | 3 | 1 | 1 | D:1, GATE_N:2, Q:6 |
| sky130_fd_sc_hdll__dlxtn_2 | 3 | 1 | 1 | D:1, GATE_N:2, Q:5 |
| sky130_fd_sc_hdll__dlxtn_4 | 3 | 1 | 1 | D:1, GATE_N:2, Q:13 |
| sky130_fd_sc_hdll__dlygate4sd1_1 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hdll__dlygate4sd2_1 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hdll__dlygate4sd3_1 | 2 | 2 | 0 | A:2, X:6 |
| sky130_fd_sc_hdll__ebufn_1 | 3 | 2 | 0 | A:2, TE_B:2, Z:10 |
| sky130_fd_sc_hdll__ebufn_2 | 3 | 1 | 1 | A:2, TE_B:1, Z:9 |
| sky130_fd_sc_hdll__ebufn_4 | 3 | 1 | 2 | A:1, TE_B:1, Z:5 |
| sky130_fd_sc_hdll__ebufn_8 | 3 | 2 | 0 | A:2, TE_B:2 (1 off-track), Z:21 |
| sky130_fd_sc_hdll__einvn_1 | 3 | 2 | 0 | A:3, TE_B:2, Z:11 |
| sky130_fd_sc_hdll__einvn_2 | 3 | 1 | 2 | A:1, TE_B:1, Z:7 |
| sky130_fd_sc_hdll__einvn_4 | 3 | 1 | 1 | A:2, TE_B:1, Z:6 (2 off-track) |
| sky130_fd_sc_hdll__einvn_8 | 3 | 1 | 1 | A:8, TE_B:1, Z:4 (1 off-track) |
| sky130_fd_sc_hdll__einvp_1 | 3 | 2 | 0 | A:3, TE:2, Z:8 |
| sky130_fd_sc_hdll__einvp_2 | 3 | 2 | 0 | A:3, TE:2, Z:4 |
| sky130_fd_sc_hdll__einvp_4 | 3 | 2 | 0 | A:3, TE:2, Z:5 (1 off-track) |
| sky130_fd_sc_hdll__einvp_8 | 3 | 2 | 0 | A:7, TE:2, Z:11 |
| sky130_fd_sc_hdll__fill_1 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__fill_2 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__fill_4 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__fill_8 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__inputiso0n_1 | 3 | 1 | 1 | A:2, SLEEP_B:1, X:6 |
| sky130_fd_sc_hdll__inputiso0p_1 | 3 | 1 | 1 | A:1, SLEEP:3, X:7 |
| sky130_fd_sc_hdll__inputiso1n_1 | 3 | 1 | 1 | A:3, SLEEP_B:1, X:6 (1 off-track) |
| sky130_fd_sc_hdll__inputiso1p_1 | 3 | 2 | 0 | A:2, SLEEP:2, X:6 |
| sky130_fd_sc_hdll__inv_1 | 2 | 2 | 0 | A:2, Y:6 |
| sky130_fd_sc_hdll__inv_2 | 2 | 1 | 1 | A:1, Y:6 |
| sky130_fd_sc_hdll__inv_4 | 2 | 4 | 0 | A:4, Y:10 |
| sky130_fd_sc_hdll__inv_6 | 2 | 6 | 0 | A:6, Y:10 |
| sky130_fd_sc_hdll__inv_8 | 2 | 8 | 0 | A:8, Y:9 (3 off-track) |
| sky130_fd_sc_hdll__inv_12 | 2 | 9 | 0 | A:10, Y:9 (3 off-track) |
| sky130_fd_sc_hdll__inv_16 | 2 | 13 | 0 | A:14, Y:13 |
| sky130_fd_sc_hdll__isobufsrc_1 | 3 | 1 | 1 | A:2, SLEEP:1, X:6 (5 off-track) |
| sky130_fd_sc_hdll__isobufsrc_2 | 3 | 1 | 1 | A:4, SLEEP:1, X:6 |
| sky130_fd_sc_hdll__isobufsrc_4 | 3 | 1 | 1 | A:1, SLEEP:3, X:8 |
| sky130_fd_sc_hdll__isobufsrc_8 | 3 | 3 | 0 | A:3, SLEEP:6, X:15 |
| sky130_fd_sc_hdll__isobufsrc_16 | 3 | 3 | 0 | A:3, SLEEP:15, X:8 (1 off-track) |
| sky130_fd_sc_hdll__mux2_1 | 4 | 3 | 0 | A0:3, A1:4, S:5, X:6 |
| sky130_fd_sc_hdll__mux2_2 | 4 | 2 | 0 | A0:4, A1:2, S:3, X:6 |
| sky130_fd_sc_hdll__mux2_4 | 4 | 2 | 0 | A0:2, A1:2, S:3, X:9 (3 off-track) |
| sky130_fd_sc_hdll__mux2_8 | 4 | 1 | 1 | A0:1, A1:7 (1 off-track), S:9 (3 off-track), X:12 |
| sky130_fd_sc_hdll__mux2_12 | 4 | 3 | 0 | A0:3, A1:3, S:3, X:21 |
| sky130_fd_sc_hdll__mux2_16 | 4 | 3 | 0 | A0:3, A1:3, S:3, X:27 |
| sky130_fd_sc_hdll__mux2i_1 | 4 | 1 | 1 | A0:1, A1:3, S:3, Y:4 |
| sky130_fd_sc_hdll__mux2i_2 | 4 | 2 | 0 | A0:2, A1:2, S:2 (1 off-track), Y:6 (3 off-track) |
| sky130_fd_sc_hdll__mux2i_4 | 4 | 2 | 0 | A0:2, A1:4, S:10, Y:10 |
| sky130_fd_sc_hdll__muxb4to1_1 | 9 | 1 | 4 | D[3]:2 (1 off-track), D[2]:2 (1 off-track), D[1]:2 (1 off-track), D[0]:2 (1 off-track), S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:15 |
| sky130_fd_sc_hdll__muxb4to1_2 | 9 | 1 | 4 | D[3]:2, D[2]:2, D[1]:2, D[0]:2, S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:22 |
| sky130_fd_sc_hdll__muxb4to1_4 | 9 | 1 | 4 | D[3]:3, D[2]:3, D[1]:3, D[0]:3, S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:40 |
| sky130_fd_sc_hdll__muxb8to1_1 | 17 | 1 | 8 | D[7]:2 (1 off-track), D[6]:2 (1 off-track), D[5]:2 (1 off-track), D[4]:2 (1 off-track), D[3]:2 (1 off-track), D[2]:2 (1 off-track), D[1]:2 (1 off-track), D[0]:2 (1 off-track), S[7]:1, S[6]:1, S[5]:1, S[4]:1, S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:33 |
| sky130_fd_sc_hdll__muxb8to1_2 | 17 | 1 | 8 | D[7]:2, D[6]:2, D[5]:2, D[4]:2, D[3]:2, D[2]:2, D[1]:2, D[0]:2, S[7]:1, S[6]:1, S[5]:1, S[4]:1, S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:50 |
| sky130_fd_sc_hdll__muxb8to1_4 | 17 | 1 | 8 | D[7]:3, D[6]:3, D[5]:3, D[4]:3, D[3]:3, D[2]:3, D[1]:3, D[0]:3, S[7]:1, S[6]:1, S[5]:1, S[4]:1, S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:58 (26 off-track) |
| sky130_fd_sc_hdll__muxb16to1_1 | 33 | 1 | 16 | D[15]:2 (1 off-track), D[14]:2 (1 off-track), D[13]:2 (1 off-track), D[12]:2 (1 off-track), D[11]:2 (1 off-track), D[10]:2 (1 off-track), D[9]:2 (1 off-track), D[8]:2 (1 off-track), D[7]:2 (1 off-track), D[6]:2 (1 off-track), D[5]:2 (1 off-track), D[4]:2 (1 off-track), D[3]:2 (1 off-track), D[2]:2 (1 off-track), D[1]:2 (1 off-track), D[0]:2 (1 off-track), S[15]:1, S[14]:1, S[13]:1, S[12]:1, S[11]:1, S[10]:1, S[9]:1, S[8]:1, S[7]:1, S[6]:1, S[5]:1, S[4]:1, S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:66 |
| sky130_fd_sc_hdll__muxb16to1_2 | 33 | 1 | 16 | D[15]:2, D[14]:2, D[13]:2, D[12]:2, D[11]:2, D[10]:2, D[9]:2, D[8]:2, D[7]:2, D[6]:2, D[5]:2, D[4]:2, D[3]:2, D[2]:2, D[1]:2, D[0]:2, S[15]:1, S[14]:1, S[13]:1, S[12]:1, S[11]:1, S[10]:1, S[9]:1, S[8]:1, S[7]:1, S[6]:1, S[5]:1, S[4]:1, S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:72 (28 off-track) |
| sky130_fd_sc_hdll__muxb16to1_4 | 33 | 1 | 16 | D[15]:3, D[14]:3, D[13]:3, D[12]:3, D[11]:3, D[10]:3, D[9]:3, D[8]:3, D[7]:3, D[6]:3, D[5]:3, D[4]:3, D[3]:3, D[2]:3, D[1]:3, D[0]:3, S[15]:1, S[14]:1, S[13]:1, S[12]:1, S[11]:1, S[10]:1, S[9]:1, S[8]:1, S[7]:1, S[6]:1, S[5]:1, S[4]:1, S[3]:1, S[2]:1, S[1]:1, S[0]:1, Z:136 (50 off-track) |
| sky130_fd_sc_hdll__nand2_1 | 3 | 1 | 2 | A:1, B:1, Y:7 |
| sky130_fd_sc_hdll__nand2_2 | 3 | 2 | 0 | A:2, B:2, Y:7 |
| sky130_fd_sc_hdll__nand2_4 | 3 | 3 | 0 | A:3, B:4, Y:11 |
| sky130_fd_sc_hdll__nand2_6 | 3 | 3 | 0 | A:3, B:5, Y:11 |
| sky130_fd_sc_hdll__nand2_8 | 3 | 5 | 0 | A:5, B:7, Y:18 |
| sky130_fd_sc_hdll__nand2_12 | 3 | 8 | 0 | A:8, B:12, Y:10 (1 off-track) |
| sky130_fd_sc_hdll__nand2_16 | 3 | 10 | 0 | A:12, B:16, Y:10 (1 off-track) |
| sky130_fd_sc_hdll__nand2b_1 | 3 | 1 | 1 | A_N:1, B:2, Y:6 |
| sky130_fd_sc_hdll__nand2b_2 | 3 | 1 | 1 | A_N:1, B:4, Y:9 |
| sky130_fd_sc_hdll__nand2b_4 | 3 | 1 | 1 | A_N:1, B:5, Y:13 (2 off-track) |
| sky130_fd_sc_hdll__nand3_1 | 4 | 1 | 1 | A:1, B:2, C:2, Y:10 (2 off-track) |
| sky130_fd_sc_hdll__nand3_2 | 4 | 1 | 1 | A:1, B:4, C:3, Y:12 |
| sky130_fd_sc_hdll__nand3_4 | 4 | 4 | 0 | A:5, B:4, C:4, Y:24 |
| sky130_fd_sc_hdll__nand3b_1 | 4 | 1 | 3 | A_N:1, B:1, C:1, Y:6 |
| sky130_fd_sc_hdll__nand3b_2 | 4 | 1 | 1 | A_N:1, B:2, C:2, Y:11 (1 off-track) |
| sky130_fd_sc_hdll__nand3b_4 | 4 | 1 | 1 | A_N:1, B:3, C:5, Y:19 |
| sky130_fd_sc_hdll__nand4_1 | 5 | 1 | 1 | A:2, B:2 (1 off-track), C:3, D:1, Y:5 (1 off-track) |
| sky130_fd_sc_hdll__nand4_2 | 5 | 1 | 1 | A:1, B:3, C:2, D:2, Y:15 (1 off-track) |
| sky130_fd_sc_hdll__nand4_4 | 5 | 4 | 0 | A:4, B:4, C:4, D:4, Y:26 |
| sky130_fd_sc_hdll__nand4b_1 | 5 | 1 | 2 | A_N:1, B:2, C:2 (1 off-track), D:1, Y:6 (1 off-track) |
| sky130_fd_sc_hdll__nand4b_2 | 5 | 2 | 0 | A_N:2, B:2, C:2, D:2, Y:14 |
| sky130_fd_sc_hdll__nand4b_4 | 5 | 1 | 1 | A_N:1, B:4, C:4, D:5, Y:22 |
| sky130_fd_sc_hdll__nand4bb_1 | 5 | 1 | 1 | A_N:3, B_N:2, C:2, D:1, Y:6 (1 off-track) |
| sky130_fd_sc_hdll__nand4bb_2 | 5 | 2 | 0 | A_N:2, B_N:2, C:2, D:3, Y:11 |
| sky130_fd_sc_hdll__nand4bb_4 | 5 | 2 | 0 | A_N:2, B_N:2, C:5, D:5, Y:24 |
| sky130_fd_sc_hdll__nor2_1 | 3 | 1 | 2 | A:1, B:1, Y:6 |
| sky130_fd_sc_hdll__nor2_2 | 3 | 2 | 0 | A:2, B:2, Y:7 (2 off-track) |
| sky130_fd_sc_hdll__nor2_4 | 3 | 3 | 0 | A:4, B:3, Y:10 |
| sky130_fd_sc_hdll__nor2_8 | 3 | 7 | 0 | A:8, B:7, Y:17 (1 off-track) |
| sky130_fd_sc_hdll__nor2b_1 | 3 | 1 | 1 | A:1, B_N:2, Y:6 (3 off-track) |
| sky130_fd_sc_hdll__nor2b_2 | 3 | 2 | 0 | A:2, B_N:3, Y:6 |
| sky130_fd_sc_hdll__nor2b_4 | 3 | 1 | 1 | A:3, B_N:1, Y:8 |
| sky130_fd_sc_hdll__nor3_1 | 4 | 1 | 1 | A:3, B:3, C:1, Y:6 (3 off-track) |
| sky130_fd_sc_hdll__nor3_2 | 4 | 2 | 0 | A:2, B:2, C:3, Y:6 (1 off-track) |
| sky130_fd_sc_hdll__nor3_4 | 4 | 3 | 0 | A:4, B:8, C:3, Y:10 |
| sky130_fd_sc_hdll__nor3b_1 | 4 | 2 | 0 | A:2, B:2, C_N:2, Y:6 (1 off-track) |
| sky130_fd_sc_hdll__nor3b_2 | 4 | 1 | 1 | A:2, B:2, C_N:1, Y:7 |
| sky130_fd_sc_hdll__nor3b_4 | 4 | 1 | 1 | A:4, B:3, C_N:1, Y:7 (1 off-track) |
| sky130_fd_sc_hdll__nor4_1 | 5 | 2 | 0 | A:3, B:4, C:4, D:2, Y:6 |
| sky130_fd_sc_hdll__nor4_2 | 5 | 1 | 1 | A:2, B:2, C:2, D:1, Y:6 (1 off-track) |
| sky130_fd_sc_hdll__nor4_4 | 5 | 4 | 0 | A:4, B:5, C:4, D:4, Y:8 (1 off-track) |
| sky130_fd_sc_hdll__nor4_6 | 5 | 4 | 0 | A:5, B:6, C:6, D:4, Y:8 |
| sky130_fd_sc_hdll__nor4_8 | 5 | 6 | 0 | A:7, B:8, C:8, D:6, Y:10 |
| sky130_fd_sc_hdll__nor4b_1 | 5 | 2 | 0 | A:2, B:2, C:2, D_N:2, Y:6 (1 off-track) |
| sky130_fd_sc_hdll__nor4b_2 | 5 | 2 | 0 | A:3, B:3, C:2, D_N:4, Y:6 (2 off-track) |
| sky130_fd_sc_hdll__nor4b_4 | 5 | 2 | 0 | A:3, B:4, C:4, D_N:2, Y:8 (1 off-track) |
| sky130_fd_sc_hdll__nor4bb_1 | 5 | 1 | 1 | A:2, B:4, C_N:2, D_N:1, Y:5 (1 off-track) |
| sky130_fd_sc_hdll__nor4bb_2 | 5 | 1 | 2 | A:2, B:1, C_N:1, D_N:2, Y:5 |
| sky130_fd_sc_hdll__nor4bb_4 | 5 | 1 | 2 | A:4, B:5, C_N:1, D_N:1, Y:5 |
| sky130_fd_sc_hdll__o2bb2a_1 | 5 | 1 | 1 | A1_N:1, A2_N:2, B1:2, B2:5, X:6 (3 off-track) |
| sky130_fd_sc_hdll__o2bb2a_2 | 5 | 1 | 1 | A1_N:1, A2_N:2, B1:2, B2:2, X:6 (3 off-track) |
| sky130_fd_sc_hdll__o2bb2a_4 | 5 | 1 | 2 | A1_N:2, A2_N:1, B1:5, B2:1, X:8 (2 off-track) |
| sky130_fd_sc_hdll__o2bb2ai_1 | 5 | 1 | 2 | A1_N:1, A2_N:3, B1:1, B2:4, Y:6 (3 off-track) |
| sky130_fd_sc_hdll__o2bb2ai_2 | 5 | 1 | 1 | A1_N:5, A2_N:1, B1:6, B2:2, Y:8 |
| sky130_fd_sc_hdll__o2bb2ai_4 | 5 | 3 | 0 | A1_N:3, A2_N:3, B1:5, B2:4, Y:5 (2 off-track) |
| sky130_fd_sc_hdll__o21a_1 | 4 | 1 | 1 | A1:2, A2:4, B1:1, X:6 |
| sky130_fd_sc_hdll__o21a_2 | 4 | 1 | 1 | A1:1, A2:4, B1:2, X:6 |
| sky130_fd_sc_hdll__o21a_4 | 4 | 2 | 0 | A1:4, A2:2, B1:4, X:5 |
| sky130_fd_sc_hdll__o21ai_1 | 4 | 1 | 2 | A1:1, A2:4, B1:1, Y:6 (2 off-track) |
| sky130_fd_sc_hdll__o21ai_2 | 4 | 1 | 1 | A1:7, A2:1, B1:2, Y:9 |
| sky130_fd_sc_hdll__o21ai_4 | 4 | 3 | 0 | A1:8, A2:3, B1:3, Y:10 |
| sky130_fd_sc_hdll__o21ba_1 | 4 | 1 | 3 | A1:1, A2:1, B1_N:1, X:6 |
| sky130_fd_sc_hdll__o21ba_2 | 4 | 1 | 1 | A1:4, A2:1, B1_N:2, X:4 |
| sky130_fd_sc_hdll__o21ba_4 | 4 | 2 | 0 | A1:2, A2:2, B1_N:2, X:5 (1 off-track) |
| sky130_fd_sc_hdll__o21bai_1 | 4 | 1 | 1 | A1:2, A2:1, B1_N:4, Y:7 (3 off-track) |
| sky130_fd_sc_hdll__o21bai_2 | 4 | 1 | 1 | A1:2, A2:2, B1_N:1, Y:7 (2 off-track) |
| sky130_fd_sc_hdll__o21bai_4 | 4 | 1 | 1 | A1:5, A2:4, B1_N:1, Y:8 (1 off-track) |
| sky130_fd_sc_hdll__o22a_1 | 5 | 1 | 3 | A1:1, A2:4, B1:1, B2:1, X:6 |
| sky130_fd_sc_hdll__o22a_2 | 5 | 1 | 2 | A1:2, A2:4, B1:1, B2:1, X:6 |
| sky130_fd_sc_hdll__o22a_4 | 5 | 1 | 1 | A1:7, A2:1, B1:6, B2:2, X:9 (2 off-track) |
| sky130_fd_sc_hdll__o22ai_1 | 5 | 1 | 1 | A1:1, A2:4 (1 off-track), B1:4, B2:2, Y:6 |
| sky130_fd_sc_hdll__o22ai_2 | 5 | 2 | 0 | A1:2, A2:2, B1:2, B2:2, Y:7 |
| sky130_fd_sc_hdll__o22ai_4 | 5 | 3 | 0 | A1:10, A2:3, B1:10, B2:4, Y:15 |
| sky130_fd_sc_hdll__o31ai_1 | 5 | 1 | 2 | A1:1, A2:6, A3:4, B1:1, Y:7 |
| sky130_fd_sc_hdll__o31ai_2 | 5 | 2 | 0 | A1:3, A2:2, A3:2, B1:2, Y:5 |
| sky130_fd_sc_hdll__o31ai_4 | 5 | 3 | 0 | A1:4, A2:4, A3:5, B1:3, Y:14 (2 off-track) |
| sky130_fd_sc_hdll__o32ai_1 | 6 | 2 | 0 | A1:2, A2:4, A3:2, B1:2, B2:2, Y:9 (3 off-track) |
| sky130_fd_sc_hdll__o32ai_2 | 6 | 2 | 0 | A1:3, A2:3, A3:2, B1:2, B2:2, Y:4 |
| sky130_fd_sc_hdll__o32ai_4 | 6 | 4 | 0 | A1:4, A2:4, A3:4, B1:4, B2:4, Y:15 |
| sky130_fd_sc_hdll__o211a_1 | 5 | 1 | 3 | A1:1, A2:1, B1:3, C1:1, X:6 (1 off-track) |
| sky130_fd_sc_hdll__o211a_2 | 5 | 1 | 4 | A1:1, A2:1, B1:1, C1:1, X:6 (1 off-track) |
| sky130_fd_sc_hdll__o211a_4 | 5 | 1 | 1 | A1:2, A2:1, B1:6, C1:2, X:9 (1 off-track) |
| sky130_fd_sc_hdll__o211ai_1 | 5 | 1 | 1 | A1:1, A2:5, B1:2, C1:2, Y:11 |
| sky130_fd_sc_hdll__o211ai_2 | 5 | 2 | 0 | A1:4, A2:2, B1:2, C1:3, Y:5 |
| sky130_fd_sc_hdll__o211ai_4 | 5 | 3 | 0 | A1:6, A2:3, B1:7, C1:3, Y:4 |
| sky130_fd_sc_hdll__o221a_1 | 6 | 1 | 3 | A1:1, A2:2, B1:1, B2:2, C1:1, X:6 |
| sky130_fd_sc_hdll__o221a_2 | 6 | 1 | 3 | A1:1, A2:2, B1:1, B2:2, C1:1, X:7 (2 off-track) |
| sky130_fd_sc_hdll__o221a_4 | 6 | 1 | 3 | A1:6, A2:1, B1:8, B2:1, C1:1, X:8 (2 off-track) |
| sky130_fd_sc_hdll__o221ai_1 | 6 | 1 | 4 | A1:1, A2:4 (1 off-track), B1:1, B2:1, C1:1, Y:8 |
| sky130_fd_sc_hdll__o221ai_2 | 6 | 1 | 2 | A1:6, A2:2, B1:8, B2:1, C1:1, Y:13 |
| sky130_fd_sc_hdll__o221ai_4 | 6 | 2 | 0 | A1:9, A2:3, B1:10, B2:2, C1:4, Y:24 (1 off-track) |
| sky130_fd_sc_hdll__or2_1 | 3 | 2 | 0 | A:2, B:2, X:7 |
| sky130_fd_sc_hdll__or2_2 | 3 | 2 | 0 | A:2, B:2, X:5 (1 off-track) |
| sky130_fd_sc_hdll__or2_4 | 3 | 1 | 1 | A:1, B:2, X:7 |
| sky130_fd_sc_hdll__or2_6 | 3 | 1 | 2 | A:1, B:1, X:9 (3 off-track) |
| sky130_fd_sc_hdll__or2_8 | 3 | 1 | 2 | A:1, B:1, X:11 (3 off-track) |
| sky130_fd_sc_hdll__or2b_1 | 3 | 1 | 1 | A:3, B_N:1, X:6 |
| sky130_fd_sc_hdll__or2b_2 | 3 | 1 | 1 | A:3, B_N:1, X:6 |
| sky130_fd_sc_hdll__or2b_4 | 3 | 1 | 1 | A:1, B_N:3, X:9 (2 off-track) |
| sky130_fd_sc_hdll__or3_1 | 4 | 1 | 1 | A:3, B:3, C:1, X:6 |
| sky130_fd_sc_hdll__or3_2 | 4 | 1 | 1 | A:4, B:3, C:1, X:6 (2 off-track) |
| sky130_fd_sc_hdll__or3_4 | 4 | 1 | 2 | A:1, B:3, C:1, X:10 (3 off-track) |
| sky130_fd_sc_hdll__or3b_1 | 4 | 1 | 1 | A:3, B:4, C_N:1, X:6 |
| sky130_fd_sc_hdll__or3b_2 | 4 | 2 | 0 | A:4, B:3, C_N:2, X:4 |
| sky130_fd_sc_hdll__or3b_4 | 4 | 2 | 0 | A:2, B:2, C_N:2, X:6 |
| sky130_fd_sc_hdll__or4_1 | 5 | 1 | 1 | A:1, B:4, C:3, D:2, X:6 |
| sky130_fd_sc_hdll__or4_2 | 5 | 1 | 1 | A:1, B:4, C:4, D:2, X:6 |
| sky130_fd_sc_hdll__or4_4 | 5 | 2 | 0 | A:2, B:4, C:4 (2 off-track), D:2, X:9 (3 off-track) |
| sky130_fd_sc_hdll__or4b_1 | 5 | 1 | 1 | A:1, B:5, C:3, D_N:2, X:6 |
| sky130_fd_sc_hdll__or4b_2 | 5 | 1 | 2 | A:2, B:1, C:3, D_N:1, X:4 |
| sky130_fd_sc_hdll__or4b_4 | 5 | 2 | 0 | A:2, B:4, C:4, D_N:3, X:10 (1 off-track) |
| sky130_fd_sc_hdll__or4bb_1 | 5 | 1 | 2 | A:2, B:1, C_N:2, D_N:1, X:6 |
| sky130_fd_sc_hdll__or4bb_2 | 5 | 1 | 2 | A:2, B:1, C_N:2, D_N:1, X:6 |
| sky130_fd_sc_hdll__or4bb_4 | 5 | 1 | 1 | A:2 (1 off-track), B:4, C_N:2, D_N:1, X:11 |
| sky130_fd_sc_hdll__probe_p_8 | 1 | 3 | 0 | A:3 |
| sky130_fd_sc_hdll__probec_p_8 | 1 | 3 | 0 | A:3 |
| sky130_fd_sc_hdll__sdfbbp_1 | 8 | 1 | 1 | CLK:2, D:2 (1 off-track), RESET_B:1, SCD:2 (1 off-track), SCE:3, SET_B:10 (2 off-track), Q:6, Q_N:6 (2 off-track) |
| sky130_fd_sc_hdll__sdfrbp_1 | 7 | 1 | 1 | CLK:2, D:2, RESET_B:10 (2 off-track), SCD:2, SCE:1, Q:6, Q_N:6 |
| sky130_fd_sc_hdll__sdfrbp_2 | 7 | 1 | 1 | CLK:2, D:2, RESET_B:10 (2 off-track), SCD:2, SCE:1, Q:4, Q_N:5 (3 off-track) |
| sky130_fd_sc_hdll__sdfrtn_1 | 6 | 1 | 1 | CLK_N:2, D:2, RESET_B:10 (2 off-track), SCD:2, SCE:1, Q:6 |
| sky130_fd_sc_hdll__sdfrtp_1 | 6 | 1 | 1 | CLK:2, D:2, RESET_B:10 (2 off-track), SCD:2, SCE:1, Q:6 |
| sky130_fd_sc_hdll__sdfrtp_2 | 6 | 1 | 1 | CLK:2, D:2, RESET_B:10 (2 off-track), SCD:2, SCE:1, Q:6 |
| sky130_fd_sc_hdll__sdfrtp_4 | 6 | 1 | 1 | CLK:2, D:2, RESET_B:8, SCD:2, SCE:1, Q:13 |
| sky130_fd_sc_hdll__sdfsbp_1 | 7 | 2 | 0 | CLK:2, D:2, SCD:3, SCE:6 (2 off-track), SET_B:3 (1 off-track), Q:6, Q_N:6 |
| sky130_fd_sc_hdll__sdfsbp_2 | 7 | 2 | 0 | CLK:2, D:2, SCD:3, SCE:6 (2 off-track), SET_B:3 (1 off-track), Q:6, Q_N:6 |
| sky130_fd_sc_hdll__sdfstp_1 | 6 | 1 | 1 | CLK:1, D:2, SCD:3, SCE:6 (2 off-track), SET_B:4 (2 off-track), Q:6 |
| sky130_fd_sc_hdll__sdfstp_2 | 6 | 1 | 1 | CLK:1, D:2, SCD:3, SCE:6 (2 off-track), SET_B:4 (2 off-track), Q:6 |
| sky130_fd_sc_hdll__sdfstp_4 | 6 | 1 | 1 | CLK:1, D:2, SCD:3, SCE:6 (2 off-track), SET_B:4 (2 off-track), Q:8 |
| sky130_fd_sc_hdll__sdfxbp_1 | 6 | 1 | 1 | CLK:2, D:1, SCD:2, SCE:4 (2 off-track), Q:6, Q_N:6 |
| sky130_fd_sc_hdll__sdfxbp_2 | 6 | 1 | 1 | CLK:2, D:1, SCD:2, SCE:4 (2 off-track), Q:6, Q_N:6 |
| sky130_fd_sc_hdll__sdfxtp_1 | 5 | 1 | 1 | CLK:2, D:1, SCD:2, SCE:2, Q:6 |
| sky130_fd_sc_hdll__sdfxtp_2 | 5 | 1 | 1 | CLK:2, D:1, SCD:2, SCE:2, Q:6 (2 off-track) |
| sky130_fd_sc_hdll__sdfxtp_4 | 5 | 1 | 1 | CLK:2, D:1, SCD:2, SCE:2, Q:7 |
| sky130_fd_sc_hdll__sdlclkp_1 | 4 | 2 | 0 | CLK:2 (1 off-track), GATE:3, SCE:2, GCLK:6 |
| sky130_fd_sc_hdll__sdlclkp_2 | 4 | 2 | 0 | CLK:3 (1 off-track), GATE:3, SCE:2, GCLK:5 |
| sky130_fd_sc_hdll__sdlclkp_4 | 4 | 2 | 0 | CLK:3, GATE:3, SCE:2, GCLK:8 |
| sky130_fd_sc_hdll__sedfxbp_1 | 7 | 1 | 2 | CLK:2, D:2, DE:2 (1 off-track), SCD:1, SCE:1, Q:6, Q_N:4 |
| sky130_fd_sc_hdll__sedfxbp_2 | 7 | 1 | 2 | CLK:2, D:2, DE:2 (1 off-track), SCD:1, SCE:1, Q:6, Q_N:4 (1 off-track) |
| sky130_fd_sc_hdll__tap_1 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__tapvgnd2_1 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__tapvgnd_1 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | 0 | - | 0 | - |
| sky130_fd_sc_hdll__xnor2_1 | 3 | 2 | 0 | A:2, B:6, Y:7 |
| sky130_fd_sc_hdll__xnor2_2 | 3 | 3 | 0 | A:3, B:9, Y:6 (1 off-track) |
| sky130_fd_sc_hdll__xnor2_4 | 3 | 5 | 0 | A:8, B:5, Y:15 |
| sky130_fd_sc_hdll__xnor3_1 | 4 | 1 | 1 | A:2, B:2 (1 off-track), C:1, X:6 |
| sky130_fd_sc_hdll__xnor3_2 | 4 | 1 | 2 | A:1, B:2 (1 off-track), C:1, X:6 |
| sky130_fd_sc_hdll__xnor3_4 | 4 | 1 | 2 | A:1, B:2 (1 off-track), C:1, X:8 (5 off-track) |
| sky130_fd_sc_hdll__xor2_1 | 3 | 1 | 1 | A:1, B:4, X:4 |
| sky130_fd_sc_hdll__xor2_2 | 3 | 2 | 0 | A:2, B:6, X:6 (1 off-track) |
| sky130_fd_sc_hdll__xor2_4 | 3 | 7 | 0 | A:7, B:7, X:7 |
| sky130_fd_sc_hdll__xor3_1 | 4 | 2 | 0 | A:2, B:2 (1 off-track), C:2, X:6 |
| sky130_fd_sc_hdll__xor3_2 | 4 | 1 | 2 | A:1, B:2 (1 off-track), C:1, X:6 (3 off-track) |
| sky130_fd_sc_hdll__xor3_4 | 4 | 1 | 2 | A:1, B:2 (1 off-track), C:1, X:12 (1 off-track) |

## Agreement with OpenROAD pin_access (110.5 s, 6 threads)

| pins | OpenROAD reaches | we reach | both | neither | OpenROAD only | ours only | OpenROAD points on-track | of them ours |
|---|---|---|---|---|---|---|---|---|
| 1427 | 1427 | 1427 | 1427 | 0 | 0 | 0 | 5723 of 5724 | 5511 |

## Disagreements with OpenROAD

| cell | pin | ours | OpenROAD points | reason |
|---|---|---|---|---|
| - | - | - | - | none |

## OpenROAD on-track points that are not ours (pins reached by both; all in the JSON)

| pin layer | our rule | points | e.g. |
|---|---|---|---|
| met1 | lower_notch | 5 | sky130_fd_sc_hdll__dfrtp_4/RESET_B (7.590, 0.850), sky130_fd_sc_hdll__mux2_8/S (6.670, 1.530), sky130_fd_sc_hdll__sdfrtp_4/RESET_B (11.270, 0.850) |
| met1 | lower_spacing | 207 | sky130_fd_sc_hdll__mux2_8/A1 (5.290, 1.190), sky130_fd_sc_hdll__mux2_8/S (8.510, 1.530), sky130_fd_sc_hdll__mux2_8/S (8.970, 1.530) |

## Notes

- 1427 signal pins in 332 cells: 0 with no access point, 324 with fewer than 2, 191 counting off-track points; tracks from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef PITCH/OFFSET; vias: L1M1_PR, L1M1_PR_R, L1M1_PR_M, L1M1_PR_MR, L1M1_PR_C, M1M2_PR, M1M2_PR_R, M1M2_PR_M, M1M2_PR_MR, M1M2_PR_C.
- An access point is a place on a track of the via's upper layer (li1 pins: a met1 track, met1 pins: a met2 track) where one of the tech LEF's fixed vias is clean: its lower shape touches the pin (it may extend it) and keeps the lower layer's spacing (SPACING / SPACINGTABLE by width) to other pins and OBS, the pin with the pad keeps the minimum width, notch spacing and AREA, and the upper pad keeps the upper layer's spacing to other pins and OBS. On-track points sit on a crossing track; an access track without one counts one off-track point when a via fits at a half-track, pin-centre or pad-flush position along it (the positions OpenROAD tries). Not checked: cut spacing, minimum step, end-of-line rules, neighbouring cells, planar (via-less) access.
- OpenROAD pin_access -min_access_points 1 on one instance per cell, one session, 6 threads (110.5 s): the pins agree when both or neither reach them (1427 of 1427); signal pins with no fixed via up from their layer are not evaluated here and left off OpenROAD's nets (3: sky130_fd_sc_hdll__clkbuf_1/VPB, sky130_fd_sc_hdll__probe_p_8/X, sky130_fd_sc_hdll__probec_p_8/X). OpenROAD stops generating points for a pin once it has one of the cheapest kind, so its point counts are not compared. odb's Python API does not say whether a point is a via or a planar (via-less, same-layer) access; OpenROAD points on met1 pins that our via rules block may be planar ones. Its statistics: stdCellGenAp 7742, stdCellValidPlanarAp 721, stdCellValidViaAp 5512, stdCellPinNoAp 0, stdCellPinCnt 1423.

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| pinaccess.too_few | error | 324 | 25 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a2bb2o_1 | pinaccess.too_few | error | A2_N | li1 | (1.610, 1.190) | pin A2_N: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a2bb2o_2 | pinaccess.too_few | error | A2_N | li1 | (2.070, 1.190) | pin A2_N: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a2bb2o_4 | pinaccess.too_few | error | B2 | li1 | (1.150, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a2bb2oi_1 | pinaccess.too_few | error | A2_N | li1 | (1.150, 1.190) | pin A2_N: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a2bb2oi_2 | pinaccess.too_few | error | B2 | li1 | (1.150, 1.190) | pin B2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21bo_2 | pinaccess.too_few | error | B1_N | li1 | (1.610, 1.190) | pin B1_N: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21bo_4 | pinaccess.too_few | error | A1 | li1 | (5.290, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (5.290, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21boi_1 | pinaccess.too_few | error | A2 | li1 | (2.990, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.990, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21o_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21o_1 | pinaccess.too_few | error | B1 | li1 | (1.150, 1.190) | pin B1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21o_2 | pinaccess.too_few | error | B1 | li1 | (2.070, 1.190) | pin B1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.070, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21o_4 | pinaccess.too_few | error | A1 | li1 | (4.830, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (4.830, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21o_4 | pinaccess.too_few | error | B1 | li1 | (2.585, 1.190) | pin B1: 1 access point(s) < 2 (4 on-track points where a via touches the pin; on-track blocked by lower_spacing 4); points: (2.585, 1.190) L1M1_PR off-track |
| sky130_fd_sc_hdll__a21o_6 | pinaccess.too_few | error | A1 | li1 | (1.150, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21o_8 | pinaccess.too_few | error | A1 | li1 | (1.150, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21oi_1 | pinaccess.too_few | error | A2 | li1 | (1.610, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.610, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a21oi_2 | pinaccess.too_few | error | A1 | li1 | (1.150, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (1.150, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a22o_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a22o_1 | pinaccess.too_few | error | B2 | li1 | (0.230, 1.190) | pin B2: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a22o_2 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a22o_2 | pinaccess.too_few | error | B2 | li1 | (0.230, 1.190) | pin B2: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (0.230, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a22o_4 | pinaccess.too_few | error | A1 | li1 | (5.750, 1.190) | pin A1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (5.750, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a22o_4 | pinaccess.too_few | error | B1 | li1 | (3.910, 1.190) | pin B1: 1 access point(s) < 2 (2 on-track points where a via touches the pin; on-track blocked by lower_spacing 1); points: (3.910, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a22oi_1 | pinaccess.too_few | error | A2 | li1 | (2.530, 1.190) | pin A2: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (2.530, 1.190) L1M1_PR |
| sky130_fd_sc_hdll__a31o_4 | pinaccess.too_few | error | A1 | li1 | (1.610, 1.190) | pin A1: 1 access point(s) < 2 (1 on-track points where a via touches the pin; on-track blocked by nothing); points: (1.610, 1.190) L1M1_PR |
