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
	$(MAKE) --no-print-directory audit-kit; \
	$(AUDIT) targets --record make_audit $$(( $$(date +%s) - start )) --cores $(JOBS) || true; \
	exit $$status

# The same checks on the kit's sky130_fd_sc_hd, report only (findings are information, not failures).
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_CELLS := $(addprefix sky130_fd_sc_hd__,inv_1 inv_2 inv_4 buf_1 buf_2 nand2_1 nor2_1 a21oi_1 o21ai_1 dfxtp_1 mux2_1 xor2_1 tapvpwrvgnd_1 fill_1 fill_2 decap_4 conb_1 clkbuf_1 and2_1 or2_1)
audit-kit: setup
	$(AUDIT) lefgds --gds $(KIT)/gds/sky130_fd_sc_hd.gds --lef $(KIT)/lef/sky130_fd_sc_hd.lef \
	  --verilog $(KIT)/verilog/sky130_fd_sc_hd.v --liberty $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --report-only --stem lefgds_hd
	$(AUDIT) yield --gds $(KIT)/gds/sky130_fd_sc_hd.gds --lef $(KIT)/lef/sky130_fd_sc_hd.lef --cells $(KIT_CELLS) --report-only --stem yield_hd
	$(AUDIT) abut --gds $(KIT)/gds/sky130_fd_sc_hd.gds --lef $(KIT)/lef/sky130_fd_sc_hd.lef --cells $(KIT_CELLS) --report-only --stem abut_hd
	$(AUDIT) pinaccess --lef $(KIT)/lef/sky130_fd_sc_hd.lef --tlef $(KIT)/techlef/sky130_fd_sc_hd__nom.tlef --report-only --stem pinaccess_hd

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
# (reports/datasheets, pictures in the git-ignored img/) and reports/vs_kit.md. Needs the sign-off build.
# resim: two arcs per cell re-simulated at 3 x 3 table points against the committed Liberty (10 %).
.PHONY: views resim
views: setup
	$(AUDIT) characterize --jobs $(JOBS)
	$(AUDIT) views
	sta -no_init -no_splash -exit tests/cases/sta_all.tcl > build/sta_all.txt

resim: setup
	$(AUDIT) characterize --resim views/lib/pollen_sc__tt_025C_1v80.lib views/lib/pollen_sc__ss_100C_1v60.lib --jobs $(JOBS) --stem characterize_resim

# The routed block (issue 7): the library's sign-off build (GDS, LEF; no PEX, no array), then
# `pollen-audit block`: OpenROAD-flow-scripts on platform/pollen_sc (work folders under build/block),
# Magic and KLayout DRC of the merged GDS, netgen LVS, OpenSTA -> reports/block.md and .json.
BLOCK_CORES ?= 3
.PHONY: block
block: setup
	$(AUDIT) signoff --skip-pex --skip-array --jobs $(BLOCK_CORES) --out build/reports-block || \
	  echo "make block: the sign-off build has findings (build/reports-block/summary.md); going on"
	$(AUDIT) block --cores $(BLOCK_CORES)
