PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/spin_sequencer.vvp

.PHONY: all netlist sequencer layout extracted chain crossings budget test pytest signoff noise-check
all: netlist sequencer layout extracted

netlist: $(NETLISTS)

sequencer: $(SEQUENCER)

# loaded by the chain benches through d_cosim
$(SEQUENCER): rtl/spin_sequencer.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem $(notdir $<)
	@test -s $@

# Magic draws the DDA from its script and writes GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/dda.gds

build/layout/dda.gds: layout/dda.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/dda.log 2>&1; \
	  test -s $@ || { tail -20 build/layout/dda.log; exit 1; }

# Magic's extraction of the DDA with its parallel fingers joined, which the
# chain benches simulate; signoff checks it against the schematic
extracted: build/extracted/dda_merged.spice

build/extracted/dda_merged.spice: build/layout/dda.gds build/xschem/dda.spice corspin/merge_fingers.py
	signoff extract signoff/dda.toml dda
	python3 -m corspin.merge_fingers build/extracted/dda.spice $@

# the step bench at typical and VOUT over its third spinning cycle
STEP_RUN := build/signoff/chain/spec/step/typical
chain: all
	signoff sim signoff/corspin.toml step --corner typical --out build/signoff/chain
	python3 -m corspin.plot cycle $(STEP_RUN)/step.raw build/vout_cycle.png
	@echo "plot: build/vout_cycle.png"

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

# Block benches once at the crossings of the ranges, outside CI
CROSSINGS := ss_cold ff_hot_low_vdd ss_passives_low ff_passives_high
CROSSING_BENCHES := tgate_ron bias dda_loop cm_loop cm_range summer_loop noise step
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)@$(corner).log))

crossings: all
	rm -rf build/crossings
	@mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit
	$(MAKE) -j$(shell nproc) $(CROSSING_RUNS)
	python3 -m corspin.crossings build/crossings > doc/crossings.md

# a failed run is kept with its exit status and shows in the table
build/crossings/%.log:
	@mkdir -p build/crossings
	-signoff sim benches/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
	  --out build/crossings/$* > $@ 2>&1; echo "exit $$?" >> $@

# Error budget, outside CI: the zero-field bench on five mismatch samples,
# with one group of blocks matched at a time, with and without the ripple,
# at typical and at slow_cold, where the offset and ripple mismatch rows
# had their worst case in the CI run of 36927f0, and the noise bench's split
# by block at each corner. The tree must be clean, since the report is
# stamped with its commit.
BUDGET_SAMPLES := 5
BUDGET_CORNERS := typical slow_cold
BUDGET_AT_design :=
BUDGET_AT_plate := --at plate_excess=0
BUDGET_AT_switches := --at switch_scale=0
BUDGET_AT_dda := --at dda_scale=0
BUDGET_AT_sampler := --at sampler_scale=0
BUDGET_AT_summer := --at summer_scale=0
BUDGET_AT_matched := --at switch_scale=0 --at dda_scale=0 --at sampler_scale=0 --at summer_scale=0
BUDGET_GROUPS := design plate switches dda sampler summer matched
BUDGET_VARIANTS := $(BUDGET_GROUPS) $(filter-out ripple_plate,$(BUDGET_GROUPS:%=ripple_%))
BUDGET_RUNS := $(foreach corner,$(BUDGET_CORNERS),$(BUDGET_VARIANTS:%=build/budget/$(corner)/%.log)) \
  build/budget/noise.log

budget: all
	rm -rf build/budget
	@mkdir -p build/budget
	git describe --always --dirty > build/budget/commit
	$(MAKE) -j$(shell nproc) $(BUDGET_RUNS)
	python3 -m corspin.budget build/budget > doc/budget.md

build/budget/noise.log:
	-signoff sim signoff/corspin.toml noise -j 1 --out build/budget/noise > $@ 2>&1; echo "exit $$?" >> $@

# a variant's name is its group, with ripple_ in front for the rippled run
budget_corner = $(word 3,$(subst /, ,$1))
budget_variant = $(basename $(word 4,$(subst /, ,$1)))
budget_group = $(patsubst ripple_%,%,$(call budget_variant,$1))
budget_ripple = $(if $(filter ripple_%,$(call budget_variant,$1)),--at ripple=0.05)

build/budget/%.log:
	@mkdir -p $(dir $@)
	-signoff sim benches/budget.toml budget --corner $(call budget_corner,$@) --samples $(BUDGET_SAMPLES) -j 1 \
	  $(call budget_ripple,$@) $(BUDGET_AT_$(call budget_group,$@)) --out $(basename $@) > $@ 2>&1; echo "exit $$?" >> $@

# The sequencer through the stock OpenROAD flow by hand, with the figures of the flow
# bench and a picture of the routed layout
PYTHON_EXE ?= python3
.PHONY: flow
flow:
	python3 -m corspin.flow build/flow
	$(PYTHON_EXE) -m corspin.layout_png build/flow/results/sky130hd/spin_sequencer/base/6_final.gds \
	  build/flow/sequencer_layout.png 600
	@echo "picture: build/flow/sequencer_layout.png"

# Start-up from a 100 us supply ramp with the clock running, once at each
# corner, outside CI (about 1,000 s of CPU a corner, two at a time)
STARTUP_CORNERS := typical slow_cold fast_hot
.PHONY: startup
startup: all
	rm -rf build/startup
	@mkdir -p build/startup
	git describe --always --dirty > build/startup/commit
	$(MAKE) -j2 $(STARTUP_CORNERS:%=build/startup/%.log)
	python3 -m corspin.startup report build/startup > doc/startup.md

build/startup/%.log:
	-signoff sim benches/startup.toml startup_clocked --corner $* -j 1 --at ramp=100u --at lead=3200 \
	  --out build/startup/$* > $@ 2>&1; echo "exit $$?" >> $@

# Seeded transient noise of one channel's auto-zero sample against the noise
# bench's weighting of the poly bypass, at fast_hot in the auto-zero schedule
# and with the bypass held open and held closed, outside CI (about 180 s of
# CPU a run, two at a time; its result is in doc/failures.md)
NOISE_CHECK_CYCLES := 500
NOISE_CHECK_AT_schedule :=
NOISE_CHECK_AT_open := --at bypass_high=0
NOISE_CHECK_AT_closed := --at bypass_low=1
NOISE_CHECK_MODES := schedule open closed

noise-check: all
	rm -rf build/noise_check
	@mkdir -p build/noise_check
	git describe --always --dirty > build/noise_check/commit
	$(MAKE) -j2 $(NOISE_CHECK_MODES:%=build/noise_check/%.log)
	@for mode in $(NOISE_CHECK_MODES); do grep "^noise_check" build/noise_check/$$mode.log; \
	  tail -1 build/noise_check/$$mode.log | grep -qx "exit 0" || { echo "noise-check: the $$mode run failed"; exit 1; }; \
	done

build/noise_check/%.log:
	-signoff sim benches/noise_check.toml noise_check --corner fast_hot -j 1 --at cycles=$(NOISE_CHECK_CYCLES) \
	  $(NOISE_CHECK_AT_$*) --out build/noise_check/$* > $@ 2>&1; echo "exit $$?" >> $@
