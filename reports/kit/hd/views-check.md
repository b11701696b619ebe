# pollen-audit views-check

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 446 | 46 | 773 | 3.49 |

Inputs: `gds` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `lef` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_ef_sc_hd.lef`, `liberty` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib`, `verilog` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v`, `spice` = `none`, `cdl` = `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl`, `cells` = `all`, `report_only` = `True`

## Views

| kind | files | cells |
|---|---|---|
| gds | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds | 446 |
| lef | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_ef_sc_hd.lef | 445 |
| verilog | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v | 445 |
| cdl | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl | 437 |
| liberty | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib | 428 |
| liberty | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib | 428 |
| liberty | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib | 428 |

## Findings per rule

| rule | severity | count |
|---|---|---|
| views.cell_extra_gds | warning | 1 |
| views.cell_missing | error | 11 |
| views.cell_missing | warning | 54 |
| views.corner_order | error | 21 |
| views.corner_order_input_ramp | info | 56 |
| views.delay_nonpositive | warning | 718 |
| views.load_monotonic | error | 11 |
| views.power_pins | error | 3 |

## Cells with errors

| cell | rules |
|---|---|
| sky130_ef_sc_hd__decap_12 | views.cell_missing |
| sky130_ef_sc_hd__decap_20_12 | views.cell_missing |
| sky130_ef_sc_hd__decap_40_12 | views.cell_missing |
| sky130_ef_sc_hd__decap_60_12 | views.cell_missing |
| sky130_ef_sc_hd__decap_80_12 | views.cell_missing |
| sky130_ef_sc_hd__fill_12 | views.cell_missing |
| sky130_ef_sc_hd__fill_2 | views.cell_missing |
| sky130_ef_sc_hd__fill_4 | views.cell_missing |
| sky130_ef_sc_hd__fill_8 | views.cell_missing |
| sky130_fd_sc_hd__a21boi_4 | views.load_monotonic |
| sky130_fd_sc_hd__ebufn_1 | views.corner_order |
| sky130_fd_sc_hd__ebufn_2 | views.corner_order |
| sky130_fd_sc_hd__ebufn_4 | views.corner_order |
| sky130_fd_sc_hd__ebufn_8 | views.corner_order |
| sky130_fd_sc_hd__einvn_0 | views.corner_order |
| sky130_fd_sc_hd__einvn_1 | views.corner_order |
| sky130_fd_sc_hd__einvn_2 | views.corner_order |
| sky130_fd_sc_hd__einvn_4 | views.corner_order |
| sky130_fd_sc_hd__einvn_8 | views.corner_order |
| sky130_fd_sc_hd__einvp_1 | views.corner_order |
| sky130_fd_sc_hd__einvp_2 | views.corner_order |
| sky130_fd_sc_hd__einvp_4 | views.corner_order |
| sky130_fd_sc_hd__einvp_8 | views.corner_order |
| sky130_fd_sc_hd__fah_1 | views.load_monotonic |
| sky130_fd_sc_hd__fahcon_1 | views.load_monotonic |
| sky130_fd_sc_hd__nor4bb_4 | views.load_monotonic |
| sky130_fd_sc_hd__o21bai_2 | views.load_monotonic |
| sky130_fd_sc_hd__o21bai_4 | views.load_monotonic |
| sky130_fd_sc_hd__o2bb2ai_4 | views.load_monotonic |
| sky130_fd_sc_hd__o41ai_2 | views.load_monotonic |
| sky130_fd_sc_hd__o41ai_4 | views.load_monotonic |
| sky130_fd_sc_hd__tapvgnd2_1 | views.power_pins |
| sky130_fd_sc_hd__tapvgnd_1 | views.power_pins |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | views.power_pins |
| sky130_fd_sc_hd__xnor3_1 | views.load_monotonic |
| sky130_fd_sc_hd__xor3_1 | views.load_monotonic |

## Notes

- Functions: 115164 output samples compared; 416 cells simulated against the Verilog (347 combinational, every vector after the all-zero vector; 69 sequential, a seeded one-flip walk against the Liberty ff/latch state machine), Liberty functions of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
- Liberty corners: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: tt_025C_1v80; $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib: ss_100C_1v60; $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib: ff_n40C_1v95. Delay order compared between different processes (ss > tt > ff) on cell_rise/cell_fall tables; leakage between temperatures at the same process and voltage; transition, setup/hold and power tables are not ordered. Compared: 8052 delay table pairs, 0 leakage value pairs.
- Pins are compared against the first of LEF, Liberty, Verilog, SPICE, CDL given; power pins of Verilog and SPICE are the ports that are power pins in the LEF or Liberty, the usual rail names, and Verilog supply0/supply1 nets.
- Times: LEF, GDS, Verilog, SPICE read 1.1 s, Liberty read and sanity (waited for) 0.7 s, function simulation 1.0 s; total 3.4 s on up to 8 cores

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| views.cell_missing | error | 65 | 25 |
| views.cell_extra_gds | warning | 1 | 1 |
| views.power_pins | error | 3 | 3 |
| views.delay_nonpositive | warning | 718 | 25 |
| views.load_monotonic | error | 11 | 11 |
| views.corner_order | error | 21 | 21 |
| views.corner_order_input_ramp | info | 56 | 25 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_ef_sc_hd__fill_2 | views.cell_missing | error |  |  |  | cell is missing from the lef view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_ef_sc_hd.lef; it is in: gds |
| sky130_ef_sc_hd__fill_2 | views.cell_missing | error |  |  |  | cell is missing from the verilog view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v; it is in: gds |
| sky130_ef_sc_hd__decap_12 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_20_12 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_40_12 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_60_12 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_80_12 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds, lef, verilog |
| sky130_ef_sc_hd__fill_12 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds, lef, verilog |
| sky130_ef_sc_hd__fill_2 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds |
| sky130_ef_sc_hd__fill_4 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds, lef, verilog |
| sky130_ef_sc_hd__fill_8 | views.cell_missing | error |  |  |  | cell is missing from the cdl view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl; it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_12 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_20_12 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_40_12 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_60_12 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef, verilog |
| sky130_ef_sc_hd__decap_80_12 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef, verilog |
| sky130_ef_sc_hd__fill_12 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef, verilog |
| sky130_ef_sc_hd__fill_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds |
| sky130_ef_sc_hd__fill_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef, verilog |
| sky130_ef_sc_hd__fill_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: gds, lef, verilog |
| sky130_fd_sc_hd__fill_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hd__fill_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hd__fill_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hd__fill_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hd__tap_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_ef_sc_hd__fill_2 | views.cell_extra_gds | warning |  |  |  | GDS cell with a boundary in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds is in no other view |
| sky130_fd_sc_hd__tapvgnd2_1 | views.power_pins | error | VNB |  |  | power pins differ: verilog ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v) has VNB that the lef does not |
| sky130_fd_sc_hd__tapvgnd_1 | views.power_pins | error | VNB |  |  | power pins differ: verilog ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v) has VNB that the lef does not |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | views.power_pins | error | VNB |  |  | power pins differ: verilog ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v) has VNB, VPB that the lef does not |
| sky130_fd_sc_hd__a2111oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0159808) |
| sky130_fd_sc_hd__a2111oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related D1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0311642) |
| sky130_fd_sc_hd__a211oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0227929) |
| sky130_fd_sc_hd__a211oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0501502) |
| sky130_fd_sc_hd__a21oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0455831) |
| sky130_fd_sc_hd__a21oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0585998) |
| sky130_fd_sc_hd__a221oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0133392) |
| sky130_fd_sc_hd__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0313014) |
| sky130_fd_sc_hd__a22oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0148183) |
| sky130_fd_sc_hd__a311oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0123185) |
| sky130_fd_sc_hd__a311oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related C1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0382761) |
| sky130_fd_sc_hd__a31oi_1 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0006177) |
| sky130_fd_sc_hd__a31oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0252598) |
| sky130_fd_sc_hd__a31oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0557399) |
| sky130_fd_sc_hd__a32oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0010952) |
| sky130_fd_sc_hd__a32oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0135242) |
| sky130_fd_sc_hd__a41oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0184566) |
| sky130_fd_sc_hd__a41oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Y related B1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0470256) |
| sky130_fd_sc_hd__buf_16 | views.delay_nonpositive | warning | X |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin X related A combinational cell_rise: 2 value(s) <= 0 (lowest -0.0061497) |
| sky130_fd_sc_hd__ebufn_1 | views.delay_nonpositive | warning | Z |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Z related TE_B three_state_disable cell_fall: 14 value(s) <= 0 (lowest -0.0585692) |
| sky130_fd_sc_hd__ebufn_2 | views.delay_nonpositive | warning | Z |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Z related TE_B three_state_disable cell_fall: 14 value(s) <= 0 (lowest -0.103743) |
| sky130_fd_sc_hd__ebufn_4 | views.delay_nonpositive | warning | Z |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Z related TE_B three_state_disable cell_fall: 14 value(s) <= 0 (lowest -0.0943506) |
| sky130_fd_sc_hd__ebufn_8 | views.delay_nonpositive | warning | Z |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Z related TE_B three_state_disable cell_fall: 14 value(s) <= 0 (lowest -0.0687815) |
| sky130_fd_sc_hd__einvn_0 | views.delay_nonpositive | warning | Z |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Z related TE_B three_state_disable cell_fall: 14 value(s) <= 0 (lowest -0.0834284) |
| sky130_fd_sc_hd__einvn_1 | views.delay_nonpositive | warning | Z |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin Z related TE_B three_state_disable cell_fall: 14 value(s) <= 0 (lowest -0.0890714) |
| sky130_fd_sc_hd__fah_1 | views.load_monotonic | error | SUM |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin SUM related CI combinational fall_transition: 2 step(s) decrease with load (worst -0.0013365 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__xnor3_1 | views.load_monotonic | error | X |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin X related A combinational fall_transition: 1 step(s) decrease with load (worst -0.0001565 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__xor3_1 | views.load_monotonic | error | X |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib: pin X related A combinational fall_transition: 1 step(s) decrease with load (worst -0.0008883 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__a21boi_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib: pin Y related B1_N combinational fall_transition: 1 step(s) decrease with load (worst -5.42e-05 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__nor4bb_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib: pin Y related D_N combinational fall_transition: 1 step(s) decrease with load (worst -4.25e-05 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__o21bai_2 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib: pin Y related B1_N combinational rise_transition: 1 step(s) decrease with load (worst -4.65e-05 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__o21bai_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib: pin Y related B1_N combinational rise_transition: 1 step(s) decrease with load (worst -0.0004229 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__o2bb2ai_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib: pin Y related A2_N combinational rise_transition: 1 step(s) decrease with load (worst -6.62e-05 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__o41ai_2 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib: pin Y related B1 combinational rise_transition: 1 step(s) decrease with load (worst -0.002674 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__o41ai_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib: pin Y related B1 combinational rise_transition: 2 step(s) decrease with load (worst -0.0019742 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hd__fahcon_1 | views.load_monotonic | error | COUT_N |  |  | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib: pin COUT_N related B combinational fall_transition: 8 step(s) decrease with load (worst -0.0282301 between load points 4 and 5 at the other index's point 7) |
| sky130_fd_sc_hd__einvp_1 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): ss_100C_1v60 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib) is faster than tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) at 12 point(s); worst at (index 0.629961, 0.0108402): -0.019679 < 0.0277019 |
| sky130_fd_sc_hd__einvp_2 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): ss_100C_1v60 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib) is faster than tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) at 10 point(s); worst at (index 0.629961, 0.0142611): -0.0184482 < 0.032155 |
| sky130_fd_sc_hd__einvp_4 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): ss_100C_1v60 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib) is faster than tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) at 10 point(s); worst at (index 0.629961, 0.00643749): -0.0145973 < 0.0436832 |
| sky130_fd_sc_hd__einvp_8 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): ss_100C_1v60 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib) is faster than tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) at 12 point(s); worst at (index 0.629961, 0.015713): -0.0046421 < 0.0661231 |
| sky130_fd_sc_hd__clkinv_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.126794 < 0.127396 |
| sky130_fd_sc_hd__clkinv_16 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.208379 < 0.213563 |
| sky130_fd_sc_hd__clkinv_2 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.152175 < 0.16254 |
| sky130_fd_sc_hd__clkinv_4 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.180707 < 0.190153 |
| sky130_fd_sc_hd__clkinv_8 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.192503 < 0.200913 |
| sky130_fd_sc_hd__ebufn_1 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 7 point(s); worst at (index 1.5, 0.0782586): -0.058522 < -0.0443435 |
| sky130_fd_sc_hd__ebufn_2 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 6 point(s); worst at (index 1.5, 0.128191): -0.0608995 < -0.0394331 |
| sky130_fd_sc_hd__ebufn_4 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 12 point(s); worst at (index 1.5, 0.00658256): -0.088057 < -0.0580192 |
| sky130_fd_sc_hd__ebufn_8 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 12 point(s); worst at (index 1.5, 0.0112606): -0.0681891 < -0.0403563 |
| sky130_fd_sc_hd__einvn_0 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 14 point(s); worst at (index 1.5, 0.0019552): -0.0834284 < -0.0548065 |
| sky130_fd_sc_hd__einvn_1 | views.corner_order_input_ramp | info | Z |  |  | cell_rise A->Z (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0024934): 0.307668 < 0.322839 |
| sky130_fd_sc_hd__einvn_1 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 7 point(s); worst at (index 1.5, 0.0024934): -0.0890714 < -0.0804517 |
| sky130_fd_sc_hd__einvn_2 | views.corner_order_input_ramp | info | Z |  |  | cell_rise A->Z (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 3 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0034181): 0.270944 < 0.311444 |
| sky130_fd_sc_hd__einvn_2 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 14 point(s); worst at (index 1.5, 0.0109238): -0.0399842 < -0.0105047 |
| sky130_fd_sc_hd__einvn_4 | views.corner_order_input_ramp | info | Z |  |  | cell_rise A->Z (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.00608308): 0.292598 < 0.325381 |
| sky130_fd_sc_hd__einvn_4 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 12 point(s); worst at (index 1.5, 0.00608308): -0.0760632 < -0.0400183 |
| sky130_fd_sc_hd__einvn_8 | views.corner_order_input_ramp | info | Z |  |  | cell_rise A->Z (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0110781): 0.312965 < 0.338609 |
| sky130_fd_sc_hd__einvn_8 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 12 point(s); worst at (index 1.5, 0.420629): -0.0588548 < -0.0297542 |
| sky130_fd_sc_hd__einvp_1 | views.corner_order_input_ramp | info | Z |  |  | cell_rise A->Z (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0024256): 0.303937 < 0.317559 |
| sky130_fd_sc_hd__einvp_1 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 29 point(s); worst at (index 1.5, 0.00308298): 0.0439027 < 0.202344 |
| sky130_fd_sc_hd__einvp_2 | views.corner_order_input_ramp | info | Z |  |  | cell_rise A->Z (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.00370925): 0.286875 < 0.30666 |
| sky130_fd_sc_hd__einvp_2 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 30 point(s); worst at (index 1.5, 0.137945): 0.055867 < 0.218956 |
| sky130_fd_sc_hd__einvp_4 | views.corner_order_input_ramp | info | Z |  |  | cell_rise A->Z (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.00628978): 0.303963 < 0.325874 |
| sky130_fd_sc_hd__einvp_4 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 30 point(s); worst at (index 1.5, 0.00878858): 0.0837502 < 0.246007 |
| sky130_fd_sc_hd__einvp_8 | views.corner_order_input_ramp | info | Z |  |  | cell_rise A->Z (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0110101): 0.319975 < 0.339419 |
| sky130_fd_sc_hd__einvp_8 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 24 point(s); worst at (index 1.5, 0.0236927): 0.123349 < 0.286797 |
| sky130_fd_sc_hd__inv_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.183348 < 0.218611 |
| sky130_fd_sc_hd__inv_12 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 3 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.267163 < 0.300599 |
| sky130_fd_sc_hd__inv_16 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 3 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.268632 < 0.302892 |
| sky130_fd_sc_hd__inv_2 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 4 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.192874 < 0.237919 |
| sky130_fd_sc_hd__inv_4 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 4 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.225567 < 0.266055 |
| sky130_fd_sc_hd__inv_6 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 4 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.245931 < 0.283768 |
| sky130_fd_sc_hd__inv_8 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 3 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.250108 < 0.286681 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_1 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.124889 < 0.126528 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.154588 < 0.163514 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.182452 < 0.190667 |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | views.corner_order_input_ramp | info | Y |  |  | cell_rise A->Y (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 2 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.192634 < 0.198037 |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | views.corner_order_input_ramp | info | X |  |  | cell_rise SLEEP->X (combinational): tt_025C_1v80 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 1 point(s) where the input slew exceeds the output transition (not ordered there); worst at (index 1.5, 0.0005): 0.319273 < 0.322663 |
| sky130_fd_sc_hd__einvp_1 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): ss_100C_1v60 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 12 point(s); worst at (index 0.629961, 0.0251445): -0.019679 < 0.0880444 |
| sky130_fd_sc_hd__einvp_2 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): ss_100C_1v60 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 10 point(s); worst at (index 0.629961, 0.00384875): -0.0186644 < 0.0959796 |
| sky130_fd_sc_hd__einvp_4 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): ss_100C_1v60 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 10 point(s); worst at (index 0.629961, 0.00643749): -0.0145973 < 0.108035 |
| sky130_fd_sc_hd__einvp_8 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable): ss_100C_1v60 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib) is faster than ff_n40C_1v95 ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib) at 12 point(s); worst at (index 0.629961, 0.0863335): -0.0046421 < 0.126709 |
