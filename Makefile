# ==============================================================================
# Makefile          Becwell build, tests and sign-off
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
PYTHON    ?= python3
YOSYS     ?= yosys
export FLOW_HOME

SC_HD    := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl decoder bench-parts test unit signoff clean sleep-curve crossings hold-spread margin-curve datasheet header-leakage race-margin

all: rtl layout

# ------------------------------------------------------------------------------
# Sequencer netlist
# ------------------------------------------------------------------------------
rtl: build/rtl/sequencer.spice

build/rtl/sky130_fd_sc_hd__tt_025C_1v80.lib: $(LIBERTY)
	mkdir -p $(@D)
	cp $< $@

# Mapping commands that leave out the flow's don't-use cells, read from its
# platform configuration
FLOW_PLATFORM_CONFIG := $(FLOW_HOME)/platforms/sky130hd/config.mk
RTL_LIBERTY          := build/rtl/$(notdir $(LIBERTY))

build/rtl/map_cells.ys: $(FLOW_PLATFORM_CONFIG)
	mkdir -p $(@D)
	cells="$$($(MAKE) -s --no-print-directory -f $< --eval 'dont_use: ; @echo $$(DONT_USE_CELLS)' dont_use)" && \
	test -n "$$cells" && \
	options="$$(printf ' -dont_use %s' $$cells)" && \
	{ echo "# Written by make rtl from DONT_USE_CELLS of $<"; \
	  echo "dfflibmap -liberty $(RTL_LIBERTY)$$options"; \
	  echo "abc -liberty $(RTL_LIBERTY)$$options"; } > $@.new
	mv $@.new $@

build/rtl/sequencer_synth.json: rtl/sequencer.sv scripts/synth_sequencer.ys build/rtl/sky130_fd_sc_hd__tt_025C_1v80.lib build/rtl/map_cells.ys
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log -s scripts/synth_sequencer.ys

build/rtl/sequencer.spice: build/rtl/sequencer_synth.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice sequencer $@

# ------------------------------------------------------------------------------
# Drawn bitcell and tile, and the tile's picture
# ------------------------------------------------------------------------------
.PHONY: layout layout-png implant-check
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout:
	$(LAYOUT_PYTHON) layout/bitcell_tile.py build/gds

layout-png: layout
	klayout -zz -r layout/tile_png.py -rd gds=build/gds/bitcell_tile.gds -rd png=doc/bitcell_tile.png

# nsd.5a and psd.5a, which the sign-off's rule decks leave out
implant-check: layout
	$(LAYOUT_PYTHON) layout/implant_check.py build/gds/bitcell10t.gds build/gds/bitcell_tile.gds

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

# The configurations run side by side, because the macro bench's corners keep
# only five cores busy for most of the becwell run. Each run's output is
# printed whole once all have ended.
SIGNOFF_LOGS := build/signoff_logs

signoff: setup all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	    test "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 || { echo "== signoff run $$config failed"; status=1; }; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit implant-check signoff

# ------------------------------------------------------------------------------
# Longer sweeps, outside CI, recorded under doc/ with their failures
# ------------------------------------------------------------------------------
sleep-curve: setup all
	$(PYTHON) scripts/sweeps.py sleep-curve doc/sleep_curve.csv

crossings: setup all
	$(PYTHON) scripts/sweeps.py crossings doc/crossings.csv

hold-spread: setup all
	$(PYTHON) scripts/sweeps.py hold-spread doc/hold_spread.csv

margin-curve: setup all
	$(PYTHON) scripts/sweeps.py margin-curve doc/margin_curve.csv

# The deck carries no kit library, so each run gets the library line, the
# temperature and the supply ahead of its body.
HEADER_LEAKAGE_RUNS := tt:27:1.8 ff:70:1.98

