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
| tt_irefon_70u_rstperiod_8.0 | +48 | +48 | 57.75 | 58 | 53 | 0 | 0.00 |
| ss_cold_irefon_70u_rstperiod_8.0 | +48 | +48 | 57.75 | 58 | 53 | 0 | 0.00 |
| ff_hot_irefon_70u_rstperiod_8.0 | +48 | +48 | 57.75 | 58 | 53 | 0 | 0.00 |

The bias parameters come from bench/model_bias.sp, which steps iref from nothing at the same
corner. The half points check the fit between the 1 % and 0.1 % points that it uses. The
input diode's charge and the decisions with no current at codes +0 and -0 come from
bench/model_zero.sp, which holds iref at zero.

| Run | BIAS_DEAD_CHARGE (pC) | BIAS_CHARGE (pC) | Half point, transistors (us) | Half point, model (us) | DIODE_CHARGE (fC) | ZERO_DECISION_SIGN0 | ZERO_DECISION_SIGN1 |
|---|---|---|---|---|---|---|---|
| tt_irefon_70u_rstperiod_8.0 | 14.60 | 3.51 | 16.43 | 17.03 | 23.5 | 0 | 1 |
| ss_cold_irefon_70u_rstperiod_8.0 | 14.75 | 3.33 | 16.38 | 17.06 | 23.8 | 0 | 1 |
| ff_hot_irefon_70u_rstperiod_8.0 | 11.94 | 3.87 | 15.58 | 14.63 | 36.2 | 1 | 1 |
