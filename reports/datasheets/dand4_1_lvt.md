# pollen_sc__dand4_1_lvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and4_1`. Width 8 sites (3.84 um), area 12.7872 um^2 (kit: 8.758 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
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

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 1.12 | 1.05 | 1.24 | 1.53 |
| B | 1.27 | 1.24 | 1.35 | 1.55 |
| C | 1.35 | 1.33 | 1.42 | 1.54 |
| D | 1.45 | 1.42 | 1.49 | 1.57 |
| CLK | 2.77 | 2.71 | 2.82 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.43 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 189.0 / 292.5 | 89.0 / 73.9 | 31.13 / 25.37 | 305.0 / 456.6 | 132.5 / 108.9 | 127.9 / 206.2 | 64.8 / 56.4 | 166.3 / 150.1 | 339.4 / 298.1 | 101.3 / 100.4 |
| A->X | combinational_rise | 150.2 / - | 88.3 / - | - / - | 230.7 / - | 131.4 / - | 107.8 / - | 64.2 / - | 166.3 / 150.1 | 339.4 / 298.1 | 101.3 / 100.4 |
| B->X | combinational_rise | 165.0 / - | 89.0 / - | - / - | 261.2 / - | 132.3 / - | 115.4 / - | 64.6 / - | 177.9 / 174.8 | 366.7 / 347.2 | 107.6 / 116.3 |
| C->X | combinational_rise | 175.6 / - | 89.2 / - | - / - | 282.0 / - | 132.3 / - | 120.5 / - | 64.6 / - | 184.0 / 189.8 | 380.9 / 375.3 | 110.1 / 126.4 |
| D->X | combinational_rise | 182.8 / - | 89.2 / - | - / - | 295.4 / - | 132.5 / - | 124.2 / - | 64.8 / - | 189.8 / 199.7 | 393.5 / 396.0 | 113.2 / 133.9 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 6.6130 | 11.1900 | 0.0020 | 0.0038 |
| ss_100C_1v60 | 15.9700 | 19.4700 | 3.6094 | 8.3389 |
| ff_n40C_1v95 | 2.0990 | 7.6210 | 0.0001 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
