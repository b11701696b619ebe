# The paper's domino adders (issue 16) on the pollen_sc platform, one style at a time. `pollen-audit adder`
# (make adder) writes the style's netlist (pollen_audit/flow/adder_domino.py) and runs
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/adder/domino.mk ADDER_STYLE=<lvt|dvt|sleep> \
#        ADDER_VERILOG=<generated netlist> POLLEN_GEN=<runtime platform> ADDER_CLK_PERIOD=<ns> WORK_HOME=. finish
# with the work folders under build/adder/<style>/<period>ns (block/adder/README.md).
ADDER_STYLE ?= $(error ADDER_STYLE is not set: run the flow through `pollen-audit adder`)
ADDER_VERILOG ?= $(error ADDER_VERILOG is not set: run the flow through `pollen-audit adder`)
export DESIGN_NAME = adder8_$(ADDER_STYLE)
export DESIGN_NICKNAME = adder8_$(ADDER_STYLE)
export PLATFORM = pollen_sc

POLLEN_REPO ?= $(realpath $(dir $(DESIGN_CONFIG))/../..)
export PLATFORM_DIR = $(POLLEN_REPO)/platform/pollen_sc

export VERILOG_FILES = $(ADDER_VERILOG)
# the period comes from the environment (ADDER_CLK_PERIOD), read by the SDC itself
export SDC_FILE = $(POLLEN_REPO)/block/adder/domino.sdc

# a structural netlist of library cells, as block/config.mk
include $(POLLEN_REPO)/block/structural.mk
# The resizer keeps the domino gates (block/structural.mk: no pin swap, Vt swap, cloning or buffer removal); the
# other styles' domino and delay cells are dont_use (pollen-audit adder gives DONT_USE_CELLS on the make command
# line: the platform's list and those cells), so that no sizing move can turn dand2_1_dvt into dand2_1_lvt.
# CTS on the clock port's net only: the domino clocks clk_pg and clk_s are the generator's own buffers and delay
# elements (clock-delayed domino needs that delay, a balanced tree would remove it)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk
