# pollen-audit yield

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 390 | 14 | 31236 | 4.56 |

Inputs: `gds` = `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, `lef` = `$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef`, `spice` = `None`, `cells` = `all`, `rules` = `rules/relaxed.toml`, `report_only` = `True`

## Cuts per cell

| cell | cuts | connections | single-cut connections | single with room for a second | of which licon on poly |
|---|---|---|---|---|---|
| sky130_fd_sc_hs__a2111o_1 | 51 | 21 | 10 | 0 | 0 |
| sky130_fd_sc_hs__a2111o_2 | 58 | 23 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a2111o_4 | 113 | 41 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a2111oi_1 | 38 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hs__a2111oi_2 | 70 | 28 | 10 | 1 | 1 |
| sky130_fd_sc_hs__a2111oi_4 | 137 | 45 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a211o_1 | 46 | 18 | 7 | 0 | 0 |
| sky130_fd_sc_hs__a211o_2 | 47 | 20 | 8 | 0 | 0 |
| sky130_fd_sc_hs__a211o_4 | 88 | 35 | 17 | 0 | 0 |
| sky130_fd_sc_hs__a211oi_1 | 34 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hs__a211oi_2 | 65 | 24 | 6 | 0 | 0 |
| sky130_fd_sc_hs__a211oi_4 | 113 | 38 | 8 | 0 | 0 |
| sky130_fd_sc_hs__a21bo_1 | 46 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hs__a21bo_2 | 43 | 21 | 12 | 0 | 0 |
| sky130_fd_sc_hs__a21bo_4 | 77 | 32 | 14 | 0 | 0 |
| sky130_fd_sc_hs__a21boi_1 | 42 | 16 | 4 | 0 | 0 |
| sky130_fd_sc_hs__a21boi_2 | 62 | 24 | 8 | 0 | 0 |
| sky130_fd_sc_hs__a21boi_4 | 104 | 37 | 11 | 0 | 0 |
| sky130_fd_sc_hs__a21o_1 | 40 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hs__a21o_2 | 49 | 18 | 4 | 0 | 0 |
| sky130_fd_sc_hs__a21o_4 | 80 | 30 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a21oi_1 | 27 | 12 | 3 | 0 | 0 |
| sky130_fd_sc_hs__a21oi_2 | 43 | 19 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a21oi_4 | 81 | 30 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a221o_1 | 54 | 21 | 7 | 0 | 0 |
| sky130_fd_sc_hs__a221o_2 | 57 | 23 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a221o_4 | 100 | 43 | 24 | 0 | 0 |
| sky130_fd_sc_hs__a221oi_1 | 48 | 18 | 6 | 0 | 0 |
| sky130_fd_sc_hs__a221oi_2 | 72 | 32 | 16 | 0 | 0 |
| sky130_fd_sc_hs__a221oi_4 | 137 | 52 | 19 | 0 | 0 |
| sky130_fd_sc_hs__a222o_1 | 61 | 23 | 8 | 0 | 0 |
| sky130_fd_sc_hs__a222o_2 | 56 | 27 | 18 | 0 | 0 |
| sky130_fd_sc_hs__a222oi_1 | 58 | 20 | 2 | 0 | 0 |
| sky130_fd_sc_hs__a222oi_2 | 84 | 39 | 21 | 0 | 0 |
| sky130_fd_sc_hs__a22o_1 | 41 | 19 | 10 | 0 | 0 |
| sky130_fd_sc_hs__a22o_2 | 46 | 21 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a22o_4 | 87 | 35 | 17 | 0 | 0 |
| sky130_fd_sc_hs__a22oi_1 | 33 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hs__a22oi_2 | 59 | 26 | 11 | 0 | 0 |
| sky130_fd_sc_hs__a22oi_4 | 112 | 41 | 12 | 0 | 0 |
| sky130_fd_sc_hs__a2bb2o_1 | 50 | 22 | 11 | 0 | 0 |
| sky130_fd_sc_hs__a2bb2o_2 | 54 | 23 | 11 | 0 | 0 |
| sky130_fd_sc_hs__a2bb2o_4 | 91 | 34 | 12 | 0 | 0 |
| sky130_fd_sc_hs__a2bb2oi_1 | 41 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hs__a2bb2oi_2 | 66 | 26 | 10 | 0 | 0 |
| sky130_fd_sc_hs__a2bb2oi_4 | 120 | 41 | 10 | 0 | 0 |
| sky130_fd_sc_hs__a311o_1 | 45 | 19 | 10 | 0 | 0 |
| sky130_fd_sc_hs__a311o_2 | 45 | 21 | 12 | 0 | 0 |
| sky130_fd_sc_hs__a311o_4 | 90 | 42 | 27 | 0 | 0 |
| sky130_fd_sc_hs__a311oi_1 | 35 | 16 | 8 | 0 | 0 |
| sky130_fd_sc_hs__a311oi_2 | 76 | 29 | 7 | 0 | 0 |
| sky130_fd_sc_hs__a311oi_4 | 139 | 47 | 11 | 0 | 0 |
| sky130_fd_sc_hs__a31o_1 | 42 | 17 | 7 | 0 | 0 |
| sky130_fd_sc_hs__a31o_2 | 48 | 19 | 6 | 0 | 0 |
| sky130_fd_sc_hs__a31o_4 | 107 | 36 | 3 | 0 | 0 |
| sky130_fd_sc_hs__a31oi_1 | 37 | 14 | 3 | 0 | 0 |
| sky130_fd_sc_hs__a31oi_2 | 60 | 24 | 8 | 0 | 0 |
| sky130_fd_sc_hs__a31oi_4 | 113 | 39 | 12 | 0 | 0 |
| sky130_fd_sc_hs__a32o_1 | 47 | 19 | 8 | 0 | 0 |
| sky130_fd_sc_hs__a32o_2 | 45 | 21 | 11 | 0 | 0 |
| sky130_fd_sc_hs__a32o_4 | 104 | 42 | 17 | 0 | 0 |
| sky130_fd_sc_hs__a32oi_1 | 42 | 16 | 5 | 0 | 0 |
| sky130_fd_sc_hs__a32oi_2 | 84 | 31 | 10 | 0 | 0 |
| sky130_fd_sc_hs__a32oi_4 | 138 | 51 | 20 | 0 | 0 |
| sky130_fd_sc_hs__a41o_1 | 58 | 20 | 5 | 0 | 0 |
| sky130_fd_sc_hs__a41o_2 | 62 | 22 | 5 | 0 | 0 |
| sky130_fd_sc_hs__a41o_4 | 102 | 41 | 18 | 0 | 0 |
| sky130_fd_sc_hs__a41oi_1 | 37 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hs__a41oi_2 | 74 | 30 | 11 | 0 | 0 |
| sky130_fd_sc_hs__a41oi_4 | 139 | 49 | 16 | 0 | 0 |
| sky130_fd_sc_hs__and2_1 | 27 | 12 | 4 | 0 | 0 |
| sky130_fd_sc_hs__and2_2 | 31 | 14 | 6 | 0 | 0 |
| sky130_fd_sc_hs__and2_4 | 60 | 23 | 4 | 0 | 0 |
| sky130_fd_sc_hs__and2b_1 | 39 | 16 | 6 | 0 | 0 |
| sky130_fd_sc_hs__and2b_2 | 33 | 17 | 11 | 0 | 0 |
| sky130_fd_sc_hs__and2b_4 | 65 | 27 | 10 | 0 | 0 |
| sky130_fd_sc_hs__and3_1 | 34 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hs__and3_2 | 39 | 16 | 5 | 0 | 0 |
| sky130_fd_sc_hs__and3_4 | 79 | 29 | 5 | 0 | 0 |
| sky130_fd_sc_hs__and3b_1 | 45 | 19 | 6 | 0 | 0 |
| sky130_fd_sc_hs__and3b_2 | 49 | 21 | 9 | 0 | 0 |
| sky130_fd_sc_hs__and3b_4 | 89 | 33 | 9 | 0 | 0 |
| sky130_fd_sc_hs__and4_1 | 40 | 16 | 3 | 0 | 0 |
| sky130_fd_sc_hs__and4_2 | 42 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hs__and4_4 | 89 | 34 | 14 | 0 | 0 |
| sky130_fd_sc_hs__and4b_1 | 47 | 20 | 8 | 0 | 0 |
| sky130_fd_sc_hs__and4b_2 | 41 | 21 | 15 | 0 | 0 |
| sky130_fd_sc_hs__and4b_4 | 78 | 37 | 26 | 0 | 0 |
| sky130_fd_sc_hs__and4bb_1 | 54 | 24 | 10 | 0 | 0 |
| sky130_fd_sc_hs__and4bb_2 | 58 | 25 | 13 | 0 | 0 |
| sky130_fd_sc_hs__and4bb_4 | 115 | 44 | 20 | 0 | 0 |
| sky130_fd_sc_hs__buf_1 | 24 | 10 | 1 | 0 | 0 |
| sky130_fd_sc_hs__buf_16 | 183 | 72 | 26 | 0 | 0 |
| sky130_fd_sc_hs__buf_2 | 29 | 12 | 4 | 0 | 0 |
| sky130_fd_sc_hs__buf_4 | 43 | 17 | 6 | 0 | 0 |
| sky130_fd_sc_hs__buf_8 | 86 | 28 | 5 | 0 | 0 |
| sky130_fd_sc_hs__bufbuf_16 | 216 | 84 | 28 | 0 | 0 |
| sky130_fd_sc_hs__bufbuf_8 | 101 | 36 | 13 | 0 | 0 |
| sky130_fd_sc_hs__bufinv_16 | 203 | 79 | 27 | 0 | 0 |
| sky130_fd_sc_hs__bufinv_8 | 75 | 31 | 17 | 0 | 0 |
| sky130_fd_sc_hs__clkbuf_1 | 24 | 10 | 2 | 0 | 0 |
| sky130_fd_sc_hs__clkbuf_16 | 149 | 68 | 44 | 0 | 0 |
| sky130_fd_sc_hs__clkbuf_2 | 21 | 12 | 7 | 0 | 0 |
| sky130_fd_sc_hs__clkbuf_4 | 39 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hs__clkbuf_8 | 75 | 26 | 11 | 0 | 0 |
| sky130_fd_sc_hs__clkdlyinv3sd1_1 | 33 | 15 | 8 | 0 | 0 |
| sky130_fd_sc_hs__clkdlyinv3sd2_1 | 33 | 15 | 8 | 0 | 0 |
| sky130_fd_sc_hs__clkdlyinv3sd3_1 | 33 | 15 | 8 | 1 | 1 |
| sky130_fd_sc_hs__clkdlyinv5sd1_1 | 57 | 23 | 13 | 0 | 0 |
| sky130_fd_sc_hs__clkdlyinv5sd2_1 | 57 | 23 | 13 | 0 | 0 |
| sky130_fd_sc_hs__clkdlyinv5sd3_1 | 57 | 23 | 13 | 1 | 1 |
| sky130_fd_sc_hs__clkinv_1 | 17 | 8 | 2 | 0 | 0 |
| sky130_fd_sc_hs__clkinv_16 | 190 | 72 | 42 | 0 | 0 |
| sky130_fd_sc_hs__clkinv_2 | 24 | 10 | 2 | 0 | 0 |
| sky130_fd_sc_hs__clkinv_4 | 43 | 15 | 3 | 0 | 0 |
| sky130_fd_sc_hs__clkinv_8 | 86 | 25 | 8 | 0 | 0 |
| sky130_fd_sc_hs__conb_1 | 15 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hs__decap_4 | 18 | 8 | 4 | 0 | 0 |
| sky130_fd_sc_hs__decap_8 | 32 | 11 | 5 | 0 | 0 |
| sky130_fd_sc_hs__dfbbn_1 | 145 | 69 | 51 | 0 | 0 |
| sky130_fd_sc_hs__dfbbn_2 | 161 | 73 | 49 | 0 | 0 |
| sky130_fd_sc_hs__dfbbp_1 | 144 | 63 | 39 | 0 | 0 |
| sky130_fd_sc_hs__dfrbp_1 | 127 | 56 | 39 | 0 | 0 |
| sky130_fd_sc_hs__dfrbp_2 | 150 | 65 | 42 | 0 | 0 |
| sky130_fd_sc_hs__dfrtn_1 | 120 | 55 | 37 | 0 | 0 |
| sky130_fd_sc_hs__dfrtp_1 | 116 | 54 | 39 | 0 | 0 |
| sky130_fd_sc_hs__dfrtp_2 | 124 | 56 | 38 | 0 | 0 |
| sky130_fd_sc_hs__dfrtp_4 | 144 | 62 | 41 | 0 | 0 |
| sky130_fd_sc_hs__dfsbp_1 | 126 | 57 | 39 | 0 | 0 |
| sky130_fd_sc_hs__dfsbp_2 | 143 | 61 | 38 | 0 | 0 |
| sky130_fd_sc_hs__dfstp_1 | 120 | 54 | 37 | 0 | 0 |
| sky130_fd_sc_hs__dfstp_2 | 129 | 56 | 35 | 0 | 0 |
| sky130_fd_sc_hs__dfstp_4 | 145 | 61 | 36 | 0 | 0 |
| sky130_fd_sc_hs__dfxbp_1 | 104 | 49 | 34 | 0 | 0 |
| sky130_fd_sc_hs__dfxbp_2 | 121 | 53 | 34 | 0 | 0 |
| sky130_fd_sc_hs__dfxtp_1 | 86 | 42 | 31 | 0 | 0 |
| sky130_fd_sc_hs__dfxtp_2 | 94 | 44 | 31 | 0 | 0 |
| sky130_fd_sc_hs__dfxtp_4 | 107 | 48 | 31 | 0 | 0 |
| sky130_fd_sc_hs__diode_2 | 10 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hs__dlclkp_1 | 73 | 31 | 16 | 0 | 0 |
| sky130_fd_sc_hs__dlclkp_2 | 91 | 34 | 13 | 0 | 0 |
| sky130_fd_sc_hs__dlclkp_4 | 100 | 39 | 19 | 0 | 0 |
| sky130_fd_sc_hs__dlrbn_1 | 97 | 40 | 19 | 0 | 0 |
| sky130_fd_sc_hs__dlrbn_2 | 103 | 44 | 24 | 0 | 0 |
| sky130_fd_sc_hs__dlrbp_1 | 89 | 40 | 23 | 0 | 0 |
| sky130_fd_sc_hs__dlrbp_2 | 107 | 44 | 22 | 0 | 0 |
| sky130_fd_sc_hs__dlrtn_1 | 75 | 33 | 20 | 0 | 0 |
| sky130_fd_sc_hs__dlrtn_2 | 85 | 35 | 20 | 0 | 0 |
| sky130_fd_sc_hs__dlrtn_4 | 108 | 45 | 21 | 0 | 0 |
| sky130_fd_sc_hs__dlrtp_1 | 69 | 33 | 24 | 0 | 0 |
| sky130_fd_sc_hs__dlrtp_2 | 77 | 35 | 22 | 0 | 0 |
| sky130_fd_sc_hs__dlrtp_4 | 104 | 45 | 25 | 0 | 0 |
| sky130_fd_sc_hs__dlxbn_1 | 92 | 39 | 20 | 0 | 0 |
| sky130_fd_sc_hs__dlxbn_2 | 105 | 43 | 21 | 0 | 0 |
| sky130_fd_sc_hs__dlxbp_1 | 91 | 39 | 21 | 0 | 0 |
| sky130_fd_sc_hs__dlxtn_1 | 75 | 32 | 17 | 1 | 0 |
| sky130_fd_sc_hs__dlxtn_2 | 82 | 34 | 16 | 1 | 0 |
| sky130_fd_sc_hs__dlxtn_4 | 93 | 38 | 18 | 0 | 0 |
| sky130_fd_sc_hs__dlxtp_1 | 80 | 37 | 24 | 0 | 0 |
| sky130_fd_sc_hs__dlygate4sd1_1 | 38 | 18 | 11 | 1 | 0 |
| sky130_fd_sc_hs__dlygate4sd2_1 | 38 | 18 | 11 | 1 | 0 |
| sky130_fd_sc_hs__dlygate4sd3_1 | 38 | 18 | 11 | 1 | 0 |
| sky130_fd_sc_hs__dlymetal6s2s_1 | 59 | 29 | 18 | 0 | 0 |
| sky130_fd_sc_hs__dlymetal6s4s_1 | 59 | 29 | 18 | 0 | 0 |
| sky130_fd_sc_hs__dlymetal6s6s_1 | 59 | 29 | 18 | 0 | 0 |
| sky130_fd_sc_hs__ebufn_1 | 39 | 17 | 9 | 0 | 0 |
| sky130_fd_sc_hs__ebufn_2 | 52 | 22 | 9 | 0 | 0 |
| sky130_fd_sc_hs__ebufn_4 | 78 | 30 | 10 | 0 | 0 |
| sky130_fd_sc_hs__ebufn_8 | 135 | 48 | 16 | 0 | 0 |
| sky130_fd_sc_hs__edfxbp_1 | 153 | 63 | 40 | 0 | 0 |
| sky130_fd_sc_hs__edfxtp_1 | 133 | 60 | 41 | 0 | 0 |
| sky130_fd_sc_hs__einvn_1 | 27 | 11 | 3 | 0 | 0 |
| sky130_fd_sc_hs__einvn_2 | 46 | 19 | 7 | 0 | 0 |
| sky130_fd_sc_hs__einvn_4 | 79 | 27 | 5 | 0 | 0 |
| sky130_fd_sc_hs__einvn_8 | 130 | 43 | 8 | 0 | 0 |
| sky130_fd_sc_hs__einvp_1 | 29 | 11 | 1 | 0 | 0 |
| sky130_fd_sc_hs__einvp_2 | 46 | 19 | 6 | 0 | 0 |
| sky130_fd_sc_hs__einvp_4 | 82 | 27 | 3 | 0 | 0 |
| sky130_fd_sc_hs__einvp_8 | 135 | 43 | 8 | 0 | 0 |
| sky130_fd_sc_hs__fa_1 | 95 | 42 | 26 | 0 | 0 |
| sky130_fd_sc_hs__fa_2 | 93 | 45 | 34 | 0 | 0 |
| sky130_fd_sc_hs__fa_4 | 128 | 52 | 27 | 0 | 0 |
| sky130_fd_sc_hs__fah_1 | 157 | 63 | 34 | 0 | 0 |
| sky130_fd_sc_hs__fah_2 | 153 | 66 | 42 | 0 | 0 |
| sky130_fd_sc_hs__fah_4 | 178 | 73 | 42 | 0 | 0 |
| sky130_fd_sc_hs__fahcin_1 | 151 | 59 | 30 | 0 | 0 |
| sky130_fd_sc_hs__fahcon_1 | 150 | 59 | 27 | 0 | 0 |
| sky130_fd_sc_hs__fill_1 | 2 | 2 | 2 | 0 | 0 |
| sky130_fd_sc_hs__fill_2 | 4 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hs__fill_4 | 8 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hs__fill_8 | 16 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hs__fill_diode_2 | 8 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hs__fill_diode_4 | 16 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hs__fill_diode_8 | 36 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hs__ha_1 | 56 | 24 | 12 | 0 | 0 |
| sky130_fd_sc_hs__ha_2 | 57 | 28 | 20 | 0 | 0 |
| sky130_fd_sc_hs__ha_4 | 123 | 49 | 21 | 0 | 0 |
| sky130_fd_sc_hs__inv_1 | 18 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__inv_16 | 141 | 58 | 22 | 0 | 0 |
| sky130_fd_sc_hs__inv_2 | 22 | 9 | 1 | 0 | 0 |
| sky130_fd_sc_hs__inv_4 | 35 | 13 | 2 | 0 | 0 |
| sky130_fd_sc_hs__inv_8 | 64 | 21 | 2 | 0 | 0 |
| sky130_fd_sc_hs__maj3_1 | 42 | 17 | 8 | 0 | 0 |
| sky130_fd_sc_hs__maj3_2 | 56 | 19 | 5 | 0 | 0 |
| sky130_fd_sc_hs__maj3_4 | 95 | 43 | 27 | 0 | 0 |
| sky130_fd_sc_hs__mux2_1 | 42 | 18 | 10 | 0 | 0 |
| sky130_fd_sc_hs__mux2_2 | 52 | 26 | 19 | 0 | 0 |
| sky130_fd_sc_hs__mux2_4 | 91 | 38 | 19 | 0 | 0 |
| sky130_fd_sc_hs__mux2i_1 | 48 | 20 | 6 | 0 | 0 |
| sky130_fd_sc_hs__mux2i_2 | 66 | 29 | 16 | 0 | 0 |
| sky130_fd_sc_hs__mux2i_4 | 119 | 45 | 21 | 2 | 0 |
| sky130_fd_sc_hs__mux4_1 | 98 | 38 | 21 | 1 | 0 |
| sky130_fd_sc_hs__mux4_2 | 109 | 45 | 27 | 0 | 0 |
| sky130_fd_sc_hs__mux4_4 | 212 | 81 | 32 | 0 | 0 |
| sky130_fd_sc_hs__nand2_1 | 21 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hs__nand2_2 | 32 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hs__nand2_4 | 66 | 18 | 6 | 0 | 0 |
| sky130_fd_sc_hs__nand2_8 | 115 | 31 | 9 | 0 | 0 |
| sky130_fd_sc_hs__nand2b_1 | 26 | 12 | 4 | 0 | 0 |
| sky130_fd_sc_hs__nand2b_2 | 37 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hs__nand2b_4 | 81 | 23 | 5 | 0 | 0 |
| sky130_fd_sc_hs__nand3_1 | 30 | 11 | 2 | 0 | 0 |
| sky130_fd_sc_hs__nand3_2 | 43 | 20 | 10 | 0 | 0 |
| sky130_fd_sc_hs__nand3_4 | 94 | 26 | 6 | 0 | 0 |
| sky130_fd_sc_hs__nand3b_1 | 34 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hs__nand3b_2 | 58 | 23 | 7 | 0 | 0 |
| sky130_fd_sc_hs__nand3b_4 | 79 | 30 | 20 | 0 | 0 |
| sky130_fd_sc_hs__nand4_1 | 34 | 13 | 4 | 0 | 0 |
| sky130_fd_sc_hs__nand4_2 | 66 | 25 | 8 | 0 | 0 |
| sky130_fd_sc_hs__nand4_4 | 126 | 33 | 15 | 0 | 0 |
| sky130_fd_sc_hs__nand4b_1 | 39 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hs__nand4b_2 | 74 | 29 | 13 | 0 | 0 |
| sky130_fd_sc_hs__nand4b_4 | 122 | 38 | 17 | 0 | 0 |
| sky130_fd_sc_hs__nand4bb_1 | 46 | 21 | 12 | 0 | 0 |
| sky130_fd_sc_hs__nand4bb_2 | 84 | 33 | 14 | 0 | 0 |
| sky130_fd_sc_hs__nand4bb_4 | 136 | 50 | 18 | 0 | 0 |
| sky130_fd_sc_hs__nor2_1 | 20 | 9 | 2 | 0 | 0 |
| sky130_fd_sc_hs__nor2_2 | 34 | 12 | 1 | 0 | 0 |
| sky130_fd_sc_hs__nor2_4 | 67 | 18 | 1 | 0 | 0 |
| sky130_fd_sc_hs__nor2_8 | 114 | 30 | 1 | 0 | 0 |
| sky130_fd_sc_hs__nor2b_1 | 27 | 12 | 5 | 0 | 0 |
| sky130_fd_sc_hs__nor2b_2 | 46 | 18 | 5 | 0 | 0 |
| sky130_fd_sc_hs__nor2b_4 | 66 | 23 | 6 | 0 | 0 |
| sky130_fd_sc_hs__nor3_1 | 24 | 11 | 4 | 0 | 0 |
| sky130_fd_sc_hs__nor3_2 | 47 | 17 | 3 | 0 | 0 |
| sky130_fd_sc_hs__nor3_4 | 71 | 27 | 14 | 0 | 0 |
| sky130_fd_sc_hs__nor3b_1 | 30 | 14 | 6 | 0 | 0 |
| sky130_fd_sc_hs__nor3b_2 | 68 | 24 | 2 | 0 | 0 |
| sky130_fd_sc_hs__nor3b_4 | 101 | 36 | 12 | 0 | 0 |
| sky130_fd_sc_hs__nor4_1 | 30 | 13 | 6 | 0 | 0 |
| sky130_fd_sc_hs__nor4_2 | 52 | 22 | 10 | 0 | 0 |
| sky130_fd_sc_hs__nor4_4 | 122 | 33 | 3 | 0 | 0 |
| sky130_fd_sc_hs__nor4b_1 | 34 | 16 | 9 | 0 | 0 |
| sky130_fd_sc_hs__nor4b_2 | 77 | 29 | 6 | 0 | 0 |
| sky130_fd_sc_hs__nor4b_4 | 135 | 46 | 8 | 0 | 0 |
| sky130_fd_sc_hs__nor4bb_1 | 50 | 20 | 8 | 0 | 0 |
| sky130_fd_sc_hs__nor4bb_2 | 96 | 33 | 9 | 0 | 0 |
| sky130_fd_sc_hs__nor4bb_4 | 137 | 52 | 18 | 0 | 0 |
| sky130_fd_sc_hs__o2111a_1 | 46 | 20 | 8 | 0 | 0 |
| sky130_fd_sc_hs__o2111a_2 | 60 | 22 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o2111a_4 | 99 | 41 | 18 | 0 | 0 |
| sky130_fd_sc_hs__o2111ai_1 | 43 | 16 | 6 | 0 | 0 |
| sky130_fd_sc_hs__o2111ai_2 | 78 | 31 | 10 | 0 | 0 |
| sky130_fd_sc_hs__o2111ai_4 | 138 | 45 | 17 | 0 | 0 |
| sky130_fd_sc_hs__o211a_1 | 55 | 18 | 4 | 0 | 0 |
| sky130_fd_sc_hs__o211a_2 | 49 | 20 | 9 | 0 | 0 |
| sky130_fd_sc_hs__o211a_4 | 88 | 34 | 10 | 0 | 0 |
| sky130_fd_sc_hs__o211ai_1 | 36 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hs__o211ai_2 | 70 | 26 | 5 | 0 | 0 |
| sky130_fd_sc_hs__o211ai_4 | 108 | 38 | 11 | 0 | 0 |
| sky130_fd_sc_hs__o21a_1 | 38 | 16 | 5 | 0 | 0 |
| sky130_fd_sc_hs__o21a_2 | 48 | 18 | 4 | 0 | 0 |
| sky130_fd_sc_hs__o21a_4 | 79 | 29 | 7 | 1 | 0 |
| sky130_fd_sc_hs__o21ai_1 | 29 | 12 | 4 | 0 | 0 |
| sky130_fd_sc_hs__o21ai_2 | 43 | 20 | 9 | 0 | 0 |
| sky130_fd_sc_hs__o21ai_4 | 79 | 30 | 10 | 0 | 0 |
| sky130_fd_sc_hs__o21ba_1 | 47 | 20 | 8 | 0 | 0 |
| sky130_fd_sc_hs__o21ba_2 | 44 | 21 | 12 | 0 | 0 |
| sky130_fd_sc_hs__o21ba_4 | 74 | 32 | 16 | 0 | 0 |
| sky130_fd_sc_hs__o21bai_1 | 37 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o21bai_2 | 53 | 24 | 13 | 0 | 0 |
| sky130_fd_sc_hs__o21bai_4 | 98 | 36 | 9 | 0 | 0 |
| sky130_fd_sc_hs__o221a_1 | 54 | 21 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o221a_2 | 59 | 23 | 9 | 0 | 0 |
| sky130_fd_sc_hs__o221a_4 | 104 | 39 | 10 | 0 | 0 |
| sky130_fd_sc_hs__o221ai_1 | 47 | 18 | 6 | 0 | 0 |
| sky130_fd_sc_hs__o221ai_2 | 67 | 32 | 19 | 0 | 0 |
| sky130_fd_sc_hs__o221ai_4 | 134 | 52 | 19 | 0 | 0 |
| sky130_fd_sc_hs__o22a_1 | 51 | 18 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o22a_2 | 49 | 20 | 9 | 0 | 0 |
| sky130_fd_sc_hs__o22a_4 | 88 | 34 | 12 | 0 | 0 |
| sky130_fd_sc_hs__o22ai_1 | 34 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hs__o22ai_2 | 65 | 25 | 6 | 0 | 0 |
| sky130_fd_sc_hs__o22ai_4 | 102 | 42 | 20 | 0 | 0 |
| sky130_fd_sc_hs__o2bb2a_1 | 52 | 21 | 8 | 0 | 0 |
| sky130_fd_sc_hs__o2bb2a_2 | 54 | 23 | 10 | 0 | 0 |
| sky130_fd_sc_hs__o2bb2a_4 | 90 | 35 | 15 | 0 | 0 |
| sky130_fd_sc_hs__o2bb2ai_1 | 43 | 18 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o2bb2ai_2 | 70 | 32 | 18 | 0 | 0 |
| sky130_fd_sc_hs__o2bb2ai_4 | 150 | 51 | 12 | 0 | 0 |
| sky130_fd_sc_hs__o311a_1 | 51 | 20 | 8 | 0 | 0 |
| sky130_fd_sc_hs__o311a_2 | 50 | 21 | 11 | 0 | 0 |
| sky130_fd_sc_hs__o311a_4 | 109 | 42 | 18 | 0 | 0 |
| sky130_fd_sc_hs__o311ai_1 | 40 | 16 | 6 | 0 | 0 |
| sky130_fd_sc_hs__o311ai_2 | 77 | 31 | 10 | 0 | 0 |
| sky130_fd_sc_hs__o311ai_4 | 148 | 48 | 14 | 0 | 0 |
| sky130_fd_sc_hs__o31a_1 | 39 | 17 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o31a_2 | 42 | 19 | 10 | 0 | 0 |
| sky130_fd_sc_hs__o31a_4 | 91 | 35 | 11 | 0 | 0 |
| sky130_fd_sc_hs__o31ai_1 | 37 | 14 | 5 | 0 | 0 |
| sky130_fd_sc_hs__o31ai_2 | 63 | 25 | 8 | 0 | 0 |
| sky130_fd_sc_hs__o31ai_4 | 110 | 39 | 13 | 0 | 0 |
| sky130_fd_sc_hs__o32a_1 | 44 | 19 | 8 | 0 | 0 |
| sky130_fd_sc_hs__o32a_2 | 54 | 21 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o32a_4 | 98 | 42 | 22 | 0 | 0 |
| sky130_fd_sc_hs__o32ai_1 | 38 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o32ai_2 | 79 | 31 | 10 | 0 | 0 |
| sky130_fd_sc_hs__o32ai_4 | 145 | 51 | 16 | 0 | 0 |
| sky130_fd_sc_hs__o41a_1 | 48 | 20 | 8 | 0 | 0 |
| sky130_fd_sc_hs__o41a_2 | 59 | 22 | 9 | 0 | 0 |
| sky130_fd_sc_hs__o41a_4 | 100 | 40 | 17 | 0 | 0 |
| sky130_fd_sc_hs__o41ai_1 | 38 | 16 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o41ai_2 | 85 | 31 | 7 | 0 | 0 |
| sky130_fd_sc_hs__o41ai_4 | 140 | 49 | 10 | 0 | 0 |
| sky130_fd_sc_hs__or2_1 | 27 | 12 | 5 | 0 | 0 |
| sky130_fd_sc_hs__or2_2 | 27 | 14 | 8 | 0 | 0 |
| sky130_fd_sc_hs__or2_4 | 54 | 22 | 9 | 0 | 0 |
| sky130_fd_sc_hs__or2b_1 | 39 | 16 | 6 | 0 | 0 |
| sky130_fd_sc_hs__or2b_2 | 35 | 17 | 10 | 0 | 0 |
| sky130_fd_sc_hs__or2b_4 | 87 | 28 | 3 | 0 | 0 |
| sky130_fd_sc_hs__or3_1 | 32 | 14 | 7 | 0 | 0 |
| sky130_fd_sc_hs__or3_2 | 39 | 16 | 6 | 0 | 0 |
| sky130_fd_sc_hs__or3_4 | 70 | 27 | 10 | 0 | 0 |
| sky130_fd_sc_hs__or3b_1 | 44 | 19 | 9 | 0 | 0 |
| sky130_fd_sc_hs__or3b_2 | 38 | 19 | 12 | 0 | 0 |
| sky130_fd_sc_hs__or3b_4 | 76 | 31 | 13 | 0 | 0 |
| sky130_fd_sc_hs__or4_1 | 34 | 16 | 10 | 0 | 0 |
| sky130_fd_sc_hs__or4_2 | 42 | 18 | 9 | 0 | 0 |
| sky130_fd_sc_hs__or4_4 | 83 | 32 | 11 | 0 | 0 |
| sky130_fd_sc_hs__or4b_1 | 45 | 20 | 11 | 0 | 0 |
| sky130_fd_sc_hs__or4b_2 | 43 | 21 | 14 | 0 | 0 |
| sky130_fd_sc_hs__or4b_4 | 97 | 39 | 18 | 0 | 0 |
| sky130_fd_sc_hs__or4bb_1 | 51 | 24 | 15 | 0 | 0 |
| sky130_fd_sc_hs__or4bb_2 | 48 | 25 | 18 | 0 | 0 |
| sky130_fd_sc_hs__or4bb_4 | 101 | 38 | 19 | 0 | 0 |
| sky130_fd_sc_hs__sdfbbn_1 | 178 | 80 | 53 | 0 | 0 |
| sky130_fd_sc_hs__sdfbbn_2 | 204 | 84 | 48 | 0 | 0 |
| sky130_fd_sc_hs__sdfbbp_1 | 166 | 74 | 50 | 0 | 0 |
| sky130_fd_sc_hs__sdfrbp_1 | 153 | 67 | 45 | 0 | 0 |
| sky130_fd_sc_hs__sdfrbp_2 | 164 | 71 | 46 | 0 | 0 |
| sky130_fd_sc_hs__sdfrtn_1 | 145 | 67 | 50 | 0 | 0 |
| sky130_fd_sc_hs__sdfrtp_1 | 146 | 65 | 44 | 0 | 0 |
| sky130_fd_sc_hs__sdfrtp_2 | 160 | 67 | 42 | 0 | 0 |
| sky130_fd_sc_hs__sdfrtp_4 | 164 | 70 | 43 | 0 | 0 |
| sky130_fd_sc_hs__sdfsbp_1 | 150 | 69 | 47 | 0 | 0 |
| sky130_fd_sc_hs__sdfsbp_2 | 199 | 83 | 46 | 0 | 0 |
| sky130_fd_sc_hs__sdfstp_1 | 147 | 66 | 43 | 0 | 0 |
| sky130_fd_sc_hs__sdfstp_2 | 160 | 73 | 49 | 0 | 0 |
| sky130_fd_sc_hs__sdfstp_4 | 176 | 78 | 48 | 0 | 0 |
| sky130_fd_sc_hs__sdfxbp_1 | 133 | 60 | 39 | 0 | 0 |
| sky130_fd_sc_hs__sdfxbp_2 | 147 | 64 | 40 | 0 | 0 |
| sky130_fd_sc_hs__sdfxtp_1 | 114 | 53 | 36 | 0 | 0 |
| sky130_fd_sc_hs__sdfxtp_2 | 124 | 55 | 35 | 0 | 0 |
| sky130_fd_sc_hs__sdfxtp_4 | 130 | 59 | 39 | 0 | 0 |
| sky130_fd_sc_hs__sdlclkp_1 | 83 | 37 | 21 | 0 | 0 |
| sky130_fd_sc_hs__sdlclkp_2 | 90 | 39 | 22 | 0 | 0 |
| sky130_fd_sc_hs__sdlclkp_4 | 106 | 43 | 22 | 0 | 0 |
| sky130_fd_sc_hs__sedfxbp_1 | 167 | 75 | 54 | 0 | 0 |
| sky130_fd_sc_hs__sedfxbp_2 | 179 | 79 | 54 | 1 | 0 |
| sky130_fd_sc_hs__sedfxtp_1 | 159 | 72 | 51 | 0 | 0 |
| sky130_fd_sc_hs__sedfxtp_2 | 168 | 74 | 50 | 0 | 0 |
| sky130_fd_sc_hs__sedfxtp_4 | 175 | 78 | 55 | 1 | 0 |
| sky130_fd_sc_hs__tap_1 | 6 | 4 | 2 | 0 | 0 |
| sky130_fd_sc_hs__tap_2 | 12 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hs__tapmet1_2 | 14 | 6 | 2 | 0 | 0 |
| sky130_fd_sc_hs__tapvgnd_1 | 7 | 5 | 3 | 0 | 0 |
| sky130_fd_sc_hs__tapvgnd2_1 | 7 | 5 | 3 | 0 | 0 |
| sky130_fd_sc_hs__tapvpwrvgnd_1 | 6 | 4 | 2 | 0 | 0 |
| sky130_fd_sc_hs__xnor2_1 | 38 | 17 | 7 | 0 | 0 |
| sky130_fd_sc_hs__xnor2_2 | 55 | 28 | 20 | 0 | 0 |
| sky130_fd_sc_hs__xnor2_4 | 102 | 44 | 27 | 0 | 0 |
| sky130_fd_sc_hs__xnor3_1 | 89 | 43 | 28 | 0 | 0 |
| sky130_fd_sc_hs__xnor3_2 | 98 | 45 | 27 | 0 | 0 |
| sky130_fd_sc_hs__xnor3_4 | 123 | 49 | 28 | 0 | 0 |
| sky130_fd_sc_hs__xor2_1 | 44 | 17 | 5 | 0 | 0 |
| sky130_fd_sc_hs__xor2_2 | 52 | 24 | 13 | 0 | 0 |
| sky130_fd_sc_hs__xor2_4 | 95 | 41 | 24 | 0 | 0 |
| sky130_fd_sc_hs__xor3_1 | 101 | 43 | 24 | 0 | 0 |
| sky130_fd_sc_hs__xor3_2 | 107 | 45 | 26 | 0 | 0 |
| sky130_fd_sc_hs__xor3_4 | 127 | 49 | 22 | 0 | 0 |

## Cuts per layer pair (all cells)

| cut | lower | cuts | connections | single | single with room (kit) | single with room (relaxed) |
|---|---|---|---|---|---|---|
| licon1 | poly | 3794 | 2623 | 1994 | 3 | 3 |
| licon1 | sd | 15561 | 8546 | 3542 | 11 | 3 |
| licon1 | tap | 32 | 12 | 0 | 0 | 0 |
| mcon | li1 | 10798 | 1062 | 289 | 0 | 0 |

## Relaxed-rule deck (warnings, not sign-off): places below kit + margin per rule

| rule | kit + margin (um) | places | cells | of which below the kit value (errors) | least distance (um) |
|---|---|---|---|---|---|
| licon.5a | 0.06 | 2524 | 293 | 0 | 0.040 |
| licon.8 | 0.07 | 0 | 0 | 0 | - |
| licon.11a | 0.08 | 17565 | 375 | 0 | 0.050 |
| licon.14 | 0.21 | 723 | 255 | 0 | 0.190 |
| m1.4 | 0.06 | 581 | 69 | 0 | 0.030 |
| via.4a | 0.085 | 0 | 0 | 0 | - |
| li.3 | 0.2 | 7793 | 380 | 0 | 0.170 |
| m1.2 | 0.17 | 4 | 4 | 0 | 0.140 |
| poly.2 | 0.24 | 1388 | 251 | 0 | 0.210 |
| difftap.3 | 0.3 | 658 | 222 | 0 | 0.270 |

## Relaxed-rule deck: places below kit + margin per cell (cells with any; every place is in the JSON)

| cell | licon.5a | licon.8 | licon.11a | licon.14 | m1.4 | via.4a | li.3 | m1.2 | poly.2 | difftap.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__a2111o_1 | 19 | 0 | 29 | 1 | 0 | 0 | 14 | 0 | 5 | 0 |
| sky130_fd_sc_hs__a2111o_2 | 18 | 0 | 34 | 1 | 0 | 0 | 16 | 0 | 4 | 0 |
| sky130_fd_sc_hs__a2111o_4 | 21 | 0 | 113 | 0 | 0 | 0 | 30 | 0 | 4 | 2 |
| sky130_fd_sc_hs__a2111oi_1 | 7 | 0 | 17 | 1 | 0 | 0 | 9 | 0 | 4 | 0 |
| sky130_fd_sc_hs__a2111oi_2 | 14 | 0 | 61 | 0 | 0 | 0 | 17 | 0 | 2 | 1 |
| sky130_fd_sc_hs__a2111oi_4 | 14 | 0 | 130 | 1 | 0 | 0 | 29 | 0 | 2 | 1 |
| sky130_fd_sc_hs__a211o_1 | 16 | 0 | 26 | 2 | 0 | 0 | 11 | 0 | 5 | 0 |
| sky130_fd_sc_hs__a211o_2 | 13 | 0 | 31 | 0 | 0 | 0 | 14 | 0 | 4 | 1 |
| sky130_fd_sc_hs__a211o_4 | 21 | 0 | 79 | 3 | 0 | 0 | 23 | 0 | 7 | 1 |
| sky130_fd_sc_hs__a211oi_1 | 10 | 0 | 19 | 1 | 0 | 0 | 8 | 0 | 3 | 0 |
| sky130_fd_sc_hs__a211oi_2 | 17 | 0 | 57 | 3 | 0 | 0 | 16 | 0 | 2 | 2 |
| sky130_fd_sc_hs__a211oi_4 | 17 | 0 | 107 | 0 | 0 | 0 | 23 | 0 | 0 | 1 |
| sky130_fd_sc_hs__a21bo_1 | 15 | 0 | 25 | 1 | 0 | 0 | 12 | 0 | 2 | 0 |
| sky130_fd_sc_hs__a21bo_2 | 11 | 0 | 29 | 2 | 0 | 0 | 14 | 0 | 4 | 1 |
| sky130_fd_sc_hs__a21bo_4 | 12 | 0 | 68 | 3 | 0 | 0 | 20 | 0 | 3 | 1 |
| sky130_fd_sc_hs__a21boi_1 | 13 | 0 | 22 | 2 | 0 | 0 | 12 | 0 | 3 | 0 |
| sky130_fd_sc_hs__a21boi_2 | 21 | 0 | 60 | 1 | 0 | 0 | 19 | 0 | 0 | 2 |
| sky130_fd_sc_hs__a21boi_4 | 21 | 0 | 104 | 0 | 0 | 0 | 19 | 0 | 0 | 1 |
| sky130_fd_sc_hs__a21o_1 | 15 | 0 | 25 | 2 | 0 | 0 | 8 | 0 | 3 | 0 |
| sky130_fd_sc_hs__a21o_2 | 18 | 0 | 44 | 4 | 0 | 0 | 10 | 0 | 2 | 1 |
| sky130_fd_sc_hs__a21o_4 | 16 | 0 | 80 | 0 | 0 | 0 | 20 | 0 | 1 | 1 |
| sky130_fd_sc_hs__a21oi_1 | 11 | 0 | 16 | 2 | 0 | 0 | 8 | 0 | 2 | 0 |
| sky130_fd_sc_hs__a21oi_2 | 16 | 0 | 32 | 0 | 0 | 0 | 13 | 0 | 2 | 0 |
| sky130_fd_sc_hs__a21oi_4 | 12 | 0 | 77 | 0 | 0 | 0 | 19 | 0 | 0 | 0 |
| sky130_fd_sc_hs__a221o_1 | 16 | 0 | 30 | 1 | 0 | 0 | 12 | 0 | 5 | 1 |
| sky130_fd_sc_hs__a221o_2 | 11 | 0 | 43 | 2 | 0 | 0 | 17 | 0 | 4 | 1 |
| sky130_fd_sc_hs__a221o_4 | 18 | 0 | 60 | 4 | 4 | 0 | 31 | 0 | 5 | 0 |
| sky130_fd_sc_hs__a221oi_1 | 19 | 0 | 23 | 1 | 0 | 0 | 13 | 0 | 4 | 0 |
| sky130_fd_sc_hs__a221oi_2 | 18 | 0 | 57 | 0 | 0 | 0 | 26 | 0 | 5 | 1 |
| sky130_fd_sc_hs__a221oi_4 | 23 | 0 | 125 | 0 | 0 | 0 | 21 | 0 | 2 | 1 |
| sky130_fd_sc_hs__a222o_1 | 2 | 0 | 29 | 5 | 0 | 0 | 14 | 0 | 3 | 1 |
| sky130_fd_sc_hs__a222o_2 | 1 | 0 | 24 | 1 | 0 | 0 | 19 | 0 | 1 | 2 |
| sky130_fd_sc_hs__a222oi_1 | 2 | 0 | 25 | 5 | 0 | 0 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hs__a222oi_2 | 7 | 0 | 60 | 1 | 0 | 0 | 29 | 0 | 6 | 2 |
| sky130_fd_sc_hs__a22o_1 | 10 | 0 | 24 | 1 | 0 | 0 | 12 | 0 | 4 | 0 |
| sky130_fd_sc_hs__a22o_2 | 10 | 0 | 30 | 1 | 0 | 0 | 16 | 0 | 4 | 1 |
| sky130_fd_sc_hs__a22o_4 | 15 | 0 | 76 | 3 | 0 | 0 | 21 | 0 | 7 | 0 |
| sky130_fd_sc_hs__a22oi_1 | 8 | 0 | 15 | 1 | 0 | 0 | 9 | 0 | 3 | 0 |
| sky130_fd_sc_hs__a22oi_2 | 15 | 0 | 42 | 1 | 0 | 0 | 18 | 0 | 4 | 0 |
| sky130_fd_sc_hs__a22oi_4 | 12 | 0 | 112 | 0 | 0 | 0 | 23 | 0 | 2 | 1 |
| sky130_fd_sc_hs__a2bb2o_1 | 13 | 0 | 27 | 4 | 0 | 0 | 15 | 0 | 4 | 1 |
| sky130_fd_sc_hs__a2bb2o_2 | 12 | 0 | 33 | 4 | 0 | 0 | 16 | 0 | 5 | 0 |
| sky130_fd_sc_hs__a2bb2o_4 | 16 | 0 | 78 | 0 | 0 | 0 | 23 | 0 | 4 | 1 |
| sky130_fd_sc_hs__a2bb2oi_1 | 16 | 0 | 24 | 3 | 0 | 0 | 13 | 0 | 4 | 0 |
| sky130_fd_sc_hs__a2bb2oi_2 | 18 | 0 | 57 | 0 | 0 | 0 | 16 | 0 | 1 | 0 |
| sky130_fd_sc_hs__a2bb2oi_4 | 17 | 0 | 118 | 1 | 0 | 0 | 29 | 0 | 1 | 0 |
| sky130_fd_sc_hs__a311o_1 | 9 | 0 | 24 | 4 | 0 | 0 | 7 | 0 | 6 | 0 |
| sky130_fd_sc_hs__a311o_2 | 14 | 0 | 22 | 0 | 0 | 0 | 16 | 0 | 5 | 0 |
| sky130_fd_sc_hs__a311o_4 | 15 | 0 | 72 | 0 | 4 | 0 | 32 | 0 | 3 | 2 |
| sky130_fd_sc_hs__a311oi_1 | 8 | 0 | 19 | 1 | 0 | 0 | 10 | 0 | 4 | 0 |
| sky130_fd_sc_hs__a311oi_2 | 16 | 0 | 67 | 3 | 0 | 0 | 21 | 0 | 2 | 1 |
| sky130_fd_sc_hs__a311oi_4 | 9 | 0 | 136 | 1 | 0 | 0 | 27 | 0 | 1 | 1 |
| sky130_fd_sc_hs__a31o_1 | 10 | 0 | 23 | 2 | 0 | 0 | 12 | 0 | 3 | 0 |
| sky130_fd_sc_hs__a31o_2 | 2 | 0 | 29 | 4 | 0 | 0 | 16 | 0 | 0 | 0 |
| sky130_fd_sc_hs__a31o_4 | 7 | 0 | 70 | 1 | 0 | 0 | 22 | 0 | 2 | 3 |
| sky130_fd_sc_hs__a31oi_1 | 3 | 0 | 14 | 4 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hs__a31oi_2 | 8 | 0 | 45 | 3 | 0 | 0 | 13 | 0 | 1 | 0 |
| sky130_fd_sc_hs__a31oi_4 | 8 | 0 | 84 | 0 | 0 | 0 | 23 | 0 | 1 | 1 |
| sky130_fd_sc_hs__a32o_1 | 3 | 0 | 22 | 5 | 0 | 0 | 12 | 0 | 3 | 0 |
| sky130_fd_sc_hs__a32o_2 | 6 | 0 | 19 | 0 | 0 | 0 | 16 | 0 | 0 | 0 |
| sky130_fd_sc_hs__a32o_4 | 9 | 0 | 70 | 2 | 0 | 0 | 31 | 0 | 3 | 1 |
| sky130_fd_sc_hs__a32oi_1 | 2 | 0 | 22 | 5 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hs__a32oi_2 | 6 | 0 | 52 | 3 | 0 | 0 | 20 | 0 | 1 | 2 |
| sky130_fd_sc_hs__a32oi_4 | 0 | 0 | 95 | 0 | 0 | 0 | 31 | 0 | 0 | 2 |
| sky130_fd_sc_hs__a41o_1 | 1 | 0 | 29 | 4 | 0 | 0 | 13 | 0 | 2 | 0 |
| sky130_fd_sc_hs__a41o_2 | 2 | 0 | 23 | 4 | 0 | 0 | 14 | 0 | 1 | 1 |
| sky130_fd_sc_hs__a41o_4 | 16 | 0 | 71 | 1 | 0 | 0 | 28 | 0 | 1 | 2 |
| sky130_fd_sc_hs__a41oi_1 | 0 | 0 | 17 | 0 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hs__a41oi_2 | 5 | 0 | 46 | 0 | 0 | 0 | 21 | 0 | 0 | 2 |
| sky130_fd_sc_hs__a41oi_4 | 0 | 0 | 113 | 0 | 0 | 0 | 31 | 0 | 2 | 2 |
| sky130_fd_sc_hs__and2_1 | 1 | 0 | 12 | 3 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hs__and2_2 | 5 | 0 | 24 | 1 | 0 | 0 | 8 | 0 | 2 | 0 |
| sky130_fd_sc_hs__and2_4 | 4 | 0 | 46 | 2 | 0 | 0 | 14 | 0 | 3 | 0 |
| sky130_fd_sc_hs__and2b_1 | 0 | 0 | 19 | 1 | 0 | 0 | 9 | 0 | 1 | 0 |
| sky130_fd_sc_hs__and2b_2 | 0 | 0 | 15 | 1 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hs__and2b_4 | 9 | 0 | 55 | 2 | 0 | 0 | 16 | 0 | 4 | 0 |
| sky130_fd_sc_hs__and3_1 | 1 | 0 | 15 | 3 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hs__and3_2 | 1 | 0 | 15 | 3 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hs__and3_4 | 0 | 0 | 56 | 0 | 0 | 0 | 20 | 0 | 0 | 1 |
| sky130_fd_sc_hs__and3b_1 | 1 | 0 | 18 | 1 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hs__and3b_2 | 2 | 0 | 28 | 1 | 0 | 0 | 13 | 0 | 0 | 0 |
| sky130_fd_sc_hs__and3b_4 | 7 | 0 | 64 | 0 | 0 | 0 | 22 | 0 | 0 | 1 |
| sky130_fd_sc_hs__and4_1 | 2 | 0 | 13 | 2 | 0 | 0 | 7 | 0 | 4 | 0 |
| sky130_fd_sc_hs__and4_2 | 2 | 0 | 19 | 3 | 0 | 0 | 12 | 0 | 0 | 0 |
| sky130_fd_sc_hs__and4_4 | 1 | 0 | 66 | 1 | 0 | 0 | 22 | 0 | 6 | 0 |
| sky130_fd_sc_hs__and4b_1 | 2 | 0 | 15 | 2 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hs__and4b_2 | 2 | 0 | 16 | 0 | 0 | 0 | 14 | 0 | 2 | 0 |
| sky130_fd_sc_hs__and4b_4 | 2 | 0 | 44 | 1 | 0 | 0 | 26 | 0 | 0 | 0 |
| sky130_fd_sc_hs__and4bb_1 | 1 | 0 | 19 | 1 | 0 | 0 | 17 | 0 | 3 | 1 |
| sky130_fd_sc_hs__and4bb_2 | 1 | 0 | 28 | 2 | 0 | 0 | 17 | 0 | 3 | 1 |
| sky130_fd_sc_hs__and4bb_4 | 4 | 0 | 68 | 5 | 0 | 0 | 30 | 0 | 0 | 2 |
| sky130_fd_sc_hs__buf_1 | 0 | 0 | 8 | 0 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hs__buf_16 | 7 | 0 | 188 | 0 | 32 | 0 | 32 | 1 | 0 | 0 |
| sky130_fd_sc_hs__buf_2 | 3 | 0 | 15 | 0 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__buf_4 | 0 | 0 | 35 | 0 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hs__buf_8 | 0 | 0 | 70 | 0 | 0 | 0 | 15 | 0 | 0 | 0 |
| sky130_fd_sc_hs__bufbuf_16 | 0 | 0 | 219 | 0 | 32 | 0 | 35 | 1 | 0 | 2 |
| sky130_fd_sc_hs__bufbuf_8 | 3 | 0 | 82 | 0 | 0 | 0 | 21 | 0 | 1 | 2 |
| sky130_fd_sc_hs__bufinv_16 | 0 | 0 | 204 | 0 | 32 | 0 | 33 | 1 | 0 | 0 |
| sky130_fd_sc_hs__bufinv_8 | 0 | 0 | 53 | 0 | 0 | 0 | 19 | 0 | 0 | 0 |
| sky130_fd_sc_hs__clkbuf_1 | 0 | 0 | 8 | 0 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hs__clkbuf_16 | 0 | 0 | 147 | 0 | 32 | 0 | 49 | 0 | 0 | 0 |
| sky130_fd_sc_hs__clkbuf_2 | 1 | 0 | 12 | 0 | 0 | 0 | 6 | 0 | 1 | 0 |
| sky130_fd_sc_hs__clkbuf_4 | 0 | 0 | 32 | 0 | 0 | 0 | 8 | 0 | 1 | 0 |
| sky130_fd_sc_hs__clkbuf_8 | 0 | 0 | 58 | 0 | 0 | 0 | 14 | 0 | 0 | 0 |
| sky130_fd_sc_hs__clkdlyinv3sd1_1 | 16 | 0 | 15 | 0 | 0 | 0 | 9 | 0 | 0 | 2 |
| sky130_fd_sc_hs__clkdlyinv3sd2_1 | 16 | 0 | 15 | 0 | 0 | 0 | 9 | 0 | 1 | 2 |
| sky130_fd_sc_hs__clkdlyinv3sd3_1 | 16 | 0 | 15 | 0 | 0 | 0 | 9 | 0 | 1 | 2 |
| sky130_fd_sc_hs__clkdlyinv5sd1_1 | 25 | 0 | 19 | 0 | 0 | 0 | 10 | 0 | 1 | 2 |
| sky130_fd_sc_hs__clkdlyinv5sd2_1 | 25 | 0 | 19 | 0 | 0 | 0 | 10 | 0 | 1 | 2 |
| sky130_fd_sc_hs__clkdlyinv5sd3_1 | 25 | 0 | 25 | 0 | 0 | 0 | 10 | 0 | 1 | 2 |
| sky130_fd_sc_hs__clkinv_1 | 3 | 0 | 8 | 0 | 0 | 0 | 4 | 0 | 0 | 0 |
| sky130_fd_sc_hs__clkinv_16 | 0 | 0 | 157 | 0 | 56 | 0 | 37 | 0 | 0 | 0 |
| sky130_fd_sc_hs__clkinv_2 | 0 | 0 | 17 | 0 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hs__clkinv_4 | 0 | 0 | 29 | 0 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hs__clkinv_8 | 0 | 0 | 56 | 0 | 0 | 0 | 16 | 0 | 0 | 0 |
| sky130_fd_sc_hs__conb_1 | 0 | 0 | 0 | 0 | 0 | 0 | 4 | 0 | 1 | 0 |
| sky130_fd_sc_hs__decap_4 | 4 | 0 | 8 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| sky130_fd_sc_hs__decap_8 | 4 | 0 | 16 | 0 | 0 | 0 | 0 | 0 | 2 | 0 |
| sky130_fd_sc_hs__dfbbn_1 | 41 | 0 | 62 | 3 | 8 | 0 | 46 | 0 | 21 | 10 |
| sky130_fd_sc_hs__dfbbn_2 | 35 | 0 | 82 | 5 | 8 | 0 | 46 | 0 | 17 | 11 |
| sky130_fd_sc_hs__dfbbp_1 | 28 | 0 | 60 | 9 | 4 | 0 | 39 | 0 | 30 | 4 |
| sky130_fd_sc_hs__dfrbp_1 | 8 | 0 | 48 | 3 | 6 | 0 | 34 | 0 | 15 | 5 |
| sky130_fd_sc_hs__dfrbp_2 | 21 | 0 | 65 | 4 | 6 | 0 | 46 | 0 | 9 | 7 |
| sky130_fd_sc_hs__dfrtn_1 | 22 | 0 | 49 | 6 | 6 | 0 | 37 | 0 | 16 | 6 |
| sky130_fd_sc_hs__dfrtp_1 | 4 | 0 | 41 | 2 | 6 | 0 | 38 | 0 | 13 | 5 |
| sky130_fd_sc_hs__dfrtp_2 | 10 | 0 | 51 | 2 | 6 | 0 | 36 | 0 | 10 | 6 |
| sky130_fd_sc_hs__dfrtp_4 | 12 | 0 | 58 | 3 | 6 | 0 | 42 | 0 | 18 | 5 |
| sky130_fd_sc_hs__dfsbp_1 | 4 | 0 | 49 | 5 | 4 | 0 | 36 | 0 | 12 | 7 |
| sky130_fd_sc_hs__dfsbp_2 | 8 | 0 | 73 | 4 | 4 | 0 | 43 | 0 | 16 | 8 |
| sky130_fd_sc_hs__dfstp_1 | 24 | 0 | 47 | 5 | 4 | 0 | 30 | 0 | 11 | 7 |
| sky130_fd_sc_hs__dfstp_2 | 2 | 0 | 53 | 5 | 4 | 0 | 38 | 0 | 7 | 7 |
| sky130_fd_sc_hs__dfstp_4 | 12 | 0 | 72 | 5 | 4 | 0 | 41 | 0 | 14 | 7 |
| sky130_fd_sc_hs__dfxbp_1 | 20 | 0 | 41 | 5 | 0 | 0 | 36 | 0 | 15 | 5 |
| sky130_fd_sc_hs__dfxbp_2 | 0 | 0 | 61 | 7 | 0 | 0 | 35 | 0 | 12 | 4 |
| sky130_fd_sc_hs__dfxtp_1 | 0 | 0 | 31 | 4 | 0 | 0 | 25 | 0 | 13 | 3 |
| sky130_fd_sc_hs__dfxtp_2 | 3 | 0 | 45 | 2 | 0 | 0 | 31 | 0 | 13 | 3 |
| sky130_fd_sc_hs__dfxtp_4 | 1 | 0 | 61 | 7 | 0 | 0 | 32 | 0 | 13 | 2 |
| sky130_fd_sc_hs__diode_2 | 4 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hs__dlclkp_1 | 0 | 0 | 27 | 3 | 0 | 0 | 23 | 0 | 6 | 3 |
| sky130_fd_sc_hs__dlclkp_2 | 2 | 0 | 40 | 6 | 0 | 0 | 24 | 0 | 7 | 2 |
| sky130_fd_sc_hs__dlclkp_4 | 1 | 0 | 43 | 6 | 0 | 0 | 25 | 0 | 3 | 4 |
| sky130_fd_sc_hs__dlrbn_1 | 10 | 0 | 37 | 5 | 0 | 0 | 23 | 0 | 6 | 2 |
| sky130_fd_sc_hs__dlrbn_2 | 1 | 0 | 52 | 4 | 0 | 0 | 25 | 0 | 9 | 4 |
| sky130_fd_sc_hs__dlrbp_1 | 3 | 0 | 31 | 3 | 0 | 0 | 22 | 0 | 10 | 5 |
| sky130_fd_sc_hs__dlrbp_2 | 1 | 0 | 49 | 4 | 0 | 0 | 28 | 0 | 11 | 3 |
| sky130_fd_sc_hs__dlrtn_1 | 3 | 0 | 18 | 2 | 0 | 0 | 17 | 0 | 6 | 2 |
| sky130_fd_sc_hs__dlrtn_2 | 0 | 0 | 32 | 1 | 0 | 0 | 23 | 0 | 6 | 2 |
| sky130_fd_sc_hs__dlrtn_4 | 2 | 0 | 52 | 3 | 0 | 0 | 31 | 0 | 6 | 4 |
| sky130_fd_sc_hs__dlrtp_1 | 1 | 0 | 21 | 3 | 0 | 0 | 20 | 0 | 7 | 3 |
| sky130_fd_sc_hs__dlrtp_2 | 3 | 0 | 24 | 3 | 0 | 0 | 26 | 0 | 6 | 3 |
| sky130_fd_sc_hs__dlrtp_4 | 3 | 0 | 55 | 3 | 0 | 0 | 27 | 0 | 7 | 4 |
| sky130_fd_sc_hs__dlxbn_1 | 17 | 0 | 35 | 5 | 0 | 0 | 30 | 0 | 5 | 5 |
| sky130_fd_sc_hs__dlxbn_2 | 1 | 0 | 47 | 3 | 0 | 0 | 32 | 0 | 5 | 5 |
| sky130_fd_sc_hs__dlxbp_1 | 16 | 0 | 34 | 4 | 0 | 0 | 24 | 0 | 6 | 3 |
| sky130_fd_sc_hs__dlxtn_1 | 0 | 0 | 28 | 5 | 0 | 0 | 21 | 0 | 4 | 2 |
| sky130_fd_sc_hs__dlxtn_2 | 1 | 0 | 29 | 3 | 0 | 0 | 20 | 0 | 4 | 3 |
| sky130_fd_sc_hs__dlxtn_4 | 0 | 0 | 39 | 4 | 0 | 0 | 30 | 0 | 3 | 0 |
| sky130_fd_sc_hs__dlxtp_1 | 1 | 0 | 24 | 4 | 0 | 0 | 20 | 0 | 3 | 5 |
| sky130_fd_sc_hs__dlygate4sd1_1 | 13 | 0 | 12 | 0 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hs__dlygate4sd2_1 | 13 | 0 | 12 | 0 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hs__dlygate4sd3_1 | 13 | 0 | 13 | 0 | 0 | 0 | 9 | 0 | 2 | 0 |
| sky130_fd_sc_hs__dlymetal6s2s_1 | 30 | 0 | 30 | 0 | 5 | 0 | 16 | 0 | 3 | 4 |
| sky130_fd_sc_hs__dlymetal6s4s_1 | 30 | 0 | 30 | 0 | 5 | 0 | 16 | 0 | 3 | 4 |
| sky130_fd_sc_hs__dlymetal6s6s_1 | 30 | 0 | 30 | 0 | 5 | 0 | 16 | 0 | 3 | 4 |
| sky130_fd_sc_hs__ebufn_1 | 1 | 0 | 16 | 0 | 0 | 0 | 12 | 0 | 2 | 0 |
| sky130_fd_sc_hs__ebufn_2 | 3 | 0 | 24 | 1 | 0 | 0 | 15 | 0 | 1 | 1 |
| sky130_fd_sc_hs__ebufn_4 | 12 | 0 | 75 | 5 | 0 | 0 | 16 | 0 | 3 | 0 |
| sky130_fd_sc_hs__ebufn_8 | 9 | 0 | 112 | 4 | 0 | 0 | 27 | 0 | 0 | 1 |
| sky130_fd_sc_hs__edfxbp_1 | 7 | 0 | 59 | 3 | 4 | 0 | 41 | 0 | 14 | 6 |
| sky130_fd_sc_hs__edfxtp_1 | 28 | 0 | 51 | 3 | 4 | 0 | 36 | 0 | 16 | 9 |
| sky130_fd_sc_hs__einvn_1 | 0 | 0 | 13 | 2 | 0 | 0 | 3 | 0 | 1 | 0 |
| sky130_fd_sc_hs__einvn_2 | 5 | 0 | 39 | 1 | 0 | 0 | 10 | 0 | 0 | 2 |
| sky130_fd_sc_hs__einvn_4 | 2 | 0 | 78 | 3 | 0 | 0 | 14 | 0 | 0 | 1 |
| sky130_fd_sc_hs__einvn_8 | 0 | 0 | 115 | 2 | 0 | 0 | 21 | 0 | 0 | 1 |
| sky130_fd_sc_hs__einvp_1 | 3 | 0 | 12 | 0 | 0 | 0 | 6 | 0 | 1 | 0 |
| sky130_fd_sc_hs__einvp_2 | 5 | 0 | 42 | 2 | 0 | 0 | 9 | 0 | 3 | 1 |
| sky130_fd_sc_hs__einvp_4 | 2 | 0 | 52 | 0 | 0 | 0 | 17 | 0 | 0 | 1 |
| sky130_fd_sc_hs__einvp_8 | 18 | 0 | 136 | 2 | 0 | 0 | 18 | 0 | 0 | 0 |
| sky130_fd_sc_hs__fa_1 | 15 | 0 | 42 | 3 | 6 | 0 | 30 | 0 | 16 | 1 |
| sky130_fd_sc_hs__fa_2 | 4 | 0 | 37 | 8 | 8 | 0 | 34 | 0 | 12 | 0 |
| sky130_fd_sc_hs__fa_4 | 0 | 0 | 78 | 3 | 6 | 0 | 33 | 0 | 16 | 0 |
| sky130_fd_sc_hs__fah_1 | 13 | 0 | 47 | 5 | 18 | 0 | 44 | 0 | 4 | 4 |
| sky130_fd_sc_hs__fah_2 | 28 | 0 | 57 | 4 | 8 | 0 | 43 | 0 | 13 | 4 |
| sky130_fd_sc_hs__fah_4 | 16 | 0 | 89 | 8 | 14 | 0 | 51 | 0 | 3 | 5 |
| sky130_fd_sc_hs__fahcin_1 | 4 | 0 | 60 | 9 | 8 | 0 | 39 | 0 | 4 | 2 |
| sky130_fd_sc_hs__fahcon_1 | 7 | 0 | 65 | 6 | 14 | 0 | 35 | 0 | 6 | 2 |
| sky130_fd_sc_hs__fill_diode_2 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hs__fill_diode_4 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hs__fill_diode_8 | 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sky130_fd_sc_hs__ha_1 | 1 | 0 | 31 | 2 | 0 | 0 | 15 | 0 | 2 | 3 |
| sky130_fd_sc_hs__ha_2 | 1 | 0 | 31 | 1 | 0 | 0 | 19 | 0 | 0 | 1 |
| sky130_fd_sc_hs__ha_4 | 17 | 0 | 90 | 0 | 4 | 0 | 33 | 0 | 5 | 1 |
| sky130_fd_sc_hs__inv_1 | 0 | 0 | 5 | 0 | 0 | 0 | 3 | 0 | 0 | 0 |
| sky130_fd_sc_hs__inv_16 | 4 | 0 | 115 | 0 | 30 | 0 | 32 | 1 | 0 | 0 |
| sky130_fd_sc_hs__inv_2 | 6 | 0 | 20 | 0 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hs__inv_4 | 0 | 0 | 29 | 0 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__inv_8 | 1 | 0 | 59 | 0 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hs__maj3_1 | 0 | 0 | 17 | 5 | 0 | 0 | 12 | 0 | 5 | 0 |
| sky130_fd_sc_hs__maj3_2 | 4 | 0 | 36 | 1 | 0 | 0 | 13 | 0 | 3 | 0 |
| sky130_fd_sc_hs__maj3_4 | 1 | 0 | 71 | 4 | 0 | 0 | 25 | 0 | 6 | 0 |
| sky130_fd_sc_hs__mux2_1 | 0 | 0 | 12 | 3 | 0 | 0 | 13 | 0 | 3 | 0 |
| sky130_fd_sc_hs__mux2_2 | 1 | 0 | 22 | 2 | 0 | 0 | 18 | 0 | 0 | 1 |
| sky130_fd_sc_hs__mux2_4 | 1 | 0 | 34 | 0 | 0 | 0 | 30 | 0 | 5 | 0 |
| sky130_fd_sc_hs__mux2i_1 | 15 | 0 | 30 | 1 | 0 | 0 | 11 | 0 | 0 | 3 |
| sky130_fd_sc_hs__mux2i_2 | 1 | 0 | 21 | 5 | 0 | 0 | 18 | 0 | 0 | 2 |
| sky130_fd_sc_hs__mux2i_4 | 3 | 0 | 74 | 2 | 0 | 0 | 26 | 0 | 0 | 1 |
| sky130_fd_sc_hs__mux4_1 | 3 | 0 | 35 | 2 | 0 | 0 | 26 | 0 | 11 | 2 |
| sky130_fd_sc_hs__mux4_2 | 10 | 0 | 36 | 5 | 6 | 0 | 32 | 0 | 10 | 4 |
| sky130_fd_sc_hs__mux4_4 | 7 | 0 | 136 | 2 | 4 | 0 | 48 | 0 | 11 | 8 |
| sky130_fd_sc_hs__nand2_1 | 6 | 0 | 16 | 2 | 0 | 0 | 5 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nand2_2 | 0 | 0 | 30 | 0 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nand2_4 | 0 | 0 | 31 | 0 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nand2_8 | 5 | 0 | 74 | 1 | 0 | 0 | 13 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nand2b_1 | 0 | 0 | 8 | 0 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nand2b_2 | 3 | 0 | 26 | 0 | 0 | 0 | 13 | 0 | 1 | 0 |
| sky130_fd_sc_hs__nand2b_4 | 4 | 0 | 46 | 0 | 0 | 0 | 17 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nand3_1 | 1 | 0 | 13 | 3 | 0 | 0 | 6 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nand3_2 | 10 | 0 | 34 | 1 | 0 | 0 | 15 | 0 | 2 | 0 |
| sky130_fd_sc_hs__nand3_4 | 9 | 0 | 68 | 0 | 0 | 0 | 16 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nand3b_1 | 0 | 0 | 15 | 0 | 0 | 0 | 8 | 0 | 1 | 0 |
| sky130_fd_sc_hs__nand3b_2 | 10 | 0 | 33 | 2 | 0 | 0 | 14 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nand3b_4 | 0 | 0 | 32 | 0 | 0 | 0 | 21 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nand4_1 | 4 | 0 | 15 | 4 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nand4_2 | 1 | 0 | 47 | 0 | 0 | 0 | 21 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nand4_4 | 0 | 0 | 66 | 0 | 0 | 0 | 20 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nand4b_1 | 1 | 0 | 16 | 5 | 0 | 0 | 9 | 0 | 4 | 0 |
| sky130_fd_sc_hs__nand4b_2 | 0 | 0 | 56 | 0 | 0 | 0 | 21 | 0 | 0 | 2 |
| sky130_fd_sc_hs__nand4b_4 | 2 | 0 | 81 | 0 | 0 | 0 | 24 | 0 | 0 | 2 |
| sky130_fd_sc_hs__nand4bb_1 | 0 | 0 | 15 | 4 | 0 | 0 | 13 | 0 | 0 | 2 |
| sky130_fd_sc_hs__nand4bb_2 | 2 | 0 | 47 | 0 | 0 | 0 | 22 | 0 | 0 | 2 |
| sky130_fd_sc_hs__nand4bb_4 | 7 | 0 | 118 | 1 | 0 | 0 | 31 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nor2_1 | 0 | 0 | 14 | 0 | 0 | 0 | 5 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nor2_2 | 0 | 0 | 24 | 1 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nor2_4 | 9 | 0 | 51 | 2 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nor2_8 | 4 | 0 | 85 | 0 | 0 | 0 | 13 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nor2b_1 | 1 | 0 | 14 | 2 | 0 | 0 | 5 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nor2b_2 | 6 | 0 | 35 | 1 | 0 | 0 | 10 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nor2b_4 | 5 | 0 | 48 | 2 | 0 | 0 | 16 | 0 | 1 | 0 |
| sky130_fd_sc_hs__nor3_1 | 8 | 0 | 15 | 1 | 0 | 0 | 6 | 0 | 2 | 0 |
| sky130_fd_sc_hs__nor3_2 | 5 | 0 | 31 | 2 | 0 | 0 | 11 | 0 | 2 | 0 |
| sky130_fd_sc_hs__nor3_4 | 18 | 0 | 37 | 0 | 0 | 0 | 17 | 0 | 1 | 0 |
| sky130_fd_sc_hs__nor3b_1 | 0 | 0 | 11 | 1 | 0 | 0 | 11 | 0 | 1 | 0 |
| sky130_fd_sc_hs__nor3b_2 | 16 | 0 | 54 | 1 | 0 | 0 | 13 | 0 | 0 | 2 |
| sky130_fd_sc_hs__nor3b_4 | 6 | 0 | 68 | 2 | 0 | 0 | 25 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nor4_1 | 0 | 0 | 17 | 1 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nor4_2 | 4 | 0 | 27 | 1 | 0 | 0 | 17 | 0 | 4 | 0 |
| sky130_fd_sc_hs__nor4_4 | 1 | 0 | 81 | 0 | 0 | 0 | 22 | 0 | 0 | 1 |
| sky130_fd_sc_hs__nor4b_1 | 0 | 0 | 13 | 0 | 0 | 0 | 12 | 0 | 4 | 0 |
| sky130_fd_sc_hs__nor4b_2 | 2 | 0 | 55 | 1 | 0 | 0 | 22 | 0 | 0 | 2 |
| sky130_fd_sc_hs__nor4b_4 | 4 | 0 | 104 | 1 | 0 | 0 | 30 | 0 | 0 | 2 |
| sky130_fd_sc_hs__nor4bb_1 | 4 | 0 | 15 | 2 | 0 | 0 | 17 | 0 | 0 | 0 |
| sky130_fd_sc_hs__nor4bb_2 | 1 | 0 | 59 | 0 | 0 | 0 | 25 | 0 | 1 | 3 |
| sky130_fd_sc_hs__nor4bb_4 | 0 | 0 | 96 | 5 | 0 | 0 | 36 | 0 | 2 | 1 |
| sky130_fd_sc_hs__o2111a_1 | 10 | 0 | 16 | 1 | 0 | 0 | 11 | 0 | 4 | 1 |
| sky130_fd_sc_hs__o2111a_2 | 4 | 0 | 30 | 3 | 0 | 0 | 13 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o2111a_4 | 0 | 0 | 65 | 0 | 0 | 0 | 26 | 0 | 0 | 3 |
| sky130_fd_sc_hs__o2111ai_1 | 2 | 0 | 18 | 5 | 0 | 0 | 12 | 0 | 4 | 0 |
| sky130_fd_sc_hs__o2111ai_2 | 0 | 0 | 71 | 1 | 0 | 0 | 22 | 0 | 0 | 2 |
| sky130_fd_sc_hs__o2111ai_4 | 0 | 0 | 87 | 0 | 0 | 0 | 25 | 0 | 1 | 2 |
| sky130_fd_sc_hs__o211a_1 | 2 | 0 | 20 | 1 | 0 | 0 | 16 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o211a_2 | 13 | 0 | 28 | 1 | 0 | 0 | 15 | 0 | 4 | 1 |
| sky130_fd_sc_hs__o211a_4 | 1 | 0 | 61 | 0 | 0 | 0 | 22 | 0 | 1 | 0 |
| sky130_fd_sc_hs__o211ai_1 | 2 | 0 | 15 | 1 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o211ai_2 | 1 | 0 | 59 | 0 | 0 | 0 | 19 | 0 | 0 | 2 |
| sky130_fd_sc_hs__o211ai_4 | 0 | 0 | 83 | 0 | 0 | 0 | 24 | 0 | 0 | 2 |
| sky130_fd_sc_hs__o21a_1 | 1 | 0 | 25 | 1 | 0 | 0 | 11 | 0 | 1 | 0 |
| sky130_fd_sc_hs__o21a_2 | 4 | 0 | 22 | 4 | 0 | 0 | 12 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o21a_4 | 6 | 0 | 55 | 1 | 0 | 0 | 17 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o21ai_1 | 2 | 0 | 10 | 1 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o21ai_2 | 0 | 0 | 32 | 1 | 0 | 0 | 10 | 0 | 2 | 0 |
| sky130_fd_sc_hs__o21ai_4 | 1 | 0 | 70 | 1 | 0 | 0 | 16 | 0 | 1 | 1 |
| sky130_fd_sc_hs__o21ba_1 | 1 | 0 | 18 | 4 | 0 | 0 | 12 | 0 | 1 | 1 |
| sky130_fd_sc_hs__o21ba_2 | 12 | 0 | 28 | 2 | 0 | 0 | 12 | 0 | 3 | 1 |
| sky130_fd_sc_hs__o21ba_4 | 1 | 0 | 58 | 1 | 0 | 0 | 20 | 0 | 2 | 0 |
| sky130_fd_sc_hs__o21bai_1 | 7 | 0 | 21 | 0 | 0 | 0 | 12 | 0 | 3 | 1 |
| sky130_fd_sc_hs__o21bai_2 | 1 | 0 | 36 | 1 | 0 | 0 | 18 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o21bai_4 | 0 | 0 | 77 | 0 | 0 | 0 | 21 | 0 | 1 | 3 |
| sky130_fd_sc_hs__o221a_1 | 0 | 0 | 21 | 1 | 0 | 0 | 17 | 0 | 1 | 1 |
| sky130_fd_sc_hs__o221a_2 | 3 | 0 | 31 | 1 | 0 | 0 | 19 | 0 | 1 | 1 |
| sky130_fd_sc_hs__o221a_4 | 6 | 0 | 82 | 4 | 0 | 0 | 25 | 0 | 5 | 0 |
| sky130_fd_sc_hs__o221ai_1 | 0 | 0 | 24 | 0 | 0 | 0 | 14 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o221ai_2 | 0 | 0 | 41 | 0 | 0 | 0 | 20 | 0 | 1 | 1 |
| sky130_fd_sc_hs__o221ai_4 | 5 | 0 | 110 | 1 | 0 | 0 | 28 | 0 | 1 | 1 |
| sky130_fd_sc_hs__o22a_1 | 3 | 0 | 29 | 1 | 0 | 0 | 13 | 0 | 2 | 0 |
| sky130_fd_sc_hs__o22a_2 | 7 | 0 | 31 | 0 | 0 | 0 | 14 | 0 | 3 | 1 |
| sky130_fd_sc_hs__o22a_4 | 0 | 0 | 52 | 1 | 0 | 0 | 23 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o22ai_1 | 0 | 0 | 9 | 1 | 0 | 0 | 8 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o22ai_2 | 0 | 0 | 51 | 0 | 0 | 0 | 14 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o22ai_4 | 4 | 0 | 73 | 2 | 0 | 0 | 24 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o2bb2a_1 | 5 | 0 | 24 | 1 | 0 | 0 | 12 | 0 | 3 | 0 |
| sky130_fd_sc_hs__o2bb2a_2 | 4 | 0 | 34 | 0 | 0 | 0 | 17 | 0 | 5 | 1 |
| sky130_fd_sc_hs__o2bb2a_4 | 1 | 0 | 48 | 1 | 0 | 0 | 23 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o2bb2ai_1 | 0 | 0 | 25 | 1 | 0 | 0 | 10 | 0 | 3 | 0 |
| sky130_fd_sc_hs__o2bb2ai_2 | 4 | 0 | 44 | 1 | 0 | 0 | 23 | 0 | 2 | 1 |
| sky130_fd_sc_hs__o2bb2ai_4 | 10 | 0 | 150 | 0 | 0 | 0 | 25 | 0 | 1 | 2 |
| sky130_fd_sc_hs__o311a_1 | 0 | 0 | 19 | 2 | 0 | 0 | 11 | 0 | 5 | 0 |
| sky130_fd_sc_hs__o311a_2 | 2 | 0 | 24 | 2 | 0 | 0 | 14 | 0 | 2 | 0 |
| sky130_fd_sc_hs__o311a_4 | 4 | 0 | 56 | 3 | 0 | 0 | 29 | 0 | 0 | 2 |
| sky130_fd_sc_hs__o311ai_1 | 2 | 0 | 15 | 3 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o311ai_2 | 0 | 0 | 63 | 0 | 0 | 0 | 23 | 0 | 0 | 2 |
| sky130_fd_sc_hs__o311ai_4 | 4 | 0 | 96 | 0 | 0 | 0 | 28 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o31a_1 | 1 | 0 | 13 | 0 | 0 | 0 | 13 | 0 | 4 | 0 |
| sky130_fd_sc_hs__o31a_2 | 0 | 0 | 7 | 1 | 0 | 0 | 13 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o31a_4 | 0 | 0 | 80 | 0 | 0 | 0 | 22 | 0 | 0 | 2 |
| sky130_fd_sc_hs__o31ai_1 | 0 | 0 | 20 | 1 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o31ai_2 | 0 | 0 | 50 | 0 | 0 | 0 | 16 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o31ai_4 | 0 | 0 | 79 | 0 | 0 | 0 | 27 | 0 | 1 | 1 |
| sky130_fd_sc_hs__o32a_1 | 3 | 0 | 15 | 0 | 0 | 0 | 12 | 0 | 4 | 0 |
| sky130_fd_sc_hs__o32a_2 | 4 | 0 | 28 | 1 | 0 | 0 | 18 | 0 | 2 | 0 |
| sky130_fd_sc_hs__o32a_4 | 2 | 0 | 54 | 2 | 0 | 0 | 28 | 0 | 5 | 1 |
| sky130_fd_sc_hs__o32ai_1 | 1 | 0 | 16 | 2 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o32ai_2 | 0 | 0 | 58 | 0 | 0 | 0 | 24 | 0 | 0 | 2 |
| sky130_fd_sc_hs__o32ai_4 | 2 | 0 | 97 | 0 | 0 | 0 | 31 | 0 | 0 | 2 |
| sky130_fd_sc_hs__o41a_1 | 1 | 0 | 19 | 0 | 0 | 0 | 12 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o41a_2 | 4 | 0 | 38 | 0 | 0 | 0 | 15 | 0 | 0 | 1 |
| sky130_fd_sc_hs__o41a_4 | 1 | 0 | 82 | 4 | 0 | 0 | 24 | 0 | 4 | 2 |
| sky130_fd_sc_hs__o41ai_1 | 0 | 0 | 17 | 1 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hs__o41ai_2 | 15 | 0 | 65 | 1 | 0 | 0 | 27 | 0 | 1 | 2 |
| sky130_fd_sc_hs__o41ai_4 | 18 | 0 | 113 | 5 | 0 | 0 | 28 | 0 | 1 | 2 |
| sky130_fd_sc_hs__or2_1 | 0 | 0 | 11 | 1 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__or2_2 | 6 | 0 | 17 | 1 | 0 | 0 | 6 | 0 | 2 | 0 |
| sky130_fd_sc_hs__or2_4 | 0 | 0 | 41 | 0 | 0 | 0 | 14 | 0 | 2 | 0 |
| sky130_fd_sc_hs__or2b_1 | 1 | 0 | 15 | 1 | 0 | 0 | 9 | 0 | 0 | 0 |
| sky130_fd_sc_hs__or2b_2 | 0 | 0 | 15 | 0 | 0 | 0 | 11 | 0 | 0 | 0 |
| sky130_fd_sc_hs__or2b_4 | 18 | 0 | 67 | 1 | 0 | 0 | 19 | 0 | 1 | 2 |
| sky130_fd_sc_hs__or3_1 | 2 | 0 | 15 | 0 | 0 | 0 | 10 | 0 | 0 | 0 |
| sky130_fd_sc_hs__or3_2 | 0 | 0 | 18 | 2 | 0 | 0 | 7 | 0 | 0 | 0 |
| sky130_fd_sc_hs__or3_4 | 0 | 0 | 49 | 1 | 0 | 0 | 17 | 0 | 4 | 0 |
| sky130_fd_sc_hs__or3b_1 | 0 | 0 | 13 | 0 | 0 | 0 | 9 | 0 | 1 | 1 |
| sky130_fd_sc_hs__or3b_2 | 1 | 0 | 17 | 0 | 0 | 0 | 14 | 0 | 1 | 0 |
| sky130_fd_sc_hs__or3b_4 | 7 | 0 | 53 | 3 | 0 | 0 | 22 | 0 | 6 | 0 |
| sky130_fd_sc_hs__or4_1 | 0 | 0 | 14 | 0 | 0 | 0 | 10 | 0 | 1 | 0 |
| sky130_fd_sc_hs__or4_2 | 0 | 0 | 22 | 0 | 0 | 0 | 12 | 0 | 1 | 0 |
| sky130_fd_sc_hs__or4_4 | 0 | 0 | 53 | 2 | 0 | 0 | 23 | 0 | 4 | 1 |
| sky130_fd_sc_hs__or4b_1 | 0 | 0 | 15 | 1 | 0 | 0 | 16 | 0 | 2 | 0 |
| sky130_fd_sc_hs__or4b_2 | 0 | 0 | 13 | 0 | 0 | 0 | 14 | 0 | 4 | 0 |
| sky130_fd_sc_hs__or4b_4 | 2 | 0 | 60 | 5 | 4 | 0 | 24 | 0 | 3 | 1 |
| sky130_fd_sc_hs__or4bb_1 | 0 | 0 | 15 | 1 | 0 | 0 | 17 | 0 | 4 | 1 |
| sky130_fd_sc_hs__or4bb_2 | 6 | 0 | 22 | 3 | 0 | 0 | 15 | 0 | 4 | 1 |
| sky130_fd_sc_hs__or4bb_4 | 3 | 0 | 49 | 4 | 0 | 0 | 27 | 0 | 1 | 3 |
| sky130_fd_sc_hs__sdfbbn_1 | 8 | 0 | 72 | 4 | 8 | 0 | 58 | 0 | 28 | 9 |
| sky130_fd_sc_hs__sdfbbn_2 | 14 | 0 | 96 | 10 | 8 | 0 | 55 | 0 | 23 | 11 |
| sky130_fd_sc_hs__sdfbbp_1 | 14 | 0 | 68 | 11 | 4 | 0 | 51 | 0 | 27 | 6 |
| sky130_fd_sc_hs__sdfrbp_1 | 26 | 0 | 67 | 5 | 6 | 0 | 42 | 0 | 21 | 7 |
| sky130_fd_sc_hs__sdfrbp_2 | 28 | 0 | 86 | 2 | 6 | 0 | 43 | 0 | 16 | 6 |
| sky130_fd_sc_hs__sdfrtn_1 | 8 | 0 | 44 | 8 | 6 | 0 | 48 | 0 | 18 | 9 |
| sky130_fd_sc_hs__sdfrtp_1 | 1 | 0 | 62 | 3 | 6 | 0 | 42 | 0 | 16 | 7 |
| sky130_fd_sc_hs__sdfrtp_2 | 2 | 0 | 67 | 3 | 6 | 0 | 43 | 0 | 11 | 6 |
| sky130_fd_sc_hs__sdfrtp_4 | 0 | 0 | 88 | 4 | 6 | 0 | 40 | 0 | 16 | 5 |
| sky130_fd_sc_hs__sdfsbp_1 | 22 | 0 | 56 | 6 | 4 | 0 | 48 | 0 | 13 | 8 |
| sky130_fd_sc_hs__sdfsbp_2 | 4 | 0 | 90 | 8 | 4 | 0 | 53 | 0 | 12 | 10 |
| sky130_fd_sc_hs__sdfstp_1 | 15 | 0 | 50 | 5 | 4 | 0 | 43 | 0 | 12 | 9 |
| sky130_fd_sc_hs__sdfstp_2 | 18 | 0 | 74 | 5 | 4 | 0 | 54 | 0 | 20 | 8 |
| sky130_fd_sc_hs__sdfstp_4 | 3 | 0 | 87 | 5 | 4 | 0 | 55 | 0 | 12 | 7 |
| sky130_fd_sc_hs__sdfxbp_1 | 20 | 0 | 54 | 5 | 0 | 0 | 43 | 0 | 14 | 8 |
| sky130_fd_sc_hs__sdfxbp_2 | 19 | 0 | 72 | 4 | 0 | 0 | 42 | 0 | 12 | 8 |
| sky130_fd_sc_hs__sdfxtp_1 | 12 | 0 | 39 | 6 | 0 | 0 | 37 | 0 | 13 | 6 |
| sky130_fd_sc_hs__sdfxtp_2 | 3 | 0 | 42 | 5 | 0 | 0 | 32 | 0 | 10 | 5 |
| sky130_fd_sc_hs__sdfxtp_4 | 1 | 0 | 64 | 5 | 0 | 0 | 43 | 0 | 12 | 5 |
| sky130_fd_sc_hs__sdlclkp_1 | 6 | 0 | 35 | 3 | 0 | 0 | 27 | 0 | 7 | 6 |
| sky130_fd_sc_hs__sdlclkp_2 | 21 | 0 | 47 | 3 | 0 | 0 | 28 | 0 | 7 | 6 |
| sky130_fd_sc_hs__sdlclkp_4 | 0 | 0 | 54 | 2 | 0 | 0 | 30 | 0 | 2 | 6 |
| sky130_fd_sc_hs__sedfxbp_1 | 0 | 0 | 63 | 3 | 4 | 0 | 44 | 0 | 18 | 10 |
| sky130_fd_sc_hs__sedfxbp_2 | 1 | 0 | 77 | 2 | 4 | 0 | 51 | 0 | 11 | 8 |
| sky130_fd_sc_hs__sedfxtp_1 | 31 | 0 | 63 | 3 | 4 | 0 | 51 | 0 | 18 | 10 |
| sky130_fd_sc_hs__sedfxtp_2 | 3 | 0 | 65 | 3 | 4 | 0 | 49 | 0 | 13 | 10 |
| sky130_fd_sc_hs__sedfxtp_4 | 28 | 0 | 85 | 4 | 4 | 0 | 54 | 0 | 15 | 10 |
| sky130_fd_sc_hs__tap_1 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hs__tap_2 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hs__tapmet1_2 | 0 | 0 | 0 | 0 | 4 | 0 | 2 | 0 | 0 | 0 |
| sky130_fd_sc_hs__tapvgnd_1 | 0 | 0 | 0 | 0 | 2 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hs__tapvgnd2_1 | 0 | 0 | 0 | 0 | 2 | 0 | 1 | 0 | 0 | 0 |
| sky130_fd_sc_hs__xnor2_1 | 7 | 0 | 15 | 0 | 0 | 0 | 11 | 0 | 2 | 1 |
| sky130_fd_sc_hs__xnor2_2 | 5 | 0 | 19 | 4 | 4 | 0 | 20 | 0 | 0 | 1 |
| sky130_fd_sc_hs__xnor2_4 | 0 | 0 | 56 | 0 | 4 | 0 | 29 | 0 | 1 | 1 |
| sky130_fd_sc_hs__xnor3_1 | 12 | 0 | 35 | 4 | 8 | 0 | 31 | 0 | 3 | 4 |
| sky130_fd_sc_hs__xnor3_2 | 18 | 0 | 45 | 3 | 8 | 0 | 33 | 0 | 3 | 5 |
| sky130_fd_sc_hs__xnor3_4 | 3 | 0 | 70 | 3 | 8 | 0 | 38 | 0 | 6 | 4 |
| sky130_fd_sc_hs__xor2_1 | 1 | 0 | 16 | 1 | 0 | 0 | 9 | 0 | 0 | 1 |
| sky130_fd_sc_hs__xor2_2 | 0 | 0 | 31 | 2 | 0 | 0 | 15 | 0 | 1 | 1 |
| sky130_fd_sc_hs__xor2_4 | 12 | 0 | 59 | 3 | 0 | 0 | 23 | 0 | 2 | 2 |
| sky130_fd_sc_hs__xor3_1 | 6 | 0 | 34 | 2 | 8 | 0 | 26 | 0 | 2 | 3 |
| sky130_fd_sc_hs__xor3_2 | 6 | 0 | 45 | 3 | 8 | 0 | 25 | 0 | 4 | 3 |
| sky130_fd_sc_hs__xor3_4 | 8 | 0 | 68 | 2 | 8 | 0 | 29 | 0 | 3 | 3 |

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
- 390 cells analysed in 2.9 s on 6 processes.
- SKY130 hd cells contact poly with a single licon on a minimum pad (licon.8/8a); where the pad has no room this is not flagged; where the layout has room it is flagged like any other single cut.

## Findings

31236 findings are summarised in the tables above and listed one by one in the JSON only.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__a2111oi_2 | yield.single_licon1 | error | D1 | licon1 | (1.130, 1.515) | single licon1 joins poly to li1 on net D1; a second cut fits (also with the relaxed margins) at (0.780, 1.515) |
| sky130_fd_sc_hs__clkdlyinv3sd3_1 | yield.single_licon1 | error |  | licon1 | (1.140, 1.295) | single licon1 joins poly to li1 on net ?; a second cut fits (also with the relaxed margins) at (1.140, 1.660) |
| sky130_fd_sc_hs__clkdlyinv5sd3_1 | yield.single_licon1 | error |  | licon1 | (1.140, 1.295) | single licon1 joins poly to li1 on net ?; a second cut fits (also with the relaxed margins) at (1.140, 1.660) |
| sky130_fd_sc_hs__dlxtn_1 | yield.single_licon1 | error | Q | licon1 | (6.435, 0.515) | single licon1 joins sd to li1 on net Q; a second cut fits (with kit rules only (not with the relaxed margins)) at (6.437, 0.920) |
| sky130_fd_sc_hs__dlxtn_2 | yield.single_licon1 | error | Q | licon1 | (6.445, 2.085) | single licon1 joins sd to li1 on net Q; a second cut fits (also with the relaxed margins) at (6.447, 2.615) |
| sky130_fd_sc_hs__dlygate4sd1_1 | yield.single_licon1 | error |  | licon1 | (1.580, 2.560) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.580, 2.152) |
| sky130_fd_sc_hs__dlygate4sd2_1 | yield.single_licon1 | error |  | licon1 | (1.580, 2.560) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.580, 2.152) |
| sky130_fd_sc_hs__dlygate4sd3_1 | yield.single_licon1 | error |  | licon1 | (1.580, 2.560) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (1.580, 2.152) |
| sky130_fd_sc_hs__mux2i_4 | yield.single_licon1 | error | VPWR | licon1 | (7.895, 2.815) | single licon1 joins sd to li1 on net VPWR; a second cut fits (also with the relaxed margins) at (7.895, 2.135) |
| sky130_fd_sc_hs__mux2i_4 | yield.single_licon1 | error | VPWR | licon1 | (6.895, 2.815) | single licon1 joins sd to li1 on net VPWR; a second cut fits (also with the relaxed margins) at (6.920, 2.135) |
| sky130_fd_sc_hs__mux4_1 | yield.single_licon1 | error | X | licon1 | (9.310, 2.725) | single licon1 joins sd to li1 on net X; a second cut fits (with kit rules only (not with the relaxed margins)) at (9.335, 2.175) |
| sky130_fd_sc_hs__o21a_4 | yield.single_licon1 | error | VPWR | licon1 | (2.230, 2.455) | single licon1 joins sd to li1 on net VPWR; a second cut fits (with kit rules only (not with the relaxed margins)) at (2.167, 2.802) |
| sky130_fd_sc_hs__sedfxbp_2 | yield.single_licon1 | error | Q_N | licon1 | (16.550, 1.985) | single licon1 joins sd to li1 on net Q_N; a second cut fits (with kit rules only (not with the relaxed margins)) at (16.550, 2.580) |
| sky130_fd_sc_hs__sedfxtp_4 | yield.single_licon1 | error |  | licon1 | (12.630, 2.750) | single licon1 joins sd to li1 on net ?; a second cut fits (with kit rules only (not with the relaxed margins)) at (12.557, 2.250) |
