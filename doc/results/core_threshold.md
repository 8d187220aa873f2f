# Threshold of the extracted core against its schematic

Made by `make core-threshold` from layout/quell_core.tcl at commit 8f53294: threshold_na of the decision bench (signoff sim, no mismatch) on the extracted core and on the core's schematic, with the output latch's schematic as load in both.

| Corner | Extracted (nA) | Schematic (nA) | Difference (nA) |
|---|---|---|---|
| tt | 0.376 | -0.126 | +0.502 |
| ss_cold | 0.375 | -0.126 | +0.501 |
| ff_hot | 0.375 | -0.125 | +0.500 |

Largest difference +0.502 nA at tt, within 1 nA.
