# ============================================================================
# Makefile -- builds netlists, RTL and model; runs tests and sign-off
# ============================================================================

SHELL     := /bin/bash
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := ota bias strongarm ra_caps sha_caps ra_switches sha_switches phasegen drivers
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
CONFIG    := signoff/amendgain_adc.toml
CORNER    ?= tt_1p20V_27C

STUDIES   := bench/studies.toml
BLOCKS    := bench/blocks.toml
MODEL_LOG ?= build/signoff/amendgain_adc/spec/model_fast/tt_1p20V_27C/command.log
BENCHES   := ota_dc ota_step strongarm switches sha resamp phasegen ra_loop sha_loop startup noise
CROSSINGS := ss_1p08V_m40C ff_1p08V_85C tt_wcs_1p20V_27C tt_bcs_1p20V_27C

LAYOUTS   := ra_caps ota ra_switches ra_core
RA_CELLS  := ota ra_caps ra_switches
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists rtl test converter engine engine-flow signoff setting-study resamp bridge-delay gain-sweep blocks crossings mismatch-blocks mismatch-table clean
.PHONY: layout layout-plot resamp-signoff ra-loop-schematic datasheet-plots

all: netlists rtl layout

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits without a netlist where HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The LVS view of a leaf drops the estimated wire loads (cparasitic), which
# the extracted layout replaces.
build/lvs/%.spice: build/netlist/%.spice
	@mkdir -p build/lvs
	grep -v ' cparasitic ' $< > $@

# ----------------------------------------------------------------------------
# Residue amplifier layout in Magic
# ----------------------------------------------------------------------------

layout: $(LAYOUTS:%=build/layout/%.mag) $(RA_CELLS:%=build/lvs/%.spice)

build/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1
	@grep '^AREA' build/layout/$*.log
	@test -s $@ || { echo "Magic wrote no layout for $*"; exit 1; }

build/layout/ra_core.mag: $(RA_CELLS:%=build/layout/%.mag)

# The PNGs in doc/ are committed with this rule
layout-plot: layout
	klayout -zz -rd gds=build/layout/ra_caps.gds -rd png=doc/ra_caps.png -r layout/plot.py
	klayout -zz -rd gds=build/layout/ra_core.gds -rd png=doc/ra_core.png -r layout/plot.py

resamp-signoff: netlists layout
	signoff run signoff/resamp.toml

# Schematic margins of the residue amplifier loop at every corner
ra-loop-schematic: netlists layout
	for corner in tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C; do \
	    signoff sim signoff/resamp.toml ra_loop --schematic --corner $$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Engine for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/engine_cosim.vvp

build/rtl/engine_cosim.vvp: rtl/amendgain_engine.sv rtl/engine_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Tests, main job and sign-off
# ----------------------------------------------------------------------------

test: all
	tclsh tests/run.tcl

converter: all
	signoff sim $(CONFIG) dc_fast --corner $(CORNER)

engine: rtl
	signoff sim $(CONFIG) engine_bench
	signoff sim $(CONFIG) engine_reset

engine-flow:
	signoff sim $(CONFIG) engine_flow

signoff: all
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------

setting-study: all
	signoff sim $(STUDIES) setting_study --corner tt_1p20V_27C
	signoff sim $(STUDIES) setting_study --corner ss_1p08V_m40C

resamp: all
	signoff sim $(STUDIES) resamp_fast --corner $(CORNER)
	signoff sim $(STUDIES) resamp_slow --corner $(CORNER)

# The residue chain and comparator benches over 10 fixed mismatch seeds at
# tt, printing 3 sigma of the splits and thresholds against the budgets.
mismatch-blocks: all
	signoff sim $(STUDIES) strongarm --corner tt_1p20V_27C --samples 10
	signoff sim $(STUDIES) resamp_fast --corner tt_1p20V_27C --samples 10

# The model's mismatch table from the values that mismatch-blocks leaves
mismatch-table:
	tclsh scripts/mismatch_table.tcl build/signoff/studies.sim.strongarm/spec/values.csv \
	    build/signoff/studies.sim.resamp_fast/spec/values.csv

# dc_fast at CORNER with every engine output 1 ns late at its bridge
bridge-delay: all
	signoff sim $(STUDIES) dc_fast_bridge --corner $(CORNER)

gain-sweep: all
	tclsh scripts/gain_sweep.tcl

# The model's curves in the datasheet, drawn by gnuplot from the block
# parameters in MODEL_LOG, the log of model_fast at tt. The PNGs in doc/
# are committed with this rule.
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl $(MODEL_LOG)

# Every block bench at CORNER, and at the crossings of the specification's
# ranges. A bench that misses a row or fails is named at the end, after
# the others have run, and the target fails.
blocks: all
	@failed=""; for bench in $(BENCHES); do \
	    signoff sim $(BLOCKS) $$bench --corner $(CORNER) || failed="$$failed $$bench"; \
	done; \
	test -z "$$failed" || { echo "not met or not run:$$failed"; exit 1; }

crossings: all
	@failed=""; for corner in $(CROSSINGS); do \
	    for bench in $(BENCHES); do \
	        signoff sim $(BLOCKS) $$bench --corner $$corner || failed="$$failed $$bench@$$corner"; \
	    done; \
	done; \
	test -z "$$failed" || { echo "not met or not run:$$failed"; exit 1; }

clean:
	rm -rf build/netlist build/rtl build/signoff build/model build/blocks build/layout build/lvs build/engine_bench build/engine_flow build/engine_flow.lock
	rm -rf build/datasheet
