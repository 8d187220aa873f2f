quell_slicer model delay: decision time at 4 nA and 16 nA above the untrimmed threshold

* The model bench puts raw_threshold, the delivered iin less iref at code +0
* from its block run, in front of this deck.
.include ../spice/quell_slicer.sp
.include drive.sp

* CODE +0
* The controller's outputs are held low: cal low, code +0, half cell off.
vcal cal 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0

* INPUT STEPS
* The input starts 16 nA below the threshold. Each step comes at a falling
* edge of start: 4 nA above, 16 nA below, and 16 nA above, so out rises in
* the comparisons at the second and fourth rising edges. After a low
* decision the threshold can sit up to about 1 nA above the one that a
* bisection finds, so the smaller step is 4 nA, not 1 nA.
.param period={1/fstart}
iin_step iin_norton 0 pwl(0 -16n {0.75*period} -16n {0.75*period+2n} 4n {1.75*period} 4n
+ {1.75*period+2n} -16n {2.75*period} -16n {2.75*period+2n} 16n)

.control
set num_threads=1
option klu

* NORTON CORRECTION
op
let rnorton = v(probe_rnorton)
alter iref_source dc = v(probe_iref) + v(iref) / rnorton
alter iin_source dc = v(probe_iref) + v(probe_threshold) - v(iin) / rnorton

let value = v(vdd) / 2
set half_vdd = "$&value"
let value = 3.3 / v(probe_fstart)
set tstop = "$&value"

* The regeneration needs a time step of 1 ns: at 25 ns the decision came
* 36 ns early at tt. The steps must stay at 1 ns from the start of the run,
* because the charge that earlier comparisons leave on the input node moved
* the 4 nA decision by 5 ns when only the last period ran at 1 ns.
save v(start) v(out)
tran 0.5n $tstop 0 1n
let half_vdd = $half_vdd

* DECISION TIME
foreach edge 2 4
  meas tran start_rise when v(start)=$&half_vdd rise=$edge
  meas tran out_rise when v(out)=$&half_vdd rise=1 from=$&start_rise
  let delay_ns = (out_rise - start_rise) * 1e9
  echo "delay_ns_rise$edge = $&delay_ns"
end
quit
.endc
.end
