quell_slicer decide: 8 nA either side of the reference after calibration

* PARAMETERS
.param step=8n

.include ../spice/quell_slicer.sp
.include ../spice/quell_sar_cosim.sp
.include drive.sp

* CONTROLLER
xsar vdd vss clk rst_n dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done quell_sar_cosim

* RESET
* iref is present from the operating point. rst_n rises at 20 us, in period 0
* of the controller; done rises at the falling edge that ends period 57.
vrst rst_n_source 0 pwl(0 0 '8/fstart' 0 '8/fstart+2n' {vdd})
rrst rst_n_source rst_n 1k

* INPUT STEPS
* Each step lands 0.1 period after a falling edge, so it settles during reset.
* The first compare after done (at 66.25 periods) sees the first step.
istep iin_norton 0 pwl(0 0 '65.85/fstart' 0 '65.85/fstart+5n' {step}
+ '66.85/fstart' {step} '66.85/fstart+5n' {-step}
+ '67.85/fstart' {-step} '67.85/fstart+5n' {step}
+ '68.85/fstart' {step} '68.85/fstart+5n' {-step})

.control
set num_threads=1
option klu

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
let value = 70.5 / v(probe_fstart)
set tstop = "$&value"
let value = v(probe_maxstep)
set maxstep = "$&value"

save v(out) v(done) i(vin_meter) i(vref_meter)
tran 2n $tstop 0 $maxstep
let fstart = $fstart
let half_vdd = $half_vdd
let tstop = $tstop

* DECISIONS
* out is read 0.05 period before each next start rise; +8 nA must give 1.
meas tran done_at when v(done)=$&half_vdd rise=1
let wrong = 0
let expected = 1
foreach k 66 67 68 69
  let at = ($k + 1.2) / fstart
  meas tran out_$k find v(out) at=$&at
  let from = ($k - 0.1) / fstart
  let to = ($k + 0.8) / fstart
  meas tran iin_$k avg i(vin_meter) from=$&from to=$&to
  meas tran iref_$k avg i(vref_meter) from=$&from to=$&to
  let difference = (iin_$k - iref_$k) * 1e9
  echo "delivered_difference_$k = $&difference"
  let decided = out_$k gt half_vdd
  if decided ne expected
    let wrong = wrong + 1
  end
  let expected = 1 - expected
end

* The steps are placed for done at 65.75 periods; a controller that finishes
* later leaves the figure unprinted.
let done_periods = done_at * fstart
echo "done_periods = $&done_periods"
if done_periods lt 66
  echo "wrong_decisions = $&wrong"
end
quit
.endc
.end
