Design failures
===============

Each failure that we met while building the first cut, with its cause and
the fix. Figures are from the schematic netlists unless a note says otherwise.

PMOS mirrors without headroom
-----------------------------

A pfet_01v8 diode of W=2 L=8 needed 1.48 V of VSG at 1.6 uA, ss, 0 C, and a
wide W=20 L=1 device still 1.06 V. At 1.62 V that leaves 0.14 to 0.56 V for
the cascoded NMOS sinks under ``in`` and ``ref``, which need about 0.5 V.
The cause is the threshold of pfet_01v8, near 1 V at the slow corner and
cold.

Fix: the mirror units and the dummy diode are pfet_01v8_lvt, W=4 L=8, which
needs 0.94 V at the same point and leaves 0.68 V. Its mismatch coefficient is
twice that of pfet_01v8 (10.9 against 5.86 mV um), so the unit is kept at
32 um2 and the raw offset sigma came out at 16.5 nA over 20 samples at tt
(decision bench, schematic).

Comparisons in ngspice control scripts
--------------------------------------

The first slice run at tt reported 16 bit errors out of 16, and calib printed
1.8 for a flag. In an ngspice control line, ``>`` and ``<`` redirect output
to a file, so ``let decided = out > half_vdd`` wrote a file called
``half_vdd`` and left ``decided`` equal to the output voltage.

Fix: every comparison in the decks uses ``gt``, ``lt`` and ``ne``.

Vectors lost between analyses
-----------------------------

The first power run printed no figure. Vectors made by ``let`` after ``op``
belong to the op plot and are not found once ``tran`` has made its own plot,
so the measurement windows had no bounds.

Fix: the values that the measurements need are kept with ``set`` before the
transient and read back after it.

Transient step
--------------

The first power run took 181 s of CPU for 60 start periods. With a step of
2 ns and no maximum given, ngspice caps the step at 2 ns, which means at
least 75,000 points at 400 kHz.

Fix: a maximum step of 10 ns, which the truncation-error control shortens at
every edge. The same run then took 71 s and gave the same supply current.
Later the calib bench at 77 periods still took 98 s a run, over its CPU share
once the five-vote calibration had lengthened it. A maximum step of 25 ns took
71 s and moved the nominal tt offsets by 0.04 nA (raw -3.07 against -3.10 nA,
trimmed -0.34 against -0.30 nA), well inside the searcher's 0.25 nA step, and
50 ns saved only 4 s more. Every whole-circuit deck now uses 25 ns.

Two d_cosim libraries in one deck
---------------------------------

The calib bench runs the controller and the bench-side sequencer as two
Verilator libraries. ngspice 45 stopped with "Duplicate value 1 in
cm_irreversible()" and then crashed, because both instances declared the same
irreversible value. With that mended, the controller ran the sequencer's code
(done rose before rst_n): ngspice opens the libraries with global symbols, and
both contain a model class of the same name.

Fix: the two models declare ``irreversible=1`` and ``irreversible=2``, and
``mk/logic.mk`` links each library again from vlnggen's objects with
``-Wl,-Bsymbolic``. A library is still instanced only once a deck, because the
cosimulation shim keeps its output state in static storage.

vlnggen and SystemVerilog sources
---------------------------------

``ngspice vlnggen`` takes the library's name from a ``.v`` source only. Given
``.sv`` files it wrote a library called ``.so``.

Fix: each library is built in a scratch folder of its own and linked to
``build/cosim/NAME.so`` by the make rule.

State encoding of the controller
--------------------------------

Yosys recoded the controller's state machine into a falling-edge flop with an
asynchronous set, which sky130_fd_sc_hd does not have.

Fix: the state register keeps binary encoding (``fsm_encoding = "none"``),
so every flop is cleared by reset and maps to dfrtn.

First decision after the operating point
----------------------------------------

At ss_cold with 1.6 uA and at ff_hot with 0.6 uA, the decision bench decided
wrongly at 1 nA from a threshold that it had just found. The first comparison
after the operating point lies up to 1.5 nA away from the threshold of a
comparator that is already running. Two-period runs gave the same threshold
within 0.1 nA whatever the previous decision was, so this is not hysteresis.

