# Attempts to settle the reference bias within 10 us

In quell_refbias the iref pin is also the gate line of Md, Mr1, Mr2 and Mb, 60 units of W=3 L=20 in stacks of six. At the crossings, Mr2 and the DAC current settle 41.6 to 56.6 us after iref starts at 0.6 uA, against the 10 us of the plan's timing budget. We traced the delay to its parts and made three attempts at a fix in quell_refbias. None meets 10 us at iref 0.6 uA, and none is adopted. The schematic in the project is unchanged.

## Where the time goes

These figures come from scratch ngspice decks built from the bias_dc run's deck at sf_low_hot, iref 0.6 uA, with the schematic netlists. They are analysis only and are not benches of the project.

- An AC run at the operating point gives the line 17.1 pF and 3.95 uS at 100 Hz, so the diode alone has a time constant of 4.3 us. With gm/I at 6.6 per volt, 0.1 % of the current is 0.15 mV on the line.
- Below threshold the pin current charges the line at 0.083 V/us. The line is at 0.56 V 9 us after the step and at 0.70 V 19 us after it.
- Mb conducts only once the line is above about 0.63 V. pbias starts to fall 15 us after the step, and vcas, fed with iref/15 (40 nA) into the cascode gates, rises from 0.19 V to 0.89 V between 18 and 29 us after the step.
- While vcas is low, MCD keeps Md from taking the pin current, so the line runs on to 0.872 V, 94 mV above its final 0.778 V. Mr2 reaches 1047 nA 29 us after the step and then settles back with the diode's 4.3 us.
- With only the line stepped to its final voltage by a voltage source, Mr2 still needed 21.1 us to reach 0.1 %, because vcas took 22.4 us to come within 1 %.
- With the line and vcas both stepped by voltage sources (100 ns ramps), Mr2 reached 0.1 % after 3.7 us. Its transconductance from the line lags by 23 degrees at 100 kHz, 44 degrees at 200 kHz and 92 degrees at 500 kHz, which is about 0.65 us of delay in a channel of 120 um.

The last two points set the limit of any fix that keeps Md and Mr2. A loop that drives the line from Md's error can spend no more than about 30 degrees on that delay for 60 degrees of phase margin, so it crosses over near 130 kHz at most. A single-pole response at that bandwidth has a time constant of 1.25 us and needs 8.6 us to go from a full step to 0.1 %, before the pin and the line have been charged at all.

## Attempts

Each attempt is a patch against xschem/quell_refbias.sch, kept in doc/results/settling_attempts/attemptN.patch; it applies with `patch -p1` from the project's root. Md, Mr1 and Mr2 are the same in all three.

| Attempt | Change | Reason |
|---|---|---|
| 1 | MP2 five units, so vcas gets iref/3. MK1 to MK9 at L=4 instead of 20, which keeps vcas near its old level. MSU (nfet_01v8, W=1 L=1) from the pin to vcas, off once vcas is above the pin. | Removes the vcas lag and the overshoot and keeps the plain diode. |
| 2 | The pin is only the drain of MCD. The gate line is a net of its own, driven by MA (nfet_01v8, W=1 L=16, gate on the pin) through the PMOS mirror MPA and MPS (pfet_01v8_lvt, W=2 and W=4, L=1) and loaded by MDD (one unit of W=3 L=20). The pin carries 2 pF of MIM (W=L=31) in series with about 500 kohm of res_high_po_0p35 (L=490) to vss. MKICK (pfet_01v8_lvt, W=0.42 L=2, gate on the mirror node) charges vcas while the line is low. The cascode bias is as in attempt 1, without MSU. | The line is charged from vdd rather than from the pin current, and the loop has more bandwidth than the diode. At DC the whole pin current still flows through MCD and Md. |
| 3 | Attempt 2 with MDD two units and MPS at W=8, so the load pole of the line moves up by two. MPBK (nfet_01v8, W=1 L=1) from pbias to the gate line, with its gate on the pin, pulls pbias down while the pin is above the line. | More phase margin in the loop, and an earlier start for pbias and the DAC bias. |

## Results

Every figure below comes from `signoff sim CONFIG bias_dc --corner CROSSING --samples 0 -j 1 -D core_layout=build/settling/quell_core.gds` at all twelve crossings, with the schematic netlists of quell_refbias, quell_trimdac and quell_calsw and no mismatch. For the baseline CONFIG is bench/crossings.toml. For each attempt it is a copy of that file whose schematic key points at the attempt's netlists, with bench/bias_dc.sp unchanged. The baseline run repeats the crossings record within 0.05 us.

