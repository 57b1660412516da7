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
