# pollen-audit yield

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 437 | 69 | 43922 | 5.09 |

Inputs: `gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `lef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`, `spice` = `None`, `cells` = `all`, `rules` = `rules/relaxed.toml`, `report_only` = `True`

## Cuts per cell

| cell | cuts | connections | single-cut connections | single with room for a second | of which licon on poly |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | 37 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2o_2 | 44 | 23 | 17 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2o_4 | 95 | 43 | 22 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_1 | 38 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_2 | 70 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hd__a2bb2oi_4 | 138 | 51 | 16 | 1 | 0 |
| sky130_fd_sc_hd__a21bo_1 | 45 | 20 | 9 | 0 | 0 |
| sky130_fd_sc_hd__a21bo_2 | 42 | 22 | 14 | 1 | 0 |
| sky130_fd_sc_hd__a21bo_4 | 65 | 31 | 20 | 0 | 0 |
| sky130_fd_sc_hd__a21boi_0 | 32 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hd__a21boi_1 | 34 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hd__a21boi_2 | 49 | 22 | 9 | 0 | 0 |
| sky130_fd_sc_hd__a21boi_4 | 82 | 36 | 21 | 1 | 0 |
| sky130_fd_sc_hd__a21o_1 | 33 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hd__a21o_2 | 35 | 18 | 11 | 0 | 0 |
| sky130_fd_sc_hd__a21o_4 | 67 | 28 | 12 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_1 | 22 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_2 | 40 | 18 | 6 | 0 | 0 |
| sky130_fd_sc_hd__a21oi_4 | 73 | 32 | 18 | 1 | 0 |
| sky130_fd_sc_hd__a22o_1 | 37 | 19 | 12 | 0 | 0 |
| sky130_fd_sc_hd__a22o_2 | 44 | 21 | 12 | 0 | 0 |
| sky130_fd_sc_hd__a22o_4 | 80 | 36 | 21 | 0 | 0 |
| sky130_fd_sc_hd__a22oi_1 | 29 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hd__a22oi_2 | 57 | 26 | 14 | 0 | 0 |
| sky130_fd_sc_hd__a22oi_4 | 116 | 41 | 12 | 0 | 0 |
| sky130_fd_sc_hd__a31o_1 | 38 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hd__a31o_2 | 35 | 19 | 13 | 0 | 0 |
| sky130_fd_sc_hd__a31o_4 | 73 | 32 | 18 | 0 | 0 |
| sky130_fd_sc_hd__a31oi_1 | 28 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hd__a31oi_2 | 57 | 26 | 11 | 0 | 0 |
| sky130_fd_sc_hd__a31oi_4 | 98 | 41 | 22 | 0 | 0 |
| sky130_fd_sc_hd__a32o_1 | 41 | 19 | 10 | 0 | 0 |
| sky130_fd_sc_hd__a32o_2 | 48 | 22 | 10 | 0 | 0 |
| sky130_fd_sc_hd__a32o_4 | 86 | 41 | 27 | 1 | 0 |
| sky130_fd_sc_hd__a32oi_1 | 34 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hd__a32oi_2 | 74 | 31 | 11 | 1 | 0 |
| sky130_fd_sc_hd__a32oi_4 | 126 | 51 | 29 | 2 | 0 |
| sky130_fd_sc_hd__a41o_1 | 43 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hd__a41o_2 | 48 | 23 | 13 | 0 | 0 |
| sky130_fd_sc_hd__a41o_4 | 102 | 41 | 17 | 0 | 0 |
| sky130_fd_sc_hd__a41oi_1 | 34 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hd__a41oi_2 | 76 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hd__a41oi_4 | 128 | 51 | 29 | 3 | 0 |
| sky130_fd_sc_hd__a211o_1 | 37 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hd__a211o_2 | 46 | 20 | 7 | 0 | 0 |
| sky130_fd_sc_hd__a211o_4 | 72 | 32 | 18 | 1 | 0 |
| sky130_fd_sc_hd__a211oi_1 | 28 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hd__a211oi_2 | 59 | 26 | 11 | 0 | 0 |
| sky130_fd_sc_hd__a211oi_4 | 90 | 42 | 28 | 1 | 0 |
| sky130_fd_sc_hd__a221o_1 | 41 | 22 | 15 | 0 | 0 |
| sky130_fd_sc_hd__a221o_2 | 48 | 24 | 15 | 0 | 0 |
| sky130_fd_sc_hd__a221o_4 | 102 | 43 | 20 | 1 | 0 |
| sky130_fd_sc_hd__a221oi_1 | 35 | 19 | 13 | 0 | 0 |
| sky130_fd_sc_hd__a221oi_2 | 66 | 32 | 19 | 0 | 0 |
| sky130_fd_sc_hd__a221oi_4 | 123 | 52 | 28 | 1 | 0 |
| sky130_fd_sc_hd__a222oi_1 | 46 | 20 | 9 | 0 | 0 |
| sky130_fd_sc_hd__a311o_1 | 38 | 19 | 12 | 0 | 0 |
| sky130_fd_sc_hd__a311o_2 | 47 | 21 | 11 | 0 | 0 |
| sky130_fd_sc_hd__a311o_4 | 90 | 41 | 20 | 1 | 0 |
| sky130_fd_sc_hd__a311oi_1 | 33 | 16 | 10 | 0 | 0 |
| sky130_fd_sc_hd__a311oi_2 | 71 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hd__a311oi_4 | 121 | 51 | 29 | 1 | 0 |
| sky130_fd_sc_hd__a2111o_1 | 46 | 20 | 9 | 0 | 0 |
| sky130_fd_sc_hd__a2111o_2 | 52 | 22 | 10 | 0 | 0 |
| sky130_fd_sc_hd__a2111o_4 | 98 | 41 | 17 | 0 | 0 |
| sky130_fd_sc_hd__a2111oi_0 | 34 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hd__a2111oi_1 | 37 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hd__a2111oi_2 | 62 | 28 | 14 | 0 | 0 |
| sky130_fd_sc_hd__a2111oi_4 | 134 | 51 | 22 | 0 | 0 |
| sky130_fd_sc_hd__and2_0 | 26 | 12 | 5 | 0 | 0 |
| sky130_fd_sc_hd__and2_1 | 22 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hd__and2_2 | 29 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hd__and2_4 | 43 | 18 | 6 | 0 | 0 |
| sky130_fd_sc_hd__and2b_1 | 28 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hd__and2b_2 | 33 | 18 | 13 | 0 | 0 |
| sky130_fd_sc_hd__and2b_4 | 38 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hd__and3_1 | 23 | 14 | 11 | 0 | 0 |
| sky130_fd_sc_hd__and3_2 | 29 | 16 | 11 | 0 | 0 |
| sky130_fd_sc_hd__and3_4 | 50 | 20 | 7 | 0 | 0 |
| sky130_fd_sc_hd__and3b_1 | 33 | 19 | 15 | 0 | 0 |
| sky130_fd_sc_hd__and3b_2 | 38 | 21 | 16 | 0 | 0 |
| sky130_fd_sc_hd__and3b_4 | 46 | 23 | 17 | 0 | 0 |
| sky130_fd_sc_hd__and4_1 | 33 | 16 | 10 | 0 | 0 |
| sky130_fd_sc_hd__and4_2 | 39 | 18 | 10 | 0 | 0 |
| sky130_fd_sc_hd__and4_4 | 49 | 22 | 10 | 0 | 0 |
| sky130_fd_sc_hd__and4b_1 | 37 | 20 | 15 | 0 | 0 |
| sky130_fd_sc_hd__and4b_2 | 42 | 22 | 16 | 0 | 0 |
| sky130_fd_sc_hd__and4b_4 | 48 | 25 | 21 | 1 | 0 |
| sky130_fd_sc_hd__and4bb_1 | 43 | 24 | 21 | 0 | 0 |
| sky130_fd_sc_hd__and4bb_2 | 44 | 25 | 22 | 1 | 0 |
| sky130_fd_sc_hd__and4bb_4 | 58 | 29 | 24 | 1 | 0 |
| sky130_fd_sc_hd__buf_1 | 17 | 10 | 5 | 0 | 0 |
| sky130_fd_sc_hd__buf_2 | 24 | 12 | 5 | 0 | 0 |
| sky130_fd_sc_hd__buf_4 | 35 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hd__buf_6 | 53 | 22 | 8 | 0 | 0 |
| sky130_fd_sc_hd__buf_8 | 74 | 28 | 11 | 0 | 0 |
| sky130_fd_sc_hd__buf_12 | 98 | 38 | 16 | 0 | 0 |
| sky130_fd_sc_hd__buf_16 | 162 | 50 | 11 | 0 | 0 |
| sky130_fd_sc_hd__bufbuf_8 | 98 | 36 | 11 | 0 | 0 |
| sky130_fd_sc_hd__bufbuf_16 | 193 | 62 | 14 | 0 | 0 |
| sky130_fd_sc_hd__bufinv_8 | 98 | 33 | 7 | 0 | 0 |
| sky130_fd_sc_hd__bufinv_16 | 178 | 57 | 13 | 0 | 0 |
| sky130_fd_sc_hd__clkbuf_1 | 17 | 10 | 5 | 0 | 0 |
| sky130_fd_sc_hd__clkbuf_2 | 20 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hd__clkbuf_4 | 33 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hd__clkbuf_8 | 58 | 26 | 16 | 0 | 0 |
| sky130_fd_sc_hd__clkbuf_16 | 112 | 46 | 30 | 0 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | 40 | 18 | 8 | 1 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s15_2 | 42 | 20 | 12 | 0 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | 40 | 18 | 8 | 1 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | 42 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | 39 | 18 | 9 | 1 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s25_2 | 41 | 20 | 11 | 0 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 38 | 18 | 10 | 0 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | 44 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_1 | 15 | 8 | 3 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_2 | 22 | 10 | 3 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_4 | 39 | 15 | 5 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | 74 | 25 | 9 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_16 | 131 | 48 | 17 | 0 | 0 |
| sky130_fd_sc_hd__clkinvlp_2 | 18 | 8 | 3 | 0 | 0 |
| sky130_fd_sc_hd__clkinvlp_4 | 31 | 11 | 4 | 0 | 0 |
| sky130_fd_sc_hd__conb_1 | 14 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hd__decap_3 | 14 | 8 | 4 | 0 | 0 |
| sky130_fd_sc_hd__decap_4 | 16 | 8 | 4 | 2 | 2 |
| sky130_fd_sc_hd__decap_6 | 22 | 8 | 2 | 0 | 0 |
| sky130_fd_sc_hd__decap_8 | 28 | 8 | 2 | 0 | 0 |
| sky130_fd_sc_hd__decap_12 | 38 | 8 | 2 | 0 | 0 |
| sky130_fd_sc_hd__dfbbn_1 | 132 | 74 | 64 | 0 | 0 |
| sky130_fd_sc_hd__dfbbn_2 | 147 | 78 | 63 | 0 | 0 |
| sky130_fd_sc_hd__dfbbp_1 | 132 | 74 | 64 | 0 | 0 |
| sky130_fd_sc_hd__dfrbp_1 | 118 | 62 | 50 | 1 | 0 |
| sky130_fd_sc_hd__dfrbp_2 | 122 | 65 | 54 | 1 | 0 |
| sky130_fd_sc_hd__dfrtn_1 | 100 | 56 | 48 | 1 | 0 |
| sky130_fd_sc_hd__dfrtp_1 | 100 | 56 | 48 | 1 | 0 |
| sky130_fd_sc_hd__dfrtp_2 | 106 | 58 | 49 | 1 | 0 |
| sky130_fd_sc_hd__dfrtp_4 | 123 | 62 | 47 | 1 | 0 |
| sky130_fd_sc_hd__dfsbp_1 | 119 | 62 | 49 | 0 | 0 |
| sky130_fd_sc_hd__dfsbp_2 | 133 | 66 | 49 | 0 | 0 |
| sky130_fd_sc_hd__dfstp_1 | 105 | 58 | 49 | 0 | 0 |
| sky130_fd_sc_hd__dfstp_2 | 112 | 60 | 49 | 0 | 0 |
| sky130_fd_sc_hd__dfstp_4 | 126 | 66 | 53 | 0 | 0 |
| sky130_fd_sc_hd__dfxbp_1 | 106 | 55 | 42 | 0 | 0 |
| sky130_fd_sc_hd__dfxbp_2 | 119 | 59 | 42 | 0 | 0 |
| sky130_fd_sc_hd__dfxtp_1 | 88 | 48 | 38 | 0 | 0 |
| sky130_fd_sc_hd__dfxtp_2 | 93 | 50 | 39 | 0 | 0 |
| sky130_fd_sc_hd__dfxtp_4 | 108 | 54 | 39 | 0 | 0 |
| sky130_fd_sc_hd__diode_2 | 8 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__dlclkp_1 | 66 | 35 | 28 | 0 | 0 |
| sky130_fd_sc_hd__dlclkp_2 | 73 | 37 | 28 | 0 | 0 |
| sky130_fd_sc_hd__dlclkp_4 | 90 | 45 | 33 | 1 | 0 |
| sky130_fd_sc_hd__dlrbn_1 | 89 | 45 | 33 | 0 | 0 |
| sky130_fd_sc_hd__dlrbn_2 | 97 | 49 | 34 | 0 | 0 |
| sky130_fd_sc_hd__dlrbp_1 | 89 | 45 | 33 | 0 | 0 |
| sky130_fd_sc_hd__dlrbp_2 | 115 | 49 | 34 | 0 | 0 |
| sky130_fd_sc_hd__dlrtn_1 | 73 | 38 | 27 | 0 | 0 |
| sky130_fd_sc_hd__dlrtn_2 | 74 | 40 | 30 | 0 | 0 |
| sky130_fd_sc_hd__dlrtn_4 | 86 | 44 | 32 | 0 | 0 |
| sky130_fd_sc_hd__dlrtp_1 | 70 | 37 | 26 | 0 | 0 |
| sky130_fd_sc_hd__dlrtp_2 | 74 | 40 | 30 | 0 | 0 |
| sky130_fd_sc_hd__dlrtp_4 | 86 | 44 | 32 | 0 | 0 |
| sky130_fd_sc_hd__dlxbn_1 | 80 | 43 | 32 | 0 | 0 |
| sky130_fd_sc_hd__dlxbn_2 | 93 | 47 | 32 | 0 | 0 |
| sky130_fd_sc_hd__dlxbp_1 | 80 | 43 | 32 | 0 | 0 |
| sky130_fd_sc_hd__dlxtn_1 | 65 | 36 | 27 | 0 | 0 |
| sky130_fd_sc_hd__dlxtn_2 | 70 | 38 | 28 | 0 | 0 |
| sky130_fd_sc_hd__dlxtn_4 | 80 | 42 | 30 | 0 | 0 |
| sky130_fd_sc_hd__dlxtp_1 | 65 | 36 | 27 | 0 | 0 |
| sky130_fd_sc_hd__dlygate4sd1_1 | 31 | 18 | 15 | 0 | 0 |
| sky130_fd_sc_hd__dlygate4sd2_1 | 31 | 18 | 15 | 0 | 0 |
| sky130_fd_sc_hd__dlygate4sd3_1 | 32 | 18 | 16 | 2 | 1 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | 47 | 26 | 21 | 0 | 0 |
| sky130_fd_sc_hd__dlymetal6s4s_1 | 47 | 26 | 21 | 0 | 0 |
| sky130_fd_sc_hd__dlymetal6s6s_1 | 47 | 26 | 21 | 0 | 0 |
| sky130_fd_sc_hd__ebufn_1 | 32 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hd__ebufn_2 | 44 | 24 | 18 | 0 | 0 |
| sky130_fd_sc_hd__ebufn_4 | 67 | 32 | 23 | 0 | 0 |
| sky130_fd_sc_hd__ebufn_8 | 107 | 50 | 38 | 1 | 0 |
| sky130_fd_sc_hd__edfxbp_1 | 142 | 68 | 46 | 0 | 0 |
| sky130_fd_sc_hd__edfxtp_1 | 128 | 64 | 46 | 0 | 0 |
| sky130_fd_sc_hd__einvn_0 | 17 | 11 | 9 | 0 | 0 |
| sky130_fd_sc_hd__einvn_1 | 21 | 11 | 7 | 0 | 0 |
| sky130_fd_sc_hd__einvn_2 | 34 | 19 | 14 | 0 | 0 |
| sky130_fd_sc_hd__einvn_4 | 58 | 27 | 14 | 0 | 0 |
| sky130_fd_sc_hd__einvn_8 | 104 | 43 | 21 | 0 | 0 |
| sky130_fd_sc_hd__einvp_1 | 21 | 11 | 7 | 0 | 0 |
| sky130_fd_sc_hd__einvp_2 | 36 | 19 | 12 | 0 | 0 |
| sky130_fd_sc_hd__einvp_4 | 57 | 27 | 16 | 1 | 0 |
| sky130_fd_sc_hd__einvp_8 | 100 | 43 | 24 | 1 | 0 |
| sky130_fd_sc_hd__fa_1 | 82 | 50 | 46 | 0 | 0 |
| sky130_fd_sc_hd__fa_2 | 96 | 54 | 44 | 0 | 0 |
| sky130_fd_sc_hd__fa_4 | 124 | 62 | 45 | 0 | 0 |
| sky130_fd_sc_hd__fah_1 | 143 | 77 | 63 | 2 | 0 |
| sky130_fd_sc_hd__fahcin_1 | 145 | 73 | 55 | 1 | 0 |
| sky130_fd_sc_hd__fahcon_1 | 148 | 73 | 52 | 1 | 0 |
| sky130_fd_sc_hd__fill_1 | 2 | 2 | 2 | 0 | 0 |
| sky130_fd_sc_hd__fill_2 | 4 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__fill_4 | 8 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__fill_8 | 16 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__ha_1 | 54 | 25 | 16 | 0 | 0 |
| sky130_fd_sc_hd__ha_2 | 66 | 29 | 16 | 0 | 0 |
| sky130_fd_sc_hd__ha_4 | 111 | 46 | 26 | 0 | 0 |
| sky130_fd_sc_hd__inv_1 | 17 | 7 | 1 | 0 | 0 |
| sky130_fd_sc_hd__inv_2 | 22 | 9 | 1 | 0 | 0 |
| sky130_fd_sc_hd__inv_4 | 31 | 13 | 6 | 2 | 0 |
| sky130_fd_sc_hd__inv_6 | 42 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | 60 | 21 | 5 | 0 | 0 |
| sky130_fd_sc_hd__inv_12 | 88 | 29 | 7 | 0 | 0 |
| sky130_fd_sc_hd__inv_16 | 109 | 37 | 7 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_bleeder_1 | 18 | 5 | 2 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 18 | 11 | 6 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 22 | 14 | 10 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 36 | 19 | 12 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 64 | 32 | 22 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | 128 | 57 | 41 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 17 | 10 | 5 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 24 | 12 | 5 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 43 | 19 | 9 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 81 | 32 | 16 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 144 | 61 | 30 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | 17 | 9 | 4 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_4 | 20 | 9 | 4 | 2 | 2 |
| sky130_fd_sc_hd__lpflow_decapkapwr_6 | 28 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_8 | 36 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | 50 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | 22 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 28 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | 29 | 16 | 11 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 23 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 52 | 29 | 24 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 24 | 12 | 6 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 43 | 19 | 8 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 78 | 27 | 4 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 136 | 44 | 9 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 261 | 80 | 16 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | 209 | 84 | 46 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 100 | 42 | 14 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 103 | 43 | 13 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 117 | 47 | 13 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 108 | 40 | 8 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 100 | 42 | 14 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 103 | 43 | 13 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 117 | 47 | 13 | 0 | 0 |
| sky130_fd_sc_hd__macro_sparecell | 203 | 85 | 37 | 0 | 0 |
| sky130_fd_sc_hd__maj3_1 | 34 | 16 | 11 | 0 | 0 |
| sky130_fd_sc_hd__maj3_2 | 44 | 19 | 10 | 0 | 0 |
| sky130_fd_sc_hd__maj3_4 | 60 | 23 | 9 | 0 | 0 |
| sky130_fd_sc_hd__mux2_1 | 41 | 19 | 13 | 0 | 0 |
| sky130_fd_sc_hd__mux2_2 | 42 | 20 | 13 | 0 | 0 |
| sky130_fd_sc_hd__mux2_4 | 61 | 28 | 17 | 0 | 0 |
| sky130_fd_sc_hd__mux2_8 | 109 | 54 | 42 | 3 | 0 |
| sky130_fd_sc_hd__mux2i_1 | 45 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_2 | 53 | 30 | 26 | 0 | 0 |
| sky130_fd_sc_hd__mux2i_4 | 93 | 47 | 38 | 1 | 0 |
| sky130_fd_sc_hd__mux4_1 | 99 | 59 | 57 | 2 | 0 |
| sky130_fd_sc_hd__mux4_2 | 90 | 51 | 45 | 0 | 0 |
| sky130_fd_sc_hd__mux4_4 | 102 | 55 | 46 | 0 | 0 |
| sky130_fd_sc_hd__nand2_1 | 21 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hd__nand2_2 | 32 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hd__nand2_4 | 60 | 22 | 5 | 0 | 0 |
| sky130_fd_sc_hd__nand2_8 | 111 | 38 | 11 | 0 | 0 |
| sky130_fd_sc_hd__nand2b_1 | 22 | 12 | 8 | 0 | 0 |
| sky130_fd_sc_hd__nand2b_2 | 42 | 18 | 6 | 0 | 0 |
| sky130_fd_sc_hd__nand2b_4 | 75 | 27 | 7 | 0 | 0 |
| sky130_fd_sc_hd__nand3_1 | 25 | 11 | 4 | 0 | 0 |
| sky130_fd_sc_hd__nand3_2 | 51 | 21 | 8 | 0 | 0 |
| sky130_fd_sc_hd__nand3_4 | 90 | 33 | 12 | 0 | 0 |
| sky130_fd_sc_hd__nand3b_1 | 31 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hd__nand3b_2 | 48 | 24 | 14 | 0 | 0 |
| sky130_fd_sc_hd__nand3b_4 | 104 | 38 | 14 | 0 | 0 |
| sky130_fd_sc_hd__nand4_1 | 31 | 13 | 4 | 0 | 0 |
| sky130_fd_sc_hd__nand4_2 | 64 | 25 | 8 | 0 | 0 |
| sky130_fd_sc_hd__nand4_4 | 114 | 41 | 16 | 0 | 0 |
| sky130_fd_sc_hd__nand4b_1 | 37 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hd__nand4b_2 | 74 | 30 | 13 | 0 | 0 |
| sky130_fd_sc_hd__nand4b_4 | 130 | 46 | 16 | 0 | 0 |
| sky130_fd_sc_hd__nand4bb_1 | 44 | 21 | 14 | 0 | 0 |
| sky130_fd_sc_hd__nand4bb_2 | 79 | 35 | 20 | 0 | 0 |
| sky130_fd_sc_hd__nand4bb_4 | 133 | 52 | 29 | 1 | 0 |
| sky130_fd_sc_hd__nor2_1 | 20 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hd__nor2_2 | 32 | 14 | 4 | 0 | 0 |
| sky130_fd_sc_hd__nor2_4 | 61 | 22 | 4 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 114 | 38 | 8 | 0 | 0 |
| sky130_fd_sc_hd__nor2b_1 | 24 | 12 | 6 | 0 | 0 |
| sky130_fd_sc_hd__nor2b_2 | 43 | 19 | 8 | 0 | 0 |
| sky130_fd_sc_hd__nor2b_4 | 78 | 27 | 4 | 0 | 0 |
| sky130_fd_sc_hd__nor3_1 | 20 | 11 | 7 | 0 | 0 |
| sky130_fd_sc_hd__nor3_2 | 49 | 21 | 7 | 0 | 0 |
| sky130_fd_sc_hd__nor3_4 | 81 | 34 | 15 | 0 | 0 |
| sky130_fd_sc_hd__nor3b_1 | 27 | 14 | 9 | 0 | 0 |
| sky130_fd_sc_hd__nor3b_2 | 61 | 26 | 11 | 0 | 0 |
| sky130_fd_sc_hd__nor3b_4 | 88 | 35 | 13 | 0 | 0 |
| sky130_fd_sc_hd__nor4_1 | 24 | 13 | 9 | 0 | 0 |
| sky130_fd_sc_hd__nor4_2 | 62 | 26 | 9 | 0 | 0 |
| sky130_fd_sc_hd__nor4_4 | 116 | 41 | 7 | 0 | 0 |
| sky130_fd_sc_hd__nor4b_1 | 30 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hd__nor4b_2 | 72 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hd__nor4b_4 | 131 | 46 | 8 | 0 | 0 |
| sky130_fd_sc_hd__nor4bb_1 | 37 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hd__nor4bb_2 | 71 | 34 | 21 | 0 | 0 |
| sky130_fd_sc_hd__nor4bb_4 | 128 | 49 | 17 | 0 | 0 |
| sky130_fd_sc_hd__o2bb2a_1 | 37 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hd__o2bb2a_2 | 46 | 23 | 15 | 0 | 0 |
| sky130_fd_sc_hd__o2bb2a_4 | 93 | 43 | 24 | 0 | 0 |
| sky130_fd_sc_hd__o2bb2ai_1 | 43 | 18 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o2bb2ai_2 | 66 | 32 | 19 | 0 | 0 |
| sky130_fd_sc_hd__o2bb2ai_4 | 149 | 51 | 14 | 0 | 0 |
| sky130_fd_sc_hd__o21a_1 | 37 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hd__o21a_2 | 37 | 18 | 9 | 1 | 0 |
| sky130_fd_sc_hd__o21a_4 | 65 | 28 | 14 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_0 | 22 | 12 | 6 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_1 | 22 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_2 | 40 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o21ai_4 | 68 | 32 | 23 | 0 | 0 |
| sky130_fd_sc_hd__o21ba_1 | 42 | 20 | 13 | 0 | 0 |
| sky130_fd_sc_hd__o21ba_2 | 41 | 21 | 14 | 0 | 0 |
| sky130_fd_sc_hd__o21ba_4 | 74 | 33 | 17 | 0 | 0 |
| sky130_fd_sc_hd__o21bai_1 | 33 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hd__o21bai_2 | 55 | 24 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o21bai_4 | 101 | 36 | 9 | 0 | 0 |
| sky130_fd_sc_hd__o22a_1 | 41 | 18 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o22a_2 | 47 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o22a_4 | 80 | 36 | 21 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_1 | 27 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_2 | 65 | 25 | 5 | 0 | 0 |
| sky130_fd_sc_hd__o22ai_4 | 92 | 42 | 27 | 0 | 0 |
| sky130_fd_sc_hd__o31a_1 | 36 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o31a_2 | 43 | 19 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o31a_4 | 76 | 38 | 26 | 0 | 0 |
| sky130_fd_sc_hd__o31ai_1 | 33 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hd__o31ai_2 | 62 | 25 | 7 | 0 | 0 |
| sky130_fd_sc_hd__o31ai_4 | 108 | 41 | 17 | 0 | 0 |
| sky130_fd_sc_hd__o32a_1 | 41 | 19 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o32a_2 | 51 | 21 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o32a_4 | 105 | 43 | 23 | 1 | 0 |
| sky130_fd_sc_hd__o32ai_1 | 38 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o32ai_2 | 77 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hd__o32ai_4 | 142 | 51 | 16 | 0 | 0 |
| sky130_fd_sc_hd__o41a_1 | 47 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o41a_2 | 59 | 22 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o41a_4 | 111 | 41 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o41ai_1 | 38 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hd__o41ai_2 | 86 | 33 | 7 | 0 | 0 |
| sky130_fd_sc_hd__o41ai_4 | 151 | 53 | 12 | 0 | 0 |
| sky130_fd_sc_hd__o211a_1 | 48 | 19 | 6 | 0 | 0 |
| sky130_fd_sc_hd__o211a_2 | 43 | 20 | 11 | 0 | 0 |
| sky130_fd_sc_hd__o211a_4 | 73 | 32 | 18 | 2 | 0 |
| sky130_fd_sc_hd__o211ai_1 | 36 | 14 | 6 | 0 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 56 | 26 | 12 | 0 | 0 |
| sky130_fd_sc_hd__o211ai_4 | 84 | 42 | 35 | 0 | 0 |
| sky130_fd_sc_hd__o221a_1 | 49 | 21 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o221a_2 | 51 | 23 | 12 | 0 | 0 |
| sky130_fd_sc_hd__o221a_4 | 89 | 41 | 25 | 0 | 0 |
| sky130_fd_sc_hd__o221ai_1 | 40 | 18 | 11 | 0 | 0 |
| sky130_fd_sc_hd__o221ai_2 | 67 | 32 | 20 | 0 | 0 |
| sky130_fd_sc_hd__o221ai_4 | 124 | 52 | 29 | 0 | 0 |
| sky130_fd_sc_hd__o311a_1 | 45 | 19 | 9 | 0 | 0 |
| sky130_fd_sc_hd__o311a_2 | 52 | 21 | 9 | 0 | 0 |
| sky130_fd_sc_hd__o311a_4 | 96 | 42 | 23 | 1 | 0 |
| sky130_fd_sc_hd__o311ai_0 | 32 | 16 | 10 | 0 | 0 |
| sky130_fd_sc_hd__o311ai_1 | 37 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o311ai_2 | 73 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hd__o311ai_4 | 126 | 51 | 24 | 0 | 0 |
| sky130_fd_sc_hd__o2111a_1 | 48 | 20 | 10 | 1 | 0 |
| sky130_fd_sc_hd__o2111a_2 | 54 | 22 | 9 | 0 | 0 |
| sky130_fd_sc_hd__o2111a_4 | 82 | 38 | 25 | 1 | 0 |
| sky130_fd_sc_hd__o2111ai_1 | 34 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hd__o2111ai_2 | 67 | 31 | 16 | 0 | 0 |
| sky130_fd_sc_hd__o2111ai_4 | 121 | 51 | 26 | 0 | 0 |
| sky130_fd_sc_hd__or2_0 | 20 | 12 | 10 | 0 | 0 |
| sky130_fd_sc_hd__or2_1 | 23 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hd__or2_2 | 24 | 14 | 10 | 0 | 0 |
| sky130_fd_sc_hd__or2_4 | 42 | 18 | 7 | 0 | 0 |
| sky130_fd_sc_hd__or2b_1 | 29 | 16 | 11 | 0 | 0 |
| sky130_fd_sc_hd__or2b_2 | 36 | 18 | 11 | 0 | 0 |
| sky130_fd_sc_hd__or2b_4 | 52 | 22 | 9 | 0 | 0 |
| sky130_fd_sc_hd__or3_1 | 24 | 14 | 10 | 0 | 0 |
| sky130_fd_sc_hd__or3_2 | 31 | 16 | 10 | 0 | 0 |
| sky130_fd_sc_hd__or3_4 | 56 | 20 | 6 | 0 | 0 |
| sky130_fd_sc_hd__or3b_1 | 33 | 19 | 15 | 0 | 0 |
| sky130_fd_sc_hd__or3b_2 | 31 | 19 | 17 | 0 | 0 |
| sky130_fd_sc_hd__or3b_4 | 42 | 23 | 19 | 0 | 0 |
| sky130_fd_sc_hd__or4_1 | 28 | 16 | 12 | 0 | 0 |
| sky130_fd_sc_hd__or4_2 | 35 | 18 | 12 | 0 | 0 |
| sky130_fd_sc_hd__or4_4 | 51 | 22 | 12 | 0 | 0 |
| sky130_fd_sc_hd__or4b_1 | 37 | 21 | 17 | 0 | 0 |
| sky130_fd_sc_hd__or4b_2 | 35 | 21 | 19 | 0 | 0 |
| sky130_fd_sc_hd__or4b_4 | 60 | 27 | 17 | 0 | 0 |
| sky130_fd_sc_hd__or4bb_1 | 42 | 24 | 20 | 0 | 0 |
| sky130_fd_sc_hd__or4bb_2 | 49 | 26 | 20 | 0 | 0 |
| sky130_fd_sc_hd__or4bb_4 | 63 | 30 | 21 | 0 | 0 |
| sky130_fd_sc_hd__probe_p_8 | 84 | 33 | 11 | 0 | 0 |
| sky130_fd_sc_hd__probec_p_8 | 100 | 43 | 15 | 0 | 0 |
| sky130_fd_sc_hd__sdfbbn_1 | 157 | 86 | 73 | 0 | 0 |
| sky130_fd_sc_hd__sdfbbn_2 | 171 | 90 | 73 | 0 | 0 |
| sky130_fd_sc_hd__sdfbbp_1 | 157 | 86 | 73 | 0 | 0 |
| sky130_fd_sc_hd__sdfrbp_1 | 138 | 74 | 63 | 0 | 0 |
| sky130_fd_sc_hd__sdfrbp_2 | 143 | 76 | 65 | 0 | 0 |
| sky130_fd_sc_hd__sdfrtn_1 | 122 | 67 | 59 | 0 | 0 |
| sky130_fd_sc_hd__sdfrtp_1 | 122 | 67 | 59 | 0 | 0 |
| sky130_fd_sc_hd__sdfrtp_2 | 128 | 69 | 60 | 0 | 0 |
| sky130_fd_sc_hd__sdfrtp_4 | 139 | 73 | 62 | 0 | 0 |
| sky130_fd_sc_hd__sdfsbp_1 | 147 | 80 | 70 | 0 | 0 |
| sky130_fd_sc_hd__sdfsbp_2 | 159 | 84 | 71 | 0 | 0 |
| sky130_fd_sc_hd__sdfstp_1 | 131 | 76 | 71 | 0 | 0 |
| sky130_fd_sc_hd__sdfstp_2 | 144 | 78 | 70 | 0 | 0 |
| sky130_fd_sc_hd__sdfstp_4 | 153 | 82 | 71 | 1 | 0 |
| sky130_fd_sc_hd__sdfxbp_1 | 125 | 66 | 52 | 0 | 0 |
| sky130_fd_sc_hd__sdfxbp_2 | 139 | 70 | 53 | 0 | 0 |
| sky130_fd_sc_hd__sdfxtp_1 | 108 | 59 | 49 | 0 | 0 |
| sky130_fd_sc_hd__sdfxtp_2 | 115 | 61 | 49 | 0 | 0 |
| sky130_fd_sc_hd__sdfxtp_4 | 128 | 65 | 50 | 0 | 0 |
| sky130_fd_sc_hd__sdlclkp_1 | 72 | 42 | 38 | 1 | 0 |
| sky130_fd_sc_hd__sdlclkp_2 | 79 | 44 | 38 | 2 | 0 |
| sky130_fd_sc_hd__sdlclkp_4 | 91 | 50 | 42 | 5 | 0 |
| sky130_fd_sc_hd__sedfxbp_1 | 170 | 82 | 56 | 0 | 0 |
| sky130_fd_sc_hd__sedfxbp_2 | 184 | 86 | 56 | 0 | 0 |
| sky130_fd_sc_hd__sedfxtp_1 | 156 | 78 | 56 | 0 | 0 |
| sky130_fd_sc_hd__sedfxtp_2 | 163 | 80 | 56 | 0 | 0 |
| sky130_fd_sc_hd__sedfxtp_4 | 177 | 84 | 56 | 0 | 0 |
| sky130_fd_sc_hd__tap_1 | 5 | 4 | 3 | 0 | 0 |
| sky130_fd_sc_hd__tap_2 | 10 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hd__tapvgnd2_1 | 6 | 5 | 4 | 0 | 0 |
| sky130_fd_sc_hd__tapvgnd_1 | 6 | 5 | 4 | 0 | 0 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 5 | 4 | 3 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 35 | 17 | 9 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_2 | 72 | 34 | 20 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_4 | 139 | 55 | 25 | 0 | 0 |
| sky130_fd_sc_hd__xnor3_1 | 86 | 47 | 41 | 0 | 0 |
| sky130_fd_sc_hd__xnor3_2 | 92 | 49 | 42 | 0 | 0 |
| sky130_fd_sc_hd__xnor3_4 | 104 | 53 | 44 | 0 | 0 |
| sky130_fd_sc_hd__xor2_1 | 37 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hd__xor2_2 | 72 | 37 | 24 | 0 | 0 |
| sky130_fd_sc_hd__xor2_4 | 137 | 56 | 26 | 0 | 0 |
| sky130_fd_sc_hd__xor3_1 | 89 | 47 | 40 | 0 | 0 |
| sky130_fd_sc_hd__xor3_2 | 93 | 49 | 42 | 0 | 0 |
| sky130_fd_sc_hd__xor3_4 | 103 | 53 | 45 | 0 | 0 |

## Cuts per layer pair (all cells)

| cut | lower | cuts | connections | single | single with room (kit) | single with room (relaxed) |
|---|---|---|---|---|---|---|
| licon1 | poly | 3881 | 2788 | 2372 | 5 | 4 |
| licon1 | sd | 14189 | 9270 | 5214 | 64 | 7 |
| licon1 | tap | 76 | 49 | 24 | 0 | 0 |
| mcon | li1 | 11775 | 1681 | 760 | 0 | 0 |
| via | met1 | 8 | 4 | 0 | 0 | 0 |
| via2 | met2 | 8 | 4 | 0 | 0 | 0 |
| via3 | met3 | 10 | 5 | 0 | 0 | 0 |
| via4 | met4 | 6 | 5 | 4 | 0 | 0 |

## Relaxed-rule deck (warnings, not sign-off): places below kit + margin per rule

| rule | kit + margin (um) | places | cells | of which below the kit value (errors) | least distance (um) |
|---|---|---|---|---|---|
| licon.5a | 0.06 | 6261 | 425 | 0 | 0.040 |
| licon.8 | 0.07 | 4749 | 366 | 0 | 0.050 |
| licon.11a | 0.08 | 19516 | 426 | 0 | 0.050 |
| licon.14 | 0.21 | 1888 | 384 | 0 | 0.190 |
| m1.4 | 0.06 | 1716 | 131 | 0 | 0.030 |
| via.4a | 0.085 | 12 | 2 | 0 | 0.055 |
| li.3 | 0.2 | 6850 | 432 | 0 | 0.170 |
| m1.2 | 0.17 | 387 | 102 | 0 | 0.140 |
| poly.2 | 0.24 | 1776 | 347 | 0 | 0.210 |
| difftap.3 | 0.3 | 767 | 268 | 0 | 0.270 |

## Relaxed-rule deck: places below kit + margin per cell (cells with any; every place is in the JSON)

| cell | licon.5a | licon.8 | licon.11a | licon.14 | m1.4 | via.4a | li.3 | m1.2 | poly.2 | difftap.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | 8 | 10 | 19 | 1 | 0 | 0 | 15 | 0 | 5 | 0 |
| sky130_fd_sc_hd__a2bb2o_2 | 10 | 9 | 26 | 1 | 0 | 0 | 16 | 0 | 5 | 1 |
| sky130_fd_sc_hd__a2bb2o_4 | 12 | 6 | 91 | 8 | 4 | 0 | 12 | 0 | 5 | 1 |
| sky130_fd_sc_hd__a2bb2oi_1 | 13 | 8 | 21 | 5 | 0 | 0 | 11 | 0 | 3 | 0 |
| sky130_fd_sc_hd__a2bb2oi_2 | 11 | 4 | 65 | 6 | 0 | 0 | 16 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a2bb2oi_4 | 19 | 3 | 138 | 6 | 0 | 0 | 14 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a21bo_1 | 18 | 10 | 24 | 3 | 0 | 0 | 14 | 0 | 3 | 2 |
| sky130_fd_sc_hd__a21bo_2 | 13 | 8 | 27 | 5 | 0 | 0 | 15 | 0 | 2 | 3 |
| sky130_fd_sc_hd__a21bo_4 | 22 | 8 | 45 | 6 | 0 | 0 | 20 | 0 | 3 | 1 |
| sky130_fd_sc_hd__a21boi_0 | 8 | 10 | 16 | 3 | 0 | 0 | 8 | 0 | 3 | 1 |
| sky130_fd_sc_hd__a21boi_1 | 13 | 9 | 20 | 2 | 0 | 0 | 13 | 0 | 3 | 1 |
| sky130_fd_sc_hd__a21boi_2 | 13 | 8 | 33 | 5 | 0 | 0 | 14 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a21boi_4 | 23 | 10 | 60 | 5 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a21o_1 | 13 | 5 | 20 | 4 | 0 | 0 | 13 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a21o_2 | 10 | 3 | 23 | 4 | 0 | 0 | 9 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a21o_4 | 20 | 6 | 52 | 5 | 0 | 0 | 19 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a21oi_1 | 8 | 4 | 15 | 3 | 0 | 0 | 6 | 0 | 1 | 0 |
| sky130_fd_sc_hd__a21oi_2 | 14 | 8 | 29 | 4 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hd__a21oi_4 | 19 | 8 | 60 | 4 | 0 | 0 | 8 | 0 | 2 | 0 |
| sky130_fd_sc_hd__a22o_1 | 14 | 6 | 19 | 5 | 0 | 0 | 9 | 0 | 3 | 2 |
| sky130_fd_sc_hd__a22o_2 | 14 | 7 | 27 | 5 | 0 | 0 | 11 | 0 | 3 | 1 |
| sky130_fd_sc_hd__a22o_4 | 7 | 8 | 66 | 7 | 0 | 0 | 14 | 0 | 5 | 1 |
| sky130_fd_sc_hd__a22oi_1 | 9 | 5 | 14 | 4 | 0 | 0 | 13 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a22oi_2 | 16 | 2 | 52 | 4 | 0 | 0 | 6 | 0 | 0 | 2 |
| sky130_fd_sc_hd__a22oi_4 | 19 | 0 | 116 | 4 | 0 | 0 | 9 | 0 | 0 | 1 |
| sky130_fd_sc_hd__a31o_1 | 7 | 10 | 10 | 5 | 0 | 0 | 10 | 0 | 4 | 0 |
| sky130_fd_sc_hd__a31o_2 | 5 | 7 | 21 | 5 | 0 | 0 | 16 | 0 | 4 | 0 |
| sky130_fd_sc_hd__a31o_4 | 9 | 13 | 51 | 7 | 0 | 0 | 17 | 0 | 4 | 1 |
| sky130_fd_sc_hd__a31oi_1 | 9 | 6 | 15 | 4 | 0 | 0 | 11 | 0 | 2 | 0 |
| sky130_fd_sc_hd__a31oi_2 | 10 | 4 | 35 | 8 | 0 | 0 | 16 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a31oi_4 | 5 | 3 | 87 | 16 | 0 | 0 | 18 | 0 | 1 | 1 |
| sky130_fd_sc_hd__a32o_1 | 9 | 11 | 7 | 6 | 0 | 0 | 15 | 0 | 3 | 0 |
| sky130_fd_sc_hd__a32o_2 | 14 | 7 | 32 | 6 | 0 | 0 | 17 | 0 | 4 | 1 |
| sky130_fd_sc_hd__a32o_4 | 12 | 15 | 64 | 8 | 0 | 0 | 17 | 0 | 0 | 2 |
| sky130_fd_sc_hd__a32oi_1 | 8 | 6 | 19 | 5 | 0 | 0 | 12 | 0 | 4 | 0 |
| sky130_fd_sc_hd__a32oi_2 | 13 | 20 | 49 | 5 | 0 | 0 | 26 | 0 | 3 | 1 |
| sky130_fd_sc_hd__a32oi_4 | 9 | 7 | 100 | 5 | 0 | 0 | 16 | 0 | 0 | 2 |
| sky130_fd_sc_hd__a41o_1 | 12 | 9 | 20 | 6 | 0 | 0 | 14 | 0 | 4 | 1 |
| sky130_fd_sc_hd__a41o_2 | 14 | 8 | 32 | 6 | 0 | 0 | 17 | 0 | 5 | 2 |
| sky130_fd_sc_hd__a41o_4 | 14 | 27 | 80 | 7 | 0 | 0 | 20 | 0 | 3 | 3 |
| sky130_fd_sc_hd__a41oi_1 | 5 | 8 | 10 | 5 | 0 | 0 | 17 | 0 | 1 | 0 |
| sky130_fd_sc_hd__a41oi_2 | 10 | 25 | 56 | 6 | 0 | 0 | 15 | 0 | 4 | 2 |
| sky130_fd_sc_hd__a41oi_4 | 8 | 9 | 99 | 5 | 0 | 0 | 15 | 0 | 0 | 1 |
| sky130_fd_sc_hd__a211o_1 | 15 | 7 | 21 | 5 | 0 | 0 | 17 | 0 | 3 | 1 |
| sky130_fd_sc_hd__a211o_2 | 20 | 6 | 27 | 5 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a211o_4 | 17 | 12 | 43 | 7 | 0 | 0 | 13 | 0 | 4 | 1 |
| sky130_fd_sc_hd__a211oi_1 | 8 | 6 | 17 | 4 | 0 | 0 | 11 | 0 | 3 | 0 |
| sky130_fd_sc_hd__a211oi_2 | 17 | 3 | 54 | 4 | 0 | 0 | 14 | 0 | 0 | 2 |
| sky130_fd_sc_hd__a211oi_4 | 23 | 23 | 73 | 6 | 4 | 0 | 14 | 0 | 4 | 0 |
| sky130_fd_sc_hd__a221o_1 | 10 | 9 | 22 | 6 | 0 | 0 | 14 | 0 | 4 | 2 |
| sky130_fd_sc_hd__a221o_2 | 9 | 8 | 30 | 6 | 0 | 0 | 14 | 0 | 4 | 2 |
| sky130_fd_sc_hd__a221o_4 | 18 | 0 | 91 | 8 | 4 | 0 | 16 | 0 | 3 | 3 |
| sky130_fd_sc_hd__a221oi_1 | 9 | 7 | 17 | 5 | 0 | 0 | 14 | 0 | 3 | 2 |
| sky130_fd_sc_hd__a221oi_2 | 11 | 9 | 50 | 7 | 0 | 0 | 19 | 0 | 5 | 1 |
| sky130_fd_sc_hd__a221oi_4 | 13 | 5 | 106 | 7 | 0 | 0 | 15 | 0 | 3 | 1 |
| sky130_fd_sc_hd__a222oi_1 | 12 | 9 | 29 | 6 | 0 | 0 | 21 | 0 | 4 | 0 |
| sky130_fd_sc_hd__a311o_1 | 6 | 10 | 16 | 6 | 0 | 0 | 19 | 0 | 3 | 0 |
| sky130_fd_sc_hd__a311o_2 | 8 | 10 | 21 | 6 | 0 | 0 | 21 | 0 | 2 | 0 |
| sky130_fd_sc_hd__a311o_4 | 12 | 16 | 79 | 9 | 0 | 0 | 42 | 0 | 3 | 1 |
| sky130_fd_sc_hd__a311oi_1 | 8 | 8 | 16 | 5 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hd__a311oi_2 | 12 | 8 | 55 | 5 | 0 | 0 | 17 | 0 | 0 | 2 |
| sky130_fd_sc_hd__a311oi_4 | 11 | 4 | 107 | 20 | 0 | 0 | 22 | 0 | 1 | 2 |
| sky130_fd_sc_hd__a2111o_1 | 8 | 2 | 17 | 6 | 0 | 0 | 13 | 0 | 2 | 1 |
| sky130_fd_sc_hd__a2111o_2 | 17 | 0 | 23 | 6 | 0 | 0 | 13 | 0 | 4 | 0 |
| sky130_fd_sc_hd__a2111o_4 | 23 | 2 | 79 | 7 | 0 | 0 | 18 | 0 | 1 | 3 |
| sky130_fd_sc_hd__a2111oi_0 | 7 | 11 | 9 | 1 | 0 | 0 | 10 | 0 | 5 | 0 |
| sky130_fd_sc_hd__a2111oi_1 | 4 | 3 | 13 | 5 | 0 | 0 | 10 | 0 | 2 | 0 |
| sky130_fd_sc_hd__a2111oi_2 | 17 | 2 | 34 | 7 | 0 | 0 | 14 | 0 | 4 | 1 |
| sky130_fd_sc_hd__a2111oi_4 | 26 | 0 | 109 | 5 | 0 | 0 | 23 | 0 | 3 | 2 |
| sky130_fd_sc_hd__and2_0 | 6 | 3 | 10 | 1 | 0 | 0 | 7 | 0 | 2 | 0 |
| sky130_fd_sc_hd__and2_1 | 2 | 0 | 8 | 2 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hd__and2_2 | 2 | 0 | 10 | 2 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hd__and2_4 | 12 | 3 | 33 | 3 | 0 | 0 | 11 | 0 | 1 | 0 |
| sky130_fd_sc_hd__and2b_1 | 7 | 2 | 11 | 1 | 0 | 0 | 9 | 0 | 2 | 1 |
| sky130_fd_sc_hd__and2b_2 | 7 | 1 | 17 | 1 | 0 | 0 | 11 | 0 | 2 | 1 |
| sky130_fd_sc_hd__and2b_4 | 13 | 3 | 20 | 4 | 0 | 0 | 12 | 0 | 2 | 0 |
| sky130_fd_sc_hd__and3_1 | 7 | 7 | 10 | 3 | 0 | 0 | 7 | 0 | 4 | 1 |
| sky130_fd_sc_hd__and3_2 | 8 | 5 | 17 | 2 | 0 | 0 | 9 | 0 | 4 | 0 |
| sky130_fd_sc_hd__and3_4 | 9 | 5 | 33 | 4 | 0 | 0 | 11 | 0 | 2 | 0 |
| sky130_fd_sc_hd__and3b_1 | 11 | 9 | 14 | 3 | 0 | 0 | 12 | 0 | 4 | 3 |
| sky130_fd_sc_hd__and3b_2 | 12 | 8 | 21 | 2 | 0 | 0 | 12 | 0 | 4 | 2 |
| sky130_fd_sc_hd__and3b_4 | 13 | 7 | 22 | 5 | 0 | 0 | 13 | 0 | 3 | 0 |
| sky130_fd_sc_hd__and4_1 | 7 | 7 | 9 | 1 | 0 | 0 | 13 | 0 | 2 | 0 |
| sky130_fd_sc_hd__and4_2 | 6 | 7 | 11 | 1 | 0 | 0 | 12 | 0 | 1 | 0 |
| sky130_fd_sc_hd__and4_4 | 8 | 6 | 37 | 5 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hd__and4b_1 | 8 | 11 | 15 | 1 | 0 | 0 | 15 | 0 | 5 | 1 |
| sky130_fd_sc_hd__and4b_2 | 7 | 10 | 18 | 1 | 0 | 0 | 14 | 0 | 5 | 1 |
| sky130_fd_sc_hd__and4b_4 | 6 | 9 | 24 | 6 | 0 | 0 | 13 | 0 | 2 | 0 |
| sky130_fd_sc_hd__and4bb_1 | 10 | 16 | 13 | 4 | 0 | 0 | 14 | 0 | 6 | 2 |
| sky130_fd_sc_hd__and4bb_2 | 6 | 11 | 20 | 3 | 0 | 0 | 14 | 0 | 5 | 1 |
| sky130_fd_sc_hd__and4bb_4 | 8 | 14 | 24 | 5 | 0 | 0 | 21 | 0 | 6 | 0 |
| sky130_fd_sc_hd__buf_1 | 6 | 3 | 12 | 0 | 0 | 0 | 5 | 0 | 1 | 0 |
| sky130_fd_sc_hd__buf_2 | 8 | 2 | 17 | 1 | 0 | 0 | 8 | 0 | 1 | 0 |
| sky130_fd_sc_hd__buf_4 | 9 | 4 | 33 | 2 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hd__buf_6 | 9 | 6 | 55 | 3 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hd__buf_8 | 9 | 26 | 71 | 2 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hd__buf_12 | 3 | 28 | 102 | 2 | 0 | 0 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hd__buf_16 | 8 | 66 | 178 | 2 | 0 | 0 | 17 | 0 | 0 | 0 |
| sky130_fd_sc_hd__bufbuf_8 | 16 | 22 | 98 | 3 | 0 | 0 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hd__bufbuf_16 | 18 | 68 | 210 | 4 | 0 | 0 | 15 | 0 | 0 | 2 |
| sky130_fd_sc_hd__bufinv_8 | 18 | 28 | 98 | 3 | 0 | 0 | 9 | 0 | 0 | 2 |
| sky130_fd_sc_hd__bufinv_16 | 8 | 68 | 200 | 3 | 0 | 0 | 16 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkbuf_1 | 6 | 3 | 12 | 0 | 0 | 0 | 5 | 0 | 1 | 0 |
| sky130_fd_sc_hd__clkbuf_2 | 5 | 1 | 12 | 0 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hd__clkbuf_4 | 4 | 7 | 25 | 0 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hd__clkbuf_8 | 5 | 0 | 53 | 0 | 0 | 0 | 5 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkbuf_16 | 5 | 0 | 105 | 0 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | 13 | 2 | 13 | 3 | 0 | 0 | 8 | 0 | 2 | 2 |
| sky130_fd_sc_hd__clkdlybuf4s15_2 | 12 | 12 | 12 | 2 | 0 | 0 | 14 | 0 | 0 | 2 |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | 13 | 5 | 13 | 3 | 0 | 0 | 8 | 0 | 2 | 2 |
| sky130_fd_sc_hd__clkdlybuf4s18_2 | 12 | 14 | 15 | 3 | 0 | 0 | 9 | 0 | 0 | 2 |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | 9 | 10 | 12 | 3 | 0 | 0 | 11 | 0 | 1 | 2 |
| sky130_fd_sc_hd__clkdlybuf4s25_2 | 12 | 5 | 17 | 5 | 0 | 0 | 13 | 0 | 1 | 2 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 9 | 8 | 17 | 3 | 0 | 0 | 12 | 0 | 1 | 2 |
| sky130_fd_sc_hd__clkdlybuf4s50_2 | 12 | 7 | 20 | 3 | 0 | 0 | 17 | 0 | 2 | 2 |
| sky130_fd_sc_hd__clkinv_1 | 3 | 1 | 10 | 0 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_2 | 6 | 6 | 16 | 0 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_4 | 0 | 16 | 32 | 0 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_8 | 6 | 0 | 64 | 0 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinv_16 | 19 | 0 | 124 | 0 | 8 | 0 | 14 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinvlp_2 | 5 | 0 | 8 | 1 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__clkinvlp_4 | 8 | 0 | 28 | 0 | 0 | 0 | 5 | 0 | 2 | 0 |
| sky130_fd_sc_hd__conb_1 | 0 | 8 | 0 | 0 | 0 | 0 | 3 | 0 | 1 | 0 |
| sky130_fd_sc_hd__decap_3 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hd__decap_4 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hd__decap_6 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hd__decap_8 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hd__decap_12 | 6 | 0 | 6 | 0 | 0 | 0 | 1 | 0 | 1 | 0 |
| sky130_fd_sc_hd__dfbbn_1 | 29 | 34 | 50 | 8 | 20 | 0 | 43 | 6 | 15 | 7 |
| sky130_fd_sc_hd__dfbbn_2 | 33 | 32 | 61 | 8 | 20 | 0 | 43 | 6 | 15 | 6 |
| sky130_fd_sc_hd__dfbbp_1 | 28 | 33 | 49 | 8 | 20 | 0 | 42 | 6 | 15 | 6 |
| sky130_fd_sc_hd__dfrbp_1 | 24 | 29 | 45 | 6 | 19 | 0 | 35 | 2 | 15 | 2 |
| sky130_fd_sc_hd__dfrbp_2 | 24 | 30 | 49 | 5 | 19 | 0 | 39 | 2 | 15 | 2 |
| sky130_fd_sc_hd__dfrtn_1 | 17 | 29 | 34 | 5 | 19 | 0 | 32 | 2 | 14 | 1 |
| sky130_fd_sc_hd__dfrtp_1 | 17 | 29 | 34 | 5 | 19 | 0 | 32 | 2 | 14 | 1 |
| sky130_fd_sc_hd__dfrtp_2 | 18 | 29 | 41 | 5 | 19 | 0 | 33 | 2 | 14 | 1 |
| sky130_fd_sc_hd__dfrtp_4 | 20 | 28 | 61 | 5 | 19 | 0 | 35 | 2 | 14 | 2 |
| sky130_fd_sc_hd__dfsbp_1 | 34 | 26 | 50 | 5 | 16 | 0 | 34 | 2 | 17 | 8 |
| sky130_fd_sc_hd__dfsbp_2 | 35 | 26 | 76 | 5 | 16 | 0 | 32 | 2 | 17 | 8 |
| sky130_fd_sc_hd__dfstp_1 | 24 | 27 | 40 | 5 | 16 | 0 | 32 | 2 | 17 | 6 |
| sky130_fd_sc_hd__dfstp_2 | 25 | 25 | 56 | 5 | 16 | 0 | 28 | 2 | 17 | 6 |
| sky130_fd_sc_hd__dfstp_4 | 25 | 37 | 62 | 5 | 16 | 0 | 31 | 2 | 16 | 6 |
| sky130_fd_sc_hd__dfxbp_1 | 28 | 26 | 54 | 6 | 12 | 0 | 29 | 4 | 11 | 5 |
| sky130_fd_sc_hd__dfxbp_2 | 28 | 25 | 72 | 6 | 12 | 0 | 29 | 4 | 11 | 3 |
| sky130_fd_sc_hd__dfxtp_1 | 20 | 26 | 43 | 5 | 12 | 0 | 26 | 4 | 11 | 3 |
| sky130_fd_sc_hd__dfxtp_2 | 18 | 25 | 51 | 5 | 12 | 0 | 28 | 4 | 11 | 3 |
| sky130_fd_sc_hd__dfxtp_4 | 12 | 23 | 62 | 5 | 12 | 0 | 31 | 0 | 8 | 3 |
| sky130_fd_sc_hd__diode_2 | 4 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__dlclkp_1 | 17 | 16 | 24 | 4 | 4 | 0 | 20 | 0 | 9 | 3 |
| sky130_fd_sc_hd__dlclkp_2 | 19 | 15 | 27 | 4 | 4 | 0 | 20 | 0 | 9 | 3 |
| sky130_fd_sc_hd__dlclkp_4 | 21 | 16 | 46 | 5 | 8 | 0 | 24 | 0 | 9 | 4 |
| sky130_fd_sc_hd__dlrbn_1 | 26 | 19 | 41 | 6 | 8 | 0 | 25 | 2 | 9 | 6 |
| sky130_fd_sc_hd__dlrbn_2 | 27 | 19 | 58 | 5 | 8 | 0 | 28 | 2 | 10 | 6 |
| sky130_fd_sc_hd__dlrbp_1 | 26 | 20 | 45 | 5 | 8 | 0 | 24 | 2 | 10 | 5 |
| sky130_fd_sc_hd__dlrbp_2 | 27 | 22 | 60 | 5 | 8 | 0 | 26 | 2 | 10 | 5 |
| sky130_fd_sc_hd__dlrtn_1 | 18 | 19 | 35 | 5 | 8 | 0 | 23 | 2 | 8 | 4 |
| sky130_fd_sc_hd__dlrtn_2 | 21 | 21 | 38 | 5 | 8 | 0 | 20 | 2 | 10 | 4 |
| sky130_fd_sc_hd__dlrtn_4 | 22 | 19 | 53 | 5 | 8 | 0 | 21 | 2 | 9 | 4 |
| sky130_fd_sc_hd__dlrtp_1 | 16 | 19 | 34 | 5 | 8 | 0 | 25 | 2 | 8 | 3 |
| sky130_fd_sc_hd__dlrtp_2 | 21 | 21 | 41 | 5 | 8 | 0 | 23 | 2 | 10 | 3 |
| sky130_fd_sc_hd__dlrtp_4 | 22 | 19 | 53 | 5 | 8 | 0 | 20 | 2 | 9 | 4 |
| sky130_fd_sc_hd__dlxbn_1 | 24 | 18 | 44 | 4 | 8 | 0 | 27 | 2 | 9 | 6 |
| sky130_fd_sc_hd__dlxbn_2 | 26 | 17 | 58 | 4 | 8 | 0 | 24 | 2 | 9 | 6 |
| sky130_fd_sc_hd__dlxbp_1 | 23 | 19 | 44 | 4 | 8 | 0 | 27 | 2 | 9 | 6 |
| sky130_fd_sc_hd__dlxtn_1 | 18 | 18 | 33 | 3 | 8 | 0 | 23 | 2 | 9 | 4 |
| sky130_fd_sc_hd__dlxtn_2 | 18 | 16 | 41 | 3 | 8 | 0 | 18 | 2 | 8 | 4 |
| sky130_fd_sc_hd__dlxtn_4 | 18 | 16 | 50 | 3 | 8 | 0 | 19 | 2 | 8 | 2 |
| sky130_fd_sc_hd__dlxtp_1 | 18 | 18 | 36 | 4 | 8 | 0 | 20 | 2 | 8 | 4 |
| sky130_fd_sc_hd__dlygate4sd1_1 | 11 | 4 | 15 | 2 | 0 | 0 | 9 | 0 | 2 | 2 |
| sky130_fd_sc_hd__dlygate4sd2_1 | 9 | 6 | 15 | 1 | 0 | 0 | 10 | 0 | 2 | 2 |
| sky130_fd_sc_hd__dlygate4sd3_1 | 8 | 5 | 14 | 1 | 0 | 0 | 10 | 0 | 1 | 2 |
| sky130_fd_sc_hd__dlymetal6s2s_1 | 18 | 9 | 21 | 3 | 0 | 0 | 8 | 0 | 3 | 2 |
| sky130_fd_sc_hd__dlymetal6s4s_1 | 18 | 9 | 21 | 3 | 0 | 0 | 8 | 0 | 3 | 2 |
| sky130_fd_sc_hd__dlymetal6s6s_1 | 18 | 9 | 21 | 3 | 0 | 0 | 8 | 0 | 3 | 4 |
| sky130_fd_sc_hd__ebufn_1 | 11 | 4 | 7 | 3 | 0 | 0 | 8 | 0 | 1 | 1 |
| sky130_fd_sc_hd__ebufn_2 | 14 | 5 | 20 | 2 | 4 | 0 | 9 | 0 | 3 | 1 |
| sky130_fd_sc_hd__ebufn_4 | 22 | 13 | 38 | 4 | 4 | 0 | 6 | 0 | 3 | 1 |
| sky130_fd_sc_hd__ebufn_8 | 30 | 25 | 82 | 4 | 4 | 0 | 8 | 0 | 3 | 1 |
| sky130_fd_sc_hd__edfxbp_1 | 41 | 34 | 65 | 3 | 24 | 0 | 37 | 5 | 13 | 6 |
| sky130_fd_sc_hd__edfxtp_1 | 35 | 32 | 57 | 3 | 20 | 0 | 35 | 5 | 12 | 7 |
| sky130_fd_sc_hd__einvn_0 | 6 | 4 | 4 | 0 | 0 | 0 | 5 | 0 | 3 | 0 |
| sky130_fd_sc_hd__einvn_1 | 8 | 4 | 6 | 2 | 0 | 0 | 4 | 0 | 2 | 0 |
| sky130_fd_sc_hd__einvn_2 | 12 | 5 | 21 | 2 | 0 | 0 | 7 | 0 | 2 | 3 |
| sky130_fd_sc_hd__einvn_4 | 19 | 4 | 51 | 3 | 0 | 0 | 10 | 0 | 1 | 2 |
| sky130_fd_sc_hd__einvn_8 | 23 | 3 | 99 | 3 | 0 | 0 | 8 | 0 | 1 | 2 |
| sky130_fd_sc_hd__einvp_1 | 8 | 5 | 7 | 2 | 0 | 0 | 5 | 0 | 1 | 0 |
| sky130_fd_sc_hd__einvp_2 | 14 | 4 | 25 | 2 | 0 | 0 | 9 | 0 | 1 | 2 |
| sky130_fd_sc_hd__einvp_4 | 18 | 9 | 49 | 3 | 0 | 0 | 9 | 0 | 1 | 2 |
| sky130_fd_sc_hd__einvp_8 | 28 | 17 | 97 | 3 | 0 | 0 | 9 | 0 | 1 | 2 |
| sky130_fd_sc_hd__fa_1 | 16 | 25 | 40 | 3 | 18 | 0 | 28 | 9 | 13 | 2 |
| sky130_fd_sc_hd__fa_2 | 19 | 22 | 53 | 4 | 18 | 0 | 33 | 9 | 12 | 2 |
| sky130_fd_sc_hd__fa_4 | 18 | 22 | 80 | 4 | 18 | 0 | 36 | 9 | 10 | 2 |
| sky130_fd_sc_hd__fah_1 | 49 | 10 | 65 | 12 | 32 | 0 | 36 | 13 | 5 | 8 |
| sky130_fd_sc_hd__fahcin_1 | 46 | 10 | 67 | 12 | 28 | 0 | 43 | 10 | 7 | 8 |
| sky130_fd_sc_hd__fahcon_1 | 43 | 8 | 66 | 11 | 30 | 0 | 46 | 12 | 6 | 6 |
| sky130_fd_sc_hd__ha_1 | 23 | 10 | 28 | 2 | 0 | 0 | 16 | 0 | 6 | 1 |
| sky130_fd_sc_hd__ha_2 | 17 | 10 | 37 | 2 | 0 | 0 | 20 | 0 | 5 | 1 |
| sky130_fd_sc_hd__ha_4 | 16 | 6 | 92 | 9 | 0 | 0 | 29 | 0 | 6 | 2 |
| sky130_fd_sc_hd__inv_1 | 10 | 0 | 10 | 1 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_2 | 10 | 0 | 20 | 1 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_4 | 6 | 0 | 28 | 4 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_6 | 6 | 0 | 38 | 4 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_8 | 6 | 0 | 64 | 7 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_12 | 6 | 0 | 93 | 11 | 0 | 0 | 5 | 0 | 0 | 0 |
| sky130_fd_sc_hd__inv_16 | 9 | 0 | 131 | 7 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_bleeder_1 | 2 | 1 | 2 | 1 | 0 | 0 | 2 | 0 | 4 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 6 | 3 | 12 | 0 | 2 | 0 | 6 | 1 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 5 | 1 | 12 | 0 | 3 | 0 | 9 | 1 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 4 | 7 | 25 | 0 | 5 | 0 | 10 | 1 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | 5 | 0 | 53 | 0 | 12 | 0 | 4 | 1 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | 8 | 0 | 114 | 0 | 22 | 0 | 7 | 1 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | 3 | 1 | 10 | 0 | 4 | 0 | 4 | 1 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 6 | 6 | 16 | 0 | 4 | 0 | 6 | 1 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | 0 | 16 | 32 | 0 | 8 | 0 | 10 | 1 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 6 | 0 | 64 | 0 | 14 | 0 | 16 | 1 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_16 | 19 | 0 | 124 | 0 | 34 | 0 | 25 | 1 | 0 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_3 | 6 | 0 | 6 | 0 | 6 | 0 | 2 | 1 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_4 | 6 | 0 | 6 | 0 | 8 | 0 | 2 | 1 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_6 | 6 | 0 | 6 | 0 | 12 | 0 | 2 | 1 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_8 | 6 | 0 | 6 | 0 | 16 | 0 | 2 | 1 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_decapkapwr_12 | 6 | 0 | 6 | 0 | 24 | 0 | 2 | 1 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | 2 | 0 | 8 | 2 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 7 | 2 | 11 | 1 | 0 | 0 | 9 | 0 | 2 | 1 |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | 12 | 6 | 14 | 1 | 0 | 0 | 13 | 0 | 2 | 1 |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 8 | 2 | 9 | 2 | 0 | 0 | 5 | 0 | 2 | 0 |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 14 | 14 | 27 | 3 | 0 | 0 | 18 | 0 | 7 | 4 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | 8 | 1 | 13 | 2 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hd__lpflow_isobufsrc_2 | 14 | 2 | 38 | 3 | 0 | 0 | 10 | 0 | 0 | 2 |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | 13 | 1 | 74 | 4 | 0 | 0 | 10 | 0 | 1 | 2 |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | 18 | 0 | 142 | 3 | 0 | 0 | 5 | 0 | 0 | 1 |
| sky130_fd_sc_hd__lpflow_isobufsrc_16 | 29 | 1 | 282 | 3 | 0 | 0 | 6 | 0 | 0 | 1 |
| sky130_fd_sc_hd__lpflow_isobufsrckapwr_16 | 21 | 1 | 188 | 4 | 28 | 0 | 16 | 1 | 1 | 4 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1 | 28 | 3 | 60 | 0 | 10 | 0 | 19 | 1 | 4 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 27 | 3 | 60 | 0 | 10 | 0 | 16 | 1 | 4 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4 | 29 | 3 | 76 | 0 | 10 | 0 | 16 | 1 | 4 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 29 | 3 | 76 | 0 | 6 | 0 | 14 | 1 | 4 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | 28 | 3 | 60 | 0 | 10 | 0 | 19 | 1 | 4 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 | 27 | 3 | 60 | 0 | 10 | 0 | 16 | 1 | 4 | 0 |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4 | 29 | 3 | 76 | 0 | 10 | 0 | 16 | 1 | 4 | 0 |
| sky130_fd_sc_hd__macro_sparecell | 48 | 8 | 168 | 10 | 34 | 0 | 30 | 2 | 1 | 0 |
| sky130_fd_sc_hd__maj3_1 | 8 | 0 | 10 | 1 | 0 | 0 | 11 | 0 | 5 | 0 |
| sky130_fd_sc_hd__maj3_2 | 10 | 6 | 30 | 1 | 0 | 0 | 16 | 0 | 4 | 0 |
| sky130_fd_sc_hd__maj3_4 | 7 | 0 | 43 | 7 | 0 | 0 | 16 | 0 | 1 | 0 |
| sky130_fd_sc_hd__mux2_1 | 7 | 14 | 13 | 1 | 0 | 0 | 10 | 0 | 7 | 0 |
| sky130_fd_sc_hd__mux2_2 | 8 | 10 | 20 | 3 | 0 | 0 | 12 | 0 | 5 | 0 |
| sky130_fd_sc_hd__mux2_4 | 11 | 11 | 39 | 6 | 0 | 0 | 16 | 0 | 3 | 2 |
| sky130_fd_sc_hd__mux2_8 | 6 | 9 | 72 | 10 | 12 | 0 | 30 | 4 | 6 | 0 |
| sky130_fd_sc_hd__mux2i_1 | 17 | 5 | 25 | 4 | 0 | 0 | 16 | 0 | 1 | 3 |
| sky130_fd_sc_hd__mux2i_2 | 7 | 4 | 36 | 5 | 4 | 0 | 17 | 0 | 0 | 2 |
| sky130_fd_sc_hd__mux2i_4 | 9 | 2 | 68 | 6 | 4 | 0 | 18 | 0 | 1 | 2 |
| sky130_fd_sc_hd__mux4_1 | 30 | 15 | 44 | 4 | 18 | 0 | 39 | 4 | 6 | 10 |
| sky130_fd_sc_hd__mux4_2 | 15 | 25 | 33 | 7 | 18 | 0 | 25 | 10 | 11 | 4 |
| sky130_fd_sc_hd__mux4_4 | 15 | 25 | 44 | 7 | 18 | 0 | 25 | 10 | 11 | 4 |
| sky130_fd_sc_hd__nand2_1 | 10 | 0 | 16 | 2 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_2 | 8 | 0 | 32 | 2 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_4 | 9 | 0 | 63 | 6 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2_8 | 5 | 24 | 119 | 12 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nand2b_1 | 7 | 0 | 11 | 3 | 0 | 0 | 8 | 0 | 2 | 0 |
| sky130_fd_sc_hd__nand2b_2 | 14 | 8 | 27 | 4 | 0 | 0 | 6 | 0 | 2 | 1 |
| sky130_fd_sc_hd__nand2b_4 | 13 | 16 | 67 | 8 | 0 | 0 | 9 | 0 | 0 | 2 |
| sky130_fd_sc_hd__nand3_1 | 9 | 4 | 17 | 3 | 0 | 0 | 3 | 0 | 1 | 0 |
| sky130_fd_sc_hd__nand3_2 | 10 | 10 | 40 | 5 | 0 | 0 | 9 | 0 | 1 | 2 |
| sky130_fd_sc_hd__nand3_4 | 14 | 22 | 88 | 11 | 0 | 0 | 14 | 0 | 0 | 2 |
| sky130_fd_sc_hd__nand3b_1 | 5 | 0 | 16 | 4 | 0 | 0 | 6 | 0 | 3 | 0 |
| sky130_fd_sc_hd__nand3b_2 | 11 | 9 | 34 | 5 | 0 | 0 | 18 | 0 | 1 | 2 |
| sky130_fd_sc_hd__nand3b_4 | 19 | 22 | 93 | 11 | 0 | 0 | 10 | 0 | 0 | 4 |
| sky130_fd_sc_hd__nand4_1 | 5 | 6 | 19 | 4 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hd__nand4_2 | 7 | 12 | 51 | 6 | 0 | 0 | 15 | 0 | 0 | 1 |
| sky130_fd_sc_hd__nand4_4 | 11 | 28 | 113 | 14 | 0 | 0 | 13 | 0 | 0 | 1 |
| sky130_fd_sc_hd__nand4b_1 | 5 | 2 | 16 | 5 | 0 | 0 | 8 | 0 | 3 | 0 |
| sky130_fd_sc_hd__nand4b_2 | 14 | 3 | 51 | 7 | 0 | 0 | 16 | 0 | 1 | 3 |
| sky130_fd_sc_hd__nand4b_4 | 20 | 34 | 124 | 16 | 0 | 0 | 13 | 0 | 2 | 3 |
| sky130_fd_sc_hd__nand4bb_1 | 9 | 7 | 7 | 5 | 0 | 0 | 15 | 0 | 4 | 2 |
| sky130_fd_sc_hd__nand4bb_2 | 14 | 18 | 63 | 5 | 4 | 0 | 16 | 0 | 3 | 3 |
| sky130_fd_sc_hd__nand4bb_4 | 12 | 30 | 115 | 16 | 4 | 0 | 26 | 0 | 2 | 0 |
| sky130_fd_sc_hd__nor2_1 | 10 | 0 | 14 | 2 | 0 | 0 | 4 | 0 | 1 | 0 |
| sky130_fd_sc_hd__nor2_2 | 6 | 0 | 32 | 2 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_4 | 9 | 0 | 62 | 2 | 0 | 0 | 5 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor2_8 | 12 | 0 | 122 | 2 | 0 | 0 | 5 | 0 | 0 | 0 |
| sky130_fd_sc_hd__nor2b_1 | 8 | 1 | 13 | 2 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hd__nor2b_2 | 14 | 2 | 38 | 3 | 0 | 0 | 10 | 0 | 0 | 2 |
| sky130_fd_sc_hd__nor2b_4 | 13 | 1 | 74 | 4 | 0 | 0 | 10 | 0 | 1 | 2 |
| sky130_fd_sc_hd__nor3_1 | 7 | 4 | 11 | 3 | 0 | 0 | 7 | 0 | 2 | 0 |
| sky130_fd_sc_hd__nor3_2 | 13 | 0 | 46 | 3 | 0 | 0 | 9 | 0 | 0 | 2 |
| sky130_fd_sc_hd__nor3_4 | 7 | 0 | 81 | 4 | 2 | 0 | 10 | 2 | 1 | 0 |
| sky130_fd_sc_hd__nor3b_1 | 8 | 7 | 9 | 4 | 0 | 0 | 7 | 0 | 3 | 0 |
| sky130_fd_sc_hd__nor3b_2 | 12 | 3 | 53 | 4 | 0 | 0 | 10 | 0 | 0 | 3 |
| sky130_fd_sc_hd__nor3b_4 | 8 | 0 | 82 | 4 | 0 | 0 | 13 | 0 | 0 | 1 |
| sky130_fd_sc_hd__nor4_1 | 7 | 6 | 12 | 4 | 0 | 0 | 10 | 0 | 2 | 0 |
| sky130_fd_sc_hd__nor4_2 | 9 | 0 | 62 | 4 | 0 | 0 | 12 | 0 | 0 | 2 |
| sky130_fd_sc_hd__nor4_4 | 16 | 1 | 118 | 4 | 0 | 0 | 11 | 0 | 0 | 1 |
| sky130_fd_sc_hd__nor4b_1 | 7 | 8 | 10 | 5 | 0 | 0 | 8 | 0 | 4 | 0 |
| sky130_fd_sc_hd__nor4b_2 | 22 | 3 | 67 | 5 | 0 | 0 | 11 | 0 | 1 | 2 |
| sky130_fd_sc_hd__nor4b_4 | 26 | 0 | 130 | 6 | 0 | 0 | 15 | 0 | 0 | 3 |
| sky130_fd_sc_hd__nor4bb_1 | 11 | 7 | 17 | 6 | 0 | 0 | 14 | 0 | 4 | 2 |
| sky130_fd_sc_hd__nor4bb_2 | 17 | 5 | 57 | 6 | 0 | 0 | 17 | 0 | 1 | 2 |
| sky130_fd_sc_hd__nor4bb_4 | 21 | 1 | 121 | 6 | 0 | 0 | 15 | 0 | 0 | 2 |
| sky130_fd_sc_hd__o2bb2a_1 | 12 | 8 | 15 | 2 | 0 | 0 | 15 | 0 | 5 | 1 |
| sky130_fd_sc_hd__o2bb2a_2 | 11 | 7 | 28 | 2 | 0 | 0 | 15 | 0 | 5 | 0 |
| sky130_fd_sc_hd__o2bb2a_4 | 11 | 6 | 87 | 8 | 4 | 0 | 18 | 0 | 5 | 1 |
| sky130_fd_sc_hd__o2bb2ai_1 | 14 | 5 | 25 | 5 | 0 | 0 | 13 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o2bb2ai_2 | 5 | 4 | 55 | 7 | 0 | 0 | 16 | 0 | 3 | 1 |
| sky130_fd_sc_hd__o2bb2ai_4 | 20 | 1 | 149 | 5 | 0 | 0 | 13 | 0 | 0 | 2 |
| sky130_fd_sc_hd__o21a_1 | 10 | 6 | 19 | 4 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hd__o21a_2 | 10 | 1 | 26 | 4 | 0 | 0 | 11 | 0 | 2 | 1 |
| sky130_fd_sc_hd__o21a_4 | 15 | 2 | 47 | 6 | 0 | 0 | 11 | 0 | 2 | 1 |
| sky130_fd_sc_hd__o21ai_0 | 6 | 6 | 14 | 0 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hd__o21ai_1 | 8 | 4 | 10 | 2 | 0 | 0 | 7 | 0 | 1 | 0 |
| sky130_fd_sc_hd__o21ai_2 | 8 | 3 | 31 | 4 | 0 | 0 | 13 | 0 | 2 | 0 |
| sky130_fd_sc_hd__o21ai_4 | 14 | 0 | 53 | 6 | 0 | 0 | 13 | 0 | 2 | 0 |
| sky130_fd_sc_hd__o21ba_1 | 13 | 5 | 19 | 4 | 0 | 0 | 12 | 0 | 4 | 0 |
| sky130_fd_sc_hd__o21ba_2 | 10 | 6 | 22 | 6 | 0 | 0 | 12 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o21ba_4 | 10 | 2 | 67 | 5 | 0 | 0 | 21 | 0 | 1 | 2 |
| sky130_fd_sc_hd__o21bai_1 | 9 | 5 | 16 | 5 | 0 | 0 | 11 | 0 | 3 | 1 |
| sky130_fd_sc_hd__o21bai_2 | 15 | 0 | 50 | 4 | 0 | 0 | 11 | 0 | 0 | 1 |
| sky130_fd_sc_hd__o21bai_4 | 17 | 1 | 99 | 4 | 0 | 0 | 8 | 0 | 0 | 2 |
| sky130_fd_sc_hd__o22a_1 | 11 | 5 | 24 | 5 | 0 | 0 | 10 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o22a_2 | 10 | 5 | 30 | 5 | 0 | 0 | 10 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o22a_4 | 7 | 8 | 67 | 7 | 0 | 0 | 13 | 0 | 5 | 1 |
| sky130_fd_sc_hd__o22ai_1 | 8 | 5 | 15 | 4 | 0 | 0 | 7 | 0 | 3 | 0 |
| sky130_fd_sc_hd__o22ai_2 | 8 | 0 | 58 | 4 | 0 | 0 | 9 | 0 | 0 | 1 |
| sky130_fd_sc_hd__o22ai_4 | 6 | 3 | 80 | 6 | 0 | 0 | 11 | 0 | 3 | 0 |
| sky130_fd_sc_hd__o31a_1 | 6 | 9 | 4 | 5 | 0 | 0 | 5 | 0 | 4 | 0 |
| sky130_fd_sc_hd__o31a_2 | 11 | 8 | 8 | 5 | 0 | 0 | 5 | 0 | 4 | 0 |
| sky130_fd_sc_hd__o31a_4 | 19 | 18 | 65 | 6 | 4 | 0 | 11 | 2 | 2 | 2 |
| sky130_fd_sc_hd__o31ai_1 | 8 | 4 | 15 | 4 | 0 | 0 | 6 | 0 | 2 | 0 |
| sky130_fd_sc_hd__o31ai_2 | 15 | 16 | 45 | 4 | 0 | 0 | 11 | 0 | 0 | 1 |
| sky130_fd_sc_hd__o31ai_4 | 27 | 40 | 100 | 4 | 0 | 0 | 8 | 0 | 0 | 2 |
| sky130_fd_sc_hd__o32a_1 | 2 | 0 | 14 | 6 | 0 | 0 | 14 | 0 | 5 | 0 |
| sky130_fd_sc_hd__o32a_2 | 5 | 10 | 34 | 6 | 0 | 0 | 15 | 0 | 4 | 0 |
| sky130_fd_sc_hd__o32a_4 | 28 | 22 | 90 | 9 | 0 | 0 | 23 | 0 | 0 | 4 |
| sky130_fd_sc_hd__o32ai_1 | 4 | 0 | 21 | 5 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hd__o32ai_2 | 18 | 0 | 62 | 5 | 0 | 0 | 19 | 0 | 1 | 1 |
| sky130_fd_sc_hd__o32ai_4 | 18 | 39 | 125 | 18 | 0 | 0 | 12 | 0 | 0 | 2 |
| sky130_fd_sc_hd__o41a_1 | 6 | 0 | 14 | 6 | 0 | 0 | 16 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o41a_2 | 9 | 9 | 29 | 6 | 0 | 0 | 14 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o41a_4 | 20 | 24 | 102 | 11 | 0 | 0 | 25 | 0 | 1 | 3 |
| sky130_fd_sc_hd__o41ai_1 | 5 | 8 | 24 | 5 | 0 | 0 | 12 | 0 | 3 | 0 |
| sky130_fd_sc_hd__o41ai_2 | 17 | 16 | 78 | 9 | 0 | 0 | 16 | 0 | 0 | 4 |
| sky130_fd_sc_hd__o41ai_4 | 21 | 50 | 149 | 20 | 0 | 0 | 18 | 0 | 1 | 4 |
| sky130_fd_sc_hd__o211a_1 | 19 | 6 | 20 | 5 | 0 | 0 | 14 | 0 | 3 | 2 |
| sky130_fd_sc_hd__o211a_2 | 12 | 2 | 21 | 5 | 0 | 0 | 14 | 0 | 3 | 1 |
| sky130_fd_sc_hd__o211a_4 | 16 | 2 | 44 | 7 | 0 | 0 | 12 | 0 | 5 | 1 |
| sky130_fd_sc_hd__o211ai_1 | 12 | 4 | 10 | 4 | 0 | 0 | 13 | 0 | 3 | 0 |
| sky130_fd_sc_hd__o211ai_2 | 13 | 6 | 48 | 4 | 0 | 0 | 13 | 0 | 2 | 1 |
| sky130_fd_sc_hd__o211ai_4 | 18 | 2 | 60 | 6 | 4 | 0 | 22 | 2 | 3 | 0 |
| sky130_fd_sc_hd__o221a_1 | 7 | 8 | 28 | 6 | 0 | 0 | 11 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o221a_2 | 7 | 7 | 35 | 6 | 0 | 0 | 16 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o221a_4 | 13 | 8 | 82 | 10 | 0 | 0 | 19 | 0 | 5 | 1 |
| sky130_fd_sc_hd__o221ai_1 | 10 | 6 | 23 | 5 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hd__o221ai_2 | 12 | 8 | 52 | 7 | 0 | 0 | 14 | 0 | 5 | 1 |
| sky130_fd_sc_hd__o221ai_4 | 12 | 5 | 110 | 7 | 0 | 0 | 19 | 0 | 3 | 1 |
| sky130_fd_sc_hd__o311a_1 | 13 | 8 | 22 | 6 | 0 | 0 | 11 | 0 | 4 | 0 |
| sky130_fd_sc_hd__o311a_2 | 14 | 8 | 26 | 6 | 0 | 0 | 11 | 0 | 5 | 0 |
| sky130_fd_sc_hd__o311a_4 | 30 | 14 | 80 | 6 | 0 | 0 | 18 | 0 | 1 | 4 |
| sky130_fd_sc_hd__o311ai_0 | 1 | 7 | 9 | 0 | 0 | 0 | 9 | 0 | 3 | 0 |
| sky130_fd_sc_hd__o311ai_1 | 6 | 7 | 12 | 5 | 0 | 0 | 8 | 0 | 3 | 0 |
| sky130_fd_sc_hd__o311ai_2 | 22 | 29 | 52 | 5 | 0 | 0 | 10 | 0 | 3 | 2 |
| sky130_fd_sc_hd__o311ai_4 | 32 | 51 | 117 | 5 | 0 | 0 | 13 | 0 | 1 | 2 |
| sky130_fd_sc_hd__o2111a_1 | 11 | 14 | 21 | 6 | 0 | 0 | 14 | 0 | 2 | 1 |
| sky130_fd_sc_hd__o2111a_2 | 17 | 9 | 29 | 6 | 0 | 0 | 11 | 0 | 4 | 1 |
| sky130_fd_sc_hd__o2111a_4 | 18 | 20 | 55 | 8 | 0 | 0 | 19 | 0 | 5 | 1 |
| sky130_fd_sc_hd__o2111ai_1 | 8 | 11 | 11 | 5 | 0 | 0 | 11 | 0 | 4 | 0 |
| sky130_fd_sc_hd__o2111ai_2 | 13 | 11 | 59 | 7 | 0 | 0 | 19 | 0 | 0 | 2 |
| sky130_fd_sc_hd__o2111ai_4 | 24 | 37 | 112 | 7 | 0 | 0 | 21 | 0 | 1 | 2 |
| sky130_fd_sc_hd__or2_0 | 5 | 2 | 7 | 3 | 0 | 0 | 5 | 0 | 2 | 0 |
| sky130_fd_sc_hd__or2_1 | 8 | 2 | 9 | 2 | 0 | 0 | 5 | 0 | 2 | 0 |
| sky130_fd_sc_hd__or2_2 | 5 | 3 | 15 | 2 | 0 | 0 | 8 | 0 | 2 | 0 |
| sky130_fd_sc_hd__or2_4 | 4 | 3 | 33 | 3 | 0 | 0 | 10 | 0 | 2 | 0 |
| sky130_fd_sc_hd__or2b_1 | 12 | 6 | 14 | 1 | 0 | 0 | 13 | 0 | 2 | 1 |
| sky130_fd_sc_hd__or2b_2 | 9 | 4 | 22 | 1 | 0 | 0 | 14 | 0 | 2 | 1 |
| sky130_fd_sc_hd__or2b_4 | 8 | 4 | 41 | 3 | 0 | 0 | 12 | 0 | 2 | 1 |
| sky130_fd_sc_hd__or3_1 | 6 | 7 | 12 | 2 | 0 | 0 | 10 | 0 | 4 | 0 |
| sky130_fd_sc_hd__or3_2 | 9 | 6 | 20 | 2 | 0 | 0 | 10 | 0 | 4 | 0 |
| sky130_fd_sc_hd__or3_4 | 7 | 4 | 44 | 4 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hd__or3b_1 | 13 | 9 | 16 | 3 | 0 | 0 | 13 | 0 | 4 | 2 |
| sky130_fd_sc_hd__or3b_2 | 9 | 9 | 16 | 2 | 0 | 0 | 12 | 0 | 5 | 0 |
| sky130_fd_sc_hd__or3b_4 | 7 | 7 | 27 | 4 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hd__or4_1 | 9 | 9 | 12 | 2 | 0 | 0 | 12 | 0 | 5 | 0 |
| sky130_fd_sc_hd__or4_2 | 6 | 8 | 20 | 2 | 0 | 0 | 13 | 0 | 5 | 0 |
| sky130_fd_sc_hd__or4_4 | 9 | 8 | 36 | 5 | 0 | 0 | 10 | 0 | 2 | 0 |
| sky130_fd_sc_hd__or4b_1 | 13 | 10 | 17 | 2 | 0 | 0 | 16 | 0 | 5 | 2 |
| sky130_fd_sc_hd__or4b_2 | 10 | 10 | 14 | 1 | 0 | 0 | 14 | 0 | 5 | 2 |
| sky130_fd_sc_hd__or4b_4 | 13 | 9 | 40 | 6 | 0 | 0 | 12 | 0 | 2 | 2 |
| sky130_fd_sc_hd__or4bb_1 | 12 | 11 | 21 | 4 | 0 | 0 | 18 | 0 | 6 | 2 |
| sky130_fd_sc_hd__or4bb_2 | 14 | 10 | 28 | 4 | 0 | 0 | 19 | 0 | 6 | 1 |
| sky130_fd_sc_hd__or4bb_4 | 12 | 10 | 41 | 7 | 0 | 0 | 16 | 0 | 3 | 2 |
| sky130_fd_sc_hd__probe_p_8 | 9 | 26 | 71 | 2 | 4 | 4 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hd__probec_p_8 | 9 | 26 | 71 | 2 | 4 | 8 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hd__sdfbbn_1 | 35 | 40 | 60 | 9 | 24 | 0 | 55 | 8 | 21 | 7 |
| sky130_fd_sc_hd__sdfbbn_2 | 40 | 38 | 74 | 10 | 24 | 0 | 51 | 8 | 21 | 5 |
| sky130_fd_sc_hd__sdfbbp_1 | 36 | 39 | 58 | 10 | 24 | 0 | 48 | 8 | 20 | 6 |
| sky130_fd_sc_hd__sdfrbp_1 | 34 | 30 | 55 | 7 | 19 | 0 | 49 | 2 | 20 | 9 |
| sky130_fd_sc_hd__sdfrbp_2 | 31 | 29 | 55 | 7 | 19 | 0 | 53 | 2 | 19 | 7 |
| sky130_fd_sc_hd__sdfrtn_1 | 28 | 28 | 43 | 7 | 19 | 0 | 46 | 2 | 19 | 7 |
| sky130_fd_sc_hd__sdfrtp_1 | 28 | 28 | 43 | 7 | 19 | 0 | 46 | 2 | 19 | 7 |
| sky130_fd_sc_hd__sdfrtp_2 | 29 | 28 | 50 | 7 | 19 | 0 | 47 | 2 | 19 | 7 |
| sky130_fd_sc_hd__sdfrtp_4 | 29 | 28 | 64 | 7 | 19 | 0 | 49 | 2 | 19 | 7 |
| sky130_fd_sc_hd__sdfsbp_1 | 49 | 37 | 59 | 7 | 22 | 0 | 41 | 10 | 19 | 12 |
| sky130_fd_sc_hd__sdfsbp_2 | 49 | 34 | 63 | 7 | 22 | 0 | 42 | 10 | 19 | 11 |
| sky130_fd_sc_hd__sdfstp_1 | 37 | 38 | 44 | 7 | 22 | 0 | 37 | 10 | 19 | 10 |
| sky130_fd_sc_hd__sdfstp_2 | 40 | 37 | 51 | 7 | 22 | 0 | 38 | 10 | 19 | 10 |
| sky130_fd_sc_hd__sdfstp_4 | 42 | 37 | 67 | 7 | 22 | 0 | 35 | 10 | 19 | 10 |
| sky130_fd_sc_hd__sdfxbp_1 | 32 | 38 | 56 | 6 | 12 | 0 | 41 | 0 | 17 | 8 |
| sky130_fd_sc_hd__sdfxbp_2 | 35 | 38 | 74 | 6 | 12 | 0 | 40 | 0 | 16 | 7 |
| sky130_fd_sc_hd__sdfxtp_1 | 25 | 36 | 45 | 6 | 12 | 0 | 33 | 0 | 15 | 6 |
| sky130_fd_sc_hd__sdfxtp_2 | 25 | 37 | 55 | 5 | 12 | 0 | 37 | 0 | 16 | 6 |
| sky130_fd_sc_hd__sdfxtp_4 | 23 | 37 | 66 | 5 | 12 | 0 | 39 | 0 | 14 | 6 |
| sky130_fd_sc_hd__sdlclkp_1 | 22 | 23 | 23 | 5 | 8 | 0 | 20 | 0 | 8 | 4 |
| sky130_fd_sc_hd__sdlclkp_2 | 24 | 22 | 30 | 5 | 8 | 0 | 20 | 0 | 8 | 3 |
| sky130_fd_sc_hd__sdlclkp_4 | 25 | 21 | 37 | 6 | 12 | 0 | 20 | 0 | 7 | 3 |
| sky130_fd_sc_hd__sedfxbp_1 | 46 | 42 | 73 | 4 | 28 | 0 | 44 | 9 | 16 | 7 |
| sky130_fd_sc_hd__sedfxbp_2 | 46 | 42 | 93 | 4 | 28 | 0 | 45 | 9 | 16 | 7 |
| sky130_fd_sc_hd__sedfxtp_1 | 40 | 40 | 65 | 4 | 24 | 0 | 42 | 9 | 15 | 8 |
| sky130_fd_sc_hd__sedfxtp_2 | 35 | 40 | 75 | 4 | 24 | 0 | 44 | 9 | 15 | 8 |
| sky130_fd_sc_hd__sedfxtp_4 | 35 | 40 | 95 | 4 | 24 | 0 | 46 | 9 | 15 | 8 |
| sky130_fd_sc_hd__tap_1 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__tap_2 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hd__tapvgnd2_1 | 0 | 0 | 0 | 0 | 2 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hd__tapvgnd_1 | 0 | 0 | 0 | 0 | 2 | 0 | 1 | 1 | 0 | 0 |
| sky130_fd_sc_hd__xnor2_1 | 6 | 6 | 19 | 4 | 0 | 0 | 9 | 0 | 3 | 1 |
| sky130_fd_sc_hd__xnor2_2 | 10 | 0 | 53 | 5 | 4 | 0 | 17 | 2 | 0 | 4 |
| sky130_fd_sc_hd__xnor2_4 | 17 | 0 | 125 | 5 | 4 | 0 | 13 | 0 | 0 | 4 |
| sky130_fd_sc_hd__xnor3_1 | 22 | 11 | 31 | 8 | 14 | 0 | 34 | 5 | 7 | 5 |
| sky130_fd_sc_hd__xnor3_2 | 25 | 11 | 35 | 8 | 14 | 0 | 35 | 5 | 7 | 5 |
| sky130_fd_sc_hd__xnor3_4 | 25 | 11 | 52 | 8 | 14 | 0 | 37 | 5 | 7 | 5 |
| sky130_fd_sc_hd__xor2_1 | 8 | 5 | 23 | 4 | 0 | 0 | 11 | 0 | 3 | 1 |
| sky130_fd_sc_hd__xor2_2 | 16 | 5 | 51 | 5 | 8 | 0 | 16 | 2 | 0 | 4 |
| sky130_fd_sc_hd__xor2_4 | 20 | 0 | 123 | 5 | 8 | 0 | 18 | 0 | 0 | 4 |
| sky130_fd_sc_hd__xor3_1 | 21 | 12 | 27 | 8 | 14 | 0 | 36 | 5 | 6 | 4 |
| sky130_fd_sc_hd__xor3_2 | 25 | 12 | 33 | 8 | 14 | 0 | 37 | 5 | 6 | 4 |
| sky130_fd_sc_hd__xor3_4 | 29 | 12 | 45 | 8 | 14 | 0 | 33 | 5 | 6 | 5 |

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
- 437 cells analysed in 3.0 s on 6 processes.
- SKY130 hd cells contact poly with a single licon on a minimum pad (licon.8/8a); where the pad has no room this is not flagged; where the layout has room it is flagged like any other single cut.

## Findings

43922 findings are summarised in the tables above and listed one by one in the JSON only.

| rule | severity | findings | listed here |
|---|---|---|---|
| yield.single_licon1 | error | 69 | 25 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2oi_4 | yield.single_licon1 | error |  | licon1 | (8.340, 2.300) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (8.340, 1.960) |
| sky130_fd_sc_hd__a21bo_2 | yield.single_licon1 | error | VGND | licon1 | (3.400, 0.740) | single licon1 joins sd to li1 on net VGND; a second cut fits (with kit rules only (not with the relaxed margins)) at (3.400, 0.380) |
| sky130_fd_sc_hd__a21boi_4 | yield.single_licon1 | error |  | licon1 | (5.580, 2.300) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (5.580, 1.960) |
| sky130_fd_sc_hd__a21oi_4 | yield.single_licon1 | error |  | licon1 | (4.600, 2.300) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (4.600, 1.960) |
| sky130_fd_sc_hd__a32o_4 | yield.single_licon1 | error |  | licon1 | (5.880, 2.340) | single licon1 joins sd to li1 on net ?; a second cut fits (also with the relaxed margins) at (5.300, 2.340) |
| sky130_fd_sc_hd__a32oi_2 | yield.single_licon1 | error | Y | licon1 | (1.520, 1.960) | single licon1 joins sd to li1 on net Y; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.520, 1.620) |
| sky130_fd_sc_hd__a32oi_4 | yield.single_licon1 | error |  | licon1 | (3.620, 2.260) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (3.620, 1.830) |
| sky130_fd_sc_hd__a32oi_4 | yield.single_licon1 | error | VPWR | licon1 | (7.220, 2.340) | single licon1 joins sd to li1 on net VPWR; a second cut fits (with kit rules only (not with the relaxed margins)) at (7.220, 2.000) |
| sky130_fd_sc_hd__a41oi_4 | yield.single_licon1 | error |  | licon1 | (4.270, 2.260) | single licon1 joins sd to li1 on net ?; a second cut fits (also with the relaxed margins) at (4.317, 1.660) |
| sky130_fd_sc_hd__a41oi_4 | yield.single_licon1 | error |  | licon1 | (3.430, 2.300) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (3.430, 1.850) |
| sky130_fd_sc_hd__a41oi_4 | yield.single_licon1 | error | VPWR | licon1 | (7.730, 2.340) | single licon1 joins sd to li1 on net VPWR; a second cut fits (with kit rules only (not with the relaxed margins)) at (7.730, 2.000) |
| sky130_fd_sc_hd__a211o_4 | yield.single_licon1 | error | X | licon1 | (1.080, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.080, 0.760) |
| sky130_fd_sc_hd__a211oi_4 | yield.single_licon1 | error |  | licon1 | (1.520, 0.360) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.520, 0.700) |
| sky130_fd_sc_hd__a221o_4 | yield.single_licon1 | error | VGND | licon1 | (2.780, 0.730) | single licon1 joins sd to li1 on net VGND; a second cut fits (with kit rules only (not with the relaxed margins)) at (2.780, 0.375) |
| sky130_fd_sc_hd__a221oi_4 | yield.single_licon1 | error | VGND | licon1 | (1.960, 0.390) | single licon1 joins sd to li1 on net VGND; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.960, 0.745) |
| sky130_fd_sc_hd__a311o_4 | yield.single_licon1 | error |  | licon1 | (1.520, 1.960) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.520, 1.620) |
| sky130_fd_sc_hd__a311oi_4 | yield.single_licon1 | error | Y | licon1 | (7.500, 0.420) | single licon1 joins sd to li1 on net Y; a second cut fits (with kit rules only (not with the relaxed margins)) at (7.500, 0.760) |
| sky130_fd_sc_hd__and4b_4 | yield.single_licon1 | error | X | licon1 | (1.155, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.155, 0.760) |
| sky130_fd_sc_hd__and4bb_2 | yield.single_licon1 | error | X | licon1 | (1.155, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.155, 0.760) |
| sky130_fd_sc_hd__and4bb_4 | yield.single_licon1 | error | X | licon1 | (1.155, 0.420) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.155, 0.760) |
| sky130_fd_sc_hd__clkdlybuf4s15_1 | yield.single_licon1 | error |  | licon1 | (2.095, 0.380) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (2.095, 0.740) |
| sky130_fd_sc_hd__clkdlybuf4s18_1 | yield.single_licon1 | error |  | licon1 | (2.095, 0.380) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (2.095, 0.740) |
| sky130_fd_sc_hd__clkdlybuf4s25_1 | yield.single_licon1 | error |  | licon1 | (1.360, 0.400) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.357, 0.750) |
| sky130_fd_sc_hd__decap_4 | yield.single_licon1 | error | VGND | licon1 | (0.270, 1.290) | single licon1 joins poly to li1 on net VGND; a second cut fits (also with the relaxed margins) at (0.630, 1.275) |
| sky130_fd_sc_hd__decap_4 | yield.single_licon1 | error | VPWR | licon1 | (1.570, 1.110) | single licon1 joins poly to li1 on net VPWR; a second cut fits (also with the relaxed margins) at (1.210, 1.125) |
