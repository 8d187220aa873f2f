quell_slicer model bias: mirror current after iref steps from nothing

.include ../spice/quell_slicer.sp
.include drive.sp

* CHANGEOVER CLOSED AT CODE +0
* The input port then carries Mr2, as in the first comparisons of a
* calibration.
vcal cal 0 {vdd}
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0

* REFERENCE HELD OFF
* As in bench/iref_first.sp, a second source in the Norton holds the
* delivered current at zero until 1 us.
iref_hold iref_norton 0 pwl(0 0 1u 0 1.002u 0)

.control
set num_threads=1
option klu

* NORTON CORRECTION
op
let rnorton = v(probe_rnorton)
let iref_delivered = v(probe_iref) + v(iref) / rnorton
alter iref_source dc = iref_delivered
alter iin_source dc = v(probe_iref) - v(iin) / rnorton
alter @iref_hold[pwl] = [ 0 $&iref_delivered 1u $&iref_delivered 1.002u 0 ]

* Start is held low, so the core stays in reset and the run can take long
* steps. The bias does not depend on the comparisons.
alter @vstart[pulse] = [ 0 0 0 2n 2n 1 2 ]

* Gear integration, because trapezoidal rings on the branch currents at the
* 0.1 % level.
option method=gear
save i(v.xdut.vmeter_core_in)
tran 50n 101u 0 50n

* SETTLING
let port = -i(v.xdut.vmeter_core_in)
let after = time - 1e-6
let tail = time gt 91e-6
let final = mean(port * tail) / mean(tail)
let error = abs(port / final - 1)
let bias_onset_us = 1e6 * vecmin(after + (port lt final / 100))
let bias_half_us = 1e6 * vecmin(after + (port lt final / 2))
let bias_settle_us = 1e6 * vecmax(after * (error gt 0.001))
let bias_final_na = 1e9 * final
echo "bias_onset_us = $&bias_onset_us"
echo "bias_half_us = $&bias_half_us"
echo "bias_settle_us = $&bias_settle_us"
echo "bias_final_na = $&bias_final_na"
quit
.endc
.end
