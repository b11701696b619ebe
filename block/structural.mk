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
