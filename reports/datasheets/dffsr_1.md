# pollen_sc__dffsr_1

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfbbp_1`. Width 27 sites (12.96 um), area 43.1568 um^2 (kit: 32.531 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dffsr_1 layout](img/pollen_sc__dffsr_1.png)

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
| CLK | 7.69 | 7.58 | 7.80 | 1.79 |
| D | 3.04 | 3.00 | 3.07 | 1.59 |
| RESET_B | 6.43 | 6.29 | 6.53 | 1.60 |
| SET_B | 5.27 | 5.17 | 5.35 | 3.44 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.48 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 286.5 / 208.4 | 80.0 / 49.3 | 53.06 / 42.53 | 421.8 / 298.4 | 102.7 / 68.6 | 213.5 / 159.7 | 69.7 / 38.9 | 501.3 / 436.1 | 947.2 / 879.2 | 326.0 / 271.4 |
| RESET_B->Q | clear | - / 140.1 | - / 49.8 | - / - | - / 184.6 | - / 67.4 | - / 115.6 | - / 41.0 | - / 331.6 | - / 634.5 | - / 213.2 |
| SET_B->Q | preset | 332.7 / - | 78.7 / - | - / - | 458.4 / - | 100.7 / - | 262.5 / - | 67.7 / - | 368.7 / 231.6 | 741.0 / 456.0 | 227.5 / 145.9 |
| CLK->Q_N | rising_edge | 262.3 / 330.2 | 48.6 / 36.9 | - / - | 371.7 / 491.5 | 61.9 / 49.0 | 203.8 / 243.0 | 42.1 / 30.3 | 391.8 / 437.8 | 766.6 / 839.4 | 249.1 / 280.3 |
| RESET_B->Q_N | preset | 193.9 / - | 48.3 / - | - / - | 258.0 / - | 61.4 / - | 160.5 / - | 41.1 / - | 287.6 / - | 521.5 / - | 191.3 / - |
| SET_B->Q_N | clear | - / 376.3 | - / 35.9 | - / - | - / 527.4 | - / 48.9 | - / 291.8 | - / 30.6 | 187.6 / 299.3 | 342.3 / 618.3 | 124.1 / 179.0 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.188 / 0.256 | 0.292 / 0.384 | 0.142 / 0.186 | 0.072 / 0.170 | 0.148 / 0.399 | 0.044 / 0.096 |
| hold_rising | D vs CLK | -0.030 / -0.114 | -0.050 / -0.146 | -0.022 / -0.092 | -0.047 / -0.086 | -0.106 / -0.205 | -0.027 / -0.054 |
| recovery_rising | RESET_B vs CLK | -0.126 / - | -0.190 / - | -0.086 / - | 0.064 / - | 0.108 / - | 0.044 / - |
| removal_rising | RESET_B vs CLK | 0.192 / - | 0.270 / - | 0.148 / - | -0.038 / - | -0.049 / - | -0.027 / - |
| recovery_rising | SET_B vs CLK | 0.092 / - | 0.164 / - | 0.056 / - | -0.040 / - | -0.079 / - | -0.025 / - |
| removal_rising | SET_B vs CLK | -0.018 / - | -0.026 / - | -0.012 / - | 0.117 / - | 0.236 / - | 0.074 / - |
| min_pulse_width (high / low) | CLK, RESET_B, SET_B | 0.142 / 0.208, - / 0.120, - / 0.196 | 0.224 / 0.318, - / 0.164, - / 0.264 | 0.098 / 0.156, - / 0.098, - / 0.156 | 0.209 / 0.270, - / 0.218, - / 0.252 | 0.435 / 0.342, - / 0.438, - / 0.530 | 0.082 / 0.108, - / 0.130, - / 0.142 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 1.4280 | 2.7480 | 0.0113 | 0.0161 |
| ss_100C_1v60 | 8.5380 | 15.6900 | 15.3885 | 27.3539 |
| ff_n40C_1v95 | 0.2759 | 0.6293 | 0.0170 | 0.0327 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
