# ==============================================================================
# Makefile          Becwell build, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
YOSYS    ?= yosys

SC_HD    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl decoder bench-parts test unit signoff clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer netlist
# ------------------------------------------------------------------------------
rtl: build/rtl/sequencer.spice

build/rtl/sky130_fd_sc_hd__tt_025C_1v80.lib: $(LIBERTY)
	mkdir -p $(@D)
	cp $< $@

build/rtl/sequencer_synth.json: rtl/sequencer.sv scripts/synth_sequencer.ys build/rtl/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log -s scripts/synth_sequencer.ys

build/rtl/sequencer.spice: build/rtl/sequencer_synth.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice sequencer $@

# ------------------------------------------------------------------------------
# Full row decoder (committed, regenerated and compared by the tests)
# ------------------------------------------------------------------------------
decoder:
	$(PYTHON) scripts/row_decoder.py cells/row_decoder.spice

# ------------------------------------------------------------------------------
# Macro bench parts (committed, regenerated and compared by the tests)
# ------------------------------------------------------------------------------
bench-parts:
	$(PYTHON) benches/macro_parts.py benches/macro_stimulus.inc benches/macro_slice.inc benches/macro_expected.csv

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
setup:
	scripts/setup.sh

unit: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
