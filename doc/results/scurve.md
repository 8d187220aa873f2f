# Comparator noise from S-curves

Written by `make scurve` (mk/noise.mk, scripts/scurve_fit.py) from the runs listed below, each one `signoff sim bench/noise_records.toml scurve` at one corner. Sigma and centre come from a maximum-likelihood probit fit of the fraction of ones against the delivered overdrive (input current above the reference current), with one standard error. The second fit gives every decision a threshold that depends on the decision before it: sigma given the previous decision is the noise of one comparison, and the hysteresis is how much lower the threshold lies after a one than after a zero. The noise is thermal only, because a transient carries no flicker noise. Core is the view of quell_core that the run simulated, with the start of its netlist's SHA-256.

The comparator is quell_core with quell_outlatch, quell_calsw in use and the kit buffers, fed by Norton sources, with start at 400 kHz. Every core device that makes noise gets a current source across its channel, sized from its own drain current density, which the deck takes from .noise of a replica biased at that device's split-level operating point (the reset level for the reset switches). Latch, mirror-output and reset-switch sources carry seeded Gaussian points TS fine apart in a window around each start rise. Diode-node and reference sources carry points TS coarse apart all the time. The latch sources act only while start is high and the reset switches only while it is low.

## Corners

| Run | Corner | Sources | Sigma (nA) | Centre (nA) | Sigma given the previous decision (nA) | Hysteresis (nA) | Decisions | TS fine / coarse (ns) | CPU (s) | Run folder | Core |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | all | 2.26 ± 0.10 | -2.10 ± 0.11 | 2.29 ± 0.13 | 0.09 ± 0.28 | 2100 | 1 / 50 | 1031 | build/scurve/tt | extracted 1e3ccaaa |
| ss_cold | ss_cold | all | 2.46 ± 0.09 | 1.50 ± 0.10 | 2.40 ± 0.11 | -0.22 ± 0.23 | 2100 | 1 / 50 | 955 | build/scurve/ss_cold | extracted 1e3ccaaa |
| ff_hot | ff_hot | all | 2.23 ± 0.09 | -7.77 ± 0.10 | 2.31 ± 0.12 | 0.32 ± 0.27 | 2100 | 1 / 50 | 894 | build/scurve/ff_hot | extracted 1e3ccaaa |

The largest sigma is 2.46 nA at ss_cold, which misses the aim of at most 2 nA.

## Convergence at tt

| Run | Corner | Sources | Sigma (nA) | Centre (nA) | Sigma given the previous decision (nA) | Hysteresis (nA) | Decisions | TS fine / coarse (ns) | CPU (s) | Run folder | Core |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_off | tt | none | 0.19 ± 0.01 | -1.66 ± 0.01 | 0.31 ± 0.04 | 0.57 ± 0.10 | 2100 | 1 / 50 | 393 | build/scurve/tt_off | extracted 1e3ccaaa |

- tt: the first half of each point's decisions gives 2.30 ± 0.14 nA against 2.26 ± 0.10 nA from all of them.
- ss_cold: the first half of each point's decisions gives 2.43 ± 0.13 nA against 2.46 ± 0.09 nA from all of them.
- ff_hot: the first half of each point's decisions gives 2.23 ± 0.13 nA against 2.23 ± 0.09 nA from all of them.
- tt_off: the first half of each point's decisions gives 0.19 ± 0.02 nA against 0.19 ± 0.01 nA from all of them.
- tt: 1840 decisions repeat the one before, against 1836 for independent decisions at the same fractions.
- ss_cold: 1679 decisions repeat the one before, against 1688 for independent decisions at the same fractions.
- ff_hot: 1821 decisions repeat the one before, against 1809 for independent decisions at the same fractions.
- tt_off: 2044 decisions repeat the one before, against 1968 for independent decisions at the same fractions.
- tt_mirror: 1701 decisions repeat the one before, against 1704 for independent decisions at the same fractions.
- tt_latch: 1692 decisions repeat the one before, against 1690 for independent decisions at the same fractions.
- tt_reset: 1770 decisions repeat the one before, against 1766 for independent decisions at the same fractions.
- tt_reference: 1759 decisions repeat the one before, against 1734 for independent decisions at the same fractions.
- tt_off ran with mirror=0, latch=0, reset=0, reference=0, span=1.5n.

## Groups alone at tt

| Run | Corner | Sources | Sigma (nA) | Centre (nA) | Sigma given the previous decision (nA) | Hysteresis (nA) | Decisions | TS fine / coarse (ns) | CPU (s) | Run folder | Core |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_mirror | tt | mirror | 1.20 ± 0.04 | -2.17 ± 0.05 | 1.20 ± 0.05 | 0.00 ± 0.12 | 2100 | 1 / 50 | 1047 | build/scurve/tt_mirror | extracted 1e3ccaaa |
| tt_latch | tt | latch | 1.36 ± 0.05 | -2.10 ± 0.05 | 1.37 ± 0.06 | 0.04 ± 0.13 | 2100 | 1 / 50 | 1038 | build/scurve/tt_latch | extracted 1e3ccaaa |
| tt_reset | tt | reset | 1.03 ± 0.04 | -2.23 ± 0.04 | 1.05 ± 0.05 | 0.08 ± 0.11 | 2100 | 1 / 50 | 940 | build/scurve/tt_reset | extracted 1e3ccaaa |
| tt_reference | tt | reference | 0.91 ± 0.03 | -1.77 ± 0.04 | 0.96 ± 0.05 | 0.22 ± 0.10 | 2100 | 1 / 50 | 408 | build/scurve/tt_reference | extracted 1e3ccaaa |

The groups summed in squares give 2.27 nA.

## Reference path

The reference group is a white current on the mr1 port, sized at each corner by bench/scurve_refbias.sp, a .noise run of quell_refbias feeding ref through quell_calsw into the core's P_ref diode. Each entry is the white density (A^2/Hz) that gives ref the same variance as that part's thermal noise over the band.

| Corner | Md | Mr1 | Bias and Mr2 | iref source | Total on ref (A^2/Hz) | Run folder |
|---|---|---|---|---|---|---|
| tt | 4.02e-27 | 3.89e-25 | 4.85e-27 | 8.77e-30 | 3.97e-25 | build/scurve/refbias_tt |
| ss_cold | 3.49e-27 | 3.91e-25 | 3.51e-27 | 7.33e-30 | 3.98e-25 | build/scurve/refbias_ss_cold |
| ff_hot | 4.61e-27 | 3.95e-25 | 6.88e-27 | 1.06e-29 | 4.07e-25 | build/scurve/refbias_ff_hot |

## Failures

Every run printed all its points and every fit converged.
