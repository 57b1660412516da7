# ==============================================================================
# Makefile : build, test and sign-off of the resistance-to-digital converter
# ==============================================================================

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/rdc.toml
RTL     := rtl/rdc_sar.sv rtl/rdc_sar_cosim.v
COSIM   := build/rtl/rdc_sar_cosim.so

.PHONY: all deps rtl lint test sweep sweep-mismatch signoff clean

all: rtl

# ------------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------------

rtl: $(COSIM)

# vlnggen names its output after the first .v file it is given and works in
# the current folder, so it runs inside build/rtl.
$(COSIM): $(RTL)
	rm -rf build/rtl && mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module rdc_sar_cosim \
	    $(abspath rtl/rdc_sar.sv) $(abspath rtl/rdc_sar_cosim.v) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/rtl/vlnggen.log; exit 1; }

lint:
	verilator --lint-only -Wall --top-module rdc_sar_cosim $(RTL)

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

deps:
	$(PYTHON) -m pytest --version > /dev/null 2>&1 || $(PYTHON) -m pip install -q "pytest==9.2.0"

test: deps
	$(PYTHON) -m pytest -q tests

sweep: rtl layout
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt

# Three fixed-seed mismatch samples of the whole sweep at typical, outside CI
sweep-mismatch: rtl layout
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --samples 3 -j 3 --out build/sweep-mismatch

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/rdc_cdac.toml

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT   := build/layout/rdc_cdac.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout layout-png

# Magic returns 0 after a Tcl error in batch, so the GDS is removed first and
# its absence is the failure.
layout:
	mkdir -p build/layout
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rdc_cdac.tcl < /dev/null \
	    > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	test -s $(LAYOUT) || { cat build/layout/magic.log; exit 1; }

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT) doc/rdc_cdac_layout.png

# ------------------------------------------------------------------------------
# Corner crossings
# ------------------------------------------------------------------------------

.PHONY: crossings

crossings:
	bash records/crossings.sh

# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------

.PHONY: logic

logic:
	bash benches/logic/run.sh

# ------------------------------------------------------------------------------
# Model linearity
# ------------------------------------------------------------------------------

# Full-code ramp of the model at each corner over the mismatch samples, outside
# CI. RDC_MODEL_RAMP=full makes the fold bench ramp every code.
MODEL_CORNERS ?= tt ss_cold ff_hot
MODEL_SAMPLES ?= 30
MODEL_JOBS    ?= 6

.PHONY: model-linearity

model-linearity: rtl layout
	for corner in $(MODEL_CORNERS); do \
	    RDC_MODEL_RAMP=full $(SIGNOFF) sim $(CONFIG) fold --corner $$corner \
	        --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS) \
	        --out build/model-linearity/$$corner || exit 1; \
	done
	$(PYTHON) -m rdc.model table doc/model_linearity.md \
	    $(addprefix build/model-linearity/,$(MODEL_CORNERS))
