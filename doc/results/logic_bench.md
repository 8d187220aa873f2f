# Controller bench around the model

The logic bench runs quell_sar inside the real-number model (quell_slicer_model, which instantiates the controller) in Icarus, and every case checks its own expected result. The testbench is bench/logic_tb.sv, the cases are listed in bench/logic_cases.txt, and scripts/logic_bench.py compiles and runs each case and prints `failures = N` for the logic_bench row. It is the command bench `logic` in signoff/slicer.toml and runs once, since logic simulation has no corner.

## Bench

Start runs at 400 kHz with 50 % duty. Its 2 ns edges are represented by their 50 % points. iref is 1 uA unless a case sets it, and iin is a real current. Every step of iin or iref is a 2 ns ramp, and the model's diode nodes filter it with NODE_TAU. Each case goes through these steps:

- rst_n falls before the first start edge, and the untrimmed threshold is found by bisection on iin. The raw offset (threshold minus the copy, COPY_GAIN times iref) must match the case's value.
- rst_n rises in the low phase of start. Throughout calibration the detector sends random currents between 0 and 2 iref, which the comparator must not see while cal is high.
- At done the code, the vote count and the done edge are checked, and the trimmed threshold is found by bisection.
- For 48 periods iin carries random bits at 20 to 120 nA either side of the measured threshold, and every decision must be right.
- From done until the end of the case or the next rst_n fall, trim, done, cal and half must not move.

The bisection covers 512 nA either side of the copy in 24 steps (resolution 61 fA). iin moves 10 ns after a falling edge of start. The first decision after each move is not used, because with slow diode nodes the lag of a large step can decide the step that lands nearest the threshold. Noisy cases take the majority of 101 decisions at each step.

A case names the model parameters it varies. Every other parameter takes the ideal slicer's value in the testbench (mirror gains of 1, no mirror error or latch offset, DAC cells of exactly k/250, 100 ns nodes, no noise), not the model's default, so the expected results do not move when the model's defaults are fitted to the transistors.

## Checks

| Check | Rule |
|---|---|
| raw offset | within 0.1 nA of the case's value (1.2 nA with noise) |
| done | at the falling edge given by the calibration table (9 + 7 × VOTES, so 44 with five votes) and at most 80 |
| code | sign and magnitude as listed, the sign either way where the case says `any` |
| residual | trimmed threshold minus the copy within the case's window |
| votes | with noise, at least one comparison outvoted within its decision |
| data | no wrong decision in 48 periods of random bits |
| held state | trim, done, cal and half unchanged from done to the next rst_n fall |
| rst_n pulse | 10 ns after rst_n falls and again before it rises: trim 0, done, cal and half low |

A start period counts when start falls while rst_n is high, so the done count is the number of falling edges of start after rst_n rose. Periods in which start was held low or high are not counted, and the bench prints them beside the count together with the elapsed time in periods. The outvoted count groups the comparisons by the calibration table, which is one reason why the done edge is checked exactly.

A case listed as `miss` is expected to fail. It is printed as MISS and not counted, and if it passes it counts as a failure. Nothing is listed as a miss at present.

## Noise bound

The noisy cases use NOISE = 2.4 nA rms a comparison, the S-curve sigma of the extracted core at tt, with five votes. Their residual window of plus or minus 8 nA is the sum of three terms:

- half an LSB, 2 nA;
- 2 sigma (4.8 nA) for a wrong decision. A search that decides wrongly at a trial whose residual is r ends at most r beyond half an LSB, and a majority of five is wrong with a probability of 1.1e-4 at 2 sigma, which gives about 8e-4 over the seven decisions of a calibration;
- 1.2 nA for the bench's own search, whose majority of 101 is wrong with a probability of 3e-5 at 0.5 sigma.

Each noisy case has a trial within 0.7 sigma of its threshold, where single comparisons often go wrong, and must show at least one outvoted comparison. As a one-off check outside the bench we ran seeds 101 to 300 at each of 36.5 nA and 130.9 nA through scripts/logic_bench.py with a generated list in build/ (data phase cut to 4 periods). The residuals ranged from -5.34 to +5.25 nA on the model, and 104 of the 400 lay beyond half an LSB. 15 of the 400 calibrations had no outvoted comparison, so that check can fail for an unlucky seed without a fault in the controller.

## Cases

