# Input setup time against step size

Written by `make input-setup` (mk/ports.mk) from bench/setup.sp in bench/ports.toml, at iref 1 uA and 400 kHz. The record was written at commit 952bc44. Its runs used the extracted quell_core (capacitance only, netlist digest 1e3ccaaae1), with the other blocks from their schematics and the controller in d_cosim, without mismatch unless samples are named.

After done the detector current is held at each starting level for four periods (10 us) and then stepped to its target, with a 2 ns edge, the lead before start rises. Its decision is read 0.1 period before the next start rise. Starting at 0 uA the pin still delivers about 8 nA, because the Norton resistor follows the pin voltage. The setup time of a step is the shortest lead from which it was decided right at every longer lead that was run.

| Corner | Lead (ns) | 0 uA to iref + 8 nA | 0 uA to iref - 8 nA | 0.3 uA to iref + 8 nA | 0.3 uA to iref - 8 nA | 2 uA to iref + 8 nA | 2 uA to iref - 8 nA |
|---|---|---|---|---|---|---|---|
| tt | 600 | wrong | right | wrong | right | right | wrong |
| tt | 700 | wrong | right | wrong | right | right | right |
| tt | 800 | wrong | right | right | right | right | right |
| tt | 900 | wrong | right | right | right | right | right |
| tt | 1000 | right | right | right | right | right | right |
| tt | 1100 | right | right | right | right | right | right |
| tt | 1200 | right | right | right | right | right | right |
| ss_cold | 600 | wrong | right | wrong | right | right | right |
| ss_cold | 700 | wrong | right | right | right | right | right |
| ss_cold | 800 | wrong | right | right | right | right | right |
| ss_cold | 900 | right | right | right | right | right | right |
| ss_cold | 1000 | right | right | right | right | right | right |
| ss_cold | 1100 | right | right | right | right | right | right |
| ss_cold | 1200 | right | right | right | right | right | right |
| ff_hot | 600 | wrong | right | wrong | right | right | wrong |
| ff_hot | 700 | wrong | right | wrong | right | right | wrong |
| ff_hot | 800 | wrong | right | wrong | right | right | right |
| ff_hot | 900 | wrong | right | right | right | right | right |
| ff_hot | 1000 | wrong | right | right | right | right | right |
| ff_hot | 1100 | right | right | right | right | right | right |
| ff_hot | 1200 | right | right | right | right | right | right |

| Step | tt | ss_cold | ff_hot | Setup time (ns) |
|---|---|---|---|---|
| 0 uA to iref + 8 nA | 1000 | 900 | 1100 | 1100 |
| 0 uA to iref - 8 nA | at most 600 | at most 600 | at most 600 | at most 600 |
| 0.3 uA to iref + 8 nA | 800 | 700 | 900 | 900 |
| 0.3 uA to iref - 8 nA | at most 600 | at most 600 | at most 600 | at most 600 |
| 2 uA to iref + 8 nA | at most 600 | at most 600 | at most 600 | at most 600 |
| 2 uA to iref - 8 nA | 700 | at most 600 | 800 | 800 |
