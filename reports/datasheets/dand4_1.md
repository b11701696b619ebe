# pollen_sc__dand4_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and4_1`. Width 9 sites (4.32 um), area 14.3856 um^2 (kit: 8.758 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dand4_1 layout](img/pollen_sc__dand4_1.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = SLEEP ? 1'bx : 1'b0;
    else if (CLK === 1'b1) begin
      if (SLEEP === 1'b1) x_r = 1'b1; else if (A & B & C & D) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A&B&C&D)) & CLK | SLEEP)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 1.28 | 1.17 | 1.44 | 1.53 |
| B | 1.33 | 1.28 | 1.46 | 1.55 |
| C | 1.39 | 1.36 | 1.49 | 1.54 |
| D | 1.50 | 1.47 | 1.57 | 1.57 |
| CLK | 2.20 | 2.14 | 2.25 | - |
| SLEEP | 1.50 | 1.47 | 1.54 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.43 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 168.7 / 321.0 | 70.0 / 75.3 | 21.91 / 22.24 | 267.4 / 516.1 | 94.7 / 115.5 | 117.8 / 230.4 | 57.6 / 59.3 | 166.3 / 150.1 | 339.4 / 298.1 | 101.3 / 100.4 |
| A->X | combinational_rise | 132.3 / - | 69.0 / - | - / - | 195.9 / - | 93.8 / - | 99.6 / - | 56.6 / - | 166.3 / 150.1 | 339.4 / 298.1 | 101.3 / 100.4 |
| B->X | combinational_rise | 146.7 / - | 69.4 / - | - / - | 226.1 / - | 94.6 / - | 106.9 / - | 57.3 / - | 177.9 / 174.8 | 366.7 / 347.2 | 107.6 / 116.3 |
| C->X | combinational_rise | 157.1 / - | 69.7 / - | - / - | 246.9 / - | 94.7 / - | 111.8 / - | 57.5 / - | 184.0 / 189.8 | 380.9 / 375.3 | 110.1 / 126.4 |
| D->X | combinational_rise | 164.2 / - | 69.7 / - | - / - | 260.1 / - | 94.7 / - | 115.3 / - | 57.6 / - | 189.8 / 199.7 | 393.5 / 396.0 | 113.2 / 133.9 |
| SLEEP->X | combinational_rise | 154.8 / - | 64.5 / - | - / - | 233.0 / - | 88.9 / - | 114.4 / - | 52.5 / - | 166.3 / 150.1 | 339.4 / 298.1 | 101.3 / 100.4 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0082 | 0.5314 | 0.0020 | 0.0038 |
| ss_100C_1v60 | 0.0048 | 2.8730 | 3.6094 | 8.3389 |
| ff_n40C_1v95 | 0.0186 | 0.1270 | 0.0001 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
