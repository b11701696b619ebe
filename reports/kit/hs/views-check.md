# pollen-audit views-check

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 390 | 6 | 928 | 6.98 |

Inputs: `gds` = `$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, `lef` = `$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef`, `liberty` = `$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib`, `verilog` = `none`, `spice` = `none`, `cdl` = `none`, `cells` = `all`, `report_only` = `True`

## Views

| kind | files | cells |
|---|---|---|
| gds | $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds | 390 |
| lef | $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef | 390 |
| liberty | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib | 377 |
| liberty | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib | 376 |

## Findings per rule

| rule | severity | count |
|---|---|---|
| views.cell_missing | error | 1 |
| views.cell_missing | warning | 26 |
| views.delay_nonpositive | warning | 902 |
| views.load_monotonic | error | 5 |

## Cells with errors

| cell | rules |
|---|---|
| sky130_fd_sc_hs__diode_2 | views.cell_missing |
| sky130_fd_sc_hs__fahcon_1 | views.load_monotonic |
| sky130_fd_sc_hs__xnor2_4 | views.load_monotonic |

## Notes

- Liberty corners: $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: tt_025C_1v80; $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib: tt_100C_1v80. Delay order compared between different processes (ss > tt > ff) on cell_rise/cell_fall tables; leakage between temperatures at the same process and voltage; transition, setup/hold and power tables are not ordered. Compared: 0 delay table pairs, 5284 leakage value pairs.
- Pins are compared against the first of LEF, Liberty, Verilog, SPICE, CDL given; power pins of Verilog and SPICE are the ports that are power pins in the LEF or Liberty, the usual rail names, and Verilog supply0/supply1 nets.
- Times: LEF, GDS, Verilog, SPICE read 0.8 s, Liberty read and sanity (waited for) 6.0 s, function simulation 0.0 s; total 6.9 s on up to 8 cores

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| views.cell_missing | warning | 27 | 25 |
| views.delay_nonpositive | warning | 902 | 25 |
| views.load_monotonic | error | 5 | 5 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hs__fill_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_diode_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_diode_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_diode_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tap_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tap_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tapmet1_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tapvgnd2_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tapvgnd_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tapvpwrvgnd_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__diode_2 | views.cell_missing | error |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib; it is in: gds, lef, liberty |
| sky130_fd_sc_hs__fill_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_diode_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_diode_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__fill_diode_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tap_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tap_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tapmet1_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__tapvgnd2_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.022) |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0248) |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0098) |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0463) |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.049) |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0351) |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0697) |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0725) |
| sky130_fd_sc_hs__a2111oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0537) |
| sky130_fd_sc_hs__a2111oi_2 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0172) |
| sky130_fd_sc_hs__a2111oi_2 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0202) |
| sky130_fd_sc_hs__a2111oi_4 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.046) |
| sky130_fd_sc_hs__a2111oi_4 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.048) |
| sky130_fd_sc_hs__a2111oi_4 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0165) |
| sky130_fd_sc_hs__a211oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.04) |
| sky130_fd_sc_hs__a211oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0441) |
| sky130_fd_sc_hs__a211oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0308) |
| sky130_fd_sc_hs__a211oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0623) |
| sky130_fd_sc_hs__a211oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0669) |
| sky130_fd_sc_hs__a211oi_1 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0492) |
| sky130_fd_sc_hs__a211oi_2 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0116) |
| sky130_fd_sc_hs__a211oi_2 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0167) |
| sky130_fd_sc_hs__a211oi_4 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0325) |
| sky130_fd_sc_hs__a211oi_4 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0368) |
| sky130_fd_sc_hs__a21boi_2 | views.delay_nonpositive | warning | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related A1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0027) |
| sky130_fd_sc_hs__fahcon_1 | views.load_monotonic | error | COUT_N |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin COUT_N related B combinational fall_transition: 43 step(s) decrease with load (worst -0.0181 between load points 11 and 12 at the other index's point 13) |
| sky130_fd_sc_hs__fahcon_1 | views.load_monotonic | error | COUT_N |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin COUT_N related B combinational rise_transition: 4 step(s) decrease with load (worst -0.009 between load points 8 and 9 at the other index's point 13) |
| sky130_fd_sc_hs__xnor2_4 | views.load_monotonic | error | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib: pin Y related B combinational fall_transition: 1 step(s) decrease with load (worst -0.0388 between load points 1 and 2 at the other index's point 1) |
| sky130_fd_sc_hs__fahcon_1 | views.load_monotonic | error | COUT_N |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib: pin COUT_N related B combinational fall_transition: 3 step(s) decrease with load (worst -0.0041 between load points 3 and 4 at the other index's point 13) |
| sky130_fd_sc_hs__xnor2_4 | views.load_monotonic | error | Y |  |  | $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib: pin Y related B combinational fall_transition: 2 step(s) decrease with load (worst -0.0365 between load points 1 and 2 at the other index's point 1) |
