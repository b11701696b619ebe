# pollen_block: one clock on clk; the domino clock dclk is clk through u_dclk (inv_4), propagated as a clock.
current_design pollen_block
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
# Domino outputs are data: the clock that reaches X through a domino's CLK->X arc is timed as data (the
# evaluation path, docs/domino-sta.md) but is not a clock net, so CTS builds no tree on X.
set domino_cells [concat [get_cells -filter "ref_name =~ pollen_sc__da*"] [get_cells -filter "ref_name =~ pollen_sc__dor*"]]
set_sense -type clock -stop_propagation [get_pins -of_objects $domino_cells -filter "direction == output"]
