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
	rm -rf $(MODEL_RUNS) && mkdir -p $(dir $(MODEL_RUNS))
	cp -r $(BUILD)/signoff/slicer.sim.model/spec/model $(MODEL_RUNS)

model-records: model-runs
	python3 scripts/model_records.py codes $(MODEL_RUNS)/tt_sample_1 doc/results/model_trim_codes.md
	python3 scripts/model_records.py draws $(MODEL_RUNS) doc/results/model_draws.md
	python3 scripts/model_records.py iref $(MODEL_RUNS) doc/results/model_iref.md

# NOISE AND VOTES
# Model-bench runs at every corner give each corner's block statistics, and
# the model calibrates drawn sets with the corner's S-curve sigma on every
# comparison at 1, 3, 5 and 7 votes. The sigmas are those of doc/results/scurve.md.
.PHONY: noise-votes noise-votes-runs

NOISE_VOTES_RUNS := $(BUILD)/noise_votes
NOISE_VOTES_SAMPLES := 4
NOISE_VOTES_SIGMAS := tt=2.26 ss_cold=2.46 ff_hot=2.23

noise-votes-runs: all
	@mkdir -p $(NOISE_VOTES_RUNS)
	@for corner in $(foreach sigma,$(NOISE_VOTES_SIGMAS),$(firstword $(subst =, ,$(sigma)))); do \
	  signoff sim signoff/slicer.toml model --corner $$corner --samples $(NOISE_VOTES_SAMPLES) -j $(MODEL_JOBS) \
	    --out $(NOISE_VOTES_RUNS)/sim_$$corner > $(NOISE_VOTES_RUNS)/$$corner.log 2>&1 \
	    || { tail -n 20 $(NOISE_VOTES_RUNS)/$$corner.log; exit 1; }; \
	  rm -rf $(NOISE_VOTES_RUNS)/$$corner; cp -r $(NOISE_VOTES_RUNS)/sim_$$corner/spec/model $(NOISE_VOTES_RUNS)/$$corner; \
	done

noise-votes: noise-votes-runs
	python3 scripts/model_records.py noise $(NOISE_VOTES_RUNS) doc/results/noise_votes.md $(NOISE_VOTES_SIGMAS)
