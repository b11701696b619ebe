# pollen_sc__dao21_1_lvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a21o_1`. Width 11 sites (5.28 um), area 17.5824 um^2 (kit: 7.507 um^2).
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

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A1 | 1.25 | 1.22 | 2.39 |
| A2 | 1.15 | 1.12 | 2.33 |
| B1 | 1.18 | 1.15 | 2.42 |
| CLK | 2.84 | 2.76 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.54 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 239.2 / 200.1 | 115.5 / 67.4 | 38.23 / 26.04 | 392.2 / 297.5 | 175.2 / 103.0 | 106.0 / 157.3 | 201.3 / 282.8 |
| A1->X | combinational_rise | 216.7 / - | 115.7 / - | - / - | 349.1 / - | 175.2 / - | 106.0 / 157.3 | 201.3 / 282.8 |
| A2->X | combinational_rise | 224.7 / - | 115.7 / - | - / - | 366.1 / - | 175.2 / - | 110.4 / 178.6 | 211.1 / 313.0 |
| B1->X | combinational_rise | 154.5 / - | 95.5 / - | - / - | 234.4 / - | 139.4 / - | 83.0 / 154.9 | 138.2 / 276.7 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 5.4230 | 8.6490 | 0.0006 | 0.0114 |
| ss_100C_1v60 | 15.6100 | 20.0000 | 1.0172 | 9.3984 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
