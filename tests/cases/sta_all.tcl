# OpenSTA: read every pollen_sc Liberty file and time tests/cases/sta_all.v at each corner.
# Run from the repository root:  sta -no_init -no_splash -exit tests/cases/sta_all.tcl
# One clock `clk` (10 ns: the nine-stage domino chain evaluates in its high half, 4 ns at ss) drives the domino CLK pins (evaluate while high) and, inverted, the launch and
# capture flops (CLK falling); the domino chain is timed as data through its CLK->X and A->X arcs (docs/domino-sta.md).
define_corners tt ss ff
read_liberty -corner tt views/lib/pollen_sc__tt_025C_1v80.lib
read_liberty -corner ss views/lib/pollen_sc__ss_100C_1v60.lib
read_liberty -corner ff views/lib/pollen_sc__ff_n40C_1v95.lib
read_verilog tests/cases/sta_all.v
link_design sta_all
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
# domino outputs are data, not clock nets (the clock reaches X through CLK->X and is timed as data)
set_sense -type clock -stop_propagation [get_pins -of_objects [get_cells d*] -filter "direction == output"]
set_input_delay 0.1 -clock clk [get_ports {in in2 sleep}]
# run (the clock gate's enable, NAND2 with ~clk) changes after clk rises, while ~clk is low (clock gating checks)
set_input_delay 0.1 -clock clk [get_ports run]
# reset and set are released away from the clock edges (removal and recovery both timed)
set_input_delay 1.0 -clock clk [get_ports {rst_n set_n}]
set_input_transition 0.05 [get_ports {in in2 sleep run rst_n set_n}]
set_output_delay 0.1 -clock clk [get_ports {out out5 out10 out14 q6 q6_n hi lo}]
set_load 0.01 [get_ports {out out5 out10 out14 q6 q6_n hi lo}]
# setup and hold at every corner (hold is tightest at ff)
foreach c {tt ss ff} {
  report_checks -corner $c -path_delay max -fields {slew cap input_pins} -digits 4
  report_checks -corner $c -path_delay min -digits 4
  # the evaluation path of the domino chain into the capture flop (X rising)
  report_checks -corner $c -path_delay max -rise_through [get_pins d9/X] -digits 4
}
report_check_types -max_slew -max_capacitance -violators
report_power -corner tt
