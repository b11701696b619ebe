# pollen_sc__dao21_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a21o_1`. Width 9 sites (4.32 um), area 14.3856 um^2 (kit: 7.507 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dao21_1 layout](img/pollen_sc__dao21_1.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = SLEEP ? 1'bx : 1'b0;
    else if (CLK === 1'b1) begin
      if (SLEEP === 1'b1) x_r = 1'b1; else if ((A1 & A2) | B1) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A1&A2) | (B1)) & CLK | SLEEP)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A1 | 1.40 | 1.25 | 1.54 | 2.39 |
| A2 | 1.49 | 1.42 | 1.59 | 2.33 |
| B1 | 1.33 | 1.17 | 1.43 | 2.42 |
| CLK | 2.23 | 2.17 | 2.30 | - |
| SLEEP | 1.51 | 1.49 | 1.54 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.54 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 136.5 / 276.7 | 63.7 / 73.4 | 23.55 / 20.56 | 205.6 / 426.6 | 84.8 / 113.0 | 101.7 / 195.8 | 53.9 / 55.4 | 106.0 / 157.3 | 201.3 / 282.8 | 69.8 / 105.9 |
| A1->X | combinational_rise | 121.1 / - | 63.2 / - | - / - | 175.5 / - | 84.5 / - | 94.2 / - | 53.8 / - | 106.0 / 157.3 | 201.3 / 282.8 | 69.8 / 105.9 |
| A2->X | combinational_rise | 127.6 / - | 63.6 / - | - / - | 189.7 / - | 84.7 / - | 97.1 / - | 53.9 / - | 110.4 / 178.6 | 211.1 / 313.0 | 73.3 / 120.7 |
| B1->X | combinational_rise | 107.3 / - | 59.0 / - | - / - | 147.4 / - | 76.5 / - | 86.6 / - | 51.3 / - | 83.0 / 154.9 | 138.2 / 276.7 | 53.6 / 78.4 |
| SLEEP->X | combinational_rise | 179.0 / - | 72.2 / - | - / - | 286.4 / - | 102.8 / - | 128.3 / - | 57.8 / - | 106.0 / 157.3 | 201.3 / 282.8 | 69.8 / 105.9 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0063 | 0.5316 | 0.0006 | 0.0114 |
| ss_100C_1v60 | 0.0049 | 2.8750 | 1.0172 | 9.3984 |
| ff_n40C_1v95 | 0.0131 | 0.1271 | 0.0009 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
