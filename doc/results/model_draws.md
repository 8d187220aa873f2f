# Model offset after calibration over mismatch draws

Made by `make model-records`, which runs `scripts/model_records.py draws build/model_records/tt doc/results/model_draws.md`,
from the real-number model.
The block statistics are the mean and sigma of each model parameter over the 20 model-bench
runs in that folder (extracted core). We drew 1000 parameter sets from independent Gaussians
(seed 1), so correlations between parameters are not kept. Each set went through the model's
calibration with quell_sar and the calib bench's trimmed search.

| Result | Value |
|---|---|
| draws | 1000 |
| within +-12 nA | 100.0 % |
| outside the search window (+-32 nA) | 0 |
| ended at magnitude 63 | 0 |
| mean | 0.35 nA |
| sigma | 1.82 nA |
| lowest, highest | -6.25, 5.25 nA |
| 0.5 % and 99.5 % points | -4.00, 4.50 nA |

| Parameter | Mean | Sigma |
|---|---|---|
| REFERENCE_GAIN | 0.999701 | 0.000774 |
| COPY_GAIN | 0.999513 | 0.00109 |
| INPUT_LEAK | -5.8735e-10 | 6.68e-10 |
| REF_BIT0 | 0.00392782 | 0.000112 |
| REF_BIT1 | 0.00808436 | 0.000342 |
| REF_BIT2 | 0.0160433 | 0.000558 |
| REF_BIT3 | 0.0320496 | 0.000977 |
| REF_BIT4 | 0.0643325 | 0.00141 |
| REF_BIT5 | 0.127997 | 0.00314 |
| IN_BIT0 | 0.00390243 | 0.000101 |
| IN_BIT1 | 0.00807863 | 0.00033 |
| IN_BIT2 | 0.0160082 | 0.000491 |
| IN_BIT3 | 0.0320777 | 0.000967 |
| IN_BIT4 | 0.0643229 | 0.00142 |
| IN_BIT5 | 0.128043 | 0.00312 |
| REF_HALF | 0.00232297 | 0.00012 |
| IN_HALF | 0.00214395 | 9.47e-05 |
| MIRROR_ERROR | 0.00227351 | 0.00892 |
| LATCH_OFFSET | -4.9755e-09 | 1.17e-08 |
| NODE_TAU | 1.43937e-07 | 1.01e-10 |
| REGENERATION_TAU | 1.1477e-08 | 1.38e-09 |
| DECIDE_DELAY | 8.72944e-08 | 4.25e-09 |
| STATIC_GAIN | 2.84783 | 0.0096 |
| DECISION_CHARGE | 3.19246e-12 | 4.49e-14 |
