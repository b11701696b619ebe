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
| CLK | 7.10 | 7.01 | 7.20 | 1.79 |
| D | 2.93 | 2.89 | 2.97 | 2.36 |
| SET_B | 5.03 | 4.93 | 5.15 | 3.36 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 4.27 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 243.4 / 190.8 | 42.2 / 35.3 | 50.13 / 25.96 | 357.6 / 277.8 | 55.0 / 46.6 | 180.8 / 145.2 | 37.3 / 28.1 | 517.4 / 360.5 | 1127.8 / 701.7 | 310.5 / 229.9 |
| SET_B->Q | preset | 285.0 / - | 41.8 / - | - / - | 391.1 / - | 54.5 / - | 228.2 / - | 35.0 / - | 348.9 / - | 694.7 / - | 190.3 / - |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.178 / 0.244 | 0.280 / 0.364 | 0.134 / 0.178 | 0.052 / 0.067 | 0.117 / 0.158 | 0.031 / 0.044 |
| hold_rising | D vs CLK | -0.024 / -0.118 | -0.042 / -0.156 | -0.016 / -0.092 | -0.030 / -0.005 | -0.060 / -0.003 | -0.018 / -0.007 |
| recovery_rising | SET_B vs CLK | 0.088 / - | 0.156 / - | 0.054 / - | -0.130 / - | -0.254 / - | -0.081 / - |
| removal_rising | SET_B vs CLK | -0.020 / - | -0.026 / - | -0.014 / - | 0.150 / - | 0.293 / - | 0.097 / - |
| min_pulse_width (high / low) | CLK, SET_B | 0.132 / 0.190, - / 0.186 | 0.206 / 0.296, - / 0.250 | 0.092 / 0.142, - / 0.152 | 0.357 / 0.196, - / 0.226 | 0.832 / 0.418, - / 0.379 | 0.091 / 0.104, - / 0.118 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.5368 | 2.2240 | 0.0099 | 0.0121 |
| ss_100C_1v60 | 2.8700 | 12.8500 | 17.8587 | 26.6269 |
| ff_n40C_1v95 | 0.1312 | 0.5065 | 0.0169 | 0.0231 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
