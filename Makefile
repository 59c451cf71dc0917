# ============================================================================
# Makefile                build, run and test GYRE
# ============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := power_unit power_unit_lift array_bias aux_ldo aux_boost gate_limit comparator bias release_clamp undershoot_clamp output_discharge power_on_reset output_sink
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
                  comparator_decide release_clamp_dc undershoot_clamp_dc output_discharge_dc \
                  output_discharge_leak por_start output_sink_dc wake entry full_wake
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

# ----------------------------------------------------------------------------
# Controller through OpenROAD-flow-scripts
# ----------------------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
FLOW_RUN  := build/flow/run
FLOW_GDS  := $(FLOW_RUN)/results/sky130hd/gyre_ctrl/base/6_final.gds

.PHONY: flow flow-plot

flow: $(FLOW_GDS)

# The log is written first and printed after, so a failed run keeps its exit.
$(FLOW_GDS): rtl/gyre_ctrl.sv flow/config.mk flow/gyre_ctrl.sdc flow/flow.tcl
	@mkdir -p build/flow
	FLOW_HOME=$(FLOW_HOME) tclsh flow/flow.tcl $(FLOW_RUN) >build/flow/run.log 2>&1; \
	    status=$$?; cat build/flow/run.log; exit $$status

flow-plot: doc/plots/gyre_ctrl_layout.png

doc/plots/gyre_ctrl_layout.png: $(FLOW_GDS) layout/plot.rb
	klayout -b -r layout/plot.rb -rd gds=$< -rd png=$@ -rd width=600 \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# ----------------------------------------------------------------------------
# Real-number model: long records and the output noise estimate
# ----------------------------------------------------------------------------

MODEL_CONFIG  ?= signoff/gyre.toml
MODEL_RUNS    := build/model-runs
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_TT      := $(MODEL_RUNS)/model_tt/spec/model/tt

.PHONY: model-runs model-benches model-records model-noise model-agreement

# Every part is written to build first, so one can be rerun alone.
model-runs: model-records model-noise model-agreement
	{ cat $(MODEL_RUNS)/records.md; echo; cat $(MODEL_RUNS)/noise.md; echo; \
	  cat $(MODEL_RUNS)/agreement.md; } >doc/runs/model.md

# The model bench and the transistor wake and steady at each corner, two runs
# at a time. A run whose rows fail still leaves its figures, which the
# agreement reads, so only a missing figure stops the record.
model-benches: build
	@mkdir -p $(MODEL_RUNS)
	for corner in $(MODEL_CORNERS); do \
	    echo "== model, wake and steady at $$corner"; \
	    signoff sim $(MODEL_CONFIG) model --corner $$corner --out $(MODEL_RUNS)/model_$$corner \
	        >$(MODEL_RUNS)/model_$$corner.log 2>&1 & \
	    signoff sim $(MODEL_CONFIG) wake --corner $$corner --samples 0 --out $(MODEL_RUNS)/wake_$$corner \
	        >$(MODEL_RUNS)/wake_$$corner.log 2>&1 & \
	    wait; \
	    signoff sim $(MODEL_CONFIG) steady --corner $$corner --samples 0 --out $(MODEL_RUNS)/steady_$$corner \
	        >$(MODEL_RUNS)/steady_$$corner.log 2>&1; \
	    cat $(MODEL_RUNS)/model_$$corner.log $(MODEL_RUNS)/wake_$$corner.log $(MODEL_RUNS)/steady_$$corner.log; \
	done

# tt parameters from the model bench, then the load, wake, supply and ripple records
model-records: model-benches
	tclsh scripts/model.tcl records $(MODEL_TT) $(MODEL_RUNS)/records.md doc/plots \
	    "\`signoff sim $(MODEL_CONFIG) model --corner tt\` run on $$(date -u +%Y-%m-%d) (aux_ldo and bias extracted)"

# the model against the transistors on the wake and the ripple at each corner
model-agreement: model-benches
	tclsh scripts/model.tcl agreement $(MODEL_RUNS) $(MODEL_CONFIG) $(MODEL_RUNS)/agreement.md