header-leakage:
	mkdir -p build/header_leakage
	@for run in $(HEADER_LEAKAGE_RUNS); do \
	    set -- $$(echo $$run | tr : ' '); \
	    deck=build/header_leakage/$$1.sp; \
	    { head -1 benches/header_leakage.sp; \
	      echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice $$1"; \
	      echo ".temp $$2"; \
	      echo ".param vdd=$$3"; \
	      sed 1d benches/header_leakage.sp; } > $$deck; \
	    echo "== header leakage at $$1, $$2 C, $$3 V"; \
	    (cd build/header_leakage && ngspice -b $$1.sp > $$1.log 2>&1) || { cat build/header_leakage/$$1.log; exit 1; }; \
	    grep -q "^gmin_change_pct" build/header_leakage/$$1.log || { echo "$$1: no table"; exit 1; }; \
	    sed -n '/^Index/,/^gmin_change_pct/p' build/header_leakage/$$1.log; \
	done

# The runs without the LAT gating simulate a scratch copy of the tree with the
# test change applied, so the product's cells are never patched.
RACE_OUT     ?= build/race_margin
RACE_RUNS    := ff_hot:70:1.98:corner ff_hot:0:1.98:crossing
RACE_FIGURES := threshold_mv race_margin_127_126_ns race_margin_126_127_ns race_margin_ns new_wwl_pulse_ns new_rwl_pulse_ns

race-margin: setup all
	rm -rf $(RACE_OUT)
	mkdir -p $(RACE_OUT)/tree
	tar --exclude=./.git --exclude=./$(RACE_OUT) -cf - . | tar -xf - -C $(RACE_OUT)/tree
	patch -s -p1 -d $(RACE_OUT)/tree < tests/cases/decoder/lat_gating_removed.patch
	@out=$(abspath $(RACE_OUT)); table=$$out/race_margin.csv; \
	echo "# race_margin.csv: generated by make race-margin on $$(date -u +%F); decoder bench, schematic netlists; do not edit" > $$table; \
	echo "corner,temp,vdd,gating,status,$$(echo $(RACE_FIGURES) | tr ' ' ,),cause" >> $$table; \
	for run in $(RACE_RUNS); do \
	    set -- $$(echo $$run | tr : ' '); \
	    at=; [ $$4 = corner ] || at="--at temp=$$2 --at vdd=$$3"; \
	    for gating in on off; do \
	        name=$$1_$${2}C_$$3V_gating_$$gating; tree=.; [ $$gating = on ] || tree=$$out/tree; \
	        echo "== decoder at $$1, $$2 C, $$3 V, LAT gating $$gating"; \
	        (cd $$tree && signoff sim signoff/becwell.toml decoder --corner $$1 $$at -j 1 --out $$out/$$name) > $$out/$$name.txt 2>&1; \
	        status=$$?; cat $$out/$$name.txt; \
	        post=$$(ls $$out/$$name/spec/decoder/*/post.log 2>/dev/null | head -1); \
	        row="$$1,$$2,$$3,$$gating"; values=; missing=; \
	        for figure in $(RACE_FIGURES); do \
	            value=$$( [ -n "$$post" ] && sed -n "s/^$$figure = \([-+0-9.eE]*\)$$/\1/p" $$post | tail -1); \
	            [ -n "$$value" ] || missing="$$missing $$figure"; values="$$values,$$value"; \
	        done; \
	        if [ $$status -eq 0 ] && [ -z "$$missing" ]; then \
	            echo "$$row,ran$$values," >> $$table; \
	        else \
	            cause=$$(grep -v '^Not a sign-off' $$out/$$name.txt | grep . | tail -1 | tr -d '"'); \
	            [ -n "$$missing" ] && cause="no$$missing; $$cause"; \
	            echo "$$row,failed$$values,\"signoff sim exited $$status; $$cause\"" >> $$table; \
	        fi; \
	    done; \
	done; \
	cp $$table doc/race_margin.csv; cat doc/race_margin.csv

# The curves come from the recorded tables above and one macro run at tt.
datasheet: setup all layout-png
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	signoff sim signoff/becwell.toml macro --corner tt -j 1 --out build/datasheet/macro
	$(PYTHON) scripts/datasheet_plots.py --macro build/datasheet/macro/spec/macro/tt

clean:
	rm -rf build
