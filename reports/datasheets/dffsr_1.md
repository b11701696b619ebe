# pollen_sc__dffsr_1

Kind: seq. Kit's nearest cell: `sky130_fd_sc_hd__dfbbp_1`. Width 27 sites (12.96 um), area 43.1568 um^2 (kit: 32.531 um^2).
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

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| CLK | 6.45 | 6.37 | 1.79 |
| D | 8.19 | 8.23 | 1.59 |
| RESET_B | 5.70 | 5.63 | 1.60 |
| SET_B | 4.90 | 4.86 | 3.44 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.48 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| CLK->Q | rising_edge | 518.3 / 291.7 | 170.4 / 77.8 | 36.86 / 27.25 | 828.7 / 471.3 | 230.9 / 119.5 | 501.3 / 436.1 | 947.2 / 879.2 |
| RESET_B->Q | clear | - / 191.6 | - / 76.6 | - / - | - / 281.6 | - / 116.8 | - / 331.6 | - / 634.5 |
| SET_B->Q | preset | 481.6 / - | 167.9 / - | - / - | 721.8 / - | 226.6 / - | 368.7 / 231.6 | 741.0 / 456.0 |
| CLK->Q_N | rising_edge | 405.1 / 601.8 | 108.3 / 68.3 | - / - | 637.8 / 976.6 | 149.4 / 103.7 | 391.8 / 437.8 | 766.6 / 839.4 |
| RESET_B->Q_N | preset | 305.0 / - | 108.2 / - | - / - | 447.9 / - | 148.9 / - | 287.6 / - | 521.5 / - |
| SET_B->Q_N | clear | - / 565.2 | - / 68.4 | - / - | - / 869.6 | - / 103.4 | 187.6 / 299.3 | 342.3 / 618.3 |

## Constraints (ns, at the fastest related and constrained slews; rise / fall of the constrained pin)

| check | pin vs related | tt | ss | kit tt | kit ss |
|---|---|---:|---:|---:|---:|
| setup_rising | D vs CLK | 0.159 / 0.096 | 0.238 / 0.156 | 0.072 / 0.170 | 0.148 / 0.399 |
| hold_rising | D vs CLK | 0.005 / 0.014 | 0.003 / 0.017 | -0.047 / -0.086 | -0.106 / -0.205 |
| recovery_rising | RESET_B vs CLK | 0.030 / - | 0.050 / - | 0.064 / - | 0.108 / - |
| removal_rising | RESET_B vs CLK | -0.016 / - | -0.023 / - | -0.038 / - | -0.049 / - |
| recovery_rising | SET_B vs CLK | -0.051 / - | -0.074 / - | -0.040 / - | -0.079 / - |
| removal_rising | SET_B vs CLK | 0.197 / - | 0.299 / - | 0.117 / - | 0.236 / - |
| min_pulse_width (high / low) | CLK, RESET_B, SET_B | 0.236 / 0.189, - / 0.157, - / 0.252 | 0.407 / 0.275, - / 0.231, - / 0.368 | 0.209 / 0.270, - / 0.218, - / 0.252 | 0.435 / 0.342, - / 0.438, - / 0.530 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.1350 | 3.0470 | 0.0113 | 0.0161 |
| ss_100C_1v60 | 0.9333 | 3.4280 | 15.3885 | 27.3539 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
