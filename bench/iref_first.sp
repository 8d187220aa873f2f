quell_slicer iref_first: iref switched on at power-up, then rst_n released

* PARAMETERS
* iref arrives at irefon (s); rst_n rises at the start of period rstperiod.
* With the port rule kept, rst_n waits for the gate line of Md to settle.
.param step=8n
.param irefon=1u
.param rstperiod=40

.include ../spice/quell_slicer.sp
.include ../spice/quell_sar_cosim.sp
.include drive.sp

* CONTROLLER
xsar vdd vss clk rst_n dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done quell_sar_cosim

* PARAMETER PROBES
vprobe_irefon probe_irefon 0 {irefon}
vprobe_rstperiod probe_rstperiod 0 {rstperiod}

* REFERENCE HELD OFF
* A second source in the Norton holds the delivered current at zero until
* irefon. Its level is set after the Norton correction, so iref steps from
* nothing to its corrected value with a 2 ns edge.
iref_hold iref_norton 0 pwl(0 0 {irefon} 0 '{irefon}+2n' 0)

* RESET
vrst rst_n_source 0 pwl(0 0 '{rstperiod}/fstart' 0 '{rstperiod}/fstart+2n' {vdd})
rrst rst_n_source rst_n 1k

* INPUT STEPS
* done rises 57.75 periods after the release; the steps follow as in decide.
istep iin_norton 0 pwl(0 0 '({rstperiod}+57.85)/fstart' 0 '({rstperiod}+57.85)/fstart+5n' {step}
+ '({rstperiod}+58.85)/fstart' {step} '({rstperiod}+58.85)/fstart+5n' {-step}
+ '({rstperiod}+59.85)/fstart' {-step} '({rstperiod}+59.85)/fstart+5n' {step}
+ '({rstperiod}+60.85)/fstart' {step} '({rstperiod}+60.85)/fstart+5n' {-step})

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
let edge = irefon + 2e-9
alter @iref_hold[pwl] = [ 0 $&iref_delivered $&irefon $&iref_delivered $&edge 0 ]

let value = v(probe_fstart)
set fstart = "$&value"
let value = v(vdd) / 2
set half_vdd = "$&value"
let value = v(probe_rstperiod)
set rstperiod = "$&value"
let value = (v(probe_rstperiod) + 62.5) / v(probe_fstart)
set tstop = "$&value"

save v(out) v(done) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vref_meter)
tran 2n $tstop 0 25n
let fstart = $fstart
let half_vdd = $half_vdd
let rstperiod = $rstperiod

* REFERENCE AT RELEASE
let at = rstperiod / fstart
meas tran iref_at_release find i(vref_meter) at=$&at
let iref_release_na = iref_at_release * 1e9
echo "iref_at_release_na = $&iref_release_na"

* CODE
meas tran done_at when v(done)=$&half_vdd rise=1
let at = (rstperiod + 60) / fstart
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran level find v(trim$bit) at=$&at
  if level gt half_vdd
    let code = code + weight
  end
  let weight = weight / 2
end
meas tran level find v(trim6) at=$&at
if level gt half_vdd
  let code = -code
end
echo "code = $&code"

* DECISIONS
let wrong = 0
let expected = 1
let k = rstperiod + 58
while k lt rstperiod + 62
  let at = (k + 1.2) / fstart
  meas tran level find v(out) at=$&at
  let decided = level gt half_vdd
  if decided ne expected
    let wrong = wrong + 1
  end
  let expected = 1 - expected
  let k = k + 1
end
let done_periods = done_at * fstart - rstperiod
echo "done_after_release_periods = $&done_periods"
if done_periods lt 58
  echo "wrong_decisions = $&wrong"
end
quit
.endc
.end