Worst settling figure over the twelve crossings, with the crossing where it occurred and the number of crossings at which the row was met (limit 10 us each):

| Row | Baseline | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| gate_line_settling_0u6 | 56.6 us, sf_low_hot, 0 of 12 | 46.1 us, fs_high_hot, 0 of 12 | 26.7 us, fast_hot_low_supply, 0 of 12 | 16.1 us, slow_cold_passives_low, 0 of 12 |
| gate_line_settling_1u6 | 31.9 us, sf_low_hot, 0 of 12 | 26.1 us, fs_high_hot, 0 of 12 | 10.6 us, fast_hot_low_supply, 11 of 12 | 10.8 us, slow_cold, 10 of 12 |
| dac_settling_0u6 | 48.4 us, sf_low_hot, 0 of 12 | 37.1 us, fs_high_hot, 0 of 12 | 20.4 us, fast_hot_low_supply, 0 of 12 | 16.2 us, slow_cold, 0 of 12 |
| dac_settling_1u6 | 26.3 us, sf_low_hot, 0 of 12 | 20.2 us, fs_high_hot, 0 of 12 | 8.7 us, fast_hot_low_supply, 12 of 12 | 8.7 us, fast_hot_passives_high, 12 of 12 |

The best crossing for gate_line_settling_0u6 was 50.1, 38.9, 16.6 and 12.2 us in the same order, so attempt 3 misses the row by at least 2.2 us everywhere.

DC rows, worst value over the twelve crossings. Every other row of the bias_dc bench (LSB, DAC steps, half cell, switch drops) was also met at every crossing in every attempt.

| Row | Limit | Baseline | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| headroom | at least 0.5 V | 0.634 V | 0.634 V | 0.634 V | 0.634 V |
| mr2_against_md_0u6 | within 0.03 % | 0.0145 % | 0.0121 % | 0.0030 % | 0.0024 % |
| mr2_against_md_1u0 | within 0.03 % | 0.0069 % | 0.0059 % | -0.0017 % | -0.0017 % |
| mr2_against_md_1u6 | within 0.03 % | -0.0060 % | -0.0057 % | -0.0121 % | -0.0154 % |
| leakage_use | within 1500 pA | 3.23 pA | 3.23 pA | 3.23 pA | 3.23 pA |
| leakage_calibration | within 1500 pA | 3.23 pA | 3.23 pA | 3.23 pA | 3.23 pA |

Cost, from the same runs:

| Figure | Baseline | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| quell_refbias supply current at iref 1 uA | 0.59 to 0.60 uA | 0.85 to 0.86 uA | 4.26 to 4.47 uA | 6.65 to 6.97 uA |
| iref pin at 1.6 uA | 0.94 to 1.03 V | 0.94 to 1.03 V | 1.03 to 1.16 V | 1.07 to 1.20 V |

The loop of attempt 3, broken at the gate of MA in a scratch AC deck on the same netlists, crosses over at 171 to 217 kHz with 53 to 56 degrees of phase margin at 0.6 uA, and at 368 to 509 kHz with 39 to 47 degrees at 1.6 uA (sf_low_hot, fs_low_hot, slow_cold and fast_hot_passives_high).

## Notes

- Attempt 1 takes 4 to 11 us off gate_line_settling_0u6 and up to 20 us off the 1.6 uA rows, which is the vcas lag. It leaves the charging of the line by the pin current.
- The gate drive of attempts 2 and 3 meets the 1.6 uA rows at most crossings. At 0.6 uA its crossover is already near the limit that Md's own delay sets, and part of the 10 us goes to charging the pin's compensation capacitor before the line moves. Attempt 3 settles about three and a half times faster than the baseline but still misses both 0.6 uA rows at every crossing.
- None of the three is adopted. Attempt 3 would also add 6 uA at 1 uA, raise the pin by up to 0.18 V, and bring in a feedback loop whose stability would need a row of its own. The whole-circuit benches and the power bench were not run with any attempt.
- Meeting 10 us at 0.6 uA would need faster devices on the gate line, that is a shorter channel for Md, Mr1 and Mr2 at the same area, which moves their matching and was outside these attempts.
