# pollen-audit yield

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 332 | 55 | 36304 | 4.32 |

Inputs: `gds` = `$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds`, `lef` = `$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef`, `spice` = `None`, `cells` = `all`, `rules` = `rules/relaxed.toml`, `report_only` = `True`

## Cuts per cell

| cell | cuts | connections | single-cut connections | single with room for a second | of which licon on poly |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a2bb2o_1 | 39 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__a2bb2o_2 | 46 | 23 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__a2bb2o_4 | 98 | 43 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__a2bb2oi_1 | 40 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__a2bb2oi_2 | 72 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__a2bb2oi_4 | 142 | 51 | 16 | 1 | 0 |
| sky130_fd_sc_hdll__a21bo_1 | 47 | 20 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__a21bo_2 | 44 | 22 | 14 | 1 | 0 |
| sky130_fd_sc_hdll__a21bo_4 | 67 | 31 | 20 | 0 | 0 |
| sky130_fd_sc_hdll__a21boi_1 | 36 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__a21boi_2 | 51 | 22 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__a21boi_4 | 83 | 36 | 22 | 1 | 0 |
| sky130_fd_sc_hdll__a21o_1 | 35 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__a21o_2 | 37 | 18 | 11 | 1 | 0 |
| sky130_fd_sc_hdll__a21o_4 | 69 | 28 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__a21o_6 | 92 | 32 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__a21o_8 | 106 | 36 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__a21oi_1 | 24 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__a21oi_2 | 42 | 18 | 6 | 0 | 0 |
| sky130_fd_sc_hdll__a21oi_4 | 75 | 32 | 18 | 1 | 0 |
| sky130_fd_sc_hdll__a22o_1 | 39 | 19 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__a22o_2 | 46 | 21 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__a22o_4 | 82 | 36 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__a22oi_1 | 31 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__a22oi_2 | 59 | 26 | 14 | 2 | 2 |
| sky130_fd_sc_hdll__a22oi_4 | 120 | 41 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__a31o_1 | 38 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__a31o_2 | 37 | 19 | 13 | 1 | 0 |
| sky130_fd_sc_hdll__a31o_4 | 74 | 32 | 18 | 0 | 0 |
| sky130_fd_sc_hdll__a31oi_1 | 30 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__a31oi_2 | 58 | 25 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__a31oi_4 | 102 | 41 | 22 | 0 | 0 |
| sky130_fd_sc_hdll__a32o_1 | 43 | 19 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__a32o_2 | 49 | 22 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__a32o_4 | 88 | 41 | 27 | 1 | 0 |
| sky130_fd_sc_hdll__a32oi_1 | 34 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__a32oi_2 | 76 | 31 | 11 | 1 | 0 |
| sky130_fd_sc_hdll__a32oi_4 | 130 | 51 | 29 | 2 | 0 |
| sky130_fd_sc_hdll__a211o_1 | 39 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__a211o_2 | 48 | 20 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__a211o_4 | 76 | 32 | 18 | 1 | 0 |
| sky130_fd_sc_hdll__a211oi_1 | 28 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__a211oi_2 | 61 | 26 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__a211oi_4 | 94 | 42 | 28 | 1 | 0 |
| sky130_fd_sc_hdll__a221oi_1 | 37 | 19 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__a221oi_2 | 68 | 32 | 19 | 0 | 0 |
| sky130_fd_sc_hdll__a221oi_4 | 125 | 52 | 28 | 1 | 0 |
| sky130_fd_sc_hdll__a222oi_1 | 44 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__and2_1 | 22 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__and2_2 | 29 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__and2_4 | 45 | 18 | 6 | 0 | 0 |
| sky130_fd_sc_hdll__and2_6 | 70 | 26 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__and2_8 | 85 | 30 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__and2b_1 | 30 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__and2b_2 | 35 | 18 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__and2b_4 | 39 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__and3_1 | 25 | 14 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__and3_2 | 31 | 16 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__and3_4 | 52 | 20 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__and3b_1 | 35 | 19 | 15 | 0 | 0 |
| sky130_fd_sc_hdll__and3b_2 | 40 | 21 | 16 | 0 | 0 |
| sky130_fd_sc_hdll__and3b_4 | 48 | 23 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__and4_1 | 32 | 16 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__and4_2 | 37 | 18 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__and4_4 | 51 | 22 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__and4b_1 | 39 | 20 | 15 | 0 | 0 |
| sky130_fd_sc_hdll__and4b_2 | 43 | 22 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__and4b_4 | 47 | 25 | 22 | 1 | 0 |
| sky130_fd_sc_hdll__and4bb_1 | 43 | 24 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__and4bb_2 | 46 | 25 | 22 | 1 | 0 |
| sky130_fd_sc_hdll__and4bb_4 | 59 | 29 | 24 | 1 | 0 |
| sky130_fd_sc_hdll__buf_1 | 19 | 10 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__buf_2 | 26 | 12 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__buf_4 | 37 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__buf_6 | 55 | 22 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__buf_8 | 76 | 28 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__buf_12 | 102 | 38 | 16 | 0 | 0 |
| sky130_fd_sc_hdll__buf_16 | 167 | 50 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__bufbuf_8 | 100 | 36 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__bufbuf_16 | 199 | 62 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__bufinv_8 | 100 | 33 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__bufinv_16 | 184 | 57 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_1 | 22 | 10 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_2 | 22 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_4 | 35 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_6 | 60 | 22 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_8 | 60 | 26 | 16 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_12 | 113 | 38 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_16 | 116 | 46 | 30 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_1 | 17 | 8 | 3 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_2 | 24 | 10 | 3 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_4 | 41 | 15 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_8 | 76 | 25 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_12 | 124 | 35 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_16 | 137 | 48 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__clkinvlp_2 | 18 | 8 | 3 | 0 | 0 |
| sky130_fd_sc_hdll__clkinvlp_4 | 41 | 11 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__clkmux2_1 | 45 | 19 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__clkmux2_2 | 51 | 21 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__clkmux2_4 | 63 | 25 | 15 | 0 | 0 |
| sky130_fd_sc_hdll__conb_1 | 14 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__decap_3 | 14 | 8 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__decap_4 | 16 | 8 | 4 | 2 | 2 |
| sky130_fd_sc_hdll__decap_6 | 22 | 8 | 2 | 0 | 0 |
| sky130_fd_sc_hdll__decap_8 | 28 | 8 | 2 | 0 | 0 |
| sky130_fd_sc_hdll__decap_12 | 38 | 8 | 2 | 0 | 0 |
| sky130_fd_sc_hdll__dfrtp_1 | 104 | 56 | 47 | 0 | 0 |
| sky130_fd_sc_hdll__dfrtp_2 | 109 | 58 | 48 | 0 | 0 |
| sky130_fd_sc_hdll__dfrtp_4 | 127 | 62 | 47 | 1 | 0 |
| sky130_fd_sc_hdll__dfstp_1 | 107 | 58 | 49 | 0 | 0 |
| sky130_fd_sc_hdll__dfstp_2 | 116 | 60 | 49 | 0 | 0 |
| sky130_fd_sc_hdll__dfstp_4 | 130 | 66 | 53 | 0 | 0 |
| sky130_fd_sc_hdll__diode_2 | 8 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__diode_4 | 16 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__diode_6 | 30 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__diode_8 | 44 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__dlrtn_1 | 76 | 37 | 24 | 0 | 0 |
| sky130_fd_sc_hdll__dlrtn_2 | 83 | 39 | 24 | 0 | 0 |
| sky130_fd_sc_hdll__dlrtn_4 | 95 | 43 | 24 | 0 | 0 |
| sky130_fd_sc_hdll__dlrtp_1 | 76 | 37 | 24 | 0 | 0 |
| sky130_fd_sc_hdll__dlrtp_2 | 83 | 39 | 24 | 0 | 0 |
| sky130_fd_sc_hdll__dlrtp_4 | 95 | 43 | 24 | 0 | 0 |
| sky130_fd_sc_hdll__dlxtn_1 | 67 | 36 | 27 | 0 | 0 |
| sky130_fd_sc_hdll__dlxtn_2 | 72 | 38 | 28 | 0 | 0 |
| sky130_fd_sc_hdll__dlxtn_4 | 82 | 42 | 30 | 0 | 0 |
| sky130_fd_sc_hdll__dlygate4sd1_1 | 31 | 18 | 15 | 1 | 0 |
| sky130_fd_sc_hdll__dlygate4sd2_1 | 34 | 18 | 13 | 1 | 0 |
| sky130_fd_sc_hdll__dlygate4sd3_1 | 38 | 18 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__ebufn_1 | 32 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__ebufn_2 | 46 | 24 | 18 | 0 | 0 |
| sky130_fd_sc_hdll__ebufn_4 | 69 | 32 | 23 | 0 | 0 |
| sky130_fd_sc_hdll__ebufn_8 | 113 | 50 | 38 | 1 | 0 |
| sky130_fd_sc_hdll__einvn_1 | 23 | 11 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__einvn_2 | 36 | 19 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__einvn_4 | 60 | 27 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__einvn_8 | 108 | 43 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__einvp_1 | 23 | 11 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__einvp_2 | 38 | 19 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__einvp_4 | 59 | 27 | 16 | 1 | 0 |
| sky130_fd_sc_hdll__einvp_8 | 104 | 43 | 24 | 1 | 0 |
| sky130_fd_sc_hdll__fill_1 | 2 | 2 | 2 | 0 | 0 |
| sky130_fd_sc_hdll__fill_2 | 4 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__fill_4 | 8 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__fill_8 | 16 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__inputiso0n_1 | 22 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__inputiso0p_1 | 29 | 16 | 13 | 1 | 0 |
| sky130_fd_sc_hdll__inputiso1n_1 | 31 | 16 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__inputiso1p_1 | 23 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__inv_1 | 17 | 7 | 1 | 0 | 0 |
| sky130_fd_sc_hdll__inv_2 | 24 | 9 | 1 | 0 | 0 |
| sky130_fd_sc_hdll__inv_4 | 33 | 13 | 6 | 2 | 0 |
| sky130_fd_sc_hdll__inv_6 | 45 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__inv_8 | 62 | 21 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__inv_12 | 90 | 29 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__inv_16 | 113 | 37 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__isobufsrc_1 | 24 | 12 | 6 | 0 | 0 |
| sky130_fd_sc_hdll__isobufsrc_2 | 45 | 19 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__isobufsrc_4 | 80 | 27 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__isobufsrc_8 | 140 | 44 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__isobufsrc_16 | 269 | 80 | 16 | 0 | 0 |
| sky130_fd_sc_hdll__mux2_1 | 42 | 19 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__mux2_2 | 43 | 20 | 14 | 1 | 0 |
| sky130_fd_sc_hdll__mux2_4 | 63 | 28 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__mux2_8 | 113 | 54 | 42 | 3 | 0 |
| sky130_fd_sc_hdll__mux2_12 | 251 | 81 | 19 | 0 | 0 |
| sky130_fd_sc_hdll__mux2_16 | 281 | 89 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__mux2i_1 | 46 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__mux2i_2 | 55 | 30 | 26 | 0 | 0 |
| sky130_fd_sc_hdll__mux2i_4 | 97 | 47 | 38 | 1 | 0 |
| sky130_fd_sc_hdll__muxb4to1_1 | 106 | 44 | 26 | 0 | 0 |
| sky130_fd_sc_hdll__muxb4to1_2 | 184 | 70 | 32 | 0 | 0 |
| sky130_fd_sc_hdll__muxb4to1_4 | 332 | 122 | 40 | 0 | 0 |
| sky130_fd_sc_hdll__muxb8to1_1 | 233 | 84 | 48 | 0 | 0 |
| sky130_fd_sc_hdll__muxb8to1_2 | 368 | 138 | 64 | 0 | 0 |
| sky130_fd_sc_hdll__muxb8to1_4 | 606 | 263 | 96 | 0 | 0 |
| sky130_fd_sc_hdll__muxb16to1_1 | 361 | 175 | 104 | 0 | 0 |
| sky130_fd_sc_hdll__muxb16to1_2 | 656 | 315 | 152 | 0 | 0 |
| sky130_fd_sc_hdll__muxb16to1_4 | 1273 | 543 | 194 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_1 | 23 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_2 | 34 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_4 | 62 | 22 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_6 | 91 | 30 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_8 | 115 | 38 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_12 | 177 | 54 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_16 | 233 | 70 | 23 | 0 | 0 |
| sky130_fd_sc_hdll__nand2b_1 | 22 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nand2b_2 | 38 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__nand2b_4 | 77 | 27 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__nand3_1 | 27 | 11 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__nand3_2 | 53 | 21 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nand3_4 | 92 | 33 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__nand3b_1 | 31 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nand3b_2 | 50 | 24 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__nand3b_4 | 106 | 38 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__nand4_1 | 33 | 13 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__nand4_2 | 66 | 25 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nand4_4 | 117 | 41 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__nand4b_1 | 37 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nand4b_2 | 76 | 30 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__nand4b_4 | 133 | 46 | 16 | 0 | 0 |
| sky130_fd_sc_hdll__nand4bb_1 | 44 | 20 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__nand4bb_2 | 80 | 35 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__nand4bb_4 | 134 | 52 | 28 | 1 | 0 |
| sky130_fd_sc_hdll__nor2_1 | 27 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hdll__nor2_2 | 34 | 14 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__nor2_4 | 63 | 22 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__nor2_8 | 118 | 38 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nor2b_1 | 23 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__nor2b_2 | 45 | 19 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nor2b_4 | 80 | 27 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__nor3_1 | 25 | 11 | 6 | 0 | 0 |
| sky130_fd_sc_hdll__nor3_2 | 51 | 21 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__nor3_4 | 83 | 34 | 15 | 0 | 0 |
| sky130_fd_sc_hdll__nor3b_1 | 27 | 14 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__nor3b_2 | 61 | 26 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__nor3b_4 | 90 | 35 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__nor4_1 | 26 | 13 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__nor4_2 | 64 | 26 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__nor4_4 | 120 | 41 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__nor4_6 | 178 | 57 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__nor4_8 | 234 | 73 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__nor4b_1 | 32 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__nor4b_2 | 74 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__nor4b_4 | 135 | 46 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__nor4bb_1 | 39 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__nor4bb_2 | 73 | 34 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__nor4bb_4 | 132 | 49 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__o2bb2a_1 | 39 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__o2bb2a_2 | 48 | 23 | 15 | 0 | 0 |
| sky130_fd_sc_hdll__o2bb2a_4 | 95 | 43 | 24 | 0 | 0 |
| sky130_fd_sc_hdll__o2bb2ai_1 | 45 | 18 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__o2bb2ai_2 | 68 | 32 | 19 | 0 | 0 |
| sky130_fd_sc_hdll__o2bb2ai_4 | 153 | 51 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__o21a_1 | 41 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__o21a_2 | 39 | 18 | 9 | 1 | 0 |
| sky130_fd_sc_hdll__o21a_4 | 66 | 28 | 15 | 0 | 0 |
| sky130_fd_sc_hdll__o21ai_1 | 25 | 12 | 6 | 0 | 0 |
| sky130_fd_sc_hdll__o21ai_2 | 42 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__o21ai_4 | 69 | 32 | 23 | 0 | 0 |
| sky130_fd_sc_hdll__o21ba_1 | 42 | 20 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__o21ba_2 | 43 | 21 | 14 | 0 | 0 |
| sky130_fd_sc_hdll__o21ba_4 | 76 | 33 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__o21bai_1 | 35 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__o21bai_2 | 57 | 24 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__o21bai_4 | 103 | 36 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__o22a_1 | 43 | 18 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__o22a_2 | 49 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__o22a_4 | 82 | 36 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__o22ai_1 | 29 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__o22ai_2 | 67 | 25 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__o22ai_4 | 96 | 42 | 27 | 0 | 0 |
| sky130_fd_sc_hdll__o31ai_1 | 32 | 14 | 6 | 0 | 0 |
| sky130_fd_sc_hdll__o31ai_2 | 64 | 25 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__o31ai_4 | 112 | 41 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__o32ai_1 | 35 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__o32ai_2 | 79 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hdll__o32ai_4 | 146 | 51 | 16 | 0 | 0 |
| sky130_fd_sc_hdll__o211a_1 | 50 | 19 | 6 | 0 | 0 |
| sky130_fd_sc_hdll__o211a_2 | 45 | 20 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__o211a_4 | 75 | 32 | 18 | 2 | 0 |
| sky130_fd_sc_hdll__o211ai_1 | 32 | 14 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__o211ai_2 | 58 | 26 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__o211ai_4 | 88 | 42 | 35 | 0 | 0 |
| sky130_fd_sc_hdll__o221a_1 | 47 | 21 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__o221a_2 | 53 | 23 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__o221a_4 | 91 | 41 | 25 | 0 | 0 |
| sky130_fd_sc_hdll__o221ai_1 | 42 | 18 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__o221ai_2 | 69 | 32 | 20 | 0 | 0 |
| sky130_fd_sc_hdll__o221ai_4 | 127 | 52 | 29 | 0 | 0 |
| sky130_fd_sc_hdll__or2_1 | 23 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__or2_2 | 26 | 14 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__or2_4 | 44 | 18 | 7 | 0 | 0 |
| sky130_fd_sc_hdll__or2_6 | 85 | 28 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__or2_8 | 99 | 32 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__or2b_1 | 29 | 16 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__or2b_2 | 38 | 18 | 11 | 0 | 0 |
| sky130_fd_sc_hdll__or2b_4 | 54 | 22 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__or3_1 | 26 | 14 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__or3_2 | 33 | 16 | 10 | 0 | 0 |
| sky130_fd_sc_hdll__or3_4 | 58 | 20 | 6 | 0 | 0 |
| sky130_fd_sc_hdll__or3b_1 | 35 | 19 | 15 | 0 | 0 |
| sky130_fd_sc_hdll__or3b_2 | 33 | 19 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__or3b_4 | 44 | 23 | 19 | 0 | 0 |
| sky130_fd_sc_hdll__or4_1 | 30 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__or4_2 | 37 | 18 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__or4_4 | 53 | 22 | 12 | 0 | 0 |
| sky130_fd_sc_hdll__or4b_1 | 39 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__or4b_2 | 37 | 21 | 19 | 0 | 0 |
| sky130_fd_sc_hdll__or4b_4 | 62 | 27 | 17 | 0 | 0 |
| sky130_fd_sc_hdll__or4bb_1 | 44 | 24 | 20 | 0 | 0 |
| sky130_fd_sc_hdll__or4bb_2 | 51 | 26 | 20 | 0 | 0 |
| sky130_fd_sc_hdll__or4bb_4 | 65 | 30 | 21 | 0 | 0 |
| sky130_fd_sc_hdll__probe_p_8 | 91 | 33 | 5 | 0 | 0 |
| sky130_fd_sc_hdll__probec_p_8 | 107 | 43 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__sdfbbp_1 | 163 | 86 | 73 | 0 | 0 |
| sky130_fd_sc_hdll__sdfrbp_1 | 144 | 74 | 63 | 0 | 0 |
| sky130_fd_sc_hdll__sdfrbp_2 | 147 | 76 | 66 | 0 | 0 |
| sky130_fd_sc_hdll__sdfrtn_1 | 128 | 67 | 59 | 0 | 0 |
| sky130_fd_sc_hdll__sdfrtp_1 | 128 | 67 | 59 | 0 | 0 |
| sky130_fd_sc_hdll__sdfrtp_2 | 133 | 69 | 61 | 0 | 0 |
| sky130_fd_sc_hdll__sdfrtp_4 | 145 | 73 | 62 | 0 | 0 |
| sky130_fd_sc_hdll__sdfsbp_1 | 153 | 80 | 70 | 0 | 0 |
| sky130_fd_sc_hdll__sdfsbp_2 | 165 | 84 | 71 | 0 | 0 |
| sky130_fd_sc_hdll__sdfstp_1 | 134 | 76 | 72 | 2 | 0 |
| sky130_fd_sc_hdll__sdfstp_2 | 143 | 78 | 72 | 2 | 0 |
| sky130_fd_sc_hdll__sdfstp_4 | 159 | 82 | 71 | 2 | 0 |
| sky130_fd_sc_hdll__sdfxbp_1 | 128 | 66 | 53 | 0 | 0 |
| sky130_fd_sc_hdll__sdfxbp_2 | 145 | 70 | 53 | 0 | 0 |
| sky130_fd_sc_hdll__sdfxtp_1 | 112 | 59 | 49 | 1 | 0 |
| sky130_fd_sc_hdll__sdfxtp_2 | 117 | 61 | 50 | 0 | 0 |
| sky130_fd_sc_hdll__sdfxtp_4 | 132 | 65 | 50 | 0 | 0 |
| sky130_fd_sc_hdll__sdlclkp_1 | 76 | 44 | 40 | 2 | 0 |
| sky130_fd_sc_hdll__sdlclkp_2 | 81 | 46 | 41 | 3 | 0 |
| sky130_fd_sc_hdll__sdlclkp_4 | 95 | 50 | 42 | 5 | 0 |
| sky130_fd_sc_hdll__sedfxbp_1 | 174 | 82 | 56 | 0 | 0 |
| sky130_fd_sc_hdll__sedfxbp_2 | 190 | 86 | 56 | 0 | 0 |
| sky130_fd_sc_hdll__tap_1 | 5 | 4 | 3 | 0 | 0 |
| sky130_fd_sc_hdll__tapvgnd2_1 | 6 | 5 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__tapvgnd_1 | 6 | 5 | 4 | 0 | 0 |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | 5 | 4 | 3 | 0 | 0 |
| sky130_fd_sc_hdll__xnor2_1 | 37 | 17 | 9 | 0 | 0 |
| sky130_fd_sc_hdll__xnor2_2 | 74 | 34 | 20 | 0 | 0 |
| sky130_fd_sc_hdll__xnor2_4 | 143 | 55 | 25 | 0 | 0 |
| sky130_fd_sc_hdll__xnor3_1 | 90 | 47 | 41 | 0 | 0 |
| sky130_fd_sc_hdll__xnor3_2 | 96 | 49 | 42 | 0 | 0 |
| sky130_fd_sc_hdll__xnor3_4 | 108 | 53 | 44 | 0 | 0 |
| sky130_fd_sc_hdll__xor2_1 | 39 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hdll__xor2_2 | 74 | 37 | 24 | 0 | 0 |
| sky130_fd_sc_hdll__xor2_4 | 141 | 56 | 26 | 0 | 0 |
| sky130_fd_sc_hdll__xor3_1 | 93 | 47 | 40 | 0 | 0 |
| sky130_fd_sc_hdll__xor3_2 | 95 | 49 | 42 | 0 | 0 |
| sky130_fd_sc_hdll__xor3_4 | 105 | 53 | 45 | 0 | 0 |

