# pollen_sc__dffr_2

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfrtp_2`. Width 23 sites (11.04 um), area 36.7632 um^2 (kit: 26.275 um^2).
Layout: ![pollen_sc__dffr_2 layout](img/pollen_sc__dffr_2.png)

## Function

```verilog
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
```

## Pins (outputs, Liberty function: Q = IQ)

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| CLK | 6.89 | 6.81 | 1.80 |
| D | 9.43 | 9.51 | 1.98 |
| RESET_B | 5.11 | 5.04 | 3.60 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 4.32 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 432.9 / 261.8 | 92.6 / 53.8 | 31.84 / 12.92 | 699.8 / 415.5 | 131.8 / 80.7 | 342.4 / 389.4 | 680.2 / 798.1 |
| RESET_B->Q | clear | - / 182.5 | - / 57.0 | - / - | - / 267.9 | - / 83.7 | - / 232.9 | - / 479.4 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | kit tt | kit ss |
|---|---|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.197 / 0.099 | 0.283 / 0.162 | 0.061 / 0.108 | 0.134 / 0.268 |
| hold_rising | D vs CLK | 0.006 / 0.008 | 0.006 / 0.009 | -0.032 / -0.036 | -0.073 / -0.082 |
| recovery_rising | RESET_B vs CLK | 0.050 / - | 0.066 / - | -0.219 / - | -0.450 / - |
| removal_rising | RESET_B vs CLK | -0.017 / - | -0.026 / - | 0.301 / - | 0.621 / - |
| min_pulse_width (high / low) | CLK, RESET_B | 0.183 / 0.182, - / 0.149 | 0.303 / 0.264, - / 0.217 | 0.170 / 0.212, - / 0.231 | 0.354 / 0.466, - / 0.481 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.1099 | 2.2180 | 0.0061 | 0.0138 |
| ss_100C_1v60 | 0.6223 | 2.8990 | 15.3408 | 24.0124 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
