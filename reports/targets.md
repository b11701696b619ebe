# pollen-audit targets

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 32 | 56 | 0 | 0.7 |

Inputs: `ours` = `views/lib/pollen_sc__tt_025C_1v80.lib`, `hs` = `$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib`, `points` = `P1 0.05 ns / 5 fF, P2 0.2 ns / 20 fF (tt)`

## Unmet targets (56 of 101)

| target | figure | goal | today | measured from |
|---|---|---|---|---|
| domino_delay.dand2_1.P1 | pollen_sc__dand2_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__and2_1 worst input->X at P1 | <= 0.70x | 1.29x (0.1218 / 0.09419 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dand2_1.P2 | pollen_sc__dand2_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__and2_1 worst input->X at P2 | <= 0.70x | 1.26x (0.2433 / 0.1929 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_area.dand2_1 | pollen_sc__dand2_1: area vs sky130_fd_sc_hs__and2_1 | <= 1.15x | 1.40x (11.19 / 7.992 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dand4_1.P1 | pollen_sc__dand4_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__and4_1 worst input->X at P1 | <= 0.70x | 1.39x (0.18 / 0.1299 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dand4_1.P2 | pollen_sc__dand4_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__and4_1 worst input->X at P2 | <= 0.70x | 1.35x (0.3073 / 0.2268 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_area.dand4_1 | pollen_sc__dand4_1: area vs sky130_fd_sc_hs__and4_1 | <= 1.15x | 1.29x (14.39 / 11.19 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dao21_1.P1 | pollen_sc__dao21_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__a21o_1 worst input->X at P1 | <= 0.70x | 1.03x (0.1457 / 0.1415 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dao21_1.P2 | pollen_sc__dao21_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__a21o_1 worst input->X at P2 | <= 0.70x | 1.15x (0.2723 / 0.2376 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_area.dao21_1 | pollen_sc__dao21_1: area vs sky130_fd_sc_hs__a21o_1 | <= 1.15x | 1.29x (14.39 / 11.19 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dao22_1.P1 | pollen_sc__dao22_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__a22o_1 worst input->X at P1 | <= 0.70x | 0.88x (0.1461 / 0.1663 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dao22_1.P2 | pollen_sc__dao22_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__a22o_1 worst input->X at P2 | <= 0.70x | 1.05x (0.281 / 0.2683 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_area.dao22_1 | pollen_sc__dao22_1: area vs sky130_fd_sc_hs__a22o_1 | <= 1.15x | 1.43x (15.98 / 11.19 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffr_1.P1.rise | pollen_sc__dffr_1: CLK->Q rise vs sky130_fd_sc_hs__dfrtp_1 at P1 | <= 1.00x | 1.48x (0.2926 / 0.198 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffr_1.P1 | pollen_sc__dffr_1: setup + CLK->Q vs sky130_fd_sc_hs__dfrtp_1 at P1 | <= 1.00x | 1.58x (0.531 / 0.3369 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffr_1.P2.rise | pollen_sc__dffr_1: CLK->Q rise vs sky130_fd_sc_hs__dfrtp_1 at P2 | <= 1.00x | 1.51x (0.443 / 0.2925 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffr_1.P2.fall | pollen_sc__dffr_1: CLK->Q fall vs sky130_fd_sc_hs__dfrtp_1 at P2 | <= 1.00x | 1.09x (0.3 / 0.2757 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffr_1.P2 | pollen_sc__dffr_1: setup + CLK->Q vs sky130_fd_sc_hs__dfrtp_1 at P2 | <= 1.00x | 1.61x (0.7634 / 0.4741 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_d_cap.dffr_1 | pollen_sc__dffr_1: D capacitance vs sky130_fd_sc_hs__dfrtp_1 | <= 1.20x | 1.58x (0.002933 / 0.00186 pF) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffr_2.P1.rise | pollen_sc__dffr_2: CLK->Q rise vs sky130_fd_sc_hs__dfrtp_2 at P1 | <= 1.00x | 1.50x (0.2888 / 0.1926 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffr_2.P1 | pollen_sc__dffr_2: setup + CLK->Q vs sky130_fd_sc_hs__dfrtp_2 at P1 | <= 1.00x | 1.49x (0.5253 / 0.353 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffr_2.P2.rise | pollen_sc__dffr_2: CLK->Q rise vs sky130_fd_sc_hs__dfrtp_2 at P2 | <= 1.00x | 1.53x (0.3975 / 0.2601 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffr_2.P2.fall | pollen_sc__dffr_2: CLK->Q fall vs sky130_fd_sc_hs__dfrtp_2 at P2 | <= 1.00x | 1.04x (0.2857 / 0.2753 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffr_2.P2 | pollen_sc__dffr_2: setup + CLK->Q vs sky130_fd_sc_hs__dfrtp_2 at P2 | <= 1.00x | 1.56x (0.7158 / 0.4582 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_d_cap.dffr_2 | pollen_sc__dffr_2: D capacitance vs sky130_fd_sc_hs__dfrtp_2 | <= 1.20x | 1.57x (0.002925 / 0.00186 pF) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffs_1.P1.rise | pollen_sc__dffs_1: CLK->Q rise vs sky130_fd_sc_hs__dfstp_1 at P1 | <= 1.00x | 1.12x (0.2434 / 0.2171 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffs_1.P1 | pollen_sc__dffs_1: setup + CLK->Q vs sky130_fd_sc_hs__dfstp_1 at P1 | <= 1.00x | 1.39x (0.5095 / 0.3669 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffs_1.P2.rise | pollen_sc__dffs_1: CLK->Q rise vs sky130_fd_sc_hs__dfstp_1 at P2 | <= 1.00x | 1.21x (0.377 / 0.3126 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffs_1.P2 | pollen_sc__dffs_1: setup + CLK->Q vs sky130_fd_sc_hs__dfstp_1 at P2 | <= 1.00x | 1.43x (0.7168 / 0.502 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_d_cap.dffs_1 | pollen_sc__dffs_1: D capacitance vs sky130_fd_sc_hs__dfstp_1 | <= 1.20x | 1.67x (0.002943 / 0.00176 pF) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffs_2.P1.rise | pollen_sc__dffs_2: CLK->Q rise vs sky130_fd_sc_hs__dfstp_2 at P1 | <= 1.00x | 1.10x (0.2444 / 0.2215 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffs_2.P1 | pollen_sc__dffs_2: setup + CLK->Q vs sky130_fd_sc_hs__dfstp_2 at P1 | <= 1.00x | 1.33x (0.5087 / 0.3818 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffs_2.P2.rise | pollen_sc__dffs_2: CLK->Q rise vs sky130_fd_sc_hs__dfstp_2 at P2 | <= 1.00x | 1.18x (0.3431 / 0.2918 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffs_2.P2 | pollen_sc__dffs_2: setup + CLK->Q vs sky130_fd_sc_hs__dfstp_2 at P2 | <= 1.00x | 1.40x (0.6814 / 0.4881 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_d_cap.dffs_2 | pollen_sc__dffs_2: D capacitance vs sky130_fd_sc_hs__dfstp_2 | <= 1.20x | 1.50x (0.002931 / 0.00196 pF) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffsr_1.P1 | pollen_sc__dffsr_1: setup + CLK->Q vs sky130_fd_sc_hs__dfbbp_1 at P1 | <= 1.00x | 1.14x (0.5698 / 0.502 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffsr_1.P2 | pollen_sc__dffsr_1: setup + CLK->Q vs sky130_fd_sc_hs__dfbbp_1 at P2 | <= 1.00x | 1.23x (0.7789 / 0.6358 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_d_cap.dffsr_1 | pollen_sc__dffsr_1: D capacitance vs sky130_fd_sc_hs__dfbbp_1 | <= 1.20x | 1.98x (0.003036 / 0.00153 pF) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffsr_2.P1 | pollen_sc__dffsr_2: setup + CLK->Q vs sky130_fd_sc_hs__dfbbp_1 at P1 | <= 1.00x | 1.12x (0.5626 / 0.502 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_setup_clk_q.dffsr_2.P2 | pollen_sc__dffsr_2: setup + CLK->Q vs sky130_fd_sc_hs__dfbbp_1 at P2 | <= 1.00x | 1.16x (0.7374 / 0.6358 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_d_cap.dffsr_2 | pollen_sc__dffsr_2: D capacitance vs sky130_fd_sc_hs__dfbbp_1 | <= 1.20x | 1.98x (0.003036 / 0.00153 pF) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dor4_1.P2 | pollen_sc__dor4_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__or4_1 worst input->X at P2 | <= 0.70x | 0.75x (0.2778 / 0.3714 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_area.dor4_1 | pollen_sc__dor4_1: area vs sky130_fd_sc_hs__or4_1 | <= 1.15x | 1.43x (15.98 / 11.19 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_delay.inv_4.P1 | pollen_sc__inv_4: worst delay vs sky130_fd_sc_hs__inv_4 at P1 | <= 1.00x | 1.07x (0.03665 / 0.03434 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_delay.nand2_1.P1 | pollen_sc__nand2_1: worst delay vs sky130_fd_sc_hs__nand2_1 at P1 | <= 1.00x | 1.17x (0.06796 / 0.05821 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_delay.nand2_1.P2 | pollen_sc__nand2_1: worst delay vs sky130_fd_sc_hs__nand2_1 at P2 | <= 1.00x | 1.08x (0.1982 / 0.1828 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| char_vs_kit.median_delay_error_pct | characterizer vs the kit's own Liberty (hd cells from their SPICE): median delay error | <= 3 % | 21.5 % | reports/char_vs_kit.json summary.median_delay_error_pct |
| char_vs_kit.max_delay_error_pct | characterizer vs the kit's own Liberty (hd cells from their SPICE): max delay error | <= 10 % | 301.2 % | reports/char_vs_kit.json summary.max_delay_error_pct |
| char_vs_kit.median_transition_error_pct | characterizer vs the kit's own Liberty (hd cells from their SPICE): median transition error | <= 3 % | 14.2 % | reports/char_vs_kit.json summary.median_transition_error_pct |
| char_vs_kit.max_transition_error_pct | characterizer vs the kit's own Liberty (hd cells from their SPICE): max transition error | <= 10 % | 160.1 % | reports/char_vs_kit.json summary.max_transition_error_pct |
| char_vs_kit.max_cap_error_pct | characterizer vs the kit's own Liberty (hd cells from their SPICE): max input capacitance error | <= 10 % | 51.0 % | reports/char_vs_kit.json summary.max_cap_error_pct |
| char_vs_kit.max_setup_hold_error_ps | characterizer vs the kit's own Liberty (hd cells from their SPICE): max setup/hold difference | <= 30 ps | 677.3 ps | reports/char_vs_kit.json summary.max_setup_hold_error_ps |
| views_check.errors | views-check on our library (cell lists, pins, functions, Liberty tables, corner order): errors | 0 | 7 errors | reports/views-check.json summary.errors |
| kit_time.hdll.pinaccess | `pinaccess` on the whole hdll library (make audit-kit) | <= 60 s | 116 s | reports/kit/summary.json |
| time.make_audit | `make audit` wall time on 8 cores | <= 15 min | 32.7 min on 8 cores (2026-12-16) | reports/timings.json make_audit |
| char_time.library_3_corners | `pollen-audit characterize`: the whole library at the three corners, no cache | <= 15 min | not measured on 8 jobs | reports/timings.json characterize_library |
| char_time.flop_per_corner | ngspice CPU seconds per flop and corner (make bench) | <= 300 s | 544 s (65964ce) | reports/bench_history.json (newest run) per_kind.seq |

## Met targets (45)

| target | figure | goal | today | measured from |
|---|---|---|---|---|
| invbuf_delay.buf_4.P1 | pollen_sc__buf_4: worst delay vs sky130_fd_sc_hs__buf_4 at P1 | <= 1.00x | 0.94x (0.0798 / 0.08534 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_delay.buf_4.P2 | pollen_sc__buf_4: worst delay vs sky130_fd_sc_hs__buf_4 at P2 | <= 1.00x | 0.94x (0.1459 / 0.1547 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_area.buf_4 | pollen_sc__buf_4: area vs sky130_fd_sc_hs__buf_4 | <= 1.00x | 1.00x (11.19 / 11.19 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffr_1.P1.fall | pollen_sc__dffr_1: CLK->Q fall vs sky130_fd_sc_hs__dfrtp_1 at P1 | <= 1.00x | 0.98x (0.1953 / 0.1997 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_area.dffr_1 | pollen_sc__dffr_1: area vs sky130_fd_sc_hs__dfrtp_1 | <= 1.00x | 1.00x (36.76 / 36.76 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffr_2.P1.fall | pollen_sc__dffr_2: CLK->Q fall vs sky130_fd_sc_hs__dfrtp_2 at P1 | <= 1.00x | 0.95x (0.2037 / 0.214 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_area.dffr_2 | pollen_sc__dffr_2: area vs sky130_fd_sc_hs__dfrtp_2 | <= 1.00x | 1.00x (38.36 / 38.36 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffs_1.P1.fall | pollen_sc__dffs_1: CLK->Q fall vs sky130_fd_sc_hs__dfstp_1 at P1 | <= 1.00x | 0.82x (0.1824 / 0.2226 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffs_1.P2.fall | pollen_sc__dffs_1: CLK->Q fall vs sky130_fd_sc_hs__dfstp_1 at P2 | <= 1.00x | 0.92x (0.2744 / 0.2976 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_area.dffs_1 | pollen_sc__dffs_1: area vs sky130_fd_sc_hs__dfstp_1 | <= 1.00x | 1.00x (36.76 / 36.76 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffs_2.P1.fall | pollen_sc__dffs_2: CLK->Q fall vs sky130_fd_sc_hs__dfstp_2 at P1 | <= 1.00x | 0.83x (0.1916 / 0.2294 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffs_2.P2.fall | pollen_sc__dffs_2: CLK->Q fall vs sky130_fd_sc_hs__dfstp_2 at P2 | <= 1.00x | 0.93x (0.2664 / 0.2872 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_area.dffs_2 | pollen_sc__dffs_2: area vs sky130_fd_sc_hs__dfstp_2 | <= 1.00x | 0.96x (38.36 / 39.96 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffsr_1.P1.rise | pollen_sc__dffsr_1: CLK->Q rise vs sky130_fd_sc_hs__dfbbp_1 at P1 | <= 1.00x | 0.83x (0.2936 / 0.3538 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffsr_1.P1.fall | pollen_sc__dffsr_1: CLK->Q fall vs sky130_fd_sc_hs__dfbbp_1 at P1 | <= 1.00x | 0.75x (0.2128 / 0.2827 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffsr_1.P2.rise | pollen_sc__dffsr_1: CLK->Q rise vs sky130_fd_sc_hs__dfbbp_1 at P2 | <= 1.00x | 0.95x (0.4292 / 0.4506 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffsr_1.P2.fall | pollen_sc__dffsr_1: CLK->Q fall vs sky130_fd_sc_hs__dfbbp_1 at P2 | <= 1.00x | 0.85x (0.3035 / 0.3577 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_area.dffsr_1 | pollen_sc__dffsr_1: area vs sky130_fd_sc_hs__dfbbp_1 | <= 1.00x | 1.00x (43.16 / 43.16 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffsr_2.P1.rise | pollen_sc__dffsr_2: CLK->Q rise vs sky130_fd_sc_hs__dfbbp_1 at P1 | <= 1.00x | 0.82x (0.2885 / 0.3538 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffsr_2.P1.fall | pollen_sc__dffsr_2: CLK->Q fall vs sky130_fd_sc_hs__dfbbp_1 at P1 | <= 1.00x | 0.77x (0.2176 / 0.2827 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffsr_2.P2.rise | pollen_sc__dffsr_2: CLK->Q rise vs sky130_fd_sc_hs__dfbbp_1 at P2 | <= 1.00x | 0.86x (0.3897 / 0.4506 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_clk_q.dffsr_2.P2.fall | pollen_sc__dffsr_2: CLK->Q fall vs sky130_fd_sc_hs__dfbbp_1 at P2 | <= 1.00x | 0.82x (0.2923 / 0.3577 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| flop_area.dffsr_2 | pollen_sc__dffsr_2: area vs sky130_fd_sc_hs__dfbbp_1 | <= 1.00x | 1.00x (43.16 / 43.16 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| domino_delay.dor4_1.P1 | pollen_sc__dor4_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__or4_1 worst input->X at P1 | <= 0.70x | 0.55x (0.1439 / 0.2593 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_delay.inv_1.P1 | pollen_sc__inv_1: worst delay vs sky130_fd_sc_hs__inv_1 at P1 | <= 1.00x | 0.97x (0.04642 / 0.04809 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_delay.inv_1.P2 | pollen_sc__inv_1: worst delay vs sky130_fd_sc_hs__inv_1 at P2 | <= 1.00x | 0.86x (0.1453 / 0.1696 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_area.inv_1 | pollen_sc__inv_1: area vs sky130_fd_sc_hs__inv_1 | <= 1.00x | 1.00x (4.795 / 4.795 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_delay.inv_4.P2 | pollen_sc__inv_4: worst delay vs sky130_fd_sc_hs__inv_4 at P2 | <= 1.00x | 0.94x (0.09739 / 0.1039 ns) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_area.inv_4 | pollen_sc__inv_4: area vs sky130_fd_sc_hs__inv_4 | <= 1.00x | 1.00x (7.992 / 7.992 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| invbuf_area.nand2_1 | pollen_sc__nand2_1: area vs sky130_fd_sc_hs__nand2_1 | <= 1.00x | 1.00x (4.795 / 4.795 um^2) | views/lib/pollen_sc__tt_025C_1v80.lib vs $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib |
| kit_time.hd.abut | `abut` on the whole hd library (make audit-kit) | <= 600 s | 353 s | reports/kit/summary.json |
| kit_time.hd.lefgds | `lefgds` on the whole hd library (make audit-kit) | <= 60 s | 6 s | reports/kit/summary.json |
| kit_time.hd.pinaccess | `pinaccess` on the whole hd library (make audit-kit) | <= 60 s | 32 s | reports/kit/summary.json |
| kit_time.hd.views-check | `views-check` on the whole hd library (make audit-kit) | <= 60 s | 3 s | reports/kit/summary.json |
| kit_time.hd.yield | `yield` on the whole hd library (make audit-kit) | <= 60 s | 4 s | reports/kit/summary.json |
| kit_time.hdll.abut | `abut` on the whole hdll library (make audit-kit) | <= 600 s | 350 s | reports/kit/summary.json |
| kit_time.hdll.lefgds | `lefgds` on the whole hdll library (make audit-kit) | <= 60 s | 5 s | reports/kit/summary.json |
| kit_time.hdll.views-check | `views-check` on the whole hdll library (make audit-kit) | <= 60 s | 4 s | reports/kit/summary.json |
| kit_time.hdll.yield | `yield` on the whole hdll library (make audit-kit) | <= 60 s | 4 s | reports/kit/summary.json |
| kit_time.hs.abut | `abut` on the whole hs library (make audit-kit) | <= 600 s | 282 s | reports/kit/summary.json |
| kit_time.hs.lefgds | `lefgds` on the whole hs library (make audit-kit) | <= 60 s | 7 s | reports/kit/summary.json |
| kit_time.hs.pinaccess | `pinaccess` on the whole hs library (make audit-kit) | <= 60 s | 39 s | reports/kit/summary.json |
| kit_time.hs.views-check | `views-check` on the whole hs library (make audit-kit) | <= 60 s | 7 s | reports/kit/summary.json |
| kit_time.hs.yield | `yield` on the whole hs library (make audit-kit) | <= 60 s | 4 s | reports/kit/summary.json |
| time.ci_make_test | `.ci/run (make test)` wall time on 2 cores | <= 20 min | 14.6 min on 2 cores (2026-12-16) | reports/timings.json ci_make_test |

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| dand2_1 | target.domino_delay | error |  |  |  | pollen_sc__dand2_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__and2_1 worst input->X at P1: 1.29x (0.1218 / 0.09419 ns), goal <= 0.70x |
| dand2_1 | target.domino_delay | error |  |  |  | pollen_sc__dand2_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__and2_1 worst input->X at P2: 1.26x (0.2433 / 0.1929 ns), goal <= 0.70x |
| dand2_1 | target.domino_area | error |  |  |  | pollen_sc__dand2_1: area vs sky130_fd_sc_hs__and2_1: 1.40x (11.19 / 7.992 um^2), goal <= 1.15x |
| dand4_1 | target.domino_delay | error |  |  |  | pollen_sc__dand4_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__and4_1 worst input->X at P1: 1.39x (0.18 / 0.1299 ns), goal <= 0.70x |
| dand4_1 | target.domino_delay | error |  |  |  | pollen_sc__dand4_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__and4_1 worst input->X at P2: 1.35x (0.3073 / 0.2268 ns), goal <= 0.70x |
| dand4_1 | target.domino_area | error |  |  |  | pollen_sc__dand4_1: area vs sky130_fd_sc_hs__and4_1: 1.29x (14.39 / 11.19 um^2), goal <= 1.15x |
| dao21_1 | target.domino_delay | error |  |  |  | pollen_sc__dao21_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__a21o_1 worst input->X at P1: 1.03x (0.1457 / 0.1415 ns), goal <= 0.70x |
| dao21_1 | target.domino_delay | error |  |  |  | pollen_sc__dao21_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__a21o_1 worst input->X at P2: 1.15x (0.2723 / 0.2376 ns), goal <= 0.70x |
| dao21_1 | target.domino_area | error |  |  |  | pollen_sc__dao21_1: area vs sky130_fd_sc_hs__a21o_1: 1.29x (14.39 / 11.19 um^2), goal <= 1.15x |
| dao22_1 | target.domino_delay | error |  |  |  | pollen_sc__dao22_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__a22o_1 worst input->X at P1: 0.88x (0.1461 / 0.1663 ns), goal <= 0.70x |
| dao22_1 | target.domino_delay | error |  |  |  | pollen_sc__dao22_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__a22o_1 worst input->X at P2: 1.05x (0.281 / 0.2683 ns), goal <= 0.70x |
| dao22_1 | target.domino_area | error |  |  |  | pollen_sc__dao22_1: area vs sky130_fd_sc_hs__a22o_1: 1.43x (15.98 / 11.19 um^2), goal <= 1.15x |
| dffr_1 | target.flop_clk_q | error |  |  |  | pollen_sc__dffr_1: CLK->Q rise vs sky130_fd_sc_hs__dfrtp_1 at P1: 1.48x (0.2926 / 0.198 ns), goal <= 1.00x |
| dffr_1 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffr_1: setup + CLK->Q vs sky130_fd_sc_hs__dfrtp_1 at P1: 1.58x (0.531 / 0.3369 ns), goal <= 1.00x |
| dffr_1 | target.flop_clk_q | error |  |  |  | pollen_sc__dffr_1: CLK->Q rise vs sky130_fd_sc_hs__dfrtp_1 at P2: 1.51x (0.443 / 0.2925 ns), goal <= 1.00x |
| dffr_1 | target.flop_clk_q | error |  |  |  | pollen_sc__dffr_1: CLK->Q fall vs sky130_fd_sc_hs__dfrtp_1 at P2: 1.09x (0.3 / 0.2757 ns), goal <= 1.00x |
| dffr_1 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffr_1: setup + CLK->Q vs sky130_fd_sc_hs__dfrtp_1 at P2: 1.61x (0.7634 / 0.4741 ns), goal <= 1.00x |
| dffr_1 | target.flop_d_cap | error |  |  |  | pollen_sc__dffr_1: D capacitance vs sky130_fd_sc_hs__dfrtp_1: 1.58x (0.002933 / 0.00186 pF), goal <= 1.20x |
| dffr_2 | target.flop_clk_q | error |  |  |  | pollen_sc__dffr_2: CLK->Q rise vs sky130_fd_sc_hs__dfrtp_2 at P1: 1.50x (0.2888 / 0.1926 ns), goal <= 1.00x |
| dffr_2 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffr_2: setup + CLK->Q vs sky130_fd_sc_hs__dfrtp_2 at P1: 1.49x (0.5253 / 0.353 ns), goal <= 1.00x |
| dffr_2 | target.flop_clk_q | error |  |  |  | pollen_sc__dffr_2: CLK->Q rise vs sky130_fd_sc_hs__dfrtp_2 at P2: 1.53x (0.3975 / 0.2601 ns), goal <= 1.00x |
| dffr_2 | target.flop_clk_q | error |  |  |  | pollen_sc__dffr_2: CLK->Q fall vs sky130_fd_sc_hs__dfrtp_2 at P2: 1.04x (0.2857 / 0.2753 ns), goal <= 1.00x |
| dffr_2 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffr_2: setup + CLK->Q vs sky130_fd_sc_hs__dfrtp_2 at P2: 1.56x (0.7158 / 0.4582 ns), goal <= 1.00x |
| dffr_2 | target.flop_d_cap | error |  |  |  | pollen_sc__dffr_2: D capacitance vs sky130_fd_sc_hs__dfrtp_2: 1.57x (0.002925 / 0.00186 pF), goal <= 1.20x |
| dffs_1 | target.flop_clk_q | error |  |  |  | pollen_sc__dffs_1: CLK->Q rise vs sky130_fd_sc_hs__dfstp_1 at P1: 1.12x (0.2434 / 0.2171 ns), goal <= 1.00x |
| dffs_1 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffs_1: setup + CLK->Q vs sky130_fd_sc_hs__dfstp_1 at P1: 1.39x (0.5095 / 0.3669 ns), goal <= 1.00x |
| dffs_1 | target.flop_clk_q | error |  |  |  | pollen_sc__dffs_1: CLK->Q rise vs sky130_fd_sc_hs__dfstp_1 at P2: 1.21x (0.377 / 0.3126 ns), goal <= 1.00x |
| dffs_1 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffs_1: setup + CLK->Q vs sky130_fd_sc_hs__dfstp_1 at P2: 1.43x (0.7168 / 0.502 ns), goal <= 1.00x |
| dffs_1 | target.flop_d_cap | error |  |  |  | pollen_sc__dffs_1: D capacitance vs sky130_fd_sc_hs__dfstp_1: 1.67x (0.002943 / 0.00176 pF), goal <= 1.20x |
| dffs_2 | target.flop_clk_q | error |  |  |  | pollen_sc__dffs_2: CLK->Q rise vs sky130_fd_sc_hs__dfstp_2 at P1: 1.10x (0.2444 / 0.2215 ns), goal <= 1.00x |
| dffs_2 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffs_2: setup + CLK->Q vs sky130_fd_sc_hs__dfstp_2 at P1: 1.33x (0.5087 / 0.3818 ns), goal <= 1.00x |
| dffs_2 | target.flop_clk_q | error |  |  |  | pollen_sc__dffs_2: CLK->Q rise vs sky130_fd_sc_hs__dfstp_2 at P2: 1.18x (0.3431 / 0.2918 ns), goal <= 1.00x |
| dffs_2 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffs_2: setup + CLK->Q vs sky130_fd_sc_hs__dfstp_2 at P2: 1.40x (0.6814 / 0.4881 ns), goal <= 1.00x |
| dffs_2 | target.flop_d_cap | error |  |  |  | pollen_sc__dffs_2: D capacitance vs sky130_fd_sc_hs__dfstp_2: 1.50x (0.002931 / 0.00196 pF), goal <= 1.20x |
| dffsr_1 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffsr_1: setup + CLK->Q vs sky130_fd_sc_hs__dfbbp_1 at P1: 1.14x (0.5698 / 0.502 ns), goal <= 1.00x |
| dffsr_1 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffsr_1: setup + CLK->Q vs sky130_fd_sc_hs__dfbbp_1 at P2: 1.23x (0.7789 / 0.6358 ns), goal <= 1.00x |
| dffsr_1 | target.flop_d_cap | error |  |  |  | pollen_sc__dffsr_1: D capacitance vs sky130_fd_sc_hs__dfbbp_1: 1.98x (0.003036 / 0.00153 pF), goal <= 1.20x |
| dffsr_2 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffsr_2: setup + CLK->Q vs sky130_fd_sc_hs__dfbbp_1 at P1: 1.12x (0.5626 / 0.502 ns), goal <= 1.00x |
| dffsr_2 | target.flop_setup_clk_q | error |  |  |  | pollen_sc__dffsr_2: setup + CLK->Q vs sky130_fd_sc_hs__dfbbp_1 at P2: 1.16x (0.7374 / 0.6358 ns), goal <= 1.00x |
| dffsr_2 | target.flop_d_cap | error |  |  |  | pollen_sc__dffsr_2: D capacitance vs sky130_fd_sc_hs__dfbbp_1: 1.98x (0.003036 / 0.00153 pF), goal <= 1.20x |
| dor4_1 | target.domino_delay | error |  |  |  | pollen_sc__dor4_1: worse of CLK->X evaluate and data->X vs sky130_fd_sc_hs__or4_1 worst input->X at P2: 0.75x (0.2778 / 0.3714 ns), goal <= 0.70x |
| dor4_1 | target.domino_area | error |  |  |  | pollen_sc__dor4_1: area vs sky130_fd_sc_hs__or4_1: 1.43x (15.98 / 11.19 um^2), goal <= 1.15x |
| inv_4 | target.invbuf_delay | error |  |  |  | pollen_sc__inv_4: worst delay vs sky130_fd_sc_hs__inv_4 at P1: 1.07x (0.03665 / 0.03434 ns), goal <= 1.00x |
| nand2_1 | target.invbuf_delay | error |  |  |  | pollen_sc__nand2_1: worst delay vs sky130_fd_sc_hs__nand2_1 at P1: 1.17x (0.06796 / 0.05821 ns), goal <= 1.00x |
| nand2_1 | target.invbuf_delay | error |  |  |  | pollen_sc__nand2_1: worst delay vs sky130_fd_sc_hs__nand2_1 at P2: 1.08x (0.1982 / 0.1828 ns), goal <= 1.00x |
| median_delay_error_pct | target.char_vs_kit | error |  |  |  | characterizer vs the kit's own Liberty (hd cells from their SPICE): median delay error: 21.5 %, goal <= 3 % |
| max_delay_error_pct | target.char_vs_kit | error |  |  |  | characterizer vs the kit's own Liberty (hd cells from their SPICE): max delay error: 301.2 %, goal <= 10 % |
| median_transition_error_pct | target.char_vs_kit | error |  |  |  | characterizer vs the kit's own Liberty (hd cells from their SPICE): median transition error: 14.2 %, goal <= 3 % |
| max_transition_error_pct | target.char_vs_kit | error |  |  |  | characterizer vs the kit's own Liberty (hd cells from their SPICE): max transition error: 160.1 %, goal <= 10 % |
| max_cap_error_pct | target.char_vs_kit | error |  |  |  | characterizer vs the kit's own Liberty (hd cells from their SPICE): max input capacitance error: 51.0 %, goal <= 10 % |
| max_setup_hold_error_ps | target.char_vs_kit | error |  |  |  | characterizer vs the kit's own Liberty (hd cells from their SPICE): max setup/hold difference: 677.3 ps, goal <= 30 ps |
| errors | target.views_check | error |  |  |  | views-check on our library (cell lists, pins, functions, Liberty tables, corner order): errors: 7 errors, goal 0 |
| hdll | target.kit_time | error |  |  |  | `pinaccess` on the whole hdll library (make audit-kit): 116 s, goal <= 60 s |
| make_audit | target.time | error |  |  |  | `make audit` wall time on 8 cores: 32.7 min on 8 cores (2026-12-16), goal <= 15 min |
| library_3_corners | target.char_time | error |  |  |  | `pollen-audit characterize`: the whole library at the three corners, no cache: not measured on 8 jobs, goal <= 15 min |
| flop_per_corner | target.char_time | error |  |  |  | ngspice CPU seconds per flop and corner (make bench): 544 s (65964ce), goal <= 300 s |