## Cuts per layer pair (all cells)

| cut | lower | cuts | connections | single | single with room (kit) | single with room (relaxed) |
|---|---|---|---|---|---|---|
| licon1 | poly | 3271 | 2046 | 1606 | 4 | 2 |
| licon1 | sd | 13003 | 8012 | 4107 | 51 | 8 |
| licon1 | tap | 18 | 12 | 6 | 0 | 0 |
| mcon | li1 | 10277 | 1261 | 484 | 0 | 0 |
| via | met1 | 8 | 4 | 0 | 0 | 0 |
| via2 | met2 | 8 | 4 | 0 | 0 | 0 |
| via3 | met3 | 10 | 5 | 0 | 0 | 0 |
| via4 | met4 | 6 | 5 | 4 | 0 | 0 |

## Relaxed-rule deck (warnings, not sign-off): places below kit + margin per rule

| rule | kit + margin (um) | places | cells | of which below the kit value (errors) | least distance (um) |
|---|---|---|---|---|---|
| licon.5a | 0.06 | 5316 | 320 | 0 | 0.040 |
| licon.8 | 0.07 | 3338 | 268 | 0 | 0.050 |
| licon.11a | 0.08 | 15331 | 319 | 0 | 0.050 |
| licon.14 | 0.21 | 1887 | 296 | 0 | 0.190 |
| m1.4 | 0.06 | 1355 | 76 | 0 | 0.030 |
| via.4a | 0.085 | 8 | 2 | 0 | 0.055 |
| li.3 | 0.2 | 6929 | 327 | 0 | 0.170 |
| m1.2 | 0.17 | 344 | 48 | 0 | 0.140 |
| poly.2 | 0.24 | 1238 | 229 | 0 | 0.210 |
| difftap.3 | 0.3 | 558 | 176 | 0 | 0.270 |

