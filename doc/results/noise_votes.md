# Offset after calibration with comparator noise

Made by `make noise-votes`, which runs `scripts/model_records.py noise build/noise_votes doc/results/noise_votes.md`
with the S-curve sigma of each corner, from the real-number model. The block statistics of each
corner are the mean and sigma of every model parameter over the model-bench runs in its folder
(extracted core). We drew 5000 parameter sets from independent Gaussians (seed 1), the same
sets at every vote count. Each set calibrates with Gaussian noise of the corner's sigma on every
comparison (seeded, one seed a set). The code that the calibration ends on is then forced on the
same set without noise and its threshold found by bisection over +-512 nA in 0.25 nA
steps, so the offset is the threshold that the chip keeps. The rows without votes are the
noiseless calibrations.

| Corner | Sigma (nA) | Runs | Votes | Beyond +-12 nA | Worst (nA) | 99.9 % point (nA) | Mean (nA) | Sigma of offset (nA) | At magnitude 63 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.26 | 4 | none | 0 of 5000 | 6.50 | 6.00 | 0.91 | 1.82 | 0 |
| tt | 2.26 | 4 | 1 | 0 of 5000 | 11.25 | 9.00 | 0.85 | 2.83 | 0 |
| tt | 2.26 | 4 | 3 | 0 of 5000 | 9.00 | 8.00 | 0.90 | 2.39 | 0 |
| tt | 2.26 | 4 | 5 | 0 of 5000 | 7.75 | 7.25 | 0.89 | 2.17 | 0 |
| tt | 2.26 | 4 | 7 | 0 of 5000 | 7.75 | 6.75 | 0.89 | 2.08 | 0 |
| ss_cold | 2.46 | 4 | none | 0 of 5000 | 8.00 | 6.75 | 0.68 | 1.96 | 0 |
| ss_cold | 2.46 | 4 | 1 | 1 of 5000 | 12.25 | 9.50 | 0.74 | 2.98 | 0 |
| ss_cold | 2.46 | 4 | 3 | 0 of 5000 | 9.75 | 8.25 | 0.72 | 2.52 | 0 |
| ss_cold | 2.46 | 4 | 5 | 0 of 5000 | 8.75 | 7.75 | 0.70 | 2.37 | 0 |
| ss_cold | 2.46 | 4 | 7 | 0 of 5000 | 8.00 | 7.75 | 0.69 | 2.24 | 0 |
| ff_hot | 2.23 | 4 | none | 0 of 5000 | 8.50 | 7.75 | 1.45 | 2.10 | 0 |
| ff_hot | 2.23 | 4 | 1 | 0 of 5000 | 11.75 | 10.00 | 1.43 | 3.04 | 0 |
| ff_hot | 2.23 | 4 | 3 | 0 of 5000 | 10.50 | 8.75 | 1.42 | 2.58 | 0 |
| ff_hot | 2.23 | 4 | 5 | 0 of 5000 | 9.75 | 8.75 | 1.43 | 2.44 | 0 |
| ff_hot | 2.23 | 4 | 7 | 0 of 5000 | 8.50 | 8.00 | 1.42 | 2.38 | 0 |

The margin is the 99.9 % point within 8 nA at every corner. The fewest votes that keep it at every corner: 7.

## Wrong decisions in use

The chance that one comparison at iref plus or minus the overdrive is decided wrong, from the
corner's sigma as a Gaussian noise at the input. The mean is taken over both input signs and
the offsets after calibration with 7 votes a decision above. The last column puts the input on the
near side of the threshold when it lies at the 99.9 % point of those offsets.

| Corner | Sigma (nA) | Overdrive (nA) | No offset | Mean over offsets | 99.9 % offset (nA) | At the 99.9 % offset |
|---|---|---|---|---|---|---|
| tt | 2.26 | 1 | 3.29e-01 | 3.78e-01 | 6.75 | 9.95e-01 |
| tt | 2.26 | 2 | 1.88e-01 | 2.67e-01 | 6.75 | 9.82e-01 |
| tt | 2.26 | 4 | 3.84e-02 | 1.06e-01 | 6.75 | 8.88e-01 |
| tt | 2.26 | 8 | 2.00e-04 | 5.91e-03 | 6.75 | 2.90e-01 |
| tt | 2.26 | 12 | 5.49e-08 | 6.39e-05 | 6.75 | 1.01e-02 |
| tt | 2.26 | 16 | 7.23e-13 | 8.55e-08 | 6.75 | 2.13e-05 |
| ss_cold | 2.46 | 1 | 3.42e-01 | 3.84e-01 | 7.75 | 9.97e-01 |
| ss_cold | 2.46 | 2 | 2.08e-01 | 2.78e-01 | 7.75 | 9.90e-01 |
| ss_cold | 2.46 | 4 | 5.20e-02 | 1.19e-01 | 7.75 | 9.36e-01 |
| ss_cold | 2.46 | 8 | 5.73e-04 | 9.29e-03 | 7.75 | 4.60e-01 |
| ss_cold | 2.46 | 12 | 5.36e-07 | 1.91e-04 | 7.75 | 4.20e-02 |
| ss_cold | 2.46 | 16 | 3.91e-11 | 7.44e-07 | 7.75 | 3.99e-04 |
| ff_hot | 2.23 | 1 | 3.27e-01 | 3.91e-01 | 8.00 | 9.99e-01 |
| ff_hot | 2.23 | 2 | 1.85e-01 | 2.90e-01 | 8.00 | 9.96e-01 |
| ff_hot | 2.23 | 4 | 3.64e-02 | 1.33e-01 | 8.00 | 9.64e-01 |
| ff_hot | 2.23 | 8 | 1.67e-04 | 1.14e-02 | 8.00 | 5.00e-01 |
| ff_hot | 2.23 | 12 | 3.70e-08 | 2.18e-04 | 8.00 | 3.64e-02 |
| ff_hot | 2.23 | 16 | 3.62e-13 | 5.38e-07 | 8.00 | 1.67e-04 |
