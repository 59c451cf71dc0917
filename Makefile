# ============================================================================
# Makefile                build, run and test GYRE
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := power_unit array_bias aux_ldo comparator bias release_clamp output_discharge power_on_reset
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM    := build/ctrl/gyre_ctrl_cosim.so
LAYOUTS  := bias aux_ldo
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build netlists layout layout-plots cosim generated test own-tests signoff clean

all: build doc/plots/steady_tt.png

build: netlists generated cosim layout

# Leaf netlists
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(@D) -N $(@F) $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

# Drawn blocks, one Magic script each, and their simulation netlists
layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/extract/%.spice)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || (cat build/layout/$*.log; exit 1)
	@test -f $@ || (cat build/layout/$*.log; exit 1)

build/extract/%.spice: build/layout/%.gds build/netlist/%.spice layout/extract.tcl
	@mkdir -p $(@D)
	@rm -f $@
	CELL=$* $(MAGIC) layout/extract.tcl </dev/null >build/extract/$*.log 2>&1 || (cat build/extract/$*.log; exit 1)
	@test -f $@ || (cat build/extract/$*.log; exit 1)

# Pictures of the drawn blocks, KLayout in batch
layout-plots: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/layout/%.gds layout/plot.rb
	klayout -b -r layout/plot.rb -rd gds=$< -rd png=$@ -rd width=900 \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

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

# ----------------------------------------------------------------------------
# Long runs outside CI, with their results recorded in doc/runs/
# ----------------------------------------------------------------------------

SAMPLES        := 30
# schematic netlists by default, as in the recorded tables;
# make mismatch NETLISTS_FROM= runs the drawn blocks' extraction
NETLISTS_FROM  := --schematic
MISMATCH_RUNS  := steady:tt steady:ss_cold steady:ff_hot full_load:ss_cold:temp=85
CROSSINGS      := ss_cold_1v98 ss_hot ff_hot_1v62 ff_cold ss_passives_low ff_passives_high
CROSSING_BENCH := bias_start bias_loop loop_ac aux_ldo_dc aux_ldo_loop power_unit_dc array_bias_loop \
                  comparator_decide release_clamp_dc output_discharge_dc output_discharge_leak
# benches that probe devices by name, which an extraction renumbers
SCHEMATIC_ONLY := aux_ldo_dc

.PHONY: mismatch mismatch-table crossings

# A run that misses a row still leaves its samples, so its exit is not fatal.
mismatch: build
	@mkdir -p build/mismatch doc/runs
	@for run in $(MISMATCH_RUNS); do \
	    set -- $$(echo $$run | tr ':' ' '); \
	    folder=build/mismatch/$$1_$$2$${3:+_$$3}; \
	    echo "== $$1 at $$2 $${3:-}, $(SAMPLES) samples"; \
	    signoff sim signoff/gyre.toml $$1 --corner $$2 $${3:+--at $$3} --samples $(SAMPLES) \
	        $(NETLISTS_FROM) --out $$folder >$$folder.log 2>&1 || echo "$$folder: signoff sim exited non-zero"; \
	    tail -n 3 $$folder.log; \
	done
	$(MAKE) mismatch-table

# The table alone, from the runs in build/mismatch
mismatch-table:
	tclsh scripts/mismatch.tcl build/mismatch/table.md \
	    build/mismatch/steady_tt:steady.vout_mean_v:1.18:1.22 \
	    build/mismatch/steady_ss_cold:steady.vout_mean_v:1.18:1.22 \
	    build/mismatch/steady_ff_hot:steady.vout_mean_v:1.18:1.22 \
	    build/mismatch/steady_tt:steady.ripple_mv::10 \
	    build/mismatch/steady_ss_cold:steady.ripple_mv::10 \
	    build/mismatch/steady_ff_hot:steady.ripple_mv::10 \
	    build/mismatch/full_load_ss_cold_temp=85:full_load.spare_units:4: \
	    build/mismatch/full_load_ss_cold_temp=85:full_load.error_mv::20
	{ echo "Written by \`make mismatch-table\` (scripts/mismatch.tcl) from the runs in build/mismatch (those of \`make mismatch\`) on $$(date -u +%Y-%m-%d), $(SAMPLES) fixed-seed samples a run, $(if $(NETLISTS_FROM),schematic netlists of every block,netlists as signoff/gyre.toml gives them, drawn blocks extracted)."; \
	  echo; cat build/mismatch/table.md; } >doc/runs/mismatch.md

# Each block's shortest bench once at each crossing corner, the corners at once.
crossings: build
	@mkdir -p build/crossings doc/runs
	@rm -f build/crossings/rows.md build/crossings/figures.txt
	@for corner in $(CROSSINGS); do ( for bench in $(CROSSING_BENCH); do \
	    folder=build/crossings/$${bench}_$$corner; \
	    echo "== $$bench at $$corner"; \
	    flags=$$(case " $(SCHEMATIC_ONLY) " in *" $$bench "*) echo --schematic;; esac); \
	    signoff sim benches/extra/crossings.toml $$bench --corner $$corner --samples 0 $$flags \
	        --out $$folder >$$folder.log 2>&1; status=$$?; \
	    figures=$$(grep -E "^$$bench $$corner" $$folder.log); \
	    [ -n "$$figures" ] || figures="$$bench $$corner: no figure printed (exit $$status)"; \
	    echo "$$figures" | tee -a build/crossings/figures.txt; \
	    if [ -f $$folder/spec/table.md ]; then tail -n +3 $$folder/spec/table.md >>build/crossings/rows.md; \
	    else echo "| $$bench | | | | $$corner | | | run failed (exit $$status), see its log |" >>build/crossings/rows.md; fi; \
	done ) & done; wait
	{ echo "Written by \`make crossings\` on $$(date -u +%Y-%m-%d), one nominal run a bench and corner, netlists as signoff/gyre.toml gives them except for $(SCHEMATIC_ONLY), which runs on the schematic."; \
	  echo; echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; \
	  cat build/crossings/rows.md; echo; echo "Figures printed by each run, as signoff sim printed them:"; echo; \
	  echo '```'; cat build/crossings/figures.txt; echo '```'; } >doc/runs/crossings.md
