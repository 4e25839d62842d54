# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := julbar_tune julbar_pdsw

.PHONY: layout

layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds build/layout/$(cell).mag)

# Magic exits 0 on a script error, so the build checks that the GDS was written.
build/layout/%.gds build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@grep -q "^$*: 0 DRC errors in Magic" build/layout/$*.log || { grep -i "error" build/layout/$*.log | head; rm -f build/layout/$*.gds; exit 1; }
	@test -s build/layout/$*.gds && test -s build/layout/$*.mag
