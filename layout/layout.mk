# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
LAYOUT_CELLS := julbar_tune julbar_pdsw julbar_loop julbar_core
CORE_BLOCKS := julbar_loop julbar_tune julbar_pdsw

.PHONY: layout reduced
.PRECIOUS: build/extracted/%.spice

layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds build/layout/$(cell).mag) build/layout/julbar_core.lvs

# Magic exits 0 on a script error, so the build checks that the GDS was written.
build/layout/%.gds build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@grep -q "^$*: 0 DRC errors in Magic" build/layout/$*.log || { grep -i "error" build/layout/$*.log | head; rm -f build/layout/$*.gds; exit 1; }
	@test -s build/layout/$*.gds && test -s build/layout/$*.mag

# The core places the drawn blocks' views as they are in build/layout.
build/layout/julbar_core.gds build/layout/julbar_core.mag: $(CORE_BLOCKS:%=build/layout/%.mag)

# CORE LVS
# The reference is the core netlist over the block schematics. The extraction names a poly
# resistor of a kit width by that width, so the reference does too, and the layout loses the
# shorted dummies (drain on source) of the tail arrays.
build/layout/julbar_core.lvs: build/layout/julbar_core.gds $(CORE_BLOCKS:%=build/xschem/%.spice) spice/julbar_core.spice
	cat $(CORE_BLOCKS:%=build/xschem/%.spice) spice/julbar_core.spice \
	  | sed -E 's/res_high_po W=(0|1|2|5)\.(35|69|41|85|73) /res_high_po_\1p\2 /' > build/layout/julbar_core.reference.spice
	awk '/^\+/ { line = line " " substr($$0, 2); next } NR > 1 { print line } { line = $$0 } END { print line }' \
	  build/layout/julbar_core_flat.spice | awk '!(/^X/ && $$6 ~ /fet/ && $$2 == $$4)' > build/layout/julbar_core.layout.spice
	netgen -batch lvs "build/layout/julbar_core.layout.spice julbar_core_flat" \
	  "build/layout/julbar_core.reference.spice julbar_core" $(NETGEN_SETUP) $@.out > $@.log 2>&1 < /dev/null
	@grep -q "Circuits match uniquely" $@.out || { tail -20 $@.out; exit 1; }
	grep -A1 "^Final result" $@.out > $@

# REDUCED EXTRACTION
# The macro benches simulate each drawn block from Magic's extraction with its parallel fingers
# merged into one instance, because a line for every finger made the wake transient five times
# slower. signoff extract runs the layout match before it writes the extraction.
reduced: $(CORE_BLOCKS:%=build/reduced/%.spice)

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/julbar_core.toml
	signoff extract signoff/julbar_core.toml $* > build/layout/$*.extract.log 2>&1 || { tail -20 build/layout/$*.extract.log; exit 1; }
	@test -s $@

build/reduced/%.spice: build/extracted/%.spice scripts/merge_parallel.py
	python3 scripts/merge_parallel.py $< $@

# PICTURES
# Drawn from the GDS for the block documents, outside the normal build.
PYTHON_EXE ?= python3
LAYOUT_PICTURE := import sys, klayout.lay as lay; view = lay.LayoutView(); view.load_layout(sys.argv[1], 0); view.load_layer_props(sys.argv[2]); view.max_hier(); view.zoom_fit(); box = view.active_cellview().cell.dbbox(); width = int(sys.argv[4]); view.save_image(sys.argv[3], width, round(width * box.height() / box.width()))

doc/julbar_core-layout.png: build/layout/julbar_core.gds
	$(PYTHON_EXE) -c '$(LAYOUT_PICTURE)' $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@ 1000

doc/img/%_layout.png: build/layout/%.gds
	$(PYTHON_EXE) -c '$(LAYOUT_PICTURE)' $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $@ 800
