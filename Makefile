# ------------------------------------------------------------------------------
# Makefile: netlists, benches, plots and tests of devon-quad
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/devon_quad.toml
CORNER  ?= tt

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL      := $(wildcard rtl/*.sv)

# Corner whose start codes (bench/loop/presets.csv) the controller of the
# behavioural deck is built with
PRESET_CORNER ?= tt

export TMPDIR := /tmp

.PHONY: all build netlist rtl test logic model loop loop-whole loop-behavioural ring crossings plots clean

all: ring loop plots

build: netlist rtl

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# xschem exits 1 without a netlist where HOME has no .xschem folder.

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc -o build/cells $<
	@test -s $@

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

rtl: build/rtl/ctrl_cosim.vvp build/rtl/pll_ctrl.json

build/rtl/ctrl_cosim.vvp: bench/loop/ctrl_cosim.sv $(RTL) bench/loop/build_ctrl_cosim.sh bench/loop/presets.csv Makefile
	bench/loop/build_ctrl_cosim.sh $(PRESET_CORNER)

build/rtl/pll_ctrl.json: $(RTL)
	@mkdir -p build/rtl
	yosys -q -p "read_slang $(RTL); synth -top pll_ctrl; check -assert; write_json $@" > build/rtl/synth.log

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: logic
	$(PYTHON) -m pytest -q tests

logic:
	bench/logic/run_logic.sh

# ------------------------------------------------------------------------------
# Benches and plots
# ------------------------------------------------------------------------------

RING_RUN := build/signoff/devon_quad.sim.ring/spec/ring/$(CORNER)
LOOP_PLOT := build/signoff/devon_quad.sim.loop/spec/loop/$(CORNER)/settling

ring: build
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

model: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# The whole transistor loop (300 ns, about 40 minutes of CPU a corner) in
# place of the two-run form, outside CI. Its results are recorded by hand.
loop-whole: build
	LOOP_RUN=whole $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# The behavioural deck runs outside signoff, in its own folder, with the
# project's path written in for the includes and d_cosim.
BEHAVIOURAL := build/loop_behavioural

loop-behavioural: rtl
	@mkdir -p $(BEHAVIOURAL)
	sed 's|$$ROOT|$(CURDIR)|g; s|^\.include bench/|.include $(CURDIR)/bench/|; s|^\.include spice/|.include $(CURDIR)/spice/|' \
	    bench/loop/behavioural.sp > $(BEHAVIOURAL)/deck.sp
	sed 's|$$ROOT|$(CURDIR)|g' bench/loop/harness.sp > $(BEHAVIOURAL)/harness.sp
	sed -i 's|^\.include $(CURDIR)/bench/loop/harness.sp|.include harness.sp|' $(BEHAVIOURAL)/deck.sp
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi\n' > $(BEHAVIOURAL)/.spiceinit
	cd $(BEHAVIOURAL) && ngspice -b deck.sp > run.log 2>&1
	$(PYTHON) bench/loop/post.py $(BEHAVIOURAL)

# Block benches at the crossings of the corner ranges, outside CI. Results go
# to build/crossings/results.rst, failures included.
CROSSINGS_JOBS ?= 1

crossings: netlist
	$(PYTHON) tools/crossings.py --jobs $(CROSSINGS_JOBS)

# Plots of the last ring and loop runs at CORNER
plots:
	@mkdir -p doc/plots
	$(PYTHON) tools/plot_tuning.py $(RING_RUN)/ring_tuning.dat --corner $(CORNER) \
	    --run "signoff sim ring, schematic" --out doc/plots/tuning_curves.png
	$(PYTHON) tools/plot_lock.py $(LOOP_PLOT) doc/plots/lock_transient.png \
	    "settling run of the loop bench at $(CORNER), fitted oscillator and divider views (signoff sim loop)"

# ------------------------------------------------------------------------------
# Physical design
# ------------------------------------------------------------------------------
# The controller through ORFS on ASAP7 in build/flow, then the image of the
# routed layout. Set FLOW_CORES to change the two threads of OpenROAD.

FLOW_CORES ?= 2
FLOW_GDS   := build/flow/results/asap7/pll_ctrl/base/6_final.gds

.PHONY: flow flow-plot

flow:
	NUM_CORES=$(FLOW_CORES) flow/run.sh

flow-plot:
	$${PYTHON_EXE:-python3} tools/plot_layout.py $(FLOW_GDS) doc/plots/pll_ctrl_routed.png

clean:
	rm -rf build
