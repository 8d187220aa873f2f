# Crossings of the specification's ranges

We ran each block's shortest bench once at every crossing of the specification's ranges with `make crossings`. It copies the core's layout to `build/crossings/quell_core.gds` and then calls `signoff sim bench/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 -D core_layout=build/crossings/quell_core.gds` once for each crossing and bench, two at a time. `scripts/crossings.py` writes this file from the runs, failures included. The limits and their sources are in the configuration, in each row's about.

- quell_core came from its extracted layout (capacitance only) in each of the 24 runs that contain it.
- Every other block came from its schematic.
- No mismatch sample was run (`--samples 0`).
- decide_8na ran at iref = 1u only.
- Benches that ran: decision, bias_dc, decide. No other bench ran at these crossings.

Of 36 runs, 24 met every row, 12 missed at least one and 0 failed. Their CPU time adds up to 1027 s.

## Crossings

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 | 0 | res high, cap high |
| fast_hot_low_supply | ff | 1.62 | 70 | res low, cap low |
| slow_cold_passives_low | ss | 1.62 | 0 | res low, cap low |
| fast_hot_passives_high | ff | 1.98 | 70 | res high, cap high |
| sf_low_cold | sf | 1.62 | 0 | nominal |
| sf_low_hot | sf | 1.62 | 70 | nominal |
| sf_high_cold | sf | 1.98 | 0 | nominal |
| sf_high_hot | sf | 1.98 | 70 | nominal |
| fs_low_cold | fs | 1.62 | 0 | nominal |
| fs_low_hot | fs | 1.62 | 70 | nominal |
| fs_high_cold | fs | 1.98 | 0 | nominal |
| fs_high_hot | fs | 1.98 | 70 | nominal |

## Results

