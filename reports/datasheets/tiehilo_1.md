# pollen_sc__tiehilo_1

Kind: tie. Kit's nearest cell: `sky130_fd_sc_hd__conb_1`. Width 4 sites (1.92 um), area 6.3936 um^2 (kit: 3.754 um^2). Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95.
Layout: ![pollen_sc__tiehilo_1 layout](img/pollen_sc__tiehilo_1.png)

## Function

```verilog
  assign HI = 1'b1;
  assign LO = 1'b0;
```

## Pins (outputs, Liberty function: HI = 1; LO = 0)

| input | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit tt (fF) |
|---|---:|---:|---:|---:|

## Leakage (nW, over input states)

| corner | min | max | kit min | kit max |
|---|---:|---:|---:|---:|
| tt_025C_1v80 | 0.0000 | 0.0000 | - | - |
| ss_100C_1v60 | 0.0000 | 0.0000 | - | - |
| ff_n40C_1v95 | 0.0000 | 0.0000 | - | - |

Source: views/lib (ngspice on the Magic R+C extraction); kit: sky130_fd_sc_hd Liberty at the same slew and load.
