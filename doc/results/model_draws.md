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
| mean | 0.65 nA |
| sigma | 1.76 nA |
| lowest, highest | -6.50, 6.25 nA |
| 0.5 % and 99.5 % points | -3.75, 4.75 nA |

| Parameter | Mean | Sigma |
|---|---|---|
| REFERENCE_GAIN | 0.999651 | 0.00111 |
| COPY_GAIN | 0.999634 | 0.00107 |
| INPUT_LEAK | -6.761e-10 | 7.15e-10 |
| REF_BIT0 | 0.00408695 | 0.000208 |
| REF_BIT1 | 0.00813413 | 0.000392 |
| REF_BIT2 | 0.0160727 | 0.000526 |
| REF_BIT3 | 0.0322645 | 0.00092 |
| REF_BIT4 | 0.0642377 | 0.0019 |
| REF_BIT5 | 0.129197 | 0.00294 |
| IN_BIT0 | 0.0041032 | 0.000198 |
| IN_BIT1 | 0.0081325 | 0.000393 |
| IN_BIT2 | 0.0160656 | 0.000514 |
| IN_BIT3 | 0.0323083 | 0.000983 |
| IN_BIT4 | 0.0642457 | 0.00191 |
| IN_BIT5 | 0.129204 | 0.00296 |
| REF_HALF | 0.00231446 | 0.000155 |
| IN_HALF | 0.00215841 | 9e-05 |
| MIRROR_ERROR | 0.00353915 | 0.00864 |
| LATCH_OFFSET | -5.40662e-09 | 8.7e-09 |
| NODE_TAU | 1.43481e-07 | 1.16e-10 |
| REGENERATION_TAU | 1.12892e-08 | 1.35e-09 |
| DECIDE_DELAY | 8.6313e-08 | 4.45e-09 |
| STATIC_GAIN | 2.84967 | 0.0118 |
| DECISION_CHARGE | 3.18889e-12 | 3.85e-14 |
| BIAS_DEAD_CHARGE | 1.46025e-11 | 5.35e-14 |
| BIAS_CHARGE | 3.51296e-12 | 7.91e-15 |
| DIODE_CHARGE | 2.40254e-14 | 3.29e-16 |
