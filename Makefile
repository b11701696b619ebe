# pollen-audit: `make audit` builds and audits the whole library, `make test` runs the test suite.
SHELL := /bin/bash
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
HDL_VENV := .venv-hdl21
PY := $(VENV)/bin/python
AUDIT := $(VENV)/bin/pollen-audit
GDS := build/gds/pollen_sc.gds
LEF := build/lef/pollen_sc.lef
TLEF := build/lef/pollen_sc.tlef
# our template's tap pitch and tech LEF, for the checks that take any library (they learn them from options)
TAP_SPACING = $(shell $(PY) -c 'from pollen_audit.flow import template as T; print(T.TAP_SPACING)')
JOBS ?= $(shell nproc)
export JOBS
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
export PDK_ROOT

.PHONY: setup audit audit-kit test test-full clean release targets

setup: $(VENV)/.done $(HDL_VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

$(HDL_VENV)/.done:
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install -q --upgrade pip
	$(HDL_VENV)/bin/pip install -q sky130-hdl21
	touch $@

# Sign-off first (it builds GDS and LEF from the sources), then the QA checks on what it built.
# Each check writes reports/<check>.md and .json; a check's findings do not stop the others.
audit: setup
	@mkdir -p reports
	@start=$$(date +%s); status=0; \
	$(AUDIT) signoff --jobs $(JOBS) || status=1; \
	$(AUDIT) yield --gds $(GDS) --lef $(LEF) || status=1; \
	$(AUDIT) abut --gds $(GDS) --lef $(LEF) --tap-spacing $(TAP_SPACING) || status=1; \
	$(AUDIT) lefgds --gds $(GDS) --lef $(LEF) --verilog views/verilog/pollen_sc.v --liberty views/lib/*.lib || status=1; \
	$(AUDIT) pinaccess --lef $(LEF) --tlef $(TLEF) || status=1; \
	$(AUDIT) unique --gds $(GDS) || status=1; \
	$(AUDIT) views-check --gds $(GDS) --lef $(LEF) --liberty views/lib/*.lib --verilog views/verilog/pollen_sc.v || status=1; \
	$(AUDIT) margins || status=1; \
	$(MAKE) --no-print-directory views || status=1; \
	$(MAKE) --no-print-directory block || status=1; \
	$(MAKE) --no-print-directory adder-kit || status=1; \
	$(MAKE) --no-print-directory adder || status=1; \
	$(AUDIT) targets --record make_audit $$(( $$(date +%s) - start )) --cores $(JOBS) || true; \
	exit $$status

# Every applicable check on SkyWater's whole libraries, report only (a finding is information, not a
# failure; bad input or a crashed tool still stops the run): reports/kit/<library>/<check>.md and .json, then
# reports/kit/README.md (pollen-audit kit-report: counts, and the defects reviewed by hand in defects.toml).
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_TLEF := $(HD)/techlef/sky130_fd_sc_hd__nom.tlef
HDLL := $(PDK_ROOT)/sky130_fd_sc_hdll
HS = $(FLOW_HOME)/platforms/sky130hs
KIT_OUT := reports/kit
KIT_RUN = $(AUDIT) $(1) --report-only --out $(KIT_OUT)/$(2)
.PHONY: audit-kit audit-kit-hd audit-kit-hdll audit-kit-hs
audit-kit: setup
	$(MAKE) --no-print-directory -j3 audit-kit-hd audit-kit-hdll audit-kit-hs
	$(AUDIT) kit-report --dir $(KIT_OUT) --out build/kit-report

audit-kit-hd: setup
	$(call KIT_RUN,yield,hd) --gds $(HD)/gds/sky130_fd_sc_hd.gds --lef $(HD)/lef/sky130_fd_sc_hd.lef --jobs $(JOBS)
	$(call KIT_RUN,lefgds,hd) --gds $(HD)/gds/sky130_fd_sc_hd.gds --lef $(HD)/lef/sky130_fd_sc_hd.lef \
	  --verilog $(HD)/verilog/sky130_fd_sc_hd.v --liberty $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(call KIT_RUN,abut,hd) --gds $(HD)/gds/sky130_fd_sc_hd.gds --lef $(HD)/lef/sky130_fd_sc_hd.lef --tlef $(HD_TLEF) \
	  --tapcell $(FLOW_HOME)/platforms/sky130hd/tapcell.tcl
	$(call KIT_RUN,pinaccess,hd) --lef $(HD)/lef/sky130_fd_sc_hd.lef --tlef $(HD_TLEF) --openroad --jobs $(JOBS)
	$(call KIT_RUN,views-check,hd) --gds $(HD)/gds/sky130_fd_sc_hd.gds --lef $(HD)/lef/sky130_fd_sc_hd.lef \
	  $(HD)/lef/sky130_ef_sc_hd.lef \
	  --liberty $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(HD)/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
	  $(HD)/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib --verilog $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v \
	  --cdl $(HD)/cdl/sky130_fd_sc_hd.cdl --jobs $(JOBS)

audit-kit-hdll: setup
	$(call KIT_RUN,yield,hdll) --gds $(HDLL)/gds/sky130_fd_sc_hdll.gds --lef $(HDLL)/lef/sky130_fd_sc_hdll_merged.lef --jobs $(JOBS)
	$(call KIT_RUN,lefgds,hdll) --gds $(HDLL)/gds/sky130_fd_sc_hdll.gds --lef $(HDLL)/lef/sky130_fd_sc_hdll_merged.lef \
	  --verilog $(HDLL)/verilog/sky130_fd_sc_hdll.v --liberty $(HDLL)/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz
	$(call KIT_RUN,abut,hdll) --gds $(HDLL)/gds/sky130_fd_sc_hdll.gds --lef $(HDLL)/lef/sky130_fd_sc_hdll_merged.lef \
	  --tlef $(HD_TLEF)
	$(call KIT_RUN,pinaccess,hdll) --lef $(HDLL)/lef/sky130_fd_sc_hdll_merged.lef --tlef $(HD_TLEF) --openroad --jobs $(JOBS)
	$(call KIT_RUN,views-check,hdll) --gds $(HDLL)/gds/sky130_fd_sc_hdll.gds --lef $(HDLL)/lef/sky130_fd_sc_hdll_merged.lef \
	  --liberty $(HDLL)/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz $(HDLL)/nldm/sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz \
	  $(HDLL)/nldm/sky130_fd_sc_hdll__ff_100C_1v95.lib.gz --verilog $(HDLL)/verilog/primitives.v \
	  $(HDLL)/verilog/sky130_fd_sc_hdll.v --cdl $(HDLL)/cdl/sky130_fd_sc_hdll.cdl --jobs $(JOBS)

audit-kit-hs: setup
	$(call KIT_RUN,yield,hs) --gds $(HS)/gds/sky130_fd_sc_hs.gds --lef $(HS)/lef/sky130_fd_sc_hs_merged.lef --jobs $(JOBS)
	$(call KIT_RUN,lefgds,hs) --gds $(HS)/gds/sky130_fd_sc_hs.gds --lef $(HS)/lef/sky130_fd_sc_hs_merged.lef \
	  --liberty $(HS)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
	$(call KIT_RUN,abut,hs) --gds $(HS)/gds/sky130_fd_sc_hs.gds --lef $(HS)/lef/sky130_fd_sc_hs_merged.lef \
	  --tlef $(HS)/lef/sky130_fd_sc_hs.tlef --tapcell $(HS)/tapcell.tcl
	$(call KIT_RUN,pinaccess,hs) --lef $(HS)/lef/sky130_fd_sc_hs_merged.lef --tlef $(HS)/lef/sky130_fd_sc_hs.tlef \
	  --tracks $(HS)/make_tracks.tcl --openroad --jobs $(JOBS)
	$(call KIT_RUN,views-check,hs) --gds $(HS)/gds/sky130_fd_sc_hs.gds --lef $(HS)/lef/sky130_fd_sc_hs_merged.lef \
	  --liberty $(HS)/lib/sky130_fd_sc_hs__tt_025C_1v80.lib $(HS)/lib/sky130_fd_sc_hs__tt_100C_1v80.lib --jobs $(JOBS)

# The CI path: every test not marked slow (the support cells' full sign-off, every check's clean and
# damaged cases, the flop and domino simulations on one or two cells). Whole-library runs are `slow`.
test: setup
	$(VENV)/bin/pytest -q -m "not slow"

# everything, including whole-library sign-off, Liberty regeneration and kit-wide runs
test-full: setup
	$(VENV)/bin/pytest -q

clean:
	rm -rf build

# The figures we aim at (pollen_audit/flow/targets.py): reports/targets.md and TARGETS.md, exit 1 while one is unmet.
targets: setup
	$(AUDIT) targets

# A release is cut only when every target is met: the tarball of views (LEF, Liberty, Verilog) and the GDS.
RELEASE := build/release/pollen_sc-$(shell git describe --tags --always 2>/dev/null || echo dev).tar.gz
release: setup
	@$(AUDIT) targets --out build/release || { echo "make release: refused, targets unmet (TARGETS.md)"; exit 1; }
	test -f $(GDS) || $(AUDIT) signoff --skip-pex --skip-array --jobs $(JOBS) --out build/release
	tar -czf $(RELEASE) views/lef views/lib views/verilog -C build gds/pollen_sc.gds
	@echo "make release: $(RELEASE)"

# Views (issue 5): Liberty per corner from ngspice on the R+C extraction (views/lib; each extraction is rebuilt
# from its stick unless build/pex holds one made under the same key), Verilog with specify
# blocks (views/verilog), the library LEF (views/lef), one-page datasheets with KLayout pictures
# (reports/datasheets, small PNGs in img/, committed) and reports/vs_kit.md. Needs the sign-off build.
# resim: two arcs per cell re-simulated at 3 x 3 table points against the committed Liberty (10 %).
.PHONY: views resim
views: setup
	$(AUDIT) characterize --jobs $(JOBS)
	$(AUDIT) views
	sta -no_init -no_splash -exit tests/cases/sta_all.tcl > build/sta_all.txt

resim: setup
	$(AUDIT) characterize --resim views/lib/pollen_sc__tt_025C_1v80.lib views/lib/pollen_sc__ss_100C_1v60.lib views/lib/pollen_sc__ff_n40C_1v95.lib --jobs $(JOBS) --stem characterize_resim

# The characterizer on kit cells whose answer is known (issue 15): sky130_fd_sc_hd inv_1, nand2_1, and4_1, a21o_1,
# dfrtp_1 and dfstp_1 simulated by our characterizer at tt_025C_1v80 and ss_100C_1v60 on the kit's own table
# indices, from the kit's SPICE and from the kit's layouts extracted by Magic R+C (as our cells), and compared
# table by table with the kit's Liberty -> reports/char_vs_kit.md and .json (the kit's files are copied into
# build/charkit at run time; about 15 min + 40 min on 3 jobs on a loaded machine).
CHAR_VS_KIT_JOBS ?= 3
.PHONY: char-vs-kit
char-vs-kit: setup
	$(AUDIT) char-vs-kit --jobs $(CHAR_VS_KIT_JOBS)

# Benchmark (issue 14; not a test): a few cells of each kind characterized at the three corners without cache ->
# reports/bench.md (ngspice seconds and cell-corners per hour per core, per kind; the `make audit` time from
# reports/timings.json; every earlier run from reports/bench_history.json) with the machine's core count.
.PHONY: bench
bench: setup
	$(AUDIT) characterize --bench --jobs $(JOBS) --stem bench

# The kit's static adder (issue 16): block/adder/adder8.v (Verilog `+`, launch and capture flops) through ORFS on
# sky130hs and sky130hd at ADDER_PERIOD ns (two flows at once, 2 cores each) and the clock sweep ADDER_SWEEP (routed
# and timed only); OpenSTA at tt, the exhaustive function test of each routed netlist, power from VCDs ->
# reports/adder_kit.md and .json; work folders in build/adder-kit. 1.45 ns is the fastest period (0.05 ns steps)
# that closes on both: sky130hd fails at 1.4; sky130hs alone closes at 1.1 and fails at 1.05 (the sweep shows it).
ADDER_PERIOD ?= 1.45
ADDER_SWEEP ?= 1.4 sky130hs:1.1 sky130hs:1.05
.PHONY: adder-kit
adder-kit: setup
	$(AUDIT) adder-kit --period $(ADDER_PERIOD) --also $(ADDER_SWEEP) --cores 2 --jobs 2

# The routed block (issue 7): the library's sign-off build (GDS, LEF; no PEX, no array), then
# `pollen-audit block`: OpenROAD-flow-scripts on platform/pollen_sc (work folders under build/block),
# Magic and KLayout DRC of the merged GDS, netgen LVS, OpenSTA -> reports/block.md and .json.
BLOCK_CORES ?= 3
.PHONY: block
block: setup
	$(AUDIT) signoff --skip-pex --skip-array --jobs $(BLOCK_CORES) --out build/reports-block || \
	  echo "make block: the sign-off build has findings (build/reports-block/summary.md); going on"
	$(AUDIT) block --cores $(BLOCK_CORES)

# The paper's three domino adders (issue 16): the library's sign-off build (as `make block`), then
# `pollen-audit adder`: each style (lvt, dvt, sleep) of pollen_audit/flow/adder_domino.py through ORFS on
# platform/pollen_sc (block/adder/domino.mk, domino.sdc) at ADDER_DOMINO_PERIOD ns, Magic and KLayout DRC, netgen
# LVS, OpenSTA at tt/ss/ff, the routed netlists' function test (all 2^16 pairs) and the sleep adder's sleep/wake
# sequence; the periods of ADDER_DOMINO_SWEEP ([style:]ns) routed and timed only -> reports/adder.md and .json
# (work folders in build/adder; one flow at a time on 2 cores). 5.2 ns is the period the measurements were made
# at; the sweep (this session's Liberty) shows each style's fastest and the step below it that fails: lvt 4.7,
# dvt 4.5, sleep 5.1 (4.6, 4.4 and 5.0 do not close). First `pollen-audit adder-sim` (pollen_audit/flow/addersim.py): the three adders
# in ngspice (each cell instance its R+C extraction; leakage of the six vectors at 25 and 100 C, carry-chain delay,
# energy, sleep entry and wake-up, break-even, noise immunity, function at tt and ss) at the same period ->
# reports/adder_sim.md and build/adder/measure.json, whose tables reports/adder.md composes (about 40 min on 2 cores).
ADDER_DOMINO_PERIOD ?= 5.2
ADDER_DOMINO_SWEEP ?= sleep:5.1 sleep:5.0 lvt:4.7 lvt:4.6 dvt:4.5 dvt:4.4
.PHONY: adder
adder: setup
	$(AUDIT) signoff --skip-pex --skip-array --jobs 2 --out build/reports-block || \
	  echo "make adder: the sign-off build has findings (build/reports-block/summary.md); going on"
	$(AUDIT) adder-sim --period $(ADDER_DOMINO_PERIOD) --ss-period $(ADDER_DOMINO_PERIOD) --check-period --jobs 2 || \
	  echo "make adder: the ngspice measurements have findings (reports/adder_sim.md); going on"
	$(AUDIT) adder --period $(ADDER_DOMINO_PERIOD) --also $(ADDER_DOMINO_SWEEP) --cores 2
