# pollen_sc__dand4_1_lvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and4_1`. Width 11 sites (5.28 um), area 17.5824 um^2 (kit: 8.758 um^2).
Layout: ![pollen_sc__dand4_1_lvt layout](img/pollen_sc__dand4_1_lvt.png)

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
| D | 1.21 | 1.19 | 1.57 |
| CLK | 2.90 | 2.82 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.43 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 401.4 / 201.0 | 143.9 / 66.6 | 56.10 / 26.66 | 1068.0 / 295.9 | 248.0 / 101.4 | 166.3 / 150.1 | 339.4 / 298.1 |
| A->X | combinational_rise | 358.8 / - | 143.9 / - | - / - | 982.3 / - | 248.1 / - | 166.3 / 150.1 | 339.4 / 298.1 |
| B->X | combinational_rise | 377.2 / - | 143.9 / - | - / - | 1022.0 / - | 247.9 / - | 177.9 / 174.8 | 366.7 / 347.2 |
| C->X | combinational_rise | 388.1 / - | 144.0 / - | - / - | 1044.0 / - | 248.1 / - | 184.0 / 189.8 | 380.9 / 375.3 |
| D->X | combinational_rise | 395.0 / - | 144.0 / - | - / - | 1057.0 / - | 247.9 / - | 189.8 / 199.7 | 393.5 / 396.0 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 5.4190 | 8.6490 | 0.0020 | 0.0038 |
| ss_100C_1v60 | 15.6000 | 19.9900 | 3.6094 | 8.3389 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
