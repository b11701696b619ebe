# pollen-audit: `make audit` builds and audits the whole library, `make test` runs the test suite.
SHELL := /bin/bash
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
HDL_VENV := .venv-hdl21
PY := $(VENV)/bin/python
AUDIT := $(VENV)/bin/pollen-audit
GDS := build/gds/pollen_sc.gds
LEF := build/lef/pollen_sc.lef
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: setup audit test test-fast clean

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
	@status=0; \
	$(AUDIT) signoff --jobs $(JOBS) || status=1; \
	for chk in yield lefgds abut; do \
	  if $(AUDIT) $$chk --help >/dev/null 2>&1; then $(AUDIT) $$chk --gds $(GDS) --lef $(LEF) || status=1; fi; \
	done; \
	exit $$status

test: setup
	$(VENV)/bin/pytest -q

# no Magic/KLayout/ngspice runs of the whole library
test-fast: setup
	$(VENV)/bin/pytest -q -m "not slow"

clean:
	rm -rf build
