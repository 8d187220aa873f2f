# quell-slicer datasheet

quell-slicer is a self-calibrating current-mode data slicer for the wake-up receiver of a low-power radio SoC, on SKY130 (sky130A, 1.8 V devices). Once per start period it decides whether the current that an envelope detector sinks from its input pin lies above or below a reference current of 0.6 to 1.6 uA. At power-up it trims its own offset with a sign-plus-6-bit current DAC, so that the threshold lies within 12 nA of the reference at a 400 kHz decision rate.

The comparator is the symmetric latched current comparator of D. Imbrea, "Low Offset, High Resolution Differential Current Comparator for Low Frequency Applications" (Bulletin of the Polytechnic Institute of Iasi, 2015), Section 2. Two PMOS mirrors with a gain of 2 feed a cross-coupled latch that is started by Nst1/Nst2. We add the trim DAC on the reference side, a calibration changeover that ties the input to a copy of the reference, and a successive-approximation controller that searches the seven trim bits on the comparator's own decisions.

Every figure below names the run that made it and the netlist that it simulated. "Extracted" means that quell_core came from its extracted layout (capacitance only) and every other block from its schematic, with the controller in d_cosim.

## Block diagram

```
                         cal = 0            cal = 1
   iin pin (detector) -->  in                dummy      quell_calsw changeover
   Mr2 + Crep 300 fF  -->  dummy             in

   in  --[P_in diode]==[P_in x2]--> vin --+
                                          |  quell_core: N1/N2, P1/P2 latch,
   ref --[P_ref diode]==[P_ref x2]-> vref-+  Nst1/Nst2 on start, reset switches
    ^                                        --> quell_outlatch --> out
    |                                            (inverters, SR latch)
    +-- Mr1 (cascoded), through a matching switch
    +-- quell_trimdac cells: sign 0 to ref, sign 1 to in, unused to dummy
   iref pin --> Md (cascoded diode) ==> Mr1, Mr2, cascode bias, DAC bias   (quell_refbias)
   start --> kit buffer --> Nst1, Nst2, reset switches, controller clock
   rst_n --> quell_sar --> cal, trim[6:0], half, done
```

| Block | Contents |
|---|---|
| quell_core | P_in and P_ref mirrors, latch N1/N2 and P1/P2, start switches, PMOS reset switches (drawn in Magic) |
| quell_outlatch | low-threshold inverters, NOR set-reset latch, output buffer |
| quell_refbias | iref diode Md, reference sink Mr1, calibration copy Mr2, cascodes and their bias, DAC bias |
| quell_trimdac | 63 steered unit sinks in binary groups and a half-LSB cell |
| quell_calsw | changeover of iin and Mr2 with Crep, dummy diode, matching switch on ref |
| quell_sar | calibration controller (SystemVerilog) |

## Ports

| Signal | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks and the controller |
| iin | input | vdd minus one PMOS VGS | the detector sinks its current from this pin |
| iref | input | one NMOS VGS plus a cascode | the reference current is sourced into this pin, 0.6 to 1.6 uA |
| start | input | CMOS | 400 kHz, 50 % duty. Low is reset, high is compare |
| rst_n | input | CMOS | low runs untrimmed and clears the code. Rising starts a calibration |
| out | output | CMOS | 1 when iin is above the threshold, valid from 500 ns after start rises to the next rise |
| done | output | CMOS | calibration finished and code held |
| trim[6:0] | output | CMOS | sign (bit 6) and magnitude, for test |

The ports must be used by these rules:

- rst_n must stay low until iref has been present for 80 us. The gate line of Md holds 17.1 pF (an AC run at the operating point, doc/results/settling_attempts.md), and at 0.6 uA it settles to 0.1 % only 56.6 us after iref starts at the slowest crossing of process, supply and temperature (sf, 1.62 V, 70 C). The wait covers that without the controller's settling periods (`make powerup-order`, extracted).
- The detector's output capacitance on iin must lie between 200 and 450 fF (Crep is 300 fF). Over that range the threshold after trim stays within 2.0 nA of its value at 300 fF. From 0 to 600 fF it moves by up to 7.3 nA, both at ff_hot (`make calib-cdet`, extracted, no mismatch).
- iin must reach its new level by the setup time below before start rises. At 400 kHz a step from 0 uA must therefore come within 0.15 us after start falls.

