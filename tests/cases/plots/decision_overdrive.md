# Decision time against overdrive

Written by `make decision-overdrive` (mk/datasheet.mk) on the extracted core.

| Corner | Overdrive (nA) | Decision time (ns) | Out rising (ns) | Out falling (ns) | Threshold (nA) | Delivered above (nA) | Delivered below (nA) | Core | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 91.061 | 91.061 | 89.052 | 2.124 | 1.0 | 1.0 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_1n |
| ss_cold | 0.5 | 99.061 | 99.061 | 96.052 | 2.124 | 0.5 | 0.5 | extracted | build/records/decision_overdrive/ss_cold/spec/decision_overdrive/ss_cold_overdrive_0.5n |
| ff_hot | 64 | 34.431 | 34.431 | 34.422 | 3.125 | 63.8 | 63.8 | extracted | build/records/decision_overdrive/ff_hot/spec/decision_overdrive/ff_hot_overdrive_64n |
