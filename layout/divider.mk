# Divider layout

DIVIDER_GDS := build/layout/divider.gds

layout: $(DIVIDER_GDS)

# Draw the divider in Magic, then add the rppd EXTBlock that Magic leaves out
$(DIVIDER_GDS): layout/divider.tcl layout/draw.tcl layout/fix_gds.py
	@mkdir -p $(@D)
	@echo "== magic layout/divider.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/divider.tcl \
	  < /dev/null > $(@D)/divider_magic.log 2>&1; \
	  grep -E '^(Placing|Painting|top channel|bottom channel|Divider size|Wrote|feedback)' $(@D)/divider_magic.log; \
	  grep -q '^Wrote ' $(@D)/divider_magic.log && ! grep -q '^feedback' $(@D)/divider_magic.log || \
	  { echo "magic stopped early, see $(@D)/divider_magic.log"; \
	    grep -iE 'error' $(@D)/divider_magic.log | head -5; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py $(@D)/divider_magic.gds $@ divider

.PHONY: divider-rules

rules: divider-rules

# Measure LU.b, the wide-metal spaces and the unit centroids on the divider
divider-rules: $(DIVIDER_GDS)
	$(PYTHON_EXE) layout/rules.py $(DIVIDER_GDS) --cell divider
	$(PYTHON_EXE) layout/centroids.py $(DIVIDER_GDS) --cell divider
