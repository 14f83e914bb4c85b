PYTHON ?= python3
PATTERN ?= zeros87
CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIG := signoff/brevane.toml
COSIM := build/cosim/brv_sequencer_cosim.so

export PYTHONPATH := $(CURDIR)/python

.PHONY: all cosim tables size benches macro test signoff layout sweeps clean

all: cosim

cosim: $(COSIM)

$(COSIM): rtl/brv_clock_gate.sv rtl/brv_sequencer.sv rtl/brv_sequencer_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	# vlnggen names the library after its first .v argument
	ln -s ../../rtl/brv_sequencer_cosim.sv build/cosim/brv_sequencer_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module brv_sequencer_cosim -Wall ../../rtl/brv_clock_gate.sv ../../rtl/brv_sequencer.sv brv_sequencer_cosim.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $@

tables:
	$(PYTHON) tools/tables.py tables tt ss_cold ff_hot sf_cold fs_hot

size:
	$(PYTHON) tools/size.py tables

# regenerates the committed macro decks; a check in test compares them
benches:
	$(PYTHON) tools/macro_netlist.py spice/brv_macro.spice
	$(PYTHON) tools/leakage_array.py tests/cases/zeros87.txt benches/leakage.sp
	$(PYTHON) tools/macro_bench.py pattern tests/cases/zeros87.txt benches/macro_pattern.sp
	$(PYTHON) tools/macro_bench.py access benches/macro_access.sp

macro: $(COSIM)
	mkdir -p build/benches
	$(PYTHON) tools/macro_bench.py pattern tests/cases/$(PATTERN).txt build/benches/macro_pattern.sp
	signoff sim $(CONFIG) macro_pattern --corner $(CORNER) -D stimulus=build/benches --out build/macro/$(PATTERN) -j $(JOBS)

test:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM)
	signoff run $(CONFIG) -j $(JOBS)

layout sweeps:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
