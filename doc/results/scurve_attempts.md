# Attempts to lower the comparator's noise

The S-curve misses the aim of 2 nA, so we tried to lower the noise by more integration before the latch regenerates, spending the decision-time margin. Each attempt adds a MIM capacitor (sky130_fd_pr__cap_mim_m3_1) from vin and from vref to vss at the output latch's inputs, outside the drawn core. The attempts are netlist copies in build/lead/att, not part of the design.

Every run is `signoff sim CONFIG scurve --corner ss_cold -j 1 --at refdensity=3.9745e-25` with bench/noise_records.toml's cells (extracted core, capacitance only, other blocks from their schematics) and one copy of bench/scurve.sp for all four, so the baseline and the attempts share one deck. Sigma and centre come from `scripts/scurve_fit.py fit` on each run's log (probit fit, one standard error). Decision time is the bench's own decision_time_1_ns at its pilot overdrive, not the decision bench's 1 nA figure.

| Run | Added on vin and vref | Sigma (nA) | Centre (nA) | Decisions | Decision time (ns) | CPU (s) |
|---|---|---|---|---|---|---|
| baseline | none | 2.25 ± 0.08 | 4.24 | 2100 | 71.9 | 730 |
| attempt 1 | 100 fF | 2.19 ± 0.09 | 13.32 | 2100 | 151.7 | 1016 |
| attempt 2 | 300 fF | 2.10 ± 0.09 | 20.50 | 2100 | 203.6 | 1194 |
| attempt 3 | 600 fF | 1.79 ± 0.10 | 21.23 | 2100 | 334.3 | 1856 |

- The capacitors slow the regeneration far more than they lower the noise. About seven times the node capacitance (some 100 fF plus 600 fF) took a fifth off the sigma and more than quadrupled the decision time.
- The centre moves by 9 to 17 nA with the capacitors, because the extracted core's systematic offset is weighed against a slower split. The trim removes it, but the change would have to be rerun through every row.
- None of the three is adopted. Attempt 3 comes closest to the aim at ss_cold, at a decision time of 334 ns at the bench's own overdrive. It was run at ss_cold only. The decision bench at 1 nA, the other corners and the 1 MHz stretch rate, whose compare phase lasts 500 ns, were not run with it, and the change would need its own review.
