# FAIT project build

IVERILOG ?= iverilog
SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIG := signoff/fait.toml

BENCH ?= counts
CORNER ?= tt

COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/fait_cal_cosim.vvp

# The wrapper is listed first so that its timescale carries over to fait_cal.
COSIM_SOURCES := rtl/fait_cal_cosim.sv rtl/fait_cal.sv

.PHONY: all cosim bench counts test signoff pending check plots clean

all: cosim

# Calibration logic for the d_cosim model
cosim: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_SOURCES) | $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s fait_cal_cosim -o $@ $(COSIM_SOURCES)

$(COSIM_DIR):
	mkdir -p $@

# One testbench at one corner, e.g. make bench BENCH=zt CORNER=ss_hot
bench: cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The main job: the whole channel counting pulses at the typical corner
counts: cosim
	$(SIGNOFF) sim $(CONFIG) counts --corner tt

# Tests of the measurement scripts
test:
	$(TCLSH) tests/run_tests.tcl

# Whole sign-off of every configuration
signoff: cosim
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Datasheet plots from the last sign-off run (needs gnuplot)
plots:
	$(TCLSH) scripts/plots.tcl

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# What CI runs: the script tests, the whole sign-off, and the open items, which are printed
# whatever the verdict
check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
