# pollen_sc__inv_4

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__inv_4`. Width 6 sites (2.88 um), area 9.5904 um^2 (kit: 6.256 um^2).
Layout: ![pollen_sc__inv_4 layout](img/pollen_sc__inv_4.png)

## Function

```verilog
  assign Y = ~A;
```

## Pins (outputs, Liberty function: Y = (!A))

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A | 10.61 | 10.44 | 9.00 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 5.2 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| A->Y | combinational | 43.8 / 33.1 | 30.2 / 19.8 | 35.96 / -16.17 | 51.0 / 44.3 | 34.8 / 22.7 | 47.5 / 28.4 | 64.2 / 46.2 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0138 | 2.0310 | 0.0015 | 0.0074 |
| ss_100C_1v60 | 0.0317 | 11.2900 | 2.8763 | 9.3245 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
