# pollen_sc__dao22_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a22o_1`. Width 10 sites (4.8 um), area 15.984 um^2 (kit: 8.758 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dao22_1 layout](img/pollen_sc__dao22_1.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = SLEEP ? 1'bx : 1'b0;
    else if (CLK === 1'b1) begin
      if (SLEEP === 1'b1) x_r = 1'b1; else if ((A1 & A2) | (B1 & B2)) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A1&A2) | (B1&B2)) & CLK | SLEEP)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A1 | 1.39 | 1.24 | 1.54 | 2.35 |
| A2 | 1.49 | 1.42 | 1.58 | 2.39 |
| B1 | 1.28 | 1.14 | 1.43 | 2.38 |
| B2 | 1.37 | 1.31 | 1.47 | 2.32 |
| CLK | 2.23 | 2.17 | 2.30 | - |
| SLEEP | 1.51 | 1.49 | 1.54 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.42 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 136.0 / 276.6 | 62.9 / 72.8 | 23.30 / 20.91 | 205.1 / 426.7 | 83.7 / 112.0 | 101.2 / 195.6 | 52.9 / 55.0 | 129.0 / 208.6 | 257.8 / 368.4 | 79.0 / 114.7 |
| A1->X | combinational_rise | 120.8 / - | 62.4 / - | - / - | 175.3 / - | 83.3 / - | 93.8 / - | 52.9 / - | 129.0 / 208.6 | 257.8 / 368.4 | 79.0 / 114.7 |
| A2->X | combinational_rise | 127.3 / - | 62.7 / - | - / - | 189.4 / - | 83.6 / - | 96.7 / - | 53.1 / - | 134.1 / 229.9 | 268.7 / 405.9 | 81.7 / 125.8 |
| B1->X | combinational_rise | 124.6 / - | 63.7 / - | - / - | 179.3 / - | 84.7 / - | 97.5 / - | 54.1 / - | 118.7 / 180.3 | 230.4 / 326.9 | 71.9 / 92.2 |
| B2->X | combinational_rise | 132.5 / - | 63.9 / - | - / - | 195.5 / - | 85.1 / - | 101.4 / - | 54.2 / - | 122.1 / 198.8 | 239.6 / 354.9 | 74.6 / 102.3 |
| SLEEP->X | combinational_rise | 179.0 / - | 71.5 / - | - / - | 286.5 / - | 101.8 / - | 128.1 / - | 57.0 / - | 129.0 / 208.6 | 257.8 / 368.4 | 79.0 / 114.7 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0063 | 0.5315 | 0.0006 | 0.0084 |
| ss_100C_1v60 | 0.0048 | 2.8770 | 1.0192 | 8.7873 |
| ff_n40C_1v95 | 0.0131 | 0.1271 | 0.0011 | 0.0125 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
