# pollen_sc__inv_1

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__inv_1`. Width 3 sites (1.44 um), area 4.7952 um^2 (kit: 3.754 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__inv_1 layout](img/pollen_sc__inv_1.png)

## Function

```verilog
  assign Y = ~A;
```

## Pins (outputs, Liberty function: Y = (!A))

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 4.07 | 3.92 | 4.20 | 2.30 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.56 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| A->Y | combinational | 43.1 / 42.8 | 32.3 / 26.7 | 18.39 / -9.71 | 50.5 / 56.8 | 37.3 / 34.9 | 38.4 / 32.6 | 30.9 / 23.8 | 56.6 / 41.0 | 76.7 / 64.7 | 46.0 / 26.4 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0003 | 1.0090 | 0.0002 | 0.0105 |
| ss_100C_1v60 | 0.0067 | 5.6410 | 0.4081 | 7.6447 |
| ff_n40C_1v95 | 0.0000 | 0.2271 | 0.0000 | 0.0063 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
