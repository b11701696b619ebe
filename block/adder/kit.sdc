# The kit's static adder: one clock on clk. The period is ADDER_CLK_PERIOD (ns) when the environment sets it
# (`pollen-audit adder-kit --period`), else the default below, the fastest that closed on both sky130hs and
# sky130hd (reports/adder_kit.md).
current_design adder8
set clk_period 1.45
if {[info exists ::env(ADDER_CLK_PERIOD)]} { set clk_period $::env(ADDER_CLK_PERIOD) }
create_clock -name clk -period $clk_period [get_ports clk]
# the adder is register to register; the ports see 20 % of the period outside
set_input_delay [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
# the paper's 10 fF on each sum output (here at the ports, after the capture flops, as in every adder of issue 16)
set_load 0.010 [all_outputs]
