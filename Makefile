PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORE_CELLS := core_pair varactor_pair range_switch buffer_stage

.PHONY: all netlists ctrl-netlist test vco signoff check clean layout extracted layout-resistance layout-picture model-curves margins sensitivity-curve iref-range ctrl-flow ctrl-picture ctrl-gates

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

# stork_ctrl on the kit's cells, as gate-level verilog and as one spice subcircuit
STDCELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_TYPICAL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

ctrl-netlist: build/ctrl/stork_ctrl.v build/ctrl/stork_ctrl.spice

# abc hangs with a long TMPDIR
build/ctrl/stork_ctrl.v: rtl/stork_ctrl.sv rtl/synth.tcl $(STDCELL_TYPICAL)
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

# synthesis writes build/ctrl/stork_ctrl_bits.v beside it
build/ctrl/stork_ctrl.spice: build/ctrl/stork_ctrl.v rtl/spice_netlist.tcl $(STDCELL_SPICE)
	tclsh rtl/spice_netlist.tcl build/ctrl/stork_ctrl_bits.v $(STDCELL_SPICE) $@

# the drawn core: magic draws it, with the kit's hbt and rppd pcells from klayout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_TCL := layout/stork_core.tcl layout/varactor_pair.tcl layout/range_switch.tcl

layout: build/layout/stork_core.gds

extracted: build/merged/stork_core.spice

build/layout/stork_core.gds: $(LAYOUT_TCL) layout/pcell.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/stork_core.tcl < /dev/null > stork_core.log 2>&1
	@grep -q '^stork_core bbox' build/layout/stork_core.log || { tail -20 build/layout/stork_core.log; rm -f $@; exit 1; }

# the drawn core as signoff extracts it, for capacitance only; the same netlist with its identical
# fingers merged, which simulates about four times faster; that one with its varactors' junctions as
# drawn; and that one with the series resistance of the rf wiring put in, which every row of
# signoff/stork.toml simulates; the junctions and the resistance are measured on the gds
build/extracted/stork_core.spice: build/layout/stork_core.gds $(NETLISTS) build/netlist/stork_core.spice
	signoff extract signoff/stork_core.toml stork_core

build/merged/stork_core.fingers.spice: build/extracted/stork_core.spice layout/merge_devices.tcl
	@mkdir -p build/merged
	tclsh layout/merge_devices.tcl $< $@

build/merged/stork_core.plain.spice: build/merged/stork_core.fingers.spice build/wiring/stork_core.txt layout/set_junctions.tcl layout/figures.tcl
	tclsh layout/set_junctions.tcl $< build/wiring/stork_core.txt $@

build/wiring/stork_core.txt: build/layout/stork_core.gds benches/wiring.py
	@mkdir -p build/wiring
	python3 benches/wiring.py > $@.part
	mv $@.part $@

build/merged/stork_core.spice: build/merged/stork_core.plain.spice build/wiring/stork_core.txt layout/add_wiring.tcl layout/figures.tcl
	tclsh layout/add_wiring.tcl $< build/wiring/stork_core.txt $@

# the series resistance of the drawn core's rf paths and their worst cut, measured on its gds
layout-resistance: build/wiring/stork_core.txt
	cat $<

layout-picture: doc/stork_core_layout.png

PYTHON_EXE ?= python3

doc/stork_core_layout.png: build/layout/stork_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# stork_ctrl through the kit's stock OpenROAD flow, into build/ctrl/flow
CTRL_FLOW := build/ctrl/flow
CTRL_GDS := $(CTRL_FLOW)/results/ihp-sg13g2/stork_ctrl/base/6_final.gds

ctrl-flow:
	tclsh rtl/flow/ctrl_flow.tcl $(CTRL_FLOW)

