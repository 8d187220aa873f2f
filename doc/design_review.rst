Design review
=============

The plan was read by reviewers who had no part in it, each working concrete
cases through it by hand. A second reading of the plan and the specification
added cases 8 to 10. Nothing was simulated for the review itself; the last
column names what now covers each case. No limit was eased.

Later cases come from work on the first cut before the core was drawn. Case 11
is the record of calib against the detector's capacitance. Its fix, the
diode-node capacitors, changed the plan, and one further reviewer read only the
specification and the changed plan and worked cases 12 to 16 by hand, with
operating points of single kit devices for gm.

Cases 21 to 24 and 27 come from reading the work again after the core was
drawn and every row met. Those review runs edited the extracted netlist of the
core at ss_cold without mismatch, held calibrated codes at other temperatures
and supplies, and made large input steps. One further reviewer who had no part
in the work read the plan of the repairs. Cases 25, 26 and 28 come from the
records made for the repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The mirror outputs kick about 20 fC into each diode node at every start
       rise. With the detector's 300 fF on ``in`` only after release, the kick
       settles differently on ``in`` and ``ref`` and is never calibrated out
       (12 to 19 nA, 40 nA at ff_hot).
     - serious
     - quell_calsw swaps the detector and Mr2 with its replica capacitor Crep
       (300 fF MIM) between ``in`` and a dummy diode, so ``in`` carries one
       source of about iref with 300 fF in both modes.
     - ``calib`` at every corner (offset_trim). ``make calib-cdet`` records
       calib with the detector at 0 and 600 fF.
   * - 2
     - The keep rule truncates, so the residual lies between 0 and 1 LSB on
       the sign's side, and the budget summed to 12.5 nA.
     - serious
     - A half-LSB cell on the sign's side is switched on with the final code.
       Md and Mr2 are sized for 1.25 nA sigma.
     - Controller test in Verilator (``tests/logic``) against an ideal
       comparator: residual within half an LSB for offsets of both signs, near
       zero and beyond the range. offset_trim, decide_8na.
   * - 3
     - Opening the calibration switch pulled Mr2 out of saturation. Its
       channel charge came off the shared Md gate line, and the first decision
       after done was 5 to 16 nA off.
     - serious
     - Mr2 parks on the dummy diode while cal is 0, every DAC cell is steered
       and never switched off, and done rises two periods after release.
     - ``decide`` puts its first step in the first period after done.
       ``make calib-repulse`` records a second rst_n pulse mid-operation.
   * - 4
     - Md sits at VDS = VGS while Mr2 follows ``in``; drain-induced barrier
       lowering moves Mr2 against Md by 0.3 to 0.8 %, which calibration cannot
       remove.
     - serious
     - Low-voltage cascodes on Md, Mr1 and Mr2 from one bias.
     - ``make mr2-ratio`` records I(Mr2)/I(Md) against V(in) at each corner.
       offset_trim at ff_hot.
   * - 5
     - The locked rows needed about 155 transistor runs, 28.5 minutes on
       8 cores before builds and faults.
     - serious for the CI aim
     - A CPU share for each bench, narrow bisections, faults aimed at the
       single-corner row main_function_tt.
     - ``.ci/run`` prints its wall time. The README lists each bench's
       measured CPU time.
   * - 6
     - A 50 Mohm Norton resistor at about 1 V takes 20 nA, so sources set to
       iref plus or minus 8 nA deliver the wrong current.
     - minor
     - Every bench corrects its sources by V(pin)/R from its own operating
       point and prints the delivered current read by a series zero-volt
       source.
     - ``tests/scripts/test_norton.py`` runs each bench's correction against
       pins held at known voltages.
   * - 7
     - At 1 MHz the 500 ns of start low barely precharges vin and vref, and an
       unresolved comparison leaves a stale decision.
     - minor (stretch row)
     - PMOS reset switches on vin and vref. The trimmed bisection starts two
       periods after done.
     - offset_trim_1mhz, printed as a stretch row.
   * - 8
     - The trimmed search spanned 16 nA. A threshold 40 nA off pins every step
       at the window's edge and prints about 8 nA, which passes. The raw search
       had the same fault against the sigma row.
     - serious
     - The searches span plus or minus 400 nA before trim and 32 nA after it.
       Each first checks that its two ends decide oppositely, and the bench
       leaves the offset unprinted when they do not, so the row fails.
     - Sequencer tests in ``tests/logic``: thresholds outside either window
       and an inverted comparator clear the check.
   * - 9
     - Each trim bit rested on one comparison, and the sampled reset noise
       (about 3 nA rms at the input by hand) can flip a decision near the
       threshold. Transient runs are noiseless, so no row would show it.
     - serious
     - Each of the seven decisions is the majority of five comparisons. Done
       now rises in period 44 against the limit of 80.
     - Controller test with a comparator that flips single comparisons near
       the threshold. ``noise`` prints kt_c_na, an estimate of the sampled
       reset noise at the input. The offset budget carries the noise term
       (6.5 nA with five votes); its linear sum does not close, and the
       noisy transient run stands on the pending list.
   * - 10
     - A calibration started before iref is present keeps every bit, because
       the DAC current is zero, and holds code 63 with done high.
     - serious
     - The port table requires rst_n to stay low until iref has been present
       for 50 us. The review asked for 20 us, but our Md gate line holds about
       30 pF and Mr2 settles to 0.1 % only 52 us after iref starts at 0.6 uA
       (``make bias-dc``, every corner). The whole-circuit benches start from
       an operating point with iref present and release rst_n at 20 us.
     - ``make iref-first`` records iref switched on at 1 us with rst_n at
       52.5 us (code and decisions as from the operating point), and the rule
       broken: rst_n at 20 us with iref at 70 us, which ends at a wrong code
       with done high. Both are in the recorded results.
   * - 11
     - The threshold after trim followed the detector's capacitance: +7.39 nA
       at ff_hot with none and -6.57 nA with 600 fF, against Crep's 300 fF.
       The start kick pulls both diode nodes down by about 20 mV, and the part
       not recovered at the decision depends on each node's capacitance.
     - serious
     - We added 1 pF from each diode node to vdd, which cut the spread to
       0.75 nA, and took it out again for case 17. The README's port table
       bounds the detector's capacitance instead.
     - ``make calib-cdet`` records calib with the detector at 0, 100, 200,
       300, 450 and 600 fF at every corner on the extracted core. offset_trim
       in CI runs at 300 fF.
   * - 12
     - With the diode-node capacitors each node settles about twice as
       slowly (360 ns at 1 uA, 500 ns at 0.6 uA, ff_hot, by hand). Under one
       comparison a bit, a 128 nA trial step leaves 3.6 nA (1 uA) to 5.9 nA
       (0.6 uA) at the next decision, enough to keep bit 5 wrongly when the
       residual lies within a few nA of the trial level.
     - minor under five votes
     - The capacitors were taken out (case 17). Each trim decision is the
       majority of five comparisons at one trial code in any case.
     - offset_trim over 20 samples at every corner on the extracted core.
   * - 13
     - With the capacitors, at the 1 MHz stretch rate the first comparison
       after a trial step sees up to 29 nA of unsettled step, and an input
       step of 16 nA looks 3.7 to 5.5 nA short.
     - minor (stretch row)
     - The capacitors were taken out (case 17).
     - offset_trim_1mhz, printed as a stretch row.
   * - 14
     - The calib bench's searches apply each level for one period only. The
       review put the raw search's error at 3.6 nA at 400 kHz and 29 nA at
       1 MHz with the capacitors. In our runs with them, thresholds a little below the
       first trial level were read as that level: offsets after trim clustered
       at 0.41 nA at ff_hot, and 8 of 60 runs at 1 MHz failed the trimmed
       search's window check.
     - serious for the measurement
     - The trimmed search holds each level for two periods and judges the
       last. The raw search keeps one period, because its figure binds only
       through its sigma against 50 nA, and at 400 kHz without the
       capacitors the node settles to 0.03 % in a period.
     - The sequencer test in ``tests/logic`` runs a comparator that sees the
       previous code in the first period after a change
       (seq_lagging_comparator), which fails with one period a level.
   * - 15
     - The input's set-up time before start rises was not stated. A -8 to
       +8 nA step needs about 1.2 time constants against 3 nA of residual
       offset.
     - minor
     - The README's port table asks for iin to be stable 0.5 us before start
       rises.
     - decide puts its steps at start fall, 1.25 us before the comparison.
   * - 16
     - A real-number model without the diode node's settling would be
       optimistic at 1 MHz and for late input steps.
     - minor
     - The model carries first-order settling with the diode node's time
       constant, which its bench takes from the 3 dB point of the input pin's
       impedance (144 ns at tt).
     - The model bench measures NODE_TAU at every corner and sample of
       model_threshold. The controller's bench around the model runs cases
       with slow nodes.
   * - 17
     - With the diode-node capacitors, calib at 1 MHz ended 16 to 24 nA off
       in 5 of 10 samples at ff_hot, against 2.2 nA at most without them.
     - serious (stretch row, and the capacitors were the fix of case 11)
     - The capacitors were taken out again. Case 11 is bounded by the port
       rule on the detector's capacitance.
     - ``signoff sim`` of calib at ff_hot, fstart 1 MHz, 10 samples, with and
       without the capacitors; offset_trim_1mhz in CI.
   * - 18
     - The offset budget rested on a noise figure that overstated the noise:
       the noise bench integrated the input-referred spectrum to
       1/(2 t_decide) and printed 3.81 nA, 4.03 nA with the reset term, but
       above the diode-node pole that spectrum rises only because the input
       is filtered and the latch's own noise is not.
     - serious
     - The noise bench refers its output noise through the gain at 1 kHz and
       includes the reference path and flicker. ``make scurve`` measures the
       comparator's sigma from S-curves with seeded noise sources at every
       corner: 2.24 to 2.42 nA, above the aim of 2 nA. Three attempts with more
       capacitance on the latch nodes did not close it, and the budget's
       linear sum is 15.1 nA. The row stays on the pending list as
       ``offset-noise``.
     - ``make scurve`` (doc/results/scurve.md, doc/results/scurve_attempts.md),
       ``make noise-records``, and the noise row in CI at tt.
   * - 19
     - The noise bench took its band from a decision time typed in by hand
       from the decision bench at tt.
     - minor
     - The bench measures the split time in its own run at its own corner
       and sets the band from it.
     - The noise row in CI at tt.
   * - 20
     - At the crossings of the specification's ranges the Md gate line and
       the DAC reach 0.1 % at 0.6 uA only 41.6 to 56.6 us after iref starts
       (sf at 70 C the slowest), against 52 us at the three corners. The
       cascode bias lags the gate line, which overshoots by up to 94 mV.
     - minor at 400 kHz, where the first comparison comes 65 us after iref;
       the first sign vote at the 1 MHz stretch rate comes 0.6 us early
     - The port rule now asks for 80 us between iref and rst_n rising, which
       covers the slowest crossing by 23 us without the controller's settling
       periods. The start-up path for the cascode bias stays on the pending
       list as ``crossings-settling``.
     - ``make crossings`` (doc/results/crossings.md), ``make powerup-order``
       (doc/results/powerup.md).
   * - 21
     - Each mirror diode lay 2.7 um off its outputs' centroid, the two mirrors
       in opposite directions, and only the top row lay 1.62 um from the well
       edge. 1 mV more on the top row moved the threshold at ss_cold from +2.1
       to +9.6 nA. The trim removes it at its own temperature only, and the
       trimmed threshold drifts with the code.
     - serious
     - One row of eight units, each mirror's outputs one column either side of
       its own diode, dummies at both ends, every unit the same distance from
       the well edges. The layout script prints each group's centroid.
     - Centroid table from ``layout/quell_core.tcl`` (doc/layout.rst).
       ``make drift`` records the held threshold over temperature and supply
       (doc/results/drift.md).
   * - 22
     - The stacked vin/vref crossover gave vref 0.113 fF more to vss and
       0.040 fF more to vdd than vin, and the in and ref coupling acted the
       other way. The threshold moves about 20 nA per fF of imbalance on vin
       or vref, 80 nA per fF on start.
     - serious
     - The crossover is drawn as mirror images in metal2 with vref in metal3
       and a metal3 strip on vin. Every term agrees within 0.017 fF, and the
       routing rule for vin and vref above the core is in doc/layout.rst.
     - ``make core-balance``, ``make core-coupling`` and ``make
       core-threshold``: the extracted threshold without mismatch lies
       0.50 nA from the schematic's at tt, ss_cold and ff_hot.
   * - 23
     - The model bench judged the model at the transistors' code only when its
       calibration came near a code boundary, so a 3 nA copy-gain error
       printed 0.0 nA and a 1.5 nA one printed -4.0 nA. The replica-capacitor
       fault moved no model parameter.
     - serious
     - model_threshold always compares at the transistors' final code. The
       model replays the transistors' controller outputs period by period,
       and calibration_error_na gives the largest margin of a cal-high
       comparison that it decides otherwise (our own row model_calibration,
       at most 3 nA). replica_cap_on_dummy is aimed at that row.
     - model_threshold and model_calibration in CI, and the fault on
       model_calibration.
   * - 24
     - The port rule asked for iin stable 0.5 us before start rises. Steps to
       8 nA beyond iref from the other side of it, made 0.6 us ahead, were
       decided wrong at tt, ss_cold and ff_hot.
     - serious
     - The port table gives the setup time by starting level: 1.1 us from
       0 uA, 0.9 us from 0.3 uA and 0.8 us from 2 uA. No circuit change was
       tried.
     - ``make input-setup`` (doc/results/input_setup.md), and ``make
       input-setup-crossings`` (doc/results/input_setup_crossings.md), where
       every step was decided right from 1.1 us at all twelve crossings.
   * - 25
     - The offset budget added its terms linearly, although the worst cases
       do not coincide, and the votes had no record behind them.
     - serious
     - The model calibrates 5000 drawn parameter sets with each corner's
       S-curve sigma on every comparison at 1, 3, 5 and 7 votes. The margin
       of a 99.9 % point within 8 nA was fixed first. Seven votes are the
       fewest that keep it (6.75, 7.75 and 8.00 nA at tt, ss_cold and ff_hot,
       against 8.75 nA at ff_hot with five), so the controller takes seven
       and done rises in period 58.
     - ``make noise-votes`` (doc/results/noise_votes.md).
   * - 26
     - At sf_low_hot, 1 MHz and iref 0.6 uA the comparator decided 0 for
       14 periods with the input at iref + 8 nA after two periods at
       iref - 8 nA, where calib puts the trimmed threshold at +1.14 nA.
     - serious at the 1 MHz stretch rate, none at 400 kHz
     - No circuit change. The record was made on the first core layout with
       five votes. On the one-row core with seven votes both twins, without
       mismatch, decided both levels right at sf_low_hot and 1 MHz, so
       ``ports-1mhz-hold`` left the pending list. The kickback into the diode
       nodes at each fall of start, which leaves a memory of the last
       decision at 1 MHz, is not cut (case 29).
     - ``make powerup-order`` (doc/results/powerup.md).
   * - 27
     - CI took 2,120 s against its aim of 30 minutes, with four block
       configurations still to come.
     - serious for the CI aim
     - The 400 kHz whole-circuit benches take steps of up to 100 ns and every
       whole-circuit bench solves with KLU, with figures unchanged. calib
       holds each trimmed level one period at 400 kHz and skips the untrimmed
       search at 1 MHz, where no row reads it. The model bench's runs stop
       where their measurements end, and the replica fault runs once. The
       seven votes of case 25 then added 14 periods to every calibration, and
       .ci/run took 2,889 s on a clean clone of commit eb8eae7, still over
       the aim. On a clean clone of commit 258cdf7, with nothing else running
       on the machine, it took 1,112 s, inside both 30 minutes and our own
       aim of 20 minutes (1,264 s for commit 2c3469d on the same machine).
     - .ci/run prints its wall time and each bench's run times (README, CI).
   * - 28
     - With rst_n released 50 us before iref, the model ended at -56 at
       ss_cold where the transistors ended at +56. The model kept its latch
       offset, measured at 1 uA, with no bias. The transistors decided 1 on
       the input diode's leftover detector current, which decays only as 1/t
       below threshold once cal rises with no bias on Mr2.
     - medium (a chip simulation that breaks the power-up rule)
     - The model scales the latch offset by the fraction of iref that the
       bias has reached, lets a falling diode current decay by the
       weak-inversion law, and takes the decision with no current at either
       port from two measured parameters.
       bench/model_zero.sp measures all three in every model-bench run.
     - ``make model-iref-late`` (doc/results/model_iref_late.md): +48 on
       both sides at tt, ss_cold and ff_hot, no comparison decided otherwise.
       model_threshold, model_calibration and logic_bench in CI.
   * - 29
     - With mismatch at 1 MHz a decision can repeat the last one, which the
       bisection hides. Ripple on vdd drives the detector's capacitance
       through iin.
     - medium
     - The datasheet states 400 kHz and a quiet vdd.
     - Review runs, not kept.
