# Supply detector layout

DETECTOR_GDS := build/layout/supply_detector.gds

layout: $(DETECTOR_GDS)

# Draw the detector in Magic, then add the rppd EXTBlock that Magic leaves out
$(DETECTOR_GDS): layout/supply_detector.tcl layout/draw.tcl layout/fix_gds.py
	@mkdir -p $(@D)
	@echo "== magic layout/supply_detector.tcl"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/supply_detector.tcl \
	  < /dev/null > $(@D)/supply_detector_magic.log 2>&1; \
	  grep -E '^(Placing|Painting|Cell size|Wrote)' $(@D)/supply_detector_magic.log; \
	  grep -q '^Wrote ' $(@D)/supply_detector_magic.log || { echo "magic stopped early, see $(@D)/supply_detector_magic.log"; \
	    grep -iE 'error' $(@D)/supply_detector_magic.log | head -5; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py $(@D)/supply_detector_magic.gds $@ supply_detector
