quell_slicer setup: input steps of three sizes at a set lead before start rises, after calibration

* PARAMETERS
* lead is the time from an input step to the start rise that decides it.
.param lead=0.5u
.param margin=8n

.include ../spice/quell_slicer.sp
.include ../spice/quell_sar_cosim.sp
.include drive.sp

* CONTROLLER
xsar vdd vss clk rst_n dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done quell_sar_cosim

* RESET
vrst rst_n_source 0 pwl(0 0 '8/fstart' 0 '8/fstart+2n' {vdd})
rrst rst_n_source rst_n 1k

* PARAMETER PROBES
vprobe_lead probe_lead 0 {lead}

* STEP CLOCK
vstep step_clock 0 pulse(0 {vdd} '1.25/fstart-lead' 2n 2n '0.5/fstart-2n' '1/fstart')

* SEQUENCER
* From the first step clock after done, each of six trials holds its starting
* level for four periods and its target for one.
aseqin [%vd(step_clock vss) %vd(done vss)] [dstep ddone] seq_in
aseq [dstep ddone] [dactive dtarget dtrial2 dtrial1 dtrial0 dfinished] seq_core
aseqout [dactive dtarget dtrial2 dtrial1 dtrial0 dfinished]
+ [%vd(active vss) %vd(at_target vss) %vd(trial2 vss) %vd(trial1 vss) %vd(trial0 vss) %vd(finished vss)] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_core d_cosim simulation="$ROOT/build/cosim/setup_seq_cosim.so" delay=10p irreversible=2
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* DETECTOR STEPS
* Added to the detector's sink, which delivers iref. Trials 0 and 1 start from
* 0 uA, 2 and 3 from 0.3 uA, 4 and 5 from 2 uA. Even trials step to iref plus
* the margin, odd trials to iref minus it.
bstep iin_norton 0 i = v(active)/{vdd} * (v(at_target)/{vdd} * {margin} * (1 - 2*v(trial0)/{vdd})
+ + (1 - v(at_target)/{vdd}) * (0.3u*v(trial1)/{vdd} + 2u*v(trial2)/{vdd} - {iref}))

.control
set num_threads=1

* NORTON CORRECTION
op
let rnorton = v(probe_rnorton)
alter iref_source dc = v(probe_iref) + v(iref) / rnorton
alter iin_source dc = v(probe_iref) - v(iin) / rnorton

* Vectors made by let belong to the op plot and are gone once tran runs, so
* the values that the measurements need are kept as variables.
let value = v(probe_fstart)
set fstart = "$&value"
let value = v(vdd) / 2
set half_vdd = "$&value"
let value = 130 / v(probe_fstart)
set tstop = "$&value"
let value = v(probe_lead) * 1e9
set lead_set = "$&value"

* The run ends once the sequencer has finished. tstop only bounds a run whose
* controller never raises done, and leaves room for seven votes a decision.
save v(out) v(done) v(start) v(active) v(at_target) v(finished) i(vin_meter) i(vref_meter)
stop when v(finished) gt $half_vdd
tran 2n $tstop 0 25n
let fstart = $fstart
let half_vdd = $half_vdd

meas tran done_at when v(done)=$&half_vdd rise=1
meas tran finished_at when v(finished)=$&half_vdd rise=1
let done_periods = done_at * fstart - 8
echo "done_after_release_periods = $&done_periods"
echo "lead_set_ns = $lead_set"

* TRIALS
* Each decision is read 0.1 period before the next start rise.
let wrong = 0
let number = 1
let expected = 1
foreach name above_from_0 below_from_0 above_from_0u3 below_from_0u3 above_from_2u below_from_2u
  meas tran step_at when v(at_target)=$&half_vdd rise=$&number
  meas tran decide_at when v(start)=$&half_vdd rise=1 td=$&step_at
  let lead_ns = (decide_at - step_at) * 1e9
  echo "lead_ns_$name = $&lead_ns"

  let from = step_at - 0.2 / fstart
  let to = step_at - 0.05 / fstart
  meas tran iin_from avg i(vin_meter) from=$&from to=$&to
  meas tran iref_from avg i(vref_meter) from=$&from to=$&to
  let from_na = iin_from * 1e9
  echo "start_na_$name = $&from_na"

  let from = decide_at - 0.05 / fstart
  meas tran iin_target avg i(vin_meter) from=$&from to=$&decide_at
  meas tran iref_target avg i(vref_meter) from=$&from to=$&decide_at
  let difference = (iin_target - iref_target) * 1e9
  echo "difference_na_$name = $&difference"

  let at = decide_at + 0.9 / fstart
  meas tran level find v(out) at=$&at
  let decided = level gt half_vdd
  let miss = decided ne expected
  echo "wrong_$name = $&miss"
  let wrong = wrong + miss
  let expected = 1 - expected
  let number = number + 1
end
echo "wrong_decisions = $&wrong"
quit
.endc
.end
