# pollen_sc__dffs_1

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfstp_1`. Width 23 sites (11.04 um), area 36.7632 um^2 (kit: 26.275 um^2).
Layout: ![pollen_sc__dffs_1 layout](img/pollen_sc__dffs_1.png)

## Function

```verilog
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1;
    else        Q <= D;
```

## Pins (outputs, Liberty function: Q = IQ)

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| CLK | 6.04 | 5.93 | 1.78 |
| D | 1.81 | 1.77 | 2.36 |
| SET_B | 3.90 | 3.82 | 3.40 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.47 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 222.2 / 336.4 | 129.4 / 129.5 | 22.69 / 13.43 | 352.0 / 565.9 | 187.0 / 183.8 | 500.3 / 353.2 | 1063.4 / 699.0 |
| SET_B->Q | preset | 298.6 / - | 110.7 / - | - / - | 449.9 / - | 155.0 / - | 351.2 / - | 687.5 / - |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | kit tt | kit ss |
|---|---|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.197 / 0.500 | 0.326 / 0.679 | 0.052 / 0.064 | 0.117 / 0.148 |
| hold_rising | D vs CLK | -0.045 / -0.027 | -0.057 / -0.052 | -0.032 / -0.010 | -0.066 / -0.009 |
| recovery_rising | SET_B vs CLK | 0.093 / - | 0.121 / - | -0.131 / - | -0.258 / - |
| removal_rising | SET_B vs CLK | -0.035 / - | -0.055 / - | 0.148 / - | 0.291 / - |
| min_pulse_width (high / low) | CLK, SET_B | 0.110 / 0.209, - / 0.123 | 0.192 / 0.314, - / 0.179 | 0.327 / 0.192, - / 0.215 | 0.753 / 0.408, - / 0.344 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0905 | 2.1080 | 0.0085 | 0.0132 |
| ss_100C_1v60 | 0.4842 | 2.7570 | 17.6922 | 26.2668 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