Fix: each run of the decision bench compares twice and keeps the second
decision. The whole-circuit benches decide only after many periods.

Delivered current read from a point
-----------------------------------

A point sample of the zero-volt meter in series with a Norton source picked up
the ringing of the Norton capacitor under trapezoidal integration, about
plus or minus 2.7 nA.

Fix: every bench averages the delivered current over whole start periods, or
over a quiet window before start rises.

Norton source set from a stale pin voltage
------------------------------------------

The decision bench first corrected its reference source with the pin voltage
of an operating point at 1 uA, which left 1.3 nA of error at 0.6 and 1.6 uA.

Fix: every bench takes the pin voltage from an operating point at its own
target current. ``tests/scripts/test_norton.py`` checks the correction of
each whole-circuit bench against pins held at known voltages.

Gate line of Md slower than planned
-----------------------------------

The plan allowed 10 us for the Md gate line and asked for rst_n to wait 20 us
after iref. The bias bench (``make bias-dc``) showed Mr2 within 1 % of its
final current 43 us after a 0.6 uA step, and within 0.1 % after 52 us, at
every corner. The cause is the gate area on the line: Md, Mr1 and Mr2 are each
3 x 6 units of W=3 L=20 for matching, plus the cascode bias, about 30 pF that
0.6 uA slews through roughly 0.85 V.

Fix: the port rule now asks for 50 us, which together with the six periods of
synchronising and settling puts the first comparison 65 us after iref. We kept
the gate area, because Mr2 against Md sets the offset after trim.

Kickback in the delivered current meters
----------------------------------------

The first decide runs at every corner printed delivered differences of +7.6
to +7.9 nA for the positive steps but only -5.9 to -6.8 nA for the negative
ones, although the Norton sources stepped by 8 nA either side. The meters
sat between the pin and the source's capacitance, so they also read the
charge that the latch kicks back into that capacitance at each decision.
Its sign follows the decision, and decide averages over windows of about one
period, so the average leaned towards the side that was decided. The
decisions themselves were right (0 wrong at all corners and all three iref).

We first moved decide's window to the reset phase before each compare. That
cut the error in decide, but the same window in calib moved the trimmed
offset at tt by 4 nA (1 MHz worst -9.9 nA): the reset phase holds the
recovery from the kick, so it is no cleaner than the whole period. We
dropped that change.

Fix: in every whole-circuit bench and in ``decision`` the meters sit between
the resistive part of each source and its capacitance, so they read only the
source's own current. decide then prints +8.10, -7.86, +8.11 and -7.86 nA at
tt, iref 1 uA; the 0.12 nA that is left in common is the Norton correction
taken at the operating point (signoff sim decide at tt, schematic). calib at
tt and 400 kHz moved by less than 0.1 nA at its extremes, because its
windows are whole periods. At 1 MHz the low end moved by 0.9 nA (-2.52 to
-1.62 nA): the same kick in a window of 1 us weighs 2.5 times as much.

Controller fault that main_function_tt does not see
---------------------------------------------------

The first whole CI run on this design failed its fault check: with the keep
rule inverted for sign 1, main_function_tt still counted 0 bit errors. At tt
the raw offset is -2.6 nA, the calibration decides sign 0, and the faulty
line is never reached.

Fix: none in the design, because the design was right and the row could not
see the slip. The fault was first kept as a listed miss. Once the core was
drawn, the extracted core's raw offset at tt came out positive and
main_function_tt caught it. Since the controller's self-checking bench
around the model exists, the fault is aimed at its row, logic_bench, which
runs offsets of both signs (27 of 42 cases failed on the patch in the CI run
of commit d78e126). The controller test in ``tests/logic`` fails on the same
patch too.

Threshold after trim following the detector's capacitance
---------------------------------------------------------

The record of calib against the detector's capacitance printed +7.39 nA at
ff_hot with no detector capacitance and -6.57 nA with 600 fF (raw offsets
+0.94 and -12.77 nA), where 300 fF gives about -1 nA. The cause is the kick
at each start rise. vin and vref fall from vdd, and the channel and
gate-drain charge of the mirror outputs pulls both diode nodes down by about
20 mV. Each node recovers with its own capacitance over gm, about 0.8 pF of
gates plus what hangs on the pin, and the part not yet recovered at the
decision is a current error. Calibration sees Crep on ``in``, use sees the
detector, so any difference between them is left after the trim.

