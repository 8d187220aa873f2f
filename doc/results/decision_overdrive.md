# Decision time against overdrive

Written by `make decision-overdrive` (mk/datasheet.mk), which runs `scripts/record.sh bench/records.toml decision_overdrive` with `--samples 0 --at overdrive=0.5n,1n,2n,4n,8n,16n,32n,64n`. Each run is the decision bench (bench/decision.sp) on the extracted core (capacitance only), loaded by quell_outlatch from its schematic and the kit's output buffer and inverter, without mismatch. Norton sources feed in and ref directly, so the deck has no bias block, trim DAC or calibration switches, and the threshold is the untrimmed one. The bench finds the threshold by bisection to 0.25 nA, then steps the input from 20 nA on one side of it to the overdrive on the other, once each way, and times start rising to out at half supply. The decision time is the slower of the two. The CI row decision_time is this bench at 1 nA and ss_cold. At each corner the times step by whole nanoseconds from one overdrive to the next, which we take to be the bench's 1 ns time step, so they are good to about 1 ns. We have not rerun them with a finer step.

Delivered above and below are the input current after the step less the delivered reference and the threshold. The bench prints the input current to 0.1 nA, so they are coarse at the smallest overdrives.

| Corner | Overdrive (nA) | Decision time (ns) | Out rising (ns) | Out falling (ns) | Threshold (nA) | Delivered above (nA) | Delivered below (nA) | Core | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 95.252 | 95.252 | 94.245 | 2.623 | 0.5 | 0.5 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_0.5n |
| tt | 1 | 87.251 | 87.251 | 87.245 | 2.623 | 1.0 | 1.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_1n |
| tt | 2 | 79.251 | 79.251 | 79.245 | 2.623 | 2.0 | 2.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_2n |
| tt | 4 | 71.251 | 71.251 | 71.245 | 2.623 | 4.0 | 4.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_4n |
| tt | 8 | 63.251 | 63.251 | 63.245 | 2.623 | 8.0 | 8.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_8n |
| tt | 16 | 55.251 | 55.251 | 55.245 | 2.623 | 16.0 | 16.0 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_16n |
| tt | 32 | 48.251 | 48.251 | 48.246 | 2.623 | 31.9 | 31.9 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_32n |
| tt | 64 | 40.25 | 40.25 | 40.246 | 2.623 | 63.8 | 63.8 | extracted | build/records/decision_overdrive/tt/spec/decision_overdrive/tt_overdrive_64n |
| ss_cold | 0.5 | 99.061 | 99.061 | 96.052 | 2.124 | 0.5 | 0.5 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_0.5n |
| ss_cold | 1 | 91.061 | 91.061 | 89.052 | 2.124 | 1.0 | 1.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_1n |
| ss_cold | 2 | 83.061 | 83.061 | 82.052 | 2.124 | 2.0 | 2.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_2n |
| ss_cold | 4 | 75.061 | 75.061 | 75.052 | 2.124 | 4.0 | 4.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_4n |
| ss_cold | 8 | 68.061 | 68.061 | 68.052 | 2.124 | 8.0 | 8.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_8n |
| ss_cold | 16 | 60.06 | 60.06 | 60.052 | 2.124 | 16.0 | 16.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_16n |
| ss_cold | 32 | 53.06 | 53.06 | 53.052 | 2.124 | 31.9 | 31.9 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_32n |
| ss_cold | 64 | 46.053 | 45.06 | 46.053 | 2.124 | 63.8 | 63.8 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_64n |
| ff_hot | 0.5 | 82.424 | 79.429 | 82.424 | 3.125 | 0.5 | 0.5 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_0.5n |
| ff_hot | 1 | 74.424 | 73.429 | 74.424 | 3.125 | 1.0 | 1.0 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_1n |
| ff_hot | 2 | 67.424 | 66.429 | 67.424 | 3.125 | 2.0 | 2.0 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_2n |
| ff_hot | 4 | 60.429 | 60.429 | 60.424 | 3.125 | 4.0 | 4.0 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_4n |
| ff_hot | 8 | 54.424 | 53.43 | 54.424 | 3.125 | 8.0 | 8.0 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_8n |
| ff_hot | 16 | 47.43 | 47.43 | 47.423 | 3.125 | 15.9 | 15.9 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_16n |
| ff_hot | 32 | 40.43 | 40.43 | 40.423 | 3.125 | 31.9 | 31.9 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_32n |
| ff_hot | 64 | 34.431 | 34.431 | 34.422 | 3.125 | 63.8 | 63.8 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_64n |

## Failures

Every run printed all its figures.
