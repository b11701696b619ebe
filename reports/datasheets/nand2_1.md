# pollen_sc__nand2_1

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__nand2_1`. Width 3 sites (1.44 um), area 4.7952 um^2 (kit: 3.754 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__nand2_1 layout](img/pollen_sc__nand2_1.png)

## Function

```verilog
  assign Y = ~(A & B);
```

## Pins (outputs, Liberty function: Y = (!A&!B) | (!A&B) | (A&!B))

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 2.92 | 2.86 | 3.00 | 2.31 |
| B | 2.87 | 2.77 | 2.98 | 2.32 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.47 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| A->Y | combinational | 61.6 / 57.6 | 49.6 / 40.4 | 19.19 / -6.38 | 73.9 / 86.5 | 61.5 / 64.4 | 55.1 / 42.1 | 45.2 / 29.4 | 61.2 / 50.5 | 88.2 / 96.7 | 49.4 / 31.5 |
| B->Y | combinational | 55.0 / 53.8 | 44.2 / 40.8 | 16.07 / -6.53 | 65.8 / 78.3 | 54.0 / 64.3 | 49.1 / 40.2 | 40.3 / 31.2 | 68.9 / 54.0 | 98.7 / 106.3 | 55.1 / 34.8 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0000 | 1.0920 | 0.0000 | 0.0079 |
| ss_100C_1v60 | 0.0038 | 5.6940 | 0.0414 | 8.0462 |
| ff_n40C_1v95 | 0.0000 | 0.2735 | 0.0000 | 0.0124 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
