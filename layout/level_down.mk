# Level shifter down layout

LEVEL_DOWN_GDS := build/layout/level_down.gds

layout: $(LEVEL_DOWN_GDS)

# Draw the shifter in Magic
$(LEVEL_DOWN_GDS): layout/level_down.tcl layout/draw.tcl layout/islands.tcl
	@mkdir -p $(@D)
	@echo "== magic layout/level_down.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/level_down.tcl \
	  < /dev/null > $(@D)/level_down.log 2>&1; \
	  grep -E '^(Placing|Painting|Cell size|Wrote)' $(@D)/level_down.log; \
	  grep -q '^Wrote ' $(@D)/level_down.log || { echo "magic stopped early, see $(@D)/level_down.log"; \
	    grep -iE 'error' $(@D)/level_down.log | head -5; exit 1; }

# Measure LU.b and the wide-metal spaces
.PHONY: rules-level_down
rules: rules-level_down

rules-level_down: $(LEVEL_DOWN_GDS)
	$(PYTHON_EXE) layout/rules.py $(LEVEL_DOWN_GDS) --cell level_down
