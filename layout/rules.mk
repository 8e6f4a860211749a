# Layout rule checks on the drawn core

RULES_GDS ?= build/layout/bandgap_comparator.gds
RULES_CELL ?= bandgap_comparator

.PHONY: rules

# Measure LU.b and the wide-metal spaces
rules: $(RULES_GDS)
	$(PYTHON_EXE) layout/rules.py $(RULES_GDS) --cell $(RULES_CELL)
