# pollen_sc__inv_1

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__inv_1`. Width 3 sites (1.44 um), area 4.7952 um^2 (kit: 3.754 um^2).

## Function

```verilog
  assign Y = ~A;
```

## Pins

| pin | direction | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---|---:|---:|---:|
| A | input | 2.87 | 2.83 | 2.30 |
| Y | output ((!A)) | | | |

## Layout

![pollen_sc__inv_1 layout](img/pollen_sc__inv_1.png)

## Timing and energy at the typical point

| corner | arc | slew / load | delay r/f (ps) | transition r/f (ps) | energy r/f (fJ) | kit delay r/f (ps) |
|---|---|---|---:|---:|---:|---:|
| tt_025C_1v80 | A->Y | 0.0531 ns / 3.56 fF | 58.7 / 43.3 | 49.8 / 28.7 | 13.99 / -6.89 | 56.6 / 41.0 |
| ss_100C_1v60 | A->Y | 0.0531 ns / 3.56 fF | 70.8 / 57.6 | 61.9 / 39.0 | 11.31 / -5.23 | 76.7 / 64.7 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0034 | 0.5076 | 0.0002 | 0.0105 |
| ss_100C_1v60 | 0.0094 | 2.8250 | 0.4081 | 7.6447 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
