# MODEL RECORDS
# The model's records that CI has no time for: the threshold against every
# trim code, the offset after calibration over drawn parameter sets, and the
# residual against iref. The block statistics come from 20 model-bench runs at
# tt, which take about 45 CPU minutes; the results are committed under
# doc/results.
.PHONY: model-records model-runs

MODEL_RUNS := $(BUILD)/model_records/tt
MODEL_SAMPLES := 20
MODEL_JOBS := 2

model-runs: all
	signoff sim signoff/slicer.toml model --corner tt --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS) \
	  > $(BUILD)/model-runs.log 2>&1 || { tail -n 20 $(BUILD)/model-runs.log; exit 1; }
	rm -rf $(MODEL_RUNS) && mkdir -p $(MODEL_RUNS)
	cp -r $(BUILD)/signoff/slicer.sim.model/spec/model/tt_sample_* $(MODEL_RUNS)/

model-records: model-runs
	python3 scripts/model_records.py codes $(MODEL_RUNS)/tt_sample_1 doc/results/model_trim_codes.md
	python3 scripts/model_records.py draws $(MODEL_RUNS) doc/results/model_draws.md
	python3 scripts/model_records.py iref $(MODEL_RUNS) doc/results/model_iref.md

# NOISE AND VOTES
# Model-bench runs at every corner give each corner's block statistics, and
# the model calibrates drawn sets with the corner's S-curve sigma on every
# comparison at 1, 3, 5 and 7 votes. The sigmas are those of doc/results/scurve.md.
# signoff sim exits non-zero when a row of the model bench misses, which the
# record does not need; a run that crashed printed no parameters and stops it.
.PHONY: noise-votes noise-votes-runs

NOISE_VOTES_RUNS := $(BUILD)/noise_votes
NOISE_VOTES_SAMPLES := 4
NOISE_VOTES_SIGMAS := tt=2.26 ss_cold=2.46 ff_hot=2.23
NOISE_VOTES_CORNERS := $(foreach sigma,$(NOISE_VOTES_SIGMAS),$(firstword $(subst =, ,$(sigma))))
NOISE_VOTES_JOBS := 3
noise_votes_comma := ,
noise_votes_space := $(subst ,, )

noise-votes-runs: all
	@rm -rf $(NOISE_VOTES_RUNS) && mkdir -p $(NOISE_VOTES_RUNS)
	signoff sim signoff/slicer.toml model --corner $(subst $(noise_votes_space),$(noise_votes_comma),$(NOISE_VOTES_CORNERS)) \
	  --samples $(NOISE_VOTES_SAMPLES) -j $(NOISE_VOTES_JOBS) --out $(NOISE_VOTES_RUNS)/sim > $(NOISE_VOTES_RUNS)/sim.log 2>&1 \
	  || tail -n 20 $(NOISE_VOTES_RUNS)/sim.log
	@for corner in $(NOISE_VOTES_CORNERS); do \
	  mkdir -p $(NOISE_VOTES_RUNS)/$$corner && cp -r $(NOISE_VOTES_RUNS)/sim/spec/model/$${corner}_sample_* $(NOISE_VOTES_RUNS)/$$corner/; \
	done

noise-votes: noise-votes-runs
	python3 scripts/model_records.py noise $(NOISE_VOTES_RUNS) doc/results/noise_votes.md $(NOISE_VOTES_SIGMAS)

# The transistors and the model with rst_n released 50 us before iref
# arrives, as in the iref_late record. Each corner takes one model-bench run
# of the iref_first deck beside the block runs.
.PHONY: model-iref-late

MODEL_LATE := $(BUILD)/model_iref_late

model-iref-late: all
	rm -rf $(MODEL_LATE) && mkdir -p $(MODEL_LATE)
	status=0; for corner in tt ss_cold ff_hot; do \
	  signoff sim bench/records.toml model_iref_late --corner $$corner --samples 0 -j 1 \
	    --at irefon=70u --at rstperiod=8 --out $(MODEL_LATE)/$$corner > $(MODEL_LATE)/$$corner.log 2>&1 \
	    || { tail -n 20 $(MODEL_LATE)/$$corner.log; status=1; }; \
	done; \
	python3 scripts/model_records.py late $(MODEL_LATE) doc/results/model_iref_late.md && exit $$status
