# pollen-audit views-check

Report only (`--report-only`): the exit code is 0; the counts below are the findings' real severities.

| cells | errors | warnings | seconds |
|---:|---:|---:|---:|
| 332 | 113 | 810 | 4.28 |

Inputs: `gds` = `$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds`, `lef` = `$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef`, `liberty` = `$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz`, `verilog` = `$PDK_ROOT/sky130_fd_sc_hdll/verilog/primitives.v $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v`, `spice` = `none`, `cdl` = `$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl`, `cells` = `all`, `report_only` = `True`

## Views

| kind | files | cells |
|---|---|---|
| gds | $PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds | 332 |
| lef | $PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef | 332 |
| verilog | $PDK_ROOT/sky130_fd_sc_hdll/verilog/primitives.v $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v | 332 |
| cdl | $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl | 332 |
| liberty | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz | 324 |
| liberty | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz | 324 |
| liberty | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz | 324 |

## Findings per rule

| rule | severity | count |
|---|---|---|
| views.cell_missing | warning | 24 |
| views.corner_order | error | 64 |
| views.delay_nonpositive | warning | 786 |
| views.function_not_compared | info | 9 |
| views.lef_pin_use | error | 1 |
| views.load_monotonic | error | 42 |
| views.power_pins | error | 6 |

## Cells with errors

| cell | rules |
|---|---|
| sky130_fd_sc_hdll__a211oi_4 | views.load_monotonic |
| sky130_fd_sc_hdll__a21boi_4 | views.load_monotonic |
| sky130_fd_sc_hdll__a221oi_2 | views.load_monotonic |
| sky130_fd_sc_hdll__a221oi_4 | views.load_monotonic |
| sky130_fd_sc_hdll__a22oi_4 | views.load_monotonic |
| sky130_fd_sc_hdll__a2bb2oi_4 | views.load_monotonic |
| sky130_fd_sc_hdll__a31oi_1 | views.load_monotonic |
| sky130_fd_sc_hdll__a31oi_2 | views.load_monotonic |
| sky130_fd_sc_hdll__a31oi_4 | views.load_monotonic |
| sky130_fd_sc_hdll__clkbuf_1 | views.lef_pin_use, views.power_pins |
| sky130_fd_sc_hdll__dfrtp_4 | views.load_monotonic |
| sky130_fd_sc_hdll__ebufn_1 | views.corner_order |
| sky130_fd_sc_hdll__ebufn_2 | views.corner_order |
| sky130_fd_sc_hdll__ebufn_4 | views.corner_order |
| sky130_fd_sc_hdll__ebufn_8 | views.corner_order |
| sky130_fd_sc_hdll__einvn_1 | views.corner_order |
| sky130_fd_sc_hdll__einvn_2 | views.corner_order |
| sky130_fd_sc_hdll__einvn_4 | views.corner_order |
| sky130_fd_sc_hdll__einvn_8 | views.corner_order |
| sky130_fd_sc_hdll__einvp_1 | views.corner_order |
| sky130_fd_sc_hdll__einvp_2 | views.corner_order |
| sky130_fd_sc_hdll__einvp_4 | views.corner_order |
| sky130_fd_sc_hdll__einvp_8 | views.corner_order |
| sky130_fd_sc_hdll__muxb16to1_1 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__muxb16to1_2 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__muxb16to1_4 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__muxb4to1_1 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__muxb4to1_2 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__muxb4to1_4 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__muxb8to1_1 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__muxb8to1_2 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__muxb8to1_4 | views.corner_order, views.load_monotonic |
| sky130_fd_sc_hdll__nand3_2 | views.load_monotonic |
| sky130_fd_sc_hdll__nor4_8 | views.corner_order |
| sky130_fd_sc_hdll__o211ai_4 | views.load_monotonic |
| sky130_fd_sc_hdll__sdfrtp_4 | views.load_monotonic |
| sky130_fd_sc_hdll__tapvgnd2_1 | views.power_pins |
| sky130_fd_sc_hdll__tapvgnd_1 | views.power_pins |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | views.power_pins |
| sky130_fd_sc_hdll__xnor3_1 | views.load_monotonic |
| sky130_fd_sc_hdll__xor3_1 | views.load_monotonic |

## Notes

