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

.PHONY: all build netlist rtl test logic model model-sweep loop loop-whole acquire-whole loop-behavioural ring crossings tail-blocks plots plot-model-step clean

all: ring loop model plots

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

# The logic benches run in sign-off (the logic bench) and with make logic.
test:
	$(PYTHON) -m pytest -q tests

logic:
	bench/logic/run_logic.sh

# ------------------------------------------------------------------------------
# Benches and plots
# ------------------------------------------------------------------------------

# Plots come from the signoff sim runs below, or from a whole signoff run
# given as PLOT_FROM (its output folder) with PLOT_RUN naming it.
PLOT_FROM ?=
ifeq ($(PLOT_FROM),)
PLOT_RUN  ?= signoff sim
RING_RUN  := build/signoff/devon_quad.sim.ring/spec/ring/$(CORNER)
LOOP_PLOT := build/signoff/devon_quad.sim.loop/spec/loop/$(CORNER)/settling
MODEL_RUN := build/signoff/devon_quad.sim.model/spec/model/$(CORNER)
else
PLOT_RUN  ?= signoff run
RING_RUN  := $(PLOT_FROM)/spec/ring/$(CORNER)
LOOP_PLOT := $(PLOT_FROM)/spec/loop/$(CORNER)/settling
MODEL_RUN := $(PLOT_FROM)/spec/model/$(CORNER)
endif

ring: build
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

model: build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# The model bench with its whole temperature sweep, -40 to 125 C and back, in
# place of the part that CI runs. Its results are recorded by hand.
model-sweep: build
	MODEL_SWEEP=whole $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# The whole transistor loop in place of the two-run form, outside CI: 600 ns
# to the reference phase step and 91 ns after it, about an hour of CPU at ff.
# Its results are recorded by hand.
loop-whole: build
	LOOP_RUN=whole $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

# The cold start's leg walk on transistors as well, in place of the model's:
# 1700 ns of the whole deck from the band search's codes, about three hours of
# CPU at tt. Its results are recorded by hand.
acquire-whole: build
	ACQUIRE_RUN=whole $(SIGNOFF) sim $(CONFIG) acquire --corner tt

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

# Block decks of ring_tail, outside CI: the reference filter's settling from
# reset (tail_filter_tb), a leg step with ramp low (tail_leg_tb) and the
# ramp's rise and fall (tail_ramp_tb), at tt, at ss and at the slow and cold
# crossing with passives high. The filter settles slowest at ss. The header
# carries the band, legs and pump of the process's row of the loop presets.
# Each deck runs in build/tail_blocks/<case>/<deck>, and a log with an
# ngspice error or an empty figure fails the target.
TAIL_BLOCKS      := build/tail_blocks
TAIL_BLOCK_DECKS := tail_filter_tb tail_leg_tb tail_ramp_tb
TAIL_BLOCK_CASES ?= tt:TT:0.70:25:1.0 ss:SS:0.665:125:1.2 ss_cold_rc_high:SS:0.665:-40:1.2
PRESETS          := bench/loop/presets.csv

tail-blocks: netlist
	@for spec in $(TAIL_BLOCK_CASES); do for deck in $(TAIL_BLOCK_DECKS); do \
	    set -- $$(echo $$spec | tr ':' ' '); \
	    folder=$(TAIL_BLOCKS)/$$1/$$deck; mkdir -p $$folder; \
	    codes=$$(awk -F, -v row=$$(echo $$2 | tr A-Z a-z) \
	        '$$1 == row {print ".param band=" $$2 " legs=" $$3 " pump=" $$4}' $(PRESETS)); \
	    if [ -z "$$codes" ]; then echo "$$1: no row for $$2 in $(PRESETS)"; exit 1; fi; \
	    printf '%s\n' "* $$1: $$2, $$3 V, $$4 C, rfac = cfac = $$5" \
	        ".include $${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_$$2.pm" \
	        ".option method=trap" ".temp $$4" ".param vdd=$$3" \
	        ".param rfac=$$5" ".param cfac=$$5" ".param cwire=0.15f" "$$codes" > $$folder/header.sp; \
	    printf 'set num_threads=1\nosdi %s\n' "$${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > $$folder/.spiceinit; \
	    sed -E 's#^\.include \.\./\.\./(build/cells|spice)/#.include $(CURDIR)/\1/#' bench/blocks/$$deck.sp > $$folder/deck.sp; \
	    (cd $$folder && ngspice -b deck.sp > run.log 2>&1); \
	    if grep -qE 'Error|aborted|Timestep too small|= *$$' $$folder/run.log; then \
	        echo "$$1 $$deck: failed, see $$folder/run.log"; exit 1; fi; \
	    echo "$$1 $$deck:"; grep -E '^[a-z_0-9]+ = ' $$folder/run.log; \
	done; done

