# udal build and test

# The project's Python environment, made on first use; a fault copy made by signoff inherits PYTHON
VENV := $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
BASE_PYTHON ?= python3.11
export PYTHON
ENVIRONMENT := $(filter $(VENV)/bin/python,$(PYTHON))
UDAL = $(PYTHON) -m udal.cli
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
# Run the sources of this tree, also in signoff's fault copies
export PYTHONPATH := $(CURDIR)/src

.PHONY: all library pinaccess models liberty views check pytest signoff test block block-own block-kit blocktest kitcells estimate clean

all: library models

# Make the Python environment with the project and its test tools, where it is missing
$(VENV)/bin/python:
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q ".[test]"

# Build every view of every cell (or of CELLS) into build/, then the area report
library: | $(ENVIRONMENT)
	$(UDAL) build $(CELLS)
	$(PYTHON) -m udal.comparison --out build/doc/kit_comparison.md

# Place every cell (or CELLS) alone at each offset to the Metal2 tracks and ask the router for its pin access
pinaccess: library
	$(PYTHON) -m udal.pinaccess $(CELLS)

# Extract what was just drawn, characterise it at every corner, then write Liberty, Verilog and datasheets
models: library
	$(SIGNOFF) extract signoff/udal.toml
	$(PYTHON) -m udal.characterise
	$(PYTHON) -m udal.characterise.write
	$(PYTHON) -m udal.characterise.views

# Write Liberty from the last characterisation results straight over the committed files
liberty: | $(ENVIRONMENT)
	$(PYTHON) -m udal.characterise.write --out lib

# Copy the built views and the area report over the committed ones
views: library models
	$(UDAL) views
	cp build/doc/kit_comparison.md doc/kit_comparison.md

check: | $(ENVIRONMENT)
	$(UDAL) check

pytest: | $(ENVIRONMENT)
	$(PYTHON) -m pytest -q

# Sign off what was just built, then list what is still open
define signoff_run
	@status=0; $(SIGNOFF) run signoff/udal.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status
endef

signoff: library models block
	$(signoff_run)

# Check pin access on the library just built, route and test the block, test on its views and models, then sign them off
test: library pinaccess models block blocktest
	$(PYTHON) -m pytest -q
	$(signoff_run)

# The two block versions run side by side, each given every core, so that the longer run takes up the cores
# that the shorter one leaves when it ends
NUM_CORES ?= $(shell nproc)
BLOCK_CORES = $(NUM_CORES)

# Place and route both versions of the pixel counter, summarise them, time the request flag's recovery and
# extract both for the energy bench
block: library
	@mkdir -p build/block
	$(MAKE) --no-print-directory -j2 block-own block-kit
	$(PYTHON) -m udal.blocksummary --work build/block
	$(PYTHON) -m udal.blockrecovery --work build/block
	$(PYTHON) -m udal.energy.extract --out build/energy

# Run one version's flow in a single call, from synthesis to the final GDS, then write its typical and slow SDF.
# The flow copies a netlist with its old time stamp, so each flow target of its own would start from synthesis again.
block-own block-kit: block-%:
	@rm -rf build/block/$*
	@mkdir -p build/block/$*
	@echo "block $*: ORFS flow on $(BLOCK_CORES) cores, log in build/block/$*/flow.log"
	@start=$$(date +%s); \
	if ! env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/flow/$*/config.mk \
	    NUM_CORES=$(BLOCK_CORES) > build/block/$*/flow.log 2>&1; then \
	  tail -n 20 build/block/$*/flow.log; echo "block $*: flow failed, see build/block/$*/flow.log"; exit 1; \
	fi; \
	seconds=$$(( $$(date +%s) - start )); \
	printf 'seconds = %s\ncores = %s\n' $$seconds $(BLOCK_CORES) > build/block/$*/flow_time; \
	echo "block $*: flow took $$seconds s on $(BLOCK_CORES) cores"
	@BLOCK_RESULTS=build/block/$*/results/ihp-sg13g2/pixel_counter_$*/base BLOCK_SDF=build/block/$*/pixel_counter_$*.sdf \
	  BLOCK_SLOW_SDF=build/block/$*/pixel_counter_$*_slow.sdf \
	  openroad -exit -no_splash -no_init block/flow/sdf.tcl > build/block/$*/sdf.log 2>&1 \
	  || { cat build/block/$*/sdf.log; echo "block $*: SDF failed"; exit 1; }
	@echo "block $*: wrote build/block/$*/pixel_counter_$*.sdf and build/block/$*/pixel_counter_$*_slow.sdf"

# Routed netlists of the pixel counter and their typical and slow SDF, from the block's flow
BLOCK_OWN_NETLIST ?= build/block/own/results/ihp-sg13g2/pixel_counter_own/base/6_final.v
BLOCK_OWN_SDF ?= build/block/own/pixel_counter_own.sdf
BLOCK_OWN_SLOW_SDF ?= build/block/own/pixel_counter_own_slow.sdf
BLOCK_KIT_NETLIST ?= build/block/kit/results/ihp-sg13g2/pixel_counter_kit/base/6_final.v
BLOCK_KIT_SDF ?= build/block/kit/pixel_counter_kit.sdf
BLOCK_KIT_SLOW_SDF ?= build/block/kit/pixel_counter_kit_slow.sdf

# Run both routed netlists against the RTL in Icarus at both corners, and fail on any difference
blocktest: | $(ENVIRONMENT)
	@status=0; \
	$(PYTHON) -m udal.blocktest --netlist $(BLOCK_OWN_NETLIST) --sdf $(BLOCK_OWN_SDF) --corner typ \
		--top pixel_counter_own --out build/blocktest/own/typ || status=1; \
	$(PYTHON) -m udal.blocktest --netlist $(BLOCK_OWN_NETLIST) --sdf $(BLOCK_OWN_SLOW_SDF) --corner slow \
		--top pixel_counter_own --out build/blocktest/own/slow || status=1; \
	$(PYTHON) -m udal.blocktest --netlist $(BLOCK_KIT_NETLIST) --sdf $(BLOCK_KIT_SDF) --corner typ \
		--top pixel_counter_kit --out build/blocktest/kit/typ || status=1; \
	$(PYTHON) -m udal.blocktest --netlist $(BLOCK_KIT_NETLIST) --sdf $(BLOCK_KIT_SLOW_SDF) --corner slow \
		--top pixel_counter_kit --out build/blocktest/kit/slow || status=1; \
	exit $$status

# Characterise the kit cells that the routed blocks use at typ_1p20V_25C, for the energy bench's second estimate
kitcells: | $(ENVIRONMENT)
	$(PYTHON) -m udal.energy.kitcells

# Compare the energy bench's typical figures from the last signoff run with OpenSTA's power of a gate-level run
# of the same stimulus, on the project's own Liberty of every cell
estimate: kitcells
	$(PYTHON) -m udal.energy.estimate

clean:
	rm -rf build
