# pollen_sc__inv_1

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__inv_1`. Width 3 sites (1.44 um), area 4.7952 um^2 (kit: 3.754 um^2).
Layout: ![pollen_sc__inv_1 layout](img/pollen_sc__inv_1.png)

## Function

```verilog
  assign Y = ~A;
```

## Pins (outputs, Liberty function: Y = (!A))

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A | 2.87 | 2.83 | 2.30 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.56 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| A->Y | combinational | 58.7 / 43.3 | 49.8 / 28.7 | 13.99 / -6.89 | 70.8 / 57.6 | 61.9 / 39.0 | 56.6 / 41.0 | 76.7 / 64.7 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0034 | 0.5076 | 0.0002 | 0.0105 |
| ss_100C_1v60 | 0.0094 | 2.8250 | 0.4081 | 7.6447 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
