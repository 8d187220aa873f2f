SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := quell_core quell_outlatch quell_refbias quell_trimdac quell_calsw
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlist test test-own signoff slice clean

all: netlist cosim

# NETLISTS
netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

xschem/quell_trimdac.sch: xschem/quell_trimdac.py
	python3 $< > $@

# MAIN JOB
slice: all
	signoff sim signoff/slicer.toml slice --corner tt

# TESTS
test: all test-own signoff

test-own:
	tests/run

# SIGN-OFF
# Every configuration in signoff/, whole and side by side, each log printed
# once all have ended. The verdict is each log's last line.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf $(BUILD)

# BLOCK FRAGMENTS
-include mk/*.mk