| Input step | Setup time |
|---|---|
| 0 uA to iref + 8 nA | 1.1 us |
| 0.3 uA to iref + 8 nA | 0.9 us |
| 2 uA to iref - 8 nA | 0.8 us |
| steps that stay on one side of iref | 0.6 us or less |

The setup times are the worst of tt, ss_cold and ff_hot at iref 1 uA and 400 kHz (`make input-setup`, doc/results/input_setup.md, extracted, seven votes). Steps made 0.6 us ahead that cross the threshold were decided wrong at all three corners. At the twelve crossings of process, supply and temperature every step was decided right from a lead of 1.1 us, and the step from 0 uA to iref + 8 nA needed more than 1.0 us at four of them, each with fast NMOS at 70 C (`make input-setup-crossings`, doc/results/input_setup_crossings.md, extracted). Setup at 1 MHz and at 0.6 and 1.6 uA was not recorded.

## Power-up

iref must come first, then rst_n, and done follows 58 periods later. A decision is valid from 500 ns after the start rise that follows done.

| Event | 400 kHz | 1 MHz, without mismatch (see below) |
|---|---|---|
| iref present | 0 | 0 |
| rst_n rises, earliest | 80 us | 80 us |
| done rises (58 periods after rst_n) | by 225 us | by 138 us |
| first valid out | by 226.75 us | by 139 us |

`make powerup-order` switched iref (0.6 uA) on 80 us before rst_n rose at sf_low_hot and sf_high_hot, the two crossings at which the gate line settled last, at 400 kHz and at 1 MHz (doc/results/powerup.md, extracted, seven votes). The gate line was within 0.004 mV of its final level at release in every run, and every run decided iref - 8 nA and iref + 8 nA right after done. Three of the four pairs ended on the same code as their twin with iref present from the operating point. At sf_high_hot and 1 MHz the twins ended at +0 and -0, one LSB (2.4 nA) apart. Both decided the sign at code +0, where this crossing's threshold without mismatch lies close to zero (one `signoff sim` of the calib deck in bench/ports.toml at sf_high_hot, 0.6 uA and 400 kHz, extracted, no mismatch, kept as no record, gave -1.81 nA before trim and -0.58 nA after it at code +0), and a gate line within 0.004 mV of its final level moves Mr2 by less than 0.1 nA. We therefore take it as a tie of the sign decision, not a bias that had not settled, although the threshold with cal high at 1 MHz was not measured. On the first core layout the comparator at sf_low_hot and 1 MHz held a low decision for 14 periods after two periods at iref - 8 nA. On the one-row core it decided both levels right in both twins, but these runs had no mismatch. With mismatch a decision at 1 MHz can repeat the previous one (see Operating conditions), so the 1 MHz column gives the timing of the sequence only. With rst_n released 50 us before iref arrives, the calibration ends at a wrong code with done high: +48 at tt, ss_cold and ff_hot without mismatch (`make model-iref-late`, doc/results/model_iref_late.md, extracted).

## Operating conditions and corners

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference current | 0.6 | 1.0 | 1.6 | uA |
| Start rate | | 400 | | kHz |
| Detector capacitance | 200 | 300 | 450 | fF |

The start rate is 400 kHz, and 1 MHz is not a supported rate. At 1 MHz, with mismatch, a decision can repeat the previous one, so that iref plus and minus 8 nA is decided wrong on some parts. Each fall of start kicks the mirror diode nodes with the sign of the decision just made, and the 0.5 us of reset at 1 MHz does not let them recover before the next comparison.

Every simulated figure in this datasheet was recorded with a clean supply, a DC source on vdd. The iin pin sits one PMOS VGS below vdd, so ripple on vdd moves the pin with it and drives the detector's output capacitance, which adds C dV/dt to the input current. The reference side does not see it. Ripple near the start rate or above turns decisions at iref plus and minus 8 nA wrong, so vdd must be kept quiet at the slicer.

