# Crossings of the specification's ranges

We ran each block's shortest bench once at every crossing of the specification's ranges with `make crossings`. It copies the core's layout to `build/crossings/quell_core.gds` and then calls `signoff sim bench/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 -D core_layout=build/crossings/quell_core.gds` once for each crossing and bench, two at a time. `scripts/crossings.py` writes this file from the runs, failures included. The limits and their sources are in the configuration, in each row's about.

- quell_core came from its extracted layout (capacitance only) in each of the 24 runs that contain it.
- Every other block came from its schematic.
- No mismatch sample was run (`--samples 0`).
- decide_8na ran at iref = 1u only.
- Benches that ran: decision, bias_dc, decide. No other bench ran at these crossings.

Of 36 runs, 24 met every row, 12 missed at least one and 0 failed. Their CPU time adds up to 802 s.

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
| slow_cold | decision | decision_time | 90.06 ns | at most 500 ns | met | 8.9 |
| fast_hot_low_supply | decision | decision_time | 94.22 ns | at most 500 ns | met | 10.3 |
| slow_cold_passives_low | decision | decision_time | 90.06 ns | at most 500 ns | met | 10.8 |
| fast_hot_passives_high | decision | decision_time | 74.431 ns | at most 500 ns | met | 9.7 |
| sf_low_cold | decision | decision_time | 87.228 ns | at most 500 ns | met | 10.8 |
| sf_low_hot | decision | decision_time | 99.325 ns | at most 500 ns | met | 8.6 |
| sf_high_cold | decision | decision_time | 73.662 ns | at most 500 ns | met | 9.6 |
| sf_high_hot | decision | decision_time | 80.585 ns | at most 500 ns | met | 10.4 |
| fs_low_cold | decision | decision_time | 85.188 ns | at most 500 ns | met | 9.2 |
| fs_low_hot | decision | decision_time | 98.193 ns | at most 500 ns | met | 8.9 |
| fs_high_cold | decision | decision_time | 71.512 ns | at most 500 ns | met | 8.7 |
| fs_high_hot | decision | decision_time | 77.163 ns | at most 500 ns | met | 9.1 |
| slow_cold | bias_dc | headroom | 0.679413 V | at least 0.5 V | met | 25.5 |
| fast_hot_low_supply | bias_dc | headroom | 0.896622 V | at least 0.5 V | met | 18.0 |
| slow_cold_passives_low | bias_dc | headroom | 0.679413 V | at least 0.5 V | met | 25.2 |
| fast_hot_passives_high | bias_dc | headroom | 1.25662 V | at least 0.5 V | met | 21.6 |
| sf_low_cold | bias_dc | headroom | 0.634018 V | at least 0.5 V | met | 25.0 |
| sf_low_hot | bias_dc | headroom | 0.713198 V | at least 0.5 V | met | 21.6 |
| sf_high_cold | bias_dc | headroom | 0.994018 V | at least 0.5 V | met | 20.6 |
| sf_high_hot | bias_dc | headroom | 1.0732 V | at least 0.5 V | met | 23.0 |
| fs_low_cold | bias_dc | headroom | 0.863822 V | at least 0.5 V | met | 18.1 |
| fs_low_hot | bias_dc | headroom | 0.940713 V | at least 0.5 V | met | 15.1 |
| fs_high_cold | bias_dc | headroom | 1.22382 V | at least 0.5 V | met | 17.2 |
| fs_high_hot | bias_dc | headroom | 1.30071 V | at least 0.5 V | met | 28.5 |
| slow_cold | bias_dc | mr2_against_md_0u6 | -0.000694485 % | at least -0.03, at most 0.03 % | met | 25.5 |
| fast_hot_low_supply | bias_dc | mr2_against_md_0u6 | 0.00648262 % | at least -0.03, at most 0.03 % | met | 18.0 |
| slow_cold_passives_low | bias_dc | mr2_against_md_0u6 | -0.000694485 % | at least -0.03, at most 0.03 % | met | 25.2 |
| fast_hot_passives_high | bias_dc | mr2_against_md_0u6 | 0.0144745 % | at least -0.03, at most 0.03 % | met | 21.6 |
| sf_low_cold | bias_dc | mr2_against_md_0u6 | -0.0013468 % | at least -0.03, at most 0.03 % | met | 25.0 |
| sf_low_hot | bias_dc | mr2_against_md_0u6 | 0.00138636 % | at least -0.03, at most 0.03 % | met | 21.6 |
| sf_high_cold | bias_dc | mr2_against_md_0u6 | 0.00806762 % | at least -0.03, at most 0.03 % | met | 20.6 |
| sf_high_hot | bias_dc | mr2_against_md_0u6 | 0.00900006 % | at least -0.03, at most 0.03 % | met | 23.0 |
| fs_low_cold | bias_dc | mr2_against_md_0u6 | 0.0023003 % | at least -0.03, at most 0.03 % | met | 18.1 |
| fs_low_hot | bias_dc | mr2_against_md_0u6 | 0.00324916 % | at least -0.03, at most 0.03 % | met | 15.1 |
| fs_high_cold | bias_dc | mr2_against_md_0u6 | 0.0073853 % | at least -0.03, at most 0.03 % | met | 17.2 |
| fs_high_hot | bias_dc | mr2_against_md_0u6 | 0.00738866 % | at least -0.03, at most 0.03 % | met | 28.5 |
| slow_cold | bias_dc | mr2_against_md_1u0 | -0.00189862 % | at least -0.03, at most 0.03 % | met | 25.5 |
| fast_hot_low_supply | bias_dc | mr2_against_md_1u0 | 0.00121748 % | at least -0.03, at most 0.03 % | met | 18.0 |
| slow_cold_passives_low | bias_dc | mr2_against_md_1u0 | -0.00189862 % | at least -0.03, at most 0.03 % | met | 25.2 |
| fast_hot_passives_high | bias_dc | mr2_against_md_1u0 | 0.00685985 % | at least -0.03, at most 0.03 % | met | 21.6 |
| sf_low_cold | bias_dc | mr2_against_md_1u0 | -0.00358045 % | at least -0.03, at most 0.03 % | met | 25.0 |
| sf_low_hot | bias_dc | mr2_against_md_1u0 | -0.00192949 % | at least -0.03, at most 0.03 % | met | 21.6 |
| sf_high_cold | bias_dc | mr2_against_md_1u0 | 0.00274293 % | at least -0.03, at most 0.03 % | met | 20.6 |
| sf_high_hot | bias_dc | mr2_against_md_1u0 | 0.00344535 % | at least -0.03, at most 0.03 % | met | 23.0 |
| fs_low_cold | bias_dc | mr2_against_md_1u0 | -0.000109136 % | at least -0.03, at most 0.03 % | met | 18.1 |
| fs_low_hot | bias_dc | mr2_against_md_1u0 | 0.000587818 % | at least -0.03, at most 0.03 % | met | 15.1 |
| fs_high_cold | bias_dc | mr2_against_md_1u0 | 0.00337134 % | at least -0.03, at most 0.03 % | met | 17.2 |
| fs_high_hot | bias_dc | mr2_against_md_1u0 | 0.00346853 % | at least -0.03, at most 0.03 % | met | 28.5 |
| slow_cold | bias_dc | mr2_against_md_1u6 | -0.00312509 % | at least -0.03, at most 0.03 % | met | 25.5 |
| fast_hot_low_supply | bias_dc | mr2_against_md_1u6 | -0.00185476 % | at least -0.03, at most 0.03 % | met | 18.0 |
| slow_cold_passives_low | bias_dc | mr2_against_md_1u6 | -0.00312509 % | at least -0.03, at most 0.03 % | met | 25.2 |
| fast_hot_passives_high | bias_dc | mr2_against_md_1u6 | 0.00250087 % | at least -0.03, at most 0.03 % | met | 21.6 |
| sf_low_cold | bias_dc | mr2_against_md_1u6 | -0.0057458 % | at least -0.03, at most 0.03 % | met | 25.0 |
| sf_low_hot | bias_dc | mr2_against_md_1u6 | -0.00600553 % | at least -0.03, at most 0.03 % | met | 21.6 |
| sf_high_cold | bias_dc | mr2_against_md_1u6 | 0.00011638 % | at least -0.03, at most 0.03 % | met | 20.6 |
| sf_high_hot | bias_dc | mr2_against_md_1u6 | 0.000531456 % | at least -0.03, at most 0.03 % | met | 23.0 |
| fs_low_cold | bias_dc | mr2_against_md_1u6 | -0.00142127 % | at least -0.03, at most 0.03 % | met | 18.1 |
| fs_low_hot | bias_dc | mr2_against_md_1u6 | -0.00100444 % | at least -0.03, at most 0.03 % | met | 15.1 |
| fs_high_cold | bias_dc | mr2_against_md_1u6 | 0.00116258 % | at least -0.03, at most 0.03 % | met | 17.2 |
| fs_high_hot | bias_dc | mr2_against_md_1u6 | 0.00125886 % | at least -0.03, at most 0.03 % | met | 28.5 |
| slow_cold | bias_dc | lsb_reference_side | -1.90676 % | at least -3, at most 3 % | met | 25.5 |
| fast_hot_low_supply | bias_dc | lsb_reference_side | 0.627638 % | at least -3, at most 3 % | met | 18.0 |
| slow_cold_passives_low | bias_dc | lsb_reference_side | -1.90676 % | at least -3, at most 3 % | met | 25.2 |
| fast_hot_passives_high | bias_dc | lsb_reference_side | 2.98903 % | at least -3, at most 3 % | met | 21.6 |
| sf_low_cold | bias_dc | lsb_reference_side | -1.57853 % | at least -3, at most 3 % | met | 25.0 |
| sf_low_hot | bias_dc | lsb_reference_side | -0.665766 % | at least -3, at most 3 % | met | 21.6 |
| sf_high_cold | bias_dc | lsb_reference_side | 1.54845 % | at least -3, at most 3 % | met | 20.6 |
| sf_high_hot | bias_dc | lsb_reference_side | 1.92073 % | at least -3, at most 3 % | met | 23.0 |
| fs_low_cold | bias_dc | lsb_reference_side | -0.866935 % | at least -3, at most 3 % | met | 18.1 |
| fs_low_hot | bias_dc | lsb_reference_side | 0.211581 % | at least -3, at most 3 % | met | 15.1 |
| fs_high_cold | bias_dc | lsb_reference_side | 1.86341 % | at least -3, at most 3 % | met | 17.2 |
| fs_high_hot | bias_dc | lsb_reference_side | 2.49392 % | at least -3, at most 3 % | met | 28.5 |
| slow_cold | bias_dc | dac_step_low_reference_side | 0.982235 LSB | at least 0.625 LSB | met | 25.5 |
| fast_hot_low_supply | bias_dc | dac_step_low_reference_side | 0.947166 LSB | at least 0.625 LSB | met | 18.0 |
| slow_cold_passives_low | bias_dc | dac_step_low_reference_side | 0.982235 LSB | at least 0.625 LSB | met | 25.2 |
| fast_hot_passives_high | bias_dc | dac_step_low_reference_side | 0.932313 LSB | at least 0.625 LSB | met | 21.6 |
| sf_low_cold | bias_dc | dac_step_low_reference_side | 0.991216 LSB | at least 0.625 LSB | met | 25.0 |
| sf_low_hot | bias_dc | dac_step_low_reference_side | 0.987881 LSB | at least 0.625 LSB | met | 21.6 |
| sf_high_cold | bias_dc | dac_step_low_reference_side | 0.987909 LSB | at least 0.625 LSB | met | 20.6 |
| sf_high_hot | bias_dc | dac_step_low_reference_side | 0.983096 LSB | at least 0.625 LSB | met | 23.0 |
| fs_low_cold | bias_dc | dac_step_low_reference_side | 0.921314 LSB | at least 0.625 LSB | met | 18.1 |
| fs_low_hot | bias_dc | dac_step_low_reference_side | 0.922883 LSB | at least 0.625 LSB | met | 15.1 |
| fs_high_cold | bias_dc | dac_step_low_reference_side | 0.919538 LSB | at least 0.625 LSB | met | 17.2 |
| fs_high_hot | bias_dc | dac_step_low_reference_side | 0.922165 LSB | at least 0.625 LSB | met | 28.5 |
| slow_cold | bias_dc | dac_step_high_reference_side | 1.00284 LSB | at most 1.375 LSB | met | 25.5 |
| fast_hot_low_supply | bias_dc | dac_step_high_reference_side | 1.00425 LSB | at most 1.375 LSB | met | 18.0 |
| slow_cold_passives_low | bias_dc | dac_step_high_reference_side | 1.00284 LSB | at most 1.375 LSB | met | 25.2 |
| fast_hot_passives_high | bias_dc | dac_step_high_reference_side | 1.00529 LSB | at most 1.375 LSB | met | 21.6 |
| sf_low_cold | bias_dc | dac_step_high_reference_side | 1.00252 LSB | at most 1.375 LSB | met | 25.0 |
| sf_low_hot | bias_dc | dac_step_high_reference_side | 1.00271 LSB | at most 1.375 LSB | met | 21.6 |
| sf_high_cold | bias_dc | dac_step_high_reference_side | 1.00293 LSB | at most 1.375 LSB | met | 20.6 |
| sf_high_hot | bias_dc | dac_step_high_reference_side | 1.00315 LSB | at most 1.375 LSB | met | 23.0 |
| fs_low_cold | bias_dc | dac_step_high_reference_side | 1.00574 LSB | at most 1.375 LSB | met | 18.1 |
| fs_low_hot | bias_dc | dac_step_high_reference_side | 1.00585 LSB | at most 1.375 LSB | met | 15.1 |
| fs_high_cold | bias_dc | dac_step_high_reference_side | 1.00614 LSB | at most 1.375 LSB | met | 17.2 |
| fs_high_hot | bias_dc | dac_step_high_reference_side | 1.00614 LSB | at most 1.375 LSB | met | 28.5 |
| slow_cold | bias_dc | lsb_input_side | -1.90643 % | at least -3, at most 3 % | met | 25.5 |
| fast_hot_low_supply | bias_dc | lsb_input_side | 0.627873 % | at least -3, at most 3 % | met | 18.0 |
| slow_cold_passives_low | bias_dc | lsb_input_side | -1.90643 % | at least -3, at most 3 % | met | 25.2 |
| fast_hot_passives_high | bias_dc | lsb_input_side | 2.98916 % | at least -3, at most 3 % | met | 21.6 |
| sf_low_cold | bias_dc | lsb_input_side | -1.57819 % | at least -3, at most 3 % | met | 25.0 |
| sf_low_hot | bias_dc | lsb_input_side | -0.665387 % | at least -3, at most 3 % | met | 21.6 |
| sf_high_cold | bias_dc | lsb_input_side | 1.54883 % | at least -3, at most 3 % | met | 20.6 |
| sf_high_hot | bias_dc | lsb_input_side | 1.92114 % | at least -3, at most 3 % | met | 23.0 |
| fs_low_cold | bias_dc | lsb_input_side | -0.866902 % | at least -3, at most 3 % | met | 18.1 |
| fs_low_hot | bias_dc | lsb_input_side | 0.211602 % | at least -3, at most 3 % | met | 15.1 |
| fs_high_cold | bias_dc | lsb_input_side | 1.86342 % | at least -3, at most 3 % | met | 17.2 |
| fs_high_hot | bias_dc | lsb_input_side | 2.49393 % | at least -3, at most 3 % | met | 28.5 |
| slow_cold | bias_dc | dac_step_low_input_side | 0.982229 LSB | at least 0.625 LSB | met | 25.5 |
| fast_hot_low_supply | bias_dc | dac_step_low_input_side | 0.947142 LSB | at least 0.625 LSB | met | 18.0 |
| slow_cold_passives_low | bias_dc | dac_step_low_input_side | 0.982229 LSB | at least 0.625 LSB | met | 25.2 |
| fast_hot_passives_high | bias_dc | dac_step_low_input_side | 0.932295 LSB | at least 0.625 LSB | met | 21.6 |
| sf_low_cold | bias_dc | dac_step_low_input_side | 0.991215 LSB | at least 0.625 LSB | met | 25.0 |
| sf_low_hot | bias_dc | dac_step_low_input_side | 0.987878 LSB | at least 0.625 LSB | met | 21.6 |
| sf_high_cold | bias_dc | dac_step_low_input_side | 0.987907 LSB | at least 0.625 LSB | met | 20.6 |
| sf_high_hot | bias_dc | dac_step_low_input_side | 0.98309 LSB | at least 0.625 LSB | met | 23.0 |
| fs_low_cold | bias_dc | dac_step_low_input_side | 0.92131 LSB | at least 0.625 LSB | met | 18.1 |
| fs_low_hot | bias_dc | dac_step_low_input_side | 0.922881 LSB | at least 0.625 LSB | met | 15.1 |
| fs_high_cold | bias_dc | dac_step_low_input_side | 0.919537 LSB | at least 0.625 LSB | met | 17.2 |
| fs_high_hot | bias_dc | dac_step_low_input_side | 0.922164 LSB | at least 0.625 LSB | met | 28.5 |
| slow_cold | bias_dc | dac_step_high_input_side | 1.00283 LSB | at most 1.375 LSB | met | 25.5 |
| fast_hot_low_supply | bias_dc | dac_step_high_input_side | 1.00424 LSB | at most 1.375 LSB | met | 18.0 |
| slow_cold_passives_low | bias_dc | dac_step_high_input_side | 1.00283 LSB | at most 1.375 LSB | met | 25.2 |
| fast_hot_passives_high | bias_dc | dac_step_high_input_side | 1.00529 LSB | at most 1.375 LSB | met | 21.6 |
| sf_low_cold | bias_dc | dac_step_high_input_side | 1.00251 LSB | at most 1.375 LSB | met | 25.0 |
| sf_low_hot | bias_dc | dac_step_high_input_side | 1.0027 LSB | at most 1.375 LSB | met | 21.6 |
| sf_high_cold | bias_dc | dac_step_high_input_side | 1.00293 LSB | at most 1.375 LSB | met | 20.6 |
| sf_high_hot | bias_dc | dac_step_high_input_side | 1.00315 LSB | at most 1.375 LSB | met | 23.0 |
| fs_low_cold | bias_dc | dac_step_high_input_side | 1.00574 LSB | at most 1.375 LSB | met | 18.1 |
| fs_low_hot | bias_dc | dac_step_high_input_side | 1.00585 LSB | at most 1.375 LSB | met | 15.1 |
| fs_high_cold | bias_dc | dac_step_high_input_side | 1.00614 LSB | at most 1.375 LSB | met | 17.2 |
| fs_high_hot | bias_dc | dac_step_high_input_side | 1.00614 LSB | at most 1.375 LSB | met | 28.5 |
| slow_cold | bias_dc | half_cell | 5.32006 % | at least -15, at most 15 % | met | 25.5 |
| fast_hot_low_supply | bias_dc | half_cell | 9.73917 % | at least -15, at most 15 % | met | 18.0 |
| slow_cold_passives_low | bias_dc | half_cell | 5.32006 % | at least -15, at most 15 % | met | 25.2 |
| fast_hot_passives_high | bias_dc | half_cell | 11.8097 % | at least -15, at most 15 % | met | 21.6 |
| sf_low_cold | bias_dc | half_cell | 6.00853 % | at least -15, at most 15 % | met | 25.0 |
| sf_low_hot | bias_dc | half_cell | 8.32496 % | at least -15, at most 15 % | met | 21.6 |
| sf_high_cold | bias_dc | half_cell | 8.62048 % | at least -15, at most 15 % | met | 20.6 |
| sf_high_hot | bias_dc | half_cell | 10.5379 % | at least -15, at most 15 % | met | 23.0 |
| fs_low_cold | bias_dc | half_cell | 6.79701 % | at least -15, at most 15 % | met | 18.1 |
| fs_low_hot | bias_dc | half_cell | 9.39157 % | at least -15, at most 15 % | met | 15.1 |
| fs_high_cold | bias_dc | half_cell | 9.085 % | at least -15, at most 15 % | met | 17.2 |
| fs_high_hot | bias_dc | half_cell | 11.3442 % | at least -15, at most 15 % | met | 28.5 |
| slow_cold | bias_dc | switch_drop_use | 2.77489 mV | at most 10 mV | met | 25.5 |
| fast_hot_low_supply | bias_dc | switch_drop_use | 2.72645 mV | at most 10 mV | met | 18.0 |
| slow_cold_passives_low | bias_dc | switch_drop_use | 2.77489 mV | at most 10 mV | met | 25.2 |
| fast_hot_passives_high | bias_dc | switch_drop_use | 1.71963 mV | at most 10 mV | met | 21.6 |
| sf_low_cold | bias_dc | switch_drop_use | 1.13611 mV | at most 10 mV | met | 25.0 |
| sf_low_hot | bias_dc | switch_drop_use | 1.63862 mV | at most 10 mV | met | 21.6 |
| sf_high_cold | bias_dc | switch_drop_use | 1.08269 mV | at most 10 mV | met | 20.6 |
| sf_high_hot | bias_dc | switch_drop_use | 1.3911 mV | at most 10 mV | met | 23.0 |
| fs_low_cold | bias_dc | switch_drop_use | 3.42658 mV | at most 10 mV | met | 18.1 |
| fs_low_hot | bias_dc | switch_drop_use | 3.01636 mV | at most 10 mV | met | 15.1 |
| fs_high_cold | bias_dc | switch_drop_use | 1.75652 mV | at most 10 mV | met | 17.2 |
| fs_high_hot | bias_dc | switch_drop_use | 1.80268 mV | at most 10 mV | met | 28.5 |
| slow_cold | bias_dc | leakage_use | -1.99607 pA | at least -1500, at most 1500 pA | met | 25.5 |
| fast_hot_low_supply | bias_dc | leakage_use | 1.38792 pA | at least -1500, at most 1500 pA | met | 18.0 |
| slow_cold_passives_low | bias_dc | leakage_use | -1.99607 pA | at least -1500, at most 1500 pA | met | 25.2 |
| fast_hot_passives_high | bias_dc | leakage_use | 2.83197 pA | at least -1500, at most 1500 pA | met | 21.6 |
| sf_low_cold | bias_dc | leakage_use | -2.39804 pA | at least -1500, at most 1500 pA | met | 25.0 |
| sf_low_hot | bias_dc | leakage_use | -0.258564 pA | at least -1500, at most 1500 pA | met | 21.6 |
| sf_high_cold | bias_dc | leakage_use | -0.957893 pA | at least -1500, at most 1500 pA | met | 20.6 |
| sf_high_hot | bias_dc | leakage_use | 1.18241 pA | at least -1500, at most 1500 pA | met | 23.0 |
| fs_low_cold | bias_dc | leakage_use | -0.338073 pA | at least -1500, at most 1500 pA | met | 18.1 |
| fs_low_hot | bias_dc | leakage_use | 1.78515 pA | at least -1500, at most 1500 pA | met | 15.1 |
| fs_high_cold | bias_dc | leakage_use | 1.10801 pA | at least -1500, at most 1500 pA | met | 17.2 |
| fs_high_hot | bias_dc | leakage_use | 3.22953 pA | at least -1500, at most 1500 pA | met | 28.5 |
| slow_cold | bias_dc | switch_drop_calibration | 2.77492 mV | at most 10 mV | met | 25.5 |
| fast_hot_low_supply | bias_dc | switch_drop_calibration | 2.72643 mV | at most 10 mV | met | 18.0 |
| slow_cold_passives_low | bias_dc | switch_drop_calibration | 2.77492 mV | at most 10 mV | met | 25.2 |
| fast_hot_passives_high | bias_dc | switch_drop_calibration | 1.71963 mV | at most 10 mV | met | 21.6 |
| sf_low_cold | bias_dc | switch_drop_calibration | 1.1361 mV | at most 10 mV | met | 25.0 |
| sf_low_hot | bias_dc | switch_drop_calibration | 1.63862 mV | at most 10 mV | met | 21.6 |
| sf_high_cold | bias_dc | switch_drop_calibration | 1.08269 mV | at most 10 mV | met | 20.6 |
| sf_high_hot | bias_dc | switch_drop_calibration | 1.39111 mV | at most 10 mV | met | 23.0 |
| fs_low_cold | bias_dc | switch_drop_calibration | 3.42457 mV | at most 10 mV | met | 18.1 |
| fs_low_hot | bias_dc | switch_drop_calibration | 3.01416 mV | at most 10 mV | met | 15.1 |
| fs_high_cold | bias_dc | switch_drop_calibration | 1.75541 mV | at most 10 mV | met | 17.2 |
| fs_high_hot | bias_dc | switch_drop_calibration | 1.80135 mV | at most 10 mV | met | 28.5 |
| slow_cold | bias_dc | leakage_calibration | -1.99602 pA | at least -1500, at most 1500 pA | met | 25.5 |
| fast_hot_low_supply | bias_dc | leakage_calibration | 1.38796 pA | at least -1500, at most 1500 pA | met | 18.0 |
| slow_cold_passives_low | bias_dc | leakage_calibration | -1.99602 pA | at least -1500, at most 1500 pA | met | 25.2 |
| fast_hot_passives_high | bias_dc | leakage_calibration | 2.83192 pA | at least -1500, at most 1500 pA | met | 21.6 |
| sf_low_cold | bias_dc | leakage_calibration | -2.39799 pA | at least -1500, at most 1500 pA | met | 25.0 |
| sf_low_hot | bias_dc | leakage_calibration | -0.258503 pA | at least -1500, at most 1500 pA | met | 21.6 |
| sf_high_cold | bias_dc | leakage_calibration | -0.957862 pA | at least -1500, at most 1500 pA | met | 20.6 |
| sf_high_hot | bias_dc | leakage_calibration | 1.18242 pA | at least -1500, at most 1500 pA | met | 23.0 |
| fs_low_cold | bias_dc | leakage_calibration | -0.338045 pA | at least -1500, at most 1500 pA | met | 18.1 |
| fs_low_hot | bias_dc | leakage_calibration | 1.78518 pA | at least -1500, at most 1500 pA | met | 15.1 |
| fs_high_cold | bias_dc | leakage_calibration | 1.10799 pA | at least -1500, at most 1500 pA | met | 17.2 |
| fs_high_hot | bias_dc | leakage_calibration | 3.22954 pA | at least -1500, at most 1500 pA | met | 28.5 |
| slow_cold | bias_dc | gate_line_settling_0u6 | 51.9234 us | at most 10 us | missed | 25.5 |
| fast_hot_low_supply | bias_dc | gate_line_settling_0u6 | 52.3929 us | at most 10 us | missed | 18.0 |
| slow_cold_passives_low | bias_dc | gate_line_settling_0u6 | 51.9188 us | at most 10 us | missed | 25.2 |
| fast_hot_passives_high | bias_dc | gate_line_settling_0u6 | 52.3063 us | at most 10 us | missed | 21.6 |
| sf_low_cold | bias_dc | gate_line_settling_0u6 | 50.7506 us | at most 10 us | missed | 25.0 |
| sf_low_hot | bias_dc | gate_line_settling_0u6 | 56.6053 us | at most 10 us | missed | 21.6 |
| sf_high_cold | bias_dc | gate_line_settling_0u6 | 50.5558 us | at most 10 us | missed | 20.6 |
| sf_high_hot | bias_dc | gate_line_settling_0u6 | 56.4775 us | at most 10 us | missed | 23.0 |
| fs_low_cold | bias_dc | gate_line_settling_0u6 | 50.2199 us | at most 10 us | missed | 18.1 |
| fs_low_hot | bias_dc | gate_line_settling_0u6 | 50.5945 us | at most 10 us | missed | 15.1 |
| fs_high_cold | bias_dc | gate_line_settling_0u6 | 50.085 us | at most 10 us | missed | 17.2 |
| fs_high_hot | bias_dc | gate_line_settling_0u6 | 50.3175 us | at most 10 us | missed | 28.5 |
| slow_cold | bias_dc | gate_line_settling_1u6 | 28.4194 us | at most 10 us | missed | 25.5 |
| fast_hot_low_supply | bias_dc | gate_line_settling_1u6 | 29.7325 us | at most 10 us | missed | 18.0 |
| slow_cold_passives_low | bias_dc | gate_line_settling_1u6 | 28.444 us | at most 10 us | missed | 25.2 |
| fast_hot_passives_high | bias_dc | gate_line_settling_1u6 | 29.6493 us | at most 10 us | missed | 21.6 |
| sf_low_cold | bias_dc | gate_line_settling_1u6 | 27.8741 us | at most 10 us | missed | 25.0 |
| sf_low_hot | bias_dc | gate_line_settling_1u6 | 31.8569 us | at most 10 us | missed | 21.6 |
| sf_high_cold | bias_dc | gate_line_settling_1u6 | 27.7862 us | at most 10 us | missed | 20.6 |
| sf_high_hot | bias_dc | gate_line_settling_1u6 | 31.7616 us | at most 10 us | missed | 23.0 |
| fs_low_cold | bias_dc | gate_line_settling_1u6 | 27.53 us | at most 10 us | missed | 18.1 |
| fs_low_hot | bias_dc | gate_line_settling_1u6 | 28.9362 us | at most 10 us | missed | 15.1 |
| fs_high_cold | bias_dc | gate_line_settling_1u6 | 27.4579 us | at most 10 us | missed | 17.2 |
| fs_high_hot | bias_dc | gate_line_settling_1u6 | 28.8282 us | at most 10 us | missed | 28.5 |
| slow_cold | bias_dc | dac_settling_0u6 | 44.6034 us | at most 10 us | missed | 25.5 |
| fast_hot_low_supply | bias_dc | dac_settling_0u6 | 44.1929 us | at most 10 us | missed | 18.0 |
| slow_cold_passives_low | bias_dc | dac_settling_0u6 | 44.5988 us | at most 10 us | missed | 25.2 |
| fast_hot_passives_high | bias_dc | dac_settling_0u6 | 43.9863 us | at most 10 us | missed | 21.6 |
| sf_low_cold | bias_dc | dac_settling_0u6 | 43.7906 us | at most 10 us | missed | 25.0 |
| sf_low_hot | bias_dc | dac_settling_0u6 | 48.4453 us | at most 10 us | missed | 21.6 |
| sf_high_cold | bias_dc | dac_settling_0u6 | 43.4758 us | at most 10 us | missed | 20.6 |
| sf_high_hot | bias_dc | dac_settling_0u6 | 48.1975 us | at most 10 us | missed | 23.0 |
| fs_low_cold | bias_dc | dac_settling_0u6 | 42.8999 us | at most 10 us | missed | 18.1 |
| fs_low_hot | bias_dc | dac_settling_0u6 | 41.8745 us | at most 10 us | missed | 15.1 |
| fs_high_cold | bias_dc | dac_settling_0u6 | 42.685 us | at most 10 us | missed | 17.2 |
| fs_high_hot | bias_dc | dac_settling_0u6 | 41.5575 us | at most 10 us | missed | 28.5 |
| slow_cold | bias_dc | dac_settling_1u6 | 23.5794 us | at most 10 us | missed | 25.5 |
| fast_hot_low_supply | bias_dc | dac_settling_1u6 | 24.2125 us | at most 10 us | missed | 18.0 |
| slow_cold_passives_low | bias_dc | dac_settling_1u6 | 23.564 us | at most 10 us | missed | 25.2 |
| fast_hot_passives_high | bias_dc | dac_settling_1u6 | 24.0893 us | at most 10 us | missed | 21.6 |
| sf_low_cold | bias_dc | dac_settling_1u6 | 23.1941 us | at most 10 us | missed | 25.0 |
| sf_low_hot | bias_dc | dac_settling_1u6 | 26.2969 us | at most 10 us | missed | 21.6 |
| sf_high_cold | bias_dc | dac_settling_1u6 | 23.0262 us | at most 10 us | missed | 20.6 |
| sf_high_hot | bias_dc | dac_settling_1u6 | 26.1216 us | at most 10 us | missed | 23.0 |
| fs_low_cold | bias_dc | dac_settling_1u6 | 22.69 us | at most 10 us | missed | 18.1 |
| fs_low_hot | bias_dc | dac_settling_1u6 | 23.1762 us | at most 10 us | missed | 15.1 |
| fs_high_cold | bias_dc | dac_settling_1u6 | 22.5779 us | at most 10 us | missed | 17.2 |
| fs_high_hot | bias_dc | dac_settling_1u6 | 23.0282 us | at most 10 us | missed | 28.5 |
| slow_cold | decide | decide_8na | 0.0 | at most 0 | met | 36.0 |
| fast_hot_low_supply | decide | decide_8na | 0.0 | at most 0 | met | 29.4 |
| slow_cold_passives_low | decide | decide_8na | 0.0 | at most 0 | met | 40.2 |
| fast_hot_passives_high | decide | decide_8na | 0.0 | at most 0 | met | 47.0 |
| sf_low_cold | decide | decide_8na | 0.0 | at most 0 | met | 33.8 |
| sf_low_hot | decide | decide_8na | 0.0 | at most 0 | met | 36.2 |
| sf_high_cold | decide | decide_8na | 0.0 | at most 0 | met | 42.0 |
| sf_high_hot | decide | decide_8na | 0.0 | at most 0 | met | 35.1 |
| fs_low_cold | decide | decide_8na | 0.0 | at most 0 | met | 28.1 |
| fs_low_hot | decide | decide_8na | 0.0 | at most 0 | met | 34.8 |
| fs_high_cold | decide | decide_8na | 0.0 | at most 0 | met | 33.0 |
| fs_high_hot | decide | decide_8na | 0.0 | at most 0 | met | 32.4 |

## Misses and failures

- gate_line_settling_0u6 (bias_dc, at most 10 us) missed at every crossing: from 50.085 us at fs_high_cold to 56.6053 us at sf_low_hot.
- gate_line_settling_1u6 (bias_dc, at most 10 us) missed at every crossing: from 27.4579 us at fs_high_cold to 31.8569 us at sf_low_hot.
- dac_settling_0u6 (bias_dc, at most 10 us) missed at every crossing: from 41.5575 us at fs_high_hot to 48.4453 us at sf_low_hot.
- dac_settling_1u6 (bias_dc, at most 10 us) missed at every crossing: from 22.5779 us at fs_high_cold to 26.2969 us at sf_low_hot.

## quell_core netlists

| View | Capacitors | Resistors | Digest | Runs |
|---|---|---|---|---|
| extracted layout | 32 | 0 | 1e3ccaaae1 | 24 |