- Functions: 68336 output samples compared; 306 cells simulated against the Verilog (269 combinational, every vector after the all-zero vector; 37 sequential, a seeded one-flip walk against the Liberty ff/latch state machine), Liberty functions of $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz
- Liberty corners: $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: tt_025C_1v80; $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: ss_n40C_1v44; $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz: ff_100C_1v95. Delay order compared between different processes (ss > tt > ff) on cell_rise/cell_fall tables; leakage between temperatures at the same process and voltage; transition, setup/hold and power tables are not ordered. Compared: 11841 delay table pairs, 0 leakage value pairs.
- Pins are compared against the first of LEF, Liberty, Verilog, SPICE, CDL given; power pins of Verilog and SPICE are the ports that are power pins in the LEF or Liberty, the usual rail names, and Verilog supply0/supply1 nets.
- Times: LEF, GDS, Verilog, SPICE read 0.9 s, Liberty read and sanity (waited for) 1.4 s, function simulation 0.9 s; total 4.2 s on up to 8 cores

## Findings

| rule | severity | findings | listed here |
|---|---|---|---|
| views.cell_missing | warning | 24 | 24 |
| views.lef_pin_use | error | 1 | 1 |
| views.power_pins | error | 6 | 6 |
| views.delay_nonpositive | warning | 786 | 25 |
| views.load_monotonic | error | 42 | 25 |
| views.corner_order | error | 64 | 25 |
| views.function_not_compared | info | 9 | 9 |

At most 25 findings per rule are listed here; the JSON lists every one.

