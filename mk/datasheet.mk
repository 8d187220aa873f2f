# DATASHEET RECORDS
# Supply current against start rate and decision time against overdrive at
# the three corners, run through scripts/record.sh. Longer than CI allows; the
# tables are committed in doc/results and written even when a run fails.

DATASHEET_CONFIG := bench/records.toml
DATASHEET_JOBS := 2
DATASHEET_CORNERS := tt ss_cold ff_hot

# Swept value, then the same value in the table's unit
SUPPLY_RATES := 100k:100 200k:200 400k:400 1meg:1000
OVERDRIVES := 0.5n:0.5 1n:1 2n:2 4n:4 8n:8 16n:16 32n:32 64n:64

datasheet_comma := ,
datasheet_space := $(subst ,, )
datasheet_sweep = $(subst $(datasheet_space),$(datasheet_comma),$(foreach pair,$(1),$(firstword $(subst :, ,$(pair)))))

# Shell helpers for the tables. figure prints a run's last value of a figure,
# or missing; view tells which netlist of quell_core a corner's runs used;
# failures writes a table's closing section from status, failures, records
# and the name of the record.
define DATASHEET_HELPERS
figure() { value=$$(sed -n "s/^$$1 = \([-+0-9.eE]*\)$$/\1/p" "$$2" 2>/dev/null | tail -n 1); echo "$${value:-missing}"; }; \
view() { if [ -f "$$1/netlists/quell_core.spice" ]; then echo extracted; \
  elif [ -f "$$1/netlists/quell_core.schematic.spice" ]; then echo schematic; else echo missing; fi; }; \
failures_section() { \
  echo; echo "## Failures"; echo; \
  if [ $$status -eq 0 ]; then echo "Every run printed all its figures."; \
  else echo "Missing figures are written as missing. The logs of signoff sim are $$records.CORNER.log."; echo; \
    if [ -n "$$failures" ]; then echo "$$failures" | tr '|' '\n' | sed -n 's/^./- &/p'; \
    else echo "- scripts/record.sh failed (log: $(BUILD)/records/$$1.log)"; fi; fi; }
endef

.PHONY: datasheet-records supply-rate decision-overdrive plots

datasheet-records: supply-rate decision-overdrive

