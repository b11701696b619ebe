# pollen_sc__dand2_1_dvt

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and2_1`. Width 6 sites (2.88 um), area 9.5904 um^2 (kit: 6.256 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dand2_1_dvt layout](img/pollen_sc__dand2_1_dvt.png)

## Function

```verilog
  reg x_r;
  always @* begin
    if (CLK === 1'b0) x_r = 1'b0;
    else if (CLK === 1'b1) begin
      if (A & B) x_r = 1'b1;
    end
    else x_r = 1'bx;
  end
  assign X = x_r;
```

## Pins (outputs, Liberty function: X = ((A&B)) & CLK)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 1.40 | 1.22 | 1.50 | 1.46 |
| B | 1.55 | 1.43 | 1.61 | 1.50 |
| CLK | 2.21 | 2.15 | 2.26 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.41 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 110.1 / 250.4 | 57.1 / 66.6 | 20.10 / 14.24 | 162.1 / 403.1 | 74.7 / 104.9 | 82.7 / 180.4 | 49.0 / 50.8 | 117.4 / 138.7 | 215.4 / 272.5 | 77.5 / 93.7 |
| A->X | combinational_rise | 101.4 / - | 56.9 / - | - / - | 142.4 / - | 74.3 / - | 79.4 / - | 49.0 / - | 117.4 / 138.7 | 215.4 / 272.5 | 77.5 / 93.7 |
| B->X | combinational_rise | 107.1 / - | 57.0 / - | - / - | 155.2 / - | 74.6 / - | 82.0 / - | 49.0 / - | 121.7 / 157.1 | 227.0 / 311.0 | 80.3 / 106.0 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0082 | 0.5312 | 0.0015 | 0.0032 |
| ss_100C_1v60 | 0.0048 | 2.8630 | 3.2287 | 5.6615 |
| ff_n40C_1v95 | 0.0186 | 0.1270 | 0.0000 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
