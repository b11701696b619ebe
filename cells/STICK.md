# Stick diagram format (`cells/<name>/<name>.stick`)

A stick file is the layout source of a cell: topology and centre lines on the template grid, in um.
`pollen_audit/flow/stick.py` turns it into Magic `.mag` (`python -m pollen_audit.flow.stick FILE -o build/mag`),
adding everything the template and the kit's rules fix: gate regions, cut sizes and arrays, enclosures and
pads, rails with their mcons, nwell, implant bands, PR boundary and `areaid.standardc`. The schematic
(`netlist.py`) is a separate source; LVS compares the two.

One statement per line; `#` starts a comment. Coordinates are um from the cell's lower-left corner and
must lie on the 0.005 um grid. Paths are centre lines with flush ends (the end point is the wire's end
edge); corners are filled.

| statement | meaning |
|---|---|
| `cell NAME` | cell name (`pollen_sc__...`) |
| `sites N` | width in sites (0.48 um each) |
| `class CLASS...` | LEF class (default `CORE`; `CORE WELLTAP`, `CORE SPACER`) |
| `diff n\|p X0 X1 Y0 Y1 [fet=DEVICE]` | diffusion strip; where poly crosses it a transistor of DEVICE is formed (default `sky130_fd_pr__nfet_01v8` / `pfet_01v8`; also `_lvt`, `_hvt`) |
| `tap n\|p X0 X1 Y0 Y1` | n-tap (in nwell, to VPWR) or p-tap (to VGND) |
| `poly [w=L] X,Y X,Y ...` | poly centre line (gate length w, default 0.15) |
| `pcont X Y [dir=h] [li=h]` | poly contact with its poly pad (licon.8/8a; 0.08 side vertical unless dir=h) and li1 pad (li.5; vertical unless li=h) |
| `conts n\|p\|ntap\|ptap X [Y0 Y1]` | a column of licon cuts at X on that strip: as many as fit at 0.34 pitch in the strip height less 0.04 (or between Y0 and Y1), with the li1 cover |
| `li [w=W] X,Y X,Y ...` | li1 centre line (width 0.17 unless w) |
| `m1 [w=W] X,Y X,Y ...` | met1 centre line (width 0.14 unless w) |
| `rect li\|m1\|poly X0 Y0 X1 Y1` | a rectangle |
| `mcon X Y [m1=h]` | li1-met1 via with its met1 pad (m1.4/m1.5) |
| `implant n\|p X0 Y0 X1 Y1` | explicit implant rectangle; when any is given, it replaces the full-width bands |
| `pin NAME X0 Y0 X1 Y1 [dir=input\|output\|inout] [layer=li1\|met1]` | pin label box (the shape under it must exist) |

Added by the converter on every cell: met1 rails 0.48 wide and li1 rails 0.17 wide on both row edges
with one mcon per site, nwell from y = 1.55 to 3.52 and 0.19 past both sides, implant bands (n+ below
y = 1.55 unless the band holds a p-tap; p+ above unless it holds an n-tap), `FIXED_BBOX`, `areaid.standardc`,
supply labels VPWR/VGND (and VPB/VNB body labels on cells without taps), LEF class/site/symmetry properties.

Example (`cells/inv_1/inv_1.stick`, drawn by `pollen_audit/flow/sizing.py`; one n finger, two p fingers sharing
their drain, contacted pitch 0.43):

```
cell pollen_sc__inv_1
sites 3
diff p 0.145 1.295 2.03 3.03
diff n 0.575 1.295 0.3 1.05
poly 0.935,0.17 0.935,3.16               # gate 2: the n finger and the second p finger
poly 0.505,1.44 0.505,3.16               # gate 1: first p finger, from the gate bar
poly w=0.27 0.38,1.44 1.01,1.44          # gate bar in the middle band
pcont 0.38 1.44
conts p 0.29 2 2.99                      # p source 1 (clear of the A bar)
conts p 0.72                             # p drain (shared)
...
li 0.72,0.29 0.72,3.04                   # drain column: Y
li 0.24,0.84 0.24,1.75                   # input bar on the x = 0.24 track, over the contact's pad
pin A 0.155 0.84 0.325 1.75 dir=input
pin Y 0.635 1.13 0.805 1.85 dir=output
```

## One diffusion row for many devices (the domino cells)

A row of devices that share diffusion is drawn as overlapping `diff` boxes, each with its own height and
device type: a gate is formed where a poly crosses a box and takes that box's `fet=` type, so a box must
not reach under another box's gate. The domino cells (issue 15) put every nfet in one row this way, e.g.
`cells/dand4_1/dand4_1.stick`: a 0.42 um `nfet_01v8` box (X | output nfet | VGND), a 0.82 um
`nfet_01v8_lvt` box (VGND | CLK D C B A | dyn) and a 0.42 um `nfet_01v8` box (dyn | SLEEP | VGND) that
overlap at the shared contact columns. Rules that set the spacing in such a row: a poly leaving a short box
keeps 0.075 um from the taller box next to it (poly.4); a regular-Vt gate keeps 0.415 um across diffusion
from a low-Vt gate (Magic's lvtn.3b) and 0.36 um otherwise (lvtn.3a); lvt and hvt boxes stop 0.37 um from
the row edge, so that the implant Magic grows 0.18 um round their gates stays 0.19 um off it (lvtn.2 and
hvtp spacing across flipped rows). A gate longer than
0.15 um is a `poly w=L` path over the box (the sleep switch, L 0.40) or a `rect poly` (the lvt pfets,
L 0.35), with a 0.15 um poly to its contact where the wide one would crowd a neighbour. No new statement
was needed for this.
