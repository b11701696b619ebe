# pollen-audit views-check

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 32 | 7 | 44 | 0.2 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `liberty` = `views/lib/pollen_sc__ff_n40C_1v95.lib views/lib/pollen_sc__ss_100C_1v60.lib views/lib/pollen_sc__tt_025C_1v80.lib`, `verilog` = `views/verilog/pollen_sc.v`, `spice` = `none`, `cdl` = `none`, `cells` = `all`, `report_only` = `False`

## Views

| kind | files | cells |
|---|---|---|
| gds | build/gds/pollen_sc.gds | 32 |
| lef | build/lef/pollen_sc.lef | 32 |
| verilog | views/verilog/pollen_sc.v | 32 |
| liberty | views/lib/pollen_sc__ff_n40C_1v95.lib | 32 |
| liberty | views/lib/pollen_sc__ss_100C_1v60.lib | 32 |
| liberty | views/lib/pollen_sc__tt_025C_1v80.lib | 32 |

## Findings per rule

| rule | severity | count |
|---|---|---|
| views.corner_order_input_ramp | info | 15 |
| views.delay_nonpositive | warning | 7 |
| views.function_x | warning | 5 |
| views.load_monotonic | error | 7 |
| views.power_undeclared | warning | 32 |

## Cells with errors

| cell | rules |
|---|---|
| pollen_sc__dffs_1 | views.load_monotonic |
| pollen_sc__dffsr_1 | views.load_monotonic |
| pollen_sc__dffsr_2 | views.load_monotonic |

## Notes

