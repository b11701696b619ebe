# pollen_sc__dao22_1_lvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a22o_1`. Width 8 sites (3.84 um), area 12.7872 um^2 (kit: 8.758 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dao22_1_lvt layout](img/pollen_sc__dao22_1_lvt.png)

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
| A1 | 1.32 | 1.21 | 1.44 | 2.35 |
| A2 | 1.30 | 1.25 | 1.38 | 2.39 |
| B1 | 1.36 | 1.23 | 1.49 | 2.38 |
| B2 | 1.44 | 1.38 | 1.53 | 2.32 |
| CLK | 2.91 | 2.85 | 2.97 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.42 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 148.0 / 235.7 | 79.8 / 67.4 | 31.57 / 21.49 | 226.5 / 358.2 | 114.2 / 101.1 | 105.0 / 169.4 | 59.8 / 50.8 | 129.0 / 208.6 | 257.8 / 368.4 | 79.0 / 114.7 |
| A1->X | combinational_rise | 132.4 / - | 79.6 / - | - / - | 195.5 / - | 114.0 / - | 98.1 / - | 59.6 / - | 129.0 / 208.6 | 257.8 / 368.4 | 79.0 / 114.7 |
| A2->X | combinational_rise | 139.4 / - | 79.7 / - | - / - | 210.2 / - | 114.2 / - | 101.3 / - | 59.7 / - | 134.1 / 229.9 | 268.7 / 405.9 | 81.7 / 125.8 |
| B1->X | combinational_rise | 127.2 / - | 77.3 / - | - / - | 189.7 / - | 111.5 / - | 93.1 / - | 57.7 / - | 118.7 / 180.3 | 230.4 / 326.9 | 71.9 / 92.2 |
| B2->X | combinational_rise | 132.9 / - | 77.7 / - | - / - | 202.8 / - | 111.8 / - | 95.4 / - | 57.8 / - | 122.1 / 198.8 | 239.6 / 354.9 | 74.6 / 102.3 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 6.6130 | 9.2170 | 0.0006 | 0.0084 |
| ss_100C_1v60 | 18.5200 | 19.4700 | 1.0192 | 8.7873 |
| ff_n40C_1v95 | 2.0990 | 4.4280 | 0.0011 | 0.0125 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
