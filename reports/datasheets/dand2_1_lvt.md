# pollen_sc__dand2_1_lvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and2_1`. Width 6 sites (2.88 um), area 9.5904 um^2 (kit: 6.256 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dand2_1_lvt layout](img/pollen_sc__dand2_1_lvt.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = 1'b0;
    else if (CLK === 1'b1) begin
      if (A & B) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A&B)) & CLK)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 1.29 | 1.14 | 1.42 | 1.46 |
| B | 1.45 | 1.37 | 1.53 | 1.50 |
| CLK | 2.77 | 2.71 | 2.83 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.41 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 128.6 / 243.3 | 73.6 / 67.2 | 28.77 / 17.98 | 196.3 / 381.3 | 104.9 / 101.7 | 91.3 / 172.3 | 55.1 / 50.2 | 117.4 / 138.7 | 215.4 / 272.5 | 77.5 / 93.7 |
| A->X | combinational_rise | 118.1 / - | 73.4 / - | - / - | 173.8 / - | 104.7 / - | 87.0 / - | 54.9 / - | 117.4 / 138.7 | 215.4 / 272.5 | 77.5 / 93.7 |
| B->X | combinational_rise | 124.0 / - | 73.4 / - | - / - | 186.7 / - | 104.8 / - | 89.4 / - | 54.9 / - | 121.7 / 157.1 | 227.0 / 311.0 | 80.3 / 106.0 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 6.6130 | 11.1900 | 0.0015 | 0.0032 |
| ss_100C_1v60 | 15.9700 | 19.4600 | 3.2287 | 5.6615 |
| ff_n40C_1v95 | 2.0990 | 7.6210 | 0.0000 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
