quell_slicer recal: a second rst_n pulse in operation

* PARAMETERS
.param step=8n

.include ../spice/quell_slicer.sp
.include ../spice/quell_sar_cosim.sp
.include drive.sp

* CONTROLLER
xsar vdd vss clk rst_n dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done quell_sar_cosim

* RESET
* The first calibration ends at 51.75 periods. rst_n then falls for one
* period at 56, and the second calibration ends at 100.75 periods.
vrst rst_n_source 0 pwl(0 0 '8/fstart' 0 '8/fstart+2n' {vdd}
+ '56/fstart' {vdd} '56/fstart+2n' 0 '57/fstart' 0 '57/fstart+2n' {vdd})
rrst rst_n_source rst_n 1k

* INPUT STEPS
istep iin_norton 0 pwl(0 0 '100.85/fstart' 0 '100.85/fstart+5n' {step}
+ '101.85/fstart' {step} '101.85/fstart+5n' {-step}
+ '102.85/fstart' {-step} '102.85/fstart+5n' {step}
+ '103.85/fstart' {step} '103.85/fstart+5n' {-step})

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
let value = 105.5 / v(probe_fstart)
set tstop = "$&value"

save v(out) v(done) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 2n $tstop 0 25n
let fstart = $fstart
let half_vdd = $half_vdd
let tstop = $tstop

* CODES
* The signed code after each calibration, read two periods after its done.
foreach pass 1 2
  if $pass eq 1
    let at = 54 / fstart
  else
    let at = 103 / fstart
  end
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
  echo "code_$pass = $&code"
end

* DECISIONS
meas tran done_second when v(done)=$&half_vdd rise=2
let wrong = 0
let expected = 1
foreach k 101 102 103 104
  let at = ($k + 1.2) / fstart
  meas tran out_$k find v(out) at=$&at
  let decided = out_$k gt half_vdd
  if decided ne expected
    let wrong = wrong + 1
  end
  let expected = 1 - expected
end
let done_periods = done_second * fstart
echo "done_second_periods = $&done_periods"
if done_periods lt 101
  echo "wrong_decisions = $&wrong"
end
quit
.endc
.end
