# pollen_sc__dand4_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and4_1`. Width 12 sites (5.76 um), area 19.1808 um^2 (kit: 8.758 um^2).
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

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A | 1.16 | 1.13 | 1.53 |
| B | 1.22 | 1.19 | 1.55 |
| C | 1.22 | 1.19 | 1.54 |
| D | 1.21 | 1.18 | 1.57 |
| CLK | 2.06 | 2.01 | - |
| SLEEP | 0.94 | 0.91 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.43 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 304.7 / 223.9 | 105.5 / 70.1 | 34.66 / 21.96 | 647.6 / 335.3 | 156.5 / 109.7 | 166.3 / 150.1 | 339.4 / 298.1 |
| A->X | combinational_rise | 264.5 / - | 105.5 / - | - / - | 565.2 / - | 156.5 / - | 166.3 / 150.1 | 339.4 / 298.1 |
| B->X | combinational_rise | 282.3 / - | 105.5 / - | - / - | 604.6 / - | 156.6 / - | 177.9 / 174.8 | 366.7 / 347.2 |
| C->X | combinational_rise | 293.3 / - | 105.3 / - | - / - | 626.8 / - | 156.5 / - | 184.0 / 189.8 | 380.9 / 375.3 |
| D->X | combinational_rise | 300.2 / - | 105.5 / - | - / - | 640.1 / - | 156.6 / - | 189.8 / 199.7 | 393.5 / 396.0 |
| SLEEP->X | combinational_rise | 131.3 / - | 70.9 / - | - / - | 193.5 / - | 93.5 / - | 166.3 / 150.1 | 339.4 / 298.1 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0149 | 0.5372 | 0.0020 | 0.0038 |
| ss_100C_1v60 | 0.0140 | 2.8710 | 3.6094 | 8.3389 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