We tried a 1 pF MIM capacitor from each diode node to vdd in quell_calsw, so
that the fixed part dominates. The same two runs then gave +2.15 and
+0.41 nA, with the raw offset at 0.16 nA in both (signoff sim of calib at
ff_hot, schematic netlists), and the record on the extracted core stayed
within 0.75 nA from 0 to 600 fF at every corner. But calib at the 1 MHz
stretch rate then ended 16 to 24 nA off in 5 of 10 samples at ff_hot, where
the same samples without the capacitors lay within 2.2 nA (signoff sim of
calib at ff_hot, fstart 1 MHz, 10 samples, extracted core). A step probe
showed the node's time constant at about 0.3 us with the capacitors. We take
the cause to be the kick of each decision, which still lingers on the node
at the next decision 1 us later, so that the threshold follows the pattern of
recent decisions, and that pattern differs between the controller's votes and
the search that follows. We have not isolated this in a run.

Fix: none in the circuit. We took the capacitors out again, and the README's
port table bounds the detector's capacitance, with the offset after trim
recorded at six values from 0 to 600 fF at every corner (``make
calib-cdet``). A cure without a slower node would cut the kick itself, for
example by keeping the mirror outputs out of triode during reset, which
changes the drawn core.

Start coupling unequal in the first core layout
-----------------------------------------------

The first layout gave each latch node its own metal2 track (vref, start and
vin from the bottom up). Start then coupled 1.855 fF to vref and 1.726 fF to
vin, and the extracted core's threshold at ss_cold was 11.1 nA, against
-0.13 nA on the schematic (decision bench, no mismatch).

Fix: vin and vref change tracks on the axis, so both run half their length
on each track beside the same neighbours. Start couples 1.399 and 1.405 fF
and the threshold is 2.1 nA. The remaining part is systematic and the trim
removes it.

Metal3 notches at the latch crossover
-------------------------------------

The crossover was first drawn with 0.3 um metal3 wires between via pads,
which left notches narrower than the spacing rule: 8 errors in Magic (met3.2)
and 2 in the kit's KLayout deck (m3.2).

Fix: the crossover is drawn as rectangles as wide as the pads. Both decks
report no errors.

Noise times scrambled in the S-curve bench
------------------------------------------

The first S-curves gave sigma of 3.3 to 5.2 nA, and halving the noise time
step raised it by half. Two faults in the bench caused it. ngspice expands
``$&vector`` with six significant digits, which moved the absolute times of
the noise points late in a run. And a PWL source gets no further breakpoints
once its last point has passed, which ``alter`` does not reset.

Fix: the bench writes its vectors straight into the sources with
``alter @dev[pwl]``, and each noise window ends with a closing point beyond
the next rewrite. A probe circuit then matched theory within 3 % at time
steps of 1, 0.5 and 0.25 ns, and the S-curve at tt gave 2.42 nA at 1 ns and
2.37 nA at 0.5 ns.

Extracted core latching in the noise operating point
----------------------------------------------------

On the extracted core the noise bench stopped with the latch away from its
balanced point, because the drawn core is not exactly symmetric and the
operating point with start high regenerates.

Fix: the noise and S-curve benches hold vin and vref together at DC with a
1e12 H inductor, which is open in the transient and from 1 kHz up.

Layout rebuilt during the crossings run
---------------------------------------

The first ``make crossings`` read four different extracted netlists, because
the core's layout was rebuilt while it ran.

Fix: the target copies the GDS once and points every run at that copy, and
the record lists the digest of the extracted netlist that each run used.

Port meters read the latch's kickback
-------------------------------------

The first model bench took the threshold from the core's port meters while
the searches parked on it. At tt, sample 1, that gave a mirror error of
-7.8 % and a latch offset of +86 nA, which cancelled at 1 uA but would have
scaled every reference-side DAC step by 0.92. A parked level is held one
period after a bisection step whose decision may differ, and the charge that
the latch kicks into the diode nodes at a changed decision passes through the
port meters, so their one-period averages were 2 to 5 nA off.

