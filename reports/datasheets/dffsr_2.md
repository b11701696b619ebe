# pollen_sc__dffsr_2

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfbbp_1`. Width 28 sites (13.44 um), area 44.7552 um^2 (kit: 32.531 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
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

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| CLK | 7.29 | 7.18 | 7.34 | 1.79 |
| D | 3.26 | 2.93 | 3.48 | 1.59 |
| RESET_B | 6.27 | 6.16 | 6.36 | 1.60 |
| SET_B | 4.59 | 4.53 | 4.63 | 3.44 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.48 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 504.9 / 294.8 | 126.1 / 65.2 | 46.87 / 38.77 | 811.7 / 475.3 | 169.3 / 97.3 | 343.5 / 205.7 | 101.4 / 48.7 | 501.3 / 436.1 | 947.2 / 879.2 | 326.0 / 271.4 |
| RESET_B->Q | clear | - / 196.1 | - / 63.3 | - / - | - / 286.8 | - / 93.7 | - / 145.3 | - / 49.5 | - / 331.6 | - / 634.5 | - / 213.2 |
| SET_B->Q | preset | 462.4 / - | 121.3 / - | - / - | 697.9 / - | 162.4 / - | 334.6 / - | 97.9 / - | 368.7 / 231.6 | 741.0 / 456.0 | 227.5 / 145.9 |
| CLK->Q_N | rising_edge | 379.2 / 563.2 | 75.5 / 47.8 | - / - | 598.0 / 915.4 | 102.6 / 71.8 | 269.2 / 379.3 | 59.5 / 37.9 | 391.8 / 437.8 | 766.6 / 839.4 | 249.1 / 280.3 |
| RESET_B->Q_N | preset | 280.5 / - | 75.6 / - | - / - | 409.2 / - | 103.2 / - | 209.4 / - | 60.3 / - | 287.6 / - | 521.5 / - | 191.3 / - |
| SET_B->Q_N | clear | - / 520.5 | - / 47.4 | - / - | - / 800.7 | - / 70.7 | - / 370.8 | - / 35.8 | 187.6 / 299.3 | 342.3 / 618.3 | 124.1 / 179.0 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.160 / 0.094 | 0.238 / 0.154 | 0.118 / 0.064 | 0.072 / 0.170 | 0.148 / 0.399 | 0.044 / 0.096 |
| hold_rising | D vs CLK | 0.014 / 0.006 | 0.018 / 0.004 | 0.012 / 0.006 | -0.047 / -0.086 | -0.106 / -0.205 | -0.027 / -0.054 |
| recovery_rising | RESET_B vs CLK | 0.030 / - | 0.048 / - | 0.022 / - | 0.064 / - | 0.108 / - | 0.044 / - |
| removal_rising | RESET_B vs CLK | -0.014 / - | -0.020 / - | -0.010 / - | -0.038 / - | -0.049 / - | -0.027 / - |
| recovery_rising | SET_B vs CLK | -0.054 / - | -0.078 / - | -0.040 / - | -0.040 / - | -0.079 / - | -0.025 / - |
| removal_rising | SET_B vs CLK | 0.202 / - | 0.304 / - | 0.146 / - | 0.117 / - | 0.236 / - | 0.074 / - |
| min_pulse_width (high / low) | CLK, RESET_B, SET_B | 0.252 / 0.188, - / 0.184, - / 0.262 | 0.428 / 0.272, - / 0.270, - / 0.382 | 0.160 / 0.138, - / 0.136, - / 0.190 | 0.209 / 0.270, - / 0.218, - / 0.252 | 0.435 / 0.342, - / 0.438, - / 0.530 | 0.082 / 0.108, - / 0.130, - / 0.142 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0789 | 0.1822 | 0.0113 | 0.0161 |
| ss_100C_1v60 | 0.7165 | 1.5470 | 15.3885 | 27.3539 |
| ff_n40C_1v95 | 0.0153 | 0.0377 | 0.0170 | 0.0327 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
