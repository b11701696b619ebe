# pollen-audit lefgds

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 390 | 1760 | 0 | 6.82 |

Inputs: `gds` = `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, `lef` = `$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef`, `cells` = `all`, `report_only` = `True`, `verilog` = `none`, `liberty` = `$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib`

## Cells with findings

| cell | findings | rules |
|---|---|---|
| sky130_fd_sc_hs__a2111o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2111o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2111o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2111oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2111oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2111oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a211o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a211o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a211o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a211oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a211oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a211oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21bo_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21bo_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21bo_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21boi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21boi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21boi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a21oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a221o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a221o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a221o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a221oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a221oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a221oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a222o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a222o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a222oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a222oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a22o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a22o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a22o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a22oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a22oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a22oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2bb2o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2bb2o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2bb2o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2bb2oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2bb2oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a2bb2oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a311o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a311o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a311o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a311oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a311oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a311oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a31o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a31o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a31o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a31oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a31oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a31oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a32o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a32o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a32o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a32oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a32oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a32oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a41o_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a41o_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a41o_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a41oi_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a41oi_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__a41oi_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and2_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and2_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and2b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and2b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and2b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and3_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and3_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and3b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and3b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and3b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4bb_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4bb_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__and4bb_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__buf_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__buf_16 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__buf_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__buf_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__buf_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__bufbuf_16 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__bufbuf_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__bufinv_16 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__bufinv_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkbuf_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkbuf_16 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkbuf_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkbuf_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkbuf_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkdlyinv3sd1_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkdlyinv3sd2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkdlyinv3sd3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkdlyinv5sd1_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkdlyinv5sd2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkdlyinv5sd3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkinv_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkinv_16 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkinv_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkinv_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__clkinv_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__conb_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__decap_4 | 8 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__decap_8 | 10 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfbbn_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfbbn_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfbbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfrbp_1 | 19 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfrbp_2 | 5 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfrtn_1 | 23 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfrtp_1 | 19 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfrtp_2 | 19 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfrtp_4 | 16 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfsbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfsbp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfstp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfstp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfstp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfxbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfxbp_2 | 5 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfxtp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfxtp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dfxtp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__diode_2 | 5 | lefgds.pin_net, lefgds.pin_off_shape, lefgds.pin_use |
| sky130_fd_sc_hs__dlclkp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlclkp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlclkp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrbn_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrbn_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrbp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrtn_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrtn_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrtn_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrtp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrtp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlrtp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlxbn_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlxbn_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlxbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlxtn_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlxtn_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlxtn_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlxtp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlygate4sd1_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlygate4sd2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlygate4sd3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlymetal6s2s_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlymetal6s4s_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__dlymetal6s6s_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__ebufn_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__ebufn_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__ebufn_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__ebufn_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__edfxbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__edfxtp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__einvn_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__einvn_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__einvn_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__einvn_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__einvp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__einvp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__einvp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__einvp_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fa_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fa_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fa_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fah_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fah_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fah_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fahcin_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fahcon_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fill_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fill_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fill_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fill_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fill_diode_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fill_diode_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__fill_diode_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__ha_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__ha_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__ha_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__inv_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__inv_16 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__inv_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__inv_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__inv_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__maj3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__maj3_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__maj3_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux2_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux2_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux2i_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux2i_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux2i_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux4_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux4_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__mux4_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand2_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand2_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand2_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand2b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand2b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand2b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand3_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand3_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand3b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand3b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand3b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4bb_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4bb_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nand4bb_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor2_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor2_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor2_8 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor2b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor2b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor2b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor3_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor3_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor3b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor3b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor3b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4bb_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4bb_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__nor4bb_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2111a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2111a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2111a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2111ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2111ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2111ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o211a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o211a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o211a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o211ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o211ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o211ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21ba_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21ba_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21ba_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21bai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21bai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o21bai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o221a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o221a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o221a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o221ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o221ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o221ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o22a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o22a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o22a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o22ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o22ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o22ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2bb2a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2bb2a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2bb2a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2bb2ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2bb2ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o2bb2ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o311a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o311a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o311a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o311ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o311ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o311ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o31a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o31a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o31a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o31ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o31ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o31ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o32a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o32a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o32a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o32ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o32ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o32ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o41a_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o41a_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o41a_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o41ai_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o41ai_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__o41ai_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or2_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or2_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or2b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or2b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or2b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or3_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or3_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or3b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or3b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or3b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4b_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4b_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4b_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4bb_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4bb_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__or4bb_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfbbn_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfbbn_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfbbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfrbp_1 | 40 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfrbp_2 | 13 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfrtn_1 | 19 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfrtp_1 | 20 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfrtp_2 | 47 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfrtp_4 | 16 | lefgds.obs_missing, lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfsbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfsbp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfstp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfstp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfstp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfxbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfxbp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfxtp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfxtp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdfxtp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdlclkp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdlclkp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sdlclkp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sedfxbp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sedfxbp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sedfxtp_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sedfxtp_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__sedfxtp_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__tapvgnd_1 | 2 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__tapvgnd2_1 | 2 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xnor2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xnor2_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xnor2_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xnor3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xnor3_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xnor3_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xor2_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xor2_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xor2_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xor3_1 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xor3_2 | 4 | lefgds.pin_net, lefgds.pin_off_shape |
| sky130_fd_sc_hs__xor3_4 | 4 | lefgds.pin_net, lefgds.pin_off_shape |

## Findings per rule

| rule | count |
|---|---|
| lefgds.obs_missing | 199 |
| lefgds.pin_net | 770 |
| lefgds.pin_off_shape | 790 |
| lefgds.pin_use | 1 |

## Notes

- 390 cells checked in 6.7 s
- Pins on pwell (no drawn GDS layer in SKY130) are checked only for a label of the same name on 64/59 or 122/5,16.
- liberty $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pins and directions compared on 377 of the 390 cells (377 cells defined there)

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| lefgds.pin_off_shape | error | 790 | 25 |
| lefgds.pin_net | error | 770 | 25 |
| lefgds.obs_missing | error | 199 | 25 |
| lefgds.pin_use | error | 1 | 1 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__a2111o_1 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111o_1 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a2111o_1 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111o_1 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a2111o_2 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111o_2 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a2111o_2 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111o_2 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a2111o_4 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111o_4 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a2111o_4 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111o_4 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a2111oi_1 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111oi_1 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a2111oi_1 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111oi_1 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a2111oi_2 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111oi_2 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a2111oi_2 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111oi_2 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a2111oi_4 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111oi_4 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a2111oi_4 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a2111oi_4 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a211o_1 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211o_1 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a211o_1 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211o_1 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a211o_2 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211o_2 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a211o_2 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211o_2 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a211o_4 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211o_4 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a211o_4 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211o_4 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a211oi_1 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211oi_1 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a211oi_1 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211oi_1 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a211oi_2 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211oi_2 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a211oi_2 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211oi_2 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a211oi_4 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211oi_4 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__a211oi_4 | lefgds.pin_off_shape | error | VPB | met1 | (0.125, 3.082) | pin VPB met1 rect (0,3.08)-(0.25,3.33) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a211oi_4 | lefgds.pin_net | error | VPB | met1 | (0.125, 3.205) | pin VPB met1 rect (0,3.08)-(0.25,3.33) lies on net labelled VPWR, not on a shape connected to label 'VPB' |
| sky130_fd_sc_hs__a21bo_1 | lefgds.pin_off_shape | error | VNB | met1 | (0.125, 0.247) | pin VNB met1 rect (0,0)-(0.25,0.25) is not inside the GDS met1 shapes (0.250 x 0.005 um outside) |
| sky130_fd_sc_hs__a21bo_1 | lefgds.pin_net | error | VNB | met1 | (0.125, 0.125) | pin VNB met1 rect (0,0)-(0.25,0.25) lies on net labelled VGND, not on a shape connected to label 'VNB' |
| sky130_fd_sc_hs__decap_4 | lefgds.obs_missing | error |  | li1 | (1.615, 0.445) | li1 metal 0.330 x 0.720 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_4 | lefgds.obs_missing | error |  | li1 | (0.387, 0.835) | li1 metal 0.435 x 1.500 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_4 | lefgds.obs_missing | error |  | li1 | (0.260, 2.587) | li1 metal 0.330 x 1.315 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_4 | lefgds.obs_missing | error |  | li1 | (1.515, 2.247) | li1 metal 0.400 x 1.995 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_8 | lefgds.obs_missing | error |  | li1 | (1.607, 0.445) | li1 metal 0.315 x 0.720 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_8 | lefgds.obs_missing | error |  | li1 | (2.512, 0.832) | li1 metal 0.315 x 1.495 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_8 | lefgds.obs_missing | error |  | li1 | (0.455, 0.835) | li1 metal 0.570 x 1.500 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_8 | lefgds.obs_missing | error |  | li1 | (0.260, 2.587) | li1 metal 0.330 x 1.315 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_8 | lefgds.obs_missing | error |  | li1 | (1.302, 2.247) | li1 metal 0.315 x 1.995 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__decap_8 | lefgds.obs_missing | error |  | li1 | (2.825, 2.592) | li1 metal 0.330 x 1.305 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (1.695, 0.472) | li1 metal 0.450 x 0.245 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (2.600, 0.527) | li1 metal 0.020 x 0.545 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (2.667, 0.972) | li1 metal 0.215 x 0.005 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (3.307, 1.202) | li1 metal 0.045 x 0.335 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (1.732, 1.837) | li1 metal 0.185 x 0.055 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (2.725, 1.627) | li1 metal 0.500 x 0.475 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (2.547, 2.247) | li1 metal 2.245 x 0.345 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (3.802, 2.470) | li1 metal 0.415 x 0.110 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (4.630, 2.540) | li1 metal 0.720 x 0.090 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (1.220, 2.700) | li1 metal 0.250 x 0.100 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (2.190, 2.700) | li1 metal 0.330 x 0.100 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (3.230, 2.555) | li1 metal 0.330 x 0.400 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (3.720, 2.725) | li1 metal 0.250 x 0.060 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_1 | lefgds.obs_missing | error |  | li1 | (0.870, 2.780) | li1 metal 0.050 x 0.400 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__dfrbp_2 | lefgds.obs_missing | error |  | li1 | (1.810, 0.407) | li1 metal 0.330 x 0.115 um is covered by neither a pin port nor OBS |
| sky130_fd_sc_hs__diode_2 | lefgds.pin_use | error | DIODE |  |  | pin DIODE has no USE |
