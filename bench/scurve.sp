quell-slicer S-curve of the comparator with seeded noise sources

* PARAMETERS
* mirror, latch, reset and reference switch the four noise groups on (1) or
* off (0). refdensity is the white current density of the reference path on
* ref in A^2/Hz, from a .noise run of quell_refbias at the same corner. A span
* above 0 places the seven points from -span to +span around the noiseless
* threshold instead of the pilot.
.param decisions=300 pilot=50 span=0 ts_fine=1n ts_coarse=50n period=2.5u
.param pre_window=20n window_scale=1
.param mirror=1 latch=1 reset=1 reference=1 refdensity=-1
.param rnorton=50meg cdetector=300f

* PARAMETER PROBES
* ngspice's control language cannot read .param values, so each one is also a
* node voltage.
vprobe_decisions probe_decisions 0 {decisions}
vprobe_pilot probe_pilot 0 {pilot}
vprobe_span probe_span 0 {span}
vprobe_ts_fine probe_ts_fine 0 {ts_fine}
vprobe_ts_coarse probe_ts_coarse 0 {ts_coarse}
vprobe_period probe_period 0 {period}
vprobe_pre_window probe_pre_window 0 {pre_window}
vprobe_window_scale probe_window_scale 0 {window_scale}
vprobe_mirror probe_mirror 0 {mirror}
vprobe_latch probe_latch 0 {latch}
vprobe_reset probe_reset 0 {reset}
vprobe_reference probe_reference 0 {reference}
vprobe_refdensity probe_refdensity 0 {refdensity}
vprobe_rnorton probe_rnorton 0 {rnorton}

* SUPPLY AND START
* Start runs at the 400 kHz rate of the specification. At the 1 MHz stretch
* rate the diode nodes keep part of each decision's kick into the next
* period, and decisions there come in runs.
vdd vdd 0 {vdd}
vstart start_source 0 DC 0 PULSE(0 {vdd} {period} 2n 2n {0.5*period-2n} {period})
rstart start_source start 1k
xstart_buffer start 0 0 vdd vdd start_core sky130_fd_sc_hd__buf_4

* COMPARATOR AND OUTPUT
xcore vdd 0 in ref start_core vin vref quell_core
xlatch vdd 0 vin vref dec quell_outlatch
xout_buffer dec 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xout_load out 0 0 vdd vdd out_load sky130_fd_sc_hd__inv_1

* BALANCE FIXTURE
* The split level is the balanced operating point with start high. The
* extracted core is not exactly symmetric, and its operating point would
* latch, so this inductor holds vin and vref together at DC. Its current
* moves by about 1e-18 A in a period, so it is open in the transient.
lbalance vin vref 1e12

* CALIBRATION SWITCHES
* quell_calsw in use (cal = 0) ties iin to in, parks the Mr2 copy on its dummy
* diode and passes Mr1's sink to ref.
xcalsw vdd 0 iin in ref dummy mr1 mr2 cal_on cal_b quell_calsw
rcal_on cal_on 0 1k
rcal_b cal_b vdd 1k

* NORTON SOURCES
* The detector sinks iin from its pin with 300 fF there. Norton sinks stand
* for Mr1 on the mr1 port and for Mr2 on the mr2 port. The meters sit
* between the resistive part of each source and the pin.
iin_source iin_norton 0 DC 1u
rin iin_norton 0 {rnorton}
vin_meter iin iin_norton 0
cin iin 0 {cdetector}
iref_source mr1_norton 0 DC 1u
rref mr1_norton 0 {rnorton}
vref_meter mr1 mr1_norton 0
imr2_source mr2_norton 0 DC 1u
rmr2 mr2_norton 0 {rnorton}
vmr2_meter mr2 mr2_norton 0

