# pollen_sc__buf_4

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__buf_4`. Width 7 sites (3.36 um), area 11.1888 um^2 (kit: 7.507 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__buf_4 layout](img/pollen_sc__buf_4.png)

## Function

```verilog
  assign X = A;
```

## Pins (outputs, Liberty function: X = A)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 5.04 | 4.81 | 5.16 | 2.40 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 5.2 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| A->X | combinational | 80.8 / 81.4 | 29.6 / 23.7 | 25.78 / 25.18 | 110.1 / 106.0 | 38.8 / 34.1 | 63.9 / 66.9 | 25.4 / 18.5 | 100.7 / 133.5 | 175.5 / 229.6 | 69.8 / 92.7 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 1.0930 | 1.6390 | 0.0042 | 0.0055 |
| ss_100C_1v60 | 5.7110 | 8.5470 | 6.0856 | 7.7954 |
| ff_n40C_1v95 | 0.2735 | 0.4102 | 0.0063 | 0.0248 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
