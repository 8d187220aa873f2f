# S-CURVE
# The comparator's noise from S-curves at the three corners, with the
# convergence checks and each noise group alone at tt. Longer than CI allows;
# the table is committed in doc/results/scurve.md, and written even when a run
# fails.

SCURVE_CONFIG := bench/noise_records.toml
SCURVE_RUNS := $(BUILD)/scurve
SCURVE_JOBS := 2
SCURVE_CORNERS := tt ss_cold ff_hot

# Label, corner, sources, then the bench parameters of the run. The longest
# runs come first, so the jobs end together.
define SCURVE_LIST
tt_fine tt all ts_fine=0.5n ts_coarse=25n
tt_window tt all pre_window=40n window_scale=2
tt tt all
ss_cold ss_cold all
ff_hot ff_hot all
tt_mirror tt mirror latch=0 reset=0 reference=0
tt_latch tt latch mirror=0 reset=0 reference=0
tt_reset tt reset mirror=0 latch=0 reference=0
tt_reference tt reference mirror=0 latch=0 reset=0
tt_off tt none mirror=0 latch=0 reset=0 reference=0 span=1.5n
endef
export SCURVE_LIST

.PHONY: scurve

# The reference path enters each corner's runs as a white current sized by a
# .noise run of quell_refbias at that corner, so those runs go first.
# signoff sim empties its output folder, so logs and CPU times sit beside it.
scurve: all
	@rm -rf $(SCURVE_RUNS)
	@mkdir -p $(SCURVE_RUNS)
	@printf '%s\n' "$$SCURVE_LIST" > $(SCURVE_RUNS)/list
	@status=0; \
	for corner in $(SCURVE_CORNERS); do \
	  signoff sim $(SCURVE_CONFIG) scurve_refbias --corner $$corner -j 1 --out $(SCURVE_RUNS)/refbias_$$corner \
	    > $(SCURVE_RUNS)/refbias_$$corner.log 2>&1 || status=1; \
	  log=$$(find $(SCURVE_RUNS)/refbias_$$corner -name run.log | head -n 1); \
	  sed -n 's/^refdensity = \([-+0-9.eE]*\)$$/\1/p' $$log 2>/dev/null | tail -n 1 > $(SCURVE_RUNS)/refdensity_$$corner; \
	  test -s $(SCURVE_RUNS)/refdensity_$$corner || { echo "scurve: no reference density at $$corner"; echo -1 > $(SCURVE_RUNS)/refdensity_$$corner; status=1; }; \
	done; \
	xargs -P $(SCURVE_JOBS) -L 1 sh -c 'label=$$0 corner=$$1; shift 2; \
	  options="--at refdensity=$$(cat $(SCURVE_RUNS)/refdensity_$$corner)"; \
	  for option in "$$@"; do options="$$options --at $$option"; done; \
	  /usr/bin/time -f "%U %S" -o $(SCURVE_RUNS)/$$label.time \
	  signoff sim $(SCURVE_CONFIG) scurve --corner $$corner -j 1 $$options --out $(SCURVE_RUNS)/$$label \
	  > $(SCURVE_RUNS)/$$label.log 2>&1' < $(SCURVE_RUNS)/list || status=1; \
	mkdir -p doc/results; \
	python3 scripts/scurve_fit.py table $(SCURVE_RUNS)/list $(SCURVE_RUNS) doc/results/scurve.md || status=1; \
	cat doc/results/scurve.md; \
	exit $$status

# NOISE ESTIMATE
# The .noise estimate of bench/noise.sp at the three corners as CI runs it,
# and the share of each group from the same deck on the schematic core, where
# the devices have their schematic names. The table is committed in
# doc/results/noise.md, and written even when a run fails.

NOISE_RUNS := $(BUILD)/noise_records
NOISE_FIGURES := in_rms_na kt_c_na in_total_na band_high_mhz t_split_ns c_reset_ff split_level_v
NOISE_GROUPS := mirror latch reset switch reference input other

.PHONY: noise-records

