# pollen_sc__dffsr_2

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfbbp_1`. Width 27 sites (12.96 um), area 43.1568 um^2 (kit: 32.531 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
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
| CLK | 7.62 | 7.51 | 7.74 | 1.79 |
| D | 3.04 | 3.00 | 3.07 | 1.59 |
| RESET_B | 6.39 | 6.25 | 6.49 | 1.60 |
| SET_B | 5.32 | 5.22 | 5.40 | 3.44 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.48 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 284.6 / 214.8 | 56.8 / 40.7 | 59.74 / 48.70 | 421.2 / 306.2 | 74.5 / 55.0 | 210.2 / 165.0 | 48.5 / 34.4 | 501.3 / 436.1 | 947.2 / 879.2 | 326.0 / 271.4 |
| RESET_B->Q | clear | - / 143.3 | - / 40.7 | - / - | - / 187.8 | - / 52.4 | - / 118.7 | - / 35.5 | - / 331.6 | - / 634.5 | - / 213.2 |
| SET_B->Q | preset | 330.7 / - | 55.6 / - | - / - | 458.0 / - | 72.5 / - | 259.0 / - | 46.1 / - | 368.7 / 231.6 | 741.0 / 456.0 | 227.5 / 145.9 |
| CLK->Q_N | rising_edge | 264.7 / 322.9 | 46.3 / 30.5 | - / - | 373.5 / 480.8 | 58.2 / 42.3 | 207.1 / 236.7 | 40.2 / 25.1 | 391.8 / 437.8 | 766.6 / 839.4 | 249.1 / 280.3 |
| RESET_B->Q_N | preset | 193.4 / - | 46.2 / - | - / - | 255.3 / - | 57.7 / - | 162.0 / - | 40.0 / - | 287.6 / - | 521.5 / - | 191.3 / - |
| SET_B->Q_N | clear | - / 368.1 | - / 30.9 | - / - | - / 516.9 | - / 42.1 | - / 285.6 | - / 26.1 | 187.6 / 299.3 | 342.3 / 618.3 | 124.1 / 179.0 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.188 / 0.254 | 0.290 / 0.382 | 0.142 / 0.184 | 0.072 / 0.170 | 0.148 / 0.399 | 0.044 / 0.096 |
| hold_rising | D vs CLK | -0.030 / -0.112 | -0.050 / -0.146 | -0.022 / -0.090 | -0.047 / -0.086 | -0.106 / -0.205 | -0.027 / -0.054 |
| recovery_rising | RESET_B vs CLK | -0.124 / - | -0.186 / - | -0.086 / - | 0.064 / - | 0.108 / - | 0.044 / - |
| removal_rising | RESET_B vs CLK | 0.192 / - | 0.268 / - | 0.146 / - | -0.038 / - | -0.049 / - | -0.027 / - |
| recovery_rising | SET_B vs CLK | 0.092 / - | 0.162 / - | 0.056 / - | -0.040 / - | -0.079 / - | -0.025 / - |
| removal_rising | SET_B vs CLK | -0.018 / - | -0.026 / - | -0.012 / - | 0.117 / - | 0.236 / - | 0.074 / - |
| min_pulse_width (high / low) | CLK, RESET_B, SET_B | 0.156 / 0.206, - / 0.142, - / 0.208 | 0.242 / 0.318, - / 0.190, - / 0.278 | 0.110 / 0.156, - / 0.116, - / 0.166 | 0.209 / 0.270, - / 0.218, - / 0.252 | 0.435 / 0.342, - / 0.438, - / 0.530 | 0.082 / 0.108, - / 0.130, - / 0.142 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 1.6080 | 2.7490 | 0.0113 | 0.0161 |
| ss_100C_1v60 | 8.5420 | 15.7000 | 15.3885 | 27.3539 |
| ff_n40C_1v95 | 0.3931 | 0.6293 | 0.0170 | 0.0327 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
