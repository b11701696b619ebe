# pollen_block on the pollen_sc platform: `pollen-audit block` (make block) runs
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk POLLEN_GEN=build/block/platform ...
# with the work folders under build/block/.
export DESIGN_NAME = pollen_block
export DESIGN_NICKNAME = pollen_block
export PLATFORM = pollen_sc

POLLEN_REPO ?= $(realpath $(dir $(DESIGN_CONFIG))/..)
export PLATFORM_DIR = $(POLLEN_REPO)/platform/pollen_sc

export VERILOG_FILES = $(POLLEN_REPO)/block/pollen_block.v
export SDC_FILE = $(POLLEN_REPO)/block/constraint.sdc

include $(POLLEN_REPO)/block/structural.mk
# CTS on the clock port's net only: TritonCTS traces clocks through the dominoes' CLK->X arcs and would build
# trees on the domino outputs (data); the domino clock is clk through inverters (repair_clock_inverters
# clones u_dclk next to its loads).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk
