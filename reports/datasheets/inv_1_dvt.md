# pollen_sc__inv_1_dvt

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__inv_1`. Width 3 sites (1.44 um), area 4.7952 um^2 (kit: 3.754 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__inv_1_dvt layout](img/pollen_sc__inv_1_dvt.png)

## Function

```verilog
  assign Y = ~A;
```

## Pins (outputs, Liberty function: Y = (!A))

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 3.82 | 3.67 | 3.96 | 2.30 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.56 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| A->Y | combinational | 53.2 / 36.0 | 35.2 / 25.6 | 17.51 / -8.83 | 66.2 / 49.4 | 45.2 / 31.6 | 47.0 / 26.4 | 32.9 / 23.5 | 56.6 / 41.0 | 76.7 / 64.7 | 46.0 / 26.4 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0036 | 0.0054 | 0.0002 | 0.0105 |
| ss_100C_1v60 | 0.0032 | 0.0277 | 0.4081 | 7.6447 |
| ff_n40C_1v95 | 0.0003 | 0.0189 | 0.0000 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