* FINE NOISE CHANNELS
* Each PWL holds one window of seeded Gaussian points around a start rise and
* is rewritten at the falling edge before. Its last point lies 30 ns after the
* next falling edge: ngspice looks for a source's next breakpoint only once
* it passes the one it set, and never again after a PWL's last point, so
* every channel is rewritten in every period, noise or not. The latch
* conducts only while start is high and the reset switches only while it is
* low.
vfine_in_out fine_in_out 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_ref_out fine_ref_out 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_n1 fine_n1 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_n2 fine_n2 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_p1 fine_p1 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_p2 fine_p2 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_st1 fine_st1 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_st2 fine_st2 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_rs1 fine_rs1 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_rs2 fine_rs2 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_rt1 fine_rt1 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
vfine_rt2 fine_rt2 0 DC 0 PWL(0 0 {1.5*period+30n} 0)
bnoise_in_out vdd vin I = v(fine_in_out)
bnoise_ref_out vdd vref I = v(fine_ref_out)
bnoise_n1 vin xcore.tail1 I = v(fine_n1) * (v(start_core) > 0.5*v(vdd) ? 1 : 0)
bnoise_n2 vref xcore.tail2 I = v(fine_n2) * (v(start_core) > 0.5*v(vdd) ? 1 : 0)
bnoise_p1 vdd vin I = v(fine_p1) * (v(start_core) > 0.5*v(vdd) ? 1 : 0)
bnoise_p2 vdd vref I = v(fine_p2) * (v(start_core) > 0.5*v(vdd) ? 1 : 0)
bnoise_st1 xcore.tail1 0 I = v(fine_st1) * (v(start_core) > 0.5*v(vdd) ? 1 : 0)
bnoise_st2 xcore.tail2 0 I = v(fine_st2) * (v(start_core) > 0.5*v(vdd) ? 1 : 0)
bnoise_rs1 vdd vin I = v(fine_rs1) * (v(start_core) < 0.5*v(vdd) ? 1 : 0)
bnoise_rs2 vdd vref I = v(fine_rs2) * (v(start_core) < 0.5*v(vdd) ? 1 : 0)
bnoise_rt1 vdd xcore.tail1 I = v(fine_rt1) * (v(start_core) < 0.5*v(vdd) ? 1 : 0)
bnoise_rt2 vdd xcore.tail2 I = v(fine_rt2) * (v(start_core) < 0.5*v(vdd) ? 1 : 0)

* COARSE NOISE CHANNELS
* The diode nodes filter below about 1 MHz, so their sources run all the time
* on a coarse step. Each sigma node is set from the sizing below.
vcoarse_in_diode coarse_in_diode 0 DC 0 trrandom(2 {ts_coarse} 0 1 0)
vcoarse_ref_diode coarse_ref_diode 0 DC 0 trrandom(2 {ts_coarse} 0 1 0)
vcoarse_reference coarse_reference 0 DC 0 trrandom(2 {ts_coarse} 0 1 0)
vsigma_in_diode sigma_in_diode 0 DC 0
vsigma_ref_diode sigma_ref_diode 0 DC 0
vsigma_reference sigma_reference 0 DC 0
bnoise_in_diode vdd in I = v(coarse_in_diode) * v(sigma_in_diode)
bnoise_ref_diode vdd ref I = v(coarse_ref_diode) * v(sigma_ref_diode)
bnoise_reference mr1 0 I = v(coarse_reference) * v(sigma_reference)

