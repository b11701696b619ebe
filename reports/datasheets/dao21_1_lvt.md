# pollen_sc__dao21_1_lvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a21o_1`. Width 7 sites (3.36 um), area 11.1888 um^2 (kit: 7.507 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dao21_1_lvt layout](img/pollen_sc__dao21_1_lvt.png)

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
| A1 | 1.33 | 1.22 | 1.46 | 2.39 |
| A2 | 1.30 | 1.25 | 1.38 | 2.33 |
| B1 | 1.50 | 1.35 | 1.58 | 2.42 |
| CLK | 2.91 | 2.85 | 2.97 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.54 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 147.6 / 235.1 | 80.5 / 67.7 | 31.79 / 20.98 | 225.9 / 357.1 | 115.2 / 101.7 | 104.7 / 169.0 | 60.3 / 51.0 | 106.0 / 157.3 | 201.3 / 282.8 | 69.8 / 105.9 |
| A1->X | combinational_rise | 132.3 / - | 80.4 / - | - / - | 195.4 / - | 115.1 / - | 97.9 / - | 60.2 / - | 106.0 / 157.3 | 201.3 / 282.8 | 69.8 / 105.9 |
| A2->X | combinational_rise | 139.1 / - | 80.4 / - | - / - | 209.9 / - | 115.2 / - | 101.1 / - | 60.3 / - | 110.4 / 178.6 | 211.1 / 313.0 | 73.3 / 120.7 |
| B1->X | combinational_rise | 109.8 / - | 71.8 / - | - / - | 157.8 / - | 100.8 / - | 81.9 / - | 54.4 / - | 83.0 / 154.9 | 138.2 / 276.7 | 53.6 / 78.4 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 6.6130 | 9.2170 | 0.0006 | 0.0114 |
| ss_100C_1v60 | 18.5200 | 19.4700 | 1.0172 | 9.3984 |
| ff_n40C_1v95 | 2.0990 | 4.4280 | 0.0009 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
