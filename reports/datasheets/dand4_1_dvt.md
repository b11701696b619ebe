# pollen_sc__dand4_1_dvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and4_1`. Width 11 sites (5.28 um), area 17.5824 um^2 (kit: 8.758 um^2).
Layout: ![pollen_sc__dand4_1_dvt layout](img/pollen_sc__dand4_1_dvt.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = 1'b0;
    else if (CLK === 1'b1) begin
      if (A & B & C & D) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A&B&C&D)) & CLK)

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A | 1.14 | 1.11 | 1.53 |
| B | 1.22 | 1.19 | 1.55 |
| C | 1.22 | 1.19 | 1.54 |
| D | 1.21 | 1.18 | 1.57 |
| CLK | 2.06 | 2.01 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.43 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 286.1 / 212.8 | 101.2 / 67.3 | 32.98 / 20.16 | 601.9 / 316.2 | 149.0 / 105.6 | 166.3 / 150.1 | 339.4 / 298.1 |
| A->X | combinational_rise | 246.3 / - | 101.2 / - | - / - | 519.3 / - | 149.0 / - | 166.3 / 150.1 | 339.4 / 298.1 |
| B->X | combinational_rise | 264.3 / - | 101.3 / - | - / - | 559.6 / - | 148.9 / - | 177.9 / 174.8 | 366.7 / 347.2 |
| C->X | combinational_rise | 275.1 / - | 101.3 / - | - / - | 581.7 / - | 149.0 / - | 184.0 / 189.8 | 380.9 / 375.3 |
| D->X | combinational_rise | 281.9 / - | 101.3 / - | - / - | 594.8 / - | 148.9 / - | 189.8 / 199.7 | 393.5 / 396.0 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0149 | 0.5339 | 0.0020 | 0.0038 |
| ss_100C_1v60 | 0.0140 | 2.8670 | 3.6094 | 8.3389 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
