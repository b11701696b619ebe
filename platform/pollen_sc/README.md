# pollen_sc: an OpenROAD-flow-scripts platform of our own

Used by `make block` (`pollen-audit block`, `pollen_audit/flow/block.py`) to place and route `block/pollen_block.v`.

| file | what |
|---|---|
| `config.mk` | the platform: views, tie/buffer/tap/fill cells, routing layers (met1..met4), KLayout tech for the GDS merge |
| `generate.py` | writes the runtime files into `$(POLLEN_GEN)` (`build/block/platform`) from `pollen_audit/flow/template.py` |
| `pdn.tcl` | VPWR/VGND (VPB/VNB tied to them); met1 followpins on the cells' rails (template rail width), met4 straps every 28 met4 tracks, the block's power pins on met4 |
| `tapcell.tcl` | `pollen_sc__welltap` in aligned columns every `TAP_SPACING` (26.88 um) from each row's start, plus one at a row's end when the last column is more than half a pitch away (TEMPLATE.md, LU.2/LU.3) |
| `setRC.tcl`, `fastroute.tcl` | wire RC from the tech LEF's per-layer values; routing layers from config.mk |

Generated at run time (never committed), from `template.py` and the sign-off build:

- `pollen_sc_tech.lef`: the kit's sky130 layers and vias (`$PDK_ROOT/.../sky130_fd_sc_hd__nom.tlef`) with the kit's
  sites replaced by `pollen_site` (0.48 x 3.33) and every routing layer's DIRECTION/PITCH/OFFSET from `TRACKS`;
- `make_tracks.tcl`: `TRACKS` (li1/met2 vertical 0.48 at 0.24, met1 horizontal 0.37 at 0.185, ...); across the
  preferred direction li1/met2 take met1's grid and met1 takes met2's, so vias land on both;
- `generated.mk`: `PLACE_SITE`, tap pitch, rail width, met4 pitch;
- snapshots of `build/lef/pollen_sc.lef` (without its SITE; power pins INOUT, see below), `build/gds/pollen_sc.gds`
  and the Liberty (views/lib, plus a stub for cells views/lib lacks, reported as errors);
- `pollen_sc.lyt` / `.lyp` and `rcx_patterns.rules`: runtime copies of the flow's sky130 KLayout technology and
  OpenRCX rules (same metal stack).

## Block settings (block/config.mk)

`SYNTH_ARGS=-noabc` (structural netlist), `GPL_TIMING_DRIVEN=0` and `REMOVE_ABC_BUFFERS=0` (keep the block's own
buffers), `DONT_BUFFER_PORTS=1`, and `CTS_ARGS ... -clk_nets clk`: TritonCTS otherwise follows the clock through the
dominoes' CLK->X arcs and builds clock trees on the domino outputs (data). The SDC stops clock propagation at
the domino outputs (`set_sense -type clock -stop_propagation`); OpenSTA still times the clock-as-data
evaluation path (docs/domino-sta.md). The clock is 6 ns (`block/constraint.sdc`): the dominoes evaluate in its
low half, and at ss_100C_1v60 the worst half-cycle path (dand4_1_lvt CLK->X, dao22_1, dffr_2 setup) takes 2.88 ns.

## Reproduce

```
make block                   # sign-off build (GDS, LEF) + pollen-audit block -> reports/block.md/.json
make block BLOCK_CORES=2     # as CI would
.venv/bin/pollen-audit block --skip-flow    # re-run DRC/LVS/STA on the last flow results
```
