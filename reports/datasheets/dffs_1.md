# pollen_sc__dffs_1

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfstp_1`. Width 23 sites (11.04 um), area 36.7632 um^2 (kit: 26.275 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dffs_1 layout](img/pollen_sc__dffs_1.png)

## Function

```verilog
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1;
    else        Q <= D;
```

## Pins (outputs, Liberty function: Q = IQ)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| CLK | 7.11 | 6.98 | 7.20 | 1.78 |
| D | 2.94 | 2.87 | 2.98 | 2.36 |
| SET_B | 5.06 | 4.90 | 5.17 | 3.40 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.47 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 236.5 / 177.6 | 49.3 / 35.2 | 41.01 / 20.50 | 347.5 / 259.2 | 64.2 / 50.0 | 174.7 / 133.7 | 43.6 / 31.2 | 500.3 / 353.2 | 1063.4 / 699.0 | 307.9 / 224.3 |
| SET_B->Q | preset | 277.3 / - | 49.2 / - | - / - | 381.0 / - | 63.5 / - | 219.6 / - | 43.0 / - | 351.2 / - | 687.5 / - | 192.2 / - |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.178 / 0.246 | 0.282 / 0.368 | 0.134 / 0.178 | 0.052 / 0.064 | 0.117 / 0.148 | 0.031 / 0.041 |
| hold_rising | D vs CLK | -0.024 / -0.118 | -0.042 / -0.156 | -0.016 / -0.092 | -0.032 / -0.010 | -0.066 / -0.009 | -0.019 / -0.010 |
| recovery_rising | SET_B vs CLK | 0.090 / - | 0.160 / - | 0.056 / - | -0.131 / - | -0.258 / - | -0.082 / - |
| removal_rising | SET_B vs CLK | -0.020 / - | -0.026 / - | -0.014 / - | 0.148 / - | 0.291 / - | 0.096 / - |
| min_pulse_width (high / low) | CLK, SET_B | 0.122 / 0.190, - / 0.176 | 0.194 / 0.296, - / 0.238 | 0.084 / 0.142, - / 0.140 | 0.327 / 0.192, - / 0.215 | 0.753 / 0.408, - / 0.344 | 0.086 / 0.103, - / 0.110 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.5364 | 1.6880 | 0.0085 | 0.0132 |
| ss_100C_1v60 | 2.8670 | 10.0200 | 17.6922 | 26.2668 |
| ff_n40C_1v95 | 0.1311 | 0.3755 | 0.0145 | 0.0208 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