- Functions: 7016 output samples compared; 28 cells simulated against the Verilog (22 combinational, every vector after the all-zero vector; 6 sequential, a seeded one-flip walk against the Liberty ff/latch state machine), Liberty functions of views/lib/pollen_sc__ff_n40C_1v95.lib
- Liberty corners: views/lib/pollen_sc__ff_n40C_1v95.lib: ff_n40C_1v95; views/lib/pollen_sc__ss_100C_1v60.lib: ss_100C_1v60; views/lib/pollen_sc__tt_025C_1v80.lib: tt_025C_1v80. Delay order compared between different processes (ss > tt > ff) on cell_rise/cell_fall tables; leakage between temperatures at the same process and voltage; transition, setup/hold and power tables are not ordered. Compared: 360 delay table pairs, 0 leakage value pairs.
- Pins are compared against the first of LEF, Liberty, Verilog, SPICE, CDL given; power pins of Verilog and SPICE are the ports that are power pins in the LEF or Liberty, the usual rail names, and Verilog supply0/supply1 nets.
- Times: LEF, GDS, Verilog, SPICE read 0.0 s, Liberty read and sanity (waited for) 0.0 s, function simulation 0.1 s; total 0.2 s on up to 8 cores

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| views.power_undeclared | warning | 32 | 25 |
| views.load_monotonic | error | 7 | 7 |
| views.delay_nonpositive | warning | 7 | 7 |
| views.corner_order_input_ramp | info | 15 | 15 |
| views.function_x | warning | 5 | 5 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand2_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand2_1_dvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand2_1_lvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand4_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand4_1_dvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand4_1_lvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao21_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao21_1_dvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao21_1_lvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao22_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao22_1_dvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao22_1_lvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__decap_4 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffr_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffr_2 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffs_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffs_2 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffsr_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffsr_2 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dly_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dly_1_lvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dor4_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__fill_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__fill_2 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffs_1 | views.load_monotonic | error | Q |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Q related CLK rising_edge fall_transition: 1 step(s) decrease with load (worst -0.00056 between load points 1 and 2 at the other index's point 5) |
| pollen_sc__dffsr_1 | views.load_monotonic | error | Q_N |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Q_N related CLK rising_edge fall_transition: 2 step(s) decrease with load (worst -0.00427 between load points 1 and 2 at the other index's point 6) |
| pollen_sc__dffsr_1 | views.load_monotonic | error | Q_N |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Q_N related SET_B clear fall_transition: 3 step(s) decrease with load (worst -0.002 between load points 1 and 2 at the other index's point 5) |
| pollen_sc__dffsr_2 | views.load_monotonic | error | Q_N |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Q_N related CLK rising_edge fall_transition: 3 step(s) decrease with load (worst -0.00336 between load points 1 and 2 at the other index's point 6) |
| pollen_sc__dffsr_2 | views.load_monotonic | error | Q_N |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Q_N related SET_B clear fall_transition: 3 step(s) decrease with load (worst -0.00216 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__inv_1 | views.delay_nonpositive | warning | Y |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Y related A combinational cell_fall: 2 value(s) <= 0 (lowest -0.01813) |
| pollen_sc__inv_1_dvt | views.delay_nonpositive | warning | Y |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Y related A combinational cell_fall: 8 value(s) <= 0 (lowest -0.182) |
| pollen_sc__inv_1_lvt | views.delay_nonpositive | warning | Y |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Y related A combinational cell_fall: 1 value(s) <= 0 (lowest -0.008663) |
| pollen_sc__inv_4 | views.delay_nonpositive | warning | Y |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Y related A combinational cell_fall: 3 value(s) <= 0 (lowest -0.03141) |
| pollen_sc__nand2_1 | views.delay_nonpositive | warning | Y |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Y related A combinational cell_fall: 1 value(s) <= 0 (lowest -0.01644) |
| pollen_sc__nand2_1 | views.delay_nonpositive | warning | Y |  |  | views/lib/pollen_sc__ff_n40C_1v95.lib: pin Y related B combinational cell_fall: 1 value(s) <= 0 (lowest -0.01689) |
| pollen_sc__dffsr_2 | views.load_monotonic | error | Q_N |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin Q_N related CLK rising_edge fall_transition: 1 step(s) decrease with load (worst -0.00274 between load points 1 and 2 at the other index's point 6) |
| pollen_sc__dffsr_2 | views.load_monotonic | error | Q_N |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin Q_N related SET_B clear fall_transition: 2 step(s) decrease with load (worst -0.0027 between load points 1 and 2 at the other index's point 5) |
| pollen_sc__inv_1_dvt | views.delay_nonpositive | warning | Y |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin Y related A combinational cell_fall: 4 value(s) <= 0 (lowest -0.0988) |
| pollen_sc__inv_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 3 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.05924 < 0.1097 |
| pollen_sc__inv_1_lvt | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 7 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.01095 < 0.1015 |
| pollen_sc__inv_4 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 5 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.0405 < 0.1063 |
| pollen_sc__nand2_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.197 < 0.1992 |
| pollen_sc__nand2_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise B->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.1386 < 0.1583 |
| pollen_sc__inv_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 4 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.0826 < 0.1097 |
| pollen_sc__inv_1_dvt | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.2952 < 0.2959 |
| pollen_sc__inv_1_lvt | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 7 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.06966 < 0.1015 |
| pollen_sc__inv_4 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 5 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.07551 < 0.1063 |
| pollen_sc__nand2_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.1919 < 0.1992 |
| pollen_sc__nand2_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise B->Y (combinational): tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) is faster than ff_n40C_1v95 (views/lib/pollen_sc__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.1442 < 0.1583 |
| pollen_sc__inv_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) at 3 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.05924 < 0.0826 |
| pollen_sc__inv_1_lvt | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) at 7 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.01095 < 0.06966 |
| pollen_sc__inv_4 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) at 4 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.0405 < 0.07551 |
| pollen_sc__nand2_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise B->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.1386 < 0.1442 |
| pollen_sc__dor4_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 16 sample(s) where views/lib/pollen_sc__ff_n40C_1v95.lib gives a level; e.g. A=0 B=0 C=0 D=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=0 C=0 D=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=0 C=1 D=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
| pollen_sc__dand2_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 4 sample(s) where views/lib/pollen_sc__ff_n40C_1v95.lib gives a level; e.g. A=0 B=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=1 B=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
| pollen_sc__dand4_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 16 sample(s) where views/lib/pollen_sc__ff_n40C_1v95.lib gives a level; e.g. A=0 B=0 C=0 D=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=0 C=0 D=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=0 C=1 D=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
| pollen_sc__dao21_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 8 sample(s) where views/lib/pollen_sc__ff_n40C_1v95.lib gives a level; e.g. A1=0 A2=0 B1=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A1=0 A2=0 B1=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A1=0 A2=1 B1=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
| pollen_sc__dao22_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 16 sample(s) where views/lib/pollen_sc__ff_n40C_1v95.lib gives a level; e.g. A1=0 A2=0 B1=0 B2=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A1=0 A2=0 B1=0 B2=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A1=0 A2=0 B1=1 B2=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