Fix: the searches give the threshold as the delivered iin, whose meter sits
between the Norton resistor and its capacitor, and the port currents come
from the settled windows at the same codes (two periods at one setting,
measured in the second). The same sample then gave +0.17 % and -0.5 nA.

Calibrations that end one LSB apart
-----------------------------------

At ss_cold, sample 1, the model's calibration ended at sign 1, magnitude 0
and the transistors' at sign 1, magnitude 1, so the thresholds after
calibration differed by 3.18 nA although the model put the threshold at the
transistors' code within 0.58 nA. The model's bit-0 trial came within
0.39 nA of its threshold, and the two transistor runs of that sample (block
run and calibration run) put the untrimmed threshold 0.45 nA apart. A
calibration that close to a code boundary can end on either side in two runs
of the same circuit.

Fix: the model bench records the smallest margin of the model's calibration
comparisons. When it is below 1 nA, the largest difference of one threshold
between the two transistor runs of a sample in our first 15 runs (0.76 nA),
and the transistors ended one LSB away, the model is judged at the
transistors' code, with the same trimmed search. Any other difference of code
is compared as it is, so a fault in the calibration path that moves the
transistors' code further still shows.

Decision time and the time step
-------------------------------

The first model bench took the decision delay from its block run, whose
transient allows steps of up to 25 ns like every whole-circuit bench. It gave
66 ns at 1 nA at tt, against 87.3 ns from the decision bench. The decision
bench itself gave 51.5 ns with a 25 ns step, 87.3 ns with 1 ns and 87.4 ns
with 0.2 ns, so the coarse step shortens the regeneration by a third. The
thresholds do not follow it: the calib bench at tt without mismatch gave an
offset after trim of -0.6284 nA with 25 ns steps and -0.6281 nA with 2 ns.

Fix: the model bench measures the delay in a short run of its own
(bench/model_delay.sp, 1 ns steps) at the threshold that its block run found.
The whole-circuit benches kept 25 ns, because they judge decisions and
thresholds, not times. At 400 kHz they now take steps of up to 100 ns, which
left calib's offsets at tt and decide's delivered currents unchanged to
0.003 nA (bench/drive.sp).

Mirror diodes off their outputs' centroid
-----------------------------------------

The first core layout had two mirror rows, each diode on the axis and its
outputs on a diagonal, so each diode lay 2.7 um from its outputs' centroid,
the two mirrors in opposite directions. With 1 mV more on the top row's
units in the extracted netlist, the threshold at ss_cold moved from +2.1 to
+9.6 nA. Only the top row lay 1.62 um from the well edge.

Fix: one row of eight units, each mirror's outputs one column either side of
its own diode, dummies at both ends, and every unit at the same distance from
the well edges. The first attempt at the row put the drop from MPIN2's drain
0.3 um from the tail drop of the left reset switch, so each half of the row
is moved 3 um out from the axis.

Supply coupling of the stacked crossover
----------------------------------------

With vin in metal3 over vref in metal1 at the crossover, vref had 0.113 fF
more to vss and 0.040 fF more to vdd, about +3 nA at ss_cold. Redrawn with
vin lifted to metal3 only where it crossed vref in metal2, vin had 0.045 fF
more to vss instead.

Fix: the two paths are mirror images in metal2, vref is drawn in metal3
through the whole change, and vin carries a metal3 strip over its riser. The
terms agree within 0.017 fF (``make core-balance``), and the extracted
threshold is within 0.50 nA of the schematic's at every corner.

Power-up wait against the slowest crossing
------------------------------------------

The port rule asked for rst_n to stay low until iref had been present for
50 us, and counted on the two synchronising and four settling periods before
the first comparison. At the crossings (``make crossings``) the gate line of
Md reached 0.1 % at 0.6 uA only 56.6 us after iref started (sf_low_hot). At
the 1 MHz stretch rate those six periods last 6 us, so the first sign vote
could come before the line had settled.

Fix: the rule asks for 80 us, which covers the slowest crossing by 23 us
without the controller's periods. ``make powerup-order`` switches iref on
80 us before rst_n rises at sf_low_hot and sf_high_hot, at 400 kHz and 1 MHz,
and every run ends with the same code as its twin in which iref is present
from the operating point (doc/results/powerup.md, extracted core). We kept
the controller and the bias as they are.

