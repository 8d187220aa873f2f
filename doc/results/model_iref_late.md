# The model against the transistors with rst_n released 50 us before iref arrives

Made by `make model-iref-late`, which runs `scripts/model_bench.py --iref-late` through
`signoff sim bench/records.toml model_iref_late` at each corner with `--samples 0 --at irefon=70u
--at rstperiod=8`, then `scripts/model_records.py late build/model_iref_late doc/results/model_iref_late.md`. The transistors
run bench/iref_first.sp on the extracted core and the schematic netlists of the other blocks. The model
takes its parameters from the model bench's block runs at the same corner, calibrates with its own
quell_sar, and then replays the transistors' controller outputs period by period. The calibration
error is the largest margin of a comparison with cal high that the model decides otherwise than the
transistors, and 0 when all agree.

| Run | Code, transistors | Code, model | done after release, transistors (periods) | done after release, model (periods) | Comparisons with cal high | Decided otherwise | calibration_error_na |
|---|---|---|---|---|---|---|---|
| tt_irefon_70u_rstperiod_8.0 | +56 | +56 | 43.75 | 44 | 39 | 0 | 0.00 |
| ss_cold_irefon_70u_rstperiod_8.0 | +56 | -56 | 43.75 | 44 | 39 | 23 | 7.21 |
| ff_hot_irefon_70u_rstperiod_8.0 | +56 | +56 | 43.75 | 44 | 39 | 0 | 0.00 |

The bias parameters come from bench/model_bias.sp, which steps iref from nothing at the same
corner. The half points check the fit between the 1 % and 0.1 % points that it uses.

| Run | BIAS_DEAD_CHARGE (pC) | BIAS_CHARGE (pC) | Half point, transistors (us) | Half point, model (us) |
|---|---|---|---|---|
| tt_irefon_70u_rstperiod_8.0 | 14.60 | 3.51 | 16.43 | 17.03 |
| ss_cold_irefon_70u_rstperiod_8.0 | 14.75 | 3.33 | 16.38 | 17.06 |
| ff_hot_irefon_70u_rstperiod_8.0 | 11.94 | 3.87 | 15.58 | 14.63 |

Comparisons that the model decided otherwise (code, the transistors' decision, the model's margin):

- ss_cold_irefon_70u_rstperiod_8.0, period 12: code +0, transistors 1, model -7.156 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 13: code +0, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 14: code +0, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 15: code +0, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 16: code +0, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 17: code +0, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 18: code +0, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 19: code +0, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 20: code +0, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 21: code +32, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 22: code +32, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 23: code +32, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 24: code +32, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 25: code +32, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 26: code +48, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 27: code +48, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 28: code +48, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 29: code +48, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 30: code +48, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 31: code +56, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 32: code +56, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 33: code +56, transistors 1, model -7.208 nA
- ss_cold_irefon_70u_rstperiod_8.0, period 34: code +56, transistors 1, model -7.208 nA
