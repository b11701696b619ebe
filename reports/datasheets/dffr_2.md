# pollen_sc__dffr_2

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfrtp_2`. Width 24 sites (11.52 um), area 38.3616 um^2 (kit: 26.275 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dffr_2 layout](img/pollen_sc__dffr_2.png)

## Function

```verilog
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
```

## Pins (outputs, Liberty function: Q = IQ)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| CLK | 7.20 | 7.12 | 7.29 | 1.80 |
| D | 2.93 | 2.90 | 2.96 | 1.98 |
| RESET_B | 6.24 | 6.13 | 6.32 | 3.60 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 4.32 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 287.6 / 202.9 | 55.4 / 41.0 | 51.93 / 28.80 | 422.3 / 289.7 | 74.0 / 54.9 | 214.0 / 154.9 | 47.4 / 33.3 | 342.4 / 389.4 | 680.2 / 798.1 | 218.4 / 247.1 |
| RESET_B->Q | clear | - / 140.4 | - / 42.9 | - / - | - / 184.9 | - / 56.8 | - / 115.2 | - / 37.2 | - / 232.9 | - / 479.4 | - / 150.9 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.182 / 0.214 | 0.284 / 0.308 | 0.138 / 0.162 | 0.061 / 0.108 | 0.134 / 0.268 | 0.035 / 0.068 |
| hold_rising | D vs CLK | -0.024 / -0.098 | -0.040 / -0.126 | -0.018 / -0.078 | -0.032 / -0.036 | -0.073 / -0.082 | -0.019 / -0.025 |
| recovery_rising | RESET_B vs CLK | -0.122 / - | -0.180 / - | -0.088 / - | -0.219 / - | -0.450 / - | -0.136 / - |
| removal_rising | RESET_B vs CLK | 0.174 / - | 0.244 / - | 0.132 / - | 0.301 / - | 0.621 / - | 0.189 / - |
| min_pulse_width (high / low) | CLK, RESET_B | 0.128 / 0.210, - / 0.114 | 0.194 / 0.320, - / 0.148 | 0.094 / 0.158, - / 0.094 | 0.170 / 0.212, - / 0.231 | 0.354 / 0.466, - / 0.481 | 0.078 / 0.099, - / 0.190 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 1.2580 | 2.3230 | 0.0061 | 0.0138 |
| ss_100C_1v60 | 7.5170 | 13.7600 | 15.3408 | 24.0124 |
| ff_n40C_1v95 | 0.2907 | 0.4839 | 0.0088 | 0.0232 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