* REPLICAS
* One device of each size in the core. Each is biased in turn at the
* operating point of one core device, and its drain current noise density
* from .noise sizes that device's source. This works on the schematic and on
* the extracted core alike, whose device names differ. The drain is fed
* through a large inductor, so the analysis sees the drain node alone.
xrep_lvt rep_lvt_d rep_lvt_g rep_lvt_s rep_lvt_s sky130_fd_pr__pfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrep_lvt_g rep_lvt_g 0 0
vrep_lvt_s rep_lvt_s 0 0
vrep_lvt_d rep_lvt_bias 0 0
lrep_lvt rep_lvt_bias rep_lvt_d 1e6
irep_lvt rep_lvt_d 0 DC 0 AC 1
xrep_n8 rep_n8_d rep_n8_g rep_n8_s 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrep_n8_g rep_n8_g 0 0
vrep_n8_s rep_n8_s 0 0
vrep_n8_d rep_n8_bias 0 0
lrep_n8 rep_n8_bias rep_n8_d 1e6
irep_n8 rep_n8_d 0 DC 0 AC 1
xrep_p4 rep_p4_d rep_p4_g rep_p4_s rep_p4_s sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrep_p4_g rep_p4_g 0 0
vrep_p4_s rep_p4_s 0 0
vrep_p4_d rep_p4_bias 0 0
lrep_p4 rep_p4_bias rep_p4_d 1e6
irep_p4 rep_p4_d 0 DC 0 AC 1
xrep_n1 rep_n1_d rep_n1_g rep_n1_s 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrep_n1_g rep_n1_g 0 0
vrep_n1_s rep_n1_s 0 0
vrep_n1_d rep_n1_bias 0 0
lrep_n1 rep_n1_bias rep_n1_d 1e6
irep_n1 rep_n1_d 0 DC 0 AC 1
xrep_sw rep_sw_d rep_sw_g rep_sw_s rep_sw_s sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vrep_sw_g rep_sw_g 0 0
vrep_sw_s rep_sw_s 0 0
vrep_sw_d rep_sw_bias 0 0
lrep_sw rep_sw_bias rep_sw_d 1e6
irep_sw rep_sw_d 0 DC 0 AC 1

* KLU aborts .noise, so the deck runs on the Sparse solver.
.options sparse

.control
* SETTINGS
op
let value = v(probe_decisions)
set decisions = $&value
let value = v(probe_pilot)
set pilot = $&value
let value = v(probe_span)
set span = $&value
let value = v(probe_ts_fine)
set ts_fine = $&value
let value = v(probe_ts_coarse)
set ts_coarse = $&value
let value = v(probe_period)
set period = $&value
let value = v(probe_rnorton)
set rnorton = $&value
let value = v(probe_pre_window)
set pre_window = $&value
let value = v(probe_window_scale)
set window_scale = $&value
let value = v(probe_refdensity)
set refdensity = $&value
let value = v(probe_mirror)
set on_mirror = $&value
let value = v(probe_latch)
set on_latch = $&value
let value = v(probe_reset)
set on_reset = $&value
let value = v(probe_reference)
set on_reference = $&value
let value = v(vdd)
set supply = $&value
let value = 0.5*v(vdd)
set half = $&value
let value = 1.380649e-23*(@rin[temp] + 273.15)
set kt = $&value
if $on_reference > 0
  if $refdensity <= 0
    echo "error: the reference path is on but refdensity was not given"
    quit 1
  end
end

* SOURCE SETTINGS
* Every Norton source delivers 1 uA, corrected by V(pin)/R.
set step = 0
while $step < 2
  let value = 1e-6 - v(iin)/$rnorton
  alter iin_source dc = $&value
  let value = 1e-6 - v(mr1)/$rnorton
  alter iref_source dc = $&value
  let value = 1e-6 - v(mr2)/$rnorton
  alter imr2_source dc = $&value
  op
  let value = $step + 1
  set step = $&value
end
let value = v(iin)
set pin_in = $&value
let value = v(start_core)
set start_low = $&value

* SPLIT LEVEL
alter vstart dc = $supply
op
let value = abs(v(vin) - v(vref))
if value > 1e-3
  echo "error: the latch left its balanced point in the operating point"
  quit 1
end
let value = v(in)
set split_in = $&value
let value = v(ref)
set split_ref = $&value
let value = v(vin)
set split_vin = $&value
let value = v(vref)
set split_vref = $&value
let value = v(xcore.tail1)
set split_tail1 = $&value
let value = v(xcore.tail2)
set split_tail2 = $&value
let value = v(start_core)
set start_high = $&value
echo "split_level_v = $split_vin"
alter vstart dc = 0

