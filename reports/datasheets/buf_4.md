# pollen_sc__buf_4

Kind: logic. Kit's nearest cell: `sky130_fd_sc_hd__buf_4`. Width 8 sites (3.84 um), area 12.7872 um^2 (kit: 7.507 um^2).

## Function

```verilog
  assign X = A;
```

## Pins

| pin | direction | cap tt (fF) | cap ss (fF) | kit tt (fF) |
|---|---|---:|---:|---:|
| A | input | 2.73 | 2.69 | 2.40 |
| X | output (A) | | | |

## Layout

![pollen_sc__buf_4 layout](img/pollen_sc__buf_4.png)

## Timing and energy at the typical point

| corner | arc | slew / load | delay r/f (ps) | transition r/f (ps) | energy r/f (fJ) | kit delay r/f (ps) |
|---|---|---|---:|---:|---:|---:|
| tt_025C_1v80 | A->X | 0.0531 ns / 5.2 fF | 98.8 / 126.4 | 33.2 / 31.2 | 32.42 / 22.75 | 100.7 / 133.5 |
| ss_100C_1v60 | A->X | 0.0531 ns / 5.2 fF | 135.3 / 168.1 | 44.8 / 42.1 | 26.25 / 18.02 | 175.5 / 229.6 |

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.5214 | 2.0340 | 0.0042 | 0.0055 |
| ss_100C_1v60 | 2.8570 | 11.3000 | 6.0856 | 7.7954 |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
