# Comparator noise from S-curves

Written by `make scurve` (mk/noise.mk, scripts/scurve_fit.py) from the runs listed below, each one `signoff sim bench/noise_records.toml scurve` at one corner. Sigma and centre come from a maximum-likelihood probit fit of the fraction of ones against the delivered overdrive (input current above the reference current), with one standard error. The second fit gives every decision a threshold that depends on the decision before it: sigma given the previous decision is the noise of one comparison, and the hysteresis is how much lower the threshold lies after a one than after a zero. The noise is thermal only, because a transient carries no flicker noise. Core is the view of quell_core that the run simulated, with the start of its netlist's SHA-256.

The comparator is quell_core with quell_outlatch, quell_calsw in use and the kit buffers, fed by Norton sources, with start at 400 kHz. Every core device that makes noise gets a current source across its channel, sized from its own drain current density, which the deck takes from .noise of a replica biased at that device's split-level operating point (the reset level for the reset switches). Latch, mirror-output and reset-switch sources carry seeded Gaussian points TS fine apart in a window around each start rise. Diode-node and reference sources carry points TS coarse apart all the time. The latch sources act only while start is high and the reset switches only while it is low.

## Corners

| Run | Corner | Sources | Sigma (nA) | Centre (nA) | Sigma given the previous decision (nA) | Hysteresis (nA) | Decisions | TS fine / coarse (ns) | CPU (s) | Run folder | Core |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | all | 2.42 ± 0.09 | 1.11 ± 0.10 | 2.28 ± 0.10 | -0.50 ± 0.22 | 2100 | 1 / 50 | 778 | build/scurve/tt | extracted 204eab59 |
| ss_cold | ss_cold | all | 2.25 ± 0.08 | 4.24 ± 0.08 | 2.20 ± 0.10 | -0.16 ± 0.19 | 2100 | 1 / 50 | 677 | build/scurve/ss_cold | extracted 204eab59 |
| ff_hot | ff_hot | all | 2.24 ± 0.09 | -4.35 ± 0.10 | 2.03 ± 0.10 | -0.76 ± 0.22 | 2100 | 1 / 50 | 667 | build/scurve/ff_hot | extracted 204eab59 |

The largest sigma is 2.42 nA at tt, which misses the aim of at most 2 nA.

## Convergence at tt

| Run | Corner | Sources | Sigma (nA) | Centre (nA) | Sigma given the previous decision (nA) | Hysteresis (nA) | Decisions | TS fine / coarse (ns) | CPU (s) | Run folder | Core |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_fine | tt | all | 2.37 ± 0.09 | 0.93 ± 0.08 | 2.28 ± 0.10 | -0.27 ± 0.17 | 2100 | 0.5 / 25 | 1395 | build/scurve/tt_fine | extracted 204eab59 |
| tt_window | tt | all | 2.34 ± 0.09 | 1.11 ± 0.10 | 2.36 ± 0.12 | 0.10 ± 0.26 | 2100 | 1 / 50 | 1146 | build/scurve/tt_window | extracted 204eab59 |
| tt_off | tt | none | 0.18 ± 0.01 | 1.55 ± 0.01 | 0.25 ± 0.03 | 0.33 ± 0.07 | 2100 | 1 / 50 | 264 | build/scurve/tt_off | extracted 204eab59 |

- tt: the first half of each point's decisions gives 2.45 ± 0.13 nA against 2.42 ± 0.09 nA from all of them.
- ss_cold: the first half of each point's decisions gives 2.27 ± 0.11 nA against 2.25 ± 0.08 nA from all of them.
- ff_hot: the first half of each point's decisions gives 2.33 ± 0.14 nA against 2.24 ± 0.09 nA from all of them.
- tt_fine: the first half of each point's decisions gives 2.33 ± 0.13 nA against 2.37 ± 0.09 nA from all of them.
- tt_window: the first half of each point's decisions gives 2.36 ± 0.13 nA against 2.34 ± 0.09 nA from all of them.
- tt_off: the first half of each point's decisions gives 0.19 ± 0.02 nA against 0.18 ± 0.01 nA from all of them.
- tt: 1679 decisions repeat the one before, against 1704 for independent decisions at the same fractions.
- ss_cold: 1557 decisions repeat the one before, against 1573 for independent decisions at the same fractions.
- ff_hot: 1770 decisions repeat the one before, against 1803 for independent decisions at the same fractions.
- tt_fine: 1422 decisions repeat the one before, against 1446 for independent decisions at the same fractions.
- tt_window: 1775 decisions repeat the one before, against 1771 for independent decisions at the same fractions.
- tt_off: 2032 decisions repeat the one before, against 1989 for independent decisions at the same fractions.
- tt_mirror: 1565 decisions repeat the one before, against 1584 for independent decisions at the same fractions.
- tt_latch: 1658 decisions repeat the one before, against 1653 for independent decisions at the same fractions.
- tt_reset: 1658 decisions repeat the one before, against 1654 for independent decisions at the same fractions.
- tt_reference: 1690 decisions repeat the one before, against 1680 for independent decisions at the same fractions.
- tt_fine ran with ts_fine=0.5n, ts_coarse=25n.
- tt_window ran with pre_window=40n, window_scale=2.
- tt_off ran with mirror=0, latch=0, reset=0, reference=0, span=1.5n.

## Groups alone at tt

| Run | Corner | Sources | Sigma (nA) | Centre (nA) | Sigma given the previous decision (nA) | Hysteresis (nA) | Decisions | TS fine / coarse (ns) | CPU (s) | Run folder | Core |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_mirror | tt | mirror | 1.11 ± 0.04 | 1.02 ± 0.04 | 1.07 ± 0.05 | -0.13 ± 0.09 | 2100 | 1 / 50 | 704 | build/scurve/tt_mirror | extracted 204eab59 |
| tt_latch | tt | latch | 1.38 ± 0.05 | 1.03 ± 0.05 | 1.38 ± 0.06 | 0.02 ± 0.13 | 2100 | 1 / 50 | 725 | build/scurve/tt_latch | extracted 204eab59 |
| tt_reset | tt | reset | 1.11 ± 0.04 | 1.05 ± 0.04 | 1.12 ± 0.05 | 0.04 ± 0.11 | 2100 | 1 / 50 | 707 | build/scurve/tt_reset | extracted 204eab59 |
| tt_reference | tt | reference | 0.98 ± 0.04 | 1.45 ± 0.04 | 1.01 ± 0.05 | 0.10 ± 0.10 | 2100 | 1 / 50 | 279 | build/scurve/tt_reference | extracted 204eab59 |

The groups summed in squares give 2.31 nA.

## Reference path

The reference group is a white current on the mr1 port, sized at each corner by bench/scurve_refbias.sp, a .noise run of quell_refbias feeding ref through quell_calsw into the core's P_ref diode. Each entry is the white density (A^2/Hz) that gives ref the same variance as that part's thermal noise over the band.

| Corner | Md | Mr1 | Bias and Mr2 | iref source | Total on ref (A^2/Hz) | Run folder |
|---|---|---|---|---|---|---|
| tt | 4.03e-27 | 3.88e-25 | 4.85e-27 | 8.79e-30 | 3.97e-25 | build/scurve/refbias_tt |
| ss_cold | 3.5e-27 | 3.9e-25 | 3.51e-27 | 7.36e-30 | 3.97e-25 | build/scurve/refbias_ss_cold |
| ff_hot | 4.61e-27 | 3.95e-25 | 6.87e-27 | 1.06e-29 | 4.06e-25 | build/scurve/refbias_ff_hot |

## Failures

Every run printed all its points and every fit converged.
