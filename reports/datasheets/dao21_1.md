# pollen_sc__dao21_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a21o_1`. Width 12 sites (5.76 um), area 19.1808 um^2 (kit: 7.507 um^2).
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

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A1 | 1.25 | 1.22 | 2.39 |
| A2 | 1.16 | 1.13 | 2.33 |
| B1 | 1.18 | 1.15 | 2.42 |
| CLK | 1.99 | 1.95 | - |
| SLEEP | 0.93 | 0.91 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.54 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 208.3 / 222.7 | 89.3 / 71.2 | 28.09 / 21.37 | 335.5 / 337.6 | 122.3 / 111.6 | 106.0 / 157.3 | 201.3 / 282.8 |
| A1->X | combinational_rise | 187.9 / - | 89.4 / - | - / - | 295.2 / - | 122.4 / - | 106.0 / 157.3 | 201.3 / 282.8 |
| A2->X | combinational_rise | 195.8 / - | 89.5 / - | - / - | 312.2 / - | 122.4 / - | 110.4 / 178.6 | 211.1 / 313.0 |
| B1->X | combinational_rise | 137.5 / - | 76.2 / - | - / - | 201.1 / - | 101.6 / - | 83.0 / 154.9 | 138.2 / 276.7 |
| SLEEP->X | combinational_rise | 136.3 / - | 72.7 / - | - / - | 202.0 / - | 96.2 / - | 106.0 / 157.3 | 201.3 / 282.8 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0149 | 0.5332 | 0.0006 | 0.0114 |
| ss_100C_1v60 | 0.0140 | 2.8710 | 1.0172 | 9.3984 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
