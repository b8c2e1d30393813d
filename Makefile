SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
VENV := .venv
BUILD := build
CELLS = cfgbit rmux4_lr pnor8_sl rmux4_tg

PYTHON := $(VENV)/bin/python
UV := $(VENV)/bin/uv
UV_PACKAGE := uv==0.13.15
PACKAGES := 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf networkx pytest pytest-xdist pyyaml
IHP_PACKAGE := ihp-gdsfactory==2.0.1

# The cache stays inside the tree so that setup works with an empty HOME.
# uv takes the system's certificates, because with its built-in set it
# cannot reach PyPI here when SSL_CERT_FILE is unset.
export UV_CACHE_DIR ?= $(CURDIR)/$(BUILD)/uv-cache
export UV_SYSTEM_CERTS := 1
export UV_PYTHON_DOWNLOADS := never
export PIP_NO_CACHE_DIR := 1

# PYTHONDONTWRITEBYTECODE is set on this machine, so every import of the kit would compile its
# sources again. Each import writes the bytecode of what it loads instead; a copy of the tree made
# without __pycache__ (as signoff makes to plant a fault) then compiles only what it imports.
unexport PYTHONDONTWRITEBYTECODE

# The router's compiled part. No -march=native: gcc 12.2 miscompiles under it on some hosts, and
# -ffp-contract=off keeps every sum of path costs rounded as the router's Python rounds it.
ROUTING_LIBRARY := glueswitch/_routing.so
ROUTING_FLAGS := -O2 -std=c++17 -ffp-contract=off -Wall -Wextra -shared -fPIC

JOBS ?= $(shell nproc)
TYPICAL_LIB := $(BUILD)/lib/glueswitch_typ_1p20V_25C.lib
SLOW_LIB := $(BUILD)/lib/glueswitch_slow_1p08V_125C.lib
COLD_LIB := $(BUILD)/lib/glueswitch_slow_1p08V_m40C.lib

.PHONY: all setup check views lef characterise lib block clean $(CELLS)

all: views

# ENVIRONMENT
setup: $(VENV)/.setup $(ROUTING_LIBRARY)

# ihp-gdsfactory also asks for gdsfactoryplus, which its layer map does not
# need, so it goes in without dependencies after everything it imports.
$(VENV)/.setup: pyproject.toml Makefile
	@start=$$(date +%s); \
	if [ "$$(cat $(VENV)/.packages 2>/dev/null)" != "$(UV_PACKAGE) $(PACKAGES) $(IHP_PACKAGE)" ]; then \
	  rm -rf $(VENV); \
	  $(PYTHON312) -m venv $(VENV); \
	  $(PYTHON) -m pip install --quiet $(UV_PACKAGE); \
	  $(UV) pip install --python $(PYTHON) $(PACKAGES); \
	  $(UV) pip install --python $(PYTHON) --no-deps $(IHP_PACKAGE); \
	  echo "$(UV_PACKAGE) $(PACKAGES) $(IHP_PACKAGE)" > $(VENV)/.packages; \
	fi; \
	$(UV) pip install --python $(PYTHON) -e '.[test]'; \
	touch $@; \
	echo "setup: wall time $$(( $$(date +%s) - start )) s"

$(ROUTING_LIBRARY): glueswitch/routing.cpp
	g++ $(ROUTING_FLAGS) -o $@ $<

# VIEWS
# A cell is drawn again only where its CDL, its description, the synthesiser's sources, tech/ or the
# GDS writer's packages differ from those it was last drawn from, as build/gds/CELL.inputs records
# them by content, because signoff's copy of the tree need not keep file times. Importing the GDS
# writer's kit takes most of a run, so two workers share the cells to draw and each imports it once;
# a single cell is drawn in one process.
# PYTHONPATH puts this tree ahead of the editable install, so that a copy made to plant a fault
# draws from its own sources and rule table.
views: setup
	@start=$$(date +%s); \
	PYTHONPATH=$(CURDIR) $(PYTHON) -m glueswitch.cli synth --jobs 2 $(CELLS); \
	echo "synthesis: wall time $$(( $$(date +%s) - start )) s"

$(CELLS): setup
	PYTHONPATH=$(CURDIR) $(PYTHON) -m glueswitch.cli synth $@

# Committed LEF is refreshed from a fresh build on purpose, never edited.
lef: views
	cp $(BUILD)/lef/*.lef lef/

# CHARACTERISATION
# The tables come from ngspice on the netlists that signoff extract takes from the GDS, so any cell
# whose inputs changed is drawn first. Each ngspice run has one thread, JOBS of them at a time.
# The cfgbit write decks take their WE pulses from the min_pulse_width of the slow Liberty at the
# temperature their rows run at, 125 C or -40 C.
characterise: views
	@start=$$(date +%s); \
	signoff extract signoff/glueswitch.toml; \
	$(PYTHON) -m glueswitch.cli characterise --jobs $(JOBS) --lib-dir $(BUILD)/lib $(CELLS); \
	$(PYTHON) -m glueswitch.cli verilog --lib $(TYPICAL_LIB) --out-dir $(BUILD)/verilog $(CELLS); \
	$(PYTHON) -m glueswitch.cli write-bench --out $(BUILD)/benches/cfgbit_write_hot.sp $(SLOW_LIB); \
	$(PYTHON) -m glueswitch.cli write-bench --out $(BUILD)/benches/cfgbit_write_cold.sp $(COLD_LIB); \
	echo "characterisation: wall time $$(( $$(date +%s) - start )) s"

# Committed Liberty, Verilog and the cfgbit write decks are refreshed from a fresh characterisation on
# purpose, never edited.
lib: characterise
	mkdir -p lib verilog
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/benches/cfgbit_write_*.sp benches/

# BLOCK
# OpenROAD-flow-scripts places and routes block/ from the platform in FLOW_HOME, always from a clean
# folder, since the flow decides by file times and knows nothing of a redrawn cell. The flow's own
# output goes to its log, and the fixed instances of the own cells are checked in the routed database.
FLOW_HOME ?= /opt/orfs/flow
BLOCK_WORK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/glue_block/base

block: views
	@start=$$(date +%s); \
	rm -rf $(BLOCK_WORK); \
	mkdir -p $(BLOCK_WORK); \
	if ! $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(JOBS) > $(BLOCK_WORK)/flow.log 2>&1; then \
	  tail -40 $(BLOCK_WORK)/flow.log; \
	  echo "block: the flow failed, log in $(BLOCK_WORK)/flow.log"; \
	  exit 1; \
	fi; \
	awk '/^Log .*Elapsed/ { table = "" } { table = table $$0 "\n" } /^Total +[0-9]/ { last = table } \
	  END { printf "%s", last }' $(BLOCK_WORK)/flow.log; \
	grep 'Number of violations' $(BLOCK_WORK)/logs/ihp-sg13g2/glue_block/base/5_2_route.log; \
	openroad -python -exit block/check_placement.py $(BLOCK_RESULTS)/6_final.odb \
	    $(BLOCK_WORK)/placement.txt $(CELLS) > $(BLOCK_WORK)/placement.log 2>&1 \
	  || { cat $(BLOCK_WORK)/placement.log; exit 1; }; \
	grep '^check_placement' $(BLOCK_WORK)/placement.log; \
	echo "block: wall time $$(( $$(date +%s) - start )) s"

# TESTS
# JOBS test workers side by side. loadgroup keeps the tests of one suite case on one worker, so that
# the case is drawn once.
check: setup
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup tests

clean:
	rm -rf $(BUILD)
