# Drift of the threshold after calibration

Written by `make drift` (mk/ports.mk), which runs `make drift-calib`, `make drift-held` and `make drift-table`, from bench/calib.sp in bench/ports.toml and scripts/drift.py. The record was written at commit 2d83592. Its runs used the extracted quell_core (capacitance only, netlist digest 204eab59ae), with the other blocks from their schematics and the controller in d_cosim, without mismatch unless samples are named.

Each of 20 mismatch samples at tt (the default seed, as offset_trim) is calibrated at 1.8 V and 27 C. Its run deck is then run again by ngspice with signoff's start-up file, with the controller replaced by sources that hold the code, the half-LSB cell on and cal low, once at each other temperature or supply. The bench's trimmed bisection gives the threshold less iref in each run. The changes are taken against the calibration run's own trimmed threshold, and the lines are least-squares fits of the change against the code. The code is signed as it moves the threshold (sign 0 is positive) and includes the half-LSB cell. The checks at the end hold the code at 27 C and 1.8 V at three samples, and code +0 without the half cell at one, to show that the held decks keep the sample's mismatch draw.

| Sample | Code (LSB) | 27 C, 1.8 V (nA) | 0 C | 70 C | 1.62 V | 1.98 V |
|---|---|---|---|---|---|---|
| 1 | -0.5 | -0.63 | -1.00 | 1.30 | 0.77 | -1.71 |
| 10 | +3.5 | -2.12 | -2.24 | 2.79 | -0.03 | -1.98 |
| 11 | +9.5 | -1.35 | -3.50 | 4.73 | -0.30 | -0.99 |
| 12 | -2.5 | -0.88 | -0.75 | 0.77 | 1.02 | -2.22 |
| 13 | +2.5 | 2.35 | -1.48 | 2.00 | -0.22 | -1.19 |
| 14 | -9.5 | 0.26 | 1.84 | -2.09 | 2.07 | -1.88 |
| 15 | +1.5 | 1.37 | -1.51 | 1.79 | 0.99 | -1.71 |
| 16 | -6.5 | 0.30 | 0.56 | -0.63 | 0.56 | -1.64 |
| 17 | +2.5 | -0.35 | -1.78 | 2.24 | 0.49 | -1.48 |
| 18 | -2.5 | -1.65 | -0.21 | 0.82 | -0.50 | -1.95 |
| 19 | -0.5 | 2.11 | -0.48 | 1.27 | 1.24 | -1.46 |
| 2 | +3.5 | 0.37 | -1.74 | 2.51 | -0.26 | -0.71 |
| 20 | +2.5 | 1.37 | -1.01 | 2.01 | 0.97 | -0.99 |
| 3 | -4.5 | 0.82 | 0.04 | 0.07 | 1.31 | -2.43 |
| 4 | -0.5 | 0.14 | -0.77 | 1.25 | 0.49 | -1.75 |
| 5 | -2.5 | -3.37 | -0.48 | 1.05 | 0.52 | -1.73 |
| 6 | -3.5 | -0.66 | -0.97 | -0.66 | 0.01 | -2.67 |
| 7 | +5.5 | -0.85 | -2.01 | 2.99 | 1.21 | -0.99 |
| 8 | +8.5 | -0.35 | -3.27 | 4.20 | 0.22 | -0.99 |
| 9 | +5.5 | -0.35 | -2.30 | 3.23 | 0.49 | -0.76 |

| Held at | Change at code 0 (nA) | Slope (nA/LSB) | Smallest change (nA) | Largest change (nA) |
|---|---|---|---|---|
| 0 C, 1.8 V | -1.00 | -0.249 | -3.50 | 1.84 |
| 70 C, 1.8 V | 1.38 | 0.337 | -2.09 | 4.73 |
| 27 C, 1.62 V | 0.59 | -0.062 | -0.50 | 2.07 |
| 27 C, 1.98 V | -1.61 | 0.081 | -2.67 | -0.71 |

| Check | Held (nA) | Calibration run (nA) | Figure | Result |
|---|---|---|---|---|
| sample 1, held code at 27 C and 1.8 V | -0.62 | -0.63 | trimmed threshold | repeats (within 0.5 nA) |
| sample 10, held code at 27 C and 1.8 V | -2.12 | -2.12 | trimmed threshold | repeats (within 0.5 nA) |
| sample 20, held code at 27 C and 1.8 V | 1.37 | 1.37 | trimmed threshold | repeats (within 0.5 nA) |
| sample 1, code +0 without the half cell | 1.64 | 1.64 | raw offset | repeats (within 0.5 nA) |