Input setup time stated without a run
-------------------------------------

The port table asked for iin to be stable 0.5 us before start rises. Steps
to 8 nA beyond the reference from the other side of it, made 0.6 us before
start rises at 400 kHz and iref 1 uA, were decided wrong at tt, ss_cold and
ff_hot. Only steps that cross the threshold failed, and the further their
starting level lay from iref, the longer they needed. Steps that stayed on
one side were decided right at every lead that was run.

Fix: the port table gives the setup time against the starting level from
``make input-setup`` (doc/results/input_setup.md, extracted core): 1.1 us
from 0 uA, 0.9 us from 0.3 uA and 0.8 us from 2 uA, the worst of the three
corners. No circuit change was tried.

Decisions held over 16 nA at 1 MHz and 0.6 uA
---------------------------------------------

In the power-up record at sf_low_hot, 1 MHz and iref 0.6 uA, iref + 8 nA after
two periods at iref - 8 nA was decided 0, in the run with iref switched on and
in its twin with iref present from the operating point alike. We reran that
run deck by hand with the input held at iref + 8 nA for 14 periods after the
two at iref - 8 nA, and every one of those decisions was 0. With iref + 8 nA
applied straight after done, from the input at iref, the decision at iref
before the step and the 24 after it were all 1. calib at the same point put
the trimmed threshold at +1.14 nA. The comparator therefore kept its last
decision across a 16 nA step at this point.

On the one-row core both twins decided both levels right, but those runs had
no mismatch. Review runs of the whole circuit at 1 MHz with the kit's
mismatch, each level held three periods and judged on the third, decided
iref plus and minus 8 nA wrong on some samples at tt and ff_hot. The worst of
those samples decided iref plus and minus 1 nA right at 400 kHz. On one of
them at tt, the kick that each fall of start puts on the mirror diode nodes,
with the sign of the decision just made, had not died away when start rose
0.5 us later, so the next comparison repeated the last decision. These review
runs were not kept as records. calib's bisection still returns a threshold
when it depends on the previous decision, so offset_trim_1mhz does not show
the fault.

Fix: no circuit change, and the kick is not cut. The datasheet gives 400 kHz
as the start rate and says that 1 MHz is not supported.

Supply ripple through the input pin
-----------------------------------

The iin pin sits one PMOS VGS below vdd, so ripple on vdd moves the pin, and
the detector's output capacitance to ground then carries C dV/dt into the
input, which the reference side does not see. A review run at tt without
mismatch, with the detector's capacitance on the pin and a sine ripple on vdd
above the start rate, decided some comparisons at iref plus and minus 8 nA
wrong, while the same ripple well below the start rate did no harm. That run
was not kept as a record. Every bench drives vdd from a DC source, so none of
the records could show it.

Fix: no circuit change. The datasheet says that its figures were recorded
with a clean supply and that vdd must be kept quiet at the slicer.

A tie rule that hid the model's error
-------------------------------------

The rule of "Calibrations that end one LSB apart" judged the model at the
transistors' code only when the model's
closest calibration comparison came within 1 nA of its threshold. The figure
was then neither the difference of two thresholds after calibration nor a
bound on it. With the model standing in for the transistors, a copy-gain error
worth 3 nA printed 0.0 nA and one worth 1.5 nA printed -4.0 nA.

Fix: the model bench replays the transistors' controller outputs in the model
period by period. model_threshold is always the model's trimmed search at the
transistors' final code less the transistors' threshold, with no tie rule. The
calibration path gets its own figure, calibration_error_na, the largest margin
of a comparison with cal high that the model decides otherwise than the
transistors (row model_calibration).

History in the delay run
------------------------

To shorten bench/model_delay.sp we tried 25 ns steps with breakpoints every
1 ns from 10 ns before to 200 ns after each measured rise of start. The 4 nA
decision came 4.8 ns early at tt sample 3, and still 4.9 ns early with 1 ns
steps over the whole half period before the rise. The coarse steps earlier in
the run change the state that the first comparisons leave behind, at a level
that matters at 4 nA of overdrive. We did not trace which node holds it.

