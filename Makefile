PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQUENCER := build/rtl/spin_sequencer.vvp

.PHONY: all netlist sequencer layout chain test pytest signoff
all: netlist sequencer layout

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

# the step bench at typical and VOUT over its third spinning cycle
STEP_RUN := build/signoff/chain/spec/step/typical
chain: all
	signoff sim signoff/corspin.toml step --corner typical --out build/signoff/chain
	python3 -m corspin.plot $(STEP_RUN)/step.raw build/vout_cycle.png
	@echo "plot: build/vout_cycle.png"

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done
