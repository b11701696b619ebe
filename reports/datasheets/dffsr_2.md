# pollen_sc__dffsr_2

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfbbp_1`. Width 28 sites (13.44 um), area 44.7552 um^2 (kit: 32.531 um^2).
Layout: ![pollen_sc__dffsr_2 layout](img/pollen_sc__dffsr_2.png)

## Function

```verilog
  assign Q_N = ~Q;
  always @(posedge CLK or negedge RESET_B or negedge SET_B)
    if (!RESET_B)     Q <= 1'b0;
    else if (!SET_B)  Q <= 1'b1;
    else              Q <= D;
  always @(posedge RESET_B)
    if (!SET_B)       Q <= 1'b1;
```

## Pins (outputs, Liberty function: Q = IQ; Q_N = IQ_N)

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| CLK | 7.28 | 7.20 | 1.79 |
| D | 8.23 | 8.28 | 1.59 |
| RESET_B | 6.34 | 6.27 | 1.60 |
| SET_B | 4.70 | 4.66 | 3.44 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.48 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 504.6 / 294.8 | 126.1 / 65.2 | 44.33 / 37.73 | 811.7 / 475.3 | 169.3 / 97.3 | 501.3 / 436.1 | 947.2 / 879.2 |
| RESET_B->Q | clear | - / 196.1 | - / 63.3 | - / - | - / 286.8 | - / 93.7 | - / 331.6 | - / 634.5 |
| SET_B->Q | preset | 462.4 / - | 121.3 / - | - / - | 697.9 / - | 162.4 / - | 368.7 / 231.6 | 741.0 / 456.0 |
| CLK->Q_N | rising_edge | 379.1 / 562.9 | 75.5 / 47.7 | - / - | 598.0 / 915.4 | 102.6 / 71.8 | 391.8 / 437.8 | 766.6 / 839.4 |
| RESET_B->Q_N | preset | 280.5 / - | 75.6 / - | - / - | 409.2 / - | 103.2 / - | 287.6 / - | 521.5 / - |
| SET_B->Q_N | clear | - / 520.5 | - / 47.4 | - / - | - / 800.7 | - / 70.7 | 187.6 / 299.3 | 342.3 / 618.3 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | kit tt | kit ss |
|---|---|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.159 / 0.093 | 0.238 / 0.153 | 0.072 / 0.170 | 0.148 / 0.399 |
| hold_rising | D vs CLK | 0.006 / 0.014 | 0.003 / 0.017 | -0.047 / -0.086 | -0.106 / -0.205 |
| recovery_rising | RESET_B vs CLK | 0.030 / - | 0.047 / - | 0.064 / - | 0.108 / - |
| removal_rising | RESET_B vs CLK | -0.014 / - | -0.021 / - | -0.038 / - | -0.049 / - |
| recovery_rising | SET_B vs CLK | -0.054 / - | -0.077 / - | -0.040 / - | -0.079 / - |
| removal_rising | SET_B vs CLK | 0.201 / - | 0.305 / - | 0.117 / - | 0.236 / - |
| min_pulse_width (high / low) | CLK, RESET_B, SET_B | 0.251 / 0.188, - / 0.183, - / 0.261 | 0.428 / 0.273, - / 0.270, - / 0.381 | 0.209 / 0.270, - / 0.218, - / 0.252 | 0.435 / 0.342, - / 0.438, - / 0.530 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.1644 | 3.0750 | 0.0113 | 0.0161 |
| ss_100C_1v60 | 1.1290 | 3.6220 | 15.3885 | 27.3539 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
