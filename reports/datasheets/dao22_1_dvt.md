# pollen_sc__dao22_1_dvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a22o_1`. Width 8 sites (3.84 um), area 12.7872 um^2 (kit: 8.758 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dao22_1_dvt layout](img/pollen_sc__dao22_1_dvt.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = 1'b0;
    else if (CLK === 1'b1) begin
      if ((A1 & A2) | (B1 & B2)) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A1&A2) | (B1&B2)) & CLK)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A1 | 1.44 | 1.28 | 1.56 | 2.35 |
| A2 | 1.37 | 1.28 | 1.45 | 2.39 |
| B1 | 1.47 | 1.29 | 1.59 | 2.38 |
| B2 | 1.53 | 1.43 | 1.61 | 2.32 |
| CLK | 2.27 | 2.21 | 2.32 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.42 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 127.0 / 247.8 | 61.4 / 67.1 | 21.81 / 17.60 | 189.0 / 379.1 | 80.6 / 103.4 | 95.0 / 176.6 | 52.6 / 50.9 | 129.0 / 208.6 | 257.8 / 368.4 | 79.0 / 114.7 |
| A1->X | combinational_rise | 113.2 / - | 60.7 / - | - / - | 160.4 / - | 80.1 / - | 89.3 / - | 52.2 / - | 129.0 / 208.6 | 257.8 / 368.4 | 79.0 / 114.7 |
| A2->X | combinational_rise | 120.1 / - | 61.2 / - | - / - | 175.1 / - | 80.2 / - | 92.8 / - | 52.3 / - | 134.1 / 229.9 | 268.7 / 405.9 | 81.7 / 125.8 |
| B1->X | combinational_rise | 108.7 / - | 59.4 / - | - / - | 155.6 / - | 78.5 / - | 84.9 / - | 50.7 / - | 118.7 / 180.3 | 230.4 / 326.9 | 71.9 / 92.2 |
| B2->X | combinational_rise | 114.3 / - | 59.4 / - | - / - | 168.5 / - | 78.7 / - | 87.4 / - | 51.0 / - | 122.1 / 198.8 | 239.6 / 354.9 | 74.6 / 102.3 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0063 | 0.5313 | 0.0006 | 0.0084 |
| ss_100C_1v60 | 0.0048 | 2.8670 | 1.0192 | 8.7873 |
| ff_n40C_1v95 | 0.0131 | 0.1270 | 0.0011 | 0.0125 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
