quell_slicer powerup: iref switched on, rst_n released after the port rule's wait, then decisions at 8 nA

* PARAMETERS
* iref arrives at irefon (0 keeps it from the operating point) and rst_n rises
* at release.
.param irefon=2u
.param release=82u
.param margin=8n

.include ../spice/quell_slicer.sp
.include ../spice/quell_sar_cosim.sp
.include drive.sp

* CONTROLLER
xsar vdd vss clk rst_n dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done quell_sar_cosim

* PARAMETER PROBES
vprobe_irefon probe_irefon 0 {irefon}
vprobe_release probe_release 0 {release}

* REFERENCE HELD OFF
* A second source in the Norton cancels the delivered current until irefon.
* The control section sets its level after the Norton correction.
iref_hold iref_norton 0 pwl(0 0 1 0 2 0)

* RESET
vrst rst_n_source 0 pwl(0 0 {release} 0 '{release}+2n' {vdd})
rrst rst_n_source rst_n 1k

* STEP CLOCK
* Rises 0.05 period after each falling edge of start.
vstep step_clock 0 pulse(0 {vdd} '0.8/fstart' 2n 2n '0.5/fstart-2n' '1/fstart')

* SEQUENCER
* From the first step clock after done the input is set to iref minus the
* margin for two periods, then to iref plus the margin for two. Only the second
* period of each level is judged, because at 1 MHz and 0.6 uA the first
* comparison after a 16 nA step still sees part of the previous level.
aseqin [%vd(step_clock vss) %vd(done vss)] [dstep ddone] seq_in
aseq [dstep ddone] [dactive dtarget dtrial2 dtrial1 dtrial0 dfinished] seq_core
aseqout [dactive dtarget dtrial2 dtrial1 dtrial0 dfinished]
+ [%vd(active vss) %vd(at_target vss) %vd(trial2 vss) %vd(trial1 vss) %vd(trial0 vss) %vd(finished vss)] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_core d_cosim simulation="$ROOT/build/cosim/powerup_seq_cosim.so" delay=10p irreversible=2
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* DETECTOR STEPS
bstep iin_norton 0 i = v(active)/{vdd} * {margin} * (2*v(trial0)/{vdd} - 1)

.control
set num_threads=1

* NORTON CORRECTION
op
let rnorton = v(probe_rnorton)
let iref_delivered = v(probe_iref) + v(iref) / rnorton
alter iref_source dc = iref_delivered
alter iin_source dc = v(probe_iref) - v(iin) / rnorton

* HOLD OFF
let irefon = v(probe_irefon)
if irefon > 0
  let edge = irefon + 2e-9
  alter @iref_hold[pwl] = [ 0 $&iref_delivered $&irefon $&iref_delivered $&edge 0 ]
end

* Vectors made by let belong to the op plot and are gone once tran runs, so
* the values that the measurements need are kept as variables.
let value = v(probe_fstart)
set fstart = "$&value"
let value = v(vdd) / 2
set half_vdd = "$&value"
let value = v(probe_release)
set release = "$&value"
let value = v(probe_release) + 70 / v(probe_fstart)
set tstop = "$&value"
let value = v(probe_fstart) / 1e3
set rate_khz = "$&value"
let value = v(probe_irefon) * 1e6
set irefon_us = "$&value"
let value = v(probe_release) * 1e6
set release_us = "$&value"

* The run ends once the sequencer has finished. tstop only bounds a run whose
* controller never raises done, and leaves room for seven votes a decision.
save v(out) v(done) v(start) v(iref) v(at_target) v(finished) i(vin_meter) i(vref_meter)
+ v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
stop when v(finished) gt $half_vdd
tran 2n $tstop 0 25n
let fstart = $fstart
let half_vdd = $half_vdd
let release = $release

* REFERENCE AT RELEASE
* The iref pin is the gate line of Md, so its voltage shows how far the line
* still is from its final level.
meas tran done_at when v(done)=$&half_vdd rise=1
meas tran iref_at_release find i(vref_meter) at=$&release
meas tran line_at_release find v(iref) at=$&release
meas tran line_at_done find v(iref) at=$&done_at
let iref_release_na = iref_at_release * 1e9
let line_error_mv = (line_at_release - line_at_done) * 1e3
let done_periods = (done_at - release) * fstart
echo "start_rate_khz = $rate_khz"
echo "iref_on_us = $irefon_us"
echo "release_us = $release_us"
echo "iref_at_release_na = $&iref_release_na"
echo "gate_line_at_release_mv = $&line_error_mv"
echo "done_after_release_periods = $&done_periods"

* CODE
let at = done_at + 0.25 / fstart
let magnitude = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level find v(trim$bit) at=$&at
  if level gt half_vdd
    let magnitude = magnitude + weight
  end
  let weight = weight / 2
end
meas tran level find v(trim6) at=$&at
let sign = level gt half_vdd
echo "trim_sign = $&sign"
echo "trim_magnitude = $&magnitude"

* DECISIONS
* Each decision is read 0.1 period before the next start rise.
let wrong = 0
let expected = 0
foreach number 1 2
  meas tran step_at when v(at_target)=$&half_vdd rise=$number
  meas tran decide_at when v(start)=$&half_vdd rise=1 td=$&step_at
  let from = decide_at - 0.05 / fstart
  meas tran iin_$number avg i(vin_meter) from=$&from to=$&decide_at
  meas tran iref_$number avg i(vref_meter) from=$&from to=$&decide_at
  let difference = (iin_$number - iref_$number) * 1e9
  echo "delivered_difference_$number = $&difference"
  let at = decide_at + 0.9 / fstart
  meas tran level find v(out) at=$&at
  let decided = level gt half_vdd
  if decided ne expected
    let wrong = wrong + 1
  end
  let expected = 1 - expected
end
echo "wrong_decisions = $&wrong"
quit
.endc
.end
