# The kit's static adder (issue 16): block/adder/adder8.v (Verilog `+`, launch and capture flops) through
# OpenROAD-flow-scripts on the kit's own platforms. `pollen-audit adder-kit` (make adder-kit) runs
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/adder/kit.mk PLATFORM=sky130hs|sky130hd \
#        ADDER_CLK_PERIOD=<ns> WORK_HOME=. finish
# in build/adder-kit/<platform>/<period>ns/orfs.
export DESIGN_NAME = adder8
export PLATFORM ?= sky130hd
export DESIGN_NICKNAME = adder8_kit

POLLEN_REPO ?= $(realpath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(POLLEN_REPO)/block/adder/adder8.v
export SDC_FILE = $(POLLEN_REPO)/block/adder/kit.sdc

# without -noabc, yosys's own abc in `synth` turns the sky130hd adder into a ripple chain of fa cells (seen
# here: -1.80 ns setup WNS at 1.3 ns, against -0.12 ns with -noabc); the flow's timing-driven abc maps the rest
export SYNTH_ARGS = -noabc
export CORE_UTILIZATION ?= 40
export CORE_ASPECT_RATIO ?= 1
export CORE_MARGIN ?= 2
export PLACE_DENSITY ?= 0.60
export TNS_END_PERCENT = 100
# no port buffers: the flops drive the outputs and take the inputs themselves, as in our domino adders
export DONT_BUFFER_PORTS = 1
