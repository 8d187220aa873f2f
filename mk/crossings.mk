# CROSSINGS
# Each block's shortest bench once at every crossing of the specification's
# ranges, two runs at a time. It takes longer than CI allows, so the table is
# committed in doc/results/crossings.md. It is written even when a run fails.

CROSSINGS_CONFIG := bench/crossings.toml
CROSSINGS_RUNS := $(BUILD)/crossings
CROSSINGS_LAYOUT := $(CROSSINGS_RUNS)/quell_core.gds
CROSSINGS_JOBS := 2

.PHONY: crossings

# signoff sim empties its output folder first, so each run's log and CPU time
# sit beside that folder, never in it. The core's layout is copied once, because
# it can be rebuilt while the runs go on.
crossings: all
	@rm -rf $(CROSSINGS_RUNS)
	@mkdir -p $(CROSSINGS_RUNS)
	@status=0; \
	cp $(BUILD)/layout/quell_core.gds $(CROSSINGS_LAYOUT) || status=1; \
	python3 scripts/crossings.py list $(CROSSINGS_CONFIG) > $(CROSSINGS_RUNS)/list || status=1; \
	xargs -P $(CROSSINGS_JOBS) -L 1 sh -c 'mkdir -p $(CROSSINGS_RUNS)/$$0 && \
	  /usr/bin/time -f "%U %S" -o $(CROSSINGS_RUNS)/$$0/$$1.time \
	  signoff sim $(CROSSINGS_CONFIG) $$1 --corner $$0 --samples 0 -j 1 -D core_layout=$(CROSSINGS_LAYOUT) \
	  --out $(CROSSINGS_RUNS)/$$0/$$1 > $(CROSSINGS_RUNS)/$$0/$$1.log 2>&1' < $(CROSSINGS_RUNS)/list || status=1; \
	python3 scripts/crossings.py table $(CROSSINGS_CONFIG) $(CROSSINGS_RUNS) doc/results/crossings.md || status=1; \
	cat doc/results/crossings.md; \
	exit $$status