* DEVICE NOISE
* Each entry is a replica, its gate, drain and source voltages, and the
* number of parallel units. The density is the floor of the replica's drain
* current spectrum, which lies above its flicker corner and below its
* capacitive rise.
set names = ( in_diode in_out ref_diode ref_out n1 n2 p1 p2 st1 st2 rs1 rs2 rt1 rt2 )
set replicas = ( lvt lvt lvt lvt n8 n8 p4 p4 n1 n1 sw sw sw sw )
set gates = ( $split_in $split_in $split_ref $split_ref $split_vref $split_vin $split_vref $split_vin $start_high $start_high $start_low $start_low $start_low $start_low )
set drains = ( $split_in $split_vin $split_ref $split_vref $split_vin $split_vref $split_vin $split_vref $split_tail1 $split_tail2 $supply $supply $supply $supply )
set sources = ( $supply $supply $supply $supply $split_tail1 $split_tail2 $supply $supply 0 0 $supply $supply $supply $supply )
set units = ( 1 2 1 2 1 1 1 1 1 1 1 1 1 1 )
set entry = 1
while $entry <= 14
  set name = $names[$entry]
  set replica = $replicas[$entry]
  alter vrep_{$replica}_g dc = $gates[$entry]
  alter vrep_{$replica}_d dc = $drains[$entry]
  alter vrep_{$replica}_s dc = $sources[$entry]
  op
  noise v(rep_{$replica}_d) irep_{$replica} dec 5 1k 1g
  setplot previous
  let value = $units[$entry]*vecmin(inoise_spectrum^2)
  if value <= 0
    echo "error: zero noise for $name, check the solver"
    quit 1
  end
  set density_{$name} = $&value
  echo "density_{$name}_a2hz = $&value"
  alter vrep_{$replica}_g dc = 0
  alter vrep_{$replica}_d dc = 0
  alter vrep_{$replica}_s dc = 0
  let value = $entry + 1
  set entry = $&value
end

* CHANNEL SIGMAS
* A piecewise-linear or stepped source of independent Gaussian points TS
* apart has the one-sided density 2 sigma^2 TS below 1/(3 TS), so each
* channel gets sigma = sqrt(S / (2 TS)).
set fine = ( in_out ref_out n1 n2 p1 p2 st1 st2 rs1 rs2 rt1 rt2 )
set fine_devices = ( vfine_in_out vfine_ref_out vfine_n1 vfine_n2 vfine_p1 vfine_p2 vfine_st1 vfine_st2 vfine_rs1 vfine_rs2 vfine_rt1 vfine_rt2 )
set fine_on = ( $on_mirror $on_mirror $on_latch $on_latch $on_latch $on_latch $on_latch $on_latch $on_reset $on_reset $on_reset $on_reset )
set fine_density = ( $density_in_out $density_ref_out $density_n1 $density_n2 $density_p1 $density_p2 $density_st1 $density_st2 $density_rs1 $density_rs2 $density_rt1 $density_rt2 )
set sigmas = ( )
set entry = 1
while $entry <= 12
  let value = $fine_on[$entry]*sqrt($fine_density[$entry]/(2*$ts_fine))
  set sigmas = ( $sigmas $&value )
  let value = $entry + 1
  set entry = $&value
end
let value = $on_mirror*sqrt($density_in_diode/(2*$ts_coarse))
alter vsigma_in_diode dc = $&value
let value = $on_mirror*sqrt($density_ref_diode/(2*$ts_coarse))
alter vsigma_ref_diode dc = $&value
let value = $on_reference*sqrt(abs($refdensity)/(2*$ts_coarse))
alter vsigma_reference dc = $&value
let value = $ts_fine*1e9
echo "ts_fine_ns = $&value"
let value = $ts_coarse*1e9
echo "ts_coarse_ns = $&value"

