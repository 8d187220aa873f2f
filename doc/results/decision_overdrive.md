# Decision time against overdrive

Written by `make decision-overdrive` (mk/datasheet.mk), which runs `scripts/record.sh bench/records.toml decision_overdrive` with `--samples 0 --at overdrive=0.5n,1n,2n,4n,8n,16n,32n,64n`. Each run is the decision bench (bench/decision.sp) on the extracted core (capacitance only), loaded by quell_outlatch from its schematic and the kit's output buffer and inverter, without mismatch. Norton sources feed in and ref directly, so the deck has no bias block, trim DAC or calibration switches, and the threshold is the untrimmed one. The bench finds the threshold by bisection to 0.25 nA, then steps the input from 20 nA on one side of it to the overdrive on the other, once each way, and times start rising to out at half supply. The decision time is the slower of the two. The CI row decision_time is this bench at 1 nA and ss_cold. At each corner the times step by whole nanoseconds from one overdrive to the next, which we take to be the bench's 1 ns time step, so they are good to about 1 ns. We have not rerun them with a finer step.

Delivered above and below are the input current after the step less the delivered reference and the threshold. The bench prints the input current to 0.1 nA, so they are coarse at the smallest overdrives.

| Corner | Overdrive (nA) | Decision time (ns) | Out rising (ns) | Out falling (ns) | Threshold (nA) | Delivered above (nA) | Delivered below (nA) | Core | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 96.251 | 96.251 | 93.244 | 0.376 | 0.5 | 0.5 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_0.5n |
| tt | 1 | 87.251 | 87.251 | 85.244 | 0.376 | 1.0 | 1.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_1n |
| tt | 2 | 79.251 | 79.251 | 78.244 | 0.376 | 2.0 | 2.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_2n |
| tt | 4 | 71.251 | 71.251 | 70.244 | 0.376 | 4.0 | 4.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_4n |
| tt | 8 | 63.251 | 63.251 | 63.244 | 0.376 | 8.0 | 8.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_8n |
| tt | 16 | 55.25 | 55.25 | 55.245 | 0.376 | 16.0 | 16.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_16n |
| tt | 32 | 47.25 | 47.25 | 47.245 | 0.376 | 31.9 | 31.9 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_32n |
| tt | 64 | 40.249 | 40.249 | 40.246 | 0.376 | 63.8 | 63.8 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_64n |
| ss_cold | 0.5 | 98.06 | 98.06 | 96.051 | 0.375 | 0.5 | 0.5 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_0.5n |
| ss_cold | 1 | 90.06 | 90.06 | 89.051 | 0.375 | 1.0 | 1.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_1n |
| ss_cold | 2 | 82.06 | 82.06 | 82.051 | 0.375 | 2.0 | 2.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_2n |
| ss_cold | 4 | 75.06 | 75.06 | 75.051 | 0.375 | 4.0 | 4.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_4n |
| ss_cold | 8 | 67.06 | 67.06 | 67.051 | 0.375 | 8.0 | 8.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_8n |
| ss_cold | 16 | 60.06 | 60.06 | 60.052 | 0.375 | 16.0 | 16.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_16n |
| ss_cold | 32 | 53.06 | 53.06 | 53.052 | 0.375 | 31.9 | 31.9 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_32n |
| ss_cold | 64 | 46.052 | 45.059 | 46.052 | 0.375 | 63.8 | 63.8 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_64n |
| ff_hot | 0.5 | 82.431 | 82.431 | 78.426 | 0.375 | 0.5 | 0.5 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_0.5n |
| ff_hot | 1 | 74.431 | 74.431 | 72.426 | 0.375 | 1.0 | 1.0 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_1n |
| ff_hot | 2 | 67.432 | 67.432 | 66.426 | 0.375 | 2.0 | 2.0 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_2n |
| ff_hot | 4 | 60.432 | 60.432 | 59.426 | 0.375 | 4.0 | 4.0 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_4n |
| ff_hot | 8 | 53.432 | 53.432 | 53.426 | 0.375 | 8.0 | 8.0 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_8n |
| ff_hot | 16 | 47.432 | 47.432 | 47.426 | 0.375 | 15.9 | 15.9 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_16n |
| ff_hot | 32 | 40.432 | 40.432 | 40.425 | 0.375 | 31.9 | 31.9 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_32n |
| ff_hot | 64 | 34.433 | 34.433 | 34.424 | 0.375 | 63.8 | 63.8 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_64n |

## Failures

Every run printed all its figures.
