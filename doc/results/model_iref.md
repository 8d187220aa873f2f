# Model residual offset against iref

Made by `make model-records`, which runs `scripts/model_records.py iref build/model_records/tt doc/results/model_iref.md`, from
the real-number model with the parameters of each model-bench run in that folder (extracted core). The reference branches, the
DAC cells and the mirror error scale with iref in the model; the latch offset, the leak and the
time constants stay at their values at 1 uA. The residual is the threshold after calibration
less iref, in nA, and half an LSB is iref/500.

| Run | 0.6 uA | 0.8 uA | 1.0 uA | 1.2 uA | 1.4 uA | 1.6 uA |
|---|---|---|---|---|---|---|
| tt_sample_1 | 1.75 | 0.75 | 0.50 | 3.50 | 0.75 | 3.00 |
| tt_sample_2 | -0.25 | -0.25 | -0.50 | -0.50 | -0.50 | -0.50 |
| tt_sample_3 | 1.25 | 2.00 | 1.00 | 3.00 | 5.00 | 1.25 |
| tt_sample_4 | -0.25 | -1.75 | -0.25 | -1.00 | -2.00 | -2.75 |
| tt_sample_5 | 0.75 | -1.25 | -1.00 | -0.75 | -0.25 | 0.00 |
| tt_sample_6 | -0.25 | 0.50 | 1.00 | 1.75 | 2.25 | 3.00 |
| tt_sample_7 | 1.50 | 1.50 | -0.25 | 1.25 | 2.75 | -3.25 |
| tt_sample_8 | 2.25 | 0.75 | 0.00 | 2.50 | -1.00 | 0.75 |
| tt_sample_9 | -1.00 | -0.50 | 1.50 | 0.25 | -1.00 | -2.25 |
| tt_sample_10 | 2.75 | 3.25 | 2.75 | 1.25 | 3.25 | 5.25 |
| tt_sample_11 | 0.75 | 0.25 | -1.75 | -0.50 | 0.75 | -4.75 |
| tt_sample_12 | 2.75 | 3.00 | 4.25 | 3.25 | 1.50 | 4.25 |
| tt_sample_13 | 1.50 | 0.25 | 0.00 | 3.00 | 0.50 | 2.75 |
| tt_sample_14 | -0.50 | -1.50 | -2.50 | 1.50 | 1.25 | 1.00 |
| tt_sample_15 | -1.50 | -2.00 | -0.25 | -2.00 | -3.75 | 0.50 |
| tt_sample_16 | 0.25 | 0.00 | 1.50 | -2.00 | -1.00 | -0.25 |
| tt_sample_17 | 0.00 | -1.50 | -3.00 | -0.75 | 1.50 | -2.50 |
| tt_sample_18 | 2.00 | 2.75 | 3.25 | 4.00 | -0.25 | -0.50 |
| tt_sample_19 | -2.00 | -0.75 | -1.75 | -2.75 | -3.75 | -4.75 |
| tt_sample_20 | 1.00 | 0.50 | 0.00 | -0.50 | -1.00 | -1.50 |
| largest magnitude | 2.75 | 3.25 | 4.25 | 4.00 | 5.00 | 5.25 |
