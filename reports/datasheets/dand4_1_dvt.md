# pollen_sc__dand4_1_dvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and4_1`. Width 8 sites (3.84 um), area 12.7872 um^2 (kit: 8.758 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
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

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 1.22 | 1.10 | 1.38 | 1.53 |
| B | 1.34 | 1.28 | 1.47 | 1.55 |
| C | 1.40 | 1.36 | 1.50 | 1.54 |
| D | 1.51 | 1.47 | 1.57 | 1.57 |
| CLK | 2.20 | 2.14 | 2.25 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.43 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 165.1 / 313.9 | 68.8 / 73.8 | 21.73 / 21.37 | 260.5 / 502.6 | 93.2 / 113.4 | 115.7 / 226.1 | 57.1 / 58.0 | 166.3 / 150.1 | 339.4 / 298.1 | 101.3 / 100.4 |
| A->X | combinational_rise | 128.7 / - | 68.0 / - | - / - | 189.2 / - | 92.3 / - | 97.4 / - | 56.3 / - | 166.3 / 150.1 | 339.4 / 298.1 | 101.3 / 100.4 |
| B->X | combinational_rise | 143.2 / - | 68.8 / - | - / - | 219.6 / - | 93.1 / - | 104.8 / - | 56.9 / - | 177.9 / 174.8 | 366.7 / 347.2 | 107.6 / 116.3 |
| C->X | combinational_rise | 153.6 / - | 68.8 / - | - / - | 240.3 / - | 93.2 / - | 109.8 / - | 57.0 / - | 184.0 / 189.8 | 380.9 / 375.3 | 110.1 / 126.4 |
| D->X | combinational_rise | 160.7 / - | 69.1 / - | - / - | 253.4 / - | 93.3 / - | 113.3 / - | 57.1 / - | 189.8 / 199.7 | 393.5 / 396.0 | 113.2 / 133.9 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0082 | 0.5311 | 0.0020 | 0.0038 |
| ss_100C_1v60 | 0.0048 | 2.8660 | 3.6094 | 8.3389 |
| ff_n40C_1v95 | 0.0186 | 0.1270 | 0.0001 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
