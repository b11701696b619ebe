# pollen_sc__dao22_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__a22o_1`. Width 13 sites (6.24 um), area 20.7792 um^2 (kit: 8.758 um^2).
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

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A1 | 1.25 | 1.22 | 2.35 |
| A2 | 1.16 | 1.13 | 2.39 |
| B1 | 1.25 | 1.22 | 2.38 |
| B2 | 1.16 | 1.13 | 2.32 |
| CLK | 1.99 | 1.95 | - |
| SLEEP | 0.93 | 0.91 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.42 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 192.9 / 224.3 | 85.3 / 71.2 | 27.00 / 21.99 | 315.2 / 340.0 | 118.2 / 111.8 | 129.0 / 208.6 | 257.8 / 368.4 |
| A1->X | combinational_rise | 173.4 / - | 85.2 / - | - / - | 276.5 / - | 118.0 / - | 129.0 / 208.6 | 257.8 / 368.4 |
| A2->X | combinational_rise | 179.6 / - | 85.3 / - | - / - | 291.4 / - | 118.1 / - | 134.1 / 229.9 | 268.7 / 405.9 |
| B1->X | combinational_rise | 189.5 / - | 89.5 / - | - / - | 297.7 / - | 122.6 / - | 118.7 / 180.3 | 230.4 / 326.9 |
| B2->X | combinational_rise | 197.5 / - | 89.6 / - | - / - | 315.0 / - | 122.7 / - | 122.1 / 198.8 | 239.6 / 354.9 |
| SLEEP->X | combinational_rise | 136.8 / - | 72.5 / - | - / - | 203.0 / - | 96.1 / - | 129.0 / 208.6 | 257.8 / 368.4 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0149 | 0.5385 | 0.0006 | 0.0084 |
| ss_100C_1v60 | 0.0140 | 2.8770 | 1.0192 | 8.7873 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
