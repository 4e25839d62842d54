SHELL := /bin/bash
.SHELLFLAGS := -euo pipefail -c

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NGSPICE_LIB ?= /usr/local/lib/ngspice

CELLS := julbar_loop julbar_pdsw julbar_tune julbar_bias julbar_buf julbar_det julbar_cmp julbar_div8
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml signoff/scratch_% signoff/crossings.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all netlists logic sim test signoff pytest clean

all: netlists logic layout reduced

# SCHEMATICS
netlists: $(NETLISTS)

# xschem exits 0 on a pin that misses its wire, so an unnamed net fails the build here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -nE '(^| )net[0-9]+( |$$)' $@ || { echo "unconnected pin in $<"; rm -f $@; exit 1; }

# LOGIC
FLOW_HOME ?= /opt/orfs/flow
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
WAKE_SYNTH := build/wake/orfs/results/sky130hd/julbar_wake/base/1_2_yosys.v

logic: build/wake/julbar_wake.vvp build/wake/julbar_wake_cells.spice

build/wake/julbar_wake.vvp: rtl/julbar_wake.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The flow's own synthesis step on the flow's configuration, so that the sleep benches simulate
# the netlist that the flow places and routes.
$(WAKE_SYNTH): rtl/julbar_wake.sv flow/config.mk flow/julbar_wake.sdc
	@rm -rf build/wake/orfs
	@mkdir -p build/wake/orfs
	JULBAR_ROOT=$(CURDIR) $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/wake/orfs synth \
	  > build/wake/orfs/synth.log 2>&1 || { tail -20 build/wake/orfs/synth.log; exit 1; }

build/wake/julbar_wake_cells.spice: $(WAKE_SYNTH) scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(KIT_CELLS) $@

include layout/layout.mk
include sim/crossings.mk

# SIMULATION
sim: all
	signoff sim signoff/julbar.toml wake --corner $(CORNER)

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pytest:
	python3 -m pytest -q tests

test: all pytest signoff

clean:
	rm -rf build

# PLOTS
# Datasheet figures, outside CI. RUN is the output folder of `signoff run signoff/julbar.toml`, and
# TUNE_RUN, WAKE_RUN or MODEL_RUN take another run's folder for one plot. PLOT_FLAGS=--without-phase-noise
# draws the others before the model has run.
RUN ?= build/signoff/julbar
TUNE_RUN ?= $(RUN)
WAKE_RUN ?= $(RUN)
MODEL_RUN ?= $(RUN)
PLOT_FLAGS ?=

.PHONY: plots
plots: doc/img/julbar_loop_schematic.png
	python3 scripts/plots.py --tune $(TUNE_RUN) --wake $(WAKE_RUN) --model $(MODEL_RUN) $(PLOT_FLAGS)

# xschem exits 0 when it writes nothing, so the old SVG goes first and the script fails without one.
doc/img/julbar_loop_schematic.png: xschem/julbar_loop.sch scripts/plots.py
	@mkdir -p build/plots $(HOME)/.xschem
	rm -f build/plots/julbar_loop.svg
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --command 'xschem zoom_full; xschem print svg build/plots/julbar_loop.svg 1600 1000; xschem exit closewindow' \
	  $< > build/plots/xschem.log 2>&1
	python3 scripts/plots.py --schematic build/plots/julbar_loop.svg $@
