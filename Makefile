PYTHON ?= python3
PATTERN ?= zeros87
CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIG := signoff/brevane.toml
COSIM := build/cosim/brv_sequencer_cosim.so
GATES := build/gates/brv_sequencer_gates.spice
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LAYOUT := build/layout/brv_column.gds
FLOW := build/flow/results/ihp-sg13g2/brv_sequencer/base/6_final.odb

export PYTHONPATH := $(CURDIR)/python

.PHONY: all cosim gates flow tables size benches macro test signoff gds layout crossings sweeps clean

all: cosim gds flow gates

cosim: $(COSIM)

$(COSIM): rtl/brv_clock_gate.sv rtl/brv_sequencer.sv rtl/brv_sequencer_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	# vlnggen names the library after its first .v argument
	ln -s ../../rtl/brv_sequencer_cosim.sv build/cosim/brv_sequencer_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module brv_sequencer_cosim -Wall ../../rtl/brv_clock_gate.sv ../../rtl/brv_sequencer.sv brv_sequencer_cosim.v > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $@

# the routed sequencer, clock tree and physical cells included, typed out as SPICE of the kit's cells
# for the macro benches
ROUTED := build/flow/results/ihp-sg13g2/brv_sequencer/base

gates: $(GATES)

$(GATES): $(FLOW) tools/brv_sequencer.ys tools/gate_netlist.py
	rm -rf build/gates && mkdir -p build/gates
	ln -s $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/gates/stdcell_typ.lib
	yosys -q -l build/gates/yosys.log -s tools/brv_sequencer.ys
	$(PYTHON) tools/gate_netlist.py build/gates/brv_sequencer.json $(STDCELL)/spice/sg13g2_stdcell.spice brv_sequencer_gates $@ $(ROUTED)/6_final.def

# the stock OpenROAD flow on the sequencer at 100 MHz, slow and fast Liberty (signoff bench flow reports it)
flow: $(FLOW)

$(FLOW): rtl/brv_clock_gate.sv rtl/brv_sequencer.sv flow/config.mk flow/brv_sequencer.sdc flow/pre_floorplan.tcl tools/flow.py
	rm -rf build/flow
	$(PYTHON) tools/flow.py build build/flow

tables:
	$(PYTHON) tools/tables.py tables tt ss_cold ff_hot sf_cold fs_hot

size:
	$(PYTHON) tools/size.py tables

# regenerates the committed macro decks; a check in test compares them
benches:
	$(PYTHON) tools/macro_netlist.py spice/brv_macro.spice
	$(PYTHON) tools/leakage_array.py tests/cases/zeros87.txt benches/leakage.sp
	$(PYTHON) tools/macro_bench.py pattern tests/cases/zeros87.txt benches/macro_pattern.sp
	$(PYTHON) tools/macro_bench.py power benches/macro_power.sp
	$(PYTHON) tools/macro_bench.py access benches/macro_access.sp
	$(PYTHON) tools/macro_bench.py margin benches/macro_access_margin.sp
	$(PYTHON) tools/macro_bench.py idle tests/cases/zeros87.txt benches/macro_idle.sp

macro: $(GATES) gds
	mkdir -p build/benches
	$(PYTHON) tools/macro_bench.py pattern tests/cases/$(PATTERN).txt build/benches/macro_pattern.sp
	@start=$$(date +%s); \
	( trap 'kill $$tick 2>/dev/null; exit 0' TERM; \
	  while :; do sleep 60 & tick=$$!; wait $$tick; echo "make macro: $$(( ($$(date +%s) - start) / 60 )) min"; done ) & ticker=$$!; \
	echo "signoff sim $(CONFIG) macro_pattern --corner $(CORNER) -D stimulus=build/benches --out build/macro/$(PATTERN) -j $(JOBS)"; \
	signoff sim $(CONFIG) macro_pattern --corner $(CORNER) -D stimulus=build/benches --out build/macro/$(PATTERN) -j $(JOBS); \
	status=$$?; kill $$ticker; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

# draws the column and nothing else, so a planted layout fault can be rebuilt on its own
gds:
	$(PYTHON) tools/layout_column.py $(LAYOUT)

layout: gds
	signoff run signoff/brv_column.toml -j $(JOBS)
	$(PYTHON) tools/layout_rules.py $(LAYOUT)

# each block's shortest bench once at the crossings beyond the sign-off corners, by hand (doc/crossings.rst)
CROSSINGS := ff_hot_low,ff_cold_wcs,ss_hot_bcs,ss_hot_wcs
CROSSING_BENCHES := snm snm_skew cell_write cell_write_skew leakage column_rw column_balance sense_offset macro_access

# every bench runs even when one misses a row at a crossing; the target then names them and fails
crossings: all
	missed=""; for bench in $(CROSSING_BENCHES); do \
	  echo "make crossings: $$bench"; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 --out build/crossings/$$bench -j $(JOBS) \
	    || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "make crossings: a row missed or a run failed in:$$missed"; exit 1; fi

# the long records of doc/sweeps/, which CI does not run
sweeps: all
	$(PYTHON) tools/sweeps.py all $(JOBS)

clean:
	rm -rf build
