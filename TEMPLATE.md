# The pollen_sc cell template

One definition, in code: `pollen_audit/flow/template.py`. Every generator of the proving library (stick
converter, in-cell router, LEF writer, abutment array, OpenROAD platform and its tech LEF) reads it; the
kit's rule values and layer numbers it uses come from `pollen_audit/sky130.py`, so no layer number, pitch
or rule value is typed a second time. The checks that take any library do not read this template: they
are given our tech LEF (`build/lef/pollen_sc.tlef`, generated from it) and tap pitch like any library's. This page explains each choice and the kit rule it meets. Rule ids are those
of the SkyWater SKY130 rules as named in `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc`
and in Magic's `sky130A.tech`.

## Row and site

| item | value | why |
|---|---|---|
| row height | 3.33 um | 9 horizontal met1 tracks of 0.37 um (the height of SkyWater's hs/ms rows) |
| site | `pollen_site`, 0.48 x 3.33 um, `SYMMETRY Y` | one vertical track (met2 pitch 0.48) per site |
| grid | 0.005 um | x.1b off-grid rules; every stick coordinate is checked on it |
| cell names | `pollen_sc__<function>_<drive>` (`pollen_sc__inv_1`) | no kit cell name is used |
| boundary | PR boundary 235/4 from Magic's `FIXED_BBOX` (0, 0, width, 3.33); `areaid.standardc` 81/4 over the same box on every cell (Magic mask hint `STDCELL`) | the kit's standard-cell marker; widths are whole sites |

## Power rails

| item | value | rule |
|---|---|---|
| met1 rail | 0.48 um wide, centred on the row edge (0.24 inside the cell), VGND at y = 0, VPWR at y = 3.33 | m1.1; rails of flipped rows overlap exactly |
| li1 under the rail | 0.17 um wide, centred on the row edge | li.1 |
| rail mcons | 0.17 um cuts at every site centre (x = 0.24 + 0.48 k) | ct.1, ct.2 (0.31 um between cuts of adjacent cells), m1.4/m1.5 (rail encloses by 0.155 um) |
| pins | VPWR and VGND are the met1 rails (`USE POWER/GROUND`, `abutment` ports); VPB (nwell) and VNB (substrate) are body pins of cells without taps | |

## Routing tracks and pins

| layer | direction | pitch | offset |
|---|---|---|---|
| li1 | vertical | 0.48 | 0.24 |
| met1 | horizontal | 0.37 | 0.185 |
| met2 | vertical | 0.48 | 0.24 |
| met3 | horizontal | 0.74 | 0.37 |
| met4 | vertical | 0.96 | 0.48 |
| met5 | horizontal | 3.33 | 1.665 |

Signal pins are li1 shapes (pin layer `li1`, as the kit's). Met1 tracks 0 and 8 (y = 0.185 and 3.145) lie
under the rails, so tracks 1-7 (y = 0.555 ... 2.775) are free over a cell. A pin must cover at least two
access points: intersections of a free met1 track with a vertical track x = 0.24 + 0.48 k where an mcon
(0.17 um) fits inside the pin. In practice a pin is a vertical li1 bar on a site centre spanning y = 1.13-1.85
(tracks 1.295 and 1.665) or a horizontal bar spanning two site centres. Pins stay clear of the li1 rails by
li.3 (y between 0.255 and 3.075).

## Devices, wells and implants

| item | value | rule |
|---|---|---|
| diffusion and taps | at least 0.135 um from every cell edge | difftap.3 (0.27 um) holds for any abutment, flipped or not |
| n-diffusion | bottom at y = 0.30, top at most 1.21 | li1 over its first licon clears the li1 rail by li.3; difftap.9 (0.34 to nwell) |
| p-diffusion | top at y = 3.03, bottom at least 1.73 | mirror of the above; difftap.8 (nwell encloses pdiff by 0.18) |
| nwell | from y = 1.55 to 3.52 (0.19 past the row top), and 0.19 past the left and right edges | nwell.1 (a lone 1-site cell is 0.86 wide), nwell.2a (neighbours overlap, no notch); flipped rows overlap over the shared VPWR rail |
| implant bands | lower band (y 0-1.55) n+ (`nsdm` 93/44), upper band (1.55-3.33) p+ (`psdm` 94/20), each over the full cell width (Magic mask hints), on every cell, fill cells included | nsdm/psdm.1-2 (0.38): abutting bands merge; psdm.5a (enclosure 0.125) |
| tap cell implants | 3 sites: a 0.38 um ring that matches the bands (n+ at the bottom and lower sides, p+ at the top and upper sides), p+ over the p-tap and n+ over the n-tap inside | every cell's boundary carries the same implant profile, so no placement (side by side at any offset, alternate rows, four cells at a corner) leaves an implant touching itself corner to corner (nsdm/psdm.1-2; `pollen-audit abut`'s corner check) |
| gates | L >= 0.15 (poly.1a), poly endcap 0.13 past diffusion (poly.8), source/drain 0.25 past the gate (poly.7), gate to licon 0.055 (licon.11) | |
| poly contacts | 0.17 cut, poly pad 0.05/0.08 (licon.8/8a), li1 pad 0.08 on two sides (li.5), >= 0.19 from diffusion (licon.14) and 0.235 from p-diffusion (Magic licon.9 + psdm.5a); at least 0.32 from a cell edge so that npc (grown 0.1 round the cut) keeps npc.2 (0.27) to a neighbour's | |
| diffusion contacts | as many 0.17 cuts as fit at 0.34 pitch (licon.2) with 0.04/0.06 enclosure (licon.5a/5c) | the yield check's "room for a second cut" |
| devices | static logic: `sky130_fd_pr__nfet_01v8` / `pfet_01v8`; domino cells add `nfet_01v8_lvt` (lvtn 125/44), `pfet_01v8_hvt` (hvtp 78/44) as the domino issue fixes | |

## Taps and latch-up

The library has no tap inside logic cells. `pollen_sc__welltap` (2 sites) ties the p-substrate to VGND
and the nwell to VPWR. LU.2/LU.3: every diffusion within 15 um of a tap of its well. Taps are placed in
aligned columns every `TAP_SPACING` = 26.88 um (56 sites), so no diffusion is more than
26.88 / 2 + 0.96 < 15 um from a tap (the row's first column starts at x = 0). The abutment array and the
OpenROAD platform place taps that way; the abutment check verifies the reach.

## Placement rules a user must keep

- Rows alternate unflipped / flipped about X (shared rails). Any cell may also be mirrored about Y.
- Tap cells anywhere: their boundary looks like any other cell's (a routed block's DRC found a four-cell
  corner where a filler without implants sat diagonal to another; fill and tap cells now carry the bands).
