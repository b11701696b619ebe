# pollen_sc__dand2_1

Kind: domino. Kit's nearest cell: `sky130_fd_sc_hd__and2_1`. Width 7 sites (3.36 um), area 11.1888 um^2 (kit: 6.256 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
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

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 1.47 | 1.28 | 1.57 | 1.46 |
| B | 1.54 | 1.43 | 1.61 | 1.50 |
| CLK | 2.21 | 2.15 | 2.26 | - |
| SLEEP | 1.50 | 1.47 | 1.55 | - |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.41 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->X | combinational | 112.5 / 257.7 | 57.7 / 68.2 | 20.20 / 15.12 | 166.4 / 416.8 | 75.6 / 107.3 | 84.1 / 184.8 | 49.2 / 51.8 | 117.4 / 138.7 | 215.4 / 272.5 | 77.5 / 93.7 |
| A->X | combinational_rise | 103.8 / - | 57.5 / - | - / - | 146.6 / - | 75.4 / - | 81.0 / - | 49.2 / - | 117.4 / 138.7 | 215.4 / 272.5 | 77.5 / 93.7 |
| B->X | combinational_rise | 109.4 / - | 57.7 / - | - / - | 159.3 / - | 75.5 / - | 83.5 / - | 49.2 / - | 121.7 / 157.1 | 227.0 / 311.0 | 80.3 / 106.0 |
| SLEEP->X | combinational_rise | 152.1 / - | 63.7 / - | - / - | 228.3 / - | 87.7 / - | 112.7 / - | 52.0 / - | 117.4 / 138.7 | 215.4 / 272.5 | 77.5 / 93.7 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0082 | 0.5314 | 0.0015 | 0.0032 |
| ss_100C_1v60 | 0.0048 | 2.8690 | 3.2287 | 5.6615 |
| ff_n40C_1v95 | 0.0186 | 0.1270 | 0.0000 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