# Plots of the ring, loop and model runs at CORNER
plots:
	@mkdir -p doc/plots
	$(PYTHON) tools/plot_tuning.py $(RING_RUN)/ring_tuning.dat --corner $(CORNER) \
	    --run "$(PLOT_RUN), schematic" --out doc/plots/tuning_curves.png
	$(PYTHON) tools/plot_lock.py $(LOOP_PLOT) doc/plots/lock_transient.png \
	    "settling run of the loop bench at $(CORNER), fitted oscillator and divider views, $(PLOT_RUN)"
	$(PYTHON) tools/plot_phase_noise.py $(MODEL_RUN) doc/plots/phase_noise.png \
	    "$(CORNER), 3.2 GHz, model bench on the schematic netlists, $(PLOT_RUN)"

# Phase step of the loop bench at ss, from STEP_FROM (a corner folder of the
# loop bench) with STEP_RUN naming the run
STEP_FROM ?= build/signoff/devon_quad.sim.loop/spec/loop/ss
STEP_RUN  ?= signoff sim signoff/devon_quad.toml loop --corner ss
plot-model-step:
	@mkdir -p doc/plots
	$(PYTHON) tools/plot_model_step.py $(STEP_FROM) doc/plots/model_vs_transistors.png \
	    "Reference phase step at ss, ten-cycle transistor run and loop model, schematic netlists, $(STEP_RUN)"

# ------------------------------------------------------------------------------
# Wire-load margins
# ------------------------------------------------------------------------------
# Every bench that simulates circuits, at tt, ss and ff with cwire doubled
# from 0.15 to 0.30 fF, outside CI. The 0.15 fF figures come from NOMINAL, and
# where that file is missing the same benches are first run with cwire at
# 0.15 fF. signoff sim exits 1 when a row is missed, so only a higher status
# stops the target, and tools/margins.py fails on a run that did not finish.
# The doubled run is made one corner at a time, each a signoff sim of its
# own, because signoff drops a row's figures at every corner of a run when
# one corner stops. With make -j the corners go side by side, MARGIN_JOBS
# simulations each.

MARGIN_JOBS    ?= 5
NOMINAL_JOBS   ?= $(MARGIN_JOBS)
MARGIN_BENCHES := ring quadrature steps model loop window ramp
MARGIN_CORNERS := tt ss ff
MARGIN_OUT     := build/margins
MARGIN_DOC     := doc/margins.rst
NOMINAL        ?= build/signoff/devon_quad/spec/values.csv
MARGIN_SIM      = $(SIGNOFF) sim $(CONFIG) $(MARGIN_BENCHES)
DOUBLED_RUNS   := $(addprefix margins-doubled-,$(MARGIN_CORNERS))

ifeq ($(wildcard $(NOMINAL)),)
NOMINAL_USED   := $(MARGIN_OUT)/nominal/spec/values.csv
NOMINAL_LOG    := $(MARGIN_OUT)/nominal.log
NOMINAL_RUN     = signoff sim with --at cwire=0.15f at commit $$(cat $(MARGIN_OUT)/nominal.commit)
MARGIN_NEEDS   := margins-nominal margins-doubled
else
NOMINAL_USED   := $(NOMINAL)
NOMINAL_LOG    ?= $(patsubst %/spec/values.csv,%/report.json,$(NOMINAL))
NOMINAL_RUN    ?= a signoff run with cwire at its default of 0.15 fF
MARGIN_NEEDS   := margins-doubled
endif

# The commit of each run is kept beside its folder, which signoff empties.
# Arguments: run name, corners (with commas), cwire, jobs.
define margin_run
	@mkdir -p $(MARGIN_OUT)
	git describe --always --dirty > $(MARGIN_OUT)/$(1).commit
	$(MARGIN_SIM) --corner $(2) --at cwire=$(3) --out $(MARGIN_OUT)/$(1) -j $(4) > $(MARGIN_OUT)/$(1).log 2>&1; \
	    status=$$?; tail -n 1 $(MARGIN_OUT)/$(1).log; test $$status -le 1
endef

.PHONY: margins margins-nominal margins-doubled margins-table $(DOUBLED_RUNS)

margins: $(MARGIN_NEEDS)
	$(MAKE) margins-table

margins-nominal: build
	$(call margin_run,nominal,$(shell echo $(MARGIN_CORNERS) | tr ' ' ,),0.15f,$(NOMINAL_JOBS))

margins-doubled: $(DOUBLED_RUNS)

$(DOUBLED_RUNS): margins-doubled-%: build
	$(call margin_run,doubled-$*,$*,0.3f,$(MARGIN_JOBS))

margins-table:
	$(PYTHON) tools/margins.py --config $(CONFIG) --benches $(shell echo $(MARGIN_BENCHES) | tr ' ' ,) \
	    --nominal $(NOMINAL_USED) --nominal-log $(NOMINAL_LOG) --nominal-run "$(NOMINAL_RUN)" \
	    $(foreach corner,$(MARGIN_CORNERS),--doubled-corner $(corner) $(MARGIN_OUT)/doubled-$(corner)/spec/values.csv $(MARGIN_OUT)/doubled-$(corner).log) \
	    --doubled-run "signoff sim with --at cwire=0.3f, one run a corner, at commits $$(for corner in $(MARGIN_CORNERS); do printf '%s (%s), ' $$(cat $(MARGIN_OUT)/doubled-$$corner.commit) $$corner; done | sed 's/, $$//')" \
	    --doc $(MARGIN_DOC)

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