$(CTRL_GDS): rtl/stork_ctrl.sv $(wildcard rtl/flow/*)
	tclsh rtl/flow/ctrl_flow.tcl $(CTRL_FLOW)

ctrl-picture: doc/stork_ctrl_layout.png

# stork_ctrl as transistors at every code and corner: too long for ci, which runs code 0 alone in
# the divider bench. One corner a call, because the deck has no vdd of its own to follow
CTRL_CORNERS ?= tt slow_cold fast_hot slow_hot fast_cold

ctrl-gates: netlists ctrl-netlist
	@mkdir -p build/ctrl
	@rm -f build/ctrl/gates.log
	for corner in $(CTRL_CORNERS); do \
	  signoff sim signoff/stork.toml ctrl_gates --corner $$corner --out build/ctrl/gates/$$corner >> build/ctrl/gates.log 2>&1 \
	    || { cat build/ctrl/gates.log; exit 1; }; \
	done
	grep '^ctrl_gates ' build/ctrl/gates.log

doc/stork_ctrl_layout.png: $(CTRL_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

clean:
	rm -rf build

# one test holds the benches' start to the device names of the simulated core
test: extracted
	python3 -m pytest -q tests

vco: netlists ctrl-netlist layout extracted
	signoff sim signoff/stork.toml vco --corner tt

# the model alone at every corner, VTUNE in 10 mV steps in both ranges: too long for ci
# signoff sim reports the model rows as not measured here, so the curves themselves decide
CURVE_STEP ?= 0.01

model-curves: netlists ctrl-netlist layout extracted
	@mkdir -p build/model
	-signoff sim signoff/stork.toml model --corner tt,slow_cold,fast_hot,slow_hot,fast_cold -j 5 \
	  --at curve_step=$(CURVE_STEP) --out build/model/runs > build/model/runs.log 2>&1
	python3 -m model.curves build/model/runs/spec/model build/model/curves.csv

# the first stage's sensitivity at all eleven frequencies and every corner, for the datasheet's plot:
# too long for ci, which runs the row's three band frequencies alone
SENSITIVITY_JOBS ?= 5

sensitivity-curve: netlists ctrl-netlist layout extracted
	@mkdir -p build/sensitivity
	signoff sim signoff/stork.toml divider_sensitivity --corner tt,slow_cold,fast_hot,slow_hot,fast_cold \
	  -j $(SENSITIVITY_JOBS) --at sensitivity_curve=1 --out build/sensitivity/runs > build/sensitivity/runs.log 2>&1 \
	  || { cat build/sensitivity/runs.log; exit 1; }
	grep '^divider_sensitivity ' build/sensitivity/runs.log

# the tolerance and IREF rows of margins/stork.toml at the corners and points they name: too long for ci
# a missed row is printed in build/margins/rows.txt, which the datasheet records, so none stops make
MARGIN_SIM := signoff sim margins/stork.toml
# the IREF rows run alone: the other rows' samples and tolerances are held at the bench's own values, or
# each would add its sweep to these runs
IREF_ROW_POINTS := --samples 0 --at lloop=40p --at tank_k=0.45 --at line_loss=1

margins: netlists ctrl-netlist layout extracted
	@mkdir -p build/margins
	-$(MARGIN_SIM) vco --corner tt,slow_cold,fast_hot,slow_hot,fast_cold --at lsupply=1n \
	  --out build/margins/supply > build/margins/supply.log 2>&1
	-$(MARGIN_SIM) output --corner slow_hot,slow_cold --at vtune=0.2,0.6,1.0 --at lloop=20p,80p \
	  --out build/margins/loop > build/margins/loop.log 2>&1
	-$(MARGIN_SIM) output --corner slow_hot,slow_cold --at vtune=0.2,1.0 --at tank_k=0.4,0.5 \
	  --out build/margins/tank_k > build/margins/tank_k.log 2>&1
	-$(MARGIN_SIM) output --corner slow_hot,slow_cold --at vtune=0.2,1.0 --at line_loss=2 \
	  --out build/margins/line_loss > build/margins/line_loss.log 2>&1
	-$(MARGIN_SIM) output --corner slow_hot $(IREF_ROW_POINTS) --at vtune=0.2,0.6,1.0 --at iref_dc=80e-6 \
	  --out build/margins/iref_low > build/margins/iref_low.log 2>&1
	-$(MARGIN_SIM) output --corner fast_hot,fast_cold $(IREF_ROW_POINTS) --at vtune=0.8,1.0 --at iref_dc=120e-6 \
	  --out build/margins/iref_high > build/margins/iref_high.log 2>&1
	grep -h '^row \(supply_1nh\|loop_output\|tank_k_output\|line_loss_output\)' build/margins/supply.log \
	  build/margins/loop.log build/margins/tank_k.log build/margins/line_loss.log > build/margins/rows.txt
	grep -h '^row review_iref_low' build/margins/iref_low.log >> build/margins/rows.txt
	grep -h '^row review_iref_high' build/margins/iref_high.log >> build/margins/rows.txt
	cat build/margins/rows.txt

# the output, tuning and vswr rows with IREF away from 100 uA, for the datasheet's IREF
# range: too long for ci, and a missed row is what the range is read from, so none stops make
IREF_POINTS ?= 80u,85u,90u,110u,120u,130u
IREF_JOBS ?= 6
IREF_SIM := signoff sim signoff/stork.toml --corner tt,slow_cold,fast_hot,slow_hot,fast_cold --samples 0 -j $(IREF_JOBS)

iref-range: netlists ctrl-netlist layout extracted
	@mkdir -p build/iref
	-$(IREF_SIM) output --at vtune=0.2,0.6,0.9,1.0 --at iref_dc=$(IREF_POINTS) \
	  --out build/iref/output > build/iref/output.log 2>&1
	-$(IREF_SIM) tuning --at iref_dc=$(IREF_POINTS) --out build/iref/tuning > build/iref/tuning.log 2>&1
	-signoff sim signoff/stork.toml output_load --corner fast_hot,fast_cold --samples 0 -j $(IREF_JOBS) \
	  --at vtune=0.8,0.9 --at iref_dc=110u,120u,130u --out build/iref/output_load > build/iref/output_load.log 2>&1
	grep -h -E '^(output_wide|output_fine|vce_peak|vce_peak_fast_cold|varactor_oxide|wide_range|fine_range|vce_peak_vswr),' \
	  build/iref/*/spec/values.csv > build/iref/rows.txt
	cat build/iref/rows.txt

# every configuration in signoff/, whole, then the open items
signoff: netlists ctrl-netlist layout extracted
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the tests and the smaller configurations run beside the longest one, into logs printed after it,
# so that no core waits for them
MAIN_CONFIG := signoff/stork.toml
SIDE_CONFIGS := $(filter-out %.limits.toml $(MAIN_CONFIG),$(wildcard signoff/*.toml))

check: netlists ctrl-netlist layout extracted
	@mkdir -p build/check; status=0; pids=""; \
	python3 -m pytest -q tests > build/check/test.log 2>&1 & pids="$$!"; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	echo "== signoff run $(MAIN_CONFIG)"; signoff run $(MAIN_CONFIG) || status=1; \
	set -- $$pids; wait $$1 || status=1; shift; echo "== make test"; cat build/check/test.log; \
	for config in $(SIDE_CONFIGS); do wait $$1 || status=1; shift; \
	  echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

build/netlist/varactor_pair.spice: xschem/varactor_pair.sym

# datasheet plots from one signoff run folder and the commit that it ran on
PLOT_RUN ?= build/signoff/stork
PLOT_COMMIT ?= HEAD
PLOTS ?= tuning output model sensitivity

.PHONY: datasheet-plots
datasheet-plots:
	tclsh doc/plots.tcl $(PLOT_RUN) $(PLOT_COMMIT) $(PLOTS)