* SCHEDULE
* One transient holds every period. It stops at each falling edge of start,
* where the period's decision is read and the next one is set up. The
* bisection and the decision time are noiseless, the pilot places the main
* overdrives at about 2.4 sigma either side, and every change of current
* waits three periods for the diode nodes.
set settle = 3
set steps = 12
set pilot_rounds = 4
let value = $settle + $steps*$settle + 2*($settle + 1) + $pilot_rounds*2*($settle + $pilot) + 7*($settle + $decisions) + 2
set periods = $&value
let value = ($periods + 2)*$period
set stop_time = $&value
set window = 0
save v(dec) v(xlatch.vin_low) v(xlatch.vref_low) v(start_core) i(vin_meter) i(vref_meter)

* The first stop falls at the falling edge of period 0.
set period_index = 0
let value = $period + 0.5*$period - 1e-12
stop when time > $&value
tran $ts_fine $stop_time 0 $ts_coarse

* NOISELESS BISECTION
* Offsets are delivered input current above the target, set through the
* Norton source with the pin voltage of the operating point.
set low = -16e-9
set high = 16e-9
set step = 0
set offset = 0
while $step < $steps
  let value = ($low + $high)/2
  set offset = $&value
  let value = 1e-6 + $offset - $pin_in/$rnorton
  alter iin_source dc = $&value
  set left = $settle
  while $left > 0
    let idle = 0*vector(2)
    let idle[0] = $period*(2.5 + $period_index) + 30e-9
    foreach device $fine_devices
      alter @{$device}[pwl] = idle
    end
    let value = $period_index + 1
    set period_index = $&value
    delete all
    let value = $period*(1.5 + $period_index) - 1e-12
    stop when time > $&value
    resume
    let value = $left - 1
    set left = $&value
  end
  let n = length(time)
  let value = v(dec)[n-1]
  if value > $half
    set high = $offset
  else
    set low = $offset
  end
  let value = $step + 1
  set step = $&value
end
let value = ($low + $high)/2
set threshold = $&value
let n = length(time)
let value = (i(vin_meter)[n-1] - i(vref_meter)[n-1] + $threshold - $offset)*1e9
set threshold_na = $&value
echo "threshold_na = $threshold_na"

* NOISELESS DECISION TIME
* From start rising to the inverter on the falling side, 1 nA either side of
* the threshold. It sets how long after each rise the fine noise runs.
set sides = ( 1 -1 )
set entry = 1
while $entry <= 2
  let value = 1e-6 + $threshold + $sides[$entry]*1e-9 - $pin_in/$rnorton
  alter iin_source dc = $&value
  set left = 2
  while $left > 0
    let idle = 0*vector(2)
    let idle[0] = $period*(2.5 + $period_index) + 30e-9
    foreach device $fine_devices
      alter @{$device}[pwl] = idle
    end
    let value = $period_index + 1
    set period_index = $&value
    delete all
    let value = $period*(1.5 + $period_index) - 1e-12
    stop when time > $&value
    resume
    let value = $left - 1
    set left = $&value
  end
  let n = length(time)
  if v(xlatch.vin_low)[n-1] > $half
    set output = xlatch.vin_low
  else
    set output = xlatch.vref_low
  end
  let value = $period*(1 + $period_index)
  meas tran start_rise when v(start_core)=$half rise=1 from=$&value
  meas tran side_fall when v($output)=$half rise=1 from=$&value
  let value = side_fall - start_rise
  if value > $window
    set window = $&value
  end
  let value = value*1e9
  echo "decision_time_{$entry}_ns = $&value"
  let value = $entry + 1
  set entry = $&value
end
let value = $window*$window_scale
set window = $&value
let value = $window*1e9
echo "window_ns = $&value"
let value = $pre_window*1e9
echo "pre_window_ns = $&value"

