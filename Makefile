PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORE_CELLS := core_pair varactor_pair range_switch buffer_stage

.PHONY: all netlists test vco signoff check clean

all: netlists

netlists: $(NETLISTS) build/netlist/stork_core.spice

# one xschem at a time: parallel starts can truncate a netlist
.NOTPARALLEL: netlists
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# the drawn core's schematic: the hand-written level above its leaf cells, as one file
build/netlist/stork_core.spice: spice/stork_core.spice spice/varactor_fine.spice $(CORE_CELLS:%=build/netlist/%.spice)
	{ grep -hv '^\.include' spice/stork_core.spice spice/varactor_fine.spice; \
	  cat $(CORE_CELLS:%=build/netlist/%.spice); } > $@

clean:
	rm -rf build

test:
	python3 -m pytest -q tests

vco: netlists
	signoff sim signoff/stork.toml vco --corner tt

# every configuration in signoff/, whole, then the open items
signoff: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: netlists test signoff

build/netlist/varactor_pair.spice: xschem/varactor_pair.sym
