# pollen_sc__dffr_1

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfrtp_1`. Width 22 sites (10.56 um), area 35.1648 um^2 (kit: 25.024 um^2).
Layout: ![pollen_sc__dffr_1 layout](img/pollen_sc__dffr_1.png)

## Function

```verilog
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
```

## Pins (outputs, Liberty function: Q = IQ)

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| CLK | 7.12 | 7.03 | 1.79 |
| D | 9.72 | 9.77 | 1.98 |
| RESET_B | 5.52 | 5.45 | 3.60 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.52 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 448.1 / 259.4 | 115.7 / 59.6 | 25.81 / 11.18 | 723.6 / 416.0 | 162.7 / 91.0 | 323.0 / 360.8 | 636.9 / 731.5 |
| RESET_B->Q | clear | - / 177.7 | - / 62.7 | - / - | - / 261.4 | - / 94.0 | - / 202.5 | - / 408.6 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | kit tt | kit ss |
|---|---|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.190 / 0.093 | 0.272 / 0.154 | 0.057 / 0.107 | 0.128 / 0.268 |
| hold_rising | D vs CLK | 0.006 / 0.008 | 0.005 / 0.009 | -0.032 / -0.040 | -0.073 / -0.090 |
| recovery_rising | RESET_B vs CLK | 0.044 / - | 0.059 / - | -0.229 / - | -0.465 / - |
| removal_rising | RESET_B vs CLK | -0.016 / - | -0.024 / - | 0.301 / - | 0.621 / - |
| min_pulse_width (high / low) | CLK, RESET_B | 0.186 / 0.180, - / 0.135 | 0.312 / 0.261, - / 0.196 | 0.154 / 0.210, - / 0.181 | 0.326 / 0.464, - / 0.372 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0847 | 2.2080 | 0.0057 | 0.0155 |
| ss_100C_1v60 | 0.4292 | 2.7080 | 14.6255 | 23.3663 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