model-noise: netlists
	tclsh scripts/model.tcl noise $(MODEL_RUNS)/noise $(MODEL_RUNS)/noise.md

# ----------------------------------------------------------------------------
# Quiescent budget by block, recorded in doc/runs/budget.md
# ----------------------------------------------------------------------------

BUDGET_RUNS    := build/budget
BUDGET_CORNERS := tt ss_cold ff_hot
BUDGET_LOGS    := $(foreach corner,$(BUDGET_CORNERS),$(corner)=$(BUDGET_RUNS)/$(corner)/spec/budget/$(corner)/run.log)

.PHONY: budget

# The deck meters a copy of the top level, so the copy is checked first.
budget: build
	@mkdir -p $(BUDGET_RUNS) doc/runs
	tclsh scripts/budget.tcl wiring spice/gyre.spice benches/extra/budget.sp
	@for corner in $(BUDGET_CORNERS); do \
	    echo "== budget at $$corner"; \
	    signoff sim benches/extra/budget.toml budget --corner $$corner --out $(BUDGET_RUNS)/$$corner \
	        >$(BUDGET_RUNS)/$$corner.log 2>&1 || { cat $(BUDGET_RUNS)/$$corner.log; exit 1; }; \
	    tail -n 2 $(BUDGET_RUNS)/$$corner.log; \
	done
	tclsh scripts/budget.tcl table $(BUDGET_RUNS)/table.md $(BUDGET_LOGS)
	{ echo "Written by \`make budget\` on $$(date -u +%Y-%m-%d) from \`signoff sim benches/extra/budget.toml budget\` at tt, ss_cold and ff_hot, aux_ldo and bias extracted and the other blocks schematic."; \
	  echo; echo "The table below gives the mean current of each block of GYRE at 3.4 mA from 30 to 60 us after a 10 us reference ramp (\`benches/extra/budget.sp\`, the \`steady\` board and load), in uA. Each block is metered by 0 V sources in a copy of the top level that \`scripts/budget.tcl\` checks against \`spice/gyre.spice\`, and the auxiliary LDO and the power array are counted less the current that they deliver to VOUT."; \
	  echo; cat $(BUDGET_RUNS)/table.md; \
	  echo; echo "The sum of the blocks and the controller's current add up to \`iq_ua\`. The controller's current is the flow bench's power at 1 MHz (9.691 uW at 1.8 V, tt_025C_1v80), scaled with the rail, as in \`steady\`. The charge that the two board capacitors gained over the window comes from the output ripple, because the window does not end at the phase of the dither at which it began, and \`iq_ua\` leaves it out as \`steady\` does."; \
	} >doc/runs/budget.md

# ----------------------------------------------------------------------------
# Load sweep at tt, recorded in doc/runs/load_sweep.md
# ----------------------------------------------------------------------------

LOAD_RUNS := build/load_sweep
LOADS     := 0.1m 0.2m 0.4m 0.7m 1m 1.5m 2m 2.6m 3.4m 4.5m 6m 10m
EMPTY     :=
COMMA     := ,
LOAD_LIST := $(subst $(EMPTY) $(EMPTY),$(COMMA),$(strip $(LOADS)))

.PHONY: load-sweep

# A failed run stays in the record with its reason, so the table is written
# before the exit of signoff sim is passed on.
load-sweep: build
	@mkdir -p build doc/runs doc/plots
	signoff sim benches/extra/load_sweep.toml load_sweep --corner tt --samples 0 --at iload=$(LOAD_LIST) \
	    -j 4 --out $(LOAD_RUNS) >$(LOAD_RUNS).log 2>&1; status=$$?; cat $(LOAD_RUNS).log; \
	    tclsh scripts/load_sweep.tcl $(LOAD_RUNS) doc/runs/load_sweep.md doc/plots/load_sweep.png $(LOADS) || exit 1; \
	    exit $$status

# ----------------------------------------------------------------------------
# Mode changes, recorded in doc/runs/transitions.md
# ----------------------------------------------------------------------------

