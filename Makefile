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

.PHONY: all netlists rtl test converter engine engine-flow signoff setting-study resamp clean

all: netlists rtl

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits without a netlist where HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist --tcl 'set undo_type memory' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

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

clean:
	rm -rf build/netlist build/rtl build/signoff build/model build/engine_bench build/engine_flow
