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
logic: build/wake/julbar_wake.vvp

build/wake/julbar_wake.vvp: rtl/julbar_wake.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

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
