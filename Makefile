# ============================================================================
# Makefile                build, run and test GYRE
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := power_unit array_bias aux_ldo comparator bias release_clamp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM    := build/ctrl/gyre_ctrl_cosim.so
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists cosim generated test own-tests signoff clean

all: build doc/plots/steady_tt.png

build: netlists generated cosim

# Leaf netlists
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(@D) -N $(@F) $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

# Generated SPICE, committed beside its generator
generated: spice/power_array.spice spice/gyre_ctrl.spice benches/therm_sources.spice

spice/power_array.spice: spice/power_array.tcl
	tclsh $< $@

spice/gyre_ctrl.spice: spice/controller.tcl
	tclsh $< $@

benches/therm_sources.spice: benches/therm.tcl
	tclsh $< $@

# Controller for d_cosim
cosim: $(COSIM)

$(COSIM): rtl/gyre_ctrl.sv rtl/gyre_ctrl_cosim.v
	@rm -rf build/ctrl && mkdir -p build/ctrl
	cp $^ build/ctrl/
	cd build/ctrl && ngspice vlnggen -- --top-module gyre_ctrl_cosim -Wno-fatal \
	    gyre_ctrl_cosim.v gyre_ctrl.sv >vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/ctrl/vlnggen.log; exit 1)

# Steady state at tt and its plot
doc/plots/steady_tt.png: build scripts/plot.tcl benches/steady.sp
	signoff sim signoff/gyre.toml steady --corner tt --samples 0 | tee build/steady_tt.log
	tclsh scripts/plot.tcl build/signoff/gyre.sim.steady/spec/steady/tt $@

# Tests: the project's own, then sign-off of every configuration
test: build own-tests signoff

own-tests:
	@mkdir -p build/tests
	tclsh tests/all.tcl

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
