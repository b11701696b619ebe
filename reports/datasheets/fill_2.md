# pollen_sc__fill_2

Kind: fill. Kit's nearest cell: `sky130_fd_sc_hd__fill_2`. Width 2 sites (0.96 um), area 3.1968 um^2 (kit: - um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__fill_2 layout](img/pollen_sc__fill_2.png)

## Function

```verilog
(no logic function: physical-only cell)
```

## Pins

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0000 | 0.0000 | - | - |
| ss_100C_1v60 | 0.0000 | 0.0000 | - | - |
| ff_n40C_1v95 | 0.0000 | 0.0000 | - | - |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
