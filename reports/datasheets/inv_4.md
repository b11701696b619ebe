# pollen_sc__inv_4

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__inv_4`. Width 6 sites (2.88 um), area 9.5904 um^2 (kit: 6.256 um^2).

## Function

```verilog
  assign Y = ~A;
```

## Pins

| pin | direction | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---|---:|---:|---:|
| A | input | 10.61 | 10.44 | 9.00 |
| Y | output ((!A)) | | | |

## Layout

![pollen_sc__inv_4 layout](img/pollen_sc__inv_4.png)

## Timing and energy at the typical point

| corner | arc | slew / load | delay r/f (ps) | transition r/f (ps) | energy r/f (fJ) | kit delay r/f (ps) |
|---|---|---|---:|---:|---:|---:|
| tt_025C_1v80 | A->Y | 0.0531 ns / 5.2 fF | 43.8 / 33.1 | 30.2 / 19.8 | 35.96 / -16.17 | 47.5 / 28.4 |
| ss_100C_1v60 | A->Y | 0.0531 ns / 5.2 fF | 51.0 / 44.3 | 34.8 / 22.7 | 28.98 / -12.35 | 64.2 / 46.2 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0138 | 2.0310 | 0.0015 | 0.0074 |
| ss_100C_1v60 | 0.0317 | 11.2900 | 2.8763 | 9.3245 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