Offsets are the latch offset in nA at iref 1 uA (LSB 4 nA) unless the case says otherwise. The LSB is iref/250, and the expected residual follows from truncation plus the half cell.

| Case | Varies | Code | Residual window (nA) |
|---|---|---|---|
| plus_37_3, minus_37_3 | offset ±37.3 nA | 1 9, 0 9 | ±2 |
| plus_120_7, minus_201_1 | offset +120.7, -201.1 nA | 1 30, 0 50 | ±2 |
| plus_6_9, minus_62_3 | offset +6.9, -62.3 nA | 1 1, 0 15 | ±2 |
| plus_0_3, minus_0_3 | offset ±0.3 nA | 1 0, 0 0 | ±2 |
| plus_250 | offset +250 nA, the last code below the extreme | 1 62 | ±2 |
| plus_253, minus_255 | offset at the extreme, still centred | 1 63, 0 63 | ±2 |
| minus_260_beyond | offset beyond the range | 0 63 | -6.5 to -5.5 |
| plus_400_beyond, minus_400_beyond | offset far beyond the range | 1 63, 0 63 | 145.5 to 146.5, mirrored |
| iref_0u6_plus_37_3 | iref 0.6 uA (LSB 2.4 nA) | 1 15 | ±1.2 |
| iref_1u6_minus_37_3 | iref 1.6 uA (LSB 6.4 nA) | 0 5 | ±3.2 |
| mirror_error_plus, mirror_error_minus | MIRROR_ERROR ±0.0213 | 1 5, 0 5 | ±2 |
| copy_gain_low | COPY_GAIN 0.9713 | 1 7 | ±2 |
| reference_gain_high | REFERENCE_GAIN 1.0583 | 1 14 | ±2 |
| dac_msb_high | 32 LSB cells 3 % high, offset +130 nA | 1 31 | 3.5 to 4.5 |
| slow_nodes | NODE_TAU 200 ns | 1 9 | ±2 |
| votes_1, votes_7 | VOTES 1 and 7 (done at 16 and 58) | 1 9, 0 9 | ±2 |
| noisy_plus_36_5_seed_1 to 3 | noise, offset +36.5 nA, three seeds | 1 7 to 10 | ±8 |
| noisy_minus_62_3_seed_4 | noise, offset -62.3 nA | 0 14 to 17 | ±8 |
| noisy_plus_130_9_seed_5 | noise, offset +130.9 nA | 1 31 to 34 | ±8 |
| noisy_minus_0_8_seed_6, noisy_plus_1_0_seed_7 | noise, offsets near zero | either, 0 to 1 | ±8 |
| reset_in_sign_votes, reset_in_search, reset_in_release | 1 us rst_n pulse after falling edge 9, 20 or 43 | 1 9 | ±2 |
| reset_in_search_long | 6 us pulse after edge 31, offset -62.3 nA | 0 15 | ±2 |
| reset_in_search_iref_1u6 | pulse after edge 25, iref 1.6 uA after it | 1 5 after the pulse | ±3.2 |
| reset_after_done | pulse after the data phase, same offset | 0 9 twice | ±2 |
| reset_after_done_iref_0u6 | pulse after the data phase, iref 0.6 uA after it | 1 9, then 1 15 | ±2, then ±1.2 |
| stop_low_in_settle, stop_low_in_search | start low for 12 periods after edge 4, 10 after edge 15 | 1 9, 0 9 | ±2 |
| stop_high_in_sync, stop_high_in_search | start high for 6 periods after edge 1, 10 after edge 22 | 1 9, 1 30 | ±2 |

The residual of dac_msb_high lies beyond half an LSB by design of the case. The search drops the 32 LSB trial, which is 131.84 nA, and ends at code 31, whose step to 32 is 1.96 LSB.

## Results

Run `signoff sim signoff/slicer.toml logic` (no corner), on the real-number model with rtl/quell_sar.sv as it stands, in build/signoff/slicer.sim.logic/spec/logic/tt. All 42 cases passed, so misses = 0 and failures = 0, and the run took about 2 s. Residuals are the measured trimmed threshold minus the copy. Where a case pulsed rst_n, the result after the last pulse is shown, and reset_after_done_iref_0u6 gave code 1 9 with -0.700 nA before its pulse.

