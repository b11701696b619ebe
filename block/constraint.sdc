# pollen_block: one clock on clk; the domino clock dclk is clk through u_dclk (inv_4), propagated as a clock.
current_design pollen_block
# 6 ns: the domino stages evaluate in clk's low half (3 ns); at ss_100C_1v60 the worst half-cycle path
# (dand4_1_lvt CLK->X, dao22_1, dffr_2 setup) needs 2.88 ns, so 5 ns failed by 0.38 ns
set clk_period 6.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
# Domino outputs are data: the clock that reaches X through a domino's CLK->X arc is timed as data (the
# evaluation path, docs/domino-sta.md) but is not a clock net, so CTS builds no tree on X.
set domino_cells [concat [get_cells -filter "ref_name =~ pollen_sc__da*"] [get_cells -filter "ref_name =~ pollen_sc__dor*"]]
set_sense -type clock -stop_propagation [get_pins -of_objects $domino_cells -filter "direction == output"]
