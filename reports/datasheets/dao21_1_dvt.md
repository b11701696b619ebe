# pollen_sc__dao21_1_dvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a21o_1`. Width 7 sites (3.36 um), area 11.1888 um^2 (kit: 7.507 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dao21_1_dvt layout](img/pollen_sc__dao21_1_dvt.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = 1'b0;
    else if (CLK === 1'b1) begin
      if ((A1 & A2) | B1) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A1&A2) | (B1)) & CLK)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A1 | 1.45 | 1.28 | 1.57 | 2.39 |
| A2 | 1.37 | 1.28 | 1.46 | 2.33 |
| B1 | 1.60 | 1.46 | 1.66 | 2.42 |
| CLK | 2.27 | 2.21 | 2.33 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.54 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 126.3 / 246.4 | 62.0 / 67.3 | 21.99 / 17.04 | 187.7 / 376.8 | 81.3 / 104.1 | 94.6 / 175.7 | 53.2 / 50.9 | 106.0 / 157.3 | 201.3 / 282.8 | 69.8 / 105.9 |
| A1->X | combinational_rise | 113.0 / - | 61.4 / - | - / - | 160.0 / - | 80.9 / - | 89.2 / - | 52.9 / - | 106.0 / 157.3 | 201.3 / 282.8 | 69.8 / 105.9 |
| A2->X | combinational_rise | 119.7 / - | 61.9 / - | - / - | 174.5 / - | 81.1 / - | 92.5 / - | 52.9 / - | 110.4 / 178.6 | 211.1 / 313.0 | 73.3 / 120.7 |
| B1->X | combinational_rise | 93.7 / - | 55.7 / - | - / - | 128.6 / - | 71.8 / - | 74.9 / - | 48.4 / - | 83.0 / 154.9 | 138.2 / 276.7 | 53.6 / 78.4 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0063 | 0.5314 | 0.0006 | 0.0114 |
| ss_100C_1v60 | 0.0048 | 2.8660 | 1.0172 | 9.3984 |
| ff_n40C_1v95 | 0.0131 | 0.1270 | 0.0009 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