* WINDOW POINTS
* Every window has the same length, so one index vector serves all of them.
* Even entries are times and odd ones values, and the last pair is the
* closing point after the next falling edge.
let value = floor(($pre_window + $window)/$ts_fine) + 2
set window_points = $&value
if $window_points*$ts_fine > 0.5*$period
  echo "error: the noise window is longer than half a period"
  quit 1
end
let window_index = vector(2*$window_points + 2)
let window_half = floor(window_index/2)
let window_odd = window_index - 2*window_half
let value = 2*$window_points - 1
set window_last = $&value
let value = 2*$window_points
set window_close = $&value
let value = 2*$window_points + 1
set window_close_value = $&value

* PILOT AND MAIN POINTS
* The pilot decides at plus and minus its span around the threshold. Both
* ends at their rails shrink the span threefold, and two ends near 50 % widen
* it unless it has shrunk before, because after a run of equal decisions the
* threshold moves. Otherwise the probit of the two fractions gives sigma and
* the centre.
set stage = 1
set round = 1
set side = 1
set pilot_span = 2e-9
set shrunk = 0
set multiples = ( -2.4 -1.6 -0.8 0 0.8 1.6 2.4 )
set point = 1
set previous = -1
set point_offsets = ( )
if $span > 0
  set stage = 2
  set entry = 1
  while $entry <= 7
    let value = $multiples[$entry]*$span/2.4
    set point_offsets = ( $point_offsets $&value )
    let value = $entry + 1
    set entry = $&value
  end
