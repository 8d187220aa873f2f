# Supply current against start rate

Written by `make supply-rate` (mk/datasheet.mk), which runs `scripts/record.sh bench/records.toml supply_rate` with `--samples 0 --at fstart=100k,200k,400k,1meg`. Each run is the power bench (bench/power.sp) on the whole circuit: the extracted core (capacitance only), the other blocks from their schematics and the controller in d_cosim, without mismatch, at iref 1 uA and the input at iref. The supply current is the mean of i(vdd) over eight start periods from the first start rise after done. The controller draws nothing from vdd in d_cosim, so its share is not in these figures.

| Corner | Start rate (kHz) | Supply current (uA) | Done (periods from time 0) | Delivered iin (nA) | Core | Run folder |
|---|---|---|---|---|---|---|
| tt | 100 | 4.93676 | 65.7503 | 1000.06 | extracted | build/records/supply_rate/tt/spec/supply_rate/tt_fstart_100k |
| tt | 200 | 5.01284 | 65.7505 | 1000.06 | extracted | build/records/supply_rate/tt/spec/supply_rate/tt_fstart_200k |
| tt | 400 | 5.16388 | 65.7511 | 1000.06 | extracted | build/records/supply_rate/tt/spec/supply_rate/tt_fstart_400k |
| tt | 1000 | 5.56176 | 65.7527 | 1000.06 | extracted | build/records/supply_rate/tt/spec/supply_rate/tt_fstart_1meg |
| ss_cold | 100 | 4.91052 | 65.7503 | 1000.03 | extracted | build/records/supply_rate/ss_cold/spec/supply_rate/ss_cold_fstart_100k |
| ss_cold | 200 | 4.97393 | 65.7506 | 1000.03 | extracted | build/records/supply_rate/ss_cold/spec/supply_rate/ss_cold_fstart_200k |
| ss_cold | 400 | 5.10099 | 65.7512 | 1000.03 | extracted | build/records/supply_rate/ss_cold/spec/supply_rate/ss_cold_fstart_400k |
| ss_cold | 1000 | 5.46045 | 65.753 | 1000.04 | extracted | build/records/supply_rate/ss_cold/spec/supply_rate/ss_cold_fstart_1meg |
| ff_hot | 100 | 5.03639 | 65.7503 | 1000.09 | extracted | build/records/supply_rate/ff_hot/spec/supply_rate/ff_hot_fstart_100k |
| ff_hot | 200 | 5.14208 | 65.7505 | 1000.09 | extracted | build/records/supply_rate/ff_hot/spec/supply_rate/ff_hot_fstart_200k |
| ff_hot | 400 | 5.34887 | 65.751 | 1000.09 | extracted | build/records/supply_rate/ff_hot/spec/supply_rate/ff_hot_fstart_400k |
| ff_hot | 1000 | 5.84771 | 65.7525 | 1000.09 | extracted | build/records/supply_rate/ff_hot/spec/supply_rate/ff_hot_fstart_1meg |

## Failures

Every run printed all its figures.
