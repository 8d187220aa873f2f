# LAYOUT
LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-png

all: layout

layout: $(LAYOUT_DIR)/quell_core.gds

# Magic loads a cell from disk when a file of that name exists, so the
# script runs in an emptied folder.
$(LAYOUT_DIR)/quell_core.gds: layout/quell_core.tcl
	@rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 \
	  || { cat $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $@ || { cat $(LAYOUT_DIR)/magic.log; exit 1; }

# PICTURE
layout-png: $(LAYOUT_DIR)/quell_core.gds
	@command -v klayout > /dev/null || { echo "layout-png: klayout is not installed"; exit 1; }
	klayout -zz -rd gds=$< -rd png=doc/quell_core_layout.png -r layout/png.py
	@test -s doc/quell_core_layout.png

# CORE RECORDS
# Both records name the commit of the layout script that they were made from,
# so they refuse a script with uncommitted changes.
CORE_RUNS := $(BUILD)/core_threshold
LAYOUT_COMMIT = $(shell git log -1 --format=%h -- layout/quell_core.tcl)

.PHONY: core-threshold core-balance layout-committed

layout-committed:
	@git diff --quiet HEAD -- layout/quell_core.tcl || { echo "layout/quell_core.tcl has uncommitted changes"; exit 1; }

core-threshold: all layout-committed
	@rm -rf $(CORE_RUNS) && mkdir -p $(CORE_RUNS)
	@status=0; \
	for corner in tt ss_cold ff_hot; do \
	  for netlist in extracted schematic; do \
	    option=$$([ $$netlist = schematic ] && echo --schematic); \
	    echo "decision $$corner $$netlist"; \
	    signoff sim signoff/quell_core.toml decision --corner $$corner $$option -j 1 \
	      --out $(CORE_RUNS)/$${netlist}_$$corner > $(CORE_RUNS)/$${netlist}_$$corner.log 2>&1 || status=1; \
	  done; \
	done; \
	scripts/core_threshold.py $(CORE_RUNS) doc/results/core_threshold.md --limit 1 \
	  --source "Made by \`make core-threshold\` from layout/quell_core.tcl at commit $(LAYOUT_COMMIT): threshold_na of the decision bench (signoff sim, no mismatch) on the extracted core and on the core's schematic, with the output latch's schematic as load in both." \
	  || status=1; \
	exit $$status

core-balance: layout layout-committed
	signoff extract signoff/quell_core.toml quell_core
	@{ echo "# Coupling of vin and vref in the extracted core"; echo; \
	  scripts/coupling_balance.py build/extracted/quell_core.spice --limit 0.02 \
	    --source "Made by \`make core-balance\` from the extraction (capacitance only) of layout/quell_core.tcl at commit $(LAYOUT_COMMIT)."; \
	} > doc/results/core_balance.md.new; \
	status=$$?; mv doc/results/core_balance.md.new doc/results/core_balance.md; cat doc/results/core_balance.md; exit $$status

# Threshold of the extracted core at ss_cold with 0.5 fF added between vin or
# vref and one other node, each run against the same run without it.
COUPLING_RUNS := $(BUILD)/core_coupling
COUPLING_PROBES := vin_in vin_ref vref_in vref_ref vref_vdd vref_vss vref_start

.PHONY: core-coupling

core-coupling: all layout-committed
	@rm -rf $(COUPLING_RUNS) && mkdir -p $(COUPLING_RUNS)/runs
	@status=0; \
	for probe in none $(COUPLING_PROBES); do \
	  option=$$([ $$probe = none ] || echo "--at $$probe=0.5f"); \
	  echo "coupling $$probe"; \
	  signoff sim bench/records.toml coupling --corner ss_cold --samples 0 -j 1 $$option \
	    --out $(COUPLING_RUNS)/$$probe > $(COUPLING_RUNS)/$$probe.log 2>&1 || status=1; \
	  for run in $(COUPLING_RUNS)/$$probe/spec/coupling/*/; do \
	    ln -s "$$(realpath $$run)" $(COUPLING_RUNS)/runs/$${probe}_$$(basename $$run); \
	  done; \
	done; \
	{ echo "# Threshold against added coupling on vin and vref"; echo; \
	  echo "Made by \`make core-coupling\` from layout/quell_core.tcl at commit $(LAYOUT_COMMIT): bench/coupling.sp (the decision bench's threshold search) on the extracted core at ss_cold without mismatch, once as drawn (run none) and once with 0.5 fF added between the two nodes that name the run. The search resolves 0.25 nA."; \
	  echo; scripts/figures.sh $(COUPLING_RUNS)/runs; } > doc/results/core_coupling.md.new || status=1; \
	mv doc/results/core_coupling.md.new doc/results/core_coupling.md; cat doc/results/core_coupling.md; exit $$status
