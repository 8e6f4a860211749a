# Core layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CORE_GDS := build/layout/bandgap_comparator.gds

.PHONY: layout layout-png

layout: $(CORE_GDS)

# Draw the core in Magic, then add the rppd EXTBlock that Magic leaves out
$(CORE_GDS): layout/bandgap_comparator.tcl layout/fix_gds.py
	@mkdir -p $(@D)
	@echo "== magic layout/bandgap_comparator.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/bandgap_comparator.tcl \
	  < /dev/null > $(@D)/magic.log 2>&1; \
	  grep -E '^(Placing|Painting|Core size|Wrote)' $(@D)/magic.log; \
	  grep -q '^Wrote ' $(@D)/magic.log || { echo "magic stopped early, see $(@D)/magic.log"; \
	    grep -iE 'error' $(@D)/magic.log | head -5; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py $(@D)/bandgap_comparator_magic.gds $@ bandgap_comparator

layout-png: doc/core_layout.png

doc/core_layout.png: $(CORE_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
