PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := bias opamp trim_dac reset_switch comparator synapse leak
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout png rules sim test check train inhibit inhibit_model step crossings power_up ramp_rates opamp_load forced_code worst_seed cost flow logic characterize plots mirror
all: netlists rtl layout

include rtl/rtl.mk

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked
build/xschem/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: build/layout/integrator.gds

# Magic exits 0 after a script error, so the log and the GDS are checked
build/layout/integrator.gds: layout/integrator.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/integrator.tcl </dev/null >magic.log 2>&1
	@! grep -i -B2 -A2 "error" $(@D)/magic.log || { echo "Magic reported errors, see $(@D)/magic.log"; exit 1; }
	@test -s $@ || { echo "no GDS from layout/integrator.tcl"; exit 1; }

# LU.b and the wide-metal spacing rules, by the project's own script
rules: build/layout/integrator.gds
	tclsh layout/rules.tcl $< integrator

png: doc/integrator_layout.png

# Magic reads its layer colours only with a display open, so it plots under
# a virtual one
doc/integrator_layout.png: layout/plot.tcl build/layout/integrator.gds
	rm -f build/layout/integrator.pnm
	cd build/layout && xvfb-run -a $(subst -dnull,-d XR,$(MAGIC)) $(CURDIR)/layout/plot.tcl </dev/null >plot.log 2>&1
	@test -s build/layout/integrator.pnm || { echo "no picture from layout/plot.tcl, see build/layout/plot.log"; exit 1; }
	pnmtopng build/layout/integrator.pnm >$@

# main job of the column: the neuron bench at typical
sim: all
	signoff sim signoff/iguron.toml neuron --corner tt

test:
	tclsh tests/all.tcl

check: all test rules
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the controller's testbenches in Icarus
logic:
	signoff sim signoff/iguron.toml logic

# the controller through the kit's stock OpenROAD flow
flow:
	signoff sim signoff/iguron.toml flow

train:
	tclsh benches/neuron_train.tcl
	tclsh benches/model_train.tcl

# runs kept outside CI, recorded in doc/records.rst
inhibit: all
	signoff sim signoff/iguron.toml inhibit --corner tt

inhibit_model: all
	signoff sim signoff/iguron.toml inhibit_model --corner tt

step: all
	signoff sim signoff/iguron.toml step --corner tt

power_up: all
	signoff sim signoff/iguron.toml power_up_supply power_up_bias --corner tt -j 2

ramp_rates: all
	signoff sim signoff/iguron.toml calibrate calibrate_slow --corner tt -j 2

# each block's shortest bench at the crossings of the specification's ranges
CROSSING_CORNERS := slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives
CROSSING_BENCHES := loop openloop psrr threshold packet leak calibrate
crossings: all
	signoff sim crossings/iguron.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4

opamp_load: all
	signoff sim signoff/iguron.toml opamp_load --corner tt --at cload=0,0.25p,0.5p,0.75p,1p,1.5p,2p -j 2

cost: all
	signoff sim signoff/iguron.toml event_cost --corner tt

# the benches that the bias mirror bears on, at the three corners
mirror: all
	signoff sim signoff/iguron.toml tail bias_start openloop loop loop_strobe psrr step leak --corner tt,slow_cold,fast_hot -j 2

forced_code: all
	signoff sim signoff/iguron.toml charge_code --corner tt --at code=15,14 -j 2

worst_seed: all
	signoff sim crossings/iguron.toml charge neuron balanced --corner tt --samples 4 -j 4

# op-amp characterization for the datasheet
OPAMP_BENCHES := opamp_offset opamp_cmr opamp_swing opamp_openloop opamp_cmrr opamp_psrr opamp_rout opamp_slew opamp_step opamp_noise
characterize: all
	signoff sim signoff/iguron.toml $(OPAMP_BENCHES) --corner tt -j 2

# plots of the datasheet, each from its own run at tt
RUNS := build/signoff/iguron.sim
plots: all
	signoff sim signoff/iguron.toml neuron --corner tt
	tclsh plots/neuron.tcl $(RUNS).neuron/spec/neuron/tt doc/neuron_train.png build/plots/neuron_train.gp
	signoff sim signoff/iguron.toml loop --corner tt
	tclsh plots/loop.tcl $(RUNS).loop/spec/loop/tt doc/loop_gain.png build/plots/loop_gain.gp
	signoff sim signoff/iguron.toml threshold --corner tt -j 2
	tclsh plots/threshold.tcl $(RUNS).threshold/spec/values.csv doc/threshold_error.png build/plots/threshold_error.gp
	signoff sim signoff/iguron.toml opamp_openloop --corner tt
	tclsh plots/opamp_gain.tcl $(RUNS).opamp_openloop/spec/opamp_openloop/tt doc/opamp_gain.png build/plots/opamp_gain.gp
