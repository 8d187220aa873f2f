quell_slicer power: mean supply current after calibration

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
let value = 74.5 / v(probe_fstart)
set tstop = "$&value"
let value = v(probe_maxstep)
set maxstep = "$&value"

save v(done) i(vdd) i(vin_meter) i(vref_meter)
tran 2n $tstop 0 $maxstep
let fstart = $fstart
let half_vdd = $half_vdd
let tstop = $tstop

* SUPPLY CURRENT
* Eight whole start periods from the first rise after done. The controller
* runs in d_cosim and draws nothing here; its share is the flow's power report.
meas tran done_at when v(done)=$&half_vdd rise=1
let from = 66.25 / fstart
let to = 74.25 / fstart
meas tran idd avg i(vdd) from=$&from to=$&to
meas tran iin_mean avg i(vin_meter) from=$&from to=$&to
let idd_ua = -idd * 1e6
let delivered_iin_na = iin_mean * 1e9
echo "delivered_iin_na = $&delivered_iin_na"
let done_periods = done_at * fstart
echo "done_periods = $&done_periods"
if done_periods lt 66
  echo "idd_avg_ua = $&idd_ua"
end
quit
.endc
.end
