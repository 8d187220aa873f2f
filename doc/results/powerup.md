# Power-up order at iref 0.6 uA

Written by `make powerup-order` (mk/ports.mk) from bench/powerup.sp in bench/ports.toml. The record was written at commit 952bc44. Its runs used the extracted quell_core (capacitance only, netlist digest 1e3ccaaae1), with the other blocks from their schematics and the controller in d_cosim, without mismatch unless samples are named.

iref (0.6 uA) is switched on at 2 us and rst_n rises at 82 us, so rst_n stays low for 80 us after iref arrives. Each run is paired with one in which iref is present from the operating point and rst_n rises at the same time. The runs are at sf_low_hot and sf_high_hot, the crossings at which the gate line of Md settled last in doc/results/crossings.md (56.6 and 56.4 us to 0.1 %). After done the input is set to iref - 8 nA for two periods and then to iref + 8 nA for two, with each level judged on its second period.

| Corner | Start rate (kHz) | iref on (us) | rst_n rises (us) | iref at release (nA) | Gate line at release less at done (mV) | Done (periods after release) | Code | Wrong decisions |
|---|---|---|---|---|---|---|---|---|
| sf_low_hot | 1000 | from the operating point | 82 | 599.9 | 0.001 | 57.75 | -0 | 0 |
| sf_low_hot | 1000 | 2 | 82 | 599.9 | 0.001 | 57.75 | -0 | 0 |
| sf_low_hot | 400 | from the operating point | 82 | 599.9 | -0.001 | 57.95 | -0 | 0 |
| sf_low_hot | 400 | 2 | 82 | 599.9 | -0.000 | 57.95 | -0 | 0 |
| sf_high_hot | 1000 | from the operating point | 82 | 599.9 | -0.004 | 57.75 | +0 | 0 |
| sf_high_hot | 1000 | 2 | 82 | 599.9 | 0.001 | 57.75 | -0 | 0 |
| sf_high_hot | 400 | from the operating point | 82 | 599.9 | 0.001 | 57.95 | +0 | 0 |
| sf_high_hot | 400 | 2 | 82 | 599.9 | 0.002 | 57.95 | +0 | 0 |

| Corner | Start rate (kHz) | Code, iref from the operating point | Code, iref switched on | Same code |
|---|---|---|---|---|
| sf_low_hot | 1000 | -0 | -0 | yes |
| sf_low_hot | 400 | -0 | -0 | yes |
| sf_high_hot | 1000 | +0 | -0 | no |
| sf_high_hot | 400 | +0 | +0 | yes |
