# Drift of the threshold after calibration

Written by `make drift` (mk/ports.mk), which runs `make drift-calib`, `make drift-held` and `make drift-table`, from bench/calib.sp in bench/ports.toml and scripts/drift.py. The record was written at commit a44016d. Its runs used the extracted quell_core (capacitance only, netlist digest 1e3ccaaae1), with the other blocks from their schematics and the controller in d_cosim, without mismatch unless samples are named.

Each of 20 mismatch samples at tt (the default seed, as offset_trim) is calibrated at 1.8 V and 27 C. Its run deck is then run again by ngspice with signoff's start-up file, with the controller replaced by sources that hold the code, the half-LSB cell on and cal low, once at each other temperature or supply. The bench's trimmed bisection gives the threshold less iref in each run. The changes are taken against the calibration run's own trimmed threshold, and the lines are least-squares fits of the change against the code. The code is signed as it moves the threshold (sign 0 is positive) and includes the half-LSB cell. The checks at the end hold the code at 27 C and 1.8 V at three samples, and code +0 without the half cell at one, to show that the held decks keep the sample's mismatch draw.

| Sample | Code (LSB) | 27 C, 1.8 V (nA) | 0 C | 70 C | 1.62 V | 1.98 V |
|---|---|---|---|---|---|---|
| 1 | +5.5 | -0.12 | -2.73 | 3.50 | -0.73 | -1.71 |
| 10 | +4.5 | 2.37 | -1.73 | 2.51 | 1.26 | -1.21 |
| 11 | +1.5 | -2.12 | -1.24 | 1.79 | 0.96 | -1.71 |
| 12 | +7.5 | 3.64 | -2.78 | 4.01 | -0.01 | -1.26 |
| 13 | +5.5 | -0.62 | -2.52 | 3.51 | 0.26 | -1.48 |
| 14 | -2.5 | 1.34 | -0.21 | 0.32 | 1.49 | -2.18 |
| 15 | -5.5 | -0.41 | 0.55 | -0.69 | 1.27 | -2.19 |
| 16 | +1.5 | 0.87 | -1.01 | 1.29 | 0.76 | -1.71 |
| 17 | +6.5 | 1.37 | -2.73 | 3.50 | 0.49 | -2.01 |
| 18 | -1.5 | 3.12 | -0.26 | 0.54 | 1.73 | -2.74 |
| 19 | -4.5 | -1.90 | 0.04 | 0.08 | 1.54 | -2.43 |
| 2 | -1.5 | -0.64 | -0.49 | 1.03 | 0.78 | -2.19 |
| 20 | -2.5 | -0.38 | 0.02 | 0.55 | 2.01 | -1.95 |
| 3 | +3.5 | 4.64 | -1.78 | 2.01 | 0.71 | -1.98 |
| 4 | -3.5 | -0.39 | 0.03 | 0.56 | 1.25 | -1.72 |
| 5 | -1.5 | -1.36 | -0.27 | 0.76 | 1.50 | -2.24 |
| 6 | -0.5 | 0.87 | -0.73 | 1.02 | 1.99 | -2.20 |
| 7 | +0.5 | -0.35 | -1.30 | 1.52 | 0.49 | -1.78 |
| 8 | +3.5 | -0.35 | -1.78 | 2.51 | 1.71 | -1.76 |
| 9 | -5.5 | 1.30 | 0.55 | -0.64 | 0.33 | -3.41 |

| Held at | Change at code 0 (nA) | Slope (nA/LSB) | Smallest change (nA) | Largest change (nA) |
|---|---|---|---|---|
| 0 C, 1.8 V | -0.87 | -0.268 | -2.78 | 0.55 |
| 70 C, 1.8 V | 1.30 | 0.338 | -0.69 | 4.01 |
| 27 C, 1.62 V | 1.04 | -0.093 | -0.73 | 2.01 |
| 27 C, 1.98 V | -2.04 | 0.087 | -3.41 | -1.21 |

| Check | Held (nA) | Calibration run (nA) | Figure | Result |
|---|---|---|---|---|
| sample 1, held code at 27 C and 1.8 V | -0.12 | -0.12 | trimmed threshold | repeats (within 0.5 nA) |
| sample 10, held code at 27 C and 1.8 V | 2.37 | 2.37 | trimmed threshold | repeats (within 0.5 nA) |
| sample 20, held code at 27 C and 1.8 V | -0.35 | -0.38 | trimmed threshold | repeats (within 0.5 nA) |
| sample 1, code +0 without the half cell | -23.03 | -23.03 | raw offset | repeats (within 0.5 nA) |
