# Level shifter up layout

LEVEL_UP_GDS := build/layout/level_up.gds

layout: $(LEVEL_UP_GDS)

# Draw the shifter in Magic
$(LEVEL_UP_GDS): layout/level_up.tcl layout/draw.tcl layout/islands.tcl
	@mkdir -p $(@D)
	@echo "== magic layout/level_up.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/level_up.tcl \
	  < /dev/null > $(@D)/level_up.log 2>&1; \
	  grep -E '^(Placing|Painting|Cell size|Wrote)' $(@D)/level_up.log; \
	  grep -q '^Wrote ' $(@D)/level_up.log || { echo "magic stopped early, see $(@D)/level_up.log"; \
	    grep -iE 'error' $(@D)/level_up.log | head -5; exit 1; }

# Measure LU.b and the wide-metal spaces
.PHONY: rules-level_up
rules: rules-level_up

rules-level_up: $(LEVEL_UP_GDS)
	$(PYTHON_EXE) layout/rules.py $(LEVEL_UP_GDS) --cell level_up
