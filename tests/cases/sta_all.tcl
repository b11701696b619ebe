# OpenSTA: read every pollen_sc Liberty file and time tests/cases/sta_all.v at each corner.
# Run from the repository root:  sta -no_init -no_splash -exit tests/cases/sta_all.tcl
define_corners tt ss
read_liberty -corner tt views/lib/pollen_sc__tt_025C_1v80.lib
read_liberty -corner ss views/lib/pollen_sc__ss_100C_1v60.lib
read_verilog tests/cases/sta_all.v
link_design sta_all
create_clock -name vclk -period 2
set_input_delay 0.1 -clock vclk [get_ports in]
set_input_transition 0.05 [get_ports in]
set_output_delay 0.1 -clock vclk [get_ports {out hi lo}]
set_load 0.01 [get_ports {out hi lo}]
foreach c {tt ss} {
  report_checks -corner $c -path_delay max -fields {slew cap input_pins} -digits 4
  report_checks -corner $c -path_delay min -digits 4
}
report_power -corner tt
