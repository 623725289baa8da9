PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := bias opamp trim_dac reset_switch comparator synapse
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sim test check train inhibit step cost
all: netlists rtl

include rtl/rtl.mk

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked
build/xschem/%.spice: cells/%.sch cells/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# main job of the column: the neuron bench at typical
sim: all
	signoff sim signoff/iguron.toml neuron --corner tt

test:
	tclsh tests/all.tcl

check: all test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

train:
	tclsh benches/neuron_train.tcl

# runs kept outside CI, recorded in doc/records.rst
inhibit: all
	signoff sim signoff/iguron.toml inhibit --corner tt

step: all
	signoff sim signoff/iguron.toml step --corner tt

cost: all
	signoff sim signoff/iguron.toml event_cost --corner tt
