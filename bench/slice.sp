quell_slicer slice: an on-off-keyed pattern after calibration

* PARAMETERS
.param amplitude=20n

.include ../spice/quell_slicer.sp
.include ../spice/quell_sar_cosim.sp
.include drive.sp

* CONTROLLER
xsar vdd vss clk rst_n dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done quell_sar_cosim

* RESET
* iref is present from the operating point. rst_n rises at 20 us; done rises
* at 65.75 periods.
vrst rst_n_source 0 pwl(0 0 '8/fstart' 0 '8/fstart+2n' {vdd})
rrst rst_n_source rst_n 1k

* PATTERN
* 16 bits of PRBS7 (x^7 + x^6 + 1) from seed 0x5A, one a start period from the
* first compare after done; iin is iref plus or minus the amplitude.
ipattern iin_norton 0 pwl(0 {-amplitude}
+ '65.85/fstart' {-amplitude} '65.85/fstart+5n' {amplitude}
+ '66.85/fstart' {amplitude} '66.85/fstart+5n' {amplitude}
+ '67.85/fstart' {amplitude} '67.85/fstart+5n' {-amplitude}
+ '68.85/fstart' {-amplitude} '68.85/fstart+5n' {amplitude}
+ '69.85/fstart' {amplitude} '69.85/fstart+5n' {amplitude}
+ '70.85/fstart' {amplitude} '70.85/fstart+5n' {amplitude}
+ '71.85/fstart' {amplitude} '71.85/fstart+5n' {amplitude}
+ '72.85/fstart' {amplitude} '72.85/fstart+5n' {-amplitude}
+ '73.85/fstart' {-amplitude} '73.85/fstart+5n' {amplitude}
+ '74.85/fstart' {amplitude} '74.85/fstart+5n' {amplitude}
+ '75.85/fstart' {amplitude} '75.85/fstart+5n' {-amplitude}
+ '76.85/fstart' {-amplitude} '76.85/fstart+5n' {-amplitude}
+ '77.85/fstart' {-amplitude} '77.85/fstart+5n' {-amplitude}
+ '78.85/fstart' {-amplitude} '78.85/fstart+5n' {amplitude}
+ '79.85/fstart' {amplitude} '79.85/fstart+5n' {amplitude}
+ '80.85/fstart' {amplitude} '80.85/fstart+5n' {-amplitude})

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
let value = 82.5 / v(probe_fstart)
set tstop = "$&value"
let value = v(probe_maxstep)
set maxstep = "$&value"

save v(out) v(done) i(vin_meter) i(vref_meter)
tran 2n $tstop 0 $maxstep
let fstart = $fstart
let half_vdd = $half_vdd
let tstop = $tstop

* BIT ERRORS
compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
meas tran done_at when v(done)=$&half_vdd rise=1
let errors = 0
let index = 0
while index lt 16
  let k = 66 + index
  let at = (k + 1.2) / fstart
  meas tran out_bit find v(out) at=$&at
  let decided = out_bit gt half_vdd
  if decided ne pattern[index]
    let errors = errors + 1
  end
  let index = index + 1
end
meas tran iin_mean avg i(vin_meter) from=$&done_at to=$&tstop
meas tran iref_mean avg i(vref_meter) from=$&done_at to=$&tstop
let delivered_iin_na = iin_mean * 1e9
let delivered_iref_na = iref_mean * 1e9
echo "delivered_iin_na = $&delivered_iin_na"
echo "delivered_iref_na = $&delivered_iref_na"

* The pattern is placed for done at 65.75 periods; a controller that finishes
* later leaves the figure unprinted.
let done_periods = done_at * fstart
echo "done_periods = $&done_periods"
if done_periods lt 66
  echo "bit_errors = $&errors"
end
quit
.endc
.end
