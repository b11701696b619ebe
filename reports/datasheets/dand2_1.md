# pollen_sc__dand2_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and2_1`. Width 10 sites (4.8 um), area 15.984 um^2 (kit: 6.256 um^2).
Layout: ![pollen_sc__dand2_1 layout](img/pollen_sc__dand2_1.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = SLEEP ? 1'bx : 1'b0;
    else if (CLK === 1'b1) begin
      if (SLEEP === 1'b1) x_r = 1'b1; else if (A & B) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A&B)) & CLK | SLEEP)

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A | 1.16 | 1.13 | 1.46 |
| B | 1.22 | 1.19 | 1.50 |
| CLK | 2.06 | 2.01 | - |
| SLEEP | 0.94 | 0.91 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.41 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 169.1 / 192.9 | 79.5 / 64.4 | 25.32 / 16.81 | 276.5 / 291.2 | 109.9 / 102.2 | 117.4 / 138.7 | 215.4 / 272.5 |
| A->X | combinational_rise | 160.4 / - | 79.5 / - | - / - | 254.9 / - | 109.8 / - | 117.4 / 138.7 | 215.4 / 272.5 |
| B->X | combinational_rise | 165.9 / - | 79.6 / - | - / - | 268.5 / - | 109.9 / - | 121.7 / 157.1 | 227.0 / 311.0 |
| SLEEP->X | combinational_rise | 128.3 / - | 68.8 / - | - / - | 188.7 / - | 90.9 / - | 117.4 / 138.7 | 215.4 / 272.5 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0149 | 0.5269 | 0.0015 | 0.0032 |
| ss_100C_1v60 | 0.0140 | 2.8600 | 3.2287 | 5.6615 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
