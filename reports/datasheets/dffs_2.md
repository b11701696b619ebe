# pollen_sc__dffs_2

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfstp_2`. Width 24 sites (11.52 um), area 38.3616 um^2 (kit: 26.275 um^2).
Layout: ![pollen_sc__dffs_2 layout](img/pollen_sc__dffs_2.png)

## Function

```verilog
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1;
    else        Q <= D;
```

## Pins (outputs, Liberty function: Q = IQ)

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| CLK | 6.02 | 5.91 | 1.79 |
| D | 1.81 | 1.76 | 2.36 |
| SET_B | 3.90 | 3.83 | 3.36 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 4.27 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 215.8 / 347.5 | 101.5 / 127.8 | 28.10 / 15.77 | 347.9 / 593.4 | 149.5 / 174.4 | 517.4 / 360.5 | 1127.8 / 701.7 |
| SET_B->Q | preset | 295.1 / - | 84.3 / - | - / - | 448.7 / - | 119.6 / - | 348.9 / - | 694.7 / - |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | kit tt | kit ss |
|---|---|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.206 / 0.509 | 0.339 / 0.683 | 0.052 / 0.067 | 0.117 / 0.158 |
| hold_rising | D vs CLK | -0.045 / -0.026 | -0.057 / -0.052 | -0.030 / -0.005 | -0.060 / -0.003 |
| recovery_rising | SET_B vs CLK | 0.100 / - | 0.129 / - | -0.130 / - | -0.254 / - |
| removal_rising | SET_B vs CLK | -0.042 / - | -0.068 / - | 0.150 / - | 0.293 / - |
| min_pulse_width (high / low) | CLK, SET_B | 0.130 / 0.214, - / 0.133 | 0.229 / 0.322, - / 0.193 | 0.357 / 0.196, - / 0.226 | 0.832 / 0.418, - / 0.379 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0939 | 2.1180 | 0.0099 | 0.0121 |
| ss_100C_1v60 | 0.4866 | 2.7640 | 17.8587 | 26.6269 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
