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
| CLK | 5.68 | 5.50 | 5.80 | 1.78 |
| D | 1.69 | 1.63 | 1.74 | 2.36 |
| SET_B | 3.72 | 3.58 | 3.82 | 3.40 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.47 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 222.0 / 336.4 | 129.3 / 129.5 | 24.27 / 17.64 | 352.0 / 565.9 | 187.0 / 183.8 | 158.8 / 210.2 | 97.4 / 104.0 | 500.3 / 353.2 | 1063.4 / 699.0 | 307.9 / 224.3 |
| SET_B->Q | preset | 298.6 / - | 110.7 / - | - / - | 449.9 / - | 155.0 / - | 219.8 / - | 85.5 / - | 351.2 / - | 687.5 / - | 192.2 / - |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.198 / 0.500 | 0.328 / 0.680 | 0.136 / 0.398 | 0.052 / 0.064 | 0.117 / 0.148 | 0.031 / 0.041 |
| hold_rising | D vs CLK | -0.026 / -0.044 | -0.052 / -0.056 | -0.016 / -0.038 | -0.032 / -0.010 | -0.066 / -0.009 | -0.019 / -0.010 |
| recovery_rising | SET_B vs CLK | 0.094 / - | 0.122 / - | 0.092 / - | -0.131 / - | -0.258 / - | -0.082 / - |
| removal_rising | SET_B vs CLK | -0.034 / - | -0.056 / - | -0.024 / - | 0.148 / - | 0.291 / - | 0.096 / - |
| min_pulse_width (high / low) | CLK, SET_B | 0.110 / 0.210, - / 0.124 | 0.192 / 0.314, - / 0.178 | 0.074 / 0.154, - / 0.092 | 0.327 / 0.192, - / 0.215 | 0.753 / 0.408, - / 0.344 | 0.086 / 0.103, - / 0.110 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0459 | 0.1821 | 0.0085 | 0.0132 |
| ss_100C_1v60 | 0.4018 | 1.5480 | 17.6922 | 26.2668 |
| ff_n40C_1v95 | 0.0096 | 0.0376 | 0.0145 | 0.0208 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