| Case | Code | Residual (nA) | Done edge |
|---|---|---|---|
| plus_37_3 | 1 001001 | -0.700 | 44 |
| minus_37_3 | 0 001001 | 0.700 | 44 |
| plus_120_7 | 1 011110 | -1.300 | 44 |
| minus_201_1 | 0 110010 | 0.900 | 44 |
| plus_6_9 | 1 000001 | 0.900 | 44 |
| minus_62_3 | 0 001111 | -0.300 | 44 |
| plus_0_3 | 1 000000 | -1.700 | 44 |
| minus_0_3 | 0 000000 | 1.700 | 44 |
| plus_250 | 1 111110 | 0.000 | 44 |
| plus_253 | 1 111111 | -1.000 | 44 |
| minus_255 | 0 111111 | -1.000 | 44 |
| minus_260_beyond | 0 111111 | -6.000 | 44 |
| plus_400_beyond | 1 111111 | 146.000 | 44 |
| minus_400_beyond | 0 111111 | -146.000 | 44 |
| iref_0u6_plus_37_3 | 1 001111 | 0.100 | 44 |
| iref_1u6_minus_37_3 | 0 000101 | -2.100 | 44 |
| mirror_error_plus | 1 000101 | -0.700 | 44 |
| mirror_error_minus | 0 000101 | 0.231 | 44 |
| copy_gain_low | 1 000111 | -1.300 | 44 |
| reference_gain_high | 1 001110 | 0.300 | 44 |
| dac_msb_high | 1 011111 | 4.000 | 44 |
| slow_nodes | 1 001001 | -0.700 | 44 |
| votes_1 | 1 001001 | -0.700 | 16 |
| votes_7 | 0 001001 | 0.700 | 58 |
| noisy_plus_36_5_seed_1 | 1 001000 | 3.000 | 44 |
| noisy_plus_36_5_seed_2 | 1 001001 | -1.451 | 44 |
| noisy_plus_36_5_seed_3 | 1 001001 | -1.433 | 44 |
| noisy_minus_62_3_seed_4 | 0 001111 | -0.318 | 44 |
| noisy_plus_130_9_seed_5 | 1 100000 | 1.000 | 44 |
| noisy_minus_0_8_seed_6 | 0 000000 | 1.564 | 44 |
| noisy_plus_1_0_seed_7 | 1 000000 | -1.283 | 44 |
| reset_in_sign_votes | 1 001001 | -0.700 | 44 |
| reset_in_search | 1 001001 | -0.700 | 44 |
| reset_in_search_long | 0 001111 | -0.300 | 44 |
| reset_in_release | 1 001001 | -0.700 | 44 |
| reset_in_search_iref_1u6 | 1 000101 | 2.100 | 44 |
| reset_after_done | 0 001001 | 0.700 | 44 |
| reset_after_done_iref_0u6 | 1 001111 | 0.100 | 44 |
| stop_low_in_settle | 1 001001 | -0.700 | 44 |
| stop_low_in_search | 0 001001 | 0.700 | 44 |
| stop_high_in_sync | 1 001001 | -0.700 | 44 |
| stop_high_in_search | 1 011110 | -1.300 | 44 |

In noisy_plus_36_5_seed_1 the majority went wrong at the last trial (code 9, residual 0.5 nA), so the search kept code 8 and ended 3.0 nA above the copy, inside the noise bound but beyond half an LSB. The stop cases took 43.8 periods of time plus the periods that start was stopped (55.8, 53.8, 49.8 and 53.8).

## Controller fault

The fault keep_rule_inverted_for_sign_one (tests/faults/keep_rule_inverted_for_sign_one.patch) is aimed at the logic_bench row. We applied it by hand to a copy of the project in build/logic_fault and ran scripts/logic_bench.py there. 27 of the 42 cases failed (failures = 27). Every case that calibrates to sign 1 ends at magnitude 63 or 0, for example plus_37_3 at code 1 111111 with a residual of -216.7 nA. The 15 cases that end with sign 0 still pass, as they should.

## Not covered

- The bench judges the controller against the model only. The model's parameters here are chosen per case and are not fitted to the transistors.
- Only the 400 kHz start rate is run. The 1 MHz stretch rate, at which the diode nodes have 500 ns to settle, is not.
- INPUT_LEAK, DECIDE_DELAY and the supply-current parameters are left at their values and not varied.
