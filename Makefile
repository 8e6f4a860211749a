# Ouray-Trip build

SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3

# The kit's layout scripts need a Python with the klayout module
export PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := bandgap_comparator divider divider_ov supply_detector output_stage output_stage_ov level_up level_down
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/ouray_trip.toml
RUNS := benches/runs/design.toml
JOBS ?= 4
RECORDS ?= build/records
RECORDS_CONFIG ?= $(RUNS)
CORNER ?= tt

.PHONY: all setup netlist engine model flow sim block signoff pending unit rtl-test reset-test engine-bench test runs mismatch crossings plots clean model-codes model-search

# Run the whole circuit at the typical corner
all: setup netlist engine layout
	signoff sim $(CONFIG) system --corner tt

-include $(wildcard layout/*.mk)

netlist: $(NETLISTS)

# Netlist each leaf cell as a subcircuit
# Each run keeps its undo buffer in memory, because xschem runs that start
# together and share one undo folder can exit 1 with no netlist.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Compile the trim engine for d_cosim
engine: build/engine/trim_engine.vvp

build/engine/trim_engine.vvp: rtl/trim_engine.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Take the trim engine through the stock flow
flow:
	$(PYTHON) flow/run_flow.py

# Compile the Verilog-A model for ngspice
# Build for a generic CPU, because OpenVAF targets the host by default.
model: build/model/ouray_trip.osdi

build/model/ouray_trip.osdi: model/ouray_trip.va
	@mkdir -p $(@D)
	openvaf --target_cpu generic -o $@ $<

# Run one bench at one corner while designing
sim: netlist engine layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run one block deck at the typical corner
# Block decks name the project and the kit as $ROOT and $PDK_ROOT. The engine
# is linked into the run folder, because ngspice lowers the case of sim_args.
block: netlist engine
	@test -n "$(BLOCK)" || { echo "usage: make block BLOCK=name"; exit 1; }
	@mkdir -p build/blocks/$(BLOCK)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/$(BLOCK)/
	echo 'set num_threads=1' >> build/blocks/$(BLOCK)/.spiceinit
	ln -sf $(CURDIR)/build/engine/trim_engine.vvp build/blocks/$(BLOCK)/trim_engine.vvp
	sed -e 's|\$$ROOT/build/engine/trim_engine.vvp|./trim_engine.vvp|g' spice/trim_engine.spice \
	  > build/blocks/$(BLOCK)/trim_engine.spice
	sed -e 's|\$$ROOT|$(CURDIR)|g' -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' benches/blocks/$(BLOCK).sp \
	  > build/blocks/$(BLOCK)/deck.sp
	cd build/blocks/$(BLOCK) && set -o pipefail && ngspice -b deck.sp | tee deck.log

# Run every check of every configuration
# The leaves' configurations run in the background, each into a log of its own
# outside the tree that is printed whole once the macro's run, which prints as
# it goes, has ended, so that their short runs overlap the macro's long one.
signoff: netlist engine layout model
	@logs=$$(mktemp -d); for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > $$logs/$$name.log 2>&1; echo $$? > $$logs/$$name.status; } & \
	done; \
	echo "== signoff run $(CONFIG)"; status=0; signoff run $(CONFIG) || status=1; wait; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $$logs/$$name.log; \
	  code=$$(cat $$logs/$$name.status 2>/dev/null || echo missing); \
	  [ "$$code" = 0 ] || { echo "== signoff run $$config ended with $$code"; status=1; }; \
	done; rm -rf $$logs; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

rtl-test:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/trim_engine_tb.vvp rtl/trim_engine.sv tests/rtl/trim_engine_tb.sv
	cd build/rtl && vvp -n trim_engine_tb.vvp

# Hold the engine in reset with every input unknown
reset-test:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/trim_engine_reset_tb.vvp rtl/trim_engine.sv tests/rtl/trim_engine_reset_tb.sv
	cd build/rtl && vvp -n trim_engine_reset_tb.vvp

# Run the engine's searches on the macro model
engine-bench: engine build/model/ouray_trip.osdi
	signoff sim $(CONFIG) engine --corner tt -j 1

# Install the test runner where it is missing
setup:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	@mkdir -p $(HOME)/.xschem

unit: setup netlist engine rtl-test
	$(PYTHON) -m pytest -q tests

# The sign-off runs, the layout rules and the tests run side by side; the
# pending list is printed once they have ended.
test: setup netlist engine layout model rtl-test
	@status=0; $(MAKE) --no-print-directory -k -j3 signoff rules unit || status=1; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# Record the design-review runs
# The mirror run widens MP1 by 1 % in a copy of the core netlist.
runs: netlist engine layout
	@mkdir -p build/runs/nominal build/runs/mirror build/runs/vddc_loss
	for run in nominal mirror vddc_loss; do \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/runs/$$run/; \
	  echo 'set num_threads=1' >> build/runs/$$run/.spiceinit; \
	done
	cp build/netlist/bandgap_comparator.spice build/runs/nominal/core.spice
	sed 's/^\(XMP1 .*\) w=16u /\1 w=16.16u /' build/netlist/bandgap_comparator.spice > build/runs/mirror/core.spice
	grep -q 'XMP1 .* w=16.16u' build/runs/mirror/core.spice
	for run in nominal mirror; do \
	  cp benches/runs/core_balance.sp spice/options.spice build/runs/$$run/; \
	  (cd build/runs/$$run && ngspice -b core_balance.sp > core_balance.log); \
	  echo "== core balance, $$run"; grep -E '^(vb_star|vbe2|core_ua|per_unit_na) ' build/runs/$$run/core_balance.log; \
	done
	cd build/runs/vddc_loss && sed -e 's|\$$ROOT|$(CURDIR)|g' $(CURDIR)/benches/runs/vddc_loss.sp > deck.sp && \
	  { cat $(CURDIR)/build/netlist/*.spice; echo '.lib cornerMOShv.lib mos_tt'; echo '.lib cornerMOSlv.lib mos_tt'; \
	    echo '.lib cornerRES.lib res_typ'; echo '.lib cornerHBT.lib hbt_typ'; echo '.lib cornerCAP.lib cap_typ'; echo '.param vcore=1.2'; \
	    echo '.include $(CURDIR)/spice/options.spice'; } > cells.spice && \
	  sed -i '2i .include cells.spice' deck.sp && ngspice -b deck.sp > deck.log
	@echo "== core supply removed during a search"; grep '^at ' build/runs/vddc_loss/deck.log
	@echo "== trips on slow ramps and the code sweep"
	for corner in tt slow_cold fast_hot; do \
	  signoff sim $(RUNS) slowramp --corner $$corner --samples 0 || exit 1; \
	done
	signoff sim $(RUNS) codesweep --corner tt --samples 0
	signoff sim $(RUNS) codesweep_ov --corner tt --samples 0
	@echo "== trip bench ramp with and without its ripple"
	signoff sim $(RUNS) trippair --corner tt --samples 0

# Run the blocks at the crossings of the ranges
crossings: netlist engine layout
	signoff sim benches/runs/crossings.toml core
	signoff sim $(RUNS) levels --samples 0
	for corner in slow_cold_high fast_hot_low slow_res_fast fast_res_slow; do \
	  signoff sim $(RUNS) codesweep --corner $$corner --samples 0 || exit 1; \
	done

# Trim the 30 mismatch samples at 27 C and read them at -40, 27 and 125 C
mismatch: netlist engine layout
	signoff sim $(RUNS) trim --corner tt --samples 30 -j $(JOBS)

# Record the model's trips over every code at three corners
# The model's parameters come from the model bench's block runs at each corner.
model-codes: netlist engine layout model
	@status=0; signoff sim $(RECORDS_CONFIG) modelcodes --corner tt,slow_cold,fast_hot --samples 0 -j 1 \
	  --out $(RECORDS)/model-codes || status=1; \
	for corner in tt slow_cold fast_hot; do \
	  run=$(RECORDS)/model-codes/spec/modelcodes/$$corner; \
	  if test -s $$run/model_codes.txt; then cat $$run/model_codes.txt; \
	  else echo "corner $$corner: no trip table, see $$run/command.log"; status=1; fi; \
	done; exit $$status

# Record the engine's search on the model while the rail drifts, at tt
model-search: netlist engine layout model
	@status=0; signoff sim $(RECORDS_CONFIG) modelsearch --corner tt --samples 0 -j 1 \
	  --out $(RECORDS)/model-search || status=1; \
	run=$(RECORDS)/model-search/spec/modelsearch/tt; \
	if test -s $$run/model_search.txt; then cat $$run/model_search.txt; \
	else echo "no search table, see $$run/command.log"; status=1; fi; exit $$status

# Simulate the datasheet plots at tt and draw them into doc/
plots: netlist layout
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py
