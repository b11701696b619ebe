# pollen_sc__dly_1

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__dlygate4sd3_1`. Width 10 sites (4.8 um), area 15.984 um^2 (kit: 10.010 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__dly_1 layout](img/pollen_sc__dly_1.png)

## Function

```verilog
  assign X = A;
```

## Pins (outputs, Liberty function: X = A)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|
| A | 2.67 | 2.58 | 2.72 | 1.64 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 3.38 fF (every corner and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | ff delay | ff transition | kit tt delay | kit ss delay | kit ff delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| A->X | combinational | 528.2 / 386.6 | 109.9 / 43.0 | 28.23 / 26.23 | 783.4 / 577.8 | 154.1 / 63.7 | 378.9 / 279.5 | 81.3 / 31.7 | 543.0 / 556.7 | 1042.5 / 1126.0 | 379.3 / 371.9 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0015 | 0.0035 | 0.0014 | 0.0070 |
| ss_100C_1v60 | 0.0203 | 0.0261 | 4.6566 | 6.7436 |
| ff_n40C_1v95 | 0.0021 | 0.0038 | 0.0208 | 0.0271 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
