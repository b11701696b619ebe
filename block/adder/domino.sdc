# The paper's domino adders (issue 16), any style: adder8_lvt, adder8_dvt, adder8_sleep from
# pollen_audit/flow/adder_domino.py. The period is ADDER_CLK_PERIOD (ns) when the environment sets it
# (`pollen-audit adder --period`), else the default below. Why each constraint: block/adder/README.md, "The SDC".
set clk_period 5.2
if {[info exists ::env(ADDER_CLK_PERIOD)]} { set clk_period $::env(ADDER_CLK_PERIOD) }
# margins of the domino checks (ns): SLEEP against its own gate's CLK, an XOR gate's inverted inputs against CLK
set sleep_margin 0.05
set xor_margin 0.05

# ---------------------------------------------------------------- clocks
# clk: the port, the flops' clock (launch on its rise, capture on the next rise; the control flops on its fall)
create_clock -name clk -period $clk_period [get_ports clk]
# clk_pg = NAND2(clk, run): clk inverted while running (the PG and C blocks' clock; high = evaluate)
create_generated_clock -name clk_pg -source [get_ports clk] -combinational -invert [get_pins u_clkgate/Y]
# clk_s: clk_pg through the delay chain (the S block's clock); its latency is the chain's propagated delay
create_generated_clock -name clk_s -source [get_pins u_clkgate/Y] -combinational [get_pins u_clks/X]

# the ports see 20 % of the period outside (as kit.sdc); the paper's 10 fF on each sum output, here at the ports
# after the capture flops, as kit.sdc does for the kit's static adder
set_input_delay [expr $clk_period * 0.2] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr $clk_period * 0.2] -clock clk [all_outputs]
set_load 0.010 [all_outputs]

# Domino outputs are data: the clock that reaches X through a domino's CLK->X arc is timed as data launched by
# that gate's clock, not as a clock net (as block/constraint.sdc)
set domino_cells [get_cells -filter "ref_name =~ pollen_sc__da*"]
set_sense -type clock -stop_propagation [get_pins -of_objects $domino_cells -filter "direction == output"]

# ---------------------------------------------------------------- SLEEP against each gate's own CLK
# SLEEP must rise after its gate's CLK rose and fall before that CLK falls (the cells' Verilog makes X = x for
# SLEEP = 1 with CLK = 0). -from names the reference pin (CLK), -to the checked one (SLEEP).
foreach slp [get_pins -quiet */SLEEP] {
  set c [get_full_name [get_cells -of_objects $slp]]
  set_data_check -rise_from [get_pins $c/CLK] -rise_to $slp -hold $sleep_margin
  set_data_check -fall_from [get_pins $c/CLK] -fall_to $slp -setup $sleep_margin
}
# Edges (OpenSTA's data checks are zero-cycle: the setup check is against the reference edge at or before the
# launch edge, the hold check against the one a period before that; README, "The SDC"):
# - fall (wake-up): SLEEP falls at a clk fall and the gate's CLK falls (precharge) at the next clk rise, so the
#   setup check moves one period on (multicycle 1);
# - rise (sleep entry): SLEEP rises at a clk fall, and must be after the CLK rise of that same clk fall on every
#   gate (hold multicycle -1: the same edge), but for the S gates: their CLK_S rises a delay chain after that
#   clk fall, later than SLEEP with a running clock. SLEEP moves only while the clock is gated: it rises one period
#   after run fell, i.e. one period after the last CLK_S rise (pollen_audit/flow/adder_domino.py; the order is
#   proved by the sleep/wake simulation, tests/test_adder_route.py), so the S gates' rise check is against the
#   CLK_S rise one period before (hold multicycle 0, OpenSTA's default for a data check).
if {[llength [get_pins -quiet */SLEEP]] > 0} {
  set_multicycle_path 1 -setup -fall_to [get_pins */SLEEP]
  set_multicycle_path -1 -hold -rise_to [get_pins */SLEEP]
  set_multicycle_path 0 -hold -rise_to [get_pins u_s*/SLEEP]
}

# ---------------------------------------------------------------- XOR gates' inverted inputs
# A2 and B1 of (A1 & A2) | (B1 & B2), the inverted inputs of the P gates ((A & ~B) | (~A & B)) and of the S
# gates ((P & ~C) | (~P & C)), fall during a domino gate's evaluation only at the price of a false discharge:
# each must fall before its gate's CLK rises. S gates: ~P and ~C come from gates that clk_pg launches at the same
# clk fall as the S gate's own CLK_S rise: a zero-cycle check, OpenSTA's default for a data check. P gates (and
# any path from the flops): launched at a clk rise, checked against the CLK rise of the clk fall after it
# (multicycle 1 on the paths from clk).
foreach g [get_cells -filter "ref_name =~ pollen_sc__dao22*" {u_p* u_s*}] {
  set c [get_full_name $g]
  foreach pin {A2 B1} {
    set_data_check -rise_from [get_pins $c/CLK] -fall_to [get_pins $c/$pin] -setup $xor_margin
  }
}
set_multicycle_path 1 -setup -from [get_clocks clk] -fall_to [get_pins "u_p*/A2 u_p*/B1 u_s*/A2 u_s*/B1"]
