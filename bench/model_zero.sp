quell_slicer model zero bias: decisions with no reference and the input node's decay

.include ../spice/quell_slicer.sp
.include drive.sp

* PHASES
* Two runs, each from its own operating point with cal high, so both ports
* start at their own leakage. The first decides for three periods at code
* +0, the second for three at code -0. In the second, cal then falls for
* period 4, the detector's iin charges the input diode, and cal rises again
* at code +0 for the rest of the run.
.param period={1 / fstart}
vcal cal 0 pwl(0 {vdd} '3*period' {vdd} '3*period+2n' 0 '4*period' 0 '4*period+2n' {vdd})
vtrim6 trim6 0 pwl(0 0 1 0)
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0

* REFERENCE HELD OFF
* As in bench/model_bias.sp, a second source in the Norton cancels the
* delivered current, here for the whole run.
iref_hold iref_norton 0 0

.control
set num_threads=1
option klu

* NORTON CORRECTION
op
let rnorton = v(probe_rnorton)
let iref_delivered = v(probe_iref) + v(iref) / rnorton
alter iref_source dc = iref_delivered
alter iin_source dc = v(probe_iref) - v(iin) / rnorton
alter iref_hold dc = iref_delivered

let value = v(probe_fstart)
set fstart = "$&value"
let value = v(vdd)
set vdd_level = "$&value"
let value = v(vdd) / 2
set half_vdd = "$&value"
let value = 3 / v(probe_fstart)
set tstop_sign = "$&value"
let value = 7.25 / v(probe_fstart)
set tstop_node = "$&value"

* DECISIONS WITH NO BIAS
* out is read 20 ns before start falls, where the controller takes it.
save v(out) i(v.xdut.vmeter_core_in)
tran 2n $tstop_sign 0 100n
let fstart = $fstart
let half_vdd = $half_vdd
let ones = 0
foreach k 1 2 3
  let at = ($k - 0.25) / fstart - 20e-9
  meas tran level find v(out) at=$&at
  if level gt half_vdd
    let ones = ones + 1
  end
end
echo "zero_ones_sign0 = $&ones"

let level_high = $vdd_level
let sign_end = 3 / fstart
let sign_edge = sign_end + 2e-9
alter @vtrim6[pwl] = [ 0 $&level_high $&sign_end $&level_high $&sign_edge 0 ]
tran 2n $tstop_node 0 100n
let fstart = $fstart
let half_vdd = $half_vdd
let ones = 0
foreach k 1 2 3
  let at = ($k - 0.25) / fstart - 20e-9
  meas tran level find v(out) at=$&at
  if level gt half_vdd
    let ones = ones + 1
  end
end
echo "zero_ones_sign1 = $&ones"

* INPUT NODE AFTER CAL RISES
* The port current is averaged late in start low, away from the kickback of
* the start edges, 3 periods after cal rises.
let from = 6.95 / fstart
let to = 7.2 / fstart
meas tran current avg i(v.xdut.vmeter_core_in) from=$&from to=$&to
let current_na = -1e9 * current
let middle_us = 1e6 * ((from + to) / 2 - 4 / fstart)
echo "diode_current_na = $&current_na"
echo "diode_time_us = $&middle_us"
quit
.endc
.end
