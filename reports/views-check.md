# pollen-audit views-check

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 23 | 18 | 28 | 0.17 |

Inputs: `gds` = `build/gds/pollen_sc.gds`, `lef` = `build/lef/pollen_sc.lef`, `liberty` = `views/lib/pollen_sc__ss_100C_1v60.lib views/lib/pollen_sc__tt_025C_1v80.lib`, `verilog` = `views/verilog/pollen_sc.v`, `spice` = `none`, `cdl` = `none`, `cells` = `all`, `report_only` = `False`

## Views

| kind | files | cells |
|---|---|---|
| gds | build/gds/pollen_sc.gds | 23 |
| lef | build/lef/pollen_sc.lef | 23 |
| verilog | views/verilog/pollen_sc.v | 23 |
| liberty | views/lib/pollen_sc__ss_100C_1v60.lib | 23 |
| liberty | views/lib/pollen_sc__tt_025C_1v80.lib | 23 |

## Findings per rule

| rule | severity | count |
|---|---|---|
| views.corner_order_input_ramp | info | 2 |
| views.function_x | warning | 5 |
| views.load_monotonic | error | 18 |
| views.power_undeclared | warning | 23 |

## Cells with errors

| cell | rules |
|---|---|
| pollen_sc__buf_4 | views.load_monotonic |
| pollen_sc__dand2_1 | views.load_monotonic |
| pollen_sc__dand4_1 | views.load_monotonic |
| pollen_sc__dand4_1_dvt | views.load_monotonic |
| pollen_sc__dao21_1 | views.load_monotonic |
| pollen_sc__dao21_1_dvt | views.load_monotonic |
| pollen_sc__dffsr_1 | views.load_monotonic |
| pollen_sc__dffsr_2 | views.load_monotonic |
| pollen_sc__dor4_1 | views.load_monotonic |

## Notes

- Functions: 6832 output samples compared; 19 cells simulated against the Verilog (13 combinational, every vector after the all-zero vector; 6 sequential, a seeded one-flip walk against the Liberty ff/latch state machine), Liberty functions of views/lib/pollen_sc__ss_100C_1v60.lib
- Liberty corners: views/lib/pollen_sc__ss_100C_1v60.lib: ss_100C_1v60; views/lib/pollen_sc__tt_025C_1v80.lib: tt_025C_1v80. Delay order compared between different processes (ss > tt > ff) on cell_rise/cell_fall tables; leakage between temperatures at the same process and voltage; transition, setup/hold and power tables are not ordered. Compared: 88 delay table pairs, 0 leakage value pairs.
- Pins are compared against the first of LEF, Liberty, Verilog, SPICE, CDL given; power pins of Verilog and SPICE are the ports that are power pins in the LEF or Liberty, the usual rail names, and Verilog supply0/supply1 nets.
- Times: LEF, GDS, Verilog, SPICE read 0.1 s, Liberty read and sanity (waited for) 0.0 s, function simulation 0.1 s; total 0.2 s on up to 8 cores

