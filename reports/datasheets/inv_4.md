# pollen_sc__inv_4

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__inv_4`. Width 5 sites (2.4 um), area 7.992 um^2 (kit: 6.256 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__inv_4 layout](img/pollen_sc__inv_4.png)

## Function

```verilog
  assign Y = ~A;
```

## Pins (outputs, Liberty function: Y = (!A))

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 9.66 | 9.28 | 9.99 | 9.00 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 5.2 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| A->Y | combinational | 38.1 / 38.0 | 27.1 / 22.3 | 37.70 / -18.25 | 45.0 / 51.4 | 29.5 / 27.7 | 33.5 / 27.7 | 26.2 / 21.3 | 47.5 / 28.4 | 64.2 / 46.2 | 38.8 / 15.8 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0004 | 2.1850 | 0.0015 | 0.0074 |
| ss_100C_1v60 | 0.0069 | 11.3900 | 2.8763 | 9.3245 |
| ff_n40C_1v95 | 0.0000 | 0.5469 | 0.0001 | 0.0248 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
