# pollen_sc__dor4_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__or4_1`. Width 10 sites (4.8 um), area 15.984 um^2 (kit: 7.507 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dor4_1 layout](img/pollen_sc__dor4_1.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = SLEEP ? 1'bx : 1'b0;
    else if (CLK === 1'b1) begin
      if (SLEEP === 1'b1) x_r = 1'b1; else if (A | B | C | D) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A) | (B) | (C) | (D)) & CLK | SLEEP)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 1.41 | 1.29 | 1.54 | 1.44 |
| B | 1.45 | 1.33 | 1.57 | 1.73 |
| C | 1.46 | 1.33 | 1.58 | 1.52 |
| D | 1.39 | 1.26 | 1.51 | 1.36 |
| CLK | 2.19 | 2.12 | 2.26 | - |
| SLEEP | 1.50 | 1.48 | 1.52 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.47 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 134.4 / 254.2 | 65.2 / 73.2 | 26.03 / 23.53 | 193.4 / 392.9 | 85.1 / 113.7 | 103.9 / 182.0 | 56.1 / 54.7 | 104.4 / 521.8 | 173.0 / 1213.9 | 74.1 / 301.1 |
| A->X | combinational_rise | 122.8 / - | 64.7 / - | - / - | 170.7 / - | 84.7 / - | 98.4 / - | 55.7 / - | 104.4 / 521.8 | 173.0 / 1213.9 | 74.1 / 301.1 |
| B->X | combinational_rise | 122.7 / - | 64.7 / - | - / - | 170.6 / - | 84.7 / - | 98.2 / - | 55.7 / - | 105.2 / 504.3 | 173.3 / 1181.2 | 74.9 / 290.0 |
| C->X | combinational_rise | 121.3 / - | 64.2 / - | - / - | 169.0 / - | 84.3 / - | 97.0 / - | 55.4 / - | 102.8 / 470.8 | 169.8 / 1113.7 | 72.9 / 268.0 |
| D->X | combinational_rise | 122.0 / - | 64.6 / - | - / - | 169.7 / - | 84.7 / - | 97.6 / - | 55.7 / - | 99.5 / 402.4 | 165.5 / 969.2 | 70.0 / 225.7 |
| SLEEP->X | combinational_rise | 220.1 / - | 82.2 / - | - / - | 373.2 / - | 120.4 / - | 150.4 / - | 64.2 / - | 104.4 / 521.8 | 173.0 / 1213.9 | 74.1 / 301.1 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0052 | 0.5318 | 0.0003 | 0.0073 |
| ss_100C_1v60 | 0.0051 | 2.8780 | 0.6455 | 7.8619 |
| ff_n40C_1v95 | 0.0142 | 0.1271 | 0.0000 | 0.0068 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
