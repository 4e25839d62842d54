# JULBAR_LOOP LAYOUT
LOOP_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout-loop scratch-loop

layout-loop: build/layout/julbar_loop.gds

build/layout/julbar_loop.gds build/layout/julbar_loop.mag &: layout/julbar_loop.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(LOOP_MAGICRC) layout/julbar_loop.tcl </dev/null > build/layout/julbar_loop.log 2>&1 \
	  || { tail -20 build/layout/julbar_loop.log; exit 1; }
	@test -s build/layout/julbar_loop.gds

# The drawn block has no estimated wire loads, so LVS and the block bench use the netlist without them.
scratch-loop: build/scratch/julbar_loop.spice

build/scratch/julbar_loop.spice: build/xschem/julbar_loop.spice
	@mkdir -p $(@D)
	grep -v '^CW_' $< > $@
