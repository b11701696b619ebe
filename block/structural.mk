# Shared by the designs of our platform that are structural netlists of library cells (block/config.mk,
# block/adder/domino.mk): nothing for abc to restructure, and the design's own buffers kept.
export SYNTH_ARGS = -noabc
export CORE_UTILIZATION ?= 35
export CORE_ASPECT_RATIO ?= 1
export CORE_MARGIN ?= 2
export PLACE_DENSITY ?= 0.50
export TNS_END_PERCENT = 100
# keep the design's own buffers (remove_buffers would take out the sleep fan-out buffer)
export GPL_TIMING_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 0
export DONT_BUFFER_PORTS = 1
# The resizer must not change the domino gates or the delay elements (the adders and pollen_block alike): no pin
# swap (it takes a domino gate's CLK for a data input: the Liberty function (A & B) & CLK is symmetric in them;
# seen on an adder: u_g0 routed with CLK on ra[0] and A on clk_pg, which DRC, LVS and STA passed and the function
# test in random order failed), no Vt swap, cloning or buffer removal. floorplan.tcl's own move sequence:
# domino_keep.tcl.
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_VT_SWAP = 1
export SKIP_CRIT_VT_SWAP = 1
export SKIP_BUFFER_REMOVAL = 1
export PRE_FLOORPLAN_TCL = $(POLLEN_REPO)/block/domino_keep.tcl