The corners are the specification's.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal |
| ss_cold | ss | 1.62 | 0 | high |
| ff_hot | ff | 1.98 | 70 | low |

## Key parameters

Typ is the figure at tt, and min and max span the three corners. Where a row has mismatch samples (20 a corner, at the default seed), min and max are the extremes over every sample at the three corners and typ is left blank. The CI run keeps only the largest trim magnitude of each corner. "CI run" is the run of `.ci/run` on a clean clone of commit 258cdf7, which ran `signoff run` on both configurations. The offset rows come from noiseless transients.

| Parameter | Conditions | Min | Typ | Max | Unit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| Offset after trim | iref 1 uA, 400 kHz, 20 samples | -2.62 | | 4.64 | nA | CI run, calib | extracted |
| Offset after trim (stretch) | iref 1 uA, 1 MHz, 20 samples. From a bisection, which a threshold that depends on the previous decision still passes, so it does not show that decisions at 1 MHz are right | -3.71 | | 4.15 | nA | CI run, calib | extracted |
| Offset before trim | iref 1 uA, 20 samples | -28.1 | | 31.0 | nA | CI run, calib | extracted |
| Offset before trim, sigma | iref 1 uA, 20 samples | 14.1 | 16.0 | 18.5 | nA | CI run, calib | extracted |
| Trim magnitude at the end of the search | iref 1 uA, 20 samples | | | 7 | LSB | CI run, calib | extracted |
| Calibration time, rst_n rising to done | 400 kHz | 58 | 58 | 58 | periods | CI run, calib | extracted |
| Wrong decisions at iref plus and minus 8 nA | iref 0.6, 1.0 and 1.6 uA, no mismatch | 0 | 0 | 0 | | CI run, decide | extracted |
| Bit errors slicing an on-off-keyed input | no mismatch | 0 | 0 | 0 | | CI run, slice | extracted |
| Decision time, start rising to out at half supply | 1 nA overdrive, no mismatch | 74.4 | 87.3 | 90.1 | ns | `make decision-overdrive` | extracted |
| Decision time at the worst crossing (sf, 1.62 V, 70 C) | 1 nA overdrive, no mismatch | | | 99.3 | ns | `make crossings` | extracted |
| Supply current after calibration, analog blocks and interface cells, without the controller | 400 kHz, iref 1 uA, no mismatch | 5.10 | 5.16 | 5.35 | uA | `make supply-rate` | extracted |
| Supply current of the controller after done | 400 kHz, typical Liberty | | 0.30 | | uA | `make flow-power` | routed layout |
| Input-referred noise, S-curve estimate | iref 1 uA, 400 kHz, no mismatch | 2.23 | 2.26 | 2.46 | nA rms | `make scurve` | extracted |
| Input-referred noise, .noise estimate | iref 1 uA, no mismatch | 2.79 | 2.79 | 3.27 | nA rms | `make noise-records` | extracted |
| Core area, bounding box | quell_core only | | 1334 | | um2 | CI run, quell_core lvs | layout |
| Model threshold less the transistors' threshold after calibration | iref 1 uA, 5 samples a corner | 0.14 | | 0.87 | nA | CI run, model | extracted and model |
| Model's calibration comparisons decided otherwise, largest margin | iref 1 uA, 5 samples a corner | 0 | | 1.46 | nA | CI run, model | extracted and model |
| Failures of the controller's bench around the model | 42 cases | | 0 | | | CI run, logic | logic |
| Controller's worst slack, 5 % derate | 400 kHz, slow and fast Liberty | 0.259 | | 0.810 | ns | CI run, flow | routed layout |
| Controller's routing and DRC violations | | | 0 | | | CI run, flow | routed layout |