# SUPPLY CURRENT AGAINST START RATE
supply-rate: all
	@status=0; $(DATASHEET_HELPERS); \
	records=$(BUILD)/records/supply_rate; failures=""; mkdir -p $(BUILD)/records; \
	scripts/record.sh $(DATASHEET_CONFIG) supply_rate $(BUILD)/records/supply_rate.md "Supply current against start rate" \
	  --samples 0 --at fstart=$(call datasheet_sweep,$(SUPPLY_RATES)) -j $(DATASHEET_JOBS) > $(BUILD)/records/supply_rate.log 2>&1 || status=1; \
	mkdir -p doc/results; \
	{ \
	echo "# Supply current against start rate"; \
	echo; \
	echo "Written by \`make supply-rate\` (mk/datasheet.mk), which runs \`scripts/record.sh $(DATASHEET_CONFIG) supply_rate\` with \`--samples 0 --at fstart=$(call datasheet_sweep,$(SUPPLY_RATES))\`. Each run is the power bench (bench/power.sp) on the whole circuit: the extracted core (capacitance only), the other blocks from their schematics and the controller in d_cosim, without mismatch, at iref 1 uA and the input at iref. The supply current is the mean of i(vdd) over eight start periods from the first start rise after done. The controller draws nothing from vdd in d_cosim, so its share is not in these figures."; \
	echo; \
	echo "| Corner | Start rate (kHz) | Supply current (uA) | Done (periods from time 0) | Delivered iin (nA) | Core | Run folder |"; \
	echo "|---|---|---|---|---|---|---|"; \
	} > doc/results/supply_rate.md; \
	for corner in $(DATASHEET_CORNERS); do \
	  core=$$(view $$records/$$corner); \
	  if [ "$$core" != extracted ]; then status=1; failures="$$failures|$$corner: quell_core was $$core, not extracted"; fi; \
	  for pair in $(SUPPLY_RATES); do \
	    swept=$${pair%%:*}; rate=$${pair#*:}; \
	    run=$$records/$$corner/spec/supply_rate/$${corner}_fstart_$$swept; \
	    idd=$$(figure idd_avg_ua $$run/run.log); \
	    done_periods=$$(figure done_periods $$run/run.log); \
	    delivered=$$(figure delivered_iin_na $$run/run.log); \
	    if [ ! -f $$run/run.log ]; then status=1; failures="$$failures|$$corner at $$rate kHz: no run.log"; \
	    elif [ "$$idd" = missing ] || [ "$$done_periods" = missing ] || [ "$$delivered" = missing ]; then \
	      status=1; failures="$$failures|$$corner at $$rate kHz: a figure is missing from run.log"; fi; \
	    echo "| $$corner | $$rate | $$idd | $$done_periods | $$delivered | $$core | $$run |" >> doc/results/supply_rate.md; \
	  done; \
	done; \
	failures_section supply_rate >> doc/results/supply_rate.md; \
	cat doc/results/supply_rate.md; \
	exit $$status

# DECISION TIME AGAINST OVERDRIVE
# The delivered overdrive is the input current after the step less the
# delivered reference and the threshold. The bench prints the input current
# with five digits, so it is good to about 0.1 nA.
decision-overdrive: all
	@status=0; $(DATASHEET_HELPERS); \
	records=$(BUILD)/records/decision_overdrive; failures=""; mkdir -p $(BUILD)/records; \
	scripts/record.sh $(DATASHEET_CONFIG) decision_overdrive $(BUILD)/records/decision_overdrive.md "Decision time against overdrive" \
	  --samples 0 --at overdrive=$(call datasheet_sweep,$(OVERDRIVES)) -j $(DATASHEET_JOBS) > $(BUILD)/records/decision_overdrive.log 2>&1 || status=1; \
	mkdir -p doc/results; \
	{ \
	echo "# Decision time against overdrive"; \
	echo; \
	echo "Written by \`make decision-overdrive\` (mk/datasheet.mk), which runs \`scripts/record.sh $(DATASHEET_CONFIG) decision_overdrive\` with \`--samples 0 --at overdrive=$(call datasheet_sweep,$(OVERDRIVES))\`. Each run is the decision bench (bench/decision.sp) on the extracted core (capacitance only), loaded by quell_outlatch from its schematic and the kit's output buffer and inverter, without mismatch. Norton sources feed in and ref directly, so the deck has no bias block, trim DAC or calibration switches, and the threshold is the untrimmed one. The bench finds the threshold by bisection to 0.25 nA, then steps the input from 20 nA on one side of it to the overdrive on the other, once each way, and times start rising to out at half supply. The decision time is the slower of the two. The CI row decision_time is this bench at 1 nA and ss_cold. At each corner the times step by whole nanoseconds from one overdrive to the next, which we take to be the bench's 1 ns time step, so they are good to about 1 ns. We have not rerun them with a finer step."; \
	echo; \
	echo "Delivered above and below are the input current after the step less the delivered reference and the threshold. The bench prints the input current to 0.1 nA, so they are coarse at the smallest overdrives."; \
	echo; \
	echo "| Corner | Overdrive (nA) | Decision time (ns) | Out rising (ns) | Out falling (ns) | Threshold (nA) | Delivered above (nA) | Delivered below (nA) | Core | Run folder |"; \
	echo "|---|---|---|---|---|---|---|---|---|---|"; \
	} > doc/results/decision_overdrive.md; \
	for corner in $(DATASHEET_CORNERS); do \
	  core=$$(view $$records/$$corner); \
	  if [ "$$core" != extracted ]; then status=1; failures="$$failures|$$corner: quell_core was $$core, not extracted"; fi; \
	  for pair in $(OVERDRIVES); do \
	    swept=$${pair%%:*}; overdrive=$${pair#*:}; \
	    run=$$records/$$corner/spec/decision_overdrive/$${corner}_overdrive_$$swept; \
	    for name in t_decide_ns t_decide_above_ns t_decide_below_ns threshold_na iin_above_na iin_below_na iref_delivered_na; do \
	      eval "$$name=$$(figure $$name $$run/run.log)"; \
	    done; \
	    case " $$t_decide_ns $$t_decide_above_ns $$t_decide_below_ns $$threshold_na $$iin_above_na $$iin_below_na $$iref_delivered_na " in \
	      *" missing "*) missing=1 ;; *) missing=0 ;; esac; \
	    if [ $$missing -eq 0 ]; then \
	      above=$$(awk "BEGIN { printf \"%.1f\", $$iin_above_na - $$iref_delivered_na - $$threshold_na }"); \
	      below=$$(awk "BEGIN { printf \"%.1f\", $$threshold_na - $$iin_below_na + $$iref_delivered_na }"); \
	    else above=missing; below=missing; fi; \
	    if [ ! -f $$run/run.log ]; then status=1; failures="$$failures|$$corner at $$overdrive nA: no run.log"; \
	    elif [ $$missing -ne 0 ]; then status=1; failures="$$failures|$$corner at $$overdrive nA: a figure is missing from run.log"; fi; \
	    echo "| $$corner | $$overdrive | $$t_decide_ns | $$t_decide_above_ns | $$t_decide_below_ns | $$threshold_na | $$above | $$below | $$core | $$run |" >> doc/results/decision_overdrive.md; \
	  done; \
	done; \
	failures_section decision_overdrive >> doc/results/decision_overdrive.md; \
	cat doc/results/decision_overdrive.md; \
	exit $$status

# PLOTS
# Every plot in PLOTS must find its input, so the offset plot needs the
# values.csv of a signoff run and the name of that run, for example
# make plots PLOT_VALUES=build/signoff/slicer/spec/values.csv PLOT_RUN="CI run of commit HASH"
# The threshold plot reads doc/results/model_trim_codes.md.
PLOTS ?= offset decision supply trim
PLOT_VALUES ?=
PLOT_RUN ?=
PLOT_PYTHON := /usr/bin/python3

plots:
	@$(PLOT_PYTHON) -c 'import matplotlib' 2> /dev/null || { \
	  echo "plots: installing python3-matplotlib for $(PLOT_PYTHON)"; \
	  { DEBIAN_FRONTEND=noninteractive apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-matplotlib; } \
	    || { echo "plots: apt-get install -y python3-matplotlib failed"; exit 1; }; \
	  $(PLOT_PYTHON) -c 'import matplotlib' || { echo "plots: $(PLOT_PYTHON) still has no matplotlib"; exit 1; }; \
	}
	$(PLOT_PYTHON) scripts/plots.py $(if $(PLOT_VALUES),--values $(PLOT_VALUES)) \
	  $(if $(PLOT_RUN),--values-run "$(PLOT_RUN)") --out doc/plots $(PLOTS)
