# pollen_sc__dffr_1

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfrtp_1`. Width 23 sites (11.04 um), area 36.7632 um^2 (kit: 25.024 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dffr_1 layout](img/pollen_sc__dffr_1.png)

## Function

```verilog
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
```

## Pins (outputs, Liberty function: Q = IQ)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| CLK | 7.20 | 7.10 | 7.30 | 1.79 |
| D | 2.93 | 2.88 | 2.97 | 1.98 |
| RESET_B | 5.86 | 5.74 | 5.95 | 3.60 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.52 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 283.9 / 189.5 | 60.8 / 41.0 | 40.14 / 21.56 | 420.0 / 272.4 | 81.8 / 56.5 | 209.3 / 144.7 | 51.9 / 31.5 | 323.0 / 360.8 | 636.9 / 731.5 | 207.4 / 230.4 |
| RESET_B->Q | clear | - / 131.8 | - / 43.9 | - / - | - / 175.0 | - / 59.6 | - / 108.6 | - / 34.7 | - / 202.5 | - / 408.6 | - / 133.4 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.180 / 0.216 | 0.282 / 0.310 | 0.136 / 0.162 | 0.057 / 0.107 | 0.128 / 0.268 | 0.033 / 0.067 |
| hold_rising | D vs CLK | -0.024 / -0.100 | -0.040 / -0.128 | -0.018 / -0.080 | -0.032 / -0.040 | -0.073 / -0.090 | -0.019 / -0.027 |
| recovery_rising | RESET_B vs CLK | -0.122 / - | -0.182 / - | -0.088 / - | -0.229 / - | -0.465 / - | -0.144 / - |
| removal_rising | RESET_B vs CLK | 0.176 / - | 0.248 / - | 0.134 / - | 0.301 / - | 0.621 / - | 0.189 / - |
| min_pulse_width (high / low) | CLK, RESET_B | 0.122 / 0.208, - / 0.096 | 0.186 / 0.318, - / 0.126 | 0.088 / 0.156, - / 0.082 | 0.154 / 0.210, - / 0.181 | 0.326 / 0.464, - / 0.372 | 0.074 / 0.098, - / 0.202 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 1.1950 | 2.0950 | 0.0057 | 0.0155 |
| ss_100C_1v60 | 7.2870 | 12.8200 | 14.6255 | 23.3663 |
| ff_n40C_1v95 | 0.2559 | 0.4222 | 0.0087 | 0.0170 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
