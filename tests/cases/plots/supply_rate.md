# Supply current against start rate

Written by `make supply-rate` (mk/datasheet.mk) on the extracted core.

| Corner | Start rate (kHz) | Supply current (uA) | Done (periods) | Delivered iin (nA) | Core | Run folder |
|---|---|---|---|---|---|---|
| tt | 1000 | 6.5 | 51.75 | 999.9 | extracted | build/records/supply_rate/tt/spec/supply_rate/tt_fstart_1meg |
| tt | 100 | 4.25 | 51.75 | 999.9 | extracted | build/records/supply_rate/tt/spec/supply_rate/tt_fstart_100k |
| tt | 400 | 5.16 | 51.75 | 999.9 | extracted | build/records/supply_rate/tt/spec/supply_rate/tt_fstart_400k |
| ss_cold | 100 | 3.5 | 51.75 | 999.9 | extracted | build/records/supply_rate/ss_cold/spec/supply_rate/ss_cold_fstart_100k |
| ss_cold | 1000 | missing | missing | missing | extracted | build/records/supply_rate/ss_cold/spec/supply_rate/ss_cold_fstart_1meg |

## Failures

- ss_cold at 1000 kHz: a figure is missing from run.log