## Relaxed-rule deck: places below kit + margin per cell (cells with any; every place is in the JSON)

| cell | licon.5a | licon.8 | licon.11a | licon.14 | m1.4 | via.4a | li.3 | m1.2 | poly.2 | difftap.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a2bb2o_1 | 8 | 10 | 15 | 1 | 0 | 0 | 19 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__a2bb2o_2 | 10 | 4 | 21 | 1 | 0 | 0 | 19 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__a2bb2o_4 | 12 | 2 | 70 | 10 | 4 | 0 | 31 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__a2bb2oi_1 | 14 | 8 | 15 | 5 | 0 | 0 | 17 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__a2bb2oi_2 | 11 | 2 | 49 | 6 | 0 | 0 | 26 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__a2bb2oi_4 | 19 | 1 | 108 | 17 | 0 | 0 | 39 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__a21bo_1 | 18 | 12 | 20 | 3 | 0 | 0 | 16 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__a21bo_2 | 13 | 9 | 20 | 5 | 0 | 0 | 14 | 0 | 1 | 3 |
| sky130_fd_sc_hdll__a21bo_4 | 22 | 4 | 34 | 7 | 0 | 0 | 20 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__a21boi_1 | 13 | 7 | 10 | 2 | 0 | 0 | 11 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__a21boi_2 | 13 | 5 | 24 | 6 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__a21boi_4 | 23 | 6 | 44 | 11 | 0 | 0 | 19 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__a21o_1 | 13 | 6 | 18 | 4 | 0 | 0 | 12 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__a21o_2 | 9 | 5 | 13 | 4 | 0 | 0 | 11 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__a21o_4 | 20 | 3 | 41 | 6 | 0 | 0 | 19 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__a21o_6 | 26 | 2 | 79 | 5 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__a21o_8 | 30 | 2 | 93 | 5 | 0 | 0 | 13 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__a21oi_1 | 8 | 3 | 11 | 3 | 0 | 0 | 6 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__a21oi_2 | 14 | 6 | 20 | 5 | 0 | 0 | 14 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__a21oi_4 | 19 | 6 | 45 | 10 | 0 | 0 | 16 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__a22o_1 | 15 | 10 | 12 | 5 | 0 | 0 | 10 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__a22o_2 | 14 | 4 | 15 | 5 | 0 | 0 | 14 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__a22o_4 | 7 | 4 | 52 | 10 | 0 | 0 | 31 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__a22oi_1 | 9 | 7 | 12 | 4 | 0 | 0 | 12 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__a22oi_2 | 16 | 2 | 40 | 4 | 0 | 0 | 10 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__a22oi_4 | 19 | 0 | 98 | 14 | 0 | 0 | 33 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__a31o_1 | 7 | 5 | 5 | 5 | 0 | 0 | 10 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__a31o_2 | 5 | 4 | 17 | 5 | 0 | 0 | 14 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__a31o_4 | 10 | 9 | 42 | 10 | 0 | 0 | 21 | 0 | 4 | 1 |
| sky130_fd_sc_hdll__a31oi_1 | 9 | 6 | 10 | 4 | 0 | 0 | 10 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__a31oi_2 | 10 | 2 | 26 | 7 | 0 | 0 | 21 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__a31oi_4 | 5 | 3 | 69 | 16 | 0 | 0 | 24 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__a32o_1 | 9 | 5 | 4 | 6 | 0 | 0 | 15 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__a32o_2 | 13 | 4 | 25 | 6 | 0 | 0 | 17 | 0 | 4 | 1 |
| sky130_fd_sc_hdll__a32o_4 | 12 | 14 | 50 | 11 | 0 | 0 | 21 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__a32oi_1 | 8 | 8 | 15 | 5 | 0 | 0 | 9 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__a32oi_2 | 13 | 16 | 45 | 10 | 0 | 0 | 23 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__a32oi_4 | 9 | 6 | 79 | 19 | 0 | 0 | 24 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__a211o_1 | 15 | 5 | 18 | 5 | 0 | 0 | 16 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__a211o_2 | 20 | 6 | 17 | 5 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__a211o_4 | 16 | 11 | 31 | 10 | 0 | 0 | 22 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__a211oi_1 | 6 | 5 | 8 | 4 | 0 | 0 | 10 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__a211oi_2 | 19 | 2 | 45 | 4 | 0 | 0 | 22 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__a211oi_4 | 23 | 20 | 54 | 16 | 4 | 0 | 24 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__a221oi_1 | 9 | 4 | 14 | 5 | 0 | 0 | 15 | 0 | 3 | 2 |
| sky130_fd_sc_hdll__a221oi_2 | 11 | 5 | 38 | 7 | 0 | 0 | 27 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__a221oi_4 | 8 | 2 | 84 | 16 | 0 | 0 | 26 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__a222oi_1 | 8 | 5 | 18 | 6 | 0 | 0 | 16 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__and2_1 | 1 | 2 | 4 | 2 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__and2_2 | 2 | 0 | 6 | 2 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__and2_4 | 12 | 2 | 25 | 6 | 0 | 0 | 13 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__and2_6 | 13 | 1 | 56 | 4 | 0 | 0 | 8 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__and2_8 | 16 | 1 | 70 | 4 | 0 | 0 | 8 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__and2b_1 | 7 | 1 | 5 | 1 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__and2b_2 | 7 | 1 | 11 | 1 | 0 | 0 | 10 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__and2b_4 | 13 | 2 | 12 | 5 | 0 | 0 | 15 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__and3_1 | 7 | 4 | 7 | 2 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__and3_2 | 8 | 3 | 12 | 1 | 0 | 0 | 10 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__and3_4 | 9 | 3 | 27 | 7 | 0 | 0 | 17 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__and3b_1 | 11 | 8 | 13 | 2 | 0 | 0 | 11 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__and3b_2 | 12 | 6 | 14 | 1 | 0 | 0 | 9 | 0 | 3 | 2 |
| sky130_fd_sc_hdll__and3b_4 | 13 | 4 | 13 | 7 | 0 | 0 | 14 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__and4_1 | 8 | 9 | 9 | 2 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__and4_2 | 6 | 8 | 9 | 2 | 0 | 0 | 13 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__and4_4 | 8 | 3 | 28 | 7 | 0 | 0 | 14 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__and4b_1 | 8 | 10 | 13 | 1 | 0 | 0 | 16 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__and4b_2 | 7 | 11 | 15 | 1 | 0 | 0 | 14 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__and4b_4 | 5 | 4 | 18 | 7 | 0 | 0 | 16 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__and4bb_1 | 9 | 11 | 13 | 4 | 0 | 0 | 20 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__and4bb_2 | 6 | 9 | 15 | 3 | 0 | 0 | 17 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__and4bb_4 | 7 | 6 | 15 | 5 | 0 | 0 | 22 | 0 | 5 | 0 |
| sky130_fd_sc_hdll__buf_1 | 6 | 4 | 8 | 0 | 0 | 0 | 3 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__buf_2 | 8 | 2 | 5 | 1 | 0 | 0 | 8 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__buf_4 | 9 | 5 | 28 | 2 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__buf_6 | 9 | 6 | 46 | 3 | 0 | 0 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__buf_8 | 9 | 26 | 60 | 8 | 0 | 0 | 15 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__buf_12 | 3 | 28 | 86 | 9 | 0 | 0 | 19 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__buf_16 | 8 | 60 | 143 | 20 | 0 | 0 | 28 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__bufbuf_8 | 16 | 20 | 79 | 7 | 0 | 0 | 23 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__bufbuf_16 | 18 | 64 | 168 | 22 | 0 | 0 | 33 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__bufinv_8 | 18 | 26 | 78 | 10 | 0 | 0 | 17 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__bufinv_16 | 8 | 64 | 160 | 21 | 0 | 0 | 33 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_1 | 6 | 2 | 8 | 0 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_2 | 5 | 0 | 9 | 0 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__clkbuf_4 | 4 | 6 | 20 | 0 | 0 | 0 | 13 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__clkbuf_6 | 7 | 0 | 51 | 0 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_8 | 5 | 0 | 43 | 0 | 0 | 0 | 20 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_12 | 16 | 0 | 100 | 0 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkbuf_16 | 5 | 0 | 85 | 0 | 0 | 0 | 38 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_1 | 3 | 1 | 9 | 0 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_2 | 6 | 7 | 12 | 0 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_4 | 0 | 15 | 28 | 0 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_8 | 5 | 0 | 47 | 0 | 0 | 0 | 16 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_12 | 23 | 0 | 102 | 0 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkinv_16 | 19 | 0 | 106 | 0 | 8 | 0 | 33 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkinvlp_2 | 5 | 0 | 8 | 1 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__clkinvlp_4 | 8 | 0 | 28 | 0 | 0 | 0 | 4 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__clkmux2_1 | 7 | 12 | 15 | 0 | 0 | 0 | 15 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__clkmux2_2 | 7 | 12 | 21 | 0 | 0 | 0 | 13 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__clkmux2_4 | 6 | 12 | 36 | 0 | 0 | 0 | 15 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__conb_1 | 0 | 8 | 0 | 0 | 0 | 0 | 3 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__decap_3 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__decap_4 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__decap_6 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__decap_8 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__decap_12 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__dfrtp_1 | 19 | 24 | 32 | 4 | 18 | 0 | 37 | 2 | 12 | 3 |
| sky130_fd_sc_hdll__dfrtp_2 | 21 | 24 | 38 | 4 | 18 | 0 | 38 | 2 | 12 | 3 |
| sky130_fd_sc_hdll__dfrtp_4 | 19 | 19 | 48 | 7 | 18 | 0 | 47 | 2 | 11 | 2 |
| sky130_fd_sc_hdll__dfstp_1 | 24 | 20 | 29 | 4 | 16 | 0 | 37 | 2 | 17 | 5 |
| sky130_fd_sc_hdll__dfstp_2 | 25 | 20 | 45 | 4 | 16 | 0 | 37 | 2 | 17 | 5 |
| sky130_fd_sc_hdll__dfstp_4 | 25 | 31 | 50 | 8 | 16 | 0 | 39 | 2 | 16 | 5 |
| sky130_fd_sc_hdll__diode_2 | 4 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__diode_4 | 4 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__diode_6 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__diode_8 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__dlrtn_1 | 19 | 18 | 42 | 5 | 8 | 0 | 25 | 2 | 9 | 1 |
| sky130_fd_sc_hdll__dlrtn_2 | 19 | 17 | 48 | 5 | 8 | 0 | 24 | 2 | 9 | 1 |
| sky130_fd_sc_hdll__dlrtn_4 | 18 | 17 | 62 | 5 | 8 | 0 | 27 | 2 | 9 | 1 |
| sky130_fd_sc_hdll__dlrtp_1 | 19 | 18 | 42 | 5 | 8 | 0 | 25 | 2 | 9 | 1 |
| sky130_fd_sc_hdll__dlrtp_2 | 19 | 17 | 48 | 5 | 8 | 0 | 24 | 2 | 9 | 1 |
| sky130_fd_sc_hdll__dlrtp_4 | 18 | 17 | 62 | 5 | 8 | 0 | 27 | 2 | 9 | 1 |
| sky130_fd_sc_hdll__dlxtn_1 | 18 | 16 | 27 | 3 | 8 | 0 | 18 | 2 | 9 | 4 |
| sky130_fd_sc_hdll__dlxtn_2 | 18 | 13 | 31 | 3 | 8 | 0 | 19 | 2 | 9 | 4 |
| sky130_fd_sc_hdll__dlxtn_4 | 17 | 13 | 46 | 3 | 8 | 0 | 21 | 2 | 9 | 4 |
| sky130_fd_sc_hdll__dlygate4sd1_1 | 9 | 3 | 10 | 2 | 0 | 0 | 13 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__dlygate4sd2_1 | 11 | 5 | 13 | 2 | 0 | 0 | 13 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__dlygate4sd3_1 | 14 | 4 | 14 | 2 | 0 | 0 | 13 | 0 | 2 | 2 |
| sky130_fd_sc_hdll__ebufn_1 | 12 | 5 | 7 | 3 | 0 | 0 | 9 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__ebufn_2 | 14 | 5 | 13 | 2 | 4 | 0 | 14 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__ebufn_4 | 22 | 11 | 27 | 7 | 4 | 0 | 13 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__ebufn_8 | 30 | 23 | 48 | 10 | 4 | 0 | 23 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__einvn_1 | 8 | 3 | 3 | 2 | 0 | 0 | 9 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__einvn_2 | 12 | 4 | 16 | 2 | 0 | 0 | 11 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__einvn_4 | 19 | 3 | 43 | 3 | 0 | 0 | 14 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__einvn_8 | 23 | 2 | 83 | 10 | 0 | 0 | 25 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__einvp_1 | 8 | 5 | 5 | 3 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__einvp_2 | 13 | 3 | 19 | 2 | 0 | 0 | 12 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__einvp_4 | 18 | 9 | 38 | 4 | 0 | 0 | 16 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__einvp_8 | 28 | 16 | 78 | 9 | 0 | 0 | 25 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__inputiso0n_1 | 5 | 5 | 7 | 1 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__inputiso0p_1 | 7 | 3 | 10 | 1 | 0 | 0 | 9 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__inputiso1n_1 | 12 | 5 | 10 | 1 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__inputiso1p_1 | 8 | 3 | 6 | 2 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__inv_1 | 10 | 0 | 8 | 1 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__inv_2 | 10 | 0 | 16 | 1 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__inv_4 | 4 | 0 | 24 | 4 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__inv_6 | 6 | 0 | 37 | 5 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__inv_8 | 6 | 0 | 51 | 7 | 0 | 0 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__inv_12 | 6 | 0 | 77 | 11 | 0 | 0 | 15 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__inv_16 | 9 | 0 | 106 | 7 | 0 | 0 | 17 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__isobufsrc_1 | 8 | 2 | 10 | 2 | 0 | 0 | 7 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__isobufsrc_2 | 14 | 1 | 29 | 3 | 0 | 0 | 13 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__isobufsrc_4 | 13 | 1 | 58 | 9 | 0 | 0 | 17 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__isobufsrc_8 | 16 | 1 | 107 | 16 | 0 | 0 | 34 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__isobufsrc_16 | 29 | 1 | 209 | 32 | 0 | 0 | 59 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__mux2_1 | 7 | 10 | 11 | 1 | 0 | 0 | 12 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__mux2_2 | 8 | 9 | 19 | 3 | 0 | 0 | 12 | 0 | 5 | 0 |
| sky130_fd_sc_hdll__mux2_4 | 11 | 7 | 30 | 9 | 0 | 0 | 18 | 0 | 3 | 2 |
| sky130_fd_sc_hdll__mux2_8 | 6 | 7 | 61 | 15 | 12 | 0 | 33 | 4 | 7 | 0 |
| sky130_fd_sc_hdll__mux2_12 | 51 | 0 | 206 | 5 | 20 | 0 | 20 | 8 | 0 | 6 |
| sky130_fd_sc_hdll__mux2_16 | 53 | 0 | 234 | 5 | 20 | 0 | 20 | 8 | 0 | 6 |
| sky130_fd_sc_hdll__mux2i_1 | 18 | 5 | 19 | 4 | 0 | 0 | 16 | 0 | 0 | 3 |
| sky130_fd_sc_hdll__mux2i_2 | 7 | 5 | 25 | 6 | 4 | 0 | 18 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__mux2i_4 | 9 | 1 | 52 | 12 | 4 | 0 | 23 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__muxb4to1_1 | 38 | 24 | 38 | 8 | 8 | 0 | 30 | 0 | 8 | 4 |
| sky130_fd_sc_hdll__muxb4to1_2 | 52 | 32 | 108 | 4 | 8 | 0 | 49 | 0 | 4 | 6 |
| sky130_fd_sc_hdll__muxb4to1_4 | 72 | 64 | 272 | 4 | 16 | 0 | 50 | 0 | 6 | 10 |
| sky130_fd_sc_hdll__muxb8to1_1 | 66 | 48 | 66 | 16 | 16 | 0 | 56 | 0 | 16 | 8 |
| sky130_fd_sc_hdll__muxb8to1_2 | 104 | 64 | 216 | 8 | 16 | 0 | 99 | 0 | 8 | 14 |
| sky130_fd_sc_hdll__muxb8to1_4 | 120 | 128 | 504 | 8 | 112 | 0 | 114 | 40 | 50 | 16 |
| sky130_fd_sc_hdll__muxb16to1_1 | 132 | 96 | 132 | 32 | 32 | 0 | 96 | 0 | 56 | 16 |
| sky130_fd_sc_hdll__muxb16to1_2 | 208 | 128 | 432 | 16 | 128 | 0 | 214 | 48 | 56 | 28 |
| sky130_fd_sc_hdll__muxb16to1_4 | 288 | 256 | 1088 | 16 | 224 | 0 | 236 | 80 | 104 | 40 |
| sky130_fd_sc_hdll__nand2_1 | 10 | 0 | 12 | 2 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_2 | 8 | 0 | 28 | 2 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_4 | 9 | 0 | 53 | 6 | 0 | 0 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_6 | 10 | 0 | 82 | 2 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_8 | 5 | 24 | 100 | 12 | 0 | 0 | 17 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_12 | 10 | 0 | 160 | 2 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nand2_16 | 10 | 0 | 212 | 2 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nand2b_1 | 7 | 5 | 8 | 3 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nand2b_2 | 11 | 8 | 23 | 3 | 0 | 0 | 10 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__nand2b_4 | 13 | 16 | 55 | 8 | 0 | 0 | 18 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__nand3_1 | 9 | 3 | 14 | 3 | 0 | 0 | 5 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__nand3_2 | 10 | 11 | 35 | 5 | 0 | 0 | 11 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__nand3_4 | 14 | 22 | 74 | 11 | 0 | 0 | 21 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__nand3b_1 | 5 | 4 | 18 | 4 | 0 | 0 | 6 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__nand3b_2 | 11 | 8 | 26 | 5 | 0 | 0 | 21 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__nand3b_4 | 19 | 22 | 78 | 11 | 0 | 0 | 21 | 0 | 0 | 4 |
| sky130_fd_sc_hdll__nand4_1 | 5 | 4 | 15 | 4 | 0 | 0 | 11 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__nand4_2 | 6 | 12 | 43 | 6 | 0 | 0 | 17 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__nand4_4 | 11 | 28 | 93 | 14 | 0 | 0 | 24 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__nand4b_1 | 8 | 6 | 20 | 5 | 0 | 0 | 6 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__nand4b_2 | 14 | 1 | 42 | 7 | 0 | 0 | 20 | 0 | 1 | 3 |
| sky130_fd_sc_hdll__nand4b_4 | 20 | 35 | 103 | 15 | 0 | 0 | 26 | 0 | 2 | 3 |
| sky130_fd_sc_hdll__nand4bb_1 | 8 | 7 | 17 | 5 | 0 | 0 | 16 | 0 | 4 | 1 |
| sky130_fd_sc_hdll__nand4bb_2 | 14 | 16 | 53 | 4 | 4 | 0 | 21 | 0 | 3 | 3 |
| sky130_fd_sc_hdll__nand4bb_4 | 11 | 30 | 101 | 16 | 4 | 0 | 30 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__nor2_1 | 10 | 0 | 12 | 2 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nor2_2 | 6 | 0 | 23 | 2 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nor2_4 | 9 | 0 | 48 | 8 | 0 | 0 | 14 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nor2_8 | 12 | 0 | 96 | 15 | 0 | 0 | 30 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nor2b_1 | 6 | 2 | 9 | 3 | 0 | 0 | 10 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__nor2b_2 | 14 | 1 | 27 | 3 | 0 | 0 | 12 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__nor2b_4 | 13 | 2 | 58 | 9 | 0 | 0 | 17 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__nor3_1 | 7 | 3 | 8 | 3 | 0 | 0 | 8 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__nor3_2 | 13 | 0 | 34 | 3 | 0 | 0 | 18 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__nor3_4 | 7 | 0 | 63 | 9 | 2 | 0 | 29 | 2 | 1 | 0 |
| sky130_fd_sc_hdll__nor3b_1 | 8 | 4 | 6 | 4 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__nor3b_2 | 12 | 2 | 37 | 4 | 0 | 0 | 16 | 0 | 0 | 4 |
| sky130_fd_sc_hdll__nor3b_4 | 8 | 0 | 59 | 11 | 0 | 0 | 33 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__nor4_1 | 6 | 7 | 9 | 4 | 0 | 0 | 10 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__nor4_2 | 9 | 0 | 46 | 4 | 0 | 0 | 23 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__nor4_4 | 16 | 1 | 90 | 16 | 0 | 0 | 35 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__nor4_6 | 19 | 0 | 154 | 4 | 0 | 0 | 34 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__nor4_8 | 31 | 0 | 204 | 4 | 0 | 0 | 39 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__nor4b_1 | 5 | 4 | 4 | 5 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__nor4b_2 | 22 | 2 | 50 | 5 | 0 | 0 | 23 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__nor4b_4 | 26 | 0 | 101 | 15 | 0 | 0 | 41 | 0 | 0 | 3 |
| sky130_fd_sc_hdll__nor4bb_1 | 11 | 10 | 12 | 6 | 0 | 0 | 12 | 0 | 1 | 2 |
| sky130_fd_sc_hdll__nor4bb_2 | 17 | 4 | 42 | 8 | 0 | 0 | 25 | 0 | 1 | 3 |
| sky130_fd_sc_hdll__nor4bb_4 | 21 | 1 | 89 | 17 | 0 | 0 | 40 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__o2bb2a_1 | 12 | 5 | 7 | 2 | 0 | 0 | 16 | 0 | 4 | 1 |
| sky130_fd_sc_hdll__o2bb2a_2 | 11 | 4 | 19 | 2 | 0 | 0 | 16 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__o2bb2a_4 | 11 | 3 | 66 | 10 | 4 | 0 | 35 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__o2bb2ai_1 | 14 | 5 | 19 | 5 | 0 | 0 | 15 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__o2bb2ai_2 | 5 | 7 | 43 | 7 | 0 | 0 | 26 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__o2bb2ai_4 | 20 | 1 | 126 | 20 | 0 | 0 | 40 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__o21a_1 | 10 | 6 | 22 | 4 | 0 | 0 | 13 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__o21a_2 | 10 | 3 | 19 | 4 | 0 | 0 | 9 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__o21a_4 | 14 | 2 | 32 | 10 | 0 | 0 | 15 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__o21ai_1 | 6 | 3 | 5 | 2 | 0 | 0 | 10 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__o21ai_2 | 8 | 3 | 20 | 5 | 0 | 0 | 17 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__o21ai_4 | 14 | 0 | 40 | 10 | 0 | 0 | 18 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__o21ba_1 | 13 | 7 | 19 | 4 | 0 | 0 | 15 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__o21ba_2 | 10 | 4 | 16 | 5 | 0 | 0 | 16 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__o21ba_4 | 10 | 1 | 52 | 6 | 0 | 0 | 29 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__o21bai_1 | 7 | 6 | 12 | 4 | 0 | 0 | 11 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__o21bai_2 | 15 | 0 | 42 | 4 | 0 | 0 | 18 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__o21bai_4 | 17 | 2 | 83 | 13 | 0 | 0 | 22 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__o22a_1 | 11 | 8 | 17 | 5 | 0 | 0 | 13 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__o22a_2 | 10 | 3 | 25 | 5 | 0 | 0 | 12 | 0 | 4 | 1 |
| sky130_fd_sc_hdll__o22a_4 | 7 | 4 | 51 | 10 | 0 | 0 | 28 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__o22ai_1 | 8 | 4 | 6 | 4 | 0 | 0 | 8 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__o22ai_2 | 8 | 8 | 51 | 8 | 0 | 0 | 22 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__o22ai_4 | 6 | 2 | 59 | 15 | 0 | 0 | 31 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__o31ai_1 | 8 | 6 | 13 | 4 | 0 | 0 | 8 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__o31ai_2 | 15 | 13 | 38 | 7 | 0 | 0 | 18 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__o31ai_4 | 27 | 38 | 83 | 16 | 0 | 0 | 24 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__o32ai_1 | 4 | 2 | 17 | 5 | 0 | 0 | 11 | 0 | 1 | 0 |
| sky130_fd_sc_hdll__o32ai_2 | 18 | 0 | 48 | 5 | 0 | 0 | 26 | 0 | 1 | 1 |
| sky130_fd_sc_hdll__o32ai_4 | 18 | 39 | 102 | 18 | 0 | 0 | 28 | 0 | 0 | 2 |
| sky130_fd_sc_hdll__o211a_1 | 19 | 4 | 13 | 5 | 0 | 0 | 17 | 0 | 2 | 2 |
| sky130_fd_sc_hdll__o211a_2 | 11 | 0 | 12 | 5 | 0 | 0 | 16 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__o211a_4 | 14 | 4 | 37 | 12 | 0 | 0 | 20 | 0 | 5 | 0 |
| sky130_fd_sc_hdll__o211ai_1 | 8 | 4 | 12 | 4 | 0 | 0 | 12 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__o211ai_2 | 13 | 4 | 39 | 7 | 0 | 0 | 16 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__o211ai_4 | 18 | 1 | 43 | 15 | 4 | 0 | 25 | 2 | 3 | 0 |
| sky130_fd_sc_hdll__o221a_1 | 7 | 10 | 19 | 6 | 0 | 0 | 17 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__o221a_2 | 7 | 4 | 24 | 6 | 0 | 0 | 22 | 0 | 4 | 1 |
| sky130_fd_sc_hdll__o221a_4 | 13 | 4 | 62 | 10 | 0 | 0 | 37 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__o221ai_1 | 10 | 4 | 18 | 5 | 0 | 0 | 15 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__o221ai_2 | 12 | 4 | 40 | 7 | 0 | 0 | 26 | 0 | 5 | 1 |
| sky130_fd_sc_hdll__o221ai_4 | 13 | 2 | 83 | 17 | 0 | 0 | 31 | 0 | 3 | 1 |
| sky130_fd_sc_hdll__or2_1 | 8 | 1 | 6 | 2 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__or2_2 | 5 | 2 | 12 | 2 | 0 | 0 | 8 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__or2_4 | 4 | 2 | 25 | 4 | 0 | 0 | 12 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__or2_6 | 14 | 0 | 73 | 3 | 0 | 0 | 8 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__or2_8 | 15 | 0 | 87 | 3 | 0 | 0 | 8 | 0 | 0 | 1 |
| sky130_fd_sc_hdll__or2b_1 | 12 | 5 | 10 | 1 | 0 | 0 | 10 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__or2b_2 | 14 | 4 | 12 | 1 | 0 | 0 | 11 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__or2b_4 | 8 | 3 | 32 | 5 | 0 | 0 | 18 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__or3_1 | 6 | 6 | 5 | 1 | 0 | 0 | 9 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__or3_2 | 9 | 5 | 9 | 1 | 0 | 0 | 11 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__or3_4 | 7 | 2 | 34 | 7 | 0 | 0 | 17 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__or3b_1 | 13 | 8 | 11 | 2 | 0 | 0 | 13 | 0 | 2 | 2 |
| sky130_fd_sc_hdll__or3b_2 | 9 | 5 | 10 | 2 | 0 | 0 | 15 | 0 | 5 | 0 |
| sky130_fd_sc_hdll__or3b_4 | 7 | 5 | 19 | 6 | 0 | 0 | 17 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__or4_1 | 9 | 8 | 5 | 1 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__or4_2 | 6 | 5 | 10 | 1 | 0 | 0 | 12 | 0 | 4 | 0 |
| sky130_fd_sc_hdll__or4_4 | 9 | 5 | 28 | 8 | 0 | 0 | 17 | 0 | 2 | 0 |
| sky130_fd_sc_hdll__or4b_1 | 13 | 8 | 11 | 1 | 0 | 0 | 11 | 0 | 2 | 2 |
| sky130_fd_sc_hdll__or4b_2 | 7 | 8 | 7 | 1 | 0 | 0 | 13 | 0 | 5 | 2 |
| sky130_fd_sc_hdll__or4b_4 | 13 | 5 | 31 | 9 | 0 | 0 | 19 | 0 | 2 | 2 |
| sky130_fd_sc_hdll__or4bb_1 | 12 | 13 | 14 | 3 | 0 | 0 | 18 | 0 | 3 | 2 |
| sky130_fd_sc_hdll__or4bb_2 | 14 | 7 | 18 | 3 | 0 | 0 | 17 | 0 | 6 | 1 |
| sky130_fd_sc_hdll__or4bb_4 | 12 | 7 | 31 | 10 | 0 | 0 | 24 | 0 | 4 | 2 |
| sky130_fd_sc_hdll__probe_p_8 | 14 | 22 | 73 | 2 | 4 | 4 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__probec_p_8 | 14 | 22 | 73 | 2 | 4 | 4 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__sdfbbp_1 | 35 | 28 | 41 | 8 | 24 | 0 | 46 | 8 | 18 | 6 |
| sky130_fd_sc_hdll__sdfrbp_1 | 31 | 19 | 42 | 6 | 18 | 0 | 49 | 2 | 16 | 7 |
| sky130_fd_sc_hdll__sdfrbp_2 | 30 | 19 | 44 | 6 | 18 | 0 | 50 | 2 | 15 | 5 |
| sky130_fd_sc_hdll__sdfrtn_1 | 27 | 18 | 32 | 6 | 18 | 0 | 44 | 2 | 15 | 5 |
| sky130_fd_sc_hdll__sdfrtp_1 | 27 | 18 | 32 | 6 | 18 | 0 | 44 | 2 | 15 | 5 |
| sky130_fd_sc_hdll__sdfrtp_2 | 24 | 17 | 38 | 6 | 18 | 0 | 45 | 2 | 15 | 5 |
| sky130_fd_sc_hdll__sdfrtp_4 | 28 | 18 | 48 | 6 | 19 | 0 | 46 | 2 | 15 | 5 |
| sky130_fd_sc_hdll__sdfsbp_1 | 49 | 25 | 42 | 7 | 22 | 0 | 55 | 9 | 17 | 11 |
| sky130_fd_sc_hdll__sdfsbp_2 | 49 | 25 | 48 | 7 | 22 | 0 | 55 | 9 | 17 | 11 |
| sky130_fd_sc_hdll__sdfstp_1 | 37 | 31 | 33 | 7 | 22 | 0 | 45 | 9 | 16 | 10 |
| sky130_fd_sc_hdll__sdfstp_2 | 39 | 25 | 31 | 7 | 22 | 0 | 45 | 9 | 15 | 10 |
| sky130_fd_sc_hdll__sdfstp_4 | 41 | 25 | 43 | 7 | 22 | 0 | 47 | 9 | 15 | 10 |
| sky130_fd_sc_hdll__sdfxbp_1 | 31 | 31 | 39 | 6 | 12 | 0 | 42 | 1 | 17 | 8 |
| sky130_fd_sc_hdll__sdfxbp_2 | 34 | 31 | 47 | 6 | 12 | 0 | 41 | 1 | 16 | 8 |
| sky130_fd_sc_hdll__sdfxtp_1 | 25 | 33 | 33 | 5 | 12 | 0 | 39 | 0 | 10 | 6 |
| sky130_fd_sc_hdll__sdfxtp_2 | 21 | 29 | 35 | 5 | 12 | 0 | 39 | 0 | 13 | 6 |
| sky130_fd_sc_hdll__sdfxtp_4 | 23 | 29 | 51 | 8 | 12 | 0 | 41 | 0 | 13 | 6 |
| sky130_fd_sc_hdll__sdlclkp_1 | 21 | 15 | 17 | 4 | 12 | 0 | 28 | 0 | 6 | 4 |
| sky130_fd_sc_hdll__sdlclkp_2 | 23 | 17 | 23 | 5 | 12 | 0 | 30 | 0 | 5 | 3 |
| sky130_fd_sc_hdll__sdlclkp_4 | 20 | 16 | 25 | 6 | 12 | 0 | 31 | 0 | 6 | 3 |
| sky130_fd_sc_hdll__sedfxbp_1 | 46 | 31 | 51 | 5 | 28 | 0 | 49 | 11 | 15 | 6 |
| sky130_fd_sc_hdll__sedfxbp_2 | 46 | 33 | 70 | 4 | 28 | 0 | 50 | 9 | 16 | 6 |
| sky130_fd_sc_hdll__tap_1 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__tapvgnd2_1 | 0 | 0 | 0 | 0 | 2 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hdll__tapvgnd_1 | 0 | 0 | 0 | 0 | 2 | 0 | 1 | 1 | 0 | 0 |
| sky130_fd_sc_hdll__xnor2_1 | 6 | 3 | 11 | 4 | 0 | 0 | 12 | 0 | 3 | 0 |
| sky130_fd_sc_hdll__xnor2_2 | 10 | 0 | 41 | 7 | 4 | 0 | 30 | 2 | 0 | 4 |
| sky130_fd_sc_hdll__xnor2_4 | 22 | 0 | 98 | 19 | 4 | 0 | 31 | 0 | 0 | 4 |
| sky130_fd_sc_hdll__xnor3_1 | 21 | 6 | 19 | 8 | 14 | 0 | 35 | 5 | 6 | 5 |
| sky130_fd_sc_hdll__xnor3_2 | 25 | 6 | 22 | 8 | 14 | 0 | 33 | 5 | 6 | 5 |
| sky130_fd_sc_hdll__xnor3_4 | 23 | 6 | 40 | 8 | 14 | 0 | 35 | 5 | 7 | 5 |
| sky130_fd_sc_hdll__xor2_1 | 8 | 5 | 16 | 4 | 0 | 0 | 11 | 0 | 2 | 1 |
| sky130_fd_sc_hdll__xor2_2 | 16 | 3 | 38 | 7 | 8 | 0 | 28 | 2 | 0 | 4 |
| sky130_fd_sc_hdll__xor2_4 | 20 | 0 | 93 | 16 | 8 | 0 | 47 | 0 | 0 | 4 |
| sky130_fd_sc_hdll__xor3_1 | 20 | 7 | 17 | 8 | 14 | 0 | 34 | 5 | 5 | 4 |
| sky130_fd_sc_hdll__xor3_2 | 24 | 8 | 24 | 8 | 14 | 0 | 35 | 5 | 5 | 4 |
| sky130_fd_sc_hdll__xor3_4 | 28 | 7 | 34 | 8 | 14 | 0 | 34 | 5 | 6 | 5 |

