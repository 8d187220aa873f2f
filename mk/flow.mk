# OPENROAD FLOW
# quell_sar through the stock ORFS flow on sky130hd, timed at the slow and
# fast corners. The gate-level run simulates the routed netlist in the logic
# bench, and the power report takes its activity from that run.

FLOW_WORK := $(BUILD)/flow
FLOW_NETLIST := $(FLOW_WORK)/results/sky130hd/quell_sar/base/6_final.v
FLOW_SPEF := $(FLOW_WORK)/results/sky130hd/quell_sar/base/6_final.spef
FLOW_INPUTS := rtl/quell_sar.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl \
  flow/timing.tcl flow/figures.py
GATESIM_WORK := $(FLOW_WORK)/gatesim
POWER_WORK := $(FLOW_WORK)/power
TYPICAL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: flow flow-gatesim flow-power

flow:
	FLOW_WORK=$(abspath $(FLOW_WORK)) flow/run.sh

$(FLOW_NETLIST): $(FLOW_INPUTS)
	FLOW_WORK=$(abspath $(FLOW_WORK)) flow/run.sh

# GATE-LEVEL SIMULATION
flow-gatesim: $(FLOW_NETLIST)
	flow/gatesim.sh $(abspath $(FLOW_NETLIST)) $(abspath $(GATESIM_WORK))

# POWER
# Typical Liberty at 1.8 V and 400 kHz, while calibrating and once done.
flow-power: flow-gatesim
	@rm -rf $(POWER_WORK) && mkdir -p $(POWER_WORK)
	@for phase in calibrating holding; do \
	  QUELL_PHASE=$$phase QUELL_VCD=$(abspath $(GATESIM_WORK))/calibration.vcd \
	  QUELL_LIBERTY=$(TYPICAL_LIBERTY) QUELL_NETLIST=$(FLOW_NETLIST) QUELL_SPEF=$(FLOW_SPEF) \
	  QUELL_SDC=flow/constraint.sdc sta -no_splash -exit flow/power.tcl > $(POWER_WORK)/$$phase.rpt 2>&1 \
	    || { cat $(POWER_WORK)/$$phase.rpt; exit 1; }; \
	done
	python3 flow/figures.py --current calibrating $(POWER_WORK)/calibrating.rpt 1.8 \
	  --current holding $(POWER_WORK)/holding.rpt 1.8 | tee $(POWER_WORK)/current.txt
