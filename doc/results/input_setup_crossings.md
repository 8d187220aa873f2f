# Input setup time at the crossings

Written by `make input-setup-crossings` (mk/ports.mk) from bench/setup.sp in bench/crossings.toml, at iref 1 uA and 400 kHz. The record was written at commit 977bc31. Its runs used the extracted quell_core (capacitance only, netlist digest 1e3ccaaae1), with the other blocks from their schematics and the controller in d_cosim, without mismatch unless samples are named.

After done the detector current is held at each starting level for four periods (10 us) and then stepped to its target, with a 2 ns edge, the lead before start rises. Its decision is read 0.1 period before the next start rise. Starting at 0 uA the pin still delivers about 8 nA, because the Norton resistor follows the pin voltage. The setup time of a step is the shortest lead from which it was decided right at every longer lead that was run.

| Corner | Lead (ns) | 0 uA to iref + 8 nA | 0 uA to iref - 8 nA | 0.3 uA to iref + 8 nA | 0.3 uA to iref - 8 nA | 2 uA to iref + 8 nA | 2 uA to iref - 8 nA |
|---|---|---|---|---|---|---|---|
| slow_cold | 1000 | right | right | right | right | right | right |
| slow_cold | 1100 | right | right | right | right | right | right |
| slow_cold | 1200 | right | right | right | right | right | right |
| slow_cold | 1300 | right | right | right | right | right | right |
| fast_hot_low_supply | 1000 | wrong | right | right | right | right | right |
| fast_hot_low_supply | 1100 | right | right | right | right | right | right |
| fast_hot_low_supply | 1200 | right | right | right | right | right | right |
| fast_hot_low_supply | 1300 | right | right | right | right | right | right |
| slow_cold_passives_low | 1000 | right | right | right | right | right | right |
| slow_cold_passives_low | 1100 | right | right | right | right | right | right |
| slow_cold_passives_low | 1200 | right | right | right | right | right | right |
| slow_cold_passives_low | 1300 | right | right | right | right | right | right |
| fast_hot_passives_high | 1000 | wrong | right | right | right | right | right |
| fast_hot_passives_high | 1100 | right | right | right | right | right | right |
| fast_hot_passives_high | 1200 | right | right | right | right | right | right |
| fast_hot_passives_high | 1300 | right | right | right | right | right | right |
| sf_low_cold | 1000 | right | right | right | right | right | right |
| sf_low_cold | 1100 | right | right | right | right | right | right |
| sf_low_cold | 1200 | right | right | right | right | right | right |
| sf_low_cold | 1300 | right | right | right | right | right | right |
| sf_low_hot | 1000 | right | right | right | right | right | right |
| sf_low_hot | 1100 | right | right | right | right | right | right |
| sf_low_hot | 1200 | right | right | right | right | right | right |
| sf_low_hot | 1300 | right | right | right | right | right | right |
| sf_high_cold | 1000 | right | right | right | right | right | right |
| sf_high_cold | 1100 | right | right | right | right | right | right |
| sf_high_cold | 1200 | right | right | right | right | right | right |
| sf_high_cold | 1300 | right | right | right | right | right | right |
| sf_high_hot | 1000 | right | right | right | right | right | right |
| sf_high_hot | 1100 | right | right | right | right | right | right |
| sf_high_hot | 1200 | right | right | right | right | right | right |
| sf_high_hot | 1300 | right | right | right | right | right | right |
| fs_low_cold | 1000 | right | right | right | right | right | right |
| fs_low_cold | 1100 | right | right | right | right | right | right |
| fs_low_cold | 1200 | right | right | right | right | right | right |
| fs_low_cold | 1300 | right | right | right | right | right | right |
| fs_low_hot | 1000 | wrong | right | right | right | right | right |
| fs_low_hot | 1100 | right | right | right | right | right | right |
| fs_low_hot | 1200 | right | right | right | right | right | right |
| fs_low_hot | 1300 | right | right | right | right | right | right |
| fs_high_cold | 1000 | right | right | right | right | right | right |
| fs_high_cold | 1100 | right | right | right | right | right | right |
| fs_high_cold | 1200 | right | right | right | right | right | right |
| fs_high_cold | 1300 | right | right | right | right | right | right |
| fs_high_hot | 1000 | wrong | right | right | right | right | right |
| fs_high_hot | 1100 | right | right | right | right | right | right |
| fs_high_hot | 1200 | right | right | right | right | right | right |
| fs_high_hot | 1300 | right | right | right | right | right | right |

| Step | slow_cold | fast_hot_low_supply | slow_cold_passives_low | fast_hot_passives_high | sf_low_cold | sf_low_hot | sf_high_cold | sf_high_hot | fs_low_cold | fs_low_hot | fs_high_cold | fs_high_hot | Setup time (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 uA to iref + 8 nA | at most 1000 | 1100 | at most 1000 | 1100 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | 1100 | at most 1000 | 1100 | 1100 |
| 0 uA to iref - 8 nA | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 |
| 0.3 uA to iref + 8 nA | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 |
| 0.3 uA to iref - 8 nA | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 |
| 2 uA to iref + 8 nA | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 |
| 2 uA to iref - 8 nA | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 | at most 1000 |