noise-records: all
	@rm -rf $(NOISE_RUNS)
	@mkdir -p $(NOISE_RUNS) doc/results
	@status=0; \
	for corner in $(SCURVE_CORNERS); do \
	  signoff sim signoff/slicer.toml noise --corner $$corner -j 1 --out $(NOISE_RUNS)/$$corner \
	    > $(NOISE_RUNS)/$$corner.log 2>&1 || status=1; \
	  signoff sim signoff/slicer.toml noise --corner $$corner -j 1 --schematic --at groups=1 \
	    --out $(NOISE_RUNS)/$${corner}_groups > $(NOISE_RUNS)/$${corner}_groups.log 2>&1 || status=1; \
	done; \
	{ \
	echo "# Input-referred noise from .noise"; \
	echo; \
	echo "Written by \`make noise-records\` (mk/noise.mk) from \`signoff sim signoff/slicer.toml noise --corner CORNER\`, the deck that CI runs at tt. ngspice has no periodic noise analysis, so every figure here is an estimate from .noise at the balanced latch point with start high, not a measurement of the clocked circuit. The transient measurement is the record Comparator noise from S-curves."; \
	echo; \
	echo "The deck simulates quell_core with quell_outlatch, quell_calsw in use and quell_refbias feeding ref through Mr1, from Norton sources on iin and iref. The output noise between vin and vref is integrated from 1 kHz to 1/(2 t_split), where t_split is the deck's own split time at that corner, and referred to the input through the gain at 1 kHz, because a decision compares DC currents. Flicker noise is included. The reset switches are off at the split level, so their sampled noise is the separate kt_c_na term, and in_total_na sums both in squares."; \
	echo; \
	echo "| Corner | in_rms (nA) | kt_c (nA) | in_total (nA) | Band (MHz) | t_split (ns) | C reset (fF) | Split level (V) | Core | Run folder |"; \
	echo "|---|---|---|---|---|---|---|---|---|---|"; \
	} > doc/results/noise.md; \
	for corner in $(SCURVE_CORNERS); do \
	  run=$$(find $(NOISE_RUNS)/$$corner -name run.log | head -n 1); \
	  line="| $$corner"; \
	  for figure in $(NOISE_FIGURES); do \
	    value=$$(sed -n "s/^$$figure = \([-+0-9.eE]*\)$$/\1/p" $$run 2>/dev/null | tail -n 1); \
	    if [ -z "$$value" ]; then value=missing; status=1; fi; \
	    line="$$line | $$value"; \
	  done; \
	  if [ -f $(NOISE_RUNS)/$$corner/netlists/quell_core.spice ]; then view=extracted; \
	  elif [ -f $(NOISE_RUNS)/$$corner/netlists/quell_core.schematic.spice ]; then view=schematic; else view=missing; status=1; fi; \
	  echo "$$line | $$view | $(NOISE_RUNS)/$$corner |" >> doc/results/noise.md; \
	done; \
	{ \
	echo; \
	echo "## Group shares"; \
	echo; \
	echo "Each group's output noise over the same band, thermal and flicker apart, referred through the same gain, from the deck with groups=1 on the schematic core (\`--schematic --at groups=1\`). Mirrors are P_in and P_ref, the latch is N1, N2, P1, P2 and the start switches, switches are quell_calsw, the reference path is all of quell_refbias with the iref source, input is the detector's Norton resistor, and other is what remains (output latch, kit cells). The schematic core lacks the extracted wiring, so its band and totals differ a little from the table above."; \
	echo; \
	echo "| Corner | Group | Thermal (nA) | Flicker (nA) |"; \
	echo "|---|---|---|---|"; \
	} >> doc/results/noise.md; \
	for corner in $(SCURVE_CORNERS); do \
	  run=$$(find $(NOISE_RUNS)/$${corner}_groups -name run.log | head -n 1); \
	  for group in $(NOISE_GROUPS); do \
	    thermal=$$(sed -n "s/^$${group}_thermal_na = \([-+0-9.eE]*\)$$/\1/p" $$run 2>/dev/null | tail -n 1); \
	    flicker=$$(sed -n "s/^$${group}_flicker_na = \([-+0-9.eE]*\)$$/\1/p" $$run 2>/dev/null | tail -n 1); \
	    if [ -z "$$thermal" ] || [ -z "$$flicker" ]; then thermal=$${thermal:-missing}; flicker=$${flicker:-missing}; status=1; fi; \
	    echo "| $$corner | $$group | $$thermal | $$flicker |" >> doc/results/noise.md; \
	  done; \
	done; \
	{ echo; if [ $$status -ne 0 ]; then echo "At least one run failed or printed no figure (listed as missing). Logs are in $(NOISE_RUNS)/."; \
	  else echo "Every run printed all its figures."; fi; } >> doc/results/noise.md; \
	cat doc/results/noise.md; \
	exit $$status