## Findings

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| pollen_sc__buf_4 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand2_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand4_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand4_1_dvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dand4_1_lvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao21_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao21_1_dvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao21_1_lvt | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dao22_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__decap_4 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffr_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffr_2 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffs_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffs_2 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffsr_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dffsr_2 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__dor4_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__fill_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__fill_2 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__inv_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__inv_4 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__tiehilo_1 | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VNB, VPB, VPWR) |
| pollen_sc__welltap | views.power_undeclared | warning |  |  |  | the verilog view views/verilog/pollen_sc.v declares no power pin (lef has VGND, VPWR) |
| pollen_sc__buf_4 | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__ss_100C_1v60.lib: pin X related A combinational rise_transition: 1 step(s) decrease with load (worst -0.0041 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dand4_1 | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__ss_100C_1v60.lib: pin X related D combinational_rise rise_transition: 1 step(s) decrease with load (worst -0.0051 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dao21_1_dvt | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__ss_100C_1v60.lib: pin X related CLK combinational fall_transition: 1 step(s) decrease with load (worst -0.0011 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dffsr_1 | views.load_monotonic | error | Q |  |  | views/lib/pollen_sc__ss_100C_1v60.lib: pin Q related CLK rising_edge cell_rise: 1 step(s) decrease with load (worst -0.0016 between load points 1 and 2 at the other index's point 1) |
| pollen_sc__dffsr_2 | views.load_monotonic | error | Q |  |  | views/lib/pollen_sc__ss_100C_1v60.lib: pin Q related CLK rising_edge cell_rise: 2 step(s) decrease with load (worst -0.0266 between load points 1 and 2 at the other index's point 1) |
| pollen_sc__dffsr_2 | views.load_monotonic | error | Q |  |  | views/lib/pollen_sc__ss_100C_1v60.lib: pin Q related CLK rising_edge rise_transition: 3 step(s) decrease with load (worst -0.0102 between load points 1 and 2 at the other index's point 1) |
| pollen_sc__dffsr_2 | views.load_monotonic | error | Q_N |  |  | views/lib/pollen_sc__ss_100C_1v60.lib: pin Q_N related CLK rising_edge cell_fall: 2 step(s) decrease with load (worst -0.0203 between load points 1 and 2 at the other index's point 1) |
| pollen_sc__dor4_1 | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__ss_100C_1v60.lib: pin X related SLEEP combinational_rise rise_transition: 1 step(s) decrease with load (worst -0.0011 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__buf_4 | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related A combinational fall_transition: 2 step(s) decrease with load (worst -0.01172 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__buf_4 | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related A combinational rise_transition: 2 step(s) decrease with load (worst -0.01876 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dand2_1 | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related B combinational_rise rise_transition: 1 step(s) decrease with load (worst -0.0027 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dand4_1_dvt | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related CLK combinational fall_transition: 1 step(s) decrease with load (worst -0.0072 between load points 2 and 3 at the other index's point 7) |
| pollen_sc__dand4_1_dvt | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related A combinational_rise cell_rise: 1 step(s) decrease with load (worst -0.0059 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dao21_1 | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related A2 combinational_rise rise_transition: 1 step(s) decrease with load (worst -0.0005 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dao21_1_dvt | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related CLK combinational fall_transition: 1 step(s) decrease with load (worst -0.0115 between load points 2 and 3 at the other index's point 7) |
| pollen_sc__dao21_1_dvt | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related A1 combinational_rise cell_rise: 1 step(s) decrease with load (worst -0.0034 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dao21_1_dvt | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related A1 combinational_rise rise_transition: 1 step(s) decrease with load (worst -0.0028 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__dor4_1 | views.load_monotonic | error | X |  |  | views/lib/pollen_sc__tt_025C_1v80.lib: pin X related CLK combinational fall_transition: 1 step(s) decrease with load (worst -0.00194 between load points 1 and 2 at the other index's point 7) |
| pollen_sc__inv_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.1434 < 0.1563 |
| pollen_sc__inv_4 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): ss_100C_1v60 (views/lib/pollen_sc__ss_100C_1v60.lib) is faster than tt_025C_1v80 (views/lib/pollen_sc__tt_025C_1v80.lib) at 3 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.09884 < 0.1301 |
| pollen_sc__dor4_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 16 sample(s) where views/lib/pollen_sc__ss_100C_1v60.lib gives a level; e.g. A=0 B=0 C=0 D=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=0 C=0 D=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=0 C=1 D=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
| pollen_sc__dand2_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 4 sample(s) where views/lib/pollen_sc__ss_100C_1v60.lib gives a level; e.g. A=0 B=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=1 B=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
| pollen_sc__dand4_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 16 sample(s) where views/lib/pollen_sc__ss_100C_1v60.lib gives a level; e.g. A=0 B=0 C=0 D=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=0 C=0 D=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A=0 B=0 C=1 D=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
| pollen_sc__dao21_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 8 sample(s) where views/lib/pollen_sc__ss_100C_1v60.lib gives a level; e.g. A1=0 A2=0 B1=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A1=0 A2=0 B1=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A1=0 A2=1 B1=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
| pollen_sc__dao22_1 | views.function_x | warning | X |  |  | the Verilog model leaves an output X at 16 sample(s) where views/lib/pollen_sc__ss_100C_1v60.lib gives a level; e.g. A1=0 A2=0 B1=0 B2=0 CLK=0 SLEEP=1: X is x, Liberty gives 1; A1=0 A2=0 B1=0 B2=1 CLK=0 SLEEP=1: X is x, Liberty gives 1; A1=0 A2=0 B1=1 B2=0 CLK=0 SLEEP=1: X is x, Liberty gives 1 |