end
while $stage < 3
  if $stage = 1
    set sign = $sides[$side]
    let value = $sign*$pilot_span
    set point_offset = $&value
    set count = $pilot
  else
    set point_offset = $point_offsets[$point]
    set count = $decisions
  end
  let value = 1e-6 + $threshold + $point_offset - $pin_in/$rnorton
  alter iin_source dc = $&value

  * ONE POINT
  let value = $settle + $count
  set left = $&value
  let value = floor($count/2)
  set count_half = $&value
  set ones = 0
  set counted = 0
  set ones_half = 0
  set counted_half = 0
  set unresolved = 0
  set repeats = 0
  set after_one = 0
  set after_one_ones = 0
  set after_zero = 0
  set after_zero_ones = 0
  set delivered = 0
  while $left > 0
    * window of the next period
    * The vectors go to alter as they are: written out as text, numbers keep
    * six digits, too few for the times late in a run. The points sit half a
    * step off the start edges and the coarse steps.
    let window_start = $period*(2 + $period_index) - $pre_window + 0.5*$ts_fine
    let idle = 0*vector(2)
    let idle[0] = $period*(2.5 + $period_index) + 30e-9
    set entry = 1
    while $entry <= 12
      set device = vfine_$fine[$entry]
      if $sigmas[$entry] > 0
        let pts = (1 - window_odd)*(window_start + window_half*$ts_fine) + window_odd*$sigmas[$entry]*sgauss(window_index)
        let pts[1] = 0
        let pts[$window_last] = 0
        let pts[$window_close] = idle[0]
        let pts[$window_close_value] = 0
        alter @{$device}[pwl] = pts
      else
        alter @{$device}[pwl] = idle
      end
      let value = $entry + 1
      set entry = $&value
    end

    * next falling edge
    let value = $period_index + 1
    set period_index = $&value
    delete all
    let value = $period*(1.5 + $period_index) - 1e-12
    stop when time > $&value
    resume
    let value = $left - 1
    set left = $&value

    * decision of this period
    let n = length(time)
    let high_in = v(xlatch.vin_low)[n-1] gt $half
    let high_ref = v(xlatch.vref_low)[n-1] gt $half
    let resolved = (high_in + high_ref) eq 1
    let decision = v(dec)[n-1] gt $half
    if $left < $count
      if resolved
        let value = $counted + 1
        set counted = $&value
        let value = $ones + decision
        set ones = $&value
        if $counted <= $count_half
          set ones_half = $ones
          set counted_half = $counted
        end
        if decision = $previous
          let value = $repeats + 1
          set repeats = $&value
        end
        if $previous = 1
          let value = $after_one + 1
          set after_one = $&value
          let value = $after_one_ones + decision
          set after_one_ones = $&value
        end
        if $previous = 0
          let value = $after_zero + 1
          set after_zero = $&value
          let value = $after_zero_ones + decision
          set after_zero_ones = $&value
        end
      else
        let value = $unresolved + 1
        set unresolved = $&value
      end
      let value = $delivered + i(vin_meter)[n-1] - i(vref_meter)[n-1]
      set delivered = $&value
    end
    if resolved
      set previous = $&decision
    else
      set previous = -1
    end
  end
  let value = $delivered/$count*1e9
  set overdrive = $&value

  if $stage = 1
    let value = $ones/$counted
    echo "pilot_{$round}_{$side}_overdrive_na = $overdrive"
    echo "pilot_{$round}_{$side}_fraction = $&value"
    if $side = 1
      set fraction_high = $&value
      set side = 2
    else
      set fraction_low = $&value
      set side = 1

      * probit of both fractions, clipped half a decision from the rails
      let limit = 0.5/$pilot
      set fractions = ( $fraction_high $fraction_low )
      set probits = ( )
      set entry = 1
      while $entry <= 2
        let p = $fractions[$entry]
        if p < limit
          let p = limit
        end
        if p > 1 - limit
          let p = 1 - limit
        end
        let q = p
        if p > 0.5
          let q = 1 - p
        end
        let t = sqrt(-2*ln(q))
        let z = t - (2.515517 + 0.802853*t + 0.010328*t^2)/(1 + 1.432788*t + 0.189269*t^2 + 0.001308*t^3)
        if p < 0.5
          let z = -z
        end
        set probits = ( $probits $&z )
        let value = $entry + 1
        set entry = $&value
      end
      let spread = $probits[1] - $probits[2]
      let saturated = ($fraction_high gt 1 - limit) and ($fraction_low lt limit)
      set accept = 1
      if $round < $pilot_rounds
        if saturated
          set accept = 0
          set shrunk = 1
          let value = $pilot_span/3
          set pilot_span = $&value
        else
          if spread < 0.5
            if $shrunk = 0
              set accept = 0
              let value = $pilot_span*3
              set pilot_span = $&value
            end
          end
        end
      end
      if $accept > 0
        if spread < 0.05
          let spread = 0.05
        end
        let value = 2*$pilot_span/spread
        set pilot_sigma = $&value
        let value = -$pilot_sigma*($probits[1] + $probits[2])/2
        set pilot_centre = $&value
        let value = $pilot_sigma*1e9
        echo "pilot_sigma_na = $&value"
        set entry = 1
        while $entry <= 7
          let value = $pilot_centre + $multiples[$entry]*$pilot_sigma
          set point_offsets = ( $point_offsets $&value )
          let value = $entry + 1
          set entry = $&value
        end
        set stage = 2
      else
        let value = $round + 1
        set round = $&value
      end
    end
  else
    echo "point_{$point}_overdrive_na = $overdrive"
    echo "point_{$point}_decisions = $counted"
    echo "point_{$point}_ones = $ones"
    echo "point_{$point}_decisions_half = $counted_half"
    echo "point_{$point}_ones_half = $ones_half"
    echo "point_{$point}_unresolved = $unresolved"
    echo "point_{$point}_repeats = $repeats"
    echo "point_{$point}_after_one_decisions = $after_one"
    echo "point_{$point}_after_one_ones = $after_one_ones"
    echo "point_{$point}_after_zero_decisions = $after_zero"
    echo "point_{$point}_after_zero_ones = $after_zero_ones"
    let value = $point + 1
    set point = $&value
    if $point > 7
      set stage = 3
    end
  end
end
echo "periods = $period_index"
.endc
.end
