# ==============================================================================
# Makefile : build, test and sign-off of the resistance-to-digital converter
# ==============================================================================

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/rdc.toml
RTL     := rtl/rdc_sar.sv rtl/rdc_sar_cosim.v
COSIM   := build/rtl/rdc_sar_cosim.so

.PHONY: all deps rtl lint test sweep signoff clean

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

sweep: rtl
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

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

CROSSINGS       := records/crossings.toml
CROSSING_NAMES  := tt ss_rc_low_cold ff_rc_high_hot ff_hot_low_supply tt_rc_low tt_rc_high
CROSSING_BENCH  := mirror comparator cdac noise
CROSSING_SIM     = $(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCH) --samples 0 -j 2

.PHONY: crossings

# One run a crossing, so that each row's status belongs to one crossing. A
# missed row is written into the document before make reports it.
crossings:
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSING_NAMES); do \
	    $(CROSSING_SIM) --corner $$corner --out build/crossings/$$corner \
	        > build/crossings/$$corner.log 2>&1; \
	done
	$(PYTHON) records/crossings.py $(CROSSINGS) build/crossings doc/crossings.rst \
	    "$(CROSSING_SIM) --corner CROSSING --out build/crossings/CROSSING"
