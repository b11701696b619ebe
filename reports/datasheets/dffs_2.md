# pollen_sc__dffs_2

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfstp_2`. Width 24 sites (11.52 um), area 38.3616 um^2 (kit: 26.275 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dffs_2 layout](img/pollen_sc__dffs_2.png)

## Function

```verilog
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1;
    else        Q <= D;
```

## Pins (outputs, Liberty function: Q = IQ)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| CLK | 5.64 | 5.49 | 5.75 | 1.79 |
| D | 1.69 | 1.64 | 1.74 | 2.36 |
| SET_B | 3.69 | 3.60 | 3.79 | 3.36 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 4.27 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 215.8 / 347.5 | 101.5 / 127.8 | 29.68 / 20.93 | 347.9 / 593.4 | 149.5 / 174.4 | 153.0 / 211.5 | 76.3 / 102.8 | 517.4 / 360.5 | 1127.8 / 701.7 | 310.5 / 229.9 |
| SET_B->Q | preset | 295.1 / - | 84.3 / - | - / - | 448.7 / - | 119.6 / - | 216.1 / - | 65.4 / - | 348.9 / - | 694.7 / - | 190.3 / - |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.208 / 0.510 | 0.340 / 0.684 | 0.142 / 0.414 | 0.052 / 0.067 | 0.117 / 0.158 | 0.031 / 0.044 |
| hold_rising | D vs CLK | -0.026 / -0.044 | -0.052 / -0.056 | -0.014 / -0.036 | -0.030 / -0.005 | -0.060 / -0.003 | -0.018 / -0.007 |
| recovery_rising | SET_B vs CLK | 0.100 / - | 0.130 / - | 0.104 / - | -0.130 / - | -0.254 / - | -0.081 / - |
| removal_rising | SET_B vs CLK | -0.042 / - | -0.068 / - | -0.030 / - | 0.150 / - | 0.293 / - | 0.097 / - |
| min_pulse_width (high / low) | CLK, SET_B | 0.130 / 0.214, - / 0.134 | 0.228 / 0.324, - / 0.194 | 0.088 / 0.158, - / 0.098 | 0.357 / 0.196, - / 0.226 | 0.832 / 0.418, - / 0.379 | 0.091 / 0.104, - / 0.118 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0460 | 0.2048 | 0.0099 | 0.0121 |
| ss_100C_1v60 | 0.4016 | 1.7390 | 17.8587 | 26.6269 |
| ff_n40C_1v95 | 0.0096 | 0.0423 | 0.0169 | 0.0231 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
