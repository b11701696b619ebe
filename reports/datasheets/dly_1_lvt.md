# pollen_sc__dly_1_lvt

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__clkdlybuf4s50_1`. Width 10 sites (4.8 um), area 15.984 um^2 (kit: 10.010 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dly_1_lvt layout](img/pollen_sc__dly_1_lvt.png)

## Function

```verilog
  assign X = A;
```

## Pins (outputs, Liberty function: X = A)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 3.04 | 2.90 | 3.17 | 2.17 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.4 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| A->X | combinational | 329.8 / 189.4 | 64.0 / 31.2 | 29.49 / 29.45 | 525.1 / 272.9 | 95.9 / 44.5 | 226.5 / 141.2 | 45.7 / 23.9 | 474.4 / 424.6 | 792.8 / 705.5 | 320.6 / 286.3 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 5.7600 | 9.9900 | 0.0034 | 0.0044 |
| ss_100C_1v60 | 16.3000 | 27.6200 | 4.2749 | 5.0823 |
| ff_n40C_1v95 | 1.9360 | 3.5300 | 0.0064 | 0.0064 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
