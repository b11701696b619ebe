# pollen_sc__dor4_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__or4_1`. Width 14 sites (6.72 um), area 22.3776 um^2 (kit: 7.507 um^2).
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

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A | 1.18 | 1.15 | 1.44 |
| B | 1.18 | 1.15 | 1.73 |
| C | 1.18 | 1.15 | 1.52 |
| D | 1.18 | 1.14 | 1.36 |
| CLK | 2.00 | 1.95 | - |
| SLEEP | 0.93 | 0.91 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.47 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 164.4 / 241.2 | 79.9 / 75.7 | 25.59 / 24.73 | 251.1 / 371.5 | 107.6 / 118.4 | 104.4 / 521.8 | 173.0 / 1213.9 |
| A->X | combinational_rise | 146.8 / - | 79.6 / - | - / - | 217.0 / - | 107.2 / - | 104.4 / 521.8 | 173.0 / 1213.9 |
| B->X | combinational_rise | 158.6 / - | 83.0 / - | - / - | 230.7 / - | 110.8 / - | 105.2 / 504.3 | 173.3 / 1181.2 |
| C->X | combinational_rise | 158.6 / - | 83.0 / - | - / - | 230.7 / - | 110.8 / - | 102.8 / 470.8 | 169.8 / 1113.7 |
| D->X | combinational_rise | 160.8 / - | 83.5 / - | - / - | 233.3 / - | 111.4 / - | 99.5 / 402.4 | 165.5 / 969.2 |
| SLEEP->X | combinational_rise | 146.8 / - | 75.4 / - | - / - | 221.3 / - | 101.0 / - | 104.4 / 521.8 | 173.0 / 1213.9 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0149 | 0.5400 | 0.0003 | 0.0073 |
| ss_100C_1v60 | 0.0140 | 2.8810 | 0.6455 | 7.8619 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
