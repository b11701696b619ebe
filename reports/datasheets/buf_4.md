# pollen_sc__buf_4

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__buf_4`. Width 8 sites (3.84 um), area 12.7872 um^2 (kit: 7.507 um^2).
Layout: ![pollen_sc__buf_4 layout](img/pollen_sc__buf_4.png)

## Function

```verilog
  assign X = A;
```

## Pins (outputs, Liberty function: X = A)

| input | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---:|---:|---:|
| A | 2.73 | 2.69 | 2.40 |

## Timing and energy at the typical point

Input slew 0.0531 ns, load 5.2 fF (both corners and the kit). Values rise / fall in ps (delay, transition) and fJ (internal energy); '-': no such edge (a domino output rises only on evaluation or sleep entry and falls only at precharge).

| arc | type | tt delay | tt transition | tt energy | ss delay | ss transition | kit tt delay | kit ss delay |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| A->X | combinational | 98.8 / 126.4 | 33.2 / 31.2 | 32.42 / 22.75 | 135.3 / 168.1 | 44.8 / 42.1 | 100.7 / 133.5 | 175.5 / 229.6 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.5214 | 2.0340 | 0.0042 | 0.0055 |
| ss_100C_1v60 | 2.8570 | 11.3000 | 6.0856 | 7.7954 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