| cell | rule | severity | net | layer | where (um) | message |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__fill_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tap_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvgnd2_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvgnd_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tap_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvgnd2_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvgnd_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_2 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_4 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__fill_8 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tap_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvgnd2_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvgnd_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | views.cell_missing | warning |  |  |  | cell is missing from the liberty view $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz (a physical-only cell: no signal pin in any view); it is in: cdl, gds, lef, verilog |
| sky130_fd_sc_hdll__clkbuf_1 | views.lef_pin_use | error | VPB |  |  | LEF pin VPB ($PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef) has no USE POWER (DIRECTION INPUT): read as a power pin here |
| sky130_fd_sc_hdll__clkbuf_1 | views.power_pins | error | VNB |  |  | power pins differ: verilog ($PDK_ROOT/sky130_fd_sc_hdll/verilog/primitives.v $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v) has VNB that the lef does not |
| sky130_fd_sc_hdll__clkbuf_1 | views.power_pins | error | VNB |  |  | power pins differ: cdl ($PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl) has VNB that the lef does not |
| sky130_fd_sc_hdll__clkbuf_1 | views.power_pins | error | VNB |  |  | power pins differ: liberty ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz) has VNB that the lef does not |
| sky130_fd_sc_hdll__tapvgnd2_1 | views.power_pins | error | VNB |  |  | power pins differ: verilog ($PDK_ROOT/sky130_fd_sc_hdll/verilog/primitives.v $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v) has VNB that the lef does not |
| sky130_fd_sc_hdll__tapvgnd_1 | views.power_pins | error | VNB |  |  | power pins differ: verilog ($PDK_ROOT/sky130_fd_sc_hdll/verilog/primitives.v $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v) has VNB that the lef does not |
| sky130_fd_sc_hdll__tapvpwrvgnd_1 | views.power_pins | error | VNB |  |  | power pins differ: verilog ($PDK_ROOT/sky130_fd_sc_hdll/verilog/primitives.v $PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v) has VNB, VPB that the lef does not |
| sky130_fd_sc_hdll__a211oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0017675) |
| sky130_fd_sc_hdll__a211oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0020632) |
| sky130_fd_sc_hdll__a211oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0191914) |
| sky130_fd_sc_hdll__a211oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0192983) |
| sky130_fd_sc_hdll__a211oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0149926) |
| sky130_fd_sc_hdll__a21oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0236364) |
| sky130_fd_sc_hdll__a21oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.024494) |
| sky130_fd_sc_hdll__a21oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related B1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0199108) |
| sky130_fd_sc_hdll__a21oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related B1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0315117) |
| sky130_fd_sc_hdll__a21oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related B1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0327779) |
| sky130_fd_sc_hdll__a21oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related B1 combinational cell_fall: 3 value(s) <= 0 (lowest -0.0276142) |
| sky130_fd_sc_hdll__a221oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0007007) |
| sky130_fd_sc_hdll__a221oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0016955) |
| sky130_fd_sc_hdll__a221oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0004719) |
| sky130_fd_sc_hdll__a221oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0014143) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0114991) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0130891) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0086228) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0120072) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.012972) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0086726) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0084916) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 2 value(s) <= 0 (lowest -0.0093549) |
| sky130_fd_sc_hdll__a221oi_4 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related C1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0029268) |
| sky130_fd_sc_hdll__a31oi_2 | views.delay_nonpositive | warning | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Y related B1 combinational cell_fall: 1 value(s) <= 0 (lowest -0.0061437) |
| sky130_fd_sc_hdll__muxb16to1_2 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0276908 between load points 1 and 2 at the other index's point 1) |
| sky130_fd_sc_hdll__muxb16to1_4 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0191764 between load points 2 and 3 at the other index's point 1) |
| sky130_fd_sc_hdll__muxb4to1_2 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0276908 between load points 1 and 2 at the other index's point 1) |
| sky130_fd_sc_hdll__muxb4to1_4 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0191764 between load points 2 and 3 at the other index's point 1) |
| sky130_fd_sc_hdll__muxb8to1_2 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0276908 between load points 1 and 2 at the other index's point 1) |
| sky130_fd_sc_hdll__muxb8to1_4 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0191764 between load points 2 and 3 at the other index's point 1) |
| sky130_fd_sc_hdll__xnor3_1 | views.load_monotonic | error | X |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin X related A combinational fall_transition: 1 step(s) decrease with load (worst -0.0001748 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__xor3_1 | views.load_monotonic | error | X |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz: pin X related A combinational fall_transition: 1 step(s) decrease with load (worst -0.0006569 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__a21boi_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related B1_N combinational fall_transition: 1 step(s) decrease with load (worst -0.0010537 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__a221oi_2 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related C1 combinational fall_transition: 2 step(s) decrease with load (worst -0.0032116 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__a221oi_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related C1 combinational fall_transition: 3 step(s) decrease with load (worst -0.0020942 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__a22oi_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related B1 combinational rise_transition: 1 step(s) decrease with load (worst -1.44e-05 between load points 1 and 2 at the other index's point 6) |
| sky130_fd_sc_hdll__a2bb2oi_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related A2_N combinational fall_transition: 1 step(s) decrease with load (worst -0.0004863 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__a31oi_1 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related B1 combinational fall_transition: 1 step(s) decrease with load (worst -0.0009633 between load points 2 and 3 at the other index's point 7) |
| sky130_fd_sc_hdll__a31oi_2 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related B1 combinational fall_transition: 1 step(s) decrease with load (worst -0.0057134 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__a31oi_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related B1 combinational fall_transition: 1 step(s) decrease with load (worst -0.0001296 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__a31oi_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related B1 combinational fall_transition: 3 step(s) decrease with load (worst -0.0071832 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__dfrtp_4 | views.load_monotonic | error | Q |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Q related RESET_B clear fall_transition: 3 step(s) decrease with load (worst -0.0049873 between load points 3 and 4 at the other index's point 7) |
| sky130_fd_sc_hdll__dfrtp_4 | views.load_monotonic | error | Q |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Q related RESET_B clear fall_transition: 3 step(s) decrease with load (worst -0.004975 between load points 3 and 4 at the other index's point 7) |
| sky130_fd_sc_hdll__muxb16to1_4 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0996248 between load points 1 and 2 at the other index's point 1) |
| sky130_fd_sc_hdll__muxb4to1_4 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0996248 between load points 1 and 2 at the other index's point 1) |
| sky130_fd_sc_hdll__muxb8to1_4 | views.load_monotonic | error | Z |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Z related S three_state_enable rise_transition: 2 step(s) decrease with load (worst -0.0996248 between load points 1 and 2 at the other index's point 1) |
| sky130_fd_sc_hdll__nand3_2 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related A combinational rise_transition: 1 step(s) decrease with load (worst -0.002752 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__o211ai_4 | views.load_monotonic | error | Y |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Y related C1 combinational rise_transition: 1 step(s) decrease with load (worst -0.0229116 between load points 1 and 2 at the other index's point 7) |
| sky130_fd_sc_hdll__sdfrtp_4 | views.load_monotonic | error | Q |  |  | $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: pin Q related RESET_B clear fall_transition: 2 step(s) decrease with load (worst -0.0087855 between load points 2 and 3 at the other index's point 7) |
| sky130_fd_sc_hdll__ebufn_1 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 5 point(s); worst at (index 0.629961, 0.003282): -0.0687179 < -0.0041564 |
| sky130_fd_sc_hdll__ebufn_2 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 5 point(s); worst at (index 0.629961, 0.0055922): -0.0638856 < 0.00200292 |
| sky130_fd_sc_hdll__ebufn_4 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 5 point(s); worst at (index 0.629961, 0.0667473): -0.0665106 < 0.000882608 |
| sky130_fd_sc_hdll__ebufn_8 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 5 point(s); worst at (index 0.629961, 0.107695): -0.0527515 < 0.00921167 |
| sky130_fd_sc_hdll__einvn_1 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 5 point(s); worst at (index 0.629961, 0.0030002): -0.0731086 < -0.00964004 |
| sky130_fd_sc_hdll__einvn_2 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 5 point(s); worst at (index 0.629961, 0.0453923): -0.0801597 < 0.00316782 |
| sky130_fd_sc_hdll__einvn_4 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 5 point(s); worst at (index 0.629961, 0.0301192): -0.0729507 < -6.41879e-05 |
| sky130_fd_sc_hdll__einvn_8 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 4 point(s); worst at (index 0.629961, 0.116294): -0.0558882 < 0.0115182 |
| sky130_fd_sc_hdll__einvp_1 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable_rise): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 15 point(s); worst at (index 0.629961, 0.0028748): -0.116271 < 0.0238531 |
| sky130_fd_sc_hdll__einvp_2 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable_rise): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 15 point(s); worst at (index 0.629961, 0.0430499): -0.104564 < 0.0325332 |
| sky130_fd_sc_hdll__einvp_4 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable_rise): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 15 point(s); worst at (index 0.629961, 0.0689995): -0.0885274 < 0.0435134 |
| sky130_fd_sc_hdll__einvp_8 | views.corner_order | error | Z |  |  | cell_rise TE->Z (three_state_disable_rise): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 12 point(s); worst at (index 0.629961, 0.0130179): -0.0822579 < 0.0544366 |
| sky130_fd_sc_hdll__muxb16to1_1 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 30 point(s); worst at (index 1.5, 0.0017435): -0.299917 < -0.00453009 |
| sky130_fd_sc_hdll__muxb16to1_2 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 35 point(s); worst at (index 1.5, 0.0019547): -0.280034 < 0.0139847 |
| sky130_fd_sc_hdll__muxb16to1_4 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 35 point(s); worst at (index 1.5, 0.0033973): -0.278795 < 0.0177859 |
| sky130_fd_sc_hdll__muxb4to1_1 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 30 point(s); worst at (index 1.5, 0.0017435): -0.299917 < -0.00453009 |
| sky130_fd_sc_hdll__muxb4to1_2 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 35 point(s); worst at (index 1.5, 0.0019547): -0.280034 < 0.0139847 |
| sky130_fd_sc_hdll__muxb4to1_4 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 35 point(s); worst at (index 1.5, 0.0033973): -0.278795 < 0.0177859 |
| sky130_fd_sc_hdll__muxb8to1_1 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 30 point(s); worst at (index 1.5, 0.0017435): -0.299917 < -0.00453009 |
| sky130_fd_sc_hdll__muxb8to1_2 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 35 point(s); worst at (index 1.5, 0.0019547): -0.280034 < 0.0139847 |
| sky130_fd_sc_hdll__muxb8to1_4 | views.corner_order | error | Z |  |  | cell_rise S->Z (three_state_disable): ss_n40C_1v44 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) is faster than tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) at 35 point(s); worst at (index 1.5, 0.0033973): -0.278795 < 0.0177859 |
| sky130_fd_sc_hdll__ebufn_1 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) is faster than ff_100C_1v95 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz) at 28 point(s); worst at (index 1.5, 0.0072502): -0.0632656 < 0.160387 |
| sky130_fd_sc_hdll__ebufn_2 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) is faster than ff_100C_1v95 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz) at 18 point(s); worst at (index 1.5, 0.0041404): -0.0628231 < 0.157925 |
| sky130_fd_sc_hdll__ebufn_4 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) is faster than ff_100C_1v95 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz) at 24 point(s); worst at (index 1.5, 0.0088184): -0.0707281 < 0.156105 |
| sky130_fd_sc_hdll__ebufn_8 | views.corner_order | error | Z |  |  | cell_fall TE_B->Z (three_state_disable_fall): tt_025C_1v80 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz) is faster than ff_100C_1v95 ($PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz) at 28 point(s); worst at (index 1.5, 0.0117217): -0.0659513 < 0.15869 |
| sky130_fd_sc_hdll__muxb16to1_1 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
| sky130_fd_sc_hdll__muxb16to1_2 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
| sky130_fd_sc_hdll__muxb16to1_4 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
| sky130_fd_sc_hdll__muxb4to1_1 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
| sky130_fd_sc_hdll__muxb4to1_2 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
| sky130_fd_sc_hdll__muxb4to1_4 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
| sky130_fd_sc_hdll__muxb8to1_1 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
| sky130_fd_sc_hdll__muxb8to1_2 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
| sky130_fd_sc_hdll__muxb8to1_4 | views.function_not_compared | info |  |  |  | function not compared: output(s) Z have no Liberty function |