Fix: the run keeps 1 ns steps throughout and takes its input steps one period
earlier, so it stops at 3.3 periods instead of 4.6. Both delays came out the
same to 1 ps.

Bias that started too early in the model
----------------------------------------

Our first settling model of the reference bias was a logistic, which is what
a diode charged by its own current below threshold gives, fitted to the bias
run's half and 0.1 % points. At tt it put 6.3 nA (0.6 % of iref) on the
mirrors the moment iref arrived. With rst_n released 50 us before iref, the
model's DAC at code +56 overturned its decision 5.6 us after iref arrived.
The transistors' decision still held 13.1 us after iref and had turned by
15.6 us, because their mirrors carry almost nothing while the line charges
and vcas lags it.

Fix: the model's bias stays at zero until iref has delivered BIAS_DEAD_CHARGE
and then settles with one time constant, BIAS_CHARGE / iref, fitted to the
points where the input port reaches 1 % and stays within 0.1 %.

Five votes short of the noise margin
------------------------------------

The controller took five votes a decision without a record behind them. The
model record with each corner's S-curve sigma on every comparison (``make
noise-votes``, one-row core) put the 99.9 % point of the offset after
calibration at 8.75 nA at ff_hot with five votes, against the margin of 8 nA
that we fixed first. The noiseless calibration alone reaches 7.75 nA there,
so the noise has little room.

Fix: seven votes, the fewest that keep the margin at every corner (6.75, 7.75
and 8.00 nA). Done rises in period 58, and calib, decide, slice and power
place their steps and windows 14 periods later.

Latch offset with no bias in the model
--------------------------------------

With rst_n released 50 us before iref (``make model-iref-late``, extracted
core, no mismatch) the model ended at -56 at ss_cold where the transistors
ended at +56. The model kept its latch offset of +7.2 nA, measured at 1 uA,
while the bias was zero, so it decided 0 on every comparison before the bias
arrived. The transistors decided 1, because the input diode still carries the
detector's current when cal rises, and with no bias on Mr2 that current
decays only as 1/t below threshold (9.4 nA one period later and 0.48 nA after
thirteen at ss_cold, in a longer run of bench/model_zero.sp outside CI). The
latch offset itself comes from load and coupling imbalance on vin and vref and from the
latch's mismatch, which shrink with the currents that must overcome them.

Fix: the model scales the latch offset by the fraction of iref that the bias
has reached, lets a falling diode current decay by the weak-inversion law
with DIODE_CHARGE, and takes the decision with no current at either port from
ZERO_DECISION_SIGN0 and ZERO_DECISION_SIGN1. bench/model_zero.sp measures all three in each
model-bench run. bench/iref_first.sp also had to move its steps and stop by 14
periods for seven votes, since done now rises 57.75 periods after the
release.

Drift record that lost its stop
-------------------------------

``make drift-held`` writes each held deck from its sample's calib run deck
and shortens the run by replacing the deck's stop line. Once calib chose its
stop by start rate (91.5 periods at 400 kHz, 86.5 at 1 MHz), the line that
scripts/drift.py looked for was gone, and the script stopped before any held
run with "expected one run length in the run deck, found 0".

Fix: the script now sets its own 46 periods just before the line that hands
the stop to the transient, whatever the deck chose above it. The test case
deck in tests/cases/drift follows the calib deck's current form.

Latch offset proportional to iref in the model
----------------------------------------------

The first repair of the case above scaled the model's latch offset with the
bias itself, divided by the iref of the block run, so the offset grew and
shrank with iref in use too. The logic bench, whose cases set a raw offset in
nA at 0.6 and 1.6 uA, then failed 4 of its 42 cases in the CI run of commit
006f586: at 0.6 uA a case of +37.3 nA ended at magnitude 9 instead of 15. No
transistor run shows how the offset changes with iref, because every run
calibrates at its own iref, so the model had changed a behaviour in use that
nothing measured.

Fix: the offset is scaled by the fraction of iref that the bias has reached,
at most 1, so it fades while the gate line charges and keeps its measured
value at any iref once settled. The logic bench passes its 42 cases again, and
``make model-iref-late`` gives the same codes.