| Crossing | Bench | Row | Figure | Limit | Result | CPU (s) |
|---|---|---|---|---|---|---|
| slow_cold | decision | decision_time | 91.061 ns | at most 500 ns | met | 12.2 |
| fast_hot_low_supply | decision | decision_time | 94.228 ns | at most 500 ns | met | 11.5 |
| slow_cold_passives_low | decision | decision_time | 91.061 ns | at most 500 ns | met | 11.9 |
| fast_hot_passives_high | decision | decision_time | 74.424 ns | at most 500 ns | met | 12.7 |
| sf_low_cold | decision | decision_time | 88.232 ns | at most 500 ns | met | 12.9 |
| sf_low_hot | decision | decision_time | 101.328 ns | at most 500 ns | met | 12.7 |
| sf_high_cold | decision | decision_time | 74.651 ns | at most 500 ns | met | 11.5 |
| sf_high_hot | decision | decision_time | 79.594 ns | at most 500 ns | met | 11.8 |
| fs_low_cold | decision | decision_time | 87.182 ns | at most 500 ns | met | 12.2 |
| fs_low_hot | decision | decision_time | 98.198 ns | at most 500 ns | met | 13.6 |
| fs_high_cold | decision | decision_time | 72.512 ns | at most 500 ns | met | 13.1 |
| fs_high_hot | decision | decision_time | 78.164 ns | at most 500 ns | met | 12.6 |
| slow_cold | bias_dc | headroom | 0.679413 V | at least 0.5 V | met | 28.9 |
| fast_hot_low_supply | bias_dc | headroom | 0.896622 V | at least 0.5 V | met | 20.4 |
| slow_cold_passives_low | bias_dc | headroom | 0.679413 V | at least 0.5 V | met | 33.5 |
| fast_hot_passives_high | bias_dc | headroom | 1.25662 V | at least 0.5 V | met | 23.5 |
| sf_low_cold | bias_dc | headroom | 0.634018 V | at least 0.5 V | met | 26.1 |
| sf_low_hot | bias_dc | headroom | 0.713198 V | at least 0.5 V | met | 30.0 |
| sf_high_cold | bias_dc | headroom | 0.994018 V | at least 0.5 V | met | 23.0 |
| sf_high_hot | bias_dc | headroom | 1.0732 V | at least 0.5 V | met | 28.5 |
| fs_low_cold | bias_dc | headroom | 0.863822 V | at least 0.5 V | met | 28.7 |
| fs_low_hot | bias_dc | headroom | 0.940713 V | at least 0.5 V | met | 22.6 |
| fs_high_cold | bias_dc | headroom | 1.22382 V | at least 0.5 V | met | 23.5 |
| fs_high_hot | bias_dc | headroom | 1.30071 V | at least 0.5 V | met | 21.2 |
| slow_cold | bias_dc | mr2_against_md_0u6 | -0.000694485 % | at least -0.03, at most 0.03 % | met | 28.9 |
| fast_hot_low_supply | bias_dc | mr2_against_md_0u6 | 0.00648262 % | at least -0.03, at most 0.03 % | met | 20.4 |
| slow_cold_passives_low | bias_dc | mr2_against_md_0u6 | -0.000694485 % | at least -0.03, at most 0.03 % | met | 33.5 |
| fast_hot_passives_high | bias_dc | mr2_against_md_0u6 | 0.0144745 % | at least -0.03, at most 0.03 % | met | 23.5 |
| sf_low_cold | bias_dc | mr2_against_md_0u6 | -0.0013468 % | at least -0.03, at most 0.03 % | met | 26.1 |
| sf_low_hot | bias_dc | mr2_against_md_0u6 | 0.00138636 % | at least -0.03, at most 0.03 % | met | 30.0 |
| sf_high_cold | bias_dc | mr2_against_md_0u6 | 0.00806762 % | at least -0.03, at most 0.03 % | met | 23.0 |
| sf_high_hot | bias_dc | mr2_against_md_0u6 | 0.00900006 % | at least -0.03, at most 0.03 % | met | 28.5 |
| fs_low_cold | bias_dc | mr2_against_md_0u6 | 0.0023003 % | at least -0.03, at most 0.03 % | met | 28.7 |
| fs_low_hot | bias_dc | mr2_against_md_0u6 | 0.00324916 % | at least -0.03, at most 0.03 % | met | 22.6 |
| fs_high_cold | bias_dc | mr2_against_md_0u6 | 0.0073853 % | at least -0.03, at most 0.03 % | met | 23.5 |
| fs_high_hot | bias_dc | mr2_against_md_0u6 | 0.00738866 % | at least -0.03, at most 0.03 % | met | 21.2 |
| slow_cold | bias_dc | mr2_against_md_1u0 | -0.00189862 % | at least -0.03, at most 0.03 % | met | 28.9 |
| fast_hot_low_supply | bias_dc | mr2_against_md_1u0 | 0.00121748 % | at least -0.03, at most 0.03 % | met | 20.4 |
| slow_cold_passives_low | bias_dc | mr2_against_md_1u0 | -0.00189862 % | at least -0.03, at most 0.03 % | met | 33.5 |
| fast_hot_passives_high | bias_dc | mr2_against_md_1u0 | 0.00685985 % | at least -0.03, at most 0.03 % | met | 23.5 |
| sf_low_cold | bias_dc | mr2_against_md_1u0 | -0.00358045 % | at least -0.03, at most 0.03 % | met | 26.1 |
| sf_low_hot | bias_dc | mr2_against_md_1u0 | -0.00192949 % | at least -0.03, at most 0.03 % | met | 30.0 |
| sf_high_cold | bias_dc | mr2_against_md_1u0 | 0.00274293 % | at least -0.03, at most 0.03 % | met | 23.0 |
| sf_high_hot | bias_dc | mr2_against_md_1u0 | 0.00344535 % | at least -0.03, at most 0.03 % | met | 28.5 |
| fs_low_cold | bias_dc | mr2_against_md_1u0 | -0.000109136 % | at least -0.03, at most 0.03 % | met | 28.7 |
| fs_low_hot | bias_dc | mr2_against_md_1u0 | 0.000587818 % | at least -0.03, at most 0.03 % | met | 22.6 |
| fs_high_cold | bias_dc | mr2_against_md_1u0 | 0.00337134 % | at least -0.03, at most 0.03 % | met | 23.5 |
| fs_high_hot | bias_dc | mr2_against_md_1u0 | 0.00346853 % | at least -0.03, at most 0.03 % | met | 21.2 |
| slow_cold | bias_dc | mr2_against_md_1u6 | -0.00312509 % | at least -0.03, at most 0.03 % | met | 28.9 |
| fast_hot_low_supply | bias_dc | mr2_against_md_1u6 | -0.00185476 % | at least -0.03, at most 0.03 % | met | 20.4 |
| slow_cold_passives_low | bias_dc | mr2_against_md_1u6 | -0.00312509 % | at least -0.03, at most 0.03 % | met | 33.5 |
| fast_hot_passives_high | bias_dc | mr2_against_md_1u6 | 0.00250087 % | at least -0.03, at most 0.03 % | met | 23.5 |
| sf_low_cold | bias_dc | mr2_against_md_1u6 | -0.0057458 % | at least -0.03, at most 0.03 % | met | 26.1 |
| sf_low_hot | bias_dc | mr2_against_md_1u6 | -0.00600553 % | at least -0.03, at most 0.03 % | met | 30.0 |
| sf_high_cold | bias_dc | mr2_against_md_1u6 | 0.00011638 % | at least -0.03, at most 0.03 % | met | 23.0 |
| sf_high_hot | bias_dc | mr2_against_md_1u6 | 0.000531456 % | at least -0.03, at most 0.03 % | met | 28.5 |
| fs_low_cold | bias_dc | mr2_against_md_1u6 | -0.00142127 % | at least -0.03, at most 0.03 % | met | 28.7 |
| fs_low_hot | bias_dc | mr2_against_md_1u6 | -0.00100444 % | at least -0.03, at most 0.03 % | met | 22.6 |
| fs_high_cold | bias_dc | mr2_against_md_1u6 | 0.00116258 % | at least -0.03, at most 0.03 % | met | 23.5 |
| fs_high_hot | bias_dc | mr2_against_md_1u6 | 0.00125886 % | at least -0.03, at most 0.03 % | met | 21.2 |
| slow_cold | bias_dc | lsb_reference_side | -1.90676 % | at least -3, at most 3 % | met | 28.9 |
| fast_hot_low_supply | bias_dc | lsb_reference_side | 0.627638 % | at least -3, at most 3 % | met | 20.4 |
| slow_cold_passives_low | bias_dc | lsb_reference_side | -1.90676 % | at least -3, at most 3 % | met | 33.5 |
| fast_hot_passives_high | bias_dc | lsb_reference_side | 2.98903 % | at least -3, at most 3 % | met | 23.5 |
| sf_low_cold | bias_dc | lsb_reference_side | -1.57853 % | at least -3, at most 3 % | met | 26.1 |
| sf_low_hot | bias_dc | lsb_reference_side | -0.665766 % | at least -3, at most 3 % | met | 30.0 |
| sf_high_cold | bias_dc | lsb_reference_side | 1.54845 % | at least -3, at most 3 % | met | 23.0 |
| sf_high_hot | bias_dc | lsb_reference_side | 1.92073 % | at least -3, at most 3 % | met | 28.5 |
| fs_low_cold | bias_dc | lsb_reference_side | -0.866935 % | at least -3, at most 3 % | met | 28.7 |
| fs_low_hot | bias_dc | lsb_reference_side | 0.211581 % | at least -3, at most 3 % | met | 22.6 |
| fs_high_cold | bias_dc | lsb_reference_side | 1.86341 % | at least -3, at most 3 % | met | 23.5 |
| fs_high_hot | bias_dc | lsb_reference_side | 2.49392 % | at least -3, at most 3 % | met | 21.2 |
| slow_cold | bias_dc | dac_step_low_reference_side | 0.982235 LSB | at least 0.625 LSB | met | 28.9 |
| fast_hot_low_supply | bias_dc | dac_step_low_reference_side | 0.947166 LSB | at least 0.625 LSB | met | 20.4 |
| slow_cold_passives_low | bias_dc | dac_step_low_reference_side | 0.982235 LSB | at least 0.625 LSB | met | 33.5 |
| fast_hot_passives_high | bias_dc | dac_step_low_reference_side | 0.932313 LSB | at least 0.625 LSB | met | 23.5 |
| sf_low_cold | bias_dc | dac_step_low_reference_side | 0.991216 LSB | at least 0.625 LSB | met | 26.1 |
| sf_low_hot | bias_dc | dac_step_low_reference_side | 0.987881 LSB | at least 0.625 LSB | met | 30.0 |
| sf_high_cold | bias_dc | dac_step_low_reference_side | 0.987909 LSB | at least 0.625 LSB | met | 23.0 |
| sf_high_hot | bias_dc | dac_step_low_reference_side | 0.983096 LSB | at least 0.625 LSB | met | 28.5 |
| fs_low_cold | bias_dc | dac_step_low_reference_side | 0.921314 LSB | at least 0.625 LSB | met | 28.7 |
| fs_low_hot | bias_dc | dac_step_low_reference_side | 0.922883 LSB | at least 0.625 LSB | met | 22.6 |
| fs_high_cold | bias_dc | dac_step_low_reference_side | 0.919538 LSB | at least 0.625 LSB | met | 23.5 |
| fs_high_hot | bias_dc | dac_step_low_reference_side | 0.922165 LSB | at least 0.625 LSB | met | 21.2 |
| slow_cold | bias_dc | dac_step_high_reference_side | 1.00284 LSB | at most 1.375 LSB | met | 28.9 |
| fast_hot_low_supply | bias_dc | dac_step_high_reference_side | 1.00425 LSB | at most 1.375 LSB | met | 20.4 |
| slow_cold_passives_low | bias_dc | dac_step_high_reference_side | 1.00284 LSB | at most 1.375 LSB | met | 33.5 |
| fast_hot_passives_high | bias_dc | dac_step_high_reference_side | 1.00529 LSB | at most 1.375 LSB | met | 23.5 |
| sf_low_cold | bias_dc | dac_step_high_reference_side | 1.00252 LSB | at most 1.375 LSB | met | 26.1 |
| sf_low_hot | bias_dc | dac_step_high_reference_side | 1.00271 LSB | at most 1.375 LSB | met | 30.0 |
| sf_high_cold | bias_dc | dac_step_high_reference_side | 1.00293 LSB | at most 1.375 LSB | met | 23.0 |
| sf_high_hot | bias_dc | dac_step_high_reference_side | 1.00315 LSB | at most 1.375 LSB | met | 28.5 |
| fs_low_cold | bias_dc | dac_step_high_reference_side | 1.00574 LSB | at most 1.375 LSB | met | 28.7 |
| fs_low_hot | bias_dc | dac_step_high_reference_side | 1.00585 LSB | at most 1.375 LSB | met | 22.6 |
| fs_high_cold | bias_dc | dac_step_high_reference_side | 1.00614 LSB | at most 1.375 LSB | met | 23.5 |
| fs_high_hot | bias_dc | dac_step_high_reference_side | 1.00614 LSB | at most 1.375 LSB | met | 21.2 |
| slow_cold | bias_dc | lsb_input_side | -1.90643 % | at least -3, at most 3 % | met | 28.9 |
| fast_hot_low_supply | bias_dc | lsb_input_side | 0.627873 % | at least -3, at most 3 % | met | 20.4 |
| slow_cold_passives_low | bias_dc | lsb_input_side | -1.90643 % | at least -3, at most 3 % | met | 33.5 |
| fast_hot_passives_high | bias_dc | lsb_input_side | 2.98916 % | at least -3, at most 3 % | met | 23.5 |
| sf_low_cold | bias_dc | lsb_input_side | -1.57819 % | at least -3, at most 3 % | met | 26.1 |
| sf_low_hot | bias_dc | lsb_input_side | -0.665387 % | at least -3, at most 3 % | met | 30.0 |
| sf_high_cold | bias_dc | lsb_input_side | 1.54883 % | at least -3, at most 3 % | met | 23.0 |
| sf_high_hot | bias_dc | lsb_input_side | 1.92114 % | at least -3, at most 3 % | met | 28.5 |
| fs_low_cold | bias_dc | lsb_input_side | -0.866902 % | at least -3, at most 3 % | met | 28.7 |
| fs_low_hot | bias_dc | lsb_input_side | 0.211602 % | at least -3, at most 3 % | met | 22.6 |
| fs_high_cold | bias_dc | lsb_input_side | 1.86342 % | at least -3, at most 3 % | met | 23.5 |
| fs_high_hot | bias_dc | lsb_input_side | 2.49393 % | at least -3, at most 3 % | met | 21.2 |
| slow_cold | bias_dc | dac_step_low_input_side | 0.982229 LSB | at least 0.625 LSB | met | 28.9 |
| fast_hot_low_supply | bias_dc | dac_step_low_input_side | 0.947142 LSB | at least 0.625 LSB | met | 20.4 |
| slow_cold_passives_low | bias_dc | dac_step_low_input_side | 0.982229 LSB | at least 0.625 LSB | met | 33.5 |
| fast_hot_passives_high | bias_dc | dac_step_low_input_side | 0.932295 LSB | at least 0.625 LSB | met | 23.5 |
| sf_low_cold | bias_dc | dac_step_low_input_side | 0.991215 LSB | at least 0.625 LSB | met | 26.1 |
| sf_low_hot | bias_dc | dac_step_low_input_side | 0.987878 LSB | at least 0.625 LSB | met | 30.0 |
| sf_high_cold | bias_dc | dac_step_low_input_side | 0.987907 LSB | at least 0.625 LSB | met | 23.0 |
| sf_high_hot | bias_dc | dac_step_low_input_side | 0.98309 LSB | at least 0.625 LSB | met | 28.5 |
| fs_low_cold | bias_dc | dac_step_low_input_side | 0.92131 LSB | at least 0.625 LSB | met | 28.7 |
| fs_low_hot | bias_dc | dac_step_low_input_side | 0.922881 LSB | at least 0.625 LSB | met | 22.6 |
| fs_high_cold | bias_dc | dac_step_low_input_side | 0.919537 LSB | at least 0.625 LSB | met | 23.5 |
| fs_high_hot | bias_dc | dac_step_low_input_side | 0.922164 LSB | at least 0.625 LSB | met | 21.2 |
| slow_cold | bias_dc | dac_step_high_input_side | 1.00283 LSB | at most 1.375 LSB | met | 28.9 |
| fast_hot_low_supply | bias_dc | dac_step_high_input_side | 1.00424 LSB | at most 1.375 LSB | met | 20.4 |
| slow_cold_passives_low | bias_dc | dac_step_high_input_side | 1.00283 LSB | at most 1.375 LSB | met | 33.5 |
| fast_hot_passives_high | bias_dc | dac_step_high_input_side | 1.00529 LSB | at most 1.375 LSB | met | 23.5 |
| sf_low_cold | bias_dc | dac_step_high_input_side | 1.00251 LSB | at most 1.375 LSB | met | 26.1 |
| sf_low_hot | bias_dc | dac_step_high_input_side | 1.0027 LSB | at most 1.375 LSB | met | 30.0 |
| sf_high_cold | bias_dc | dac_step_high_input_side | 1.00293 LSB | at most 1.375 LSB | met | 23.0 |
| sf_high_hot | bias_dc | dac_step_high_input_side | 1.00315 LSB | at most 1.375 LSB | met | 28.5 |
| fs_low_cold | bias_dc | dac_step_high_input_side | 1.00574 LSB | at most 1.375 LSB | met | 28.7 |
| fs_low_hot | bias_dc | dac_step_high_input_side | 1.00585 LSB | at most 1.375 LSB | met | 22.6 |
| fs_high_cold | bias_dc | dac_step_high_input_side | 1.00614 LSB | at most 1.375 LSB | met | 23.5 |
| fs_high_hot | bias_dc | dac_step_high_input_side | 1.00614 LSB | at most 1.375 LSB | met | 21.2 |
| slow_cold | bias_dc | half_cell | 5.32006 % | at least -15, at most 15 % | met | 28.9 |
| fast_hot_low_supply | bias_dc | half_cell | 9.73917 % | at least -15, at most 15 % | met | 20.4 |
| slow_cold_passives_low | bias_dc | half_cell | 5.32006 % | at least -15, at most 15 % | met | 33.5 |
| fast_hot_passives_high | bias_dc | half_cell | 11.8097 % | at least -15, at most 15 % | met | 23.5 |
| sf_low_cold | bias_dc | half_cell | 6.00853 % | at least -15, at most 15 % | met | 26.1 |
| sf_low_hot | bias_dc | half_cell | 8.32496 % | at least -15, at most 15 % | met | 30.0 |
| sf_high_cold | bias_dc | half_cell | 8.62048 % | at least -15, at most 15 % | met | 23.0 |
| sf_high_hot | bias_dc | half_cell | 10.5379 % | at least -15, at most 15 % | met | 28.5 |
| fs_low_cold | bias_dc | half_cell | 6.79701 % | at least -15, at most 15 % | met | 28.7 |
| fs_low_hot | bias_dc | half_cell | 9.39157 % | at least -15, at most 15 % | met | 22.6 |
| fs_high_cold | bias_dc | half_cell | 9.085 % | at least -15, at most 15 % | met | 23.5 |
| fs_high_hot | bias_dc | half_cell | 11.3442 % | at least -15, at most 15 % | met | 21.2 |
| slow_cold | bias_dc | switch_drop_use | 2.77489 mV | at most 10 mV | met | 28.9 |
| fast_hot_low_supply | bias_dc | switch_drop_use | 2.72645 mV | at most 10 mV | met | 20.4 |
| slow_cold_passives_low | bias_dc | switch_drop_use | 2.77489 mV | at most 10 mV | met | 33.5 |
| fast_hot_passives_high | bias_dc | switch_drop_use | 1.71963 mV | at most 10 mV | met | 23.5 |
| sf_low_cold | bias_dc | switch_drop_use | 1.13611 mV | at most 10 mV | met | 26.1 |
| sf_low_hot | bias_dc | switch_drop_use | 1.63862 mV | at most 10 mV | met | 30.0 |
| sf_high_cold | bias_dc | switch_drop_use | 1.08269 mV | at most 10 mV | met | 23.0 |
| sf_high_hot | bias_dc | switch_drop_use | 1.3911 mV | at most 10 mV | met | 28.5 |
| fs_low_cold | bias_dc | switch_drop_use | 3.42658 mV | at most 10 mV | met | 28.7 |
| fs_low_hot | bias_dc | switch_drop_use | 3.01636 mV | at most 10 mV | met | 22.6 |
| fs_high_cold | bias_dc | switch_drop_use | 1.75652 mV | at most 10 mV | met | 23.5 |
| fs_high_hot | bias_dc | switch_drop_use | 1.80268 mV | at most 10 mV | met | 21.2 |
| slow_cold | bias_dc | leakage_use | -1.99607 pA | at least -1500, at most 1500 pA | met | 28.9 |
| fast_hot_low_supply | bias_dc | leakage_use | 1.38792 pA | at least -1500, at most 1500 pA | met | 20.4 |
| slow_cold_passives_low | bias_dc | leakage_use | -1.99607 pA | at least -1500, at most 1500 pA | met | 33.5 |
| fast_hot_passives_high | bias_dc | leakage_use | 2.83197 pA | at least -1500, at most 1500 pA | met | 23.5 |
| sf_low_cold | bias_dc | leakage_use | -2.39804 pA | at least -1500, at most 1500 pA | met | 26.1 |
| sf_low_hot | bias_dc | leakage_use | -0.258564 pA | at least -1500, at most 1500 pA | met | 30.0 |
| sf_high_cold | bias_dc | leakage_use | -0.957893 pA | at least -1500, at most 1500 pA | met | 23.0 |
| sf_high_hot | bias_dc | leakage_use | 1.18241 pA | at least -1500, at most 1500 pA | met | 28.5 |
| fs_low_cold | bias_dc | leakage_use | -0.338073 pA | at least -1500, at most 1500 pA | met | 28.7 |
| fs_low_hot | bias_dc | leakage_use | 1.78515 pA | at least -1500, at most 1500 pA | met | 22.6 |
| fs_high_cold | bias_dc | leakage_use | 1.10801 pA | at least -1500, at most 1500 pA | met | 23.5 |
| fs_high_hot | bias_dc | leakage_use | 3.22953 pA | at least -1500, at most 1500 pA | met | 21.2 |
| slow_cold | bias_dc | switch_drop_calibration | 2.77492 mV | at most 10 mV | met | 28.9 |
| fast_hot_low_supply | bias_dc | switch_drop_calibration | 2.72643 mV | at most 10 mV | met | 20.4 |
| slow_cold_passives_low | bias_dc | switch_drop_calibration | 2.77492 mV | at most 10 mV | met | 33.5 |
| fast_hot_passives_high | bias_dc | switch_drop_calibration | 1.71963 mV | at most 10 mV | met | 23.5 |
| sf_low_cold | bias_dc | switch_drop_calibration | 1.1361 mV | at most 10 mV | met | 26.1 |
| sf_low_hot | bias_dc | switch_drop_calibration | 1.63862 mV | at most 10 mV | met | 30.0 |
| sf_high_cold | bias_dc | switch_drop_calibration | 1.08269 mV | at most 10 mV | met | 23.0 |
| sf_high_hot | bias_dc | switch_drop_calibration | 1.39111 mV | at most 10 mV | met | 28.5 |
| fs_low_cold | bias_dc | switch_drop_calibration | 3.42457 mV | at most 10 mV | met | 28.7 |
| fs_low_hot | bias_dc | switch_drop_calibration | 3.01416 mV | at most 10 mV | met | 22.6 |
| fs_high_cold | bias_dc | switch_drop_calibration | 1.75541 mV | at most 10 mV | met | 23.5 |
| fs_high_hot | bias_dc | switch_drop_calibration | 1.80135 mV | at most 10 mV | met | 21.2 |
| slow_cold | bias_dc | leakage_calibration | -1.99602 pA | at least -1500, at most 1500 pA | met | 28.9 |
| fast_hot_low_supply | bias_dc | leakage_calibration | 1.38796 pA | at least -1500, at most 1500 pA | met | 20.4 |
| slow_cold_passives_low | bias_dc | leakage_calibration | -1.99602 pA | at least -1500, at most 1500 pA | met | 33.5 |
| fast_hot_passives_high | bias_dc | leakage_calibration | 2.83192 pA | at least -1500, at most 1500 pA | met | 23.5 |
| sf_low_cold | bias_dc | leakage_calibration | -2.39799 pA | at least -1500, at most 1500 pA | met | 26.1 |
| sf_low_hot | bias_dc | leakage_calibration | -0.258503 pA | at least -1500, at most 1500 pA | met | 30.0 |
| sf_high_cold | bias_dc | leakage_calibration | -0.957862 pA | at least -1500, at most 1500 pA | met | 23.0 |
| sf_high_hot | bias_dc | leakage_calibration | 1.18242 pA | at least -1500, at most 1500 pA | met | 28.5 |
| fs_low_cold | bias_dc | leakage_calibration | -0.338045 pA | at least -1500, at most 1500 pA | met | 28.7 |
| fs_low_hot | bias_dc | leakage_calibration | 1.78518 pA | at least -1500, at most 1500 pA | met | 22.6 |
| fs_high_cold | bias_dc | leakage_calibration | 1.10799 pA | at least -1500, at most 1500 pA | met | 23.5 |
| fs_high_hot | bias_dc | leakage_calibration | 3.22954 pA | at least -1500, at most 1500 pA | met | 21.2 |
| slow_cold | bias_dc | gate_line_settling_0u6 | 51.9241 us | at most 10 us | missed | 28.9 |
| fast_hot_low_supply | bias_dc | gate_line_settling_0u6 | 52.3896 us | at most 10 us | missed | 20.4 |
| slow_cold_passives_low | bias_dc | gate_line_settling_0u6 | 51.9216 us | at most 10 us | missed | 33.5 |
| fast_hot_passives_high | bias_dc | gate_line_settling_0u6 | 52.2637 us | at most 10 us | missed | 23.5 |
| sf_low_cold | bias_dc | gate_line_settling_0u6 | 50.75 us | at most 10 us | missed | 26.1 |
| sf_low_hot | bias_dc | gate_line_settling_0u6 | 56.6005 us | at most 10 us | missed | 30.0 |
| sf_high_cold | bias_dc | gate_line_settling_0u6 | 50.5409 us | at most 10 us | missed | 23.0 |
| sf_high_hot | bias_dc | gate_line_settling_0u6 | 56.4486 us | at most 10 us | missed | 28.5 |
| fs_low_cold | bias_dc | gate_line_settling_0u6 | 50.2144 us | at most 10 us | missed | 28.7 |
| fs_low_hot | bias_dc | gate_line_settling_0u6 | 50.5565 us | at most 10 us | missed | 22.6 |
| fs_high_cold | bias_dc | gate_line_settling_0u6 | 50.0801 us | at most 10 us | missed | 23.5 |
| fs_high_hot | bias_dc | gate_line_settling_0u6 | 50.3173 us | at most 10 us | missed | 21.2 |
| slow_cold | bias_dc | gate_line_settling_1u6 | 28.4002 us | at most 10 us | missed | 28.9 |
| fast_hot_low_supply | bias_dc | gate_line_settling_1u6 | 29.7354 us | at most 10 us | missed | 20.4 |
| slow_cold_passives_low | bias_dc | gate_line_settling_1u6 | 28.424 us | at most 10 us | missed | 33.5 |
| fast_hot_passives_high | bias_dc | gate_line_settling_1u6 | 29.6495 us | at most 10 us | missed | 23.5 |
| sf_low_cold | bias_dc | gate_line_settling_1u6 | 27.8732 us | at most 10 us | missed | 26.1 |
| sf_low_hot | bias_dc | gate_line_settling_1u6 | 31.8362 us | at most 10 us | missed | 30.0 |
| sf_high_cold | bias_dc | gate_line_settling_1u6 | 27.762 us | at most 10 us | missed | 23.0 |
| sf_high_hot | bias_dc | gate_line_settling_1u6 | 31.7734 us | at most 10 us | missed | 28.5 |
| fs_low_cold | bias_dc | gate_line_settling_1u6 | 27.529 us | at most 10 us | missed | 28.7 |
| fs_low_hot | bias_dc | gate_line_settling_1u6 | 28.9432 us | at most 10 us | missed | 22.6 |
| fs_high_cold | bias_dc | gate_line_settling_1u6 | 27.4384 us | at most 10 us | missed | 23.5 |
| fs_high_hot | bias_dc | gate_line_settling_1u6 | 28.8386 us | at most 10 us | missed | 21.2 |
| slow_cold | bias_dc | dac_settling_0u6 | 44.6041 us | at most 10 us | missed | 28.9 |
| fast_hot_low_supply | bias_dc | dac_settling_0u6 | 44.1896 us | at most 10 us | missed | 20.4 |
| slow_cold_passives_low | bias_dc | dac_settling_0u6 | 44.6016 us | at most 10 us | missed | 33.5 |
| fast_hot_passives_high | bias_dc | dac_settling_0u6 | 43.9837 us | at most 10 us | missed | 23.5 |
| sf_low_cold | bias_dc | dac_settling_0u6 | 43.75 us | at most 10 us | missed | 26.1 |
| sf_low_hot | bias_dc | dac_settling_0u6 | 48.4405 us | at most 10 us | missed | 30.0 |
| sf_high_cold | bias_dc | dac_settling_0u6 | 43.4609 us | at most 10 us | missed | 23.0 |
| sf_high_hot | bias_dc | dac_settling_0u6 | 48.1686 us | at most 10 us | missed | 28.5 |
| fs_low_cold | bias_dc | dac_settling_0u6 | 42.8944 us | at most 10 us | missed | 28.7 |
| fs_low_hot | bias_dc | dac_settling_0u6 | 41.8765 us | at most 10 us | missed | 22.6 |
| fs_high_cold | bias_dc | dac_settling_0u6 | 42.6801 us | at most 10 us | missed | 23.5 |
| fs_high_hot | bias_dc | dac_settling_0u6 | 41.5573 us | at most 10 us | missed | 21.2 |
| slow_cold | bias_dc | dac_settling_1u6 | 23.5602 us | at most 10 us | missed | 28.9 |
| fast_hot_low_supply | bias_dc | dac_settling_1u6 | 24.1754 us | at most 10 us | missed | 20.4 |
| slow_cold_passives_low | bias_dc | dac_settling_1u6 | 23.544 us | at most 10 us | missed | 33.5 |
| fast_hot_passives_high | bias_dc | dac_settling_1u6 | 24.0895 us | at most 10 us | missed | 23.5 |
| sf_low_cold | bias_dc | dac_settling_1u6 | 23.1932 us | at most 10 us | missed | 26.1 |
| sf_low_hot | bias_dc | dac_settling_1u6 | 26.2762 us | at most 10 us | missed | 30.0 |
| sf_high_cold | bias_dc | dac_settling_1u6 | 23.042 us | at most 10 us | missed | 23.0 |
| sf_high_hot | bias_dc | dac_settling_1u6 | 26.1334 us | at most 10 us | missed | 28.5 |
| fs_low_cold | bias_dc | dac_settling_1u6 | 22.689 us | at most 10 us | missed | 28.7 |
| fs_low_hot | bias_dc | dac_settling_1u6 | 23.1832 us | at most 10 us | missed | 22.6 |
| fs_high_cold | bias_dc | dac_settling_1u6 | 22.5984 us | at most 10 us | missed | 23.5 |
| fs_high_hot | bias_dc | dac_settling_1u6 | 22.9986 us | at most 10 us | missed | 21.2 |
| slow_cold | decide | decide_8na | 0.0 | at most 0 | met | 44.0 |
| fast_hot_low_supply | decide | decide_8na | 0.0 | at most 0 | met | 46.2 |
| slow_cold_passives_low | decide | decide_8na | 0.0 | at most 0 | met | 42.5 |
| fast_hot_passives_high | decide | decide_8na | 0.0 | at most 0 | met | 49.2 |
| sf_low_cold | decide | decide_8na | 0.0 | at most 0 | met | 50.2 |
| sf_low_hot | decide | decide_8na | 0.0 | at most 0 | met | 49.1 |
| sf_high_cold | decide | decide_8na | 0.0 | at most 0 | met | 54.9 |
| sf_high_hot | decide | decide_8na | 0.0 | at most 0 | met | 49.1 |
| fs_low_cold | decide | decide_8na | 0.0 | at most 0 | met | 46.6 |
| fs_low_hot | decide | decide_8na | 0.0 | at most 0 | met | 43.3 |
| fs_high_cold | decide | decide_8na | 0.0 | at most 0 | met | 47.6 |
| fs_high_hot | decide | decide_8na | 0.0 | at most 0 | met | 45.9 |

## Misses and failures

- gate_line_settling_0u6 (bias_dc, at most 10 us) missed at every crossing: from 50.0801 us at fs_high_cold to 56.6005 us at sf_low_hot.
- gate_line_settling_1u6 (bias_dc, at most 10 us) missed at every crossing: from 27.4384 us at fs_high_cold to 31.8362 us at sf_low_hot.
- dac_settling_0u6 (bias_dc, at most 10 us) missed at every crossing: from 41.5573 us at fs_high_hot to 48.4405 us at sf_low_hot.
- dac_settling_1u6 (bias_dc, at most 10 us) missed at every crossing: from 22.5984 us at fs_high_cold to 26.2762 us at sf_low_hot.

## quell_core netlists

| View | Capacitors | Resistors | Digest | Runs |
|---|---|---|---|---|
| extracted layout | 33 | 0 | 204eab59ae | 24 |