The CI run gave the same decision time at ss_cold (90.1 ns in the slicer configuration, 90.0 ns in quell_core's) and the same supply current at tt (5.16 uA) as the records. With the controller's 0.30 uA the whole slicer draws about 5.46 uA at tt and 400 kHz, against the specification's limit of 16 uA.

![Offset before and after trim](plots/offset_trim.png)

## Calibration

The controller, quell_sar, works on the falling edges of start. While rst_n is low the slicer runs untrimmed at code +0 with the half-LSB cell off. The trim LSB is iref/250 (4 nA at 1 uA) and full scale is 63 LSB. A set bit sinks its cells from ref when the sign is 0, which raises the threshold, and from in when the sign is 1, which lowers it.

| Falling edge after rst_n rises | cal | Step |
|---|---|---|
| 1 and 2 | 0 | release of rst_n synchronised |
| 3 | 1 | changeover closed, input tied to Mr2 |
| 4 to 7 | 1 | settling |
| 8 to 14 | 1 | sign, decided at code +0 |
| 15 to 56 | 1 | magnitude bits 5 to 0, MSB first, seven edges each |
| 56 | 1 to 0 | last bit decided, final code and half-LSB cell applied, input released |
| 57 and 58 | 0 | done rises on edge 58, code held until rst_n falls |

Each decision is the majority of seven comparisons, because the sampled reset noise can flip a single comparison near the threshold. Seven is the fewest that keeps the offset's 99.9 % point within 8 nA in a model record with the comparator's measured noise on every comparison (see Noise). A trial bit is kept while the comparator still decides as it did at code +0. The search alone truncates, so the half-LSB cell on the sign's side centres the residual within half an LSB. Done rises in period 58 at every corner against the specification's limit of 80 (CI run, calib, extracted). A new pulse on rst_n clears the code and calibrates again.

The calibration trims the offset at its own temperature and supply. Held afterwards, the threshold moves as below over 20 mismatch samples at tt, calibrated at 27 C and 1.8 V (`make drift`, doc/results/drift.md, extracted, seven votes). The temperature part follows the trim code, because the code's current and the offset that it cancels drift differently.

| Held at | Change at code 0 (nA) | Slope (nA per LSB of code) | Range over the samples (nA) |
|---|---|---|---|
| 0 C, 1.8 V | -0.87 | -0.268 | -2.78 to 0.55 |
| 70 C, 1.8 V | 1.30 | 0.338 | -0.69 to 4.01 |
| 27 C, 1.62 V | 1.04 | -0.093 | -0.73 to 2.01 |
| 27 C, 1.98 V | -2.04 | 0.087 | -3.41 to -1.21 |

The largest held threshold was 7.65 nA from iref (sample 12, code +7.5, held at 70 C). Drift at the other corners and with temperature and supply changed together was not recorded.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so both figures below are estimates.

- The S-curve figure comes from transient runs of the comparator in which every core device that makes noise carries a seeded noise current source, sized from .noise of a replica biased at that device's operating point, and the reference path adds a white current sized from .noise of quell_refbias. The sigma is a probit fit to the fraction of ones against the overdrive, over 2100 decisions a corner (`make scurve`, extracted). It holds thermal noise only.
- The .noise figure is the output noise between vin and vref at the balanced latch point, integrated from 1 kHz to 1/(2 t_split) and referred to the input through the gain at 1 kHz. It includes flicker noise and the reference path (`make noise-records`, extracted). The sampled noise of the reset switches is the separate kT/C term.

| Corner | S-curve sigma (nA) | .noise, in_rms (nA) | .noise, kT/C (nA) | .noise, total (nA) |
|---|---|---|---|---|
| tt | 2.26 ± 0.10 | 2.79 | 1.39 | 3.12 |
| ss_cold | 2.46 ± 0.09 | 2.79 | 1.30 | 3.08 |
| ff_hot | 2.23 ± 0.09 | 3.27 | 1.64 | 3.66 |

The S-curve sigma is above the aim of 2 nA at every corner. The offset after trim in the key parameters comes from noiseless transients, so it does not contain this noise. Its linear budget (doc/budget.rst) carries 3.4 nA of noise with seven votes and sums to 14.75 nA against the specification's 12 nA, although the worst cases of its terms do not coincide.

The calibration itself was run with this noise in the model (`make noise-votes`, doc/results/noise_votes.md). Each corner's block statistics come from four model-bench runs on the extracted core, and 5000 parameter sets drawn from them calibrate with the corner's S-curve sigma on every comparison. With seven votes a decision the 99.9 % point of the offset after calibration is 6.75, 7.75 and 8.00 nA at tt, ss_cold and ff_hot, and no calibration ended beyond 12 nA.

The noiseless rows do not show wrong decisions in use. The chance that one comparison at iref plus or minus the overdrive is decided wrong follows from the same sigma and the recorded offsets (model, seven votes, doc/results/noise_votes.md). The mean is over both input signs and the 5000 offsets. The last column puts the threshold at the 99.9 % point, on the input's side.

| Overdrive (nA) | tt, no offset | tt, mean | ss_cold, mean | ff_hot, mean | Worst corner at the 99.9 % offset |
|---|---|---|---|---|---|
| 1 | 3.3e-01 | 3.8e-01 | 3.8e-01 | 3.9e-01 | 1.0 |
| 2 | 1.9e-01 | 2.7e-01 | 2.8e-01 | 2.9e-01 | 1.0 |
| 4 | 3.8e-02 | 1.1e-01 | 1.2e-01 | 1.3e-01 | 9.6e-01 |
| 8 | 2.0e-04 | 5.9e-03 | 9.3e-03 | 1.1e-02 | 5.0e-01 |
| 12 | 5.5e-08 | 6.4e-05 | 1.9e-04 | 2.2e-04 | 4.2e-02 |
| 16 | 7.2e-13 | 8.6e-08 | 7.4e-07 | 5.4e-07 | 4.0e-04 |

At 8 nA, the overdrive of the decide row, a chip whose threshold lies at the 99.9 % point decides one comparison in two wrong, and the mean chip about one in a hundred.

## Decision time against overdrive

The decision bench finds the untrimmed threshold of quell_core with quell_outlatch and the kit's output buffer and load, then steps the input from 20 nA on one side of it to the overdrive on the other, both ways, and times start rising to out at half supply. The slower of the two directions is given (`make decision-overdrive`, extracted, no mismatch). The times are good to about 1 ns, which we take to be the bench's time step.

| Overdrive (nA) | tt (ns) | ss_cold (ns) | ff_hot (ns) |
|---|---|---|---|
| 0.5 | 96.3 | 98.1 | 82.4 |
| 1 | 87.3 | 90.1 | 74.4 |
| 2 | 79.3 | 82.1 | 67.4 |
| 4 | 71.3 | 75.1 | 60.4 |
| 8 | 63.3 | 67.1 | 53.4 |
| 16 | 55.3 | 60.1 | 47.4 |
| 32 | 47.3 | 53.1 | 40.4 |
| 64 | 40.2 | 46.1 | 34.4 |

Each doubling of the overdrive takes 6 to 9 ns off the decision time, as expected of a regenerative latch. Even at 0.5 nA the decision comes within 100 ns, well inside the 500 ns after which out is specified valid.

![Decision time against overdrive](plots/decision_overdrive.png)

## Supply current against start rate

The supply current is the mean of i(vdd) over eight start periods after done, for the whole circuit at iref 1 uA with the input at iref (`make supply-rate`, power bench, extracted, no mismatch). Md draws its current from the iref pin, not from vdd. The controller runs in d_cosim and draws nothing from vdd in these runs, so its share is not included in the table.

| Start rate (kHz) | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|
| 100 | 4.94 | 4.91 | 5.04 |
| 200 | 5.01 | 4.97 | 5.14 |
| 400 | 5.16 | 5.10 | 5.35 |
| 1000 | 5.56 | 5.46 | 5.85 |

From 100 kHz to 1 MHz the current rises by 0.55 to 0.81 uA.

The controller's share comes from OpenSTA's power report on the routed controller with its extracted parasitics, at the typical Liberty corner and 400 kHz (`make flow-power`). Once done is set it draws 0.30 uA, most of it in the clock pins of its flip-flops, and 0.38 uA while it calibrates. With it the whole slicer draws about 5.46 uA at tt and 400 kHz, against the specification's limit of 16 uA. The report was made at 400 kHz only, so the other rates carry no controller share.

![Supply current against start rate](plots/supply_rate.png)

## Area and layout

quell_core is drawn in Magic (doc/layout.rst). Its bounding box is 87.2 um by 15.3 um (1334 um2). Each mirror lies in its own half of one row, with its two outputs one column either side of its own diode, a dummy at each end of the row and every unit at the same distance from the well edges, so a linear gradient leaves each mirror's ratio unchanged. The latch, the start switches and the reset switches are placed as mirror images about the vertical axis. vin and vref couple to each supply, to start, and to in and ref together within 0.017 fF of each other (`make core-balance`), and the extracted threshold without mismatch lies 0.50 nA from the schematic's at tt, ss_cold and ff_hot (`make core-threshold`). The threshold moves about 20 nA for each fF of imbalance on vin or vref and 80 nA for each fF between start and vref (`make core-coupling`), so every block that touches vin and vref must keep their loads equal within 0.02 fF. The controller, placed and routed with sky130_fd_sc_hd, takes a die of 67.0 um by 67.0 um (4489 um2) with 1465 um2 of cells (`make flow-power`). quell_outlatch, quell_refbias, quell_trimdac and quell_calsw have no layout yet, so the area of the whole slicer is not known.

![Layout of quell_core](quell_core_layout.png)

## Model and its agreement with the transistors

model/quell_slicer_model.sv is a real-number SystemVerilog model of the slicer for chip simulations. Its ports are those of the slicer without the supplies, with iin and iref as currents in amperes and idd, the supply current, as an output. It instantiates quell_sar itself, so a calibration in the model runs the controller's own RTL.

### Equations

The comparator compares the currents at its two ports. With the trim code (sign s, magnitude bits b5 to b0, half cell h) the port currents are

- I_in = (cal ? G_copy I_bias : Iin + I_leak) + s (sum of b_k g_in,k + h g_in,h) I_bias
- I_ref = G_ref I_bias + (1 - s) (sum of b_k g_ref,k + h g_ref,h) I_bias

The mirrors and the DAC carry I_bias, the current that the gate line of Md has reached. After Iref steps up from nothing, I_bias stays at zero until the pin has delivered Q_dead, then settles on Iref with the time constant Q_bias / Iref. A model that starts with Iref present starts settled.

Each diode node follows its port current with one time constant, I_seen(t) = I + (I_seen(t0) - I) exp(-(t - t0)/tau_node). A falling current is slower once it is small, because the diode alone recharges its gate and its gm falls with its current. The model then takes the slower of that law and the weak-inversion one, 1/I_seen(t) = 1/I + (1/I_seen(t0) - 1/I) exp(-I (t - t0)/Q_diode), which becomes 1/I_seen(t0) + (t - t0)/Q_diode where the port current falls to zero. Near 1 uA, Q_diode / I is shorter than tau_node, so the second law changes nothing in use. At each rising edge of start the model takes

- D = I_in,seen - ((1 + e_mirror) I_ref,seen + I_os min(1, I_bias / Iref)) (+ a Gaussian noise sample of sigma NOISE, off by default)

and sets out to D > 0 after t_d = t_1nA - tau_reg ln(|D| / 1 nA), unless start falls first, in which case out keeps its value. In use (cal low) the threshold in terms of the detector current is therefore

- Iin,threshold = (1 + e_mirror) I_ref + I_os - I_leak - s (sum of b_k g_in,k + h g_in,h) I_bias

The latch offset is scaled by the fraction of Iref that the bias has reached. Its systematic part comes from load and coupling imbalance on vin and vref (see Area and layout) and its random part from threshold mismatch in the latch. Both act against the mirror currents, so referred to the input they shrink while the gate line charges. Once the bias has settled the offset keeps its measured value at any Iref, as before. How it changes with Iref itself was not measured on the transistors, because every run calibrates at its own Iref. With no bias and no current at either port the leakage of the changeover and the DAC decides, and out is set to z_0 at sign 0 or z_1 at sign 1, after t_1nA.

The supply current is idd = Iin + G_static Iref + Q_decision f_start + I_controller f_start / 400 kHz, with f_start taken from the last start period.

### Parameters

The model bench (`scripts/model_bench.py`, the command bench `model`) measures every parameter but the controller's current in four block runs at the corner and seed of the run: bench/model_blocks.sp for the currents and thresholds and bench/model_delay.sp for the delay, both of the whole slicer, bench/model_bias.sp, which steps iref from nothing with start held low, and bench/model_zero.sp, which holds iref at zero. A bench sequencer in d_cosim takes the place of the controller, and zero-volt meters sit on the core's two ports and the DAC's two outputs. The means and sigmas below are over the 20 runs of `make model-records` at tt (extracted core).

| Parameter | Symbol | Measured from | Mean | Sigma |
|---|---|---|---|---|
| REFERENCE_GAIN | G_ref | ref port at code +0, over iref | 0.99965 | 0.00111 |
| COPY_GAIN | G_copy | input port with cal high, over iref | 0.99963 | 0.00107 |
| INPUT_LEAK | I_leak | input port less the delivered iin at code +0 | -0.68 nA | 0.72 nA |
| REF_BIT0 to REF_BIT5 | g_ref,k | DAC meter on ref with each bit alone, sign 0 | 0.00409 to 0.1292 | 0.00021 to 0.0029 |
| IN_BIT0 to IN_BIT5 | g_in,k | DAC meter on in with each bit alone, sign 1 | 0.00410 to 0.1292 | 0.00020 to 0.0030 |
| REF_HALF, IN_HALF | g_ref,h, g_in,h | the half cell alone on either side | 0.00231, 0.00216 | 0.00016, 0.00009 |
| MIRROR_ERROR | e_mirror | thresholds searched at code +0 and +32, against the ref port's step | 0.0035 | 0.0086 |
| LATCH_OFFSET | I_os | threshold at code +0 less (1 + e_mirror) I_ref | -5.4 nA | 8.7 nA |
| NODE_TAU | tau_node | 3 dB point of the input pin's impedance (.ac) | 143.5 ns | 0.1 ns |
| DECIDE_DELAY | t_1nA | start rising to out after steps to 4 and 16 nA above the threshold (bench/model_delay.sp, 1 ns steps), extrapolated to 1 nA | 86.3 ns | 4.5 ns |
| REGENERATION_TAU | tau_reg | the same two steps | 11.3 ns | 1.4 ns |
| STATIC_GAIN | G_static | supply current late in start low, less Iin, over iref | 2.850 | 0.012 |
| DECISION_CHARGE | Q_decision | supply current over a period less the static part, over f_start | 3.19 pC | 0.04 pC |
| BIAS_DEAD_CHARGE | Q_dead | charge delivered by iref when the input port reaches 1 % of its final current (bench/model_bias.sp) | 14.60 pC | 0.05 pC |
| BIAS_CHARGE | Q_bias | the same run, from the 1 % and 0.1 % points | 3.513 pC | 0.008 pC |
| DIODE_CHARGE | Q_diode | input port current times the time since cal rose, 3 periods after cal rises from the detector's 1 uA with iref held at zero (bench/model_zero.sp) | 24.0 fC | 0.3 fC |
| ZERO_DECISION_SIGN0, ZERO_DECISION_SIGN1 | z_0, z_1 | majority of three comparisons at code +0 and at code -0, with iref held at zero and cal high from the operating point (bench/model_zero.sp) | 1 in 8 and in 10 of the 20 runs | |
| CONTROLLER_CURRENT | I_controller | the flow's power report after done (`make flow-power`) | 0.30 uA | |

The threshold searches read the delivered iin, and the port currents come from settled windows, because the port meters also carry the latch's kickback whenever a decision differs from the one before. The delay comes from a short run of its own with 1 ns steps, because the 25 ns steps of the block run shorten the regeneration by a third (doc/failures.rst, "Decision time and the time step"). It is measured at 4 nA, not 1 nA, because after a low decision the threshold can sit up to about 1 nA above the one that a bisection finds. For design, the decision bench's figures above remain the reference.

### Agreement

The same model bench runs the calib deck on the transistors at the same corner and seed, with every comparison printed. The model then replays the transistors' controller outputs period by period (bench/model_tb.sv, Icarus) and gives two figures.

- threshold_error_na is the model's threshold at the transistors' final code, found by the calib bench's trimmed search, less the transistors' threshold (row model_threshold, the specification's 3 nA).
- calibration_error_na is the largest margin of a comparison with cal high that the model decides otherwise than the transistors, and 0 when every decision agrees (our own rows model_calibration and model_calibration_ff_hot, at most 3 nA). With cal high the search current never reaches the comparator, so this path cannot be searched.

Both runs search the untrimmed threshold first, and the bench stops if the two differ by more than 1 nA, where another mismatch draw would move it by tens of nA, so the parameter runs and the transistor run see the same draw.

| Corner | Samples | threshold_error_na | calibration_error_na | Largest raw-threshold difference between the runs |
|---|---|---|---|---|
| tt | 5 | 0.14 to 0.62 nA | 0 to 0.36 nA | 0.19 nA |
| ss_cold | 5 | 0.15 to 0.41 nA | 0 | 0.55 nA |
| ff_hot | 5 | 0.31 to 0.87 nA | 0 to 1.46 nA | 0.09 nA |
| ff_hot, no mismatch | 1 | 0.84 nA | 0 | 0.34 nA |

These come from the CI run (model bench, extracted core, model_threshold met against the specification's 3 nA). At ff_hot sample 2 the untrimmed threshold lies within 0.1 nA of zero, and the model decided the sign the other way, with a margin of 1.46 nA. Compared at the transistors' code the thresholds still agree within 0.34 nA.

With the planted fault replica_cap_on_dummy (Crep on the dummy node, so calibration sees 300 fF less on `in` than use), the run without mismatch at ff_hot gave calibration_error_na = 7.27 nA: the transistors decided 0 on all nine comparisons at code +0 where the model decides 1 with 7.27 nA to spare. At tt the same fault changed no decision in two samples, because the detector's capacitance moves the calibration least there. threshold_error_na cannot see this fault, since it compares at the transistors' own code.

The model's bias settling and its decisions with no bias were compared with the transistors with rst_n released 50 us before iref arrives (`make model-iref-late`, doc/results/model_iref_late.md, extracted core and schematic blocks, no mismatch, seven votes). At tt, ss_cold and ff_hot the model ends at the transistors' code (+48 at each corner) and decides every comparison with cal high as they do.

While rst_n is low, cal is low and the detector's iin flows through the input diode. When cal rises with no bias, Mr2 carries nothing and the diode alone recharges its gate, so the input port's current decays as 1/t below threshold, and the reference port carries only leakage. At ss_cold it was 9.4 nA one period after cal rose and 0.48 nA thirteen periods after (a longer run of bench/model_zero.sp outside CI). The transistors therefore decide 1 at every corner and code until the bias arrives. With both ports at their own leakage from the operating point, the decision depends on the sign and the corner: code +0 decides 0 and code -0 decides 1 at tt and ss_cold, and both decide 1 at ff_hot, where the input port's leakage alone is about 4.5 nA (the same runs). With the planted fault replica_cap_on_dummy the port reaches that floor within a period at ff_hot, so DIODE_CHARGE is taken from one window, 3 periods after cal rises. Before the latch offset faded with the bias, the model kept its full offset of +7.2 nA with no bias at ss_cold and ended at -56 against the transistors' +56 (first core layout, five votes).

### Records from the model

These come from the 20 model-bench runs at tt of `make model-records` (one-row core, seven votes), then from the model.

- Threshold against trim code, all 128 codes with the half cell on, parameters of tt sample 1 (doc/results/model_trim_codes.md). The steps between adjacent levels are 1.25 to 5.25 nA, against 4 nA nominal. The smallest are the carries from -16 to -15 and from -48 to -47, and the largest is the carry from +31 to +32.
- Offset after calibration over 1,000 parameter sets drawn from the block statistics of the 20 runs (doc/results/model_draws.md): 100.0 % within 12 nA, mean 0.65 nA, sigma 1.76 nA, extremes -6.50 and 6.25 nA, no search at a code extreme. The draws are independent, so the correlation between e_mirror and I_os is lost, and the decisions with no bias keep the model's defaults.
- Residual after calibration against iref from 0.6 to 1.6 uA for each of the 20 parameter sets (doc/results/model_iref.md): at most 5.25 nA in magnitude, at 1.6 uA, where half an LSB is 3.2 nA. The latch offset, the leak and the time constants are held at their 1 uA values, since how they change with iref was not measured.

![Threshold against trim code](plots/trim_threshold.png)