## Relaxed-rule deck

| rule | kind | kit (um) | margin (um) | reason |
|---|---|---|---|---|
| licon.5a | enclosure | 0.04 | 0.02 | diff enclosure of licon: mask misalignment of licon to diff raises contact resistance at the diff edge |
| licon.8 | enclosure | 0.05 | 0.02 | poly enclosure of licon: a licon landing on the poly edge is a known open/high-R failure mode |
| licon.11a | separation | 0.05 | 0.03 | diff licon to gate inside areaid:sc (licon.11a; 0.055 outside): more margin against gate-to-contact shorts |
| licon.14 | separation | 0.19 | 0.02 | poly licon to diff: keeps the poly contact clear of the active edge under misalignment |
| m1.4 | enclosure | 0.03 | 0.03 | met1 enclosure of mcon: the minimum is a one-sided value; doubling it tolerates met1 line-end pull-back |
| via.4a | enclosure | 0.055 | 0.03 | met1 enclosure of via: via misalignment and line-end shortening |
| li.3 | space | 0.17 | 0.03 | li1 spacing: li1 is unsilicided local interconnect; extra space lowers short defect density |
| m1.2 | space | 0.14 | 0.03 | met1 spacing: minimum spacing is the dominant metal short defect mechanism |
| poly.2 | space | 0.21 | 0.03 | poly spacing: extra space against poly bridging |
| difftap.3 | space | 0.27 | 0.03 | diff spacing: extra margin against STI defects between diffusions |