TRANSITION_RUNS := build/transitions
TRANSITIONS     := wake:tt:iwake=0.99m,1.69m,9.99m wake:ss_cold:iwake=0.99m,1.69m,9.99m \
                   wake:ff_hot:iwake=0.99m,1.69m,9.99m sleep_entry:tt sleep_entry:ss_cold \
                   sleep_entry:ff_hot enable_pulse:tt:tlow=200n,3u \
                   sleep_wake:tt:gap=5u,15u,30u,50u sleep_wake:ss_cold:gap=5u,15u,30u,50u \
                   sleep_wake:ff_hot:gap=5u,15u,30u,50u partial_release:tt:ifrom=10m,3.4m \
                   partial_release:ss_cold:ifrom=10m,3.4m partial_release:ff_hot:ifrom=10m,3.4m

.PHONY: transitions

# Each run's figures as signoff sim printed them; a run that prints none
# stays in the record with its exit status. Every case takes about 0.5 GB,
# so at most TRANSITION_JOBS run at once, each sweep one value at a time.
TRANSITION_JOBS := 6

transitions: build
	@mkdir -p $(TRANSITION_RUNS) doc/runs
	@rm -f $(TRANSITION_RUNS)/figures.txt $(TRANSITION_RUNS)/*.figures
	@printf '%s\n' $(TRANSITIONS) | xargs -P $(TRANSITION_JOBS) -I RUN sh -c '\
	    set -- $$(echo RUN | tr ":" " "); \
	    folder=$(TRANSITION_RUNS)/$$1_$$2; \
	    signoff sim benches/extra/transitions.toml $$1 --corner $$2 --samples 0 -j 1 $${3:+--at $$3} \
	        --out $$folder >$$folder.log 2>&1; status=$$?; \
	    figures=$$(grep -E "^$$1 $$2" $$folder.log); \
	    [ -n "$$figures" ] || figures="$$1 $$2: no figure printed (exit $$status)"; \
	    echo "$$figures" >$$folder.figures; echo "$$figures"'
	cat $(TRANSITION_RUNS)/*.figures >$(TRANSITION_RUNS)/figures.txt
	{ echo "Written by \`make transitions\` on $$(date -u +%Y-%m-%d), one nominal run a case, \`signoff sim benches/extra/transitions.toml\` with the netlists that signoff/gyre.toml gives (aux_ldo and bias extracted, the other blocks schematic)."; \
	  echo; echo "Figures printed by each run, as signoff sim printed them:"; echo; \
	  echo '```'; sort $(TRANSITION_RUNS)/figures.txt; echo '```'; } >doc/runs/transitions.md

# ----------------------------------------------------------------------------
# Wake under mismatch, recorded in doc/runs/wake_mismatch.md
# ----------------------------------------------------------------------------

WAKE_SAMPLES := 10
WAKE_RUNS    := build/wake_mismatch

.PHONY: wake-mismatch

# The undershoot clamp's trip level moves the wake figure nearly one for one,
# and ff_hot, where the sleep level sits highest, has the least margin.
wake-mismatch: build
	@mkdir -p $(WAKE_RUNS) doc/runs
	signoff sim signoff/gyre.toml wake --corner ff_hot --samples $(WAKE_SAMPLES) -j 4 \
	    --out $(WAKE_RUNS)/ff_hot >$(WAKE_RUNS)/ff_hot.log 2>&1 || echo "$(WAKE_RUNS)/ff_hot: signoff sim exited non-zero"
	tail -n 3 $(WAKE_RUNS)/ff_hot.log
	tclsh scripts/mismatch.tcl $(WAKE_RUNS)/table.md \
	    $(WAKE_RUNS)/ff_hot:wake.undershoot_mv::60 $(WAKE_RUNS)/ff_hot:wake.sleep_error_mv::20
	{ echo "Written by \`make wake-mismatch\` (scripts/mismatch.tcl) on $$(date -u +%Y-%m-%d), $(WAKE_SAMPLES) fixed-seed samples of \`wake\` at ff_hot, netlists as signoff/gyre.toml gives them (aux_ldo and bias extracted)."; \
	  echo; cat $(WAKE_RUNS)/table.md; } >doc/runs/wake_mismatch.md
