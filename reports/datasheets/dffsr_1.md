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
| CLK | 6.46 | 6.36 | 6.51 | 1.79 |
| D | 3.29 | 2.95 | 3.50 | 1.59 |
| RESET_B | 5.64 | 5.53 | 5.73 | 1.60 |
| SET_B | 4.78 | 4.73 | 4.83 | 3.44 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.48 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 518.6 / 291.7 | 170.4 / 77.8 | 40.11 / 28.44 | 828.7 / 471.3 | 230.9 / 119.5 | 353.3 / 203.7 | 135.7 / 57.5 | 501.3 / 436.1 | 947.2 / 879.2 | 326.0 / 271.4 |
| RESET_B->Q | clear | - / 191.6 | - / 76.6 | - / - | - / 281.6 | - / 116.8 | - / 142.3 | - / 58.3 | - / 331.6 | - / 634.5 | - / 213.2 |
| SET_B->Q | preset | 481.6 / - | 167.9 / - | - / - | 721.8 / - | 226.6 / - | 349.5 / - | 133.5 / - | 368.7 / 231.6 | 741.0 / 456.0 | 227.5 / 145.9 |
| CLK->Q_N | rising_edge | 405.2 / 602.1 | 108.3 / 68.2 | - / - | 637.8 / 976.6 | 149.4 / 103.6 | 288.4 / 404.9 | 83.8 / 51.8 | 391.8 / 437.8 | 766.6 / 839.4 | 249.1 / 280.3 |
| RESET_B->Q_N | preset | 305.0 / - | 108.2 / - | - / - | 447.9 / - | 148.9 / - | 226.7 / - | 84.5 / - | 287.6 / - | 521.5 / - | 191.3 / - |
| SET_B->Q_N | clear | - / 565.2 | - / 68.4 | - / - | - / 869.6 | - / 103.4 | - / 401.0 | - / 50.5 | 187.6 / 299.3 | 342.3 / 618.3 | 124.1 / 179.0 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | ff | kit tt | kit ss | kit ff |
|---|---|---:|---:|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.158 / 0.096 | 0.238 / 0.156 | 0.118 / 0.066 | 0.072 / 0.170 | 0.148 / 0.399 | 0.044 / 0.096 |
| hold_rising | D vs CLK | 0.014 / 0.006 | 0.016 / 0.004 | 0.012 / 0.006 | -0.047 / -0.086 | -0.106 / -0.205 | -0.027 / -0.054 |
| recovery_rising | RESET_B vs CLK | 0.030 / - | 0.050 / - | 0.022 / - | 0.064 / - | 0.108 / - | 0.044 / - |
| removal_rising | RESET_B vs CLK | -0.016 / - | -0.024 / - | -0.010 / - | -0.038 / - | -0.049 / - | -0.027 / - |
| recovery_rising | SET_B vs CLK | -0.050 / - | -0.074 / - | -0.038 / - | -0.040 / - | -0.079 / - | -0.025 / - |
| removal_rising | SET_B vs CLK | 0.196 / - | 0.300 / - | 0.140 / - | 0.117 / - | 0.236 / - | 0.074 / - |
| min_pulse_width (high / low) | CLK, RESET_B, SET_B | 0.236 / 0.188, - / 0.156, - / 0.252 | 0.408 / 0.274, - / 0.232, - / 0.368 | 0.150 / 0.138, - / 0.114, - / 0.184 | 0.209 / 0.270, - / 0.218, - / 0.252 | 0.435 / 0.342, - / 0.438, - / 0.530 | 0.082 / 0.108, - / 0.130, - / 0.142 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0561 | 0.1594 | 0.0113 | 0.0161 |
| ss_100C_1v60 | 0.5255 | 1.3560 | 15.3885 | 27.3539 |
| ff_n40C_1v95 | 0.0106 | 0.0330 | 0.0170 | 0.0327 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