## Notes

- A connection is one (lower shape, upper shape) pair joined by cuts; nets come from the layout connectivity and its labels.
- Room test: kit cut size/spacing/enclosures (one-of-two-sides enclosures tried as x-wide and y-wide variants), keep-away licon.11a (0.05 um, the kit's value for FETs inside areaid:sc)/licon.14; npc enclosure (licon.15) not required; exact fits count.
- Distances are Euclidean (corner to corner as well as edge to edge), as the kit's DRC deck measures them; a place below the kit value itself is an error (drc.<rule>), the rest of the relaxed deck are warnings (relaxed.<rule>), listed one by one in the JSON only.
- 332 cells analysed in 2.7 s on 6 processes.
- SKY130 hd cells contact poly with a single licon on a minimum pad (licon.8/8a); where the pad has no room this is not flagged; where the layout has room it is flagged like any other single cut.

## Findings

36304 findings are summarised in the tables above and listed one by one in the JSON only.

| rule | severity | findings | listed here |
|---|---|---|---|
| yield.single_licon1 | error | 55 | 25 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__a2bb2oi_4 | yield.single_licon1 | error |  | licon1 | (9.240, 2.300) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (9.240, 1.960) |
| sky130_fd_sc_hdll__a21bo_2 | yield.single_licon1 | error | VGND | licon1 | (3.710, 0.740) | single licon1 joins sd to li1 on net VGND; a second cut fits (also with the relaxed margins) at (3.685, 0.380) |
| sky130_fd_sc_hdll__a21boi_4 | yield.single_licon1 | error |  | licon1 | (6.135, 2.300) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (6.135, 1.960) |
| sky130_fd_sc_hdll__a21o_2 | yield.single_licon1 | error | X | licon1 | (0.740, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (0.712, 0.760) |
| sky130_fd_sc_hdll__a21oi_4 | yield.single_licon1 | error |  | licon1 | (5.100, 2.300) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (5.100, 1.960) |
| sky130_fd_sc_hdll__a22oi_2 | yield.single_licon1 | error | A2 | licon1 | (4.000, 1.160) | single licon1 joins poly to li1 on net A2; a second cut fits (with kit rules only (not with the relaxed margins)) at (4.340, 1.175) |
| sky130_fd_sc_hdll__a22oi_2 | yield.single_licon1 | error | A1 | licon1 | (2.810, 1.160) | single licon1 joins poly to li1 on net A1; a second cut fits (with kit rules only (not with the relaxed margins)) at (3.225, 1.175) |
| sky130_fd_sc_hdll__a31o_2 | yield.single_licon1 | error |  | licon1 | (2.870, 0.420) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (2.870, 0.760) |
| sky130_fd_sc_hdll__a32o_4 | yield.single_licon1 | error |  | licon1 | (6.140, 2.340) | single licon1 joins sd to li1 on net ?; a second cut fits (also with the relaxed margins) at (5.680, 2.340) |
| sky130_fd_sc_hdll__a32oi_2 | yield.single_licon1 | error | Y | licon1 | (1.670, 1.960) | single licon1 joins sd to li1 on net Y; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.670, 1.620) |
| sky130_fd_sc_hdll__a32oi_4 | yield.single_licon1 | error |  | licon1 | (4.020, 2.260) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (4.020, 1.830) |
| sky130_fd_sc_hdll__a32oi_4 | yield.single_licon1 | error | VPWR | licon1 | (8.020, 2.340) | single licon1 joins sd to li1 on net VPWR; a second cut fits (with kit rules only (not with the relaxed margins)) at (8.015, 2.000) |
| sky130_fd_sc_hdll__a211o_4 | yield.single_licon1 | error | X | licon1 | (1.180, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.155, 0.760) |
| sky130_fd_sc_hdll__a211oi_4 | yield.single_licon1 | error |  | licon1 | (1.670, 0.360) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.670, 0.700) |
| sky130_fd_sc_hdll__a221oi_4 | yield.single_licon1 | error | VGND | licon1 | (2.160, 0.390) | single licon1 joins sd to li1 on net VGND; a second cut fits (with kit rules only (not with the relaxed margins)) at (2.160, 0.745) |
| sky130_fd_sc_hdll__and4b_4 | yield.single_licon1 | error | X | licon1 | (1.255, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.230, 0.760) |
| sky130_fd_sc_hdll__and4bb_2 | yield.single_licon1 | error | X | licon1 | (1.255, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.230, 0.760) |
| sky130_fd_sc_hdll__and4bb_4 | yield.single_licon1 | error | X | licon1 | (1.255, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.255, 0.760) |
| sky130_fd_sc_hdll__decap_4 | yield.single_licon1 | error | VGND | licon1 | (0.270, 1.290) | single licon1 joins poly to li1 on net VGND; a second cut fits (also with the relaxed margins) at (0.630, 1.275) |
| sky130_fd_sc_hdll__decap_4 | yield.single_licon1 | error | VPWR | licon1 | (1.570, 1.110) | single licon1 joins poly to li1 on net VPWR; a second cut fits (also with the relaxed margins) at (1.210, 1.125) |
| sky130_fd_sc_hdll__dfrtp_4 | yield.single_licon1 | error |  | licon1 | (5.600, 0.360) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (5.590, 0.725) |
| sky130_fd_sc_hdll__dlygate4sd1_1 | yield.single_licon1 | error | VPWR | licon1 | (2.330, 2.000) | single licon1 joins sd to li1 on net VPWR; a second cut fits (also with the relaxed margins) at (2.330, 2.350) |
| sky130_fd_sc_hdll__dlygate4sd2_1 | yield.single_licon1 | error | VPWR | licon1 | (2.330, 2.000) | single licon1 joins sd to li1 on net VPWR; a second cut fits (also with the relaxed margins) at (2.330, 2.350) |
| sky130_fd_sc_hdll__ebufn_8 | yield.single_licon1 | error |  | licon1 | (0.765, 2.220) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (0.760, 1.745) |
| sky130_fd_sc_hdll__einvp_4 | yield.single_licon1 | error |  | licon1 | (1.300, 2.240) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.300, 1.810) |
