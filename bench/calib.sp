quell_slicer calib: threshold before and after calibration

* PARAMETERS
.param ilsb=0.25n

.include ../spice/quell_slicer.sp
.include ../spice/quell_sar_cosim.sp
.include calib_seq.sp
.include drive.sp

* CONTROLLER
xsar vdd vss clk rst_n dec cal trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done quell_sar_cosim

* SEARCH CURRENT
* The sequencer's signed code adds to the detector current in 0.25 nA steps,
* through weighted transconductors on its bridge outputs (0 or vdd).
gcode11 iin_norton 0 c11 0 '-2048*ilsb/vdd'
gcode10 iin_norton 0 c10 0 '1024*ilsb/vdd'
gcode9 iin_norton 0 c9 0 '512*ilsb/vdd'
gcode8 iin_norton 0 c8 0 '256*ilsb/vdd'
gcode7 iin_norton 0 c7 0 '128*ilsb/vdd'
gcode6 iin_norton 0 c6 0 '64*ilsb/vdd'
gcode5 iin_norton 0 c5 0 '32*ilsb/vdd'
gcode4 iin_norton 0 c4 0 '16*ilsb/vdd'
gcode3 iin_norton 0 c3 0 '8*ilsb/vdd'
gcode2 iin_norton 0 c2 0 '4*ilsb/vdd'
gcode1 iin_norton 0 c1 0 '2*ilsb/vdd'
gcode0 iin_norton 0 c0 0 '1*ilsb/vdd'

* SEQUENCER
* hold_two, set at fast start rates, makes the sequencer hold each trimmed
* level two periods and skip the untrimmed search.
.param hold_two={fstart > 500k ? 1 : 0}
vfast fast 0 {hold_two * vdd}
xseq vdd vss start out done fast rst_n_source raw_ok trim_ok raw_park trim_park finished
+ c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 calib_seq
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
* At 400 kHz the sequencer searches the untrimmed threshold, holds each
* trimmed level one period and finishes 90.75 periods after time 0. Where it
* holds two and skips the untrimmed search, it finishes after 85.75.
let value = v(fast) lt v(vdd) / 2
set raw_search = "$&value"
let value = 91.5 / v(probe_fstart)
if v(fast) gt v(vdd) / 2
  let value = 86.5 / v(probe_fstart)
end
set tstop = "$&value"
let value = v(probe_maxstep)
set maxstep = "$&value"

save v(out) v(start) v(rst_n) v(done) v(raw_ok) v(trim_ok) v(raw_park) v(trim_park) v(finished)
+ v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vin_meter) i(vref_meter)
tran 2n $tstop 0 $maxstep
let fstart = $fstart
let half_vdd = $half_vdd
let tstop = $tstop

* WINDOWS
if $raw_search
  meas tran raw_from when v(raw_park)=$&half_vdd rise=1
  meas tran raw_to when v(raw_park)=$&half_vdd fall=1
end
meas tran trim_from when v(trim_park)=$&half_vdd rise=1
meas tran trim_to when v(trim_park)=$&half_vdd fall=1
meas tran release when v(rst_n)=$&half_vdd rise=1
meas tran done_at when v(done)=$&half_vdd rise=1
meas tran finished_at when v(finished)=$&half_vdd rise=1

* DELIVERED CURRENTS
if $raw_search
  meas tran iin_raw avg i(vin_meter) from=$&raw_from to=$&raw_to
  meas tran iref_raw avg i(vref_meter) from=$&raw_from to=$&raw_to
end
meas tran iin_trim avg i(vin_meter) from=$&trim_from to=$&trim_to
meas tran iref_trim avg i(vref_meter) from=$&trim_from to=$&trim_to

* FIGURES
* An end check that decided the wrong way means the threshold lies outside the
* search window; the offset is then left unprinted, so its row fails.
let raw_ok = v(raw_ok)[length(v(raw_ok)) - 1] gt half_vdd
let trim_ok = v(trim_ok)[length(v(trim_ok)) - 1] gt half_vdd
let offset = (iin_trim - iref_trim) * 1e9
let last = length(v(trim5)) - 1
let magnitude = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  if v(trim$bit)[last] gt half_vdd
    let magnitude = magnitude + weight
  end
  let weight = weight / 2
end
let sign = v(trim6)[last] gt half_vdd
let periods = (done_at - release) * fstart
let delivered_iref_na = iref_trim * 1e9

echo "delivered_iref_na = $&delivered_iref_na"
if $raw_search
  let offset_raw = (iin_raw - iref_raw) * 1e9
  echo "search_window_raw = $&raw_ok"
  if raw_ok
    echo "offset_raw_na = $&offset_raw"
  end
end
echo "search_window_trim = $&trim_ok"
if trim_ok
  echo "offset_na = $&offset"
end
echo "trim_sign = $&sign"
echo "trim_magnitude = $&magnitude"
echo "cal_periods = $&periods"
quit
.endc
.end
