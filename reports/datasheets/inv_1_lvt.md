# pollen_sc__inv_1_lvt

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__inv_1`. Width 4 sites (1.92 um), area 6.3936 um^2 (kit: 3.754 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__inv_1_lvt layout](img/pollen_sc__inv_1_lvt.png)

## Function

```verilog
  assign Y = ~A;
```

## Pins (outputs, Liberty function: Y = (!A))

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 6.32 | 6.17 | 6.65 | 2.30 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.56 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| A->Y | combinational | 44.5 / 41.4 | 38.4 / 22.8 | 26.79 / -15.25 | 56.1 / 55.4 | 47.4 / 30.0 | 35.7 / 32.3 | 33.2 / 20.6 | 56.6 / 41.0 | 76.7 / 64.7 | 46.0 / 26.4 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0036 | 10.8200 | 0.0002 | 0.0105 |
| ss_100C_1v60 | 0.0283 | 31.1900 | 0.4081 | 7.6447 |
| ff_n40C_1v95 | 0.0003 | 3.6110 | 0.0000 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
